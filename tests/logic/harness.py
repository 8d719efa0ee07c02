import math
from collections import deque

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from venfracsynth import model

PICO = 1e-12

CTRL, NINT, FRAC, BAND, ICP, GAIN, TRIM, MON_WINDOW, STATUS = range(9)
ENABLE, LMS_EN, MON_EN, MON_START, MANUAL = (1 << bit for bit in range(5))
LOCKED, LOST, CAL_FAIL, ACQ_FAIL, BAD_SETTING, MON_DONE, MON_FLAG = (1 << bit for bit in range(7))


class Controls:
    __slots__ = ("en", "hold", "preset", "band", "icp", "gain", "trim", "modulus", "code")

    def __init__(self, word):
        self.code = word & 0xFF
        self.modulus = 2 * ((word >> 9) & 0xF) + ((word >> 8) & 1)
        self.trim = (word >> 13) & 0xFF
        self.gain = (word >> 21) & 0x1FF
        self.icp = (word >> 30) & 0x7
        self.band = (word >> 33) & 0xF
        self.preset = (word >> 37) & 1
        self.hold = (word >> 38) & 1
        self.en = (word >> 39) & 1


class Port:
    """The register port, driven between rising reference edges."""

    def __init__(self, dut):
        self.dut = dut

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_address.value = address
        dut.reg_write_data.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_ref)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_address.value = address
        await Timer(1, "ps")
        return int(dut.reg_read_data.value)

    async def status(self):
        return await self.read(STATUS)


async def reset(dut, cycles=4):
    dut.reg_write.value = 0
    dut.fb.value = 0
    dut.sign.value = 0
    dut.mon_cmp.value = 0
    await Timer(1, "ns")
    dut.reset_n.value = 0
    await Timer(cycles * 20, "ns")
    await FallingEdge(dut.clk_ref)
    dut.reset_n.value = 1

    # the reset synchronisers release two edges later
    await Timer(cycles * 20, "ns")


async def cycles(count):
    await Timer(20 * count, "ns")


def frequency_error(pairs, period):
    """Fractional frequency error of fb from (reference index, fb minus ref) pairs.

    A fb edge that comes later each cycle means a slower output, so the error is minus the
    least-squares slope of the phase error against time. A fit over the whole window, unlike the
    divider's count between its first and last edge, does not carry the quantisation of the two end
    edges, which without cancellation is up to an oscillator period.
    """
    if len(pairs) < 3:
        raise ValueError(f"{len(pairs)} comparisons, at least 3 needed for a slope")
    times = [index * period for index, _ in pairs]
    errors = [error for _, error in pairs]
    mean_time = sum(times) / len(times)
    mean_error = sum(errors) / len(errors)
    spread = sum((time - mean_time) ** 2 for time in times)
    if spread == 0:
        raise ValueError("all comparisons at one reference edge")
    slope = sum((time - mean_time) * (error - mean_error) for time, error in zip(times, errors)) / spread
    return -slope


class Trace:
    """Values kept for the checks: one entry a divider edge, and the changes of the slow controls."""

    def __init__(self):
        self.div = []
        self.moduli = []
        self.pairs = []
        self.changes = {"band": [], "hold": [], "gain": [], "trim": []}
        self.gains = []
        self.updates = []
        self.order_faults = 0
        self.band_moves_released = 0

    def note(self, name, time, value):
        history = self.changes[name]
        if not history or history[-1][1] != value:
            history.append((time, value))

    def frequency_error(self, count, period):
        """Output frequency over the channel's, less one, over the last `count` comparisons."""
        return frequency_error(self.pairs[-count:], period)

    def errors(self, count):
        """fb minus ref of the last `count` comparisons."""
        return [error for _, error in self.pairs[-count:]]


class ClosedLoop:
    """Runs fb and sign from the plant while the test drives the register port.

    Each fb edge is paired with a reference edge as a tri-state detector pairs them: the first of
    each input after the last reset, so edges that come while the other input is awaited are
    swallowed, and nothing is paired while hold is high. sign takes the pair's decision one
    clock-to-sign delay after the reference edge, and falls to 0 for a reference edge that has
    no fb edge in time.
    """

    def __init__(self, dut, params, seed=0, clk_to_sign=None, vctrl_start=None):
        self.dut = dut
        self.params = params
        self.plant = model.Plant(params, seed=seed)
        self.period = 1 / float(params["fref_hz"])
        self.clk_to_sign = float(params["sense"]["clk_to_sign_s"] if clk_to_sign is None else clk_to_sign)
        self.vctrl_start = float(params["bands"][0]["vctrl"][0] if vctrl_start is None else vctrl_start)
        self.trace = Trace()
        self.lms_update = dut.dut.loop_logic.update
        self.task = None
        self.failure = None

    def start(self):
        self.task = cocotb.start_soon(self._guarded())
        return self

    async def _guarded(self):
        try:
            await self._run()
        except model.PlantError as error:
            self.failure = f"plant: {error}"

    def check(self):
        if self.failure:
            raise AssertionError(self.failure)

    def _apply(self, controls):
        plant = self.plant
        plant.enable = bool(controls.en)
        plant.hold = bool(controls.hold)
        plant.preset = bool(controls.preset)
        plant.band = controls.band
        plant.icp = controls.icp
        plant.gain = controls.gain
        plant.trim = controls.trim

    async def _run(self):
        dut = self.dut
        plant = self.plant
        trace = self.trace
        period = self.period
        self.now = get_sim_time("ps")

        async def wait_until(target):
            if target > self.now:
                await Timer(target - self.now, "ps")
                self.now = target

        while True:
            # no fb while the bias is off
            if not int(dut.en.value):
                await RisingEdge(dut.en)
                self.now = get_sim_time("ps")

            start = self.now * PICO
            signs = deque()
            controls = Controls(int(dut.controls.value))
            self._apply(controls)
            plant.start(start, self.vctrl_start if not trace.div else plant.vctrl)
            trace.div.append(start)
            trace.moduli.append(0)
            modulus = controls.modulus
            fb_time = plant.next_div(modulus)
            trace.div.append(plant.time)
            trace.moduli.append(modulus)
            fb_time += plant.dtc_delay(controls.code)
            last_reset = start
            next_ref = math.floor(start / period) + 1
            scheduled = int(dut.sign.value)
            last_signed = next_ref - 1

            while True:
                target = round(fb_time / PICO)
                while signs and signs[0][0] <= target:
                    when, value = signs.popleft()
                    await wait_until(when)
                    dut.sign.value = value
                await wait_until(target)
                updating = int(self.lms_update.value)
                dut.fb.value = 1
                await Timer(1, "ps")
                self.now += 1
                dut.fb.value = 0

                controls = Controls(int(dut.controls.value))
                if not controls.en:
                    break
                self._apply(controls)
                time = self.now * PICO
                if not controls.hold and trace.changes["band"] and trace.changes["band"][-1][1] != controls.band:
                    trace.band_moves_released += 1
                trace.gains.append(controls.gain)
                trace.updates.append(updating)
                trace.note("band", time, controls.band)
                trace.note("hold", time, controls.hold)
                trace.note("gain", time, controls.gain)
                trace.note("trim", time, controls.trim)

                # next divider and fb edges
                div_time = plant.next_div(modulus)
                trace.div.append(div_time)
                trace.moduli.append(modulus)
                modulus = controls.modulus
                fb_time = div_time + plant.dtc_delay(controls.code)
                if fb_time <= time:
                    trace.order_faults += 1
                    fb_time = time + PICO

                # phase detector pairing
                if controls.hold:
                    last_reset = max(last_reset, fb_time)
                    next_ref = max(next_ref, math.floor(fb_time / period) + 1)
                    continue
                if fb_time <= last_reset:
                    continue
                ref_time = next_ref * period
                decision = plant.compare(ref_time, fb_time)
                trace.pairs.append((next_ref, fb_time - ref_time))
                if next_ref > last_signed + 1 and scheduled != 0:
                    skipped = (last_signed + 1) * period + self.clk_to_sign
                    signs.append((max(round(skipped / PICO), self.now + 1), 0))
                    scheduled = 0
                if decision != scheduled:
                    signs.append((round((ref_time + self.clk_to_sign) / PICO), decision))
                    scheduled = decision
                last_signed = next_ref
                if fb_time >= ref_time:
                    last_reset = fb_time
                    next_ref = max(next_ref + 1, math.floor(fb_time / period) + 1)
                else:
                    last_reset = ref_time
                    next_ref += 1


class ArrivalWatch:
    """Each channel that reaches the fb domain: the channel before and after, whether the fb domain
    moves the gain for it, and the LMS weight before and after the second edge after its arrival,
    which moves it, read just after each fb edge."""

    def __init__(self, dut):
        self.dut = dut
        self.arrivals = []
        self.task = cocotb.start_soon(self._run())

    def _channel(self):
        logic = self.dut.dut
        return int(logic.nint_fb.value), int(logic.frac_fb.value)

    async def _run(self):
        logic = self.dut.dut
        before = None
        pending = None
        while True:
            await FallingEdge(self.dut.fb)
            weight = int(logic.loop_logic.weight.value)
            if pending is not None:
                if "weight_before" not in pending:
                    pending["weight_before"] = weight
                    pending["moves"] = int(logic.loop_logic.retune.value)
                else:
                    pending["weight_after"] = weight
                    self.arrivals.append(pending)
                    pending = None
            now = self._channel()
            if int(logic.channel_arrived.value):
                pending = {"channel_before": before, "channel": now}
            before = now


class MonitorResponder:
    """Answers each latch decision of the monitor search from a monitor model.

    The latch fires on the rising edge of mon_start. Every integration is checked to last the
    expected number of reference cycles with dac and swap held.
    """

    def __init__(self, dut, monitor, integrate_cycles=1):
        self.dut = dut
        self.monitor = monitor
        self.integrate_cycles = integrate_cycles
        self.decisions = []
        self.faults = []
        self.biased = []
        self.task = cocotb.start_soon(self._run())
        self.bias_task = cocotb.start_soon(self._bias())

    async def _bias(self):
        while True:
            await RisingEdge(self.dut.mon_en)
            began = get_sim_time("ps")
            await FallingEdge(self.dut.mon_en)
            self.biased.append((get_sim_time("ps") - began) / 20000)

    async def _run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.mon_start)
            began = get_sim_time("ps")
            await ReadOnly()
            held = (int(dut.mon_dac.value), int(dut.mon_swap.value))
            await RisingEdge(dut.mon_start)
            if not int(dut.mon_en.value):
                continue
            length = (get_sim_time("ps") - began) / 20000
            dac, swap = int(dut.mon_dac.value), int(dut.mon_swap.value)
            if (dac, swap) != held:
                self.faults.append(f"dac or swap moved during integration: {held} to {(dac, swap)}")
            if length != self.integrate_cycles:
                self.faults.append(f"integration of {length} reference cycles")
            decision = self.monitor.decide(dac, swap)
            self.decisions.append((dac, swap, decision))
            dut.mon_cmp.value = decision
