import contextlib
import io
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from tests.test_dtc import bench_module
from venfracsynth import dtc, measure, ngspice

VDD = 1.8
EDGE = 50e-12


def pulse_train(starts, widths, stop, high_first=False):
    """Trapezoid pulses of 0 to VDD with 50 ps edges, sampled at every corner."""
    time, value = [0.0], [VDD if high_first else 0.0]
    for start, width in zip(starts, widths):
        low, high = (VDD, 0.0) if high_first else (0.0, VDD)
        time += [start, start + EDGE, start + width, start + width + EDGE]
        value += [low, high, high, low]
    time.append(stop)
    value.append(value[-1])
    return np.array(time), np.array(value)


def div_wave(periods):
    starts = [1e-9 + k * dtc.PERIOD for k in range(periods)]
    return pulse_train(starts, [3e-9] * periods, 1e-9 + periods * dtc.PERIOD)


def wave_with_fb(widths):
    """div edges every 20 ns from 1 ns and an fb pulse 2.5 ns after each, of the given widths."""
    time_div, div = div_wave(len(widths))
    starts = [3.5e-9 + k * dtc.PERIOD for k in range(len(widths))]
    time_fb, fb = pulse_train(starts, widths, time_div[-1])
    time = np.union1d(time_div, time_fb)
    return {"time": time, "v(div)": np.interp(time, time_div, div), "v(fb)": np.interp(time, time_fb, fb)}


class PulseWidths(unittest.TestCase):
    def test_known_widths(self):
        time, value = pulse_train([1e-9, 21e-9, 41e-9], [2.0e-9, 1.0e-9, 4.0e-9], 60e-9)
        widths = bench_module().pulse_widths(time, value, VDD / 2, dtc.PERIOD)
        np.testing.assert_allclose(widths, [2.0e-9, 1.0e-9, 4.0e-9], atol=1e-15)

    def test_inverted_wave_fails(self):
        # low for 2 ns in every period: the high times run into the end of the run
        time, value = pulse_train([1e-9, 21e-9, 41e-9], [2.0e-9, 2.0e-9, 2.0e-9], 60e-9, high_first=True)
        with self.assertRaises(measure.MeasurementError):
            bench_module().pulse_widths(time, value, VDD / 2, dtc.PERIOD)

    def test_complement_of_one_pulse_reads_the_low_time(self):
        # swapped edges: the rise is the end of one pulse and the fall the start of the next
        time, value = pulse_train([1e-9, 21e-9], [2.0e-9, 2.0e-9], 40e-9, high_first=True)
        widths = bench_module().pulse_widths(time[:-2], value[:-2], VDD / 2, dtc.PERIOD)
        np.testing.assert_allclose(widths, [18.0e-9], atol=1e-15)

    def test_pulses_before_start_are_left_out(self):
        time, value = pulse_train([1e-9, 21e-9], [0.5e-9, 2.0e-9], 40e-9)
        widths = bench_module().pulse_widths(time, value, VDD / 2, dtc.PERIOD, start=20e-9)
        np.testing.assert_allclose(widths, [2.0e-9], atol=1e-15)

    def test_pulse_high_at_the_end_fails(self):
        time = np.array([0, 1, 1.05, 5]) * 1e-9
        value = np.array([0, 0, VDD, VDD])
        with self.assertRaises(measure.MeasurementError):
            bench_module().pulse_widths(time, value, VDD / 2, dtc.PERIOD)

    def test_pulse_over_a_period_fails(self):
        time, value = pulse_train([1e-9], [21e-9], 30e-9)
        with self.assertRaises(measure.MeasurementError):
            bench_module().pulse_widths(time, value, VDD / 2, dtc.PERIOD)

    def test_no_pulse_or_garbled_wave_fails(self):
        bench = bench_module()
        time = np.linspace(0, 40e-9, 5)
        with self.assertRaises(measure.MeasurementError):
            bench.pulse_widths(time, np.zeros(5), VDD / 2, dtc.PERIOD)
        with self.assertRaises(measure.MeasurementError):
            bench.pulse_widths(time, np.array([0, VDD, np.nan, 0, 0]), VDD / 2, dtc.PERIOD)
        with self.assertRaises(measure.MeasurementError):
            bench.pulse_widths(time, np.zeros(4), VDD / 2, dtc.PERIOD)


class FbPulseFigure(unittest.TestCase):
    def figures(self, wave):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            bench_module().print_fb_pulse(wave, VDD)
        return ngspice.figures(output.getvalue())

    def test_narrowest_and_widest_in_both_orders(self):
        for widths in ([2.2e-9, 1.1e-9, 3.0e-9], [3.0e-9, 1.1e-9, 2.2e-9]):
            figures = self.figures(wave_with_fb([0.4e-9] + widths))
            self.assertAlmostEqual(figures["fb_pulse_ns"], 1.1, places=6)
            self.assertAlmostEqual(figures["fb_pulse_widest_ns"], 3.0, places=6)

    def test_first_period_is_left_out(self):
        figures = self.figures(wave_with_fb([0.4e-9, 2.2e-9, 2.2e-9]))
        self.assertAlmostEqual(figures["fb_pulse_ns"], 2.2, places=6)

    def test_missing_node_fails(self):
        wave = wave_with_fb([2.2e-9, 2.2e-9])
        for name in ("v(fb)", "v(div)"):
            partial = {key: value for key, value in wave.items() if key != name}
            with self.assertRaises(measure.MeasurementError):
                self.figures(partial)


class FastModePulse(unittest.TestCase):
    def found(self):
        return {"preset": {"gain": 97, "fullscale_s": 1.25e-9, "scales": {96: 1.24e-9, 97: 1.25e-9}},
                "weights_s": [4.9e-12 * 2**bit for bit in range(8)], "checks_lsb": {0: 0.0, 255: 0.1},
                "inl_lsb": np.zeros(256), "base_s": 2.26e-9, "lsb_s": 4.9e-12, "power_w": 0.7e-3}

    def run_fast(self, folder, write_wave):
        bench = bench_module()
        waves = Path(folder) / "inl" / "inl" / "dtc_sweep.txt"
        waves.parent.mkdir(parents=True)
        # a file left by an earlier run must not be read
        waves.write_text("time v(div) v(fb)\n0 0 0\n1e-9 0 0\n")

        def measured(*arguments):
            if write_wave:
                wave = wave_with_fb([1.0e-9, 2.3e-9, 2.1e-9])
                columns = np.column_stack([wave["time"], wave["v(div)"], wave["v(fb)"], np.zeros_like(wave["time"])])
                np.savetxt(waves, columns, header="time v(div) v(fb) v(xdtc.q)", comments="")
            return dict(self.found(), waves=waves)

        output = io.StringIO()
        with mock.patch.object(bench, "inl_measurement", side_effect=measured), contextlib.redirect_stdout(output):
            failures = bench.fast_inl("header", "netlist", Path(folder), VDD)
        return failures, ngspice.figures(output.getvalue())

    def test_fast_mode_prints_the_narrowest_pulse(self):
        with tempfile.TemporaryDirectory() as folder:
            failures, figures = self.run_fast(folder, write_wave=True)
        self.assertEqual(failures, [])
        self.assertAlmostEqual(figures["fb_pulse_ns"], 2.1, places=6)

    def test_fast_mode_without_a_fresh_wave_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ngspice.SimulationError):
                self.run_fast(folder, write_wave=False)


if __name__ == "__main__":
    unittest.main()
