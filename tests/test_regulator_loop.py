import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import regulator_loop  # noqa: E402
from measure import MeasureError  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "regulator_split.spice").read_text()


def lines_of(text, cell):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {cell} "))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start:end + 1]


class SplitFeedback(unittest.TestCase):
    def test_gates_on_fb_move_and_the_rest_stays(self):
        text, moved = regulator_loop.split_feedback(CASE)
        self.assertEqual(moved, 2)
        body = lines_of(text, "ldo_split")
        self.assertEqual(body[0], ".subckt ldo_split vin gnd vout fb fb_ea")
        self.assertEqual(body[-1], ".ends ldo_split")
        devices = {line.split()[0]: line.split() for line in body[1:-1]}
        self.assertEqual(devices["X0"][1:5], ["xcore_c1", "fb_ea", "xcore_tail", "gnd"])
        self.assertEqual(devices["X3"][1:5], ["xcore_tail", "fb_ea", "xcore_c1", "gnd"])
        self.assertEqual(devices["X1"][1:5], ["xcore_c2", "vref", "xcore_tail", "gnd"])
        self.assertEqual(devices["X2"][1:3], ["fb", "nbias"])
        self.assertEqual(devices["X4"][1:3], ["vout", "fb"])
        self.assertEqual(devices["C0"][1:3], ["fb", "gnd"])

    def test_other_cells_pass_through(self):
        text, _ = regulator_loop.split_feedback(CASE)
        self.assertEqual(lines_of(text, "other"), [".subckt other a b", "R0 a b 1k", ".ends other"])
        self.assertNotIn(".subckt ldo ", text)

    def test_unusable_netlists_fail(self):
        broken = {
            "no cell": CASE.replace(".subckt ldo", ".subckt regulator"),
            "twice": CASE + CASE[CASE.index(".subckt ldo"):],
            "no end": CASE.replace(".ends ldo", ""),
            "fb a port": CASE.replace(".subckt ldo vin gnd vout", ".subckt ldo vin gnd vout fb"),
            "no gate": CASE.replace("xcore_c1 fb xcore_tail", "xcore_c1 vref xcore_tail").replace(
                "xcore_tail fb xcore_c1", "xcore_tail vref xcore_c1"),
        }
        for name, text in broken.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                regulator_loop.split_feedback(text)


if __name__ == "__main__":
    unittest.main()
