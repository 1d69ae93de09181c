#!/usr/bin/env python3
"""Pin access on the Metal2 grid"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAST_POINTS = 2
SUPPLY_USES = ("POWER", "GROUND")
RULE_NAMES = ("M1.b", "M2.b", "V1.a", "V1.b", "V1.c", "V1.c1", "M2.c", "M2.c1")
HEADER_STATEMENTS = ("VERSION", "BUSBITCHARS", "DIVIDERCHAR")
UNIT_STATEMENTS = ("TIME", "CAPACITANCE", "RESISTANCE", "POWER", "CURRENT", "VOLTAGE", "DATABASE", "FREQUENCY")
SITE_STATEMENTS = ("CLASS", "SYMMETRY", "SIZE")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)")


class InputError(Exception):
    pass


@dataclass
class Rules:
    metal1_space: int
    metal2_space: int
    via_width: int
    via_space: int
    metal1_side: int
    metal1_end: int
    metal2_side: int
    metal2_end: int
    site_name: str
    site_width: int
    site_height: int
    pitch: int
    layers: frozenset


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def grown(self, dx, dy):
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def holds(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1

    def gap_squared(self, other):
        dx = max(0, other.x0 - self.x1, self.x0 - other.x1)
        dy = max(0, other.y0 - self.y1, self.y0 - other.y1)
        return dx * dx + dy * dy


@dataclass(frozen=True)
class Shape:
    layer: str
    rect: Rect
    owner: str
    line: int


@dataclass
class Pin:
    name: str
    line: int
    use: str = None
    shapes: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    line: int
    kind: str = None
    size: tuple = None
    site: str = None
    pins: list = field(default_factory=list)
    obstructions: list = field(default_factory=list)


@dataclass
class Site:
    name: str
    line: int
    size: tuple = None


@dataclass
class Candidate:
    x: int
    y: int
    problems: list


def microns(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def nanometres(value):
    """A length in um as a whole number of nm, or None when it is off the 1 nm grid."""
    try:
        scaled = Decimal(str(value)) * 1000
    except InvalidOperation:
        return None
    if not scaled.is_finite() or scaled != scaled.to_integral_value():
        return None
    return int(scaled)


# rule file and template
def load_rules(tech):
    def read(path):
        try:
            return tomllib.loads(path.read_text())
        except OSError as exc:
            raise InputError(f"{path}: cannot read: {exc.strerror}")
        except tomllib.TOMLDecodeError as exc:
            raise InputError(f"{path}: not TOML: {exc}")

    def length(path, where, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise InputError(f"{path}: {where} is not a number")
        nm = nanometres(value)
        if nm is None or nm <= 0:
            raise InputError(f"{path}: {where} = {value} is not a positive length on the 1 nm grid")
        return nm

    rule_path = tech / "sg13g2.toml"
    rule_file = read(rule_path)
    values = {}
    for name in RULE_NAMES:
        entry = rule_file.get("rules", {}).get(name)
        if not isinstance(entry, dict) or "value" not in entry:
            raise InputError(f"{rule_path}: no rule {name}")
        values[name] = length(rule_path, f"rule {name}", entry["value"])
    layers = rule_file.get("layers")
    if not isinstance(layers, dict) or not {"Metal1", "Metal2", "Via1"} <= layers.keys():
        raise InputError(f"{rule_path}: the layers table does not name Metal1, Metal2 and Via1")

    template_path = tech / "template.toml"
    template = read(template_path)
    site = template.get("site", {})
    tracks = template.get("tracks", {})
    for table, key, where in ((site, "name", "site name"), (site, "width", "site width"), (site, "height", "site height"),
                              (tracks, "pitch", "track pitch")):
        if key not in table:
            raise InputError(f"{template_path}: no {where}")

    # The cut is centred on a grid point, so an odd width in nm would put its edges off the grid.
    if values["V1.a"] % 2:
        raise InputError(f"{rule_path}: V1.a of {values['V1.a']} nm cannot be centred on a 1 nm grid point")

    return Rules(
        metal1_space=values["M1.b"],
        metal2_space=values["M2.b"],
        via_width=values["V1.a"],
        via_space=values["V1.b"],
        metal1_side=values["V1.c"],
        metal1_end=values["V1.c1"],
        metal2_side=values["M2.c"],
        metal2_end=values["M2.c1"],
        site_name=str(site["name"]),
        site_width=length(template_path, "site width", site["width"]),
        site_height=length(template_path, "site height", site["height"]),
        pitch=length(template_path, "track pitch", tracks["pitch"]),
        layers=frozenset(layers),
    )


# LEF reader
class Reader:
    def __init__(self, path, rules):
        self.path = path
        self.rules = rules
        try:
            text = path.read_text(encoding="ascii")
        except OSError as exc:
            raise InputError(f"{path}: cannot read: {exc.strerror}")
        except UnicodeDecodeError as exc:
            raise InputError(f"{path}: not ASCII text: {exc.reason} at byte {exc.start}")
        self.lines = text.splitlines()
        self.index = 0
        self.number = 0

    def fail(self, text, number=None):
        raise InputError(f"{self.path}:{number or self.number}: {text}")

    def next(self, inside):
        """The words of the next statement, with a glued semicolon split off; fails at the end of the file."""
        while self.index < len(self.lines):
            self.index += 1
            self.number = self.index
            text = self.lines[self.index - 1].split("#", 1)[0]
            words = []
            for word in text.split():
                if word.endswith(";") and word != ";":
                    words += [word[:-1], ";"]
                else:
                    words.append(word)
            if words:
                if ";" in words[:-1]:
                    self.fail("more than one statement on a line")
                return words
        if inside is None:
            return None
        self.fail(f"the file ends inside {inside}", len(self.lines))

    def statement(self, words, least=1, most=None):
        """The words of a statement that ends in a semicolon, without it."""
        if words[-1] != ";":
            self.fail(f"{words[0]} does not end with ';'")
        body = words[:-1]
        if len(body) < least or (most is not None and len(body) > most):
            self.fail(f"{words[0]} with {len(body) - 1} values")
        return body

    def length(self, word):
        nm = nanometres(word) if NUMBER.fullmatch(word) else None
        if nm is None:
            self.fail(f"'{word}' is not a length on the 1 nm grid")
        return nm

    def size(self, words):
        body = self.statement(words, 4, 4)
        if body[2] != "BY":
            self.fail("SIZE is not of the form SIZE width BY height")
        width, height = self.length(body[1]), self.length(body[3])
        if width <= 0 or height <= 0:
            self.fail(f"SIZE {body[1]} BY {body[3]} is not a positive size")
        return width, height

    def library(self):
        macros, sites = [], []
        ended = False
        while (words := self.next(None)) is not None:
            if ended:
                self.fail(f"{words[0]} after END LIBRARY")
            keyword = words[0]
            if keyword in HEADER_STATEMENTS:
                self.statement(words, 2, 2)
            elif words == ["UNITS"]:
                self.units()
            elif keyword == "SITE" and len(words) == 2:
                sites.append(self.site(words[1]))
            elif keyword == "MACRO" and len(words) == 2:
                macros.append(self.macro(words[1]))
            elif words == ["END", "LIBRARY"]:
                ended = True
            else:
                self.fail(f"'{' '.join(words)}' is not a statement this check reads")
        return macros, sites

    def units(self):
        opened = self.number
        while (words := self.next(f"UNITS opened at line {opened}")) != ["END", "UNITS"]:
            if words[0] not in UNIT_STATEMENTS:
                self.fail(f"'{' '.join(words)}' is not a statement this check reads in UNITS")
            body = self.statement(words, 3, 3)
            if not NUMBER.fullmatch(body[2]):
                self.fail(f"'{body[2]}' is not a number")

    def site(self, name):
        site = Site(name, self.number)
        while (words := self.next(f"SITE {name} opened at line {site.line}")) != ["END", name]:
            if words[0] not in SITE_STATEMENTS:
                self.fail(f"'{' '.join(words)}' is not a statement this check reads in SITE")
            if words[0] == "SIZE":
                site.size = self.size(words)
            else:
                self.statement(words, 2)
        return site

    def macro(self, name):
        macro = Macro(name, self.number)
        inside = f"MACRO {name} opened at line {macro.line}"
        names = set()
        while (words := self.next(inside)) != ["END", name]:
            keyword = words[0]
            if keyword == "CLASS":
                macro.kind = self.statement(words, 2, 3)[1]
            elif keyword == "FOREIGN":
                self.statement(words, 2, 5)
            elif keyword == "ORIGIN":
                body = self.statement(words, 3, 3)
                if (self.length(body[1]), self.length(body[2])) != (0, 0):
                    self.fail(f"ORIGIN {body[1]} {body[2]}, and only ORIGIN 0 0 is read")
            elif keyword == "SIZE":
                if macro.size is not None:
                    self.fail(f"a second SIZE in MACRO {name}")
                macro.size = self.size(words)
            elif keyword == "SYMMETRY":
                body = self.statement(words, 2, 4)
                if not set(body[1:]) <= {"X", "Y", "R90"}:
                    self.fail(f"SYMMETRY {' '.join(body[1:])} is not a LEF symmetry")
            elif keyword == "SITE":
                macro.site = self.statement(words, 2, 2)[1]
            elif keyword == "PIN" and len(words) == 2:
                if words[1] in names:
                    self.fail(f"a second PIN {words[1]} in MACRO {name}")
                names.add(words[1])
                macro.pins.append(self.pin(words[1]))
            elif words == ["OBS"]:
                macro.obstructions += self.geometry("OBS", "OBS")
            elif keyword == "END":
                self.fail(f"'{' '.join(words)}' does not close MACRO {name}")
            else:
                self.fail(f"'{' '.join(words)}' is not a statement this check reads in MACRO")
        return macro

    def pin(self, name):
        pin = Pin(name, self.number)
        inside = f"PIN {name} opened at line {pin.line}"
        while (words := self.next(inside)) != ["END", name]:
            keyword = words[0]
            if keyword == "USE":
                pin.use = self.statement(words, 2, 2)[1]
            elif keyword in ("DIRECTION", "SHAPE") or keyword.startswith("ANTENNA"):
                self.statement(words, 2)
            elif words == ["PORT"]:
                pin.shapes += self.geometry("PORT", f"pin {name}")
            elif keyword == "END":
                self.fail(f"'{' '.join(words)}' does not close PIN {name}")
            else:
                self.fail(f"'{' '.join(words)}' is not a statement this check reads in PIN")
        return pin

    def geometry(self, block, owner):
        shapes = []
        layer = None
        inside = f"{block} opened at line {self.number}"
        while (words := self.next(inside)) != ["END"]:
            keyword = words[0]
            if keyword == "LAYER":
                layer = self.statement(words, 2, 2)[1]
                if layer not in self.rules.layers:
                    self.fail(f"LAYER {layer} is not a layer of the rule file")
            elif keyword == "RECT":
                body = self.statement(words)
                if len(body) != 5:
                    self.fail(f"RECT with {len(body) - 1} numbers, not 4")
                if layer is None:
                    self.fail(f"RECT before any LAYER in {block}")
                x0, y0, x1, y1 = (self.length(word) for word in body[1:])
                if x0 == x1 or y0 == y1:
                    self.fail("RECT of no area")
                rect = Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
                shapes.append(Shape(layer, rect, owner, self.number))
            else:
                self.fail(f"'{' '.join(words)}' is not a statement this check reads in {block}")
        return shapes


# access points
def check_macro(path, macro, rules):
    """Raise on a macro whose grid cannot be found; otherwise the candidates of each signal pin."""
    def fail(text, number=macro.line):
        raise InputError(f"{path}:{number}: {text}")

    if macro.size is None:
        fail(f"MACRO {macro.name} has no SIZE")
    if macro.site != rules.site_name:
        fail(f"MACRO {macro.name} is on site {macro.site or 'none'}, not on {rules.site_name}, so its Metal2 grid is unknown")
    width, height = macro.size
    if width % rules.site_width:
        fail(f"MACRO {macro.name} is {microns(width)} um wide, not a whole number of {microns(rules.site_width)} um sites")
    if height % rules.pitch:
        fail(f"MACRO {macro.name} is {microns(height)} um high, not a whole number of {microns(rules.pitch)} um tracks")

    every = [shape for pin in macro.pins for shape in pin.shapes] + macro.obstructions
    metal2 = [shape for shape in every if shape.layer == "Metal2"]
    vias = [shape for shape in every if shape.layer == "Via1"]
    grid = [rules.site_width * k for k in range(1, width // rules.site_width)]
    tracks = [rules.pitch * j for j in range(height // rules.pitch + 1)]
    half = rules.via_width // 2

    results = []
    for pin in macro.pins:
        if pin.use in SUPPLY_USES:
            continue
        own = [shape.rect for shape in pin.shapes if shape.layer == "Metal1"]
        if not own:
            fail(f"PIN {pin.name} has no Metal1 shape", pin.line)
        others = [shape for shape in every if shape.layer == "Metal1" and shape.owner != f"pin {pin.name}"]

        candidates = []
        for x in grid:
            for y in tracks:
                if not any(rect.holds(x, y) for rect in own):
                    continue
                cut = Rect(x - half, y - half, x + half, y + half)
                problems = []

                # Metal1 landing, either way round
                landings = [(rules.metal1_side, rules.metal1_end), (rules.metal1_end, rules.metal1_side)]
                blocked = [nearest(cut.grown(dx, dy), others, rules.metal1_space) for dx, dy in landings]
                if all(blocked):
                    text = ", and ".join(f"{microns(2 * half + 2 * dx)} by {microns(2 * half + 2 * dy)} {block}"
                                        for (dx, dy), block in zip(landings, blocked))
                    problems.append(f"Metal1 landing {text}, under M1.b {microns(rules.metal1_space)}")

                # Metal2 landing for vertical Metal2
                block = nearest(cut.grown(rules.metal2_side, rules.metal2_end), metal2, rules.metal2_space)
                if block:
                    problems.append(f"Metal2 landing {block}, under M2.b {microns(rules.metal2_space)}")

                # Via1 cuts in the cell
                block = nearest(cut, vias, rules.via_space)
                if block:
                    problems.append(f"Via1 cut {block}, under V1.b {microns(rules.via_space)}")

                candidates.append(Candidate(x, y, problems))
        results.append((pin, candidates))
    return results


def nearest(rect, shapes, space):
    """The closest of the shapes nearer than space to rect, described, or None when all clear."""
    close = [(rect.gap_squared(shape.rect), shape.line, shape) for shape in shapes]
    close = [item for item in close if item[0] < space * space]
    if not close:
        return None
    gap, _, shape = min(close, key=lambda item: item[:2])
    return f"is {microns(round(gap ** 0.5))} um from {shape.owner} {shape.layer} (line {shape.line})"


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def describe(points):
    columns = sorted({point.x for point in points})
    groups = ", ".join(f"(x {microns(x)}; y {' '.join(microns(point.y) for point in points if point.x == x)})"
                       for x in columns)
    return f"{counted(len(points), 'point')} on {counted(len(columns), 'track')}" + (f" {groups}" if groups else "")


def main():
    parser = argparse.ArgumentParser(description="Count the Via1 access points of every signal pin on the Metal2 grid.")
    parser.add_argument("lef", nargs="+", type=Path, help="cell or site LEF file")
    parser.add_argument("--tech", type=Path, default=ROOT / "tech", help="folder of sg13g2.toml and template.toml")
    args = parser.parse_args()

    try:
        rules = load_rules(args.tech)
    except InputError as exc:
        print(f"ERROR {exc}", flush=True)
        print("pin_access: ERROR, the rules cannot be read", flush=True)
        return 2
    print(f"pin_access: Metal2 grid {microns(rules.site_width)} um, Metal1 tracks {microns(rules.pitch)} um, "
          f"M1.b {microns(rules.metal1_space)}, M2.b {microns(rules.metal2_space)}, V1.b {microns(rules.via_space)}",
          flush=True)

    errors, failures, counts = [], [], []
    macro_count = 0
    for path in args.lef:
        # read and check the whole file before printing its pins
        try:
            macros, sites = Reader(path, rules).library()
            cores = [macro for macro in macros if (macro.kind or "").upper() == "CORE"]
            for site in sites:
                if site.name == rules.site_name and site.size != (rules.site_width, rules.site_height):
                    size = "no SIZE" if site.size is None else f"{microns(site.size[0])} by {microns(site.size[1])}"
                    raise InputError(f"{path}:{site.line}: SITE {site.name} has {size}, not "
                                     f"{microns(rules.site_width)} by {microns(rules.site_height)} as the template")
            if not cores and (macros or not sites):
                raise InputError(f"{path}: no MACRO of CLASS CORE")
            results = [(macro, check_macro(path, macro, rules)) for macro in cores]
        except InputError as exc:
            errors.append(str(exc))
            print(f"ERROR {exc}", flush=True)
            continue

        # report each pin
        if not macros:
            print(f"{path}: site {', '.join(site.name for site in sites)}, no macros", flush=True)
        for macro in macros:
            if macro not in cores:
                print(f"{macro.name}: CLASS {macro.kind or 'none'}, not a core cell, not checked", flush=True)
        for macro, pins in results:
            macro_count += 1
            if not pins:
                print(f"{macro.name}: no signal pins", flush=True)
            for pin, candidates in pins:
                points = [candidate for candidate in candidates if not candidate.problems]
                counts.append((len(points), macro.name, pin.name))
                line = f"{macro.name} {pin.name}: {describe(points)}"
                if len(points) < LEAST_POINTS:
                    failures.append(f"{macro.name} {pin.name}")
                    print(f"FAIL {line}, fewer than {LEAST_POINTS}", flush=True)
                else:
                    print(line, flush=True)
                if not candidates:
                    print("    no grid point on its Metal1", flush=True)
                for candidate in candidates:
                    for problem in candidate.problems:
                        print(f"    lost x {microns(candidate.x)} y {microns(candidate.y)}: {problem}", flush=True)

    # summary
    print(f"pin_access: {counted(len(args.lef), 'file')}, {counted(macro_count, 'core macro')}, "
          f"{counted(len(counts), 'signal pin')}", flush=True)
    if counts:
        least = min(count for count, _, _ in counts)
        named = ", ".join(f"{macro} {pin}" for count, macro, pin in counts if count == least)
        print(f"pin_access: least {counted(least, 'access point')}, on {named}", flush=True)
    if errors:
        print(f"pin_access: ERROR, {counted(len(errors), 'file')} not checked", flush=True)
        return 2
    if failures:
        print(f"pin_access: FAIL, {counted(len(failures), 'signal pin')} with fewer than {LEAST_POINTS} access points: "
              f"{', '.join(failures)}", flush=True)
        return 1
    if not counts:
        print("pin_access: PASS, the files hold no signal pins", flush=True)
    else:
        print(f"pin_access: PASS, every signal pin has at least {LEAST_POINTS} access points", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
