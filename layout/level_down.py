# Column receiver layout

import math
import os
import sys

import pya

OUT = globals().get("out", "build/gds/level_down.gds")
CELL = "level_down"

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
WELL_OVER = {"thin": 0.31, "thick": 0.62}
WELL_SPACE = 1.8
OXIDE_SPACE = 0.27
OXIDE_OVER = {"nmos": 0.27, "pmos": 0.62}

# Frame (um)
# x runs along the rows and y up from the vss rail. The NMOS row faces the PMOS
# row across the gap, and each zone of one gate oxide holds its own part of
# both rows.
EDGE = 0.65
MARGIN = 0.40
RAIL = 1.0
RAIL_SPACE = 1.0
TAP = 0.78
TAP_INSET = 1.25
TAP_END = 0.30
TAP_OXIDE = 0.40
WELL_TOP = 0.60
CLEAR = {"vss": 0.40, "vdd": 0.50, "vddl": 0.50}
SLOT_SPACE = 0.30
TRACK = 0.50

# A well too narrow for the deck to generate an n-buried layer keeps its tap
# 0.7 um from the side that faces a well of another net. The tap's own buried
# layer then keeps 2.2 um from that well (NBL.d) and 3.2 um from the buried
# layer generated under it (NBL.c).
SMALL_WELL = 2.9
TAP_FACING = 0.70

# Devices: instance, PCell, total width, length, fingers
DEVICES = {
    # bus inverter on vddl and its keeper
    "xmpi": ("pmosHV", 2.0, 0.45, 2),
    "xmni": ("nmosHV", 2.0, 0.45, 2),
    "xmk": ("nmosHV", 0.3, 2.0, 1),
    # logic driver
    "xmpo": ("pmos", 2.0, 0.13, 2),
    "xmno": ("nmos", 1.0, 0.13, 1),
}

# Devices whose first stripe is the drain, and gate contacts over the source
# stripe, so that a thin gate's contact keeps a wire pitch from its drain
# (um from the device's left edge)
SWAPPED = {"xmk"}
HEAD_AT = {"xmpo": 0.15, "xmno": 0.15}

# Floor plan
# Zones from the left: oxide, NMOS row, PMOS row, and the rail over the PMOS row.
# Both PMOS devices sit in one vddl well across the oxide edge.
ZONES = [
    ("thick", ["xmni", "xmk"], ["xmpi"], "vddl"),
    ("thin", ["xmno"], ["xmpo"], "vddl"),
]

# Nets
# Pins are instance.terminal (d, g, s). Each signal net has one Metal3 track,
# counted in TRACK steps from the middle of the gap.
NETS = {
    "vss": dict(pins="xmni.s xmk.s xmno.s"),
    "vddl": dict(pins="xmpi.s xmpo.s"),
    "a": dict(pins="xmni.g xmpi.g xmk.d", at=0),
    "nb": dict(pins="xmni.d xmpi.d xmk.g xmpo.g xmno.g", at=1),
    "y": dict(pins="xmno.d xmpo.d", at=0),
}
RAILS = ("vss", "vddl")

PORTS = ["a", "y", "vddl", "vss"]


def snap(value):
    return round(value / GRID) * GRID


def snap_up(value, step=0.05):
    return math.ceil(value / step - 1e-6) * step


class Drawing:

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(CELL)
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

        # read stripes and gates from the PCell, which draws a thin PMOS's stripes twice
        first, second = ("d", "s") if name in SWAPPED else ("s", "d")
        stripes = sorted({round(shape.center().x, 3) for shape in drawing.cell_boxes(cell, "m1")})
        self.stripes = [(first if i % 2 == 0 else second, x) for i, x in enumerate(stripes)]
        self.gates = [gate.center().x for gate in sorted(drawing.cell_boxes(cell, "poly"),
                                                          key=lambda shape: shape.left)]

        # put pins at the gap end of the stripes and on the gate contact
        local = {}
        for terminal, stripe_x in self.stripes:
            local.setdefault(terminal, []).append((stripe_x, self.width - 0.145))
        self.head_x = HEAD_AT.get(name, self.gates[(self.ng - 1) // 2])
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

    @staticmethod
    def oxide(name):
        return "thick" if DEVICES[name][0].endswith("HV") else "thin"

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


class Shifter:

    def __init__(self):
        self.drawing = Drawing()
        self.devices = {}
        self.rails = []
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
    def row_height(names):
        return max(Device.height(name) for name in names)

    @staticmethod
    def row_length(names):
        return sum(Device.extent(name) for name in names) + SLOT_SPACE * (len(names) - 1)

    def zone_starts(self):
        # start each zone's rows clear of the oxide edge and of a well of another net
        starts, edges, wells = [], [], []
        low_x = high_x = EDGE
        well_left = 0.0
        for i, (oxide, low, high, rail) in enumerate(ZONES):
            if i > 0:
                before, before_low, before_high, before_rail = ZONES[i - 1]
                low_end = low_x + self.row_length(before_low)
                high_end = high_x + self.row_length(before_high)
                if before == "thick":
                    edge = max(low_end + OXIDE_OVER["nmos"], high_end + OXIDE_OVER["pmos"])
                else:
                    edge = max(low_end, high_end) + OXIDE_SPACE
                edge = snap_up(edge)
                edges.append(edge)
                if oxide == "thick":
                    low_x, high_x = edge + OXIDE_OVER["nmos"], edge + OXIDE_OVER["pmos"]
                else:
                    low_x = high_x = edge + OXIDE_SPACE
                if rail != before_rail:
                    well_right = snap_up(high_end + WELL_OVER[before] + 0.1)
                    wells.append((before_rail, well_left, well_right))
                    well_left = well_right + WELL_SPACE
                    high_x = max(high_x, well_left + WELL_OVER[oxide])
                low_x, high_x = snap_up(low_x), snap_up(high_x)
            starts.append((low_x, high_x))
        return starts, edges, wells, well_left

    def rail(self, net, bottom, left, right):
        centre = bottom + RAIL / 2
        self.drawing.box("m1", left, bottom, right, bottom + RAIL, net)
        self.rails.append((net, centre, left, right))
        return centre

    def tap(self, net, centre, left, right):
        params = {"w": "%gu" % snap(right - left), "l": "%gu" % TAP}
        tap = self.drawing.pcell("ptap1" if net == "vss" else "ntap1", params)
        self.drawing.place(tap, pya.DTrans(snap(left), snap(centre - TAP / 2)))

    def floorplan(self):
        starts, edges, wells, well_left = self.zone_starts()

        # stack the vss rail, the NMOS row, the gap, the PMOS row and the top rails
        low_height = max(self.row_height(low) for _, low, _, _ in ZONES)
        high_height = max(self.row_height(high) for _, _, high, _ in ZONES)
        vss_bottom = MARGIN
        low_base = vss_bottom + RAIL + CLEAR["vss"]
        self.gap_centre = low_base + low_height + GAP / 2
        high_base = low_base + low_height + GAP + high_height
        top_bottom = high_base + max(CLEAR[rail] for _, _, _, rail in ZONES)
        self.height = snap(top_bottom + RAIL + WELL_TOP + 0.1)

        # place the devices zone by zone
        ends = []
        for (oxide, low, high, rail), (low_x, high_x) in zip(ZONES, starts):
            for names, x, flipped in ((low, low_x, False), (high, high_x, True)):
                for name in names:
                    if Device.oxide(name) != oxide:
                        sys.exit("device %s is not of the %s zone's oxide" % (name, oxide))
                    if flipped:
                        self.devices[name] = Device(self.drawing, name, x, high_base, True, CLEAR[rail])
                    else:
                        self.devices[name] = Device(self.drawing, name, x, low_base, False, CLEAR["vss"])
                    x += Device.extent(name) + SLOT_SPACE
                ends.append(x - SLOT_SPACE)
        self.width = snap(max(ends) + EDGE)
        wells.append((ZONES[-1][3], well_left, self.width))
        bounds = [0.0] + edges + [self.width]

        # vss rail, with a substrate tap in each zone clear of the oxide edge
        drawing = self.drawing
        centre = self.rail("vss", vss_bottom, 0, self.width)
        for i in range(len(ZONES)):
            left = bounds[i] + (TAP_OXIDE if i > 0 else TAP_END)
            right = bounds[i + 1] - (TAP_OXIDE if i < len(ZONES) - 1 else TAP_END)
            self.tap("vss", centre, left, right)

        # top rails, each over its well with one well tap
        well_bottom = high_base - high_height - WELL_OVER["thick"]
        well_top = top_bottom + RAIL + WELL_TOP
        for i, (net, left, right) in enumerate(wells):
            rail_left = left if i == 0 else (left + wells[i - 1][2] + RAIL_SPACE) / 2
            rail_right = right if i == len(wells) - 1 else (right + wells[i + 1][1] - RAIL_SPACE) / 2
            centre = self.rail(net, top_bottom, rail_left, rail_right)
            drawing.box("nwell", left, well_bottom, right, well_top)

            # keep the tap inside one zone and inside the buried layer of a large well
            zone = max(range(len(ZONES)), key=lambda k: min(right, bounds[k + 1]) - max(left, bounds[k]))
            tap_left = max(left, bounds[zone] + (TAP_OXIDE if zone > 0 else 0))
            tap_right = min(right, bounds[zone + 1] - (TAP_OXIDE if zone < len(ZONES) - 1 else 0))
            if right - left > SMALL_WELL:
                tap_left, tap_right = max(tap_left, left + TAP_INSET), min(tap_right, right - TAP_INSET)
            else:
                tap_left = max(tap_left, left + (TAP_FACING if i > 0 else TAP_END))
                tap_right = min(tap_right, right - (TAP_FACING if i < len(wells) - 1 else TAP_END))
            self.tap(net, centre, tap_left, tap_right)

        # cover the thick zones with ThickGateOx
        for i, (oxide, _, _, _) in enumerate(ZONES):
            if oxide == "thick":
                drawing.box("tgo", bounds[i], 0, bounds[i + 1], self.height)
        drawing.box("boundary", 0, 0, self.width, self.height)
        print("zones at %s um, wells %s" % (", ".join("%.2f" % x for x in bounds),
                                           ", ".join("%s %.2f to %.2f" % well for well in wells)))

    def draw_devices(self):
        for device in self.devices.values():
            device.draw_stripes(self.drawing, self.nets)
            device.draw_head(self.drawing, self.nets.get((device.name, "g")))

    def via(self, level, x, y):
        half = VIA / 2
        self.drawing.box("via%d" % level, x - half, y - half, x + half, y + half)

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
            return self.drawing.box(layer, a, y1 - half, b, y1 + half, net)
        return self.drawing.box(layer, x1 - half, a, x1 + half, b, net)

    def route(self):
        self.label_at = {}
        for net, spec in NETS.items():
            if net in RAILS:
                continue

            # draw stubs and a trunk on the net's track
            y = self.gap_centre + spec["at"] * TRACK
            pins = sorted(point for pin in spec["pins"].split()
                          for point in self.devices[pin.split(".")[0]].pins[pin.split(".")[1]])
            for cluster in self.clusters(pins):
                self.stubs(cluster, y, net)
            xs = [x for x, _ in pins]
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
            # grow a short stub into its own row, away from the other row's stubs
            self.via(1, x, pin_y)
            stubs.append(self.wire("m2", x, pin_y, x, y, net, grow=-1 if pin_y < self.gap_centre else 1))
        self.via(2, cluster[0][0], y)
        for a, b in zip(stubs, stubs[1:]):
            low, high = max(a.bottom, b.bottom), min(a.top, b.top)
            if high > low:
                self.drawing.box("m2", a.left, low, b.right, high, net)

    def label(self):
        for net in PORTS:
            if net in RAILS:
                centre, left, right = [(c, l, r) for name, c, l, r in self.rails if name == net][0]
                self.drawing.label("m1", (left + right) / 2, centre, net)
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
    shifter = Shifter()
    print("placing devices")
    shifter.floorplan()
    shifter.draw_devices()
    print("drawing nets")
    shifter.route()
    shifter.label()
    faults = shifter.crowded()
    for fault in faults:
        print("too close: " + fault)
    if faults:
        sys.exit("%d wires too close to another net, nothing written" % len(faults))
    shifter.write()
    print("wrote %s, %.2f um by %.2f um, %.1f um2"
          % (OUT, shifter.width, shifter.height, shifter.width * shifter.height))


main()
