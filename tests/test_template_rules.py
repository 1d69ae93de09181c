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
CHECKS = ("outline", "DR1", "DR2", "straps", "pins")
FINDING = re.compile(r"^(\S+): (PASS|FAIL|ERROR) (\w+): (.*)$")
SIDE = re.compile(r"^(left|right) side: \w+ band contact \w+ (\S+) um from the cell side, at x = (\S+)")
GAP = re.compile(r"^gaps: greatest gap (\S+) um between band contacts, from x = (\S+) to (\S+) ")

with open(TECH / "template.toml", "rb") as stream:
    TEMPLATE = tomllib.load(stream)
with open(TECH / "sg13g2.toml", "rb") as stream:
    KIT = tomllib.load(stream)
LAYERS = KIT["layers"]

BAND_LOW, BAND_HIGH = TEMPLATE["bands"]["tie_band"]
HEIGHT = TEMPLATE["site"]["height"]
RAIL = TEMPLATE["rails"]["width"]
LU_D = KIT["rules"]["LU.d"]["value"]
CONTACT = KIT["rules"]["Cnt.a"]["value"]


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

    def sides(self, cell):
        found = {}
        for text in self.texts(cell, "DR2"):
            match = SIDE.match(text)
            if match:
                found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
        return found

    def gap(self, cell):
        for text in self.texts(cell, "DR2"):
            match = GAP.match(text)
            if match:
                return tuple(float(value) for value in match.groups())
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


def draw_cell(folder, name, width, contacts, straps=(), band=None, extra=None):
    """Draw a row cell with rails, a tie band, band contacts at the given left edges, and its LEF."""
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
    for x0, x1 in band or [(0, width)]:
        box("Activ", x0, BAND_LOW, x1, BAND_HIGH)

    # draw contacts, their landings and straps
    for left in contacts:
        box("Cont", left, middle - CONTACT / 2, left + CONTACT, middle + CONTACT / 2)
        box("Metal1", left, middle - CONTACT / 2 - 0.05, left + CONTACT, middle + CONTACT / 2 + 0.05)
    for left in straps:
        box("Metal1", left, middle, left + CONTACT, HEIGHT)
    if extra:
        extra(box)
    layout.write(str(folder / f"{name}.gds"))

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
    def edit_generated(self, cell, edit):
        folder = self.folder / cell
        folder.mkdir()
        copy_views(cell, folder)
        edit_layout(folder, cell, edit)
        return run_check([cell], folder, folder)

    def cut_straps(self, bottom, top_edge):
        def edit(layout, top, layers):
            contacts = band_contacts(layout, top, layers)
            self.assertTrue(contacts, "no band contact under a strap")
            metal = db.Region(top.shapes(layers["Metal1"]))
            # take in a strap that leaves the contact's Metal1 beside it, as the track model may draw one
            for shape in contacts:
                contact = shape.bbox()
                metal -= db.Region(db.Box(contact.left - to_dbu(0.25), to_dbu(bottom),
                                          contact.right + to_dbu(0.25), to_dbu(top_edge)))
            top.shapes(layers["Metal1"]).clear()
            top.shapes(layers["Metal1"]).insert(metal)
        return edit

    def test_band_contact_removed_fails(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                self.announce(f"{cell} without its band contact fails DR2")

                def edit(layout, top, layers):
                    contacts = band_contacts(layout, top, layers)
                    self.assertTrue(contacts, "no band contact to remove")
                    for shape in contacts:
                        top.shapes(layers["Cont"]).erase(shape)

                result = self.edit_generated(cell, edit)
                self.assertFailed(result, cell, "DR2")
                self.assertTrue(any("no Cont lies on the N+ Activ" in text for text in result.texts(cell, "DR2")),
                                result.output)

    def test_strap_cut_at_band_passes(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                self.announce(f"{cell} with its strap cut just above the band keeps an unstrapped contact and passes")
                result = self.edit_generated(cell, self.cut_straps(BAND_HIGH, BAND_HIGH + 0.15))
                self.assertPassed(result, cell)
                self.assertTrue(any(text.startswith("0 of 1 band contacts strapped")
                                    for text in result.texts(cell, "straps")), result.output)

    def test_stub_to_the_pad_row_fails_and_short_of_it_passes(self):
        pad_row = TEMPLATE["tracks"]["pmos_gate"] * TEMPLATE["tracks"]["pitch"]
        for cell in CELLS:
            with self.subTest(cell=cell):
                self.announce(f"{cell} with a stub to the PMOS pad row's centre line fails, and 0.01 um short of it passes")
                result = self.edit_generated(cell, self.cut_straps(pad_row, pad_row + 0.15))
                self.assertFailed(result, cell, "straps")
                shutil.rmtree(self.folder / cell)
                result = self.edit_generated(cell, self.cut_straps(pad_row - 0.01, pad_row + 0.14))
                self.assertPassed(result, cell)

    def test_strap_cut_above_band_fails(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                self.announce(f"{cell} with its strap cut 0.35 um above the band leaves a stub off VDD and fails")
                result = self.edit_generated(cell, self.cut_straps(BAND_HIGH + 0.35, BAND_HIGH + 0.5))
                self.assertFailed(result, cell, "straps")
                self.assertEqual(result.statuses(cell, "DR2"), {"PASS"}, result.output)


class SpacingTest(CheckCase):
    def spacing(self, name, width, contacts, **options):
        draw_cell(self.folder, name, width, contacts, **options)
        return run_check([name], self.folder, self.folder)

    def assertSide(self, result, name, side, distance, where):
        found = result.sides(name).get(side)
        self.assertIsNotNone(found, result.output)
        self.assertAlmostEqual(found[0], distance, places=3)
        self.assertAlmostEqual(found[1], where, places=3)

    def assertGap(self, result, name, distance, start, stop):
        found = result.gap(name)
        self.assertIsNotNone(found, result.output)
        for value, expected in zip(found, (distance, start, stop)):
            self.assertAlmostEqual(value, expected, places=3)

    def test_gap_at_limit_passes(self):
        self.announce(f"two band contacts {2 * LU_D:.2f} um apart pass")
        second = 1.0 + CONTACT + 2 * LU_D
        result = self.spacing("gap_at", second + CONTACT + 1.0, [1.0, second])
        self.assertPassed(result, "gap_at")
        self.assertGap(result, "gap_at", 2 * LU_D, 1.0 + CONTACT, second)

    def test_gap_over_limit_fails(self):
        self.announce(f"two band contacts {2 * LU_D + 0.01:.2f} um apart fail")
        second = 1.0 + CONTACT + 2 * LU_D + 0.01
        result = self.spacing("gap_over", second + CONTACT + 1.0, [1.0, second])
        self.assertFailed(result, "gap_over", "DR2")
        self.assertGap(result, "gap_over", 2 * LU_D + 0.01, 1.0 + CONTACT, second)

    def test_left_side(self):
        self.announce(f"first band contact {LU_D:.2f} um from the left side passes, 10 nm more fails")
        result = self.spacing("left_at", LU_D + CONTACT + 1.0, [LU_D])
        self.assertPassed(result, "left_at")
        self.assertSide(result, "left_at", "left", LU_D, LU_D)
        result = self.spacing("left_over", LU_D + 0.01 + CONTACT + 1.0, [LU_D + 0.01])
        self.assertFailed(result, "left_over", "DR2")
        self.assertSide(result, "left_over", "left", LU_D + 0.01, LU_D + 0.01)

    def test_right_side(self):
        self.announce(f"last band contact {LU_D:.2f} um from the right side passes, 10 nm more fails")
        result = self.spacing("right_at", 1.0 + CONTACT + LU_D, [1.0])
        self.assertPassed(result, "right_at")
        self.assertSide(result, "right_at", "right", LU_D, 1.0 + CONTACT)
        result = self.spacing("right_over", 1.0 + CONTACT + LU_D + 0.01, [1.0])
        self.assertFailed(result, "right_over", "DR2")
        self.assertSide(result, "right_over", "right", LU_D + 0.01, 1.0 + CONTACT)

    def test_greatest_gap_is_judged(self):
        for wide, narrow, passes in ((2 * LU_D + 0.01, 3.0, False), (2 * LU_D, 2 * LU_D - 0.01, True)):
            for order in ("first", "last"):
                with self.subTest(wide=wide, narrow=narrow, order=order):
                    self.announce(f"gaps of {wide:.2f} and {narrow:.2f} um, the wider {order}")
                    gaps = (wide, narrow) if order == "first" else (narrow, wide)
                    contacts = [1.0]
                    for gap in gaps:
                        contacts.append(contacts[-1] + CONTACT + gap)
                    name = f"gaps_{'pass' if passes else 'fail'}_{order}"
                    result = self.spacing(name, contacts[-1] + CONTACT + 1.0, contacts)
                    if passes:
                        self.assertPassed(result, name)
                    else:
                        self.assertFailed(result, name, "DR2")
                    start = contacts[0] + CONTACT if order == "first" else contacts[1] + CONTACT
                    self.assertGap(result, name, wide, start, start + wide)

    def test_no_band_contact_fails(self):
        self.announce("a cell without any band contact fails DR2")
        result = self.spacing("no_contact", 4.8, [])
        self.assertFailed(result, "no_contact", "DR2")

    def test_contacts_without_straps_pass(self):
        self.announce("band contacts without any strap pass")
        result = self.spacing("unstrapped", 14.4, [1.0, 7.0, 13.0])
        self.assertPassed(result, "unstrapped")
        self.assertIn("0 of 3 band contacts strapped to the VDD rail, none required",
                      result.texts("unstrapped", "straps"))

    def test_band_gap_fails(self):
        self.announce("a tie band whose N+ Activ is broken fails, though its contacts are spaced well")
        result = self.spacing("band_gap", 4.8, [1.0, 3.0], band=[(0, 2.0), (2.3, 4.8)])
        self.assertFailed(result, "band_gap", "DR2")
        self.assertTrue(any(text.startswith("the tie band has no N+ Activ at (2.000")
                            for text in result.texts("band_gap", "DR2")), result.output)

    def test_contact_under_psd_does_not_count(self):
        self.announce("a band contact under pSD is not on N+ Activ and gives no reach")
        far = 1.0 + CONTACT + 2 * LU_D

        def implant(box):
            box("pSD", far - 0.2, BAND_LOW - 0.1, far + CONTACT + 0.2, BAND_HIGH + 0.1)

        result = self.spacing("implanted", far + CONTACT + 1.0, [1.0, far], extra=implant)
        self.assertFailed(result, "implanted", "DR2")
        self.assertSide(result, "implanted", "right", far, 1.0 + CONTACT)


class StrapTest(CheckCase):
    def strap(self, name, extra=None, straps=()):
        draw_cell(self.folder, name, 4.8, [1.0], straps=straps, extra=extra)
        return run_check([name], self.folder, self.folder)

    def test_metal1_strap_passes(self):
        self.announce("a Metal1 strap from the band contact to the VDD rail passes")
        result = self.strap("strap_metal1", straps=[1.0])
        self.assertPassed(result, "strap_metal1")
        self.assertIn("1 of 1 band contacts strapped to the VDD rail, at x = 1.080",
                      result.texts("strap_metal1", "straps"))

    def test_metal1_strap_short_of_rail_fails(self):
        self.announce("a Metal1 strap that stops 0.4 um below the VDD rail fails")

        def dangle(box):
            box("Metal1", 1.0, 2.1, 1.0 + CONTACT, HEIGHT - RAIL / 2 - 0.4)

        self.assertFailed(self.strap("strap_short", dangle), "strap_short", "straps")

    def test_strap_to_vss_fails(self):
        self.announce("a Metal1 strap from the band contact down to the VSS rail fails")

        def down(box):
            box("Metal1", 1.0, 0.0, 1.0 + CONTACT, 2.1)

        self.assertFailed(self.strap("strap_vss", down), "strap_vss", "straps")

    def metal2_strap(self, upper_via):
        def draw(box):
            box("Via1", 1.0, 2.02, 1.0 + CONTACT, 2.18)
            box("Metal2", 1.0, 1.97, 1.0 + CONTACT, HEIGHT)
            if upper_via:
                box("Via1", 1.0, HEIGHT - 0.15, 1.0 + CONTACT, HEIGHT + 0.01)
        return draw

    def test_metal2_strap_passes(self):
        self.announce("a Metal2 strap with a Via1 at each end passes")
        result = self.strap("strap_metal2", self.metal2_strap(True))
        self.assertPassed(result, "strap_metal2")
        self.assertIn("1 of 1 band contacts strapped to the VDD rail, at x = 1.080",
                      result.texts("strap_metal2", "straps"))

    def test_metal2_strap_without_rail_via_fails(self):
        self.announce("a Metal2 strap without its Via1 on the VDD rail fails")
        result = self.strap("strap_open", self.metal2_strap(False))
        self.assertFailed(result, "strap_open", "straps")
        self.assertTrue(any("1 Via1, 1 Metal2 pieces" in text for text in result.texts("strap_open", "straps")),
                        result.output)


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
        for check in ("outline", "DR1", "DR2", "straps"):
            self.assertCannotRun(result, self.cell, check, "not found")

    def test_garbled_gds(self):
        self.announce("a GDS of random bytes cannot be checked")
        copy_views(self.cell, self.folder)
        noise = random.Random(7)
        (self.folder / f"{self.cell}.gds").write_bytes(bytes(noise.randrange(256) for _ in range(4096)))
        result = run_check([self.cell], self.folder, self.folder)
        for check in ("outline", "DR1", "DR2", "straps"):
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
        self.announce("a template without bands.tie_band cannot be checked")
        tech = self.folder / "tech"
        shutil.copytree(TECH, tech)
        template = tech / "template.toml"
        template.write_text(re.sub(r"(?m)^tie_band\s*=\s*\[.*$", "", template.read_text()))
        result = run_check([self.cell], tech=tech)
        self.assertCannotRun(result, self.cell, "DR2", "template not loaded")
        self.assertIn("missing key bands.tie_band", result.output)

    def test_missing_tie_rule(self):
        self.announce("a rule table without the value of LU.d cannot be checked")
        tech = self.folder / "tech"
        shutil.copytree(TECH, tech)
        layers = tech / "sg13g2.toml"
        text = layers.read_text()
        self.assertIn('[rules."LU.d"]\nvalue = ', text)
        layers.write_text(re.sub(r'(\[rules\."LU\.d"\]\n)value = .*\n', r"\1", text))
        result = run_check([self.cell], tech=tech)
        self.assertCannotRun(result, self.cell, "DR2", "template not loaded")
        self.assertIn("missing key rules.LU.d.value", result.output)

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
