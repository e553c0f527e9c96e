"""The fallback's count and sign checks, its decks and its operating point."""

import re
import sys
import types
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import fallback  # noqa: E402
import loop  # noqa: E402
import pllbench  # noqa: E402
from behavioural import fit  # noqa: E402

VDD = 1.8
PERIOD = 10e-9
GRID = np.linspace(0.35, 1.40, 5)


def bits_wave(edges, moduli, lead=5e-9, step=10e-12):
    """P0 and P1 as the logic drives them: each modulus launched lead before the edge that starts its interval,
    the first one standing from the start."""
    time = np.arange(0, edges[-1] + 2e-9, step)
    p0 = np.full_like(time, VDD * ((moduli[0] - 28) & 1))
    p1 = np.full_like(time, VDD * ((moduli[0] - 28) >> 1))
    for edge, modulus in zip(edges, moduli):
        after = time >= edge - lead
        p0[after] = VDD * ((modulus - 28) & 1)
        p1[after] = VDD * ((modulus - 28) >> 1)
    return time, p0, p1


class CountTest(unittest.TestCase):
    def test_right_counts_pass(self):
        verdict, worst = fallback.counts_ok([29, 30, 29, 31], [1e-12, -3e-12, 2e-12, 0.0], [29, 30, 29, 31])
        self.assertTrue(verdict)
        self.assertAlmostEqual(worst, -3e-12, delta=1e-18)

    def test_one_wrong_count_fails(self):
        verdict, _ = fallback.counts_ok([29, 30, 30, 29], [0.0] * 4, [29, 30, 29, 29])
        self.assertFalse(verdict)

    def test_swapped_order_fails(self):
        self.assertFalse(fallback.counts_ok([29, 30], [0.0, 0.0], [30, 29])[0])
        self.assertFalse(fallback.counts_ok([30, 29], [0.0, 0.0], [29, 30])[0])

    def test_edge_off_its_oscillator_edge_fails(self):
        verdict, worst = fallback.counts_ok([29, 30, 29], [2e-12, 25e-12, -1e-12], [29, 30, 29])
        self.assertFalse(verdict)
        self.assertAlmostEqual(worst, 25e-12, delta=1e-18)
        self.assertFalse(fallback.counts_ok([29, 30, 29], [2e-12, -25e-12, -1e-12], [29, 30, 29])[0])

    def test_garbled_counts_fail(self):
        cases = {"empty": ([], [], []), "nan": ([29, 30], [0.0, np.nan], [29, 30]),
                 "ragged": ([29, 30], [0.0], [29, 30]), "fraction": ([29.5, 30], [0.0, 0.0], [29, 30]),
                 "modulus 28": ([28, 30], [0.0, 0.0], [28, 30])}
        for name, case in cases.items():
            with self.subTest(name), self.assertRaises(fallback.CheckError):
                fallback.counts_ok(*case)


class ModulusTest(unittest.TestCase):
    def test_each_interval_takes_the_modulus_launched_before_its_start(self):
        edges = 3e-9 + PERIOD * np.arange(7)
        launched = [29, 30, 29, 31, 30, 30, 29]
        time, p0, p1 = bits_wave(edges, launched)
        np.testing.assert_array_equal(fallback.moduli(edges, time, p0, p1, VDD / 2), launched[:-1])

    def test_a_change_inside_the_read_window_sets_the_next_interval(self):
        edges = 3e-9 + PERIOD * np.arange(4)
        time, p0, p1 = bits_wave(edges, [29, 30, 31, 29], lead=0.5e-9)
        np.testing.assert_array_equal(fallback.moduli(edges, time, p0, p1, VDD / 2), [29, 29, 30])

    def test_an_edge_before_the_record_reads_its_first_value(self):
        edges = np.array([0.5e-9, 10.5e-9, 20.5e-9])
        time, p0, p1 = bits_wave(edges, [30, 31, 29])
        np.testing.assert_array_equal(fallback.moduli(edges, time, p0, p1, VDD / 2), [30, 31])

    def test_garbled_bits_fail(self):
        edges = 3e-9 + PERIOD * np.arange(4)
        time, p0, p1 = bits_wave(edges, [29, 30, 29, 30])
        middle = p0.copy()
        middle[(time > edges[1] - 2e-9) & (time < edges[1])] = VDD / 2
        broken = p1.copy()
        broken[10] = np.nan
        cases = {"between levels": (edges, time, middle, p1), "nan": (edges, time, p0, broken),
                 "short": (edges, time, p0[:-1], p1), "one edge": (edges[:1], time, p0, p1),
                 "past the record": (np.append(edges, 1e-6), time, p0, p1), "falling edges": (edges[::-1], time, p0, p1)}
        for name, case in cases.items():
            with self.subTest(name), self.assertRaises(fallback.CheckError):
                fallback.moduli(*case, VDD / 2)


def check_cycles(zero=0.0, first=80e-12, flip=-130e-12, gain=-80e-6, offset=0.0, ramp=0.0, correction=0.015):
    """Ten cycles as the check runs them: errors that move by offset + ramp * (k - 5) (s) into cycle k, as an
    oscillator off the channel and drifting up moves them, and towards the zero-charge point by a share
    of their distance from it, the reference moved by flip from the sixth, and the pump's net charge and
    vctrl step proportional to that distance (gain in C/s, negative for a right pump)."""
    errors = [first]
    for cycle in range(1, 10):
        move = offset + ramp * (cycle - 5) - correction * (errors[-1] - zero)
        errors.append(errors[-1] + move + (flip if cycle == 5 else 0.0))
    errors = np.array(errors)
    charges = gain * (errors - zero)
    return errors, charges, charges / 4.4e-12


class SignTest(unittest.TestCase):
    def test_right_correction_passes_for_both_signs(self):
        errors, charges, steps = check_cycles()
        self.assertTrue(np.any(errors > 20e-12) and np.any(errors < -20e-12))
        self.assertTrue(fallback.sign_ok(errors, charges, steps))

    def test_wrong_sign_of_correction_fails(self):
        for zero in (0.0, 25e-12):
            errors, charges, steps = check_cycles(zero=zero, gain=80e-6)
            with self.subTest(zero=zero):
                self.assertFalse(fallback.sign_ok(errors, charges, steps))
                self.assertFalse(fallback.sign_ok(errors, -charges, steps))
                self.assertFalse(fallback.sign_ok(errors, charges, -steps))

    def test_zero_charge_point_off_zero(self):
        # at ss_hot the pump's charge crossed zero near +25 ps with the loop's own edges
        errors, charges, steps = check_cycles(zero=25.4e-12)
        self.assertAlmostEqual(fallback.zero_charge(errors, charges), 25.4e-12, delta=1e-18)
        self.assertTrue(fallback.sign_ok(errors, charges, steps))

    def test_cycles_just_above_an_off_zero_point_are_not_judged(self):
        # +28 to +31 ps cycles on -0.3 to -0.6 fC would pass a band around zero, but lie within 20 ps
        # of a zero-charge point at +25 ps, so no judged cycle shows the early side
        errors = np.array([31, 30, 29, 28.5, 28, -30, -31, -29, -30, -32]) * 1e-12
        charges = -80e-6 * (errors - 25e-12) - 0.05e-15
        self.assertAlmostEqual(fallback.zero_charge(errors, charges), 25e-12, delta=1e-12)
        self.assertTrue(fallback.sign_ok(errors, charges, charges / 4.4e-12, dead_band=2e-12))
        self.assertFalse(fallback.sign_ok(errors, charges, charges / 4.4e-12))

    def test_one_cycle_of_wrong_charge_fails(self):
        errors, charges, steps = check_cycles(zero=10e-12)
        charges[3] = 0.1e-15
        self.assertFalse(fallback.sign_ok(errors, charges, steps))

    def test_vctrl_the_wrong_way_fails(self):
        errors, charges, steps = check_cycles(zero=10e-12)
        steps[7] = -0.1e-3
        self.assertFalse(fallback.sign_ok(errors, charges, steps))

    def test_pump_of_one_sign_fails(self):
        # a pump that always adds charge puts its zero-charge point far outside, so every cycle
        # lies on one side of it
        errors, _, steps = check_cycles()
        charges = 2e-15 + 1e-6 * errors
        self.assertTrue(abs(fallback.zero_charge(errors, charges)) > 1e-9)
        self.assertFalse(fallback.sign_ok(errors, charges, np.abs(steps)))
        self.assertFalse(fallback.sign_ok(errors, np.full(10, -1e-15), -np.abs(steps)))

    def test_cycles_inside_the_dead_band_are_not_judged(self):
        errors = np.array([30, 25, 20, 5, -3, -15, -12, -14, -31, -33]) * 1e-12
        charges = -errors * 80e-6
        charges[3:5] = [1e-16, -1e-16]
        steps = charges / 4.4e-12
        self.assertTrue(fallback.sign_ok(errors, charges, steps, dead_band=10e-12))
        with self.assertRaises(fallback.CheckError):
            fallback.sign_ok(errors, charges, steps)

    def test_unjudgeable_or_garbled_runs_fail(self):
        good = check_cycles()
        cases = {"mostly in the dead band": (np.array([30, 5, 3, 2, 1, -2, -3, -4, -1, -30]) * 1e-12,
                                             np.array([-30, -5, -3, -2, -1, 2, 3, 4, 1, 30]) * 80e-18, good[2]),
                 "nan charge": (good[0], np.append(good[1][:9], np.nan), good[2]),
                 "ragged": (good[0], good[1][:9], good[2]), "empty": ([], [], []),
                 "nan step": (good[0], good[1], np.append(good[2][:9], np.nan)),
                 "one error": (np.full(10, 30e-12), np.full(10, -2e-15), np.full(10, -0.4e-3))}
        for name, case in cases.items():
            with self.subTest(name), self.assertRaises(fallback.CheckError):
                fallback.sign_ok(*case)

    def test_zero_charge_of_a_line(self):
        errors = np.linspace(-40e-12, 60e-12, 10)
        self.assertAlmostEqual(fallback.zero_charge(errors, -75e-6 * (errors - 12.6e-12)), 12.6e-12, delta=1e-18)
        with self.assertRaises(fallback.CheckError):
            fallback.zero_charge(errors, -75e-6 * errors[:9])

    def test_reference_placement_clears_the_band_at_each_corner(self):
        # zero-charge points of the transistor check at ff_cold, tt and ss_hot and either side of them,
        # the oscillator up to 400 kHz off the channel (1.4 ps a cycle), and its drift raising the
        # errors' rate by 1 ps a cycle each cycle
        for zero in (0.0, 9.5e-12, 13.6e-12, 25.2e-12, 30e-12):
            for offset in (-1.4e-12, 0.0, 1.4e-12):
                for ramp in (0.0, 1e-12):
                    errors, charges, steps = check_cycles(zero, fallback.FIRST_ERROR, fallback.FLIP, offset=offset, ramp=ramp)
                    with self.subTest(zero=zero, offset=offset, ramp=ramp):
                        self.assertTrue(np.all(np.abs(errors - zero) > fallback.DEAD_BAND + 10e-12))
                        self.assertTrue(fallback.sign_ok(errors, charges, steps))

    def test_ss_hot_check_passes_clear_of_its_zero_charge_point(self):
        # the ss_hot check of commit 43591a3
        errors = np.array([70.01, 62.32, 60.83, 57.45, 51.45, -67.73, -68.38, -71.24, -65.28, -65.25]) * 1e-12
        charges = np.array([-2.898, -2.646, -2.602, -2.387, -1.984, 6.019, 6.544, 6.996, 6.67, 6.665]) * 1e-15
        steps = np.array([-526.9, -469.6, -459.3, -417.2, -342.0, 1171.2, 1218.3, 1272.7, 1189.6, 1166.8]) * 1e-6
        self.assertAlmostEqual(fallback.zero_charge(errors, charges) * 1e12, 25.2, delta=0.1)
        self.assertTrue(fallback.sign_ok(errors, charges, steps))
        self.assertFalse(fallback.sign_ok(errors, -charges, -steps))

    def test_steps_are_taken_across_each_comparison(self):
        time = np.arange(0, 60e-9, 10e-12)
        edges = 5e-9 + PERIOD * np.arange(5)
        # a slow ramp between pulses and a known jump at each edge
        jumps = np.array([-0.4, -0.3, 0.2, 0.5, -0.1]) * 1e-3
        vctrl = 0.8 + 2e3 * time + sum(jump * (time > edge + 0.2e-9) for jump, edge in zip(jumps, edges))
        np.testing.assert_allclose(fallback.pulse_steps(time, vctrl, edges), jumps + 2e3 * 3e-9, atol=1e-12)
        with self.assertRaises(fallback.CheckError):
            fallback.pulse_steps(time, vctrl, np.append(edges, 59e-9))
        with self.assertRaises(fallback.CheckError):
            fallback.pulse_steps(time, vctrl[:-1], edges)


class DeckTest(unittest.TestCase):
    def setUp(self):
        self.text = (ROOT / "analog" / "pll_top.spice").read_text()

    def test_behavioural_top_swaps_the_oscillator_and_divider(self):
        top = fallback.behavioural_top(self.text, Path("fitted.param"))
        lines = [line.split() for line in top.split("\n") if line and not line.startswith(("*", "+"))]
        cells = [words[-1] for words in lines if words[0].startswith("x")]
        self.assertEqual(cells.count("vco_behavioural"), 1)
        self.assertEqual(cells.count("divider_behavioural"), 1)
        for gone in ("coil", "vco", "div_cml", "div_tspc"):
            self.assertNotIn(gone, cells)
        self.assertNotIn("clk4", top)
        self.assertIn("xvco vdd vss outp outn vctrl b0 b1 ib_vco vco_behavioural", top)
        self.assertIn("xdiv vdd vss outp outn p0 p1 fdiv divider_behavioural", top)
        self.assertTrue(top.startswith('.include "fitted.param"'))
        for kept in ("xbias", "xoutbuf", "xrefbuf", "xdtc", "xpfd", "xcp", "xlpf", "cw_outp", "cw_fdiv"):
            self.assertIn(f"\n{kept} ", top)

    def test_behavioural_top_refuses_another_top(self):
        with self.assertRaises(pllbench.BenchError):
            fallback.behavioural_top(self.text.replace("xcoilp vdd outp coil\n", ""), Path("fitted.param"))

    def test_probe_sits_between_pump_and_vctrl(self):
        top = fallback.probed_top(self.text)
        self.assertIn("xcp vdd vss up upb dn dnb pump_out ib_cp", top)
        self.assertIn("\nvprobe pump_out vctrl 0\n", top)
        with self.assertRaises(pllbench.BenchError):
            fallback.probed_top(self.text.replace("dnb vctrl ib_cp", "dnb ib_cp vctrl"))

    def test_extra_vectors_reach_save_and_wrdata(self):
        where = types.SimpleNamespace(header=Path("header.spice"), netlist=Path("cells.spice"), folder=Path("."))
        deck = loop.top_deck(where, Path("logic.vvp"), 1, 20e-9, "run.txt", "", top=Path("top.spice"))
        extended = fallback.with_vectors(deck, "v(p0) v(p1)")
        self.assertRegex(extended, r"(?m)^\.save .* v\(p0\) v\(p1\)$")
        self.assertRegex(extended, r"(?m)^wrdata run\.txt .* v\(p0\) v\(p1\)$")
        with self.assertRaises(pllbench.BenchError):
            fallback.with_vectors(deck.replace(".save", "* save"), "v(p0)")

    def test_both_runs_record_the_logic_lock_output(self):
        where = types.SimpleNamespace(header=Path("header.spice"), netlist=Path("cells.spice"), folder=Path("."))
        deck = loop.top_deck(where, Path("logic.vvp"), 1, 20e-9, "run.txt", "", top=Path("top.spice"))
        for extra in ("v(xpll.xvco.frequency)", "i(v.xpll.vprobe) v(p0) v(p1)"):
            extended = fallback.with_vectors(deck, extra)
            self.assertRegex(extended, rf"(?m)^wrdata run\.txt .* v\(lock\) {re.escape(extra)}$")
        self.assertIn("\n+ hold t0 t1 t2 s0 s1 s2 s3 s4 early outside pll_top\n", deck)

    def test_stepped_reference_moves_its_later_edges(self):
        where = types.SimpleNamespace(header=Path("header.spice"), netlist=Path("cells.spice"), folder=Path("."))
        fall, rise = 4e-9, 9e-9
        deck = loop.top_deck(where, Path("logic.vvp"), 1, 60e-9, "run.txt", "", top=Path("top.spice"), fall=fall, rise=rise)
        stepped = fallback.stepped_reference(deck, fall, rise, 4, 2, -60e-12)
        source = next(line for line in stepped.split("\n") if line.startswith("vref "))
        words = source[source.index("(") + 1:source.rindex(")")].split()
        times = np.array([float(word) for word in words[::2]])
        levels = words[1::2]
        rising = times[[k for k in range(1, len(times)) if levels[k] == "{vdd}" and levels[k - 1] == "0"]] - loop.EDGE
        expected = rise + loop.PERIOD * np.arange(5) + np.array([0, 0, -60e-12, -60e-12, -60e-12])
        np.testing.assert_allclose(rising, expected, atol=1e-15)
        self.assertNotIn("pulse(", source)
        with self.assertRaises(pllbench.BenchError):
            fallback.stepped_reference(deck, fall, rise, 4, 2, -6e-9)
        with self.assertRaises(pllbench.BenchError):
            fallback.stepped_reference(deck.replace("vref ref_source", "vsource ref_source"), fall, rise, 4, 2, -60e-12)

    def test_step_sets_print_and_maximum_step(self):
        where = types.SimpleNamespace(header=Path("header.spice"), netlist=Path("cells.spice"), folder=Path("."))
        deck = loop.top_deck(where, Path("logic.vvp"), 1, 20e-9, "run.txt", "", top=Path("top.spice"))
        self.assertRegex(fallback.with_step(deck, 20e-12), r"(?m)^\.tran 2e-11 2\.000000e-08 0 2e-11$")
        with self.assertRaises(pllbench.BenchError):
            fallback.with_step(deck.replace(".tran", "* tran"), 20e-12)


class OperatingPointTest(unittest.TestCase):
    def table(self):
        return {band: (GRID, 2.78 + 0.09 * band + 0.125 * (GRID - 0.35)) for band in range(4)}

    def test_band_search_rule_on_a_known_table(self):
        where = types.SimpleNamespace(vdd=VDD)
        band, vctrl, slope = fallback.channel_point(self.table(), 0.45, where)
        self.assertEqual(band, 1)
        self.assertAlmostEqual(vctrl, 0.35 + (loop.target_ghz() - 2.87) / 0.125, places=9)
        self.assertAlmostEqual(slope, 0.125, places=9)
        # a higher vhold leaves band 1 above the target there, and band 0 can't reach it
        self.assertEqual(fallback.channel_point(self.table(), 0.8, where)[0], 1)
        with self.assertRaises(pllbench.BenchError):
            fallback.channel_point(self.table(), 1.0, where)

    def test_no_band_fails(self):
        table = {band: (GRID, 3.5 + 0.01 * band + 0.1 * GRID) for band in range(4)}
        with self.assertRaises(pllbench.BenchError):
            fallback.channel_point(table, 0.45, types.SimpleNamespace(vdd=VDD))

    def test_behavioural_vctrl_meets_the_fit(self):
        table = {band: (GRID, 2.78 + 0.09 * band + 0.125 * (GRID - 0.35) - 0.03 * (GRID - 0.35) ** 2) for band in range(4)}
        values, _ = fit.parameters(table)
        vctrl = fallback.behavioural_vctrl(values, 1, 2.937)
        self.assertAlmostEqual(fit.frequency_ghz(values, 1, vctrl), 2.937, places=9)
        with self.assertRaises(pllbench.BenchError):
            fallback.behavioural_vctrl(values, 0, 2.99)


if __name__ == "__main__":
    unittest.main()


class VholdDeckTest(unittest.TestCase):
    def test_one_step_becomes_an_operating_point(self):
        deck = "title\n.tran 6.8p 6.8p uic\n.control\nrun\nset filetype=ascii\nwrite vhold.raw\n.endc\n"
        self.assertEqual(fallback.vhold_deck(deck), "title\n.control\nop\nset filetype=ascii\nwrite vhold.raw\n.endc\n")

    def test_deck_without_the_step_fails(self):
        with self.assertRaises(pllbench.BenchError):
            fallback.vhold_deck("title\n.tran 6.8p 40n 0 6.8p\n.control\nrun\n.endc\n")


class AimTest(unittest.TestCase):
    """The preset's aim on a quiet loop whose drift after the power-up dies away."""

    SLOPE = 0.139  # GHz/V
    AHEAD = 50e-9

    def runs(self, tau, steps=8, use_miss=True):
        target = loop.target_ghz()
        rise, start = 0.030, 140e-9  # GHz still to come, and the first run's end after the power-up
        vctrl, expected, found = 0.80, None, []
        for k in range(steps):
            end = start + k * loop.PRESET_RUN
            drift = rise * 1e9 / tau * np.exp(-end / tau)
            frequency = target - 0.010 + self.SLOPE * (vctrl - 0.80) - rise * np.exp(-end / tau)
            ahead = frequency + drift * self.AHEAD / 1e9
            found.append(ahead)
            miss = None if expected is None or not use_miss else ahead - expected
            vctrl, expected = fallback.aim(vctrl, ahead, drift, self.SLOPE, miss)
        return np.array(found) - target

    def test_decaying_drift_comes_within_the_tolerance(self):
        errors = self.runs(340e-9)
        self.assertTrue(np.all(np.abs(errors[4:]) < fallback.PRESET_TOLERANCE / 4), errors)

    def test_straight_extrapolation_alone_falls_short(self):
        errors = self.runs(340e-9, use_miss=False)
        self.assertTrue(np.all(errors[3:] < -fallback.PRESET_TOLERANCE / 4), errors)

    def test_first_move_follows_the_band_slope(self):
        target = loop.target_ghz()
        vctrl, expected = fallback.aim(0.8, target - 0.00278, 0.0, self.SLOPE)
        self.assertAlmostEqual(vctrl, 0.82, places=9)
        self.assertAlmostEqual(expected, target, places=9)
        vctrl, expected = fallback.aim(0.8, target - 0.00278, 0.0, self.SLOPE, miss=-0.00139)
        self.assertAlmostEqual(vctrl, 0.83, places=9)
        self.assertAlmostEqual(expected, target + 0.00139, places=9)
        vctrl, _ = fallback.aim(0.8, target - 0.00278, 1e13, self.SLOPE)
        self.assertAlmostEqual(vctrl, 0.82 - 0.4 / self.SLOPE * 1e-3, places=9)

    def test_move_is_clipped(self):
        vctrl, expected = fallback.aim(0.8, loop.target_ghz() - 1.0, 0.0, self.SLOPE)
        self.assertAlmostEqual(vctrl, 0.8 + loop.PRESET_MOVE, places=9)
        self.assertLess(expected, loop.target_ghz())
