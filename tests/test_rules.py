"""Known-answer tests of layout/check_rules.py on layouts drawn here."""

import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"
sys.path.insert(0, str(ROOT / "layout"))
import check_rules  # noqa: E402
from layers import ACTIV, METAL1, METAL2, METAL3, NWELL, PSD, TOPMETAL2  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\d+)$")


def draw(path, boxes, name="array"):
    """Write a one-cell GDS of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for spec, *corners in boxes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def snap(value):
    return round(value / 0.005) * 0.005


class Checked(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name) / "test.gds"

    def counts(self, boxes):
        layout, top = check_rules.load(draw(self.path, boxes))
        latchup = check_rules.latchup_violations(layout, top)
        spacing = check_rules.wide_space_violations(layout, top)
        return len(latchup), len(spacing)

    def run_script(self, *arguments):
        return subprocess.run(
            [sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=60
        )


class TestLatchup(Checked):
    # Distances are taken from the far corner of the N+ square at the origin,
    # because every part of the N+ area must be within reach.
    def test_tie_along_axis(self):
        nplus = [(ACTIV, 0, 0, 0.2, 0.2)]
        self.assertEqual(self.counts(nplus + tie(19, 0, 20, 0.2)), (0, 0))
        self.assertEqual(self.counts(nplus + tie(21, 0, 22, 0.2)), (1, 0))

    def test_tie_along_diagonal(self):
        # both offsets are below 20 um, so only a Euclidean distance fails the far tie
        nplus = [(ACTIV, 0, 0, 0.2, 0.2)]
        near = snap(19 / math.sqrt(2))
        far = snap(21 / math.sqrt(2))
        self.assertEqual(self.counts(nplus + tie(near, near, near + 1, near + 1)), (0, 0))
        self.assertEqual(self.counts(nplus + tie(far, far, far + 1, far + 1)), (1, 0))

    def test_nplus_in_nwell_needs_no_tie(self):
        self.assertEqual(self.counts([(NWELL, -1, -1, 3, 3), (ACTIV, 0, 0, 2, 2)]), (0, 0))

    def test_no_tie_at_all(self):
        self.assertEqual(self.counts([(ACTIV, 0, 0, 1, 1), (ACTIV, 5, 0, 6, 1)]), (2, 0))

    def test_tie_in_nwell_does_not_count(self):
        boxes = [(ACTIV, 0, 0, 1, 1), (NWELL, 2, -1, 5, 2)] + tie(3, 0, 4, 1)
        self.assertEqual(self.counts(boxes), (1, 0))

    def test_long_strip_counts_once(self):
        self.assertEqual(self.counts([(ACTIV, 0, 0, 60, 1)] + tie(-2, 0, -1, 1)), (1, 0))

    def test_ring_tie_reaches_inward(self):
        ring = tie(0, 0, 1, 60) + tie(59, 0, 60, 60) + tie(0, 0, 60, 1) + tie(0, 59, 60, 60)
        self.assertEqual(self.counts(ring + [(ACTIV, 29.5, 29.5, 30.5, 30.5)]), (1, 0))
        self.assertEqual(self.counts(ring + [(ACTIV, 10, 10, 11, 11)]), (0, 0))


class TestWideSpacing(Checked):
    def test_wide_line_on_left(self):
        wide = [(METAL1, 0, 0, 0.5, 2)]
        self.assertEqual(self.counts(wide + [(METAL1, 0.71, 0, 0.91, 2)]), (0, 1))
        self.assertEqual(self.counts(wide + [(METAL1, 0.73, 0, 0.93, 2)]), (0, 0))

    def test_wide_line_on_right(self):
        wide = [(METAL1, 1, 0, 1.5, 2)]
        self.assertEqual(self.counts(wide + [(METAL1, 0.59, 0, 0.79, 2)]), (0, 1))
        self.assertEqual(self.counts(wide + [(METAL1, 0.57, 0, 0.77, 2)]), (0, 0))

    def test_narrow_lines_are_not_checked(self):
        self.assertEqual(self.counts([(METAL1, 0, 0, 0.2, 2), (METAL1, 0.39, 0, 0.59, 2)]), (0, 0))

    def test_two_wide_lines_count_once(self):
        self.assertEqual(self.counts([(METAL1, 0, 0, 0.5, 2), (METAL1, 0.71, 0, 1.21, 2)]), (0, 1))

    def test_notch_in_one_shape(self):
        u_shape = [(METAL1, 0, 0, 2, 0.5), (METAL1, 0, 0, 0.5, 3), (METAL1, 0.71, 0, 0.91, 3)]
        self.assertEqual(self.counts(u_shape), (0, 1))

    def test_other_layer_is_ignored(self):
        self.assertEqual(self.counts([(METAL1, 0, 0, 0.5, 2), (METAL2, 0.6, 0, 0.8, 2)]), (0, 0))

    def test_metal2_parallel_run(self):
        wide = [(METAL2, 0, 0, 0.5, 5)]
        self.assertEqual(self.counts(wide + [(METAL2, 0.72, 2, 0.92, 3)]), (0, 0))
        self.assertEqual(self.counts(wide + [(METAL2, 0.72, 2, 0.92, 3.2)]), (0, 1))

    def test_metal2_staggered_lines(self):
        # the facing edges overlap over 1.2 um only, although both lines are longer
        self.assertEqual(self.counts([(METAL2, 0, 0, 0.5, 5), (METAL2, 0.72, 3.8, 0.92, 8)]), (0, 1))
        self.assertEqual(self.counts([(METAL2, 0, 0, 0.5, 5), (METAL2, 0.72, 4, 0.92, 8)]), (0, 0))

    def test_metal3_plate(self):
        plate = [(METAL3, 0, 0, 12, 12)]
        self.assertEqual(self.counts(plate + [(METAL3, 12.5, 0, 12.7, 12)]), (0, 1))
        self.assertEqual(self.counts(plate + [(METAL3, 12.65, 0, 12.85, 12)]), (0, 0))

    def test_topmetal2(self):
        line = [(TOPMETAL2, 0, 0, 6, 60)]
        self.assertEqual(self.counts(line + [(TOPMETAL2, 10.5, 0, 12.5, 60)]), (0, 1))
        self.assertEqual(self.counts(line + [(TOPMETAL2, 11.5, 0, 13.5, 60)]), (0, 0))


class TestCommandLine(Checked):
    def figures(self, result):
        return {match[1]: int(match[2]) for match in map(FIGURE.match, result.stdout.splitlines()) if match}

    def test_clean_layout(self):
        draw(self.path, [(ACTIV, 0, 0, 1, 1), (METAL1, 0, 0, 0.5, 2)] + tie(5, 0, 6, 1))
        result = self.run_script(self.path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.figures(result), {"lu_b_violations": 0, "wide_space_violations": 0})

    def test_violations_and_report(self):
        draw(self.path, [(ACTIV, 0, 0, 1, 1), (METAL1, 0, 0, 0.5, 2), (METAL1, 0.71, 0, 0.91, 2)])
        report = Path(self.folder.name) / "rules.txt"
        result = self.run_script(self.path, "--report", report)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), 4)
        self.assertEqual(sum(bool(FIGURE.match(line)) for line in lines), 2)
        self.assertEqual(self.figures(result), {"lu_b_violations": 1, "wide_space_violations": 1})
        self.assertTrue(lines[0].startswith("LU.b Activ"))
        self.assertTrue(lines[1].startswith("M1.e Metal1: space 0.210 um"))
        self.assertIn("edges (0.500,", report.read_text())

    def test_flattens_hierarchy(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("array")
        line = layout.create_cell("line")
        line.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 0.5, 2))
        for x in (0, 0.71):
            top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(x, 0)))
        layout.write(str(self.path))
        self.assertEqual(self.figures(self.run_script(self.path))["wide_space_violations"], 1)

    def test_missing_file(self):
        result = self.run_script(Path(self.folder.name) / "none.gds")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot open", result.stderr)

    def test_empty_file(self):
        self.path.write_bytes(b"")
        result = self.run_script(self.path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("empty", result.stderr)

    def test_not_gds(self):
        self.path.write_text("array of 16 by 16 cells\n")
        result = self.run_script(self.path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a GDS", result.stderr)

    def test_truncated_gds(self):
        draw(self.path, [(METAL1, 0, 0, 0.5, 2)])
        self.path.write_bytes(self.path.read_bytes()[:40])
        result = self.run_script(self.path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)

    def test_top_cells(self):
        layout = db.Layout()
        layout.dbu = 0.001
        for name in ("array", "spare"):
            layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 0.2, 2))
        layout.write(str(self.path))

        result = self.run_script(self.path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("2 top cells", result.stderr)
        self.assertEqual(self.run_script(self.path, "--cell", "array").returncode, 0)
        result = self.run_script(self.path, "--cell", "bitcell")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no cell bitcell", result.stderr)


if __name__ == "__main__":
    unittest.main()
