# Hold-off DAC layout

import math
import os
import sys

import pya

OUT = globals().get("out", "build/gds/holdoff_dac.gds")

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
WELL_OVER = 0.62

# Frame (um)
# x runs along the rows, y up from the bottom vdd rail. Every device row
# keeps the pixel's clearances to its rail.
EDGE = 0.65
MARGIN = 0.40
RAIL = 1.0
TAP = 0.78
TAP_INSET = 1.25
CLEAR = {"vss": 0.40, "vdd": 0.50}
TRACK = 0.50
CHANNEL_PAD = 0.60
STRAP = 0.35

# Mirror units
UNIT_MOS_W = 0.5
UNIT_MOS_L = 3.0
FINGER = UNIT_MOS_L + 0.38

# Mirror rows
# Each row is one diffusion of 18 fingers whose sources all go to vdd. A drain
# stripe serves the two fingers beside it, so the groups are placed in pairs,
# and the odd fingers (bit 0 and five of the base) close the rows at their
# drain-stripe ends. Row C is row A turned about the centre of the array, and
# row B is symmetric in itself except for its centre pair and its ends.
# Rows: single at the left end, eight pairs, single at the right end.
ROWS = {
    "a": ("base", ["bit4", "base", "ref", "bit3", "bit2", "ref", "base", "bit4"], "base"),
    "b": ("base", ["bit4", "bit3", "bit4", "ref", "bit1", "bit4", "bit3", "bit4"], "bit0"),
    "c": ("base", ["bit4", "base", "ref", "bit2", "bit3", "ref", "base", "bit4"], "base"),
}
GROUPS = {"ref": 10, "base": 13, "bit0": 1, "bit1": 2, "bit2": 4, "bit3": 8, "bit4": 16}
DRAIN_NET = {"ref": "gate", "base": "dbase"}
DRAIN_NET.update({"bit%d" % bit: "dbit%d" % bit for bit in range(5)})

# One poly bar joins a row's gates on its source side, so the drains, which
# swing when a bit switches, stay away from it. Each drain stripe runs out to
# a Metal1 bar on the drain side that carries its stub.
MIRROR_SPACE = 1.2
MIRROR_CLEAR = 1.25
GATE_BAR = (-0.49, -0.18)
DRAIN_BAR = (0.25, 0.55)

# Risers from the lower channel to the upper one, right of the rows
RISER_SPACE = 0.8
RISER_PITCH = 0.5

# Devices: instance, PCell, total width, length, fingers
DEVICES = {
    # cascodes
    "xcref": ("pmosHV", 1.5, 0.5, 1),
    "xcbase": ("pmosHV", 1.95, 0.5, 1),
    "xcbit0": ("pmosHV", 0.3, 1.0, 1),
    "xcbit1": ("pmosHV", 0.3, 0.5, 1),
    "xcbit2": ("pmosHV", 0.6, 0.5, 1),
    "xcbit3": ("pmosHV", 1.2, 0.5, 1),
    "xcbit4": ("pmosHV", 2.4, 0.5, 2),
    # pull-ups and charge-return dummies
    "xpbit0": ("pmosHV", 0.5, 0.5, 1),
    "xpbit1": ("pmosHV", 0.5, 0.5, 1),
    "xpbit2": ("pmosHV", 0.5, 0.5, 1),
    "xpbit3": ("pmosHV", 0.5, 0.5, 1),
    "xpbit4": ("pmosHV", 0.5, 0.5, 1),
    "xkbit0": ("pmosHV", 0.5, 1.1, 1),
    "xkbit1": ("pmosHV", 1.0, 1.1, 1),
    "xkbit2": ("pmosHV", 2.0, 1.1, 1),
    "xkbit3": ("pmosHV", 4.0, 1.1, 2),
    "xkbit4": ("pmosHV", 8.0, 1.1, 4),
    # bit switches
    "xsbit0": ("nmosHV", 0.5, 0.5, 1),
    "xsbit1": ("nmosHV", 0.5, 0.5, 1),
    "xsbit2": ("nmosHV", 0.5, 0.5, 1),
    "xsbit3": ("nmosHV", 0.5, 0.5, 1),
    "xsbit4": ("nmosHV", 0.5, 0.5, 1),
}

# row ends, shorted to vdd so that LVS drops them
for row in ROWS:
    for side in ("left", "right"):
        DEVICES["dmy_%s_%s" % (row, side)] = ("pmosHV", UNIT_MOS_W, UNIT_MOS_L, 1)

# Upper row, facing the top mirror row across the upper channel: the PMOS
# block under a vdd rail, then the NMOS block under a vss rail
UPPER_P = (["xcref", "xcbase"] + ["xcbit%d" % bit for bit in range(5)]
           + [name + str(bit) for bit in range(5) for name in ("xpbit", "xkbit")])
UPPER_N = ["xsbit%d" % bit for bit in range(5)]
UPPER_SLOT = 1.0
BLOCK_SPACE = 3.0
UPPER_SPACE = 0.8

# Nets
# Pins are instance.terminal (d, g, s); the mirror rows add their drains and
# gate contacts. Each net has one Metal3 track in each channel that it uses,
# the lower channel (L) between rows A and B, and the upper channel (U)
# between row C and the upper row, listed from the bottom up. The gate and
# iref tracks lie at the ends of the channels, next to their own devices and
# beside quiet tracks, because every charge coupled into them settles through
# the 1 uA reference over about 100 ns. The upper row's gate pins have a
# track of their own (T) above iref.
NETS = {
    "vdd": " ".join("dmy_%s_%s.%s" % (row, side, terminal) for row in ROWS
                    for side in ("left", "right") for terminal in "dgs")
           + " " + " ".join("xpbit%d.s" % bit for bit in range(5)),
    "gate": "xcref.s " + " ".join("xkbit%d.g" % bit for bit in range(5)),
    "iref": "xcref.d xcref.g xcbase.g " + " ".join("xcbit%d.g" % bit for bit in range(5)),
    "dbase": "xcbase.s",
    "iout": "xcbase.d " + " ".join("xsbit%d.s" % bit for bit in range(5)),
}
for bit in range(5):
    NETS["dbit%d" % bit] = "xcbit%d.s" % bit
    NETS["obit%d" % bit] = "xcbit%d.d xsbit%d.d xpbit%d.d" % (bit, bit, bit)
    NETS["b%d" % bit] = "xsbit%d.g xpbit%d.g xkbit%d.d xkbit%d.s" % (bit, bit, bit, bit)

# Shields
# A vdd or vss entry is a shield track. On a supply step the mirror nets move
# with vdd while iout and the obit of a bit that is on stay where the pixel
# holds them, so the mirror tracks lie between vdd shields over the n-well and
# the output tracks between vss shields over the substrate. Unshielded, the
# extracted DAC gave 16% more current over the 20 ns after a 100 mV step at
# code 10, against 8% for the schematic. The vdd shields also load each dbit
# that turns off, which slows the code step from 15 to 16.
MIRROR_NETS = ["gate", "dbase"] + ["dbit%d" % bit for bit in range(5)]
MIRROR_TRACKS = ["gate", "dbase"] + [net for bit in range(5) for net in ("vdd", "dbit%d" % bit)]
OUTPUT_TRACKS = ([net for bit in range(5) for net in ("vss", "obit%d" % bit)] + ["vss", "iout", "vss"]
                 + ["b%d" % bit for bit in range(5)] + ["vdd", "iref"])
TRACKS = {
    "L": MIRROR_TRACKS,
    "U": MIRROR_TRACKS + ["vdd"] + OUTPUT_TRACKS,
    "T": ["gate"],
}
RAILS = ("vdd", "vss")

PORTS = ["iref", "b0", "b1", "b2", "b3", "b4", "iout", "vdd", "vss"]


def snap(value):
    return round(value / GRID) * GRID


def check_rows():
    # count each group's fingers in the rows against the schematic
    count = {group: 0 for group in GROUPS}
    for left, pairs, right in ROWS.values():
        count[left] += 1
        count[right] += 1
        for group in pairs:
            count[group] += 2
    wrong = ["%s %d of %d" % (group, count[group], units) for group, units in GROUPS.items()
             if count[group] != units]
    if wrong:
        sys.exit("mirror rows hold the wrong fingers: " + ", ".join(wrong))
    lengths = {len(pairs) for _, pairs, _ in ROWS.values()}
    if len(lengths) != 1:
        sys.exit("mirror rows differ in length")


class Drawing:

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("holdoff_dac")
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

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit("PCell %s is missing; KLAYOUT_PATH must name the kit's klayout folder" % name)
        return cell

    def place(self, cell, trans):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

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
        self.width = snap(self.w / self.ng)
        self.left = x
        self.right = x + Device.extent(name)

        # place the PCell with its active from the rail side
        params = {"w": "%gu" % self.w, "l": "%gu" % self.l, "ng": "%d" % self.ng}
        self.trans = pya.DCplxTrans(1, 0, flipped, x, base)
        cell = drawing.pcell(self.kind, params)
        drawing.place(cell, self.trans)

        # read stripes and gates from the PCell
        stripes = sorted({round(shape.center().x, 3) for shape in drawing.cell_boxes(cell, "m1")})
        self.stripes = [("s" if i % 2 == 0 else "d", x) for i, x in enumerate(stripes)]
        self.gates = [gate.center().x for gate in sorted(drawing.cell_boxes(cell, "poly"),
                                                          key=lambda shape: shape.left)]

        # put pins at the gap end of the stripes and on the gate contact
        local = {}
        for terminal, stripe_x in self.stripes:
            local.setdefault(terminal, []).append((stripe_x, self.width - 0.145))
        self.head_x = self.gates[(self.ng - 1) // 2]
        local["g"] = [(self.head_x, self.width + 0.34)]
        self.pins = {terminal: [self.point(px, py) for px, py in points]
                     for terminal, points in local.items()}

    @staticmethod
    def extent(name):
        kind, w, l, ng = DEVICES[name]
        return 0.3 + ng * (l + 0.38)

    @staticmethod
    def height(name):
        kind, w, l, ng = DEVICES[name]
        return w / ng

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
            if net in RAILS:
                # run into the rail
                self.local_box(drawing, "m1", x - 0.08, -self.clear - 0.1, x + 0.08, 0, net)
            else:
                # pad the via, long enough for the Metal1 area of a narrow device
                self.local_box(drawing, "m1", x - 0.105, self.width - 0.43, x + 0.105, self.width, net)


class MirrorRow:

    def __init__(self, drawing, name, x, base, flipped):
        left, pairs, right = ROWS[name]
        self.groups = [left] + pairs + [right]
        self.ng = 2 * len(pairs) + 2
        self.left = x
        self.trans = pya.DCplxTrans(1, 0, flipped, x, base)
        params = {"w": "%gu" % (self.ng * UNIT_MOS_W), "l": "%gu" % UNIT_MOS_L, "ng": "%d" % self.ng}
        cell = drawing.pcell("pmosHV", params)
        drawing.place(cell, self.trans)
        self.stripes = sorted({round(shape.center().x, 3) for shape in drawing.cell_boxes(cell, "m1")})
        self.gates = sorted(gate.center().x for gate in drawing.cell_boxes(cell, "poly"))

    @staticmethod
    def extent():
        _, pairs, _ = next(iter(ROWS.values()))
        return 0.3 + (2 * len(pairs) + 2) * FINGER

    def point(self, x, y):
        point = self.trans * pya.DPoint(x, y)
        return (point.x, point.y)

    def local_box(self, drawing, layer, x1, y1, x2, y2, net=None):
        a = self.point(x1, y1)
        b = self.point(x2, y2)
        return drawing.box(layer, a[0], a[1], b[0], b[1], net)

    def drains(self):
        # drain stripes from the left, with the net of each
        return [(self.stripes[2 * k], DRAIN_NET[group]) for k, group in enumerate(self.groups)]

    def draw_sources(self, drawing):
        for x in self.stripes[1::2]:
            self.local_box(drawing, "m1", x - 0.08, -MIRROR_CLEAR - 0.1, x + 0.08, 0, "vdd")

    def draw_drain(self, drawing, x, stub_x, net):
        # run the stripe out to its bar, which reaches the stub and keeps the Metal1 area
        width = UNIT_MOS_W
        local = stub_x - self.left
        self.local_box(drawing, "m1", x - 0.08, 0, x + 0.08, width + DRAIN_BAR[0], net)
        low, high = min(x - 0.08, local - 0.15), max(x + 0.08, local + 0.15)
        if high - low < 0.6:
            if x < MirrorRow.extent() / 2:
                high = low + 0.6
            else:
                low = high - 0.6
        self.local_box(drawing, "m1", low, width + DRAIN_BAR[0], high, width + DRAIN_BAR[1], net)
        return self.point(local, width + (DRAIN_BAR[0] + DRAIN_BAR[1]) / 2)

    def draw_gate_bar(self, drawing, contact_x):
        # join every gate with one poly bar, contacted in the gap left of the row
        local = contact_x - self.left
        right = max(self.gates) + UNIT_MOS_L / 2
        y = (GATE_BAR[0] + GATE_BAR[1]) / 2
        self.local_box(drawing, "poly", local - 0.155, GATE_BAR[0], right, GATE_BAR[1])
        self.local_box(drawing, "cont", local - 0.08, y - 0.08, local + 0.08, y + 0.08)
        self.local_box(drawing, "m1", local - 0.155, y - 0.155, local + 0.155, y + 0.155, "gate")
        return self.point(local, y)


class Dac:

    def __init__(self):
        self.drawing = Drawing()
        self.devices = {}
        self.rows = {}
        self.rails = []
        self.channels = {}
        self.shields = []
        self.pins = {}
        self.nets = self.terminal_nets()

    @staticmethod
    def terminal_nets():
        nets = {}
        for net, pins in NETS.items():
            for pin in pins.split():
                name, terminal = pin.split(".")
                nets[(name, terminal)] = net
        return nets

    def add_pin(self, net, channel, terminal, x, y):
        self.pins.setdefault(net, []).append((channel, terminal, x, y))

    def rail(self, net, bottom, left, right):
        drawing = self.drawing
        centre = bottom + RAIL / 2
        drawing.box("m1", left, bottom, right, bottom + RAIL, net)

        # end the tap inside the n-buried layer that the deck generates
        # under the well
        params = {"w": "%gu" % (right - left - 2 * TAP_INSET), "l": "%gu" % TAP}
        tap = drawing.pcell("ptap1" if net == "vss" else "ntap1", params)
        drawing.place(tap, pya.DTrans(left + TAP_INSET, snap(centre - TAP / 2)))
        self.rails.append((net, centre, left, right))
        return bottom + RAIL

    def channel(self, name, bottom):
        count = len(TRACKS[name])
        first = bottom + CHANNEL_PAD
        self.channels[name] = {}
        for i, net in enumerate(TRACKS[name]):
            if net in RAILS:
                self.shields.append((net, first + i * TRACK))
            else:
                self.channels[name][net] = first + i * TRACK
        return first + (count - 1) * TRACK + CHANNEL_PAD

    def mirror_row(self, name, base, flipped):
        # one dummy finger at each end, then the row itself
        x = EDGE
        self.devices["dmy_%s_left" % name] = Device(self.drawing, "dmy_%s_left" % name, x, base,
                                                     flipped, MIRROR_CLEAR)
        x += Device.extent("dmy_%s_left" % name) + MIRROR_SPACE
        self.rows[name] = MirrorRow(self.drawing, name, x, base, flipped)
        x += MirrorRow.extent() + MIRROR_SPACE
        self.devices["dmy_%s_right" % name] = Device(self.drawing, "dmy_%s_right" % name, x, base,
                                                      flipped, MIRROR_CLEAR)
        return x + Device.extent("dmy_%s_right" % name)

    def floorplan(self):
        check_rows()
        dummy = Device.extent("dmy_a_left")
        mirror_end = EDGE + 2 * (dummy + MIRROR_SPACE) + MirrorRow.extent()
        self.riser_x = [snap(mirror_end + RISER_SPACE + i * RISER_PITCH) for i in range(len(MIRROR_NETS) - 1)]
        self.width = snap(self.riser_x[-1] + RISER_SPACE + 0.1)
        self.contact_x = EDGE + dummy + MIRROR_SPACE / 2
        width = self.width

        # rows A and B facing each other across the lower channel
        top = self.rail("vdd", MARGIN + 0.15, 0, width)
        base = top + MIRROR_CLEAR
        self.mirror_row("a", base, False)
        top = self.channel("L", base + UNIT_MOS_W + DRAIN_BAR[1])
        base = top + DRAIN_BAR[1] + UNIT_MOS_W
        self.mirror_row("b", base, True)

        # row C on the middle rail, facing the upper channel
        top = self.rail("vdd", base + MIRROR_CLEAR, 0, width)
        base = top + MIRROR_CLEAR
        self.mirror_row("c", base, False)
        top = self.channel("U", base + UNIT_MOS_W + DRAIN_BAR[1])
        top = self.channel("T", top + TRACK - 2 * CHANNEL_PAD)

        # upper row, facing down, under its split rail, right of the gate riser
        tallest = max(Device.height(name) for name in UPPER_P + UPPER_N)
        base = top + 0.5 + tallest
        x = self.contact_x + UPPER_SPACE
        for name in UPPER_P:
            self.devices[name] = Device(self.drawing, name, x, base, True, CLEAR["vdd"])
            x += Device.extent(name) + UPPER_SLOT
        p_end = x - UPPER_SLOT
        x = p_end + BLOCK_SPACE
        for name in UPPER_N:
            self.devices[name] = Device(self.drawing, name, x, base, True, CLEAR["vss"])
            x += Device.extent(name) + UPPER_SLOT
        rail_bottom = base + CLEAR["vdd"]
        split = p_end + 1.0
        self.rail("vdd", rail_bottom, 0, split)
        top = self.rail("vss", rail_bottom, split + 1.0, width)

        # end the mirror rows' n-well between the mirror and output tracks
        mirror_top = self.channels["U"][MIRROR_NETS[-1]] + 1.5 * TRACK
        self.drawing.box("nwell", 0, 0, width, mirror_top)
        self.drawing.box("nwell", 0, base - tallest - WELL_OVER - 0.1, split, top + 0.6)
        self.height = snap(top + 0.7)

        drawing = self.drawing
        drawing.box("tgo", 0, 0, width, self.height)
        drawing.box("boundary", 0, 0, width, self.height)
        print("mirror rows: 3 of %d fingers, %.2f um long; upper row %.2f um"
              % (self.rows["a"].ng, MirrorRow.extent(), x - UPPER_SLOT - self.contact_x - UPPER_SPACE))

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

    @staticmethod
    def clear_spot(low, high, obstacles, centre):
        # the point of [low, high] farthest from the obstacles, nearest the centre on a tie
        best = None
        steps = max(int((high - low) / 0.05), 0)
        for i in range(steps + 1):
            x = snap(low + i * 0.05)
            room = min([abs(x - other) for other in obstacles] + [1.0])
            key = (-round(room, 3), abs(x - centre))
            if best is None or key < best[0]:
                best = (key, x)
        return best[1]

    def draw_devices(self):
        drawing = self.drawing
        nets = self.nets

        # upper row and the row ends, as the pixel draws them
        for name, device in self.devices.items():
            device.draw_stripes(drawing, nets)
            device.draw_head(drawing, nets.get((name, "g")))
            for terminal, points in device.pins.items():
                net = nets.get((name, terminal))
                for x, y in points:
                    self.add_pin(net, "T" if net == "gate" else "U", terminal, x, y)

        # mirror sources to their rails, gates to the bar contacts in the left gap
        for name, row in self.rows.items():
            row.draw_sources(drawing)
            x, y = row.draw_gate_bar(drawing, self.contact_x)
            self.add_pin("gate", "U" if name == "c" else "L", "g", x, y)

        # row A's stubs go straight up, row B's step aside by half a finger so
        # that they pass row A's, and row C's find the room between the upper
        # row's stubs that come down as far as the mirror tracks
        upper = [x for name in UPPER_P + UPPER_N for terminal, points in self.devices[name].pins.items()
                 if nets.get((name, terminal)) in MIRROR_NETS[1:] for x, _ in points]
        for name, row in self.rows.items():
            drains = row.drains()
            for k, (x, net) in enumerate(drains):
                inward = 1 if k < len(drains) / 2 else -1
                if name == "a":
                    stub = x
                elif name == "b":
                    stub = x + inward * FINGER / 2
                else:
                    low = max(x - FINGER / 2, 0.15)
                    high = min(x + FINGER / 2, MirrorRow.extent() - 0.15)
                    stub = self.clear_spot(row.left + low, row.left + high,
                                           upper + [self.contact_x], row.left + x) - row.left
                px, py = row.draw_drain(drawing, x, row.left + stub, net)
                self.add_pin(net, "U" if name == "c" else "L", "d", px, py)

    def nearest_rail(self, net, x, y):
        return min((abs(centre - y), centre) for rail, centre, left, right in self.rails
                   if rail == net and left <= x <= right)[1]

    def route(self):
        drawing = self.drawing
        self.label_at = {}
        risers = dict(zip(MIRROR_NETS[1:], self.riser_x))
        risers["gate"] = self.contact_x
        for net, pins in self.pins.items():

            # take gates tied to a supply straight to its rail
            if net in RAILS:
                for channel, terminal, x, y in pins:
                    if terminal == "g":
                        rail = self.nearest_rail(net, x, y)
                        self.via(1, x, y)
                        self.via(1, x, rail)
                        self.wire("m2", x, y, x, rail, net)
                continue

            # draw stubs and a trunk in each channel that the net uses
            used = sorted({channel for channel, _, _, _ in pins})
            for channel in used:
                y = self.channels[channel][net]
                group = sorted((x, py) for name, _, x, py in pins if name == channel)
                for cluster in self.clusters(group):
                    self.stubs(cluster, y, net)
                xs = [x for x, _ in group]
                if len(used) > 1:
                    xs.append(risers[net])
                self.wire("m3", min(xs), y, max(xs), y, net)
                self.label_at[net] = ("m3", (min(xs) + max(xs)) / 2, y)

            # join the channels on a Metal2 riser
            if len(used) > 1:
                x = risers[net]
                ys = [self.channels[channel][net] for channel in used]
                for y in ys:
                    self.via(2, x, y)
                self.wire("m2", x, min(ys), x, max(ys), net)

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
        # join the rails and shields of each supply on Metal4, vdd at the left end and vss at the right
        for net, x in (("vdd", STRAP), ("vss", self.width - STRAP)):
            centres = [centre for rail, centre, left, right in self.rails if rail == net and left <= x <= right]
            for centre in centres:
                for level in (1, 2, 3):
                    self.via(level, x, centre)
                self.wire("m2", x, centre, x, centre, net)
                self.wire("m3", x, centre, x, centre, net, along_x=False)
            shields = [y for shield, y in self.shields if shield == net]
            for y in shields:
                self.wire("m3", STRAP, y, self.width - STRAP, y, net)
                self.via(3, x, y)
            self.wire("m4", x, min(centres + shields), x, max(centres + shields), net)

    def label(self):
        for net in PORTS:
            if net in RAILS:
                rail = [(centre, left, right) for name, centre, left, right in self.rails if name == net][0]
                self.drawing.label("m1", (rail[1] + rail[2]) / 2, rail[0], net)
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
        os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
        self.drawing.layout.write(OUT)


def main():
    dac = Dac()
    print("placing devices")
    dac.floorplan()
    dac.draw_devices()
    print("drawing nets")
    dac.route()
    dac.straps()
    dac.label()
    faults = dac.crowded()
    for fault in faults:
        print("too close: " + fault)
    if faults:
        sys.exit("%d wires too close to another net, nothing written" % len(faults))
    dac.write()
    print("wrote %s, %.2f um by %.2f um, %.1f um2"
          % (OUT, dac.width, dac.height, dac.width * dac.height))


main()
