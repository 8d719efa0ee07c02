import unittest

import numpy as np

from venfracsynth import counting
from venfracsynth.measure import MeasurementError


class ClockCounts(unittest.TestCase):
    def setUp(self):
        self.clock = np.arange(0.5e-9, 100.5e-9, 1e-9)

    def test_known_counts(self):
        counts = counting.clock_counts(self.clock, [3.2e-9, 11.2e-9, 20.2e-9, 36.2e-9])
        self.assertEqual(list(counts), [8, 9, 16])

    def test_edge_on_a_marker_belongs_to_the_interval_it_ends(self):
        counts = counting.clock_counts(self.clock, [2.5e-9, 10.5e-9, 19.5e-9])
        self.assertEqual(list(counts), [8, 9])

    def test_swapped_arguments_fail(self):
        with self.assertRaises(MeasurementError):
            counting.clock_counts([3.2e-9, 11.2e-9, 20.2e-9], self.clock)

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasurementError):
            counting.clock_counts(self.clock, [3.2e-9])
        with self.assertRaises(MeasurementError):
            counting.clock_counts(self.clock, [11.2e-9, 3.2e-9])
        with self.assertRaises(MeasurementError):
            counting.clock_counts(self.clock, [3.2e-9, np.nan])
        with self.assertRaises(MeasurementError):
            counting.clock_counts(self.clock[:10], [3.2e-9, 20.2e-9])
        with self.assertRaises(MeasurementError):
            counting.clock_counts([], [3.2e-9, 20.2e-9])


class LatestBefore(unittest.TestCase):
    def test_known_delays(self):
        delays = counting.latest_before([0.0, 1e-9, 2e-9, 3e-9], [1.3e-9, 2.25e-9, 3.7e-9])
        np.testing.assert_allclose(delays, [0.3e-9, 0.25e-9, 0.7e-9], rtol=1e-9)

    def test_simultaneous_edge_is_not_its_own_cause(self):
        delays = counting.latest_before([0.0, 1e-9, 2e-9], [2e-9])
        np.testing.assert_allclose(delays, [1e-9], rtol=1e-9)

    def test_swapped_arguments_fail(self):
        with self.assertRaises(MeasurementError):
            counting.latest_before([1.3e-9, 2.25e-9], [0.0, 1e-9, 2e-9])

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasurementError):
            counting.latest_before([], [1e-9])
        with self.assertRaises(MeasurementError):
            counting.latest_before([0.0, 1e-9], [])
        with self.assertRaises(MeasurementError):
            counting.latest_before([1e-9, 0.0], [2e-9])
        with self.assertRaises(MeasurementError):
            counting.latest_before([0.0, np.inf], [2e-9])


class LogicLevels(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 10e-9, 1001)
        self.value = np.where(self.time < 5e-9, 0.0, 1.8)
        self.value[(self.time >= 4.9e-9) & (self.time < 5.1e-9)] = 0.9

    def test_known_levels(self):
        levels = counting.logic_levels(self.time, self.value, [1e-9, 4.8e-9, 5.2e-9, 9e-9], 1.8)
        self.assertEqual(list(levels), [False, False, True, True])

    def test_inverted_signal_reads_inverted(self):
        levels = counting.logic_levels(self.time, 1.8 - self.value, [1e-9, 9e-9], 1.8)
        self.assertEqual(list(levels), [True, False])

    def test_level_during_a_change_fails(self):
        with self.assertRaises(MeasurementError):
            counting.logic_levels(self.time, self.value, [5e-9], 1.8)

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasurementError):
            counting.logic_levels(self.time, self.value, [11e-9], 1.8)
        with self.assertRaises(MeasurementError):
            counting.logic_levels(self.time, self.value[:-1], [1e-9], 1.8)
        with self.assertRaises(MeasurementError):
            counting.logic_levels(self.time, np.where(self.time > 8e-9, np.nan, self.value), [1e-9], 1.8)
        with self.assertRaises(MeasurementError):
            counting.logic_levels(self.time, self.value, [], 1.8)
        with self.assertRaises(MeasurementError):
            counting.logic_levels(self.time, self.value, [1e-9], 0.0)


if __name__ == "__main__":
    unittest.main()
