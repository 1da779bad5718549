"""Plots a loop run's phase error and tuning voltage against time (writes a PNG)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv):
    folder, out = Path(argv[0]), Path(argv[1])
    trace = np.load(folder / "lock_trace.npz")
    result = json.loads((folder / "loop_result.json").read_text())

    fig, (ax_e, ax_v) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    ax_e.plot(trace["t_edge"] * 1e6, trace["error"] * 1e12, ".", ms=3, label="transistors")
    ax_e.plot(trace["model_t"] * 1e6, trace["model_error"] * 1e12, "-", lw=1, label="linear model")
    ax_e.axhspan(-20, 20, color="0.9", zorder=0)
    ax_e.set_ylabel("phase error (ps)")
    ax_e.legend(loc="lower right", fontsize=8)
    ax_e.set_title(f"Typical lock, schematic: locked = {result['locked']}, "
                   f"step error {result['step_error_pct']:.1f} %, "
                   f"static offset {result['static_offset_ns']:.3f} ns", fontsize=9)
    ax_v.plot(trace["t"] * 1e6, trace["vtune"], lw=0.6)
    ax_v.set_ylabel("vtune (V)")
    ax_v.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
