"""The closed-loop deck: tq_analog with its stimulus, the MASH by d_cosim, and any block behavioural."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from tq import spice

ROOT = spice.ROOT
RELTOL = 3e-3   # 3.6 mV on a 1.2 V node; every run of one bench uses the same
CELLS = {
    "bias": ["tq_bias"], "pfd": ["tq_pfd"], "cp": ["tq_cp"], "lf": ["tq_lf"], "vco": ["tq_vco"],
    "coil": ["tq_coil"], "quad": ["tq_div2", "tq_c2c", "tq_dv23cml"], "mmd": ["tq_dv23cml", "tq_dv23tspc"],
}


@dataclass
class LoopSetup:
    nint: int = 23
    frac: int = 0                # 20-bit channel fraction
    band: int = 16
    trim: int = 16
    vtune: float = 0.6           # preset tuning voltage
    vc1: float | None = None     # preset C1 voltage (default: vtune)
    cp_en: int = 1
    release: float = 0.0         # the pump is enabled at this time (when cp_en is 1)
    tref: float = 1 / 104e6
    ref_edges: list = field(default_factory=list)   # rising-edge times of the reference
    ref_edge_ps: float = 100.0   # 10-90 % of the reference source
    stop: float = 2e-6
    maxstep: float = 8e-12
    behavioural: tuple = ()      # blocks left behavioural
    mash_vvp: str = ""           # compiled MASH for d_cosim
    mash_args: dict = field(default_factory=dict)
    mmd_vvp: str = ""            # behavioural MMD, when mmd is behavioural
    fixed_p: int | None = None
    c1_node: str = "n1"          # the filter's C1 top plate inside tq_lf   # hold the modulus instead of running the MASH
    save: tuple = ("ref", "div", "xa.vtune", "xa.cpout", "xa.up", "xa.dn")
    wrdata: str = "loop.dat"


def analog_top(behavioural):
    """tq_analog with the named blocks swapped for their behavioural stand-ins."""
    text = spice.read_text(ROOT / "cells/top/tq_analog.spice")
    for block in behavioural:
        text = re.sub(rf"\btq_{block}\b", f"tq_{block}_b", text)
    return text


def _bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def _pwl_clock(edges, high, edge, period):
    """A clock with rising edges at the given times, high for half a period, or for the width
    given with an edge as (time, width)."""
    points = ["0 0"]
    for item in edges:
        t, width = item if isinstance(item, tuple) else (item, period / 2)
        points += [f"{t - edge / 2:.6e} 0", f"{t + edge / 2:.6e} {high}",
                   f"{t + width - edge / 2:.6e} {high}", f"{t + width + edge / 2:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def deck(setup: LoopSetup, corner="tt"):
    s = setup
    vdd = spice.CORNERS[corner]["vdd"] if not spice.os.environ.get("SIGNOFF_VDD") \
        else float(spice.os.environ["SIGNOFF_VDD"])
    lines = ["TumbleQuad closed loop", spice.header_text(corner), f".include {spice.STDCELLS}"]
    needed = sorted({c for block, cells in CELLS.items() if block not in s.behavioural for c in cells})
    if needed:
        lines.append(spice.cells_text(needed))
    for level in ("tq_quad", "tq_mmd"):
        if level.split("_")[1] not in s.behavioural:
            lines.append(spice.read_text(ROOT / f"cells/top/{level}.spice"))
    args = " ".join(f'"+{k}={v}"' for k, v in s.mash_args.items())
    if s.behavioural:
        lines.append(spice.read_text(ROOT / "benches/dev/behav/blocks.spice")
                     .replace("BEHAV_MMD_VVP", s.mmd_vvp).replace("BEHAV_MMD_ARGS", args))
    lines.append(analog_top(s.behavioural))

    # SUPPLIES AND BIAS
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vddo vdd_osc 0 {vdd_osc}",
        "Iref vdd iref_s 10u",
        "Rref_sh vdd iref_s 100meg",
        "Rref_s iref_s iref 1k",
    ]

    # REFERENCE: crystal buffer edge through its source impedance
    lines += [
        f"Vref ref_s 0 {_pwl_clock(s.ref_edges, '{vdd}', s.ref_edge_ps * 1.25e-12, s.tref)}",
        "Rref ref_s ref_b 200",
        "Xrefbuf ref ref_b vdd 0 sg13g2_buf_2",
    ]

    # STATIC CODES from register outputs
    statics = {f"b{k}": b for k, b in zip(range(4, -1, -1), _bits(s.band, 5))}
    statics.update({f"t{k}": b for k, b in zip(range(4, -1, -1), _bits(s.trim, 5))})
    statics.update(hold=0, en=1)
    # one kit buffer drives every static input held high, another every one held low
    lines += [
        "Vlogic_hi hi_s 0 {vdd}", "Rlogic_hi hi_s hi_b 1k", "Xlogic_hi hi hi_b vdd 0 sg13g2_buf_2",
        "Vlogic_lo lo_s 0 0", "Rlogic_lo lo_s lo_b 1k", "Xlogic_lo lo lo_b vdd 0 sg13g2_buf_1",
    ]
    for name, bit in statics.items():
        lines.append(f"R{name} {'hi' if bit else 'lo'} {name} 1")

    # PUMP RELEASE, a logic edge
    if s.cp_en and s.release > 0:
        lines.append(f"Vcp_en cp_en_s 0 PWL(0 0 {s.release:.4e} 0 {s.release + 100e-12:.4e} {{vdd}})")
    else:
        lines.append(f"Vcp_en cp_en_s 0 {'{vdd}' if s.cp_en else 0}")
    lines += ["Rcp_en cp_en_s cp_en_b 1k", "Xcp_en cp_en cp_en_b vdd 0 sg13g2_buf_1"]

    # MODULUS: MASH by d_cosim, or held
    if "mmd" in s.behavioural:
        lines.append("* the behavioural divider holds the MASH")
    elif s.fixed_p is not None:
        for k, bit in zip(range(3, -1, -1), _bits(s.fixed_p - 16, 4)):
            lines.append(f"Vp{k} p{k}_s 0 {'{vdd}' if bit else 0}")
            lines.append(f"Rp{k} p{k}_s p{k} 1k")
    else:
        lines += [
            "Vrst rst_s 0 PWL(0 0 0.5n 0 0.6n {vdd})",
            "Amash_in [div rst_s] [div_d rst_d] adc_mash",
            "Amash [div_d rst_d] [p3_d p2_d p1_d p0_d] mash",
            "Amash_out [p3_d p2_d p1_d p0_d] [p3_m p2_m p1_m p0_m] dac_mash",
            "Xbp3 p3 p3_m vdd 0 sg13g2_buf_1",
            "Xbp2 p2 p2_m vdd 0 sg13g2_buf_1",
            "Xbp1 p1 p1_m vdd 0 sg13g2_buf_1",
            "Xbp0 p0 p0_m vdd 0 sg13g2_buf_1",
            ".model adc_mash adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)",
            f'.model mash d_cosim simulation="ivlng" sim_args=["{s.mash_vvp}" {args}] delay=1e-12',
            f".model dac_mash dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        ]

    lines += [
        "Xa ref div p3 p2 p1 p0 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 hold cp_en en iref",
        "+ lo_ip lo_in lo_qp lo_qn vdd vdd_osc 0 tq_analog",
    ]
    if "quad" not in s.behavioural:
        for lo in ("lo_ip", "lo_in", "lo_qp", "lo_qn"):
            lines.append(f"Xload_{lo} {lo} 0 tq_mixer_load")
        lines.append(spice.read_text(ROOT / "benches/mixer_load.spice"))

    vc1 = s.vtune if s.vc1 is None else s.vc1
    lines.append(f".ic v(xa.vtune)={s.vtune} v(xa.cpout)={s.vtune}")
    lines.append(f".ic v(xa.xlf.{s.c1_node})={vc1}")
    if "vco" in s.behavioural:
        lines.append(".ic v(xa.xvco.ph)=0")
    if "pfd" not in s.behavioural:
        # the PFD's flops are dynamic: start them in reset
        lines.append(".ic v(xa.xpfd.xu)={0} v(xa.xpfd.xd)={0} v(xa.xpfd.nu)={0} v(xa.xpfd.nd)={0} "
                     "v(xa.xpfd.rst)=0".format(vdd))
    # the dividers and the PFD hold dynamic nodes, which leave the operating point undefined
    lines.append(f".options method=trap rshunt=1e9 reltol={RELTOL}")
    save = " ".join(f"v({n})" for n in s.save)
    lines += [
        ".control",
        # XSPICE devices force trtol to 1, which triples the time points; keep the default
        "set xtrtol=7",
        f"save {save}",
        f"tran {s.maxstep:.3e} {s.stop:.4e} 0 {s.maxstep:.3e}",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {s.wrdata} {save}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
