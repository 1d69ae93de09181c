#!/usr/bin/env python3
"""Flip-flop function testbench"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from collections import namedtuple
from pathlib import Path

CELL = "opril_dfrh_1"
SCHEMATIC = Path("cells/opril_dfrh_1/opril_dfrh_1.spice")
LIMITS = Path("signoff/opril.limits.toml")
FOLDER = Path("build/bench/dfrh_function")
END = "dfrh_function: end of run"

EDGE = 0.05
LOAD_FF = 5
MARGIN = 0.1

# Ngspice can stop with "Timestep too small" on a round stop time, so each run ends 1 ps later.
STOP = 36.001

PERIOD = 4.0
RISES = [2.0 + PERIOD * cycle for cycle in range(9)]
FALLS = [rise + PERIOD / 2 for rise in RISES if rise + PERIOD / 2 < STOP]

# input levels, as (time in ns, level) after the level at time 0
D_EVENTS = [(0.0, 1), (7.0, 0), (8.6, 1), (16.6, 0), (20.6, 1), (23.2, 0), (24.8, 1), (25.4, 0), (27.2, 1)]
RESET_EVENTS = [(0.0, 0), (1.0, 1), (4.6, 0), (11.0, 1), (28.8, 0), (32.6, 1)]
CLOCK_EVENTS = [(0.0, 0)] + sorted([(time, 1) for time in RISES] + [(time, 0) for time in FALLS])

# checks, as (time in ns, Q, master value, what is shown)
CHECKS = [
    (0.8, 0, 0, "reset at power-up, CLK low, D high"),
    (3.0, 1, 1, "rising edge captures D high"),
    (5.6, 0, 0, "reset from a stored 1, CLK low, D high"),
    (6.8, 0, 0, "reset held over a rising edge, D high"),
    (7.8, 0, 0, "reset held, CLK high, D low"),
    (9.6, 0, 0, "reset held, CLK low, D high"),
    (10.8, 0, 0, "reset held over a second rising edge, D high"),
    (11.8, 0, 0, "reset released while CLK is high, D high"),
    (12.6, 0, 1, "falling edge after the release, D high"),
    (13.8, 0, 1, "CLK low after the release, D high"),
    (15.0, 1, 1, "first rising edge after the release captures D high"),
    (17.8, 1, 0, "D falls while CLK is low, Q holds"),
    (19.0, 0, 0, "next rising edge captures D low"),
    (21.8, 0, 1, "D rises while CLK is low, Q holds"),
    (23.0, 1, 1, "next rising edge captures D high"),
    (23.8, 1, 1, "D falls while CLK is high, Q holds"),
    (24.5, 1, 0, "falling edge with D low, Q holds"),
    (25.2, 1, 1, "D pulses high while CLK is low, Q holds"),
    (25.8, 1, 0, "D back low while CLK is low, Q holds"),
    (27.0, 0, 0, "rising edge captures D low"),
    (27.8, 0, 0, "D rises while CLK is high, Q holds"),
    (28.6, 0, 1, "falling edge with D high, Q holds"),
    (29.8, 0, 0, "reset from a stored 0, CLK low, D high"),
    (30.8, 0, 0, "reset held over a rising edge, D high"),
    (33.6, 0, 1, "reset released while CLK is low, D high"),
    (35.0, 1, 1, "first rising edge after the release captures D high"),
]

# The kit's slowest table slew is 20 to 80 % of the swing, so the full ramp is that over 0.6.
SLOW_SLEW = 2.5074
SLOW_EDGE = SLOW_SLEW / 0.6
SLOW_STOP = 64.001

# slow D and CLK edges, fast RESET_B edges
SLOW_D_EVENTS = [(0.0, 0), (2.0, 1), (14.0, 0), (26.0, 1), (32.0, 0), (44.0, 1)]
SLOW_RESET_EVENTS = [(0.0, 0), (1.0, 1), (62.0, 0)]
SLOW_CLOCK_EVENTS = [(0.0, 0), (8.0, 1), (20.0, 0), (38.0, 1), (50.0, 0), (56.0, 1)]

SLOW_CHECKS = [
    (0.8, 0, 0, "reset at power-up, CLK low, D low"),
    (7.5, 0, 1, "slow D rise writes 1 into the master, CLK low"),
    (13.5, 1, 1, "slow CLK rise writes 1 into the slave"),
    (19.5, 1, 1, "slow D fall while CLK is high, master holds"),
    (25.5, 1, 0, "slow CLK fall writes 0 into the master"),
    (31.5, 1, 1, "slow D rise writes 1 into the master, CLK low"),
    (37.5, 1, 0, "slow D fall writes 0 into the master, CLK low"),
    (43.5, 0, 0, "slow CLK rise writes 0 into the slave"),
    (49.5, 0, 0, "slow D rise while CLK is high, master holds"),
    (55.5, 0, 1, "slow CLK fall writes 1 into the master"),
    (61.5, 1, 1, "slow CLK rise writes 1 into the slave"),
    (63.0, 0, 0, "reset from a stored 1 while CLK is high"),
]

# A node off its rail fails only in the slow-edge run, where every check follows a settled write.
Sequence = namedtuple("Sequence", "name prefix d_events clock_events reset_events edges checks stop nodes_count")
EDGES = Sequence("edges", "c", D_EVENTS, CLOCK_EVENTS, RESET_EVENTS, {"D": EDGE, "CLK": EDGE, "RESET_B": EDGE},
                 CHECKS, STOP, False)
SLOW = Sequence("slow", "w", SLOW_D_EVENTS, SLOW_CLOCK_EVENTS, SLOW_RESET_EVENTS,
                {"D": SLOW_EDGE, "CLK": SLOW_EDGE, "RESET_B": EDGE}, SLOW_CHECKS, SLOW_STOP, True)
SEQUENCES = [EDGES, SLOW]

MASTER = ["m0", "m1", "m2", "m3"]
SLAVE = ["s0", "s1", "s2", "s3"]
PAIRS = [(0, 2), (1, 3)]
PORTS = ["D", "CLK", "RESET_B", "Q", "VDD", "VSS"]
RAILS = {"VDD", "VSS"}
MODELS = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Failure(Exception):
    pass


# corners and models

def load_corners(path):
    """Corners of the limits file, with res, cap and hbt typical unless given."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise Failure(f"{path} is missing")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise Failure(f"cannot read {path}: {problem}")
    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise Failure(f"{path} has no [[corner]]")
    corners = []
    for number, entry in enumerate(entries, 1):
        corner = {}
        for key, kind in (("name", str), ("process", str), ("vdd", (int, float)), ("temp", (int, float))):
            value = entry.get(key)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise Failure(f"corner {number} of {path} has no usable {key}")
            corner[key] = value
        for key in ("res", "cap", "hbt"):
            value = entry.get(key, "typ")
            if not isinstance(value, str):
                raise Failure(f"corner {corner['name']} of {path} has no usable {key}")
            corner[key] = value
        if corner["vdd"] <= 0:
            raise Failure(f"corner {corner['name']} of {path} has vdd {corner['vdd']}")
        corners.append(corner)
    return corners


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise Failure(f"{folder} is missing")
    return folder


def model_lines(corner, kit):
    diode = corner["process"] if corner["process"] in ("ss", "ff") else "tt"
    sections = [
        ("cornerMOSlv.lib", f"mos_{corner['process']}"),
        ("cornerMOShv.lib", f"mos_{corner['process']}"),
        ("cornerRES.lib", f"res_{corner['res']}"),
        ("cornerCAP.lib", f"cap_{corner['cap']}"),
        ("cornerHBT.lib", f"hbt_{corner['hbt']}"),
        ("cornerDIO.lib", f"dio_{diode}"),
    ]
    lines = []
    for name, section in sections:
        path = kit / "models" / name
        if not path.is_file():
            raise Failure(f"{path} is missing")
        lines.append(f'.lib "{path}" {section}')
    return lines


def spiceinit(kit):
    found = sorted((kit / "osdi").glob("*.osdi"))
    if not found:
        raise Failure(f"no compiled model in {kit / 'osdi'}")
    return "set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in found)


# schematic structure

Device = namedtuple("Device", "name drain gate source body model")


def read_schematic(text):
    """Ports and devices of the cell's .subckt, failing on any line that is not a device, a comment or blank."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise Failure(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    ports = None
    devices = []
    closed = False
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None or len(words) < 2 or words[1] != CELL:
                raise Failure(f"line {number} opens a second or foreign .subckt: {line.strip()}")
            ports = words[2:]
        elif keyword == ".ends":
            if ports is None or closed:
                raise Failure(f"line {number} closes no .subckt")
            closed = True
        elif ports is None or closed:
            raise Failure(f"line {number} lies outside the .subckt: {line.strip()}")
        elif keyword.startswith("x") and len(words) >= 6 and words[5] in MODELS \
                and all(re.fullmatch(rf"\w+=(?:{NUMBER})u?", word) for word in words[6:]):
            devices.append(Device(words[0], *words[1:6]))
        else:
            raise Failure(f"cannot read line {number}: {line.strip()}")
    if ports is None or not closed:
        raise Failure(f"no complete .subckt {CELL}")
    if not devices:
        raise Failure(f".subckt {CELL} has no devices")
    names = [device.name for device in devices]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise Failure(f"device {', '.join(doubled)} is named twice")
    return ports, devices


def channel_groups(devices):
    """The devices joined through source and drain nets other than the rails, as lists of names."""
    owner = {device.name: device.name for device in devices}

    def root(name):
        while owner[name] != name:
            owner[name] = owner[owner[name]]
            name = owner[name]
        return name

    first = {}
    for device in devices:
        for net in (device.drain, device.source):
            if net in RAILS:
                continue
            if net in first:
                owner[root(device.name)] = root(first[net])
            else:
                first[net] = device.name
    groups = {}
    for device in devices:
        groups.setdefault(root(device.name), []).append(device.name)
    return list(groups.values())


def structure(ports, devices):
    """One line for each rule, and the count of broken rules."""
    lines = []
    broken = 0

    def report(ok, text):
        nonlocal broken
        broken += not ok
        lines.append(f"{text}: {'ok' if ok else 'BROKEN'}")

    by_name = {device.name: device for device in devices}
    groups = channel_groups(devices)
    lines.append(f"{len(devices)} devices in {len(groups)} channel-connected groups")
    report(ports == PORTS, f"ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    astray = [device.name for device in devices if device.body != MODELS[device.model]]
    report(not astray, "every body on its rail" + (f", not {' '.join(astray)}" if astray else ""))

    # group of each storage node
    storage = MASTER + SLAVE
    home = {}
    for node in storage:
        found = [group for group in groups if any(node in (by_name[name].drain, by_name[name].source) for name in group)]
        if found:
            home[node] = found[0]
    missing = [node for node in storage if node not in home]
    report(not missing, "every storage node on a diffusion" + (f", missing {' '.join(missing)}" if missing else ""))
    shared = sorted({(first, second) for first in home for second in home
                     if first < second and home[first] is home[second]})
    report(not shared, "no storage node shares a diffusion group with another"
           + "".join(f", {first} with {second}" for first, second in shared))

    # storage nodes reached through the gates of each net
    reached = {}
    for node, group in home.items():
        for name in group:
            reached.setdefault(by_name[name].gate, set()).add(node)
    like = [(latch[first], latch[second]) for latch in (MASTER, SLAVE) for first, second in PAIRS]
    for net in sorted(set(reached) - set(storage), key=lambda net: (net in ports, net)):
        nodes = sorted(reached[net], key=storage.index)
        both = [pair for pair in like if set(pair) <= reached[net]]
        if net in ports:
            lines.append(f"{net} reaches {' '.join(nodes)}, which the rule allows for a pin")
        else:
            report(not both, f"{net} reaches {' '.join(nodes)}, at most one node of each like pair")

    # slave writes
    writes = {}
    for node in SLAVE:
        gates = {by_name[name].gate for name in home.get(node, [])}
        if gates & set(MASTER):
            writes[node] = [source for source in MASTER if source in gates]
    written = list(writes)
    sources = [writes[node][0] for node in written if len(writes[node]) == 1]
    text = "slave written " + (", ".join(f"into {node} from {' '.join(writes[node])}" for node in written) or "from no master node")
    report(len(written) == 2 and tuple(written) in like and len(sources) == 2 and tuple(sorted(sources, key=MASTER.index)) in like,
           text + ", two like master nodes into two like slave nodes")
    return lines, broken


def check_structure(path):
    """Structure lines and broken rules of a schematic file."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise Failure(f"cannot read {path}: {problem}")
    return structure(*read_schematic(text))


# deck

def pwl(events, vdd, edge=EDGE):
    points = [(0.0, events[0][1] * vdd)]
    level = events[0][1]
    for moment, new in events[1:]:
        points += [(moment, level * vdd), (moment + edge, new * vdd)]
        level = new
    return "pwl(" + " ".join(f"{moment:.3f}n {volts:g}" for moment, volts in points) + ")"


def measure_names(index, prefix="c"):
    return [f"{prefix}{index:02d}_{node}" for node in ["q"] + MASTER + SLAVE]


def deck(corner, schematic, kit, sequence=EDGES):
    vdd = corner["vdd"]
    lines = [
        f"* {CELL} function, {sequence.name}, corner {corner['name']}",
        *model_lines(corner, kit),
        f'.include "{schematic}"',
        f".temp {corner['temp']}",
        "",
        f"vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        f"vd D 0 {pwl(sequence.d_events, vdd, sequence.edges['D'])}",
        f"vclk CLK 0 {pwl(sequence.clock_events, vdd, sequence.edges['CLK'])}",
        f"vreset RESET_B 0 {pwl(sequence.reset_events, vdd, sequence.edges['RESET_B'])}",
        f"xdut D CLK RESET_B Q VDD VSS {CELL}",
        f"cq Q 0 {LOAD_FF}f",
        "",
        f".tran 10p {sequence.stop}n",
    ]
    for index, (moment, _, _, _) in enumerate(sequence.checks):
        nodes = ["v(q)"] + [f"v(xdut.{node})" for node in MASTER + SLAVE]
        for name, node in zip(measure_names(index, sequence.prefix), nodes):
            lines.append(f".meas tran {name} find {node} at={moment}n")
    lines += ["", ".control", "run", f'echo "{END}"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# run and parse

def check_run(returncode, text):
    if returncode:
        raise Failure(f"ngspice exited with status {returncode}")
    found = re.search(r"(?i)error|aborted|timestep too small", text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise Failure(f"ngspice reported: {line}")


def read_measures(text, names):
    """The named measures of one ngspice output, each exactly once and well formed."""
    header = "Measurements for Transient Analysis"
    if text.count(header) != 1:
        raise Failure(f"the output has {text.count(header)} measurement headers, not 1")
    block = text.split(header, 1)[1]
    if END not in block:
        raise Failure("the output ends before the end-of-run line")
    block = block.split(END, 1)[0]
    wanted = set(names)
    values = {}
    for line in block.splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not found:
            raise Failure(f"cannot read the measure line {line.strip()!r}")
        name = found[1].lower()
        if name not in wanted:
            raise Failure(f"the output has an unexpected measure {name}")
        if name in values:
            raise Failure(f"the output has measure {name} twice")
        value = float(found[2])
        if not math.isfinite(value):
            raise Failure(f"measure {name} is {found[2]}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise Failure(f"the output lacks measure {', '.join(missing)}")
    return values


def level(value, expected, vdd):
    """Whether a sample lies within the margin of its expected rail."""
    if not isinstance(value, float) or not math.isfinite(value):
        raise Failure(f"no usable sample ({value!r})")
    if expected:
        return value >= (1 - MARGIN) * vdd
    return value <= MARGIN * vdd


def simulate(corner, schematic, folder, kit, sequence=EDGES):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "dfrh_function.sp").write_text(deck(corner, schematic, kit, sequence))
    done = subprocess.run(["ngspice", "-b", "dfrh_function.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.out").write_text(done.stdout)
    (folder / "ngspice.err").write_text(done.stderr)
    check_run(done.returncode, done.stdout + done.stderr)
    names = [name for index in range(len(sequence.checks)) for name in measure_names(index, sequence.prefix)]
    return read_measures(done.stdout, names)


# judgement

def judge(index, values, vdd, sequence=EDGES):
    """One printed line for a check, whether Q was right, and how many nodes lay off their rail."""
    moment, q, master, what = sequence.checks[index]
    names = measure_names(index, sequence.prefix)
    q_value = values.get(names[0])
    right = level(q_value, q, vdd)
    line = f"{moment:6.2f} ns  {what}: Q expected {q}, seen {q_value:.3f} V, {'ok' if right else 'WRONG'}"
    off = 0
    for group, value in (("master", master), ("slave", q)):
        bits = [value, 1 - value, value, 1 - value]
        seen = []
        for bit, name in zip(bits, names[1:5] if group == "master" else names[5:]):
            sample = values.get(name)
            on_rail = level(sample, bit, vdd)
            off += not on_rail
            seen.append(f"{sample:.3f}" + ("" if on_rail else "~"))
        line += f"  {group} {''.join(map(str, bits))}: {' '.join(seen)}"
    return line, right, off


def bench(corner, schematic, folder, kit, sequence=EDGES):
    """Wrong Q samples and node samples off their rail in one run at one corner."""
    label = f"{corner['name']} {sequence.name}"
    print(f"dfrh_function: {label}: running ngspice in {folder}", flush=True)
    started = time.monotonic()
    values = simulate(corner, schematic, folder, kit, sequence)
    seconds = time.monotonic() - started
    wrong = off = 0
    for index in range(len(sequence.checks)):
        line, right, count = judge(index, values, corner["vdd"], sequence)
        wrong += not right
        off += count
        print(f"dfrh_function: {label} {line}", flush=True)
    counted = ", each a failure" if sequence.nodes_count else ""
    print(f"dfrh_function: {label}: {len(sequence.checks)} checks of Q, {wrong} wrong, "
          f"{off} node samples off their rail (marked ~{counted}), ngspice {seconds:.1f} s", flush=True)
    return wrong, off


def main(argv):
    parser = argparse.ArgumentParser(description=f"Run the function testbench of {CELL} at each corner.")
    parser.add_argument("--corner", help="one corner of the limits file; all when omitted")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--folder", type=Path, default=FOLDER, help="where the run folders of the corners are made")
    args = parser.parse_args(argv)
    try:
        corners = load_corners(LIMITS)
        if args.corner:
            corners = [corner for corner in corners if corner["name"] == args.corner]
            if not corners:
                raise Failure(f"{LIMITS} has no corner {args.corner}")
        if not args.schematic.is_file():
            raise Failure(f"{args.schematic} is missing")
        schematic = args.schematic.resolve()
        kit = kit_folder()
        lines, broken = check_structure(schematic)
    except Failure as problem:
        print(f"dfrh_function: Error: {problem}")
        return 2

    # check the rules of the schematic
    for line in lines:
        print(f"dfrh_function: structure: {line}", flush=True)

    # run every sequence at every corner
    wrong = off = failed = judged = 0
    for corner in corners:
        for sequence in SEQUENCES:
            try:
                run_wrong, run_off = bench(corner, schematic, args.folder / corner["name"] / sequence.name, kit, sequence)
                wrong += run_wrong
                off += run_off if sequence.nodes_count else 0
                judged += len(sequence.checks)
            except (Failure, OSError) as problem:
                failed += 1
                print(f"dfrh_function: {corner['name']} {sequence.name}: Error: {problem}", flush=True)
    failing = wrong or off or failed or broken
    plural = "s" if len(corners) > 1 else ""
    print(f"dfrh_function: {'FAIL' if failing else 'PASS'}: {len(corners)} corner{plural}, {broken} broken rules, "
          f"{judged} checks of Q, {wrong} wrong, {off} counted node samples off their rail, {failed} failed runs")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
