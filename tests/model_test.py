#!/usr/bin/env python3
"""Placement model test"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OPRIL = ROOT / "target" / "release" / "opril"
BUILD = Path("build") / "test-model"
CASES = ROOT / "tests" / "cases" / "model"
MISSES = CASES / "misses.toml"
ROUTED = ("found", "optimal")


def run(command):
    done = subprocess.run([str(word) for word in command], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, (done.stdout + done.stderr).strip()


class Failed(Exception):
    """A step that stopped the cell, with the word that the step said."""

    def __init__(self, word, message, model=None):
        super().__init__(message)
        self.word = word
        self.model = model


def word_of(text):
    """The solver step's word, the part before the first colon of what it printed, and the rest."""
    found = re.match(r"\s*(\w+):\s*(.*)", text, re.S)
    return (found[1], found[2]) if found else ("error", text)


def solve(model, seed, limit):
    """Solve one model file; returns the status of its solution, or raises the solver step's word."""
    out = model.with_suffix(".json")
    started = time.monotonic()
    status, text = run([sys.executable, ROOT / "solver" / "solve.py", model, "--out", out, "--seed", seed, "--limit", limit])
    print(f"      {text} [{time.monotonic() - started:.1f} s]")
    if status:
        raise Failed(*word_of(text), model.stem)
    return json.loads((ROOT / out).read_text())["status"]


def opril(*words):
    status, text = run([OPRIL, *words, "--build", BUILD])
    if status:
        raise Failed("error", text)
    return text


def solve_cell(cell, cells, seed, limit, jobs):
    """Emit, solve and read back every stage of a cell; returns the printed orders."""
    opril("model", cell, "--cells", cells)
    folder = ROOT / BUILD / "model" / cell
    models = [model.relative_to(ROOT) for model in sorted(folder.glob("*.pbtxt"))]

    # stage models, each in a solver process of its own
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda model: catch(lambda: solve(model, seed, limit)), models))
    for result in results:
        if isinstance(result, Failed):
            raise result
    text = opril("orders", cell, "--cells", cells)
    print("\n".join(f"      {line}" for line in text.splitlines()) or "      no stage to solve")
    return text


def catch(step):
    try:
        return step()
    except Failed as failed:
        return failed


def route_cell(cell, cells, seed, limit):
    """Solve the row models and the track model of a cell; returns what the steps printed and the track's word."""
    folder = BUILD / "model" / cell
    printed = [opril("row", cell, "--cells", cells)]
    if (ROOT / folder / "row.pbtxt").exists():
        solve(folder / "row.pbtxt", seed, limit)
    printed.append(opril("drawn", cell, "--cells", cells))
    if (ROOT / folder / "row_drawn.pbtxt").exists():
        solve(folder / "row_drawn.pbtxt", seed, limit)
    text = opril("track", cell, "--cells", cells)
    printed.append(text)
    print("\n".join(f"      {line}" for line in "\n".join(printed).splitlines()))
    track = folder / "track.pbtxt"
    if not (ROOT / track).exists():
        raise Failed("error", f"opril track wrote no {track}")
    word = solve(track, seed, limit)

    # draw what routed, for DRC and LVS of the cases
    if word in ROUTED:
        print(f"      {opril('draw', cell, '--cells', cells)}")
    return "\n".join(printed), word


def placed_faults(wanted, orders, placed):
    """Faults against a case's [row] expectations: widths, cut, span and the end nets of placed stages."""
    faults = []
    row = wanted.get("row", {})
    widths = re.search(r"least width (\d+) sites, drawn at (\d+) sites", placed)
    figures = re.search(r"row of (\d+) sites, worst cut (\d+), span (\d+)", placed)
    for key, found, index in (("least", widths, 1), ("drawn", widths, 2), ("cut", figures, 2), ("span", figures, 3)):
        if key in row and (found is None or int(found[index]) != row[key]):
            faults.append(f"the row's {key} is {found[index] if found else 'not printed'}, not {row[key]}")
    for stage, rows in row.get("ends", {}).items():
        chosen = re.search(rf"^\s*stage {re.escape(stage)}: order (\d+)(, mirrored)?", placed, re.M)
        if not chosen:
            faults.append(f"the row does not place stage {stage}")
            continue
        listed = re.search(rf"^\s*order {chosen[1]}: (.*)$", orders.split(f" {stage}: ", 1)[-1], re.M)
        for polarity, pair in rows.items():
            ends = re.search(rf"\b{polarity}: [^\[]*\[ends (\S+) (\S+)\]", listed[1]) if listed else None
            found = [ends[1], ends[2]] if ends else None
            if found and chosen[2]:
                found.reverse()
            if found != pair:
                faults.append(f"the row places stage {stage} with the {polarity} row's ends {found}, not {pair}")
    return faults


def stage_faults(cell, wanted, text):
    """Faults against a case's [stage] expectations: the sites and the end nets that some order must offer."""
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


def check(cell, cells, wanted, args):
    """Faults of one cell or case, each with its word: a solve's word, or 'wrong' for a result off its mark."""
    try:
        orders = solve_cell(cell, cells, args.seed, args.limit, args.jobs)
        faults = [("wrong", fault) for fault in stage_faults(cell, wanted, orders)]
        if "track" not in wanted:
            return faults
        placed, word = route_cell(cell, cells, args.seed, args.limit)
    except Failed as failed:
        # a case that must not route passes only on the track model's own word
        says = wanted.get("track", {}).get("says")
        if failed.model == "track" and failed.word == says:
            return []
        return [(failed.word, str(failed))]
    says = wanted["track"].get("says", "found")
    if says in ROUTED:
        faults += [("wrong", fault) for fault in placed_faults(wanted, orders, placed)]
    if (word in ROUTED) != (says in ROUTED):
        faults.append((word, f"the track solve says {word}, not {says}"))
    return faults


def report(name, faults, miss):
    """Print a cell's result; returns 'pass', 'miss' or 'fail'. A listed miss must fail with its listed word."""
    if miss and faults and all(word == miss["word"] for word, _ in faults):
        for _, fault in faults:
            print(f"MISS  {name}: {fault} (listed: {miss['reason']})")
        return "miss"
    if miss and not faults:
        print(f"FAIL  {name}: listed as a miss ({miss['reason']}) but it passes; take it off the list")
        return "fail"
    for word, fault in faults:
        listed = f" (listed with the word {miss['word']})" if miss else ""
        print(f"FAIL  {name}: {word}: {fault}{listed}")
    return "fail" if faults else "pass"


def main(argv):
    parser = argparse.ArgumentParser(description="Solve the placement models of the library's cells and of the model cases.")
    parser.add_argument("--seed", required=True)
    parser.add_argument("--limit", required=True, help="deterministic time limit of each solve")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="stage models solved at once")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    listed = tomllib.loads(MISSES.read_text()) if MISSES.exists() else {}
    results = []
    for cell in args.cells:
        print(f"model test: {cell}")
        recipe = tomllib.loads((ROOT / "cells" / cell / "recipe.toml").read_text())
        wanted = {"track": {"says": "found"}} if recipe.get("kind") == "logic" else {}
        results.append(report(cell, check(cell, "cells", wanted, args), listed.get(cell)))
    for case in sorted(path.name for path in CASES.iterdir() if path.is_dir()):
        print(f"model test: case {case}")
        path = CASES / case / "expect.toml"
        if not path.exists():
            print(f"FAIL  {case}: {path.relative_to(ROOT)} is missing")
            results.append("fail")
            continue
        wanted = tomllib.loads(path.read_text())
        results.append(report(case, check(case, CASES.relative_to(ROOT), wanted, args), wanted.get("miss")))
    passed, misses, failed = (results.count(word) for word in ("pass", "miss", "fail"))
    print(f"model test: {passed} of {len(results)} cells and cases passed, {misses} listed misses, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
