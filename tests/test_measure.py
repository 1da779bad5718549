import numpy as np
import pytest

from tq import measure

T_REF = 1 / 104e6


def square(edges, period, stop, step=1e-12, edge=20e-12, high=1.2):
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for e in edges:
        v += np.clip((t - e) / edge + 0.5, 0, 1) - np.clip((t - e - period / 2) / edge + 0.5, 0, 1)
    return t, v * high


# EDGES

def test_rising_edges_known_times():
    t, v = square([1.0e-9, 3.3e-9], 2e-9, 6e-9)
    edges = measure.rising_edges(t, v, 0.6)
    assert edges == pytest.approx([1.0e-9, 3.3e-9], abs=0.5e-12)


def test_rising_edges_ignores_falling():
    t = np.linspace(0, 1, 11)
    v = np.array([1, 1, 0, 0, 1, 1, 0, 0, 0, 1, 1], dtype=float)
    assert len(measure.rising_edges(t, v, 0.5)) == 2


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0], [0]),
])
def test_rising_edges_garbled_input_fails(t, v):
    with pytest.raises(measure.MeasureError):
        measure.rising_edges(t, v, 0.5)


# PAIRING AND SLIPS

def test_pair_edges_counts_a_slip():
    ref = np.arange(20) * T_REF + 1e-9
    div = ref + 1.44e-9
    div = np.delete(div, 10)
    _, index, slips = measure.pair_edges(ref, div)
    assert slips == 1
    assert len(index) == 19


def test_pair_edges_lead_and_lag_both_pair():
    ref = np.arange(10) * T_REF + 5e-9
    for shift in (+2e-9, -2e-9):
        r, index, slips = measure.pair_edges(ref, ref + shift)
        assert slips == 0
        assert (ref + shift)[index] - r == pytest.approx(np.full(10, shift))


# MODULUS ALIGNMENT AND EXCESS PHASE

def divided_edges(commanded, lag, t_i, start=3e-9):
    periods = [commanded[j + lag] * t_i for j in range(len(commanded) - abs(lag) - 1)]
    return start + np.concatenate(([0.0], np.cumsum(periods)))


@pytest.mark.parametrize("lag", [-2, 0, 1])
def test_align_modulus_finds_the_lag(lag):
    rng = np.random.default_rng(3)
    commanded = 23 + rng.integers(-3, 5, 200)
    div = divided_edges(commanded, max(lag, 0), 0.41e-9) if lag >= 0 else \
        divided_edges(np.concatenate(([23, 23], commanded)), 0, 0.41e-9)
    found, errors = measure.align_modulus(div, commanded, 0.41e-9)
    assert (found, errors) == (lag, 0)


def test_align_modulus_counts_a_wrong_period():
    rng = np.random.default_rng(4)
    commanded = 23 + rng.integers(-3, 5, 200)
    div = divided_edges(commanded, 0, 0.41e-9)
    div[50:] += 0.41e-9
    _, errors = measure.align_modulus(div, commanded, 0.41e-9)
    assert errors == 1


def test_excess_phase_removes_the_modulus():
    rng = np.random.default_rng(5)
    commanded = 23 + rng.integers(-3, 5, 400)
    n_mean = commanded.mean()
    t_i = 0.41e-9
    div = divided_edges(commanded, 0, t_i)
    excess = measure.excess_phase(commanded, 0, n_mean, len(div))
    ideal = div - t_i * excess
    assert np.ptp(np.diff(ideal)) < 1e-15
    assert np.diff(ideal).mean() == pytest.approx(n_mean * t_i)


def test_excess_phase_short_sequence_fails():
    with pytest.raises(measure.MeasureError):
        measure.excess_phase([23, 24, 22], 0, 23.0, 10)


# LOCK FIGURES

def response(times, step, t_step, tau):
    e = np.where(times >= t_step, -step * np.exp(-(times - t_step) / tau), 0.0)
    return e


def test_lock_figures_settled_response():
    times = np.arange(0, 2e-6, T_REF)
    error = response(times, 0.3e-9, 0.5e-6, 0.1e-6)
    fig = measure.lock_figures(times, error, 0.3e-9, 0.5e-6, 20e-12)
    assert fig["locked"] == 1
    # -0.3 ns * exp(-t/tau) reaches 20 ps at tau * ln(15)
    assert fig["settle_time"] == pytest.approx(0.1e-6 * np.log(15), abs=T_REF)
    assert fig["peak"] == pytest.approx(-0.3e-9, rel=0.05)


def test_lock_figures_too_slow_is_not_locked():
    times = np.arange(0, 2e-6, T_REF)
    error = response(times, 0.3e-9, 0.5e-6, 1e-6)
    assert measure.lock_figures(times, error, 0.3e-9, 0.5e-6, 20e-12)["locked"] == 0


def test_lock_figures_late_excursion_is_not_locked():
    times = np.arange(0, 2e-6, T_REF)
    error = response(times, 0.3e-9, 0.5e-6, 0.05e-6)
    error[-5] = 30e-12
    assert measure.lock_figures(times, error, 0.3e-9, 0.5e-6, 20e-12)["locked"] == 0


def test_lock_figures_garbled_fails():
    times = np.arange(0, 2e-6, T_REF)
    error = response(times, 0.3e-9, 0.5e-6, 0.1e-6)
    error[30] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.lock_figures(times, error, 0.3e-9, 0.5e-6, 20e-12)
    with pytest.raises(measure.MeasureError):
        measure.lock_figures(times[:-1], error, 0.3e-9, 0.5e-6, 20e-12)


# STEP ERROR

def test_step_error_pct_known_gap_both_orders():
    a = np.array([-300e-12, -150e-12, 0.0])
    b = np.array([-300e-12, -120e-12, 0.0])
    assert measure.step_error_pct(None, a, b, 0.3e-9) == pytest.approx(10.0)
    assert measure.step_error_pct(None, b, a, 0.3e-9) == pytest.approx(10.0)


def test_step_error_pct_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(None, np.zeros(3), np.zeros(2), 0.3e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(None, np.zeros(3), np.zeros(3), 0.0)
