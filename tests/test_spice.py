import os
import time
from pathlib import Path

import numpy as np
import pytest

from tq import loopdeck, mash, measure, spice
from tq.loopbench import MASH_START

CASES = Path(__file__).parent / "cases"
LO_MHZ = 2440.0


# DECK RUNNER ON RECORDED LOGS
# Each log was recorded from ngspice-45 on a small deck (stdout, then stderr, as spice.run joins
# them) and trimmed: blank lines, the operating point's table and the solver's notes are left out,
# and the timestep log ends before the "incomplete or empty netlist" error that followed it. A
# stand-in for ngspice on the path prints a log and exits with the given status. Logs with a failure
# line are replayed with exit status 0, whatever the real run gave, so that the line alone must fail
# the deck.

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Puts a shell script named ngspice first on the path."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def write(script):
        (folder / "ngspice").write_text("#!/bin/sh\n" + script)
        (folder / "ngspice").chmod(0o755)
    return write


@pytest.fixture
def replay(tmp_path, monkeypatch, stand_in):
    stand_in('cat "$TQ_REPLAY_LOG"\nexit "$TQ_REPLAY_STATUS"\n')

    def run(case, status=0):
        monkeypatch.setenv("TQ_REPLAY_LOG", str(CASES / case))
        monkeypatch.setenv("TQ_REPLAY_STATUS", str(status))
        return spice.run("replayed deck\n.end\n", tmp_path / "run", "replayed")
    return run


@pytest.mark.parametrize("case, line", [
    ("ngspice_measure_failed.log", "Error: measure  tcross  when(WHEN) : out of interval"),
    ("ngspice_timestep.log", "Timestep too small"),
    ("ngspice_cosim_capitals.log", "capsfolder/tq_mash_cosim.vvp: Unable to open input file."),
    ("ngspice_cosim_shim.log", "d_cosim failed to load simulation binary ivlnope."),
    ("ngspice_include_missing.log", "Could not find include file nosuch.inc"),
    ("ngspice_library_missing.log", "library file nosuch.lib not found"),
    ("ngspice_osdi_missing.log", "couldn't be loaded"),
])
def test_failure_log_fails_the_deck(replay, case, line):
    with pytest.raises(spice.SpiceError) as failure:
        replay(case)
    assert line in str(failure.value)


@pytest.mark.parametrize("key", [
    "Error: measure", "rise=1 failed!", "Timestep too small", "Unable to open input file",
    "co-simulator input counts", "failed to load simulation binary", "Cannot open shared library",
    "Could not find include file", "library file nosuch.lib not found", "Error opening osdi lib",
    "couldn't be loaded"])
def test_each_failure_line_alone_fails_the_deck(tmp_path, replay, key):
    recorded = [l for case in sorted(CASES.glob("ngspice_*.log")) for l in case.read_text().splitlines()]
    line = next(l for l in recorded if key in l)
    log = tmp_path / "one_line.log"
    log.write_text((CASES / "ngspice_figure_twice.log").read_text() + line + "\n")
    with pytest.raises(spice.SpiceError) as failure:
        replay(log)
    assert line in str(failure.value)


def test_hung_cosimulation_is_ended_at_once(tmp_path, stand_in):
    # as ngspice sometimes does after Icarus could not open the vvp file
    stand_in('echo "/tmp/runfolder/tq_mash_cosim.vvp: Unable to open input file." >&2\nexec sleep 600\n')
    began = time.monotonic()
    with pytest.raises(spice.SpiceError, match="stopped at a co-simulation.*Unable to open input file"):
        spice.run("hung deck\n.end\n", tmp_path / "run", "hung", timeout=300)
    assert time.monotonic() - began < 10


def test_run_over_its_time_is_ended(tmp_path, stand_in):
    stand_in("exec sleep 600\n")
    with pytest.raises(spice.SpiceError, match="timed out after 1 s"):
        spice.run("slow deck\n.end\n", tmp_path / "run", "slow", timeout=1)


def test_nonzero_exit_fails_a_clean_log(replay):
    replay("ngspice_figure_twice.log")
    with pytest.raises(spice.SpiceError, match="exit 1"):
        replay("ngspice_figure_twice.log", 1)


def test_last_figure_wins(replay):
    assert spice.require(spice.figures(replay("ngspice_figure_twice.log")), "vmax") == [2.0]


def test_failed_measure_leaves_no_figure():
    # the log without the runner: tcross was never set, so nothing may stand in for it
    values = spice.figures((CASES / "ngspice_measure_failed.log").read_text())
    with pytest.raises(spice.SpiceError, match="tcross"):
        spice.require(values, "tcross")


def test_nan_figure_raises(replay):
    # ngspice prints a nan without a word of error, so the runner passes the log
    log = replay("ngspice_nan.log")
    with pytest.raises(spice.SpiceError, match="not a number: x = -nan"):
        spice.figures(log)


@pytest.mark.parametrize("line", ["x = nan", "x = -NAN", "x = inf", "x = -inf", "  x =  -INF  "])
def test_non_finite_figure_raises(line):
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.figures(f"y = 1.5\n{line}\n")


def test_figures_read_numbers():
    assert spice.figures("a = 1.5e-3\n b_2 = -4\nc = 1 at= 2\nD = +7.25E+02\n") == \
        {"a": 1.5e-3, "b_2": -4.0, "d": 725.0}


# MODULUS CHECK ON SYNTHETIC EDGES

T_I = 1 / (LO_MHZ * 1e6)


def divided_edges(moduli, jitter=20e-12, seed=7):
    edges = 3e-9 + T_I * np.concatenate(([0], np.cumsum(moduli)))
    return edges + np.random.default_rng(seed).uniform(-jitter, jitter, len(edges))


def commanded(lo_mhz, count, start=MASH_START):
    nint, frac, _ = loopdeck.channel(lo_mhz)
    return np.asarray(mash.sequence(frac, start + count, nint)[start:])


def test_modulus_of_a_mash_sequence():
    moduli = commanded(LO_MHZ, 40)
    assert list(loopdeck.check_modulus_moved(divided_edges(moduli), T_I)) == list(moduli)


def test_stuck_modulus_fails():
    with pytest.raises(measure.MeasureError, match="held modulus 16 for all 40"):
        loopdeck.check_modulus_moved(divided_edges([16] * 40), T_I)


def test_start_before_the_window_is_not_counted():
    edges = divided_edges([23] + [16] * 20)
    loopdeck.check_modulus_moved(edges, T_I)
    with pytest.raises(measure.MeasureError, match="held modulus 16"):
        loopdeck.check_modulus_moved(edges, T_I, after=edges[1] - 1e-9)


@pytest.mark.parametrize("edges", [
    [], [1e-9], divided_edges(commanded(LO_MHZ, loopdeck.SAME_MODULUS_RUN)),
    divided_edges(commanded(LO_MHZ, 20))[::-1], np.append(divided_edges(commanded(LO_MHZ, 20)), np.nan)])
def test_short_or_garbled_edges_fail(edges):
    with pytest.raises(measure.MeasureError):
        loopdeck.check_modulus_moved(edges, T_I)


def test_zero_period_of_i_fails():
    with pytest.raises(measure.MeasureError):
        loopdeck.check_modulus_moved(divided_edges(commanded(LO_MHZ, 20)), 0.0)


@pytest.mark.parametrize("lo_mhz", [2400.0, 2483.5])
def test_longest_run_of_one_modulus(lo_mhz):
    moduli = commanded(lo_mhz, 20000, start=0)
    changes = np.flatnonzero(np.diff(moduli) != 0)
    runs = np.diff(np.concatenate(([-1], changes, [len(moduli) - 1])))
    assert runs.max() <= loopdeck.SAME_MODULUS_RUN
    if lo_mhz == 2400.0:
        assert runs.max() == loopdeck.SAME_MODULUS_RUN


# CO-SIMULATION FROM A FOLDER WITH CAPITALS

def run_cosim(folder, model):
    (folder / "mash.inc").write_text(model)
    return spice.run((CASES / "mash_cosim_moves.sp").read_text(), folder, "mash_cosim_moves", timeout=120)


def test_cosim_moves_in_a_folder_with_capitals(tmp_path):
    folder = tmp_path / "RunFolder"
    folder.mkdir()
    nint, frac, _ = loopdeck.channel(LO_MHZ)
    vvp = loopdeck.compile_mash(folder)
    values = spice.figures(run_cosim(folder, loopdeck.mash_model(vvp, mash.plusargs(frac, nint, MASH_START))))
    count = len([name for name in values if name.startswith("p_")])
    assert count > loopdeck.SAME_MODULUS_RUN
    got = spice.require(values, *[f"p_{k}" for k in range(count)])
    assert got == list(commanded(LO_MHZ, count))


def test_cosim_path_with_capitals_fails(tmp_path):
    folder = tmp_path / "RunFolder"
    folder.mkdir()
    vvp = folder / loopdeck.compile_mash(folder)
    with pytest.raises(spice.SpiceError, match="runfolder/tq_mash_cosim.vvp: Unable to open input file"):
        run_cosim(folder, f'.model mash d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p\n')


def test_cosim_arguments_refuse_capitals():
    with pytest.raises(ValueError, match="lowercases"):
        loopdeck.mash_model("/tmp/RunFolder/tq_mash_cosim.vvp", ["+nint=23"])
    with pytest.raises(ValueError, match="lowercases"):
        loopdeck.behavioural_library("mmd_behav.vvp", ["+Frac=1"])
    assert '"mmd_behav.vvp" "+nint=23"' in loopdeck.behavioural_library("mmd_behav.vvp", ["+nint=23"])
