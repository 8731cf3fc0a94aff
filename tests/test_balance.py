import contextlib
import io
import math
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from benches import balance
from benches.balance import BalanceError
from javot import liberty, rules, spice
from tests.cases import liberty_cells

CASES = Path(__file__).resolve().parent / "cases"
STANDINS = CASES / "balance_standins.spice"
LOG = CASES / "balance_run.log"
LOAD = 9e-15                        # one stand-in output and four inputs
LN2 = math.log(2)
STEP = 0.5                          # ps; an ideal switch acts at the first time point past its threshold


def entries(*drawn):
    """The cell list with the named cells drawn and the rest not."""
    found = rules.library()
    return {name: entry | {"drawn": name in drawn} for name, entry in found.items()}


def standin_ports():
    text = STANDINS.read_text()
    return {name: re.search(rf"^\.subckt {name} (.*)$", text, re.M)[1].split() for name in balance.CELLS}


def run_log(found):
    """A log with one 'name = value' line per measure, as ngspice prints them."""
    return "\n".join(f"{name:<20}=  {value:e} targ=  1.0e-09 trig=  9.0e-10" for name, value in found.items()) + "\n"


def delays(tags):
    """Measures for each prefix: (tplh, tphl) in ps."""
    found = {}
    for prefix, (tplh, tphl) in tags.items():
        found |= {f"{prefix}_tplh": tplh * 1e-12, f"{prefix}_tphl": tphl * 1e-12}
    return found


# MEASUREMENT PATH
class StandInTest(unittest.TestCase):
    """The generated chains and measures, run in ngspice on ideal switch cells with delays known by hand."""

    @classmethod
    def setUpClass(cls):
        cells = entries("jv_inv_1", "jv_nand2_1", "jv_maj3_1")
        lines, meas = balance.body(balance.drawn(cells), cells, ports=standin_ports())
        deck = ["* balance stand-ins", ".param vdd=1.8", f'.include "{STANDINS}"', "vsupply vdd 0 {vdd}", *lines,
                f".tran {STEP}p {balance.STOP}n", *meas, ".end"]
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "deck.sp").write_text("\n".join(deck) + "\n")
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
        if done.returncode:
            raise AssertionError(f"ngspice exited with {done.returncode}: {done.stderr[-400:]}")
        cls.found = balance.read(done.stdout)
        cls.cells = cells

    def assert_delay(self, name, ohms):
        self.assertAlmostEqual(self.found[name], ohms * LOAD * LN2, delta=0.02 * ohms * LOAD * LN2)

    def test_inverter_edges(self):
        self.assert_delay("inv_1_a_tplh", 20e3)
        self.assert_delay("inv_1_a_tphl", 10e3)

    def test_nand2_arcs(self):
        self.assert_delay("nand2_1_a_tplh", 20e3)
        self.assert_delay("nand2_1_b_tplh", 30e3)
        self.assert_delay("nand2_1_a_tphl", 10e3)
        self.assert_delay("nand2_1_b_tphl", 10e3)

    def test_positive_unate_edges(self):
        for label, _ in balance.labelled(self.cells["jv_maj3_1"]):
            self.assert_delay(f"maj3_1_{label}_tplh", 10e3)
            self.assert_delay(f"maj3_1_{label}_tphl", 20e3)

    def test_worst_arc_and_skew(self):
        worst, value, rows = balance.figures(self.found, ["jv_nand2_1"], self.cells)["jv_nand2_1"]
        self.assertEqual(worst, "b")
        self.assertAlmostEqual(value, 100.0, delta=1.0)
        self.assertEqual([row[0] for row in rows], ["a", "b"])

    def test_input_capacitance_charge(self):
        lines, meas = balance.body(["jv_inv_1"], self.cells, ports=standin_ports(), probes=True)
        deck = ["* probe", ".param vdd=1.8", f'.include "{STANDINS}"', "vsupply vdd 0 {vdd}", *lines,
                f".tran {STEP}p {balance.STOP}n", *meas, ".end"]
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "deck.sp").write_text("\n".join(deck) + "\n")
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
        found = balance.read(done.stdout)
        self.assertAlmostEqual(abs(found["inv_1_a_probe_charge"]) / 1.8, 2e-15, delta=0.02e-15)


# DECK
class DeckTest(unittest.TestCase):
    def test_chain_counts_and_own_supply(self):
        cells = entries("jv_inv_1", "jv_nand2_1")
        lines, _ = balance.body(["jv_nand2_1"], cells, ports=standin_ports())
        for label in ("a", "b"):
            instances = [line for line in lines if line.startswith(f"xnand2_1_{label}_")]
            self.assertEqual(len(instances), 1 + 3 * balance.FANOUT + balance.FANOUT ** 2)
            dut = next(line for line in instances if line.startswith(f"xnand2_1_{label}_dut "))
            self.assertIn(f"nand2_1_{label}_vdut", dut.split())
            self.assertEqual(sum(f"nand2_1_{label}_vdut" in line.split() for line in instances), 1)

    def test_measured_paths_before_second_level_loads(self):
        names = [line.split()[0] for line in balance.deck(entries(*balance.CELLS)).splitlines() if line[:1] in "xvc"]
        second = [at for at, name in enumerate(names) if re.search(r"_load\d+_", name)]
        path = [at for at, name in enumerate(names) if at not in second]
        self.assertTrue(second)
        self.assertLess(max(path), min(second))
        for cell in ("inv_1_a", "nand2_1_b", "maj3_1_c_a0b1"):
            order = [name.removeprefix(f"x{cell}_") for name in names if name.startswith(f"x{cell}_") and name not in
                     [names[at] for at in second]]
            self.assertEqual(order, ["shape", "shape_load0", "shape_load1", "shape_load2", "driver", "side0", "side1", "side2",
                                     "dut", "load0", "load1", "load2", "load3"])

    def test_charge_window_follows_the_stop(self):
        arc = balance.labelled(entries("jv_inv_1")["jv_inv_1"])[0][1]
        for stop, end in ((balance.STOP, f"to={balance.STOP - 0.1:.4g}n"), (4.7, "to=4.6n")):
            charge = next(line for line in balance.measures("inv_1_a", arc, stop=stop) if "_charge " in line)
            self.assertTrue(charge.endswith(end), charge)
        self.assertLess(balance.FALL_AT, balance.STOP)

    def test_side_input_tied_high(self):
        cells = entries("jv_nand2_1")
        lines, _ = balance.body(["jv_nand2_1"], cells, ports=standin_ports())
        dut = next(line for line in lines if line.startswith("xnand2_1_a_dut ")).split()
        self.assertEqual(dut[1:3], ["nand2_1_a_in", "nand2_1_a_vdut"])

    def test_undrawn_cells_left_out(self):
        text = balance.deck(entries("jv_inv_1"))
        self.assertIn("xinv_1_a_dut", text)
        self.assertNotIn("nand2_1", text)

    def test_unknown_port_fails(self):
        ports = standin_ports() | {"jv_inv_1": ["A", "Y", "VPWR", "VGND", "VPB", "VNB", "Z"]}
        with self.assertRaisesRegex(BalanceError, "port Z"):
            balance.body(["jv_inv_1"], entries("jv_inv_1"), ports=ports)


# SECOND-LEVEL LOADS
class SecondLoadTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.path = Path(folder.name) / "javot.lib"
        liberty_cells.write(self.path, ["jv_inv_1", "jv_nand2_1"])
        self.cells = entries("jv_inv_1", "jv_nand2_1")

    def set_capacitance(self, cell, pin, value):
        """Rewrites one input pin's capacitance, in pF, or removes it where value is None."""
        text = self.path.read_text()
        start = text.index(f'pin ("{pin}")', text.index(f'cell ("{cell}")'))
        line = re.compile(r"\n\s*capacitance : [^;]*;").search(text, start)
        self.path.write_text(text[:line.start()] + ("" if value is None else f"\n            capacitance : {value};") + text[line.end():])

    def capacitors(self, lines, tag):
        return [float(line.split()[3]) for line in lines if line.startswith(f"c{tag}_")]

    def test_capacitor_is_four_inputs_of_the_driven_pin(self):
        for a, b in ((0.0019, 0.0024), (0.0024, 0.0019)):
            with self.subTest(a=a, b=b):
                self.set_capacitance("jv_nand2_1", "A", a)
                self.set_capacitance("jv_nand2_1", "B", b)
                loads = balance.capacitances(self.path, ["jv_nand2_1"])
                lines, _ = balance.body(["jv_nand2_1"], self.cells, ports=standin_ports(), loads=loads)
                for label, pin_capacitance in (("a", a), ("b", b)):
                    found = self.capacitors(lines, f"nand2_1_{label}")
                    self.assertEqual(len(found), balance.FANOUT)
                    for value in found:
                        self.assertAlmostEqual(value / (4 * pin_capacitance * 1e-12), 1, places=5)

    def test_capacitor_replaces_the_copies(self):
        loads = balance.capacitances(self.path, ["jv_inv_1"])
        lines, _ = balance.body(["jv_inv_1"], self.cells, ports=standin_ports(), loads=loads)
        instances = [line for line in lines if line.startswith("xinv_1_a_")]
        self.assertEqual(len(instances), 1 + 3 * balance.FANOUT)
        nets = {line.split()[1] for line in lines if line.startswith("cinv_1_a_")}
        self.assertEqual(nets, {f"inv_1_a_l{first}" for first in range(balance.FANOUT)})

    def test_real_copies_write_no_capacitor(self):
        lines, _ = balance.body(["jv_inv_1", "jv_nand2_1"], self.cells, ports=standin_ports())
        self.assertEqual([line for line in lines if line.startswith("c")], [])
        self.assertEqual(sum(line.startswith("xinv_1_a_load0_") for line in lines), balance.FANOUT)

    def test_missing_pin_capacitance_fails(self):
        self.set_capacitance("jv_nand2_1", "B", None)
        with self.assertRaisesRegex(liberty.LibertyError, "jv_nand2_1 pin B has no capacitance"):
            balance.capacitances(self.path, ["jv_nand2_1"])

    def test_pin_missing_from_the_loads_fails(self):
        loads = balance.capacitances(self.path, ["jv_nand2_1"])
        del loads["jv_nand2_1"]["B"]
        with self.assertRaisesRegex(BalanceError, "no capacitance of pin B"):
            balance.body(["jv_nand2_1"], self.cells, ports=standin_ports(), loads=loads)

    def test_cell_missing_from_the_liberty_fails(self):
        liberty_cells.write(self.path, ["jv_inv_1"])
        with self.assertRaisesRegex(BalanceError, "no cell jv_nand2_1"):
            balance.deck(self.cells, load_liberty=self.path)

    def test_deck_takes_the_committed_tt_liberty(self):
        text = balance.deck(entries(*balance.CELLS))
        committed = balance.capacitances(balance.LOAD_LIBERTY, ["jv_maj3_1"])["jv_maj3_1"]
        for label, pin in (("a_b0c1", "A"), ("b_a1c0", "B"), ("c_a0b1", "C")):
            found = self.capacitors(text.splitlines(), f"maj3_1_{label}")
            self.assertEqual(len(found), balance.FANOUT)
            self.assertAlmostEqual(found[0] / (4 * committed[pin]), 1, places=5)


# FIGURES
class FigureTest(unittest.TestCase):
    def setUp(self):
        self.cells = entries("jv_inv_1", "jv_nand2_1")

    def report(self, found, liberty_path=None):
        return balance.report(run_log(found), self.cells, liberty_path)

    def figure(self, lines, name):
        matches = [float(line.split("=")[1]) for line in lines if line.startswith(f"{name} =")]
        self.assertEqual(len(matches), 1, lines)
        return matches[0]

    def base(self):
        return delays({"inv_1_a": (100, 100), "nand2_1_a": (100, 100), "nand2_1_b": (100, 100)})

    def test_skew_just_past_limit_is_a_miss(self):
        lines = self.report(self.base() | delays({"inv_1_a": (110.6, 100)}))
        self.assertGreater(self.figure(lines, "jv_inv_1_skew_pct"), 10)
        self.assertIn("worst arc of jv_inv_1: a, a miss of the 10% bound", lines)

    def test_skew_just_under_limit(self):
        lines = self.report(self.base() | delays({"inv_1_a": (100, 110.4)}))
        self.assertLess(self.figure(lines, "jv_inv_1_skew_pct"), 10)
        self.assertIn("worst arc of jv_inv_1: a", lines)

    def test_skew_is_absolute(self):
        low = self.figure(self.report(self.base() | delays({"inv_1_a": (90, 100)})), "jv_inv_1_skew_pct")
        high = self.figure(self.report(self.base() | delays({"inv_1_a": (100, 90)})), "jv_inv_1_skew_pct")
        self.assertAlmostEqual(low, high, places=6)
        self.assertAlmostEqual(low, 100 * 10 / 95, places=2)

    def test_worst_arc_in_either_order(self):
        for first, second, worst in (((100, 104), (100, 108), "b"), ((100, 108), (100, 104), "a")):
            lines = self.report(self.base() | delays({"nand2_1_a": first, "nand2_1_b": second}))
            self.assertIn(f"worst arc of jv_nand2_1: {worst}", lines)
            self.assertAlmostEqual(self.figure(lines, "jv_nand2_1_skew_pct"), 100 * 8 / 104, places=2)

    def test_missing_measure_fails(self):
        found = self.base()
        del found["nand2_1_b_tphl"]
        with self.assertRaisesRegex(spice.SpiceError, "nand2_1_b_tphl"):
            self.report(found)

    def test_failed_measure_fails(self):
        text = run_log(self.base()) + " meas tran nand2_1_b_tplh trig v(x) val=0.9 fall=1 failed!\n"
        with self.assertRaises(BalanceError):
            balance.report(text, self.cells)

    def test_garbled_value_fails(self):
        text = run_log(self.base()).replace("1.000000e-10", "1.0.0e-10", 1)
        with self.assertRaises(spice.SpiceError):
            balance.report(text, self.cells)

    def test_non_positive_delay_fails(self):
        with self.assertRaisesRegex(BalanceError, "not both positive"):
            self.report(self.base() | delays({"inv_1_a": (0, 100)}))


# LIBERTY CROSS-CHECK
class LibertyTest(unittest.TestCase):
    """Tables of the synthetic library rise with slew and load and differ by kind, so a swapped lookup shows."""

    SLEW_RISE, SLEW_FALL = 0.08, 0.12

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.path = Path(folder.name) / "javot.lib"
        liberty_cells.write(self.path, ["jv_inv_1"])
        self.load = 4 * (max(liberty_cells.RISE_CAPACITANCE) + max(liberty_cells.FALL_CAPACITANCE)) / 2

    def expected(self, kind, slew):
        return liberty_cells.rising(kind, 0, slew, self.load)

    def test_lookup_edges(self):
        found = balance.liberty_lookup(self.path, "jv_inv_1", self.SLEW_RISE, self.SLEW_FALL)

        # an inverter's rising output follows its falling input
        self.assertAlmostEqual(found["tplh"], self.expected("cell_rise", self.SLEW_FALL), places=9)
        self.assertAlmostEqual(found["tphl"], self.expected("cell_fall", self.SLEW_RISE), places=9)
        self.assertAlmostEqual(found["out_rise"], self.expected("rise_transition", self.SLEW_FALL), places=9)
        self.assertAlmostEqual(found["out_fall"], self.expected("fall_transition", self.SLEW_RISE), places=9)

    def test_error_figure_is_the_worst(self):
        table = balance.liberty_lookup(self.path, "jv_inv_1", self.SLEW_RISE, self.SLEW_FALL)
        found = delays({"inv_1_a": (table["tplh"] * 1e3 * 1.03, table["tphl"] * 1e3)})
        found |= {"inv_1_a_slew_rise": self.SLEW_RISE * 1e-9, "inv_1_a_slew_fall": self.SLEW_FALL * 1e-9,
                  "inv_1_a_out_rise": table["out_rise"] * 1e-9 * 0.95, "inv_1_a_out_fall": table["out_fall"] * 1e-9}
        lines = balance.report(run_log(found), entries("jv_inv_1"), self.path)
        value = next(float(line.split("=")[1]) for line in lines if line.startswith("jv_inv_1_liberty_error_pct ="))
        self.assertAlmostEqual(value, 5.0, places=2)

    def test_missing_cell_fails(self):
        liberty_cells.write(self.path, ["jv_nand2_1"])
        with self.assertRaisesRegex(BalanceError, "no cell jv_inv_1"):
            balance.liberty_lookup(self.path, "jv_inv_1", self.SLEW_RISE, self.SLEW_FALL)

    def test_missing_liberty_fails(self):
        with self.assertRaises(liberty.LibertyError):
            balance.liberty_lookup(self.path.with_name("none.lib"), "jv_inv_1", self.SLEW_RISE, self.SLEW_FALL)


# SECOND DECK
class OthersTest(unittest.TestCase):
    def test_second_deck_holds_the_other_cells_only(self):
        deck = balance.deck(cells=balance.OTHERS)
        self.assertIn("--others", deck.splitlines()[1])
        for cell in balance.CELLS:
            self.assertNotIn(f" {cell}\n", deck)
        self.assertIn(" jv_buf_2\n", deck)
        self.assertEqual(set(balance.CELLS) & set(balance.OTHERS), set())

    def test_post_of_the_second_deck(self):
        found = delays({"buf_2_a": (101.0, 99.0)})
        lines = balance.report(run_log(found), entries("jv_buf_2"), None, balance.OTHERS)
        self.assertIn("jv_buf_2_skew_pct = 2.000", lines)
        with self.assertRaisesRegex(spice.SpiceError, "no buf_2_a_tplh"):
            balance.report(run_log(delays({"inv_1_a": (101.0, 99.0)})), entries("jv_buf_2"), None, balance.OTHERS)


# COMMAND LINE
class PostTest(unittest.TestCase):
    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "tt"}):
            with contextlib.redirect_stderr(io.StringIO()) as error:
                self.assertEqual(balance.main(["post"]), 1)
                self.assertEqual(balance.main(["post", "--others"]), 1)
        self.assertIn("no run log", error.getvalue())


if __name__ == "__main__":
    unittest.main()
