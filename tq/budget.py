import argparse
import re
import resource
import sys
from math import pi
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize, signal

from tq import loop, mash, measure, modelparams, spice

ISF_DECK = spice.ROOT / "benches/isf.sp"
OSC_NOISE_DECK = spice.ROOT / "benches/noise_osc.sp"
PUMP_NOISE_DECK = spice.ROOT / "benches/noise_cp.sp"
DIV_NOISE_DECK = spice.ROOT / "benches/noise_div.sp"
OSC_CELLS = ["tq_bias", "tq_vco", "tq_coil", "tq_div2", "tq_c2c", "tq_dv23cml"]
PUMP_CELLS = ["tq_bias", "tq_cp", "tq_lf"]

CHANNELS_HZ = np.append(np.arange(2400, 2484) * 1e6, 2483.5e6)
NINT = 23
BANDS = 32
TEMPERATURES = (-40.0, 85.0)
BAND_RESIDUAL = 0.55              # band steps either side of hold_v that the search can leave
PEAKING_POINTS = 13               # tuning voltages per band
SLOPE_SPAN = 0.3e-9               # the pump's gain is the slope over leads this close to the lock lead
EXTEND = 1e-9                     # the charge curve is carried on straight this far past its ends
JITTER_BAND = (10e3, 10e6)
NOISE_GRID = np.geomspace(5e3, 20e6, 301)
SPUR_CYCLES = 1 << 16
SPUR_SKIP = 1 << 10
FOLDED_CYCLES = 1 << 15
SPUR_LOW = 20e3                   # tones below this are the carrier's skirt in the window
DIVIDER_STAGES = 12               # CMOS stages a divided edge passes, TSPC cells, output and PFD input

# ISF deck timing
TSETTLE = 15e-9
KICK_CYCLES = 6.382               # cycles between kicks; the fraction steps the kick's phase by the golden ratio
KICKS = 20
KICK_CURRENT = 0.5e-3
KICK_WIDTH = 10e-12
KICK_EDGE = 5e-12
SETTLED = 0.01                    # allowed change of the swing between the last two ns before the kicks

WIRE_VTUNE = 20e-15               # the noise deck's own wire on vtune, inside lf_c3_f

SOURCES = ("oscillator", "pump", "bias", "filter", "drivers", "divider", "modulus", "mash", "folded")
GROUPS = ("pump", "bias", "filter", "drivers")
BLOCKS = {"xcp": "pump", "xbias": "bias", "xlf": "filter"}   # instances of the noise deck
STATES = {"lead": (1, 0), "reset": (1, 1), "rest": (0, 0)}   # up and dn of the PFD in lock
FLICKER = ("_flicker", "_1overf", "_body 1/f noise")          # generator names of the kit's models
SIGNED = re.compile(r"\.nsg13_[lh]v_[np]mos$")                 # devices whose transfers are measured
SIGNED_SHARE = 1e-4               # and only where they reach this share of the vtune noise


class BudgetError(ValueError):
    pass


def seconds(value):
    return f"{value * 1e9:.6g}n"


# PARAMETER FILE

SCALARS = ("vdd", "vdd_osc", "temp_c", "fref_hz", "osc_tc_per_k", "hold_v", "hold_tau_s",
           "lf_r1_ohm", "lf_c1_f", "lf_c2_f", "lf_r3_ohm", "lf_c3_f", "pfd_reset_s")


def checked(params):
    """The parameters that the budget uses, as floats and arrays; anything missing, of the
    wrong length or out of order fails."""
    out = {}
    for name in SCALARS:
        value = params.get(name)
        if isinstance(value, (list, tuple)) or value is None or not np.isfinite(value):
            raise BudgetError(f"parameter {name}: one number needed, got {value!r}")
        out[name] = float(value)

    def vector(name, least, rising=False):
        value = params.get(name)
        if not isinstance(value, (list, tuple, np.ndarray)) or len(value) < least:
            raise BudgetError(f"parameter {name}: at least {least} numbers needed")
        value = np.asarray(value, dtype=float)
        if not np.all(np.isfinite(value)) or (rising and np.any(np.diff(value) <= 0)):
            raise BudgetError(f"parameter {name}: values must be finite" + (" and rise" if rising else ""))
        return value

    out["window_v"] = vector("window_v", 2, rising=True)[:2]
    out["osc_vtune_v"] = vector("osc_vtune_v", 9, rising=True)
    table = [vector(f"osc_band_{band:02d}_hz", len(out["osc_vtune_v"]), rising=True) for band in range(BANDS)]
    if any(len(row) != len(out["osc_vtune_v"]) for row in table):
        raise BudgetError("oscillator table: every band needs one frequency at each osc_vtune_v")
    out["osc_table"] = np.array(table)
    out["cp_lead_s"] = vector("cp_lead_s", 5, rising=True)
    if out["cp_lead_s"][0] > -0.5e-9 or out["cp_lead_s"][-1] < 3e-9:
        raise BudgetError("cp_lead_s must cover -0.5 ns to 3 ns")
    out["cp_charge_vout_v"] = vector("cp_charge_vout_v", 3, rising=True)
    curves = [vector(f"cp_charge_c_{k}", len(out["cp_lead_s"])) for k in range(len(out["cp_charge_vout_v"]))]
    if any(len(curve) != len(out["cp_lead_s"]) for curve in curves):
        raise BudgetError("charge curve: one charge at each cp_lead_s")
    out["cp_charge"] = np.array(curves)
    if out["fref_hz"] <= 0 or min(out[n] for n in SCALARS if n.startswith("lf_")) <= 0:
        raise BudgetError("reference and filter values must be positive")
    try:
        moduli, delays = modelparams.divider_table(params)
    except ValueError as error:
        raise BudgetError(f"divider delay by modulus: {error}") from None
    out.update(div_modulus=moduli, div_modulus_delay_s=delays)
    return out


# OSCILLATOR TABLE

class Tuning:
    def __init__(self, values):
        self.voltages = values["osc_vtune_v"]
        self.window = values["window_v"]
        self.splines = [interpolate.CubicSpline(self.voltages, row) for row in values["osc_table"]]

    def frequency(self, band, vtune):
        return float(self.splines[band](vtune))

    def slope(self, band, vtune):
        """Local gain in Hz/V."""
        gain = float(self.splines[band](vtune, 1))
        if gain <= 0:
            raise BudgetError(f"band {band} does not rise with vtune at {vtune:.3f} V")
        return gain

    def voltage(self, band, frequency):
        """vtune at which the band gives the frequency, held inside the window."""
        low, high = self.window
        if frequency <= self.frequency(band, low):
            return float(low)
        if frequency >= self.frequency(band, high):
            return float(high)
        return optimize.brentq(lambda v: self.frequency(band, v) - frequency, low, high, xtol=1e-7)

    def nearest_band(self, frequency, hold):
        return int(np.argmin([abs(self.frequency(b, hold) - frequency) for b in range(BANDS)]))

    def band_step(self, band, hold):
        lower = self.frequency(band, hold) - self.frequency(max(band - 1, 0), hold)
        upper = self.frequency(min(band + 1, BANDS - 1), hold) - self.frequency(band, hold)
        return max(lower, upper)


# PUMP CHARGE CURVE

class Pump:
    def __init__(self, values):
        self.leads = values["cp_lead_s"]
        self.vouts = values["cp_charge_vout_v"]
        self.charge = values["cp_charge"]

    def curve(self, vout):
        """Charge a cycle at each lead, interpolated between the measured output voltages."""
        return np.array([np.interp(vout, self.vouts, column) for column in self.charge.T])

    def spline(self, vout):
        """Charge against lead: a cubic through the measured points, carried on along the end
        segments for up to EXTEND beyond them (one source on for longer)."""
        curve = self.curve(vout)
        inner = interpolate.CubicSpline(self.leads, curve)
        first, last = self.leads[0], self.leads[-1]
        low_slope = (curve[1] - curve[0]) / (self.leads[1] - self.leads[0])
        high_slope = (curve[-1] - curve[-2]) / (self.leads[-1] - self.leads[-2])

        def charge(lead):
            lead = np.asarray(lead, dtype=float)
            if np.any(lead < first - EXTEND) or np.any(lead > last + EXTEND):
                raise BudgetError("lead outside the charge curve by more than %.2g s" % EXTEND)
            inside = inner(np.clip(lead, first, last))
            return (inside + low_slope * np.minimum(lead - first, 0)
                    + high_slope * np.maximum(lead - last, 0))

        return charge

    def lock_lead(self, vout):
        """Lead at which a cycle's net charge is zero (where the curve rises through zero)."""
        charge = self.curve(vout)
        rising = np.flatnonzero((charge[:-1] < 0) & (charge[1:] >= 0))
        if len(rising) != 1:
            raise BudgetError(f"charge curve at {vout:.3f} V crosses zero {len(rising)} times")
        k = rising[0]
        spline = self.spline(vout)
        return optimize.brentq(spline, self.leads[k], self.leads[k + 1], xtol=1e-15)

    def gain(self, vout, lead):
        """Incremental gain in A (charge a cycle for each second of lead) at the lead, from the
        points within SLOPE_SPAN of it, or the three nearest where the curve is sparser."""
        span = max(SLOPE_SPAN, np.sort(np.abs(self.leads - lead))[2] * (1 + 1e-9))
        return measure.local_slope(self.leads, self.curve(vout), lead, span)


# LOOP

def channel_ratio(f_lo, fref):
    """The channel's frac word and the exact ratio that the MASH gives, with its extra LSB."""
    frac = mash.frac_word(f_lo / fref - NINT)
    return frac, mash.ratio(frac, NINT)


def loop_at(values, n_ratio, kvco_hz, gain):
    return loop.Loop(icp=gain, kvco=2 * pi * kvco_hz, n_ratio=n_ratio,
                     c1=values["lf_c1_f"], r1=values["lf_r1_ohm"], c2=values["lf_c2_f"],
                     r3=values["lf_r3_ohm"], c3=values["lf_c3_f"], f_ref=values["fref_hz"])


def lock_point(values, tuning, pump, f_lo):
    """Band, vtune, lead and loop of a channel locked at the corner's temperature, with the band
    that lies nearest at hold_v."""
    frac, n_ratio = channel_ratio(f_lo, values["fref_hz"])
    f_osc = 2 * n_ratio * values["fref_hz"]
    band = tuning.nearest_band(f_osc, values["hold_v"])
    vtune = tuning.voltage(band, f_osc)
    lead = pump.lock_lead(vtune)
    model = loop_at(values, n_ratio, tuning.slope(band, vtune), pump.gain(vtune, lead))
    return dict(frac=frac, n_ratio=n_ratio, f_lo=n_ratio * values["fref_hz"], band=band,
                vtune=vtune, lead=lead, loop=model)


def reachable_voltages(values, tuning, band, f_osc):
    """vtune over the band's residual and the temperature drift, inside the window."""
    hold = values["hold_v"]
    centre = tuning.frequency(band, hold)
    residual = BAND_RESIDUAL * tuning.band_step(band, hold)
    drift = [values["osc_tc_per_k"] * f_osc * (t - values["temp_c"]) for t in TEMPERATURES] + [0.0]

    # a warmer oscillator runs faster at one vtune, so the loop asks the table for less
    low = tuning.voltage(band, centre - residual - max(drift))
    high = tuning.voltage(band, centre + residual - min(drift))
    return np.linspace(low, high, PEAKING_POINTS)


def peaking(values, tuning, pump):
    """Worst peaking over every band that a channel locks in, over the vtune that the band's
    residual and the drift can reach, at the least and the largest ratio of its channels."""
    ratios = {}
    for f_lo in CHANNELS_HZ:
        point = lock_point(values, tuning, pump, f_lo)
        ratios.setdefault(point["band"], []).append(point["n_ratio"])

    worst = dict(peaking_db=-np.inf)
    for band, n_ratios in sorted(ratios.items()):
        f_osc = 2 * np.mean(n_ratios) * values["fref_hz"]
        for vtune in reachable_voltages(values, tuning, band, f_osc):
            gain = pump.gain(vtune, pump.lock_lead(vtune))
            kvco = tuning.slope(band, vtune)
            for n_ratio in (min(n_ratios), max(n_ratios)):
                result = loop.peaking_db(loop_at(values, n_ratio, kvco, gain))
                if result > worst["peaking_db"]:
                    worst = dict(peaking_db=result, peaking_band=band, peaking_vtune_v=vtune,
                                 peaking_kvco_mhz_v=kvco / 1e6, peaking_pump_gain_ua=gain * 1e6)
    return worst


# FRACTIONAL SPURS

def pfd_error(excursion, model, fref):
    """Lead about the static offset that the PFD sees: the divided edge's excursion through the
    loop's error transfer 1 / (1 + G)."""
    frequency = np.fft.rfftfreq(len(excursion), 1 / fref)
    transfer = np.concatenate(([0.0], 1 / (1 + model.open_loop(frequency[1:]))))
    return np.fft.irfft(np.fft.rfft(excursion) * transfer, len(excursion))


def static_lead(charge, error, leads):
    """Lead about which the charge of the cycles averages to zero."""
    low = leads[0] - EXTEND - error.min()
    high = leads[-1] + EXTEND - error.max()
    if low >= high:
        raise BudgetError("the lead's excursion is wider than the charge curve")
    return optimize.brentq(lambda x: charge(x + error).mean(), low, high, xtol=1e-15)


def lo_timing(excursion, departure, model, fref):
    """Timing of the LO's edges: the divided edge's excursion and the pump's departure from its
    linear gain (as lead) through the closed loop H."""
    frequency = np.fft.rfftfreq(len(excursion), 1 / fref)
    transfer = np.concatenate(([1.0], model.closed_loop(frequency[1:])))
    return np.fft.irfft(np.fft.rfft(excursion + departure) * transfer, len(excursion))


def worst_spur(timing, fref, f_lo):
    """Offset (Hz), level (dBc) and whether a tone stood out, of the worst tone at the LO."""
    frequency, amplitude = measure.tone_spectrum(timing, fref)
    offset, size, found = measure.worst_tone(frequency, amplitude, SPUR_LOW)
    return offset, measure.edge_spur_dbc(size, f_lo), found


def modulus_timing(values, p):
    """Each divided edge's delay about the mean, in seconds, from the modulus on the p pins at the
    edge. Edge k carries p[k], the modulus of the period that it starts."""
    delay = modelparams.modulus_delay(values, p)
    return delay - delay.mean()


def mash_edges(values, point, cycles):
    """The divided edges' excursion from the MASH and their delay by modulus, each in seconds
    about its mean, for cycles edges of one channel."""
    p = mash.sequence(point["frac"], SPUR_SKIP + cycles + 1, NINT)[SPUR_SKIP:]
    excursion = mash.cumulative_phase(p[:-1], point["n_ratio"])[1:] / point["f_lo"]
    return excursion - excursion.mean(), modulus_timing(values, p[1:])


def mash_through_pump(values, pump, point, cycles):
    """The divided edge's excursion and delay by modulus, the static lead, and the pump's departure
    from its linear gain as lead, for one channel's MASH through the charge curve at the lock
    point's output voltage."""
    excursion, delay = mash_edges(values, point, cycles)
    error = pfd_error(excursion + delay, point["loop"], values["fref_hz"])
    charge = pump.spline(point["vtune"])
    lead = static_lead(charge, error, pump.leads)
    slope = pump.gain(point["vtune"], lead)
    return excursion + delay, lead, (charge(lead + error) - slope * error) / slope


def channel_spur(values, tuning, pump, f_lo, cycles=SPUR_CYCLES):
    """Worst tone at the LO of one channel from the MASH through the measured charge curve."""
    point = lock_point(values, tuning, pump, f_lo)
    fref = values["fref_hz"]
    edges, lead, departure = mash_through_pump(values, pump, point, cycles)
    offset, dbc, found = worst_spur(lo_timing(edges, departure, point["loop"], fref), fref, point["f_lo"])
    _, delay = mash_edges(values, point, cycles)
    alone = lo_timing(delay, np.zeros(cycles), point["loop"], fref)
    modulus_offset, modulus_dbc, modulus_tone = worst_spur(alone, fref, point["f_lo"])
    return dict(channel_mhz=f_lo / 1e6, band=point["band"], vtune=point["vtune"], lead=lead,
                offset_hz=offset, dbc=dbc, tone=found, modulus_offset_hz=modulus_offset, modulus_dbc=modulus_dbc,
                modulus_tone=modulus_tone)


def folded_noise(values, pump, point, cycles=FOLDED_CYCLES):
    """One-sided phase noise at the LO (rad^2/Hz on NOISE_GRID) of the MASH's noise and the delay
    by modulus that the curved charge curve folds down, tones included, through H."""
    fref = values["fref_hz"]
    _, _, departure = mash_through_pump(values, pump, point, cycles)
    timing = lo_timing(np.zeros(cycles), departure, point["loop"], fref)
    frequency, density = signal.welch(2 * pi * point["f_lo"] * timing, fs=fref, nperseg=cycles // 4)
    density = np.maximum(density[1:], 1e-300)
    return np.exp(np.interp(np.log(NOISE_GRID), np.log(frequency[1:]), np.log(density)))


def modulus_noise(values, point, cycles=FOLDED_CYCLES):
    """One-sided phase noise at the LO (rad^2/Hz on NOISE_GRID) of the divided edge's delay by
    modulus through H, and its rms jitter in JITTER_BAND (s). The delay is mostly tones, which the
    grid is too coarse to integrate, so the jitter is summed over the spectrum's own bins and each
    grid point shows the mean density of the bins in its cell."""
    fref = values["fref_hz"]
    _, delay = mash_edges(values, point, cycles)
    timing = lo_timing(delay, np.zeros(cycles), point["loop"], fref)
    frequency, density = signal.welch(2 * pi * point["f_lo"] * timing, fs=fref, nperseg=cycles // 4)
    band = (frequency >= JITTER_BAND[0]) & (frequency <= JITTER_BAND[1])
    rms = np.sqrt(np.sum(density[band]) * (frequency[1] - frequency[0])) / (2 * pi * point["f_lo"])
    return cell_means(frequency[1:], density[1:]), float(rms)


def cell_means(frequency, density):
    """A density on NOISE_GRID that keeps its integral: the mean over the bins in each grid point's
    cell (bounded at the geometric midpoints), interpolated in log where a cell holds no bin."""
    edges = np.sqrt(NOISE_GRID[1:] * NOISE_GRID[:-1])
    edges = np.concatenate(([NOISE_GRID[0] ** 2 / edges[0]], edges, [NOISE_GRID[-1] ** 2 / edges[-1]]))
    cell = np.searchsorted(edges, frequency) - 1
    inside = (cell >= 0) & (cell < len(NOISE_GRID))
    counts = np.bincount(cell[inside], minlength=len(NOISE_GRID))
    sums = np.bincount(cell[inside], density[inside], minlength=len(NOISE_GRID))
    means = np.exp(np.interp(np.log(NOISE_GRID), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    filled = counts > 0
    means[filled] = sums[filled] / counts[filled]
    return np.maximum(means, 1e-300)


def spurs(values, tuning, pump, folder):
    rows = [channel_spur(values, tuning, pump, f_lo) for f_lo in CHANNELS_HZ]
    lines = ["# channel_mhz band vtune_v lead_ns offset_mhz dbc tone modulus_offset_mhz modulus_dbc modulus_tone "
             "(estimate)"]
    lines += [f"{r['channel_mhz']:.1f} {r['band']} {r['vtune']:.4f} {r['lead'] * 1e9:.4f} "
              f"{r['offset_hz'] / 1e6:.4f} {r['dbc']:.2f} {int(r['tone'])} "
              f"{r['modulus_offset_hz'] / 1e6:.4f} {r['modulus_dbc']:.2f} {int(r['modulus_tone'])}" for r in rows]
    (Path(folder) / "budget_spurs.txt").write_text("\n".join(lines) + "\n")
    worst = max(rows, key=lambda r: r["dbc"])
    delay_worst = max(rows, key=lambda r: r["modulus_dbc"])
    return dict(frac_spur_dbc=worst["dbc"], frac_spur_channel_mhz=worst["channel_mhz"],
                frac_spur_offset_mhz=worst["offset_hz"] / 1e6, frac_spur_is_tone=float(worst["tone"]),
                frac_spur_static_lead_ns=worst["lead"] * 1e9,
                modulus_spur_dbc=delay_worst["modulus_dbc"], modulus_spur_channel_mhz=delay_worst["channel_mhz"],
                modulus_spur_offset_mhz=delay_worst["modulus_offset_hz"] / 1e6,
                modulus_spur_is_tone=float(delay_worst["modulus_tone"]))


# OSCILLATOR NOISE

def band_bits(band):
    return {f"b{k}": (band >> k) & 1 for k in range(5)}


def oscillator_noise(corner, folder, band, vtune, f_target):
    """Impulse sensitivity (rad/C, rms over the cycle) from charge kicks across the running tank,
    and the noise current density across the tank at its bias point."""
    space = KICK_CYCLES / f_target
    params = dict(band_bits(band), vt=f"{vtune:.6g}", tsettle=seconds(TSETTLE), tspace=seconds(space),
                  kicks=KICKS, ikick=KICK_CURRENT, wkick=seconds(KICK_WIDTH), edge=seconds(KICK_EDGE),
                  maxstep="4p")
    spice.run(spice.bench_deck(ISF_DECK, corner, params, OSC_CELLS), folder, "isf", timeout=1800)
    t, (swing,) = measure.read_wrdata(Path(folder) / "isf.txt", 1)
    early, late = [np.ptp(swing[(t >= a) & (t < a + 1e-9)]) for a in (TSETTLE - 2e-9, TSETTLE - 1e-9)]
    if abs(late - early) > SETTLED * late:
        raise BudgetError(f"isf: the swing still moves before the kicks ({early:.3f} and {late:.3f} V)")
    crossings = measure.rising_edges(t, swing, 0.0)
    kicks = TSETTLE + KICK_EDGE + KICK_WIDTH / 2 + space * np.arange(KICKS)
    phases, shifts = measure.kick_shifts(crossings, kicks, 0.65e-9, 0.55e-9, space - 0.05e-9)
    period = measure.period(measure.inside(crossings, kicks[0] - 1e-9, kicks[0]), least=3)
    charge = KICK_CURRENT * (KICK_WIDTH + KICK_EDGE)
    sensitivity, mean = measure.periodic_rms(phases, -2 * pi * shifts / period / charge)

    f_osc = 1 / period
    params = dict(band_bits(band), vt=f"{vtune:.6g}", fstart=f"{0.95 * f_osc:.6g}", fstop=f"{1.05 * f_osc:.6g}")
    spice.run(spice.bench_deck(OSC_NOISE_DECK, corner, params, OSC_CELLS), folder, "noise_osc", timeout=600)
    names, data = read_raw(Path(folder) / "noise_osc.raw")
    current = column(names, data, "inoise_spectrum")
    density = float(np.interp(f_osc, column(names, data, "frequency"), current ** 2))
    return dict(isf_rms=sensitivity, isf_mean=mean, f_osc=f_osc, tank_noise=density)


def oscillator_phase_noise(frequency, osc):
    """One-sided phase noise at the oscillator, rad^2/Hz (white noise, no upconverted flicker)."""
    return osc["isf_rms"] ** 2 * osc["tank_noise"] / (2 * pi * frequency) ** 2


# VTUNE NOISE OF PUMP, BIAS AND FILTER

def read_raw(path):
    """Vectors of an ASCII raw file of real data."""
    try:
        lines = Path(path).read_text().splitlines()
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        values = [float(l.split()[-1]) for l in lines[lines.index("Values:") + 1:] if l.strip()]
        data = np.array(values).reshape(points, count)
    except (OSError, StopIteration, ValueError, IndexError) as exc:
        raise BudgetError(f"{path}: unreadable raw file ({exc})") from None
    return names, data


def column(names, data, name):
    if name not in names:
        raise BudgetError(f"raw file has no vector {name}")
    return data[:, names.index(name)]


def device_noise(names, data):
    """Output noise power density of each device in a noise raw file, as its block, its total and
    its flicker part. A device's generators are its name with a suffix, and only its flicker
    generators are kept, as the flicker part. The totals must add up to the output noise."""
    contributions = [k for k, name in enumerate(names) if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = {names[k] for k in contributions}

    def owner(name):
        cuts = [k for k, letter in enumerate(name) if letter == "_" and k > len("onoise_")]
        return next((name[:k] for k in cuts if name[:k] in present), None)

    devices = {}
    for k in contributions:
        if owner(names[k]) is None:
            path = names[k][len("onoise_"):].split(".")
            block = path[1] if len(path) > 2 else ""
            devices[names[k][len("onoise_"):]] = dict(group=BLOCKS.get(block, "drivers"), total=data[:, k] ** 2,
                                                      flicker=np.zeros(len(data)))
    for k in contributions:
        parent = owner(names[k])
        if parent is not None and names[k].endswith(FLICKER):
            devices[parent[len("onoise_"):]]["flicker"] += data[:, k] ** 2

    total = column(names, data, "onoise_spectrum") ** 2
    if np.max(np.abs(sum(d["total"] for d in devices.values()) - total) / total) > 0.02:
        raise BudgetError("noise contributions do not add up to the output noise")
    if any(np.any(d["flicker"] > d["total"] * (1 + 1e-6)) for d in devices.values()):
        raise BudgetError("a device's flicker noise exceeds its total")
    return devices


def noise_groups(names, data):
    """Output noise power density by block."""
    groups = {name: np.zeros(len(data)) for name in GROUPS}
    for device in device_noise(names, data).values():
        groups[device["group"]] += device["total"]
    return groups


def read_transfers(log):
    """Change of the pump's output current (A) when each device's multiplier is raised, from the
    noise deck's log. The operating point must come back once the loop has restored them."""
    lines = [l.strip() for l in log.splitlines() if l.strip()]
    currents = []
    for k, line in enumerate(lines):
        if line.startswith("transfer "):
            found = re.fullmatch(r"out\s*=\s*([-+0-9.eE]+)", lines[k + 1]) if k + 1 < len(lines) else None
            if not found:
                raise BudgetError(f"noise deck: no output current after '{line}'")
            currents.append((line.split(None, 1)[1], float(found.group(1))))
    if len(currents) < 2 or currents[0][0] != "none" or currents[-1][0] != "none":
        raise BudgetError("noise deck: the transfer loop did not run to its end")
    base, last = currents[0][1], currents[-1][1]
    if abs(last - base) > 1e-6 * max(abs(base), 1e-9):
        raise BudgetError(f"noise deck: the output current moved from {base:.6g} to {last:.6g} A over the loop")
    changes = {name: current - base for name, current in currents[1:-1]}
    if len(changes) != len(currents) - 2:
        raise BudgetError("noise deck: a device's transfer was printed twice")
    return changes


def state_duties(values, lead):
    """Fraction of the reference cycle in each state of the PFD in lock."""
    fref = values["fref_hz"]
    duties = dict(lead=lead * fref, reset=values["pfd_reset_s"] * fref)
    duties["rest"] = 1 - duties["lead"] - duties["reset"]
    if min(duties.values()) <= 0:
        raise BudgetError(f"state duties {duties} must all be positive")
    return duties


def cycle_noise(duties, states):
    """Flicker and white density on vtune of one device over the cycle. states gives each state's
    total, flicker part and transfer sign (None where no transfer was measured). Flicker is slow
    beside the cycle, so its amplitudes add with their signs, each weighted by its state's duty.
    White noise changes from state to state and adds as power weighted by the duty. A device
    without signs adds its flicker as power too, which is never less than the signed sum."""
    if set(states) != set(duties):
        raise BudgetError("a device's noise misses a state of the cycle")
    white = sum(duties[s] * (total - flicker) for s, (total, flicker, _) in states.items())
    if any(sign is None for _, _, sign in states.values()):
        return sum(duties[s] * flicker for s, (_, flicker, _) in states.items()), white
    amplitude = sum(duties[s] * sign * np.sqrt(flicker) for s, (_, flicker, sign) in states.items())
    return amplitude ** 2, white


def on_grid(frequency, density):
    return np.exp(np.interp(np.log(NOISE_GRID), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def write_devices(path, devices, duties):
    """The vtune noise of each device at 100 kHz, largest first: its response in each state, its
    duty-weighted power, its flicker and white parts, and its white part if that too were slow
    beside the cycle (signed like flicker)."""
    k = int(np.argmin(np.abs(NOISE_GRID - 100e3)))
    rows = sorted(devices.items(), key=lambda item: -(item[1]["flicker"][k] + item[1]["white"][k]))
    lines = ["# device group " + " ".join(f"{s}_na" for s in STATES) + " power flicker white slow_white "
             f"(estimate, V^2/Hz on vtune at {NOISE_GRID[k]:.4g} Hz; response in nA to a 1% rise of the "
             "device's current; duties " + " ".join(f"{s} {d:.4f}" for s, d in duties.items()) + ")"]
    for name, device in rows:
        response = " ".join("-" if device["response"] is None else f"{device['response'][s] * 1e9:.4g}"
                            for s in STATES)
        lines.append(f"{name} {device['group']} {response} {device['power'][k]:.4g} "
                     f"{device['flicker'][k]:.4g} {device['white'][k]:.4g} {device['slow_white'][k]:.4g}")
    Path(path).write_text("\n".join(lines) + "\n")


def pump_devices(values, corner, folder, vtune, lead):
    """Open-loop noise density on vtune (V^2/Hz) of each device on NOISE_GRID over the cycle's
    states in lock, from the noise deck held in each state, and the duties. A first run in the lead
    state lists the pump's and the bias' MOS devices, and each later run measures their transfers."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    duties = state_duties(values, lead)

    def run(state, devices):
        (folder / "devices.inc").write_text(".control\nset devices = ( " + " ".join(devices) + " )\n.endc\n")
        up, dn = STATES[state]
        params = dict(vout=f"{vtune:.6g}", up_on=up, dn_on=dn,
                      cvar=f"{max(values['lf_c3_f'] - WIRE_VTUNE, 1e-15):.4g}",
                      fstart=f"{NOISE_GRID[0]:.6g}", fstop=f"{NOISE_GRID[-1]:.6g}")
        log = spice.run(spice.bench_deck(PUMP_NOISE_DECK, corner, params, PUMP_CELLS), folder,
                        f"noise_cp_{state}", timeout=600)
        names, data = read_raw(folder / "noise_cp.raw")
        frequency = column(names, data, "frequency")
        noise = {name: dict(d, total=on_grid(frequency, d["total"]), flicker=on_grid(frequency, d["flicker"]))
                 for name, d in device_noise(names, data).items()}
        return noise, read_transfers(log)

    # an operating point a device costs about 0.2 CPU s, so only the devices that count get one
    first, _ = run("lead", [])
    output = sum(d["total"] for d in first.values())
    signed = sorted(name for name, d in first.items() if d["group"] in ("pump", "bias") and SIGNED.search(name)
                    and np.any(d["total"] >= SIGNED_SHARE * output))
    if not signed:
        raise BudgetError("noise deck: no MOS device of the pump or the bias reaches vtune")
    noise, transfers = {}, {}
    for state in STATES:
        noise[state], transfers[state] = run(state, signed)
        if set(noise[state]) != set(first) or set(transfers[state]) != set(signed):
            raise BudgetError(f"noise deck: the devices or their transfers differ in state {state}")

    devices = {}
    for name in first:
        response = {s: transfers[s][name] for s in STATES} if name in signed else None
        states = {s: (noise[s][name]["total"], noise[s][name]["flicker"],
                      None if response is None else (1.0 if response[s] >= 0 else -1.0)) for s in STATES}
        flicker, white = cycle_noise(duties, states)
        power = sum(duties[s] * noise[s][name]["total"] for s in STATES)
        slow, _ = cycle_noise(duties, {s: (total - part, total - part, sign)
                                       for s, (total, part, sign) in states.items()})
        devices[name] = dict(group=first[name]["group"], response=response, states=states, flicker=flicker,
                             white=white, power=power, slow_white=slow)
    write_devices(folder / "budget_vtune_devices.txt", devices, duties)
    return devices, duties


def vtune_noise(values, corner, folder, vtune, lead):
    """Open-loop noise density on vtune (V^2/Hz) by block on NOISE_GRID."""
    devices, _ = pump_devices(values, corner, folder, vtune, lead)
    result = {group: np.zeros(len(NOISE_GRID)) for group in GROUPS}
    for device in devices.values():
        result[device["group"]] += device["flicker"] + device["white"]
    return result


def divider_jitter(corner, folder):
    """Rms timing noise that one CMOS stage adds to an edge: its white noise current at the
    switching point, integrated over the 20 to 80% rise, over the current that charges its load."""
    spice.run(spice.bench_deck(DIV_NOISE_DECK, corner), folder, "noise_div", timeout=600)
    data = np.loadtxt(Path(folder) / "noise_div.txt", ndmin=2)
    if data.shape[1] != 2 or len(data) < 20:
        raise BudgetError("noise_div.txt: no noise spectrum")
    white = (data[:, 0] >= 1e9) & (data[:, 0] <= 10e9)
    if np.count_nonzero(white) < 3:
        raise BudgetError("noise_div.txt: the spectrum misses 1 to 10 GHz")
    density = float(np.mean(data[white, 1] ** 2))

    t, (wave, supply) = measure.read_wrdata(Path(folder) / "noise_div_tran.txt", 2)
    vdd = spice.corner_vdd(corner)
    low, high = measure.rising_edges(t, wave, 0.2 * vdd), measure.rising_edges(t, wave, 0.8 * vdd)
    if len(low) < 1 or len(high) < 1 or high[0] <= low[0]:
        raise BudgetError("noise_div: the stage did not switch")
    during = (t >= low[0]) & (t <= high[0])
    current = float(np.max(-supply[during]))
    if current <= 0:
        raise BudgetError("noise_div: no charging current on the rising edge")
    return float(np.sqrt(density * (high[0] - low[0]) / 2) / current)


# JITTER

def mash_phase_noise(frequency, fref):
    """One-sided phase noise at the LO of a third-order MASH's divided edge, rad^2/Hz."""
    return (2 * pi) ** 2 / (12 * fref) * 2 * (2 * np.sin(pi * frequency / fref)) ** 4


def channel_noise(values, point, kvco, osc, vtune_densities, stage_jitter, folded, modulus):
    """Phase noise at the LO by source (rad^2/Hz on NOISE_GRID), each through its own transfer.
    folded and modulus come as they were computed through the loop, modulus with its jitter."""
    f = NOISE_GRID
    gain = point["loop"].open_loop(f)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    to_phase = (2 * pi * kvco) ** 2 / (2 * pi * f) ** 2 / 4 * high_pass
    fref = values["fref_hz"]
    out = {"oscillator": oscillator_phase_noise(f, osc) / 4 * high_pass}
    for group, density in vtune_densities.items():
        out[group] = density * to_phase
    edge_noise = 2 * DIVIDER_STAGES * stage_jitter ** 2 / fref
    out["divider"] = (2 * pi * point["f_lo"]) ** 2 * edge_noise * low_pass
    out["modulus"] = modulus[0]
    out["mash"] = mash_phase_noise(f, fref) * low_pass
    out["folded"] = folded
    return out


def jitter(values, corner, folder, tuning, pump):
    middle = lock_point(values, tuning, pump, CHANNELS_HZ[len(CHANNELS_HZ) // 2])
    osc = oscillator_noise(corner, folder, middle["band"], middle["vtune"], 2 * middle["f_lo"])
    densities = vtune_noise(values, corner, folder, middle["vtune"], middle["lead"])
    stage = divider_jitter(corner, folder)

    # the worst channel without the delay by modulus too, to show what that source adds
    worst, without = None, None
    for f_lo in CHANNELS_HZ:
        point = lock_point(values, tuning, pump, f_lo)
        kvco = tuning.slope(point["band"], point["vtune"])
        delay = modulus_noise(values, point)
        noise = channel_noise(values, point, kvco, osc, densities, stage, folded_noise(values, pump, point), delay)
        parts = {name: measure.rms_jitter(NOISE_GRID, density, point["f_lo"], *JITTER_BAND)
                 for name, density in noise.items() if name != "modulus"}
        parts["modulus"] = delay[1]
        rest = measure.rms_jitter(NOISE_GRID, sum(d for name, d in noise.items() if name != "modulus"),
                                  point["f_lo"], *JITTER_BAND)
        total = np.hypot(rest, parts["modulus"])
        if worst is None or total > worst[0]:
            worst = (total, f_lo, parts, noise)
        if without is None or rest > without[0]:
            without = (rest, f_lo)

    total, f_lo, parts, noise = worst
    free = oscillator_phase_noise(np.array([1e6]), osc)[0] / 4
    lines = ["# offset_hz " + " ".join(SOURCES) + " (estimate, one-sided rad^2/Hz at the LO, "
             f"channel {f_lo / 1e6:g} MHz)"]
    lines += [f"{f:.6g} " + " ".join(f"{noise[name][k]:.6g}" for name in SOURCES)
              for k, f in enumerate(NOISE_GRID)]
    (Path(folder) / "budget_noise.txt").write_text("\n".join(lines) + "\n")
    out = dict(jitter_rms_ps=total * 1e12, jitter_channel_mhz=f_lo / 1e6,
               jitter_without_modulus_ps=without[0] * 1e12, jitter_without_modulus_channel_mhz=without[1] / 1e6,
               osc_isf_rms=osc["isf_rms"], osc_tank_noise_a2hz=osc["tank_noise"],
               osc_free_pn_1mhz_dbc=10 * np.log10(free / 2), divider_stage_jitter_fs=stage * 1e15)
    out.update({f"jitter_{name}_ps": parts[name] * 1e12 for name in SOURCES})
    return out


# ENTRY POINT

def estimate(params, corner, folder, seed=None, parts=("peaking", "jitter", "spurs")):
    """Estimates of closed-loop peaking, integrated jitter and the worst fractional spur at the
    corner. seed is accepted for the mismatch samples; the decks add no randomness of their own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    unknown = set(parts) - {"peaking", "jitter", "spurs"}
    if unknown:
        raise BudgetError("unknown parts: " + ", ".join(sorted(unknown)))
    values = checked(params)
    tuning = Tuning(values)
    pump = Pump(values)
    out = {}
    for name, part in (("peaking", lambda: peaking(values, tuning, pump)),
                       ("spurs", lambda: spurs(values, tuning, pump, folder)),
                       ("jitter", lambda: jitter(values, corner, folder, tuning, pump))):
        if name in parts:
            start = cpu_seconds()
            out.update(part())
            out[f"budget_{name}_cpu_s"] = cpu_seconds() - start
    return out


def cpu_seconds():
    """CPU of this process and of the ngspice runs it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise and spur budget from a model parameter file")
    parser.add_argument("params")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/budget/run")
    parser.add_argument("--parts", default="peaking,jitter,spurs")
    args = parser.parse_args(argv)
    try:
        figures = estimate(modelparams.read(args.params), args.corner, args.out, parts=args.parts.split(","))
    except (BudgetError, ValueError, spice.SpiceError, measure.MeasureError) as exc:
        print(f"budget failed: {exc}", file=sys.stderr)
        return 1
    print(f"# estimates at {args.corner} (linear loop, .noise and impulse sensitivity), not measurements")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
