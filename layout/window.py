import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import Drawing, Row, height, tap_band, units  # noqa: E402

PORTS = ["vin", "gnd", "vref", "uv_tap", "ov_tap", "nbias", "check", "uv", "ov"]
HALVES = ["uv", "ov"]
LOCAL = ["tail", "mirror", "stage", "rail", "railb"]

# the whole window draws about 7 uA, so minimum-width metal stays far below the kit's
# 1 mA/um on Metal1 and 2 mA/um on Metal3
BUSES = ["vin", "gnd", "nbias", "vref", "uv_tap", "ov_tap", "check", "check_b", "uv_plus", "ov_minus", "uv", "ov",
         *[f"{half}_{net}" for half in HALVES for net in LOCAL]]
BUS_X = 12.0
LEFT = 13.5
TOP = 100.0

# gate nets of each comparator's pair, plus then minus
INPUTS = {"uv": ("uv_plus", "vref"), "ov": ("vref", "ov_minus")}

# thin devices: name, kind, width, gate, strips
BUFFERS = [
    (half, kind, width, gate, [drain, source])
    for half in HALVES
    for kind, source in (("nmos", "gnd"), ("pmos", "vin"))
    for width, gate, drain in (
        ({"nmos": 0.3, "pmos": 0.6}[kind], f"{half}_rail", f"{half}_railb"),
        ({"nmos": 0.5, "pmos": 1.0}[kind], f"{half}_railb", half),
    )
]
CHECK = [("nmos", 0.3, "check", ["check_b", "gnd"]), ("pmos", 0.6, "check", ["check_b", "vin"])]
SWITCHES = [
    ("uv_tap", "uv_plus", "check_b", "check"),
    ("ov_tap", "uv_plus", "check", "check_b"),
    ("ov_tap", "ov_minus", "check_b", "check"),
    ("uv_tap", "ov_minus", "check", "check_b"),
]


def levels(nets, order):
    # a net keeps one track height across a band, since every track runs left to its bus
    last = max(order.index(net) for net in nets)
    return [net if net in nets else None for net in order[:last + 1]]


def thin_devices(kind):
    devices = [(width, gate, strips) for _, k, width, gate, strips in BUFFERS if k == kind]
    devices += [(width, gate, strips) for k, width, gate, strips in CHECK if k == kind]
    for source, drain, ngate, pgate in SWITCHES:
        width = 0.5 if kind == "nmos" else 2.0
        devices.append((width, ngate if kind == "nmos" else pgate, [source, drain]))
    return devices


def draw_singles(drawing, kind, x, y, ceiling, devices, above_order, below_order):
    rows = []
    for width, gate, strips in devices:
        above = levels({gate}, above_order)
        below = levels(set(strips), below_order)
        row = Row(drawing, kind, width, x, y, [(gate, 0.13)], strips, above=above, below=below, ceiling=ceiling)
        rows.append(row)
        x = row.right + 1.2
    return rows


def draw_window(drawing):
    rows = {}
    cursor = TOP
    right = LEFT + 0.3 + 18 * (4 + 0.38)

    # pmos mirror loads, abba with shorted dummies, then the gain devices
    above_order = ["uv_mirror", "ov_mirror", "uv_stage", "ov_stage"]
    below_order = ["uv_mirror", "vin", "uv_stage", "ov_mirror", "ov_stage", "uv_rail", "ov_rail"]
    y = cursor - height(2, len(above_order))
    x = LEFT
    for half in HALVES:
        mirror, stage = f"{half}_mirror", f"{half}_stage"
        fingers = [(mirror, 4)] * 6
        strips = [mirror, mirror, "vin", stage, "vin", mirror, mirror]
        rows[f"{half}_load"] = Row(drawing, "pmos", 2, x, y, fingers, strips, above=levels({mirror}, above_order),
                                   below=levels({mirror, stage, "vin"}, below_order))
        x = rows[f"{half}_load"].right + 3.0
    for half in HALVES:
        stage, rail = f"{half}_stage", f"{half}_rail"
        rows[f"{half}_gain"] = Row(drawing, "pmos", 2, x, y, [(stage, 2)], [rail, "vin"],
                                   above=levels({stage}, above_order), below=levels({rail, "vin"}, below_order))
        x = rows[f"{half}_gain"].right + 3.0
    well_top = max(row.top_edge for row in rows.values()) + 0.5
    cursor = min(row.bottom_edge for row in rows.values()) - 0.4
    tap_band(drawing, "ntap1", "vin", LEFT, right, cursor - 1.0)
    cursor -= 2.0
    drawing.box("NWell", LEFT - 0.6, cursor, right + 0.6, well_top)
    cursor -= 1.5

    # input pairs, abbaabba with dummies on the tail
    for half in HALVES:
        plus, minus = INPUTS[half]
        tail, mirror, stage = f"{half}_tail", f"{half}_mirror", f"{half}_stage"
        pair = {
            "A": ([(plus, 4), (plus, 4)], [tail, mirror, tail]),
            "B": ([(minus, 4), (minus, 4)], [tail, stage, tail]),
            "dummy": ([(tail, 4)], [tail, tail]),
        }
        tap_band(drawing, "ptap1", "gnd", LEFT, right, cursor - 0.4)
        cursor -= 1.6
        fingers, strips = units(["dummy", *"ABBAABBA", "dummy"], pair)
        rows[f"{half}_pair"] = Row(drawing, "nmos", 4, LEFT, cursor - height(4, 2), fingers, strips,
                                   above=[plus, minus], below=[tail, mirror, stage])
        cursor = rows[f"{half}_pair"].bottom_edge - 0.4
    tap_band(drawing, "ptap1", "gnd", LEFT, right, cursor - 0.4)
    cursor -= 1.6

    # bias units: two for each tail, one for each sink, sinks at the ends
    # the end dummies sit on the sink drains, the only nets that can end the diffusion
    mirrors = {
        "U": ([("nbias", 2)], ["uv_rail", "gnd"]),
        "V": ([("nbias", 2)], ["gnd", "ov_rail"]),
        "T": ([("nbias", 2), ("nbias", 2)], ["gnd", "uv_tail", "gnd"]),
        "W": ([("nbias", 2), ("nbias", 2)], ["gnd", "ov_tail", "gnd"]),
        "uv_dummy": ([("uv_rail", 2)], ["uv_rail", "uv_rail"]),
        "ov_dummy": ([("ov_rail", 2)], ["ov_rail", "ov_rail"]),
    }
    fingers, strips = units(["uv_dummy", *"UTWV", "ov_dummy"], mirrors)
    nmos, pmos = thin_devices("nmos"), thin_devices("pmos")
    above_order = ["nbias", *dict.fromkeys(gate for _, gate, _ in nmos + pmos)]
    below_order = ["uv_rail", "gnd", "uv_tail", "ov_tail", "ov_rail"]
    below_order += [net for net in dict.fromkeys(net for _, _, strips in nmos + pmos for net in strips)
                    if net not in below_order]
    y = cursor - height(2, len(above_order))
    rows["units"] = Row(drawing, "nmos", 2, LEFT, y, fingers, strips, above=["nbias"],
                        below=levels(set(strips), below_order))

    # buffers, check inverter and switches beside them, the pmos in a well of their own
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
    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    drawing.layout.write(arguments.output)


if __name__ == "__main__":
    main()
