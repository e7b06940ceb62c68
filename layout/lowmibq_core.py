#!/usr/bin/env python3
import argparse
import math
import os
import sys
import time

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python/pycell4klayout-api/source/python"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
import gen_c_array

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
    "MIM": (36, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

ly = db.Layout()
ly.dbu = 0.001


def dbu(value):
    return int(round(value * 1000))


def layer(name):
    return ly.layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)),
                                           dbu(max(x1, x2)), dbu(max(y1, y2))))


def wire(cell, name, x1, y1, x2, y2, width=0.3):
    # centre-line wire, horizontal or vertical, with square ends
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        rect(cell, name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        rect(cell, name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def label(cell, name, text, x, y):
    cell.shapes(ly.layer(*TEXT[name])).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))


# cut size, cut pitch, lower and upper metal enclosure
CUT_RULES = {
    "Via1": (0.19, 0.45, 0.105), "Via2": (0.19, 0.45, 0.105), "Via3": (0.19, 0.45, 0.105),
    "Via4": (0.19, 0.45, 0.105), "TopVia1": (0.42, 0.84, 0.42), "TopVia2": (0.9, 1.96, 0.5),
}


def via(cell, bottom, top, x, y, columns=1, rows=1):
    # stacked vias centred on (x, y), with a pad on every metal in between
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last):
        cut = CUTS[level]
        size, pitch, enclosure = CUT_RULES[cut]
        span_x = size + (columns - 1) * pitch
        span_y = size + (rows - 1) * pitch
        for column in range(columns):
            for row in range(rows):
                cx = x - span_x / 2 + size / 2 + column * pitch
                cy = y - span_y / 2 + size / 2 + row * pitch
                rect(cell, cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        lower = 0.1 if cut == "TopVia1" else enclosure
        pads = [(METALS[level], lower), (METALS[level + 1], enclosure)]
        for metal, margin in pads:
            half_x = max(span_x / 2 + margin, 0.2)
            half_y = max(span_y / 2 + margin, 0.2)
            if metal == "TopMetal1":
                half_x, half_y = max(half_x, 0.82), max(half_y, 0.82)
            if metal == "TopMetal2":
                half_x, half_y = max(half_x, 1.0), max(half_y, 1.0)
            rect(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def poly_contact(cell, x1, x2, y):
    # contact row on a gate extension, centred at height y
    count = max(1, int((x2 - x1 - 0.14 + 0.18) / 0.34))
    span = 0.16 + (count - 1) * 0.34
    start = (x1 + x2) / 2 - span / 2
    for index in range(count):
        cx = start + index * 0.34
        rect(cell, "Cont", cx, y - 0.08, cx + 0.16, y + 0.08)


_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        cell = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"kit cell {name} {params} not found")
        _pcells[key] = cell
    return _pcells[key]


def place(parent, child, x, y, mirror_y=False, mirror_x=False):
    if mirror_y:
        trans = db.Trans(db.Trans.M0, dbu(x), dbu(y))
    elif mirror_x:
        trans = db.Trans(db.Trans.M90, dbu(x), dbu(y))
    else:
        trans = db.Trans(dbu(x), dbu(y))
    parent.insert(db.CellInstArray(child.cell_index(), trans))


class Mos:
    # a kit device at (x, y), w along y; strips and gates counted from the left

    def __init__(self, cell, kind, w, l, ng, x, y):
        self.device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        place(cell, self.device, x, y)
        self.cell, self.x, self.y = cell, x, y
        self.l, self.ng = l, ng
        self.height = w / ng
        self.pitch = l + 0.38
        self.top, self.bottom = y + self.height, y

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate(self, index):
        return self.x + 0.34 + index * self.pitch, self.x + 0.34 + index * self.pitch + self.l

    def gate_bar(self, side):
        # poly extensions joined by one bar with contacts, returns the bar centre height
        if side == "top":
            y1, y2 = self.top + 0.18, self.top + 0.62
            centre = y2 - 0.22
        else:
            y1, y2 = self.bottom - 0.62, self.bottom - 0.18
            centre = y1 + 0.22
        left, right = self.gate(0)[0], self.gate(self.ng - 1)[1]
        for index in range(self.ng):
            g1, g2 = self.gate(index)
            rect(self.cell, "GatPoly", g1, y1, g2, y2)
        rect(self.cell, "GatPoly", left, centre - 0.22, right, centre + 0.22)
        for index in range(self.ng):
            g1, g2 = self.gate(index)
            poly_contact(self.cell, g1, g2, centre)
        rect(self.cell, "Metal1", left, centre - 0.15, right, centre + 0.15)
        return centre

    def strap(self, index):
        # the kit's strip widened to take a Via1
        x = self.strip(index)
        rect(self.cell, "Metal1", x - 0.15, self.bottom, x + 0.15, self.top)
        return x

    def drop(self, index, y_track):
        # strip to a horizontal track: Via1 on the strip, Metal2 down or up, via at the track
        x = self.strap(index)
        y_from = self.top - 0.35 if y_track > self.top else self.bottom + 0.35
        via(self.cell, "Metal1", "Metal2", x, y_from)
        wire(self.cell, "Metal2", x, y_from, x, y_track)
        via(self.cell, "Metal2", "Metal3", x, y_track)


def plate_inset(side):
    # the kit centres the top plate's via grid on the MIM, so the top plate's inset moves
    # with the side, from -0.06 to 0.57 um
    plate = pcell("cmim", w=f"{side}u", l=f"{side}u")
    return plate.dbbox_per_layer(layer("TopMetal1")).left


# floorplan: the array sets the width, the OTAs' outer columns land on the side buses
ARRAY_ROWS = 6
DUMMY_WIDTH = 4.0
# the unit gap keeps neighbouring top plates 1.64 um apart (TM1.b) at any side
UNIT_GAP = max(1.2, math.ceil((1.64 - 2 * plate_inset(gen_c_array.UNIT_UM)) * 100 - 1e-6) / 100)
RING_GAP = 1.6
PLANE_MARGIN = 3.5
ARRAY_COLUMNS = (gen_c_array.C1_UNITS + gen_c_array.C2_UNITS) // ARRAY_ROWS
ARRAY_PITCH = gen_c_array.UNIT_UM + UNIT_GAP
ARRAY_HALF_X = (ARRAY_COLUMNS * ARRAY_PITCH - UNIT_GAP) / 2 + RING_GAP + DUMMY_WIDTH + PLANE_MARGIN
ARRAY_HALF_Y = (ARRAY_ROWS * ARRAY_PITCH - UNIT_GAP) / 2 + RING_GAP + DUMMY_WIDTH + PLANE_MARGIN
DIVIDER_X = max(130.0, ARRAY_HALF_X + 7.0)
RAIL_RIGHT = DIVIDER_X + 13.5


# pseudo-resistor stack: nine wells in a row, node m in well m
WELL_PITCH = 7.6
STACK_BAND_TOP = (3.25, 3.55)
STACK_ROW_PITCH = 5.6


def stack_well(cell, x0, flip, left, right):
    def y(value):
        return 3.0 - value if flip else value

    def box(name, x1, y1, x2, y2):
        rect(cell, name, x0 + x1, y(y1), x0 + x2, y(y2))

    device = pcell("pmos", w="3u", l="1u", ng=1)
    for present, dx, gs_strip, drain_strip, gate in (
            (left, 0.0, 0.15, 1.53, (0.34, 1.34)),
            (right, 3.44, 4.97, 3.59, (3.78, 4.78))):
        if not present:
            continue
        if flip:
            place(cell, device, x0 + dx, 3.0, mirror_y=True)
        else:
            place(cell, device, x0 + dx, 0.0)
        # drain to the bus band, gate and source to the link band
        box("Metal1", drain_strip - 0.08, 1.0, drain_strip + 0.08, 3.55)
        box("Metal1", gs_strip - 0.08, -0.55, gs_strip + 0.08, 2.0)
        box("GatPoly", gate[0], -0.53, gate[1], -0.1)
        centre = (gate[0] + gate[1]) / 2
        box("Cont", centre - 0.08, -0.46, centre + 0.08, -0.30)
    box("Metal1", 2.14, 1.53, 2.98, 3.55)
    ntap = pcell("ntap1", w="1u", l="1u")
    place(cell, ntap, x0 + 2.06, 0.5 if flip else 1.5)
    x1 = -0.31 if left else 1.82
    x2 = 5.43 if right else 3.30
    box("NWell", x1, -0.31, x2, 3.31)


def make_stack():
    cell = ly.create_cell("pseudo_res")
    for node in range(9):
        stack_well(cell, node * WELL_PITCH, node % 2 == 1, node > 0, node < 8)

    # node lines: even nodes on the top band, odd nodes on the bottom band
    for node in range(9):
        start = (node - 1) * WELL_PITCH + 4.13 if node > 0 else -1.0
        end = (node + 1) * WELL_PITCH + 0.99 if node < 8 else 8 * WELL_PITCH + 6.43
        low, high = STACK_BAND_TOP if node % 2 == 0 else (-0.55, -0.25)
        rect(cell, "Metal1", start, low, end, high)
    return cell, (-0.6, 3.4), (8 * WELL_PITCH + 6.03, 3.4)


def make_dummy_stack(stack):
    # every node on one Metal2 frame, so LVS drops the shorted devices
    cell = ly.create_cell("pseudo_res_dummy")
    place(cell, stack, 0.0, 0.0)
    for node in range(9):
        via(cell, "Metal1", "Metal2", node * WELL_PITCH + 2.56, 3.4 if node % 2 == 0 else -0.4)
    for y in (3.4, -0.4):
        wire(cell, "Metal2", 2.56, y, 8 * WELL_PITCH + 2.56, y)
    for x in (2.56, 8 * WELL_PITCH + 2.56):
        wire(cell, "Metal2", x, -0.4, x, 3.4)
    return cell


class Channel:
    # horizontal Metal3 tracks, one a net, each drawn over the span of its connections

    def __init__(self, cell, y0, nets):
        self.cell = cell
        self.y = {net: y0 + 0.7 * index for index, net in enumerate(nets)}
        self.xs = {net: [] for net in nets}

    def at(self, net, x):
        self.xs[net].append(x)
        return self.y[net]

    def draw(self):
        for net, xs in self.xs.items():
            if xs:
                wire(self.cell, "Metal3", min(xs), self.y[net], max(xs), self.y[net])


def gate_drop(mos, side, channel, net):
    centre = mos.gate_bar(side)
    x = sum(mos.gate(0)) / 2
    y = channel.at(net, x)
    via(mos.cell, "Metal1", "Metal2", x, centre)
    wire(mos.cell, "Metal2", x, centre, x, y)
    via(mos.cell, "Metal2", "Metal3", x, y)


def strip_drops(mos, channel, nets):
    # nets: one entry a strip, None leaves the strip alone
    for index, net in enumerate(nets):
        if net is not None:
            mos.drop(index, channel.at(net, mos.strip(index)))


def jumper(cell, x, ends):
    # Metal4 riser from track to track at one x
    ys = []
    for channel, net in ends:
        y = channel.at(net, x)
        via(cell, "Metal3", "Metal4", x, y)
        ys.append(y)
    wire(cell, "Metal4", x, min(ys), x, max(ys))


# divider: three plates in a row above four stacks
UNIT_DIVIDER_UM = 25.8
DIVIDER_PITCH = 28.0
DIVIDER_COLUMNS = {"in1": 0.5, "in2": 1.2, "in3": 1.9, "ref": 2.6}
STACK_X = 5.0
STACK_Y = 1.0 + STACK_ROW_PITCH
CAP_Y = STACK_Y + 4 * STACK_ROW_PITCH + 3.55 + 7.0
DIVIDER_BULK_X = STACK_X + 8 * WELL_PITCH + 6.03


def make_divider(stack, dummy, column_top, bulk_y, mirrored):
    # the bn divider is placed mirrored, so its stacks are mirrored inside it and every
    # stack of the OTA keeps one orientation; their a ends then face the OTA's axis
    cell = ly.create_cell("mibd_div_bn" if mirrored else "mibd_div_bp")
    side = f"{UNIT_DIVIDER_UM}u"
    cap = pcell("cmim", w=side, l=side)
    stacks = []

    # stacks, xr1 nearest the plates
    rows = ["ref", "in3", "in2", "in1"]
    a_x, b_x = (DIVIDER_BULK_X, STACK_X - 0.6) if mirrored else (STACK_X - 0.6, DIVIDER_BULK_X)
    for row, net in enumerate(rows):
        y = STACK_Y + row * STACK_ROW_PITCH
        if mirrored:
            trans = db.DTrans(db.DTrans.M90, STACK_X + 66.23, y)
        else:
            trans = db.DTrans(STACK_X, y)
        cell.insert(db.DCellInstArray(stack.cell_index(), trans))
        stacks.append(trans)
        ay = y + 3.4
        column = DIVIDER_COLUMNS[net]
        if mirrored:
            via(cell, "Metal1", "Metal4", a_x, ay)
            wire(cell, "Metal4", column, ay, a_x, ay)
            via(cell, "Metal3", "Metal4", column, ay)
        else:
            via(cell, "Metal1", "Metal2", a_x, ay)
            wire(cell, "Metal2", column, ay, a_x, ay)
            via(cell, "Metal2", "Metal3", column, ay)
        via(cell, "Metal1", "Metal2", b_x, ay)

    # dummy stacks above and below, on ref, so every stack has the same neighbours
    for row in (-1, 4):
        y = STACK_Y + row * STACK_ROW_PITCH
        column = DIVIDER_COLUMNS["ref"]
        if mirrored:
            cell.insert(db.DCellInstArray(dummy.cell_index(), db.DTrans(db.DTrans.M90, STACK_X + 66.23, y)))
            frame_x = STACK_X + 66.23 - 8 * WELL_PITCH - 2.56
            via(cell, "Metal2", "Metal4", frame_x, y + 1.5)
            wire(cell, "Metal4", column, y + 1.5, frame_x, y + 1.5)
            via(cell, "Metal3", "Metal4", column, y + 1.5)
        else:
            place(cell, dummy, STACK_X, y)
            frame_x = STACK_X + 2.56
            wire(cell, "Metal2", column, y + 1.5, frame_x, y + 1.5)
            via(cell, "Metal2", "Metal3", column, y + 1.5)
    via_y = CAP_Y - 3.0
    first = STACK_Y + 3.4
    if mirrored:
        # the b ends cross on Metal3 between the upper dummy and the plates' lines
        lane = STACK_Y + 4 * STACK_ROW_PITCH + 5.0
        wire(cell, "Metal2", b_x, first, b_x, lane)
        via(cell, "Metal2", "Metal3", b_x, lane)
        wire(cell, "Metal3", b_x, lane, DIVIDER_BULK_X, lane)
        via(cell, "Metal2", "Metal3", DIVIDER_BULK_X, lane)
        wire(cell, "Metal2", DIVIDER_BULK_X, min(bulk_y, lane), DIVIDER_BULK_X, max(bulk_y, via_y))
    else:
        wire(cell, "Metal2", DIVIDER_BULK_X, first, DIVIDER_BULK_X, max(bulk_y, via_y))

    # plates; bottom plates to the columns through Metal5 tabs and Metal4 lines
    for index, net in enumerate(["in1", "in2", "in3"]):
        x = STACK_X + index * DIVIDER_PITCH
        place(cell, cap, x, CAP_Y)
        tab_x = x + 2.0
        line_y = CAP_Y - 2.2 - 0.7 * index
        rect(cell, "Metal5", tab_x - 0.5, line_y - 0.5, tab_x + 0.5, CAP_Y - 0.3)
        via(cell, "Metal4", "Metal5", tab_x, line_y)
        via(cell, "Metal3", "Metal4", DIVIDER_COLUMNS[net], line_y)
        wire(cell, "Metal4", DIVIDER_COLUMNS[net], line_y, tab_x, line_y)
    for net, x in DIVIDER_COLUMNS.items():
        wire(cell, "Metal3", x, STACK_Y - STACK_ROW_PITCH + 1.5 if net == "ref" else 0.0, x, column_top)

    # top plates joined on TopMetal1, and to the bulk bus
    left = STACK_X + 10.0
    right = STACK_X + 2 * DIVIDER_PITCH + 16.0
    rect(cell, "TopMetal1", left, CAP_Y + 11.0, right, CAP_Y + 14.0)
    via(cell, "Metal2", "TopMetal1", DIVIDER_BULK_X, via_y)
    rect(cell, "TopMetal1", DIVIDER_BULK_X - 1.0, via_y - 0.82, DIVIDER_BULK_X + 1.0, CAP_Y + 2.0)
    return cell, stacks


# MI-OTA: nmos row near the array, the pair wells above it, the pmos row on top,
# Metal5 rails along the far edge
RAIL_NETS = ["vdd", "vss", "vg", "vcm"]
NMOS_ROW = 30.0  # tallest nmos, the 30u cascode finger
PMOS_ROW = 30.0  # tallest pmos, the 30u cascode finger
ROW_N = 3.8
ROW_P = ROW_N + NMOS_ROW + 5.2
BULK_Y = ROW_P + 5.0


def ota_rails():
    top = ROW_P + 26.5 + PMOS_ROW + 1.1 + 0.7 * 3 + 0.9
    return {net: top + 3.9 + 3.0 * index for index, net in enumerate(RAIL_NETS)}


def ntap_column(cell, x, y, length):
    place(cell, pcell("ntap1", w="1u", l=f"{length}u"), x, y)


def ptap_column(cell, x, y, length):
    place(cell, pcell("ptap1", w="1u", l=f"{length}u"), x, y)


def make_ota(dividers):
    cell = ly.create_cell("mibd_ota")
    pins = {}

    # channels and rows
    ch0 = Channel(cell, 1.0, ["vss", "vbn", "vcn"])
    row_n = ROW_N
    ch1 = Channel(cell, row_n + NMOS_ROW + 0.8, ["f1", "f2", "d1", "out", "vg"])
    row_p = ROW_P
    ch2 = Channel(cell, row_p + 21.0, ["s1", "x", "s2", "p1", "p2", "d1", "out"])
    row_v = row_p + 26.5
    ch3 = Channel(cell, row_v + PMOS_ROW + 1.1, ["vbp", "d1", "vcp", "vdd"])
    ntap_y = ch3.y["vdd"] + 0.9
    rail_y = ota_rails()

    # sinks and cascodes, every device in one orientation
    # the cascodes are single fingers as in the schematic: the kit's model of a 30u finger
    # differs from two 15u fingers (narrow-width terms), so the drawn device keeps ng=1
    # the sinks m5 m6 m6 m5 on the axis, four 16u fingers that the schematic calls ng=2
    m7 = Mos(cell, "nmos", 30, 3, 1, -60.54, row_n)
    m8 = Mos(cell, "nmos", 30, 3, 1, 56.86, row_n)
    sinks = [("f1", Mos(cell, "nmos", 16, 24, 1, -53.86, row_n)),
             ("f2", Mos(cell, "nmos", 16, 24, 1, -26.18, row_n)),
             ("f2", Mos(cell, "nmos", 16, 24, 1, 1.5, row_n)),
             ("f1", Mos(cell, "nmos", 16, 24, 1, 29.18, row_n))]
    # a tie on each side of every sink finger: the 24.7 um fingers leave no room
    # for two of them between one pair of ties (LU.b)
    for x in (-55.86, -28.18, -0.5, 27.18, 54.86):
        ptap_column(cell, x, row_n, NMOS_ROW)
        via(cell, "Metal1", "Metal2", x + 0.5, row_n + 0.4)
        wire(cell, "Metal2", x + 0.5, row_n + 0.4, x + 0.5, ch0.at("vss", x + 0.5))
        via(cell, "Metal2", "Metal3", x + 0.5, ch0.y["vss"])
    strip_drops(m7, ch1, ["f1", "d1"])
    strip_drops(m8, ch1, ["f2", "out"])
    for net, sink in sinks:
        strip_drops(sink, ch1, [None, net])
        strip_drops(sink, ch0, ["vss", None])
        gate_drop(sink, "bottom", ch0, "vbn")
    gate_drop(m7, "bottom", ch0, "vcn")
    gate_drop(m8, "bottom", ch0, "vcn")

    # bulk-driven pair and degeneration, each side in its own well
    m1sd = Mos(cell, "pmos", 40, 2.5, 2, -15.02, row_p)
    m1 = Mos(cell, "pmos", 20, 2.5, 2, -7.96, row_p)
    m2 = Mos(cell, "pmos", 20, 2.5, 2, 1.9, row_p)
    m2sd = Mos(cell, "pmos", 40, 2.5, 2, 8.96, row_p)
    strip_drops(m1, ch2, ["s1", None, "s1"])
    strip_drops(m1, ch1, [None, "f1", None])
    strip_drops(m2, ch2, ["s2", None, "s2"])
    strip_drops(m2, ch1, [None, "f2", None])
    strip_drops(m1sd, ch2, ["x", "s1", "x"])
    # m2sd takes s2 in the middle, so both degeneration devices have x on their outer strips
    strip_drops(m2sd, ch2, ["x", "s2", "x"])
    for mos in (m1sd, m1, m2, m2sd):
        gate_drop(mos, "bottom", ch1, "vg")
    well_top = row_p + 20 + 0.31
    for net, tap_x, x1, x2 in (("bp", -17.02, -17.4, -1.59), ("bn", 16.02, 1.59, 17.4)):
        ntap_column(cell, tap_x, row_p, 20)
        rect(cell, "NWell", x1, row_p - 0.31, x2, well_top)
        via(cell, "Metal1", "Metal2", tap_x + 0.5, BULK_Y)
        pins[net] = (tap_x + 0.5, BULK_Y)

    # loads, tails and pmos cascodes in one vdd well, every device in one orientation
    # the loads m11 m12 m12 m11 on the axis, four 18u fingers that the schematic calls ng=2,
    # the tails beside them and the cascodes (single fingers, as the nmos ones) outside
    m9 = Mos(cell, "pmos", 30, 3, 1, -45.22, row_v)
    m3 = Mos(cell, "pmos", 6, 10, 1, -38.14, row_v)
    m4 = Mos(cell, "pmos", 6, 10, 1, 27.46, row_v)
    m10 = Mos(cell, "pmos", 30, 3, 1, 41.54, row_v)
    loads = [("p1", Mos(cell, "pmos", 18, 10, 1, -24.06, row_v)),
             ("p2", Mos(cell, "pmos", 18, 10, 1, -12.38, row_v)),
             ("p2", Mos(cell, "pmos", 18, 10, 1, 1.7, row_v)),
             ("p1", Mos(cell, "pmos", 18, 10, 1, 13.38, row_v))]
    strip_drops(m9, ch2, ["p1", "d1"])
    strip_drops(m10, ch2, ["p2", "out"])
    for net, load in loads:
        strip_drops(load, ch2, [None, net])
        strip_drops(load, ch3, ["vdd", None])
        gate_drop(load, "top", ch3, "d1")
    strip_drops(m3, ch2, [None, "s1"])
    strip_drops(m4, ch2, [None, "s2"])
    strip_drops(m3, ch3, ["vdd", None])
    strip_drops(m4, ch3, ["vdd", None])
    gate_drop(m9, "top", ch3, "vcp")
    gate_drop(m10, "top", ch3, "vcp")
    gate_drop(m3, "top", ch3, "vbp")
    gate_drop(m4, "top", ch3, "vbp")
    place(cell, pcell("ntap1", w="90.44u", l="1u"), -45.22, ntap_y)
    # tie columns in the row's gaps keep every P+ area within 20 um of a tie (LU.a)
    tie_columns = (-40.34, -26.26, -0.5, 25.26, 39.34)
    for x in tie_columns:
        ntap_column(cell, x, row_v, PMOS_ROW)
        via(cell, "Metal1", "Metal2", x + 0.5, row_v + PMOS_ROW - 0.4)
        wire(cell, "Metal2", x + 0.5, row_v + PMOS_ROW - 0.4, x + 0.5, ch3.at("vdd", x + 0.5))
        via(cell, "Metal2", "Metal3", x + 0.5, ch3.y["vdd"])
    # the top tie meets the vdd track at the columns' risers
    for x in [column + 0.5 for column in tie_columns]:
        via(cell, "Metal1", "Metal2", x, ntap_y + 0.5)
        wire(cell, "Metal2", x, ntap_y + 0.5, x, ch3.at("vdd", x))
        via(cell, "Metal2", "Metal3", x, ch3.y["vdd"])
    rect(cell, "NWell", -45.62, row_v - 0.31, 45.62, ntap_y + 1.24)

    # risers between channels and to the rails
    jumper(cell, -33.0, [(ch1, "d1"), (ch2, "d1"), (ch3, "d1")])
    jumper(cell, 33.0, [(ch1, "out"), (ch2, "out")])
    wire(cell, "Metal4", 33.0, 0.0, 33.0, ch1.y["out"])
    pins["out"] = (33.0, 0.0)
    for net, channel, x in (("vss", ch0, -34.0), ("vg", ch1, -34.7), ("vdd", ch3, 34.0)):
        y = channel.at(net, x)
        via(cell, "Metal3", "Metal4", x, y)
        wire(cell, "Metal4", x, y, x, rail_y[net])
        via(cell, "Metal4", "Metal5", x, rail_y[net])
    for channel in (ch0, ch1, ch2, ch3):
        channel.draw()
    for net in ("vbn", "vcn"):
        pins[net] = (ch0.xs[net][0], ch0.y[net])
    for net in ("vbp", "vcp"):
        pins[net] = (ch3.xs[net][0], ch3.y[net])

    # dividers, the bp side on the left and the bn side mirrored on the right
    place(cell, dividers["bp"], -DIVIDER_X, 0.0)
    place(cell, dividers["bn"], DIVIDER_X, 0.0, mirror_x=True)
    bulk_left = -DIVIDER_X + DIVIDER_BULK_X
    wire(cell, "Metal2", bulk_left, BULK_Y, pins["bp"][0], BULK_Y)
    wire(cell, "Metal2", -bulk_left, BULK_Y, pins["bn"][0], BULK_Y)
    for net, x in DIVIDER_COLUMNS.items():
        pins["p" + net] = (-DIVIDER_X + x, 0.0)
        pins["n" + net] = (DIVIDER_X - x, 0.0)

    # rails
    for net, y in rail_y.items():
        rect(cell, "Metal5", -DIVIDER_X - 1.0, y - 1.0, RAIL_RIGHT, y + 1.0)
    return cell, pins, rail_y


# C array: equal units on a grid, C2 on whole symmetry orbits, a dummy strip all round


def centroid_pattern(rows, columns, c2_units):
    # C2 takes whole orbits of the two mirror axes; of those splits, the one with the most
    # even row and column counts and the fewest touching C2 pairs is kept
    orbits = {}
    for row in range(rows):
        for column in range(columns):
            key = (min(row, rows - 1 - row), min(column, columns - 1 - column))
            orbits.setdefault(key, []).append((row, column))
    keys = sorted(orbits)
    best, best_score = None, None
    for mask in range(1 << len(keys)):
        chosen = [key for bit, key in enumerate(keys) if mask >> bit & 1]
        if sum(len(orbits[key]) for key in chosen) != c2_units:
            continue
        cells = {cell for key in chosen for cell in orbits[key]}
        score = sum((sum(1 for r, _ in cells if r == row) - c2_units / rows) ** 2 for row in range(rows))
        score += sum((sum(1 for _, c in cells if c == column) - c2_units / columns) ** 2
                     for column in range(columns))
        score += sum(1 for r, c in cells if (r + 1, c) in cells or (r, c + 1) in cells)
        if best_score is None or score < best_score - 1e-9:
            best, best_score = cells, score
    if best is None:
        raise ValueError("no common-centroid split for these counts")
    return [["b" if (row, column) in best else "a" for column in range(columns)] for row in range(rows)]


def strip_rows():
    unit = gen_c_array.UNIT_UM
    pitch = ARRAY_PITCH
    y0 = -(ARRAY_ROWS * pitch - UNIT_GAP) / 2
    return [{"a": y0 + row * pitch + unit / 2 - 6.0, "b": y0 + row * pitch + unit / 2 + 6.0}
            for row in range(ARRAY_ROWS)]


def make_array(v1_x, v2_x):
    unit = gen_c_array.UNIT_UM
    total = gen_c_array.C1_UNITS + gen_c_array.C2_UNITS
    if gen_c_array.SPARE_UNITS or total % ARRAY_ROWS:
        raise ValueError("the array drawing expects no spares and a full grid")
    columns = ARRAY_COLUMNS
    pattern = centroid_pattern(ARRAY_ROWS, columns, gen_c_array.C2_UNITS)
    cell = ly.create_cell("c_array")
    side = f"{unit}u"
    cap = pcell("cmim", w=side, l=side)
    pitch = ARRAY_PITCH
    width, height = columns * pitch - UNIT_GAP, ARRAY_ROWS * pitch - UNIT_GAP
    x0, y0 = -width / 2, -height / 2

    # units, each under one strip of each net
    for row, strips in enumerate(strip_rows()):
        y = y0 + row * pitch
        for column in range(columns):
            x = x0 + column * pitch
            place(cell, cap, x, y)
            via(cell, "TopMetal1", "TopMetal2", x + unit / 2, strips[pattern[row][column]])
        rect(cell, "TopMetal2", v1_x - 1.0, strips["a"] - 1.0, -x0 + 2.0, strips["a"] + 1.0)
        rect(cell, "TopMetal2", x0 - 2.0, strips["b"] - 1.0, v2_x + 1.0, strips["b"] + 1.0)

    # dummy strips, top plates tied to the bottom-plate plane outside the ring
    # the kit's plate insets vary with size, so the ring keeps extra room
    ring = RING_GAP + DUMMY_WIDTH
    outer_x, outer_y = -x0 + ring, -y0 + ring
    strips = [
        (x0 - ring, y0 - ring, 2 * outer_x, DUMMY_WIDTH),
        (x0 - ring, -y0 + RING_GAP, 2 * outer_x, DUMMY_WIDTH),
        (x0 - ring, y0 + 1.0, DUMMY_WIDTH, height - 2.0),
        (-x0 + RING_GAP, y0 + 1.0, DUMMY_WIDTH, height - 2.0),
    ]
    for x, y, w, h in strips:
        place(cell, pcell("cmim", w=f"{w:.3f}u", l=f"{h:.3f}u"), x, y)
    margin = PLANE_MARGIN
    rect(cell, "Metal5", -outer_x - margin, -outer_y - margin, outer_x + margin, outer_y + margin)
    for sign in (-1, 1):
        rect(cell, "TopMetal1", -10.0, sign * (outer_y - 2.0), 10.0, sign * (outer_y + 2.7))
        via(cell, "Metal5", "TopMetal1", 0.0, sign * (outer_y + 2.2), columns=3)
        rect(cell, "TopMetal1", sign * (outer_x - 2.0), -10.0, sign * (outer_x + 2.1), 10.0)
        via(cell, "Metal5", "TopMetal1", sign * (outer_x + 1.3), 0.0, rows=3)
    return cell


# top: OTA1 above the array, OTA2 its mirror image below
V1_X = -DIVIDER_X + DIVIDER_COLUMNS["in1"]
VO_X = DIVIDER_X - DIVIDER_COLUMNS["in1"]
V2_X = VO_X - 4.0
SHARED_X = {net: DIVIDER_X + 2.5 + 2.0 * index for index, net in enumerate(RAIL_NETS)}
OTA_GAP = 6.0


def pad_label(cell, metal, text, point):
    x, y = point.x, point.y
    rect(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    label(cell, metal, text, x, y)


def make_core():
    stack = make_stack()[0]
    dummy = make_dummy_stack(stack)
    dividers, stacks = {}, {}
    for net in ("bp", "bn"):
        dividers[net], stacks[net] = make_divider(stack, dummy, ota_rails()["vcm"] + 1.5, BULK_Y,
                                                    mirrored=net == "bn")
    ota, pins, rail_y = make_ota(dividers)
    array = make_array(V1_X, V2_X)
    half_x, half_y = ARRAY_HALF_X, ARRAY_HALF_Y
    top = ly.create_cell("lowmibq_core")
    base = half_y + OTA_GAP
    otas = {1: db.DTrans(0.0, base), 2: db.DTrans(db.DTrans.M0, 0.0, -base)}
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans()))
    for trans in otas.values():
        top.insert(db.DCellInstArray(ota.cell_index(), trans))

    def at(index, point):
        return otas[index] * db.DPoint(*point)

    # output of each OTA onto its TopMetal1 bus
    for index in (1, 2):
        out = at(index, pins["out"])
        low = at(index, (pins["out"][0], -3.0))
        wire(top, "Metal4", out.x, out.y, low.x, low.y)
        via(top, "Metal4", "TopMetal1", low.x, low.y)
        end_x = V1_X if index == 1 else V2_X
        wire(top, "TopMetal1", low.x, low.y, end_x, low.y, width=2.0)
    v1_top = at(1, (0.0, -3.0)).y
    v1_bottom = at(2, pins["pin1"])
    via(top, "Metal3", "TopMetal1", v1_bottom.x, v1_bottom.y)
    wire(top, "TopMetal1", V1_X, v1_top, V1_X, v1_bottom.y, width=2.0)
    v2_low = at(2, (0.0, -3.0)).y
    rows = strip_rows()
    wire(top, "TopMetal1", V2_X, v2_low, V2_X, max(row["b"] for row in rows) + 1.0, width=2.0)
    for strip in rows:
        via(top, "TopMetal1", "TopMetal2", V1_X, strip["a"])
        via(top, "TopMetal1", "TopMetal2", V2_X, strip["b"])
    vo_ends = [at(index, pins["nin1"]) for index in (1, 2)]
    for point in vo_ends:
        via(top, "Metal3", "TopMetal1", point.x, point.y)
    wire(top, "TopMetal1", VO_X, vo_ends[0].y, VO_X, vo_ends[1].y, width=2.0)

    # shared nets between the two rail sets, and vcm onto the divider columns
    for net, x in SHARED_X.items():
        ends = [at(index, (x, rail_y[net])) for index in (1, 2)]
        for point in ends:
            via(top, "Metal4", "Metal5", point.x, point.y)
        wire(top, "Metal4", x, ends[0].y, x, ends[1].y, width=1.0)
    rect(top, "Metal5", half_x - 1.0, -2.0, SHARED_X["vss"] + 0.6, 2.0)
    via(top, "Metal4", "Metal5", SHARED_X["vss"], 0.0)
    for index in (1, 2):
        for name in ("pin2", "pin3", "pref", "nin2", "nin3", "nref"):
            point = at(index, (pins[name][0], rail_y["vcm"]))
            via(top, "Metal3", "Metal5", point.x, point.y)

    # port labels
    labels = [("Metal5", "vdd", at(1, (RAIL_RIGHT - 3.0, rail_y["vdd"]))),
              ("Metal5", "vss", at(1, (RAIL_RIGHT - 3.0, rail_y["vss"]))),
              ("Metal5", "vg", at(1, (RAIL_RIGHT - 3.0, rail_y["vg"]))),
              ("Metal5", "vcm", at(1, (RAIL_RIGHT - 3.0, rail_y["vcm"]))),
              ("Metal3", "vin", at(1, (pins["pin1"][0], 5.0))),
              ("TopMetal1", "vo", db.DPoint(VO_X, 0.0)),
              ("TopMetal1", "v1", db.DPoint(V1_X, 0.0)),
              ("TopMetal1", "v2", db.DPoint(V2_X, 0.0))]
    for index in (1, 2):
        for net in ("vbp", "vbn", "vcn", "vcp"):
            labels.append(("Metal3", f"{net}{index}", at(index, pins[net])))
        for net in ("bp", "bn"):
            labels.append(("Metal2", f"{net}{index}", at(index, pins[net])))
    for metal, text, point in labels:
        pad_label(top, metal, text, point)

    # well probes: the pair well and the bulk-end well of every stack on each bulk net
    probes = {}
    bulk_end = db.DPoint(8 * WELL_PITCH + 2.56, 2.0)
    placements = {"bp": db.DTrans(-DIVIDER_X, 0.0), "bn": db.DTrans(db.DTrans.M90, DIVIDER_X, 0.0)}
    for index in (1, 2):
        for net, trans in placements.items():
            points = [at(index, pins[net])]
            points += [otas[index] * trans * inner * bulk_end for inner in stacks[net]]
            probes[f"{net}{index}"] = points
    return top, probes


def well_totals(top, probes):
    region = db.Region(top.begin_shapes_rec(layer("NWell")))
    region.merge()
    results = {}
    for net, points in probes.items():
        wells = []
        for polygon in region.each():
            if any(polygon.inside(db.Point(dbu(p.x), dbu(p.y))) for p in points):
                wells.append(polygon)
        area = sum(p.area() for p in wells) * 1e-6
        perimeter = sum(p.perimeter() for p in wells) * 1e-3
        results[net] = (area, perimeter, len(wells))
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/lowmibq_core.gds")
    args = parser.parse_args()
    start = time.time()
    top, probes = make_core()
    for net, (area, perimeter, count) in well_totals(top, probes).items():
        print(f"well {net} area_um2={area:.2f} perimeter_um={perimeter:.2f} wells={count}")
    box = top.dbbox()
    print(f"area_um2={box.width() * box.height():.1f}")
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    ly.write(args.out)
    print(f"wrote {args.out} in {time.time() - start:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
