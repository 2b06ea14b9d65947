"""The committed generated netlists are what their generators write, and the generators refuse bad input."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(*arguments):
    return subprocess.run([sys.executable, *map(str, arguments)], capture_output=True, text=True, cwd=ROOT)


class ArrayNetlist(unittest.TestCase):
    def test_committed_netlist_is_current(self):
        with tempfile.TemporaryDirectory() as folder:
            done = run(ROOT / "netlist/gen_array.py", "-o", Path(folder) / "sram_array.sp")
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(Path(folder, "sram_array.sp").read_text(), (ROOT / "netlist/sram_array.sp").read_text())

    def test_cell_and_dummy_counts(self):
        text = (ROOT / "netlist/sram_array.sp").read_text()
        live = [line for line in text.splitlines() if line.startswith("xr") and line.split()[-1] == "sram_cell"]
        self.assertEqual(len(live), 256)
        devices = [line for line in text.splitlines() if line.lower().startswith("x") and "sg13_lv_" in line]
        self.assertEqual(len(devices), 68 * 6)

    def test_missing_output_folder(self):
        done = run(ROOT / "netlist/gen_array.py", "-o", "/nonexistent/folder/sram_array.sp")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("/nonexistent/folder", done.stderr)

    def test_missing_cell_file(self):
        with tempfile.TemporaryDirectory() as folder:
            done = run(ROOT / "netlist/gen_array.py", "-o", Path(folder) / "a.sp", "--cell", Path(folder) / "none.sp")
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("none.sp", done.stderr)


class TrimLogicNetlist(unittest.TestCase):
    def test_committed_netlist_is_current(self):
        with tempfile.TemporaryDirectory() as folder:
            done = run(ROOT / "netlist/gen_trim_logic.py", "-o", Path(folder) / "sram_trim_logic.sp")
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(Path(folder, "sram_trim_logic.sp").read_text(),
                             (ROOT / "netlist/sram_trim_logic.sp").read_text())

    def test_missing_output_folder(self):
        done = run(ROOT / "netlist/gen_trim_logic.py", "-o", "/nonexistent/folder/sram_trim_logic.sp")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("/nonexistent/folder", done.stderr)


class LeakDeck(unittest.TestCase):
    def test_committed_deck_is_current(self):
        with tempfile.TemporaryDirectory() as folder:
            done = run(ROOT / "benches/gen_leak.py", "-o", Path(folder) / "leak.sp")
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(Path(folder, "leak.sp").read_text(), (ROOT / "benches/leak.sp").read_text())

    def test_every_cell_is_set_and_counted_once(self):
        text = (ROOT / "benches/leak.sp").read_text()
        ic = re.findall(r"v\(xarr\.xr(\d+)c(\d+)\.q\)=(\{vdd\}|0)", text)
        self.assertEqual(len(ic), 256)
        self.assertEqual(len(set(ic)), 256)
        counted = re.findall(r"\(v\(xarr\.xr(\d+)c(\d+)\.q\)\[last\] (gt|lt) ", text)
        self.assertEqual(len(set((row, column) for row, column, _ in counted)), 256)
        # the state that the .ic sets is the state that the count expects
        expected = {(row, column): ("gt" if value == "{vdd}" else "lt") for row, column, value in ic}
        self.assertEqual({(row, column): test for row, column, test in counted}, expected)
        self.assertEqual(expected["0", "0"], "gt")
        self.assertEqual(expected["0", "1"], "lt")

    def test_missing_output_folder(self):
        done = run(ROOT / "benches/gen_leak.py", "-o", "/nonexistent/folder/leak.sp")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("/nonexistent/folder", done.stderr)


class Vectors(unittest.TestCase):
    def test_inner_node_names(self):
        with tempfile.TemporaryDirectory() as folder:
            for names, node in (("extracted", "v(xdut.xarray.xr15c3_q)"), ("schematic", "v(xdut.xarray.xr15c3.q)")):
                done = run(ROOT / "benches/make_vectors.py", "read", "--out", folder, "--names", names)
                self.assertEqual(done.returncode, 0, done.stderr)
                text = Path(folder, "read_ic.sp").read_text()
                self.assertEqual(text.count(node), 1)
                self.assertEqual(len(re.findall(r"xr\d+c\d+[._]q\)", text)), 256)

    def test_missing_folder(self):
        done = run(ROOT / "benches/make_vectors.py", "function", "--out", "/nonexistent/folder/vectors")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("/nonexistent/folder", done.stderr)

    def test_unknown_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            done = run(ROOT / "benches/make_vectors.py", "nosuchbench", "--out", folder)
            self.assertNotEqual(done.returncode, 0)

    def test_reads_match_writes(self):
        sys.path.insert(0, str(ROOT / "benches"))
        import make_vectors
        for name, sequence in make_vectors.SEQUENCES.items():
            memory = {}
            for kind, word, value, counted in sequence():
                if kind == "write":
                    memory[word] = value
                else:
                    self.assertEqual(memory.get(word), value, f"{name}: word {word}")
        self.assertEqual(sum(counted for *_, counted in make_vectors.checkerboard_sequence()), 64)
        self.assertEqual(sum(counted for *_, counted in make_vectors.function_sequence()), 8)
        self.assertEqual(sum(counted for *_, counted in make_vectors.read_sequence()), 2)


if __name__ == "__main__":
    unittest.main()
