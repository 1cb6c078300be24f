import argparse
import importlib
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import BUSES, BUS_X, PORT_Y, draw_ea_and_bias, draw_limiter, draw_miller  # noqa: E402
from drawing import Drawing, LABELS, LAYERS, db, save  # noqa: E402

LAYERS.update({"TopVia2": (133, 0), "TopMetal2": (134, 0)})
LABELS.update({"TopMetal2": (134, 25)})
LABEL_LAYERS = {layer: name for name, layer in LABELS.items()}

# the core and the sinks sit above a channel of metal2 tracks with their pins facing down; the pass
# cell, under the miller network so that the replica stays near md, the divider, turned so that
# cff and its vout plate face the pass, and the window, mirrored, sit below it with pins facing up
MARGIN = 3.0
GAP = 3.0
ROW_B_TOP = 72.0
WIRE = 0.28
SPACE = 0.25

# bottom to top; vin, gnd and vout take 2 um, so the core's supply and the miller network's end
# of vout see a few ohms at most
CHANNEL = ["uv", "ov", "check", "en15", "en4", "en1", "bleed", "test", "iref", "vref", "ref15", "ref4", "ref1",
           "refb", "nbias", "ov_tap", "uv_tap", "fb", "rep", "gate", "vout", "vin", "gnd"]
WIDE = {"vin": 2.0, "gnd": 2.0, "vout": 2.0}
PINS = ["vref", "iref", "test", "check", "uv", "ov", "bleed", "en1", "en4", "en15"]

# output straps for the 25 ma of the pass device and the 20 ma of the sinks: the kit's technology
# lef allows 15 ma/um on topmetal1, 16 ma/um on topmetal2 and 1.4 ma per topvia1 cut
VOUT_BUS = (-4.2, 5.8)
GND_BUS = (15.0, 25.0)
STRAP = 20.0
DROP = {"vout": 3.5, "gnd": 12.0}


class Block:
    def __init__(self, drawing, name):
        self.drawing, self.name = drawing, name
        source = db.Layout()
        source.read(f"build/gds/{name}.gds")
        self.source, self.top = source, source.top_cell()
        self.pins = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            layer = LABEL_LAYERS.get((info.layer, info.datatype))
            if not layer:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    self.pins.setdefault(shape.text_string, []).append((layer, shape.dtext.x, shape.dtext.y))
        self.box = self.top.dbbox()

    def place(self, left, edge, mirror=False, pins_up=False, turn=False):
        # mirrored or turned blocks face their bottom edge, where the pins are, up
        if turn:
            self.trans = db.DTrans(db.DTrans.R180, db.DVector(left + self.box.right, edge + self.box.bottom))
        elif mirror:
            self.trans = db.DTrans(db.DTrans.M0, db.DVector(left - self.box.left, edge + self.box.bottom))
        elif pins_up:
            self.trans = db.DTrans(db.DVector(left - self.box.left, edge - self.box.top))
        else:
            self.trans = db.DTrans(db.DVector(left - self.box.left, edge - self.box.bottom))

        # the block's own labels are dropped, so only drawn metal joins it to the regulator
        for layer in LABEL_LAYERS:
            index = self.source.find_layer(*layer)
            if index is not None:
                self.top.shapes(index).clear()
        layout = self.drawing.layout
        before = layout.cells()
        cell = layout.create_cell(self.name)
        cell.copy_tree(self.top)
        for index in range(before + 1, layout.cells()):
            layout.rename_cell(index, f"{self.name}_{layout.cell_name(index)}")
        self.drawing.top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.outline = self.trans * self.box
        return self

    def pin(self, net):
        layer, x, y = self.pins[net][0]
        point = self.trans * db.DPoint(x, y)
        return layer, point.x, point.y

    def plate(self, net, layer="Metal5"):
        # the merged shape on the layer under the net's label
        _, x, y = self.pins[net][0]
        region = db.Region(self.top.begin_shapes_rec(self.source.find_layer(*LAYERS[layer]))).merged()
        point = db.Point(round(x * 1000), round(y * 1000))
        for polygon in region.each():
            if polygon.inside(point) or polygon.bbox().contains(point):
                return self.trans * polygon.bbox().to_dtype(0.001)
        raise ValueError(f"no {layer} under {net} in {self.name}")


class Channel:
    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks, self.reach, self.stubs = {}, {}, []
        y = ROW_B_TOP + 1.0
        for net in CHANNEL:
            width = WIDE.get(net, WIRE)
            self.tracks[net] = (y + width / 2, width)
            y += width + SPACE
        self.top = y + 0.8

    def stub(self, net, x, y):
        track, _ = self.tracks[net]
        low, high = sorted((y, track))
        self.stubs.append((net, x, low, high))
        self.drawing.box("Metal3", x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)
        self.drawing.via("Via2", x, track)
        self.extend(net, x)

    def extend(self, net, x):
        left, right = self.reach.get(net, (x, x))
        self.reach[net] = (min(left, x), max(right, x))

    def finish(self):
        for net, (left, right) in self.reach.items():
            y, width = self.tracks[net]
            self.drawing.box("Metal2", left - 0.15, y - width / 2, right + 0.15, y + width / 2)
        for index, (net, x, low, high) in enumerate(self.stubs):
            for other, other_x, other_low, other_high in self.stubs[index + 1:]:
                apart = abs(x - other_x) > 0.49 or other_low > high + 0.3 or low > other_high + 0.3
                assert net == other or apart, f"stubs of {net} and {other} collide at x {x}"


def draw(drawing):
    channel = Channel(drawing)
    blocks = {name: Block(drawing, name) for name in ["core", "sinks", "window", "divider", "pass"]}

    # row a, pins down
    core = blocks["core"].place(MARGIN, channel.top)
    sinks = blocks["sinks"].place(core.outline.right + GAP, channel.top)

    # row b, pins up; the pass cell's gate pin clears the core's pins
    passing = blocks["pass"].place(MARGIN + 12.5, ROW_B_TOP, pins_up=True)
    divider = blocks["divider"].place(passing.outline.right + GAP, ROW_B_TOP, turn=True)
    window = blocks["window"].place(divider.outline.right + GAP, ROW_B_TOP, mirror=True)
    drop = {net: window.outline.right + offset for net, offset in DROP.items()}

    # metal3 pins at the block edges
    for block, nets in ((core, ["vin", "gnd", "vref", "iref", "nbias", "fb", "gate", "rep", "test", "refb", "ref1",
                                "ref4", "ref15"]),
                        (sinks, ["vin", "bleed", "en1", "en4", "en15", "refb", "ref1", "ref4", "ref15"]),
                        (window, ["vin", "gnd", "vref", "uv_tap", "ov_tap", "nbias", "check", "uv", "ov"]),
                        (divider, ["ov_tap", "uv_tap", "fb"])):
        for net in nets:
            layer, x, y = block.pin(net)
            assert layer == "Metal3", f"{block.name} {net} is on {layer}"
            channel.stub(net, x, y)

    # divider gnd from its tap band
    _, x, y = divider.pin("gnd")
    drawing.device("via_stack", x, y, b_layer="Metal1", t_layer="Metal3", vn_columns=1, vn_rows=2)
    drawing.box("Metal2", x - 0.3, y - 0.4, x + 0.3, y + 0.4)
    channel.stub("gnd", x, y)

    # pass gate on metal2 and rep on metal4 at the top edge, vin down to its topmetal1 bus
    _, x, y = passing.pin("gate")
    drawing.via("Via2", x, ROW_B_TOP - 0.35)
    channel.stub("gate", x, ROW_B_TOP - 0.35)
    _, x, y = passing.pin("rep")
    drawing.via("Via3", x, ROW_B_TOP - 0.35)
    channel.stub("rep", x, ROW_B_TOP - 0.35)
    x, y = passing.outline.left + 12.0, ROW_B_TOP - 2.5
    drawing.device("via_stack", x, y, b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                   vt1_columns=1, vt1_rows=1)
    channel.stub("vin", x, y)

    # the miller network's end of vout, from its metal2 track inside the core
    _, x, y = core.pin("vout")
    drawing.via("Via2", x, y)
    channel.stub("vout", x, y)

    # ports on metal2 at the left edge
    for net in PINS:
        channel.extend(net, 0.3)
        drawing.label("Metal2", net, 0.5, channel.tracks[net][0])

    # vout and gnd down from the channel to their buses
    right = sinks.outline.right
    x = drop["vout"]
    channel.extend("vout", x)
    drawing.device("via_stack", x, channel.tracks["vout"][0], b_layer="Metal2", t_layer="TopMetal1",
                   vn_columns=4, vn_rows=3, vt1_columns=2, vt1_rows=2)
    drawing.box("TopMetal1", x - 1.5, VOUT_BUS[0], x + 1.5, channel.tracks["vout"][0] + 1.05)
    x = drop["gnd"]
    channel.extend("gnd", x)
    drawing.device("via_stack", x, channel.tracks["gnd"][0], b_layer="Metal2", t_layer="TopMetal2",
                   vn_columns=4, vn_rows=3, vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    drawing.box("TopMetal2", x - 1.5, GND_BUS[0], x + 1.5, channel.tracks["gnd"][0] + 1.0)
    channel.finish()

    # buses; vout runs from the pass cell under the divider and the window to the right edge
    drawing.box("TopMetal1", passing.outline.left, VOUT_BUS[0], right, VOUT_BUS[1])
    drawing.box("TopMetal2", drop["gnd"] - 1.5, GND_BUS[0], right, GND_BUS[1])

    # the divider's top end, on the metal5 under cff, down to the vout bus
    plate = divider.plate("vout")
    x = plate.left + 3.0
    drawing.box("Metal5", x - 1.5, VOUT_BUS[0] + 2.0, x + 1.5, plate.bottom + 2.0)
    drawing.device("via_stack", x, VOUT_BUS[0] + 4.0, b_layer="Metal5", t_layer="TopMetal1",
                   vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)

    # sinks: vout on topmetal1 and gnd on topmetal2, each down from its metal5 plate
    for net, layer, column, bus in (("vout", "TopMetal1", "right", VOUT_BUS), ("gnd", "TopMetal2", "left", GND_BUS)):
        plate = sinks.plate(net)
        left = plate.right - 4.0 - STRAP if column == "right" else plate.left + 4.0
        y = plate.bottom + 2.5
        for index in range(5):
            params = dict(b_layer="Metal5", t_layer=layer, vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)
            if layer == "TopMetal2":
                params.update(vt2_columns=2, vt2_rows=2)
            drawing.device("via_stack", left + 2.0 + index * 4.0, y, **params)
        drawing.box(layer, left, bus[0], left + STRAP, y + 2.0)
        drawing.box("TopMetal1", left, y - 2.0, left + STRAP, y + 2.0)

    # the replica against md, both drawn again in scratch layouts for their centres
    scratch = Drawing("core", bus_x=BUS_X, bus_order=BUSES, port_y=PORT_Y)
    draw_ea_and_bias(scratch)
    draw_miller(scratch)
    draw_limiter(scratch)

    # pass is a python keyword, so its script is loaded by name
    replica = importlib.import_module("pass").draw(Drawing("pass"))
    md = core.trans * db.DPoint(*scratch.md)
    replica = passing.trans * db.DPoint(*replica)
    print(f"replica to md: {math.hypot(md.x - replica.x, md.y - replica.y):.1f} um "
          f"({abs(md.x - replica.x):.1f} um across, {abs(md.y - replica.y):.1f} um down)")

    # ports on the top metals
    drawing.label("TopMetal1", "vin", passing.outline.left + 3.0, ROW_B_TOP - 2.5)
    drawing.label("TopMetal1", "vout", passing.outline.left + 3.0, sum(VOUT_BUS) / 2)
    drawing.label("TopMetal2", "gnd", right - 3.0, sum(GND_BUS) / 2)
    return blocks, channel


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="build/gds/regulator.gds")
    arguments = parser.parse_args()

    drawing = Drawing("ldo")
    draw(drawing)

    # the lower left corner to the origin, as the abstract and an integrator expect
    corner = drawing.top.dbbox()
    drawing.top.transform(db.DTrans(db.DVector(-corner.left, -corner.bottom)))
    save(drawing, arguments.output)


if __name__ == "__main__":
    main()
