import sys
import tempfile
import types
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import pllbench  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import channels  # noqa: E402

FREQUENCY = 2.937e9


def chirp_edges(slope, duration=200e-9, frequency=FREQUENCY):
    """Rising edges of an oscillator whose frequency is `frequency` at the end and moves by slope Hz/s."""
    cycles = np.arange(1, int(frequency * duration) - 1)
    start = frequency - slope * duration
    # cycle count n(t) = start t + slope t^2 / 2, solved for t
    if slope == 0:
        return cycles / start, duration
    return (-start + np.sqrt(start**2 + 2 * slope * cycles)) / slope, duration


class FrequencyTrend(unittest.TestCase):
    def test_steady_oscillator(self):
        edges, end = chirp_edges(0.0)
        frequency, drift = loop.frequency_trend(edges, end)
        self.assertAlmostEqual(frequency / FREQUENCY, 1.0, places=9)
        self.assertLess(abs(drift), 1e7)

    def test_rising_and_falling_drift(self):
        for slope in (25e9, -25e9):
            edges, end = chirp_edges(slope)
            frequency, drift = loop.frequency_trend(edges, end)
            self.assertAlmostEqual(drift / slope, 1.0, places=3)
            self.assertAlmostEqual(frequency / FREQUENCY, 1.0, places=9)

    def test_drift_just_over_the_limit_is_seen(self):
        edges, end = chirp_edges(12e9)
        self.assertGreater(loop.frequency_trend(edges, end)[1], loop.DRIFT_LIMIT)

    def test_edge_timing_noise_stays_under_the_limit(self):
        edges, end = chirp_edges(0.0)
        rng = np.random.default_rng(3)
        _, drift = loop.frequency_trend(edges + rng.normal(0, 20e-15, edges.size), end)
        self.assertLess(abs(drift), loop.DRIFT_LIMIT / 5)

    def test_garbled_edges_fail(self):
        edges, end = chirp_edges(0.0)
        for bad in (edges[:10], edges[::-1], np.where(np.arange(edges.size) == 5, np.nan, edges), edges[:584].reshape(2, -1)):
            with self.assertRaises(pllbench.BenchError):
                loop.frequency_trend(bad, end)
        with self.assertRaises(pllbench.BenchError):
            loop.frequency_trend(edges, np.nan)


class OscillatorDrift(unittest.TestCase):
    def test_leakage_on_vctrl_is_taken_out_in_both_directions(self):
        time = np.linspace(0, 200e-9, 201)
        for rate in (-0.2e-3 / 1e-6, 0.2e-3 / 1e-6):
            drift, measured = loop.oscillator_drift(time, 1.0 + rate * time, 145e6 * rate + 3e9, 145e6)
            self.assertAlmostEqual(measured / rate, 1.0, places=6)
            self.assertAlmostEqual(drift / 3e9, 1.0, places=5)

    def test_garbled_vctrl_fails(self):
        time = np.linspace(0, 200e-9, 201)
        for vctrl in (np.full(201, np.nan), np.ones(200), np.ones(2)):
            with self.assertRaises(pllbench.BenchError):
                loop.oscillator_drift(time, vctrl, 0.0, 145e6)


class OperatingPoint(unittest.TestCase):
    def test_stepping_passes(self):
        loop.check_operating_point("preset0", "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")

    def test_transient_fallback_fails(self):
        with self.assertRaises(pllbench.BenchError):
            loop.check_operating_point("preset0", "Warning: source stepping failed\nNote: Transient op started\n")


class ChannelWord(unittest.TestCase):
    def test_default_and_written_channels(self):
        self.assertEqual(loop.channel_word(""), (29, 24248))
        self.assertEqual(loop.channel_word("30:13107"), (30, 13107))
        self.assertEqual(loop.channel_word(" 29 : 0 "), (29, 0))

    def test_garbled_or_outside_channels_fail(self):
        for text in ("29.37", "29:", "29:70000", "31:0", "30:20000", "28:65535", "x:1"):
            with self.assertRaises(pllbench.BenchError):
                loop.channel_word(text)


class StateNames(unittest.TestCase):
    def test_every_node_but_internal_coil_and_held_ones_is_kept(self):
        names = ["time", "v(xpll.vctrl)", "v(fdiv)", "v(xpll.xpfd.up_q)", "v(m.xpll.xvco.m1.msky130_fd_pr__nfet_01v8#body)",
                 "v(xpll.xpfd.xffup.a_27_47#)", "v(xpll.xcoilp.middle)", "v(vdd)", "v(high)", "i(vdd)", "v(xpll.outp)"]
        names += [f"v(xpll.xvco.n{k})" for k in range(20)]
        nodes = loop.state_names(names)
        for kept in ("xpll.vctrl", "xpll.outp", "xpll.xpfd.up_q", "xpll.xpfd.xffup.a_27_47#"):
            self.assertIn(kept, nodes)
        for left in ("xpll.xcoilp.middle", "vdd", "high", "time"):
            self.assertNotIn(left, nodes)
        self.assertFalse(any("#body" in node or node.startswith("i(") for node in nodes))

    def test_too_few_nodes_fail(self):
        with self.assertRaises(pllbench.BenchError):
            loop.state_names(["v(xpll.vctrl)", "v(fdiv)", "v(xpll.xvco.a)"])


class Starts(unittest.TestCase):
    def setUp(self):
        self.where = types.SimpleNamespace(header=Path("header.spice"), netlist=Path("cells.spice"), folder=Path("."), vdd=1.8)

    def test_power_up_ramps_every_supply_and_skips_the_operating_point(self):
        deck = loop.top_deck(self.where, Path("logic.vvp"), 1, 300e-9, "up.txt", loop.ic_card({"xpll.vctrl": 0.5}),
                             top=Path("top.spice"), save=["xpll.vctrl", "fdiv"], ramp=10e-9, step="50p")
        for source in ("vdd vdd 0", "vref ref_source 0"):
            self.assertIn(f"\n{source} pwl(0 0 1e-08 {{vdd}})\n", deck)
        self.assertRegex(deck, r"(?m)^\.tran 50p 3\.000000e-07 0 50p uic$")
        self.assertNotIn("optran", deck)

    def test_state_start_solves_the_operating_point_with_its_fallback_cut_short(self):
        deck = loop.top_deck(self.where, Path("logic.vvp"), 1, 40e-9, "run.txt", loop.ic_card({"xpll.vctrl": 0.5}),
                             top=Path("top.spice"), save=["xpll.vctrl", "fdiv"])
        self.assertRegex(deck, r"(?m)^\.tran 6\.8p 4\.000000e-08 0 6\.8p$")
        self.assertIn(f"\n{loop.OPERATING_POINT}\nrun\n", deck)
        self.assertIn("\nvdd vdd 0 {vdd}\n", deck)

    def test_quiet_deck_holds_the_detector_in_reset(self):
        with tempfile.TemporaryDirectory() as folder:
            where = types.SimpleNamespace(folder=Path(folder))
            text = loop.quiet_top(where).read_text()
        self.assertIn("xpfd vdd vss dref fdiv_pfd up_quiet upb_quiet dn_quiet dnb_quiet ", text)
        self.assertIn("\nvquiet_reset xpfd.reset_n vss 0\n", text)

    def test_card_holds_each_node_and_kicks_a_still_tank(self):
        card = loop.ic_card({"xpll.vctrl": 0.55, "fdiv": 1.8})
        self.assertTrue(card.startswith(".ic v(fdiv)=1.8\n+ v(xpll.vctrl)=0.55\n"))
        self.assertIn(f"v(xpll.outp)={{vdd+{loop.KICK}}}", card)
        self.assertNotIn("{vdd", loop.ic_card({"xpll.outp": 1.9, "xpll.outn": 1.7}))


class LogicInTheDeck(unittest.TestCase):
    def setUp(self):
        self.where = types.SimpleNamespace(header=Path("header.spice"), netlist=Path("cells.spice"), folder=Path("."), vdd=1.8)

    def deck(self, band=1, logic=Path("logic.vvp")):
        return loop.top_deck(self.where, logic, band, 40e-9, "run.txt", loop.ic_card({"xpll.vctrl": 0.5}), top=Path("top.spice"))

    def test_every_control_input_comes_from_the_logic_through_1k(self):
        deck = self.deck()
        for name in ["b0", "b1", "hold", "t0", "t1", "t2", "s0", "s1", "s2", "s3", "s4", "p0", "p1"] + [f"c{k}" for k in range(10)]:
            self.assertIn(f"\nr{name} {name}_a {name} 1k\n", deck)
            self.assertNotRegex(deck, rf"(?m)^r{name} (vss|high) ")
        self.assertIn("\n+ hold t0 t1 t2 s0 s1 s2 s3 s4 early outside pll_top\n", deck)
        self.assertNotIn("vhigh", deck)

    def test_one_input_and_one_output_vector_in_the_wrapper_order(self):
        deck = self.deck()
        self.assertIn("\nasense [refclk early outside fdiv] [refclk_d early_d outside_d fdiv_d] sense\n", deck)
        line = next(line for line in deck.split("\n") if line.startswith("alogic "))
        outputs = line[line.index("] [") + 3:line.rindex("]")].split()
        self.assertEqual(line[:line.index("]") + 1], "alogic [refclk_d early_d outside_d fdiv_d]")
        self.assertEqual(len(outputs), 24)
        self.assertEqual(outputs[:2] + outputs[12:15] + outputs[-1:], ["p1_d", "p0_d", "b1_d", "b0_d", "hold_d", "lock_d"])
        self.assertRegex(deck, r'(?m)^\.model logic d_cosim simulation="ivlng" sim_args=\["logic\.vvp"\] delay=1p$')
        self.assertRegex(deck, r"(?m)^\.save .* v\(lock\)$")

    def test_a_logic_started_on_another_band_is_refused(self):
        logic = Path("started_on_band_2.vvp")
        loop.STARTS[logic] = loop.LogicStart(2, 600, 0, 0, True)
        try:
            self.assertIn("alogic", self.deck(2, logic))
            with self.assertRaises(pllbench.BenchError):
                self.deck(1, logic)
        finally:
            del loop.STARTS[logic]

    def test_start_takes_the_bench_preset_and_the_model_steady_state(self):
        from model import discrete
        start = loop.logic_start("tt", 600, 3)
        steady = discrete.steady_state(discrete.nominal("tt"), loop.NINT, loop.FRAC, gain=600)
        self.assertEqual((start.band, start.gain, start.content), (3, 600, loop.CONTENT))
        self.assertEqual((start.bleed, start.trim_held), (steady.bleed, steady.trim_held))
        with self.assertRaises(pllbench.BenchError):
            loop.logic_start("nokit_corner", 600, 1)


class LockFlag(unittest.TestCase):
    TIME = np.linspace(0, 100e-9, 1001)

    def flag(self, low_from=None, low_to=None):
        flag = np.full(self.TIME.shape, 1.8)
        if low_from is not None:
            flag[(self.TIME >= low_from) & (self.TIME <= low_to)] = 0.0
        return flag

    def test_a_flag_high_throughout_holds(self):
        held, lowest = loop.lock_flag(self.TIME, self.flag(), 20e-9, 90e-9, 0.9)
        self.assertTrue(held)
        self.assertAlmostEqual(lowest, 1.8)

    def test_a_short_drop_inside_the_window_fails(self):
        held, lowest = loop.lock_flag(self.TIME, self.flag(50e-9, 50.5e-9), 20e-9, 90e-9, 0.9)
        self.assertFalse(held)
        self.assertEqual(lowest, 0.0)

    def test_a_drop_before_or_after_the_window_is_not_judged(self):
        for low in ((0.0, 15e-9), (95e-9, 100e-9)):
            self.assertTrue(loop.lock_flag(self.TIME, self.flag(*low), 20e-9, 90e-9, 0.9)[0])

    def test_a_flag_low_at_either_end_of_the_window_fails(self):
        for low in ((0.0, 20.05e-9), (89.95e-9, 100e-9)):
            self.assertFalse(loop.lock_flag(self.TIME, self.flag(*low), 20e-9, 90e-9, 0.9)[0])

    def test_missing_or_garbled_records_fail(self):
        flag = self.flag()
        for time, values, start, stop in ((self.TIME, flag[:-1], 20e-9, 90e-9), (self.TIME[::-1], flag, 20e-9, 90e-9),
                                          (self.TIME, np.where(self.TIME > 50e-9, np.nan, flag), 20e-9, 90e-9),
                                          (self.TIME, flag, 20e-9, 120e-9), (self.TIME, flag, 90e-9, 20e-9), ([], [], 0.0, 1e-9)):
            with self.assertRaises(pllbench.BenchError):
                loop.lock_flag(time, values, start, stop, 0.9)


class ChannelLogs(unittest.TestCase):
    LOG = "\n".join(["# fit at tt: band 1, vctrl 0.9100 V", "band = 1", "fit_cpu_minutes = 4.2", "fallback_locked = 1",
                     "fallback_worst_ps = 1.35", "fallback_slope_ps = -0.012", "fallback_static_offset_ps = 0.9",
                     "fallback_cpu_minutes = 9.8", "count_ok = 1", "sign_ok = 1", "check_cpu_minutes = 7.5", "locked = 1",
                     "power_mw = 11.28", "cpu_minutes = 21.6"])

    def test_figures_are_read(self):
        values, failure = channels.figures_of(self.LOG)
        self.assertIsNone(failure)
        self.assertEqual(values["fallback_worst_ps"], 1.35)
        self.assertEqual(values["fallback_slope_ps"], -0.012)
        self.assertEqual(values["power_mw"], 11.28)
        self.assertEqual(set(values), set(channels.FIGURES))

    def test_a_failed_run_gives_its_message(self):
        values, failure = channels.figures_of("band = 1\nbench failed: the preset did not reach 2.90153 GHz in 8 steps\n")
        self.assertEqual(failure, "the preset did not reach 2.90153 GHz in 8 steps")
        self.assertEqual(values, {"band": 1.0})

    def test_a_crash_is_a_failed_run(self):
        log = "band = 1\nTraceback (most recent call last):\n  File \"fallback.py\", line 9\nKeyError: 'v(fdiv)'\n"
        self.assertEqual(channels.figures_of(log)[1], "crashed: KeyError: 'v(fdiv)'")

    def test_garbled_or_short_logs_fail(self):
        for log in (self.LOG.replace("1.35", "nine"), self.LOG + "\nband = 3", self.LOG.replace("power_mw = 11.28", ""),
                    self.LOG.replace("count_ok = 1", ""), self.LOG.replace("sign_ok = 1", "sign_ok = 0.5"), ""):
            with self.assertRaises(ValueError):
                channels.figures_of(log)

    def test_the_direct_run_is_not_read_as_the_fallback(self):
        direct = "\n".join(["band = 2", "preset_vctrl = 0.4897", "drift_khz_us = -3.5", "locked = 1", "lock_worst_ps = 12.5",
                             "static_offset_ps = 9.25", "zero_charge_ps = 4.1", "cpu_minutes = 31.2"])
        with self.assertRaises(ValueError):
            channels.figures_of(direct)

    def test_runs_use_the_fallback(self):
        environment = channels.environment("29:100", Path("header.spice"), Path("cells.spice"))
        self.assertEqual(environment["PLL_LOOP"], "fallback")
        self.assertEqual(environment["PLL_CHANNEL"], "29:100")
        self.assertLessEqual(channels.PARALLEL, 2)

    def test_page_records_each_run(self):
        values, _ = channels.figures_of(self.LOG + "\nstep_error_pct = 12.5")
        failed = channels.figures_of("band = 2\nbench failed: vhold reads 1.7000 V at the operating point\n")
        text = channels.page([("29.00153", "100", values, None, "abc1234, 2026-12-23"),
                              ("30.20000", "13107", failed[0], failed[1], "abc1234, 2026-12-23")], ["29:0"])
        self.assertIn("step_error_pct = 12.5", text)
        self.assertIn("     - failed", text)
        self.assertIn("- N = 30.20000: vhold reads 1.7000 V", text)
        self.assertIn("No run was made on 29:0.", text)
        self.assertIn("     - 11.28", text)


if __name__ == "__main__":
    unittest.main()
