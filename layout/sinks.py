import argparse
import os
import sys
from collections import namedtuple

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Bus, Drawing, LAYERS, Row, TRACK, WIRE, height, save, snap, tap_band, um  # noqa: E402

LAYERS.update({"pSD": (14, 0), "HeatTrans": (51, 0)})

# floorplan, in um
BUS_X = 20.0
LOGIC_X = 22.0
LOGIC_WIDTH = 27.0
LOGIC_TOP = 144.4
CAP_X = LOGIC_X + LOGIC_WIDTH + 2.0
REF_X = 84.0
FINGERS_X = REF_X + 5.0
RESISTOR_X = FINGERS_X - 0.2
RAMP_X = 2.5
RAMP_Y = 6.3
STRING_Y = 3.2
RESISTOR_Y = STRING_Y + 8.0
ARRAY_Y = 45.7
PORT_Y = 0.3

# sink finger row
FINGER_LENGTH = 0.5
FINGER_PITCH = FINGER_LENGTH + 0.38
ROW_FINGERS = 100
ROW_PITCH = 4.7
SOURCE_DROP = 0.75
DRAIN_DROP = 1.65
TAP_DROP = 2.51

# source resistor units
UNIT_WIDTH = 0.97
UNIT_LENGTH = 5.5
STRING_WIDTH = 1.0
UNIT_PITCH = 1.85
RESISTOR_PITCH = 8.0
RESISTOR_ROWS = 4
PLATE_STRIP = 20.0

# ramp resistors in series segments, an even count each so both ends are at the bottom
RAMP_WIDTH = 0.5
RAMP_PITCH = 1.35
RAMP_GAP = RAMP_PITCH - RAMP_WIDTH
RISE = (12, 40.5)
FALL = (4, 35.0)

# legs: fingers, gate and reference; array rows counted from the resistors up
LEGS = {
    "bleed": (10, "bleed_gate", "refb"),
    "one": (100, "one_gate", "ref1"),
    "four": (400, "four_gate", "ref4"),
    "fifteen": (1500, "fifteen_gate", "ref15"),
}
STACKING = ["fifteen", "four", "one", "bleed"]

# resistor columns in four groups, each strap over one of its leg's columns; widths for 2.5 mA or less on
# metal3 and metal4 together at 2 mA/um each
STRAP_WIDTH = {"bleed": 0.6, "one": 1.2, "four": 1.6, "fifteen": 2.4}
GROUPS = [("bleed", 2, 9), ("one", 3, 10), ("one", 2, 9), ("one", 3, 10)]
Strap = namedtuple("Strap", "leg column x width")


def resistor_columns():
    columns = []
    for first, fours, fifteens in GROUPS:
        columns += [(first, True)] if first else []
        columns += [("four", index == 1) for index in range(fours)]
        # the last group's second strap sits five columns in, so that it lands on the array's source tracks
        columns += [("fifteen", index in (1, fifteens - 5)) for index in range(fifteens)]
    straps = [Strap(leg, column, RESISTOR_X + UNIT_PITCH * column + UNIT_WIDTH / 2, STRAP_WIDTH[leg])
              for column, (leg, strapped) in enumerate(columns) if strapped]
    return [leg for leg, _ in columns], straps


RAMPED = [("one", "en1", "ref1"), ("four", "en4", "ref4"), ("fifteen", "en15", "ref15")]

BUSES = ["gnd", "vin", "bleed", "bleed_b", "bleed_gate", "refb"]
for _leg, _enable, _reference in RAMPED:
    BUSES += [_enable, f"{_leg}_b", _reference, f"{_leg}_drive", f"{_leg}_gate", f"{_leg}_fall", f"{_leg}_replica",
              f"{_leg}_park"]
PORTS = ["vin", "bleed", "en1", "en4", "en15", "refb", "ref1", "ref4", "ref15"]


def cuts(drawing, layer, x1, y1, x2, y2):
    # via cuts of 0.19 um at 0.41 um pitch, centred in the box
    columns = max(1, int((x2 - x1 - 0.1 + 0.22) / 0.41))
    rows = max(1, int((y2 - y1 - 0.1 + 0.22) / 0.41))
    left = snap((x1 + x2) / 2 - 0.41 * (columns - 1) / 2)
    bottom = snap((y1 + y2) / 2 - 0.41 * (rows - 1) / 2)
    for column in range(columns):
        for row in range(rows):
            drawing.via(layer, left + 0.41 * column, bottom + 0.41 * row)


def climb(drawing, x1, y1, x2, y2, low, high):
    # metal pads and cuts from layer low to layer high over one box
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    vias = ["Via1", "Via2", "Via3", "Via4"]
    for index in range(metals.index(low), metals.index(high)):
        drawing.box(metals[index], x1, y1, x2, y2)
        cuts(drawing, vias[index], x1, y1, x2, y2)
    drawing.box(high, x1, y1, x2, y2)


def slits(x1, x2, strip=24.0, slit=1.2):
    count = -(-(x2 - x1 + slit) // (strip + slit))
    width = (x2 - x1 - slit * (count - 1)) / count
    return [(x1 + width + (width + slit) * index, x1 + (width + slit) * (index + 1)) for index in range(int(count) - 1)]


def clear(x, gaps, margin=0.7):
    return all(x < left - margin or x > right + margin for left, right in gaps)


def plate(drawing, net, x1, y1, x2, y2, strip=24.0, bar=8.0):
    # metal5 over 30 um wide needs slits, so the plate is drawn as strips joined by bars at both ends
    gaps = slits(x1, x2, strip)
    edges = [x1] + [edge for gap in gaps for edge in gap] + [x2]
    for left, right in zip(edges[::2], edges[1::2]):
        drawing.box("Metal5", left, y1, right, y2)
    drawing.box("Metal5", x1, y1, x2, y1 + bar)
    drawing.box("Metal5", x1, y2 - bar, x2, y2)
    drawing.label("Metal5", net, x1 + 2.0, y1 + bar / 2)


def diffusion(drawing, x, y, width, fingers, strips):
    # ng=1 nmos pcells chained in one diffusion with gate contacts above; end dummies tied to their strip
    strip_x = [x + 0.15 + FINGER_PITCH * index for index in range(len(strips))]
    centres = []
    top = y + width
    for index, gate in enumerate(fingers):
        left = strip_x[index]
        drawing.device("nmos", left - 0.15, y, w=um(width), l=um(FINGER_LENGTH), ng="1")
        centre = left + 0.19 + FINGER_LENGTH / 2
        centres.append(centre)
        drawing.box("GatPoly", centre - FINGER_LENGTH / 2, top, centre + FINGER_LENGTH / 2, top + 0.54)
        drawing.box("Cont", centre - 0.08, top + 0.26, centre + 0.08, top + 0.42)
        drawing.box("Metal1", centre - 0.14, top + 0.19, centre + 0.14, top + 0.49)
    for index, edge in ((0, 0), (len(fingers) - 1, -1)):
        if fingers[index] == strips[edge]:
            drawing.box("Metal1", strip_x[edge] - 0.08, top - 0.1, strip_x[edge] + 0.08, top + 0.49)
            drawing.box("Metal1", strip_x[edge], top + 0.19, centres[index], top + 0.49)
    return strip_x, centres


def stubs(drawing, y, strip_x, strips, drops):
    for strip, net in zip(strip_x, strips):
        level = y - drops[net]
        drawing.box("Metal1", strip - 0.13, level - 0.15, strip + 0.13, y + 0.1)
        drawing.via("Via1", strip, level)


def draw_array(drawing, risers, straps):
    # sink fingers in rows of 100 between end dummies, each reference finger at the left end of its leg's middle row
    strap_top = {}
    gate_lines = {}
    outline = (FINGERS_X - 0.6, ARRAY_Y - DRAIN_DROP - 0.6, FINGERS_X + FINGER_PITCH * (ROW_FINGERS + 2) + 1.0,
               ARRAY_Y + ROW_PITCH * 21 - TAP_DROP + 1.0)
    gaps = slits(outline[0], outline[2])
    crossings = []
    row = 0
    for name in STACKING:
        count, gate, reference = LEGS[name]
        source = f"{name}_sinksource"
        rows = max(1, count // ROW_FINGERS)
        for index in range(rows):
            y = ARRAY_Y + ROW_PITCH * row
            row += 1
            fingers_in_row = min(count, ROW_FINGERS)
            fingers = [source] + [gate] * fingers_in_row + [source]
            strips = [source] + [source if position % 2 == 0 else "vout" for position in range(fingers_in_row + 1)]
            strips.append(source)
            strip_x, centres = diffusion(drawing, FINGERS_X, y, 1.0, fingers, strips)
            stubs(drawing, y, strip_x, strips, {source: SOURCE_DROP, "vout": DRAIN_DROP})
            left, right = strip_x[0] - 0.3, strip_x[-1] + 0.3

            # gate bar on metal1, out to the leg's riser on metal2
            bar = y + 1.34
            drawing.box("Metal1", centres[1] - 0.14, bar - 0.15, centres[-2] + 0.14, bar + 0.15)
            drawing.via("Via1", centres[1], bar)
            line = drawing.track(gate, bar, centres[1])
            drawing.link(line, risers[gate])
            gate_lines.setdefault(gate, line)

            # source and drain tracks; no stretch of either carries more than 0.2 mA
            level = y - SOURCE_DROP
            drawing.box("Metal2", left, level - 0.3, right, level + 0.3)
            drawing.box("Metal2", left, y - DRAIN_DROP - 0.3, right, y - DRAIN_DROP + 0.3)
            crossings.append(level)
            for strap in straps:
                if strap.leg == name:
                    half = strap.width / 2
                    cuts(drawing, "Via2", strap.x - half, level - 0.3, strap.x + half, level + 0.3)
                    strap_top[strap] = level + 0.3

            # drain stacks to the vout plate, clear of every source strap
            x = left + 0.8
            while x < right - 0.8:
                if all(abs(x - strap.x) > strap.width / 2 + 0.7 for strap in straps) and clear(x, gaps):
                    climb(drawing, x - 0.4, y - DRAIN_DROP - 0.3, x + 0.4, y - DRAIN_DROP + 0.3, "Metal2", "Metal5")
                    x += 3.52
                else:
                    x += 0.44

            tap_band(drawing, "ptap1", "gnd", REF_X - 0.5, right + 0.5, y - TAP_DROP, bus=risers["gnd"])
            if index == rows // 2:
                draw_reference(drawing, risers, name, reference, y)

    # closing tap band over the last row
    y = ARRAY_Y + ROW_PITCH * row
    tap_band(drawing, "ptap1", "gnd", REF_X - 0.5, FINGERS_X + FINGER_PITCH * (ROW_FINGERS + 2) + 0.8, y - TAP_DROP,
             bus=risers["gnd"])
    assert abs(y - TAP_DROP + 1.0 - outline[3]) < 0.01

    # gates to the logic on metal4
    for gate, line in gate_lines.items():
        entry = drawing.track(gate, line.y, risers[gate].x, "Metal4")
        drawing.link(entry, risers[gate])
        drawing.link(entry)

    # vout plate over the array; 20 mA needs 10 um of Metal5 at 2 mA/um and 50 cuts of each via at 0.4 mA
    plate(drawing, "vout", *outline)
    return strap_top, crossings


def draw_reference(drawing, risers, name, reference, y):
    source = f"{name}_refsource"
    fingers = [reference, reference, source]
    strips = [reference, reference, source, source]
    strip_x, centres = diffusion(drawing, REF_X, y, 1.0, fingers, strips)
    top = y + 1.0
    drawing.box("Metal1", strip_x[1] - 0.08, top - 0.1, strip_x[1] + 0.08, top + 0.49)
    drawing.box("Metal1", centres[0], top + 0.19, centres[1] + 0.14, top + 0.49)
    stubs(drawing, y, strip_x, strips, {reference: SOURCE_DROP, source: DRAIN_DROP})
    for net, drop, ends in ((reference, SOURCE_DROP, strip_x[:2]), (source, DRAIN_DROP, strip_x)):
        track = drawing.track(net, y - drop, ends[0])
        track.reach(ends[-1])
        drawing.link(track, risers[net])
    entry = drawing.track(reference, y - SOURCE_DROP, risers[reference].x, "Metal4")
    drawing.link(entry, risers[reference])
    drawing.link(entry)


def draw_resistors(drawing, risers, straps, strap_top, crossings):
    # source resistors as parallel units under the array, the legs' columns interleaved to spread their straps
    columns, _ = resistor_columns()
    units = {}
    for name, (count, *_) in LEGS.items():
        own = [column for column, leg in enumerate(columns) if leg == name]
        slots = [(row, column) for row in range(RESISTOR_ROWS) for column in own][:count // 10]
        assert len(slots) == count // 10
        for row, column in slots:
            units[(row, column)] = name

    riser = risers["gnd"]
    outline = (riser.x - 0.6, STRING_Y - 0.9, RESISTOR_X + UNIT_PITCH * len(columns) + 0.4,
               RESISTOR_Y + RESISTOR_PITCH * (RESISTOR_ROWS - 1) + UNIT_LENGTH + 1.2)
    gaps = slits(outline[0], outline[2], PLATE_STRIP)
    strap_bottom = {}
    for row in range(RESISTOR_ROWS):
        y = RESISTOR_Y + RESISTOR_PITCH * (RESISTOR_ROWS - 1 - row)
        head = y + UNIT_LENGTH + 0.13
        used = sorted(column for (unit_row, column) in units if unit_row == row)
        for column in used:
            x = RESISTOR_X + UNIT_PITCH * column
            drawing.device("rppd", x, y, w=um(UNIT_WIDTH), l=um(UNIT_LENGTH), b="0")
            drawing.via("Via1", x + UNIT_WIDTH / 2, head + 0.15)
            drawing.via("Via1", x + UNIT_WIDTH / 2, y - 0.28)
        crossings.append(head + 0.27)

        # source bar over each run of one leg's units, gnd bar under them all
        runs = []
        for column in used:
            if runs and runs[-1][-1] == column - 1 and units[(row, column)] == units[(row, runs[-1][-1])]:
                runs[-1].append(column)
            else:
                runs.append([column])
        for run in runs:
            name = units[(row, run[0])]
            left = RESISTOR_X + UNIT_PITCH * run[0]
            right = RESISTOR_X + UNIT_PITCH * run[-1] + UNIT_WIDTH
            drawing.box("Metal1", left + 0.02, head, right - 0.02, head + 0.3)
            drawing.box("Metal2", left, head - 0.23, right, head + 0.77)
            for strap in straps:
                if strap.leg == name and strap.column in run:
                    cuts(drawing, "Via2", max(left, strap.x - strap.width / 2), head - 0.23,
                         min(right, strap.x + strap.width / 2), head + 0.77)
                    strap_bottom[strap] = head - 0.23
        first = RESISTOR_X + UNIT_PITCH * used[0]
        last = RESISTOR_X + UNIT_PITCH * used[-1]
        drawing.box("Metal1", first + 0.02, y - 0.43, last + UNIT_WIDTH - 0.02, y - 0.13)
        drawing.box("Metal2", first, y - 1.1, last + UNIT_WIDTH, y - 0.1)

        # gnd stacks between units, clear of the straps
        x = first + UNIT_WIDTH + 0.44
        while x < last:
            if all(abs(x - strap.x) > strap.width / 2 + 0.7 for strap in straps) and clear(x, gaps):
                climb(drawing, x - 0.4, y - 1.0, x + 0.4, y - 0.2, "Metal2", "Metal5")
                x += 2 * UNIT_PITCH
            else:
                x += UNIT_PITCH

    # source straps from the array rows down to the resistor bars, on metal3 and metal4 together
    for strap, top in strap_top.items():
        bottom = strap_bottom[strap]
        for layer in ("Metal3", "Metal4"):
            drawing.box(layer, strap.x - strap.width / 2, bottom, strap.x + strap.width / 2, top)
        for level in crossings:
            if bottom < level - 0.3 and level + 0.3 < top + 0.01:
                cuts(drawing, "Via3", strap.x - strap.width / 2, level - 0.3, strap.x + strap.width / 2, level + 0.3)

    # reference strings, ten units each in series from the bottom head of the first to the bottom head of the last
    y = STRING_Y
    for position, name in enumerate(LEGS):
        source = f"{name}_refsource"
        # a free column between strings keeps every end stack off the plate's slits
        base = RESISTOR_X + UNIT_PITCH * 11 * position
        for index in range(10):
            drawing.device("rppd", base + UNIT_PITCH * index, y, w=um(STRING_WIDTH), l=um(UNIT_LENGTH), b="0")
        for index in range(9):
            left = base + UNIT_PITCH * index
            head = y + UNIT_LENGTH + 0.13 if index % 2 == 0 else y - 0.43
            drawing.box("Metal1", left + 0.02, head, left + UNIT_PITCH + STRING_WIDTH - 0.02, head + 0.3)
        level = y - 1.2 - TRACK * position
        centre = base + STRING_WIDTH / 2
        drawing.box("Metal1", centre - 0.14, level - 0.15, centre + 0.14, y - 0.13)
        drawing.via("Via1", centre, level)
        track = drawing.track(source, level, centre)
        drawing.link(track, risers[source])
        end = base + UNIT_PITCH * 9 + STRING_WIDTH / 2
        assert clear(end, gaps, 0.5)
        drawing.box("Metal1", end - 0.2, y - 0.75, end + 0.2, y - 0.13)
        climb(drawing, end - 0.2, y - 0.75, end + 0.2, y - 0.35, "Metal1", "Metal5")

    # gnd plate over the resistors, joined to the gnd riser; sized as the vout plate
    joint = RESISTOR_Y + 2.0
    climb(drawing, riser.x - 0.3, joint - 0.3, riser.x + 0.3, joint + 0.3, "Metal3", "Metal5")
    riser.reach(joint)
    entry = drawing.track("gnd", joint, riser.x, "Metal4")
    drawing.link(entry)
    plate(drawing, "gnd", *outline, strip=PLATE_STRIP)


def serpentine(drawing, x, y, segments, length, ends, levels):
    # a long rppd as series pcell segments, both ends at the bottom, each end to its net's metal4 level
    for index in range(segments):
        drawing.device("rppd", x + RAMP_PITCH * index, y, w=um(RAMP_WIDTH), l=um(length), b="0")
    for index in range(segments - 1):
        left = x + RAMP_PITCH * index
        head = y + length + 0.13 if index % 2 == 0 else y - 0.43
        drawing.box("Metal1", left + 0.02, head, left + RAMP_PITCH + RAMP_WIDTH - 0.02, head + 0.3)
    for net, left in zip(ends, (x, x + RAMP_PITCH * (segments - 1))):
        centre = left + RAMP_WIDTH / 2
        level = levels[net]
        drawing.box("Metal1", centre - 0.14, level - 0.15, centre + 0.14, y - 0.13)
        if centre < BUS_X + 0.6:
            # under the bus column only metal2 can reach the bus
            drawing.box("Metal1", centre - 0.2, level - 0.2, centre + 0.2, level + 0.2)
            drawing.via("Via1", centre, level)
            drawing.link(drawing.track(net, level, centre))
            continue
        drawing.stack(centre, level)
        drawing.link(drawing.track(net, level, centre, "Metal4"))
    return x + RAMP_PITCH * (segments - 1) + RAMP_WIDTH


def draw_ramps(drawing, resistors, x, y):
    nets = list(dict.fromkeys(net for _, ends in resistors for net in ends))
    levels = {net: y - 1.0 - 0.6 * index for index, net in enumerate(nets)}
    for shape, ends in resistors:
        x = serpentine(drawing, x, y, *shape, ends, levels) + RAMP_GAP
    return x - RAMP_GAP, levels


def narrow_pmos(drawing, x, y, ceiling, fingers, nets, gates, strips):
    # a 0.15 um pmos drawn by hand with 0.23 um of necked diffusion past the gate. At this width the
    # kit's pcell leaves only 0.07 um, which fails Act.c and Gat.f.
    (gate, length), = fingers
    poly = (x + 0.53, x + 0.53 + length)
    heads = (x, poly[1] + 0.23)
    drawing.box("Activ", poly[0] - 0.23, y + 0.075, poly[1] + 0.23, y + 0.225)
    for head in heads:
        drawing.box("Activ", head, y, head + 0.3, y + 0.3)
        drawing.box("Cont", head + 0.07, y + 0.07, head + 0.23, y + 0.23)
        drawing.box("Metal1", head + 0.07, y + 0.02, head + 0.23, y + 0.28)
    drawing.box("GatPoly", poly[0], y - 0.105, poly[1], y + 0.405)
    drawing.box("HeatTrans", poly[0], y - 0.105, poly[1], y + 0.405)
    drawing.box("pSD", x - 0.18, y - 0.225, heads[1] + 0.48, y + 0.525)

    # gate contact over the middle, strips down to their levels
    centre = (poly[0] + poly[1]) / 2
    level = y + ceiling + 0.95 + TRACK * gates.index(gate)
    drawing.box("GatPoly", centre - 0.2, y + 0.395, centre + 0.2, y + 0.9)
    drawing.box("Cont", centre - 0.08, y + 0.57, centre + 0.08, y + 0.73)
    drawing.box("Metal1", centre - 0.14, y + 0.5, centre + 0.14, level + 0.15)
    drawing.via("Via1", centre, level)
    drawing.link(drawing.track(gate, level, centre))
    for head, net in zip(heads, nets):
        strip = head + 0.15
        level = y - 0.7 - TRACK * strips.index(net)
        drawing.box("Metal1", strip - 0.13, level - 0.15, strip + 0.13, y + 0.1)
        drawing.via("Via1", strip, level)
        drawing.link(drawing.track(net, level, strip))
    return heads[1] + 0.3, y - 0.7 - TRACK * (len(strips) - 1) - 0.14


def band(drawing, kind, x, top, devices, gap=2.0):
    # single devices side by side; every net keeps one track level across the band
    gates = list(dict.fromkeys(gate for _, fingers, _ in devices for gate, _ in fingers))
    strips = list(dict.fromkeys(net for _, _, nets in devices for net in nets))
    ceiling = max(width for width, _, _ in devices)
    y = top - height(ceiling, len(gates))
    bottom = y
    for width, fingers, nets in devices:
        if kind == "pmos" and width < 0.3:
            right, low = narrow_pmos(drawing, x, y, ceiling, fingers, nets, gates, strips)
        else:
            own = {gate for gate, _ in fingers}
            above = [gate if gate in own else None for gate in gates]
            below = [net if net in nets else None for net in strips]
            row = Row(drawing, kind, width, x, y, fingers, nets, above=above, below=below, ceiling=ceiling)
            right, low = row.right, row.bottom_edge
        bottom = min(bottom, low)
        x = right + gap
    return y, bottom, x


def draw_logic(drawing):
    right = LOGIC_X + LOGIC_WIDTH
    cursor = LOGIC_TOP

    def ptap():
        nonlocal cursor
        tap_band(drawing, "ptap1", "gnd", LOGIC_X, right, cursor - 0.4)
        cursor -= 1.6

    def nmos(devices):
        nonlocal cursor
        ptap()
        _, bottom, _ = band(drawing, "nmos", LOGIC_X, cursor, devices)
        cursor = bottom - 0.4
        ptap()

    def pmos(devices):
        nonlocal cursor
        well_top = cursor
        tap_band(drawing, "ntap1", "vin", LOGIC_X, right, cursor - 1.0)
        cursor -= 2.2
        y, bottom, _ = band(drawing, "pmos", LOGIC_X, cursor, devices)
        drawing.box("NWell", LOGIC_X - 0.6, y - 0.6, right + 0.6, well_top)
        cursor = bottom - 1.2

    for leg, enable, reference in reversed(RAMPED):
        b, drive, fall, replica, park = (f"{leg}_{part}" for part in ("b", "drive", "fall", "replica", "park"))
        nmos([
            (0.3, [(enable, 0.13)], [b, "gnd"]),
            (1.0, [(enable, 0.13)], [reference, drive]),
            (0.5, [(b, 0.13)], [drive, fall]),
            (1.0, [(replica, 0.5)], [replica, "gnd"]),
            (1.0, [(replica, 0.5)] * 4, ["gnd", park, "gnd", park, "gnd"]),
            (0.3, [(enable, 0.13)], [park, "gnd"]),
            (0.5, [(park, 0.13)], [replica, "gnd"]),
        ])
        pmos([
            (0.6, [(enable, 0.13)], [b, "vin"]),
            (1.0, [(b, 0.13)], [reference, drive]),
            (0.15, [("gnd", 10.0)], [park, b]),
        ])

    nmos([
        (0.3, [("bleed", 0.13)], ["bleed_b", "gnd"]),
        (1.0, [("bleed", 0.13)], ["refb", "bleed_gate"]),
        (0.5, [("bleed_b", 0.13)], ["bleed_gate", "gnd"]),
    ])
    pmos([
        (0.6, [("bleed", 0.13)], ["bleed_b", "vin"]),
        (1.0, [("bleed_b", 0.13)], ["refb", "bleed_gate"]),
    ])
    return cursor


def draw_caps(drawing, risers, top):
    # gate capacitors beside the logic, tied to the risers on their right so that no track of theirs crosses the
    # logic; every step moves down until its metal2 clears the array's tracks to the risers
    blocked = [track for track in drawing.tracks if track.layer == "Metal2" and track.left < REF_X]
    groups = [[(17.5, "one_gate")], [(15.7, "four_gate"), (6.0, "fifteen_gate")]]
    right = CAP_X + max(sum(width + 0.68 for width, _ in group) + 1.0 * (len(group) - 1) for group in groups)
    gnd = risers["gnd"]

    taps = [ARRAY_Y + ROW_PITCH * row - TAP_DROP for row in range(22)]
    references = []
    row = 0
    for name in STACKING:
        rows = max(1, LEGS[name][0] // ROW_FINGERS)
        references.append(ARRAY_Y + ROW_PITCH * (row + rows // 2))
        row += rows

    def clear(y, start, reach, half):
        return all(track.left - 0.15 > reach + 0.21 or track.right + 0.15 < start - 0.21
                   or abs(track.y - y) >= half + 0.35 for track in blocked)

    def tap(cursor):
        # the tap's metal1 runs on to the gnd riser, so it either joins an array tap band or keeps off it
        y = cursor - 0.4
        while not (clear(y, gnd.x - 0.15, gnd.x + 0.15, 0.3)
                   and all(abs(y - other) > 1.0 or abs(y - other) < 0.001 for other in taps)
                   and all(y < other - 2.2 or y > other + 1.9 for other in references)):
            y = round(y - 0.05, 3)
        tap_band(drawing, "ptap1", "gnd", CAP_X, right, y, bus=gnd)
        drawing.box("Metal1", right - 0.3, y - 0.15, gnd.x + 0.15, y + 0.15)
        return y

    strips = []
    level = tap(top)
    cursor = level - 0.55
    for group in groups:
        ceiling = max(width for width, _ in group)
        y = cursor - height(ceiling, len(group))
        while not all(clear(y + ceiling + 0.95 + TRACK * index, CAP_X, risers[gate].x + 0.15, WIRE / 2)
                      for index, (_, gate) in enumerate(group)):
            y = round(y - 0.05, 3)
        x = CAP_X
        for index, (width, gate) in enumerate(group):
            above = [None] * index + [gate]
            row = Row(drawing, "nmos", width, x, y, [(gate, width)], ["gnd", "gnd"], above=above, below=["gnd"],
                      ceiling=ceiling, local=(gate, "gnd"))
            drawing.link(row.above[gate], risers[gate])
            x = row.right + 1.0
            strips += [(strip, row.below["gnd"].y) for strip in row.strip_x]
        level = tap(y - 0.9)
        for strip, track in strips:
            drawing.box("Metal1", strip - 0.13, level, strip + 0.13, track)
        strips.clear()
        cursor = level - 0.55
    return level - 0.4


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="build/gds/sinks.gds")
    arguments = parser.parse_args()

    drawing = Drawing("sinks", bus_x=BUS_X, bus_order=BUSES, port_y=PORT_Y)

    # risers between the logic and the array, the gnd riser nearest the array
    names = ["gnd"] + [f"{name}_refsource" for name in LEGS]
    names += [gate for _, gate, _ in LEGS.values()] + [reference for _, _, reference in LEGS.values()]
    risers = {net: Bus(net, REF_X - 0.6 - 0.6 * index) for index, net in enumerate(names)}
    risers["gnd"].x = REF_X - 0.2
    drawing.risers += risers.values()

    _, straps = resistor_columns()
    strap_top, crossings = draw_array(drawing, risers, straps)
    draw_resistors(drawing, risers, straps, strap_top, crossings)

    # ramps under the logic and the bus column, the 1 mA pair beside the logic over the gate capacitors
    ramps = [
        (RISE, ("four_drive", "four_gate")),
        (FALL, ("four_fall", "four_replica")),
        (RISE, ("fifteen_drive", "fifteen_gate")),
        (FALL, ("fifteen_fall", "fifteen_replica")),
    ]
    bottom_right, _ = draw_ramps(drawing, ramps, RAMP_X, RAMP_Y)
    floor = RAMP_Y + max(RISE[1], FALL[1]) + 0.43
    logic_bottom = draw_logic(drawing)
    ramp_y = LOGIC_TOP - RISE[1] - 0.43
    right, levels = draw_ramps(drawing, [(RISE, ("one_drive", "one_gate")), (FALL, ("one_fall", "one_replica"))],
                               CAP_X, ramp_y)
    entries = [track.y for track in drawing.tracks if track.layer == "Metal4" and track.net not in levels]
    assert all(abs(level - entry) > 0.55 for level in levels.values() for entry in entries)
    assert max(bottom_right, right) < min(riser.x for riser in risers.values()) - 0.5
    caps_bottom = draw_caps(drawing, risers, min(levels.values()) - 0.45)
    assert logic_bottom > floor - 0.5 and caps_bottom > floor + 0.5, (logic_bottom, caps_bottom, floor)
    drawing.pins += PORTS
    drawing.finish()
    save(drawing, arguments.output)


if __name__ == "__main__":
    main()
