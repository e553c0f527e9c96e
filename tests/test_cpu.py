import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import cpu  # noqa: E402


class Logs(unittest.TestCase):
    def test_figure_among_others(self):
        self.assertEqual(cpu.minutes_of("range_ps = 636.6\ncpu_minutes = 3.25\n"), 3.25)

    def test_other_figure_is_not_read(self):
        self.assertIsNone(cpu.minutes_of("history_ps = 0.07\ncpu_min = 25.1\n"))

    def test_run_that_printed_none(self):
        self.assertIsNone(cpu.minutes_of("bench failed: no settled swing\n"))

    def test_garbled_figure_fails(self):
        with self.assertRaises(SystemExit):
            cpu.minutes_of("cpu_minutes = many\n")

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(SystemExit):
            cpu.minutes_of("cpu_minutes = 1\ncpu_minutes = 2\n")


class Folders(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def log(self, bench, run, text):
        path = self.folder / "spec" / bench / run
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)

    def test_table_by_bench_and_run(self):
        self.log("vco", "tt", "cpu_minutes = 2\n")
        self.log("vco", "ss_hot", "cpu_minutes = 3\n")
        self.log("dtc", "tt", "cpu_minutes = 4\n")
        self.assertEqual(cpu.runs(self.folder), {"dtc": {"tt": 4.0}, "vco": {"ss_hot": 3.0, "tt": 2.0}})

    def test_missing_log_fails(self):
        (self.folder / "spec" / "vco" / "tt").mkdir(parents=True)
        with self.assertRaises(SystemExit):
            cpu.runs(self.folder)

    def test_missing_folder_fails(self):
        with self.assertRaises(SystemExit):
            cpu.runs(self.folder / "nothing")

    def test_totals_in_the_table(self):
        text = cpu.table("run A", 30, {"vco": {"tt": 2.0, "ss_hot": 3.0}, "dtc": {"tt": 4.0, "tt-1": 1.0}})
        self.assertIn("| vco | 2.0 | 3.0 | – | – | 5.0 |", text)
        self.assertIn("| dtc | 4.0 | – | – | 1 runs, 1.0 | 5.0 |", text)
        self.assertIn("10 CPU minutes in all", text)


class TwoCores(unittest.TestCase):
    def test_longest_run_bounds_the_time(self):
        self.assertEqual(cpu.two_core_minutes([30, 5, 5]), 30)

    def test_even_split_in_either_order(self):
        self.assertEqual(cpu.two_core_minutes([10, 10, 5, 5]), 15)
        self.assertEqual(cpu.two_core_minutes([5, 5, 10, 10]), 15)


if __name__ == "__main__":
    unittest.main()
