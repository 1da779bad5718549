import sys
from pathlib import Path

import numpy as np

from tq import measure, spice

LOCK_DECK = spice.ROOT / "benches/pump.sp"
CURVE_DECK = spice.ROOT / "benches/pump_curve.sp"
VCO_DECK = spice.ROOT / "benches/pump_vco.sp"
CELLS = ["tq_bias", "tq_pfd", "tq_cp", "tq_lf", "tq_vco", "tq_coil", "tq_div2", "tq_c2c", "tq_dv23cml"]

PERIOD = 9.615e-9                # the decks' reference period (104 MHz)
F_REF = 1 / PERIOD
FIRST_REF = 2e-9                 # REF's first rising edge at the source
OPEN = 1e-9                      # a cycle's charge is counted from 1 ns before its REF edge
EDGE = 100e-12
WINDOW_MARGIN = 0.35             # tuning window: 0.35 V to vdd - 0.35 V
BAND = 16                        # the lock point is this band at vdd/2
DELTA = 0.05                     # the oscillator's chord runs from vdd/2 - DELTA to vdd/2 + DELTA
VCO_TIMES = {"tstart": 20e-9, "tphase": 20e-9}
READ = 8e-9                      # frequencies are read over the last 8 ns of a phase
WIRE_FF = 20.0                   # the oscillator deck's own wire on vtune
LEAD_GUESS = 1.44e-9             # Ioff / Icp x Tref
STEP = 0.3e-9
LEADS = np.linspace(0.4e-9, 2.5e-9, 8)
SETTLE = 5                       # cycles at the offset before anything is read
LOCK_CYCLES = 9                  # the lock run reads its last LOCK_READ cycles
LOCK_READ = 5
HARMONICS = (1, 2, 3)


def seconds(value):
    return f"{value * 1e9:.6g}n"


def bounds(cycles):
    return FIRST_REF - OPEN + PERIOD * np.arange(cycles + 1)


def write_divided(folder, leads):
    """The divided clock as time-value pairs (0 or 1, the deck scales by vdd): one rising edge
    a cycle at REF's edge plus that cycle's lead, high for half a period."""
    points = [(0.0, 0.0)]
    for k, lead in enumerate(leads):
        rise = FIRST_REF + k * PERIOD + lead
        points += [(rise, 0.0), (rise + EDGE, 1.0), (rise + PERIOD / 2, 1.0), (rise + PERIOD / 2 + EDGE, 0.0)]
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "pump_div.txt").write_text("".join(f"{t:.9e} {v:g}\n" for t, v in points))


def band_bits(band):
    return {f"b{k}": (band >> k) & 1 for k in range(5)}


def run(deck, corner, folder, name, params):
    params = dict(params, per=seconds(PERIOD))
    spice.run(spice.bench_deck(deck, corner, params, CELLS), folder, name, timeout=3600)


# OSCILLATOR

def oscillator(corner, folder, vdd):
    """Gain and vtune load of the loaded oscillator at the lock point, from a step of vtune
    through 1 kohm."""
    va, vb = vdd / 2 - DELTA, vdd / 2 + DELTA
    tstart, tphase = VCO_TIMES["tstart"], VCO_TIMES["tphase"]
    stop = tstart + 2 * tphase
    params = dict(band_bits(BAND), va=va, vb=vb, tstart=seconds(tstart), tphase=seconds(tphase))
    run(VCO_DECK, corner, folder, "pump_vco", params)
    t, (vd, ivt) = measure.read_wrdata(Path(folder) / "pump_vco.txt", 2)
    edges = measure.rising_edges(t, vd, 0.0)
    f_a = measure.mean_frequency(edges, tstart - READ, tstart - 1e-9)
    f_b = measure.mean_frequency(edges, stop - READ, stop - 1e-9)

    # charge from the vtune source for the step, less the ripple current before it
    baseline = measure.charge(t, ivt, tstart - READ, tstart) / READ
    moved = -measure.charge(t, ivt, tstart, stop - 1e-9, baseline)
    return {"kvco": (f_b - f_a) / (vb - va), "f_osc": (f_a + f_b) / 2,
            "load": moved / (vb - va) - WIRE_FF * 1e-15, "leak": -baseline}


# CHARGE OF EACH CYCLE

def _read_curve(folder, name):
    t, waves = measure.read_wrdata(Path(folder) / "pump_curve.txt", 5)
    return t, waves[:3]


def step_response(charge, out, first, count, reference):
    """Gain and output capacitance from count cycles after a lead step at cycle first, with
    cycles reference (a slice) before the step as the baseline."""
    rise = np.diff(out)
    extra = charge[first:first + count] - charge[reference].mean()
    moved = rise[first:first + count] - rise[reference].mean()
    return measure.step_gain(extra, moved, STEP)


def curve_run(corner, folder, name, vt0, load, lead0, capacitance):
    """Net charge of a single cycle at each lead, the pump output's own capacitance included.
    Each test cycle is followed by one cycle at lead0."""
    sequence = [lead0] * SETTLE
    tests = []
    for lead in LEADS:
        tests.append(len(sequence))
        sequence += [lead, lead0]
    write_divided(folder, sequence)
    stop = FIRST_REF + (len(sequence) + 0.5) * PERIOD
    run(CURVE_DECK, corner, folder, name, dict(vt0=vt0, cvar=f"{load:.4g}", tstop=seconds(stop)))
    t, (current, out, _) = _read_curve(folder, name)
    edges = bounds(len(sequence))
    charge = measure.cycle_charges(t, current, edges)
    rise = np.diff(np.interp(edges, t, out))
    return np.array([charge[k] + capacitance * rise[k] for k in tests])


def offset_run(corner, folder, vt0, load):
    """The lead at which a cycle's net charge is zero, and the gain, at the lock point."""
    settle, after = 8, 8
    sequence = [LEAD_GUESS] * settle + [LEAD_GUESS + STEP] * after
    write_divided(folder, sequence)
    stop = FIRST_REF + (len(sequence) + 0.5) * PERIOD
    run(CURVE_DECK, corner, folder, "pump_offset", dict(vt0=vt0, cvar=f"{load:.4g}", tstop=seconds(stop)))
    t, (current, out, _) = _read_curve(folder, "pump_offset")
    edges = bounds(len(sequence))
    charge = measure.cycle_charges(t, current, edges)
    levels = np.interp(edges, t, out)
    reference = slice(settle - 4, settle)
    gain, capacitance = step_response(charge, levels, settle, after, reference)
    net = charge[reference].mean() + capacitance * np.diff(levels)[reference].mean()
    return {"lead0": LEAD_GUESS - net / gain, "gain": gain, "capacitance": capacitance,
            "first": charge[settle] - charge[reference].mean(),
            "third": charge[settle + 2] - charge[reference].mean()}


# HELD LEAD INTO THE OSCILLATOR

def lock_run(corner, folder, vt0, lead0, kvco):
    write_divided(folder, [lead0] * (LOCK_CYCLES + 1))
    stop = FIRST_REF + (LOCK_CYCLES + 0.5) * PERIOD
    run(LOCK_DECK, corner, folder, "pump", dict(band_bits(BAND), vt0=vt0, tstop=seconds(stop), maxstep="4p"))
    t, (current, _, vtune, vd) = measure.read_wrdata(Path(folder) / "pump_lock.txt", 4)
    edges = bounds(LOCK_CYCLES)
    start = edges[LOCK_CYCLES - LOCK_READ]
    f_osc = measure.mean_frequency(measure.rising_edges(t, vd, 0.0), start, edges[-1])
    tones = {n: measure.ripple_amplitude(t, vtune, n * F_REF, start, n * LOCK_READ) for n in HARMONICS}
    fast_cycles = int(LOCK_READ * PERIOD * 2 * f_osc) - 1
    fast = measure.ripple_amplitude(t, vtune, 2 * f_osc, start, fast_cycles)
    spurs = {n: measure.fm_spur_dbc(tones[n], kvco, n * F_REF) for n in HARMONICS}
    charge = measure.cycle_charges(t, current, edges)[LOCK_CYCLES - LOCK_READ:]
    inside = (t >= start) & (t <= edges[-1])
    return {"f_osc": f_osc, "tones": tones, "fast": fast, "spurs": spurs,
            "lock_charge": charge.mean(), "vtune_mean": vtune[inside].mean(),
            "vtune_pp": np.ptp(vtune[inside])}


# FIGURES

def figures(corner, folder):
    vdd = spice.corner_vdd(corner)
    folder = Path(folder)
    osc = oscillator(corner, folder, vdd)
    if not osc["kvco"] > 0:
        raise measure.MeasureError(f"oscillator gain {osc['kvco']:.3g} Hz/V is not positive")
    middle = offset_run(corner, folder, vdd / 2, osc["load"])
    ends = {side: curve_run(corner, folder, f"pump_curve_{side}", vt0, osc["load"], middle["lead0"],
                            middle["capacitance"])
            for side, vt0 in (("low", WINDOW_MARGIN), ("high", vdd - WINDOW_MARGIN))}
    lock = lock_run(corner, folder, vdd / 2, middle["lead0"], osc["kvco"])

    curve = np.column_stack([LEADS * 1e9, ends["low"] * 1e15, ends["high"] * 1e15])
    np.savetxt(folder / "pump_curve.csv", curve, delimiter=",", comments="",
               header=f"lead_ns,charge_fc_at_{WINDOW_MARGIN:g}V,charge_fc_at_{vdd - WINDOW_MARGIN:g}V")
    out = {
        "ref_spur_dbc": max(lock["spurs"].values()),
        "spur_fref_dbc": lock["spurs"][1],
        "spur_2fref_dbc": lock["spurs"][2],
        "spur_3fref_dbc": lock["spurs"][3],
        "ripple_fref_mv": lock["tones"][1] * 1e3,
        "ripple_2fvco_mv": lock["fast"] * 1e3,
        "vtune_pp_mv": lock["vtune_pp"] * 1e3,
        "vtune_lock_v": lock["vtune_mean"],
        "lock_charge_fc": lock["lock_charge"] * 1e15,
        "f_osc_mhz": lock["f_osc"] / 1e6,
        "kvco_mhz_per_v": osc["kvco"] / 1e6,
        "vtune_load_ff": osc["load"] * 1e15,
        "vtune_leak_ua": osc["leak"] * 1e6,
        "lead_offset_ns": middle["lead0"] * 1e9,
        "icp_loop_ua": middle["gain"] * 1e6,
        "cp_out_ff": middle["capacitance"] * 1e15,
        "step_first_fc": middle["first"] * 1e15,
        "step_third_fc": middle["third"] * 1e15,
    }
    for side in ("low", "high"):
        slope, _, departure = measure.line_departure(LEADS, ends[side])
        out[f"slope_{side}_ua"] = slope * 1e6
        out[f"departure_{side}_fc"] = departure * 1e15
    return out


def main(argv=None):
    return spice.bench_command("pump", "pump bench: PFD, pump and filter into the oscillator, DIV from a file at the measured lead", "build/pump", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
