import importlib.util
import json
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# The bench is loaded under another name, because its file name would hide the model package.
spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
BenchError = bench.BenchError
from model.parameters import Parameters  # noqa: E402


class Words(unittest.TestCase):
    def test_required_words_and_both_ends(self):
        found = bench.words()
        for frac in (0, 1, 100, 150, 300, 1000, 32768, 65535):
            self.assertIn((29, frac), found)
        self.assertIn((30, 13107), found)
        self.assertEqual(len(found), len(set(found)))

    def test_channels_span_the_range(self):
        every = bench.channels()
        self.assertAlmostEqual(every[0], 29.0)
        self.assertAlmostEqual(every[-1], 30.2)


class Tuning(unittest.TestCase):
    def test_known_curve_in_hertz(self):
        control, hertz = bench.tuning_curve([0.4, 0.8, 1.2], [2.90, 2.95, 3.01])
        np.testing.assert_allclose(hertz, [2.90e9, 2.95e9, 3.01e9])
        np.testing.assert_allclose(control, [0.4, 0.8, 1.2])

    def test_falling_frequency_fails(self):
        with self.assertRaises(BenchError):
            bench.tuning_curve([0.4, 0.8, 1.2], [3.01, 2.95, 2.90])

    def test_missing_value_fails(self):
        with self.assertRaises(BenchError):
            bench.tuning_curve([0.4, 0.8, 1.2], [2.90, float("nan"), 3.01])
        with self.assertRaises(BenchError):
            bench.tuning_curve([0.4, 0.8], [2.90, 2.95, 3.01])


class Pump(unittest.TestCase):
    def test_switched_currents(self):
        off = np.array([0.1e-9, 0.2e-9])
        np.testing.assert_allclose(bench.switched_current(off + 80e-6, off, +1), [80e-6, 80e-6])
        np.testing.assert_allclose(bench.switched_current(off - 40e-6, off, -1), [40e-6, 40e-6])

    def test_swapped_switch_fails(self):
        with self.assertRaises(BenchError):
            bench.switched_current([-80e-6], [0.0], +1)
        with self.assertRaises(BenchError):
            bench.switched_current([80e-6], [0.0], -1)

    def test_garbled_sweep_fails(self):
        with self.assertRaises(BenchError):
            bench.switched_current([80e-6, 1.0], [0.0], +1)

    def test_bleed_step(self):
        np.testing.assert_allclose(bench.bleed_step([220e-9], [-221e-9]), [14.7e-9])
        with self.assertRaises(BenchError):
            bench.bleed_step([-220e-9], [221e-9])

    def test_hold_point(self):
        control = np.linspace(0.40, 0.50, 5)
        vhold, resistance = bench.hold_point(control, (0.45 - control) / 8.5e3)
        self.assertAlmostEqual(vhold, 0.45, places=9)
        self.assertAlmostEqual(resistance, 8.5e3, places=3)

    def test_hold_that_pushes_away_fails(self):
        control = np.linspace(0.40, 0.50, 5)
        with self.assertRaises(BenchError):
            bench.hold_point(control, (control - 0.45) / 8.5e3)
        with self.assertRaises(BenchError):
            bench.hold_point([0.45], [0.0])

    def test_trim(self):
        currents = 10e-6 * (4 + np.arange(8))
        np.testing.assert_allclose(bench.trim_currents(currents), currents)
        with self.assertRaises(BenchError):
            bench.trim_currents(currents[::-1])
        with self.assertRaises(BenchError):
            bench.trim_currents(currents[:7])

    def test_control_levels(self):
        levels = bench.pump_state(down=True, bleed=-15)
        self.assertEqual([levels[f"s{bit}"] for bit in range(5)], [1, 1, 1, 1, 1])
        self.assertEqual((levels["dn"], levels["dnb"], levels["up"], levels["upb"]), (1, 0, 0, 1))
        levels = bench.pump_state(up=True, trim=4, bleed=6)
        self.assertEqual([levels[f"t{bit}"] for bit in range(3)], [0, 0, 1])
        self.assertEqual([levels[f"s{bit}"] for bit in range(5)], [0, 1, 1, 0, 0])
        self.assertEqual((levels["up"], levels["upb"]), (1, 0))

    def test_detector_figures(self):
        grid = np.array(bench.THRESHOLD_GRID)
        long = np.array([0.0, 0.0, -1e-9, 0.0, 0.0, 1e-9, 0.0])
        offsets = np.concatenate([grid, long])
        # 80 uA of net DN charge for each second of divider lead, zero at +5 ps
        charge = -80e-6 * (offsets - 5e-12)
        early = (offsets > 1.2e-12).astype(int)
        widths = np.full(len(offsets), 250e-12)
        found = bench.detector_figures(offsets, early, charge, widths, widths + 100e-12)
        self.assertAlmostEqual(found["static_offset"], 5e-12, delta=1e-16)
        self.assertAlmostEqual(found["charge_slope"], 80e-6, delta=1e-10)
        # halfway between the grid's 1 and 2 ps
        self.assertAlmostEqual(found["early_threshold"], 1.5e-12, delta=1e-16)
        self.assertAlmostEqual(found["reset_pulse"], 250e-12)
        self.assertAlmostEqual(found["icp_up"], 80e-6, delta=1e-10)
        self.assertAlmostEqual(found["icp_dn"], 80e-6, delta=1e-10)
        with self.assertRaises(BenchError):
            bench.detector_figures(offsets, early, -charge, widths, widths)
        with self.assertRaises(BenchError):
            bench.detector_figures(offsets[:-1], early[:-1], charge[:-1], widths[:-1], widths[:-1])

    def test_pulse_currents(self):
        offsets = np.array([0.0, 0.0, -1e-9, 0.0, 0.0, 1e-9, 0.0])
        rest = 0.4e-15
        charge = np.array([rest, rest, rest + 80e-15, rest, rest, rest - 78e-15, rest])
        up, down = bench.pulse_currents(offsets, charge)
        self.assertAlmostEqual(up, 80e-6, delta=1e-12)
        self.assertAlmostEqual(down, 78e-6, delta=1e-12)
        with self.assertRaises(BenchError):
            bench.pulse_currents(offsets, -charge)
        with self.assertRaises(BenchError):
            bench.pulse_currents(offsets[:5], charge[:5])


class Detector(unittest.TestCase):
    def test_threshold_between_neighbours(self):
        offsets = np.array([-3e-12, -1e-12, 1e-12, 3e-12, 5e-12])
        self.assertAlmostEqual(bench.threshold(offsets, [0, 0, 0, 1, 1]), 2e-12, delta=1e-18)
        order = np.array([3, 0, 4, 2, 1])
        self.assertAlmostEqual(bench.threshold(offsets[order], np.array([0, 0, 0, 1, 1])[order]), 2e-12, delta=1e-18)

    def test_swapped_early_fails(self):
        with self.assertRaises(BenchError):
            bench.threshold([-2e-12, 0.0, 2e-12], [1, 0, 0])

    def test_early_that_flips_twice_or_is_garbled_fails(self):
        with self.assertRaises(BenchError):
            bench.threshold([-2e-12, 0.0, 2e-12, 4e-12], [0, 1, 0, 1])
        with self.assertRaises(BenchError):
            bench.threshold([-2e-12, 0.0, 2e-12], [0, 0.5, 1])
        with self.assertRaises(BenchError):
            bench.threshold([-2e-12, 0.0, 2e-12], [0, 0, 0])

    def window_cycles(self, early_side, late_side):
        offsets = np.concatenate([-np.array(bench.WINDOW_GRID), bench.WINDOW_GRID])
        outside = ((offsets > early_side) | (offsets < -late_side)).astype(int)
        return offsets, outside

    def test_lock_window_on_each_side(self):
        for early_side, late_side, narrower, first, second in ((93e-12, 127e-12, 95e-12, 95e-12, 125e-12),
                                                               (127e-12, 93e-12, 95e-12, 125e-12, 95e-12)):
            offsets, outside = self.window_cycles(early_side, late_side)
            found = bench.lock_window(offsets, outside)
            np.testing.assert_allclose(found, (narrower, first, second), atol=1e-18)
            order = np.random.default_rng(5).permutation(len(offsets))
            np.testing.assert_allclose(bench.lock_window(offsets[order], outside[order]), found, atol=1e-18)

    def test_lock_window_plan_covers_both_edges(self):
        plan = bench.window_plan()
        self.assertEqual(plan[:bench.SETTLE_CYCLES], [0.0] * bench.SETTLE_CYCLES)
        self.assertEqual(plan[-1], 0.0)
        steps = sorted(plan[bench.SETTLE_CYCLES:-1])
        self.assertLess(steps[0], -150e-12)
        self.assertGreater(steps[-1], 150e-12)
        self.assertEqual(len(steps), 2 * len(bench.WINDOW_GRID))

    def test_lock_window_that_never_opens_or_flips_back_fails(self):
        offsets, outside = self.window_cycles(93e-12, 127e-12)
        broken = [
            (offsets, np.zeros_like(outside)),
            (offsets, np.ones_like(outside)),
            (offsets, np.where(offsets == 170e-12, 0, outside)),
            (offsets, np.where(offsets == 60e-12, 2, outside)),
            (offsets[:-1], outside),
            (np.where(offsets == 60e-12, np.nan, offsets), outside),
            (offsets[offsets > 0], outside[offsets > 0]),
        ]
        for values, bits in broken:
            with self.assertRaises(BenchError):
                bench.lock_window(values, bits)

    def test_pulse_widths_per_cycle(self):
        time = np.linspace(0, 30e-9, 30001)
        signal = np.zeros_like(time)
        for start, width in ((1e-9, 0.25e-9), (11e-9, 0.4e-9), (21e-9, 0.3e-9)):
            signal[(time >= start) & (time < start + width)] = 1.8
        pulses = bench.high_pulses(time, signal, 0.9)
        widths = bench.cycle_widths(pulses, [0.0, 10e-9, 20e-9, 30e-9])
        np.testing.assert_allclose(widths, [0.25e-9, 0.4e-9, 0.3e-9], atol=2e-12)

    def test_two_pulses_in_a_cycle_fail(self):
        pulses = np.array([[1e-9, 0.2e-9], [3e-9, 0.2e-9]])
        with self.assertRaises(BenchError):
            bench.cycle_widths(pulses, [0.0, 10e-9])
        with self.assertRaises(BenchError):
            bench.cycle_widths(pulses, [5e-9, 10e-9])

    def test_reset_pulse_is_the_shorter(self):
        self.assertAlmostEqual(bench.reset_pulse([250e-12, 260e-12], [370e-12, 365e-12]), 255e-12)
        self.assertAlmostEqual(bench.reset_pulse([370e-12, 365e-12], [250e-12, 260e-12]), 255e-12)
        with self.assertRaises(BenchError):
            bench.reset_pulse([250e-12, 0.0], [370e-12, 365e-12])
        with self.assertRaises(BenchError):
            bench.reset_pulse([250e-12], [370e-12, 365e-12])


class Filter(unittest.TestCase):
    frequency = np.logspace(3, 9, 61)

    def test_known_filter(self):
        impedance = bench.filter_impedance(self.frequency, 15.5e3, 150e-12, 4.4e-12)
        r, c1, c2 = bench.fit_filter(self.frequency, impedance)
        self.assertAlmostEqual(r / 15.5e3, 1, places=4)
        self.assertAlmostEqual(c1 / 150e-12, 1, places=4)
        self.assertAlmostEqual(c2 / 4.4e-12, 1, places=4)

    def test_doubled_resistor(self):
        r, c1, c2 = bench.fit_filter(self.frequency, bench.filter_impedance(self.frequency, 31e3, 150e-12, 4.4e-12))
        self.assertAlmostEqual(r / 31e3, 1, places=4)

    def test_a_lone_capacitor_fails(self):
        impedance = 1 / (2j * np.pi * self.frequency * 150e-12)
        with self.assertRaises(BenchError):
            bench.fit_filter(self.frequency, impedance)

    def test_garbled_impedance_fails(self):
        impedance = bench.filter_impedance(self.frequency, 15.5e3, 150e-12, 4.4e-12)
        impedance[10] = np.nan
        with self.assertRaises(BenchError):
            bench.fit_filter(self.frequency, impedance)
        with self.assertRaises(BenchError):
            bench.fit_filter(self.frequency[:-1], impedance[1:])

    def test_another_network_fails(self):
        impedance = bench.filter_impedance(self.frequency, 15.5e3, 150e-12, 4.4e-12) + 5e3
        with self.assertRaises(BenchError):
            bench.fit_filter(self.frequency, impedance)


def dtc_model(code, lsb=0.62e-12, bow=0.0, segment=None, carry=0.0):
    """A DTC whose lower bits' weights scale with a bow across the range, with coarse step errors."""
    code = np.asarray(code)
    coarse, fine = code // 128, code % 128
    steps = np.cumsum([0.0] + [128 * lsb + (segment[k] if segment else 0.0) for k in range(7)])
    scale = 1 + bow * coarse / 7
    fine_delay = lsb * fine * scale + carry * (fine >= 64)
    return 1e-9 + steps[coarse] + fine_delay


def bowed(code, bow=0.15e-12, lsb=0.62e-12):
    """A DTC whose delay bows by `bow` at mid-range from the line through its end points."""
    code = np.asarray(code, float)
    return 1e-9 + lsb * code + bow * (1 - ((code - 511.5) / 511.5) ** 2)


class Rebuild(unittest.TestCase):
    def test_check_codes_are_not_inputs(self):
        codes = bench.dtc_codes()
        self.assertEqual(len(codes), len(set(codes)))
        self.assertEqual(len(codes), 34)
        self.assertEqual(codes, sorted(codes))

    def test_check_codes_lie_between_the_simulated_steps(self):
        # the bits' weights are simulated over the first and the last coarse step and interpolated between them
        for code in bench.DTC_CHECKS:
            self.assertTrue(128 <= code < 896 and code % 128 not in (0, 127), code)
        self.assertGreaterEqual(len({code // 128 for code in bench.DTC_CHECKS}), 3)

    def test_a_straight_line_fails_the_check(self):
        measured = {code: float(bowed(code)) for code in bench.dtc_codes()}
        line = np.linspace(bowed(0), bowed(1023), 1024)
        with self.assertRaises(BenchError):
            bench.rebuild_check(measured, line)
        self.assertLess(bench.rebuild_check(measured, bench.rebuild_curve(measured)), 0.02e-12)

    def test_limit_is_tighter_than_the_curve_s_bow(self):
        self.assertLess(bench.REBUILD_LIMIT, 0.15e-12)
        measured = {code: float(bowed(code, bow=0.11e-12)) for code in bench.dtc_codes()}
        with self.assertRaises(BenchError):
            bench.rebuild_check(measured, np.linspace(bowed(0), bowed(1023), 1024))

    def test_missing_check_code_fails(self):
        measured = {code: float(bowed(code)) for code in bench.dtc_codes()}
        curve = bench.rebuild_curve(measured)
        del measured[bench.DTC_CHECKS[1]]
        with self.assertRaises(BenchError):
            bench.rebuild_check(measured, curve)
        measured[bench.DTC_CHECKS[1]] = float("nan")
        with self.assertRaises(BenchError):
            bench.rebuild_check(measured, curve)

    def measured(self, **shape):
        return {code: float(dtc_model(code, **shape)) for code in bench.dtc_codes()}

    def test_linear_curve(self):
        curve = bench.rebuild_curve(self.measured())
        np.testing.assert_allclose(curve, dtc_model(np.arange(1024)), atol=1e-16)

    def test_bow_segments_and_carry(self):
        shape = dict(bow=-0.05, segment=[0.3e-12, -0.2e-12, 0.1e-12, 0.0, 0.4e-12, -0.1e-12, 0.2e-12], carry=0.5e-12)
        curve = bench.rebuild_curve(self.measured(**shape))
        np.testing.assert_allclose(curve, dtc_model(np.arange(1024), **shape), atol=2e-15)
        self.assertAlmostEqual(curve[64] - curve[63], 1.12e-12, delta=1e-15)

    def test_a_bow_is_not_a_line(self):
        curve = bench.rebuild_curve(self.measured(bow=-0.1))
        line = np.linspace(curve[0], curve[-1], 1024)
        self.assertGreater(np.max(np.abs(curve - line)), 1e-12)

    def test_missing_code_fails(self):
        measured = self.measured()
        del measured[896 + 4]
        with self.assertRaises(BenchError):
            bench.rebuild_curve(measured)
        measured = self.measured()
        measured[128] = float("nan")
        with self.assertRaises(BenchError):
            bench.rebuild_curve(measured)


class Noise(unittest.TestCase):
    def test_oscillator_table(self):
        table = bench.noise_table((1e5, 1e6, 1e7), (-74.0, -102.0, -127.0))
        self.assertEqual([offset for offset, _ in table], [1e5, 1e6, 1e7])
        np.testing.assert_allclose([level for _, level in table], [10 ** -7.4, 10 ** -10.2, 10 ** -12.7], rtol=1e-12)
        with self.assertRaises(BenchError):
            bench.noise_table((1e5, 1e6, 1e7), (-102.0, -74.0, -127.0))
        with self.assertRaises(BenchError):
            bench.noise_table((1e5, 1e6), (-74.0, -102.0, -127.0))
        with self.assertRaises(BenchError):
            bench.noise_table((1e5, 1e6), (-74.0, float("nan")))

    def test_edge_jitter(self):
        self.assertAlmostEqual(bench.edge_jitter(0.5e-3, 12e9), 0.5e-3 / 12e9)
        with self.assertRaises(BenchError):
            bench.edge_jitter(float("nan"), 12e9)
        with self.assertRaises(BenchError):
            bench.edge_jitter(0.5e-3, -12e9)

    def test_edge_density(self):
        self.assertAlmostEqual(bench.edge_density([30e-15, 40e-15]) / (2 * (50e-15) ** 2 / 100e6), 1)
        with self.assertRaises(BenchError):
            bench.edge_density([])
        with self.assertRaises(BenchError):
            bench.edge_density([float("nan")])

    def test_pump_density(self):
        self.assertAlmostEqual(bench.pump_density(2e-21, 250e-12) / 5e-23, 1)
        with self.assertRaises(BenchError):
            bench.pump_density(2e-21, 20e-9)
        with self.assertRaises(BenchError):
            bench.pump_density(-2e-21, 250e-12)

    def test_integrated_rms(self):
        self.assertAlmostEqual(bench.integrated_rms([0.0, 1e6, 4e6], [1e-12, 1e-12, 1e-12]), 2e-3)
        with self.assertRaises(BenchError):
            bench.integrated_rms([0.0, 1e6], [1e-12, -1e-12])
        with self.assertRaises(BenchError):
            bench.integrated_rms([1e6, 0.0], [1e-12, 1e-12])

    def test_density_at(self):
        self.assertAlmostEqual(bench.density_at([1e5, 1e7], [1e-20, 1e-22], 1e6) / 1e-21, 1, places=6)
        with self.assertRaises(BenchError):
            bench.density_at([1e5, 1e7], [1e-20, 1e-22], 1e8)
        with self.assertRaises(BenchError):
            bench.density_at([1e5, 1e7], [1e-20, 0.0], 1e6)

    def test_rising_slew(self):
        time = np.linspace(0, 1e-9, 1001)
        self.assertAlmostEqual(bench.rising_slew(time, 12e9 * time, 0.9) / 12e9, 1, places=6)
        with self.assertRaises(BenchError):
            bench.rising_slew(time, -12e9 * time, -0.9)


class Residue(unittest.TestCase):
    n = 29.5
    period = 1 / (29.5 * 100e6)

    def parameters(self, lsb=0.5e-12, sign=1):
        return Parameters(dtc_delay=1e-9 + sign * lsb * np.arange(1024))

    def test_matched_gain_leaves_the_rounding(self):
        gain = int(round(self.period / 0.5e-12))
        found = bench.residue(self.parameters(), self.n, 24248, gain)
        self.assertLess(np.max(np.abs(found)), 0.5e-12)
        self.assertAlmostEqual(float(np.mean(found)), 0.0, delta=1e-18)

    def test_doubled_gain_leaves_the_sawtooth(self):
        gain = int(round(self.period / 0.5e-12))
        found = bench.residue(self.parameters(lsb=0.25e-12), self.n, 24248, gain)
        self.assertGreater(np.ptp(found), 0.4 * self.period)

    def test_falling_curve_doubles_the_sawtooth(self):
        gain = int(round(self.period / 0.5e-12))
        found = bench.residue(self.parameters(sign=-1), self.n, 24248, gain)
        self.assertGreater(np.ptp(found), 1.5 * self.period)

    def test_integer_word_has_none(self):
        np.testing.assert_allclose(bench.residue(self.parameters(), 29.0, 0, 500), 0.0, atol=1e-21)

    def test_garbled_input_fails(self):
        with self.assertRaises(BenchError):
            bench.residue(Parameters(dtc_delay=np.zeros(1000)), self.n, 100, 500)
        with self.assertRaises(BenchError):
            bench.residue(self.parameters(), self.n, 70000, 500)
        with self.assertRaises(BenchError):
            bench.residue(self.parameters(), self.n, 100, 0)


class Trim(unittest.TestCase):
    ratios = [0.5, 0.625, 0.75, 0.875, 1.0, 1.125, 1.25, 1.375]

    def test_high_bandwidth_takes_a_lower_code(self):
        from dataclasses import replace

        from model import discrete

        nominal = discrete.nominal("tt")
        strong = replace(nominal, icp_up=nominal.icp_up * 1.6, icp_dn=nominal.icp_dn * 1.6)
        code, trimmed, worst = bench.trimmed(strong, self.ratios, bench.channels(5), 0.8e6, 1.5e6)
        self.assertLess(code, bench.TRIM_NOMINAL)
        self.assertAlmostEqual(trimmed.icp_up, strong.icp_up * self.ratios[code])
        self.assertTrue(0.8e6 < worst.lowest.bandwidth_hz and worst.highest.bandwidth_hz < 1.5e6)

        weak = replace(nominal, icp_up=nominal.icp_up * 0.6, icp_dn=nominal.icp_dn * 0.6)
        self.assertGreater(bench.trimmed(weak, self.ratios, bench.channels(5), 0.8e6, 1.5e6)[0], bench.TRIM_NOMINAL)


class Limits(unittest.TestCase):
    def test_bandwidth_row(self):
        self.assertEqual(bench.bandwidth_limits(), (0.8e6, 1.5e6))

    def test_garbled_limits_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "limits.toml"
            path.write_text('[[spec]]\nname = "peaking"\nmax = 1.5\n')
            with self.assertRaises(BenchError):
                bench.bandwidth_limits(path)
            path.write_text("[[spec]\n")
            with self.assertRaises(BenchError):
                bench.bandwidth_limits(path)


class Search(unittest.TestCase):
    """On the plan's nominal tt set at N = 29.5, the rule takes band 1 at 1.03 V, while the 512-cycle search
    resolves a few MHz and takes band 2 below vhold."""

    def setUp(self):
        from model import discrete

        self.p = discrete.nominal("tt")

    def test_search_takes_the_band_above(self):
        self.assertEqual(self.p.operating_point(29.5)[0], 1)
        band, vctrl = bench.searched_point(self.p, 29.5)
        self.assertEqual(band, 2)
        self.assertAlmostEqual(vctrl, 0.431, delta=0.002)
        self.assertAlmostEqual(self.p.frequency(band, vctrl) / 2.95e9, 1, places=9)

    def test_search_agrees_with_the_rule_away_from_a_band_edge(self):
        for n in (29.0, 30.2):
            self.assertEqual(bench.searched_point(self.p, n), self.p.operating_point(n))

    def test_a_band_that_does_not_reach_fails(self):
        from dataclasses import replace

        short = {band: (control[:12], hertz[:12]) for band, (control, hertz) in self.p.tuning.items()}
        with self.assertRaises(BenchError):
            bench.searched_point(replace(self.p, tuning=short), 30.2)


class Save(unittest.TestCase):
    def test_oscillator_table_round_trip(self):
        table = ((1e5, 4e-8), (1e6, 6e-11), (1e7, 2e-13))
        parameters = Parameters(tuning={0: (np.array([0.35, 1.4]), np.array([2.8e9, 2.95e9]))}, oscillator_noise=table)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.json"
            bench.save(parameters, path)
            self.assertEqual(bench.load(path).oscillator_noise, table)
            bench.save(Parameters(oscillator_noise=(1e6, 1e-10)), path)
            self.assertEqual(bench.load(path).oscillator_noise, (1e6, 1e-10))

    def test_set_saved_before_the_bleed_lag_loads_with_an_instant_bleed(self):
        parameters = Parameters(tuning={0: (np.array([0.35, 1.4]), np.array([2.8e9, 2.95e9]))}, bleed_tau=6e-9)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.json"
            bench.save(parameters, path)
            self.assertEqual(bench.load(path).bleed_tau, 6e-9)
            data = json.loads(path.read_text())
            del data["bleed_tau"]
            path.write_text(json.dumps(data))
            self.assertEqual(bench.load(path).bleed_tau, 0.0)

    def test_round_trip(self):
        parameters = Parameters(tuning={0: (np.array([0.35, 1.4]), np.array([2.8e9, 2.95e9]))}, corner="tt")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.json"
            bench.save(parameters, path)
            data = json.loads(path.read_text())
            loaded = bench.load(path)
            path.write_text(path.read_text().replace('"tuning"', '"tunings"'))
            with self.assertRaises(BenchError):
                bench.load(path)
        self.assertEqual(data["tuning"]["0"][1], [2.8e9, 2.95e9])
        self.assertEqual(len(data["dtc_delay"]), 1024)
        self.assertEqual(data["corner"], "tt")
        self.assertAlmostEqual(loaded.frequency(0, 0.35), 2.8e9)
        np.testing.assert_allclose(loaded.dtc_delay, parameters.dtc_delay)


if __name__ == "__main__":
    unittest.main()


class HeldPump(unittest.TestCase):
    def test_fit_near_the_zero_current_only(self):
        control = np.linspace(0.35, 0.85, 11)
        held = (0.45 - control) / 8.5e3
        held[control > 0.6] *= 3
        vhold, resistance = bench.held_pump(control, held)
        self.assertAlmostEqual(vhold, 0.45, places=9)
        self.assertAlmostEqual(resistance, 8.5e3, places=3)

    def test_pump_that_pushes_away_fails(self):
        control = np.linspace(0.35, 0.85, 11)
        with self.assertRaises(BenchError):
            bench.held_pump(control, (control - 0.45) / 8.5e3)


class WordJitter(unittest.TestCase):
    """On the nominal tt set (0.4 ps a code), N = 29 + 24248 learns G = 851, and twice that leaves the residue's
    sawtooth, 1.43 ps of jitter against 1.26 ps."""

    def setUp(self):
        from model import discrete

        self.p = discrete.nominal("tt")
        self.n = 29 + 24248 / 2 ** 16

    def test_worst_gain_in_either_order(self):
        alone = bench.word_jitter(self.p, self.n, 24248, [1702])
        self.assertAlmostEqual(alone[0] * 1e12, 1.426, delta=0.01)
        self.assertAlmostEqual(bench.word_jitter(self.p, self.n, 24248, [851])[0] * 1e12, 1.260, delta=0.01)
        for gains in ([851, 1702], [1702, 851]):
            total, sources, gain = bench.word_jitter(self.p, self.n, 24248, gains)
            self.assertEqual(gain, 1702)
            self.assertEqual(total, alone[0])
            self.assertEqual(sources, alone[1])

    def test_no_gain_fails(self):
        with self.assertRaises(BenchError):
            bench.word_jitter(self.p, self.n, 24248, [])


class ChannelLockTimes(unittest.TestCase):
    """With 4 ps an edge of reference jitter on the nominal tt set, N = 29.5 locks after 21.78, 21.92 and 21.88 us
    on seeds 1, 2 and 3."""

    def test_every_seed(self):
        from dataclasses import replace

        from model import discrete

        p = replace(discrete.nominal("tt"), reference_jitter=2 * (4e-12) ** 2 / 1e8)
        locks, refusals = bench.channel_lock_times(p, [29.5])
        self.assertEqual(refusals, [])
        self.assertEqual([label for _, label in locks], ["N 29.50 seed 1", "N 29.50 seed 2", "N 29.50 seed 3"])
        self.assertEqual(max(locks)[1], "N 29.50 seed 2")
        self.assertAlmostEqual(max(locks)[0] * 1e6, 21.92, places=6)
        self.assertEqual(len({time for time, _ in locks}), 3)

    def test_a_seed_that_does_not_lock_is_refused(self):
        from unittest import mock

        from model import discrete

        def lock_time(p, n, seed):
            if seed == 3:
                raise discrete.LockError("no lock")
            return 30e-6 + seed * 1e-6

        with mock.patch.object(discrete, "lock_time", lock_time):
            locks, refusals = bench.channel_lock_times(discrete.nominal("tt"), [29.0, 30.0])
        self.assertEqual(len(locks), 4)
        self.assertEqual(refusals, ["lock time at N 29.00, seed 3: no lock", "lock time at N 30.00, seed 3: no lock"])
