"""Flip-flop model check tests"""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
import dfrh_model as check  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "dfrh_model_reset_high.patch"


def run_check(model):
    done = subprocess.run([sys.executable, "tests/dfrh_model.py", "--model", str(model)], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def copy_with(patch=None, text=None):
    """A copy of the model, with a deliberate fault planted by a patch file or replaced whole."""
    folder = Path(tempfile.mkdtemp())
    target = folder / "cells" / "opril_dfrh_1"
    target.mkdir(parents=True)
    shutil.copy(check.MODEL, target)
    if patch is not None:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=folder, check=True)
    if text is not None:
        (target / check.MODEL.name).write_text(text)
    return target / check.MODEL.name


class Model(unittest.TestCase):
    def test_model_passes(self):
        print("  the model gives every Q of the function bench")
        status, output = run_check(check.MODEL)
        self.assertEqual(status, 0, output)
        self.assertIn("PASS, 26 checks", output)

    def test_reset_to_one_fails(self):
        print("  a model that sets Q on reset fails its reset checks")
        status, output = run_check(copy_with(patch=FAULT))
        self.assertEqual(status, 1, output)
        self.assertIn("WRONG  reset at power-up", output)

    def test_garbled_or_missing_model_fails(self):
        print("  a model that does not compile, or no model at all, is an error")
        status, output = run_check(copy_with(text="module opril_dfrh_1 (D;\n"))
        self.assertEqual(status, 2, output)
        self.assertIn("cannot compile", output)
        status, output = run_check(Path(tempfile.mkdtemp()) / "none.v")
        self.assertEqual(status, 2, output)


class Parse(unittest.TestCase):
    def test_unknown_line_or_missing_check_fails(self):
        print("  a stray line or a check with no value fails the parse")
        good = "\n".join(f"check {index} Q=0" for index in range(len(check.bench.CHECKS)))
        self.assertEqual(len(check.parse(good)), len(check.bench.CHECKS))
        with self.assertRaises(check.Failure):
            check.parse(good + "\nERROR: something")
        with self.assertRaises(check.Failure):
            check.parse("\n".join(good.splitlines()[:-1]))


if __name__ == "__main__":
    unittest.main()
