"""Count tables and the calibration rule for the synthetic-oscillator cases."""

import dataclasses

from cocotb.triggers import RisingEdge

from harness import PERIOD_PS, CountOscillator, cycle_of, load_parameters, start_bench

from bringup.bringup import (CTRL_CALIBRATE, CTRL_ENABLE, REG_CTRL, REG_DIVIDE, STATUS_BUSY,
                             STATUS_CAL_DONE, STATUS_CAL_ERROR)

GAIN_K16 = 62
VLO, VMID, VHI = 0, 1, 2
CALIBRATION_CYCLES = 1500

# A count takes a trial's settling wait, one cycle to start the window, the 32-cycle
# window, and four cycles to bring the count back across the fb domain when every fb
# edge comes within 5 ns of the last (counts above 128).
BAND_SETTLE_CYCLES = 10
PRESET_SETTLE_CYCLES = 15
COUNT_CYCLES = 1 + 32 + 4
BIAS_CYCLES = 75


@dataclasses.dataclass
class Outcome:
    measured: list
    band: int
    kvco: int
    code: object


def pump_code(n, delta):
    return min(max((2 * GAIN_K16 * n + 16 * delta) // (32 * delta), 1), 15)


def expected_calibration(counts, n):
    """Counts taken, band, KVCO and pump code (None on cal_error) by the calibration rule."""
    target = 4 * n
    measured = []

    # search from the top bit, keeping a bit when the count is at most 4N
    kept = None
    trial = 0
    for bit in (8, 4, 2, 1):
        trial = (kept[0] if kept else 0) | bit
        measured.append((trial, VMID))
        if counts(trial, VMID) <= target:
            kept = (trial, counts(trial, VMID))

    # with no bit kept the last trial, band 1, stands for the search
    first, first_count = kept if kept else (trial, counts(trial, VMID))
    neighbour = first + 1 if first_count < target and first != 15 else first - 1
    measured.append((neighbour, VMID))
    distance = abs(counts(neighbour, VMID) - target), neighbour
    chosen, other = (neighbour, first) if distance < (abs(first_count - target), first) \
        else (first, neighbour)

    # check the nearer band, then the other once
    for band in (chosen, other):
        low, high = counts(band, VLO), counts(band, VHI)
        measured += [(band, VLO), (band, VHI)]
        if low <= target - 1 and high >= target + 1:
            return Outcome(measured, band, high - low, pump_code(n, high - low))
    return Outcome(measured, other, high - low, None)


def compressed(measured):
    """The counts as the port shows them, a repeated band and tap being one stretch."""
    stretches = []
    for entry in measured:
        if not stretches or stretches[-1] != entry:
            stretches.append(entry)
    return stretches


def table(vmid, checks=None, spread=12):
    """Counts from sixteen vmid counts, with vlo and vhi spread either side or set by checks."""
    checks = checks or {}

    def counts(band, tap):
        if tap == VMID:
            return vmid[band]
        low, high = checks.get(band, (vmid[band] - spread, vmid[band] + spread))
        return low if tap == VLO else high
    return counts


def linear(base, step, spread=12):
    return table([base + step * band for band in range(16)], spread=spread)


def aligned(ref_time):
    return (0,)


async def cycles_until(analog, condition, limit, what):
    """Wait cycle by cycle until condition() holds; fail after limit cycles."""
    for _ in range(limit):
        if condition():
            return cycle_of(analog.now)
        await RisingEdge(analog.dut.clk)
    raise AssertionError(f"no {what} within {limit} cycles")


def status_now(analog):
    value = analog.status_trace[-1][1] if analog.status_trace else None
    return 0 if value is None else value


async def synthetic_start(dut, counts, n, ctrl=0, closed=None, previous=None, before=()):
    """Reset with a count-table oscillator, make the writes in before, then write N and calibrate."""
    oscillator = CountOscillator(counts, closed or aligned)
    analog, port = await start_bench(dut, load_parameters(), previous=previous, oscillator=oscillator)
    for address, data in before:
        await port.write(address, data)
    await port.write(REG_DIVIDE, n)
    await port.write(REG_CTRL, CTRL_ENABLE | CTRL_CALIBRATE | ctrl)
    return analog, port, oscillator, cycle_of(port.write_times[-1])


async def calibration_end(analog, start):
    """Clock edge after start at which STATUS first shows cal_done or cal_error with busy clear."""
    def ended():
        time, value = analog.status_trace[-1]
        return (time > start * PERIOD_PS and value is not None and not value & STATUS_BUSY
                and value & (STATUS_CAL_DONE | STATUS_CAL_ERROR))
    await cycles_until(analog, ended, CALIBRATION_CYCLES, "end of calibration")
    return cycle_of(analog.status_trace[-1][0])


def locked_after(analog, start):
    """Clock edge of the first lock after start, or None."""
    edges = [cycle_of(time) for time in analog.lock_times if cycle_of(time) > start]
    return edges[0] if edges else None


def stretches(oscillator, start_cycle=0):
    """(first cycle, length, running, closed, band, tap, ratio) of each oscillator setting."""
    segments = [segment for segment in oscillator.segments if cycle_of(segment[0]) >= start_cycle]
    found = []
    for index, (time, *setting) in enumerate(segments):
        end = segments[index + 1][0] if index + 1 < len(segments) else None
        length = None if end is None else (end - time) // PERIOD_PS
        found.append((cycle_of(time), length, *setting))
    return found


def counts_seen(oscillator, start_cycle=0):
    """(band, tap) of each open-loop stretch with the oscillator running, from start_cycle on."""
    return [(band, tap) for _, _, running, closed, band, tap, _ in stretches(oscillator, start_cycle)
            if running and not closed]
