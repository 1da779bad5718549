import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

from tq import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/reset/tb_reset.sv"
FIGURES = ("unknown_outputs", "output_bits", "reset_state_errors")


class ResetBenchError(Exception):
    pass


def rtl_sources(root=ROOT):
    """Every synthesisable file of the logic; the co-simulation wrapper is a bench part."""
    sources = sorted(p for p in (root / "rtl").glob("tq_*.sv") if p.name != "tq_mash_cosim.sv")
    if not any(p.name == "tq_digital.sv" for p in sources):
        raise ResetBenchError(f"no rtl/tq_digital.sv under {root}")
    return sources


def run(folder, sources=None, bench=BENCH, timeout=600):
    """Compiles and runs the reset testbench in folder; returns its figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = rtl_sources() if sources is None else sources
    vvp = folder / "tb_reset.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_reset", "-o", str(vvp),
         str(bench), *map(str, sources)],
        capture_output=True, text=True, timeout=timeout)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise ResetBenchError("iverilog failed: " + compile_run.stderr.strip()[:500])

    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                         cwd=folder, timeout=timeout)
    log = sim.stdout + sim.stderr
    (folder / "run.log").write_text(log)
    if sim.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise ResetBenchError(f"vvp failed (exit {sim.returncode}): " + log.strip()[-500:])

    values = spice.figures(log)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ResetBenchError("figure missing from the run: " + ", ".join(missing))
    return {name: values[name] for name in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus reset test of tq_digital")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/reset"))
    args = parser.parse_args(argv)
    try:
        out = run(args.out)
    except (ResetBenchError, subprocess.TimeoutExpired, OSError) as exc:
        print(f"reset bench failed: {exc}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    out["cpu_s"] = cpu.ru_utime + cpu.ru_stime
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
