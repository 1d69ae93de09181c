#!/usr/bin/env python3
"""Flip-flop model check"""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dfrh_function as bench  # noqa: E402

MODEL = ROOT / "cells" / "opril_dfrh_1" / "opril_dfrh_1.v"
LINE = re.compile(r"^check (\d+) Q=([01xz])$")


class Failure(Exception):
    pass


def testbench():
    """A Verilog testbench that drives the function bench's inputs and prints Q at each of its checks."""
    lines = ["`timescale 1ps / 1ps", "module check;", "  reg D, CLK, RESET_B;", "  wire Q;", "  supply1 VDD;", "  supply0 VSS;"]
    lines.append(f"  {bench.CELL} dut (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q), .VDD(VDD), .VSS(VSS));")

    # input events at the middle of each bench edge
    for name, events in (("D", bench.D_EVENTS), ("RESET_B", bench.RESET_EVENTS), ("CLK", bench.CLOCK_EVENTS)):
        steps = [f"#{round((time + bench.EDGE / 2) * 1000) if time > 0 else 0} {name} = {level};" for time, level in events]
        lines.append("  initial begin " + " ".join(relative(steps)) + " end")

    # samples
    samples = [f"#{round(time * 1000)} $display(\"check {index} Q=%b\", Q);" for index, (time, *_rest) in enumerate(bench.CHECKS)]
    lines.append("  initial begin " + " ".join(relative(samples)) + " $finish; end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def relative(steps):
    """Absolute delays of a list of timed statements, turned into delays from the one before."""
    found = []
    last = 0
    for step in steps:
        delay, rest = step[1:].split(" ", 1)
        found.append(f"#{int(delay) - last} {rest}")
        last = int(delay)
    return found


def simulate(model, folder):
    """Q at each check, from Icarus Verilog."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise Failure("iverilog and vvp are needed")
    bench_path = folder / "check.v"
    bench_path.write_text(testbench())
    compiled = folder / "check.vvp"
    done = subprocess.run(["iverilog", "-g2005", "-o", str(compiled), str(bench_path), str(model)], capture_output=True, text=True)
    if done.returncode != 0:
        raise Failure(f"iverilog cannot compile {model}: {(done.stdout + done.stderr).strip()}")
    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    if done.returncode != 0:
        raise Failure(f"vvp failed: {(done.stdout + done.stderr).strip()}")
    return parse(done.stdout)


def parse(text):
    """Q of every check from the simulator's output; any other line or a missing check fails."""
    values = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("VCD info") or "$finish" in line:
            continue
        match = LINE.match(line.strip())
        if not match:
            raise Failure(f"unexpected line from the simulator: {line.strip()}")
        values[int(match[1])] = match[2]
    missing = [index for index in range(len(bench.CHECKS)) if index not in values]
    if missing:
        raise Failure(f"no value of Q at checks {missing}")
    return values


def compare(values):
    """The wrong checks, each as a line."""
    wrong = []
    for index, (time, q, _master, shown) in enumerate(bench.CHECKS):
        ok = values[index] == str(q)
        print(f"  {time:5.1f} ns  Q = {values[index]}, expected {q}  {'ok' if ok else 'WRONG'}  {shown}")
        if not ok:
            wrong.append(f"{time} ns: Q = {values[index]}, expected {q} ({shown})")
    return wrong


def main(argv):
    parser = argparse.ArgumentParser(description="Check the flip-flop's Verilog model against the function bench's expected values.")
    parser.add_argument("--model", type=Path, default=MODEL)
    args = parser.parse_args(argv)

    print(f"dfrh model: {args.model} against {len(bench.CHECKS)} checks of the function bench")
    folder = Path(tempfile.mkdtemp(prefix="dfrh_model_"))
    try:
        wrong = compare(simulate(args.model, folder))
    except Failure as failure:
        print(f"dfrh model: error: {failure}")
        return 2
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    if wrong:
        print(f"dfrh model: FAIL, {len(wrong)} of {len(bench.CHECKS)} checks wrong")
        return 1
    print(f"dfrh model: PASS, {len(bench.CHECKS)} checks")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
