"""Known-answer tests of benches/measure_write.py on waveforms built here."""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure_write  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
EDGE = 1e-9
STEP = 10e-12
WORD = 63
DATA = 0x1
START = {0: 0, 1: 1, 2: 1, 3: 1}   # the far word holds 0xE before the write


def ramp(time, start, level_from, level_to, edge=50e-12):
    share = np.clip((time - start) / edge, 0.0, 1.0)
    return level_from + (level_to - level_from) * share


def write_waves(flips, data=DATA, end=6e-9, wordline_down=EDGE + 2.6e-9):
    """A clock edge at 1 ns and far cells whose q and qb swap at the given times: {bit: time or None}."""
    time = np.arange(0, end, STEP)
    waves = {"time": time,
             "v(clk)": ramp(time, EDGE - 25e-12, 0, VDD) - ramp(time, EDGE + 2.45e-9, 0, VDD),
             "v(xdut.wl15)": ramp(time, EDGE + 0.2e-9, 0, VDD) - ramp(time, wordline_down, 0, VDD)}
    for bit in range(4):
        q_name, qb_name = measure_write.cell_nodes(WORD, bit)
        old, new = START[bit] * VDD, ((data >> bit) & 1) * VDD
        q = np.full_like(time, old)
        if flips.get(bit) is not None:
            q = ramp(time, flips[bit] - 25e-12, old, new)
        waves[q_name], waves[qb_name] = q, VDD - q
    return waves


def save(folder, waves):
    names = list(waves)
    path = Path(folder) / "waves.txt"
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([waves[name] for name in names]), fmt="%.10e")
    return path


class Judge(unittest.TestCase):
    def test_known_answer(self):
        waves = write_waves({0: EDGE + 0.3e-9, 1: EDGE + 0.5e-9, 2: EDGE + 0.7e-9, 3: EDGE + 0.9e-9})
        held, slowest = measure_write.judge(waves, WORD, DATA, VDD)
        self.assertEqual(held, 4)
        self.assertAlmostEqual(slowest, 0.9, delta=0.01)

    def test_worst_in_both_orders(self):
        early = write_waves({0: EDGE + 1.8e-9, 1: EDGE + 0.4e-9, 2: EDGE + 0.4e-9, 3: EDGE + 0.4e-9})
        late = write_waves({0: EDGE + 0.4e-9, 1: EDGE + 0.4e-9, 2: EDGE + 0.4e-9, 3: EDGE + 1.8e-9})
        self.assertAlmostEqual(measure_write.judge(early, WORD, DATA, VDD)[1], 1.8, delta=0.01)
        self.assertAlmostEqual(measure_write.judge(late, WORD, DATA, VDD)[1], 1.8, delta=0.01)

    def test_timed_from_the_rising_edge(self):
        # the falling edge is 2.5 ns later, so a flip timed from it would come out negative
        waves = write_waves({bit: EDGE + 1.2e-9 for bit in range(4)})
        self.assertAlmostEqual(measure_write.judge(waves, WORD, DATA, VDD)[1], 1.2, delta=0.01)

    def test_a_cell_that_stays_is_not_counted(self):
        waves = write_waves({0: EDGE + 0.3e-9, 1: None, 2: EDGE + 0.5e-9, 3: EDGE + 0.5e-9})
        held, slowest = measure_write.judge(waves, WORD, DATA, VDD)
        self.assertEqual(held, 3)
        self.assertTrue(math.isnan(slowest))

    def test_a_cell_that_flips_back_is_not_counted(self):
        waves = write_waves({bit: EDGE + 0.5e-9 for bit in range(4)})
        q_name, qb_name = measure_write.cell_nodes(WORD, 2)
        time = waves["time"]
        back = ramp(time, EDGE + 3.0e-9, 0, VDD)
        waves[q_name] = waves[q_name] + back
        waves[qb_name] = VDD - waves[q_name]
        self.assertEqual(measure_write.judge(waves, WORD, DATA, VDD)[0], 3)

    def test_a_cell_halfway_is_not_counted(self):
        waves = write_waves({bit: EDGE + 0.5e-9 for bit in range(4)})
        q_name, qb_name = measure_write.cell_nodes(WORD, 3)
        waves[q_name] = np.where(waves["time"] > EDGE + 0.5e-9, 0.4 * VDD, waves[q_name])
        waves[qb_name] = np.where(waves["time"] > EDGE + 0.5e-9, 0.6 * VDD, waves[qb_name])
        self.assertEqual(measure_write.judge(waves, WORD, DATA, VDD)[0], 3)

    def test_data_the_cells_already_hold_fails(self):
        waves = write_waves({bit: EDGE + 0.5e-9 for bit in range(4)})
        with self.assertRaises(MeasureError):
            measure_write.judge(waves, WORD, 0xE, VDD)

    def test_wordline_still_up_fails(self):
        waves = write_waves({bit: EDGE + 0.5e-9 for bit in range(4)}, wordline_down=EDGE + 5.5e-9)
        with self.assertRaises(MeasureError):
            measure_write.judge(waves, WORD, DATA, VDD)

    def test_missing_cell_or_clock_or_short_run_fails(self):
        waves = write_waves({bit: EDGE + 0.5e-9 for bit in range(4)})
        del waves[measure_write.cell_nodes(WORD, 1)[1]]
        with self.assertRaises(MeasureError):
            measure_write.judge(waves, WORD, DATA, VDD)
        waves = write_waves({bit: EDGE + 0.5e-9 for bit in range(4)})
        waves["v(clk)"] = np.zeros_like(waves["time"])
        with self.assertRaises(MeasureError):
            measure_write.judge(waves, WORD, DATA, VDD)
        with self.assertRaises(MeasureError):
            measure_write.judge(write_waves({bit: EDGE + 0.5e-9 for bit in range(4)}, end=5e-9), WORD, DATA, VDD)


class CommandLine(unittest.TestCase):
    def run_script(self, path, data="0x1"):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "measure_write.py"), "--waves", str(path),
                               "--vdd", str(VDD), "--word", str(WORD), "--data", data],
                              capture_output=True, text=True)

    def test_prints_the_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = save(folder, write_waves({bit: EDGE + 0.6e-9 for bit in range(4)}))
            result = self.run_script(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("bits_ok = 4", result.stdout)
        self.assertIn("flip_ns = 0.6000", result.stdout)

    def test_missing_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(Path(folder) / "waves.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("bits_ok", result.stdout)
        result = self.run_script(ROOT / "tests" / "cases" / "write_garbled_waves.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("bits_ok", result.stdout)


if __name__ == "__main__":
    unittest.main()
