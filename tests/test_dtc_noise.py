import sys
import unittest
from pathlib import Path

import numpy as np
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dtc_noise  # noqa: E402
from pllbench import BenchError  # noqa: E402

FREF = 100e6
RAMP = 1e-9
CURRENT = 120e-6


def white(level, low=1e3, high=1e12):
    frequency = np.logspace(np.log10(low), np.log10(high), 91)
    return frequency, np.full(frequency.shape, level)


class Estimate(unittest.TestCase):
    """A ramp of 1 ns at 120 uA, so the delay moves by RAMP / CURRENT a unit of current."""

    def sigma(self, level, ramp=RAMP, current=CURRENT):
        frequency, density = white(level)
        sensitivity = ramp / current
        in_band = dtc_noise.weighted_density(frequency, density, *self.flat())
        folded = dtc_noise.folded_density(frequency, density, ramp)
        return dtc_noise.edge_sigma(dtc_noise.reference_density(in_band, folded, sensitivity))

    @staticmethod
    def flat():
        grid = np.linspace(1e4, 40e6, 101)
        return grid, np.ones(grid.shape)

    def test_white_current_gives_the_ramp_formula(self):
        # a ramp that integrates white noise S for T: sigma = sqrt(S T / 2) / I
        expected = np.sqrt(1e-22 * RAMP / 2) / CURRENT
        self.assertAlmostEqual(self.sigma(1e-22) / expected, 1, delta=0.01)

    def test_double_ramp_and_half_current(self):
        base = self.sigma(1e-22)
        self.assertAlmostEqual(self.sigma(1e-22, ramp=2 * RAMP) / base, np.sqrt(2), delta=0.02)
        self.assertAlmostEqual(self.sigma(1e-22, current=CURRENT / 2) / base, 2, delta=0.02)
        self.assertAlmostEqual(self.sigma(4e-22) / base, 2, delta=1e-9)

    def test_in_band_part_is_the_weighted_mean(self):
        # c / f over 1 to 3 MHz with a flat weight: c ln 3 / 2 MHz
        frequency = np.logspace(3, 10, 141)
        density = 1e-16 / frequency
        grid = np.linspace(1e6, 3e6, 2001)
        found = dtc_noise.weighted_density(frequency, density, grid, np.ones(grid.shape))
        self.assertAlmostEqual(found / (1e-16 * np.log(3) / 2e6), 1, delta=1e-4)
        weight = np.where(grid < 2e6, 1.0, 0.0)
        self.assertGreater(dtc_noise.weighted_density(frequency, density, grid, weight), found)

    def test_fold_of_a_white_current(self):
        # sinc^2 of a 1 ns ramp over 50 MHz to infinity is 1 / (2 T) less about 50 MHz, folded into 50 MHz
        frequency, density = white(1e-22)
        expected = 2 * 1e-22 * (1 / (2 * RAMP) - 50e6) / FREF
        self.assertAlmostEqual(dtc_noise.folded_density(frequency, density, RAMP) / expected, 1, delta=0.01)

    def test_fold_with_the_table_ending_early(self):
        frequency, density = white(1e-22, high=1e10)
        longer = dtc_noise.folded_density(*white(1e-22), RAMP)
        self.assertAlmostEqual(dtc_noise.folded_density(frequency, density, RAMP) / longer, 1, delta=0.002)

    def test_bad_input_raises(self):
        frequency, density = white(1e-22)
        grid, weight = self.flat()
        with self.assertRaises(BenchError):
            dtc_noise.weighted_density(frequency, -density, grid, weight)
        with self.assertRaises(BenchError):
            dtc_noise.weighted_density(frequency[::-1], density, grid, weight)
        with self.assertRaises(BenchError):
            dtc_noise.weighted_density(frequency, density, grid, np.zeros(grid.shape))
        with self.assertRaises(BenchError):
            dtc_noise.weighted_density(frequency[50:], density[50:], grid, weight)
        with self.assertRaises(BenchError):
            dtc_noise.folded_density(frequency, density, 0.0)
        with self.assertRaises(BenchError):
            dtc_noise.folded_density(frequency[:30], density[:30], RAMP)
        with self.assertRaises(BenchError):
            dtc_noise.reference_density(1e-22, 1e-22, -RAMP / CURRENT)
        with self.assertRaises(BenchError):
            dtc_noise.reference_density(float("nan"), 1e-22, RAMP / CURRENT)
        with self.assertRaises(BenchError):
            dtc_noise.edge_sigma(-1e-31)


class Sensitivity(unittest.TestCase):
    def test_known_slope(self):
        signs = [0, 0, 1, -1, 1, -1]
        delays = 1.2e-9 + 8e-6 * 2e-6 * np.array(signs) + np.array([0.3, 0.2, 0, 0, 0, 0]) * 1e-12
        self.assertAlmostEqual(dtc_noise.delay_slope(delays, signs, 2e-6) / 8e-6, 1, places=9)

    def test_swapped_sign_fails(self):
        signs = [0, 1, -1]
        with self.assertRaises(BenchError):
            dtc_noise.delay_slope(1.2e-9 - 16e-12 * np.array(signs), signs, 2e-6)

    def test_missing_direction_or_garbled_delays_fail(self):
        with self.assertRaises(BenchError):
            dtc_noise.delay_slope([1.2e-9, 1.21e-9], [0, 1], 2e-6)
        with self.assertRaises(BenchError):
            dtc_noise.delay_slope([1.2e-9, float("nan"), 1.19e-9], [0, 1, -1], 2e-6)
        with self.assertRaises(BenchError):
            dtc_noise.delay_slope([1.2e-9, 1.19e-9], [0, 1, -1], 2e-6)

    def test_injection_steps_after_the_launch(self):
        text = dtc_noise.injection_source([512] * 4, [0.0, 0.0, 2e-6, -2e-6])
        values = [float(word) for word in text.split()]
        times, currents = values[0::2], values[1::2]
        self.assertEqual(currents, [0.0, 0.0, 2e-6, 2e-6, -2e-6])
        self.assertAlmostEqual(times[1], 1e-9 + 2 * 10e-9 + 0.5e-9)
        self.assertTrue(all(np.diff(times) > 0))


class Spectrum(unittest.TestCase):
    def vectors(self):
        frequency = np.logspace(3, 10, 8)
        mirror = np.full(8, 6e-12)
        bias = np.full(8, 25e-12)
        return {"frequency": frequency, "onoise_spectrum": np.hypot(mirror, bias),
                "inoise_spectrum": np.hypot(mirror, bias) / 6.0,
                "onoise.m.xdtc.xmramp.msky130_fd_pr__nfet_01v8": mirror,
                "onoise.m.xdtc.xmramp.msky130_fd_pr__nfet_01v8.id": mirror,
                "onoise.m.xbias.xm23.msky130_fd_pr__pfet_01v8.id": bias}

    def test_groups_and_gain(self):
        found = dtc_noise.ramp_figures(self.vectors(), 120e-6, 20e-6, contributions=True)
        np.testing.assert_allclose(found.gain, 6.0)
        np.testing.assert_allclose(found.groups["mirror"], 36e-24)
        np.testing.assert_allclose(found.groups["bias"], 625e-24)
        np.testing.assert_allclose(found.groups["other"], 0.0)
        np.testing.assert_allclose(found.density, 661e-24)

    def test_missing_or_garbled_sweep_fails(self):
        vectors = self.vectors()
        del vectors["inoise_spectrum"]
        with self.assertRaises(BenchError):
            dtc_noise.ramp_figures(vectors, 120e-6, 20e-6)
        vectors = self.vectors()
        vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 2
        with self.assertRaises(BenchError):
            dtc_noise.ramp_figures(vectors, 120e-6, 20e-6, contributions=True)
        vectors = self.vectors()
        del vectors["onoise.m.xdtc.xmramp.msky130_fd_pr__nfet_01v8.id"]
        del vectors["onoise.m.xdtc.xmramp.msky130_fd_pr__nfet_01v8"]
        with self.assertRaises(BenchError):
            dtc_noise.ramp_figures(vectors, 120e-6, 20e-6, contributions=True)
        with self.assertRaises(BenchError):
            dtc_noise.ramp_figures(self.vectors(), -120e-6, 20e-6)


class ShapedNoise(unittest.TestCase):
    step = 20e-12

    def test_white_level_and_seed(self):
        frequency, density = white(1e-22, high=1e11)
        first = dtc_noise.shaped_noise(frequency, density, self.step, 1 << 16, 3)
        self.assertAlmostEqual(np.var(first) / (1e-22 / (2 * self.step)), 1, delta=0.03)
        np.testing.assert_array_equal(first, dtc_noise.shaped_noise(frequency, density, self.step, 1 << 16, 3))
        self.assertFalse(np.array_equal(first, dtc_noise.shaped_noise(frequency, density, self.step, 1 << 16, 4)))

    def test_shape_follows_the_table(self):
        frequency = np.logspace(6, 11, 51)
        density = 1e-22 * (1 + 1e9 / frequency)
        samples = dtc_noise.shaped_noise(frequency, density, self.step, 1 << 18, 5)
        bins, estimate = signal.welch(samples, fs=1 / self.step, nperseg=1 << 12)
        for at in (2e8, 1e9, 5e9):
            found = np.mean(estimate[(bins > 0.9 * at) & (bins < 1.1 * at)])
            self.assertAlmostEqual(found / (1e-22 * (1 + 1e9 / at)), 1, delta=0.15)

    def test_bad_input_raises(self):
        frequency, density = white(1e-22)
        with self.assertRaises(BenchError):
            dtc_noise.shaped_noise(frequency, density, 0.0, 1024, 1)
        with self.assertRaises(BenchError):
            dtc_noise.shaped_noise(frequency, np.zeros(frequency.shape), self.step, 1024, 1)


if __name__ == "__main__":
    unittest.main()
