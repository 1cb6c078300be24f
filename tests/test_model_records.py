import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import records  # noqa: E402
from records import RecordError  # noqa: E402


class Records(unittest.TestCase):
    def test_parse_reads_record_lines_only(self):
        output = "VCD info\nmargin load_a=1.0e-04 cload_f=1e-10 pm_deg=59.8 unity_hz=3.8e6\nstep edge_ns=1000 undershoot_mv=70.5 overshoot_mv=65.4\n"
        parsed = records.parse(output)
        self.assertEqual([kind for kind, _ in parsed], ["margin", "step"])
        self.assertAlmostEqual(parsed[0][1]["pm_deg"], 59.8)
        self.assertAlmostEqual(parsed[1][1]["overshoot_mv"], 65.4)

    def test_parse_rejects_garbled_values(self):
        with self.assertRaises(RecordError):
            records.parse("margin load_a=1e-4 pm_deg=nope\n")

    def test_fixed_resistor_replaces_the_whole_network(self):
        text = "    .R_C1(4.98e+04),\n    .R_Z0(8.194430e+01),\n    .N_Z(2.448470e+02),\n    .C_C(5.5e-12)\n"
        fixed = records.fixed_resistor(text, 1.72e3)
        self.assertIn(".N_Z(0.0)", fixed)
        self.assertIn(".R_Z0(1.720000e+03)", fixed)
        self.assertIn(".R_C1(1.000000e+15)", fixed)
        self.assertIn(".C_C(5.5e-12)", fixed)
        for garbled in ("    .C_C(5.5e-12)\n", text.replace("    .R_C1(4.98e+04),\n", "")):
            with self.assertRaises(RecordError):
                records.fixed_resistor(garbled, 1.72e3)


if __name__ == "__main__":
    unittest.main()
