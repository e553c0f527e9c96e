"""step_error_pct and the model's start from a loop run."""

import dataclasses
import sys
import types
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import agreement  # noqa: E402
from model import discrete  # noqa: E402

STEP = 100e-12


def decaying(cycles=80):
    """A settling sequence that starts at -100 ps, in s."""
    k = np.arange(cycles)
    return -STEP * np.exp(-k / 12) * np.cos(k / 9)


class StepError(unittest.TestCase):
    def test_known_difference_at_a_known_cycle(self):
        run = decaying()
        model = run.copy()
        model[17] -= 7.5e-12
        self.assertAlmostEqual(agreement.step_error_pct(run, model), 7.5, places=9)
        self.assertEqual(agreement.worst_difference(run, model), (17, 7.5e-12))

    def test_worst_of_two_differences_in_either_order(self):
        run = decaying()
        first, second = run.copy(), run.copy()
        first[5] += 4e-12
        first[40] -= 9e-12
        second[5] -= 9e-12
        second[40] += 4e-12
        self.assertEqual(agreement.worst_difference(run, first)[0], 40)
        self.assertEqual(agreement.worst_difference(run, second)[0], 5)
        self.assertAlmostEqual(agreement.step_error_pct(run, first), 9.0, places=9)
        self.assertAlmostEqual(agreement.step_error_pct(run, second), 9.0, places=9)

    def test_a_model_of_twice_the_response_is_far_off(self):
        run = decaying()
        self.assertAlmostEqual(agreement.step_error_pct(run, 2 * run), 100.0, places=9)
        self.assertAlmostEqual(agreement.step_error_pct(2 * run, run), 100.0, places=9)

    def test_a_swapped_sign_is_far_off(self):
        run = decaying()
        self.assertAlmostEqual(agreement.step_error_pct(run, -run), 200.0, places=9)

    def test_identical_sequences_agree(self):
        self.assertEqual(agreement.step_error_pct(decaying(), decaying()), 0.0)

    def test_share_is_of_the_step(self):
        run = decaying()
        model = run + 5e-12
        self.assertAlmostEqual(agreement.step_error_pct(run, model, step=50e-12), 10.0, places=9)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(agreement.AgreementError):
            agreement.step_error_pct(decaying(80), decaying(79))
        with self.assertRaises(agreement.AgreementError):
            agreement.step_error_pct(decaying(79), decaying(80))

    def test_missing_or_garbled_sequences_fail(self):
        run = decaying()
        broken = run.copy()
        broken[3] = np.nan
        cases = {"empty run": ([], run), "empty model": (run, []), "none": (None, run), "nan": (broken, run),
                 "two dimensions": (np.vstack([run, run]), np.vstack([run, run])), "text": ("-100e-12", run)}
        for name, (first, second) in cases.items():
            with self.subTest(name), self.assertRaises((agreement.AgreementError, ValueError, TypeError)):
                agreement.step_error_pct(first, second)
        for step in (0.0, -STEP, float("nan")):
            with self.subTest(step=step), self.assertRaises(agreement.AgreementError):
                agreement.step_error_pct(run, run, step=step)


class FirstCycles(unittest.TestCase):
    def test_the_first_eighty_cycles(self):
        errors = np.arange(120) * 1e-12
        np.testing.assert_array_equal(agreement.first_cycles(errors), errors[:80])

    def test_a_short_run_fails(self):
        with self.assertRaises(agreement.AgreementError):
            agreement.first_cycles(np.zeros(79))
        with self.assertRaises(agreement.AgreementError):
            agreement.first_cycles([])


class StartOffset(unittest.TestCase):
    def test_offset_of_a_known_line_either_way(self):
        time = np.linspace(0, 12e-9, 601)
        target = 2.937e9
        frequency = target + 250e3 + 40e3 / 1e-6 * (time - 11e-9)
        self.assertAlmostEqual(agreement.start_offset(time, frequency, 11e-9, target), 250e3, delta=1.0)
        self.assertAlmostEqual(agreement.start_offset(time, 2 * target - frequency, 11e-9, target), -250e3, delta=1.0)
        self.assertAlmostEqual(agreement.start_offset(time, frequency, 6e-9, target), 249.8e3, delta=1.0)

    def test_the_first_comparison_is_left_out(self):
        time = np.linspace(0, 12e-9, 1201)
        frequency = np.where(time > 10.9e-9, 3.0e9, 2.937e9)
        self.assertEqual(round(agreement.start_offset(time, frequency, 11e-9, 2.937e9)), 0)

    def test_missing_or_garbled_frequency_fails(self):
        time = np.linspace(0, 12e-9, 601)
        frequency = np.full_like(time, 2.937e9)
        broken = frequency.copy()
        broken[100] = np.nan
        cases = {"nan": (time, broken, 11e-9), "short": (time, frequency[:-1], 11e-9),
                 "no stretch": (time, frequency, 0.6e-9)}
        for name, (times, values, first) in cases.items():
            with self.subTest(name), self.assertRaises(agreement.AgreementError):
                agreement.start_offset(times, values, first, 2.937e9)


class ModelStart(unittest.TestCase):
    def setUp(self):
        self.p = discrete.nominal()
        self.band, self.vctrl = self.p.operating_point(29 + 24248 / 65536)
        self.gain = discrete.gain_from_curve(self.p, 29 + 24248 / 65536)

    def errors(self, p, band=None, vctrl=None, first=-STEP, offset=0.0):
        return agreement.model_errors(p, 29, 24248, self.band if band is None else band,
                                      self.vctrl if vctrl is None else vctrl, first, 80, offset, 0.0, self.gain, 0)

    def test_starts_at_the_run_first_error(self):
        errors = self.errors(self.p, first=-98.7e-12)
        self.assertAlmostEqual(errors[0], -98.7e-12, delta=1e-16)
        np.testing.assert_allclose(errors, discrete.step_response(self.p, 29, 24248, step=98.7e-12, cycles=80, gain=self.gain))

    def test_the_pump_current_moves_the_response(self):
        doubled = dataclasses.replace(self.p, icp_up=2 * self.p.icp_up, icp_dn=2 * self.p.icp_dn)
        self.assertGreater(agreement.step_error_pct(self.errors(self.p), self.errors(doubled)), 5)

    def test_a_run_on_another_band_or_vctrl_fails(self):
        with self.assertRaises(agreement.AgreementError):
            self.errors(self.p, band=(self.band + 1) % 4)
        with self.assertRaises(agreement.AgreementError):
            self.errors(self.p, vctrl=self.vctrl + 0.01)

    def test_bad_parameters_fail(self):
        with self.assertRaises(agreement.AgreementError):
            self.errors(dataclasses.replace(self.p, r=float("nan")))

    def test_line_tuning_passes_through_the_run(self):
        tuning = agreement.line_tuning(2, 0.6, 120e6, 2.937e9, 0.35, 1.40)
        p = dataclasses.replace(self.p, tuning=tuning, vhold=0.45)
        band, vctrl = p.operating_point(29.37)
        self.assertEqual(band, 2)
        self.assertAlmostEqual(vctrl, 0.6, places=9)
        self.assertAlmostEqual(p.kvco(band, vctrl) / 1e6, 120.0, places=6)
        with self.assertRaises(agreement.AgreementError):
            agreement.line_tuning(2, 0.6, -120e6, 2.937e9, 0.35, 1.40)

    def test_fitted_tuning_follows_the_cells(self):
        from behavioural import fit

        values, _ = fit.parameters()
        tuning = agreement.fitted_tuning(values, 0.35, 1.40)
        self.assertEqual(sorted(tuning), [0, 1, 2, 3])
        self.assertAlmostEqual(np.interp(0.8, *tuning[1]) / 1e9, fit.frequency_ghz(values, 1, 0.8), places=9)

    def test_loop_parameters_refuse_a_bad_set(self):
        where = types.SimpleNamespace(name="tt", temp=27.0)
        blocks = {"icp_up": 80e-6, "icp_dn": 79e-6, "reset_pulse": 200e-12, "early_threshold": 1e-12,
                  "static_offset": 5e-12, "r": 15e3, "c1": 150e-12, "c2": 4.4e-12}
        p = agreement.loop_parameters(where, self.p.tuning, 0.45, (0.35, 1.40), blocks, 1.5e-12, (100e-12, 0.6e-12), "test")
        self.assertAlmostEqual(p.dtc_delay[1023] - p.dtc_delay[0], 1023 * 0.6e-12, delta=1e-18)
        self.assertEqual((p.c_vctrl, p.reference_jitter), (1.5e-12, 0.0))
        with self.assertRaises(agreement.AgreementError):
            agreement.loop_parameters(where, self.p.tuning, 0.45, (0.35, 1.40), blocks | {"c1": -1e-12}, 1.5e-12,
                                      (100e-12, 0.6e-12), "test")


class CornerModel(unittest.TestCase):
    def pulses(self, up=78e-6, down=81e-6):
        """One rest cycle and LONG_PULSES' cycles after it, with a 250 ps reset pulse and 1 ns pulses."""
        offsets = np.array([0, 0, -1, 0, 0, 1, 0]) * 1e-9
        rest = 0.02e-15
        charge = np.full(7, rest)
        charge[2] += up * 1e-9
        charge[5] -= down * 1e-9
        widths = np.full(7, 250e-12)
        up_widths, down_widths = widths + 10e-12, widths.copy()
        up_widths[2] += 1e-9
        down_widths[5] += 1e-9
        return offsets, charge, up_widths, down_widths

    def test_pump_figures_of_known_currents(self):
        found = agreement.pump_figures(*self.pulses())
        self.assertAlmostEqual(found["icp_up"], 78e-6, delta=1e-12)
        self.assertAlmostEqual(found["icp_dn"], 81e-6, delta=1e-12)
        self.assertAlmostEqual(found["reset_pulse"], 250e-12, delta=1e-18)
        swapped = agreement.pump_figures(*self.pulses(81e-6, 78e-6))
        self.assertAlmostEqual(swapped["icp_up"], 81e-6, delta=1e-12)

    def test_a_swapped_pump_or_short_run_fails(self):
        offsets, charge, up, down = self.pulses()
        with self.assertRaises(agreement.pb.BenchError):
            agreement.pump_figures(offsets, -charge, up, down)
        with self.assertRaises(agreement.pb.BenchError):
            agreement.pump_figures(offsets[:-1], charge[:-1], up[:-1], down[:-1])

    def test_tuning_slope_of_a_known_line(self):
        vctrls = [0.55, 0.65]
        self.assertAlmostEqual(agreement.tuning_slope(vctrls, [2.9 + 0.12 * v for v in vctrls]) / 1e6, 120.0, places=6)
        with self.assertRaises(agreement.pb.BenchError):
            agreement.tuning_slope(vctrls, [2.95, 2.94])
        with self.assertRaises(agreement.pb.BenchError):
            agreement.tuning_slope(vctrls, [2.95, float("nan")])

    def test_loop_parameters_take_a_whole_curve(self):
        where = types.SimpleNamespace(name="tt", temp=27.0)
        p = discrete.nominal()
        blocks = {name: getattr(p, name) for name in ("icp_up", "icp_dn", "reset_pulse", "static_offset", "r", "c1", "c2")}
        curve = 100e-12 + 0.6e-12 * np.arange(1024) + 0.2e-12 * np.sin(np.arange(1024) / 100)
        made = agreement.loop_parameters(where, p.tuning, 0.45, (0.35, 1.40), blocks, 1.5e-12, curve, "test")
        np.testing.assert_array_equal(made.dtc_delay, curve)
        with self.assertRaises(agreement.AgreementError):
            agreement.loop_parameters(where, p.tuning, 0.45, (0.35, 1.40), blocks, 1.5e-12, curve[:-1], "test")


class DtcLine(unittest.TestCase):
    """The model's DTC as the line through its end points, on the comparison near the model bench's set at tt."""

    def setUp(self):
        self.where = types.SimpleNamespace(name="tt", temp=27.0)
        self.p = dataclasses.replace(discrete.nominal(), c_vctrl=1.5e-12, static_offset=13e-12)
        self.blocks = {name: getattr(self.p, name) for name in ("icp_up", "icp_dn", "reset_pulse", "static_offset", "r", "c1", "c2")}
        self.band, self.vctrl = self.p.operating_point(29 + 24248 / 65536)
        self.gain = discrete.gain_from_curve(self.p, 29 + 24248 / 65536)

    def errors(self, dtc):
        made = agreement.loop_parameters(self.where, self.p.tuning, self.p.vhold, (0.35, 1.40), self.blocks, 1.5e-12, dtc, "test")
        return agreement.model_errors(made, 29, 24248, self.band, self.vctrl, -STEP, 80, 0.0, 0.0, self.gain, 0)

    def test_known_line(self):
        np.testing.assert_array_equal(agreement.line_dtc((100e-12, 0.6e-12)), [100e-12, 0.6e-12])

    def test_missing_or_garbled_line_fails(self):
        for line in ((100e-12, 0.0), (100e-12, -0.6e-12), (100e-12, float("nan")), (100e-12,), (100e-12, 0.6e-12, 1e-12)):
            with self.subTest(line=line), self.assertRaises(agreement.AgreementError):
                agreement.line_dtc(line)

    def test_a_bow_of_the_worst_corner_moves_the_share_little(self):
        # 0.5 ps of bow, over the DTC's INL at every corner (0.39 ps at ss_hot)
        codes = np.arange(1024)
        line = np.array([100e-12, 0.6e-12])
        bowed = line[0] + line[1] * codes + 0.5e-12 * np.sin(np.pi * codes / 1023)
        self.assertLess(agreement.step_error_pct(self.errors(bowed), self.errors(line)), 1.0)

    def test_a_step_off_by_half_shows(self):
        line = np.array([100e-12, self.p.dtc_delay[-1] / 1023])
        self.assertGreater(agreement.step_error_pct(self.errors(line), self.errors(line * [1, 0.5])), 20)

class Sensitivity(unittest.TestCase):
    """The comparison on a set near the model bench's at tt (1.5 pF on vctrl, +13 ps of zero-charge point)."""

    def setUp(self):
        self.p = dataclasses.replace(discrete.nominal(), c_vctrl=1.5e-12, static_offset=13e-12)
        self.band, self.vctrl = self.p.operating_point(29 + 24248 / 65536)
        self.gain = discrete.gain_from_curve(self.p, 29 + 24248 / 65536)
        self.run = self.errors(self.p)

    def errors(self, p):
        return agreement.model_errors(p, 29, 24248, self.band, self.vctrl, -STEP, 80, 0.0, 0.0, self.gain, 0)

    def share(self, **changes):
        return agreement.step_error_pct(self.run, self.errors(dataclasses.replace(self.p, **changes)))

    def test_pump_current_off_by_thirty_percent(self):
        low = self.share(icp_up=0.7 * self.p.icp_up, icp_dn=0.7 * self.p.icp_dn)
        high = self.share(icp_up=1.3 * self.p.icp_up, icp_dn=1.3 * self.p.icp_dn)
        self.assertGreater(low, 20)
        self.assertGreater(high, 10)

    def test_static_offset_off_by_thirty_percent_of_the_step(self):
        for offset in (self.p.static_offset + 0.3 * STEP, self.p.static_offset - 0.3 * STEP):
            with self.subTest(offset=offset):
                self.assertGreater(self.share(static_offset=offset), 20)

    def test_the_offset_of_the_review_case_shows(self):
        # the behavioural divider's +1.1 ps against the loop's own +13.0 ps at tt
        self.assertGreater(self.share(static_offset=1.1e-12), 10)


class DetectorFigures(unittest.TestCase):
    def cycles(self, offset=4e-12, up=78e-6, down=80e-6):
        """A pump whose charge a cycle is -I (error - offset), with I = up for late and down for early dividers."""
        errors = np.array([-90, -30, 10, -10, 30, -60, 0]) * 1e-12
        charges = -np.where(errors < offset, up, down) * (errors - offset)
        return errors, charges, np.full(7, 260e-12), np.full(7, 250e-12)

    def test_zero_charge_point_and_current_either_side(self):
        for offset in (4e-12, -6e-12):
            with self.subTest(offset=offset):
                found = agreement.detector_figures(*self.cycles(offset, 79e-6, 79e-6))
                self.assertAlmostEqual(found["static_offset"], offset, delta=1e-16)
                self.assertAlmostEqual(found["icp_up"], 79e-6, delta=1e-12)
                self.assertEqual(found["icp_up"], found["icp_dn"])
                self.assertAlmostEqual(found["reset_pulse"], 250e-12, delta=1e-18)

    def test_mismatched_currents_go_in_as_one(self):
        found = agreement.detector_figures(*self.cycles(0.0, 76e-6, 80e-6))
        self.assertEqual(found["icp_up"], found["icp_dn"])
        self.assertGreater(found["icp_up"], 75e-6)
        self.assertLess(found["icp_up"], 81e-6)
        self.assertLess(abs(found["static_offset"]), 2e-12)

    def test_swapped_pump_or_garbled_cycles_fail(self):
        errors, charges, up, down = self.cycles()
        cases = {"swapped": (errors, -charges, up, down), "one side": (np.abs(errors) + 1e-12, charges, up, down),
                 "ragged": (errors, charges[:-1], up, down), "nan": (errors, np.append(charges[:-1], np.nan), up, down),
                 "short": (errors[:2], charges[:2], up[:2], down[:2]), "no pulse": (errors, charges, up, np.zeros(7))}
        for name, case in cases.items():
            with self.subTest(name), self.assertRaises(agreement.pb.BenchError):
                agreement.detector_figures(*case)


if __name__ == "__main__":
    unittest.main()
