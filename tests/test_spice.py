import tempfile
import unittest
from pathlib import Path

from javot import spice

CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = CASES / "characterize_extracted"
STANDINS = CASES / "balance_standins.spice"


class NetlistsTest(unittest.TestCase):
    """signoff's netlist of one cell, and the extracted netlists of the cells that it lacks."""

    def test_netlist_per_cell(self):
        self.assertEqual(spice.netlists(STANDINS, ["jv_inv_1", "jv_nand2_1", "jv_maj3_1"], EXTRACTED), [str(STANDINS)])
        found = spice.netlists(EXTRACTED / "jv_inv_1.spice", ["jv_inv_1", "jv_nand2_1"], EXTRACTED)
        self.assertEqual([Path(path).name for path in found], ["jv_inv_1.spice", "jv_nand2_1.spice"])

    def test_missing_netlist_or_subcircuit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(spice.SpiceError, "no netlist"):
                spice.netlists(Path(folder) / "none.spice", ["jv_inv_1"], EXTRACTED)
            with self.assertRaisesRegex(spice.SpiceError, "jv_maj3_1.spice: no netlist"):
                spice.netlists(EXTRACTED / "jv_inv_1.spice", ["jv_inv_1", "jv_maj3_1"], EXTRACTED)
            (Path(folder) / "jv_maj3_1.spice").write_text("* no subcircuit\n")
            with self.assertRaisesRegex(spice.SpiceError, "no subcircuit jv_maj3_1"):
                spice.netlists(CASES / "storage_netlist.spice", ["jv_maj3_1"], folder)


if __name__ == "__main__":
    unittest.main()
