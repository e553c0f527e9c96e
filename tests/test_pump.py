import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402
from pllbench import BenchError  # noqa: E402

FREF = 100e6
PERIOD = 1 / FREF


def ripple(amplitudes, cycles=6, points=400, drift=0.0):
    """vctrl around 0.9 V with the given harmonic amplitudes and a straight drift in V a cycle."""
    time = np.arange(cycles * points + 1) * PERIOD / points
    wave = 0.9 + drift * time / PERIOD
    for n, amplitude in enumerate(amplitudes, start=1):
        wave = wave + amplitude * np.sin(2 * np.pi * n * FREF * time + 0.4 * n)
    return time, wave


class Charges(unittest.TestCase):
    def test_constant_current(self):
        time = np.linspace(0, 50e-9, 5001)
        found = pump.charges(time, np.full_like(time, 2e-6), [5e-9, 15e-9, 25e-9])
        np.testing.assert_allclose(found, [20e-15, 20e-15], rtol=1e-9)

    def test_pulses_of_each_sign(self):
        time = np.linspace(0, 20e-9, 20001)
        current = np.where((time > 2e-9) & (time < 2.5e-9), 80e-6, 0.0)
        current = current - np.where((time > 12e-9) & (time < 12.2e-9), 80e-6, 0.0)
        found = pump.charges(time, current, [0.0, 10e-9, 20e-9])
        np.testing.assert_allclose(found, [40e-15, -16e-15], rtol=1e-2)

    def test_bounds_between_points(self):
        time = np.array([0.0, 1e-9, 2e-9, 3e-9])
        current = np.array([0.0, 1e-6, 1e-6, 0.0])
        found = pump.charges(time, current, [0.5e-9, 2.5e-9])
        self.assertAlmostEqual(found[0], 0.375e-15 + 1e-15 + 0.375e-15, delta=1e-21)

    def test_garbled_input_fails(self):
        time = np.linspace(0, 10e-9, 101)
        current = np.zeros_like(time)
        with self.assertRaises(BenchError):
            pump.charges(time, current, [1e-9, 12e-9])
        with self.assertRaises(BenchError):
            pump.charges(time, current, [5e-9, 2e-9])
        with self.assertRaises(BenchError):
            pump.charges(time, current, [5e-9])
        broken = current.copy()
        broken[7] = np.nan
        with self.assertRaises(BenchError):
            pump.charges(time, broken, [1e-9, 2e-9])
        with self.assertRaises(BenchError):
            pump.charges(time[:50], current, [1e-9, 2e-9])


class Harmonics(unittest.TestCase):
    def test_known_ripple_with_drift(self):
        time, wave = ripple([13e-3, 4e-3], drift=2e-3)
        found = pump.harmonics(time, wave, 0.0, PERIOD, 5, 3)
        np.testing.assert_allclose(found, [13e-3, 4e-3, 0.0], atol=2e-5)

    def test_window_must_lie_inside(self):
        time, wave = ripple([1e-3])
        with self.assertRaises(BenchError):
            pump.harmonics(time, wave, 2 * PERIOD, PERIOD, 5, 1)
        with self.assertRaises(BenchError):
            pump.harmonics(time, wave, -PERIOD, PERIOD, 2, 1)

    def test_garbled_input_fails(self):
        time, wave = ripple([1e-3])
        wave[10] = np.inf
        with self.assertRaises(BenchError):
            pump.harmonics(time, wave, 0.0, PERIOD, 5, 1)
        with self.assertRaises(BenchError):
            pump.harmonics(time[::-1], wave, 0.0, PERIOD, 5, 1)
        with self.assertRaises(BenchError):
            pump.harmonics(time, wave[:-1], 0.0, PERIOD, 5, 1)


class Spur(unittest.TestCase):
    def test_budget_case(self):
        # 13 mV at 100 MHz with 125 MHz/V is the budget's -42 dBc
        self.assertAlmostEqual(pump.spur_dbc(125e6, 13e-3, 1, FREF), 20 * np.log10(125e6 * 13e-3 / 2e8), places=9)
        self.assertAlmostEqual(pump.spur_dbc(125e6, 13e-3, 1, FREF), -41.80, delta=0.01)

    def test_gain_doubles_six_db(self):
        step = pump.spur_dbc(250e6, 1e-3, 1, FREF) - pump.spur_dbc(125e6, 1e-3, 1, FREF)
        self.assertAlmostEqual(step, 6.0206, places=3)

    def test_harmonic_divides_deviation(self):
        step = pump.spur_dbc(125e6, 1e-3, 1, FREF) - pump.spur_dbc(125e6, 1e-3, 2, FREF)
        self.assertAlmostEqual(step, 6.0206, places=3)

    def test_worst_in_either_order(self):
        level, harmonic = pump.worst_spur(125e6, [1e-3, 3e-3], FREF)
        self.assertEqual(harmonic, 2)
        self.assertAlmostEqual(level, pump.spur_dbc(125e6, 3e-3, 2, FREF))
        level, harmonic = pump.worst_spur(125e6, [3e-3, 1e-3], FREF)
        self.assertEqual(harmonic, 1)
        self.assertAlmostEqual(level, pump.spur_dbc(125e6, 3e-3, 1, FREF))

    def test_sine_ripple_end_to_end(self):
        time, wave = ripple([13e-3, 1e-3])
        amplitudes = pump.harmonics(time, wave, PERIOD, PERIOD, 5, 5)
        level, harmonic = pump.worst_spur(125e6, amplitudes, FREF)
        self.assertEqual(harmonic, 1)
        self.assertAlmostEqual(level, -41.80, delta=0.02)

    def test_bad_input_fails(self):
        with self.assertRaises(BenchError):
            pump.spur_dbc(125e6, 0.0, 1, FREF)
        with self.assertRaises(BenchError):
            pump.spur_dbc(-125e6, 1e-3, 1, FREF)
        with self.assertRaises(BenchError):
            pump.worst_spur(125e6, [], FREF)
        with self.assertRaises(BenchError):
            pump.worst_spur(125e6, [1e-3, np.nan], FREF)


class Offset(unittest.TestCase):
    def test_known_line(self):
        offsets = np.array([-50e-12, 0.0, 50e-12])
        charge = -80e-6 * (offsets - 5e-12)
        offset, current = pump.zero_charge_offset(offsets, charge)
        self.assertAlmostEqual(offset, 5e-12, delta=1e-16)
        self.assertAlmostEqual(current, 80e-6, delta=1e-12)

    def test_negative_offset_and_order(self):
        offsets = np.array([40e-12, -60e-12, -10e-12])
        charge = -90e-6 * (offsets + 12e-12)
        offset, current = pump.zero_charge_offset(offsets, charge)
        self.assertAlmostEqual(offset, -12e-12, delta=1e-16)
        self.assertAlmostEqual(current, 90e-6, delta=1e-12)

    def test_swapped_polarity_fails(self):
        offsets = np.array([-50e-12, 0.0, 50e-12])
        with self.assertRaises(BenchError):
            pump.zero_charge_offset(offsets, 80e-6 * (offsets - 5e-12))

    def test_garbled_input_fails(self):
        with self.assertRaises(BenchError):
            pump.zero_charge_offset([0.0], [1e-15])
        with self.assertRaises(BenchError):
            pump.zero_charge_offset([1e-12, 1e-12], [1e-15, 2e-15])
        with self.assertRaises(BenchError):
            pump.zero_charge_offset([0.0, 1e-12], [1e-15, np.nan])
        with self.assertRaises(BenchError):
            pump.zero_charge_offset([0.0, 1e-12, 2e-12], [1e-15, 2e-15])


class PulseCurrent(unittest.TestCase):
    def test_up_and_down(self):
        rest = (-0.5e-15, 3e-12)
        up = pump.pulse_current(-0.5e-15 + 80e-6 * 1003e-12, -1e-9, *rest)
        down = pump.pulse_current(-0.5e-15 - 78e-6 * 997e-12, 1e-9, *rest)
        self.assertAlmostEqual(up, 80e-6, delta=1e-12)
        self.assertAlmostEqual(down, 78e-6, delta=1e-12)

    def test_swapped_sign_fails(self):
        with self.assertRaises(BenchError):
            pump.pulse_current(-80e-15, -1e-9, 0.0, 0.0)
        with self.assertRaises(BenchError):
            pump.pulse_current(80e-15, 1e-9, 0.0, 0.0)

    def test_garbled_input_fails(self):
        with self.assertRaises(BenchError):
            pump.pulse_current(np.nan, -1e-9, 0.0, 0.0)
        with self.assertRaises(BenchError):
            pump.pulse_current(80e-15, 0.0, 0.0, 0.0)


class Matching(unittest.TestCase):
    def test_known_answer(self):
        # 81 and 79 uA are 2.5% apart over their 80 uA mean
        share, vctrl = pump.matching([0.35, 0.9, 1.4], [80e-6, 81e-6, 80e-6], [80e-6, 79e-6, 80.4e-6])
        self.assertAlmostEqual(share, 2.5, delta=1e-9)
        self.assertAlmostEqual(vctrl, 0.9)

    def test_worst_in_either_order(self):
        up, down = [78e-6, 80e-6], [80e-6, 79e-6]
        share, vctrl = pump.matching([0.35, 1.4], up, down)
        self.assertAlmostEqual(vctrl, 0.35)
        self.assertAlmostEqual(share, 200 * 2 / 158, delta=1e-9)
        share, vctrl = pump.matching([1.4, 0.35], up[::-1], down[::-1])
        self.assertAlmostEqual(vctrl, 0.35)
        self.assertAlmostEqual(share, 200 * 2 / 158, delta=1e-9)

    def test_either_sign_counts(self):
        share, vctrl = pump.matching([0.35, 1.4], [79e-6, 80e-6], [80e-6, 82e-6])
        self.assertAlmostEqual(vctrl, 1.4)
        share, vctrl = pump.matching([0.35, 1.4], [82e-6, 80e-6], [80e-6, 79e-6])
        self.assertAlmostEqual(vctrl, 0.35)

    def test_garbled_input_fails(self):
        with self.assertRaises(BenchError):
            pump.matching([], [], [])
        with self.assertRaises(BenchError):
            pump.matching([0.35, 1.4], [80e-6], [80e-6, 80e-6])
        with self.assertRaises(BenchError):
            pump.matching([0.35, 1.4], [80e-6, np.nan], [80e-6, 80e-6])

    def test_dead_side_reads_as_a_miss(self):
        share, vctrl = pump.matching([0.35, 0.875, 1.4], [80e-6, 80e-6, 0.0], [80e-6, 80e-6, 115e-6])
        self.assertAlmostEqual(share, 200.0, delta=1e-9)
        self.assertAlmostEqual(vctrl, 1.4)
        share, _ = pump.matching([0.35], [-6e-6], [115e-6])
        self.assertGreater(share, 200.0)

    def test_swapped_polarity_fails(self):
        with self.assertRaises(BenchError):
            pump.matching([0.35, 1.4], [80e-6, -80e-6], [80e-6, -78e-6])
        with self.assertRaises(BenchError):
            pump.matching([0.35], [0.0], [0.0])


def pulse(level, begin, end, spike=0.0, points=3501, span=3.5e-9):
    """A pulse of the given current with 50 ps edges and a 20 ps spike at each edge, on a grid that is dense at the edges."""
    time = np.union1d(np.linspace(0, span, points), np.linspace(begin - 0.1e-9, begin + 0.1e-9, 2001))
    current = level * np.clip(np.minimum((time - begin) / 50e-12, (end - time) / 50e-12), 0, 1)
    for edge in (begin, end):
        current = current + spike * ((time > edge) & (time < edge + 20e-12))
    return time, current


class Plateau(unittest.TestCase):
    def test_known_up_pulse(self):
        time, current = pulse(90.5e-6, 0.4e-9, 1.4e-9, spike=150e-6)
        found = pump.plateau_current(time, current, 0.0, 3.5e-9)
        self.assertAlmostEqual(found, 90.5e-6, delta=90.5e-6 * 1e-3)

    def test_known_down_pulse(self):
        time, current = pulse(-78e-6, 1.2e-9, 2.3e-9, spike=-200e-6)
        found = pump.plateau_current(time, current, 0.0, 3.5e-9)
        self.assertAlmostEqual(found, -78e-6, delta=78e-6 * 1e-3)

    def test_overlap_after_the_pulse_is_left_out(self):
        # a small net current while both sides are on must not enter the plateau
        time, current = pulse(80e-6, 0.4e-9, 1.4e-9)
        current = current + 5e-6 * ((time > 1.4e-9) & (time < 1.8e-9))
        self.assertAlmostEqual(pump.plateau_current(time, current, 0.0, 3.5e-9), 80e-6, delta=80e-9)

    def test_dead_side_reads_zero(self):
        time, current = pulse(80e-6, 0.4e-9, 1.4e-9)
        self.assertEqual(pump.plateau_current(time, np.zeros_like(current), 0.0, 3.5e-9), 0.0)
        # switching spikes alone are no plateau
        time, current = pulse(0.0, 0.4e-9, 1.4e-9, spike=150e-6)
        self.assertEqual(pump.plateau_current(time, current, 0.0, 3.5e-9), 0.0)
        time, current = pulse(80e-6, 0.4e-9, 0.5e-9)
        self.assertEqual(pump.plateau_current(time, current, 0.0, 3.5e-9), 0.0)

    def test_garbled_input_fails(self):
        time, current = pulse(80e-6, 0.4e-9, 1.4e-9)
        with self.assertRaises(BenchError):
            pump.plateau_current(time, current, 0.0, 4e-9)
        with self.assertRaises(BenchError):
            pump.plateau_current(time, current, 2e-9, 1e-9)
        broken = current.copy()
        broken[100] = np.nan
        with self.assertRaises(BenchError):
            pump.plateau_current(time, broken, 0.0, 3.5e-9)


class LongPulses(unittest.TestCase):
    def test_known_currents_from_a_run(self):
        # a run as the matching runs plan it: rest, 1 ns UP, rest, 1 ns DN, closing cycle
        plan = pump.pulse_plan(pump.SEGMENT_CYCLES)
        offsets = np.array(plan[1:-1]) + 4e-12
        charge = 0.3e-15 - 80e-6 * (offsets - 4e-12)
        charge[offsets > 0.5e-9] = 0.3e-15 - 78e-6 * 1e-9
        up, down, rest = pump.long_pulses(charge, offsets, 0)
        self.assertAlmostEqual(up, 80e-6, delta=1e-12)
        self.assertAlmostEqual(down, 78e-6, delta=1e-12)
        self.assertAlmostEqual(rest[1], 0.3e-15, delta=1e-24)

    def test_swapped_pump_fails(self):
        offsets = np.array(pump.pulse_plan(pump.SEGMENT_CYCLES)[1:-1])
        with self.assertRaises(BenchError):
            pump.long_pulses(80e-6 * offsets, offsets, 0)

    def test_unchecked_currents_keep_their_sign(self):
        offsets = np.array(pump.pulse_plan(pump.SEGMENT_CYCLES)[1:-1])
        up, down, _ = pump.long_pulses(80e-6 * offsets, offsets, 0, current=pump.extra_current)
        self.assertAlmostEqual(up, -80e-6, delta=1e-12)
        self.assertAlmostEqual(down, -80e-6, delta=1e-12)

    def test_short_run_fails(self):
        offsets = np.array(pump.pulse_plan(pump.SEGMENT_CYCLES)[1:-3])
        with self.assertRaises(BenchError):
            pump.long_pulses(-80e-6 * offsets, offsets, 0)
        with self.assertRaises(BenchError):
            pump.long_pulses(-80e-6 * offsets, offsets[:-1], 0)


class Gain(unittest.TestCase):
    def test_known_gain(self):
        self.assertAlmostEqual(pump.local_gain([0.9, 1.0], [2.9875, 3.0]), 125e6, delta=1)

    def test_bad_curves_fail(self):
        with self.assertRaises(BenchError):
            pump.local_gain([0.9, 1.0], [3.0, 2.9875])
        with self.assertRaises(BenchError):
            pump.local_gain([1.0, 0.9], [2.9875, 3.0])
        with self.assertRaises(BenchError):
            pump.local_gain([0.9, 1.0, 1.1], [2.9, 3.0, 3.1])
        with self.assertRaises(BenchError):
            pump.local_gain([0.9, 1.0], [2.9875, np.nan])


if __name__ == "__main__":
    unittest.main()
