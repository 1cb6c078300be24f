import argparse
import sys

import klayout.db as db

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
LABEL = 25
POWER = {"vin": "POWER", "vout": "POWER", "gnd": "GROUND"}
OUTPUTS = {"uv", "ov"}


class LefError(Exception):
    pass


def rectangles(region):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                raise LefError(f"non-manhattan metal near {piece.bbox()}")
            boxes.append(piece.bbox())
    return boxes


def macro(layout, top, ports):
    """The LEF text of top: each port's pin on the metal under its label, every other metal under OBS."""
    if top.bbox().empty():
        raise LefError(f"{top.name} is empty")
    metal, labels = {}, {}
    for name, layer in METALS.items():
        index = layout.find_layer(layer, 0)
        metal[name] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        index = layout.find_layer(layer, LABEL)
        if index is not None:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    labels.setdefault(shape.text_string, []).append((name, shape.text.x, shape.text.y))

    # each pin is the largest rectangle of its metal under the label
    pins, pieces = {}, {}
    for port in ports:
        if port not in labels:
            raise LefError(f"port {port} has no label on metal in {top.name}")
        for name, x, y in labels[port]:
            if name not in pieces:
                pieces[name] = rectangles(metal[name])
            under = [box for box in pieces[name] if box.contains(db.Point(x, y))]
            if not under:
                raise LefError(f"label {port} at ({x * layout.dbu:g}, {y * layout.dbu:g}) is on no {name}")
            pins.setdefault(port, []).append((name, max(under, key=lambda box: box.area())))
    unknown = set(labels) - set(ports)
    if unknown:
        raise LefError(f"labels that are no port: {', '.join(sorted(unknown))}")

    box = top.bbox()
    dbu = layout.dbu
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {top.name}", "  CLASS BLOCK ;",
             f"  ORIGIN {-box.left * dbu:.3f} {-box.bottom * dbu:.3f} ;", f"  FOREIGN {top.name} 0 0 ;",
             f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;"]

    def rect(shape):
        return f"RECT {shape.left * dbu:.3f} {shape.bottom * dbu:.3f} {shape.right * dbu:.3f} {shape.top * dbu:.3f} ;"

    for port in ports:
        direction = "OUTPUT" if port in OUTPUTS else "INOUT" if port in POWER else "INPUT"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {POWER.get(port, 'SIGNAL')} ;", "    PORT"]
        for name, shape in pins[port]:
            lines += [f"      LAYER {name} ;", f"        {rect(shape)}"]
        lines += ["    END", f"  END {port}"]

    # a layer without pins is blocked whole; on a pin layer every other piece of metal is listed
    lines.append("  OBS")
    for name in METALS:
        if metal[name].is_empty():
            continue
        taken = [shape for layer, shape in sum(pins.values(), []) if layer == name]
        rest = [metal[name].bbox()] if not taken else rectangles(metal[name] - db.Region(taken))
        if rest:
            lines.append(f"    LAYER {name} ;")
            lines += [f"      {rect(shape)}" for shape in rest]
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--ports", required=True, help="port names in order, space separated")
    arguments = parser.parse_args()
    layout = db.Layout()
    try:
        layout.read(arguments.gds)
        text = macro(layout, layout.top_cell(), arguments.ports.split())
    except (RuntimeError, LefError) as error:
        sys.exit(f"lef: {error}")
    with open(arguments.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
