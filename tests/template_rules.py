#!/usr/bin/env python3
"""Row template rules"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRACK_TOLERANCE = 0.001
LAYER_NAMES = ("Activ", "pSD", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "prBoundary")
SUPPLY_USES = ("POWER", "GROUND")
CHECKS = ("outline", "DR1", "DR2", "straps", "pins")


class CheckError(Exception):
    pass


@dataclass
class Template:
    height: float
    rail_width: float
    tie_band: tuple
    pitch: float
    first_signal: int
    last_signal: int
    pad_rows: tuple
    tie_reach: float
    layers: dict


@dataclass
class Pin:
    name: str
    use: str = None
    rects: list = field(default_factory=list)


@dataclass
class Abstract:
    width: float
    height: float
    pins: list


@dataclass
class Geometry:
    layout: db.Layout
    dbu: float
    boundary: db.Region
    activ: db.Region
    implant: db.Region
    poly: db.Region
    contacts: db.Region
    metal: db.Region
    vias: db.Region
    metal2: db.Region


# template and layer tables

def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as exc:
        raise CheckError(f"cannot read {path}: {exc.strerror}")
    except tomllib.TOMLDecodeError as exc:
        raise CheckError(f"cannot parse {path}: {exc}")


def lookup(table, path, *keys):
    value = table
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise CheckError(f"{path}: missing key {'.'.join(keys)}")
        value = value[key]
    return value


def numeric(value, path, name, kind=(int, float)):
    if isinstance(value, bool) or not isinstance(value, kind):
        raise CheckError(f"{path}: {name} is {value!r}, not a number of the expected kind")
    return value


def load_template(tech_dir):
    template_path = tech_dir / "template.toml"
    layer_path = tech_dir / "sg13g2.toml"
    template = load_toml(template_path)
    kit = load_toml(layer_path)

    def positive(*keys):
        value = numeric(lookup(template, template_path, *keys), template_path, ".".join(keys))
        if value <= 0:
            raise CheckError(f"{template_path}: {'.'.join(keys)} is {value}, must be positive")
        return value

    band = lookup(template, template_path, "bands", "tie_band")
    if not isinstance(band, list) or len(band) != 2:
        raise CheckError(f"{template_path}: bands.tie_band is {band!r}, not a pair")
    band = tuple(numeric(value, template_path, "bands.tie_band") for value in band)
    if band[0] >= band[1]:
        raise CheckError(f"{template_path}: bands.tie_band {list(band)} is empty")

    first = numeric(lookup(template, template_path, "tracks", "first_signal"),
                   template_path, "tracks.first_signal", int)
    last = numeric(lookup(template, template_path, "tracks", "last_signal"),
                  template_path, "tracks.last_signal", int)
    if first > last:
        raise CheckError(f"{template_path}: tracks.first_signal {first} is above tracks.last_signal {last}")
    pad_rows = tuple(numeric(lookup(template, template_path, "tracks", key), template_path, f"tracks.{key}", int)
                     for key in ("nmos_gate", "pmos_gate"))
    if pad_rows[0] >= pad_rows[1]:
        raise CheckError(f"{template_path}: tracks.nmos_gate {pad_rows[0]} is not below tracks.pmos_gate {pad_rows[1]}")

    layers = {}
    for name in LAYER_NAMES:
        pair = lookup(kit, layer_path, "layers", name)
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(part, int) and not isinstance(part, bool) for part in pair)):
            raise CheckError(f"{layer_path}: layers.{name} is {pair!r}, not [layer, datatype]")
        layers[name] = tuple(pair)

    tie_reach = numeric(lookup(kit, layer_path, "rules", "LU.d", "value"), layer_path, "rules.LU.d.value")
    if tie_reach <= 0:
        raise CheckError(f"{layer_path}: rules.LU.d.value is {tie_reach}, must be positive")

    return Template(
        height=positive("site", "height"),
        rail_width=positive("rails", "width"),
        tie_band=band,
        pitch=positive("tracks", "pitch"),
        first_signal=first,
        last_signal=last,
        pad_rows=pad_rows,
        tie_reach=tie_reach,
        layers=layers,
    )


# LEF abstract

def parse_rect(statement, path, line_number):
    match = re.fullmatch(rf"RECT ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ;", statement)
    if not match:
        raise CheckError(f"{path}:{line_number}: cannot parse RECT line '{statement}'")
    x0, y0, x1, y1 = (float(value) for value in match.groups())
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    if x0 == x1 or y0 == y1:
        raise CheckError(f"{path}:{line_number}: RECT has no area '{statement}'")
    return x0, y0, x1, y1


def parse_pin_line(pin, statement, state, path, line_number):
    words = statement.split()
    keyword = words[0]

    # parse port statements
    if state["port"]:
        if statement == "END":
            state["port"] = False
        elif keyword == "LAYER" and re.fullmatch(r"LAYER \S+ ;", statement):
            state["layer"] = words[1]
        elif keyword == "RECT":
            if state["layer"] is None:
                raise CheckError(f"{path}:{line_number}: RECT before any LAYER in PIN {pin.name}")
            pin.rects.append((state["layer"],) + parse_rect(statement, path, line_number))
        elif re.fullmatch(r"CLASS (NONE|CORE|BUMP) ;", statement):
            pass
        else:
            raise CheckError(f"{path}:{line_number}: cannot parse line in PIN {pin.name} port: '{statement}'")
        return False

    # parse pin statements
    if statement == "PORT":
        state["port"] = True
        state["layer"] = None
    elif statement == f"END {pin.name}":
        return True
    elif keyword == "USE" and re.fullmatch(r"USE (SIGNAL|ANALOG|POWER|GROUND|CLOCK) ;", statement):
        pin.use = words[1]
    elif re.fullmatch(r"DIRECTION (INPUT|OUTPUT( TRISTATE)?|INOUT|FEEDTHRU) ;", statement):
        pass
    elif re.fullmatch(r"SHAPE (ABUTMENT|RING|FEEDTHRU) ;", statement):
        pass
    elif re.fullmatch(rf"ANTENNA[A-Z]+ {NUMBER}( LAYER \S+)? ;", statement):
        pass
    else:
        raise CheckError(f"{path}:{line_number}: cannot parse line in PIN {pin.name}: '{statement}'")
    return False


def read_lef(path, cell):
    if not path.is_file():
        raise CheckError(f"LEF {path} not found")
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise CheckError(f"cannot read LEF {path}: {exc}")

    # find the macro
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == ["MACRO", cell]), None)
    if start is None:
        raise CheckError(f"LEF {path} has no MACRO {cell}")

    size = None
    pins = []
    pin = None
    state = {"port": False, "layer": None}
    in_obstruction = False
    for index in range(start + 1, len(lines)):
        line_number = index + 1
        statement = " ".join(lines[index].split("#", 1)[0].split())
        if not statement:
            continue

        if pin is not None:
            if parse_pin_line(pin, statement, state, path, line_number):
                pins.append(pin)
                pin = None
            continue

        if in_obstruction:
            in_obstruction = statement != "END"
            continue

        words = statement.split()
        if statement == f"END {cell}":
            if size is None:
                raise CheckError(f"{path}: MACRO {cell} has no SIZE")
            return Abstract(width=size[0], height=size[1], pins=pins)
        if words[0] == "PIN":
            if len(words) != 2:
                raise CheckError(f"{path}:{line_number}: cannot parse PIN line '{statement}'")
            pin = Pin(words[1])
            state = {"port": False, "layer": None}
        elif words[0] == "OBS" and len(words) == 1:
            in_obstruction = True
        elif words[0] == "SIZE":
            match = re.fullmatch(rf"SIZE ({NUMBER}) BY ({NUMBER}) ;", statement)
            if not match:
                raise CheckError(f"{path}:{line_number}: cannot parse SIZE line '{statement}'")
            size = tuple(float(value) for value in match.groups())
        elif words[0] == "ORIGIN":
            match = re.fullmatch(rf"ORIGIN ({NUMBER}) ({NUMBER}) ;", statement)
            if not match:
                raise CheckError(f"{path}:{line_number}: cannot parse ORIGIN line '{statement}'")
            if any(float(value) != 0 for value in match.groups()):
                raise CheckError(f"{path}:{line_number}: ORIGIN {' '.join(match.groups())} is not 0 0, "
                                 "so pin coordinates would not match the layout")
        elif words[0] in ("END", "MACRO"):
            raise CheckError(f"{path}:{line_number}: unexpected '{statement}' inside MACRO {cell}")

    where = f"PIN {pin.name}" if pin is not None else f"MACRO {cell}"
    raise CheckError(f"{path}: file ends inside {where}")


# GDS layout

def read_gds(path, cell, template):
    if not path.is_file():
        raise CheckError(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise CheckError(f"cannot read GDS {path}: {exc}")
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"GDS {path} has no cell {cell}")

    regions = {}
    for name in LAYER_NAMES:
        index = layout.find_layer(*template.layers[name])
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    # Contacts and vias are judged one shape at a time, so merging must not fuse neighbours.
    contacts = regions["Cont"]
    contacts.merged_semantics = False
    vias = regions["Via1"]
    vias.merged_semantics = False

    # Regions read from a layout refer back to it, so the layout is kept with them.
    return Geometry(
        layout=layout,
        dbu=layout.dbu,
        boundary=regions["prBoundary"],
        activ=regions["Activ"].merged(),
        implant=regions["pSD"].merged(),
        poly=regions["GatPoly"],
        contacts=contacts,
        metal=regions["Metal1"].merged(),
        vias=vias,
        metal2=regions["Metal2"].merged(),
    )


# checks

def um(value, dbu, digits=3):
    return f"{float(value) * dbu:.{digits}f}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)})"


def to_dbu(value, dbu):
    return round(value / dbu)


def cell_width(geometry):
    if geometry.boundary.is_empty():
        raise CheckError("GDS cell has no prBoundary shape, so the cell width is unknown")
    return geometry.boundary.bbox().right


def band_box(template, geometry):
    dbu = geometry.dbu
    return db.Box(0, to_dbu(template.tie_band[0], dbu), cell_width(geometry), to_dbu(template.tie_band[1], dbu))


def check_outline(template, geometry, abstract):
    dbu = geometry.dbu
    height = to_dbu(template.height, dbu)
    boundary = geometry.boundary.merged()
    if boundary.count() != 1 or not boundary.is_box():
        yield False, f"prBoundary is not a single rectangle ({boundary.count()} pieces)"
        return
    box = boundary.bbox()
    expected = db.Box(0, 0, box.right, height)
    if box != expected:
        yield False, f"prBoundary {box_text(box, dbu)} is not (0, 0; width, {template.height})"
        return
    size = (to_dbu(abstract.width, dbu), to_dbu(abstract.height, dbu))
    if size != (box.right, height):
        yield False, (f"LEF SIZE {abstract.width} BY {abstract.height} does not match "
                      f"prBoundary {um(box.right, dbu)} by {um(height, dbu)}")
        return
    yield True, f"{um(box.right, dbu)} by {um(height, dbu)} um, LEF SIZE matches prBoundary"


def check_band_poly(template, geometry):
    dbu = geometry.dbu
    band = band_box(template, geometry)
    overlap = (geometry.poly & db.Region(band)).merged()
    if overlap.is_empty():
        yield True, (f"no GatPoly overlaps the tie band (y {um(band.bottom, dbu)} to {um(band.top, dbu)}, "
                     f"{geometry.poly.count()} GatPoly shapes)")
        return
    for polygon in overlap.each():
        yield False, f"GatPoly overlaps the tie band at {box_text(polygon.bbox(), dbu)}"


def band_contacts(template, geometry):
    band = db.Region(band_box(template, geometry))
    activ = ((geometry.activ & band) - geometry.implant).merged()
    contacts = geometry.contacts.inside(activ)
    return activ, sorted(contacts.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def contact_spans(contacts):
    spans = []
    for polygon in contacts:
        box = polygon.bbox()
        if spans and box.left <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], box.right)
        else:
            spans.append([box.left, box.right])
    return spans


def greatest_gap(spans):
    gaps = [(right[0] - left[1], left[1], right[0]) for left, right in zip(spans, spans[1:])]
    return max(gaps, key=lambda gap: gap[0], default=None)


# The kit's deck finds LU.d by growing each Cont as a rectangle within its Activ, so
# distances run in x from contact edges. Sides at LU.d and gaps at twice LU.d keep
# every point of the band within LU.d in any abutment of such cells.
def check_band_contacts(template, geometry):
    dbu = geometry.dbu
    band = band_box(template, geometry)
    boundary = geometry.boundary.bbox()
    side = to_dbu(template.tie_reach, dbu)

    # find the N+ Activ of the band and its contacts
    activ, contacts = band_contacts(template, geometry)
    for polygon in (db.Region(band) - activ).each():
        yield False, f"the tie band has no N+ Activ at {box_text(polygon.bbox(), dbu)}"
    if not contacts:
        yield False, (f"no Cont lies on the N+ Activ of the tie band "
                      f"(y {um(band.bottom, dbu)} to {um(band.top, dbu)})")
        return

    # judge both sides
    spans = contact_spans(contacts)
    left = spans[0][0] - boundary.left
    yield left <= side, (f"left side: first band contact starts {um(left, dbu)} um from the cell side, "
                         f"at x = {um(spans[0][0], dbu)} (limit {um(side, dbu)})")
    right = boundary.right - spans[-1][1]
    yield right <= side, (f"right side: last band contact ends {um(right, dbu)} um from the cell side, "
                          f"at x = {um(spans[-1][1], dbu)} (limit {um(side, dbu)})")

    # judge the greatest gap
    gap = greatest_gap(spans)
    if gap is None:
        yield True, f"gaps: one band contact, at x = {um(spans[0][0], dbu)} to {um(spans[0][1], dbu)}"
        return
    distance, start, stop = gap
    yield distance <= 2 * side, (f"gaps: greatest gap {um(distance, dbu)} um between band contacts, "
                                 f"from x = {um(start, dbu)} to {um(stop, dbu)} "
                                 f"(limit {um(2 * side, dbu)}, {len(contacts)} contacts)")


def conductor_roots(geometry):
    lower = list(geometry.metal.each())
    upper = list(geometry.metal2.each())
    parent = list(range(len(lower) + len(upper)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # join the Metal1 and Metal2 pieces under each Via1
    landed = []
    for via in geometry.vias.each():
        shape = db.Region(via)
        joined = [index for index, piece in enumerate(lower + upper)
                  if not shape.overlapping(db.Region(piece)).is_empty()]
        for index in joined[1:]:
            parent[root(index)] = root(joined[0])
        landed += joined[:1]

    roots = [root(index) for index in range(len(parent))]
    vias = {}
    for index in landed:
        vias[roots[index]] = vias.get(roots[index], 0) + 1
    upper_count = {}
    for index in range(len(lower), len(parent)):
        upper_count[roots[index]] = upper_count.get(roots[index], 0) + 1
    return lower, roots[:len(lower)], vias, upper_count


# A band contact needs no strap. Metal1 on it that reaches the centre line of a gate pad
# row, or that carries a Via1, is a strap, and a strap must reach the VDD rail. The
# contact's own Metal1 may overhang the band to meet M1.d, but stays between the pad rows.
def check_straps(template, geometry):
    dbu = geometry.dbu
    width = cell_width(geometry)
    half_rail = to_dbu(template.rail_width / 2, dbu)
    height = to_dbu(template.height, dbu)
    rail = db.Region(db.Box(0, height - half_rail, width, height + half_rail))
    landing = (to_dbu(template.pad_rows[0] * template.pitch, dbu), to_dbu(template.pad_rows[1] * template.pitch, dbu))

    # find the VDD rail
    lower, roots, vias, upper_count = conductor_roots(geometry)
    supply = {roots[index] for index, piece in enumerate(lower)
              if not db.Region(piece).covering(rail).is_empty()}
    if not supply:
        yield False, f"Metal1 does not cover the VDD rail {box_text(rail.bbox(), dbu)}"
        return
    _, contacts = band_contacts(template, geometry)
    if not contacts:
        yield True, "no band contact, so no strap to judge"
        return

    # judge the conductor on each band contact
    strapped = []
    broken = 0
    for contact in contacts:
        shape = db.Region(contact)
        pieces = [index for index, piece in enumerate(lower) if not shape.overlapping(db.Region(piece)).is_empty()]
        groups = {roots[index] for index in pieces}
        if groups & supply:
            strapped.append(contact)
            continue
        extent = db.Box()
        for index in pieces:
            extent += lower[index].bbox()
        via_count = sum(vias.get(group, 0) for group in groups)
        if via_count == 0 and (extent.empty() or (extent.bottom > landing[0] and extent.top < landing[1])):
            continue
        broken += 1
        upper = sum(upper_count.get(group, 0) for group in groups)
        yield False, (f"band contact at {box_text(contact.bbox(), dbu)} has a strap that does not reach "
                      f"the VDD rail (Metal1 {box_text(extent, dbu)}, {via_count} Via1, {upper} Metal2 pieces)")
    if broken:
        return

    centres = ", ".join(um((contact.bbox().left + contact.bbox().right) / 2, dbu) for contact in strapped)
    summary = f"{len(strapped)} of {len(contacts)} band contacts strapped to the VDD rail"
    yield True, summary + (f", at x = {centres}" if strapped else ", none required")


def track_of(centre, template):
    track = round(centre / template.pitch)
    offset = abs(centre - track * template.pitch)
    if offset > TRACK_TOLERANCE + 1e-9:
        return None, f"y centre {centre:.4f} is {offset:.4f} um off the nearest track {track}"
    if not template.first_signal <= track <= template.last_signal:
        return None, (f"y centre {centre:.4f} is on track {track}, outside signal tracks "
                      f"{template.first_signal} to {template.last_signal}")
    return track, None


def check_pins(template, abstract):
    signal_pins = [pin for pin in abstract.pins if pin.use not in SUPPLY_USES]
    if not signal_pins:
        yield True, f"no signal pins, {len(abstract.pins)} supply pins only"
        return

    summary = []
    passed = True
    for pin in signal_pins:
        use = pin.use or "SIGNAL by default"
        bars = [rect for rect in pin.rects if rect[0] == "Metal1" and rect[3] - rect[1] > rect[4] - rect[2]]
        if not bars:
            passed = False
            yield False, f"pin {pin.name} (USE {use}) has no Metal1 RECT wider than tall"
            continue
        tracks = []
        for _, x0, y0, x1, y1 in bars:
            track, problem = track_of((y0 + y1) / 2, template)
            if problem:
                passed = False
                yield False, f"pin {pin.name} RECT {x0} {y0} {x1} {y1}: {problem}"
            else:
                tracks.append(str(track))
        if tracks:
            summary.append(f"{pin.name} on track {', '.join(tracks)}")
    if passed:
        yield True, "; ".join(summary)


# runner

class Report:
    def __init__(self):
        self.counts = {"PASS": 0, "FAIL": 0, "ERROR": 0}

    def line(self, cell, status, check, text):
        print(f"{cell}: {status} {check}: {text}", flush=True)

    def run(self, cell, check, findings):
        status = "FAIL"
        try:
            seen = False
            passed = True
            for ok, text in findings:
                seen = True
                passed = passed and ok
                self.line(cell, "PASS" if ok else "FAIL", check, text)
            if not seen:
                raise CheckError("check produced no finding")
            status = "PASS" if passed else "FAIL"
        except CheckError as exc:
            status = "ERROR"
            self.line(cell, status, check, f"cannot run, {exc}")
        except Exception as exc:
            status = "ERROR"
            self.line(cell, status, check, f"crashed, {type(exc).__name__}: {exc}")
        self.counts[status] += 1

    def skip(self, cell, checks, reason):
        for check in checks:
            self.counts["ERROR"] += 1
            self.line(cell, "ERROR", check, f"cannot run, {reason}")


def check_cell(cell, template, gds_dir, lef_dir, report):
    print(f"{cell}: reading {gds_dir / (cell + '.gds')} and {lef_dir / (cell + '.lef')}", flush=True)
    geometry = abstract = None
    gds_problem = lef_problem = None
    try:
        geometry = read_gds(gds_dir / f"{cell}.gds", cell, template)
    except CheckError as exc:
        gds_problem = str(exc)
    try:
        abstract = read_lef(lef_dir / f"{cell}.lef", cell)
    except CheckError as exc:
        lef_problem = str(exc)

    if geometry is None or abstract is None:
        report.skip(cell, ["outline"], gds_problem or lef_problem)
    else:
        report.run(cell, "outline", check_outline(template, geometry, abstract))

    if geometry is None:
        report.skip(cell, ["DR1", "DR2", "straps"], gds_problem)
    else:
        report.run(cell, "DR1", check_band_poly(template, geometry))
        report.run(cell, "DR2", check_band_contacts(template, geometry))
        report.run(cell, "straps", check_straps(template, geometry))

    if abstract is None:
        report.skip(cell, ["pins"], lef_problem)
    else:
        report.run(cell, "pins", check_pins(template, abstract))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check cells against the OPRIL row template rules.")
    parser.add_argument("--tech", type=Path, default=Path("tech"), help="folder with template.toml and sg13g2.toml")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder with CELL.gds")
    parser.add_argument("--lef", type=Path, default=Path("build/lef"), help="folder with CELL.lef")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)

    report = Report()
    try:
        template = load_template(args.tech)
    except CheckError as exc:
        print(f"template: ERROR cannot run, {exc}", flush=True)
        for cell in args.cells:
            report.skip(cell, CHECKS, "template not loaded")
        template = None

    if template is not None:
        for cell in args.cells:
            check_cell(cell, template, args.gds, args.lef, report)

    counts = report.counts
    print(f"template rules: {len(args.cells)} cells, {sum(counts.values())} checks, "
          f"{counts['PASS']} passed, {counts['FAIL']} failed, {counts['ERROR']} could not run", flush=True)
    if counts["ERROR"]:
        return 2
    if counts["FAIL"]:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
