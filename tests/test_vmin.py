import math
import tempfile
import unittest
from pathlib import Path

from benches import ring, vmin
from benches.vmin import VminError
from javot import rules


def wave(period, low, high, stop, points=4000):
    """A square wave between low and high, rising at every whole period, sampled points times."""
    times = [stop * number / points for number in range(points + 1)]
    volts = [high if (time % period) < period / 2 else low for time in times]
    return times, volts


class ModelRing:
    """A ring that swings below the supply given only down to least, with a period that grows as the supply falls."""

    def __init__(self, least, period=1.0):
        self.least, self.period, self.runs = least, period, []

    def true_period(self, supply):
        return self.period * math.exp((1.8 - supply) * 3)

    def __call__(self, supply, stop, step):
        self.runs.append((supply, stop, step))
        if supply < self.least:
            return wave(self.true_period(supply), 0.3 * supply, 0.7 * supply, stop)
        return wave(self.true_period(supply), 0.0, supply, stop)

    def equilibrium(self, supply):
        return 0.5 * supply


# ONE RUN
class JudgeTest(unittest.TestCase):
    def test_full_swing_and_period(self):
        swings, periods, period = vmin.judge(*wave(2.0, 0.0, 1.8, 100.0), 1.8)
        self.assertTrue(swings)
        self.assertFalse(vmin.settled(*wave(2.0, 0.0, 1.8, 100.0), 1.8, 0.9))
        self.assertEqual(periods, 24)
        self.assertAlmostEqual(period, 2.0, delta=0.05)

    def test_swing_limits(self):
        for low, high, expected in ((0.179, 1.8, True), (0.181, 1.8, False), (0.0, 1.621, True), (0.0, 1.619, False)):
            swings, _, _ = vmin.judge(*wave(2.0, low, high, 100.0), 1.8)
            self.assertEqual(swings, expected, (low, high))

    def test_small_oscillation_counts_its_periods(self):
        swings, periods, period = vmin.judge(*wave(2.0, 0.85, 0.95, 100.0), 1.8)
        self.assertFalse(swings)
        self.assertEqual(periods, 24)

    def test_swing_only_in_the_first_half_is_dead(self):
        times, volts = wave(2.0, 0.0, 1.8, 100.0)
        volts = [volt if time < 49.0 else 0.9 for time, volt in zip(times, volts)]
        swings, periods, period = vmin.judge(times, volts, 1.8)
        self.assertFalse(swings)
        self.assertTrue(vmin.settled(times, volts, 1.8, 0.9))
        self.assertIsNone(period)

    def test_settled_limit(self):
        for high, expected in ((0.9 + 0.0359, True), (0.9 + 0.0361, False)):
            self.assertEqual(vmin.settled(*wave(2.0, 0.9, high, 100.0), 1.8, 0.9), expected, high)

    def test_slow_edge_away_from_the_operating_point_is_not_settled(self):
        times = [number * 0.1 for number in range(1001)]
        volts = [1.75 + 0.0001 * time for time in times]
        swings, periods, _ = vmin.judge(times, volts, 1.8)
        self.assertEqual((swings, vmin.settled(times, volts, 1.8, 0.9), periods), (False, False, 0))

    def test_garbled_or_missing_waveform_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "wave.txt"
            with self.assertRaisesRegex(VminError, "no waveform"):
                vmin.waveform(path)
            path.write_text(" 1.0e-9 0.5\n 2.0e-9 x\n")
            with self.assertRaisesRegex(VminError, "unreadable"):
                vmin.waveform(path)
            path.write_text("".join(f" {number}e-9 0.5\n" for number in range(3)))
            with self.assertRaisesRegex(VminError, "3 time points"):
                vmin.waveform(path)


class EstimateTest(unittest.TestCase):
    def test_one_supply(self):
        self.assertAlmostEqual(vmin.estimate({1.8: 1.0}, 0.9), 4.0)

    def test_two_supplies_in_either_order(self):
        for swung in ({0.6: 10.0, 0.8: 5.0}, {0.8: 5.0, 0.6: 10.0}):
            self.assertAlmostEqual(vmin.estimate(swung, 0.4), 20.0, places=9)

    def test_nothing_swung_fails(self):
        with self.assertRaises(VminError):
            vmin.estimate({}, 0.5)


# PIPE SESSION
class SessionTest(unittest.TestCase):
    """A stand-in ring node: a square wave between the rails whose period is 1 ns times 1.8 V over the supply."""

    LINES = ["* stand-in ring", ".param supply=1.8", "vsupply vdd 0 {supply}", "venable en 0 pwl(0 0 0.2n 0 0.3n {supply})",
             "btoy toy_0 0 v = v(vdd) * (sin(2 * 3.14159265 * time * v(vdd) / 1.8e-9) >= 0 ? 1 : 0)", "rtoy toy_0 0 1k", ".end"]

    def test_each_supply_in_one_process(self):
        with tempfile.TemporaryDirectory() as folder:
            session = vmin.Session("toy", folder, self.LINES)
            try:
                for supply, period in ((1.8, 1.0), (0.9, 2.0)):
                    swings, periods, measured = vmin.judge(*session(supply, 40.0, 0.01), supply)
                    self.assertTrue(swings)
                    self.assertAlmostEqual(measured, period, delta=0.02)
                    self.assertAlmostEqual(session.equilibrium(supply), supply, delta=1e-6)
                with self.assertRaisesRegex(VminError, "ring toy"):
                    session.command("tran 10p 1n", "wrdata x.txt v(no_such_node)")
            finally:
                session.close()

    def test_stopped_process_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            session = vmin.Session("toy", folder, self.LINES)
            session.process.kill()
            session.process.wait()
            with self.assertRaisesRegex(VminError, "has stopped"):
                session(1.8, 10.0, 0.01)
            session.close()


# SEARCH
class SearchTest(unittest.TestCase):
    def search(self, model):
        return vmin.Search("inv", model, getattr(model, "equilibrium", lambda supply: 0.5 * supply))

    def test_lowest_supply_within_ten_millivolts(self):
        for least in (0.437, 0.95, 0.1003):
            model = ModelRing(least)
            high, low = self.search(model).run(1.8, 1.0)
            self.assertGreaterEqual(high, least * 1e3)
            self.assertLess(high - least * 1e3, 10.0)
            self.assertLess(low, least * 1e3)
            self.assertLess(high - low, 10.0)

    def test_each_swinging_run_holds_twenty_periods(self):
        model = ModelRing(0.437)
        self.search(model).run(1.8, 1.0)
        last = {supply: stop for supply, stop, _ in model.runs}
        for supply, stop in last.items():
            if supply >= model.least:
                self.assertGreaterEqual(stop, vmin.PERIODS * model.true_period(supply) * 0.999, supply)
        self.assertGreater(len(model.runs), len(last))

    def test_operating_point_only_for_a_ring_without_period(self):
        model = ModelRing(0.437)
        asked = []
        search = vmin.Search("inv", model, lambda supply: asked.append(supply) or 0.5 * supply)
        search.run(1.8, 1.0)
        self.assertEqual(asked, [])
        def stopped(supply, stop, step):
            if supply >= model.least:
                return wave(model.true_period(supply), 0.0, supply, stop)
            return [0.0, stop / 2, stop], [0.5 * supply] * 3
        search = vmin.Search("inv", stopped, lambda supply: asked.append(supply) or 0.5 * supply)
        search.run(1.8, 1.0)
        self.assertGreater(len(asked), 0)
        self.assertTrue(all(supply < 0.437 for supply in asked))

    def test_floor_that_swings_fails(self):
        with self.assertRaisesRegex(VminError, "still swings at the floor"):
            self.search(ModelRing(0.05)).run(1.8, 1.0)

    def test_dead_top_fails(self):
        with self.assertRaisesRegex(VminError, "does not swing at 1.8000 V"):
            self.search(ModelRing(1.9)).run(1.8, 1.0)

    def test_ring_that_swings_once_fails(self):
        def once(supply, stop, step):
            times = [stop * number / 1000 for number in range(1001)]
            return times, [supply if time > 0.7 * stop else 0.0 for time in times]
        with self.assertRaisesRegex(VminError, "slower than 8 longer windows hold"):
            self.search(once).run(1.8, 1.0)

    def test_circuit_of_one_ring(self):
        lines = vmin.circuit("maj3", "header.spice", ["cells.spice"], rules.library())
        self.assertIn("vsupply vdd 0 {supply}", lines)
        self.assertEqual(sum(line.startswith("xmaj3_") and line.endswith(" jv_maj3_1") for line in lines), 7)
        self.assertTrue(any(line.startswith("xenable_b en ") for line in lines))
        self.assertFalse(any(line.startswith("xinv_") for line in lines))


if __name__ == "__main__":
    unittest.main()
