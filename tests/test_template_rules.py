"""Row template rules tests"""

import random
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "tests" / "template_rules.py"
TECH = ROOT / "tech"
BUILD_GDS = ROOT / "build" / "gds"
BUILD_LEF = ROOT / "build" / "lef"
CELLS = ("opril_inv_2", "opril_tap", "opril_fill")
CHECKS = ("outline", "DR1", "DR2", "reach", "pins")
FINDING = re.compile(r"^(\S+): (PASS|FAIL|ERROR) (\w+): (.*)$")
WORST = re.compile(r"worst distance (\S+) um at x = (\S+)")

with open(TECH / "template.toml", "rb") as stream:
    TEMPLATE = tomllib.load(stream)
with open(TECH / "sg13g2.toml", "rb") as stream:
    LAYERS = tomllib.load(stream)["layers"]

BAND_LOW, BAND_HIGH = TEMPLATE["bands"]["tie_band"]
HEIGHT = TEMPLATE["site"]["height"]
RAIL = TEMPLATE["rails"]["width"]
REACH = TEMPLATE["straps"]["reach"]


class Result:
    def __init__(self, completed):
        self.code = completed.returncode
        self.output = completed.stdout + completed.stderr
        self.findings = []
        for line in completed.stdout.splitlines():
            match = FINDING.match(line)
            if match:
                self.findings.append(match.groups())

    def statuses(self, cell, check):
        return {status for name, status, label, _ in self.findings if name == cell and label == check}

    def texts(self, cell, check):
        return [text for name, _, label, text in self.findings if name == cell and label == check]

    def worst(self, cell):
        for text in self.texts(cell, "reach"):
            match = WORST.search(text)
            if match:
                return float(match.group(1)), float(match.group(2))
        return None


def run_check(cells, gds=BUILD_GDS, lef=BUILD_LEF, tech=TECH):
    command = [sys.executable, str(CHECK), "--tech", str(tech), "--gds", str(gds), "--lef", str(lef), *cells]
    result = Result(subprocess.run(command, cwd=ROOT, capture_output=True, text=True))
    for line in result.output.splitlines():
        if not line.startswith(tuple(f"{cell}: reading" for cell in cells)):
            print(f"    {line}")
    return result


def to_dbu(value, dbu=0.001):
    return round(value / dbu)


def copy_views(cell, folder):
    shutil.copy(BUILD_GDS / f"{cell}.gds", folder / f"{cell}.gds")
    shutil.copy(BUILD_LEF / f"{cell}.lef", folder / f"{cell}.lef")


def edit_layout(folder, cell, edit):
    path = folder / f"{cell}.gds"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    edit(layout, top, layers)
    layout.write(str(path))


def band_contacts(layout, top, layers):
    low, high = to_dbu(BAND_LOW, layout.dbu), to_dbu(BAND_HIGH, layout.dbu)
    return [shape for shape in top.shapes(layers["Cont"]).each()
            if shape.bbox().bottom >= low and shape.bbox().top <= high]


def edit_lef(folder, cell, edit):
    path = folder / f"{cell}.lef"
    path.write_text(edit(path.read_text()))


def pin_rect_lines(text):
    pin = None
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif pin and words == ["END", pin]:
            pin = None
        elif pin and words[:1] == ["RECT"]:
            yield index, pin, [float(value) for value in words[1:5]]


def draw_cell(folder, name, width, straps, loose=()):
    """Draw a row cell with a tie band, strapped contacts at the given x centres, and its LEF."""
    dbu = 0.001
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    layer = {key: layout.layer(*pair) for key, pair in LAYERS.items()}
    half_rail = RAIL / 2
    middle = (BAND_LOW + BAND_HIGH) / 2

    def box(key, x0, y0, x1, y1):
        top.shapes(layer[key]).insert(db.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1)))

    # draw outline, rails and band
    box("prBoundary", 0, 0, width, HEIGHT)
    box("Metal1", 0, -half_rail, width, half_rail)
    box("Metal1", 0, HEIGHT - half_rail, width, HEIGHT + half_rail)
    box("Activ", 0, BAND_LOW, width, BAND_HIGH)

    # draw strapped and loose contacts
    for centre in straps:
        box("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        box("Metal1", centre - 0.08, middle - 0.13, centre + 0.08, HEIGHT)
    for centre in loose:
        box("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        box("Metal1", centre - 0.08, middle - 0.13, centre + 0.08, middle + 0.13)
    layout.write(str(folder / f"{name}.gds"))

    straps_text = "".join(
        f"                RECT {centre - 0.08:.3f} {middle - 0.13:.3f} {centre + 0.08:.3f} {HEIGHT} ;\n"
        for centre in straps)
    (folder / f"{name}.lef").write_text(
        "VERSION 5.8 ;\n"
        f"MACRO {name}\n"
        "    CLASS CORE ;\n"
        "    ORIGIN 0 0 ;\n"
        f"    SIZE {width} BY {HEIGHT} ;\n"
        "    PIN VDD\n"
        "        DIRECTION INOUT ;\n"
        "        USE POWER ;\n"
        "        PORT\n"
        "            LAYER Metal1 ;\n"
        f"                RECT 0 {HEIGHT - half_rail:.3f} {width} {HEIGHT + half_rail:.3f} ;\n"
        f"{straps_text}"
        "        END\n"
        "    END VDD\n"
        "    PIN VSS\n"
        "        DIRECTION INOUT ;\n"
        "        USE GROUND ;\n"
        "        PORT\n"
        "            LAYER Metal1 ;\n"
        f"                RECT 0 {-half_rail:.3f} {width} {half_rail:.3f} ;\n"
        "        END\n"
        "    END VSS\n"
        f"END {name}\n"
        "END LIBRARY\n")


class CheckCase(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="template_rules_"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def announce(self, text):
        print(f"\n  check: {text}")

    def assertPassed(self, result, cell):
        self.assertEqual(result.code, 0, result.output)
        for check in CHECKS:
            self.assertEqual(result.statuses(cell, check), {"PASS"}, f"{check}\n{result.output}")

    def assertFailed(self, result, cell, check):
        self.assertEqual(result.code, 1, result.output)
        self.assertIn("FAIL", result.statuses(cell, check), result.output)

    def assertCannotRun(self, result, cell, check, words):
        self.assertEqual(result.code, 2, result.output)
        self.assertEqual(result.statuses(cell, check), {"ERROR"}, result.output)
        self.assertTrue(any(words in text for text in result.texts(cell, check)), result.output)


class GeneratedCellTest(CheckCase):
    def test_generated_cells_pass(self):
        self.announce("the generated cells in build/ keep every template rule")
        result = run_check(CELLS)
        for cell in CELLS:
            with self.subTest(cell=cell):
                self.assertPassed(result, cell)


class BandPolyTest(CheckCase):
    def plant_poly(self, bottom, top_edge):
        cell = "opril_inv_2"
        copy_views(cell, self.folder)

        def edit(layout, top, layers):
            left = top.bbox_per_layer(layers["GatPoly"]).left
            top.shapes(layers["GatPoly"]).insert(db.Box(left, to_dbu(bottom), left + to_dbu(0.13), to_dbu(top_edge)))

        edit_layout(self.folder, cell, edit)
        return run_check([cell], self.folder, self.folder)

    def test_poly_into_band_bottom_fails(self):
        self.announce("GatPoly 5 nm into the tie band from below fails DR1")
        self.assertFailed(self.plant_poly(BAND_LOW - 0.2, BAND_LOW + 0.005), "opril_inv_2", "DR1")

    def test_poly_into_band_top_fails(self):
        self.announce("GatPoly 5 nm into the tie band from above fails DR1")
        self.assertFailed(self.plant_poly(BAND_HIGH - 0.005, BAND_HIGH + 0.2), "opril_inv_2", "DR1")

    def test_poly_touching_band_bottom_passes(self):
        self.announce("GatPoly ending on the lower band edge passes")
        self.assertPassed(self.plant_poly(BAND_LOW - 0.2, BAND_LOW), "opril_inv_2")

    def test_poly_touching_band_top_passes(self):
        self.announce("GatPoly starting on the upper band edge passes")
        self.assertPassed(self.plant_poly(BAND_HIGH, BAND_HIGH + 0.2), "opril_inv_2")


class BandContactTest(CheckCase):
    def test_band_contact_removed_fails(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                self.announce(f"{cell} without its band contact fails DR2 and reach")
                folder = self.folder / cell
                folder.mkdir()
                copy_views(cell, folder)

                def edit(layout, top, layers):
                    contacts = band_contacts(layout, top, layers)
                    self.assertTrue(contacts, "no band contact to remove")
                    for shape in contacts:
                        top.shapes(layers["Cont"]).erase(shape)

                edit_layout(folder, cell, edit)
                result = run_check([cell], folder, folder)
                self.assertFailed(result, cell, "DR2")
                self.assertIn("FAIL", result.statuses(cell, "reach"))

    def test_strap_cut_fails(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                self.announce(f"{cell} with a gap in the Metal1 strap above the band contact fails DR2")
                folder = self.folder / cell
                folder.mkdir()
                copy_views(cell, folder)

                # open a 0.15 um gap across the strap 0.05 um above each band contact
                def edit(layout, top, layers):
                    metal = db.Region(top.shapes(layers["Metal1"]))
                    for shape in band_contacts(layout, top, layers):
                        contact = shape.bbox()
                        metal -= db.Region(db.Box(contact.left - to_dbu(0.1), contact.top + to_dbu(0.05),
                                                  contact.right + to_dbu(0.1), contact.top + to_dbu(0.2)))
                    top.shapes(layers["Metal1"]).clear()
                    top.shapes(layers["Metal1"]).insert(metal)

                edit_layout(folder, cell, edit)
                result = run_check([cell], folder, folder)
                self.assertFailed(result, cell, "DR2")
                self.assertIn("FAIL", result.statuses(cell, "reach"))


class ReachTest(CheckCase):
    def reach(self, name, width, straps, loose=()):
        draw_cell(self.folder, name, width, straps, loose)
        return run_check([name], self.folder, self.folder)

    def assertWorst(self, result, name, distance, where):
        worst = result.worst(name)
        self.assertIsNotNone(worst, result.output)
        self.assertAlmostEqual(worst[0], distance, places=4)
        self.assertAlmostEqual(worst[1], where, places=4)

    def test_far_edge_at_reach_passes(self):
        self.announce(f"one strap, far edge exactly {REACH} um from it, passes")
        result = self.reach("reach_edge", 0.24 + REACH, [0.24])
        self.assertPassed(result, "reach_edge")
        self.assertWorst(result, "reach_edge", REACH, 0.24 + REACH)

    def test_far_edge_beyond_reach_fails(self):
        self.announce("one strap, far edge 5 nm beyond reach, fails")
        result = self.reach("reach_over", 0.24 + REACH + 0.005, [0.24])
        self.assertFailed(result, "reach_over", "reach")
        self.assertWorst(result, "reach_over", REACH + 0.005, 0.24 + REACH + 0.005)

    def test_worse_gap_on_left(self):
        self.announce("two straps, the wider gap at the left edge, at reach then 5 nm beyond")
        result = self.reach("reach_left", REACH + 1.24, [REACH, REACH + 1.0])
        self.assertPassed(result, "reach_left")
        self.assertWorst(result, "reach_left", REACH, 0.0)
        result = self.reach("reach_left_over", REACH + 1.245, [REACH + 0.005, REACH + 1.005])
        self.assertFailed(result, "reach_left_over", "reach")
        self.assertWorst(result, "reach_left_over", REACH + 0.005, 0.0)

    def test_worse_gap_on_right(self):
        self.announce("two straps, the wider gap at the right edge, at reach then 5 nm beyond")
        result = self.reach("reach_right", 1.24 + REACH, [0.24, 1.24])
        self.assertPassed(result, "reach_right")
        self.assertWorst(result, "reach_right", REACH, 1.24 + REACH)
        result = self.reach("reach_right_over", 1.245 + REACH, [0.24, 1.24])
        self.assertFailed(result, "reach_right_over", "reach")
        self.assertWorst(result, "reach_right_over", REACH + 0.005, 1.245 + REACH)

    def test_worse_gap_between_straps(self):
        self.announce("three straps with unequal gaps between them, the wider gap first then last")
        wide = 2 * (REACH + 0.005)
        result = self.reach("reach_gap_first", 0.24 + wide + 2.0 + 0.24, [0.24, 0.24 + wide, 2.24 + wide])
        self.assertFailed(result, "reach_gap_first", "reach")
        self.assertWorst(result, "reach_gap_first", REACH + 0.005, 0.24 + wide / 2)
        result = self.reach("reach_gap_last", 0.24 + 2.0 + wide + 0.24, [0.24, 2.24, 2.24 + wide])
        self.assertFailed(result, "reach_gap_last", "reach")
        self.assertWorst(result, "reach_gap_last", REACH + 0.005, 2.24 + wide / 2)
        result = self.reach("reach_gap_at", 0.24 + 2 * REACH + 0.24, [0.24, 0.24 + 2 * REACH])
        self.assertPassed(result, "reach_gap_at")
        self.assertWorst(result, "reach_gap_at", REACH, 0.24 + REACH)

    def test_loose_contact_does_not_count(self):
        self.announce("a band contact without a strap near the far edge gives no reach")
        width = 0.24 + REACH + 0.005
        result = self.reach("reach_loose", width, [0.24], loose=[width - 0.24])
        self.assertFailed(result, "reach_loose", "DR2")
        self.assertFailed(result, "reach_loose", "reach")
        self.assertWorst(result, "reach_loose", REACH + 0.005, width)


class PinTest(CheckCase):
    def test_generated_pins_pass(self):
        self.announce("signal pins of opril_inv_2 sit on signal tracks")
        copy_views("opril_inv_2", self.folder)
        result = run_check(["opril_inv_2"], self.folder, self.folder)
        self.assertPassed(result, "opril_inv_2")

    def test_pin_moved_up_fails(self):
        cell = "opril_inv_2"
        text = (BUILD_LEF / f"{cell}.lef").read_text()
        bars = {}
        for index, pin, (x0, y0, x1, y1) in pin_rect_lines(text):
            if pin not in ("VDD", "VSS") and x1 - x0 > y1 - y0:
                bars.setdefault(pin, index)
        self.assertTrue(bars, "no horizontal signal pin rect in the LEF")
        for pin, index in bars.items():
            with self.subTest(pin=pin):
                self.announce(f"pin {pin} bar moved up by 5 nm fails")
                folder = self.folder / pin
                folder.mkdir()
                copy_views(cell, folder)

                def edit(lef):
                    lines = lef.splitlines()
                    words = lines[index].split()
                    x0, y0, x1, y1 = (float(value) for value in words[1:5])
                    lines[index] = f"                RECT {x0} {y0 + 0.005:.3f} {x1} {y1 + 0.005:.3f} ;"
                    return "\n".join(lines) + "\n"

                edit_lef(folder, cell, edit)
                self.assertFailed(run_check([cell], folder, folder), cell, "pins")


class InputTest(CheckCase):
    cell = "opril_inv_2"

    def test_missing_gds(self):
        self.announce("a missing GDS cannot be checked")
        shutil.copy(BUILD_LEF / f"{self.cell}.lef", self.folder)
        result = run_check([self.cell], self.folder, self.folder)
        for check in ("outline", "DR1", "DR2", "reach"):
            self.assertCannotRun(result, self.cell, check, "not found")

    def test_garbled_gds(self):
        self.announce("a GDS of random bytes cannot be checked")
        copy_views(self.cell, self.folder)
        noise = random.Random(7)
        (self.folder / f"{self.cell}.gds").write_bytes(bytes(noise.randrange(256) for _ in range(4096)))
        result = run_check([self.cell], self.folder, self.folder)
        for check in ("outline", "DR1", "DR2", "reach"):
            self.assertCannotRun(result, self.cell, check, "cannot read GDS")

    def test_gds_without_cell(self):
        self.announce("a GDS that holds another cell cannot be checked")
        copy_views(self.cell, self.folder)
        shutil.copy(BUILD_GDS / "opril_fill.gds", self.folder / f"{self.cell}.gds")
        result = run_check([self.cell], self.folder, self.folder)
        self.assertCannotRun(result, self.cell, "DR1", f"has no cell {self.cell}")

    def test_missing_lef(self):
        self.announce("a missing LEF cannot be checked")
        shutil.copy(BUILD_GDS / f"{self.cell}.gds", self.folder)
        result = run_check([self.cell], self.folder, self.folder)
        for check in ("outline", "pins"):
            self.assertCannotRun(result, self.cell, check, "not found")

    def test_lef_without_macro(self):
        self.announce("a LEF without the cell's MACRO cannot be checked")
        copy_views(self.cell, self.folder)
        edit_lef(self.folder, self.cell, lambda text: re.sub(rf"\b{self.cell}\b", "opril_other", text))
        result = run_check([self.cell], self.folder, self.folder)
        self.assertCannotRun(result, self.cell, "pins", f"no MACRO {self.cell}")

    def test_garbled_rect(self):
        text = (BUILD_LEF / f"{self.cell}.lef").read_text()
        firsts = {}
        for index, pin, _ in pin_rect_lines(text):
            firsts.setdefault(pin, index)
        for pin, index in firsts.items():
            with self.subTest(pin=pin):
                self.announce(f"a garbled RECT line in pin {pin} cannot be checked")
                folder = self.folder / pin
                folder.mkdir()
                copy_views(self.cell, folder)

                def edit(lef):
                    lines = lef.splitlines()
                    lines[index] = lines[index].replace(".", ".x", 1)
                    return "\n".join(lines) + "\n"

                edit_lef(folder, self.cell, edit)
                result = run_check([self.cell], folder, folder)
                self.assertCannotRun(result, self.cell, "pins", "cannot parse RECT")

    def test_unknown_pin_statement(self):
        self.announce("an unknown statement inside a PIN cannot be checked")
        copy_views(self.cell, self.folder)
        edit_lef(self.folder, self.cell, lambda text: text.replace("USE SIGNAL ;", "USE SIGNAL ;\n        SIGNALNET A ;", 1))
        result = run_check([self.cell], self.folder, self.folder)
        self.assertCannotRun(result, self.cell, "pins", "cannot parse line")

    def test_missing_template_key(self):
        self.announce("a template without straps.reach cannot be checked")
        tech = self.folder / "tech"
        shutil.copytree(TECH, tech)
        template = tech / "template.toml"
        template.write_text(re.sub(r"(?m)^reach\s*=.*$", "", template.read_text()))
        result = run_check([self.cell], tech=tech)
        self.assertCannotRun(result, self.cell, "reach", "template not loaded")
        self.assertIn("missing key straps.reach", result.output)

    def test_missing_layer_key(self):
        self.announce("a layer table without Cont cannot be checked")
        tech = self.folder / "tech"
        shutil.copytree(TECH, tech)
        layers = tech / "sg13g2.toml"
        layers.write_text(re.sub(r"(?m)^Cont\s*=.*$", "", layers.read_text()))
        result = run_check([self.cell], tech=tech)
        self.assertCannotRun(result, self.cell, "DR2", "template not loaded")
        self.assertIn("missing key layers.Cont", result.output)


if __name__ == "__main__":
    unittest.main()
