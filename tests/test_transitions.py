import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "transitions.py"
CASES = ROOT / "tests" / "cases"


def run(log, environment=None):
    arguments = [sys.executable, str(SCRIPT)] + ([str(log)] if log is not None else [])
    return subprocess.run(arguments, capture_output=True, text=True, env=environment, timeout=60)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


class Measured(unittest.TestCase):
    def measure(self, case):
        result = run(CASES / f"{case}.log")
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result)

    def assertErrors(self, values, expected):
        for k in range(1, 16):
            with self.subTest(transition=k):
                self.assertAlmostEqual(values[f"t{k:02d}_error_lsb"], expected.get(k, 0.0), places=9)

    def assertSummary(self, values, max_error, worst, missing=0, flags=0, ready_low=0):
        self.assertAlmostEqual(values["max_error_lsb"], max_error, places=9)
        self.assertEqual(values["worst_transition"], worst)
        self.assertEqual(values["missing_transitions"], missing)
        self.assertEqual(values["flag_errors"], flags)
        self.assertEqual(values["ready_low_samples"], ready_low)

    # GOOD CONVERTERS
    def test_ideal(self):
        values = self.measure("ideal")
        self.assertErrors(values, {})
        self.assertSummary(values, 0.0, 1)
        self.assertAlmostEqual(values["lsb_measured_lsb"], 1.0, places=9)

    def test_offsets(self):
        values = self.measure("offsets")
        self.assertErrors(values, {1: -0.25, 3: 0.25, 10: -0.375, 15: 0.125})
        self.assertSummary(values, 0.375, 10)
        self.assertAlmostEqual(values["lsb_measured_lsb"], 1 + 0.375 / 14, places=6)

    def test_worst_low_first(self):
        values = self.measure("worst_low_first")
        self.assertErrors(values, {4: -0.5, 12: 0.25})
        self.assertSummary(values, 0.5, 4)

    def test_worst_high_first(self):
        values = self.measure("worst_high_first")
        self.assertErrors(values, {4: 0.25, 12: -0.5})
        self.assertSummary(values, 0.5, 12)

    # BUBBLES AND MISSING TRANSITIONS
    def test_bubble(self):
        values = self.measure("bubble")
        self.assertErrors(values, {6: -0.25, 10: 0.375})
        self.assertSummary(values, 0.375, 10)

    def test_missing_code(self):
        values = self.measure("missing_code")
        self.assertErrors(values, {11: 16.0})
        self.assertSummary(values, 16.0, 11, missing=1)

    def test_stuck_top(self):
        values = self.measure("stuck_top")
        self.assertErrors(values, {15: 16.0})
        self.assertSummary(values, 16.0, 15, missing=1)
        self.assertNotIn("lsb_measured_lsb", values)

    def test_stuck_bottom(self):
        values = self.measure("stuck_bottom")
        self.assertErrors(values, {1: 16.0})
        self.assertSummary(values, 16.0, 1, missing=1)
        self.assertNotIn("lsb_measured_lsb", values)

    # FLAGS AND READY
    def test_flags(self):
        values = self.measure("flags")
        self.assertErrors(values, {})
        self.assertSummary(values, 16.0, 1, flags=4)

    def test_ready_low(self):
        values = self.measure("ready_low")
        self.assertErrors(values, {})
        self.assertSummary(values, 16.0, 1, ready_low=3)

    def test_log_from_signoff_dir(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "offsets.log", Path(folder) / "run.log")
            result = run(None, dict(os.environ, SIGNOFF_DIR=folder))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result)["t10_error_lsb"], -0.375, places=9)


class Refused(unittest.TestCase):
    def assertRefused(self, log):
        result = run(log)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertTrue(result.stderr.strip())
        self.assertNotIn("Traceback", result.stderr)

    def test_garbled(self):
        self.assertRefused(CASES / "garbled.log")

    def test_truncated(self):
        self.assertRefused(CASES / "truncated.log")

    def test_duplicate(self):
        self.assertRefused(CASES / "duplicate.log")

    def test_missing_file(self):
        self.assertRefused(CASES / "no_such_run.log")

    def test_no_signoff_dir(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = run(None, environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
