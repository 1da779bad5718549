"""Plots the oscillator's band table (frequency against band code at three tuning voltages) from
the log of benches/dev/vco.sp and writes a PNG."""

import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^f_b(\d+)_v(\d+|top)_mhz\s*=\s*([-+0-9.eE]+)\s*$")


def read_table(log):
    table = defaultdict(dict)
    for line in log.splitlines():
        m = LINE.match(line)
        if m:
            table[m.group(2)][int(m.group(1))] = float(m.group(3))
    if len(table) != 3 or any(len(bands) != 32 for bands in table.values()):
        raise ValueError("band table incomplete: expected 32 bands at three tuning voltages")
    return table


def main(argv):
    log, out, label = Path(argv[0]), Path(argv[1]), argv[2]
    table = read_table(log.read_text())
    fig, ax = plt.subplots(figsize=(6, 4))
    names = {"350": "0.35 V", "600": "0.6 V", "top": "vdd - 0.35 V"}
    for key in ("350", "600", "top"):
        bands = sorted(table[key])
        ax.plot(bands, [table[key][b] for b in bands], ".-", ms=4, label=f"vtune {names[key]}")
    ax.axhspan(4800, 4967, color="0.9", zorder=0, label="oscillator range needed")
    ax.set_xlabel("band code")
    ax.set_ylabel("oscillator frequency (MHz)")
    ax.set_title(f"tq_vco band table, {label}", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
