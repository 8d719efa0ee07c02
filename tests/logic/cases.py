import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.utils import get_sim_time

from tests.logic import harness
from venfracsynth import model
from tests.logic.harness import (ACQ_FAIL, BAD_SETTING, CAL_FAIL, CTRL, ENABLE, FRAC, GAIN, LMS_EN, LOCKED,
                                 LOST, MANUAL, BAND, MON_DONE, MON_EN, MON_FLAG, MON_START, MON_WINDOW, NINT,
                                 TRIM)
from tests.logic.monitor_model import MonitorModel, code_to_duty

ROOT = Path(__file__).resolve().parents[2]
FREF = 50e6
FRAC_ONE = 1 << 16

# run lengths in reference cycles
LOCK_LIMIT = 12000
SETTLED = 1024
LMS_CYCLES = 20000
SLOW_PATTERN_CYCLES = 30000
SIGN_DELAY_CYCLES = 12000
INTEGER_CYCLES = 1 << 16
RAIL_UPDATES = 1 << 14
DRIFT_CYCLES = 2048
DRIFT = -0.02
HEADROOM = 0.01

GAIN_TOLERANCE = 0.005
OFFSET_TOLERANCE = 3e-12
SPREAD_LIMIT = 40e-12


def corner(name):
    folder = Path(os.environ.get("LOGIC_PARAMS", ROOT / "tests/cases"))
    return json.loads((folder / f"params_{name}.json").read_text())


def summary(dut, case, text):
    """One line of figures for a case, kept beside the results."""
    dut._log.info("%s: %s", case, text)
    path = os.environ.get("LOGIC_SUMMARY")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": case, "summary": text}) + "\n")


def channel(frequency):
    ratio = frequency / FREF
    if ratio >= 16 - 1e-9:
        return 15, FRAC_ONE
    nint = math.floor(ratio)
    return nint, round((ratio - nint) * FRAC_ONE)


def channel_frequency(nint, frac):
    return (nint + frac / FRAC_ONE) * FREF


def gain_error(plant, gain, frequency):
    """DTC LSB at a gain code against one oscillator period over 256 codes."""
    return plant.lsb(gain) * 256 * frequency - 1


def gain_for_error(plant, frequency, error):
    return min(range(512), key=lambda gain: abs(gain_error(plant, gain, frequency) - error))


def nearest_bands(plant, frequency):
    """Bands whose count at the preset voltage lies nearest the reference count; two when they lie
    within one count of each other, because a count is an integer."""
    counts = [128 * plant.band_frequency(band, plant.vpreset) / frequency for band in range(16)]
    order = sorted(range(16), key=lambda band: abs(counts[band] - 128))
    distances = [abs(counts[band] - 128) for band in order[:2]]
    return set(order[:2]) if distances[1] - distances[0] < 1 else {order[0]}


async def start(dut, params, nint, frac, lms=False, gain=None, manual_band=None, **options):
    await harness.reset(dut)
    port = harness.Port(dut)
    loop = harness.ClosedLoop(dut, params, **options).start()
    await port.write(NINT, nint)
    await port.write(FRAC, frac)
    if gain is not None:
        await port.write(GAIN, gain)
    control = ENABLE | (LMS_EN if lms else 0)
    if manual_band is not None:
        await port.write(BAND, manual_band)
        control |= MANUAL
    await port.write(CTRL, control)
    return port, loop


async def wait_status(port, mask, limit, step=64, clear=False):
    """Reference cycles until a status bit is seen set (or cleared), or None."""
    began = get_sim_time("ns")
    while get_sim_time("ns") - began < 20 * limit:
        await harness.cycles(step)
        if bool(await port.status() & mask) != clear:
            return round((get_sim_time("ns") - began) / 20)
    return None


async def lock(port, loop, limit=LOCK_LIMIT):
    waited = await wait_status(port, LOCKED, limit)
    loop.check()
    assert waited is not None, f"no lock within {limit} reference cycles"
    return waited


def settled_checks(loop, frequency, count=SETTLED, cancelled=True):
    """Output frequency, and with a DTC gain set for the channel, the spread of the phase error."""
    trace = loop.trace
    measured = frequency * (1 + trace.frequency_error(count, loop.period))
    assert abs(measured / frequency - 1) < 1e-5, f"output {measured / 1e6:.4f} MHz, {frequency / 1e6:.4f} expected"
    errors = trace.errors(count)
    spread = max(errors) - min(errors)
    if cancelled:
        assert spread < SPREAD_LIMIT, f"phase error spread {spread * 1e12:.1f} ps over {count} comparisons"
    assert trace.order_faults == 0, f"{trace.order_faults} fb edges came before the previous one"
    assert trace.band_moves_released == 0, f"band moved {trace.band_moves_released} times with hold low"
    return measured, spread


# cold start and band search (DR-5, DR-11)

async def cold_start(dut, corner_name):
    params = corner(corner_name)
    nint, frac = 15, 64225
    target = channel_frequency(nint, frac)
    view = model.Plant(params)
    port, loop = await start(dut, params, nint, frac, gain=gain_for_error(view, target, 0.0))
    waited = await lock(port, loop)
    await harness.cycles(SETTLED + 16)
    loop.check()
    measured, spread = settled_checks(loop, target)
    plant = loop.plant
    bands = [band for _, band in loop.trace.changes["band"]][1:]
    expected = nearest_bands(plant, target)
    window = (params["bands"][0]["vctrl"][0], params["bands"][0]["vctrl"][-1])
    summary(dut, f"cold_start_{corner_name}", f"locked after {waited} cycles at {measured / 1e6:.4f} MHz, bands tried {bands}, "
                 f"vctrl {plant.vctrl:.3f} V, spread {spread * 1e12:.1f} ps")
    assert len(bands) <= 6 and bands[0] == 8, f"band search tried {bands}"
    assert bands[-1] in expected, f"band {bands[-1]}, nearest at the preset is {expected}"
    assert window[0] < plant.vctrl < window[1], f"vctrl {plant.vctrl:.3f} V outside the control window"


@cocotb.test()
async def cold_start_tt(dut):
    await cold_start(dut, "tt")


@cocotb.test()
async def cold_start_ss(dut):
    await cold_start(dut, "ss")


@cocotb.test()
async def cold_start_ff(dut):
    await cold_start(dut, "ff")


def edge_targets(plant):
    """Targets near the preset frequency of two adjacent bands: one just under the upper band,
    where four trials alone would keep the lower band, and one just over the lower band."""
    for band in range(15):
        low = plant.band_frequency(band, plant.vpreset)
        high = plant.band_frequency(band + 1, plant.vpreset)
        gap = high / low - 1
        under_high = high * (1 - 0.2 * gap)
        over_low = low * (1 + 0.2 * gap)
        if 420e6 < over_low and under_high < 780e6:
            yield band, under_high, band + 1
            yield band, over_low, band
            return


async def band_edges(dut, corner_name):
    params = corner(corner_name)
    plant_view = model.Plant(params)
    targets = list(edge_targets(plant_view))
    assert targets, "no adjacent bands inside 420 to 780 MHz at the preset voltage"
    port = loop = None
    results = []
    for lower, frequency, expected in targets:
        nint, frac = channel(frequency)
        target = channel_frequency(nint, frac)
        if port is None:
            port, loop = await start(dut, params, nint, frac)
        else:
            await port.write(NINT, nint)
            await port.write(FRAC, frac)
            await harness.cycles(8)
            assert await wait_status(port, LOCKED, 64, step=1, clear=True) is not None, "write did not restart"
        await lock(port, loop)
        await harness.cycles(SETTLED + 16)
        loop.check()
        settled_checks(loop, target, cancelled=False)
        band = loop.trace.changes["band"][-1][1]
        results.append(f"{target / 1e6:.2f} MHz in band {band}, vctrl {loop.plant.vctrl:.3f} V")
        assert band == expected, (f"{target / 1e6:.2f} MHz between bands {lower} and {lower + 1}: "
                                  f"band {band}, nearer is {expected}")
    summary(dut, f"band_edges_{corner_name}", "; ".join(results))


@cocotb.test()
async def band_edges_ss(dut):
    await band_edges(dut, "ss")


@cocotb.test()
async def band_edges_ff(dut):
    await band_edges(dut, "ff")


# gain calibration and offset loop (DR-1, DR-2, DR-13)

def converged_checks(loop, frequency, start_edge):
    plant = loop.plant
    gains = loop.trace.gains
    errors = [gain_error(plant, gain, frequency) for gain in gains[-2048:]]
    mean = sum(errors) / len(errors)
    settled_at = 0
    for index in range(len(gains) - 1, start_edge - 1, -1):
        if abs(gain_error(plant, gains[index], frequency)) > GAIN_TOLERANCE:
            settled_at = index + 1 - start_edge
            break
    offset = plant.sense_offset + (plant.trim - 128) * plant.trim_step
    return mean, settled_at, offset


async def calibration(dut, case, corner_name, nint, frac, error, offset, cycles, clk_to_sign=None):
    params = corner(corner_name)
    frequency = channel_frequency(nint, frac)
    view = model.Plant(params)
    gain = gain_for_error(view, frequency, error)
    port, loop = await start(dut, params, nint, frac, lms=True, gain=gain, clk_to_sign=clk_to_sign)
    if offset is not None:
        loop.plant.sense_offset += offset
    await lock(port, loop)
    start_edge = len(loop.trace.gains)
    start_error = gain_error(loop.plant, loop.trace.gains[-1], frequency)
    await harness.cycles(cycles)
    loop.check()
    status = await port.status()
    mean, settled_at, residual = converged_checks(loop, frequency, start_edge)
    errors = loop.trace.errors(SETTLED)
    summary(dut, case, f"gain error {start_error * 100:+.2f} % at lock, {mean * 100:+.3f} % mean over the last 2048 edges, "
                 f"within 0.5 % from edge {settled_at} after lock; trim {loop.plant.trim}, "
                 f"decision {residual * 1e12:+.2f} ps from the pump's zero; "
                 f"spread {(max(errors) - min(errors)) * 1e12:.1f} ps")
    settled_checks(loop, frequency)
    assert not status & CAL_FAIL, "cal_fail raised"
    assert status & LOCKED, "lock lost"
    assert abs(mean) < GAIN_TOLERANCE, f"gain error {mean * 100:+.3f} % after {cycles} cycles"
    assert abs(residual) <= OFFSET_TOLERANCE, f"sense decision {residual * 1e12:+.2f} ps from the pump's zero"


@cocotb.test()
async def lms_098_gain_high_offset_high(dut):
    await calibration(dut, "lms_098_gain_high_offset_high", "tt", 15, 64225, +0.10, +60e-12, LMS_CYCLES)


@cocotb.test()
async def lms_098_gain_low_offset_low(dut):
    await calibration(dut, "lms_098_gain_low_offset_low", "tt", 15, 64225, -0.10, -60e-12, LMS_CYCLES)


@cocotb.test()
async def lms_030_gain_high_offset_low(dut):
    await calibration(dut, "lms_030_gain_high_offset_low", "tt", 15, 19661, +0.10, -60e-12, LMS_CYCLES)


@cocotb.test()
async def lms_030_gain_low_offset_high(dut):
    await calibration(dut, "lms_030_gain_low_offset_high", "tt", 15, 19661, -0.10, +60e-12, LMS_CYCLES)



# residue patterns of 781 and 391 kHz, well inside the loop bandwidth (DR-2)

@cocotb.test()
async def lms_1_64_gain_high_offset_high(dut):
    await calibration(dut, "lms_1_64_gain_high_offset_high", "tt", 15, 1024, +0.10, +60e-12, SLOW_PATTERN_CYCLES)


@cocotb.test()
async def lms_1_128_gain_low_offset_low(dut):
    await calibration(dut, "lms_1_128_gain_low_offset_low", "tt", 15, 512, -0.10, -60e-12, SLOW_PATTERN_CYCLES)


@cocotb.test()
async def lms_127_128_gain_high_offset_high(dut):
    await calibration(dut, "lms_127_128_gain_high_offset_high", "tt", 15, 65024, +0.10, +60e-12, SLOW_PATTERN_CYCLES)


@cocotb.test()
async def sign_delay_ss(dut):
    params = corner("ss")
    await calibration(dut, "sign_delay_ss", "ss", 15, 32768, +0.05, None, SIGN_DELAY_CYCLES, params["sense"]["clk_to_sign_s"])


@cocotb.test()
async def sign_delay_ff(dut):
    params = corner("ff")
    await calibration(dut, "sign_delay_ff", "ff", 15, 32768, +0.05, None, SIGN_DELAY_CYCLES, params["sense"]["clk_to_sign_s"])


# integer channels hold the gain (DR-3, DR-10)

async def integer_channel(dut, nint, frac):
    params = corner("tt")
    frequency = channel_frequency(nint, frac)
    view = model.Plant(params)
    gain = gain_for_error(view, frequency, 0.0)
    port, loop = await start(dut, params, nint, frac, lms=True, gain=gain)
    loop.plant.sense_offset += 60e-12
    await lock(port, loop)
    start_edge = len(loop.trace.gains)
    await harness.cycles(INTEGER_CYCLES)
    loop.check()
    status = await port.status()
    moved = sorted(set(loop.trace.gains[start_edge:]))
    offset = loop.plant.sense_offset + (loop.plant.trim - 128) * loop.plant.trim_step
    summary(dut, f"integer_{nint + frac // FRAC_ONE}_0", f"{INTEGER_CYCLES} cycles at {frequency / 1e6:.1f} MHz, gain codes {moved} (preset {gain}), "
                 f"trim {loop.plant.trim}, decision {offset * 1e12:+.2f} ps from the pump's zero")
    assert not status & CAL_FAIL, "cal_fail raised on an integer channel"
    assert not status & LOST and status & LOCKED, "lock lost"
    assert moved == [gain], f"gain moved to {moved} on an integer channel"


@cocotb.test()
async def integer_8_0(dut):
    await integer_channel(dut, 8, 0)


@cocotb.test()
async def integer_16_0(dut):
    await integer_channel(dut, 15, FRAC_ONE)


# loss of lock and acquisition failure (DR-8)

def top_band_channel(plant, params):
    """A channel that a band reaches 20 mV under the top of the control window."""
    for band in range(15, -1, -1):
        top = params["bands"][band]["vctrl"][-1]
        nint, frac = channel(plant.band_frequency(band, top - 0.02))
        frequency = channel_frequency(nint, frac)
        if 400e6 < frequency < 800e6:
            return band, nint, frac
    raise AssertionError("no band reaches a channel near the top of the control window")


async def drift_to(loop, target, cycles, step=16):
    """Moves the plant's drift in a straight line to target over the given reference cycles."""
    begin = loop.plant.drift
    for index in range(1, cycles // step + 1):
        await harness.cycles(step)
        loop.plant.drift = begin + (target - begin) * index * step / cycles


@cocotb.test()
async def drift_lost_relock(dut):
    params = corner("tt")
    view = model.Plant(params)
    assert view.rails is not None and "ring_outside" in params, \
        "the parameters lack the pump's currents near the rails or the ring outside the window"
    band, nint, frac = top_band_channel(view, params)
    frequency = channel_frequency(nint, frac)
    top = params["bands"][band]["vctrl"][-1]
    _, highest = view.holding_range()
    reach = view.band_frequency(band, highest) / frequency - 1
    port, loop = await start(dut, params, nint, frac, manual_band=band)
    await lock(port, loop)
    await harness.cycles(SETTLED)
    vctrl_locked = loop.plant.vctrl
    assert top - 0.05 < vctrl_locked < top, f"locked at {vctrl_locked:.3f} V, not just under {top:.3f} V"

    # leave manual mode without a restart, then slow the ring until the band reaches only 1 % above the
    # channel at the highest vctrl that the pump holds
    await port.write(CTRL, ENABLE)
    warmed = (1 + HEADROOM) / (1 + reach) - 1
    assert warmed < 0, f"band {band} reaches only {reach * 100:.1f} % above the channel"
    await drift_to(loop, warmed, DRIFT_CYCLES)

    # the pump's source is weaker up there, so the loop takes longer to settle
    await harness.cycles(4 * SETTLED + 16)
    loop.check()
    status = await port.status()
    tracked = frequency * (1 + loop.trace.frequency_error(SETTLED, loop.period))
    vctrl_tracked = loop.plant.vctrl
    tracked_band = loop.trace.changes["band"][-1][1]
    text = (f"{frequency / 1e6:.2f} MHz locked in band {band} at {vctrl_locked:.3f} V, the pump holds up to "
            f"{highest:.3f} V, {reach * 100:.1f} % above the channel; drift {warmed * 100:+.1f} %: "
            f"{tracked / 1e6:.4f} MHz at {vctrl_tracked:.3f} V, status {status:#x}")
    summary(dut, "drift_lost_relock", text)
    assert status & LOCKED and not status & LOST, f"status {status:#x} after a drift of {warmed * 100:+.1f} %"
    assert tracked_band == band, f"band {tracked_band} after a drift that band {band} can follow"
    assert abs(tracked / frequency - 1) < 1e-5, f"output {tracked / 1e6:.4f} MHz after a drift that vctrl can follow"
    assert top < vctrl_tracked < highest, f"vctrl {vctrl_tracked:.3f} V, between {top:.3f} and {highest:.3f} V expected"

    # then 2 % more, which that band can't follow
    beyond = (1 + warmed) * (1 + DRIFT) - 1
    await drift_to(loop, beyond, DRIFT_CYCLES)
    lost_after = await wait_status(port, LOST, 4096, step=16)
    if lost_after is None:
        summary(dut, "drift_lost_relock", f"{text}; a further {DRIFT * 100:+.0f} %: still locked at "
                                          f"{loop.plant.vctrl:.3f} V 4096 cycles after the ramp")
    assert lost_after is not None, f"lost not raised after a further drift of {DRIFT * 100:+.0f} %"
    relocked = await lock(port, loop)
    await harness.cycles(SETTLED + 16)
    loop.check()
    status = await port.status()
    final_band = loop.trace.changes["band"][-1][1]
    measured = frequency * (1 + loop.trace.frequency_error(SETTLED, loop.period))
    summary(dut, "drift_lost_relock", f"{text}; a further {DRIFT * 100:+.0f} %: lost within {lost_after} cycles of "
                 f"the ramp's end, relocked {relocked} cycles later in band {final_band} at {loop.plant.vctrl:.3f} V, "
                 f"{measured / 1e6:.4f} MHz")
    assert status & LOST and status & LOCKED, f"status {status:#x} after relock"
    assert final_band != band, "relocked in the band that could not hold the channel"
    settled_checks(loop, frequency, cancelled=False)


@cocotb.test()
async def acquisition_fails(dut):
    params = corner("tt")
    view = model.Plant(params)
    nint, frac = 15, FRAC_ONE
    frequency = channel_frequency(nint, frac)
    fastest = max(view.band_frequency(band, view.vdd) for band in range(16))
    port, loop = await start(dut, params, nint, frac)
    loop.plant.drift = 0.9 * frequency / fastest - 1
    waited = await wait_status(port, ACQ_FAIL, 3 * (192 + 8 + 5 * 136 + 4096) + 1024)
    loop.check()
    await harness.cycles(256)
    status = await port.status()
    holds = loop.trace.changes["hold"]
    releases = sum(1 for (_, before), (_, after) in zip(holds, holds[1:]) if before and not after)
    summary(dut, "acquisition_fails", f"drift {loop.plant.drift * 100:+.1f} %, acq_fail after {waited} cycles, "
                 f"{releases} releases, hold {int(dut.hold.value)}")
    assert waited is not None, "acq_fail not raised"
    assert not status & LOCKED, "locked on a channel out of reach"
    assert releases == 3, f"{releases} acquisition attempts, 3 expected"
    assert int(dut.hold.value) == 1, "hold released after acq_fail"


# calibration that can't succeed

@cocotb.test()
async def dtc_short_of_period(dut):
    params = corner("tt")
    nint, frac = 15, 64225
    frequency = channel_frequency(nint, frac)
    view = model.Plant(params)
    scale = 0.7 / (view.lsb(511) * 256 * frequency)
    port, loop = await start(dut, params, nint, frac, lms=True, gain=448)
    loop.plant.dtc_scale = scale
    await lock(port, loop)

    # only the edges just after each wrap update the gain, one in seven at this channel
    limit = 12 * RAIL_UPDATES
    waited = await wait_status(port, CAL_FAIL, limit, step=32)
    loop.check()
    gains, updates = loop.trace.gains, loop.trace.updates
    reached = gains.index(511) if 511 in gains else None
    held = sum(updates[reached:]) if reached is not None else None
    edges = len(gains) - reached if reached is not None else None
    summary(dut, "dtc_short_of_period", f"DTC scaled by {scale:.3f}: gain 511 from edge {reached}, "
                 f"cal_fail seen {edges} edges and {held} updates later")
    assert waited is not None, f"no cal_fail within {limit} cycles of lock"
    assert reached is not None, "gain never reached 511"
    assert set(gains[reached:]) == {511}, "gain left 511 before cal_fail"

    # the status poll and the synchroniser let a few more updates pass before cal_fail is seen
    assert RAIL_UPDATES <= held <= RAIL_UPDATES * 1.01, f"cal_fail seen {held} updates after the gain reached 511"


# channel change with the gain moved to the new period (DR-28)

CHANGE_SETTLED = 8000


def retune_checks(arrivals, count):
    """Every arrival after the first moves the weight exactly as the model's replica does, and the
    first leaves the preset alone. Returns the weights before the first and after the last of the newest
    `count` arrivals."""
    assert arrivals, "no channel reached the fb domain"
    assert not arrivals[0]["moves"], "the first channel moved the preset"
    for arrival in arrivals[1:]:
        assert arrival["moves"], f"{arrival['channel_before']} to {arrival['channel']} left the gain alone"
        expected = model.retuned_weight(arrival["weight_before"], model.channel_log(*arrival["channel_before"]),
                                        model.channel_log(*arrival["channel"]))
        assert arrival["weight_after"] == expected, (
            f"{arrival['channel_before']} to {arrival['channel']}: weight {arrival['weight_after']}, "
            f"the replica gives {expected}")
    newest = arrivals[-count:]
    return newest[0]["weight_before"], newest[-1]["weight_after"]


@cocotb.test()
async def channel_change_799_402(dut):
    params = corner("tt")
    view = model.Plant(params)
    channels = [(15, 64225), (8, 3277), (15, 64225)]
    frequency = channel_frequency(*channels[0])
    port, loop = await start(dut, params, *channels[0], lms=True, gain=gain_for_error(view, frequency, 0.0))
    watch = harness.ArrivalWatch(dut)
    await lock(port, loop)
    await harness.cycles(CHANGE_SETTLED)
    notes = []
    for before, after in zip(channels, channels[1:]):
        frequency = channel_frequency(*after)
        seen = len(watch.arrivals)
        gain_before = loop.trace.gains[-1]
        await port.write(NINT, after[0])
        await port.write(FRAC, after[1])
        relocked = await lock(port, loop)
        moved = len(watch.arrivals) - seen
        assert moved >= 1, "no channel reached the fb domain after the writes"
        weight_before, weight_after = retune_checks(watch.arrivals, moved)
        ratio = math.log(channel_frequency(*before) / frequency)
        scaled = weight_before / 2 ** 14 + model.CODES_PER_NEPER * ratio
        start_error = gain_error(loop.plant, weight_after >> 14, frequency)
        start_edge = len(loop.trace.gains)
        await harness.cycles(CHANGE_SETTLED)
        loop.check()
        status = await port.status()
        mean, settled_at, _ = converged_checks(loop, frequency, start_edge)
        errors = loop.trace.errors(SETTLED)
        notes.append(f"{channel_frequency(*before) / 1e6:.1f} to {frequency / 1e6:.1f} MHz: gain {gain_before} to "
                     f"{weight_after >> 14} ({start_error * 100:+.2f} %), relocked {relocked} cycles after the writes, "
                     f"{mean * 100:+.3f} % over the last 2048 edges, within 0.5 % from edge {settled_at}, "
                     f"spread {(max(errors) - min(errors)) * 1e12:.1f} ps")
        assert abs(weight_after / 2 ** 14 - scaled) < 1, (
            f"gain {weight_after / 2 ** 14:.2f} after the change, {scaled:.2f} scaled from {weight_before / 2 ** 14:.2f}")
        assert not status & CAL_FAIL, "cal_fail raised"
        assert status & LOCKED, "lock lost"
        settled_checks(loop, frequency)
        assert abs(mean) < GAIN_TOLERANCE, f"gain error {mean * 100:+.3f} % {CHANGE_SETTLED} cycles after the change"
    summary(dut, "channel_change_799_402", "; ".join(notes))


# register writes (DR-20)

@cocotb.test()
async def refused_writes(dut):
    params = corner("tt")
    port, loop = await start(dut, params, 15, 64225)
    await lock(port, loop)
    holds = len(loop.trace.changes["hold"])
    notes = []
    for address, value in ((NINT, 7), (NINT, 16), (FRAC, FRAC_ONE + 1)):
        await port.write(address, value)
        await harness.cycles(64)
        status = await port.status()
        readback = (await port.read(NINT), await port.read(FRAC))
        notes.append(f"{'nint' if address == NINT else 'frac'} {value}: read {readback}, status {status:#x}")
        assert readback == (15, 64225), f"write of {value} changed the channel to {readback}"
        assert status & BAD_SETTING, f"write of {value} not flagged"
        assert status & LOCKED, f"write of {value} disturbed lock"
    await harness.cycles(512)
    loop.check()
    summary(dut, "refused_writes", "; ".join(notes))
    assert len(loop.trace.changes["hold"]) == holds, "the sequencer restarted"
    settled_checks(loop, channel_frequency(15, 64225), 256, cancelled=False)


@cocotb.test()
async def channel_written_twice(dut):
    params = corner("tt")
    port, loop = await start(dut, params, 15, 64225)
    await lock(port, loop)
    await harness.cycles(256)
    bands_before = len(loop.trace.changes["band"])
    await port.write(NINT, 8)
    await harness.cycles(250)
    searching = int(dut.hold.value) == 1 and len(loop.trace.changes["band"]) > bands_before
    await port.write(FRAC, 32768)
    relocked = await lock(port, loop)
    await harness.cycles(SETTLED + 16)
    loop.check()
    readback = (await port.read(NINT), await port.read(FRAC))
    measured = 425.0e6 * (1 + loop.trace.frequency_error(SETTLED, loop.period))
    summary(dut, "channel_written_twice", f"second write during the band search: {searching}; "
                 f"locked {relocked} cycles later at {measured / 1e6:.4f} MHz, registers {readback}")
    assert searching, "the second write did not land in the band search"
    assert readback == (8, 32768), f"registers read {readback}"
    settled_checks(loop, 425.0e6, cancelled=False)



@cocotb.test()
async def presets_written_in_lock(dut):
    params = corner("tt")
    port, loop = await start(dut, params, 15, 64225, gain=100)
    await lock(port, loop)
    holds = len(loop.trace.changes["hold"])
    await port.write(GAIN, 120)
    await harness.cycles(32)
    after_gain = (await port.read(GAIN), await port.read(TRIM))
    await port.write(TRIM, 140)
    await harness.cycles(32)
    after_trim = (await port.read(GAIN), await port.read(TRIM))
    loop.check()
    summary(dut, "presets_written_in_lock", f"gain and trim read {after_gain} after the gain write, "
                                            f"{after_trim} after the trim write, with the loop locked")
    assert after_gain == (120, 128), f"after writing gain 120: {after_gain}"
    assert after_trim == (120, 140), f"after writing trim 140: {after_trim}"
    assert len(loop.trace.changes["hold"]) == holds, "a preset write restarted the sequencer"
    assert await port.status() & LOCKED, "lock lost"

# duty-cycle monitor (DR-9)

# the logic's MON_SETTLE_CYCLES, then twelve comparisons of MON_INTEGRATE_CYCLES and one decision cycle each
READING_CYCLES = 3 + 12 * (1 + 1)

async def monitor_reading(dut, monitor, window=None):
    await harness.reset(dut)
    port = harness.Port(dut)
    responder = harness.MonitorResponder(dut, monitor)
    if window is not None:
        await port.write(MON_WINDOW, window[0] | window[1] << 7)
    await port.write(CTRL, MON_EN)
    assert int(dut.mon_en.value) == 0, "monitor biased before a reading"
    await port.write(CTRL, MON_EN | MON_START)
    waited = await wait_status(port, MON_DONE, 256, step=1)
    status = await port.status()
    assert int(dut.mon_en.value) == 0, "monitor left biased after the reading"
    assert not responder.faults, "; ".join(responder.faults)
    assert waited is not None, "no mon_done"
    assert len(responder.decisions) == 12, f"{len(responder.decisions)} latch decisions, 12 expected"
    assert responder.biased == [READING_CYCLES], \
        f"monitor biased for {responder.biased} cycles, one reading of {READING_CYCLES} expected"
    code = (status >> 7) & 0x7F
    return code, bool(status & MON_FLAG), waited


async def monitor_case(dut, name, duty, offset, window=None, flagged=False):
    monitor = MonitorModel(duty, offset)
    code, flag, waited = await monitor_reading(dut, monitor, window)
    expected = monitor.expected_code()
    summary(dut, name, f"duty {duty * 100:.1f} %, latch offset {offset * 100:+.2f} %: mon_code {code} "
                       f"({code_to_duty(code) * 100:.2f} %), flag {int(flag)}")
    assert code == expected, f"mon_code {code}, the model gives {expected}"
    assert abs(code_to_duty(code) - duty) <= 0.005, f"reads {code_to_duty(code) * 100:.2f} %"
    assert flag == flagged, f"flag {int(flag)}"


@cocotb.test()
async def monitor_47(dut):
    await monitor_case(dut, "monitor_47", 0.47, +0.004)


@cocotb.test()
async def monitor_53(dut):
    await monitor_case(dut, "monitor_53", 0.53, -0.006)


@cocotb.test()
async def monitor_outside_window(dut):
    await monitor_case(dut, "monitor_outside_window", 0.566, +0.003, flagged=True)


@cocotb.test()
async def monitor_narrow_window(dut):
    await monitor_case(dut, "monitor_narrow_window", 0.47, +0.004, window=(56, 72), flagged=True)
