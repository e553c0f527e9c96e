import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dtc  # noqa: E402
from pllbench import BenchError  # noqa: E402

PERIOD = 10e-9
EDGE = 100e-12


def square(time, rising, width, vdd=1.8):
    """A clock with linear 100 ps edges that rises at each given time and falls width later."""
    wave = np.zeros_like(time)
    for start in rising:
        up = np.clip((time - start) / EDGE, 0, 1)
        down = np.clip((time - start - width) / EDGE, 0, 1)
        wave += vdd * (up - down)
    return wave


class EdgeDelays(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 4 * PERIOD, 400001)
        self.starts = 1e-9 + PERIOD * np.arange(4)
        self.delays = np.array([650e-12, 651.5e-12, 900e-12, 1300e-12])
        self.start = square(self.time, self.starts, PERIOD / 2)
        self.stop = square(self.time, self.starts + self.delays, 2e-9)

    def test_known_delays(self):
        found = dtc.edge_delays(self.time, self.start, self.stop, 0.9, PERIOD)
        np.testing.assert_allclose(found, self.delays, atol=1e-15)

    def test_falling_output_edges_are_not_taken(self):
        # an inverted output falls at the given delays and rises 2 ns later
        found = dtc.edge_delays(self.time, self.start, 1.8 - self.stop, 0.9, PERIOD)
        np.testing.assert_allclose(found, self.delays + 2e-9, atol=1e-15)

    def test_missing_output_edge_fails(self):
        stop = square(self.time, (self.starts + self.delays)[[0, 1, 3]], 2e-9)
        with self.assertRaises(BenchError):
            dtc.edge_delays(self.time, self.start, stop, 0.9, PERIOD)

    def test_glitch_fails(self):
        stop = self.stop + square(self.time, [self.starts[2] + 3e-9], 0.3e-9)
        with self.assertRaises(BenchError):
            dtc.edge_delays(self.time, self.start, stop, 0.9, PERIOD)

    def test_garbled_waveform_fails(self):
        stop = self.stop.copy()
        stop[1000] = np.nan
        with self.assertRaises(BenchError):
            dtc.edge_delays(self.time, self.start, stop, 0.9, PERIOD)
        with self.assertRaises(BenchError):
            dtc.edge_delays(self.time, np.zeros_like(self.time), self.stop, 0.9, PERIOD)


class CurveSummary(unittest.TestCase):
    def setUp(self):
        self.codes = np.arange(1024)
        self.line = 700e-12 + 0.5e-12 * self.codes

    def test_straight_line(self):
        summary = dtc.curve_summary(self.line)
        self.assertAlmostEqual(summary["range"], 511.5e-12, delta=1e-18)
        self.assertAlmostEqual(summary["lsb"], 0.5e-12, delta=1e-20)
        self.assertAlmostEqual(summary["max_step"], 0.5e-12, delta=1e-18)
        self.assertAlmostEqual(summary["inl"], 0.0, delta=1e-18)
        self.assertAlmostEqual(summary["delay0"], 700e-12, delta=1e-18)

    def test_delay_that_falls_with_code_has_negative_range(self):
        summary = dtc.curve_summary(self.line[::-1])
        self.assertAlmostEqual(summary["range"], -511.5e-12, delta=1e-18)

    def test_worst_step_in_either_order(self):
        first = self.line.copy()
        first[100:] += 2.5e-12
        first[700:] += 1.5e-12
        second = self.line.copy()
        second[100:] += 1.5e-12
        second[700:] += 2.5e-12
        for curve in (first, second):
            self.assertAlmostEqual(dtc.curve_summary(curve)["max_step"], 3.0e-12, delta=1e-18)

    def test_backward_step_counts(self):
        curve = self.line.copy()
        curve[300:] -= 3.5e-12
        self.assertAlmostEqual(dtc.curve_summary(curve)["max_step"], 3.0e-12, delta=1e-18)
        curve[600:] += 1.5e-12
        self.assertAlmostEqual(dtc.curve_summary(curve)["max_step"], 3.0e-12, delta=1e-18)

    def test_inl_of_a_bow(self):
        curve = self.line + 0.8e-12 * np.sin(np.pi * self.codes / 1023)
        self.assertAlmostEqual(dtc.curve_summary(curve)["inl"], 0.8e-12, delta=1e-15)
        self.assertAlmostEqual(dtc.curve_summary(self.line - (curve - self.line))["inl"], 0.8e-12, delta=1e-15)

    def test_garbled_curve_fails(self):
        broken = self.line.copy()
        broken[512] = np.nan
        with self.assertRaises(BenchError):
            dtc.curve_summary(broken)
        with self.assertRaises(BenchError):
            dtc.curve_summary(self.line[:2])
        with self.assertRaises(BenchError):
            dtc.curve_summary([])


class CheckError(unittest.TestCase):
    def test_common_offset_is_ignored(self):
        sweep = np.array([700e-12, 955e-12, 1211e-12])
        self.assertAlmostEqual(dtc.check_error(sweep, sweep + 0.3e-12), 0.0, delta=1e-18)

    def test_largest_disagreement_in_either_order(self):
        sweep = np.array([700e-12, 955e-12, 1211e-12])
        self.assertAlmostEqual(dtc.check_error(sweep, sweep + [0, 0.05e-12, -0.12e-12]), 0.12e-12, delta=1e-18)
        self.assertAlmostEqual(dtc.check_error(sweep, sweep + [0, -0.12e-12, 0.05e-12]), 0.12e-12, delta=1e-18)

    def test_mismatched_runs_fail(self):
        with self.assertRaises(BenchError):
            dtc.check_error([1e-9, 2e-9], [1e-9])
        with self.assertRaises(BenchError):
            dtc.check_error([1e-9, np.nan], [1e-9, 2e-9])


class CodeSources(unittest.TestCase):
    def test_bits_change_after_the_falling_edge(self):
        text = dtc.code_sources([0, 1, 3, 2])
        first = dtc.FIRST_FALL + dtc.PERIOD + dtc.LAUNCH
        self.assertIn(f"vc0 drive0 0 pwl(0.000000e+00 0 {first:.6e} 0 {first + dtc.BIT_EDGE:.6e} {{vdd}}", text)
        third = dtc.FIRST_FALL + 3 * dtc.PERIOD + dtc.LAUNCH
        self.assertIn(f"{third:.6e} {{vdd}} {third + dtc.BIT_EDGE:.6e} 0)", text)
        self.assertIn("vc9 drive9 0 pwl(0.000000e+00 0)", text)



class DeckParts(unittest.TestCase):
    def test_sweep_load_is_the_clock_inverter_pair(self):
        lines = dtc.load_lines(False).splitlines()
        self.assertEqual(len(lines), 4)
        gates = [line.split()[2] for line in lines]
        self.assertEqual(gates.count("out"), 2)
        self.assertNotIn("dfrtp", dtc.load_lines(False))
        self.assertIn("xpfd vdd 0 out div", dtc.load_lines(True))

    def test_unused_bias_outputs_take_resistors(self):
        lines = dtc.bias_lines().splitlines()
        loaded = {line.split()[1] for line in lines if line.startswith("rload_")}
        self.assertEqual(loaded, {"ib_vco", "ib_cp", "ib_div", "ib_buf"})
        self.assertFalse(any("ib_dtc" in line for line in lines if not line.startswith("xbias")))

class LoopCodes(unittest.TestCase):
    def test_known_codes(self):
        self.assertEqual(dtc.loop_codes(4096, 553, 5), [553, 518, 484, 449, 415])
        self.assertEqual(dtc.loop_codes(24248, 553, 4), [553, 348, 144, 492])

    def test_carry_wraps_the_content(self):
        codes = dtc.loop_codes(4096, 553, 18)
        self.assertEqual(codes[15:], [35, 553, 518])

    def test_clipped_at_1023(self):
        self.assertEqual(dtc.loop_codes(32768, 1100, 3), [1023, 550, 1023])

    def test_impossible_words_fail(self):
        for frac, gain, count in ((65536, 553, 4), (-1, 553, 4), (4096, 2048, 4), (4096, 553, 0)):
            with self.assertRaises(BenchError):
                dtc.loop_codes(frac, gain, count)


class LoopGain(unittest.TestCase):
    def test_period_in_lsbs(self):
        # 1 / 2.90625 GHz is 344.09 ps and 1 / 2.9370 GHz is 340.48 ps
        self.assertEqual(dtc.loop_gain(4096, 0.622e-12), 553)
        self.assertEqual(dtc.loop_gain(24248, 0.403e-12), 845)

    def test_bad_lsb_fails(self):
        for lsb in (0.0, -0.6e-12, np.nan, 1e-9, 0.1e-12):
            with self.assertRaises(BenchError):
                dtc.loop_gain(4096, lsb)


class HistoryError(unittest.TestCase):
    def setUp(self):
        self.curve = 1000e-12 + 0.6e-12 * np.arange(1024)
        self.codes = [3, 700, 5, 700]

    def test_known_difference(self):
        delays = self.curve[self.codes] + np.array([0.0, 0.15e-12, -0.05e-12, 0.02e-12])
        self.assertAlmostEqual(dtc.history_error(self.codes, delays, self.curve), 0.15e-12, delta=1e-18)

    def test_largest_in_either_order_and_sign(self):
        for offsets in ([0.0, -0.05e-12, 0.15e-12, 0.0], [0.15e-12, 0.0, 0.0, -0.05e-12], [0.0, 0.0, -0.15e-12, 0.05e-12]):
            delays = self.curve[self.codes] + np.array(offsets)
            self.assertAlmostEqual(dtc.history_error(self.codes, delays, self.curve), 0.15e-12, delta=1e-18)

    def test_common_offset_is_not_removed(self):
        delays = self.curve[self.codes] + 0.3e-12
        self.assertAlmostEqual(dtc.history_error(self.codes, delays, self.curve), 0.3e-12, delta=1e-18)

    def test_garbled_runs_fail(self):
        delays = self.curve[self.codes]
        with self.assertRaises(BenchError):
            dtc.history_error([3, 700, 5, 1024], delays, self.curve)
        with self.assertRaises(BenchError):
            dtc.history_error([3, 700, 5, -1], delays, self.curve)
        with self.assertRaises(BenchError):
            dtc.history_error(self.codes, delays[:3], self.curve)
        with self.assertRaises(BenchError):
            dtc.history_error([3.0, 700.0, 5.0, 700.0], delays, self.curve)
        with self.assertRaises(BenchError):
            dtc.history_error([], [], self.curve)
        broken = delays.copy()
        broken[1] = np.nan
        with self.assertRaises(BenchError):
            dtc.history_error(self.codes, broken, self.curve)


if __name__ == "__main__":
    unittest.main()
