"""Register map shared by the model and the RTL harness."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import registers  # noqa: E402
from model.registers import RegisterError  # noqa: E402


class Packing(unittest.TestCase):
    def test_known_words(self):
        self.assertEqual(registers.ctrl(enable=1, auto_band=1, lms_enable=1, trim_enable=1, apply=1), 0b101111)
        self.assertEqual(registers.ctrl(enable=0, auto_band=0, lms_enable=0, trim_enable=0, relock=1), 0b10000)
        self.assertEqual(registers.freq_int(nint=29, icp=4), 29 | 4 << 8)
        self.assertEqual(registers.freq_int(nint=30, icp=7), 30 | 7 << 8)
        self.assertEqual(registers.band(band=2, force=1), 2 | 1 << 8)
        self.assertEqual(registers.lms(step_log2=4, lock_count=64), 4 | 64 << 8)
        self.assertEqual(registers.status(loss=1, band_clamped=1), 0b10000010)

    def test_round_trip_of_every_field(self):
        for name, fields in registers.FIELDS.items():
            for field, (low, width) in fields.items():
                with self.subTest(register=name, field=field):
                    for value in (1, (1 << width) - 1):
                        word = registers.pack(name, **{field: value})
                        self.assertEqual(word, value << low)
                        unpacked = registers.unpack(name, word)
                        self.assertEqual(unpacked[field], value)
                        self.assertEqual(sum(unpacked.values()), value)

    def test_fields_do_not_overlap(self):
        for name, fields in registers.FIELDS.items():
            used = 0
            for low, width in fields.values():
                mask = ((1 << width) - 1) << low
                self.assertEqual(used & mask, 0, name)
                self.assertLess(mask, 1 << 16, name)
                used |= mask

    def test_addresses_are_the_eight_registers(self):
        self.assertEqual(sorted(registers.ADDRESSES.values()), list(range(8)))
        self.assertEqual(registers.address("STATUS"), 7)
        self.assertEqual(registers.address("CTRL"), 0)

    def test_reset_values(self):
        self.assertEqual(registers.reset_value("DTC_GAIN"), registers.CONSTANTS["lms"]["gain_reset"])
        self.assertEqual(registers.reset_value("FREQ_INT"), 29 | 4 << 8)
        self.assertEqual(registers.reset_value("CTRL"), 0b1110)
        self.assertEqual(registers.reset_value("STATUS"), 0)

    def test_bad_fields_fail(self):
        with self.assertRaises(RegisterError):
            registers.address("FREQ")
        with self.assertRaises(RegisterError):
            registers.pack("CTRL", enabled=1)
        with self.assertRaises(RegisterError):
            registers.pack("FREQ_INT", nint=64)
        with self.assertRaises(RegisterError):
            registers.pack("FREQ_FRAC", frac=-1)
        with self.assertRaises(RegisterError):
            registers.unpack("CTRL", 1 << 16)


class Bleed(unittest.TestCase):
    def test_sign_magnitude(self):
        self.assertEqual(registers.bleed_code(3), 3)
        self.assertEqual(registers.bleed_code(-3), 16 | 3)
        self.assertEqual(registers.bleed_code(-15), 31)
        self.assertEqual(registers.bleed_value(19), -3)
        self.assertEqual(registers.bleed_value(3), 3)
        # both zeros mean no bleed
        self.assertEqual(registers.bleed_value(16), 0)
        self.assertEqual(registers.bleed_value(0), 0)
        for bleed in range(-15, 16):
            self.assertEqual(registers.bleed_value(registers.bleed_code(bleed)), bleed)

    def test_out_of_range_fails(self):
        for bleed in (16, -16):
            with self.assertRaises(RegisterError):
                registers.bleed_code(bleed)
        with self.assertRaises(RegisterError):
            registers.bleed_value(32)


if __name__ == "__main__":
    unittest.main()
