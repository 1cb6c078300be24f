import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

import fixed_rz  # noqa: E402

CORNERS = ("typ", "slow", "fast")
LOADS = (0.0, 1e-4, 1e-3, 2e-2)
CLOADS = (0.0, 1e-10)

MILLER = """* miller network
.subckt miller vout gate rep gnd nbias cx
xcc1 gate cx cap_cmim w=42.8u l=42.8u
xmz cx rzg vout vout sg13_lv_pmos w=15u l=0.15u ng=3
xmd rzg rzg vout vout sg13_lv_pmos w=10u l=0.15u ng=2
.ends miller
"""


class Sweep(unittest.TestCase):
    def test_nine_values_log_spaced_from_half_to_seventy_kilohm(self):
        values = fixed_rz.values()
        self.assertEqual(len(values), 9)
        self.assertEqual(values[0], 500)
        self.assertEqual(values[-1], 70000)
        ratios = [later / earlier for earlier, later in zip(values, values[1:])]
        for ratio in ratios:
            self.assertAlmostEqual(ratio, 140 ** (1 / 8), delta=0.01)


class Variant(unittest.TestCase):
    def test_mz_becomes_one_resistor(self):
        text = fixed_rz.with_fixed_resistor(MILLER, 5920)
        lines = text.splitlines()
        self.assertIn("rfixed cx vout 5920", lines)
        self.assertFalse(any(line.startswith("xmz") for line in lines))
        self.assertEqual(len(lines), len(MILLER.splitlines()))
        self.assertIn("xmd rzg rzg vout vout sg13_lv_pmos w=10u l=0.15u ng=2", lines)

    def test_every_nulling_instance_and_its_continuation_goes(self):
        text = MILLER.replace("xmz cx rzg vout vout sg13_lv_pmos w=15u l=0.15u ng=3",
                              "XMZ1 cx rzg mid vout sg13_lv_pmos w=15u\n+ l=0.15u ng=3\nxrz1 mid vout rppd w=1u l=10u\nxrz2 mid vout rppd w=1u l=10u")
        lines = fixed_rz.with_fixed_resistor(text, 927).splitlines()
        self.assertEqual([line for line in lines if line.startswith(("rfixed", "+", "x", "X"))],
                         ["xcc1 gate cx cap_cmim w=42.8u l=42.8u", "rfixed cx vout 927",
                          "xmd rzg rzg vout vout sg13_lv_pmos w=10u l=0.15u ng=2"])

    def test_no_nulling_network_fails(self):
        with self.assertRaises(fixed_rz.SweepError):
            fixed_rz.with_fixed_resistor(MILLER.replace("xmz", "xmq"), 927)

    def test_nulling_outside_cx_and_vout_fails(self):
        with self.assertRaises(fixed_rz.SweepError):
            fixed_rz.with_fixed_resistor(MILLER.replace("nbias cx", "nbias cz"), 927)

    def test_command_edits_the_file_and_fails_on_a_second_pass(self):
        with tempfile.TemporaryDirectory() as folder:
            miller = Path(folder) / "miller.spice"
            miller.write_text(MILLER)
            self.assertEqual(fixed_rz.main(["variant", str(miller), "20400"]), 0)
            self.assertIn("rfixed cx vout 20400\n", miller.read_text())
            self.assertEqual(fixed_rz.main(["variant", str(miller), "20400"]), 1)


def margins(default=60.0, **cases):
    """Margins of every loop case; cases name exceptions as CORNER_LOAD_CLOAD, e.g. slow_1e-4_1e-10."""
    found = {}
    for corner in CORNERS:
        for iload in LOADS:
            for cload in CLOADS:
                found[(corner, iload, cload)] = default
    for name, value in cases.items():
        corner, iload, cload = name.split("_")
        found[(corner, float(iload), float(cload))] = value
    return found


def loop_lines(found):
    lines = ["Not a line of a run"]
    for (corner, iload, cload), margin in found.items():
        text = "none" if margin is None else f"{margin:.5g}"
        lines.append(f"loopgain {corner} cload={cload!r} iload={iload!r} iref_scale=1.0: raw_vout_op=0.90162, "
                     f"pm_deg={text}, ugf_mhz=3.1722, rz_ohm=7589.1")
    lines.append("row phase_margin, met on the schematic: 60 deg (at least 45)")
    return "\n".join(lines) + "\n"


def still_lines(steps, ringing):
    lines = []
    for corner in CORNERS:
        for cload in CLOADS:
            lines.append(f"noload {corner} cload={cload!r}: raw_ripple_start=3e-05, ripple_mv=2.1e-05, level_v=0.90228, "
                         f"step_excursion_mv={steps[(corner, cload)]:.5g}, ringing_mv={ringing[(corner, cload)]:.5g}, "
                         "undershoot_mv=50, overshoot_mv=40")
    return "\n".join(lines) + "\n"


def flat(value):
    return {(corner, cload): value for corner in CORNERS for cload in CLOADS}


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def variant(self, name, loop, steps=None, ringing=None):
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        (folder / "loopgain.txt").write_text(loop_lines(loop))
        (folder / "noload.txt").write_text(still_lines(steps or flat(80.0), ringing or flat(0.5)))
        return folder

    def summary(self, folder):
        return fixed_rz.summary(folder, CORNERS, fixed_rz.limits())

    def row(self, name, folder):
        text = fixed_rz.table([(name, str(folder))], CORNERS)
        return [cell.strip() for cell in text.splitlines()[2].strip("|").split("|")]

    def test_known_answers(self):
        loop = margins(**{"slow_1e-4_1e-10": 52.5, "typ_0_1e-10": 9.1, "slow_0_1e-10": 9.6, "fast_0_0": 40.0})
        steps = flat(60.0) | {("slow", 0.0): 120.5}
        ringing = flat(0.1) | {("typ", 1e-10): 1.75}
        folder = self.variant("927", loop, steps, ringing)
        figures = self.summary(folder)
        self.assertEqual(figures["margin"], (52.5, "slow, 0.1 mA, 100 pF"))
        self.assertEqual(figures["no_load"], {0.0: (40.0, "fast"), 1e-10: (9.1, "typ")})
        self.assertEqual(figures["step"], (120.5, "slow, 0 pF"))
        self.assertEqual(figures["ringing"], (1.75, "typ, 100 pF"))
        self.assertEqual(figures["fails"], [])
        self.assertEqual(self.row("927", folder),
                         ["0.927 kOhm", "52.5", "slow, 0.1 mA, 100 pF", "40.0 (fast)", "9.1 (typ)",
                          "120.5", "slow, 0 pF", "1.75", "typ, 100 pF", "none"])

    def test_no_load_is_not_a_specification_case(self):
        folder = self.variant("500", margins(**{"slow_0_0": -12.0, "fast_2e-2_0": 47.0}))
        figures = self.summary(folder)
        self.assertEqual(figures["margin"], (47.0, "fast, 20 mA, 0 pF"))
        self.assertEqual(figures["no_load"][0.0], (-12.0, "slow"))
        self.assertEqual(figures["fails"], [])

    def test_worst_margin_in_either_order(self):
        figures = self.summary(self.variant("a", margins(**{"typ_1e-3_0": 44.0, "fast_2e-2_1e-10": 50.0})))
        self.assertEqual(figures["margin"], (44.0, "typ, 1 mA, 0 pF"))
        self.assertEqual(figures["fails"], ["phase margin"])
        figures = self.summary(self.variant("b", margins(**{"typ_1e-3_0": 50.0, "fast_2e-2_1e-10": 44.0})))
        self.assertEqual(figures["margin"], (44.0, "fast, 20 mA, 100 pF"))

    def test_worst_no_load_figures_in_either_order(self):
        steps = flat(10.0) | {("typ", 0.0): 160.0, ("fast", 1e-10): 100.0}
        ringing = flat(0.1) | {("typ", 0.0): 1.0, ("fast", 1e-10): 3.0}
        figures = self.summary(self.variant("a", margins(), steps, ringing))
        self.assertEqual(figures["step"], (160.0, "typ, 0 pF"))
        self.assertEqual(figures["ringing"], (3.0, "fast, 100 pF"))
        self.assertEqual(figures["fails"], ["no-load step", "no-load ringing"])

        steps = flat(10.0) | {("typ", 0.0): 100.0, ("fast", 1e-10): 160.0}
        ringing = flat(0.1) | {("typ", 0.0): 3.0, ("fast", 1e-10): 1.0}
        figures = self.summary(self.variant("b", margins(), steps, ringing))
        self.assertEqual(figures["step"], (160.0, "fast, 100 pF"))
        self.assertEqual(figures["ringing"], (3.0, "typ, 0 pF"))

    def test_limits_come_from_the_rows(self):
        bars = fixed_rz.limits()
        self.assertEqual(bars["phase margin"], ("pm_deg", 45, None))
        self.assertEqual(bars["no-load step"], ("step_excursion_mv", None, 150))
        self.assertEqual(bars["no-load ringing"], ("ringing_mv", None, 2))

    def test_missing_record_fails(self):
        folder = self.variant("a", margins())
        (folder / "noload.txt").unlink()
        with self.assertRaises(fixed_rz.SweepError):
            self.summary(folder)
        self.assertEqual(fixed_rz.main(["table", str(self.folder / "out.txt"), f"a={folder}"]), 1)
        self.assertFalse((self.folder / "out.txt").exists())

    def test_missing_case_fails(self):
        loop = margins()
        del loop[("slow", 1e-3, 1e-10)]
        with self.assertRaises(fixed_rz.SweepError):
            self.summary(self.variant("a", loop))

    def test_run_without_a_figure_fails(self):
        with self.assertRaises(fixed_rz.SweepError):
            self.summary(self.variant("a", margins(**{"fast_1e-4_0": None})))

        folder = self.variant("b", margins())
        run = "loopgain fast cload=0.0 iload=0.0 iref_scale=1.0: "
        text = (folder / "loopgain.txt").read_text()
        self.assertIn(run + "raw_vout_op", text)
        text = text.replace(run + "raw_vout_op=0.90162, pm_deg=60, ugf_mhz=3.1722, rz_ohm=7589.1",
                            run + "measure loopgain: loop gain never falls through unity; see run.log")
        (folder / "loopgain.txt").write_text(text)
        with self.assertRaises(fixed_rz.SweepError):
            self.summary(folder)

    def test_not_finite_figure_fails(self):
        with self.assertRaises(fixed_rz.SweepError):
            self.summary(self.variant("a", margins(**{"typ_2e-2_0": math.nan})))

    def test_garbled_line_fails(self):
        folder = self.variant("a", margins())
        text = (folder / "noload.txt").read_text().replace("noload slow cload=1e-10:", "noload slow cload=1e-1O:")
        (folder / "noload.txt").write_text(text)
        with self.assertRaises(fixed_rz.SweepError):
            self.summary(folder)

    def test_case_printed_twice_fails(self):
        folder = self.variant("a", margins())
        text = (folder / "loopgain.txt").read_text()
        (folder / "loopgain.txt").write_text(text + text.splitlines()[1] + "\n")
        with self.assertRaises(fixed_rz.SweepError):
            self.summary(folder)

    def test_two_runs_of_one_case_fail(self):
        folder = self.variant("a", margins())
        text = (folder / "loopgain.txt").read_text()
        other = text.splitlines()[1].replace("iref_scale=1.0", "iref_scale=0.8")
        (folder / "loopgain.txt").write_text(text + other + "\n")
        with self.assertRaises(fixed_rz.SweepError):
            self.summary(folder)

    def test_table_has_a_line_for_each_variant(self):
        first = self.variant("Mz-extracted", margins())
        second = self.variant("70000", margins(**{"slow_1e-4_1e-10": 30.0}))
        out = self.folder / "fixed_rz.txt"
        self.assertEqual(fixed_rz.main(["table", str(out), f"Mz-extracted={first}", f"70000={second}"]), 0)
        lines = out.read_text().splitlines()
        self.assertEqual(len(lines), 4)
        self.assertTrue(lines[2].startswith("| Mz-extracted | 60.0 |"))
        self.assertTrue(lines[3].startswith("| 70 kOhm | 30.0 | slow, 0.1 mA, 100 pF |"))
        self.assertTrue(lines[3].endswith("| phase margin |"))


if __name__ == "__main__":
    unittest.main()
