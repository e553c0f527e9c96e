import importlib
import sys
import unittest
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import detector_edges as edges  # noqa: E402
from pllbench import BenchError  # noqa: E402

offset = importlib.import_module("offset")

PERIOD = edges.PERIOD


def logic_wave(edges_at, width=PERIOD / 2, stop=None, slew=40e-12, vdd=1.8):
    """A logic signal high for width after each rising edge, with straight ramps of slew from 0 to vdd."""
    stop = stop or 2e-9 + 5 * PERIOD
    time = np.arange(0, stop, 1e-12)
    level = np.zeros_like(time)
    for edge in edges_at:
        level = np.maximum(level, np.clip((time - edge) / slew + 0.5, 0, 1) * np.clip((edge + width - time) / slew + 0.5, 0, 1))
    return time, level * vdd


class Plan(unittest.TestCase):
    def test_settling_changes_and_last_cycle_not_judged(self):
        plan = edges.Plan.segments(([1e-12, 2e-12], 0, 1), ([5e-12], 15, 2), ([6e-12], -15, 3))
        self.assertEqual(plan.bleeds[edges.SETTLE_CYCLES - 2:], [0, 0, 0, 0, 15, 15, -15, -15, -15])
        self.assertEqual(plan.judged[edges.SETTLE_CYCLES - 2:], [False, False, True, True, False, True, False, True, False])
        self.assertEqual(sorted(plan.errors[edges.SETTLE_CYCLES:edges.SETTLE_CYCLES + 2]), [1e-12, 2e-12])

    def test_fixed_order(self):
        first = edges.Plan.segments((edges.COARSE_GRID, 0, 7))
        second = edges.Plan.segments((edges.COARSE_GRID, 0, 7))
        self.assertEqual(first.errors, second.errors)
        self.assertNotEqual(first.errors[edges.SETTLE_CYCLES:-1], sorted(first.errors[edges.SETTLE_CYCLES:-1]))

    def test_empty_grid_fails(self):
        with self.assertRaises(BenchError):
            edges.Plan.segments(([], 0, 1))


class PhaseSlip(unittest.TestCase):
    def settle(self, last_two, judged=(10e-12, -5e-12)):
        return [0.0] * (edges.SETTLE_CYCLES - 2) + list(last_two) + list(judged)

    def test_settled_run_reads_no_slip(self):
        self.assertEqual(edges.phase_slip(self.settle([1.0e-12, 1.1e-12])), 0.0)

    def test_slip_either_way(self):
        # three oscillator periods at 2.9 GHz either way, as at ff_cold
        self.assertAlmostEqual(edges.phase_slip(self.settle([1035.5e-12, 1035.6e-12])) * 1e12, 1035.55)
        self.assertAlmostEqual(edges.phase_slip(self.settle([-1034.4e-12, -1034.5e-12])) * 1e12, -1034.45)

    def test_judged_cycles_do_not_count(self):
        self.assertEqual(edges.phase_slip(self.settle([0.5e-12, 0.5e-12], judged=(400e-12, 500e-12))), 0.0)

    def test_short_or_missing_settling_fails(self):
        with self.assertRaises(BenchError):
            edges.phase_slip([0.0, 1e-12])
        with self.assertRaises(BenchError):
            edges.phase_slip(self.settle([np.nan, 1e-12]))


class SettleDrift(unittest.TestCase):
    # charge[k - 1] is cycle k's: with six settling cycles, cycles 4 and 5 are charge[3] and charge[4]
    def test_settled_run(self):
        charge = [-12.03e-15, -0.65e-15, 1.55e-15, 1.26e-15, 1.17e-15, 3.0e-15, -2.0e-15]
        self.assertAlmostEqual(edges.settle_drift(charge, 6) * 1e15, 0.09)

    def test_slewing_run_either_way(self):
        falling = [19.31e-15, 4.79e-15, -4.51e-15, -11.28e-15, -17.13e-15, 0.0]
        self.assertAlmostEqual(edges.settle_drift(falling, 6) * 1e15, 5.85)
        rising = [-value for value in falling]
        self.assertAlmostEqual(edges.settle_drift(rising, 6) * 1e15, 5.85)
        self.assertGreater(edges.settle_drift(falling, 6), edges.SETTLE_CHARGE)

    def test_judged_cycles_do_not_count(self):
        self.assertAlmostEqual(edges.settle_drift([0.0, 0.0, 0.0, 1e-15, 1e-15, 9e-15, -9e-15], 6), 0.0)

    def test_short_or_missing_charges_fail(self):
        with self.assertRaises(BenchError):
            edges.settle_drift([1e-15, 1e-15, 1e-15], 6)
        with self.assertRaises(BenchError):
            edges.settle_drift([0.0, 0.0, 0.0, np.nan, 1e-15, 0.0], 6)

    def test_longer_settling_plan(self):
        plan = edges.Plan.segments(([1e-12, 2e-12], 15, 1), settle=edges.SETTLE_LONG)
        self.assertEqual(plan.judged, [False] * edges.SETTLE_LONG + [True, True, False])
        self.assertEqual(plan.errors[:edges.SETTLE_LONG], [0.0] * edges.SETTLE_LONG)
        self.assertEqual(set(plan.bleeds), {15})
        with self.assertRaises(BenchError):
            edges.Plan.segments(([1e-12], 0, 1), settle=1)


class Sources(unittest.TestCase):
    def test_later_pad_edge_for_a_larger_error(self):
        shifts = edges.shifts([0.0, 10e-12, -5e-12], aligned=-497e-12)
        np.testing.assert_allclose(shifts, [497e-12, 507e-12, 492e-12])

    def test_shift_moves_both_pad_edges(self):
        text = edges.reference_source(edges.pad_rises([0.0, 3e-12]))
        times = [float(word) for word in text.split()[::2]]
        rise = edges.FIRST_RISE + PERIOD + 3e-12
        self.assertIn(round(rise * 1e15), [round(value * 1e15) for value in times])
        self.assertIn(round((rise - PERIOD / 2) * 1e15), [round(value * 1e15) for value in times])

    def test_pad_starts_high_and_first_fall_comes_early(self):
        words = edges.reference_source(edges.pad_rises([0.0, 0.0], first=2e-9)).split()
        self.assertEqual(words[:2], ["0", "{vdd}"])
        times = [float(word) for word in words[::2]]
        np.testing.assert_allclose(times[1:5], [edges.FIRST_FALL, edges.FIRST_FALL + edges.EDGE, 2e-9, 2e-9 + edges.EDGE])
        self.assertAlmostEqual(times[5], 2e-9 + PERIOD / 2)
        words = edges.reference_source(edges.pad_rises([0.0])).split()
        self.assertAlmostEqual(float(words[2]), edges.FIRST_RISE - PERIOD / 2)

    def test_early_edge_comes_first(self):
        rises = edges.pad_rises([5e-12, 0.0], first=8e-9, early=True)
        np.testing.assert_allclose(rises, [edges.EARLIEST_RISE, 8.005e-9, 18e-9])
        self.assertEqual(edges.pad_rises([0.0], early=False), [edges.FIRST_RISE])

    def test_pad_edges_too_early_or_too_close_fail(self):
        with self.assertRaises(BenchError):
            edges.reference_source([1.1e-9, 11.1e-9])
        with self.assertRaises(BenchError):
            edges.reference_source([edges.EARLIEST_RISE, 6.3e-9])

    def test_bleed_sign_and_magnitude(self):
        text = edges.bleed_sources([0, 0, 5, -3])
        lines = {line.split()[0]: line for line in text.split("\n")}
        self.assertTrue(lines["vs0"].startswith("vs0 s0_drive 0 pwl(0 0 "))
        self.assertIn("{vdd}", lines["vs0"])
        self.assertNotIn("{vdd}", lines["vs1"].split("pwl(")[1].split()[3])
        self.assertEqual(lines["vs4"].count("{vdd}"), 1)
        launch = edges.FIRST_RISE + 3 * PERIOD - PERIOD / 4
        self.assertIn(f"{launch + edges.BIT_EDGE:.6e} {{vdd}}", lines["vs4"])

    def test_bleed_past_the_dac_fails(self):
        with self.assertRaises(BenchError):
            edges.bleed_sources([0, 16])

    def test_run_reaches_past_the_latest_pad_edge(self):
        where = SimpleNamespace(name="tt", vdd=1.8, header=Path("header.spice"), netlist=Path("cells.spice"))
        stops = []
        for shifts, tail in (([0.0, 0.0], 0.0), ([4e-9, 4.02e-9], 0.0), ([-4e-9, -3.98e-9], 0.0), ([0.0, 0.0], PERIOD / 2)):
            line = next(line for line in edges.deck(where, "run", 0.9, 1.33, shifts, tail=tail).split("\n") if line.startswith("tran "))
            stops.append(float(line.split()[2]))
        last = edges.FIRST_RISE + PERIOD
        self.assertAlmostEqual(stops[0], last + PERIOD / 2, delta=1e-15)
        self.assertAlmostEqual(stops[1], last + 4.02e-9 + PERIOD / 2, delta=1e-15)
        self.assertAlmostEqual(stops[2], last + PERIOD / 2, delta=1e-15)
        self.assertAlmostEqual(stops[3], last + PERIOD, delta=1e-15)

    def test_detector_set_at_the_operating_point(self):
        low, high = np.array([0.0, 0.0, 1.8]), np.array([1.8, 0.0, 0.0])
        self.assertFalse(edges.detector_set(low, low, 0.9))
        self.assertTrue(edges.detector_set(high, low, 0.9))
        self.assertTrue(edges.detector_set(low, high, 0.9))
        for up, down in ((np.array([]), low), (np.array([np.nan]), low)):
            with self.assertRaises(BenchError):
                edges.detector_set(up, down, 0.9)

    def test_stand_in_swing_at_any_corner(self):
        where = SimpleNamespace(name="ss_cold", vdd=1.8, header=Path("header.spice"), netlist=Path("cells.spice"))
        lines = edges.deck(where, "run", 0.9, 1.2, [0.0, 0.0]).split("\n")
        self.assertIn("vsp sp 0 sin({vdd} 0.3000 2.9e+09 0.2n)", lines)
        self.assertIn("vsn sn 0 sin({vdd} -0.3000 2.9e+09 0.2n)", lines)

    def test_garbled_swing_fails(self):
        for swing in (None, float("nan"), -1.3, 0.0, 13.3, "1.33", True):
            with self.assertRaises(BenchError):
                edges.amplitude(swing)

    def test_swing_comes_from_band_0_at_the_bottom(self):
        calls = []

        def measure(where, band, vctrl):
            calls.append((band, vctrl))
            return SimpleNamespace(swing_vppd=1.335)

        saved = edges.vco_bench.measure
        edges.vco_bench.measure = measure
        try:
            self.assertEqual(edges.tank_swing(SimpleNamespace(vdd=1.8)), 1.335)
        finally:
            edges.vco_bench.measure = saved
        self.assertEqual(calls, [(0, edges.vco_bench.LOW_V)])


class Alignment(unittest.TestCase):
    def test_settled_mean(self):
        self.assertAlmostEqual(edges.settled_error([-3e-10, -4.97e-10, -4.969e-10]), -4.9695e-10)

    def test_moving_errors_fail(self):
        with self.assertRaises(BenchError):
            edges.settled_error([-4.9e-10, -4.97e-10, -4.95e-10])

    def test_missing_errors_fail(self):
        with self.assertRaises(BenchError):
            edges.settled_error([np.nan, -4.97e-10])


class Cycles(unittest.TestCase):
    def test_error_sign_and_bounds(self):
        references = 2e-9 + PERIOD * np.arange(4)
        time, dref = logic_wave(references)
        _, fdiv = logic_wave(references - 7e-12)
        errors, bounds = edges.cycles(time, dref, fdiv, 0.9, 4)
        np.testing.assert_allclose(errors, 7e-12, atol=0.05e-12)
        np.testing.assert_allclose(bounds, references + PERIOD / 2, atol=0.05e-12)

    def test_swapped_inputs_change_sign(self):
        references = 2e-9 + PERIOD * np.arange(3)
        time, dref = logic_wave(references)
        _, fdiv = logic_wave(references - 7e-12)
        errors, _ = edges.cycles(time, fdiv, dref, 0.9, 3)
        np.testing.assert_allclose(errors, -7e-12, atol=0.05e-12)

    def test_missing_edge_fails(self):
        references = 2e-9 + PERIOD * np.arange(3)
        time, dref = logic_wave(references)
        _, fdiv = logic_wave(references)
        with self.assertRaises(BenchError):
            edges.cycles(time, dref, fdiv, 0.9, 4)

    def test_early_edge_is_left_out(self):
        # an early reference edge 2.5 ns before the first cycle, then three cycles 7 ps after the divider
        references = 2e-9 + PERIOD * np.arange(3)
        time, dref = logic_wave(np.concatenate([[0.5e-9], references + 1e-9]), width=2e-9)
        _, fdiv = logic_wave(references + 1e-9 - 7e-12, width=2e-9)
        errors, bounds = edges.cycles(time, dref, fdiv, 0.9, 3, skip=1)
        np.testing.assert_allclose(errors, 7e-12, atol=0.05e-12)
        np.testing.assert_allclose(bounds, references + 1e-9 + PERIOD / 2, atol=0.05e-12)
        with self.assertRaises(BenchError):
            edges.cycles(time, dref, fdiv, 0.9, 3)


class ZeroCharge(unittest.TestCase):
    def sweep(self, errors, zero=14e-12, slope=80e-6):
        errors = np.asarray(errors, float)
        return edges.Sweep(errors, (errors > 10e-12).astype(int), -slope * (errors - zero), np.zeros(len(errors), int))

    def test_known_point(self):
        zero, slope = edges.zero_charge(self.sweep(np.arange(-10, 41, 5) * 1e-12))
        self.assertAlmostEqual(zero * 1e12, 14, places=6)
        self.assertAlmostEqual(slope * 1e6, 80, places=6)

    def test_span_keeps_a_far_bend_out(self):
        # a line through 14 ps at 80 uA, bent to 120 uA past +45 ps, as a coarse grid to +70 ps might see it
        errors = np.arange(-20, 70.1, 7.5) * 1e-12
        sweep = self.sweep(errors)
        sweep.charge = np.where(errors > 45e-12, sweep.charge - 40e-6 * (errors - 45e-12), sweep.charge)
        whole, _ = edges.zero_charge(sweep)
        near, slope = edges.zero_charge(sweep, span=20e-12)
        self.assertGreater(abs(whole * 1e12 - 14), 0.5)
        self.assertAlmostEqual(near * 1e12, 14, places=6)
        self.assertAlmostEqual(slope * 1e6, 80, places=6)

    def test_span_with_too_few_points_fails(self):
        with self.assertRaises(BenchError):
            edges.zero_charge(self.sweep(np.array([-40, 14, 70]) * 1e-12), span=20e-12)

    def test_point_outside_the_errors_fails(self):
        with self.assertRaises(BenchError):
            edges.zero_charge(self.sweep(np.arange(20, 41, 5) * 1e-12))

    def test_rising_charge_fails(self):
        with self.assertRaises(BenchError):
            edges.zero_charge(self.sweep(np.arange(-10, 41, 5) * 1e-12, slope=-80e-6))

    def test_picks_a_bleed(self):
        sweep = edges.Sweep(np.array([1.0, 2.0, 3.0]), np.array([0, 1, 1]), np.array([1.0, 0.0, -1.0]), np.array([0, 15, 15]))
        np.testing.assert_allclose(sweep.at(15).errors, [2.0, 3.0])
        with self.assertRaises(BenchError):
            sweep.at(-15)

    def test_threshold_from_both_runs(self):
        both = self.sweep([0, 10e-12, 20e-12]) + self.sweep([9.5e-12, 10.5e-12])
        self.assertAlmostEqual(edges.threshold(both.errors, both.early) * 1e12, 10.25)


class Trim(unittest.TestCase):
    def test_reach_each_way(self):
        plus, minus = edges.trim_reach(14e-12, 41e-12, -12e-12)
        self.assertAlmostEqual(plus * 1e12, 26)
        self.assertAlmostEqual(minus * 1e12, -27)

    def test_swapped_bleed_fails(self):
        with self.assertRaises(BenchError):
            edges.trim_reach(14e-12, -12e-12, 41e-12)

    def test_margin_to_the_nearer_end_in_both_orders(self):
        self.assertAlmostEqual(edges.trim_margin(4e-12, 26e-12, -27e-12) * 1e12, 22)
        self.assertAlmostEqual(edges.trim_margin(-4e-12, 27e-12, -26e-12) * 1e12, 22)

    def test_offset_past_the_reach_reads_negative(self):
        self.assertAlmostEqual(edges.trim_margin(30e-12, 26e-12, -27e-12) * 1e12, -4)

    def test_missing_value_fails(self):
        with self.assertRaises(BenchError):
            edges.trim_margin(np.nan, 26e-12, -27e-12)


class BleedEnds(unittest.TestCase):
    CURRENTS = {"off": 0.03e-9, "plus": 220.03e-9, "minus": -179.97e-9}

    def test_minus_guess(self):
        # 400 nA between the ends for 10 ns is 4 fC, which 80 uA of slope takes 50 ps to cancel
        self.assertAlmostEqual(edges.minus_guess(41.5e-12, 80e-6, self.CURRENTS) * 1e12, -8.5)
        self.assertAlmostEqual(edges.minus_guess(41.5e-12, 160e-6, self.CURRENTS) * 1e12, 16.5)

    def test_minus_guess_refuses_a_bad_slope_or_missing_current(self):
        with self.assertRaises(BenchError):
            edges.minus_guess(41.5e-12, -80e-6, self.CURRENTS)
        with self.assertRaises(BenchError):
            edges.minus_guess(41.5e-12, 80e-6, {"plus": 200e-9})

    def test_bleed_free_point_in_proportion(self):
        # off lies 180 of 400 nA above the minus end
        self.assertAlmostEqual(edges.bleed_free_zero(41.5e-12, -8.5e-12, self.CURRENTS) * 1e12, 14.0)
        symmetric = {"off": 0.0, "plus": 200e-9, "minus": -200e-9}
        self.assertAlmostEqual(edges.bleed_free_zero(40e-12, -12e-12, symmetric) * 1e12, 14.0)

    def test_bleed_free_point_refuses_swapped_or_missing_currents(self):
        with self.assertRaises(BenchError):
            edges.bleed_free_zero(41.5e-12, -8.5e-12, {"off": 0.0, "plus": -200e-9, "minus": 200e-9})
        with self.assertRaises(BenchError):
            edges.bleed_free_zero(41.5e-12, -8.5e-12, self.CURRENTS | {"off": np.nan})

    def test_swapped_ends_fail_the_reach(self):
        zero = edges.bleed_free_zero(-8.5e-12, 41.5e-12, self.CURRENTS)
        with self.assertRaises(BenchError):
            edges.trim_reach(zero, -8.5e-12, 41.5e-12)

    def test_deck_sets_both_ends(self):
        where = SimpleNamespace(vdd=1.8, header=Path("header.spice"), netlist=Path("cells.spice"))
        text = edges.bleed_deck(where, "bleed", 0.9)
        control = text.split(".control")[1]
        plus, minus = control.split("let bleed_plus")[0], control.split("let bleed_plus")[1]
        for bit in range(4):
            self.assertIn(f"alter vs{bit} dc = 1.8", plus)
        self.assertIn("alter vs4 dc = 0", plus)
        self.assertIn("alter vs4 dc = 1.8", minus)
        self.assertIn("vset vctrl 0 dc 0.900000", text)


class Start(unittest.TestCase):
    """Divider edges every period from fdiv_first; the pad reaches dref after delay."""

    def test_moves_back_to_the_divider_first_edge(self):
        # divider from 3.5 ns, delay 2 ns: the pad's first edge goes to 1.5 ns, on the divider's first edge
        first, early = edges.start(edges.Aligned(0.0, 3.5e-9, 2e-9), 0.5e-9, 0.0)
        self.assertAlmostEqual(first, 1e-9)
        self.assertFalse(early)

    def test_shift_and_plan_are_kept(self):
        # with a shift of -2.5 ns the pad cannot go back a period, and the paired divider edge is at 10.5 ns
        aligned = edges.Aligned(2.5e-9, 0.5e-9, 2e-9)
        first, early = edges.start(aligned, -2.5e-9 + 20e-12, 20e-12)
        self.assertAlmostEqual(first, edges.FIRST_RISE)
        self.assertTrue(early)

    def test_no_early_edge_when_the_divider_starts_late(self):
        # the same pad timing with the divider's first edge at 10.5 ns needs no early edge
        first, early = edges.start(edges.Aligned(2.5e-9, 10.5e-9, 2e-9), -2.5e-9, 0.0)
        self.assertAlmostEqual(first, edges.FIRST_RISE)
        self.assertFalse(early)

    def test_never_before_the_divider_starts(self):
        # the pad could go back to 1 ns, but the divider's first edge comes at 13 ns
        first, early = edges.start(edges.Aligned(0.0, 13e-9, 2e-9), 0.0, 0.0)
        self.assertAlmostEqual(first, edges.FIRST_RISE)
        self.assertFalse(early)

    def test_garbled_alignment_fails(self):
        for aligned in (edges.Aligned(float("nan"), 3e-9, 2e-9), edges.Aligned(0.0, 3e-9, 0.0),
                        edges.Aligned(0.0, 3e-9, 12e-9)):
            with self.assertRaises(BenchError):
                edges.start(aligned, 0.0, 0.0)


class FirstEdgeAndDelay(unittest.TestCase):
    def test_known_edges(self):
        rises = edges.pad_rises([0.0] * 3)
        dref = [rise + edges.EDGE / 2 + 1.8e-9 for rise in rises]
        time, reference = logic_wave(dref, stop=45e-9)
        _, divider = logic_wave([3.3e-9 + k * PERIOD for k in range(4)], stop=45e-9)
        first, delay = edges.first_edge_and_delay(time, reference, divider, 0.9, rises)
        self.assertAlmostEqual(first * 1e9, 3.3, delta=1e-3)
        self.assertAlmostEqual(delay * 1e9, 1.8, delta=1e-3)

    def test_missing_or_moving_edges_fail(self):
        rises = edges.pad_rises([0.0] * 3)
        time, divider = logic_wave([3.3e-9 + k * PERIOD for k in range(4)], stop=45e-9)
        for dref in ([rise + 1.8e-9 for rise in rises[:2]], [rise + 1.8e-9 + k * 5e-12 for k, rise in enumerate(rises)]):
            _, reference = logic_wave(dref, stop=45e-9)
            with self.assertRaises(BenchError):
                edges.first_edge_and_delay(time, reference, divider, 0.9, rises)
        _, reference = logic_wave([rise + 1.8e-9 for rise in rises], stop=45e-9)
        with self.assertRaises(BenchError):
            edges.first_edge_and_delay(time, reference, np.zeros_like(time), 0.9, rises)


class ZeroAndThreshold(unittest.TestCase):
    """The model bench's single run, with the alignment and the transient stood in for by a known detector."""

    def measure(self, zero, level, slope=80e-6):
        calls = []

        def alignment(where, vctrl, swing, name, bleed):
            calls.append(("align", bleed, swing))
            return edges.Aligned(1.5e-9, 3e-9, 2e-9)

        def run(where, name, vctrl, swing, parts, aligned):
            (grid, bleed, _), = parts
            calls.append(("run", bleed, aligned, swing))
            errors = np.asarray(grid, float)
            sweep = edges.Sweep(errors, (errors > level).astype(int), -slope * (errors - zero), np.full(len(errors), bleed))
            return sweep, "wave"

        saved = edges.alignment, edges.run
        edges.alignment, edges.run = alignment, run
        try:
            return edges.zero_and_threshold(None, 0.6, 1.33, "model_edges"), calls
        finally:
            edges.alignment, edges.run = saved

    def test_known_detector(self):
        found, calls = self.measure(-2.5e-12, -7e-12)
        self.assertEqual(calls, [("align", 0, 1.33), ("run", 0, edges.Aligned(1.5e-9, 3e-9, 2e-9), 1.33)])
        self.assertEqual(found["aligned"], 1.5e-9)
        self.assertAlmostEqual(found["zero"] * 1e12, -2.5, places=6)
        self.assertAlmostEqual(found["slope"] * 1e6, 80, places=6)
        # the grid's points either side of -7 ps are -8.5 and -6.0 ps
        self.assertAlmostEqual(found["threshold"] * 1e12, -7.25, places=6)
        self.assertAlmostEqual(found["offset"] * 1e12, 4.75, places=6)

    def test_offset_sign_follows_the_order(self):
        found, _ = self.measure(-20e-12, 5e-12)
        self.assertAlmostEqual(found["offset"] * 1e12, -20 - 5.25, places=6)

    def test_threshold_or_zero_outside_the_grid_fails(self):
        for zero, level in ((30e-12, -6e-12), (-2.5e-12, 20e-12), (-35e-12, -6e-12), (-2.5e-12, -30e-12)):
            with self.subTest(zero=zero, level=level), self.assertRaises(BenchError):
                self.measure(zero, level)


class EdgeFigures(unittest.TestCase):
    def test_known_transition(self):
        time, wave = logic_wave(2e-9 + PERIOD * np.arange(3), slew=50e-12)
        rise, low, high = edges.edge_figures(time, wave, 0.9)
        self.assertAlmostEqual(rise * 1e12, 30, delta=1.5)
        self.assertAlmostEqual(high, 1.8)
        self.assertAlmostEqual(low, 0.0)

    def test_flat_signal_fails(self):
        with self.assertRaises(BenchError):
            edges.edge_figures(np.arange(100) * 1e-12, np.full(100, 0.9), 0.9)


if __name__ == "__main__":
    unittest.main()
