import unittest

import numpy as np

from venfracsynth.measure import (
    MeasurementError,
    control_steps,
    correction_agrees,
    crossings,
    duty_cycle,
    frequency,
    inl_lsb,
    lock_state,
    phase_errors,
    worst,
)


def clock(period, duty, cycles, edge=20e-12, skip=(), stop_high_after=None):
    """Piecewise-linear clock whose level-0.5 crossings fall exactly at k*period and k*period + duty*period."""
    points = [(-period / 2, 0.0)]
    for k in range(cycles):
        if k in skip:
            continue
        rise = k * period
        fall = rise + duty * period
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, 1.0)]
        if stop_high_after is not None and k >= stop_high_after:
            points.append((cycles * period, 1.0))
            break
        points += [(fall - edge / 2, 1.0), (fall + edge / 2, 0.0)]
    else:
        points.append((cycles * period, 0.0))
    time, value = zip(*points)
    return np.array(time), np.array(value)


class Crossings(unittest.TestCase):
    def test_rise_and_fall_times(self):
        time, value = clock(1e-9, 0.25, 4)
        np.testing.assert_allclose(crossings(time, value, 0.5, "rise"), [0, 1e-9, 2e-9, 3e-9], atol=1e-18)
        np.testing.assert_allclose(crossings(time, value, 0.5, "fall"), [0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9], atol=1e-18)

    def test_unknown_edge_raises(self):
        time, value = clock(1e-9, 0.5, 4)
        with self.assertRaises(MeasurementError):
            crossings(time, value, 0.5, "both")


class Frequency(unittest.TestCase):
    def test_sine(self):
        time = np.linspace(0, 200e-9, 20001)
        value = 0.9 + 0.9 * np.sin(2 * np.pi * 123e6 * time)
        self.assertAlmostEqual(frequency(time, value, 0.9) / 123e6, 1.0, places=6)

    def test_start_drops_early_edges(self):
        slow_time, slow_value = clock(2e-9, 0.5, 10)
        fast_time, fast_value = clock(1e-9, 0.5, 20)
        time = np.concatenate([slow_time, fast_time[1:] + 20e-9 + 1e-9])
        value = np.concatenate([slow_value, fast_value[1:]])
        self.assertAlmostEqual(frequency(time, value, 0.5, start=20.5e-9) / 1e9, 1.0, places=9)

    def test_one_edge_raises(self):
        with self.assertRaises(MeasurementError):
            frequency([0, 1e-9, 2e-9], [0, 1, 1], 0.5)


class DutyCycle(unittest.TestCase):
    def test_47_percent(self):
        time, value = clock(1.25e-9, 0.47, 40)
        self.assertAlmostEqual(duty_cycle(time, value, 0.5), 47.0, places=6)

    def test_53_percent(self):
        time, value = clock(1.25e-9, 0.53, 40)
        self.assertAlmostEqual(duty_cycle(time, value, 0.5), 53.0, places=6)

    def test_inverted_clock_reads_the_complement(self):
        time, value = clock(1.25e-9, 0.47, 40)
        self.assertAlmostEqual(duty_cycle(time, 1.0 - value, 0.5), 53.0, places=6)

    def test_divide_by_two_or_three_periods_pass(self):
        points = [(-1e-9, 0.0)]
        start = 0.0
        for period in [2e-9, 3e-9, 2e-9, 2e-9, 3e-9, 2e-9, 2e-9]:
            points += [(start, 0.0), (start + 10e-12, 1.0), (start + period / 2, 1.0), (start + period / 2 + 10e-12, 0.0)]
            start += period
        points += [(start, 0.0), (start + 10e-12, 1.0)]
        time, value = map(np.array, zip(*points))
        self.assertAlmostEqual(duty_cycle(time, value, 0.5), 50.0, places=6)

    def test_missing_pulse_raises(self):
        time, value = clock(1e-9, 0.5, 20, skip={10})
        with self.assertRaises(MeasurementError):
            duty_cycle(time, value, 0.5)

    def test_period_with_no_falling_edge_raises(self):
        time, value = clock(1e-9, 0.5, 20, stop_high_after=12)
        with self.assertRaises(MeasurementError):
            duty_cycle(time, value, 0.5)


class PhaseErrors(unittest.TestCase):
    reference = np.arange(10) * 20e-9

    def test_late_feedback_is_positive(self):
        errors = phase_errors(self.reference, self.reference + 15e-12)
        np.testing.assert_allclose(errors, 15e-12, rtol=1e-6)

    def test_early_feedback_is_negative(self):
        errors = phase_errors(self.reference, self.reference - 40e-12)
        np.testing.assert_allclose(errors, -40e-12, rtol=1e-6)

    def test_nearest_edge_is_used(self):
        errors = phase_errors(self.reference, [20e-9 + 9e-9, 60e-9 - 9e-9])
        np.testing.assert_allclose(errors, [9e-9, -9e-9], rtol=1e-9)

    def test_single_reference_edge(self):
        np.testing.assert_allclose(phase_errors([5e-9], [5.1e-9]), [0.1e-9], rtol=1e-9)


class Inl(unittest.TestCase):
    def test_sine_bow(self):
        code = np.arange(256)
        lsb = 5e-12
        delays = 300e-12 + lsb * code + 1.5 * lsb * np.sin(np.pi * code / 255)
        inl, measured_lsb = inl_lsb(delays)
        self.assertAlmostEqual(measured_lsb / lsb, 1.0, places=9)
        self.assertAlmostEqual(worst(inl), 1.5, places=3)
        self.assertAlmostEqual(inl[0], 0.0, places=9)
        self.assertAlmostEqual(inl[-1], 0.0, places=9)

    def test_negative_bow(self):
        code = np.arange(64)
        delays = 2e-12 * code - 0.8 * 2e-12 * np.sin(np.pi * code / 63)
        self.assertAlmostEqual(worst(inl_lsb(delays)[0]), -0.8, places=3)

    def test_falling_table_raises(self):
        with self.assertRaises(MeasurementError):
            inl_lsb([3e-12, 2e-12, 1e-12])


class Worst(unittest.TestCase):
    def test_negative_larger_second(self):
        self.assertEqual(worst([3, -5]), -5)

    def test_negative_larger_first(self):
        self.assertEqual(worst([-5, 3]), -5)

    def test_positive_larger_first(self):
        self.assertEqual(worst([5, -3]), 5)

    def test_positive_larger_second(self):
        self.assertEqual(worst([-3, 5]), 5)


class LockState(unittest.TestCase):
    period = 20e-9
    reference = np.arange(200) * 20e-9
    tolerance = 50e-12

    def test_locked(self):
        rng = np.random.default_rng(7)
        feedback = self.reference + 10e-12 + rng.uniform(-5e-12, 5e-12, self.reference.size)
        locked, mean_error, spread = lock_state(self.reference, feedback, 64, self.tolerance)
        self.assertTrue(locked)
        self.assertAlmostEqual(mean_error / 10e-12, 1.0, delta=0.1)
        self.assertLess(spread, 10e-12)
        self.assertGreater(spread, 5e-12)

    def test_late_feedback_gives_positive_mean(self):
        locked, mean_error, spread = lock_state(self.reference, self.reference + 20e-12, 64, self.tolerance)
        self.assertTrue(locked)
        self.assertAlmostEqual(mean_error / 20e-12, 1.0, places=6)
        self.assertAlmostEqual(spread, 0.0, places=18)

    def test_constant_offset_beyond_tolerance(self):
        locked, mean_error, _ = lock_state(self.reference, self.reference - 80e-12, 64, self.tolerance)
        self.assertFalse(locked)
        self.assertAlmostEqual(mean_error / -80e-12, 1.0, places=6)

    def test_drifting_error(self):
        drift = np.linspace(-100e-12, 40e-12, self.reference.size)
        locked, _, spread = lock_state(self.reference, self.reference + drift, 64, self.tolerance)
        self.assertFalse(locked)
        self.assertLess(np.max(np.abs(drift[-64:])), self.tolerance)
        self.assertAlmostEqual(spread / (140e-12 * 63 / 199), 1.0, places=6)

    def test_slow_drift_inside_the_settling_limit(self):
        drift = 5e-12 + 0.3e-12 * (np.arange(self.reference.size) - 199)
        locked, _, _ = lock_state(self.reference, self.reference + drift, 64, self.tolerance)
        self.assertTrue(locked)

    def test_missing_feedback_edge(self):
        feedback = np.delete(self.reference + 5e-12, 180)
        locked, mean_error, _ = lock_state(self.reference, feedback, 64, self.tolerance)
        self.assertFalse(locked)
        self.assertAlmostEqual(mean_error / 5e-12, 1.0, places=6)

    def test_extra_feedback_edge(self):
        feedback = np.sort(np.append(self.reference + 5e-12, self.reference[170] + 3e-9))
        locked, _, _ = lock_state(self.reference, feedback, 64, self.tolerance)
        self.assertFalse(locked)

    def test_slip_before_the_window_is_forgiven(self):
        feedback = np.delete(self.reference + 5e-12, 50)
        locked, _, _ = lock_state(self.reference, feedback, 64, self.tolerance)
        self.assertTrue(locked)

    def test_no_feedback_near_the_window(self):
        locked, mean_error, spread = lock_state(self.reference, self.reference[:100], 64, self.tolerance)
        self.assertFalse(locked)
        self.assertTrue(np.isnan(mean_error) and np.isnan(spread))

    def test_garbled_input_raises(self):
        feedback = self.reference + 5e-12
        cases = [
            ([], feedback, 64, self.tolerance),
            (self.reference, [], 64, self.tolerance),
            (np.append(self.reference, np.nan), feedback, 64, self.tolerance),
            (self.reference[::-1], feedback, 64, self.tolerance),
            (self.reference, feedback, 1, self.tolerance),
            (self.reference, feedback, 64.5, self.tolerance),
            (self.reference, feedback, 400, self.tolerance),
            (self.reference, feedback, 64, 0.0),
            (self.reference, feedback, 64, np.nan),
        ]
        for reference, fed, window, tolerance in cases:
            with self.subTest(window=window, tolerance=tolerance, size=len(reference)):
                with self.assertRaises(MeasurementError):
                    lock_state(reference, fed, window, tolerance)


class GarbledInput(unittest.TestCase):
    time, value = clock(1e-9, 0.5, 10)

    def check_waveform_functions(self, time, value):
        for function in (frequency, duty_cycle):
            with self.subTest(function=function.__name__):
                with self.assertRaises(MeasurementError):
                    function(time, value, 0.5)
        with self.assertRaises(MeasurementError):
            crossings(time, value, 0.5)

    def test_empty(self):
        self.check_waveform_functions([], [])

    def test_nan_value(self):
        value = self.value.copy()
        value[7] = np.nan
        self.check_waveform_functions(self.time, value)

    def test_nan_time(self):
        time = self.time.copy()
        time[7] = np.nan
        self.check_waveform_functions(time, self.value)

    def test_unequal_lengths(self):
        self.check_waveform_functions(self.time, self.value[:-1])

    def test_time_not_monotonic(self):
        time = self.time.copy()
        time[[5, 6]] = time[[6, 5]]
        self.check_waveform_functions(time, self.value)

    def test_edge_lists(self):
        reference = np.arange(5) * 1e-9
        for feedback in ([], [np.nan], [2e-9, 1e-9]):
            with self.subTest(feedback=feedback):
                with self.assertRaises(MeasurementError):
                    phase_errors(reference, feedback)
        with self.assertRaises(MeasurementError):
            phase_errors([], reference)
        with self.assertRaises(MeasurementError):
            phase_errors(reference[::-1], reference)

    def test_tables(self):
        for table in ([], [1e-12, 2e-12], [1e-12, np.nan, 3e-12]):
            with self.subTest(table=table):
                with self.assertRaises(MeasurementError):
                    inl_lsb(table)
        for values in ([], [1.0, np.nan]):
            with self.subTest(values=values):
                with self.assertRaises(MeasurementError):
                    worst(values)


if __name__ == "__main__":
    unittest.main()


class ControlSteps(unittest.TestCase):
    """vctrl with 800 MHz ripple of 3 mV, stepping by 20 mV per ns of error after each comparison."""

    period = 20e-9
    errors = np.array([100e-12, 60e-12, -40e-12, -120e-12, 10e-12])

    def waveform(self, gain=20e6):
        reference = 10e-9 + self.period * np.arange(self.errors.size)
        feedback = reference + self.errors
        time = np.linspace(0, reference[-1] + 10e-9, 40001)
        vctrl = 0.8 + 3e-3 * np.sin(2 * np.pi * 800e6 * time)
        for ref, fb, error in zip(reference, feedback, self.errors):
            vctrl = vctrl + gain * error * (time > max(ref, fb) + 0.2e-9)
        return time, vctrl, reference, feedback

    def test_steps_follow_the_error(self):
        time, vctrl, reference, feedback = self.waveform()
        errors, steps = control_steps(time, vctrl, reference, feedback, 0.5e-9, 1.25e-9)
        np.testing.assert_allclose(errors, self.errors, atol=1e-15)
        np.testing.assert_allclose(steps, 20e6 * self.errors, atol=0.2e-3)

    def test_agrees_when_late_raises(self):
        time, vctrl, reference, feedback = self.waveform()
        errors, steps = control_steps(time, vctrl, reference, feedback, 0.5e-9, 1.25e-9)
        self.assertEqual(correction_agrees(errors, steps, 30e-12), (True, 4))

    def test_reversed_pump_disagrees(self):
        time, vctrl, reference, feedback = self.waveform(gain=-20e6)
        errors, steps = control_steps(time, vctrl, reference, feedback, 0.5e-9, 1.25e-9)
        self.assertEqual(correction_agrees(errors, steps, 30e-12), (False, 4))

    def test_one_wrong_cycle_in_either_place_disagrees(self):
        errors = np.array([100e-12, -80e-12])
        self.assertFalse(correction_agrees(errors, np.array([2e-3, 1e-3]), 30e-12)[0])
        self.assertFalse(correction_agrees(errors, np.array([-2e-3, -1e-3]), 30e-12)[0])

    def test_small_errors_are_not_judged(self):
        self.assertEqual(correction_agrees(np.array([10e-12, -20e-12]), np.array([-1e-3, 1e-3]), 30e-12), (False, 0))

    def test_comparison_at_the_end_raises(self):
        time, vctrl, reference, feedback = self.waveform()
        with self.assertRaises(MeasurementError):
            control_steps(time[time < feedback[-1] + 1e-9], vctrl[time < feedback[-1] + 1e-9], reference, feedback,
                          0.5e-9, 1.25e-9)

    def test_missing_or_garbled_input_raises(self):
        time, vctrl, reference, feedback = self.waveform()
        with self.assertRaises(MeasurementError):
            control_steps(time, vctrl, reference, [], 0.5e-9, 1.25e-9)
        with self.assertRaises(MeasurementError):
            control_steps(time, vctrl[:-1], reference, feedback, 0.5e-9, 1.25e-9)
        with self.assertRaises(MeasurementError):
            correction_agrees(np.array([1e-10]), np.array([np.nan]), 30e-12)
        with self.assertRaises(MeasurementError):
            correction_agrees(np.array([1e-10, 2e-10]), np.array([1e-3]), 30e-12)
