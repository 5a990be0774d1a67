"""Cold starts of the logic around the edge model."""

import json
import os

import cocotb
from cocotb.triggers import RisingEdge

from harness import PS, SAMPLE_DELAY_PS, load_parameters, say, start_bench

from bringup.bringup import (CTRL_CALIBRATE, CTRL_ENABLE, REG_CTRL, REG_DIVIDE, REG_STATUS,
                             STATUS_CAL_ERROR)

# A cold start that has neither locked nor failed calibration by then has hung
MAX_CYCLES = 2000
STATUS_EVERY = 32


@cocotb.test()
async def cold_start(dut):
    ratios = [int(n) for n in os.environ["ERMDUTYSYNTH_COLD_N"].split(",")]
    output = os.environ["ERMDUTYSYNTH_COLD_OUT"]
    parameters = load_parameters()
    say(f"cold starts at N = {ratios}, each bounded by {MAX_CYCLES} reference cycles")

    results = []
    analog = None
    for n in ratios:
        analog, port = await start_bench(dut, parameters, previous=analog)
        await port.write(REG_DIVIDE, n)
        await port.write(REG_CTRL, CTRL_ENABLE | CTRL_CALIBRATE)
        enabled = port.write_times[-1]

        # Watch the locked output every cycle and STATUS.cal_error every window
        cal_error = False
        for cycle in range(MAX_CYCLES):
            if analog.lock_times:
                break
            if cycle % STATUS_EVERY == STATUS_EVERY - 1:
                cal_error = bool(await port.read(REG_STATUS) & STATUS_CAL_ERROR)
                if cal_error:
                    break
            else:
                await RisingEdge(dut.clk)
        else:
            raise AssertionError(f"N = {n}: neither lock nor cal_error within {MAX_CYCLES} cycles")

        if cal_error:
            results.append([n, None, None, True])
            say(f"N = {n}: cal_error")
            continue
        lock_time = (analog.lock_times[0] - SAMPLE_DELAY_PS - enabled) * PS
        error = analog.lock_errors[0]
        if error is None:
            raise AssertionError(f"N = {n}: locked before the PFD paired any edges")
        results.append([n, lock_time, abs(error), False])
        say(f"N = {n}: band {analog.outputs['band']}, code {analog.outputs['icp']}, lock "
            f"{lock_time * 1e6:.2f} us after enable, |fb - ref| {abs(error) * 1e12:.1f} ps at the flag")

    with open(output, "w") as handle:
        json.dump(results, handle)
