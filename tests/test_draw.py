import unittest

from javot.draw import RULES, Cell

P_TOP = RULES["budget"]["p_top"]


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
