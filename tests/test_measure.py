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


# CLOSED LOOP

def test_sign_errors_counts_both_ways():
    deviation = np.array([0.3, -0.2, 0.5, -0.4, 0.01]) * 1e-9
    charge = np.array([20, -15, -3, 25, -1]) * 1e-15
    assert measure.sign_errors(deviation, charge, 0.02e-9) == (2, 4)
    assert measure.sign_errors(deviation, -charge, 0.02e-9) == (2, 4)
    assert measure.sign_errors(-deviation, charge, 0.02e-9) == (2, 4)
    # a swapped sign convention turns every judged cycle into an error
    right = np.array([20, -15, 30, -25, -1]) * 1e-15
    assert measure.sign_errors(deviation, right, 0.02e-9) == (0, 4)
    assert measure.sign_errors(deviation, -right, 0.02e-9) == (4, 4)


def test_sign_errors_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.sign_errors([0.1, 0.2], [1.0], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.sign_errors([], [], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.sign_errors([0.1, np.nan], [1.0, 2.0], 0.0)


def test_count_errors_finds_a_long_and_a_short_period():
    t_i = 0.41e-9
    commanded = np.array([23, 25, 21, 27, 20, 24])
    clock = 0.1e-9 + t_i * np.arange(200)
    divided = clock[0] + 0.2e-9 + t_i * np.concatenate(([0], np.cumsum(commanded)))
    assert measure.count_errors(clock, divided, commanded) == 0
    slipped = divided.copy()
    slipped[3] += t_i                           # period 2 one cycle long, period 3 one short
    assert measure.count_errors(clock, slipped, commanded) == 2
    assert measure.count_errors(clock, divided, commanded[::-1]) == 6


@pytest.mark.parametrize("phase", [-1e-12, 0.0, 1e-12, 0.2e-9, 0.4e-9])
def test_count_errors_edges_on_the_clock(phase):
    # divided edges a picosecond either side of a clock edge still count one period each
    t_i = 0.41e-9
    commanded = np.array([23, 25, 21, 27, 20, 24, 22])
    clock = 0.1e-9 + t_i * np.arange(200)
    divided = clock[3] + phase + t_i * np.concatenate(([0], np.cumsum(commanded)))
    divided[2::2] += 0.5e-12 if phase == 0 else 0.0
    assert measure.count_errors(clock, divided, commanded) == 0
    divided[4] -= t_i
    assert measure.count_errors(clock, divided, commanded) == 2


def test_count_errors_garbled_fails():
    clock = np.arange(100) * 0.41e-9
    with pytest.raises(measure.MeasureError):
        measure.count_errors(clock, [1e-9, 10e-9], [23, 24])
    with pytest.raises(measure.MeasureError):
        measure.count_errors(clock, [1e-9, 80e-9], [23])


# QUADRATURE PATH

T_LO = 1 / 2.44e9


def lo_wave(rise, period, duty, stop, step=0.5e-12, edge=25e-12, high=1.2):
    t = np.arange(0, stop, step)
    phase = np.mod(t - rise + period / 4, period) - period / 4
    up = np.clip(phase / edge + 0.5, 0, 1)
    down = np.clip((phase - duty * period) / edge + 0.5, 0, 1)
    return t, high * (up - down)


def test_falling_edges_known_times():
    t, v = lo_wave(0.1e-9, T_LO, 0.5, 3e-9)
    falls = measure.inside(measure.falling_edges(t, v, 0.6), 0.5e-9, 2.5e-9)
    assert np.diff(falls) == pytest.approx(np.full(len(falls) - 1, T_LO), abs=0.05e-12)
    assert np.mod(falls[0] - 0.1e-9, T_LO) == pytest.approx(T_LO / 2, abs=0.05e-12)


def test_crossings_ignore_common_mode():
    t = np.arange(0, 4e-9, 0.5e-12)
    s = 0.2 * np.sin(2 * np.pi * t / T_LO)
    common = 0.9 + 0.05 * np.sin(4 * np.pi * t / T_LO + 1.0)
    rise, fall = measure.crossings(t, common + s, common - s)
    assert rise[1] - rise[0] == pytest.approx(T_LO, abs=0.05e-12)
    assert fall[0] == pytest.approx(T_LO / 2, abs=0.05e-12)


def test_crossings_unequal_halves_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings(np.arange(4), np.zeros(4), np.zeros(3))


def test_period_and_counts_of_a_divider():
    clock = np.arange(40) * T_LO / 2
    divided = clock[::2] + 30e-12
    assert measure.period(divided) == pytest.approx(T_LO)
    assert set(measure.cycle_counts(clock, divided)) == {2}
    assert 4 in measure.cycle_counts(clock, np.delete(divided, 7))


def test_period_missing_edge_or_too_few_fails():
    edges = np.arange(20) * T_LO
    with pytest.raises(measure.MeasureError):
        measure.period(np.delete(edges, 9))
    with pytest.raises(measure.MeasureError):
        measure.period(edges[:3])


@pytest.mark.parametrize("skew", [+2.0, -2.0])
def test_iq_delay_known_skew_both_signs(skew):
    late = (90 + skew) / 360 * T_LO
    t, i = lo_wave(0.1e-9, T_LO, 0.5, 5e-9)
    _, q = lo_wave(0.1e-9 + late, T_LO, 0.5, 5e-9)
    i_rise = measure.rising_edges(t, i, 0.6)
    q_rise = measure.rising_edges(t, q, 0.6)
    assert measure.delay_deg(i_rise, q_rise, T_LO) - 90 == pytest.approx(skew, abs=0.02)
    assert measure.delay_deg(q_rise, i_rise, T_LO) - 270 == pytest.approx(-skew, abs=0.02)


def test_delay_that_moves_or_has_no_edges_fails():
    first = np.arange(10) * T_LO
    second = first + np.linspace(0.2, 0.3, 10) * T_LO
    with pytest.raises(measure.MeasureError):
        measure.delay_deg(first, second, T_LO)
    with pytest.raises(measure.MeasureError):
        measure.delay_deg(first, first[:1] + 0.25 * T_LO, T_LO)
    with pytest.raises(measure.MeasureError):
        measure.delay_deg(first, first + 0.25 * T_LO, 0.0)


def test_delay_pattern_of_two_cycles_is_not_movement():
    first = np.arange(12) * T_LO
    second = first + (0.25 + np.tile([0.006, -0.006], 6)) * T_LO
    assert measure.delay_deg(first, second, T_LO, spread_deg=2.0, group=2) == pytest.approx(90.0)
    with pytest.raises(measure.MeasureError):
        measure.delay_deg(first, second, T_LO, spread_deg=2.0)


@pytest.mark.parametrize("duty", [0.48, 0.52])
def test_duty_known_value_both_ways(duty):
    t, v = lo_wave(0.1e-9, T_LO, duty, 5e-9)
    rise = measure.rising_edges(t, v, 0.6)
    fall = measure.falling_edges(t, v, 0.6)
    assert measure.duty_pct(rise, fall, T_LO) == pytest.approx(100 * duty, abs=0.01)
    assert measure.duty_pct(fall, rise, T_LO) == pytest.approx(100 * (1 - duty), abs=0.01)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.3, -0.7]) == -0.7
    assert measure.worst([-0.7, 0.3]) == -0.7
    assert measure.worst([0.7, -0.3]) == 0.7
    for garbled in ([], [0.1, np.nan]):
        with pytest.raises(measure.MeasureError):
            measure.worst(garbled)


def test_best_code_minimises_the_worse_pair():
    codes = [0, 16, 31]
    ip_qp = [-3.0 + 0.2 * c for c in codes]
    in_qn = [-2.6 + 0.2 * c for c in codes]
    # -3 + 0.2 c = -(-2.6 + 0.2 c) at c = 14, where the pairs read -0.2 and +0.2
    assert measure.best_code(codes, [ip_qp, in_qn]) == 14
    assert measure.best_code(codes, [in_qn, ip_qp]) == 14
    assert measure.best_code(codes[::-1], [ip_qp[::-1], in_qn[::-1]]) == 14


def test_best_code_follows_a_flattening_trim():
    codes = [0, 16, 31]
    # -5 + 0.5 c - 0.009 c^2 crosses zero near c = 13.1; a straight line from 0 to 16 picks 14
    ip_qp = [-5 + 0.5 * c - 0.009 * c * c for c in codes]
    in_qn = [e + 0.1 for e in ip_qp]
    assert measure.best_code(codes, [ip_qp, in_qn]) == 13
    assert measure.best_code(codes, [in_qn, ip_qp]) == 13


def test_best_code_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.best_code([0, 16, 31], [[1.0, 0.0]])
    with pytest.raises(measure.MeasureError):
        measure.best_code([0, 0, 31], [[1.0, 0.0, -1.0]])
    with pytest.raises(measure.MeasureError):
        measure.best_code([8, 16], [[1.0, -1.0]])


# OSCILLATOR BAND TABLE

def binary_table(codes, voltages=(0.35, 0.6, 0.85), base=4500.0, step=25.0, gain=200.0):
    """Frequencies in MHz of codes whose capacitance steps are binary, tuning linearly."""
    codes = np.asarray(codes, dtype=float)
    return np.array([base + step * codes + gain * (v - voltages[0]) for v in voltages])


def test_mean_frequency_known_period():
    edges = np.arange(100) * 0.2e-9 + 1e-9
    assert measure.mean_frequency(edges, 3e-9, 10e-9) == pytest.approx(5e9, rel=1e-9)


def test_mean_frequency_too_few_edges_fails():
    edges = np.arange(100) * 0.2e-9
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency(edges, 3e-9, 4e-9)


def test_band_overlap_known():
    # 200 MHz/V over 0.5 V spans 100 MHz against a 25 MHz step
    table = binary_table(range(4))
    assert measure.band_overlap_pct(table) == pytest.approx([75.0, 75.0, 75.0])


def test_band_overlap_narrower_band_in_both_orders():
    # spans of 100 and 120 MHz, 80 MHz shared: 80% of the narrower band, not 67%
    first = np.array([[4500.0, 4520.0], [4600.0, 4640.0]])
    second = np.array([[4500.0, 4540.0], [4620.0, 4640.0]])
    assert measure.band_overlap_pct(first)[0] == pytest.approx(80.0)
    assert measure.band_overlap_pct(second)[0] == pytest.approx(80.0)


def test_band_overlap_out_of_order_pair_fails():
    # b0 and b1 swapped: code 1 has weight 2 and code 2 weight 1
    swapped = binary_table([0, 2, 1, 3])
    overlaps = measure.band_overlap_pct(swapped)
    assert overlaps[1] == pytest.approx(-25.0)
    assert overlaps.min() < 0
    assert measure.least_band_step(swapped) == pytest.approx(-25.0)


def test_band_overlap_meeting_bands_score_zero():
    table = binary_table([0, 0, 1])
    assert measure.band_overlap_pct(table)[0] == pytest.approx(0.0)


def test_band_overlap_band_that_does_not_tune_fails():
    table = binary_table(range(3), gain=0.0)
    assert np.all(measure.band_overlap_pct(table) == -100.0)


def test_least_band_step_picks_the_smallest_in_both_orders():
    table = binary_table([0, 1, 3])
    assert measure.least_band_step(table) == pytest.approx(25.0)
    assert measure.least_band_step(table[:, ::-1] * -1 + 10000) == pytest.approx(25.0)


@pytest.mark.parametrize("table", [
    [4500.0, 4525.0],
    [[4500.0, np.nan], [4600.0, 4625.0]],
    [[4500.0, 4525.0]],
    [[4500.0, 0.0], [4600.0, 4625.0]],
])
def test_band_table_garbled_fails(table):
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct(table)


def test_chord_gain_known_slope():
    table = binary_table(range(3), gain=180.0)
    voltages = [0.35, 0.6, 0.85]
    assert measure.chord_gain(table, voltages, 0, 2) == pytest.approx([180.0] * 3)
    with pytest.raises(measure.MeasureError):
        measure.chord_gain(table, voltages[:2], 0, 1)


def test_charge_of_a_current_pulse():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where((t >= 2e-9) & (t < 5e-9), 1e-3, 0.0) + 1e-4
    assert measure.charge(t, i, 1e-9, 8e-9, baseline=1e-4) == pytest.approx(3e-12, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.charge(t, i, 1e-9, 12e-9)


# PUMP

def pump_current(cycles, lead, i_up=67e-6, i_off=10e-6, start=2e-9, step=5e-12):
    """Up pulses of the given leads (one a cycle) less a constant offset current."""
    t = np.arange(0, start + cycles * T_REF + step, step)
    i = np.full_like(t, -i_off)
    for k, width in enumerate(np.broadcast_to(lead, cycles)):
        on = (t >= start + k * T_REF) & (t < start + k * T_REF + width)
        i[on] += i_up
    return t, i


def test_cycle_charges_known_pulses():
    leads = np.array([1.0e-9, 2.0e-9, 0.5e-9])
    t, i = pump_current(3, leads)
    bounds = 2e-9 - 1e-9 + T_REF * np.arange(3)
    q = measure.cycle_charges(t, i, np.append(bounds, bounds[-1] + T_REF))
    assert q == pytest.approx(67e-6 * leads - 10e-6 * T_REF, abs=0.4e-15)


@pytest.mark.parametrize("bounds", [[0.0, 5e-9, 4e-9], [0.0, 1.0], [1e-9]])
def test_cycle_charges_bad_bounds_fail(bounds):
    t, i = pump_current(3, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.cycle_charges(t, i, bounds)


def test_cycle_charges_garbled_current_fails():
    t, i = pump_current(3, 1e-9)
    i[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.cycle_charges(t, i, [1e-9, 10e-9])


def ripple_wave(amplitude, f, stop, step=2e-12):
    t = np.arange(0, stop, step)
    v = 0.6 + 0.02 * t / stop + amplitude * np.sin(2 * np.pi * f * t + 0.7) \
        + 0.5 * amplitude * np.sin(2 * np.pi * 2 * f * t)
    return t, v


@pytest.mark.parametrize("amplitude", [2e-3, 1e-3])
def test_ripple_amplitude_known_tone(amplitude):
    t, v = ripple_wave(amplitude, 104e6, 12 * T_REF)
    assert measure.ripple_amplitude(t, v, 104e6, 2 * T_REF, 8) == pytest.approx(amplitude, rel=0.01)
    assert measure.ripple_amplitude(t, v, 208e6, 2 * T_REF, 16) == pytest.approx(amplitude / 2, rel=0.01)


def test_ripple_amplitude_of_a_fast_tone():
    f = 2 * 4.88e9
    t = np.arange(0, 3e-9, 0.25e-12)
    v = 0.6 + 3e-3 * np.cos(2 * np.pi * f * t)
    assert measure.ripple_amplitude(t, v, f, 0.5e-9, 20) == pytest.approx(3e-3, rel=0.01)


def locked_vtune(f_double, phase, stop=12 * T_REF):
    """vtune in lock as the simulator writes it: a 5 mV tone at fref and a 25 mV ripple at twice
    the oscillator's frequency, on time steps from 0.2 to 4 ps that shrink around each REF edge."""
    steps = np.random.default_rng(7).uniform(0.5e-12, 4e-12, int(2 * stop / 2e-12))
    t = np.cumsum(steps)
    t = t[t < stop]
    edges = np.arange(0, stop, T_REF) + 2e-9
    fine = np.concatenate([e + np.arange(-200e-12, 200e-12, 0.2e-12) for e in edges])
    t = np.union1d(t[np.min(np.abs(t[:, None] - edges[None, :]), axis=1) > 200e-12], fine[fine < stop])
    v = 0.6 + 1e-3 * t / stop + 5e-3 * np.sin(2 * np.pi * t / T_REF + 0.4) \
        + 25e-3 * np.sin(2 * np.pi * f_double * t + phase)
    return t, v


@pytest.mark.parametrize("f_double", [9.63e9, 9.69e9, 9.80e9, 9.98e9])
@pytest.mark.parametrize("phase", [0.0, 1.3, 2.9, 4.4])
def test_ripple_amplitude_rejects_the_oscillator_ripple(f_double, phase):
    t, v = locked_vtune(f_double, phase)
    tone = measure.ripple_amplitude(t, v, 1 / T_REF, 4 * T_REF, 5)
    assert 20 * np.log10(tone / 5e-3) == pytest.approx(0, abs=0.2)


def test_ripple_amplitude_takes_repeated_time_points():
    t, v = locked_vtune(9.8e9, 1.0)
    twice = np.sort(np.concatenate((t, t[::500])))
    again = np.interp(twice, t, v)
    assert measure.ripple_amplitude(twice, again, 1 / T_REF, 4 * T_REF, 5) == \
        pytest.approx(measure.ripple_amplitude(t, v, 1 / T_REF, 4 * T_REF, 5), rel=1e-9)


def test_ripple_amplitude_reads_the_oscillator_ripple_beside_the_tone():
    f_double = 9.8e9
    t, v = locked_vtune(f_double, 1.0)
    cycles = int(5 * T_REF * f_double) - 1
    assert measure.ripple_amplitude(t, v, f_double, 4 * T_REF, cycles) == pytest.approx(25e-3, rel=0.01)


@pytest.mark.parametrize("start, cycles", [(-1e-9, 8), (2 * T_REF, 40), (2 * T_REF, 2.5)])
def test_ripple_amplitude_bad_window_fails(start, cycles):
    t, v = ripple_wave(2e-3, 104e6, 12 * T_REF)
    with pytest.raises(measure.MeasureError):
        measure.ripple_amplitude(t, v, 104e6, start, cycles)


def test_ripple_amplitude_garbled_fails():
    t, v = ripple_wave(2e-3, 104e6, 12 * T_REF)
    v[500] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.ripple_amplitude(t, v, 104e6, 2 * T_REF, 8)


def test_fm_spur_known_level():
    # 2.7 mV at 216 MHz/V gives an index of 2.80e-3 at the LO, a sideband of 1.40e-3
    assert measure.fm_spur_dbc(2.7e-3, 216e6, 104e6) == pytest.approx(-57.07, abs=0.01)
    assert measure.fm_spur_dbc(2.7e-3, 216e6, 104e6, division=1) == pytest.approx(-51.05, abs=0.01)
    assert measure.fm_spur_dbc(5.4e-3, 216e6, 104e6) == pytest.approx(-51.05, abs=0.01)


@pytest.mark.parametrize("args", [(-1e-3, 216e6, 104e6), (1e-3, -216e6, 104e6), (1e-3, 216e6, 0.0)])
def test_fm_spur_bad_input_fails(args):
    with pytest.raises(measure.MeasureError):
        measure.fm_spur_dbc(*args)


@pytest.mark.parametrize("where", [0, -1])
def test_line_departure_finds_the_worst_point_either_end(where):
    leads = np.linspace(0.4e-9, 2.5e-9, 8)
    charges = 64e-6 * leads - 92e-15
    _, _, straight = measure.line_departure(leads, charges)
    assert straight < 1e-20
    charges[where] += 6e-15
    charges[3] -= 1e-15
    slope, _, worst = measure.line_departure(leads, charges)
    assert slope == pytest.approx(64e-6, rel=0.05)
    # the line leans towards the raised end, which keeps 3.6 fC of its 6 fC
    assert worst == pytest.approx(3.6e-15, abs=0.3e-15)


def test_line_departure_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.line_departure([1, 2, 3], [1, np.nan, 3])
    with pytest.raises(measure.MeasureError):
        measure.line_departure([1, 1, 1], [1, 2, 3])
    with pytest.raises(measure.MeasureError):
        measure.line_departure([1, 2], [1, 2])


def test_step_gain_separates_gain_and_output_capacitance():
    rise = 8e-3 * np.exp(-np.arange(10) / 4.5)
    extra = 64e-6 * 0.3e-9 - 0.3e-12 * rise
    gain, capacitance = measure.step_gain(extra, rise, 0.3e-9)
    assert gain == pytest.approx(64e-6, rel=1e-6)
    assert capacitance == pytest.approx(0.3e-12, rel=1e-6)
    gain, capacitance = measure.step_gain(-extra, -rise, -0.3e-9)
    assert (gain, capacitance) == (pytest.approx(64e-6, rel=1e-6), pytest.approx(0.3e-12, rel=1e-6))


def test_step_gain_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.step_gain([1e-15, 2e-15, 3e-15], [0.0, 0.0, 0.0], 0.3e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_gain([1e-15, np.nan, 3e-15], [1e-3, 2e-3, 3e-3], 0.3e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_gain([1e-15, 2e-15, 3e-15], [1e-3, 2e-3, 3e-3], 0.0)


# WAVEFORM FILES

def test_read_wrdata_columns(tmp_path):
    t = np.linspace(0, 1e-9, 120)
    rows = np.column_stack([t, np.sin(t * 1e9), t, 2 * t])
    path = tmp_path / "two.txt"
    np.savetxt(path, rows)
    time, (first, second) = measure.read_wrdata(path, 2)
    assert np.allclose(time, t)
    assert np.allclose(second, 2 * t)
    assert np.allclose(first, np.sin(t * 1e9))


def test_read_wrdata_rejects_wrong_count_and_missing_file(tmp_path):
    path = tmp_path / "two.txt"
    np.savetxt(path, np.zeros((120, 4)))
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 3)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", 2)
    path.write_text("0 1 x 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


def _named_file(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_waves_by_name_keeps_later_repeat(tmp_path):
    t = np.linspace(0, 1e-9, 20)
    rows = np.column_stack([t, 3 * t, -t])
    rows = np.insert(rows, 6, [t[5], 99.0, 99.0], axis=0)      # time 5 written twice, later value kept
    path = tmp_path / "named.dat"
    _named_file(path, ["time", "v(a)", "i(vdd)"], rows)
    waves = measure.read_waves(path, ("time", "v(a)"))
    assert len(waves["time"]) == 20
    assert waves["v(a)"][5] == pytest.approx(99.0)
    assert np.allclose(np.delete(waves["v(a)"], 5), 3 * np.delete(t, 5))
    assert np.allclose(waves["i(vdd)"], np.where(np.arange(20) == 5, 99.0, -t))


def test_read_waves_missing_name_short_garbled_or_absent_fails(tmp_path):
    t = np.linspace(0, 1e-9, 20)
    path = tmp_path / "named.dat"
    _named_file(path, ["time", "v(a)"], np.column_stack([t, t]))
    with pytest.raises(measure.MeasureError):
        measure.read_waves(path, ("time", "v(b)"))
    with pytest.raises(measure.MeasureError):
        measure.read_waves(path, min_rows=50)
    _named_file(path, ["time", "v(a)", "v(b)"], np.column_stack([t, t]))
    with pytest.raises(measure.MeasureError):
        measure.read_waves(path)
    path.write_text("time v(a)\n0 1\n1e-12 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(path, min_rows=1)
    with pytest.raises(measure.MeasureError):
        measure.read_waves(tmp_path / "none.dat")


# NOISE AND SPUR BUDGET

def test_local_slope_of_a_curve_is_not_the_chord():
    x = np.linspace(0.4e-9, 2.5e-9, 22)
    y = 60e-6 * x + 8e3 * (x - 1.5e-9) ** 2 - 96e-15
    assert measure.local_slope(x, y, 1.5e-9, 0.3e-9) == pytest.approx(60e-6, rel=1e-6)
    assert measure.local_slope(x, y, 2.0e-9, 0.3e-9) == pytest.approx(60e-6 + 2 * 8e3 * 0.5e-9, rel=1e-6)


def test_local_slope_too_few_points_or_garbled_fails():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.local_slope(x, x, 0.0, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.local_slope(x, np.array([0.0, np.nan, 2.0, 3.0]), 1.5, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.local_slope(x, x[:3], 1.5, 2.0)


def kicked_crossings(period, kicks, shifts, count):
    edges = np.arange(count) * period
    for kick, shift in zip(kicks, shifts):
        edges = np.where(edges > kick, edges + shift, edges)
    return edges


@pytest.mark.parametrize("sign", [1, -1])
def test_kick_shifts_known_phase_and_shift(sign):
    period = 200e-12
    kicks = np.array([1.05e-9, 2.27e-9])
    shifts = sign * np.array([0.3e-12, -0.1e-12])
    edges = kicked_crossings(period, kicks, shifts, 20)
    phases, found = measure.kick_shifts(edges, kicks, 0.65e-9, 0.3e-9, 1.1e-9)
    assert np.allclose(found, shifts, atol=1e-16)
    assert np.allclose(phases, [0.25, (0.07e-9 - shifts[0]) / period], atol=1e-6)


def test_kick_shifts_without_crossings_fails():
    edges = np.arange(5) * 200e-12
    with pytest.raises(measure.MeasureError):
        measure.kick_shifts(edges, [0.5e-9], 0.65e-9, 0.3e-9, 1.1e-9)


@pytest.mark.parametrize("amplitude", [2.0, -1.0])
def test_periodic_rms_of_a_sine_and_an_offset(amplitude):
    phases = np.linspace(0, 1, 23, endpoint=False) + 0.01
    rms, mean = measure.periodic_rms(phases, 0.5 + amplitude * np.sin(2 * np.pi * phases))
    assert rms == pytest.approx(np.sqrt(0.25 + amplitude ** 2 / 2), rel=1e-9)
    assert mean == pytest.approx(0.5, abs=1e-9)


def test_periodic_rms_clustered_or_short_fails():
    with pytest.raises(measure.MeasureError):
        measure.periodic_rms(np.linspace(0, 0.5, 20), np.ones(20))
    with pytest.raises(measure.MeasureError):
        measure.periodic_rms(np.linspace(0, 1, 6, endpoint=False), np.ones(6))


def two_tones(first, second, rate=104e6, count=1 << 14):
    k = np.arange(count)
    return (first[1] * np.sin(2 * np.pi * first[0] * k / rate)
            + second[1] * np.sin(2 * np.pi * second[0] * k / rate + 1.0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tone_picks_the_larger_in_both_orders(order):
    tones = [(1.234e6, 3e-12), (5.31e6, 1e-12)][::order]
    frequency, amplitude = measure.tone_spectrum(two_tones(*tones), 104e6)
    offset, size, found = measure.worst_tone(frequency, amplitude, 20e3)
    assert found
    assert offset == pytest.approx(1.234e6, abs=2 * 104e6 / (1 << 14))
    assert size == pytest.approx(3e-12, rel=0.02)


def test_worst_tone_in_noise_is_a_bound_and_not_a_tone():
    noise = np.random.default_rng(5).normal(0, 1e-12, 1 << 14)
    frequency, amplitude = measure.tone_spectrum(noise, 104e6)
    _, size, found = measure.worst_tone(frequency, amplitude, 20e3)
    assert not found
    assert 0 < size < 1e-12


def test_tone_spectrum_short_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.tone_spectrum(np.ones(10), 104e6)
    with pytest.raises(measure.MeasureError):
        measure.tone_spectrum(np.full(128, np.nan), 104e6)
    frequency, amplitude = measure.tone_spectrum(np.ones(128), 104e6)
    with pytest.raises(measure.MeasureError):
        measure.worst_tone(frequency, amplitude, 20e3)
    with pytest.raises(measure.MeasureError):
        measure.worst_tone(frequency[:-1], amplitude, 20e3)


def test_edge_spur_of_a_known_timing_tone():
    # 1 ps peak at 2.4 GHz is 0.0151 rad of phase, sidebands of 0.00754 each
    assert measure.edge_spur_dbc(1e-12, 2.4e9) == pytest.approx(20 * np.log10(np.pi * 2.4e-3), abs=1e-9)
    assert measure.edge_spur_dbc(2e-12, 2.4e9) - measure.edge_spur_dbc(1e-12, 2.4e9) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.edge_spur_dbc(-1e-12, 2.4e9)


def test_rms_jitter_of_a_flat_spectrum():
    frequency = np.geomspace(1e3, 1e8, 50)
    density = np.full(50, 1e-12)
    expected = np.sqrt(1e-12 * (10e6 - 10e3)) / (2 * np.pi * 2.4e9)
    assert measure.rms_jitter(frequency, density, 2.4e9, 10e3, 10e6) == pytest.approx(expected, rel=1e-6)


def test_rms_jitter_of_a_falling_spectrum():
    frequency = np.geomspace(1e3, 1e8, 80)
    density = 1e-2 / frequency ** 2
    expected = np.sqrt(1e-2 * (1 / 10e3 - 1 / 10e6)) / (2 * np.pi * 2.4e9)
    assert measure.rms_jitter(frequency, density, 2.4e9, 10e3, 10e6) == pytest.approx(expected, rel=1e-3)


def test_rms_jitter_outside_band_or_garbled_fails():
    frequency = np.geomspace(1e3, 1e8, 50)
    with pytest.raises(measure.MeasureError):
        measure.rms_jitter(frequency, np.ones(50), 2.4e9, 100.0, 10e6)
    with pytest.raises(measure.MeasureError):
        measure.rms_jitter(frequency, -np.ones(50), 2.4e9, 10e3, 10e6)
    with pytest.raises(measure.MeasureError):
        measure.rms_jitter(frequency[::-1], np.ones(50), 2.4e9, 10e3, 10e6)
