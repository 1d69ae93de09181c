"""LEF read test tests"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "tests" / "lef_read.py"
CASES = ROOT / "tests" / "cases" / "lef"
GOOD = CASES / "good"

FOUND = "lef_read: site opril_core found 480 5040\nlef_read: master opril_demo found opril_core\n"


def run_check(*arguments, environment=None):
    command = [sys.executable, str(CHECK), *map(str, arguments)]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    output = completed.stdout + completed.stderr
    for line in output.splitlines():
        print(f"    {line}")
    return completed.returncode, output


class LefRead(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="lef_read_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def announce(self, text):
        print(f"\n  {self._testMethodName}: {text}", flush=True)

    def copy_good(self):
        lef = self.folder / "lef"
        shutil.copytree(GOOD, lef)
        return lef

    def fake_openroad(self, body, code=0):
        path = self.folder / "fake_openroad"
        path.write_text(f"#!/bin/sh\ncat <<'EOF'\n{body}EOF\nexit {code}\n")
        path.chmod(0o755)
        return path

    def assertPassed(self, code, output):
        self.assertEqual(code, 0, output)
        self.assertIn("lef_read: PASS", output)
        self.assertNotIn("FAIL", output)

    def assertFailed(self, code, output, *texts):
        self.assertEqual(code, 1, output)
        self.assertNotIn("lef_read: PASS", output)
        for text in texts:
            self.assertIn(text, output)

    def test_good_lef_passes(self):
        self.announce("a site and a cell in the writer's form")
        self.assertPassed(*run_check(GOOD))

    def test_old_site_text_fails(self):
        self.announce("the site as first written, with CLASS CORE;")
        lef = self.copy_good()
        shutil.copy(CASES / "old_site.lef", lef / "opril_site.lef")
        self.assertFailed(*run_check(lef), "LEFPARS-1", "ODB-0292", "site opril_core is not in the database",
                          "macro opril_demo is on site NULL")

    def test_garbled_cell_line_fails(self):
        self.announce("a RECT with three coordinates")
        lef = self.copy_good()
        path = lef / "opril_demo.lef"
        path.write_text(path.read_text().replace("RECT 0.4 1.6 0.56 2.6 ;", "RECT 0.4 1.6 0.56 ;"))
        self.assertFailed(*run_check(lef), f"{path}: [WARNING ODB-0219]", "macro opril_demo is not in the database")

    def test_unknown_site_of_a_cell_fails(self):
        self.announce("a cell on a site that no file declares")
        lef = self.copy_good()
        path = lef / "opril_demo.lef"
        path.write_text(path.read_text().replace("SITE opril_core ;", "SITE opril_other ;"))
        self.assertFailed(*run_check(lef), "ODB-0186")

    def test_macro_after_end_library_fails(self):
        self.announce("a second macro after END LIBRARY, which the parser ignores")
        lef = self.copy_good()
        path = lef / "opril_demo.lef"
        text = path.read_text()
        ghost = text[text.index("MACRO"):text.index("END LIBRARY")].replace("opril_demo", "opril_ghost")
        path.write_text(text + ghost)
        self.assertFailed(*run_check(lef), "LEFPARS-3000", "macro opril_ghost is not in the database")

    def test_missing_site_file_fails(self):
        self.announce("a folder without the site LEF")
        lef = self.copy_good()
        (lef / "opril_site.lef").unlink()
        self.assertFailed(*run_check(lef), "site LEF not found")

    def test_missing_folder_fails(self):
        self.announce("a folder that does not exist")
        self.assertFailed(*run_check(self.folder / "nowhere"), "no such folder")

    def test_folder_without_cells_fails(self):
        self.announce("a site LEF and no cell LEF")
        lef = self.copy_good()
        (lef / "opril_demo.lef").unlink()
        self.assertFailed(*run_check(lef), "no cell LEF files found")

    def test_missing_tech_lef_fails(self):
        self.announce("a technology LEF that does not exist, then PDK_ROOT unset")
        self.assertFailed(*run_check(GOOD, "--tech", self.folder / "nokit_tech.lef"), "technology LEF")
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        self.assertFailed(*run_check(GOOD, environment=environment), "PDK_ROOT is not set")

    def test_missing_openroad_fails(self):
        self.announce("an OpenROAD command that does not exist")
        self.assertFailed(*run_check(GOOD, "--openroad", "nokit_openroad"), "nokit_openroad not found")

    def test_fake_openroad_reporting_everything_passes(self):
        self.announce("a stand-in OpenROAD that reports every name found and exits 0")
        self.assertPassed(*run_check(GOOD, "--openroad", self.fake_openroad(FOUND + "lef_read: done\n")))

    def test_nonzero_exit_fails(self):
        self.announce("the same stand-in exiting with code 3")
        self.assertFailed(*run_check(GOOD, "--openroad", self.fake_openroad(FOUND + "lef_read: done\n", 3)), "exited with code 3")

    def test_silent_discard_fails(self):
        self.announce("a stand-in OpenROAD that prints no message and reads nothing")
        openroad = self.fake_openroad("[INFO ODB-0227] LEF file: opril_demo.lef\nlef_read: done\n")
        self.assertFailed(*run_check(GOOD, "--openroad", openroad), "site opril_core is not in the database",
                          "macro opril_demo is not in the database")

    def test_stray_line_fails(self):
        self.announce("a stand-in OpenROAD that adds one unknown line")
        openroad = self.fake_openroad(FOUND + "something unexpected\nlef_read: done\n")
        self.assertFailed(*run_check(GOOD, "--openroad", openroad), "OpenROAD: something unexpected")

    def test_early_stop_fails(self):
        self.announce("a stand-in OpenROAD that stops before the end of the script")
        self.assertFailed(*run_check(GOOD, "--openroad", self.fake_openroad(FOUND)), "stopped before the end")

    def test_crash_fails(self):
        self.announce("a stand-in OpenROAD that is killed by a signal")
        path = self.folder / "fake_openroad"
        path.write_text("#!/bin/sh\nkill -SEGV $$\n")
        path.chmod(0o755)
        self.assertFailed(*run_check(GOOD, "--openroad", path), "exited with code -11")

    def test_empty_site_fails(self):
        self.announce("a stand-in OpenROAD that reports the site with zero width")
        openroad = self.fake_openroad(FOUND.replace("480", "0") + "lef_read: done\n")
        self.assertFailed(*run_check(GOOD, "--openroad", openroad), "site opril_core has size 0 5040")


if __name__ == "__main__":
    unittest.main()
