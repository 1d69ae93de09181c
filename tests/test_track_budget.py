"""Track budget study tests"""

import shutil
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import track_budget as budget  # noqa: E402

TEMPLATE = (ROOT / "tech" / "template.toml").read_text()


class Taller(unittest.TestCase):
    def test_one_track_more(self):
        print("  one added track raises the VDD rail, the PMOS band's top and the well tie by 0.42 um")
        found = tomllib.loads(budget.taller(TEMPLATE, 1))
        self.assertEqual(found["site"]["height"], 5.46)
        self.assertEqual(found["tracks"]["last_signal"], 11)
        self.assertEqual(found["bands"]["pmos"], [2.76, 4.98])
        self.assertEqual(found["bands"]["pmos_psd_top"], 5.28)
        self.assertEqual(found["bands"]["well_tie"], [5.31, 5.61])
        self.assertEqual(found["bands"]["nwell_top"], 5.85)

    def test_the_gap_stays(self):
        print("  the NMOS band, the gap and the gate rows do not move")
        before = tomllib.loads(TEMPLATE)
        after = tomllib.loads(budget.taller(TEMPLATE, 2))
        for key in ("nmos", "tie_band", "nwell_bottom", "pmos_psd_bottom"):
            self.assertEqual(after["bands"][key], before["bands"][key])
        self.assertEqual(after["tracks"]["pmos_gate"], before["tracks"]["pmos_gate"])
        self.assertEqual(after["bands"]["pmos"][0], before["bands"]["pmos"][0])

    def test_no_track_added_keeps_the_template(self):
        print("  no added track gives the template back")
        self.assertEqual(tomllib.loads(budget.taller(TEMPLATE, 0)), tomllib.loads(TEMPLATE))


class Study(unittest.TestCase):
    def test_recipe_with_its_own_routing_fails(self):
        print("  a recipe that already sets [routing] is refused, not overwritten")
        root = Path(tempfile.mkdtemp())
        shutil.copytree(ROOT / "tech", root / "tech")
        (root / "cells" / "case").mkdir(parents=True)
        (root / "cells" / "case" / "recipe.toml").write_text('cell = "case"\n[routing]\ntrunks = 1\n')
        saved = budget.ROOT
        budget.ROOT = root
        try:
            with self.assertRaises(budget.Failure):
                budget.study("case", 0, 2, "1", "1000", Path(tempfile.mkdtemp()))
        finally:
            budget.ROOT = saved
            shutil.rmtree(root, ignore_errors=True)


if __name__ == "__main__":
    unittest.main()
