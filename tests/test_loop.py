from dataclasses import replace
from math import pi

import numpy as np
import pytest
from scipy import signal

from tq import loop

FIRST_CUT = loop.Loop()


def meets_first_cut(model):
    """The first-cut targets: 1.0 MHz within 5%, 64 degrees within 2."""
    return (abs(loop.unity_gain_frequency(model) / 1e6 - 1.0) <= 0.05
            and abs(loop.phase_margin(model) - 64.0) <= 2.0)


# FIRST CUT

def test_first_cut():
    assert loop.unity_gain_frequency(FIRST_CUT) == pytest.approx(1.0e6, rel=0.05)
    assert loop.phase_margin(FIRST_CUT) == pytest.approx(64.0, abs=2.0)
    assert loop.peaking_db(FIRST_CUT) == pytest.approx(0.7, abs=0.1)
    assert meets_first_cut(FIRST_CUT)


def test_ratio_n_in_place_of_m_is_rejected():
    wrong = replace(FIRST_CUT, n_ratio=FIRST_CUT.n_ratio / 2)
    assert wrong.m_ratio == pytest.approx(23.5)
    assert loop.unity_gain_frequency(wrong) == pytest.approx(1.8e6, rel=0.05)
    assert loop.phase_margin(wrong) == pytest.approx(53.0, abs=1.5)
    assert loop.peaking_db(wrong) == pytest.approx(1.1, abs=0.1)
    assert not meets_first_cut(wrong)


def test_gain_in_hz_is_rejected():
    assert not meets_first_cut(replace(FIRST_CUT, kvco=150e6))


def test_peaking_over_loop_gain_spread():
    worst = max(loop.peaking_db(replace(FIRST_CUT, icp=FIRST_CUT.icp * gain))
                for gain in (0.6, 0.8, 1.0, 1.25, 1.6))
    assert worst == pytest.approx(1.0, abs=0.1)
    assert worst < 1.5


# FILTER

def test_filter_against_impedances():
    model = FIRST_CUT
    for f in (1e3, 1e5, 1e6, 16e6, 104e6):
        s = 2j * pi * f
        branch1 = model.r1 + 1 / (s * model.c1)
        branch3 = model.r3 + 1 / (s * model.c3)
        pump = 1 / (1 / branch1 + s * model.c2 + 1 / branch3)
        vtune = pump * (1 / (s * model.c3)) / branch3
        assert model.filter_impedance(f) == pytest.approx(vtune, rel=1e-9)


def test_filter_at_reference():
    assert abs(FIRST_CUT.filter_impedance(104e6)) == pytest.approx(230, rel=0.05)


def test_open_loop_formula():
    model = FIRST_CUT
    f = 1e6
    expected = (model.icp * model.kvco * model.filter_impedance(f)
                / (2 * pi * 47 * 2j * pi * f))
    assert model.open_loop(f) == pytest.approx(expected, rel=1e-9)


# STEP RESPONSE

def test_step_starts_at_minus_step_and_returns_to_zero():
    step = 0.3e-9
    times = np.linspace(0, 10e-6, 4001)
    error = loop.step_error(FIRST_CUT, step, times)
    assert error[0] == pytest.approx(-step, rel=1e-6)
    assert abs(error[-1]) < 0.01 * step
    assert np.all(np.abs(error[times > 6e-6]) < 0.02 * step)

    # One overshoot of about a tenth of the step near half a microsecond
    assert error.max() == pytest.approx(0.096 * step, abs=0.02 * step)
    assert times[np.argmax(error)] == pytest.approx(0.5e-6, abs=0.1e-6)


def test_step_scales_and_keeps_its_sign():
    times = np.linspace(0, 2e-6, 101)
    small = loop.step_error(FIRST_CUT, 0.1e-9, times)
    large = loop.step_error(FIRST_CUT, -0.3e-9, times)
    assert large == pytest.approx(-3 * small, rel=1e-9, abs=1e-18)
    assert small[0] < 0 < large[0]


def test_step_against_scipy():
    num, den = FIRST_CUT.open_loop_polys()
    scaled = np.linspace(0, 5e-6, 2001) * loop.OMEGA_SCALE
    _, response = signal.step(signal.lti(den.coeffs, (den + num).coeffs), T=scaled)
    error = loop.step_error(FIRST_CUT, 0.3e-9, scaled / loop.OMEGA_SCALE)
    assert error == pytest.approx(-0.3e-9 * response, abs=1e-15)


def test_step_at_uneven_times():
    times = np.array([0.25e-6, 1e-6, 3e-6])
    dense = np.linspace(0, 3e-6, 12001)
    error = loop.step_error(FIRST_CUT, 0.3e-9, dense)
    picked = loop.step_error(FIRST_CUT, 0.3e-9, times)
    assert picked == pytest.approx(np.interp(times, dense, error), abs=1e-14)


def test_step_rejects_bad_times():
    with pytest.raises(ValueError):
        loop.step_error(FIRST_CUT, 0.3e-9, [1e-6, 0.5e-6])
    with pytest.raises(ValueError):
        loop.step_error(FIRST_CUT, 0.3e-9, [-1e-9, 1e-6])


def test_sampled_step_follows_continuous():
    step = 0.3e-9
    times, error = loop.sampled_step_error(FIRST_CUT, step, 1040)
    assert times[1] == pytest.approx(1 / 104e6)
    assert error[0] == pytest.approx(-step)
    continuous = loop.step_error(FIRST_CUT, step, times)
    assert np.abs(error - continuous).max() < 0.05 * step
    assert abs(error[-1]) < 0.01 * step


def test_step_fallback_for_close_poles(monkeypatch):
    times = np.linspace(0, 3e-6, 301)
    modal = loop.step_error(FIRST_CUT, 0.3e-9, times)
    monkeypatch.setattr(loop.np.linalg, "cond", lambda matrix: np.inf)
    stepped = loop.step_error(FIRST_CUT, 0.3e-9, times)
    assert stepped == pytest.approx(modal, abs=1e-15)


# LOCKED STATE OF THE FILTER

from tq import loopdeck  # noqa: E402

FILTER = loopdeck.Filter()
T_REF = loopdeck.T_REF


def test_pump_current_follows_the_pfd():
    times, current = loopdeck.pump_current([1e-9, 12e-9], [2.5e-9, 11e-9], 67e-6, 10e-6)
    # ref leads in the first cycle (up), div leads in the second (down), then both reset
    assert list(times) == pytest.approx([1e-9, 2.5e-9, 11e-9, 12e-9])
    assert list(current) == pytest.approx([57e-6, -10e-6, -77e-6, -10e-6])


def test_propagate_keeps_charge():
    capacitance = np.array([FILTER.c2, FILTER.c1, FILTER.c3])
    times, current = loopdeck.pump_current([2e-9], [3.5e-9], 67e-6, 10e-6)
    x = loopdeck.propagate(FILTER, np.full(3, 0.6), 0.0, 20e-9, times, current, 10e-6)
    charge = 67e-6 * 1.5e-9 - 10e-6 * 20e-9
    assert capacitance @ (x - 0.6) == pytest.approx(charge, rel=1e-6)
    assert x[0] < x[1]                            # the offset current drains C2 first


def test_locked_state_repeats_each_cycle():
    icp, ioff = 60e-6, 10e-6
    lead = ioff / icp * T_REF
    state = loopdeck.locked_state(FILTER, 0.5, lead, np.zeros(64), 0.2e-9, icp, ioff)
    assert state[1] == pytest.approx(0.5)
    times, current = loopdeck.pump_current([0.0], [lead], icp, ioff)
    later = loopdeck.propagate(FILTER, state, -1e-12, T_REF, times, current, ioff)
    assert later == pytest.approx(state, abs=20e-6)
    # C2 sits at the bottom of its ripple just before the up pulse
    assert -0.05 < state[0] - 0.5 < -0.005


def test_early_reference_leads_in_proportion():
    from tq import loopbench
    lead = 1.43e-9
    div = [5.5e-9, 7.1e-9, 15.8e-9]
    edges = loopbench.early_reference(div, 24.2e-9, lead)
    assert len(edges) == 3
    starts = [t for t, _ in edges]
    assert starts[0] == pytest.approx(5.5e-9 - lead * 5.5 / 9.615, rel=1e-3)
    assert starts[1] == pytest.approx(7.1e-9 - lead * 1.6e-9 / T_REF, rel=1e-3)
    # every pulse ends before the next one starts
    ends = [t + w for t, w in edges]
    assert all(end < start for end, start in zip(ends, starts[1:] + [24.2e-9]))


def test_early_reference_clears_an_edge_at_the_start():
    from tq import loopbench
    edges = loopbench.early_reference([0.02e-9, 9.0e-9], 18e-9, 1.43e-9)
    assert edges[0][0] == pytest.approx(0.32e-9)


# LOCK JUDGED FROM THE OFFSET BEFORE THE STEP

from tq import loopbench  # noqa: E402
from tq import measure  # noqa: E402

MODEL = loop.Loop(icp=53.3e-6, kvco=2 * pi * 180e6, n_ratio=2440 / 104, c1=50e-12, r1=32e3, c2=0.81e-12,
                  r3=15e3, c3=0.65e-12)
OFFSET = 1.53e-9


def stepped_run(after_step, response=None):
    """Reference edges and phase error of a run that holds OFFSET, then takes the step at
    cycle 12 and follows the model's response, or the given one."""
    t_step = 12 * T_REF - 0.2e-9
    r = np.arange(12 + int(after_step / T_REF)) * T_REF
    after = r > t_step
    if response is None:
        _, response = loop.sampled_step_error(MODEL, loopbench.STEP, int(after.sum()))
    phase = np.full(len(r), OFFSET)
    phase[after] += response
    return r, phase, t_step


def judged(r, phase, t_step, slips=0, in_window=True):
    return loopbench.judge(r, phase, slips, in_window, t_step, MODEL)[0]


def test_response_that_settles_in_the_band_is_locked():
    r, phase, t_step = stepped_run(2.0e-6)
    figures = judged(r, phase, t_step)
    assert figures["locked"] == 1
    assert figures["static_offset_ns"] == pytest.approx(OFFSET * 1e9)
    assert figures["step_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert 0.5 < figures["settling_time_us"] < 1.5


def test_tail_100ps_from_the_offset_is_not_locked():
    # a run that stops moving 100 ps from where it held before the step: judged from its own tail
    # it would settle
    r, phase, t_step = stepped_run(2.0e-6)
    after = r > t_step
    _, model = loop.sampled_step_error(MODEL, loopbench.STEP, int(after.sum()))
    moved = phase.copy()
    moved[after] += 100e-12 * (1 - np.exp(-(r[after] - t_step) / 0.2e-6))
    figures = judged(r, moved, t_step)
    assert figures["locked"] == 0 and figures["settled"] == 0
    assert figures["tail_ps"] == pytest.approx(100 + model[-8:].mean() * 1e12, abs=2)
    assert figures["static_offset_ns"] == pytest.approx(OFFSET * 1e9)
    # the same tail below the offset
    moved[after] = phase[after] - 100e-12 * (1 - np.exp(-(r[after] - t_step) / 0.2e-6))
    assert judged(r, moved, t_step)["locked"] == 0


def test_run_ending_inside_the_model_overshoot_is_not_locked():
    # the model leaves the band after its first return, so a run that ends before it is back
    # cannot show lock, even with its last cycles inside the band
    r, phase, t_step = stepped_run(0.35e-6)
    figures = judged(r, phase, t_step)
    assert figures["run_covers_model"] == 0 and figures["locked"] == 0
    assert loopbench.model_settling(MODEL) > 0.5e-6
    assert loopbench.run_length(MODEL, 10e-6) > loopbench.model_settling(MODEL)
    assert loopbench.run_length(MODEL, 0.5e-6) == 0.5e-6


def test_fast_response_before_the_model_settles_is_not_locked():
    # a transistor loop faster and better damped than its model: its error is in the band and held
    # long before the run ends at 0.8 us, where the model is still above the band in its overshoot
    r, phase, t_step = stepped_run(0.8e-6)
    after = r > t_step
    phase[after] = OFFSET - loopbench.STEP * np.exp(-(r[after] - t_step) / 60e-9)
    _, model = loop.sampled_step_error(MODEL, loopbench.STEP, int(after.sum()))
    assert model[-1] > loopbench.SETTLE_BAND
    figures = judged(r, phase, t_step)
    assert figures["prestep_locked"] == 1 and figures["settled"] == 1
    assert figures["settling_time_us"] < 0.2
    assert figures["run_covers_model"] == 0 and figures["locked"] == 0


@pytest.mark.parametrize("held, locked", [(5, 0), (8, 1)])
def test_error_must_hold_eight_cycles_after_the_step(held, locked):
    # the error comes into the band only `held` reference cycles before the run ends
    r, phase, t_step = stepped_run(2.0e-6)
    late = np.flatnonzero(r > t_step)[:-held]
    phase[late] += 30e-12
    figures = judged(r, phase, t_step)
    assert figures["prestep_locked"] == 1 and figures["run_covers_model"] == 1
    assert figures["settled"] == locked and figures["locked"] == locked
    if locked:
        assert figures["settling_time_us"] == pytest.approx((r[-held] - t_step) * 1e6)


def test_longest_run_covers_the_model():
    r, phase, t_step = stepped_run(loopbench.run_length(MODEL, loopbench.LONGEST_AFTER_STEP))
    figures = judged(r, phase, t_step)
    assert figures["run_covers_model"] == 1 and figures["locked"] == 1


def test_oscillator_decks_take_the_run_step(monkeypatch, tmp_path):
    steps = {}

    def run_deck(name, corner, folder, params, *args, **kwargs):
        steps[name] = params.get("maxstep")
        return "Total analysis time (seconds) = 1.0\n", 1.0

    monkeypatch.setattr(loopbench, "run_deck", run_deck)
    run = loopbench.Run("tt", tmp_path)
    for name in ("loop", "loop_osc"):
        run.deck(name, {})
    run.deck("loop_charge", {"maxstep": "25p"})
    assert steps["loop"] == steps["loop_osc"] == f"{loopbench.MAXSTEP:.3e}"
    assert steps["loop_charge"] == "25p"


def test_error_before_the_step_is_held():
    r, phase, t_step = stepped_run(2.0e-6)
    moved = phase.copy()
    moved[(r > t_step - 3 * T_REF) & (r < t_step)] += 25e-12
    figures = judged(r, moved, t_step)
    assert figures["prestep_locked"] == 0 and figures["locked"] == 0
    assert judged(r, phase, t_step, slips=1)["locked"] == 0
    assert judged(r, phase, t_step, in_window=False)["locked"] == 0


def test_hold_window_with_missing_edges_fails():
    r, phase, t_step = stepped_run(2.0e-6)
    keep = np.ones(len(r), bool)
    keep[8] = False
    with pytest.raises(measure.MeasureError):
        judged(r[keep], phase[keep], t_step)
    with pytest.raises(measure.MeasureError):
        judged(r, np.where(r > t_step + 0.5e-6, np.nan, phase), t_step)


# STATIC LEAD FROM THE PRE-RUN'S CHARGE

@pytest.mark.parametrize("lead", [6e-12, -9e-12])
def test_lead_error_from_charge_gained(lead):
    icp, ioff, t_static, t_i = 53e-6, 8e-6, 1.5e-9, 0.41e-9
    excess = np.sin(np.arange(100))
    first = 30e-9

    def state_at(at):
        k = round((at - first) / T_REF)
        target = loopdeck.locked_state(FILTER, 0.55, t_static, excess[k:loopbench.HISTORY + k], t_i, icp, ioff,
                                       at=at)
        # each cycle leaves icp * lead more on C1
        return target + np.array([0.0, icp * lead * k / FILTER.c1, 0.0])

    found = loopbench.lead_error(FILTER, state_at, first, (2, 7), t_static, 0.55, excess, t_i, icp, ioff)
    assert found == pytest.approx(lead, rel=1e-6)


# FILTER AT THE CORNER

def test_filter_sizes_from_the_cell():
    sizes = loopdeck.tq_lf_sizes()
    assert sizes["R1"] == (1.0, 124.3) and sizes["C1"] == (182.5, 182.5)
    assert sizes["C2"] == (22.83, 22.83) and sizes["R3"] == (1.0, 58.1)


def test_filter_sizes_garbled_fail(monkeypatch):
    cell = (".subckt tq_lf in vtune hold vdd vss\nXC2 in vss cap_cmim w=22.83u l=22.83u\n"
            "XR1 in n1 vss rppd w=1u l=124.3u b=0\nXC1 n1 vss cap_cmim w=182.5u l=182.5u\n{}\n.ends tq_lf\n")
    monkeypatch.setattr(loopdeck.spice, "cells_text", lambda names=None: cell.format(""))
    with pytest.raises(loopdeck.spice.SpiceError):
        loopdeck.tq_lf_sizes()
    monkeypatch.setattr(loopdeck.spice, "cells_text",
                        lambda names=None: cell.format("XR3 in vtune vss cap_cmim w=1u l=58.1u"))
    with pytest.raises(loopdeck.spice.SpiceError):
        loopdeck.tq_lf_sizes()


@pytest.mark.parametrize("shift, f_error", [(4e-3, 0.0), (0.0, 1.1e6), (-3e-3, -0.5e6)])
def test_level_error_from_frequency_and_charge(shift, f_error):
    icp, ioff, t_static, t_i, f_vco, kvco = 53e-6, 8e-6, 1.5e-9, 0.41e-9, 4.88e9, 180e6
    excess = np.sin(np.arange(100))
    first = 30e-9
    args = (t_static, 0.6, excess, t_i, icp, ioff)

    def state_at(at):
        k = round((at - first) / T_REF)
        # the filter a whole `shift` above the locked state
        return loopdeck.locked_state(FILTER, 0.6, t_static, excess[k:loopbench.HISTORY + k], t_i, icp, ioff,
                                     at=at) + shift

    edges = np.arange(0, 200e-9, 2 / (f_vco + f_error))
    found = loopbench.level_error(FILTER, state_at, edges, first, (4, 8), args, f_vco, kvco, c_out=0.2e-12)
    assert found == pytest.approx(shift - f_error / kvco, abs=0.05e-3)
    with pytest.raises(measure.MeasureError):
        loopbench.level_error(FILTER, state_at, edges[:20], first, (4, 8), args, f_vco, kvco)


@pytest.mark.parametrize("offset", [0.8e-15, -0.5e-15])
def test_lead_from_charge_shifts_the_balance(offset):
    fit = np.array([2.0e3, 50e-6, -60e-15])       # C a cycle against the lead: 2 fC/ns^2, 50 uA
    spread, leak = 0.08e-18, 1e-18
    balanced = loopbench.static_lead(fit, spread, leak)
    leads = balanced + np.array([-0.4e-9, 0.3e-9, 0.1e-9, -0.2e-9, 0.5e-9])
    departures = np.array([0.3e-15, -0.2e-15, 0.1e-15, -0.4e-15, 0.2e-15])
    # each cycle puts in the parabola's charge, its departure and the offset, less the leak
    charges = np.polyval(fit, leads) + departures + offset - leak
    found, measured = loopbench.lead_from_charge(fit, spread, leak, charges, leads, departures)
    assert measured == pytest.approx(offset, rel=1e-6)
    slope = 2 * fit[0] * balanced + fit[1]
    assert found - balanced == pytest.approx(-offset / slope, rel=0.02)


def test_lead_from_charge_garbled_fails():
    fit = np.array([2.0e3, 50e-6, -60e-15])
    with pytest.raises(measure.MeasureError):
        loopbench.lead_from_charge(fit, 0.08e-18, 1e-18, np.zeros(4), np.zeros(5), np.zeros(5))
    with pytest.raises(measure.MeasureError):
        loopbench.lead_from_charge(fit, 0.08e-18, 1e-18, np.full(5, np.nan), np.zeros(5), np.zeros(5))


# BAND AND LOCK VOLTAGE

def stand_in_oscillator(gain=180e6, curvature=0.0):
    """Bands 20 MHz apart, 4.53 GHz at band 0 and 0.6 V; no ngspice."""
    calls = []

    def frequency(run, band, vtune):
        calls.append((band, round(vtune, 4)))
        x = vtune - 0.6
        return 4.53e9 + 20e6 * band + gain * x + curvature * x ** 2, 1e-9 * band

    return frequency, calls


@pytest.mark.parametrize("band, offset", [(31, 12e6), (0, -12e6)])
def test_tune_beyond_every_band_takes_the_end_band(monkeypatch, band, offset):
    frequency, calls = stand_in_oscillator()
    monkeypatch.setattr(loopbench, "frequency", frequency)
    target = 4.53e9 + 20e6 * band + offset
    found, v_lock, gain, _ = loopbench.tune(None, target, 1.2)
    assert found == band
    assert v_lock == pytest.approx(0.6 + offset / 180e6, abs=1e-6)
    assert gain == pytest.approx(180e6, rel=1e-6)
    assert all(b == band for b, _ in calls[-2:])
    found, v_guess, _, _ = loopbench.tune(None, target, 1.2, chord=False)
    assert found == band
    assert v_guess == pytest.approx(0.6 + offset / loopbench.NOMINAL_GAIN)


def test_tune_beyond_band_31_moves_the_chord_to_the_lock_voltage(monkeypatch):
    # 120 MHz/V falling to 50 MHz/V at the lock voltage: the nominal gain's guess is 100 mV short
    frequency, calls = stand_in_oscillator(gain=120e6, curvature=-150e6)
    monkeypatch.setattr(loopbench, "frequency", frequency)
    target = 4.53e9 + 20e6 * 31 + 20e6
    found, v_lock, _, _ = loopbench.tune(None, target, 1.2)
    exact = 0.6 + (120 - np.sqrt(120 ** 2 - 4 * 150 * 20)) / 300
    assert found == 31
    assert v_lock == pytest.approx(exact, abs=5e-3)
    assert len({v for b, v in calls if b == 31}) >= 5


@pytest.mark.parametrize("offset", [60e6, -60e6])
def test_tune_outside_the_window_fails(monkeypatch, offset):
    frequency, _ = stand_in_oscillator()
    monkeypatch.setattr(loopbench, "frequency", frequency)
    target = 4.53e9 + (20e6 * 31 if offset > 0 else 0) + offset
    with pytest.raises(measure.MeasureError, match="outside the tuning window"):
        loopbench.tune(None, target, 1.2)
    with pytest.raises(measure.MeasureError, match="outside the tuning window"):
        loopbench.tune(None, target, 1.2, chord=False)


def test_tune_inside_the_bands_keeps_the_nearest(monkeypatch):
    frequency, _ = stand_in_oscillator()
    monkeypatch.setattr(loopbench, "frequency", frequency)
    found, v_lock, _, _ = loopbench.tune(None, 4.53e9 + 20e6 * 19 + 7e6, 1.2)
    assert found == 19
    assert v_lock == pytest.approx(0.6 + 7e6 / 180e6, abs=1e-6)


# BAND AND VOLTAGE FROM THE CORNER'S TABLE

from types import SimpleNamespace  # noqa: E402

from tq import modelparams, spice  # noqa: E402

TT_TABLE = spice.ROOT / "model/params/tt.txt"


def straight_table(hold_v=0.6):
    """The tt table with its oscillator rows replaced by bands 20 MHz apart at 180 MHz/V,
    4.53 GHz at band 0 and 0.6 V."""
    values = modelparams.read(TT_TABLE)
    volts = np.array(values["osc_vtune_v"])
    for band in range(32):
        values[f"osc_band_{band:02d}_hz"] = list(4.53e9 + 20e6 * band + 180e6 * (volts - 0.6))
    values["hold_v"] = hold_v
    return values


def test_table_point_takes_the_nearest_band_at_hold_v():
    # 4917 MHz lies 7 MHz above band 19 and 13 MHz below band 20 at 0.6 V
    point = loopbench.table_point(straight_table(), 4917e6 / 2e6)
    assert point["band"] == 19
    assert point["vtune"] == pytest.approx(0.6 + 7e6 / 180e6, abs=1e-4)
    assert point["kvco"] == pytest.approx(180e6, rel=1e-3)
    assert point["reach"] == pytest.approx(10e6 / 180e6, rel=1e-3)
    assert point["f_vco"] == pytest.approx(4917e6, abs=1e3)

    # held at 0.7 V every band reads 18 MHz higher, so band 18 is nearer (9 against 11 MHz)
    point = loopbench.table_point(straight_table(hold_v=0.7), 4917e6 / 2e6)
    assert point["band"] == 18
    assert point["vtune"] == pytest.approx(0.6 + 27e6 / 180e6, abs=1e-4)


def test_committed_table_missing_or_stale_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no model table"):
        loopbench.committed_table("nokit", tmp_path)
    body = modelparams.DIGEST_LINE.sub("", TT_TABLE.read_text())
    for digest in (modelparams.digest(), "0" * 64, "garbled"):
        (tmp_path / "tt.txt").write_text(f"# {modelparams.digest_comment(digest)}\n{body}")
        if digest == modelparams.digest():
            assert loopbench.committed_table("tt", tmp_path)["hold_v"] == modelparams.read(TT_TABLE)["hold_v"]
        else:
            with pytest.raises(measure.MeasureError, match="digest"):
                loopbench.committed_table("tt", tmp_path)


def test_deck_point_reads_the_chord_below(monkeypatch):
    frequency, calls = stand_in_oscillator(gain=150e6, curvature=-400e6)
    monkeypatch.setattr(loopbench, "frequency", frequency)
    f_deck, gain, leak = loopbench.deck_point(None, 17, 0.65)
    assert calls == [(17, 0.65), (17, round(0.65 - loopbench.LOCAL_CHORD, 4))]
    assert f_deck == pytest.approx(4.53e9 + 340e6 + 150e6 * 0.05 - 400e6 * 0.05 ** 2)
    middle = 0.65 - loopbench.LOCAL_CHORD / 2 - 0.6
    assert gain == pytest.approx(150e6 - 800e6 * middle, rel=1e-6)
    assert leak == pytest.approx(17e-9)
    monkeypatch.setattr(loopbench, "frequency", stand_in_oscillator(gain=-10e6)[0])
    with pytest.raises(measure.MeasureError, match="not positive"):
        loopbench.deck_point(None, 17, 0.65)


def point(band_run=17, vtune_run=0.66):
    table = dict(band=17, vtune=0.6576, kvco=154e6, f_vco=4880e6, reach=0.064)
    locked = SimpleNamespace(params=dict(band=band_run, trim=16), v_lock=vtune_run, kvco=150e6, f_deck=4843e6)
    return table, loopbench.point_figures(table, locked, 2440.0, 2421.5)


def test_point_figures_name_both_bands():
    table, figures = point(band_run=19)
    assert (figures["band_table"], figures["band_run"]) == (17, 19)
    assert figures["vtune_table"] == 0.6576 and figures["vtune_run"] == 0.66
    assert (figures["kvco_table_mhz_per_v"], figures["kvco_run_mhz_per_v"]) == (154, 150)
    assert figures["deck_gap_pct"] == pytest.approx(100 * (4843 / 4880 - 1))
    assert (figures["lo_table_mhz"], figures["lo_run_mhz"]) == (2440.0, 2421.5)


@pytest.mark.parametrize("band_run", [16, 18, 19])
def test_another_band_than_the_table_fails(band_run):
    table, figures = point(band_run=band_run)
    with pytest.raises(measure.MeasureError, match=f"runs band {band_run}, the table selects band 17"):
        loopbench.check_point(figures, table["reach"])


@pytest.mark.parametrize("vtune_run", [0.6576 + 0.07, 0.6576 - 0.07])
def test_lock_voltage_half_a_band_step_off_fails(vtune_run):
    table, figures = point(vtune_run=vtune_run)
    with pytest.raises(measure.MeasureError, match="half a band step"):
        loopbench.check_point(figures, table["reach"])


def test_table_band_near_its_voltage_passes():
    for vtune_run in (0.6576, 0.6576 + 0.06, 0.6576 - 0.06):
        table, figures = point(vtune_run=vtune_run)
        loopbench.check_point(figures, table["reach"])


def test_bench_stops_before_the_main_run_on_another_band(monkeypatch, tmp_path, capsys):
    decks = []
    table = dict(band=17, vtune=0.6576, kvco=154e6, f_vco=4880e6, reach=0.064)
    monkeypatch.setattr(loopbench, "committed_table", lambda corner: {})
    monkeypatch.setattr(loopbench, "table_point", lambda values, lo_mhz: table)
    monkeypatch.setattr(loopbench, "deck_point", lambda run, band, vtune: (4843e6, 150e6, 1e-9))
    monkeypatch.setattr(loopbench, "run_deck", lambda name, *args, **kwargs: decks.append(name))

    def prepare(run, vdd, point=None):
        assert point == (17, 0.6576, 4843e6, 150e6, 1e-9)
        assert run.lo_mhz == pytest.approx(2421.5)
        return SimpleNamespace(params=dict(band=18, trim=16), v_lock=0.66, kvco=150e6, f_deck=4843e6)

    monkeypatch.setattr(loopbench, "prepare", prepare)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(measure.MeasureError, match="runs band 18"):
        loopbench.main(["--corner", "tt", "--out", str(tmp_path)])
    printed = capsys.readouterr().out
    assert "band_table = 17" in printed and "band_run = 18" in printed
    assert decks == []
