# Hold-off DAC layout

import copy
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import Device, Drawing, snap  # noqa: E402

OUT = globals().get("out", "build/gds/holdoff_dac.gds")
CELL = "holdoff_dac"

# Frame (um)
# x runs along the rows, y up from the bottom vdd rail. From the bottom: two
# mirror rows, the resistor band, two more mirror rows, a vdd rail, the
# output row of cascodes and dumps, the output channel, the bit switches and
# the vss rail. A vdd spine at each side joins the two vdd rails and takes
# the resistors' vdd ends.
MARGIN = 0.55
RAIL = 1.0
TAP = 0.78
TAP_INSET = 1.25
SPINE = 0.5
EDGE = 0.2
SPINE_CLEAR = 0.3
TRACK = 0.5

# Mirror groups
GROUPS = {"ref": 10, "base": 13, "bit0": 1, "bit1": 2, "bit2": 4, "bit3": 8, "bit4": 16}
DRAIN_NET = {"ref": "gate", "base": "dbase"}
DRAIN_NET.update({"bit%d" % bit: "dbit%d" % bit for bit in range(5)})
SOURCE_NET = {"ref": "sref", "base": "sbase"}
SOURCE_NET.update({"bit%d" % bit: "sbit%d" % bit for bit in range(5)})
UNIT_W = 0.5
UNIT_L = 3.0

# Mirror rows
# Every group's sources go to its own resistor, so a piece is one diffusion
# of one group's fingers: a pair sharing its drain, or a single finger
# (marked /1). Stripes sit on a grid of a quarter finger and pieces are two
# steps apart, so every stripe of a row lies on an even step. The outer rows
# start one step left of the inner ones, and their stubs pass between the
# inner rows' stripes on the way to the band. Rows B1 and B2 are rows A1 and
# A2 turned about the centre of the array, except that the one unpaired
# base finger of A1 is bit 0 in B1. The B rows lie half a step to the right,
# so that no stub from above meets one from below on its way to a source
# track in the middle of the band.
STEP = (UNIT_L + 0.38) / 4
B_SHIFT = 0.42
ROWS = {
    "a2": ["bit4", "base", "bit3", "bit4", "ref", "base", "bit4"],
    "a1": ["ref/1", "bit4", "bit1/1", "bit3", "base/1", "base", "bit2", "ref"],
}
ROWS["b1"] = [("bit0/1" if piece == "base/1" else piece) for piece in reversed(ROWS["a1"])]
ROWS["b2"] = list(reversed(ROWS["a2"]))
ROW_START = {"a1": 0, "a2": -1, "b1": 0, "b2": -1}

# Each row's gates are joined by one poly bar on the side away from the
# band, contacted at the left in the gap beside the row's end dummy, so the
# drains and sources run to the band on the other side. The inner rows'
# gaps are four steps wide, so that their contacts and those of the outer
# rows fall on one even step, clear of the outer rows' stubs.
GATE_BAR = (-0.49, -0.18)
ROW_PITCH = 1.65
RAIL_CLEAR = 0.9
BAND_CLEAR = 0.95

# Degeneration resistors, as in the schematic: segment length and segments
# (b + 1) of each group's rppd, with the segments along the rows. Every
# group but bit 4 is drawn as two equal pieces in series, one on each side
# of the band's centre, where bit 4 sits alone, and a dummy closes each end
# of the band. A lower piece runs from its vdd end to a jumper, and its
# upper piece from that jumper to the group's source. The upper half is the
# lower half mirrored about the centre.
RES_W = 0.5
RES_PITCH = 0.68
RESISTORS = {
    "bit0": (59.535, 40), "bit1": (59.555, 20), "bit2": (59.595, 10),
    "ref": (59.705, 4), "base": (45.80, 4), "bit3": (49.60, 6), "bit4": (37.115, 4),
}
BAND = ["bit0", "bit1", "bit2", "ref", "base", "bit3"]
CENTRE = "bit4"

# The pieces' heads stand just beyond their salicide block, so a head next
# to a neighbour's block breaks the resistor rules. Each piece is therefore
# drawn with its head at every boundary on the other side from its
# neighbour's, and steps toward that side until the neighbour's block ends
# at or before its own.
FIRST_SIDE = "right"
HEAD_REACH = 0.6

# Each source end rises to its track just beyond the rows' outermost stubs,
# and the jumper lanes lie beyond that.
STUB_CLEAR = 0.8
LANE_CLEAR = 0.9
LANE_PITCH = 0.5

# Output devices: instance, PCell, total width, length, fingers
DEVICES = {
    # cascodes
    "xcref": ("pmosHV", 1.5, 0.5, 1),
    "xcbase": ("pmosHV", 1.95, 0.5, 1),
    "xcbit0": ("pmosHV", 0.3, 1.0, 1),
    "xcbit1": ("pmosHV", 0.3, 0.5, 1),
    "xcbit2": ("pmosHV", 0.6, 0.5, 1),
    "xcbit3": ("pmosHV", 1.2, 0.5, 1),
    "xcbit4": ("pmosHV", 2.4, 0.5, 2),
    # dumps to vss
    "xdump0": ("pmosHV", 0.5, 0.5, 1),
    "xdump1": ("pmosHV", 0.5, 0.5, 1),
    "xdump2": ("pmosHV", 0.5, 0.5, 1),
    "xdump3": ("pmosHV", 0.5, 0.5, 1),
    "xdump4": ("pmosHV", 0.5, 0.5, 1),
    # bit switches
    "xsbit0": ("nmosHV", 0.5, 0.5, 1),
    "xsbit1": ("nmosHV", 0.5, 0.5, 1),
    "xsbit2": ("nmosHV", 0.5, 0.5, 1),
    "xsbit3": ("nmosHV", 0.5, 0.5, 1),
    "xsbit4": ("nmosHV", 0.5, 0.5, 1),
}

# Output row
# Each bit's cascode and dump sit side by side, tops aligned, with the
# bit's switch above the cascode's drain, so obit and the bit line stay
# inside the bit's own slice. xcbit4 is drawn with its drains outside and
# each switch drain first, so that the cascode's drain, the dump's source
# and the switch's drain line up. The cascodes' gate contacts stand left of
# their sources, away from the drains.
SWAPPED = {"xcbit4"} | {"xsbit%d" % bit for bit in range(5)}
HEAD_AT = {name: -0.35 for name in DEVICES if name.startswith("xc")}
SLICES = [["xcref", "xcbase"]] + [["xcbit%d" % bit, "xdump%d" % bit] for bit in range(5)]
SLOT = 0.9
SLICE_SPACE = 1.6
OUTPUT_CLEAR = {"vdd": 0.5, "vss": 0.4}
OUTPUT_PINS = {
    "xcref": {"s": "gate", "d": "iref", "g": "iref"},
    "xcbase": {"s": "dbase", "d": "iout", "g": "iref"},
}
for bit in range(5):
    OUTPUT_PINS["xcbit%d" % bit] = {"s": "dbit%d" % bit, "d": "obit%d" % bit, "g": "iref"}
    OUTPUT_PINS["xdump%d" % bit] = {"s": "obit%d" % bit, "d": "vss", "g": "b%d" % bit}
    OUTPUT_PINS["xsbit%d" % bit] = {"s": "iout", "d": "obit%d" % bit, "g": "b%d" % bit}

# Output channel, from the output row up to the switches
# The gate and iref tracks lie next to their own devices, away from every
# bit line, because a charge coupled into either settles through the 1 uA
# reference over about 100 ns. On a supply step the mirror nets and the bit
# lines of bits that are on follow vdd, while iout and every obit stay where
# the pixel or the dump holds them, so the bit lines and iout lie between
# vss shields, and a vdd shield keeps the gate and iref off vss. obit runs
# straight up on Metal2 from the cascode's drain to the switch's drain, and
# each bit line has its own piece of the b track in its slice.
CHANNEL = ["gate", "iref", "vdd", "vss", "b", "vss", "iout"]
CHANNEL_PAD = 0.3

# Tracks over the band, counted from its bottom edge for the A rows and
# from its top edge for the B rows. The mirror drains move with the code,
# so they keep two tracks apart, and a vdd shield parts them from the gate.
EDGE_TRACKS = ["gate", "vdd", "dbase", None, "dbit4", None, "dbit3", None, "dbit2", None,
               "dbit1", None, "dbit0"]
EDGE_PAD = 0.35

PORTS = ["iref", "b0", "b1", "b2", "b3", "b4", "iout", "vdd", "vss"]


def row_pieces(row):
    # (group, fingers) of each piece in a row
    result = []
    for piece in ROWS[row]:
        group, _, single = piece.partition("/")
        result.append((group, 1 if single else 2))
    return result


def row_steps(row):
    return sum(4 * fingers + 2 for _, fingers in row_pieces(row)) - 2


def other(side):
    return "left" if side == "right" else "right"


def check_groups():
    # count each group's fingers and resistor segments against the tables
    wrong = []
    count = {group: 0 for group in GROUPS}
    for row in ROWS:
        for group, fingers in row_pieces(row):
            count[group] += fingers
    wrong += ["%s has %d fingers of %d" % (group, count[group], units)
              for group, units in GROUPS.items() if count[group] != units]
    for group, (_, segments) in RESISTORS.items():
        if segments % 2:
            wrong.append("resistor %s has an odd number of segments" % group)
    if sorted(BAND + [CENTRE]) != sorted(GROUPS):
        wrong.append("the band does not hold every group's resistor once")
    if wrong:
        sys.exit("the tables disagree: " + "; ".join(wrong))


class MirrorRow:
    # A row of mirror pieces with a dummy finger beyond each end

    def __init__(self, name, x0, base, flipped):
        self.name = name
        self.base = base
        self.flipped = flipped
        self.sign = -1 if flipped else 1
        self.stripes = []
        self.gates = []
        self.pieces = []

        # stripes and gates of the pieces, the first stripe on step 0
        step = 0
        for group, fingers in row_pieces(name):
            self.pieces.append((x0 + step * STEP - 0.15, fingers))
            for i in range(fingers + 1):
                net = SOURCE_NET[group] if i % 2 == 0 else DRAIN_NET[group]
                self.stripes.append((x0 + (step + 4 * i) * STEP, net))
            self.gates += [x0 + (step + 2 + 4 * i) * STEP for i in range(fingers)]
            step += 4 * fingers + 2
        last = step - 2
        gap = 4 if name.endswith("1") else 2
        self.dummies = [x0 - (gap + 4) * STEP, x0 + (last + 2) * STEP]
        self.contact_x = x0 - gap / 2 * STEP
        self.left = self.dummies[0] - 0.15
        self.right = self.dummies[1] + 4 * STEP + 0.15

    def y(self, local):
        return self.base + self.sign * local

    def box(self, drawing, layer, x1, y1, x2, y2, net=None):
        return drawing.box(layer, x1, self.y(y1), x2, self.y(y2), net)

    def pins(self):
        return [(x, self.y(UNIT_W - 0.145), net) for x, net in self.stripes]

    def contact(self):
        return self.contact_x, self.y((GATE_BAR[0] + GATE_BAR[1]) / 2)

    def draw(self, drawing, spines):
        # place the pieces and the dummies
        for left, fingers in self.pieces + [(x - 0.15, 1) for x in self.dummies]:
            params = {"w": "%gu" % (fingers * UNIT_W), "l": "%gu" % UNIT_L, "ng": "%d" % fingers}
            cell = drawing.pcell("pmosHV", params)
            drawing.place(cell, pya.DCplxTrans(1, 0, self.flipped, left, self.base))

        # pad each stripe for its via
        for x, net in self.stripes:
            self.box(drawing, "m1", x - 0.105, UNIT_W - 0.43, x + 0.105, UNIT_W, net)

        # join the gates on a poly bar, contacted in the end gap
        y = (GATE_BAR[0] + GATE_BAR[1]) / 2
        x = self.contact_x
        self.box(drawing, "poly", x - 0.155, GATE_BAR[0], self.gates[-1] + UNIT_L / 2, GATE_BAR[1])
        self.box(drawing, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(drawing, "m1", x - 0.155, GATE_BAR[0], x + 0.155, GATE_BAR[1], "gate")

        # tie each dummy's gate and stripes to the vdd spine on its side
        for stripe_x, spine in zip(self.dummies, spines):
            gate_x = stripe_x + 2 * STEP
            self.box(drawing, "poly", gate_x - UNIT_L / 2, GATE_BAR[0], gate_x + UNIT_L / 2, -0.18)
            self.box(drawing, "cont", gate_x - 0.08, y - 0.08, gate_x + 0.08, y + 0.08)
            for x in (stripe_x, stripe_x + 4 * STEP):
                self.box(drawing, "m1", x - 0.08, GATE_BAR[0], x + 0.08, UNIT_W, "vdd")
            low = min(stripe_x - 0.08, spine)
            high = max(stripe_x + 4 * STEP + 0.08, spine)
            self.box(drawing, "m1", low, GATE_BAR[0], high, GATE_BAR[1], "vdd")


class Resistor:
    # One piece of an rppd drawn by the kit's PCell, its segments along x

    def __init__(self, drawing, group, segments, length):
        self.group = group
        self.segments = segments
        params = {"w": "%gu" % RES_W, "l": "%gu" % length, "b": "%d" % (segments - 1), "ps": "0.18u"}
        self.cell = drawing.pcell("rppd", params)

        # the salicide block's extent along the segments, without the
        # PCell's extension over a longer last segment
        full = segments * RES_PITCH - (RES_PITCH - RES_W) + 0.4 - 0.01
        spans = [box for box in drawing.cell_boxes(self.cell, (28, 0)) if box.width() >= full]
        self.block = (min(box.bottom for box in spans), max(box.top for box in spans))
        self.heads = drawing.cell_boxes(self.cell, "m1")

    def length(self):
        return self.block[1] - self.block[0]

    def orient(self, side, low, left):
        # start the piece with its bottom segment at low, its first head on side,
        # and its salicide block from left
        if side == "right":
            trans = pya.DCplxTrans(1, 90, False, 0, low)
            end = (trans * pya.DPoint(0, self.block[0])).x
            trans = pya.DCplxTrans(pya.DVector(left + self.length() - end, 0)) * trans
        else:
            trans = pya.DCplxTrans(1, 90, True, 0, low)
            end = (trans * pya.DPoint(0, self.block[0])).x
            trans = pya.DCplxTrans(pya.DVector(left - end, 0)) * trans
        return trans

    def place(self, drawing, trans):
        self.trans = trans
        drawing.place(self.cell, trans)
        heads = sorted((trans * head for head in self.heads), key=lambda box: box.center().y)
        self.ends = {"low": heads[0], "high": heads[-1]}


class Dac:

    def __init__(self):
        self.drawing = Drawing(CELL)
        self.rows = {}
        self.devices = {}
        self.rails = []
        self.label_at = {}
        self.nets = {}
        for name, pins in OUTPUT_PINS.items():
            for terminal, net in pins.items():
                self.nets[(name, terminal)] = net

    # Floor plan

    def plan_band(self, centre_x):
        # lower half from the bottom dummy up to bit 4, with the side of each
        # piece's bottom head and its salicide block's left end
        drawing = self.drawing
        pieces = [Resistor(drawing, group, RESISTORS[group][1] // 2, RESISTORS[group][0]) for group in BAND]
        pieces.append(Resistor(drawing, CENTRE, RESISTORS[CENTRE][1], RESISTORS[CENTRE][0]))

        # a dummy segment whose salicide block ends where bit 0's does, so
        # that its heads and bit 0's clear each other at both ends
        dummy = Resistor(drawing, "dummy", 1, snap(pieces[0].length()))
        if abs(dummy.length() - pieces[0].length()) > 1e-6:
            sys.exit("the band's dummy segment does not match bit 0's length")
        pieces.insert(0, dummy)

        side = FIRST_SIDE
        left = right = top_side = None
        stripe = 0
        self.lower = []
        for piece in pieces:
            length = piece.length()
            wanted = centre_x - length / 2
            if left is None:
                new_left = wanted
            elif top_side == "right":
                new_left = min(wanted, left, right - length)
            else:
                new_left = max(wanted, left, right - length)
            new_left = snap(new_left)
            piece.side = side
            piece.stripe = stripe
            piece.left = new_left
            self.lower.append(piece)
            top_side = side if piece.segments % 2 == 0 else other(side)
            left, right = new_left, new_left + length
            side = other(top_side)
            stripe += piece.segments
        self.stripes = 2 * stripe - pieces[-1].segments

    def plan(self):
        check_groups()
        y = {}

        # widths: rows on the grid from x0, B rows turned about the centre
        x0 = 0.0
        centre = x0 + row_steps("a1") * STEP / 2
        starts = {name: x0 + ROW_START[name] * STEP for name in ("a1", "a2")}
        for name in ("b1", "b2"):
            mirror = "a" + name[1]
            starts[name] = 2 * centre - (starts[mirror] + row_steps(mirror) * STEP) + B_SHIFT
        probe = {name: MirrorRow(name, starts[name], 0, False) for name in ROWS}
        stripes = [x for row in probe.values() for x, _ in row.stripes]
        stub_span = (min(stripes), max(stripes))
        self.plan_band(centre)

        # a jumper lane for each group on the side of its lower piece's bottom head, inner groups innermost
        lanes = {"left": [], "right": []}
        for piece in reversed(self.lower[1:-1]):
            lanes[piece.side].append(piece.group)
        self.lanes = lanes
        edge = {"left": stub_span[0] - STUB_CLEAR - LANE_CLEAR, "right": stub_span[1] + STUB_CLEAR + LANE_CLEAR}
        lane_x = {}
        for side, groups in lanes.items():
            sign = -1 if side == "left" else 1
            for k, group in enumerate(groups):
                lane_x[group] = edge[side] + sign * k * LANE_PITCH
        heads_left = min(piece.left for piece in self.lower) - HEAD_REACH
        heads_right = max(piece.left + piece.length() for piece in self.lower) + HEAD_REACH
        left = min([row.left - SPINE_CLEAR for row in probe.values()] + [heads_left - SPINE_CLEAR]
                   + [x - 0.15 - SPINE_CLEAR for x in lane_x.values()]) - SPINE - EDGE
        right = max([row.right + SPINE_CLEAR for row in probe.values()] + [heads_right + SPINE_CLEAR]
                    + [x + 0.15 + SPINE_CLEAR for x in lane_x.values()]) + SPINE + EDGE
        shift = snap(-left)
        self.width = snap(right - left)
        self.centre = centre + shift
        self.stub_span = (stub_span[0] + shift, stub_span[1] + shift)
        self.lane_x = {group: snap(x + shift) for group, x in lane_x.items()}
        self.spines = (EDGE + SPINE / 2, self.width - EDGE - SPINE / 2)
        for piece in self.lower:
            piece.left += shift

        # heights, from the bottom
        y["rail0"] = MARGIN
        y["a2"] = MARGIN + RAIL + RAIL_CLEAR
        y["a1"] = y["a2"] + ROW_PITCH
        y["band"] = y["a1"] + UNIT_W + BAND_CLEAR
        y["band_top"] = y["band"] + self.stripes * RES_PITCH - (RES_PITCH - RES_W)
        y["b1"] = y["band_top"] + BAND_CLEAR + UNIT_W
        y["b2"] = y["b1"] + ROW_PITCH
        y["rail1"] = y["b2"] + RAIL_CLEAR
        tallest = max(Device.height(spec) for spec in DEVICES.values() if spec[0] == "pmosHV")
        y["out_top"] = y["rail1"] + RAIL + OUTPUT_CLEAR["vdd"] + tallest
        y["channel"] = y["out_top"] + 0.49 + CHANNEL_PAD
        y["switch"] = y["channel"] + (len(CHANNEL) - 1) * TRACK + CHANNEL_PAD + 0.49
        y["rail2"] = y["switch"] + UNIT_W + OUTPUT_CLEAR["vss"]
        self.height = snap(y["rail2"] + RAIL + EDGE)
        self.y = y
        for name in ROWS:
            self.rows[name] = MirrorRow(name, starts[name] + shift, y[name], name.startswith("b"))

    # Blocks

    def rail(self, net, bottom):
        drawing = self.drawing
        centre = bottom + RAIL / 2
        drawing.box("m1", 0, bottom, self.width, bottom + RAIL, net)

        # end the tap inside the n-buried layer that the deck generates under the well
        params = {"w": "%gu" % snap(self.width - 2 * TAP_INSET), "l": "%gu" % TAP}
        tap = drawing.pcell("ptap1" if net == "vss" else "ntap1", params)
        drawing.place(tap, pya.DTrans(pya.DVector(TAP_INSET, snap(centre - TAP / 2))))
        self.rails.append((net, centre))

    def draw_frame(self):
        drawing = self.drawing
        y = self.y
        self.rail("vdd", y["rail0"])
        self.rail("vdd", y["rail1"])
        self.rail("vss", y["rail2"])

        # join the vdd rails on a spine at each side
        for x in self.spines:
            drawing.box("m1", x - SPINE / 2, y["rail0"], x + SPINE / 2, y["rail1"] + RAIL, "vdd")

        # one n-well under the mirror, the band, the output row and the
        # channel's gate, iref and vdd tracks, which it keeps off the substrate
        well_top = y["channel"] + (CHANNEL.index("vdd") + 0.5) * TRACK
        drawing.box("nwell", 0, 0, self.width, well_top)
        drawing.box("tgo", 0, 0, self.width, self.height)
        drawing.box("boundary", 0, 0, self.width, self.height)

    def draw_rows(self):
        for row in self.rows.values():
            row.draw(self.drawing, self.spines)

    def draw_band(self):
        # the lower half, then its mirror image about the band's centre line
        drawing = self.drawing
        bottom = self.y["band"]
        middle = bottom + (self.stripes * RES_PITCH - (RES_PITCH - RES_W)) / 2
        mirror = pya.DCplxTrans(1, 0, True, 0, 2 * middle)
        self.upper = []
        for piece in self.lower:
            trans = piece.orient(piece.side, bottom + piece.stripe * RES_PITCH, piece.left)
            piece.place(drawing, trans)
            if piece is self.lower[-1]:
                continue
            twin = copy.copy(piece)
            twin.place(drawing, mirror * trans)
            self.upper.append(twin)

    def draw_output(self):
        y = self.y
        x = self.rows["a1"].contact_x + 1.2
        for slice_names in SLICES:
            for name in slice_names:
                spec = DEVICES[name]
                base = y["out_top"] - Device.height(spec)
                self.devices[name] = Device(self.drawing, name, spec, x, base, swapped=name in SWAPPED,
                                            head_x=HEAD_AT.get(name))
                x += Device.extent(spec) + SLOT
            x += SLICE_SPACE - SLOT
        self.output_right = x - SLICE_SPACE

        # each switch straight above its cascode's drain
        for bit in range(5):
            name = "xsbit%d" % bit
            drain = self.devices["xcbit%d" % bit].pins["d"][-1][0]
            self.devices[name] = Device(self.drawing, name, DEVICES[name], drain - 0.15, y["switch"] + UNIT_W,
                                        True, swapped=True)

        # draw stripes and heads
        for name, device in self.devices.items():
            device.draw_stripes(self.drawing, self.nets, ())
            device.draw_head(self.drawing, self.nets.get((name, "g")))

    # Wiring

    def stack(self, x, y, low, high, net, along_x=False):
        # vias from one metal up to another, with a landing on each between
        for level in range(low, high):
            self.drawing.via(level, x, y)
        for level in range(low + 1, high):
            self.drawing.wire("m%d" % level, x, y, x, y, net, along_x=along_x)

    def plan_tracks(self):
        # edge tracks over the band, and one source track at each group's source head
        y = self.y
        self.tracks = {"low": {}, "high": {}}
        for k, net in enumerate(EDGE_TRACKS):
            if net:
                self.tracks["low"][net] = y["band"] + EDGE_PAD + k * TRACK
                self.tracks["high"][net] = y["band_top"] - EDGE_PAD - k * TRACK
        reserved = [value for side in self.tracks.values() for value in side.values()]
        self.sources = {}
        for piece in self.upper[1:]:
            self.sources[SOURCE_NET[piece.group]] = piece.ends["low"]
        self.sources[SOURCE_NET[CENTRE]] = self.lower[-1].ends["high"]
        for net, head in self.sources.items():
            if min(abs(head.center().y - other) for other in reserved) < 2 * TRACK:
                sys.exit("source track %s at %.2f um falls among the edge tracks" % (net, head.center().y))

    def route_rows(self):
        drawing = self.drawing
        self.plan_tracks()
        spans = {}
        for name, row in self.rows.items():
            side = "low" if name.startswith("a") else "high"
            for x, pin_y, net in row.pins():
                if net in self.sources:
                    track, key = self.sources[net].center().y, (net, "source")
                else:
                    track, key = self.tracks[side][net], (net, side)
                drawing.via(1, x, pin_y)
                drawing.wire("m2", x, pin_y, x, track, net)
                drawing.via(2, x, track)
                spans.setdefault(key, []).append(x)
        self.spans = spans

    def to_spine(self, head):
        # run a vdd head out to the spine on its side
        x = self.spines[0] if head.center().x < self.centre else self.spines[1]
        y = head.center().y
        self.drawing.box("m1", min(x, head.left), y - 0.15, max(x, head.right), y + 0.15, "vdd")

    def route_band(self):
        drawing = self.drawing

        # vdd ends: the dummies, the top of each lower piece, the bottom of bit 4
        for piece in (self.lower[0], self.upper[0]):
            for head in piece.ends.values():
                self.to_spine(head)
        for piece in self.lower[1:-1]:
            self.to_spine(piece.ends["high"])
        self.to_spine(self.lower[-1].ends["low"])

        # join each group's pieces on its lane, reaching the heads on Metal1 under the rows' stubs
        for low_piece, high_piece in zip(self.lower[1:-1], self.upper[1:]):
            group = low_piece.group
            lane = self.lane_x[group]
            net = "j" + group
            ends = (low_piece.ends["low"], high_piece.ends["high"])
            for head in ends:
                hy = head.center().y
                drawing.box("m1", min(lane - 0.15, head.left), hy - 0.15, max(lane + 0.15, head.right), hy + 0.15, net)
                drawing.via(1, lane, hy)
            drawing.wire("m2", lane, ends[0].center().y, lane, ends[1].center().y, net)

        # take each source end up to its own track, beyond the rows' stubs
        for net, head in self.sources.items():
            track = head.center().y
            if head.center().x > self.centre:
                x = self.stub_span[1] + STUB_CLEAR
            else:
                x = self.stub_span[0] - STUB_CLEAR
            drawing.box("m1", min(x - 0.15, head.left), track - 0.15, max(x + 0.15, head.right), track + 0.15, net)
            self.stack(x, track, 1, 3, net, along_x=True)
            self.spans.setdefault((net, "source"), []).append(x)

    def route_output(self):
        drawing = self.drawing
        y = self.y
        channel = {}
        for k, net in enumerate(CHANNEL):
            channel.setdefault(net, []).append(y["channel"] + k * TRACK)
        self.channel = channel
        devices = self.devices
        spans = {}

        def stub(x, pin_y, net, track):
            drawing.via(1, x, pin_y)
            drawing.wire("m2", x, pin_y, x, track, net)
            drawing.via(2, x, track)
            spans.setdefault(net, []).append(x)

        # gate, iref and iout pins to their tracks
        for name, device in devices.items():
            for terminal, points in device.pins.items():
                net = self.nets.get((name, terminal))
                if net in ("gate", "iref", "iout"):
                    for x, pin_y in points:
                        stub(x, pin_y, net, channel[net][0])

        # mirror drains down to the band on Metal4
        self.drain_lanes = {}
        for name, device in devices.items():
            net = self.nets.get((name, "s"))
            if net and net.startswith("d"):
                x, pin_y = device.pins["s"][0]
                self.stack(x, pin_y, 1, 4, net)
                self.drain_lanes[net] = (x, pin_y)

        # each bit's slice
        top = y["out_top"]
        for bit in range(5):
            cascode = devices["xcbit%d" % bit]
            dump = devices["xdump%d" % bit]
            switch = devices["xsbit%d" % bit]
            obit, line = "obit%d" % bit, "b%d" % bit

            # join the cascode's drains under the row when it has two
            drains = [x for x, _ in cascode.pins["d"]]
            if len(drains) > 1:
                low = cascode.point(0, -0.5)[1]
                for x in drains:
                    drawing.box("m1", x - 0.08, low, x + 0.08, cascode.point(0, 0)[1], obit)
                drawing.box("m1", drains[0] - 0.08, low, drains[-1] + 0.08, low + 0.3, obit)

            # join the cascode's drain and the dump's source at the top of the row
            drain_x = drains[-1]
            dump_x = dump.pins["s"][0][0]
            drawing.box("m1", drain_x - 0.08, top - 0.3, dump_x + 0.08, top, obit)

            # run obit straight up to the switch's drain
            switch_x, switch_y = switch.pins["d"][0]
            drawing.via(1, drain_x, top - 0.145)
            drawing.wire("m2", drain_x, top - 0.145, drain_x, switch_y, obit)
            drawing.via(1, switch_x, switch_y)

            # dump to the lower vss shield
            for x, pin_y in dump.pins["d"]:
                stub(x, pin_y, "vss", channel["vss"][0])

            # join the gates of the dump and the switch on the bit's own piece of b track
            track = channel["b"][0]
            xs = []
            for device in (dump, switch):
                x, pin_y = device.pins["g"][0]
                stub(x, pin_y, line, track)
                xs.append(x)
            drawing.wire("m3", min(xs), track, max(xs), track, line)
            self.label_at[line] = ("m3", sum(xs) / 2, track)
        self.output_spans = spans

    def route_tracks(self):
        drawing = self.drawing
        lanes = [row.contact_x for row in self.rows.values()]

        # band tracks, reaching the drain lanes and the gate lanes
        for (net, side), xs in self.spans.items():
            if side == "source":
                track = self.sources[net].center().y
            else:
                track = self.tracks[side][net]
            extra = []
            if net in self.drain_lanes and side != "source":
                extra.append(self.drain_lanes[net][0])
            if net == "gate":
                extra += lanes
            xs = xs + extra
            drawing.wire("m3", min(xs), track, max(xs), track, net)

        # output channel tracks
        for net in ("gate", "iref", "iout"):
            xs = self.output_spans[net] + ([self.rows["a1"].contact_x] if net == "gate" else [])
            track = self.channel[net][0]
            drawing.wire("m3", min(xs), track, max(xs), track, net)
            self.label_at.setdefault(net, ("m3", (min(xs) + max(xs)) / 2, track))

    def route_lanes(self):
        drawing = self.drawing

        # mirror drains from the cascodes down through the edge tracks that the net has
        for net, (x, pin_y) in self.drain_lanes.items():
            tracks = [self.tracks[side][net] for side in ("low", "high") if (net, side) in self.spans]
            drawing.wire("m4", x, min(tracks), x, pin_y, net)
            for track in tracks:
                drawing.via(3, x, track)

        # gate: each row's contact to its own side's gate track, and row A1's
        # on through the band and up to the output channel
        for name, row in self.rows.items():
            x, contact_y = row.contact()
            self.stack(x, contact_y, 1, 4, "gate")
            ends = [contact_y, self.tracks["low" if name.startswith("a") else "high"]["gate"]]
            if name == "a1":
                ends += [self.tracks["high"]["gate"], self.channel["gate"][0]]
            drawing.wire("m4", x, min(ends), x, max(ends), "gate")
            for track in ends[1:]:
                drawing.via(3, x, track)

    def shields(self):
        drawing = self.drawing
        y = self.y
        vss_rail = [centre for net, centre in self.rails if net == "vss"][0]

        # tie the output channel's shields to their rails beyond the output row
        x = self.output_right + 1.0
        left = self.rows["a1"].contact_x + 0.6
        for net, rail in (("vss", vss_rail), ("vdd", y["rail1"] + RAIL / 2)):
            tracks = self.channel[net]
            for track in tracks:
                drawing.wire("m3", left, track, x, track, net)
                drawing.via(2, x, track)
            drawing.wire("m2", x, min(tracks + [rail]), x, max(tracks + [rail]), net)
            drawing.via(1, x, rail)
            x += 0.6

        # the band's vdd shields from the left spine
        for side in ("low", "high"):
            track = self.tracks[side]["vdd"]
            right = max(x for (net, key), xs in self.spans.items() if key == side for x in xs)
            drawing.wire("m3", self.spines[0], track, right, track, "vdd")
            self.stack(self.spines[0], track, 1, 3, "vdd", along_x=True)

    def centroids(self):
        # the worst distance of a group's fingers, and of its resistor, from the array's centre
        x_mid = self.centre + B_SHIFT / 2
        y_mid = (self.y["band"] + self.y["band_top"]) / 2
        fingers = {}
        for name, row in self.rows.items():
            gates = iter(row.gates)
            for group, count in row_pieces(name):
                for _ in range(count):
                    fingers.setdefault(group, []).append((next(gates), row.y(UNIT_W / 2)))
        resistors = {}
        for piece in self.lower[1:] + self.upper[1:]:
            block = piece.trans * pya.DBox(0, piece.block[0], 0, piece.block[1])
            y = (piece.ends["low"].center().y + piece.ends["high"].center().y) / 2
            resistors.setdefault(piece.group, []).append((block.center().x, y, piece.segments))
        worst = {}
        for group in GROUPS:
            points = fingers[group]
            dx = sum(x for x, _ in points) / len(points) - x_mid
            dy = sum(y for _, y in points) / len(points) - y_mid
            pieces = resistors[group]
            total = sum(n for _, _, n in pieces)
            rx = sum(x * n for x, _, n in pieces) / total - x_mid
            ry = sum(y * n for _, y, n in pieces) / total - y_mid
            worst[group] = (dx, dy, rx, ry)
        return worst

    def label(self):
        for net in PORTS:
            if net in ("vdd", "vss"):
                centre = [c for name, c in self.rails if name == net][0]
                self.drawing.label("m1", self.width / 2, centre, net)
            elif net in self.label_at:
                layer, x, y = self.label_at[net]
                self.drawing.label(layer, x, y, net)
            else:
                sys.exit("net %s has no wire to label" % net)


def main():
    dac = Dac()
    print("placing devices")
    dac.plan()
    dac.draw_frame()
    dac.draw_rows()
    dac.draw_band()
    dac.draw_output()
    band = dac.y["band_top"] - dac.y["band"]
    print("resistor band: %d segments, %.2f um high; jumper lanes %d left, %d right"
          % (dac.stripes, band, len(dac.lanes["left"]), len(dac.lanes["right"])))
    for group, (dx, dy, rx, ry) in dac.centroids().items():
        print("  %-5s fingers %+6.2f %+6.2f um, resistor %+6.2f %+6.2f um from the centre" % (group, dx, dy, rx, ry))
    print("drawing nets")
    dac.route_rows()
    dac.route_band()
    dac.route_output()
    dac.route_tracks()
    dac.route_lanes()
    dac.shields()
    dac.label()
    faults = dac.drawing.crowded()
    for fault in faults:
        print("too close: " + fault)
    if faults:
        sys.exit("%d wires too close to another net, nothing written" % len(faults))
    dac.drawing.write(OUT)
    print("wrote %s, %.2f um by %.2f um, %.1f um2" % (OUT, dac.width, dac.height, dac.width * dac.height))


main()
