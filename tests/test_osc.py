import tempfile
import unittest
from pathlib import Path

import numpy as np

from venfracsynth import osc
from venfracsynth.measure import MeasurementError
from venfracsynth.ngspice import SimulationError


class MeanPower(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 10e-9, 2001)

    def test_constant_current(self):
        current = np.full(self.time.size, 1e-3)
        self.assertAlmostEqual(osc.mean_power(self.time, current, 1.8, 1e-9, 9e-9), 1.8e-3, places=9)

    def test_ripple_over_whole_cycles(self):
        current = 2e-3 + 1.5e-3 * np.sin(2 * np.pi * 1e9 * self.time)
        self.assertAlmostEqual(osc.mean_power(self.time, current, 1.5, 2e-9, 7e-9), 3e-3, places=7)

    def test_interval_is_respected(self):
        current = np.where(self.time < 5e-9, 2e-3, 0.0)
        self.assertAlmostEqual(osc.mean_power(self.time, current, 1.0, 0.0, 4e-9), 2e-3, places=9)
        self.assertAlmostEqual(osc.mean_power(self.time, current, 1.0, 6e-9, 10e-9), 0.0, places=9)
        self.assertAlmostEqual(osc.mean_power(self.time, current, 1.0, 0.0, 10e-9), 1e-3, delta=2e-6)

    def test_interval_between_samples(self):
        current = self.time * 1e6
        self.assertAlmostEqual(osc.mean_power(self.time, current, 1.0, 1.0012e-9, 3.0037e-9), 2.00245e-3, places=9)

    def test_garbled_input_fails(self):
        current = np.full(self.time.size, 1e-3)
        with self.assertRaises(MeasurementError):
            osc.mean_power(self.time, current[:-1], 1.8, 1e-9, 9e-9)
        with self.assertRaises(MeasurementError):
            osc.mean_power(self.time, np.where(self.time > 5e-9, np.nan, current), 1.8, 1e-9, 9e-9)
        with self.assertRaises(MeasurementError):
            osc.mean_power(self.time, current, 1.8, 9e-9, 1e-9)
        with self.assertRaises(MeasurementError):
            osc.mean_power(self.time, current, 1.8, 1e-9, 11e-9)
        with self.assertRaises(MeasurementError):
            osc.mean_power([], [], 1.8, 0.0, 1e-9)


class Overlap(unittest.TestCase):
    def test_known_overlap(self):
        self.assertAlmostEqual(osc.overlap_pct(880e6, 800e6), 10.0)

    def test_gap_is_negative(self):
        self.assertAlmostEqual(osc.overlap_pct(800e6, 880e6), -100 * 80 / 880)

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasurementError):
            osc.overlap_pct(float("nan"), 800e6)
        with self.assertRaises(MeasurementError):
            osc.overlap_pct(880e6, 0.0)


class Steady(unittest.TestCase):
    def setUp(self):
        self.rises = 1e-9 * np.arange(1, 11, dtype=float)

    def test_even_edges_pass(self):
        osc.check_steady(self.rises)

    def test_spread_inside_the_limit_passes(self):
        rises = self.rises.copy()
        rises[0] -= 0.008e-9
        osc.check_steady(rises)

    def test_a_long_period_fails_at_either_end(self):
        early, late = self.rises.copy(), self.rises.copy()
        early[0] -= 0.02e-9
        late[-1] += 0.02e-9
        for rises in (early, late):
            with self.assertRaises(MeasurementError):
                osc.check_steady(rises)

    def test_a_short_period_fails(self):
        rises = self.rises.copy()
        rises[1] -= 0.3e-9
        with self.assertRaises(MeasurementError):
            osc.check_steady(rises)

    def test_own_limit_is_used(self):
        rises = self.rises.copy()
        rises[-1] += 0.03e-9
        osc.check_steady(rises, spread=0.05)
        with self.assertRaises(MeasurementError):
            osc.check_steady(rises, spread=0.02)

    def test_garbled_input_fails(self):
        for rises in ([], self.rises[:2], np.append(self.rises, np.nan), self.rises[::-1],
                      np.append(self.rises, self.rises[-1])):
            with self.assertRaises(MeasurementError):
                osc.check_steady(rises)


class CurveCrossing(unittest.TestCase):
    def test_straight_line(self):
        points = [(0.5, 600e6), (0.9, 700e6), (1.3, 800e6)]
        self.assertAlmostEqual(osc.curve_crossing(points, 650e6), 0.7, places=9)

    def test_known_parabola_in_any_order(self):
        def curve(vctrl):
            return 500e6 + 200e6 * vctrl + 100e6 * vctrl**2

        points = [(0.5, curve(0.5)), (0.9, curve(0.9)), (1.3, curve(1.3))]
        for order in (points, points[::-1], [points[1], points[2], points[0]]):
            self.assertAlmostEqual(osc.curve_crossing(order, curve(1.1)), 1.1, places=9)
            self.assertAlmostEqual(osc.curve_crossing(order, curve(0.6)), 0.6, places=9)

    def test_ends_are_reached(self):
        points = [(0.5, 600e6), (0.9, 720e6), (1.3, 800e6)]
        self.assertAlmostEqual(osc.curve_crossing(points, 600e6), 0.5, places=9)
        self.assertAlmostEqual(osc.curve_crossing(points, 800e6), 1.3, places=9)

    def test_falling_curve_fails(self):
        with self.assertRaises(MeasurementError):
            osc.curve_crossing([(0.5, 800e6), (0.9, 700e6), (1.3, 600e6)], 650e6)

    def test_target_outside_fails(self):
        points = [(0.5, 600e6), (0.9, 700e6), (1.3, 800e6)]
        for target in (590e6, 810e6):
            with self.assertRaises(MeasurementError):
                osc.curve_crossing(points, target)

    def test_garbled_input_fails(self):
        for points in ([], [(0.5, 600e6), (1.3, 800e6)], [(0.5, 600e6), (0.9, float("nan")), (1.3, 800e6)],
                       [(0.5, 600e6), (0.5, 700e6), (1.3, 800e6)]):
            with self.assertRaises(MeasurementError):
                osc.curve_crossing(points, 700e6)


class PlanBetween(unittest.TestCase):
    def test_step_and_segment(self):
        step, segment = osc.plan_between(500e6, 1e9)
        self.assertAlmostEqual(step, 1 / (osc.STEPS_PER_CYCLE * 1e9 * osc.PLAN_MARGIN))
        self.assertAlmostEqual(segment, osc.SETTLE_S + (osc.CYCLES + 1) * osc.PLAN_MARGIN / 500e6)

    def test_swapped_or_missing_frequencies_fail(self):
        for low, high in ((1e9, 500e6), (0.0, 1e9), (-1e9, 1e9)):
            with self.assertRaises(SimulationError):
                osc.plan_between(low, high)


class BandCode(unittest.TestCase):
    def test_bits_land_on_high_or_low(self):
        lines = osc.band_code(5)
        ties = {line.split()[0]: line.split() for line in lines if line.startswith("xtie")}
        self.assertEqual(ties["xtie0"][5], "band0")
        self.assertEqual(ties["xtie1"][6], "band1")
        self.assertEqual(ties["xtie2"][5], "band2")
        self.assertEqual(ties["xtie3"][6], "band3")

    def test_out_of_range_fails(self):
        for band in (-1, 16):
            with self.assertRaises(SimulationError):
                osc.band_code(band)


class Header(unittest.TestCase):
    def test_supply_and_window(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "header.spice"
            path.write_text("* ss\n.temp 125\n.param vdd=1.71\n")
            vdd = osc.header_vdd(path)
        self.assertAlmostEqual(vdd, 1.71)
        for value, expected in zip(osc.window(vdd), (0.5, 0.855, 1.21)):
            self.assertAlmostEqual(value, expected)

    def test_missing_supply_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "header.spice"
            path.write_text("* no supply here\n.temp 27\n")
            with self.assertRaises(SimulationError):
                osc.header_vdd(path)


if __name__ == "__main__":
    unittest.main()
