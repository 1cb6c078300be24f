import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "flow_figures.py"
sys.path.insert(0, str(ROOT / "benches"))

import flow_figures  # noqa: E402


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


class RouteViolations(unittest.TestCase):
    def test_converged_run(self):
        text = (CASES / "drt_converged.log").read_text()
        self.assertEqual(flow_figures.route_violations(text), 0)

    def test_last_run_after_antenna_repair(self):
        # earlier iterations and the first run left 63, 9 and 5
        text = (CASES / "drt_rerun.log").read_text()
        self.assertEqual(flow_figures.route_violations(text), 2)

    def test_cut_run_is_refused(self):
        text = (CASES / "drt_truncated.log").read_text()
        with self.assertRaises(ValueError):
            flow_figures.route_violations(text)

    def test_garbled_count_is_refused(self):
        text = (
            "[INFO DRT-0194] Start detail routing.\n"
            "[INFO DRT-0199]   Number of violations = many.\n"
            "[INFO DRT-0198] Complete detail routing.\n"
        )
        with self.assertRaises(ValueError):
            flow_figures.route_violations(text)

    def test_empty_log_is_refused(self):
        with self.assertRaises(ValueError):
            flow_figures.route_violations("")


class CommandLine(unittest.TestCase):
    def test_prints_the_count(self):
        result = run_script("route_violations", str(CASES / "drt_rerun.log"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "2\n")

    def test_missing_log_exits_non_zero(self):
        result = run_script("route_violations", str(CASES / "no_such.log"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_cut_run_exits_non_zero(self):
        result = run_script("route_violations", str(CASES / "drt_truncated.log"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_unknown_figure_exits_non_zero(self):
        result = run_script("route_count", str(CASES / "drt_rerun.log"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
