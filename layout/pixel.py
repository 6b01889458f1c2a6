# Pixel layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import WIRE, WIRE_SPACE, Device, Drawing, Resistor, snap  # noqa: E402

OUT = globals().get("out", "build/gds/pixel.gds")
CELL = "pixel"

# Rules (um)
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
    "xd_n2": ("nmosHV", 1.5, 0.45, 1),
    "xd_n3": ("nmosHV", 0.5, 0.45, 1),
    "xd_p1": ("pmosHV", 2.0, 0.45, 1),
    "xd_p2": ("pmosHV", 2.0, 0.45, 1),
    "xd_p3": ("pmosHV", 2.0, 0.45, 1),
    "xa_n1": ("nmosHV", 1.0, 0.45, 1),
    "xa_n2": ("nmosHV", 1.0, 0.45, 1),
    "xa_p1": ("pmosHV", 3.0, 0.45, 2),
    "xa_p2": ("pmosHV", 3.0, 0.45, 2),
    # reset timeout and stalled reset
    "xto_n": ("nmosHV", 1.0, 0.45, 1),
    "xto_p": ("pmosHV", 1.0, 0.45, 1),
    "xto_r": ("rppd", 0.5, 5.5, 2),
    "xto_c": ("nmosHV", 1.5, 1.5, 1),
    "xto1_n": ("nmosHV", 1.0, 0.45, 1),
    "xto1_p": ("pmosHV", 2.0, 0.45, 1),
    "xst_n1": ("nmosHV", 3.0, 0.45, 2),
    "xst_n2": ("nmosHV", 0.7, 0.45, 1),
    "xst_p1": ("pmosHV", 0.5, 0.45, 1),
    "xst_p2": ("pmosHV", 1.2, 0.45, 1),
    "xsi_n": ("nmosHV", 1.5, 0.45, 1),
    "xsi_p": ("pmosHV", 3.0, 0.45, 2),
    "xw_n3": ("nmosHV", 4.0, 0.45, 2),
    "xhn_s": ("nmosHV", 4.0, 0.45, 2),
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
BAND = ["xto_r", "xos_r"]
BAND_SPACE = 0.8
PAIRS = [
    ("C", "up", [
        ("xos_c", None), ("xos_d", None), ("xoi_n", "xoi_p"),
        ("xop_n2", "xop_p2"), ("xop_n1", "xop_p1"), ("xout_n", "xout_p"),
        ("xtg_n", "xtg_p"), ("xrow", None), ("xcol", None), ("xhn_s", None), ("xw_n3", None)]),
    ("B", "down", [
        ("xto_n", "xto_p"), ("xto_c", None), ("xto1_n", "xto1_p"),
        ("xst_n1", "xst_p1"), ("xst_n2", "xst_p2"), ("xsi_n", "xsi_p"),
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
        xto_r.2 xto_c.d xto_c.s xst_n2.s xsi_n.s xw_n3.s xhn_s.s
        xw_n1.s xw_n2.s xhn_n.s xqo_n1.s xqo_n2.s xqn_n.s xqf_n.s xd_n1.s
        xd_n2.s xd_n3.s xa_n1.s xa_n2.s xto1_n.s xtd.s
        xtm.s xtc.d xtc.s xtr.s xth_n.s xth_p.g xex_n.s xrd_n.s xos_c.d xos_c.s
        xos_d.s xoi_n.s xop_n2.s xout_n.s xrow.s xcol.s
        dmy_n1.d dmy_n1.g dmy_n1.s"""),
    "vdd": dict(pins="""xsen_p.s xq.s xh_pa.s xh_pc.s xhb_p1.s xhb_p2.s xst_p1.s xst_p2.s xsi_p.s
        xh2_p.s xw_p1.s xhn_p.s xqo_p1.s xqn_p.s xqf_p.s xd_p1.s xa_p1.s
        xto_p.s xto1_p.s xtp.s xto.s xth_p.s xth_r.s xex_n.g
        xex_p.s xrd_p.s xoi_p.s xop_p1.s xop_p2.s xout_p.s
        dmy_p1.d dmy_p1.g dmy_p1.s dmy_p2.d dmy_p2.g dmy_p2.s"""),

    # limiter pair and sense
    "anode": dict(pins="xsw.d xq.d xsen_n.g xsen_p.g xst_n2.g xst_p2.g", at={"A": 0, "B": 3},
                  riser="xst_n2.g"),
    "lim": dict(pins="xsw.s xlim.1", at={"A": -2}),
    "sn": dict(pins="xsen_n.d xsen_p.d xh_pa.g xh_na.g xd_n1.g xd_p1.g",
               at={"A": 2, "B": 0}, riser="xd_n1.g"),

    # hold latch
    "hold": dict(pins="""xh_pb.d xh_pc.d xh_nc.d xhb_n2.g xhb_p2.g xw_n1.g
        xw_p1.g xhn_n.g xhn_p.g""", at={"A": 0, "B": 0}, riser="xh_pb.d"),
    "hold_m": dict(pins="xh_pa.d xh_pb.s", at={"B": -2}),
    "hold_n": dict(pins="xh_na.d xh_nb.d xh_nc.s", at={"B": 2}),
    "hb": dict(pins="xto_p.g xh_pc.g xh_nc.g xhb_n1.d xhb_p1.d xhb_p2.d xh2_n.g xh2_p.g xos_d.g",
               at={"B": -1, "C": 1}, riser=17.9),
    "hb_m": dict(pins="xhb_n1.s xhb_n2.d", at={"B": 2}),
    "held": dict(pins="""xh2_n.d xh2_p.d xa_n1.g xa_p1.g
        xop_n1.g xop_p1.g xos_r.1""", at={"B": -4, "C": 0, "R": 0}, riser="xop_n1.g"),

    # break-before-make and quench
    "sw": dict(pins="xsw.g xw_n1.d xw_n2.d xw_p2.d xqo_n2.g xqo_p2.g xto_n.g xw_n3.d",
               at={"A": -4, "B": 4, "C": 3}, riser="xw_n3.d"),
    "sw_m": dict(pins="xw_p1.d xw_p2.s", at={"A": 3}),
    "hold_b": dict(pins="xhn_n.d xhn_p.d xqo_n1.g xqo_p1.g xhn_s.d", at={"A": -2, "C": 4},
                   riser=27.0),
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

    # reset timeout and stall gate
    "to_c": dict(pins="xto_n.d xto_p.d xto_c.g xto1_n.g xto1_p.g", at={"B": 3}),
    "to_r": dict(pins="xto_n.s xto_r.1", at={"B": 1, "R": 0}, riser="xto_n.s"),
    "timeout": dict(pins="xto1_n.d xto1_p.d xst_n1.g xst_p1.g", at={"B": 0}),
    "stall_m": dict(pins="xst_n1.s xst_n2.d", at={"B": 2}),
    "stall_n": dict(pins="xst_n1.d xst_p1.d xst_p2.d xsi_n.g xsi_p.g", at={"B": -2}),
    "stall": dict(pins="xsi_n.d xsi_p.d xd_n2.g xd_p2.g xw_n3.g xhn_s.g",
                  at={"B": -5, "C": 2}, riser="xw_n3.g"),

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


def part(name):
    return Resistor if DEVICES[name][0] == "rppd" else Device


def extent(name):
    return part(name).extent(DEVICES[name])


def height(name):
    return part(name).height(DEVICES[name])


class Pixel:

    def __init__(self):
        self.drawing = Drawing(CELL)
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
        return max([height(name) for entry in entries for name in self.group(entry)] + [0])

    def group_extent(self, entry):
        names = self.group(entry)
        return sum(extent(name) for name in names) + SLOT_SPACE * max(len(names) - 1, 0)

    def device(self, name, x, base, flipped=False, clear=0.0):
        spec = DEVICES[name]
        if spec[0] == "rppd":
            return Resistor(self.drawing, name, spec, x, base, turned=name in TURNED)
        return Device(self.drawing, name, spec, x, base, flipped, clear,
                      swapped=name in SWAPPED, head_x=HEAD_AT.get(name))

    def rail(self, net, bottom):
        drawing = self.drawing
        centre = bottom + RAIL[net] / 2
        drawing.box("m1", 0, bottom, CELL_X, bottom + RAIL[net], net)

        # end the tap inside the n-buried layer that the deck generates
        # under the well
        params = {"w": "%gu" % (CELL_X - 2 * TAP_INSET), "l": "%gu" % TAP}
        tap = drawing.pcell("ptap1" if net == "vss" else "ntap1", params)
        drawing.place(tap, pya.DTrans(TAP_INSET, snap(centre - TAP / 2)))
        self.rails.append((net, centre))
        return bottom + RAIL[net]

    def place_band(self, bottom):
        x = EDGE
        top = bottom
        for name in BAND:
            device = self.device(name, x, bottom)
            self.devices[name] = device
            x += extent(name) + BAND_SPACE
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
                        base = (low_base if is_low else high_base - row) + (row - height(device)) / 2
                    self.devices[device] = self.device(device, at, base, flipped, clear)
                    at += extent(device) + SLOT_SPACE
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
            device.draw_stripes(drawing, self.nets, RAIL)
            device.draw_head(drawing, self.nets.get((device.name, "g")))

    def nearest_rail(self, net, y):
        return min((abs(centre - y), centre) for rail, centre in self.rails if rail == net)[1]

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
                        drawing.via(1, x, y)
                        drawing.via(1, x, rail)
                        drawing.wire("m2", x, y, x, rail, net)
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
                    drawing.wire("m3", min(xs), y, max(xs), y, net)
                trunks.append(y)
                self.label_at.setdefault(net, ("m3", (min(xs) + max(xs)) / 2, y))

            # draw the riser or the port line
            if spec.get("line") is not None:
                drawing.box("m4", riser - WIRE / 2, 0, riser + WIRE / 2, self.height, net)
                self.label_at[net] = ("m4", riser, self.height / 2)
            elif riser is not None:
                drawing.wire("m4", riser, min(trunks), riser, max(trunks), net)
            if riser is not None:
                for y in trunks:
                    drawing.via(3, riser, y)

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
            self.drawing.via(1, x, pin_y)
            stubs.append(self.drawing.wire("m2", x, pin_y, x, y, net))
        self.drawing.via(2, cluster[0][0], y)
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
                    self.drawing.via(level, x, centre)
                self.drawing.wire("m2", x, centre, x, centre, net)
                self.drawing.wire("m3", x, centre, x, centre, net, along_x=False)
            self.drawing.wire("m4", x, min(centres), x, max(centres), net)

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

    def write(self):
        # turn the frame so that the column runs up the page
        self.drawing.top.transform(pya.DCplxTrans(1, 90, False, self.height, 0))
        self.drawing.write(OUT)


def main():
    pixel = Pixel()
    print("placing devices")
    pixel.floorplan()
    pixel.draw_devices()
    print("drawing nets")
    pixel.route()
    pixel.straps()
    pixel.label()
    faults = pixel.drawing.crowded()
    for fault in faults:
        print("too close: " + fault)
    if faults:
        sys.exit("%d wires too close to another net, nothing written" % len(faults))
    pixel.write()
    print("wrote %s, %.2f um along the column by %.2f um, %.1f um2"
          % (OUT, CELL_X, pixel.height, CELL_X * pixel.height))


main()
