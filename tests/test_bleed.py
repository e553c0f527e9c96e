import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bleed  # noqa: E402
from pllbench import BenchError  # noqa: E402


def first_order(levels, launches, tau, stop, step=0.05e-9, ringing=0.0):
    """A current that moves to each of levels[1:] at its launch with time constant tau, on a fine grid, with an
    optional point-to-point ringing of that amplitude such as trapezoidal integration leaves."""
    time = np.arange(0, stop + step / 2, step)
    current = np.full_like(time, levels[0])
    for before, after, launch in zip(levels[:-1], levels[1:], launches):
        later = time >= launch
        current[later] += (after - before) * (1 - np.exp(-(time[later] - launch) / tau))
    current += ringing * (-1) ** np.arange(len(time))
    return time, current


class Settling(unittest.TestCase):
    def test_first_order_step_reads_tau_ln10(self):
        for tau in (5e-9, 20e-9, 40e-9):
            with self.subTest(tau=tau):
                time, current = first_order([0.0, -15e-9], [100e-9], tau, 700e-9)
                final, settle = bleed.settling(time, current, 100e-9, 700e-9, 0.0)
                self.assertAlmostEqual(final, -15e-9, delta=0.05e-9)
                self.assertAlmostEqual(settle, tau * math.log(10), delta=0.05 * tau * math.log(10) + 1e-9)

    def test_twice_the_time_constant_is_told_apart(self):
        time, current = first_order([0.0, 15e-9], [100e-9], 40e-9, 700e-9)
        _, settle = bleed.settling(time, current, 100e-9, 700e-9, 0.0)
        self.assertGreater(settle, 1.8 * 20e-9 * math.log(10))

    def test_both_signs_and_a_step_across_zero(self):
        time, current = first_order([0.0, 15e-9, -15e-9], [100e-9, 400e-9], 10e-9, 700e-9)
        found = bleed.steps(time, current, [100e-9, 400e-9], 700e-9, 0.0)
        self.assertAlmostEqual(found[0][0], 15e-9, delta=0.01e-9)
        self.assertAlmostEqual(found[1][0], -15e-9, delta=0.01e-9)
        for _, settle in found:
            self.assertAlmostEqual(settle, 10e-9 * math.log(10), delta=1.5e-9)

    def test_ringing_from_point_to_point_is_averaged_out(self):
        time, current = first_order([0.0, -15e-9], [100e-9], 10e-9, 700e-9, ringing=8e-9)
        final, settle = bleed.settling(time, current, 100e-9, 700e-9, 0.0)
        self.assertAlmostEqual(final, -15e-9, delta=0.05e-9)
        self.assertLess(settle, 30e-9)

    def test_overshoot_counts_until_it_is_inside_the_band(self):
        time = np.linspace(0, 700e-9, 14001)
        current = np.where(time >= 100e-9, 15e-9, 0.0)
        current = current + np.where((time >= 100e-9) & (time < 150e-9), 30e-9, 0.0)
        _, settle = bleed.settling(time, current, 100e-9, 700e-9, 0.0)
        self.assertAlmostEqual(settle, 50e-9, delta=2.5e-9)

    def test_step_that_never_settles_fails(self):
        time, current = first_order([0.0, -15e-9], [100e-9], 1e-6, 700e-9)
        with self.assertRaises(BenchError):
            bleed.settling(time, current, 100e-9, 700e-9, 0.0)

    def test_step_that_never_settles_reads_its_whole_window(self):
        time, current = first_order([0.0, -15e-9, -30e-9], [100e-9, 400e-9], 1e-6, 700e-9)
        found = bleed.steps(time, current, [100e-9, 400e-9], 700e-9, 0.0)
        self.assertEqual([settle for _, settle in found], [300e-9, 300e-9])
        settle, step = bleed.worst_one_code([0, -1, -2], found)
        self.assertEqual(settle, 300e-9)
        self.assertEqual(bleed.unsettled(found, [100e-9, 400e-9], 700e-9), [0, 1])

    def test_settled_steps_are_not_listed_and_counts_must_match(self):
        time, current = first_order([0.0, 15e-9, -15e-9], [100e-9, 400e-9], 10e-9, 700e-9)
        found = bleed.steps(time, current, [100e-9, 400e-9], 700e-9, 0.0)
        self.assertEqual(bleed.unsettled(found, [100e-9, 400e-9], 700e-9), [])
        with self.assertRaises(BenchError):
            bleed.unsettled(found, [100e-9], 700e-9)

    def test_one_unsettled_step_is_the_worst_in_either_order(self):
        for slow in (0, 1):
            taus = [5e-9, 5e-9]
            taus[slow] = 1e-6
            time = np.linspace(0, 700e-9, 14001)
            current = np.zeros_like(time)
            for launch, size, tau in zip([100e-9, 400e-9], [-15e-9, -15e-9], taus):
                later = time >= launch
                current[later] += size * (1 - np.exp(-(time[later] - launch) / tau))
            found = bleed.steps(time, current, [100e-9, 400e-9], 700e-9, 0.0)
            settle, step = bleed.worst_one_code([0, -1, -2], found)
            with self.subTest(slow=slow):
                self.assertEqual(settle, 300e-9)
                self.assertEqual(step, [(0, -1), (-1, -2)][slow])

    def test_step_that_does_not_move_fails(self):
        time = np.linspace(0, 700e-9, 14001)
        with self.assertRaises(BenchError):
            bleed.settling(time, np.full_like(time, 3e-9), 100e-9, 700e-9, 3e-9)

    def test_missing_or_garbled_data_fail(self):
        time, current = first_order([0.0, -15e-9], [100e-9], 10e-9, 700e-9)
        garbled = current.copy()
        garbled[5000] = np.nan
        cases = [(time, garbled), (time[:10], current), (time[::-1], current), (time, current[:-1]), ([], [])]
        for case_time, case_current in cases:
            with self.assertRaises(BenchError):
                bleed.settling(case_time, case_current, 100e-9, 600e-9, 0.0)
        with self.assertRaises(BenchError):
            bleed.settling(time, current, 100e-9, 800e-9, 0.0)
        with self.assertRaises(BenchError):
            bleed.settling(time, current, 100e-9, 600e-9, np.nan)

    def test_launches_must_rise(self):
        time, current = first_order([0.0, 15e-9, 0.0], [100e-9, 400e-9], 10e-9, 700e-9)
        with self.assertRaises(BenchError):
            bleed.steps(time, current, [400e-9, 100e-9], 700e-9, 0.0)


class Charge(unittest.TestCase):
    def test_first_order_step_leaves_minus_step_times_tau(self):
        time, current = first_order([0.0, 15e-9], [100e-9], 20e-9, 700e-9)
        found = bleed.excess_charge(time, current, 100e-9, 700e-9, 15e-9)
        self.assertAlmostEqual(found, -15e-9 * 20e-9, delta=0.05 * 15e-9 * 20e-9)


class Worst(unittest.TestCase):
    def test_only_one_code_steps_count_in_either_order(self):
        codes = [0, -1, -2, 1, 0]
        for settles in ([5e-9, 9e-9, 50e-9, 3e-9], [9e-9, 5e-9, 50e-9, 3e-9]):
            found = [(0.0, value) for value in settles]
            settle, step = bleed.worst_one_code(codes, found)
            self.assertEqual(settle, 9e-9)
            self.assertEqual(step, (0, -1) if settles[0] == 9e-9 else (-1, -2))

    def test_crossing_zero_by_one_code_counts(self):
        settle, step = bleed.worst_one_code([1, 0, -1], [(0.0, 2e-9), (0.0, 7e-9)])
        self.assertEqual((settle, step), (7e-9, (0, -1)))

    def test_mismatched_or_empty_sequences_fail(self):
        with self.assertRaises(BenchError):
            bleed.worst_one_code([0, -1, -2], [(0.0, 1e-9)])
        with self.assertRaises(BenchError):
            bleed.worst_one_code([0, 8, -8], [(0.0, 1e-9), (0.0, 1e-9)])

    def test_equivalent_tau(self):
        self.assertAlmostEqual(bleed.equivalent_tau(23.03e-9), 10e-9, delta=0.01e-9)
        for bad in (np.nan, -1e-9):
            with self.assertRaises(BenchError):
                bleed.equivalent_tau(bad)


class Units(unittest.TestCase):
    CODES = [0, -1, -2, 1, -1, 0, 8, 7, -8]

    def currents(self, source, sink):
        return [code * (source if code > 0 else sink) for code in self.CODES]

    def test_each_side_in_either_order(self):
        for source, sink in ((15e-9, 15.6e-9), (15.6e-9, 15e-9)):
            found = bleed.units(self.CODES, self.currents(source, sink))
            np.testing.assert_allclose(found, (source, sink), rtol=1e-9)

    def test_a_dead_or_swapped_side_fails(self):
        for source, sink in ((15e-9, 0.0), (15e-9, -15e-9), (0.0, 15e-9), (15e-9, 7.5e-9)):
            with self.assertRaises(BenchError):
                bleed.units(self.CODES, self.currents(source, sink))

    def test_one_code_off_its_line_fails(self):
        currents = self.currents(15e-9, 15e-9)
        currents[2] = -15e-9
        with self.assertRaises(BenchError):
            bleed.units(self.CODES, currents)

    def test_garbled_or_one_sided_input_fails(self):
        with self.assertRaises(BenchError):
            bleed.units(self.CODES, self.currents(15e-9, 15e-9)[:-1])
        with self.assertRaises(BenchError):
            bleed.units([0, 1, 2], [0.0, 15e-9, 30e-9])
        with self.assertRaises(BenchError):
            bleed.units(self.CODES, [np.nan] * len(self.CODES))


class Sources(unittest.TestCase):
    def test_sign_and_magnitude_bits(self):
        text = bleed.code_sources([0, -1, 7, -8], [1e-6, 2e-6, 3e-6])
        lines = dict(line.split(" ", 1) for line in text.splitlines() if line.startswith("v"))

        def levels(name):
            values = lines[f"v{name}"].split("pwl(")[1].rstrip(")").split()[1::2]
            return [values[0]] + values[2::2]

        self.assertEqual(levels("s4"), ["0", "{vdd}", "0", "{vdd}"])
        self.assertEqual(levels("s0"), ["0", "{vdd}", "0"])
        self.assertEqual(levels("s3"), ["0", "{vdd}"])

    def test_codes_out_of_range_or_unmatched_launches_fail(self):
        with self.assertRaises(BenchError):
            bleed.code_sources([0, 16], [1e-6])
        with self.assertRaises(BenchError):
            bleed.code_sources([0, 1, 2], [1e-6])


if __name__ == "__main__":
    unittest.main()
