import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import Drawing, Row, height, save, tap_band, units  # noqa: E402

PORTS = ["vin", "gnd", "vref", "uv_tap", "ov_tap", "nbias", "check", "uv", "ov"]
HALVES = ["uv", "ov"]

# quiet nets sit between the high-impedance nodes and the nets that swing
# the window draws 7 uA at most, so minimum-width metal stays far below the kit's 1 mA/um
# on Metal1 and 2 mA/um on Metal2 and Metal3
BUSES = ["vin", "uv_mirror", "uv_stage", "ov_mirror", "ov_stage", "gnd", "uv_tail", "uv_plus", "vref", "ov_minus",
         "ov_tail", "uv_tap", "ov_tap", "check", "check_b", "nbias", "uv_rail", "ov_rail", "uv_railb", "ov_railb",
         "uv", "ov"]
BUS_X = 12.0
LEFT = 13.5
TOP = 100.0

# gate nets of each comparator's pair, plus then minus
INPUTS = {"uv": ("uv_plus", "vref"), "ov": ("vref", "ov_minus")}

# buffers, check inverter and switches, as kind, width, gate and strips
THIN = [
    ("nmos", 0.3, "uv_rail", ["uv_railb", "gnd"]), ("nmos", 0.5, "uv_railb", ["uv", "gnd"]),
    ("nmos", 0.3, "ov_rail", ["ov_railb", "gnd"]), ("nmos", 0.5, "ov_railb", ["ov", "gnd"]),
    ("nmos", 0.3, "check", ["check_b", "gnd"]),
    ("nmos", 0.5, "check_b", ["uv_tap", "uv_plus"]), ("nmos", 0.5, "check", ["ov_tap", "uv_plus"]),
    ("nmos", 0.5, "check_b", ["ov_tap", "ov_minus"]), ("nmos", 0.5, "check", ["uv_tap", "ov_minus"]),
    ("pmos", 0.6, "uv_rail", ["uv_railb", "vin"]), ("pmos", 1.0, "uv_railb", ["uv", "vin"]),
    ("pmos", 0.6, "ov_rail", ["ov_railb", "vin"]), ("pmos", 1.0, "ov_railb", ["ov", "vin"]),
    ("pmos", 0.6, "check", ["check_b", "vin"]),
    ("pmos", 2.0, "check", ["uv_tap", "uv_plus"]), ("pmos", 2.0, "check_b", ["ov_tap", "uv_plus"]),
    ("pmos", 2.0, "check", ["ov_tap", "ov_minus"]), ("pmos", 2.0, "check_b", ["uv_tap", "ov_minus"]),
]


def levels(nets, order):
    # a net keeps one track height across a band, since every track runs left to its bus
    last = max(order.index(net) for net in nets)
    return [net if net in nets else None for net in order[:last + 1]]


def thin_devices(kind):
    return [(width, gate, strips) for other, width, gate, strips in THIN if other == kind]


def draw_singles(drawing, kind, x, y, ceiling, devices, above_order, below_order):
    rows = []
    for width, gate, strips in devices:
        above = levels({gate}, above_order)
        below = levels(set(strips), below_order)
        row = Row(drawing, kind, width, x, y, [(gate, 0.13)], strips, above=above, below=below, ceiling=ceiling)
        rows.append(row)
        x = row.right + 1.2
    return rows


def draw_pair(drawing, half, cursor):
    plus, minus = INPUTS[half]
    tail, mirror, stage = f"{half}_tail", f"{half}_mirror", f"{half}_stage"
    pair = {
        "A": ([(plus, 4), (plus, 4)], [tail, mirror, tail]),
        "B": ([(minus, 4), (minus, 4)], [tail, stage, tail]),
        "dummy": ([(tail, 4)], [tail, tail]),
    }
    fingers, strips = units(["dummy", *"ABBAABBA", "dummy"], pair)
    return Row(drawing, "nmos", 4, LEFT, cursor - height(4, 2), fingers, strips,
               above=[plus, minus], below=[mirror, tail, stage])


def draw_load(drawing, half, cursor):
    # the gain device next to the buses keeps stage and rail short, and their tracks apart
    mirror, stage, rail = f"{half}_mirror", f"{half}_stage", f"{half}_rail"
    y = cursor - height(2, 2)
    gain = Row(drawing, "pmos", 2, LEFT, y, [(stage, 2)], [rail, "vin"],
               above=[stage], below=[None, "vin", None, rail])
    fingers = [(mirror, 4)] * 6
    strips = [mirror, mirror, "vin", stage, "vin", mirror, mirror]
    load = Row(drawing, "pmos", 2, gain.right + 2.0, y, fingers, strips,
               above=[None, mirror], below=[stage, "vin", mirror])
    return gain, load


def draw_window(drawing):
    rows = {}
    right = LEFT + 0.3 + 18 * (4 + 0.38)
    cursor = TOP

    # each pair next to its own load: uv pair, the pmos well, ov pair
    tap_band(drawing, "ptap1", "gnd", LEFT, right, cursor - 0.4)
    cursor -= 1.6
    rows["uv_pair"] = draw_pair(drawing, "uv", cursor)
    cursor = rows["uv_pair"].bottom_edge - 0.4
    tap_band(drawing, "ptap1", "gnd", LEFT, right, cursor - 0.4)
    cursor -= 1.6 + 1.5

    # mirror loads abba with shorted dummies, one well for both comparators
    well_top = cursor
    rows["uv_gain"], rows["uv_load"] = draw_load(drawing, "uv", cursor - 0.6)
    cursor = min(rows["uv_gain"].bottom_edge, rows["uv_load"].bottom_edge) - 0.4
    well_right = rows["uv_load"].right + 1.0
    tap_band(drawing, "ntap1", "vin", LEFT, well_right, cursor - 1.0)
    cursor -= 2.4
    rows["ov_gain"], rows["ov_load"] = draw_load(drawing, "ov", cursor)
    cursor = min(rows["ov_gain"].bottom_edge, rows["ov_load"].bottom_edge) - 0.6
    drawing.box("NWell", LEFT - 0.6, cursor, well_right + 0.6, well_top)
    cursor -= 1.5

    tap_band(drawing, "ptap1", "gnd", LEFT, right, cursor - 0.4)
    cursor -= 1.6
    rows["ov_pair"] = draw_pair(drawing, "ov", cursor)
    cursor = rows["ov_pair"].bottom_edge - 0.4
    tap_band(drawing, "ptap1", "gnd", LEFT, right, cursor - 0.4)
    cursor -= 1.6

    # bias units: two for each tail, one for each sink
    # the sinks end the diffusion, since a dummy there could only sit on a sink drain
    mirrors = {
        "U": ([("nbias", 2)], ["uv_rail", "gnd"]),
        "V": ([("nbias", 2)], ["gnd", "ov_rail"]),
        "T": ([("nbias", 2), ("nbias", 2)], ["gnd", "uv_tail", "gnd"]),
        "W": ([("nbias", 2), ("nbias", 2)], ["gnd", "ov_tail", "gnd"]),
    }
    fingers, strips = units("UTWV", mirrors)
    nmos, pmos = thin_devices("nmos"), thin_devices("pmos")
    above_order = ["nbias", "check", "uv_rail", "uv_railb", "check_b", "ov_rail", "ov_railb"]
    below_order = ["uv_rail", "gnd", "uv_tail", "ov_tail", "ov_rail", "uv_railb", "uv", "check_b", "ov_railb", "ov",
                   "vin", "uv_tap", "uv_plus", "ov_tap", "ov_minus"]
    y = cursor - height(2, len(above_order))
    rows["units"] = Row(drawing, "nmos", 2, LEFT, y, fingers, strips, above=["nbias"],
                        below=levels(set(strips), below_order))

    # buffers, check inverter and switches beside them, the pmos in a small well of their own
    thin = draw_singles(drawing, "nmos", rows["units"].right + 2.0, y, 2, nmos, above_order, below_order)
    left = thin[-1].right + 2.5
    thin += draw_singles(drawing, "pmos", left + 1.8, y, 2, pmos, above_order, below_order)
    rows.update({f"thin_{index}": row for index, row in enumerate(thin)})
    vin = next(row.below["vin"] for row in thin if "vin" in row.below)
    for tap in (left + 0.3, thin[-1].right + 0.8):
        drawing.device("ntap1", tap, y, w="1u", l="1u")
        drawing.box("Metal1", tap + 0.36, vin.y - 0.15, tap + 0.64, y + 0.5)
        drawing.via("Via1", tap + 0.5, vin.y)
        vin.reach(tap + 0.5)

    # under 3 um tall, so the deck generates no buried layer that would notch the taps' own
    drawing.box("NWell", left - 0.3, y - 0.45, thin[-1].right + 2.1, y + 2.45)

    cursor = min(row.bottom_edge for row in rows.values()) - 0.4
    tap_band(drawing, "ptap1", "gnd", LEFT, right, cursor - 0.4)
    drawing.port_y = cursor - 1.5

    assert max(row.right for row in rows.values()) <= right
    drawing.pins += PORTS


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default="build/gds/window.gds")
    arguments = parser.parse_args()

    drawing = Drawing("window", bus_x=BUS_X, bus_order=BUSES)
    draw_window(drawing)
    drawing.finish()
    save(drawing, arguments.output)


if __name__ == "__main__":
    main()
