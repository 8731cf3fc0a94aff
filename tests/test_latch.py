import math
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from javot import characterize, liberty, logic, rules, spice, verilog
from javot.characterize import CharacterizeError, Copy
from tests.cases import liberty_cells as cells

SESSION = Path(__file__).resolve().parent / "cases" / "characterize_session.txt"
VDD = 1.8
RESOLUTION = 2 * characterize.BOUND / 2 ** characterize.HALVINGS  # ns
PULSE_RESOLUTION = characterize.PULSE_BOUND / 2 ** characterize.HALVINGS  # ns

# STAND-IN LATCH BY HAND
# The switch of cases/characterize_extracted/jv_dice_1.spice closes once GATE rises past vt + vh and opens once
# it falls under vt - vh, and charges S0 through its 10k into 5 fF. Q settles on the side of half supply that S0
# is on when the switch opens.
TAU = 10e3 * 5e-15 * 1e9  # ns
CLOSE, OPEN = 1.01, 0.99  # V


def simulate(lines):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "deck.sp").write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    if done.returncode:
        raise AssertionError(f"ngspice exited with {done.returncode}: {done.stderr[-400:]}")
    return done.stdout


def half_swing(length):
    """ns from the middle of a full-swing ramp of this length to where S0, charging behind it, crosses half supply."""
    reached = TAU * math.log(2 * TAU * math.expm1(length / TAU) / length)
    if reached < length:
        # Still on the ramp, where S0 runs TAU behind it less a transient that dies away.
        reached = length / 2
        for _ in range(50):
            reached = length / 2 - TAU * math.expm1(-reached / TAU)
    return reached - length / 2


def setup_by_hand(copy):
    """The enable ramp is centred on the edge, so the switch opens (OPEN - VDD/2) / VDD of the ramp ahead of it, and
    the data must have brought S0 to half supply by then. The hold is the same instant seen from the other side."""
    enable = characterize.ramp(characterize.LATCH_SLEWS[copy.related])
    data = characterize.ramp(characterize.LATCH_SLEWS[copy.slew])
    setup = half_swing(data) + enable * (OPEN - VDD / 2) / VDD
    return setup if copy.kind == "setup" else -setup


def pulse_by_hand(copy):
    """The pulse is its width long at half supply and its edges have the enable ramp's slope, so the switch is closed
    for the width less the time the edges take between half supply and CLOSE and OPEN. S0 must cross half supply in it."""
    enable = characterize.ramp(characterize.LATCH_SLEWS[copy.related])
    return TAU * math.log(2) + enable * (CLOSE + OPEN - VDD) / VDD


def found_bracket(copy, passing, failing, limit=0.3e-9):
    return {f"{copy.tag}_pass": passing, f"{copy.tag}_fail": failing, f"{copy.tag}_limit": limit}


# BISECTION IN NGSPICE
class BisectionTest(unittest.TestCase):
    """A behavioural output keeps its timing once the parameter passes a threshold, as a latch's data does."""

    def run_bisection(self, threshold):
        copy = Copy(3, "toy", kind="setup", edge=1, slew=0, related=0)
        deck = ["* bisection of a threshold", f".param t3={characterize.bounds(copy)[0]:.6g}",
                f"b3 o3_q 0 v={{t3 > {threshold:.6g} ? {VDD} : 0}}", "r3 o3_q 0 1k", ".control",
                *characterize.bisection([copy], VDD), "quit", ".endc", ".end"]
        return copy, spice.values(simulate(deck))

    def test_limit_within_one_halving_above_threshold(self):
        for threshold in (0.37e-9, -0.81e-9):
            copy, found = self.run_bisection(threshold)
            characterize.bracket(found, copy)
            limit = found[f"{copy.tag}_limit"] * 1e9
            self.assertGreaterEqual(limit, threshold * 1e9)
            self.assertLessEqual(limit - threshold * 1e9, RESOLUTION * 1.001)

    def test_hold_lost_to_a_glitch_that_settles_back(self):
        copy = Copy(4, "toy", kind="hold", edge=1, slew=0, related=0)
        threshold = 0.23e-9
        deck = ["* hold against a glitch", f".param t4={characterize.bounds(copy)[0]:.6g}",
                f"b4 o4_q 0 v={{t4 > {threshold:.6g} ? 0 : {VDD}}} * (time < 4n ? 1 : 0)", "r4 o4_q 0 1k", ".control",
                *characterize.bisection([copy], VDD), "quit", ".endc", ".end"]
        found = spice.values(simulate(deck))
        characterize.bracket(found, copy)
        limit = found[f"{copy.tag}_limit"] * 1e9
        self.assertGreaterEqual(limit, threshold * 1e9)
        self.assertLessEqual(limit - threshold * 1e9, RESOLUTION * 1.001)

    def test_threshold_just_past_the_passing_end_fails(self):
        copy, found = self.run_bisection(characterize.BOUND * 1e-9 + 1e-12)
        with self.assertRaisesRegex(CharacterizeError, "fails at the passing end"):
            characterize.bracket(found, copy)

    def test_threshold_just_past_the_failing_end_fails(self):
        copy, found = self.run_bisection(-characterize.BOUND * 1e-9 - 1e-12)
        with self.assertRaisesRegex(CharacterizeError, "still passes at the failing end"):
            characterize.bracket(found, copy)


# CONSTRAINT COPIES OF A LATCH
class LatchCopiesTest(unittest.TestCase):
    """Every constraint copy of jv_dice_1, written by the characteriser and run on the stand-in latch."""

    EXTRACTED = Path(__file__).resolve().parent / "cases" / "characterize_extracted"
    CORNER = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}

    @classmethod
    def setUpClass(cls):
        entries = rules.library()
        cls.copies = characterize.constraint_plan(["jv_inv_1", "jv_dice_1"], entries, 1)
        order = spice.ports(cls.EXTRACTED / "jv_dice_1.spice", "jv_dice_1")
        netlist = cls.EXTRACTED / "jv_dice_1.spice"
        header = lambda corner, cells, title: [f"* {title}", characterize.OPTIONS, f'.include "{netlist}"']
        session = ["* constraint copies", ".control", 'set value_cmin = "2e-15"']
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(characterize, "header", header):
            for number, at in enumerate(range(0, len(cls.copies), characterize.CONSTRAINT_COPIES), 1):
                group = cls.copies[at:at + characterize.CONSTRAINT_COPIES]
                lines, control = characterize.constraint_circuit(cls.CORNER, group, entries, {"jv_dice_1": order}, VDD, f"c{number}.cir")
                (Path(folder) / f"c{number}.cir").write_text("\n".join(lines) + "\n")
                session += control
            (Path(folder) / "deck.sp").write_text("\n".join(session + ["quit", ".endc", ".end"]) + "\n")
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
        if done.returncode:
            raise AssertionError(f"ngspice exited with {done.returncode}: {done.stderr[-400:]}")
        cls.found = spice.values(done.stdout)

    def test_every_kind_edge_and_slew(self):
        points = len(characterize.LATCH_SLEWS)
        self.assertEqual(len(self.copies), 2 * 2 * points ** 2 + 2 * points)
        self.assertEqual({copy.cell for copy in self.copies}, {"jv_dice_1"})
        self.assertEqual({(copy.kind, copy.edge) for copy in self.copies},
                         {(kind, edge) for kind in ("setup", "hold", "pulse") for edge in (0, 1)})

    def test_each_copy_passes_and_fails_at_its_ends(self):
        for copy in self.copies:
            characterize.bracket(self.found, copy)

    def test_limits_of_the_stand_in(self):
        tables = characterize.latch_constraints(self.found, self.copies)["jv_dice_1"]
        for edge in ("rise", "fall"):
            setup, hold = tables["setup"][edge], tables["hold"][edge]
            for related in range(len(characterize.LATCH_SLEWS)):
                for slew in range(len(characterize.LATCH_SLEWS)):
                    self.assertLess(abs(setup[related][slew]), 1.0, (edge, related, slew))
                    self.assertGreater(setup[related][slew] + hold[related][slew], 0, (edge, related, slew))
        self.assertLess(tables["pulse"][0], 0.5)
        for related, pulse in enumerate(tables["pulse"]):
            self.assertGreaterEqual(pulse, characterize.ramp(characterize.LATCH_SLEWS[related]))

    def assert_by_hand(self, copies, by_hand, step):
        """Each copy's limit is the passing end of its bracket, so at or above the hand figure and under one step past it."""
        for copy in copies:
            with self.subTest(kind=copy.kind, edge=copy.edge, related=copy.related, slew=copy.slew):
                limit, expected = self.found[f"{copy.tag}_limit"] * 1e9, by_hand(copy)
                self.assertGreaterEqual(limit, expected)
                self.assertLessEqual(limit - expected, step * 1.001)

    def test_setup_and_hold_at_the_fast_data_edge_by_hand(self):
        copies = [copy for copy in self.copies if copy.kind != "pulse" and copy.slew == 0]
        self.assertEqual(len(copies), 8)
        self.assert_by_hand(copies, setup_by_hand, RESOLUTION)

    # Listed miss plan:miss:latch_slow_edges
    @unittest.expectedFailure
    def test_setup_and_hold_at_the_slow_data_edge_by_hand(self):
        copies = [copy for copy in self.copies if copy.kind != "pulse" and copy.slew == 1]
        self.assertEqual(len(copies), 8)
        self.assert_by_hand(copies, setup_by_hand, RESOLUTION)

    def assert_pulse_by_hand(self, related):
        copies = [copy for copy in self.copies if copy.kind == "pulse" and copy.related == related]
        self.assertEqual(len(copies), 2)
        # Below this width a pulse never rises past CLOSE.
        enable = characterize.ramp(characterize.LATCH_SLEWS[related])
        self.assertGreater(pulse_by_hand(copies[0]), enable * (2 * CLOSE / VDD - 1))
        self.assert_by_hand(copies, pulse_by_hand, PULSE_RESOLUTION)

    def test_pulse_at_the_fast_enable_edge_by_hand(self):
        self.assert_pulse_by_hand(0)

    # Listed miss plan:miss:latch_slow_edges
    @unittest.expectedFailure
    def test_pulse_at_the_slow_enable_edge_by_hand(self):
        self.assert_pulse_by_hand(1)


# BRACKET CHECK
class BracketTest(unittest.TestCase):
    copy = Copy(7, "jv_dice_1", kind="hold", edge=0, slew=1, related=2)

    def test_passing_and_failing_ends_accepted(self):
        characterize.bracket(found_bracket(self.copy, 1, 0), self.copy)

    def test_low_end_must_pass(self):
        with self.assertRaisesRegex(CharacterizeError, "hold fall: the cell fails at the passing end"):
            characterize.bracket(found_bracket(self.copy, 0, 0), self.copy)

    def test_high_end_must_fail(self):
        with self.assertRaisesRegex(CharacterizeError, "still passes at the failing end"):
            characterize.bracket(found_bracket(self.copy, 1, 1), self.copy)

    def test_missing_result_fails(self):
        found = found_bracket(self.copy, 1, 0)
        del found[f"{self.copy.tag}_fail"]
        with self.assertRaisesRegex(CharacterizeError, "k7_fail"):
            characterize.bracket(found, self.copy)

    def test_failed_measure_fails(self):
        text = SESSION.read_text() + " meas tran k7_v find v(o7_q) at=13.5n failed!\n"
        with self.assertRaisesRegex(spice.SpiceError, "k7_v"):
            spice.values(text)


# WORST OF SEVERAL LIMITS
class WorstTest(unittest.TestCase):
    def test_longest_in_either_order(self):
        self.assertEqual(characterize.worst([0.21, 0.34]), 0.34)
        self.assertEqual(characterize.worst([0.34, 0.21]), 0.34)

    def test_nothing_to_pick_fails(self):
        with self.assertRaises(CharacterizeError):
            characterize.worst([])

    def pulses(self, first, second):
        copies = [Copy(index, "jv_dice_1", kind="pulse", edge=level, related=0) for index, level in ((1, 1), (2, 0))]
        found = found_bracket(copies[0], 1, 0, first * 1e-9) | found_bracket(copies[1], 1, 0, second * 1e-9)
        return characterize.latch_constraints(found, copies)["jv_dice_1"]["pulse"]

    def test_pulse_is_the_worst_level_in_either_order(self):
        self.assertAlmostEqual(self.pulses(0.21, 0.34)[0], 0.34)
        self.assertAlmostEqual(self.pulses(0.34, 0.21)[0], 0.34)

    def test_pulse_no_shorter_than_its_edges(self):
        shortest = characterize.ramp(characterize.LATCH_SLEWS[0])
        self.assertAlmostEqual(self.pulses(0.001, 0.002)[0], shortest)


# TABLES FROM LIMITS
class ConstraintTablesTest(unittest.TestCase):
    def test_rows_by_enable_then_data_slew(self):
        entries = rules.library()
        copies = characterize.constraint_plan(["jv_inv_1", "jv_dice_1"], entries, 10)
        points = len(characterize.LATCH_SLEWS)
        self.assertEqual(len(copies), 2 * 2 * points ** 2 + 2 * points)
        found = {}
        for copy in copies:
            value = 100 * copy.related + 10 * (copy.slew or 0) + copy.edge if copy.kind != "pulse" else 5
            found |= found_bracket(copy, 1, 0, value * 1e-9 * (1 if copy.kind == "setup" else -1 if copy.kind == "hold" else 1))
        tables = characterize.latch_constraints(found, copies)["jv_dice_1"]
        self.assertAlmostEqual(tables["setup"]["rise"][1][0], 101)
        self.assertAlmostEqual(tables["setup"]["fall"][0][1], 10)
        self.assertAlmostEqual(tables["hold"]["rise"][1][1], -111)
        self.assertEqual(len(tables["pulse"]), points)
        for value in tables["pulse"]:
            self.assertAlmostEqual(value, 5)

    def test_latch_without_enable_fails(self):
        entry = dict(rules.library()["jv_dice_1"])
        del entry["latch"]
        with self.assertRaisesRegex(CharacterizeError, "no latch enable"):
            characterize.latch_arcs(entry)

    def test_states_keep_the_open_latch_transparent(self):
        states = characterize.latch_states(rules.library()["jv_dice_1"])
        self.assertEqual(len(states), 6)
        for state in states:
            levels = dict(state)
            if levels["GATE"]:
                self.assertEqual(levels["Q"], levels["D"])

    def leakage(self, level):
        entries = rules.library()
        state = next(state for state in characterize.latch_states(entries["jv_dice_1"]) if dict(state)["Q"] == 1)
        found = {"probe_cmin": 2e-15, "probe_cmax_jv_dice_1": 1.5e-13, "simulated_jv_dice_1": 1.5e-13,
                 "i(vs5)": -1e-10, "v(o5_q)": level}
        return characterize.collect(found, {"vdd": VDD}, ["jv_dice_1"], entries, [], [Copy(5, "jv_dice_1", state=state)])

    def test_leakage_at_the_stored_level(self):
        leakage = self.leakage(VDD)["jv_dice_1"]["leakage"]
        self.assertAlmostEqual(next(iter(leakage.values())), 1e-10 * VDD * 1e9, places=9)

    def test_leakage_that_lost_its_level_fails(self):
        with self.assertRaisesRegex(CharacterizeError, "lost its stored level"):
            self.leakage(0.0)


# LIBERTY AND VERILOG
def latch_result(constraints=True):
    entry = rules.library()["jv_dice_1"]
    arcs = {arc: {kind: [[cells.rising(kind, index, slew, load) for load in cells.LOADS] for slew in cells.SLEWS] for kind in liberty.TABLES}
            for index, arc in enumerate(characterize.latch_arcs(entry))}
    result = {"entry": entry, "slews": list(cells.SLEWS), "loads": list(cells.LOADS), "arcs": arcs,
              "capacitance": {pin: {"rise_capacitance": [0.002], "fall_capacitance": [0.003]} for pin in entry["inputs"]},
              "leakage": {state: 1.0 + index for index, state in enumerate(characterize.latch_states(entry))},
              "constraint_slews": list(characterize.LATCH_SLEWS)}
    if constraints:
        points = range(len(characterize.LATCH_SLEWS))
        grid = [[0.1 * (row + 1) + 0.01 * column for column in points] for row in points]
        result["constraints"] = {"setup": {"rise": grid, "fall": grid}, "hold": {"rise": grid, "fall": grid}, "pulse": [0.2 + row for row in points]}
    return result


class LatchViewsTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.path = Path(folder.name) / "javot.lib"
        self.path.write_text(liberty.library(cells.NAME, cells.CORNER, {"jv_dice_1": latch_result()}, [], cells.RULES))
        self.group = liberty.read(self.path).all("cell")[0]

    def test_latch_group_and_constraints(self):
        latch, = self.group.all("latch")
        self.assertEqual((latch.get("enable"), latch.get("data_in")), ("GATE", "D"))
        pins = {pin.name: pin for pin in self.group.all("pin")}
        kinds = sorted(timing.get("timing_type") for timing in pins["D"].all("timing"))
        self.assertEqual(kinds, ["hold_falling", "setup_falling"])
        pulse, = pins["GATE"].all("timing")
        self.assertEqual(pulse.get("timing_type"), "min_pulse_width")
        arcs = sorted((timing.get("related_pin"), timing.get("timing_type")) for timing in pins["Q"].all("timing"))
        self.assertEqual(arcs, [("D", "combinational"), ("GATE", "rising_edge")])

    def test_missing_constraints_fail(self):
        with self.assertRaisesRegex(liberty.LibertyError, "no setup, hold or pulse width"):
            liberty.library(cells.NAME, cells.CORNER, {"jv_dice_1": latch_result(False)}, [], cells.RULES)

    def test_verilog_is_a_latch_with_both_paths(self):
        text = verilog.model(rules.library()["jv_dice_1"], self.group)
        self.assertIn("if (GATE) IQ = D;", text)
        self.assertRegex(text, r"\(posedge GATE => \(Q \+: D\)\) = \([\d.]+, [\d.]+\);")
        self.assertRegex(text, r"\(D => Q\) = \([\d.]+, [\d.]+\);")


if __name__ == "__main__":
    unittest.main()
