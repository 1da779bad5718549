import numpy as np


class MeasureError(ValueError):
    pass


def _finite_wave(t, v, repeats=False):
    """Checked float vectors of a waveform. With repeats, a time may stand twice (ngspice writes
    some points twice around breakpoints)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("waveform: time and value must be equal-length vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform: non-finite sample")
    step = np.diff(t)
    if np.any(step < 0) or (not repeats and np.any(step == 0)):
        raise MeasureError("waveform: time must rise")
    return t, v


def read_wrdata(path, count):
    """Time and count waveforms from an ngspice wrdata file, which repeats the time before each."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"{path}: {exc}") from exc
    if data.ndim != 2 or data.shape[1] != 2 * count or len(data) < 100:
        raise MeasureError(f"{path}: expected {count} waveforms")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def read_waves(path, names=(), min_rows=10):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector
    name, each of names required. ngspice writes some time points twice around breakpoints, and
    the later value is kept."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"{path}: {exc}") from exc
    if len(header) < 2 or data.shape[1] != len(header) or data.shape[0] < min_rows:
        raise MeasureError(f"{path}: no usable waveform data")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    return {name: data[:, k] for k, name in enumerate(header)}


def rising_edges(t, v, level):
    """Times at which v rises through level, interpolated between samples."""
    t, v = _finite_wave(t, v, repeats=True)
    idx = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def pair_edges(ref, div):
    """Pairs each reference edge with the divided edge in the same reference cycle.

    Cycle k runs from ref[k] - tref/2 to ref[k] + tref/2. Returns (ref_times, div_index,
    slips): div_index holds the index into div of each paired edge, and slips counts cycles
    with no divided edge or more than one.
    """
    ref = np.asarray(ref, dtype=float)
    div = np.asarray(div, dtype=float)
    if len(ref) < 3 or len(div) < 3:
        raise MeasureError("too few edges to pair")
    tref = np.median(np.diff(ref))
    pairs_r, pairs_d, slips = [], [], 0
    for r in ref:
        inside = np.where((div >= r - tref / 2) & (div < r + tref / 2))[0]
        if len(inside) == 1:
            pairs_r.append(r)
            pairs_d.append(inside[0])
        elif r - tref / 2 >= div[0] and r + tref / 2 <= div[-1]:
            slips += 1
    return np.array(pairs_r), np.array(pairs_d, dtype=int), slips


def align_modulus(div, commanded, t_i, after=0.0, max_lag=4):
    """Finds the lag at which commanded[j + lag] is the count of I periods from div[j] to
    div[j + 1], using the periods that start after the given time. The lag is negative when
    the divider takes up a command some periods after the first edge.

    Returns (lag, count_errors): count_errors is the number of those periods whose length, in
    periods of I (t_i), differs from the command at that lag.
    """
    div = np.asarray(div, dtype=float)
    commanded = np.asarray(commanded)
    periods = np.rint(np.diff(div) / t_i).astype(int)
    # one window of periods serves every lag, so the counts compare
    first = max(int(np.searchsorted(div, after)), max_lag)
    last = min(len(periods), len(commanded) - max_lag)
    if last - first < 3:
        raise MeasureError("too few divided periods to align the modulus")
    counted = periods[first:last]
    best = None
    for lag in range(-max_lag, max_lag + 1):
        errors = int(np.sum(commanded[first + lag: last + lag] != counted))
        if best is None or errors < best[1]:
            best = (lag, errors)
    return best


def excess_phase(commanded, lag, n_mean, count):
    """Excess of divided edge j over a divide-by-N clock, in periods of I, for j < count,
    less its mean over the whole commanded sequence (the offset's origin).

    Periods before the first command (j + lag < 0) count as N, which only moves the origin.
    """
    seq = np.asarray(commanded, dtype=float)
    first = max(0, -lag)
    periods = np.full(first + len(seq) - max(0, lag), float(n_mean))
    periods[first:] = seq[max(0, lag):]
    if len(periods) < count:
        raise MeasureError("modulus sequence shorter than the divided edges")
    accumulated = np.concatenate(([0.0], np.cumsum(periods - n_mean)))
    return accumulated[:count] - accumulated[first:].mean()


def lock_figures(times, error, step, t_step, settle_band, final_fraction=0.1, min_hold=20):
    """Lock figures of a step response.

    error: phase error after the static offset is removed, in seconds, at the given times.
    Returns a dict: locked (0 or 1), settle_time (s after the step, nan if none), peak (s).
    locked is 1 when, after the step, the error falls below final_fraction of the step and
    stays within +-settle_band to the end, for at least min_hold cycles.
    """
    times = np.asarray(times, dtype=float)
    error = np.asarray(error, dtype=float)
    if len(times) != len(error) or len(times) == 0:
        raise MeasureError("times and error differ in length or are empty")
    if not np.all(np.isfinite(error)):
        raise MeasureError("non-finite phase error")
    after = times >= t_step
    if after.sum() < min_hold:
        raise MeasureError("too few cycles after the step")
    t_a, e_a = times[after], error[after]
    outside = np.where(np.abs(e_a) > settle_band)[0]
    first_in = 0 if len(outside) == 0 else outside[-1] + 1
    below = np.where(np.abs(e_a) < final_fraction * abs(step))[0]
    held = len(e_a) - first_in
    locked = int(len(below) > 0 and held >= min_hold and first_in < len(e_a))
    settle = t_a[first_in] - t_step if first_in < len(e_a) else float("nan")
    return {"locked": locked, "settle_time": settle if locked else float("nan"),
            "peak": float(e_a[np.argmax(np.abs(e_a))])}


def step_error_pct(times, error, model_error, step):
    """Largest gap between two responses to the same step, in % of the step."""
    error = np.asarray(error, dtype=float)
    model_error = np.asarray(model_error, dtype=float)
    if error.shape != model_error.shape or len(error) == 0:
        raise MeasureError("responses differ in length or are empty")
    if step == 0:
        raise MeasureError("zero step")
    return float(np.max(np.abs(error - model_error)) / abs(step) * 100)


# QUADRATURE PATH

def falling_edges(t, v, level):
    """Times at which v falls through level, interpolated between samples."""
    return rising_edges(t, -np.asarray(v, dtype=float), -level)


def crossings(t, vp, vn):
    """Rising and falling edges of a differential signal, where vp crosses vn."""
    vp = np.asarray(vp, dtype=float)
    vn = np.asarray(vn, dtype=float)
    if vp.shape != vn.shape:
        raise MeasureError("differential pair: the two halves differ in length")
    return rising_edges(t, vp - vn, 0.0), falling_edges(t, vp - vn, 0.0)


def inside(edges, start, stop):
    """Edges from start to stop."""
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges <= stop)]


def period(edges, least=4, spread=0.02):
    """Mean period of an edge train of at least the given number of cycles.
    Periods that differ from their median by more than the spread (a fraction) fail."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < least + 1:
        raise MeasureError(f"{len(edges)} edges, at least {least + 1} needed")
    periods = np.diff(edges)
    middle = np.median(periods)
    if middle <= 0 or np.max(np.abs(periods - middle)) > spread * middle:
        raise MeasureError("irregular edges: periods from %.4g to %.4g s" % (periods.min(), periods.max()))
    return float(periods.mean())


def cycle_counts(clock, divided):
    """Clock edges inside each period of the divided signal."""
    clock = np.asarray(clock, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if len(divided) < 2:
        raise MeasureError("fewer than two divided edges")
    return np.array([np.count_nonzero((clock > a) & (clock <= b))
                     for a, b in zip(divided[:-1], divided[1:])])


def delay_deg(first, second, cycle, spread_deg=5.0, group=1):
    """Mean delay of each edge of second after the latest edge of first, in degrees of the
    cycle. Edges of second with no edge of first within one cycle before them are left out.
    With group above 1 only whole groups of edges in a row count, and the spread is judged
    on their means, so that a pattern that repeats every group cycles neither moves the
    result nor counts as movement."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if cycle <= 0:
        raise MeasureError("cycle must be positive")
    index = np.searchsorted(first, second, side="right") - 1
    found = index >= 0
    lag = second[found] - first[index[found]]
    lag = lag[lag < cycle]
    if len(lag) < 2 * group:
        raise MeasureError(f"fewer than {2 * group} edges to compare")
    degrees = lag / cycle * 360.0
    means = degrees[: len(degrees) // group * group].reshape(-1, group).mean(axis=1)
    if np.ptp(means) > spread_deg:
        raise MeasureError("delay moves by %.2f degrees over the window" % np.ptp(means))
    return float(means.mean())


def duty_pct(rise, fall, cycle, group=1):
    """Mean high time after each rising edge, in % of the cycle."""
    return delay_deg(rise, fall, cycle, group=group) / 3.6


def worst(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or a non-finite one")
    return float(values[np.argmax(np.abs(values))])


def best_code(codes, errors, every=range(32)):
    """Trim code at which the worse of the pairs is least. Each pair's error is taken from
    the polynomial through its measured codes (a parabola through three), since the trim
    flattens towards the top codes. errors holds one sequence a pair, each aligned with
    codes."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) < 2 or len(set(codes)) != len(codes):
        raise MeasureError("at least two different codes are needed")
    every = np.asarray(list(every), dtype=float)
    if every.min() < codes.min() or every.max() > codes.max():
        raise MeasureError("codes outside the measured span")
    spread = []
    for pair in errors:
        pair = np.asarray(pair, dtype=float)
        if pair.shape != codes.shape or not np.all(np.isfinite(pair)):
            raise MeasureError("a pair's errors do not match the codes")
        curve = np.polyfit(codes, pair, len(codes) - 1)
        spread.append(np.abs(np.polyval(curve, every)))
    return int(every[np.argmin(np.max(spread, axis=0))])


# CLOSED LOOP

def sign_errors(deviation, charge, dead_band):
    """Cycles whose net charge has the sign of the phase deviation (div later than its static
    offset needs up charge, so both are positive together). Deviations within the dead band
    are not judged. Returns (errors, judged)."""
    deviation = np.asarray(deviation, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if deviation.shape != charge.shape or deviation.size == 0:
        raise MeasureError("deviation and charge differ in length or are empty")
    if not (np.all(np.isfinite(deviation)) and np.all(np.isfinite(charge))):
        raise MeasureError("non-finite deviation or charge")
    judged = np.abs(deviation) > dead_band
    wrong = judged & (np.sign(charge) != np.sign(deviation))
    return int(wrong.sum()), int(judged.sum())


def count_errors(clock, divided, commanded):
    """Divided periods whose count of clock edges differs from the commanded count. A divided
    edge follows a clock edge at a fixed phase, often within picoseconds of it, so each period
    is counted between points half a clock cycle from that phase."""
    clock = np.asarray(clock, dtype=float)
    divided = np.asarray(divided, dtype=float)
    commanded = np.asarray(commanded)
    if len(divided) < 2 or len(commanded) != len(divided) - 1:
        raise MeasureError("need one command for each divided period")
    if len(clock) < 3 or clock[0] > divided[0]:
        raise MeasureError("the clock does not cover the divided periods")
    cycle = float(np.median(np.diff(clock)))
    last = clock[np.searchsorted(clock, divided, side="right") - 1]
    angle = 2 * np.pi * (divided - last) / cycle
    phase = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * cycle
    bounds = divided - phase + cycle / 2
    if bounds[0] < clock[0] or bounds[-1] > clock[-1]:
        raise MeasureError("the clock does not cover the divided periods")
    counts = np.diff(np.searchsorted(clock, bounds, side="right"))
    return int(np.sum(counts != commanded))


# OSCILLATOR BAND TABLE

def mean_frequency(edges, start, stop, least=8):
    """Frequency of the rising edges from start to stop, from the first to the last."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least + 1:
        raise MeasureError(f"{len(inside)} edges from {start:.4g} to {stop:.4g} s, at least {least + 1} needed")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def band_table(table):
    """Frequencies as an array of tuning voltages (rising) by band codes (rising)."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise MeasureError("band table: need at least two tuning voltages and two bands")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError("band table: missing or non-positive frequency")
    return table


def band_overlap_pct(table):
    """Overlap of each pair of adjacent codes inside the window, in % of the narrower band.

    A band spans its frequencies from the lowest to the highest tuning voltage. A pair in
    which code k+1 is not above code k at every tuning voltage scores minus its largest
    shortfall (0 where the two meet), and a band that does not rise over the window
    scores -100, so that neither can pass as a wide overlap.
    """
    table = band_table(table)
    spans = table[-1] - table[0]
    overlaps = []
    for k in range(table.shape[1] - 1):
        narrower = min(spans[k], spans[k + 1])
        shortfall = np.max(table[:, k] - table[:, k + 1])
        if narrower <= 0:
            overlaps.append(-100.0)
        elif shortfall >= 0:
            overlaps.append(-100.0 * shortfall / narrower)
        else:
            overlaps.append(100.0 * (table[-1, k] - table[0, k + 1]) / narrower)
    return np.array(overlaps)


def least_band_step(table):
    """Smallest rise from one code to the next over every tuning voltage (negative when a
    code falls below the one before)."""
    table = band_table(table)
    return float(np.min(np.diff(table, axis=1)))


def chord_gain(table, voltages, first, second):
    """Gain of every band between two tuning voltages, given by their rows."""
    table = band_table(table)
    voltages = np.asarray(voltages, dtype=float)
    if len(voltages) != table.shape[0] or voltages[second] == voltages[first]:
        raise MeasureError("chord: tuning voltages do not match the table")
    return (table[second] - table[first]) / (voltages[second] - voltages[first])


def charge(t, i, start, stop, baseline=0.0):
    """Charge that a current carries from start to stop above a baseline current."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or len(t) < 2 or not np.all(np.isfinite(i)):
        raise MeasureError("current: time and value must be equal-length finite vectors")
    if np.any(np.diff(t) < 0):
        raise MeasureError("current: time runs backwards")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError("charge: interval outside the waveform")
    keep = (t > start) & (t < stop)
    times = np.concatenate(([start], t[keep], [stop]))
    values = np.interp(times, t, i) - baseline
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))


def start_up_time(t, v, since, stop, fraction=0.9, settled_cycles=10, spread=0.03):
    """Time from since to the first cycle of v whose peak-to-peak swing reaches the fraction of
    its settled swing, the mean of the last five cycles before stop. Those last settled_cycles
    must agree within the spread (a fraction), or the swing is still moving."""
    edges = rising_edges(t, v, 0.0)
    edges = edges[(edges >= since) & (edges <= stop)]
    if len(edges) < settled_cycles + 1:
        raise MeasureError(f"{len(edges)} cycles from {since:.4g} to {stop:.4g} s: the oscillator does not start")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    bounds = np.searchsorted(t, edges)
    swing = np.array([np.ptp(v[a:b + 1]) for a, b in zip(bounds[:-1], bounds[1:])])
    settled = float(np.mean(swing[-5:]))
    if settled <= 0 or np.ptp(swing[-settled_cycles:]) > spread * settled:
        raise MeasureError(f"swing still moving before {stop:.4g} s: {np.ptp(swing[-settled_cycles:]):.3g} V "
                           f"over the last {settled_cycles} cycles")
    return float(edges[np.flatnonzero(swing >= fraction * settled)[0]] - since), settled


# PUMP

def cycle_charges(t, i, bounds):
    """Charge of a current in each window between consecutive bounds (one a reference cycle),
    trapezoid rule with the current interpolated at the bounds."""
    t, i = _finite_wave(t, i)
    bounds = np.asarray(bounds, dtype=float)
    if bounds.ndim != 1 or len(bounds) < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasureError("cycle bounds must rise")
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise MeasureError("cycle bounds outside the waveform")
    times = np.union1d(t, bounds)
    values = np.interp(times, t, i)
    running = np.concatenate(([0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)))
    return np.diff(running[np.searchsorted(times, bounds)])


def _segment_fourier(tau, u, frequency):
    """Integral of exp(-j 2 pi frequency tau) times u, with u straight between its points."""
    step = np.diff(tau)
    a = 2j * np.pi * frequency * step
    small = np.abs(a) < 1e-2
    safe = np.where(small, 1.0, a)
    e = np.exp(-safe)
    first = np.where(small, 0.5 - a / 6 + a ** 2 / 24 - a ** 3 / 120, (safe - 1 + e) / safe ** 2)
    second = np.where(small, 0.5 - a / 3 + a ** 2 / 8 - a ** 3 / 30, (1 - e * (1 + safe)) / safe ** 2)
    phase = np.exp(-2j * np.pi * frequency * tau[:-1])
    return np.sum(step * phase * (u[:-1] * first + u[1:] * second))


def ripple_amplitude(t, v, frequency, start, cycles):
    """Peak amplitude of the tone at a frequency in v over a whole number of its cycles from
    start, with the least-squares line through the window removed first (a locked vtune drifts).

    The waveform is taken as straight between the simulator's time points and integrated
    exactly under a Hann window. Sampling it at a few points a cycle would fold vtune's ripple
    at twice the oscillator's frequency onto the tone, by an amount that depends on the
    oscillator's phase and so moves from run to run."""
    t, v = _finite_wave(t, v, repeats=True)
    if frequency <= 0 or cycles < 2 or int(cycles) != cycles:
        raise MeasureError("ripple: need a positive frequency and a whole number of cycles, at least two")
    span = cycles / frequency
    stop = start + span
    if start < t[0] or stop > t[-1]:
        raise MeasureError("ripple: window outside the waveform")
    keep = (t > start) & (t < stop)
    tau = np.concatenate(([start], t[keep], [stop])) - start
    u = np.concatenate(([np.interp(start, t, v)], v[keep], [np.interp(stop, t, v)]))

    # straight line, from the exact integrals of u and of u times the centred time
    step = np.diff(tau)
    centred = tau - span / 2
    mean = np.sum(step * (u[:-1] + u[1:]) / 2) / span
    moment = np.sum(step * (u[:-1] * (2 * centred[:-1] + centred[1:])
                            + u[1:] * (centred[:-1] + 2 * centred[1:])) / 6)
    u = u - mean - moment / (span ** 3 / 12) * centred

    # Hann window as three shifted tones
    spacing = 1 / span
    phasor = (0.5 * _segment_fourier(tau, u, frequency)
              - 0.25 * _segment_fourier(tau, u, frequency - spacing)
              - 0.25 * _segment_fourier(tau, u, frequency + spacing))
    return float(4 * abs(phasor) / span)


def fm_spur_dbc(amplitude, kvco, f_mod, division=2):
    """Sideband of a tone of the given peak amplitude on vtune, at the output of an oscillator
    of gain kvco (Hz/V) divided by division, in dB below the carrier (narrow-band FM)."""
    if not (amplitude >= 0 and kvco > 0 and f_mod > 0 and division >= 1):
        raise MeasureError("spur: amplitude, gain, frequency and division must be positive")
    if amplitude == 0:
        return float("-inf")
    index = kvco * amplitude / (division * f_mod)
    return float(20 * np.log10(index / 2))


def line_departure(x, y):
    """Least-squares line through (x, y): slope, intercept and the largest distance of a point
    from the line (in y)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise MeasureError("curve: need at least three points of equal-length x and y")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.ptp(x) == 0:
        raise MeasureError("curve: non-finite or repeated points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept), float(np.max(np.abs(y - (slope * x + intercept))))


def step_gain(extra_charge, output_rise, step):
    """Gain and output capacitance of a pump from the cycles after a lead step.

    extra_charge[k] is the charge of cycle k above the cycles before the step and
    output_rise[k] the rise of the pump output over that cycle. The pump's own output
    capacitance c keeps c * rise of its charge from the filter, so
    extra_charge = gain * step - c * output_rise, which is solved by least squares."""
    extra = np.asarray(extra_charge, dtype=float)
    rise = np.asarray(output_rise, dtype=float)
    if extra.shape != rise.shape or extra.ndim != 1 or len(extra) < 3 or step == 0:
        raise MeasureError("step: need three or more cycles and a non-zero step")
    if not (np.all(np.isfinite(extra)) and np.all(np.isfinite(rise))) or np.ptp(rise) == 0:
        raise MeasureError("step: non-finite values or an output that does not move")
    design = np.column_stack([np.full(len(extra), step), -rise])
    (gain, capacitance), *_ = np.linalg.lstsq(design, extra, rcond=None)
    return float(gain), float(capacitance)


# NOISE AND SPUR BUDGET

def local_slope(x, y, at, span):
    """Slope of y(x) at a point, from a parabola through the points within span of it (not a
    chord between two points)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("slope: need finite x and y of equal length")
    near = np.abs(x - at) <= span
    if np.count_nonzero(near) < 3 or np.ptp(x[near]) == 0:
        raise MeasureError("slope: fewer than three points near %.4g" % at)
    scale = np.ptp(x[near])
    a, b, _ = np.polyfit((x[near] - at) / scale, y[near], 2)
    return float(b / scale)


def kick_shifts(crossings, kicks, before, after, stop):
    """Phase of each kick in its cycle (0 to 1 from the last rising crossing) and the time
    shift of the crossings that it causes. The crossings within before ahead of a kick and
    those from after to stop behind it share one line a cycle, which the shift offsets. A
    positive shift makes the later crossings late."""
    crossings = np.asarray(crossings, dtype=float)
    index = np.arange(len(crossings))
    phases, shifts = [], []
    for kick in np.asarray(kicks, dtype=float):
        early = (crossings > kick - before) & (crossings < kick)
        late = (crossings > kick + after) & (crossings < kick + stop)
        if np.count_nonzero(early) < 2 or np.count_nonzero(late) < 2:
            raise MeasureError("kick at %.4g s: too few crossings around it" % kick)
        chosen = early | late
        design = np.column_stack([np.ones(np.count_nonzero(chosen)), index[chosen], late[chosen]])
        (_, cycle, shift), *_ = np.linalg.lstsq(design, crossings[chosen], rcond=None)
        last = crossings[early].max()
        phases.append(((kick - last) / cycle) % 1.0)
        shifts.append(shift)
    return np.array(phases), np.array(shifts)


def periodic_rms(phases, values, harmonics=3):
    """Rms over a cycle of a periodic function sampled at phases (0 to 1), from its Fourier
    series fitted up to the given harmonic, with the mean of that series."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or len(phases) < 2 * harmonics + 3:
        raise MeasureError("periodic: need more samples than twice the harmonics plus two")
    ordered = np.sort(phases % 1.0)
    if np.max(np.diff(np.append(ordered, ordered[0] + 1.0))) > 0.25:
        raise MeasureError("periodic: the samples leave a quarter of the cycle empty")
    angle = 2 * np.pi * phases
    columns = [np.ones_like(angle)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * angle), np.sin(n * angle)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    rms = np.sqrt(coefficients[0] ** 2 + np.sum(coefficients[1:] ** 2) / 2)
    return float(rms), float(coefficients[0])


def tone_spectrum(x, rate):
    """Peak amplitude of a tone at each frequency bin of a sampled sequence (flat-top window,
    so a tone between bins reads within 0.1 dB)."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < 64 or not np.all(np.isfinite(x)) or rate <= 0:
        raise MeasureError("spectrum: need at least 64 finite samples and a positive rate")
    window = _flat_top(len(x))
    amplitude = 2 * np.abs(np.fft.rfft((x - x.mean()) * window)) / window.sum()
    return np.fft.rfftfreq(len(x), 1 / rate), amplitude


def _flat_top(count):
    k = np.arange(count) * 2 * np.pi / count
    terms = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
    return sum(((-1) ** n) * a * np.cos(n * k) for n, a in enumerate(terms))


def worst_tone(frequency, amplitude, low, floor_bins=64, margin=6.0):
    """Largest bin above low, with its frequency and whether it is a tone: a local maximum that
    stands margin times (amplitude) above the median of the bins around it. A bin that is not a
    tone bounds any tone hidden in the noise."""
    frequency = np.asarray(frequency, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if frequency.shape != amplitude.shape or len(frequency) < 2 * floor_bins:
        raise MeasureError("tone: spectrum too short for its floor")
    usable = np.flatnonzero(frequency > low)
    if len(usable) < 3:
        raise MeasureError("tone: no bins above %.4g Hz" % low)
    padded = np.pad(amplitude, floor_bins, mode="edge")
    windows = np.lib.stride_tricks.sliding_window_view(padded, 2 * floor_bins + 1)
    floor = np.median(windows, axis=1)
    peak = np.zeros(len(amplitude), dtype=bool)
    peak[1:-1] = (amplitude[1:-1] >= amplitude[:-2]) & (amplitude[1:-1] >= amplitude[2:])
    best = usable[np.argmax(amplitude[usable])]
    tone = bool(peak[best] and amplitude[best] > margin * floor[best])
    return float(frequency[best]), float(amplitude[best]), tone


def edge_spur_dbc(amplitude, carrier):
    """Sideband of a tone of peak amplitude (seconds) in the timing of a carrier's edges, in dB
    below the carrier."""
    if not (amplitude >= 0 and carrier > 0):
        raise MeasureError("spur: amplitude and carrier must be positive")
    if amplitude == 0:
        return float("-inf")
    return float(20 * np.log10(np.pi * carrier * amplitude))


def rms_jitter(frequency, phase_noise, carrier, low, high):
    """Rms jitter in seconds of a carrier from its one-sided phase noise (rad^2/Hz) integrated
    from low to high (trapezoids in log frequency)."""
    frequency = np.asarray(frequency, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if frequency.shape != phase_noise.shape or frequency.ndim != 1 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("jitter: need rising frequencies and one density each")
    if not (np.all(np.isfinite(phase_noise)) and np.all(phase_noise >= 0)) or carrier <= 0:
        raise MeasureError("jitter: densities must be finite and not negative")
    if low < frequency[0] or high > frequency[-1] or low >= high:
        raise MeasureError("jitter: band outside the spectrum")
    grid = np.geomspace(low, high, 2001)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(phase_noise, 1e-300))))
    variance = np.sum(np.diff(grid) * (density[1:] + density[:-1]) / 2)
    return float(np.sqrt(variance) / (2 * np.pi * carrier))
