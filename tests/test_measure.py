"""Known-answer tests of benches/measure.py on waveforms built here."""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

VDD = 1.2
PERIOD = 5e-9
STEP = 10e-12


def ramp(time, start, level_from, level_to, edge=50e-12):
    share = np.clip((time - start) / edge, 0.0, 1.0)
    return level_from + (level_to - level_from) * share


def clock(time):
    phase = (time - PERIOD) % PERIOD
    rising = np.clip(phase / 50e-12, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / 50e-12, 0, 1)
    return VDD * np.where(time < PERIOD, 0.0, rising - falling)


def macro_waves(cycles, q_events, extra=None):
    """A clock with its first rising edge at 5 ns, and Q bits that step at given times: {bit: [(time, level), ...]}."""
    time = np.arange(0, (cycles + 1) * PERIOD + PERIOD, STEP)
    waves = {"time": time, "v(clk)": clock(time)}
    for bit in range(4):
        signal = np.zeros_like(time)
        for moment, level in q_events.get(bit, []):
            signal = signal + ramp(time, moment, 0.0, 1.0) * (level - signal)
        waves[f"v(q{bit})"] = signal
    waves.update(extra or {})
    return waves


def edge(cycle):
    return PERIOD + cycle * PERIOD


def write_waves(folder, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    path = Path(folder) / "waves.txt"
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.10e")
    return path


class BitsOk(unittest.TestCase):
    def test_counts_right_bits_and_catches_one_wrong(self):
        # read of data 0b0101 at cycle 2: bits 0 and 2 go high 1.5 ns after the edge, bit 3 wrongly too
        events = {0: [(edge(2) + 1.5e-9, VDD)], 2: [(edge(2) + 1.5e-9, VDD)], 3: [(edge(2) + 1.5e-9, VDD)]}
        waves = macro_waves(5, events)
        edges = measure.clock_edges(waves, VDD, 5)
        self.assertEqual(measure.bits_ok(waves, [(2, 0, 0b0101)], edges, VDD), 3)
        self.assertEqual(measure.bits_ok(waves, [(2, 0, 0b1101)], edges, VDD), 4)

    def test_a_bit_halfway_counts_as_wrong(self):
        events = {bit: [(edge(1) + 1e-9, 0.5 * VDD)] for bit in range(4)}
        waves = macro_waves(4, events)
        edges = measure.clock_edges(waves, VDD, 4)
        self.assertEqual(measure.bits_ok(waves, [(1, 0, 0xF)], edges, VDD), 0)
        self.assertEqual(measure.bits_ok(waves, [(1, 0, 0x0)], edges, VDD), 0)

    def test_a_late_bit_is_wrong(self):
        # it settles after the next rising edge
        events = {bit: [(edge(2) + 0.02e-9, VDD)] for bit in range(4)}
        waves = macro_waves(4, events)
        edges = measure.clock_edges(waves, VDD, 4)
        self.assertEqual(measure.bits_ok(waves, [(1, 0, 0xF)], edges, VDD), 0)


    def test_words_read_back(self):
        events = {0: [(edge(2) + 1.5e-9, VDD)], 3: [(edge(2) + 1.5e-9, VDD)]}
        waves = macro_waves(5, events)
        edges = measure.clock_edges(waves, VDD, 5)
        self.assertEqual(measure.read_words(waves, [(2, 7, 0x9), (1, 6, 0x0)], edges, VDD), [(2, 7, 0x9, 0x9), (1, 6, 0x0, 0x0)])
        self.assertEqual(measure.read_words(waves, [(3, 7, 0x1)], edges, VDD)[0][3], 0x9)


class Access(unittest.TestCase):
    def test_known_delay_both_orders(self):
        events = {bit: [(edge(1) + 1.0e-9 + 0.1e-9 * bit, VDD), (edge(3) + 2.0e-9, 0.0)] for bit in range(4)}
        waves = macro_waves(5, events)
        edges = measure.clock_edges(waves, VDD, 5)
        # the bit edge ramps over 50 ps, so half the supply is 25 ps after the step; the clock crosses 25 ps after its edge
        self.assertAlmostEqual(measure.access_ns(waves, [(1, 0, 0xF), (3, 0, 0x0)], edges, VDD), 2.0, places=2)
        self.assertAlmostEqual(measure.access_ns(waves, [(3, 0, 0x0), (1, 0, 0xF)], edges, VDD), 2.0, places=2)
        self.assertAlmostEqual(measure.access_ns(waves, [(1, 0, 0xF)], edges, VDD), 1.3, places=2)

    def test_wrong_direction_or_no_change_is_nan(self):
        events = {bit: [(edge(1) + 1.0e-9, VDD)] for bit in range(4)}
        waves = macro_waves(4, events)
        edges = measure.clock_edges(waves, VDD, 4)
        self.assertTrue(math.isnan(measure.access_ns(waves, [(1, 0, 0x0)], edges, VDD)))
        self.assertTrue(math.isnan(measure.access_ns(waves, [(2, 0, 0xF)], edges, VDD)))


class Energy(unittest.TestCase):
    def test_constant_current_and_the_worst_cycle_in_both_orders(self):
        waves = macro_waves(5, {})
        time = waves["time"]
        current = np.full_like(time, -1e-3)
        current[(time >= edge(3)) & (time <= edge(4))] = -2e-3
        waves["i(vdd)"] = current
        edges = measure.clock_edges(waves, VDD, 5)
        # 1 mA at 1.2 V for 5 ns is 6 pJ
        self.assertAlmostEqual(measure.energy_pj(waves, [(1, 0, 0)], edges, VDD), 6.0, delta=0.05)
        self.assertAlmostEqual(measure.energy_pj(waves, [(1, 0, 0), (3, 0, 0)], edges, VDD), 12.0, delta=0.1)
        self.assertAlmostEqual(measure.energy_pj(waves, [(3, 0, 0), (1, 0, 0)], edges, VDD), 12.0, delta=0.1)

    def test_sign_follows_the_source_convention(self):
        waves = macro_waves(4, {})
        waves["i(vdd)"] = np.full_like(waves["time"], 1e-3)
        edges = measure.clock_edges(waves, VDD, 4)
        self.assertLess(measure.energy_pj(waves, [(1, 0, 0)], edges, VDD), 0)


class IdleCurrent(unittest.TestCase):
    def quiet_waves(self, level_by_cycle):
        waves = macro_waves(5, {})
        time = waves["time"]
        current = np.full_like(time, -5e-3)
        for cycle, level in level_by_cycle.items():
            quiet = (time >= edge(cycle + 1) - 1e-9) & (time < edge(cycle + 1))
            current[quiet] = -level
        waves["i(vdd)"] = current
        return waves

    def test_quiet_end_of_cycle_in_both_orders(self):
        # 5 mA while switching, 25 and 40 uA in the last nanosecond of cycles 1 and 3
        waves = self.quiet_waves({1: 25e-6, 3: 40e-6})
        edges = measure.clock_edges(waves, VDD, 5)
        self.assertAlmostEqual(measure.idle_ua(waves, [(1, 0, 0)], edges), 25.0, delta=0.5)
        self.assertAlmostEqual(measure.idle_ua(waves, [(1, 0, 0), (3, 0, 0)], edges), 40.0, delta=0.5)
        self.assertAlmostEqual(measure.idle_ua(waves, [(3, 0, 0), (1, 0, 0)], edges), 40.0, delta=0.5)

    def test_a_coarse_time_step_is_resampled(self):
        # two points across the window only
        time = np.array([0.0, 1e-9, 4e-9, 9e-9, 20e-9])
        waves = {"time": time, "i(vdd)": np.array([-1e-3, -1e-3, -10e-6, -10e-6, -1e-3])}
        self.assertAlmostEqual(measure.idle_ua(waves, [(0, 0, 0)], np.array([0.0, 9.1e-9])), 10.0, delta=0.01)

    def test_window_outside_the_run_fails(self):
        waves = self.quiet_waves({1: 25e-6})
        edges = measure.clock_edges(waves, VDD, 5)
        with self.assertRaises(measure.MeasureError):
            measure.idle_ua(waves, [(1, 0, 0)], edges + 100e-9)


class BitlineDifference(unittest.TestCase):
    def test_difference_at_sense_enable_in_both_orders(self):
        waves = macro_waves(5, {})
        time = waves["time"]
        sae = np.zeros_like(time)
        for cycle in (1, 3):
            sae = np.maximum(sae, ramp(time, edge(cycle) + 1.2e-9, 0, VDD) - ramp(time, edge(cycle) + 2.5e-9, 0, VDD))
        extra = {"v(xdut.sae)": sae}
        for column in range(16):
            extra[f"v(xdut.bl{column})"] = np.full_like(time, VDD)
            # a bitline falling at 100 mV/ns from each edge, columns 3 and 7 at twice that
            slope = 0.2e9 if column in (3, 7) else 0.1e9
            low = VDD - slope * ((time - PERIOD) % PERIOD)
            extra[f"v(xdut.blb{column})"] = low
        waves.update(extra)
        edges = measure.clock_edges(waves, VDD, 5)
        smallest, largest = measure.bl_diff_mv(waves, [(1, 3, 0xF), (3, 3, 0xF)], edges, VDD)
        self.assertAlmostEqual(smallest, 122.5, delta=1.5)
        self.assertAlmostEqual(largest, 245.0, delta=3.0)
        smallest, largest = measure.bl_diff_mv(waves, [(3, 3, 0xF), (1, 3, 0xF)], edges, VDD)
        self.assertAlmostEqual(smallest, 122.5, delta=1.5)

    def test_no_sense_enable_fails(self):
        waves = macro_waves(4, {}, {"v(xdut.sae)": None})
        waves["v(xdut.sae)"] = np.zeros_like(waves["time"])
        edges = measure.clock_edges(waves, VDD, 4)
        with self.assertRaises(measure.MeasureError):
            measure.bl_diff_mv(waves, [(1, 3, 0xF)], edges, VDD)


class WordlineAtSense(unittest.TestCase):
    def sense_waves(self, wordline_end_ns):
        """SAE rising 0.6 ns after each edge; row 15's wordline high from 0.3 ns to the given time of each cycle."""
        waves = macro_waves(6, {})
        time = waves["time"]
        sae = np.zeros_like(time)
        wordline = np.zeros_like(time)
        for cycle, end in wordline_end_ns.items():
            sae = np.maximum(sae, ramp(time, edge(cycle) + 0.6e-9, 0, VDD) - ramp(time, edge(cycle) + 2.5e-9, 0, VDD))
            wordline = np.maximum(wordline, ramp(time, edge(cycle) + 0.3e-9, 0, VDD, edge=0.1e-9)
                                  - ramp(time, edge(cycle) + end * 1e-9, 0, VDD, edge=0.1e-9))
        waves["v(xdut.sae)"] = sae
        waves["v(xdut.wl15)"] = wordline
        return waves

    def test_down_and_still_high_in_both_orders(self):
        # cycle 1 ends its wordline at 0.45 ns, down by SAE; cycle 3 only at 0.6 ns, a quarter of the way down when SAE
        # crosses half the supply 25 ps later
        waves = self.sense_waves({1: 0.45, 3: 0.6})
        edges = measure.clock_edges(waves, VDD, 6)
        self.assertAlmostEqual(measure.wordline_at_sense_mv(waves, [(1, 63, 0xF)], edges, VDD), 0.0, delta=1.0)
        self.assertAlmostEqual(measure.wordline_at_sense_mv(waves, [(1, 63, 0xF), (3, 62, 0x0)], edges, VDD), 900.0, delta=15.0)
        self.assertAlmostEqual(measure.wordline_at_sense_mv(waves, [(3, 62, 0x0), (1, 63, 0xF)], edges, VDD), 900.0, delta=15.0)

    def test_missing_wordline_fails(self):
        waves = self.sense_waves({1: 0.45})
        edges = measure.clock_edges(waves, VDD, 6)
        with self.assertRaises(measure.MeasureError):
            measure.wordline_at_sense_mv(waves, [(1, 3, 0xF)], edges, VDD)


class BitlineSwing(unittest.TestCase):
    def swing_waves(self, drops):
        """Bitlines that fall linearly for 1 ns from 0.3 ns after the edge, as the wordline rises, and are restored at the
        falling edge."""
        waves = macro_waves(6, {})
        time = waves["time"]
        for column in range(16):
            for name in (f"v(xdut.bl{column})", f"v(xdut.blb{column})"):
                waves[name] = np.full_like(time, VDD)
        for cycle, (column, drop) in drops.items():
            fall = ramp(time, edge(cycle) + 0.3e-9, 0, drop, edge=1e-9) - ramp(time, edge(cycle) + 2.5e-9, 0, drop)
            waves[f"v(xdut.blb{column})"] = waves[f"v(xdut.blb{column})"] - fall
        return waves

    def test_largest_drop_in_both_orders(self):
        # 0.12 V on BLB3 in cycle 1, 0.25 V on the half-selected BLB0 in cycle 3
        waves = self.swing_waves({1: (3, 0.12), 3: (0, 0.25)})
        edges = measure.clock_edges(waves, VDD, 6)
        self.assertAlmostEqual(measure.bl_swing_mv(waves, [(1, 3, 0), (3, 3, 0)], edges), 250.0, delta=1.0)
        self.assertAlmostEqual(measure.bl_swing_mv(waves, [(3, 3, 0), (1, 3, 0)], edges), 250.0, delta=1.0)
        self.assertAlmostEqual(measure.bl_swing_mv(waves, [(1, 3, 0)], edges), 120.0, delta=1.0)

    def test_a_cycle_without_reads_is_not_counted(self):
        waves = self.swing_waves({2: (5, 0.4)})
        edges = measure.clock_edges(waves, VDD, 6)
        self.assertAlmostEqual(measure.bl_swing_mv(waves, [(1, 3, 0), (3, 3, 0)], edges), 0.0, delta=0.5)

    def test_missing_bitline_fails(self):
        waves = self.swing_waves({1: (3, 0.12)})
        del waves["v(xdut.bl9)"]
        edges = measure.clock_edges(waves, VDD, 6)
        with self.assertRaises(measure.MeasureError):
            measure.bl_swing_mv(waves, [(1, 3, 0)], edges)


class Calibration(unittest.TestCase):
    def calibration_waves(self, trim_change_after_edge, done_edge=9):
        waves = macro_waves(12, {})
        time = waves["time"]
        waves["v(rst_n)"] = ramp(time, edge(1) + 3.5e-9, 0, VDD)
        waves["v(done)"] = ramp(time, edge(done_edge) + 2.6e-9, 0, VDD)
        sae = np.zeros_like(time)
        for cycle in range(12):
            sae = np.maximum(sae, ramp(time, edge(cycle) + 1.0e-9, 0, VDD) - ramp(time, edge(cycle) + 2.5e-9, 0, VDD))
        waves["v(sae)"] = sae
        for name in measure.enable_names():
            waves[name] = np.zeros_like(time)
        # one enable rises after the falling edge of cycle 4 and falls after that of cycle 6
        waves["v(en_one2_1)"] = ramp(time, edge(4) + trim_change_after_edge, 0, VDD) - ramp(time, edge(6) + trim_change_after_edge, 0, VDD)
        return waves

    def test_setup_from_the_last_trim_change(self):
        # a change 2.6 ns after an edge settles 25 ps later at half the supply; SAE crosses 1.025 ns after the next edge
        waves = self.calibration_waves(2.6e-9)
        self.assertAlmostEqual(measure.trim_setup_ns(waves, VDD), 5.0 - 2.6 + 1.0, places=2)

    def test_late_trim_is_caught(self):
        waves = self.calibration_waves(5.6e-9)
        self.assertAlmostEqual(measure.trim_setup_ns(waves, VDD), 0.4, places=2)

    def test_missing_enable_fails(self):
        waves = self.calibration_waves(2.6e-9)
        del waves["v(en_zero3_half)"]
        with self.assertRaises(measure.MeasureError):
            measure.trim_setup_ns(waves, VDD)

    def test_cycles_from_release_to_done(self):
        # released after edge 1, done after edge 9: edges 2 to 9 are eight
        self.assertEqual(measure.calibration_cycles(self.calibration_waves(2.6e-9), VDD), 8)
        self.assertEqual(measure.calibration_cycles(self.calibration_waves(2.6e-9, done_edge=4), VDD), 3)

    def test_a_second_release_counts_from_itself(self):
        waves = self.calibration_waves(2.6e-9, done_edge=4)
        time = waves["time"]
        # reset again over edges 6 and 7, released after edge 7, DONE back at edge 12
        waves["v(rst_n)"] = waves["v(rst_n)"] - ramp(time, edge(6) - 1e-9, 0.0, VDD) + ramp(time, edge(7) + 1e-9, 0.0, VDD)
        waves["v(done)"] = waves["v(done)"] - ramp(time, edge(6) - 1e-9, 0.0, VDD) + ramp(time, edge(12) + 2.5e-9, 0.0, VDD)
        self.assertEqual(measure.calibration_cycles(waves, VDD), 5)

    def test_done_never_rising_is_nan(self):
        waves = self.calibration_waves(2.6e-9)
        waves["v(done)"] = np.zeros_like(waves["time"])
        self.assertTrue(math.isnan(measure.calibration_cycles(waves, VDD)))


class PowerDown(unittest.TestCase):
    def sleep_waves(self, sleep_from, sleep_to, done_at, bias_asleep=0.02):
        time = np.arange(0, 20 * PERIOD, STEP)
        sleep = ramp(time, sleep_from, 0.0, VDD) - ramp(time, sleep_to, 0.0, VDD)
        done = VDD - ramp(time, sleep_from, 0.0, VDD) + (ramp(time, done_at, 0.0, VDD) if done_at else 0.0)
        bias = (0.5 - ramp(time, sleep_from, 0.0, 0.5 - bias_asleep, edge=2e-9)
                + ramp(time, sleep_to + 0.2e-9, 0.0, 0.5 - bias_asleep, edge=2e-9))
        return {"time": time, "v(clk)": clock(time), "v(sleep)": sleep, "v(done)": done, "v(trim_bias)": bias}

    def test_wake_from_the_edge_that_takes_pd_low(self):
        # SLEEP falls after the edge at 35 ns, DONE rises at 57.5 ns: 22.5 ns
        asleep, wake = measure.power_down(self.sleep_waves(12.5e-9, 37.5e-9, 57.5e-9), VDD)
        self.assertAlmostEqual(wake, 22.5, delta=0.05)
        self.assertAlmostEqual(asleep, 20.0, delta=0.5)
        _, wake = measure.power_down(self.sleep_waves(12.5e-9, 37.5e-9, 97.5e-9), VDD)
        self.assertAlmostEqual(wake, 62.5, delta=0.05)

    def test_bias_left_on_shows(self):
        asleep, _ = measure.power_down(self.sleep_waves(12.5e-9, 37.5e-9, 57.5e-9, bias_asleep=0.45), VDD)
        self.assertAlmostEqual(asleep, 450.0, delta=0.5)

    def test_a_glitch_before_the_clock_is_not_a_power_down(self):
        waves = self.sleep_waves(12.5e-9, 37.5e-9, 57.5e-9)
        time = waves["time"]
        waves["v(sleep)"] = waves["v(sleep)"] + ramp(time, 0.1e-9, 0.0, VDD) - ramp(time, 0.5e-9, 0.0, VDD)
        _, wake = measure.power_down(waves, VDD)
        self.assertAlmostEqual(wake, 22.5, delta=0.05)

    def test_done_never_back_is_nan(self):
        _, wake = measure.power_down(self.sleep_waves(12.5e-9, 37.5e-9, None), VDD)
        self.assertTrue(math.isnan(wake))

    def test_no_sleep_fails(self):
        waves = self.sleep_waves(12.5e-9, 37.5e-9, 57.5e-9)
        waves["v(sleep)"] = np.zeros_like(waves["time"])
        with self.assertRaises(measure.MeasureError):
            measure.power_down(waves, VDD)
        del waves["v(sleep)"]
        with self.assertRaises(measure.MeasureError):
            measure.power_down(waves, VDD)


class OffsetCommand(unittest.TestCase):
    """The offset measure through its command, on a run with a power-down and on one without."""

    def offset_waves(self, power_down):
        waves = macro_waves(20, {})
        time = waves["time"]
        waves["v(rst_n)"] = ramp(time, edge(1) + 3.5e-9, 0, VDD)
        done = ramp(time, edge(9) + 2.6e-9, 0, VDD)
        sleep = np.zeros_like(time)
        bias = np.full_like(time, 0.5)
        if power_down:
            # SLEEP from 2.5 ns after edge 10 to 2.5 ns after edge 12, DONE back 2.5 ns after edge 16
            sleep = ramp(time, edge(10) + 2.5e-9, 0, VDD) - ramp(time, edge(12) + 2.5e-9, 0, VDD)
            done = done - ramp(time, edge(10) + 2.5e-9, 0, VDD) + ramp(time, edge(16) + 2.5e-9, 0, VDD)
            bias = bias - ramp(time, edge(10) + 2.5e-9, 0, 0.48, edge=2e-9) + ramp(time, edge(12) + 2.7e-9, 0, 0.48, edge=2e-9)
        sae = np.zeros_like(time)
        for cycle in range(20):
            sae = np.maximum(sae, ramp(time, edge(cycle) + 1.0e-9, 0, VDD) - ramp(time, edge(cycle) + 2.5e-9, 0, VDD))
        waves.update({"v(done)": done, "v(sleep)": sleep, "v(trim_bias)": bias, "v(sae)": sae})
        for name in measure.enable_names():
            waves[name] = np.zeros_like(time)
        waves["v(en_one2_1)"] = ramp(time, edge(4) + 2.6e-9, 0, VDD)
        return waves

    def run_offset(self, waves):
        with tempfile.TemporaryDirectory() as folder:
            path = write_waves(folder, waves)
            return subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "offset", "--waves", str(path),
                                   "--vdd", str(VDD)], capture_output=True, text=True)

    def figures(self, done):
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}

    def test_power_down_figures(self):
        done = self.run_offset(self.offset_waves(power_down=True))
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = self.figures(done)
        # the wake runs from edge 12, the last before SLEEP falls, to DONE 2.5 ns after edge 16
        self.assertAlmostEqual(figures["wake_ns"], 22.5, delta=0.05)
        self.assertAlmostEqual(figures["sleep_bias_mv"], 20.0, delta=0.5)
        self.assertEqual(figures["calibration_cycles"], 8)
        self.assertAlmostEqual(figures["trim_setup_ns"], 5.0 - 2.6 + 1.0, places=1)

    def test_no_power_down_prints_no_wake(self):
        done = self.run_offset(self.offset_waves(power_down=False))
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = self.figures(done)
        self.assertNotIn("wake_ns", figures)
        self.assertNotIn("sleep_bias_mv", figures)
        self.assertEqual(figures["calibration_cycles"], 8)
        self.assertIn("no power-down", done.stdout)

    def test_missing_sleep_fails(self):
        waves = self.offset_waves(power_down=True)
        del waves["v(sleep)"]
        done = self.run_offset(waves)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("v(sleep)", done.stderr)


class Standby(unittest.TestCase):
    def current_waves(self, asleep_ua, awake_ua=50.0):
        # the source's current is negative while the macro draws; the power-down holds edges 4 to 8
        time = np.arange(0, 12 * PERIOD, STEP)
        inside = (time >= edge(4)) & (time < edge(9) + PERIOD / 2)
        current = -np.where(inside, asleep_ua, awake_ua) * 1e-6
        return {"time": time, "v(clk)": clock(time), "i(vdd)": current}

    def test_mean_over_the_power_down(self):
        waves = self.current_waves(2.0)
        edges = measure.crossings(waves["time"], waves["v(clk)"], VDD / 2)
        header = {"sleep_first_cycle": 4, "sleep_last_cycle": 8}
        self.assertAlmostEqual(measure.standby_ua(waves, header, edges), 2.0, delta=0.01)

    def test_uneven_current_is_averaged(self):
        waves = self.current_waves(1.0)
        waves["i(vdd)"] = np.where(waves["time"] >= edge(7), -3e-6, waves["i(vdd)"])
        edges = measure.crossings(waves["time"], waves["v(clk)"], VDD / 2)
        header = {"sleep_first_cycle": 4, "sleep_last_cycle": 8}
        # edges 6 to 9: one cycle at 1 uA, two at 3 uA
        self.assertAlmostEqual(measure.standby_ua(waves, header, edges), 7.0 / 3.0, delta=0.01)

    def test_no_power_down_in_the_expect_fails(self):
        waves = self.current_waves(2.0)
        edges = measure.crossings(waves["time"], waves["v(clk)"], VDD / 2)
        with self.assertRaises(measure.MeasureError):
            measure.standby_ua(waves, {"period_ns": 5.0}, edges)
        with self.assertRaises(measure.MeasureError):
            measure.standby_ua(waves, {"sleep_first_cycle": 4, "sleep_last_cycle": 5}, edges)

    def test_window_outside_the_run_fails(self):
        waves = self.current_waves(2.0)
        with self.assertRaises(measure.MeasureError):
            measure.mean_current_ua(waves, 10e-9, 100e-9)


class BadInput(unittest.TestCase):
    def run_cli(self, folder, waves_text, expect_text):
        Path(folder, "waves.txt").write_text(waves_text)
        Path(folder, "x.expect").write_text(expect_text)
        return subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "bits", "--waves", f"{folder}/waves.txt",
                               "--expect", f"{folder}/x.expect", "--vdd", str(VDD)], capture_output=True, text=True)

    def test_whole_run_through_the_command(self):
        events = {0: [(edge(2) + 1.5e-9, VDD)]}
        with tempfile.TemporaryDirectory() as folder:
            write_waves(folder, macro_waves(4, events))
            Path(folder, "x.expect").write_text("# period_ns 5.0 first_edge_ns 5.0 cycles 4\n2 0 1\n")
            done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "bits", "--waves", f"{folder}/waves.txt",
                                   "--expect", f"{folder}/x.expect", "--vdd", str(VDD)], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("bits_ok = 4", done.stdout)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "bits", "--waves", f"{folder}/none.txt",
                                   "--expect", f"{folder}/none.expect", "--vdd", "1.2"], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("none.txt", done.stderr)

    def test_garbled_number(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_cli(folder, "time v(clk)\n0 0\n1e-9 x1.2\n2e-9 0\n", "# period_ns 5.0 cycles 1\n0 0 1\n")
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("unreadable", done.stderr)

    def test_short_row(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_cli(folder, "time v(clk) v(q0)\n0 0 0\n1e-9 1.2\n2e-9 0 0\n", "# period_ns 5.0 cycles 1\n0 0 1\n")
            self.assertNotEqual(done.returncode, 0)

    def test_garbled_expect(self):
        with tempfile.TemporaryDirectory() as folder:
            write_waves(folder, macro_waves(4, {}))
            Path(folder, "x.expect").write_text("# period_ns 5.0 cycles 4\n2 zero 1\n")
            done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "bits", "--waves", f"{folder}/waves.txt",
                                   "--expect", f"{folder}/x.expect", "--vdd", str(VDD)], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("unreadable line", done.stderr)

    def test_too_few_edges(self):
        with tempfile.TemporaryDirectory() as folder:
            write_waves(folder, macro_waves(2, {}))
            Path(folder, "x.expect").write_text("# period_ns 5.0 first_edge_ns 5.0 cycles 9\n1 0 1\n")
            done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "bits", "--waves", f"{folder}/waves.txt",
                                   "--expect", f"{folder}/x.expect", "--vdd", str(VDD)], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("rising clock edges", done.stderr)


if __name__ == "__main__":
    unittest.main()
