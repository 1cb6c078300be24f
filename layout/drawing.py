import math
import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import pya  # noqa: E402,F401

# the kit's pcell library writes and deletes fixed file names in the temporary folder while it
# loads, so two scripts that start together (signoff builds planted faults in parallel) remove
# each other's files; each script therefore loads it in a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="pcells-")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = None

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
    def __init__(self, name, bus_x=0.0, bus_order=(), port_y=0.0):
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

    # turn is in quarter turns counterclockwise
    def device(self, name, x, y, turn=0, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        placement = db.DTrans(turn, False, snap(x), snap(y))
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


# ng=1 pcells chained in one diffusion, gates to metal2 tracks above and strips to tracks below;
# nets in unrouted get their contacts and no track, for the caller to strap
class Row:
    def __init__(self, drawing, kind, width, x, y, fingers, strips, above=None, below=None, ceiling=None, local=(),
                 unrouted=()):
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
        gates = [gate for index, (gate, _) in enumerate(fingers) if index not in joined and gate not in unrouted]
        above = above or list(dict.fromkeys(gates))
        below = below or list(dict.fromkeys(net for net in strips if net not in unrouted))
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
            if gate in unrouted:
                drawing.box("Metal1", centre - 0.14, top + 0.19, centre + 0.14, top + 0.49)
                continue
            track = self.above[gate]
            drawing.box("Metal1", centre - 0.14, top + 0.19, centre + 0.14, track.y + 0.15)
            drawing.via("Via1", centre, track.y)
            track.reach(centre)

        for strip, net in zip(self.strip_x, strips):
            if net in unrouted:
                continue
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


def save(drawing, output):
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    drawing.layout.write(output)
