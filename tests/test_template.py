import contextlib
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from javot import ROOT
from javot.checks import template
from tests.cases import template_cases as cases

P_TOP = cases.RULES["budget"]["p_top"]
INVERTER_P_BOTTOM = round(P_TOP - 0.6, 3)   # jv_inv_1's pfet fingers are 0.6 um
HEIGHT = cases.RULES["row"]["height"]


class TemplateTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def case(self, name, *changes):
        """A planted cell in its own subfolder, so several versions of one cell can coexist."""
        folder = tempfile.mkdtemp(dir=self.folder)
        return cases.planted(name, folder, *changes)

    def run_check(self, *arguments):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = template.main([str(argument) for argument in arguments])
        return status, output.getvalue().splitlines()

    def assert_passes(self, *arguments):
        status, lines = self.run_check(*arguments)
        self.assertEqual(status, 0, lines)
        self.assertTrue(lines and all(line.startswith("PASS ") for line in lines), lines)

    def assert_fails(self, name, *fragments, arguments=None):
        """The check fails name with every fragment in its line; returns that line."""
        status, lines = self.run_check(*(arguments or [self.folder / f"{name}.gds"]))
        self.assertEqual(status, 1, lines)
        found = [line for line in lines if line.startswith(f"FAIL {name}: ")]
        self.assertEqual(len(found), 1, lines)
        for fragment in fragments:
            self.assertIn(fragment, found[0])
        return found[0]


# REAL CELLS
class RealCellTest(TemplateTest):
    def test_real_cells_pass(self):
        names = ("jv_inv_1", "jv_nand2_1", "jv_maj3_1", "jv_tap_1", "jv_fill_1", "jv_fill_2")
        paths = [cases.build(name, self.folder) for name in names]
        status, lines = self.run_check(*paths)
        self.assertEqual(status, 0)
        self.assertEqual(lines, [f"PASS {name}" for name in names])

    def test_inverter_sits_on_every_diffusion_limit(self):
        path = cases.build("jv_inv_1", self.folder)
        layout = db.Layout()
        layout.read(str(path))
        cell = layout.cell("jv_inv_1")
        diff = cases.region(layout, cell, "diff")
        self.assertEqual(diff.bbox(), db.Box(135, 235, 1245, 2145))
        self.assertEqual((diff - cases.region(layout, cell, "nwell")).bbox().top, 655)
        self.assert_passes(path)

    def test_command_line_exit_status(self):
        path = cases.build("jv_inv_1", self.folder)
        environment = dict(os.environ, PYTHONPATH=str(ROOT))
        command = [sys.executable, "-m", "javot.checks.template"]
        good = subprocess.run(command + [str(path)], capture_output=True, text=True, env=environment, cwd=ROOT)
        self.assertEqual((good.returncode, good.stdout), (0, "PASS jv_inv_1\n"))
        bad = subprocess.run(command + [str(self.folder / "jv_nand2_1.gds")], capture_output=True, text=True,
                             env=environment, cwd=ROOT)
        self.assertEqual(bad.returncode, 1)
        self.assertTrue(bad.stdout.startswith("FAIL jv_nand2_1: "))


# DEVICES
class DeviceTest(TemplateTest):
    def test_finger_of_041_fails(self):
        path = self.case("jv_inv_1", cases.move_edge("diff", "bottom", INVERTER_P_BOTTOM, P_TOP - 0.41))
        self.assert_fails("jv_inv_1", "device.min_width", "width 0.410", arguments=[path])

    def test_finger_of_042_passes(self):
        self.assert_passes(self.case("jv_inv_1", cases.move_edge("diff", "bottom", INVERTER_P_BOTTOM, P_TOP - 0.42)))

    def test_narrowest_finger_reported_in_either_order(self):
        for n_width, p_width in ((0.40, 0.41), (0.41, 0.40)):
            path = self.case("jv_inv_1", cases.move_edge("diff", "top", 0.655, 0.235 + n_width),
                             cases.move_edge("diff", "bottom", INVERTER_P_BOTTOM, P_TOP - p_width))
            self.assert_fails("jv_inv_1", "device.min_width", "width 0.400", arguments=[path])

    def test_gate_of_016_fails(self):
        path = self.case("jv_inv_1", cases.lengthen_gate(0, 0.01))
        self.assert_fails("jv_inv_1", "device.length", "0.160 long", arguments=[path])

    def test_gate_one_unit_long_passes(self):
        self.assert_passes(self.case("jv_inv_1", cases.lengthen_gate(0, 0.001)))

    def test_gate_two_units_long_fails(self):
        path = self.case("jv_inv_1", cases.lengthen_gate(2, 0.002))
        self.assert_fails("jv_inv_1", "device.length", "0.152 long", arguments=[path])

    def test_worst_gate_reported_in_either_order(self):
        for first, last in ((0.01, 0.02), (0.02, 0.01)):
            path = self.case("jv_inv_1", cases.lengthen_gate(0, first), cases.lengthen_gate(2, last))
            self.assert_fails("jv_inv_1", "device.length", "0.170 long", arguments=[path])


# DIFFUSION
class DiffusionTest(TemplateTest):
    def test_diffusion_near_bottom_edge_fails(self):
        path = self.case("jv_inv_1", cases.move_edge("diff", "bottom", 0.235, 0.23))
        self.assert_fails("jv_inv_1", "budget.edge_margin: diff to the bottom edge 0.230", arguments=[path])

    def test_diffusion_near_top_edge_fails(self):
        path = self.case("jv_inv_1", cases.move_edge("diff", "top", P_TOP, HEIGHT - 0.23))
        self.assert_fails("jv_inv_1", "budget.edge_margin: diff to the top edge 0.230", arguments=[path])

    def test_nearest_diffusion_reported_in_either_order(self):
        for strip, extra in ((0.22, 0.23), (0.23, 0.22)):
            path = self.case("jv_inv_1", cases.move_edge("diff", "bottom", 0.235, strip),
                             cases.add_box("diff", 1.0, extra, 1.2, 0.5))
            self.assert_fails("jv_inv_1", "budget.edge_margin: diff to the bottom edge 0.220", arguments=[path])

    def test_n_diffusion_over_n_top_fails(self):
        path = self.case("jv_inv_1", cases.move_edge("diff", "top", 0.655, 0.66))
        self.assert_fails("jv_inv_1", "budget.n_top: n diffusion top 0.660, over 0.655", arguments=[path])

    def test_p_diffusion_under_p_bottom_fails(self):
        path = self.case("jv_inv_1", cases.move_edge("diff", "bottom", INVERTER_P_BOTTOM, 1.245))
        self.assert_fails("jv_inv_1", "budget.p_bottom: p diffusion bottom 1.245, under 1.25", arguments=[path])

    def test_p_diffusion_on_p_bottom_passes(self):
        self.assert_passes(self.case("jv_inv_1", cases.move_edge("diff", "bottom", INVERTER_P_BOTTOM, 1.25)))

    def test_diffusion_past_left_side_fails(self):
        path = self.case("jv_inv_1", cases.move_edge("diff", "left", 0.135, 0.13))
        self.assert_fails("jv_inv_1", "budget.side_margin: diffusion to the left side 0.130", arguments=[path])

    def test_diffusion_past_right_side_fails(self):
        path = self.case("jv_inv_1", cases.move_edge("diff", "right", 1.245, 1.25))
        self.assert_fails("jv_inv_1", "budget.side_margin: diffusion to the right side 0.130", arguments=[path])

    def test_tap_shape_in_logic_cell_fails(self):
        path = self.case("jv_inv_1", cases.add_box("tap", 0.3, 1.0, 0.5, 1.2))
        self.assert_fails("jv_inv_1", "layers.tap: 1 shape(s) in a logic cell", arguments=[path])

    def test_fill_cell_with_poly_fails(self):
        path = self.case("jv_fill_1", cases.add_box("poly", 0.155, 0.2, 0.305, 0.7))
        self.assert_fails("jv_fill_1", "layers.poly: 1 shape(s) in a fill cell", arguments=[path])

    def test_fill_cell_with_diffusion_fails(self):
        path = self.case("jv_fill_2", cases.add_box("diff", 0.3, 0.3, 0.6, 0.72))
        self.assert_fails("jv_fill_2", "layers.diff: 1 shape(s) in a fill cell", arguments=[path])


# TEMPLATE
class TemplateLayerTest(TemplateTest):
    def test_tap_with_logic_profile_fails(self):
        path = self.case("jv_tap_1", cases.reprofile("logic"))
        self.assert_fails("jv_tap_1", "profile.tap.nsdm: ", "profile.tap.psdm: ", arguments=[path])

    def test_width_off_site_grid_fails(self):
        path = self.case("jv_inv_1", cases.widen(0.01))
        line = self.assert_fails("jv_inv_1", arguments=[path])
        self.assertEqual(line, "FAIL jv_inv_1: row.site_width: prBoundary 1.390 wide, 3.022 sites of 0.46")

    def test_boundary_off_row_height_fails(self):
        path = self.case("jv_inv_1", cases.move_edge("boundary", "top", HEIGHT, HEIGHT + 0.005))
        self.assert_fails("jv_inv_1", "row.height: prBoundary 2.385 high, not 2.38",
                          "layers.areaid_standardc: differs from prBoundary", arguments=[path])

    def test_second_boundary_shape_fails(self):
        path = self.case("jv_inv_1", cases.add_box("boundary", 0, 0, 0.46, HEIGHT))
        self.assert_fails("jv_inv_1", "layers.boundary: prBoundary is 2 shapes", arguments=[path])

    def test_narrow_rail_fails(self):
        path = self.case("jv_inv_1", cases.move_edge("met1", "top", 0.24, 0.23))
        self.assert_fails("jv_inv_1", "rails.met1_width: met1 leaves", "VGND rail bare", arguments=[path])


# PINS
class PinTest(TemplateTest):
    def test_pin_covering_no_crossing_fails(self):
        path = self.case("jv_inv_1", cases.move_edge("li1_pin", "left", 0.175, 0.235))
        self.assert_fails("jv_inv_1", "tracks: pin A at x 0.235..0.345", "covers no track crossing", arguments=[path])

    def test_pin_edge_on_crossing_passes(self):
        self.assert_passes(self.case("jv_inv_1", cases.move_edge("li1_pin", "left", 0.175, 0.23)))

    def test_pin_off_li1_fails(self):
        path = self.case("jv_inv_1", cases.move_edge("li1_pin", "right", 0.345, 0.4))
        self.assert_fails("jv_inv_1", "layers.li1: pin A has 0.0181 um2 off li1 drawing", arguments=[path])

    def test_unlabelled_output_fails(self):
        path = self.case("jv_inv_1", cases.drop_label("Y"))
        self.assert_fails("jv_inv_1", "outputs: no li1 pin Y", arguments=[path])


# SEVERAL FAULTS
class SeveralFaultTest(TemplateTest):
    def test_two_faults_in_one_cell_both_reported(self):
        path = self.case("jv_inv_1", cases.lengthen_gate(0, 0.01),
                         cases.move_edge("diff", "bottom", INVERTER_P_BOTTOM, P_TOP - 0.41))
        self.assert_fails("jv_inv_1", "device.length", "device.min_width", arguments=[path])

    def test_two_faulty_cells_reported_in_either_order(self):
        inverter = self.case("jv_inv_1", cases.move_edge("diff", "bottom", 0.235, 0.23))
        tap = self.case("jv_tap_1", cases.reprofile("logic"))
        nand = cases.build("jv_nand2_1", self.folder)
        for order in ([inverter, tap, nand], [tap, inverter, nand]):
            status, lines = self.run_check(*order)
            self.assertEqual(status, 1)
            self.assertEqual([line.split(":")[0] for line in lines], [f"{'PASS' if path == nand else 'FAIL'} {path.stem}"
                                                                      for path in order])
            self.assertIn("budget.edge_margin", "".join(lines))
            self.assertIn("profile.tap.nsdm", "".join(lines))


# UNREADABLE INPUTS
class InputTest(TemplateTest):
    def test_missing_gds_fails(self):
        self.assert_fails("jv_inv_1", "no such file")

    def test_unreadable_gds_fails(self):
        (self.folder / "jv_inv_1.gds").write_text("not a layout\n")
        self.assert_fails("jv_inv_1", "unreadable GDS")

    def test_gds_without_its_cell_fails(self):
        path = self.case("jv_inv_1", cases.rename("jv_inv_2"))
        self.assert_fails("jv_inv_1", "no top cell jv_inv_1", arguments=[path])

    def test_gds_with_its_cell_below_another_fails(self):
        path = self.case("jv_inv_1", cases.wrap("jv_wrapper"))
        self.assert_fails("jv_inv_1", "no top cell jv_inv_1", arguments=[path])

    def test_cell_missing_from_cell_list_fails(self):
        path = self.folder / "jv_xor_9.gds"
        shutil.copy(cases.build("jv_inv_1", self.folder), path)
        self.assert_fails("jv_xor_9", "cell list: no cell jv_xor_9", arguments=[path])

    def test_garbled_rule_table_fails_every_cell(self):
        paths = [cases.build(name, self.folder) for name in ("jv_inv_1", "jv_tap_1")]
        for name in ("jv_inv_1", "jv_tap_1"):
            self.assert_fails(name, "garbled_rules.toml", arguments=["--rules", cases.GARBLED_RULES, *paths])

    def test_missing_rule_table_fails(self):
        path = cases.build("jv_inv_1", self.folder)
        self.assert_fails("jv_inv_1", "no such file", arguments=["--rules", self.folder / "rules.toml", path])

    def test_rule_table_without_profile_fails(self):
        path = cases.build("jv_inv_1", self.folder)
        rules = cases.rules_without(self.folder, section="profile")
        self.assert_fails("jv_inv_1", "no [profile] section", arguments=["--rules", rules, path])

    def test_rule_table_without_tap_profile_fails_tap_only(self):
        paths = [cases.build(name, self.folder) for name in ("jv_inv_1", "jv_tap_1")]
        rules = cases.rules_without(self.folder, section="profile.tap")
        status, lines = self.run_check("--rules", rules, *paths)
        self.assertEqual(status, 1)
        self.assertEqual(lines, ["PASS jv_inv_1", "FAIL jv_tap_1: profile.tap: not in the rule table"])

    def test_rule_table_without_layers_fails(self):
        path = cases.build("jv_inv_1", self.folder)
        rules = cases.rules_without(self.folder, section="layers")
        self.assert_fails("jv_inv_1", "no [layers] section", arguments=["--rules", rules, path])

    def test_rule_table_without_one_layer_fails(self):
        path = cases.build("jv_inv_1", self.folder)
        rules = cases.rules_without(self.folder, line="nsdm = [93, 44]")
        self.assert_fails("jv_inv_1", "layers.nsdm: not in the rule table", arguments=["--rules", rules, path])

    def test_garbled_cell_list_fails(self):
        path = cases.build("jv_inv_1", self.folder)
        cells = self.folder / "library.toml"
        cells.write_text("[[cell]]\nname = \"jv_inv_1\"\nkind = \n")
        self.assert_fails("jv_inv_1", "library.toml", arguments=["--library", cells, path])

    def test_cell_list_entry_without_kind_fails(self):
        path = cases.build("jv_inv_1", self.folder)
        cells = self.folder / "library.toml"
        cells.write_text("[[cell]]\nname = \"jv_inv_1\"\ninputs = [\"A\"]\noutputs = [\"Y\"]\n")
        self.assert_fails("jv_inv_1", "lacks name, kind, inputs or outputs", arguments=["--library", cells, path])


if __name__ == "__main__":
    unittest.main()
