import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import Drawing, save, snap, um  # noqa: E402

# finger of the pass device and the replica
WIDTH = 5.0
LENGTH = 0.15
PITCH = LENGTH + 0.38

# eight rows of 110 pass fingers; the replica's two fingers sit in the middle of row 4
ROWS = 8
PER_ROW = 110
REPLICA_ROW = 4
REPLICA_AFTER = 56
ROW_PITCH = 6.2

# tm1 columns alternate vout and vin across the array; rep runs down on metal4 between two of them
COLUMN_X = [5.2, 15.2, 25.2, 35.2, 45.2, 55.2]
COLUMN_NETS = ["vout", "vin"] * 3
COLUMN_WIDTH = 3.0

# straps for 25 mA: the kit's technology lef allows 15 mA/um on topmetal1 and 0.4 mA per via2 to
# via4 cut. each of the 48 band crossings carries about 1 mA through 12 cuts, each of the three
# columns of a net about 8 mA in 3 um, and each 5 um bus the whole 25 mA
BUS_HEIGHT = 5.0

# lower metal2 band collects the drains, upper band the sources
DRAIN_BAND = (0.15, 2.3)
SOURCE_BAND = (2.6, 4.85)
DRAIN_VIAS = (0.8, 1.6)
SOURCE_VIAS = (3.4, 4.2)


def row_strips(replica):
    passing = ["vin", "vout"] * (PER_ROW // 2) + ["vin"]
    if replica:
        strips = passing[:REPLICA_AFTER + 1] + ["rep", "vin"] + passing[REPLICA_AFTER + 1:]
        return ["vin"] + strips + ["vin"]
    return ["vin", "vin"] + passing + ["vin", "vin"]


class Array:
    def __init__(self, drawing, x, y):
        self.drawing, self.x, self.y = drawing, x, y
        self.rep = None

    def strip_x(self, index):
        return self.x + 0.15 + index * PITCH

    def row(self, base, replica):
        drawing = self.drawing
        strips = row_strips(replica)
        top = base + WIDTH
        for index in range(len(strips) - 1):
            drawing.device("pmos", self.strip_x(index) - 0.15, base, w=um(WIDTH), l=um(LENGTH), ng="1")
            centre = self.strip_x(index) + 0.19 + LENGTH / 2
            drawing.box("GatPoly", centre - 0.17, top + 0.18, centre + 0.17, top + 0.54)
            drawing.box("Cont", centre - 0.08, top + 0.26, centre + 0.08, top + 0.42)

        # gate line on metal1 over the active fingers, then metal2 to the gate bus on the left
        active = [index for index in range(len(strips) - 1) if {strips[index], strips[index + 1]} != {"vin"}]
        first, last = active[0], active[-1]
        centre = [self.strip_x(index) + 0.19 + LENGTH / 2 for index in range(len(strips) - 1)]
        drawing.box("Metal1", centre[first] - 0.14, top + 0.19, centre[last] + 0.14, top + 0.49)
        drawing.via("Via1", centre[first], top + 0.34)
        drawing.box("Metal2", self.x - 1.25, top + 0.19, centre[first] + 0.15, top + 0.49)

        # end dummies, their gates tied to the outer vin strip so that lvs drops them as shorted
        right = self.strip_x(len(strips) - 1)
        for strip, near in ((0, first - 1), (len(strips) - 1, last + 1)):
            x = self.strip_x(strip)
            drawing.box("Metal1", x - 0.08, top - 0.1, x + 0.08, top + 0.49)
            drawing.box("Metal1", min(x - 0.08, centre[near] - 0.14), top + 0.19, max(x + 0.08, centre[near] + 0.14),
                        top + 0.49)

        # bands, broken under the replica's drain
        rep_x = self.strip_x(strips.index("rep")) if replica else None
        for net, (low, high), vias in (("vout", DRAIN_BAND, DRAIN_VIAS), ("vin", SOURCE_BAND, SOURCE_VIAS)):
            left, end = self.x, right + 0.15
            if net == "vout" and replica:
                drawing.box("Metal2", left, base + low, rep_x - 0.75, base + high)
                left = rep_x + 0.75
            drawing.box("Metal2", left, base + low, end, base + high)
            for index, strip in enumerate(strips):
                if strip != net:
                    continue
                x = self.strip_x(index)
                drawing.box("Metal1", x - 0.13, base + vias[0] - 0.25, x + 0.13, base + vias[-1] + 0.25)
                for y in vias:
                    drawing.via("Via1", x, base + y)
            for column_x, column_net in zip(COLUMN_X, COLUMN_NETS):
                if column_net == net:
                    drawing.device("via_stack", self.x + column_x, base + (low + high) / 2, b_layer="Metal2",
                                   t_layer="TopMetal1", vn_columns=4, vn_rows=3, vt1_columns=2, vt1_rows=2)

        if replica:
            rep_y = base + (DRAIN_BAND[0] + DRAIN_BAND[1]) / 2
            drawing.box("Metal1", rep_x - 0.13, rep_y - 0.3, rep_x + 0.13, rep_y + 0.3)
            drawing.via("Via1", rep_x, rep_y)
            drawing.device("via_stack", rep_x, rep_y, b_layer="Metal2", t_layer="Metal4", vn_columns=1, vn_rows=3)
            self.rep = (rep_x, rep_y)
            self.centre = (rep_x, base + WIDTH / 2)
        return right


def tap_band(drawing, left, right, y):
    x = left
    while x + 1.0 <= right:
        drawing.device("ntap1", x, y - 0.5, w="1u", l="1u")
        x += 5.0
    drawing.box("Metal1", left, y - 0.3, x - 5.0 + 1.0, y + 0.3)
    for column_x, net in zip(COLUMN_X, COLUMN_NETS):
        if net == "vin":
            drawing.device("via_stack", left + column_x, y, b_layer="Metal1", t_layer="TopMetal1",
                           vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)


def draw(drawing):
    x = 2.0
    bus_top = BUS_HEIGHT
    pullup_y = bus_top + 2.4
    bottom_tap = pullup_y + 2.6
    first_row = bottom_tap + 1.6
    array = Array(drawing, x, first_row)

    bases = []
    y = first_row
    for index in range(ROWS):
        if index == ROWS // 2:
            middle_tap = y + 0.4
            y += 2.2
        bases.append(y)
        y += ROW_PITCH
    top_tap = y + 0.4
    vin_bus = top_tap + 2.4

    right = max(array.row(base, index == REPLICA_ROW) for index, base in enumerate(bases))
    for tap_y in (bottom_tap, middle_tap, top_tap):
        tap_band(drawing, x, right, tap_y)

    # gate bus on metal2 at the left edge, up to the top edge where the regulator reaches it
    gate_x = x - 1.0
    cell_top = vin_bus + BUS_HEIGHT
    drawing.box("Metal2", gate_x - 0.25, pullup_y - 0.4, gate_x + 0.25, cell_top)

    # pull-up: source to the bottom tap line, drain to the gate bus, gate down to the vout bus
    pull_x = x + COLUMN_X[0] - 5.37
    drawing.device("pmos", pull_x, pullup_y, w="0.15u", l="10u", ng="1")
    drawing.box("Metal1", pull_x + 10.51, pullup_y + 0.02, pull_x + 10.67, bottom_tap)
    drawing.box("Metal1", gate_x - 0.15, pullup_y + 0.02, pull_x + 0.23, pullup_y + 0.28)
    drawing.via("Via1", gate_x, pullup_y + 0.15)
    drawing.box("GatPoly", pull_x + 5.2, pullup_y + 0.405, pull_x + 5.54, pullup_y + 0.95)
    drawing.box("Cont", pull_x + 5.29, pullup_y + 0.65, pull_x + 5.45, pullup_y + 0.81)
    drawing.box("Metal1", pull_x + 5.22, pullup_y + 0.58, pull_x + 5.52, pullup_y + 0.88)
    drawing.box("Metal1", pull_x + 5.22, pullup_y - 1.6, pull_x + 5.52, pullup_y + 0.88)
    drawing.device("via_stack", pull_x + 5.37, pullup_y - 1.4, b_layer="Metal1", t_layer="TopMetal1",
                   vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)

    # one well over the array, its taps and the pull-up
    drawing.box("NWell", x - 0.8, pullup_y - 0.8, right + 1.0, top_tap + 1.2)

    # tm1 columns and buses
    edge = right + 0.15
    for column_x, net in zip(COLUMN_X, COLUMN_NETS):
        low, high = (0.0, top_tap + 0.5) if net == "vout" else (bottom_tap - 1.2, vin_bus + BUS_HEIGHT)
        drawing.box("TopMetal1", x + column_x - COLUMN_WIDTH / 2, low, x + column_x + COLUMN_WIDTH / 2, high)
    drawing.box("TopMetal1", x - 1.5, 0.0, edge, bus_top)
    drawing.box("TopMetal1", x - 1.5, vin_bus, edge, vin_bus + BUS_HEIGHT)

    # rep up to the top edge on metal4, between the columns' via stacks
    rep_x, rep_y = array.rep
    drawing.box("Metal4", rep_x - 0.3, rep_y - 0.3, rep_x + 0.3, cell_top)

    drawing.label("TopMetal1", "vout", x + 1.0, bus_top / 2)
    drawing.label("TopMetal1", "vin", x + 1.0, vin_bus + BUS_HEIGHT / 2)
    drawing.label("Metal2", "gate", gate_x, cell_top - 0.3)
    drawing.label("Metal4", "rep", rep_x, cell_top - 0.3)
    return array.centre


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="build/gds/pass.gds")
    arguments = parser.parse_args()

    drawing = Drawing("pass")
    draw(drawing)
    save(drawing, arguments.output)


if __name__ == "__main__":
    main()
