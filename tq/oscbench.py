import sys
from pathlib import Path

import numpy as np

from tq import measure, spice

SWEEP_DECK = spice.ROOT / "benches/osc.sp"
CELLS = ["tq_bias", "tq_vco", "tq_coil", "tq_div2", "tq_c2c", "tq_dv23cml"]

BANDS = 32
ROWS = (0, 2, 1)                 # vlow, vtop, then vmid
WINDOW_MARGIN = 0.35             # tuning window: 0.35 V to vdd - 0.35 V
SWEEP = {"tstart": 20e-9, "dwell": 2.6e-9, "slow": 0.7e-9, "tlevel": 12e-9, "tpush": 12e-9}
READ = 1.2e-9                    # each step is read over its last 1.2 ns (5 or 6 cycles)
PUSH_BAND = 16                   # the band that the sweep ends on
WIRE_FF = 20.0                   # the bench's own wire on vtune


def gray(n):
    return n ^ (n >> 1)


def schedule():
    """(row, band, start, end) of each step, as benches/osc.sp plays them: rows 0, 2 and 1 of
    the band table in turn (vlow, vtop, vmid). A step that turns bit k off lasts k * slow
    longer than dwell."""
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
    return steps


def seconds(value):
    return f"{value * 1e9:.6g}n"


def window(t, values, end):
    inside = (t >= end - READ) & (t <= end)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"too few samples before {end:.4g} s")
    return values[inside]


# SWEEP

def sweep(corner, folder):
    params = {name: seconds(value) for name, value in SWEEP.items()}
    spice.run(spice.bench_deck(SWEEP_DECK, corner, params, CELLS), folder, "osc", timeout=3600)
    t, (vd, ivt, iosc) = measure.read_wrdata(Path(folder) / "osc_wave.txt", 3)
    edges = measure.rising_edges(t, vd, 0.0)
    steps = schedule()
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

    # vdd +5% and -5% after the sweep, at its last band
    ends = [steps[-1][3] + k * SWEEP["tpush"] for k in (1, 2)]
    push = [measure.mean_frequency(edges, end - READ, end, least=4) / 1e6 for end in ends]
    return measure.band_table(table), swing, current, loads, push


# FIGURES

def figures(corner, folder):
    vdd = spice.corner_vdd(corner)
    voltages = [WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN]
    table, swing, current, loads, push = sweep(corner, folder)
    low = measure.chord_gain(table, voltages, 0, 1)
    high = measure.chord_gain(table, voltages, 1, 2)
    moves = [voltages[2] - voltages[0], voltages[1] - voltages[2]]
    load = [q / dv * 1e15 - WIRE_FF for q, dv in zip(loads, moves)]
    reference = table[1, PUSH_BAND]
    np.savetxt(Path(folder) / "band_table.csv", np.column_stack([voltages, table]), delimiter=",",
               header="vtune_v," + ",".join(f"band{k}_mhz" for k in range(BANDS)), comments="")
    return {
        "lo_min_mhz": table.min() / 2,
        "lo_max_mhz": table.max() / 2,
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
    }


def main(argv=None):
    return spice.bench_command("osc", "oscillator bench: band table, gain and supply pushing", "build/osc", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
