"""Between-points bench tests"""

import os
import stat
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import between_points as bench  # noqa: E402

TABLE = """        KIND (T) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011, 0.031");
          values ("0.010, 0.020, 0.040", \\
            "0.030, 0.050, 0.090");
        }
"""

LIBRARY = """library (test) {
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  cell (inv) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
TABLES      }
    }
  }
}
"""


def library_text(tables=bench.TABLES):
    return LIBRARY.replace("TABLES", "".join(TABLE.replace("KIND", kind) for kind in tables))


def written(text):
    path = Path(tempfile.mkdtemp()) / "test.lib"
    path.write_text(text)
    return path


def read(text):
    return bench.read_library(written(text), "inv", "A", "Y")


def with_fake_ngspice(folder, script, run):
    """Run with an ngspice of the script's own on the PATH."""
    fake = folder / "bin" / "ngspice"
    fake.parent.mkdir(exist_ok=True)
    fake.write_text(script)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    saved = os.environ["PATH"]
    os.environ["PATH"] = f"{fake.parent}:{saved}"
    try:
        return run()
    finally:
        os.environ["PATH"] = saved


class ReadLibrary(unittest.TestCase):
    def test_reads_every_table_on_continued_lines(self):
        print("  the four tables, the thresholds and the sense are read, across a continued line")
        found = read(library_text())
        self.assertEqual(sorted(found["tables"]), sorted(bench.TABLES))
        self.assertEqual(found["tables"]["cell_fall"][2], [[0.01, 0.02, 0.04], [0.03, 0.05, 0.09]])
        self.assertEqual((found["lower"], found["upper"], found["input"]), (0.2, 0.8, 0.5))
        self.assertTrue(found["inverting"])
        self.assertFalse(read(library_text().replace("negative_unate", "positive_unate"))["inverting"])

    def test_missing_or_garbled_input_fails(self):
        print("  a missing file, cell, table, sense or value, a short row, a garbled value and a falling index each fail")
        text = library_text()
        damaged = [
            library_text(bench.TABLES[:3]),
            text.replace("negative_unate", "non_unate"),
            text.replace('"0.030, 0.050, 0.090"', '"0.030, 0.050"'),
            text.replace('"0.030, 0.050, 0.090"', '"0.030, 0.05x, 0.090"'),
            text.replace('"0.001, 0.011, 0.031"', '"0.001, 0.031, 0.011"'),
            text.replace("values", "numbers"),
            text.replace('related_pin : "A"', 'related_pin : "B"'),
            text.replace("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 90"),
            text.replace("slew_derate_from_library : 1;", ""),
        ]
        for index, one in enumerate(damaged):
            with self.subTest(index=index), self.assertRaises(bench.Failure):
                read(one)
        with self.assertRaises(bench.Failure):
            bench.read_library(Path(tempfile.mkdtemp()) / "none.lib", "inv", "A", "Y")
        with self.assertRaises(bench.Failure):
            bench.read_library(written(text), "buf", "A", "Y")

    def test_tables_on_other_indexes_fail(self):
        print("  a table on other loads than the rest fails")
        other = TABLE.replace("KIND", "fall_transition").replace("0.011", "0.012")
        with self.assertRaises(bench.Failure):
            read(LIBRARY.replace("TABLES", "".join(TABLE.replace("KIND", kind) for kind in bench.TABLES[:3]) + other))


class Reading(unittest.TestCase):
    table = ([0.1, 0.3], [0.001, 0.011, 0.031], [[0.01, 0.02, 0.04], [0.03, 0.05, 0.09]])

    def test_bilinear_against_a_hand_calculation(self):
        print("  the reading at 0.15 ns and 0.016 pF is 0.03375 ns, by the three steps written out in the test")
        # slew a quarter of the way, load a quarter of the way into the second column
        # near row 0.02 + 0.25 * 0.02 = 0.025, far row 0.05 + 0.25 * 0.04 = 0.06, then 0.025 + 0.25 * 0.035
        self.assertAlmostEqual(bench.bilinear(self.table, 0.15, 0.016), 0.03375, places=12)
        self.assertAlmostEqual(bench.bilinear(self.table, 0.3, 0.031), 0.09, places=12)
        self.assertAlmostEqual(bench.bilinear(self.table, 0.1, 0.001), 0.01, places=12)

    def test_outside_the_index_fails(self):
        print("  a point beyond either index fails")
        for slew, load in [(0.09, 0.01), (0.31, 0.01), (0.2, 0.0009), (0.2, 0.032)]:
            with self.subTest(slew=slew, load=load), self.assertRaises(bench.Failure):
                bench.bilinear(self.table, slew, load)

    def test_points(self):
        print("  two by three grid gives two centres, and 0.01 pF adds one point for each slew")
        found = bench.points([0.1, 0.3], [0.001, 0.011, 0.031], [0.01])
        self.assertEqual([(round(s, 9), round(l, 9)) for s, l in found], [(0.2, 0.006), (0.2, 0.021), (0.1, 0.01), (0.3, 0.01)])
        for load in (0.001, 0.031, 0.05):
            with self.subTest(load=load), self.assertRaises(bench.Failure):
                bench.points([0.1, 0.3], [0.001, 0.011, 0.031], [load])


class Allowance(unittest.TestCase):
    def test_five_percent_and_just_past(self):
        print("  5 % of 100 ps is the allowance, 5.01 % is just past it, on either side")
        self.assertAlmostEqual(bench.error_over_allowance(0.105, 0.1), 1.0)
        self.assertGreater(bench.error_over_allowance(0.10501, 0.1), 1.0)
        self.assertGreater(bench.error_over_allowance(0.09499, 0.1), 1.0)
        self.assertLess(bench.error_over_allowance(0.1049, 0.1), 1.0)

    def test_two_picoseconds_and_just_past(self):
        print("  below 40 ps the allowance is 2 ps, and 2.01 ps is just past it")
        self.assertAlmostEqual(bench.error_over_allowance(0.022, 0.02), 1.0)
        self.assertGreater(bench.error_over_allowance(0.02201, 0.02), 1.0)
        self.assertLess(bench.error_over_allowance(0.0219, 0.02), 1.0)

    def test_worst_in_both_orders(self):
        print("  the greater error wins whichever point comes first, with its table and point")
        library = {"tables": {kind: Reading.table for kind in bench.TABLES}}
        exact = {point: {kind: bench.bilinear(Reading.table, *point) for kind in bench.TABLES} for point in [(0.15, 0.016), (0.2, 0.006)]}
        small = dict(exact[(0.15, 0.016)], cell_fall=exact[(0.15, 0.016)]["cell_fall"] + 0.001)
        large = dict(exact[(0.2, 0.006)], rise_transition=exact[(0.2, 0.006)]["rise_transition"] - 0.003)
        first = {(0.15, 0.016): small, (0.2, 0.006): large}
        for order in (first, dict(reversed(list(first.items())))):
            ratio, kind, slew, load, table_ns, simulated_ns = bench.worst(library, order)
            self.assertEqual((kind, slew, load), ("rise_transition", 0.2, 0.006))
            self.assertAlmostEqual(table_ns - simulated_ns, 0.003)
            self.assertAlmostEqual(ratio, 1.5)
        with self.assertRaises(bench.Failure):
            bench.worst(library, {})


class Simulation(unittest.TestCase):
    library = {"input": 0.5, "output": 0.5, "lower": 0.2, "upper": 0.8, "derate": 1.0, "inverting": True}
    pins = {"input": "A", "output": "Y", "ports": ["A", "Y", "VDD", "VSS"]}

    def setUp(self):
        os.environ.setdefault("SIGNOFF_HEADER", "header.sp")
        os.environ.setdefault("SIGNOFF_NETLIST", "netlist.sp")

    def test_edges_follow_the_sense(self):
        print("  an inverting arc times cell_fall from the rising input, a buffer cell_rise")
        text = bench.deck(self.library, "inv", self.pins, 1.2, 0.3, [0.001])
        self.assertIn("meas tran cell_fall_0 trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1", text)
        self.assertIn("meas tran cell_rise_0 trig v(A) val=0.6 fall=1 targ v(Y) val=0.6 rise=1", text)
        text = bench.deck(dict(self.library, inverting=False), "buf", self.pins, 1.2, 0.3, [0.001])
        self.assertIn("meas tran cell_rise_0 trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 rise=1", text)
        self.assertIn("meas tran fall_transition_0 trig v(Y) val=0.96 fall=1 targ v(Y) val=0.24 fall=1", text)

    def test_ramp_is_the_slew_over_the_thresholds(self):
        print("  a 0.3 ns slew from 20 % to 80 % is a 0.5 ns ramp")
        text = bench.deck(self.library, "inv", self.pins, 1.2, 0.3, [0.001])
        self.assertIn("pwl(0 0 0.1n 0 0.600000n 1.2", text)

    def test_measures_read_and_missing_fail(self):
        print("  printed measures are read in ns, and a missing or garbled one fails")
        text = "".join(f"{kind}_0 = 1.5e-11\n{kind}_1 = 2.5e-11\n" for kind in bench.TABLES)
        found = bench.read_measures(text, [0.001, 0.01], 1.0, "run")
        self.assertAlmostEqual(found[0.01]["rise_transition"], 0.025)
        with self.assertRaises(bench.Failure):
            bench.read_measures(text.replace("cell_fall_1 = 2.5e-11\n", ""), [0.001, 0.01], 1.0, "run")
        with self.assertRaises(bench.Failure):
            bench.read_measures(text.replace("cell_fall_1 = 2.5e-11", "cell_fall_1 = failed"), [0.001, 0.01], 1.0, "run")

    def test_an_abort_is_told_from_a_failure(self):
        print("  a run aborted with 'timestep too small' is told apart, and an error or an exit code fails")
        end = "doAnalyses: TRAN:  Timestep too small; time = 1.8458e-08, timestep = 2.5e-24: trouble with node \"vvss#branch\"\n\ntran simulation(s) aborted\n"
        self.assertTrue(bench.check_log("cell_fall_0 = 1e-10\n" + end + "Error: measure  rise_transition_0  trig(TARG) : out of interval\n", 0, "run"))
        self.assertFalse(bench.check_log("cell_fall_0 = 1e-10\n", 0, "run"))
        with self.assertRaises(bench.Failure):
            bench.check_log("Error: no such model\n", 0, "run")
        with self.assertRaises(bench.Failure):
            bench.check_log("cell_fall_0 = 1e-10\n", 1, "run")

    def test_an_aborted_run_is_repeated_with_a_shorter_step(self):
        print("  a run that aborts twice is repeated with a step 0.9 and 0.8 times as long, and one that aborts each time fails")
        folder = Path(tempfile.mkdtemp())
        measures = "".join(f"echo {kind}_0 = 1.5e-11; " for kind in bench.TABLES)
        script = f"#!/bin/sh\nif grep -q '0.0016' \"$2\"; then {measures}else echo 'tran simulation(s) aborted'; fi\n"
        found = with_fake_ngspice(folder, script, lambda: bench.simulate(Simulation.library, "inv", Simulation.pins, 1.2, folder, 0.3, [0.001]))
        self.assertAlmostEqual(found[0.001]["cell_rise"], 0.015)
        self.assertEqual(sorted(path.name for path in folder.glob("slew_*.sp")), ["slew_0.3_0.sp", "slew_0.3_1.sp", "slew_0.3_2.sp"])
        with self.assertRaises(bench.Failure):
            with_fake_ngspice(folder, "#!/bin/sh\necho 'tran simulation(s) aborted'\n", lambda: bench.simulate(Simulation.library, "inv", Simulation.pins, 1.2, folder, 0.3, [0.001]))

    def test_failing_ngspice_fails_the_bench(self):
        print("  an ngspice that exits with an error fails the bench")
        folder = Path(tempfile.mkdtemp())
        library_path = folder / "build" / "lib" / "opril_typ.lib"
        library_path.parent.mkdir(parents=True)
        library_path.write_text(library_text().replace("cell (inv)", "cell (opril_inv_2)"))
        saved = dict(os.environ)
        here = os.getcwd()
        try:
            os.environ.update(SIGNOFF_CORNER="typ", SIGNOFF_VDD="1.2", SIGNOFF_DIR=str(folder))
            os.chdir(folder)
            code = with_fake_ngspice(folder, "#!/bin/sh\necho 'Error: no such model'\nexit 1\n", lambda: bench.main(["--cell", "opril_inv_2", "--input", "A", "--output", "Y", "--ports", "A,Y,VDD,VSS", "--jobs", "1"]))
        finally:
            os.chdir(here)
            os.environ.clear()
            os.environ.update(saved)
        self.assertEqual(code, 1)

if __name__ == "__main__":
    unittest.main()
