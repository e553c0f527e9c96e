import sys
import unittest
from dataclasses import replace
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_blocks as blocks  # noqa: E402
from model import discrete  # noqa: E402
from pllbench import BenchError  # noqa: E402

bench = blocks.model_bench
GRID = list(np.linspace(0.35, 1.4, bench.POINTS))


def bowed(p):
    """An oscillator whose runs follow the nominal set's tuning with a bow, so that a curve with points left out
    would read other operating points and gains."""
    def frequency_ghz(where, band, vctrl):
        return p.frequency(band, vctrl) / 1e9 + 0.02 * (vctrl - 0.35) ** 2
    return frequency_ghz


class Tuning(unittest.TestCase):
    """On the nominal tt set the channels need bands 1 and 2 only, part of the way up."""

    def setUp(self):
        self.p = discrete.nominal("tt")
        self.runs = []
        oscillator = bowed(self.p)

        def frequency_ghz(where, band, vctrl):
            self.runs.append((band, vctrl))
            return oscillator(where, band, vctrl)

        patch = mock.patch.object(blocks.vco_bench, "frequency_ghz", frequency_ghz)
        patch.start()
        self.addCleanup(patch.stop)
        self.whole = replace(self.p, tuning={band: bench.tuning_curve(GRID, [oscillator(None, band, v) for v in GRID])
                                             for band in range(bench.BANDS)})

    def short(self):
        every = bench.channels()
        tuning = blocks.Tuning(None, GRID)
        p = replace(self.p, tuning=tuning.curves())
        p.tuning = tuning.extend([(blocks.rule_band(p, n), n * 1e8) for n in every])
        p.tuning = tuning.extend([(bench.searched_band(p, n), n * 1e8) for n in every], blocks.KVCO_SPAN / 2)
        return p

    def test_points_and_gains_equal_the_whole_grid(self):
        p = self.short()
        for n in bench.channels():
            self.assertEqual(p.operating_point(n), self.whole.operating_point(n))
            point = bench.searched_point(p, n)
            self.assertEqual(point, bench.searched_point(self.whole, n))
            self.assertEqual(p.kvco(*point), self.whole.kvco(*point))

    def test_fewer_runs_than_the_whole_grid(self):
        self.short()
        self.assertEqual(len(self.runs), len(set(self.runs)))
        self.assertLess(len(self.runs), bench.BANDS * bench.POINTS)
        for band in range(bench.BANDS):
            self.assertIn((band, GRID[0]), self.runs)
            self.assertIn((band, GRID[1]), self.runs)

    def test_kvco_just_below_a_grid_point(self):
        vctrl = GRID[3] - 0.005
        target = self.whole.frequency(2, vctrl)
        tuning = blocks.Tuning(None, GRID)
        curves = tuning.extend([(2, target)], blocks.KVCO_SPAN / 2)
        self.assertEqual(len(curves[2][0]), 5)
        p = replace(self.p, tuning=curves)
        self.assertEqual(p.kvco(2, vctrl), self.whole.kvco(2, vctrl))

    def test_bands_in_use_stop_below_the_top(self):
        p = self.short()
        lengths = {band: len(control) for band, (control, _) in p.tuning.items()}
        self.assertEqual(lengths[0], 2)
        self.assertEqual(lengths[3], 2)
        self.assertTrue(2 < lengths[1] <= bench.POINTS)


class ShortOf(unittest.TestCase):
    curve = (np.array([0.35, 0.525, 0.70]), np.array([2.90e9, 2.92e9, 2.94e9]))

    def test_target_above_the_last_point(self):
        self.assertTrue(blocks.short_of(self.curve, 2.945e9, 7))
        self.assertFalse(blocks.short_of(self.curve, 2.939e9, 7))

    def test_target_too_close_to_the_last_point_for_kvco(self):
        # 2.939 GHz lies at 0.69125 V, within 10 mV of 0.70 V
        self.assertTrue(blocks.short_of(self.curve, 2.939e9, 7, 0.01))
        self.assertFalse(blocks.short_of(self.curve, 2.93e9, 7, 0.01))

    def test_whole_grid_is_never_short(self):
        self.assertFalse(blocks.short_of(self.curve, 2.95e9, 3, 0.01))


class RuleBand(unittest.TestCase):
    def test_rule_band_is_the_rule_s(self):
        p = discrete.nominal("tt")
        for n in bench.channels():
            self.assertEqual(blocks.rule_band(p, n), p.operating_point(n)[0])

    def test_nothing_below_fails(self):
        with self.assertRaises(BenchError):
            blocks.rule_band(discrete.nominal("tt"), 25.0)


class DtcCurve(unittest.TestCase):
    def curve(self, delays):
        def run_codes(where, name, codes, settings):
            self.assertEqual(codes, list(blocks.DTC_CODES))
            return np.asarray(delays, float), None, None, None

        with mock.patch.object(blocks.dtc_bench, "run_codes", run_codes):
            return blocks.dtc_curve(None)

    def test_straight_between_the_coarse_steps(self):
        codes = np.array(blocks.DTC_CODES)
        curve = self.curve(500e-12 + 0.62e-12 * codes + 1e-12 * (codes == 1023))
        self.assertEqual(curve.shape, (blocks.CODES,))
        self.assertAlmostEqual(curve[0], 500e-12)
        self.assertAlmostEqual(curve[64], 500e-12 + 0.62e-12 * 64)
        self.assertAlmostEqual(curve[1023], 500e-12 + 0.62e-12 * 1023 + 1e-12)

    def test_falling_or_missing_delays_fail(self):
        rising = 500e-12 + 0.62e-12 * np.array(blocks.DTC_CODES)
        for delays in (rising[::-1], np.where(np.arange(len(rising)) == 3, np.nan, rising), rising[:-1]):
            with self.assertRaises(BenchError):
                self.curve(delays)


if __name__ == "__main__":
    unittest.main()
