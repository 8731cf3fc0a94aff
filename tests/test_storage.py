import unittest
from pathlib import Path

from javot import rules, storage
from javot.storage import StorageError

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "storage_netlist.spice"
NAMES = ["S0", "S1", "S2", "S3"]


# LABELLED NETS
class NetsTest(unittest.TestCase):
    def test_every_net_found_whatever_its_case(self):
        self.assertEqual(storage.nets(NETLIST, "latch_cell", NAMES), {"S0": "s0", "S1": "S1", "S2": "s2", "S3": "s3"})

    def test_missing_net_fails(self):
        with self.assertRaisesRegex(StorageError, "no net S4"):
            storage.nets(NETLIST, "latch_cell", NAMES + ["S4"])

    def test_misspelt_net_fails(self):
        with self.assertRaisesRegex(StorageError, "no net SO"):
            storage.nets(NETLIST, "latch_cell", ["SO", "S1"])

    def test_net_of_another_subcircuit_fails(self):
        with self.assertRaisesRegex(StorageError, "no net A"):
            storage.nets(NETLIST, "latch_cell", ["A"])

    def test_parameter_is_no_net(self):
        with self.assertRaisesRegex(StorageError, "no net W"):
            storage.nets(NETLIST, "latch_cell", ["W"])

    def test_missing_subcircuit_or_file_fails(self):
        with self.assertRaisesRegex(StorageError, "no .subckt dice"):
            storage.nets(NETLIST, "dice", NAMES)
        with self.assertRaises(StorageError):
            storage.nets(CASES / "storage_none.spice", "latch_cell", NAMES)


# STORED LEVELS
class LevelsTest(unittest.TestCase):
    def test_levels_follow_the_output(self):
        entry = rules.library()["jv_dice_1"]
        self.assertEqual(storage.levels(entry, 1), {"S0": 1, "S1": 0, "S2": 1, "S3": 0})
        self.assertEqual(storage.levels(entry, 0), {"S0": 0, "S1": 1, "S2": 0, "S3": 1})

    def test_cell_without_storage_fails(self):
        with self.assertRaisesRegex(StorageError, "no storage nets"):
            storage.levels(rules.library()["jv_inv_1"], 1)


if __name__ == "__main__":
    unittest.main()
