import contextlib
import dataclasses
import io
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import constants_sv, discrete, registers  # noqa: E402
from model.discrete import ModelError  # noqa: E402
from model.parameters import CODES, REFERENCE_HZ  # noqa: E402

QUIET = discrete.Detector(0.0, False, False, 0)


def linear_dtc(gain, n):
    """A DTC whose end-point step puts G exactly at `gain` on channel n."""
    step = 1 / (n * REFERENCE_HZ) / gain
    return dataclasses.replace(discrete.nominal(), dtc_delay=np.arange(CODES) * step)


def jittered(sigma, corner="tt"):
    """A nominal set with white reference jitter of sigma seconds rms an edge."""
    return dataclasses.replace(discrete.nominal(corner), reference_jitter=2 * sigma**2 / REFERENCE_HZ)


def settled(p, nint, frac, gain, cycles=6000, **options):
    logic = discrete.Logic(nint, frac, gain=gain, **options)
    analog, trace = discrete.simulate(p, logic, 20000, until_lock=True)
    if not trace.lock[-1]:
        raise AssertionError(f"no lock on {nint} + {frac}")
    _, after = discrete.simulate(p, logic, cycles, analog)
    return logic, after


class Held:
    """A logic that holds the loop at vhold on one band and never moves."""

    def __init__(self, band, modulus):
        self.drive_out = discrete.Drive(code=0, modulus=modulus, band=band, hold=True, pump=False)
        self.edges = []

    def drive(self):
        return self.drive_out

    def update(self, detector):
        self.edges.append(detector.divider_edges)


class Filter(unittest.TestCase):
    def setUp(self):
        self.p = discrete.nominal()

    def test_impulse_keeps_its_charge_and_relaxes_through_r(self):
        p = self.p
        analog = discrete.Analog(p, vctrl=0.7)
        analog.align(discrete.Drive(code=0, band=1), 100e-12)
        analog.step(discrete.Drive(code=0, modulus=29, band=1, hold=False, pump=True))
        charge = -p.icp * 100e-12
        total = p.c1 + p.c2
        mean = (p.c1 * analog.v1 + p.c2 * analog.v2) / total
        self.assertAlmostEqual(mean, 0.7 + charge / total, delta=1e-12)
        tau = p.r * p.c1 * p.c2 / total
        self.assertAlmostEqual(analog.v2 - analog.v1, charge / p.c2 * math.exp(-discrete.PERIOD / tau), delta=1e-12)

    def net_charge(self, p, error):
        analog = discrete.Analog(p, vctrl=0.7)
        drive = discrete.Drive(code=0, modulus=29, band=1, hold=False, pump=True)
        analog.align(drive, error)
        analog.step(drive)
        total = p.c1 + p.c2
        return ((p.c1 * analog.v1 + p.c2 * analog.v2) - 0.7 * total)

    def test_static_offset_is_the_zero_charge_point_with_the_mismatch_in_it(self):
        for offset in (3e-12, -3e-12):
            p = dataclasses.replace(self.p, icp_up=84e-6, icp_dn=76e-6, reset_pulse=250e-12, static_offset=offset)
            self.assertAlmostEqual(self.net_charge(p, offset) / 1e-15, 0.0, delta=1e-3)
            # the slopes either side of zero error are the DN and UP currents
            self.assertAlmostEqual(self.net_charge(p, 10e-12) - self.net_charge(p, 5e-12), -76e-6 * 5e-12, delta=1e-19)
            self.assertAlmostEqual(self.net_charge(p, -5e-12) - self.net_charge(p, -10e-12), -84e-6 * 5e-12, delta=1e-19)

    def test_bleed_charges_the_filter_at_its_rate(self):
        p = self.p
        analog = discrete.Analog(p, vctrl=0.7)
        drive = discrete.Drive(code=0, modulus=29, band=1, hold=False, pump=True, bleed=10)
        analog.align(drive, 0.0)
        for _ in range(50):
            analog.target = analog.phase  # keep the detector at zero error
            analog.step(drive)
        total = p.c1 + p.c2
        mean = (p.c1 * analog.v1 + p.c2 * analog.v2) / total
        self.assertAlmostEqual(mean - 0.7, 10 * p.bleed_step * 50 * discrete.PERIOD / total, delta=1e-9)

    def test_bleed_follows_its_time_constant(self):
        # 50 periods of 10 ns against a 100 ns lag leave the charge short by the step times tau
        for tau, short in ((0.0, 0.0), (100e-9, 100e-9 * (1 - math.exp(-5)))):
            with self.subTest(tau=tau):
                p = dataclasses.replace(self.p, bleed_tau=tau)
                analog = discrete.Analog(p, vctrl=0.7)
                analog.step(discrete.Drive(code=0, modulus=29, band=1, hold=False, pump=True, bleed=0))
                drive = discrete.Drive(code=0, modulus=29, band=1, hold=False, pump=True, bleed=10)
                start = (p.c1 * analog.v1 + p.c2 * analog.v2) / (p.c1 + p.c2)
                for _ in range(50):
                    analog.target = analog.phase
                    analog.step(drive)
                total = p.c1 + p.c2
                mean = (p.c1 * analog.v1 + p.c2 * analog.v2) / total
                expected = 10 * p.bleed_step * (50 * discrete.PERIOD - short) / total
                self.assertAlmostEqual(mean - start, expected, delta=0.002 * expected)

    def test_bleed_lag_starts_settled_at_the_first_code(self):
        p = dataclasses.replace(self.p, bleed_tau=1e-6)
        analog = discrete.Analog(p, vctrl=0.7)
        analog.step(discrete.Drive(code=0, modulus=29, band=1, hold=False, pump=True, bleed=-4))
        self.assertAlmostEqual(analog.bleed, -4 * p.bleed_step, delta=1e-15)

    def test_hold_settles_through_both_resistors_into_c1(self):
        p = self.p
        analog = discrete.Analog(p, vctrl=0.0)
        held = Held(band=1, modulus=29)
        tau = (p.hold_resistance + p.r) * p.c1
        discrete.simulate(p, held, int(round(tau / discrete.PERIOD)), analog)
        self.assertAlmostEqual(analog.v1 / p.vhold, 1 - math.exp(-1), delta=0.03)

    def test_held_divider_counts_the_oscillator(self):
        p = self.p
        analog = discrete.Analog(p, vctrl=p.vhold)
        held = Held(band=2, modulus=30)
        discrete.simulate(p, held, 600, analog)
        expected = 512 * p.frequency(2, p.vhold) / (30 * REFERENCE_HZ)
        self.assertLessEqual(abs(held.edges[550] - held.edges[38] - expected), 1)


class Jitter(unittest.TestCase):
    def errors(self, sigma, seed=discrete.SEED):
        p = dataclasses.replace(discrete.nominal(), reference_jitter=2 * sigma**2 / REFERENCE_HZ)
        analog = discrete.Analog(p, vctrl=p.vhold, seed=seed)
        held = Held(band=1, modulus=29)
        errors = []
        for _ in range(4000):
            errors.append(analog.step(held.drive()).error)
            analog.target = analog.phase
        return np.array(errors)

    def test_reference_edges_carry_the_white_jitter(self):
        errors = self.errors(0.3e-12)
        self.assertAlmostEqual(np.std(errors) / 0.3e-12, 1, delta=0.1)
        self.assertLess(np.std(self.errors(0.0)), 1e-18)

    def test_fixed_seed_repeats(self):
        np.testing.assert_array_equal(self.errors(0.3e-12), self.errors(0.3e-12))
        self.assertFalse(np.array_equal(self.errors(0.3e-12), self.errors(0.3e-12, seed=2)))


class Spur(unittest.TestCase):
    def tone(self, beta, bin_index, length=4096):
        return beta * np.sin(2 * np.pi * bin_index * np.arange(length) / length)

    def test_sinusoid_gives_beta_over_two(self):
        level, offset = discrete.spur_dbc(self.tone(0.01, 37))
        self.assertAlmostEqual(level, 20 * math.log10(0.005), delta=0.5)
        self.assertAlmostEqual(offset, 37 * REFERENCE_HZ / 4096)

    def test_twice_the_amplitude_shows(self):
        single, _ = discrete.spur_dbc(self.tone(0.01, 37))
        double, _ = discrete.spur_dbc(self.tone(0.02, 37))
        self.assertAlmostEqual(double - single, 20 * math.log10(2), delta=0.1)

    def test_sawtooth_fundamental(self):
        # a sawtooth of peak-to-peak s has a fundamental of peak s / pi
        ramp = 0.02 * (np.arange(4096) % 64 / 64 - 0.5)
        level, offset = discrete.spur_dbc(ramp)
        self.assertAlmostEqual(level, 20 * math.log10(0.02 / math.pi / 2), delta=0.5)
        self.assertAlmostEqual(offset, REFERENCE_HZ / 64)

    def test_largest_line_in_both_orders(self):
        for first, second in ((0.01, 0.004), (0.004, 0.01)):
            level, offset = discrete.spur_dbc(self.tone(first, 100) + self.tone(second, 300))
            self.assertAlmostEqual(level, 20 * math.log10(max(first, second) / 2), delta=0.5)
            self.assertEqual(offset, (100 if first > second else 300) * REFERENCE_HZ / 4096)

    def test_dc_is_no_spur(self):
        self.assertEqual(discrete.spur_dbc(np.full(4096, 5.0))[0], discrete.SPUR_FLOOR_DBC)
        level, offset = discrete.spur_dbc(5.0 + self.tone(0.001, 1))
        self.assertAlmostEqual(level, 20 * math.log10(0.0005), delta=0.1)
        self.assertEqual(offset, REFERENCE_HZ / 4096)

    def test_garbled_phase_fails(self):
        for phase in ([], np.zeros(8), np.full(64, np.nan), np.zeros((64, 2))):
            with self.assertRaises(ModelError):
                discrete.spur_dbc(phase)

    def test_fold_keeps_a_repeating_line_and_lowers_noise(self):
        k = np.arange(8 * 512)
        line = 0.02 * np.sin(2 * np.pi * 5 * k / 512)
        noise = np.random.default_rng(3).normal(0, 0.05, k.size)
        folded = discrete.fold(line + noise, 512)
        self.assertEqual(folded.shape, (512,))
        np.testing.assert_allclose(discrete.fold(line, 512), line[:512], atol=1e-15)
        self.assertLess(np.std(folded - line[:512]), 0.05 / np.sqrt(8) * 1.3)
        self.assertGreater(np.std(folded - line[:512]), 0.05 / np.sqrt(8) * 0.7)

    def test_fold_refuses_a_ragged_record(self):
        for phase, length in ((np.zeros(1000), 512), (np.zeros(100), 512), (np.zeros((4, 512)), 512), (np.zeros(512), 0)):
            with self.assertRaises(ModelError):
                discrete.fold(phase, length)

    def test_every_word_is_read_on_at_least_four_records(self):
        for frac, length, count in ((1, 65536, 4), (150, 32768, 4), (300, 16384, 4), (24248, 8192, 4), (32768, 4096, 8), (0, 4096, 8)):
            with self.subTest(frac=frac):
                self.assertEqual(discrete.record_length(frac), length)
                self.assertEqual(discrete.record_count(length), count)

    def test_record_holds_whole_periods(self):
        self.assertEqual(discrete.record_length(1), 65536)
        self.assertEqual(discrete.record_length(32768), 4096)
        self.assertEqual(discrete.record_length(0), 4096)
        self.assertEqual(discrete.record_length(24248) % (65536 // math.gcd(24248, 65536)), 0)


class Accumulator(unittest.TestCase):
    def test_hand_worked_sequence(self):
        # F = 24248, G = 900 from content 20000; each drive carries the modulus of the interval
        # that its edge starts, which is the carry of the next update
        logic = discrete.Logic(29, 24248, gain=900, band=1, content=20000, start="track", lms=False, trim=False)
        expected = [(625, 29), (292, 30), (859, 29), (526, 29)]
        for code, modulus in expected:
            drive = logic.drive()
            self.assertEqual((drive.code, drive.modulus), (code, modulus))
            logic.update(QUIET)
        self.assertFalse(logic.cal_fail)

    def test_carry_on_nint_30(self):
        logic = discrete.Logic(30, 13000, gain=800, band=2, content=60000, start="track", lms=False, trim=False)
        self.assertEqual(logic.drive().modulus, 31)
        logic.update(QUIET)
        self.assertEqual(logic.drive().modulus, 30)

    def test_word_past_30_2_is_clamped_and_flagged(self):
        logic = discrete.Logic(30, 40000)
        self.assertEqual((logic.nint, logic.frac), (30, 13107))
        self.assertTrue(logic.word_clamped)
        self.assertFalse(discrete.Logic(30, 13107).word_clamped)

    def test_word_and_gain_reach_the_code_two_updates_later(self):
        logic = discrete.Logic(29, 24248, gain=900, band=1, content=20000, start="track", lms=False, trim=False)
        logic.write("DTC_GAIN", 450)
        codes = []
        for _ in range(4):
            codes.append(logic.drive().code)
            logic.update(QUIET)
        # the write takes effect in the first update, and its G reaches the code launched two
        # updates after that one (content 27208)
        self.assertEqual(codes, [625, 292, 859, 263])

    def test_code_clips_and_raises_cal_fail(self):
        logic = discrete.Logic(29, 100, gain=1500, band=1, content=0, start="track", lms=False, trim=False)
        self.assertEqual(logic.drive().code, 1023)
        self.assertTrue(logic.cal_fail)

    def test_bad_word_fails(self):
        for nint, frac in ((31, 0), (29, 65536), (29, -1)):
            with self.assertRaises(ModelError):
                discrete.Logic(nint, frac)


class Lms(unittest.TestCase):
    word = (29, 24248)
    n = 29 + 24248 / 65536

    def test_converges_from_35_percent_high(self):
        p = linear_dtc(626, self.n)
        logic, _ = settled(p, *self.word, gain=845)
        self.assertLess(abs(logic.gain_codes - 626), 0.01 * 626)

    def test_converges_from_35_percent_low(self):
        p = linear_dtc(1000, self.n)
        logic, _ = settled(p, *self.word, gain=650)
        self.assertLess(abs(logic.gain_codes - 1000), 0.01 * 1000)

    def test_wrong_sign_does_not_converge(self):
        p = linear_dtc(626, self.n)
        logic = discrete.Logic(*self.word, gain=845, lms_sign=-1)
        discrete.simulate(p, logic, 8000)
        self.assertGreater(abs(logic.gain_codes - 626), 0.05 * 626)

    def test_holds_on_an_integer_word(self):
        p = linear_dtc(626, 29.0)
        logic, after = settled(p, 29, 0, gain=700, cycles=2000)
        self.assertEqual(set(after.gain), {700})

    def test_converges_from_the_reset_value_at_both_extreme_corners(self):
        for gain in (360, 850):
            with self.subTest(gain=gain):
                logic, _ = settled(linear_dtc(gain, self.n), *self.word, gain=None)
                self.assertLess(abs(logic.gain_codes - gain), 0.01 * gain)

    def test_near_integer_word_learns_on_the_helper(self):
        for frac, n in ((1, 29.0), (65535, 30.0)):
            with self.subTest(frac=frac):
                logic, _ = settled(linear_dtc(626, n), 29, frac, gain=845)
                self.assertEqual(logic.word, frac)
                self.assertLess(abs(logic.gain_codes - 626), 0.01 * 626)


class LmsRule(unittest.TestCase):
    """The update on its own: F = 16384 wraps every fourth cycle."""

    def run_rule(self, early):
        logic = discrete.Logic(29, 16384, gain=500, band=1, start="track")
        logic.step, logic.gear_length = 1 << 8, 1 << 20
        start = logic.gain
        for k in range(64):
            logic.drive()
            logic.update(discrete.Detector(0.0, early(k), False, 0))
        return (logic.gain - start) >> 8

    def test_early_rising_with_the_content_raises_gain(self):
        self.assertEqual(self.run_rule(lambda k: k % 4 >= 2), 31)

    def test_early_falling_with_the_content_lowers_gain(self):
        self.assertEqual(self.run_rule(lambda k: k % 4 < 2), -31)

    def test_early_held_to_one_sign_leaves_gain_alone(self):
        for level in (False, True):
            with self.subTest(early=level):
                self.assertEqual(self.run_rule(lambda k: level), 0)


class GearHold(unittest.TestCase):
    """In tracking the gear waits at hold_step_log2 until the offset trim holds."""

    def steps(self, step_log2, trim_held, trim=True, cycles=300):
        logic = discrete.Logic(29, 24248, gain=500, band=1, start="track", trim=trim)
        logic.step, logic.gear_count, logic.gear_length = 1 << step_log2, 0, 96
        logic.trim_held = trim_held
        for _ in range(cycles):
            logic.drive()
            logic.update(discrete.Detector(0.0, False, False, 0))
            logic.trim_held = trim_held
        return logic.step.bit_length() - 1

    def test_gear_waits_at_half_a_code_while_the_trim_runs(self):
        hold = discrete.CONSTANTS["lms"]["hold_step_log2"]
        self.assertEqual(hold, 7)
        self.assertEqual(self.steps(hold, trim_held=False), hold)
        self.assertEqual(self.steps(hold + 2, trim_held=False), hold)

    def test_gear_goes_on_once_the_trim_holds_or_is_off(self):
        hold = discrete.CONSTANTS["lms"]["hold_step_log2"]
        self.assertEqual(self.steps(hold, trim_held=True), hold - 3)
        self.assertEqual(self.steps(hold, trim_held=False, trim=False), hold - 3)


class HelperRule(unittest.TestCase):
    """The update on the helper word F = 4096, which wraps every 16 cycles: a code a cycle in the
    lowest and the highest quarter of the content."""

    def run_rule(self, early, cycles=64):
        # the helper word from the start, since a word set afterwards reaches the content two
        # updates late
        logic = discrete.Logic(29, 4096, gain=500, band=1, start="track")
        logic.state = "helper"
        logic.step, logic.gear_length = 1 << 8, 1 << 20
        start = logic.gain
        for _ in range(cycles):
            content = logic.content
            logic.drive()
            logic.update(discrete.Detector(0.0, early(content), False, 0))
        return (logic.gain - start) >> 8

    def test_helper_word_is_the_one_near_the_integer(self):
        self.assertEqual(discrete.Logic(29, 1).helper, 4096)
        self.assertEqual(discrete.Logic(29, 65535).helper, 61440)
        self.assertIsNone(discrete.Logic(29, 24248).helper)

    def test_early_rising_with_the_content_raises_gain(self):
        # four cycles of each outer quarter in every period of 16, each moving G by one code
        self.assertEqual(self.run_rule(lambda content: content >= 32768), 32)

    def test_early_falling_with_the_content_lowers_gain(self):
        self.assertEqual(self.run_rule(lambda content: content < 32768), -32)

    def test_early_held_to_one_sign_leaves_gain_alone(self):
        for level in (False, True):
            with self.subTest(early=level):
                self.assertEqual(self.run_rule(lambda content: level), 0)


class Trim(unittest.TestCase):
    def test_static_offset_is_trimmed_in_both_signs(self):
        p = discrete.nominal()
        code_ps = p.bleed_step * discrete.PERIOD / p.icp * 1e12
        for offset, sign in ((4e-12, -1), (-4e-12, 1)):
            logic, after = settled(dataclasses.replace(p, static_offset=offset), 29, 24248, gain=845)
            # the trim holds one of the two codes either side of balance
            self.assertEqual(np.sign(logic.bleed), sign)
            self.assertLess(abs(np.mean(after.error[-500:])) * 1e12, code_ps + 0.1)

    def test_holds_before_the_record_and_stays_held_in_lock(self):
        for sigma in (0.7e-12, 4e-12):
            with self.subTest(sigma=sigma):
                p = jittered(sigma)
                logic, analog, _ = discrete.settled(p, 29, 21845, None, 8192, 20000, discrete.CONSTANTS)
                self.assertTrue(logic.trim_held)
                _, after = discrete.simulate(p, logic, 4096, analog)
                self.assertEqual(len(set(after.bleed)), 1)
                self.assertTrue(all(after.lock))

    def test_loss_of_lock_restarts_the_trim(self):
        p = discrete.nominal()
        logic, analog, _ = discrete.settled(p, 29, 24248, None, 4096, 20000, discrete.CONSTANTS)
        self.assertTrue(logic.trim_held)
        far = discrete.Detector(500e-12, True, True, 0)
        for _ in range(discrete.CONSTANTS["lock"]["outside_cycles"]):
            logic.drive()
            logic.update(far)
        self.assertFalse(logic.lock)
        self.assertFalse(logic.trim_held)
        self.assertEqual(logic.trim_window, discrete.CONSTANTS["trim"]["window"])

    def test_record_before_the_trim_settles_fails(self):
        with self.assertRaises(ModelError):
            discrete.frac_spur(discrete.nominal(), 29, 24248, settle=0)

    def test_early_threshold_sets_the_balance(self):
        p = dataclasses.replace(discrete.nominal(), early_threshold=5e-12)
        code_ps = p.bleed_step * discrete.PERIOD / p.icp * 1e12
        logic, after = settled(p, 29, 24248, gain=845)
        self.assertLess(abs(np.median(after.error[-500:]) * 1e12 - 5), code_ps)


class BleedLag(unittest.TestCase):
    """The trim against the bleed's measured settling: the bleed bench's worst one-code step at each corner over
    ln 10 (signoff sim signoff/pll.toml bleed, schematic, commit d0ba9d9), on the nominal sets with the detector
    offsets that the model bench measured on the loop's own edges (whole run of commit 14e4970)."""

    TAU = {"tt": 2.65e-9, "ss_hot": 6.25e-9, "ff_cold": 2.74e-9}
    OFFSET = {"tt": 3.03e-12, "ss_hot": 7.00e-12, "ff_cold": 1.06e-12}
    WORDS = ((29, 24248), (30, 13107), (29, 0))
    SLOW = 1e-6

    def distances(self, tau_of):
        """How far the held code lies from balance, in codes, for every corner and word."""
        found = {}
        for corner, offset in self.OFFSET.items():
            base = discrete.nominal(corner)
            p = dataclasses.replace(base, bleed_tau=tau_of(corner), static_offset=base.early_threshold + offset)
            code = p.bleed_step * discrete.PERIOD / p.icp
            for word in self.WORDS:
                logic, _, _ = discrete.settled(p, *word, None, 8192, 20000, discrete.CONSTANTS)
                self.assertTrue(logic.trim_held)
                found[corner, word] = abs(logic.bleed + offset / code)
        return found

    def test_trim_holds_within_a_code_with_the_measured_lag(self):
        for case, distance in self.distances(self.TAU.get).items():
            with self.subTest(case=case):
                self.assertLessEqual(distance, 1.0)

    # Listed miss: with the logic as the RTL has it, a 1 us lag leaves every case within 0.81 code of
    # balance, so it no longer shows that a lag like the first bleed's breaks the trim (doc/failures.rst).
    @unittest.expectedFailure
    def test_a_lag_like_the_old_bleed_breaks_it(self):
        found = self.distances(lambda corner: self.SLOW)
        self.assertGreater(max(found.values()), 1.0)

    def test_negative_or_missing_lag_fails(self):
        for value in (-1e-9, float("nan"), None):
            with self.assertRaises(ModelError):
                discrete.check(dataclasses.replace(discrete.nominal(), bleed_tau=value))


class StepResponse(unittest.TestCase):
    def setUp(self):
        self.p = discrete.nominal()

    def test_first_error_is_the_step_with_divider_late(self):
        errors = discrete.step_response(self.p, 29, 0, step=100e-12, cycles=10)
        self.assertAlmostEqual(errors[0], -100e-12, delta=1e-16)
        self.assertLess(errors[5], 0)
        self.assertLess(abs(errors[5]), abs(errors[0]))

    def continuous(self, n, cycles, pump_scale=1.0):
        """Step response of the linear continuous-time loop, 1 / (1 + Icp Kvco Z(s) / (N s))."""
        p = self.p
        band, vctrl = p.operating_point(n)
        gain = pump_scale * p.icp * p.kvco(band, vctrl)
        node = p.c2 + p.c_vctrl
        total, series = p.c1 + node, p.c1 * node / (p.c1 + node)
        numerator = np.polymul([n * total, 0, 0], [p.r * series, 1])
        denominator = np.polyadd(numerator, gain * np.array([p.r * p.c1, 1]))
        _, response = signal.step(signal.lti(numerator, denominator), T=np.arange(cycles) * discrete.PERIOD)
        return -100e-12 * response

    def test_matches_the_continuous_loop(self):
        errors = discrete.step_response(self.p, 29, 0, cycles=200)
        self.assertLess(np.max(np.abs(errors - self.continuous(29.0, 200))), 3e-12)
        self.assertGreater(np.max(np.abs(errors - self.continuous(29.0, 200, pump_scale=2))), 10e-12)
        self.assertGreater(np.max(np.abs(errors - self.continuous(29.0, 200, pump_scale=0.5))), 10e-12)

    def test_linear_in_the_step_and_its_sign(self):
        small = discrete.step_response(self.p, 29, 0, step=50e-12, cycles=200)
        large = discrete.step_response(self.p, 29, 0, step=100e-12, cycles=200)
        back = discrete.step_response(self.p, 29, 0, step=-100e-12, cycles=200)
        np.testing.assert_allclose(large, 2 * small, atol=0.05e-12)
        np.testing.assert_allclose(back, -large, atol=0.2e-12)

    def test_settles_on_a_fractional_word(self):
        errors = discrete.step_response(self.p, 29, 24248, cycles=600)
        self.assertLess(np.max(np.abs(errors[-20:])), 2e-12)

    def test_frequency_offset_pushes_the_divider_early(self):
        errors = discrete.step_response(self.p, 29, 0, step=0.0, cycles=5, offset_hz=1e6)
        self.assertGreater(errors[1], errors[0])
        self.assertGreater(errors[1], 0)

    def test_nominal_sets_are_valid_and_unknown_ones_fail(self):
        for corner in ("tt", "ss_hot", "ff_cold"):
            discrete.check(discrete.nominal(corner))
        self.assertLess(discrete.gain_from_curve(discrete.nominal("ss_hot"), 29.0), discrete.gain_from_curve(discrete.nominal("ff_cold"), 29.0))
        with self.assertRaises(ModelError):
            discrete.nominal("nokit")

    def test_garbled_parameters_fail(self):
        p = self.p
        broken = [
            dataclasses.replace(p, tuning={}),
            dataclasses.replace(p, tuning={1: ([0.0, 1.0], [3e9])}),
            dataclasses.replace(p, tuning={1: ([0.0, 1.0], [3.1e9, 3.0e9])}),
            dataclasses.replace(p, tuning={7: p.tuning[0]}),
            dataclasses.replace(p, dtc_delay=np.zeros(CODES)),
            dataclasses.replace(p, dtc_delay=np.arange(100) * 1e-12),
            dataclasses.replace(p, dtc_delay=np.where(np.arange(CODES) == 5, np.nan, p.dtc_delay)),
            dataclasses.replace(p, c1=-150e-12),
            dataclasses.replace(p, icp_up="80u"),
            dataclasses.replace(p, r=float("nan")),
            dataclasses.replace(p, vhold=2.0),
            dataclasses.replace(p, reference_jitter=-1e-33),
        ]
        for parameters in broken:
            with self.assertRaises(ModelError):
                discrete.step_response(parameters, 29, 0, cycles=5)


class LockTime(unittest.TestCase):
    def test_locks_with_band_search_and_counts_its_cycles(self):
        p = discrete.nominal()
        seconds = discrete.lock_time(p, 29.5)
        constants = discrete.CONSTANTS["sequencer"]
        search = constants["bias_cycles"] + constants["hold_cycles"] + 2 * (constants["trial_settle_cycles"] + constants["trial_cycles"])
        self.assertGreater(seconds, search * discrete.PERIOD)
        self.assertLess(seconds, 40e-6)

    def test_band_search_keeps_the_highest_band_at_or_below(self):
        p = discrete.nominal()
        for n in (29.2, 29.9):
            logic = discrete.Logic(*discrete.split_word(n))
            discrete.simulate(p, logic, 20000, until_lock=True)
            self.assertEqual(logic.band, p.operating_point(n)[0])

    def test_preset_35_percent_off_still_locks(self):
        p = linear_dtc(626, 29.37)
        self.assertLess(discrete.lock_time(p, 29.37, gain=845), 60e-6)

    def test_no_lock_fails(self):
        for limit in (500, 0):
            with self.assertRaises(discrete.LockError):
                discrete.lock_time(discrete.nominal(), 29.5, limit=limit)


class SteadyState(unittest.TestCase):
    def test_state_for_the_loop_bench(self):
        p = discrete.nominal()
        state = discrete.steady_state(p, 29, 24248, settle=2000)
        band, vctrl = p.operating_point(29 + 24248 / 65536)
        self.assertEqual(state.band, band)
        self.assertAlmostEqual(state.vctrl, vctrl, delta=0.01)
        self.assertLess(abs(state.gain - discrete.gain_from_curve(p, 29 + 24248 / 65536)), 3)
        self.assertTrue(0 <= state.content < 65536)
        self.assertIsInstance(state.trim_held, bool)


class LockStart(unittest.TestCase):
    """Logic started in lock, as pll_logic_cosim starts on the loop bench."""

    def detector(self, early=False, outside=False):
        return discrete.Detector(0.0, early, outside, 0)

    def test_outputs_and_registers_of_the_start(self):
        logic = discrete.Logic(29, 24248, gain=900, band=2, bleed=-3, content=20000, start="lock", trim_held=True)
        self.assertEqual(logic.drive(), discrete.Drive(code=625, modulus=29, band=2, hold=False, pump=True, bleed=-3))
        status = registers.unpack("STATUS", logic.read("STATUS"))
        self.assertEqual((status["lock"], status["search_done"], status["band"], registers.STATES[status["state"]]),
                         (1, 1, 2, "track"))
        self.assertEqual(registers.unpack("BAND", logic.read("BAND"))["force"], 0)
        self.assertEqual(logic.slow_step, logic.step)

    def test_lock_holds_seven_cycles_outside_and_falls_on_the_eighth(self):
        logic = discrete.Logic(29, 24248, gain=900, band=1, content=0, start="lock")
        for cycle in range(8):
            self.assertTrue(logic.lock)
            logic.update(self.detector(outside=True))
        self.assertFalse(logic.lock)
        self.assertTrue(logic.loss)

    def test_held_trim_keeps_its_bleed_and_a_running_one_steps(self):
        for held, bleed in ((True, 2), (False, 3)):
            logic = discrete.Logic(29, 24248, gain=900, band=1, bleed=2, start="lock", trim_held=held)
            for _ in range(16):
                logic.update(self.detector(early=False))
            self.assertEqual(logic.bleed, bleed)

    def test_first_toggle_counts_from_late_and_the_content_before(self):
        # early rising raises G by the slow step where the launched content did not wrap (50000
        # after 25752) and lowers it where it did (20000 after 61288)
        for content, sign in ((50000, 1), (20000, -1)):
            logic = discrete.Logic(29, 24248, gain=900, band=1, content=content, start="lock")
            before = logic.gain
            logic.update(self.detector(early=True))
            self.assertEqual(logic.gain - before, sign * logic.slow_step)

    def test_step_response_with_the_whole_logic(self):
        p = discrete.nominal()
        accumulator = discrete.step_response(p, 29, 24248, cycles=60)
        whole = discrete.step_response(p, 29, 24248, cycles=60, bleed=0, trim_held=True)
        sourcing = discrete.step_response(p, 29, 24248, cycles=60, bleed=5, trim_held=True)
        np.testing.assert_allclose(whole[:5], accumulator[:5], atol=0.05e-12)
        self.assertLess(abs(whole[-1] - accumulator[-1]), 2e-12)
        self.assertGreater(abs(sourcing[-1] - whole[-1]), 3e-12)


class FracSpur(unittest.TestCase):
    def test_integer_word_has_no_fractional_spur(self):
        self.assertLess(discrete.frac_spur_dbc(discrete.nominal(), 30, 0), -150)

    def test_wrong_gain_raises_the_spur(self):
        p = linear_dtc(626, 29.37)
        learned = discrete.frac_spur(p, 29, 24248, gain=845)
        frozen = discrete.frac_spur(p, 29, 24248, gain=845, lms=False)
        self.assertLess(learned.dbc, -45)
        self.assertFalse(learned.cal_fail)
        self.assertEqual(learned.word, (29, 24248))
        self.assertLess(learned.dbc, frozen.dbc - 6)

    def test_jitter_alone_reads_below_the_limit_once_records_are_averaged(self):
        p = dataclasses.replace(discrete.nominal(), reference_jitter=1.8e-31)
        single = discrete.frac_spur(p, 30, 0, records=1)
        averaged = discrete.frac_spur(p, 30, 0)
        self.assertEqual((single.cycles, averaged.cycles), (4096, 32768))
        self.assertGreater(single.dbc, -60)
        self.assertLess(averaged.dbc, single.dbc - 6)
        with self.assertRaises(ModelError):
            discrete.frac_spur(p, 30, 0, records=0)

    def test_worst_word_in_both_orders(self):
        p = discrete.nominal()
        words = [(30, 0), (29, 24248)]
        forward = discrete.worst_frac_spur(p, words)
        backward = discrete.worst_frac_spur(p, words[::-1])
        self.assertEqual(forward, backward)
        self.assertEqual(forward[1], (29, 24248))
        with self.assertRaises(ModelError):
            discrete.worst_frac_spur(p, [])


class Seeds(unittest.TestCase):
    """The worst word's spur over three seeds of the reference jitter on the nominal tt set, at the
    two ends of the jitter figures in hand: 0.5 ps an edge (the datasheet's DTC estimate) and 4.7 ps
    (the model bench's at ss_hot). The words are the near-integer ones of the bench's list that
    read the largest spurs, learning G on both helper words."""

    words = [(29, 1), (29, 300), (29, 65535)]
    datasheet, bench = (0.5e-12,), (4.7e-12,)

    @classmethod
    def setUpClass(cls):
        cls.worst, cls.steps = {}, {}
        for sigma in cls.datasheet + cls.bench:
            p = jittered(sigma)
            spurs = [[discrete.frac_spur(p, *word, seed=seed) for word in cls.words] for seed in (1, 2, 3)]
            cls.worst[sigma] = [max(spur.dbc for spur in row) for row in spurs]
            cls.steps[sigma] = sum(spur.trim_steps for row in spurs for spur in row)

    def spread(self, sigma):
        return max(self.worst[sigma]) - min(self.worst[sigma])

    def test_every_seed_meets_the_limit_with_the_trim_held_at_the_datasheet_jitter(self):
        for sigma in self.datasheet:
            self.assertLess(max(self.worst[sigma]), -45)
        for sigma in self.datasheet + self.bench:
            self.assertEqual(self.steps[sigma], 0)

    # Listed misses: G learned in the helper's 384 cycles lands a code either side from seed to seed,
    # and a near-integer word's spur moves by about 5 dB a code (doc/model.rst, doc/failures.rst).
    # With G reaching the code two updates after it moves, as in the RTL, seed 1 leaves 29 + 1 at
    # G = 869 and -40.7 dBc at 4.7 ps an edge.
    @unittest.expectedFailure
    def test_every_seed_meets_the_limit_at_the_model_bench_jitter(self):
        for sigma in self.bench:
            self.assertLess(max(self.worst[sigma]), -45)

    @unittest.expectedFailure
    def test_worst_word_holds_within_2_db_at_the_datasheet_jitter(self):
        for sigma in self.datasheet:
            self.assertLess(self.spread(sigma), 2)

    @unittest.expectedFailure
    def test_worst_word_holds_within_2_db_at_the_model_bench_jitter(self):
        for sigma in self.bench:
            self.assertLess(self.spread(sigma), 2)

    def test_trim_steps_no_longer_read_as_a_spur(self):
        p = jittered(4e-12)
        for seed in (1, 2, 3):
            spur = discrete.frac_spur(p, 29, 21845, seed=seed)
            self.assertEqual(spur.trim_steps, 0)
            self.assertLess(spur.dbc, -50)


class Constants(unittest.TestCase):
    def test_header_matches_the_constants(self):
        self.assertEqual(constants_sv.main(["--check"]), 0)

    def test_header_is_rejected_when_stale_or_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            source, header = Path(folder) / "constants.toml", Path(folder) / "constants.svh"
            source.write_text("[lock]\ninside_cycles = 64\n")
            self.assertEqual(constants_sv.main(["--source", str(source), "--header", str(header)]), 0)
            self.assertIn("localparam int LOCK_INSIDE_CYCLES = 64;", header.read_text())
            source.write_text("[lock]\ninside_cycles = 32\n")
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(constants_sv.main(["--check", "--source", str(source), "--header", str(header)]), 1)
            source.write_text("[lock]\ninside_cycles = 6.4\n")
            with self.assertRaises(ValueError):
                constants_sv.main(["--source", str(source), "--header", str(header)])

    def test_model_rejects_a_fractional_constant(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "constants.toml"
            source.write_text("[lms]\nfast_cycles = 25.6\n")
            with self.assertRaises(ModelError):
                discrete.load_constants(source)

    def test_generator_runs_as_a_script(self):
        result = subprocess.run([sys.executable, str(ROOT / "model" / "constants_sv.py"), "--check"], capture_output=True)
        self.assertEqual(result.returncode, 0, result.stderr)


if __name__ == "__main__":
    unittest.main()
