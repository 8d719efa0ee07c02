import unittest

import numpy as np

from venfracsynth.charge import net_charge, zero_offset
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


if __name__ == "__main__":
    unittest.main()
