#!/usr/bin/env python3
"""Delay tables between their grid points"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from max_capacitance import Failure, attribute, cell_parser, closed, group, numbers, signoff_run

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RELATIVE = 0.05
FLOOR_NS = 0.002
STEP_SCALES = (1.0, 0.9, 0.8)


def values(body, where):
    """The rows of a table's values, one quoted string each."""
    found = re.search(r"\bvalues\s*\(((?:\s*\"[^\"]*\"\s*,?\s*\\?\s*)+)\)", body)
    if not found:
        raise Failure(f"{where} has no values")
    try:
        return [[float(word) for word in row.split(",")] for row in re.findall(r"\"([^\"]*)\"", found[1])]
    except ValueError:
        raise Failure(f"cannot read the values of {where}")


def timing_of(pin, related, where):
    """The body of the pin's timing group whose related_pin is the input."""
    bodies = []
    for start in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pin):
        body = closed(pin, start.end(), f"a timing group of {where}")
        if re.search(rf"\brelated_pin\s*:\s*\"?{re.escape(related)}\"?\s*;", body):
            bodies.append(body)
    if len(bodies) != 1:
        raise Failure(f"{where} has {len(bodies)} timing groups from {related}, not 1")
    return bodies[0]


def read_library(path, cell, input_pin, output):
    """Thresholds, derate, sense and the four delay and slew tables of one arc, in ns and pF."""
    if not path.is_file():
        raise Failure(f"{path} is missing")
    text = path.read_text().replace("\\\n", " ")
    where = str(path)
    pin = group(group(text, "cell", cell, where), "pin", output, f"{cell} in {where}")
    arc = f"{input_pin} to {output} of {cell}"
    timing = timing_of(pin, input_pin, f"pin {output} of {cell}")
    sense = re.search(r"\btiming_sense\s*:\s*(positive_unate|negative_unate)\s*;", timing)
    if not sense:
        raise Failure(f"{arc} has no unate timing_sense")
    library = {
        "input": attribute(text, "input_threshold_pct_rise", where) / 100,
        "output": attribute(text, "output_threshold_pct_rise", where) / 100,
        "lower": attribute(text, "slew_lower_threshold_pct_rise", where) / 100,
        "upper": attribute(text, "slew_upper_threshold_pct_rise", where) / 100,
        "derate": attribute(text, "slew_derate_from_library", where),
        "inverting": sense[1] == "negative_unate",
        "tables": {},
    }
    names = {"input": "input_threshold", "output": "output_threshold", "lower": "slew_lower_threshold", "upper": "slew_upper_threshold"}
    for kind, name in names.items():
        if attribute(text, f"{name}_pct_fall", where) / 100 != library[kind]:
            raise Failure(f"{where} has other rising and falling {name}s")
    for kind in TABLES:
        found = re.findall(rf"\b{kind}\s*\(\s*\w*\s*\)\s*\{{([^{{}}]*)\}}", timing)
        if len(found) != 1:
            raise Failure(f"{arc} has {len(found)} {kind} tables, not 1")
        here = f"{kind} of {arc}"
        slews, loads, rows = numbers(found[0], "index_1", here), numbers(found[0], "index_2", here), values(found[0], here)
        if len(slews) < 2 or len(loads) < 2 or len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
            raise Failure(f"{here} is not {len(slews)} by {len(loads)}")
        if any(b <= a for a, b in zip(slews, slews[1:])) or any(b <= a for a, b in zip(loads, loads[1:])):
            raise Failure(f"the index of {here} does not rise")
        library["tables"][kind] = (slews, loads, rows)
    if len({(tuple(slews), tuple(loads)) for slews, loads, _ in library["tables"].values()}) != 1:
        raise Failure(f"the tables of {arc} have other indexes")
    return library


def bilinear(table, slew, load):
    """The table read at a point inside its index, as a timing tool reads it."""
    slews, loads, rows = table

    def bracket(index, x):
        if not index[0] <= x <= index[-1]:
            raise Failure(f"{x} lies outside the index {index[0]} to {index[-1]}")
        k = next(k for k in range(1, len(index)) if x <= index[k])
        return k - 1, (x - index[k - 1]) / (index[k] - index[k - 1])

    row, u = bracket(slews, slew)
    column, v = bracket(loads, load)
    near = (1 - v) * rows[row][column] + v * rows[row][column + 1]
    far = (1 - v) * rows[row + 1][column] + v * rows[row + 1][column + 1]
    return (1 - u) * near + u * far


def points(slews, loads, extra_loads):
    """The centre of every grid cell, and each extra load at every grid slew."""
    found = [((a + b) / 2, (c + d) / 2) for a, b in zip(slews, slews[1:]) for c, d in zip(loads, loads[1:])]
    for load in extra_loads:
        if not loads[0] < load < loads[-1]:
            raise Failure(f"the load {load} pF lies outside the index {loads[0]} to {loads[-1]}")
        found += [(slew, load) for slew in slews]
    return found


def error_over_allowance(table_ns, simulated_ns):
    """How many times the allowance of 5 % or 2 ps the table misses ngspice by."""
    return abs(table_ns - simulated_ns) / max(RELATIVE * abs(simulated_ns), FLOOR_NS)


def worst(library, simulated):
    """The greatest error over the allowance, with its table and point, of every simulated point."""
    found = None
    for (slew, load), figures in simulated.items():
        for kind in TABLES:
            table_ns = bilinear(library["tables"][kind], slew, load)
            ratio = error_over_allowance(table_ns, figures[kind])
            if found is None or ratio > found[0]:
                found = (ratio, kind, slew, load, table_ns, figures[kind])
    if found is None:
        raise Failure("no point was simulated")
    return found


def deck(library, cell, pins, vdd, slew, loads, scale=1.0):
    """One input slew, up then down, for each load in turn, with the time step shortened by the scale."""
    ramp = slew * library["derate"] / (library["upper"] - library["lower"])
    settle = 1.0 + 15 * max(loads)
    first, second = 0.1, 0.1 + ramp + settle
    stop = second + ramp + settle
    step = min(max(ramp / 100, 0.0001), 0.002) * scale
    source, output = pins["input"], pins["output"]
    middle, low, high = library["input"] * vdd, library["lower"] * vdd, library["upper"] * vdd
    out_middle = library["output"] * vdd
    # the input's rising edge moves the output down when the arc inverts
    up, down = ("fall", "rise") if library["inverting"] else ("rise", "fall")
    lines = [
        f"* {cell} {source} to {output} at input slew {slew} ns",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f"vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        f"vin {source} 0 pwl(0 0 {first}n 0 {first + ramp:.6f}n {vdd} {second:.6f}n {vdd} {second + ramp:.6f}n 0)",
        f"xdut {' '.join(pins['ports'])} {cell}",
        f"cload {output} 0 {loads[0]}p",
        ".control",
    ]
    for index, load in enumerate(loads):
        lines += [
            f"alter cload = {load}p",
            f"tran {step:.6f}n {stop:.6f}n 0 {step:.6f}n",
            f"meas tran cell_{up}_{index} trig v({source}) val={middle} rise=1 targ v({output}) val={out_middle} {up}=1",
            f"meas tran cell_{down}_{index} trig v({source}) val={middle} fall=1 targ v({output}) val={out_middle} {down}=1",
            f"meas tran fall_transition_{index} trig v({output}) val={high} fall=1 targ v({output}) val={low} fall=1",
            f"meas tran rise_transition_{index} trig v({output}) val={low} rise=1 targ v({output}) val={high} rise=1",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(library, cell, pins, vdd, folder, slew, loads):
    """ngspice's figures in ns at each load of one slew."""
    # ngspice 45 can abort a run with "timestep too small" where a step lands a hair short of a breakpoint of the
    # input or of the stop, so an aborted run is repeated with a shorter step, which moves the steps off it
    for attempt, scale in enumerate(STEP_SCALES):
        name = f"slew_{slew:.6g}_{attempt}"
        path = folder / f"{name}.sp"
        path.write_text(deck(library, cell, pins, vdd, slew, loads, scale))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        text = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(text)
        if not check_log(text, done.returncode, path.name):
            return read_measures(text, loads, library["derate"], path.name)
        print(f"between: ngspice aborted {path.name}")
    raise Failure(f"ngspice aborted each of {len(STEP_SCALES)} runs at {slew:.6g} ns; see their logs")


def check_log(text, code, where):
    """Whether ngspice aborted the run; any other error fails."""
    if re.search(r"(?i)timestep too small|aborted", text):
        return True
    if code or re.search(r"(?im)^\s*error|failed", text):
        raise Failure(f"ngspice failed on {where}; see its log")
    return False


def read_measures(text, loads, derate, where):
    found = {}
    for index, load in enumerate(loads):
        figures = {}
        for kind in TABLES:
            match = re.search(rf"(?m)^\s*{kind}_{index}\s*=\s*(\S+)", text)
            if not match:
                raise Failure(f"ngspice did not print {kind}_{index} for {where}")
            try:
                seconds = float(match[1])
            except ValueError:
                raise Failure(f"cannot read {kind}_{index} = {match[1]!r} in {where}")
            figures[kind] = seconds * 1e9 / (derate if kind.endswith("transition") else 1)
        found[load] = figures
    return found


def main(argv):
    parser = cell_parser("Simulate a cell's delay and slew tables between their grid points and compare them with the bilinear reading.")
    parser.add_argument("--load", type=float, action="append", default=None, help="a load in pF to try at every grid slew (default 0.01)")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        corner, vdd, folder, pins = signoff_run(args)
        library = read_library(Path("build/lib") / f"opril_{corner}.lib", args.cell, args.input, args.output)
        slews, loads, _ = library["tables"]["cell_rise"]
        between = points(slews, loads, args.load or [0.01])
        grid = (slews[len(slews) // 2], loads[len(loads) // 2])
        by_slew = {}
        for slew, load in between + [grid]:
            by_slew.setdefault(slew, []).append(load)
        print(f"between: {args.cell} {args.input} to {args.output} at {corner}, {len(between)} points between the grid and one on it, {len(by_slew)} ngspice runs")

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            runs = {slew: pool.submit(simulate, library, args.cell, pins, vdd, folder, slew, sorted(set(found))) for slew, found in by_slew.items()}
            simulated = {(slew, load): figures for slew, run in runs.items() for load, figures in run.result().items()}

        on_grid = worst(library, {grid: simulated[grid]})
        found = worst(library, {point: simulated[point] for point in between})
    except (Failure, KeyError, ValueError) as problem:
        print(f"between: Error: {problem}")
        return 1
    ratio, kind, slew, load, table_ns, simulated_ns = found
    print(f"between: worst is {kind} at {slew:.6g} ns and {load:.6g} pF, {table_ns * 1000:.4g} ps in the table and {simulated_ns * 1000:.4g} ps in ngspice")
    print(f"between: at the grid point {grid[0]:.6g} ns and {grid[1]:.6g} pF the worst is {on_grid[1]}, {on_grid[4] * 1000:.4g} ps in the table and {on_grid[5] * 1000:.4g} ps in ngspice")
    print(f"error_over_allowance = {ratio:.6g}")
    print(f"grid_error_over_allowance = {on_grid[0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
