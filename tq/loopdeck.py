import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import linalg

from tq import mash, measure, spice

ROOT = spice.ROOT
F_REF = 104e6
T_REF = 1 / F_REF
BENCHES = ROOT / "benches"
BEHAVIOURAL = BENCHES / "behav/blocks.spice"
BLOCKS = ("bias", "pfd", "cp", "lf", "vco", "coil", "quad", "mmd")
EDGE = 125e-12                   # 0 to 100% of a bench clock edge, 100 ps from 10 to 90%


# DECKS AND INCLUDES

def pwl_clock(edges, period=T_REF, high="{vdd}"):
    """A clock whose rising edges cross half swing at the given times. An edge given as
    (time, width) stays high for that width, any other for half a period."""
    points = ["0 0"]
    for item in edges:
        t, width = item if isinstance(item, tuple) else (item, period / 2)
        points += [f"{t - EDGE / 2:.6e} 0", f"{t + EDGE / 2:.6e} {high}",
                   f"{t + width - EDGE / 2:.6e} {high}", f"{t + width + EDGE / 2:.6e} 0"]
    return "PWL(" + "\n+ ".join(" ".join(points[k:k + 8]) for k in range(0, len(points), 8)) + ")"


# ngspice lowercases every .model line, sim_args included, and runs on with the co-simulation's
# outputs low when its file is not found. So a co-simulation is compiled into the run folder under
# a lowercase name, and the deck, which runs in that folder, names it relatively.
def compile_mash(folder, top="tq_mash_cosim", extra=()):
    """Compiles the MASH's co-simulation (or another top over it) into the run folder. Returns
    the file's name relative to that folder."""
    name = f"{top.lower()}.vvp"
    sources = [*extra, ROOT / "rtl/tq_mash_cosim.sv", ROOT / "rtl/tq_mash.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(Path(folder) / name), *map(str, sources)],
                   check=True)
    return name


def cosim_arguments(vvp, plusargs):
    """The sim_args of a d_cosim model. An argument that lowercasing would change raises."""
    args = [str(vvp), *plusargs]
    changed = [a for a in args if a != a.lower()]
    if changed:
        raise ValueError(f"ngspice lowercases d_cosim's sim_args: {changed}")
    return " ".join(f'"{a}"' for a in args)


def mash_model(vvp, plusargs):
    return f'.model mash d_cosim simulation="ivlng" sim_args=[{cosim_arguments(vvp, plusargs)}] delay=1p\n'


def behavioural_library(mmd_vvp="", plusargs=()):
    text = spice.read_text(BEHAVIOURAL)
    slot = '"BEHAV_MMD_VVP" BEHAV_MMD_ARGS'
    if slot not in text:
        raise spice.SpiceError(f"{BEHAVIOURAL}: no sim_args slot for the behavioural divider")
    return text.replace(slot, cosim_arguments(mmd_vvp, plusargs) if mmd_vvp else '""')


def swap_blocks(deck, blocks, mmd_vvp="", plusargs=()):
    """A development copy of a deck with the named blocks behavioural (the BEHAVIOURAL library)."""
    unknown = set(blocks) - set(BLOCKS)
    if unknown:
        raise ValueError(f"no behavioural stand-in for {sorted(unknown)}")
    if not blocks:
        return deck
    lines = []
    for line in deck.splitlines():
        level = re.match(r"\.include \S*/cells/top/(tq_\w+)\.spice", line)
        if level:
            name = level.group(1)
            if name[3:] in blocks:
                continue
            text = spice.read_text(ROOT / f"cells/top/{name}.spice")
            for block in blocks:
                text = re.sub(rf"\btq_{block}\b", f"tq_{block}_b", text)
            lines.append(text)
            continue
        if re.match(r"X\w+ .* tq_(\w+)$", line) and line.split()[-1][3:] in blocks:
            line = line + "_b"
        if "pfd" in blocks and line.startswith(".ic") and "xpfd." in line:
            continue
        if "mmd" in blocks and (line.startswith("Amash") or line.strip() == ".include mash.inc"):
            continue
        if "lf" in blocks:
            line = re.sub(r"@r\.(\S*)xlf\.x(c\d)\.r1\[i\]", r"@c.\1xlf.\2[i]", line)
        lines.append(line)
    if "vco" in blocks:
        lines.insert(-1, ".ic v(xa.xvco.ph)=0")
    lines.insert(1, behavioural_library(mmd_vvp, plusargs))
    return "\n".join(lines) + "\n"


def run_deck(name, corner, folder, params, includes=None, behavioural=(), mmd=("", ()), tag=None,
             timeout=3600):
    """Runs a plain deck from benches/ with its include files written into the run folder.
    Returns the log and the CPU seconds that ngspice reported."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for file, text in (includes or {}).items():
        (folder / file).write_text(text)
    deck = spice.bench_deck(BENCHES / f"{name}.sp", corner, params)
    deck = swap_blocks(deck, behavioural, *mmd)
    log = spice.run(deck, folder, tag or name, timeout=timeout)
    return log, cpu_seconds(log)


# The longest run of one modulus that a correct MASH gives anywhere in the band (tq.mash from 2400.0
# to 2483.5 MHz in steps of 0.1 MHz). No more periods than that cannot tell it from a stuck one.
SAME_MODULUS_RUN = 8


def check_modulus_moved(div, t_i, after=0.0):
    """Moduli of the divided periods that start after the given time, in periods of I. A MASH
    whose co-simulation did not run leaves the divider on one modulus, so fewer than two
    different moduli raise, as do too few periods to tell."""
    div = np.asarray(div, dtype=float)
    if not (np.all(np.isfinite(div)) and np.isfinite(t_i) and t_i > 0):
        raise measure.MeasureError("divided edges or the period of I not finite")
    div = div[div > after]
    if len(div) < SAME_MODULUS_RUN + 2:
        raise measure.MeasureError(f"{len(div)} divided edges, too few to show the modulus move")
    if np.any(np.diff(div) <= 0):
        raise measure.MeasureError("divided edges out of order")
    moduli = np.rint(np.diff(div) / t_i).astype(int)
    if len(set(moduli)) < 2:
        raise measure.MeasureError(f"the divider held modulus {moduli[0]} for all {len(moduli)} periods: "
                                   "the MASH did not run")
    return moduli


def cpu_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not found:
        raise spice.SpiceError("ngspice reported no analysis time")
    return float(found[-1])


def time_points(log):
    found = re.findall(r"Transient timepoints\s*=\s*(\d+)", log)
    return int(found[-1]) if found else -1


def read_waves(path):
    return measure.read_waves(path, ("time",))


def mean_between(t, v, start, stop):
    return measure.cycle_charges(t, v, [start, stop])[0] / (stop - start)


def tq_lf_sizes():
    """Width and length in micrometres of R1, C1, C2, R3 and C3 in tq_lf's netlist. C3 is absent
    when none is drawn."""
    text = spice.cells_text(["tq_lf"])
    body = re.search(r"^\.subckt tq_lf\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise spice.SpiceError("tq_lf not found in the netlist")
    sizes = {}
    for name, kind, w, l in re.findall(r"^X(R1|C1|C2|R3|C3)\s.*?\b(rppd|cap_cmim)\s+w=([\d.]+)u\s+l=([\d.]+)u",
                                       body.group(0), re.M | re.I):
        if (name.upper()[0] == "R") != (kind.lower() == "rppd"):
            raise spice.SpiceError(f"tq_lf: {name} is a {kind}")
        sizes[name.upper()] = (float(w), float(l))
    if not {"R1", "C1", "C2", "R3"} <= set(sizes):
        raise spice.SpiceError("tq_lf: R1, C1, C2 or R3 not found")
    return sizes


# LOCKED STATE

@dataclass(frozen=True)
class Filter:
    """tq_lf with its loads: C2 at the pump output, R1 to C1, R3 to C3 and vtune."""
    c1: float = 50e-12
    r1: float = 32e3
    c2: float = 1.0e-12
    r3: float = 20e3
    c3: float = 0.5e-12

    def state_matrices(self):
        """dx/dt = A x + B i for x = (v_c2, v_c1, v_tune) and i the pump's current."""
        g1, g3 = 1 / self.r1, 1 / self.r3
        a = np.array([[-(g1 + g3) / self.c2, g1 / self.c2, g3 / self.c2],
                      [g1 / self.c1, -g1 / self.c1, 0.0],
                      [g3 / self.c3, 0.0, -g3 / self.c3]])
        b = np.array([1 / self.c2, 0.0, 0.0])
        return a, b


def pump_current(ref, div, icp, ioff):
    """Piecewise-constant current of an ideal tri-state PFD and pump: +icp with UP alone,
    -icp with DN alone, and the offset sink always. Returns (times, current after each time)."""
    events = sorted([(t, 1) for t in ref] + [(t, -1) for t in div])
    state, times, current = 0, [], []
    for t, kind in events:
        state = max(-1, min(1, state + kind)) if state != -kind else 0
        times.append(t)
        current.append(icp * state - ioff)
    return np.array(times), np.array(current)


def propagate(filt, x0, t0, t1, times, current, ioff):
    """Filter state at t1 from x0 at t0 under the pump current (exact for each constant piece)."""
    a, b = filt.state_matrices()
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a
    augmented[:3, 3] = b
    x = np.asarray(x0, dtype=float)
    inside = (times > t0) & (times < t1)
    bounds = np.concatenate(([t0], times[inside], [t1]))
    values = np.concatenate(([current[times <= t0][-1] if np.any(times <= t0) else -ioff], current[inside]))
    for start, stop, i in zip(bounds[:-1], bounds[1:], values):
        step = linalg.expm(augmented * (stop - start))
        x = step[:3, :3] @ x + step[:3, 3] * i
    return x


def locked_state(filt, v_lock, lead, excess_before, t_i, icp, ioff, at=0.0):
    """Filter state just before a reference edge at time `at` after a locked history.

    excess_before holds the divided edges' excess phase (periods of I) for the cycles that end at
    that edge, oldest first. The lead of each past cycle is lead plus its excess, and the state is
    shifted so that C1 sits at v_lock, which in lock is also the mean of vtune.
    """
    cycles = len(excess_before)
    ref = at - T_REF * np.arange(cycles, 0, -1)
    div = ref + lead + np.asarray(excess_before) * t_i
    times, current = pump_current(ref, div, icp, ioff)
    x = propagate(filt, np.zeros(3), ref[0] - 1e-12, at, times, current, ioff)
    return x - x[1] + v_lock


# CHANNEL

def channel(lo_mhz):
    """(nint, frac, mean ratio N) of an LO frequency."""
    n_target = lo_mhz * 1e6 / F_REF
    nint = int(n_target)
    frac = mash.frac_word(n_target - nint)
    return nint, frac, mash.ratio(frac, nint)
