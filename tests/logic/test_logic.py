"""Logic and bring-up testbench around the edge model."""

import dataclasses
import math
import random

import cocotb
from cocotb.triggers import ClockCycles

from harness import (PERIOD_PS, BringupBridge, bringup_library, load_parameters, say, start_bench,
                     wait_for_lock)

from bringup.bringup import (CTRL_CALIBRATE, CTRL_ENABLE, ERR_BAD_DUTY, ERR_BAD_N, ERR_CAL,
                             REG_BAND, REG_CTRL, REG_DIVIDE, REG_KVCO_HI, REG_KVCO_LO, REG_PUMP,
                             REG_STATUS, STATUS_BUSY, STATUS_CAL_DONE, STATUS_CAL_ERROR,
                             STATUS_LOCK_LOST, STATUS_LOCKED, BringupError)

MAX_POLLS = 40
LOCK_LIMIT_PS = 15_000_000
COLD_START_CYCLES = 1000
COMPLIANCE_V = 0.4
WINDOW_CYCLES = 32


# Band maps

def scaled(parameters, factor):
    return dataclasses.replace(parameters, band_freq_hz=[[f * factor for f in row]
                                                         for row in parameters.band_freq_hz])


def short_by(parameters, fraction, n=24):
    """Band map whose fastest band ends fraction below N times the reference at vhi."""
    top = parameters.band_freq_hz[15][2]
    return scaled(parameters, n * 50e6 * (1 - fraction) / top)


def equal_gain(parameters, kvco_hz_per_v):
    """Bands 44 MHz apart at vmid, every one with the same gain."""
    span = kvco_hz_per_v * (parameters.ladder_v[1] - parameters.ladder_v[0])
    rows = []
    for band in range(16):
        middle = 560e6 + 44e6 * band
        rows.append([middle - span, middle, middle + span])
    return dataclasses.replace(parameters, band_freq_hz=rows)


def boundary_map(parameters, overlap, band, n, position):
    """Bands of band 13's tuning shape whose neighbours overlap by a fraction of frequency.

    position 0 puts N times the reference at the bottom of band + 1 and position 1 at the
    top of band, on a log scale.
    """
    shape = [f / parameters.band_freq_hz[13][1] for f in parameters.band_freq_hz[13]]
    ratio = shape[2] / (shape[0] * (1 + overlap))
    bottom = math.log(ratio * shape[0])
    top = math.log(shape[2])
    first = n * 50e6 / math.exp(band * math.log(ratio) + bottom + position * (top - bottom))
    rows = [[first * ratio ** index * g for g in shape] for index in range(16)]
    return dataclasses.replace(parameters, band_freq_hz=rows)


# Steps

async def register_start(dut, parameters, n, start_phase=0.0, previous=None):
    """Reset, then write N and enable with calibrate on the port; return bench and enable time."""
    analog, port = await start_bench(dut, parameters, start_phase, previous)
    await port.write(REG_DIVIDE, n)
    await port.write(REG_CTRL, CTRL_ENABLE | CTRL_CALIBRATE)
    return analog, port, port.write_times[-1]


async def status(port):
    return await port.read(REG_STATUS)


def reference_aligned(offset_ps):
    """fb edges at every reference edge plus offset_ps(k), from the next full cycle on."""
    def make(now):
        first = (now // PERIOD_PS + 2) * PERIOD_PS
        return lambda k: first + k * PERIOD_PS + round(offset_ps(k))
    return make


def scaled_period(factor):
    def make(now):
        first = (now // PERIOD_PS + 2) * PERIOD_PS
        return lambda k: first + round(k * PERIOD_PS * factor)
    return make


# Cases

@cocotb.test()
@cocotb.parametrize(n=[12, 18, 24])
async def cold_start_bringup(dut, n):
    duty = {12: -9, 18: 4, 24: 15}[n]
    say(f"cold start at N = {n} through the C++ bring-up code, then correction on and duty code {duty}")
    parameters = load_parameters()
    analog, port = await start_bench(dut, parameters)
    device = BringupBridge(bringup_library(), port)

    await device.call("start", n, MAX_POLLS)
    enabled = port.write_times[1]
    say(f"locked {(analog.lock_times[0] - enabled) / 1e6:.2f} us after enable, band "
        f"{analog.outputs['band']}, pump code {analog.outputs['icp']}, vctrl {analog.vctrl():.3f} V")
    assert analog.locked, "STATUS.locked read 1 but the locked output is low"
    assert analog.loop.ratio == n, f"divider at {analog.loop.ratio}, not {n}"

    await device.call("enable_correction")
    await device.call("set_duty", duty)
    await ClockCycles(dut.clk, 2)
    dacp, dacn = int(dut.dacp.value), int(dut.dacn.value)
    say(f"dcc_en {int(dut.dcc_en.value)}, dacp {dacp}, dacn {dacn}")
    assert int(dut.dcc_en.value) == 1
    assert (dacp, dacn) == ((duty, 0) if duty >= 0 else (0, -duty))
    assert analog.locked, "lock dropped when the correction was enabled"


@cocotb.test()
@cocotb.parametrize(n=[12, 18, 24])
async def band_map_shift(dut, n):
    say(f"N = {n}: band map shifted from -30% to +30% in 5% steps; each must lock with vctrl "
        f"inside {COMPLIANCE_V} V to vdd - {COMPLIANCE_V} V")
    parameters = load_parameters()
    misses = []
    analog = None
    for step in range(-6, 7):
        shift = 0.05 * step
        analog, port, enabled = await register_start(dut, scaled(parameters, 1 + shift), n,
                                                      previous=analog)
        locked = await wait_for_lock(analog, COLD_START_CYCLES)
        vctrl = analog.vctrl()
        if locked is None:
            misses.append(f"{shift:+.0%}: no lock")
            say(f"  shift {shift:+.0%}: no lock in {COLD_START_CYCLES} cycles, vctrl {vctrl:.3f} V")
            continue
        say(f"  shift {shift:+.0%}: band {analog.outputs['band']}, code {analog.outputs['icp']}, "
            f"lock {(locked - enabled) / 1e6:.2f} us, vctrl {vctrl:.3f} V")
        if not COMPLIANCE_V <= vctrl <= parameters.vdd - COMPLIANCE_V:
            misses.append(f"{shift:+.0%}: vctrl {vctrl:.3f} V")
    assert not misses, "; ".join(misses)


@cocotb.test()
@cocotb.parametrize(fraction=[0.01, 0.05, 0.12, 0.25])
async def bands_short(dut, fraction):
    say(f"fastest band {fraction:.0%} short of 1200 MHz: calibration at N = 24 must end in "
        "cal_error with the loop open, and the C++ code must report it")
    analog, port = await start_bench(dut, short_by(load_parameters(), fraction))
    device = BringupBridge(bringup_library(), port)
    try:
        await device.call("start", 24, MAX_POLLS)
    except BringupError as error:
        say(f"bring-up reported: {error}")
        assert error.code == ERR_CAL, f"expected the calibration error, got {error}"
    else:
        raise AssertionError("bring-up returned without an error")

    value = await status(port)
    say(f"STATUS {value:#04x}, pfd_rst {int(dut.pfd_rst.value)}, cp_en {int(dut.cp_en.value)}")
    assert value & STATUS_CAL_ERROR and not value & (STATUS_BUSY | STATUS_LOCKED | STATUS_CAL_DONE)
    assert int(dut.pfd_rst.value) == 1 and int(dut.cp_en.value) == 0


FALSE_LOCKS = {
    "early_5ns": reference_aligned(lambda k: -5000),
    "late_5ns": reference_aligned(lambda k: 5000),
    "fast_2pct": scaled_period(1 / 1.02),
    "slow_2pct": scaled_period(1.02),
}


@cocotb.test()
@cocotb.parametrize(case=list(FALSE_LOCKS))
async def false_lock(dut, case):
    say(f"{case}: fb forced from the moment the loop closes at N = 24; locked must stay low")
    analog, port, _ = await register_start(dut, load_parameters(), 24)
    analog.force_fb_at_close(FALSE_LOCKS[case])
    await ClockCycles(dut.clk, 900)
    value = await status(port)
    say(f"lock flags seen {len(analog.lock_times)}, STATUS {value:#04x}")
    assert value & STATUS_CAL_DONE, "calibration did not finish"
    assert not analog.lock_times and not value & STATUS_LOCKED


@cocotb.test()
async def fb_edges_near_window_ends(dut):
    say("fb within 0.5 ns of every reference edge, either side, once the loop closes at N = 18: "
        "every window must count 32, lock must assert, and lock_lost must stay clear")
    rng = random.Random(5)
    offsets = {}

    def offset(k):
        if k not in offsets:
            offsets[k] = rng.choice((-500, -400, 400, 500))
        return offsets[k]

    analog, port, _ = await register_start(dut, load_parameters(), 18)
    analog.force_fb_at_close(reference_aligned(offset))
    locked = await wait_for_lock(analog, COLD_START_CYCLES)
    assert locked is not None, "no lock with fb edges inside the window"
    await ClockCycles(dut.clk, 20 * WINDOW_CYCLES)
    value = await status(port)
    say(f"locked, then 20 windows later STATUS {value:#04x}, lock flags {len(analog.lock_times)}")
    assert value & STATUS_LOCKED and not value & STATUS_LOCK_LOST
    assert int(dut.locked.value) == 1 and len(analog.lock_times) == 1


@cocotb.test()
async def equal_gain_codes(dut):
    say("bands of equal gain (166.7 MHz/V): the pump code at N = 24 must be twice that at N = 12, "
        "within one count")
    parameters = equal_gain(load_parameters(), 166.7e6)
    codes = {}
    analog = None
    for n in (12, 24):
        analog, port, _ = await register_start(dut, parameters, n, previous=analog)
        locked = await wait_for_lock(analog, COLD_START_CYCLES)
        delta = await port.read(REG_KVCO_LO) | (await port.read(REG_KVCO_HI)) << 8
        codes[n] = await port.read(REG_PUMP)
        expected = (2 * 62 * n + 16 * delta) // (32 * delta)
        say(f"  N = {n}: delta count {delta}, pump code {codes[n]} (integer rule {expected}), "
            f"{'locked' if locked else 'no lock'}")
        assert codes[n] == max(1, min(15, expected))
        assert locked is not None
    assert abs(codes[24] - 2 * codes[12]) <= 1, f"codes {codes[12]} and {codes[24]} are not 1:2"


@cocotb.test()
async def band_boundary_sweep(dut):
    say("bands 5 and 6 overlapping by 4% of frequency: 900 MHz stepped across their boundary at "
        "four starting fb phases; each must lock within 15 us of enable")
    parameters = load_parameters()
    misses = []
    analog = None
    for position in (-0.5, 0.0, 0.25, 0.5, 0.75, 1.0, 1.5):
        reshaped = boundary_map(parameters, 0.04, 5, 18, position)
        for start_phase in (0.0, 0.25, 0.5, 0.75):
            analog, port, enabled = await register_start(dut, reshaped, 18, start_phase, analog)
            locked = await wait_for_lock(analog, COLD_START_CYCLES)
            band = analog.outputs["band"]
            if locked is None or locked - enabled > LOCK_LIMIT_PS:
                value = await status(port)
                misses.append(f"{position}/{start_phase}")
                say(f"  position {position}, phase {start_phase}: band {band}, STATUS {value:#04x}, "
                    "no lock within 15 us")
                continue
            say(f"  position {position}, phase {start_phase}: band {band}, "
                f"lock {(locked - enabled) / 1e6:.2f} us, vctrl {analog.vctrl():.3f} V")
    assert not misses, "no lock within 15 us at " + ", ".join(misses)


@cocotb.test()
async def reference_stops(dut):
    say("reference held low for 1 us after lock at N = 24: lock_lost must be set and locked cleared")
    analog, port, _ = await register_start(dut, load_parameters(), 24)
    assert await wait_for_lock(analog, COLD_START_CYCLES) is not None, "no first lock"
    await ClockCycles(dut.clk, 10)
    analog.stop_reference(analog.now + 5_000, 1_000_000)
    await ClockCycles(dut.clk, 12)
    value = await status(port)
    say(f"after the gap: locked output {int(dut.locked.value)}, STATUS {value:#04x}, "
        f"vctrl {analog.vctrl():.3f} V")
    assert value & STATUS_LOCK_LOST and not value & STATUS_LOCKED


@cocotb.test()
async def n_change_relock(dut):
    say("locked at N = 18, then a relock at N = 24 through the C++ bring-up code")
    analog, port = await start_bench(dut, load_parameters())
    device = BringupBridge(bringup_library(), port)
    await device.call("start", 18, MAX_POLLS)
    first_band = await port.read(REG_BAND)
    await device.call("relock", 24, MAX_POLLS)
    value = await status(port)
    band = await port.read(REG_BAND)
    say(f"band {first_band} at N = 18, band {band} at N = 24, STATUS {value:#04x}, "
        f"divider {analog.loop.ratio}")
    assert await port.read(REG_DIVIDE) == 24 and analog.loop.ratio == 24
    assert value & STATUS_LOCKED and not value & STATUS_LOCK_LOST
    assert band != first_band


@cocotb.test()
async def bad_input_refused(dut):
    say("N of 11, 25 and 31 and duty code 16 must be refused by the C++ code with nothing written")
    analog, port = await start_bench(dut, load_parameters())
    device = BringupBridge(bringup_library(), port)
    calls = [("select_n", (11,), ERR_BAD_N), ("start", (25, MAX_POLLS), ERR_BAD_N),
             ("relock", (31, MAX_POLLS), ERR_BAD_N), ("set_duty", (16,), ERR_BAD_DUTY)]
    for name, arguments, code in calls:
        try:
            await device.call(name, *arguments)
        except BringupError as error:
            say(f"  {name}{arguments}: {error}")
            assert error.code == code, f"{name}{arguments} gave {error}"
        else:
            raise AssertionError(f"{name}{arguments} was accepted")
    assert not port.writes, f"writes reached the bus: {port.writes}"
    assert await port.read(REG_DIVIDE) == 24 and await status(port) == 0
