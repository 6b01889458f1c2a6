# Level-up shifter layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import WIRE, WIRE_SPACE, Device, Drawing, snap, snap_up  # noqa: E402

OUT = globals().get("out", "build/gds/level_up.gds")
CELL = "level_up"

# Rules (um)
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
    # input inverter on vddl
    "xmpi": ("pmos", 1.0, 0.13, 1),
    "xmni": ("nmos", 0.5, 0.13, 1),
    # pull-downs
    "xmn1": ("nmosHV", 4.0, 0.45, 2),
    "xmn2": ("nmosHV", 4.0, 0.45, 2),
    # latch
    "xmp1": ("pmosHV", 0.3, 1.0, 1),
    "xmp2": ("pmosHV", 0.3, 1.0, 1),
    # output buffer
    "xmpo": ("pmosHV", 2.0, 0.45, 1),
    "xmno": ("nmosHV", 1.0, 0.45, 1),
}

# Gate contacts over the source stripe, so that a thin gate's contact keeps a
# wire pitch from its drain (um from the device's left edge)
HEAD_AT = {"xmpi": 0.15, "xmni": 0.15}

# Floor plan
# Zones from the left: oxide, NMOS row, PMOS row, and the rail over the PMOS row
ZONES = [
    ("thin", ["xmni"], ["xmpi"], "vddl"),
    ("thick", ["xmn1", "xmn2", "xmno"], ["xmp1", "xmp2", "xmpo"], "vdd"),
]

# Nets
# Pins are instance.terminal (d, g, s). Each signal net has one Metal3 track,
# counted in TRACK steps from the middle of the gap.
NETS = {
    "vss": dict(pins="xmni.s xmn1.s xmn2.s xmno.s"),
    "vddl": dict(pins="xmpi.s"),
    "vdd": dict(pins="xmp1.s xmp2.s xmpo.s"),
    "a": dict(pins="xmni.g xmpi.g xmn1.g", at=0),
    "ab": dict(pins="xmni.d xmpi.d xmn2.g", at=-1),
    "n1": dict(pins="xmn1.d xmp1.d xmp2.g xmpo.g xmno.g", at=2),
    "n2": dict(pins="xmn2.d xmp2.d xmp1.g", at=1),
    "y": dict(pins="xmno.d xmpo.d", at=-1),
}
RAILS = ("vss", "vdd", "vddl")

PORTS = ["a", "y", "vddl", "vdd", "vss"]


class Shifter:

    def __init__(self):
        self.drawing = Drawing(CELL)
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
        return max(Device.height(DEVICES[name]) for name in names)

    @staticmethod
    def row_length(names):
        return sum(Device.extent(DEVICES[name]) for name in names) + SLOT_SPACE * (len(names) - 1)

    def device(self, name, x, base, flipped, clear):
        return Device(self.drawing, name, DEVICES[name], x, base, flipped, clear,
                      swapped=False, head_x=HEAD_AT.get(name))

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
                    if Device.oxide(DEVICES[name]) != oxide:
                        sys.exit("device %s is not of the %s zone's oxide" % (name, oxide))
                    if flipped:
                        self.devices[name] = self.device(name, x, high_base, True, CLEAR[rail])
                    else:
                        self.devices[name] = self.device(name, x, low_base, False, CLEAR["vss"])
                    x += Device.extent(DEVICES[name]) + SLOT_SPACE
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
            device.draw_stripes(self.drawing, self.nets, RAILS)
            device.draw_head(self.drawing, self.nets.get((device.name, "g")))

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
            self.drawing.wire("m3", min(xs), y, max(xs), y, net)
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
            self.drawing.via(1, x, pin_y)
            stubs.append(self.drawing.wire("m2", x, pin_y, x, y, net, grow=-1 if pin_y < self.gap_centre else 1))
        self.drawing.via(2, cluster[0][0], y)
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


def main():
    shifter = Shifter()
    print("placing devices")
    shifter.floorplan()
    shifter.draw_devices()
    print("drawing nets")
    shifter.route()
    shifter.label()
    faults = shifter.drawing.crowded()
    for fault in faults:
        print("too close: " + fault)
    if faults:
        sys.exit("%d wires too close to another net, nothing written" % len(faults))
    shifter.drawing.write(OUT)
    print("wrote %s, %.2f um by %.2f um, %.1f um2"
          % (OUT, shifter.width, shifter.height, shifter.width * shifter.height))


main()
