import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from tq import measure, spice
from tq.loopbench import HISTORY, LEAD_CYCLES, LO_MHZ, PRESET_RUNS, T_REF, Run, filter_charges, mean_between, prepare, read_waves, reference
from tq.loopdeck import check_modulus_moved

CYCLES = 10
# A cycle whose lead lies this close to the static offset is not judged for its sign: the charge
# that the pump's output carries from cycle to cycle is worth about that much lead.
DEAD_BAND = 50e-12


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/cycles_tt")
    parser.add_argument("--lo", type=float, default=LO_MHZ, help="LO channel, MHz")
    args = parser.parse_args(argv)

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", args.out)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run = Run(corner, folder, lo_mhz=args.lo)
    vdd = spice.corner_vdd(corner)
    corner_values = spice.CORNERS.get(corner) or spice.CROSSINGS[corner]
    vdd_osc = float(os.environ.get("SIGNOFF_VDD_OSC", corner_values["vdd_osc"]))

    # The static offset that the signs are judged from is the one that the pre-run with the pump on
    # measures. The charge deck's own prediction was 32 ps off at fast, which is most of the dead
    # band. The judged cycles follow those that the pre-run read it from.
    locked = prepare(run, vdd, gain_deck=False, preset_runs=PRESET_RUNS)
    start = locked.first + LEAD_CYCLES[1] * T_REF
    stop = start + CYCLES * T_REF + 3e-9                 # the divided edge of cycle 11 ends the last period
    run.deck("loop", dict(locked.params, tstop=f"{stop:.5e}"), reference(locked, stop), tag="cycles")
    waves = read_waves(folder / "loop.dat")
    t = waves["time"]

    # EDGES OF THE TEN CYCLES
    ref = measure.rising_edges(t, waves["v(ref)"], vdd / 2)
    ref = ref[ref > start - 0.1e-9][:CYCLES + 1]
    div = measure.rising_edges(t, waves["v(div)"], vdd / 2)
    clock = measure.rising_edges(t, waves["v(xa.ip)"] - waves["v(xa.in)"], 0.0)
    if len(ref) != CYCLES + 1:
        raise measure.MeasureError(f"{len(ref)} reference edges in the run, {CYCLES + 1} expected")
    index = np.searchsorted(div, ref)
    if index[-1] >= len(div) or np.any(div[index] - ref > T_REF / 2) or np.any(np.diff(index) != 1):
        raise measure.MeasureError("a reference cycle has no divided edge, or two")
    div = div[index]
    check_modulus_moved(div, locked.t_i)

    # COUNT: I cycles in each divided period against the MASH's command
    periods = index[:-1] + HISTORY + locked.lag
    count_errors = measure.count_errors(clock, div, locked.modulus[periods])

    # SIGN: net charge into the filter in each cycle against the lead's deviation
    charge = filter_charges(waves, ref - 1e-9, locked.filt.c3)
    deviation = (div - ref)[:CYCLES] - locked.t_static
    sign_errors, judged = measure.sign_errors(deviation, charge, DEAD_BAND)

    # POWER: the analog IP from vdd and vdd_osc over the ten cycles
    window = [ref[0], ref[-1]]
    power = -(vdd * mean_between(t, waves["i(vdd)"], *window) + vdd_osc * mean_between(t, waves["i(vddo)"], *window))

    result = dict(count_errors=count_errors, sign_errors=sign_errors, sign_judged=judged,
                  power_mw=power * 1e3, band=locked.band, vtune_lock=locked.v_lock,
                  static_predicted_ns=locked.t_static * 1e9, f_pre_error_mhz=locked.f_error / 1e6)
    result["cpu_s"] = spice.cpu_seconds()
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    run.print_costs()
    result.update(cpu=run.cpu, points=run.points, lead_ns=list((div - ref)[:CYCLES] * 1e9), charge_fc=list(charge * 1e15))
    (folder / "cycles_result.json").write_text(json.dumps(result, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(spice.exit_status("cycles", main, (spice.SpiceError, measure.MeasureError, ValueError, OSError)))
