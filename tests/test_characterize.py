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

from javot import ROOT, characterize, liberty, logic, rules, spice
from javot.characterize import CharacterizeError, Copy
from tests.cases import liberty_cells

CASES = Path(__file__).resolve().parent / "cases"
BUFFERS = CASES / "characterize_rc_buffer.spice"
SESSION = CASES / "characterize_session.txt"
KIT = CASES / "characterize_kit"
EXTRACTED = CASES / "characterize_extracted"
VDD = 1.8
BUFFER = {"inputs": ["A"], "outputs": ["Y"]}


def simulate(folder, lines):
    """stdout of ngspice -b on a deck of the lines given, run in folder."""
    (Path(folder) / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    if done.returncode:
        raise AssertionError(f"ngspice exited with {done.returncode}: {done.stderr[-400:]}")
    return done.stdout


def arc(sense):
    return logic.Arc("A", "Y", sense, ())


def window_time(window, delay, slew=0):
    """s at which the output crosses half supply, delay ns after the input's midpoint in window."""
    start = characterize.FIRST_EDGE + (window - 1) * characterize.HALF_PERIOD
    return (start + characterize.ramp(characterize.SLEWS[slew]) / 2 + delay) * 1e-9


# MEASUREMENT PATH
class MeasurementTest(unittest.TestCase):
    """The 10k resistor into 0.1 pF gives RC = 1 ns."""

    RC = 1.0
    LOAD = 0.1

    def measure(self, name, sense):
        """{edge: (delay, transition, energy)} of one copy of the ideal buffer name."""
        copy = Copy(0, name, arc=arc(sense), slew=0)
        lines = characterize.instance(copy, BUFFER, spice.ports(BUFFERS, name), {}, "A", {"Y": f"{self.LOAD}p"}, VDD)
        deck = [f"* {name}", characterize.OPTIONS, f'.include "{BUFFERS}"', *lines, *characterize.meters(copy),
                characterize.source(copy, characterize.SLEWS[0], VDD), ".control",
                f"tran 10p {characterize.END:.6g}n", *characterize.measures(copy, copy.arc, VDD), "quit", ".endc", ".end"]
        with tempfile.TemporaryDirectory() as folder:
            found = spice.values(simulate(folder, deck))
        edges = characterize.edges(copy.arc)
        return edges, {edge: characterize.figures(found, copy, window, edge, self.LOAD, VDD) for window, edge in enumerate(edges, 1)}

    def assert_edge(self, figures, energy):
        delay, transition, internal = figures
        self.assertAlmostEqual(delay, self.RC * math.log(2), delta=0.02 * self.RC * math.log(2))
        self.assertAlmostEqual(transition, self.RC * math.log(4), delta=0.02 * self.RC * math.log(4))
        self.assertAlmostEqual(internal, energy, delta=0.02 * self.LOAD * VDD ** 2)

    def test_buffer_rises_then_falls(self):
        edges, found = self.measure("rc_buffer", "positive_unate")
        self.assertEqual(edges, ("rise", "fall"))

        # the ideal source returns the load's charge to the supply on a fall
        self.assert_edge(found["rise"], 0.0)
        self.assert_edge(found["fall"], -self.LOAD * VDD ** 2)

    def test_inverter_falls_then_rises(self):
        edges, found = self.measure("rc_inverter", "negative_unate")
        self.assertEqual(edges, ("fall", "rise"))
        self.assert_edge(found["fall"], -self.LOAD * VDD ** 2)
        self.assert_edge(found["rise"], 0.0)


# EDGE BOOKKEEPING
class CollectTest(unittest.TestCase):
    """Window 1 is 30 ps and 40 ps, window 2 is 70 ps and 90 ps, so swapped edges show."""

    CORNER = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}

    def found(self, copy):
        meter = 1 / characterize.METER
        return {
            f"{copy.tag}_i1": characterize.SLEWS[copy.slew] * 1e-9,
            f"{copy.tag}_t1": window_time(1, 0.030, copy.slew), f"{copy.tag}_s1": 40e-12,
            f"{copy.tag}_a1": 0.25, f"{copy.tag}_b1": 0.25 + 1e-14 * meter, f"{copy.tag}_l1": 0.0, f"{copy.tag}_e1": 0.0,
            f"{copy.tag}_t2": window_time(2, 0.070, copy.slew), f"{copy.tag}_s2": 90e-12,
            f"{copy.tag}_a2": 0.5, f"{copy.tag}_b2": 0.5 + 3e-14 * meter, f"{copy.tag}_l2": 0.0, f"{copy.tag}_e2": 0.0,
            f"{copy.tag}_u1": 0.1, f"{copy.tag}_v1": 0.1 + 3.6e-15 * meter,
            f"{copy.tag}_u2": 0.2, f"{copy.tag}_v2": 0.2 - 5.4e-15 * meter,
        }

    def collect(self, name, slew=0, load=0, simulated=1.5e-15, changes=None):
        entries = rules.library()
        table_arc = logic.arcs(entries[name])[0]
        copy = Copy(0, name, arc=table_arc, slew=slew, load=load)
        leak = Copy(1, name, state=logic.states(entries[name])[0])
        found = self.found(copy) | {"probe_cmin": 3e-15, f"probe_cmax_{name}": 1.5e-13, "load_k0": simulated, "i(vs1)": -2e-12}
        result = characterize.collect(found | (changes or {}), self.CORNER, [name], entries, [copy], [leak])[name]
        return table_arc, result

    def assert_windows(self, tables, first, second):
        for edge, delay, transition in ((first, 0.030, 0.040), (second, 0.070, 0.090)):
            self.assertAlmostEqual(tables[f"cell_{edge}"][0][0], delay, places=9)
            self.assertAlmostEqual(tables[f"{edge}_transition"][0][0], transition, places=9)

    def test_simulated_load_off_the_index_fails(self):
        last = characterize.LOAD_POINTS - 1
        self.collect("jv_inv_1", load=last, simulated=1.5e-13 * (1 + 0.9e-4))
        with self.assertRaisesRegex(characterize.CharacterizeError, "k0 was simulated into"):
            self.collect("jv_inv_1", load=last, simulated=1.5e-13 * (1 + 1.1e-4))
        with self.assertRaisesRegex(characterize.CharacterizeError, "k0 was simulated into"):
            self.collect("jv_inv_1", load=last, simulated=1.5e-13 * (1 - 1.1e-4))
        with self.assertRaisesRegex(characterize.CharacterizeError, "k0 was simulated into"):
            self.collect("jv_inv_1", load=last - 1, simulated=1.5e-13)

    def test_input_slew_off_its_own_fails(self):
        slew = characterize.SLEWS[3] * 1e-9
        self.collect("jv_inv_1", slew=3, changes={"k0_i1": slew * 1.009})
        with self.assertRaisesRegex(characterize.CharacterizeError, "input slew"):
            self.collect("jv_inv_1", slew=3, changes={"k0_i1": slew * 1.011})
        with self.assertRaisesRegex(characterize.CharacterizeError, "input slew"):
            self.collect("jv_inv_1", slew=3, changes={"k0_i1": characterize.SLEWS[4] * 1e-9})

    def test_missing_load_or_slew_fails(self):
        for name in ("load_k0", "k0_i1", "k0_b2"):
            with self.assertRaisesRegex(characterize.CharacterizeError, name):
                self.collect("jv_inv_1", changes={name: math.nan})

    def test_negative_unate_falls_in_first_window(self):
        table_arc, result = self.collect("jv_inv_1")
        tables = result["arcs"][table_arc]
        self.assertEqual(table_arc.sense, "negative_unate")
        self.assert_windows(tables, first="fall", second="rise")

        # only the rising edge gives up the load's C V^2
        self.assertAlmostEqual(tables["fall_power"][0][0], 1e-14 * VDD * 1e12, places=9)
        self.assertAlmostEqual(tables["rise_power"][0][0], 3e-14 * VDD * 1e12 - 0.0015 * VDD ** 2, places=9)

    def test_positive_unate_rises_in_first_window(self):
        table_arc, result = self.collect("jv_buf_2")
        tables = result["arcs"][table_arc]
        self.assertEqual(table_arc.sense, "positive_unate")
        self.assert_windows(tables, first="rise", second="fall")

    def test_capacitance_and_leakage(self):
        _, result = self.collect("jv_inv_1", slew=characterize.CAPACITANCE_POINT[0])
        self.assertAlmostEqual(result["capacitance"]["A"]["rise_capacitance"][0], 0.002, places=12)
        self.assertAlmostEqual(result["capacitance"]["A"]["fall_capacitance"][0], 0.003, places=12)
        self.assertAlmostEqual(result["leakage"][(("A", 0),)], 2e-12 * VDD * 1e9, places=12)
        self.assertAlmostEqual(result["loads"][0], characterize.LOAD_FLOOR * 0.003, places=15)
        self.assertEqual(characterize.LOAD_FLOOR, 0.5)

    def test_input_under_the_first_load_fails(self):
        # one jv_inv_1 input of 3 fF puts the first load at 1.5 fF
        for rise, fall in ((1.49e-15, 3e-15), (3e-15, 1.49e-15)):
            changes = {"k0_v1": 0.1 + rise * VDD / characterize.METER, "k0_v2": 0.2 - fall * VDD / characterize.METER}
            with self.subTest(rise=rise, fall=fall), self.assertRaisesRegex(characterize.CharacterizeError, "pin A: .* under the first load"):
                self.collect("jv_inv_1", slew=characterize.CAPACITANCE_POINT[0], changes=changes)
        changes = {"k0_v1": 0.1 + 1.51e-15 * VDD / characterize.METER}
        _, result = self.collect("jv_inv_1", slew=characterize.CAPACITANCE_POINT[0], changes=changes)
        self.assertAlmostEqual(result["capacitance"]["A"]["rise_capacitance"][0], 0.00151, places=12)

    def test_least_pin_of_several_is_judged(self):
        results = {"jv_nand2_1": {"capacitance": {"A": {"rise_capacitance": [0.002], "fall_capacitance": [0.002]},
                                                  "B": {"rise_capacitance": [0.002], "fall_capacitance": [0.002]}}}}
        for pin in ("A", "B"):
            light = {name: {edge: list(values) for edge, values in edges.items()} for name, edges in results["jv_nand2_1"]["capacitance"].items()}
            light[pin]["fall_capacitance"] = [0.00099]
            with self.subTest(pin=pin), self.assertRaisesRegex(characterize.CharacterizeError, f"jv_nand2_1 pin {pin}: fall_capacitance"):
                characterize.under_floor({"jv_nand2_1": {"capacitance": light}}, 0.001)
        characterize.under_floor(results, 0.002)
        characterize.under_floor({"jv_tie_1": {"capacitance": {}}}, 0.002)


    def test_constant_outputs_give_leakage_and_no_load_axis(self):
        entries = rules.library()
        leak = Copy(0, "jv_tie_1", state=logic.states(entries["jv_tie_1"])[0])
        self.assertEqual(leak.state, ())
        found = {"probe_cmin": 2e-15, "i(vs0)": -3e-12}
        result = characterize.collect(found, self.CORNER, ["jv_tie_1"], entries, [], [leak])["jv_tie_1"]
        self.assertEqual((result["arcs"], result["capacitance"], result["loads"]), ({}, {}, []))
        self.assertAlmostEqual(result["leakage"][()], 3e-12 * VDD * 1e9, places=12)

    def test_constant_outputs_without_leakage_current_fail(self):
        entries = rules.library()
        leak = Copy(0, "jv_tie_1", state=())
        with self.assertRaisesRegex(characterize.CharacterizeError, r"i\(vs0\)"):
            characterize.collect({"probe_cmin": 2e-15}, self.CORNER, ["jv_tie_1"], entries, [], [leak])


# ENERGY
class EnergyTest(unittest.TestCase):
    """25 fC from the supply, 100 nA standing for 12 ns and 0.01 pF of load."""

    def energy(self, window, edge, moved=0.0):
        """moved: A by which the standing current was higher SETTLE_SPAN before its read."""
        copy = Copy(0, "jv_inv_1", arc=arc("negative_unate"), slew=0, load=0)
        found = {f"k0_t{window}": window_time(window, 0.05), f"k0_s{window}": 50e-12,
                 f"k0_a{window}": 0.4, f"k0_b{window}": 0.4 + 25e-15 / characterize.METER, f"k0_l{window}": -100e-9,
                 f"k0_e{window}": -100e-9 + moved}
        return characterize.figures(found, copy, window, edge, 0.01, VDD)[2]

    def test_settled_current_within_the_bound(self):
        bound = characterize.SETTLE_ENERGY * 1e-12 / (VDD * characterize.HALF_PERIOD * 1e-9)  # A
        for sign in (1, -1):
            self.energy(1, "fall", sign * 0.99 * bound)
            with self.assertRaisesRegex(CharacterizeError, "still moves"):
                self.energy(1, "fall", sign * 1.01 * bound)

    def test_missing_second_read_fails(self):
        copy = Copy(0, "jv_inv_1", arc=arc("negative_unate"), slew=0, load=0)
        found = {"k0_t1": window_time(1, 0.05), "k0_s1": 50e-12, "k0_a1": 0.4, "k0_b1": 0.5, "k0_l1": -100e-9}
        with self.assertRaisesRegex(CharacterizeError, "k0_e1"):
            characterize.figures(found, copy, 1, "fall", 0.01, VDD)

    def test_rise_subtracts_load_energy(self):
        self.assertAlmostEqual(self.energy(2, "rise"), (25e-15 - 1.2e-15) * VDD * 1e12 - 0.01 * VDD ** 2, places=12)

    def test_fall_keeps_load_energy(self):
        self.assertAlmostEqual(self.energy(1, "fall"), (25e-15 - 1.2e-15) * VDD * 1e12, places=12)


# NGSPICE OUTPUT
class LogTest(unittest.TestCase):
    def setUp(self):
        self.text = SESSION.read_text()
        self.copy = Copy(0, "jv_inv_1", arc=arc("negative_unate"), slew=0, load=0)

    def test_good_log(self):
        found = spice.values(self.text)
        self.assertEqual(found["k0_s2"], 9.3e-11)
        self.assertEqual(found["probe_cmax_jv_inv_1"], 1.78408e-13)
        self.assertEqual(found["i(vs1)"], -1.83069e-12)
        delay, transition, _ = characterize.figures(found, self.copy, 2, "rise", 0.002, VDD)
        self.assertAlmostEqual(delay, 12.585 - (12.5 + characterize.ramp(0.01) / 2), places=9)
        self.assertAlmostEqual(transition, 0.093, places=9)

    def test_failed_measure(self):
        line = " meas tran k0_t2 when v(o0_y)=0.9 rise=1 failed!"
        text = self.text.replace("k0_t2               =  1.258500e-08", line)
        with self.assertRaisesRegex(spice.SpiceError, "k0_t2"):
            spice.values(text)

    def test_error_line(self):
        with self.assertRaisesRegex(spice.SpiceError, "no such vector"):
            spice.values(self.text + "Error: no such vector i(vs7)\n")

    def test_truncated_log(self):
        found = spice.values(self.text[:self.text.index("k0_t2")])
        characterize.figures(found, self.copy, 1, "fall", 0.002, VDD)
        with self.assertRaisesRegex(CharacterizeError, "k0_t2"):
            characterize.figures(found, self.copy, 2, "rise", 0.002, VDD)

    def test_non_numeric_value(self):
        for word in ("1.2.3e-9", "nan", "inf"):
            found = spice.values(self.text.replace("1.258500e-08", word))
            with self.assertRaisesRegex(CharacterizeError, "k0_t2"):
                characterize.figures(found, self.copy, 2, "rise", 0.002, VDD)


# NETLISTS
class NetlistTest(unittest.TestCase):
    def test_ports_in_netlist_order(self):
        self.assertEqual(spice.ports(BUFFERS, "rc_buffer"), ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])

    def test_missing_netlist(self):
        with self.assertRaisesRegex(spice.SpiceError, "no extracted netlist"):
            spice.ports(CASES / "characterize_none.spice", "rc_buffer")

    def test_no_such_subckt(self):
        with self.assertRaisesRegex(spice.SpiceError, "no .subckt rc_buff"):
            spice.ports(BUFFERS, "rc_buff")

    def test_decks_without_extracted_netlist(self):
        corner = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(characterize, "EXTRACTED", Path(folder) / "extracted"):
            (Path(folder) / "extracted").mkdir()
            with self.assertRaisesRegex(spice.SpiceError, "jv_inv_1.spice: no extracted netlist"):
                characterize.decks(corner, ["jv_inv_1"], rules.library(), Path(folder) / "work")
            self.assertFalse((Path(folder) / "work").exists())


# DECK HEADER
class HeaderTest(unittest.TestCase):
    CORNER = {"name": "ss_hot", "process": "ss", "vdd": 1.6, "temp": 100}

    def header(self, root, corner=None):
        with mock.patch.dict(os.environ, {"PDK_ROOT": str(root)}), mock.patch.object(characterize, "EXTRACTED", EXTRACTED):
            return characterize.header(corner or self.CORNER, ["jv_inv_1", "jv_nand2_1"], "javot probe at ss")

    def kit(self, folder, section):
        """A stand-in kit whose model library holds one ss section of the lines given."""
        combined = Path(folder) / "sky130A" / "libs.tech" / "combined"
        (combined / "continuous").mkdir(parents=True)
        (combined / "continuous" / "models.spice").write_text("* models\n")
        (combined / "sky130.lib.spice").write_text("\n".join([".lib ss", *section, ".endl ss"]) + "\n")
        return folder

    def test_section_written_out(self):
        combined = KIT / "sky130A" / "libs.tech" / "combined"
        self.assertEqual(self.header(KIT), [
            "* javot probe at ss",
            ".param MC_MM_SWITCH=0",
            ".param corner_factor=1",
            f'.include "{combined}/continuous/models.spice"',
            f'.include "{combined}/corners/ss.spice"',
            ".temp 100",
            ".param vdd=1.6",
            characterize.OPTIONS,
            f'.include "{EXTRACTED}/jv_inv_1.spice"',
            f'.include "{EXTRACTED}/jv_nand2_1.spice"',
        ])

    def test_each_corner_its_own_section(self):
        lines = self.header(KIT, self.CORNER | {"process": "tt"})
        self.assertNotIn(".param corner_factor=1", lines)
        self.assertFalse(any("corners/ss.spice" in line for line in lines))

    def test_missing_section_fails(self):
        with self.assertRaisesRegex(CharacterizeError, "no section fs"):
            self.header(KIT, self.CORNER | {"process": "fs"})

    def test_other_line_in_section_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            kit = self.kit(folder, [".include continuous/models.spice", ".option scale=2"])
            with self.assertRaisesRegex(CharacterizeError, "no parameter or include: .option scale=2"):
                self.header(kit)

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            kit = self.kit(folder, [".include continuous/models.spice", ".include continuous/none.spice"])
            with self.assertRaisesRegex(CharacterizeError, "none.spice, which is missing"):
                self.header(kit)

    def test_section_without_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            kit = self.kit(folder, [".param corner_factor=1"])
            with self.assertRaisesRegex(CharacterizeError, "includes no model file"):
                self.header(kit)

    def test_kit_without_models_fails(self):
        with self.assertRaisesRegex(CharacterizeError, "sky130.lib.spice: no such file"):
            self.header(CASES)

    def test_unset_pdk_root_fails(self):
        with self.assertRaisesRegex(CharacterizeError, "PDK_ROOT is not set"):
            self.header("")


class ModelSectionTest(unittest.TestCase):
    """The written-out section of the machine's kit gives the same transistor as its .lib line."""

    def test_same_current_as_the_lib_line(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            self.fail("PDK_ROOT is not set")
        corner = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}
        device = ["vd d 0 1.8", "vg g 0 0.9", "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                  ".control", "op", "print i(vd)", "quit", ".endc", ".end"]
        models = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        with tempfile.TemporaryDirectory() as folder:
            by_lib = spice.values(simulate(folder, ["* lib line", f'.lib "{models}" tt', *device]))
            written = spice.values(simulate(folder, ["* written out", *characterize.models(corner), *device]))
        self.assertLess(by_lib["i(vd)"], -1e-5)
        self.assertEqual(written["i(vd)"], by_lib["i(vd)"])


# SESSION DECKS
# Transitions in ns at 0.1 and 0.2 pF. The least estimates are 0.26 pF for jv_inv_1 and 0.18333 pF for jv_nand2_1.
PROBE_TRANSITIONS = {
    ("jv_inv_1", "A", 1): (0.8, 1.2), ("jv_inv_1", "A", 2): (0.7, 1.2),
    ("jv_nand2_1", "A", 1): (0.9, 1.4), ("jv_nand2_1", "A", 2): (0.6, 1.0),
    ("jv_nand2_1", "B", 1): (1.0, 1.6), ("jv_nand2_1", "B", 2): (0.8, 1.3),
}


class DecksTest(unittest.TestCase):
    """jv_inv_1 and jv_nand2_1 in one session, written from the stand-in netlists and kit."""

    CORNER = {"name": "ss", "process": "ss", "vdd": VDD, "temp": 25}
    MEASURE = re.compile(r"^meas tran k(\d+)_([a-z])([12]) (.*)$", re.M)

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        with mock.patch.dict(os.environ, {"PDK_ROOT": str(KIT)}), mock.patch.object(characterize, "EXTRACTED", EXTRACTED):
            self.probes, self.tables, _, _ = characterize.decks(
                self.CORNER, ["jv_inv_1", "jv_nand2_1"], rules.library(), self.folder)
        self.session = (self.folder / "session.sp").read_text()
        self.reference = int(re.search(r"^let cmin = abs\(k(\d+)_v1 - k\d+_u1\)", self.session, re.M)[1])
        self.measures = self.MEASURE.findall(self.session)
        self.copies = {copy.index: copy for copy in self.tables}

    def blocks(self):
        """(alter lines, measure lines) of each table transient, in session order."""
        found, alters, lines = [], [], self.session.splitlines()
        for at, line in enumerate(lines):
            if line.startswith("alter @"):
                alters.append(line)
            elif line.startswith("tran ") and alters:
                stop = next(later for later in range(at, len(lines)) if lines[later] == "destroy all")
                found.append((alters, [line for line in lines[at + 1:stop] if line.startswith("meas ")]))
                alters = []
        return found

    def test_charge_only_on_capacitance_copies(self):
        expected = {copy.index for copy in self.tables if (copy.slew, copy.load) == characterize.CAPACITANCE_POINT}
        self.assertEqual(len(expected), 3)
        charged = {int(index) for index, kind, _, _ in self.measures if kind in "uv"}
        self.assertEqual(charged, expected | {self.reference})
        for index, kind, _, rest in self.measures:
            if kind in "uv":
                net = self.copies[int(index)].net if int(index) in self.copies else int(index)
                self.assertTrue(rest.startswith(f"find v(n{net}) "), rest)
        circuits = "".join(path.read_text() for path in self.folder.glob("table*.cir"))
        metered = {int(index) for index in re.findall(r"^fn(\d+) 0 n\d+ vi\d+ -1$", circuits, re.M)}
        self.assertEqual(metered, {self.copies[index].net for index in expected})

    def test_control_lines_in_own_window(self):
        copies = [copy.index for copy in self.tables]
        names = [(int(index), kind, int(window)) for index, kind, window, _ in self.measures]
        self.assertEqual(len(names), len(set(names)))
        found = {(index, kind, window) for index, kind, window in names if kind in "abl"}
        self.assertEqual(found, {(index, kind, window) for index in copies for kind in "abl" for window in (1, 2)})
        for index, kind, window, rest in self.measures:
            start = characterize.FIRST_EDGE + (int(window) - 1) * characterize.HALF_PERIOD
            stop = start + characterize.HALF_PERIOD
            if kind in "abl":
                net = self.copies[int(index)].net
                at = float(re.search(r" at=([\d.]+)n$", rest)[1])
                self.assertIn(f"(m{net})" if kind in "ab" else f"(vs{net})", rest)
            if kind == "a":
                self.assertEqual(at, start, f"k{index}_a{window}")
            elif kind == "b":
                self.assertEqual(at, stop, f"k{index}_b{window}")
            elif kind == "l":
                self.assertTrue(start < at < stop, f"k{index}_{kind}{window} at {at} ns")

    def test_each_transient_runs_its_copies_at_their_own_slew(self):
        blocks = self.blocks()
        self.assertEqual(len(blocks), 3 * len(characterize.SLEWS))
        for alters, meas in blocks:
            measured = [self.copies[index] for index in {int(index) for index in re.findall(r"^meas tran k(\d+)_", "\n".join(meas), re.M)}]
            self.assertEqual(len(measured), characterize.LOAD_POINTS)
            self.assertEqual(len({copy.slew for copy in measured}), 1)
            self.assertEqual(sorted(copy.load for copy in measured), list(range(characterize.LOAD_POINTS)))
            for copy in measured:
                altered = next(line for line in alters if line.startswith(f"alter @vi{copy.net}[pwl]"))
                self.assertEqual(altered, characterize.inputs(copy, VDD))

    def test_each_cell_probed_in_its_own_circuit(self):
        for name in ("jv_inv_1", "jv_nand2_1"):
            text = (self.folder / f"probe_{name}.cir").read_text()
            cells = {line.split()[-1] for line in text.splitlines() if line.startswith("x")}
            self.assertEqual(cells, {name})
        reference = (self.folder / "probe.cir").read_text()
        self.assertEqual([line.split()[-1] for line in reference.splitlines() if line.startswith("x")], ["jv_inv_1"])

    def test_each_copy_prints_its_own_load(self):
        for copy in self.tables:
            self.assertIn(f"let load_{copy.tag} = @c{copy.net}_y[capacitance]", self.session)
            instance = self.copies[copy.net]
            self.assertEqual((instance.cell, instance.arc, instance.load, instance.slew), (copy.cell, copy.arc, copy.load, 0))

    def test_cmax_from_own_probe_copies(self):
        estimates, pending = {}, None
        for line in self.session.splitlines():
            if match := re.match(r"let candidate = (.+)$", line):
                pending = match[1]
            elif match := re.match(r"if candidate < cmax_(\w+)$", line):
                estimates[match[1]].append(pending)
            elif (match := re.match(r"let cmax_(\w+) = (.+)$", line)) and match[2] != "candidate":
                estimates[match[1]] = [match[2]]
        self.assertEqual(sorted(estimates), ["jv_inv_1", "jv_nand2_1"])
        probes = {copy.index: copy for copy in self.probes}
        for name, expressions in estimates.items():
            used = set()
            for expression in expressions:
                pair = [probes[int(index)] for index in set(re.findall(r"\bk(\d+)_", expression))]
                self.assertEqual({copy.cell for copy in pair}, {name}, expression)
                self.assertEqual(len({copy.arc for copy in pair}), 1, expression)
                self.assertEqual(sorted(copy.probe for copy in pair), list(characterize.PROBE_LOADS), expression)
                used |= {copy.index for copy in pair}
            self.assertEqual(used, {copy.index for copy in self.probes if copy.cell == name})

    def test_cmax_extrapolates_to_max_transition(self):
        values = {}
        for copy in self.probes:
            for window in (1, 2):
                light, heavy = PROBE_TRANSITIONS[(copy.cell, copy.arc.related, window)]
                values[f"{copy.tag}_s{window}"] = light if copy.probe == characterize.PROBE_LOADS[0] else heavy
        block, inside = [], False
        for line in self.session.splitlines():
            inside = inside or line.startswith("let cmax_")
            if inside and not line.startswith("meas "):
                block.append(line)
            inside = inside and not line.startswith('echo "probe_cmax_')
        deck = ["* cmax from probe transitions", ".control", *(f"let {name} = {value}e-9" for name, value in values.items()),
                *block, "quit", ".endc", ".end"]
        with tempfile.TemporaryDirectory() as folder:
            found = spice.values(simulate(folder, deck))
        self.assertAlmostEqual(found["probe_cmax_jv_inv_1"], 0.26e-12, delta=1e-17)
        self.assertAlmostEqual(found["probe_cmax_jv_nand2_1"], (0.2 - 0.1 / 6) * 1e-12, delta=1e-17)


class ConstantDecksTest(unittest.TestCase):
    """jv_tie_1 beside jv_inv_1: a leakage copy only, with no probe, table or load of its own."""

    CORNER = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        with mock.patch.dict(os.environ, {"PDK_ROOT": str(KIT)}), mock.patch.object(characterize, "EXTRACTED", EXTRACTED):
            self.probes, self.tables, self.leaks, _ = characterize.decks(
                self.CORNER, ["jv_inv_1", "jv_tie_1"], rules.library(), self.folder)
        self.session = (self.folder / "session.sp").read_text()

    def test_leakage_copy_only(self):
        self.assertEqual({copy.cell for copy in self.probes + self.tables}, {"jv_inv_1"})
        self.assertEqual([copy.state for copy in self.leaks if copy.cell == "jv_tie_1"], [()])
        self.assertFalse((self.folder / "probe_jv_tie_1.cir").exists())
        self.assertNotIn("cmax_jv_tie_1", self.session)

    def test_leakage_instance_drives_both_outputs(self):
        copy = next(copy for copy in self.leaks if copy.cell == "jv_tie_1")
        lines = (self.folder / "leakage.cir").read_text().splitlines()
        self.assertIn(f"x{copy.index} o{copy.index}_hi o{copy.index}_lo 0 0 s{copy.index} s{copy.index} jv_tie_1", lines)
        for output in ("hi", "lo"):
            self.assertIn(f"c{copy.index}_{output} o{copy.index}_{output} 0 {{cmin}}", lines)
        self.assertIn(f"print i(vs{copy.index})", self.session)


# SHARED INSTANCES
def ramp_delay(ramp, rc):
    """ns from a straight ramp's midpoint to the 50% point of the same ramp through rc."""
    def level(time):
        if time <= ramp:
            return (time - rc * (1 - math.exp(-time / rc))) / ramp
        return 1 - rc / ramp * (math.exp(ramp / rc) - 1) * math.exp(-time / rc)
    low, high = 0.0, ramp + 20 * rc
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < 0.5 else (low, middle)
    return low - ramp / 2


class SharedInstanceTest(unittest.TestCase):
    """The ideal buffer's circuit of one arc, seven loads reused at every slew; each load is 10k times its own RC."""

    # At 0.1 pF the 1 ns time constant leaves the slowest rising copy unsettled at the end of its 12 ns window.
    CMIN, CMAX, UNSETTLED = 2e-15, 5e-14, 1e-13
    CORNER = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}
    ENTRY = {"name": "rc_buffer", "kind": "logic", "inputs": ["A"], "outputs": ["Y"], "function": {"Y": "A"}}

    def copies(self):
        found = [Copy(slew * characterize.LOAD_POINTS + load, "rc_buffer", arc=arc("positive_unate"), slew=slew, load=load)
                 for slew in range(len(characterize.SLEWS)) for load in range(characterize.LOAD_POINTS)]
        characterize.shared(found)
        return found

    def run_circuit(self, copies, edit=None, cmax=None):
        """collect() of the circuit's run, after edit has changed its control lines."""
        cmax = cmax or self.CMAX
        header = lambda corner, cells, title: [f"* {title}", characterize.OPTIONS, f'.include "{BUFFERS}"']
        with mock.patch.object(characterize, "header", header):
            lines, control = characterize.table_circuit(self.CORNER, copies, {"rc_buffer": self.ENTRY},
                                                        {"rc_buffer": spice.ports(BUFFERS, "rc_buffer")}, VDD, "table1.cir")
        control = edit(control) if edit else control
        session = ["* shared instances", ".control", f'set value_cmin = "{self.CMIN}"', f'set value_rc_buffer = "{cmax}"',
                   *control, "quit", ".endc", ".end"]
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "table1.cir").write_text("\n".join(lines) + "\n")
            found = spice.values(simulate(folder, session))
        found |= {"probe_cmin": self.CMIN, "probe_cmax_rc_buffer": cmax}
        return characterize.collect(found, self.CORNER, ["rc_buffer"], {"rc_buffer": self.ENTRY}, copies, [])["rc_buffer"]

    @classmethod
    def setUpClass(cls):
        cls.result = cls().run_circuit(cls().copies())

    def test_every_load_and_slew(self):
        tables = next(iter(self.result["arcs"].values()))
        for slew, line in enumerate(tables["cell_rise"]):
            for load, delay in enumerate(line):
                rc = 10e3 * self.result["loads"][load] * 1e-12 * 1e9
                expected = ramp_delay(characterize.ramp(characterize.SLEWS[slew]), rc)
                self.assertAlmostEqual(delay, expected, delta=0.01 * expected + 1e-3, msg=f"slew {slew} load {load}")
                self.assertAlmostEqual(tables["cell_fall"][slew][load], expected, delta=0.01 * expected + 1e-3)

    def test_energy_from_the_meters(self):
        tables = next(iter(self.result["arcs"].values()))
        for load, capacitance in enumerate(self.result["loads"]):
            swing = capacitance * VDD ** 2
            self.assertAlmostEqual(tables["rise_power"][3][load], 0.0, delta=0.01 * swing)
            self.assertAlmostEqual(tables["fall_power"][3][load], -swing, delta=0.01 * swing)

    def test_swapped_slews_fail(self):
        def swap(control):
            lines = list(control)
            first = [at for at, line in enumerate(lines) if line.startswith("alter @")]
            size = characterize.LOAD_POINTS
            lines[first[size]:first[size] + size], lines[first[2 * size]:first[2 * size] + size] = \
                lines[first[2 * size]:first[2 * size] + size], lines[first[size]:first[size] + size]
            return lines
        with self.assertRaisesRegex(CharacterizeError, "ran at an input slew of"):
            self.run_circuit(self.copies(), swap)

    def test_copy_on_another_instance_fails(self):
        copies = self.copies()
        moved = next(copy for copy in copies if (copy.slew, copy.load) == (4, 2))
        moved.node = next(copy for copy in copies if (copy.slew, copy.load) == (0, 3)).index
        with self.assertRaisesRegex(CharacterizeError, f"copy {moved.tag} was simulated into"):
            self.run_circuit(copies)

    def test_unsettled_window_fails(self):
        with self.assertRaisesRegex(CharacterizeError, "rise at slew 1.5 ns and 0.1 pF: the supply current still moves"):
            self.run_circuit(self.copies(), cmax=self.UNSETTLED)

    def test_missing_measure_fails(self):
        copies = self.copies()
        dropped = next(copy for copy in copies if (copy.slew, copy.load) == (5, 6))
        edit = lambda control: [line for line in control if not line.startswith(f"meas tran {dropped.tag}_t2 ")]
        with self.assertRaisesRegex(CharacterizeError, f"{dropped.tag}_t2"):
            self.run_circuit(copies, edit)


# LEAST CANDIDATE
class SmallestTest(unittest.TestCase):
    def test_least_in_any_position(self):
        for candidates in (["1.25e-13", "3.5e-13", "2e-13"], ["3.5e-13", "1.25e-13", "2e-13"], ["3.5e-13", "2e-13", "1.25e-13"]):
            deck = ["* least candidate", ".control", *characterize.smallest("least", candidates),
                    'echo "least = $&least"', "quit", ".endc", ".end"]
            with tempfile.TemporaryDirectory() as folder:
                found = spice.values(simulate(folder, deck))
            self.assertEqual(found["least"], 1.25e-13, candidates)

    def test_no_candidate_fails(self):
        with self.assertRaisesRegex(characterize.CharacterizeError, "cmax_jv_inv_1: no candidate"):
            characterize.smallest("cmax_jv_inv_1", [])


# LOAD AXIS
class LoadAxisTest(unittest.TestCase):
    def test_ends_and_constant_ratio(self):
        for cmin, cmax in ((0.0023365, 0.178408), (0.0023365, 0.123886), (0.0013, 0.11)):
            axis = characterize.load_axis(cmin, cmax)
            self.assertEqual(len(axis), characterize.LOAD_POINTS)
            self.assertEqual((axis[0], axis[-1]), (cmin, cmax))
            ratios = [later / earlier for earlier, later in zip(axis, axis[1:])]
            for ratio in ratios:
                self.assertAlmostEqual(ratio, (cmax / cmin) ** (1 / (characterize.LOAD_POINTS - 1)), places=12)

    def test_just_inside_quarter_passes(self):
        self.assertEqual(characterize.load_axis(0.0249, 0.1)[-1], 0.1)

    def test_just_past_quarter_fails(self):
        for cmin in (0.025, 0.0251):
            with self.assertRaises(CharacterizeError):
                characterize.load_axis(cmin, 0.1)

    def test_reversed_or_empty_fails(self):
        for cmin, cmax in ((0.1, 0.002), (0.0, 0.1), (-0.002, 0.1)):
            with self.assertRaises(CharacterizeError):
                characterize.load_axis(cmin, cmax)


# CORNERS
class CornerTest(unittest.TestCase):
    def test_corners_by_name(self):
        found = characterize.corners(CASES / "characterize_corners.toml")
        self.assertEqual(sorted(found), ["ff_cold", "tt"])
        self.assertEqual(found["ff_cold"]["temp"], -40)

    def test_missing_file(self):
        with self.assertRaises(rules.RuleError):
            characterize.corners(CASES / "characterize_none.toml")

    def test_no_corner(self):
        with self.assertRaisesRegex(rules.RuleError, r"no \[\[corner\]\]"):
            characterize.corners(CASES / "characterize_no_corner.toml")

    def test_unnamed_corner(self):
        with self.assertRaisesRegex(rules.RuleError, "name"):
            characterize.corners(CASES / "characterize_unnamed_corner.toml")

    def test_library_names(self):
        self.assertEqual(characterize.library_name({"process": "tt", "temp": 25, "vdd": 1.8}), "javot__tt_025C_1v80")
        self.assertEqual(characterize.library_name({"process": "ff", "temp": -40, "vdd": 1.95}), "javot__ff_n40C_1v95")
        self.assertEqual(characterize.library_name({"process": "ss", "temp": 100, "vdd": 1.6}), "javot__ss_100C_1v60")


# SLEW AXIS
class SlewAxisTest(unittest.TestCase):
    """The characteriser's slew axis, as the Liberty writer emits it and as the committed tables carry it."""

    def written(self, slews):
        entry = rules.library()["jv_inv_1"]
        result = liberty_cells.result(entry) | {"slews": list(slews)}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "axis.lib"
            path.write_text(liberty.library(liberty_cells.NAME, liberty_cells.CORNER, {"jv_inv_1": result}, [], liberty_cells.RULES))
            cell, = liberty.read(path).all("cell")
        timing = next(pin for pin in cell.all("pin") if pin.name == "Y").all("timing")[0]
        return [liberty.values_of(table)[0] for table in timing.groups]

    def test_writer_emits_the_axis(self):
        for axis in self.written(characterize.SLEWS):
            self.assertEqual(axis, list(characterize.SLEWS))

    def test_axis_out_of_order_is_refused(self):
        slews = list(characterize.SLEWS)
        slews[4], slews[5] = slews[5], slews[4]
        with self.assertRaisesRegex(liberty.LibertyError, "slew index is not in rising order"):
            self.written(slews)

    def test_committed_tables_carry_the_axis(self):
        paths = sorted((ROOT / "lib").glob("javot__*.lib"))
        self.assertEqual(len(paths), 2)
        for path in paths:
            tables = 0
            for cell in liberty.read(path).all("cell"):
                for pin in cell.all("pin"):
                    for group in pin.all("timing") + pin.all("internal_power"):
                        for table in group.groups:
                            if table.kind in liberty.TABLES:
                                self.assertEqual(liberty.values_of(table)[0], list(characterize.SLEWS), f"{path.name} {cell.name}")
                                tables += 1
            self.assertGreater(tables, 0)


# COMMAND LINE
class CommandTest(unittest.TestCase):
    def test_default_folders(self):
        options = characterize.arguments(["tt", "ss"])
        self.assertEqual(options.corners, ["tt", "ss"])
        self.assertEqual(Path(options.out), ROOT / "build" / "views")
        self.assertEqual(Path(options.work), ROOT / "build" / "characterize")

    def test_unknown_corner_fails_with_one(self):
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stderr(io.StringIO()) as error:
            self.assertEqual(characterize.main(["nokit", "--out", folder, "--work", folder]), 1)
        self.assertIn("javot.characterize: nokit: no corner nokit", error.getvalue())

    def test_no_corner_given_fails(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            characterize.arguments([])

    def test_corner_liberty(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_CORNER": "ss"}):
            self.assertEqual(rules.corner_liberty().name, "javot__ss_025C_1v80.lib")

    def test_unset_or_unknown_corner_liberty_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaisesRegex(rules.RuleError, "SIGNOFF_CORNER"):
                rules.corner_liberty()
        with mock.patch.dict(os.environ, {"SIGNOFF_CORNER": "nokit"}):
            with self.assertRaisesRegex(rules.RuleError, "nokit"):
                rules.corner_liberty()


if __name__ == "__main__":
    unittest.main()
