"""Tests of the readers behind the datasheet's figures."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plot_datasheet  # noqa: E402

CASES = ROOT / "tests/cases"


class Values(unittest.TestCase):
    def test_rows_and_corners(self):
        rows = plot_datasheet.row_values(CASES / "datasheet_values.csv")
        self.assertEqual(plot_datasheet.corner_samples(rows["offset_trimmed"]), {"tt": [1.375], "ss": [4.125]})
        self.assertEqual(rows["read_access"], [("ss", 1.81)])

    def test_unknown_corner_fails(self):
        with self.assertRaises(plot_datasheet.PlotError):
            plot_datasheet.corner_samples([("nokit sample 1", 1.0)])

    def test_missing_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(plot_datasheet.PlotError):
                plot_datasheet.row_values(Path(folder) / "values.csv")
            garbled = Path(folder) / "garbled.csv"
            garbled.write_text("row,where,value\noffset_trimmed,tt sample 1,one\n")
            with self.assertRaises(plot_datasheet.PlotError):
                plot_datasheet.row_values(garbled)


class Figures(unittest.TestCase):
    def test_figures_of_a_log(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "post.log"
            log.write_text("bits_ok = 8\naccess_ns = 1.8100\nnot a figure\n")
            self.assertEqual(plot_datasheet.run_figures(log), {"bits_ok": 8.0, "access_ns": 1.81})

    def test_twice_or_unreadable_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "post.log"
            log.write_text("access_ns = 1.8\naccess_ns = 1.9\n")
            with self.assertRaises(plot_datasheet.PlotError):
                plot_datasheet.run_figures(log)
            log.write_text("access_ns = fast\n")
            with self.assertRaises(plot_datasheet.PlotError):
                plot_datasheet.run_figures(log)

    def test_curve_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_curve.txt"
            path.write_text("# read model, column 3\n# time_ns model_mv\n0.1 1.0\n0.2 2.0\n")
            self.assertEqual(plot_datasheet.model_curve(path)["model_mv"], (1.0, 2.0))
            path.write_text("# time_ns model_mv\n0.1 1.0\n0.2\n")
            with self.assertRaises(plot_datasheet.PlotError):
                plot_datasheet.model_curve(path)
            path.write_text("0.1 1.0\n0.2 2.0\n")
            with self.assertRaises(plot_datasheet.PlotError):
                plot_datasheet.model_curve(path)


if __name__ == "__main__":
    unittest.main()
