import argparse
import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import pya  # noqa: E402,F401
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
          "Metal5": (67, 25), "TopMetal1": (126, 25)}

# routing grid, in um
TRACK = 0.5
WIRE = 0.28
VIA = 0.19

# floorplan
BUS_X = 11.5
STACK_X = 13.0
STACK_TOP = 91.0
SOFT_START_X = 14.0
SOFT_START_RESISTOR = 32.0
PORT_Y = 0.3
PORTS = ["vin", "gnd", "vref", "iref", "nbias", "fb", "gate", "rep", "test", "refb", "ref1", "ref4", "ref15"]

# buses from the stack outwards; gnd keeps fb away from gate
BUSES = ["vin", "d1", "gate", "gnd", "fb", "vss", "vref", "reset", "tail", "vcas", "rep", "rzg", "pbias", "nbias",
         "iref", "tn", "tc", "ptest", "test", "refb", "ref1", "ref4", "ref15"]

# the miller block's region, and where its nets enter it on Metal4; gnd runs between gate and rzg
MILLER = (80.0, 0.0, 201.0, 91.0)
MILLER_ENTRIES = {"gate": 1.8, "gnd": 1.2, "rzg": 0.6}


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{value:g}u"


class Track:
    def __init__(self, net, layer, y, x):
        self.net, self.layer, self.y, self.left, self.right = net, layer, y, x, x

    def reach(self, x):
        self.left, self.right = min(self.left, x), max(self.right, x)


class Bus:
    def __init__(self, net, x):
        self.net, self.x, self.low, self.high = net, x, math.inf, -math.inf

    def reach(self, y):
        self.low, self.high = min(self.low, y), max(self.high, y)


class Drawing:
    def __init__(self, name, bus_x=BUS_X, bus_order=BUSES, port_y=PORT_Y):
        self.bus_x, self.bus_order, self.port_y = bus_x, bus_order, port_y
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.tracks = []
        self.buses = {}
        self.risers = []
        self.pins = []
        self.entries = {}

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def via(self, layer, x, y):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def label(self, layer, net, x, y):
        text = db.DText(net, db.DTrans(snap(x), snap(y)))
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(text)

    def device(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        placement = db.DTrans(snap(x), snap(y))
        self.top.insert(db.DCellInstArray(self.variants[key].cell_index(), placement))

    def stack(self, x, y, top="Metal4"):
        metals = ["Metal1", "Metal2", "Metal3", "Metal4"]
        for lower, via in zip(metals[:metals.index(top)], ["Via1", "Via2", "Via3"]):
            self.box(lower, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            self.via(via, x, y)
        self.box(top, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def track(self, net, y, x, layer="Metal2"):
        track = Track(net, layer, y, x)
        self.tracks.append(track)
        return track

    def bus(self, net):
        if net not in self.buses:
            order = self.bus_order
            slot = order.index(net) if net in order else len(order) + len(set(self.buses) - set(order))
            self.buses[net] = Bus(net, self.bus_x - TRACK * slot)
        return self.buses[net]

    def link(self, track, bus=None):
        bus = bus or self.bus(track.net)
        track.reach(bus.x)
        bus.reach(track.y)
        self.via("Via2" if track.layer == "Metal2" else "Via3", bus.x, track.y)

    def finish(self):
        for net in self.pins:
            bus = self.bus(net)
            bus.reach(self.port_y)
            self.label("Metal3", net, bus.x, self.port_y)
        for track in self.tracks:
            left, right = track.left - 0.15, track.right + 0.15
            if right - left < 0.6:
                left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
            self.box(track.layer, left, track.y - WIRE / 2, right, track.y + WIRE / 2)
        for bus in [*self.buses.values(), *self.risers]:
            low, high = bus.low - 0.15, max(bus.high + 0.15, bus.low + 0.45)
            self.box("Metal3", bus.x - WIRE / 2, low, bus.x + WIRE / 2, high)


# ng=1 pcells chained in one diffusion, gates to metal2 tracks above and strips to tracks below
class Row:
    def __init__(self, drawing, kind, width, x, y, fingers, strips, above=None, below=None, ceiling=None, local=()):
        assert len(strips) == len(fingers) + 1
        self.strip_x = [x + 0.15]
        for _, length in fingers:
            self.strip_x.append(self.strip_x[-1] + length + 0.38)
        self.right = self.strip_x[-1] + 0.15
        top = y + width

        # an end dummy whose gate is on the end strip's net is tied to that strip, so lvs drops it as shorted
        joined = set()
        if len(fingers) > 1:
            joined |= {0} if fingers[0][0] == strips[0] else set()
            joined |= {len(fingers) - 1} if fingers[-1][0] == strips[-1] else set()
        gates = [gate for index, (gate, _) in enumerate(fingers) if index not in joined]
        above = above or list(dict.fromkeys(gates))
        below = below or list(dict.fromkeys(strips))
        base = y + (ceiling or width)
        self.above = {net: drawing.track(net, base + 0.95 + TRACK * index, x) for index, net in enumerate(above) if net}
        self.below = {net: drawing.track(net, y - 0.7 - TRACK * index, x) for index, net in enumerate(below) if net}
        self.top_edge = max([track.y + WIRE / 2 for track in self.above.values()] + [top + 0.54])
        self.bottom_edge = min(track.y - WIRE / 2 for track in self.below.values())

        for index, (gate, length) in enumerate(fingers):
            left = self.strip_x[index]
            drawing.device(kind, left - 0.15, y, w=um(width), l=um(length), ng="1")

            # gate contact past the top of the diffusion
            centre = left + 0.19 + length / 2
            if length >= 0.4:
                drawing.box("GatPoly", centre - length / 2, top, centre + length / 2, top + 0.54)
            else:
                # 0.34 um wide, so pads of 0.15 um fingers keep the 0.18 um poly space at the 0.53 um pitch
                drawing.box("GatPoly", centre - 0.17, top + 0.18, centre + 0.17, top + 0.54)
            drawing.box("Cont", centre - 0.08, top + 0.26, centre + 0.08, top + 0.42)
            if index in joined:
                edge = self.strip_x[0 if index == 0 else -1]
                drawing.box("Metal1", edge - 0.08, top - 0.1, edge + 0.08, top + 0.49)
                drawing.box("Metal1", edge, top + 0.19, centre, top + 0.49)
                drawing.box("Metal1", centre - 0.14, top + 0.19, centre + 0.14, top + 0.49)
                continue
            track = self.above[gate]
            drawing.box("Metal1", centre - 0.14, top + 0.19, centre + 0.14, track.y + 0.15)
            drawing.via("Via1", centre, track.y)
            track.reach(centre)

        for strip, net in zip(self.strip_x, strips):
            track = self.below[net]
            drawing.box("Metal1", strip - 0.13, track.y - 0.15, strip + 0.13, y + 0.1)
            drawing.via("Via1", strip, track.y)
            track.reach(strip)

        for track in [*self.above.values(), *self.below.values()]:
            if track.net not in local:
                drawing.link(track)


def height(width, above):
    return width + 0.95 + TRACK * (above - 1) + WIRE / 2


def depth(below):
    return 0.7 + TRACK * (below - 1) + WIRE / 2


def units(pattern, parts):
    fingers, strips = [], []
    for key in pattern:
        unit_fingers, unit_strips = parts[key]
        if strips:
            assert strips[-1] == unit_strips[0]
            strips.pop()
        fingers += unit_fingers
        strips += unit_strips
    return fingers, strips


def tap_band(drawing, kind, net, left, right, y, bus=None):
    bus = bus or drawing.bus(net)
    if kind == "ptap1":
        drawing.device("ptap1", left, y - 0.39, w=um(snap(right - left)), l="0.78u")
    else:
        # ntap1 stays 1 um square for NBL.a
        x = left + 1.0
        while x + 1.0 <= right:
            drawing.device("ntap1", x, y - 0.5, w="1u", l="1u")
            x += 12.0
    drawing.box("Metal1", bus.x - 0.15, y - 0.15, right - 0.3, y + 0.15)
    drawing.box("Metal2", bus.x - 0.15, y - 0.3, bus.x + 0.15, y + 0.3)
    drawing.via("Via1", bus.x, y)
    drawing.via("Via2", bus.x, y)
    bus.reach(y)


def draw_ea_and_bias(drawing):
    rows = {}
    cursor = STACK_TOP

    # pmos mirror load, abba
    load = {
        "A": ([("d1", 2), ("d1", 2)], ["vin", "d1", "vin"]),
        "B": ([("d1", 2), ("d1", 2)], ["vin", "gate", "vin"]),
        "dummy": ([("vin", 2)], ["vin", "vin"]),
    }
    fingers, strips = units(["dummy", *"ABBAABBAABBA", "dummy"], load)
    rows["load"] = Row(drawing, "pmos", 10, STACK_X, cursor - height(10, 1), fingers, strips)
    right = rows["load"].right
    well_top = rows["load"].top_edge + 0.5
    cursor = rows["load"].bottom_edge - 0.4

    tap_band(drawing, "ntap1", "vin", STACK_X, right, cursor - 1.0)
    cursor -= 2.4

    # pmos copies of ptest, mirrored about the middle
    copies = {key: ([("ptest", 2), ("ptest", 2)], ["vin", drain, "vin"])
              for key, drain in [("T", "ptest"), ("B", "refb"), ("1", "ref1"), ("4", "ref4"), ("F", "ref15")]}
    copies["dummy"] = ([("vin", 2)], ["vin", "vin"])
    fingers, strips = units(["dummy", *"TB14FF41BT", "dummy"], copies)
    rows["copies"] = Row(drawing, "pmos", 4, STACK_X, cursor - height(4, 1), fingers, strips,
                         below=["vin", "ptest", "refb", "ref1", "ref4", "ref15"])
    cursor = rows["copies"].bottom_edge - 0.4

    tap_band(drawing, "ntap1", "vin", STACK_X, right, cursor - 1.0)
    cursor -= 2.4

    # pmos bias diode with its cascode bias copy, and the test pull-up
    y = cursor - height(2, 2)
    rows["pbias"] = Row(drawing, "pmos", 2, STACK_X, y,
                        [("pbias", 2), ("pbias", 2), ("pbias", 2), ("vcas", 2)],
                        ["pbias", "pbias", "vin", "vcas", "vcas"],
                        above=["pbias", None], below=["pbias", "vin", "vcas"])
    rows["pullup"] = Row(drawing, "pmos", 1, rows["pbias"].right + 3.0, y, [("test", 0.13)], ["ptest", "vin"],
                         above=[None, "test"], below=[None, "vin", None, "ptest"], ceiling=2)
    cursor = min(rows["pbias"].bottom_edge, rows["pullup"].bottom_edge) - 0.6
    drawing.box("NWell", STACK_X - 0.6, cursor, right + 0.6, well_top)
    cursor -= 1.5

    tap_band(drawing, "ptap1", "gnd", STACK_X, right, cursor - 0.4)
    cursor -= 1.6

    # input pair with its cascodes in one diffusion, abba
    pair = {
        "A": ([("fb", 1)] + [("vcas", 0.5)] * 4 + [("fb", 1)], ["tail", "c1", "d1", "c1", "d1", "c1", "tail"]),
        "B": ([("vss", 1)] + [("vcas", 0.5)] * 4 + [("vss", 1)], ["tail", "c2", "gate", "c2", "gate", "c2", "tail"]),
        "dummy": ([("tail", 1)], ["tail", "tail"]),
    }
    fingers, strips = units(["dummy", *"ABBAABBA", "dummy"], pair)
    rows["pair"] = Row(drawing, "nmos", 6, STACK_X, cursor - height(6, 3), fingers, strips,
                       above=["fb", "vss", "vcas"], below=["tail", "c1", "c2", "d1", "gate"], local=("c1", "c2"))
    cursor = rows["pair"].bottom_edge - 0.4

    # nmos units of the bias diode: tail, test branch with its cascode, pbias sink, the diode itself
    mirrors = {
        "T": ([("nbias", 2), ("nbias", 2)], ["gnd", "tail", "gnd"]),
        "N": ([("nbias", 2), ("nbias", 2)], ["gnd", "pbias", "gnd"]),
        "S": ([("nbias", 2), ("iref", 2), ("iref", 2), ("nbias", 2)], ["gnd", "tn", "tc", "tn", "gnd"]),
        "D": ([("iref", 2), ("iref", 2), ("nbias", 2)], ["iref", "iref", "nbias", "gnd"]),
        "dummy": ([("gnd", 2)], ["gnd", "gnd"]),
    }
    for name, pattern in [("tail", ["dummy", *"TTSSTT", "dummy"]), ("diode", [*"DSNSS", "dummy"])]:
        tap_band(drawing, "ptap1", "gnd", STACK_X, right, cursor - 0.4)
        cursor -= 1.6
        fingers, strips = units(pattern, mirrors)
        rows[name] = Row(drawing, "nmos", 2, STACK_X, cursor - height(2, 2), fingers, strips, above=["nbias", "iref"])
        cursor = rows[name].bottom_edge - 0.4

    # replica diode and its copy to md at the ends, the adaptive tail between them
    tap_band(drawing, "ptap1", "gnd", STACK_X, right, cursor - 0.4)
    cursor -= 1.6
    fingers = [("rep", 1)] * 7 + [("rzg", 1)]
    strips = ["rep", "rep", "gnd", "tail", "gnd", "tail", "gnd", "rzg", "rzg"]
    rows["replica"] = Row(drawing, "nmos", 4, STACK_X, cursor - height(4, 1), fingers, strips, above=["rep"])
    cursor = rows["replica"].bottom_edge - 0.4

    tap_band(drawing, "ptap1", "gnd", STACK_X, right, cursor - 0.4)
    cursor -= 1.6

    # single devices side by side; each net keeps one track height across the band
    y = cursor - height(4, 4)
    x = STACK_X
    singles = [
        ("vcas_diode", 1, [("vcas", 4)], ["vcas", "tail"], ["vcas"], ["vcas", "tail"]),
        ("switch", 4, [("test", 0.13)], ["ptest", "tc"], [None, "test"], [None, None, "ptest", "tc"]),
        ("reset_sense", 1, [("vin", 0.5)], ["reset", "gnd"], [None, None, "vin"], [None] * 4 + ["reset", "gnd"]),
        ("start_hold", 2, [("reset", 0.5)], ["vss", "gnd"], [None] * 3 + ["reset"], [None] * 5 + ["gnd", "vss"]),
    ]
    for name, width, fingers, strips, above, below in singles:
        rows[name] = Row(drawing, "nmos", width, x, y, fingers, strips, above=above, below=below, ceiling=4)
        x = rows[name].right + 3.0

    # reset pull-up in its own well on vref
    x += 1.0
    rows["reset_pull"] = Row(drawing, "pmos", 1, x, y, [("vin", 0.5)], ["reset", "vref"],
                             above=[None, None, "vin"], below=[None] * 4 + ["reset", None, None, "vref"], ceiling=4)
    tap = rows["reset_pull"].right + 1.2
    drawing.device("ntap1", tap, y, w="1u", l="1u")
    vref = rows["reset_pull"].below["vref"]
    drawing.box("Metal1", tap + 0.36, vref.y - 0.15, tap + 0.64, y + 0.5)
    drawing.via("Via1", tap + 0.5, vref.y)
    vref.reach(tap + 0.5)
    drawing.box("NWell", x - 0.6, y - 0.6, tap + 1.6, y + 1.6)
    cursor = min(row.bottom_edge for row in rows.values()) - 0.4

    tap_band(drawing, "ptap1", "gnd", STACK_X, right, cursor - 0.4)
    assert max(row.right for row in rows.values()) < MILLER[0] - 3.0
    assert cursor - 1.0 > max(MILLER_ENTRIES.values()) + 0.5

    draw_soft_start(drawing, SOFT_START_X, STACK_TOP, MILLER[0] + SOFT_START_RESISTOR)

    for net, y in MILLER_ENTRIES.items():
        drawing.entries[net] = drawing.track(net, y, MILLER[0] + 1.0, "Metal4")
        drawing.link(drawing.entries[net])
    drawing.pins += PORTS


# the capacitor over the amplifier, whose devices its gnd plate shields from vss, and the
# resistor under the compensation capacitor
def draw_soft_start(drawing, x, top, resistor_x):
    side = 58.0
    y = top - side - 0.6
    drawing.device("cmim", x, y, w=um(side), l=um(side))

    # bottom plate to gnd and top plate to vss, both on the side facing the buses
    ground = y + 8.0
    drawing.box("Metal5", x - 3.0, ground - 1.0, x, ground + 1.0)
    drawing.box("Metal4", x - 2.9, ground - 0.6, x - 1.4, ground + 0.6)
    for dx in (-2.4, -1.9):
        for dy in (-0.25, 0.25):
            drawing.via("Via4", x + dx, ground + dy)
    drawing.link(drawing.track("gnd", ground, x - 2.15, "Metal4"))

    plate = y + 40.0
    drawing.box("TopMetal1", x - 4.6, plate - 1.0, x + 1.0, plate + 1.0)
    drawing.device("via_stack", x - 3.4, plate, b_layer="Metal4", t_layer="TopMetal1",
                   vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)
    drawing.link(drawing.track("vss", plate, x - 3.4, "Metal4"))

    # resistor in four series segments, vref at the first and vss at the last
    length = 18.5
    bottom = 5.0
    segments = [resistor_x + 2.5 * index for index in range(4)]
    for left in segments:
        drawing.device("rhigh", left, bottom, w="0.5u", l=um(length), b="0")
    for index, (first, second) in enumerate(zip(segments, segments[1:])):
        pad = bottom + length + 0.28 if index % 2 == 0 else bottom - 0.28
        drawing.box("Metal1", first + 0.02, pad - 0.13, second + 0.48, pad + 0.13)
    for left, net, y in ((segments[0], "vref", bottom - 1.3), (segments[-1], "vss", bottom - 2.0)):
        drawing.box("Metal1", left + 0.11, y, left + 0.39, bottom - 0.15)
        drawing.stack(left + 0.25, y)
        drawing.link(drawing.track(net, y, left + 0.25, "Metal4"))


def draw_miller(drawing):
    # cc plate side, then width and length of one finger
    plate = 57.7
    nulling_width, nulling_length = 5.0, 0.15
    resistor_length = 16.8

    left, bottom, right, top = MILLER
    local = ("gnd", "rzg", "vout", "cx")

    # risers on metal3 at the left edge, fed by the entries
    risers = {net: Bus(net, left + 1.0 + TRACK * index) for index, net in enumerate(["gnd", "rzg"])}
    drawing.risers += risers.values()
    for net in risers:
        drawing.link(drawing.entries[net], risers[net])

    # md then mz in one well on vout, with dummies on vout at the ends
    x = left + 3.4
    tap_y = bottom + 3.8
    y = tap_y + 1.2 + depth(3)
    fingers = [("vout", nulling_length)] + [("rzg", nulling_length)] * 32 + [("vout", nulling_length)]
    strips = ["vout", "vout", "rzg", "vout"] + ["cx", "vout"] * 15 + ["vout"]
    nulling = Row(drawing, "pmos", nulling_width, x, y, fingers, strips, local=local)
    drawing.md = (nulling.strip_x[2], y + nulling_width / 2)
    tap = nulling.right + 1.2
    drawing.device("ntap1", tap, y, w="1u", l="1u")
    vout = nulling.below["vout"]
    drawing.box("Metal1", tap + 0.36, vout.y - 0.15, tap + 0.64, y + 0.5)
    drawing.via("Via1", tap + 0.5, vout.y)
    vout.reach(tap + 0.5)
    drawing.box("NWell", x - 0.6, y - 0.6, tap + 1.6, y + nulling_width + 0.6)

    for track in [*nulling.above.values(), *nulling.below.values()]:
        if track.net in risers:
            drawing.link(track, risers[track.net])
    drawing.label("Metal2", "vout", nulling.strip_x[0], vout.y)
    drawing.label("Metal2", "cx", nulling.strip_x[4], nulling.below["cx"].y)

    # cc as two cells side by side above the devices, their bottom and top plates merged
    plate_x = left + 3.0
    plate_y = bottom + 26.5
    for index in range(2):
        drawing.device("cmim", plate_x + index * (plate + 1.2), plate_y, w=um(plate), l=um(plate))
    middle = plate_x + plate
    drawing.box("Metal5", middle, plate_y - 0.6, middle + 1.2, plate_y + plate + 0.6)
    drawing.box("TopMetal1", middle - 0.5, plate_y - 0.02, middle + 1.7, plate_y + plate + 0.02)

    # gate up to the top plates at the lower left corner
    gate = drawing.entries["gate"]
    gate_x = left + 3.0
    gate.reach(gate_x)
    drawing.device("via_stack", gate_x, gate.y, b_layer="Metal4", t_layer="TopMetal1",
                   vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)
    drawing.box("TopMetal1", gate_x - 1.05, gate.y - 1.05, gate_x + 3.0, plate_y + 3.0)

    # cx from mz's drain up to the bottom plates, past the well tap
    cx = nulling.below["cx"]
    cx_x = tap + 2.5
    cx.reach(cx_x)
    drawing.device("via_stack", cx_x, cx.y, b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
    drawing.box("Metal5", cx_x - 0.35, cx.y - 0.35, cx_x + 0.35, plate_y + 1.0)

    # rz1 from vout at its foot to the bottom plates at its head
    resistor_x = cx_x + 2.0
    foot = vout.y + 0.8
    drawing.device("rhigh", resistor_x, foot, w="0.5u", l=um(resistor_length), b="0")
    drawing.box("Metal1", resistor_x + 0.11, vout.y - 0.15, resistor_x + 0.39, foot - 0.15)
    drawing.via("Via1", resistor_x + 0.25, vout.y)
    vout.reach(resistor_x + 0.25)
    head = foot + resistor_length + 0.28
    drawing.box("Metal1", resistor_x + 0.11, head - 0.13, resistor_x + 0.39, head + 1.2)
    drawing.device("via_stack", resistor_x + 0.25, head + 1.0, b_layer="Metal1", t_layer="Metal5")
    drawing.box("Metal5", resistor_x - 0.1, head + 0.7, resistor_x + 0.6, plate_y + 1.0)

    tap_band(drawing, "ptap1", "gnd", x, resistor_x + 1.5, tap_y, bus=risers["gnd"])
    assert head + 2.0 < plate_y and plate_x + 2 * plate + 1.8 < right


BLOCKS = {"ea_bias": draw_ea_and_bias, "miller": draw_miller}


def save(drawing, output):
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    drawing.layout.write(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", default=",".join(BLOCKS))
    parser.add_argument("--top", default="core")
    parser.add_argument("--output", default="build/gds/core.gds")
    arguments = parser.parse_args()

    drawing = Drawing(arguments.top)
    for block in arguments.blocks.split(","):
        BLOCKS[block](drawing)
    drawing.finish()
    save(drawing, arguments.output)


if __name__ == "__main__":
    main()
