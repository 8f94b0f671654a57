import os
import sys

kit_python = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit_python, os.path.join(kit_python, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/preamp_core.gds"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("preamp_core")
kit = pya.Library.library_by_name("SG13_dev")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def place(name, x, y, rotation=0, mirror=False, **params):
    cell = layout.add_pcell_variant(kit, kit.layout().pcell_declaration(name).id(), params)
    if cell is None:
        sys.exit(f"no PCell {name}")
    top.insert(pya.DCellInstArray(cell, pya.DTrans(rotation, mirror, x, y)))


def via(x, y, bottom, upper, columns=2, rows=2):
    place("via_stack", x, y, b_layer=METALS[bottom - 1], t_layer=METALS[upper - 1],
          vn_columns=columns, vn_rows=rows, vt1_columns=1, vt1_rows=1)
    if columns == 1 or rows == 1:
        # a single row or column leaves its middle pads under the minimum metal area
        half_x, half_y = (0.12, 0.35) if columns == 1 else (0.35, 0.12)
        for level in range(bottom + 1, min(upper, 5)):
            rect(f"m{level}", x - half_x, y - half_y, x + half_x, y + half_y)


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def label(name, layer, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, x, y))


def body_to_ground(x, y):
    """VSS text on PolyRes at a point inside an rppd body.

    Magic extracts the body as a net joined to nothing that still carries its poly capacitance, and
    the text merges it into VSS. The kit's rppd model has the body capacitance of its own.
    """
    top.shapes(layout.layer(128, 0)).insert(pya.DText("VSS", x, y))


def contacts(x1, y1, x2, y2):
    """Contact row or column centred in a box at least 0.30 wide."""
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = max(1, int((length - 0.14 + 0.22) / 0.4))
    start = (length - (count * 0.4 - 0.24)) / 2
    for i in range(count):
        a = start + i * 0.4
        if horizontal:
            yc = (y1 + y2) / 2
            rect("cont", x1 + a, yc - 0.08, x1 + a + 0.16, yc + 0.08)
        else:
            xc = (x1 + x2) / 2
            rect("cont", xc - 0.08, y1 + a, xc + 0.08, y1 + a + 0.16)


def ring(kind, x1, y1, x2, y2, width=0.5):
    """Tap ring whose inside is the box x1..x2, y1..y2."""
    sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
             (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        rect("activ", sx1, sy1, sx2, sy2)
        rect("m1", sx1, sy1, sx2, sy2)
        if kind == "p":
            rect("psd", sx1 - 0.1, sy1 - 0.1, sx2 + 0.1, sy2 + 0.1)
    contacts(x1 + 0.2, y1 - width, x2 - 0.2, y1)
    contacts(x1 + 0.2, y2, x2 - 0.2, y2 + width)
    contacts(x1 - width, y1 + 0.2, x1, y2 - 0.2)
    contacts(x2, y1 + 0.2, x2 + width, y2 - 0.2)


# TRANSISTORS
class Mos:
    """A kit MOS PCell with its gates strapped in poly above the active area.

    Strips in `up` cross the strap to a Metal1 bus above it, the others run down to a bus
    below. Gates are contacted over the strips in `gate_at` and joined on Metal2.
    """

    def __init__(self, kind, x, y, finger, length, fingers, up, gate_at, gates=None):
        self.x, self.y, self.finger = x, y, finger
        place(kind, x, y, w=f"{round(finger * fingers, 3)}u", l=f"{length}u", ng=fingers)
        pitch = length + 0.38
        self.strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        self.gates = [(x + 0.34 + k * pitch, x + 0.34 + k * pitch + length) for k in range(fingers)]
        self.right = x + fingers * pitch + 0.30
        gates = list(range(fingers)) if gates is None else gates
        down = [k for k in range(fingers + 1) if k not in up]

        edges = [self.gates[k][0] for k in gates] + [self.gates[k][1] for k in gates]
        edges += [self.strips[k] - 0.15 for k in gate_at] + [self.strips[k] + 0.15 for k in gate_at]
        self.gate_x = (min(edges), max(edges))
        self.rect("poly", self.gate_x[0], finger + 0.18, self.gate_x[1], finger + 0.58)
        self.rect("m2", self.gate_x[0], finger + 0.18, self.gate_x[1], finger + 0.58)
        for k in gate_at:
            xc = self.strips[k]
            self.rect("cont", xc - 0.08, finger + 0.30, xc + 0.08, finger + 0.46)
            self.rect("m1", xc - 0.15, finger + 0.23, xc + 0.15, finger + 0.53)
            self.rect("v1", xc - 0.095, finger + 0.285, xc + 0.095, finger + 0.475)

        self.up = (self.strips[min(up)] - 0.08, self.strips[max(up)] + 0.08) if up else None
        self.down = (self.strips[min(down)] - 0.08, self.strips[max(down)] + 0.08) if down else None
        for k in up:
            self.rect("m1", self.strips[k] - 0.08, finger, self.strips[k] + 0.08, finger + 1.35)
        for k in down:
            self.rect("m1", self.strips[k] - 0.08, 0, self.strips[k] + 0.08, -0.9)
        if up:
            self.rect("m1", self.up[0], finger + 0.85, self.up[1], finger + 1.35)
        if down:
            self.rect("m1", self.down[0], -0.9, self.down[1], -0.4)

    def rect(self, layer, x1, y1, x2, y2):
        rect(layer, x1, self.y + y1, x2, self.y + y2)

    @property
    def gate_y(self):
        return self.y + self.finger + 0.38

    @property
    def up_y(self):
        return self.y + self.finger + 1.1

    @property
    def down_y(self):
        return self.y - 0.65


# FOLD SINK, CASCODE AND DEGENERATION
# XM2 and XM3 share one substrate ring, with their top buses (FOLD) in line.
sink_x, sink_y = 2.0, 7.0
xm2 = Mos("nmosHV", sink_x, sink_y, 17, 2, 16, up=range(1, 16, 2), gate_at=range(0, 17, 2))
cascode_x = xm2.right + 1.0
xm3 = Mos("nmosHV", cascode_x, sink_y + 9, 8, 0.5, 2, up=[0, 2], gate_at=[1])
rect("m1", xm2.up[1], xm2.up_y - 0.25, xm3.up[0], xm2.up_y + 0.25)
sink_ring = (sink_x - 0.8, sink_y - 1.4, xm3.right + 0.8, sink_y + 18.85)
ring("p", *sink_ring)

# XR2 lies under the sink with its right head below XM2's last source strip.
xr2 = xm2.strips[16] - 0.28
place("rppd", xr2, sink_y - 7.0, rotation=1, w="4u", l="31u")
body_to_ground(xr2 - 15.5, sink_y - 5.0)
via(xm2.strips[16], sink_y - 5.0, 1, 2)
rect("m2", xm2.strips[16] - 0.15, sink_y - 5.0, xm2.strips[16] + 0.15, xm2.down_y)
via(xm2.strips[16], xm2.down_y, 1, 2)
rect("m1", xr2 - 31.43, sink_y - 3.1, xr2 - 31.13, sink_ring[1] - 0.25)


# INPUT DEVICE
# Twelve fingers of 14 um between one dummy gate at each end. The dummy gates are tied to VDD
# beside the strap, and the sources run up into the n-ring.
input_x, input_y = sink_x + 9.0, sink_y + 24.2
xm1 = Mos("pmosHV", input_x, input_y, 14, 0.7, 14, up=[0, 1, 3, 5, 7, 9, 11, 13, 14],
          gate_at=range(2, 13, 2), gates=range(1, 13))
for k in (0, 13):
    left, right = xm1.gates[k]
    centre = (left + right) / 2
    rect("poly", left, input_y + 14.18, right, input_y + 14.72)
    rect("cont", centre - 0.08, input_y + 14.47, centre + 0.08, input_y + 14.63)
    rect("m1", xm1.strips[k] - 0.08, input_y + 14.42, xm1.strips[k + 1] + 0.08, input_y + 14.85)
input_ring = (input_x - 0.7, input_y - 1.4, xm1.right + 0.7, input_y + 15.35)
ring("n", *input_ring)
rect("m1", input_ring[0], input_y + 14.85, input_ring[2], input_y + 15.35)
input_well = grow(input_ring, 0.5 + 0.62)
rect("nwell", *input_well)
input_guard = grow(input_well, 0.7)
ring("p", *input_guard)
rect("tgo", *grow((sink_ring[0], sink_ring[1], sink_ring[2], input_guard[3]), 0.8))


# FEEDBACK AND INJECTION ARRAY
# 9 x 5 units at a 3.3 um pitch. The inner 7 x 3 holds Cinj in the centre, 17 Cf units and three
# dummies placed so that Cf's centroid falls on Cinj. The three IN straps run the whole width of the
# array, so every working unit has the same strap across it, and are joined down the two side columns.
# Every dummy has both plates on one net (IN in the strapped rows, VSS in the top and bottom rows), so
# LVS drops it.
UNIT = 1.28  # MIM side, sized with its strap for 50 fF of Cf
PITCH = 3.3
MARGIN = 0.6  # Metal5 of the PCell around its MIM
OVERHANG = (1.64 - UNIT) / 2
array_x = xm1.strips[7] - 5 * PITCH - UNIT / 2
array_y = input_guard[3] + 0.5 + 1.2


def unit(c, r):
    return array_x + (c + 4) * PITCH, array_y + (r + 2) * PITCH


def strap(first, last):
    """TopMetal1 from the top plate of unit first to that of unit last."""
    (x1, y1), (x2, y2) = unit(*first), unit(*last)
    rect("tm1", x1 - OVERHANG, y1 - OVERHANG, x2 + UNIT + OVERHANG, y2 + UNIT + OVERHANG)


sites = {(c, r) for c in range(-4, 5) for r in range(-2, 3)}
inner_dummies = {(-3, -1), (2, 0), (1, 1)}
feedback = {(c, r) for c in range(-3, 4) for r in range(-1, 2)} - inner_dummies - {(0, 0)}
in_tap = (4, -2)
on_input = inner_dummies | {(c, r) for c in (-4, 4) for r in range(-1, 2)} | {in_tap}
grounded = sites - feedback - on_input - {(0, 0)}
for c, r in sorted(sites):
    place("cmim", *unit(c, r), w=f"{UNIT}u", l=f"{UNIT}u")

# Cf bottom plates (FB), joined clear of the IN straps
for c, r in feedback:
    x, y = unit(c, r)
    if (c + 1, r) in feedback:
        rect("m5", x + UNIT + MARGIN, y - MARGIN, x + PITCH - MARGIN, y - MARGIN + 0.4)
    if (c, r + 1) in feedback:
        rect("m5", x - MARGIN, y + UNIT + MARGIN, x - MARGIN + 0.4, y + PITCH - MARGIN)

# IN straps, joined down both side columns
for r in (-1, 0, 1):
    strap((-4, r), (4, r))
strap((-4, -1), (-4, 1))
strap(in_tap, (4, 1))

# bottom plates tied to IN, TopVia1 in the Metal5 margin and wholly under an IN strap: above the tap,
# and on the side where the row strap goes on to a next unit, since it ends 0.18 um past the last plate
for c, r in on_input:
    x, y = unit(c, r)
    if (c, r) == in_tap:
        rect("tv1", x + UNIT / 2 - 0.21, y + UNIT + 0.08, x + UNIT / 2 + 0.21, y + UNIT + 0.5)
    elif (c + 1, r) not in sites:
        rect("tv1", x - 0.5, y + UNIT / 2 - 0.21, x - 0.08, y + UNIT / 2 + 0.21)
    else:
        rect("tv1", x + UNIT + 0.08, y + UNIT / 2 - 0.21, x + UNIT + 0.5, y + UNIT / 2 + 0.21)

# VSS fence
# Metal5 on VSS runs in every gap between a plate on IN and a working unit. Without it the dummy's
# plate couples about 0.2 fF into each neighbour, which Cinj would not see.
working = feedback | {(0, 0)}
for c, r in on_input:
    x, y = unit(c, r)
    for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        if (c + dc, r + dr) not in working:
            continue
        if dc:
            fence_x = x + UNIT / 2 + dc * PITCH / 2
            low, high = y + UNIT / 2 - PITCH / 2, y + UNIT / 2 + PITCH / 2
            # to the top or bottom row, where the gap is bridged on VSS
            for end in (-1, 1):
                if r == end and {(c, r + end), (c + dc, r + end)} <= grounded:
                    low, high = min(low, y + end * PITCH), max(high, y + end * PITCH)
            rect("m5", fence_x - 0.1, low - 0.1, fence_x + 0.1, high + 0.1)
        else:
            fence_y = y + UNIT / 2 + dr * PITCH / 2
            rect("m5", x + UNIT / 2 - PITCH / 2 - 0.1, fence_y - 0.1, x + UNIT / 2 + PITCH / 2 + 0.1, fence_y + 0.1)

# top and bottom rows on VSS
for c, r in grounded:
    x, y = unit(c, r)
    if (c + 1, r) in grounded:
        rect("m5", x + UNIT + MARGIN, y - MARGIN, x + PITCH - MARGIN, y + UNIT + MARGIN)
        gap_x = x + (UNIT + PITCH) / 2
        rect("tv1", gap_x - 0.21, y + UNIT / 2 - 0.21, gap_x + 0.21, y + UNIT / 2 + 0.21)
strap((-4, 2), (4, 2))
strap((-4, -2), (3, -2))


def plate_via(x, y):
    """Via4 with its Metal4 landing, centred at x, y on a bottom plate."""
    rect("v4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("m4", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# IN, CAL AND FB
# IN goes down from the tap to the Metal2 line between XM1's gate and the switch. CAL and FB leave
# upwards and run out under the top row, where no IN strap crosses them.
in_x = unit(*in_tap)[0] + UNIT / 2
plate_via(in_x, unit(*in_tap)[1] - 0.35)
rect("m4", in_x - 0.15, unit(*in_tap)[1] - 0.35, in_x + 0.15, xm1.gate_y)
via(in_x, xm1.gate_y, 2, 4)

top_y = array_y + 4 * PITCH + UNIT + MARGIN
cal_x = unit(0, 0)[0] + UNIT / 2
plate_via(cal_x, unit(0, 0)[1] + UNIT + 0.35)
rect("m4", cal_x - 0.15, unit(0, 0)[1] + UNIT + 0.35, cal_x + 0.15, top_y)

fb_x, fb_y = unit(3, 1)[0] + UNIT / 2, unit(3, 2)[1] + UNIT / 2
plate_via(fb_x, unit(3, 1)[1] + UNIT + 0.35)
rect("m4", fb_x - 0.15, unit(3, 1)[1] + UNIT + 0.35, fb_x + 0.15, fb_y + 0.15)

# top and bottom rows to the input guard ring
vss_x = unit(-2, -2)[0] + UNIT / 2
via(vss_x, array_y - 0.35, 1, 5)
rect("m1", vss_x - 0.35, input_guard[3] + 0.25, vss_x + 0.35, array_y - 0.35)

# FOLD
fold_x = xm1.strips[7]
via(fold_x, xm1.down_y, 1, 3)
via(fold_x, xm2.up_y + 0.1, 1, 3)
rect("m3", fold_x - 0.2, xm2.up_y + 0.1, fold_x + 0.2, xm1.down_y)

# RESET SWITCH AND ITS DUMMY
# RST falls as RSTB rises, so their wiring to IN must match within about 15 aF. IN runs along the bottom
# of the pair and both gates leave upwards, so neither gate line crosses an IN wire. The IN landing
# beside the switch makes up for the dummy's second IN strip. The gate lines keep more than 8 um (Magic's
# side halo) from the array's IN column, whose fringe otherwise reached the nearer line only.
array_right = unit(4, 0)[0] + UNIT + MARGIN
switch_x = array_right + 8.6
switch_y = xm1.gate_y + 0.65
xmsw = Mos("pmosHV", switch_x, switch_y, 0.65, 0.4, 1, up=[1], gate_at=[0])
xmdm = Mos("pmosHV", switch_x + 2.3, switch_y, 0.3, 0.4, 1, up=[], gate_at=[1])
rect("m1", switch_x - 0.9, xmsw.down_y - 0.25, xmdm.strips[1] + 0.08, xmsw.down_y + 0.25)
switch_ring = (switch_x - 1.2, xm1.gate_y - 3.15, xmdm.right + 0.7, xmsw.up_y + 0.75)  # VDD strap well below IN
ring("n", *switch_ring)
rect("nwell", *grow(switch_ring, 1.12))
rect("tgo", *grow(switch_ring, 0.5 + 1.12 + 0.8))

rect("m2", xm1.strips[7], xm1.gate_y - 0.18, switch_x - 0.55, xm1.gate_y + 0.18)
via(switch_x - 0.55, xm1.gate_y, 1, 2)

rst_x, rstb_x = (xmdm.gate_x[0] + xmdm.gate_x[1]) / 2, (xmsw.gate_x[0] + xmsw.gate_x[1]) / 2
for x, gate_y in ((rst_x, xmdm.gate_y), (rstb_x, xmsw.gate_y)):
    via(x, gate_y, 2, 3)
    rect("m3", x - 0.2, gate_y, x + 0.2, top_y)

# VDD
vdd_y = switch_ring[1] - 0.25
vdd_x = sink_ring[2] + 1.66
rect("m2", input_ring[2] + 0.25, vdd_y - 0.2, vdd_x, vdd_y + 0.2)
for x in (input_ring[2] + 0.25, switch_ring[0] - 0.25, switch_ring[2] + 0.25):
    via(x, vdd_y, 1, 2, columns=1)
via(vdd_x, vdd_y, 2, 3, columns=1)


# RESET RESISTOR
# Turned so that both heads face the switch, FB level with the array's exit and MID below.
xrst_x, xrst_y = vdd_x + 1.4, fb_y + 0.25
place("rppd", xrst_x, xrst_y, rotation=3, w="0.5u", l="39.35u", b=47)
fb_head, mid_head = (xrst_x - 0.28, xrst_y - 0.25), (xrst_x - 0.32, xrst_y - 32.21)
body_to_ground(xrst_x + 20.0, mid_head[1])

rect("m4", fb_x - 0.15, fb_y - 0.15, fb_head[0], fb_y + 0.15)
via(fb_head[0], fb_head[1], 1, 4)

mid_x = vdd_x + 0.6
via(xmsw.strips[1], xmsw.up_y, 1, 2, rows=1)
rect("m2", xmsw.strips[1], xmsw.up_y - 0.2, mid_x + 0.15, xmsw.up_y + 0.2)
rect("m2", mid_x - 0.15, mid_head[1] - 0.2, mid_x + 0.15, xmsw.up_y + 0.2)
rect("m2", mid_x - 0.15, mid_head[1] - 0.31, mid_head[0], mid_head[1] + 0.31)
via(mid_head[0], mid_head[1], 1, 2)


# COMPENSATION CAPACITOR
cap_x, cap_y = vdd_x + 3.2, 1.2
place("cmim", cap_x, cap_y, w="16u", l="16u")
gain_y = xm3.down_y
via(vdd_x + 0.9, gain_y, 2, 6)
rect("tm1", vdd_x + 0.08, gain_y - 0.82, cap_x + 0.9, gain_y + 0.82)
via(xm3.strips[1], gain_y, 1, 2)
rect("m2", xm3.strips[1], gain_y - 0.2, vdd_x + 0.9, gain_y + 0.2)

# bottom plate to the sink ring, and a tab for XM6's drain
rect("m5", cap_x - 1.5, 4.8, cap_x - 0.6, 5.9)
via(cap_x - 1.05, 5.35, 1, 5)
rect("m1", sink_ring[2] + 0.25, 5.2, cap_x - 1.05, 5.5)

# PMOS LOADS
# XM7, XM4 and XM5 in one VDD well. VBP joins the gates of XM7 and XM4, LOAD the drains of XM4
# and XM5 along the bottom.
load_x, load_y = cap_x + 16.6 + 1.5 + 1.82, 2.5
xm7 = Mos("pmosHV", load_x, load_y, 4, 2, 2, up=[0, 2], gate_at=[1])
xm4 = Mos("pmosHV", load_x + 6.26, load_y, 4, 2, 2, up=[0, 2], gate_at=[1])
xm5 = Mos("pmosHV", load_x + 12.52, load_y, 4, 1, 2, up=[1], gate_at=[0, 2])
load_ring = (load_x - 0.7, load_y - 1.4, xm5.right + 0.7, load_y + 5.85)
ring("n", *load_ring)
rect("nwell", *grow(load_ring, 1.12))
rect("m1", load_ring[0], load_y + 4.85, xm4.up[1], load_y + 5.35)
rect("m2", xm7.gate_x[1], xm7.gate_y - 0.2, xm4.gate_x[0], xm7.gate_y + 0.2)
rect("m2", load_ring[0] - 1.0, xm7.gate_y - 0.2, xm7.gate_x[0], xm7.gate_y + 0.2)
rect("m2", xm5.gate_x[1], xm5.gate_y - 0.2, load_ring[2] + 1.0, xm5.gate_y + 0.2)
rect("m1", xm4.down[0], xm4.down_y - 0.25, xm5.down[1], xm4.down_y + 0.25)

rect("m2", vdd_x - 0.2, load_ring[1] - 0.45, load_ring[0] + 1.0, load_ring[1] - 0.05)
via(load_ring[0] + 0.6, load_ring[1] - 0.25, 1, 2, rows=1)
via(vdd_x, load_ring[1] - 0.25, 2, 3, columns=1)
rect("m3", vdd_x - 0.2, load_ring[1] - 0.45, vdd_x + 0.2, vdd_y + 0.35)

# OUTPUT FOLLOWER
# XM6 sits in its own well, tied to its source (PA_OUT) through the n-ring.
follower_x, follower_y = xm5.x - 0.32, load_y + 11.4
xm6 = Mos("pmosHV", follower_x, follower_y, 5, 0.5, 2, up=[0, 2], gate_at=[1])
follower_ring = (follower_x - 0.7, follower_y - 1.4, xm6.right + 0.7, follower_y + 6.85)
ring("n", *follower_ring)
rect("nwell", *grow(follower_ring, 1.12))
rect("m1", follower_ring[0], follower_y + 5.85, follower_ring[2], follower_y + 6.85)
rect("tgo", *grow((load_ring[0], load_ring[1], load_ring[2], follower_ring[3]), 0.8))

# GAIN to XM5's drain and XM6's gate
gain_x = xm5.strips[1]
via(gain_x, xm5.up_y, 1, 3)
via(gain_x, xm6.gate_y, 2, 3)
rect("m2", xm6.gate_x[1], xm6.gate_y - 0.2, gain_x + 0.35, xm6.gate_y + 0.2)
rect("m3", gain_x - 0.2, xm5.up_y, gain_x + 0.2, xm6.gate_y)
rect("m3", vdd_x + 0.9, gain_y - 0.2, gain_x + 0.2, gain_y + 0.2)

# PA_OUT from XM7's drain to the follower ring
out_y = follower_ring[1] - 0.05
via(xm7.strips[1], xm7.down_y, 1, 3)
via(follower_ring[0] - 0.25, out_y, 1, 3, columns=1)
rect("m3", xm7.strips[1] - 0.2, xm7.down_y, xm7.strips[1] + 0.2, out_y + 0.2)
rect("m3", xm7.strips[1] - 0.2, out_y - 0.2, follower_ring[0] - 0.25, out_y + 0.2)

# XM6's drain to the capacitor's bottom plate
rect("m5", cap_x + 16.6, xm6.down_y - 0.55, cap_x + 17.5, xm6.down_y + 0.55)
via(cap_x + 17.05, xm6.down_y, 2, 5)
via(xm6.strips[1], xm6.down_y, 1, 2)
rect("m2", cap_x + 17.05, xm6.down_y - 0.2, xm6.strips[1], xm6.down_y + 0.2)

# GATE BIAS EXITS
rect("m2", 0.3, xm2.gate_y - 0.2, xm2.gate_x[0], xm2.gate_y + 0.2)
rect("m2", xm3.gate_x[1], xm3.gate_y - 0.2, vdd_x - 0.5, xm3.gate_y + 0.2)

# PORTS
label("IN", "m2", xm1.strips[12], xm1.gate_y)
label("PA_OUT", "m3", xm7.strips[1] + 3.0, out_y)
label("FB", "m4", fb_head[0] - 2.0, fb_y)
label("CAL", "m4", cal_x, top_y - 0.3)
label("RST", "m3", rst_x, top_y - 0.5)
label("RSTB", "m3", rstb_x, top_y - 2.5)
label("VBP", "m2", load_ring[0] - 0.8, xm7.gate_y)
label("VCP", "m2", load_ring[2] + 0.8, xm5.gate_y)
label("VBNF", "m2", 0.6, xm2.gate_y)
label("VCNF", "m2", vdd_x - 0.8, xm3.gate_y)
label("VDD", "m3", vdd_x, mid_head[1])
label("VSS", "m1", sink_ring[0] - 0.25, 15.0)


# OUTPUT
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
layout.write(out)
