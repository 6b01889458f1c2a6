# Layout primitives

import math
import os
import sys

import pya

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
SPACE = {"m1": M1_SPACE, "m2": WIRE_SPACE, "m3": WIRE_SPACE, "m4": WIRE_SPACE}


def snap(value):
    return round(value / GRID) * GRID


def snap_up(value, step=0.05):
    return math.ceil(value / step - 1e-6) * step


class Drawing:

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*spec) for layer, spec in LAYERS.items()}
        self.text_index = {layer: self.layout.layer(*spec) for layer, spec in TEXT.items()}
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
        # layer is a name from the table or a (layer, datatype) pair
        index = self.layout.find_layer(*(LAYERS[layer] if isinstance(layer, str) else layer))
        if index is None:
            return []
        return [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]

    def via(self, level, x, y):
        half = VIA / 2
        self.box("via%d" % level, x - half, y - half, x + half, y + half)

    def wire(self, layer, x1, y1, x2, y2, net, along_x=None, grow=0):
        # a straight wire that covers its via ends and has the minimum area,
        # grown to that area on both ends or only downwards (-1) or upwards (1);
        # Metal3 runs along x, the other layers along y
        half = WIRE / 2
        end = VIA / 2 + VIA_END
        least = MIN_WIRE_AREA / WIRE + 0.02
        if along_x is None:
            along_x = x1 != x2 or (y1 == y2 and layer == "m3")
        a, b = sorted((x1, x2)) if along_x else sorted((y1, y2))
        a, b = a - end, b + end
        if b - a < least:
            a, b = {-1: (b - least, b), 0: ((a + b - least) / 2, (a + b + least) / 2), 1: (a, a + least)}[grow]
        if along_x:
            return self.box(layer, a, y1 - half, b, y1 + half, net)
        return self.box(layer, x1 - half, a, x1 + half, b, net)

    def crowded(self):
        # find wires of different nets closer than their spacing
        faults = []
        by_layer = {}
        for layer, shape, net in self.wires:
            if net is not None:
                by_layer.setdefault(layer, []).append((shape, net))
        for layer, shapes in by_layer.items():
            shapes.sort(key=lambda item: item[0].left)
            for i, (a, net_a) in enumerate(shapes):
                for b, net_b in shapes[i + 1:]:
                    if b.left - a.right >= SPACE[layer]:
                        break
                    if net_a == net_b:
                        continue
                    dx = max(0, b.left - a.right, a.left - b.right)
                    dy = max(0, b.bottom - a.top, a.bottom - b.top)
                    if math.hypot(dx, dy) < SPACE[layer] - 1e-6:
                        faults.append("%s: %s %s and %s %s" % (layer, net_a, a, net_b, b))
        return faults

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


class Device:
    # A MOS from the kit's PCell, given as (PCell, total width, length,
    # fingers), placed with its active from the rail side. Pins sit at the
    # gap end of the stripes and on the gate contact above the fingers.

    def __init__(self, drawing, name, spec, x, base, flipped=False, clear=0.0, swapped=False, head_x=None):
        self.name = name
        self.clear = clear
        self.kind, self.w, self.l, self.ng = spec
        self.width = snap(self.w / self.ng)
        self.left = x
        self.right = x + Device.extent(spec)

        # place the PCell
        params = {"w": "%gu" % self.w, "l": "%gu" % self.l, "ng": "%d" % self.ng}
        self.trans = pya.DCplxTrans(1, 0, flipped, x, base)
        cell = drawing.pcell(self.kind, params)
        drawing.place(cell, self.trans)

        # read stripes and gates from the PCell, which draws a thin PMOS's stripes twice
        first, second = ("d", "s") if swapped else ("s", "d")
        stripes = sorted({round(shape.center().x, 3) for shape in drawing.cell_boxes(cell, "m1")})
        self.stripes = [(first if i % 2 == 0 else second, stripe_x) for i, stripe_x in enumerate(stripes)]
        self.gates = [gate.center().x for gate in sorted(drawing.cell_boxes(cell, "poly"),
                                                          key=lambda shape: shape.left)]

        # put the pins
        local = {}
        for terminal, stripe_x in self.stripes:
            local.setdefault(terminal, []).append((stripe_x, self.width - 0.145))
        self.head_x = self.gates[(self.ng - 1) // 2] if head_x is None else head_x
        local["g"] = [(self.head_x, self.width + 0.34)]
        self.pins = {terminal: [self.point(px, py) for px, py in points]
                     for terminal, points in local.items()}

    @staticmethod
    def extent(spec):
        kind, w, l, ng = spec
        return 0.3 + ng * (l + 0.38)

    @staticmethod
    def height(spec):
        kind, w, l, ng = spec
        return w / ng

    @staticmethod
    def oxide(spec):
        return "thick" if spec[0].endswith("HV") else "thin"

    def point(self, x, y):
        point = self.trans * pya.DPoint(x, y)
        return (point.x, point.y)

    def local_box(self, drawing, layer, x1, y1, x2, y2, net=None):
        a = self.point(x1, y1)
        b = self.point(x2, y2)
        return drawing.box(layer, a[0], a[1], b[0], b[1], net)

    def draw_head(self, drawing, net):
        width = self.width
        left = min(min(self.gates) - self.l / 2, self.head_x - 0.155)
        right = max(max(self.gates) + self.l / 2, self.head_x + 0.155)
        if self.l > 0.45:
            # join long fingers near their inner ends only, because the bar's poly loads the gate
            left = min(min(self.gates) + self.l / 2, self.head_x) - 0.225
            right = max(max(self.gates) - self.l / 2, self.head_x) + 0.225

        # join the fingers clear of the active, and of the source contacts under a moved head
        on_gate = any(abs(self.head_x - gate) < self.l / 2 for gate in self.gates)
        bottom = width + 0.18 if self.ng > 1 or not on_gate else width
        self.local_box(drawing, "poly", left, bottom, right, width + 0.49)

        # draw the contact and its pad
        x, y = self.head_x, width + 0.34
        self.local_box(drawing, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.local_box(drawing, "m1", x - 0.155, y - 0.155, x + 0.155, y + 0.155, net)

    def draw_stripes(self, drawing, nets, rails):
        for terminal, x in self.stripes:
            net = nets.get((self.name, terminal))
            self.local_box(drawing, "m1", x - 0.08, 0, x + 0.08, self.width, net)
            if net in rails:
                # run into the rail
                self.local_box(drawing, "m1", x - 0.08, -self.clear - 0.1, x + 0.08, 0, net)
            else:
                # pad the via, long enough for the Metal1 area of a narrow device
                self.local_box(drawing, "m1", x - 0.105, self.width - 0.43, x + 0.105, self.width, net)


class Resistor:
    # An rppd from the kit's PCell, given as (PCell, width, length, bends),
    # turned a quarter so that its body runs along x. Terminal 1 (the PCell's
    # lower head) lies on the left, or on the right when turned. The resistor
    # is placed with its left edge at x and its lower head at base.

    def __init__(self, drawing, name, spec, x, base, turned=False):
        self.name = name
        self.kind, self.w, self.l, self.bends = spec

        # place the PCell
        params = {"w": "%gu" % self.w, "l": "%gu" % self.l, "b": "%d" % self.bends}
        angle = 90 if turned else 270
        turn = pya.DCplxTrans(1, angle, False, 0, 0)
        cell = drawing.pcell(self.kind, params)
        heads = sorted(drawing.cell_boxes(cell, "m1"), key=lambda shape: (shape.bottom, shape.left))
        left = (turn * cell.dbbox()).left
        low = min((turn * head).bottom for head in heads)
        self.trans = pya.DCplxTrans(1, angle, False, x - left, base - low)
        drawing.place(cell, self.trans)

        # put the pins on the heads
        self.bbox = self.trans * cell.dbbox()
        self.heads = {"1": self.trans * heads[0], "2": self.trans * heads[-1]}
        self.pins = {terminal: [(head.center().x, head.center().y)]
                     for terminal, head in self.heads.items()}

    @staticmethod
    def extent(spec):
        kind, w, l, bends = spec
        return l + 1.22

    @staticmethod
    def height(spec):
        # across a straight body
        kind, w, l, bends = spec
        return w
