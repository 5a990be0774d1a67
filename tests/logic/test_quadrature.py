"""Quadrature enables and quad_ready, on the port and through the bring-up code."""

import cocotb
from cocotb.triggers import ClockCycles

from counts import calibration_end, cycles_until, linear, synthetic_start
from harness import BringupBridge, bringup_library, cycle_of, load_parameters, say, start_bench
from test_calibration_rules import INWIN_CYCLES, INWIN_DELAY, Schedule, closed_loop
from test_logic import MAX_POLLS, short_by
from test_registers import write_at

from bringup.bringup import (CTRL_CALIBRATE, CTRL_DCC_ENABLE, CTRL_ENABLE, CTRL_MANUAL,
                             CTRL_QUAD_ENABLE, ERR_CAL, ERR_NOT_LOCKED, REG_CTRL, REG_DIVIDE,
                             REG_DUTY, REG_STATUS, STATUS_BAD_WRITE, STATUS_CAL_DONE,
                             STATUS_CAL_ERROR, STATUS_LOCKED, STATUS_QUAD_READY, BringupError)

QUAD_CYCLES = 125
LOCK_CYCLES = 1000


def edges(analog, name, after=0):
    return [(cycle_of(time), value) for time, value in analog.output_changes(name)
            if cycle_of(time) > after]


def ready_rise(analog, after):
    time = analog.status_change(STATUS_QUAD_READY, 1, after_ps=after * 20_000)
    return None if time is None else cycle_of(time)


def ready_fall(analog, after):
    time = analog.status_change(STATUS_QUAD_READY, 0, after_ps=after * 20_000)
    return None if time is None else cycle_of(time)


async def expect_restart(analog, port, address, data, what):
    """Write, see quad_ready low in the very next cycle, and high again exactly 125 cycles on."""
    status = await port.write(address, data, then_read=REG_STATUS)
    written = cycle_of(port.write_times[-1])
    await ClockCycles(analog.dut.clk, QUAD_CYCLES + 5)
    rise = ready_rise(analog, written)
    say(f"  {what}: STATUS {status:#04x} after the write, quad_ready back {rise - written} cycles later")
    assert status & (STATUS_LOCKED | STATUS_QUAD_READY) == STATUS_LOCKED, f"{what} left quad_ready set"
    assert rise == written + QUAD_CYCLES, f"{what}: quad_ready rose {rise - written} cycles after it"


async def expect_no_restart(analog, port, address, data, what):
    status = await port.write(address, data, then_read=REG_STATUS)
    written = cycle_of(port.write_times[-1])
    await ClockCycles(analog.dut.clk, QUAD_CYCLES + 5)
    say(f"  {what}: STATUS {status:#04x} after the write")
    assert status & STATUS_QUAD_READY and ready_fall(analog, written) is None, f"{what} restarted the count"


@cocotb.test()
async def enable_before_lock(dut):
    say("quad_enable written with enable and calibrate at N = 18 on the edge model: quad_en at once, "
        "quad_sense_en with locked, quad_ready exactly 125 cycles after lock")
    analog, port = await start_bench(dut, load_parameters())
    await port.write(REG_DIVIDE, 18)
    ctrl = await port.write(REG_CTRL, CTRL_ENABLE | CTRL_CALIBRATE | CTRL_QUAD_ENABLE, then_read=REG_CTRL)
    written = cycle_of(port.write_times[-1])
    await cycles_until(analog, lambda: analog.lock_times, LOCK_CYCLES, "lock")
    locked = cycle_of(analog.lock_times[0])
    await ClockCycles(dut.clk, QUAD_CYCLES + 5)
    rise = ready_rise(analog, written)
    say(f"  CTRL {ctrl:#04x}; locked {locked - written} cycles after the write, quad_ready "
        f"{rise - locked} cycles after lock")
    assert ctrl == CTRL_ENABLE | CTRL_CALIBRATE | CTRL_QUAD_ENABLE
    assert edges(analog, "quad_en") == [(written, 1)] and edges(analog, "quad_pd") == [(written, 0)]
    assert edges(analog, "quad_sense_en") == [(locked, 1)]
    assert rise == locked + QUAD_CYCLES
    assert await port.read(REG_STATUS) == STATUS_LOCKED | STATUS_CAL_DONE | STATUS_QUAD_READY


@cocotb.test()
async def lock_loss_with_quadrature(dut):
    say("four late fb edges with quadrature on: quad_ready and quad_sense_en fall on the edge that "
        "clears locked, and quad_ready returns 125 cycles after the relock")
    schedule = Schedule()
    schedule.late = {200, 201, 202, 203}
    analog, port, oscillator, start = await synthetic_start(dut, linear(40, 5), 18, closed=schedule,
                                                            ctrl=CTRL_QUAD_ENABLE)
    await calibration_end(analog, start)
    await ClockCycles(dut.clk, 400)
    lost = schedule.cycle(203) + INWIN_DELAY
    relock = schedule.cycle(204) + INWIN_DELAY + INWIN_CYCLES
    locks = edges(analog, "locked")
    say(f"  locked {locks}, quad_sense_en {edges(analog, 'quad_sense_en')}")
    assert locks[1:] == [(lost, 0), (relock, 1)]
    assert edges(analog, "quad_sense_en") == locks
    assert ready_fall(analog, start) == lost
    assert ready_rise(analog, lost) == relock + QUAD_CYCLES


@cocotb.test()
async def writes_that_restart(dut):
    say("with quad_ready set, accepted DUTY and DIVIDE writes, a dcc_enable change and quad_enable "
        "set again restart the 125 cycles; refused writes and CTRL writes that keep dcc_enable do not")
    analog, port, oscillator, start = await synthetic_start(dut, linear(40, 5), 18, ctrl=CTRL_QUAD_ENABLE)
    await calibration_end(analog, start)
    await cycles_until(analog, lambda: ready_rise(analog, start), 300, "quad_ready")

    quad = CTRL_ENABLE | CTRL_QUAD_ENABLE
    await expect_restart(analog, port, REG_DUTY, 5, "DUTY 5")
    await expect_restart(analog, port, REG_DUTY, 5, "DUTY 5 again")
    await expect_no_restart(analog, port, REG_DUTY, 0x10, "refused DUTY 16")
    await expect_restart(analog, port, REG_DIVIDE, 18, "DIVIDE 18 again")
    await expect_no_restart(analog, port, REG_DIVIDE, 30, "refused DIVIDE 30")
    assert await port.read(REG_STATUS) & STATUS_BAD_WRITE
    await port.write(REG_STATUS, STATUS_BAD_WRITE)
    await expect_restart(analog, port, REG_CTRL, quad | CTRL_DCC_ENABLE, "dcc_enable set")
    await expect_no_restart(analog, port, REG_CTRL, quad | CTRL_DCC_ENABLE, "CTRL written again")
    await expect_no_restart(analog, port, REG_CTRL, quad | CTRL_DCC_ENABLE | CTRL_MANUAL, "manual set")
    await expect_restart(analog, port, REG_CTRL, quad, "dcc_enable cleared")

    # quad_enable off and on
    status = await port.write(REG_CTRL, CTRL_ENABLE, then_read=REG_STATUS)
    off = cycle_of(port.write_times[-1])
    await ClockCycles(dut.clk, 200)
    say(f"  quad_enable cleared: STATUS {status:#04x}, quad_en {edges(analog, 'quad_en', off - 1)}")
    assert status == STATUS_LOCKED | STATUS_CAL_DONE and ready_rise(analog, off) is None
    assert edges(analog, "quad_en", off - 1) == [(off, 0)] and edges(analog, "quad_sense_en", off - 1) == [(off, 0)]
    await expect_restart(analog, port, REG_CTRL, quad, "quad_enable set")

    # a DUTY write 60 cycles into the count starts it again
    await port.write(REG_DUTY, 1)
    first = cycle_of(port.write_times[-1])
    await write_at(port, first + 60, REG_DUTY, 2)
    second = cycle_of(port.write_times[-1])
    await ClockCycles(dut.clk, QUAD_CYCLES + 5)
    rise = ready_rise(analog, first)
    say(f"  DUTY written {second - first} cycles into the count: quad_ready {rise - second} cycles "
        f"after the second write")
    assert second - first == 60 and rise == second + QUAD_CYCLES

    # enable low powers the Q path down with the IP
    status = await port.write(REG_CTRL, CTRL_QUAD_ENABLE, then_read=REG_STATUS)
    down = cycle_of(port.write_times[-1])
    ctrl = await port.read(REG_CTRL)
    say(f"  enable cleared: STATUS {status:#04x}, CTRL {ctrl:#04x}, quad_pd {int(dut.quad_pd.value)}")
    assert not status & STATUS_QUAD_READY and ctrl == CTRL_QUAD_ENABLE
    assert edges(analog, "quad_en", down - 1) == [(down, 0)] and int(dut.quad_pd.value) == 1


@cocotb.test()
async def n_change_with_quadrature(dut):
    say("a new N of 24 written on the port with quad_ready set: quad_ready falls on the write, "
        "quad_en stays high, quad_sense_en follows locked, and quad_ready rises 125 cycles after "
        "the new lock")
    analog, port, oscillator, start = await synthetic_start(dut, linear(40, 5), 18, ctrl=CTRL_QUAD_ENABLE)
    await calibration_end(analog, start)
    await cycles_until(analog, lambda: ready_rise(analog, start), 300, "quad_ready")

    status = await port.write(REG_DIVIDE, 24, then_read=REG_STATUS)
    written = cycle_of(port.write_times[-1])
    await calibration_end(analog, written)
    await cycles_until(analog, lambda: len(analog.lock_times) == 2, LOCK_CYCLES, "lock at 24")
    relocked = cycle_of(analog.lock_times[-1])
    await ClockCycles(dut.clk, QUAD_CYCLES + 5)
    locks = edges(analog, "locked", written - 1)
    say(f"  STATUS {status:#04x} after the write, locked {[(edge - written, value) for edge, value in locks]}, "
        f"quad_ready {ready_rise(analog, written) - relocked} cycles after the new lock")
    assert status & STATUS_QUAD_READY == 0
    assert [value for _, value in locks] == [0, 1] and analog.loop.ratio == 24
    assert edges(analog, "quad_en", start) == [] and int(dut.quad_en.value) == 1
    assert edges(analog, "quad_sense_en", written - 1) == locks
    assert ready_rise(analog, written) == relocked + QUAD_CYCLES
    assert await port.read(REG_STATUS) & STATUS_QUAD_READY


@cocotb.test()
async def bringup_quadrature(dut):
    say("through the C++ bring-up code on the edge model: start at N = 18, quadrature on, correction "
        "on, a duty code, a relock at N = 24 and quadrature off")
    analog, port = await start_bench(dut, load_parameters())
    device = BringupBridge(bringup_library(), port)

    try:
        await device.call("enable_quadrature", MAX_POLLS)
    except BringupError as error:
        say(f"  before the start: {error}")
        assert error.code == ERR_NOT_LOCKED
    else:
        raise AssertionError("quadrature was enabled with the loop open")
    assert not port.writes

    await device.call("start", 18, MAX_POLLS)
    await device.call("enable_quadrature", MAX_POLLS)
    written = cycle_of(port.write_times[-1])
    status = await port.read(REG_STATUS)
    say(f"  CTRL written {port.writes[-1][1]:#04x}, quad_ready {ready_rise(analog, written) - written} "
        f"cycles later, STATUS {status:#04x} on return")
    assert port.writes[-1] == (REG_CTRL, CTRL_ENABLE | CTRL_QUAD_ENABLE)
    assert ready_rise(analog, written) == written + QUAD_CYCLES
    assert status & STATUS_QUAD_READY and int(dut.quad_en.value) == 1

    # correction on keeps quad_enable and restarts the count
    await device.call("enable_correction")
    correction = cycle_of(port.write_times[-1])
    assert port.writes[-1] == (REG_CTRL, CTRL_ENABLE | CTRL_DCC_ENABLE | CTRL_QUAD_ENABLE)
    await device.call("enable_quadrature", MAX_POLLS)
    say(f"  correction on: quad_ready {ready_rise(analog, correction) - correction} cycles after "
        f"the write")
    assert port.writes[-1] == (REG_CTRL, CTRL_ENABLE | CTRL_DCC_ENABLE | CTRL_QUAD_ENABLE)
    assert ready_rise(analog, correction) == correction + QUAD_CYCLES
    assert edges(analog, "quad_en", written) == [] and int(dut.dcc_en.value) == 1
    assert await port.read(REG_STATUS) & STATUS_QUAD_READY

    # a duty code restarts the count, which enable_quadrature then waits out
    await device.call("set_duty", -7)
    duty = cycle_of(port.write_times[-1])
    await device.call("enable_quadrature", MAX_POLLS)
    assert port.writes[-1] == (REG_CTRL, CTRL_ENABLE | CTRL_DCC_ENABLE | CTRL_QUAD_ENABLE)
    assert ready_rise(analog, duty) == duty + QUAD_CYCLES
    assert await port.read(REG_STATUS) & STATUS_QUAD_READY

    # relock at 24
    await device.call("relock", 24, MAX_POLLS)
    divide = [time for (address, _), time in zip(port.writes, port.write_times) if address == REG_DIVIDE][-1]
    relocked = cycle_of(analog.lock_times[-1])
    status = await port.read(REG_STATUS)
    say(f"  relock: quad_ready fell at the DIVIDE write, rose {ready_rise(analog, relocked) - relocked} "
        f"cycles after the new lock, STATUS {status:#04x} on return")
    assert status & STATUS_QUAD_READY and analog.loop.ratio == 24
    assert ready_rise(analog, relocked) == relocked + QUAD_CYCLES
    assert ready_rise(analog, cycle_of(divide)) == relocked + QUAD_CYCLES

    await device.call("disable_quadrature")
    assert port.writes[-1] == (REG_CTRL, CTRL_ENABLE | CTRL_DCC_ENABLE)
    assert int(dut.quad_en.value) == 0 and int(dut.quad_pd.value) == 1 and int(dut.dcc_en.value) == 1
    assert not await port.read(REG_STATUS) & STATUS_QUAD_READY


@cocotb.test()
async def calibration_fails_with_quadrature(dut):
    say("quadrature enabled with the start while no band reaches N = 24: quad_en stays as written, "
        "quad_sense_en and quad_ready never rise, and the bring-up code reports the calibration error")
    analog, port = await start_bench(dut, short_by(load_parameters(), 0.05))
    await port.write(REG_DIVIDE, 24)
    await port.write(REG_CTRL, CTRL_ENABLE | CTRL_CALIBRATE | CTRL_QUAD_ENABLE)
    written = cycle_of(port.write_times[-1])
    await ClockCycles(dut.clk, LOCK_CYCLES)
    status = await port.read(REG_STATUS)
    say(f"  STATUS {status:#04x}, quad_en {edges(analog, 'quad_en')}, "
        f"quad_sense_en {edges(analog, 'quad_sense_en')}")
    assert status == STATUS_CAL_ERROR
    assert edges(analog, "quad_en") == [(written, 1)] and not edges(analog, "quad_sense_en")
    assert ready_rise(analog, written) is None

    device = BringupBridge(bringup_library(), port)
    writes = len(port.writes)
    try:
        await device.call("enable_quadrature", MAX_POLLS)
    except BringupError as error:
        say(f"  enable_quadrature: {error}")
        assert error.code == ERR_CAL
    else:
        raise AssertionError("enable_quadrature returned without an error")
    assert len(port.writes) == writes and int(dut.quad_en.value) == 1

    # power down, which keeps cal_error
    status = await port.write(REG_CTRL, 0, then_read=REG_STATUS)
    say(f"  CTRL 0: STATUS {status:#04x}, quad_en {int(dut.quad_en.value)}, pd {int(dut.pd.value)}")
    assert status == STATUS_CAL_ERROR
    assert (int(dut.quad_en.value), int(dut.quad_pd.value), int(dut.pd.value)) == (0, 1, 1)
