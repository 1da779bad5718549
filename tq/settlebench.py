import json
import subprocess
import sys
from dataclasses import dataclass, field
from math import pi
from pathlib import Path

import numpy as np

from tq import loop as loopmodel
from tq import mash, measure, modelbench, spice
from tq.loopbench import HISTORY, LOCAL_CHORD, MASH_START, REF_DELAY, STEP, WINDOW_MARGIN, Run, filter_at_corner, \
    frequency, history_excess, judge, lead_error, loop_filter, phase_error, pump, run_length, static_lead, tune
from tq.loopdeck import F_REF, T_REF, Filter, channel, check_modulus_moved, cpu_seconds, compile_mash, \
    locked_state, mash_model, propagate, pwl_clock, read_waves

LO_MHZ = 2440.0
VA_SOURCE = spice.ROOT / "model/tq_phase.va"
SPAN = 0.05                      # V either side of the lock voltage for the oscillator's fit
POINT_SHIFT = 0.01
LOAD_STEP = 0.05                 # V, the step that measures the oscillator's load on vtune
LOAD_TIMES = (20e-9, 40e-9)      # pump_vco.sp: before and after that step, as bench pump runs it
LOAD_READ = 8e-9
LOAD_WIRE = 20e-15               # pump_vco.sp's own wire on vtune
PSI_START = 0.9                  # divided cycles from the start to the first divided edge
PRE_RUNS = 3
TOLERANCE = 5e-12
PRE_CYCLES = 10
LEAD_FROM = 2                    # the pre-run's static lead is read from this reference edge on
STEP_CYCLES = (10, 30)           # periodic cycles before the step; the second if the first is not held
LONGEST_AFTER_STEP = 3e-6
MAXSTEP = 25e-12                 # as the loop's charge deck; no oscillator here
MAX_LAG = 2
DIV_MODULI = (20, 21, 22, 23)    # each state of p1 and p0
DIV_SWING = 1.12                 # model_div.sp's tank swing, which hardly moves the differences
DELAY_CYCLES = 1 << 14           # MASH edges over which the delay by modulus keeps its mean


# FITS AT THE CORNER

def fit_oscillator(run, f_target, vdd):
    """Band as the loop bench chooses it, then the loaded oscillator at three tuning voltages
    about the lock point. Returns the band, the lock voltage, the frequency's slope and
    curvature there, and the current drawn from vtune with its slope."""
    band, v_guess, _, _ = tune(run, f_target, vdd, chord=False)
    # tune() has measured vdd/2, which stands in for the nearest point when it is close
    volts = v_guess + SPAN * np.array([-1.0, 0.0, 1.0])
    nearest = int(np.argmin(np.abs(volts - vdd / 2)))
    if abs(volts[nearest] - vdd / 2) < 0.6 * SPAN:
        volts[nearest] = vdd / 2
    volts = np.sort(volts)
    measured = [measured_point(run, band, v, volts[1]) for v in volts]
    volts = np.array([v for v, _ in measured])
    points = np.array([point for _, point in measured])
    v_lock, k1, k2 = lock_point(volts, points[:, 0], f_target, v_guess)
    gleak, ileak = np.polyfit(volts - v_lock, points[:, 1], 1)
    return dict(band=band, v_lock=v_lock, k1=k1, k2=k2, ileak=ileak, gleak=gleak, volts=volts, points=points)


def measured_point(run, band, vtune, toward):
    """The oscillator deck at a point, or its log when tune() has already run it. A deck that
    stops on the time step is tried once more POINT_SHIFT nearer the middle point."""
    for name in (f"osc_{band}_{vtune:.4f}", f"osc_{band}_{vtune:.4f}_r"):
        log = run.folder / f"{name}.log"
        if name in run.cpu and log.exists():
            return vtune, tuple(spice.require(spice.figures(log.read_text()), "f_vco", "i_vco"))
    try:
        return vtune, frequency(run, band, vtune)
    except spice.SpiceError as exc:
        if "timestep too small" not in str(exc).lower() or vtune == toward:
            raise
        tag = f"osc_{band}_{vtune:.4f}"
        run.retries.append(tag)
        for name in (tag, tag + "_r"):
            log = run.folder / f"{name}.log"
            if log.exists() and name not in run.cpu and name + "_failed" not in run.cpu:
                run.cpu[name + "_failed"] = cpu_seconds(log.read_text())
        vtune = vtune + np.sign(toward - vtune) * POINT_SHIFT
        return vtune, frequency(run, band, vtune)


def lock_point(volts, freqs, f_target, v_guess):
    """The parabola through three measured points: the voltage nearest v_guess between the outer
    points at which it reaches f_target, with its slope and curvature there."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.shape != (3,) or freqs.shape != (3,) or not np.all(np.isfinite(freqs)) or np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("oscillator fit: three rising voltages with finite frequencies needed")
    a2, a1, a0 = np.polyfit(volts, freqs, 2)
    roots = np.roots([a2, a1, a0 - f_target]) if a2 else np.array([(f_target - a0) / a1])
    real = roots[np.isreal(roots)].real
    real = real[(real >= volts[0]) & (real <= volts[-1])]
    if len(real) == 0:
        raise measure.MeasureError(f"no lock voltage between {volts[0]:.3f} and {volts[-1]:.3f} V")
    v_lock = float(real[np.argmin(np.abs(real - v_guess))])
    k1 = 2 * a2 * v_lock + a1
    if k1 <= 0:
        raise measure.MeasureError(f"oscillator gain {k1 / 1e6:.1f} MHz/V is not positive")
    return v_lock, float(k1), float(a2)


def vtune_load(run, band, v_lock):
    """The oscillator's small-signal load on vtune, from the charge that a step of vtune
    through 1 kohm takes (pump_vco.sp), less the deck's wire."""
    before, after = LOAD_TIMES
    va, vb = v_lock - LOAD_STEP / 2, v_lock + LOAD_STEP / 2
    params = {f"b{k}": (band >> k) & 1 for k in range(5)}
    params.update(va=f"{va:.5f}", vb=f"{vb:.5f}", tstart=f"{before * 1e9:g}n", tphase=f"{after / 2 * 1e9:g}n")
    run.deck("pump_vco", params, tag="load")
    t, (_, ivt) = measure.read_wrdata(run.folder / "pump_vco.txt", 2)
    baseline = measure.charge(t, ivt, before - LOAD_READ, before) / LOAD_READ
    moved = -measure.charge(t, ivt, before, before + after - 1e-9, baseline)
    load = moved / (vb - va) - LOAD_WIRE
    if not 0 < load < 5e-12:
        raise measure.MeasureError(f"vtune load {load * 1e12:.3f} pF is out of range")
    return load


def compile_model(folder):
    osdi = Path(folder) / "tq_phase.osdi"
    subprocess.run(["openvaf", str(VA_SOURCE), "-o", str(osdi)], check=True, capture_output=True)
    return osdi


# START IN LOCK

@dataclass
class Start:
    osc: dict
    cvar: float
    filt: Filter
    lf: dict
    n_ratio: float
    t_i: float
    nint: int
    frac: int
    t_static: float
    icp: float
    ioff: float
    lag: int = 0
    excess: np.ndarray = None
    psi0: float = 0.0
    div0: float = 0.0
    first: float = 0.0
    preset: np.ndarray = None
    target: np.ndarray = None
    miss: np.ndarray = None
    tdelay: float = 0.0
    tp0: float = 0.0
    tp1: float = 0.0
    tp01: float = 0.0
    lead_errors: list = field(default_factory=list)

    def params(self, vdd):
        osc = self.osc
        return dict(f0=f"{2 * self.n_ratio * F_REF:.6e}", v0=f"{osc['v_lock']:.6f}", k1=f"{osc['k1']:.6e}",
                    k2=f"{osc['k2']:.6e}", cvar=f"{self.cvar:.5e}", ileak=f"{osc['ileak']:.5e}",
                    gleak=f"{osc['gleak']:.5e}", tdelay=f"{self.tdelay:.5e}", tp0=f"{self.tp0:.5e}",
                    tp1=f"{self.tp1:.5e}", tp01=f"{self.tp01:.5e}", psi0=f"{self.psi0:.8f}",
                    vc2=f"{self.preset[0]:.6f}", vc1=f"{self.preset[1]:.6f}", vtune0=f"{self.preset[2]:.6f}",
                    maxstep=f"{MAXSTEP:.3e}")

    def delay(self, p):
        """tq_phase's delay with the moduli p on the MASH lines."""
        p = np.asarray(p, dtype=int)
        b0, b1 = p & 1, p >> 1 & 1
        return self.tdelay + self.tp0 * b0 + self.tp1 * b1 + self.tp01 * b0 * b1


def place(start):
    """First reference edge and the preset that reaches the locked state there, with only the
    offset current acting before it."""
    start.first = start.div0 - start.t_static - start.t_i * start.excess[HISTORY]
    if start.first < 1.5e-9:
        raise measure.MeasureError(f"first reference edge at {start.first * 1e9:.3f} ns is too early")
    start.target = locked_state(start.filt, start.osc["v_lock"], start.t_static, start.excess[:HISTORY],
                                start.t_i, start.icp, start.ioff, at=start.first)
    empty = np.zeros(0)
    forced = propagate(start.filt, np.zeros(3), 0.0, start.first, empty, empty, start.ioff)
    free = np.column_stack([propagate(start.filt, np.eye(3)[k], 0.0, start.first, empty, empty, 0.0)
                            for k in range(3)])
    start.preset = np.linalg.solve(free, start.target - forced)
    return free


def reference(start, stop, step_at=None):
    periodic = start.first + T_REF * np.arange(int((stop - start.first) / T_REF) + 1)
    if step_at is not None:
        periodic = np.where(periodic > step_at - 1e-12, periodic + STEP, periodic)
    return f"Vref ref_s 0 {pwl_clock([float(e) - REF_DELAY for e in periodic])}\n"


def prepare(run, vdd, lo_mhz):
    nint, frac, n_ratio = channel(lo_mhz)
    f_vco = 2 * n_ratio * F_REF
    t_i = 2 / f_vco

    # OSCILLATOR, ITS LOAD AND THE FILTER AT THE CORNER
    osc = fit_oscillator(run, f_vco, vdd)
    cvar = vtune_load(run, osc["band"], osc["v_lock"])
    lf = filter_at_corner(run)
    filt = loop_filter(lf, cvar)

    # PUMP AS THE LOOP SEES IT
    lag = 0
    excess, _ = history_excess(frac, nint, n_ratio, lag, int(LONGEST_AFTER_STEP / T_REF) + 200)
    modulation = excess[HISTORY:] - excess[HISTORY:].mean()
    fit, _, _ = pump(run, 10e-6 / 67e-6 * T_REF, modulation, t_i, osc["v_lock"], step=False, cycles=26)
    t_static = static_lead(fit, float(np.var(excess * t_i)), osc["ileak"] * T_REF)
    icp = 2 * fit[0] * t_static + fit[1]
    start = Start(osc=osc, cvar=cvar, filt=filt, lf=lf, n_ratio=n_ratio, t_i=t_i, nint=nint,
                  frac=frac, t_static=t_static, icp=icp, ioff=icp * t_static / T_REF, excess=excess)
    start.tdelay = div_delay(run, f_vco / 2)
    modulus_delays(run, start, f_vco)
    return start


def div_delay(run, f_i):
    """The MMD's delay from the crossing of I that ends a divided cycle to div rising
    (mmd_seq.sp, clocked at this channel's I)."""
    log = run.deck("mmd_seq", dict(fck=f"{f_i:.6e}"), tag="mmd_delay")
    delay, wrong = spice.require(spice.figures(log), "clock_to_div_ps", "count_errors")
    if wrong or not 0 < delay < 2000:
        raise measure.MeasureError(f"MMD deck: {wrong:g} wrong periods, delay {delay:g} ps")
    return delay * 1e-12


def modulus_delays(run, start, f_vco):
    """The first cell's delay at each state of p1 and p0 (model_div.sp at held moduli, clocked at this
    channel), as tq_phase's bit terms. tdelay is then lowered by their mean over the channel's
    MASH sequence, so that mmd_seq.sp's delay stays the mean."""
    mark = modelbench.cpu_now()
    delays = modelbench.divider_delays(run.corner, run.folder / "moduli", None, f_vco, DIV_SWING, DIV_MODULI)
    d20, d21, d22, d23 = (delays[m][0] for m in DIV_MODULI)
    start.tp0, start.tp1, start.tp01 = d21 - d20, d22 - d20, d23 - d22 - d21 + d20
    p = mash.sequence(start.frac, MASH_START + DELAY_CYCLES, start.nint)[MASH_START:]
    start.tdelay -= float(np.mean(start.delay(p) - start.tdelay))
    run.cpu["mmd_moduli"] = modelbench.cpu_now() - mark


def commanded(start, count):
    return mash.sequence(start.frac, MASH_START + count + 8, start.nint)[MASH_START:]


def pre_run(run, vdd, start, includes, attempt):
    """The main run up to a few cycles after the first reference edge: the first divided edge,
    the modulus lag, the filter's state at the first reference edge and the static lead's
    error."""
    stop = start.first + PRE_CYCLES * T_REF
    includes = dict(includes, **{"ref.inc": reference(start, stop)})
    run.deck("settle", dict(start.params(vdd), tstop=f"{stop:.5e}"), includes, tag=f"pre{attempt}")
    waves = read_waves(run.folder / "settle.dat")
    div = measure.rising_edges(waves["time"], waves["v(div)"], vdd / 2)
    if len(div) < PRE_CYCLES - 1:
        raise measure.MeasureError(f"pre-run: {len(div)} divided edges")
    lag, errors = measure.align_modulus(div, commanded(start, len(div) + 8), start.t_i, max_lag=MAX_LAG)
    if errors:
        raise measure.MeasureError(f"pre-run: {errors} divided periods off the command at lag {lag}")
    lead = lead_error(start.filt, lambda at: filter_state(waves, at), start.first, (LEAD_FROM, PRE_CYCLES - 1),
                      start.t_static, start.osc["v_lock"], start.excess, start.t_i, start.icp, start.ioff)
    return div[0], lag, filter_state(waves, start.first), lead


def filter_state(waves, at):
    return np.array([np.interp(at - 50e-12, waves["time"], waves[name])
                     for name in ("v(cpout)", "v(xlf.n1)", "v(vtune)")])


def start_locked(run, vdd, start, includes):
    """Phase of the model for its first divided edge, the modulus lag, the static lead and the
    preset, each corrected by a pre-run. Another pre-run follows while the first divided edge or
    the static lead moves by more than TOLERANCE, or the lag changes, up to PRE_RUNS."""
    # div starts high and rises for the first time about 0.9 of a cycle in
    p_start = int(mash.sequence(start.frac, MASH_START, start.nint)[-1])
    rate = 2 * start.n_ratio * F_REF / (2 * p_start)
    start.psi0 = float(start.delay(p_start)) * rate - PSI_START
    start.div0 = PSI_START / rate
    correction = np.zeros(3)
    for attempt in range(PRE_RUNS):
        free = place(start)
        start.preset = start.preset - correction
        div0, lag, state, lead = pre_run(run, vdd, start, includes, attempt)
        start.miss = state - start.target
        start.lead_errors.append(lead)
        correction = correction + np.linalg.solve(free, start.miss)
        moved = abs(div0 - start.div0) > TOLERANCE or abs(lead) > TOLERANCE or lag != start.lag
        start.div0 = div0
        start.t_static = start.t_static - lead
        start.ioff = start.icp * start.t_static / T_REF
        if lag != start.lag:
            start.lag = lag
            start.excess, _ = history_excess(start.frac, start.nint, start.n_ratio, lag,
                                             int(LONGEST_AFTER_STEP / T_REF) + 200)
        if not moved:
            break
    place(start)
    start.preset = start.preset - correction
    return start


# MAIN RUN

def settle_run(run, vdd, start, includes, cycles):
    model = loopmodel.Loop(icp=start.icp, kvco=2 * pi * chord_gain(start.osc), n_ratio=start.n_ratio, f_ref=F_REF,
                           c1=start.filt.c1, r1=start.filt.r1, c2=start.filt.c2, r3=start.filt.r3,
                           c3=start.filt.c3)
    t_step = start.first + cycles * T_REF
    stop = t_step + run_length(model, LONGEST_AFTER_STEP)
    includes = dict(includes, **{"ref.inc": reference(start, stop, t_step)})
    run.deck("settle", dict(start.params(vdd), tstop=f"{stop:.5e}"), includes, tag=f"settle_{cycles}")
    waves = read_waves(run.folder / "settle.dat")
    check_modulus_moved(measure.rising_edges(waves["time"], waves["v(div)"], vdd / 2), start.t_i, start.first)

    # PHASE ERROR
    r, phase, slips = phase_error(waves, vdd, start.excess, start.t_i, start.first)

    # TUNING WINDOW
    t, vtune = waves["time"], waves["v(vtune)"]
    bounds = np.append(r, r[-1] + T_REF) - T_REF / 2
    bounds = bounds[(bounds > t[0]) & (bounds < t[-1])]
    vtune_mean = measure.cycle_charges(t, vtune, bounds) / np.diff(bounds)
    in_window = bool(np.all((vtune_mean > WINDOW_MARGIN) & (vtune_mean < vdd - WINDOW_MARGIN)))

    # LOCK, FROM THE OFFSET BEFORE THE STEP
    figures, error, model_error = judge(r, phase, slips, in_window, t_step, model)
    figures.update(step_cycle=cycles, static_predicted_ns=start.t_static * 1e9, first_error_ps=float(error[0] * 1e12),
                   vtune_mean_min=float(vtune_mean.min()), vtune_mean_max=float(vtune_mean.max()))
    trace = dict(t_edge=r, error=error, model_t=r[r > t_step], model_error=model_error, t_step=t_step)
    return figures, trace


def chord_gain(osc):
    """The oscillator's chord over the LOCAL_CHORD below the lock voltage, as bench loop takes it."""
    return osc["k1"] - osc["k2"] * LOCAL_CHORD


def main(argv=None):
    parser = spice.bench_arguments("settling run around the fitted phase model", "build/settle/tt")
    parser.add_argument("--lo", type=float, default=LO_MHZ, help="LO channel, MHz")
    args = parser.parse_args(argv)

    corner = args.corner
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run = Run(corner, folder, lo_mhz=args.lo)
    vdd = spice.corner_vdd(corner)

    compile_model(folder)
    start = prepare(run, vdd, args.lo)
    vvp = compile_mash(folder)
    includes = {"mash.inc": mash_model(vvp, mash.plusargs(start.frac, start.nint, MASH_START))}
    start_locked(run, vdd, start, includes)

    # The step waits for the error to hold within HOLD_BAND; a later step is tried once.
    for cycles in STEP_CYCLES:
        figures, trace = settle_run(run, vdd, start, includes, cycles)
        if figures["prestep_locked"]:
            break

    osc = start.osc
    figures.update(
        band=osc["band"], vtune_lock=osc["v_lock"], kvco_mhz_per_v=osc["k1"] / 1e6,
        kvco_chord_mhz_per_v=chord_gain(osc) / 1e6, kvco_curve_mhz_per_v2=osc["k2"] / 1e6,
        vco_leak_ua=osc["ileak"] * 1e6, vtune_load_pf=start.cvar * 1e12, icp_loop_ua=start.icp * 1e6,
        r1_kohm=start.lf["R1"] / 1e3, c1_pf=start.lf["C1"] * 1e12, c2_pf=start.lf["C2"] * 1e12,
        r3_kohm=start.lf["R3"] / 1e3, modulus_lag=start.lag,
        div_p0_step_ps=start.tp0 * 1e12, div_p1_step_ps=start.tp1 * 1e12, div_p0_p1_step_ps=start.tp01 * 1e12,
        preset_miss_c2_mv=float(start.miss[0] * 1e3), preset_miss_vtune_mv=float(start.miss[2] * 1e3),
        first_ref_ns=start.first * 1e9, pre_runs=len(start.lead_errors),
        pre_lead_error_ps=start.lead_errors[-1] * 1e12,
        static_charge_fit_ns=(start.t_static + sum(start.lead_errors)) * 1e9)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    run.print_costs()
    figures.update(cpu=run.cpu, points=run.points, lo_mhz=args.lo, corner=corner)
    (folder / "settle_result.json").write_text(json.dumps(figures, indent=1, default=float))
    np.savez(folder / "settle_trace.npz", **trace)
    return 0


if __name__ == "__main__":
    sys.exit(spice.exit_status("settle", main, (spice.SpiceError, measure.MeasureError, ValueError, OSError,
                                                subprocess.CalledProcessError)))
