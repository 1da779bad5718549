import argparse
import json
import os
import sys
from dataclasses import dataclass, field
from math import pi
from pathlib import Path

import numpy as np

from tq import budget
from tq import loop as loopmodel
from tq import mash, measure, modelparams, spice
from tq.loopdeck import EDGE, F_REF, T_REF, Filter, channel, check_modulus_moved, compile_mash, cpu_seconds, \
    locked_state, mash_model, mean_between, propagate, pump_current, pwl_clock, read_waves, run_deck, time_points, \
    tq_lf_sizes

LO_MHZ = 2440.0                  # a fractional channel inside the band
STEP = 0.3e-9
WINDOW_MARGIN = 0.35             # tuning window: 0.35 V to vdd - 0.35 V
MASH_START = 4096                # MASH preset: its state this many edges after reset
HISTORY = 64                     # MASH edges before the preset that stand for the locked past
PRE_STOP = 65e-9                 # pump off: enough divided edges to align the modulus
T_START = 20e-9                  # the oscillator and dividers run steadily from here on
SETTLE_CYCLES = 1                # pump running before the hold window opens
PRESET_RUNS = 1                  # pre-runs with the pump on, each correcting the preset's charge
HOLD_CYCLES = 8                  # error within HOLD_BAND over these cycles before the step
HOLD_BAND = 10e-12
RETRIED = ("loop", "loop_osc")     # decks with the oscillator, which take reltol and the run's step
SETTLE_BAND = 20e-12
LONGEST_AFTER_STEP = 1.3e-6      # the main run's length after the step, at most: the model at tt settles in 0.93 to 1.06 us
SLOWER_THAN_MODEL = 1.5          # the run lasts this many times the model's settling, plus the hold count
MODEL_HORIZON = 4e-6
LEAD_CYCLES = (3, 8)             # the pre-run's periodic edges between which the lead and level are read
# The trapezoidal rule runs the oscillator slow by about (w h)^2 / 12: band 19 at tt reads 0.76% below the
# model's table (taken at 4 ps) at 10 ps and 0.12% at 5 ps, but 5 ps takes bench loop past its CPU budget.
MAXSTEP = 10e-12
NOMINAL_GAIN = 150e6             # Hz/V, for a lock voltage where no gain is measured
BAND16 = 4.83e9                  # band 16 at vdd/2 and the band step at typical, for a first guess
BAND_STEP = 20e6
NEAREST = 6e6                    # a band this close to the target at vdd/2 is the nearest: bench osc reads
                                 # no band step under 15 MHz at tt, slow or fast, so no neighbour is closer
LOCAL_CHORD = 0.035              # V below the lock voltage for the oscillator's gain: about what the step sweeps
CHORD_REACH = 0.025              # V from the chord's upper end to the lock voltage, at most, on band 31 or 0
CHORD_TRIES = 3
REF_DELAY = 109e-12              # bench source to ref at the PFD (200 ohm and sg13g2_buf_2)
TABLES = spice.ROOT / "model/params"

VARACTOR_LOAD = 0.63e-12         # the oscillator's small-signal load on vtune at typical
WIRE_PUMP = 25e-15               # wire on the pump's output, in tq_analog and tq_lf
WIRE_TUNE = 20e-15


@dataclass
class Run:
    corner: str
    folder: Path
    behavioural: tuple = ()
    lo_mhz: float = LO_MHZ
    maxstep: float = MAXSTEP
    mmd: tuple = ("", ())
    cpu: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    retries: list = field(default_factory=list)

    def deck(self, name, params, includes=None, tag=None):
        if name in RETRIED:
            params = dict(params, maxstep=f"{self.maxstep:.3e}")
            if self.retries:
                params["reltol"] = "1e-3"
        key = tag or name
        try:
            log, cpu = run_deck(name, self.corner, self.folder, params, includes, self.behavioural, self.mmd,
                                tag=tag, timeout=4 * 3600)
        except spice.SpiceError as exc:
            # At fast the oscillator's start-up can stop the time step at reltol 3e-3 (on vtune or an
            # npn13G2). Such a deck runs again at 1e-3, as do the oscillator decks after it, and the
            # retry is counted.
            if name not in RETRIED or self.retries or "timestep too small" not in str(exc).lower():
                raise
            self.retries.append(key)
            self.cpu[key + "_failed"] = cpu_seconds((self.folder / f"{key}.log").read_text())
            key = key + "_r"
            log, cpu = run_deck(name, self.corner, self.folder, dict(params, reltol="1e-3"), includes,
                                self.behavioural, self.mmd, tag=key, timeout=4 * 3600)
        self.cpu[key] = cpu
        self.points[key] = time_points(log)
        print(f"{key}: {cpu:.1f} CPU s", file=sys.stderr, flush=True)
        return log

    def print_costs(self):
        for key in self.cpu:
            print(f"cpu_{key}_s = {self.cpu[key]:.1f}")
            if key in self.points:
                print(f"points_{key} = {self.points[key]}")
        print(f"retries = {len(self.retries)}")
        print(f"cpu_total_s = {sum(self.cpu.values()):.1f}")


# OSCILLATOR

def frequency(run, band, vtune):
    """Frequency of the loaded oscillator and the current it draws from vtune."""
    log = run.deck("loop_osc", dict(band=band, vtune0=f"{vtune:.5f}"), tag=f"osc_{band}_{vtune:.4f}")
    return tuple(spice.require(spice.figures(log), "f_vco", "i_vco"))


def tune(run, f_target, vdd, chord=True):
    """Band nearest the target at vdd/2, as the band search keeps it, then the lock voltage, the
    oscillator's gain just below it and the current it draws from vtune there. Without the chord
    the lock voltage comes from a nominal gain. A target beyond every band at vdd/2 takes band 31
    or band 0, as the search does, and only a lock voltage outside the tuning window fails."""
    mid = vdd / 2
    step = BAND_STEP
    band = int(np.clip(16 + round((f_target - BAND16) / step), 0, 31))
    measured = {}
    beyond = False
    while True:
        if band not in measured:
            measured[band] = frequency(run, band, mid)
        if abs(measured[band][0] - f_target) < NEAREST:
            break
        below = measured[band][0] <= f_target
        neighbour = band + 1 if below else band - 1
        if not 0 <= neighbour <= 31:
            beyond = True
            break
        if neighbour in measured and (measured[neighbour][0] <= f_target) != below:
            band = min((band, neighbour), key=lambda b: abs(measured[b][0] - f_target))
            break
        # the step between the two bands farthest apart gives the next guess
        low, high = min(measured), max(measured)
        if high > low:
            step = (measured[high][0] - measured[low][0]) / (high - low)
        guess = int(np.clip(band + round((f_target - measured[band][0]) / step), 0, 31))
        band = guess if guess not in measured else neighbour

    points = {mid: measured[band]}
    if not chord:
        v_lock = mid + (f_target - measured[band][0]) / NOMINAL_GAIN
        in_window(v_lock, band, f_target, vdd)
        return band, v_lock, None, measured[band][1]

    # The tuning curve bends within tens of millivolts, so the gain is the chord over the
    # LOCAL_CHORD below the lock voltage. The cycle mean of vtune falls by up to 38 mV after the
    # step in the model at tt, where band 19 tunes at 170 to 176 MHz/V against 188 MHz/V over
    # 50 mV. The nominal gain places the chord: with the band at most about 12 MHz from the
    # target at vdd/2 and a gain of 120 to 210 MHz/V it lands within about 25 mV. The lock
    # voltage then comes from the chord. A point within 10 mV of an end is taken as it stands.
    # On band 31 or 0 the target can lie farther off, so there the chord moves to the lock
    # voltage until it lands within CHORD_REACH of its upper end.
    v_guess = mid + (f_target - points[mid][0]) / NOMINAL_GAIN
    for _ in range(CHORD_TRIES if beyond else 1):
        ends = []
        for v in (v_guess - LOCAL_CHORD, v_guess):
            near = min(points, key=lambda u: abs(u - v))
            if abs(near - v) > 0.01:
                near = v
                points[v] = frequency(run, band, v)
            ends.append(near)
        (f_a, i_a), (f_b, i_b) = points[ends[0]], points[ends[1]]
        gain = (f_b - f_a) / (ends[1] - ends[0])
        if gain <= 0:
            raise measure.MeasureError(f"oscillator gain {gain / 1e6:.1f} MHz/V is not positive")
        v_lock = ends[1] + (f_target - f_b) / gain
        if abs(v_lock - ends[1]) <= CHORD_REACH or not 0 < v_lock < vdd:
            break
        v_guess = v_lock
    in_window(v_lock, band, f_target, vdd)
    leak = i_b + (i_b - i_a) * (v_lock - ends[1]) / (ends[1] - ends[0])
    return band, v_lock, gain, leak


def in_window(v_lock, band, f_target, vdd):
    if not WINDOW_MARGIN <= v_lock <= vdd - WINDOW_MARGIN:
        raise measure.MeasureError(f"{f_target / 1e6:.1f} MHz locks band {band} at {v_lock:.3f} V, outside the "
                                   f"tuning window {WINDOW_MARGIN:.2f} to {vdd - WINDOW_MARGIN:.2f} V")


# OPERATING POINT FROM THE CORNER'S TABLE

def committed_table(corner, folder=TABLES):
    """The corner's committed model table, which must carry the digest of this tree's sources."""
    path = Path(folder) / f"{corner}.txt"
    if not path.is_file():
        raise measure.MeasureError(f"no model table for corner {corner} ({path})")
    found, tree = modelparams.table_digest(path), modelparams.digest()
    if found != tree:
        raise measure.MeasureError(f"{path.name} has sources digest {found}, the tree's is {tree}; "
                                   "run make model-params")
    return modelparams.read(path)


def table_point(values, lo_mhz):
    """Band, tuning voltage and gain that a table selects for the channel, through the budget's
    lock point (the band nearest the channel at hold_v), and the voltage that half a band step
    takes there."""
    values = budget.checked(values)
    tuning = budget.Tuning(values)
    point = budget.lock_point(values, tuning, budget.Pump(values), lo_mhz * 1e6)
    band, vtune = point["band"], point["vtune"]
    kvco = tuning.slope(band, vtune)
    return dict(band=band, vtune=vtune, kvco=kvco, f_vco=2 * point["f_lo"],
                reach=tuning.band_step(band, values["hold_v"]) / 2 / kvco)


def deck_point(run, band, vtune):
    """The oscillator deck at a band and voltage: its frequency, its gain over the LOCAL_CHORD
    below and the current it draws from vtune."""
    f_top, leak = frequency(run, band, vtune)
    f_low, _ = frequency(run, band, vtune - LOCAL_CHORD)
    gain = (f_top - f_low) / LOCAL_CHORD
    if gain <= 0:
        raise measure.MeasureError(f"oscillator gain {gain / 1e6:.1f} MHz/V is not positive")
    return f_top, gain, leak


def point_figures(table, locked, lo_table, lo_run):
    return dict(lo_table_mhz=lo_table, lo_run_mhz=lo_run, band_table=table["band"], band_run=locked.params["band"],
                vtune_table=table["vtune"], vtune_run=locked.v_lock,
                kvco_table_mhz_per_v=table["kvco"] / 1e6, kvco_run_mhz_per_v=locked.kvco / 1e6,
                deck_gap_pct=100 * (locked.f_deck / table["f_vco"] - 1))


def check_point(figures, reach):
    """The run must hold the band that the table selects and lock within the tuning of half a band
    step (reach, in volts) of the table's voltage."""
    if figures["band_run"] != figures["band_table"]:
        raise measure.MeasureError(f"bench loop runs band {figures['band_run']}, the table selects band "
                                   f"{figures['band_table']} for {figures['lo_table_mhz']:.1f} MHz")
    if abs(figures["vtune_run"] - figures["vtune_table"]) > reach:
        raise measure.MeasureError(f"bench loop locks at {figures['vtune_run']:.3f} V, the table at "
                                   f"{figures['vtune_table']:.3f} V, more than half a band step ({reach * 1e3:.0f} mV) "
                                   "apart")


# PUMP

def pump(run, lead, history, t_i, v_lock, cycles=26, step_at=14, step=True):
    """Charge a cycle into tq_lf behind the PFD and pump, with the MASH's lead modulation about
    a mean lead. Returns a quadratic fit of the charge against the lead from the first run and,
    with step, the gain and output capacitance that a reference step in a second run shows."""
    ref = 3e-9 + T_REF * np.arange(cycles + 1)
    div = ref + lead + history[:cycles + 1] * t_i
    results = {}
    for name, shift in (("still", 0.0), ("step", STEP))[:2 if step else 1]:
        moved = np.where(np.arange(cycles + 1) >= step_at, ref + shift, ref)
        clocks = (f"Vref ref_s 0 {pwl_clock(moved - REF_DELAY)}\n"
                  f"Vdiv div_s 0 {pwl_clock(div - REF_DELAY)}\n")
        run.deck("loop_charge", dict(vtune0=f"{v_lock:.5f}", vc2=f"{v_lock:.5f}", tstop=f"{ref[-1] + 3e-9:.5e}",
                                     maxstep="25p"), {"clocks.inc": clocks}, tag=f"charge_{name}")
        waves = read_waves((run.folder / "charge.dat").rename(run.folder / f"charge_{name}.dat"))
        t = waves["time"]
        r = measure.rising_edges(t, waves["v(ref)"], spice.corner_vdd(run.corner) / 2)
        d = measure.rising_edges(t, waves["v(div)"], spice.corner_vdd(run.corner) / 2)
        if len(r) != cycles + 1 or len(d) != cycles + 1:
            raise measure.MeasureError(f"charge deck {name}: {len(r)} reference and {len(d)} divided edges")
        # windows on the unmoved grid, so a moved edge does not move charge between cycles
        bounds = ref - 1e-9
        rise = np.diff(np.interp(bounds, t, waves["v(lfin)"]))
        results[name] = (measure.cycle_charges(t, waves["i(vmeter)"], bounds), rise, (d - r)[:cycles])
    still, still_rise, leads = results["still"]
    fit = np.polyfit(leads[3:step_at if step else cycles], still[3:step_at if step else cycles], 2)
    # each cycle's charge less the parabola's, which the MASH's sequence sets through the pump's memory
    departure = still - np.polyval(fit, leads)
    if not step:
        return fit, None, departure
    moved, moved_rise, _ = results["step"]
    after = slice(step_at, step_at + 10)
    gain, c_out = measure.step_gain(moved[after] - still[after], moved_rise[after] - still_rise[after], -STEP)
    return fit, (gain, c_out, moved[step_at:] - still[step_at:]), departure


def static_lead(fit, spread, charge):
    """Mean lead at which the pump's mean charge a cycle is the given charge, with the leads
    spread about their mean by the MASH (variance spread)."""
    a2, a1, a0 = fit
    roots = np.roots([a2, a1, a0 + a2 * spread - charge])
    guess = (charge - a0 - a2 * spread) / a1
    real = roots[np.isreal(roots)].real
    if len(real) == 0:
        raise measure.MeasureError("the pump's charge never balances the offset")
    return float(real[np.argmin(np.abs(real - guess))])


# FILTER

def filter_at_corner(run):
    """R1, C1, C2, R3 and C3 of tq_lf at the run's corner: the kit's devices at the sizes that the
    cell's netlist gives them (loop_filter.sp). C3 is 0 when none is drawn."""
    sizes = tq_lf_sizes()
    params = {}
    for name, (width, length) in sizes.items():
        params.update({f"{name.lower()}_w": width, f"{name.lower()}_l": length})
    log = run.deck("loop_filter", params, tag="filter")
    r1, r3, c1, c2, c3 = spice.require(spice.figures(log), "r1_kohm", "r3_kohm", "c1_pf", "c2_pf", "c3_pf")
    values = dict(R1=r1 * 1e3, R3=r3 * 1e3, C1=c1 * 1e-12, C2=c2 * 1e-12, C3=c3 * 1e-12 if "C3" in sizes else 0.0)
    if not all(np.isfinite(v) and v >= 0 for v in values.values()) or min(r1, r3, c1, c2) <= 0:
        raise measure.MeasureError(f"filter values at {run.corner}: {values}")
    return values


def loop_filter(values, c_tune):
    """tq_lf with its wires, and the oscillator's load on vtune as C3's."""
    return Filter(c1=values["C1"], r1=values["R1"], c2=values["C2"] + WIRE_PUMP, r3=values["R3"],
                  c3=values["C3"] + c_tune + WIRE_TUNE)


# LOOP RUNS

def history_excess(frac, nint, n_ratio, lag, count):
    """Excess phase (periods of I) of divided edge j at index j + HISTORY, the MASH's own past
    standing for the cycles before its preset."""
    p = mash.sequence(frac, MASH_START + count + 64, nint)[MASH_START - HISTORY:]
    return measure.excess_phase(p, lag, n_ratio, count + HISTORY), p


def early_reference(div, first, lead):
    """Reference edges for the divided edges that come before the periodic train. Each gets an
    edge ahead of it by the lead in proportion to its own period, so that every early cycle
    gives the filter the charge that the offset current takes in that time. An edge too early
    for that gets a short pulse right after it instead, which clears the PFD."""
    edges = []
    previous = 0.0
    for k, d in enumerate(div):
        t = d - lead * (d - previous) / T_REF
        if t < 2 * EDGE or (edges and t < sum(edges[-1]) + 0.2e-9):
            t = d + 0.3e-9
        if k + 1 < len(div):
            following = div[k + 1] - lead * (div[k + 1] - d) / T_REF
        else:
            following = first
        width = min(T_REF / 2, 0.45 * (following - t))
        if width > 0.2e-9:
            edges.append((t, width))
        previous = d
    return edges


def filter_charges(waves, bounds, c_tune):
    """Charge into tq_lf in each window between bounds: what C1 and C2 take, and what vtune's own
    load takes (c_tune times the rise of vtune, read as a short mean because of its ripple)."""
    names = [name for name in waves if name.startswith("@") and "xlf." in name]
    if len(names) != 2:
        raise measure.MeasureError(f"filter capacitor currents missing: {names}")
    t, vtune = waves["time"], waves["v(xa.vtune)"]
    held = measure.cycle_charges(t, waves[names[0]] + waves[names[1]], bounds)
    level = np.array([mean_between(t, vtune, b - 0.5e-9, b) for b in bounds])
    return held + c_tune * np.diff(level)


def phase_error(waves, vdd, excess, t_i, first):
    """Corrected phase error (div minus ref less the commanded excess) at each periodic
    reference edge, with the count of slipped cycles."""
    t = waves["time"]
    ref = measure.rising_edges(t, waves["v(ref)"], vdd / 2)
    div = measure.rising_edges(t, waves["v(div)"], vdd / 2)
    ref = ref[ref >= first - 0.1e-9]
    r, index, slips = measure.pair_edges(ref, div)
    if index.max() + HISTORY >= len(excess):
        raise measure.MeasureError("more divided edges than the modulus sequence covers")
    return r, (div[index] - r) - t_i * excess[index + HISTORY], slips


def lead_from_charge(fit, spread, leak_charge, charges, leads, departures):
    """Static lead from the charge that a pre-run's cycles put into the filter at their own leads.
    The charge deck's parabola and its departures for the same MASH sequence give what each cycle
    should have put in, and the mean difference shifts the balance that static_lead solves.
    Returns the lead and that difference (C a cycle)."""
    charges, leads, departures = (np.asarray(x, dtype=float) for x in (charges, leads, departures))
    if not (charges.shape == leads.shape == departures.shape) or len(charges) < 2:
        raise measure.MeasureError("pre-run charges, leads and departures differ in length")
    if not np.all(np.isfinite(charges) & np.isfinite(leads) & np.isfinite(departures)):
        raise measure.MeasureError("pre-run charge or lead not finite")
    offset = float(np.mean(charges + leak_charge - np.polyval(fit, leads) - departures))
    return static_lead(fit, spread, leak_charge - offset), offset


def charge_beyond_lock(filt, state_at, first, cycles, t_static, v_lock, excess, t_i, icp, ioff, c_out=0.0):
    """Charge that the filter holds beyond the locked state's just before each periodic edge of a
    pre-run in cycles. excess[k:HISTORY + k] is the history of edge k, and state_at(t) gives C2, C1
    and vtune just before t. c_out, the pump's own output capacitance, adds to C2's."""
    capacitance = np.array([filt.c2 + c_out, filt.c1, filt.c3])
    extra = []
    for k in cycles:
        at = first + k * T_REF
        target = locked_state(filt, v_lock, t_static, excess[k:HISTORY + k], t_i, icp, ioff, at=at)
        extra.append(capacitance @ (state_at(at) - target))
    return np.array(extra)


def lead_error(filt, state_at, first, cycles, t_static, v_lock, excess, t_i, icp, ioff, c_out=0.0):
    """Charge a cycle that the filter gains beyond the locked state's between the periodic edges
    cycles[0] and cycles[1] of a pre-run, over the pump's gain: how far the run's lead lies above
    the one that the transistor pump holds."""
    extra = charge_beyond_lock(filt, state_at, first, cycles, t_static, v_lock, excess, t_i, icp, ioff, c_out)
    return (extra[1] - extra[0]) / ((cycles[1] - cycles[0]) * icp)


def level_error(filt, state_at, osc_edges, first, cycles, locked_args, f_vco, kvco, c_out=0.0):
    """How far the filter's level at which the oscillator runs at f_vco lies above the locked
    state's: in each cycle between the periodic edges cycles[0] and cycles[1], the charge beyond
    the locked state over the filter's capacitance, less the oscillator's frequency error (from
    the edges of I) over its gain. locked_args are charge_beyond_lock's t_static to c_out."""
    edges = range(cycles[0], cycles[1] + 1)
    extra = charge_beyond_lock(filt, state_at, first, edges, *locked_args, c_out=c_out)
    level = extra / (filt.c2 + c_out + filt.c1 + filt.c3)
    offsets = []
    for k in range(cycles[1] - cycles[0]):
        start = first + (cycles[0] + k) * T_REF - 1e-9
        inside = osc_edges[(osc_edges > start) & (osc_edges < start + T_REF)]
        if len(inside) < 10:
            raise measure.MeasureError(f"pre-run: {len(inside)} edges of I in a reference cycle")
        f_cycle = 2 * (len(inside) - 1) / (inside[-1] - inside[0])
        offsets.append((level[k] + level[k + 1]) / 2 - (f_cycle - f_vco) / kvco)
    return float(np.mean(offsets))


@dataclass
class Locked:
    """Everything a transistor run needs to start in lock, and what was measured on the way."""
    band: int
    v_lock: float
    kvco: float
    n_ratio: float
    t_i: float
    excess: np.ndarray
    modulus: np.ndarray              # period j of the divider holds modulus[j + HISTORY + lag]
    lag: int
    t_static: float
    icp: float
    leak: float
    f_error: float
    first: float
    early: list
    params: dict
    includes: dict
    pump_step: np.ndarray
    target: np.ndarray
    preset: float
    miss: np.ndarray                 # filter state at the first periodic edge less the target
    filt: Filter                     # tq_lf with its wires and the oscillator's load
    c_out: float                     # the pump's output capacitance and its gain from the step deck
    icp_step: float
    lf: dict                         # tq_lf's values at the corner
    t_charge_fit: float              # the static lead from the charge deck, before the pre-run's correction
    lead_error: float = float("nan")
    level_error: float = float("nan")
    start_shift: float = float("nan")   # how far the phase moves while the preset's fast parts die out
    f_deck: float = float("nan")        # the oscillator deck's frequency at the band and first lock voltage


def prepare(run, vdd, gain_deck=True, preset_runs=PRESET_RUNS, point=None):
    """Band and lock voltage, pump, preset and the reference's first periodic edge. The band and
    voltage come from tune(), or from point: the band, voltage, frequency, gain and vtune current
    that deck_point() measured there."""
    nint, frac, n_ratio = channel(run.lo_mhz)
    f_vco = 2 * n_ratio * F_REF
    t_i = 2 / f_vco
    if point is None:
        band, v_lock, kvco, leak = tune(run, f_vco, vdd, chord=gain_deck)
        f_deck = float("nan")
    else:
        band, vtune, f_deck, kvco, leak = point
        v_lock = vtune + (f_vco - f_deck) / kvco
        in_window(v_lock, band, f_vco, vdd)

    vvp = compile_mash(run.folder)
    plusargs = mash.plusargs(frac, nint, MASH_START)
    if "mmd" in run.behavioural:
        run.mmd = (compile_mash(run.folder, "mmd_behav", [spice.ROOT / "benches/behav/mmd_behav.sv"]),
                   plusargs)

    # PRE-RUN WITH THE PUMP OFF: the divided edges up to the periodic reference
    includes = {"ref.inc": f"Vref ref_s 0 {pwl_clock([T_START + k * T_REF for k in range(3)])}\n",
                "mash.inc": mash_model(vvp, plusargs)}
    common = dict(band=band, trim=16)
    flat = dict(vtune0=f"{v_lock:.5f}", vc1=f"{v_lock:.5f}", vc2=f"{v_lock:.5f}")
    # the behavioural divider starts later, so its lag needs a longer pre-run
    pre_stop = PRE_STOP + (10e-9 if "mmd" in run.behavioural else 0.0)
    run.deck("loop", dict(common, **flat, cp_start=0, tstop=f"{pre_stop:.4e}"), includes, tag="pre_off")
    pre = read_waves(run.folder / "loop.dat")
    t = pre["time"]
    div = measure.rising_edges(t, pre["v(div)"], vdd / 2)
    ip = measure.rising_edges(t, pre["v(xa.ip)"] - pre["v(xa.in)"], 0.0)
    ip = ip[ip > T_START]
    if len(ip) < 20 or len(div) < 4:
        raise measure.MeasureError("pre-run: the oscillator or the divider did not run")
    f_error = 2 * (len(ip) - 1) / (ip[-1] - ip[0]) - f_vco
    # the loop deck loads the oscillator a little more than the oscillator deck does
    v_lock = v_lock - f_error / (kvco or NOMINAL_GAIN)
    lag, _ = measure.align_modulus(div, mash.sequence(frac, MASH_START + 64, nint)[MASH_START:], t_i,
                                   after=5e-9, max_lag=2)
    excess, modulus = history_excess(frac, nint, n_ratio, lag, len(div) + int(2e-6 / T_REF))
    k0 = int(np.searchsorted(div, T_START))

    # PUMP AS THE LOOP SEES IT
    # In lock a cycle's mean charge makes up what the oscillator draws from vtune, with the leads
    # spread by the MASH as over a long run.
    modulation = excess[HISTORY:] - excess[HISTORY:].mean()
    # The charge deck runs the MASH's sequence from the first periodic edge on, as the pre-run
    # below does, so that the pump's memory of it is the same in both.
    fit, gains, departures = pump(run, 10e-6 / 67e-6 * T_REF, modulation[k0:], t_i, v_lock, step=gain_deck,
                                  cycles=26 if gain_deck else 18)
    spread = float(np.var(excess * t_i))
    t_static = static_lead(fit, spread, leak * T_REF)
    # The loop's gain is the slope of the charge a cycle into the filter against the lead under the
    # MASH's modulation. The step's gain also counts what the pump's own output keeps, and it is
    # printed beside it with that capacitance.
    icp = 2 * fit[0] * t_static + fit[1]
    icp_step, c_out, q_step = gains if gain_deck else (float("nan"), float("nan"), np.zeros(0))
    lf = filter_at_corner(run)
    filt = loop_filter(lf, VARACTOR_LOAD)
    t_charge_fit = t_static

    # PRESET FROM THE LOCKED STATE
    # Every filter node starts at one voltage, so that only the charge has to be right. A preset
    # that also set C2 and vtune on the locked ripple would have to be found backwards through
    # the early pulses, which multiplies any error in the pump's charge by several times, and
    # those fast parts die out within three cycles anyway.
    first = div[k0] - t_static - t_i * excess[HISTORY + k0]
    early = early_reference(list(div[:k0]), first, t_static)
    ioff = icp * t_static / T_REF
    target = locked_state(filt, v_lock, t_static, excess[k0: HISTORY + k0], t_i, icp, ioff, at=first)
    times, current = pump_current(np.array([e for e, _ in early]), div[:k0], icp, ioff)
    ideal = propagate(filt, np.full(3, v_lock), 0.0, first, times, current, ioff)
    c_pump = c_out if np.isfinite(c_out) else 0.0
    capacitance = np.array([filt.c2 + c_pump, filt.c1, filt.c3])
    start = v_lock + capacitance @ (target - ideal) / capacitance.sum()
    early = [(e - REF_DELAY, w) for e, w in early]
    includes["ref.inc"] = f"Vref ref_s 0 {pwl_clock(early)}\n"
    miss = np.full(3, np.nan)
    lead = level = shift = float("nan")

    # PRE-RUN WITH THE PUMP ON, A FEW CYCLES PAST THE FIRST PERIODIC EDGE
    # It is the main run up to a few cycles after that edge. It gives the divided edge that sets
    # the reference's phase, the charge that the real pump and the starting oscillator leave, and
    # from the charge that the following cycles add, the static lead that the pump holds.
    for attempt in range(preset_runs):
        flat = dict(vtune0=f"{start:.5f}", vc1=f"{start:.5f}", vc2=f"{start:.5f}")
        periodic = first + T_REF * np.arange(LEAD_CYCLES[1] + 1)
        ref_edges = early + [float(e) - REF_DELAY for e in periodic]
        stop = periodic[-1] + 0.5e-9
        run.deck("loop", dict(common, **flat, cp_start=1, tstop=f"{stop:.5e}"),
                 dict(includes, **{"ref.inc": f"Vref ref_s 0 {pwl_clock(ref_edges)}\n"}), tag=f"pre_on{attempt}")
        pre = read_waves(run.folder / "loop.dat")
        div_on = measure.rising_edges(pre["time"], pre["v(div)"], vdd / 2)
        if len(div_on) < k0 + LEAD_CYCLES[1]:
            raise measure.MeasureError(f"pre-run with the pump on: {len(div_on)} divided edges, "
                                       f"{k0 + LEAD_CYCLES[1]} expected")

        # vtune carries ripple at twice the oscillator's frequency, so the state is a short mean
        def state_at(at, waves=pre):
            return np.array([mean_between(waves["time"], waves[name], at - 0.5e-9, at)
                             for name in ("v(xa.cpout)", "v(xa.xlf.n1)", "v(xa.vtune)")])

        miss = state_at(first) - target
        miss_level = capacitance @ miss / capacitance.sum()
        start = start - miss_level
        r, phase, slips = phase_error(pre, vdd, excess, t_i, first)
        if slips or len(r) < LEAD_CYCLES[1]:
            raise measure.MeasureError(f"pre-run with the pump on: {slips} slips, {len(r)} reference edges")

        # The lead comes from the charge that the cycles put into the filter (from C1's and C2's
        # currents, which read it within about 20 ps a cycle where the nodes' voltages read
        # 100 ps), and the lock voltage from the oscillator's frequency against the filter's level.
        # The pump-off pre-run's frequency alone left the lock voltage 7 mV high at tt, and the
        # loop drifted 2 ps a cycle.
        window = slice(*LEAD_CYCLES)
        charges = filter_charges(pre, first + T_REF * np.arange(LEAD_CYCLES[0], LEAD_CYCLES[1] + 1) - 1e-9, filt.c3)
        leads = phase[window] + t_i * excess[HISTORY + k0:][window]
        t_found, _ = lead_from_charge(fit, spread, leak * T_REF, charges, leads, departures[window])
        locked_args = (t_static, v_lock, excess[k0:], t_i, icp, ioff)
        ip = measure.rising_edges(pre["time"], pre["v(xa.ip)"] - pre["v(xa.in)"], 0.0)
        level = level_error(filt, state_at, ip, first, LEAD_CYCLES, locked_args, f_vco, kvco or NOMINAL_GAIN,
                            c_out=c_pump)
        lead = t_static - t_found

        # The flat preset leaves C2 and vtune off their ripple, and the phase moves by 10 to 15 ps
        # while that dies out, so the loop would hold its lead that far from the static lead. The
        # reference is placed so that the window's mean lead is the static lead: the pre-run's
        # phase there less its placement, less what the level's change moves the divided edges.
        cycles = np.arange(*LEAD_CYCLES)
        drift = (div_on[k0] + cycles * T_REF) * (kvco or NOMINAL_GAIN) * (level - miss_level) / f_vco
        placed = div_on[k0] - first - t_i * excess[HISTORY + k0]
        shift = float(np.mean(phase[window] - placed - drift))
        t_static = t_found
        v_lock, start = v_lock + level, start + level
        first = div_on[k0] - (t_static - shift) - t_i * excess[HISTORY + k0]
        ioff = icp * t_static / T_REF
        target = locked_state(filt, v_lock, t_static, excess[k0: HISTORY + k0], t_i, icp, ioff, at=first)
    params = dict(common, vtune0=f"{start:.5f}", vc1=f"{start:.5f}", vc2=f"{start:.5f}", cp_start=1)

    return Locked(band=band, v_lock=v_lock, kvco=kvco, n_ratio=n_ratio, t_i=t_i, excess=excess,
                  modulus=modulus, lag=lag, t_static=t_static, icp=icp, leak=leak, f_error=f_error,
                  first=first, early=early, params=params, includes=includes, pump_step=q_step,
                  target=target, preset=start, miss=miss, filt=filt, c_out=c_out, icp_step=icp_step, lf=lf,
                  t_charge_fit=t_charge_fit, lead_error=lead, level_error=level, start_shift=shift, f_deck=f_deck)


def reference(locked, stop, step_at=None):
    """The reference source: early pulses, then the periodic train from the first edge."""
    periodic = locked.first + T_REF * np.arange(int((stop - locked.first) / T_REF) + 1)
    if step_at is not None:
        periodic = np.where(periodic > step_at - 1e-12, periodic + STEP, periodic)
    edges = locked.early + [float(e) - REF_DELAY for e in periodic]
    return dict(locked.includes, **{"ref.inc": f"Vref ref_s 0 {pwl_clock(edges)}\n"})


# JUDGEMENT

def hold_window(t_step):
    """The HOLD_CYCLES reference edges before the step, whose mean error is the static offset."""
    return t_step - T_REF / 2 - HOLD_CYCLES * T_REF, t_step - T_REF / 2


def model_settling(model):
    """Time after the step at which the model's error enters SETTLE_BAND and stays there."""
    times, error = loopmodel.sampled_step_error(model, STEP, int(MODEL_HORIZON / T_REF))
    settled = measure.lock_figures(times, error, STEP, 0.0, SETTLE_BAND, min_hold=HOLD_CYCLES)
    if not settled["locked"]:
        raise measure.MeasureError(f"the model does not settle within {MODEL_HORIZON * 1e6:g} us")
    return settled["settle_time"]


def run_length(model, longest):
    """How long a run lasts after the step: long enough for a loop SLOWER_THAN_MODEL times slower
    than its model to settle and hold, and at most `longest`."""
    return min(SLOWER_THAN_MODEL * model_settling(model) + (HOLD_CYCLES + 1) * T_REF, longest)


def judge(r, phase, slips, in_window, t_step, model):
    """Lock figures of a stepped run from its phase error at the reference edges r.

    The error is taken from the static offset, the mean over the hold window before the step,
    and never from the run's own end. Before the step it must lie within HOLD_BAND with no slip
    and vtune in its window. After the step it must come within SETTLE_BAND of that offset and
    stay there for HOLD_CYCLES to the end of the run, and the run must be long enough for the
    model to have done the same, since a run that ends inside the model's overshoot cannot show
    lock. Returns the figures, the error and the model's error after the step."""
    start, stop = hold_window(t_step)
    before = (r > start) & (r < stop)
    if before.sum() != HOLD_CYCLES:
        raise measure.MeasureError(f"{before.sum()} reference edges in the hold window, {HOLD_CYCLES} expected")
    static = float(phase[before].mean())
    error = phase - static
    prestep = float(np.max(np.abs(error[before])))
    after = r > t_step
    _, model_error = loopmodel.sampled_step_error(model, STEP, int(after.sum()))
    settle = measure.lock_figures(r[after], error[after], STEP, t_step, SETTLE_BAND, min_hold=HOLD_CYCLES)
    modelled = measure.lock_figures(r[after], model_error, STEP, t_step, SETTLE_BAND, min_hold=HOLD_CYCLES)
    prestep_locked = int(prestep <= HOLD_BAND and slips == 0 and in_window)
    figures = dict(
        locked=int(prestep_locked and settle["locked"] and modelled["locked"]),
        step_error_pct=measure.step_error_pct(r[after], error[after], model_error, STEP),
        prestep_locked=prestep_locked, settled=settle["locked"], run_covers_model=modelled["locked"],
        prestep_error_ps=prestep * 1e12, static_offset_ns=static * 1e9,
        peak_ps=settle["peak"] * 1e12, model_peak_ps=float(model_error[np.argmax(np.abs(model_error))] * 1e12),
        tail_ps=float(error[after][-HOLD_CYCLES:].mean() * 1e12),
        model_tail_ps=float(model_error[-HOLD_CYCLES:].mean() * 1e12),
        settling_time_us=settle["settle_time"] * 1e6, model_settling_time_us=modelled["settle_time"] * 1e6,
        after_step_us=float(r[after][-1] - t_step) * 1e6, slips=slips)
    return figures, error, model_error


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/loop_tt")
    parser.add_argument("--lo", type=float, default=LO_MHZ, help="LO channel for the table's band and voltage, MHz")
    parser.add_argument("--behavioural", default="", help="blocks left behavioural (development)")
    parser.add_argument("--maxstep", type=float, default=MAXSTEP, help="largest time step (development)")
    args = parser.parse_args(argv)

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", args.out)).resolve()
    behavioural = tuple(b for b in args.behavioural.split(",") if b)
    run = Run(corner, folder, behavioural, args.lo, args.maxstep)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_vdd(corner)

    # OPERATING POINT
    # The deck's oscillator does not run at the table's frequency (the trapezoidal rule at its 10 ps
    # step, the varactor's model), so the run's channel moves to what the deck gives at the table's
    # band and voltage. The loop then locks on the band and voltage that the product selects.
    table = table_point(committed_table(corner), args.lo)
    f_deck, kvco, leak = deck_point(run, table["band"], table["vtune"])
    run.lo_mhz = f_deck / 2e6
    locked = prepare(run, vdd, point=(table["band"], table["vtune"], f_deck, kvco, leak))
    point = point_figures(table, locked, args.lo, run.lo_mhz)
    for key, value in point.items():
        print(f"{key} = {value:.6g}")
    check_point(point, table["reach"])
    first, t_i = locked.first, locked.t_i

    # MAIN RUN
    model = model_for(locked)
    t_step = first + (SETTLE_CYCLES + HOLD_CYCLES + 1) * T_REF
    stop = t_step + run_length(model, LONGEST_AFTER_STEP)
    run.deck("loop", dict(locked.params, tstop=f"{stop:.5e}"), reference(locked, stop, t_step), tag="loop")
    waves = read_waves(folder / "loop.dat")
    check_modulus_moved(measure.rising_edges(waves["time"], waves["v(div)"], vdd / 2), t_i, first)

    # PHASE ERROR
    r, phase, slips = phase_error(waves, vdd, locked.excess, t_i, first)
    hold = hold_window(t_step)

    # TUNING WINDOW AND RIPPLE
    t = waves["time"]
    vtune = waves["v(xa.vtune)"]
    cycles = np.append(r, r[-1] + T_REF) - T_REF / 2
    cycles = cycles[cycles < t[-1]]
    vtune_mean = measure.cycle_charges(t, vtune, cycles) / np.diff(cycles)
    in_window = bool(np.all((vtune_mean > WINDOW_MARGIN) & (vtune_mean < vdd - WINDOW_MARGIN)))
    f_double = 4 * F_REF * locked.n_ratio
    ripple_ref = measure.ripple_amplitude(t, vtune, F_REF, hold[0], HOLD_CYCLES)
    ripple_vco = measure.ripple_amplitude(t, vtune, f_double, hold[0], int(HOLD_CYCLES * T_REF * f_double))

    # LOCK, FROM THE OFFSET BEFORE THE STEP
    result, error, model_error = judge(r, phase, slips, in_window, t_step, model)
    after = r > t_step
    result.update(
        hold_cycles=HOLD_CYCLES, static_predicted_ns=locked.t_static * 1e9,
        static_charge_fit_ns=locked.t_charge_fit * 1e9, pre_lead_error_ps=locked.lead_error * 1e12,
        pre_level_error_mv=locked.level_error * 1e3, start_shift_ps=locked.start_shift * 1e12,
        first_error_ps=float(error[0] * 1e12),
        vtune_mean_min=float(vtune_mean.min()), vtune_mean_max=float(vtune_mean.max()),
        vtune_ripple_fref_mv=ripple_ref * 1e3, vtune_ripple_2fvco_mv=ripple_vco * 1e3,
        ref_spur_loop_dbc=measure.fm_spur_dbc(ripple_ref, locked.kvco, F_REF),
        f_pre_error_mhz=locked.f_error / 1e6, icp_loop_ua=locked.icp * 1e6, icp_step_ua=locked.icp_step * 1e6,
        pump_output_pf=locked.c_out * 1e12,
        vco_leak_ua=locked.leak * 1e6, r1_kohm=locked.lf["R1"] / 1e3, c1_pf=locked.lf["C1"] * 1e12,
        c2_pf=locked.lf["C2"] * 1e12, r3_kohm=locked.lf["R3"] / 1e3,
        preset_v=locked.preset, preset_miss_c2_mv=float(locked.miss[0] * 1e3),
        preset_miss_vtune_mv=float(locked.miss[2] * 1e3),
        first_ref_ns=first * 1e9, step_ns=t_step * 1e9, stop_ns=stop * 1e9)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    run.print_costs()
    result.update(point, cpu=run.cpu, points=run.points, pump_step_fc=list(locked.pump_step * 1e15), lo_mhz=args.lo,
                  behavioural=list(behavioural), target=list(locked.target))
    (folder / "loop_result.json").write_text(json.dumps(result, indent=1, default=float))
    np.savez(folder / "lock_trace.npz", t_edge=r, error=error, model_t=r[after], model_error=model_error,
             t=t[::20], vtune=vtune[::20], t_step=t_step)
    return 0


def model_for(locked):
    f = locked.filt
    return loopmodel.Loop(icp=locked.icp, kvco=2 * pi * locked.kvco, n_ratio=locked.n_ratio, f_ref=F_REF,
                          c1=f.c1, r1=f.r1, c2=f.c2, r3=f.r3, c3=f.c3)


if __name__ == "__main__":
    sys.exit(spice.exit_status("loop", main, (spice.SpiceError, measure.MeasureError, ValueError, OSError)))
