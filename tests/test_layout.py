"""Tests of layout/wide_space.py: drawn pairs of lines, and the core with a planted routing bug."""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import wide_space  # noqa: E402


def pair(width_1, width_2, gap, run=10.0):
    """Two vertical lines side by side on one layer, sizes in um."""
    lines = db.Region()
    lines.insert(db.Box(0, 0, wide_space.nm(width_1), wide_space.nm(run)))
    x = wide_space.nm(width_1 + gap)
    lines.insert(db.Box(x, 0, x + wide_space.nm(width_2), wide_space.nm(run)))
    return lines.merged()


def mn_e(lines):
    return len(wide_space.violations(lines, 0.24, 0.39, 1.0))


class Pairs(unittest.TestCase):
    def test_two_wide_lines_too_close(self):
        self.assertEqual(mn_e(pair(0.4, 0.4, 0.23)), 1)

    def test_wide_beside_narrow_too_close(self):
        self.assertEqual(mn_e(pair(0.3, 0.4, 0.23)), 1)
        self.assertEqual(mn_e(pair(0.4, 0.3, 0.23)), 1)

    def test_two_narrow_lines_at_plain_space(self):
        self.assertEqual(mn_e(pair(0.3, 0.3, 0.22)), 0)

    def test_line_of_exactly_the_width_is_not_wide(self):
        self.assertEqual(mn_e(pair(0.39, 0.39, 0.23)), 0)

    def test_wide_lines_at_the_rule(self):
        self.assertEqual(mn_e(pair(0.4, 0.4, 0.24)), 0)

    def test_short_run(self):
        self.assertEqual(mn_e(pair(0.4, 0.4, 0.23, run=1.0)), 0)
        self.assertEqual(mn_e(pair(0.4, 0.4, 0.23, run=1.1)), 1)

    def test_narrow_arm_of_a_wide_line(self):
        # a 0.3 um arm leaves a 2 um wide pad and runs 5 um beside a 0.3 um line at 0.23 um
        shapes = db.Region()
        shapes.insert(db.Box(0, 0, 2000, 2000))
        shapes.insert(db.Box(0, 2000, 300, 7000))
        shapes.insert(db.Box(530, 2500, 830, 7000))
        self.assertEqual(mn_e(shapes.merged()), 0)


class PlantedRouting(unittest.TestCase):
    """The core drawn from a copy of its script with tests/cases/route_space_plain.patch."""

    def test_plain_space_between_drops_is_reported(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder)
            (copy / "layout").mkdir()
            shutil.copy(ROOT / "layout" / "ravik_refcore.py", copy / "layout")
            subprocess.run(["git", "apply", str(ROOT / "tests" / "cases" / "route_space_plain.patch")],
                           cwd=copy, check=True, capture_output=True, timeout=60)
            environment = dict(os.environ, KLAYOUT_PATH=os.path.join(
                os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
            subprocess.run(["klayout", "-zz", "-r", str(copy / "layout" / "ravik_refcore.py")],
                           env=environment, check=True, capture_output=True, timeout=300)
            results = {rule[0]: places for rule, _, places in
                       wide_space.check(str(copy / "build" / "gds" / "ravik_refcore.gds"))}
        # with the plain space, the router draws three pairs of drops 0.23 um apart
        places = [(round(x, 3), round(y, 3), round(gap, 3)) for x, y, gap in results["M3.e"]]
        self.assertEqual(places, [(10.215, 102.5, 0.23), (43.615, 96.034, 0.23), (51.815, 81.0, 0.23)])
        self.assertEqual(sum(len(found) for found in results.values()), 3)


if __name__ == "__main__":
    unittest.main()
