import os
import sys
from pathlib import Path

import numpy as np

from tq import measure, spice

DECK = spice.ROOT / "benches/iq.sp"
CELLS = ["tq_bias", "tq_vco", "tq_coil", "tq_div2", "tq_c2c", "tq_dv23cml"]

CODES = (16, 0, 31)              # the untrimmed code first, where the run has settled longest
UNTRIMMED = 16
OSC_MHZ = (4800.0, 4967.0)
TOSC = 12e-9                     # oscillator start and buffer bias settling
SETTLE = 6.5e-9                  # left out after each code step; after the step from 0 to 31 the buffers settle in about 5.8 ns at slow_cold
# The window holds at least nine rising edges of I at 2400 MHz and at most ten at 2483.5 MHz, so every
# segment is measured over exactly four pairs of LO cycles.
WINDOW = 4e-9
TSEG = SETTLE + WINDOW           # one trim code
MAXSTEP = "4p"                   # about 100 steps a LO cycle; 3 ps moved no figure by 0.02 degrees

# Band and tuning voltage at each corner, for an oscillator near the middle of 4800 to 4967 MHz
TUNING = {
    "tt": (17, 0.6),
    "slow": (24, 0.6),
    "fast": (9, 0.6),
    "slow_cold": (24, 0.6),
    "fast_hot_low": (9, 0.6),
    "fast_dev_slow_rc": (24, 0.6),
    "slow_dev_fast_rc": (9, 0.6),
}

WAVES = ("outp", "outn", "ip", "in", "qp", "qn", "lo_ip", "lo_in", "lo_qp", "lo_qn", "iquad")


def read_waves(path):
    columns = measure.read_waves(path, ("time",) + tuple(f"v({name})" for name in WAVES[:-1]) + ("i(vquad)",),
                                 min_rows=1000)
    waves = {name: columns[f"v({name})"] for name in WAVES[:-1]}
    waves["iquad"] = columns["i(vquad)"]
    return columns["time"], waves


def simulate(corner, folder, name, codes, segments, seed=None):
    band, vtune = TUNING[corner]
    a, b, c = (list(codes) * 3)[:3]
    params = {"band": band, "vtune": vtune, "code_a": a, "code_b": b, "code_c": c,
              "tosc": TOSC, "tseg": TSEG, "tstop": TOSC + segments * TSEG, "maxstep": MAXSTEP}
    deck = spice.mismatch_deck(spice.bench_deck(DECK, corner, params, CELLS), corner, seed)
    spice.run(deck, folder, name, timeout=1800)
    return read_waves(Path(folder) / "iq.txt")


# ONE TRIM CODE

def segment(t, waves, start, stop, vdd):
    """Figures of one trim code over whole LO cycles from start to stop."""
    clock, _ = measure.crossings(t, waves["outp"], waves["outn"])
    i_rise, i_fall = measure.crossings(t, waves["ip"], waves["in"])
    q_rise, q_fall = measure.crossings(t, waves["qp"], waves["qn"])
    clock = measure.inside(clock, start, stop)
    i_rise = measure.inside(i_rise, start, stop)
    counts = measure.cycle_counts(clock, i_rise)
    if len(counts) < 4 or np.any(counts != 2):
        raise measure.MeasureError(f"the divider does not divide by two: {sorted(set(counts))} "
                                   f"oscillator cycles in a period of I from {start:.3g} s")

    # an even number of LO cycles, so the first MMD cell's two states weigh alike
    i_rise = i_rise[: 1 + 2 * ((len(i_rise) - 1) // 2)]
    first, last = i_rise[0], i_rise[-1]
    cycle = measure.period(i_rise)
    edges = {}
    for phase in ("lo_ip", "lo_in", "lo_qp", "lo_qn"):
        rise = measure.rising_edges(t, waves[phase], vdd / 2)
        fall = measure.falling_edges(t, waves[phase], vdd / 2)
        edges[phase] = (measure.inside(rise, first, last), measure.inside(fall, first, last + cycle))
    keep = t >= first
    keep &= t <= last
    return {
        "osc_mhz": 1e-6 / measure.period(clock),
        "err_p": measure.delay_deg(edges["lo_ip"][0], edges["lo_qp"][0], cycle, group=2) - 90,
        "err_n": measure.delay_deg(edges["lo_in"][0], edges["lo_qn"][0], cycle, group=2) - 90,
        "div_p": measure.delay_deg(i_rise, measure.inside(q_rise, first, last + cycle), cycle, group=2) - 90,
        "div_n": measure.delay_deg(measure.inside(i_fall, first, last), measure.inside(q_fall, first, last + cycle),
                                   cycle, group=2) - 90,
        "duty": {phase: measure.duty_pct(*edges[phase], cycle, group=2) for phase in edges},
        "quad_mw": -np.trapezoid(waves["iquad"][keep], t[keep]) / (last - first) * vdd * 1e3,
    }


def codes_run(corner, folder, codes, name, seed):
    t, waves = simulate(corner, folder, name, codes, len(codes), seed)
    vdd = spice.corner_vdd(corner)
    out = []
    for k in range(len(codes)):
        start = TOSC + k * TSEG + SETTLE
        out.append(segment(t, waves, start, start + WINDOW, vdd))
    for result in out:
        if not OSC_MHZ[0] <= result["osc_mhz"] <= OSC_MHZ[1]:
            raise measure.MeasureError(f"oscillator at {result['osc_mhz']:.1f} MHz, outside "
                                       f"{OSC_MHZ[0]:.0f} to {OSC_MHZ[1]:.0f} MHz: change TUNING[{corner!r}]")
    return out


# FIGURES

def figures(corner, folder, seed=None):
    trims = codes_run(corner, folder, CODES, "iq_codes", seed)
    best = measure.best_code(CODES, [[r["err_p"] for r in trims], [r["err_n"] for r in trims]])
    (trimmed,) = codes_run(corner, folder, (best,), "iq_best", seed)
    untrimmed = trims[CODES.index(UNTRIMMED)]
    low, high = trims[CODES.index(min(CODES))], trims[CODES.index(max(CODES))]
    step = np.mean([(high[k] - low[k]) / (max(CODES) - min(CODES)) for k in ("err_p", "err_n")])
    duty = {phase: value - 50 for phase, value in untrimmed["duty"].items()}
    out = {
        "phase_err_best_deg": abs(measure.worst([trimmed["err_p"], trimmed["err_n"]])),
        "duty_err_pct": abs(measure.worst(list(duty.values()))),
        "best_code": best,
        "best_code_from_low": best - min(CODES),
        "best_code_from_high": max(CODES) - best,
        "err_ip_qp_best_deg": trimmed["err_p"],
        "err_in_qn_best_deg": trimmed["err_n"],
        "err_ip_qp_untrimmed_deg": untrimmed["err_p"],
        "err_in_qn_untrimmed_deg": untrimmed["err_n"],
        "trim_step_deg": step,
        "trim_range_low_deg": min(low["err_p"], low["err_n"]),
        "trim_range_high_deg": max(high["err_p"], high["err_n"]),
        "div_err_p_untrimmed_deg": untrimmed["div_p"],
        "div_err_n_untrimmed_deg": untrimmed["div_n"],
        "osc_mhz": untrimmed["osc_mhz"],
        "quad_power_mw": untrimmed["quad_mw"],
    }
    for phase, value in untrimmed["duty"].items():
        out[f"duty_{phase}_pct"] = value
    for code, result in zip(CODES, trims):
        out[f"err_ip_qp_code{code}_deg"] = result["err_p"]
        out[f"err_in_qn_code{code}_deg"] = result["err_n"]
        out[f"osc_mhz_code{code}"] = result["osc_mhz"]
    return out


# SEED SUMMARY

SUMMARY = ("err_ip_qp_untrimmed_deg", "err_in_qn_untrimmed_deg", "best_code", "phase_err_best_deg")


def seed_summary(runs):
    """Table and spread of bench iq over mismatch samples. runs maps each seed to its printed
    figures. The untrimmed spread pools both pairs, and the residual is the worse pair at the
    best code."""
    if len(runs) < 2:
        raise measure.MeasureError("a spread needs at least two samples")
    lines = ["seed  untrimmed ip/qp  untrimmed in/qn  best code  residual"]
    for seed in sorted(runs):
        missing = [name for name in SUMMARY if name not in runs[seed]]
        if missing:
            raise measure.MeasureError(f"seed {seed} lacks " + ", ".join(missing))
        untrimmed_p, untrimmed_n, best, residual = (runs[seed][name] for name in SUMMARY)
        lines.append(f"{seed:4d}  {untrimmed_p:+15.2f}  {untrimmed_n:+15.2f}  {best:9.0f}  {residual:8.2f}")

    untrimmed = np.array([runs[s][name] for s in runs for name in SUMMARY[:2]])
    split = np.array([runs[s][SUMMARY[0]] - runs[s][SUMMARY[1]] for s in runs])
    residual = np.array([runs[s][SUMMARY[3]] for s in runs])
    best = np.array([runs[s][SUMMARY[2]] for s in runs])
    out = {
        "samples": len(runs),
        "untrimmed_mean_deg": untrimmed.mean(),
        "untrimmed_3sigma_deg": 3 * untrimmed.std(ddof=1),
        "pair_split_mean_deg": split.mean(),
        "pair_split_3sigma_deg": 3 * split.std(ddof=1),
        "residual_mean_deg": residual.mean(),
        "residual_3sigma_deg": 3 * residual.std(ddof=1),
        "residual_max_deg": residual.max(),
        "best_code_min": best.min(),
        "best_code_max": best.max(),
    }
    return lines, out


def summary_main(logs, path):
    runs = {}
    for log in logs:
        seed = int(Path(log).stem.rsplit("_", 1)[-1])
        runs[seed] = spice.figures(Path(log).read_text())
    lines, out = seed_summary(runs)
    lines += [""] + [f"{key} = {value:.6g}" for key, value in out.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def main(argv=None):
    parser = spice.bench_arguments("quadrature bench: I/Q error at three trim codes and the best, duty", "build/iq/run")
    parser.add_argument("--seed", type=int, default=int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None,
                        help="mismatch sample; signoff passes it in its own header")
    parser.add_argument("--summary", nargs="+", metavar="LOG",
                        help="no run: write the spread of these seeds' logs (NAME_SEED.log) to the --out file")
    args = parser.parse_args(argv)
    if args.summary:
        return spice.exit_status("iq", lambda: summary_main(args.summary, args.out),
                                 (spice.SpiceError, measure.MeasureError, OSError))
    return spice.bench_main("iq", lambda: figures(args.corner, args.out, args.seed),
                            (spice.SpiceError, measure.MeasureError))


if __name__ == "__main__":
    sys.exit(main())
