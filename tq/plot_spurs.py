import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tq import budget, modelparams  # noqa: E402

LIMIT_DBC = -40.0


def read_spurs(path):
    """Channel (MHz), offset of its largest bin (MHz), level (dBc), whether that bin is a tone, and
    the level of the delay by modulus alone (dBc), as tq.budget wrote them."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 10 or len(data) != len(budget.CHANNELS_HZ) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected one row of 10 numbers for each of {len(budget.CHANNELS_HZ)} channels")
    return data[:, 0], data[:, 4], data[:, 5], data[:, 6] > 0, data[:, 8]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst fractional spur per channel (estimate)")
    parser.add_argument("--params", default="model/params/tt.txt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/budget/plot_spurs")
    parser.add_argument("--out", default="doc/frac_spurs.png")
    args = parser.parse_args(argv)

    try:
        modelparams.check_digest(args.params)
    except ValueError as error:
        print(f"plot_spurs: {error}", file=sys.stderr)
        return 1

    budget.estimate(modelparams.read(args.params), args.corner, args.folder, parts=("spurs",))
    channel, offset, level, tone, delay = read_spurs(Path(args.folder) / "budget_spurs.txt")

    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    ax.plot(channel[tone], level[tone], "o", ms=3, label="largest bin, a tone")
    ax.plot(channel[~tone], level[~tone], "v", ms=3, mfc="none",
            label="largest bin in the noise, a bound")
    ax.plot(channel, delay, "-", color="0.5", lw=0.8, label="largest bin of the divider delay by modulus alone")
    ax.axhline(LIMIT_DBC, color="r", lw=1.0, label="limit, -40 dBc")
    worst = int(np.argmax(level))
    ax.annotate(f"{level[worst]:.1f} dBc at {offset[worst]:.3g} MHz", (channel[worst], level[worst]),
                xytext=(5, 5), textcoords="offset points", fontsize=7)
    ax.set_xlabel("channel (MHz at the LO)", fontsize=8)
    ax.set_ylabel("worst fractional spur (dBc)", fontsize=8)
    ax.set_title(f"Estimate: worst fractional spur at the LO per channel, {args.corner}", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=6.5, loc="upper right", bbox_to_anchor=(1.0, 0.92))
    fig.tight_layout()
    fig.savefig(args.out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
