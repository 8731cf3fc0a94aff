import contextlib
import io
import math
import tempfile
import unittest
from pathlib import Path

from study import liberty_change
from study.liberty_change import ChangeError

HALVING = liberty_change.HALVING["setup"]


def text(delay=0.1, far=0.4, transition=0.05, energy=0.004, small=2e-6, leakage=0.5, capacitance=0.002, setup=0.12, pulse=0.3,
         load=0.1):
    """A one-cell library with one entry of each kind given, the rest fixed."""
    return f"""library ("toy") {{
    cell ("jv_toy_1") {{
        cell_leakage_power : {leakage};
        pin ("A") {{
            capacitance : {capacitance};
            timing () {{
                related_pin : "G";
                timing_type : "setup_falling";
                rise_constraint ("constraint_2x2") {{
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("{setup}, 0.2", "0.3, 0.4");
                }}
            }}
        }}
        pin ("G") {{
            timing () {{
                related_pin : "G";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_2") {{
                    index_1 ("0.01, 1.5");
                    values ("{pulse}, 2.6");
                }}
            }}
        }}
        pin ("Y") {{
            max_capacitance : 0.2;
            timing () {{
                related_pin : "A";
                cell_rise ("delay_7x7") {{
                    index_1 ("0.01, 1.5");
                    index_2 ("0.002, {load}");
                    values ("{delay}, 0.2", "0.3, {far}");
                }}
                rise_transition ("delay_7x7") {{
                    index_1 ("0.01, 1.5");
                    index_2 ("0.002, {load}");
                    values ("{transition}, 0.2", "0.3, 0.4");
                }}
            }}
            internal_power () {{
                related_pin : "A";
                rise_power ("energy_7x7") {{
                    index_1 ("0.01, 1.5");
                    index_2 ("0.002, {load}");
                    values ("{energy}, {small}", "0.005, 0.006");
                }}
            }}
        }}
    }}
}}
"""


class ChangeTest(unittest.TestCase):
    def compare(self, before, after):
        with tempfile.TemporaryDirectory() as folder:
            old, new = Path(folder) / "old.lib", Path(folder) / "new.lib"
            old.write_text(text(**before))
            new.write_text(text(**after))
            return liberty_change.compare(old, new)

    def ratio(self, kind, before, after):
        return self.compare(before, after)[kind][0]

    def assert_limit(self, kind, key, old, inside, outside):
        self.assertLessEqual(self.ratio(kind, {key: old}, {key: inside}), 1)
        self.assertGreater(self.ratio(kind, {key: old}, {key: outside}), 1)

    # TOLERANCE BY KIND
    def test_delay_one_percent_above_a_nanosecond(self):
        self.assert_limit("delay", "delay", 0.2, 0.2019, 0.2021)

    def test_delay_one_picosecond_below(self):
        self.assert_limit("delay", "delay", 0.05, 0.0509, 0.0511)

    def test_transition(self):
        self.assert_limit("transition", "transition", 0.3, 0.3029, 0.2969)

    def test_energy_two_percent_or_floor(self):
        self.assert_limit("energy", "energy", 0.02, 0.0203, 0.0205)
        self.assert_limit("energy", "energy", 0.004, 0.0041, 0.0043)

    def test_near_zero_energy_by_sign(self):
        self.assertEqual(self.ratio("energy", {"small": 2e-6}, {"small": 9e-6}), 0.0)
        self.assertEqual(self.ratio("energy", {"small": 2e-6}, {"small": -1e-7}), math.inf)

    def test_leakage_and_capacitance_one_percent(self):
        self.assert_limit("leakage", "leakage", 0.5, 0.5049, 0.5051)
        self.assert_limit("capacitance", "capacitance", 0.002, 0.0019801, 0.001979)

    def test_load_index_one_percent(self):
        self.assert_limit("index", "load", 0.1, 0.1009, 0.1011)

    def test_constraint_one_halving(self):
        self.assert_limit("constraint", "setup", 0.12, 0.12 + 0.99 * HALVING, 0.12 + 1.01 * HALVING)
        pulse = liberty_change.HALVING["pulse"]
        self.assert_limit("pulse", "pulse", 0.3, 0.3 - 0.99 * pulse, 0.3 - 1.01 * pulse)

    # WORST ENTRY
    def test_worst_of_two_entries(self):
        with tempfile.TemporaryDirectory() as folder:
            old, new = Path(folder) / "old.lib", Path(folder) / "new.lib"
            old.write_text(text())
            new.write_text(text(delay=0.1011, far=0.41))
            ratio, name, before, after = liberty_change.compare(old, new)["delay"]
            self.assertEqual((before, after), (0.4, 0.41))
            new.write_text(text(delay=0.111, far=0.401))
            ratio, name, before, after = liberty_change.compare(old, new)["delay"]
            self.assertEqual((before, after), (0.1, 0.111))

    # BAD INPUT
    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            old = Path(folder) / "old.lib"
            old.write_text(text())
            with self.assertRaises(ChangeError):
                liberty_change.compare(old, Path(folder) / "none.lib")

    def test_garbled_number_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            old, new = Path(folder) / "old.lib", Path(folder) / "new.lib"
            old.write_text(text())
            new.write_text(text().replace("0.3, 0.4", "0.3, x4"))
            with self.assertRaises(ChangeError):
                liberty_change.compare(old, new)

    def test_entry_in_one_file_only_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            old, new = Path(folder) / "old.lib", Path(folder) / "new.lib"
            old.write_text(text())
            new.write_text(text().replace("cell_leakage_power : 0.5;", ""))
            with self.assertRaisesRegex(ChangeError, "leakage is in one file"):
                liberty_change.compare(old, new)

    def test_exit_status(self):
        with tempfile.TemporaryDirectory() as folder:
            old, new = Path(folder) / "old.lib", Path(folder) / "new.lib"
            old.write_text(text())
            with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
                new.write_text(text(delay=0.1009))
                self.assertEqual(liberty_change.main([str(old), str(new)]), 0)
                new.write_text(text(delay=0.1011))
                self.assertEqual(liberty_change.main([str(old), str(new)]), 1)
                self.assertEqual(liberty_change.main([str(old), str(Path(folder) / "none.lib")]), 2)


if __name__ == "__main__":
    unittest.main()
