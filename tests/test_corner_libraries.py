"""Corner library tests"""

import re
import os
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dfrh_function as bench  # noqa: E402

BUILD = ROOT / "build"
CELL, INPUT, OUTPUT = "opril_inv_2", "A", "Y"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PUNCTUATION = set("(){};:,")
TOKEN = re.compile(r'"[^"]*"|[(){};:,]|[^\s(){};:,"]+|"')
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Liberty prints six digits, so a figure copied from a run may be off by this much.
PRINTED = 1e-5

# The corners' input capacitances differ by about 4 %, so the second simulation must agree within 1 %.
AGREEMENT = 0.01
SETTLE_NS = 4.0

# The tie cells, and how closely an operating point of their own must give their Liberty leakage.
TIES = (("opril_tiehi", "L_HI", True), ("opril_tielo", "L_LO", False))
TIE_AGREEMENT = 0.02
END = "corner libraries: end of run"

# The kit's cell of the same function and drive as each cell; the kit's tie cells have no tables.
KIT_CELLS = {"opril_inv_2": "sg13g2_inv_2", "opril_buf_4": "sg13g2_buf_4", "opril_tiehi": "sg13g2_tiehi", "opril_tielo": "sg13g2_tielo"}
TABLE_GROUPS = {"timing": TABLES, "internal_power": ("rise_power", "fall_power")}


Failure = bench.Failure


# Liberty reading

def parse_liberty(text, where):
    """The top group as {kind, names, attributes, groups}; complex attributes and simple ones may lack their ';'."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = TOKEN.findall(text)
    if '"' in tokens:
        raise Failure(f"{where}: a string is not closed")

    def token(at):
        if at >= len(tokens):
            raise Failure(f"{where} ends inside a group")
        return tokens[at]

    def listed(open_at, owner):
        values, at, wanted = [], open_at + 1, True
        while True:
            word = token(at)
            if word == ")":
                if wanted and values:
                    raise Failure(f"{where}: {owner} has a missing value")
                return values, at + 1
            if word == ",":
                if wanted:
                    raise Failure(f"{where}: {owner} has a missing value")
                wanted = True
            elif word in PUNCTUATION or not wanted:
                raise Failure(f"{where}: the '(' after {owner} is not closed")
            else:
                values.append(word.strip('"'))
                wanted = False
            at += 1

    def group(at):
        kind = token(at)
        if token(at + 1) != "(":
            raise Failure(f"{where}: '(' expected after {kind}")
        names, at = listed(at + 1, kind)
        if token(at) != "{":
            raise Failure(f"{where}: '{{' expected after {kind}")
        found = {"kind": kind, "names": names, "attributes": [], "groups": []}
        at += 1
        while token(at) != "}":
            name, mark = token(at), token(at + 1)
            if name in PUNCTUATION:
                raise Failure(f"{where}: cannot read '{name} {mark}'")
            if mark == ":":
                value = token(at + 2)
                if value in PUNCTUATION:
                    raise Failure(f"{where}: {name} has no value")
                found["attributes"].append((name, value.strip('"')))
                at += 3
            elif mark == "(":
                values, after = listed(at + 1, name)
                if token(after) == "{":
                    inner, at = group(at)
                    found["groups"].append(inner)
                    continue
                if not values:
                    raise Failure(f"{where}: {name} has no value")
                found["attributes"].append((name, ", ".join(values)))
                at = after
            else:
                raise Failure(f"{where}: cannot read '{name} {mark}'")
            if at < len(tokens) and tokens[at] == ";":
                at += 1
        return found, at + 1

    top, at = group(0)
    if at != len(tokens):
        raise Failure(f"{where}: text after the library group")
    return top


def children(group, kind):
    return [inner for inner in group["groups"] if inner["kind"] == kind]


def child(group, kind, name, where):
    found = [inner for inner in children(group, kind) if inner["names"][:1] == [name]]
    if len(found) != 1:
        raise Failure(f"{where} has {len(found)} {kind} {name}, not 1")
    return found[0]


def attribute(group, key, where):
    found = [value for name, value in group["attributes"] if name == key]
    if len(found) != 1:
        raise Failure(f"{where} has {len(found)} {key}, not 1")
    return found[0]


def has(group, key):
    return any(name == key for name, _ in group["attributes"])


def number(group, key, where):
    text = attribute(group, key, where)
    try:
        return float(text)
    except ValueError:
        raise Failure(f"cannot read {key} = {text!r} in {where}")


def numbers(group, key, where):
    text = attribute(group, key, where)
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise Failure(f"cannot read {key} = {text!r} in {where}")


def load_library(corner, build=BUILD):
    path = build / "lib" / f"opril_{corner['name']}.lib"
    if not path.is_file():
        raise Failure(f"{path} is missing; make builds it")
    return parse_liberty(path.read_text(), path.name)


def kit_library(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{corner['name']}.lib"
    if not path.is_file():
        raise Failure(f"{path} is missing")
    return parse_liberty(path.read_text(), path.name)


def table_index(cell, where, name="index_2"):
    """The one index_1 or index_2 of every timing and power table of a cell, or None for a cell without tables."""
    found = set()
    for pin in children(cell, "pin"):
        for kind, tables in TABLE_GROUPS.items():
            for group in children(pin, kind):
                for table in tables:
                    for inner in children(group, table):
                        found.add(tuple(numbers(inner, name, f"{table} of {where}")))
    if len(found) > 1:
        raise Failure(f"the tables of {where} have {len(found)} {name} lists")
    return found.pop() if found else None


def max_capacitances(cell, where):
    """max_capacitance of each output pin that states one."""
    return {pin["names"][0]: number(pin, "max_capacitance", where) for pin in children(cell, "pin") if has(pin, "max_capacitance")}


def crossing(loads, slower, limit):
    """The last load, or the load at which the slower transition first passes the limit, interpolated between the loads around it."""
    for k in range(1, len(loads)):
        if slower[k] > limit:
            return loads[k - 1] + (limit - slower[k - 1]) * (loads[k] - loads[k - 1]) / (slower[k] - slower[k - 1])
    return loads[-1]


# the characteriser's runs

def leakage_run(folder, corner):
    """Leakage in pW of each input state, as the deck sets it and the log prints it."""
    deck, log = folder / "deck.sp", folder / "ngspice.log"
    for path in (deck, log):
        if not path.is_file():
            raise Failure(f"{path} is missing")
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].endswith(f"corner {corner['name']}"):
        raise Failure(f"{deck} is not a deck of corner {corner['name']}")
    order, levels, states = [], {}, {}
    for line in lines:
        words = line.split()
        if len(words) == 5 and words[0].startswith("vin_") and words[2:] == ["0", "dc", "0"]:
            order.append(words[1])
            levels[words[1]] = False
        elif len(words) == 5 and words[0] == "alter" and words[2:4] == ["dc", "="]:
            levels[words[1].removeprefix("vin_")] = float(words[4]) > corner["vdd"] / 2
        elif words[:1] == ["let"]:
            states[words[1]] = "&".join(pin if levels[pin] else f"!{pin}" for pin in order)
    if not states:
        raise Failure(f"{deck} sets no leakage state")
    text = log.read_text()
    found = {}
    for name, when in states.items():
        printed = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", text)
        if len(printed) != 1:
            raise Failure(f"{log} prints {name} {len(printed)} times, not once")
        found[when] = float(printed[0]) / 1e-12
    return found


# second simulation of the input capacitance

def integrals(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*({NUMBER})", text)
        if len(found) != 1:
            raise Failure(f"ngspice printed {name} {len(found)} times, not once")
        values[name] = float(found[0])
    return values


def input_capacitance(corner, library, folder):
    """Rise and fall capacitance in pF of the inverter's input, from its charge over each edge at the table's first slew and load."""
    where = library["names"][0]
    template = children(library, "lu_table_template")[0]
    slew = numbers(template, "index_1", where)[0]
    load = numbers(template, "index_2", where)[0]
    span = (number(library, "slew_upper_threshold_pct_rise", where) - number(library, "slew_lower_threshold_pct_rise", where)) / 100
    ramp = slew * number(library, "slew_derate_from_library", where) / span
    vdd = corner["vdd"]
    netlist = BUILD / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        raise Failure(f"{netlist} is missing; make extracts it")
    header = next((line for line in netlist.read_text().splitlines() if line.lower().startswith(".subckt")), "")
    ports = header.split()[2:]
    if INPUT not in ports or OUTPUT not in ports:
        raise Failure(f"{netlist} has no {INPUT} and {OUTPUT} ports")

    # one rising and one falling edge, each settled before the next
    kit = bench.kit_folder()
    rise, fall = 0.2, 0.2 + ramp + SETTLE_NS
    stop = fall + ramp + SETTLE_NS
    lines = [
        f"* {CELL} {INPUT} capacitance, corner {corner['name']}",
        *bench.model_lines(corner, kit),
        f'.include "{netlist}"',
        f".temp {corner['temp']}",
        f"vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        f"vin {INPUT} 0 pwl(0 0 {rise}n 0 {rise + ramp}n {vdd} {fall}n {vdd} {fall + ramp}n 0)",
        f"xdut {' '.join(ports)} {CELL}",
        f"cload {OUTPUT} 0 {load}p",
        f".tran 1p {stop}n",
        f".meas tran rising integ i(vin) from={rise}n to={fall}n",
        f".meas tran falling integ i(vin) from={fall}n to={stop}n",
        ".control",
        "run",
        f'echo "{END}"',
        "quit",
        ".endc",
        ".end",
    ]
    (folder / "capacitance.sp").write_text("\n".join(lines) + "\n")

    # The characteriser runs ngspice in HSPICE compatibility, so this run does too.
    (folder / ".spiceinit").write_text(bench.spiceinit(kit) + "set ngbehavior=hs\n")
    done = subprocess.run(["ngspice", "-b", "capacitance.sp"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    bench.check_run(done.returncode, text)
    if END not in done.stdout:
        raise Failure("ngspice stopped before the end of the run")
    charge = integrals(done.stdout, ["rising", "falling"])
    return -charge["rising"] / vdd / 1e-12, charge["falling"] / vdd / 1e-12


# second simulation of the tie cells' leakage and level

def tie_operating_point(corner, cell, output, folder):
    """Supply power in pW and output voltage of a tie cell at its corner, from an operating point."""
    netlist = BUILD / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise Failure(f"{netlist} is missing; make extracts it")
    header = next((line for line in netlist.read_text().splitlines() if line.lower().startswith(".subckt")), "")
    ports = header.split()[2:]
    if sorted(ports) != sorted([output, "VDD", "VSS"]):
        raise Failure(f"{netlist} has the ports {ports}, not {output}, VDD and VSS")
    kit = bench.kit_folder()
    vdd = corner["vdd"]
    lines = [
        f"* {cell} operating point, corner {corner['name']}",
        *bench.model_lines(corner, kit),
        f'.include "{netlist}"',
        f".temp {corner['temp']}",
        f"vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        f"xdut {' '.join(ports)} {cell}",
        ".control",
        "op",
        f"print {-vdd}*i(vvdd) v({output})",
        f'echo "{END}"',
        "quit",
        ".endc",
        ".end",
    ]
    (folder / "tie.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(bench.spiceinit(kit) + "set ngbehavior=hs\n")
    done = subprocess.run(["ngspice", "-b", "tie.sp"], cwd=folder, capture_output=True, text=True)
    bench.check_run(done.returncode, done.stdout + done.stderr)
    if END not in done.stdout:
        raise Failure("ngspice stopped before the end of the run")
    power = re.findall(rf"(?m)^{re.escape(str(-vdd))}\*i\(vvdd\)\s*=\s*({NUMBER})", done.stdout)
    level = re.findall(rf"(?m)^v\({output.lower()}\)\s*=\s*({NUMBER})", done.stdout)
    if len(power) != 1 or len(level) != 1:
        raise Failure(f"ngspice printed the power {len(power)} and the level {len(level)} times, not once each")
    return float(power[0]) / 1e-12, float(level[0])


def corners_by_process():
    corners = bench.load_corners(ROOT / bench.LIMITS)
    typical = [corner for corner in corners if corner["process"] == "tt"]
    slow = [corner for corner in corners if corner["process"] == "ss"]
    if len(typical) != 1 or len(slow) != 1:
        raise Failure("the limits file needs one tt and one ss corner")
    return corners, typical[0], slow[0]


class Libraries(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.corners, cls.typical, cls.slow = corners_by_process()

    def test_headers_carry_each_corner(self):
        print("  each library is named after its corner and carries its voltage and temperature")
        for corner in self.corners:
            top = load_library(corner)
            name = f"opril_{corner['name']}"
            self.assertEqual((top["kind"], top["names"]), ("library", [name]))
            self.assertIn(f" {corner['name']},", attribute(top, "comment", name))
            self.assertEqual(number(top, "nom_voltage", name), corner["vdd"])
            self.assertEqual(number(top, "nom_temperature", name), corner["temp"])
            supplies = dict(value.split(", ") for key, value in top["attributes"] if key == "voltage_map")
            self.assertEqual(float(supplies["VDD"]), corner["vdd"])
            self.assertEqual(attribute(top, "default_operating_conditions", name), name)
            conditions = child(top, "operating_conditions", name, name)
            self.assertEqual(number(conditions, "voltage", name), corner["vdd"])
            self.assertEqual(number(conditions, "temperature", name), corner["temp"])

            # Liberty's process is a derating factor, 1 at every corner as in the kit's libraries
            self.assertEqual(number(top, "nom_process", name), 1)
            self.assertEqual(number(conditions, "process", name), 1)

    def test_each_cell_keeps_the_slews_last_load_and_max_capacitance_of_its_kit_cell(self):
        print("  each cell's tables hold every slew and the last load of the kit's cell of the same function and drive, and its outputs have the same max_capacitance")
        for corner in self.corners:
            top, kit = load_library(corner), kit_library(corner)
            for name, kit_name in KIT_CELLS.items():
                where, kit_where = f"{name} at {corner['name']}", f"{kit_name} at {corner['name']}"
                ours, theirs = child(top, "cell", name, where), child(kit, "cell", kit_name, f"the kit at {corner['name']}")
                loads, kit_loads = table_index(ours, where), table_index(theirs, kit_where)
                limits, kit_limits = max_capacitances(ours, where), max_capacitances(theirs, kit_where)
                print(f"  {where}: last load {loads and loads[-1]} pF, max_capacitance {limits}; {kit_name} {kit_loads and kit_loads[-1]} pF, {kit_limits}")
                if name in ("opril_inv_2", "opril_buf_4"):
                    self.assertIsNotNone(loads, where)
                if loads is None or kit_loads is None:
                    self.assertEqual(loads, kit_loads, where)
                    continue
                self.assertLessEqual(set(table_index(theirs, kit_where, "index_1")), set(table_index(ours, where, "index_1")), where)
                self.assertEqual(loads[-1], kit_loads[-1], where)
                self.assertEqual(limits, kit_limits, where)

        # the characteriser's settings name the same kit cells
        settings = tomllib.loads((ROOT / "tech" / "liberty.toml").read_text())
        rows = settings.get("load", {})
        for name in ("opril_inv_2", "opril_buf_4"):
            self.assertIn(name, rows, "tech/liberty.toml")
            self.assertEqual(rows[name].get("kit"), KIT_CELLS[name], name)

    def test_max_capacitance_on_each_cell_own_table(self):
        print("  each output's max_capacitance is where its own table's slower transition at the fastest slew reaches max_transition")
        judged = set()
        for corner in self.corners:
            top = load_library(corner)
            where = top["names"][0]
            limit = number(top, "default_max_transition", where)
            for cell in children(top, "cell"):
                for pin in children(cell, "pin"):
                    if not has(pin, "max_capacitance"):
                        continue
                    here = f"{cell['names'][0]} {pin['names'][0]} at {corner['name']}"
                    value = number(pin, "max_capacitance", here)
                    expected = []
                    for timing in children(pin, "timing"):
                        rise, fall = (children(timing, kind)[0] for kind in ("rise_transition", "fall_transition"))
                        loads = numbers(rise, "index_2", here)
                        fastest = zip(numbers(rise, "values", here)[:len(loads)], numbers(fall, "values", here)[:len(loads)])
                        expected.append(crossing(loads, [max(pair) for pair in fastest], limit))
                    self.assertTrue(expected, here)
                    print(f"  {here}: max_capacitance {value:g} pF, table {min(expected):.6g} pF")
                    self.assertLessEqual(abs(value - min(expected)), PRINTED * min(expected), here)
                    judged.add(cell["names"][0])
        self.assertEqual(judged, {"opril_inv_2", "opril_buf_4"})

    def test_runs_use_each_corner_models_voltage_and_temperature(self):
        print("  every deck of a corner's runs loads that corner's models at its voltage and temperature")
        kit = bench.kit_folder()
        for corner in self.corners:
            decks = sorted((BUILD / "char" / corner["name"]).glob("*/*/deck.sp"))
            self.assertTrue(decks, f"no run of {corner['name']} in {BUILD / 'char'}")
            for deck in decks:
                lines = deck.read_text().splitlines()
                self.assertTrue(lines[0].endswith(f"corner {corner['name']}"), deck)
                self.assertEqual([line for line in lines if line.startswith(".lib ")], bench.model_lines(corner, kit), deck)
                temperatures = [float(line.split()[1]) for line in lines if line.startswith(".temp ")]
                supplies = [float(line.split()[3]) for line in lines if line.startswith("vvdd VDD 0 ")]
                self.assertEqual((temperatures, supplies), ([corner["temp"]], [corner["vdd"]]), deck)
            print(f"  {corner['name']}: {len(decks)} decks at mos_{corner['process']}, {corner['vdd']} V, {corner['temp']} C")

    def test_slow_corner_is_slower_at_the_middle_point(self):
        print("  each delay and slew at the middle of the table is larger at the slow corner")
        tables = {}
        for corner in (self.typical, self.slow):
            top = load_library(corner)
            found = {}
            for cell in children(top, "cell"):
                for pin in children(cell, "pin"):
                    for timing in children(pin, "timing"):
                        where = f"{cell['names'][0]} {pin['names'][0]} at {corner['name']}"
                        related = attribute(timing, "related_pin", where)
                        for kind in TABLES:
                            table = children(timing, kind)
                            self.assertEqual(len(table), 1, f"{where} {kind}")
                            rows = numbers(table[0], "index_1", where)
                            columns = numbers(table[0], "index_2", where)
                            values = numbers(table[0], "values", where)
                            self.assertEqual(len(values), len(rows) * len(columns), f"{where} {kind}")
                            middle = (len(rows) // 2) * len(columns) + len(columns) // 2
                            found[(cell["names"][0], related, pin["names"][0], kind)] = values[middle]
            tables[corner["name"]] = found
        typical, slow = tables[self.typical["name"]], tables[self.slow["name"]]
        self.assertTrue(typical, "no timing table")
        self.assertEqual(sorted(typical), sorted(slow))
        for key in sorted(typical):
            print(f"  {key[0]} {key[1]} to {key[2]} {key[3]}: {typical[key]:.4g} ns typical, {slow[key]:.4g} ns slow")
            self.assertGreater(slow[key], typical[key], key)

    def test_leakage_comes_from_each_corner_own_runs(self):
        print("  each leakage value equals the one printed by its own corner's leakage run")
        printed = {}
        for corner in self.corners:
            top = load_library(corner)
            for cell in children(top, "cell"):
                name = cell["names"][0]
                groups = children(cell, "leakage_power")
                if not groups:
                    continue
                where = f"{name} at {corner['name']}"
                run = leakage_run(BUILD / "char" / corner["name"] / name / "leakage", corner)
                # a cell without inputs has one state and no condition
                found = {(attribute(group, "when", where) if has(group, "when") else ""): number(group, "value", where) for group in groups}
                self.assertEqual(sorted(found), sorted(run), where)
                for when, value in found.items():
                    print(f"  {where} when {when}: {value:g} pW, run {run[when]:g} pW")
                    self.assertLessEqual(abs(value - run[when]), PRINTED * abs(run[when]), f"{where} when {when}")
                mean = sum(run.values()) / len(run)
                self.assertLessEqual(abs(number(cell, "cell_leakage_power", where) - mean), PRINTED * abs(mean), where)
                printed[(corner["name"], name)] = run
        self.assertIn((self.typical["name"], CELL), printed)

        # tell the corners apart
        for (corner, name), run in printed.items():
            if corner == self.typical["name"]:
                other = printed[(self.slow["name"], name)]
                for when in run:
                    self.assertGreater(abs(run[when] - other[when]), 10 * PRINTED * abs(run[when]), f"{name} when {when}")

    def test_input_capacitance_by_a_second_simulation(self):
        print(f"  {CELL} {INPUT} capacitance of each library agrees with a second ngspice run at its corner within {AGREEMENT:.0%}")
        simulated = {}
        for corner in self.corners:
            top = load_library(corner)
            where = f"{CELL} at {corner['name']}"
            pin = child(child(top, "cell", CELL, where), "pin", INPUT, where)
            library = (number(pin, "rise_capacitance", where), number(pin, "fall_capacitance", where))
            with tempfile.TemporaryDirectory() as folder:
                found = input_capacitance(corner, top, Path(folder))
            print(f"  {where}: rise {library[0]:.6g} pF, run {found[0]:.6g} pF; fall {library[1]:.6g} pF, run {found[1]:.6g} pF")
            for edge, value, expected in zip(("rise", "fall"), library, found):
                self.assertLess(abs(value / expected - 1), AGREEMENT, f"{where} {edge}")
            simulated[corner["name"]] = found

        # A window of 1 % tells the corners apart only if they differ by more than twice as much.
        for typical, slow in zip(simulated[self.typical["name"]], simulated[self.slow["name"]]):
            self.assertGreater(abs(typical / slow - 1), 2 * AGREEMENT)


    def test_tie_cells_by_a_second_simulation(self):
        print(f"  each tie cell's leakage agrees with an operating point of its own within {TIE_AGREEMENT:.0%}, and its output sits at its rail")
        found = {}
        for corner in self.corners:
            top = load_library(corner)
            for cell, output, high in TIES:
                where = f"{cell} at {corner['name']}"
                library = number(child(top, "cell", cell, where), "cell_leakage_power", where)
                with tempfile.TemporaryDirectory() as folder:
                    power, level = tie_operating_point(corner, cell, output, Path(folder))
                print(f"  {where}: leakage {library:.6g} pW, run {power:.6g} pW; {output} at {level:.6g} V")
                self.assertLess(abs(library / power - 1), TIE_AGREEMENT, where)
                rail = corner["vdd"] if high else 0.0
                self.assertLess(abs(level - rail), 0.01 * corner["vdd"], where)
                found[(cell, corner["name"])] = power

        # The window tells the two cells and the two corners apart.
        (hi, lo) = (TIES[0][0], TIES[1][0])
        for corner in self.corners:
            self.assertGreater(abs(found[(hi, corner["name"])] / found[(lo, corner["name"])] - 1), 2 * TIE_AGREEMENT)
        for cell, _, _ in TIES:
            self.assertGreater(abs(found[(cell, self.typical["name"])] / found[(cell, self.slow["name"])] - 1), 2 * TIE_AGREEMENT)


class Reading(unittest.TestCase):
    LIBRARY = """library (x) {
  comment : "a";
  capacitive_load_unit (1,pf)
  cell (inv) {
    leakage_power () {
      value : 75;
      when : "!A";
    }
    area : 1;
  }
}
"""

    def test_reads_attributes_with_and_without_semicolons(self):
        print("  a complex attribute without its ';' is followed by the right attributes and groups")
        top = parse_liberty(self.LIBRARY, "test")
        self.assertEqual(top["attributes"], [("comment", "a"), ("capacitive_load_unit", "1, pf")])
        cell = child(top, "cell", "inv", "test")
        self.assertEqual(cell["attributes"], [("area", "1")])
        self.assertEqual(children(cell, "leakage_power")[0]["attributes"], [("value", "75"), ("when", "!A")])

    def test_garbled_or_missing_input_fails(self):
        print("  an unclosed '(', a missing value, a text number, a missing library and a missing leakage print each fail")
        for wrong, right in [("(1,pf)", "(1,pf"), ("(1,pf)", "(1,)"), ("(1,pf)", "()"), ("value : 75", "value : ;"), ("cell (inv) {", "cell (inv {")]:
            with self.assertRaises(Failure, msg=right):
                parse_liberty(self.LIBRARY.replace(wrong, right), "test")
        with self.assertRaises(Failure):
            number(parse_liberty(self.LIBRARY.replace("area : 1", "area : 1x"), "test")["groups"][0], "area", "test")
        with self.assertRaises(Failure):
            load_library({"name": "nokit"}, Path(tempfile.mkdtemp()))
        folder = Path(tempfile.mkdtemp())
        corner = {"name": "typ", "vdd": 1.2}
        (folder / "deck.sp").write_text("* leakage, corner typ\nvin_A A 0 dc 0\nalter vin_A dc = 1.2\nop\nlet leak0 = -1.2*i(vvdd)\n")
        (folder / "ngspice.log").write_text("leak0 = 1e-10\n")
        self.assertEqual(leakage_run(folder, corner), {"A": 1e-10 / 1e-12})
        (folder / "ngspice.log").write_text("leak1 = 1e-10\n")
        with self.assertRaises(Failure):
            leakage_run(folder, corner)
        with self.assertRaises(Failure):
            integrals("rising = 1e-15\n", ["rising", "falling"])

    def test_crossing_of_the_limit(self):
        print("  the limit exactly at and just past the last load, inside the table, and beyond the table")
        loads = [0.001, 0.36, 0.6]
        self.assertEqual(crossing(loads, [0.1, 1.0, 2.5074], 2.5074), 0.6)
        self.assertTrue(0.5999 < crossing(loads, [0.1, 1.0, 2.5075], 2.5074) < 0.6)
        self.assertAlmostEqual(crossing(loads, [0.1, 2.0, 3.0], 2.5), 0.48)
        self.assertEqual(crossing(loads, [0.1, 1.0, 2.0], 2.5), 0.6)

    def test_tables_on_other_loads_fail(self):
        print("  a cell whose tables have two load indexes fails")
        text = """library (x) {
  cell (inv) {
    pin (Y) {
      timing () {
        cell_rise (T) { index_2 ("0.001, 0.6"); }
        cell_fall (T) { index_2 ("0.001, 0.6"); }
      }
      internal_power () {
        rise_power (P) { index_2 ("0.001, 0.3"); }
      }
    }
  }
}
"""
        cell = child(parse_liberty(text, "test"), "cell", "inv", "test")
        with self.assertRaises(Failure):
            table_index(cell, "test")
        self.assertEqual(table_index(child(parse_liberty(text.replace("0.3", "0.6"), "test"), "cell", "inv", "test"), "test"), (0.001, 0.6))
        with self.assertRaises(Failure):
            table_index(child(parse_liberty(text.replace('"0.001, 0.3"', '"0.001, 0.3x"'), "test"), "cell", "inv", "test"), "test")


if __name__ == "__main__":
    unittest.main()
