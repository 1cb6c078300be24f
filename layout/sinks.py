import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import LAYERS, TRACK, Bus, Drawing, Row, height, tap_band, um  # noqa: E402

LAYERS.update({"pSD": (14, 0), "HeatTrans": (51, 0)})

# floorplan, in um
BUS_X = 20.0
LOGIC_X = 22.0
LOGIC_WIDTH = 46.0
REF_X = 84.0
FINGERS_X = REF_X + 5.0
RAMP_Y = 8.5
STRING_Y = 55.0
RESISTOR_Y = STRING_Y + 8.0
ARRAY_Y = 97.5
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

# ramp resistors in series segments
RAMP_WIDTH = 0.5
RAMP_PITCH = 1.35

# legs: name, fingers, gate, reference, resistor columns, strap columns and width
LEGS = [
    ("bleed", 10, "bleed_gate", "refb", range(0, 1), [0], 0.6),
    ("one", 100, "one_gate", "ref1", range(1, 4), [1, 3], 0.8),
    ("four", 400, "four_gate", "ref4", range(4, 14), [5, 9, 12], 1.0),
    ("fifteen", 1500, "fifteen_gate", "ref15", range(14, 52), [17, 23, 29, 35, 41, 47], 1.6),
]
RAMPED = [("one", "en1", "ref1"), ("four", "en4", "ref4"), ("fifteen", "en15", "ref15")]

BUSES = ["gnd", "vin", "bleed", "bleed_b", "bleed_gate", "refb"]
for _leg, _enable, _reference in RAMPED:
    BUSES += [_enable, f"{_leg}_b", _reference, f"{_leg}_drive", f"{_leg}_gate", f"{_leg}_tail", f"{_leg}_bias",
              f"{_leg}_mirror", f"{_leg}_gensource", f"{_leg}_park"]
PORTS = ["vin", "bleed", "en1", "en4", "en15", "refb", "ref1", "ref4", "ref15"]


def cuts(drawing, layer, x1, y1, x2, y2):
    # via cuts of 0.19 um at 0.41 um pitch, centred in the box
    columns = max(1, int((x2 - x1 - 0.1 + 0.22) / 0.41))
    rows = max(1, int((y2 - y1 - 0.1 + 0.22) / 0.41))
    left = (x1 + x2) / 2 - 0.41 * (columns - 1) / 2
    bottom = (y1 + y2) / 2 - 0.41 * (rows - 1) / 2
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
    """ng=1 nmos pcells chained in one diffusion with gate contacts above; end dummies tied to their strip."""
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


def draw_array(drawing, risers):
    """Sink fingers in rows of 100 between end dummies, each leg's reference finger at the left end of its middle row."""
    straps = [(name, column, width) for name, *_, columns, width in LEGS for column in columns]
    strap_x = {(name, column): FINGERS_X + UNIT_PITCH * column + UNIT_WIDTH / 2 for name, column, _ in straps}
    strap_top = {}
    gate_lines = {}
    outline = (FINGERS_X - 0.6, ARRAY_Y - DRAIN_DROP - 0.6, FINGERS_X + FINGER_PITCH * (ROW_FINGERS + 2) + 1.0,
               ARRAY_Y + ROW_PITCH * 21 - TAP_DROP + 1.0)
    gaps = slits(outline[0], outline[2])
    row = 0
    for name, count, gate, reference, *_ in LEGS:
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

            # source and drain tracks, sized for 1 mA at one end
            drawing.box("Metal2", left, y - SOURCE_DROP - 0.3, right, y - SOURCE_DROP + 0.3)
            drawing.box("Metal2", left, y - DRAIN_DROP - 0.3, right, y - DRAIN_DROP + 0.3)
            for strap_name, column, width in straps:
                if strap_name == name:
                    x = strap_x[(name, column)]
                    cuts(drawing, "Via2", x - width / 2, y - SOURCE_DROP - 0.3, x + width / 2, y - SOURCE_DROP + 0.3)
                    strap_top[(name, column)] = y - SOURCE_DROP + 0.3

            # drain stacks to the vout plate, clear of every source strap
            x = left + 0.8
            while x < right - 0.8:
                if all(abs(x - strap_x[(n, c)]) > w / 2 + 0.7 for n, c, w in straps) and clear(x, gaps):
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
    return strap_x, strap_top, straps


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


def draw_resistors(drawing, risers, strap_x, strap_top, straps):
    """Source resistors as parallel units under the array, each leg in its own columns; reference strings below."""
    units = {}
    for name, count, *_, columns, _, _ in LEGS:
        placed = 0
        for row in range(RESISTOR_ROWS):
            for column in columns:
                if placed < count // 10:
                    units.setdefault(row, []).append((column, name))
                    placed += 1
        assert placed == count // 10

    riser = risers["gnd"]
    outline = (riser.x - 0.6, STRING_Y - 0.9, FINGERS_X + UNIT_PITCH * 52 + 0.4,
               RESISTOR_Y + RESISTOR_PITCH * (RESISTOR_ROWS - 1) + UNIT_LENGTH + 1.2)
    gaps = slits(outline[0], outline[2], 28.0)
    strap_bottom = {}
    for row, members in units.items():
        y = RESISTOR_Y + RESISTOR_PITCH * (RESISTOR_ROWS - 1 - row)
        for column, name in members:
            x = FINGERS_X + UNIT_PITCH * column
            drawing.device("rppd", x, y, w=um(UNIT_WIDTH), l=um(UNIT_LENGTH), b="0")
            drawing.via("Via1", x + UNIT_WIDTH / 2, y + UNIT_LENGTH + 0.28)
            drawing.via("Via1", x + UNIT_WIDTH / 2, y - 0.28)

        # source bar of each leg over the unit heads, gnd bar under them
        for name in dict.fromkeys(name for _, name in members):
            used = [FINGERS_X + UNIT_PITCH * column for column, owner in members if owner == name]
            head = y + UNIT_LENGTH + 0.13
            drawing.box("Metal1", used[0] + 0.02, head, used[-1] + UNIT_WIDTH - 0.02, head + 0.3)
            drawing.box("Metal2", used[0], head - 0.23, used[-1] + UNIT_WIDTH, head + 0.77)
            for strap_name, column, width in straps:
                x = strap_x[(strap_name, column)]
                if strap_name == name and any(abs(x - (left + UNIT_WIDTH / 2)) < 0.01 for left in used):
                    cuts(drawing, "Via2", x - width / 2, head - 0.23, x + width / 2, head + 0.77)
                    strap_bottom[(name, column)] = head - 0.23
        first = FINGERS_X + UNIT_PITCH * min(column for column, _ in members)
        last = FINGERS_X + UNIT_PITCH * max(column for column, _ in members)
        drawing.box("Metal1", first + 0.02, y - 0.43, last + UNIT_WIDTH - 0.02, y - 0.13)
        drawing.box("Metal2", first, y - 1.1, last + UNIT_WIDTH, y - 0.1)

        # gnd stacks between units, clear of the straps
        x = first + UNIT_WIDTH + 0.44
        while x < last:
            if all(abs(x - strap_x[(n, c)]) > w / 2 + 0.7 for n, c, w in straps) and clear(x, gaps):
                climb(drawing, x - 0.4, y - 1.0, x + 0.4, y - 0.2, "Metal2", "Metal5")
                x += 2 * UNIT_PITCH
            else:
                x += UNIT_PITCH

    # source straps from the array rows down to the resistor bars
    for key, top in strap_top.items():
        width = next(w for n, c, w in straps if (n, c) == key)
        x = strap_x[key]
        drawing.box("Metal3", x - width / 2, strap_bottom[key], x + width / 2, top)

    # reference strings, ten units each in series from the bottom head of the first to the bottom head of the last
    y = STRING_Y
    for position, (name, *_rest) in enumerate(LEGS):
        source = f"{name}_refsource"
        base = FINGERS_X + UNIT_PITCH * 10 * position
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
    plate(drawing, "gnd", *outline, strip=28.0)


def serpentine(drawing, x, y, segments, length, ends, levels):
    """A long rppd as series pcell segments, both ends at the bottom, each end to its net's metal4 level."""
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
        drawing.stack(centre, level)
        drawing.link(drawing.track(net, level, centre, "Metal4"))
    return x + RAMP_PITCH * (segments - 1) + RAMP_WIDTH


def draw_ramps(drawing):
    nets = ["gnd"] + [f"{leg}_{part}" for leg, *_ in RAMPED for part in ("drive", "gate", "gensource")]
    levels = {net: RAMP_Y - 2.0 - 0.6 * index for index, net in enumerate(nets)}
    x = FINGERS_X
    for leg, *_ in RAMPED:
        # 486 um rise resistor in 12 segments, 410 um generator resistor in 10
        x = serpentine(drawing, x, RAMP_Y, 12, 40.5, [f"{leg}_drive", f"{leg}_gate"], levels) + 2.0
        x = serpentine(drawing, x, RAMP_Y, 10, 41.0, [f"{leg}_gensource", "gnd"], levels) + 2.0


def narrow_pmos(drawing, x, y, ceiling, fingers, nets, gates, strips):
    """A 0.15 um pmos with its diffusion necked under the gate. The kit's pcell leaves 0.07 um of neck
    past the gate at this width, which fails Act.c and Gat.f, so the device is drawn here with 0.23 um."""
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
    """Single devices side by side; every net keeps one track level across the band."""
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
    cursor = ARRAY_Y + ROW_PITCH * 21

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
        b, gate, tail, bias, mirror = (f"{leg}_{part}" for part in ("b", "gate", "tail", "bias", "mirror"))
        drive, gensource, park = f"{leg}_drive", f"{leg}_gensource", f"{leg}_park"
        nmos([
            (0.3, [(enable, 0.13)], [b, "gnd"]),
            (1.0, [(enable, 0.13)], [reference, drive]),
            (0.5, [(b, 0.13)], [gate, tail]),
            (1.0, [(bias, 2.0)], [tail, "gnd"]),
            (1.0, [(bias, 2.0)], [bias, "gnd"]),
            (1.15, [(reference, 0.5)], [mirror, gensource]),
            (0.5, [(reference, 0.5)], [park, "gnd"]),
            (0.5, [(park, 0.13)], [gate, "gnd"]),
        ])
        pmos([
            (0.6, [(enable, 0.13)], [b, "vin"]),
            (1.0, [(b, 0.13)], [reference, drive]),
            (0.5, [(mirror, 2.0)], [bias, "vin"]),
            (2.0, [(mirror, 2.0)], [mirror, "vin"]),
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

    # gate capacitors
    nmos([
        (17.5, [("one_gate", 17.5)], ["gnd", "gnd"]),
        (15.7, [("four_gate", 15.7)], ["gnd", "gnd"]),
        (6.0, [("fifteen_gate", 6.0)], ["gnd", "gnd"]),
    ])
    assert cursor > STRING_Y, cursor


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="build/gds/sinks.gds")
    arguments = parser.parse_args()

    drawing = Drawing("sinks", bus_x=BUS_X, bus_order=BUSES, port_y=PORT_Y)

    # risers between the logic and the array, the gnd riser nearest the array
    names = ["gnd"] + [f"{name}_{part}" for name, *_ in LEGS for part in ("refsource",)]
    names += [gate for _, _, gate, *_ in LEGS] + [reference for _, _, _, reference, *_ in LEGS]
    risers = {net: Bus(net, REF_X - 0.6 - 0.6 * index) for index, net in enumerate(names)}
    risers["gnd"].x = REF_X - 0.2
    drawing.risers += risers.values()

    draw_logic(drawing)
    strap_x, strap_top, straps = draw_array(drawing, risers)
    draw_resistors(drawing, risers, strap_x, strap_top, straps)
    draw_ramps(drawing)
    drawing.pins += PORTS
    drawing.finish()
    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    drawing.layout.write(arguments.output)


if __name__ == "__main__":
    main()
