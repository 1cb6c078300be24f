import argparse
import importlib.util
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Bus, Drawing, LAYERS, TRACK, save, um  # noqa: E402

LAYERS.update({"pSD": (14, 0), "EXTBlock": (111, 0)})

# ladder, counted from gnd, as the netlist's generator numbers it
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("ladder", os.path.join(ROOT, "circuits", "divider.py"))
ladder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ladder)
UNITS, TAPS, node = ladder.UNITS, ladder.TAPS, ladder.node
SEGMENTS = {"A": (0, 97), "B": (97, 105), "C": (105, 114), "D": (114, 135)}
CAPACITOR = 36.5

# unit cell; salblock of neighbours abuts at this pitch
PITCH = 1.4
COLUMNS = 27
ROWS = 5
PAD_LOW, PAD_HIGH = -0.43, 2.53
BOTTOM, TOP = 0, 1

# pieces of the ladder in order from gnd: row, first column, last column, side of the first node.
# b and d are split over rows 1 and 3 about the centre and c sits centred in row 2, so every
# segment's centroid is the array's centre and a linear gradient leaves the tap ratios alone
PIECES = [
    (0, 0, 26, BOTTOM),
    (1, 26, 25, BOTTOM),
    (1, 13, 0, BOTTOM),
    (2, 0, 1, BOTTOM),
    (2, 18, 26, BOTTOM),
    (3, 26, 21, BOTTOM),
    (3, 13, 6, BOTTOM),
    (4, 26, 0, BOTTOM),
    (3, 0, 5, TOP),
    (1, 24, 21, TOP),
    (2, 17, 9, BOTTOM),
    (2, 8, 2, TOP),
    (1, 14, 20, TOP),
    (3, 20, 14, BOTTOM),
]


def place():
    units = {}
    index = 0
    for row, first, last, side in PIECES:
        step = 1 if last >= first else -1
        for count, column in enumerate(range(first, last + step, step)):
            index += 1
            low = side if count % 2 == 0 else 1 - side
            assert (row, column) not in units
            units[(row, column)] = (index, low)
    assert index == UNITS and len(units) == ROWS * COLUMNS

    # every segment's centroid on the centre column and row
    for name, (first, last) in SEGMENTS.items():
        members = [key for key, (index, _) in units.items() if first < index <= last]
        assert len(members) == last - first
        assert sum(column - COLUMNS // 2 for _, column in members) == 0, name
        assert sum(row - ROWS // 2 for row, _ in members) == 0, name
    return units


class Array:
    def __init__(self, drawing, x, y):
        self.drawing, self.x = drawing, x
        self.units = place()

        # pads of every node, and the straps that join pads of one node side by side
        self.pads = {}
        for (row, column), (index, low) in self.units.items():
            self.pads.setdefault(node(index - 1), []).append((row, column, low))
            self.pads.setdefault(node(index), []).append((row, column, 1 - low))
        self.straps = []
        for net, pads in self.pads.items():
            for first in pads:
                for second in pads:
                    if first[0] == second[0] and first[2] == second[2] and second[1] == first[1] + 1:
                        self.straps.append((net, first, second))

        # channel c lies under row c; a node's pads, one per channel, that need a wire
        self.ends = {}
        for net, pads in self.pads.items():
            joined = {pad for strap in self.straps if strap[0] == net for pad in strap[1:]}
            loose = [pad for pad in pads if pad not in joined]
            if net in TAPS.values() and not loose:
                loose = [pads[0]]
            if net == "gnd":
                continue
            channels = {}
            for pad in loose:
                channels.setdefault(self.channel(pad), []).append(pad)
            if len(loose) > 1 or net in ("vout", *TAPS.values()):
                self.ends[net] = channels

        # row heights from the tracks each channel needs
        self.tracks_in = {channel: [net for net, ends in self.ends.items() if channel in ends] for channel in range(ROWS + 1)}
        for net, ends in self.ends.items():
            if self.paired(ends):
                for channel in ends:
                    self.tracks_in[channel].remove(net)
        self.row_y = []
        cursor = y
        for row in range(ROWS):
            count = max(1, len(self.tracks_in[row]))
            cursor += 0.55 + TRACK * (count - 1) + 0.5 - PAD_LOW
            self.row_y.append(cursor)
            cursor += PAD_HIGH
        self.channel_base = [self.row_y[0] + PAD_LOW - 0.55 - TRACK * (max(1, len(self.tracks_in[0])) - 1)]
        self.channel_base += [self.row_y[row] + PAD_HIGH + 0.55 for row in range(ROWS)]

        # tap bands clear of the rows' implant by 0.31 um and of the outer tracks
        self.band_low = min(self.row_y[0] - 1.6, self.channel_base[0] - 0.9)
        self.band_high = max(self.row_y[-1] + 3.7, self.channel_base[ROWS] + TRACK * (len(self.tracks_in[ROWS]) - 1) + 0.9)

    @staticmethod
    def channel(pad):
        row, _, side = pad
        return row + side

    # two pads facing each other across one channel
    @staticmethod
    def paired(ends):
        pads = sorted(pad for group in ends.values() for pad in group)
        if len(pads) != 2 or len(ends) != 1:
            return False
        low, high = pads
        return low[1] == high[1] and high[0] == low[0] + 1 and low[2] == TOP and high[2] == BOTTOM

    def column_x(self, column):
        return self.x + PITCH * column

    def pad_y(self, pad):
        row, _, side = pad
        return self.row_y[row] + (PAD_HIGH - 0.15 if side == TOP else PAD_LOW + 0.15)

    # strips leave top pads left of centre and bottom pads right of it, so the two never meet in a channel
    def strip_x(self, pad):
        return self.column_x(pad[1]) + (0.25 if pad[2] == TOP else 0.75)

    def draw(self):
        drawing = self.drawing
        for (row, column) in self.units:
            drawing.device("rppd", self.column_x(column), self.row_y[row], w="1u", l="2.1u", b="0")
        for _, first, second in self.straps:
            y = self.pad_y(first)
            drawing.box("Metal1", self.column_x(first[1]) + 0.02, y - 0.15, self.column_x(second[1]) + 0.98, y + 0.15)

        # end dummies on gnd, strapped from the bottom band to the top band
        for row in range(ROWS):
            for column in (-1, COLUMNS):
                drawing.device("rppd", self.column_x(column), self.row_y[row], w="1u", l="2.1u", b="0")

        # implant and resistor marker over each whole row, so neighbours leave no notch
        left, right = self.column_x(-1), self.column_x(COLUMNS) + 1.0
        for row in range(ROWS):
            y = self.row_y[row]
            drawing.box("pSD", left - 0.18, y - 0.61, right + 0.18, y + 2.71)
            drawing.box("EXTBlock", left - 0.2, y - 0.61, right + 0.2, y + 2.71)
        low, high = self.band_low, self.band_high
        for column in (-1, COLUMNS):
            drawing.box("Metal1", self.column_x(column) + 0.2, low - 0.3, self.column_x(column) + 0.8, high + 0.3)
        for y in (low, high):
            drawing.device("ptap1", self.column_x(-1), y - 0.39, w=um(self.column_x(COLUMNS) + 1.0 - self.column_x(-1)), l="0.78u")
            drawing.box("Metal1", self.column_x(-1) + 0.07, y - 0.3, self.column_x(COLUMNS) + 0.93, y + 0.3)
        drawing.label("Metal1", "gnd", self.column_x(-1) + 0.5, low)

        # ladder's foot on the left dummy
        start = next(pad for pad in self.pads["gnd"])
        y = self.pad_y(start)
        drawing.box("Metal1", self.column_x(-1) + 0.2, y - 0.15, self.column_x(start[1]) + 0.98, y + 0.15)

        # tracks in the channels, strips from the pads, risers between channels. the ladder's 11 ua
        # needs only minimum widths and single cuts (1 mA/um on metal1, 2 mA/um on metal2 and metal3,
        # 0.4 mA a via cut)
        self.track = {}
        for channel, nets in self.tracks_in.items():
            for slot, net in enumerate(nets):
                first = self.ends[net][channel][0]
                self.track[(net, channel)] = drawing.track(net, self.channel_base[channel] + TRACK * slot, self.strip_x(first))
        self.risers = {}
        for net, ends in self.ends.items():
            if self.paired(ends):
                low, high = sorted(pad for group in ends.values() for pad in group)
                x = self.column_x(low[1]) + 0.5
                drawing.box("Metal1", x - 0.14, self.pad_y(low), x + 0.14, self.pad_y(high))
                continue
            for channel, group in ends.items():
                track = self.track[(net, channel)]
                for pad in group:
                    x = self.strip_x(pad)
                    y = self.pad_y(pad)
                    drawing.box("Metal1", x - 0.14, min(y, track.y - 0.15), x + 0.14, max(y, track.y + 0.15))
                    drawing.via("Via1", x, track.y)
                    track.reach(x)
            if len(ends) > 1:
                lowest = min(ends)
                riser = Bus(net, self.strip_x(ends[lowest][0]))
                for channel in ends:
                    drawing.link(self.track[(net, channel)], riser)
                drawing.risers.append(riser)
                self.risers[net] = riser

    def riser(self, net):
        if net not in self.risers:
            channel, group = min(self.ends[net].items())
            riser = Bus(net, self.strip_x(group[0]))
            self.drawing.link(self.track[(net, channel)], riser)
            self.drawing.risers.append(riser)
            self.risers[net] = riser
        return self.risers[net]

    def lowest_track(self, net):
        return self.track[(net, min(self.ends[net]))]

    def check_risers(self):
        risers = self.drawing.risers
        for index, first in enumerate(risers):
            for second in risers[index + 1:]:
                apart = abs(first.x - second.x) >= TRACK - 0.001
                clear = first.high + 0.5 < second.low or second.high + 0.5 < first.low
                assert apart or clear, (first.net, second.net)


def draw(drawing):
    array = Array(drawing, 0.0, 0.0)
    array.draw()
    port_y = array.band_low - 1.0

    # taps down to the bottom edge on metal3
    for net in ("ov_tap", "uv_tap", "fb"):
        riser = array.riser(net)
        riser.reach(port_y)
        drawing.label("Metal3", net, riser.x, port_y)

    # cff beside the array; the top plate is fb and the bottom plate, with the larger capacitance
    # to the substrate, sits on vout, which the pass device drives. fb leaves under row 2 and
    # vout under row 4, so rows 2 and 3 lie between their wires
    right = array.column_x(COLUMNS) + 1.2
    stack_x = right + 2.0
    plate_x = stack_x + 2.2
    plate_y = array.band_low
    drawing.device("cmim", plate_x, plate_y, w=um(CAPACITOR), l=um(CAPACITOR))

    fb = array.lowest_track("fb")
    fb.reach(stack_x)
    drawing.device("via_stack", stack_x, fb.y, b_layer="Metal2", t_layer="TopMetal1",
                   vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)
    drawing.box("TopMetal1", stack_x - 1.05, fb.y - 1.05, plate_x + 1.0, fb.y + 1.05)

    vout = array.lowest_track("vout")
    vout.reach(stack_x)
    drawing.device("via_stack", stack_x, vout.y, b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
    drawing.box("Metal5", stack_x - 0.35, vout.y - 0.6, plate_x, vout.y + 0.6)
    drawing.label("Metal5", "vout", stack_x, vout.y)

    array.check_risers()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="build/gds/divider.gds")
    arguments = parser.parse_args()

    drawing = Drawing("divider")
    draw(drawing)
    drawing.finish()
    save(drawing, arguments.output)


if __name__ == "__main__":
    main()
