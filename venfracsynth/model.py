"""Sampled z-domain model of the loop and its per-edge plant."""

import bisect
import csv
import json
import math
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

import control
import numpy as np
from scipy.optimize import brentq
from scipy.signal import windows

from venfracsynth import jitter, ngspice
from venfracsynth import params as parameters
from venfracsynth.measure import MeasurementError

FRAC_ONE = 1 << 16
CODES = 256
GAIN_CODES = 512
TRIM_MID = 128
DAC_FIXED_UNITS = 230

# the LMS updates only where |h| exceeds this, above the h of a slow residue ramp
LMS_THRESHOLD = 24

# a channel change moves the gain code by CODES_PER_NEPER ln(N_before / N), because the DTC's full
# scale must follow the period and on the drawn DTC rises by about 1/212 a code. ln N is held in
# 1/16 of a code at every integer ratio from 8 to 16 and interpolated over the top eight bits of frac.
CODES_PER_NEPER = 212
CHANNEL_LOG = tuple(round(16 * CODES_PER_NEPER * math.log(n)) for n in range(8, 17))

# the control window lies this far inside each rail
WINDOW_MARGIN_V = 0.5

# channels and cases of the bench runs
SPUR_RATIO = 15 + 64225 / FRAC_ONE
LMS_FRACTIONS = (64225, 19661)
LMS_CASES = ((10, 60e-12), (-10, -60e-12), (10, -60e-12), (-10, 60e-12))
LMS_CYCLES = 60000
END_CHANNELS = ((8, 655), (15, 64880))

# near an integer channel only the edges after each wrap update the gain, so the pull-in from the
# 799 MHz preset at 400.5 MHz takes about 80 000 cycles
END_CYCLES = 120000
SPUR_CYCLES = 40000
FFT_CYCLES = 16384
NAMED_CHANNELS = (400e6, 600e6, 800e6)

# the LMS's balance point: votes counted over the last 6000 of 8000 cycles with the gain held
BALANCE_CYCLES = 8000
BALANCE_SKIP = 2000

# a channel write as the sequencer makes it, in reference cycles: the channel reaches the fb domain
# a few edges after the write, preset and hold stay high through LOAD and the five counts of the
# band search, and the LMS and offset loop start a few edges after three windows of 64 fb edges
ARRIVAL_EDGES = 5
HOLD_CYCLES = 192 + 5 * (8 + 128) + 8
LOCK_WINDOW = 64
LOCK_WINDOWS = 3
ACQUIRE_LIMIT = 4096
CALIBRATE_EDGES = 3

# from 799 MHz to 402.5 MHz and back, each change's spur read over the 4096 cycles after lock and
# over the 4096 cycles before 200 us from the write
CHANGE_RATIOS = (SPUR_RATIO, 8.05, SPUR_RATIO)
CHANGE_SETTLE_CYCLES = 20000
CHANGE_TIME = 200e-6
CHANGE_WINDOW = 4096
RETUNE_RULES = ("period", "none", "law", "table")


class PlantError(RuntimeError):
    pass


def band_curves(bands):
    """Parabola (a, b, c) of frequency against vctrl for every band through its points; None where unmeasured."""
    curves = []
    for band in bands:
        if band is None:
            curves.append(None)
            continue
        c, b, a = np.polyfit(band["vctrl"], band["freq_hz"], 2)
        curves.append((float(a), float(b), float(c)))
    return curves


def parabola(points):
    """(a, b, c) of the parabola through three (vctrl, frequency) points."""
    volts, freqs = zip(*points)
    c, b, a = np.polyfit(volts, freqs, 2)
    return float(a), float(b), float(c)


def band_pieces(bands, outside=None):
    """Frequency curve of every band as pieces (highest vctrl of the piece, (a, b, c)), lowest first.

    Inside the control window a band follows the parabola through its three points. With the ring
    measured beyond the window (outside), a parabola through the window's end and the two points
    outside it continues each side, held flat past its vertex, so no piece falls as vctrl rises.
    Without them the window's parabola covers every vctrl.
    """
    pieces = []
    for index, band in enumerate(bands):
        if band is None:
            pieces.append(None)
            continue
        inside = parabola(list(zip(band["vctrl"], band["freq_hz"])))
        entry = outside[index] if outside else None
        if entry is None:
            pieces.append([(math.inf, inside)])
            continue
        points = list(zip(entry["vctrl"], entry["freq_hz"]))
        low = parabola(points[:2] + [(band["vctrl"][0], band["freq_hz"][0])])
        high = parabola([(band["vctrl"][-1], band["freq_hz"][-1])] + points[2:])
        bottom, top = band["vctrl"][0], band["vctrl"][-1]
        own = []
        a, b, c = low
        if c > 0:
            vertex = min(-b / (2 * c), bottom)
            own.append((vertex, (a + b * vertex + c * vertex * vertex, 0.0, 0.0)))
        own += [(bottom, low), (top, inside)]
        a, b, c = high
        if c < 0:
            vertex = max(-b / (2 * c), top)
            own += [(vertex, high), (math.inf, (a + b * vertex + c * vertex * vertex, 0.0, 0.0))]
        else:
            own.append((math.inf, high))
        pieces.append(own)
    return pieces


def dac_shape(gain):
    """Full scale of the ratio DAC by unit count, up to a constant (log)."""
    gain = np.asarray(gain, dtype=float)
    return np.log((DAC_FIXED_UNITS + gain) / (DAC_FIXED_UNITS + GAIN_CODES - 1 - gain))


def fullscale_table(gain_codes, fullscales, steps=None):
    """Full scale at every gain code from the measured codes, along the DAC's unit-count shape.

    steps maps a gain code g to the measured fractional step from g - 1 to g; each replaces the
    step that the shape gives there and moves every code above it.
    """
    codes = np.asarray(gain_codes, dtype=float)
    residue = np.log(np.asarray(fullscales, dtype=float)) - dac_shape(codes)
    every = np.arange(GAIN_CODES)
    table = np.exp(dac_shape(every) + np.interp(every, codes, residue))
    for gain, step in sorted((steps or {}).items()):
        gain = int(gain)
        if not 1 <= gain < GAIN_CODES:
            raise PlantError(f"gain step at code {gain} outside 1..511")
        table[gain:] *= (1 + step) / (table[gain] / table[gain - 1])
    return table


def _ramp_integrals(rate, span):
    """Integrals over [0, span] of exp(rate t) and t exp(rate t)."""
    x = rate * span
    if abs(x) < 1e-6:
        return span * (1 + x / 2), span * span * (0.5 + x / 3)
    grow = math.exp(x)
    return (grow - 1) / rate, (grow * (x - 1) + 1) / (rate * rate)


class _Segment:
    """vctrl(t) = p + q t + sum of r exp(rate t) over one stretch of constant pump current and preset."""

    __slots__ = ("p", "q", "terms", "advance")

    def phase(self, curve, span):
        a, b, c = curve
        p, q, terms = self.p, self.q, self.terms
        linear = p * span + q * span * span / 2
        square = p * p * span + p * q * span * span + q * q * span ** 3 / 3
        if len(terms) == 1:
            r, rate = terms[0]
            plain, weighted = _ramp_integrals(rate, span)
            linear += r * plain
            square += 2 * r * (p * plain + q * weighted) + r * r * _ramp_integrals(2 * rate, span)[0]
            return a * span + b * linear + c * square
        for r, rate in terms:
            plain, weighted = _ramp_integrals(rate, span)
            linear += r * plain
            square += 2 * p * r * plain + 2 * q * r * weighted
        for r, rate in terms:
            for other, other_rate in terms:
                square += r * other * _ramp_integrals(rate + other_rate, span)[0]
        return a * span + b * linear + c * square

    def voltage(self, time):
        value = self.p + self.q * time
        for r, rate in self.terms:
            value += r * math.exp(rate * time)
        return value


class Plant:
    """Per-edge plant of the analog loop: pump, filter, oscillator, divider edge, DTC and sense flip-flop.

    The logic sets enable, band, hold, preset, icp, gain and trim before each call. With enable low
    or hold high the pump delivers no charge, and preset pulls vctrl towards the divider voltage. drift and
    dtc_scale stand for a warmed part and a DTC whose range falls short. sense_offset (s) is the
    decision point at trim 128 less the pump's zero, and code_error (s, one value a code) is added
    to the DTC delay for an error that follows the code. A seed above zero takes the gain DAC's
    steps from mismatch sample `seed` of venfracsynth/data/dtc_gain_steps.json at the corner (in
    turn when there are fewer), and seed 0 or a missing file leaves the nominal DAC.
    """

    def __init__(self, params, seed=0, gain_steps=None):
        parameters.check(params)
        self.params = params
        self.seed = seed
        if gain_steps is None and seed > 0:
            samples = gain_step_samples(params["corner"])
            if samples:
                gain_steps = samples[(seed - 1) % len(samples)]
        self.gain_steps = gain_steps
        self.vdd = float(params["vdd"])
        self.reference_period = 1 / float(params["fref_hz"])
        self.curves = band_curves(params["bands"])
        self.pieces = band_pieces(params["bands"], params.get("ring_outside"))

        self.resistance = float(params["r_ohm"])
        self.c1 = float(params["c1_f"])
        self.c2 = float(params["c2_f"])
        self.vpreset = float(params["vpreset_v"])
        self.preset_conductance = 1 / float(params["preset_ohm"])
        self.icp_unit = float(params["icp_a"]) / (2 + int(params["icp_code"]))
        self.pump_offset = float(params["pump_offset_s"])
        curve = params.get("pump_charge")
        self.charge_offsets = [float(value) for value in curve["offset_s"]] if curve else None
        self.charge_values = [float(value) for value in curve["charge_c"]] if curve else None
        self.reference_current = float(params["icp_a"])
        rails = params.get("pump_rails")
        self.rails = None
        if rails:
            self.rails = (np.asarray(rails["vctrl_v"], float),
                          np.asarray([rails["source_a"], rails["sink_a"], rails["zero_charge_c"]], float))
            for edge in (WINDOW_MARGIN_V, self.vdd - WINDOW_MARGIN_V):
                if min(self.rail_values(edge)[:2]) <= 0:
                    raise PlantError(f"the pump's rail currents give no current at {edge:.2f} V")

        converter = params["dtc"]
        self.fullscales = fullscale_table(converter["gain_codes"], converter["fullscale_s"], gain_steps)
        self.base_delay = float(converter["base_delay_s"])
        self.inl = [float(value) for value in converter["inl_lsb"]]
        self.code_error = [0.0] * CODES

        sense = params["sense"]
        self.sense_offset = float(sense["offset_s"])
        self.trim_step = float(sense["trim_step_s"])

        self.enable = True
        self.band = 8
        self.hold = False
        self.preset = False
        self.icp = int(params["icp_code"])
        self.gain = int(converter["preset_gain"])
        self.trim = TRIM_MID
        self.drift = 0.0
        self.dtc_scale = 1.0

        self.start(0.0, self.vpreset)

    def start(self, time, vctrl, zero=None):
        """Place the last divider edge at time with vctrl (and the filter's C1 node) given."""
        self.time = float(time)
        self.v2 = float(vctrl)
        self.v1 = float(vctrl if zero is None else zero)
        self.pulses = []

    # present state

    @property
    def vctrl(self):
        return self.v2

    @property
    def frequency(self):
        return self.band_frequency(self.band, self.v2)

    def band_frequency(self, band, vctrl):
        a, b, c = self.piece(band, vctrl)
        return (a + b * vctrl + c * vctrl * vctrl) * (1 + self.drift)

    def curve(self, band):
        if not 0 <= band < len(self.curves) or self.curves[band] is None:
            raise PlantError(f"band {band} has no measured curve")
        return self.curves[band]

    def piece(self, band, vctrl):
        """(a, b, c) of the band's curve at vctrl."""
        self.curve(band)
        for top, coefficients in self.pieces[band]:
            if vctrl < top:
                return coefficients
        return self.pieces[band][-1][1]

    def pump_current(self, code=None):
        return self.icp_unit * (2 + (self.icp if code is None else code))

    # divider edge

    def _segment(self, current):
        segment = _Segment()
        r, c1, c2 = self.resistance, self.c1, self.c2
        if not self.preset:
            total = c1 + c2
            share = c1 / total
            tau = r * c1 * c2 / total
            mean = (c2 * self.v2 + c1 * self.v1) / total
            split = self.v2 - self.v1
            final = current * tau / c2
            segment.p = mean + share * final
            segment.q = current / total
            segment.terms = [(share * (split - final), -1 / tau)]

            def advance(span):
                decay = math.exp(-span / tau)
                new_mean = mean + current * span / total
                new_split = final + (split - final) * decay
                return new_mean + share * new_split, new_mean - (1 - share) * new_split
        else:
            g = self.preset_conductance
            a00, a01 = -(g + 1 / r) / c2, 1 / (r * c2)
            a10, a11 = 1 / (r * c1), -1 / (r * c1)
            final = self.vpreset + current / g
            trace, det = a00 + a11, a00 * a11 - a01 * a10
            root = math.sqrt(trace * trace / 4 - det)
            rates = (trace / 2 + root, trace / 2 - root)
            vectors = [(a01, rate - a00) for rate in rates]
            d2, d1 = self.v2 - final, self.v1 - final
            (x0, y0), (x1, y1) = vectors
            denominator = x0 * y1 - x1 * y0
            weights = ((d2 * y1 - x1 * d1) / denominator, (x0 * d1 - d2 * y0) / denominator)
            segment.p = final
            segment.q = 0.0
            segment.terms = [(weight * vector[0], rate) for weight, vector, rate in zip(weights, vectors, rates)]

            def advance(span):
                v2, v1 = final, final
                for weight, (x, y), rate in zip(weights, vectors, rates):
                    grow = weight * math.exp(rate * span)
                    v2 += grow * x
                    v1 += grow * y
                return v2, v1
        segment.advance = advance
        return segment

    def _current_until(self, time):
        """Pump current from time on and the next time it changes."""
        current, change = 0.0, math.inf
        for start, end, amount in self.pulses:
            if start <= time < end:
                current += amount
                change = min(change, end)
            elif start > time:
                change = min(change, start)
        return current, change

    def _move(self, segment, span):
        v2, v1 = segment.advance(span)
        self.v2 = min(max(v2, 0.0), self.vdd)
        self.v1 = min(max(v1, 0.0), self.vdd)
        self.time += span
        if self.pulses:
            self.pulses = [pulse for pulse in self.pulses if pulse[1] > self.time]

    def next_div(self, modulus):
        """Time of the divider edge `modulus` oscillator periods after the last one."""
        if modulus <= 0:
            raise PlantError(f"modulus {modulus} must be positive")
        scale = 1 + self.drift
        remaining = float(modulus)
        for _ in range(1000):

            # the piece is chosen where the segment starts; the pieces meet, so a crossing costs little
            curve = tuple(value * scale for value in self.piece(self.band, self.v2))
            current, change = self._current_until(self.time)
            segment = self._segment(current)
            span = change - self.time
            if span < math.inf:
                whole = segment.phase(curve, span)
                if whole < remaining:
                    remaining -= whole
                    self._move(segment, span)
                    continue
            self._move(segment, self._solve(segment, curve, remaining, span))
            return self.time
        raise PlantError("too many pump events in one division cycle")

    def _solve(self, segment, curve, cycles, limit):
        """Time within a segment at which the oscillator has run `cycles` periods."""
        a, b, c = curve
        low, high = 0.0, limit
        rate = a + b * segment.voltage(0.0) + c * segment.voltage(0.0) ** 2
        if rate <= 0:
            raise PlantError(f"oscillator stopped at vctrl {segment.voltage(0.0):.3f} V")
        span = min(cycles / rate, limit)
        for _ in range(60):
            error = segment.phase(curve, span) - cycles
            if abs(error) < 1e-10:
                return span
            if error > 0:
                high = span
            else:
                low = span
            volts = segment.voltage(span)
            rate = a + b * volts + c * volts * volts
            step = span - error / rate if rate > 0 else math.nan
            if low < step < high:
                span = step
            else:
                span = (low + high) / 2 if high < math.inf else 2 * span
        raise PlantError("divider edge did not converge")

    # dtc and phase detector

    def lsb(self, gain=None):
        return self.fullscales[self.gain if gain is None else gain] / (CODES - 1) * self.dtc_scale

    def dtc_delay(self, code):
        if not 0 <= code < CODES:
            raise PlantError(f"DTC code {code} outside 0..255")
        lsb = self.lsb()
        return self.base_delay + (code + self.inl[code]) * lsb + self.code_error[code]

    def decision_point(self):
        """fb minus ref at which the sense flip-flop decides."""
        return self.pump_offset + self.sense_offset + (self.trim - TRIM_MID) * self.trim_step

    def charge(self, error):
        """Net pump charge (C) of one comparison at fb - ref = error, at the parameters' pump code.

        The measured charge curve is followed piecewise and extended by its end slopes. Without a
        curve the charge is Icp times the error less the pump's zero.
        """
        if self.charge_offsets is None:
            return self.reference_current * (error - self.pump_offset)
        offsets, values = self.charge_offsets, self.charge_values
        index = min(max(bisect.bisect_right(offsets, error) - 1, 0), len(offsets) - 2)
        share = (error - offsets[index]) / (offsets[index + 1] - offsets[index])
        return values[index] + share * (values[index + 1] - values[index])

    def pump_charge(self, error, vctrl=None):
        """Net charge of one comparison at fb - ref = error with vctrl (that of the last divider edge by default).

        Inside the control window this is the charge curve. Outside it the source's or the sink's
        part is scaled by that current over its value at the window's nearer end, and the change of
        the charge at zero offset is added, both from the pump's currents near the rails.
        """
        charge = self.charge(error)
        if self.rails is None:
            return charge
        vctrl = self.v2 if vctrl is None else vctrl
        edge = min(max(vctrl, WINDOW_MARGIN_V), self.vdd - WINDOW_MARGIN_V)
        if vctrl == edge:
            return charge
        source, sink, zero = self.rail_values(vctrl)
        source_edge, sink_edge, zero_edge = self.rail_values(edge)
        return charge * (source / source_edge if charge > 0 else sink / sink_edge) + zero - zero_edge

    def rail_values(self, vctrl):
        """Source and sink current and zero-offset charge at vctrl, from the rail table."""
        volts, table = self.rails
        if volts[0] <= vctrl <= volts[-1]:
            source, sink, zero = (float(np.interp(vctrl, volts, row)) for row in table)
        else:
            first, last = (0, 1) if vctrl < volts[0] else (-2, -1)
            share = (vctrl - volts[first]) / (volts[last] - volts[first])
            source, sink, zero = (float(row[first] + share * (row[last] - row[first])) for row in table)
        return max(source, 0.0), max(sink, 0.0), zero

    def holding_range(self):
        """Lowest and highest vctrl at which the pump can still move vctrl towards the middle with fb a
        whole reference period off; the supply's ends without rail currents."""
        if self.rails is None:
            return 0.0, self.vdd
        grid = np.linspace(0.0, self.vdd, int(round(self.vdd / 1e-3)) + 1)
        period = self.reference_period
        up = [self.pump_charge(period, volts) > 0 for volts in grid]
        down = [self.pump_charge(-period, volts) < 0 for volts in grid]
        middle = len(grid) // 2
        high = next((grid[index - 1] for index in range(middle, len(grid)) if not up[index]), grid[-1])
        low = next((grid[index + 1] for index in range(middle, -1, -1) if not down[index]), grid[0])
        return float(low), float(high)

    def compare(self, ref_time, fb_time):
        """Pump charge of one comparison, and the sense decision (1 when fb rose before the sampling edge).

        Near the rails the charge follows the pump's measured currents at vctrl of the last divider edge.
        """
        error = fb_time - ref_time
        if self.enable and not self.hold:
            width = self.pump_charge(error) / self.reference_current
            width = max(-self.reference_period, min(self.reference_period, width))
            if width:
                later = max(ref_time, fb_time)
                start = later - abs(width)
                start = max([start, self.time] + [pulse[1] for pulse in self.pulses])
                amount = self.pump_current() * (1 if width > 0 else -1)
                self.pulses.append((start, start + abs(width), amount))
        return 1 if error < self.decision_point() else 0


def channel_log(nint, frac):
    """16 x CODES_PER_NEPER x ln(nint + frac / 2^16), as rtl/fb_domain.sv interpolates it."""
    if not 8 <= nint <= 15 or not 0 <= frac <= FRAC_ONE:
        raise PlantError(f"channel {nint} + {frac}/65536 outside the register ranges")
    if frac == FRAC_ONE:
        return CHANNEL_LOG[nint - 7]
    base, top = CHANNEL_LOG[nint - 8], CHANNEL_LOG[nint - 7]
    return base + (((frac >> 8) * (top - base)) >> 8)


def retuned_weight(weight, log_before, log_after):
    """The LMS weight moved by the change of 16 x CODES_PER_NEPER x ln N, saturating."""
    return min(max(weight + ((log_before - log_after) << 10), 0), (1 << 23) - 1)


class FbLogic:
    """Replica of the fb-domain logic (rtl/fb_domain.sv) from the edge after its presets are loaded."""

    def __init__(self, nint, frac, gain_preset, trim_preset, lms=True, offset=True):
        self.nint, self.frac = nint, frac
        self.log_channel = self.log_previous = channel_log(nint, frac)
        self.arrived = self.retune = False
        self.lms, self.offset = lms, offset
        self.acc, self.carry, self.code = 0, 0, 0
        self.weight = int(gain_preset) << 14
        self.trim = int(trim_preset)
        self.residue_previous = -128
        self.highpass = 0
        self.window = 0
        self.tally = 0
        self.rail_count = 0
        self.cal_fail = False
        self.updates = 0

    @property
    def gain(self):
        return self.weight >> 14

    @property
    def modulus(self):
        return self.nint + self.carry

    def change(self, nint, frac, retune=True):
        """A new channel from the next edge on; with retune, the edge after it moves the gain with the period."""
        channel_log(nint, frac)
        self.nint, self.frac = nint, frac
        self.arrived = retune

    def edge(self, sign):
        """One rising fb edge; sign is the captured decision of the edge before (None before the first)."""
        captured = 0 if sign is None else sign

        # gain moved with the period at a new channel, otherwise the lms on the highpass value of the
        # edge whose sign was captured
        if self.retune:
            self.weight = retuned_weight(self.weight, self.log_previous, self.log_channel)
            self.rail_count = 0
        elif self.lms and self.frac not in (0, FRAC_ONE) and abs(self.highpass) > LMS_THRESHOLD:
            if captured == (self.highpass > 0):
                weight = min(self.weight + 512, (1 << 23) - 1)
            else:
                weight = max(self.weight - 512, 0)
            if (weight >> 14) in (0, GAIN_CODES - 1):
                if self.rail_count == (1 << 14) - 1:
                    self.cal_fail = True
                self.rail_count = min(self.rail_count + 1, 1 << 14)
            else:
                self.rail_count = 0
            self.weight = weight
            self.updates += 1

        # offset loop
        if self.offset:
            tally = self.tally + (1 if captured else -1)
            if self.window == 255:
                self.tally = 0
                if tally >= 16 and self.trim:
                    self.trim -= 1
                elif tally <= -16 and self.trim != 255:
                    self.trim += 1
            else:
                self.tally = tally
            self.window = (self.window + 1) & 255
        else:
            self.window, self.tally = 0, 0

        # log of the channel, registered, and a move of the gain for the next edge
        self.log_previous, self.log_channel = self.log_channel, channel_log(self.nint, self.frac)
        self.retune, self.arrived = self.arrived, False

        # high-pass of the residue applied to this edge, then the accumulator
        residue = self.code - 128
        self.highpass = (residue - self.residue_previous) + self.highpass - (self.highpass >> 2)
        self.residue_previous = residue
        total = self.acc + self.frac
        self.code = self.acc >> 8
        self.acc = total & 0xFFFF
        self.carry = total >> 16


def ideal_lsb(nint, frac, fref_hz):
    return 1 / ((nint + frac / FRAC_ONE) * fref_hz) / CODES


def gain_error(plant, nint, frac, gain=None):
    """DTC LSB at a gain code over one oscillator period / 256, less one."""
    return plant.lsb(gain) / ideal_lsb(nint, frac, 1 / plant.reference_period) - 1


def gain_for_error(plant, nint, frac, error):
    """Gain code whose DTC gain error lies nearest the given error."""
    errors = [gain_error(plant, nint, frac, gain) for gain in range(GAIN_CODES)]
    return int(np.argmin(np.abs(np.asarray(errors) - error)))


def band_search(curves, vpreset, target_hz):
    """Band that the logic's search keeps: four binary trials at the preset vctrl, then the nearer neighbour."""
    if any(curve is None for curve in curves):
        raise PlantError("the band search needs every band's curve")

    def at(band):
        a, b, c = curves[band]
        return a + b * vpreset + c * vpreset * vpreset

    band = 0
    for bit in (8, 4, 2, 1):
        if at(band | bit) <= target_hz:
            band |= bit
    if band + 1 < len(curves) and abs(at(band + 1) - target_hz) < abs(at(band) - target_hz):
        band += 1
    return band


def settle_point(curve, target_hz, vdd):
    """vctrl at which a band's parabola reaches target_hz, and the local gain (Hz/V) there."""
    a, b, c = curve
    if abs(c) < 1e-30:
        roots = [(target_hz - a) / b]
    else:
        roots = [root.real for root in np.roots([c, b, a - target_hz]) if abs(root.imag) < 1e-9]
    slopes = [(root, b + 2 * c * root) for root in roots if b + 2 * c * root > 0]
    if not slopes:
        raise PlantError(f"no rising point of the band reaches {target_hz / 1e6:.2f} MHz")
    vctrl, kvco = min(slopes, key=lambda pair: abs(pair[0] - vdd / 2))
    return float(vctrl), float(kvco)


def channel(frequency_hz, fref_hz=50e6):
    """nint and frac that the registers take for an output frequency."""
    ratio = frequency_hz / fref_hz
    nint = min(int(math.floor(ratio + 1e-12)), 15)
    frac = int(round((ratio - nint) * FRAC_ONE))
    if not 8 <= nint <= 15 or not 0 <= frac <= FRAC_ONE:
        raise PlantError(f"{frequency_hz / 1e6:.3f} MHz is outside the channel range")
    return nint, frac


class LoopRun:
    """Per-edge run of the plant and the logic, started at a divider edge.

    At fb edge k the plant compares it with reference edge k, the logic updates with the sign of
    edge k - 1, the next divider edge takes the modulus read after fb edge k - 1, and fb edge k + 1
    follows that divider edge by the DTC delay of the code set at fb edge k.

    `held` division cycles first pass with the pump held and no reference. The reference edge of
    the first compared fb edge then leads it by start_error. Each call of run() continues from
    where the last one ended and returns, for every reference cycle, the next divider edge time,
    the VCO periods counted to it, the phase error fb - ref and the gain and trim codes after
    that edge.
    """

    def __init__(self, plant, logic, start_error=0.0, held=0):
        self.plant, self.logic = plant, logic
        self.modulus = logic.modulus
        self.count = 0
        self.sign_before = None
        plant.gain, plant.trim = logic.gain, logic.trim
        self.fb = plant.time + plant.dtc_delay(logic.code)
        hold = plant.hold
        plant.hold = True
        for _ in range(held):
            logic.edge(None)
            plant.gain, plant.trim = logic.gain, logic.trim
            div = plant.next_div(self.modulus)
            self.count += self.modulus
            self.modulus = logic.modulus
            self.fb = div + plant.dtc_delay(logic.code)
        plant.hold = hold
        self.start_div = plant.time
        self.start_count = self.count
        self.first_reference = self.fb - start_error
        self.index = 0

    def reference(self, index=None):
        """Time of reference edge `index`, by default the one that the next fb edge is compared with."""
        return self.first_reference + (self.index if index is None else index) * self.plant.reference_period

    def release(self, time):
        """Pairs the next fb edge with the first reference edge after time, as a phase detector
        released from hold pairs the first edge of each input."""
        self.index = math.floor((time - self.first_reference) / self.plant.reference_period + 1e-9) + 1

    def run(self, cycles, until=None):
        """Up to `cycles` comparisons, stopping before an fb edge later than until."""
        plant, logic = self.plant, self.logic
        period = plant.reference_period
        divs, counts, errors, gains, trims, fbs = [], [], [], [], [], []
        for _ in range(cycles):
            if until is not None and self.fb > until:
                break
            reference = self.first_reference + self.index * period
            sign = plant.compare(reference, self.fb)
            logic.edge(self.sign_before)
            self.sign_before = sign
            plant.gain, plant.trim = logic.gain, logic.trim
            div = plant.next_div(self.modulus)
            self.count += self.modulus
            self.modulus = logic.modulus
            divs.append(div)
            counts.append(self.count)
            errors.append(self.fb - reference)
            gains.append(logic.gain)
            trims.append(logic.trim)
            fbs.append(self.fb)
            self.fb = div + plant.dtc_delay(logic.code)
            self.index += 1
        return {"div_s": np.asarray(divs), "count": np.asarray(counts, dtype=float),
                "error_s": np.asarray(errors), "gain": np.asarray(gains, dtype=int),
                "trim": np.asarray(trims, dtype=int), "fb_s": np.asarray(fbs)}


def run_loop(plant, logic, cycles, start_error=0.0):
    return LoopRun(plant, logic, start_error).run(cycles)


def output_phase(div_s, count, ratio, fref_hz):
    """Output phase (rad) at each divider edge, against an ideal clock at ratio x fref, mean removed."""
    div_s = np.asarray(div_s, dtype=float)
    count = np.asarray(count, dtype=float)
    if div_s.ndim != 1 or div_s.shape != count.shape or div_s.size < 16:
        raise PlantError("need sixteen or more divider edges with their counts")
    frequency = ratio * fref_hz
    error = (div_s - div_s[0]) - (count - count[0]) / frequency
    return 2 * np.pi * frequency * (error - np.mean(error))


def spur_dbc(phase_rad, sample_hz, high_hz=25e6, low_hz=None):
    """Largest discrete sideband of a phase record (rad), in dBc, and its offset frequency.

    A flat-top window reads a tone within 0.02 dB wherever it falls between bins. A phase sine of
    amplitude A gives sidebands of A/2 against the carrier. Offsets below low_hz (default: the
    window's main lobe) and above high_hz are left out.
    """
    phase = np.asarray(phase_rad, dtype=float)
    if phase.ndim != 1 or phase.size < 64:
        raise PlantError("need a phase record of 64 samples or more")
    if not np.all(np.isfinite(phase)):
        raise PlantError("phase record holds nan or inf")
    if not (sample_hz > 0 and high_hz > 0):
        raise PlantError("sample rate and band must be positive")
    size = phase.size
    ramp = np.arange(size)
    phase = phase - np.polyval(np.polyfit(ramp, phase, 1), ramp)
    window = windows.flattop(size, sym=False)
    spectrum = np.abs(np.fft.rfft(phase * window)) / np.sum(window)
    frequency = np.fft.rfftfreq(size, 1 / sample_hz)
    low = 6 * sample_hz / size if low_hz is None else low_hz
    inside = (frequency >= low) & (frequency <= high_hz)
    if not np.any(inside):
        raise PlantError("no frequency bin inside the band")
    index = np.flatnonzero(inside)[np.argmax(spectrum[inside])]
    if spectrum[index] <= 0:
        return -math.inf, float(frequency[index])
    return float(20 * np.log10(spectrum[index])), float(frequency[index])


def converged_after(errors, tolerance):
    """First index from which every value lies within tolerance, or None."""
    errors = np.abs(np.asarray(errors, dtype=float))
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise PlantError("need a finite error record")
    outside = np.flatnonzero(errors > tolerance)
    if outside.size == 0:
        return 0
    return None if outside[-1] == errors.size - 1 else int(outside[-1] + 1)


def open_loop(params, kvco_hz_per_v, ratio, icp_code=None):
    """Impulse-invariant open loop of the sampled loop with its half-period delay, as a discrete TransferFunction.

    Each comparison is an impulse of charge Icp x error, landing half a reference period after the
    sampling instant, into Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))) and the
    oscillator's integrator, divided by N.
    """
    period = 1 / params["fref_hz"]
    icp = params["icp_a"] / (2 + params["icp_code"]) * (2 + (params["icp_code"] if icp_code is None else icp_code))
    resistance, c1, c2 = params["r_ohm"], params["c1_f"], params["c2_f"]
    total = c1 + c2
    zero = resistance * c1
    pole = resistance * c1 * c2 / total
    gain = icp * kvco_hz_per_v / (ratio * total)
    decay = math.exp(-period / pole)
    # over the common denominator (z - 1)^2 (z - decay)
    one, fade = [1.0, -1.0], [1.0, -decay]
    numerator = np.polyadd(np.polymul([period, 0.0], fade), np.polymul([-0.5 * period], np.polymul(one, fade)))
    numerator = np.polyadd(numerator, np.polymul([zero - pole], np.polymul(one, fade)))
    numerator = np.polyadd(numerator, np.polymul([(pole - zero) * math.sqrt(decay)], np.polymul(one, one)))
    denominator = np.polymul(np.polymul(one, one), fade)
    return control.tf(period * gain * numerator, denominator, period)


def continuous_open_loop(params, kvco_hz_per_v, ratio):
    """The same loop in continuous time, without the sampling delay."""
    icp = params["icp_a"]
    resistance, c1, c2 = params["r_ohm"], params["c1_f"], params["c2_f"]
    total = c1 + c2
    s = control.tf("s")
    impedance = (1 + s * resistance * c1) / (s * total * (1 + s * resistance * c1 * c2 / total))
    return icp * impedance * kvco_hz_per_v / (ratio * s)


def loop_figures(loop, period, points=4000):
    """Closed-loop -3 dB bandwidth (Hz) of output over reference phase, and phase margin (deg) at the unity crossing."""
    closed = control.feedback(loop, 1)
    if not np.all(np.abs(closed.poles()) < 1):
        raise PlantError("the sampled loop is unstable")
    frequency = np.logspace(3, np.log10(0.5 / period), points)
    response = np.abs(closed(np.exp(2j * np.pi * frequency * period)))
    below = np.flatnonzero(response < 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise PlantError("no -3 dB point below half the reference frequency")
    index = below[0]
    left, right = np.log(response[index - 1]), np.log(response[index])
    share = (math.log(1 / math.sqrt(2)) - left) / (right - left)
    bandwidth = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))

    def excess(hertz):
        return abs(loop(np.exp(2j * np.pi * hertz * period))) - 1

    gain = np.abs(loop(np.exp(2j * np.pi * frequency * period))) - 1
    crossing = np.flatnonzero((gain[:-1] > 0) & (gain[1:] <= 0))
    if crossing.size != 1:
        raise PlantError(f"the open loop crosses unity gain {crossing.size} times")
    crossover = brentq(excess, frequency[crossing[0]], frequency[crossing[0] + 1], xtol=1e-3)
    margin = 180 + math.degrees(np.angle(loop(np.exp(2j * np.pi * crossover * period))))
    return bandwidth, float(margin)


def channel_grid(step_hz=1e6, low_hz=400e6, high_hz=800e6):
    frequencies = np.arange(low_hz, high_hz + step_hz / 2, step_hz)
    return [float(value) for value in frequencies]


def loop_sweep(params, frequencies):
    """Band, vctrl, local Kvco, bandwidth and margin of every channel, with the band that the search picks."""
    curves = band_curves(params["bands"])
    vdd, fref = params["vdd"], params["fref_hz"]
    rows = []
    for frequency in frequencies:
        nint, frac = channel(frequency, fref)
        ratio = nint + frac / FRAC_ONE
        target = ratio * fref
        band = band_search(curves, params["vpreset_v"], target)
        vctrl, kvco = settle_point(curves[band], target, vdd)
        bandwidth, margin = loop_figures(open_loop(params, kvco, ratio), 1 / fref)
        rows.append({"frequency_hz": target, "nint": nint, "frac": frac, "band": band, "vctrl": vctrl,
                     "kvco_hz_per_v": kvco, "bandwidth_hz": bandwidth, "margin_deg": margin,
                     "in_window": 0.5 <= vctrl <= vdd - 0.5})
    return rows


def start_plant(params, nint, frac, gain=None, trim=TRIM_MID, gain_steps=None, band=None, vctrl=None):
    """Plant placed in the band and at the vctrl of a channel, as lock leaves it."""
    plant = Plant(params, gain_steps=gain_steps)
    target = (nint + frac / FRAC_ONE) * params["fref_hz"]
    plant.band = band_search(plant.curves, params["vpreset_v"], target) if band is None else band
    if vctrl is None:
        vctrl, _ = settle_point(plant.curve(plant.band), target, params["vdd"])
    plant.start(0.0, vctrl)
    if gain is not None:
        plant.gain = gain
    plant.trim = trim
    return plant


def lms_run(params, nint, frac, start_error_pct, sense_shift_s, cycles, gain_steps=None, code_error=None):
    """LMS and offset loop from a gain error and an extra sense offset; returns the record and the logic."""
    plant = start_plant(params, nint, frac, gain_steps=gain_steps)
    if code_error is not None:
        plant.code_error = list(code_error)
    gain = gain_for_error(plant, nint, frac, start_error_pct / 100)
    plant.sense_offset += sense_shift_s
    logic = FbLogic(nint, frac, gain, TRIM_MID)
    record = run_loop(plant, logic, cycles)
    errors = np.array([gain_error(plant, nint, frac, code) for code in record["gain"]])
    record["gain_error"] = errors
    record["start_gain"] = gain
    return record, logic, plant


def moving_mean(values, span):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < span or span < 1:
        raise PlantError(f"need a record of {span} values or more")
    sums = np.cumsum(np.concatenate([[0.0], values]))
    return (sums[span:] - sums[:-span]) / span


def lms_summary(record, tolerance=0.005, tail=8192, span=1024):
    """Convergence of the gain error: the first cycle from which its mean over span cycles stays within tolerance.

    The sign-LMS dithers the gain code across one or two steps for good, so the code itself can sit
    a step outside the tolerance now and then after it has converged.
    """
    errors = record["gain_error"]
    settled = converged_after(moving_mean(errors, span), tolerance)
    if settled is not None:
        settled += span
    return {
        "cycles": settled,
        "final_error_pct": 100 * float(np.mean(errors[-tail:])),
        "final_spread_pct": 100 * float(np.ptp(errors[-tail:])),
    }


class VotingLogic(FbLogic):
    """The fb-domain logic with its gain held, recording the step that the sign-LMS would take at each edge.

    A vote of +1 would raise the gain, -1 would lower it, under the same rule and threshold as the LMS.
    """

    def __init__(self, nint, frac, gain_preset, trim_preset, offset=True):
        super().__init__(nint, frac, gain_preset, trim_preset, lms=False, offset=offset)
        self.votes = []

    def edge(self, sign):
        captured = 0 if sign is None else sign
        if self.frac not in (0, FRAC_ONE) and abs(self.highpass) > LMS_THRESHOLD:
            self.votes.append(1 if captured == (self.highpass > 0) else -1)
        super().edge(sign)


def held_gain_run(params, nint, frac, error, cycles):
    """Loop run with the DTC's gain held at a fractional error from Tvco/256 over the endpoint LSB.

    The full scale of the preset gain code is scaled to give the error exactly, and the offset loop
    runs as it does beside the LMS. Returns the record and the voting logic.
    """
    plant = start_plant(params, nint, frac)
    plant.dtc_scale = (1 + error) * ideal_lsb(nint, frac, params["fref_hz"]) / plant.lsb()
    logic = VotingLogic(nint, frac, plant.gain, TRIM_MID)
    record = run_loop(plant, logic, cycles)
    return record, logic


def lms_vote(params, nint, frac, error, cycles=BALANCE_CYCLES, skip=BALANCE_SKIP):
    """Mean LMS vote over the edges after skip, with the gain held at a fractional error."""
    _, logic = held_gain_run(params, nint, frac, error, cycles)
    counted = logic.votes[int(len(logic.votes) * skip / cycles):]
    if not counted:
        raise PlantError(f"no LMS update at {nint} + {frac}/65536")
    return float(np.mean(counted))


def lms_balance(params, nint, frac, low=-0.02, high=0.02, resolution=2e-4, cycles=BALANCE_CYCLES):
    """Gain error (fraction, endpoint LSB against Tvco/256) at which the sign-LMS's mean vote changes sign.

    This is where a sign-LMS settles with the DTC's nonlinearity as measured. It is found by
    bisection between low and high, where the votes must raise and lower the gain respectively.
    """
    if not low < high:
        raise PlantError("the search needs low below high")
    if lms_vote(params, nint, frac, low, cycles) <= 0 or lms_vote(params, nint, frac, high, cycles) >= 0:
        raise PlantError(f"the LMS votes do not change sign between {100 * low:+.2f} and {100 * high:+.2f} %")
    while high - low > resolution:
        middle = (low + high) / 2
        if lms_vote(params, nint, frac, middle, cycles) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def held_gain_spur(params, nint, frac, error, cycles=SPUR_CYCLES, fft_cycles=FFT_CYCLES):
    """Worst spur (dBc) and its offset (Hz) with the gain held at a fractional error, as spur_run reads it."""
    record, _ = held_gain_run(params, nint, frac, error, cycles)
    ratio = nint + frac / FRAC_ONE
    phase = output_phase(record["div_s"][-fft_cycles:], record["count"][-fft_cycles:], ratio, params["fref_hz"])
    return spur_dbc(phase, params["fref_hz"])


def spur_run(params, nint, frac, cycles, fft_cycles, gain_steps=None, code_error=None):
    """Fractional run from the preset gain with LMS and offset loop, spur over the last fft_cycles."""
    plant = start_plant(params, nint, frac, gain_steps=gain_steps)
    if code_error is not None:
        plant.code_error = list(code_error)
    logic = FbLogic(nint, frac, params["dtc"]["preset_gain"], TRIM_MID)
    record = run_loop(plant, logic, cycles)
    ratio = nint + frac / FRAC_ONE
    phase = output_phase(record["div_s"][-fft_cycles:], record["count"][-fft_cycles:], ratio, params["fref_hz"])
    spur, offset = spur_dbc(phase, params["fref_hz"])
    return {"spur_dbc": spur, "offset_hz": offset, "record": record, "logic": logic, "plant": plant}


def lock_time(fb_s, start, period, window=LOCK_WINDOW, windows=LOCK_WINDOWS):
    """End of the first `windows` windows in a row, each of `window` reference periods from start on,
    that hold exactly `window` fb edges, as the sequencer declares lock; None if the edges end first."""
    fb = np.asarray(fb_s, dtype=float)
    if fb.ndim != 1 or not np.all(np.isfinite(fb)) or np.any(np.diff(fb) <= 0):
        raise PlantError("need finite fb edge times in rising order")
    if not (period > 0 and window > 0 and windows > 0):
        raise PlantError("period, window and count must be positive")
    span = window * period
    good, begin = 0, start
    while fb.size and begin + span <= fb[-1]:
        end = begin + span
        edges = int(np.count_nonzero((fb >= begin) & (fb < end)))
        good = good + 1 if edges == window else 0
        if good == windows:
            return end
        begin = end
    return None


def merged(records):
    return {key: np.concatenate([record[key] for record in records]) for key in records[0]}


def law_weight(weight, ratio_before, ratio_after):
    """Weight whose code follows the DAC's unit-count law, (230 + g)/(741 - g), to the new period."""
    gain = weight / (1 << 14)
    fixed, top = DAC_FIXED_UNITS, DAC_FIXED_UNITS + GAIN_CODES - 1
    scale = (fixed + gain) / (top - gain) * ratio_before / ratio_after
    gain = (top * scale - fixed) / (1 + scale)
    return int(min(max(round(gain * (1 << 14)), 0), (1 << 23) - 1))


def table_weight(plant, weight, ratio_before, ratio_after):
    """Weight whose code gives the plant's own full scale, scaled to the new period."""
    logs = np.log(plant.fullscales)
    codes = np.arange(GAIN_CODES)
    gain = float(np.interp(np.interp(weight / (1 << 14), codes, logs) + math.log(ratio_before / ratio_after),
                           logs, codes))
    return int(min(max(round(gain * (1 << 14)), 0), (1 << 23) - 1))


def change_channel(run, params, nint, frac, time=CHANGE_TIME, rule="period"):
    """A channel write in the middle of a LoopRun, as the logic makes it, run until `time` after the write.

    The LMS and offset loop stop at the write. ARRIVAL_EDGES later the fb domain takes the new
    channel and, under rule "period", moves the gain on the edge after, as rtl/fb_domain.sv does. "none" keeps the
    gain, and "law" and "table" move it along the DAC's unit-count law or the plant's own full
    scale, for comparison. The plant then holds its pump with vctrl pulled to the preset until
    HOLD_CYCLES after the write, in the band that the search keeps (its trials are not replayed),
    and the phase detector pairs the first edges after the release. Lock follows the sequencer's
    windows, which the count captured on the falling reference edge sets half a period after the
    rising edges that fb locks to, and the LMS and offset loop start CALIBRATE_EDGES after it.
    """
    if rule not in RETUNE_RULES:
        raise PlantError(f"unknown retune rule {rule}")
    plant, logic = run.plant, run.logic
    period = plant.reference_period
    ratio_before, ratio_after = logic.nint + logic.frac / FRAC_ONE, nint + frac / FRAC_ONE
    written = run.reference()
    result = {"written_s": written, "gain_before": logic.gain, "cal_fail_before": logic.cal_fail}
    logic.lms = logic.offset = False
    records = [run.run(ARRIVAL_EDGES)]

    logic.change(nint, frac, retune=rule == "period")
    if rule == "law":
        logic.weight = law_weight(logic.weight, ratio_before, ratio_after)
    elif rule == "table":
        logic.weight = table_weight(plant, logic.weight, ratio_before, ratio_after)
    plant.hold = plant.preset = True
    plant.band = band_search(plant.curves, params["vpreset_v"], ratio_after * params["fref_hz"])
    records.append(run.run(2))
    result["gain_after"] = logic.gain
    released = written + HOLD_CYCLES * period
    while run.fb <= released:
        records.append(run.run(HOLD_CYCLES, until=released))
    plant.hold = plant.preset = False
    run.release(released)

    # acquisition, one lock window at a time
    begin = len(records)
    locked = None
    while locked is None:
        if run.reference() - released > ACQUIRE_LIMIT * period:
            raise PlantError(f"no lock within {ACQUIRE_LIMIT} cycles at {ratio_after:.4f}")
        records.append(run.run(2 * LOCK_WINDOW, until=run.reference() + LOCK_WINDOW * period))
        locked = lock_time(merged(records[begin:])["fb_s"], released + period / 2, period)
    records.append(run.run(CALIBRATE_EDGES))
    logic.lms = logic.offset = True
    end = written + time
    if locked + CHANGE_WINDOW * period > end:
        raise PlantError(f"lock {(locked - written) * 1e6:.1f} us after the write leaves no window before "
                         f"{time * 1e6:.0f} us")
    while run.fb <= end:
        records.append(run.run(1 << 14, until=end))

    record = merged(records)
    fref = params["fref_hz"]
    result.update({"record": record, "locked_s": locked, "ratio": ratio_after,
                   "spur_lock": window_spur(record, locked + CHANGE_WINDOW * period, ratio_after, fref),
                   "spur_end": window_spur(record, end, ratio_after, fref),
                   "gain_end": logic.gain, "cal_fail": logic.cal_fail,
                   "gain_needed": gain_for_error(plant, nint, frac, 0.0),
                   "error_after": gain_error(plant, nint, frac, result["gain_after"]),
                   "error_end": gain_error(plant, nint, frac, logic.gain)})
    return result


def window_spur(record, end_s, ratio, fref_hz, cycles=CHANGE_WINDOW):
    """Worst spur (dBc) and its offset (Hz) over the last `cycles` divider edges up to end_s."""
    divs = np.asarray(record["div_s"], dtype=float)
    last = int(np.searchsorted(divs, end_s, side="right"))
    if last < cycles:
        raise PlantError(f"{last} divider edges before {end_s * 1e6:.1f} us, {cycles} needed")
    phase = output_phase(divs[last - cycles:last], record["count"][last - cycles:last], ratio, fref_hz)
    return spur_dbc(phase, fref_hz)


def channel_change_run(params, ratios=CHANGE_RATIOS, settle_cycles=CHANGE_SETTLE_CYCLES, time=CHANGE_TIME,
                       rule="period", gain_steps=None):
    """Lock and LMS at the first ratio from the preset gain, then a write of each later ratio in turn."""
    fref = params["fref_hz"]
    nint, frac = channel(ratios[0] * fref, fref)
    plant = start_plant(params, nint, frac, gain_steps=gain_steps)
    logic = FbLogic(nint, frac, params["dtc"]["preset_gain"], TRIM_MID)
    run = LoopRun(plant, logic)
    settled = run.run(settle_cycles)
    start = {"gain": logic.gain, "error": gain_error(plant, nint, frac),
             "spur": spur_dbc(output_phase(settled["div_s"][-CHANGE_WINDOW:], settled["count"][-CHANGE_WINDOW:],
                                           nint + frac / FRAC_ONE, fref), fref)}
    changes = [change_channel(run, params, *channel(ratio * fref, fref), time, rule) for ratio in ratios[1:]]
    return start, changes


def step_run(params, nint, frac_before, frac_after, cycles_before, cycles_after, vctrl0, band=None, gain=None,
             trim=TRIM_MID, start_error=0.0, zero=None, held_cycles=0, lms=False, offset=False, drift=0.0):
    """Output frequency (Hz) of the model over each division cycle of a channel step through the accumulator.

    The logic leaves reset at a divider edge with vctrl0 (and the C1 node at zero, vctrl0 if not
    given), in the band given (if None, the only band measured or else the search's band), the DTC
    at gain (the preset if None), and the LMS and offset loop as lms and offset say. held_cycles
    division cycles pass with the pump held, and the reference edge of the next fb edge leads it
    by start_error (fb - ref). frac changes from frac_before to frac_after after cycles_before
    comparisons, so the fb edge that follows takes the new value. Entry k is the VCO periods of
    the division cycle that starts at the divider edge of compared fb edge k, over its span, and
    there are cycles_before + cycles_after entries. drift moves the band's frequency by that
    fraction, for a start at the frequency that the transistor run measured at vctrl0.
    """
    plant = Plant(params)
    plant.drift = drift
    ratio = nint + frac_before / FRAC_ONE
    measured = [index for index, curve in enumerate(plant.curves) if curve is not None]
    if band is None:
        band = measured[0] if len(measured) == 1 else band_search(plant.curves, params["vpreset_v"],
                                                                  ratio * params["fref_hz"])
    plant.band = band
    plant.start(0.0, vctrl0, zero)
    logic = FbLogic(nint, frac_before, params["dtc"]["preset_gain"] if gain is None else gain, trim,
                    lms=lms, offset=offset)
    run = LoopRun(plant, logic, start_error, held_cycles)
    before = run.run(cycles_before)
    logic.frac = frac_after
    after = run.run(cycles_after)
    divs = np.concatenate([[run.start_div], before["div_s"], after["div_s"]])
    counts = np.concatenate([[run.start_count], before["count"], after["count"]])
    return np.diff(counts) / np.diff(divs)


def print_parameters(params):
    converter, sense = params["dtc"], params["sense"]
    figures = {
        "icp_ua": params["icp_a"] * 1e6,
        "pump_offset_ps": params["pump_offset_s"] * 1e12,
        "filter_r_kohm": params["r_ohm"] / 1e3,
        "filter_c1_pf": params["c1_f"] * 1e12,
        "filter_c2_pf": params["c2_f"] * 1e12,
        "vpreset_v": params["vpreset_v"],
        "pfd_reset_ps": params["pfd_reset_s"] * 1e12,
        "dtc_preset_gain": converter["preset_gain"],
        "dtc_lsb_ps": converter["lsb_s"] * 1e12,
        "dtc_base_delay_ps": converter["base_delay_s"] * 1e12,
        "sense_offset_ps": sense["offset_s"] * 1e12,
        "sense_clk_to_sign_ps": sense["clk_to_sign_s"] * 1e12,
        "fmin_mhz": params["bands"][0]["freq_hz"][0] / 1e6,
        "fmax_mhz": params["bands"][-1]["freq_hz"][-1] / 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in params.get("cpu_s", {}).items():
        print(f"params_{name}_cpu_s = {value:.1f}")


def write_sweep(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_mhz", "nint", "frac", "band", "vctrl_v", "kvco_mhz_per_v", "bandwidth_mhz",
                         "phase_margin_deg"])
        for row in rows:
            writer.writerow([f"{row['frequency_hz'] / 1e6:.4f}", row["nint"], row["frac"], row["band"],
                             f"{row['vctrl']:.4f}", f"{row['kvco_hz_per_v'] / 1e6:.3f}",
                             f"{row['bandwidth_hz'] / 1e6:.4f}", f"{row['margin_deg']:.3f}"])


def report_loop(params, folder):
    rows = loop_sweep(params, channel_grid())
    write_sweep(folder / "loop_sweep.csv", rows)
    bandwidths = [row["bandwidth_hz"] for row in rows]
    margins = [row["margin_deg"] for row in rows]
    low, high = int(np.argmin(bandwidths)), int(np.argmax(bandwidths))
    print(f"bandwidth_mhz = {bandwidths[low] / 1e6:.4f}")
    print(f"bandwidth_mhz = {bandwidths[high] / 1e6:.4f}")
    print(f"bandwidth_lowest_at_mhz = {rows[low]['frequency_hz'] / 1e6:.3f}")
    print(f"bandwidth_highest_at_mhz = {rows[high]['frequency_hz'] / 1e6:.3f}")
    worst = int(np.argmin(margins))
    print(f"phase_margin_deg = {margins[worst]:.3f}")
    print(f"phase_margin_lowest_at_mhz = {rows[worst]['frequency_hz'] / 1e6:.3f}")
    print(f"channels = {len(rows)}")
    print(f"channels_outside_window = {sum(not row['in_window'] for row in rows)}")
    for frequency in NAMED_CHANNELS:
        row = min(rows, key=lambda item: abs(item["frequency_hz"] - frequency))
        name = f"channel{frequency / 1e6:.0f}"
        print(f"{name}_bandwidth_mhz = {row['bandwidth_hz'] / 1e6:.4f}")
        print(f"{name}_phase_margin_deg = {row['margin_deg']:.3f}")
        print(f"{name}_band = {row['band']}")
        print(f"{name}_vctrl_v = {row['vctrl']:.4f}")
    return rows


def report_lms(params, gain_steps=None, code_error=None):
    worst_cycles, worst_error, failed = 0, 0.0, 0
    for frac in LMS_FRACTIONS:
        for start, shift in LMS_CASES:
            record, logic, _ = lms_run(params, 15, frac, start, shift, LMS_CYCLES, gain_steps, code_error)
            summary = lms_summary(record)
            name = (f"lms_f{100 * frac / FRAC_ONE:.0f}_gain{'plus' if start > 0 else 'minus'}{abs(start)}"
                    f"_offset{'plus' if shift > 0 else 'minus'}{abs(shift) * 1e12:.0f}")
            cycles = summary["cycles"]
            print(f"{name}_cycles = {LMS_CYCLES if cycles is None else cycles}")
            print(f"{name}_final_error_pct = {summary['final_error_pct']:.4f}")
            print(f"{name}_trim = {logic.trim}")
            if cycles is None or logic.cal_fail:
                failed += 1
            worst_cycles = max(worst_cycles, LMS_CYCLES if cycles is None else cycles)
            worst_error = max(worst_error, abs(summary["final_error_pct"]))
    print(f"lms_cycles = {worst_cycles}")
    print(f"lms_convergence_us = {worst_cycles / params['fref_hz'] * 1e6:.1f}")
    print(f"lms_final_error_pct = {worst_error:.4f}")
    print(f"lms_not_converged = {failed}")

    cal_fail = 0
    for nint, frac in END_CHANNELS:
        plant = start_plant(params, nint, frac, gain_steps=gain_steps)
        logic = FbLogic(nint, frac, params["dtc"]["preset_gain"], TRIM_MID)
        record = run_loop(plant, logic, END_CYCLES)
        errors = np.array([gain_error(plant, nint, frac, code) for code in record["gain"]])
        record["gain_error"] = errors
        cycles = lms_summary(record)["cycles"]
        name = f"lms_channel{(nint + frac / FRAC_ONE) * params['fref_hz'] / 1e6:.1f}".replace(".", "p")
        print(f"{name}_cycles = {END_CYCLES if cycles is None else cycles}")
        print(f"{name}_gain = {logic.gain}")
        print(f"{name}_final_error_pct = {100 * np.mean(errors[-8192:]):.4f}")
        print(f"{name}_cal_fail = {int(logic.cal_fail)}")
        cal_fail += int(logic.cal_fail)
    print(f"lms_cal_fail = {cal_fail}")


def gain_step_samples(corner, path=None):
    """Measured one-code steps of the DTC gain DAC under mismatch, one {gain code: step} a sample, or None.

    None means that the data file or its corner is missing, and the nominal DAC is used.
    """
    path = Path(path) if path is not None else Path(__file__).resolve().parent / "data" / "dtc_gain_steps.json"
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
        samples = data["corners"].get(corner)
        if not samples:
            return None
        return [{int(code): float(step) for code, step in sample["step"].items()} for sample in samples]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise PlantError(f"garbled gain step file {path}: {error}") from None


def report_spur(params, ratio, code_error=None, steps_path=None):
    nint, frac = channel(ratio * params["fref_hz"], params["fref_hz"])
    samples = gain_step_samples(params["corner"], steps_path)
    print(f"spur_dac_samples = {0 if samples is None else len(samples)}")
    worst = None
    for index, steps in enumerate(samples or []):
        result = spur_run(params, nint, frac, SPUR_CYCLES, FFT_CYCLES, steps, code_error)
        print(f"spur_dbc_dac_sample{index + 1} = {result['spur_dbc']:.3f}")
        if worst is None or result["spur_dbc"] > worst["spur_dbc"]:
            worst = result
    if worst is None:
        worst = spur_run(params, nint, frac, SPUR_CYCLES, FFT_CYCLES, None, code_error)
    result = worst
    plant, logic = result["plant"], result["logic"]
    print(f"spur_dbc = {result['spur_dbc']:.3f}")
    print(f"spur_offset_mhz = {result['offset_hz'] / 1e6:.4f}")
    print(f"spur_gain = {logic.gain}")
    print(f"spur_gain_error_pct = {100 * gain_error(plant, nint, frac):.4f}")
    print(f"spur_trim = {logic.trim}")
    errors = result["record"]["error_s"][-FFT_CYCLES:]
    print(f"spur_phase_error_mean_ps = {np.mean(errors) * 1e12:.3f}")
    print(f"spur_phase_error_pp_ps = {np.ptp(errors) * 1e12:.3f}")
    return result


def report_channel_change(params, rule="period", steps_path=None):
    """The channel changes of CHANGE_RATIOS, with each DAC mismatch sample in turn where there are
    samples, and each figure of a change from the sample with the worst spur at CHANGE_TIME."""
    samples = gain_step_samples(params["corner"], steps_path) or [None]
    runs = [channel_change_run(params, rule=rule, gain_steps=steps) for steps in samples]
    fref = params["fref_hz"]
    print(f"channel_change_dac_samples = {len(samples) if samples != [None] else 0}")
    start = max((start for start, _ in runs), key=lambda item: item["spur"][0])
    print(f"channel_change_start_gain = {start['gain']}")
    print(f"channel_change_start_spur_dbc = {start['spur'][0]:.3f}")
    label = f"{CHANGE_TIME * 1e6:.0f}us"
    worst = -math.inf
    for index in range(len(CHANGE_RATIOS) - 1):
        found = max((changes[index] for _, changes in runs), key=lambda item: item["spur_end"][0])
        name = f"channel_change{index + 1}"
        print(f"{name}_mhz = {found['ratio'] * fref / 1e6:.4f}")
        print(f"{name}_gain_before = {found['gain_before']}")
        print(f"{name}_gain_after = {found['gain_after']}")
        print(f"{name}_gain_needed = {found['gain_needed']}")
        print(f"{name}_error_after_pct = {100 * found['error_after']:.3f}")
        print(f"{name}_lock_us = {(found['locked_s'] - found['written_s']) * 1e6:.2f}")
        print(f"{name}_spur_lock_dbc = {found['spur_lock'][0]:.3f}")
        print(f"{name}_spur_{label}_dbc = {found['spur_end'][0]:.3f}")
        print(f"{name}_spur_{label}_offset_mhz = {found['spur_end'][1] / 1e6:.4f}")
        print(f"{name}_gain_{label} = {found['gain_end']}")
        print(f"{name}_error_{label}_pct = {100 * found['error_end']:.3f}")
        print(f"{name}_cal_fail = {int(found['cal_fail'])}")
        worst = max(worst, found["spur_end"][0])
    print(f"channel_change_spur_dbc = {worst:.3f}")
    return runs


def jitter_transfer(params, ratio, kvco_hz_per_v):
    """Closed-loop shapes of the sampled loop for the jitter estimate, as venfracsynth.jitter.integrate takes them."""
    loop = open_loop(params, kvco_hz_per_v, ratio)
    icp = params["icp_a"]
    period = 1 / params["fref_hz"]

    def transfer(frequency):
        gain = loop(np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * period))
        closed = gain / (1 + gain)
        return {"reference": ratio * closed, "vco": 1 / (1 + gain), "pump": 2 * np.pi * ratio / icp * closed}

    return transfer


def jitter_sources(folder, header, netlist, vdd, params):
    """The jitter estimate's sources at the corner, and the CPU seconds of their runs with their Python."""
    before = sum(item.ru_utime + item.ru_stime for item in
                 (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    found = jitter.sources(folder / "jitter", header, netlist, vdd, params)
    after = sum(item.ru_utime + item.ru_stime for item in
                (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    return found, after - before


def report_jitter(params, ratio, folder, sources):
    nint, frac = channel(ratio * params["fref_hz"], params["fref_hz"])
    curves = band_curves(params["bands"])
    band = band_search(curves, params["vpreset_v"], ratio * params["fref_hz"])
    _, kvco = settle_point(curves[band], ratio * params["fref_hz"], params["vdd"])
    transfer = jitter_transfer(params, nint + frac / FRAC_ONE, kvco)
    result = jitter.integrate(sources, transfer)
    jitter.write_table(folder / "noise.csv", sources, transfer)
    print(f"jitter_ps = {result['total_s'] * 1e12:.4f}")
    for name, value in sorted(result["parts_s"].items()):
        print(f"jitter_{name}_ps = {value * 1e12:.4f}")


def bench():
    def cpu():
        usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        return sum(item.ru_utime + item.ru_stime for item in usage)

    try:
        header, netlist, folder = ngspice.signoff_paths()
        vdd = ngspice.corner_vdd()
        params = parameters.measure(folder / "params", header, netlist, vdd)
        params["generator"] = (f"signoff sim signoff/venfracsynth.toml model --corner {params['corner']}, "
                               "params.json of its run folder (MODEL_STAGE=params stops the bench there)")
        parameters.save(folder / "params.json", params)
        print_parameters(params)
        print(f"params_cpu_s = {cpu():.1f}")
        if os.environ.get("MODEL_STAGE") == "params":
            return 0

        # the jitter row stands at tt alone; its runs go beside the model's own
        ratio = float(os.environ.get("MODEL_RATIO", SPUR_RATIO))
        sys.stdout.flush()
        with ProcessPoolExecutor(max_workers=1, mp_context=get_context("fork")) as pool:
            noise = None
            if params["corner"] == "tt":
                noise = pool.submit(jitter_sources, folder, header, netlist, vdd, params)
            started = cpu()
            report_loop(params, folder)
            report_lms(params)
            report_spur(params, ratio)
            report_channel_change(params)
            print(f"model_cpu_s = {cpu() - started:.1f}")
            if noise is not None:
                sources, seconds = noise.result()
                started = cpu()
                report_jitter(params, ratio, folder, sources)
                print(f"jitter_cpu_s = {seconds + cpu() - started:.1f}")
    except (ngspice.SimulationError, MeasurementError, parameters.ParameterError, PlantError,
            jitter.JitterError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu():.1f}")
    return 0


def read_step_csv(path):
    """Columns of the loop bench's step_frequency.csv: cycle, time (s), transistor and model output (MHz)."""
    path = Path(path)
    if not path.is_file():
        raise PlantError(f"no transistor step run at {path}")
    with open(path) as handle:
        names = handle.readline().strip().split(",")
        data = np.loadtxt(handle, delimiter=",", ndmin=2)
    if names != ["cycle", "time_s", "transistor_mhz", "model_mhz"] or data.shape[1] != 4 or data.shape[0] < 2:
        raise PlantError(f"{path} is not a step_frequency.csv of the loop bench")
    if not np.all(np.isfinite(data)):
        raise PlantError(f"{path} holds nan or inf")
    return {name: data[:, index] for index, name in enumerate(names)}


def compare_step(path):
    """Printout of the model against the last transistor step run, as the loop bench wrote it."""
    columns = read_step_csv(path)
    print(f"step run: {path}")
    print("cycle  transistor_mhz  model_mhz  difference_mhz")
    for cycle, transistor, modelled in zip(columns["cycle"], columns["transistor_mhz"], columns["model_mhz"]):
        print(f"{cycle:5.0f}  {transistor:14.4f}  {modelled:9.4f}  {modelled - transistor:14.4f}")
    difference = np.abs(columns["model_mhz"] - columns["transistor_mhz"])
    print(f"step_largest_difference_mhz = {np.max(difference):.4f}")
    return 0


def fitted_slope_error(inl_lsb):
    """Slope of the least-squares line through code + INL over every code, less one (fraction)."""
    inl = np.asarray(inl_lsb, dtype=float)
    if inl.shape != (CODES,) or not np.all(np.isfinite(inl)):
        raise PlantError(f"need {CODES} finite INL values")
    codes = np.arange(CODES)
    return float(np.polyfit(codes, codes + inl, 1)[0] - 1)


def report_balance(params, channels=((15, LMS_FRACTIONS[0]), (15, LMS_FRACTIONS[1]))):
    """Where the sign-LMS settles against the endpoint gain, with the measured INL, none and twice it."""
    inl = list(params["dtc"]["inl_lsb"])
    print(f"corner = {params['corner']}")
    print(f"inl_worst_lsb = {max(inl, key=abs):.3f}")
    print(f"inl_worst_code = {int(np.argmax(np.abs(inl)))}")
    print(f"fitted_slope_error_pct = {100 * fitted_slope_error(inl):.4f}")
    for nint, frac in channels:
        name = f"f{100 * frac / FRAC_ONE:.0f}"
        for label, scale in (("measured", 1), ("linear", 0), ("doubled", 2)):
            varied = json.loads(json.dumps(params))
            varied["dtc"]["inl_lsb"] = [scale * value for value in inl]
            balance = lms_balance(varied, nint, frac)
            print(f"{name}_balance_{label}_pct = {100 * balance:.4f}")
            if label == "measured":
                measured = balance
        for label, error in (("endpoint", 0.0), ("balance", measured)):
            spur, offset = held_gain_spur(params, nint, frac, error)
            print(f"{name}_spur_{label}_dbc = {spur:.3f}")
            print(f"{name}_spur_{label}_offset_mhz = {offset / 1e6:.4f}")
    return 0


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "step":
            return compare_step(argv[2])
        if len(argv) == 3 and argv[1] == "balance":
            return report_balance(parameters.load(argv[2]))
        if len(argv) in (3, 4) and argv[1] == "channel":
            started = resource.getrusage(resource.RUSAGE_SELF)
            print(f"# gain at the write: {'period' if len(argv) == 3 else argv[3]}")
            report_channel_change(parameters.load(argv[2]), *argv[3:])
            used = resource.getrusage(resource.RUSAGE_SELF)
            print(f"cpu_s = {used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime:.1f}")
            return 0
    except (PlantError, parameters.ParameterError, ValueError, OSError) as error:
        print(f"{argv[1]} failed: {error}", file=sys.stderr)
        return 1
    print("usage: python3 -m venfracsynth.model step STEP_FREQUENCY_CSV | balance PARAMS_JSON | "
          f"channel PARAMS_JSON [{' | '.join(RETUNE_RULES)}]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
