import sys
import tempfile
import types
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pllbench  # noqa: E402


class Crossings(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 10e-9, 20001)
        self.wave = np.sin(2 * np.pi * 1e9 * self.time - 0.3)

    def test_rising_edges_of_a_sine(self):
        found = pllbench.crossings(self.time, self.wave, 0.0, rising=True)
        expected = (0.3 / (2 * np.pi) + np.arange(10)) * 1e-9
        np.testing.assert_allclose(found, expected[expected < 10e-9], atol=1e-15)

    def test_falling_edges_are_half_a_period_later(self):
        rising = pllbench.crossings(self.time, self.wave, 0.0, rising=True)
        falling = pllbench.crossings(self.time, self.wave, 0.0, rising=False)
        np.testing.assert_allclose(falling[: len(rising)] - rising[: len(falling)], 0.5e-9, atol=1e-15)

    def test_level_is_honoured(self):
        found = pllbench.crossings(self.time, self.wave, 0.5, rising=True)
        expected = ((0.3 + np.arcsin(0.5)) / (2 * np.pi) + np.arange(10)) * 1e-9
        np.testing.assert_allclose(found, expected[: len(found)], atol=1e-14)

    def test_garbled_waveforms_fail(self):
        with self.assertRaises(pllbench.BenchError):
            pllbench.crossings(self.time[:5], self.wave, 0.0)
        with self.assertRaises(pllbench.BenchError):
            pllbench.crossings(self.time[::-1], self.wave, 0.0)
        broken = self.wave.copy()
        broken[100] = np.nan
        with self.assertRaises(pllbench.BenchError):
            pllbench.crossings(self.time, broken, 0.0)


class Figures(unittest.TestCase):
    def test_a_figure_that_is_not_finite_fails(self):
        with self.assertRaises(pllbench.BenchError):
            pllbench.figure("x", float("nan"))

    def test_a_missing_measure_fails(self):
        with self.assertRaises(pllbench.BenchError):
            pllbench.measures("tpd = 1.0e-11\n", ["tpd", "other"])
        self.assertEqual(pllbench.measures("  tpd = 1.5e-11 targ= 2\n", ["tpd"]), {"tpd": 1.5e-11})


if __name__ == "__main__":
    unittest.main()


RAW = """Title: snapshot
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	time	time
	1	xpll.outp	voltage
	2	v(xpll.vctrl)	voltage
Values:
 0	1.0e-09
	1.81
	1.15
 1	1.006e-09
	1.83
	1.151
"""


class Rawfile(unittest.TestCase):
    def write(self, text):
        import tempfile
        handle = tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_vectors_by_name(self):
        found = pllbench.rawfile(self.write(RAW))
        np.testing.assert_allclose(found["time"], [1.0e-9, 1.006e-9])
        np.testing.assert_allclose(found["xpll.outp"], [1.81, 1.83])
        np.testing.assert_allclose(found["v(xpll.vctrl)"], [1.15, 1.151])

    def test_short_or_garbled_file_fails(self):
        for text in (RAW.replace("\t1.151\n", ""), RAW.replace("1.83", "oops"), "Title: nothing\n"):
            with self.assertRaises(pllbench.BenchError):
                pllbench.rawfile(self.write(text))
        with self.assertRaises(pllbench.BenchError):
            pllbench.rawfile("/nonexistent/snapshot.raw")


class Run(unittest.TestCase):
    def setUp(self):
        self.where = types.SimpleNamespace(folder=Path(tempfile.mkdtemp()))

    def test_short_deck_returns_its_log(self):
        log = pllbench.run(self.where, "short", "short\nv1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\nprint v(a)\n.endc\n.end\n")
        self.assertRegex(log, r"v\(a\) = 1\.0+e\+00")
        self.assertRegex((self.where.folder / "short.log").read_text(), r"ngspice CPU seconds: \d+\.\d\n$")

    def test_run_past_its_cpu_limit_fails(self):
        deck = "long\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 10m\n.endc\n.end\n"
        with self.assertRaisesRegex(pllbench.BenchError, "past 0.02 CPU minutes"):
            pllbench.run(self.where, "long", deck, minutes=0.02)

    def test_deck_error_fails(self):
        with self.assertRaises(pllbench.BenchError):
            pllbench.run(self.where, "broken", "broken\nr1 a 0\n.op\n.end\n")
