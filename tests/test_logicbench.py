import pytest

from tq import logicbench, modelparams


def corner_values(curves=3):
    values = {"vdd": 1.2, "vdd_osc": 1.5, "temp_c": 27, "fref_hz": 104e6, "window_v": [0.35, 0.85],
              "vtune_clamp_v": [0.2, 1.0], "osc_vtune_v": [0.2 + 0.1 * k for k in range(9)]}
    for band in range(32):
        values[f"osc_band_{band:02d}_hz"] = [4.5e9 + 20e6 * band + 180e6 * 0.1 * k for k in range(9)]
    values.update(osc_tc_per_k=-50e-6, osc_start_s=300e-9, hold_v=0.6, hold_tau_s=0.6e-6, lf_r1_ohm=32e3,
                  lf_c1_f=50e-12, lf_c2_f=1e-12, lf_r3_ohm=15e3, lf_c3_f=0.64e-12,
                  cp_vout_v=[0.1, 0.3, 0.6, 0.9, 1.1], cp_iup_a=[67e-6] * 5, cp_idn_a=[67e-6] * 5,
                  cp_ioff_a=[10e-6] * 5, cp_lead_s=[-0.5e-9, 1.5e-9, 3e-9],
                  cp_charge_vout_v=[0.35, 0.6, 0.85][:curves], pfd_reset_s=213e-12, div_delay_s=0.4e-9)
    for k in range(curves):
        values[f"cp_charge_c_{k}"] = [-130e-15, 4e-15 * k, 105e-15]
    return values


def test_model_input(tmp_path):
    params = tmp_path / "tt.txt"
    modelparams.write(params, corner_values(), ["made by the test"])
    target = tmp_path / "model.in"
    logicbench.model_input(params, target)
    lines = {line.split()[0]: line.split()[1:] for line in target.read_text().splitlines()}
    assert lines["osc_band_31_hz"][0] == "9"
    assert float(lines["osc_band_31_hz"][1]) == pytest.approx(4.5e9 + 620e6)
    assert lines["cp_charge_c_2"][:2] == ["3", "-1.3e-13"]
    assert lines["window_v"] == ["2", "0.35", "0.85"]
    assert "vdd_osc" not in lines


def test_model_input_missing_key(tmp_path):
    values = corner_values()
    del values["cp_charge_c_1"]
    params = tmp_path / "tt.txt"
    modelparams.write(params, values)
    with pytest.raises(logicbench.BenchError):
        logicbench.model_input(params, tmp_path / "model.in")


LOG = """search corner=tt case=chan_2400.0 band=13 residual_steps=-0.119 residual_mhz=-1.133 search_us=27.95
case corner=tt case=chan_2400.0 failures=2 lol_events=0 slips=83
summary corner=tt searches=1 residual_worst_steps=0.119 search_worst_us=27.95
failures = 2
"""


def test_parse():
    figures, records = logicbench.parse(LOG)
    assert figures["failures"] == 2
    assert records[0] == ("search", {"corner": "tt", "case": "chan_2400.0", "band": "13",
                                     "residual_steps": "-0.119", "residual_mhz": "-1.133", "search_us": "27.95"})
    assert [kind for kind, _ in records] == ["search", "case", "summary"]


@pytest.mark.parametrize("text", ["", LOG.replace("failures = 2", "failures = two"), LOG.replace("failures = 2\n", "")])
def test_parse_without_figure(text):
    with pytest.raises(logicbench.BenchError):
        logicbench.parse(text)
