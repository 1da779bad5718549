import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tq.loopbench import SETTLE_BAND, T_REF  # noqa: E402


def main(argv):
    folder, out = Path(argv[0]), Path(argv[1])
    trace = np.load(folder / "lock_trace.npz")
    result = json.loads((folder / "loop_result.json").read_text())
    t_step = float(trace["t_step"]) * 1e6

    fig, (ax_e, ax_v) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    ax_e.plot(trace["t_edge"] * 1e6, trace["error"] * 1e12, ".", ms=3, label="transistors")
    ax_e.plot(trace["model_t"] * 1e6, trace["model_error"] * 1e12, "-", lw=1, label="linear model")
    # lock is judged within 20 ps of the offset held before the step, which is the zero here
    ax_e.axhspan(-SETTLE_BAND * 1e12, SETTLE_BAND * 1e12, color="0.92", zorder=0)
    ax_e.axhline(0, color="0.6", lw=0.6, ls=":")
    ax_e.axvline(t_step, color="0.6", lw=0.8)
    ax_e.set_ylabel("phase error (ps)")
    ax_e.legend(loc="lower right", fontsize=8)
    ax_e.set_title(f"Typical lock, schematic: locked = {result['locked']}, "
                   f"step error {result['step_error_pct']:.1f} %, "
                   f"before the step {result['prestep_error_ps']:.1f} ps", fontsize=9)
    # vtune averaged over each reference cycle, as the tuning window is judged
    t, vtune = trace["t"], trace["vtune"]
    cycle = np.floor(t / T_REF)
    means = [(t[cycle == k].mean(), vtune[cycle == k].mean()) for k in np.unique(cycle)]
    ax_v.plot(*(np.array(means).T * [[1e6], [1.0]]), lw=1)
    ax_v.axvline(t_step, color="0.6", lw=0.8)
    ax_v.set_ylabel("vtune, cycle mean (V)")
    ax_v.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
