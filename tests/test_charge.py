import unittest

import numpy as np

from venfracsynth.charge import net_charge, pulse_train, pwl, steps, zero_offset
from venfracsynth.measure import MeasurementError


class NetCharge(unittest.TestCase):
    def test_rectangular_pulses(self):
        # 25 uA for 300 ps in each of three 20 ns cycles is 22.5 fC
        time = np.arange(0, 60e-9, 1e-12)
        current = np.where((time % 20e-9) < 300e-12, 25e-6, 0.0)
        self.assertAlmostEqual(net_charge(time, current, 0.0, 59e-9) * 1e15, 22.5, delta=0.05)

    def test_sign_follows_current(self):
        time = np.linspace(0, 10e-9, 101)
        down = np.where(time < 5e-9, -4e-6, 0.0)
        self.assertLess(net_charge(time, down, 0.0, 10e-9), 0)
        self.assertAlmostEqual(net_charge(time, -down, 0.0, 10e-9), -net_charge(time, down, 0.0, 10e-9))

    def test_window_ends_are_interpolated(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        ramp = time.copy()
        self.assertAlmostEqual(net_charge(time, ramp, 0.5, 2.5), (2.5 ** 2 - 0.5 ** 2) / 2)

    def test_only_the_window_counts(self):
        time = np.linspace(0, 4.0, 401)
        current = np.where(time < 2.0, 1.0, 3.0)
        self.assertAlmostEqual(net_charge(time, current, 2.5, 3.5), 3.0, places=6)
        self.assertAlmostEqual(net_charge(time, current, 0.5, 1.5), 1.0, places=6)

    def test_bad_input_fails(self):
        time = np.linspace(0, 1.0, 11)
        current = np.ones(11)
        with self.assertRaises(MeasurementError):
            net_charge(time, current, 0.8, 0.2)
        with self.assertRaises(MeasurementError):
            net_charge(time, current, 0.5, 1.5)
        with self.assertRaises(MeasurementError):
            net_charge(time, current[:-1], 0.1, 0.9)
        with self.assertRaises(MeasurementError):
            net_charge(time, np.where(time > 0.5, np.nan, 1.0), 0.1, 0.9)
        with self.assertRaises(MeasurementError):
            net_charge(time[::-1], current, 0.1, 0.9)
        with self.assertRaises(MeasurementError):
            net_charge([], [], 0.0, 1.0)


class ZeroOffset(unittest.TestCase):
    def test_known_line(self):
        offsets = np.array([-40e-12, 0.0, 40e-12])
        charges = 25e-6 * (offsets - 12e-12)
        root, slope = zero_offset(offsets, charges)
        self.assertAlmostEqual(root * 1e12, 12.0, places=6)
        self.assertAlmostEqual(slope * 1e6, 25.0, places=6)

    def test_sign_of_root(self):
        offsets = [-40e-12, 0.0, 40e-12]
        early = [25e-6 * (x + 30e-12) for x in offsets]
        late = [25e-6 * (x - 30e-12) for x in offsets]
        self.assertAlmostEqual(zero_offset(offsets, early)[0] * 1e12, -30.0, places=6)
        self.assertAlmostEqual(zero_offset(offsets, late)[0] * 1e12, 30.0, places=6)

    def test_order_does_not_matter(self):
        offsets = [-40e-12, 0.0, 40e-12]
        charges = [50e-6 * (x - 7e-12) for x in offsets]
        forward = zero_offset(offsets, charges)
        backward = zero_offset(offsets[::-1], charges[::-1])
        self.assertAlmostEqual(forward[0], backward[0])
        self.assertAlmostEqual(forward[1], backward[1])

    def test_bad_input_fails(self):
        with self.assertRaises(MeasurementError):
            zero_offset([0.0], [1e-15])
        with self.assertRaises(MeasurementError):
            zero_offset([1e-12, 1e-12], [1e-15, 2e-15])
        with self.assertRaises(MeasurementError):
            zero_offset([0.0, 1e-12], [1e-15, 1e-15])
        with self.assertRaises(MeasurementError):
            zero_offset([0.0, 1e-12], [1e-15, float("nan")])
        with self.assertRaises(MeasurementError):
            zero_offset([0.0, 1e-12, 2e-12], [1e-15, 2e-15])


def level_at(points, when):
    times, values = zip(*points)
    return float(np.interp(when, times, values))


class PulseTrain(unittest.TestCase):
    def test_edges_fall_where_asked(self):
        # a late second pulse: its mid-swing rise sits 40 ps after its start plus half the ramp
        points = pulse_train([1e-9, 21.04e-9], 10e-9, 100e-12, 1.8)
        times = np.linspace(0, 32e-9, 320001)
        wave = np.array([level_at(points, t) for t in times])
        rising = times[1:][(wave[:-1] < 0.9) & (wave[1:] >= 0.9)]
        falling = times[1:][(wave[:-1] >= 0.9) & (wave[1:] < 0.9)]
        np.testing.assert_allclose(rising * 1e9, [1.05, 21.09], atol=1e-4)
        np.testing.assert_allclose(falling * 1e9, [11.05, 31.09], atol=1e-4)

    def test_level_and_rest(self):
        points = pulse_train([2e-9], 5e-9, 100e-12, 1.71)
        self.assertAlmostEqual(level_at(points, 4e-9), 1.71)
        self.assertAlmostEqual(level_at(points, 1e-9), 0.0)
        self.assertAlmostEqual(level_at(points, 8e-9), 0.0)
        self.assertEqual(points[0], (0.0, 0.0))

    def test_bad_trains_fail(self):
        with self.assertRaises(MeasurementError):
            pulse_train([1e-9, 5e-9], 10e-9, 100e-12, 1.8)
        with self.assertRaises(MeasurementError):
            pulse_train([5e-9, 1e-9], 1e-9, 100e-12, 1.8)
        with self.assertRaises(MeasurementError):
            pulse_train([1e-9], 50e-12, 100e-12, 1.8)
        with self.assertRaises(MeasurementError):
            pulse_train([], 10e-9, 100e-12, 1.8)
        with self.assertRaises(MeasurementError):
            pulse_train([-1e-9], 10e-9, 100e-12, 1.8)
        with self.assertRaises(MeasurementError):
            pulse_train([float("nan")], 10e-9, 100e-12, 1.8)


class Steps(unittest.TestCase):
    def test_levels_between_steps(self):
        points = steps([0.5, 1.3, 0.9], [23e-9, 43e-9], 1e-9)
        self.assertAlmostEqual(level_at(points, 10e-9), 0.5)
        self.assertAlmostEqual(level_at(points, 23.5e-9), 0.9)
        self.assertAlmostEqual(level_at(points, 30e-9), 1.3)
        self.assertAlmostEqual(level_at(points, 60e-9), 0.9)

    def test_a_falling_step(self):
        points = steps([1.8, 0.0], [5e-9], 100e-12)
        self.assertAlmostEqual(level_at(points, 4.9e-9), 1.8)
        self.assertAlmostEqual(level_at(points, 5.2e-9), 0.0)

    def test_bad_steps_fail(self):
        with self.assertRaises(MeasurementError):
            steps([0.5, 1.3], [], 1e-9)
        with self.assertRaises(MeasurementError):
            steps([0.5, 1.3, 0.9], [20e-9, 20.5e-9], 1e-9)
        with self.assertRaises(MeasurementError):
            steps([0.5, 1.3], [0.0], 1e-9)
        with self.assertRaises(MeasurementError):
            steps([0.5, float("inf")], [5e-9], 1e-9)


class Pwl(unittest.TestCase):
    def test_text_keeps_sub_picosecond_times(self):
        text = pwl([(0.0, 0.0), (740.0412e-9, 0.0), (740.1412e-9, 1.8)])
        self.assertEqual(text, "pwl(0 0 7.400412e-07 0 7.401412e-07 1.8)")

if __name__ == "__main__":
    unittest.main()
