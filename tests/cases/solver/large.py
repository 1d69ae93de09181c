#!/usr/bin/env python3
"""Large random model for timing the hint check"""

import argparse
import json
import random
from pathlib import Path

END = "# end of opril model"


def large(variables, constraints, seed, broken, circuits=0.0005):
    """A model whose hint keeps every constraint except about `broken` of them, as (model text, hint); `circuits` is the share of circuits."""
    draw = random.Random(seed)
    booleans = variables - variables // 15
    names = [f"b{index}" for index in range(booleans)] + [f"i{index}" for index in range(booleans, variables)]
    values = [draw.randrange(2) for _ in range(booleans)] + [draw.randrange(1001) for _ in range(booleans, variables)]

    # pick literals and integer variables with their values under the hint
    def literal():
        index = draw.randrange(booleans)
        return (index, values[index] == 1) if draw.randrange(2) else (-index - 1, values[index] == 0)

    def integer():
        index = draw.randrange(booleans, variables)
        return index, values[index]

    def listed(items):
        return ", ".join(str(item) for item in items)

    def expression(terms):
        return f"vars: [{listed(index for index, _, _ in terms)}] coeffs: [{listed(coefficient for _, coefficient, _ in terms)}]"

    def terms(count):
        chosen = {}
        while len(chosen) < count:
            index = draw.randrange(booleans, variables) if draw.randrange(3) == 0 else draw.randrange(booleans)
            chosen[index] = (draw.choice((-3, -2, -1, 1, 2, 3)), values[index])
        return [(index, coefficient, value) for index, (coefficient, value) in chosen.items()]

    # write the variables, then constraints of every kind in a fixed mix
    lines = [f"# large random model, seed {seed}", f'name: "large random model, seed {seed}"']
    lines += [f'variables {{ name: "{name}" domain: [0, {1 if index < booleans else 1000}] }}' for index, name in enumerate(names)]
    circuit_nodes = 100
    for index in range(constraints):
        name = f"M{index % 7}.{'abcd'[index % 4]} n{index % 97} c{index % 53} t{index % 11}"
        spoil = draw.random() < broken / constraints
        pick = draw.random() / (1 - circuits)
        enforced = ""
        if draw.random() < 0.4:
            enforcement = [literal() for _ in range(draw.randrange(1, 3))]
            enforced = f" enforcement_literal: [{listed(ref for ref, _ in enforcement)}]"
        if pick < 0.55:
            chosen = terms(draw.randrange(2, 6))
            total = sum(coefficient * value for _, coefficient, value in chosen)
            low, high = total - draw.randrange(3), total + draw.randrange(3)
            if spoil:
                low, high = total + 1, total + 2
            domain = f"{low}, {high}" if draw.randrange(4) else f"{low - 50}, {low - 40}, {low}, {high}"
            body = f"linear {{ {expression(chosen)} domain: [{domain}] }}"
        elif pick < 0.72:
            chosen = [literal() for _ in range(draw.randrange(2, 7))]
            if spoil:
                chosen = [(-ref - 1, False) if true else (ref, False) for ref, true in chosen]
            elif not any(true for _, true in chosen):
                chosen.append((-chosen[0][0] - 1, True))
            body = f"bool_or {{ literals: [{listed(ref for ref, _ in chosen)}] }}"
        elif pick < 0.77:
            chosen = []
            for _ in range(draw.randrange(1, 4)):
                index = draw.randrange(booleans)
                chosen.append(index if values[index] == 1 else -index - 1)
            if spoil:
                chosen[0] = -chosen[0] - 1
            body = f"bool_and {{ literals: [{listed(chosen)}] }}"
        elif pick < 0.92:
            chosen = []
            true = 0
            for _ in range(draw.randrange(2, 8)):
                index = draw.randrange(booleans)
                if values[index] == 1 and true:
                    chosen.append(-index - 1)
                else:
                    true += values[index]
                    chosen.append(index)
            kind = "at_most_one" if draw.randrange(2) else "exactly_one"
            if kind == "exactly_one" and not true:
                index = chosen[0]
                chosen[0] = index if values[index] == 1 else -index - 1
            if spoil:
                chosen = [index if values[index] == 1 else -index - 1 for index in chosen]
            body = f"{kind} {{ literals: [{listed(chosen)}] }}"
        elif pick < 0.97:
            exprs = [terms(draw.randrange(1, 4)) for _ in range(draw.randrange(1, 4))]
            offsets = [draw.randrange(-5, 6) for _ in exprs]
            greatest = max(sum(coefficient * value for _, coefficient, value in chosen) + offset for chosen, offset in zip(exprs, offsets))
            target, value = integer()
            written = " ".join(f"exprs {{ {expression(chosen)} offset: {offset} }}" for chosen, offset in zip(exprs, offsets))
            body = f"lin_max {{ target {{ vars: [{target}] coeffs: [1] offset: {greatest - value + (1 if spoil else 0)} }} {written} }}"
        elif pick < 1:
            chosen = []
            count = draw.randrange(2, 5)
            while len(chosen) < count:
                index, value = integer()
                if all(values[other] != value for other in chosen):
                    chosen.append(index)
            if spoil:
                chosen.append(chosen[0])
            body = "all_diff { " + " ".join(f"exprs {{ vars: [{index}] coeffs: [1] }}" for index in chosen) + " }"
        else:
            # one circuit through the nodes in a random order, with some nodes skipped by a true self-loop
            order = list(range(circuit_nodes))
            draw.shuffle(order)
            kept = [node for node in order if draw.randrange(5)]
            arcs = [(tail, head, True) for tail, head in zip(kept, kept[1:] + kept[:1])]
            arcs += [(node, node, node not in kept) for node in order]
            arcs += [(tail, (tail + draw.randrange(1, circuit_nodes)) % circuit_nodes, False) for tail in (draw.randrange(circuit_nodes) for _ in range(200))]
            if spoil:
                arcs[0] = (arcs[0][0], arcs[0][1], False)
            refs = []
            for _, _, true in arcs:
                index = draw.randrange(booleans)
                refs.append(index if values[index] == int(true) else -index - 1)
            body = f"circuit {{ tails: [{listed(tail for tail, _, _ in arcs)}] heads: [{listed(head for _, head, _ in arcs)}] literals: [{listed(refs)}] }}"
        lines.append(f'constraints {{ name: "{name}"{enforced} {body} }}')
    lines.append(END)
    return "\n".join(lines) + "\n", dict(zip(names, values))


def main():
    parser = argparse.ArgumentParser(description="Write a large random model and its hint for timing the hint check.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--variables", type=int, default=150_000)
    parser.add_argument("--constraints", type=int, default=1_000_000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--broken", type=int, default=20, help="about how many constraints the hint breaks")
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    print(f"writing {args.variables} variables and {args.constraints} constraints, seed {args.seed}")
    text, hint = large(args.variables, args.constraints, args.seed, args.broken)
    (args.folder / "large.pbtxt").write_text(text)
    (args.folder / "large_hint.json").write_text(json.dumps(hint) + "\n")
    print(f"wrote {args.folder / 'large.pbtxt'} and {args.folder / 'large_hint.json'}")


if __name__ == "__main__":
    main()
