"""Model test's miss and trunk checks"""

import contextlib
import importlib.util
import io
import json
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
import model_test  # noqa: E402

LISTED = {"says": "unsat", "reason": "no room for Y"}
PITCH, METAL1, METAL2 = 420, (8, 0), (10, 0)


def planted(name):
    """A copy of the model test with the deliberate fault of tests/faults/NAME.patch, loaded from a temporary folder."""
    folder = Path(tempfile.mkdtemp())
    copy = folder / "tests" / "model_test.py"
    copy.parent.mkdir()
    shutil.copy(ROOT / "tests" / "model_test.py", copy)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / "tests" / "faults" / f"{name}.patch")], cwd=folder, check=True)
    if copy.read_text() == (ROOT / "tests" / "model_test.py").read_text():
        raise AssertionError(f"the fault {name} was not planted")
    spec = importlib.util.spec_from_file_location(f"planted_{name}", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    shutil.rmtree(folder)
    return module


class Judge(unittest.TestCase):
    tested = model_test

    def test_listed_word_is_a_miss(self):
        print("  a listed case whose track solve says the listed word is a miss")
        outcome, lines = self.tested.judge(LISTED, [], "unsat", "solved")
        self.assertEqual(outcome, "miss")
        self.assertIn("no room for Y", lines[0])
        outcome, _ = self.tested.judge({"says": "undecided", "reason": "limit"}, [], "undecided", "solved")
        self.assertEqual(outcome, "miss")

    def test_solver_error_is_a_failure(self):
        print("  a listed case whose track solve says error fails")
        outcome, lines = self.tested.judge(LISTED, [], "error", "solved")
        self.assertEqual(outcome, "fail")
        self.assertTrue(any("says error" in line for line in lines), lines)

    def test_other_word_is_a_failure(self):
        print("  a case listed as unsat fails when its solve says undecided, and the other way round")
        self.assertEqual(self.tested.judge(LISTED, [], "undecided", "solved")[0], "fail")
        undecided = {"says": "undecided", "reason": "limit"}
        self.assertEqual(self.tested.judge(undecided, [], "unsat", "solved")[0], "fail")
        self.assertEqual(self.tested.judge(LISTED, [], "Traceback", "solved")[0], "fail")

    def test_listed_case_that_passes_is_a_failure(self):
        print("  a listed case that passes fails until it is taken off the list")
        outcome, lines = self.tested.judge(LISTED, [], "solved", "solved")
        self.assertEqual(outcome, "fail")
        self.assertIn("take it off the list", lines[0])
        self.assertEqual(self.tested.judge(LISTED, [], None, None)[0], "fail")

    def test_listed_word_after_another_fault_is_a_failure(self):
        print("  a listed case fails when a stage, the row or the drawing fails, whatever the track solve says")
        for fault in ("stage inv solve: error: cannot parse", "row solve: undecided: canceled", "the track solution uses 3 trunks, not 2"):
            outcome, lines = self.tested.judge(LISTED, [fault], "unsat", "solved")
            self.assertEqual(outcome, "fail")
            self.assertIn(fault, lines)
        self.assertEqual(self.tested.judge(LISTED, ["row model: no order"], None, "solved")[0], "fail")

    def test_solve_that_did_not_run_fails(self):
        print("  a case whose track solve must run fails when it did not, listed or not")
        self.assertEqual(self.tested.judge(None, [], None, "solved"), ("fail", ["the track solve did not run"]))
        self.assertEqual(self.tested.judge(LISTED, [], None, "solved")[0], "fail")

    def test_garbled_entry_fails(self):
        print("  a garbled miss entry fails, even when the solve says what it seems to list")
        garbled = [
            "the track model finds no routing",
            {"says": "unsat"},
            {"reason": "no room for Y"},
            {"says": "unsat", "reason": ""},
            {"says": "unsat", "reason": 3},
            {"says": "error", "reason": "parser"},
            {"says": "solved", "reason": "nothing"},
            {"says": "Unsat", "reason": "no room for Y"},
            {"says": "unsat", "reason": "no room for Y", "step": "row"},
        ]
        for entry in garbled:
            outcome, lines = self.tested.judge(entry, [], "unsat", "solved")
            self.assertEqual(outcome, "fail", entry)
            self.assertIn("garbled miss entry", lines[0])

    def test_unlisted_failure_fails(self):
        print("  a failing case without a miss entry fails")
        self.assertEqual(self.tested.judge(None, [], "unsat", "solved")[0], "fail")
        self.assertEqual(self.tested.judge(None, ["stage nand solve: undecided"], None, None)[0], "fail")

    def test_expected_word_passes(self):
        print("  an unlisted case passes when its solve says the word that it expects")
        self.assertEqual(self.tested.judge(None, [], "unsat", "unsat"), ("pass", []))
        self.assertEqual(self.tested.judge(None, [], "solved", "solved"), ("pass", []))
        self.assertEqual(self.tested.judge(None, [], None, None), ("pass", []))


class PlantedFault(unittest.TestCase):
    def test_judge_tests_fail_when_any_failure_is_a_miss(self):
        print("  the judge tests fail on a copy of the model test that counts any failure of a listed case as a miss")
        module = planted("model_test_any_failure_is_a_miss")
        suite = unittest.defaultTestLoader.loadTestsFromTestCase(type("PlantedJudge", (Judge,), {"tested": module}))
        result = unittest.TestResult()
        with contextlib.redirect_stdout(io.StringIO()):
            suite.run(result)
        failed = {test.id().rsplit(".", 1)[1] for test, _ in result.failures}
        self.assertEqual(result.errors, [])
        wanted = {"test_solver_error_is_a_failure", "test_other_word_is_a_failure", "test_listed_word_after_another_fault_is_a_failure",
                  "test_solve_that_did_not_run_fails"}
        self.assertEqual(failed, wanted)


class FirstWord(unittest.TestCase):
    def test_words(self):
        print("  the solve's first word, checked against its exit status")
        self.assertEqual(model_test.first_word(0, "solved build/x.smt2: 1 optimal solutions"), ("solved", []))
        self.assertEqual(model_test.first_word(1, "unsat: build/x.smt2 has no solution"), ("unsat", []))
        self.assertEqual(model_test.first_word(1, "undecided: build/x.smt2: canceled (rlimit 1)"), ("undecided", []))
        self.assertEqual(model_test.first_word(2, "error: build/x.smt2: cannot parse"), ("error", []))
        self.assertEqual(model_test.first_word(1, ""), ("nothing", []))

    def test_status_against_word(self):
        print("  a word that disagrees with the exit status is a fault")
        self.assertEqual(len(model_test.first_word(0, "unsat: x")[1]), 1)
        word, faults = model_test.first_word(1, "solved x: 1 optimal solutions")
        self.assertEqual((word, len(faults)), ("error", 1))


class Misses(unittest.TestCase):
    def test_missing_or_garbled_file_fails(self):
        print("  a misses file that is missing or not TOML is a fault")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "misses.toml"
            entries, faults = model_test.load_misses(path)
            self.assertEqual((entries, len(faults)), ({}, 1))
            path.write_text('opril_dfrh_1 = { says = "undecided", reason = \n')
            entries, faults = model_test.load_misses(path)
            self.assertEqual((entries, len(faults)), ({}, 1))
            path.write_text('opril_dfrh_1 = { says = "undecided", reason = "limit" }\n')
            self.assertEqual(model_test.load_misses(path), ({"opril_dfrh_1": {"says": "undecided", "reason": "limit"}}, []))

    def test_committed_entries_are_whole(self):
        print("  every committed miss entry names its word and reason")
        entries, faults = model_test.load_misses(model_test.MISSES)
        self.assertEqual(faults, [])
        listed = [entries[name] for name in entries]
        for case in model_test.CASES.iterdir():
            expect = case / "expect.toml"
            if expect.exists() and "[miss]" in expect.read_text():
                listed.append(model_test.tomllib.loads(expect.read_text())["miss"])
        for entry in listed:
            self.assertIn(model_test.listing(entry)[0], model_test.MISS_WORDS)


def solution(**trunks):
    """A track solution with the given trunks, each (used, Metal1, track, left, right)."""
    found = {"x_0": 330}
    for name, (used, metal1, track, left, right) in trunks.items():
        found.update({f"used_{name}": used, f"m1_{name}": metal1, f"track_{name}": track, f"left_{name}": left, f"right_{name}": right})
    return {"model": "track.smt2", "status": "optimal", "solutions": [found]}


class SolvedTrunks(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "track.json"
            if text is not None:
                path.write_text(text)
            return model_test.solved_trunks(path)

    def test_used_trunks_are_counted(self):
        print("  only used trunks are counted")
        found = self.read(json.dumps(solution(y1_0=(True, False, 7, 250, 1875), y2_0=(True, False, 8, 1055, 3030), y2_1=(False, False, 3, 0, 0))))
        self.assertEqual(found, {"y1_0": (False, 7, 250, 1875), "y2_0": (False, 8, 1055, 3030)})

    def test_missing_or_garbled_solution_fails(self):
        print("  a missing, garbled or empty solution, or a trunk without its track, is refused")
        for text in (None, "{", "[]", json.dumps({"solutions": []}), json.dumps({"solutions": [["used_y_0"]]})):
            with self.assertRaises(ValueError):
                self.read(text)
        partial = solution(y_0=(True, False, 7, 250, 1875))
        del partial["solutions"][0]["track_y_0"]
        with self.assertRaises(ValueError):
            self.read(json.dumps(partial))
        partial = solution(y_0=(1, False, 7, 250, 1875))
        with self.assertRaises(ValueError):
            self.read(json.dumps(partial))


class Drawn(unittest.TestCase):
    TRUNKS = {"y1_0": (False, 7, 250, 1875), "y2_0": (False, 8, 1055, 3030)}
    BOXES = [(105, 2840, 2020, 3040), (910, 3260, 3175, 3460)]

    def check(self, trunks, metal2=BOXES, metal1=(), lef=None, gds=True, lef_text=None):
        import klayout.db as db

        with tempfile.TemporaryDirectory() as folder:
            gds_path, lef_path = Path(folder) / "cell.gds", Path(folder) / "cell.lef"
            if gds:
                layout = db.Layout()
                layout.dbu = 0.001
                top = layout.create_cell("cell")
                for layer, boxes in ((METAL2, metal2), (METAL1, metal1)):
                    index = layout.layer(*layer)
                    for box in boxes:
                        top.shapes(index).insert(db.Box(*box))
                layout.write(str(gds_path))
            rects = metal2 if lef is None else lef
            text = ["MACRO cell", "    OBS", "        LAYER Metal1 ;", "            RECT 0.25 0.4 0.41 4.54 ;", "        LAYER Metal2 ;"]
            text += [f"            RECT {x0 / 1000} {y0 / 1000} {x1 / 1000} {y1 / 1000} ;" for x0, y0, x1, y1 in rects]
            lef_path.write_text(lef_text or "\n".join(text + ["    END", "END cell"]) + "\n")
            return model_test.drawn_faults(trunks, gds_path, lef_path, (PITCH, METAL1, METAL2))

    def test_drawing_of_the_solution_passes(self):
        print("  a drawing with the solution's two trunks passes")
        self.assertEqual(self.check(self.TRUNKS), [])

    def test_missing_trunk_fails(self):
        print("  a drawing without one trunk fails in both views")
        faults = self.check(self.TRUNKS, metal2=self.BOXES[:1])
        self.assertEqual(len(faults), 3, faults)

    def test_extra_trunk_fails(self):
        print("  a trunk in the drawing that the solution does not use fails")
        faults = self.check({"y1_0": self.TRUNKS["y1_0"]})
        self.assertEqual(len(faults), 2, faults)

    def test_lef_that_disagrees_fails(self):
        print("  a LEF with one Metal2 rectangle more than the GDS fails")
        faults = self.check(self.TRUNKS, lef=self.BOXES + [(0, 0, 100, 100)])
        self.assertEqual(len(faults), 1, faults)

    def test_joined_trunks_fail(self):
        print("  two trunks of different nets drawn touching fail")
        joined = [(105, 2840, 2020, 3040), (2020, 2840, 3175, 3040)]
        faults = self.check({"y1_0": (False, 7, 250, 1875), "y2_0": (False, 7, 2165, 3030)}, metal2=joined)
        self.assertEqual(len(faults), 1, faults)

    def test_trunk_one_short_or_off_track_fails(self):
        print("  a trunk drawn exactly to its ends passes, and one drawn 1 nm short of either end or on the next track fails")
        first = self.BOXES[0]
        self.assertEqual(self.check(self.TRUNKS, metal2=[first, (1055, 3260, 3030, 3460)]), [])
        self.assertEqual(len(self.check(self.TRUNKS, metal2=[first, (1055, 3260, 3029, 3460)])), 1)
        self.assertEqual(len(self.check(self.TRUNKS, metal2=[first, (1056, 3260, 3030, 3460)])), 1)
        self.assertEqual(len(self.check(self.TRUNKS, metal2=[first, (910, 3260 + PITCH, 3175, 3460 + PITCH)])), 1)

    def test_metal1_trunk_is_found_on_metal1(self):
        print("  a Metal1 trunk is looked for in Metal1 and is not counted in Metal2")
        trunks = {"y1_0": (False, 7, 250, 1875), "y2_0": (True, 8, 1055, 3030)}
        self.assertEqual(self.check(trunks, metal2=self.BOXES[:1], metal1=[(975, 3280, 3110, 3440)]), [])
        self.assertEqual(len(self.check(trunks, metal2=self.BOXES[:1])), 1)

    def test_garbled_views_fail(self):
        print("  a GDS that is not GDS, or a LEF rectangle that cannot be read, fails")
        for line in ("RECT 0.105 2.84 2.02 3.04x ;", "RECT 0.105 2.84 2.02 ;"):
            faults = self.check(self.TRUNKS, lef_text=f"MACRO cell\n    OBS\n        LAYER Metal2 ;\n            {line}\n    END\nEND cell\n")
            self.assertEqual(len(faults), 1, faults)
            self.assertIn("cannot read the drawing", faults[0])
        with tempfile.TemporaryDirectory() as folder:
            gds, lef = Path(folder) / "cell.gds", Path(folder) / "cell.lef"
            gds.write_text("not a stream\n")
            lef.write_text("MACRO cell\nEND cell\n")
            faults = model_test.drawn_faults(self.TRUNKS, gds, lef, (PITCH, METAL1, METAL2))
            self.assertEqual(len(faults), 1, faults)
            self.assertIn("cannot read the drawing", faults[0])

    def test_missing_views_fail(self):
        print("  a drawing that wrote no GDS fails")
        faults = self.check(self.TRUNKS, gds=False)
        self.assertEqual(len(faults), 1, faults)
        self.assertIn("cell.gds", faults[0])


if __name__ == "__main__":
    unittest.main()
