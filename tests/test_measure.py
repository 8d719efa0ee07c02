import unittest

import numpy as np

from venfracsynth.measure import (
    MeasurementError,
    control_steps,
    correction_agrees,
    correlated_part,
    crossings,
    cycle_frequencies,
    duty_cycle,
    frequency,
    highpassed,
    inl_lsb,
    lock_state,
    model_error_pct,
    phase_errors,
    repeat_difference,
    sign_agreement,
    step_settled,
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


class CycleFrequencies(unittest.TestCase):
    """A clock at 799 MHz that steps to 791 MHz, marked every 16 edges with a delay after the edge."""

    def setUp(self):
        periods = np.concatenate([np.full(80, 1 / 799e6), np.full(80, 1 / 791e6)])
        self.clock = np.concatenate([[0.0], np.cumsum(periods)])
        self.marker = self.clock[::16][:10] + 0.4e-9

    def test_known_frequencies(self):
        measured = cycle_frequencies(self.clock, self.marker)
        expected = np.array([799e6] * 5 + [791e6] * 4)
        np.testing.assert_allclose(measured, expected, rtol=1e-9)

    def test_marker_delay_drops_out(self):
        later = cycle_frequencies(self.clock, self.marker + 0.5e-9)
        np.testing.assert_allclose(later, cycle_frequencies(self.clock, self.marker), rtol=1e-9)

    def test_fifteen_and_sixteen_edge_cycles(self):
        clock = np.arange(200) / 800e6
        marker = clock[[0, 15, 31, 46, 62]] + 0.1e-9
        np.testing.assert_allclose(cycle_frequencies(clock, marker), 800e6, rtol=1e-9)

    def test_missing_or_garbled_input_raises(self):
        cases = [
            (self.clock, self.marker[:1]),
            (self.clock, np.concatenate([[-1e-9], self.marker])),
            (self.clock, [self.marker[0], self.marker[0] + 0.1e-9]),
            (self.clock[::-1], self.marker),
            ([], self.marker),
            (self.clock, np.append(self.marker, np.nan)),
        ]
        for clock, marker in cases:
            with self.subTest(marker=len(marker)):
                with self.assertRaises(MeasurementError):
                    cycle_frequencies(clock, marker)


class SignAgreement(unittest.TestCase):
    errors = np.array([-40e-12, 25e-12, -5e-12, 8e-12, 300e-12, -12e-12])

    def test_early_reads_one(self):
        signs = np.array([1, 0, 0, 1, 0, 1])
        self.assertEqual(sign_agreement(self.errors, signs, 10e-12), (True, 4, 0))

    def test_swapped_sign_fails_every_judged_cycle(self):
        signs = np.array([0, 1, 1, 0, 1, 0])
        self.assertEqual(sign_agreement(self.errors, signs, 10e-12), (False, 4, 4))

    def test_one_wrong_cycle_in_either_place(self):
        self.assertEqual(sign_agreement([-40e-12, 30e-12], [0, 0], 10e-12), (False, 2, 1))
        self.assertEqual(sign_agreement([-40e-12, 30e-12], [1, 1], 10e-12), (False, 2, 1))

    def test_small_errors_are_not_judged(self):
        self.assertEqual(sign_agreement([5e-12, -9e-12], [1, 0], 10e-12), (False, 0, 0))

    def test_garbled_input_raises(self):
        for errors, signs in (([], []), ([1e-11], [2]), ([1e-11, 2e-11], [1]), ([np.nan], [1])):
            with self.subTest(errors=errors, signs=signs):
                with self.assertRaises(MeasurementError):
                    sign_agreement(errors, signs, 10e-12)


class ModelError(unittest.TestCase):
    step = -8e6

    def test_largest_difference_over_the_step(self):
        measured = np.array([799e6, 795e6, 792e6, 791e6])
        model = np.array([799e6, 796e6, 791.6e6, 791e6])
        self.assertAlmostEqual(model_error_pct(measured, model, self.step), 12.5, places=9)

    def test_worst_in_either_order(self):
        first = model_error_pct([1e6, 0.0], [0.0, 0.0], 8e6)
        second = model_error_pct([0.0, -1.6e6], [0.0, 0.0], 8e6)
        self.assertAlmostEqual(first, 12.5, places=9)
        self.assertAlmostEqual(second, 20.0, places=9)
        self.assertAlmostEqual(model_error_pct([1e6, -1.6e6], [0.0, 0.0], 8e6), 20.0, places=9)
        self.assertAlmostEqual(model_error_pct([-1.6e6, 1e6], [0.0, 0.0], 8e6), 20.0, places=9)

    def test_garbled_input_raises(self):
        cases = [([], [], 8e6), ([1.0], [1.0, 2.0], 8e6), ([np.nan], [1.0], 8e6), ([1.0], [1.0], 0.0)]
        for measured, model, step in cases:
            with self.subTest(measured=measured, model=model, step=step):
                with self.assertRaises(MeasurementError):
                    model_error_pct(measured, model, step)


class StepSettled(unittest.TestCase):
    target = 791e6
    step = -8e6

    def test_mean_inside_the_tolerance(self):
        record = np.array([799e6, 792e6, 790e6, 791.3e6, 790.6e6, 791.2e6])
        settled, share = step_settled(record, self.target, self.step, 3, 0.05)
        self.assertTrue(settled)
        self.assertAlmostEqual(share, 0.1e6 / 3 / 8e6, places=9)

    def test_one_jittery_cycle_does_not_decide(self):
        record = np.array([791.8e6, 790.5e6, 790.9e6, 790.8e6])
        self.assertTrue(step_settled(record, self.target, self.step, 4, 0.05)[0])

    def test_undershoot_has_not_settled(self):
        record = self.target - 0.6e6 + 0.2e6 * (-1.0) ** np.arange(20)
        settled, share = step_settled(record, self.target, self.step, 8, 0.05)
        self.assertFalse(settled)
        self.assertAlmostEqual(share, -0.075, places=9)

    def test_sign_of_the_departure(self):
        self.assertAlmostEqual(step_settled([792e6, 792e6], self.target, self.step, 2, 0.05)[1], 0.125)
        self.assertAlmostEqual(step_settled([790e6, 790e6], self.target, self.step, 2, 0.05)[1], -0.125)

    def test_garbled_input_raises(self):
        for record, cycles in (([791e6], 2), ([np.nan, 791e6], 2), ([791e6, 791e6], 0), ([791e6], 1.5)):
            with self.subTest(record=record, cycles=cycles):
                with self.assertRaises(MeasurementError):
                    step_settled(record, self.target, self.step, cycles, 0.05)


class Highpassed(unittest.TestCase):
    def test_step_decays_by_a_quarter_each_edge(self):
        codes = np.array([128, 128, 136, 136, 136, 136, 136, 128])
        np.testing.assert_array_equal(highpassed(codes), [0, 0, 8, 6, 5, 4, 3, -5])

    def test_negative_values_round_down(self):
        codes = np.array([128, 120, 120, 120])
        np.testing.assert_array_equal(highpassed(codes), [0, -8, -6, -4])

    def test_garbled_input_raises(self):
        for codes in (np.array([], dtype=int), np.array([1.5, 2.0]), np.array([128, 256]), np.array([-1, 3])):
            with self.subTest(codes=codes):
                with self.assertRaises(MeasurementError):
                    highpassed(codes)


class CorrelatedPart(unittest.TestCase):
    """A 0.12 ps/code sawtooth under a trend, a mean and a known alternating remainder."""

    def setUp(self):
        cycle = np.arange(80)
        self.codes = (128 - 5 * cycle) % 256
        self.times = cycle * 20e-9
        self.remainder = 3e-12 * (-1.0) ** cycle

    def test_known_slope_and_spread(self):
        errors = -15e-12 + 0.12e-12 * self.codes + 0.5e-12 * cycle_trend(self.times) + self.remainder
        slope, spread, rms = correlated_part(errors, self.codes, self.times)
        self.assertAlmostEqual(slope / 0.12e-12, 1.0, delta=0.02)
        self.assertAlmostEqual(spread / (0.12e-12 * np.ptp(self.codes)), 1.0, delta=0.02)
        self.assertAlmostEqual(rms / 3e-12, 1.0, delta=0.05)

    def test_negative_slope(self):
        errors = -0.2e-12 * self.codes + self.remainder
        slope, spread, _ = correlated_part(errors, self.codes)
        self.assertAlmostEqual(slope / -0.2e-12, 1.0, delta=0.02)
        self.assertAlmostEqual(spread / (0.2e-12 * np.ptp(self.codes)), 1.0, delta=0.02)

    def test_uncorrelated_record(self):
        _, spread, rms = correlated_part(self.remainder, self.codes, self.times)
        self.assertLess(spread, 1e-12)
        self.assertAlmostEqual(rms / 3e-12, 1.0, delta=0.05)

    def test_garbled_input_raises(self):
        errors = self.remainder
        cases = [
            (errors[:3], self.codes[:3], None),
            (errors, self.codes[:-1], None),
            (errors, np.full(80, 128), None),
            (np.append(errors[:-1], np.nan), self.codes, None),
            (errors, self.codes, self.times[:-1]),
            (errors, self.times, self.times),
        ]
        for record, regressor, times in cases:
            with self.subTest(size=len(record)):
                with self.assertRaises(MeasurementError):
                    correlated_part(record, regressor, times)


class RepeatDifference(unittest.TestCase):
    """A 50-cycle sawtooth of 20 ps under an alternating 3 ps: the pattern repeats, the alternation does not."""

    cycle = np.arange(150)
    pattern = 20e-12 * (cycle % 50) / 49
    alternation = 3e-12 * (-1.0) ** (cycle // 50)

    def test_repeating_pattern_drops_out(self):
        self.assertAlmostEqual(repeat_difference(self.pattern, 50), 0.0, places=20)
        self.assertAlmostEqual(repeat_difference(self.pattern + self.alternation, 50) / 6e-12, 1.0, places=9)

    def test_step_from_cycle_to_cycle(self):
        steps = np.full(149, 20e-12 / 49)
        steps[49::50] = -20e-12
        expected = np.sqrt(np.mean(steps ** 2))
        self.assertAlmostEqual(repeat_difference(self.pattern, 1) / expected, 1.0, places=9)

    def test_garbled_input_raises(self):
        for record, lag in ((self.pattern[:51], 50), (self.pattern, 0), (self.pattern, 1.5), ([np.nan] * 5, 1)):
            with self.subTest(size=len(record), lag=lag):
                with self.assertRaises(MeasurementError):
                    repeat_difference(record, lag)


def cycle_trend(times):
    return (times - times.mean()) / np.ptp(times)


if __name__ == "__main__":
    unittest.main()
