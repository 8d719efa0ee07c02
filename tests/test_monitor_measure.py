import unittest

from venfracsynth.measure import MeasurementError, monitor_code, monitor_duty_pct, monitor_flag


class MonitorReading(unittest.TestCase):
    def test_swapped_reading_of_47_percent(self):
        self.assertEqual(monitor_code(26, 38), 52)
        self.assertAlmostEqual(monitor_duty_pct(52), 47.0)

    def test_order_of_the_searches_matters(self):
        # the mirror reading of the same two searches is 53 %
        self.assertEqual(monitor_code(38, 26), 76)
        self.assertAlmostEqual(monitor_duty_pct(76), 53.0)

    def test_equal_searches_read_50_percent(self):
        self.assertEqual(monitor_code(31, 31), 64)
        self.assertAlmostEqual(monitor_duty_pct(64), 50.0)

    def test_step_is_a_quarter_percent(self):
        self.assertAlmostEqual(monitor_duty_pct(65) - monitor_duty_pct(64), 0.25)
        self.assertAlmostEqual(monitor_duty_pct(1), 34.25)
        self.assertAlmostEqual(monitor_duty_pct(127), 65.75)

    def test_out_of_range_or_garbled_searches_fail(self):
        for first, second in [(64, 0), (0, -1), (1.0, 2), (True, 3), ("26", 38), (None, 38)]:
            with self.subTest(first=first, second=second), self.assertRaises(MeasurementError):
                monitor_code(first, second)

    def test_out_of_range_or_garbled_codes_fail(self):
        for code in (0, 128, -5, 52.0, False, "52"):
            with self.subTest(code=code), self.assertRaises(MeasurementError):
                monitor_duty_pct(code)


class MonitorFlag(unittest.TestCase):
    def test_window_ends_are_inside(self):
        self.assertFalse(monitor_flag(48, 48, 80))
        self.assertFalse(monitor_flag(80, 48, 80))
        self.assertFalse(monitor_flag(64, 48, 80))

    def test_outside_both_ways(self):
        self.assertTrue(monitor_flag(47, 48, 80))
        self.assertTrue(monitor_flag(81, 48, 80))

    def test_default_window_is_46_to_54_percent(self):
        self.assertAlmostEqual(monitor_duty_pct(48), 46.0)
        self.assertAlmostEqual(monitor_duty_pct(80), 54.0)

    def test_reversed_or_garbled_window_fails(self):
        for arguments in [(64, 80, 48), (64, 48.0, 80), (64, 48, 128), (None, 48, 80)]:
            with self.subTest(arguments=arguments), self.assertRaises(MeasurementError):
                monitor_flag(*arguments)


if __name__ == "__main__":
    unittest.main()
