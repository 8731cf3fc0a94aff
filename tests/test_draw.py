import tempfile
import unittest
from pathlib import Path
from unittest import mock

import klayout.db as db

from javot import rules
from javot.draw import RULES, Cell, units
from tests.cases import template_cases

P_TOP = RULES["budget"]["p_top"]
NPC_SPACE = units(RULES["licon"]["npc_space"])
BAND = RULES["licon"]["size"] / 2 + RULES["licon"]["npc_enclosure"]


class StripTest(unittest.TestCase):
    def setUp(self):
        self.cell = Cell("jv_test_1", sites=4)

    def test_default_nodes(self):
        strip = self.cell.strip("n", 0.135, ["VGND", "Y"], ["A"], width=0.42)
        for node, (x1, x2) in zip(strip.nodes, [(0.135, 0.4), (0.55, 0.815)]):
            self.assertAlmostEqual(node.x1, x1)
            self.assertAlmostEqual(node.x2, x2)
        self.assertEqual(strip.nodes[1].contact, (0.605, 0.775))

    def test_longer_middle_node_keeps_its_contact_centred(self):
        strip = self.cell.strip("n", 0.135, ["VGND", "Y", "VGND"], ["A", "A"], width=0.42, lengths=[None, 0.53, None])
        middle = strip.nodes[1]
        self.assertAlmostEqual(middle.x2 - middle.x1, 0.53)
        self.assertAlmostEqual(middle.centre, (middle.x1 + middle.x2) / 2)

    def test_node_shorter_than_its_contact_fails(self):
        with self.assertRaisesRegex(ValueError, "node 1 is shorter"):
            self.cell.strip("n", 0.135, ["VGND", "Y", "VGND"], ["A", "A"], width=0.42, lengths=[None, 0.27, None])

    def test_rows_place_the_licons(self):
        row = [(P_TOP - 0.345, P_TOP - 0.175)]
        strip = self.cell.strip("p", 0.135, ["VPWR", "Y"], ["A"], width=0.875, rows=[row, None])
        self.assertEqual(strip.nodes[0].licons, row)
        self.assertEqual(len(strip.nodes[1].licons), 2)

    def test_licon_past_the_diffusion_end_fails(self):
        row = [(P_TOP - 0.2, P_TOP - 0.03)]
        with self.assertRaisesRegex(ValueError, "leaves its diffusion"):
            self.cell.strip("p", 0.135, ["VPWR", "Y"], ["A"], width=0.875, rows=[row, None])


# NPC MERGE
class NpcTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def npc(self, path, name):
        """The npc shapes of a written cell, as polygons."""
        layout = db.Layout()
        layout.read(str(path))
        return list(db.Region(layout.cell(name).begin_shapes_rec(layout.layer(*RULES["layers"]["npc"]))).each())

    def assert_npc_space(self, shapes):
        narrow = db.Region(shapes).merged().space_check(NPC_SPACE)
        self.assertTrue(narrow.is_empty(), [str(pair) for pair in narrow.each()])

    def contacts(self, gap, rise=None, right_first=False):
        """The npc shapes of two poly contacts whose npc bands are gap um apart along x, and rise um apart along y
        where given, placed left first or right first."""
        cell = Cell("jv_test_1", sites=8)
        left = (0.6, 1.0)
        right = (left[0] + 2 * BAND + gap, left[1] + (0.0 if rise is None else 2 * BAND + rise))
        for x, y in (right, left) if right_first else (left, right):
            cell.poly_contact(x, y)
        return self.npc(cell.write(str(self.folder / "contacts.gds")), "jv_test_1")

    def test_bands_closer_than_npc_space_share_one_shape(self):
        for gap in (0.17, 0.269):
            for right_first in (False, True):
                with self.subTest(gap=gap, right_first=right_first):
                    shapes = self.contacts(gap, right_first=right_first)
                    self.assertEqual(len(shapes), 1)
                    self.assert_npc_space(shapes)

    def test_bands_past_npc_space_keep_their_own_shapes(self):
        for gap in (0.28, 0.4):
            for right_first in (False, True):
                with self.subTest(gap=gap, right_first=right_first):
                    shapes = self.contacts(gap, right_first=right_first)
                    self.assertEqual(len(shapes), 2)
                    self.assert_npc_space(shapes)

    def test_bands_at_npc_space_stay_legal(self):
        self.assert_npc_space(self.contacts(0.27))

    def test_diagonal_bands_under_npc_space_share_one_shape(self):
        self.assertLess(0.18 * 2 ** 0.5, RULES["licon"]["npc_space"])
        shapes = self.contacts(0.18, rise=0.18)
        self.assertEqual(len(shapes), 1)
        self.assert_npc_space(shapes)

    def test_drawn_cells_keep_npc_space(self):
        drawn = [name for name, entry in rules.library().items() if entry.get("drawn")]
        self.assertIn("jv_dice_1", drawn)
        for name in drawn:
            with self.subTest(cell=name):
                self.assert_npc_space(self.npc(template_cases.build(name, self.folder), name))

    def test_rule_table_without_npc_space_fails(self):
        cell = Cell("jv_test_1", sites=8)
        cell.poly_contact(0.6, 1.0)
        with mock.patch.dict(RULES["licon"]):
            del RULES["licon"]["npc_space"]
            with self.assertRaises(KeyError):
                cell.write(str(self.folder / "contacts.gds"))
