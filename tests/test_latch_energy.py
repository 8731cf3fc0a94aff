import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from benches import latch_energy
from benches.latch_energy import LatchEnergyError
from javot import liberty, spice
from javot.rules import library

CASES = Path(__file__).resolve().parent / "cases"
STANDIN = CASES / "latch_energy_standin.spice"
STANDIN_LIBERTY = CASES / "latch_energy_standin.lib"
VDD = 1.8
# STAND-IN BY HAND
# Supply energy that charges a capacitor to vdd through a switch is C vdd^2, whatever the switch and the edge.
# The stand-in's only inner capacitor is 10 fF, so rise plus fall internal energy is 10 fF x 1.8^2.
BY_HAND = 10e-15 * VDD ** 2 * 1e12  # pJ


def measured(energies, settle=0.0, levels=(VDD, 0.0), slews=None):
    """A log whose copies give the rise plus fall internal energies asked, in pJ, with a 1 nA standing current."""
    found = latch_energy.points(latch_energy.energy_tables(STANDIN_LIBERTY), library()["jv_dice_1"]["latch"])
    lines = []
    for index, (_, _, _, slew, load, _) in enumerate(found):
        lines.append(f"k{index}_slew = {(slews or {}).get(index, slew) * 1e-9:.9e}")
        for window, (start, stop) in enumerate(latch_energy.windows(), 1):
            standing = -1e-9
            supplied = energies[index] + load * VDD * VDD if window == 1 else 0.0  # pJ
            charge = -supplied * 1e-12 / VDD + standing * (stop - start) * 1e-9
            lines += [f"k{index}_q{window} = {charge:.12e}", f"k{index}_i{window} = {standing:.12e}",
                      f"k{index}_j{window} = {standing + (settle if window == 2 else 0.0):.12e}",
                      f"k{index}_v{window} = {levels[window - 1]:.6e}"]
    return "\n".join(lines) + "\n", found


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


class PointTest(unittest.TestCase):
    def test_points_of_both_arcs(self):
        found = latch_energy.points(latch_energy.energy_tables(STANDIN_LIBERTY), library()["jv_dice_1"]["latch"])
        self.assertEqual([(arc, slew, load) for arc, slew, load, *_ in found],
                         [(arc, slew, load) for arc in ("data", "enable") for slew, load in ((0, 1), (1, 1), (2, 1), (3, 1), (3, 0))])
        self.assertEqual({round(total, 6) for *_, total in found}, {round(BY_HAND, 6)})

    def test_committed_liberty_reads(self):
        for corner in ("tt_025C_1v80", "ss_025C_1v80"):
            path = Path(__file__).resolve().parents[1] / "lib" / f"javot__{corner}.lib"
            tables = latch_energy.energy_tables(path)
            self.assertEqual(sorted(tables), ["D", "GATE"])
            self.assertEqual(len(tables["D"][0]), 7)

    def test_missing_group_fails(self):
        text = STANDIN_LIBERTY.read_text()
        cut = text.replace('related_pin : "GATE"', 'related_pin : "D"')
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cut.lib"
            path.write_text(cut)
            with self.assertRaises(LatchEnergyError):
                latch_energy.energy_tables(path)
            path.write_text(text.replace("fall_power (energy_4x2)", "fall_transition (energy_4x2)"))
            with self.assertRaises(LatchEnergyError):
                latch_energy.energy_tables(path)
            path.write_text(text.replace('cell ("jv_dice_1")', 'cell ("jv_other_1")'))
            with self.assertRaises(LatchEnergyError):
                latch_energy.energy_tables(path)
            path.write_text(text[:len(text) // 2])
            with self.assertRaises(liberty.LibertyError):
                latch_energy.energy_tables(path)


class ReportTest(unittest.TestCase):
    def test_equal_energies(self):
        text, found = measured([BY_HAND] * 10)
        result = figures(latch_energy.report(text, found, VDD))
        self.assertAlmostEqual(result["error_pct"], 0.0, places=2)
        self.assertAlmostEqual(result["data_s3_l1_pj"], BY_HAND, places=5)

    def test_worst_in_both_orders(self):
        for low, high in ((0, 9), (9, 0)):
            energies = [BY_HAND] * 10
            energies[low], energies[high] = BY_HAND / 1.02, BY_HAND / 1.5
            text, found = measured(energies)
            self.assertAlmostEqual(figures(latch_energy.report(text, found, VDD))["error_pct"], 50.0, places=1)

    def test_liberty_double_reads_half(self):
        text, found = measured([2 * BY_HAND] * 10)
        self.assertAlmostEqual(figures(latch_energy.report(text, found, VDD))["error_pct"], 50.0, places=1)

    def test_unsettled_current_fails(self):
        for sign in (1, -1):
            text, found = measured([BY_HAND] * 10, settle=sign * 0.99 * latch_energy.SETTLED_CURRENT)
            latch_energy.report(text, found, VDD)
            text, found = measured([BY_HAND] * 10, settle=sign * 1.01 * latch_energy.SETTLED_CURRENT)
            with self.assertRaisesRegex(LatchEnergyError, "still moves"):
                latch_energy.report(text, found, VDD)

    def test_output_off_its_rail_fails(self):
        edge = latch_energy.RAIL * VDD
        text, found = measured([BY_HAND] * 10, levels=(VDD, 0.99 * edge))
        latch_energy.report(text, found, VDD)
        for levels in ((VDD - 1.01 * edge, 0.0), (VDD, 1.01 * edge)):
            text, found = measured([BY_HAND] * 10, levels=levels)
            with self.assertRaisesRegex(LatchEnergyError, "ends window"):
                latch_energy.report(text, found, VDD)

    def test_wrong_slew_fails(self):
        text, found = measured([BY_HAND] * 10, slews={4: 1.5 * 1.011})
        with self.assertRaisesRegex(LatchEnergyError, "input slew"):
            latch_energy.report(text, found, VDD)

    def test_negative_energy_fails(self):
        text, found = measured([-BY_HAND] + [BY_HAND] * 9)
        with self.assertRaisesRegex(LatchEnergyError, "not positive"):
            latch_energy.report(text, found, VDD)

    def test_missing_measure_fails(self):
        text, found = measured([BY_HAND] * 10)
        with self.assertRaises(spice.SpiceError):
            latch_energy.report(text.replace("k3_q2 =", "k3_x2 ="), found, VDD)
        with self.assertRaises(spice.SpiceError):
            latch_energy.report(text + "k3_q2 measurement failed\n", found, VDD)


class StandInTest(unittest.TestCase):
    """The whole bench on the stand-in latch, against the hand figure."""

    def test_simulated_energy_is_the_hand_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* no models\n")
            result = figures(latch_energy.run(folder, header, STANDIN, STANDIN_LIBERTY, VDD))
        for name, value in result.items():
            if name.endswith("_pj") and not name.endswith("_liberty_pj"):
                self.assertAlmostEqual(value, BY_HAND, delta=0.01 * BY_HAND, msg=name)
        self.assertLess(result["error_pct"], 1.0)

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": "", "SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": "", "SIGNOFF_VDD": ""}):
            with mock.patch("sys.stderr"):
                self.assertEqual(latch_energy.main([]), 1)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(LatchEnergyError):
                latch_energy.run(folder, Path(folder) / "header.spice", Path(folder) / "none.spice", STANDIN_LIBERTY, VDD)


if __name__ == "__main__":
    unittest.main()
