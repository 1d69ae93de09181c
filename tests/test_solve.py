"""Solver step tests"""

import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "solver"
RLIMIT = 20_000_000


def solve(model, rlimit=RLIMIT, most=None):
    """Run the solver step on a case; returns (exit status, printed text, solution or None)."""
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "solution.json"
        out.write_text("{}")  # a stale file that a failed run must remove
        command = [sys.executable, str(ROOT / "solver" / "solve.py"), str(model), "--out", str(out), "--seed", "1", "--rlimit", str(rlimit)]
        if most is not None:
            command += ["--most", str(most)]
        done = subprocess.run(command, capture_output=True, text=True)
        solution = json.loads(out.read_text()) if out.exists() else None
    print(f"  {model.name} rlimit {rlimit}: exit {done.returncode}: {(done.stdout + done.stderr).strip()}")
    return done.returncode, done.stdout + done.stderr, solution


class SolverStep(unittest.TestCase):
    def test_sat_model_gives_every_optimum(self):
        status, text, solution = solve(CASES / "two_optima.smt2")
        self.assertEqual(status, 0, text)
        self.assertEqual(solution["status"], "optimal")
        self.assertEqual(solution["objectives"], {"cost": 1})
        orders = sorted((one["a"], one["b"]) for one in solution["solutions"])
        self.assertEqual(orders, [(0, 1), (1, 0)])

    def test_unsat_model_fails_and_says_unsat(self):
        status, text, solution = solve(CASES / "unsat.smt2")
        self.assertEqual(status, 1)
        self.assertIn("unsat", text)
        self.assertIsNone(solution)

    def test_model_cut_by_its_rlimit_is_undecided(self):
        status, text, solution = solve(CASES / "pigeons.smt2", rlimit=100_000)
        self.assertEqual(status, 1)
        self.assertIn("undecided", text)
        self.assertIsNone(solution)

    def test_same_model_with_the_full_limit_is_proved_unsat(self):
        status, text, _ = solve(CASES / "pigeons.smt2")
        self.assertEqual(status, 1)
        self.assertIn("unsat", text)
        self.assertNotIn("undecided", text)

    def test_more_optima_than_kept_is_undecided(self):
        status, text, solution = solve(CASES / "many.smt2", most=39)
        self.assertEqual(status, 1)
        self.assertIn("undecided", text)
        self.assertIsNone(solution)
        status, text, solution = solve(CASES / "many.smt2", most=40)
        self.assertEqual(status, 0, text)
        self.assertEqual(len(solution["solutions"]), 40)

    def test_garbled_model_fails(self):
        status, text, solution = solve(CASES / "garbled.smt2")
        self.assertEqual(status, 2)
        self.assertIn("cannot parse", text)
        self.assertIsNone(solution)

    def test_undeclared_enumerated_constant_fails(self):
        status, text, solution = solve(CASES / "undeclared.smt2")
        self.assertEqual(status, 2)
        self.assertIn("not declared", text)
        self.assertIsNone(solution)

    def test_model_cut_at_a_line_boundary_fails(self):
        status, text, solution = solve(CASES / "cut_at_line.smt2")
        self.assertEqual(status, 2)
        self.assertIn("error", text)
        self.assertIn("cut_at_line.smt2", text)
        self.assertIsNone(solution)

    def test_model_cut_mid_line_fails(self):
        status, text, solution = solve(CASES / "cut_mid_line.smt2")
        self.assertEqual(status, 2)
        self.assertIn("error", text)
        self.assertIn("cut_mid_line.smt2", text)
        self.assertIsNone(solution)

    def test_constant_of_another_sort_fails(self):
        status, text, solution = solve(CASES / "real_sort.smt2")
        self.assertEqual(status, 2)
        self.assertIn("error", text)
        self.assertIn("r has the sort Real", text)
        self.assertIsNone(solution)

    def test_missing_model_fails(self):
        status, text, solution = solve(CASES / "no_such_model.smt2")
        self.assertEqual(status, 2)
        self.assertIn("no_such_model.smt2", text)
        self.assertIsNone(solution)


if __name__ == "__main__":
    unittest.main()
