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
# x runs along the rows, y up from the resistor array. Every device row
# keeps the pixel's clearances to its rail.
EDGE = 0.65
MARGIN = 0.40
RAIL = 1.0
TAP = 0.78
TAP_INSET = 1.25
CLEAR = {"vss": 0.40, "vdd": 0.50}
SLOT_SPACE = 0.30
TRACK = 0.50
CHANNEL_PAD = 0.60
STRAP = 0.35

# Resistor array
# A unit of 390 um is five stripes in series, joined by Metal1 at alternate
# ends, so that its vdd end lies at the bottom and its source end at the top.
# The stripes are close enough for their salicide blocks to merge.
UNIT_W = 0.5
UNIT_L = 390.0
SEGMENTS = 5
STRIPE_PITCH = 0.76
ARRAY_DUMMIES = 2
ARRAY_SPACE = 1.0
HEAD = 0.28

# Mirror groups and their units
GROUPS = [("ref", 10), ("base", 13), ("bit0", 1), ("bit1", 2), ("bit2", 4), ("bit3", 8), ("bit4", 16)]
UNIT_MOS_W = 0.5
UNIT_MOS_L = 3.0

# Mirror row
# One poly bar joins every group's gate on the source side of the row, so the
# drains, which swing when a bit switches, stay away from it. Sources and
# drains are each joined on Metal1, so a group needs one stub on each side.
MIRROR_SPACE = 1.2
MIRROR_CLEAR = 1.25
GATE_BAR = (-0.49, -0.18)
SOURCE_BAR = (-0.95, -0.65)
DRAIN_BAR = (0.25, 0.55)

# Devices: instance, PCell, total width, length, fingers
DEVICES = {
    # row ends, shorted to vdd so that LVS drops them
    "dmy_left": ("pmosHV", 1.0, UNIT_MOS_L, 2),
    "dmy_right": ("pmosHV", 1.0, UNIT_MOS_L, 2),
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
for group, units in GROUPS:
    DEVICES["xm" + group] = ("pmosHV", units * UNIT_MOS_W, UNIT_MOS_L, units)

MIRROR_ROW = ["dmy_left"] + ["xm" + group for group, _ in GROUPS] + ["dmy_right"]

# Upper row, facing the mirror across the drain channel: the PMOS block
# under a vdd rail, then the NMOS block under a vss rail
UPPER_P = (["xcref", "xcbase"] + ["xcbit%d" % bit for bit in range(5)]
           + [name + str(bit) for bit in range(5) for name in ("xpbit", "xkbit")])
UPPER_N = ["xsbit%d" % bit for bit in range(5)]
BLOCK_SPACE = 3.0

# Nets
# Pins are instance.terminal (d, g, s; 2 is a resistor group's source end).
# Each net has one Metal3 track in the source channel (S) or in the drain
# channel (D); the tracks are listed from the bottom up. The gate and iref
# tracks lie at the ends of the drain channel, next to their own devices and
# beside quiet tracks, because every charge coupled into them settles through
# the 1 uA reference over about 100 ns.
NETS = {
    "vdd": "dmy_left.d dmy_left.g dmy_left.s dmy_right.d dmy_right.g dmy_right.s "
           + " ".join("xpbit%d.s" % bit for bit in range(5)),
    "gate": "xmref.d xmref.g xcref.s " + " ".join("xkbit%d.g" % bit for bit in range(5)),
    "iref": "xcref.d xcref.g xcbase.g " + " ".join("xcbit%d.g" % bit for bit in range(5)),
    "dbase": "xmbase.d xcbase.s",
    "iout": "xcbase.d " + " ".join("xsbit%d.s" % bit for bit in range(5)),
}
for bit in range(5):
    NETS["dbit%d" % bit] = "xmbit%d.d xcbit%d.s" % (bit, bit)
    NETS["obit%d" % bit] = "xcbit%d.d xsbit%d.d xpbit%d.d" % (bit, bit, bit)
    NETS["b%d" % bit] = "xsbit%d.g xpbit%d.g xkbit%d.d xkbit%d.s" % (bit, bit, bit, bit)
for group, _ in GROUPS:
    NETS["s" + group] = "xr%s.2 xm%s.s" % (group, group)

TRACKS = {
    "S": ["sref", "sbase"] + ["sbit%d" % bit for bit in range(5)],
    "D": ["gate", "dbase"] + ["dbit%d" % bit for bit in range(5)] + ["obit%d" % bit for bit in range(5)]
         + ["b%d" % bit for bit in range(5)] + ["iout", "iref"],
}
RAILS = ("vdd", "vss")

PORTS = ["iref", "b0", "b1", "b2", "b3", "b4", "iout", "vdd", "vss"]


def snap(value):
    return round(value / GRID) * GRID


def interleave():
    # spread each group's units evenly over the array, mirrored about its centre
    pairs = {group: units // 2 for group, units in GROUPS}
    middle = [group for group, units in GROUPS if units % 2]
    slots = sum(pairs.values())
    order, placed = [], {group: 0 for group in pairs}
    for slot in range(slots):
        group = max(pairs, key=lambda name: (pairs[name] * (slot + 1) / slots - placed[name], pairs[name]))
        placed[group] += 1
        order.append(group)
    return order + middle + order[::-1]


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
        stripes = sorted(drawing.cell_boxes(cell, "m1"), key=lambda shape: shape.left)
        self.stripes = [("s" if i % 2 == 0 else "d", stripe.center().x) for i, stripe in enumerate(stripes)]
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

    def draw_bars(self, drawing, nets, source_x, drain_x):
        # run sources down and drains up to their bars
        width = self.width
        ends = {}
        for terminal, x in self.stripes:
            net = nets[(self.name, terminal)]
            if terminal == "s":
                self.local_box(drawing, "m1", x - 0.08, SOURCE_BAR[1], x + 0.08, width, net)
            else:
                self.local_box(drawing, "m1", x - 0.08, 0, x + 0.08, width + DRAIN_BAR[0], net)
            ends.setdefault(terminal, []).append(x)

        # join each side on Metal1, out to the stub that was chosen for it
        pins = {}
        for terminal, (low, high), stub in (("s", SOURCE_BAR, source_x), ("d", DRAIN_BAR, drain_x)):
            local_x = self.trans.inverted() * pya.DPoint(stub, 0)
            left = min(min(ends[terminal]) - 0.08, local_x.x - 0.15)
            right = max(max(ends[terminal]) + 0.08, local_x.x + 0.15)
            if right - left < 0.6:
                left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
            y1, y2 = (low, high) if terminal == "s" else (width + low, width + high)
            self.local_box(drawing, "m1", left, y1, right, y2, nets[(self.name, terminal)])
            pins[terminal] = [self.point(local_x.x, (y1 + y2) / 2)]
        self.pins.update(pins)


class ResistorArray:

    def __init__(self, drawing, x, base):
        self.drawing = drawing
        self.x = x
        self.base = base
        self.length = UNIT_L / SEGMENTS
        self.cell = drawing.pcell("rppd", {"w": "%gu" % UNIT_W, "l": "%gu" % self.length, "b": "0"})
        self.order = interleave()
        self.count = len(self.order) * SEGMENTS + 2 * ARRAY_DUMMIES
        self.pins = {}
        for k in range(self.count):
            drawing.place(self.cell, pya.DTrans(self.stripe_x(k), base))

    @staticmethod
    def width():
        units = sum(units for _, units in GROUPS)
        return (units * SEGMENTS + 2 * ARRAY_DUMMIES - 1) * STRIPE_PITCH + UNIT_W

    def stripe_x(self, k):
        return snap(self.x + k * STRIPE_PITCH)

    def head(self, k, end):
        x = self.stripe_x(k) + UNIT_W / 2
        y = self.base - HEAD if end == "bottom" else self.base + self.length + HEAD
        return x, y

    def head_box(self, k, end, net):
        x, y = self.head(k, end)
        return self.drawing.box("m1", x - 0.23, y - 0.15, x + 0.23, y + 0.15, net)

    def join(self, a, b, end, net):
        xa, y = self.head(a, end)
        xb, _ = self.head(b, end)
        self.drawing.box("m1", xa - 0.23, y - 0.15, xb + 0.23, y + 0.15, net)

    def connect(self, via):
        drawing = self.drawing

        # tie the dummies' heads together and to the vdd bus
        last = self.count - 1
        for first, second in ((0, 1), (last - 1, last)):
            self.join(first, second, "bottom", "vdd")
            self.join(first, second, "top", "vdd")
            outer = first if first == 0 else second
            x, low = self.head(outer, "bottom")
            _, high = self.head(outer, "top")
            drawing.box("m1", x - 0.08, low, x + 0.08, high, "vdd")
            for k in (first, second):
                via(1, *self.head(k, "bottom"))

        # chain each unit's stripes, vdd at the bottom and its source on top
        for unit, group in enumerate(self.order):
            first = ARRAY_DUMMIES + unit * SEGMENTS
            name = "unit%d" % unit
            self.head_box(first, "bottom", "vdd")
            via(1, *self.head(first, "bottom"))
            for step in range(SEGMENTS - 1):
                end = "top" if step % 2 == 0 else "bottom"
                self.join(first + step, first + step + 1, end, "%s.%d" % (name, step))
            last_stripe = first + SEGMENTS - 1
            self.head_box(last_stripe, "top", "s" + group)
            self.pins.setdefault("xr" + group, []).append(self.head(last_stripe, "top"))

        # run the vdd bus over the bottom heads out to the left strap
        _, y = self.head(0, "bottom")
        x_end = self.stripe_x(last) + UNIT_W
        drawing.box("m2", STRAP - 0.2, y - 0.2, x_end, y + 0.2, "vdd")
        return y


class Dac:

    def __init__(self):
        self.drawing = Drawing()
        self.devices = {}
        self.rails = []
        self.channels = {}
        self.nets = self.terminal_nets()

    @staticmethod
    def terminal_nets():
        nets = {}
        for net, pins in NETS.items():
            for pin in pins.split():
                name, terminal = pin.split(".")
                nets[(name, terminal)] = net
        return nets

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
        self.channels[name] = {net: first + i * TRACK for i, net in enumerate(TRACKS[name])}
        return first + (count - 1) * TRACK + CHANNEL_PAD

    def floorplan(self):
        # size the frame on the longer of the array and the mirror row
        mirror = sum(Device.extent(name) for name in MIRROR_ROW) + MIRROR_SPACE * (len(MIRROR_ROW) - 1)
        self.width = snap(max(mirror, ResistorArray.width()) + 2 * EDGE)
        width = self.width

        # resistor array between two vdd rails
        # The array lies in the n-well of the mirror row, so that the resistors'
        # bodies follow vdd. Over the substrate, a supply step reached the mirror
        # sources through the bodies and moved the dead time about twice as far.
        top = self.rail("vdd", MARGIN + 0.15, 0, width)
        array_x = snap((width - ResistorArray.width()) / 2)
        self.array = ResistorArray(self.drawing, array_x, snap(top + ARRAY_SPACE + 0.61))
        top = self.array.base + self.array.length + 0.61 + ARRAY_SPACE
        top = self.rail("vdd", top, 0, width)
        top = self.channel("S", top)

        # mirror row on its vdd rail
        top = self.rail("vdd", top, 0, width)
        self.mirror_base = top + MIRROR_CLEAR
        x = snap((width - mirror) / 2)
        for name in MIRROR_ROW:
            self.devices[name] = Device(self.drawing, name, x, self.mirror_base, clear=MIRROR_CLEAR)
            x += Device.extent(name) + MIRROR_SPACE
        mirror_top = self.mirror_base + UNIT_MOS_W + DRAIN_BAR[1]
        self.drawing.box("nwell", 0, 0, width, self.mirror_base + UNIT_MOS_W + 1.0)
        top = self.channel("D", mirror_top)

        # upper row, facing down, under its split rail
        tallest = max(Device.height(name) for name in UPPER_P + UPPER_N)
        base = top + 0.5 + tallest
        x = EDGE
        for name in UPPER_P:
            self.devices[name] = Device(self.drawing, name, x, base, True, CLEAR["vdd"])
            x += Device.extent(name) + SLOT_SPACE
        p_end = x - SLOT_SPACE
        x = p_end + BLOCK_SPACE
        for name in UPPER_N:
            self.devices[name] = Device(self.drawing, name, x, base, True, CLEAR["vss"])
            x += Device.extent(name) + SLOT_SPACE
        rail_bottom = base + CLEAR["vdd"]
        split = p_end + 1.0
        self.rail("vdd", rail_bottom, 0, split)
        top = self.rail("vss", rail_bottom, split + 1.0, width)
        self.drawing.box("nwell", 0, base - tallest - WELL_OVER - 0.1, split, top + 0.6)
        self.height = snap(top + 0.7)

        drawing = self.drawing
        drawing.box("tgo", 0, 0, width, self.height)
        drawing.box("boundary", 0, 0, width, self.height)
        print("resistor array: %d stripes of %.1f um, %.2f um wide"
              % (self.array.count, self.array.length, ResistorArray.width()))
        print("mirror row: %.2f um of %.2f" % (mirror, width))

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
        for name in UPPER_P + UPPER_N + ["dmy_left", "dmy_right"]:
            device = self.devices[name]
            device.draw_stripes(drawing, nets)
            device.draw_head(drawing, nets.get((name, "g")))

        # mirror groups, each with one stub into each channel, the drain's
        # nearest its cascode
        ends = [x for points in self.array.pins.values() for x, _ in points]
        upper = [x for name in UPPER_P + UPPER_N for points in self.devices[name].pins.values()
                 for x, _ in points]
        for group, _ in GROUPS:
            device = self.devices["xm" + group]
            centre = (device.left + device.right) / 2
            source_x = self.clear_spot(device.left, device.right + 0.3, ends, centre)
            drains = [device.point(x, 0)[0] for terminal, x in device.stripes if terminal == "d"]
            cascode = self.devices["xc" + group]
            drain_x = self.clear_spot(min(drains), max(drains), upper, (cascode.left + cascode.right) / 2)
            device.draw_bars(drawing, nets, source_x, drain_x)

        # join every group's gate with one poly bar, contacted left of the reference
        base = self.mirror_base
        first = self.devices[MIRROR_ROW[1]]
        last = self.devices[MIRROR_ROW[-2]]
        contact_x = first.left - MIRROR_SPACE / 2
        right = last.point(max(last.gates) + UNIT_MOS_L / 2, 0)[0]
        drawing.box("poly", contact_x - 0.155, base + GATE_BAR[0], right, base + GATE_BAR[1])
        y = base + (GATE_BAR[0] + GATE_BAR[1]) / 2
        drawing.box("cont", contact_x - 0.08, y - 0.08, contact_x + 0.08, y + 0.08)
        drawing.box("m1", contact_x - 0.155, y - 0.155, contact_x + 0.155, y + 0.155, "gate")
        first.pins["g"] = [(contact_x, y)]

    def nearest_rail(self, net, x, y):
        return min((abs(centre - y), centre) for rail, centre, left, right in self.rails
                   if rail == net and left <= x <= right)[1]

    def route(self):
        drawing = self.drawing
        self.label_at = {}
        for net, text in NETS.items():
            pins = []
            for pin in text.split():
                name, terminal = pin.split(".")
                if name.startswith("xr"):
                    points = self.array.pins[name]
                else:
                    points = self.devices[name].pins[terminal]
                pins += [(terminal, x, y) for x, y in points]

            # take gates tied to a supply straight to its rail
            if net in RAILS:
                for terminal, x, y in pins:
                    if terminal == "g":
                        rail = self.nearest_rail(net, x, y)
                        self.via(1, x, y)
                        self.via(1, x, rail)
                        self.wire("m2", x, y, x, rail, net)
                continue

            # draw stubs and a trunk in the net's channel
            region = "S" if net in TRACKS["S"] else "D"
            y = self.channels[region][net]
            group = sorted((x, py) for terminal, x, py in pins)
            for cluster in self.clusters(group):
                self.stubs(cluster, y, net)
            xs = [x for x, _ in group]
            self.wire("m3", min(xs), y, max(xs), y, net)
            self.label_at[net] = ("m3", (min(xs) + max(xs)) / 2, y)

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

    def straps(self, bus_y):
        # join the rails of each supply on Metal4 at the cell ends
        for net, x in (("vdd", STRAP), ("vss", self.width - STRAP)):
            centres = [centre for rail, centre, left, right in self.rails
                       if rail == net and left <= x <= right]
            for centre in centres:
                for level in (1, 2, 3):
                    self.via(level, x, centre)
                self.wire("m2", x, centre, x, centre, net)
                self.wire("m3", x, centre, x, centre, net, along_x=False)
            if net == "vdd":
                for level in (2, 3):
                    self.via(level, x, bus_y)
                self.wire("m3", x, bus_y, x, bus_y, net, along_x=False)
                centres.append(bus_y)
            self.wire("m4", x, min(centres), x, max(centres), net)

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
    bus_y = dac.array.connect(dac.via)
    dac.draw_devices()
    print("drawing nets")
    dac.route()
    dac.straps(bus_y)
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
