"""easbridge front-end layout"""

import math
import os
import sys
from pathlib import Path

PDK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [str(PDK), str(PDK / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = Path("build/gds/eb_frontend.gds")

LAYERS = {
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "TV2": (133, 0), "TM2": (134, 0),
}
LABEL_PURPOSE = 25
METAL_ORDER = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# cut layer, size, space, lower and upper enclosure
CUTS = {
    ("M1", "M2"): ("V1", 0.19, 0.29, 0.1, 0.1), ("M2", "M3"): ("V2", 0.19, 0.29, 0.1, 0.1),
    ("M3", "M4"): ("V3", 0.19, 0.29, 0.1, 0.1), ("M4", "M5"): ("V4", 0.19, 0.29, 0.1, 0.1),
    ("M5", "TM1"): ("TV1", 0.42, 0.42, 0.1, 0.42), ("TM1", "TM2"): ("TV2", 0.9, 1.06, 0.5, 0.5),
}

# capacitor unit and array pitch
PITCH = 8.0
MIM_HALF = 3.2
M5_HALF = 3.8
TM1_HALF = 3.15
TM1_WIDTH = 2.0
TM2_WIDTH = 2.0
LINE_WIDTH = 1.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("eb_frontend")
unit_cell = layout.create_cell("cmim", "SG13_dev", {"w": 6.4e-6, "l": 6.4e-6})
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def log(text):
    print(text, file=sys.stderr)


class Frame:
    """Draws in a copy mirrored by sx, sy (each +1 or -1) and moved up by dy."""

    def __init__(self, sx=1, sy=1, dy=0.0):
        self.sx, self.sy, self.dy = sx, sy, dy

    def point(self, x, y):
        return self.sx * x, self.dy + self.sy * y

    def box(self, layer, x1, y1, x2, y2):
        (a, b), (c, d) = self.point(x1, y1), self.point(x2, y2)
        top.shapes(layer_index[layer]).insert(pya.DBox(min(a, c), min(b, d), max(a, c), max(b, d)))

    def wire(self, layer, x1, y1, x2, y2, width=LINE_WIDTH):
        """Straight wire between two points, extended by half its width."""
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def cuts(self, lower, upper, x, y, nx=1, ny=1):
        """Via array centred on x, y with pads on both metals."""
        cut, size, space, enclose_low, enclose_up = CUTS[(lower, upper)]
        width = nx * size + (nx - 1) * space
        height = ny * size + (ny - 1) * space
        for i in range(nx):
            for j in range(ny):
                left = x - width / 2 + i * (size + space)
                bottom = y - height / 2 + j * (size + space)
                self.box(cut, left, bottom, left + size, bottom + size)
        self.box(lower, x - width / 2 - enclose_low, y - height / 2 - enclose_low,
                 x + width / 2 + enclose_low, y + height / 2 + enclose_low)
        self.box(upper, x - width / 2 - enclose_up, y - height / 2 - enclose_up,
                 x + width / 2 + enclose_up, y + height / 2 + enclose_up)

    def stack(self, lower, upper, x, y, nx=1, ny=1):
        """Vias through every metal from lower to upper."""
        order = METAL_ORDER[METAL_ORDER.index(lower):METAL_ORDER.index(upper) + 1]
        for low, high in zip(order, order[1:]):
            self.cuts(low, high, x, y, nx, ny)

    def unit(self, x, y):
        """Capacitor unit with its MIM centred on x, y."""
        cx, cy = self.point(x, y)
        top.insert(pya.DCellInstArray(unit_cell.cell_index(), pya.DTrans(cx - MIM_HALF, cy - MIM_HALF)))


# Nets of the p half, drawn left of the axis, and their n mirrors
MIRROR = {"topp": "topn", "topp_b": "topn_b", "inp": "inn", "inp_b": "inn_b", "refp": "refn",
          "vg1p": "vg1n", "platep": "platen", "gaten": "gatep", "y1p": "y1n", "cmsp": "cmsn",
          "cmfbp": "cmfbn", "dacp": "dacn", "dacp_b": "dacn_b"}
MIRROR.update({n: p for p, n in list(MIRROR.items())})
P_SIDE = -1


def side_net(net, side):
    """The p net on the p side, its n mirror on the other."""
    return net if side == P_SIDE else MIRROR.get(net, net)


# Vertical Metal4 spines, one per net and side. Nets that reach the arrays, or
# both groups of switch rows, run beside the arrays with the sensitive ones
# nearest. Nets that stay within one group of rows run close to its cells.
SPINES = ["topp", "topp_b", "vg1p", "gaten", "vss", "cmsp", "inp", "inp_b", "refp", "platep", "y1p", "cmfbp",
          "cmfb", "vcm", "vdd", "az1", "reset", "reset_b"]
INNER_SPINES = ["transfer1", "transfer1_b", "share", "share_b", "purge", "span", "span_b", "dacp", "dacp_b",
                "exn", "exp", "hold1", "hold1_b", "integrate2", "integrate2_b", "vbcm", "ibias", "init", "init_b", "sample2", "sample2_b"]
SPINE_START = 86.0
INNER_START = 44.0
SPINE_PITCH = 1.2
SPINE_WIDTH = 0.5
spine_reach = {}


def spine_x(net, side):
    """x of the spine that carries net on one side."""
    name = net if net in SPINES + INNER_SPINES else MIRROR[net]
    if name in INNER_SPINES:
        return side * (INNER_START + SPINE_PITCH * INNER_SPINES.index(name))
    return side * (SPINE_START + SPINE_PITCH * SPINES.index(name))


def tap(net, layer, y, side):
    """Join a wire on layer, ending on the spine, to the spine at height y."""
    x = spine_x(net, side)
    order = sorted((layer, "M4"), key=METAL_ORDER.index)
    Frame().stack(*order, x, y)
    low, high = spine_reach.get((net, side), (y, y))
    spine_reach[(net, side)] = (min(low, y), max(high, y))


def draw_spines():
    """Spines over the reach of both mirrors, so that p and n carry the same wire."""
    for (net, side), (low, high) in spine_reach.items():
        x = spine_x(net, side)
        mirror_low, mirror_high = spine_reach.get((MIRROR.get(net, net), -side), (low, high))
        low, high = min(low, mirror_low), max(high, mirror_high)
        Frame().box("M4", x - SPINE_WIDTH / 2, low - 0.5, x + SPINE_WIDTH / 2, high + 0.5)


def half_column(frame, x, rows, top_net_y, bottom_net_y):
    """Units stacked at x on rows 1..rows, top plates up to a TopMetal1 bus, bottoms down to a Metal3 bus."""
    first, last = PITCH, rows * PITCH
    for row in range(1, rows + 1):
        frame.unit(x, row * PITCH)
        frame.cuts("M4", "M5", x, row * PITCH, 1, 5)
    frame.box("M5", x - M5_HALF, first - M5_HALF, x + M5_HALF, last + M5_HALF)
    frame.box("TM1", x - TM1_HALF, first - TM1_HALF, x + TM1_HALF, last + TM1_HALF)
    frame.wire("M4", x, first, x, bottom_net_y)
    frame.cuts("M3", "M4", x, bottom_net_y, 1, 2)
    frame.wire("TM2", x, last, x, top_net_y, TM2_WIDTH)
    frame.cuts("TM1", "TM2", x, last)
    frame.cuts("TM1", "TM2", x, top_net_y)


def dummy_strip(frame, x1, y1, x2, y2, ends=True):
    """Row or column of dummy units with both plates joined along it; ends=False leaves the end units to a ring."""
    count = round(max(x2 - x1, y2 - y1) / PITCH) + 1
    step_x, step_y = (x2 - x1) / max(count - 1, 1), (y2 - y1) / max(count - 1, 1)
    for i in range(count):
        if ends or 0 < i < count - 1:
            frame.unit(x1 + i * step_x, y1 + i * step_y)
    frame.box("M5", x1 - M5_HALF, y1 - M5_HALF, x2 + M5_HALF, y2 + M5_HALF)
    frame.box("TM1", x1 - TM1_HALF, y1 - TM1_HALF, x2 + TM1_HALF, y2 + TM1_HALF)


def dummy_ring(frame, edge_x, top_y, bottom_y):
    """Dummy units around an array, plates tied together and to vss at the corners."""
    for y in (bottom_y, top_y):
        dummy_strip(frame, -edge_x, y, edge_x, y)
    for x in (-edge_x, edge_x):
        dummy_strip(frame, x, bottom_y, x, top_y, ends=False)

    # tie the plates beside each corner unit
    for side in (-1, 1):
        for y in (bottom_y, top_y):
            x = side * edge_x
            frame.box("M5", x, y - 2.0, x + side * 5.0, y + 2.0)
            frame.cuts("M5", "TM1", x + side * 3.95, y, 2, 2)
            frame.wire("TM1", x, y, spine_x("vss", side), y, TM1_WIDTH)
            tap("vss", "TM1", frame.point(0, y)[1], side)


# input and reference capacitor array, centred on the origin
CS_COLUMNS = [PITCH / 2 + PITCH * k for k in range(8)]
CS_WIDE = {0, 4}
CS_ROWS = 4
CS_BUS = {"bottom_narrow": 46.0, "bottom_wide": 48.0, "top_narrow": 52.0, "top_wide": 56.0}
CS_NETS = {"top_wide": "topp", "top_narrow": "topp_b", "bottom_wide": "inp", "bottom_narrow": "inp_b"}
BUS_LAYERS = {"top": ("TM1", "TM2", TM1_WIDTH), "bottom": ("M3", "M4", LINE_WIDTH)}
# axis offset and the p and n exit heights of each bus crossing below the array
CS_CROSSING = {"top_narrow": (8.0, -64.0, -68.0), "top_wide": (12.0, -76.0, -80.0),
               "bottom_narrow": (16.0, -94.0, -95.5), "bottom_wide": (18.0, -98.5, -100.0)}
CS_SHIELDS = {"TM1": [-60.0, -72.0, -84.0], "M3": [-92.5, -97.0, -101.5]}
CS_BOTTOM = -103.0
# Reference bottom plates leave the array on Metal2 under a grounded Metal3 strip, since
# on Metal3 they crossed under the top-plate spines and coupled to them.
REF_WIDTH = 0.5
REF_SHIELD_WIDTH = 1.6


def sampler_quadrant(sx, sy):
    """One quadrant of half-columns with its buses; p holds the upper left and lower right."""
    frame = Frame(sx, sy)
    side = sx * sy
    for k, x in enumerate(CS_COLUMNS):
        span = "wide" if k in CS_WIDE else "narrow"
        half_column(frame, x, CS_ROWS, CS_BUS[f"top_{span}"], CS_BUS[f"bottom_{span}"])
    for bus, y in CS_BUS.items():
        lower, upper, width = BUS_LAYERS[bus.split("_")[0]]
        served = [x for k, x in enumerate(CS_COLUMNS) if (k in CS_WIDE) == bus.endswith("wide")]
        if sy > 0:
            net = side_net(CS_NETS[bus], side)
            frame.wire(lower, served[0], y, abs(spine_x(net, side)), y, width)
            tap(net, lower, y, side)
        else:
            frame.wire(lower, min(served[0], CS_CROSSING[bus][0]), y, served[-1], y, width)


def crossing(bus):
    """Carry each side's lower bus across the axis to its own spines.

    The upper exit's vertical runs on down to the lower exit, so that both
    nets carry the same wire and cross each other once."""
    g, exit_p, exit_n = CS_CROSSING[bus]
    lower, upper, width = BUS_LAYERS[bus.split("_")[0]]
    low = min(exit_p, exit_n)
    for side, exit_y in ((P_SIDE, exit_p), (-P_SIDE, exit_n)):
        frame = Frame(side, 1)
        net = side_net(CS_NETS[bus], side)
        frame.wire(upper, -g, -CS_BUS[bus], -g, low, width)
        frame.cuts(lower, upper, -g, -CS_BUS[bus])
        frame.cuts(lower, upper, -g, exit_y)
        frame.wire(lower, -g, exit_y, abs(spine_x(net, side)), exit_y, width)
        tap(net, lower, exit_y, side)


def sampler_array():
    log("drawing the input capacitor array")
    for sx, sy in ((1, 1), (-1, 1), (-1, -1), (1, -1)):
        sampler_quadrant(sx, sy)

    # place the reference units at the centre, bottoms out along the middle row
    edge_x, edge_y = PITCH * 8.5, PITCH * 5
    for side in (-1, 1):
        frame = Frame(side, 1)
        net = side_net("refp", side)
        x = CS_COLUMNS[0]
        frame.unit(x, 0)
        frame.box("TM1", x - TM1_HALF, 0, x + TM1_HALF, PITCH)
        frame.cuts("M4", "M5", x, 0, 1, 5)
        frame.wire("M4", x, 0, edge_x + 6.0, 0)
        frame.stack("M2", "M4", edge_x + 6.0, 0)
        frame.wire("M2", edge_x + 6.0, 0, abs(spine_x(net, side)), 0, REF_WIDTH)
        tap(net, "M2", 0, side)

        # shield the exit from the spines above
        frame.wire("M3", edge_x + 6.0 + 1.6, 0, abs(spine_x(net, side)) - 1.6, 0, REF_SHIELD_WIDTH)
        tap("vss", "M3", 0, side)

    # fill the ring and the middle row with dummies
    dummy_ring(Frame(), edge_x, edge_y, -edge_y)
    for side in (-1, 1):
        frame = Frame(side, 1)
        for x in CS_COLUMNS[1:]:
            frame.unit(x, 0)
        frame.box("M5", CS_COLUMNS[1] - M5_HALF, -M5_HALF, edge_x, M5_HALF)
        frame.box("TM1", CS_COLUMNS[1] - TM1_HALF, -TM1_HALF, edge_x, TM1_HALF)

    # cross the lower buses over, with grounded shields between the pairs of exits
    for bus in CS_CROSSING:
        crossing(bus)
    for layer, heights in CS_SHIELDS.items():
        width = TM1_WIDTH if layer == "TM1" else LINE_WIDTH
        for y in heights:
            Frame().wire(layer, spine_x("vss", -1), y, spine_x("vss", 1), y, width)
            for side in (-1, 1):
                tap("vss", layer, y, side)


# integrator capacitor array: columns of 16 units per side, one dummy column on the axis
INT1_ROWS = 16
# C_AZ and Cf1 columns outwards from the axis. A grounded Metal5 strip in a wider gap
# parts the OTA input from the Cf1 plates, since any capacitance between the two
# bypasses C_AZ and lowers the integrator gain. A grounded TopMetal1 strip parts the
# summing node from the output loads, because capacitance from y1 to the summing node
# is not held with Cf1 and makes the integrator leak.
INT1_COLUMNS = [(8.0, "vg1p", "gaten"), (16.0, "vg1p", "gaten"), (24.0, "vg1p", "gaten"), (32.0, "vg1p", "gaten"),
                (42.0, "vg1p", "platep"), (50.0, "vg1p", "platep")]
INT1_SHIELD_X = 37.0
INT1_TOP_SHIELD_X = 56.0
INT1_TOP_BUS = {"vg1p": 8.0, "cmsp": 12.0}
INT1_BOTTOM_BUS = {"gaten": -6.0, "vss": -7.5, "platep": -9.0, "cmfb": -10.5, "cmfbp": -12.0}
INT1_OUTPUT_BUS = -16.0
# Outer columns, bottom up: 8 loads on y1p, 4 sense units to cmfb and 8 refresh units.
# Each group is (top net, bottom net, units, x offset of its bottom-plate riser); the
# top net None marks dummies with both plates on vss.
INT1_MIXED = {62.0: [("y1p", "vss", 8, -2.5), ("y1p", "cmfb", 4, 0.0), ("cmsp", "cmfbp", 4, 2.5)],
              70.0: [(None, "vss", 12, -2.5), ("cmsp", "cmfbp", 4, 2.5)]}
INT1_MIXED_X = max(INT1_MIXED)


def mixed_column(frame, x, groups, top_y, used):
    """One column of unit groups; plates of equal nets share a TopMetal1 strip, which TopMetal2 takes to its bus."""
    row = 1
    strips = []
    for top_net, bottom_net, count, offset in groups:
        first, last = row * PITCH, (row + count - 1) * PITCH
        for r in range(row, row + count):
            frame.unit(x, r * PITCH)
            frame.cuts("M4", "M5", x + offset, r * PITCH, 1, 5)
        frame.box("M5", x - M5_HALF, first - M5_HALF, x + M5_HALF, last + M5_HALF)
        frame.wire("M4", x + offset, last, x + offset, INT1_BOTTOM_BUS[bottom_net])
        frame.cuts("M3", "M4", x + offset, INT1_BOTTOM_BUS[bottom_net], 1, 2)
        used.setdefault(bottom_net, []).append(x + offset)
        if strips and strips[-1][0] == top_net:
            strips[-1][2] = last
        else:
            strips.append([top_net, first, last])
        row += count

    for top_net, first, last in strips:
        frame.box("TM1", x - TM1_HALF, first - TM1_HALF, x + TM1_HALF, last + TM1_HALF)
        if top_net is None:
            # tie the dummies' top plates to their grounded bottom plates beside the column
            frame.box("M5", x, last - 2.0, x + 5.0, last + 2.0)
            frame.cuts("M5", "TM1", x + 3.95, last, 2, 2)
            continue
        # y1p leaves downwards to the output bus, cmsp upwards to its top bus
        if top_net == "y1p":
            end_y, end = first, INT1_OUTPUT_BUS
        else:
            end_y, end = last, top_y + INT1_TOP_BUS[top_net]
        frame.wire("TM2", x, end_y, x, end, TM2_WIDTH)
        frame.cuts("TM1", "TM2", x, end_y)
        frame.cuts("TM1", "TM2", x, end)
        used.setdefault(top_net, []).append(x)


def int1_array(y_top):
    """Integrator capacitors below y_top; returns the bottom of their lowest bus."""
    log("drawing the integrator capacitor array")
    top_y = (INT1_ROWS + 1) * PITCH
    base = y_top - top_y - max(INT1_TOP_BUS.values()) - TM1_WIDTH
    edge_x = PITCH * math.ceil(INT1_MIXED_X / PITCH + 1)
    for side in (-1, 1):
        frame = Frame(side, 1, base)
        used = {}
        for x, top_net, bottom_net in INT1_COLUMNS:
            half_column(frame, x, INT1_ROWS, top_y + INT1_TOP_BUS[top_net], INT1_BOTTOM_BUS[bottom_net])
            used.setdefault(top_net, []).append(x)
            used.setdefault(bottom_net, []).append(x)
        frame.box("M5", INT1_SHIELD_X - 0.5, M5_HALF - 0.1, INT1_SHIELD_X + 0.5, top_y - M5_HALF + 0.1)
        frame.box("TM1", INT1_TOP_SHIELD_X - 1.0, TM1_HALF - 0.1, INT1_TOP_SHIELD_X + 1.0, top_y - TM1_HALF + 0.1)

        # build the outer columns of loads and common-mode capacitors
        for x, groups in INT1_MIXED.items():
            mixed_column(frame, x, groups, top_y, used)

        # run the buses out to the spines
        buses = [(net, top_y + y, "TM1", TM1_WIDTH) for net, y in INT1_TOP_BUS.items()]
        buses += [(net, y, "M3", LINE_WIDTH) for net, y in INT1_BOTTOM_BUS.items()]
        buses += [("y1p", INT1_OUTPUT_BUS, "TM1", TM1_WIDTH)]
        for net, y, layer, width in buses:
            name = side_net(net, side)
            frame.wire(layer, min(used[net]), y, abs(spine_x(name, side)), y, width)
            tap(name, layer, base + y, side)

    # surround with dummies and fill the axis column
    dummy_ring(Frame(1, 1, base), edge_x, top_y, 0)
    dummy_strip(Frame(1, 1, base), 0, 0, 0, top_y, ends=False)
    return base + INT1_OUTPUT_BUS - TM1_WIDTH



# transistor cells

# GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)

# Routing grid in nm
WIRE = 300  # Metal2 stubs, Metal3 tracks and via pads
TRACK_PITCH = 600
SPACE = 260  # kept between Metal2 shapes, above the 210 nm rule
VIA = 190
REACH = 700  # bars of short-channel switches beyond their diffusion
SWITCH_GAP = 1700  # leaves 0.3 um between bars that reach towards each other
PAD = 520  # Metal2 and Metal3 pads of stacked vias, for the 0.144 um2 area rule
AXIS = 450  # least distance of a one-sided stub from the mirror axis


def add_box(cell, layer, left, bottom, right, top):
    shape = cell.shapes(cell.layout().layer(*layer))
    shape.insert(pya.Box(int(left), int(bottom), int(right), int(top)))


def add_via(cell, lower, cut, upper, x, y):
    # Centre a square cut in two 300 nm pads
    half, cut_half = WIRE // 2, VIA // 2
    add_box(cell, lower, x - half, y - half, x + half, y + half)
    add_box(cell, cut, x - cut_half, y - cut_half, x + cut_half, y + cut_half)
    add_box(cell, upper, x - half, y - half, x + half, y + half)


class Placement:
    """Devices of one cell with the Metal1 bars that carry their terminals."""

    def __init__(self, cell):
        self.cell = cell
        self.terminals = []  # (net, Metal1 bar)

    def pcell(self, name, parameters, x, y, flip=False):
        layout = self.cell.layout()
        device = layout.create_cell(name, "SG13_dev", parameters)
        if flip:
            transformation = pya.Trans(pya.Trans.M90, int(x), int(y))
        else:
            transformation = pya.Trans(int(x), int(y))
        self.cell.insert(pya.CellInstArray(device.cell_index(), transformation))
        return device

    def mos(self, kind, width, length, fingers, nets, x, y, flip=False, facing=False):
        """One MOS PCell with its outer diffusions on a bar below it, the others above, the gates on top.

        nets is (outer, gate, inner); flip mirrors the device about its vertical centre line. A facing
        single-finger device has both bars below it, reaching away from each other, so that it is its
        own mirror image but for its nets."""
        finger_width = round(width * 1e9 / fingers)
        channel = round(length * 1e9)
        pitch = channel + 380
        drawn = fingers * pitch + 300
        self.pcell(kind, {"w": width, "l": length, "ng": fingers}, x + drawn if flip else x, y, flip)
        outer, gate, inner = nets
        cell = self.cell

        def span(left, size):
            # Place a local x range, mirrored when flipped
            return (x + drawn - left - size, x + drawn - left) if flip else (x + left, x + left + size)

        # Extend the stripes to their bars
        stripes = sorted(span(70 + k * pitch, 160)[0] for k in range(fingers + 1))
        if flip:
            stripes.reverse()
        for k, left in enumerate(stripes):
            if k % 2 == 0 or facing:
                add_box(cell, METAL1, left, y - 600, left + 160, y)
            else:
                add_box(cell, METAL1, left, y + finger_width, left + 160, y + finger_width + 600)

        # Outer and inner bars, at least one pad wide
        inner_bottom = y - 600 if facing else y + finger_width + 300
        for parity, bottom, net in ((0, y - 600, outer), (1, inner_bottom, inner)):
            chosen = sorted(stripes[parity::2])
            left, right = chosen[0], chosen[-1] + 160
            if right - left < WIRE:
                middle = (left + right) // 2
                left, right = middle - WIRE // 2, middle + WIRE // 2
            if channel < 500:
                # Reach past the device so that three stubs fit beside short gates
                if (parity == 0) != flip:
                    left = min(left, x - REACH)
                else:
                    right = max(right, x + drawn + REACH)
            bar = pya.Box(left, bottom, right, bottom + 300)
            add_box(cell, METAL1, bar.left, bar.bottom, bar.right, bar.top)
            self.terminals.append((net, bar))

        # Join the gates above the inner bar
        gates = sorted(span(340 + k * pitch, channel)[0] for k in range(fingers))
        bar_bottom = y + finger_width + 800
        for left in gates:
            add_box(cell, GATPOLY, left, y + finger_width, left + channel, bar_bottom)
        left, right = gates[0], gates[-1] + channel
        if right - left < WIRE:
            middle = (left + right) // 2
            left, right = middle - WIRE // 2, middle + WIRE // 2
        add_box(cell, GATPOLY, left, bar_bottom, right, bar_bottom + 400)
        count = max(1, (right - left - 140 + 180) // 400)
        start = (left + right) // 2 - (count * 400 - 240) // 2
        for k in range(count):
            add_box(cell, CONT, start + k * 400, bar_bottom + 120, start + k * 400 + 160, bar_bottom + 280)
        bar = pya.Box(left, bar_bottom + 50, right, bar_bottom + 350)
        add_box(cell, METAL1, bar.left, bar.bottom, bar.right, bar.top)
        self.terminals.append((gate, bar))
        return drawn

    def ntap(self, net, left, bottom, right, top):
        """An n+ tie in a well, drawn as diffusion under a contact row."""
        cell = self.cell
        add_box(cell, ACTIV, left, bottom, right, top)
        count = (right - left - 140 + 180) // 340
        start = (left + right) // 2 - (count * 340 - 180) // 2
        middle = (bottom + top) // 2
        for k in range(count):
            add_box(cell, CONT, start + k * 340, middle - 80, start + k * 340 + 160, middle + 80)
        bar = pya.Box(left + 20, middle - 150, right - 20, middle + 150)
        add_box(cell, METAL1, bar.left, bar.bottom, bar.right, bar.top)
        self.terminals.append((net, bar))

    def ptap(self, net, x, y, length):
        """The kit's substrate tie, a strip 0.78 um tall."""
        self.pcell("ptap1", {"w": length * 1e-9, "l": 0.78e-6}, x, y)
        bar = pya.Box(x + 160, y + 240, x + length - 160, y + 540)
        add_box(self.cell, METAL1, bar.left, bar.bottom, bar.right, bar.top)
        self.terminals.append((net, bar))

    def rhigh(self, length, bends, nets, x, y):
        """A folded rhigh turned to lie along x, both contacts at its right end."""
        layout = self.cell.layout()
        device = layout.create_cell("rhigh", "SG13_dev", {"w": 0.5e-6, "l": length, "b": bends})
        turn = pya.Trans(pya.Trans.R90, int(x), int(y))
        self.cell.insert(pya.CellInstArray(device.cell_index(), turn))
        pads = [shape.bbox().transformed(turn) for shape in device.shapes(layout.layer(*METAL1)).each()]
        pads.sort(key=lambda box: box.bottom)
        for index, (net, pad) in enumerate(zip(nets, pads)):
            # The lower bar reaches further, so that both stubs find a column
            middle = pad.center().y
            bar = pya.Box(pad.left, middle - 150, pad.left + (2 if index else 5) * WIRE, middle + 150)
            add_box(self.cell, METAL1, bar.left, bar.bottom, bar.right, bar.top)
            self.terminals.append((net, bar))
        return device.bbox().transformed(turn)


class Router:
    """Stubs from every terminal to one Metal3 track of its net in a channel across the cell.

    Stubs from below the channel run on Metal2, those from above it on Metal4."""

    def __init__(self, cell, left, right, pairs, quiet=(), loud=()):
        self.cell = cell
        self.mirror = {**{a: b for a, b in pairs}, **{b: a for a, b in pairs}}
        self.quiet, self.loud = set(quiet), set(loud)
        self.left, self.right = left, right
        self.metal2 = []  # (Box, net) of the stubs below the channel and the pins
        self.metal3 = []
        self.metal4 = []  # stubs above the channel
        self.channel = None
        self.tracks = {}  # net: y
        self.vias = {}  # net: x of each Via2
        self.pins = {}

    def free(self, shapes, box, net=None):
        grown = box.enlarged(pya.Vector(SPACE, SPACE))
        return not any(grown.overlaps(other) and not (net and other_net == net and box.overlaps(other))
                       for other, other_net in shapes)

    def apart(self, box, net):
        """Whether a quiet net's track keeps one empty track from every loud net's, or the reverse."""
        if net in self.quiet:
            others = self.loud
        elif net in self.loud:
            others = self.quiet
        else:
            return True
        grown = box.enlarged(pya.Vector(SPACE, TRACK_PITCH + SPACE))
        return not any(grown.overlaps(other) for other, other_net in self.metal3 if other_net in others)

    def assign_tracks(self, terminals, bottom, pins_left=(), pins_right=()):
        """Give each net the lowest track of the channel that its span leaves free; mirror pairs share one."""
        self.channel = bottom
        spans = {}
        for net, bar in terminals:
            low, high = self.reach(bar, net)
            left, right = spans.get(net, (low - WIRE // 2, high + WIRE // 2))
            spans[net] = (min(left, low - WIRE // 2), max(right, high + WIRE // 2))
        for net in pins_left:
            spans[net] = (self.left, spans[net][1])
        for net in pins_right:
            spans[net] = (spans[net][0], self.right)
        # Nets of the lower rows take the lower tracks, so that stubs from above and below rarely cross
        heights = {}
        for net, bar in terminals:
            heights.setdefault(net, []).append(bar.center().y)
        for net in sorted(spans, key=lambda each: sum(heights[each]) / len(heights[each])):
            if net in self.tracks:
                continue
            pair = [net]
            if net in self.mirror and self.mirror[net] in spans:
                pair.append(self.mirror[net])
            y = bottom
            while True:
                boxes = [pya.Box(spans[each][0], y - WIRE // 2, spans[each][1], y + WIRE // 2)
                         for each in pair]
                if len(boxes) == 2 and boxes[0].overlaps(boxes[1].enlarged(pya.Vector(SPACE, 0))):
                    pair, boxes = pair[:1], boxes[:1]
                if all(self.free(self.metal3, box) and self.apart(box, each) for box, each in zip(boxes, pair)):
                    break
                y += TRACK_PITCH
            for each, box in zip(pair, boxes):
                self.tracks[each] = y
                self.metal3.append((box, each))
        return max(self.tracks.values()) + WIRE

    def pin(self, net, side):
        """A Metal2 pad at the cell's left or right edge, on the net's track."""
        y = self.tracks[net]
        x = self.left + WIRE // 2 if side == "left" else self.right - WIRE // 2
        add_via(self.cell, METAL2, VIA2, METAL3, x, y)
        # Make the pad long enough for the Metal2 area rule
        inner = x + WIRE + WIRE // 2 if side == "left" else x - WIRE - WIRE // 2
        box = pya.Box(min(x - WIRE // 2, inner), y - WIRE // 2, max(x + WIRE // 2, inner), y + WIRE // 2)
        add_box(self.cell, METAL2, box.left, box.bottom, box.right, box.top)
        self.metal2.append((box, net))
        self.vias.setdefault(net, []).append(x)
        self.pins.setdefault(net, []).append(box)
        layout = self.cell.layout()
        self.cell.shapes(layout.layer(*METAL2_PIN)).insert(box)
        label = pya.Text(net, pya.Trans(box.center().x, box.center().y))
        self.cell.shapes(layout.layer(*METAL2_LABEL)).insert(label)

    def stub_box(self, x, bar, net):
        # Reach over the taller via pads of the stubs from above
        y0, y1 = sorted((bar.center().y, self.tracks[net]))
        if y1 - y0 < 2 * WIRE:
            y0, y1 = (y0 + y1) // 2 - WIRE, (y0 + y1) // 2 + WIRE
        reach = PAD // 2 if self.upper(bar) else WIRE // 2
        return pya.Box(x - WIRE // 2, y0 - reach, x + WIRE // 2, y1 + reach)

    def upper(self, bar):
        return bar.center().y > self.channel

    def layer_shapes(self, bar):
        return self.metal4 if self.upper(bar) else self.metal2

    def shared(self, bar, net):
        # Stubs of one net may merge on Metal2, but the via pads of Metal4 stubs would leave notches
        return None if self.upper(bar) else net

    def reach(self, bar, net):
        """The x range open to a stub on this bar.

        Nets of one side keep off the axis, so that they can share a track with their mirror."""
        low, high = bar.left + WIRE // 2, bar.right - WIRE // 2
        if net in self.mirror and bar.center().x < 0 and low <= -AXIS:
            high = min(high, -AXIS)
        if net in self.mirror and bar.center().x > 0 and high >= AXIS:
            low = max(low, AXIS)
        return low, high

    def candidates(self, bar, net):
        # Centre first, then outwards in 20 nm steps
        low, high = self.reach(bar, net)
        middle = low + (high - low) // 10 * 5
        steps = range(0, (high - low) // 2 + 20, 20)
        for step in steps:
            for x in (middle - step, middle + step):
                if low <= x <= high:
                    yield x

    def route(self, terminals):
        """Route mirror pairs of terminals together, the narrowest bars first."""
        pending = list(terminals)
        pending.sort(key=lambda item: item[1].width())
        done = set()
        for index, (net, bar) in enumerate(pending):
            if index in done:
                continue
            done.add(index)
            mirrored = pya.Box(-bar.right, bar.bottom, -bar.left, bar.top)
            partner = next((k for k, (other, other_bar) in enumerate(pending)
                            if k not in done and other_bar == mirrored and bar.center().x != 0
                            and other in (net, self.mirror.get(net, net))), None)
            if partner is not None:
                done.add(partner)
            # Give a bar that spans the axis evenly a stub on either side of it
            both_sides = mirrored == bar and bar.right >= AXIS + WIRE
            placed = False
            for x in self.candidates(bar, net):
                if both_sides and x < AXIS:
                    continue
                box = self.stub_box(x, bar, net)
                if not self.free(self.layer_shapes(bar), box, self.shared(bar, net)):
                    continue
                if partner is not None:
                    partner_net = pending[partner][0]
                    partner_box = self.stub_box(-x, mirrored, partner_net)
                    if box.overlaps(partner_box.enlarged(pya.Vector(SPACE, SPACE))):
                        continue
                    if not self.free(self.layer_shapes(mirrored), partner_box, self.shared(mirrored, partner_net)):
                        continue
                    self.stub(-x, mirrored, partner_net, partner_box)
                if both_sides:
                    other_box = self.stub_box(-x, bar, net)
                    if not self.free(self.layer_shapes(bar), other_box, self.shared(bar, net)):
                        continue
                    self.stub(-x, bar, net, other_box)
                self.stub(x, bar, net, box)
                placed = True
                break
            if not placed:
                raise RuntimeError(f"no free column for {net} at {bar}")

        # Draw the tracks across their stubs and pins
        for net, y in self.tracks.items():
            xs = self.vias[net]
            left, right = min(xs) - WIRE // 2, max(xs) + WIRE // 2
            if right - left < 2 * WIRE:
                left, right = (left + right) // 2 - WIRE, (left + right) // 2 + WIRE
            add_box(self.cell, METAL3, left, y - WIRE // 2, right, y + WIRE // 2)

    def stub(self, x, bar, net, box):
        """Metal2 from a terminal below the channel, Metal4 from one above it."""
        y, track = bar.center().y, self.tracks[net]
        add_via(self.cell, METAL1, VIA1, METAL2, x, y)
        if self.upper(bar):
            # Stack up to Metal4, with pads long enough for the area rule
            add_box(self.cell, METAL2, x - WIRE // 2, y - PAD // 2, x + WIRE // 2, y + PAD // 2)
            add_via(self.cell, METAL2, VIA2, METAL3, x, y)
            add_box(self.cell, METAL3, x - WIRE // 2, y - PAD // 2, x + WIRE // 2, y + PAD // 2)
            add_via(self.cell, METAL3, VIA3, METAL4, x, y)
            add_via(self.cell, METAL3, VIA3, METAL4, x, track)
            add_box(self.cell, METAL4, box.left, min(y, track) - WIRE // 2,
                    box.right, max(y, track) + WIRE // 2)
            self.metal4.append((box, net))
        else:
            add_via(self.cell, METAL2, VIA2, METAL3, x, track)
            add_box(self.cell, METAL2, box.left, min(y, track) - WIRE // 2,
                    box.right, max(y, track) + WIRE // 2)
            self.metal2.append((box, net))
        self.vias.setdefault(net, []).append(x)


def place_row(place, devices, y, gap=800):
    """Place MOS PCells left to right, centred on x = 0, outer bars starting at y. Returns the row's top."""
    widths = [fingers * (round(length * 1e9) + 380) + 300 for kind, width, length, fingers, nets in devices]
    x = -(sum(widths) + gap * (len(devices) - 1)) // 2
    top = y
    for (kind, width, length, fingers, nets), drawn in zip(devices, widths):
        middle = x + drawn // 2
        place.mos(kind, width, length, fingers, nets, x, y + 600,
                  flip=middle > 0, facing=middle == 0 and fingers == 1)
        x += drawn + gap
        top = max(top, y + 600 + round(width * 1e9 / fingers) + 1200)
    return top


def row_extent(devices, gap=800):
    widths = [fingers * (round(length * 1e9) + 380) + 300 for kind, width, length, fingers, nets in devices]
    return (sum(widths) + gap * (len(devices) - 1)) // 2


def fitted(draw, layout, name):
    """Draw once on a scratch layout to size the routing channel, then for real."""
    print(f"drawing {name}", file=sys.stderr)
    scratch = pya.Layout()
    scratch.dbu = layout.dbu
    needed = draw(scratch, name, 30000)[2]
    cell, pins, _ = draw(layout, name, needed)
    return cell, pins


def draw_ota1(layout, name="eb_ota1"):
    """OTA1 of the first integrator, eb_ota with branch=2, p path on the left and n path on the right."""
    return fitted(ota1, layout, name)


def ota1(layout, name, channel_height):
    cell = layout.create_cell(name)
    place = Placement(cell)
    um = 1e-6

    # Rows of the p-half and n-half, each listed left to right
    sinks = [("nmos", 8 * um, 8 * um, 4, ("vss", "cmfb", "foldp")),
             ("nmos", 8 * um, 8 * um, 4, ("vss", "cmfb", "foldn"))]
    cascodes_n = [("nmos", 2 * um, 8 * um, 1, ("vss", "vbcm", "vbcm")),
                  ("nmos", 6 * um, 6 * um, 2, ("foldp", "vcn", "outp")),
                  ("nmos", 3 * um, 6 * um, 1, ("dropn", "vcn", "vcn")),
                  ("nmos", 6 * um, 6 * um, 2, ("foldn", "vcn", "outn")),
                  ("nmos", 2 * um, 8 * um, 1, ("vss", "vbcm", "vcp"))]
    pair = [("pmos", 8 * um, 1 * um, 2, ("tail", "inn", "foldp")),
            ("pmos", 8 * um, 1 * um, 2, ("tail", "inp", "foldn")),
            ("pmos", 8 * um, 1 * um, 2, ("tail", "inp", "foldn")),
            ("pmos", 8 * um, 1 * um, 2, ("tail", "inn", "foldp"))]
    cascodes_p = [("pmos", 3 * um, 2 * um, 2, ("srcp", "vcp", "outp")),
                  ("pmos", 3 * um, 4 * um, 2, ("vdd", "ibias", "srcp")),
                  ("pmos", 3 * um, 4 * um, 2, ("vdd", "ibias", "ibias")),
                  ("pmos", 1.5 * um, 2 * um, 1, ("dropp", "vcp", "vcp")),
                  ("pmos", 3 * um, 4 * um, 2, ("vdd", "ibias", "ibias")),
                  ("pmos", 3 * um, 4 * um, 2, ("vdd", "ibias", "srcn")),
                  ("pmos", 3 * um, 2 * um, 2, ("srcn", "vcp", "outn"))]
    mirrors = [("pmos", 1.5 * um, 4 * um, 1, ("vdd", "ibias", "vbcm")),
               ("pmos", 9 * um, 4 * um, 6, ("vdd", "ibias", "tail")),
               ("pmos", 9 * um, 4 * um, 6, ("vdd", "ibias", "tail")),
               ("pmos", 1.5 * um, 4 * um, 1, ("vdd", "ibias", "vcn"))]
    body = max(row_extent(row) for row in (sinks, cascodes_n, pair, cascodes_p, mirrors))

    # Sink-side cascode bias resistor along the bottom, over the substrate
    resistor = place.rhigh(60 * um, 7, ("vss", "dropn"), 30285, 200)

    # Substrate ties and the NMOS rows from the bottom up
    y = resistor.top + 1000
    place.ptap("vss", -body, y, 2 * body)
    y = place_row(place, sinks, y + 1400)
    y = place_row(place, sinks, y + 400)
    place.ptap("vss", -body, y + 400, 2 * body)
    y = place_row(place, cascodes_n, y + 1800)
    channel = y + 800
    y = channel + channel_height

    # Input pair in its own well, tied to the tail
    well_bottom = y
    pair_half = row_extent(pair)
    place.ntap("tail", -pair_half - 1800, y + 800, -pair_half - 800, y + 6400)
    place.ntap("tail", pair_half + 800, y + 800, pair_half + 1800, y + 6400)
    y = place_row(place, pair, y + 1000)
    add_box(cell, NWELL, -pair_half - 2400, well_bottom, pair_half + 2400, y + 200)

    # PMOS mirrors and cascodes in the supply well
    well_bottom = y + 2200
    y = place_row(place, cascodes_p, well_bottom + 600)
    y = place_row(place, mirrors, y + 400)
    place.ntap("vdd", -body, y + 400, body, y + 1180)

    # Source-side cascode bias resistor along the top, in the supply well
    resistor = place.rhigh(50 * um, 7, ("vdd", "dropp"), 25285, y + 2000)
    add_box(cell, NWELL, -body - 400, well_bottom, body + 400, resistor.top + 800)
    edge = body + 1600

    # Route and pin
    pairs = [("foldp", "foldn"), ("outp", "outn"), ("srcp", "srcn"), ("inp", "inn")]
    both = ["vdd", "vss", "ibias", "cmfb", "vbcm"]
    router = Router(cell, -edge, edge, pairs)
    top = router.assign_tracks(place.terminals, channel + 300, pins_left=both + ["outp", "inn"],
                               pins_right=both + ["outn", "inp"])
    if top > channel + channel_height:
        raise RuntimeError("the channel is too small")
    for net in both + ["outp", "inn"]:
        router.pin(net, "left")
    for net in both + ["outn", "inp"]:
        router.pin(net, "right")
    router.route(place.terminals)
    return cell, router.pins, top - channel


def mirrored(devices, pairs):
    """The n-side half of a row: the p-side half reversed with its nets swapped."""
    swap = {**{a: b for a, b in pairs}, **{b: a for a, b in pairs}}
    return [(kind, width, length, fingers, tuple(swap.get(net, net) for net in nets))
            for kind, width, length, fingers, nets in reversed(devices)]


def switch_cell(layout, name, channel_height, pmos, nmos, pairs, pins_left, pins_right, quiet=(), loud=()):
    """One row of PMOS over one row of NMOS, a routing channel between them, wells tied at both ends.

    Tracks of quiet nets keep one empty track, or a track of a net that is neither, from those of loud nets."""
    cell = layout.create_cell(name)
    place = Placement(cell)
    half = max(row_extent(pmos, SWITCH_GAP), row_extent(nmos, SWITCH_GAP)) + REACH + 400

    # Substrate tie and NMOS row
    place.ptap("vss", -half, 0, 2 * half)
    y = place_row(place, nmos, 1400, SWITCH_GAP)
    channel = y + 800

    # PMOS row and its well tie
    well_bottom = channel + channel_height
    y = place_row(place, pmos, well_bottom + 600, SWITCH_GAP)
    place.ntap("vdd", -half, y + 400, half, y + 1180)
    add_box(cell, NWELL, -half - 400, well_bottom, half + 400, y + 1580)

    # Route and pin
    edge = half + 1200
    router = Router(cell, -edge, edge, pairs, quiet, loud)
    top = router.assign_tracks(place.terminals, channel + 300,
                               pins_left=pins_left, pins_right=pins_right)
    if top > channel + channel_height:
        raise RuntimeError("the channel is too small")
    for net in pins_left:
        router.pin(net, "left")
    for net in pins_right:
        router.pin(net, "right")
    router.route(place.terminals)
    return cell, router.pins, top - channel


def nmos_switch(width, nets, fingers=1):
    return ("nmos", width * 1e-6, 0.13e-6, fingers, nets)


def pmos_switch(width, nets, fingers=1):
    return ("pmos", width * 1e-6, 0.13e-6, fingers, nets)


SAMPLER_PAIRS = [("topp", "topn"), ("topp_b", "topn_b"), ("inp", "inn"), ("inp_b", "inn_b"),
                 ("refp", "refn"), ("dacp", "dacn"), ("dacp_b", "dacn_b")]
INT1_PAIRS = [("topp", "topn"), ("vg1p", "vg1n"), ("platep", "platen"), ("y1p", "y1n"), ("gaten", "gatep"),
              ("cmsp", "cmsn"), ("cmfbp", "cmfbn")]
SHARED = ["vdd", "vss"]


def sampler_top(layout, name, channel_height):
    """Switches on the top plates of the input capacitors: span, park, share and purge."""
    pmos = [pmos_switch(4, ("topp", "span", "topp_b"), 2)]
    nmos = [nmos_switch(0.5, ("vcm", "span", "topp_b")), nmos_switch(2, ("topp", "span_b", "topp_b"), 2),
            nmos_switch(0.5, ("vcm", "purge", "topp"))]
    pmos = pmos + [pmos_switch(1, ("topp", "share_b", "topn"))] + mirrored(pmos, SAMPLER_PAIRS)
    nmos = nmos + [nmos_switch(0.5, ("topp", "share", "topn"))] + mirrored(nmos, SAMPLER_PAIRS)
    both = SHARED + ["vcm", "span", "span_b", "share", "share_b", "purge"]
    return switch_cell(layout, name, channel_height, pmos, nmos, SAMPLER_PAIRS,
                       both + ["topp", "topp_b"], both + ["topn", "topn_b"])


def sampler_bottom(layout, name, channel_height):
    """Span gates and grounding switches on the bottom plates of the switched input units."""
    pmos = [pmos_switch(24, ("inp", "span", "inp_b"), 8)]
    nmos = [nmos_switch(0.5, ("vss", "span", "inp_b")), nmos_switch(12, ("inp", "span_b", "inp_b"), 4)]
    pmos = pmos + mirrored(pmos, SAMPLER_PAIRS)
    nmos = nmos + mirrored(nmos, SAMPLER_PAIRS)
    both = SHARED + ["span", "span_b"]
    return switch_cell(layout, name, channel_height, pmos, nmos, SAMPLER_PAIRS,
                       both + ["inp", "inp_b"], both + ["inn", "inn_b"])


def sampler_reference(layout, name, channel_height):
    """Plate selection of the reference capacitors between the excitation pins."""
    pmos = [pmos_switch(1, ("exn", "dacp", "refp")), pmos_switch(1, ("exp", "dacp_b", "refp"))]
    nmos = [nmos_switch(0.5, ("exn", "dacp_b", "refp")), nmos_switch(0.5, ("exp", "dacp", "refp"))]
    pmos = pmos + mirrored(pmos, SAMPLER_PAIRS)
    nmos = nmos + mirrored(nmos, SAMPLER_PAIRS)
    both = SHARED + ["exp", "exn"]
    return switch_cell(layout, name, channel_height, pmos, nmos, SAMPLER_PAIRS,
                       both + ["refp", "dacp", "dacp_b"], both + ["refn", "dacn", "dacn_b"])


# Integrator 1's held nodes, whose tracks keep one track from the phases that switch
# them. Beside the summing nodes and outputs, the az1_b track coupled 4 to 5 fF into
# each, and its edge reached them while the autozero switches were still closing.
INT1_QUIET = ["topp", "topn", "vg1p", "vg1n", "platep", "platen", "y1p", "y1n", "gaten", "gatep"]


def int1_summing(layout, name, channel_height):
    """Switches on the summing nodes of integrator 1: transfer, VCM tie and Cf1 reset."""
    pmos = [pmos_switch(1, ("topp", "transfer1_b", "vg1p")), pmos_switch(0.5, ("platep", "reset_b", "vg1p"))]
    nmos = [nmos_switch(1, ("topp", "transfer1", "vg1p")), nmos_switch(0.5, ("vcm", "az1", "vg1p")),
            nmos_switch(0.5, ("platep", "reset", "vg1p"))]
    pmos = pmos + mirrored(pmos, INT1_PAIRS)
    nmos = nmos + mirrored(nmos, INT1_PAIRS)
    both = SHARED + ["vcm", "transfer1", "transfer1_b", "az1", "reset", "reset_b"]
    return switch_cell(layout, name, channel_height, pmos, nmos, INT1_PAIRS,
                       both + ["topp", "vg1p", "platep"], both + ["topn", "vg1n", "platen"],
                       INT1_QUIET, ["transfer1", "transfer1_b", "az1", "reset", "reset_b"])


def int1_output(layout, name, channel_height):
    """Switches at the outputs of integrator 1: Cf1 hold and autozero feedback."""
    pmos = [pmos_switch(1, ("platep", "hold1", "y1p"))]
    nmos = [nmos_switch(1, ("platep", "hold1_b", "y1p")), nmos_switch(0.5, ("gaten", "az1", "y1p"))]
    pmos = pmos + mirrored(pmos, INT1_PAIRS)
    nmos = nmos + mirrored(nmos, INT1_PAIRS)
    both = SHARED + ["hold1", "hold1_b", "az1"]
    return switch_cell(layout, name, channel_height, pmos, nmos, INT1_PAIRS,
                       both + ["platep", "y1p", "gaten"], both + ["platen", "y1n", "gatep"],
                       INT1_QUIET, ["hold1", "hold1_b", "az1"])


def int1_cmfb(layout, name, channel_height):
    """Switches of the switched-capacitor common-mode feedback and its warm-up initialisation."""
    pmos = [pmos_switch(0.3, ("vcm", "sample2_b", "cmsp")), pmos_switch(0.3, ("y1p", "integrate2_b", "cmsp")),
            pmos_switch(0.3, ("vbcm", "sample2_b", "cmfbp")), pmos_switch(0.3, ("cmfb", "integrate2_b", "cmfbp"))]
    nmos = [nmos_switch(0.3, ("vcm", "sample2", "cmsp")), nmos_switch(0.3, ("y1p", "integrate2", "cmsp")),
            nmos_switch(0.3, ("vbcm", "sample2", "cmfbp")), nmos_switch(0.3, ("cmfb", "integrate2", "cmfbp"))]
    pmos = [pmos_switch(0.5, ("vcm", "init_b", "y1p"))] + pmos
    nmos = [nmos_switch(0.5, ("vcm", "init", "y1p"))] + nmos
    pmos = pmos + [pmos_switch(0.3, ("vbcm", "init_b", "cmfb"))] + mirrored(pmos, INT1_PAIRS)
    nmos = nmos + [nmos_switch(0.3, ("vbcm", "init", "cmfb"))] + mirrored(nmos, INT1_PAIRS)
    both = SHARED + ["vcm", "vbcm", "cmfb", "integrate2", "integrate2_b", "sample2", "sample2_b", "init", "init_b"]

    # Keep the phase tracks off the plates of the common-mode capacitors. Next to the
    # track of cmfbp, sample2_b coupled 4.8 fF into each refresh capacitor as it
    # opened, and the loop held y1 about 9 mV below VCM to return that charge.
    quiet = ["cmsp", "cmsn", "cmfbp", "cmfbn", "cmfb"]
    loud = ["integrate2", "integrate2_b", "sample2", "sample2_b", "init", "init_b"]
    return switch_cell(layout, name, channel_height, pmos, nmos, INT1_PAIRS,
                       both + ["y1p", "cmsp", "cmfbp"], both + ["y1n", "cmsn", "cmfbn"], quiet, loud)


def draw_sampler_top(layout, name="eb_sampler_top"):
    return fitted(sampler_top, layout, name)


def draw_sampler_bottom(layout, name="eb_sampler_bottom"):
    return fitted(sampler_bottom, layout, name)


def draw_sampler_reference(layout, name="eb_sampler_reference"):
    return fitted(sampler_reference, layout, name)


def draw_int1_summing(layout, name="eb_int1_summing"):
    return fitted(int1_summing, layout, name)


def draw_int1_output(layout, name="eb_int1_output"):
    return fitted(int1_output, layout, name)


def draw_int1_cmfb(layout, name="eb_int1_cmfb"):
    return fitted(int1_cmfb, layout, name)


# cell placement
OTA_NETS = {"inp": "gatep", "inn": "gaten", "outp": "y1p", "outn": "y1n"}
ROW_GAP = 4.0
FAN_PITCH = 2.4
FAN_START = 0.8
FAN_STEP = 0.7
PIN_WIDTH = 0.3
# summing nodes and OTA inputs, which get two free tracks on each side of their runs
SENSITIVE = {"topp", "topn", "vg1p", "vg1n", "gaten", "gatep"}


def place_cell(draw, y_top, names=None):
    """Place a cell below y_top and fan its pins out to their spines; returns the bottom of what was drawn.

    Pins sit 0.6 um apart on the cell's sides. Each one steps out on Metal2,
    moves on Metal3 to a track of its own 2.4 um from the next, and runs on
    Metal2 to its spine, so that long runs of different nets stay apart."""
    cell, pins = draw(layout)
    box = cell.dbbox()
    sides = {-1: [], 1: []}
    for net, boxes in pins.items():
        for pin in boxes:
            pin = pin.to_dtype(layout.dbu)
            sides[-1 if pin.center().x < 0 else 1].append((pin.center().y, (names or {}).get(net, net), pin))
    centre = round(sum(y for entries in sides.values() for y, _, _ in entries) / sum(map(len, sides.values())), 1)
    targets = {}
    for side, entries in sides.items():
        entries.sort(key=lambda entry: entry[0])
        slots = [0]
        for (_, below, _), (_, net, _) in zip(entries, entries[1:]):
            slots.append(slots[-1] + (3 if SENSITIVE & {below, net} else 1))
        targets[side] = [centre + (slot - slots[-1] / 2) * FAN_PITCH for slot in slots]
    reach = [y for ys in targets.values() for y in ys]
    dy = round(y_top - max(box.top, max(reach) + 1.0), 1)
    log(f"placing {cell.name}, {box.width():.1f} x {box.height():.1f} um")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, dy)))

    # fan out each side, outer steps for the pins nearest the middle
    for side, entries in sides.items():
        count = len(entries)
        down = [target <= y for (y, _, _), target in zip(entries, targets[side])]
        if down != sorted(down, reverse=True):
            raise RuntimeError(f"{cell.name}: pins too far apart to fan out")
        frame = Frame(side, 1, dy)
        for i, ((y, net, pin), target) in enumerate(zip(entries, targets[side])):
            step = FAN_START + (i * FAN_STEP if down[i] else FAN_STEP / 2 + (count - 1 - i) * FAN_STEP)
            x = abs(pin.left if side < 0 else pin.right) + step
            frame.box("M2", x - step, y - PIN_WIDTH / 2, x, y + PIN_WIDTH / 2)
            if abs(target - y) < 0.6:
                frame.wire("M2", x, y, x, target, PIN_WIDTH)
            else:
                frame.cuts("M2", "M3", x, y)
                frame.wire("M3", x, y, x, target, PIN_WIDTH)
                frame.cuts("M2", "M3", x, target)
            frame.wire("M2", x, target, abs(spine_x(net, side)), target, PIN_WIDTH)
            tap(net, "M2", dy + target, side)
    return dy + min(box.bottom, min(reach) - 1.0)


PORTS = ("vdd vss inp inn exp exn y1p y1n vcm ibias hold1 hold1_b az1 reset reset_b share share_b "
         "purge purge_b transfer1 transfer1_b sample2 sample2_b integrate2 integrate2_b dacp dacp_b dacn "
         "dacn_b span span_b init init_b").split()


def label_ports(bottom):
    """Label each port on its spine; ports that nothing inside uses get a stub below the block."""
    unused = [net for net in PORTS if not any(key[0] == net for key in spine_reach)]
    for net in PORTS:
        if net in unused:
            x, y = 2.0 * (unused.index(net) - (len(unused) - 1) / 2), bottom - 2.0
            Frame().wire("M4", x, y - 0.5, x, y + 0.5, SPINE_WIDTH)
        else:
            side = 1 if MIRROR.get(net, "") in SPINES + INNER_SPINES else -1
            low, high = spine_reach[(net, side)]
            x, y = spine_x(net, side), (low + high) / 2
        top.shapes(layout.layer(LAYERS["M4"][0], LABEL_PURPOSE)).insert(pya.DText(net, x, y))


def main():
    sampler_array()

    # stack the switch rows, the integrator array and OTA1 below it
    y = CS_BOTTOM
    for draw in (draw_sampler_top, draw_sampler_bottom, draw_sampler_reference, draw_int1_summing):
        y = place_cell(draw, y) - ROW_GAP
    y = int1_array(y) - ROW_GAP
    for draw in (draw_int1_output, draw_int1_cmfb):
        y = place_cell(draw, y) - ROW_GAP
    y = place_cell(draw_ota1, y, OTA_NETS)

    draw_spines()
    label_ports(y)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    log(f"wrote {OUTPUT}")


main()
