import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path.append(str(KLAYOUT / "python"))
sys.path.append(str(KLAYOUT / "python/pycell4klayout-api/source/python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCells

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/gds/tq_div2.gds"

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("tq_div2")


def layer(spec):
    return layout.layer(*spec)


def snap(value):
    return round(value / 0.005) * 0.005


def box(spec, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    top.shapes(layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(metal, points, width):
    """Manhattan wire through the points, square ends half a width past each point."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(METAL[metal], min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def via(x, y, low, high, columns=1, rows=1):
    """Stacked vias from metal low to metal high, centred on (x, y)."""
    for level in range(low, high):
        if level == 5:
            size, pitch, inner, outer = 0.42, 0.84, 0.1, 0.42
        else:
            size, pitch, inner, outer = 0.19, 0.41, 0.05, 0.05
        width = size + (columns - 1) * pitch
        height = size + (rows - 1) * pitch
        x0, y0 = x - width / 2, y - height / 2
        for i in range(columns):
            for j in range(rows):
                box(VIA[level], x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
        for metal, margin in ((level, inner), (level + 1, outer)):
            pad_w = max(width + 2 * margin, 0.38 if metal < 6 else 1.64)
            pad_h = max(height + 2 * margin, 0.38 if metal < 6 else 1.64)
            box(METAL[metal], x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)


def label(metal, x, y, name):
    box(PIN[metal], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer(PIN[metal])).insert(db.DText(name, db.DTrans(x, y)))


def pcell(name, params, x, y, mirror=False, rotate=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1.0, rotate, mirror, x, y)))


# MIRRORED HALVES
# Everything of the slave (Q) latch is drawn at x > 0 and mirrored into the master (I) latch at x < 0.
# Mirroring maps each slave net to the master net that plays its part.
MIRROR = {"qp": "ip", "qn": "in", "in": "qp", "ip": "qn", "st": "mt", "sh": "mh",
          "gps": "gnm", "gns": "gpm", "gp": "gn", "gn": "gp", "vss": "vss", "vdd": "vdd"}


class Half:
    def __init__(self, side):
        self.side = side

    def x(self, x):
        return self.side * x

    def net(self, name):
        return name if self.side > 0 else MIRROR[name]

    def box(self, spec, x1, y1, x2, y2):
        box(spec, self.x(x1), y1, self.x(x2), y2)

    def wire(self, metal, points, width):
        wire(metal, [(self.x(x), y) for x, y in points], width)

    def via(self, x, y, low, high, columns=1, rows=1):
        via(self.x(x), y, low, high, columns, rows)

    def pcell(self, name, params, x, y):
        """A PCell whose own origin lands on local (x, y), mirrored in the master half."""
        if self.side > 0:
            pcell(name, params, x, y)
        else:
            pcell(name, params, -x, y, mirror=True, rotate=180)


# DEVICE TILE
# A MOS PCell with a poly bar joining its fingers above (gate "top") or below the channel and one
# gate contact to the right of the active area. Returns the strips' centres and the gate contact.
def mos(half, x0, y0, w, ng, l=0.13, gate="top", kind="nmos"):
    half.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x0, y0)
    finger = w / ng
    pitch = 0.51 - 0.13 + l
    strips = [x0 + 0.15 + k * pitch for k in range(ng + 1)]
    right = x0 + 0.3 + ng * pitch
    contact_x = right + 0.36
    if gate == "top":
        bar = (y0 + finger + 0.15, y0 + finger + 0.62)
    else:
        bar = (y0 - 0.62, y0 - 0.15)
    contact_y = (bar[0] + bar[1]) / 2
    half.box(GATPOLY, x0 + 0.34, bar[0], contact_x + 0.15, bar[1])
    half.box(CONT, contact_x - 0.08, contact_y - 0.08, contact_x + 0.08, contact_y + 0.08)
    half.box(METAL[1], contact_x - 0.18, contact_y - 0.18, contact_x + 0.18, contact_y + 0.18)
    return {"strips": strips, "gate": (contact_x, contact_y)}


def strip(half, x, y1, y2):
    half.box(METAL[1], x - 0.08, y1, x + 0.08, y2)


# TAP RINGS
def tap_ring(x1, y1, x2, y2, width=0.62, ntap=False):
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        box(ACTIV, sx1, sy1, sx2, sy2)
        box(METAL[1], sx1, sy1, sx2, sy2)
        if not ntap:
            box(PSD, sx1 - 0.03, sy1 - 0.03, sx2 + 0.03, sy2 + 0.03)
        horizontal = (sx2 - sx1) > (sy2 - sy1)
        length = (sx2 - sx1) if horizontal else (sy2 - sy1) - 2 * width
        count = int((length - 0.3) / 0.36)
        start = snap((length - (count - 1) * 0.36) / 2)
        for k in range(count):
            if horizontal:
                cx, cy = sx1 + start + k * 0.36, (sy1 + sy2) / 2
            else:
                cx, cy = (sx1 + sx2) / 2, sy1 + width + start + k * 0.36
            box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    if ntap:
        box(NWELL, x1 - 0.31, y1 - 0.31, x2 + 0.31, y2 + 0.31)


# OUTPUT BUS
# Four Metal3 tracks of the full width, each between two vss shields, so every output has the same
# neighbours and length.
TRACKS = {"ip": 9.8, "qp": 11.1, "qn": 12.4, "in": 13.7}
SHIELDS = [9.15, 10.45, 11.75, 13.05, 14.35]
TRACK_LOW, TRACK_HIGH = min(TRACKS.values()), max(TRACKS.values())
TRACK_END = 12.0
SHIELD_END = 12.61

# CLOCK BUS
CLOCK_TRACKS = {"gp": -15.95, "gn": -17.15}
CLOCK_SHIELDS = [-15.35, -16.55, -17.75]

# FLOORPLAN
RING_CORE = (-12.92, -9.92, 12.92, 15.62)
LATCH_PAIRS = [  # name, x of the active area's left edge, drain, gate (slave nets)
    ("hn", 1.0, "qn", "qp"), ("hp", 4.0, "qp", "qn"), ("tn", 7.0, "qn", "ip"), ("tp", 10.0, "qp", "in")]
CLOCK_DEVICES = [("ch", 1.5, "sh", "gps"), ("ct", 9.5, "st", "gns")]
LOADS = {"qn": 3.67, "qp": 9.67}
FEED_Y = -14.4
LOAD_Y = 16.8


def draw_latch(half):
    # latch and clock devices
    rows = {}
    for name, x0, _, _ in LATCH_PAIRS:
        rows[name] = mos(half, x0, 0.0, 12, 2)
    for name, x0, _, _ in CLOCK_DEVICES:
        rows[name] = mos(half, x0, -8.0, 12, 2, gate="bottom")

    # tails
    for pair, clock in ((("hn", "hp"), "ch"), (("tn", "tp"), "ct")):
        for name in pair:
            for x in rows[name]["strips"][0::2]:
                strip(half, x, -1.2, 0.0)
        left = rows[pair[0]]["strips"][0]
        right = rows[pair[1]]["strips"][-1]
        half.box(METAL[1], left - 0.08, -1.2, right + 0.08, -0.9)
        strip(half, rows[clock]["strips"][1], -2.0, -0.9)

    # clock device sources to the ring
    for name in ("ch", "ct"):
        for x in rows[name]["strips"][0::2]:
            strip(half, x, -9.6, -8.0)

    # drains and gates up to the output bus
    # Every stub from below runs to the top track and every stub from a load to the bottom one,
    # whichever track it lands on, so that the four outputs carry equal lengths of Metal2.
    for name, _, drain, gate in LATCH_PAIRS:
        x = rows[name]["strips"][1]
        strip(half, x, 6.0, 7.3)
        half.via(x, 7.1, 1, 2)
        half.wire(2, [(x, 7.1), (x, TRACK_HIGH)], 0.3)
        half.via(x, TRACKS[half.net(drain)], 2, 3)
        gx, gy = rows[name]["gate"]
        half.via(gx, gy, 1, 2)
        half.wire(2, [(gx, gy), (gx, TRACK_HIGH)], 0.3)
        half.via(gx, TRACKS[half.net(gate)], 2, 3)

    # loads
    for net, xc in LOADS.items():
        half.pcell("rppd", {"w": "2u", "l": "3.6u"}, xc - 1.0, LOAD_Y)
        half.via(xc, LOAD_Y - 0.28, 1, 2)
        half.wire(2, [(xc, LOAD_Y - 0.28), (xc, TRACK_LOW)], 0.3)
        half.via(xc, TRACKS[half.net(net)], 2, 3)
        half.via(xc - 0.5, LOAD_Y + 3.88, 1, 2)
        half.via(xc + 0.5, LOAD_Y + 3.88, 1, 2)

    # clock feeds
    feeds = {}
    for name, _, _, gate in CLOCK_DEVICES:
        gx, gy = rows[name]["gate"]
        half.pcell("rppd", {"w": "2u", "l": "2.8u"}, gx - 1.0, FEED_Y)
        top_y = FEED_Y + 2.8 + 0.28
        bottom_y = FEED_Y - 0.28
        half.via(gx, gy, 1, 2)
        half.wire(2, [(gx, gy), (gx, top_y)], 0.3)
        half.via(gx, top_y, 1, 2)
        feeds[gate] = (gx, top_y, bottom_y)
    for gate, (gx, _, bottom_y) in feeds.items():
        source = "gp" if gate == "gps" else "gn"
        track = CLOCK_TRACKS[half.net(source)]
        half.via(gx, bottom_y, 1, 2)
        half.wire(2, [(gx, bottom_y), (gx, track)], 0.3)
        half.via(gx, track, 2, 3)
    return feeds


def draw_core():
    feeds = {side: draw_latch(Half(side)) for side in (1, -1)}
    tap_ring(*RING_CORE)

    # output bus and shields
    for y in TRACKS.values():
        wire(3, [(-TRACK_END, y), (TRACK_END, y)], 0.4)
    for y in SHIELDS:
        wire(3, [(-SHIELD_END, y), (SHIELD_END, y)], 0.3)
        for x in (-SHIELD_END, SHIELD_END):
            via(x, y, 1, 3)
    return feeds


# CLOCK INPUT
# The coupling capacitors sit either side of the core, their top plates (TopMetal1) are the clock ports.
# gp reaches from the left capacitor to the slave's hold clock feed and gn from the right one to the
# master's hold clock feed, so the two clock nets are mirror images of equal length.
COUPLING_X = 14.8
COUPLING_Y = -15.4


def draw_clock():
    for half in (Half(1), Half(-1)):
        net = "gn" if half.side > 0 else "gp"
        port = "ckn" if half.side > 0 else "ckp"
        left = COUPLING_X + 0.6
        half.pcell("cmim", {"w": "10u", "l": "10u"}, left, COUPLING_Y)
        y = CLOCK_TRACKS[net]
        half.via(COUPLING_X + 0.3, y, 3, 5)
        half.box(METAL[5], COUPLING_X, y - 0.3, COUPLING_X + 1.0, COUPLING_Y)
        label(6, half.x(left + 5.0), COUPLING_Y + 5.0, port)
    wire(3, [(-COUPLING_X - 0.3, CLOCK_TRACKS["gp"]), (3.18, CLOCK_TRACKS["gp"])], 0.3)
    wire(3, [(-3.18, CLOCK_TRACKS["gn"]), (COUPLING_X + 0.3, CLOCK_TRACKS["gn"])], 0.3)
    for y in CLOCK_SHIELDS:
        wire(3, [(-13.1, y), (13.1, y)], 0.3)
        for x in (-12.61, 12.61):
            via(x, y, 2, 3)
    for x in (-12.61, 12.61):
        via(x, RING_CORE[1] + 0.31, 1, 2)
        wire(2, [(x, RING_CORE[1] + 0.31), (x, -18.59)], 0.3)
        via(x, -18.59, 1, 2)


# TRIM BANK AND BALANCE
# Each trimmed clock net gets a column of capacitors under one TopMetal1 strap, MSB at the top, with
# every switch under its own capacitor's bottom plate. The master's balance column is the mirror image:
# the same strap on gpm and gnm with its one capacitor at the MSB's place, so both latches' clock gates
# see the same strap and trunk wiring.
TRIM = [  # bit, capacitor side, switch width, switch fingers
    (4, 4.73, 8.96, 2), (3, 3.35, 4.5, 2), (2, 2.37, 2.24, 1), (1, 1.69, 1.12, 1), (0, 1.18, 0.56, 1)]
TRIM_COLUMNS = {"gps": 3.18, "gns": 11.18}  # slave nets; the balance takes their mirrors, gnm and gpm
BALANCE_SIDE = 4.42
BANK_TOP = -19.0
STRAP_TOP = -18.45  # its TopMetal1 pad stays clear of the gn track above
PLATE_GAP = 1.0
SPINES = {3.18: 7.18, 11.18: 15.0}  # column centre: its vss spine in Metal2
GATE_RESISTOR_X = 16.2


def slices():
    y = BANK_TOP
    for bit, side, width, fingers in TRIM:
        centre = y - 0.6 - side / 2
        yield bit, side, width, fingers, centre
        y = centre - side / 2 - 0.6 - PLATE_GAP


def strap(half, xc, bottom):
    half.via(xc, STRAP_TOP, 4, 6)
    half.box(METAL[6], xc - 0.82, STRAP_TOP + 0.82, xc + 0.82, bottom)


def trunk(half, feed):
    gx, top_y, _ = feed
    half.via(gx, top_y, 2, 4)
    half.wire(4, [(gx, top_y), (gx, STRAP_TOP)], 0.4)


def cap(half, xc, yc, side):
    half.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, xc - side / 2, yc - side / 2)


def trim_bank(half, columns, gate_x):
    """Switched capacitors on the nets of columns {net: x}, each column under the strap that its net's
    trunk feeds. Each bit's gate line runs to gate_x. Returns the lowest shape's height."""
    lowest = 0.0
    for net, xc in columns.items():
        spine = SPINES[xc]
        last = None
        for bit, side, width, fingers, yc in slices():
            cap(half, xc, yc, side)
            finger = width / fingers
            x0, y0 = xc - 0.6, yc - finger / 2
            device = mos(half, x0, y0, width, fingers, gate="bottom")
            strips = device["strips"]
            drain = strips[1] if fingers == 2 else strips[0]
            sources = strips[0::2] if fingers == 2 else strips[1:]
            rim = xc - side / 2 - 0.3
            drain_y = y0 + finger + 0.35
            strip(half, drain, y0 + finger, drain_y + 0.1)
            half.via(drain, drain_y, 1, 2)
            half.wire(2, [(drain, drain_y), (rim, drain_y)], 0.38)
            half.via(rim, drain_y, 2, 5)
            bar_y = y0 - 1.0
            for x in sources:
                strip(half, x, bar_y, y0)
            half.box(METAL[1], min(sources) - 0.08, bar_y - 0.15, max(sources) + 0.08, bar_y + 0.15)
            half.via(max(sources), bar_y, 1, 2)
            half.wire(2, [(max(sources), bar_y), (spine, bar_y)], 0.38)
            gx, gy = device["gate"]
            half.via(gx, gy, 1, 3)
            half.wire(3, [(gx, gy), (gate_x[bit], gy)], 0.3)
            last = yc
            lowest = min(lowest, bar_y)
        strap(half, xc, last - 0.82)
    return lowest


def gate_resistors(half, resistor_x, gate_x, gate_y):
    """The bits' rhigh feeds side by side, tops level with the MSB's gate line, t ports at the foot.
    The other gate lines end at gate_x and rise to their resistors in Metal2."""
    top_y = max(gate_y.values())
    for bit, x in resistor_x.items():
        half.pcell("rhigh", {"w": "0.5u", "l": "9u"}, x - 0.25, top_y - 9.28)
        if gate_y[bit] == top_y:
            half.via(x, top_y, 1, 3)
        else:
            jog = gate_x[bit]
            half.via(jog, gate_y[bit], 2, 3)
            half.wire(2, [(jog, gate_y[bit]), (jog, top_y), (x, top_y)], 0.3)
            half.via(x, top_y, 1, 2)
        half.via(x, top_y - 9.56, 1, 2)
        label(2, half.x(x), top_y - 9.56, f"t{bit}")
    return top_y - 9.9


def balance(half, columns):
    for xc in columns.values():
        (_, _, _, _, yc), *_ = slices()
        cap(half, xc, yc, BALANCE_SIDE)
        rim = xc - BALANCE_SIDE / 2 - 0.3
        half.via(rim, yc, 2, 5)
        half.wire(2, [(rim, yc), (rim, yc - 3.0), (SPINES[xc], yc - 3.0)], 0.3)
        *_, (_, _, _, _, last) = slices()
        strap(half, xc, last - 0.82)


def draw_trim(feeds):
    slave, master = Half(1), Half(-1)
    resistor_x = {bit: GATE_RESISTOR_X + 1.4 * k for k, (bit, *_) in enumerate(TRIM)}
    gate_y = {}
    for bit, side, width, fingers, yc in slices():
        gate_y[bit] = yc - width / fingers / 2 - 0.385
    msb = TRIM[0][0]
    gate_x = {bit: x if bit == msb else x + 0.7 for bit, x in resistor_x.items()}
    bank_low = trim_bank(slave, TRIM_COLUMNS, gate_x)
    resistor_low = gate_resistors(slave, resistor_x, gate_x, gate_y)
    balance(master, TRIM_COLUMNS)
    for half in (slave, master):
        for *_, gate in CLOCK_DEVICES:
            trunk(half, feeds[half.side][gate])

    # substrate ring and vss spines
    bottom = min(bank_low, resistor_low) - 1.7
    ring = (-16.3, bottom, max(resistor_x.values()) + 2.0, -18.28)
    tap_ring(*ring)
    for half in (slave, master):
        for spine in SPINES.values():
            half.wire(2, [(spine, ring[3] - 0.31), (spine, bottom + 0.31)], 0.4)
            half.via(spine, bottom + 0.31, 1, 2)
            half.via(spine, ring[3] - 0.31, 1, 2)
    return ring


# BIAS
# The replica and its mirror sit above the loads, fed from the vdd rail. vb runs down both sides of the
# core to the two bias resistors, which stand beside the core ring above the clock tracks.
VDD_Y = (20.3, 22.4)
BIAS_RESISTOR_X = 13.75
VB_Y = 30.4


def draw_bias():
    box(METAL[2], -12.0, VDD_Y[0], 12.0, VDD_Y[1])
    label(2, 0.0, 20.7, "vdd")

    # pmos mirror in its well
    box(NWELL, -3.5, 21.15, 3.5, 27.4)
    for x in (-2.9, 0.85):
        box(ACTIV, x, 21.5, x + 1.0, 22.28)
        box(METAL[1], x, 21.5, x + 1.0, 22.28)
        for cx in (x + 0.16, x + 0.5, x + 0.84):
            box(CONT, cx - 0.08, 21.81, cx + 0.08, 21.97)
        via(x + 0.5, 21.89, 1, 2)
    diode = mos(Half(1), -2.4, 23.0, 4, 1, l=0.5, kind="pmos")
    mirror = mos(Half(1), 1.2, 23.0, 4, 1, l=0.5, kind="pmos")
    for device in (diode, mirror):
        strip(Half(1), device["strips"][0], 21.9, 23.0)
    pb_x, pb_y = diode["strips"][1], 28.2
    strip(Half(1), pb_x, 27.0, pb_y)
    via(pb_x, pb_y, 1, 2)
    box(METAL[2], pb_x - 0.19, 27.4, diode["gate"][0] + 0.15, pb_y + 0.15)
    for device in (diode, mirror):
        gx, gy = device["gate"]
        via(gx, gy, 1, 2)
        wire(2, [(gx, gy), (gx, pb_y)], 0.3)
    vb_x = mirror["strips"][1]
    via(vb_x, 24.5, 1, 2)

    # nmos input and replica on their own taps
    sink = mos(Half(1), -12.0, 23.5, 10, 5, l=1.0)
    replica = mos(Half(1), 5.0, 23.5, 1.5, 1)
    for x1, x2 in ((-12.6, -4.0), (4.4, 7.4)):
        box(ACTIV, x1, 22.1, x2, 22.72)
        box(METAL[1], x1, 22.1, x2, 22.72)
        box(PSD, x1 - 0.03, 22.07, x2 + 0.03, 22.75)
        for k in range(int((x2 - x1 - 0.3) / 0.36)):
            cx = x1 + 0.25 + k * 0.36
            box(CONT, cx - 0.08, 22.33, cx + 0.08, 22.49)
    for x in sink["strips"][0::2]:
        strip(Half(1), x, 22.4, 23.5)
    for x in sink["strips"][1::2]:
        strip(Half(1), x, 25.5, 26.9)
    box(METAL[1], sink["strips"][1] - 0.08, 26.6, sink["strips"][-1] + 0.08, 26.9)
    via(-5.6, 26.75, 1, 2)
    box(METAL[1], -5.7, 26.6, sink["strips"][-1], 26.9)
    wire(2, [(-5.6, 26.75), (-5.6, pb_y), (pb_x, pb_y), (mirror["gate"][0], pb_y)], 0.3)
    ix, iy = sink["gate"]
    via(ix, iy, 1, 3)
    wire(3, [(ix, iy), (ix, 29.2)], 0.3)
    label(3, ix, 29.2, "ib")
    strip(Half(1), replica["strips"][0], 22.4, 23.5)
    rx = replica["strips"][1]
    gx, gy = replica["gate"]
    box(METAL[1], rx - 0.08, gy - 0.13, gx, gy + 0.13)
    strip(Half(1), rx, 25.0, gy)
    via(rx, 24.5, 1, 2)
    wire(2, [(vb_x, 24.5), (rx, 24.5), (9.0, 24.5)], 0.3)

    # decoupling on vb, bottom plate on the replica's tap
    pcell("cmim", {"w": "10u", "l": "10u"}, 9.6, 23.5)
    box(METAL[6], 14.6 - 0.82, 33.5, 14.6 + 0.82, 35.4)
    via(14.6, 34.8, 2, 6)
    via(9.3, 23.0, 1, 5)
    box(METAL[1], 7.4, 22.1, 9.6, 23.3)
    wire(2, [(9.0, 24.5), (9.0, 26.0), (12.4, 26.0)], 0.3)

    # vb to the bias resistors
    wire(4, [(14.6, 34.8), (14.6, VB_Y), (-BIAS_RESISTOR_X, VB_Y)], 0.4)
    wire(2, [(12.4, 26.0), (12.4, 29.0)], 0.3)
    via(12.4, 29.0, 2, 4)
    wire(4, [(12.4, 29.0), (12.4, VB_Y)], 0.4)
    for half in (Half(1), Half(-1)):
        half.via(BIAS_RESISTOR_X, VB_Y, 3, 4)
        top_contact = -8.0 + 0.28
        half.wire(3, [(BIAS_RESISTOR_X, VB_Y), (BIAS_RESISTOR_X, top_contact)], 0.3)
        half.pcell("rppd", {"w": "0.5u", "l": "5.7u"}, BIAS_RESISTOR_X - 0.25, -13.7)
        half.via(BIAS_RESISTOR_X, top_contact, 1, 3)
        bottom_contact = -13.7 - 0.28
        net = "gn" if half.side > 0 else "gp"
        half.via(BIAS_RESISTOR_X, bottom_contact, 1, 2)
        half.wire(2, [(BIAS_RESISTOR_X, bottom_contact), (BIAS_RESISTOR_X, CLOCK_TRACKS[net])], 0.3)
        half.via(BIAS_RESISTOR_X, CLOCK_TRACKS[net], 2, 3)
        half.wire(3, [(BIAS_RESISTOR_X, CLOCK_TRACKS[net]), (COUPLING_X + 0.3, CLOCK_TRACKS[net])], 0.3)

    # substrate ties to the core ring
    for x, y in ((-12.61, 22.41), (12.61, 22.41)):
        via(x, 15.31, 1, 3)
        wire(3, [(x, 15.31), (x, y)], 0.3)
        via(x, y, 1, 3)
    box(METAL[1], -12.92, 22.1, -12.6, 22.72)
    box(METAL[1], 7.4, 22.1, 12.92, 22.72)


def draw_labels():
    for net, y in TRACKS.items():
        label(3, -TRACK_END + 0.3 if net in ("ip", "in") else TRACK_END - 0.3, y, net)
    label(1, 0.0, RING_CORE[1] + 0.31, "vss")


def main():
    feeds = draw_core()
    draw_clock()
    draw_trim(feeds)
    draw_bias()
    draw_labels()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
