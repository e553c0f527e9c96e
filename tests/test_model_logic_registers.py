"""Register writes and reads of the model's Logic, with the RTL's timing."""

import random
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import discrete, registers  # noqa: E402
from model.discrete import WRAP, Detector, Logic  # noqa: E402

QUIET = Detector(0.0, False, False, 0)


def stream(seed, cycles):
    rng = random.Random(seed)
    edges = 0
    for _ in range(cycles):
        edges += rng.choice([1, 1, 1, 0, 2])
        yield Detector(0.0, rng.random() < 0.5, rng.random() < 0.05, edges)


def configured(nint, frac, gain=None, band=None, bleed=0, lms=True, trim=True, step_log2=None):
    """The register path of the RTL harness's configure, on a model started idle."""
    logic = Logic(29, 0, start="idle")
    control = dict(auto_band=1, lms_enable=int(lms), trim_enable=int(trim))
    writes = [("FREQ_INT", registers.freq_int(nint=nint)), ("FREQ_FRAC", registers.freq_frac(frac))]
    if step_log2 is not None:
        writes.append(("LMS", registers.lms(step_log2=step_log2)))
    writes.append(("TRIM", registers.trim(bleed)))
    if gain is not None:
        writes.append(("DTC_GAIN", registers.dtc_gain(gain)))
    if band is not None:
        writes.append(("BAND", registers.band(band=band, force=1)))
    writes.append(("CTRL", registers.ctrl(enable=0, apply=1, **control)))
    for name, value in writes:
        logic.write(name, value)
        logic.update(QUIET)
    for _ in range(3):
        logic.update(QUIET)
    logic.write("CTRL", registers.ctrl(enable=1, **control))
    logic.update(QUIET)
    return logic


def flags(logic):
    return (logic.lock, logic.loss, logic.cal_fail, logic.search_done)


class Configure(unittest.TestCase):
    def test_register_path_matches_the_constructor(self):
        cases = [((29, 24248), {}), ((29, 1), {"gain": 1500, "bleed": -3}), ((30, 13107), {"band": 2, "lms": False}),
                 ((29, 65535), {"trim": False, "step_log2": 6})]
        for word, options in cases:
            with self.subTest(word=word, **options):
                built, written = Logic(*word, **options), configured(*word, **options)
                self.assertEqual(written.state, "bias")
                for detector in stream(1, 3000):
                    self.assertEqual(built.drive(), written.drive())
                    self.assertEqual(flags(built), flags(written))
                    built.update(detector)
                    written.update(detector)
                for name in registers.ADDRESSES:
                    self.assertEqual(built.read(name), written.read(name), name)

    def test_idle_holds_the_loop_at_content_0(self):
        logic = Logic(29, 24248, start="idle")
        for _ in range(5):
            drive = logic.drive()
            self.assertEqual((drive.hold, drive.pump, drive.code, drive.modulus), (True, False, 550, 29))
            logic.update(QUIET)
        self.assertEqual(registers.unpack("STATUS", logic.read("STATUS"))["state"], 0)


class Timing(unittest.TestCase):
    def test_write_takes_effect_in_the_next_update(self):
        logic = Logic(29, 24248)
        logic.write("DTC_GAIN", registers.dtc_gain(777))
        self.assertEqual(logic.read("DTC_GAIN"), 550)
        logic.update(QUIET)
        self.assertEqual(logic.read("DTC_GAIN"), 777)

    def test_writes_take_one_update_each(self):
        logic = Logic(29, 24248)
        logic.write("TRIM", registers.trim(5))
        logic.write("TRIM", registers.trim(-7))
        logic.update(QUIET)
        self.assertEqual(logic.drive().bleed, 5)
        logic.update(QUIET)
        self.assertEqual(logic.drive().bleed, -7)
        self.assertEqual(logic.read("TRIM"), 16 | 7)

    def test_frequency_registers_wait_for_apply(self):
        logic = Logic(29, 65000, band=2, start="track", lms=False, trim=False)
        for name, value in (("FREQ_INT", registers.freq_int(nint=30)), ("FREQ_FRAC", registers.freq_frac(500))):
            logic.write(name, value)
            logic.update(QUIET)
            self.assertEqual((logic.nint, logic.frac), (29, 65000))
        logic.write("CTRL", registers.ctrl(enable=1, auto_band=0, apply=1))
        logic.update(QUIET)
        self.assertEqual((logic.nint, logic.frac), (30, 500))
        self.assertEqual(logic.state, "track")
        self.assertEqual(logic.read("FREQ_INT") & 63, 30)

    def test_divider_count_is_read_through_the_synchroniser(self):
        logic = Logic(29, 0, band=None)
        logic.state, logic.count = "settle", discrete.CONSTANTS["sequencer"]["trial_settle_cycles"] - 1
        logic.synchronised = [0] * len(logic.synchronised)
        logic.update(Detector(0.0, False, False, 1000))
        self.assertEqual(logic.state, "count")
        # the count of two updates before, not this edge's
        self.assertEqual(logic.trial_start, 0)
        self.assertEqual(discrete.CONSTANTS["counter"]["sync_stages"], 2)


class Clamps(unittest.TestCase):
    def apply(self, nint, frac):
        logic = Logic(29, 24248)
        for name, value in (("FREQ_INT", registers.freq_int(nint=nint)), ("FREQ_FRAC", registers.freq_frac(frac)),
                            ("CTRL", registers.ctrl(enable=1, apply=1))):
            logic.write(name, value)
            logic.update(QUIET)
        return logic

    def test_word_outside_the_channel_range(self):
        for (nint, frac), expected, flagged in (((28, 5000), (29, 0), True), ((31, 0), (30, 13107), True),
                                                 ((30, 13108), (30, 13107), True), ((30, 13107), (30, 13107), False),
                                                 ((29, 0), (29, 0), False), ((0, 65535), (29, 0), True)):
            with self.subTest(nint=nint, frac=frac):
                logic = self.apply(nint, frac)
                self.assertEqual((logic.nint, logic.frac), expected)
                self.assertEqual(logic.word_clamped, flagged)
                self.assertEqual(bool(registers.unpack("STATUS", logic.read("STATUS"))["word_clamped"]), flagged)

    def test_band_override_and_status_clear(self):
        logic = Logic(29, 24248)
        logic.write("BAND", registers.band(band=6, force=1))
        logic.update(QUIET)
        self.assertEqual(logic.drive().band, 3)
        self.assertTrue(logic.band_clamped)
        logic.write("STATUS", registers.status(word_clamped=1))
        logic.update(QUIET)
        self.assertTrue(logic.band_clamped)
        logic.write("STATUS", registers.status(band_clamped=1))
        logic.update(QUIET)
        self.assertFalse(logic.band_clamped)

    def test_code_past_1023_is_clipped_and_flagged(self):
        logic = Logic(29, 24248, gain=1500)
        self.assertEqual(logic.drive().code, 1023)
        self.assertTrue(logic.cal_fail)
        logic.update(QUIET)
        self.assertTrue(logic.cal_fail_sticky)
        logic.write("STATUS", registers.status(cal_fail=1))
        logic.update(QUIET)
        # still clipping, so the flag stays up
        self.assertTrue(logic.cal_fail)


class Control(unittest.TestCase):
    def locked(self, **options):
        logic = Logic(29, 24248, band=1, start="track", **options)
        logic.lock = True
        return logic

    def test_enable_stops_and_restarts(self):
        logic = self.locked()
        logic.write("CTRL", registers.ctrl(enable=0))
        logic.update(QUIET)
        self.assertEqual(logic.state, "idle")
        self.assertFalse(logic.lock)
        self.assertTrue(logic.drive().hold)
        logic.write("CTRL", registers.ctrl(enable=1))
        logic.update(QUIET)
        self.assertEqual(logic.state, "bias")

    def test_apply_with_auto_band_searches_again(self):
        logic = self.locked()
        logic.write("CTRL", registers.ctrl(enable=1, auto_band=1, apply=1))
        logic.update(QUIET)
        self.assertEqual(logic.state, "hold")
        self.assertFalse(logic.lock)
        self.assertFalse(logic.loss)
        self.assertEqual(logic.step, logic.fast_step)

    def test_apply_without_auto_band_keeps_tracking(self):
        logic = self.locked()
        logic.write("CTRL", registers.ctrl(enable=1, auto_band=0, apply=1))
        logic.update(QUIET)
        self.assertEqual(logic.state, "track")
        self.assertTrue(logic.lock)

    def test_apply_during_acquisition_closes_again(self):
        logic = Logic(29, 24248, band=1)
        logic.state = "fast"
        logic.write("FREQ_FRAC", registers.freq_frac(1))
        logic.update(QUIET)
        logic.write("CTRL", registers.ctrl(enable=1, auto_band=0, apply=1))
        logic.update(QUIET)
        self.assertEqual(logic.state, "close")
        self.assertEqual(logic.word, logic.helper_low)

    def test_relock(self):
        logic = self.locked()
        logic.write("CTRL", registers.ctrl(enable=1, relock=1))
        logic.update(QUIET)
        self.assertEqual(logic.state, "hold")
        self.assertFalse(logic.lock)


class Glide(unittest.TestCase):
    DWELL = discrete.CONSTANTS["glide"]["dwell_cycles"]
    STEPS = 1 << discrete.CONSTANTS["glide"]["steps_log2"]

    def tracking(self, nint, frac):
        logic = Logic(nint, frac, band=2, start="track", lms=False, trim=False)
        logic.lock = True
        return logic

    def retune(self, logic, nint, frac, **control):
        for name, value in (("FREQ_INT", registers.freq_int(nint=nint)), ("FREQ_FRAC", registers.freq_frac(frac)),
                            ("CTRL", registers.ctrl(enable=1, apply=1, **control))):
            logic.write(name, value)
            logic.update(QUIET)

    def words(self, logic, cycles):
        """The running word and the accumulator's update of each cycle, as (Nint, F) and (Nint, F) added."""
        seen = []
        for _ in range(cycles):
            running, ahead = logic.running_word, logic.ahead
            logic.update(QUIET)
            added = (logic.ahead - ahead) % WRAP, logic.ahead_modulus - (logic.ahead < ahead)
            seen.append(((29 + running // WRAP, running % WRAP), added))
        return seen

    def schedule(self, start, end, cycles):
        """The running word of every cycle from the apply's edge: the equal steps rounded towards zero, dwell
        cycles apart, and the applied word from the last step on."""
        first, last = (start[0] - 29) * WRAP + start[1], (end[0] - 29) * WRAP + end[1]
        size = abs(last - first) // self.STEPS
        step = size if last > first else -size
        words = [first + (1 + k // self.DWELL) * step for k in range((self.STEPS - 1) * self.DWELL)]
        words += [last] * (cycles - len(words))
        return [(29 + word // WRAP, word % WRAP) for word in words[:cycles]]

    def test_known_answer_up_across_the_boundary(self):
        # 2.999 to 3.001 GHz: 1310 in steps of 81 and a last one of 95
        logic = self.tracking(29, 64881)
        self.retune(logic, 30, 655, auto_band=0)
        seen = self.words(logic, 16 * self.DWELL)
        running = [word for word, _ in seen]
        self.assertEqual(running[0], (29, 64962))
        self.assertEqual(running[self.DWELL - 1], (29, 64962))
        self.assertEqual(running[self.DWELL], (29, 65043))
        self.assertEqual(running[7 * self.DWELL], (29, 65529))
        self.assertEqual(running[8 * self.DWELL], (30, 74))
        self.assertEqual(running[14 * self.DWELL], (30, 560))
        self.assertEqual(running[15 * self.DWELL], (30, 655))
        self.assertEqual(running, self.schedule((29, 64881), (30, 655), len(seen)))
        self.assertFalse(logic.gliding)
        self.assertTrue(logic.lock)

        # the accumulator adds the running word itself
        for (nint, frac), (added, modulus) in seen:
            self.assertEqual(added, frac)
            self.assertIn(modulus - nint, (0, 1))

    def test_known_answer_down_across_the_boundary(self):
        logic = self.tracking(30, 655)
        self.retune(logic, 29, 64881, auto_band=0)
        running = [word for word, _ in self.words(logic, 16 * self.DWELL)]
        self.assertEqual(running[0], (30, 574))
        self.assertEqual(running[7 * self.DWELL], (30, 7))
        self.assertEqual(running[8 * self.DWELL], (29, 65462))
        self.assertEqual(running[15 * self.DWELL], (29, 64881))
        self.assertEqual(running, self.schedule((30, 655), (29, 64881), len(running)))

    def test_steps_never_pass_the_applied_word(self):
        for start, end in (((29, 17), (29, 0)), ((30, 13090), (30, 13107)), ((29, 0), (30, 13107)),
                           ((30, 13107), (29, 0))):
            with self.subTest(start=start, end=end):
                logic = self.tracking(*start)
                self.retune(logic, *end, auto_band=0)
                running = [word for word, _ in self.words(logic, 16 * self.DWELL)]
                low, high = sorted((start, end))
                self.assertTrue(all(low <= word <= high for word in running))
                self.assertEqual(running, self.schedule(start, end, len(running)))

    def test_apply_with_auto_band_takes_the_word_at_once(self):
        logic = self.tracking(29, 64881)
        self.retune(logic, 30, 655, auto_band=1)
        self.assertFalse(logic.gliding)
        self.assertEqual(divmod(logic.running_word, WRAP), (1, 655))

    def test_apply_outside_track_takes_the_word_at_once(self):
        logic = Logic(29, 24248, band=1)
        logic.state = "fast"
        self.retune(logic, 29, 30000, auto_band=0)
        self.assertEqual(logic.state, "close")
        self.assertFalse(logic.gliding)
        self.assertEqual(logic.running_word, 30000)

    def test_relock_and_enable_low_end_a_glide(self):
        for control in (dict(enable=1, relock=1), dict(enable=0)):
            with self.subTest(**control):
                logic = self.tracking(29, 64881)
                self.retune(logic, 30, 655, auto_band=0)
                self.words(logic, 3 * self.DWELL)
                self.assertTrue(logic.gliding)
                logic.write("CTRL", registers.ctrl(**control))
                self.words(logic, 2)
                self.assertFalse(logic.gliding)
                self.assertEqual(logic.running_word, WRAP + 655)

    def test_apply_during_a_glide_starts_from_the_running_word(self):
        logic = self.tracking(29, 64881)
        self.retune(logic, 30, 655, auto_band=0)
        self.words(logic, 2 * self.DWELL)
        self.assertEqual(divmod(logic.running_word, WRAP), (0, 65124))
        self.retune(logic, 29, 64881, auto_band=0)
        # two updates for the shadows, then the apply: the running word has not stepped again
        self.assertEqual(divmod(logic.running_word, WRAP), (0, 65124 - 15))


class Rescale(unittest.TestCase):
    def test_ratio_known_answers(self):
        # (4096 - 1) / (29 * 65536 + 1) and (61440 - 65535) / (29 * 65536 + 65535), times 2**24
        self.assertEqual(Logic(29, 1).rescale_ratio(), 36149)
        self.assertEqual(Logic(29, 65535).rescale_ratio(), -34944)

    def test_scaled_gain_is_close_to_the_exact_ratio(self):
        for frac in (1, 100, 2047, 63489, 65535):
            for nint in (29, 30):
                with self.subTest(nint=nint, frac=frac):
                    logic = Logic(nint, frac, gain=800)
                    if nint == 30 and frac > 13107:
                        continue
                    helper = logic.helper
                    exact = logic.gain * (nint * WRAP + helper) / (nint * WRAP + frac)
                    self.assertLess(abs(logic._rescale(logic.gain) - exact), 2)

    def test_moves_after_the_sample_carry_over_unscaled(self):
        logic = Logic(29, 1, gain=800)
        logic.gain_snapshot = logic.gain
        moved = logic.gain + 1000
        self.assertEqual(logic._rescale(moved) - logic._rescale(logic.gain), 1000)


if __name__ == "__main__":
    unittest.main()
