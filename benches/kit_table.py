#!/usr/bin/env python3
"""OPRIL cells beside the kit's"""

import argparse
import os
import re
import sys
from pathlib import Path

CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
TABLES = [("cell_rise", "rise delay"), ("cell_fall", "fall delay"), ("rise_transition", "rise slew"), ("fall_transition", "fall slew")]


def body(text, kind, name):
    found = re.search(rf"\b{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text)
    if not found:
        raise SystemExit(f"kit_table: no {kind} {name}")
    depth, at = 1, found.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        at += 1
    return text[found.end():at - 1]


def numbers(text, key):
    found = re.search(rf"\b{key}\s*\(([^)]*)\)", text.replace("\\\n", " "))
    if not found:
        raise SystemExit(f"kit_table: no {key}")
    return [float(word) for word in re.findall(r"[-+0-9.eE]+", found[1])]


def value(text, key):
    found = re.search(rf"\b{key}\s*:\s*([-+0-9.eE]+)\s*;", text)
    if not found:
        raise SystemExit(f"kit_table: no {key}")
    return float(found[1])


def at(table, slew, load):
    """Bilinear interpolation inside the table, as timing tools read it."""
    rows, columns, values = numbers(table, "index_1"), numbers(table, "index_2"), numbers(table, "values")

    def bracket(index, x):
        k = max(1, min(len(index) - 1, next((k for k, one in enumerate(index) if one >= x), len(index) - 1)))
        return k - 1, k, (x - index[k - 1]) / (index[k] - index[k - 1])

    r0, r1, u = bracket(rows, slew)
    c0, c1, v = bracket(columns, load)
    grid = lambda r, c: values[r * len(columns) + c]
    return (1 - u) * ((1 - v) * grid(r0, c0) + v * grid(r0, c1)) + u * ((1 - v) * grid(r1, c0) + v * grid(r1, c1))


def area(path, cell):
    return value(body(path.read_text(), "cell", cell), "area")


def leakage(path, cell):
    return value(body(path.read_text(), "cell", cell), "cell_leakage_power")


def figures(path, cell, pin_in, pin_out, slew, load):
    text = path.read_text()
    whole = body(text, "cell", cell)
    timing = body(body(whole, "pin", pin_out), "timing", "")
    found = {label: at(body(timing, kind, numbers_name(timing, kind)), slew, load) * 1000 for kind, label in TABLES}
    found["input capacitance"] = value(body(whole, "pin", pin_in), "capacitance") * 1000
    found["leakage"] = value(whole, "cell_leakage_power")
    return found


def numbers_name(text, kind):
    found = re.search(rf"\b{kind}\s*\(\s*(\w+)\s*\)", text)
    if not found:
        raise SystemExit(f"kit_table: no {kind}")
    return found[1]


def main(argv):
    parser = argparse.ArgumentParser(description="Print a cell's figures beside a kit cell's, at one grid point of each corner.")
    parser.add_argument("--cell", default="opril_inv_2")
    parser.add_argument("--kit-cell", default="sg13g2_inv_2")
    parser.add_argument("--input", default="A")
    parser.add_argument("--output", default="Y")
    parser.add_argument("--slew", type=float, default=0.3294, help="input slew, ns")
    parser.add_argument("--load", type=float, default=0.0648, help="output load, pF")
    parser.add_argument("--lib", default="lib", help="folder of the OPRIL Liberty files")
    parser.add_argument("--no-arcs", action="store_true", help="area and leakage only, for a cell without arcs")
    args = parser.parse_args(argv)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    mine_lib = lambda corner: Path(args.lib) / f"opril_{corner}.lib"
    kit_lib = lambda corner: kit / f"sg13g2_stdcell_{corner}.lib"
    units = {"input capacitance": "fF", "leakage": "pW", "area": "um2"}
    print(f"| Corner | Figure | {args.cell} | {args.kit_cell} | Ratio |")
    print("|---|---|---|---|---|")
    for corner in CORNERS:
        mine = {"area": area(mine_lib(corner), args.cell)}
        theirs = {"area": area(kit_lib(corner), args.kit_cell)}
        if args.no_arcs:
            mine["leakage"] = leakage(mine_lib(corner), args.cell)
            theirs["leakage"] = leakage(kit_lib(corner), args.kit_cell)
        else:
            mine.update(figures(mine_lib(corner), args.cell, args.input, args.output, args.slew, args.load))
            theirs.update(figures(kit_lib(corner), args.kit_cell, args.input, args.output, args.slew, args.load))
        for name in mine:
            unit = units.get(name, "ps")
            print(f"| {corner} | {name} | {mine[name]:.4g} {unit} | {theirs[name]:.4g} {unit} | {mine[name] / theirs[name]:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
