import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from tq import modelparams, spice

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")

MODEL = ["tq_model_pkg", "tq_osc", "tq_mmd", "tq_pfd_cp", "tq_lf", "tq_window", "tq_dn_sample", "tq_model_top"]
# Every RTL file but the co-simulation wrapper, packages first
EXCLUDED_RTL = ("tq_mash_cosim.sv",)

# Keys the model reads, each list after the one that sets its length; the charge curves follow
KEYS = ["vdd", "fref_hz", "temp_c", "window_v", "vtune_clamp_v", "osc_vtune_v"] + \
       [f"osc_band_{band:02d}_hz" for band in range(32)] + \
       ["osc_table_trim_code", "osc_trim_code", "osc_trim_hz", "osc_tc_per_k", "osc_start_s", "hold_v",
        "hold_tau_s", "lf_r1_ohm", "lf_c1_f", "lf_c2_f", "lf_r3_ohm", "lf_c3_f", "cp_vout_v", "cp_iup_a",
        "cp_idn_a", "cp_ioff_a", "cp_lead_s", "cp_charge_vout_v"]

FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")
FIELD = re.compile(r"(\w+)=(\S+)")
TIMEOUT = 1800


class BenchError(RuntimeError):
    pass


class NoLock(BenchError):
    pass


def model_input(params_path, path):
    """The corner's parameters as the bench reads them: key, count, values."""
    values = modelparams.read(params_path)
    try:
        modelparams.trim_table(values)
    except ValueError as error:
        raise BenchError(f"{params_path}: {error}") from None
    curves = values.get("cp_charge_vout_v")
    if curves is None:
        raise BenchError(f"{params_path}: no cp_charge_vout_v")
    count = len(curves) if isinstance(curves, list) else 1
    keys = KEYS + [f"cp_charge_c_{k}" for k in range(count)] + ["pfd_reset_s", "div_delay_s"] + list(modelparams.DIV_KEYS)
    lines = []
    for key in keys:
        if key not in values:
            raise BenchError(f"{params_path}: no {key}")
        items = values[key] if isinstance(values[key], list) else [values[key]]
        lines.append(f"{key} {len(items)} " + " ".join(f"{item:.12g}" for item in items))
    Path(path).write_text("\n".join(lines) + "\n")


def check_table(params_path, tree):
    """A committed table must carry the digest of the tree it is judged with."""
    try:
        return modelparams.check_digest(params_path, tree)
    except ValueError as error:
        raise BenchError(str(error)) from None


def rtl_sources(root=ROOT):
    return sorted((path for path in (root / "rtl").glob("*.sv") if path.name not in EXCLUDED_RTL),
                  key=lambda path: (not path.stem.endswith("_pkg"), path.name))


def build(folder, root=ROOT):
    folder = Path(folder)
    rtl = rtl_sources(root)
    sources = [root / "model" / f"{name}.sv" for name in MODEL] + rtl + [root / "benches/logic/tb_logic.sv"]
    for source in sources:
        if not source.exists():
            raise BenchError(f"missing {source}")
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1fs", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--top-module", "tb_logic", "-Mdir", str(folder / "obj"), "-o", "tb_logic"]
    command += [str(source) for source in sources]
    log = folder / "build.log"
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    if result.returncode != 0:
        raise BenchError(f"verilator failed, see {log}")

    # The precompiled headers take 150 MB and only serve a rebuild.
    for header in (folder / "obj").glob("*.gch"):
        header.unlink()
    return folder / "obj" / "tb_logic"


def verilog_integer(text):
    match = re.fullmatch(r"\d*'s?([hdbo])([0-9a-fA-F_]+)", text)
    if not match:
        raise BenchError(f"Verilator constant {text} is not an integer")
    return int(match.group(2).replace("_", ""), {"h": 16, "d": 10, "b": 2, "o": 8}[match.group(1)])


def parameter_values(tree, module, name):
    """Every value of a parameter in the modules of an elaborated Verilator tree named module."""
    values = []

    def walk(node, inside):
        if isinstance(node, list):
            for item in node:
                walk(item, inside)
        elif isinstance(node, dict):
            if node.get("type") == "MODULE":
                inside = node.get("origName") == module
            if inside and node.get("type") == "VAR" and node.get("name") == name and node.get("isParam"):
                constants = [item for item in node.get("valuep", []) if item.get("type") == "CONST"]
                if len(constants) != 1:
                    raise BenchError(f"{module}.{name} has no constant value")
                values.append(verilog_integer(constants[0]["name"]))
            for item in node.values():
                walk(item, inside)

    walk(tree, False)
    return values


def hold_cycles(folder, root=ROOT):
    """The sequencer's hold wait in reference cycles (HOLD_CYCLES of tq_seq), as Verilator
    elaborates it inside tq_digital."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--json-only", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "tq_digital",
               "-Mdir", str(folder / "json")] + [str(path) for path in rtl_sources(root)]
    log = folder / "json.log"
    try:
        with open(log, "w") as out:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except OSError as error:
        raise BenchError(f"verilator: {error}") from None
    tree_path = folder / "json" / "Vtq_digital.tree.json"
    if result.returncode != 0 or not tree_path.exists():
        raise BenchError(f"verilator could not elaborate tq_digital, see {log}")
    values = set(parameter_values(json.loads(tree_path.read_text()), "tq_seq", "HOLD_CYCLES"))
    if len(values) != 1:
        raise BenchError(f"tq_seq.HOLD_CYCLES has {len(values)} values in tq_digital")
    return values.pop()


def run(binary, params_path, folder, corner, only=None):
    folder = Path(folder)
    inputs = folder / f"model_{corner}.in"
    model_input(params_path, inputs)
    command = [str(binary), f"+params={inputs}", f"+corner={corner}"]
    if only:
        command.append(f"+only={only}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    log = folder / f"{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"bench at {corner} ended with status {result.returncode}, see {log}")
    return result.stdout


def parse(text):
    """Figures, and the search, range and case lines, of one corner's log."""
    figures = {}
    records = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
            continue
        kind = line.split(" ", 1)[0]
        if kind in ("search", "range", "case", "summary", "railed", "drift", "skew"):
            records.append((kind, dict(FIELD.findall(line))))
    if "failures" not in figures:
        raise BenchError("no failures line in the bench log")
    return figures, records


def lock_time(params_path, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = build(folder)
    figures, _ = parse(run(binary, params_path, folder, "lock_time", only="lock_time"))
    if figures.get("lock_time_us", -1) < 0:
        raise NoLock("no lock on the lock-time channel")
    if figures["failures"] != 0:
        raise BenchError(f"{figures['failures']} failed checks on the lock-time channel")
    return figures["lock_time_us"] * 1e-6


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench around the model at the three corners' tables")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--params", default=str(ROOT / "model/params"),
                        help="folder holding tt.txt, slow.txt and fast.txt")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    total = 0
    try:
        tree = modelparams.digest(ROOT)
        for corner in CORNERS:
            check_table(Path(args.params) / f"{corner}.txt", tree)
        binary = build(folder)
        print(f"build_cpu_s = {spice.cpu_seconds():.1f}")
        for corner in CORNERS:
            figures, records = parse(run(binary, Path(args.params) / f"{corner}.txt", folder, corner))
            for kind, fields in records:
                if kind in ("search", "range", "skew"):
                    print(kind, " ".join(f"{k}={v}" for k, v in fields.items()))
                if kind == "case" and fields.get("failures") != "0":
                    print("failed", " ".join(f"{k}={v}" for k, v in fields.items()))
            summary = [fields for kind, fields in records if kind == "summary"]
            if len(summary) != 1:
                raise BenchError(f"no summary line at {corner}")
            print(f"failures_{corner} = {figures['failures']:.0f}")
            print(f"residual_worst_steps_{corner} = {float(summary[0]['residual_worst_steps']):.3f}")
            print(f"search_worst_us_{corner} = {float(summary[0]['search_worst_us']):.2f}")
            total += figures["failures"]
    except (BenchError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"cpu_total_s = {spice.cpu_seconds():.1f}")
    print(f"failures = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
