#!/usr/bin/env python3
import argparse
import math
import struct
import zlib

import klayout.db as db

GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}

PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXTS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut sizes and spacings (um)
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via1": (0.15, 0.17),
    "via2": (0.20, 0.20),
    "via3": (0.20, 0.20),
}

STRIP = 0.29          # contacted diffusion between gates
ENDCAP = 0.13         # poly past diffusion
HEAD_GAP = 0.25       # diffusion edge to gate contact bar
HEAD = 0.33           # gate contact bar height
HEAD_PITCH = HEAD + HEAD_GAP
TAP = 0.41            # tap strip height
BUS = 0.32            # met2 bus height
TRUNK = 0.40          # met3 trunk width


def dbu(value):
    return int(round(value * 1000.0 / GRID)) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((dbu(x1), dbu(x2)))
        bottom, top = sorted((dbu(y1), dbu(y2)))
        if left == right or bottom == top:
            raise ValueError(f"empty {layer} box at {x1} {y1}")
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def cuts(self, layer, x1, y1, x2, y2):
        size, space = CUTS[layer]
        columns = cut_positions(x1, x2, size, space)
        rows = cut_positions(y1, y2, size, space)
        if not columns or not rows:
            raise ValueError(f"no room for {layer} in {x1} {y1} {x2} {y2}")
        for x in columns:
            for y in rows:
                self.box(layer, x, y, x + size, y + size)

    def pin(self, metal, net, x1, y1, x2, y2):
        layer = self.layout.layer(*PINS[metal])
        self.cell.shapes(layer).insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
        for spec in (PINS[metal], TEXTS[metal]):
            text = db.Text(net, db.Trans(db.Vector(dbu((x1 + x2) / 2), dbu((y1 + y2) / 2))))
            self.cell.shapes(self.layout.layer(*spec)).insert(text)

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(path, options)


def cut_positions(low, high, size, space):
    count = int(math.floor((high - low + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = dbu(low + (high - low - span) / 2) / 1000.0
    return [start + k * (size + space) for k in range(count)]


def snap(value):
    return dbu(value) / 1000.0


def pad(d, layer, x, y, half):
    x, y = snap(x), snap(y)
    d.box(layer, x - half, y - half, x + half, y + half)


def via(d, layer, x, y):
    pad(d, layer, x, y, CUTS[layer][0] / 2)


# via stacks, pads sized for the enclosure and minimum area of each metal
STACK = [
    ("met1", "via1", "met2", 0.16, 0.185),
    ("met2", "via2", "met3", 0.185, 0.25),
    ("met3", "via3", "met4", 0.25, 0.25),
]


def stack(d, x, y, low, high):
    names = [step[0] for step in STACK] + ["met4"]
    for lower, cut, upper, lower_half, upper_half in STACK[names.index(low):names.index(high)]:
        via(d, cut, x, y)
        pad(d, lower, x, y, lower_half)
        pad(d, upper, x, y, upper_half)


def hbus(d, y, x1, x2, layer="met2", height=BUS):
    d.box(layer, x1, y - height / 2, x2, y + height / 2)


def trunk(d, x, y1, y2):
    d.box("met3", x - TRUNK / 2, y1, x + TRUNK / 2, y2)


# taps

def tap(d, x1, y1, x2, y2, kind, metal=True):
    d.box("tap", x1, y1, x2, y2)
    d.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    d.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    d.box("li", x1, y1, x2, y2)
    if metal:
        d.cuts("mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
        d.box("met1", x1, y1, x2, y2)


# one diffusion island, gate fingers with contacted strips between them
class Island:
    def __init__(self, d, x0, y0, width, lengths, strips, kind, lvt):
        assert len(strips) == len(lengths) + 1
        self.d = d
        self.y0 = y0
        self.top = y0 + width
        self.lengths = lengths
        self.strips = strips
        self.kind = kind
        self.strip_x = []
        self.gate_x = []
        x = x0
        for length in lengths:
            self.strip_x.append(x)
            x += STRIP
            self.gate_x.append(x)
            x += length
        self.strip_x.append(x)
        self.x0 = x0
        self.x1 = x + STRIP
        self.draw(lvt)

    def strip_center(self, k):
        return self.strip_x[k] + STRIP / 2

    def strips_of(self, net):
        return [k for k, name in enumerate(self.strips) if name == net]

    def draw(self, lvt):
        d = self.d
        d.box("diff", self.x0, self.y0, self.x1, self.top)
        implant = "nsdm" if self.kind == "n" else "psdm"
        d.box(implant, self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125, self.top + 0.125)
        if lvt:
            d.box("lvtn", self.x0 - 0.18, self.y0 - 0.18, self.x1 + 0.18, self.top + 0.18)
        for x, length in zip(self.gate_x, self.lengths):
            d.box("poly", x, self.y0 - ENDCAP, x + length, self.top + ENDCAP)
        for k in range(len(self.strips)):
            left = self.strip_x[k] + 0.06
            right = left + 0.17
            d.cuts("licon", left, self.y0 + 0.1, right, self.top - 0.1)
            d.box("li", left, self.y0 + 0.02, right, self.top - 0.02)
            d.cuts("mcon", left, self.y0 + 0.1, right, self.top - 0.1)
            center = self.strip_center(k)
            d.box("met1", center - 0.13, self.y0, center + 0.13, self.top)

    # contact bar over a run of adjacent fingers, above or below the island
    def head(self, gates, side, level=0, metal=True):
        d = self.d
        first, last = min(gates), max(gates)
        x1 = self.gate_x[first]
        x2 = self.gate_x[last] + self.lengths[last]
        if x2 - x1 < 0.27:
            middle = (x1 + x2) / 2
            x1, x2 = middle - 0.135, middle + 0.135
        if side == "top":
            y1 = self.top + HEAD_GAP + level * HEAD_PITCH
            y2 = y1 + HEAD
            reach = (self.top, y2)
        else:
            y2 = self.y0 - HEAD_GAP - level * HEAD_PITCH
            y1 = y2 - HEAD
            reach = (y1, self.y0)
        for k in range(first, last + 1):
            d.box("poly", self.gate_x[k], reach[0], self.gate_x[k] + self.lengths[k], reach[1])
        d.box("poly", x1, y1, x2, y2)
        d.cuts("licon", x1 + 0.05, y1 + 0.08, x2 - 0.05, y2 - 0.08)
        d.box("npc", x1 - 0.05, y1 - 0.02, x2 + 0.05, y2 + 0.02)
        d.box("li", x1, y1, x2, y2)
        if metal:
            d.cuts("mcon", x1 + 0.05, y1 + 0.08, x2 - 0.05, y2 - 0.08)
            d.box("met1", x1, y1, x2, y2)
        return x1, y1, x2, y2

    # every strip of a net onto a met2 bus
    def connect(self, net, y, x1=None, x2=None):
        centers = [self.strip_center(k) for k in self.strips_of(net)]
        for x in centers:
            via(self.d, "via1", x, y)
        left = min(centers + ([x1] if x1 is not None else [])) - 0.2
        right = max(centers + ([x2] if x2 is not None else [])) + 0.2
        hbus(self.d, y, left, right)

    def strap(self, k, y1, y2):
        center = self.strip_center(k)
        self.d.box("met1", center - 0.13, y1, center + 0.13, y2)

    def strip_li(self, k, y1, y2):
        left = self.strip_x[k] + 0.06
        self.d.box("li", left, y1, left + 0.17, y2)


# input pair, M1 on A and M2 on B
def pair_row(d, x0, y0):
    gates = ["dummy", "A", "B", "B", "A", "A", "B", "B", "A", "dummy"]
    strips = ["X", "X", "TAIL", "MIR", "TAIL", "X", "TAIL", "MIR", "TAIL", "X", "X"]
    row = Island(d, x0, y0, 13.0, [2.0] * len(gates), strips, "n", lvt=True)
    top = [row.head(g, "top") for g in ([1], [4, 5], [8])]
    bottom = [row.head(g, "bottom") for g in ([2, 3], [6, 7])]
    dummies = [row.head([g], "bottom", level=1, metal=False) for g in (0, 9)]
    inp = (top[0][0], top[0][1], top[-1][2], top[0][3])
    inn = (bottom[0][0], bottom[0][1], bottom[-1][2], bottom[0][3])
    d.box("met1", *inp)
    d.box("met1", *inn)

    # substrate tap around three sides of the row, which also ties the dummy gates
    tap_top = dummies[0][1] - 0.27
    left = x0 - 0.3 - TAP
    right = row.x1 + 0.3 + TAP
    tap(d, left, tap_top - TAP, right, tap_top, "p")
    for x in (left, row.x1 + 0.3):
        tap(d, x, tap_top, x + TAP, row.top, "p", metal=False)
    for x1, y1, x2, y2 in dummies:
        d.box("li", x1, tap_top - 0.1, x2, y2)
    return row, inp, inn, (left, tap_top - TAP, right, tap_top)


# load mirror, M3 on the outer islands and M4 in the middle, each well tied to its source
def mirror_row(d, x0, y0):
    width = 10.0
    islands = [
        (["SRC3", "SRC3", "MIR", "MIR"], ["SRC3", "MIR", "MIR"], [1, 2], [(0, 0)]),
        (["SRC4", "SRC4", "X", "SRC4", "SRC4"], ["SRC4", "MIR", "MIR", "SRC4"], [1, 2], [(0, 0), (3, 4)]),
        (["MIR", "MIR", "SRC3", "SRC3"], ["MIR", "MIR", "SRC3"], [0, 1], [(2, 3)]),
    ]
    rows = []
    heads = []
    x = x0
    for strips, gate_nets, mirror_gates, ties in islands:
        row = Island(d, x, y0, width, [2.0] * len(gate_nets), strips, "p", lvt=True)
        heads.append(row.head(mirror_gates, "top"))

        # outer dummies tie their gate to the island source, and the tap under the island ties the well
        tap_top = y0 - HEAD_PITCH - 0.27
        tap(d, row.x0, tap_top - TAP, row.x1, tap_top, "n", metal=False)
        for gate, strip in ties:
            x1, y1, x2, y2 = row.head([gate], "bottom", metal=False)
            row.strip_li(strip, tap_top - 0.1, y0 + 0.1)
            low, high = sorted((x1, row.strip_x[strip] + 0.06))
            d.box("li", low, y1, max(x2, row.strip_x[strip] + 0.23), y2)
        d.box("nwell", row.x0 - 0.18, tap_top - TAP - 0.18, row.x1 + 0.18, row.top + 0.18)
        rows.append(row)
        x = row.x1 + 0.18 + 1.27 + 0.18 + 0.1

    # diode connection of M3 on both of its islands
    bus = (heads[0][0], heads[0][1], heads[-1][2], heads[0][3])
    d.box("met1", *bus)
    for row in (rows[0], rows[2]):
        for k in row.strips_of("MIR"):
            if 0 < k < len(row.strips) - 1:
                row.strap(k, row.top - 0.1, bus[3])
    return rows


# second stage M6, gate bar below and well tap above
def second_stage_row(d, x0, y0):
    count = 12
    strips = ["SRC6" if k % 2 == 0 else "OUT" for k in range(count + 1)]
    row = Island(d, x0, y0, 9.0, [1.5] * count, strips, "p", lvt=True)
    gate = row.head(list(range(count)), "bottom")
    tap_bottom = row.top + 0.27
    tap(d, row.x0, tap_bottom, row.x1, tap_bottom + TAP, "n")
    for k in row.strips_of("SRC6"):
        row.strap(k, row.top - 0.1, tap_bottom + 0.1)
    d.box("nwell", row.x0 - 0.18, row.y0 - 0.18, row.x1 + 0.18, tap_bottom + TAP + 0.18)
    return row, gate, (row.x0, tap_bottom, row.x1, tap_bottom + TAP)


# headers in one VDDA well, MH6 and then MH3 MH4 as A B B A
def header_row(d, x_second, x_load, y0):
    second = Island(d, x_second, y0, 12.0, [0.5] * 8,
                    ["VDDA" if k % 2 == 0 else "SRC6" for k in range(9)], "p", lvt=False)
    load = Island(d, x_load, y0, 6.0, [0.5] * 4, ["SRC3", "VDDA", "SRC4", "VDDA", "SRC3"], "p", lvt=False)
    second_gate = second.head(list(range(8)), "top")
    load_gate = load.head([0, 1, 2, 3], "top")
    tap_bottom = second_gate[3] + 0.3
    low = second.x0 - 1.0
    high = load.x1
    tap(d, low, tap_bottom, high, tap_bottom + TAP, "n")
    d.box("nwell", low - 0.18, y0 - 0.18, high + 0.18, tap_bottom + TAP + 0.18)
    return second, load, second_gate, load_gate, (low, tap_bottom, high, tap_bottom + TAP)


# tail M5 and sink M7 as unit fingers of the master M8, then the drain switches MF5 and MF7
def tail_row(d, x0, y0):
    pairs = ["DRAIN7", "DRAIN7", "DRAIN5", "DRAIN7", "DRAIN7", "DRAIN7", "DRAIN7", "DRAIN5", "DRAIN7", "DRAIN7"]
    strips = ["VSSA", "VSSA"]
    for net in pairs:
        strips += [net, "VSSA"]
    strips += ["VSSA"]
    units = Island(d, x0, y0, 4.0, [2.0] * (len(strips) - 1), strips, "n", lvt=True)
    bias = units.head(list(range(1, len(strips) - 2)), "top")
    dummies = [units.head([g], "bottom", metal=False) for g in (0, len(strips) - 2)]

    x = units.x1 + 0.7
    tail_switch = Island(d, x, y0, 4.0, [0.15], ["TAIL", "DRAIN5"], "n", lvt=False)
    x = tail_switch.x1 + 0.7
    sink_switch = Island(d, x, y0, 4.0, [0.15] * 4, ["DRAIN7", "OUT", "DRAIN7", "OUT", "DRAIN7"], "n", lvt=False)
    enable = [tail_switch.head([0], "top"), sink_switch.head([0, 1, 2, 3], "top")]
    enable_bus = (enable[0][0], enable[0][1], enable[1][2], enable[0][3])
    d.box("met1", *enable_bus)

    # supply rail with the substrate tap below the row
    rail_top = y0 - HEAD_PITCH - 0.27
    rail = (0.0, rail_top - TAP, sink_switch.x1 + 0.3, rail_top)
    tap(d, *rail, "p")
    for k in units.strips_of("VSSA"):
        units.strap(k, rail_top - 0.1, y0 + 0.1)
    for x1, y1, x2, y2 in dummies:
        d.box("li", x1, rail_top - 0.1, x2, y2)
    return units, tail_switch, sink_switch, bias, enable_bus, rail


# res_high_po 0.69 um wide with a slotted contact at each end, body from y0
def resistor(d, x0, y0, length):
    width = 0.69
    head = 2.08
    x1, x2 = x0, x0 + width
    y_low, y_high = y0 - head, y0 + length + head
    d.box("poly", x1, y_low, x2, y_high)

    # the marker spans exactly the schematic L, since Magic extracts the marker length
    d.box("polyres", x1, y0, x2, y0 + length)
    d.box("rpm", x1 - 0.29, y_low - 0.2, x2 + 0.29, y_high + 0.2)
    d.box("psdm", x1 - 0.29, y_low - 0.2, x2 + 0.29, y_high + 0.2)
    d.box("npc", x1 - 0.095, y_low - 0.095, x2 + 0.095, y_high + 0.095)
    middle = x0 + width / 2
    contacts = []
    for y_contact in (y_low + 0.08, y0 + length):
        d.box("licon", middle - 0.095, y_contact, middle + 0.095, y_contact + 2.0)
        d.box("li", x1, y_contact - 0.08, x2, y_contact + 2.08)
        d.cuts("mcon", x1 + 0.08, y_contact + 0.01, x2 - 0.08, y_contact + 1.99)
        d.box("met1", middle - 0.295, y_contact - 0.055, middle + 0.295, y_contact + 2.05)
        contacts.append((middle - 0.295, y_contact - 0.055, middle + 0.295, y_contact + 2.05))
    return contacts


# cap_mim_m3_1, bottom plate on met3 and top plate on met4
def capacitor(d, x0, y0, width, height):
    # plate margins and contact array as the kit's own device generator draws them
    x1, y1 = x0 + width, y0 + height
    d.box("capm", x0, y0, x1, y1)
    d.box("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    d.box("met4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)
    d.cuts("via3", x0 + 0.4, y0 + 0.4, x1 - 0.4, y1 - 0.4)
    return (x0, y0, x1, y1)


def draw():
    d = Drawing("lumba_ota")

    # left column from the supply rail up, second stage over the capacitor
    units, tail_switch, sink_switch, bias, enable_bus, rail = tail_row(d, 1.0, 1.2)
    pair, inp, inn, pair_tap = pair_row(d, 2.5, 8.14)
    mirror = mirror_row(d, 1.0, 23.44)
    second_header, load_headers, header_gate, load_gate, header_tap = header_row(d, 3.0, 12.0, 35.25)
    second, second_gate, second_tap = second_stage_row(d, 32.7, 35.9)

    # compensation
    rz = resistor(d, 29.5, 10.08, 23.0)
    cc = capacitor(d, 32.5, 7.5, 31.0, 27.0)

    # trunk positions in the left column
    x_tail, x_mir, x_x, x_src3, x_src4 = 20.4, 14.6, 16.6, 11.0, 13.0

    # tail row buses
    y_d5, y_d7, y_low = 1.65, 2.45, 3.25
    units.connect("DRAIN5", y_d5, x2=tail_switch.strip_center(1))
    tail_switch.connect("DRAIN5", y_d5)
    units.connect("DRAIN7", y_d7, x2=sink_switch.strip_center(4))
    sink_switch.connect("DRAIN7", y_d7)
    tail_switch.connect("TAIL", y_low, x1=x_tail)
    sink_switch.connect("OUT", y_low)
    stack(d, x_tail, y_low, "met2", "met3")

    # pair row buses
    y_pair = {"X": 10.0, "MIR": 12.0, "TAIL": 14.0}
    pair.connect("X", y_pair["X"], x1=x_x, x2=x_x)
    pair.connect("MIR", y_pair["MIR"], x1=x_mir, x2=x_mir)
    pair.connect("TAIL", y_pair["TAIL"], x1=x_tail, x2=x_tail)
    trunk(d, x_tail, y_low - 0.2, y_pair["TAIL"] + 0.2)
    stack(d, x_tail, y_pair["TAIL"], "met2", "met3")

    # mirror row buses
    left, middle, right = mirror
    y_mirror = {"SRC3": 25.0, "SRC4": 26.6, "MIR": 28.2, "X": 29.8}
    for island in (left, right):
        island.connect("SRC3", y_mirror["SRC3"])
        island.connect("MIR", y_mirror["MIR"])
    hbus(d, y_mirror["SRC3"], left.x0, right.x1)
    hbus(d, y_mirror["MIR"], left.x0, right.x1)
    middle.connect("SRC4", y_mirror["SRC4"], x1=x_src4, x2=x_src4)
    middle.connect("X", y_mirror["X"], x1=x_x, x2=x_x)
    trunk(d, x_mir, y_pair["MIR"] - 0.2, y_mirror["MIR"] + 0.2)
    stack(d, x_mir, y_pair["MIR"], "met2", "met3")
    stack(d, x_mir, y_mirror["MIR"], "met2", "met3")

    # X from the pair and the mirror over to the top of Rz and the second stage gate
    y_x = 34.5
    trunk(d, x_x, y_pair["X"] - 0.2, y_x + 0.2)
    for y in (y_pair["X"], y_mirror["X"], y_x):
        stack(d, x_x, y, "met2", "met3")
    x_rz = (rz[1][0] + rz[1][2]) / 2
    hbus(d, y_x, x_x - 0.2, x_rz + 0.2)
    stack(d, x_rz, y_x, "met1", "met2")
    d.box("met1", rz[1][0], rz[1][1], rz[1][2], second_gate[3])
    d.box("met1", rz[1][0], second_gate[1], second_gate[0] + 0.1, second_gate[3])

    # headers to the mirror sources
    y_header = {"VDDA": 36.0, "SRC3": 36.8, "SRC4": 37.6}
    load_headers.connect("SRC3", y_header["SRC3"], x1=x_src3)
    load_headers.connect("SRC4", y_header["SRC4"], x1=x_src4)
    for x, net in ((x_src3, "SRC3"), (x_src4, "SRC4")):
        trunk(d, x, y_mirror[net] - 0.2, y_header[net] + 0.2)
        stack(d, x, y_mirror[net], "met2", "met3")
        stack(d, x, y_header[net], "met2", "met3")

    # header sources up to the well tap rail
    second_header.connect("VDDA", y_header["VDDA"])
    load_headers.connect("VDDA", y_header["VDDA"])
    x_vdda = second_header.x0 - 0.6
    hbus(d, y_header["VDDA"], x_vdda - 0.16, load_headers.x1)
    d.box("met2", x_vdda - 0.16, y_header["VDDA"] - BUS / 2, x_vdda + 0.16, header_tap[3] - 0.05)
    via(d, "via1", x_vdda, (header_tap[1] + header_tap[3]) / 2)

    # MH6 drains over to the well tap rail of M6
    y_src6 = (second_tap[1] + second_tap[3]) / 2
    second_header.connect("SRC6", y_src6, x2=second.x0 + 0.3)
    via(d, "via1", second.x0 + 0.3, y_src6)

    # enable bar across both header islands
    x_join = (second_header.x1 + load_headers.x0) / 2
    d.box("met1", header_gate[2], header_gate[1], x_join + 0.15, header_gate[3])
    d.box("met1", x_join - 0.15, load_gate[1], x_join + 0.15, header_gate[3])
    d.box("met1", x_join - 0.15, load_gate[1], load_gate[0], load_gate[3])

    # second stage output to the bottom plate of Cc, above and below the capacitor
    y_out = 40.0
    second.connect("OUT", y_out)
    x_out_top = second.strip_center(1)
    d.box("met3", x_out_top - 0.4, cc[3], x_out_top + 0.4, y_out + 0.2)
    stack(d, x_out_top, y_out, "met2", "met3")
    x_out = sink_switch.strip_center(3)
    d.box("met3", x_out - 0.2, y_low - 0.2, x_out + 0.2, cc[1])
    stack(d, x_out, y_low, "met2", "met3")

    # top plate of Cc to the bottom of Rz
    y_zc = (rz[0][1] + rz[0][3]) / 2
    d.box("met4", rz[0][0] - 0.1, y_zc - 0.4, cc[0] + 1.0, y_zc + 0.4)
    stack(d, (rz[0][0] + rz[0][2]) / 2, y_zc, "met1", "met4")

    # ground spine from the supply rail to the pair row tap
    d.box("met1", rail[0], rail[1], rail[0] + 0.5, pair_tap[3])
    d.box("met1", rail[0], pair_tap[1], pair_tap[0] + 0.1, pair_tap[3])

    # ports
    d.pin("met1", "VSSA", rail[0] + 0.05, rail[1] + 0.05, rail[0] + 0.45, rail[3] - 0.05)
    d.pin("met1", "VDDA", header_tap[0] + 0.05, header_tap[1] + 0.05, header_tap[0] + 0.45, header_tap[3] - 0.05)
    d.pin("met1", "INP", inp[0] + 0.05, inp[1] + 0.05, inp[0] + 0.45, inp[3] - 0.05)
    d.pin("met1", "INN", inn[0] + 0.05, inn[1] + 0.05, inn[0] + 0.45, inn[3] - 0.05)
    d.pin("met1", "VBN_S", bias[0] + 0.05, bias[1] + 0.05, bias[0] + 0.45, bias[3] - 0.05)
    d.pin("met1", "AMP_EN", enable_bus[2] - 0.45, enable_bus[1] + 0.05, enable_bus[2] - 0.05, enable_bus[3] - 0.05)
    d.pin("met1", "AMP_EN_B", load_gate[2] - 0.45, load_gate[1] + 0.05, load_gate[2] - 0.05, load_gate[3] - 0.05)
    d.pin("met3", "OUT", x_out_top - 0.35, y_out - 0.6, x_out_top + 0.35, y_out - 0.3)
    return d


PLOT = [
    ("nwell", 0xdcebdc, 0),
    ("diff", 0x8fcf8f, 0),
    ("tap", 0x2f7f2f, 0),
    ("poly", 0xd03030, 8),
    ("rpm", 0x9c6a2c, 1),
    ("capm", 0xc8c890, 0),
    ("met1", 0x3a70d8, 4),
    ("met2", 0xe08a20, 9),
    ("met3", 0x20a8a8, 5),
    ("met4", 0xb040b0, 7),
]


def plot(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.max_hier()
    colours = {LAYERS[name]: (colour, pattern) for name, colour, pattern in PLOT}
    order = {LAYERS[name]: rank for rank, (name, _, _) in enumerate(PLOT)}
    entries = []
    it = view.begin_layers()
    while not it.at_end():
        entries.append(it.current().dup())
        it.next()
    view.clear_layers()
    shown = [e for e in entries if (e.source_layer, e.source_datatype) in colours]
    for entry in sorted(shown, key=lambda e: order[(e.source_layer, e.source_datatype)]):
        colour, pattern = colours[(entry.source_layer, entry.source_datatype)]
        entry.fill_color = colour
        entry.frame_color = colour
        entry.dither_pattern = pattern
        entry.transparent = False
        view.insert_layer(view.end_layers(), entry)
    view.zoom_fit()
    view.save_image(png, 1000, 840)
    tag(png, "Comment", "generated by layout/lumba_ota.py from its own GDS (make layout-png)")


# a tEXt chunk after IHDR names the generator in the image
def tag(png, key, text):
    data = open(png, "rb").read()
    body = key.encode() + b"\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 25
    open(png, "wb").write(data[:end] + chunk + data[end:])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png")
    args = parser.parse_args()
    draw().write(args.gds)
    if args.png:
        plot(args.gds, args.png)


if __name__ == "__main__":
    main()
