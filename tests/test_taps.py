import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from javot import ROOT, rules
from javot.checks import taps
from tests.cases import taps_cases as cases
from tests.cases import template_cases

# CELL GEOMETRY
# Tap contact centres and the inverter's diffusion corners, in nm, as the cell scripts draw them.
N_TAP = (230, 1835)
P_TAP = (230, 520)
INVERTER_P = (135, 1545, 1245, 2145)


def distance(x, y, tap):
    return f"{math.hypot(x - tap[0], y - tap[1]) / 1000:.3f}"


class TapsTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        folder = tempfile.TemporaryDirectory()
        cls.addClassCleanup(folder.cleanup)
        cls.cells = Path(folder.name)
        for name in cases.WIDTHS:
            template_cases.build(name, cls.cells)

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def run_check(self, path, *extra):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = taps.main([str(path), "--layout", str(self.cells / "{cell}.gds"), *map(str, extra)])
        return status, output.getvalue().splitlines()

    def case(self, placements, **options):
        return cases.write(self.folder, "case", placements, **options)

    def assert_passes(self, path, *extra):
        status, lines = self.run_check(path, *extra)
        self.assertEqual((status, lines[-1]), (0, "PASS taps"), lines)
        return lines

    def assert_fails(self, path, *fragments, extra=()):
        status, lines = self.run_check(path, *extra)
        self.assertEqual(status, 1, lines)
        self.assertTrue(lines[-1].startswith("FAIL taps: "), lines)
        for fragment in fragments:
            self.assertIn(fragment, lines[-1])
        return lines

    def well_line(self, lines, name):
        found = [line for line in lines if line.startswith(f"taps: {name} ")]
        self.assertEqual(len(found), 1, lines)
        return found[0]


# LIMIT
class LimitTest(TapsTest):
    def test_diffusion_just_under_the_limit_passes(self):
        lines = self.assert_passes(self.case(cases.limit(13981)))
        expected = distance(13981 + INVERTER_P[2], INVERTER_P[3], N_TAP)
        self.assertEqual(expected, "14.999")
        self.assertIn(f"largest distance {expected} um", self.well_line(lines, "nwell 1"))

    def test_diffusion_just_past_the_limit_fails(self):
        self.assertEqual(distance(13982 + INVERTER_P[2], INVERTER_P[3], N_TAP), "15.000")
        lines = self.assert_fails(self.case(cases.limit(13982)), "nwell 1 ",
                                  "is 15.000 um from its nearest tap, not under taps.max_diffusion_distance 15 um")
        self.assertNotIn("pwell", lines[-1])


# PICKING
class PickTest(TapsTest):
    def test_nearest_of_two_taps_in_both_orders(self):
        near_left = distance(10 * cases.SITE + INVERTER_P[2], INVERTER_P[3], N_TAP)
        near_right = distance(50 * cases.SITE + INVERTER_P[0], INVERTER_P[3], (60 * cases.SITE + N_TAP[0], N_TAP[1]))
        self.assertNotEqual(near_left, near_right)
        for taps_first in (True, False):
            for site, expected in ((10, near_left), (50, near_right)):
                with self.subTest(taps_first=taps_first, site=site):
                    lines = self.assert_passes(self.case(cases.two_taps(site, taps_first), sites=61))
                    self.assertIn(f"largest distance {expected} um", self.well_line(lines, "nwell 1"))

    def test_row_with_taps_two_distances_apart(self):
        middle = distance(29 * cases.SITE + INVERTER_P[2], INVERTER_P[3], N_TAP)
        self.assertEqual(middle, "14.358")
        lines = self.assert_passes(self.case(cases.two_taps(29, True), sites=61))
        self.assertIn(f"largest distance {middle} um", self.well_line(lines, "nwell 1"))
        self.assertIn("taps: row at y 0.00: 2 taps at 0.00, 27.60 um from the row start, pitch 27.60", lines)

    def test_largest_of_two_diffusions_in_both_orders(self):
        expected = distance(20 * cases.SITE + INVERTER_P[2], INVERTER_P[3], N_TAP)
        for near_first in (True, False):
            with self.subTest(near_first=near_first):
                lines = self.assert_passes(self.case(cases.two_inverters(near_first), sites=30))
                self.assertIn(f"largest distance {expected} um", self.well_line(lines, "nwell 1"))


# WELLS
class WellTest(TapsTest):
    def test_flipped_pair_reaches_the_tap_of_the_row_below(self):
        lines = self.assert_passes(self.case(cases.flipped_pair(), rows=2, sites=30))
        line = self.well_line(lines, "nwell 1")
        self.assertIn("tap at (0.230, 1.835)", line)
        top = 2 * cases.HEIGHT - INVERTER_P[1]
        self.assertIn(f"largest distance {distance(cases.SITE + INVERTER_P[2], top, N_TAP)} um", line)

    def test_well_with_no_tap_fails(self):
        lines = self.assert_fails(self.case(cases.untapped_well(), rows=3, sites=30),
                                  "nwell 2 (x -0.19..13.99, y 5.79..7.33): 1 diffusions and no tap",
                                  "pwell 2 (x 0.00..13.80, y 3.73..5.79): 2 diffusions and no tap")
        self.assertNotIn("nwell 1", lines[-1])

    def test_tap_reached_only_around_a_gap_fails(self):
        lines = self.assert_fails(self.case(cases.detour(), rows=2, sites=30),
                                  "nwell 1 (x -0.19..13.99, y 1.03..3.73): diffusion at ",
                                  "reaches no tap in a straight line inside the well")
        self.assertIn("largest distance", self.well_line(lines, "pwell 1"))

    def test_block_with_no_tap_fails(self):
        self.assert_fails(self.case(cases.row_of(0, 20, [("jv_inv_1", 0)]), sites=20), "no contacted tap in the block")

    def test_block_with_no_diffusion_fails(self):
        self.assert_fails(self.case(cases.fills_only(), sites=20), "no diffusion in the block")


# TAP PATTERN
class PatternTest(TapsTest):
    def test_tap_positions_and_pitch_are_printed(self):
        lines = self.assert_passes(self.case(cases.pattern(), sites=70))
        self.assertIn("taps: row at y 0.00: 3 taps at 0.00, 13.80, 27.60 um from the row start, pitch 13.80", lines)

    def test_taps_are_placed_from_each_row_start(self):
        starts = [10 * cases.SITE, 12 * cases.SITE]
        for taps_first in (True, False):
            with self.subTest(taps_first=taps_first):
                lines = self.assert_passes(self.case(cases.shifted_rows(starts, taps_first), rows=2, sites=30, starts=starts))
                self.assertIn("taps: row at y 0.00: 2 taps at 0.46, 9.66 um from the row start, pitch 9.20", lines)
                self.assertIn("taps: row at y 2.38: 2 taps at 0.92, 10.12 um from the row start, pitch 9.20", lines)

    def test_row_count_is_printed(self):
        for rows, taps, placements in ((2, 2, cases.flipped_pair()), (3, 1, cases.untapped_well())):
            with self.subTest(rows=rows):
                path = self.case(placements, rows=rows, sites=30)
                _, lines = self.run_check(path)
                self.assertEqual(lines[0], f"taps: {path}: {len(placements)} components, {taps} jv_tap_1, {rows} rows")


# INPUTS
class InputTest(TapsTest):
    def test_missing_block_file_fails(self):
        self.assert_fails(self.folder / "absent.def", "absent.def: no such file")

    def test_garbled_block_files_fail(self):
        expected = {
            "count": "COMPONENTS declares 13 and lists 12",
            "unplaced": "component cell_11 has no readable placement",
            "orientation": "component cell_11 has orientation E",
            "coordinate": "component cell_11 has no readable placement",
            "master": "component cell_11 is a jv_absent_1, which is not a drawn cell",
            "units": "no UNITS DISTANCE MICRONS statement",
            "truncated": "COMPONENTS section has no END",
            "noise": "no UNITS DISTANCE MICRONS statement",
            "row": "garbled ROW statement 'ROW ROW_0 jv_7t 0.5 0 N DO 40 BY 1 STEP 460 0'",
            "bare_row": "garbled ROW statement 'ROW ROW_0'",
            "vias": "garbled COMPONENTS header 'COMPONENTS twelve'",
            "no_row": "no ROW statement",
            "tap_off_row": "a tap at y 0.00 um is in no row",
        }
        self.assertEqual(set(expected), set(cases.GARBLED))
        self.assert_passes(cases.write(self.folder, "good", cases.PLACED))
        for name, text in cases.GARBLED.items():
            with self.subTest(name=name):
                path = self.folder / f"{name}.def"
                path.write_text(text)
                self.assert_fails(path, expected[name])

    def test_routed_block_with_sections_around_its_components_passes(self):
        lines = self.assert_passes(cases.write(self.folder, "routed", cases.PLACED, routed=True))
        self.assertTrue(lines[0].endswith(f": {len(cases.PLACED)} components, 1 jv_tap_1, 1 rows"), lines)

    def test_undecodable_block_file_fails(self):
        path = self.folder / "binary.def"
        path.write_bytes(b"\xff\xfe\x00UNITS")
        self.assert_fails(path, "binary.def: unreadable")

    def test_missing_cell_layout_fails(self):
        path = cases.write(self.folder, "good", cases.PLACED)
        status, lines = self.run_check(path, "--layout", str(self.folder / "{cell}.gds"))
        self.assertEqual(status, 1)
        self.assertIn("no layout of jv_tap_1", lines[-1])

    def test_rule_table_without_taps_fails(self):
        text = rules.RULES.read_text()
        start = text.index("[taps]")
        table = self.folder / "rules.toml"
        table.write_text(text[:start] + text[text.index("\n[", start + 1):])
        path = cases.write(self.folder, "good", cases.PLACED)
        self.assert_fails(path, "rule table or cell list: bad or missing 'taps'", extra=("--rules", table))

    def test_command_line_exit_status(self):
        environment = dict(os.environ, PYTHONPATH=str(ROOT))
        command = [sys.executable, "-m", "javot.checks.taps", "--layout", str(self.cells / "{cell}.gds")]
        good = subprocess.run(command + [str(self.case(cases.limit(13981)))], capture_output=True, text=True,
                              env=environment, cwd=ROOT)
        self.assertEqual((good.returncode, good.stdout.splitlines()[-1]), (0, "PASS taps"))
        bad = subprocess.run(command + [str(self.folder / "absent.def")], capture_output=True, text=True,
                             env=environment, cwd=ROOT)
        self.assertEqual(bad.returncode, 1)
        self.assertTrue(bad.stdout.startswith("FAIL taps: "))


if __name__ == "__main__":
    unittest.main()
