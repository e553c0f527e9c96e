import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import results  # noqa: E402


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def test_values_by_row_and_corner(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\nref_spur,tt,-98.7,dBc,schematic\n"
                                        "ref_spur,ss_hot,-99.3,dBc,schematic\n")
        found = results.values(path)
        self.assertEqual(found["ref_spur"], [("tt", -98.7, "schematic"), ("ss_hot", -99.3, "schematic")])

    def test_values_without_columns_fail(self):
        path = self.write("values.csv", "a,b\n1,2\n")
        with self.assertRaises(SystemExit):
            results.values(path)

    def test_value_that_is_not_a_number_fails(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\nref_spur,tt,low,dBc,schematic\n")
        with self.assertRaises(SystemExit):
            results.values(path)

    def test_status_table_with_a_short_line_fails(self):
        self.write("table.md", "| Row | Limit |\n|---|---|\n| a | b | c |\n")
        with self.assertRaises(SystemExit):
            results.statuses(self.folder / "values.csv")

    def test_escaped_bar_stays_inside_its_cell(self):
        self.write("table.md", "| Row | Limit |\n|---|---|\n| largest \\|a - b\\| | 2 | 1.6 | % | tt | 1.0 | 1.6 | met |\n")
        self.assertEqual(results.statuses(self.folder / "values.csv"), {"largest |a - b|": "met"})

    def test_missing_status_table_fails(self):
        with self.assertRaises(SystemExit):
            results.statuses(self.folder / "values.csv")


class Cells(unittest.TestCase):
    def test_one_value(self):
        self.assertEqual(results.cell([("tt", 2.7624, "schematic")]), "2.762")

    def test_range_in_either_order(self):
        samples = [("tt sample 1", -90.4, "schematic"), ("tt sample 2", -100.1, "schematic")]
        self.assertEqual(results.cell(samples), "-100.1 to -90.4")
        self.assertEqual(results.cell(samples[::-1]), "-100.1 to -90.4")

    def test_no_value(self):
        self.assertEqual(results.cell([]), "–")


if __name__ == "__main__":
    unittest.main()


class SourceTextTest(unittest.TestCase):
    def test_model_and_loop_rows_name_what_ran(self):
        self.assertEqual(results.source_text("model.jitter_ps", ["schematic"]), ["model, from schematic block runs"])
        self.assertEqual(results.source_text("loop_blocks.peaking_db", ["schematic"]), ["model, from schematic block runs"])
        self.assertEqual(results.source_text("loop.locked", ["schematic"]), ["schematic, two-run fallback"])
        self.assertEqual(results.source_text("vco.f_low_ghz", ["schematic"]), ["schematic"])
        self.assertEqual(results.source_text("model.jitter_ps", []), [])
