"""Solver step tests"""

import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "solver"
LIMIT = 10
SMALL = 0.01


def solve(model, limit=LIMIT, most=None):
    """Run the solver step on a case; returns (exit status, printed text, solution text or None)."""
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "solution.json"
        out.write_text("{}")  # a stale file that a failed run must remove
        command = [sys.executable, str(ROOT / "solver" / "solve.py"), str(model), "--out", str(out), "--seed", "1", "--limit", str(limit)]
        if most is not None:
            command += ["--most", str(most)]
        done = subprocess.run(command, capture_output=True, text=True)
        written = out.read_text() if out.exists() else None
    text = (done.stdout + done.stderr).strip()
    print(f"  {model.name} limit {limit}: exit {done.returncode}: {text}")
    return done.returncode, text, written


class SolverStep(unittest.TestCase):
    def solved(self, model, **options):
        status, text, written = solve(CASES / model, **options)
        self.assertEqual(status, 0, text)
        self.assertTrue(text.startswith(f"solved {CASES / model}: "), text)
        return json.loads(written)

    def fails(self, model, word, status, **options):
        found, text, written = solve(CASES / model, **options)
        self.assertEqual(found, status, text)
        self.assertTrue(text.startswith(f"{word}: "), text)
        self.assertEqual(len(text.splitlines()), 1, text)
        self.assertIn(model, text)
        self.assertIsNone(written)
        return text

    def test_model_with_two_optima_gives_both(self):
        solution = self.solved("two_optima.pbtxt")
        self.assertEqual(solution["status"], "optimal")
        self.assertEqual(solution["objective"], 2)
        self.assertEqual(solution["solutions"], [{"a": 0, "b": 1, "a_first": 1}, {"a": 1, "b": 0, "a_first": 0}])

    def test_every_optimum_of_0_1_variables(self):
        solution = self.solved("three_flags.pbtxt")
        self.assertEqual(solution["objective"], 2)
        self.assertEqual([(one["x"], one["y"], one["z"]) for one in solution["solutions"]], [(0, 1, 1), (1, 0, 1), (1, 1, 0)])

    def test_0_1_value_is_an_integer(self):
        status, text, written = solve(CASES / "two_optima.pbtxt")
        self.assertEqual(status, 0, text)
        self.assertIn('"a_first": 1', written)
        self.assertNotIn("true", written)
        for one in json.loads(written)["solutions"]:
            self.assertIs(type(one["a_first"]), int)

    def test_solution_file_names_its_run(self):
        solution = self.solved("two_optima.pbtxt")
        self.assertEqual(set(solution), {"model", "status", "seed", "limit", "objective", "solutions"})
        self.assertEqual((solution["model"], solution["seed"], solution["limit"]), (str(CASES / "two_optima.pbtxt"), 1, LIMIT))

    def test_two_runs_write_the_same_file(self):
        for model, limit in (("many.pbtxt", LIMIT), ("spare_holes_accept.pbtxt", SMALL), ("spare_holes.pbtxt", LIMIT)):
            first = solve(CASES / model, limit=limit)
            second = solve(CASES / model, limit=limit)
            self.assertEqual(first[0], 0, first[1])
            self.assertEqual(first[2], second[2])

    def test_model_without_objective_takes_its_first_solution(self):
        solution = self.solved("feasible.pbtxt")
        self.assertEqual(solution["status"], "found")
        self.assertIsNone(solution["objective"])
        self.assertEqual(len(solution["solutions"]), 1)
        found = solution["solutions"][0]
        self.assertEqual(sorted((found["a"], found["b"], found["c"])), [0, 1, 2])
        self.assertEqual(found["a_left_of_b"], int(found["a"] < found["b"]))

    def test_unsat_model_fails_and_says_unsat(self):
        self.fails("unsat.pbtxt", "unsat", 1)

    def test_model_stopped_by_its_limit_is_undecided(self):
        text = self.fails("pigeons.pbtxt", "undecided", 1, limit=SMALL)
        self.assertIn(f"(limit {SMALL})", text)

    def test_same_model_with_a_larger_limit_is_proved_unsat(self):
        self.fails("pigeons.pbtxt", "unsat", 1)

    def test_feasible_solution_is_accepted_when_the_model_says_so(self):
        solution = self.solved("spare_holes_accept.pbtxt", limit=SMALL)
        self.assertEqual(solution["status"], "found")
        self.assertGreaterEqual(solution["objective"], 1)
        self.assertEqual(solution["objective"], sum(value for name, value in solution["solutions"][0].items() if name.startswith("spare")))

    def test_feasible_solution_without_a_proof_is_undecided(self):
        text = self.fails("spare_holes.pbtxt", "undecided", 1, limit=SMALL)
        self.assertIn("not proved optimal", text)

    def test_same_model_with_a_larger_limit_is_proved_optimal(self):
        solution = self.solved("spare_holes.pbtxt")
        self.assertEqual(solution["status"], "optimal")
        self.assertEqual(solution["objective"], 1)

    def test_enumeration_stopped_by_its_limit_is_undecided(self):
        text = self.fails("switched_pigeons.pbtxt", "undecided", 1, limit=SMALL)
        self.assertIn("after 1 solution (limit 0.01)", text)

    def test_same_enumeration_with_a_larger_limit_is_complete(self):
        solution = self.solved("switched_pigeons.pbtxt")
        self.assertEqual(solution["status"], "found")
        self.assertEqual([one["switch"] for one in solution["solutions"]], [1])

    def test_more_optima_than_kept_is_undecided(self):
        text = self.fails("many.pbtxt", "undecided", 1, most=39)
        self.assertIn("more than 39 optimal solutions", text)
        solution = self.solved("many.pbtxt", most=40)
        self.assertEqual(solution["objective"], 2)
        self.assertEqual([(one["a"], one["b"]) for one in solution["solutions"]], [(a, b) for a in range(8) for b in range(5)])

    def test_garbled_model_fails(self):
        text = self.fails("garbled.pbtxt", "error", 2)
        self.assertIn("cannot parse: 6:1:", text)

    def test_model_cut_at_a_line_boundary_fails(self):
        self.fails("cut_at_line.pbtxt", "error", 2)

    def test_model_cut_mid_line_fails(self):
        self.fails("cut_mid_line.pbtxt", "error", 2)

    def test_missing_model_fails(self):
        self.fails("no_such_model.pbtxt", "error", 2)

    def test_model_without_variables_fails(self):
        self.fails("empty.pbtxt", "error", 2)

    def test_undeclared_enumerated_variable_fails(self):
        text = self.fails("undeclared.pbtxt", "error", 2)
        self.assertIn("not declared: c", text)

    def test_variable_declared_twice_fails(self):
        text = self.fails("duplicate.pbtxt", "error", 2)
        self.assertIn("a is declared twice", text)

    def test_variable_without_a_name_fails(self):
        text = self.fails("unnamed.pbtxt", "error", 2)
        self.assertIn("variable 1 has no name", text)

    def test_pigeon_cases_match_their_generator(self):
        sys.path.insert(0, str(CASES))
        import pigeons

        for name, options in pigeons.CASES.items():
            self.assertEqual((CASES / f"{name}.pbtxt").read_text(), pigeons.pigeons(12, 11, **options), name)

    def test_invalid_model_fails_with_the_reason(self):
        text = self.fails("invalid.pbtxt", "error", 2)
        self.assertIn("Out of bound integer variable 3", text)


if __name__ == "__main__":
    unittest.main()
