import re

import numpy as np
import pytest

from tq import measure, oscbench

F_OSC = 4.9e9


def growing_sine(t, grow_at, tau, settled=0.55):
    """A logistic envelope from the noise floor to the settled amplitude."""
    envelope = settled / (1 + np.exp(-(t - grow_at) / tau))
    return envelope * np.sin(2 * np.pi * F_OSC * t)


# START-UP

def test_start_up_time_at_ninety_percent():
    t = np.arange(0, 60e-9, 4e-12)
    v = growing_sine(t, 18e-9, 1e-9)
    found, settled = measure.start_up_time(t, v, 1e-9, 60e-9)
    # the logistic reaches 0.9 at grow_at + tau ln 9
    assert found == pytest.approx(18e-9 + 1e-9 * np.log(9) - 1e-9, abs=1 / F_OSC)
    assert settled == pytest.approx(1.1, rel=1e-3)


def test_start_up_time_of_a_swing_still_growing_fails():
    t = np.arange(0, 60e-9, 4e-12)
    v = growing_sine(t, 50e-9, 5e-9)
    with pytest.raises(measure.MeasureError, match="still moving"):
        measure.start_up_time(t, v, 1e-9, 60e-9)


def test_start_up_time_without_oscillation_fails():
    t = np.arange(0, 60e-9, 4e-12)
    with pytest.raises(measure.MeasureError, match="does not start"):
        measure.start_up_time(t, 1e-6 * np.cos(2 * np.pi * 50e6 * t), 1e-9, 60e-9)


# SCHEDULE

def test_schedule_reads_every_band_at_every_row_once():
    steps = oscbench.schedule()
    assert len(steps) == len(oscbench.ROWS) * oscbench.BANDS
    assert {(row, band) for row, band, _, _ in steps} == {(r, b) for r in range(3) for b in range(32)}
    assert steps[0][:2] == (0, 0) and steps[-1][:2] == (1, oscbench.PUSH_BAND)
    assert steps[0][2] == oscbench.SWEEP["tstart"] > oscbench.SWEEP["ten"]


def test_schedule_ends_where_the_deck_ends_its_sweep():
    deck = oscbench.SWEEP_DECK.read_text()
    (expression,) = re.findall(r"^\.param tsweep=\{(.+)\}$", deck, re.M)
    tsweep = eval(expression, {}, dict(oscbench.SWEEP))
    assert oscbench.schedule()[-1][3] == pytest.approx(tsweep, abs=1e-15)


def deck_sources(names):
    """The PWL sources of benches/osc.sp by name, as (times, values) at a 1.2 V supply."""
    deck = oscbench.SWEEP_DECK.read_text()
    values = dict(oscbench.SWEEP, edge=100e-12, vdd=1.2, vlow=0.35, vmid=0.6, vtop=0.85)
    (top,) = re.findall(r"^\.param ttop=\{(.+)\}$", deck, re.M)
    values["ttop"] = eval(top, {}, values)
    (tsweep,) = re.findall(r"^\.param tsweep=\{(.+)\}$", deck, re.M)
    values["tsweep"] = eval(tsweep, {}, values)
    sources = {}
    for name in names:
        (text,) = re.findall(rf"^{name} \S+ 0 pwl\((.*?)\)$", deck, re.M | re.S)
        tokens = re.findall(r"\{[^{}]*\}|[-+0-9.e]+", text.replace("\n+", " "))
        numbers = [eval(token.strip("{}"), {}, values) for token in tokens]
        sources[name] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return sources, values


def test_deck_plays_the_schedule():
    sources, values = deck_sources(["Vb4", "Vb3", "Vb2", "Vb1", "Vb0", "Vt", "Vtrim", "Vdd"])
    levels = [values["vlow"], values["vmid"], values["vtop"]]

    def at(name, time):
        times, volts = sources[name]
        return np.interp(time, times, volts)

    for row, band, start, end in oscbench.schedule():
        for time in (start + 1e-12, end - values["edge"] - 1e-12):
            code = sum(int(at(f"Vb{k}", time) > 0.6) << k for k in range(5))
            assert code == band, (row, band, start)
            assert at("Vt", time) == pytest.approx(levels[row])
            assert at("Vtrim", time) == 0
            assert at("Vdd", time) == pytest.approx(1.2)
    # trim code 31 just before each read at code 31
    top = [end for row, band, _, end in oscbench.schedule() if (row, band) == oscbench.TOP][0]
    last = oscbench.schedule()[-1][3]
    for end in (top + values["ttrim"], last + values["ttrim"]):
        assert at("Vtrim", end - oscbench.READ) == pytest.approx(1.2)
    assert [at(f"Vb{k}", top + values["ttrim"]) for k in range(5)] == [1.2] * 5
    # vdd +5% and -5% at code 0 after the last read at code 31
    for k, supply in ((1, 1.26), (2, 1.14)):
        read = last + values["ttrim"] + k * values["tpush"] - oscbench.READ
        assert at("Vdd", read) == pytest.approx(supply)
        assert at("Vtrim", read) == 0
