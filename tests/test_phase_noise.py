import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import isf  # noqa: E402
import phase_noise  # noqa: E402
import pllbench  # noqa: E402
from pllbench import BenchError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "lc_tank_isf.sp"

# the case's tank
INDUCTANCE, CAPACITANCE, START_V = 2e-9, 1.4e-12, 0.5
FREQUENCY = 1 / (2 * np.pi * np.sqrt(INDUCTANCE * CAPACITANCE))
PERIOD = 1 / FREQUENCY
PEAK_CHARGE = CAPACITANCE * START_V
KICKS = 24


def tank_crossings(folder, name, kicks, stop):
    lines = [CASE.read_text(), f"ikick 0 tank pwl({isf.pulse(kicks)})" if kicks else "", ".options method=trap",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran 0.5p {stop:.6g} 0 0.5p uic", f"wrdata {name}.txt v(tank)", ".endc", ".end", ""]
    (Path(folder) / f"{name}.sp").write_text("\n".join(lines))
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, timeout=300)
    columns = pllbench.waveforms(Path(folder) / f"{name}.txt")
    return isf.crossings(columns["time"], columns["v(tank)"])


class LinearTank(unittest.TestCase):
    """A cosine oscillation V cos(wt) has the ISF -sin(wt) with q_max = C V, which is cos of the phase after the
    rising zero crossing."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.kicks, cls.end = isf.schedule(2 * PERIOD, PERIOD, KICKS, 4, 0.01 * PEAK_CHARGE, offset=0.5)
        stop = cls.end + 2 * PERIOD
        cls.reference = tank_crossings(cls.folder.name, "reference", [], stop)
        cls.kicked = tank_crossings(cls.folder.name, "kicked", cls.kicks, stop)
        halves = [isf.Kick(kick.time, kick.charge / 2) for kick in cls.kicks]
        cls.halved = tank_crossings(cls.folder.name, "halved", halves, stop)
        cls.train = isf.train("tank", cls.kicks, cls.reference, cls.kicked, cls.end + PERIOD / 2)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_isf_is_the_negative_sine(self):
        expected = np.cos(self.train.phase)
        np.testing.assert_allclose(self.train.sensitivity * PEAK_CHARGE, expected, atol=0.03)

    def test_rms_is_one_over_root_two(self):
        coefficients = isf.fourier(self.train.phase, self.train.sensitivity)
        self.assertAlmostEqual(isf.isf_rms(coefficients) * PEAK_CHARGE, 1 / np.sqrt(2), delta=0.015)
        self.assertAlmostEqual(coefficients[0] * PEAK_CHARGE, 0.0, delta=0.01)

    def test_kick_at_the_rising_crossing_advances(self):
        first = int(np.argmin(np.abs(np.angle(np.exp(1j * self.train.phase)))))
        self.assertGreater(self.train.sensitivity[first], 0)

    def test_reading_without_the_unkicked_run_agrees(self):
        alone = isf.train("tank", self.kicks, None, self.kicked, self.end + PERIOD / 2)
        np.testing.assert_allclose(alone.sensitivity * PEAK_CHARGE, self.train.sensitivity * PEAK_CHARGE, atol=0.01)
        np.testing.assert_allclose(alone.phase, self.train.phase, atol=0.05)

    def test_half_charge_gives_half_the_shift(self):
        full = isf.phase_shifts(self.reference, self.kicked, self.kicks, self.end + PERIOD / 2, PERIOD)
        half = isf.phase_shifts(self.reference, self.halved, self.kicks, self.end + PERIOD / 2, PERIOD)
        self.assertLess(isf.linearity(full, half), 0.05)
        self.assertLess(np.max(np.abs(2 * half - full)), 0.05 * np.max(np.abs(full)))


def staircase(steps, drift=0.0, count=200, period=1 / 3e9, spacing=3):
    """Rising crossings of an unkicked and a kicked run, with a shift step after each kick."""
    reference = np.arange(count) * period
    kicks = [isf.Kick((10 + spacing * index + 0.4) * period, 1e-15) for index in range(len(steps))]
    delay = np.zeros(count)
    for kick, step in zip(kicks, steps):
        delay[reference > kick.time] -= step * period / (2 * np.pi)
    delay += drift * (reference / reference[-1]) ** 2
    return reference, reference + delay, kicks, (10 + spacing * len(steps) + 1) * period, period


class PhaseShifts(unittest.TestCase):
    def test_known_steps(self):
        steps = np.array([0.01, -0.02, 0.005, 0.03, -0.01])
        reference, kicked, kicks, end, period = staircase(steps)
        found = isf.phase_shifts(reference, kicked, kicks, end, period)
        np.testing.assert_allclose(found, steps, atol=1e-9)

    def test_steps_under_drift(self):
        # a slow node keeps the delay moving, here by 0.2 ps over the run
        steps = np.array([0.01, -0.02, 0.005, 0.03, -0.01])
        reference, kicked, kicks, end, period = staircase(steps, drift=2e-13)
        found = isf.phase_shifts(reference, kicked, kicks, end, period)
        np.testing.assert_allclose(found, steps, atol=1e-3)

    def test_later_crossing_is_a_negative_shift(self):
        reference, kicked, kicks, end, period = staircase([0.02])
        found = isf.phase_shifts(reference, kicked, kicks, end, period)
        self.assertGreater(found[0], 0)
        found = isf.phase_shifts(reference, 2 * reference - kicked, kicks, end, period)
        self.assertLess(found[0], 0)

    def test_garbled_input_fails(self):
        reference, kicked, kicks, end, period = staircase([0.01, 0.02])
        bad = kicked.copy()
        bad[50] = np.nan
        for args in ((reference, kicked[:3], kicks, end, period), (reference, bad, kicks, end, period),
                     (reference, kicked, kicks[::-1], end, period), (reference, np.where(reference > 5e-9, kicked + period / 2, kicked), kicks, end, period),
                     ([], [], kicks, end, period)):
            with self.assertRaises(BenchError):
                isf.phase_shifts(*args)

    def test_nonlinear_kick_is_refused(self):
        full = np.array([0.02, -0.01, 0.005])
        self.assertAlmostEqual(isf.linearity(full, full / 2), 0.0)
        self.assertAlmostEqual(isf.linearity(full, [0.0104, -0.005, 0.0025]), 0.0008 * 2 / 3 / 0.02, places=9)
        # a shift common to every kick is left out
        self.assertAlmostEqual(isf.linearity(full, full / 2 + 0.002), 0.0, places=9)
        for half in ([0.0115, -0.005, 0.0025], [0.01, -0.005, -0.0025]):
            with self.assertRaises(BenchError):
                isf.linearity(full, half)
        for half in ([0.01, -0.005], [0.01, np.nan, 0.0025]):
            with self.assertRaises(BenchError):
                isf.linearity(full, half)


class Pulse(unittest.TestCase):
    def test_charge_of_each_kick(self):
        kicks = [isf.Kick(1e-9, 5e-15), isf.Kick(2e-9, -2e-15)]
        values = np.array(isf.pulse(kicks).split(), float).reshape(-1, 2)
        self.assertAlmostEqual(np.trapezoid(values[:, 1], values[:, 0]) / 3e-15, 1.0, delta=1e-5)
        first = values[:, 0] < 1.5e-9
        self.assertAlmostEqual(np.trapezoid(values[first, 1], values[first, 0]) / 5e-15, 1.0, delta=1e-5)

    def test_overlapping_kicks_fail(self):
        with self.assertRaises(BenchError):
            isf.pulse([isf.Kick(1e-9, 1e-15), isf.Kick(1.005e-9, 1e-15)])

    def test_schedule_covers_one_period(self):
        kicks, end = isf.schedule(0.0, 1.0, 20, 3, 1.0, offset=0.5)
        phases = np.sort([(kick.time - 0.5) % 1 for kick in kicks])
        np.testing.assert_allclose(phases, np.arange(20) / 20, atol=1e-12)
        self.assertTrue(np.all(np.diff([kick.time for kick in kicks]) > 2))
        self.assertAlmostEqual(end, 60.0)


class PhaseNoise(unittest.TestCase):
    OFFSETS = np.array([1e5, 1e6, 1e7])

    def test_constant_sensitivity_known_answer(self):
        points = 16
        white, coloured = isf.phase_noise(np.full(points, 2e12), np.full(points, 1e-22),
                                          np.full((points, 3), 0.0), np.zeros(points), self.OFFSETS)
        expected = (2e12) ** 2 * 1e-22 / (2 * (2 * np.pi * self.OFFSETS) ** 2)
        np.testing.assert_allclose(white, expected, rtol=1e-12)
        np.testing.assert_allclose(coloured, 0.0)

    def test_flicker_through_the_mean(self):
        points = 16
        phases = 2 * np.pi * np.arange(points) / points
        flicker = np.outer(np.ones(points), 1e-20 * 1e6 / self.OFFSETS)
        _, centred = isf.phase_noise(np.cos(phases), np.zeros(points), flicker, np.zeros(points), self.OFFSETS)
        np.testing.assert_allclose(centred, 0.0, atol=1e-30)
        _, offset = isf.phase_noise(0.5 + np.cos(phases), np.zeros(points), flicker, np.zeros(points), self.OFFSETS)
        np.testing.assert_allclose(offset, 0.25 * flicker[0] / (2 * (2 * np.pi * self.OFFSETS) ** 2), rtol=1e-12)

    def test_cyclostationary_white_noise(self):
        # noise only while cos is positive meets the ISF's positive half: mean of cos^2 over that half
        points = 16
        phases = 2 * np.pi * np.arange(points) / points
        thermal = np.where(np.cos(phases) > 0, 1e-22, 0.0)
        white, _ = isf.phase_noise(np.cos(phases), thermal, np.zeros((points, 3)), np.zeros(points), self.OFFSETS)
        expected = np.mean(np.cos(phases) ** 2 * thermal) / (2 * (2 * np.pi * self.OFFSETS) ** 2)
        np.testing.assert_allclose(white, expected, rtol=1e-12)
        self.assertLess(white[0], np.mean(thermal) * np.mean(np.cos(phases) ** 2) * 1.01 / (2 * (2 * np.pi * 1e5) ** 2))

    def test_garbled_input_fails(self):
        good = (np.ones(8), np.ones(8), np.ones((8, 3)), np.ones(8), self.OFFSETS)
        cases = [(np.ones(7),) + good[1:], good[:1] + (np.full(8, np.nan),) + good[2:], good[:2] + (np.ones((8, 2)),) + good[3:],
                 good[:1] + (-np.ones(8),) + good[2:], good[:4] + (np.array([1e5, 0.0, 1e7]),)]
        for args in cases:
            with self.assertRaises(BenchError):
                isf.phase_noise(*args)


class Figures(unittest.TestCase):
    def test_fom_known_answer(self):
        # -110 dBc/Hz at 1 MHz from 3 GHz with 7 mW
        expected = -110 - 20 * np.log10(3000) + 10 * np.log10(7)
        self.assertAlmostEqual(isf.figure_of_merit(-110, 3e9, 7e-3), expected, places=9)
        self.assertAlmostEqual(expected, -171.09, delta=0.01)

    def test_worst_in_both_orders(self):
        self.assertEqual(isf.worst([-175.0, -171.0], ["low", "high"]), ("high", -171.0))
        self.assertEqual(isf.worst([-171.0, -175.0], ["low", "high"]), ("low", -171.0))

    def test_garbled_figures_fail(self):
        for args in (([], []), ([1.0, np.nan], ["a", "b"]), ([1.0], ["a", "b"])):
            with self.assertRaises(BenchError):
                isf.worst(*args)
        for args in ((np.nan, 3e9, 7e-3), (-110, 3e9, 0.0), (-110, -1.0, 7e-3)):
            with self.assertRaises(BenchError):
                isf.figure_of_merit(*args)
        with self.assertRaises(BenchError):
            isf.dbc([1e-12, 0.0])

    def test_leeson_known_answer(self):
        # one half alone: kT / (R C^2 V^2 dw^2), with R the coil's parallel resistance
        omega = 2 * np.pi * 3e9
        quality = omega * 2e-9 / 3.77
        parallel = 3.77 * (1 + quality ** 2)
        capacitance = 1 / (omega ** 2 * 2e-9)
        single = isf.BOLTZMANN * 300 / (parallel * capacitance ** 2 * 0.4 ** 2 * (2 * np.pi * 1e6) ** 2)
        self.assertAlmostEqual(isf.leeson(1e6, 3e9, 3.77, 2e-9, 0.4, 300, sides=1) / single, 1.0, places=12)
        self.assertAlmostEqual(isf.leeson(1e6, 3e9, 3.77, 2e-9, 0.4, 300) / single, 0.5, places=12)
        # 20 dB a decade, and 6 dB for twice the swing
        ratio = isf.leeson(1e5, 3e9, 3.77, 2e-9, 0.4, 300) / isf.leeson(1e6, 3e9, 3.77, 2e-9, 0.4, 300)
        self.assertAlmostEqual(ratio, 100.0, places=9)
        ratio = isf.leeson(1e6, 3e9, 3.77, 2e-9, 0.4, 300) / isf.leeson(1e6, 3e9, 3.77, 2e-9, 0.8, 300)
        self.assertAlmostEqual(ratio, 4.0, places=9)

    def test_leeson_matches_the_linear_tank(self):
        # the ISF route with the case's 400 ohm loss gives Leeson's single-tank answer
        phases = 2 * np.pi * np.arange(16) / 16
        sensitivity = np.cos(phases) / PEAK_CHARGE
        thermal = np.full(16, 4 * isf.BOLTZMANN * 300 / 400)
        white, _ = isf.phase_noise(sensitivity, thermal, np.zeros((16, 1)), np.zeros(16), [1e6])
        omega = 2 * np.pi * FREQUENCY
        expected = isf.BOLTZMANN * 300 / (400 * CAPACITANCE ** 2 * START_V ** 2 * (2 * np.pi * 1e6) ** 2)
        self.assertAlmostEqual(white[0] / expected, 1.0, places=9)
        self.assertGreater(omega, 0)

    def test_leeson_against_a_recorded_run(self):
        # figures of `signoff sim signoff/pll.toml phase_noise --corner tt` at commit a30b875 (schematic, estimate):
        # f0, swing and the coil resistance's thermal part at 1 MHz, at each end of the range
        recorded = ((2.89988e9, 1.645, -123.2), (3.0193e9, 1.876, -123.5))
        for frequency, swing, coil_dbc in recorded:
            reference = 10 * np.log10(isf.leeson(1e6, frequency, 3.77, 2e-9, swing / 4, 300.15))
            self.assertLess(abs(reference - coil_dbc), 6)
            self.assertAlmostEqual(reference, -124.2 if frequency < 2.95e9 else -124.9, delta=0.1)

    def test_leeson_garbled_fails(self):
        with self.assertRaises(BenchError):
            isf.leeson(1e6, 3e9, 0.0, 2e-9, 0.4, 300)


class Fourier(unittest.TestCase):
    def test_known_series(self):
        phases = np.linspace(0, 2 * np.pi, 20, endpoint=False)
        values = 0.2 + np.cos(phases) - 0.3 * np.sin(2 * phases)
        coefficients = isf.fourier(phases, values)
        np.testing.assert_allclose(coefficients[:5], [0.2, 1.0, 0.0, 0.0, -0.3], atol=1e-12)
        np.testing.assert_allclose(isf.evaluate(coefficients, phases + 0.1), 0.2 + np.cos(phases + 0.1) - 0.3 * np.sin(2 * phases + 0.2), atol=1e-12)
        self.assertAlmostEqual(isf.isf_rms(coefficients), np.sqrt(0.04 + 0.5 + 0.045), places=12)

    def test_bunched_phases_drop_harmonics(self):
        # twenty samples over a third of a period cannot hold six harmonics
        phases = np.linspace(0, 2, 20)
        coefficients = isf.fourier(phases, 0.3 + np.cos(phases))
        self.assertLess(np.max(np.abs(isf.evaluate(coefficients, np.linspace(0, 2 * np.pi, 50)))), 10)
        np.testing.assert_allclose(isf.evaluate(coefficients, phases), 0.3 + np.cos(phases), atol=0.05)

    def test_too_few_or_garbled_samples_fail(self):
        with self.assertRaises(BenchError):
            isf.fourier(np.arange(5.0), np.arange(5.0))
        values = np.ones(20)
        values[3] = np.nan
        with self.assertRaises(BenchError):
            isf.fourier(np.linspace(0, 6, 20), values)


NETLIST = """* test
.subckt coil a b
rseries a middle 3.77
lcoil middle b 2n
.ends coil
.subckt vco vdd vss outp outn vctrl b0 b1 ib
xmdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmcorep outp vdd sourcep vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
xmcoren outn vdd sourcen vss sky130_fd_pr__nfet_01v8
+ w=10 l=0.15
xmswitchp sourcep sourcen tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
xmswitchn sourcen sourcep tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
xmfixedp outp bias outp outp sky130_fd_pr__pfet_01v8 w=10 l=0.25
xrtunep tunep vctrl vss sky130_fd_pr__res_high_po w=0.35 l=10
xmvarp tunep bias tunep vss sky130_fd_pr__nfet_01v8 w=1 l=1
xrtunen tunen vctrl vss sky130_fd_pr__res_high_po w=0.35 l=10
xmvarn tunen bias tunen vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends vco
"""


class DcMean(unittest.TestCase):
    def test_known_answer_and_sign(self):
        # 1 MHz apart for 0.2 uA each way is 2 pi 1e6 / 0.4e-6 rad/C
        self.assertAlmostEqual(phase_noise.dc_mean(3.0005, 2.9995, 0.2e-6), 2 * np.pi * 1e6 / 0.4e-6, delta=1e3)
        self.assertAlmostEqual(phase_noise.dc_mean(2.9995, 3.0005, 0.2e-6), -2 * np.pi * 1e6 / 0.4e-6, delta=1e3)

    def test_garbled_input_fails(self):
        for args in ((np.nan, 3.0, 0.2e-6), (3.0, 0.0, 0.2e-6), (3.0, 3.0, 0.0), (3.0, np.inf, 0.2e-6)):
            with self.assertRaises(BenchError):
                phase_noise.dc_mean(*args)


class Netlist(unittest.TestCase):
    def test_noise_currents_and_kicked_nodes(self):
        osc = phase_noise.oscillator(NETLIST)
        names = {device.name: device for device in osc.devices}
        self.assertEqual(names["xmcorep"].group, "core pair")
        self.assertEqual((names["xmcorep"].out_of, names["xmcorep"].into), ("outp", "xvco.sourcep"))
        self.assertEqual((names["xmfixedp"].out_of, names["xmfixedp"].into), ("xvco.bias", "outp"))
        self.assertEqual(names["xrtunep"].group, "varactors and bank")
        self.assertEqual(names["coil.xcoiln"].nodes, ["tank", "xcoiln.middle"])
        self.assertEqual(osc.mirrored["outn"], "outp")
        self.assertEqual(osc.mirrored["xvco.tunen"], "xvco.tunep")
        self.assertEqual(osc.mirrored["xvco.tail"], "xvco.tail")
        self.assertEqual(osc.kicked[0], "outp")
        self.assertEqual(osc.kicked[-2:], ["ib_vco", "vctrl"])
        self.assertEqual(osc.mirrored["vctrl"], "vctrl")
        self.assertNotIn("outn", osc.kicked)
        self.assertEqual((osc.coil_ohm, osc.coil_h), (3.77, 2e-9))

    def test_resistor_to_vctrl_sees_the_difference(self):
        osc = phase_noise.oscillator(NETLIST)
        resistor = next(device for device in osc.devices if device.name == "xrtunen")
        phases = np.linspace(0, 2 * np.pi, 12, endpoint=False)
        for tune, control in ((5.0, 4.0), (4.0, 5.0)):
            result = {"xvco.tunep": (np.array([tune, 1.0] + [0.0] * 11), None, 0.0),
                      "vctrl": (np.array([control] + [0.0] * 12), None, 0.0)}
            effective = phase_noise.node_isf(result, osc.mirrored, resistor.into, phases) \
                - phase_noise.node_isf(result, osc.mirrored, resistor.out_of, phases)
            np.testing.assert_allclose(effective, control - tune - np.cos(phases + np.pi), atol=1e-12)

    def test_garbled_netlist_fails(self):
        for text in (NETLIST.replace(".subckt vco", ".subckt vcx"), NETLIST.replace("vctrl b0 b1 ib\n", "vctrl b0 ib\n", 1),
                     NETLIST.replace("lcoil middle b 2n", "lcoil middle b 2q")):
            with self.assertRaises(BenchError):
                phase_noise.oscillator(text)


if __name__ == "__main__":
    unittest.main()
