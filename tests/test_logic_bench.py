import asyncio
import json
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import logic_cases as cases  # noqa: E402
import logic_checks as checks  # noqa: E402
from logic_checks import CheckError  # noqa: E402
from model import discrete, registers  # noqa: E402

QUIET = discrete.Detector(0.0, False, False, 0)
CLEAR = {"word_clamped": 0, "band_clamped": 0}


def accumulator(gain, frac, cycles, nint=29, content=0):
    """Codes and moduli of an ideal accumulator, each code launched with the carry of the following update."""
    codes, moduli = [], []
    for _ in range(cycles):
        codes.append(min(checks.CODE_MAX, int(round(gain * (1 - content / checks.WRAP)))))
        total = content + frac
        moduli.append(nint + total // checks.WRAP)
        content = total % checks.WRAP
    return codes, moduli, [nint] * cycles


class CodeWraps(unittest.TestCase):
    def count(self, codes, moduli, cal_fail=None, nint=29):
        cal_fail = [False] * len(codes) if cal_fail is None else cal_fail
        return checks.code_wraps(codes, moduli, [nint] * len(codes), cal_fail)

    def test_jump_up_needs_a_carry(self):
        self.assertEqual(self.count([100, 900], [30, 29]), (0, []))
        self.assertEqual(self.count([100, 900], [29, 29]), (1, [1]))

    def test_jump_down_needs_no_carry(self):
        self.assertEqual(self.count([900, 100], [29, 29]), (0, []))
        self.assertEqual(self.count([900, 100], [30, 29]), (1, [1]))

    def test_carry_read_against_its_own_nint(self):
        self.assertEqual(self.count([100, 900], [31, 30], nint=30), (0, []))
        self.assertEqual(self.count([100, 900], [30, 30], nint=30), (1, [1]))

    def test_move_limit(self):
        self.assertEqual(checks.MOVE_LIMIT, 33)
        self.assertEqual(self.count([100, 133], [29, 29]), (0, []))
        self.assertEqual(self.count([100, 134], [29, 29]), (1, [1]))
        self.assertEqual(self.count([134, 100], [30, 29]), (1, [1]))
        self.assertEqual(self.count([133, 100], [30, 29]), (0, []))

    def test_unknown_carry_explains_nothing(self):
        self.assertEqual(self.count([100, 900], [32, 29]), (1, [1]))
        self.assertEqual(self.count([100, 120], [32, 29]), (0, []))

    def test_clip_needs_cal_fail(self):
        self.assertEqual(self.count([500, 1023], [30, 29]), (1, [1]))
        self.assertEqual(self.count([500, 1023], [30, 29], [False, True]), (0, []))

    def test_accumulator_has_none(self):
        for frac in (1, 24248, 32768, 65535):
            codes, moduli, nints = accumulator(900, frac, 3000)
            self.assertEqual(checks.code_wraps(codes, moduli, nints, [False] * 3000)[0], 0, frac)

    def test_modulo_code_caught(self):
        for frac in (100, 24248, 65000):
            codes, moduli, nints = accumulator(4000, frac, 3000)
            raw = [int(round(1100 * (1 - ((k * frac) % 65536) / 65536))) for k in range(3000)]
            entries = sum(1 for k in range(1, 3000) if raw[k - 1] <= 1023 < raw[k])
            count, _ = checks.code_wraps([code % 1024 for code in raw], moduli, nints, [False] * 3000)
            self.assertGreaterEqual(count, entries, frac)
            self.assertGreater(entries, 0)

    def test_late_modulus_caught(self):
        codes, moduli, nints = accumulator(900, 24248, 3000)
        late = [29] + moduli[:-1]
        self.assertGreater(checks.code_wraps(codes, late, nints, [False] * 3000)[0], 100)

    def test_bad_input_fails(self):
        with self.assertRaises(CheckError):
            checks.code_wraps([1, 2], [29], [29, 29], [False, False])
        with self.assertRaises(CheckError):
            self.count([1024], [29])
        with self.assertRaises(CheckError):
            self.count([-1], [29])


class Mismatches(unittest.TestCase):
    QUIET_FLAGS = (False, False, False, False)

    def rows(self, count):
        return [checks.row(discrete.Drive(code=k), 4, self.QUIET_FLAGS, CLEAR) for k in range(count)]

    def test_counts_cycles(self):
        rows = self.rows(20)
        other = list(rows)
        other[7] = checks.row(discrete.Drive(code=7, hold=False), 4, self.QUIET_FLAGS, CLEAR)
        other[9] = checks.row(discrete.Drive(code=9), 4, (True, False, False, False), CLEAR)
        other[12] = checks.row(discrete.Drive(code=12), 4, self.QUIET_FLAGS, dict(CLEAR, band_clamped=1))
        other[15] = checks.row(discrete.Drive(code=15), 5, self.QUIET_FLAGS, CLEAR)
        self.assertEqual(checks.mismatches(rows, rows), (0, None))
        self.assertEqual(checks.mismatches(rows, other), (4, 7))
        self.assertEqual(checks.mismatches(other, rows), (4, 7))
        self.assertEqual(checks.differences(other[9], rows[9]), ["lock"])
        self.assertEqual(checks.differences(other[12], rows[12]), ["band_clamped"])
        self.assertEqual(checks.differences(other[15], rows[15]), ["icp"])

    def test_status_fields_read(self):
        fields = registers.unpack("STATUS", registers.pack("STATUS", word_clamped=1, lock=1))
        row = checks.row(discrete.Drive(), 4, self.QUIET_FLAGS, fields)
        self.assertEqual(checks.differences(row, self.rows(1)[0]), ["word_clamped"])

    def test_bad_input_fails(self):
        with self.assertRaises(CheckError):
            checks.mismatches(self.rows(3), self.rows(4))
        with self.assertRaises(CheckError):
            checks.row(discrete.Drive(), 4, (False, False), CLEAR)
        with self.assertRaises(CheckError):
            checks.row(discrete.Drive(), 4, self.QUIET_FLAGS, {"word_clamped": 0})
        with self.assertRaises(CheckError):
            checks.row(discrete.Drive(), 4, self.QUIET_FLAGS, None)


class Gain(unittest.TestCase):
    def test_known_gain(self):
        for frac, gain in ((24248, 612.3), (65535, 870.0), (45000, 400.0)):
            codes, moduli, nints = accumulator(gain, frac, 2048)
            self.assertAlmostEqual(checks.learned_gain(codes, moduli, nints, frac), gain, delta=0.2)

    def test_near_integer_word(self):
        codes, moduli, nints = accumulator(862, 1, 8192, content=3000)
        self.assertAlmostEqual(checks.learned_gain(codes, moduli, nints, 1), 862, delta=0.5)

    def test_wrong_word_or_pairing_caught(self):
        codes, moduli, nints = accumulator(600, 24248, 2048)
        self.assertGreater(abs(checks.learned_gain(codes, moduli, nints, 2 * 24248) - 600), 100)
        self.assertGreater(abs(checks.learned_gain(codes, [29] + moduli[:-1], nints, 24248) - 600), 10)

    def test_bad_input_fails(self):
        codes, moduli, nints = accumulator(600, 24248, 64)
        for word in (0, checks.WRAP):
            with self.assertRaises(CheckError):
                checks.learned_gain(codes, moduli, nints, word)
        with self.assertRaises(CheckError):
            checks.learned_gain(codes[:8], moduli[:8], nints[:8], 24248)
        with self.assertRaises(CheckError):
            checks.learned_gain(codes, [28] + moduli[1:], nints, 24248)

    def test_target(self):
        delay = np.arange(1024) * 0.6e-12
        target, tolerance = checks.gain_target(delay + 5e-12, 30.0)
        self.assertAlmostEqual(target, 1 / 3e9 / 0.6e-12, places=3)
        self.assertAlmostEqual(tolerance, 1 / 0.6, places=3)
        target, _ = checks.gain_target(delay * 2, 30.0)
        self.assertAlmostEqual(target, 1 / 3e9 / 1.2e-12, places=3)

    def test_short_or_bad_curve_fails(self):
        with self.assertRaises(CheckError):
            checks.gain_target(np.arange(1024) * 0.2e-12, 30.0)
        with self.assertRaises(CheckError):
            checks.gain_target(np.arange(1000) * 0.6e-12, 30.0)
        delay = np.arange(1024) * 0.6e-12
        delay[3] = math.nan
        with self.assertRaises(CheckError):
            checks.gain_target(delay, 30.0)


class Spur(unittest.TestCase):
    def tones(self, first, second, n=29.37, cycles=4096):
        k = np.arange(cycles)
        return n * k + first * np.sin(2 * np.pi * 64 * k / cycles) + second * np.sin(2 * np.pi * 200 * k / cycles)

    def test_known_level(self):
        beta = 0.02
        level, offset = discrete.spur_dbc(checks.residue_phase(self.tones(beta / (2 * np.pi), 0), 29.37))
        self.assertAlmostEqual(level, 20 * math.log10(beta / 2), places=6)
        self.assertAlmostEqual(offset, 64 * discrete.REFERENCE_HZ / 4096)

    def test_worst_tone_in_both_orders(self):
        for first, second, bin_ in ((1e-3, 3e-3, 200), (3e-3, 1e-3, 64)):
            _, offset = discrete.spur_dbc(checks.residue_phase(self.tones(first, second), 29.37))
            self.assertAlmostEqual(offset, bin_ * discrete.REFERENCE_HZ / 4096)

    def test_wrong_n_reads_high(self):
        phase = self.tones(1e-4, 0)
        right = discrete.spur_dbc(checks.residue_phase(phase, 29.37))[0]
        wrong = discrete.spur_dbc(checks.residue_phase(phase, 29.37 + 1 / 65536))[0]
        self.assertGreater(wrong, right + 6)

    def test_bound(self):
        self.assertTrue(checks.within_bound(-40.0))
        self.assertFalse(checks.within_bound(-39.9))
        with self.assertRaises(CheckError):
            checks.within_bound(math.nan)
        with self.assertRaises(CheckError):
            checks.residue_phase([0.0] * 8, 29.0)


class Figures(unittest.TestCase):
    def test_count(self):
        self.assertEqual(checks.count_figure("tb_reset\nreset_unknowns = 0\n", "reset_unknowns"), 0)
        self.assertEqual(checks.count_figure("reset_unknowns = 12", "reset_unknowns"), 12)

    def test_missing_or_garbled_fails(self):
        for text in ("", "reset_unknowns_total = 0", "reset_unknowns = x", "reset_unknowns = -1",
                     "reset_unknowns = 1.5", "reset_unknowns = 0\nreset_unknowns = 0", "reset_unknowns ="):
            with self.assertRaises(CheckError, msg=text):
                checks.count_figure(text, "reset_unknowns")

    def result(self, name, **changes):
        result = {"name": name, "passed": True, "summary": "", "error": "", "cycles": 10,
                  "mismatches": 0, "first_mismatch": "", "code_wraps": 0, "cal_fail": False}
        result.update(changes)
        return result

    def test_results_read(self):
        results = [self.result("a"), self.result("b", passed=False, code_wraps=2)]
        self.assertEqual(logic.read_results(json.dumps(results), ["a", "b"]), results)

    def test_results_refused(self):
        good = [self.result("a"), self.result("b")]
        bad = {"garbled": "[{", "missing": json.dumps(good[:1]), "repeated": json.dumps(good + good[:1]),
               "extra": json.dumps(good + [self.result("c")]),
               "field": json.dumps([good[0], {k: v for k, v in good[1].items() if k != "cycles"}]),
               "negative": json.dumps([good[0], self.result("b", mismatches=-1)]),
               "not a count": json.dumps([good[0], self.result("b", code_wraps="0")])}
        for text, value in bad.items():
            with self.assertRaises(logic.BenchError, msg=text):
                logic.read_results(value, ["a", "b"])

    def test_figures(self):
        results = [self.result("a", mismatches=3, code_wraps=1),
                   self.result(logic.CALIBRATION_CASE, passed=False, cal_fail=True, mismatches=2)]
        values, unfinished = logic.figures(results)
        self.assertEqual(values, {"failures": 1, "code_wraps": 1, "model_mismatches": 5, "calfail_flagged": 1})
        self.assertEqual(unfinished, [])
        values, _ = logic.figures(list(reversed(results)))
        self.assertEqual(values["model_mismatches"], 5)

    def test_unfinished_cases_print_no_sums(self):
        results = [self.result("a", passed=False, error="the divider is off by more than 8 periods"),
                   self.result(logic.CALIBRATION_CASE, cal_fail=False)]
        values, unfinished = logic.figures(results)
        self.assertEqual(values, {"failures": 1, "calfail_flagged": 0})
        self.assertEqual(unfinished, ["a"])
        values, _ = logic.figures([self.result(logic.CALIBRATION_CASE, passed=False, error="slip")])
        self.assertNotIn("calfail_flagged", values)


class Balance(unittest.TestCase):
    def test_known_code(self):
        p = discrete.nominal("tt")
        p.early_threshold, p.static_offset = 10e-12, 13e-12
        expected = -3e-12 * p.icp_up / (p.bleed_step * discrete.PERIOD)
        self.assertAlmostEqual(cases.balance_code(p), expected)
        self.assertLess(cases.balance_code(p), -1)
        p.early_threshold, p.static_offset = 13e-12, 10e-12
        self.assertAlmostEqual(cases.balance_code(p), 3e-12 * p.icp_dn / (p.bleed_step * discrete.PERIOD))


class ParameterTable(unittest.TestCase):
    def test_every_corner_kept_and_generated(self):
        for corner in cases.CORNERS:
            path = cases.CASES_FOLDER / f"parameters_{corner}.json"
            record = json.loads(path.read_text())
            self.assertIn("make logic-parameters", record["generated"])
            self.assertIn(record["commit"], record["parameters"]["source"])
            parameters, commit = cases.load_set(corner)
            self.assertEqual((parameters.corner, commit), (corner, record["commit"]))

    def test_wrong_or_broken_set_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            record = json.loads((cases.CASES_FOLDER / "parameters_tt.json").read_text())
            (Path(folder) / "parameters_ss_hot.json").write_text(json.dumps(record))
            with self.assertRaises(CheckError):
                cases.load_set("ss_hot", folder)
            del record["parameters"]["dtc_delay"][5:]
            (Path(folder) / "parameters_tt.json").write_text(json.dumps(record))
            with self.assertRaises(CheckError):
                cases.load_set("tt", folder)
            with self.assertRaises(CheckError):
                cases.load_set("ff_cold", folder)


class Glide(unittest.TestCase):
    def test_known_answers_both_ways(self):
        # 1310 in steps of 81: 29 + 65529 after 8 steps, 30 + 74 after 9, 256 cycles after the first
        self.assertEqual(cases.glide((29, 64881), (30, 655)), (480, 256))
        self.assertEqual(cases.glide((30, 655), (29, 64881)), (480, 256))
        self.assertEqual(cases.glide((29, 100), (29, 3000)), (480, 0))
        self.assertEqual(cases.glide((29, 65500), (30, 0)), (480, 480))

    def test_crossing_matches_the_model_logic(self):
        quiet = discrete.Detector(0.0, False, False, 0)
        for start, end in (((29, 64881), (30, 655)), ((30, 655), (29, 64881)), ((29, 65500), (30, 0))):
            with self.subTest(start=start, end=end):
                logic = discrete.Logic(*start, band=2, start="track", lms=False, trim=False)
                for name, value in cases.word_writes(*end) + [cases.apply_write(False)]:
                    logic.write(name, value)
                    logic.update(quiet)
                nints = []
                for _ in range(600):
                    nints.append(29 + logic.running_word // discrete.WRAP)
                    logic.update(quiet)
                length, crossing = cases.glide(start, end)
                self.assertEqual(nints.index(end[0]), crossing)
                self.assertEqual(set(nints[length:]), {end[0]})


class FaultyLogic(cases.ModelLogic):
    """The model's Logic with its hold output turned over on one cycle."""

    def __init__(self, cycle):
        super().__init__()
        self.cycle, self.count = cycle, 0

    def drive(self):
        drive = super().drive()
        if self.count == self.cycle:
            drive.hold = not drive.hold
        self.count += 1
        return drive


class WrappingLogic(cases.ModelLogic):
    """The model's Logic with its clip taken out and the code wrapped to ten bits."""

    def drive(self):
        self.logic.code_max = 1 << 20
        drive = super().drive()
        drive.code %= 1024
        return drive


class Calibration(unittest.TestCase):
    def run_case(self, make_logic):
        sets = {corner: discrete.nominal(corner) for corner in cases.CORNERS}
        case = dict(cases.plan(sets))[logic.CALIBRATION_CASE]
        return asyncio.run(cases.run_case(logic.CALIBRATION_CASE, case, make_logic))

    def test_clip_flags_and_never_wraps(self):
        result = self.run_case(cases.ModelLogic)
        self.assertTrue(result.passed, result.summary())
        self.assertEqual((result.code_wraps, result.mismatches), (0, 0))
        self.assertTrue(result.cal_fail)

    def test_wrapping_code_caught(self):
        result = self.run_case(WrappingLogic)
        self.assertFalse(result.passed)
        self.assertGreater(result.code_wraps, 10)
        self.assertGreater(result.mismatches, 10)


class Lockstep(unittest.TestCase):
    def run_loop(self, logic, cycles=200):
        loop = cases.Loop(logic, discrete.nominal("tt"))

        async def body():
            await loop.start(29, 24248)
            await loop.run(cycles)

        asyncio.run(body())
        return loop

    def test_model_against_itself(self):
        loop = self.run_loop(cases.ModelLogic())
        self.assertEqual(loop.mismatches, 0)
        self.assertEqual(len(loop.record), 200)

    def test_one_cycle_caught(self):
        loop = self.run_loop(FaultyLogic(50))
        self.assertEqual(loop.mismatches, 1)
        self.assertIn("cycle 50", loop.first_mismatch)
        self.assertIn("hold", loop.first_mismatch)

    def test_nint_follows_the_launched_modulus(self):
        # F = 65535 carries on almost every cycle, so a record's Nint one cycle late or early shows as a carry of 2 or -1
        loop = cases.Loop(cases.ModelLogic(), discrete.nominal("tt"))

        async def body():
            await loop.start(29, 65535)
            await loop.run(40)
            for write in cases.word_writes(30, 65535) + [cases.apply_write(False)]:
                await loop.write(*write, nint=30 if write[0] == "CTRL" else None)
            await loop.run(20)

        asyncio.run(body())
        carries = [modulus - nint for modulus, nint in zip(loop.record.modulus, loop.record.nint)]
        self.assertEqual(set(carries), {0, 1})
        # the apply is the third write, taken on the update of cycle 42
        self.assertEqual(loop.record.nint.index(30), 45)
        self.assertEqual(loop.mismatches, 0)

    def test_mismatch_fails_the_case(self):
        result = cases.Result("one")
        result.attach(self.run_loop(FaultyLogic(50)))
        cases.close(result)
        self.assertFalse(result.passed)
        self.assertEqual(result.mismatches, 1)
        self.assertIn("1 cycles differ", result.summary())


if __name__ == "__main__":
    unittest.main()
