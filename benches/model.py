#!/usr/bin/env python3
"""Fitted loop model and transistor loop runs."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.spicerun import BenchError, Corner, progress, report  # noqa: E402
from model import MeasurementError  # noqa: E402
from model.calibration import F_REF, calibrate  # noqa: E402
from model.loop_model import LoopParameters, crossover  # noqa: E402

SAMPLING_DELAY = 0.5 / F_REF
LOOP_N = 24
MODEL_N = (12, 24)
COLD_START_N = range(12, 25)


def say(text):
    progress("model", text)


def loop_parameters(params, calibration, code):
    return LoopParameters(kvco_hz_per_v=params.kvco(calibration.band, calibration.lock_voltage),
                          icp_a=params.icp(code), r_ohm=params.r_ohm, c1_f=params.c1_f,
                          c2_f=params.c2_f, n=calibration.n, f_ref_hz=F_REF, delay_s=SAMPLING_DELAY)


def crossover_rows(params, calibration):
    """Bandwidth and phase margin at both count-error extremes of a calibration."""
    for code in calibration.codes_at_count_error:
        bandwidth, margin = crossover(loop_parameters(params, calibration, code))
        report(f"bw_n{calibration.n}_mhz", bandwidth / 1e6)
        report(f"pm_n{calibration.n}_deg", margin)


def band_order_errors(params):
    """Adjacent bands whose frequency at vmid does not rise with the code."""
    vmid = [row[1] for row in params.band_freq_hz]
    return sum(1 for low, high in zip(vmid, vmid[1:]) if high <= low)


def model_rows(corner, params):
    """Bandwidth and phase margin at both count-error extremes, for N = 12 and 24."""
    for n in MODEL_N:
        calibration = calibrate(params, n)
        say(f"N = {n}: band {calibration.band}, lock at {calibration.lock_voltage:.3f} V, "
            f"count difference {calibration.delta_count:.1f}, code {calibration.code}, "
            f"codes {calibration.codes_at_count_error} at -2 and +2 counts")
        crossover_rows(params, calibration)
        report(f"band_n{n}", calibration.band)
        report(f"code_n{n}", calibration.code)
        report(f"kvco_n{n}_mhz_per_v", params.kvco(calibration.band, calibration.lock_voltage) / 1e6)


def cold_starts(corner, params):
    from benches.cold_start import cold_start

    parameter_file = corner.work / "model_parameters.json"
    params.save(parameter_file)
    results = cold_start(parameter_file, list(COLD_START_N), corner.work / "cold_start")
    if len(results) != len(COLD_START_N):
        raise BenchError(f"cold start returned {len(results)} runs for {len(COLD_START_N)} ratios")
    return results


def cold_lock_rows(corner, params):
    results = cold_starts(corner, params)
    worst_time, worst_error = 0.0, 0.0
    for n, lock_time, phase_error, cal_error in results:
        if cal_error or lock_time is None:
            raise BenchError(f"cold start at N = {n} did not lock (cal_error {cal_error})")
        say(f"cold start N = {n}: lock after {lock_time * 1e6:.2f} us, {phase_error * 1e12:.0f} ps at the flag")
        worst_time = max(worst_time, lock_time)
        worst_error = max(worst_error, abs(phase_error))
    report("cold_lock_us", worst_time * 1e6)
    report("lock_flag_error_ps", worst_error * 1e12)


def calibration_rows(corner, params):
    """Cold starts of the logic at every N, counting those that end in cal_error or never lock."""
    failures = 0
    for n, lock_time, _, cal_error in cold_starts(corner, params):
        locked = not cal_error and lock_time is not None
        if locked:
            say(f"cold start N = {n}: lock after {lock_time * 1e6:.2f} us")
        else:
            failures += 1
            say(f"cold start N = {n}: " + ("cal_error" if cal_error else "no lock"))
        report(f"locked_n{n}", int(locked))
    report("failed_ratios", failures)

    # Bandwidth and phase margin where the ratio calibrates
    for n in MODEL_N:
        try:
            calibration = calibrate(params, n)
        except MeasurementError as error:
            say(f"N = {n}: {error}")
            continue
        crossover_rows(params, calibration)


def jitter_rows(corner, params):
    from model.jitter import estimate_jitter

    calibration = calibrate(params, LOOP_N)
    lines = estimate_jitter(corner, params, calibration.band, calibration.code, n=LOOP_N,
                            work_dir=corner.work)
    for name, value in lines.items():
        if name != "total":
            report(f"jitter_{name}_ps", value)
    report("jitter_ps", lines["total"])


def loop_rows(corner, params):
    from benches.fallback import run_fallback

    calibration = calibrate(params, LOOP_N)
    say(f"loop at N = {LOOP_N}: band {calibration.band}, code {calibration.code}, "
        f"lock voltage {calibration.lock_voltage:.3f} V")

    # Read the edge model's offset now, so that a code the measurement left out fails before the runs
    say(f"static offset at code {calibration.code}: {params.offset(calibration.code) * 1e12:.1f} ps")
    figures = run_fallback(corner, params, calibration.band, calibration.code, n=LOOP_N,
                           work_dir=corner.work)
    for name, value in figures.items():
        report(name, value)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--loop", action="store_true", help="go on to the transistor loop runs")
    mode.add_argument("--calibration", action="store_true",
                      help="cold start the logic at every N and count the ratios that do not lock")
    arguments = parser.parse_args()

    from model.measure import measure_blocks

    corner = Corner()
    say(f"corner {corner.name}, vdd {corner.vdd} V")
    params = measure_blocks(corner, loop_n=LOOP_N if arguments.loop else None,
                            ratios=COLD_START_N if arguments.calibration else None)
    params.save(corner.work / "model_parameters.json")

    # Check the band map before any figure rests on it
    problems = params.notes["band_map_problems"]
    if problems:
        raise BenchError(f"the band map is not trusted ({len(problems)} problems): " + "; ".join(problems[:3]))
    disorder = band_order_errors(params)
    if arguments.calibration:
        # The logic searches whatever map the crossing gives, so a band step that falls is counted, not refused
        report("band_order_errors", disorder)
    elif disorder:
        # The search and the fitted curves assume a monotonic map
        raise BenchError(f"{disorder} band steps do not raise the frequency at vmid, so the model is not fitted")

    if arguments.loop:
        loop_rows(corner, params)
    elif arguments.calibration:
        calibration_rows(corner, params)
    else:
        model_rows(corner, params)
        cold_lock_rows(corner, params)
        jitter_rows(corner, params)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("child_cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
