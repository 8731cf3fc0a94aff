import tempfile
import unittest
from pathlib import Path
from unittest import mock

from benches import ring
from benches.ring import RingError
from javot import liberty, logic, rules
from tests.cases import liberty_cells


def crossings(ring_name, rises, falls):
    """A log with the ring's measured crossings, in s, as ngspice prints them."""
    lines = [f"{ring_name}_rise{number} = {time * 1e-12:e}" for number, time in enumerate(rises, 1)]
    lines += [f"{ring_name}_fall{number} = {time * 1e-12:e}" for number, time in enumerate(falls, 1)]
    return "\n".join(lines) + "\n"


def square(period, high, start=20000.0):
    """Crossings of a wave of the given period and high time, ps, for every measure of the bench."""
    count = ring.PERIODS + 1
    return [start + period * number for number in range(count)], [start + high + period * number for number in range(count)]


# RINGS
class InversionTest(unittest.TestCase):
    def test_every_ring_inverts_an_odd_number_of_times(self):
        entries = rules.library()
        for name, stages in ring.RINGS.items():
            self.assertEqual(ring.inversions(stages, entries) % 2, 1, name)
            self.assertEqual(sum(stage.cell == "jv_nand2_1" and stage.side == (("B", 1),) for stage in stages) >= 1, True)
        ring.check(entries)

    def test_even_ring_fails(self):
        with mock.patch.dict(ring.RINGS, {"inv": [ring.NAND] + [ring.INVERTER] * 7}):
            with self.assertRaisesRegex(RingError, "ring inv has 8 inversions"):
                ring.check()

    def test_side_state_with_no_arc_fails(self):
        stuck = ring.Stage("jv_maj3_1", (("B", 1), ("C", 1)))
        with self.assertRaisesRegex(RingError, "no arc from A with B&C"):
            ring.inversions([stuck], rules.library())

    def test_deck_ties_side_inputs_to_the_enable(self):
        deck = ring.deck()
        self.assertIn("xmaj3_1 maj3_0 en en_b 0 0 vdd vdd maj3_1 jv_maj3_1", deck)
        self.assertIn("xnand2_3 nand2_2 en 0 0 vdd vdd nand2_3 jv_nand2_1", deck)
        self.assertIn("xinv_0 inv_6 en 0 0 vdd vdd inv_0 jv_nand2_1", deck)
        for name in ring.RINGS:
            self.assertIn(f"x{name}_buffer {name}_0 0 0 vdd vdd {name}_out jv_buf_2", deck)


# MEASURED FIGURES
class MeasuredTest(unittest.TestCase):
    def test_known_period_and_duty(self):
        rises, falls = square(700.0, 343.0)
        period, duty = ring.measured(ring.spice.values(crossings("inv", rises, falls)), "inv")
        self.assertAlmostEqual(period, 700.0, places=6)
        self.assertAlmostEqual(duty, 49.0, places=6)

    def test_unequal_laps_in_either_order(self):
        for laps in ((690.0, 710.0), (710.0, 690.0)):
            rises = [20000.0]
            for number in range(ring.PERIODS):
                rises.append(rises[-1] + laps[number % 2])
            falls = [rise + 350.0 for rise in rises]
            period, duty = ring.measured(ring.spice.values(crossings("nand2", rises, falls)), "nand2")
            self.assertAlmostEqual(period, (rises[-1] - rises[0]) / ring.PERIODS, places=6)
            self.assertAlmostEqual(period, 700.0 + (10.0 if laps[0] > laps[1] else -10.0) / ring.PERIODS, places=6)

    def test_ring_that_never_started_fails(self):
        text = "".join(f" meas tran inv_{edge}{number} when v(inv_out)=0.9 {edge}={number} td=15n failed!\n"
                       for number in range(1, ring.PERIODS + 2) for edge in ("rise", "fall"))
        with self.assertRaises(ring.spice.SpiceError):
            ring.spice.values(text)
        with self.assertRaisesRegex(ring.spice.SpiceError, "no inv_rise1"):
            ring.measured({}, "inv")

    def test_missing_or_garbled_crossing_fails(self):
        rises, falls = square(700.0, 350.0)
        found = ring.spice.values(crossings("inv", rises, falls))
        for name, value in (("inv_rise4", None), ("inv_fall2", float("nan"))):
            broken = dict(found)
            if value is None:
                del broken[name]
            else:
                broken[name] = value
            with self.assertRaisesRegex(ring.spice.SpiceError, name):
                ring.measured(broken, "inv")

    def test_crossings_out_of_order_fail(self):
        rises, falls = square(700.0, 350.0)
        rises[2], rises[3] = rises[3], rises[2]
        with self.assertRaisesRegex(RingError, "not in order"):
            ring.measured(ring.spice.values(crossings("inv", rises, falls)), "inv")

    def test_two_falls_in_one_period_fail(self):
        rises, falls = square(700.0, 350.0)
        falls[1] = rises[0] + 100.0
        with self.assertRaisesRegex(RingError, "falling crossings between two rising ones"):
            ring.measured(ring.spice.values(crossings("inv", rises, falls)), "inv")


# LIBERTY SUM
def expected_period(stages, entries, side_arc):
    """The ring's period by hand from liberty_cells.rising, which is linear in slew and load, so that
    every table lookup is exact; side_arc(stage) gives the index of the arc each stage takes."""
    loads = {}
    for number, stage in enumerate(stages):
        following = stages[(number + 1) % len(stages)].cell
        pins = [following] + (["jv_buf_2"] if number == 0 else [])
        for edge in ("rise", "fall"):
            loads[(number, edge)] = sum(capacitance(cell, edge) for cell in pins)
    edge, slew, delays = "rise", 0.05, []
    for _ in range(ring.LAPS):
        lap = []
        for number, stage in enumerate(stages):
            inverting = ring.inversions([stage], entries) == 1
            out = ("fall" if edge == "rise" else "rise") if inverting else edge
            load = loads[(number, out)]
            index = side_arc(stage)
            lap.append(liberty_cells.rising("cell_" + out, index, slew, load))
            slew = liberty_cells.rising(f"{out}_transition", index, slew, load)
            edge = out
        delays.append(sum(lap))
    return delays[-2] + delays[-1]


def capacitance(cell, edge):
    """rise or fall capacitance of a cell's first input in liberty_cells: its first entry, the larger for pin A."""
    values = liberty_cells.RISE_CAPACITANCE if edge == "rise" else liberty_cells.FALL_CAPACITANCE
    return max(values)


class LibertySumTest(unittest.TestCase):
    """A library whose maj3 default arc differs from each when arc."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "javot.lib"
        liberty_cells.write(path, ["jv_inv_1", "jv_nand2_1", "jv_maj3_1", "jv_buf_2"])
        self.cells = {cell.name: cell for cell in liberty.read(path).all("cell")}
        self.entries = rules.library()

    def arc_index(self, stage):
        arcs = logic.arcs(self.entries[stage.cell])
        return next(index for index, arc in enumerate(arcs) if arc.related == "A" and dict(arc.side) == dict(stage.side))

    def test_inverter_ring_by_hand(self):
        period, _ = ring.liberty_period(ring.RINGS["inv"], self.cells, self.entries)
        self.assertAlmostEqual(period, expected_period(ring.RINGS["inv"], self.entries, self.arc_index), places=9)

    def test_maj3_ring_takes_the_when_arc(self):
        stages = ring.RINGS["maj3"]
        period, rows = ring.liberty_period(stages, self.cells, self.entries)
        self.assertAlmostEqual(period, expected_period(stages, self.entries, self.arc_index), places=9)
        self.assertEqual(len(rows), 2 * len(stages))

    def test_faster_side_state_than_the_default(self):
        # B = 0, C = 1 is the first of A's arcs and faster than the default, which holds the second
        fast = ring.Stage("jv_maj3_1", (("B", 0), ("C", 1)))
        stages = [ring.NAND] + [fast, ring.INVERTER] * 6 + [fast]
        period, _ = ring.liberty_period(stages, self.cells, self.entries)
        self.assertAlmostEqual(period, expected_period(stages, self.entries, self.arc_index), places=9)
        slow = ring.Stage("jv_maj3_1", (("B", 1), ("C", 0)))
        default = expected_period(stages, self.entries, lambda stage: self.arc_index(slow if stage.cell == "jv_maj3_1" else stage))
        self.assertLess(period, default - 1e-3)

    def test_missing_when_arc_fails(self):
        stages = [ring.NAND, ring.Stage("jv_maj3_1", (("B", 0), ("C", 0)))]
        with self.assertRaises(liberty.LibertyError):
            ring.liberty_period(stages, self.cells, self.entries)

    def test_missing_cell_fails(self):
        del self.cells["jv_buf_2"]
        with self.assertRaisesRegex(liberty.LibertyError, "no cell jv_buf_2"):
            ring.liberty_period(ring.RINGS["inv"], self.cells, self.entries)


if __name__ == "__main__":
    unittest.main()
