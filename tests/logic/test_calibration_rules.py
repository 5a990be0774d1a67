"""Calibration and lock rules against a count-table oscillator."""

import cocotb
from cocotb.triggers import ClockCycles

from counts import (BAND_SETTLE_CYCLES, BIAS_CYCLES, COUNT_CYCLES, PRESET_SETTLE_CYCLES, VMID,
                    calibration_end, compressed, cycles_until, expected_calibration, linear, locked_after,
                    stretches, synthetic_start, table)
from harness import PERIOD_PS, cycle_of, say

from bringup.bringup import (CTRL_CALIBRATE, CTRL_ENABLE, CTRL_MANUAL, REG_BAND, REG_CTRL, REG_DIVIDE,
                             REG_KVCO_HI, REG_KVCO_LO, REG_PUMP, REG_STATUS, STATUS_BUSY,
                             STATUS_CAL_DONE, STATUS_CAL_ERROR, STATUS_LOCK_LOST, STATUS_LOCKED)

LOCK_CYCLES = 200

# An fb edge sampled at a reference edge reaches the lock detector's decision three edges later
INWIN_DELAY = 3
INWIN_CYCLES = 32
MISS_CYCLES = 4

# In lock a window is counted every 39 cycles, the first starting as the loop closes
WINDOW_REPEAT = 39
FIRST_WINDOW_DONE = 39


def n18():
    """Bands 5 counts apart at vmid: N = 18 picks band 6 and N = 24 band 11."""
    return linear(40, 5)


def around(n, checks=None):
    """Band 6 two below 4N and band 7 three above, so band 6 is searched, chosen and checked first."""
    return table([4 * n - 2 + 5 * (band - 6) for band in range(16)], checks)


class Schedule:
    """fb edges of the closed loop: one at each reference edge, or moved, dropped or doubled.

    Cycle k is the k-th reference edge after pfd_rst falls, counted from 0.
    """

    def __init__(self):
        self.first = None
        self.late = set()
        self.extra = set()
        self.missing = set()

    def __call__(self, ref_time):
        if self.first is None:
            self.first = ref_time
        k = (ref_time - self.first) // PERIOD_PS
        if k in self.missing:
            return ()
        if k in self.late:
            return (5000,)
        if k in self.extra:
            return (0, 7000)
        return (0,)

    def cycle(self, k):
        """Clock edge of reference cycle k."""
        return cycle_of(self.first) + k


def settings_from(analog, first, last=None):
    """Output values in force on every clock edge from first up to, not including, last."""
    found = []
    for time, values in analog.trace:
        cycle = cycle_of(time)
        if cycle <= first:
            found = [(first, values)]
        elif last is None or cycle < last:
            found.append((cycle, values))
    return found


def check_open_loop(analog, start, end):
    """Check that the loop stays open at vmid and divide-by-8 from the cycle after start.

    On a lock the PFD and pump are held off up to the close, the preset up to its release
    and divide-by-8 up to the divider's change to N. STATUS shows busy and neither result
    bit until the calibration ends.
    """
    closes = [cycle_of(time) for time, value in analog.output_changes("pfd_rst", start * PERIOD_PS)
              if value == 0]
    close = closes[0] if closes else None
    for cycle, values in settings_from(analog, start + 1, close):
        held = (values["pfd_rst"], values["cp_en"], values["preset_en"])
        assert held == (1, 0, 1) or (close is not None and cycle >= close - 1 and held == (1, 0, 0)), \
            f"loop not held open at cycle {cycle - start} of the calibration: {values}"
        if close is None or cycle < close - 2:
            assert (values["p"], values["ext"]) == (0, 1), \
                f"divider not at 8 at cycle {cycle - start} of the calibration"
    for time, value in analog.status_trace:
        if value is not None and start < cycle_of(time) < end:
            assert value & (STATUS_BUSY | STATUS_CAL_DONE | STATUS_CAL_ERROR) == STATUS_BUSY, \
                f"STATUS {value:#04x} at cycle {cycle_of(time) - start} of the calibration"


async def check_outcome(analog, port, oscillator, start, n, expected, bias=True):
    """Compare a calibration started at start with the rule's outcome at the port and in the registers.

    With bias, the first setting after start is the bias wait and is left out.
    """
    dut = analog.dut
    end = await calibration_end(analog, start)
    check_open_loop(analog, start, end)
    open_loop = [(band, tap, ratio) for _, _, running, closed, band, tap, ratio
                 in stretches(oscillator, start) if running and not closed][1 if bias else 0:]
    seen = [(band, tap) for band, tap, _ in open_loop]
    want = compressed(expected.measured)
    say(f"  counts at (band, tap) {seen[:len(want)]}, expected {want}")
    assert seen[:len(want)] == want, "the counts were taken on other bands or taps"
    assert seen[len(want)][1] == VMID, "the control voltage did not return to vmid"
    assert all(ratio == 8 for _, _, ratio in open_loop[:len(want)]), "a count was not at divide-by-8"

    status = await port.read(REG_STATUS)
    kvco = await port.read(REG_KVCO_LO) | await port.read(REG_KVCO_HI) << 8
    band, pump = await port.read(REG_BAND), await port.read(REG_PUMP)
    say(f"  STATUS {status:#04x}, BAND {band}, PUMP {pump}, KVCO {kvco:#06x}; expected band "
        f"{expected.band}, code {expected.code}, KVCO {expected.kvco & 0xFFFF:#06x}")
    assert kvco == expected.kvco & 0xFFFF
    if expected.code is None:
        assert status & (STATUS_CAL_ERROR | STATUS_CAL_DONE | STATUS_BUSY | STATUS_LOCKED) == STATUS_CAL_ERROR
        assert (int(dut.pfd_rst.value), int(dut.cp_en.value), int(dut.preset_en.value),
                int(dut.preset_sel.value)) == (1, 0, 1, VMID), "the loop did not stay open at vmid"
        await ClockCycles(dut.clk, LOCK_CYCLES)
        assert locked_after(analog, start) is None and await port.read(REG_STATUS) == status
        return None

    assert status & (STATUS_CAL_ERROR | STATUS_CAL_DONE | STATUS_BUSY) == STATUS_CAL_DONE
    assert (band, pump) == (expected.band, expected.code)
    assert (int(dut.band.value), int(dut.icp.value)) == (band, pump)
    await cycles_until(analog, lambda: locked_after(analog, start), LOCK_CYCLES, "lock")
    assert analog.loop.ratio == n, f"divider at {analog.loop.ratio} in lock, not {n}"
    return locked_after(analog, start)


SEARCHES = {
    # name: (N, counts, writes before the calibration)
    "keep_at_4n": (18, table([72 + 3 * (band - 8) for band in range(16)]), ()),
    "drop_above_4n": (18, table([73 + 3 * (band - 8) for band in range(16)]), ()),
    "neighbour_farther": (18, n18(), ((REG_BAND, 3), (REG_PUMP, 9))),
    "tie_keeps_lower": (18, table([40 + 5 * band if band <= 6 else 74 + 5 * (band - 7)
                                   for band in range(16)]), ()),
    "no_bit_kept": (18, table([80 + 2 * band for band in range(16)], {0: (60, 100)}), ()),
    "every_bit_kept": (18, table([20 + 3 * band for band in range(16)], {15: (50, 90)}), ()),
    "relock_table_at_24": (24, n18(), ()),
    "band_edges_hold": (18, around(18, {6: (71, 73)}), ()),
    "vlo_at_4n": (18, around(18, {6: (72, 90), 7: (60, 90)}), ()),
    "vhi_at_4n": (18, around(18, {6: (50, 72), 7: (71, 73)}), ()),
    "neither_holds": (18, around(18, {6: (72, 90), 7: (50, 72)}), ()),
    "falling_gain": (18, around(18, {6: (72, 90), 7: (90, 60)}), ()),
}


@cocotb.test()
@cocotb.parametrize(case=list(SEARCHES))
async def search_and_check(dut, case):
    n, counts, before = SEARCHES[case]
    expected = expected_calibration(counts, n)
    say(f"{case}: N = {n} with a count table; the search, neighbour and band checks must count "
        f"{compressed(expected.measured)} and end with band {expected.band}, code {expected.code}")
    analog, port, oscillator, start = await synthetic_start(dut, counts, n, before=before)
    for address, data in before:
        assert int(getattr(dut, "band" if address == REG_BAND else "icp").value) == data
    await check_outcome(analog, port, oscillator, start, n, expected)


def span(n, delta):
    """Checks of band 6 with count(vhi) - count(vlo) = delta around 4N."""
    # Keep vlo at 16 counts or more, because a window with fewer than two fb edges after it times out
    low = max(16, 4 * n - 1 - (delta - 2) // 2)
    return around(n, {6: (low, low + delta)})


PUMP_CODES = [(12, 31, 2), (12, 32, 1), (20, 31, 3), (24, 62, 2), (16, 4, 15), (24, 2, 15),
              (12, 400, 1), (18, 12, 6), (24, 20, 5), (24, 340, 1)]


@cocotb.test()
async def pump_code_rule(dut):
    say("pump code round(3.875 N / delta) with halves rounded up, clamped to 1 to 15, read in PUMP "
        "and at icp, and delta in KVCO")
    analog = None
    for n, delta, code in PUMP_CODES:
        counts = span(n, delta)
        expected = expected_calibration(counts, n)
        assert (expected.code, expected.kvco) == (code, delta)
        analog, port, oscillator, start = await synthetic_start(dut, counts, n, previous=analog)
        say(f"  N = {n}, delta {delta}: expecting code {code}")
        await check_outcome(analog, port, oscillator, start, n, expected)


@cocotb.test()
async def calibration_timing(dut):
    say("every count above 128 at N = 24: 75 cycles of bias wait with the loop open at vmid and "
        "divide-by-8, trials 10 cycles after each band change, checks 15 after each preset")
    counts = table([130 + 3 * band for band in range(16)], spread=8)
    expected = expected_calibration(counts, 24)
    analog, port, oscillator, start = await synthetic_start(dut, counts, 24)
    end = await calibration_end(analog, start)

    # bias wait
    pd_fall = cycle_of(analog.output_changes("pd")[-1][0])
    runs = [entry for entry in stretches(oscillator, start) if entry[2]]
    bias, trials = runs[0], runs[1:]
    say(f"  pd fell {pd_fall - start} cycles after the write, first trial {bias[1]} cycles later")
    assert bias[0] == pd_fall and bias[1] == BIAS_CYCLES
    for time, values in analog.trace:
        if pd_fall <= cycle_of(time) < pd_fall + BIAS_CYCLES:
            assert (values["vco_en"], values["pfd_rst"], values["cp_en"], values["preset_en"],
                    values["preset_sel"], values["ext"], values["p"]) == (1, 1, 0, 1, VMID, 1, 0)

    # trial and check lengths
    want = compressed(expected.measured)
    assert [(band, tap) for _, _, _, _, band, tap, _ in trials[:len(want)]] == want
    lengths = [length for _, length, *_ in trials[:len(want)]]
    settles = [BAND_SETTLE_CYCLES if tap == VMID else PRESET_SETTLE_CYCLES for _, tap in want]
    say(f"  stretch lengths {lengths}, expected {[settle + COUNT_CYCLES for settle in settles]}")
    assert lengths == [settle + COUNT_CYCLES for settle in settles]
    error = analog.status_change(STATUS_CAL_ERROR, 1)
    assert cycle_of(error) == trials[len(want)][0] == end


@cocotb.test()
async def close_sequence(dut):
    say("after the gain trim: vmid for 15 cycles, then the divider at N, then the preset released, "
        "then the PFD and pump enabled with cal_done")
    analog, port, oscillator, start = await synthetic_start(dut, n18(), 18)
    done = await calibration_end(analog, start)
    vmid = cycle_of(analog.output_changes("preset_sel")[-1][0])
    ratio = cycle_of(analog.output_changes("p")[-1][0])
    release = cycle_of(analog.output_changes("preset_en")[-1][0])
    close = cycle_of(analog.output_changes("pfd_rst")[-1][0])
    pump_on = cycle_of(analog.output_changes("cp_en")[-1][0])
    say(f"  vmid at {vmid}, divider {ratio}, preset off {release}, PFD and pump on {close} and "
        f"{pump_on}, cal_done read at {done}")
    assert analog.outputs["preset_sel"] == VMID and analog.outputs["p"] == 2 and not analog.outputs["ext"]
    assert (ratio, release, close, pump_on, done) == (vmid + PRESET_SETTLE_CYCLES,) + \
        (vmid + PRESET_SETTLE_CYCLES + 1,) + (vmid + PRESET_SETTLE_CYCLES + 2,) * 3


@cocotb.test()
async def manual_mode(dut):
    say("manual mode: BAND 5 and PUMP 9 written first are used as they are, with no search, trim "
        "or band check, and the loop closes after the bias wait and 15 cycles at vmid")
    before = ((REG_BAND, 0xF5), (REG_PUMP, 0xE9))
    analog, port, oscillator, start = await synthetic_start(dut, n18(), 18, ctrl=CTRL_MANUAL,
                                                            before=before)
    done = await calibration_end(analog, start)
    pd_fall = cycle_of(analog.output_changes("pd")[-1][0])
    close = cycle_of(analog.output_changes("pfd_rst")[-1][0])
    settings = {(band, tap) for _, _, running, _, band, tap, _ in stretches(oscillator, start) if running}
    say(f"  pd fell at {pd_fall - start} cycles after the write, loop closed at {close - start}, "
        f"band and tap {settings}")
    assert settings == {(5, VMID)}
    assert close == done == pd_fall + BIAS_CYCLES + PRESET_SETTLE_CYCLES + 2
    assert (await port.read(REG_BAND), await port.read(REG_PUMP)) == (5, 9)
    assert (await port.read(REG_KVCO_LO), await port.read(REG_KVCO_HI)) == (0, 0)
    assert await port.read(REG_CTRL) == CTRL_ENABLE | CTRL_MANUAL
    assert (int(dut.band.value), int(dut.icp.value)) == (5, 9)
    await cycles_until(analog, lambda: analog.lock_times, LOCK_CYCLES, "lock")
    assert analog.loop.ratio == 18

    # a new N in manual mode skips the search too
    await port.write(REG_DIVIDE, 24)
    written = cycle_of(port.write_times[-1])
    done = await calibration_end(analog, written)
    settings = {(band, tap) for _, _, running, _, band, tap, _ in stretches(oscillator, written) if running}
    say(f"  DIVIDE 24 in manual mode: loop closed {done - written} cycles after the write, band and "
        f"tap {settings}")
    assert settings == {(5, VMID)} and done >= written + 1 + PRESET_SETTLE_CYCLES + 2
    await cycles_until(analog, lambda: len(analog.lock_times) == 2, LOCK_CYCLES, "lock at 24")
    assert analog.loop.ratio == 24 and (await port.read(REG_BAND), await port.read(REG_PUMP)) == (5, 9)

    # BAND and PUMP written in lock take effect at once
    await port.write(REG_BAND, 0xF6)
    band_written = cycle_of(port.write_times[-1])
    await port.write(REG_PUMP, 0x04)
    pump_written = cycle_of(port.write_times[-1])
    assert analog.output_changes("band", written * PERIOD_PS)[-1] == (band_written * PERIOD_PS, 6)
    assert analog.output_changes("icp", written * PERIOD_PS)[-1] == (pump_written * PERIOD_PS, 4)
    assert (await port.read(REG_BAND), await port.read(REG_PUMP)) == (6, 4)


async def closed_loop(dut, schedule, previous=None):
    """Calibrate at N = 18 with the scheduled fb; return the bench and the clock edge of the close."""
    analog, port, oscillator, start = await synthetic_start(dut, n18(), 18, closed=schedule,
                                                            previous=previous)
    await calibration_end(analog, start)
    close = cycle_of(analog.output_changes("pfd_rst")[-1][0])
    return analog, port, close


def lock_edges(analog):
    return [(cycle_of(time), value) for time, value in analog.output_changes("locked")]


@cocotb.test()
async def lock_rules(dut):
    say("lock at the first window that counts exactly 32 once 32 cycles have been in window; a "
        "window of 33 or 31 or a late edge delays it")
    schedule = Schedule()
    analog, port, close = await closed_loop(dut, schedule)
    await ClockCycles(dut.clk, 100)
    first = lock_edges(analog)
    say(f"  clean: locked at {[edge - close for edge, _ in first]} cycles after the close")
    assert first == [(close + FIRST_WINDOW_DONE, 1)]

    # late edges at cycles 20 and 21 restart the run of 32
    schedule = Schedule()
    schedule.late = {20, 21}
    analog, port, close = await closed_loop(dut, schedule, analog)
    await ClockCycles(dut.clk, 100)
    say(f"  late at 20 and 21: locked {[edge - close for edge, _ in lock_edges(analog)]}")
    assert lock_edges(analog) == [(schedule.cycle(22) + INWIN_DELAY + INWIN_CYCLES, 1)]

    # a second fb edge at cycle 10 makes the first window count 33
    schedule = Schedule()
    schedule.extra = {10}
    analog, port, close = await closed_loop(dut, schedule, analog)
    await ClockCycles(dut.clk, 100)
    say(f"  extra edge at 10: locked {[edge - close for edge, _ in lock_edges(analog)]}")
    assert lock_edges(analog) == [(close + FIRST_WINDOW_DONE + WINDOW_REPEAT, 1)]

    # a missing fb edge at cycle 10 makes the first window count 31
    schedule = Schedule()
    schedule.missing = {10}
    analog, port, close = await closed_loop(dut, schedule, analog)
    await ClockCycles(dut.clk, 100)
    say(f"  missing edge at 10: locked {[edge - close for edge, _ in lock_edges(analog)]}")
    assert lock_edges(analog) == [(close + FIRST_WINDOW_DONE + WINDOW_REPEAT, 1)]

    # a second edge in every window
    schedule = Schedule()
    schedule.extra = set(range(5, 2000, 20))
    analog, port, close = await closed_loop(dut, schedule, analog)
    await ClockCycles(dut.clk, 300)
    status = await port.read(REG_STATUS)
    say(f"  extra edge every 20 cycles: locked {lock_edges(analog)}, STATUS {status:#04x}")
    assert not analog.lock_times and status == STATUS_CAL_DONE


@cocotb.test()
async def loss_rules(dut):
    say("in lock: three late edges in a row keep the lock, the fourth loses it; a window of 33 or "
        "31 loses it at its count; lock_lost is set and stays through the relock")
    schedule = Schedule()
    schedule.late = {60, 61, 62, 80, 81, 82, 84, 85, 86} | {120, 121, 122, 123}
    schedule.extra = {290}
    analog, port, close = await closed_loop(dut, schedule)
    await ClockCycles(dut.clk, 215 - (cycle_of(analog.now) - close))
    edges = lock_edges(analog)
    status = await port.read(REG_STATUS)
    say(f"  locked {[(edge - close, value) for edge, value in edges]}, STATUS {status:#04x}")
    lost = schedule.cycle(123) + INWIN_DELAY
    relock = schedule.cycle(124) + INWIN_DELAY + INWIN_CYCLES
    assert edges == [(close + FIRST_WINDOW_DONE, 1), (lost, 0), (relock, 1)]
    assert cycle_of(analog.status_change(STATUS_LOCK_LOST, 1)) == lost + 1
    assert status & (STATUS_LOCKED | STATUS_LOCK_LOST) == STATUS_LOCKED | STATUS_LOCK_LOST

    # a second edge at cycle 290, in the eighth window after the close
    await port.write(REG_STATUS, STATUS_LOCK_LOST)
    window = close + 7 * WINDOW_REPEAT + FIRST_WINDOW_DONE
    await ClockCycles(dut.clk, window - cycle_of(analog.now) + 5)
    edges = lock_edges(analog)
    say(f"  extra edge at 290: locked {[(edge - close, value) for edge, value in edges[3:]]}")
    assert edges[3] == (window, 0)
    assert cycle_of(analog.status_change(STATUS_LOCK_LOST, 1, after_ps=relock * PERIOD_PS)) == window + 1

    # a missing edge at cycle 290 loses the lock at the same count
    schedule = Schedule()
    schedule.missing = {290}
    analog, port, close = await closed_loop(dut, schedule, analog)
    window = close + 7 * WINDOW_REPEAT + FIRST_WINDOW_DONE
    await ClockCycles(dut.clk, window - cycle_of(analog.now) + 5)
    edges = lock_edges(analog)
    status = await port.read(REG_STATUS)
    say(f"  missing edge at 290: locked {[(edge - close, value) for edge, value in edges]}, "
        f"STATUS {status:#04x}")
    assert edges[:2] == [(close + FIRST_WINDOW_DONE, 1), (window, 0)]
    assert cycle_of(analog.status_change(STATUS_LOCK_LOST, 1)) == window + 1
    assert status & STATUS_LOCK_LOST


@cocotb.test()
async def relock_on_new_n(dut):
    say("locked at N = 18: the same N keeps the lock, a new N of 24 reruns the search for 24 and locks "
        "there, and a new N during the search restarts it")
    counts = n18()
    analog, port, oscillator, start = await synthetic_start(dut, counts, 18)
    await calibration_end(analog, start)
    await cycles_until(analog, lambda: analog.lock_times, LOCK_CYCLES, "lock at 18")

    status = await port.write(REG_DIVIDE, 18, then_read=REG_STATUS)
    await ClockCycles(dut.clk, 100)
    assert status & (STATUS_BUSY | STATUS_LOCKED) == STATUS_LOCKED
    assert len(analog.lock_times) == 1 and analog.locked, "the same N dropped the lock"

    status = await port.write(REG_DIVIDE, 24, then_read=REG_STATUS)
    written = cycle_of(port.write_times[-1])
    say(f"  STATUS {status:#04x} in the cycle after DIVIDE = 24")
    assert status & STATUS_BUSY
    expected = expected_calibration(counts, 24)
    await check_outcome(analog, port, oscillator, written, 24, expected, bias=False)

    # a new N while band 4 is being counted
    analog, port, oscillator, start = await synthetic_start(dut, counts, 18, previous=analog)
    await ClockCycles(dut.clk, 150)
    assert int(dut.band.value) == 4
    await port.write(REG_DIVIDE, 24)
    await check_outcome(analog, port, oscillator, cycle_of(port.write_times[-1]) + 1, 24, expected,
                        bias=False)


@cocotb.test()
async def calibrate_while_busy(dut):
    say("calibrate written again during a search changes nothing; written once locked it reruns "
        "the calibration; a failed calibration is cleared by the next")
    counts = n18()
    analog, port, oscillator, start = await synthetic_start(dut, counts, 18)
    clean_end = await calibration_end(analog, start) - start
    reference = stretches(oscillator, start)

    analog, port, oscillator, start = await synthetic_start(dut, counts, 18, previous=analog)
    await ClockCycles(dut.clk, 130)
    await port.write(REG_CTRL, CTRL_ENABLE | CTRL_CALIBRATE)
    end = await calibration_end(analog, start) - start
    say(f"  calibration ended {clean_end} cycles after the start without the second write and "
        f"{end} with it")
    assert end == clean_end
    assert [entry[1:] for entry in stretches(oscillator, start)] == [entry[1:] for entry in reference]
    await cycles_until(analog, lambda: analog.lock_times, LOCK_CYCLES, "lock")

    status = await port.write(REG_CTRL, CTRL_ENABLE | CTRL_CALIBRATE, then_read=REG_STATUS)
    written = cycle_of(port.write_times[-1])
    assert status & STATUS_BUSY
    await check_outcome(analog, port, oscillator, written, 18, expected_calibration(counts, 18),
                        bias=False)

    # fail, then pass on a table that holds N
    failing = around(18, {6: (72, 90), 7: (50, 72)})
    holding = {"table": failing}
    analog, port, oscillator, start = await synthetic_start(
        dut, lambda band, tap: holding["table"](band, tap), 18, previous=analog)
    await calibration_end(analog, start)
    assert await port.read(REG_STATUS) & STATUS_CAL_ERROR
    holding["table"] = counts
    await port.write(REG_CTRL, CTRL_ENABLE | CTRL_CALIBRATE)
    written = cycle_of(port.write_times[-1])
    status = await port.read(REG_STATUS)
    say(f"  STATUS {status:#04x} after calibrate on a failed calibration")
    assert status & (STATUS_BUSY | STATUS_CAL_ERROR) == STATUS_BUSY
    await check_outcome(analog, port, oscillator, written, 18, expected_calibration(counts, 18),
                        bias=False)
