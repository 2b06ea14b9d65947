"""Tests of model/avt.py: the fit on made-up spreads, and short runs of the kit's mismatch models."""

import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import avt  # noqa: E402
import spice  # noqa: E402

# 50 a size keeps a run near 1.5 s; its AVT then carries about 6% of sampling error
COUNT = 50


class FitTest(unittest.TestCase):
    widths = [0.30, 0.20, 0.50, 1.0, 2.0]
    lengths = [0.13, 0.13, 0.25, 0.5, 1.0]

    def sigmas(self, value):
        return [value / np.sqrt(w * l) for w, l in zip(self.widths, self.lengths)]

    def test_known_avt_comes_back(self):
        value, residual = avt.fit_through_origin(self.widths, self.lengths, self.sigmas(4.5e-3))
        self.assertAlmostEqual(value, 4.5e-3, delta=1e-15)
        self.assertLess(residual, 1e-12)

    def test_factor_of_two(self):
        value, _ = avt.fit_through_origin(self.widths, self.lengths, self.sigmas(9e-3))
        self.assertAlmostEqual(value, 9e-3, delta=1e-15)
        self.assertNotAlmostEqual(value, 4.5e-3, delta=1e-4)

    def test_wrong_area_law_leaves_a_residual(self):
        # sigma falling as 1/(W L) in place of 1/sqrt(W L)
        sigmas = [4.5e-3 / (w * l) for w, l in zip(self.widths, self.lengths)]
        _, residual = avt.fit_through_origin(self.widths, self.lengths, sigmas)
        self.assertGreater(residual, 0.3)

    def test_threshold_of_an_exponential_current(self):
        gate = np.arange(0, 0.9001, 0.005)
        current = 1e-7 * np.exp((gate - 0.4123) / 0.04)
        # leakage at the solver's noise far below threshold, not rising
        current[:10] = [3e-16, 2e-16, 4e-16, 1e-16, 3e-16, 2e-16, 5e-16, 1e-16, 2e-16, 3e-16]
        self.assertAlmostEqual(avt.threshold(gate, current, 1e-7), 0.4123, delta=1e-9)
        self.assertAlmostEqual(avt.threshold(gate, -current, 2e-7), 0.4123 + 0.04 * np.log(2), delta=1e-9)

    def test_threshold_outside_the_sweep_fails(self):
        gate = np.arange(0, 0.9001, 0.005)
        current = 1e-7 * np.exp((gate - 0.4) / 0.04)
        with self.assertRaises(spice.SpiceError):
            avt.threshold(gate, current, 1.0)
        with self.assertRaises(spice.SpiceError):
            avt.threshold(gate, current, 1e-14)

    def test_seed_is_set_on_the_option_line(self):
        header = ".lib /kit/cornerMOSlv.lib mos_ss\n.option seed=1 method=gear\n.temp 27\n"
        changed = avt.with_seed(header, 7)
        self.assertIn(".option seed=7 method=gear", changed)
        self.assertNotIn("seed=1", changed)
        self.assertIn(".option seed=3", avt.with_seed(".temp 27\n", 3))

    def test_mismatch_header_passes_through(self):
        header = ".lib /kit/cornerMOSlv.lib mos_ff_mismatch\n.temp 27\n"
        self.assertEqual(spice.with_mismatch(header), header)
        self.assertIn("mos_ss_mismatch", spice.with_mismatch(".lib /kit/cornerMOSlv.lib mos_ss\n"))


class DeckTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.work = Path(cls.folder.name)
        cls.header = spice.kit_header("tt", 27.0, 1.2, 1)
        cls.first = avt.fit_avt(cls.header, cls.work / "first", seed=1, count=COUNT)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_every_instance_draws_its_own_threshold(self):
        gates = avt.read_gates(self.work / "first", avt.build_deck(self.header, COUNT)[1])
        for kind in ("n", "p"):
            for size in range(len(avt.SIZES[kind])):
                values = [gates[avt.node(kind, size, index)] for index in range(COUNT)]
                self.assertEqual(len(set(values)), COUNT)
                self.assertGreater(np.std(values), 1e-3)

    def test_avt_is_near_the_kit(self):
        # The deck reads about 4.1 (n) and 2.1 mV um (p) at tt, and 50 a size leaves about 6% of
        # sampling error on each, so the lower limits sit near 0.75 and 0.8 of those.
        self.assertTrue(3.0e-3 < self.first.avt_n < 8e-3, self.first.avt_n)
        self.assertTrue(1.7e-3 < self.first.avt_p < 6e-3, self.first.avt_p)
        self.assertEqual([size.count for size in self.first.sizes_n], [COUNT] * 5)

    def test_same_seed_same_figures(self):
        again = avt.fit_avt(self.header, self.work / "again", seed=1, count=COUNT)
        self.assertEqual(again, self.first)

        other = avt.fit_avt(self.header, self.work / "other", seed=2, count=COUNT)
        self.assertNotEqual(other.sizes_n[0].sigma_v, self.first.sizes_n[0].sigma_v)

    def test_header_without_the_mos_section(self):
        header = "\n".join(line for line in self.header.splitlines() if "cornerMOSlv" not in line)
        with self.assertRaisesRegex(spice.SpiceError, "cornerMOSlv"):
            avt.fit_avt(header, self.work / "bare", count=COUNT)

    def test_missing_ngspice(self):
        with mock.patch.dict(os.environ, {"PATH": ""}):
            with self.assertRaisesRegex(spice.SpiceError, "ngspice"):
                avt.fit_avt(self.header, self.work / "nopath", count=COUNT)


if __name__ == "__main__":
    unittest.main()
