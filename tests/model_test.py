#!/usr/bin/env python3
"""Placement model test"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OPRIL = ROOT / "target" / "release" / "opril"
BUILD = Path("build") / "test-model"
CASES = ROOT / "tests" / "cases" / "model"
MISSES = CASES / "misses.toml"
JOBS = os.cpu_count() or 1


def run(command):
    done = subprocess.run([str(word) for word in command], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, (done.stdout + done.stderr).strip()


def solve_cell(cell, cells, seed, limit):
    """Emit, solve and read back every stage of a cell; returns the printed orders, or None on failure."""
    status, text = run([OPRIL, "model", cell, "--cells", cells, "--build", BUILD])
    if status:
        print(f"FAIL  {cell}: {text}")
        return None
    # stage models, each in a solver process of its own
    models = [model.relative_to(ROOT) for model in sorted((ROOT / BUILD / "model" / cell).glob("*.smt2")) if model.stem not in ("row", "track")]
    command = lambda model: [sys.executable, ROOT / "solver" / "solve.py", model, "--out", model.with_suffix(".json"), "--seed", seed, "--limit", limit]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda model: run(command(model)), models))
    for model, (status, text) in zip(models, results):
        print(f"      {text}")
        if status:
            print(f"FAIL  {cell} {model.stem}")
            return None
    status, text = run([OPRIL, "orders", cell, "--cells", cells, "--build", BUILD])
    if status:
        print(f"FAIL  {cell}: {text}")
        return None
    print("\n".join(f"      {line}" for line in text.splitlines()) or "      no stage to solve")
    return text


def route_cell(cell, cells, seed, limit):
    """Solve the row and track models of a case; returns the printed row and the track solve's word."""
    printed = []
    status, text = run([OPRIL, "row", cell, "--cells", cells, "--build", BUILD])
    if status:
        return None, f"row model: {text}"
    row = ROOT / BUILD / "model" / cell / "row.smt2"
    if row.exists():
        status, text = run([sys.executable, ROOT / "solver" / "solve.py", row.relative_to(ROOT), "--out", row.with_suffix(".json").relative_to(ROOT),
                            "--seed", seed, "--limit", limit])
        print(f"      {text}")
        if status:
            return None, f"row solve: {text}"
    status, text = run([OPRIL, "track", cell, "--cells", cells, "--build", BUILD])
    print("\n".join(f"      {line}" for line in text.splitlines()))
    if status:
        return None, f"track model: {text}"
    printed.append(text)
    track = ROOT / BUILD / "model" / cell / "track.smt2"
    status, text = run([sys.executable, ROOT / "solver" / "solve.py", track.relative_to(ROOT), "--out", track.with_suffix(".json").relative_to(ROOT),
                        "--seed", seed, "--limit", limit])
    print(f"      {text}")
    word = text.split(":", 1)[0].split()[0] if text else "nothing"
    return "\n".join(printed), word


def routed(cell, wanted, placed, word):
    """Faults against a case's [row] and [track] expectations."""
    faults = []
    if placed is None:
        return [f"the row was not placed: {word}"]
    for stage in wanted.get("row", {}).get("not_first", []):
        found = re.search(rf"^\s*stage {re.escape(stage)}: order (\d+)", placed, re.M)
        if not found:
            faults.append(f"the row does not place stage {stage}")
        elif found[1] == "0":
            faults.append(f"the row places stage {stage} in its first order")
    says = wanted.get("track", {}).get("says")
    if says is not None and word != says:
        faults.append(f"the track solve says {word}, not {says}")
    return faults


def expected(cell, text):
    """Faults against a case's expect.toml: the sites and the end nets that some order must offer."""
    path = CASES / cell / "expect.toml"
    if not path.exists():
        return [f"{path.relative_to(ROOT)} is missing"]
    wanted = tomllib.loads(path.read_text())
    faults = []
    for stage, rules in wanted.get("stage", {}).items():
        header = re.search(rf"^{re.escape(cell)} {re.escape(stage)}: (\d+) orders of (\d+) sites$", text, re.M)
        if not header:
            faults.append(f"stage {stage} printed no orders")
            continue
        if int(header[2]) != rules["sites"]:
            faults.append(f"stage {stage} takes {header[2]} sites, not {rules['sites']}")
        for row in ("n", "p"):
            ends = {tuple(pair) for pair in re.findall(rf"\b{row}: [^\[]*\[ends (\S+) (\S+)\]", text)}
            for pair in rules.get(f"{row}_ends", []):
                if tuple(pair) not in ends:
                    faults.append(f"no order of stage {stage} has the {row} row's end nets {pair[0]} and {pair[1]}")
    return faults


def main(argv):
    parser = argparse.ArgumentParser(description="Solve the placement models of the library's cells and of the model cases.")
    parser.add_argument("--seed", required=True)
    parser.add_argument("--limit", required=True)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    failed = 0
    misses = 0
    listed = tomllib.loads(MISSES.read_text()) if MISSES.exists() else {}
    for cell in args.cells:
        print(f"model test: {cell}")
        text = solve_cell(cell, "cells", args.seed, args.limit)
        if text is None:
            failed += 1
            continue

        # a cell of several stages must also be placed and routed
        recipe = tomllib.loads((ROOT / "cells" / cell / "recipe.toml").read_text())
        if len(recipe.get("stage", [])) < 2:
            continue
        placed, word = route_cell(cell, "cells", args.seed, args.limit)
        faults = routed(cell, {"track": {"says": "solved"}}, placed, word)
        if faults and cell in listed:
            misses += 1
            print("\n".join(f"MISS  {cell}: {fault} (listed: {listed[cell]})" for fault in faults))
        elif cell in listed:
            print(f"FAIL  {cell}: listed as a miss ({listed[cell]}) but it passes; take it off the list")
            failed += 1
        else:
            print("\n".join(f"FAIL  {cell}: {fault}" for fault in faults))
            failed += bool(faults)
    for case in sorted(path.name for path in CASES.iterdir() if path.is_dir()):
        print(f"model test: case {case}")
        text = solve_cell(case, CASES.relative_to(ROOT), args.seed, args.limit)
        faults = ["it was not solved"] if text is None else expected(case, text)
        path = CASES / case / "expect.toml"
        wanted = tomllib.loads(path.read_text()) if path.exists() else {}
        if text is not None and ("row" in wanted or "track" in wanted):
            placed, word = route_cell(case, CASES.relative_to(ROOT), args.seed, args.limit)
            faults += routed(case, wanted, placed, word)

        # a listed miss is reported and counted apart, and must still miss
        miss = wanted.get("miss")
        if miss and faults:
            misses += 1
            for fault in faults:
                print(f"MISS  {case}: {fault} (listed: {miss})")
            continue
        if miss:
            faults = [f"listed as a miss ({miss}) but it passes; take it off the list"]
        for fault in faults:
            print(f"FAIL  {case}: {fault}")
        failed += bool(faults)
    total = len(args.cells) + sum(1 for path in CASES.iterdir() if path.is_dir())
    print(f"model test: {total - failed - misses} of {total} cells and cases passed, {misses} listed misses")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
