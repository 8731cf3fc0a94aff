import os
import re
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from javot import ROOT, synthesis
from javot.synthesis import SynthesisError

CASES = ROOT / "tests" / "cases"
WRONG = CASES / "synth_vote_wrong.v"
PLANTED = ".C(c[1]), .X(voted[2])"


def without_cells(text, names):
    """Liberty text with the named cell groups cut out."""
    for name in names:
        start = text.index(f'    cell ("{name}")')
        depth, at = 0, text.index("{", start)
        while True:
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
            if depth == 0:
                break
        text = text[:start] + text[at:].lstrip("\n")
    return text


class SynthesisTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def synthesize(self, design=synthesis.DESIGN, library_file=synthesis.TYPICAL, top="vote"):
        netlist = self.folder / "vote.v"
        return netlist, synthesis.synthesize(design, top, library_file, netlist, self.folder)


# MAPPING
class MappingTest(SynthesisTest):
    def test_vote_maps_onto_the_library_and_proves(self):
        netlist, used = self.synthesize()
        self.assertGreaterEqual(used.get("jv_maj3_1", 0), 4)
        self.assertLessEqual(set(used), {"jv_inv_1", "jv_nand2_1", "jv_maj3_1"})
        synthesis.prove(synthesis.DESIGN, "vote", netlist, synthesis.models(), self.folder)

    def test_library_of_one_class_fails(self):
        single = self.folder / "single.lib"
        single.write_text(without_cells(synthesis.TYPICAL.read_text(), ["jv_nand2_1", "jv_maj3_1", "jv_tie_1"]))
        with self.assertRaisesRegex(SynthesisError, "ABC script did not complete"):
            self.synthesize(library_file=single)

    def test_library_of_single_inputs_and_constants_fails(self):
        # ABC stops on an assertion in its gate sort (Mio_DelayCompare) when the tie is the only cell beside
        # the single-input ones; the full library maps.
        single = self.folder / "single.lib"
        single.write_text(without_cells(synthesis.TYPICAL.read_text(), ["jv_nand2_1", "jv_maj3_1"]))
        with self.assertRaisesRegex(SynthesisError, "ABC failed with status"):
            self.synthesize(library_file=single)

    def test_garbled_liberty_fails(self):
        garbled = self.folder / "garbled.lib"
        text = synthesis.TYPICAL.read_text()
        garbled.write_text(text[:len(text) // 2])
        with self.assertRaisesRegex(SynthesisError, "ends inside a group"):
            self.synthesize(library_file=garbled)

    def test_missing_liberty_fails(self):
        with self.assertRaisesRegex(SynthesisError, "no such file"):
            self.synthesize(library_file=self.folder / "none.lib")

    def test_cell_outside_the_library_fails(self):
        with self.assertRaisesRegex(SynthesisError, "opaque_vote"):
            self.synthesize(design=CASES / "synth_blackbox.v")

    def test_wrong_top_fails(self):
        with self.assertRaisesRegex(SynthesisError, "tally"):
            self.synthesize(top="tally")

    def test_missing_yosys_fails(self):
        with mock.patch.dict(os.environ, {"PATH": str(self.folder)}):
            with self.assertRaisesRegex(SynthesisError, "not on PATH"):
                self.synthesize()


# EQUIVALENCE
class ProofTest(SynthesisTest):
    def test_planted_netlist_fails(self):
        with self.assertRaisesRegex(SynthesisError, "proof did fail"):
            synthesis.prove(synthesis.DESIGN, "vote", WRONG, synthesis.models(), self.folder)

    def test_planted_netlist_mended_proves(self):
        text = WRONG.read_text()
        self.assertEqual(text.count(PLANTED), 1)
        mended = self.folder / "mended.v"
        mended.write_text(text.replace(PLANTED, ".C(c[2]), .X(voted[2])"))
        synthesis.prove(synthesis.DESIGN, "vote", mended, synthesis.models(), self.folder)

    def test_missing_netlist_fails(self):
        with self.assertRaisesRegex(SynthesisError, "no such file"):
            synthesis.prove(synthesis.DESIGN, "vote", self.folder / "none.v", synthesis.models(), self.folder)

    def test_missing_cell_model_fails(self):
        cells = [model for model in synthesis.models() if "maj3" not in model.name]
        with self.assertRaisesRegex(SynthesisError, "jv_maj3_1"):
            synthesis.prove(synthesis.DESIGN, "vote", WRONG, cells, self.folder)

    def test_port_mismatch_fails(self):
        renamed = self.folder / "renamed.v"
        renamed.write_text(re.sub(r"\bany_high\b", "some_high", WRONG.read_text().replace(PLANTED, ".C(c[2]), .X(voted[2])")))
        with self.assertRaisesRegex(SynthesisError, "any_high"):
            synthesis.prove(synthesis.DESIGN, "vote", renamed, synthesis.models(), self.folder)

    def test_log_without_success_fails(self):
        with self.assertRaises(SynthesisError):
            synthesis.proved("SAT proof finished - model found: FAIL!\n")
        with self.assertRaises(SynthesisError):
            synthesis.proved("")
        synthesis.proved(f"...\n{synthesis.PROVED}\n")
