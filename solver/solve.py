#!/usr/bin/env python3
"""Placement model solver"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import z3

DECLARED = re.compile(r"\(declare-(?:const\s+(\S+)\s+(\w+)|fun\s+(\S+)\s+\(\s*\)\s+(\w+))\)")
ENUMERATE = re.compile(r'\(set-info\s+:opril-enumerate\s+"([^"]*)"\)')
OBJECTIVE = re.compile(r"^\s*\((minimize|maximize)\s", re.M)
COMMANDS = re.compile(r"^\s*\((check-sat|get-objectives|get-model|exit)\)\s*$", re.M)
END = "; end of opril model"


class Stop(Exception):
    """A failure with its word and exit status."""

    def __init__(self, word, message, status=1):
        super().__init__(f"{word}: {message}")
        self.status = status


def value(model, constant, sort):
    found = model.eval(constant, model_completion=True)
    if sort == "Bool":
        return z3.is_true(found)
    return found.as_long()


def solve(path, seed, rlimit, most):
    try:
        text = path.read_text()
    except OSError as problem:
        raise Stop("error", f"{path}: {problem.strerror}", 2)

    # a model cut short, even at a line boundary, lacks its last line
    lines = text.rstrip("\n").split("\n")
    if lines[-1] != END:
        raise Stop("error", f"{path}: the model does not end with '{END}', so it is cut short or not the generator's", 2)

    # declared constants and the ones that tell solutions apart
    declared = {}
    for match in DECLARED.finditer(text):
        name, sort = (match[1], match[2]) if match[1] else (match[3], match[4])
        if sort not in ("Int", "Bool"):
            raise Stop("error", f"{path}: {name} has the sort {sort}; only Int and Bool are read back", 2)
        declared[name] = z3.Int(name) if sort == "Int" else z3.Bool(name)
    marked = ENUMERATE.search(text)
    distinct = marked[1].split() if marked else []
    unknown = [name for name in distinct if name not in declared]
    if unknown:
        raise Stop("error", f"{path}: enumerated but not declared: {' '.join(unknown)}", 2)
    if not declared:
        raise Stop("error", f"{path}: declares nothing", 2)

    # optimum
    z3.set_param("smt.random_seed", seed)
    z3.set_param("sat.random_seed", seed)
    # a model without an objective only asks for a solution, which a plain solver finds far sooner
    optimizer = z3.Optimize() if OBJECTIVE.search(text) else z3.Solver()
    optimizer.set("rlimit", rlimit)
    try:
        optimizer.from_string(COMMANDS.sub("", text))
    except z3.Z3Exception as problem:
        lines = str(problem).replace("\\n", "\n").splitlines()
        shown = "; ".join(lines[:3]) + (f"; and {len(lines) - 3} more" if len(lines) > 3 else "")
        raise Stop("error", f"{path}: cannot parse: {shown}", 2)
    verdict = optimizer.check()
    if verdict == z3.unsat:
        raise Stop("unsat", f"{path} has no solution")
    if verdict != z3.sat:
        raise Stop("undecided", f"{path}: {optimizer.reason_unknown()} (rlimit {rlimit})")
    best = optimizer.model()
    objectives = [(objective, best.eval(objective, model_completion=True)) for objective in optimizer.objectives()] if isinstance(optimizer, z3.Optimize) else []

    # every solution at the optimum
    solver = z3.Solver()
    solver.set("rlimit", rlimit)
    solver.add(*optimizer.assertions())
    solver.add(*[objective == level for objective, level in objectives])
    solutions = []
    while True:
        verdict = solver.check()
        if verdict == z3.unsat:
            break
        if verdict != z3.sat:
            raise Stop("undecided", f"{path}: {solver.reason_unknown()} after {len(solutions)} solutions (rlimit {rlimit})")
        model = solver.model()
        solutions.append({name: value(model, constant, str(constant.sort())) for name, constant in declared.items()})
        if not distinct:
            break
        if len(solutions) > most:
            raise Stop("undecided", f"{path} has more than {most} optimal solutions")
        solver.add(z3.Or([declared[name] != model.eval(declared[name], model_completion=True) for name in distinct]))
    if not solutions:
        raise Stop("undecided", f"{path}: the optimum could not be found again")
    return {
        "model": str(path),
        "status": "optimal",
        "seed": seed,
        "rlimit": rlimit,
        "objectives": {str(objective): level.as_long() for objective, level in objectives},
        "solutions": solutions,
    }


def main(argv):
    parser = argparse.ArgumentParser(description="Solve an SMT-LIB 2 placement model and write every optimal solution.")
    parser.add_argument("model", type=Path)
    parser.add_argument("--out", type=Path, required=True, help="solution file (JSON)")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--rlimit", type=int, required=True, help="z3 resource limit, a count")
    parser.add_argument("--most", type=int, default=64, help="most optimal solutions kept")
    args = parser.parse_args(argv)

    args.out.unlink(missing_ok=True)
    try:
        result = solve(args.model, args.seed, args.rlimit, args.most)
    except Stop as stop:
        print(stop, file=sys.stderr)
        return stop.status
    args.out.parent.mkdir(parents=True, exist_ok=True)

    # write the solution whole or not at all
    partial = args.out.with_name(f".{args.out.name}.{os.getpid()}.partial")
    try:
        partial.write_text(json.dumps(result, indent=1) + "\n")
        os.replace(partial, args.out)
    finally:
        partial.unlink(missing_ok=True)
    levels = ", ".join(f"{name} = {level}" for name, level in result["objectives"].items())
    print(f"solved {args.model}: {len(result['solutions'])} optimal solutions{', ' + levels if levels else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
