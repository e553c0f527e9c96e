"""Noise part of the model against closed forms of the second-order loop."""

import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np
from scipy import constants

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model.parameters import REFERENCE_HZ, Parameters  # noqa: E402

N = 29.4
KVCO = 125e6
WIDE = (1e-3, 1e13)


def linear_tuning(gains=(KVCO,) * 4):
    """Four bands from 0.35 to 1.40 V, 90 MHz apart, each at its own constant gain."""
    control = np.linspace(0.35, 1.40, 22)
    return {band: (control, 2.78e9 + 0.09e9 * band + gain * (control - 0.35)) for band, gain in enumerate(gains)}


def type_two(r=15.5e3, **fields):
    """The loop without C2, whose H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    values = dict(r=r, c2=0.0, tuning=linear_tuning(), source="test loop")
    values.update(fields)
    return Parameters(**values)


def natural(p, n=N, kvco=KVCO):
    """wn^2 = Icp Kvco / (N C1) and zeta = wn R C1 / 2."""
    wn = np.sqrt((p.icp_up + p.icp_dn) / 2 * kvco / (n * p.c1))
    return wn, wn * p.r * p.c1 / 2


def closed_form(p):
    wn, zeta = natural(p)
    bandwidth = wn * np.sqrt(1 + 2 * zeta ** 2 + np.sqrt((1 + 2 * zeta ** 2) ** 2 + 1)) / (2 * np.pi)
    peak = 8 * zeta ** 4 / (8 * zeta ** 4 - 4 * zeta ** 2 - 1 + np.sqrt(1 + 8 * zeta ** 2))
    peak_hz = wn * np.sqrt(np.sqrt(1 + 8 * zeta ** 2) - 1) / (2 * zeta) / (2 * np.pi)
    crossover = wn * np.sqrt(2 * zeta ** 2 + np.sqrt(4 * zeta ** 4 + 1))
    margin = np.degrees(np.arctan(2 * zeta * crossover / wn))
    return {"bandwidth_hz": bandwidth, "peaking_db": 10 * np.log10(peak), "peak_hz": peak_hz,
            "crossover_hz": crossover / (2 * np.pi), "phase_margin_deg": margin}


def disagreement(p):
    """Largest relative difference between the model's response and the closed form."""
    result, expected = noise.response(p, N), closed_form(p)
    return max(abs(getattr(result, name) / value - 1) for name, value in expected.items())


def noise_bandwidth(p):
    """B_L = integral of |H|^2 df = (wn / 2) (zeta + 1 / (4 zeta))."""
    wn, zeta = natural(p)
    return wn / 2 * (zeta + 1 / (4 * zeta))


class SecondOrderResponse(unittest.TestCase):

    def test_bandwidth_peaking_and_margin_match_the_closed_form(self):
        for r in (15.5e3, 5e3, 2.5e3):
            with self.subTest(r=r):
                self.assertLess(disagreement(type_two(r)), 0.01)

    def test_damping_of_the_cases_spans_light_to_heavy(self):
        zetas = [natural(type_two(r))[1] for r in (15.5e3, 5e3, 2.5e3)]
        self.assertGreater(zetas[0], 1.5)
        self.assertLess(zetas[-1], 0.4)

    def test_double_pump_current_is_caught(self):
        doubled = property(lambda self: self.icp_up + self.icp_dn)
        with mock.patch.object(Parameters, "icp", doubled):
            self.assertGreater(disagreement(type_two()), 0.05)

    def test_swapped_signs_are_caught(self):
        original = noise.Loop.open_loop
        with mock.patch.object(noise.Loop, "open_loop", lambda self, f: -original(self, f)):
            self.assertGreater(disagreement(type_two()), 0.05)
        with mock.patch.object(noise.Loop, "closed_loop", lambda self, f: original(self, f) / (1 - original(self, f))):
            self.assertGreater(disagreement(type_two()), 0.05)

    def test_nominal_loop_is_near_the_architecture(self):
        p = Parameters(tuning=linear_tuning())
        result = noise.response(p, N)
        self.assertAlmostEqual(result.bandwidth_hz, 1.15e6, delta=0.05e6)
        self.assertAlmostEqual(result.peaking_db, 0.6, delta=0.1)
        self.assertAlmostEqual(result.crossover_hz, 0.76e6, delta=0.03e6)
        self.assertAlmostEqual(result.phase_margin_deg, 67, delta=1.5)
        self.assertAlmostEqual(result.kvco, KVCO, delta=1e3)

    def test_capacitance_on_vctrl_adds_to_c2(self):
        first = noise.response(Parameters(tuning=linear_tuning(), c2=4.4e-12, c_vctrl=1.5e-12), N)
        second = noise.response(Parameters(tuning=linear_tuning(), c2=5.9e-12), N)
        self.assertAlmostEqual(first.bandwidth_hz, second.bandwidth_hz, delta=1.0)
        self.assertGreater(first.peaking_db, noise.response(Parameters(tuning=linear_tuning()), N).peaking_db + 0.05)


class WhiteSources(unittest.TestCase):
    """Each source through the loop without C2, integrated over all offsets, against its closed form."""

    def setUp(self):
        self.p = type_two(reference_jitter=(100e-15) ** 2 / 1e6, pump_noise=1e-23, oscillator_noise=(1e6, 1e-11))
        self.wn, self.zeta = natural(self.p)
        self.f0 = N * REFERENCE_HZ
        _, self.sources = noise.jitter(self.p, N, noise.white_residue(1e-12), band=WIDE)

    def assertClose(self, source, variance):
        self.assertAlmostEqual(self.sources[source] ** 2 / variance, 1, delta=0.01)

    def test_reference(self):
        self.assertClose("reference", self.p.reference_jitter * noise_bandwidth(self.p))

    def test_residue(self):
        self.assertClose("residue", noise.white_residue(1e-12) * noise_bandwidth(self.p))

    def test_pump(self):
        kpd = self.p.icp / (2 * np.pi)
        self.assertClose("pump", self.p.pump_noise * (N / kpd) ** 2 * noise_bandwidth(self.p) / (2 * np.pi * self.f0) ** 2)

    def test_filter(self):
        # integral of Kv^2 4kTR |1 - H|^2 / w^2 df = Kv^2 4kTR / (8 zeta wn)
        thermal = 4 * constants.k * self.p.temperature * self.p.r
        variance = (2 * np.pi * KVCO) ** 2 * thermal / (8 * self.zeta * self.wn)
        self.assertClose("filter", variance / (2 * np.pi * self.f0) ** 2)

    def test_oscillator(self):
        # integral of 2 L0 f1^2 |1 - H|^2 / f^2 df = pi^2 L0 f1^2 / (zeta wn)
        offset, level = self.p.oscillator_noise
        self.assertClose("oscillator", np.pi ** 2 * level * offset ** 2 / (self.zeta * self.wn) / (2 * np.pi * self.f0) ** 2)

    def test_total_is_the_root_sum_square(self):
        total, sources = noise.jitter(self.p, N, noise.white_residue(1e-12), band=WIDE)
        self.assertAlmostEqual(total, np.sqrt(sum(value ** 2 for value in sources.values())), delta=total * 1e-12)

    def test_oscillator_with_one_plus_h_is_caught(self):
        with mock.patch.object(noise.Loop, "error", lambda self, f: 1 + self.closed_loop(f)):
            _, sources = noise.jitter(self.p, N, band=WIDE)
        offset, level = self.p.oscillator_noise
        expected = np.pi ** 2 * level * offset ** 2 / (self.zeta * self.wn) / (2 * np.pi * self.f0) ** 2
        self.assertGreater(abs(sources["oscillator"] ** 2 / expected - 1), 0.5)

    def test_in_band_and_far_levels(self):
        offsets = np.array([1e3, 1e8])
        levels = noise.output_noise(self.p, N, offsets)
        in_band = (2 * np.pi * self.f0) ** 2 * self.p.reference_jitter / 2
        self.assertAlmostEqual(levels["reference"][0] / in_band, 1, delta=0.01)
        offset, level = self.p.oscillator_noise
        self.assertAlmostEqual(levels["oscillator"][1] / (level * (offset / 1e8) ** 2), 1, delta=0.01)
        self.assertLess(levels["oscillator"][0], 1e-3 * level * (offset / 1e3) ** 2)

    def test_default_band_is_inside_the_wide_one(self):
        total, sources = noise.jitter(self.p, N, noise.white_residue(1e-12))
        wide, _ = noise.jitter(self.p, N, noise.white_residue(1e-12), band=WIDE)
        self.assertLess(total, wide)
        self.assertGreater(total, 0.8 * wide)
        self.assertEqual(sorted(sources), sorted(noise.SOURCES))


class Residue(unittest.TestCase):

    def test_white_sequence_gives_the_white_level(self):
        errors = np.random.default_rng(7).normal(0, 1e-12, 1 << 16)
        frequencies, density = noise.residue_spectrum(errors)
        self.assertAlmostEqual(frequencies[-1], REFERENCE_HZ / 2)
        self.assertAlmostEqual(np.mean(density[1:-1]) / noise.white_residue(1e-12), 1, delta=0.03)

    def test_table_and_level_give_the_same_jitter(self):
        p = type_two()
        frequencies = np.linspace(0, REFERENCE_HZ / 2, 513)
        level = noise.white_residue(0.5e-12)
        from_table = noise.jitter(p, N, (frequencies, np.full(frequencies.shape, level)))[1]["residue"]
        from_level = noise.jitter(p, N, level)[1]["residue"]
        self.assertAlmostEqual(from_table / from_level, 1, delta=1e-4)

    def test_tone_keeps_its_power(self):
        # a 2 MHz tone of 1 ps amplitude far outside the loop: its output jitter is 1 / sqrt 2 ps times |H|
        p = type_two()
        cycles = np.arange(1 << 15)
        errors = 1e-12 * np.sin(2 * np.pi * 2e6 / REFERENCE_HZ * cycles)
        _, sources = noise.jitter(p, N, noise.residue_spectrum(errors))
        magnitude = abs(noise.Loop(p, N).closed_loop(2e6))
        self.assertAlmostEqual(sources["residue"] / (magnitude * 1e-12 / np.sqrt(2)), 1, delta=0.03)

    def test_function_is_accepted(self):
        p = type_two()
        value = noise.jitter(p, N, lambda f: np.full(np.shape(f), noise.white_residue(1e-12)))[1]["residue"]
        self.assertAlmostEqual(value / noise.jitter(p, N, noise.white_residue(1e-12))[1]["residue"], 1, delta=1e-9)


class Worst(unittest.TestCase):
    """Band 1 at 100 MHz/V and band 2 at 160 MHz/V, so band 2's channels are wider and peak less."""

    def setUp(self):
        self.p = Parameters(tuning=linear_tuning((125e6, 100e6, 160e6, 125e6)), oscillator_noise=(1e6, 1e-16))
        self.channels = [29.0, 29.5, 30.0, 30.2]

    def test_picks_the_same_channels_in_both_orders(self):
        for channels in (self.channels, self.channels[::-1]):
            with self.subTest(channels=channels):
                worst = noise.worst_response(self.p, channels)
                self.assertEqual(worst.lowest.band, 1)
                self.assertEqual(worst.highest.band, 2)
                self.assertEqual(worst.peaking.band, 1)
                self.assertLess(worst.lowest.bandwidth_hz, worst.highest.bandwidth_hz)
                bands = {n: noise.response(self.p, n) for n in channels}
                self.assertEqual(worst.lowest.bandwidth_hz, min(item.bandwidth_hz for item in bands.values()))
                self.assertEqual(worst.peaking.peaking_db, max(item.peaking_db for item in bands.values()))

    def test_default_grid_spans_the_channel_range(self):
        self.assertEqual((noise.CHANNELS[0], noise.CHANNELS[-1]), (29.0, 30.2))
        worst = noise.worst_response(self.p)
        self.assertIn(worst.highest.n, noise.CHANNELS)

    def test_worst_bandwidth_is_the_end_furthest_out(self):
        def at(bandwidth):
            return noise.Response(N, 1, 0.7, KVCO, bandwidth, 0.5, 1e6, 0.7e6, 65.0)

        self.assertEqual(noise.WorstResponse(at(0.7e6), at(1.45e6), at(1e6)).bandwidth.bandwidth_hz, 0.7e6)
        self.assertEqual(noise.WorstResponse(at(0.85e6), at(1.6e6), at(1e6)).bandwidth.bandwidth_hz, 1.6e6)
        self.assertEqual(noise.WorstResponse(at(0.9e6), at(1.45e6), at(1e6)).bandwidth.bandwidth_hz, 1.45e6)
        self.assertEqual(noise.WorstResponse(at(0.82e6), at(1.2e6), at(1e6)).bandwidth.bandwidth_hz, 0.82e6)

    def test_worst_jitter_in_both_orders(self):
        residues = [noise.white_residue(0.2e-12), noise.white_residue(2e-12)]
        for order in (slice(None), slice(None, None, -1)):
            with self.subTest(order=order):
                n, total, sources = noise.worst_jitter(self.p, [29.2, 29.8][order], residues[order])
                self.assertEqual(n, 29.8)
                self.assertGreater(sources["residue"], noise.jitter(self.p, 29.2, residues[0])[1]["residue"] * 5)

    def test_worst_jitter_needs_one_residue_a_channel(self):
        with self.assertRaises(ValueError):
            noise.worst_jitter(self.p, [29.2, 29.8], [None])


class OscillatorTable(unittest.TestCase):
    """L(f) from one point on 1/f^2 or from a table read on log scales, 1/f^3 below it and 1/f^2 above."""

    table = ((1e5, 10 ** -7.4), (1e6, 10 ** -10.2), (1e7, 10 ** -12.7))

    def test_single_point_is_a_line(self):
        np.testing.assert_allclose(noise.oscillator_level((1e6, 1e-10), [1e5, 1e7]), [1e-8, 1e-12], rtol=1e-12)

    def test_table_points_and_between(self):
        levels = noise.oscillator_level(self.table, [1e5, 1e6, 1e7, np.sqrt(1e5 * 1e6)])
        np.testing.assert_allclose(levels, [10 ** -7.4, 10 ** -10.2, 10 ** -12.7, 10 ** -8.8], rtol=1e-9)

    def test_beyond_the_ends(self):
        below, above = noise.oscillator_level(self.table, [1e4, 1e8])
        self.assertAlmostEqual(below / 10 ** -4.4, 1, places=9)
        self.assertAlmostEqual(above / 10 ** -14.7, 1, places=9)

    def test_table_on_one_line_gives_the_point_s_jitter(self):
        line = tuple((offset, 1e-11 * (1e6 / offset) ** 2) for offset in (1e5, 1e6, 1e7))
        inside = (1e5, 1e7)
        from_table = noise.jitter(type_two(oscillator_noise=line), N, band=inside)[1]["oscillator"]
        from_point = noise.jitter(type_two(oscillator_noise=(1e6, 1e-11)), N, band=inside)[1]["oscillator"]
        self.assertAlmostEqual(from_table / from_point, 1, delta=1e-6)

    def test_flicker_raises_the_jitter(self):
        from_table = noise.jitter(type_two(oscillator_noise=self.table), N)[1]["oscillator"]
        from_point = noise.jitter(type_two(oscillator_noise=(1e6, 10 ** -10.2)), N)[1]["oscillator"]
        self.assertGreater(from_table, 1.1 * from_point)

    def test_garbled_tables_are_refused(self):
        for table in (((1e6, 1e-10), (1e5, 1e-8)), ((1e5, 1e-8), (1e6, -1e-10)), ((1e5, 1e-8, 0.0),),
                      ((1e5, float("nan")), (1e6, 1e-10)), "flat", ()):
            with self.subTest(table=table), self.assertRaises(ValueError):
                noise.jitter(type_two(oscillator_noise=table), N)


class GivenPoint(unittest.TestCase):
    """Band 1 at 100 MHz/V and band 2 at 160 MHz/V. At N = 29.7 the rule takes band 1 at 1.35 V, while band 2 meets
    the channel below vhold at 0.4125 V, as a band search that resolves a few MHz can pick it."""

    def setUp(self):
        self.p = Parameters(tuning=linear_tuning((125e6, 100e6, 160e6, 125e6)))

    def test_the_point_sets_kvco(self):
        rule = noise.response(self.p, 29.7)
        self.assertEqual((rule.band, round(rule.vctrl, 6)), (1, 1.35))
        above = noise.response(self.p, 29.7, (2, 0.4125))
        self.assertEqual((above.band, above.vctrl), (2, 0.4125))
        self.assertAlmostEqual(above.kvco / 160e6, 1, places=6)
        self.assertGreater(above.bandwidth_hz, 1.2 * rule.bandwidth_hz)

    def test_worst_takes_one_point_a_channel_in_both_orders(self):
        channels, points = [29.6, 29.7], [(1, 1.25), (2, 0.4125)]
        for order in (slice(None), slice(None, None, -1)):
            with self.subTest(order=order):
                worst = noise.worst_response(self.p, channels[order], points[order])
                self.assertEqual((worst.lowest.band, worst.highest.band), (1, 2))
                self.assertEqual((worst.lowest.n, worst.highest.n), (29.6, 29.7))
        with self.assertRaises(ValueError):
            noise.worst_response(self.p, channels, points[:1])

    def test_jitter_at_the_point(self):
        p = type_two(tuning=linear_tuning((125e6, 100e6, 160e6, 125e6)), reference_jitter=1e-31)
        at_rule = noise.jitter(p, 29.7)[1]["reference"]
        self.assertEqual(noise.jitter(p, 29.7, point=p.operating_point(29.7))[1]["reference"], at_rule)
        self.assertGreater(noise.jitter(p, 29.7, point=(2, 0.4125))[1]["reference"], 1.05 * at_rule)

    def test_bad_points_are_refused(self):
        for point in ((5, 0.8), (1, 1.9), (1, float("nan")), (1,), "band 1"):
            with self.subTest(point=point), self.assertRaises(ValueError):
                noise.response(self.p, 29.7, point)


class Refused(unittest.TestCase):

    def assertRefused(self, n=N, residue=None, **fields):
        values = dict(tuning=linear_tuning())
        values.update(fields)
        with self.assertRaises(ValueError):
            noise.jitter(Parameters(**values), n, residue)

    def test_missing_band(self):
        tuning = linear_tuning()
        del tuning[2]
        self.assertRefused(tuning=tuning)
        with self.assertRaises(ValueError):
            noise.response(Parameters(tuning=tuning), 29.1)

    def test_garbled_fields(self):
        self.assertRefused(r=float("nan"))
        self.assertRefused(c1=-150e-12)
        self.assertRefused(icp_dn="80u")
        self.assertRefused(icp_up=0.0)
        self.assertRefused(pump_noise=-1e-24)
        self.assertRefused(oscillator_noise=1e-10)
        self.assertRefused(temperature=None)

    def test_garbled_tuning(self):
        control = np.linspace(0.35, 1.40, 5)
        tuning = linear_tuning()
        tuning[1] = (control, np.linspace(2.87e9, 3.0e9, 6))
        self.assertRefused(tuning=tuning)
        tuning[1] = (control, np.linspace(3.0e9, 2.87e9, 5))
        self.assertRefused(tuning=tuning)
        tuning[1] = (control, ["2.9 GHz"] * 5)
        self.assertRefused(tuning=tuning)

    def test_channel_outside_every_band(self):
        self.assertRefused(n=27.0)
        self.assertRefused(n=float("nan"))

    def test_garbled_residue(self):
        self.assertRefused(residue=-1e-27)
        self.assertRefused(residue="white")
        self.assertRefused(residue=([1e3, 1e6], [1e-27]))
        self.assertRefused(residue=([1e5, 50e6], [1e-27, 1e-27]))
        with self.assertRaises(ValueError):
            noise.residue_spectrum([1e-12] * 10)
        with self.assertRaises(ValueError):
            noise.residue_spectrum([float("nan")] * 100)


class Plot(unittest.TestCase):

    def test_writes_the_picture(self):
        p = type_two(reference_jitter=1e-32, pump_noise=1e-23)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise.png"
            noise.plot(p, N, path, noise.white_residue(1e-12))
            self.assertGreater(path.stat().st_size, 10000)

    def test_needs_the_run_named(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(ValueError):
            noise.plot(Parameters(tuning=linear_tuning()), N, Path(folder) / "noise.png")


if __name__ == "__main__":
    unittest.main()
