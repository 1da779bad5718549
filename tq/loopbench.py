"""Loop bench: the whole loop on transistors, started locked, with a reference phase step.

Measures the oscillator's gain and the pump's currents at the corner, presets band, filter and
MASH to the locked state, steps the reference phase by 0.3 ns and judges the response from the
waveforms against the linear loop model.
"""

import argparse
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from tq import loop as loopmodel
from tq import mash, measure, spice
from tq.loopdeck import CELLS, RELTOL, LoopSetup, deck

F_REF = 104e6
T_REF = 1 / F_REF
LO_MHZ = 2440.0                  # a fractional channel inside the band
STEP = 0.3e-9
SETTLE_BAND = 20e-12
WINDOW_MARGIN = 0.35             # tuning window: 0.35 V to vdd - 0.35 V
MASH_START = 4096                # MASH preset: its state this many edges after reset
MAXSTEP = 8e-12                  # every oscillator run uses the same step, so gains carry over
T_SETTLED = 30e-9               # the oscillator and dividers run steadily from here on
T_STEP = 0.5e-6
T_STOP = 2.0e-6


def corner_values(corner):
    return float(os.environ.get("SIGNOFF_VDD", spice.CORNERS[corner]["vdd"]))


def cell_name(block, behavioural):
    return f"tq_{block}_b" if block in behavioural else f"tq_{block}"


# OSCILLATOR

def oscillator_deck(corner, behavioural, bands, vtunes, stop=40e-9):
    """The loaded oscillator (coil, tank wiring, quadrature path) at several band codes and
    tuning voltages, one transient each; prints f_<band>_<index> in Hz."""
    vdd = corner_values(corner)
    needed = sorted({c for b in ("bias", "vco", "coil", "quad") if b not in behavioural for c in CELLS[b]})
    lines = ["TumbleQuad oscillator gain", spice.header_text(corner), f".include {spice.STDCELLS}"]
    if needed:
        lines.append(spice.cells_text(needed))
    if "quad" not in behavioural:
        lines.append(spice.read_text(spice.ROOT / "cells/top/tq_quad.spice"))
        lines.append(spice.read_text(spice.ROOT / "benches/mixer_load.spice"))
    if behavioural:
        lines.append(spice.read_text(spice.ROOT / "benches/dev/behav/blocks.spice").replace("BEHAV_MMD_VVP", "").replace("BEHAV_MMD_ARGS", ""))
    lines += [
        "Vdd vdd 0 {vdd}", "Vddo vdd_osc 0 {vdd_osc}",
        "Iref vdd iref 10u", "Rref_sh vdd iref 100meg",
        f"Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco en vdd 0 {cell_name('bias', behavioural)}",
        "Vvt vtune 0 0.6",
        "Ven en 0 {vdd}",
    ]
    for k in range(5):
        lines.append(f"Vb{k} b{k} 0 0")
    lines += [
        f"Xvco outp outn vtune b4 b3 b2 b1 b0 en ib_vco vb_vco vdd_osc vdd 0 {cell_name('vco', behavioural)}",
        f"Xcoil outp outn vdd_osc {cell_name('coil', behavioural)}",
        "Vtrim_hi t4 0 {vdd}", "Vtrim_lo t_lo 0 0",
        f"Xquad outp outn ip in qp qn lo_ip lo_in lo_qp lo_qn t4 t_lo t_lo t_lo t_lo ib_div ib_c2c ib_cml vdd 0 "
        f"{cell_name('quad', behavioural)}",
    ]
    if "quad" not in behavioural:
        lines += [f"Xload_{lo} {lo} 0 tq_mixer_load" for lo in ("lo_ip", "lo_in", "lo_qp", "lo_qn")]
    lines.append(f".options method=trap reltol={RELTOL}")
    lines.append(".control")
    index = 0
    for band in bands:
        for vt in vtunes:
            for k in range(5):
                lines.append(f"alter vb{k} dc = {vdd if (band >> k) & 1 else 0}")
            lines.append(f"alter vvt dc = {vt}")
            lines.append(f"tran {MAXSTEP:.3e} {stop:.3e} 0 {MAXSTEP:.3e}")
            lines.append("let vdiff = v(outp) - v(outn)")
            lines.append(f"meas tran tper_{index} trig vdiff val=0 rise=60 targ vdiff val=0 rise=140")
            lines.append(f"let f_{band}_{index} = 80/tper_{index}")
            lines.append(f"print f_{band}_{index}")
            lines.append("destroy all")
            index += 1
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator(folder, corner, behavioural, bands, vtunes, name):
    """Oscillator frequency at each band and tuning voltage, one deck each (a second transient
    in one deck restarts from a state the first left, which stalled the HBT pair)."""
    out = {}
    for band in bands:
        for vt in vtunes:
            tag = f"{name}_{band}_{vt:.3f}"
            log = spice.run(oscillator_deck(corner, behavioural, [band], [vt]), folder, tag, timeout=3600)
            values = spice.figures(log)
            key = f"f_{band}_0"
            if key not in values:
                raise spice.SpiceError(f"oscillator measure failed: band {band}, vtune {vt}")
            out[(band, vt)] = values[key]
    return out


def choose_band(folder, corner, behavioural, f_target, vdd):
    """Binary search over the band code with vtune held at vdd/2, as the band search does."""
    low, high = 0, 31
    measured = {}
    while high - low > 1:
        mid = (low + high) // 2
        measured.update(oscillator(folder, corner, behavioural, [mid], [vdd / 2], f"osc_band{mid}"))
        if measured[(mid, vdd / 2)] < f_target:
            low = mid
        else:
            high = mid
    for band in (low, high):
        if (band, vdd / 2) not in measured:
            measured.update(oscillator(folder, corner, behavioural, [band], [vdd / 2], f"osc_band{band}"))
    return min((low, high), key=lambda b: abs(measured[(b, vdd / 2)] - f_target)), measured


# PUMP

def pump_deck(corner, behavioural, vout):
    """Pump currents into a node held at vout: up alone, dn alone, neither, both."""
    needed = [c for b in ("bias", "cp") if b not in behavioural for c in CELLS[b]]
    lines = ["TumbleQuad pump currents", spice.header_text(corner), f".include {spice.STDCELLS}"]
    if needed:
        lines.append(spice.cells_text(needed))
    if behavioural:
        lines.append(spice.read_text(spice.ROOT / "benches/dev/behav/blocks.spice").replace("BEHAV_MMD_VVP", "").replace("BEHAV_MMD_ARGS", ""))
    lines += [
        "Vdd vdd 0 {vdd}", "Iref vdd iref 10u", "Rref_sh vdd iref 100meg",
        f"Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco hi vdd 0 {cell_name('bias', behavioural)}",
        "Vhi hi_s 0 {vdd}", "Xhi hi hi_s vdd 0 sg13g2_buf_1",
        "Vup up_s 0 0", "Xup up up_s vdd 0 sg13g2_buf_1", "Xupb upb up vdd 0 sg13g2_inv_1",
        "Vdn dn_s 0 0", "Xdn dn dn_s vdd 0 sg13g2_buf_1", "Xdnb dnb dn vdd 0 sg13g2_inv_1",
        f"Vout out 0 {vout}",
        f"Xcp up upb dn dnb out hi ib_cp vdd 0 {cell_name('cp', behavioural)}",
        ".control",
    ]
    vdd = corner_values(corner)
    for name, up, dn in (("none", 0, 0), ("up", 1, 0), ("dn", 0, 1)):
        lines += [f"alter vup dc = {vdd * up}", f"alter vdn dc = {vdd * dn}", "op",
                  f"let i_{name} = i(vout)", f"print i_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump(folder, corner, behavioural, vout):
    log = spice.run(pump_deck(corner, behavioural, vout), folder, "pump", timeout=600)
    i_none, i_up, i_dn = spice.require(spice.figures(log), "i_none", "i_up", "i_dn")
    # current the pump delivers into out is positive: Ioff sinks, up sources, dn sinks
    ioff = -i_none
    return {"ioff": ioff, "iup": i_up - i_none, "idn": -(i_dn - i_none)}


def charge_deck(corner, behavioural, vtune, lead, cycles=24):
    """PFD, pump and filter in lock with REF leading DIV by lead; prints the charge that the pump
    delivers into the filter over the last 8 reference cycles."""
    vdd = corner_values(corner)
    needed = [c for b in ("bias", "pfd", "cp", "lf") if b not in behavioural for c in CELLS[b]]
    lines = ["TumbleQuad pump charge", spice.header_text(corner), f".include {spice.STDCELLS}"]
    if needed:
        lines.append(spice.cells_text(needed))
    if behavioural:
        lines.append(spice.read_text(spice.ROOT / "benches/dev/behav/blocks.spice")
                     .replace("BEHAV_MMD_VVP", "").replace("BEHAV_MMD_ARGS", ""))
    ref = [2e-9 + k * T_REF for k in range(cycles)]
    lines += [
        "Vdd vdd 0 {vdd}", "Iref vdd iref 10u", "Rref_sh vdd iref 100meg",
        f"Xbias iref ib_vco ib_div ib_c2c ib_cml ib_cp vb_vco hi vdd 0 {cell_name('bias', behavioural)}",
        "Vhi hi_s 0 {vdd}", "Xhi hi hi_s vdd 0 sg13g2_buf_2", "Vlo lo_s 0 0", "Xlo lo lo_s vdd 0 sg13g2_buf_1",
        f"Vref ref_s 0 {_pwl(ref, vdd)}", "Rref ref_s ref_b 200", "Xref ref ref_b vdd 0 sg13g2_buf_2",
        f"Vdiv div_s 0 {_pwl([t + lead for t in ref], vdd)}", "Rdiv div_s div_b 200",
        "Xdiv div div_b vdd 0 sg13g2_buf_2",
        f"Xpfd ref div up upb dn dnb vdd 0 {cell_name('pfd', behavioural)}",
        f"Xcp up upb dn dnb cpout hi ib_cp vdd 0 {cell_name('cp', behavioural)}",
        "Vq cpout lfin 0",
        f"Xlf lfin vtune lo vdd 0 {cell_name('lf', behavioural)}",
        "Cvar vtune 0 0.15p",
        f".ic v(vtune)={vtune} v(lfin)={vtune} v(cpout)={vtune}",
    ]
    if "pfd" not in behavioural:
        lines.append(".ic v(xpfd.xu)={0} v(xpfd.xd)={0} v(xpfd.nu)={0} v(xpfd.nd)={0} v(xpfd.rst)=0".format(vdd))
    if "lf" not in behavioural:
        lines.append(f".ic v(xlf.n1)={vtune}")
    start, end = ref[-9] - 1e-9, ref[-1] - 1e-9
    lines += [
        f".options method=trap reltol={RELTOL}",
        ".control",
        f"tran 10p {ref[-1]:.4e} 0 10p",
        f"meas tran q integ i(vq) from={start:.5e} to={end:.5e}",
        "print q",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def _pwl(edges, vdd, edge=100e-12):
    points = ["0 0"]
    for t in edges:
        points += [f"{t:.5e} 0", f"{t + edge:.5e} {vdd}", f"{t + T_REF / 2:.5e} {vdd}",
                   f"{t + T_REF / 2 + edge:.5e} 0"]
    return "PWL(" + " ".join(points) + ")"


def pump_gain(folder, corner, behavioural, vtune, t_offset, spread=0.3e-9):
    """Charge a cycle against the lead of REF over DIV about the offset: the pump's gain in lock,
    which sets the loop gain (the pump delivers less charge in transient than its DC current)."""
    charge = {}
    for sign in (-1, 1):
        lead = t_offset + sign * spread
        log = spice.run(charge_deck(corner, behavioural, vtune, lead), folder, f"charge_{sign:+d}", timeout=1800)
        charge[sign] = spice.require(spice.figures(log), "q")[0] / 8
    # ngspice's i(vq) runs from cpout into the filter, so a longer up pulse gives more charge
    return (charge[1] - charge[-1]) / (2 * spread), charge


# LOOP RUNS

def ref_edges(first, stop, step_at=None, step=0.0):
    edges = first + T_REF * np.arange(int((stop - first) / T_REF) + 2)
    edges = edges[edges > 1.5e-9]
    if step_at is not None:
        edges = np.where(edges >= step_at, edges + step, edges)
    return [float(t) for t in edges if t < stop]


def load_waves(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10:
        raise measure.MeasureError(f"{path}: no waveform data")
    return data


def compile_mash(folder):
    vvp = Path(folder) / "tq_mash_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tq_mash_cosim", "-o", str(vvp),
                    str(spice.ROOT / "rtl/tq_mash_cosim.sv"), str(spice.ROOT / "rtl/tq_mash.sv")],
                   check=True)
    return str(vvp)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/loop_tt")
    parser.add_argument("--behavioural", default="", help="blocks left behavioural (development)")
    parser.add_argument("--stop", type=float, default=T_STOP)
    args = parser.parse_args(argv)

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", args.out)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    behavioural = tuple(b for b in args.behavioural.split(",") if b)
    vdd = corner_values(corner)
    stop = args.stop

    n_ratio_target = LO_MHZ * 1e6 / F_REF
    nint = int(n_ratio_target)
    frac = mash.frac_word(n_ratio_target - nint)
    n_ratio = mash.ratio(frac, nint)
    f_vco = 2 * n_ratio * F_REF
    t_vco = 1 / f_vco

    mash_vvp = compile_mash(folder)
    mmd_vvp = ""
    if "mmd" in behavioural:
        mmd_vvp = str(folder / "mmd_behav.vvp")
        subprocess.run(["iverilog", "-g2012", "-s", "mmd_behav", "-o", mmd_vvp,
                        str(spice.ROOT / "benches/dev/behav/mmd_behav.sv"),
                        str(spice.ROOT / "rtl/tq_mash_cosim.sv"), str(spice.ROOT / "rtl/tq_mash.sv")],
                       check=True)

    # OSCILLATOR GAIN AT THE LOCK VOLTAGE
    # A chord across mid-window finds the lock voltage, and a second chord of +-50 mV about it gives
    # the gain there: the varactor's gain changes by a factor of two across the window.
    band, band_table = choose_band(folder, corner, behavioural, f_vco, vdd)
    v_a, v_b = vdd / 2 - 0.1, vdd / 2 + 0.1
    tuning = oscillator(folder, corner, behavioural, [band], [v_a, v_b], "osc_chord")
    slope = (tuning[(band, v_b)] - tuning[(band, v_a)]) / (v_b - v_a)
    if slope <= 0:
        raise measure.MeasureError(f"oscillator gain {slope:.3g} Hz/V is not positive")
    v_lock = v_a + (f_vco - tuning[(band, v_a)]) / slope
    v_a = min(max(v_lock - 0.05, WINDOW_MARGIN), vdd - WINDOW_MARGIN - 0.1)
    v_b = v_a + 0.1
    tuning = oscillator(folder, corner, behavioural, [band], [v_a, v_b], "osc_gain")
    f_a, f_b = tuning[(band, v_a)], tuning[(band, v_b)]
    kvco = (f_b - f_a) / (v_b - v_a)
    if kvco <= 0:
        raise measure.MeasureError(f"oscillator gain {kvco:.3g} Hz/V is not positive")
    vtune0 = v_a + (f_vco - f_a) / kvco

    # PUMP CURRENTS AT THE LOCK VOLTAGE
    currents = pump(folder, corner, behavioural, vtune0)
    t_offset = currents["ioff"] / currents["iup"] * T_REF
    icp, _ = pump_gain(folder, corner, behavioural, vtune0, t_offset)
    if not 0 < icp < 2 * currents["iup"]:
        raise measure.MeasureError(f"pump gain {icp:.3g} A is not plausible against Iup {currents['iup']:.3g} A")

    # MASH PRESET
    plus = mash.plusargs(frac, nint, MASH_START)
    mash_args = dict(a[1:].split("=", 1) for a in plus)
    p_seq = mash.sequence(frac, MASH_START + 4096, nint)[MASH_START:]

    common = dict(nint=nint, frac=frac, band=band, trim=16, maxstep=MAXSTEP, behavioural=behavioural,
                  mash_vvp=mash_vvp, mash_args=mash_args, mmd_vvp=mmd_vvp)

    # PRE-RUNS: PUMP OFF. The first corrects the preset for the loaded oscillator's frequency,
    # the second gives the divided edges that the run will have up to the first pump pulse.
    vtune1 = vtune0
    for index, pre_stop in enumerate((70e-9, 110e-9)):
        pre = LoopSetup(vtune=vtune1, cp_en=0, ref_edges=ref_edges(5e-9, pre_stop), stop=pre_stop,
                        save=("div", "xa.outp", "xa.outn"), wrdata=f"pre{index}.dat", **common)
        spice.run(deck(pre, corner), folder, f"pre{index}", timeout=3600)
        waves = load_waves(folder / f"pre{index}.dat")
        t = waves[:, 0]
        div_pre = measure.rising_edges(t, waves[:, 1], vdd / 2)
        tank = measure.rising_edges(t, waves[:, 2] - waves[:, 3], 0.0)
        tank = tank[tank > 30e-9]
        if len(tank) < 20 or len(div_pre) < 4:
            raise measure.MeasureError("pre-run: the oscillator or the divider did not run")
        f_pre = (len(tank) - 1) / (tank[-1] - tank[0])
        if index == 0:
            vtune1 = vtune1 + (f_vco - f_pre) / kvco

    # REFERENCE PHASE: REF leads DIV by the offset, less the excess phase of the commanded modulus
    lag, _ = measure.align_modulus(div_pre, p_seq, 2 * t_vco, after=15e-9)
    excess = measure.excess_phase(p_seq, lag, n_ratio, len(p_seq) - abs(lag))
    k0 = int(np.searchsorted(div_pre, 25e-9))
    first_ref = div_pre[k0] - t_offset - 2 * t_vco * excess[k0]

    # The divider's first edges come at irregular times while it starts, and a divided edge with
    # no reference edge ahead of it leaves DN set, so the PFD runs a cycle behind. The periodic
    # reference starts at edge k0; each divided edge before it gets a short reference pulse right
    # after it, which clears the PFD.
    edges = ref_edges(first_ref, stop, T_STEP, STEP)
    starts = div_pre[div_pre < edges[0] - 2e-9]
    gaps = np.diff(np.append(starts, edges[0]))
    # within a cluster of edges DN simply stays set, so the last edge of a cluster takes the pulse
    early = [(float(t) + 0.3e-9, float(min(1e-9, 0.4 * gap))) for t, gap in zip(starts, gaps) if gap > 0.6e-9]
    edges = early + edges

    # MAIN RUN
    main_run = LoopSetup(vtune=vtune1, cp_en=1, ref_edges=edges,
                         stop=stop, wrdata="loop.dat", **common)
    usage_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck(main_run, corner), folder, "loop", timeout=3 * 3600)
    usage_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage_after.ru_utime - usage_before.ru_utime
    timepoints = spice.figures(log.replace("Transient timepoints =", "transient_timepoints ="))
    waves = load_waves(folder / "loop.dat")
    result = analyse(waves, vdd, p_seq, n_ratio, t_vco, kvco, icp, stop, folder)
    result.update(band=band, vtune_preset=vtune1, f_pre_mhz=f_pre / 1e6, icp_lock_ua=icp * 1e6, kvco_mhz_per_v=kvco / 1e6, icp_up_ua=currents["iup"] * 1e6,
                  icp_dn_ua=currents["idn"] * 1e6, ioff_ua=currents["ioff"] * 1e6, cpu_s=cpu,
                  timepoints=timepoints.get("transient_timepoints", float("nan")))
    for key in ("locked", "step_error_pct", "static_offset_ns", "settling_time_us", "slips",
                "count_errors", "vtune_min", "vtune_max", "kvco_mhz_per_v", "icp_lock_ua", "icp_up_ua", "icp_dn_ua",
                "ioff_ua", "band", "vtune_preset", "cpu_s", "timepoints"):
        print(f"{key} = {result[key]:.6g}")
    (folder / "loop_result.json").write_text(json.dumps(result, indent=1, default=float))
    return 0


def analyse(waves, vdd, p_seq, n_ratio, t_vco, kvco, icp, stop, folder):
    t, ref_v, div_v, vtune = waves[:, 0], waves[:, 1], waves[:, 2], waves[:, 3]
    ref = measure.rising_edges(t, ref_v, vdd / 2)
    div = measure.rising_edges(t, div_v, vdd / 2)
    ref = ref[ref > T_SETTLED]
    r, index, slips = measure.pair_edges(ref, div)
    lag, count_errors = measure.align_modulus(div, p_seq, 2 * t_vco, after=T_SETTLED)
    excess = measure.excess_phase(p_seq, lag, n_ratio, len(div))
    phase = (div[index] - r) - 2 * t_vco * excess[index]

    # The static offset is the mean over the last 0.4 us. The model's response is referred to its
    # own mean over the same stretch, so both carry the same residue of the slow filter zero.
    late = r > stop - 0.4e-6
    static = float(np.mean(phase[late]))
    error = phase - static
    after = r >= T_STEP
    model = loopmodel.Loop(icp=icp, kvco=2 * np.pi * kvco, n_ratio=n_ratio, f_ref=F_REF)
    model_error = loopmodel.step_error(model, STEP, r[after] - r[after][0])
    model_error = model_error - model_error[late[after]].mean()
    figures = measure.lock_figures(r, error, STEP, T_STEP, SETTLE_BAND)
    gap = measure.step_error_pct(r[after], error[after], model_error, STEP)

    running = t > T_SETTLED
    v_lo, v_hi = float(vtune[running].min()), float(vtune[running].max())
    in_window = WINDOW_MARGIN <= v_lo and v_hi <= vdd - WINDOW_MARGIN
    locked = int(figures["locked"] and slips == 0 and in_window)
    np.savez(folder / "lock_trace.npz",
             t_edge=r, error=error, model_t=r[after], model_error=model_error,
             t=t[::50], vtune=vtune[::50])
    return {
        "locked": locked, "step_error_pct": gap, "static_offset_ns": static * 1e9,
        "settling_time_us": figures["settle_time"] * 1e6, "slips": slips, "count_errors": count_errors,
        "vtune_min": v_lo, "vtune_max": v_hi,
    }


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, subprocess.CalledProcessError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
