import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import Bus, Drawing, Row, TRACK, depth, height, save, tap_band, um, units  # noqa: E402

# floorplan
BUS_X = 12.0
STACK_X = 13.0
STACK_TOP = 91.0
SOFT_START_X = 14.0
SOFT_START_RESISTOR = 32.0
PORT_Y = 0.3
PORTS = ["vin", "gnd", "vref", "iref", "nbias", "fb", "gate", "rep", "test", "refb", "ref1", "ref4", "ref15"]

# buses from the stack outwards; gnd keeps fb away from gate
BUSES = ["mirror", "vin", "d1", "gate", "gnd", "fb", "vss", "vref", "reset", "tail", "vcas", "rep", "rzg", "pbias",
         "nbias", "iref", "tn", "tc", "ptest", "test", "refb", "ref1", "ref4", "ref15"]

# the miller block's region, and where its nets enter it on Metal4; gnd runs between gate and rzg
MILLER = (80.0, 0.0, 201.0, 91.0)
MILLER_ENTRIES = {"gate": 1.8, "gnd": 1.2, "rzg": 0.6}

# the lower edge of cc's mim cells; the kit's cmim draws its metal5 plate this far past the mim
CC_Y = MILLER[1] + 26.5
MIM_PLATE = 0.6

# the limiter's corner under cc, right of the soft-start resistor, and its entries on metal2 below
# the stack; gnd and vin keep pbias off mirror, which swings with the load. Its top is 0.6 um below
# cc's bottom plate, the kit's least space beside metal5 wider than 10 um, as its plates are
LIMITER = (121.5, 0.0, 200.2, CC_Y - MIM_PLATE - 0.6)
LIMITER_ENTRIES = {"mirror": 0.6, "gnd": 1.2, "vin": 1.8, "pbias": 2.4}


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
    fingers = [("mirror", 1)] * 7 + [("rzg", 1)]
    strips = ["mirror", "mirror", "gnd", "tail", "gnd", "tail", "gnd", "rzg", "rzg"]
    rows["replica"] = Row(drawing, "nmos", 4, STACK_X, cursor - height(4, 1), fingers, strips, above=["mirror"])
    cursor = rows["replica"].bottom_edge - 0.4

    # replica bound turned to lie along the row, mirror at its left end and rep on metal4 from its right end
    bound_length = 15.0
    mirror = rows["replica"].above["mirror"]
    x = rows["replica"].right + 3.0
    y = mirror.y - 2.5
    drawing.device("rppd", x, y + 0.5, turn=3, w="1u", l=um(bound_length), b="0")
    drawing.box("Metal1", x - 0.42, y, x - 0.14, mirror.y + 0.15)
    drawing.via("Via1", x - 0.28, mirror.y)
    mirror.reach(x - 0.28)
    drawing.stack(x + bound_length + 0.28, y)
    drawing.link(drawing.track("rep", y, x + bound_length + 0.28, "Metal4"))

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
    plate_y = CC_Y
    for index in range(2):
        drawing.device("cmim", plate_x + index * (plate + 1.2), plate_y, w=um(plate), l=um(plate))
    middle = plate_x + plate
    drawing.box("Metal5", middle, plate_y - MIM_PLATE, middle + 1.2, plate_y + plate + MIM_PLATE)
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
    drawing.entries["vout"] = vout
    head = foot + resistor_length + 0.28
    drawing.box("Metal1", resistor_x + 0.11, head - 0.13, resistor_x + 0.39, head + 1.2)
    drawing.device("via_stack", resistor_x + 0.25, head + 1.0, b_layer="Metal1", t_layer="Metal5")
    drawing.box("Metal5", resistor_x - 0.1, head + 0.7, resistor_x + 0.6, plate_y + 1.0)

    tap_band(drawing, "ptap1", "gnd", x, resistor_x + 1.5, tap_y, bus=risers["gnd"])
    assert head + 2.0 < plate_y and plate_x + 2 * plate + 1.8 < right


def draw_limiter(drawing):
    left, bottom, right, top = LIMITER
    segment_length, segment_pitch = 20.0, 2.0
    resistor_bottom = bottom + 4.0

    # resistor in fifteen series segments, vb at the first foot and kick at the last head
    segments = [left + segment_pitch * index for index in range(15)]
    resistor_top = resistor_bottom + segment_length
    for x in segments:
        drawing.device("rhigh", x, resistor_bottom, w="0.5u", l=um(segment_length), b="0")
    for index, (first, second) in enumerate(zip(segments, segments[1:])):
        pad = resistor_top + 0.28 if index % 2 == 0 else resistor_bottom - 0.28
        drawing.box("Metal1", first + 0.02, pad - 0.13, second + 0.48, pad + 0.13)
    ends = {"vb": (segments[0] + 0.25, resistor_bottom - 1.0), "kick": (segments[-1] + 0.25, resistor_top + 1.0)}
    for net, (x, y) in ends.items():
        edge = resistor_bottom - 0.15 if y < resistor_bottom else resistor_top + 0.15
        drawing.box("Metal1", x - 0.14, y, x + 0.14, edge)
        drawing.stack(x, y)

    # risers on metal3 right of the resistor; vout comes first, since its track arrives from the miller
    riser_x = segments[-1] + 1.5
    nets = ["vout", "vin", "gnd", "pbias", "mirror", "vb", "kick", "fire", "armed", "vb2"]
    risers = {net: Bus(net, riser_x + TRACK * index) for index, net in enumerate(nets)}
    drawing.risers += risers.values()
    for net, y in LIMITER_ENTRIES.items():
        entry = drawing.track(net, y, riser_x)
        drawing.link(entry)
        drawing.link(entry, risers[net])
    drawing.link(drawing.entries["vout"], risers["vout"])
    for net, (x, y) in ends.items():
        drawing.link(drawing.track(net, y, x, "Metal4"), risers[net])

    # each band gives every net one track height; the lower band is placed so that its vout
    # track continues the miller's
    band_x = riser_x + TRACK * len(nets) + 0.5
    lower = ["gnd", "vout", "armed", "fire", "vb", "vb2"]
    upper = ["vin", "fire", "vb2", "armed"]
    rows = {}

    def place(name, kind, width, x, y, fingers, strips, band, above, ceiling):
        below = [net if net in strips else None for net in band]
        rows[name] = Row(drawing, kind, width, x, y, fingers, strips, above=above, below=below, ceiling=ceiling,
                         local=nets, unrouted=("sense", "mid"))
        return rows[name].right

    # lower band: arm, bias diode with the hold's decay copy, the stacked diode, dump
    y = drawing.entries["vout"].y + 0.7 + TRACK * lower.index("vout")
    x = place("arm", "nmos", 6, band_x, y, [("mirror", 0.5)], ["armed", "gnd"], lower, [None, "mirror"], 6) + 2.0
    x = place("diode_decay", "nmos", 2, x, y, [("vb", 4), ("vb", 4)], ["vb", "gnd", "fire"], lower, ["vb"], 6) + 2.0
    x = place("stack", "nmos", 2, x, y, [("vb2", 4)], ["vb2", "vb"], lower, [None, None, None, "vb2"], 6) + 2.0
    x = place("dump", "nmos", 3, x, y, [("fire", 0.13)], ["vout", "gnd"], lower, [None, None, "fire"], 6)
    tap_band(drawing, "ptap1", "gnd", band_x, x, min(row.bottom_edge for row in rows.values()) - 0.8,
             bus=risers["gnd"])

    # upper band: the gain device and its cascode, then attack, load and source in one well
    y = max(row.top_edge for row in rows.values()) + 0.4 + depth(len(upper))
    x = place("gain", "nmos", 2, band_x, y, [("kick", 4), ("vb2", 4)], ["armed", "mid", "sense"], upper, ["kick", "vb2"], 2) + 2.0
    well_left = x - 0.6
    x = place("attack", "pmos", 1, x, y, [("sense", 0.13)], ["fire", "vin"], upper, None, 1) + 1.0
    x = place("load", "pmos", 0.7, x, y, [("pbias", 8)], ["sense", "vin"], upper, ["pbias"], 1) + 1.2
    drawing.device("ntap1", x, y, w="1u", l="1u")
    vin = rows["load"].below["vin"]
    drawing.box("Metal1", x + 0.36, vin.y - 0.15, x + 0.64, y + 0.5)
    drawing.via("Via1", x + 0.5, vin.y)
    vin.reach(x + 0.5)
    x = place("source", "pmos", 0.5, x + 2.2, y, [("pbias", 8)], ["vb2", "vin"], upper, ["pbias"], 1)
    drawing.box("NWell", well_left, y - 0.6, x + 0.6, y + 1.6)

    # sense is the gain stage's high-impedance node, and a few femtofarads of wiring on it fire
    # the dump after the spike instead of before it, so it is one metal1 strap just above the
    # diffusion, from the gain device's drain over the attack device's gate to the load's drain
    strap = y + 1.0 + 0.19
    load_drain = rows["load"].strip_x[0]
    drawing.box("Metal1", rows["gain"].strip_x[-1] - 0.13, strap, load_drain + 0.08, strap + 0.3)
    drawing.box("Metal1", load_drain - 0.08, y + 0.6, load_drain + 0.08, strap + 0.3)

    for row in rows.values():
        for track in [*row.above.values(), *row.below.values()]:
            if track.net in risers:
                drawing.link(track, risers[track.net])

    # coupling and hold capacitors over the bands, top aligned with their metal5 plates at the
    # region's top; each plate reaches its riser on
    # metal4 from a stack on the side that faces the risers
    cap_top = top - MIM_PLATE
    coupling_x = band_x + 2.1
    hold_x = coupling_x + 24.0
    drawing.device("cmim", coupling_x, cap_top - 20.0, w="20u", l="20u")
    drawing.device("cmim", hold_x, cap_top - 13.0, w="13u", l="13u")
    plates = [("kick", "Metal5", coupling_x, bottom + 8.0), ("vout", "TopMetal1", coupling_x, bottom + 20.0),
              ("gnd", "Metal5", hold_x, bottom + 14.0), ("fire", "TopMetal1", hold_x, bottom + 23.5)]
    for net, layer, plate_x, y in plates:
        x = plate_x - 1.6
        if layer == "Metal5":
            drawing.device("via_stack", x, y, b_layer="Metal4", t_layer="Metal5", vn_columns=2, vn_rows=2)
            drawing.box("Metal5", x - 0.35, y - 0.6, plate_x, y + 0.6)
        else:
            drawing.device("via_stack", x, y, b_layer="Metal4", t_layer="TopMetal1",
                           vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2)
            drawing.box("TopMetal1", x - 1.05, y - 1.05, plate_x + 1.5, y + 1.05)
        drawing.link(drawing.track(net, y, x, "Metal4"), risers[net])
    assert hold_x + 13.6 < right and max(row.top_edge for row in rows.values()) < top


BLOCKS = {"ea_bias": draw_ea_and_bias, "miller": draw_miller, "limiter": draw_limiter}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", default=",".join(BLOCKS))
    parser.add_argument("--top", default="core")
    parser.add_argument("--output", default="build/gds/core.gds")
    arguments = parser.parse_args()

    drawing = Drawing(arguments.top, bus_x=BUS_X, bus_order=BUSES, port_y=PORT_Y)
    for block in arguments.blocks.split(","):
        BLOCKS[block](drawing)
    drawing.finish()
    save(drawing, arguments.output)


if __name__ == "__main__":
    main()
