"""The drawn array: its cells, its pins against the schematic's ports, and a failed draw."""

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from layers import METAL2, METAL3, PIN  # noqa: E402

KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout")


def draw(output, klayout_path=KIT_KLAYOUT):
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path))
    return subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/sram_array.py"), "-rd", f"output={output}"],
                          capture_output=True, text=True, env=environment, timeout=300)


class DrawnArray(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.gds = Path(cls.folder.name) / "sram_array.gds"
        cls.done = draw(cls.gds)
        cls.layout = db.Layout()
        if cls.done.returncode == 0:
            cls.layout.read(str(cls.gds))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def setUp(self):
        self.assertEqual(self.done.returncode, 0, self.done.stdout + self.done.stderr)

    def test_live_cells_and_dummy_ring(self):
        top = self.layout.cell("sram_array")
        placed = {}
        for instance in top.each_inst():
            name = instance.cell.name
            placed[name] = placed.get(name, 0) + 1
        self.assertEqual(placed.get("sram_cell"), 256)
        self.assertEqual(placed.get("sram_dummy"), 68)

    def test_pins_are_the_schematic_ports_on_metal(self):
        header = re.search(r"^\.subckt sram_array (.*)$", (ROOT / "netlist/sram_array.sp").read_text(), re.M)
        top = self.layout.cell("sram_array")
        labels = []
        for metal in (METAL2, METAL3):
            pin = PIN[metal]
            drawn = db.Region(top.begin_shapes_rec(self.layout.layer(*metal)))
            for shape in top.shapes(self.layout.layer(*pin)).each():
                if shape.is_text():
                    labels.append(shape.text.string)
                    point = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
                    self.assertFalse(drawn.interacting(db.Region(point)).is_empty(), shape.text.string)
        self.assertEqual(sorted(labels), sorted(header.group(1).split()))

    def test_cells_abut_at_their_pitch(self):
        # mirrored neighbours share an origin on their common edge, so origins fall every second pitch
        width, height = (float(value) for value in re.search(r"cell (\S+) by (\S+) um", self.done.stdout).groups())
        origins = [instance.dcplx_trans.disp for instance in self.layout.cell("sram_array").each_inst()
                   if instance.cell.name == "sram_cell"]
        self.assertEqual(sorted({round(point.x, 3) for point in origins}), [round(2 * k * width, 3) for k in range(9)])
        self.assertEqual(sorted({round(point.y, 3) for point in origins}), [round(2 * k * height, 3) for k in range(9)])

    def test_without_the_kit_pcells_it_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = draw(Path(folder) / "sram_array.gds", klayout_path=Path(folder))
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("SG13_dev", done.stdout + done.stderr)
            self.assertFalse(Path(folder, "sram_array.gds").exists())


if __name__ == "__main__":
    unittest.main()
