import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "extract"))

import merge_fingers  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "merge_fingers.spice").read_text()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XC"}


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


class MergeFingers(unittest.TestCase):
    def setUp(self):
        self.text, self.fingers, self.count = merge_fingers.merge(CASE)
        self.devices = devices(self.text)

    def test_parallel_fingers_become_one_multiplied_finger(self):
        self.assertEqual((self.fingers, self.count), (7, 4))
        merged = self.devices["X0"]
        self.assertEqual(merged[1:6], ["a", "b", "c", "vdd", "sg13_lv_pmos"])
        values = params(merged)
        self.assertEqual((values["w"], values["l"], values["m"]), ("5u", "0.15u", "3"))
        self.assertNotIn("X1", self.devices)
        self.assertNotIn("X2", self.devices)

    def test_flipped_finger_gives_its_areas_to_the_right_side(self):
        values = params(self.devices["X0"])
        # drain side a: 1 + 4 (flipped, its source is a) + 5 over three fingers
        self.assertAlmostEqual(merge_fingers.value(values["ad"]), 10e-12 / 3, delta=1e-16)
        self.assertAlmostEqual(merge_fingers.value(values["as"]), 11e-12 / 3, delta=1e-16)
        self.assertAlmostEqual(merge_fingers.value(values["pd"]), 26e-6 / 3, delta=1e-10)
        self.assertAlmostEqual(merge_fingers.value(values["ps"]), 28e-6 / 3, delta=1e-10)

    def test_other_length_stays_apart(self):
        self.assertEqual(params(self.devices["X3"])["l"], "0.3u")
        self.assertEqual(params(self.devices["X3"])["m"], "1")

    def test_capacitors_on_one_pair_add_in_either_order(self):
        caps = {tuple(sorted(words[1:3])): float(words[3]) for words in self.devices.values() if words[0][0] == "C"}
        self.assertAlmostEqual(caps[("a", "c")], 3e-15, delta=1e-20)

        # 1 fF and 3 fF through the island add 0.75 fF in series to the 3.5 fF of a to b
        self.assertAlmostEqual(caps[("a", "b")], 4.25e-15, delta=1e-20)
        self.assertEqual(len(caps), 2)

    def test_island_goes_and_a_wired_float_stays(self):
        self.assertEqual([line for line in self.text.splitlines() if "island" in line and line[0] != "*"], [])
        self.assertIn("Rfloat1 c 0 1e15", self.text)

    def test_parallel_resistor_units_fold(self):
        units = [words for words in self.devices.values() if "rppd" in words]
        self.assertEqual(sorted(params(words)["l"] + " " + params(words)["m"] for words in units),
                         ["10u 1", "5.5u 2"])

    def test_other_devices_pass_through(self):
        self.assertEqual(self.devices["X4"], ["X4", "a", "c", "cap_cmim", "l=10u", "w=10u"])
        self.assertNotIn("X6", self.devices)
        self.assertIn(".subckt cell a b c vdd", self.text)

    def test_garbled_input_fails(self):
        for broken in (CASE.replace("pre_layout=0\nX3", "pre_layout\nX3"),
                       CASE.replace(".ends cell", ""),
                       CASE.replace("Cw2 a c 3e-15", "Cw2 a c"),
                       CASE.replace("w=5u l=0.3u", "w=5u l=0.3u m=2"),
                       CASE.replace("ad=1p pd=4u", "ad=1q pd=4u"),
                       CASE.replace("l=10u w=0.97u b=0", "l=10u w=0.97u b=0 m=3"),
                       CASE.replace("l=10u w=0.97u b=0", "l=10u w=0.97u 0"),
                       "+ w=1u\n" + CASE):
            with self.assertRaises(merge_fingers.NetlistError):
                merge_fingers.merge(broken)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "extract" / "merge_fingers.py"),
                                     str(Path(folder) / "none.spice"), str(Path(folder) / "out.spice")],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse((Path(folder) / "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
