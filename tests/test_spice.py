import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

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


class BatchTest(unittest.TestCase):
    """One ngspice batch run in a folder of its own."""

    DECK = ["* divider", "v1 a 0 1.8", "r1 a b 1k", "r2 b 0 1k", ".tran 1n 2n", ".meas tran half find v(b) at=1n", ".end"]

    def run_deck(self, lines, **options):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "deck.sp").write_text("\n".join(lines) + "\n")
            text = spice.batch(folder, "deck.sp", **options)
            settings = (Path(folder) / ".spiceinit").read_text()
            logged = (Path(folder) / "deck.log").read_text()
        return text, settings, logged

    def test_good_deck(self):
        text, settings, logged = self.run_deck(self.DECK)
        self.assertIn("num_threads=1", settings)
        self.assertIn("ngbehavior=hsa", settings)
        self.assertIn(text, logged)
        self.assertAlmostEqual(spice.values(text)["half"], 0.9, places=9)

    def test_broken_deck_fails(self):
        with self.assertRaisesRegex(spice.SpiceError, "exited with"):
            self.run_deck(["* broken", ".include /nonexistent/models.spice", "r1 a 0 1k", ".op", ".end"])

    def test_missing_ngspice_fails(self):
        with mock.patch.dict(os.environ, {"PATH": ""}):
            with self.assertRaisesRegex(spice.SpiceError, "not on PATH"):
                self.run_deck(self.DECK)
