# ----------------------------------------------------------------------------
# switches.py  Switch and gate cells of the first integrator
# ----------------------------------------------------------------------------
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/switches.py

import math
import os
import pya

HEIGHT  = 13.6
RAIL    = 0.6
PITCH   = 0.55
TRACKS  = {"low": 4, "mid": 9}
GAP     = 0.35
WELLGAP = 2.45
EDGE    = 0.35

LAYERS = {
    "activ":  (1, 0),   "poly":   (5, 0),   "cont":   (6, 0),
    "nwell":  (31, 0),  "m1":     (8, 0),   "via1":   (19, 0),
    "m2":     (10, 0),  "via2":   (29, 0),  "m3":     (30, 0),
    "via3":   (49, 0),  "m4":     (50, 0),  "via4":   (66, 0),
    "m5":     (67, 0),  "topvia": (125, 0), "tm1":    (126, 0),
    "m1pin":  (8, 2),   "m2pin":  (10, 2),  "bound":  (189, 0),
}

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")


# ----------------------------------------------------------------------------
# Cell builder
# ----------------------------------------------------------------------------
class Builder:
    def __init__(self, name, rows=1):
        self.rows = rows
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.tracks = {}
        self.columns = []
        self.stubs = []
        self.wells = []
        self.taps = []
        self.right = 0.0

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(pya.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def place(self, device, params, x, y):
        # Each PCell variant is made on its own, before it is placed.
        pcell = self.layout.create_cell(device, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))

    def reach(self, channel, net, x):
        self.tracks.setdefault((channel, net), []).append(x)

    def via1(self, channel, net, x):
        # A via closer than the via spacing to one of its own net is replaced
        # by a Metal1 bridge to that via.
        t = self.y(channel, net)
        near = [p for p in self.tracks.get((channel, net), []) if abs(p - x) < 0.45]
        if near:
            self.box("m1", min(near[0], x) - 0.105, t - 0.145, max(near[0], x) + 0.105, t + 0.145)
        else:
            self.square("via1", x, t, 0.095)
        self.reach(channel, net, x)

    # ------------------------------------------------------------------------
    # MOS devices
    # ------------------------------------------------------------------------
    def mos(self, kind, x, spec):
        # spec: total width, fingers, source and drain nets left to right, gate
        width, fingers, strips, gate = spec
        finger = width / fingers
        power = "vss" if kind == "n" else "vdd"
        y0 = self.row0 if kind == "n" else self.row1 - finger
        top = y0 + finger
        self.place("nmos" if kind == "n" else "pmos",
                   {"w": f"{width:.2f}u", "l": "0.13u", "ng": str(fingers)}, x, y0)

        # source and drain
        for index, net in enumerate(strips):
            cx = x + 0.15 + 0.51 * index
            if net == power:
                if kind == "n":
                    self.box("m1", cx - 0.08, RAIL / 2, cx + 0.08, y0)
                else:
                    self.box("m1", cx - 0.08, top, cx + 0.08, HEIGHT - RAIL / 2)
                continue
            t = self.y("mid", net)
            self.stubs.append((kind, net, cx))
            if kind == "n":
                self.box("m1", cx - 0.08, top, cx + 0.08, t + 0.145)
            else:
                self.box("m1", cx - 0.08, t - 0.145, cx + 0.08, y0)
            self.box("m1", cx - 0.105, t - 0.145, cx + 0.105, t + 0.145)
            self.via1("mid", net, cx)

        # gate contact: NMOS below the row, clear of a strip that runs to
        # vss, PMOS below the row too, under a vdd strip or else beside it
        right = x + 0.30 + 0.51 * fingers
        first, last = x + 0.34, x + 0.47 + 0.51 * (fingers - 1)
        if kind == "p":
            rails = [x + 0.15 + 0.51 * index for index, net in enumerate(strips) if net == power]
            xc = rails[0] if rails else right + 0.24
            self.stubs.append((kind, gate, xc))
        elif fingers > 1:
            xc = x + 0.66
        elif strips[0] == power:
            xc = x + 0.56
        elif strips[1] == power:
            xc = x + 0.25
        else:
            xc = x + 0.405
        channel = "low" if kind == "n" else "mid"
        t = self.y(channel, gate)
        self.box("poly", min(first, xc - 0.15), y0 - 0.48, max(last, xc + 0.15), y0 - 0.18)
        self.box("cont", xc - 0.08, y0 - 0.41, xc + 0.08, y0 - 0.25)
        self.box("m1", xc - 0.105, t - 0.145, xc + 0.105, y0 - 0.20)
        self.via1(channel, gate, xc)
        return max(right, xc + 0.15)

    def ntap(self, x, net):
        y0 = self.row1 - 1.0
        self.place("ntap1", {"w": "1u", "l": "1u"}, x, y0)
        if net == "vdd":
            self.box("m1", x + 0.35, y0 + 0.5, x + 0.65, HEIGHT - RAIL / 2)
        else:
            t = self.y("mid", net)
            self.box("m1", x + 0.35, t - 0.145, x + 0.65, y0 + 0.5)
            self.via1("mid", net, x + 0.5)
        return x + 1.0

    # ------------------------------------------------------------------------
    # Rows and channels
    # ------------------------------------------------------------------------
    def channels(self, low, mid):
        # Every cell has its NMOS gate nets on Metal2 tracks under the NMOS
        # row and all other nets on tracks between the rows, at the same
        # heights in every cell, so that wells line up along a row.
        self.order = {"low": low, "mid": mid}
        base_low = RAIL + 0.4
        self.row0 = base_low + PITCH * (TRACKS["low"] - 1) + 0.6
        base_mid = self.row0 + 1.0 + 0.55
        self.row1 = base_mid + PITCH * (TRACKS["mid"] - 1) + 0.6 + 1.0
        self.base = {"low": base_low, "mid": base_mid}

    def y(self, channel, net):
        return self.base[channel] + PITCH * self.order[channel].index(net)

    def nrow(self, x, devices):
        for spec in devices:
            x = self.mos("n", x, spec) + GAP
        self.right = max(self.right, x - GAP)

    def prow(self, x, wells):
        for well in wells:
            start, bottom = x, self.row1 - 1.0
            for item in well:
                if isinstance(item, str):
                    net = item
                    self.taps.append((net, x))
                    x = self.ntap(x, item) + 0.5
                else:
                    bottom = min(bottom, self.row1 - item[0] / item[1])
                    x = self.mos("p", x, item) + GAP
            self.wells.append([net, start - 0.31, bottom - 0.31, x - GAP + 0.31, self.row1 + 0.31])
            x += WELLGAP - GAP
        self.right = max(self.right, x - WELLGAP)

    def link(self, net):
        # Metal3 link near the middle of the net's reach, clear of other links
        ends = [channel for channel in ("low", "mid") if (channel, net) in self.tracks]
        points = [x for channel in ends for x in self.tracks[(channel, net)]]
        x = round(sum(points) / len(points) * 20) / 20
        while any(abs(x - other) < 0.6 for other in self.columns):
            x += 0.05
        ys = [self.y(channel, net) for channel in ends]
        for channel in ends:
            self.reach(channel, net, x)
            self.square("via2", x, self.y(channel, net), 0.095)
        if net in ("vdd", "vss"):
            rail = HEIGHT - RAIL / 2 if net == "vdd" else RAIL / 2
            ys.append(rail)
            self.square("via1", x, rail, 0.095)
            self.square("via2", x, rail, 0.095)
            self.box("m2", x - 0.2, rail - 0.25, x + 0.2, rail + 0.18)
        self.box("m3", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
        self.columns.append(x)

    # ------------------------------------------------------------------------
    # Boot capacitor over the devices, plates brought down to the mid tracks
    # ------------------------------------------------------------------------
    def capacitor(self, side, top, bottom):
        mids = [self.y("mid", top), self.y("mid", bottom)]
        py = max(0.4, min(self.rows * HEIGHT - 0.4 - side - 1.2, sum(mids) / 2 - side / 2 - 0.6))
        px = EDGE
        self.place("cmim", {"w": f"{side:.2f}u", "l": f"{side:.2f}u"}, px + 0.6, py + 0.6)

        # bottom plate down from the Metal5 ring
        plate = px + side + 1.2
        xb, t = plate - 0.3, self.y("mid", bottom)
        for layer in ("via4", "via3", "via2"):
            self.square(layer, xb, t, 0.095)
        for layer in ("m4", "m3"):
            self.box(layer, xb - 0.15, t - 0.25, xb + 0.15, t + 0.25)
        self.reach("mid", bottom, xb)

        # top plate out to a Metal5 island beside the plate
        xt, t = plate + 0.55, self.y("mid", top)
        self.box("tm1", plate - 1.6, t - 0.82, xt + 0.63, t + 0.82)
        self.square("topvia", xt, t, 0.21)
        self.square("m5", xt, t, 0.31)
        for layer in ("via4", "via3", "via2"):
            self.square(layer, xt, t, 0.095)
        for layer in ("m4", "m3"):
            self.box(layer, xt - 0.15, t - 0.25, xt + 0.15, t + 0.25)
        self.reach("mid", top, xt)
        self.columns += [xb, xt]
        self.right = max(self.right, xt + 0.63 + 0.82 - EDGE)

    # ------------------------------------------------------------------------
    # Tracks, rails, ports
    # ------------------------------------------------------------------------
    def crossings(self):
        # NMOS stubs rise and PMOS stubs fall into the mid channel, so they
        # collide where an NMOS track is not below a nearby PMOS track.
        order = self.order["mid"]
        for kind, net, x in self.stubs:
            for other, net2, x2 in self.stubs:
                if kind == "n" and other == "p" and net != net2 and abs(x - x2) < 0.37 \
                        and order.index(net) >= order.index(net2):
                    raise ValueError(f"{self.name}: {net} at {x:.2f} meets {net2} at {x2:.2f}")

    def width(self):
        # A vdd well runs to the cell edge, where it merges with the next
        # cell's. Any other well keeps NW.b1 (1.8 um) from the edge, and an
        # nBuLay under a tap keeps half of NBL.c (3.2 um) from it, or all of
        # NBL.d (2.2 um) for a well other than vdd.
        edge = self.right + EDGE
        for net, x1, y1, x2, y2 in self.wells:
            if net != "vdd":
                edge = max(edge, x2 + 1.8)
        for net, x in self.taps:
            edge = max(edge, x + 1.24 + (1.0 if net == "vdd" else 2.2))
        return math.ceil(edge * 10 - 1e-6) / 10

    def finish(self, ports):
        # vss and vdd on Metal1 along the bottom and top edges, so flipped
        # rows share rails
        self.crossings()
        width = self.width()
        for index, (net, x1, y1, x2, y2) in enumerate(self.wells):
            if net == "vdd" and index == 0:
                x1 = 0.0
            if net == "vdd" and index == len(self.wells) - 1:
                x2 = width
            self.box("nwell", x1, y1, x2, y2)
        for (channel, net), xs in self.tracks.items():
            t = self.y(channel, net)
            x1, x2 = min(xs) - 0.145, max(xs) + 0.145
            if x2 - x1 < 0.75:
                x2 = x1 + 0.75
            self.box("m2", x1, t - 0.1, x2, t + 0.1)
        self.box("m1", 0, 0, width, RAIL)
        self.box("m1", 0, HEIGHT - RAIL, width, HEIGHT)
        self.place("ptap1", {"w": f"{width - 0.4:.2f}u", "l": "0.5u"}, 0.2, 0.2)
        if self.rows == 2:
            self.box("m1", 0, HEIGHT, width, HEIGHT + RAIL)
            self.box("m1", 0, 2 * HEIGHT - RAIL, width, 2 * HEIGHT)
            self.place("ptap1", {"w": f"{width - 0.4:.2f}u", "l": "0.5u"}, 0.2, 2 * HEIGHT - 0.7)
        self.box("bound", 0, 0, width, self.rows * HEIGHT)

        for net in ports:
            if net in ("vdd", "vss"):
                y = HEIGHT - RAIL / 2 if net == "vdd" else RAIL / 2
                self.label("m1pin", net, 0.2, y - 0.2, 1.2, y + 0.2)
                continue
            channel = next(c for c in ("mid", "low") if (c, net) in self.tracks)
            xs, t = self.tracks[(channel, net)], self.y(channel, net)
            x = min(xs)
            self.label("m2pin", net, x - 0.145, t - 0.1, x + 0.145, t + 0.1)

        os.makedirs(OUT, exist_ok=True)
        self.layout.write(os.path.join(OUT, f"{self.name}.gds"))
        return width, self.rows * HEIGHT

    def label(self, layer, net, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# ----------------------------------------------------------------------------
# Bootstrapped switch (spice/swboot.spice)
# ----------------------------------------------------------------------------
def swboot(name, k):
    cell = Builder(name)
    cell.channels(low=["off", "on", "gate", "vdd"],
                  mid=["in", "out", "bb", "dm", "gate", "pg", "bt", "on", "off"])
    main = int(2 * k)
    cell.nrow(EDGE + 0.2, [
        (0.5,  1,    ["vss", "dm"], "off"),                           # xdn
        (main, main, ["in", "out"] * (main // 2) + ["in"], "gate"),   # xsw
        (0.3,  1,    ["in", "pg"], "gate"),                           # xpf
        (k,    k,    (["in", "bb"] * 2)[:k + 1], "gate"),             # xtb
        (0.5,  1,    ["bb", "pg"], "on"),                             # xpk
        (0.5,  1,    ["dm", "gate"], "vdd"),                          # xdc
        (1.0,  1,    ["bb", "vss"], "off"),                           # xcl
    ])
    cell.prow(EDGE + 0.2, [
        [(0.3, 1, ["vdd", "dm"], "off"), "vdd",                       # xdp
         (0.5, 1, ["vdd", "pg"], "on")],                              # xpu
        [(1.0, 1, ["bt", "gate"], "pg"), "bt",                        # xtp
         (1.0, 1, ["vdd", "bt"], "gate")],                            # xch
    ])
    cell.capacitor(round(8.2 * k ** 0.5 * 20) / 20, top="bt", bottom="bb")
    for net in ("gate", "on", "off", "vdd"):
        cell.link(net)
    return cell.finish(["in", "out", "off", "on", "vdd", "vss"])


# ----------------------------------------------------------------------------
# Logic gates
# ----------------------------------------------------------------------------
def swinv():
    cell = Builder("swinv")
    cell.channels(low=["a"], mid=["off", "a"])
    cell.nrow(EDGE, [(0.5, 1, ["vss", "off"], "a")])                 # xn
    cell.prow(EDGE, [[(1.0, 1, ["vdd", "off"], "a"), "vdd"]])        # xp
    cell.link("a")
    return cell.finish(["off", "a", "vdd", "vss"])


def nor2x1():
    cell = Builder("nor2x1")
    cell.channels(low=["a", "b"], mid=["y", "m", "a", "b"])
    cell.nrow(EDGE, [(0.5, 1, ["vss", "y"], "a"),                     # xna
                     (0.5, 1, ["vss", "y"], "b")])                    # xnb
    cell.prow(EDGE, [[(1.0, 1, ["vdd", "m"], "a"), "vdd",             # xpa
                      (1.0, 1, ["m", "y"], "b")]])                    # xpb
    for net in ("a", "b"):
        cell.link(net)
    return cell.finish(["y", "a", "b", "vdd", "vss"])


def swnand():
    cell = Builder("swnand")
    cell.channels(low=["a", "b", "onb", "on"], mid=["mid", "off", "on", "onb", "a", "b"])
    cell.nrow(EDGE, [(0.5, 1, ["mid", "onb"], "a"),                   # xna
                     (0.5, 1, ["vss", "mid"], "b"),                   # xnb
                     (0.5, 1, ["vss", "on"], "onb"),                  # xno
                     (0.5, 1, ["vss", "off"], "on")])                 # xnf
    cell.prow(EDGE, [[(0.5, 1, ["vdd", "onb"], "a"),                  # xpa
                      (0.5, 1, ["vdd", "onb"], "b"), "vdd",           # xpb
                      (1.0, 1, ["vdd", "on"], "onb"),                 # xpo
                      (1.0, 1, ["vdd", "off"], "on")]])               # xpf
    for net in ("a", "b", "onb", "on"):
        cell.link(net)
    return cell.finish(["off", "on", "a", "b", "vdd", "vss"])


# ----------------------------------------------------------------------------
# Boosted VREF phase (spice/vrefboost.spice)
# ----------------------------------------------------------------------------
def vrefboost():
    # The 18 um capacitor does not fit one row, so the cell spans two like a
    # double-height standard cell: vss, vdd in the middle, vss on top.
    cell = Builder("vrefboost", rows=2)
    cell.channels(low=["offb", "clk", "gate", "vdd"],
                  mid=["vref", "bb", "gate", "dm", "pg", "offb", "bt", "clk"])
    cell.nrow(EDGE + 0.2, [
        (0.5, 1, ["vss", "offb"], "clk"),                             # xin
        (1.0, 1, ["vss", "dm"], "offb"),                              # xdn
        (0.3, 1, ["vref", "pg"], "gate"),                             # xpf
        (2.0, 2, ["vref", "bb", "vref"], "gate"),                     # xtb
        (0.5, 1, ["bb", "pg"], "clk"),                                # xpk
        (1.0, 1, ["dm", "gate"], "vdd"),                              # xdc
        (2.0, 2, ["vss", "bb", "vss"], "offb"),                       # xcl
    ])
    cell.prow(EDGE + 0.2, [
        [(0.5, 1, ["vdd", "offb"], "clk"),                            # xip
         (0.5, 1, ["vdd", "dm"], "offb"), "vdd",                      # xdp
         (0.5, 1, ["vdd", "pg"], "clk")],                             # xpu
        [(2.0, 2, ["bt", "gate", "bt"], "pg"), "bt",                  # xtp
         (2.0, 2, ["vdd", "bt", "vdd"], "gate")],                     # xch
    ])
    cell.capacitor(18.0, top="bt", bottom="bb")
    for net in ("gate", "clk", "offb", "vdd"):
        cell.link(net)
    return cell.finish(["clk", "vref", "gate", "vdd", "vss"])


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
sizes = {
    "swboot":    swboot("swboot", 1),
    "swboot_k2": swboot("swboot_k2", 2),
    "swnand":    swnand(),
    "swinv":     swinv(),
    "nor2x1":    nor2x1(),
    "vrefboost": vrefboost(),
}
for name, (width, height) in sizes.items():
    print(f"{name:10s} {width:6.2f} x {height:.2f} um")
