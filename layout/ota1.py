# ----------------------------------------------------------------------------
# ota1.py  Layout of the first-stage OTA and its core
# ----------------------------------------------------------------------------
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota1.py

import os
import klayout.db as db

CELL = "ota1_core"
OUTPUT = os.path.join("build", "gds", CELL + ".gds")

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)

# ----------------------------------------------------------------------------
# Layers and drawing helpers
# ----------------------------------------------------------------------------
LAYERS = {
    "activ":  (1, 0),   "poly":   (5, 0),   "cont":   (6, 0),
    "pplus":  (14, 0),  "nwell":  (31, 0),
    "m1":     (8, 0),   "via1":   (19, 0),  "m2":     (10, 0),
    "via2":   (29, 0),  "m3":     (30, 0),  "via3":   (49, 0),
    "m4":     (50, 0),  "via4":   (66, 0),  "m5":     (67, 0),
    "topvia": (125, 0), "tm1":    (126, 0),
}
layer = {name: layout.layer(*gds) for name, gds in LAYERS.items()}
PIN = {"m1": (8, 2, 8, 25), "m2": (10, 2, 10, 25), "m3": (30, 2, 30, 25),
       "m4": (50, 2, 50, 25)}

VIA_SIZE = 0.19
VIA_PITCH = 0.41
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]


def um(value):
    return int(round(value * 1000))


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(
        db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def via_grid(lower, x0, y0, x1, y1):
    """Fill a box with cuts between metal `lower` and the one above, with both metals."""
    upper = METALS[METALS.index(lower) + 1]
    cut = VIAS[METALS.index(lower)]
    rect(lower, x0, y0, x1, y1)
    rect(upper, x0, y0, x1, y1)
    columns = max(1, int((x1 - x0 - 0.1 - VIA_SIZE) / VIA_PITCH) + 1)
    rows = max(1, int((y1 - y0 - 0.1 - VIA_SIZE) / VIA_PITCH) + 1)
    xs = (x0 + x1) / 2 - ((columns - 1) * VIA_PITCH + VIA_SIZE) / 2
    ys = (y0 + y1) / 2 - ((rows - 1) * VIA_PITCH + VIA_SIZE) / 2
    for i in range(columns):
        for j in range(rows):
            x = xs + i * VIA_PITCH
            y = ys + j * VIA_PITCH
            rect(cut, x, y, x + VIA_SIZE, y + VIA_SIZE)


def via_stack(lower, upper, x, y, width=0.5, height=0.5):
    """Stacked cuts from metal `lower` up to metal `upper`, centred on (x, y)."""
    for index in range(METALS.index(lower), METALS.index(upper)):
        via_grid(METALS[index], x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(metal, name, x0, y0, x1, y1):
    pin_layer, pin_type, text_layer, text_type = PIN[metal]
    top.shapes(layout.layer(pin_layer, pin_type)).insert(
        db.Box(um(x0), um(y0), um(x1), um(y1)))
    text = db.Text(name, db.Trans(db.Point(um((x0 + x1) / 2), um((y0 + y1) / 2))))
    top.shapes(layout.layer(text_layer, text_type)).insert(text)
    top.shapes(layer[metal]).insert(text)


def pcell(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    placement = db.Trans(rotation, False, db.Vector(um(x), um(y)))
    top.insert(db.CellInstArray(cell.cell_index(), placement))
    return cell


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# The offsets follow what the kit's PCell draws: 0.38 um source/drain columns
# between gates, 0.15 um ends, and a Metal1 strip in the middle of each
# column. Strip k is the k-th column; even strips are called sources here and
# odd ones drains.

def span(length, fingers):
    return fingers * (length + 0.38) + 0.3


class Mos:
    def __init__(self, kind, x, y, finger, length, fingers):
        self.x, self.y = x, y
        self.finger, self.length, self.fingers = finger, length, fingers
        self.pitch = length + 0.38
        self.width = span(length, fingers)
        pcell(kind, x, y, w="%gu" % round(finger * fingers, 3), l="%gu" % length,
              ng=str(fingers))

    @property
    def x1(self):
        return self.x + self.width

    @property
    def top(self):
        return self.y + self.finger

    def strip(self, k):
        return self.x + 0.15 + k * self.pitch

    def sources(self):
        return [self.strip(k) for k in range(0, self.fingers + 1, 2)]

    def drains(self):
        return [self.strip(k) for k in range(1, self.fingers + 1, 2)]

    def gate_span(self):
        return self.x + 0.34, self.x + 0.34 + (self.fingers - 1) * self.pitch + self.length

    def gate_bar(self, side="bottom"):
        """Poly bar joining every gate, with contacts and a Metal1 strip over it."""
        g0, g1 = self.gate_span()
        if side == "bottom":
            yp0, yp1 = self.y - 0.60, self.y - 0.18
            yc = self.y - 0.47
            ym0, ym1 = self.y - 0.52, self.y - 0.26
        else:
            yp0, yp1 = self.top + 0.18, self.top + 0.60
            yc = self.top + 0.31
            ym0, ym1 = self.top + 0.26, self.top + 0.52
        rect("poly", g0, yp0, g1, yp1)
        count = int((g1 - g0 - 0.14 - 0.16) / 0.36) + 1
        xs = (g0 + g1) / 2 - ((count - 1) * 0.36 + 0.16) / 2
        for i in range(count):
            rect("cont", xs + i * 0.36, yc, xs + i * 0.36 + 0.16, yc + 0.16)
        rect("m1", g0, ym0, g1, ym1)
        return ym0, ym1

    def tap(self, strips, y0, y1):
        """Via1 columns from the strips up to a Metal2 bus lying over the fingers."""
        rows = int((y1 - y0 - 0.1 - VIA_SIZE) / VIA_PITCH) + 1
        ys = (y0 + y1) / 2 - ((rows - 1) * VIA_PITCH + VIA_SIZE) / 2
        for xc in strips:
            rect("m1", xc - 0.145, ys - 0.05, xc + 0.145, ys + (rows - 1) * VIA_PITCH + VIA_SIZE + 0.05)
            for j in range(rows):
                y = ys + j * VIA_PITCH
                rect("via1", xc - VIA_SIZE / 2, y, xc + VIA_SIZE / 2, y + VIA_SIZE)

    def short(self, y_low):
        """Tie every terminal of a dummy together in one Metal1 plate."""
        self.gate_bar()
        rect("m1", self.x + 0.07, y_low, self.x1 - 0.07, self.top)


def bus(net, x0, x1, band, y0):
    rect("m2", x0, y0 + band[0], x1, y0 + band[1])


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The p half (vip, n1p, vop) is drawn left of x = 0 and the n half is its
# mirror image. Rows from the bottom: Miller capacitors with the zero
# resistors lying across their top edge, NMOS row, input pair, PMOS bias
# row, second-stage sources.
GAP = 0.5

CAP_SIDE = 47.6
CAP_GAP = 2.0
CAP_TOP = 48.8

ZERO_X = 5.0
ZERO_Y = CAP_TOP + 1.5

NMOS_Y = ZERO_Y + 3.5
PAIR_Y = NMOS_Y + 10.0
BIAS_Y = PAIR_Y + 9.0 + 3.5
SOURCE_Y = BIAS_Y + 4.8 + 2.0
TOP_Y = SOURCE_Y + 4.8

# Metal2 bands over the fingers, relative to the row origin
PAIR_N1P = (0.5, 2.0)
PAIR_TAIL = (3.75, 5.25)
PAIR_N1N = (7.0, 8.5)
PMOS_DRAIN = (0.3, 1.3)
PMOS_VDD = (2.3, 3.3)
NMOS_N1P = (0.2, 0.8)
NMOS_VSS = (1.3, 1.9)
NMOS_N1N = (2.4, 3.0)
NMOS_OUT = (3.6, 4.6)

# ----------------------------------------------------------------------------
# Input pair, (ABBA) x 5 between dummies
# ----------------------------------------------------------------------------
PAIR_PITCH = span(1.0, 2) + GAP
pattern = "D" + "ABBA" * 5 + "D"
pair_x0 = -(len(pattern) * PAIR_PITCH - GAP) / 2
pair = []
for index, role in enumerate(pattern):
    pair.append((role, Mos("pmos", pair_x0 + index * PAIR_PITCH, PAIR_Y, 9.0, 1.0, 2)))
pair_left, pair_right = pair[1][1].x, pair[-2][1].x1

# vip gates are contacted below the row and vin gates above it, each under
# its own Metal2 bus, so the two inputs see the same wiring and never cross
VIP_BAND = (-0.62, -0.16)
VIN_BAND = (9.16, 9.62)
bus("tail", pair_left, pair_right, PAIR_TAIL, PAIR_Y)
bus("n1p", pair_left, pair_right, PAIR_N1P, PAIR_Y)
bus("n1n", pair_left, pair_right, PAIR_N1N, PAIR_Y)
bus("vip", pair_left, pair_right, VIP_BAND, PAIR_Y)
bus("vin", pair_left, pair_right, VIN_BAND, PAIR_Y)
for role, mos in pair:
    if role == "D":
        mos.short(PAIR_Y - 0.52)
        continue
    gate = mos.gate_bar("bottom" if role == "A" else "top")
    centre = (mos.x + mos.x1) / 2
    via_grid("m1", centre - 1.0, gate[0], centre + 1.0, gate[1])
    mos.tap(mos.sources(), PAIR_Y + PAIR_TAIL[0], PAIR_Y + PAIR_TAIL[1])
    drain_band = PAIR_N1P if role == "A" else PAIR_N1N
    mos.tap(mos.drains(), PAIR_Y + drain_band[0], PAIR_Y + drain_band[1])

label("m2", "vip", pair_left, PAIR_Y + VIP_BAND[0], pair_left + 2.0, PAIR_Y + VIP_BAND[1])
label("m2", "vin", pair_right - 2.0, PAIR_Y + VIN_BAND[0], pair_right, PAIR_Y + VIN_BAND[1])

# ----------------------------------------------------------------------------
# PMOS bias row: tail halves, reference diode, load-bias feeds
# ----------------------------------------------------------------------------
centre_x0 = -(span(1.0, 5) + span(1.0, 2) + span(1.0, 1) + 2 * GAP) / 2
mref = Mos("pmos", centre_x0, BIAS_Y, 4.8, 1.0, 5)
mfix = Mos("pmos", mref.x1 + GAP, BIAS_Y, 4.0, 1.0, 2)
mpc = Mos("pmos", mfix.x1 + GAP, BIAS_Y, 3.6, 1.0, 1)
tail_left = Mos("pmos", mref.x - GAP - span(1.0, 10), BIAS_Y, 4.8, 1.0, 10)
tail_right = Mos("pmos", mpc.x1 + GAP, BIAS_Y, 4.8, 1.0, 10)
bias_dummy_left = Mos("pmos", tail_left.x - GAP - span(1.0, 2), BIAS_Y, 4.8, 1.0, 2)
bias_dummy_right = Mos("pmos", tail_right.x1 + GAP, BIAS_Y, 4.8, 1.0, 2)

for mos in (tail_left, mref, mfix, tail_right):
    mos.gate_bar()
mpc_gate = mpc.gate_bar("top")
rect("m1", tail_left.gate_span()[0], BIAS_Y - 0.52, tail_right.gate_span()[1], BIAS_Y - 0.26)
for xc in mref.drains():
    rect("m1", xc - 0.08, BIAS_Y - 0.3, xc + 0.08, BIAS_Y + 0.1)
for mos in (bias_dummy_left, bias_dummy_right):
    mos.short(BIAS_Y - 0.52)

bus("vdd", bias_dummy_left.x - 0.2, bias_dummy_right.x1 + 0.2, PMOS_VDD, BIAS_Y)
for mos in (tail_left, mref, mfix, mpc, tail_right):
    mos.tap(mos.sources(), BIAS_Y + PMOS_VDD[0], BIAS_Y + PMOS_VDD[1])
for mos in (bias_dummy_left, bias_dummy_right):
    mos.tap([mos.strip(0), mos.strip(2)], BIAS_Y + PMOS_VDD[0], BIAS_Y + PMOS_VDD[1])
for mos in (tail_left, tail_right):
    bus("tail", mos.x, mos.x1, PMOS_DRAIN, BIAS_Y)
    mos.tap(mos.drains(), BIAS_Y + PMOS_DRAIN[0], BIAS_Y + PMOS_DRAIN[1])
bus("nb", -0.3, mpc.x1, PMOS_DRAIN, BIAS_Y)
for mos in (mfix, mpc):
    mos.tap(mos.drains(), BIAS_Y + PMOS_DRAIN[0], BIAS_Y + PMOS_DRAIN[1])

label("m1", "ib", mref.x + 1.0, BIAS_Y - 0.52, mref.x + 2.0, BIAS_Y - 0.26)
cmc_x0, cmc_x1 = mpc.gate_span()
via_grid("m1", cmc_x0, mpc_gate[0], cmc_x1, mpc_gate[1])
via_grid("m2", cmc_x0, mpc_gate[0], cmc_x1, mpc_gate[1])
label("m3", "cmc", cmc_x0, mpc_gate[0], cmc_x1, mpc_gate[1])

# ----------------------------------------------------------------------------
# Second-stage sources m7 | m8
# ----------------------------------------------------------------------------
m7 = Mos("pmos", -GAP - span(1.0, 22), SOURCE_Y, 4.8, 1.0, 22)
m8 = Mos("pmos", GAP, SOURCE_Y, 4.8, 1.0, 22)
source_dummy_left = Mos("pmos", m7.x - GAP - span(1.0, 2), SOURCE_Y, 4.8, 1.0, 2)
source_dummy_right = Mos("pmos", m8.x1 + GAP, SOURCE_Y, 4.8, 1.0, 2)

for mos in (m7, m8):
    mos.gate_bar()
rect("m1", m7.gate_span()[0], SOURCE_Y - 0.52, m8.gate_span()[1], SOURCE_Y - 0.26)
for mos in (source_dummy_left, source_dummy_right):
    mos.short(SOURCE_Y - 0.52)

bus("vdd", source_dummy_left.x - 0.2, source_dummy_right.x1 + 0.2, PMOS_VDD, SOURCE_Y)
for mos in (m7, m8):
    mos.tap(mos.sources(), SOURCE_Y + PMOS_VDD[0], SOURCE_Y + PMOS_VDD[1])
    bus("out", mos.x, mos.x1, PMOS_DRAIN, SOURCE_Y)
    mos.tap(mos.drains(), SOURCE_Y + PMOS_DRAIN[0], SOURCE_Y + PMOS_DRAIN[1])
for mos in (source_dummy_left, source_dummy_right):
    mos.tap([mos.strip(0), mos.strip(2)], SOURCE_Y + PMOS_VDD[0], SOURCE_Y + PMOS_VDD[1])

# One P+ implant is drawn over each PMOS row, because the PCells' own
# implants leave gaps below the pSD spacing between neighbours.
for left, right, y0, finger in ((pair[0][1], pair[-1][1], PAIR_Y, 9.0),
                                (bias_dummy_left, bias_dummy_right, BIAS_Y, 4.8),
                                (source_dummy_left, source_dummy_right, SOURCE_Y, 4.8)):
    rect("pplus", left.x - 0.18, y0 - 0.3, right.x1 + 0.18, y0 + finger + 0.3)

# ----------------------------------------------------------------------------
# N-well and its ties
# ----------------------------------------------------------------------------
TAP_X = -pair_x0 + 1.3
well_y0 = PAIR_Y - 1.0
well_y1 = TOP_Y + 2.6
for x in (-TAP_X - 1.0, TAP_X):
    pcell("ntap1", x, well_y0 + 0.5, w="1u", l="%gu" % round(well_y1 - well_y0 - 1.0, 3))
for y in (PAIR_Y + 10.0, well_y1 - 1.5):
    pcell("ntap1", -TAP_X + 2.2, y, w="%gu" % round(2 * TAP_X - 4.4, 3), l="1u")
    rect("m1", -TAP_X - 0.92, y + 0.08, TAP_X + 0.92, y + 0.92)
rect("nwell", -TAP_X - 2.0, well_y0, TAP_X + 2.0, well_y1)

for mos, y in ((pair[0][1], PAIR_Y), (bias_dummy_left, BIAS_Y), (source_dummy_left, SOURCE_Y)):
    rect("m1", -TAP_X - 0.5, y + 1.0, mos.x + 0.5, y + 2.0)
for mos, y in ((pair[-1][1], PAIR_Y), (bias_dummy_right, BIAS_Y), (source_dummy_right, SOURCE_Y)):
    rect("m1", mos.x1 - 0.5, y + 1.0, TAP_X + 0.5, y + 2.0)
label("m1", "vdd", -TAP_X + 2.0, well_y1 - 1.4, -TAP_X + 4.0, well_y1 - 0.6)

# ----------------------------------------------------------------------------
# NMOS row: m5, dummy, A B nb B A loads, dummy, m6
# ----------------------------------------------------------------------------
mnb = Mos("nmos", -span(4.0, 1) / 2, NMOS_Y, 3.2, 4.0, 1)
loads = []
x = mnb.x
for role in "BA":
    x -= GAP + span(4.0, 2)
    loads.append((role, Mos("nmos", x, NMOS_Y, 3.2, 4.0, 2)))
x = mnb.x1
for role in "BA":
    loads.append((role, Mos("nmos", x + GAP, NMOS_Y, 3.2, 4.0, 2)))
    x += GAP + span(4.0, 2)
load_left = min(mos.x for _, mos in loads)
load_right = max(mos.x1 for _, mos in loads)
load_dummy_left = Mos("nmos", load_left - GAP - span(4.0, 1), NMOS_Y, 3.2, 4.0, 1)
load_dummy_right = Mos("nmos", load_right + GAP, NMOS_Y, 3.2, 4.0, 1)
m5 = Mos("nmos", load_dummy_left.x - GAP - span(0.5, 2), NMOS_Y, 5.0, 0.5, 2)
m6 = Mos("nmos", load_dummy_right.x1 + GAP, NMOS_Y, 5.0, 0.5, 2)

# load gates and the diode
for _, mos in loads:
    mos.gate_bar()
mnb.gate_bar()
rect("m1", load_left + 0.34, NMOS_Y - 0.52, load_right - 0.34, NMOS_Y - 0.26)
rect("m1", mnb.strip(1) - 0.08, NMOS_Y - 0.3, mnb.strip(1) + 0.08, NMOS_Y + 0.1)

# vss, load drains and second-stage drains
bus("vss", m5.x, m6.x1, NMOS_VSS, NMOS_Y)
bus("n1p", load_left, load_right, NMOS_N1P, NMOS_Y)
bus("n1n", load_left, load_right, NMOS_N1N, NMOS_Y)
for role, mos in loads:
    mos.tap(mos.sources(), NMOS_Y + NMOS_VSS[0], NMOS_Y + NMOS_VSS[1])
    band = NMOS_N1P if role == "A" else NMOS_N1N
    mos.tap(mos.drains(), NMOS_Y + band[0], NMOS_Y + band[1])
mnb.tap([mnb.strip(0)], NMOS_Y + NMOS_VSS[0], NMOS_Y + NMOS_VSS[1])
for mos in (m5, m6):
    mos.gate_bar()
    mos.tap(mos.sources(), NMOS_Y + NMOS_VSS[0], NMOS_Y + NMOS_VSS[1])
    bus("out", mos.x, mos.x1, NMOS_OUT, NMOS_Y)
    mos.tap(mos.drains(), NMOS_Y + NMOS_OUT[0], NMOS_Y + NMOS_OUT[1])

# substrate ties above and below the row
row_x0, row_x1 = m5.x - 1.0, m6.x1 + 1.0
for y in (NMOS_Y - 2.0, PAIR_Y - 4.5):
    pcell("ptap1", row_x0, y, w="%gu" % round(row_x1 - row_x0, 3), l="1u")
    rect("m1", row_x0 + 0.08, y + 0.08, row_x1 - 0.08, y + 0.92)
for mos in (load_dummy_left, load_dummy_right):
    mos.short(NMOS_Y - 1.5)
    mos.tap([mos.strip(0), mos.strip(1)], NMOS_Y + NMOS_VSS[0], NMOS_Y + NMOS_VSS[1])
label("m1", "vss", row_x0 + 1.0, NMOS_Y - 1.9, row_x0 + 3.0, NMOS_Y - 1.1)

# ----------------------------------------------------------------------------
# Zero resistors and Miller capacitors
# ----------------------------------------------------------------------------
for side in (-1, 1):
    xc = side * ZERO_X

    # Each resistor is turned so that its head (n1p or n1n) faces the centre
    # line and its foot (zp or zn) faces outwards. The PCell's terminal
    # centres lie 0.28 um beyond the ends of its 9 um body.
    foot_x = side * (ZERO_X + 9.56)
    if side < 0:
        pcell("rppd", xc - 9.28, ZERO_Y + 0.5, rotation=3, w="1u", l="9u")
    else:
        pcell("rppd", xc + 9.28, ZERO_Y - 0.5, rotation=1, w="1u", l="9u")
    origin = -CAP_GAP / 2 - 0.6 - CAP_SIDE if side < 0 else CAP_GAP / 2 + 0.6
    pcell("cmim", origin, 0.6, w="%gu" % CAP_SIDE, l="%gu" % CAP_SIDE)

    # top plate to the resistor foot through TopVia1
    island_x = foot_x + side * 1.2
    rect("tm1", island_x - 1.0, CAP_TOP - 8.0, island_x + 1.0, ZERO_Y + 1.0)
    rect("m5", island_x - 0.5, ZERO_Y - 0.5, island_x + 0.5, ZERO_Y + 0.5)
    rect("topvia", island_x - 0.21, ZERO_Y - 0.21, island_x + 0.21, ZERO_Y + 0.21)
    via_stack("m1", "m5", island_x, ZERO_Y)
    rect("m1", island_x, ZERO_Y - 0.25, foot_x, ZERO_Y + 0.25)

    # first-stage output: pair drains, load drains, m5 gate, resistor head
    # Both trunks run up to the n1n band, so each crosses the other's buses
    # once and n1p and n1n carry the same wiring.
    trunk = (xc - 0.3, xc + 0.3)
    band_pair = PAIR_N1P if side < 0 else PAIR_N1N
    band_load = NMOS_N1P if side < 0 else NMOS_N1N
    rect("m3", trunk[0], ZERO_Y - 0.25, trunk[1], PAIR_Y + PAIR_N1N[1])
    via_grid("m2", trunk[0], PAIR_Y + band_pair[0], trunk[1], PAIR_Y + band_pair[1])
    via_grid("m2", trunk[0], NMOS_Y + band_load[0], trunk[1], NMOS_Y + band_load[1])
    via_stack("m1", "m3", xc, ZERO_Y, 0.3, 0.5)
    second = m5 if side < 0 else m6
    gate_x = (second.x + second.x1) / 2
    rect("m2", min(xc, gate_x), NMOS_Y - 0.52, max(xc, gate_x), NMOS_Y - 0.26)
    via_grid("m2", xc - 0.25, NMOS_Y - 0.52, xc + 0.25, NMOS_Y - 0.26)
    via_grid("m1", gate_x - 0.25, NMOS_Y - 0.52, gate_x + 0.25, NMOS_Y - 0.26)

    # output: m7/m8 drains, m5/m6 drains, bottom plate
    out_x = gate_x
    rect("m5", out_x - 1.0, CAP_TOP - 1.0, out_x + 1.0, CAP_TOP + 1.5)
    via_grid("m4", out_x - 0.8, CAP_TOP + 0.2, out_x + 0.8, CAP_TOP + 1.4)
    rect("m4", out_x - 0.4, CAP_TOP + 0.2, out_x + 0.4, SOURCE_Y + PMOS_DRAIN[1])
    for y0, band in ((NMOS_Y, NMOS_OUT), (SOURCE_Y, PMOS_DRAIN)):
        via_grid("m2", out_x - 0.4, y0 + band[0], out_x + 0.4, y0 + band[1])
        via_grid("m3", out_x - 0.4, y0 + band[0], out_x + 0.4, y0 + band[1])
    label("m4", "vop" if side < 0 else "von", out_x - 0.4, CAP_TOP + 2.0, out_x + 0.4, CAP_TOP + 3.0)

# ----------------------------------------------------------------------------
# Vertical links between rows
# ----------------------------------------------------------------------------
# tail from the bias row to the pair sources, run over both drain buses
for xc in (-17.0, -10.0, 10.0, 17.0):
    rect("m3", xc - 0.3, PAIR_Y + PAIR_N1P[0], xc + 0.3, BIAS_Y + PMOS_DRAIN[1])
    via_grid("m2", xc - 0.3, PAIR_Y + PAIR_TAIL[0], xc + 0.3, PAIR_Y + PAIR_TAIL[1])
    via_grid("m2", xc - 0.3, BIAS_Y + PMOS_DRAIN[0], xc + 0.3, BIAS_Y + PMOS_DRAIN[1])

# ib between the two gate rails
IB_X = -2.5
rect("m3", IB_X - 0.3, BIAS_Y - 0.52, IB_X + 0.3, SOURCE_Y - 0.26)
for y in (BIAS_Y, SOURCE_Y):
    via_grid("m1", IB_X - 0.3, y - 0.52, IB_X + 0.3, y - 0.26)
    via_grid("m2", IB_X - 0.3, y - 0.52, IB_X + 0.3, y - 0.26)

# nb from the feeds down to the load gates
NB_X = 0.0
rect("m3", NB_X - 0.3, NMOS_Y - 0.52, NB_X + 0.3, BIAS_Y + PMOS_DRAIN[1])
via_grid("m2", NB_X - 0.3, BIAS_Y + PMOS_DRAIN[0], NB_X + 0.3, BIAS_Y + PMOS_DRAIN[1])
via_grid("m1", NB_X - 0.3, NMOS_Y - 0.52, NB_X + 0.3, NMOS_Y - 0.26)
via_grid("m2", NB_X - 0.3, NMOS_Y - 0.52, NB_X + 0.3, NMOS_Y - 0.26)

core = top
core_options = db.SaveLayoutOptions()
core_options.add_cell(core.cell_index())
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT, core_options)
bbox = core.dbbox()
print("%s: %.2f x %.2f um" % (OUTPUT, bbox.width(), bbox.height()))

# ============================================================================
# ota1: the core with its switched-capacitor CMFB below it
# ============================================================================
# The helpers above draw into `top`, which from here on is the cell ota1.
OTA_OUTPUT = os.path.join("build", "gds", "ota1.gds")
top = layout.create_cell("ota1")
top.insert(db.CellInstArray(core.cell_index(), db.Trans()))

# Pads on Metal3, 1.2 um square, at the cell boundary
#   top edge      vip  (-34.35, 92.4)   vop (-28.17, 92.4)
#                 von  ( 28.17, 92.4)   vin ( 34.35, 92.4)
#   bottom edge   ib    (-46.00, -70.8)  vcmo (-42.50, -70.8)  phi1 (-39.00, -70.8)
#                 phi1e (-32.90, -70.8)  phi2 ( 39.00, -70.8)  pd   ( 48.50, -70.8)
#   rails         vdd  Metal3, y 89.10 to 91.30, full width
#                 vss  Metal3, y -69.80 to -67.40, full width
HALF_WIDTH   = 54.4
PAD          = 1.2
TOP_PAD_Y    = 91.8
BOTTOM_PAD_Y = -71.4
VDD_RAIL     = (89.1, 91.3)
VSS_RAIL     = (-69.8, -67.4)
VSS_STRAP    = 51.0
VDD_STRAP    = 53.4

# CMFB rows, from the core down
NMOS_ROW     = -15.0
PTAP_Y       = -18.0
UPPER_TOP    = -19.8
LOWER_TOP    = -30.8
TRACK_PITCH  = 0.8
ROW_Y        = -66.2

UPPER = ["vop", "von", "crtp", "crtn", "crbp", "crbn", "gb1", "gb2", "vcmo", "cmc", "ib", "pd", "pdb"]
LOWER = ["vop", "von", "crtp", "crtn", "vcmo", "gb1", "gb2", "phi1", "offs", "phi2"]


def track(channel, net):
    if channel == "upper":
        return UPPER_TOP - TRACK_PITCH * UPPER.index(net)
    return LOWER_TOP - TRACK_PITCH * LOWER.index(net)


# Metal4 drops from the terminals to Metal3 tracks. Nets of the cell row
# use the lower channel and nets of the core, capacitors and switches the
# upper one, so that no two drops share a column.
drops = []


def drop(net, channel, x, y):
    drops.append((net, channel, x, y))


def stack(x, y, lower="m1", upper="m4"):
    via_stack(lower, upper, x, y, 0.5, 0.5)


def pad(net, x, y):
    via_grid("m3", x - PAD / 2, y, x + PAD / 2, y + PAD)
    label("m3", net, x - PAD / 2, y, x + PAD / 2, y + PAD)


# ----------------------------------------------------------------------------
# Switch cells from layout/switches.py
# ----------------------------------------------------------------------------
def load(name):
    source = db.Layout()
    source.read(os.path.join("build", "gds", name + ".gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def place(cell, x, mirror):
    rotation = db.Trans.M90 if mirror else db.Trans.R0
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, um(x), um(ROW_Y))))


swboot_cell = load("swboot")
swinv_cell = load("swinv")
vrefboost_cell = load("vrefboost")
place(vrefboost_cell, -36.0, False)
place(swboot_cell, -14.4, False)
place(swinv_cell, -1.9, False)
place(swboot_cell, 14.4, True)
place(vrefboost_cell, 36.0, True)


def port(origin, mirror, net, channel_x, y, via2=False):
    """Rise from a cell's port track or link column to the lower channel."""
    x = origin - channel_x if mirror else origin + channel_x
    y += ROW_Y
    if via2:
        via_grid("m2", x - 0.15, y - 0.1, x + 0.15, y + 0.1)
    via_grid("m3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    drop(net, "lower", x, y)


# offsets of the port tracks and link columns in the cells' own frame
for origin, mirror, side in ((-14.4, False, "p"), (14.4, True, "n")):
    port(origin, mirror, "vop" if side == "p" else "von", 2.15, 4.8, via2=True)
    port(origin, mirror, "crt" + side, 2.8, 5.35, via2=True)
    port(origin, mirror, "offs", 3.35, 9.0)
    port(origin, mirror, "phi1", 4.75, 8.4)
port(-1.9, False, "phi1", 0.7, 5.2)
port(-1.9, False, "offs", 1.4, 4.8, via2=True)
for origin, mirror, gate in ((-36.0, False, "gb1"), (36.0, True, "gb2")):
    port(origin, mirror, "vcmo", 4.6, 4.8, via2=True)
    port(origin, mirror, gate, 7.0, 5.7)
port(36.0, True, "phi2", 3.1, 8.4)

# xvb1 clock straight down to its pad
PHI1E_X = -36.0 + 3.1
via_grid("m3", PHI1E_X - 0.15, ROW_Y + 8.15, PHI1E_X + 0.15, ROW_Y + 8.65)
rect("m4", PHI1E_X - 0.15, BOTTOM_PAD_Y + PAD / 2, PHI1E_X + 0.15, ROW_Y + 8.4)
pad("phi1e", PHI1E_X, BOTTOM_PAD_Y)

# ----------------------------------------------------------------------------
# CMFB capacitors, p half mirrored into the n half
# ----------------------------------------------------------------------------
# Each bottom plate (Metal5) drops from inside its edge, each top plate
# reaches a Metal5 island beside the plate through TopMetal1 and TopVia1.
def capacitor(side, x_inner, y_top, size, top_net, bottom_net):
    plate = size + 1.2
    x0 = x_inner - plate if side < 0 else x_inner
    y0 = y_top - plate
    pcell("cmim", x0 + 0.6, y0 + 0.6, w="%gu" % size, l="%gu" % size)
    bottom_x = x_inner + side * 0.3
    via_grid("m4", bottom_x - 0.25, y0 + 0.05, bottom_x + 0.25, y0 + 0.55)
    drop(bottom_net, "upper", bottom_x, y0 + 0.3)
    outer = x0 if side < 0 else x0 + plate
    island_x = outer + side * 0.55
    island_y = y0 + plate / 2
    strip0, strip1 = outer - side * 1.6, island_x + side * 0.63
    rect("tm1", strip0, island_y - 0.82, strip1, island_y + 0.82)
    rect("topvia", island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
    rect("m5", island_x - 0.31, island_y - 0.31, island_x + 0.31, island_y + 0.31)
    via_grid("m4", island_x - 0.25, island_y - 0.25, island_x + 0.25, island_y + 0.25)
    drop(top_net, "upper", island_x, island_y)


for side, half in ((-1, "p"), (1, "n")):
    capacitor(side, side * 2.0, -2.0, 8.2, "vop" if half == "p" else "von", "cmc")
    capacitor(side, side * 13.4, -2.0, 5.8, "crt" + half, "crb" + half)

# ----------------------------------------------------------------------------
# CMFB switches and power-down devices
# ----------------------------------------------------------------------------
# Source and drain strips rise to pads on either side of the device, and
# the gate is contacted below the channel.
def device(kind, x, finger, left, right, gate, y0=NMOS_ROW):
    pcell(kind, x, y0, w="%gu" % finger, l="0.13u", ng="1")
    top_y = y0 + 1.3
    rect("m1", x + 0.07, y0 + 0.1, x + 0.23, top_y + 0.25)
    rect("m1", x - 0.75, top_y - 0.25, x + 0.23, top_y + 0.25)
    rect("m1", x + 0.58, y0 + 0.1, x + 0.74, top_y + 0.25)
    rect("m1", x + 0.58, top_y - 0.25, x + 1.55, top_y + 0.25)
    rect("poly", x + 0.255, y0 - 0.48, x + 0.555, y0 - 0.18)
    rect("cont", x + 0.325, y0 - 0.41, x + 0.485, y0 - 0.25)
    rect("m1", x + 0.3, y0 - 1.1, x + 0.51, y0 - 0.2)
    terminals = ((left, x - 0.5, top_y), (right, x + 1.3, top_y), (gate, x + 0.405, y0 - 1.1))
    for net, px, py in terminals:
        if net == "vdd":
            stack(px, py, "m1", "m2")
            rect("m2", px - 0.2, py, px + 0.2, y0 + 2.4)
        elif net == "vss":
            stack(px, py, "m1", "m2")
            rect("m2", px - 0.2, PTAP_Y + 0.3, px + 0.2, py)
            via_grid("m1", px - 0.2, PTAP_Y + 0.25, px + 0.2, PTAP_Y + 0.75)
        else:
            stack(px, py)
            drop(net, "upper", px, py)


# The n half swaps source and drain, so that its pads mirror the p half's.
for side, half in ((-1, "p"), (1, "n")):
    for x, outer, inner, gate in ((-6.0, "crb", "cmc", "gb1"),
                                  (-9.5, "crb", "ib", "gb2"),
                                  (-16.0, "crt", "vcmo", "gb2")):
        if side < 0:
            device("nmos", x, 0.5, outer + half, inner, gate)
        else:
            device("nmos", -x - 0.81, 0.5, inner, outer + half, gate)

device("nmos", 38.0, 0.3, "vss", "pdb", "pd")
device("pmos", 41.5, 0.3, "vdd", "pdb", "pd")
device("pmos", 44.5, 0.3, "vdd", "cmc", "pdb")
pcell("ntap1", 46.5, NMOS_ROW - 0.2, w="1u", l="1u")
via_grid("m1", 46.7, NMOS_ROW + 0.05, 47.3, NMOS_ROW + 0.55)
rect("m2", 46.8, NMOS_ROW + 0.05, 47.2, NMOS_ROW + 2.4)
rect("m2", 40.8, NMOS_ROW + 2.0, VDD_STRAP + 0.4, NMOS_ROW + 2.4)
via_grid("m2", VDD_STRAP - 0.4, NMOS_ROW + 1.8, VDD_STRAP + 0.4, NMOS_ROW + 2.6)
rect("nwell", 40.9, NMOS_ROW - 0.6, 48.0, NMOS_ROW + 1.5)

ptap_x0, ptap_x1 = -22.0, 48.0
pcell("ptap1", ptap_x0, PTAP_Y, w="%gu" % (ptap_x1 - ptap_x0), l="1u")
rect("m1", -VSS_STRAP - 0.6, PTAP_Y + 0.08, VSS_STRAP + 0.6, PTAP_Y + 0.92)

# ----------------------------------------------------------------------------
# Nets from the core
# ----------------------------------------------------------------------------
# cmc runs down the gap between the Miller capacitors on the centre line,
# so vop and von see the same wiring. ib follows it two layers lower, on
# Metal2, to keep the coupling into cmc small.
CMC_Y = (mpc_gate[0] + mpc_gate[1]) / 2
via_grid("m3", cmc_x0 + 0.2, mpc_gate[0], cmc_x1 - 0.2, mpc_gate[1])
rect("m4", -0.15, CMC_Y - 0.15, cmc_x1 - 0.2, CMC_Y + 0.15)
drop("cmc", "upper", 0.0, CMC_Y)

IB_Y = 77.0
JOG_Y = 49.3
via_grid("m3", IB_X - 0.3, IB_Y - 0.25, IB_X + 0.3, IB_Y + 0.25)
rect("m4", IB_X - 0.15, JOG_Y, IB_X + 0.15, IB_Y)
via_grid("m3", IB_X - 0.25, JOG_Y - 0.25, IB_X + 0.25, JOG_Y + 0.25)
rect("m3", IB_X - 0.25, JOG_Y - 0.25, 0.25, JOG_Y + 0.25)
via_grid("m2", -0.25, JOG_Y - 0.25, 0.25, JOG_Y + 0.25)
ib_track = track("upper", "ib")
rect("m2", -0.15, ib_track, 0.15, JOG_Y)
via_grid("m2", -0.15, ib_track - 0.2, 0.15, ib_track + 0.2)

# vop and von leave the Miller capacitors' bottom plates
for x, net in ((-23.5, "vop"), (23.5, "von")):
    via_grid("m4", x - 0.25, 0.1, x + 0.25, 0.6)
    drop(net, "upper", x, 0.35)

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# Links between the two channels, clear of every drop
LINKS = {"vop": -27.5, "crtp": -26.5, "gb1": -25.5, "vcmo": -24.5,
         "von": 27.5, "crtn": 26.5, "gb2": 25.5}
for net, x in LINKS.items():
    drop(net, "upper", x, track("lower", net))
    drop(net, "lower", x, track("lower", net))

BOTTOM_PADS = {"ib": -46.0, "vcmo": -42.5, "phi1": -39.0, "phi2": 39.0, "pd": 48.5}
for net, x in BOTTOM_PADS.items():
    channel = "upper" if net in ("ib", "pd") else "lower"
    drop(net, channel, x, BOTTOM_PAD_Y + PAD / 2)
    pad(net, x, BOTTOM_PAD_Y)

reach = {}
for net, channel, x, y in drops:
    t = track(channel, net)
    rect("m4", x - 0.15, min(y, t), x + 0.15, max(y, t))
    via_grid("m3", x - 0.15, t - 0.2, x + 0.15, t + 0.2)
    reach.setdefault((channel, net), []).append(x)
for (channel, net), xs in reach.items():
    t = track(channel, net)
    rect("m3", min(xs) - 0.25, t - 0.2, max(xs) + 0.25, t + 0.2)

# ----------------------------------------------------------------------------
# Supplies and top-edge pads
# ----------------------------------------------------------------------------
rect("m3", -HALF_WIDTH, VDD_RAIL[0], HALF_WIDTH, VDD_RAIL[1])
rect("m3", -HALF_WIDTH, VSS_RAIL[0], HALF_WIDTH, VSS_RAIL[1])
label("m3", "vdd", -HALF_WIDTH, VDD_RAIL[0], -HALF_WIDTH + 2.0, VDD_RAIL[1])
label("m3", "vss", -HALF_WIDTH, VSS_RAIL[0], -HALF_WIDTH + 2.0, VSS_RAIL[1])
vdd_tie = well_y1 - 1.5
for x in (-38.0, -20.0, -8.0, 8.0, 20.0, 38.0):
    via_grid("m1", x - 1.0, vdd_tie + 0.1, x + 1.0, vdd_tie + 0.9)
    via_grid("m2", x - 1.0, vdd_tie + 0.1, x + 1.0, vdd_tie + 0.9)

vss_tie = NMOS_Y - 2.0
for sign in (-1, 1):
    rect("m3", sign * VDD_STRAP - 0.6, ROW_Y + 13.0, sign * VDD_STRAP + 0.6, VDD_RAIL[0])
    rect("m3", sign * VSS_STRAP - 0.6, VSS_RAIL[1], sign * VSS_STRAP + 0.6, vss_tie + 0.92)

    # cell rails out to the straps
    rect("m1", sign * 36.0, ROW_Y, sign * (VSS_STRAP + 0.6), ROW_Y + 0.6)
    rect("m1", sign * 36.0, ROW_Y + 26.6, sign * (VSS_STRAP + 0.6), ROW_Y + 27.2)
    rect("m1", sign * 36.0, ROW_Y + 13.0, sign * (VDD_STRAP + 0.6), ROW_Y + 13.6)
    for y in (ROW_Y + 0.3, ROW_Y + 26.9, PTAP_Y + 0.5):
        stack(sign * VSS_STRAP, y, "m1", "m3")
    stack(sign * VDD_STRAP, ROW_Y + 13.3, "m1", "m3")

    # core ties
    rect("m1", sign * (-row_x0 - 0.7), vss_tie + 0.08, sign * (VSS_STRAP + 0.6), vss_tie + 0.92)
    stack(sign * VSS_STRAP, vss_tie + 0.5, "m1", "m3")

for net, x, y0 in (("vip", pair_left + 1.0, PAIR_Y + VIP_BAND[0]),
                   ("vin", pair_right - 1.0, PAIR_Y + VIN_BAND[0])):
    via_grid("m2", x - 0.3, y0, x + 0.3, y0 + 0.46)
    via_grid("m3", x - 0.3, y0, x + 0.3, y0 + 0.46)
    rect("m4", x - 0.2, y0, x + 0.2, TOP_PAD_Y + PAD)
    pad(net, x, TOP_PAD_Y)
for net, second in (("vop", m5), ("von", m6)):
    x = (second.x + second.x1) / 2
    rect("m4", x - 0.4, SOURCE_Y, x + 0.4, TOP_PAD_Y + PAD)
    pad(net, x, TOP_PAD_Y)

ota_options = db.SaveLayoutOptions()
ota_options.add_cell(top.cell_index())
layout.write(OTA_OUTPUT, ota_options)
bbox = top.dbbox()
print("%s: %.2f x %.2f um" % (OTA_OUTPUT, bbox.width(), bbox.height()))
