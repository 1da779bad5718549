import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from tq import measure

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Same corners as the locked limits; used only when signoff has not written a header
CORNERS = {
    "tt": dict(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt", temp=27, vdd=1.2, vdd_osc=1.5),
    "slow": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", temp=85, vdd=1.14, vdd_osc=1.425),
    "fast": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", temp=-40, vdd=1.26, vdd_osc=1.575),
}

# Crossings that the specification's ranges allow, run outside CI (make crossings)
CROSSINGS = {
    "slow_cold": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", temp=-40, vdd=1.14, vdd_osc=1.425),
    "fast_hot_low": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", temp=85, vdd=1.14, vdd_osc=1.425),
    "fast_dev_slow_rc": dict(mos="ff", res="wcs", cap="wcs", hbt="bcs", dio="ff", temp=27, vdd=1.2, vdd_osc=1.5),
    "slow_dev_fast_rc": dict(mos="ss", res="bcs", cap="bcs", hbt="wcs", dio="ss", temp=27, vdd=1.2, vdd_osc=1.5),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
NOT_A_NUMBER = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*[-+]?(nan|inf)\w*\s*$", re.I)

# Log lines that fail a deck. ngspice goes on without a co-simulation that could not load (the
# vvp file, the shim or its ports), its outputs held low and its exit status 0.
LOG_FAILURES = re.compile("|".join([
    r"^\s*error\b", r"\berror:", r"\bfailed\b", r"timestep too small", r"singular matrix",
    r"unable to open", r"cannot open", r"could not (find|open)", r"couldn't be loaded",
    r"mismatched xspice/co-simulator",
]), re.I)
# Icarus can also leave ngspice waiting for ever after a vvp file that it could not open, so such a
# line on stderr ends the run at once.
STOP_AT_ONCE = re.compile(r"unable to open input file|cannot open shared library|icarus shim failed", re.I)
POLL = 0.2                       # s between looks at a running deck's stderr


class SpiceError(RuntimeError):
    pass


def read_text(path):
    return _read_once(path)


# Without a seed ngspice draws trrandom from the clock, so two runs of one deck differ. Signoff's
# nominal header carries this seed, and a mismatch sample replaces it with its own.
NOMINAL_SEED = ".option seed=1"


def header_text(corner="tt"):
    """The corner's model lines: signoff's header when it gave one, else our own."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    return own_header(corner)


def own_header(corner):
    """Our model lines for a corner or crossing, whatever signoff sets."""
    c = CORNERS.get(corner) or CROSSINGS[corner]
    lines = [
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['mos']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['mos']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{c['dio']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param vdd_osc={c['vdd_osc']}",
        NOMINAL_SEED,
    ]
    return "\n".join(lines) + "\n"


_READ = {}


def _read_once(path):
    """A file's text as first read by this process, so that every deck of one bench sees the
    same netlist even if the file changes meanwhile."""
    path = Path(path)
    if path not in _READ:
        _READ[path] = path.read_text()
    return _READ[path]


def cells_text(names=None):
    """Our cells: signoff's netlist when it gave one, else cells/*.spice."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return _read_once(path)
    if names:
        files = [ROOT / "cells" / f"{n}.spice" for n in names]
    else:
        files = sorted((ROOT / "cells").glob("*.spice"))
    return "".join(_read_once(f) + "\n" for f in files)


def write_spiceinit(folder):
    init = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set numdgt=10",
    ] + [f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (Path(folder) / ".spiceinit").write_text("\n".join(init) + "\n")


def corner_vdd(corner="tt"):
    """The corner's core supply: signoff's when it runs the bench."""
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return (CORNERS.get(corner) or CROSSINGS[corner])["vdd"]


def bench_deck(path, corner="tt", params=None, names=None):
    """A plain deck from benches/ made runnable: the corner's models, the kit's cells and ours after
    its title line, $ROOT resolved, and .param overrides after everything (the last value wins)."""
    lines = Path(path).read_text().splitlines()
    head = header_text(corner) + f".include {STDCELLS}\n" + cells_text(names)
    body = "\n".join(l for l in lines[1:] if l.strip().lower() != ".end").replace("$ROOT", str(ROOT))
    overrides = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
    return lines[0] + "\n" + head + "\n" + body + "\n" + overrides + ".end\n"


def run(deck, folder, name="deck", timeout=3600):
    """Run one deck in batch mode; return its log. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    error_path = folder / f"{name}.stderr"
    stopped = ""
    with open(log_path, "w") as out, open(error_path, "w") as err:
        proc = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=out, stderr=err)
        try:
            deadline = time.monotonic() + timeout
            while not stopped:
                try:
                    proc.wait(timeout=POLL)
                    break
                except subprocess.TimeoutExpired:
                    pass
                if STOP_AT_ONCE.search(error_path.read_text()):
                    stopped = "stopped at a co-simulation that could not load"
                elif time.monotonic() > deadline:
                    stopped = f"timed out after {timeout} s"
        finally:
            if proc.poll() is None:
                proc.kill()
                proc.wait()
    log = log_path.read_text() + error_path.read_text()
    log_path.write_text(log)
    error_path.unlink()
    bad = [l for l in log.splitlines() if LOG_FAILURES.search(l) and not l.startswith("Circuit:")]
    bad.sort(key=lambda line: not STOP_AT_ONCE.search(line))
    if stopped or proc.returncode != 0 or bad:
        status = stopped or f"failed (exit {proc.returncode})"
        raise SpiceError(f"{name}: ngspice {status}: " + "; ".join(bad[:5]))
    return log


def figures(log):
    """Every 'name = number' line of a log, the last value winning. A figure printed as nan or
    inf raises."""
    out = {}
    for line in log.splitlines():
        if NOT_A_NUMBER.match(line):
            raise SpiceError(f"not a number: {line.strip()}")
        m = FIGURE.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def require(values, *names):
    """Measures a figure depends on; a missing one is a failed measure."""
    missing = [n for n in names if n not in values]
    if missing:
        raise SpiceError("measure failed: " + ", ".join(missing))
    return [values[n] for n in names]


def cpu_seconds():
    """User and system CPU seconds of the finished child processes (ngspice, iverilog)."""
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    return cpu.ru_utime + cpu.ru_stime


def bench_main(name, figures, errors):
    """Prints a bench's figures as name = value with the CPU of its ngspice runs; a failed
    simulation or measurement exits non-zero."""
    def report():
        out = figures()
        out["cpu_s"] = cpu_seconds()
        for key, value in out.items():
            print(f"{key} = {value:.6g}")
        return 0
    return exit_status(name, report, errors)


def bench_arguments(description, out):
    """Arguments of a bench script: the corner and run folder, which signoff sets through
    SIGNOFF_CORNER and SIGNOFF_DIR."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", out))
    return parser


def exit_status(name, main, errors):
    """Runs a bench's main; a failed simulation or measurement prints why and gives exit status 1."""
    try:
        return main()
    except errors as exc:
        print(f"{name} bench failed: {exc}", file=sys.stderr)
        return 1


def bench_command(name, description, out, figures, argv=None):
    """Entry point of a bench whose figures(corner, folder) returns its figures."""
    args = bench_arguments(description, out).parse_args(argv)
    return bench_main(name, lambda: figures(args.corner, args.out), (SpiceError, measure.MeasureError))


def mismatch_deck(deck, corner, seed):
    """A deck from bench_deck for one mismatch sample outside signoff: the corner's header takes the
    kit's mismatch sections and a fixed seed. Under signoff, whose header already carries the sample,
    and without a seed the deck is returned as it is."""
    if seed is None or os.environ.get("SIGNOFF_HEADER"):
        return deck
    header = header_text(corner)
    title, rest = deck.split("\n", 1)
    if not rest.startswith(header):
        raise SpiceError(f"no {corner} header after the deck's title line to replace")
    lines = []
    for line in header.splitlines():
        if line == NOMINAL_SEED:
            continue
        match = re.match(r"(\.lib \S+corner(MOSlv|MOShv|RES|CAP|HBT)\.lib \w+)$", line)
        lines.append(match.group(1) + "_mismatch" if match else line)
    return title + "\n" + "\n".join(lines) + f"\n.option seed={seed}\n" + rest[len(header):]
