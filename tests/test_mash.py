import itertools
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tq import mash, spice

ROOT = Path(__file__).resolve().parent.parent
FRACTIONS = (0.077, 0.25, 0.5, 0.880)
CYCLES = 20000
PERIOD = 1 << 22  # sequence period for an odd accumulator input
RUNS = itertools.count()


def tool(name):
    """Path of a required tool; a missing one fails the test instead of skipping it."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so this check cannot run")
    return path


def first_mismatch(got, expected):
    """Index of the first differing cycle, or None when the sequences agree."""
    got, expected = np.asarray(got), np.asarray(expected)
    if got.shape != expected.shape:
        return min(len(got), len(expected))
    bad = np.flatnonzero(got != expected)
    return int(bad[0]) if bad.size else None


# RTL UNDER ICARUS

@pytest.fixture(scope="session")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tb_mash")
    vvp = folder / "tb_mash.vvp"
    subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(vvp),
         str(ROOT / "tests/tb_mash.sv"), str(ROOT / "rtl/tq_mash.sv")],
        check=True, capture_output=True, text=True)
    return vvp


def run_rtl(testbench, frac, cycles, state=None, nint=23):
    out = testbench.parent / f"p_{next(RUNS)}.txt"
    args = [tool("vvp"), "-n", str(testbench), f"+nint={nint}", f"+frac={frac}",
            f"+cycles={cycles}", f"+out={out}"]
    if state is not None:
        args += [f"+acc1={state.acc1}", f"+acc2={state.acc2}", f"+acc3={state.acc3}",
                 f"+carry={state.carry_word}"]
    proc = subprocess.run(args, capture_output=True, text=True)
    assert proc.returncode == 0 and "FATAL" not in proc.stdout + proc.stderr, proc.stdout + proc.stderr
    return np.loadtxt(out, dtype=np.int64, ndmin=1)


@pytest.mark.parametrize("fraction", FRACTIONS)
def test_rtl_matches_reference(testbench, fraction):
    frac = mash.frac_word(fraction)
    got = run_rtl(testbench, frac, CYCLES)
    assert len(got) == CYCLES
    assert first_mismatch(got, mash.sequence(frac, CYCLES)) is None


@pytest.mark.parametrize("fraction", (0.25, 0.880))
def test_rtl_preset_continues_sequence(testbench, fraction):
    frac = mash.frac_word(fraction)
    start = 123457
    state = mash.state_after(frac, start)
    got = run_rtl(testbench, frac, 5000, state)
    whole = mash.sequence(frac, start + 5000)
    assert first_mismatch(got, whole[start:]) is None
    assert first_mismatch(got, mash.sequence(frac, 5000, state=state)) is None


def test_rtl_preset_with_carry_history(testbench):
    """A preset whose carry history is not zero, so every preset input counts."""
    frac = mash.frac_word(0.077)
    starts = [k for k in range(1, 400) if mash.state_after(frac, k).carry_word == 0b011]
    assert starts
    state = mash.state_after(frac, starts[0])
    got = run_rtl(testbench, frac, 200, state)
    assert first_mismatch(got, mash.sequence(frac, starts[0] + 200)[starts[0]:]) is None
    cleared = mash.State(state.acc1, state.acc2, state.acc3)
    assert first_mismatch(got, mash.sequence(frac, 200, state=cleared)) is not None


# CO-SIMULATION WRAPPER UNDER ICARUS

@pytest.fixture(scope="session")
def wrapper_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tb_mash_cosim")
    vvp = folder / "tb_mash_cosim.vvp"
    subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_mash_cosim", "-o", str(vvp),
         str(ROOT / "tests/tb_mash_cosim.sv"), str(ROOT / "rtl/tq_mash_cosim.sv"),
         str(ROOT / "rtl/tq_mash.sv")],
        check=True, capture_output=True, text=True)
    return vvp


def run_wrapper(vvp, frac, start, mode, cycles):
    out = vvp.parent / f"pins_{next(RUNS)}.txt"
    args = [tool("vvp"), "-n", str(vvp), f"+cycles={cycles}", f"+out={out}", f"+mode={mode}",
            *mash.plusargs(frac, start=start)]
    proc = subprocess.run(args, capture_output=True, text=True)
    assert proc.returncode == 0 and "FATAL" not in proc.stdout + proc.stderr, proc.stdout + proc.stderr
    return np.loadtxt(out, dtype=np.int64, ndmin=1)


def wrapper_expectation(frac, start, count):
    """pins_out before the first edge and after each of count edges: p - 16, since p[4] is 1."""
    p_start = mash.sequence(frac, start)[-1] if start else mash.P_RESET
    return np.concatenate(([p_start], mash.sequence(frac, start + count)[start:])) - 16


@pytest.mark.parametrize("fraction, start", [
    (0.077, 0), (0.25, 1), (0.5, 5000), (0.880, 123457), (0.999, 100000)])
@pytest.mark.parametrize("mode", (0, 1))
def test_wrapper_continues_reference(wrapper_bench, fraction, start, mode):
    """Reset released at 1.1 ns (mode 0) or rst_n tied high with div high at time 0 (mode 1)."""
    frac = mash.frac_word(fraction)
    got = run_wrapper(wrapper_bench, frac, start, mode, 6000)
    assert first_mismatch(got, wrapper_expectation(frac, start, 6000)) is None


def test_wrapper_presets_again_after_a_second_reset(wrapper_bench):
    frac = mash.frac_word(0.25)
    got = run_wrapper(wrapper_bench, frac, 5000, 2, 4000)
    half = wrapper_expectation(frac, 5000, 2000)
    assert first_mismatch(got, np.concatenate((half, half))) is None


# WRONG EXPECTATIONS MUST FAIL

def test_shifted_expectation_is_caught(testbench):
    frac = mash.frac_word(0.25)
    got = run_rtl(testbench, frac, 2000)
    expected = mash.sequence(frac, 2001)
    assert first_mismatch(got, expected[1:]) is not None
    assert first_mismatch(got, np.concatenate(([23], expected[:-2]))) is not None


@pytest.mark.parametrize("fraction", FRACTIONS)
def test_dropped_lsb_is_caught(testbench, monkeypatch, fraction):
    frac = mash.frac_word(fraction)
    got = run_rtl(testbench, frac, CYCLES)
    monkeypatch.setattr(mash, "modulator_input", lambda word: 2 * word)
    assert first_mismatch(got, mash.sequence(frac, CYCLES)) is not None


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(pytest.fail.Exception):
        tool("iverilog")


def test_first_mismatch():
    assert first_mismatch([23, 24, 22], [23, 24, 22]) is None
    assert first_mismatch([23, 24, 22], [23, 25, 22]) == 1
    assert first_mismatch([23, 24], [23, 24, 22]) == 2


# REFERENCE PROPERTIES

@pytest.mark.parametrize("fraction", FRACTIONS + (0.0, 0.001, 0.999))
def test_closed_form_matches_step(fraction):
    frac = mash.frac_word(fraction)
    state = mash.State()
    stepped = []
    for _ in range(3000):
        p, state = mash.step(frac, state)
        stepped.append(p)
    got, last = mash.run(frac, 3000)
    assert first_mismatch(got, stepped) is None
    assert last == state


@pytest.mark.parametrize("fraction", FRACTIONS)
def test_range_and_mean(fraction):
    frac = mash.frac_word(fraction)
    x = mash.modulator_input(frac)
    p, last = mash.run(frac, PERIOD)
    out = p - 23
    assert out.min() >= -3 and out.max() <= 4

    # The state returns to zero after 2^22 edges and not after 2^21, so 2^22
    # is the period, over which the mean is exact.
    assert last == mash.State()
    assert mash.state_after(frac, PERIOD // 2) != mash.State()
    assert out.sum() == 2 * x

    # Over any 2^21 edges the sum differs from x by the change of a second
    # difference of the last stage's residue, at most 4 counts. The runs
    # here land within one count.
    half = out[: PERIOD // 2].sum()
    assert abs(half - x) <= 1
    assert abs(half / 2**21 - x / 2**21) <= 1 / 2**21


def test_range_is_reached():
    """The extremes -3 and +4 do occur, so the range check is not idle."""
    out = mash.sequence(mash.frac_word(0.077), 1 << 20) - 23
    assert out.min() == -3 and out.max() == 4


def test_ratio_and_words():
    assert mash.frac_word(0.5) == 1 << 19
    assert mash.modulator_input(1 << 19) == (1 << 20) + 1
    assert mash.ratio(1 << 19) == pytest.approx(23.5 + 2**-21, abs=1e-15)
    with pytest.raises(ValueError):
        mash.frac_word(1.0)
    with pytest.raises(ValueError):
        mash.modulator_input(-1)


def test_cumulative_phase():
    assert mash.cumulative_phase([24, 23, 22], 23).tolist() == [0, 1, 1, 0]
    assert mash.cumulative_phase([22, 24], 23.5).tolist() == [0, -1.5, -1.0]

    # From reset the excess is minus the second difference of the last
    # stage's residue over 2^21, so it stays inside (-2, 2) periods of I.
    for fraction in FRACTIONS:
        frac = mash.frac_word(fraction)
        phase = mash.cumulative_phase(mash.sequence(frac, 200000), mash.ratio(frac))
        assert len(phase) == 200001
        assert np.abs(phase).max() < 2
        assert np.abs(phase).max() > 1.5


def test_plusargs():
    frac = mash.frac_word(0.25)
    args = dict(a[1:].split("=") for a in mash.plusargs(frac, start=1000))
    assert int(args["frac"]) == frac and int(args["nint"]) == 23
    assert int(args["p_start"]) == mash.sequence(frac, 1000)[-1]
    state = mash.state_after(frac, 1000)
    assert (int(args["acc1"]), int(args["acc2"]), int(args["acc3"]), int(args["carry"])) == \
        (state.acc1, state.acc2, state.acc3, state.carry_word)


# NGSPICE D_COSIM BEHIND KIT BUFFERS

@pytest.fixture(scope="session")
def cosim_vvp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    vvp = folder / "tq_mash_cosim.vvp"
    subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", "tq_mash_cosim", "-o", str(vvp),
         str(ROOT / "rtl/tq_mash_cosim.sv"), str(ROOT / "rtl/tq_mash.sv")],
        check=True, capture_output=True, text=True)
    return vvp


def edit(text, old, new):
    assert old in text, f"{old!r} not found in the deck"
    return text.replace(old, new)


@pytest.mark.parametrize("fraction, start, tied", [
    (0.5, 100000, False), (0.25, 100000, False), (0.25, 0, False), (0.25, 5000, True)])
def test_cosim_deck(cosim_vvp, tmp_path, fraction, start, tied):
    tool("ngspice")
    frac = mash.frac_word(fraction)
    deck = (ROOT / "benches/mash_cosim.sp").read_text()
    if tied:
        # As in a loop deck: rst_n tied high and div high at time 0, so the
        # wrapper's own reset must hide the edge the shim makes at the start.
        deck = edit(deck, "vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})", "vrst rst_n 0 {vdd}")
        deck = edit(deck, "pulse(0 {vdd} 2n", "pulse({vdd} 0 2n")
        deck = edit(deck, "let t_sample = 7e-9", "let t_sample = 11.8e-9")
    model = re.search(r'^\+ sim_args=\[.*?\]\n', deck, re.M | re.S)
    assert model, "sim_args line not found in the deck"
    args = " ".join(f'"{a}"' for a in [str(cosim_vvp)] + mash.plusargs(frac, start=start))
    deck = deck.replace(model.group(0), f"+ sim_args=[{args}]\n")

    lines = deck.splitlines()
    text = (lines[0] + "\n" + spice.header_text("tt") + f".include {spice.STDCELLS}\n"
            + "\n".join(lines[1:]) + "\n")
    figures = spice.figures(spice.run(text, tmp_path, "mash_cosim", timeout=600))
    got = spice.require(figures, *[f"p_{k}" for k in range(20)])
    p_start = spice.require(figures, "p_start")[0]

    whole = mash.sequence(frac, start + 20)
    assert first_mismatch(got, whole[start:]) is None
    assert p_start == (whole[start - 1] if start else 23)
