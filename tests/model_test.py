#!/usr/bin/env python3
"""Placement model test"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OPRIL = ROOT / "target" / "release" / "opril"
BUILD = Path("build") / "test-model"
CASES = ROOT / "tests" / "cases" / "model"


def run(command):
    done = subprocess.run([str(word) for word in command], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, (done.stdout + done.stderr).strip()


def solve_cell(cell, cells, seed, rlimit):
    """Emit, solve and read back every stage of a cell; returns the printed orders, or None on failure."""
    status, text = run([OPRIL, "model", cell, "--cells", cells, "--build", BUILD])
    if status:
        print(f"FAIL  {cell}: {text}")
        return None
    for model in sorted((ROOT / BUILD / "model" / cell).glob("*.smt2")):
        model = model.relative_to(ROOT)
        status, text = run([sys.executable, ROOT / "solver" / "solve.py", model, "--out", model.with_suffix(".json"),
                            "--seed", seed, "--rlimit", rlimit])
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
    parser.add_argument("--rlimit", required=True)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    failed = 0
    for cell in args.cells:
        print(f"model test: {cell}")
        failed += solve_cell(cell, "cells", args.seed, args.rlimit) is None
    for case in sorted(path.name for path in CASES.iterdir() if path.is_dir()):
        print(f"model test: case {case}")
        text = solve_cell(case, CASES.relative_to(ROOT), args.seed, args.rlimit)
        faults = ["it was not solved"] if text is None else expected(case, text)
        for fault in faults:
            print(f"FAIL  {case}: {fault}")
        failed += bool(faults)
    total = len(args.cells) + sum(1 for path in CASES.iterdir() if path.is_dir())
    print(f"model test: {total - failed} of {total} cells and cases passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
