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
from pathlib import Path

CELL = "opril_dfrh_1"
SCHEMATIC = Path("cells/opril_dfrh_1/opril_dfrh_1.spice")
LIMITS = Path("signoff/opril.limits.toml")
FOLDER = Path("build/bench/dfrh_function")
END = "dfrh_function: end of run"

EDGE = 0.05
LOAD_FF = 5
MARGIN = 0.1

# Ngspice can stop with "Timestep too small" on a round stop time, so the run ends 1 ps later.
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

MASTER = ["m0", "m1", "m2", "m3"]
SLAVE = ["s0", "s1", "s2", "s3"]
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


# deck

def pwl(events, vdd):
    points = [(0.0, events[0][1] * vdd)]
    level = events[0][1]
    for moment, new in events[1:]:
        points += [(moment, level * vdd), (moment + EDGE, new * vdd)]
        level = new
    return "pwl(" + " ".join(f"{moment:.3f}n {volts:g}" for moment, volts in points) + ")"


def measure_names(index):
    return [f"c{index:02d}_{node}" for node in ["q"] + MASTER + SLAVE]


def deck(corner, schematic, kit):
    vdd = corner["vdd"]
    lines = [
        f"* {CELL} function, corner {corner['name']}",
        *model_lines(corner, kit),
        f'.include "{schematic}"',
        f".temp {corner['temp']}",
        "",
        f"vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        f"vd D 0 {pwl(D_EVENTS, vdd)}",
        f"vclk CLK 0 {pwl(CLOCK_EVENTS, vdd)}",
        f"vreset RESET_B 0 {pwl(RESET_EVENTS, vdd)}",
        f"xdut D CLK RESET_B Q VDD VSS {CELL}",
        f"cq Q 0 {LOAD_FF}f",
        "",
        f".tran 10p {STOP}n",
    ]
    for index, (moment, _, _, _) in enumerate(CHECKS):
        nodes = ["v(q)"] + [f"v(xdut.{node})" for node in MASTER + SLAVE]
        for name, node in zip(measure_names(index), nodes):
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


def simulate(corner, schematic, folder, kit):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "dfrh_function.sp").write_text(deck(corner, schematic, kit))
    done = subprocess.run(["ngspice", "-b", "dfrh_function.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.out").write_text(done.stdout)
    (folder / "ngspice.err").write_text(done.stderr)
    check_run(done.returncode, done.stdout + done.stderr)
    names = [name for index in range(len(CHECKS)) for name in measure_names(index)]
    return read_measures(done.stdout, names)


# judgement

def judge(index, values, vdd):
    """One printed line for a check, whether Q was right, and how many nodes lay off their rail."""
    moment, q, master, what = CHECKS[index]
    names = measure_names(index)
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


def bench(corner, schematic, folder, kit):
    """Wrong Q samples and node samples off their rail at one corner."""
    print(f"dfrh_function: {corner['name']}: running ngspice in {folder}", flush=True)
    started = time.monotonic()
    values = simulate(corner, schematic, folder, kit)
    seconds = time.monotonic() - started
    wrong = off = 0
    for index in range(len(CHECKS)):
        line, right, count = judge(index, values, corner["vdd"])
        wrong += not right
        off += count
        print(f"dfrh_function: {corner['name']} {line}", flush=True)
    print(f"dfrh_function: {corner['name']}: {len(CHECKS)} checks of Q, {wrong} wrong, "
          f"{off} node samples off their rail (marked ~), ngspice {seconds:.1f} s", flush=True)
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
    except Failure as problem:
        print(f"dfrh_function: Error: {problem}")
        return 2

    wrong = off = failed = judged = 0
    for corner in corners:
        try:
            corner_wrong, corner_off = bench(corner, schematic, args.folder / corner["name"], kit)
            wrong += corner_wrong
            off += corner_off
            judged += len(CHECKS)
        except (Failure, OSError) as problem:
            failed += 1
            print(f"dfrh_function: {corner['name']}: Error: {problem}", flush=True)
    verdict = "FAIL" if wrong or failed else "PASS"
    print(f"dfrh_function: {verdict}: {len(corners)} corner{'s' if len(corners) > 1 else ''}, {judged} checks of Q, "
          f"{wrong} wrong, {failed} failed runs, {off} node samples off their rail")
    return 1 if wrong or failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
