import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tq import budget, modelparams  # noqa: E402

LABELS = {"oscillator": "oscillator (ISF)", "pump": "pump", "bias": "bias", "filter": "filter",
          "drivers": "PFD output buffers", "divider": "divider stages", "modulus": "divider delay by modulus",
          "mash": "MASH", "folded": "MASH and delay folded by the pump's curve"}


def read_noise(path):
    """Offsets and the one-sided phase noise of each source (rad^2/Hz) that tq.budget wrote."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].lstrip("# ").split()[1:1 + len(budget.SOURCES)]
    if tuple(names) != budget.SOURCES:
        raise ValueError(f"{path}: sources {names} differ from the budget's")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled noise table")
    return data[:, 0], dict(zip(names, data[:, 1:].T)), lines[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase noise at the LO by source (estimate)")
    parser.add_argument("--params", default="model/params/tt.txt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/budget/plot_noise")
    parser.add_argument("--out", default="doc/phase_noise.png")
    args = parser.parse_args(argv)

    try:
        modelparams.check_digest(args.params)
    except ValueError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1

    figures = budget.estimate(modelparams.read(args.params), args.corner, args.folder, parts=("jitter",))
    offset, noise, _ = read_noise(Path(args.folder) / "budget_noise.txt")
    band = (offset >= budget.JITTER_BAND[0]) & (offset <= budget.JITTER_BAND[1])

    fig, ax = plt.subplots(figsize=(8.0, 3.8))
    for name in budget.SOURCES:
        level = 10 * np.log10(np.maximum(noise[name][band], 1e-30) / 2)
        ax.semilogx(offset[band], level, lw=1.0, label=f"{LABELS[name]}, {figures[f'jitter_{name}_ps']:.2f} ps")
    total = 10 * np.log10(sum(noise.values())[band] / 2)
    ax.semilogx(offset[band], total, "k", lw=1.6, label=f"total, {figures['jitter_rms_ps']:.2f} ps rms")
    ax.set_ylim(max(total.min() - 60, -180), total.max() + 10)
    ax.set_xlabel("offset from the LO (Hz)", fontsize=8)
    ax.set_ylabel("phase noise (dBc/Hz)", fontsize=8)
    ax.set_title(f"Estimate: phase noise at the LO by source, {args.corner}, "
                 f"{figures['jitter_channel_mhz']:g} MHz (jitter 10 kHz to 10 MHz)", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=6.5, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    fig.tight_layout()
    fig.savefig(args.out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
