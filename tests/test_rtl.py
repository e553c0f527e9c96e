"""Unit tests of the co-simulation smoke checker and of the lockstep harness's words."""

import importlib.util
import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("cosim_check", ROOT / "rtl" / "tb" / "cosim_check.py")
cosim_check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cosim_check)
CheckError = cosim_check.CheckError

sys.path.insert(0, str(ROOT / "rtl" / "tb"))
sys.path.insert(0, str(ROOT))
import rtl_logic  # noqa: E402
from model.discrete import Drive  # noqa: E402

VDD = 1.8


def log_of(samples, vdd=VDD):
    """A deck log that prints the given (p, code) samples."""
    lines = ["Circuit: * test", ""]
    for index, (p, code) in enumerate(samples):
        word = (p << 10) | code
        for position, node in enumerate(cosim_check.NODES):
            bit = (word >> (11 - position)) & 1
            lines.append(f"level               =  {bit * vdd:e}")
            lines.append(f"sample {index} {node} {bit * vdd:g}")
    return "\n".join(lines) + "\n"


class ExpectedSequence(unittest.TestCase):
    def test_known_answer(self):
        # 24248 from zero: the reset pair carries, then contents 24248, 48496 and 7208 with a carry
        sequence = cosim_check.expected_sequence(24248, 29, 900, 0, 3)
        self.assertEqual(sequence, [(2, 900), (1, 567), (1, 234), (2, 801)])

    def test_nint_30_raises_every_modulus(self):
        low = cosim_check.expected_sequence(24248, 29, 900, 0, 6)
        high = cosim_check.expected_sequence(24248, 30, 900, 0, 6)
        self.assertEqual([p + 1 for p, _ in low], [p for p, _ in high])
        self.assertEqual(max(p for p, _ in high), 3)

    def test_reset_pair_is_start_content(self):
        self.assertEqual(cosim_check.expected_sequence(0, 29, 1000, 49152, 2), [(1, 250)] * 3)
        self.assertEqual(cosim_check.expected_sequence(100, 29, 1000, 99, 0), [(2, 998)])
        self.assertEqual(cosim_check.expected_sequence(100, 29, 1000, 100, 0), [(1, 998)])

    def test_rounds_half_up(self):
        # gain 1 at content 32768 is exactly 0.5
        self.assertEqual(cosim_check.expected_sequence(0, 29, 1, 32768, 1), [(1, 1), (1, 1)])

    def test_clips_at_1023(self):
        self.assertEqual(cosim_check.expected_sequence(0, 29, 2047, 0, 0), [(1, 1023)])
        self.assertEqual(cosim_check.expected_sequence(0, 29, 1024, 32, 0), [(1, 1023)])
        self.assertEqual(cosim_check.expected_sequence(0, 29, 1023, 0, 0), [(1, 1023)])
        self.assertEqual(cosim_check.expected_sequence(0, 29, 1024, 33, 0), [(1, 1023)])
        self.assertEqual(cosim_check.expected_sequence(0, 29, 1000, 0, 0), [(1, 1000)])

    def test_lead_pairs_code_with_next_carry(self):
        now = cosim_check.expected_sequence(24248, 29, 900, 100, 8, lead=0)
        late = cosim_check.expected_sequence(24248, 29, 900, 100, 8, lead=1)
        self.assertEqual([code for _, code in now], [code for _, code in late])
        self.assertEqual([p for p, _ in late[:-1]], [p for p, _ in now[1:]])
        self.assertNotEqual(now, late)

    def test_rejects_bad_settings(self):
        for arguments in ((65536, 29, 900, 0), (0, 31, 900, 0), (0, 29, 2048, 0), (0, 29, 900, -1)):
            with self.assertRaises(CheckError):
                cosim_check.expected_sequence(*arguments, 2)


class ReadSamples(unittest.TestCase):
    def test_round_trip(self):
        samples = [(1, 0), (2, 1023), (3, 1), (1, 512)]
        self.assertEqual(cosim_check.read_samples(log_of(samples), VDD), samples)

    def test_bit_order(self):
        # p1 is the first node and c0 the last
        log = log_of([(0, 0)]).replace("sample 0 p1 0", f"sample 0 p1 {VDD}")
        self.assertEqual(cosim_check.read_samples(log, VDD), [(2, 0)])
        log = log_of([(0, 0)]).replace("sample 0 c0 0", f"sample 0 c0 {VDD}")
        self.assertEqual(cosim_check.read_samples(log, VDD), [(0, 1)])

    def test_mid_rail_level_fails(self):
        log = log_of([(1, 5)]).replace("sample 0 c3 0", "sample 0 c3 0.9")
        with self.assertRaises(CheckError):
            cosim_check.read_samples(log, VDD)

    def test_failed_measure_fails(self):
        log = log_of([(1, 5)]).replace("sample 0 c3 0", "sample 0 c3 -1")
        with self.assertRaises(CheckError):
            cosim_check.read_samples(log, VDD)

    def test_missing_node_fails(self):
        log = log_of([(1, 5), (1, 6)]).replace("sample 1 c9 0\n", "")
        with self.assertRaises(CheckError):
            cosim_check.read_samples(log, VDD)

    def test_missing_sample_fails(self):
        log = "\n".join(line for line in log_of([(1, 5), (1, 6), (1, 7)]).splitlines()
                        if not line.startswith("sample 1 "))
        with self.assertRaises(CheckError):
            cosim_check.read_samples(log, VDD)

    def test_repeated_node_fails(self):
        log = log_of([(1, 5)]) + "sample 0 c0 0\n"
        with self.assertRaises(CheckError):
            cosim_check.read_samples(log, VDD)

    def test_garbled_lines_fail(self):
        for garbled in ("sample 0 c0 high", "sample x c0 0", "sample 0 c10 0", "sample -1 c0 0"):
            with self.assertRaises(CheckError, msg=garbled):
                cosim_check.read_samples(log_of([(1, 5)]) + garbled + "\n", VDD)

    def test_empty_log_fails(self):
        with self.assertRaises(CheckError):
            cosim_check.read_samples("Circuit: * test\n", VDD)


class Compare(unittest.TestCase):
    def test_reports_every_difference_in_both_orders(self):
        good = [(1, 0), (1, 567), (1, 234)]
        bad = [(1, 0), (2, 567), (1, 233)]
        self.assertEqual(cosim_check.compare(good, good), [])
        self.assertEqual(len(cosim_check.compare(bad, good)), 2)
        self.assertEqual(len(cosim_check.compare(good, bad)), 2)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(CheckError):
            cosim_check.compare([(1, 0)], [(1, 0), (1, 567)])


class Check(unittest.TestCase):
    SETTINGS = ["FRAC=24248", "NINT=29", "GAIN=900", "CONTENT=0", "LEAD=0", "SAMPLES=4", "VDD=1.8"]

    def run_main(self, log, arguments, folder):
        path = folder / "smoke.log"
        path.write_text(log)
        with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()):
            return cosim_check.main([str(path)] + arguments)

    def test_main(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            good = log_of([(2, 900), (1, 567), (1, 234), (2, 801)])
            self.assertEqual(self.run_main(good, self.SETTINGS, folder), 0)
            # a swapped carry, a short log, an ngspice error, a missing or repeated setting
            self.assertEqual(self.run_main(log_of([(2, 900), (1, 567), (2, 234), (1, 801)]), self.SETTINGS, folder), 1)
            self.assertEqual(self.run_main(log_of([(2, 900), (1, 567), (1, 234)]), self.SETTINGS, folder), 1)
            self.assertEqual(self.run_main("Error: no such vector level\n" + good, self.SETTINGS, folder), 1)
            self.assertEqual(self.run_main(good, self.SETTINGS[:-1], folder), 1)
            self.assertEqual(self.run_main(good, self.SETTINGS + ["GAIN=1"], folder), 1)
        with redirect_stderr(io.StringIO()):
            self.assertEqual(cosim_check.main(["no/such/smoke.log"] + self.SETTINGS), 1)
            self.assertEqual(cosim_check.main([]), 1)


class HarnessWords(unittest.TestCase):
    """The bit order of pll_logic_harness.sv: outputs {search_done, cal_fail, loss, lock, bleed,
    icp, hold, band, code, p} and stimulus {write, address, data, edges, outside, early}."""

    def test_outputs_decode(self):
        word = 3 | 1000 << 2 | 2 << 12 | 1 << 14 | 5 << 15 | (16 | 7) << 18 | 1 << 23 | 1 << 26
        drive, flags, icp = rtl_logic.decode(word)
        self.assertEqual(drive, Drive(code=1000, modulus=31, band=2, hold=True, pump=False, bleed=-7))
        self.assertEqual(flags, rtl_logic.Flags(lock=True, loss=False, cal_fail=False, search_done=True))
        self.assertEqual(icp, 5)

    def test_each_flag_has_its_own_bit(self):
        for bit, name in zip((23, 24, 25, 26), rtl_logic.Flags._fields):
            flags = rtl_logic.decode(1 << bit)[1]
            self.assertEqual([field for field in flags._fields if getattr(flags, field)], [name])

    def test_closed_loop_and_sourcing_bleed(self):
        drive = rtl_logic.decode(3 << 18)[0]
        self.assertEqual((drive.hold, drive.pump, drive.bleed, drive.modulus), (False, True, 3, 28))

    def test_stimulus(self):
        self.assertEqual(rtl_logic.stimulus(True, False, 1), 1 | 1 << 2)
        self.assertEqual(rtl_logic.stimulus(False, True, 15), 2 | 15 << 2)
        self.assertEqual(rtl_logic.stimulus(False, False, 0, (7, 0xabcd)), 1 << 25 | 7 << 22 | 0xabcd << 6)

    def test_edges_past_one_cycle_fail(self):
        for edges in (-1, rtl_logic.EDGES_MAX + 1):
            with self.assertRaises(ValueError):
                rtl_logic.stimulus(False, False, edges)

    def test_model_flags(self):
        from model.discrete import Logic
        logic = Logic(29, 24248, gain=1500)
        self.assertEqual(rtl_logic.model_flags(logic), rtl_logic.Flags(False, False, True, False))


class LockstepStimulus(unittest.TestCase):
    def test_random_writes_fit_their_registers(self):
        import random

        import lockstep
        from model import registers
        rng = random.Random(1)
        seen = set()
        for _ in range(2000):
            name, value = lockstep.random_write(rng)
            seen.add(name)
            self.assertTrue(0 <= value < 1 << 16)
            registers.unpack(name, value)
        self.assertEqual(seen, set(registers.ADDRESSES))

    def test_stream_counts_about_one_divider_edge_a_cycle(self):
        import random

        import lockstep
        from model.discrete import Logic
        stream = lockstep.Stream(random.Random(2))
        logic = Logic(29, 24248)
        counts = [stream.next(logic).divider_edges for _ in range(20000)]
        steps = {b - a for a, b in zip(counts, counts[1:])}
        self.assertLessEqual(steps, {0, 1, 2})
        self.assertAlmostEqual(counts[-1] / len(counts), 1, delta=0.02)


if __name__ == "__main__":
    unittest.main()
