"""Pin access test tests"""

import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

import pin_access  # noqa: E402

CHECK = ROOT / "tests" / "pin_access.py"
CASES = ROOT / "tests" / "cases" / "pin_access"
# the LEF of opril_inv_2 that `make` wrote at commit 5efe266, kept as a case for the hand calculation below
INVERTER = ROOT / "tests" / "cases" / "pin_access" / "opril_inv_2.lef"
TECH = ROOT / "tech"

KEPT = {(480, 1680), (480, 2100)}
LOST = {(480, 1680)}


def run_check(*arguments):
    command = [sys.executable, str(CHECK), *map(str, arguments)]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    for line in output.splitlines():
        print(f"    {line}")
    return completed.returncode, output


def points(path):
    """The access points of each signal pin, in nm, straight from the check's own functions."""
    rules = pin_access.load_rules(TECH)
    macros, _ = pin_access.Reader(path, rules).library()
    found = {}
    for macro in macros:
        for pin, candidates in pin_access.check_macro(path, macro, rules):
            found[pin.name] = {(point.x, point.y) for point in candidates if not point.problems}
    return found


def line_of(path, text):
    """The number of the first line that holds text, or of the last line when text is None."""
    if text is None:
        return len(path.read_text().splitlines())
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if text in line:
            return number
    raise AssertionError(f"no '{text}' in {path}")


class PinAccess(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="pin_access_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def announce(self, text):
        print(f"\n  {self._testMethodName}: {text}", flush=True)

    def variant(self, case, name, *edits):
        """A copy of a committed case with each (old, new) edit made exactly once."""
        text = (CASES / case).read_text()
        for old, new in edits:
            self.assertEqual(text.count(old), 1, f"'{old}' in {case}")
            text = text.replace(old, new)
        path = self.folder / name
        path.write_text(text)
        return path

    def assertPassed(self, code, output):
        self.assertEqual(code, 0, output)
        self.assertIn("pin_access: PASS", output)
        self.assertNotIn("FAIL", output)

    def assertFailed(self, code, output, *texts):
        self.assertEqual(code, 1, output)
        self.assertIn("pin_access: FAIL", output)
        for text in texts:
            self.assertIn(text, output)

    def assertRefused(self, code, output, *texts):
        self.assertEqual(code, 2, output)
        self.assertNotIn("pin_access: PASS", output)
        for text in texts:
            self.assertIn(text, output)

    # limits of each rule
    def check_pair(self, stem, lost_text):
        passing, failing = CASES / f"{stem}_pass.lef", CASES / f"{stem}_fail.lef"
        self.assertEqual(points(passing), {"A": KEPT})
        self.assertPassed(*run_check(passing))
        self.assertEqual(points(failing), {"A": LOST})
        self.assertFailed(*run_check(failing), "A: 1 point on 1 track (x 0.48; y 1.68), fewer than 2",
                          f"lost x 0.48 y 2.1: {lost_text}", "least 1 access point, on")

    def test_metal2_limit_in_x(self):
        self.announce("OBS Metal2 0.21 um and 0.20 um beside a Metal2 landing")
        self.check_pair("metal2_x", "Metal2 landing is 0.2 um from OBS Metal2")

    def test_metal2_limit_in_y(self):
        self.announce("OBS Metal2 0.21 um and 0.20 um above a Metal2 landing")
        self.check_pair("metal2_y", "Metal2 landing is 0.2 um from OBS Metal2")

    def test_metal2_on_next_track(self):
        self.announce("Metal2 along the next track, 0.175 um from the landing")
        path = CASES / "metal2_next_track.lef"
        self.assertEqual(points(path), {"A": LOST})
        self.assertFailed(*run_check(path), "lost x 0.48 y 2.1: Metal2 landing is 0.175 um from OBS Metal2")

    def test_metal1_limit_in_x(self):
        self.announce("VDD Metal1 0.18 um and 0.17 um beside the narrow landing")
        self.check_pair("metal1_x", "Metal1 landing 0.21 by 0.29 is 0.17 um from pin VDD Metal1 (line 38), "
                                    "and 0.29 by 0.21 is 0.13 um from pin VDD Metal1 (line 38), under M1.b 0.18")

    def test_metal1_limit_in_y(self):
        self.announce("OBS Metal1 0.18 um and 0.17 um above the wide landing")
        self.check_pair("metal1_y", "Metal1 landing 0.21 by 0.29 is 0.13 um from OBS Metal1 (line 48), "
                                    "and 0.29 by 0.21 is 0.17 um from OBS Metal1 (line 48), under M1.b 0.18")

    def test_via1_limit(self):
        self.announce("OBS Via1 0.22 um and 0.21 um from the access cut")
        self.check_pair("via1", "Via1 cut is 0.21 um from OBS Via1")

    def test_corner_gap_is_euclidean(self):
        self.announce("OBS Metal2 off a landing's corner by 0.15 um and 0.14 um in x and y")
        # The landing at (0.48, 2.10) has its corner at (0.58, 2.245). 0.15 um both ways is 0.212 um, which clears
        # M2.b, and 0.14 um both ways is 0.198 um, which does not. Either way the other point is 0.57 um below it.
        clear = self.variant("metal2_x_pass.lef", "corner_clear.lef", ("RECT 0.79 2 0.99 3 ;", "RECT 0.73 2.395 0.93 3 ;"))
        close = self.variant("metal2_x_pass.lef", "corner_close.lef", ("RECT 0.79 2 0.99 3 ;", "RECT 0.72 2.385 0.92 3 ;"))
        self.assertEqual(points(clear), {"A": KEPT})
        self.assertPassed(*run_check(clear))
        self.assertEqual(points(close), {"A": LOST})
        self.assertFailed(*run_check(close), "Metal2 landing is 0.198 um from OBS Metal2")

    def test_nearest_blocking_shape_is_named(self):
        self.announce("two OBS Metal2 wires under M2.b, in both orders")
        # The second wire, 0.175 um left of the landing at (0.48, 2.10), is nearer than the one 0.20 um right of it.
        near = "            RECT 0.005 2 0.205 3 ;\n"
        far = "            RECT 0.78 2 0.98 3 ;\n"
        for order, wires in (("far_first", far + near), ("near_first", near + far)):
            with self.subTest(order):
                path = self.variant("metal2_x_fail.lef", f"{order}.lef", (far, wires))
                number = line_of(path, "RECT 0.005 2 0.205 3")
                self.assertFailed(*run_check(path), f"Metal2 landing is 0.175 um from OBS Metal2 (line {number})")

    # counts
    def test_least_count_in_both_orders(self):
        self.announce("pins with 3 and 2 points, each order in the file")
        for name in ("unequal_ab.lef", "unequal_ba.lef"):
            with self.subTest(name):
                path = CASES / name
                self.assertEqual(points(path), {"A": {(480, 1680), (480, 2100), (480, 2520)}, "B": {(960, 1680), (960, 2100)}})
                code, output = run_check(path)
                self.assertPassed(code, output)
                self.assertIn("pin_access: least 2 access points, on case_unequal B\n", output)

    def test_least_count_across_files(self):
        self.announce("a failing pin in the first or the second file")
        for paths in ((CASES / "metal2_x_fail.lef", CASES / "unequal_ab.lef"), (CASES / "unequal_ba.lef", CASES / "metal2_x_fail.lef")):
            with self.subTest(paths[0].name):
                self.assertFailed(*run_check(*paths), "pin_access: least 1 access point, on case_metal2_x A\n",
                                  "fewer than 2 access points: case_metal2_x A\n")

    def test_side_lines_do_not_count(self):
        self.announce("a pin on the grid lines at x 0 and x 0.96")
        path = CASES / "side_lines.lef"
        self.assertEqual(points(path), {"A": {(480, 1680)}})
        self.assertFailed(*run_check(path), "FAIL case_side_lines A: 1 point on 1 track (x 0.48; y 1.68), fewer than 2")

    def test_pin_off_the_grid(self):
        self.announce("a pin between two grid lines")
        # The bar at x 0.56 to 0.88 lies between the grid lines x 0.48 and 0.96.
        path = self.variant("metal2_x_pass.lef", "off_grid.lef", ("RECT 0.4 1.6 0.56 2.18 ;", "RECT 0.56 1.6 0.88 2.18 ;"))
        self.assertEqual(points(path), {"A": set()})
        self.assertFailed(*run_check(path), "FAIL case_metal2_x A: 0 points on 0 tracks, fewer than 2\n    no grid point on its Metal1\n")

    def test_inverter_hand_calculation(self):
        """Points of opril_inv_2's LEF of commit 5efe266, worked out from its RECTs.

        The cell is 1.92 um wide, so the inner grid lines are x 0.48, 0.96 and 1.44, and the tracks are y = 0.42 j.
        Pin A is a bar at x 0.16 to 0.32, y 1.60 to 2.60, with stubs to x 0.58 at y 1.60 to 1.76 and 2.44 to 2.60.
        Only x 0.48 meets it, in the stubs, at y 1.68 and 2.52. At (0.48, 1.68) the 0.21 by 0.29 um Metal1 landing
        is x 0.375 to 0.585, y 1.535 to 1.825, 0.195 um below Y's bar at y 2.02 and 0.435 um above the VSS stub that
        ends at y 1.10. At (0.48, 2.52) it is y 2.375 to 2.665, 0.195 um above Y's bar (top 2.18) and 0.935 um
        below the VDD column from y 3.60. Both clear M1.b (0.18), and the cell has no Metal2 or Via1.
        Pin Y is a column at x 0.88 to 1.04, y 0.50 to 4.54, with a bar at y 2.02 to 2.18 from x 0.56. Only x 0.96
        meets it, on tracks 2 to 10 (y 0.84 to 4.20). The 0.29 by 0.21 um landing there is x 0.815 to 1.105, 0.19
        um from the VDD block at x 1.295 and 0.235 um from A's stubs (x 0.58). The landing on track 2 starts at y
        0.695 and the one on track 10 ends at y 4.345, both 0.475 um from a rail.
        A has 2 points and Y has 9.
        """
        self.announce("pins A and Y of opril_inv_2")
        self.assertEqual(points(INVERTER), {"A": {(480, 1680), (480, 2520)}, "Y": {(960, 420 * j) for j in range(2, 11)}})
        code, output = run_check(INVERTER)
        self.assertPassed(code, output)
        self.assertIn("opril_inv_2 A: 2 points on 1 track (x 0.48; y 1.68 2.52)\n", output)
        self.assertIn("opril_inv_2 Y: 9 points on 1 track (x 0.96; y 0.84 1.26 1.68 2.1 2.52 2.94 3.36 3.78 4.2)\n", output)
        self.assertIn("pin_access: least 2 access points, on opril_inv_2 A\n", output)

    def test_cells_without_signal_pins(self):
        self.announce("tap, fill and site LEFs")
        code, output = run_check(ROOT / "lef" / "opril_tap.lef", ROOT / "lef" / "opril_fill.lef", ROOT / "lef" / "opril_site.lef")
        self.assertPassed(code, output)
        self.assertIn("opril_tap: no signal pins", output)
        self.assertIn("site opril_core, no macros", output)
        self.assertIn("pin_access: PASS, the files hold no signal pins", output)

    # inputs that stop the check
    def test_no_files(self):
        self.announce("no argument")
        code, output = run_check()
        self.assertRefused(code, output, "the following arguments are required: lef")

    def test_missing_file(self):
        self.announce("a file that does not exist")
        path = self.folder / "none.lef"
        self.assertRefused(*run_check(path), f"ERROR {path}: cannot read")

    def test_bad_file_beside_a_good_one(self):
        self.announce("a missing file after a passing one")
        path = self.folder / "none.lef"
        code, output = run_check(CASES / "metal2_x_pass.lef", path)
        self.assertRefused(code, output, "case_metal2_x A: 2 points", f"ERROR {path}: cannot read",
                           "pin_access: ERROR, 1 file not checked")

    def test_refused_statements(self):
        self.announce("garbled and unknown statements")
        pin_line = "                RECT 0.4 1.6 0.56 2.18 ;\n"
        cases = {
            "garbled_rect": ((pin_line, "                RECT 0.4 1.6 0.56 ;\n"), "RECT 0.4 1.6 0.56 ;", "RECT with 3 numbers, not 4"),
            "long_rect": ((pin_line, "                RECT 0.4 1.6 0.56 2.18 3 ;\n"), "2.18 3 ;", "RECT with 5 numbers, not 4"),
            "word_in_rect": ((pin_line, "                RECT 0.4 1.6 0.56 top ;\n"), "0.56 top", "'top' is not a length"),
            "off_grid": ((pin_line, "                RECT 0.4 1.6 0.5605 2.18 ;\n"), "0.5605", "'0.5605' is not a length on the 1 nm grid"),
            "no_semicolon": ((pin_line, "                RECT 0.4 1.6 0.56 2.18\n"), "0.56 2.18", "RECT does not end with ';'"),
            "pin_statement": (("        USE SIGNAL ;\n", "        USE SIGNAL ;\n        NETEXPR \"VDD VDD!\" ;\n"), "NETEXPR",
                              "is not a statement this check reads in PIN"),
            "macro_statement": (("    SITE opril_core ;\n", "    SITE opril_core ;\n    PROPERTY height 5.04 ;\n"), "PROPERTY",
                                "is not a statement this check reads in MACRO"),
            "port_statement": ((pin_line, pin_line + "                POLYGON 0.4 1.6 0.56 1.6 0.56 2.18 ;\n"), "POLYGON",
                               "is not a statement this check reads in PORT"),
            "obs_statement": (("            RECT 0.79 2 0.99 3 ;\n", "            RECT 0.79 2 0.99 3 ;\n            VIA 0.48 2.1 via1 ;\n"),
                              "VIA 0.48", "is not a statement this check reads in OBS"),
            "rect_before_layer": (("            LAYER Metal1 ;\n                RECT 0.4", "                RECT 0.4"), "RECT 0.4 1.6",
                                  "RECT before any LAYER in PORT"),
            "unknown_layer": (("        LAYER Metal2 ;\n", "        LAYER metal2 ;\n"), "LAYER metal2", "LAYER metal2 is not a layer of the rule file"),
            "wrong_end": (("    END A\n", "    END B\n"), "END B", "'END B' does not close PIN A"),
            "cut_short": (("END case_metal2_x\nEND LIBRARY\n", ""), None, "the file ends inside MACRO case_metal2_x"),
            "origin": (("ORIGIN 0 0 ;", "ORIGIN 0.48 0 ;"), "ORIGIN", "only ORIGIN 0 0 is read"),
            "second_size": (("    SIZE 1.44 BY 5.04 ;\n", "    SIZE 1.44 BY 5.04 ;\n    SIZE 0.96 BY 5.04 ;\n"), "SIZE 0.96",
                            "a second SIZE in MACRO case_metal2_x"),
            "bad_size": (("SIZE 1.44 BY 5.04 ;", "SIZE 1.44 5.04 ;"), "SIZE 1.44 5.04", "SIZE with 2 values"),
            "top_level": (("DIVIDERCHAR \"/\" ;\n", "DIVIDERCHAR \"/\" ;\nNAMESCASESENSITIVE ON ;\n"), "NAMESCASESENSITIVE",
                          "is not a statement this check reads"),
        }
        for name, (edit, marker, message) in cases.items():
            with self.subTest(name):
                print(f"  {name}", flush=True)
                path = self.variant("metal2_x_pass.lef", f"{name}.lef", edit)
                number = line_of(path, marker)
                self.assertRefused(*run_check(path), f"ERROR {path}:{number}: ", message)

    def test_refused_macros(self):
        self.announce("macros whose grid or pins cannot be checked")
        cases = {
            "no_size": (("    SIZE 1.44 BY 5.04 ;\n", ""), "MACRO case_metal2_x", "MACRO case_metal2_x has no SIZE"),
            "no_site": (("    SITE opril_core ;\n", ""), "MACRO case_metal2_x", "is on site none, not on opril_core"),
            "other_site": (("SITE opril_core ;", "SITE nokit_core ;"), "MACRO case_metal2_x", "is on site nokit_core"),
            "part_site": (("SIZE 1.44 BY 5.04", "SIZE 1.2 BY 5.04"), "MACRO case_metal2_x",
                          "is 1.2 um wide, not a whole number of 0.48 um sites"),
            "part_track": (("SIZE 1.44 BY 5.04", "SIZE 1.44 BY 5.0"), "MACRO case_metal2_x",
                           "is 5 um high, not a whole number of 0.42 um tracks"),
            "no_metal1": (("            LAYER Metal1 ;\n                RECT 0.4", "            LAYER Metal2 ;\n                RECT 0.4"),
                          "PIN A", "PIN A has no Metal1 shape"),
        }
        for name, (edit, marker, message) in cases.items():
            with self.subTest(name):
                print(f"  {name}", flush=True)
                path = self.variant("metal2_x_pass.lef", f"{name}.lef", edit)
                number = line_of(path, marker)
                self.assertRefused(*run_check(path), f"ERROR {path}:{number}: ", message)

    def test_no_core_macro(self):
        self.announce("a block macro and an empty file")
        block = self.variant("metal2_x_pass.lef", "block.lef", ("CLASS CORE ;", "CLASS BLOCK ;"))
        empty = self.folder / "empty.lef"
        empty.write_text("# nothing\n")
        for path in (block, empty):
            with self.subTest(path.name):
                self.assertRefused(*run_check(path), f"ERROR {path}: no MACRO of CLASS CORE")

    def test_site_of_another_size(self):
        self.announce("a site LEF that disagrees with the template")
        path = self.folder / "site.lef"
        path.write_text((ROOT / "lef" / "opril_site.lef").read_text().replace("SIZE 0.48 BY 5.04", "SIZE 0.42 BY 5.04"))
        self.assertRefused(*run_check(path), "SITE opril_core has 0.42 by 5.04, not 0.48 by 5.04 as the template")

    def test_missing_rules(self):
        self.announce("a rule file or template without a value the check reads")
        text = (TECH / "sg13g2.toml").read_text()
        for rule in pin_access.RULE_NAMES:
            with self.subTest(rule):
                print(f"  {rule}", flush=True)
                tech = self.folder / rule
                shutil.copytree(TECH, tech)
                block = re.search(rf'\[rules\."{re.escape(rule)}"\]\nvalue = [^\n]*\n', text)
                self.assertIsNotNone(block, rule)
                (tech / "sg13g2.toml").write_text(text.replace(block.group(0), f'[rules."{rule}"]\n'))
                self.assertRefused(*run_check("--tech", tech, INVERTER), f"sg13g2.toml: no rule {rule}",
                                   "pin_access: ERROR, the rules cannot be read")
        template = (TECH / "template.toml").read_text()
        for line, what in (("pitch = 0.42\n", "track pitch"), ("width = 0.48\n", "site width")):
            with self.subTest(what):
                tech = self.folder / what.replace(" ", "_")
                shutil.copytree(TECH, tech)
                self.assertEqual(template.count(line), 1, line)
                (tech / "template.toml").write_text(template.replace(line, ""))
                self.assertRefused(*run_check("--tech", tech, INVERTER), f"template.toml: no {what}")
        with self.subTest("no folder"):
            self.assertRefused(*run_check("--tech", self.folder / "none", INVERTER), "sg13g2.toml: cannot read")


if __name__ == "__main__":
    unittest.main()
