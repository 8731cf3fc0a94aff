import contextlib
import io
import re
import tempfile
import unittest
from pathlib import Path

from javot import lef, rules
from javot.lef import LefError
from tests.cases import template_cases as cases

HEADER = re.compile(r"^  PIN (\w+)\n    DIRECTION (\w+) ;\n    USE (\w+) ;\n(    SHAPE ABUTMENT ;\n)?", re.M)


class LefTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.entry = rules.library()["jv_inv_1"]

    def case(self, *changes):
        return cases.planted("jv_inv_1", tempfile.mkdtemp(dir=self.folder), *changes)

    # PIN HEADERS
    def test_signal_power_and_ground_pins(self):
        found = {pin: (direction, use, bool(abutment)) for pin, direction, use, abutment in
                 HEADER.findall(lef.cell_lef(self.case(), self.entry))}
        self.assertEqual(found, {
            "A": ("INPUT", "SIGNAL", False), "Y": ("OUTPUT", "SIGNAL", False),
            "VPWR": ("INOUT", "POWER", True), "VGND": ("INOUT", "GROUND", True),
            "VPB": ("INOUT", "POWER", False), "VNB": ("INOUT", "GROUND", False),
        })

    def test_tie_has_two_outputs_and_no_input(self):
        entry = rules.library()["jv_tie_1"]
        found = {pin: (direction, use) for pin, direction, use, _ in
                 HEADER.findall(lef.cell_lef(cases.planted("jv_tie_1", tempfile.mkdtemp(dir=self.folder)), entry))}
        self.assertEqual({pin: value for pin, value in found.items() if value[1] == "SIGNAL"},
                         {"HI": ("OUTPUT", "SIGNAL"), "LO": ("OUTPUT", "SIGNAL")})

    def test_tie_without_lo_pin_fails(self):
        entry = rules.library()["jv_tie_1"]
        path = cases.planted("jv_tie_1", tempfile.mkdtemp(dir=self.folder), cases.drop_label("LO"))
        with self.assertRaisesRegex(LefError, "no pin shape for LO"):
            lef.cell_lef(path, entry)

    # LABELS
    def test_label_one_unit_beside_pin_passes(self):
        text = lef.cell_lef(self.case(cases.label_off_pin("A", 1)), self.entry)
        self.assertIn("  PIN A\n    DIRECTION INPUT ;", text)

    def test_label_two_units_beside_pin_fails(self):
        with self.assertRaisesRegex(LefError, "label A on li1 has no pin shape under it"):
            lef.cell_lef(self.case(cases.label_off_pin("A", 2)), self.entry)

    def test_pin_without_drawing_fails(self):
        with self.assertRaisesRegex(LefError, "pin A has no li1 drawing under its pin shape"):
            lef.cell_lef(self.case(cases.bare_pin("A")), self.entry)

    # INPUTS
    def test_missing_gds_fails(self):
        out = self.folder / "jv_inv_1.lef"
        error = io.StringIO()
        with contextlib.redirect_stderr(error):
            status = lef.main(["--cell", "jv_inv_1", "--gds", str(self.folder / "jv_inv_1.gds"), "--out", str(out)])
        self.assertEqual(status, 1)
        self.assertIn("Unable to open file", error.getvalue())
        self.assertFalse(out.exists())

    def test_garbled_gds_fails(self):
        path = self.folder / "jv_inv_1.gds"
        path.write_text("jv_inv_1\n")
        with self.assertRaisesRegex(LefError, "unknown format"):
            lef.cell_lef(path, self.entry)

    def test_no_boundary_fails(self):
        with self.assertRaisesRegex(LefError, "no boundary"):
            lef.cell_lef(self.case(cases.clear("boundary")), self.entry)

    def test_cell_not_in_gds_fails(self):
        with self.assertRaisesRegex(LefError, "no cell jv_nand2_1"):
            lef.cell_lef(self.case(), rules.library()["jv_nand2_1"])


if __name__ == "__main__":
    unittest.main()
