"""Kit comparison table"""

import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))

import kit_table  # noqa: E402

CASE = HERE / "cases" / "kit_table" / "opril_typ_1p20V_25C.lib"


class Interpolation(unittest.TestCase):
    def setUp(self):
        text = CASE.read_text()
        self.rise = kit_table.body(kit_table.body(kit_table.body(text, "cell", "buf"), "pin", "X"), "cell_rise", "t2")

    def test_grid_points_are_the_table_entries(self):
        print("kit_table: grid points")
        self.assertAlmostEqual(kit_table.at(self.rise, 0.1, 0.01), 0.1)
        self.assertAlmostEqual(kit_table.at(self.rise, 0.3, 0.01), 0.3)
        self.assertAlmostEqual(kit_table.at(self.rise, 0.1, 0.03), 0.2)
        self.assertAlmostEqual(kit_table.at(self.rise, 0.3, 0.03), 0.5)

    def test_midpoint_by_hand(self):
        # (0.1 + 0.2 + 0.3 + 0.5) / 4 at the centre; slew and load swapped would give 0.25 on the first edge
        print("kit_table: centre of the table")
        self.assertAlmostEqual(kit_table.at(self.rise, 0.2, 0.02), 0.275)
        self.assertAlmostEqual(kit_table.at(self.rise, 0.2, 0.01), 0.2)
        self.assertAlmostEqual(kit_table.at(self.rise, 0.1, 0.02), 0.15)

    def test_figures_in_ps_and_ff(self):
        print("kit_table: figures of one cell")
        found = kit_table.figures(CASE, "buf", "A", "X", 0.2, 0.02)
        self.assertAlmostEqual(found["rise delay"], 275.0)
        self.assertAlmostEqual(found["fall delay"], 200.0)
        self.assertAlmostEqual(found["input capacitance"], 2.0)
        self.assertAlmostEqual(found["leakage"], 100.0)
        self.assertAlmostEqual(kit_table.area(CASE, "buf"), 10.0)
        self.assertAlmostEqual(kit_table.leakage(CASE, "buf"), 100.0)


class Refusals(unittest.TestCase):
    def test_missing_cell_fails(self):
        print("kit_table: a cell that the library lacks")
        with self.assertRaises(SystemExit) as raised:
            kit_table.area(CASE, "nokit_cell")
        self.assertIn("no cell nokit_cell", str(raised.exception))

    def test_missing_pin_fails(self):
        print("kit_table: a pin that the cell lacks")
        with self.assertRaises(SystemExit):
            kit_table.figures(CASE, "buf", "B", "X", 0.2, 0.02)

    def test_missing_area_fails(self):
        print("kit_table: a cell without area")
        with tempfile.TemporaryDirectory() as folder:
            broken = Path(folder) / "opril_typ_1p20V_25C.lib"
            broken.write_text(CASE.read_text().replace("area : 10;", ""))
            with self.assertRaises(SystemExit):
                kit_table.area(broken, "buf")

    def test_missing_library_fails(self):
        print("kit_table: a missing Liberty file")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                kit_table.area(Path(folder) / "none.lib", "buf")


if __name__ == "__main__":
    unittest.main()
