import sys
from pathlib import Path

import numpy as np

from tq import measure, spice

SWEEP_DECK = spice.ROOT / "benches/osc.sp"
CELLS = ["tq_bias", "tq_vco", "tq_coil", "tq_div2", "tq_c2c", "tq_dv23cml"]

BANDS = 32
ROWS = (0, 2, 1)                 # vlow, vtop, then vmid
WINDOW_MARGIN = 0.35             # tuning window: 0.35 V to vdd - 0.35 V
SWEEP = {"ten": 1e-9, "tstart": 55e-9, "dwell": 2.6e-9, "slow": 0.7e-9, "tlevel": 12e-9, "tpush": 12e-9,
         "ttrim": 5e-9}
READ = 1.2e-9                    # each step is read over its last 1.2 ns (5 or 6 cycles)
PUSH_BAND = 16                   # the band that the sweep ends on
TOP = (2, 31)                    # vtop and band 31: the highest frequency, read again at trim code 31
WIRE_FF = 20.0                   # the bench's own wire on vtune


def gray(n):
    return n ^ (n >> 1)


def schedule():
    """(row, band, start, end) of each step, as benches/osc.sp plays them: rows 0, 2 and 1 of
    the band table in turn (vlow, vtop, vmid). A step that turns bit k off lasts k * slow
    longer than dwell, and the step after TOP waits while the trim goes to code 31 and back."""
    steps, now, previous = [], SWEEP["tstart"], None
    for level, row in enumerate(ROWS):
        if level:
            now += SWEEP["tlevel"]
        order = range(BANDS) if level % 2 == 0 else range(BANDS - 1, -1, -1)
        for m in order:
            band = gray(m)
            turned_off = band & ~previous if previous is not None else 0
            length = SWEEP["dwell"] + max(turned_off.bit_length() - 1, 0) * SWEEP["slow"]
            steps.append((row, band, now, now + length))
            now, previous = now + length, band
            if (row, band) == TOP:
                now += 2 * SWEEP["ttrim"]
    return steps


def seconds(value):
    return f"{value * 1e9:.6g}n"


def window(t, values, end):
    inside = (t >= end - READ) & (t <= end)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"too few samples before {end:.4g} s")
    return values[inside]


# SWEEP

def sweep(corner, folder, vdd):
    params = {name: seconds(value) for name, value in SWEEP.items()}
    log = spice.run(spice.bench_deck(SWEEP_DECK, corner, params, CELLS), folder, "osc", timeout=3600)
    tail, en_high = spice.require(spice.figures(log), "tail_dc_v", "en_dc_v")
    if en_high < 0.9 * vdd:
        raise measure.MeasureError(f"en at {en_high:.3f} V in the operating point, which must have it high")
    t, (vd, ivt, iosc, vdiv, en) = measure.read_wrdata(Path(folder) / "osc_wave.txt", 5)
    edges = measure.rising_edges(t, vd, 0.0)
    steps = schedule()

    # start-up from en on band 0 at vlow, settled before the first step ends
    enabled = measure.rising_edges(t, en, vdd / 2)
    if len(enabled) != 1:
        raise measure.MeasureError(f"en rises {len(enabled)} times")
    startup, _ = measure.start_up_time(t, vd, enabled[0], steps[0][3])

    # The divider must run through the whole sweep, or its load is not the loop's.
    divided = measure.inside(measure.rising_edges(t, vdiv, 0.0), SWEEP["tstart"], t[-1])
    counts = measure.cycle_counts(edges, divided)
    if np.any(counts != 2):
        raise measure.MeasureError(f"divided periods of {sorted(set(counts.tolist()))} oscillator cycles")

    table = np.full((len(ROWS), BANDS), np.nan)
    for row, band, _, end in steps:
        table[row, band] = measure.mean_frequency(edges, end - READ, end, least=4) / 1e6
    swing = min(np.ptp(window(t, vd, end)) for *_, end in steps)
    current = [-np.mean(window(t, iosc, end)) * 1e3 for *_, end in steps]

    # the two moves of vtune: charge drawn from vt_s, less the ripple current before
    loads = []
    for first in (32, 64):
        start, stop = steps[first][2] - SWEEP["tlevel"], steps[first][2]
        baseline = np.mean(window(t, ivt, start))
        loads.append(-measure.charge(t, ivt, start, stop - READ, baseline))

    # trim code 31 at the top and at the last band, then vdd +5% and -5% there at code 0
    top = [end for row, band, _, end in steps if (row, band) == TOP][0] + SWEEP["ttrim"]
    ends = [top] + [steps[-1][3] + SWEEP["ttrim"] + k * SWEEP["tpush"] for k in (0, 1, 2)]
    after = [measure.mean_frequency(edges, end - READ, end, least=4) / 1e6 for end in ends]
    return measure.band_table(table), swing, current, loads, after, startup, tail


# FIGURES

def figures(corner, folder):
    vdd = spice.corner_vdd(corner)
    voltages = [WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN]
    table, swing, current, loads, (top, trim, *push), startup, tail = sweep(corner, folder, vdd)
    highest = np.unravel_index(np.argmax(table), table.shape)
    if highest != TOP:
        raise measure.MeasureError(f"the highest frequency is at row {highest[0]}, band {highest[1]}, not at "
                                   f"row {TOP[0]}, band {TOP[1]}, where it is read at trim code 31")
    low = measure.chord_gain(table, voltages, 0, 1)
    high = measure.chord_gain(table, voltages, 1, 2)
    moves = [voltages[2] - voltages[0], voltages[1] - voltages[2]]
    load = [q / dv * 1e15 - WIRE_FF for q, dv in zip(loads, moves)]
    reference = table[1, PUSH_BAND]
    np.savetxt(Path(folder) / "band_table.csv", np.column_stack([voltages, table]), delimiter=",",
               header="vtune_v," + ",".join(f"band{k}_mhz" for k in range(BANDS)), comments="")
    return {
        "lo_min_mhz": table.min() / 2,
        "lo_max_mhz": top / 2,
        "overlap_min_pct": measure.band_overlap_pct(table).min(),
        "band_step_min_mhz": measure.least_band_step(table),
        "f_osc_min_mhz": table.min(),
        "f_osc_max_mhz": table.max(),
        "kvco_low_min_mhz_per_v": low.min(),
        "kvco_high_min_mhz_per_v": high.min(),
        "kvco_max_mhz_per_v": max(low.max(), high.max()),
        "vdd_push_up_mhz": push[0] - reference,
        "vdd_push_down_mhz": push[1] - reference,
        "vdd_push_mhz": max(abs(push[0] - reference), abs(push[1] - reference)),
        "vtune_load_window_ff": load[0],
        "vtune_load_upper_ff": load[1],
        "vpp_min": swing,
        "iosc_min_ma": min(current),
        "iosc_max_ma": max(current),
        "trim_pull_mhz": trim - reference,
        "trim_pull_top_mhz": top - table[TOP],
        "startup_ns": startup * 1e9,
        "tail_dc_v": tail,
    }


def main(argv=None):
    return spice.bench_command("osc", "oscillator bench: band table, gain, supply pushing, trim pull and start-up",
                               "build/osc", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
