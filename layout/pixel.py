# Pixel layout

import math
import os
import sys

import pya

OUT = globals().get("out", "build/gds/pixel.gds")

# Layers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "tgo": (44, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "boundary": (189, 4),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}

# Rules (um)
GRID = 0.005
VIA = 0.19
VIA_END = 0.05
WIRE = 0.20
WIRE_SPACE = 0.21
M1_SPACE = 0.18
MIN_WIRE_AREA = 0.144
GAP = 1.24
WELL_OVER = 0.62

# Cell frame (um)
# The frame has x along the column and y along the row. The HV PMOS draws
# its implant 0.4 um past the active along the width, so its rows keep 0.5 um
# from the vdd rail, and the NMOS gates keep 0.4 um from the vss rail's tap.
CELL_X = 32.0
CLEAR = {"vss": 0.40, "vdd": 0.50}
RAIL = {"vss": 1.0, "vdd": 1.0}
TAP = 0.78
TAP_INSET = 1.25
EDGE = 0.65
MARGIN = 0.40
SLOT_SPACE = 0.30
TRACK = 0.50
STRAP = 0.35

# Devices: instance, PCell, total width, length, fingers (bends for rppd)
DEVICES = {
    # limiter pair, sense, quench
    "xsw": ("nmosHV", 3.0, 0.45, 2),
    "xlim": ("rppd", 1.0, 5.4, 0),
    "xsen_n": ("nmosHV", 4.0, 0.45, 2),
    "xsen_p": ("pmosHV", 2.0, 0.45, 1),
    "xq": ("pmosHV", 3.0, 0.45, 2),
    # hold latch
    "xh_pa": ("pmosHV", 3.0, 0.45, 2),
    "xh_pb": ("pmosHV", 3.0, 0.45, 2),
    "xh_pc": ("pmosHV", 0.5, 0.45, 1),
    "xh_na": ("nmosHV", 1.5, 0.45, 1),
    "xh_nb": ("nmosHV", 1.5, 0.45, 1),
    "xh_nc": ("nmosHV", 1.5, 0.45, 1),
    "xhb_n1": ("nmosHV", 1.0, 0.45, 1),
    "xhb_n2": ("nmosHV", 1.0, 0.45, 1),
    "xhb_p1": ("pmosHV", 1.5, 0.45, 1),
    "xhb_p2": ("pmosHV", 0.5, 0.45, 1),
    "xh2_n": ("nmosHV", 1.0, 0.45, 1),
    "xh2_p": ("pmosHV", 2.0, 0.45, 1),
    # break-before-make
    "xw_n1": ("nmosHV", 2.0, 0.45, 1),
    "xw_n2": ("nmosHV", 0.5, 0.45, 1),
    "xw_p1": ("pmosHV", 4.0, 0.45, 2),
    "xw_p2": ("pmosHV", 4.0, 0.45, 2),
    "xhn_n": ("nmosHV", 1.0, 0.45, 1),
    "xhn_p": ("pmosHV", 2.0, 0.45, 1),
    "xqo_n1": ("nmosHV", 1.5, 0.45, 1),
    "xqo_n2": ("nmosHV", 0.5, 0.45, 1),
    "xqo_p1": ("pmosHV", 2.0, 0.45, 1),
    "xqo_p2": ("pmosHV", 2.0, 0.45, 1),
    "xqn_n": ("nmosHV", 2.0, 0.45, 1),
    "xqn_p": ("pmosHV", 1.0, 0.45, 1),
    "xqf_n": ("nmosHV", 0.3, 0.9, 1),
    "xqf_p": ("pmosHV", 2.0, 0.45, 1),
    # arm latch
    "xd_n1": ("nmosHV", 1.5, 0.45, 1),
    "xd_n2": ("nmosHV", 0.5, 0.45, 1),
    "xd_n3": ("nmosHV", 0.5, 0.45, 1),
    "xd_p1": ("pmosHV", 2.0, 0.45, 1),
    "xd_p2": ("pmosHV", 2.0, 0.45, 1),
    "xd_p3": ("pmosHV", 2.0, 0.45, 1),
    "xa_n1": ("nmosHV", 1.0, 0.45, 1),
    "xa_n2": ("nmosHV", 1.0, 0.45, 1),
    "xa_p1": ("pmosHV", 3.0, 0.45, 2),
    "xa_p2": ("pmosHV", 3.0, 0.45, 2),
    # reset timeout
    "xto_n": ("nmosHV", 0.5, 0.45, 1),
    "xto_p": ("pmosHV", 0.3, 6.0, 1),
    "xto1_n": ("nmosHV", 0.5, 0.45, 1),
    "xto1_p": ("pmosHV", 1.0, 0.45, 1),
    "xto2_n": ("nmosHV", 0.5, 0.45, 1),
    "xto2_p": ("pmosHV", 1.0, 0.45, 1),
    # timer
    "xtd": ("nmosHV", 1.0, 4.0, 1),
    "xtm": ("nmosHV", 1.0, 4.0, 1),
    "xtp": ("pmosHV", 2.0, 4.0, 1),
    "xto": ("pmosHV", 2.0, 4.0, 1),
    "xtc": ("nmosHV", 6.4, 4.0, 2),
    "xtr": ("nmosHV", 2.0, 0.45, 1),
    "xth_n": ("nmosHV", 0.7, 0.7, 1),
    "xth_p": ("pmosHV", 0.3, 2.0, 1),
    "xth_r": ("pmosHV", 1.0, 0.45, 1),
    "xex_n": ("nmosHV", 0.3, 4.0, 1),
    "xex_p": ("pmosHV", 2.0, 0.45, 1),
    "xrd_n": ("nmosHV", 1.5, 0.45, 1),
    "xrd_p": ("pmosHV", 1.0, 0.45, 1),
    # one-shot
    "xos_r": ("rppd", 0.5, 21.51, 2),
    "xos_c": ("nmosHV", 6.5, 6.5, 2),
    "xos_d": ("nmosHV", 1.0, 0.45, 1),
    "xoi_n": ("nmosHV", 0.5, 0.45, 1),
    "xoi_p": ("pmosHV", 1.0, 0.45, 1),
    "xop_n1": ("nmosHV", 1.0, 0.45, 1),
    "xop_n2": ("nmosHV", 1.0, 0.45, 1),
    "xop_p1": ("pmosHV", 1.0, 0.45, 1),
    "xop_p2": ("pmosHV", 1.0, 0.45, 1),
    # output
    "xout_n": ("nmosHV", 1.0, 0.45, 1),
    "xout_p": ("pmosHV", 2.0, 0.45, 1),
    "xtg_n": ("nmosHV", 1.0, 0.45, 1),
    "xtg_p": ("pmosHV", 1.0, 0.45, 1),
    "xrow": ("nmosHV", 1.0, 0.45, 1),
    "xcol": ("nmosHV", 1.0, 0.45, 1),
    # timer mirror dummies, shorted to their rail so that LVS drops them
    "dmy_n1": ("nmosHV", 1.0, 4.0, 1),
    "dmy_p1": ("pmosHV", 2.0, 4.0, 1),
    "dmy_p2": ("pmosHV", 2.0, 4.0, 1),
}

# Devices whose first stripe is the drain, resistors with their first
# terminal on the right, and gate contacts off the middle of a long gate
# (um from the device's left edge)
SWAPPED = {"xqf_p", "xth_n", "xtr"}
TURNED = {"xlim", "xos_r"}
HEAD_AT = {"xtc": 4.53, "xth_p": 1.25}

# Floor plan
# From the bottom: the resistor band, then pairs of an NMOS and a PMOS row
# facing each other across a gap, with a rail between pairs. A slot holds the
# devices drawn one above the other; its entries may be tuples.
BAND = ["xos_r"]
PAIRS = [
    ("C", "up", [
        ("xos_c", None), ("xos_d", None), ("xoi_n", "xoi_p"),
        ("xop_n2", "xop_p2"), ("xop_n1", "xop_p1"), ("xout_n", "xout_p"),
        ("xtg_n", "xtg_p"), ("xrow", None), ("xcol", None)]),
    ("B", "down", [
        ("xto2_n", "xto2_p"), ("xto1_n", "xto1_p"), ("xto_n", "xto_p"),
        ("xd_n1", "xd_p1"), ("xh_na", "xh_pa"), ("xh_nb", "xh_pb"),
        ("xh_nc", "xh_pc"), ("xhb_n2", "xhb_p2"), ("xhb_n1", "xhb_p1"),
        ("xh2_n", "xh2_p"), ("xd_n2", "xd_p2"), ("xd_n3", "xd_p3"),
        ("xa_n1", "xa_p1"), ("xa_n2", "xa_p2")]),
    ("A", "up", [
        ("xlim", None), ("xsw", "xq"), ("xsen_n", "xsen_p"),
        ("xw_n1", "xw_p1"), ("xw_n2", "xw_p2"), ("xhn_n", "xhn_p"),
        ("xqo_n1", "xqo_p1"), ("xqo_n2", "xqo_p2"), ("xqn_n", "xqn_p"),
        ("xqf_n", "xqf_p"), ("xrd_n", "xrd_p"), ("xex_n", "xex_p")]),
    ("D", "down", [
        ("dmy_n1", None), ("xtd", "dmy_p1"), ("xtm", "xtp"),
        ("xtc", ("xto", "dmy_p2")), (("xth_n", "xtr"), ("xth_p", "xth_r"))]),
]

# Nets
# Each net lists its pins (instance.terminal: d, g, s, or 1 and 2 of a
# resistor), its Metal3 track in each region it visits ("at", counted in TRACK
# steps upwards from the middle of the region's gap) and, across regions, the
# x of its Metal4 riser, as a number or as the pin it stands on. An "edge"
# port runs on its track from end to end, and a "line" port runs on Metal4
# across the cell at that x.
NETS = {
    "vss": dict(pins="""xlim.2 xsen_n.s xh_na.s xh_nb.s xhb_n2.s xh2_n.s
        xw_n1.s xw_n2.s xhn_n.s xqo_n1.s xqo_n2.s xqn_n.s xqf_n.s xd_n1.s
        xd_n2.s xd_n3.s xa_n1.s xa_n2.s xto_n.s xto1_n.s xto2_n.s xtd.s
        xtm.s xtc.d xtc.s xtr.s xth_n.s xth_p.g xex_n.s xrd_n.s xos_c.d xos_c.s
        xos_d.s xoi_n.s xop_n2.s xout_n.s xrow.s xcol.s
        dmy_n1.d dmy_n1.g dmy_n1.s"""),
    "vdd": dict(pins="""xsen_p.s xq.s xh_pa.s xh_pc.s xhb_p1.s xhb_p2.s
        xh2_p.s xw_p1.s xhn_p.s xqo_p1.s xqn_p.s xqf_p.s xd_p1.s xa_p1.s
        xto_p.s xto1_p.s xto2_p.s xtp.s xto.s xth_p.s xth_r.s xex_n.g
        xex_p.s xrd_p.s xoi_p.s xop_p1.s xop_p2.s xout_p.s
        dmy_p1.d dmy_p1.g dmy_p1.s dmy_p2.d dmy_p2.g dmy_p2.s"""),

    # limiter pair and sense
    "anode": dict(pins="xsw.d xq.d xsen_n.g xsen_p.g", at={"A": 0}),
    "lim": dict(pins="xsw.s xlim.1", at={"A": -2}),
    "sn": dict(pins="xsen_n.d xsen_p.d xh_pa.g xh_na.g xd_n1.g xd_p1.g",
               at={"A": 2, "B": 0}, riser="xd_n1.g"),

    # hold latch
    "hold": dict(pins="""xh_pb.d xh_pc.d xh_nc.d xhb_n2.g xhb_p2.g xw_n1.g
        xw_p1.g xhn_n.g xhn_p.g""", at={"A": 0, "B": 0}, riser="xh_pb.d"),
    "hold_m": dict(pins="xh_pa.d xh_pb.s", at={"B": -2}),
    "hold_n": dict(pins="xh_na.d xh_nb.d xh_nc.s", at={"B": 2}),
    "hb": dict(pins="xh_pc.g xh_nc.g xhb_n1.d xhb_p1.d xhb_p2.d xh2_n.g xh2_p.g xos_d.g",
               at={"B": -1, "C": 1}, riser="xh_nc.g"),
    "hb_m": dict(pins="xhb_n1.s xhb_n2.d", at={"B": 2}),
    "held": dict(pins="""xh2_n.d xh2_p.d xa_n1.g xa_p1.g xto_n.g xto_p.g
        xop_n1.g xop_p1.g xos_r.1""", at={"B": -4, "C": 0, "R": 0}, riser="xop_n1.g"),

    # break-before-make and quench
    "sw": dict(pins="xsw.g xw_n1.d xw_n2.d xw_p2.d xqo_n2.g xqo_p2.g", at={"A": -1}),
    "sw_m": dict(pins="xw_p1.d xw_p2.s", at={"A": 3}),
    "hold_b": dict(pins="xhn_n.d xhn_p.d xqo_n1.g xqo_p1.g", at={"A": -2}),
    "qon": dict(pins="xqo_n1.d xqo_n2.d xqo_p2.d xqn_n.g xqn_p.g", at={"A": -3}),
    "qon_m": dict(pins="xqo_p1.d xqo_p2.s", at={"A": 3}),
    "qn": dict(pins="xq.g xqn_n.d xqn_p.d xqf_n.g xqf_p.g", at={"A": 1}),
    "qoff": dict(pins="xw_n2.g xw_p2.g xqf_n.d xqf_p.d", at={"A": 2}),

    # arm latch
    "dn": dict(pins="""xh_pb.g xh_nb.g xd_n1.d xd_n2.d xd_n3.d xd_p3.d
        xa_n2.g xa_p2.g xth_r.g""", at={"B": 3, "D": 1}, riser="xth_r.g"),
    "dn_m1": dict(pins="xd_p1.d xd_p2.s", at={"B": -3}),
    "dn_m2": dict(pins="xd_p2.d xd_p3.s", at={"B": -2}),
    "arm": dict(pins="xd_n3.g xd_p3.g xa_n1.d xa_n2.d xa_p2.d xtr.g",
                at={"B": 2, "D": 2}, riser="xtr.g"),
    "arm_m": dict(pins="xa_p1.d xa_p2.s", at={"B": -2}),

    # reset timeout
    "to_c": dict(pins="xto_n.d xto_p.d xto1_n.g xto1_p.g", at={"B": -1}),
    "to_b": dict(pins="xto1_n.d xto1_p.d xto2_n.g xto2_p.g", at={"B": 0}),
    "timeout": dict(pins="xto2_n.d xto2_p.d xd_n2.g xd_p2.g", at={"B": -5}),

    # timer
    "hbias": dict(pins="xtd.d xtd.g xtm.g", at={"D": 1}),
    "tp": dict(pins="xtm.d xtp.d xtp.g xto.g", at={"D": -1}),
    "tcap": dict(pins="xto.d xtc.g xtr.d xth_n.g", at={"D": 1}),
    "thr": dict(pins="xth_n.d xth_r.d xth_p.d xex_p.g",
                at={"A": 1, "D": -1}, riser="xex_p.g"),
    "expire": dict(pins="xex_n.d xex_p.d xrd_n.g xrd_p.g", at={"A": 0}),
    "ready": dict(pins="xrd_n.d xrd_p.d xhb_n1.g xhb_p1.g",
                  at={"A": -1, "B": 0}, riser="xrd_n.d"),

    # one-shot and output
    "os_c": dict(pins="xos_r.2 xos_c.g xos_d.d xoi_n.g xoi_p.g",
                 at={"C": -1, "R": 0}, riser="xos_c.g"),
    "os_n": dict(pins="xoi_n.d xoi_p.d xop_n2.g xop_p2.g", at={"C": 0}),
    "pn_m": dict(pins="xop_n2.d xop_n1.s", at={"C": -1}),
    "pn": dict(pins="xop_n1.d xop_p1.d xop_p2.d xout_n.g xout_p.g", at={"C": 1}),
    "out": dict(pins="xout_n.d xout_p.d xtg_n.d xtg_p.d xrow.g xcol.g", at={"C": -2}),
    "col": dict(pins="xtg_n.s xtg_p.s", at={"C": -3}, edge=True),
    "colline": dict(pins="xcol.d", at={"C": -4}, edge=True),
    "sel": dict(pins="xtg_n.g", at={"C": -1}, line=23.45),
    "sel_n": dict(pins="xtg_p.g", at={"C": 1}, line=23.95),
    "rowline": dict(pins="xrow.d", at={"C": -1}, line=24.57),
}

PORTS = ["anode", "hbias", "sel", "sel_n", "col", "rowline", "colline", "vdd", "vss"]
PROBES = ["sn", "hold", "qn", "sw", "tcap"]


def snap(value):
    return round(value / GRID) * GRID


class Drawing:

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("pixel")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text_index = {name: self.layout.layer(*spec) for name, spec in TEXT.items()}
        self.wires = []

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(shape)
        if layer in TEXT:
            self.wires.append((layer, shape, net))
        return shape

    def label(self, layer, x, y, text):
        self.top.shapes(self.text_index[layer]).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def pcell(self, name, params, trans):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit("PCell %s is missing; KLAYOUT_PATH must name the kit's klayout folder" % name)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def cell_boxes(self, cell, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        return [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]


class Device:

    def __init__(self, drawing, name, x, base, flipped=False, clear=0.0):
        self.name = name
        self.clear = clear
        self.kind, self.w, self.l, self.ng = DEVICES[name]
        if self.kind == "rppd":
            self.draw_resistor(drawing, x, base)
        else:
            self.draw_mos(drawing, x, base, flipped)

    @staticmethod
    def extent(name):
        kind, w, l, ng = DEVICES[name]
        if kind == "rppd":
            return l + 1.22
        return 0.3 + ng * (l + 0.38)

    @staticmethod
    def height(name):
        kind, w, l, ng = DEVICES[name]
        return w if kind == "rppd" else w / ng

    def draw_mos(self, drawing, x, base, flipped):
        # place the PCell with its active from the rail side
        self.width = snap(self.w / self.ng)
        params = {"w": "%gu" % self.w, "l": "%gu" % self.l, "ng": "%d" % self.ng}
        self.trans = pya.DCplxTrans(1, 0, flipped, x, base)
        cell = drawing.pcell(self.kind, params, self.trans)

        # read stripes and gates from the PCell
        first, second = ("d", "s") if self.name in SWAPPED else ("s", "d")
        stripes = sorted(drawing.cell_boxes(cell, "m1"), key=lambda shape: shape.left)
        self.stripes = [(first if i % 2 == 0 else second, stripe.center().x)
                        for i, stripe in enumerate(stripes)]
        self.gates = [gate.center().x for gate in sorted(drawing.cell_boxes(cell, "poly"),
                                                          key=lambda shape: shape.left)]

        # put pins at the gap end of the stripes and on the gate contact
        local = {}
        for terminal, stripe_x in self.stripes:
            local.setdefault(terminal, []).append((stripe_x, self.width - 0.145))
        self.head_x = HEAD_AT.get(self.name, self.gates[(self.ng - 1) // 2])
        local["g"] = [(self.head_x, self.width + 0.34)]
        self.pins = {terminal: [self.point(px, py) for px, py in points]
                     for terminal, points in local.items()}

    def point(self, x, y):
        point = self.trans * pya.DPoint(x, y)
        return (point.x, point.y)

    def local_box(self, drawing, layer, x1, y1, x2, y2, net=None):
        a = self.point(x1, y1)
        b = self.point(x2, y2)
        return drawing.box(layer, a[0], a[1], b[0], b[1], net)

    def draw_head(self, drawing, net):
        width = self.width
        left = min(self.gates) - self.l / 2
        right = max(self.gates) + self.l / 2
        if self.l > 0.45:
            # join long fingers near their inner ends only, because the bar's poly loads the gate
            left = min(min(self.gates) + self.l / 2, self.head_x) - 0.225
            right = max(max(self.gates) - self.l / 2, self.head_x) + 0.225

        # join the fingers clear of the active between them
        bottom = width + 0.18 if self.ng > 1 else width
        self.local_box(drawing, "poly", left, bottom, right, width + 0.49)

        # draw the contact and its pad
        x, y = self.head_x, width + 0.34
        self.local_box(drawing, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.local_box(drawing, "m1", x - 0.155, y - 0.155, x + 0.155, y + 0.155, net)

    def draw_stripes(self, drawing, nets):
        for terminal, x in self.stripes:
            net = nets.get((self.name, terminal))
            self.local_box(drawing, "m1", x - 0.08, 0, x + 0.08, self.width, net)
            if net in RAIL:
                # run into the rail
                self.local_box(drawing, "m1", x - 0.08, -self.clear - 0.1, x + 0.08, 0, net)
            else:
                # pad the via, long enough for the Metal1 area of a narrow device
                self.local_box(drawing, "m1", x - 0.105, self.width - 0.43, x + 0.105, self.width, net)

    def draw_resistor(self, drawing, x, base):
        # lay the body along the column
        params = {"w": "%gu" % self.w, "l": "%gu" % self.l, "b": "%d" % self.ng}
        angle = 90 if self.name in TURNED else 270
        turn = pya.DCplxTrans(1, angle, False, 0, 0)
        cell = drawing.layout.create_cell("rppd", "SG13_dev", params)
        heads = sorted(drawing.cell_boxes(cell, "m1"), key=lambda shape: (shape.bottom, shape.left))
        left = (turn * cell.dbbox()).left
        low = min((turn * head).bottom for head in heads)
        self.trans = pya.DCplxTrans(1, angle, False, x - left, base - low)
        drawing.top.insert(pya.DCellInstArray(cell.cell_index(), self.trans))

        # take terminal 1 at the head before the body
        self.bbox = self.trans * cell.dbbox()
        self.heads = {"1": self.trans * heads[0], "2": self.trans * heads[-1]}
        self.pins = {terminal: [(head.center().x, head.center().y)]
                     for terminal, head in self.heads.items()}


class Pixel:

    def __init__(self):
        self.drawing = Drawing()
        self.devices = {}
        self.rails = []
        self.regions = {}
        self.nets = self.terminal_nets()

    @staticmethod
    def terminal_nets():
        nets = {}
        for net, spec in NETS.items():
            for pin in spec["pins"].split():
                name, terminal = pin.split(".")
                if name not in DEVICES:
                    sys.exit("net %s names an unknown device %s" % (net, name))
                nets[(name, terminal)] = net
        return nets

    @staticmethod
    def group(entry):
        if entry is None:
            return ()
        return (entry,) if isinstance(entry, str) else tuple(entry)

    def row_height(self, entries):
        return max([Device.height(name) for entry in entries for name in self.group(entry)] + [0])

    def group_extent(self, entry):
        names = self.group(entry)
        return sum(Device.extent(name) for name in names) + SLOT_SPACE * max(len(names) - 1, 0)

    def rail(self, net, bottom):
        drawing = self.drawing
        centre = bottom + RAIL[net] / 2
        drawing.box("m1", 0, bottom, CELL_X, bottom + RAIL[net], net)

        # end the tap inside the n-buried layer that the deck generates
        # under the well
        params = {"w": "%gu" % (CELL_X - 2 * TAP_INSET), "l": "%gu" % TAP}
        tap = drawing.layout.create_cell("ptap1" if net == "vss" else "ntap1", "SG13_dev", params)
        drawing.top.insert(pya.DCellInstArray(tap.cell_index(),
                                              pya.DTrans(TAP_INSET, snap(centre - TAP / 2))))
        self.rails.append((net, centre))
        return bottom + RAIL[net]

    def place_band(self, bottom):
        x = EDGE
        top = bottom
        for name in BAND:
            device = Device(self.drawing, name, x, bottom)
            self.devices[name] = device
            x += Device.extent(name) + SLOT_SPACE
            top = max(top, device.bbox.top)
        self.regions["R"] = (bottom + top) / 2
        return top

    def place_pair(self, name, direction, slots, rail_top):
        # stack the rows and the gap
        low_rail, high_rail = ("vss", "vdd") if direction == "up" else ("vdd", "vss")
        n_height = self.row_height([n for n, p in slots])
        p_height = self.row_height([p for n, p in slots])
        low, high = (n_height, p_height) if direction == "up" else (p_height, n_height)
        low_base = rail_top + CLEAR[low_rail]
        high_base = low_base + low + GAP + high
        self.regions[name] = low_base + low + GAP / 2

        # place the devices slot by slot
        x = EDGE
        for n, p in slots:
            for entry, is_low in ((n, direction == "up"), (p, direction != "up")):
                at = x
                for device in self.group(entry):
                    if is_low:
                        base, flipped, clear = low_base, False, CLEAR[low_rail]
                    else:
                        base, flipped, clear = high_base, True, CLEAR[high_rail]
                    if DEVICES[device][0] == "rppd":
                        # centre a resistor in its row, clear of the tap's implant
                        row = low if is_low else high
                        base = (low_base if is_low else high_base - row) + (row - Device.height(device)) / 2
                    self.devices[device] = Device(self.drawing, device, at, base, flipped, clear)
                    at += Device.extent(device) + SLOT_SPACE
            x += max(self.group_extent(n), self.group_extent(p)) + SLOT_SPACE
        length = x - SLOT_SPACE + EDGE
        print("pair %s: %.2f um of %.2f along the column" % (name, length, CELL_X))
        if length > CELL_X:
            sys.exit("pair %s does not fit the column pitch" % name)

        if direction == "down":
            well = (low_base - WELL_OVER, low_base + low + WELL_OVER)
        else:
            well = (high_base - high - WELL_OVER, high_base + WELL_OVER)
        return high_base + CLEAR[high_rail], well

    def floorplan(self):
        top = self.place_band(MARGIN)
        top = self.rail("vss", top + 0.5)
        wells = []
        for name, direction, slots in PAIRS:
            top, well = self.place_pair(name, direction, slots, top)
            wells.append(well)
            top = self.rail("vdd" if direction == "up" else "vss", top)
        self.height = top + MARGIN

        # draw the wells across the rows beside each vdd rail
        drawing = self.drawing
        for (low, _), (_, high) in zip(wells[0::2], wells[1::2]):
            drawing.box("nwell", 0, low, CELL_X, high)
        drawing.box("tgo", 0, 0, CELL_X, self.height)
        drawing.box("boundary", 0, 0, CELL_X, self.height)

    def draw_devices(self):
        drawing = self.drawing
        for device in self.devices.values():
            if device.kind == "rppd":
                for terminal, head in device.heads.items():
                    net = self.nets.get((device.name, terminal))
                    drawing.wires.append(("m1", head, net))
                    if net in RAIL:
                        x, y = head.center().x, head.center().y
                        drawing.box("m1", x - 0.08, y, x + 0.08, self.nearest_rail(net, y), net)
                continue
            device.draw_stripes(drawing, self.nets)
            device.draw_head(drawing, self.nets.get((device.name, "g")))

    def nearest_rail(self, net, y):
        return min((abs(centre - y), centre) for rail, centre in self.rails if rail == net)[1]

    def via(self, level, x, y):
        half = VIA / 2
        self.drawing.box("via%d" % level, x - half, y - half, x + half, y + half)

    def wire(self, layer, x1, y1, x2, y2, net, along_x=None):
        # a straight wire that covers its via ends and has the minimum area;
        # Metal3 runs along x, the other layers along y
        half = WIRE / 2
        end = VIA / 2 + VIA_END
        least = MIN_WIRE_AREA / WIRE + 0.02
        if along_x is None:
            along_x = x1 != x2 or (y1 == y2 and layer == "m3")
        a, b = sorted((x1, x2)) if along_x else sorted((y1, y2))
        a, b = a - end, b + end
        if b - a < least:
            a, b = (a + b - least) / 2, (a + b + least) / 2
        if along_x:
            return self.drawing.box(layer, a, y1 - half, b, y1 + half, net)
        return self.drawing.box(layer, x1 - half, a, x1 + half, b, net)

    def region_of(self, name):
        if name in BAND:
            return "R"
        for region, direction, slots in PAIRS:
            if any(name in self.group(entry) for slot in slots for entry in slot):
                return region
        sys.exit("device %s is not placed" % name)

    def route(self):
        drawing = self.drawing
        self.label_at = {}
        for net, spec in NETS.items():
            pins = []
            for pin in spec["pins"].split():
                name, terminal = pin.split(".")
                for x, y in self.devices[name].pins[terminal]:
                    pins.append((self.region_of(name), terminal, x, y))

            # take gates tied to a supply straight to its rail
            if net in RAIL:
                for region, terminal, x, y in pins:
                    if terminal == "g":
                        rail = self.nearest_rail(net, y)
                        self.via(1, x, y)
                        self.via(1, x, rail)
                        self.wire("m2", x, y, x, rail, net)
                continue

            riser = spec.get("riser", spec.get("line"))
            if isinstance(riser, str):
                name, terminal = riser.split(".")
                riser = self.devices[name].pins[terminal][0][0]

            # draw stubs and a trunk in each region
            tracks = spec.get("at", {})
            trunks = []
            for region in sorted({pin[0] for pin in pins} | set(tracks)):
                if region not in tracks:
                    sys.exit("net %s has pins in %s but no track there" % (net, region))
                y = self.regions[region] + tracks[region] * TRACK
                group = sorted((x, py) for pin_region, terminal, x, py in pins if pin_region == region)
                xs = [x for x, _ in group] + ([riser] if riser is not None else [])
                for cluster in self.clusters(group):
                    self.stubs(cluster, y, net)
                if spec.get("edge"):
                    drawing.box("m3", 0, y - WIRE / 2, CELL_X, y + WIRE / 2, net)
                else:
                    self.wire("m3", min(xs), y, max(xs), y, net)
                trunks.append(y)
                self.label_at.setdefault(net, ("m3", (min(xs) + max(xs)) / 2, y))

            # draw the riser or the port line
            if spec.get("line") is not None:
                drawing.box("m4", riser - WIRE / 2, 0, riser + WIRE / 2, self.height, net)
                self.label_at[net] = ("m4", riser, self.height / 2)
            elif riser is not None:
                self.wire("m4", riser, min(trunks), riser, max(trunks), net)
            if riser is not None:
                for y in trunks:
                    self.via(3, riser, y)

    @staticmethod
    def clusters(points):
        # merge the Metal2 of pins closer than a wire pitch
        groups = []
        for x, y in points:
            if groups and x - groups[-1][-1][0] < WIRE + WIRE_SPACE:
                groups[-1].append((x, y))
            else:
                groups.append([(x, y)])
        return groups

    def stubs(self, cluster, y, net):
        stubs = []
        for x, pin_y in cluster:
            self.via(1, x, pin_y)
            stubs.append(self.wire("m2", x, pin_y, x, y, net))
        self.via(2, cluster[0][0], y)
        for a, b in zip(stubs, stubs[1:]):
            low, high = max(a.bottom, b.bottom), min(a.top, b.top)
            if high > low:
                self.drawing.box("m2", a.left, low, b.right, high, net)

    def straps(self):
        # join the rails of each supply on Metal4 near the cell ends
        for net, x in (("vss", STRAP), ("vdd", CELL_X - STRAP)):
            centres = [centre for rail, centre in self.rails if rail == net]
            for centre in centres:
                for level in (1, 2, 3):
                    self.via(level, x, centre)
                self.wire("m2", x, centre, x, centre, net)
                self.wire("m3", x, centre, x, centre, net, along_x=False)
            self.wire("m4", x, min(centres), x, max(centres), net)

    def label(self):
        for net in PORTS + PROBES:
            if net in RAIL:
                centre = [centre for rail, centre in self.rails if rail == net][0]
                self.drawing.label("m1", CELL_X / 2, centre, net)
            elif net in self.label_at:
                layer, x, y = self.label_at[net]
                self.drawing.label(layer, x, y, net)
            else:
                sys.exit("net %s has no wire to label" % net)

    def crowded(self):
        # find wires of different nets closer than their spacing
        space = {"m1": M1_SPACE, "m2": WIRE_SPACE, "m3": WIRE_SPACE, "m4": WIRE_SPACE}
        faults = []
        by_layer = {}
        for layer, shape, net in self.drawing.wires:
            if net is not None:
                by_layer.setdefault(layer, []).append((shape, net))
        for layer, shapes in by_layer.items():
            shapes.sort(key=lambda item: item[0].left)
            for i, (a, net_a) in enumerate(shapes):
                for b, net_b in shapes[i + 1:]:
                    if b.left - a.right >= space[layer]:
                        break
                    if net_a == net_b:
                        continue
                    dx = max(0, b.left - a.right, a.left - b.right)
                    dy = max(0, b.bottom - a.top, a.bottom - b.top)
                    if math.hypot(dx, dy) < space[layer] - 1e-6:
                        faults.append("%s: %s %s and %s %s" % (layer, net_a, a, net_b, b))
        return faults

    def write(self):
        # turn the frame so that the column runs up the page
        self.drawing.top.transform(pya.DCplxTrans(1, 90, False, self.height, 0))
        os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
        self.drawing.layout.write(OUT)


def main():
    pixel = Pixel()
    print("placing devices")
    pixel.floorplan()
    pixel.draw_devices()
    print("drawing nets")
    pixel.route()
    pixel.straps()
    pixel.label()
    faults = pixel.crowded()
    for fault in faults:
        print("too close: " + fault)
    if faults:
        sys.exit("%d wires too close to another net, nothing written" % len(faults))
    pixel.write()
    print("wrote %s, %.2f um along the column by %.2f um, %.1f um2"
          % (OUT, CELL_X, pixel.height, CELL_X * pixel.height))


main()
