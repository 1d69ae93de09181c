"""Flip-flop function testbench tests"""

import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dfrh_function as bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "dfrh_function"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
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


def kit_library():
    """The kit's slow Liberty file, which the slow edge is taken from."""
    path = bench.kit_folder().parent.parent / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"
    if not path.is_file():
        raise AssertionError(f"{path} is missing")
    return path.read_text()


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


class Structure(unittest.TestCase):
    text = (ROOT / bench.SCHEMATIC).read_text()

    def changed(self, old, new):
        self.assertIn(old, self.text)
        return self.text.replace(old, new)

    def broken(self, text):
        lines, broken = bench.structure(*bench.read_schematic(text))
        return broken, [line for line in lines if line.endswith("BROKEN")]

    def test_schematic_keeps_every_rule(self):
        print("  the schematic keeps every rule: 52 devices in 15 groups, slave written from m0 and m2")
        lines, broken = bench.check_structure(ROOT / bench.SCHEMATIC)
        self.assertEqual(broken, 0, lines)
        self.assertEqual(lines[0], "52 devices in 15 channel-connected groups")
        self.assertIn("slave written into s1 from m0, into s3 from m2, two like master nodes into two like slave nodes: ok", lines)
        self.assertIn("D reaches m1 m3, which the rule allows for a pin", lines)

    def test_storage_matches_the_recipe(self):
        print("  the bench's nodes and like pairs are those of the recipe's storage")
        recipe = tomllib.loads((ROOT / "cells" / bench.CELL / "recipe.toml").read_text())
        for entry, nodes in zip(recipe["storage"], (bench.MASTER, bench.SLAVE)):
            self.assertEqual(entry["nodes"], nodes)
            self.assertEqual(entry["pairs"], [[nodes[first], nodes[second]] for first, second in bench.PAIRS])

    def test_a_clock_or_reset_net_on_both_nodes_of_a_like_pair_fails(self):
        print("  ck_a on m1 and m3, ckb_b on s1 and s3, and rst_a on m0 and m2 each break the rule")
        for old, new, net in [("XM3WPC m3 ck_b", "XM3WPC m3 ck_a", "ck_a"), ("XS1WPC s1 ckb_a", "XS1WPC s1 ckb_b", "ckb_b"),
                              ("XM2R m2 rst_b", "XM2R m2 rst_a", "rst_a")]:
            broken, lines = self.broken(self.changed(old, new))
            self.assertEqual(broken, 1, new)
            self.assertTrue(lines[0].startswith(f"{net} reaches"), lines)

    def test_one_node_of_each_pair_passes_for_any_net(self):
        print("  a net on one node of each like pair of both latches passes, and one more node breaks it")
        text = self.changed("XM0R m0 rst_a", "XM0R m0 ck_a")
        self.assertEqual(self.broken(text)[0], 0)
        self.assertEqual(self.broken(text.replace("XS2R s2 rst_b", "XS2R s2 ck_a"))[0], 0)
        self.assertEqual(self.broken(text.replace("XM2R m2 rst_b", "XM2R m2 ck_a"))[0], 1)

    def test_slave_written_from_unlike_or_single_master_nodes_fails(self):
        print("  a slave written from m0 and m1, from m0 alone, or into s1 and s2 breaks the two-path rule")
        unlike = self.changed("XS3WP s3p m2", "XS3WP s3p m1").replace("XS3WN s3n m2", "XS3WN s3n m1")
        single = self.changed("XS3WP s3p m2", "XS3WP s3p m0").replace("XS3WN s3n m2", "XS3WN s3n m0")
        mixed = self.changed("XS3WN s3n m2", "XS3WN s3n m3")
        for text in (unlike, single, mixed):
            broken, lines = self.broken(text)
            self.assertEqual(broken, 1, lines)
            self.assertTrue(lines[0].startswith("slave written"), lines)
        moved = self.changed("XS3P s3 s2 VDD", "XS3P s3 m2 VDD").replace("XS2N s2 s3 VSS", "XS2N s2 m0 VSS")
        broken, lines = self.broken(moved)
        self.assertIn("into s2 from m0", lines[-1])

    def test_a_pass_gate_between_storage_nodes_fails(self):
        print("  a pass gate from m1 to s0 joins two storage nodes in one group and breaks the rule")
        text = self.changed("XS0R s0 rst_a VSS VSS sg13_lv_nmos w=0.42u l=0.13u",
                            "XS0R s0 rst_a VSS VSS sg13_lv_nmos w=0.42u l=0.13u\nXPASS s0 ck_a m1 VSS sg13_lv_nmos w=0.42u l=0.13u")
        broken, lines = self.broken(text)
        self.assertIn("no storage node shares a diffusion group with another, m1 with s0: BROKEN", lines)

    def test_ports_bodies_and_missing_nodes_fail(self):
        print("  swapped ports, a body on the wrong rail and a missing node each break a rule")
        cases = [(self.changed("D CLK RESET_B Q VDD VSS", "CLK D RESET_B Q VDD VSS"), "ports"),
                 (self.changed("XQN Q s1 VSS VSS", "XQN Q s1 VSS VDD"), "every body"),
                 (self.text.replace(" s2 ", " s2x ").replace("(s2 ", "(s2x "), "every storage node")]
        for text, start in cases:
            broken, lines = self.broken(text)
            self.assertGreaterEqual(broken, 1, start)
            self.assertTrue(lines[0].startswith(start), lines)

    def test_continued_lines_are_read(self):
        print("  a device continued on a '+' line is read as one device")
        text = self.changed("XQP Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u", "XQP Q s1 VDD VDD sg13_lv_pmos\n+ w=1.12u l=0.13u")
        ports, devices = bench.read_schematic(text)
        self.assertEqual(devices[-1], bench.Device("XQP", "Q", "s1", "VDD", "VDD", "sg13_lv_pmos"))
        self.assertEqual(len(devices), 52)

    def test_garbled_schematics_fail(self):
        print("  a foreign line, a garbled size, a doubled name, no .ends, no .subckt and a second .subckt each fail")
        device = "XQP Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u"
        for text in [self.changed(device, device + "\nR1 Q VSS 1k"), self.changed(device, device.replace("w=1.12u", "w=1,12u")),
                     self.changed(device, device.replace("sg13_lv_pmos", "sg13_hv_pmos")),
                     self.changed(device, device + "\n" + device), self.text.replace(".ends", "* ends"),
                     self.text.replace(".subckt", "* subckt"), self.text + ".subckt other A\n.ends\n",
                     self.changed(device, device + "\n.ends\n" + device), "+ w=1u\n" + self.text, ""]:
            with self.assertRaises(bench.Failure):
                bench.read_schematic(text)
        with self.assertRaises(bench.Failure):
            bench.check_structure(Path(tempfile.mkdtemp()) / "none.spice")


class Stimulus(unittest.TestCase):
    @staticmethod
    def inputs_at(sequence, moment):
        levels = {}
        for name, events in (("D", sequence.d_events), ("CLK", sequence.clock_events), ("RESET_B", sequence.reset_events)):
            levels[name] = [level for start, level in events if start <= moment][-1]
        return levels

    @staticmethod
    def starts(sequence):
        return [(start, sequence.edges[name]) for name, events in
                (("D", sequence.d_events), ("CLK", sequence.clock_events), ("RESET_B", sequence.reset_events))
                for start, _ in events[1:]]

    def test_checks_agree_with_a_reference_model(self):
        print("  every expected Q and master value of both runs matches a level model driven by the same events")
        for sequence in bench.SEQUENCES:
            moments = sorted({start for start, _ in self.starts(sequence)} | {0.0})
            for moment, q, master, what in sequence.checks:
                state_master = state_slave = None
                for start in [start for start in moments if start <= moment]:
                    levels = self.inputs_at(sequence, start)
                    if not levels["RESET_B"]:
                        state_master = state_slave = 0
                    elif not levels["CLK"]:
                        state_master = levels["D"]
                    else:
                        state_slave = state_master
                self.assertEqual((state_slave, state_master), (q, master), f"{sequence.name} check at {moment} ns ({what})")

    def test_checks_are_clear_of_edges(self):
        print("  every check lies at least 0.35 ns after the end of the last edge and 0.1 ns before the next")
        for sequence in bench.SEQUENCES:
            edges = sorted(self.starts(sequence))
            for moment, _, _, what in sequence.checks:
                ended = [start + length for start, length in edges if start < moment]
                after = [start for start, _ in edges if start >= moment]
                if ended:
                    self.assertGreaterEqual(moment - max(ended), 0.35 - 1e-9, f"{sequence.name}: {what}")
                if after:
                    self.assertGreaterEqual(after[0] - moment, 0.1 - 1e-9, f"{sequence.name}: {what}")
                self.assertLess(moment, sequence.stop)

    def test_slow_run_writes_both_values_with_slow_edges(self):
        print("  the slow run writes 0 and 1 into the master by D and by CLK, and into the slave by CLK")
        shown = " / ".join(what for _, _, _, what in bench.SLOW_CHECKS)
        for text in ["slow D rise writes 1 into the master", "slow D fall writes 0 into the master",
                     "slow CLK fall writes 0 into the master", "slow CLK fall writes 1 into the master",
                     "slow CLK rise writes 1 into the slave", "slow CLK rise writes 0 into the slave"]:
            self.assertIn(text, shown)
        self.assertTrue(bench.SLOW.nodes_count)
        self.assertFalse(bench.EDGES.nodes_count)

    def test_slow_edge_is_the_kits_slowest_slew(self):
        print("  every D and CLK edge of the slow run takes the kit's last index_1 slew from 20 to 80 % of the supply")
        library = kit_library()
        template = re.search(r"lu_table_template\s*\(\s*TIMING_DELAY_7x7ds1\s*\)\s*\{(.*?)\}", library, re.S)
        self.assertIsNotNone(template, "the kit's library has no TIMING_DELAY_7x7ds1")
        index = [float(value) for value in re.search(r'index_1\s*\(\s*"([^"]*)"', template[1])[1].split(",")]
        self.assertEqual(len(index), 7)
        self.assertEqual(index[-1], bench.SLOW_SLEW)
        thresholds = {name: float(value) for name, value in re.findall(r"(slew_(?:lower|upper)_threshold_pct_(?:rise|fall))\s*:\s*([\d.]+)", library)}
        self.assertEqual(set(thresholds.values()) - {20.0, 80.0}, set(), thresholds)
        self.assertEqual(len(thresholds), 4, thresholds)

        corner = {"name": "a", "process": "ss", "vdd": 1.08, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs"}
        text = bench.deck(corner, Path("cell.spice"), bench.kit_folder(), bench.SLOW)
        seen = {}
        for source in ("vd", "vclk", "vreset"):
            points = re.search(rf"(?m)^{source} \S+ 0 pwl\((.*)\)$", text)[1].split()
            times = [float(value.rstrip("n")) for value in points[0::2]]
            volts = [float(value) for value in points[1::2]]
            seen[source] = [0.6 * (times[at + 1] - times[at]) for at in range(len(times) - 1) if volts[at] != volts[at + 1]]
        for source in ("vd", "vclk"):
            self.assertEqual(len(seen[source]), 5)
            for slew in seen[source]:
                self.assertAlmostEqual(slew, bench.SLOW_SLEW, delta=1e-3)
        self.assertTrue(all(abs(slew - 0.6 * bench.EDGE) < 1e-3 for slew in seen["vreset"]))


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
        self.assertNotRegex(output, r"\d~")

    def test_schematic_passes_at_the_slow_corner(self):
        print(f"  the schematic at {SLOW}, with every node on its rail after each slow-edge write")
        status, output = run_bench("--corner", SLOW)
        print(output.strip().splitlines()[-1])
        self.assertEqual(status, 0, output)
        self.assertIn(f"{SLOW} slow: {len(bench.SLOW_CHECKS)} checks of Q, 0 wrong, 0 node samples off their rail", output)
        self.assertNotIn("WRONG", output)
        self.assertNotRegex(output, r"\d~")

    def test_q_from_the_wrong_slave_node_fails(self):
        print("  a copy with Q inverted from s0 instead of s1")
        schematic = planted("dfrh_q_from_s0")
        status, output = run_bench("--corner", TYPICAL, "--schematic", str(schematic))
        print(output.strip().splitlines()[-1])
        self.assertEqual(status, 1, output)
        self.assertIn("WRONG", output)

    def test_slave_on_the_wrong_clock_phase_fails(self):
        print("  a copy whose slave is written while CLK is low")
        status, output = run_bench("--corner", TYPICAL, "--schematic", str(planted("dfrh_slave_clock_swapped")))
        print(output.strip().splitlines()[-1])
        self.assertEqual(status, 1, output)
        self.assertRegex(output, r"while CLK is low, Q holds: .*WRONG")

    def test_a_missing_node_fails(self):
        print("  a copy without the node m3 breaks a rule and cannot be sampled")
        schematic = planted("dfrh_node_m3_renamed")
        status, output = run_bench("--corner", TYPICAL, "--schematic", str(schematic))
        print(output.strip().splitlines()[-1])
        self.assertEqual(status, 1, output)
        self.assertIn("every storage node on a diffusion, missing m3: BROKEN", output)
        self.assertRegex(output, r"\b2 failed runs")
        self.assertIn("Error", output)

    def test_a_weak_master_write_fails_with_slow_edges(self):
        print(f"  a copy whose master write PMOS are 0.30 um, at {SLOW} with the slowest slew")
        status, output = run_bench("--corner", SLOW, "--schematic", str(planted("dfrh_weak_master_write")))
        print(output.strip().splitlines()[-1])
        self.assertEqual(status, 1, output)
        self.assertRegex(output, rf"{SLOW} slow +\d+\.\d+ ns  slow D fall writes 0 into the master, CLK low: .*master 0101: .*~")
        self.assertNotRegex(output, rf"{SLOW} slow: \d+ checks of Q, 0 wrong, 0 node samples")

    def test_unknown_corner_missing_or_garbled_schematic_fail(self):
        print("  an unknown corner, a missing schematic and a garbled one each fail before ngspice runs")
        status, output = run_bench("--corner", "none")
        self.assertEqual(status, 2, output)
        status, output = run_bench("--corner", TYPICAL, "--schematic", "cells/none.spice")
        self.assertEqual(status, 2, output)
        garbled = written((ROOT / bench.SCHEMATIC).read_text().replace(f".ends {bench.CELL}\n", ""), "garbled.spice")
        status, output = run_bench("--corner", TYPICAL, "--schematic", str(garbled))
        self.assertEqual(status, 2, output)
        self.assertIn("no complete .subckt", output)
        self.assertNotIn("running ngspice", output)


if __name__ == "__main__":
    unittest.main()
