"""Load limit bench tests"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import max_capacitance as bench  # noqa: E402

LIBRARY = """library (test) {
  default_max_transition : 2.5;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.3");
  }
  cell (inv) {
    pin (Y) {
      direction : output;
      max_capacitance : MAXCAP;
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.6");
          values ("0.01, 0.5", "0.02, 0.6");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.6");
          values ("0.01, 1.2", "0.02, 1.3");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.6");
          values ("0.01, 1.0", "0.02, 1.1");
        }
      }
    }
  }
}
"""

# the fall transition's last load, which the other tables do not share
OTHER_LOADS = ('index_2 ("0.001, 0.6");\n          values ("0.01, 1.0"', 'index_2 ("0.001, 1.2");\n          values ("0.01, 1.0"')


def written(text):
    folder = tempfile.mkdtemp()
    path = Path(folder) / "test.lib"
    path.write_text(text)
    return path


class ReadLibrary(unittest.TestCase):
    def test_reads_the_figures(self):
        print("  a library with every figure is read")
        found = bench.read_library(written(LIBRARY.replace("MAXCAP", "0.3")), "inv", "Y")
        self.assertEqual(found["max_capacitance"], 0.3)
        self.assertEqual(found["slew"], 0.0186)
        self.assertAlmostEqual(found["upper"] - found["lower"], 0.6)

    def test_last_load_of_the_pin_own_tables(self):
        print("  the last load is that of the pin's transition tables, 0.6 pF, not the template's 0.3 pF")
        found = bench.read_library(written(LIBRARY.replace("MAXCAP", "0.6")), "inv", "Y")
        self.assertEqual(found["last_load"], 0.6)
        larger = LIBRARY.replace("MAXCAP", "0.6").replace('"0.001, 0.6"', '"0.001, 1.2"')
        self.assertEqual(bench.read_library(written(larger), "inv", "Y")["last_load"], 1.2)

    def test_missing_or_garbled_input_fails(self):
        print("  a missing file, a missing figure, a garbled figure and a missing cell each fail")
        with self.assertRaises(bench.Failure):
            bench.read_library(Path(tempfile.mkdtemp()) / "none.lib", "inv", "Y")
        with self.assertRaises(bench.Failure):
            bench.read_library(written(LIBRARY.replace("max_capacitance : MAXCAP;", "")), "inv", "Y")
        with self.assertRaises(bench.Failure):
            bench.read_library(written(LIBRARY.replace("MAXCAP", "0.3x")), "inv", "Y")
        with self.assertRaises(bench.Failure):
            bench.read_library(written(LIBRARY.replace("MAXCAP", "0.3")), "buf", "Y")

    def test_missing_or_disagreeing_table_index_fails(self):
        print("  a pin without transition tables, a table without index_2 and tables on other loads each fail")
        text = LIBRARY.replace("MAXCAP", "0.6")
        start, end = text.index("      timing () {"), text.index("    }\n  }\n}")
        with self.assertRaises(bench.Failure):
            bench.read_library(written(text[:start] + text[end:]), "inv", "Y")
        self.assertIn(OTHER_LOADS[0], text)
        with self.assertRaises(bench.Failure):
            bench.read_library(written(text.replace(OTHER_LOADS[0], OTHER_LOADS[1])), "inv", "Y")
        with self.assertRaises(bench.Failure):
            bench.read_library(written(text.replace(OTHER_LOADS[0], 'values ("0.01, 1.0"')), "inv", "Y")
        with self.assertRaises(bench.Failure):
            bench.read_library(written(text.replace(OTHER_LOADS[0], OTHER_LOADS[0].replace("0.6", "0.6x"))), "inv", "Y")


class Limit(unittest.TestCase):
    library = {"last_load": 0.3, "max_transition": 2.5}

    def test_table_end_when_the_limit_lies_beyond(self):
        print("  a transition under the limit at the last load gives the last load")
        self.assertEqual(bench.limit(self.library, lambda load: 1.0 + load), 0.3)

    def test_limit_at_the_last_load_exactly_and_just_past(self):
        print("  exactly at the limit gives the last load, 0.1 ps past it gives less")
        self.assertEqual(bench.limit(self.library, lambda load: 2.5 * load / 0.3), 0.3)
        found = bench.limit(self.library, lambda load: 2.5001 * load / 0.3)
        self.assertLess(found, 0.3)
        self.assertGreater(found, 0.3 * (1 - 2 ** -10))

    def test_limit_inside_the_table(self):
        print("  a limit at 0.25 pF is found by bisection")
        found = bench.limit(self.library, lambda load: 10 * load)
        self.assertAlmostEqual(found, 0.25, delta=0.3 / 2 ** 11)


if __name__ == "__main__":
    unittest.main()
