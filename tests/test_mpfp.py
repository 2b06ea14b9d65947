"""Known-answer tests of the hold estimator (model/mpfp.py): linear margins, butterflies, garbled cells."""

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import mpfp  # noqa: E402
import spice  # noqa: E402

CELL = (ROOT / "tests/cases/hold_cell.sp").read_text()
Y = 0.08


def linear(a1, g1, a2, g2):
    """Two sides whose margins fall linearly with the shifts."""
    return lambda z: np.stack([a1 - z @ g1, a2 - z @ g2], axis=1)


def exact_union(a1, g1, a2, g2, y):
    """Failure of either side when g1 and g2 touch different shifts, so that the sides are independent."""
    p1 = mpfp.normal_tail((a1 - y) / np.linalg.norm(g1))
    p2 = mpfp.normal_tail((a2 - y) / np.linalg.norm(g2))
    return 1 - (1 - p1) * (1 - p2)


class LinearMargins(unittest.TestCase):
    g1 = np.array([0.020, 0.012, -0.004, 0.0, 0.0, 0.0])
    g2 = np.array([0.0, 0.0, 0.0, 0.006, -0.015, 0.003])

    def test_probability_within_one_percent(self):
        a1, a2 = 0.23, 0.18
        sides = mpfp.failure_points(linear(a1, self.g1, a2, self.g2), Y)
        estimate = mpfp.failure_probability(sides)
        exact = exact_union(a1, self.g1, a2, self.g2, Y)
        self.assertGreater(exact, 1e-12)
        self.assertLess(abs(estimate / exact - 1), 0.01)
        self.assertAlmostEqual(sides[0].beta, (a1 - Y) / np.linalg.norm(self.g1), places=6)
        self.assertAlmostEqual(sides[1].beta, (a2 - Y) / np.linalg.norm(self.g2), places=6)

    def test_sides_in_both_orders(self):
        first = mpfp.failure_points(linear(0.23, self.g1, 0.18, self.g2), Y)
        second = mpfp.failure_points(linear(0.18, self.g2, 0.23, self.g1), Y)
        self.assertNotAlmostEqual(first[0].beta, first[1].beta, places=1)
        self.assertAlmostEqual(first[0].beta, second[1].beta, places=6)
        self.assertAlmostEqual(first[1].beta, second[0].beta, places=6)
        self.assertAlmostEqual(mpfp.failure_probability(first), mpfp.failure_probability(second), delta=1e-20)

    def test_factor_of_two_in_the_gradient_moves_beta(self):
        one = mpfp.failure_points(linear(0.23, self.g1, 0.18, self.g2), Y)
        two = mpfp.failure_points(linear(0.23, 2 * self.g1, 0.18, self.g2), Y)
        self.assertAlmostEqual(two[0].beta, one[0].beta / 2, places=6)

    def test_nominal_below_the_margin_gives_negative_beta(self):
        sides = mpfp.failure_points(linear(0.05, self.g1, 0.18, self.g2), Y)
        self.assertLess(sides[0].beta, 0)
        self.assertGreater(mpfp.failure_probability(sides), 0.5)

    def test_margin_that_does_not_move_fails(self):
        with self.assertRaises(mpfp.EstimateError):
            mpfp.failure_points(linear(0.23, np.zeros(6), 0.18, self.g2), Y)

    def test_incomplete_batch_fails(self):
        with self.assertRaises(mpfp.EstimateError):
            mpfp.failure_points(lambda z: np.full((len(z), 2), np.nan), Y)

    def test_monte_carlo_agrees_with_the_estimate(self):
        margins = linear(0.10, self.g1, 0.09, self.g2)
        values = mpfp.monte_carlo(margins, 2000, seed=1)
        worst = values.min(axis=1)
        y = mpfp.comparison_margin(worst)
        failures = np.count_nonzero(worst < y)
        self.assertGreaterEqual(failures, 20)
        ratio = mpfp.failure_probability(mpfp.failure_points(margins, y)) / (failures / 2000)
        self.assertTrue(0.5 < ratio < 2.0, ratio)

    def test_monte_carlo_takes_the_worse_side_in_both_orders(self):
        values = mpfp.monte_carlo(linear(0.10, self.g1, 0.30, self.g2), 400, seed=3)
        swapped = mpfp.monte_carlo(linear(0.30, self.g2, 0.10, self.g1), 400, seed=3)
        self.assertTrue(np.allclose(values.min(axis=1), swapped.min(axis=1)))
        self.assertAlmostEqual(mpfp.comparison_margin(values.min(axis=1)),
                               mpfp.comparison_margin(swapped.min(axis=1)))


def step_inverter(sweep, trip, vdd=1.0, gain=2000.0):
    return np.clip(vdd / 2 - gain * (sweep - trip), 0.0, vdd)


class Butterfly(unittest.TestCase):
    sweep = np.linspace(0, 1.0, 2001)

    def test_steep_symmetric_cell_gives_half_the_supply(self):
        curve = step_inverter(self.sweep, 0.5)
        low, high = mpfp.lobe_margins(self.sweep, curve, curve)
        self.assertAlmostEqual(low, 0.5, delta=0.002)
        self.assertAlmostEqual(high, 0.5, delta=0.002)

    def test_unequal_trip_points_in_both_orders(self):
        # the half driving QB trips at Q = 0.6, the half driving Q at QB = 0.3
        q_of_qb = step_inverter(self.sweep, 0.3)
        qb_of_q = step_inverter(self.sweep, 0.6)
        low, high = mpfp.lobe_margins(self.sweep, q_of_qb, qb_of_q)
        self.assertAlmostEqual(low, 0.6, delta=0.002)
        self.assertAlmostEqual(high, 0.3, delta=0.002)
        low, high = mpfp.lobe_margins(self.sweep, qb_of_q, q_of_qb)
        self.assertAlmostEqual(low, 0.3, delta=0.002)
        self.assertAlmostEqual(high, 0.6, delta=0.002)

    def test_closed_lobe_is_negative(self):
        # both halves trip low, so only the lobe holding Q low stays open
        q_of_qb = step_inverter(self.sweep, 0.2, gain=3.0)
        qb_of_q = step_inverter(self.sweep, 0.9, gain=3.0)
        low, high = mpfp.lobe_margins(self.sweep, q_of_qb, qb_of_q)
        self.assertGreater(low, 0.1)
        self.assertLessEqual(high, 1e-6)

    def test_curve_that_is_not_monotonic_fails(self):
        curve = step_inverter(self.sweep, 0.5, gain=3.0)
        curve[1000] += 0.2
        with self.assertRaises(mpfp.EstimateError):
            mpfp.lobe_margins(self.sweep, curve, curve)


class CellNetlist(unittest.TestCase):
    def test_roles_of_the_cell(self):
        cell = mpfp.parse_cell(CELL)
        self.assertEqual(cell.storage, ("q", "qb"))
        self.assertEqual({role: device.name for role, device in cell.roles["q0"].items()},
                         {"pd": "xpd0", "pu": "xpu0", "pg": "xpg0"})
        self.assertEqual(cell.roles["q1"]["pg"].name, "xpg1")
        self.assertEqual(cell.width_parameter("pd"), "wpd")
        w, l = cell.size(cell.roles["q0"]["pu"])
        self.assertAlmostEqual(w * l, 0.15 * 0.25)

    def test_sigma_follows_area(self):
        circuit = mpfp.Circuit(spice.kit_header(), mpfp.parse_cell(CELL), 0.005, 0.004, Path("."))
        sigmas = circuit.sigmas()
        self.assertAlmostEqual(sigmas[0], 0.005 / math.sqrt(0.30 * 0.13))
        self.assertAlmostEqual(sigmas[1], 0.004 / math.sqrt(0.15 * 0.25))
        wider = circuit.sigmas({"pd": 1.20, "pu": 0.15, "pg": 0.20})
        self.assertAlmostEqual(wider[0], sigmas[0] / 2)

    def garbled(self, old, new):
        self.assertIn(old, CELL)
        with self.assertRaises(mpfp.CellError) as caught:
            mpfp.parse_cell(CELL.replace(old, new, 1))
        self.assertTrue(str(caught.exception))
        return str(caught.exception)

    def test_garbled_netlists_fail(self):
        self.assertIn("no .ends", self.garbled(".ends sram_cell", ""))
        self.assertIn("not six", self.garbled("xpg1 BLB WL QB VSS", "* xpg1 BLB WL QB VSS"))
        self.assertIn("not an sg13_lv", self.garbled("xpu1 QB Q VDD VDD sg13_lv_pmos", "xpu1 QB Q VDD VDD sg13_hv_pmos"))
        self.assertIn("no pull-down", self.garbled("xpd1 QB Q VSS VSS", "xpd1 QB QB VSS VSS"))
        self.assertIn("cannot read", self.garbled("wpd=0.30u", "wpd=0.3ou"))
        self.assertIn("not one", self.garbled(".subckt sram_cell", ".subckt sram_bitcell"))
        self.assertIn("cannot read", self.garbled("xpd0 Q QB VSS VSS", "xpd0 Q QB"))
        self.assertIn("divides by zero", self.garbled("wpd=0.30u", "wpd={0.30u/0}"))

    def test_garbled_netlist_fails_the_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text(CELL.replace("xpd1 QB Q VSS VSS", "xpd1 QB QB VSS VSS"))
            header = Path(folder) / "header.spice"
            header.write_text(spice.kit_header("ss", 105, 1.08))
            environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
            done = subprocess.run([sys.executable, str(ROOT / "model/mpfp.py"), "estimate", "--y", "0.08",
                                   "--out", folder], capture_output=True, text=True, env=environment)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("pull-down", done.stderr)
        self.assertNotIn("p_fail", done.stdout)


class Ngspice(unittest.TestCase):
    def test_missing_ngspice_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PATH": folder}):
            with self.assertRaises(spice.SpiceError) as caught:
                spice.run("* empty\n.end\n", folder, "empty")
        self.assertIn("ngspice", str(caught.exception))

    def test_series_source_shifts_the_threshold_exactly(self):
        cell = mpfp.parse_cell(CELL)
        shift = 0.030
        with tempfile.TemporaryDirectory() as folder:
            for device in (cell.roles["q0"]["pd"], cell.roles["q0"]["pu"]):
                rename = {device.drain: "d", device.gate: "g", device.source: "s", device.bulk: "b"}
                rail = "0" if device.channel == "n" else "vdd"
                lines = ["* shifted gate", spice.kit_header("tt", 27, 1.2).rstrip(),
                         ".param " + " ".join(f"{key}={value}" for key, value in cell.defaults.items()),
                         "vdd vdd 0 1.2", f"vs s {rail} 0", f"vbulk b {rail} 0", "vg g 0 0"]
                for tag, value in (("a", 0.0), ("b", shift)):
                    lines += [line.replace(" d ", f" d{tag} ")
                              for line in mpfp.shifted_device(device, rename, value, tag)]
                    lines.append(f"vd{tag} d{tag} 0 0.6")
                lines += [".control", "set wr_singlescale", "dc vg 0 1.2 0.01",
                          "wrdata shift.txt i(vda) i(vdb)", ".endc", ".end"]
                spice.run("\n".join(lines) + "\n", folder, "shift")
                table = spice.read_table(Path(folder) / "shift.txt", 2, 121)
                gate, plain, shifted = table[:, 0], np.abs(table[:, 1]), np.abs(table[:, 2])
                # the shifted device at gate v carries what the plain one carries at v - shift (n) or v + shift (p)
                moved = gate - shift if device.channel == "n" else gate + shift
                inside = (moved >= 0) & (moved <= 1.2)
                expected = np.exp(np.interp(moved[inside], gate, np.log(plain + 1e-18)))
                on = expected > 1e-9
                self.assertTrue(np.any(on))
                error = np.max(np.abs(shifted[inside][on] / expected[on] - 1))
                self.assertLess(error, 0.01, device.name)
                opposite = gate + shift if device.channel == "n" else gate - shift
                inside = (opposite >= 0) & (opposite <= 1.2)
                wrong = np.exp(np.interp(opposite[inside], gate, np.log(plain + 1e-18)))
                self.assertGreater(np.max(np.abs(shifted[inside] / wrong - 1)), 0.1)


class WidthSearch(unittest.TestCase):
    def test_ascent_finds_the_peak_on_the_grid(self):
        peak = {"pd": 0.33, "pu": 0.12, "pg": 0.21}

        def objective(sets):
            return [-100 * sum((s[r] - peak[r]) ** 2 for r in mpfp.ROLES) for s in sets]

        bounds = mpfp.Bounds(minimum=0.10, maximum=0.5, read_ratio=1.3, write_ratio=0.8, leakage=1.0)
        widths, path = mpfp.coordinate_ascent(objective, lambda sets: [0.0] * len(sets),
                                              {"pd": 0.30, "pu": 0.15, "pg": 0.20}, bounds)
        self.assertEqual(widths, peak)
        self.assertEqual(path[0]["move"], "start")

    def test_bounds_stop_the_ascent(self):
        def objective(sets):
            return [s["pu"] - s["pd"] for s in sets]

        def leakage(sets):
            return [s["pu"] * 10e-9 for s in sets]

        bounds = mpfp.Bounds(leakage=1.65e-9)
        widths, _ = mpfp.coordinate_ascent(objective, leakage, {"pd": 0.30, "pu": 0.15, "pg": 0.20}, bounds)
        self.assertAlmostEqual(widths["pd"], 0.26)
        self.assertAlmostEqual(widths["pu"], 0.16)
        bounds = mpfp.Bounds(leakage=1.55e-9)
        widths, _ = mpfp.coordinate_ascent(objective, leakage, {"pd": 0.30, "pu": 0.15, "pg": 0.20}, bounds)
        self.assertAlmostEqual(widths["pu"], 0.15)


if __name__ == "__main__":
    unittest.main()
