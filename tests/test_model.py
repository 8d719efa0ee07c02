import math
import os
import subprocess
import sys
import unittest
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp

from tests.bench_inputs import ROOT, BenchInputs
from venfracsynth import accumulator, jitter, model, params

CASES = Path(__file__).resolve().parent / "cases"


def synthetic_params():
    """tt-like parameters of round values, not a measured corner."""
    bands = []
    for band in range(16):
        low = 260e6 * 1.085**band
        bands.append({"vctrl": [0.5, 0.9, 1.3], "freq_hz": [low, low * 1.094, low * 1.18]})
    return {
        "corner": "tt", "vdd": 1.8, "fref_hz": 50e6, "bands": bands,
        "icp_a": 50e-6, "icp_code": 2, "pump_offset_s": 4e-12,
        "r_ohm": 14e3, "c1_f": 35e-12, "c2_f": 1.75e-12, "vpreset_v": 0.885, "preset_ohm": 25e3,
        "pfd_reset_s": 200e-12,
        "dtc": {"gain_codes": [0, 128, 256, 384, 511], "fullscale_s": [0.85e-9, 1.5e-9, 2.5e-9, 3.8e-9, 5.6e-9],
                "preset_gain": 96, "lsb_s": 4.9e-12, "inl_lsb": [0.0] * 256, "base_delay_s": 2.2e-9},
        "sense": {"offset_s": 2e-12, "trim_step_s": 1.1e-12, "clk_to_sign_s": 0.86e-9},
    }


def integrate(plant, current, cycles, v2, v1, preset=False):
    """Brute-force divider edge: the filter and oscillator equations stepped by a stiff solver."""
    a, b, c = plant.curves[plant.band]
    resistance, c1, c2 = plant.resistance, plant.c1, plant.c2
    conductance = plant.preset_conductance if preset else 0.0

    def slope(time, state):
        top, bottom, _ = state
        into = current(time) + conductance * (plant.vpreset - top)
        return [(into - (top - bottom) / resistance) / c2, (top - bottom) / resistance / c1, a + b * top + c * top**2]

    def done(time, state):
        return state[2] - cycles
    done.terminal = True
    solution = solve_ivp(slope, [0, 100e-9], [v2, v1, 0.0], events=done, max_step=2e-12, rtol=1e-11, atol=1e-15)
    return solution.t_events[0][0], solution.y[0, -1]


class PlantDivider(unittest.TestCase):
    def setUp(self):
        self.plant = model.Plant(synthetic_params())
        self.plant.band = 12

    def test_constant_vctrl_counts_periods_of_the_band_curve(self):
        self.plant.start(0.0, 0.9)
        frequency = self.plant.frequency
        self.assertAlmostEqual(frequency / (260e6 * 1.085**12 * 1.094), 1, places=9)
        self.assertAlmostEqual(self.plant.next_div(16) * frequency, 16, places=9)
        self.assertAlmostEqual(self.plant.next_div(15) * frequency, 31, places=9)

    def test_pulse_and_filter_match_a_brute_force_solution(self):
        self.plant.start(0.0, 0.86, 0.85)
        self.plant.pulses = [(2e-9, 2.3e-9, 50e-6), (5e-9, 5.1e-9, -50e-6)]
        edge = self.plant.next_div(16)

        def current(time):
            return (50e-6 if 2e-9 <= time < 2.3e-9 else 0.0) - (50e-6 if 5e-9 <= time < 5.1e-9 else 0.0)
        expected, vctrl = integrate(self.plant, current, 16, 0.86, 0.85)
        self.assertLess(abs(edge - expected), 1e-16)
        self.assertAlmostEqual(self.plant.vctrl, vctrl, places=8)

    def test_preset_matches_a_brute_force_solution(self):
        self.plant.start(0.0, 0.5, 0.6)
        self.plant.preset = True
        edge = self.plant.next_div(16)
        expected, vctrl = integrate(self.plant, lambda time: 0.0, 16, 0.5, 0.6, preset=True)
        self.assertLess(abs(edge - expected), 1e-16)
        self.assertAlmostEqual(self.plant.vctrl, vctrl, places=8)

    def test_preset_settles_at_the_divider_voltage(self):
        self.plant.start(0.0, 1.2, 1.2)
        self.plant.preset = True
        for _ in range(2000):
            self.plant.next_div(16)
        self.assertAlmostEqual(self.plant.vctrl, 0.885, places=4)

    def test_drift_scales_every_band(self):
        self.plant.start(0.0, 0.9)
        before = self.plant.frequency
        self.plant.drift = 0.02
        self.assertAlmostEqual(self.plant.frequency / before, 1.02, places=12)
        self.assertAlmostEqual(self.plant.next_div(16) * before * 1.02, 16, places=9)


class PlantPump(unittest.TestCase):
    def setUp(self):
        self.plant = model.Plant(synthetic_params())
        self.plant.band = 12
        self.plant.start(0.0, 0.9)

    def charge_after(self, error):
        """vctrl change long after one comparison at the given fb - ref."""
        self.plant.compare(10e-9, 10e-9 + error)
        for _ in range(40):
            self.plant.next_div(16)
        return self.plant.vctrl - 0.9

    def test_late_fb_raises_vctrl_by_icp_times_error(self):
        total = 35e-12 + 1.75e-12
        self.assertAlmostEqual(self.charge_after(104e-12) * total / (50e-6 * 100e-12), 1, places=6)

    def test_early_fb_lowers_vctrl(self):
        total = 35e-12 + 1.75e-12
        self.assertAlmostEqual(self.charge_after(-196e-12) * total / (50e-6 * -200e-12), 1, places=6)

    def test_pump_code_scales_the_charge(self):
        self.plant.icp = 6
        total = 35e-12 + 1.75e-12
        self.assertAlmostEqual(self.charge_after(104e-12) * total / (100e-6 * 100e-12), 1, places=6)

    def test_hold_and_enable_stop_the_pump(self):
        self.plant.hold = True
        self.assertAlmostEqual(self.charge_after(500e-12), 0.0, places=12)
        self.plant.hold = False
        self.plant.enable = False
        self.assertAlmostEqual(self.charge_after(500e-12), 0.0, places=12)

    def test_charge_of_a_comparison_before_the_last_edge_is_kept(self):
        total = 35e-12 + 1.75e-12
        self.plant.start(30e-9, 0.9)
        self.plant.compare(1e-9, 1e-9 + 104e-12)
        for _ in range(40):
            self.plant.next_div(16)
        self.assertAlmostEqual((self.plant.vctrl - 0.9) * total / (50e-6 * 100e-12), 1, places=6)


class PlantChargeCurve(unittest.TestCase):
    def setUp(self):
        measured = synthetic_params()
        measured["pump_charge"] = {"offset_s": [-800e-12, -40e-12, 0.0, 40e-12, 800e-12],
                                   "charge_c": [-38e-15, -2.2e-15, -0.2e-15, 1.8e-15, 38e-15]}
        self.plant = model.Plant(measured)
        self.plant.band = 12
        self.plant.start(0.0, 0.9)

    def test_follows_the_points_and_extends_the_ends(self):
        self.assertAlmostEqual(self.plant.charge(-40e-12), -2.2e-15, delta=1e-21)
        self.assertAlmostEqual(self.plant.charge(20e-12), 0.8e-15, delta=1e-21)
        self.assertAlmostEqual(self.plant.charge(420e-12), 1.8e-15 + 0.5 * 36.2e-15, delta=1e-21)
        self.assertAlmostEqual(self.plant.charge(1600e-12), 38e-15 + 800 / 760 * 36.2e-15, delta=1e-21)
        self.assertAlmostEqual(self.plant.charge(-1600e-12), -38e-15 - 800 / 760 * 35.8e-15, delta=1e-21)

    def test_comparison_delivers_the_curve_charge(self):
        total = 35e-12 + 1.75e-12
        self.plant.compare(10e-9, 10e-9 + 420e-12)
        for _ in range(40):
            self.plant.next_div(16)
        self.assertAlmostEqual((self.plant.vctrl - 0.9) * total / (1.8e-15 + 0.5 * 36.2e-15), 1, places=6)


class PlantConverter(unittest.TestCase):
    def setUp(self):
        self.plant = model.Plant(synthetic_params())

    def test_delay_is_base_plus_code_times_lsb(self):
        lsb = self.plant.fullscales[96] / 255
        self.assertAlmostEqual(self.plant.dtc_delay(0), 2.2e-9, delta=1e-18)
        self.assertAlmostEqual(self.plant.dtc_delay(200) - self.plant.dtc_delay(0), 200 * lsb, delta=1e-18)

    def test_scale_inl_and_code_error_add(self):
        lsb = self.plant.fullscales[96] / 255
        self.plant.dtc_scale = 0.5
        self.plant.inl[10] = 0.4
        self.plant.code_error[10] = 1e-12
        self.assertAlmostEqual(self.plant.dtc_delay(10) - 2.2e-9, 10.4 * lsb * 0.5 + 1e-12, delta=1e-18)

    def test_gain_curve_passes_through_the_measured_codes(self):
        for code, scale in zip([0, 128, 256, 384, 511], [0.85e-9, 1.5e-9, 2.5e-9, 3.8e-9, 5.6e-9]):
            self.assertAlmostEqual(self.plant.fullscales[code] / scale, 1, places=12)
        self.assertTrue(np.all(np.diff(self.plant.fullscales) > 0))

    def test_a_measured_step_replaces_the_shape_there(self):
        table = model.fullscale_table([0, 128, 256, 384, 511], [0.85e-9, 1.5e-9, 2.5e-9, 3.8e-9, 5.6e-9],
                                      {128: -0.002, 256: 0.019})
        self.assertAlmostEqual(table[128] / table[127] - 1, -0.002, places=12)
        self.assertAlmostEqual(table[256] / table[255] - 1, 0.019, places=12)
        plain = self.plant.fullscales
        self.assertAlmostEqual(table[100] / plain[100], 1, places=12)

    def test_sense_decides_at_offset_plus_trim(self):
        decision = 4e-12 + 2e-12
        self.plant.hold = True
        self.assertEqual(self.plant.compare(0.0, decision - 0.1e-12), 1)
        self.assertEqual(self.plant.compare(0.0, decision + 0.1e-12), 0)
        self.plant.trim = 138
        self.assertEqual(self.plant.compare(0.0, decision + 10.9e-12), 1)
        self.assertEqual(self.plant.compare(0.0, decision + 11.1e-12), 0)


class Logic(unittest.TestCase):
    def test_carries_and_code_follow_the_accumulator(self):
        for frac in (0, 1, 32768, 64225, 65535, 65536):
            logic = model.FbLogic(15, frac, 96, 128, lms=False, offset=False)
            carries = accumulator.carries(frac, 40)
            acc, codes = 0, []
            for index in range(40):
                codes.append(acc >> 8)
                acc = (acc + frac) & 0xFFFF
                logic.edge(None)
                self.assertEqual(logic.carry, carries[index])
                self.assertEqual(logic.modulus, 15 + carries[index])
                self.assertEqual(logic.code, codes[index])

    def test_highpass_of_a_residue_step(self):
        logic = model.FbLogic(8, 0, 96, 128, lms=False, offset=False)
        logic.code = 200
        values = []
        for _ in range(4):
            logic.edge(None)
            values.append(logic.highpass)
        # r goes -128 -> 72 (a step of 200), then 0 - 128 = -128 -> a step of -200
        self.assertEqual(values[0], 200)
        self.assertEqual(values[1], -200 + 200 - 50)
        self.assertEqual(values[2], -50 + 13)
        self.assertEqual(values[3], -37 + 10)

    def test_lms_raises_the_gain_when_fb_is_early_with_positive_highpass(self):
        logic = model.FbLogic(15, 64225, 100, 128, offset=False)
        logic.highpass = 40
        logic.edge(1)
        self.assertEqual(logic.weight, (100 << 14) + 512)
        logic.highpass = 40
        logic.edge(0)
        logic.highpass = -40
        logic.edge(0)
        self.assertEqual(logic.weight, (100 << 14) + 512)
        logic.highpass = -40
        logic.edge(1)
        self.assertEqual(logic.weight, 100 << 14)

    def test_lms_holds_on_integer_channels(self):
        for frac in (0, 65536):
            logic = model.FbLogic(15, frac, 100, 128, offset=False)
            logic.highpass = 40
            logic.edge(1)
            self.assertEqual(logic.weight, 100 << 14)

    def test_lms_updates_only_beyond_the_threshold(self):
        for highpass, moved in ((0, False), (24, False), (-24, False), (25, True), (-25, True), (250, True)):
            logic = model.FbLogic(15, 64225, 100, 128, offset=False)
            logic.highpass = highpass
            logic.edge(1)
            self.assertEqual(logic.weight != 100 << 14, moved, highpass)
            self.assertEqual(logic.updates, int(moved), highpass)

    def test_slow_residue_updates_only_after_each_wrap(self):
        logic = model.FbLogic(15, 512, 100, 128, lms=True, offset=False)
        updated = []
        for _ in range(512):
            before = logic.updates
            logic.edge(1)
            updated.append(logic.updates > before)

        # the code wraps every 128 edges, and h runs -248, -184, -136, -100, -73, -52, -37, -25, -16 after it
        self.assertEqual(sum(updated[256:384]), 8)
        self.assertEqual(sum(updated[384:]), 8)

    def test_cal_fail_after_two_to_the_fourteen_updates_at_a_rail(self):
        logic = model.FbLogic(15, 64225, 0, 128, offset=False)
        for update in range(1 << 14):
            self.assertFalse(logic.cal_fail, update)
            logic.highpass = 40
            logic.edge(0)
        self.assertTrue(logic.cal_fail)
        self.assertEqual(logic.weight, 0)

    def test_gain_saturates_at_the_top(self):
        logic = model.FbLogic(15, 64225, 511, 128, offset=False)
        logic.weight = (1 << 23) - 100
        logic.highpass = 40
        logic.edge(1)
        self.assertEqual(logic.weight, (1 << 23) - 1)
        self.assertEqual(logic.gain, 511)

    def test_offset_loop_steps_once_a_window(self):
        logic = model.FbLogic(15, 64225, 100, 128, lms=False)
        for _ in range(255):
            logic.edge(1)
        self.assertEqual(logic.trim, 128)
        logic.edge(1)
        self.assertEqual(logic.trim, 127)
        for _ in range(256):
            logic.edge(0)
        self.assertEqual(logic.trim, 128)

    def test_offset_loop_needs_a_sum_of_sixteen(self):
        logic = model.FbLogic(15, 64225, 100, 128, lms=False)
        for index in range(256):
            logic.edge(1 if index < 135 else 0)
        self.assertEqual(logic.trim, 128)
        for index in range(256):
            logic.edge(1 if index < 136 else 0)
        self.assertEqual(logic.trim, 127)


class LoopFigures(unittest.TestCase):
    def setUp(self):
        self.params = synthetic_params()

    def test_sampled_loop_impulse_response_is_the_delayed_continuous_one(self):
        import control

        kvco, ratio = 180e6, 15.98
        loop = model.open_loop(self.params, kvco, ratio)
        period = 20e-9
        total = 35e-12 + 1.75e-12
        zero, pole = 14e3 * 35e-12, 14e3 * 35e-12 * 1.75e-12 / total
        gain = 50e-6 * kvco / (ratio * total)
        times = (np.arange(1, 40) - 0.5) * period
        expected = period * gain * (times + (zero - pole) + (pole - zero) * np.exp(-times / pole))
        _, response = control.impulse_response(loop, T=np.arange(40) * period)
        # python-control scales a discrete impulse by 1/dt
        np.testing.assert_allclose(np.ravel(response)[1:] * period, expected, rtol=1e-9)

    def test_figures_near_the_hand_calculation(self):
        loop = model.open_loop(self.params, 180e6, 15.98)
        bandwidth, margin = model.loop_figures(loop, 20e-9)
        self.assertGreater(bandwidth, 1.7e6)
        self.assertLess(bandwidth, 2.2e6)
        self.assertGreater(margin, 55)
        self.assertLess(margin, 65)

    def test_sampling_delay_costs_margin(self):
        import control

        _, margin = model.loop_figures(model.open_loop(self.params, 180e6, 15.98), 20e-9)
        _, continuous, _, _, crossover, _ = control.stability_margins(
            model.continuous_open_loop(self.params, 180e6, 15.98))
        delay = math.degrees(crossover * 10e-9)
        self.assertAlmostEqual(margin, continuous - delay, delta=2.0)

    def test_four_times_the_gain_doubles_the_bandwidth_roughly(self):
        low, _ = model.loop_figures(model.open_loop(self.params, 90e6, 15.98), 20e-9)
        high, _ = model.loop_figures(model.open_loop(self.params, 360e6, 15.98), 20e-9)
        self.assertGreater(high / low, 2.5)
        self.assertLess(high / low, 5.5)

    def test_band_search_keeps_the_nearer_neighbour(self):
        curves = model.band_curves(self.params["bands"])
        at = [a + b * 0.885 + c * 0.885**2 for a, b, c in curves]
        self.assertEqual(model.band_search(curves, 0.885, at[5] * 1.01), 5)
        self.assertEqual(model.band_search(curves, 0.885, at[6] * 0.99), 6)
        self.assertEqual(model.band_search(curves, 0.885, at[0] * 0.5), 0)
        self.assertEqual(model.band_search(curves, 0.885, at[15] * 2), 15)

    def test_channel_registers(self):
        self.assertEqual(model.channel(799e6), (15, 64225))
        self.assertEqual(model.channel(800e6), (15, 65536))
        self.assertEqual(model.channel(400e6), (8, 0))
        with self.assertRaises(model.PlantError):
            model.channel(399e6)


class Spur(unittest.TestCase):
    rate = 50e6

    def tone(self, amplitude, frequency, size=16384, phase=0.3):
        return amplitude * np.sin(2 * np.pi * frequency * np.arange(size) / self.rate + phase)

    def test_sine_reads_its_sideband_level(self):
        for frequency in (1.0002e6, 3.3331e6, 17.77e6):
            level, where = model.spur_dbc(self.tone(1e-3, frequency), self.rate)
            self.assertAlmostEqual(level, 20 * math.log10(1e-3 / 2), delta=0.1)
            self.assertAlmostEqual(where, frequency, delta=3 * self.rate / 16384)

    def test_a_factor_of_two_shows(self):
        small, _ = model.spur_dbc(self.tone(1e-3, 2.1e6), self.rate)
        large, _ = model.spur_dbc(self.tone(2e-3, 2.1e6), self.rate)
        self.assertAlmostEqual(large - small, 6.02, delta=0.05)

    def test_the_larger_of_two_tones_in_either_order(self):
        for first, second in ((1e-3, 3e-4), (3e-4, 1e-3)):
            record = self.tone(first, 1.2e6) + self.tone(second, 7.9e6)
            level, where = model.spur_dbc(record, self.rate)
            self.assertAlmostEqual(level, 20 * math.log10(max(first, second) / 2), delta=0.1)
            self.assertAlmostEqual(where, 1.2e6 if first > second else 7.9e6, delta=0.05e6)

    def test_band_edges_are_kept(self):
        record = self.tone(1e-3, 20e6) + self.tone(1e-4, 1e6)
        level, where = model.spur_dbc(record, self.rate, high_hz=10e6)
        self.assertAlmostEqual(where, 1e6, delta=0.05e6)
        self.assertAlmostEqual(level, 20 * math.log10(1e-4 / 2), delta=0.1)

    def test_drift_and_offset_are_not_spurs(self):
        record = 0.5 + 1e-3 * np.arange(16384) + self.tone(1e-5, 5e6)
        level, where = model.spur_dbc(record, self.rate)
        self.assertAlmostEqual(where, 5e6, delta=0.05e6)

    def test_missing_or_garbled_records_fail(self):
        with self.assertRaises(model.PlantError):
            model.spur_dbc([], self.rate)
        with self.assertRaises(model.PlantError):
            model.spur_dbc(np.full(1000, np.nan), self.rate)
        with self.assertRaises(model.PlantError):
            model.spur_dbc(np.zeros((10, 100)), self.rate)
        with self.assertRaises(model.PlantError):
            model.spur_dbc(self.tone(1e-3, 1e6), 0.0)

    def test_output_phase_of_a_clean_clock_is_zero(self):
        counts = np.cumsum(np.where(np.arange(100) % 50 == 0, 15, 16)).astype(float)
        ratio = counts[-1] / 100
        divs = counts / (ratio * self.rate)
        np.testing.assert_allclose(model.output_phase(divs, counts, ratio, self.rate), 0, atol=1e-9)

    def test_output_phase_of_a_time_shift(self):
        counts = 16.0 * np.arange(1, 201)
        shift = 1e-12 * np.sin(2 * np.pi * np.arange(200) / 20)
        divs = counts / (16 * self.rate) + shift
        phase = model.output_phase(divs, counts, 16, self.rate)
        self.assertAlmostEqual(np.ptp(phase) / 2, 2 * np.pi * 800e6 * 1e-12, delta=1e-6)


class Convergence(unittest.TestCase):
    def test_first_index_that_stays_inside(self):
        self.assertEqual(model.converged_after([0.1, 0.02, 0.001, 0.002], 0.005), 2)
        self.assertEqual(model.converged_after([0.001, 0.02, 0.001, 0.002], 0.005), 2)
        self.assertEqual(model.converged_after([0.001, 0.002], 0.005), 0)
        self.assertIsNone(model.converged_after([0.001, 0.02], 0.005))
        with self.assertRaises(model.PlantError):
            model.converged_after([], 0.005)

    def test_moving_mean(self):
        np.testing.assert_allclose(model.moving_mean([1, 2, 3, 4], 2), [1.5, 2.5, 3.5])
        with self.assertRaises(model.PlantError):
            model.moving_mean([1, 2], 3)

    def test_lms_converges_from_either_side(self):
        params = synthetic_params()
        for start, shift in ((10, 60e-12), (-10, -60e-12)):
            record, logic, _ = model.lms_run(params, 15, 64225, start, shift, 40000)
            summary = model.lms_summary(record)
            self.assertIsNotNone(summary["cycles"], (start, shift))
            self.assertLess(abs(summary["final_error_pct"]), 0.5)
            self.assertFalse(logic.cal_fail)


class LmsBalance(unittest.TestCase):
    """Where the sign-LMS settles against the endpoint gain, with the DTC's nonlinearity given."""

    def tilted(self, slope):
        measured = synthetic_params()
        measured["dtc"]["inl_lsb"] = [slope * code for code in range(256)]
        return measured

    def test_votes_raise_a_low_gain_and_lower_a_high_one(self):
        measured = synthetic_params()
        self.assertGreater(model.lms_vote(measured, 15, 64225, -0.01), 0.5)
        self.assertLess(model.lms_vote(measured, 15, 64225, 0.01), -0.5)

    def test_gain_is_held(self):
        record, logic = model.held_gain_run(synthetic_params(), 15, 64225, 0.02, 2000)
        self.assertTrue(np.all(record["gain"] == 96))
        self.assertGreater(len(logic.votes), 200)

    def test_a_linear_dtc_balances_at_the_endpoint_gain(self):
        self.assertAlmostEqual(model.lms_balance(synthetic_params(), 15, 64225), 0.0, delta=0.001)

    def test_a_tilt_moves_the_balance_by_its_slope(self):
        # a delay of code x 1.01 LSB needs an LSB 1/1.01 of Tvco/256, and code x 0.98 one 1/0.98
        self.assertAlmostEqual(model.lms_balance(self.tilted(0.01), 15, 64225), 1 / 1.01 - 1, delta=0.001)
        self.assertAlmostEqual(model.lms_balance(self.tilted(-0.02), 15, 64225, -0.04, 0.04), 1 / 0.98 - 1,
                               delta=0.001)

    def test_integer_channel_and_bad_ranges_raise(self):
        measured = synthetic_params()
        with self.assertRaises(model.PlantError):
            model.lms_vote(measured, 15, 0, 0.0, cycles=500, skip=100)
        with self.assertRaises(model.PlantError):
            model.lms_balance(measured, 15, 64225, 0.01, -0.01)
        with self.assertRaises(model.PlantError):
            model.lms_balance(measured, 15, 64225, 0.01, 0.02, cycles=2000)

    def test_fitted_slope_of_tilts_and_bows(self):
        codes = np.arange(256)
        self.assertEqual(model.fitted_slope_error(np.zeros(256)), 0.0)
        self.assertAlmostEqual(model.fitted_slope_error(0.01 * codes), 0.01, places=12)
        self.assertAlmostEqual(model.fitted_slope_error(-0.02 * codes), -0.02, places=12)
        # a bow with both ends at zero, symmetric about the middle, leaves the slope alone
        self.assertAlmostEqual(model.fitted_slope_error(codes * (255 - codes) / 16256), 0.0, places=12)
        # the same bow leaning towards the top codes steepens it
        self.assertGreater(model.fitted_slope_error(codes**2 * (255 - codes) / 2.5e6), 0.001)
        for broken in (np.zeros(255), np.full(256, np.nan)):
            with self.assertRaises(model.PlantError):
                model.fitted_slope_error(broken)

    def test_balance_command_fails_on_a_missing_file(self):
        result = subprocess.run([sys.executable, "-m", "venfracsynth.model", "balance", str(CASES / "absent.json")],
                                cwd=ROOT, capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)
        self.assertIn("absent.json", result.stderr)

    def test_held_gain_spur_grows_with_the_gain_error(self):
        measured = synthetic_params()
        right, _ = model.held_gain_spur(measured, 15, 64225, 0.0, 12000, 8192)
        wrong, offset = model.held_gain_spur(measured, 15, 64225, 0.01, 12000, 8192)
        self.assertGreater(wrong - right, 15)
        self.assertAlmostEqual(offset, 1e6, delta=0.02e6)


class ChannelChange(unittest.TestCase):
    """The gain moved with the period at a channel write, and the run and spur window of a change."""

    def test_log_of_the_ratio(self):
        self.assertEqual(model.channel_log(8, 0), 7053)
        self.assertEqual(model.channel_log(15, 65536), 9405)
        self.assertEqual(model.channel_log(8, 65536), model.channel_log(9, 0))
        # 128 of 256 steps from ln 12 to ln 13: 8429 + (128 x 271 >> 8)
        self.assertEqual(model.channel_log(12, 32768), 8564)
        values = [model.channel_log(nint, frac) for nint in range(8, 16) for frac in range(0, 65536, 997)]
        self.assertTrue(all(later > earlier for earlier, later in zip(values, values[1:])))
        for nint in range(8, 16):
            for frac in (0, 3277, 21845, 32768, 64225, 65536):
                # within half a code, the chord's sag at n = 8
                exact = 16 * model.CODES_PER_NEPER * math.log(nint + frac / 65536)
                self.assertLess(abs(model.channel_log(nint, frac) - exact), 8, (nint, frac))
        for nint, frac in ((7, 0), (16, 0), (8, 65537), (8, -1)):
            with self.assertRaises(model.PlantError):
                model.channel_log(nint, frac)

    def test_weight_follows_the_period_and_saturates(self):
        weight = 102 << 14
        low = model.retuned_weight(weight, model.channel_log(15, 64225), model.channel_log(8, 3277))
        self.assertAlmostEqual(low / 2**14 - 102, model.CODES_PER_NEPER * math.log(15.98 / 8.05), delta=0.5)
        back = model.retuned_weight(low, model.channel_log(8, 3277), model.channel_log(15, 64225))
        self.assertEqual(back, weight)
        self.assertEqual(model.retuned_weight(400 << 14, model.channel_log(15, 65536), model.channel_log(8, 0)),
                         (1 << 23) - 1)
        self.assertEqual(model.retuned_weight(100 << 14, model.channel_log(8, 0), model.channel_log(15, 65536)), 0)

    def test_logic_moves_the_gain_on_the_edge_after_the_channel_only(self):
        logic = model.FbLogic(15, 64225, 102, 128, lms=False, offset=False)
        for _ in range(10):
            logic.edge(1)
        logic.change(8, 3277)
        self.assertEqual(logic.weight, 102 << 14)
        logic.edge(1)
        self.assertEqual(logic.modulus, 8)
        self.assertEqual(logic.weight, 102 << 14)
        logic.edge(1)
        self.assertAlmostEqual(logic.weight / 2**14, 102 + model.CODES_PER_NEPER * math.log(15.98 / 8.05), delta=0.25)
        moved = logic.weight
        logic.edge(1)
        self.assertEqual(logic.weight, moved)
        logic.change(15, 64225, retune=False)
        logic.edge(1)
        logic.edge(1)
        self.assertEqual(logic.weight, moved)

    def test_law_and_table_rules(self):
        weight = model.law_weight(102 << 14, 15.98, 8.05)
        ratio = lambda gain: (230 + gain) / (741 - gain)
        self.assertAlmostEqual(ratio(weight / 2**14) / ratio(102), 15.98 / 8.05, delta=1e-4)
        self.assertEqual(model.law_weight(102 << 14, 8.05, 8.05), 102 << 14)
        plant = model.Plant(synthetic_params())
        weight = model.table_weight(plant, 128 << 14, 2.0, 1.0)
        gain = weight / 2**14
        fullscale = math.exp(np.interp(gain, np.arange(512), np.log(plant.fullscales)))
        self.assertAlmostEqual(fullscale / plant.fullscales[128], 2.0, delta=1e-3)

    def test_lock_after_three_full_windows(self):
        period = 20e-9
        edges = period * np.arange(1, 1000) + 30e-12
        self.assertAlmostEqual(model.lock_time(edges, period / 2, period), period / 2 + 192 * period, delta=1e-15)
        for broken in (np.delete(edges, 100), np.sort(np.append(edges, 100.3 * period))):
            # an edge missing from or added to the second window restarts the count
            self.assertAlmostEqual(model.lock_time(broken, period / 2, period), period / 2 + 320 * period,
                                   delta=1e-15)
        self.assertIsNone(model.lock_time(edges[:150], period / 2, period))
        for garbled in ([np.nan, 1e-9], [2e-9, 1e-9], np.zeros((2, 2))):
            with self.assertRaises(model.PlantError):
                model.lock_time(garbled, 0.0, period)

    def test_spur_window_ends_at_the_time_given(self):
        rate, ratio, size = 50e6, 8.05, 4096
        counts = np.cumsum(np.full(3 * size, ratio))
        divs = counts / (ratio * rate)
        shift = np.zeros_like(divs)
        early, late = 2e-12, 0.5e-12
        shift[:size + 100] = early * np.sin(2 * np.pi * 2.5e6 * divs[:size + 100])
        shift[2 * size:] = late * np.sin(2 * np.pi * 1.0e6 * divs[2 * size:])
        record = {"div_s": divs + shift, "count": counts}
        expected = lambda amplitude: 20 * math.log10(2 * math.pi * ratio * rate * amplitude / 2)
        level, where = model.window_spur(record, divs[size - 1], ratio, rate, size)
        self.assertAlmostEqual(level, expected(early), delta=0.1)
        self.assertAlmostEqual(where, 2.5e6, delta=0.05e6)
        level, where = model.window_spur(record, divs[-1], ratio, rate, size)
        self.assertAlmostEqual(level, expected(late), delta=0.1)
        self.assertAlmostEqual(where, 1.0e6, delta=0.05e6)
        self.assertLess(model.window_spur(record, divs[2 * size - 1] + 1e-12, ratio, rate, size - 200)[0], -100)
        with self.assertRaises(model.PlantError):
            model.window_spur(record, divs[size - 2], ratio, rate, size)

    def test_gain_moved_with_the_period_clears_the_spur_sooner(self):
        measured = synthetic_params()
        start, moved = model.channel_change_run(measured, settle_cycles=4000, rule="period")
        _, kept = model.channel_change_run(measured, settle_cycles=4000, rule="none")
        self.assertEqual(len(moved), 2)
        down, up = moved
        self.assertAlmostEqual(down["gain_after"], start["gain"] + model.CODES_PER_NEPER * math.log(15.98 / 8.05), delta=1)
        self.assertAlmostEqual(up["gain_after"], down["gain_end"] - model.CODES_PER_NEPER * math.log(15.98 / 8.05), delta=1)
        for change, other in zip(moved, kept):
            self.assertFalse(change["cal_fail"])
            self.assertLess(change["locked_s"] - change["written_s"], 30e-6)
            self.assertLess(change["spur_end"][0], -40)
            self.assertGreater(other["spur_end"][0] - change["spur_end"][0], 6)
        with self.assertRaises(model.PlantError):
            model.channel_change_run(measured, settle_cycles=100, rule="halve")

    def test_channel_command_fails_on_a_missing_file(self):
        result = subprocess.run([sys.executable, "-m", "venfracsynth.model", "channel", str(CASES / "absent.json")],
                                cwd=ROOT, capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)
        self.assertIn("absent.json", result.stderr)


class Corners(unittest.TestCase):
    def test_loop_locks_where_the_pump_charge_is_zero(self):
        for corner in ("tt", "ss", "ff"):
            measured = params.load(CASES / f"params_{corner}.json")
            plant = model.start_plant(measured, 15, 65536)
            logic = model.FbLogic(15, 65536, measured["dtc"]["preset_gain"], 128, lms=False, offset=False)
            record = model.run_loop(plant, logic, 600, start_error=300e-12)
            self.assertAlmostEqual(np.mean(record["error_s"][-100:]), measured["pump_offset_s"], delta=0.05e-12)
            self.assertAlmostEqual(plant.frequency / 800e6, 1, delta=1e-6)


class GainSteps(unittest.TestCase):
    def test_samples_of_the_corner(self):
        import json
        import tempfile

        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "steps.json"
            path.write_text(json.dumps({"corners": {"tt": [{"seed": 1, "step": {"64": 0.004, "128": -0.001}},
                                                           {"seed": 2, "step": {"64": 0.012}}]}}))
            samples = model.gain_step_samples("tt", path)
            self.assertEqual(samples, [{64: 0.004, 128: -0.001}, {64: 0.012}])
            self.assertIsNone(model.gain_step_samples("ff", path))
            self.assertIsNone(model.gain_step_samples("tt", Path(folder) / "absent.json"))
            path.write_text('{"corners": {"tt": [{"seed": 1}]}}')
            with self.assertRaises(model.PlantError):
                model.gain_step_samples("tt", path)
            path.write_text("{broken")
            with self.assertRaises(model.PlantError):
                model.gain_step_samples("tt", path)


class StepFile(unittest.TestCase):
    def test_reads_the_loop_bench_columns(self):
        import tempfile

        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "step_frequency.csv"
            path.write_text("cycle,time_s,transistor_mhz,model_mhz\n5,1.0e-7,798.1,798.3\n6,1.2e-7,796.0,795.5\n")
            columns = model.read_step_csv(path)
            np.testing.assert_allclose(columns["transistor_mhz"], [798.1, 796.0])
            np.testing.assert_allclose(columns["model_mhz"], [798.3, 795.5])
            path.write_text("cycle,time_s,model_mhz,transistor_mhz\n5,1.0e-7,798.1,798.3\n6,1.2e-7,796.0,795.5\n")
            with self.assertRaises(model.PlantError):
                model.read_step_csv(path)
            path.write_text("cycle,time_s,transistor_mhz,model_mhz\n5,1.0e-7,nan,798.3\n6,1.2e-7,796.0,795.5\n")
            with self.assertRaises(model.PlantError):
                model.read_step_csv(path)
            with self.assertRaises(model.PlantError):
                model.read_step_csv(Path(folder) / "absent.csv")


class JitterShapes(unittest.TestCase):
    def test_limits_and_the_continuous_loop_well_inside_the_band(self):
        measured = params.load(CASES / "params_tt.json")
        transfer = model.jitter_transfer(measured, 15.98, 180e6)
        shapes = transfer(np.array([1e3, 1e5, 1e6]))
        self.assertAlmostEqual(abs(shapes["reference"][0]) / 15.98, 1, places=4)
        self.assertLess(abs(shapes["vco"][0]), 1e-4)
        self.assertAlmostEqual(abs(shapes["pump"][0]) / (2 * math.pi * 15.98 / measured["icp_a"]), 1, places=4)
        continuous = jitter.loop_transfer(measured["icp_a"], measured["r_ohm"], measured["c1_f"], measured["c2_f"],
                                          180e6, 15.98)(np.array([1e5, 1e6]))
        for kind in ("reference", "vco", "pump"):
            np.testing.assert_allclose(np.abs(shapes[kind][1:]), np.abs(continuous[kind]), rtol=0.01)


class ModelBenchInputs(BenchInputs, unittest.TestCase):
    script = "benches/loop.py"

    def run_bench(self, **overrides):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(overrides)
        return subprocess.run([sys.executable, str(ROOT / self.script), "--model"], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=300)


if __name__ == "__main__":
    unittest.main()
