import sys
from pathlib import Path

import numpy as np

from tq import measure, spice

DECK = spice.ROOT / "benches/div2.sp"
CELLS = ["tq_div2"]              # the others are schematics that the deck includes itself

FREQUENCIES = (4.800e9, 4.967e9)
CODES = range(32)
TSTART = 8e-9
SETTLE = 1.2e-9                  # left out after each code step; 1.0 ns moved no code by 0.01 deg at tt
WINDOW = 2.5e-9                  # six LO cycles at 2400 MHz
TSEG = SETTLE + WINDOW
MAXSTEP = "4p"


def simulate(corner, folder, frequency):
    params = {"fin": frequency, "tstart": TSTART, "tseg": TSEG, "maxstep": MAXSTEP}
    deck = spice.bench_deck(DECK, corner, params, CELLS)
    name = f"div2_{frequency / 1e6:.0f}"
    # about 3 CPU minutes alone; at nice 10 beside the main run its wall time follows that run's load,
    # so it may take the bench's whole hour
    spice.run(deck, folder, name, timeout=3600)
    columns = measure.read_waves(Path(folder) / "div2.txt",
                                 ("time", "v(ckp)", "v(ckn)", "v(ip)", "v(in)", "v(qp)", "v(qn)"),
                                 min_rows=1000)
    return columns["time"], {name[2:-1]: columns[name] for name in columns if name != "time"}


def segment(t, waves, start, stop):
    """I/Q error of one trim code from the differential crossings at the divider's outputs."""
    clock, _ = measure.crossings(t, waves["ckp"], waves["ckn"])
    i_rise, i_fall = measure.crossings(t, waves["ip"], waves["in"])
    q_rise, q_fall = measure.crossings(t, waves["qp"], waves["qn"])
    i_rise = measure.inside(i_rise, start, stop)
    counts = measure.cycle_counts(measure.inside(clock, start, stop), i_rise)
    if len(counts) < 4 or np.any(counts != 2):
        raise measure.MeasureError(f"the divider does not divide by two: {sorted(set(counts))} "
                                   f"clock cycles in a period of I from {start:.3g} s")
    cycle = measure.period(i_rise)
    first, last = i_rise[0], i_rise[-1]
    rise = measure.delay_deg(i_rise, measure.inside(q_rise, first, last + cycle), cycle, group=2) - 90
    fall = measure.delay_deg(measure.inside(i_fall, first, last), measure.inside(q_fall, first, last + cycle),
                             cycle, group=2) - 90
    return rise, fall


def sweep(corner, folder, frequency):
    t, waves = simulate(corner, folder, frequency)
    errors = []
    for code in CODES:
        start = TSTART + code * TSEG + SETTLE
        errors.append(segment(t, waves, start, start + WINDOW))
    return np.array(errors)


def figures(corner, folder):
    out = {}
    residuals = []
    steps = []
    for frequency in FREQUENCIES:
        errors = sweep(corner, folder, frequency)
        worse = np.abs(errors).max(axis=1)
        best = int(np.argmin(worse))
        mean = errors.mean(axis=1)
        tag = f"{frequency / 1e6:.0f}"
        out[f"best_code_{tag}"] = best
        out[f"phase_err_best_{tag}_deg"] = worse[best]
        out[f"err_rise_best_{tag}_deg"] = errors[best, 0]
        out[f"err_fall_best_{tag}_deg"] = errors[best, 1]
        out[f"trim_code0_{tag}_deg"] = mean[0]
        out[f"trim_code31_{tag}_deg"] = mean[-1]
        out[f"trim_step_max_{tag}_deg"] = np.abs(np.diff(mean)).max()
        out[f"trim_step_min_{tag}_deg"] = np.abs(np.diff(mean)).min()
        residuals.append(worse[best])
        steps.append(out[f"trim_step_max_{tag}_deg"])
    out["phase_err_best_deg"] = max(residuals)
    out["trim_step_max_deg"] = max(steps)
    return out


def main(argv=None):
    return spice.bench_command("div2", "tq_div2 alone: I/Q error over every trim code at both clock ends",
                               "build/div2/run", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
