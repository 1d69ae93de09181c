#!/usr/bin/env python3
"""Track budget study"""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OPRIL = ROOT / "target" / "release" / "opril"
PITCH = 0.42

# entries of the template that move up with the VDD rail when the PMOS band grows
RAISED = {"site": ["height"], "bands": ["pmos", "pmos_psd_top", "well_tie", "nwell_top"]}


class Failure(Exception):
    pass


def taller(text, added):
    """The template with `added` tracks more, all of them in the PMOS band."""
    shift = round(added * PITCH, 2)
    section = None
    lines = []
    for line in text.splitlines():
        header = re.match(r"^\[(\w+)\]", line)
        if header:
            section = header[1]
        key = re.match(r"^(\w+)\s*=\s*(.*)$", line)
        if key and key[1] in RAISED.get(section, []):
            values = [float(value) for value in re.findall(r"-?\d+\.\d+|-?\d+", key[2])]
            # a band keeps its lower edge, so only its upper edge moves
            moved = [values[0], values[1] + shift] if key[1] == "pmos" else [value + shift for value in values]
            shown = ", ".join(f"{value:.2f}" for value in moved)
            line = f"{key[1]} = [{shown}]" if key[2].startswith("[") else f"{key[1]} = {shown}"
        elif key and section == "tracks" and key[1] == "last_signal":
            line = f"last_signal = {int(key[2]) + added}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(command, folder):
    done = subprocess.run([str(word) for word in command], cwd=ROOT, capture_output=True, text=True)
    (folder / "log.txt").open("a").write(" ".join(str(word) for word in command) + "\n" + done.stdout + done.stderr)
    return done.returncode, (done.stdout + done.stderr).strip()


def study(cell, added, trunks, seed, rlimit, folder):
    """Solve the cell's track model on a template with `added` tracks and at most `trunks` trunks per net."""
    tech = folder / "tech"
    shutil.copytree(ROOT / "tech", tech)
    (tech / "template.toml").write_text(taller((ROOT / "tech" / "template.toml").read_text(), added))
    cells = folder / "cells"
    shutil.copytree(ROOT / "cells" / cell, cells / cell)
    recipe = cells / cell / "recipe.toml"
    if "[routing]" in recipe.read_text():
        raise Failure(f"{cell} has its own [routing] table")
    recipe.write_text(recipe.read_text() + f"\n[routing]\ntrunks = {trunks}\n")
    build = folder / "build"
    options = ["--cells", cells, "--tech", tech, "--build", build]
    solve = [sys.executable, ROOT / "solver" / "solve.py", "--seed", seed, "--rlimit", rlimit]

    # stage and row models
    status, text = run([OPRIL, "model", cell, *options], folder)
    if status:
        raise Failure(text)
    for model in sorted((build / "model" / cell).glob("*.smt2")):
        status, text = run([*solve, model, "--out", model.with_suffix(".json")], folder)
        if status:
            raise Failure(text)
    for step in ("row", "track"):
        status, text = run([OPRIL, step, cell, *options], folder)
        if status:
            raise Failure(text)
        model = build / "model" / cell / f"{step}.smt2"
        started = time.monotonic()
        status, text = run([*solve, model, "--out", model.with_suffix(".json")], folder)
        if step == "row" and status:
            raise Failure(text)
    return text.split(":", 1)[0].split()[0], time.monotonic() - started


def main(argv):
    parser = argparse.ArgumentParser(description="Solve a cell's track model on taller templates and with more trunks per net.")
    parser.add_argument("cell")
    parser.add_argument("--added", type=int, nargs="+", default=[0, 1], help="tracks added to the PMOS band")
    parser.add_argument("--trunks", type=int, nargs="+", default=[2, 3])
    parser.add_argument("--seed", default="1")
    parser.add_argument("--rlimit", default="2000000000")
    args = parser.parse_args(argv)

    print(f"track budget of {args.cell}, seed {args.seed}, rlimit {args.rlimit}")
    print("| Height | Trunks per net | Track solve | Time |")
    print("|---|---|---|---|")
    for added in args.added:
        for trunks in args.trunks:
            folder = Path(tempfile.mkdtemp(prefix="track_budget_"))
            try:
                word, seconds = study(args.cell, added, trunks, args.seed, args.rlimit, folder)
            except Failure as failure:
                print(f"track budget: error at {added} added tracks and {trunks} trunks: {failure}")
                return 2
            finally:
                shutil.rmtree(folder, ignore_errors=True)
            print(f"| {5.04 + added * PITCH:.2f} um | {trunks} | {word} | {seconds:.0f} s |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
