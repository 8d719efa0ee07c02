import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from tests.test_dtc import bench_module
from venfracsynth import dtc, measure

TARGET = 255 / 256 * dtc.TVCO_799
GUESS = dtc._model_guess({}, TARGET)[0]


def nominal(gain):
    """Unit-count shape through the extraction's tt full scale at code 102, at the slope measured there."""
    shape = dtc._dac_shape(np.asarray(gain))
    return 1.248e-9 * np.exp(0.955 * (shape - dtc._dac_shape(102)))


def sample(factor, tilt, seed):
    """Nominal curve scaled, tilted about code 102 and given a rising step of its own at every code."""
    steps = np.random.default_rng(seed).uniform(0.6, 1.4, dtc.GAIN_CODES)
    steps[0] = 0.0
    shape = np.log(nominal(np.arange(dtc.GAIN_CODES)))
    rise = np.cumsum(np.append(0.0, np.diff(shape)) * steps)
    curve = factor * np.exp(shape[0] + rise + tilt * (np.arange(dtc.GAIN_CODES) - 102))
    return lambda gain: float(curve[gain])


def closest(scale):
    return int(np.argmin([abs(scale(gain) - TARGET) for gain in range(dtc.GAIN_CODES)]))


class GainSearch(unittest.TestCase):
    def search(self, scale):
        bench = bench_module()
        calls = []

        def fake(folder, header, netlist, gains, vdd):
            calls.append(sorted(gains))
            return {gain: scale(gain) for gain in gains}

        with mock.patch.object(dtc, "fullscales", side_effect=fake):
            result = bench.gain_search(Path("unused"), "header", "netlist", dtc.TVCO_799, 1.8)
        return result, calls

    def test_nominal_curve_takes_two_runs(self):
        result, calls = self.search(nominal)
        self.assertEqual(result["gain"], closest(nominal))
        self.assertEqual(calls[0], [GUESS - 12, GUESS + 12])
        self.assertEqual(len(calls), 2)
        self.assertIn(len(calls[1]), (2, 3))

    def test_scaled_and_tilted_samples_take_two_runs(self):
        for factor, tilt, seed in ((0.94, 0.0004, 1), (1.07, -0.0003, 2), (1.0, 0.0, 3), (0.88, -0.0002, 4),
                                   (0.92, 0.0, 9), (1.05, -0.0004, 10)):
            scale = sample(factor, tilt, seed)
            result, calls = self.search(scale)
            self.assertEqual(result["gain"], closest(scale), (factor, tilt))
            self.assertEqual(len(calls), 2, (factor, tilt, calls))
            self.assertLessEqual(sum(map(len, calls)), 5)

    def test_a_target_far_outside_the_span_is_found(self):
        for factor, tilt, seed in ((1.15, -0.0003, 12), (1.12, 0.0003, 5), (0.85, 0.0003, 11)):
            scale = sample(factor, tilt, seed)
            result, calls = self.search(scale)
            self.assertEqual(result["gain"], closest(scale))
            self.assertGreater(abs(closest(scale) - GUESS), 2 * 12)
            self.assertLessEqual(len(calls), 3)

    def test_a_window_that_misses_goes_on_with_pairs(self):
        # a step of 1.5 %, twice the largest carry step seen under mismatch, halfway between the first
        # guess and the lower code of the span bends the curve enough to throw the window off the target
        def scale(gain):
            return nominal(gain) * (1.015 if gain >= GUESS - 6 else 1.0)

        result, calls = self.search(scale)
        self.assertEqual(result["gain"], closest(scale))
        self.assertGreater(len(calls), 2)
        self.assertTrue(all(len(call) <= 2 for call in calls[2:]))

    def test_full_scale_and_code_agree(self):
        scale = sample(1.05, 0.0002, 7)
        result, _ = self.search(scale)
        self.assertAlmostEqual(result["fullscale_s"], scale(result["gain"]))
        self.assertAlmostEqual(result["lsb_s"] * 255, result["fullscale_s"])

    def test_target_above_every_code_fails(self):
        with self.assertRaises(measure.MeasurementError):
            self.search(lambda gain: 0.2e-9 + gain * 1e-13)

    def test_falling_full_scale_fails(self):
        with self.assertRaises(measure.MeasurementError):
            self.search(lambda gain: 3e-9 - gain * 4e-12)


class Crossing(unittest.TestCase):
    def test_crossing_of_the_shape_itself(self):
        bench = bench_module()
        scales = {90: nominal(90), 114: nominal(114)}
        crossing = bench.span_crossing(scales, float(np.sqrt(nominal(100) * nominal(101))))
        self.assertGreater(crossing, 100.4)
        self.assertLess(crossing, 100.6)
        self.assertAlmostEqual(bench.span_crossing(scales, nominal(107)), 107, places=6)

    def test_falling_pair_fails(self):
        with self.assertRaises(measure.MeasurementError):
            bench_module().span_crossing({90: 1.3e-9, 114: 1.2e-9}, TARGET)

    def test_window_is_a_pair_mid_code_and_three_near_a_code(self):
        bench = bench_module()
        self.assertEqual(bench.search_window(101.5), [101, 102])
        self.assertEqual(bench.search_window(101.35), [101, 102])
        self.assertEqual(bench.search_window(101.2), [100, 101, 102])
        self.assertEqual(bench.search_window(101.85), [101, 102, 103])

    def test_window_stays_inside_the_codes(self):
        bench = bench_module()
        self.assertEqual(bench.search_window(0.1), [0, 1])
        self.assertEqual(bench.search_window(510.9, 511), [510, 511])


class LatchAtTheOperatingPoint(unittest.TestCase):
    def wave(self, start):
        time = np.array([0.0, 1e-9, 2e-9])
        return {"time": time, "v(xdtc.q)": np.array([start, 1.8, 0.0])}

    def test_reset_latch_passes(self):
        bench = bench_module()
        self.assertAlmostEqual(bench.check_latch_reset(self.wave(1e-6), 1.8), 1e-6)

    def test_latch_halfway_or_set_fails(self):
        bench = bench_module()
        for start in (0.2, 0.86, 1.8):
            with self.assertRaises(measure.MeasurementError):
                bench.check_latch_reset(self.wave(start), 1.8)

    def test_missing_node_fails(self):
        bench = bench_module()
        with self.assertRaises(measure.MeasurementError):
            bench.check_latch_reset({"time": np.array([0.0, 1e-9])}, 1.8)


if __name__ == "__main__":
    unittest.main()
