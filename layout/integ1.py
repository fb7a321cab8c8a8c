# ----------------------------------------------------------------------------
# integ1.py  First integrator: array, OTA, switch rows and wiring
# ----------------------------------------------------------------------------
import os

import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("integ1")

LAYERS = {
    "poly":   (5, 0),   "cont":   (6, 0),   "nwell":  (31, 0),
    "m1":     (8, 0),   "via1":   (19, 0),  "m2":     (10, 0),
    "via2":   (29, 0),  "m3":     (30, 0),  "via3":   (49, 0),
    "m4":     (50, 0),  "via4":   (66, 0),  "m5":     (67, 0),
    "topvia": (125, 0), "tm1":    (126, 0), "topvia2": (133, 0),
    "tm2":    (134, 0), "bound":  (189, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]

# ----------------------------------------------------------------------------
# Floorplan, um in the array's frame (array centred on the origin)
# ----------------------------------------------------------------------------
ARRAY_Y   = 108.05               # half height
ROW_Y     = 114.05               # switch row, from the axis
ROW_H     = 13.6
PITCH     = 0.8                  # channel tracks
SLOT_X    = -4.0                 # MOS slot in each switch row
SLOT_W    = 14.0
AXIS_X    = -182.0               # reset and group gates on the axis
BUNDLE_X  = -140.0               # rightmost riser of the left bundle
LEFT      = -185.0
OTA_X     = 246.0                # ota1 turned by 90 degrees
RIGHT     = 321.0
RING_TIE  = -130.0               # vss to the dummy ring of integ1_caps

# Outer channel roles, from the row outwards. The halves differ in these:
#   in vinp / vinn, test vref / vtn, offd offdp / offdn, ond ondp / ondn,
#   bit bit / bitb, gz gzp / gzn, extra rst / phi1, supply vdd / vss
OUTER = ["in", "test", "ref", "offn", "onn", "offt", "ont", "offd", "ond", "bit",
         "gz", "phi2b", "phi2", "phi1e", "phi2e", "vcmi", "extra", "supply"]
AXIS_UP = ["phi1", "seln", "selt", "rst", "offn", "onn", "offt", "ont", "offr", "onr", "vop"]

# Array ports at its edges: x of Metal4 (bp5, bp1) and TopMetal2 (tpp) tracks
ARRAY_PORTS = {1: {"bp5": 0.7, "bp1": 4.9, "tp": 2.8}, -1: {"bp5": -0.7, "bp1": -4.9, "tp": -2.8}}

# Port points inside the row cells: x, y, and whether the port is a Metal2
# track that needs a Via2 (otherwise a Metal3 link column of the cell)
PORTS = {
    "swboot":    {"in": (2.0, 4.8, True), "out": (2.6, 5.35, True),
                  "off": (3.35, 9.0, False), "on": (4.75, 8.4, False)},
    "swboot_k2": {"in": (2.0, 4.8, True), "out": (2.6, 5.35, True),
                  "off": (3.85, 9.0, False), "on": (5.5, 8.4, False)},
    "swnand":    {"a": (0.65, 6.8, False), "b": (1.85, 7.3, False),
                  "on": (4.5, 3.0, False), "off": (5.8, 5.35, True)},
    "nor2x1":    {"a": (0.7, 5.6, False), "b": (3.05, 6.2, False), "y": (1.9, 4.8, True)},
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
def rect(name, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[name])).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via_grid(lower, x0, y0, x1, y1):
    upper = METALS[METALS.index(lower) + 1]
    cut = VIAS[METALS.index(lower)]
    rect(lower, x0, y0, x1, y1)
    rect(upper, x0, y0, x1, y1)
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    columns = max(1, int((x1 - x0 - 0.1 - 0.19) / 0.41) + 1)
    rows = max(1, int((y1 - y0 - 0.1 - 0.19) / 0.41) + 1)
    xs = (x0 + x1) / 2 - ((columns - 1) * 0.41 + 0.19) / 2
    ys = (y0 + y1) / 2 - ((rows - 1) * 0.41 + 0.19) / 2
    for i in range(columns):
        for j in range(rows):
            rect(cut, xs + i * 0.41, ys + j * 0.41, xs + i * 0.41 + 0.19, ys + j * 0.41 + 0.19)


def stack(x, y, lower="m1", upper="m4"):
    for index in range(METALS.index(lower), METALS.index(upper)):
        via_grid(METALS[index], x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def top_stack(x, y):
    """Metal5 up to a TopMetal1 landing, TopVia1 centred on (x, y)."""
    rect("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    rect("topvia", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def label(metal, net, x0, y0, x1, y1):
    number = LAYERS[metal][0]
    area = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(layout.layer(number, 2)).insert(area)
    text = db.DText(net, db.DTrans(area.center().x, area.center().y))
    top.shapes(layout.layer(number, 25)).insert(text)
    top.shapes(layout.layer(*LAYERS[metal])).insert(text)


def pcell(name, x, y, rotation=0, mirror=False, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))


def load(name):
    # Cells already brought in with ota1 are used as they are.
    if layout.has_cell(name):
        return layout.cell(name)
    source = db.Layout()
    source.read(os.path.join("build", "gds", name + ".gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def place(name, x, y, rotation=0, mirror=False):
    cell = load(name)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))


# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# Horizontal Metal3 tracks, reached by Metal4 drops with a Via3 at the track
reach = {}


def track(channel, role):
    if channel in ("P_out", "N_out"):
        sign = 1 if channel == "P_out" else -1
        return sign * (ROW_Y + ROW_H + 1.0 + PITCH * OUTER.index(role))
    if channel in ("P_in", "N_in"):
        sign = 1 if channel == "P_in" else -1
        return sign * (ROW_Y - {"bp5": 3.65, "bp1": 2.45}[role])
    if channel == "axis_up":
        return ROW_H / 2 + 1.0 + PITCH * AXIS_UP.index(role)
    return -ROW_H / 2 - 1.0


def drop(channel, role, x, y):
    t = track(channel, role)
    rect("m4", x - 0.15, min(y, t), x + 0.15, max(y, t))
    via_grid("m3", x - 0.15, t - 0.2, x + 0.15, t + 0.2)
    reach.setdefault((channel, role), []).append(x)


def link(x, first, second):
    drop(*first, x, track(*second))
    drop(*second, x, track(*first))


def port_point(x, y, via2):
    if via2:
        via_grid("m2", x - 0.15, y - 0.1, x + 0.15, y + 0.1)
    via_grid("m3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


# ----------------------------------------------------------------------------
# Array and OTA
# ----------------------------------------------------------------------------
place("ota1", OTA_X, 0.0, rotation=1)
place("integ1_caps", 0.0, 0.0)

# ----------------------------------------------------------------------------
# Switch rows, the negative half mirrored about the x axis
# ----------------------------------------------------------------------------
ROW = [
    ("swnand",    -60.7, {"a": ("phi2", 0), "b": ("bit", 0), "off": ("offd", 0), "on": ("ond", 0)}),
    ("nor2x1",    -54.2, {"y": ("gz", 0), "a": ("phi2b", 0), "b": ("bit", 0)}),
    ("swboot_k2", -49.6, {"in": ("ref", 0), "out": ("bp5", 1), "off": ("offd", 0), "on": ("ond", 0)}),
    ("swboot_k2", -34.4, {"in": ("test", 0), "out": ("bp5", 1), "off": ("offt", 0), "on": ("ont", 0)}),
    ("swboot_k2", -19.2, {"in": ("in", 0), "out": ("bp5", 1), "off": ("offn", 0), "on": ("onn", 0)}),
    ("swboot",     10.0, {"in": ("in", 0), "out": ("bp1", 1), "off": ("offn", 0), "on": ("onn", 0)}),
    ("swboot",     22.5, {"in": ("test", 0), "out": ("bp1", 1), "off": ("offt", 0), "on": ("ont", 0)}),
]


def slot(sign):
    """DAC, fixed-unit and top-plate MOS between the row's cells."""
    out, inner = ("P_out", "P_in") if sign > 0 else ("N_out", "N_in")

    def at(u, v):
        return SLOT_X + u, sign * (ROW_Y + v)

    def box(name, u0, v0, u1, v1):
        (x0, y0), (x1, y1) = at(u0, v0), at(u1, v1)
        rect(name, x0, y0, x1, y1)

    def device(kind, u, v, **params):
        pcell(kind, *at(u, v), mirror=sign < 0, **params)

    def lift(u, v, role, down=False, lower="m1"):
        x, y = at(u, v)
        stack(x, y, lower, "m4")
        drop(inner if down else out, role, x, y)

    def strap(u, v0, v1):
        box("m1", u - 0.08, v0, u + 0.08, v1)
        box("m1", u - 0.145, v1 - 0.145, u + 0.145, v1 + 0.145)
        box("via1", u - 0.095, v1 - 0.095, u + 0.095, v1 + 0.095)

    # rails and substrate tie, continuing the cells'
    box("m1", 0, 0, SLOT_W, 0.6)
    box("m1", 0, ROW_H - 0.6, SLOT_W, ROW_H)
    device("ptap1", 0.2, 0.2, w="13.6u", l="0.5u")

    # xdz: DAC unit to VSS
    device("nmos", 0.6, 2.0, w="2u", l="0.13u", ng="1")
    box("m1", 0.67, 0.6, 0.83, 2.0)
    box("poly", 0.94, 1.52, 1.31, 1.82)
    box("cont", 1.08, 1.59, 1.24, 1.75)
    box("m1", 1.055, 1.5, 2.15, 1.8)
    lift(1.9, 1.6, "gz")
    box("m1", 1.18, 4.0, 1.34, 4.9)
    lift(1.26, 4.9, "bp5", down=True)

    # xtc and xto: top plate to VCMI and to the virtual ground, l = 0.3
    device("nmos", 3.0, 2.0, w="4u", l="0.3u", ng="2")
    device("nmos", 5.4, 2.0, w="8u", l="0.3u", ng="2")
    for u0, u1, u_end, role in ((3.34, 4.32, 2.4, "phi1e"), (5.74, 6.72, 7.85, "phi2e")):
        box("poly", u0, 1.4, u1, 1.82)
        for k in range(2):
            box("cont", u0 + 0.25 + 0.36 * k, 1.53, u0 + 0.41 + 0.36 * k, 1.69)
        box("m1", min(u0, u_end), 1.48, max(u1, u_end), 1.74)
        lift(u_end + (0.25 if u_end < u0 else -0.25), 1.6, role)
    for u, v0, v1 in ((3.15, 4.0, 8.5), (4.51, 4.0, 8.5), (3.83, 4.0, 7.2),
                      (5.55, 6.0, 7.9), (6.91, 6.0, 7.9), (6.23, 6.0, 7.2)):
        strap(u, v0, v1)
    box("m2", 3.685, 7.05, 6.375, 7.35)        # tpp
    box("m2", 5.405, 7.75, 11.05, 8.05)        # sin
    box("m2", 3.005, 8.35, 4.85, 8.65)         # vcmi
    lift(4.6, 8.5, "vcmi", lower="m2")

    # xdv: fixed unit to VDD, its well joined to the next cell's
    device("pmos", 12.0, 8.8, w="2u", l="0.13u", ng="1")
    box("nwell", 11.69, 8.49, SLOT_W, 11.11)
    box("poly", 12.0, 8.32, 12.47, 8.62)
    box("cont", 12.07, 8.39, 12.23, 8.55)
    box("m1", 11.9, 7.35, 12.255, 8.6)
    lift(12.0, 7.6, "phi2b")
    box("m1", 12.07, 10.8, 12.23, ROW_H - 0.3)
    box("m1", 12.58, 10.8, 12.74, 11.85)
    lift(12.9, 11.6, "bp1", down=True)

    # top plate and virtual ground up to TopMetal2
    for u, v, lift_v in ((4.0, 7.2, 8.4), (10.8, 7.9, 9.1)):
        x, y = at(u, v)
        stack(x, y, "m2", "m5")
        top_stack(x, y)
        box("tm1", u - 1.0, v - 0.82, u + 1.0, lift_v + 1.0)
        box("topvia2", u - 0.45, lift_v - 0.45, u + 0.45, lift_v + 0.45)

    # tpp: the array's TopMetal2 track jogs to the slot's, the same for tpn
    track_u = ARRAY_PORTS[sign]["tp"] - SLOT_X
    box("tm2", track_u - 1.0, ARRAY_Y - 0.5 - ROW_Y, track_u + 1.0, -3.05)
    box("tm2", min(3.0, track_u - 1.0), -5.05, max(5.0, track_u + 1.0), -3.05)
    box("tm2", 3.0, -5.05, 5.0, 9.4)

    # virtual ground: a TopMetal2 strap down to the array's bus
    box("tm2", 9.8, 99.6 - ROW_Y, 11.8, 10.1)
    box("topvia2", 10.35, 100.1 - ROW_Y, 11.25, 101.0 - ROW_Y)


for sign in (1, -1):
    out, inner = ("P_out", "P_in") if sign > 0 else ("N_out", "N_in")
    for name, x, nets in ROW:
        place(name, x, sign * ROW_Y, mirror=sign < 0)
        for port, (role, down) in nets.items():
            px, py, via2 = PORTS[name][port]
            y = sign * (ROW_Y + py)
            port_point(x + px, y, via2)
            drop(inner if down else out, role, x + px, y)
    slot(sign)

    # array bottom plates up to the inner tracks
    for role in ("bp5", "bp1"):
        drop(inner, role, ARRAY_PORTS[sign][role], sign * (ARRAY_Y - 0.5))

    # rails out to the supply straps
    x_end = ROW[0][1]
    for v in (0.0, ROW_H - 0.6):
        y = sign * (ROW_Y + v)
        rect("m1", LEFT, y, x_end + 0.1, y + sign * 0.6)

    # the array's dummy ring down to the vss rail
    stack(RING_TIE, sign * (ROW_Y + 0.3), "m1", "m4")
    rect("m4", RING_TIE - 0.25, sign * (ROW_Y + 0.3), RING_TIE + 0.25, sign * 95.0)
    via_grid("m4", RING_TIE - 0.25, sign * 94.75, RING_TIE + 0.25, sign * 95.25)

# ----------------------------------------------------------------------------
# Axis row: reset switch and group gates
# ----------------------------------------------------------------------------
AXIS = [
    ("swboot", AXIS_X,        {"in": "vop", "out": "von", "off": "offr", "on": "onr"}),
    ("swnand", AXIS_X + 12.5, {"a": "phi1", "b": "rst", "off": "offr", "on": "onr"}),
    ("swnand", AXIS_X + 19.0, {"a": "phi1", "b": "seln", "off": "offn", "on": "onn"}),
    ("swnand", AXIS_X + 25.5, {"a": "phi1", "b": "selt", "off": "offt", "on": "ont"}),
]
for name, x, nets in AXIS:
    place(name, x, -ROW_H / 2)
    for port, net in nets.items():
        px, py, via2 = PORTS[name][port]
        y = py - ROW_H / 2
        port_point(x + px, y, via2)
        drop("axis_dn" if net == "von" else "axis_up", net, x + px, y)
for y in (-ROW_H / 2, ROW_H / 2 - 0.6):
    rect("m1", LEFT, y, AXIS_X + 0.1, y + 0.6)

# ----------------------------------------------------------------------------
# Left bundle: risers between the halves and the axis row
# ----------------------------------------------------------------------------
RISERS = ["offn", "onn", "offt", "ont", "ref", "phi2", "phi2b", "phi1e", "phi2e", "vcmi"]
for index, role in enumerate(RISERS):
    x = BUNDLE_X - PITCH * (index + 1)
    link(x, ("P_out", role), ("N_out", role))
    if role in AXIS_UP:
        drop("axis_up", role, x, 0.0)
    if role == "ref":
        drop("P_out", "test", x, 0.0)
x = BUNDLE_X - PITCH * (len(RISERS) + 1)
link(x, ("axis_up", "rst"), ("P_out", "extra"))
link(x, ("axis_up", "phi1"), ("N_out", "extra"))

# vop and von: bus ends out to the reset switch
for sign, net, channel, end in ((1, "vop", "axis_up", -117.0), (-1, "von", "axis_dn", -107.0)):
    rect("m3", BUNDLE_X - 0.25, sign * 104.05, end, sign * 106.05)
    drop(channel, net, BUNDLE_X, sign * 105.05)
    via_grid("m3", BUNDLE_X - 0.15, sign * 104.85, BUNDLE_X + 0.15, sign * 105.25)

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
VDD_X, VSS_X = LEFT + 0.7, LEFT + 2.1
rect("m2", VDD_X - 0.4, -(ROW_Y + ROW_H), VDD_X + 0.4, track("P_out", "supply") + 0.2)
rect("m2", VSS_X - 0.4, track("N_out", "supply") - 0.2, VSS_X + 0.4, ROW_Y + 0.6)
for x, ys in ((VDD_X, (ROW_Y + ROW_H - 0.3, ROW_H / 2 - 0.3, -(ROW_Y + ROW_H - 0.3))),
              (VSS_X, (ROW_Y + 0.3, -ROW_H / 2 + 0.3, -(ROW_Y + 0.3)))):
    for y in ys:
        via_grid("m1", x - 0.4, y - 0.25, x + 0.4, y + 0.25)
for x, channel in ((VDD_X, "P_out"), (VSS_X, "N_out")):
    t = track(channel, "supply")
    via_grid("m2", x - 0.4, t - 0.2, x + 0.4, t + 0.2)
    reach.setdefault((channel, "supply"), []).append(x)

# OTA rails: vdd faces the array, vss the right edge
OTA_VDD = OTA_X - 90.2
OTA_VSS = OTA_X + 68.6
drop("P_out", "supply", OTA_VDD, 53.6)
via_grid("m3", OTA_VDD - 0.15, 53.35, OTA_VDD + 0.15, 53.85)
drop("N_out", "supply", OTA_VSS, -53.6)
via_grid("m3", OTA_VSS - 0.15, -53.85, OTA_VSS + 0.15, -53.35)

# ----------------------------------------------------------------------------
# Right side: virtual grounds, outputs, OTA control pads
# ----------------------------------------------------------------------------
PAD_X = OTA_X - 92.4             # centre of the OTA's input and output pads
RESET_X = 149.0                  # xrsi

# sin and sip: TopMetal1 from the bus ends to the OTA inputs and xrsi
for sign, end in ((1, 110.0), (-1, 115.6)):
    rect("tm1", end, sign * 98.55, 148.45, sign * 102.55)
    rect("tm1", 146.45, sign * 1.18, 148.45, sign * 102.55)
    rect("tm1", 146.45, sign * 33.45, PAD_X + 0.63, sign * 35.25)
    top_stack(PAD_X, sign * 34.35)
    rect("via4", PAD_X - 0.095, sign * 34.35 - 0.095, PAD_X + 0.095, sign * 34.35 + 0.095)
    stack(147.45, sign * 2.0, "m1", "m5")
    top_stack(147.45, sign * 2.0)
    rect("m1", 147.2, sign * 0.26, 147.7, sign * 2.25)

# xrsi: turned so that sin and sip leave on opposite sides
pcell("nmos", RESET_X, -0.49, rotation=1, w="2u", l="0.3u", ng="1")
rect("poly", RESET_X + 0.18, -0.15, RESET_X + 0.75, 0.15)
rect("cont", RESET_X + 0.47, -0.08, RESET_X + 0.63, 0.08)
stack(RESET_X + 0.55, 0.0, "m1", "m4")
drop("P_out", "extra", RESET_X + 0.55, 0.0)

# Substrate tie of xrsi for LU.b, strapped on Metal5 across ota1's two tie
# rows. Only the outer row is joined to vss inside ota1, so the strap lands
# on both to give the inner row a metal path to vss as well.
TIE_X = RESET_X + 2.0
OTA_TIE_X = (186.2, 193.7)
STRAP_Y = 2.5
pcell("ptap1", RESET_X + 1.5, -0.5, w="1u", l="1u")
stack(TIE_X, 0.0, "m1", "m5")
rect("m5", TIE_X - 0.25, 0.0, TIE_X + 0.25, STRAP_Y + 0.25)
rect("m5", TIE_X - 0.25, STRAP_Y - 0.25, OTA_TIE_X[-1] + 0.25, STRAP_Y + 0.25)
for x in OTA_TIE_X:
    stack(x, STRAP_Y, "m1", "m5")

# vop and von: bus ends down to the OTA outputs, crossing once
for sign, x, end in ((1, 140.0, 107.0), (-1, 141.0, 117.0)):
    rect("m3", end, sign * 104.05, x + 0.25, sign * 106.05)
    via_grid("m3", x - 0.25, sign * 104.35, x + 0.25, sign * 105.75)
    rect("m4", x - 0.25, sign * 105.75, x + 0.25, -sign * 28.47)
    via_grid("m3", x - 0.25, -sign * 28.47, x + 0.25, -sign * 27.87)
    rect("m3", x - 0.25, -sign * 28.47, PAD_X, -sign * 27.87)

# OTA control pads on its right edge
PAD_RIGHT = OTA_X + 70.8
for channel, role, x, y in (("P_out", "phi2", 318.5, 39.0), ("N_out", "extra", 318.5, -39.0),
                            ("N_out", "ref", 319.5, -42.5), ("N_out", "phi1e", 320.5, -32.9)):
    drop(channel, role, x, y)
    via_grid("m3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    rect("m3", PAD_RIGHT, y - 0.2, x + 0.15, y + 0.2)
for net, y in (("ib", -46.0), ("pd", 48.5)):
    rect("m3", PAD_RIGHT, y - 0.3, RIGHT, y + 0.3)
    label("m3", net, RIGHT - 1.0, y - 0.3, RIGHT, y + 0.3)

# ----------------------------------------------------------------------------
# Tracks and ports
# ----------------------------------------------------------------------------
PORTS_LEFT = [("P_out", "in", "vinp"), ("P_out", "ref", "vref"), ("P_out", "bit", "bit"),
              ("P_out", "phi2b", "phi2b"), ("P_out", "phi2", "phi2"), ("P_out", "phi1e", "phi1e"),
              ("P_out", "phi2e", "phi2e"), ("P_out", "vcmi", "vcmi"), ("N_out", "in", "vinn"),
              ("N_out", "test", "vtn"), ("N_out", "bit", "bitb"), ("axis_up", "phi1", "phi1"),
              ("axis_up", "seln", "seln"), ("axis_up", "selt", "selt"), ("axis_up", "rst", "rst"),
              ("axis_up", "vop", "vop"), ("axis_dn", "von", "von")]
for channel, role, net in PORTS_LEFT:
    reach[(channel, role)].append(LEFT + 0.25)
    t = track(channel, role)
    label("m3", net, LEFT, t - 0.2, LEFT + 1.0, t + 0.2)
for (channel, role), xs in reach.items():
    t = track(channel, role)
    rect("m3", min(xs) - 0.25, t - 0.2, max(xs) + 0.25, t + 0.2)

label("m1", "vdd", LEFT, ROW_Y + ROW_H - 0.6, LEFT + 1.0, ROW_Y + ROW_H)
label("m1", "vss", LEFT, ROW_Y, LEFT + 1.0, ROW_Y + 0.6)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
height = track("P_out", "supply") + 1.0
rect("bound", LEFT, -height, RIGHT, height)
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/integ1.gds")
print("build/gds/integ1.gds: %.2f x %.2f um" % (RIGHT - LEFT, 2 * height))
