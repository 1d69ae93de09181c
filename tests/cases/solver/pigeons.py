#!/usr/bin/env python3
"""Pigeonhole cases"""

import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
END = "# end of opril model"
CASES = {
    "pigeons": {},
    "spare_holes": {"relaxed": True},
    "spare_holes_accept": {"relaxed": True, "accept": True},
    "switched_pigeons": {"switched": True},
}


def pigeons(count, holes, relaxed=False, accept=False, switched=False):
    """Each pigeon's hole is a binary number of 0/1 variables, so that CP-SAT's presolve finds no clique to refute at once."""
    bits = (holes - 1).bit_length()
    title = f"{count} pigeons in {holes} holes"
    if relaxed:
        title += ", or in a spare hole at a cost of 1 each"
    if switched:
        title += " unless the switch is set"
    lines = [f"# {title}", "# written by pigeons.py beside this file"]
    if accept:
        lines.append("# accept: feasible")
    if switched:
        lines.append("# enumerate: switch")
    lines.append(f'name: "{title}"')

    # declare the bits of each pigeon's hole, then its spare hole or the switch
    for pigeon in range(count):
        lines += [f'variables {{ name: "p{pigeon}_b{bit}" domain: [0, 1] }}' for bit in range(bits)]
    spare = count * bits
    if relaxed:
        lines += [f'variables {{ name: "spare{pigeon}" domain: [0, 1] }}' for pigeon in range(count)]
    if switched:
        lines.append('variables { name: "switch" domain: [0, 1] }')
    unless = f"enforcement_literal: [{-spare - 1}] " if switched else ""
    number = lambda pigeon: (list(range(pigeon * bits, (pigeon + 1) * bits)), [1 << bit for bit in range(bits)])

    # place each pigeon in a hole unless it takes a spare one
    for pigeon in range(count):
        indices, coeffs = number(pigeon)
        enforced = f"enforcement_literal: [{-(spare + pigeon) - 1}] " if relaxed else unless
        lines.append(f"constraints {{ {enforced}linear {{ vars: {indices} coeffs: {coeffs} domain: [0, {holes - 1}] }} }}")

    # keep two pigeons out of one hole
    for first in range(count):
        for second in range(first + 1, count):
            indices = number(first)[0] + number(second)[0]
            coeffs = number(first)[1] + [-coeff for coeff in number(second)[1]]
            lines.append(f"constraints {{ {unless}linear {{ vars: {indices} coeffs: {coeffs} domain: [{-(1 << 62)}, -1, 1, {1 << 62}] }} }}")
    if relaxed:
        lines.append(f"objective {{ vars: {list(range(spare, spare + count))} coeffs: {[1] * count} }}")
    return "\n".join(lines + [END]) + "\n"


def main():
    for name, options in CASES.items():
        (FOLDER / f"{name}.pbtxt").write_text(pigeons(12, 11, **options))
        print(f"wrote {name}.pbtxt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
