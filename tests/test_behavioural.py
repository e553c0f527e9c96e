"""Behavioural oscillator and divider: the fit, the measurements and a short run of the pair."""

import contextlib
import io
import re
import shutil
import sys
import tempfile
import types
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pllbench  # noqa: E402
from behavioural import fit, measure  # noqa: E402

GRID = np.linspace(0.35, 1.40, 8)
CASE = ROOT / "tests" / "cases" / "behavioural_pair.sp"
VDD = 1.8
BAND = 1
VCTRL = 0.7
DELAY = 250e-12


def curved_ghz(band, vctrl):
    offset = np.asarray(vctrl) - 0.35
    return 2.78 + 0.09 * band + 0.125 * offset - 0.03 * offset**2 + 0.01 * offset**3


def synthetic_table():
    return {band: (GRID, curved_ghz(band, GRID)) for band in range(4)}


def sine(frequency, stop=40e-9, step=2e-12, phase=0.3):
    time = np.arange(0, stop, step)
    return time, 0.6 * np.sin(2 * np.pi * frequency * time + phase)


def pulses(time, starts, width, level=VDD, edge=40e-12):
    """A CMOS pulse train with linear edges, rising at each start."""
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((time - start - width) / edge + 0.5, 0, 1)
        wave += level * (rise - fall)
    return wave


class FitTest(unittest.TestCase):
    def test_recovers_a_known_cubic(self):
        values, residuals = fit.parameters(synthetic_table())
        expected = {"a0": 2.87e9, "a1": 125e6, "a2": -30e6, "a3": 10e6}
        for name, value in expected.items():
            self.assertAlmostEqual(values[f"vco_band1_{name}"] / value, 1, places=6, msg=name)
        self.assertEqual((values["vco_band1_low"], values["vco_band1_high"]), (0.35, 1.40))
        self.assertLess(max(residuals.values()), 1e-9)

    def test_bands_keep_their_own_curves_in_any_order(self):
        table = synthetic_table()
        for order in (range(4), reversed(range(4))):
            values, _ = fit.parameters({band: table[band] for band in order})
            starts = [values[f"vco_band{band}_a0"] for band in range(4)]
            np.testing.assert_allclose(starts, [2.78e9, 2.87e9, 2.96e9, 3.05e9], rtol=1e-9)

    def test_unsorted_points_give_the_same_fit(self):
        table = synthetic_table()
        shuffled = {band: (vctrl[::-1], ghz[::-1]) for band, (vctrl, ghz) in table.items()}
        self.assertEqual(fit.parameters(table)[0], fit.parameters(shuffled)[0])

    def test_frequency_follows_the_cubic_and_the_tangent_outside(self):
        values, _ = fit.parameters(synthetic_table())
        self.assertAlmostEqual(fit.frequency_ghz(values, 1, 0.7), float(curved_ghz(1, 0.7)), places=9)
        slope = 0.125 - 0.06 * 1.05 + 0.03 * 1.05**2
        self.assertAlmostEqual(fit.frequency_ghz(values, 1, 1.6), float(curved_ghz(1, 1.4)) + 0.2 * slope, places=9)
        self.assertAlmostEqual(fit.frequency_ghz(values, 2, 0.2), 2.96 - 0.15 * 0.125, places=9)

    def test_two_points_give_a_line(self):
        table = synthetic_table()
        table[0] = ([0.35, 1.35], [2.78, 2.905])
        values, _ = fit.parameters(table)
        self.assertAlmostEqual(values["vco_band0_a1"] / 125e6, 1, places=9)
        self.assertEqual((values["vco_band0_a2"], values["vco_band0_a3"]), (0.0, 0.0))

    def test_bad_tables_fail(self):
        table = synthetic_table()
        cases = {
            "missing band": {band: table[band] for band in range(3)},
            "not a number": {**table, 2: (GRID, np.where(GRID > 1, np.nan, curved_ghz(2, GRID)))},
            "one point": {**table, 1: ([0.7], [2.9])},
            "repeated vctrl": {**table, 1: ([0.5, 0.5, 0.9], [2.8, 2.81, 2.9])},
            "hertz": {**table, 3: (GRID, curved_ghz(3, GRID) * 1e9)},
            "falling": {**table, 0: (GRID, curved_ghz(0, GRID)[::-1])},
            "ragged": {**table, 0: (GRID, curved_ghz(0, GRID)[:-1])},
        }
        for name, bad in cases.items():
            with self.subTest(name), self.assertRaises(fit.FitError):
                fit.parameters(bad)

    def test_bad_settings_fail(self):
        cases = [{"sample": 0}, {"sample": 28}, {"width": 2.5}, {"width": True}, {"delay": -1e-12},
                 {"delay": []}, {"delay": float("nan")}, {"step": 6e-12}, {"swing": 0}, {"phase": 1}]
        for settings in cases:
            with self.subTest(settings), self.assertRaises(fit.FitError):
                fit.parameters(None, **settings)

    def test_delays_are_averaged(self):
        values, _ = fit.parameters(None, delay=[240e-12, 260e-12], width=5, sample=3)
        self.assertAlmostEqual(values["divider_delay"], 250e-12, delta=1e-18)
        self.assertEqual((values["divider_width"], values["divider_sample"]), (5, 3))

    def test_include_defines_every_parameter_the_models_read(self):
        values, residuals = fit.parameters(synthetic_table())
        text = fit.include(values, "a synthetic table", residuals)
        self.assertTrue(text.startswith("* generated by behavioural/fit.py from a synthetic table"))
        defined = set(re.findall(r"(?m)^\.param (\w+)=", text))
        used = set()
        for name in ("vco.spice", "divider.spice"):
            used |= set(re.findall(r"\b((?:vco|divider)_\w+)", (ROOT / "behavioural" / name).read_text()))
        used.discard("vco_behavioural")
        used.discard("divider_behavioural")
        self.assertEqual(used - defined, set())

    def test_nominal_include_is_current(self):
        values, _ = fit.parameters(None)
        self.assertEqual((ROOT / "behavioural" / "nominal.param").read_text(), fit.include(values, "its nominal curves"))

    def test_csv_table_and_command(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            rows = ["band,vctrl,frequency_ghz"]
            for band, (vctrl, ghz) in synthetic_table().items():
                rows += [f"{band},{float(v)!r},{float(f)!r}" for v, f in zip(vctrl, ghz)]
            (folder / "tuning.csv").write_text("\n".join(rows) + "\n")
            out = folder / "fitted.param"
            self.assertEqual(fit.main(["--tuning", str(folder / "tuning.csv"), "--delay", "2.4e-10", "--out", str(out)]), 0)
            text = out.read_text()
            self.assertIn("from tuning.csv", text)
            self.assertIn(".param divider_delay=2.4e-10", text)
            self.assertIn(".param vco_band1_a0=2870000000", text)

            (folder / "garbled.csv").write_text("band,vctrl,frequency_ghz\n0,0.35,2.78\n1,zero,2.87\n")
            (folder / "headless.csv").write_text("0,0.35,2.78\n")
            for name in ("garbled.csv", "headless.csv", "absent.csv"):
                with self.subTest(name):
                    with self.assertRaises(fit.FitError):
                        fit.read_table(folder / name)
                    with contextlib.redirect_stderr(io.StringIO()) as message:
                        self.assertEqual(fit.main(["--tuning", str(folder / name), "--out", str(folder / "x.param")]), 1)
                    self.assertIn("fit failed", message.getvalue())


class MeasureTest(unittest.TestCase):
    def test_frequency_of_a_known_sine(self):
        time, wave = sine(3e9)
        self.assertAlmostEqual(measure.frequency_hz(time, wave) / 3e9, 1, places=7)

    def test_intervals_count_cycles_from_rising_edges(self):
        time, wave = sine(3e9, stop=45e-9)
        oscillator = pllbench.crossings(time, wave, 0.0)
        marks = np.cumsum([3, 31, 29, 30])
        fdiv = pulses(time, oscillator[marks] + DELAY, 4 / 3e9)
        rows = measure.divider_intervals(time, wave, fdiv, VDD / 2, DELAY)
        self.assertEqual([row[1] for row in rows], [31, 29, 30])
        for _, _, error, lag in rows:
            self.assertLess(abs(error), 1e-15)
            self.assertAlmostEqual(lag, DELAY, delta=1e-15)

    def test_falling_edges_are_not_taken_for_rising_ones(self):
        time, wave = sine(3e9, stop=45e-9)
        oscillator = pllbench.crossings(time, wave, 0.0)
        # a width of 4.5 cycles leaves every falling edge half a cycle off the oscillator's rising crossings
        fdiv = pulses(time, oscillator[np.cumsum([3, 31, 29, 30])] + DELAY, 4.5 / 3e9)
        self.assertEqual(len(measure.divider_intervals(time, wave, fdiv, VDD / 2, DELAY)), 3)
        with self.assertRaises(pllbench.BenchError):
            measure.divider_intervals(time, wave, VDD - fdiv, VDD / 2, DELAY)

    def test_garbled_waveforms_fail(self):
        time, wave = sine(3e9, stop=45e-9)
        oscillator = pllbench.crossings(time, wave, 0.0)
        fdiv = pulses(time, oscillator[[3, 34]] + DELAY, 4 / 3e9)
        broken = fdiv.copy()
        broken[1000] = np.nan
        cases = {"nan": (time, wave, broken), "flat": (time, wave, np.zeros_like(time)),
                 "short": (time, wave, fdiv[:-1]), "silent oscillator": (time, np.zeros_like(time), fdiv)}
        for name, (t, w, f) in cases.items():
            with self.subTest(name), self.assertRaises(pllbench.BenchError):
                measure.divider_intervals(t, w, f, VDD / 2, DELAY)
        with self.assertRaises(pllbench.BenchError):
            measure.frequency_hz(time, np.zeros_like(time))


class PairRunTest(unittest.TestCase):
    """tests/cases/behavioural_pair.sp on parameters fitted to a curved table: oscillator and two dividers."""

    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise AssertionError("ngspice is not on the path")
        cls.values, residuals = fit.parameters(synthetic_table(), delay=DELAY)
        cls.folder = tempfile.TemporaryDirectory()
        folder = Path(cls.folder.name)
        (folder / "fitted.param").write_text(fit.include(cls.values, "a synthetic table", residuals))
        text = CASE.read_text().replace("../../behavioural/nominal.param", str(folder / "fitted.param"))
        text = text.replace("../../behavioural/", f"{ROOT / 'behavioural'}/")
        pllbench.run(types.SimpleNamespace(folder=folder), "behavioural_pair", text, minutes=5)
        cls.wave = pllbench.waveforms(folder / "behavioural_pair.txt")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def differential(self):
        return self.wave["v(outp)"] - self.wave["v(outn)"]

    def test_frequency_follows_the_fit(self):
        measured = measure.frequency_hz(self.wave["time"], self.differential()) / 1e9
        self.assertAlmostEqual(measured / fit.frequency_ghz(self.values, BAND, VCTRL), 1, delta=1e-3)

    def test_tank_nodes_and_supply(self):
        settled = self.wave["time"] > 20e-9
        swing = np.ptp(self.differential()[settled])
        self.assertAlmostEqual(swing / self.values["vco_swing"], 1, delta=0.03)
        for name in ("v(outp)", "v(outn)"):
            self.assertAlmostEqual(np.mean(self.wave[name][settled]), VDD, delta=0.01)
        # the bench's own 100 uA into ib comes from vdd too
        drawn = -np.mean(self.wave["i(vdd)"][settled])
        self.assertAlmostEqual(drawn / (self.values["vco_idd"] + 100e-6), 1, delta=0.01)

    def test_every_interval_is_its_count_of_oscillator_cycles(self):
        for name in ("v(fdiv_late)", "v(fdiv_early)"):
            rows = measure.divider_intervals(self.wave["time"], self.differential(), self.wave[name], VDD / 2, DELAY)
            with self.subTest(name):
                self.assertEqual({row[1] for row in rows}, {29, 30, 31})
                self.assertLess(max(abs(row[2]) for row in rows), 1e-12)
                # the 10 fF load on fdiv adds about 3.5 ps to the unloaded delay
                self.assertLess(max(abs(row[3] - DELAY - 3.5e-12) for row in rows), 2e-12)

    def test_modulus_is_latched_in_its_parameterised_cycle(self):
        time = self.wave["time"]
        period = 1 / measure.frequency_hz(time, self.differential())
        changes = np.sort(np.concatenate([pllbench.crossings(time, self.wave[name], VDD / 2, rising)
                                          for name in ("v(p0)", "v(p1)") for rising in (True, False)]))
        self.assertEqual(len(changes), 4)

        def modulus(when):
            high = {name: np.interp(when, time, self.wave[name]) > VDD / 2 for name in ("v(p0)", "v(p1)")}
            return 28 + 2 * int(high["v(p1)"]) + int(high["v(p0)"])

        for name, sample, lag in (("v(fdiv_late)", 24, 0), ("v(fdiv_early)", 4, 1)):
            edges = pllbench.crossings(time, self.wave[name], VDD / 2)
            counts = [row[1] for row in measure.divider_intervals(time, self.differential(), self.wave[name], VDD / 2, DELAY)]
            with self.subTest(name):
                # the interval ending at edge k reads P about sample - 0.5 cycles after edge k - 1
                for k in range(1, len(edges)):
                    latch = edges[k - 1] + (sample - 0.5) * period
                    self.assertGreater(np.min(np.abs(changes - latch)), period, "a P change too close to a latch")
                    self.assertEqual(counts[k - 1], modulus(latch), f"interval ending at {edges[k] * 1e9:.2f} ns")
                # each change about 5 ns before an edge of the late divider sets that interval, the early one's next
                for change in changes[[0, 2, 3]]:
                    first = int(np.searchsorted(edges, change))
                    self.assertEqual(counts[first - 1 + lag], modulus(change + 1e-9))
                    self.assertNotEqual(counts[first - 2 + lag], modulus(change + 1e-9))


if __name__ == "__main__":
    unittest.main()
