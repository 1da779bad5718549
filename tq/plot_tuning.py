import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("slow", "tt", "fast")


def read_table(path):
    """Tuning voltages and the band table (voltages by bands, MHz) that tq.oscbench wrote."""
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 33 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected 32 bands at two or more tuning voltages")
    return data[:, 0], data[:, 1:]


def main(argv):
    """plot_tuning OUT.png [CORNER=FOLDER ...]; a corner's folder defaults to build/osc_CORNER."""
    out = Path(argv[0])
    folders = {corner: Path(f"build/osc_{corner}") for corner in CORNERS}
    folders.update(dict(item.split("=", 1) for item in argv[1:]))
    fig, axes = plt.subplots(1, len(CORNERS), figsize=(7.5, 3.2), sharey=True)
    for ax, corner in zip(axes, CORNERS):
        voltages, table = read_table(Path(folders[corner]) / "band_table.csv")
        colours = plt.cm.viridis(np.linspace(0, 1, table.shape[1]))
        for band in range(table.shape[1]):
            ax.plot(voltages, table[:, band], "-", color=colours[band], lw=0.8)
        ax.axhspan(4800, 4967, color="0.85", zorder=0)
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("vtune (V)", fontsize=8)
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("oscillator (MHz)", fontsize=8)
    fig.suptitle("tq_vco, bands 0 (dark) to 31 (light); grey: 4800 to 4967 MHz", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
