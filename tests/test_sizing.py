import tempfile
import unittest
from pathlib import Path

from javot import rules
from study import sizing
from study.sizing import StudyError
from tests.cases import liberty_cells


def row(width, rise, fall, skew, low=-4.0, high=108.0):
    return {"width": width, "rise": rise, "fall": fall, "skew": skew, "low": low, "high": high}


# CROSSINGS
class CrossingTest(unittest.TestCase):
    def test_rising_and_falling(self):
        self.assertAlmostEqual(sizing.crossing([(0.4, -2.0), (0.6, 2.0)]), 0.5)
        self.assertAlmostEqual(sizing.crossing([(0.4, 3.0), (0.5, 1.0), (0.6, -1.0)]), 0.55)

    def test_first_crossing_only(self):
        self.assertAlmostEqual(sizing.crossing([(0.4, -1.0), (0.5, 1.0), (0.6, -1.0)]), 0.45)

    def test_no_crossing(self):
        self.assertIsNone(sizing.crossing([(0.4, 1.0), (0.5, 2.0)]))
        self.assertIsNone(sizing.crossing([]))

    def test_exact_zero(self):
        self.assertEqual(sizing.crossing([(0.4, 1.0), (0.5, 0.0), (0.6, -1.0)]), 0.5)
        self.assertEqual(sizing.crossing([(0.4, 1.0), (0.5, 0.0)]), 0.5)


# BALANCED WIDTHS
class WidthTest(unittest.TestCase):
    def test_ring_and_fo4_widths(self):
        rows = [row(0.5, 45.0, 35.0, 5.0), row(0.6, 41.0, 38.0, -1.0), row(0.7, 39.0, 40.0, -5.0)]
        ring, fo4 = sizing.balanced_widths(rows)
        self.assertAlmostEqual(ring, 0.675)
        self.assertAlmostEqual(fo4, 0.5 + 0.1 * 5 / 6)

    def test_ring_width_needs_the_swing(self):
        rows = [row(0.5, 45.0, 35.0, 5.0), row(0.6, 41.0, 38.0, -1.0, low=10.5), row(0.7, 39.0, 40.0, -5.0)]
        ring, _ = sizing.balanced_widths(rows)
        self.assertAlmostEqual(ring, 0.5 + 0.2 * 10 / 11)
        rows[2]["high"] = 89.9
        self.assertIsNone(sizing.balanced_widths(rows)[0])


# NETLISTS
class RenameTest(unittest.TestCase):
    def test_rename(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "a.spice"
            path.write_text(".subckt jv_inv_1 A Y\nX0 Y A jv_inv_1_x\n.ends jv_inv_1\n")
            text = sizing.renamed(path, "jv_inv_1", "jv_inv_1_w0600")
            self.assertEqual(text.splitlines()[0], ".subckt jv_inv_1_w0600 A Y")
            self.assertEqual(text.splitlines()[2], ".ends jv_inv_1_w0600")
            self.assertIn("jv_inv_1_x", text)

    def test_missing_subckt_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "a.spice"
            path.write_text(".subckt jv_nand2_1 A Y\n.ends jv_nand2_1\n")
            with self.assertRaisesRegex(StudyError, "0 .subckt"):
                sizing.renamed(path, "jv_inv_1", "x")


# RING
class RingTest(unittest.TestCase):
    def test_seven_stages_closed(self):
        lines = sizing.ring("w", "cell")
        stages = [line.split() for line in lines if line.startswith("xw_ring")]
        self.assertEqual(len(stages), 7)
        self.assertEqual(stages[-1][6], stages[0][1])

    def test_edges_after_their_anchor(self):
        lines = {line.split()[2]: line for line in sizing.ring_measures("w")}
        self.assertIn("td=$&w_top", lines["w_fall"])
        self.assertIn("td=$&w_bottom", lines["w_rise"])
        self.assertIn("rise=1", lines["w_top"])
        self.assertIn("fall=1", lines["w_bottom"])


# LIBERTY SLEW INDEX
class SlewTest(unittest.TestCase):
    def test_skew_at_each_slew(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "javot.lib"
            liberty_cells.write(path, ["jv_inv_1"])
            found = sizing.slew_skews(path, ["jv_inv_1"], rules.library())
        slews, values = found[("jv_inv_1", "a")]
        load = 4 * (max(liberty_cells.RISE_CAPACITANCE) + max(liberty_cells.FALL_CAPACITANCE)) / 2
        for slew, value in zip(slews, values):
            rise = liberty_cells.rising("cell_rise", 0, slew, load)
            fall = liberty_cells.rising("cell_fall", 0, slew, load)
            self.assertAlmostEqual(value, 100 * (rise - fall) / ((rise + fall) / 2), places=6)

    def test_missing_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "javot.lib"
            liberty_cells.write(path, ["jv_nand2_1"])
            with self.assertRaisesRegex(StudyError, "no cell jv_inv_1"):
                sizing.slew_skews(path, ["jv_inv_1"], rules.library())


# TABLES
class TableTest(unittest.TestCase):
    def test_simple_table(self):
        lines = sizing.table(["a", "bb"], [[1, "xyz"]])
        self.assertEqual(lines, ["=  ===", "a  bb", "=  ===", "1  xyz", "=  ==="])


if __name__ == "__main__":
    unittest.main()
