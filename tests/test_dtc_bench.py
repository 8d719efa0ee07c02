import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from tests.test_dtc import bench_module
from venfracsynth import dtc, measure

TARGET = 255 / 256 * dtc.TVCO_799
GUESS = dtc._model_guess({}, TARGET)[0]


def nominal(gain):
    """Unit-count shape through the extraction's tt full scale at code 106, at about the slope measured there."""
    shape = dtc._dac_shape(np.asarray(gain))
    return 1.246e-9 * np.exp(1.0 * (shape - dtc._dac_shape(106)))


def sample(factor, tilt, seed):
    """Nominal curve scaled, tilted about code 106 and given a rising step of its own at every code."""
    steps = np.random.default_rng(seed).uniform(0.6, 1.4, dtc.GAIN_CODES)
    steps[0] = 0.0
    shape = np.log(nominal(np.arange(dtc.GAIN_CODES)))
    rise = np.cumsum(np.append(0.0, np.diff(shape)) * steps)
    curve = factor * np.exp(shape[0] + rise + tilt * (np.arange(dtc.GAIN_CODES) - 106))
    return lambda gain: float(curve[gain])


def closest(scale):
    return int(np.argmin([abs(scale(gain) - TARGET) for gain in range(dtc.GAIN_CODES)]))


class GainSearch(unittest.TestCase):
    def search(self, scale, corner="tt"):
        """The bench's INL measurement on a full-scale curve at a corner, with every gain and INL run faked."""
        bench = bench_module()
        calls, runs = [], []

        def fake(folder, header, netlist, gains, vdd):
            calls.append(sorted(gains))
            return {gain: scale(gain) for gain in gains}

        def fake_inl(folder, header, netlist, gain, vdd):
            runs.append(gain)
            return {code: 3e-9 + code / dtc.FULL_CODE * scale(gain) for code in dtc.INL_CODES}, 1e-3

        with mock.patch.object(dtc, "fullscales", side_effect=fake), \
                mock.patch.object(dtc, "inl_run", side_effect=fake_inl), \
                mock.patch.dict("os.environ", {"SIGNOFF_CORNER": corner}):
            found = bench.inl_measurement(Path("unused"), "header", "netlist", 1.8)
        return found["preset"], calls, runs

    def crossing(self, scale):
        bench = bench_module()
        return bench.span_crossing({GUESS - 12: scale(GUESS - 12), GUESS + 12: scale(GUESS + 12)}, TARGET)

    def test_a_crossing_near_a_code_has_that_code_measured_alone(self):
        # the nominal curve scaled so that the target falls 0.1 code above code 100
        def scale(gain):
            return nominal(gain) * TARGET / float(np.exp(np.interp(100.1, np.arange(512), np.log(nominal(np.arange(512))))))

        result, calls, runs = self.search(scale)
        self.assertAlmostEqual(self.crossing(scale), 100.1, places=3)
        self.assertEqual(calls, [[GUESS - 12, GUESS + 12], [100]])
        self.assertEqual(runs, [100])
        self.assertEqual(result["gain"], closest(scale))
        self.assertAlmostEqual(result["fullscale_s"], scale(100))

    def test_a_crossing_mid_code_has_its_pair_measured(self):
        def scale(gain):
            return nominal(gain) * TARGET / float(np.exp(np.interp(100.5, np.arange(512), np.log(nominal(np.arange(512))))))

        result, calls, runs = self.search(scale)
        self.assertEqual(len(calls), 2)
        self.assertEqual(calls[1], [100, 101])
        self.assertEqual(runs, [result["gain"]])
        self.assertEqual(result["gain"], closest(scale))

    def test_scaled_and_tilted_samples_find_the_closest_code(self):
        for factor, tilt, seed in ((0.94, 0.0004, 1), (1.07, -0.0003, 2), (1.0, 0.0, 3), (0.88, -0.0002, 4),
                                   (0.92, 0.0, 9), (1.05, -0.0004, 10), (1.15, -0.0003, 12), (1.12, 0.0003, 5),
                                   (0.85, 0.0003, 11)):
            scale = sample(factor, tilt, seed)
            result, calls, runs = self.search(scale)
            self.assertEqual(result["gain"], closest(scale), (factor, tilt))
            self.assertEqual(runs, [result["gain"]])
            self.assertAlmostEqual(result["fullscale_s"], scale(result["gain"]))

    def test_a_wrong_prediction_is_caught_by_its_own_full_scale(self):
        # the span predicts the target right on one code, whose own full scale sits 0.6 % high, about one
        # and a half one-code steps, so the code below it is the closest
        code = GUESS + 1

        def scale(gain):
            level = float(np.exp(np.interp(code, np.arange(512), np.log(nominal(np.arange(512))))))
            return nominal(gain) * TARGET / level * (1.006 if gain == code else 1.0)

        result, calls, runs = self.search(scale)
        self.assertAlmostEqual(self.crossing(scale), code, places=3)
        self.assertEqual(closest(scale), code - 1)
        self.assertEqual(runs, [code - 1])
        self.assertEqual(calls[1:], [[code], [code - 1]])
        self.assertEqual(result["gain"], code - 1)
        self.assertAlmostEqual(result["fullscale_s"], scale(code - 1))

    def test_a_close_prediction_is_kept_after_its_neighbour_is_measured(self):
        # the predicted code sits 0.16 % high, about 0.4 of a step: its neighbour is measured and lies further off
        code = GUESS + 1

        def scale(gain):
            level = float(np.exp(np.interp(code, np.arange(512), np.log(nominal(np.arange(512))))))
            return nominal(gain) * TARGET / level * (1.0016 if gain == code else 1.0)

        result, calls, runs = self.search(scale)
        self.assertEqual(closest(scale), code)
        self.assertEqual(runs, [code])
        self.assertEqual(calls[1:], [[code], [code - 1]])
        self.assertEqual(result["gain"], code)

    def test_the_span_moves_with_the_corner(self):
        bench = bench_module()
        for corner, shift in (("ss", bench.CORNER_SHIFT["ss"]), ("ff", bench.CORNER_SHIFT["ff"]), ("tt", 0)):
            _, calls, _ = self.search(sample(1.0, 0.0, 3), corner)
            self.assertEqual(calls[0], [GUESS + shift - 12, GUESS + shift + 12], corner)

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

    def test_window_is_the_pair_round_the_crossing(self):
        bench = bench_module()
        self.assertEqual(bench.search_window(101.5), [101, 102])
        self.assertEqual(bench.search_window(101.35), [101, 102])
        self.assertEqual(bench.search_window(101.65), [101, 102])

    def test_window_stays_inside_the_codes(self):
        bench = bench_module()
        self.assertEqual(bench.search_window(0.1), [0, 1])
        self.assertEqual(bench.search_window(510.9, 511), [510, 511])

    def test_slope_a_code_follows_the_shape(self):
        bench = bench_module()
        scales = {90: nominal(90), 114: nominal(114)}
        _, per_code = bench.span_fit(scales, nominal(100))
        expected = float(np.log(nominal(101) / nominal(99)) / 2)
        self.assertAlmostEqual(per_code, expected, delta=0.01 * expected)

    def test_code_offset_has_the_target_side_and_size(self):
        bench = bench_module()
        self.assertAlmostEqual(bench.code_offset(1.0e-9, 1.0e-9 * np.exp(0.008), 0.004), 2.0)
        self.assertAlmostEqual(bench.code_offset(1.0e-9, 1.0e-9 * np.exp(-0.002), 0.004), -0.5)
        with self.assertRaises(measure.MeasurementError):
            bench.code_offset(0.0, 1e-9, 0.004)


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
