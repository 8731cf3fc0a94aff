import math
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from javot import characterize, logic, rules
from javot.characterize import CharacterizeError, Copy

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
        lines = characterize.instance(copy, BUFFER, characterize.ports(BUFFERS, name), {}, "A", {"Y": f"{self.LOAD}p"}, VDD)
        deck = [f"* {name}", characterize.OPTIONS, f'.include "{BUFFERS}"', *lines,
                characterize.source(copy, characterize.SLEWS[0], VDD), ".control",
                f"tran 10p {characterize.END:.6g}n", *characterize.measures(copy, copy.arc, VDD), "quit", ".endc", ".end"]
        with tempfile.TemporaryDirectory() as folder:
            found = characterize.values(simulate(folder, deck))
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
        return {
            f"{copy.tag}_t1": window_time(1, 0.030, copy.slew), f"{copy.tag}_s1": 40e-12,
            f"{copy.tag}_q1": -1e-14, f"{copy.tag}_l1": 0.0,
            f"{copy.tag}_t2": window_time(2, 0.070, copy.slew), f"{copy.tag}_s2": 90e-12,
            f"{copy.tag}_q2": -3e-14, f"{copy.tag}_l2": 0.0,
            f"{copy.tag}_c1": -3.6e-15, f"{copy.tag}_c2": 5.4e-15,
        }

    def collect(self, name, slew=0, simulated=1.5e-13):
        entries = rules.library()
        table_arc = logic.arcs(entries[name])[0]
        copy = Copy(0, name, arc=table_arc, slew=slew, load=0)
        leak = Copy(1, name, state=logic.states(entries[name])[0])
        found = self.found(copy) | {"probe_cmin": 2e-15, f"probe_cmax_{name}": 1.5e-13, f"simulated_{name}": simulated, "i(vs1)": -2e-12}
        result = characterize.collect(found, self.CORNER, [name], entries, [copy], [leak])[name]
        return table_arc, result

    def assert_windows(self, tables, first, second):
        for edge, delay, transition in ((first, 0.030, 0.040), (second, 0.070, 0.090)):
            self.assertAlmostEqual(tables[f"cell_{edge}"][0][0], delay, places=9)
            self.assertAlmostEqual(tables[f"{edge}_transition"][0][0], transition, places=9)

    def test_simulated_load_off_the_index_fails(self):
        self.collect("jv_inv_1", simulated=1.5e-13 * (1 + 0.9e-4))
        with self.assertRaisesRegex(characterize.CharacterizeError, "heaviest load simulated"):
            self.collect("jv_inv_1", simulated=1.5e-13 * (1 + 1.1e-4))
        with self.assertRaisesRegex(characterize.CharacterizeError, "heaviest load simulated"):
            self.collect("jv_inv_1", simulated=1e-13)

    def test_negative_unate_falls_in_first_window(self):
        table_arc, result = self.collect("jv_inv_1")
        tables = result["arcs"][table_arc]
        self.assertEqual(table_arc.sense, "negative_unate")
        self.assert_windows(tables, first="fall", second="rise")

        # only the rising edge gives up the load's C V^2
        self.assertAlmostEqual(tables["fall_power"][0][0], 1e-14 * VDD * 1e12, places=9)
        self.assertAlmostEqual(tables["rise_power"][0][0], 3e-14 * VDD * 1e12 - 0.002 * VDD ** 2, places=9)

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
        self.assertAlmostEqual(result["loads"][0], 0.002, places=15)


# ENERGY
class EnergyTest(unittest.TestCase):
    """25 fC from the supply, 100 nA standing for 12 ns and 0.01 pF of load."""

    def energy(self, window, edge):
        copy = Copy(0, "jv_inv_1", arc=arc("negative_unate"), slew=0, load=0)
        found = {f"k0_t{window}": window_time(window, 0.05), f"k0_s{window}": 50e-12,
                 f"k0_q{window}": -25e-15, f"k0_l{window}": -100e-9}
        return characterize.figures(found, copy, window, edge, 0.01, VDD)[2]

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
        found = characterize.values(self.text)
        self.assertEqual(found["k0_s2"], 9.3e-11)
        self.assertEqual(found["probe_cmax_jv_inv_1"], 1.78408e-13)
        self.assertEqual(found["i(vs1)"], -1.83069e-12)
        delay, transition, _ = characterize.figures(found, self.copy, 2, "rise", 0.002, VDD)
        self.assertAlmostEqual(delay, 12.585 - (12.5 + characterize.ramp(0.01) / 2), places=9)
        self.assertAlmostEqual(transition, 0.093, places=9)

    def test_failed_measure(self):
        line = " meas tran k0_t2 when v(o0_y)=0.9 rise=1 failed!"
        text = self.text.replace("k0_t2               =  1.258500e-08", line)
        with self.assertRaisesRegex(CharacterizeError, "k0_t2"):
            characterize.values(text)

    def test_error_line(self):
        with self.assertRaisesRegex(CharacterizeError, "no such vector"):
            characterize.values(self.text + "Error: no such vector i(vs7)\n")

    def test_truncated_log(self):
        found = characterize.values(self.text[:self.text.index("k0_t2")])
        characterize.figures(found, self.copy, 1, "fall", 0.002, VDD)
        with self.assertRaisesRegex(CharacterizeError, "k0_t2"):
            characterize.figures(found, self.copy, 2, "rise", 0.002, VDD)

    def test_non_numeric_value(self):
        for word in ("1.2.3e-9", "nan", "inf"):
            found = characterize.values(self.text.replace("1.258500e-08", word))
            with self.assertRaisesRegex(CharacterizeError, "k0_t2"):
                characterize.figures(found, self.copy, 2, "rise", 0.002, VDD)


# NETLISTS
class NetlistTest(unittest.TestCase):
    def test_ports_in_netlist_order(self):
        self.assertEqual(characterize.ports(BUFFERS, "rc_buffer"), ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])

    def test_missing_netlist(self):
        with self.assertRaisesRegex(CharacterizeError, "no extracted netlist"):
            characterize.ports(CASES / "characterize_none.spice", "rc_buffer")

    def test_no_such_subckt(self):
        with self.assertRaisesRegex(CharacterizeError, "no .subckt rc_buff"):
            characterize.ports(BUFFERS, "rc_buff")

    def test_decks_without_extracted_netlist(self):
        corner = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(characterize, "EXTRACTED", Path(folder) / "extracted"):
            (Path(folder) / "extracted").mkdir()
            with self.assertRaisesRegex(CharacterizeError, "jv_inv_1.spice: no extracted netlist"):
                characterize.decks(corner, ["jv_inv_1"], rules.library(), Path(folder) / "work")
            self.assertFalse((Path(folder) / "work").exists())


# DECK HEADER
class HeaderTest(unittest.TestCase):
    CORNER = {"name": "ss_hot", "process": "ss", "vdd": 1.6, "temp": 100}

    def header(self, root):
        with mock.patch.dict(os.environ, {"PDK_ROOT": str(root)}), mock.patch.object(characterize, "EXTRACTED", EXTRACTED):
            return characterize.header(self.CORNER, ["jv_inv_1", "jv_nand2_1"], "javot probe at ss")

    def test_models_and_corner(self):
        self.assertEqual(self.header(KIT), [
            "* javot probe at ss",
            f'.lib "{KIT}/sky130A/libs.tech/combined/sky130.lib.spice" ss',
            ".temp 100",
            ".param vdd=1.6",
            characterize.OPTIONS,
            f'.include "{EXTRACTED}/jv_inv_1.spice"',
            f'.include "{EXTRACTED}/jv_nand2_1.spice"',
        ])

    def test_kit_without_models_fails(self):
        with self.assertRaisesRegex(CharacterizeError, "sky130.lib.spice: no such file"):
            self.header(CASES)

    def test_unset_pdk_root_fails(self):
        with self.assertRaisesRegex(CharacterizeError, "PDK_ROOT is not set"):
            self.header("")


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
        with mock.patch.dict(os.environ, {"PDK_ROOT": str(KIT)}), mock.patch.object(characterize, "EXTRACTED", EXTRACTED):
            self.probes, self.tables, _, _ = characterize.decks(
                self.CORNER, ["jv_inv_1", "jv_nand2_1"], rules.library(), Path(folder.name))
        self.session = (Path(folder.name) / "session.sp").read_text()
        self.reference = int(re.search(r"^let cmin = abs\(k(\d+)_c1\)", self.session, re.M)[1])
        self.measures = self.MEASURE.findall(self.session)

    def test_charge_only_on_capacitance_copies(self):
        expected = {copy.index for copy in self.tables if (copy.slew, copy.load) == characterize.CAPACITANCE_POINT}
        self.assertEqual(len(expected), 3)
        charged = {int(index) for index, kind, _, _ in self.measures if kind == "c"}
        self.assertEqual(charged, expected | {self.reference})
        for index, kind, _, rest in self.measures:
            if kind == "c":
                self.assertTrue(rest.startswith(f"integ i(vi{index}) "), rest)
        saved = " ".join(re.findall(r"^save (.+)$", self.session, re.M))
        self.assertEqual({int(index) for index in re.findall(r"i\(vi(\d+)\)", saved)}, expected)

    def test_control_lines_in_own_window(self):
        copies = [copy.index for copy in self.probes + self.tables] + [self.reference]
        names = [(int(index), kind, int(window)) for index, kind, window, _ in self.measures]
        self.assertEqual(len(names), len(set(names)))
        found = {(index, kind, window) for index, kind, window in names if kind in "ql"}
        self.assertEqual(found, {(index, kind, window) for index in copies for kind in "ql" for window in (1, 2)})
        for index, kind, window, rest in self.measures:
            start = characterize.FIRST_EDGE + (int(window) - 1) * characterize.HALF_PERIOD
            stop = start + characterize.HALF_PERIOD
            if kind in "qc":
                span = re.search(r" from=([\d.]+)n to=([\d.]+)n$", rest)
                self.assertEqual((float(span[1]), float(span[2])), (start, stop), f"k{index}_{kind}{window}")
            elif kind == "l":
                at = float(re.search(r" at=([\d.]+)n$", rest)[1])
                self.assertTrue(start < at < stop, f"k{index}_{kind}{window} at {at} ns")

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
        lines = self.session.splitlines()
        start = next(at for at, line in enumerate(lines) if line.startswith("let cmax_"))
        stop = lines.index('echo "probe_cmin = $&cmin"')
        block = [line for line in lines[start:stop] if not line.startswith("meas ")]
        deck = ["* cmax from probe transitions", ".control", *(f"let {name} = {value}e-9" for name, value in values.items()),
                *block, *(line for line in lines if line.startswith('echo "probe_cmax_')), "quit", ".endc", ".end"]
        with tempfile.TemporaryDirectory() as folder:
            found = characterize.values(simulate(folder, deck))
        self.assertAlmostEqual(found["probe_cmax_jv_inv_1"], 0.26e-12, delta=1e-17)
        self.assertAlmostEqual(found["probe_cmax_jv_nand2_1"], (0.2 - 0.1 / 6) * 1e-12, delta=1e-17)


# LEAST CANDIDATE
class SmallestTest(unittest.TestCase):
    def test_least_in_any_position(self):
        for candidates in (["1.25e-13", "3.5e-13", "2e-13"], ["3.5e-13", "1.25e-13", "2e-13"], ["3.5e-13", "2e-13", "1.25e-13"]):
            deck = ["* least candidate", ".control", *characterize.smallest("least", candidates),
                    'echo "least = $&least"', "quit", ".endc", ".end"]
            with tempfile.TemporaryDirectory() as folder:
                found = characterize.values(simulate(folder, deck))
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
        with self.assertRaises(CharacterizeError):
            characterize.corners(CASES / "characterize_none.toml")

    def test_no_corner(self):
        with self.assertRaisesRegex(CharacterizeError, r"no \[\[corner\]\]"):
            characterize.corners(CASES / "characterize_no_corner.toml")

    def test_unnamed_corner(self):
        with self.assertRaisesRegex(CharacterizeError, "name"):
            characterize.corners(CASES / "characterize_unnamed_corner.toml")

    def test_library_names(self):
        self.assertEqual(characterize.library_name({"process": "tt", "temp": 25, "vdd": 1.8}), "javot__tt_025C_1v80")
        self.assertEqual(characterize.library_name({"process": "ff", "temp": -40, "vdd": 1.95}), "javot__ff_n40C_1v95")
        self.assertEqual(characterize.library_name({"process": "ss", "temp": 100, "vdd": 1.6}), "javot__ss_100C_1v60")


if __name__ == "__main__":
    unittest.main()
