import shutil
import subprocess

import pytest

from tq import logicbench, modelparams


def corner_values(curves=3):
    values = {"vdd": 1.2, "vdd_osc": 1.5, "temp_c": 27, "fref_hz": 104e6, "window_v": [0.35, 0.85],
              "vtune_clamp_v": [0.2, 1.0], "osc_vtune_v": [0.2 + 0.1 * k for k in range(9)]}
    for band in range(32):
        values[f"osc_band_{band:02d}_hz"] = [4.5e9 + 20e6 * band + 180e6 * 0.1 * k for k in range(9)]
    values.update(osc_table_trim_code=16, osc_trim_code=[0, 8, 16, 24, 31],
                  osc_trim_hz=[4854.5e6, 4851.2e6, 4848.4e6, 4846.6e6, 4845.3e6], osc_tc_per_k=-50e-6, osc_start_s=300e-9, hold_v=0.6, hold_tau_s=0.6e-6, lf_r1_ohm=32e3,
                  lf_c1_f=50e-12, lf_c2_f=1e-12, lf_r3_ohm=15e3, lf_c3_f=0.64e-12,
                  cp_vout_v=[0.1, 0.3, 0.6, 0.9, 1.1], cp_iup_a=[67e-6] * 5, cp_idn_a=[67e-6] * 5,
                  cp_ioff_a=[10e-6] * 5, cp_lead_s=[-0.5e-9, 1.5e-9, 3e-9],
                  cp_charge_vout_v=[0.35, 0.6, 0.85][:curves], pfd_reset_s=213e-12, div_delay_s=0.4e-9,
                  div_modulus=[20, 21, 22, 23, 24],
                  div_modulus_delay_s=[0.41e-9, 0.40e-9, 0.412e-9, 0.401e-9, 0.4105e-9])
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
    assert lines["osc_table_trim_code"] == ["1", "16"]
    assert lines["osc_trim_code"] == ["5", "0", "8", "16", "24", "31"]
    assert float(lines["osc_trim_hz"][5]) == pytest.approx(4845.3e6)
    assert "vdd_osc" not in lines
    names = list(lines)
    assert names.index("osc_trim_code") < names.index("osc_trim_hz")


@pytest.mark.parametrize("missing", ["cp_charge_c_1", "osc_table_trim_code", "osc_trim_code", "osc_trim_hz"])
def test_model_input_missing_key(tmp_path, missing):
    values = corner_values()
    del values[missing]
    params = tmp_path / "tt.txt"
    modelparams.write(params, values)
    with pytest.raises(logicbench.BenchError):
        logicbench.model_input(params, tmp_path / "model.in")


def test_model_input_trim_codes_short_of_the_register(tmp_path):
    values = corner_values()
    values["osc_trim_code"] = [0, 8, 16, 24, 28]
    params = tmp_path / "tt.txt"
    modelparams.write(params, values)
    with pytest.raises(logicbench.BenchError, match="osc_trim_code"):
        logicbench.model_input(params, tmp_path / "model.in")


# THE MODEL'S LOADER

LOADER = """module tb_load;
  import tq_model_pkg::*;
  initial begin
    string path;
    void'($value$plusargs("params=%s", path));
    load(path);
    $display("load_errors = %0d", load_errors);
    if (load_errors == 0) begin
      for (int code = 0; code < 32; code++)
        $display("trim %0d %.6f %.6f", code, trimmed(4848.4e6, code), trimmed(5.29e9, code));
      for (int modulus = 16; modulus < 32; modulus++)
        $display("delay %0d %.6e", modulus, div_delay_at(modulus));
    end
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def loader(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loader")
    (folder / "tb_load.sv").write_text(LOADER)
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1fs", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "tb_load", "-Mdir", str(folder / "obj"), "-o", "tb_load",
               str(logicbench.ROOT / "model/tq_model_pkg.sv"), str(folder / "tb_load.sv")]
    subprocess.run(command, check=True, capture_output=True, timeout=600)
    return folder / "obj" / "tb_load"


def load_table(loader, folder, values):
    """The table in the bench's input form, without the checks of model_input, and what the
    model's loader makes of it."""
    target = folder / "model.in"
    keys = logicbench.KEYS + ["cp_charge_c_0", "cp_charge_c_1", "cp_charge_c_2", "pfd_reset_s", "div_delay_s",
                              "div_modulus", "div_modulus_delay_s"]
    lines = []
    for key in keys:
        if key in values:
            items = values[key] if isinstance(values[key], list) else [values[key]]
            lines.append(f"{key} {len(items)} " + " ".join(f"{item:.12g}" for item in items))
    target.write_text("\n".join(lines) + "\n")
    result = subprocess.run([str(loader), f"+params={target}"], capture_output=True, text=True, timeout=60)
    errors = [int(line.split()[-1]) for line in result.stdout.splitlines() if line.startswith("load_errors = ")]
    assert len(errors) == 1, result.stdout
    trims = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("trim ")]
    delays = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("delay ")]
    return (errors[0], {int(code): (float(low), float(high)) for code, low, high in trims},
            {int(modulus): float(delay) for modulus, delay in delays})


def test_loader_pulls_as_the_python_reader(loader, tmp_path):
    values = corner_values()
    errors, trims, _ = load_table(loader, tmp_path, values)
    assert errors == 0
    assert sorted(trims) == list(range(32))
    for code, (low, high) in trims.items():
        assert low == pytest.approx(modelparams.trim_frequency(values, 4848.4e6, code), abs=1e-3)
        assert high == pytest.approx(modelparams.trim_frequency(values, 5.29e9, code), abs=1e-3)
    assert trims[16] == (4848.4e6, 5.29e9)


def test_loader_gives_each_modulus_its_delay(loader, tmp_path):
    values = corner_values()
    errors, _, delays = load_table(loader, tmp_path, values)
    assert errors == 0
    moduli = list(range(16, 32))
    expected = modelparams.modulus_delay(values, moduli)
    assert [delays[m] for m in moduli] == pytest.approx(list(expected), rel=1e-6, abs=0)
    assert delays[27] == pytest.approx(0.401e-9) and delays[18] == pytest.approx(0.412e-9)


@pytest.mark.parametrize("change", [{"div_modulus": None}, {"div_modulus_delay_s": [0.41e-9, 0.40e-9]},
                                    {"div_modulus": [20, 21, 24, 25, 28]}])
def test_loader_fails_on_a_missing_or_garbled_divider_table(loader, tmp_path, change):
    values = corner_values()
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    errors, _, _ = load_table(loader, tmp_path, values)
    assert errors > 0


@pytest.mark.parametrize("change", [
    {"osc_table_trim_code": None}, {"osc_trim_code": None}, {"osc_trim_hz": None},
    {"osc_trim_code": [0, 8, 16, 24, 30]}, {"osc_trim_code": [0, 16, 8, 24, 31]}, {"osc_table_trim_code": 12},
    {"osc_trim_hz": [4854.5e6, 4851.2e6, 4848.4e6, 4846.6e6]},
])
def test_loader_fails_on_a_missing_or_garbled_trim(loader, tmp_path, change):
    values = corner_values()
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    errors, trims, _ = load_table(loader, tmp_path, values)
    assert errors > 0 and not trims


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


# TABLES TIED TO THE CELLS

def copy_sources(root):
    for name in modelparams.sources():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(modelparams.ROOT / name, root / name)
    return root


def table(path, digest):
    modelparams.write(path, corner_values(), ["made by the test", modelparams.digest_comment(digest)])
    return path


def test_table_of_this_tree_passes(tmp_path):
    made = modelparams.digest(copy_sources(tmp_path / "copy"))
    tree = modelparams.digest()
    assert made == tree
    assert logicbench.check_table(table(tmp_path / "tt.txt", made), tree) == tree


def test_table_made_from_other_cells_fails(tmp_path):
    # the offset sink's bottom device at m=1, as in the offset-sink fault
    other = copy_sources(tmp_path / "other")
    pump = other / "cells/tq_cp.spice"
    lines = pump.read_text().splitlines(keepends=True)
    (line,) = [k for k, text in enumerate(lines) if text.startswith("XMNOB ")]
    assert " m=10 " in lines[line]
    lines[line] = lines[line].replace(" m=10 ", " m=1 ")
    pump.write_text("".join(lines))
    made = modelparams.digest(other)
    tree = modelparams.digest()
    path = table(tmp_path / "slow.txt", made)
    with pytest.raises(logicbench.BenchError) as error:
        logicbench.check_table(path, tree)
    assert str(path) in str(error.value) and made in str(error.value) and tree in str(error.value)


def test_table_without_digest_fails(tmp_path):
    path = tmp_path / "fast.txt"
    modelparams.write(path, corner_values(), ["made by the test"])
    with pytest.raises(logicbench.BenchError, match="no sources digest"):
        logicbench.check_table(path, modelparams.digest())


def test_bench_fails_on_a_foreign_table_before_building(tmp_path, capsys):
    params = tmp_path / "params"
    params.mkdir()
    tree = modelparams.digest()
    table(params / "tt.txt", tree)
    table(params / "slow.txt", "0123456789abcdef" * 4)
    table(params / "fast.txt", tree)
    assert logicbench.main(["--out", str(tmp_path / "run"), "--params", str(params)]) == 1
    message = capsys.readouterr().err
    assert "slow.txt" in message and "0123456789abcdef" * 4 in message and tree in message
    assert not (tmp_path / "run" / "obj").exists()


# HOLD WAIT FROM THE RTL

SEQ = """module tq_seq #(parameter int HOLD_TAU_NS = 800) (input logic refclk, output logic [16:0] wait_cycles);
  localparam int HOLD_CYCLES = (HOLD_TAU_NS * 53 * 104 + 9999) / 10000;
  assign wait_cycles = 17'(HOLD_CYCLES);
endmodule
"""

DIGITAL = """module tq_digital (input logic refclk, output logic [16:0] wait_cycles);
  tq_seq #(TAU) seq (.refclk, .wait_cycles);
endmodule
"""


def rtl_tree(root, digital):
    (root / "rtl").mkdir(parents=True)
    (root / "rtl/tq_seq.sv").write_text(SEQ)
    (root / "rtl/tq_digital.sv").write_text(digital)
    (root / "rtl/tq_mash_cosim.sv").write_text("this file is left out\n")
    return root


@pytest.mark.parametrize("override, cycles", [("", 441), ("#(.HOLD_TAU_NS(400))", 221), ("#(.HOLD_TAU_NS(1600))", 882)])
def test_hold_cycles_as_elaborated_in_the_top(tmp_path, override, cycles):
    root = rtl_tree(tmp_path / "tree", DIGITAL.replace("#(TAU)", override))
    assert logicbench.hold_cycles(tmp_path / "run", root) == cycles


@pytest.mark.parametrize("digital", [DIGITAL.replace("#(TAU)", "#(.HOLD_TAU_NS(1))").replace("endmodule", "wire x = ;\nendmodule"),
                                     "module tq_digital (input logic refclk);\nendmodule\n"])
def test_hold_cycles_without_the_sequencer_fails(tmp_path, digital):
    root = rtl_tree(tmp_path / "tree", digital)
    with pytest.raises(logicbench.BenchError):
        logicbench.hold_cycles(tmp_path / "run", root)


@pytest.mark.parametrize("text, value", [("32'h1b9", 441), ("32'sh320", 800), ("17'd441", 441), ("4'b1010", 10)])
def test_verilog_integer(text, value):
    assert logicbench.verilog_integer(text) == value


@pytest.mark.parametrize("text", ["32'hx", "1.5", "441"])
def test_verilog_integer_garbled(text):
    with pytest.raises(logicbench.BenchError):
        logicbench.verilog_integer(text)
