import math
import tempfile
import unittest
from pathlib import Path

from javot import ROOT, liberty, rules
from javot.liberty import LibertyError
from tests.cases import liberty_cells as cells

SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.002, 0.01, 0.05]
GOOD = [[0.02, 0.04, 0.10], [0.03, 0.05, 0.11], [0.05, 0.07, 0.13]]

LOOKUP_SLEWS = [0.1, 0.3]
LOOKUP_LOADS = [1.0, 3.0, 5.0]
LOOKUP_ROWS = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0]]


def changed(rows, slew, load, value):
    copy = [list(line) for line in rows]
    copy[slew][load] = value
    return copy


# TABLE CHECK
class CheckTableTest(unittest.TestCase):
    def test_good_table_passes(self):
        liberty.check_table("cell/A->Y/cell_rise", SLEWS, LOADS, GOOD)

    def test_flat_delay_row_passes(self):
        liberty.check_table("cell/A->Y/cell_rise", SLEWS, LOADS, changed(GOOD, 0, 1, 0.02))

    def test_index_out_of_order_fails(self):
        for slews, loads in (([0.01, 0.2, 0.05], LOADS), (SLEWS, [0.002, 0.05, 0.01]), ([0.01, 0.01, 0.2], LOADS)):
            with self.assertRaisesRegex(LibertyError, "rising order"):
                liberty.check_table("cell/A->Y/cell_rise", slews, loads, GOOD)

    def test_delay_falling_with_load_fails(self):
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            with self.assertRaisesRegex(LibertyError, "fall with load"):
                liberty.check_table(f"cell/A->Y/{kind}", SLEWS, LOADS, changed(GOOD, 2, 2, 0.0699))

    def test_energy_may_fall_with_load(self):
        liberty.check_table("cell/A->Y/rise_power", SLEWS, LOADS, changed(GOOD, 2, 2, 0.0699))

    def test_missing_entry_fails(self):
        with self.assertRaisesRegex(LibertyError, "not measured"):
            liberty.check_table("cell/A->Y/rise_power", SLEWS, LOADS, changed(GOOD, 1, 0, None))

    def test_wrong_shape_fails(self):
        for rows in (GOOD[:2], GOOD + [GOOD[-1]], [GOOD[0], GOOD[1][:2], GOOD[2]]):
            with self.assertRaisesRegex(LibertyError, "rows for"):
                liberty.check_table("cell/A->Y/cell_rise", SLEWS, LOADS, rows)


# SLOWEST SIDE STATE
class SlowestTest(unittest.TestCase):
    def test_entrywise_maximum_in_either_order(self):
        first = {kind: [[1.0, 4.0], [5.0, 2.0]] for kind in liberty.TABLES}
        second = {kind: [[3.0, 2.0], [1.0, 6.0]] for kind in liberty.TABLES}
        for tables in ([first, second], [second, first]):
            found = liberty.slowest(tables)
            self.assertEqual(found, {kind: [[3.0, 4.0], [5.0, 6.0]] for kind in liberty.TABLES})


# ROUND TRIP
class RoundTripTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.path = Path(folder.name) / "javot.lib"
        self.results = cells.write(self.path, ["jv_nand2_1", "jv_maj3_1"])
        self.text = self.path.read_text()

    def assert_table(self, group, rows):
        slews, loads, found = liberty.values_of(group)
        self.assert_close([slews, loads] + found, [cells.SLEWS, cells.LOADS] + rows)

    def assert_close(self, found, expected):
        self.assertEqual([len(line) for line in found], [len(line) for line in expected])
        for line, wanted in zip(found, expected):
            for value, written in zip(line, wanted):
                self.assertTrue(math.isclose(value, written, rel_tol=1e-5), (value, written))

    def timing(self, cell, related):
        groups = {group.name: group for group in liberty.read(self.path).all("cell")}
        output = next(pin for pin in groups[cell].all("pin") if pin.get("direction") == "output")
        return ([group for group in output.all("timing") if group.get("related_pin") == related],
                [group for group in output.all("internal_power") if group.get("related_pin") == related])

    def test_single_side_state_has_no_when(self):
        timing, power = self.timing("jv_nand2_1", "A")
        self.assertEqual((len(timing), len(power)), (1, 1))
        self.assertIsNone(timing[0].get("when"))
        self.assertEqual(timing[0].get("timing_sense"), "negative_unate")
        (arc, tables), = [(arc, tables) for arc, tables in self.results["jv_nand2_1"]["arcs"].items() if arc.related == "A"]
        for group in timing[0].groups + power[0].groups:
            self.assert_table(group, tables[group.kind])

    def test_side_states_give_when_arcs_and_slowest_default(self):
        timing, power = self.timing("jv_maj3_1", "A")
        found = {arc.when: tables for arc, tables in self.results["jv_maj3_1"]["arcs"].items() if arc.related == "A"}
        self.assertEqual(sorted(found), ["!B&C", "B&!C"])
        self.assertEqual(sorted(group.get("when") or "" for group in timing), ["", "!B&C", "B&!C"])
        self.assertEqual(sorted(group.get("when") for group in power), ["!B&C", "B&!C"])
        for group in timing:
            condition = group.get("when")
            self.assertEqual(group.get("sdf_cond"), condition)
            for table in group.groups:
                if condition:
                    rows = found[condition][table.kind]
                else:
                    rows = [[max(pair) for pair in zip(*lines)] for lines in zip(*(one[table.kind] for one in found.values()))]
                self.assert_table(table, rows)
        for group in power:
            for table in group.groups:
                self.assert_table(table, found[group.get("when")][table.kind])

    def test_pin_capacitance_takes_largest_in_either_order(self):
        groups = {group.name: group for group in liberty.read(self.path).all("cell")}
        for pin in groups["jv_maj3_1"].all("pin"):
            if pin.get("direction") == "input":
                self.assertEqual((pin.get("rise_capacitance"), pin.get("fall_capacitance"), pin.get("capacitance")),
                                 ("0.0026", "0.003", "0.0028"), pin.name)

    def test_truncated_file_fails(self):
        for text in (self.text[:len(self.text) // 2], self.text.rstrip()[:-1]):
            self.path.write_text(text)
            with self.assertRaises(LibertyError):
                liberty.read(self.path)

    def test_unbalanced_braces_fail(self):
        for text in (self.text + "}\n", self.text.replace("        }\n", "", 1)):
            self.path.write_text(text)
            with self.assertRaisesRegex(LibertyError, "unbalanced braces|not one whole library group"):
                liberty.read(self.path)

    def test_garbled_number_fails(self):
        # the first table of the file is the first of jv_maj3_1 from A
        self.path.write_text(self.text.replace('values ("0.', 'values ("x0.', 1))
        timing, _ = self.timing("jv_maj3_1", "A")
        with self.assertRaisesRegex(LibertyError, "no readable index or values"):
            liberty.values_of(timing[0].groups[0])
        liberty.values_of(timing[0].groups[1])

    def test_missing_file_fails(self):
        with self.assertRaises(LibertyError):
            liberty.read(self.path.with_name("none.lib"))


# CONSTANT OUTPUTS
class TieTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.path = Path(folder.name) / "javot.lib"

    def cell(self):
        cells.write(self.path, ["jv_inv_1", "jv_tie_1"])
        return {group.name: group for group in liberty.read(self.path).all("cell")}["jv_tie_1"]

    def test_constant_functions_and_no_arcs(self):
        pins = {pin.name: pin for pin in self.cell().all("pin")}
        self.assertEqual(sorted(pins), ["HI", "LO"])
        self.assertEqual((pins["HI"].get("function"), pins["LO"].get("function")), ("1", "0"))
        for pin in pins.values():
            self.assertEqual(pin.get("direction"), "output")
            self.assertEqual((pin.all("timing"), pin.all("internal_power")), ([], []))
            self.assertIsNone(pin.get("max_capacitance"))

    def test_leakage_of_the_one_state_without_when(self):
        cell = self.cell()
        self.assertEqual(cell.get("cell_leakage_power"), "0.1")
        self.assertEqual(cell.all("leakage_power"), [])

    def test_other_cells_keep_their_load_limit(self):
        cells.write(self.path, ["jv_inv_1", "jv_tie_1"])
        inverter = {group.name: group for group in liberty.read(self.path).all("cell")}["jv_inv_1"]
        output = next(pin for pin in inverter.all("pin") if pin.name == "Y")
        self.assertEqual(float(output.get("max_capacitance")), cells.LOADS[-1])

    def test_no_leakage_fails(self):
        result = cells.result(rules.library()["jv_tie_1"] | {"sites": 3})
        result["leakage"] = {}
        with self.assertRaisesRegex(LibertyError, "jv_tie_1: no leakage states"):
            liberty.logic_cell("jv_tie_1", result, cells.RULES)


# COMMITTED LIBRARY
class CommittedLibraryTest(unittest.TestCase):
    def test_every_table_reads_back(self):
        library = liberty.read(ROOT / "lib" / "javot__tt_025C_1v80.lib")
        self.assertEqual(library.name, "javot__tt_025C_1v80")
        count = 0
        for cell in library.all("cell"):
            for pin in cell.all("pin"):
                for group in pin.all("timing") + pin.all("internal_power"):
                    if group.get("timing_type") == "min_pulse_width":
                        continue
                    for table in group.groups:
                        slews, loads, rows = liberty.values_of(table)
                        shape = (2, 2, 2) if table.name == "constraint_2x2" else (7, 7, 7)
                        self.assertEqual((len(slews), len(loads), len(rows)), shape)
                        count += 1
        self.assertGreater(count, 0)


# LOOKUP
class PinCapacitanceTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.path = Path(folder.name) / "javot.lib"
        cells.write(self.path, ["jv_nand2_1"])

    def groups(self, text=None):
        if text is not None:
            self.path.write_text(text)
        return {group.name: group for group in liberty.read(self.path).all("cell")}

    def test_each_edge_of_each_pin(self):
        found = self.groups()
        self.assertAlmostEqual(liberty.pin_capacitance(found, "jv_nand2_1", "A", "rise_capacitance"), max(cells.RISE_CAPACITANCE))
        self.assertAlmostEqual(liberty.pin_capacitance(found, "jv_nand2_1", "B", "fall_capacitance"), max(cells.FALL_CAPACITANCE))

    def test_missing_or_garbled_capacitance_fails(self):
        text = self.path.read_text()
        cases = ((text, "jv_inv_1", "A", "no cell jv_inv_1"), (text, "jv_nand2_1", "C", "pin C has no capacitance"),
                 (text.replace("capacitance : 0.0028;", "", 1), "jv_nand2_1", "A", "pin A has no capacitance"),
                 (text.replace("capacitance : 0.0028;", "capacitance : 2.8f;", 1), "jv_nand2_1", "A", "unreadable capacitance"))
        for changed, cell, pin, message in cases:
            with self.subTest(message=message), self.assertRaisesRegex(LibertyError, message):
                liberty.pin_capacitance(self.groups(changed), cell, pin)


class LookupTest(unittest.TestCase):
    def test_exact_at_grid_points(self):
        for row, slew in enumerate(LOOKUP_SLEWS):
            for column, load in enumerate(LOOKUP_LOADS):
                self.assertEqual(liberty.lookup(LOOKUP_SLEWS, LOOKUP_LOADS, LOOKUP_ROWS, slew, load), LOOKUP_ROWS[row][column])

    def test_bilinear_inside(self):
        # halfway on both axes of the first cell: (1 + 2 + 3 + 5) / 4
        self.assertAlmostEqual(liberty.lookup(LOOKUP_SLEWS, LOOKUP_LOADS, LOOKUP_ROWS, 0.2, 2.0), 2.75, places=12)

        # a quarter along the slew, three quarters along the second load step
        low, high = 2.0 + 2.0 * 0.75, 5.0 + 4.0 * 0.75
        self.assertAlmostEqual(liberty.lookup(LOOKUP_SLEWS, LOOKUP_LOADS, LOOKUP_ROWS, 0.15, 4.5), low + (high - low) * 0.25, places=12)

    def test_linear_past_last_load(self):
        self.assertAlmostEqual(liberty.lookup(LOOKUP_SLEWS, LOOKUP_LOADS, LOOKUP_ROWS, 0.1, 7.0), 6.0, places=12)
        self.assertAlmostEqual(liberty.lookup(LOOKUP_SLEWS, LOOKUP_LOADS, LOOKUP_ROWS, 0.3, 7.0), 13.0, places=12)
        self.assertAlmostEqual(liberty.lookup(LOOKUP_SLEWS, LOOKUP_LOADS, LOOKUP_ROWS, 0.2, 7.0), 9.5, places=12)

    def test_linear_before_first_load(self):
        self.assertAlmostEqual(liberty.lookup(LOOKUP_SLEWS, LOOKUP_LOADS, LOOKUP_ROWS, 0.1, 0.0), 0.5, places=12)

    def test_single_point_axis_fails(self):
        with self.assertRaises(liberty.LibertyError):
            liberty.lookup([0.1], LOOKUP_LOADS, [LOOKUP_ROWS[0]], 0.1, 2.0)


# ARC OF A SIDE STATE
class ArcTest(unittest.TestCase):
    """A library whose default arc of jv_maj3_1 differs from each when arc, so taking the wrong one shows."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "javot.lib"
        cells.write(path, ["jv_inv_1", "jv_maj3_1"])
        self.cells = {cell.name: cell for cell in liberty.read(path).all("cell")}

    def delay(self, timing):
        return liberty.lookup(*liberty.values_of(next(table for table in timing.groups if table.kind == "cell_rise")), 0.1, 0.01)

    def test_when_arc_of_the_side_state(self):
        maj3 = self.cells["jv_maj3_1"]
        for side in ((("B", 1), ("C", 0)), (("B", 0), ("C", 1))):
            timing = liberty.arc(maj3, "X", "A", side)
            self.assertEqual(liberty.levels(timing.get("when")), dict(side))
        first = liberty.arc(maj3, "X", "A", (("B", 0), ("C", 1)))
        second = liberty.arc(maj3, "X", "A", (("C", 0), ("B", 1)))
        default = next(timing for timing in maj3.all("pin")[-1].all("timing") if timing.get("related_pin") == "A" and not timing.get("when"))
        self.assertNotEqual(self.delay(first), self.delay(second))
        self.assertEqual(self.delay(default), max(self.delay(first), self.delay(second)))

    def test_single_arc_without_when(self):
        timing = liberty.arc(self.cells["jv_inv_1"], "Y", "A")
        self.assertIsNone(timing.get("when"))

    def test_side_state_with_no_arc_fails(self):
        with self.assertRaisesRegex(liberty.LibertyError, "0 arcs from A to X when B&C"):
            liberty.arc(self.cells["jv_maj3_1"], "X", "A", (("B", 1), ("C", 1)))
        with self.assertRaisesRegex(liberty.LibertyError, "0 arcs from A to X when no side state"):
            liberty.arc(self.cells["jv_maj3_1"], "X", "A")

    def test_unknown_pin_fails(self):
        with self.assertRaisesRegex(liberty.LibertyError, "no pin Q"):
            liberty.arc(self.cells["jv_inv_1"], "Q", "A")
        with self.assertRaisesRegex(liberty.LibertyError, "0 arcs from B to Y"):
            liberty.arc(self.cells["jv_inv_1"], "Y", "B")

    def test_garbled_condition_fails(self):
        for condition in ("B|C", "B&B", "B&"):
            with self.assertRaises(liberty.LibertyError):
                liberty.levels(condition)


if __name__ == "__main__":
    unittest.main()
