import re
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from benches import chain
from benches.chain import ChainError
from javot import ROOT, liberty, logic, rules, spice
from tests.cases import liberty_cells

STANDIN_TIE = ROOT / "tests" / "cases" / "tie_standin.cdl"
REAL_ORDER = chain.order
INVERTING = {"inv": True, "nand2": True, "maj3": False}


def crossings(name, level, stages, width=1500.0, start=200.0):
    """Log lines of one chain's crossings, as ngspice prints them; stages[k] is (tplh, tphl) in ps of the
    shaping stage (k = 0) and of each measured stage."""
    rise, fall = (start, start + width) if level == "high" else (start + width, start)
    lines = []
    for number, (tplh, tphl) in enumerate(stages):
        if INVERTING[name]:
            rise, fall = fall + tplh, rise + tphl
        else:
            rise, fall = rise + tplh, fall + tphl
        lines += [f"{name}_{level}_rise{number}      =   {rise * 1e-12:e}", f"{name}_{level}_fall{number}      =   {fall * 1e-12:e}"]
    return "\n".join(lines) + "\n"


def varied(tplh, tphl):
    """Stage delays that differ from stage to stage around tplh and tphl."""
    return [(tplh + 0.7 * (number % 5), tphl + 0.3 * (number % 3)) for number in range(chain.STAGES + 1)]


def mean_difference(stages):
    return sum(tplh - tphl for tplh, tphl in stages[1:]) / chain.STAGES


def standin_order(real):
    def order(name):
        if name == chain.TIE:
            return spice.ports(STANDIN_TIE, name)
        return real(name)
    return order


# MEASURED CHANGE
class MeasuredTest(unittest.TestCase):
    def setUp(self):
        self.entries = rules.library()

    def measure(self, text, name, level):
        return chain.measured(spice.values(text), name, level, self.entries)

    def test_known_stage_delays_give_their_mean(self):
        for name, (tplh, tphl) in (("inv", (31.0, 35.0)), ("nand2", (45.0, 48.5)), ("maj3", (150.0, 170.0))):
            stages = varied(tplh, tphl)
            for level in chain.POLARITIES:
                change, _ = self.measure(crossings(name, level, stages), name, level)
                self.assertAlmostEqual(change, mean_difference(stages), places=6, msg=f"{name} {level}")

    def test_both_launches_of_one_chain_give_one_mean(self):
        stages = varied(30.0, 36.0)
        text = crossings("inv", "high", stages) + crossings("inv", "low", stages)
        found = spice.values(text)
        high, _ = chain.measured(found, "inv", "high", self.entries)
        low, _ = chain.measured(found, "inv", "low", self.entries)
        self.assertAlmostEqual(high, low, places=6)
        self.assertAlmostEqual(high, mean_difference(stages), places=6)

        # signed by position alone, the two launches read opposite signs
        by_position = []
        for level in chain.POLARITIES:
            expected = chain.polarities(chain.CHAINS["inv"], self.entries, chain.POLARITIES[level])
            pulse = chain.widths(found, "inv", level, expected)
            changes = [later - earlier for earlier, later in zip(pulse, pulse[1:])]
            by_position.append(sum(change * (-1) ** number for number, change in enumerate(changes)) / chain.STAGES)
        self.assertAlmostEqual(by_position[0], -by_position[1], places=6)
        self.assertGreater(abs(by_position[0] - by_position[1]), 5.0)

    def test_non_inverting_chain_with_faster_rise_is_negative(self):
        stages = [(150.0, 170.0)] * (chain.STAGES + 1)
        for level in chain.POLARITIES:
            change, output = self.measure(crossings("maj3", level, stages), "maj3", level)
            self.assertAlmostEqual(change, -20.0, places=6)
            self.assertAlmostEqual(output, 1500.0 + (20.0 if level == "high" else -20.0) * (chain.STAGES + 1), places=3)

    def test_inverting_chain_with_faster_fall_is_positive(self):
        stages = [(36.0, 31.0)] * (chain.STAGES + 1)
        change, _ = self.measure(crossings("inv", "low", stages), "inv", "low")
        self.assertAlmostEqual(change, 5.0, places=6)

    def test_swapped_rise_and_fall_fail(self):
        for name in ("inv", "maj3"):
            text = crossings(name, "high", varied(40.0, 42.0))
            swapped = re.sub(rf"^{name}_high_(rise|fall)7 ", lambda match: f"{name}_high_{'fall' if match[1] == 'rise' else 'rise'}7 ",
                             text, flags=re.M)
            with self.assertRaisesRegex(ChainError, "node 7 should carry"):
                self.measure(swapped, name, "high")

    def test_missing_crossing_fails(self):
        text = crossings("nand2", "low", varied(45.0, 48.0))
        for line in (f"nand2_low_fall{chain.STAGES}", "nand2_low_rise0", "nand2_low_rise12"):
            broken = "\n".join(row for row in text.splitlines() if not row.startswith(line + " "))
            with self.assertRaisesRegex(spice.SpiceError, f"no {line}"):
                self.measure(broken, "nand2", "low")

    def test_failed_measure_fails(self):
        text = crossings("maj3", "low", varied(150.0, 170.0)) + " meas tran maj3_low_rise31 when v(maj3_low_31)=0.9 rise=1 failed!\n"
        with self.assertRaises(spice.SpiceError):
            self.measure(text, "maj3", "low")

    def test_garbled_crossing_fails(self):
        text = crossings("inv", "high", varied(30.0, 35.0)).replace("inv_high_fall9      =   ", "inv_high_fall9      =   x")
        with self.assertRaisesRegex(spice.SpiceError, "no inv_high_fall9"):
            self.measure(text, "inv", "high")

    def test_pulse_polarity_of_each_node(self):
        inverter = chain.polarities(chain.CHAINS["inv"], self.entries, 1)
        self.assertEqual(inverter[:3], [-1, 1, -1])
        self.assertEqual(len(inverter), chain.STAGES + 1)
        self.assertEqual(set(chain.polarities(chain.CHAINS["maj3"], self.entries, -1)), {-1})

    def test_side_state_with_no_arc_fails(self):
        with self.assertRaisesRegex(ChainError, "no arc from A with B&C"):
            chain.inverting(chain.Stage("jv_maj3_1", (("B", 1), ("C", 1))), self.entries)


# LIBERTY
def tilted(kind, index, slew, load):
    """liberty_cells.rising with rise delays that fall with the arc's index, so that each jv_maj3_1 side state,
    and the default arc, give their own tplh - tphl."""
    extra = -0.01 * index if kind == "cell_rise" else 0.0
    return liberty_cells.rising(kind, index, slew, load) + extra


def by_hand(stage, entries, value, index, launch_slew=0.6 * chain.EDGE):
    """ps, the mean tplh - tphl of the measured stages by the linear tables of value, with the arc of the given index."""
    rise_load, fall_load = max(liberty_cells.RISE_CAPACITANCE), max(liberty_cells.FALL_CAPACITANCE)
    load = {"rise": rise_load, "fall": fall_load}
    flips = chain.inverting(stage, entries)
    delays = [{} for _ in range(chain.STAGES + 1)]
    for first in ("rise", "fall"):
        edge, slew = first, launch_slew
        for number in range(chain.STAGES + 1):
            out = ("fall" if edge == "rise" else "rise") if flips else edge
            delays[number][out] = value(f"cell_{out}", index, slew, load[out])
            slew = value(f"{out}_transition", index, slew, load[out])
            edge = out
    return 1e3 * sum(found["rise"] - found["fall"] for found in delays[1:]) / chain.STAGES


class TiltedLibrary(unittest.TestCase):
    """A synthetic Liberty of the three chained cells, written to a folder of the test's own."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.path = Path(folder.name) / "javot.lib"
        liberty_cells.write(self.path, ["jv_inv_1", "jv_nand2_1", "jv_maj3_1"], tilted)
        self.entries = rules.library()


class LibertyTest(TiltedLibrary):

    def cells(self, path=None):
        return {cell.name: cell for cell in liberty.read(path or self.path).all("cell")}

    def index(self, stage):
        arcs = logic.arcs(self.entries[stage.cell])
        return next(number for number, arc in enumerate(arcs) if arc.related == "A" and dict(arc.side) == dict(stage.side))

    def test_inverter_chain_by_hand(self):
        stage = chain.CHAINS["inv"]
        figure, rows = chain.liberty_difference(stage, self.cells(), self.entries)
        self.assertAlmostEqual(figure, by_hand(stage, self.entries, tilted, self.index(stage)), places=9)
        self.assertEqual(len(rows), chain.STAGES)

    def test_maj3_takes_the_when_arc_not_the_default(self):
        stage = chain.CHAINS["maj3"]
        figure, _ = chain.liberty_difference(stage, self.cells(), self.entries)
        self.assertAlmostEqual(figure, by_hand(stage, self.entries, tilted, self.index(stage)), places=9)
        related = [number for number, arc in enumerate(logic.arcs(self.entries["jv_maj3_1"])) if arc.related == "A"]
        default = by_hand(stage, self.entries, lambda kind, _, slew, load: max(tilted(kind, number, slew, load) for number in related), 0)
        self.assertGreater(abs(figure - default), 1.0)
        timing = [group for group in self.cells()["jv_maj3_1"].all("pin") if group.name == "X"][0].all("timing")
        self.assertEqual(sum(group.get("related_pin") == "A" and not group.get("when") for group in timing), 1)

    def test_other_side_state_reads_its_own_arc(self):
        other = chain.Stage("jv_maj3_1", (("B", 0), ("C", 1)))
        figure, _ = chain.liberty_difference(other, self.cells(), self.entries)
        self.assertAlmostEqual(figure, by_hand(other, self.entries, tilted, self.index(other)), places=9)
        self.assertNotAlmostEqual(figure, chain.liberty_difference(chain.CHAINS["maj3"], self.cells(), self.entries)[0], places=3)

    def test_missing_when_arc_fails(self):
        broken = self.path.with_name("broken.lib")
        broken.write_text(self.path.read_text().replace('when : "B&!C"', 'when : "B&C"'))
        with self.assertRaisesRegex(liberty.LibertyError, "0 arcs from A to X when B&!C"):
            chain.liberty_difference(chain.CHAINS["maj3"], self.cells(broken), self.entries)

    def test_sense_against_the_cell_list_fails(self):
        broken = self.path.with_name("broken.lib")
        text = self.path.read_text()
        start = text.index('cell ("jv_inv_1")')
        broken.write_text(text[:start] + text[start:].replace('timing_sense : "negative_unate"', 'timing_sense : "positive_unate"', 1))
        with self.assertRaisesRegex(ChainError, "sense positive_unate"):
            chain.liberty_difference(chain.CHAINS["inv"], self.cells(broken), self.entries)

    def test_missing_or_garbled_capacitance_fails(self):
        for replacement, message in (("", "no fall_capacitance"), ("fall_capacitance : abc;", "unreadable fall_capacitance")):
            broken = self.path.with_name("broken.lib")
            text = self.path.read_text()
            start = text.index('cell ("jv_nand2_1")')
            broken.write_text(text[:start] + re.sub(r"fall_capacitance : [^;]+;", replacement, text[start:], count=1))
            with self.assertRaisesRegex(liberty.LibertyError, message):
                chain.liberty_difference(chain.CHAINS["nand2"], self.cells(broken), self.entries)

    def test_missing_cell_fails(self):
        cells = self.cells()
        del cells["jv_maj3_1"]
        with self.assertRaisesRegex(ChainError, "no cell jv_maj3_1"):
            chain.liberty_difference(chain.CHAINS["maj3"], cells, self.entries)


# REPORT
class ReportTest(TiltedLibrary):
    def setUp(self):
        super().setUp()
        cells = {cell.name: cell for cell in liberty.read(self.path).all("cell")}
        self.reference = {name: chain.liberty_difference(stage, cells, self.entries)[0] for name, stage in chain.CHAINS.items()}

    def log(self, offsets):
        """Crossings of every chain whose stages differ by the Liberty figure plus offsets[name][level], ps."""
        text = ""
        for name in chain.CHAINS:
            for level in chain.POLARITIES:
                difference = self.reference[name] + offsets.get(name, {}).get(level, 0.0)
                text += crossings(name, level, [(100.0 + difference, 100.0)] * (chain.STAGES + 1))
        return text

    def figures(self, text):
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in chain.report(text, self.path, self.entries)}

    def test_every_row_is_printed(self):
        found = self.figures(self.log({}))
        for name in chain.CHAINS:
            self.assertAlmostEqual(found[f"{name}_shrink_error_ps"], 0.0, places=3)
            self.assertAlmostEqual(found[f"{name}_liberty_ps"], self.reference[name], places=3)

    def test_worse_launch_in_either_order(self):
        for high, low in ((2.5, -0.4), (0.4, -2.5)):
            found = self.figures(self.log({"maj3": {"high": high, "low": low}}))
            self.assertAlmostEqual(found["maj3_shrink_error_ps"], 2.5, places=3)
            self.assertAlmostEqual(found["maj3_high_change_ps"] - found["maj3_liberty_ps"], high, places=3)
            self.assertAlmostEqual(found["inv_shrink_error_ps"], 0.0, places=3)

    def test_liberty_fault_moves_the_figure(self):
        text = self.path.read_text()
        start = text.index('cell ("jv_inv_1")')
        stop = text.index("cell (", start + 1)
        body = text[start:stop]
        shifted = re.sub(r'(cell_rise \("delay_7x7"\) \{.*?values \()(.*?)(\);)',
                         lambda match: match[1] + re.sub(r"[\d.e+-]+", lambda number: f"{float(number[0]) + 0.01:.6g}", match[2]) + match[3],
                         body, flags=re.S)
        self.path.write_text(text[:start] + shifted + text[stop:])
        found = self.figures(self.log({}))
        self.assertAlmostEqual(found["inv_shrink_error_ps"], 10.0, places=3)

    def test_missing_chain_in_the_log_fails(self):
        text = "\n".join(line for line in self.log({}).splitlines() if not line.startswith("nand2_low_"))
        with self.assertRaisesRegex(spice.SpiceError, "no nand2_low_rise0"):
            chain.report(text, self.path, self.entries)

    def test_missing_liberty_fails(self):
        with self.assertRaises(liberty.LibertyError):
            chain.report(self.log({}), self.path.with_name("none.lib"), self.entries)


# DECK
class DeckTest(unittest.TestCase):
    def setUp(self):
        patcher = mock.patch.object(chain, "order", standin_order(chain.order))
        patcher.start()
        self.addCleanup(patcher.stop)
        self.entries = rules.library()
        self.deck = chain.deck(self.entries)

    def test_every_stage_output_is_probed(self):
        for name in chain.CHAINS:
            for level in chain.POLARITIES:
                for number in range(chain.STAGES + 1):
                    for edge in ("rise", "fall"):
                        self.assertIn(f".meas tran {name}_{level}_{edge}{number} when v({name}_{level}_{number})={{vdd*0.5}} {edge}=1", self.deck)
                self.assertNotIn(f"v({name}_{level}_{chain.STAGES + 1})", self.deck)

    def test_shaping_measured_and_terminating_stages(self):
        self.assertIn("xinv_high_shape inv_high_launch 0 0 vdd vdd inv_high_0 jv_inv_1", self.deck)
        self.assertIn("xinv_low_1 inv_low_0 0 0 vdd vdd inv_low_1 jv_inv_1", self.deck)
        self.assertIn(f"xnand2_high_end nand2_high_{chain.STAGES} nand2_high_hi 0 0 vdd vdd nand2_high_{chain.STAGES + 1} jv_nand2_1", self.deck)
        for name in chain.CHAINS:
            count = len(re.findall(rf"^x{name}_high_(shape|end|\d+) ", self.deck, re.M))
            self.assertEqual(count, chain.STAGES + 2)

    def test_side_inputs_through_the_tie(self):
        self.assertIn("xmaj3_low_tie maj3_low_hi maj3_low_lo 0 0 vdd vdd jv_tie_1", self.deck)
        self.assertIn("xmaj3_low_17 maj3_low_16 maj3_low_hi maj3_low_lo 0 0 vdd vdd maj3_low_17 jv_maj3_1", self.deck)
        self.assertNotIn("xinv_high_tie", self.deck)
        self.assertEqual(len(re.findall(r"^x\w+ .* jv_tie_1$", self.deck, re.M)), 4)

    def test_tie_port_order_comes_from_its_schematic(self):
        def reversed_tie(name):
            ports = standin_order(REAL_ORDER)(name)
            return ports[::-1] if name == chain.TIE else ports
        with mock.patch.object(chain, "order", reversed_tie):
            deck = chain.deck(self.entries)
        self.assertIn("xnand2_high_tie vdd vdd 0 0 nand2_high_lo nand2_high_hi jv_tie_1", deck)

    def test_launch_pulses(self):
        self.assertIn(f"vinv_high_launch inv_high_launch 0 pwl(0 0 {chain.LAUNCH_AT:g}n 0 {chain.LAUNCH_AT + chain.EDGE:.4g}n {{vdd}} "
                      f"{chain.LAUNCH_AT + chain.WIDTH:.4g}n {{vdd}} {chain.LAUNCH_AT + chain.WIDTH + chain.EDGE:.4g}n 0)", self.deck)
        self.assertIn("vmaj3_low_launch maj3_low_launch 0 pwl(0 {vdd} ", self.deck)

    def test_missing_or_garbled_tie_schematic_fails(self):
        for text, message in ((None, "jv_tie_1.cdl: no schematic"), ("* jv_tie_1\n.SUBCKT jv_tie_2 HI LO VGND VNB VPB VPWR\n.ENDS\n", "no .subckt jv_tie_1")):
            with tempfile.TemporaryDirectory() as folder:
                for cell in ("jv_inv_1", "jv_nand2_1", "jv_maj3_1", chain.TIE):
                    (Path(folder) / "cells" / cell).mkdir(parents=True)
                    if cell != chain.TIE:
                        shutil.copy(ROOT / "cells" / cell / f"{cell}.cdl", Path(folder) / "cells" / cell)
                    elif text is not None:
                        (Path(folder) / "cells" / cell / f"{cell}.cdl").write_text(text)
                with mock.patch.object(chain, "ROOT", Path(folder)), mock.patch.object(chain, "order", REAL_ORDER):
                    with self.assertRaisesRegex(spice.SpiceError, message):
                        chain.deck(self.entries)

    def test_tie_missing_or_without_both_levels_fails(self):
        entries = dict(self.entries)
        del entries[chain.TIE]
        with self.assertRaisesRegex(ChainError, "no jv_tie_1"):
            chain.deck(entries)
        entries[chain.TIE] = self.entries[chain.TIE] | {"function": {"HI": "1", "LO": "1"}}
        with self.assertRaisesRegex(ChainError, "no output held at each level"):
            chain.deck(entries)
        entries[chain.TIE] = self.entries[chain.TIE] | {"function": {"HI": "1"}}
        with self.assertRaisesRegex(ChainError, "jv_tie_1 pin LO"):
            chain.deck(entries)


# COMMAND LINE
class CommandTest(unittest.TestCase):
    def test_post_without_log_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict("os.environ", {"SIGNOFF_CORNER": "tt"}):
            self.assertEqual(chain.main(["post", "--log", str(Path(folder) / "run.log")]), 1)

    def test_post_without_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict("os.environ", {}, clear=True):
            log = Path(folder) / "run.log"
            log.write_text("")
            self.assertEqual(chain.main(["post", "--log", str(log)]), 1)


if __name__ == "__main__":
    unittest.main()
