import os
import resource
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy import optimize

from tq import measure as measures, modelparams, spice

OSC_DECK = spice.ROOT / "benches/model_osc.sp"
DIV_DECK = spice.ROOT / "benches/model_div.sp"
CP_DECK = spice.ROOT / "benches/model_cp.sp"
CHARGE_DECK = spice.ROOT / "benches/model_charge.sp"

F_REF = 104e6
PERIOD = 1 / F_REF
BANDS = 32
WINDOW_MARGIN = 0.35             # tuning window: 0.35 V to vdd - 0.35 V
PUMP_MARGIN = 0.25               # pump currents from 0.25 V to vdd - 0.25 V
CP_POINTS = 9
WIRE_F = 20e-15                  # the oscillator deck's own wire on vtune
LOCK_TEMPERATURE = 27.0          # drift is judged from a lock at 27 C to either end of the range
RANGE_ENDS = (-40.0, 85.0)
CHANNELS_HZ = np.append(np.arange(2400, 2484) * 1e6, 2483.5e6)

# OSCILLATOR SCHEDULE
OSC_LEVELS = 9                   # tuning voltages from 0 to vdd
EDGE = 100e-12
EN_AT = 1e-9
START = 40e-9                    # enable to a steady swing, in its own run
FROM_OP = 12e-9                  # start-up from the operating point with en high, read at the end
DWELL = 4e-9                     # one bank bit
STEP_DWELL = 3.2e-9              # one tuning step of band 0
DWELL_LONG = 6e-9                # bits switched on
LAG_DWELL = 12e-9                # the first tuning step, whose tail gives the varactor's settling
READ = 1.2e-9                    # each step is read over its last 1.2 ns (about six cycles)
MAXSTEP = "4p"
CHECK_BAND = 16                  # read at vdd/2 first: the drift reference and the fit's check
BIT_CODES = (31, 15, 7, 3, 1, 0)  # each step clears one bit, which settles fast
TABLE_TRIM = 16                  # the band table's trim code, the register's reset value and the loop's
TRIM_CODES = (0, 8, 16, 24, 31)  # between them the pull departs from a line by about 0.12 MHz
TRIM_DWELL = 2.4e-9              # a trim step settles within 1 ns

# DIVIDER DELAY
DIV_MODULUS = 23                 # div_delay_s
DIV_MODULI = tuple(range(20, 28))  # every modulus of the MASH at nint 23
DIV_SAMPLE_MODULI = (20, 21, 22, 23)  # each state of p1 and p0, for a mismatch sample
DIV_STOP = 22e-9
DIV_MAXSTEP = "8p"
DIV_OPERATING_POINT = ({"gsteps": 0, "iterations": 100}, {"gsteps": -1, "iterations": 1000})
DIV_SKIP = 10e-9                 # divided edges before this are start-up

# CHARGE CURVE
LEADS = np.concatenate(([-0.5, -0.25, 0.0, 0.2], np.linspace(0.4, 2.5, 11), [2.75, 3.0])) * 1e-9
SETTLE_CYCLES = 4                # cycles at the zero-charge guess before the first test cycle
FIRST_REF = 2e-9
OPEN = 1e-9                      # a cycle's charge is counted from 1 ns before its REF edge
CLOCK_EDGE = 125e-12
RESTORE_LIMIT = 60e-15           # charge a sequence of test cycles may leave on the filter
LEAD_EXTRA = 0.08e-9             # zero-charge lead beyond Ioff / Iup x Tref (reset and edges)
CHARGE_MAXSTEP = "100p"          # the clock corners are breakpoints, so the steps still hit every edge

# FILTER AND HOLD
HOLD_STOP = 8e-6
HOLD_MAXSTEP = "50n"
AC_FIT_BAND = (10e3, 300e6)      # below 10 kHz the 1 Gohm shunts and switch leakage show


class ModelError(ValueError):
    pass


def seconds(value):
    return f"{value * 1e9:.6g}n"


def cpu_now():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def band_bits(band):
    return [(band >> k) & 1 for k in (4, 3, 2, 1, 0)]


# One step of an oscillator run, at the table's trim code unless it says otherwise
Step = namedtuple("Step", "name band vtune start end trim", defaults=(TABLE_TRIM,))


# DECKS

def deck(path, corner, params, seed=None):
    return spice.mismatch_deck(spice.bench_deck(path, corner, params), corner, seed)


def corner_temperature(corner):
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    for line in spice.header_text(corner).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            return float(words[1])
    raise ModelError(f"no temperature for corner {corner}")


def corner_vdd_osc(corner):
    if os.environ.get("SIGNOFF_VDD_OSC"):
        return float(os.environ["SIGNOFF_VDD_OSC"])
    for line in spice.header_text(corner).splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1] == "vdd_osc":
            return float(words[2])
    return (spice.CORNERS.get(corner) or spice.CROSSINGS[corner])["vdd_osc"]


# OSCILLATOR

def osc_levels(vdd):
    return np.linspace(0.0, vdd, OSC_LEVELS)


def osc_schedule(vdd):
    """Steps of the oscillator run. The trim codes and then the bank bits are read at vdd/2
    before vtune first moves. Band 0 then steps down to 0 V, the first step held long enough
    to fit the varactor's slow settling, and back up to vdd."""
    levels = osc_levels(vdd)
    top, middle = len(levels) - 1, len(levels) // 2
    steps = [("first", CHECK_BAND, middle, FROM_OP, TABLE_TRIM)]
    steps += [("trim", CHECK_BAND, middle, TRIM_DWELL, code) for code in TRIM_CODES]
    steps.append(("bits", 31, middle, DWELL_LONG, TABLE_TRIM))
    steps += [("bits", code, middle, DWELL, TABLE_TRIM) for code in BIT_CODES[1:]]
    steps.append(("lag", 0, middle - 1, LAG_DWELL, TABLE_TRIM))
    steps += [("band0", 0, k, STEP_DWELL, TABLE_TRIM) for k in range(middle - 2, -1, -1)]
    steps += [("band0", 0, k, STEP_DWELL, TABLE_TRIM) for k in range(1, top + 1)]
    out, now = [], 0.0
    for name, band, level, length, trim in steps:
        out.append(Step(name, band, float(levels[level]), now, now + length, trim))
        now += length
    return out


def end_band_steps(level):
    """Band 0 from the operating point at one tuning level, then band 31 at the same level."""
    return [Step("level", 0, float(level), 0.0, FROM_OP),
            Step("level", 31, float(level), FROM_OP, FROM_OP + DWELL_LONG)]


def write_osc_drive(folder, steps, enable_at=EN_AT):
    """en, the bank and trim bits and vtune as time-value rows for the deck's filesource."""
    rows = []
    for k, step in enumerate(steps):
        values = band_bits(step.band) + band_bits(step.trim) + [step.vtune]
        if k == 0:
            en = 0.0 if enable_at > 0 else 1.0
            rows.append([0.0, en] + values)
            if enable_at > 0:
                rows.append([enable_at, 0.0] + values)
                rows.append([enable_at + EDGE, 1.0] + values)
        else:
            rows.append([step.start, 1.0] + previous)
            rows.append([step.start + EDGE, 1.0] + values)
        previous = values
    rows.append([steps[-1].end, 1.0] + previous)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "model_osc_drive.txt").write_text("".join(" ".join(f"{x:.6e}" for x in row) + "\n" for row in rows))


def run_osc(corner, folder, name, steps, temperature, seed, enable_at=EN_AT):
    folder = Path(folder) / name
    write_osc_drive(folder, steps, enable_at)
    # one edge beyond the last step, whose end would otherwise round past the waveform's last point
    params = dict(tstop=seconds(steps[-1].end + EDGE), maxstep=MAXSTEP, temp_run=temperature)
    spice.run(deck(OSC_DECK, corner, params, seed), folder, "model_osc", timeout=3600)
    t, waves = measures.read_wrdata(folder / "model_osc_wave.txt", 4)
    return t, dict(zip(("vd", "ivt", "vtune", "en"), waves))


def step_frequencies(t, vd, steps):
    edges = measures.rising_edges(t, vd, 0.0)
    return np.array([measures.mean_frequency(edges, step.end - READ, step.end, least=4) for step in steps])


def start_time(t, vd, en, vdd, stop):
    """From en crossing vdd/2 to the first cycle whose peak reaches 90% of the swing at stop."""
    enabled = measures.rising_edges(t, en, vdd / 2)
    if len(enabled) != 1:
        raise ModelError(f"en rises {len(enabled)} times in the oscillator run")
    edges = measures.rising_edges(t, vd, 0.0)
    edges = edges[edges < stop]
    if len(edges) < 20:
        raise ModelError("the oscillator does not start")
    peaks = np.array([vd[(t >= a) & (t < b)].max() for a, b in zip(edges[:-1], edges[1:])])
    final = np.mean(peaks[-5:])
    if np.ptp(peaks[-10:]) > 0.03 * final:
        raise ModelError("the oscillator's swing is still changing at the end of the start-up run")
    reached = np.flatnonzero(peaks >= 0.9 * final)
    return float(edges[reached[0]] - enabled[0])


def step_loads(t, ivt, steps, names=("band0",)):
    """Incremental load on vtune of each tuning step in a run: the charge from the vtune source
    over the step, less the current it drew before the step, over the step's voltage."""
    loads = []
    for before, step in zip(steps, steps[1:]):
        if step.name not in names or before.band != step.band or before.vtune == step.vtune:
            continue
        baseline = measures.charge(t, ivt, before.end - READ, before.end) / READ
        moved = measures.charge(t, ivt, step.start, step.end, baseline)
        loads.append(((step.vtune + before.vtune) / 2, moved / (step.vtune - before.vtune) - WIRE_F))
    if not loads:
        raise ModelError("no tuning step to read the vtune load from")
    middles = sorted({round(v, 9) for v, _ in loads})
    return np.array([(v, np.mean([c for u, c in loads if round(u, 9) == v])) for v in middles])


def inverse_square(frequency):
    return (1e9 / np.asarray(frequency, dtype=float)) ** 2


def fit_tuning(levels, band0, band31, bits, bits_level):
    """Frequencies of every band at the levels from the tank law 1 / f^2 = L (C0 + bank + Cvar).

    band0 and band31 hold the two end bands at every level. bits holds the codes 31, 15, 7, 3,
    1, 0 at bits_level. In 1 / f^2 each bit removes its own weight, and a band moves from band
    0's curve toward band 31's by the share of the bank that it removes. That share also carries
    the change of the varactor's part with the bank, which the difference of the two curves gives
    level by level."""
    levels = np.asarray(levels, dtype=float)
    x0 = inverse_square(band0)
    codes = sorted(bits)
    if codes != sorted(BIT_CODES):
        raise ModelError("bank codes 31, 15, 7, 3, 1 and 0 are needed")
    if len(band0) != len(levels) or len(band31) != len(levels):
        raise ModelError("bands 0 and 31 are needed at every tuning level")
    weights = [inverse_square(bits[(1 << k) - 1]) - inverse_square(bits[(2 << k) - 1]) for k in range(5)]
    weights = np.array(weights)
    if np.any(weights <= 0):
        raise ModelError("a bank bit does not raise the frequency: " + ", ".join(f"{w:.4g}" for w in weights))
    span = weights.sum()
    spread = inverse_square(band31) - x0

    table = []
    for band in range(BANDS):
        share = sum(weights[k] for k in range(5) if band >> k & 1) / span
        table.append(1e9 / np.sqrt(x0 + share * spread))
    table = np.array(table)
    return table, weights


def settling_fit(t, vd, start, stop, before):
    """Share and time constant of the slow part of a tuning step: the cycle frequencies from
    1 ns after the step, fitted by f_end + B exp(-(t - start) / tau), with B the share of the
    whole step (from before) that is still to come at the step."""
    edges = measures.rising_edges(t, vd, 0.0)
    edges = edges[(edges > start + 1e-9) & (edges <= stop)]
    if len(edges) < 20:
        raise ModelError("too few cycles in the settling step")
    times = (edges[1:] + edges[:-1]) / 2 - start
    cycles = 1 / np.diff(edges)

    def error(x):
        end, share, tau = x
        return end + share * (before - end) * np.exp(-times / tau) - cycles

    guess = (cycles[-1], 0.1, 5e-9)
    result = optimize.least_squares(error, guess, x_scale=(1e6, 0.1, 1e-9),
                                    bounds=([0, 0, 0.2e-9], [np.inf, 1, 100e-9]))
    end, share, tau = result.x
    return float(share), float(tau), float(end)


def effective_voltage(steps, share, tau, times):
    """vtune as the oscillator sees it at the given times: share of each step arrives with the
    time constant tau, the rest at once."""
    out = []
    for time in times:
        slow = now = steps[0].vtune
        for step in steps:
            if step.start >= time:
                break
            slow = step.vtune + (slow - step.vtune) * np.exp(-(min(step.end, time) - step.start) / tau)
            now = step.vtune
        out.append((1 - share) * now + share * slow)
    return np.array(out)


def at_levels(levels, voltages, frequencies):
    """Band 0 at the levels from readings at nearby effective voltages: each reading moved to
    its level along the slope between the levels, then averaged. Also the widest spread of the
    moved readings at one level."""
    levels = np.asarray(levels, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    nearest = np.argmin(np.abs(voltages[:, None] - levels[None, :]), axis=1)
    if set(nearest) != set(range(len(levels))):
        raise ModelError("band 0 is not read near every level")
    rough = np.array([frequencies[nearest == k].mean() for k in range(len(levels))])
    slope = np.gradient(rough, levels)
    moved = frequencies + slope[nearest] * (levels[nearest] - voltages)
    out = np.array([moved[nearest == k].mean() for k in range(len(levels))])
    spread = max(np.ptp(moved[nearest == k]) for k in range(len(levels)))
    return out, float(spread)


def oscillator(corner, folder, seed, vdd, start=True):
    """The band table from one run that starts from the operating point with en high, and the
    start-up from en in a second run."""
    temperature = corner_temperature(corner)
    steps = osc_schedule(vdd)
    t, waves = run_osc(corner, folder, "osc", steps, temperature, seed, enable_at=0.0)
    frequency = step_frequencies(t, waves["vd"], steps)
    levels = osc_levels(vdd)
    middle = float(levels[len(levels) // 2])

    lag = [k for k, s in enumerate(steps) if s.name == "lag"][0]
    share, tau, _ = settling_fit(t, waves["vd"], steps[lag].start, steps[lag].end, frequency[lag - 1])
    seen = effective_voltage(steps, share, tau, [s.end for s in steps])

    band0 = [(u, f) for s, u, f in zip(steps, seen, frequency) if s.band == 0]
    _, spread = at_levels(levels, *zip(*band0))
    bits = {s.band: f for s, f in zip(steps, frequency) if s.name == "bits"}
    trims = {s.trim: f for s, f in zip(steps, frequency) if s.name == "trim"}
    if trims[TRIM_CODES[-1]] >= trims[TRIM_CODES[0]]:
        raise ModelError(f"trim code {TRIM_CODES[-1]} does not pull the oscillator below code {TRIM_CODES[0]}")

    # The table's end bands come from one run a level, each from its own operating point. The
    # staircase's readings still carry the varactor's slow settling after the corrections, which
    # put band 0's gain 8% low at tt, so they only give the loads and the lag.
    table0, table31 = [], []
    for k, level in enumerate(levels):
        if k == len(levels) // 2:
            table0.append(bits[0])
            table31.append(bits[31])
            continue
        level_steps = end_band_steps(level)
        t_level, level_waves = run_osc(corner, folder, f"osc_level{k}", level_steps, temperature, seed, enable_at=0.0)
        f0, f31 = step_frequencies(t_level, level_waves["vd"], level_steps)
        table0.append(f0)
        table31.append(f31)
    table, weights = fit_tuning(levels, table0, table31, bits, middle)

    first = frequency[0]
    fitted = np.interp(middle, levels, table[CHECK_BAND])
    loads = step_loads(t, waves["ivt"], steps, names=("lag", "band0"))
    swing = np.ptp(waves["vd"][(t > steps[0].end - READ) & (t <= steps[0].end)])

    if start:
        start_steps = [Step("start", CHECK_BAND, middle, 0.0, START)]
        t, waves = run_osc(corner, folder, "osc_start", start_steps, temperature, seed)
        start = start_time(t, waves["vd"], waves["en"], vdd, START)
    return dict(levels=levels, table=table, weights=weights, first=first, fit_error=fitted - first,
                loads=loads, start=start, swing=swing, temperature=temperature, lag_share=share,
                lag_tau=tau, lag_spread=spread, trim=[trims[code] for code in TRIM_CODES])


def drift_coefficient(corner, folder, seed, vdd, reference, temperature):
    """Fractional drift a kelvin of the first step of the table's run, repeated at a second
    temperature."""
    second = LOCK_TEMPERATURE if abs(temperature - LOCK_TEMPERATURE) > 1 else RANGE_ENDS[1]
    steps = [Step("first", CHECK_BAND, vdd / 2, 0.0, FROM_OP)]
    t, waves = run_osc(corner, folder, "osc_temp", steps, second, seed, enable_at=0.0)
    (warm,) = step_frequencies(t, waves["vd"], steps)
    return (warm - reference) / reference / (second - temperature), second, warm


# DIVIDER

def divider_delay(corner, folder, seed, f_osc, swing, modulus=DIV_MODULUS):
    """Oscillator crossing to the divided edge at the MMD output, and the I edge to the same
    divided edge, at a held modulus: the tank crossing that clocks an I edge, the I edge that
    drops mod1, and div's rise after it."""
    folder = Path(folder) / f"div_{modulus}"
    p = modulus - 16
    params = dict(fosc=f"{f_osc:.6e}", amp=f"{swing / 4:.4f}", tstop=seconds(DIV_STOP), maxstep=DIV_MAXSTEP,
                  p3=p >> 3 & 1, p2=p >> 2 & 1, p1=p >> 1 & 1, p0=p & 1)
    for attempt, options in enumerate(DIV_OPERATING_POINT):
        try:
            spice.run(deck(DIV_DECK, corner, dict(params, **options), seed), folder, f"model_div_{attempt}", timeout=1800)
            break
        except spice.SpiceError:
            if attempt == len(DIV_OPERATING_POINT) - 1:
                raise
    t, (vd, vi, mod1, div) = measures.read_wrdata(folder / "model_div_wave.txt", 4)
    vdd = spice.corner_vdd(corner)
    crossings = np.sort(np.concatenate(measures.crossings(t, vd, -vd)))
    i_rise = measures.rising_edges(t, vi, 0.0)
    mod_fall = measures.falling_edges(t, mod1, vdd / 2)
    div_rise = measures.rising_edges(t, div, vdd / 2)
    if len(div_rise) < 2 or div_rise[-1] < DIV_SKIP:
        raise ModelError(f"no divided edge after start-up at modulus {modulus}")
    delays, clock_delays = [], []
    for edge in div_rise[div_rise > DIV_SKIP]:
        fall = mod_fall[mod_fall < edge]
        clock = i_rise[i_rise < fall[-1]] if len(fall) else []
        tank = crossings[crossings < clock[-1]] if len(clock) else []
        if not len(tank):
            raise ModelError("a divided edge without the edges that clock it")
        links = (edge - fall[-1], fall[-1] - clock[-1], clock[-1] - tank[-1])
        if links[1] > 1 / (f_osc / 2) or links[2] > 0.5 / f_osc:
            raise ModelError(f"divider links {links} exceed a clock period")
        delays.append(edge - tank[-1])
        clock_delays.append(edge - clock[-1])
    counts = (np.diff(div_rise) * f_osc)[div_rise[1:] > DIV_SKIP]
    if np.any(np.abs(counts - 2 * modulus) > 0.5):
        raise ModelError(f"divided periods of {counts} oscillator cycles, not {2 * modulus}")
    return float(np.mean(delays)), float(np.mean(clock_delays))


def divider_delays(corner, folder, seed, f_osc, swing, moduli=DIV_MODULI):
    """The divider's delays at each modulus, one held-modulus run each. The first 2/3 cell swallows
    a cycle or not by p0, and the divided edge moves with it."""
    delays = {}
    for modulus in moduli:
        mark = cpu_now()
        delays[modulus] = divider_delay(corner, folder, seed, f_osc, swing, modulus)
        print(f"model_div modulus {modulus}: {cpu_now() - mark:.1f} CPU s", file=sys.stderr, flush=True)
    return delays


# PUMP CURRENTS

def pump_currents(corner, folder, seed, cload):
    """The pump's currents against its output voltage, and the filter's impedance with the idle
    pump on it, in one run."""
    folder = Path(folder) / "cp"
    spice.run(deck(CP_DECK, corner, dict(analysis=0, cload=f"{cload:.4g}"), seed), folder, "model_cp", timeout=600)
    return read_sweeps(folder)


def read_sweeps(folder):
    """Pump currents (magnitudes) against the output voltage from the three DC sweeps."""
    sweeps = {}
    for state in ("off", "up", "dn"):
        path = Path(folder) / f"model_cp_{state}.txt"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as exc:
            raise ModelError(f"{path}: {exc}") from None
        if data.shape[1] != 2 or len(data) < 50 or not np.all(np.isfinite(data)):
            raise ModelError(f"{path}: no sweep")
        sweeps[state] = data
    volts = sweeps["off"][:, 0]
    if not all(np.array_equal(volts, sweeps[s][:, 0]) for s in sweeps):
        raise ModelError("pump sweeps differ in their voltages")
    ioff = -sweeps["off"][:, 1]
    iup = sweeps["up"][:, 1] + ioff
    idn = -sweeps["dn"][:, 1] - ioff
    return dict(volts=volts, iup=iup, idn=idn, ioff=ioff)


def compliance(volts, current, rising):
    """Where a source's current falls to half its value at mid-rail, going toward one rail."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    centre = len(volts) // 2
    half = 0.5 * current[centre]
    steps = range(centre, len(volts) - 1) if rising else range(centre, 0, -1)
    for k in steps:
        other = k + 1 if rising else k - 1
        if current[other] < half <= current[k]:
            share = (current[k] - half) / (current[k] - current[other])
            return float(volts[k] + share * (volts[other] - volts[k]))
    return float(volts[-1] if rising else volts[0])


# FILTER

def filter_admittance(frequency, r1, c1, c2, r3, c3):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))


def fit_filter(frequency, admittance, guess):
    """R1, C1, C2, R3 and C3 from the admittance at the filter's input, by least squares on the
    relative error."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(frequency) < 10 or not np.all(np.isfinite(admittance)) or np.any(admittance == 0):
        raise ModelError("filter admittance: too few or bad points")

    def error(logs):
        model = filter_admittance(frequency, *np.exp(logs))
        ratio = model / admittance - 1
        return np.concatenate([ratio.real, ratio.imag])

    result = optimize.least_squares(error, np.log(guess), method="lm", xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(error(result.x))))
    return np.exp(result.x), worst


def read_ac(path):
    """Frequency and the complex current of the forcing source, the pump's current and the
    voltage at the filter's input."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise ModelError(f"{path}: {exc}") from None
    if data.shape[1] != 9 or len(data) < 20 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: no AC sweep")
    return (data[:, 0], *(data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(3)))


def filter_values(folder, cload):
    """The filter's parts, with the pump's output capacitance and wire in C2, from the sweep
    that the pump-current run made."""
    frequency, force, meter, node = read_ac(Path(folder) / "cp" / "model_cp_ac.txt")
    keep = (frequency >= AC_FIT_BAND[0]) & (frequency <= AC_FIT_BAND[1])
    pump = -meter / node
    network = (-force + meter) / node
    guess = (32e3, 50e-12, 0.8e-12, 15e3, cload + 40e-15)
    (r1, c1, c2, r3, c3), worst = fit_filter(frequency[keep], network[keep], guess)
    middle = np.argmin(np.abs(frequency - 10e6))
    c_pump = pump[middle].imag / (2 * np.pi * frequency[middle])
    g_pump = np.median(pump[keep].real)
    return dict(r1=r1, c1=c1, c2=c2 + c_pump, r3=r3, c3=c3, c_pump=c_pump, g_pump=g_pump, fit_error=worst)


def hold_step(t, v):
    """Final value and time constant of a hold that starts from 0 V: the value over the last
    tenth, and the slope of log residual where the residual falls from 30% to 2% of the step."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 50 or not np.all(np.isfinite(v)):
        raise ModelError("hold: no waveform")
    final = np.mean(v[t >= t[0] + 0.9 * (t[-1] - t[0])])
    residual = (final - v) / final
    if final <= 0 or residual[0] < 0.9:
        raise ModelError("hold: vtune did not start near 0 V or did not rise")
    window = (residual < 0.3) & (residual > 0.02) & (t > t[np.argmax(residual < 0.3)] - 1e-15)
    if np.count_nonzero(window) < 5:
        raise ModelError("hold: too few points to fit the time constant")
    slope, _ = np.polyfit(t[window], np.log(residual[window]), 1)
    if slope >= 0:
        raise ModelError("hold: vtune does not settle")
    late = np.abs(residual[t >= t[0] + 0.9 * (t[-1] - t[0])]).max()
    if late > 0.01:
        raise ModelError(f"hold: still {late:.1%} from its final value at the end of the run")
    return float(final), float(-1 / slope)


def hold(corner, folder, seed, cload):
    folder = Path(folder) / "hold"
    params = dict(analysis=1, cload=f"{cload:.4g}", vt0=0, cp_on=0, hold_on=1,
                  tstop=seconds(HOLD_STOP), maxstep=HOLD_MAXSTEP)
    spice.run(deck(CP_DECK, corner, params, seed), folder, "model_cp", timeout=600)
    t, (vtune, _, _) = measures.read_wrdata(folder / "model_cp_hold.txt", 3)
    return hold_step(t, vtune)


# CHARGE A CYCLE

def pwl_source(name, node, edges):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - CLOCK_EDGE / 2:.6e} 0", f"{edge + CLOCK_EDGE / 2:.6e} {{vdd}}",
                   f"{edge + PERIOD / 2 - CLOCK_EDGE / 2:.6e} {{vdd}}",
                   f"{edge + PERIOD / 2 + CLOCK_EDGE / 2:.6e} 0"]
    lines = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return f"{name} {node} 0 PWL(" + "\n+ ".join(lines) + ")\n"


def write_clocks(folder, ref, div):
    Path(folder).mkdir(parents=True, exist_ok=True)
    text = pwl_source("Vref", "ref_s", ref) + pwl_source("Vdiv", "div_s", div)
    (Path(folder) / "model_charge_clocks.inc").write_text(text)


def lead_sequence(leads, lead0, iup, idn, limit=RESTORE_LIMIT):
    """Cycles as (lead, tested): the test leads in an order that keeps the sum of their charges
    near zero. Where a test cycle would take the sum past limit, an untested cycle first moves
    it to minus half of that cycle's charge, so the output stays near its starting voltage."""
    def excess(lead):
        source = iup * lead if lead >= 0 else idn * lead
        return source - iup * lead0

    remaining, sequence, total = list(leads), [], 0.0
    while remaining:
        pick = min(remaining, key=lambda lead: abs(total + excess(lead)))
        remaining.remove(pick)
        if abs(total + excess(pick)) > limit:
            restore = float(np.clip(lead0 + (-excess(pick) / 2 - total) / iup, 0.0, lead0 + PERIOD / 3))
            sequence.append((restore, False))
            total += excess(restore)
        sequence.append((pick, True))
        total += excess(pick)
    return sequence


def charge_curve(corner, folder, seed, vout, cload, c_pump, currents):
    """Net charge of single cycles at each lead behind the real filter, from an output held near
    vout, after SETTLE_CYCLES cycles at the zero-charge guess."""
    folder = Path(folder) / f"charge_{vout:.3f}"
    iup, idn, ioff = (np.interp(vout, currents["volts"], currents[k]) for k in ("iup", "idn", "ioff"))
    lead0 = ioff * PERIOD / iup + LEAD_EXTRA
    cycles = [(lead0, False)] * SETTLE_CYCLES + lead_sequence(list(LEADS), lead0, iup, idn)
    sequence = [lead for lead, _ in cycles]
    refs = FIRST_REF + PERIOD * np.arange(len(sequence) + 1)
    divs = [r + lead for r, lead in zip(refs, sequence)]
    write_clocks(folder, list(refs), divs)
    stop = refs[-1] + PERIOD / 2
    params = dict(vt0=f"{vout:.5f}", cload=f"{cload:.4g}", tstop=seconds(stop), maxstep=CHARGE_MAXSTEP)
    spice.run(deck(CHARGE_DECK, corner, params, seed), folder, "model_charge", timeout=1800)
    t, (current, out, vtune, up, dn, _, _) = measures.read_wrdata(folder / "model_charge_wave.txt", 7)
    bounds = refs - OPEN
    charge = measures.cycle_charges(t, current, bounds) + c_pump * np.diff(np.interp(bounds, t, out))
    tested = {lead: q for (lead, test), q in zip(cycles, charge) if test}
    curve = np.array([tested[lead] for lead in LEADS])
    starts = np.interp(bounds[:-1], t, out)[[test for _, test in cycles]]
    settle_drift = charge[SETTLE_CYCLES - 1] - charge[SETTLE_CYCLES - 2]
    return dict(curve=curve, out_spread=np.ptp(starts), settle_drift=settle_drift,
                reset=reset_width(t, up, dn, spice.corner_vdd(corner), refs[SETTLE_CYCLES // 2:SETTLE_CYCLES]))


def reset_width(t, up, dn, vdd, refs):
    """Mean reset pulse in the cycles after the given REF edges: from dn rising through vdd/2
    to the first fall of up or dn after it."""
    dn_rise = measures.rising_edges(t, dn, vdd / 2)
    falls = np.sort(np.concatenate([measures.falling_edges(t, up, vdd / 2), measures.falling_edges(t, dn, vdd / 2)]))
    widths = []
    for start in refs:
        rise = dn_rise[(dn_rise > start) & (dn_rise < start + PERIOD)]
        if len(rise) != 1:
            raise ModelError("no single reset pulse in a settled cycle")
        end = falls[falls > rise[0]]
        if not len(end) or end[0] - rise[0] > PERIOD / 2:
            raise ModelError("a reset pulse that does not end")
        widths.append(end[0] - rise[0])
    return float(np.mean(widths))


# PARAMETER FILE

def measure_blocks(corner, folder, seed=None, cpu=None):
    """Every key of the parameter file from block runs. A mismatch sample leaves out the
    oscillator's start-up, which no sampled row uses, and measures the divider's delay at the four
    states of p1 and p0 alone."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_vdd(corner)
    cpu = {} if cpu is None else cpu
    sample = seed is not None

    mark = cpu_now()
    osc = oscillator(corner, folder, seed, vdd, start=not sample)
    hold_guess = vdd / 2
    reference = float(np.interp(hold_guess, osc["levels"], osc["table"][CHECK_BAND]))
    tc, second, _ = drift_coefficient(corner, folder, seed, vdd, osc["first"], osc["temperature"])
    cpu["oscillator"] = cpu_now() - mark

    mark = cpu_now()
    moduli = DIV_SAMPLE_MODULI if sample else DIV_MODULI
    delays = divider_delays(corner, folder, seed, reference, osc["swing"], moduli)
    cpu["divider"] = cpu_now() - mark

    mark = cpu_now()
    loads = osc["loads"]
    cload_hold = float(np.interp(hold_guess, loads[:, 0], loads[:, 1]))
    currents = pump_currents(corner, folder, seed, cload_hold)
    lf = filter_values(folder, cload_hold)
    hold_v, hold_tau = hold(corner, folder, seed, cload_hold)
    cpu["filter"] = cpu_now() - mark

    mark = cpu_now()
    vouts = [WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN]
    curves = [charge_curve(corner, folder, seed, v, float(np.interp(v, loads[:, 0], loads[:, 1])),
                           lf["c_pump"], currents) for v in vouts]
    cpu["pump"] = cpu_now() - mark

    points = np.linspace(PUMP_MARGIN, vdd - PUMP_MARGIN, CP_POINTS)
    values = {
        "vdd": vdd,
        "vdd_osc": corner_vdd_osc(corner),
        "temp_c": osc["temperature"],
        "fref_hz": F_REF,
        "window_v": [WINDOW_MARGIN, vdd - WINDOW_MARGIN],
        "vtune_clamp_v": [compliance(currents["volts"], currents["idn"], rising=False),
                          compliance(currents["volts"], currents["iup"], rising=True)],
        "osc_vtune_v": list(osc["levels"]),
    }
    for band in range(BANDS):
        values[f"osc_band_{band:02d}_hz"] = list(osc["table"][band])
    values.update({
        "osc_table_trim_code": TABLE_TRIM,
        "osc_trim_code": list(TRIM_CODES),
        "osc_trim_hz": osc["trim"],
        "osc_tc_per_k": tc,
        "hold_v": hold_v,
        "hold_tau_s": hold_tau,
        "lf_r1_ohm": lf["r1"],
        "lf_c1_f": lf["c1"],
        "lf_c2_f": lf["c2"],
        "lf_r3_ohm": lf["r3"],
        "lf_c3_f": lf["c3"],
        "cp_vout_v": list(points),
        "cp_iup_a": list(np.interp(points, currents["volts"], currents["iup"])),
        "cp_idn_a": list(np.interp(points, currents["volts"], currents["idn"])),
        "cp_ioff_a": list(np.interp(points, currents["volts"], currents["ioff"])),
        "cp_lead_s": list(LEADS),
        "cp_charge_vout_v": vouts,
    })
    for k, curve in enumerate(curves):
        values[f"cp_charge_c_{k}"] = list(curve["curve"])
    values["pfd_reset_s"] = float(np.mean([c["reset"] for c in curves]))
    if not sample:
        values["osc_start_s"] = osc["start"]
    values["div_delay_s"] = delays[DIV_MODULUS][0]
    values["div_modulus"] = list(moduli)
    values["div_modulus_delay_s"] = [delays[m][0] for m in moduli]

    details = {
        "osc_fit_error_mhz": osc["fit_error"] / 1e6,
        "osc_lag_share": osc["lag_share"],
        "osc_lag_tau_ns": osc["lag_tau"] * 1e9,
        "osc_lag_spread_mhz": osc["lag_spread"] / 1e6,
        "osc_swing_vpp": osc["swing"],
        "osc_second_temp_c": second,
        "vtune_load_hold_ff": cload_hold * 1e15,
        "lf_fit_error_pct": lf["fit_error"] * 100,
        "cp_out_ff": lf["c_pump"] * 1e15,
        "cp_out_us": lf["g_pump"] * 1e6,
        "charge_out_spread_mv": max(c["out_spread"] for c in curves) * 1e3,
        "charge_settle_drift_fc": max(abs(c["settle_drift"]) for c in curves) * 1e15,
    }
    for k, weight in enumerate(osc["weights"]):
        details[f"osc_bit{k}_weight"] = weight
    for modulus in moduli:
        details[f"div_clock_delay_m{modulus}_ps"] = delays[modulus][1] * 1e12
    return values, details


def trim_spans(params):
    """The oscillator's move from trim code 0 to 31 at vdd/2 in bands 0, the check band and 31,
    in Hz, from the table."""
    middle = params["vdd"] / 2
    spans = {}
    for band in (0, CHECK_BAND, BANDS - 1):
        f = np.interp(middle, params["osc_vtune_v"], params[f"osc_band_{band:02d}_hz"])
        spans[band] = float(modelparams.trim_frequency(params, f, TRIM_CODES[-1])
                            - modelparams.trim_frequency(params, f, TRIM_CODES[0]))
    return spans


def measure(corner, folder, seed=None, cpu=None, details=None, generator="python3 -m tq.modelbench"):
    """Block runs at the corner (a mismatch sample with seed) and the model parameter file
    folder/params.txt from them. The sources' digest is taken before the first block run reads them."""
    sources = modelparams.digest(spice.ROOT)
    values, extra = measure_blocks(corner, folder, seed, cpu)
    if details is not None:
        details.update(extra)
    comments = [f"generated by {generator} from block runs of tq.modelbench at corner {corner}"
                + (f", mismatch seed {seed} (no osc_start_s, divider delays at moduli "
                   + ", ".join(map(str, DIV_SAMPLE_MODULI)) + ")" if seed is not None else ""),
                modelparams.sources_comment(),
                modelparams.digest_comment(sources)]
    path = Path(folder) / "params.txt"
    modelparams.write(path, values, comments)
    return path


# HOLD WAIT

def hold_wait_ratio(cycles, params):
    """The sequencer's hold wait over the hold time constant of a table."""
    if cycles <= 0 or params["hold_tau_s"] <= 0 or params["fref_hz"] <= 0:
        raise ModelError(f"hold wait of {cycles} cycles against hold_tau_s {params['hold_tau_s']:.4g}")
    return cycles / params["fref_hz"] / params["hold_tau_s"]


# DRIFT RANGE

def drift_range(params, channels):
    """Range that the band nearest each channel at hold_v leaves above and below the channel
    inside the window, and the drift from a lock at 27 C to either end of the temperature
    range, in Hz at the LO (worst over the channels)."""
    volts = np.asarray(params["osc_vtune_v"])
    table = np.array([params[f"osc_band_{band:02d}_hz"] for band in range(BANDS)])
    low, high = params["window_v"]
    hold_v, tc = params["hold_v"], params["osc_tc_per_k"]
    above, below, need_above, need_below = [], [], [], []
    for f_lo in channels:
        f_osc = 2 * f_lo
        at_hold = [np.interp(hold_v, volts, row) for row in table]
        band = int(np.argmin(np.abs(np.array(at_hold) - f_osc)))
        above.append((np.interp(high, volts, table[band]) - f_osc) / 2)
        below.append((f_osc - np.interp(low, volts, table[band])) / 2)
        shifts = [tc * f_lo * (end - LOCK_TEMPERATURE) for end in RANGE_ENDS]
        need_above.append(max(0.0, -min(shifts)))
        need_below.append(max(0.0, max(shifts)))
    margin_above = np.array(above) - np.array(need_above)
    margin_below = np.array(below) - np.array(need_below)
    return dict(range_above=min(above), range_below=min(below), drift_up=max(need_above),
                drift_down=max(need_below), margin_above=margin_above.min(), margin_below=margin_below.min())


# BENCH

def main(argv=None):
    parser = spice.bench_arguments("model bench: block runs, the model parameter file, budget and lock time",
                                   "build/model")
    parser.add_argument("--seed", type=int,
                        default=int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None,
                        help="mismatch sample; signoff passes it in its own header")
    parser.add_argument("--blocks-only", action="store_true", help="write the parameter file and stop")
    parser.add_argument("--params-out", help="copy of the parameter file")
    parser.add_argument("--generator", default="python3 -m tq.modelbench", help="named in the file's first comment")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    sample = args.seed is not None
    errors = (spice.SpiceError, measures.MeasureError, ModelError, ValueError, RuntimeError, ImportError)

    def report():
        # a missing budget or logic bench fails the run here, before any block is simulated
        if not args.blocks_only:
            from tq import budget, logicbench
        cpu, details = {}, {}
        path = measure(args.corner, folder, args.seed, cpu, details, args.generator)
        params = modelparams.read(path)
        spans = trim_spans(params)
        if args.params_out:
            Path(args.params_out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.params_out).write_text(path.read_text())
        figures = {}

        if not args.blocks_only:
            mark = cpu_now()
            parts = ("spurs",) if sample else ("peaking", "jitter", "spurs")
            figures.update(budget.estimate(params, args.corner, folder / "budget", args.seed, parts))
            cpu["budget"] = cpu_now() - mark
            if not sample:
                # A model that never locks (a pump whose offset no longer holds, say) still has its
                # budget judged, so the run prints model_locked = 0 in place of a lock time.
                mark = cpu_now()
                try:
                    figures["lock_time_us"] = logicbench.lock_time(path, folder / "logic") * 1e6
                    figures["model_locked"] = 1
                except logicbench.NoLock:
                    figures["model_locked"] = 0
                cpu["logic"] = cpu_now() - mark

                # hold wait of the RTL against this corner's measured hold time constant
                cycles = logicbench.hold_cycles(folder / "logic")
                figures["hold_wait_us"] = cycles / params["fref_hz"] * 1e6
                figures["hold_wait_ratio"] = hold_wait_ratio(cycles, params)

        if not sample:
            drift = drift_range(params, CHANNELS_HZ)
            figures.update({
                "drift_range_above_mhz": drift["range_above"] / 1e6,
                "drift_range_below_mhz": drift["range_below"] / 1e6,
                "drift_hot_mhz": drift["drift_up"] / 1e6,
                "drift_cold_mhz": drift["drift_down"] / 1e6,
                "drift_margin_above_mhz": drift["margin_above"] / 1e6,
                "drift_margin_below_mhz": drift["margin_below"] / 1e6,
                "osc_tc_ppm_per_k": params["osc_tc_per_k"] * 1e6,
                "osc_start_ns": params["osc_start_s"] * 1e9,
                "hold_v": params["hold_v"],
                "hold_tau_us": params["hold_tau_s"] * 1e6,
                "div_delay_ps": params["div_delay_s"] * 1e12,
                "div_delay_spread_ps": np.ptp(params["div_modulus_delay_s"]) * 1e12,
                "pfd_reset_ps": params["pfd_reset_s"] * 1e12,
            })
            for band, span in spans.items():
                figures[f"osc_trim_span_band{band:02d}_mhz"] = span / 1e6
            figures.update(details)
        for part, value in cpu.items():
            figures[f"cpu_{part}_s"] = value
        figures["cpu_s"] = cpu_now()
        if not args.blocks_only:
            print("peaking_db, jitter_rms_ps and frac_spur_dbc are estimates from the fitted model")
        for key, value in figures.items():
            print(f"{key} = {float(value):.6g}")
        return 0

    return spice.exit_status("model", report, errors)


if __name__ == "__main__":
    sys.exit(main())
