"""Flip-flop function testbench tests"""

import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dfrh_function as bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "dfrh_function"
TYPICAL = "typ_1p20V_25C"
NAMES = [name for index in range(len(bench.CHECKS)) for name in bench.measure_names(index)]


def written(text, name="opril.limits.toml"):
    path = Path(tempfile.mkdtemp()) / name
    path.write_text(text)
    return path


def run_bench(*arguments):
    folder = tempfile.mkdtemp()
    try:
        done = subprocess.run([sys.executable, "benches/dfrh_function.py", "--folder", folder, *arguments],
                              cwd=ROOT, capture_output=True, text=True)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return done.returncode, done.stdout + done.stderr


def planted(name):
    """A copy of the schematic with the deliberate fault of tests/faults/NAME.patch, in a temporary folder."""
    folder = Path(tempfile.mkdtemp())
    copy = folder / bench.SCHEMATIC
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / bench.SCHEMATIC, copy)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / "tests" / "faults" / f"{name}.patch")], cwd=folder, check=True)
    if copy.read_text() == (ROOT / bench.SCHEMATIC).read_text():
        raise AssertionError(f"the fault {name} was not planted")
    return copy


class Corners(unittest.TestCase):
    def test_reads_the_limits_file(self):
        print("  both corners of the limits file are read, with typical res, cap and hbt where none are given")
        corners = {corner["name"]: corner for corner in bench.load_corners(ROOT / bench.LIMITS)}
        self.assertEqual(corners[TYPICAL]["vdd"], 1.2)
        self.assertEqual(corners[TYPICAL]["res"], "typ")
        self.assertEqual(corners["slow_1p08V_125C"]["process"], "ss")
        self.assertEqual(corners["slow_1p08V_125C"]["cap"], "wcs")

    def test_missing_or_garbled_corners_fail(self):
        print("  a missing file, no corner, a corner without vdd, a text vdd and garbled TOML each fail")
        good = '[[corner]]\nname = "a"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
        self.assertEqual(len(bench.load_corners(written(good))), 1)
        for text in ["kind = \"cells\"\n", good.replace("vdd = 1.2\n", ""), good.replace("1.2", '"1.2"'), good + "[[corner\n"]:
            with self.assertRaises(bench.Failure):
                bench.load_corners(written(text))
        with self.assertRaises(bench.Failure):
            bench.load_corners(Path(tempfile.mkdtemp()) / "none.toml")


class Stimulus(unittest.TestCase):
    @staticmethod
    def inputs_at(moment):
        levels = {}
        for name, events in (("D", bench.D_EVENTS), ("CLK", bench.CLOCK_EVENTS), ("RESET_B", bench.RESET_EVENTS)):
            levels[name] = [level for start, level in events if start <= moment][-1]
        return levels

    def test_checks_agree_with_a_reference_model(self):
        print("  every expected Q and master value matches a level model of the flip-flop driven by the same events")
        moments = sorted({start for events in (bench.D_EVENTS, bench.CLOCK_EVENTS, bench.RESET_EVENTS) for start, _ in events})
        for moment, q, master, what in bench.CHECKS:
            state_master = state_slave = None
            for start in [start for start in moments if start <= moment]:
                levels = self.inputs_at(start)
                if not levels["RESET_B"]:
                    state_master = state_slave = 0
                elif not levels["CLK"]:
                    state_master = levels["D"]
                else:
                    state_slave = state_master
            self.assertEqual((state_slave, state_master), (q, master), f"check at {moment} ns ({what})")

    def test_checks_are_clear_of_edges(self):
        print("  every check lies at least 0.35 ns after the last edge and 0.1 ns before the next")
        starts = sorted(start for events in (bench.D_EVENTS, bench.CLOCK_EVENTS, bench.RESET_EVENTS) for start, _ in events[1:])
        for moment, _, _, what in bench.CHECKS:
            before = [start for start in starts if start < moment]
            after = [start for start in starts if start >= moment]
            if before:
                self.assertGreaterEqual(moment - before[-1] - bench.EDGE, 0.35 - 1e-9, what)
            if after:
                self.assertGreaterEqual(after[0] - moment, 0.1 - 1e-9, what)
            self.assertLess(moment, bench.STOP)


class RunLog(unittest.TestCase):
    def test_a_clean_log_passes(self):
        print("  the recorded typical run has no failure in its log")
        bench.check_run(0, (CASES / "ngspice_typ.out").read_text())

    def test_failures_in_the_log_fail(self):
        print("  a non-zero status, an error, an abort and a too small timestep each fail")
        clean = (CASES / "ngspice_typ.out").read_text()
        with self.assertRaises(bench.Failure):
            bench.check_run(1, clean)
        for line in ["Error: no such vector as v(xdut.m3).", "doAnalyses: TRAN:  Timestep too small; time = 1e-08",
                     "run simulation(s) aborted"]:
            with self.assertRaises(bench.Failure):
                bench.check_run(0, clean + line + "\n")


class Measures(unittest.TestCase):
    text = (CASES / "ngspice_typ.out").read_text()

    def test_the_recorded_output_is_read(self):
        print(f"  all {len(NAMES)} measures of the recorded typical run are read")
        values = bench.read_measures(self.text, NAMES)
        self.assertEqual(len(values), len(NAMES))
        self.assertAlmostEqual(values["c01_q"], 1.2, places=2)
        self.assertLess(values["c00_q"], 0.01)

    def test_a_missing_measure_line_fails(self):
        print("  output without the line of c05_q fails and names it")
        text = re.sub(r"(?m)^c05_q\s*=.*\n", "", self.text)
        self.assertNotEqual(text, self.text)
        with self.assertRaisesRegex(bench.Failure, "c05_q"):
            bench.read_measures(text, NAMES)

    def test_garbled_measure_lines_fail(self):
        print("  a garbled number, a missing number, nan, a doubled line and an unknown measure each fail")
        line = re.search(r"(?m)^c07_m2\s*=.*$", self.text)[0]
        for replacement in [line + "x", "c07_m2              =", "c07_m2              =  nan",
                            line + "\n" + line, line.replace("c07_m2", "c07_m9"), line.replace("=", ":")]:
            with self.assertRaises(bench.Failure, msg=replacement):
                bench.read_measures(self.text.replace(line, replacement), NAMES)

    def test_truncated_output_fails(self):
        print("  output cut inside the measures, before them and with no end-of-run line each fail")
        middle = self.text.index("c12_s1")
        for text in [self.text[:middle], self.text[:middle + 30], self.text[:self.text.index("Measurements")],
                     self.text.replace(bench.END, ""), ""]:
            with self.assertRaises(bench.Failure):
                bench.read_measures(text, NAMES)


class Judgement(unittest.TestCase):
    def test_limits_of_each_rail(self):
        print("  a sample exactly at 10 % of a rail passes and one 1 uV past it fails, at both rails")
        vdd = 1.08
        self.assertTrue(bench.level(0.9 * vdd, 1, vdd))
        self.assertFalse(bench.level(0.9 * vdd - 1e-6, 1, vdd))
        self.assertTrue(bench.level(0.1 * vdd, 0, vdd))
        self.assertFalse(bench.level(0.1 * vdd + 1e-6, 0, vdd))
        self.assertFalse(bench.level(0.0, 1, vdd))
        self.assertFalse(bench.level(vdd, 0, vdd))

    def test_a_missing_sample_fails(self):
        print("  a missing sample is neither zero nor a pass")
        with self.assertRaises(bench.Failure):
            bench.level(None, 0, 1.2)
        values = {name: 0.0 for name in bench.measure_names(0)}
        del values["c00_s3"]
        with self.assertRaises(bench.Failure):
            bench.judge(0, values, 1.2)

    def test_a_wrong_q_is_reported(self):
        print("  Q high where low is expected is judged wrong, and a node off its rail is marked")
        vdd = 1.2
        values = dict(zip(bench.measure_names(0), [vdd, 0.0, vdd, 0.0, vdd, 0.0, vdd, 0.0, vdd]))
        line, right, off = bench.judge(0, values, vdd)
        self.assertFalse(right)
        self.assertIn("WRONG", line)
        values["c00_q"] = 0.0
        values["c00_m0"] = 0.2
        line, right, off = bench.judge(0, values, vdd)
        self.assertTrue(right)
        self.assertEqual(off, 1)
        self.assertIn("0.200~", line)


class Bench(unittest.TestCase):
    def test_schematic_passes_at_the_typical_corner(self):
        print(f"  the schematic at {TYPICAL}")
        status, output = run_bench("--corner", TYPICAL)
        print(output.strip().splitlines()[-1])
        self.assertEqual(status, 0, output)
        self.assertIn("PASS", output)
        self.assertNotIn("WRONG", output)

    def test_q_from_the_wrong_slave_node_fails(self):
        print("  a copy with Q inverted from s0 instead of s1")
        schematic = planted("dfrh_q_from_s0")
        status, output = run_bench("--corner", TYPICAL, "--schematic", str(schematic))
        print(output.strip().splitlines()[-1])
        self.assertEqual(status, 1, output)
        self.assertIn("WRONG", output)

    def test_slave_on_the_wrong_clock_phase_fails(self):
        print("  a copy whose slave is transparent while CLK is low")
        status, output = run_bench("--corner", TYPICAL, "--schematic", str(planted("dfrh_slave_clock_swapped")))
        print(output.strip().splitlines()[-1])
        self.assertEqual(status, 1, output)
        self.assertRegex(output, r"while CLK is low, Q holds: .*WRONG")

    def test_a_missing_node_fails(self):
        print("  a copy without the node m3 cannot be sampled and fails")
        schematic = planted("dfrh_node_m3_renamed")
        status, output = run_bench("--corner", TYPICAL, "--schematic", str(schematic))
        print(output.strip().splitlines()[-1])
        self.assertEqual(status, 1, output)
        self.assertIn("failed run", output)
        self.assertIn("Error", output)

    def test_unknown_corner_and_missing_schematic_fail(self):
        print("  an unknown corner and a missing schematic each fail before ngspice runs")
        status, output = run_bench("--corner", "none")
        self.assertEqual(status, 2, output)
        status, output = run_bench("--corner", TYPICAL, "--schematic", "cells/none.spice")
        self.assertEqual(status, 2, output)


if __name__ == "__main__":
    unittest.main()
