"""Known-answer tests of tools/trim_table.py on logs written here."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import trim_table  # noqa: E402

LOG = "code 15 offset 66.06 mV\nspan_mv = {span}\nlsb_mv = {lsb}\nworst_step_lsb = {worst}\n"


def write_run(folder, corner, supply, span, lsb, worst, passes=""):
    run = Path(folder, f"{corner}_{supply}", "spec", "trim", f"{corner}{passes}_vdd_{supply}")
    run.mkdir(parents=True)
    (run / "run.log").write_text(LOG.format(span=span, lsb=lsb, worst=worst))


class TrimTable(unittest.TestCase):
    def test_rows_and_columns_keep_their_places(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "tt", "1.08", 60.0, 4.0, 0.2)
            write_run(folder, "tt", "1.32", 70.0, 4.5, 0.25)
            write_run(folder, "ss_cold", "1.08", 42.5, 2.83, 1.5, passes="_trim_passes_4.0")
            write_run(folder, "ss_cold", "1.32", 55.0, 3.6, 0.5)
            text = trim_table.table(trim_table.collect(folder), ["ss_cold", "tt"])
        lines = text.splitlines()
        self.assertEqual(lines[2], "| ss_cold | 42.5 | 2.83 | 1.50 | 55.0 | 3.60 | 0.50 |")
        self.assertEqual(lines[3], "| tt | 60.0 | 4.00 | 0.20 | 70.0 | 4.50 | 0.25 |")
        self.assertIn("Reach at 1.08 V", lines[0])

    def test_a_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "tt", "1.08", 60.0, 4.0, 0.2)
            with self.assertRaises(trim_table.TableError):
                trim_table.table(trim_table.collect(folder), ["tt", "ss"])

    def test_a_garbled_or_missing_figure_fails(self):
        with self.assertRaises(trim_table.TableError):
            trim_table.figures("span_mv = 60\nlsb_mv = four\nworst_step_lsb = 0.2\n")
        with self.assertRaises(trim_table.TableError):
            trim_table.figures("span_mv = 60\nworst_step_lsb = 0.2\n")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(trim_table.TableError):
                trim_table.collect(folder)


if __name__ == "__main__":
    unittest.main()
