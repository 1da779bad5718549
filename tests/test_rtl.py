import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tq import modelparams, resetbench

ROOT = Path(__file__).resolve().parent.parent
SOURCES = resetbench.rtl_sources()

# ABC prints the first for the combinational part it is handed, which is every
# design, and slang's summary line names warnings only to count none.
KNOWN_YOSYS_WARNINGS = ("ABC: Warning: The network is combinational",
                        "Build succeeded: 0 errors, 0 warnings")


def tool(name):
    """Path of a required tool; a missing one fails the test instead of skipping it."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


def test_sources_are_complete():
    names = {p.name for p in SOURCES}
    assert {"tq_digital.sv", "tq_regs.sv", "tq_seq.sv", "tq_bandcal.sv", "tq_lockdet.sv",
            "tq_divcount.sv", "tq_mash.sv"} <= names
    assert "tq_mash_cosim.sv" not in names


# SYNTHESIS AND LINT

def test_yosys_synthesis_has_no_latch(tmp_path):
    log = tmp_path / "yosys.log"
    script = (f"read_slang {' '.join(map(str, SOURCES))} --top tq_digital; "
              "synth -top tq_digital; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$sr t:$_SR_*; "
              "select -assert-min 300 t:$_DFF*; "
              "check -assert")
    proc = subprocess.run([tool("yosys"), "-q", "-l", str(log), "-p", script],
                          capture_output=True, text=True, timeout=300)
    text = log.read_text() if log.exists() else ""
    assert proc.returncode == 0, proc.stdout + proc.stderr + text[-2000:]
    warnings = [line for line in text.splitlines() if re.search(r"warning", line, re.I)
                and not any(known in line for known in KNOWN_YOSYS_WARNINGS)]
    assert warnings == []
    assert "0 errors, 0 warnings" in text


# The contract's ports of tq_digital, name: (direction, width)
PORTS = {
    "refclk": ("input", 1), "div": ("input", 1), "rst_n": ("input", 1),
    "psel": ("input", 1), "pwrite": ("input", 1), "paddr": ("input", 4), "pwdata": ("input", 32),
    "prdata": ("output", 32), "dn_sample": ("input", 1), "vt_high": ("input", 1), "vt_low": ("input", 1),
    "en": ("output", 1), "hold": ("output", 1), "cp_en": ("output", 1),
    "band": ("output", 5), "trim": ("output", 5), "p": ("output", 5),
    "locked": ("output", 1), "lol": ("output", 1), "cal_fail": ("output", 1),
}


def test_ports_follow_the_contract(tmp_path):
    netlist = tmp_path / "tq_digital.json"
    script = (f"read_slang {' '.join(map(str, SOURCES))} --top tq_digital; "
              f"hierarchy -top tq_digital; write_json {netlist}")
    proc = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    ports = json.loads(netlist.read_text())["modules"]["tq_digital"]["ports"]
    got = {name: (port["direction"], len(port["bits"])) for name, port in ports.items()}
    assert got == PORTS


def test_verilator_lint_is_clean():
    proc = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "tq_digital",
                           *map(str, SOURCES)], capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "%Warning" not in proc.stdout + proc.stderr


# RESET BENCH

def test_reset_bench(tmp_path):
    out = resetbench.run(tmp_path)
    assert out["output_bits"] == 53
    assert out["unknown_outputs"] == 0
    assert out["reset_state_errors"] == 0


def copy_rtl(folder, name, old, new):
    rtl = folder / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    text = (rtl / name).read_text()
    assert old in text, f"{old!r} not found in {name}"
    (rtl / name).write_text(text.replace(old, new, 1))
    return resetbench.rtl_sources(folder)


def test_reset_bench_sees_a_flop_without_reset(tmp_path):
    sources = copy_rtl(tmp_path, "tq_regs.sv", "      trim          <= 5'd16;\n", "")
    out = resetbench.run(tmp_path / "run", sources)
    # trim and its five bits on prdata when SKEW is read
    assert out["unknown_outputs"] == 10


def test_reset_bench_sees_hold_low_in_reset(tmp_path):
    sources = copy_rtl(tmp_path, "tq_seq.sv", "      hold     <= 1'b1;\n", "      hold     <= 1'b0;\n")
    out = resetbench.run(tmp_path / "run", sources)
    assert out["reset_state_errors"] > 0


def test_reset_bench_missing_figure_fails(tmp_path):
    bench = tmp_path / "tb_reset.sv"
    text = resetbench.BENCH.read_text()
    line = '    $display("unknown_outputs = %0d", unknown_count);\n'
    assert line in text
    bench.write_text(text.replace(line, ""))
    with pytest.raises(resetbench.ResetBenchError, match="unknown_outputs"):
        resetbench.run(tmp_path / "run", bench=bench)


def test_reset_bench_without_rtl_fails(tmp_path):
    with pytest.raises(resetbench.ResetBenchError):
        resetbench.rtl_sources(tmp_path)


def test_reset_bench_compile_error_fails(tmp_path):
    sources = copy_rtl(tmp_path, "tq_regs.sv", "endmodule", "endmodule endmodule")
    with pytest.raises(resetbench.ResetBenchError, match="iverilog"):
        resetbench.run(tmp_path / "run", sources)


# LOGIC AROUND FIXED BANDS AND AN IDEAL LOOP

@pytest.fixture(scope="session")
def digital_bench(tmp_path_factory):
    vvp = tmp_path_factory.mktemp("tb_digital") / "tb_digital.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_digital",
                    "-o", str(vvp), str(ROOT / "tests/tb_digital.sv"), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    return vvp


def run_case(vvp, name, **plusargs):
    args = [tool("vvp"), "-n", str(vvp), f"+case={name}", *[f"+{k}={v}" for k, v in plusargs.items()]]
    proc = subprocess.run(args, capture_output=True, text=True, timeout=300)
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0 and "FATAL" not in log, log
    values = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    assert "errors" in values, log
    return values, log


@pytest.mark.parametrize("band", (1, 19, 30))
@pytest.mark.parametrize("offset", (0.2, 0.3, 0.45, -0.2, -0.3, -0.45))
def test_search_picks_the_nearest_band(digital_bench, band, offset):
    values, log = run_case(digital_bench, "search", band=band, offset=offset, seed=band)
    assert int(values["errors"]) == 0, log
    assert int(values["band"]) == band
    assert abs(float(values["residual_steps"])) == pytest.approx(abs(offset), abs=1e-6)
    assert 0 < int(values["search_cycles"]) < 4000


def test_hold_wait_covers_the_slow_time_constant(digital_bench):
    slow = modelparams.read(ROOT / "model/params/slow.txt")
    values, log = run_case(digital_bench, "search")
    assert int(values["errors"]) == 0, log
    assert int(values["hold_cycles"]) >= 5.3 * slow["hold_tau_s"] * slow["fref_hz"]


@pytest.mark.parametrize("band, offset", [(0, -0.75), (31, 0.75)])
def test_search_keeps_an_edge_band_within_reach(digital_bench, band, offset):
    values, log = run_case(digital_bench, "search", band=band, offset=offset)
    assert int(values["errors"]) == 0, log
    assert int(values["band"]) == band


@pytest.mark.parametrize("band, expected", [(34, 31), (-3, 0)])
def test_out_of_reach_ends_in_fail(digital_bench, band, expected):
    values, log = run_case(digital_bench, "reach", band=band)
    assert int(values["errors"]) == 0, log
    assert int(values["band"]) == expected


def test_in_reach_is_not_a_failure(digital_bench):
    values, log = run_case(digital_bench, "reach", band=19)
    assert int(values["errors"]) > 0


@pytest.mark.parametrize("name", ("hop", "rail", "shift", "slip", "losses", "dn", "nolock", "regs"))
def test_sequencer_and_registers(digital_bench, name):
    values, log = run_case(digital_bench, name)
    assert int(values["errors"]) == 0, log


def test_hop_searches_the_new_channel(digital_bench):
    values, _ = run_case(digital_bench, "hop", band=12, offset=0.0)
    assert int(values["band"]) == 13
    assert float(values["residual_steps"]) == pytest.approx(0.2, abs=1e-6)
