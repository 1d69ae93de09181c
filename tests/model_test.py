#!/usr/bin/env python3
"""Placement model test"""

import argparse
import json
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OPRIL = ROOT / "target" / "release" / "opril"
BUILD = Path("build") / "test-model"
CASES = ROOT / "tests" / "cases" / "model"
MISSES = CASES / "misses.toml"
ROUTED = ("found", "optimal")

# A listed miss names the track solve's word, or "wrong" for a figure off its mark where every step passes.
MISS_WORDS = ("unsat", "undecided", "wrong")


def run(command):
    done = subprocess.run([str(word) for word in command], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, (done.stdout + done.stderr).strip()


class Failed(Exception):
    """A step that stopped the cell, with the word that the step said."""

    def __init__(self, word, message, model=None):
        super().__init__(message)
        self.word = word
        self.model = model


def first_word(status, text):
    """The word that the solver step prints first, and any fault of its exit status against that word."""
    word = text.split()[0].rstrip(":") if text else "nothing"
    if status == 0 and word != "solved":
        return word, [f"the solve exits 0 but says {word}"]
    if status != 0 and word == "solved":
        return "error", [f"the solve says solved but exits {status}"]
    return word, []


def solve(model, seed, limit):
    """Solve one model file; returns the status of its solution, or raises the solver step's word."""
    out = model.with_suffix(".json")
    started = time.monotonic()
    status, text = run([sys.executable, ROOT / "solver" / "solve.py", model, "--out", out, "--seed", seed, "--limit", limit])
    print(f"      {text} [{time.monotonic() - started:.1f} s]")
    word, faults = first_word(status, text)
    if faults:
        raise Failed("error", f"{model.name}: {faults[0]}", model.stem)
    if status:
        raise Failed(word, text, model.stem)
    return json.loads((ROOT / out).read_text())["status"]


def opril(build, *words):
    status, text = run([OPRIL, *words, "--build", build])
    if status:
        raise Failed("error", text)
    return text


def solve_cell(cell, cells, build, seed, limit):
    """Emit, solve and read back every stage of a cell; returns the printed orders."""
    opril(build, "model", cell, "--cells", cells)
    folder = ROOT / build / "model" / cell
    models = [model.relative_to(ROOT) for model in sorted(folder.glob("*.pbtxt"))]

    # stage models one after another, since the cells and cases run in parallel
    results = [catch(lambda: solve(model, seed, limit)) for model in models]
    failures = [result for result in results if isinstance(result, Failed)]
    for failed in failures:
        print(f"FAIL  {cell} {failed.model}: {failed}")
    if failures:
        raise failures[0]
    text = opril(build, "orders", cell, "--cells", cells)
    print("\n".join(f"      {line}" for line in text.splitlines()) or "      no stage to solve")
    return text


def catch(step):
    try:
        return step()
    except Failed as failed:
        return failed


def route_cell(cell, cells, build, seed, limit, track_limit):
    """Solve the row models and the track model of a cell; returns what the steps printed and the track's word."""
    folder = build / "model" / cell
    printed = [opril(build, "row", cell, "--cells", cells)]
    if (ROOT / folder / "row.pbtxt").exists():
        solve(folder / "row.pbtxt", seed, limit)
    printed.append(opril(build, "drawn", cell, "--cells", cells))
    if (ROOT / folder / "row_drawn.pbtxt").exists():
        solve(folder / "row_drawn.pbtxt", seed, limit)
    text = opril(build, "track", cell, "--cells", cells)
    printed.append(text)
    print("\n".join(f"      {line}" for line in "\n".join(printed).splitlines()))
    track = folder / "track.pbtxt"
    if not (ROOT / track).exists():
        raise Failed("error", f"opril track wrote no {track}")
    word = solve(track, seed, track_limit)

    # draw what routed, for DRC and LVS of the cases
    if word in ROUTED:
        print(f"      {opril(build, 'draw', cell, '--cells', cells)}")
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


def check(cell, cells, build, wanted, args):
    """Figures off their mark, faults of every step but the track solve, and the track solve's word: "found" for a
    routing, None when it did not run."""
    try:
        orders = solve_cell(cell, cells, build, args.seed, args.limit)
    except Failed as failed:
        return [], [f"{failed.word}: {failed}"], None
    wrong = stage_faults(cell, wanted, orders)
    if "track" not in wanted:
        return wrong, [], None
    try:
        placed, word = route_cell(cell, cells, build, args.seed, args.limit, args.track_limit)
    except Failed as failed:
        if failed.model == "track":
            return wrong, [], failed.word
        return wrong, [f"{failed.word}: {failed}"], None
    wrong += placed_faults(wanted, orders, placed)
    return wrong, [], ("found" if word in ROUTED else word)


def load_misses(path):
    """The entries of a misses file, and a fault when the file is missing or not TOML."""
    try:
        return tomllib.loads(Path(path).read_text()), []
    except OSError as problem:
        return {}, [f"cannot read {path}: {problem.strerror}"]
    except tomllib.TOMLDecodeError as problem:
        return {}, [f"{path} is not TOML: {problem}"]


def listing(entry):
    """The word and reason of a listed miss; raises ValueError when the entry is garbled."""
    if not isinstance(entry, dict):
        raise ValueError(f"the entry {entry!r} is not a table of says and reason")
    if set(entry) != {"says", "reason"}:
        raise ValueError(f"the entry has the keys {sorted(entry)}, not says and reason")
    if entry["says"] not in MISS_WORDS:
        raise ValueError(f"the entry says {entry['says']!r}, which is none of {', '.join(MISS_WORDS)}")
    if not isinstance(entry["reason"], str) or not entry["reason"].strip():
        raise ValueError("the entry gives no reason")
    return entry["says"], entry["reason"]


def judge(entry, faults, word, wanted, wrong=()):
    """Sort a cell or case into "pass", "miss" or "fail", with the lines to print.

    faults are those of every step but the track solve's word, which is None when the solve did not run, wanted
    is the word that the solve must say, or None, and wrong lists the figures off their mark. A listed case misses
    only when its track solve says exactly the listed word and nothing else fails, or, listed as "wrong", when
    every step does what it must and only figures are off their mark."""
    wrong = list(wrong)
    said = []
    if wanted is not None and word != wanted:
        said = [f"the track solve says {word}, not {wanted}" if word is not None else "the track solve did not run"]
    if entry is None:
        found = wrong + faults + said
        return ("fail" if found else "pass"), found
    try:
        says, reason = listing(entry)
    except ValueError as problem:
        return "fail", [f"garbled miss entry: {problem}"] + wrong + faults + said
    if says == "wrong" and wrong and not faults and not said:
        return "miss", [f"{line} (listed: {reason})" for line in wrong]
    if says != "wrong" and not wrong and not faults and said and word == says:
        return "miss", [f"the track solve says {word} (listed: {reason})"]
    if not wrong and not faults and not said:
        return "fail", [f"listed to miss with {says} ({reason}) but it passes; take it off the list"]
    return "fail", [f"listed to miss only with {says}"] + wrong + faults + said


LABELS = {"pass": "PASS", "miss": "MISS", "fail": "FAIL"}


def report(name, outcome, lines):
    print("\n".join(f"{LABELS[outcome]}  {name}: {line}" for line in lines) or f"{LABELS[outcome]}  {name}")


def test_one(name, args):
    """Test one library cell or case in a run folder of its own, and write its outcome there."""
    build = BUILD / name
    shutil.rmtree(ROOT / build, ignore_errors=True)
    (ROOT / build).mkdir(parents=True)
    print(f"model test: {name}")
    case = CASES / name
    if case.is_dir():
        path = case / "expect.toml"
        if path.exists():
            wanted = tomllib.loads(path.read_text())
            wrong, faults, word = check(name, CASES.relative_to(ROOT), build, wanted, args)
            says = wanted.get("track", {}).get("says")
            outcome, lines = judge(wanted.get("miss"), faults, word, "found" if says in ROUTED else says, wrong)
        else:
            outcome, lines = "fail", [f"{path.relative_to(ROOT)} is missing"]
    elif (ROOT / "cells" / name / "recipe.toml").exists():
        listed, _ = load_misses(MISSES)
        recipe = tomllib.loads((ROOT / "cells" / name / "recipe.toml").read_text())
        wanted = {"track": {"says": "found"}} if recipe.get("kind") == "logic" else {}
        wrong, faults, word = check(name, "cells", build, wanted, args)
        outcome, lines = judge(listed.get(name), faults, word, wanted.get("track", {}).get("says"), wrong)
    else:
        outcome, lines = "fail", ["no library cell or model case has this name"]
    report(name, outcome, lines)
    (ROOT / build / "result.json").write_text(json.dumps({"name": name, "outcome": outcome, "lines": lines}) + "\n")


def read_result(name):
    """The outcome and lines that a cell's run wrote, or a failure when its run wrote none."""
    path = ROOT / BUILD / name / "result.json"
    try:
        result = json.loads(path.read_text())
    except OSError:
        return "fail", [f"{path.relative_to(ROOT)} is missing, so its run stopped before its outcome"]
    except json.JSONDecodeError as problem:
        return "fail", [f"{path.relative_to(ROOT)} is not JSON: {problem}"]
    if not isinstance(result, dict) or result.get("name") != name or result.get("outcome") not in LABELS or not isinstance(result.get("lines"), list):
        return "fail", [f"{path.relative_to(ROOT)} is garbled"]
    return result["outcome"], result["lines"]


def summary(names):
    """Judge the outcomes of every named cell and case and the list of misses; returns the exit status."""
    counts = {"pass": 0, "miss": 0, "fail": 0}
    listed, faults = load_misses(MISSES)
    for fault in faults:
        print(f"FAIL  {fault}")
    stale = sorted(cell for cell in listed if not (ROOT / "cells" / cell / "recipe.toml").exists())
    for cell in stale:
        print(f"FAIL  {MISSES.relative_to(ROOT)} lists {cell}, which is no cell of the library")
    for name in names:
        outcome, lines = read_result(name)
        counts[outcome] += 1
        report(name, outcome, lines)
    print(f"model test: {counts['pass']} of {len(names)} cells and cases passed, {counts['miss']} listed misses, {counts['fail']} failed")
    return 1 if counts["fail"] or faults or stale or not names else 0


def main(argv):
    parser = argparse.ArgumentParser(description="Solve the placement models of library cells and model cases.")
    parser.add_argument("--seed", required=True)
    parser.add_argument("--limit", required=True, help="deterministic time limit of each solve")
    parser.add_argument("--track-limit", required=True, help="deterministic time limit of each track solve")
    parser.add_argument("--one", metavar="NAME", help="test one cell or case, in build/test-model/NAME")
    parser.add_argument("--summary", nargs="+", metavar="NAME", help="judge the outcomes that the runs of these names wrote")
    args = parser.parse_args(argv)
    if (args.one is None) == (args.summary is None):
        parser.error("give --one NAME or --summary NAME...")
    if args.one is not None:
        test_one(args.one, args)
        return 0
    return summary(args.summary)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
