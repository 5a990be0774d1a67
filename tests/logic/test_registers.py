"""Register port rules, written directly on the port."""

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from counts import VMID, calibration_end, cycles_until, linear, synthetic_start
from harness import PERIOD_PS, cycle_of, load_parameters, say, start_bench
from test_calibration_rules import INWIN_DELAY, Schedule, closed_loop

from bringup.bringup import (CTRL_CALIBRATE, CTRL_DCC_ENABLE, CTRL_ENABLE, CTRL_QUAD_ENABLE, REG_BAND,
                             REG_CTRL, REG_DIVIDE, REG_DUTY, REG_KVCO_HI, REG_PUMP, REG_STATUS,
                             STATUS_BAD_WRITE, STATUS_BUSY, STATUS_CAL_DONE, STATUS_LOCK_LOST,
                             STATUS_LOCKED)

RESET_OUTPUTS = {"pd": 1, "vco_en": 0, "pfd_rst": 1, "cp_en": 0, "preset_en": 1, "preset_sel": VMID,
                 "band": 0, "icp": 0, "p": 0, "ext": 1, "dcc_en": 0, "dacp": 0, "dacn": 0,
                 "quad_en": 0, "quad_pd": 1, "quad_sense_en": 0, "locked": 0}
RESET_REGISTERS = [0x00, 24, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00] + [0x00] * 8
# The reset state less band and icp, which a power-down leaves as they were
POWERED_DOWN = {name: value for name, value in RESET_OUTPUTS.items() if name not in ("band", "icp")}


def outputs(dut, names):
    return {name: int(getattr(dut, name).value) for name in names}


async def read_all(port):
    return [await port.read(address) for address in range(16)]


def signed(byte):
    return byte - 256 if byte & 0x80 else byte


def now_cycle():
    return round(get_sim_time("ps")) // PERIOD_PS


async def write_at(port, edge, address, data):
    """Write so that the port samples it on the given clock edge."""
    while now_cycle() < edge - 1:
        await RisingEdge(port.dut.clk)
    await port.write(address, data)
    assert cycle_of(port.write_times[-1]) == edge, "the write missed its edge"


@cocotb.test()
async def reset_values(dut):
    say("after reset every register reads its reset value, addresses 8 to 15 read 0, every output is "
        "at its reset level, and nothing moves for 100 cycles without a write")
    analog, port = await start_bench(dut, load_parameters())
    values = await read_all(port)
    say(f"  registers {[hex(value) for value in values]}")
    assert values == RESET_REGISTERS
    assert outputs(dut, RESET_OUTPUTS) == RESET_OUTPUTS
    await ClockCycles(dut.clk, 100)
    assert len(analog.trace) == 1 and analog.trace[0][1] == RESET_OUTPUTS
    assert await read_all(port) == RESET_REGISTERS


EARLY_WRITES = [(REG_DIVIDE, 13, {}), (REG_CTRL, 0x15, {"dcc_en": 1, "quad_en": 1, "quad_pd": 0}),
                (REG_DUTY, 0xFB, {"dacn": 5}), (REG_BAND, 7, {"band": 7}), (REG_PUMP, 3, {"icp": 3})]


@cocotb.test()
async def writes_after_reset(dut):
    say("writes on the first and second clock edges after rst_n rises are lost, and a write on the "
        "third lands")
    analog, port = await start_bench(dut, load_parameters())
    for edge in (1, 2, 3):
        for address, data, moved in EARLY_WRITES:
            dut.rst_n.value = 0
            await ClockCycles(dut.clk, 4)
            await FallingEdge(dut.clk)
            dut.rst_n.value = 1

            # Drive the write for the chosen edge after the release
            for _ in range(edge - 1):
                await RisingEdge(dut.clk)
                await FallingEdge(dut.clk)
            dut.sel.value, dut.write.value, dut.addr.value, dut.wdata.value = 1, 1, address, data
            await RisingEdge(dut.clk)
            await FallingEdge(dut.clk)
            dut.sel.value, dut.write.value, dut.addr.value = 0, 0, REG_STATUS

            value = await port.read(address)
            expected = (data if edge == 3 else RESET_REGISTERS[address])
            state = outputs(dut, RESET_OUTPUTS)
            say(f"  edge {edge}, register {address} = {data:#04x}: reads {value:#04x}")
            assert value == expected
            assert state == ({**RESET_OUTPUTS, **moved} if edge == 3 else RESET_OUTPUTS)


@cocotb.test()
async def ctrl_fields(dut):
    say("CTRL reads back enable, dcc_enable, manual and quad_enable and 0 in bits 5 to 7; dcc_en and "
        "quad_en follow at once; calibrate with enable low starts nothing")
    analog, port = await start_bench(dut, load_parameters())
    for data in range(256):
        if data & CTRL_CALIBRATE and data & CTRL_ENABLE:
            continue
        await port.write(REG_CTRL, data)
        value = await port.read(REG_CTRL)
        state = outputs(dut, ("dcc_en", "quad_en", "quad_pd", "pd", "vco_en"))
        want = {"dcc_en": data >> 2 & 1, "quad_en": data & (data >> 4) & 1,
                "quad_pd": 1 - (data & (data >> 4) & 1), "pd": 1, "vco_en": 0}
        if value != data & 0x1D or state != want:
            raise AssertionError(f"CTRL {data:#04x} reads {value:#04x} with {state}")
    await ClockCycles(dut.clk, 100)
    assert await port.read(REG_STATUS) == 0
    assert [change for change in analog.output_changes("pd")] == []


@cocotb.test()
async def divide_values(dut):
    say("DIVIDE takes 12 to 24 and refuses every other byte, keeping its value and setting "
        "bad_write, which writing 1 to STATUS bit 5 clears")
    analog, port = await start_bench(dut, load_parameters())
    held = 24
    for data in list(range(256)) + [18]:
        await port.write(REG_DIVIDE, data)
        value, status = await port.read(REG_DIVIDE), await port.read(REG_STATUS)
        accepted = 12 <= data <= 24
        held = data if accepted else held
        if value != held or bool(status & STATUS_BAD_WRITE) == accepted:
            raise AssertionError(f"DIVIDE {data}: reads {value}, STATUS {status:#04x}")
        if not accepted:
            await port.write(REG_STATUS, STATUS_BAD_WRITE)
            assert await port.read(REG_STATUS) == 0
    assert (int(dut.ext.value), int(dut.p.value), int(dut.pd.value)) == (1, 0, 1)


@cocotb.test()
async def duty_values(dut):
    say("DUTY takes -15 to +15 in two's complement, reads it back and sets dacp for a positive code "
        "and dacn for a negative one; every other byte is refused with bad_write")
    analog, port = await start_bench(dut, load_parameters())
    held = 0
    for data in list(range(256)) + [0x00]:
        await port.write(REG_DUTY, data)
        value, status = await port.read(REG_DUTY), await port.read(REG_STATUS)
        accepted = -15 <= signed(data) <= 15
        held = data if accepted else held
        code = signed(held)
        dacs = (int(dut.dacp.value), int(dut.dacn.value))
        if value != held or dacs != (max(code, 0), max(-code, 0)) \
                or bool(status & STATUS_BAD_WRITE) == accepted:
            raise AssertionError(f"DUTY {data:#04x}: reads {value:#04x}, dacp and dacn {dacs}, "
                                 f"STATUS {status:#04x}")
        if not accepted:
            await port.write(REG_STATUS, STATUS_BAD_WRITE)


@cocotb.test()
async def band_pump_and_high_addresses(dut):
    say("BAND and PUMP set band and icp at once and read back bits 3:0; writes to addresses 8 to 15 "
        "change nothing")
    analog, port = await start_bench(dut, load_parameters())
    for address, name in ((REG_BAND, "band"), (REG_PUMP, "icp")):
        for data in (0xA5, 0x3C, 0xF0, 0x0F):
            await port.write(address, data)
            assert int(getattr(dut, name).value) == data & 0x0F
            assert await port.read(address) == data & 0x0F
    await port.write(REG_CTRL, CTRL_DCC_ENABLE)
    await port.write(REG_DUTY, 3)
    before = await read_all(port), outputs(dut, RESET_OUTPUTS)
    for address in range(8, 16):
        await port.write(address, 0xFF)
    after = await read_all(port), outputs(dut, RESET_OUTPUTS)
    say(f"  registers {[hex(value) for value in after[0][:8]]} before and after")
    assert after == before


@cocotb.test()
async def bad_write_is_sticky(dut):
    say("bad_write stays set through good writes and through writes of 0 to STATUS bit 5, and only "
        "a 1 in bit 5 clears it")
    analog, port = await start_bench(dut, load_parameters())
    for refused in ((REG_DUTY, 0x10), (REG_DIVIDE, 25)):
        await port.write(*refused)
        await port.write(REG_DIVIDE, 20)
        await port.write(REG_DUTY, 2)
        for data in (0x00, 0xDF, STATUS_LOCK_LOST):
            await port.write(REG_STATUS, data)
            assert await port.read(REG_STATUS) == STATUS_BAD_WRITE, f"STATUS write {data:#04x} cleared it"
        await port.write(REG_STATUS, STATUS_BAD_WRITE)
        assert await port.read(REG_STATUS) == 0


@cocotb.test()
async def lock_lost_is_sticky(dut):
    say("lock_lost stays set through the relock and writes of 0 to STATUS bit 1, a 1 clears it, "
        "STATUS writes leave its other bits alone, and a loss in the cycle of a clear wins")
    schedule = Schedule()
    schedule.late = {60, 61, 62, 63}
    analog, port, close = await closed_loop(dut, schedule)
    await ClockCycles(dut.clk, 140 - (cycle_of(analog.now) - close))
    lost = schedule.cycle(63) + INWIN_DELAY
    assert cycle_of(analog.output_changes("locked")[-2][0]) == lost
    for data in (0x00, 0xFD):
        await port.write(REG_STATUS, data)
        value = await port.read(REG_STATUS)
        assert value == STATUS_LOCKED | STATUS_LOCK_LOST | STATUS_CAL_DONE, f"{data:#04x} gave {value:#04x}"
    await port.write(REG_STATUS, STATUS_LOCK_LOST)
    assert await port.read(REG_STATUS) == STATUS_LOCKED | STATUS_CAL_DONE

    # Clear on the edge that sets lock_lost, then on the next
    for delay, left in ((1, STATUS_LOCK_LOST), (2, 0)):
        schedule = Schedule()
        schedule.late = {60, 61, 62, 63}
        analog, port, close = await closed_loop(dut, schedule, analog)
        lost = schedule.cycle(63) + INWIN_DELAY
        await write_at(port, lost + delay, REG_STATUS, STATUS_LOCK_LOST)
        value = await port.read(REG_STATUS)
        say(f"  clear {delay} edges after the loss: STATUS {value:#04x}")
        assert value & STATUS_LOCK_LOST == left


@cocotb.test()
async def busy_and_power_down(dut):
    say("busy and CTRL bit 1 read 1 from the cycle after calibrate is written until the calibration "
        "ends; enable low returns the outputs to reset and a new start waits for the bias again")
    # read in the cycle after the write
    analog, port = await start_bench(dut, load_parameters())
    await port.write(REG_DIVIDE, 18)
    ctrl = await port.write(REG_CTRL, CTRL_ENABLE | CTRL_CALIBRATE, then_read=REG_CTRL)
    status = await port.read(REG_STATUS)
    say(f"  CTRL {ctrl:#04x} in the cycle after the write, then STATUS {status:#04x}")
    assert ctrl == CTRL_ENABLE | CTRL_CALIBRATE and status == STATUS_BUSY
    for _ in range(8):
        await ClockCycles(dut.clk, 40)
        ctrl, status = await port.read(REG_CTRL), await port.read(REG_STATUS)
        assert bool(ctrl & CTRL_CALIBRATE) == bool(status & STATUS_BUSY)

    analog, port, oscillator, start = await synthetic_start(dut, linear(40, 5), 18, previous=analog)
    end = await calibration_end(analog, start)
    busy = [(cycle_of(time), value) for time, value in analog.status_trace
            if value is not None and cycle_of(time) > start]
    say(f"  busy from {busy[0][0] - start} to {end - start} cycles after the write")
    assert busy[0][0] == start + 1 and busy[0][1] & STATUS_BUSY
    assert all(value & STATUS_BUSY for cycle, value in busy if cycle < end)
    assert await port.read(REG_CTRL) == CTRL_ENABLE
    await cycles_until(analog, lambda: analog.lock_times, 200, "lock")

    # power down while locked, then start again
    await port.write(REG_CTRL, CTRL_QUAD_ENABLE)
    down = cycle_of(port.write_times[-1])
    await ClockCycles(dut.clk, 3)
    state = outputs(dut, POWERED_DOWN)
    status = await port.read(REG_STATUS)
    say(f"  after enable low: STATUS {status:#04x}, outputs {state}")
    assert state == POWERED_DOWN and status & (STATUS_LOCKED | STATUS_CAL_DONE | STATUS_BUSY) == 0
    assert cycle_of(analog.output_changes("pd")[-1][0]) <= down + 1
    await port.write(REG_CTRL, CTRL_ENABLE | CTRL_CALIBRATE)
    again = cycle_of(port.write_times[-1])
    await ClockCycles(dut.clk, 100)
    trials = [cycle_of(time) for time, value in analog.output_changes("band") if cycle_of(time) > again]
    assert trials and trials[0] == cycle_of(analog.output_changes("pd")[-1][0]) + 75
    assert await port.read(REG_KVCO_HI) == 0

    # power down during the search
    await port.write(REG_CTRL, 0)
    down = cycle_of(port.write_times[-1])
    await ClockCycles(dut.clk, 3)
    state = outputs(dut, POWERED_DOWN)
    status = await port.read(REG_STATUS)
    say(f"  enable low during the search: STATUS {status:#04x}, outputs {state}")
    assert state == POWERED_DOWN and status & (STATUS_BUSY | STATUS_CAL_DONE) == 0
    assert cycle_of(analog.output_changes("pd")[-1][0]) == down + 1
