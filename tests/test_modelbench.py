import numpy as np
import pytest
from scipy import interpolate

from tq import measure, modelbench, spice

L_TANK = 1.0e-9
C_FIXED = 0.62e-12
C_UNIT = 24e-15
VOLTS = np.linspace(0.0, 1.2, 9)


def varactor(v):
    return 0.45e-12 - 0.12e-12 * np.tanh((v - 0.45) / 0.35) - 0.05e-12 * np.tanh((v - 0.85) / 0.3)


def varactor_slope(v):
    return (-0.12e-12 / 0.35 / np.cosh((v - 0.45) / 0.35) ** 2
            - 0.05e-12 / 0.3 / np.cosh((v - 0.85) / 0.3) ** 2)


def bank(band, unit=C_UNIT):
    # a higher code switches capacitance out
    return unit * sum((1 << k) for k in range(5) if not band >> k & 1)


def tank(band, v, swing_share=0.0):
    c_var = varactor(v) * (1 + swing_share * band / 31)
    return 1 / (2 * np.pi * np.sqrt(L_TANK * (C_FIXED + bank(band) + c_var)))


def synthetic_fit(swing_share=0.0):
    band0 = [tank(0, v, swing_share) for v in VOLTS]
    band31 = [tank(31, v, swing_share) for v in VOLTS]
    bits = {code: tank(code, VOLTS[4], swing_share) for code in modelbench.BIT_CODES}
    return modelbench.fit_tuning(VOLTS, band0, band31, bits, VOLTS[4])


# OSCILLATOR TABLE

def test_tank_law_gives_back_every_band_and_its_slope():
    table, weights = synthetic_fit()
    for band in (0, 5, 16, 22, 31):
        exact = [tank(band, v) for v in VOLTS]
        assert np.allclose(table[band], exact, rtol=1e-9)

        # the budget reads the slope from a cubic through the table's points
        spline = interpolate.CubicSpline(VOLTS, table[band])
        for v in (0.35, 0.6, 0.85):
            f = tank(band, v)
            slope = -0.5 * f * varactor_slope(v) / (C_FIXED + bank(band) + varactor(v))
            assert spline(v, 1) == pytest.approx(slope, rel=0.01)
    assert weights[4] / weights[3] == pytest.approx(2.0, rel=0.02)
    assert np.all(np.diff(weights) > 0)


def test_bands_between_the_measured_ones_follow_the_bank_share():
    # the varactor's part grows with the band, so the end bands' difference is not a line in vtune
    table, _ = synthetic_fit(swing_share=0.05)
    assert np.allclose(table[0], [tank(0, v, 0.05) for v in VOLTS], rtol=1e-9)
    assert np.allclose(table[31], [tank(31, v, 0.05) for v in VOLTS], rtol=1e-9)
    for band in (8, 16, 24, 31):
        assert np.allclose(table[band], [tank(band, v, 0.05) for v in VOLTS], rtol=2e-3)


def test_middle_band_gain_when_the_varactor_part_grows_with_the_band():
    # At tt band 31 tunes 10% faster than band 0 in 1 / f^2. A difference drawn as a line through
    # vdd/2 and vdd put band 17's gain 2% off here, and far more on the real curve.
    swing_share = 0.10
    table, _ = synthetic_fit(swing_share)
    for band in (16, 17):
        spline = interpolate.CubicSpline(VOLTS, table[band])
        for v in (0.45, 0.6, 0.658, 0.75):
            exact = (tank(band, v + 1e-4, swing_share) - tank(band, v - 1e-4, swing_share)) / 2e-4
            assert spline(v, 1) == pytest.approx(exact, rel=5e-3)


def test_missing_or_reversed_bank_bit_fails():
    band0 = [tank(0, v) for v in VOLTS]
    band31 = [tank(31, v) for v in VOLTS]
    bits = {code: tank(code, VOLTS[-1]) for code in modelbench.BIT_CODES}
    with pytest.raises(modelbench.ModelError):
        modelbench.fit_tuning(VOLTS, band0, band31[::2], bits, VOLTS[-1])
    missing = dict(bits)
    del missing[7]
    with pytest.raises(modelbench.ModelError):
        modelbench.fit_tuning(VOLTS, band0, band31, missing, VOLTS[-1])
    swapped = dict(bits)
    swapped[3], swapped[7] = bits[7], bits[3]
    with pytest.raises(modelbench.ModelError):
        modelbench.fit_tuning(VOLTS, band0, band31, swapped, VOLTS[-1])


def test_effective_voltage_of_a_step():
    steps = [modelbench.Step("a", 0, 0.6, 0.0, 10e-9), modelbench.Step("b", 0, 0.45, 10e-9, 30e-9)]
    seen = modelbench.effective_voltage(steps, 0.2, 5e-9, [10e-9, 15e-9, 30e-9])
    assert seen[0] == pytest.approx(0.6)
    assert seen[1] == pytest.approx(0.45 + 0.2 * 0.15 * np.exp(-1))
    assert seen[2] == pytest.approx(0.45 + 0.2 * 0.15 * np.exp(-4))


def test_settling_fit_of_a_slow_tail():
    t = np.arange(0, 20e-9, 2e-12)
    before, end, share, tau = 4600e6, 4580e6, 0.15, 6e-9
    frequency = np.where(t < 5e-9, before, end + share * (before - end) * np.exp(-(t - 5e-9) / tau))
    phase = 2 * np.pi * np.cumsum(frequency) * 2e-12
    fitted = modelbench.settling_fit(t, np.sin(phase), 5e-9, 20e-9, before)
    assert fitted[0] == pytest.approx(share, rel=0.05)
    assert fitted[1] == pytest.approx(tau, rel=0.05)


def test_readings_moved_to_their_levels():
    levels = np.linspace(0, 1.2, 9)
    curve = lambda v: 4.5e9 + 150e6 * v + 40e6 * v ** 2
    voltages = np.concatenate([levels + 0.004, levels[1:4] - 0.005])
    table, spread = modelbench.at_levels(levels, voltages, curve(voltages))
    assert np.allclose(table, curve(levels), atol=0.1e6)
    assert spread < 0.1e6
    with pytest.raises(modelbench.ModelError):
        modelbench.at_levels(levels, levels[:-1], curve(levels[:-1]))


def test_schedule_reads_band0_at_every_level_and_each_bit():
    steps = modelbench.osc_schedule(1.2)
    levels = modelbench.osc_levels(1.2)
    assert {s.vtune for s in steps if s.band == 0} == set(levels)
    assert {s.band for s in steps if s.name in ("band31", "bits")} >= set(modelbench.BIT_CODES)
    assert all(b.start == a.end for a, b in zip(steps, steps[1:]))


def test_end_bands_are_read_without_a_tuning_step():
    for level in modelbench.osc_levels(1.2):
        steps = modelbench.end_band_steps(level)
        assert [s.band for s in steps] == [0, 31]
        assert {s.vtune for s in steps} == {level}
        assert steps[0].start == 0.0 and steps[0].end >= modelbench.FROM_OP
        assert all(s.trim == modelbench.TABLE_TRIM for s in steps)


def test_schedule_reads_each_trim_code_before_vtune_moves():
    steps = modelbench.osc_schedule(1.2)
    trims = [s for s in steps if s.name == "trim"]
    assert [s.trim for s in trims] == list(modelbench.TRIM_CODES)
    assert {(s.band, s.vtune) for s in trims} == {(modelbench.CHECK_BAND, 0.6)}
    assert modelbench.TABLE_TRIM in modelbench.TRIM_CODES
    assert modelbench.TRIM_CODES[0] == 0 and modelbench.TRIM_CODES[-1] == 31
    # every step that the band table or the vtune load reads is at the table's code
    assert all(s.trim == modelbench.TABLE_TRIM for s in steps if s.name != "trim")
    first_move = min(k for k, s in enumerate(steps) if s.vtune != 0.6)
    assert max(k for k, s in enumerate(steps) if s.name == "trim") < first_move


def test_drive_rows_carry_the_trim_bits(tmp_path):
    steps = [modelbench.Step("first", 16, 0.6, 0.0, 12e-9), modelbench.Step("trim", 16, 0.6, 12e-9, 15e-9, 5),
             modelbench.Step("bits", 31, 0.6, 15e-9, 21e-9)]
    modelbench.write_osc_drive(tmp_path, steps, enable_at=0.0)
    rows = np.loadtxt(tmp_path / "model_osc_drive.txt")
    # time, en, band bits 4 to 0, trim bits 4 to 0, vtune
    assert rows.shape[1] == 13
    assert list(rows[0, 1:]) == [1, 1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0.6]
    at_trim = rows[(rows[:, 0] > 12e-9) & (rows[:, 0] <= 15e-9)]
    assert list(at_trim[0, 2:12]) == [1, 0, 0, 0, 0, 0, 0, 1, 0, 1]
    assert list(rows[-1, 2:12]) == [1, 1, 1, 1, 1, 1, 0, 0, 0, 0]


def test_trim_spans_grow_with_the_band():
    volts = list(np.linspace(0, 1.2, 9))
    params = {"vdd": 1.2, "osc_vtune_v": volts, "osc_table_trim_code": 16, "osc_trim_code": [0, 16, 31],
              "osc_trim_hz": [4854.5e6, 4848.4e6, 4845.3e6]}
    for band in range(32):
        params[f"osc_band_{band:02d}_hz"] = [4.5e9 + 25e6 * band] * 9
    spans = modelbench.trim_spans(params)
    assert sorted(spans) == [0, 16, 31]
    assert all(span < 0 for span in spans.values())
    assert spans[31] / spans[0] == pytest.approx((5.275 / 4.5) ** 3, rel=2e-3)
    del params["osc_trim_hz"]
    with pytest.raises(ValueError):
        modelbench.trim_spans(params)


def test_start_time_of_a_growing_sine():
    t = np.arange(0, 40e-9, 2e-12)
    tau, on = 2e-9, 1e-9
    envelope = np.where(t > on, 1 - np.exp(-(t - on) / tau), 0.0)
    vd = 0.6 * envelope * np.sin(2 * np.pi * 4.9e9 * t)
    en = np.where(t > on, 1.2, 0.0)
    expected = tau * np.log(10)
    assert modelbench.start_time(t, vd, en, 1.2, 40e-9) == pytest.approx(expected, abs=0.25e-9)


def test_too_few_edges_in_a_step_fails():
    t = np.arange(0, 10e-9, 4e-12)
    vd = np.sin(2 * np.pi * 4.9e9 * t) * (t < 5e-9)
    with pytest.raises(measure.MeasureError):
        modelbench.step_frequencies(t, vd, [modelbench.Step("late", 0, 0.6, 8e-9, 10e-9)])


# PUMP

def test_compliance_at_half_current_on_either_side():
    volts = np.linspace(0, 1.2, 121)
    iup = 70e-6 / (1 + np.exp((volts - 1.10) / 0.02))
    idn = 70e-6 / (1 + np.exp(-(volts - 0.05) / 0.01))
    assert modelbench.compliance(volts, iup, rising=True) == pytest.approx(1.10, abs=2e-3)
    assert modelbench.compliance(volts, idn, rising=False) == pytest.approx(0.05, abs=2e-3)
    assert modelbench.compliance(volts, np.full(121, 70e-6), rising=True) == 1.2


def test_pump_sweeps_missing_or_garbled_fail(tmp_path):
    volts = np.linspace(0, 1.2, 121)
    for state, current in (("off", -10e-6), ("up", 59e-6), ("dn", -79e-6)):
        np.savetxt(tmp_path / f"model_cp_{state}.txt", np.column_stack([volts, np.full(121, current)]))
    currents = modelbench.read_sweeps(tmp_path)
    assert currents["iup"][60] == pytest.approx(69e-6)
    assert currents["idn"][60] == pytest.approx(69e-6)
    assert currents["ioff"][60] == pytest.approx(10e-6)

    (tmp_path / "model_cp_dn.txt").write_text("0.0 -7.9e-05\n0.01 garbled\n")
    with pytest.raises(modelbench.ModelError):
        modelbench.read_sweeps(tmp_path)
    (tmp_path / "model_cp_dn.txt").unlink()
    with pytest.raises(modelbench.ModelError):
        modelbench.read_sweeps(tmp_path)


def test_lead_sequence_keeps_the_output_near_its_start():
    leads = list(modelbench.LEADS)
    sequence = modelbench.lead_sequence(leads, 1.52e-9, 69e-6, 69e-6)
    assert sorted(lead for lead, test in sequence if test) == sorted(leads)
    assert len(sequence) < 2 * len(leads)
    excess = np.cumsum([69e-6 * (lead - 1.52e-9) if lead >= 0 else 69e-6 * lead - 69e-6 * 1.52e-9
                        for lead, _ in sequence])
    # a cycle at -0.5 ns carries 140 fC less than one at the zero-charge lead, and the sum
    # reaches half of that
    assert np.max(np.abs(excess)) <= 75e-15


def test_reset_width_of_overlapping_pulses():
    t = np.arange(0, 30e-9, 5e-12)
    period = modelbench.PERIOD
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for ref in (2e-9, 2e-9 + period):
        up[(t >= ref) & (t < ref + 1.7e-9)] = 1.2
        dn[(t >= ref + 1.5e-9) & (t < ref + 1.7e-9)] = 1.2
    assert modelbench.reset_width(t, up, dn, 1.2, [1.9e-9, 1.9e-9 + period]) == pytest.approx(0.2e-9, abs=0.02e-9)
    with pytest.raises(modelbench.ModelError):
        modelbench.reset_width(t, up, np.zeros_like(t), 1.2, [1.9e-9])


# FILTER AND HOLD

def test_filter_fit_gives_back_its_values():
    values = (32e3, 50e-12, 1.05e-12, 15e3, 0.55e-12)
    frequency = np.geomspace(1e3, 300e6, 120)
    admittance = modelbench.filter_admittance(frequency, *values)
    fitted, worst = modelbench.fit_filter(frequency, admittance, (20e3, 30e-12, 2e-12, 10e3, 1e-12))
    assert np.allclose(fitted, values, rtol=1e-3)
    assert worst < 1e-6


def test_ac_file_garbled_or_short_fails(tmp_path):
    path = tmp_path / "model_charge_ac.txt"
    rows = np.column_stack([np.geomspace(1e3, 1e9, 40)] + [np.ones(40)] * 8)
    np.savetxt(path, rows)
    frequency, force, meter, node = modelbench.read_ac(path)
    assert len(frequency) == 40 and node[0] == 1 + 1j
    np.savetxt(path, rows[:, :7])
    with pytest.raises(modelbench.ModelError):
        modelbench.read_ac(path)
    path.write_text("1e3 nan\n")
    with pytest.raises(modelbench.ModelError):
        modelbench.read_ac(path)


def test_hold_gives_its_level_and_time_constant():
    t = np.linspace(0, 8e-6, 801)
    v = 0.6 * (1 - np.exp(-t / 0.62e-6))
    final, tau = modelbench.hold_step(t, v)
    assert final == pytest.approx(0.6, rel=1e-3)
    assert tau == pytest.approx(0.62e-6, rel=0.01)

    # two time constants: the slow one is the one that counts
    v = 0.6 * (1 - 0.5 * np.exp(-t / 0.1e-6) - 0.5 * np.exp(-t / 0.9e-6))
    assert modelbench.hold_step(t, v)[1] == pytest.approx(0.9e-6, rel=0.05)


def test_hold_not_settled_or_garbled_fails():
    t = np.linspace(0, 8e-6, 801)
    with pytest.raises(modelbench.ModelError):
        modelbench.hold_step(t, 0.6 * (1 - np.exp(-t / 3e-6)))
    v = 0.6 * (1 - np.exp(-t / 0.62e-6))
    v[400] = np.nan
    with pytest.raises(modelbench.ModelError):
        modelbench.hold_step(t, v)


# HOLD WAIT

def test_hold_wait_ratio():
    params = {"fref_hz": 104e6, "hold_tau_s": 0.8e-6}
    assert modelbench.hold_wait_ratio(441, params) == pytest.approx(441 / 104e6 / 0.8e-6)
    assert modelbench.hold_wait_ratio(441, dict(params, hold_tau_s=1.6e-6)) == pytest.approx(2.650, abs=1e-3)
    assert modelbench.hold_wait_ratio(882, dict(params, fref_hz=208e6)) == pytest.approx(5.300, abs=1e-3)


@pytest.mark.parametrize("cycles, tau", [(0, 0.8e-6), (441, 0.0), (441, -0.8e-6)])
def test_hold_wait_ratio_without_a_wait_or_time_constant_fails(cycles, tau):
    with pytest.raises(modelbench.ModelError):
        modelbench.hold_wait_ratio(cycles, {"fref_hz": 104e6, "hold_tau_s": tau})


# MISMATCH SAMPLE

def test_sample_deck_takes_the_mismatch_sections_and_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    nominal = modelbench.deck(modelbench.CP_DECK, "slow", {"analysis": 0})
    sample = modelbench.deck(modelbench.CP_DECK, "slow", {"analysis": 0}, seed=7)
    assert sample.splitlines()[0] == nominal.splitlines()[0]
    libs = [line for line in sample.splitlines() if line.startswith(".lib")]
    assert len(libs) == 6
    assert sum(line.endswith("_mismatch") for line in libs) == 5
    assert any(line.endswith("cornerDIO.lib dio_ss") for line in libs)
    assert any(line.endswith("cornerMOSlv.lib mos_ss_mismatch") for line in libs)
    assert sample.count(".option seed=7\n") == 1
    assert sample.count(".temp 85") == 1
    assert sample.split(".option seed=7\n", 1)[1] == nominal.split(spice.header_text("slow"), 1)[1]


def test_sample_deck_under_signoff_or_without_seed_is_unchanged(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    nominal = modelbench.deck(modelbench.CP_DECK, "tt", {})
    assert spice.mismatch_deck(nominal, "tt", None) == nominal
    header = tmp_path / "header.spice"
    header.write_text("* signoff's sample\n.option seed=3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert spice.mismatch_deck(nominal, "tt", 7) == nominal


def test_sample_deck_without_the_corner_header_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.mismatch_deck("title\n* no models here\n.end\n", "tt", 7)


# DRIFT RANGE

def test_drift_range_of_a_flat_table():
    volts = np.linspace(0, 1.2, 9)
    params = {"osc_vtune_v": list(volts), "window_v": [0.35, 0.85], "hold_v": 0.6, "osc_tc_per_k": -50e-6}
    for band in range(32):
        # bands 20 MHz apart, 200 MHz/V, band 0 at 4780 MHz at vdd/2
        params[f"osc_band_{band:02d}_hz"] = list(4780e6 + 20e6 * band + 200e6 * (volts - 0.6))
    result = modelbench.drift_range(params, [2400e6])
    # 4800 MHz is band 1 at 0.6 V exactly: 50 MHz of oscillator either way, 25 at the LO
    assert result["range_above"] == pytest.approx(25e6)
    assert result["range_below"] == pytest.approx(25e6)
    # warming to 85 C lowers a negative-coefficient oscillator, which the loop takes above
    assert result["drift_up"] == pytest.approx(50e-6 * 2400e6 * 58)
    assert result["drift_down"] == pytest.approx(50e-6 * 2400e6 * 67)
    assert result["margin_above"] == pytest.approx(25e6 - 50e-6 * 2400e6 * 58)
    assert result["margin_below"] == pytest.approx(25e6 - 50e-6 * 2400e6 * 67)
