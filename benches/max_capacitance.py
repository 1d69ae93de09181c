#!/usr/bin/env python3
"""Output load limit by a second simulation"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

STEPS = 12


class Failure(Exception):
    pass


def attribute(text, key, where):
    found = re.search(rf"\b{key}\s*:\s*([^;]+);", text)
    if not found:
        raise Failure(f"{where} has no {key}")
    try:
        return float(found[1])
    except ValueError:
        raise Failure(f"cannot read {key} = {found[1]!r} in {where}")


def numbers(text, name, where):
    found = re.findall(rf"\b{name}\s*\(\s*\"([^\"]*)\"", text)
    if len(found) != 1:
        raise Failure(f"{where} has {len(found)} {name}, not 1")
    try:
        return [float(word) for word in found[0].split(",")]
    except ValueError:
        raise Failure(f"cannot read the {name} of {where}")


def transition_index(pin, where):
    """Slews and loads of the pin's transition tables, which each table states and all must share."""
    tables = re.findall(r"\b(rise_transition|fall_transition)\s*\(\s*\w*\s*\)\s*\{([^{}]*)\}", pin)
    if not tables:
        raise Failure(f"{where} has no transition table")
    found = {(tuple(numbers(body, "index_1", f"{kind} of {where}")), tuple(numbers(body, "index_2", f"{kind} of {where}"))) for kind, body in tables}
    if len(found) != 1:
        raise Failure(f"the transition tables of {where} have other indexes")
    return found.pop()


def closed(text, start, where):
    """The body of a group whose opening brace ends at start, by matching braces."""
    depth, at = 1, start
    while depth and at < len(text):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        at += 1
    if depth:
        raise Failure(f"{where} is not closed")
    return text[start:at - 1]


def group(text, kind, name, where):
    """The body of a group, by its kind and name."""
    found = re.search(rf"\b{kind}\s*\(\s*{re.escape(name)}\s*\)\s*\{{", text)
    if not found:
        raise Failure(f"{where} has no {kind} {name}")
    return closed(text, found.end(), f"{where}: {kind} {name}")


def cell_parser(description):
    """Arguments of a bench on one arc of a cell."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--input", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--ports", required=True, help="the cell's ports in order, as one word with commas")
    return parser


def signoff_run(args):
    """The corner, supply and run folder that signoff sets, and the pins of the arc."""
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    pins = {"input": args.input, "output": args.output, "ports": args.ports.split(",")}
    return corner, vdd, folder, pins


def read_library(path, cell, output):
    """(max_capacitance of the output, max_transition, slew thresholds, derate, fastest slew, last load of its own tables), in ns and pF."""
    if not path.is_file():
        raise Failure(f"{path} is missing")
    text = path.read_text()
    where = str(path)
    pin = group(group(text, "cell", cell, where), "pin", output, f"{cell} in {where}")
    slews, loads = transition_index(pin, f"pin {output} of {cell}")
    return {
        "max_capacitance": attribute(pin, "max_capacitance", f"pin {output} of {cell}"),
        "max_transition": attribute(text, "default_max_transition", where),
        "lower": attribute(text, "slew_lower_threshold_pct_rise", where) / 100,
        "upper": attribute(text, "slew_upper_threshold_pct_rise", where) / 100,
        "derate": attribute(text, "slew_derate_from_library", where),
        "slew": slews[0],
        "last_load": loads[-1],
    }


def transitions(load_pf, library, cell, pins, vdd, folder):
    """Rise and fall transitions of the output in ns, from ngspice's own measures, with the input at the fastest slew."""
    ports = pins["ports"]
    ramp = library["slew"] * library["derate"] / (library["upper"] - library["lower"])
    low, high = library["lower"] * vdd, library["upper"] * vdd
    settle = 2 + 20 * load_pf
    second = 0.1 + ramp + settle
    deck = [
        f"* {cell} output transitions at {load_pf} pF",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f"vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        f"vin {pins['input']} 0 pwl(0 0 0.1n 0 {0.1 + ramp}n {vdd} {second}n {vdd} {second + ramp}n 0)",
        f"xdut {' '.join(ports)} {cell}",
        f"cload {pins['output']} 0 {load_pf}p",
        f".tran 1p {second + ramp + settle + 0.001}n",
        f".meas tran first trig v({pins['output']}) val={high} fall=1 targ v({pins['output']}) val={low} fall=1",
        f".meas tran last trig v({pins['output']}) val={low} rise=1 targ v({pins['output']}) val={high} rise=1",
        ".end",
    ]
    path = folder / f"load_{load_pf:.6g}.sp"
    path.write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"load_{load_pf:.6g}.log").write_text(text)
    if done.returncode or re.search(r"(?im)^\s*error|aborted|failed", text):
        raise Failure(f"ngspice failed on {path.name}; see its log")
    values = {}
    for name in ("first", "last"):
        found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not found:
            raise Failure(f"ngspice did not print {name} for {path.name}")
        values[name] = float(found[1]) / library["derate"] * 1e9
    return values["first"], values["last"]


def limit(library, slower_at):
    """The load in pF at which the slower transition reaches max_transition, searched inside the table; or its last load."""
    last = library["last_load"]
    if slower_at(last) <= library["max_transition"]:
        return last
    low, high = 0.0, last
    for _ in range(STEPS):
        middle = (low + high) / 2
        if slower_at(middle) <= library["max_transition"]:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def main(argv):
    args = cell_parser("Find an output's load limit by ngspice and compare it with Liberty's max_capacitance.").parse_args(argv)
    try:
        corner, vdd, folder, pins = signoff_run(args)
        library = read_library(Path("build/lib") / f"opril_{corner}.lib", args.cell, args.output)
        print(f"maxcap: {args.cell} {args.output} at {corner}, max_transition {library['max_transition']} ns, fastest slew {library['slew']} ns")

        def slower_at(load):
            rise_fall = transitions(load, library, args.cell, pins, vdd, folder)
            print(f"maxcap: at {load:.6g} pF the output takes {rise_fall[0]:.4g} ns to fall and {rise_fall[1]:.4g} ns to rise")
            return max(rise_fall)

        expected = limit(library, slower_at)
    except (Failure, KeyError, ValueError) as problem:
        print(f"maxcap: Error: {problem}")
        return 1
    print(f"expected_pf = {expected:.6g}")
    print(f"liberty_pf = {library['max_capacitance']:.6g}")
    print(f"ratio = {library['max_capacitance'] / expected:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
