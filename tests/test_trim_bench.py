"""Known-answer tests of the search in benches/trim.sp, run on ideal stand-ins of its blocks."""

import unittest
from pathlib import Path

from tests import stand_in

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "trim.sp"
STAND_IN = ROOT / "tests" / "cases" / "sa_ideal.sp"


def run_bench(parameters=None, stand_in_text=None, passes=1):
    """Run the trim bench on the stand-ins through ngspice and return its printed figures."""
    model = stand_in.with_parameters(stand_in_text if stand_in_text is not None else STAND_IN.read_text(), parameters)
    # what signoff puts after the title: the supply and the kit's wire load, here ideal
    return stand_in.run_deck(BENCH, model, "sa.sp",
                             [".subckt cparasitic a b c=1f", "c1 a b {c}", ".ends cparasitic"],
                             [("trim_passes", passes)])


class TrimBenchTest(unittest.TestCase):

    def test_known_offset_and_step(self):
        figures = run_bench()
        self.assertAlmostEqual(figures["span_mv"], 60.0, delta=0.3)
        self.assertAlmostEqual(figures["lsb_mv"], 4.0, delta=0.02)
        self.assertAlmostEqual(figures["first_step_mv"], 4.0, delta=0.2)
        self.assertAlmostEqual(figures["offset_mv"], 3.0, delta=0.1)
        self.assertEqual(figures["trim4_favours_zero"], 1.0)
        self.assertNotIn("worst_step_lsb", figures)

    def test_span_is_the_smaller_side_in_both_orders(self):
        for plus, minus in (("4m", "5m"), ("5m", "4m")):
            with self.subTest(plus=plus, minus=minus):
                figures = run_bench({"sa_step_plus": plus, "sa_step_minus": minus})
                self.assertAlmostEqual(figures["span_mv"], 60.0, delta=0.3)
                self.assertAlmostEqual(figures["lsb_mv"], 4.5, delta=0.02)
                self.assertAlmostEqual(figures["first_step_mv"], float(plus[0]), delta=0.2)

    def test_every_pass_gives_the_steps_and_decision_points(self):
        figures = run_bench(passes=4)
        self.assertAlmostEqual(figures["span_mv"], 60.0, delta=0.3)
        self.assertLess(figures["worst_step_lsb"], 0.05)
        for name in ("sign_point_lsb", "round_plus_lsb", "round_minus_lsb"):
            self.assertAlmostEqual(figures[name], 0.5, delta=0.05, msg=name)

    def test_weak_half_leg_moves_the_decision_points(self):
        # the sign is decided with the half leg alone, the last bit with a unit less the half leg
        figures = run_bench({"sa_half": "0.25"}, passes=4)
        self.assertAlmostEqual(figures["sign_point_lsb"], 0.25, delta=0.05)
        self.assertAlmostEqual(figures["round_plus_lsb"], 0.75, delta=0.05)
        self.assertAlmostEqual(figures["round_minus_lsb"], 0.75, delta=0.05)

    def test_short_top_bit_shows_as_a_step_error(self):
        # bit 3 worth 7 units: the steps 7 to 8 and -8 to -7 are empty, one LSB short
        figures = run_bench({"sa_weight3": "7"}, passes=4)
        self.assertAlmostEqual(figures["lsb_mv"], 28 * 4.0 / 30, delta=0.02)
        self.assertAlmostEqual(figures["worst_step_lsb"], 1.0, delta=0.05)

    def test_swapped_sign_gives_a_negative_span(self):
        figures = run_bench({"sa_sign": "-1"})
        self.assertAlmostEqual(figures["span_mv"], -60.0, delta=0.3)
        self.assertAlmostEqual(figures["first_step_mv"], -4.0, delta=0.2)
        self.assertEqual(figures["trim4_favours_zero"], 0.0)

    def test_offset_outside_the_search_prints_nothing(self):
        figures = run_bench({"sa_offset": "150m"})
        self.assertNotIn("span_mv", figures)
        self.assertNotIn("lsb_mv", figures)

    def test_garbled_stand_in_prints_nothing(self):
        garbled = STAND_IN.read_text().replace(".ends sram_sa", "")
        figures = run_bench(stand_in_text=garbled)
        self.assertNotIn("span_mv", figures)

    def test_missing_stand_in_prints_nothing(self):
        figures = run_bench(stand_in_text="* nothing here\n")
        self.assertNotIn("span_mv", figures)


if __name__ == "__main__":
    unittest.main()
