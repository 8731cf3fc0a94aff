import contextlib
import io
import re
import tempfile
import unittest
from pathlib import Path

from javot import liberty, rules, verilog
from javot.verilog import VerilogError
from tests.cases import liberty_cells as cells

CASES = Path(__file__).resolve().parent / "cases"
PATH = re.compile(r"^    (if \((.+)\) |ifnone )?\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);$", re.M)

# transition a + b * load at every slew; the pin capacitance is (0.0026 + 0.003) / 2
A, B = 0.04, 5.0
CAPACITANCE = 0.0028
FO4_LOAD = 4 * CAPACITANCE
FO4_SLEW = A + B * FO4_LOAD


def linear(kind, index, slew, load):
    """Cell delays with distinct rise and fall; bilinear interpolation of them is exact."""
    return {"cell_rise": 0.05 + 0.2 * slew + 4.0 * load, "cell_fall": 0.03 + 0.1 * slew + 3.0 * load,
            "rise_transition": A + B * load, "fall_transition": A + B * load,
            "rise_power": 0.001, "fall_power": 0.002}[kind]


# MODELS
class ModelTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "javot.lib"
        cells.write(path, ["jv_nand2_1", "jv_maj3_1", "jv_tie_1"], linear)
        self.groups = {group.name: group for group in liberty.read(path).all("cell")}
        self.entries = rules.library()

    def paths(self, name):
        return PATH.findall(verilog.model(self.entries[name], self.groups[name]))

    def test_fo4_point_settles_on_own_transition(self):
        group = self.groups["jv_nand2_1"]
        pins = {pin.name: pin for pin in group.all("pin")}
        timing = pins["Y"].all("timing")[0]
        slew, load, _ = verilog.fo4_point(pins[timing.get("related_pin")], timing, group)
        self.assertAlmostEqual(load, FO4_LOAD, places=12)
        self.assertAlmostEqual(slew, FO4_SLEW, places=9)

    def test_specify_gives_rise_then_fall(self):
        rise = 0.05 + 0.2 * FO4_SLEW + 4.0 * FO4_LOAD
        fall = 0.03 + 0.1 * FO4_SLEW + 3.0 * FO4_LOAD
        found = self.paths("jv_nand2_1")
        self.assertEqual([(head, related, output) for head, _, related, output, _, _ in found],
                         [("", "A", "Y"), ("", "B", "Y")])
        for *_, first, second in found:
            self.assertAlmostEqual(float(first), rise, places=4)
            self.assertAlmostEqual(float(second), fall, places=4)

    def test_when_arcs_give_if_and_ifnone(self):
        found = self.paths("jv_maj3_1")
        heads = sorted((related, head.strip(), condition) for head, condition, related, _, _, _ in found)
        self.assertEqual(heads[:3], [("A", "if (B&~C)", "B&~C"), ("A", "if (~B&C)", "~B&C"), ("A", "ifnone", "")])
        self.assertEqual(len(found), 9)
        self.assertEqual(sum(head == "ifnone " for head, *_ in found), 3)

    def test_tie_assigns_constants_with_no_specify(self):
        text = verilog.model(self.entries["jv_tie_1"], self.groups["jv_tie_1"])
        self.assertIn("module jv_tie_1 (HI, LO, VPWR, VGND, VPB, VNB);", text)
        self.assertIn("  output HI, LO;", text)
        self.assertIn("  assign HI = 1'b1;", text)
        self.assertIn("  assign LO = 1'b0;", text)
        self.assertNotIn("input", text)
        self.assertNotIn("specify", text)

    def test_constant_expressions(self):
        self.assertEqual([verilog.expression(function) for function in ("1", "0", " 1 ")], ["1'b1", "1'b0", "1'b1"])
        self.assertEqual(verilog.expression("!(A * B) + C"), "~(A & B) | C")

    def test_tie_output_missing_from_liberty_fails(self):
        with self.assertRaisesRegex(VerilogError, "no pin HI"):
            verilog.model(self.entries["jv_tie_1"], self.groups["jv_nand2_1"])

    def test_cell_missing_from_liberty_fails(self):
        with self.assertRaisesRegex(VerilogError, "not in the tt Liberty"):
            verilog.model(self.entries["jv_nor2_1"], self.groups.get("jv_nor2_1"))

    def test_output_missing_from_liberty_fails(self):
        with self.assertRaisesRegex(VerilogError, "no pin X"):
            verilog.model(self.entries["jv_maj3_1"], self.groups["jv_nand2_1"])


# COMMAND
class MainTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def main(self, *cells, source=CASES / "verilog_inv.lib"):
        error = io.StringIO()
        with contextlib.redirect_stderr(error):
            status = verilog.main(["--liberty", str(source), "--out", str(self.folder), *cells])
        return status, error.getvalue()

    def test_writes_one_model(self):
        self.assertEqual(self.main("jv_inv_1"), (0, ""))
        self.assertEqual([path.name for path in self.folder.iterdir()], ["jv_inv_1.v"])
        self.assertEqual((self.folder / "jv_inv_1.v").read_text(), (CASES / "verilog_jv_inv_1.v").read_text())

    def test_cell_not_in_list_fails(self):
        status, error = self.main("jv_none_1")
        self.assertEqual(status, 1)
        self.assertIn("jv_none_1 is not in cells/library.toml", error)

    def test_cell_not_in_liberty_fails(self):
        status, error = self.main("jv_inv_1", "jv_nand2_1")
        self.assertEqual(status, 1)
        self.assertIn("jv_nand2_1 is not in the tt Liberty", error)

    def test_missing_liberty_fails(self):
        status, error = self.main("jv_inv_1", source=CASES / "verilog_none.lib")
        self.assertEqual(status, 1)
        self.assertIn("verilog_none.lib", error)
        self.assertFalse((self.folder / "jv_inv_1.v").exists())


if __name__ == "__main__":
    unittest.main()
