import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco  # noqa: E402
from pllbench import BenchError  # noqa: E402


def sine(frequency, amplitude=0.7, stop=5e-9, step=4e-12, phase=0.3):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


class Swing(unittest.TestCase):
    def test_known_amplitude(self):
        self.assertAlmostEqual(vco.settled_swing(*sine(3e9, amplitude=0.7)), 1.4, delta=0.002)

    def test_growing_oscillation_fails(self):
        time, signal = sine(3e9)
        with self.assertRaises(BenchError):
            vco.settled_swing(time, signal * (1 + time / 5e-9))

    def test_dead_oscillator_fails(self):
        with self.assertRaises(BenchError):
            vco.settled_swing(*sine(3e9, amplitude=0.05))

    def test_garbled_input_fails(self):
        time, signal = sine(3e9)
        with self.assertRaises(BenchError):
            vco.settled_swing(time[:10], signal)


class Gain(unittest.TestCase):
    def test_linear_curve(self):
        vctrls = [0.35, 0.7, 1.05, 1.4]
        gains = vco.slopes_mhz_v(vctrls, [2.8 + 0.125 * v for v in vctrls])
        np.testing.assert_allclose(gains, 125.0, rtol=1e-9)

    def test_falling_curve_is_negative(self):
        gains = vco.slopes_mhz_v([0.4, 0.6], [3.0, 2.98])
        self.assertAlmostEqual(gains[0], -100.0, places=6)

    def test_garbled_input_fails(self):
        for vctrls, frequencies in (([0.4, 0.6], [3.0]), ([0.6, 0.4], [3.0, 3.1]), ([0.4, 0.6], [3.0, np.nan]),
                                    ([0.4], [3.0])):
            with self.assertRaises(BenchError):
                vco.slopes_mhz_v(vctrls, frequencies)


class Overlap(unittest.TestCase):
    def test_known_overlap(self):
        # 50 MHz shared, narrower band 130 MHz wide
        self.assertAlmostEqual(vco.overlap_pct([(2.70, 2.83), (2.78, 2.92)]), 100 * 0.05 / 0.13, places=6)

    def test_smallest_in_both_orders(self):
        first_smaller = [(2.70, 2.84), (2.82, 2.96), (2.86, 3.00)]
        second_smaller = [(2.70, 2.84), (2.74, 2.88), (2.86, 3.00)]
        for spans in (first_smaller, second_smaller):
            self.assertAlmostEqual(vco.overlap_pct(spans), 100 * 0.02 / 0.14, places=6)

    def test_gap_is_negative(self):
        self.assertLess(vco.overlap_pct([(2.70, 2.80), (2.85, 2.95)]), 0)

    def test_garbled_input_fails(self):
        for spans in ([(2.7, 2.8)], [(2.8, 2.7), (2.75, 2.9)], [(2.7, np.nan), (2.75, 2.9)], []):
            with self.assertRaises(BenchError):
                vco.overlap_pct(spans)


class Worst(unittest.TestCase):
    def test_largest_in_both_orders(self):
        self.assertEqual(vco.worst([1.2, 3.4, 2.0]), (1, 3.4))
        self.assertEqual(vco.worst([3.4, 1.2, 2.0]), (0, 3.4))

    def test_smallest_in_both_orders(self):
        self.assertEqual(vco.worst([1.2, 3.4], largest=False), (0, 1.2))
        self.assertEqual(vco.worst([3.4, 1.2], largest=False), (1, 1.2))

    def test_empty_or_nan_fails(self):
        for values in ([], [1.0, np.nan]):
            with self.assertRaises(BenchError):
                vco.worst(values)


NETLIST = """* test
.subckt other a b
xm1 a a b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt vco vdd vss outp outn vctrl b0 b1 ib
xmcore outp vdd source vss sky130_fd_pr__nfet_01v8
+ w=10 l=0.15
xcfeed outp source sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* xmdead outn vdd source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends vco
"""
WIRING = ["tank", "0", "outp", "outn", "vctrl", "b0", "b1", "ib_vco"]


class Stress(unittest.TestCase):
    def test_devices_of_the_named_subcircuit(self):
        ports, devices = vco.subcircuit_devices(NETLIST)
        self.assertEqual(ports, list(vco.PORTS))
        self.assertEqual(devices, [("xmcore", "outp", "vdd", "source", "vss")])

    def test_known_voltages(self):
        ports, devices = vco.subcircuit_devices(NETLIST)
        time = np.linspace(0, 1e-9, 101)
        phase = np.sin(2 * np.pi * 3e9 * time)
        columns = {"v(outp)": 1.8 + 0.5 * phase, "v(tank)": np.full_like(time, 1.8), "v(xvco.source)": 0.2 + 0.1 * phase}
        device, junction = vco.device_stress(devices, ports, WIRING, "xvco", columns)
        # drain to source peaks with both sines, 2.3 V less 0.3 V
        self.assertAlmostEqual(device[0], 1.6 + 0.4 * phase.max(), places=9)
        self.assertEqual(device[1:], ("xmcore", "ds"))
        self.assertAlmostEqual(junction[0], 1.8 + 0.5 * phase.max(), places=9)
        self.assertEqual(junction[1:], ("xmcore", "db"))

    def test_missing_vector_fails(self):
        ports, devices = vco.subcircuit_devices(NETLIST)
        with self.assertRaises(BenchError):
            vco.device_stress(devices, ports, WIRING, "xvco", {"v(outp)": np.zeros(3)})

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(BenchError):
            vco.subcircuit_devices(NETLIST.replace("vco", "nokit"))


class Sweep(unittest.TestCase):
    def test_control_range_follows_the_supply(self):
        points = vco.sweep_points(1.71)
        self.assertEqual(len(points), vco.POINTS)
        self.assertAlmostEqual(points[0], 0.35)
        self.assertAlmostEqual(points[-1], 1.31)


def drifting(start_ghz, end_ghz, settle_ns, stop_ns, step=4e-12, amplitude=0.7):
    """A sine whose frequency moves exponentially from start to end with time constant settle_ns."""
    time = np.arange(0, stop_ns * 1e-9, step)
    frequency = end_ghz + (start_ghz - end_ghz) * np.exp(-time / (settle_ns * 1e-9))
    phase = 2 * np.pi * np.cumsum(frequency * 1e9) * step
    return time, amplitude * np.sin(phase + 0.3)


class Settling(unittest.TestCase):
    def test_windows_of_a_steady_sine(self):
        earlier, last = vco.window_frequencies(*sine(2.9e9, stop=20e-9))
        self.assertAlmostEqual(earlier, 2.9, places=4)
        self.assertAlmostEqual(last, 2.9, places=4)

    def test_windows_in_time_order(self):
        # falling from 3.00 to 2.98 GHz with 3 ns, still falling over the last 9 ns of a 12 ns run
        earlier, last = vco.window_frequencies(*drifting(3.00, 2.98, 3, 12))
        self.assertGreater(earlier, last)
        earlier, last = vco.window_frequencies(*drifting(2.98, 3.00, 3, 12))
        self.assertLess(earlier, last)

    def test_settled_signal_passes(self):
        self.assertAlmostEqual(vco.settled_frequency(*drifting(3.02, 2.95, 3, 60)), 2.95, places=4)

    def test_settling_signal_fails_early_and_passes_late(self):
        # 20 MHz of drift with a 5 ns time constant: about 1.5 MHz between windows at 20 ns, none at 60 ns
        with self.assertRaises(BenchError):
            vco.settled_frequency(*drifting(3.00, 2.98, 5, 20))
        self.assertAlmostEqual(vco.settled_frequency(*drifting(3.00, 2.98, 5, 60)), 2.98, places=4)

    def test_never_settling_signal_fails_at_the_count_limit(self):
        # a steady 1 MHz/ns ramp, run to the last stop the bench allows
        stop = vco.FIRST_STOP_NS + vco.MAX_EXTENSIONS * vco.EXTEND_NS
        time = np.arange(0, stop * 1e-9, 4e-12)
        frequency = 2.9e9 + 1e6 * time / 1e-9
        signal = 0.7 * np.sin(2 * np.pi * np.cumsum(frequency) * 4e-12)
        with self.assertRaises(BenchError):
            vco.settled_frequency(time, signal)

    def test_half_frequency_reads_half(self):
        earlier, last = vco.window_frequencies(*sine(1.45e9, stop=30e-9), window_ns=9)
        self.assertAlmostEqual(last, 1.45, places=4)

    def test_inverted_signal_reads_the_same(self):
        time, signal = sine(2.9e9, stop=20e-9)
        self.assertAlmostEqual(vco.settled_frequency(time, -signal), 2.9, places=4)

    def test_extra_crossings_fail(self):
        time, signal = sine(3e9, stop=20e-9)
        with self.assertRaises(BenchError):
            vco.settled_frequency(time, signal + 0.9 * np.sin(2 * np.pi * 7.3e9 * time))

    def test_short_or_garbled_run_fails(self):
        time, signal = sine(2.9e9, stop=6e-9)
        with self.assertRaises(BenchError):
            vco.settled_frequency(time, signal)
        time, signal = sine(2.9e9, stop=20e-9)
        signal[-50] = np.nan
        with self.assertRaises(BenchError):
            vco.settled_frequency(time, signal)
        with self.assertRaises(BenchError):
            vco.settled_frequency(time[:-1], sine(2.9e9, stop=20e-9)[1])


class Startup(unittest.TestCase):
    def test_known_envelope(self):
        # amplitude rising as 1 - exp(-t / 4 ns) reaches 90% at 4 ln 10 = 9.2 ns
        time = np.arange(0, 40e-9, 2e-12)
        signal = (1 - np.exp(-time / 4e-9)) * np.sin(2 * np.pi * 3e9 * time)
        self.assertAlmostEqual(vco.startup_time(time, signal) * 1e9, 4 * np.log(10), delta=0.4)

    def test_slower_start_reads_longer(self):
        time = np.arange(0, 60e-9, 2e-12)
        fast = (1 - np.exp(-time / 4e-9)) * np.sin(2 * np.pi * 3e9 * time)
        slow = (1 - np.exp(-time / 8e-9)) * np.sin(2 * np.pi * 3e9 * time)
        self.assertAlmostEqual(vco.startup_time(time, slow) / vco.startup_time(time, fast), 2.0, delta=0.1)

    def test_dead_oscillator_fails(self):
        time = np.arange(0, 10e-9, 2e-12)
        with self.assertRaises(BenchError):
            vco.startup_time(time, np.full_like(time, 0.3))


class Margin(unittest.TestCase):
    def test_known_margins(self):
        self.assertAlmostEqual(vco.margin_low_pct(2.842), 2.0, places=9)
        self.assertAlmostEqual(vco.margin_high_pct(3.0804), 2.0, places=9)

    def test_sign_follows_the_side(self):
        self.assertLess(vco.margin_low_pct(2.95), 0)
        self.assertLess(vco.margin_high_pct(2.99), 0)
        self.assertAlmostEqual(vco.margin_low_pct(2.87), -vco.margin_high_pct(3.02 - 0.03 * 3.02 / 2.90), places=9)

    def test_nan_fails(self):
        for function in (vco.margin_low_pct, vco.margin_high_pct):
            with self.assertRaises(BenchError):
                function(np.nan)


if __name__ == "__main__":
    unittest.main()
