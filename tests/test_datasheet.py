import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
SAMPLES = {"dtc": 2, "offset": 2, "pump": 2, "pump_matching": 2}


def cells(table):
    """Cells of a list-table by the first cell of each row."""
    rows = []
    for line in table.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return {row[0]: row[1:] for row in rows}


class Run(unittest.TestCase):
    """A synthetic whole run, copied so that each test can break it."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        shutil.copytree(CASE / "spec", self.folder / "spec")
        self.addCleanup(shutil.rmtree, self.folder)

    def run_of(self):
        return datasheet.Run(self.folder, samples=SAMPLES)

    def table(self, name):
        return cells(datasheet.TABLES[name](self.run_of(), "run R"))

    def log(self, bench, run):
        return self.folder / "spec" / bench / run / "command.log"

    def edit(self, bench, run, old, new):
        path = self.log(bench, run)
        text = path.read_text()
        self.assertEqual(text.count(old), 1, old)
        path.write_text(text.replace(old, new))

    def fails(self, name, reason):
        with self.assertRaises(SystemExit) as caught:
            datasheet.TABLES[name](self.run_of(), "run R")
        self.assertIn(reason, str(caught.exception))


class Cells(Run):
    def test_loop(self):
        rows = self.table("loop")
        self.assertEqual(rows["Band (band search's rule)"], ["2", "2", "1"])
        self.assertEqual(rows["Fitted oscillator swing and vctrl load"],
                         ["1.464 Vppd, 1.675 pF", "1.216 Vppd, 1.626 pF", "1.620 Vppd, 1.504 pF"])
        self.assertEqual(rows["Settling run: worst error, last 20 cycles"], ["+2.36 ps", "-4.48 ps", "+6.87 ps"])
        self.assertEqual(rows["Settling run: the logic's lock output over the judged cycles"], ["yes", "yes", "no"])
        self.assertEqual(rows["Transistor cycles: zero-charge point (check_zero_charge_ps)"],
                         ["+13.65 ps", "+25.15 ps", "+9.71 ps"])
        self.assertEqual(rows["Locked"], ["yes", "yes", "no"])
        self.assertEqual(rows["Analog supply power, transistor cycles"], ["11.28 mW", "8.85 mW", "14.17 mW"])
        self.assertEqual(rows["CPU minutes: fit, settling run, model, transistor cycles"],
                         ["3.2, 8.6, 0.7, 8.4", "2.8, 8.3, 0.8, 6.8", "3.1, 10.5, 0.7, 9.8"])

    def test_model(self):
        rows = self.table("model")
        self.assertEqual(rows["Icp UP / DN"], ["79.1 / 79.4 µA", "65.7 / 66.0 µA", "96.0 / 96.1 µA"])
        self.assertEqual(rows["Reference and DTC jitter an edge (estimate)"], ["3.99 ps", "5.00 ps", "3.22 ps"])
        self.assertEqual(rows["Icp trim code"], ["4", "4", "3"])
        self.assertEqual(rows["Jitter, worst word (estimate)"],
                         ["1.91 ps on 29 + 100", "2.15 ps on 29 + 100", "1.62 ps on 29 + 200"])
        self.assertEqual(rows["Jitter by source on that word (estimate)"][1],
                         "reference 0.857 ps, pump 1.538 ps, filter 0.198 ps, oscillator 1.144 ps, residue 0.405 ps")
        self.assertEqual(rows["Fractional spur, worst word and seed"],
                         ["-40.8 dBc on 29 + 1", "-43.7 dBc on 29 + 1", "-47.7 dBc on 30 + 7"])
        self.assertEqual(rows["Worst word on each of three seeds, spread"][0], "-45.1, -49.5, -40.8 dBc, 8.7 dB")
        self.assertEqual(rows["Lock time over channels and words"],
                         ["25.9 to 36.9 µs, longest on word 29 + 65535", "19.4 to 37.9 µs, longest on word 29 + 150",
                          "21.2 to 33.7 µs, longest on N 29.37 seed 2"])

    def test_offset(self):
        rows = self.table("offset")
        self.assertEqual(rows["Model bench: zero charge, early threshold (bleed off, middle channel)"],
                         ["+13.04, +10.01 ps", "+22.22, +15.22 ps", "+8.66, +7.60 ps", "not run"])
        self.assertEqual(rows["Offset bench: zero charge, early threshold (mid-range vctrl)"],
                         ["+14.10, +10.12 ps", "+23.65, +15.98 ps", "+9.66, +6.02 ps",
                          "+4.40 to +32.10, -2.30 to +30.80 ps"])
        self.assertEqual(rows["Bleed reach at +15 and −15 codes"][3], "+26.20 to +30.20, -28.80 to -25.70 ps")
        self.assertEqual(rows["trim_margin (at least 3 ps)"], ["23.2 ps", "16.4 ps", "27.1 ps", "12.7 to 27.8 ps"])

    def test_sample_ranges_in_both_orders(self):
        first, second = self.log("offset", "tt_sample_1"), self.log("offset", "tt_sample_2")
        before = self.table("offset")
        texts = first.read_text(), second.read_text()
        first.write_text(texts[1])
        second.write_text(texts[0])
        self.assertEqual(self.table("offset"), before)

    def test_tuning(self):
        rows = self.table("tuning")
        self.assertEqual(rows["Band"], ["0.35 V", "0.875 V", "1.40 V", "Span"])
        self.assertEqual(rows["0"], ["2.762", "2.827", "2.896", "134 MHz"])
        self.assertEqual(rows["3"], ["3.010", "3.087", "3.163", "153 MHz"])

    def test_oscillator(self):
        rows = self.table("oscillator")
        self.assertEqual(rows["Lowest and highest frequency"],
                         ["2.762 to 3.163 GHz", "2.682 to 3.084 GHz", "2.840 to 3.234 GHz"])
        self.assertEqual(rows["Tank swing"], ["1.33 to 1.60 Vppd", "1.01 to 1.34 Vppd", "1.57 to 1.77 Vppd"])
        self.assertEqual(rows["Points settled after"], ["20 to 26 ns", "20 ns", "20 ns"])

    def test_swing_range_in_both_orders(self):
        # the widest swing on band 0 and the narrowest on band 3, the other way round from the case
        self.edit("vco", "tt", "1.33 to 1.45", "1.33 to 1.71")
        self.edit("vco", "tt", "1.44 to 1.60", "1.21 to 1.60")
        self.assertEqual(self.table("oscillator")["Tank swing"][0], "1.21 to 1.71 Vppd")

    def test_stress(self):
        rows = self.table("stress")
        self.assertEqual(rows["Gate, channel or oxide (row oscillator_stress, at most 1.98 V)"],
                         ["1.813 V (xmbank0, gate to source)", "1.726 V (xmbank0, gate to source)",
                          "1.904 V (xmslicetopn1, gate to body)"])
        self.assertEqual(rows["Junction (printed, no row)"][2], "2.320 V (xmcorep, drain to body)")

    def test_phase_noise_at_each_worse_end(self):
        rows = self.table("phase_noise")
        self.assertEqual(rows["tt"], ["3.020 GHz", "-74.2 / -101.8 / -126.6 dBc/Hz", "3.10 mW",
                                      "-168.4 dB at 2.900 GHz", "-166.5 dB at 3.020 GHz", "60%"])
        self.assertEqual(rows["ss_hot"][5], "64%")
        self.assertEqual(rows["ff_cold"][0], "2.900 GHz")
        self.assertEqual(rows["ff_cold"][5], "50%")

    def test_pump(self):
        rows = self.table("pump")
        self.assertEqual(rows["Reference spur, N = 30"], ["-100.9 dBc", "-99.3 dBc", "-109.8 dBc", "-106.3 to -99.5 dBc"])
        self.assertEqual(rows["Icp at trim 4"], ["78.6 µA", "65.4 µA", "94.7 µA", "77.9 to 79.3 µA"])
        self.assertEqual(rows["UP/DN match over 0.35 V to VDD − 0.40 V (pump_matching bench)"],
                         ["1.23%", "1.31%", "1.15%", "0.89 to 1.67%"])

    def test_bleed(self):
        rows = self.table("bleed")
        self.assertEqual(rows["One code, sourced and sunk"], ["14.90, 15.56 nA", "10.73, 11.19 nA", "20.74, 21.66 nA"])
        self.assertEqual(rows["Worst 90% settling of a one-code step (bleed_settling)"], ["6.1 ns", "14.4 ns", "6.3 ns"])
        # the largest charge first at tt, negative first at ss_hot, last at ff_cold
        self.assertEqual(rows["Largest charge beyond an instant step"], ["0.57 fC", "0.52 fC", "0.72 fC"])

    def test_dtc(self):
        rows = self.table("dtc")
        self.assertEqual(rows["LSB"], ["0.622 ps", "0.941 ps", "0.403 ps", "0.597 to 0.631 ps"])
        self.assertEqual(rows["Code history"], ["0.07 ps", "0.14 ps", "0.03 ps", "0.05 to 0.08 ps"])

    def test_outbuf(self):
        rows = self.table("outbuf")
        self.assertEqual(rows["clk_out swing into 0.3 pF per side, band 3 at vdd − 0.4 V"],
                         ["0.954 Vppd at 3.150 GHz", "0.765 Vppd at 3.068 GHz", "1.138 Vppd at 3.229 GHz"])
        self.assertEqual(rows["Output buffer supply"], ["2.56 mA", "2.02 mA", "3.19 mA"])

    def test_caption_names_run_and_script(self):
        table = datasheet.TABLES["dtc"](self.run_of(), "the whole run of abc1234")
        caption = table.splitlines()[0]
        self.assertIn("from the whole run of abc1234", caption)
        self.assertIn("doc/datasheet.py", caption)


class Refused(Run):
    def test_missing_log(self):
        self.log("loop", "ss_hot").unlink()
        self.fails("loop", "command.log was not written")

    def test_missing_sample(self):
        shutil.rmtree(self.log("dtc", "tt_sample_2").parent)
        self.fails("dtc", "holds 1 mismatch samples, not the 2")

    def test_sample_without_log(self):
        self.log("pump", "tt_sample_1").unlink()
        self.fails("pump", "command.log was not written")

    def test_missing_figure(self):
        self.edit("loop", "ss_hot", "fallback_worst_ps = -4.48\n", "")
        self.fails("loop", "no figure fallback_worst_ps")

    def test_figure_printed_twice(self):
        self.edit("model", "tt", "jitter_ps = 1.91\n", "jitter_ps = 1.91\njitter_ps = 1.91\n")
        self.fails("model", "jitter_ps is printed 2 times")

    def test_garbled_number(self):
        self.edit("dtc", "ss_hot", "lsb_ps = 0.941", "lsb_ps = 0.9.41")
        self.fails("dtc", "'0.9.41' is not a number")

    def test_number_not_finite(self):
        self.edit("outbuf", "ff_cold", "i_outbuf_ma = 3.19", "i_outbuf_ma = nan")
        self.fails("outbuf", "'nan' is not a finite number")

    def test_figure_with_a_unit(self):
        self.edit("dtc", "tt", "range_ps = 636.7", "range_ps = 636.7 ps")
        self.fails("dtc", "no figure range_ps")

    def test_figure_split_over_two_lines(self):
        self.edit("loop", "tt", "power_mw = 11.28", "power_mw =\n11.28")
        self.fails("loop", "no figure power_mw")

    def test_flag_neither_0_nor_1(self):
        self.edit("loop", "ff_cold", "locked = 0", "locked = 2")
        self.fails("loop", "locked is 2, neither 0 nor 1")

    def test_tuning_band_missing(self):
        self.edit("vco", "tt", "   2   2.9210  2.9453  2.9697  2.9940  3.0183  3.0427  3.0670      146.0  1.41 to 1.55\n", "")
        self.fails("tuning", "band 2 of the tuning table")

    def test_worse_end_missing(self):
        self.edit("phase_noise", "ss_hot", "largest share at 1 MHz (high end, estimate): tail mirror and bias input\n", "")
        self.fails("phase_noise", "no line with the worse end")

    def test_jitter_sources_garbled(self):
        self.edit("model", "ss_hot", "pump 1.538 ps", "pump 1.538")
        self.fails("model", "the jitter's sources read")

    def test_spur_word_disagrees_with_its_figure(self):
        self.edit("model", "ff_cold", "frac_spur_dbc = -47.7", "frac_spur_dbc = -45.7")
        self.fails("model", "disagrees with the printed -47.7")

    def test_lock_time_disagrees_with_its_figure(self):
        self.edit("model", "ss_hot", "lock_time_us = 37.9", "lock_time_us = 18.95")
        self.fails("model", "disagrees with the printed 37.9")

    def test_bleed_step_without_charge(self):
        self.edit("bleed", "ss_hot", "code +1 to +2: +21.46 nA, 90% settling 14.4 ns, +0.200 fC beyond an instant step",
                  "code +1 to +2: the step did not settle")
        self.fails("bleed", "1 of the log's 2 bleed steps")

    def test_outbuf_on_the_sine_stand_in(self):
        self.edit("outbuf", "tt", "driver: transistor oscillator, band 3, vctrl = vdd - 0.4 V",
                  "driver: sine stand-in, 1.4 Vppd differential at 3.1 GHz through 50 ohm (no vco cell in the netlist)")
        self.fails("outbuf", "transistor oscillator's drive")

    def test_no_spec_folder(self):
        with self.assertRaises(SystemExit):
            datasheet.Run(self.folder / "spec")


class Sheet(Run):
    def test_every_table_between_its_markers(self):
        text = (datasheet.ROOT / "doc" / "datasheet.rst").read_text()
        self.assertNotIn("<!--", text)
        written = datasheet.sheet(text, self.run_of(), "run R")
        for name in datasheet.TABLES:
            begin, end = datasheet.markers(name)
            self.assertEqual(text.count(begin), 1, name)
            block = written.split(begin)[1].split(end)[0]
            self.assertIn("from run R. Made by doc/datasheet.py", block)

        # text outside the markers is kept
        def outside(sheet_text):
            kept = sheet_text
            for name in datasheet.TABLES:
                begin, end = datasheet.markers(name)
                head, rest = kept.split(begin)
                kept = head + rest.split(end)[1]
            return kept
        self.assertEqual(outside(written), outside(text))

    def test_marker_missing_or_twice(self):
        table = "\n\n.. list-table:: x\n\n"
        missing = ".. begin table: loop" + table
        with self.assertRaises(SystemExit):
            datasheet.fill(missing, "loop", "new")
        twice = 2 * (".. begin table: loop" + table + ".. end table: loop\n")
        with self.assertRaises(SystemExit):
            datasheet.fill(twice, "loop", "new")

    def test_nothing_written_when_a_table_fails(self):
        sheet = self.folder / "datasheet.rst"
        sheet.write_text((datasheet.ROOT / "doc" / "datasheet.rst").read_text())
        before = sheet.read_text()
        self.log("outbuf", "ff_cold").unlink()
        with mock.patch.object(datasheet, "SHEET", sheet), mock.patch.object(datasheet, "sample_counts", lambda: SAMPLES), \
                mock.patch.object(sys, "argv", ["datasheet.py", str(self.folder), "run R"]):
            with self.assertRaises(SystemExit):
                datasheet.main()
        self.assertEqual(sheet.read_text(), before)

    def test_whole_sheet_written(self):
        sheet = self.folder / "datasheet.rst"
        sheet.write_text((datasheet.ROOT / "doc" / "datasheet.rst").read_text())
        with mock.patch.object(datasheet, "SHEET", sheet), mock.patch.object(datasheet, "sample_counts", lambda: SAMPLES), \
                mock.patch.object(sys, "argv", ["datasheet.py", str(self.folder), "run R"]):
            datasheet.main()
        self.assertEqual(sheet.read_text().count("from run R. Made by doc/datasheet.py"), len(datasheet.TABLES))

    def test_sample_counts_from_the_configuration(self):
        counts = datasheet.sample_counts()
        self.assertEqual([counts[bench] for bench in ("dtc", "offset", "pump", "pump_matching")], [5, 5, 5, 5])
        self.assertEqual(counts["loop"], 0)


if __name__ == "__main__":
    unittest.main()
