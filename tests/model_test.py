#!/usr/bin/env python3
"""Placement model test"""

import argparse
import json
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
TECH = ROOT / "tech"
JOBS = os.cpu_count() or 1

# Only a track solve that stops with one of these words can be listed as a miss.
MISS_WORDS = ("unsat", "undecided")


def run(command):
    done = subprocess.run([str(word) for word in command], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, (done.stdout + done.stderr).strip()


def solve(model, seed, rlimit):
    """Run the solver step on one model; returns its exit status and printed text."""
    return run([sys.executable, ROOT / "solver" / "solve.py", model, "--out", model.with_suffix(".json"), "--seed", seed, "--rlimit", rlimit])


def first_word(status, text):
    """The word that the solver step prints first, and any fault of its exit status against that word."""
    word = text.split()[0].rstrip(":") if text else "nothing"
    if status == 0 and word != "solved":
        return word, [f"the track solve exits 0 but says {word}"]
    if status != 0 and word == "solved":
        return "error", [f"the track solve says solved but exits {status}"]
    return word, []


def solve_cell(cell, cells, seed, rlimit):
    """Emit, solve and read back every stage of a cell; returns the printed orders (None on failure) and the faults."""
    status, text = run([OPRIL, "model", cell, "--cells", cells, "--build", BUILD])
    if status:
        return None, [f"stage model: {text}"]

    # stage models, each in a solver process of its own
    models = [model.relative_to(ROOT) for model in sorted((ROOT / BUILD / "model" / cell).glob("*.smt2")) if model.stem not in ("row", "track")]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda model: solve(model, seed, rlimit), models))
    faults = []
    for model, (status, text) in zip(models, results):
        if status:
            print(f"FAIL  {cell} {model.stem}: {text}")
            faults.append(f"stage {model.stem} was not solved")
        else:
            print(f"      {text}")
    if faults:
        return None, faults

    status, text = run([OPRIL, "orders", cell, "--cells", cells, "--build", BUILD])
    if status:
        return None, [f"stage orders: {text}"]
    print("\n".join(f"      {line}" for line in text.splitlines()) or "      no stage to solve")
    return text, []


def route_cell(cell, cells, seed, rlimit):
    """Solve the row and track models of a cell; returns the printed row (None on failure), the track solve's word and the faults."""
    status, text = run([OPRIL, "row", cell, "--cells", cells, "--build", BUILD])
    if status:
        return None, None, [f"row model: {text}"]
    row = BUILD / "model" / cell / "row.smt2"
    if (ROOT / row).exists():
        status, text = solve(row, seed, rlimit)
        print(f"      {text}")
        if status:
            return None, None, [f"row solve: {text}"]

    status, placed = run([OPRIL, "track", cell, "--cells", cells, "--build", BUILD])
    print("\n".join(f"      {line}" for line in placed.splitlines()))
    if status:
        return None, None, [f"track model: {placed}"]
    status, text = solve(BUILD / "model" / cell / "track.smt2", seed, rlimit)
    print(f"      {text}")
    word, faults = first_word(status, text)
    return placed, word, faults


def placed_faults(wanted, placed):
    """Faults of the placed row against a case's [row] expectations."""
    faults = []
    for stage in wanted.get("row", {}).get("not_first", []):
        found = re.search(rf"^\s*stage {re.escape(stage)}: order (\d+)", placed, re.M)
        if not found:
            faults.append(f"the row does not place stage {stage}")
        elif found[1] == "0":
            faults.append(f"the row places stage {stage} in its first order")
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


def solved_trunks(path):
    """Used trunks of the first solution of a track solve, by name: (Metal1, track, left, right); raises ValueError when unreadable."""
    try:
        solution = json.loads(Path(path).read_text())["solutions"][0]
    except OSError as problem:
        raise ValueError(f"cannot read {path}: {problem.strerror}")
    except (json.JSONDecodeError, KeyError, IndexError, TypeError) as problem:
        raise ValueError(f"{path} holds no solution ({type(problem).__name__}: {problem})")
    if not isinstance(solution, dict):
        raise ValueError(f"{path} holds no solution")
    trunks = {}
    for key, used in solution.items():
        if not key.startswith("used_"):
            continue
        name = key[len("used_"):]
        values = [solution.get(f"{part}_{name}") for part in ("m1", "track", "left", "right")]
        if not isinstance(used, bool) or not isinstance(values[0], bool) or not all(type(value) is int for value in values[1:]):
            raise ValueError(f"{path}: trunk {name} is not fully solved")
        if used:
            trunks[name] = tuple(values)
    return trunks


def tech_figures():
    """Track pitch in nm and the GDS layers of Metal1 and Metal2."""
    template = tomllib.loads((TECH / "template.toml").read_text())
    layers = tomllib.loads((TECH / "sg13g2.toml").read_text())["layers"]
    return round(template["tracks"]["pitch"] * 1000), tuple(layers["Metal1"]), tuple(layers["Metal2"])


def lef_rects(path, layer):
    """Rectangles of one layer in the pins and obstructions of a LEF file."""
    rects = []
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer:
            if len(words) != 6 or words[5] != ";":
                raise ValueError(f"{path}: unread line {line.strip()!r}")
            rects.append(tuple(round(float(word) * 1000) for word in words[1:5]))
    return rects


def gds_boxes(path, layer):
    """Boxes of one layer of a GDS file's top cell, and how many pieces they merge into."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return [], 0
    region = db.Region(layout.top_cell().begin_shapes_rec(index))
    boxes = [(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each())]
    return boxes, region.merged().count()


def drawn_faults(trunks, gds, lef, figures=None):
    """Faults of a drawing against the trunks of its solution."""
    pitch, metal1, metal2 = figures or tech_figures()
    faults = []
    for path in (gds, lef):
        if not Path(path).is_file():
            faults.append(f"the drawing wrote no {Path(path).name}")
    if faults:
        return faults
    upper = {name for name, trunk in trunks.items() if not trunk[0]}

    # count the Metal2 pieces, which are only trunks, in both views
    try:
        boxes, pieces = gds_boxes(gds, metal2)
        metal1_boxes, _ = gds_boxes(gds, metal1)
        found = len(lef_rects(lef, "Metal2"))
    except (RuntimeError, ValueError, IndexError) as problem:
        return [f"cannot read the drawing: {problem}"]
    if len(boxes) != len(upper) or pieces != len(upper):
        faults.append(f"the GDS has {len(boxes)} Metal2 shapes in {pieces} pieces for {len(upper)} Metal2 trunks")
    if found != len(upper):
        faults.append(f"the LEF has {found} Metal2 rectangles for {len(upper)} Metal2 trunks")

    # find each trunk on its track, over its whole length
    for name, (_, track, left, right) in sorted(trunks.items()):
        candidates = boxes if name in upper else metal1_boxes
        y = track * pitch
        if not any(x0 <= left and x1 >= right and y0 + y1 == 2 * y for x0, y0, x1, y1 in candidates):
            faults.append(f"trunk {name} is not drawn on track {track} from {left} to {right} nm")
    return faults


def trunk_faults(case, cells, count):
    """Faults of a routed case: its count of trunks against expect.toml, and its drawing against its solution."""
    if type(count) is not int or count < 1:
        return [f"expect.toml gives {count!r} trunks, which is no count"]
    try:
        trunks = solved_trunks(ROOT / BUILD / "model" / case / "track.json")
    except ValueError as problem:
        return [str(problem)]
    faults = []
    if len(trunks) != count:
        faults.append(f"the track solution uses {len(trunks)} trunks, not {count}")
    status, text = run([OPRIL, "draw", case, "--cells", cells, "--build", BUILD])
    print(f"      {text}")
    if status:
        return faults + [f"drawing: {text}"]
    gds, lef = ROOT / BUILD / "gds" / f"{case}.gds", ROOT / BUILD / "lef" / f"{case}.lef"
    return faults + drawn_faults(trunks, gds, lef)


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


def judge(entry, faults, word, wanted):
    """Sort a cell or case into "pass", "miss" or "fail", with the lines to print.

    faults are those of every step but the track solve's word, which is None when the solve did not run, and
    wanted is the word that the solve must say, or None. A listed case misses only when its track solve says
    exactly the listed word and no other step fails."""
    said = []
    if wanted is not None and word != wanted:
        said = [f"the track solve says {word}, not {wanted}" if word is not None else "the track solve did not run"]
    if entry is None:
        found = faults + said
        return ("fail" if found else "pass"), found
    try:
        says, reason = listing(entry)
    except ValueError as problem:
        return "fail", [f"garbled miss entry: {problem}"] + faults + said
    if not faults and said and word == says:
        return "miss", [f"the track solve says {word} (listed: {reason})"]
    if not faults and not said:
        return "fail", [f"listed to miss with {says} ({reason}) but it passes; take it off the list"]
    return "fail", [f"listed to miss only with the track solve saying {says}"] + faults + said


def main(argv):
    parser = argparse.ArgumentParser(description="Solve the placement models of the library's cells and of the model cases.")
    parser.add_argument("--seed", required=True)
    parser.add_argument("--rlimit", required=True)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    counts = {"pass": 0, "miss": 0, "fail": 0}

    def report(name, outcome, lines):
        counts[outcome] += 1
        label = {"pass": "PASS", "miss": "MISS", "fail": "FAIL"}[outcome]
        print("\n".join(f"{label}  {name}: {line}" for line in lines) or f"{label}  {name}")

    listed, faults = load_misses(MISSES)
    for fault in faults:
        print(f"FAIL  {fault}")
    stale = sorted(set(listed) - set(args.cells))
    for cell in stale:
        print(f"FAIL  {MISSES.relative_to(ROOT)} lists {cell}, which this run does not test")
    broken = bool(faults or stale)

    for cell in args.cells:
        print(f"model test: {cell}")
        text, faults = solve_cell(cell, "cells", args.seed, args.rlimit)
        word = wanted = None

        # a cell of several stages must also be placed and routed
        recipe = tomllib.loads((ROOT / "cells" / cell / "recipe.toml").read_text())
        if text is not None and len(recipe.get("stage", [])) >= 2:
            _, word, routing = route_cell(cell, "cells", args.seed, args.rlimit)
            faults += routing
            wanted = "solved"
        report(cell, *judge(listed.get(cell), faults, word, wanted))

    cases = sorted(path.name for path in CASES.iterdir() if path.is_dir())
    for case in cases:
        print(f"model test: case {case}")
        cells = CASES.relative_to(ROOT)
        text, faults = solve_cell(case, cells, args.seed, args.rlimit)
        path = CASES / case / "expect.toml"
        wanted = tomllib.loads(path.read_text()) if path.exists() else {}
        word = None
        if text is not None:
            faults += expected(case, text)
        if text is not None and ("row" in wanted or "track" in wanted):
            placed, word, routing = route_cell(case, cells, args.seed, args.rlimit)
            faults += routing
            if placed is not None:
                faults += placed_faults(wanted, placed)
        track = wanted.get("track", {})
        if word == "solved" and "trunks" in track:
            faults += trunk_faults(case, cells, track["trunks"])
        report(case, *judge(wanted.get("miss"), faults, word, track.get("says")))

    total = len(args.cells) + len(cases)
    print(f"model test: {counts['pass']} of {total} cells and cases passed, {counts['miss']} listed misses, {counts['fail']} failed")
    return 1 if counts["fail"] or broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
