# ----------------------------------------------------------------------------
# caparray.py  Common-centroid MIM array of the first integrator
# ----------------------------------------------------------------------------
import os

import klayout.db as db

# ----------------------------------------------------------------------------
# Grid and layers
# ----------------------------------------------------------------------------
UNIT      = 14.9                 # MIM side
PLATE     = UNIT / 2 + 0.6       # half side of the Metal5 bottom plate
CHANNEL   = 12.0                 # wiring channel between columns
ROW_GAP   = 1.0                  # Metal5 gap between rows
PITCH_X   = 2 * PLATE + CHANNEL
PITCH_Y   = 2 * PLATE + ROW_GAP
BAND      = 3.0                  # dummy ring Metal5 beyond the dummy plates
RING_X    = 4.5 * PITCH_X        # centre of the dummy columns
RING_Y    = 5 * PITCH_Y          # centre of the dummy rows
BAND_TOP  = RING_Y + PLATE + BAND
SIN_BUS   = (BAND_TOP + 2.0, BAND_TOP + 6.0)     # TopMetal1
VOP_BUS   = (BAND_TOP + 7.5, BAND_TOP + 9.5)     # Metal3
TOP       = BAND_TOP + 11.5      # cell edge, top and bottom

LAYERS = {
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

# Net of the other half, which is this half turned by 180 degrees
TWIN = {
    "tpp": "tpn", "bp5": "bn5", "bp1": "bn1", "sin": "sip", "vop": "von",
    "vss": "vss",
}
TWIN.update({value: key for key, value in TWIN.items()})

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("integ1_caps")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2, turned=True):
    """Draw a box and, unless told not to, its copy turned about the centre."""
    top.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))
    if turned:
        top.shapes(layer[name]).insert(db.DBox(-x2, -y2, -x1, -y1))


def vias(name, size, space, x1, y1, x2, y2, turned=True):
    """Fill a box with as many centred vias as fit."""
    columns = int((x2 - x1 + space) // (size + space))
    rows = int((y2 - y1 + space) // (size + space))
    x0 = round((x1 + x2 - columns * size - (columns - 1) * space) / 2, 3)
    y0 = round((y1 + y2 - rows * size - (rows - 1) * space) / 2, 3)
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            box(name, x, y, x + size, y + size, turned)


def label(name, text, x1, y1, x2, y2, turned=True):
    """Port on metal: pin shape and text, with the turned copy for the other half."""
    drawn = LAYERS[name][0]
    for net, sign in ((text, 1), (TWIN[text], -1)):
        area = db.DBox(sign * x1, sign * y1, sign * x2, sign * y2)
        top.shapes(layout.layer(drawn, 2)).insert(area)
        centre = area.center()
        top.shapes(layout.layer(drawn, 25)).insert(db.DText(net, db.DTrans(centre.x, centre.y)))
        if not turned:
            break


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Right half only, columns x = 0.5 ... 3.5 and rows y = -4 ... 4 in pitches.
# The left half is the same array turned by 180 degrees with every positive
# group exchanged for its negative twin, so each pair of groups shares one
# centroid offset of opposite sign. An odd group cannot be centred across an
# even number of columns, so A sits 0.1 pitch and B half a pitch off centre
# in x, on opposite sides. Cs1 as a whole and Cint1 are centred exactly.
#   A, B  Cs1 DAC group (xcsp5) and fixed unit (xcsp1)
#   C     Cint1 (xcip)
#   a, b, c  the negative groups xcsn5, xcsn1, xcin
PLAN = [                         # rows from y = 4 down to y = -4
    "aCCc",
    "cCcC",
    "AcCc",
    "cCcC",
    "BcCc",
    "aCcC",
    "AcCc",
    "aCcC",
    "CcCc",
]
GROUPS = {
    "A": ("tpp", "bp5"), "B": ("tpp", "bp1"), "C": ("sin", "vop"),
    "a": ("tpn", "bn5"), "b": ("tpn", "bn1"), "c": ("sip", "von"),
}

units = []
for row, line in enumerate(PLAN):
    for column, group in enumerate(line):
        units.append((column + 0.5, 4 - row, group))

# ----------------------------------------------------------------------------
# Wiring tracks
# ----------------------------------------------------------------------------
# Right-half channels, offsets from the Metal5 edge of the column they serve.
# Nets that leave at the top (sin, vop) run the full height on this half and
# reach the other half's bottom nets under the turn.
SIDE_TRACKS = {
    "vop": ("Metal4",     0.4,  1.4),
    "sin": ("TopMetal2",  2.2,  4.2),
    "sip": ("TopMetal2",  7.8,  9.8),
    "von": ("Metal4",    10.5, 11.5),
}

# Centre channel, absolute x; the Cs1 units of both centre columns use it
CENTRE_TRACKS = {
    "bp5": ("Metal4",     0.2,  1.2),
    "tpp": ("TopMetal2",  1.8,  3.8),
    "bp1": ("Metal4",     4.4,  5.4),
    "bn5": ("Metal4",    -1.2, -0.2),
    "tpn": ("TopMetal2", -3.8, -1.8),
    "bn1": ("Metal4",    -5.4, -4.4),
}

TOP_NETS = ("tpp", "bp5", "bp1", "sin", "vop")
ROW_LOW = -4 * PITCH_Y - PLATE
ROW_HIGH = 4 * PITCH_Y + PLATE


def track_span(net):
    """Vertical extent of a track on the right half."""
    spans = {
        "sin": (ROW_LOW, SIN_BUS[1]),
        "sip": (-SIN_BUS[1], ROW_HIGH),
        "vop": (ROW_LOW, VOP_BUS[1]),
        "von": (-VOP_BUS[1], ROW_HIGH),
    }
    return spans.get(net, (ROW_LOW, TOP))


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
cmim = layout.create_cell("cmim", "SG13_dev", {"w": "14.9u", "l": "14.9u"})


def place(x, y):
    origin = db.DPoint(x - UNIT / 2, y - UNIT / 2)
    top.insert(db.DCellInstArray(cmim.cell_index(), db.DTrans(origin)))


# active units
for column, row, group in units:
    x, y = column * PITCH_X, row * PITCH_Y
    place(x, y)
    place(-x, -y)

# ----------------------------------------------------------------------------
# Stubs to the tracks
# ----------------------------------------------------------------------------
# Every unit takes its top plate out on TopMetal1 in the upper quarter and
# its bottom plate on Metal5 just above the middle, so stubs of the two centre
# columns never meet once the left half is turned.
TM1_STUB = (3.5, 5.5)
M5_STUB = (0.2, 1.8)

for column, row, group in units:
    x, y = column * PITCH_X, row * PITCH_Y
    top_net, bottom_net = GROUPS[group]
    central = group in "ABab"
    for net, stub in ((top_net, TM1_STUB), (bottom_net, M5_STUB)):
        if central:
            metal, left, right = CENTRE_TRACKS[net]
        else:
            metal, offset_left, offset_right = SIDE_TRACKS[net]
            left, right = x + PLATE + offset_left, x + PLATE + offset_right
        y1, y2 = y + stub[0], y + stub[1]
        # top plate to TopMetal2
        if metal == "TopMetal2":
            start = x - 5.0 if central else x + 5.0
            box("TopMetal1", min(start, left), y1, max(start, right), y2)
            middle = (left + right) / 2
            box("TopVia2", middle - 0.45, y1 + 0.55, middle + 0.45, y2 - 0.55)
        # bottom plate to Metal4
        else:
            start = x - 7.0 if central else x + 7.0
            box("Metal5", min(start, left - 0.05), y1, max(start, right + 0.05), y2)
            vias("Via4", 0.19, 0.29, left + 0.05, y1 + 0.1, right - 0.05, y2 - 0.1)

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# side channels
for column in (0.5, 1.5, 2.5, 3.5):
    edge = column * PITCH_X + PLATE
    for net, (metal, offset_left, offset_right) in SIDE_TRACKS.items():
        low, high = track_span(net)
        box(metal, edge + offset_left, low, edge + offset_right, high)

# centre channel
for net, (metal, left, right) in CENTRE_TRACKS.items():
    if net in TOP_NETS:
        low, high = track_span(net)
        box(metal, left, low, right, high)

# ----------------------------------------------------------------------------
# Buses and ports
# ----------------------------------------------------------------------------
sin_tracks = []
vop_tracks = []
for column in (0.5, 1.5, 2.5, 3.5):
    edge = column * PITCH_X + PLATE
    sin_tracks.append((edge + SIDE_TRACKS["sin"][1], edge + SIDE_TRACKS["sin"][2]))
    sin_tracks.append((-edge - SIDE_TRACKS["sip"][2], -edge - SIDE_TRACKS["sip"][1]))
    vop_tracks.append((edge + SIDE_TRACKS["vop"][1], edge + SIDE_TRACKS["vop"][2]))
    vop_tracks.append((-edge - SIDE_TRACKS["von"][2], -edge - SIDE_TRACKS["von"][1]))

# sin bus
left = min(track[0] for track in sin_tracks)
right = max(track[1] for track in sin_tracks)
box("TopMetal1", left, SIN_BUS[0], right, SIN_BUS[1])
for x1, x2 in sin_tracks:
    middle = (x1 + x2) / 2
    box("TopVia2", middle - 0.45, SIN_BUS[0] + 0.57, middle + 0.45, SIN_BUS[0] + 1.47)
    box("TopVia2", middle - 0.45, SIN_BUS[1] - 1.47, middle + 0.45, SIN_BUS[1] - 0.57)
label("TopMetal1", "sin", left, SIN_BUS[0], left + 4.0, SIN_BUS[1])

# vop bus
left = min(track[0] for track in vop_tracks)
right = max(track[1] for track in vop_tracks)
box("Metal3", left, VOP_BUS[0], right, VOP_BUS[1])
for x1, x2 in vop_tracks:
    vias("Via3", 0.19, 0.29, x1 + 0.05, VOP_BUS[0] + 0.05, x2 - 0.05, VOP_BUS[1] - 0.05)
label("Metal3", "vop", left, VOP_BUS[0], left + 2.0, VOP_BUS[1])

# Cs1 ports at the track ends
for net in ("tpp", "bp5", "bp1"):
    metal, x1, x2 = CENTRE_TRACKS[net]
    label(metal, net, x1, TOP - 2.0, x2, TOP)

# ----------------------------------------------------------------------------
# Dummy ring
# ----------------------------------------------------------------------------
# Both plates of every dummy go to vss. The ring's Metal5 is one band that
# holds the dummy bottom plates, and each dummy top plate drops onto it
# through TopVia1 just outside its own plate.
outer_x = RING_X + PLATE + BAND
outer_y = BAND_TOP
inner_x = RING_X - PLATE
inner_y = RING_Y - PLATE
box("Metal5", -outer_x, inner_y, outer_x, outer_y)
box("Metal5", inner_x, -inner_y, outer_x, inner_y)
label("Metal5", "vss", -outer_x, outer_y - BAND, -outer_x + BAND, outer_y, turned=False)

dummies = [(column - 4.5, 5) for column in range(10)]
dummies += [(4.5, row) for row in range(-4, 5)]
for column, row in dummies:
    x, y = column * PITCH_X, row * PITCH_Y
    place(x, y)
    place(-x, -y)
    # top plate onto the band
    if row == 5:
        box("TopMetal1", x - 3.0, y + 5.0, x + 3.0, y + PLATE + 2.15)
        vias("TopVia1", 0.42, 0.42, x - 2.58, y + PLATE + 0.4, x + 2.58, y + PLATE + 1.73)
    else:
        box("TopMetal1", x + 5.0, y - 3.0, x + PLATE + 2.15, y + 3.0)
        vias("TopVia1", 0.42, 0.42, x + PLATE + 0.4, y - 2.58, x + PLATE + 1.73, y + 2.58)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# Run from the project root, since the path below is relative
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/integ1_caps.gds")
