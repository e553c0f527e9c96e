import importlib
import sys
import unittest
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import detector_edges as edges  # noqa: E402
from pllbench import BenchError  # noqa: E402

offset = importlib.import_module("offset")

PERIOD = edges.PERIOD


def logic_wave(edges_at, width=PERIOD / 2, stop=None, slew=40e-12, vdd=1.8):
    """A logic signal high for width after each rising edge, with straight ramps of slew from 0 to vdd."""
    stop = stop or 2e-9 + 5 * PERIOD
    time = np.arange(0, stop, 1e-12)
    level = np.zeros_like(time)
    for edge in edges_at:
        level = np.maximum(level, np.clip((time - edge) / slew + 0.5, 0, 1) * np.clip((edge + width - time) / slew + 0.5, 0, 1))
    return time, level * vdd


class Plan(unittest.TestCase):
    def test_settling_changes_and_last_cycle_not_judged(self):
        plan = edges.Plan.segments(([1e-12, 2e-12], 0, 1), ([5e-12], 15, 2), ([6e-12], -15, 3))
        self.assertEqual(plan.bleeds[edges.SETTLE_CYCLES - 2:], [0, 0, 0, 0, 15, 15, -15, -15, -15])
        self.assertEqual(plan.judged[edges.SETTLE_CYCLES - 2:], [False, False, True, True, False, True, False, True, False])
        self.assertEqual(sorted(plan.errors[edges.SETTLE_CYCLES:edges.SETTLE_CYCLES + 2]), [1e-12, 2e-12])

    def test_fixed_order(self):
        first = edges.Plan.segments((edges.COARSE_GRID, 0, 7))
        second = edges.Plan.segments((edges.COARSE_GRID, 0, 7))
        self.assertEqual(first.errors, second.errors)
        self.assertNotEqual(first.errors[edges.SETTLE_CYCLES:-1], sorted(first.errors[edges.SETTLE_CYCLES:-1]))

    def test_empty_grid_fails(self):
        with self.assertRaises(BenchError):
            edges.Plan.segments(([], 0, 1))


class Sources(unittest.TestCase):
    def test_later_pad_edge_for_a_larger_error(self):
        shifts = edges.shifts([0.0, 10e-12, -5e-12], aligned=-497e-12)
        np.testing.assert_allclose(shifts, [497e-12, 507e-12, 492e-12])

    def test_shift_moves_both_pad_edges(self):
        text = edges.reference_source([0.0, 3e-12])
        times = [float(word) for word in text.split()[::2]]
        rise = edges.FIRST_RISE + PERIOD + 3e-12
        self.assertIn(round(rise * 1e15), [round(value * 1e15) for value in times])
        self.assertIn(round((rise - PERIOD / 2) * 1e15), [round(value * 1e15) for value in times])

    def test_bleed_sign_and_magnitude(self):
        text = edges.bleed_sources([0, 0, 5, -3])
        lines = {line.split()[0]: line for line in text.split("\n")}
        self.assertTrue(lines["vs0"].startswith("vs0 s0_drive 0 pwl(0 0 "))
        self.assertIn("{vdd}", lines["vs0"])
        self.assertNotIn("{vdd}", lines["vs1"].split("pwl(")[1].split()[3])
        self.assertEqual(lines["vs4"].count("{vdd}"), 1)
        launch = edges.FIRST_RISE + 3 * PERIOD - PERIOD / 4
        self.assertIn(f"{launch + edges.BIT_EDGE:.6e} {{vdd}}", lines["vs4"])

    def test_bleed_past_the_dac_fails(self):
        with self.assertRaises(BenchError):
            edges.bleed_sources([0, 16])

    def test_unknown_corner_has_no_swing(self):
        with self.assertRaises(BenchError):
            edges.swing("nokit_corner")


class Alignment(unittest.TestCase):
    def test_settled_mean(self):
        self.assertAlmostEqual(edges.settled_error([-3e-10, -4.97e-10, -4.969e-10]), -4.9695e-10)

    def test_moving_errors_fail(self):
        with self.assertRaises(BenchError):
            edges.settled_error([-4.9e-10, -4.97e-10, -4.95e-10])

    def test_missing_errors_fail(self):
        with self.assertRaises(BenchError):
            edges.settled_error([np.nan, -4.97e-10])


class Cycles(unittest.TestCase):
    def test_error_sign_and_bounds(self):
        references = 2e-9 + PERIOD * np.arange(4)
        time, dref = logic_wave(references)
        _, fdiv = logic_wave(references - 7e-12)
        errors, bounds = edges.cycles(time, dref, fdiv, 0.9, 4)
        np.testing.assert_allclose(errors, 7e-12, atol=0.05e-12)
        np.testing.assert_allclose(bounds, references + PERIOD / 2, atol=0.05e-12)

    def test_swapped_inputs_change_sign(self):
        references = 2e-9 + PERIOD * np.arange(3)
        time, dref = logic_wave(references)
        _, fdiv = logic_wave(references - 7e-12)
        errors, _ = edges.cycles(time, fdiv, dref, 0.9, 3)
        np.testing.assert_allclose(errors, -7e-12, atol=0.05e-12)

    def test_missing_edge_fails(self):
        references = 2e-9 + PERIOD * np.arange(3)
        time, dref = logic_wave(references)
        _, fdiv = logic_wave(references)
        with self.assertRaises(BenchError):
            edges.cycles(time, dref, fdiv, 0.9, 4)


class ZeroCharge(unittest.TestCase):
    def sweep(self, errors, zero=14e-12, slope=80e-6):
        errors = np.asarray(errors, float)
        return edges.Sweep(errors, (errors > 10e-12).astype(int), -slope * (errors - zero), np.zeros(len(errors), int))

    def test_known_point(self):
        zero, slope = edges.zero_charge(self.sweep(np.arange(-10, 41, 5) * 1e-12))
        self.assertAlmostEqual(zero * 1e12, 14, places=6)
        self.assertAlmostEqual(slope * 1e6, 80, places=6)

    def test_point_outside_the_errors_fails(self):
        with self.assertRaises(BenchError):
            edges.zero_charge(self.sweep(np.arange(20, 41, 5) * 1e-12))

    def test_rising_charge_fails(self):
        with self.assertRaises(BenchError):
            edges.zero_charge(self.sweep(np.arange(-10, 41, 5) * 1e-12, slope=-80e-6))

    def test_picks_a_bleed(self):
        sweep = edges.Sweep(np.array([1.0, 2.0, 3.0]), np.array([0, 1, 1]), np.array([1.0, 0.0, -1.0]), np.array([0, 15, 15]))
        np.testing.assert_allclose(sweep.at(15).errors, [2.0, 3.0])
        with self.assertRaises(BenchError):
            sweep.at(-15)

    def test_threshold_from_both_runs(self):
        both = self.sweep([0, 10e-12, 20e-12]) + self.sweep([9.5e-12, 10.5e-12])
        self.assertAlmostEqual(edges.threshold(both.errors, both.early) * 1e12, 10.25)


class Trim(unittest.TestCase):
    def test_reach_each_way(self):
        plus, minus = offset.trim_reach(14e-12, 41e-12, -12e-12)
        self.assertAlmostEqual(plus * 1e12, 26)
        self.assertAlmostEqual(minus * 1e12, -27)

    def test_swapped_bleed_fails(self):
        with self.assertRaises(BenchError):
            offset.trim_reach(14e-12, -12e-12, 41e-12)

    def test_margin_to_the_nearer_end_in_both_orders(self):
        self.assertAlmostEqual(offset.trim_margin(4e-12, 26e-12, -27e-12) * 1e12, 22)
        self.assertAlmostEqual(offset.trim_margin(-4e-12, 27e-12, -26e-12) * 1e12, 22)

    def test_offset_past_the_reach_reads_negative(self):
        self.assertAlmostEqual(offset.trim_margin(30e-12, 26e-12, -27e-12) * 1e12, -4)

    def test_missing_value_fails(self):
        with self.assertRaises(BenchError):
            offset.trim_margin(np.nan, 26e-12, -27e-12)


class EdgeFigures(unittest.TestCase):
    def test_known_transition(self):
        time, wave = logic_wave(2e-9 + PERIOD * np.arange(3), slew=50e-12)
        rise, low, high = edges.edge_figures(time, wave, 0.9)
        self.assertAlmostEqual(rise * 1e12, 30, delta=1.5)
        self.assertAlmostEqual(high, 1.8)
        self.assertAlmostEqual(low, 0.0)

    def test_flat_signal_fails(self):
        with self.assertRaises(BenchError):
            edges.edge_figures(np.arange(100) * 1e-12, np.full(100, 0.9), 0.9)


if __name__ == "__main__":
    unittest.main()
