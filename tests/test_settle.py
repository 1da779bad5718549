import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tq import measure
from tq.settlebench import VA_SOURCE, compile_model, lock_point

DECK = Path(__file__).parent / "cases/tq_phase_check.sp"

# the deck's values
VDD, VT, F0, V0, K1, K2 = 1.2, 0.65, 4.8e9, 0.6, 150e6, -200e6
TDELAY, PSI0, TSWITCH, TLOAD = 0.4e-9, 0.2, 36.9e-9, 60e-9
CVAR, ILEAK, GLEAK, RT = 0.5e-12, 1e-6, 2e-6, 1e3
RSHUNT = 1e9                     # the deck's shunt on vt and on vtune
ROUT_C = 500 * 20e-15            # the model's output into the deck's 20 fF


def run_deck(folder, deck_text):
    compile_model(folder)
    (folder / "check.sp").write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "error" in log.lower():
        raise RuntimeError(log[-2000:])
    return measure.read_waves(folder / "phase_check.dat", ("time", "v(div)", "v(phase)", "i(vt)"))


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("phase"), DECK.read_text())


def frequency(v):
    return F0 + K1 * (v - V0) + K2 * (v - V0) ** 2


def held_vtune():
    # v = VT - RT * (ILEAK + GLEAK * (v - V0))
    return (VT - RT * ILEAK + RT * GLEAK * V0) / (1 + RT * GLEAK)


# PHASE LAW

def test_period_follows_vtune_and_modulus(waves):
    v = held_vtune()
    edges = measure.rising_edges(waves["time"], waves["v(div)"], VDD / 2)
    edges = edges[edges < TLOAD]
    periods = np.diff(edges)
    switched = int(np.searchsorted(edges, TSWITCH)) - 1
    assert edges[switched] < TSWITCH < edges[switched] + 1e-9
    assert periods[:switched] == pytest.approx(2 * 23 / frequency(v), abs=0.2e-12)
    # the modulus changed 0.1 ns into the cycle and still counts for the whole of it
    assert periods[switched:] == pytest.approx(2 * 27 / frequency(v), abs=0.2e-12)


def test_vtune_load_draws_the_leak(waves):
    v = held_vtune()
    held = (waves["time"] > 20e-9) & (waves["time"] < TLOAD)
    drawn = ILEAK + GLEAK * (v - V0) + (VT + v) / RSHUNT
    assert -waves["i(vt)"][held].mean() == pytest.approx(drawn, rel=1e-3)


def test_vtune_load_takes_the_varactor_charge(waves):
    t, current = waves["time"], -waves["i(vt)"]
    held = (t > 20e-9) & (t < TLOAD)
    baseline = current[held].mean()
    moved = measure.charge(t, current, TLOAD, TLOAD + 15e-9, baseline)
    # the leak's slope adds its own charge once vtune has moved
    extra = GLEAK * 0.1 * 15e-9
    assert moved == pytest.approx(CVAR * 0.1 + extra, rel=0.02)


# EDGE LAW

def test_edges_sit_at_whole_cycles_less_the_delay(waves):
    rate = frequency(held_vtune()) / (2 * 23)
    edges = measure.rising_edges(waves["time"], waves["v(div)"], VDD / 2)
    expected = (np.arange(1, 4) - PSI0) / rate + TDELAY + ROUT_C
    assert edges[:3] == pytest.approx(expected, abs=2e-12)


def test_edge_delay_follows_p0_and_p1(tmp_path):
    # p0 falls with the change to 26, so the delay goes from 10 + 3 - 1 ps to 3 ps at the next edge
    deck = DECK.read_text().replace(".param tp0=0 tp1=0 tp01=0 p0_after={vdd}",
                                    ".param tp0=10p tp1=3p tp01=-1p p0_after=0")
    found = run_deck(tmp_path, deck)
    f = frequency(held_vtune())
    edges = measure.rising_edges(found["time"], found["v(div)"], VDD / 2)
    edges = edges[edges < TLOAD]
    expected = (np.arange(1, 4) - PSI0) * 2 * 23 / f + TDELAY + 12e-12 + ROUT_C
    assert edges[:3] == pytest.approx(expected, abs=2e-12)
    periods = np.diff(edges)
    switched = int(np.searchsorted(edges, TSWITCH)) - 1
    assert periods[:switched] == pytest.approx(2 * 23 / f, abs=0.2e-12)
    assert periods[switched] == pytest.approx(2 * 26 / f - 9e-12, abs=0.3e-12)
    assert periods[switched + 1:] == pytest.approx(2 * 26 / f, abs=0.2e-12)


def test_edges_swing_rail_to_rail(waves):
    div = waves["v(div)"]
    assert div.max() == pytest.approx(VDD, abs=0.01)
    assert div.min() == pytest.approx(0.0, abs=0.01)


# FIT

def test_lock_point_of_a_known_parabola():
    volts = np.array([0.55, 0.6, 0.65])
    v_lock, k1, k2 = lock_point(volts, frequency(volts), frequency(0.62), 0.6)
    assert v_lock == pytest.approx(0.62, abs=1e-9)
    assert k1 == pytest.approx(K1 + 2 * K2 * 0.02, rel=1e-6)
    assert k2 == pytest.approx(K2, rel=1e-6)


def test_lock_point_rejects_garbled_points():
    volts = np.array([0.55, 0.6, 0.65])
    with pytest.raises(measure.MeasureError):
        lock_point(volts, [4.8e9, np.nan, 4.81e9], 4.805e9, 0.6)
    with pytest.raises(measure.MeasureError):
        lock_point(volts[::-1], frequency(volts), 4.805e9, 0.6)
    with pytest.raises(measure.MeasureError):
        lock_point(volts, frequency(volts), 5.2e9, 0.6)


def test_garbled_model_parameter_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(tmp_path, DECK.read_text().replace("f0=4.8e9", "f0=-4.8e9"))


def test_model_source_compiles():
    assert VA_SOURCE.exists() and shutil.which("openvaf")
