import sys
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "extract"))

import lef  # noqa: E402


def cell(shift=(0, 0), labels=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    dx, dy = shift

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(layer, 0)).insert(db.DBox(x1 + dx, y1 + dy, x2 + dx, y2 + dy))

    # a metal2 track whose left end is the port a, topmetal1 strap b, metal1 inside
    box(10, 0, 4, 20, 4.5)
    box(10, 5, 8, 6, 9)
    box(126, 0, 0, 30, 3)
    box(8, 2, 2, 10, 10)
    for name, layer, x, y in labels or [("a", 10, 0.5, 4.25), ("b", 126, 20, 1.5)]:
        top.shapes(layout.layer(layer, 25)).insert(db.DText(name, db.DTrans(x + dx, y + dy)))
    return layout, top


def section(text, start, end):
    lines = text.splitlines()
    first = lines.index(start)
    return lines[first:lines.index(end, first) + 1]


class Macro(unittest.TestCase):
    def test_pins_sit_on_the_metal_under_their_labels(self):
        text = lef.macro(*cell(), ["a", "b"])
        pin_a = section(text, "  PIN a", "  END a")
        self.assertIn("      LAYER Metal2 ;", pin_a)
        self.assertIn("        RECT 0.000 4.000 20.000 4.500 ;", pin_a)
        self.assertIn("    DIRECTION INPUT ;", pin_a)
        pin_b = section(text, "  PIN b", "  END b")
        self.assertIn("      LAYER TopMetal1 ;", pin_b)
        self.assertIn("        RECT 0.000 0.000 30.000 3.000 ;", pin_b)
        self.assertIn("  SIZE 30.000 BY 10.000 ;", text)
        self.assertIn("  CLASS BLOCK ;", text)

    def test_other_metal_is_obstruction_and_pins_are_not(self):
        obstruction = section(lef.macro(*cell(), ["a", "b"]), "  OBS", "  END")
        self.assertEqual(obstruction, ["  OBS", "    LAYER Metal1 ;", "      RECT 2.000 2.000 10.000 10.000 ;",
                                       "    LAYER Metal2 ;", "      RECT 5.000 8.000 6.000 9.000 ;", "  END"])

    def test_origin_follows_a_shifted_cell(self):
        text = lef.macro(*cell(shift=(-3, 7)), ["a", "b"])
        self.assertIn("  ORIGIN 3.000 -7.000 ;", text)
        self.assertIn("        RECT -3.000 11.000 17.000 11.500 ;", section(text, "  PIN a", "  END a"))

    def test_missing_or_stray_labels_fail(self):
        cases = {
            "port without label": (cell(), ["a", "b", "c"]),
            "label off metal": (cell(labels=[("a", 10, 25, 25), ("b", 126, 20, 1.5)]), ["a", "b"]),
            "label that is no port": (cell(), ["a"]),
        }
        for name, (made, ports) in cases.items():
            with self.subTest(name), self.assertRaises(lef.LefError):
                lef.macro(*made, ports)


if __name__ == "__main__":
    unittest.main()
