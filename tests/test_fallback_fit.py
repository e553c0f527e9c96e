"""The fallback's oscillator fit: the band runs it makes, and the swing and load it gives the cells."""

import sys
import types
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import fallback  # noqa: E402
import loop  # noqa: E402
import pllbench  # noqa: E402
from behavioural import fit  # noqa: E402

VDD = 1.8
WHERE = types.SimpleNamespace(vdd=VDD, name="tt")


def oscillator(band, vctrl):
    """A made-up oscillator: 90 MHz between bands, 125 MHz/V, and a swing that rises with band and vctrl."""
    return types.SimpleNamespace(frequency_ghz=2.78 + 0.09 * band + 0.125 * (vctrl - 0.35),
                                 swing_vppd=1.3 + 0.05 * band + 0.2 * (vctrl - 0.35))


class TuningTableTest(unittest.TestCase):
    def table(self, vhold):
        calls = []

        def measure(where, band, vctrl):
            calls.append((band, round(vctrl, 6)))
            return oscillator(band, vctrl)

        with mock.patch.object(fallback.vco_bench, "measure", measure):
            table, swings = fallback.tuning_table(WHERE, vhold)
        return table, swings, calls

    def test_only_the_chosen_band_runs_over_the_whole_grid(self):
        table, swings, calls = self.table(0.45)
        grid = np.linspace(0.35, 1.40, fallback.GRID_POINTS)
        self.assertEqual(len(calls), 4 * 2 + fallback.GRID_POINTS - 2)
        self.assertEqual(len(set(calls)), len(calls))
        self.assertEqual([len(table[band][0]) for band in range(4)], [2, 5, 2, 2])
        np.testing.assert_allclose(table[1][0], grid)
        np.testing.assert_allclose(table[1][1], 2.87 + 0.125 * (grid - 0.35))
        np.testing.assert_allclose(swings[1], 1.35 + 0.2 * (grid - 0.35))
        self.assertEqual(fallback.channel_point(table, 0.45, WHERE)[0], 1)

    def test_a_high_vhold_runs_more_points_of_every_band(self):
        table, _, calls = self.table(0.70)
        self.assertEqual(len(calls), 4 * 3 + fallback.GRID_POINTS - 3)
        self.assertEqual([len(table[band][0]) for band in range(4)], [3, 5, 3, 3])

    def test_vhold_off_the_grid_or_no_band_below_fails(self):
        with self.assertRaises(pllbench.BenchError):
            self.table(0.2)
        with mock.patch.object(loop, "target_ghz", lambda: 2.7):
            with self.assertRaises(pllbench.BenchError):
                self.table(0.45)


class SwingTest(unittest.TestCase):
    def test_swing_along_the_band(self):
        grid = np.linspace(0.35, 1.40, 5)
        table = {2: (grid, 2.9 + 0.1 * grid)}
        swings = {2: 1.6 - 0.2 * (grid - 0.35)}
        self.assertAlmostEqual(fallback.swing_at(table, swings, 2, 0.6125), 1.6 - 0.2 * 0.2625, places=12)
        self.assertAlmostEqual(fallback.swing_at(table, swings, 2, 0.5), 1.6 - 0.2 * 0.15, places=12)

    def test_garbled_or_outside_swings_fail(self):
        grid = np.linspace(0.35, 1.40, 5)
        table = {2: (grid, 2.9 + 0.1 * grid)}
        cases = {"outside": ({2: np.full(5, 1.4)}, 2, 1.5), "short": ({2: np.full(4, 1.4)}, 2, 0.6),
                 "dead": ({2: np.array([1.4, 1.4, 0.0, 1.4, 1.4])}, 2, 0.6),
                 "nan": ({2: np.array([1.4, np.nan, 1.4, 1.4, 1.4])}, 2, 0.6)}
        for name, (swings, band, vctrl) in cases.items():
            with self.subTest(name), self.assertRaises(pllbench.BenchError):
                fallback.swing_at(table, swings, band, vctrl)
        with self.assertRaises(KeyError):
            fallback.swing_at(table, {2: np.full(5, 1.4)}, 1, 0.6)


class StandInSwingTest(unittest.TestCase):
    def test_band_zero_at_the_bottom(self):
        where = types.SimpleNamespace(vdd=1.8)
        grid = np.linspace(0.35, 1.40, 5)
        table = {0: (grid[:2], np.array([2.80, 2.83])), 2: (grid, 2.9 + 0.1 * grid)}
        swings = {0: np.array([1.34, 1.37]), 2: np.full(5, 1.5)}
        self.assertEqual(fallback.stand_in_swing(where, table, swings), 1.34)

    def test_missing_point_fails(self):
        where = types.SimpleNamespace(vdd=1.8)
        grid = np.linspace(0.40, 1.40, 5)
        for table in ({0: (grid, 2.8 + 0.1 * grid)}, {0: (np.array([]), np.array([]))}):
            with self.subTest(table=table), self.assertRaises(pllbench.BenchError):
                fallback.stand_in_swing(where, table, {0: np.full(5, 1.4)})


class FittedCellsTest(unittest.TestCase):
    def test_swing_and_load_reach_the_include(self):
        import tempfile

        grid = np.linspace(0.35, 1.40, 5)
        table = {band: (grid, 2.78 + 0.09 * band + 0.125 * (grid - 0.35)) for band in range(4)}
        with tempfile.TemporaryDirectory() as folder:
            where = types.SimpleNamespace(folder=Path(folder), name="tt")
            values, path = fallback.fitted_cells(where, table, [680e-12], 4, 1.47, 1.68e-12)
            text = path.read_text()
            self.assertEqual((values["vco_swing"], values["vco_cvctrl"]), (1.47, 1.68e-12))
            self.assertIn(".param vco_swing=1.47\n", text)
            self.assertIn(".param vco_cvctrl=1.68e-12\n", text)
            nominal, _ = fallback.fitted_cells(where, None, [680e-12], 4)
            self.assertEqual((nominal["vco_swing"], nominal["vco_cvctrl"]), (fit.DEFAULTS["vco_swing"], fit.DEFAULTS["vco_cvctrl"]))
            with self.assertRaises(fit.FitError):
                fallback.fitted_cells(where, table, [680e-12], 4, 1.47, -1e-12)


class HeldDeckTest(unittest.TestCase):
    def test_vctrl_is_held_behind_the_pump_probe(self):
        text = (ROOT / "analog" / "pll_top.spice").read_text()
        top = fallback.held_top(text, 0.4661)
        self.assertIn("xcp vdd vss up upb dn dnb pump_out ib_cp", top)
        self.assertIn("\nvprobe pump_out vctrl 0\nvheld vctrl vss 0.4661\n", top)
        self.assertEqual(top.count("vheld "), 1)
        with self.assertRaises(pllbench.BenchError):
            fallback.held_top(text.replace("dnb vctrl ib_cp", "dnb ib_cp vctrl"), 0.4661)

    def test_each_reference_edge_takes_its_own_shift(self):
        where = types.SimpleNamespace(header=Path("header.spice"), netlist=Path("cells.spice"), folder=Path("."))
        fall, rise = 4e-9, 9e-9
        deck = loop.top_deck(where, Path("logic.vvp"), 1, 100e-9, "run.txt", "", top=Path("top.spice"), fall=fall, rise=rise)
        shifts = np.array(fallback.HELD_PLAN)
        source = next(line for line in fallback.shifted_reference(deck, fall, rise, shifts).split("\n") if line.startswith("vref "))
        words = source[source.index("(") + 1:source.rindex(")")].split()
        times = np.array([float(word) for word in words[::2]])
        levels = words[1::2]
        rising = times[[k for k in range(1, len(times)) if levels[k] == "{vdd}" and levels[k - 1] == "0"]] - loop.EDGE
        falling = times[[k for k in range(1, len(times)) if levels[k] == "0" and levels[k - 1] == "{vdd}"]] - loop.EDGE
        np.testing.assert_allclose(rising, rise + loop.PERIOD * np.arange(len(shifts)) + shifts, atol=1e-15)
        np.testing.assert_allclose(falling[1:], fall + loop.PERIOD * np.arange(1, len(shifts) + 1) + shifts, atol=1e-15)
        with self.assertRaises(pllbench.BenchError):
            fallback.shifted_reference(deck, fall, rise, [0.0, -6e-9])
        with self.assertRaises(pllbench.BenchError):
            fallback.shifted_reference(deck.replace("vref ref_source", "vsource ref_source"), fall, rise, shifts)


if __name__ == "__main__":
    unittest.main()
