import itertools
import unittest
import warnings

from javot import logic
from javot.logic import FunctionError

NAND2 = {"inputs": ["A", "B"], "outputs": ["Y"], "function": {"Y": "!(A & B)"}}
NOR2 = {"inputs": ["A", "B"], "outputs": ["Y"], "function": {"Y": "!(A | B)"}}
MAJ3 = {"inputs": ["A", "B", "C"], "outputs": ["X"], "function": {"X": "(A & B) | (B & C) | (C & A)"}}


def table(entry):
    """Output values over every input state, first input slowest."""
    function = next(iter(entry["function"].values()))
    return [logic.evaluate(function, dict(zip(entry["inputs"], levels)))
            for levels in itertools.product((0, 1), repeat=len(entry["inputs"]))]


# EVALUATION
class EvaluateTest(unittest.TestCase):
    def test_truth_tables(self):
        self.assertEqual(table(NAND2), [1, 1, 1, 0])
        self.assertEqual(table(NOR2), [1, 0, 0, 0])
        self.assertEqual(table(MAJ3), [0, 0, 0, 1, 0, 1, 1, 1])

    def test_other_operators(self):
        self.assertEqual([logic.evaluate("A ^ B", {"A": a, "B": b}) for a, b in ((0, 0), (0, 1), (1, 0), (1, 1))], [0, 1, 1, 0])
        self.assertEqual([logic.evaluate("A * !B + 0", {"A": a, "B": b}) for a, b in ((0, 0), (1, 0), (1, 1))], [0, 1, 0])

    def test_garbled_function_fails(self):
        # two pins side by side must not run together into one number
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", SyntaxWarning)
            for function in ("", "A &", "(A | B", "A $ B", "A B", "(A)(B)"):
                with self.subTest(function=function), self.assertRaises(FunctionError):
                    logic.evaluate(function, {"A": 1, "B": 0})

    def test_unknown_pin_fails(self):
        with self.assertRaisesRegex(FunctionError, "names C"):
            logic.evaluate("A & C", {"A": 1, "B": 0})


# ARCS
class ArcTest(unittest.TestCase):
    def test_nand2_arcs(self):
        found = logic.arcs(NAND2)
        self.assertEqual(found, [logic.Arc("A", "Y", "negative_unate", (("B", 1),)),
                                 logic.Arc("B", "Y", "negative_unate", (("A", 1),))])

    def test_maj3_arcs(self):
        found = logic.arcs(MAJ3)
        self.assertEqual(len(found), 6)
        self.assertTrue(all(arc.sense == "positive_unate" and arc.output == "X" for arc in found))
        sides = sorted((arc.related, tuple(level for _, level in arc.side)) for arc in found)
        self.assertEqual(sides, [(pin, side) for pin in "ABC" for side in ((0, 1), (1, 0))])
        self.assertEqual(sorted(arc.when for arc in found if arc.related == "B"), ["!A&C", "A&!C"])

    def test_garbled_function_fails(self):
        with self.assertRaises(FunctionError):
            logic.arcs(NAND2 | {"function": {"Y": "!(A & B"}})

    def test_function_naming_unknown_pin_fails(self):
        with self.assertRaisesRegex(FunctionError, "names C"):
            logic.arcs(NAND2 | {"function": {"Y": "!(A & C)"}})

    def test_states(self):
        self.assertEqual(logic.states(NAND2), [(("A", 0), ("B", 0)), (("A", 0), ("B", 1)), (("A", 1), ("B", 0)), (("A", 1), ("B", 1))])


if __name__ == "__main__":
    unittest.main()
