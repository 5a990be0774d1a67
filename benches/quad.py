#!/usr/bin/env python3
"""Quadrature phase, duty, drift, settling and power of outq."""

import argparse
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.fallback import PausedRun, consumer_diodes, ring_release  # noqa: E402
from benches.spicerun import (ITERATION_OPTIONS, BenchError, Corner, bits, progress,  # noqa: E402
                              report, ring_kick, run_ngspice_timed, values)
from model import MeasurementError  # noqa: E402
from model.quadrature import cycle_phases, settled, settling_time, window_phase  # noqa: E402
from model.transistor_loop import divide_bits  # noqa: E402
from model.waveform import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PRESETS = ROOT / "benches" / "quad_presets.toml"

# Cases at every corner: target frequency and duty code
CASES = {"f600_c0": (600, 0), "f1200_cm15": (1200, -15), "f1200_c0": (1200, 0), "f1200_cp15": (1200, 15)}
MATCH_CASES = ("f600_c0", "f1200_c0")
SETTLE_CASES = {"settle_mid": "mid", "settle_rail": "rail"}
SETTLE_FROM = "f1200_c0"

# Nodes that a preset holds, under the Q path and the main corrector
STATE_NODES = ("xquad.vqp", "xquad.vqn", "xquad.vcp", "xquad.vcn", "xquad.xpump.s",
               "xdcc.vcp", "xdcc.vcn", "xdcc.xpump.s")

# Largest time step, a hundredth of the 1200 MHz period at every frequency, and the window of cycles
# that a phase or a duty is averaged over. At 50 steps a cycle the single-cycle phase scattered by
# 0.42 degrees at ff_cold_high and its mean sat 0.16 degrees low; at 100 and 200 steps the scatter was
# 0.08 degrees and the means agreed within 0.02 degrees (150 ns runs at ff_cold_high from one state, run QT).
MAX_STEP = 1 / 1200e6 / 100
WINDOW_CYCLES = 16
# Phases are read from 50 ns on: the Q path starts 4 to 21 ns after the ring, and at ss_hot_low a
# preset case's outq paused for 25 ns before its duty loop had started (run QP2's first attempt)
LEAD = 50e-9

# Close of a case: three phase windows 0.1 us apart agree within 0.05 degrees, checked every 20 ns
# from the first time that the three fit, and bounded by a count of output cycles
CLOSE_SPACING = 0.1e-6
CLOSE_WINDOWS = 3
CLOSE_DEG = 0.05
CHECK_EVERY = 20e-9
PRESET_BOUND_CYCLES = 1200
SETTLE_BOUND_CYCLES = 2580
PRESET_GENERATION_BOUND_CYCLES = 2400

# Drift over the last 20 ns, from two windows of eight cycles at its ends
DRIFT_SPAN = 20e-9
DRIFT_CYCLES = 8

# Settling band about the final phase, and the quadrature target
SETTLE_BAND_DEG = 1.0
TARGET_DEG = 90.0

# Holds at the start of a case, as the dcc bench holds its pump's average: the main pump's average for
# 5 ns, and in a preset case the Q path's preset nodes until its sensor's sums have settled. The Q path
# starts about 13 ns after the ring, and until outq toggles the sensor's latch stays set and the Q
# pump sees a static pin, so both pumps would otherwise push the preset away before the first phase
# window (by 15 to 30 degrees at tt in the first preset runs, run QP2).
MAIN_HOLD = 5e-9
PRESET_HOLD = 40e-9
MAIN_HOLD_NODES = ("xdcc.xpump.s",)
PRESET_HOLD_NODES = ("xquad.vqp", "xquad.vqn", "xquad.vcp", "xquad.vcn", "xquad.xpump.s")

# Short runs of the power cases, and the window their supply power is averaged over
POWER_RUN = 60e-9
POWER_WINDOW = 20e-9


def say(text):
    progress("quad", text)


@dataclass
class Preset:
    band: int
    vctrl: float
    frequency_hz: float
    state: dict = field(default_factory=dict)


def duty_bits(code):
    """DAC bits of a signed duty code: positive codes on dacp, negative on dacn."""
    return {**bits("dacp", max(code, 0)), **bits("dacn", max(-code, 0))}


def read_presets(corner_name, path=PRESETS):
    if not path.exists():
        raise BenchError(f"{path.name} is missing: run make quad-presets")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if corner_name not in table:
        raise BenchError(f"{PRESETS.name} has no presets for corner {corner_name}")
    presets = {}
    for case in CASES:
        entry = table[corner_name].get(case)
        if entry is None:
            raise BenchError(f"{PRESETS.name} has no preset for {case} at {corner_name}")
        missing = [node for node in STATE_NODES if node not in entry]
        if missing:
            raise BenchError(f"the preset of {case} at {corner_name} lacks {', '.join(missing)}")
        presets[case] = Preset(int(entry["band"]), float(entry["vctrl"]), float(entry["frequency_mhz"]) * 1e6,
                               {node: float(entry[node]) for node in STATE_NODES})
    return presets


def holds(state, hold):
    """Conductances that hold nodes at their values in state until a time, then let go.

    hold lists (nodes, time) pairs.
    """
    held = [(node, until) for nodes, until in hold for node in nodes]
    return "\n".join(f"bhold{index} {node} 0 i=(time < {until:.4e} ? 0.01*(v({node}) - {state[node]:.6f}) : 0)"
                     for index, (node, until) in enumerate(held))


def deck(corner, title, preset, code, mode, state, ring=True, hold=()):
    """Bias, the ring held at the preset's band and vctrl, the divider's first cell, the main corrector and the Q path.

    mode is "on" (quadrature enabled, its sensor running), "off" (disabled) or "none" (no Q path).
    hold lists (nodes, time) pairs that the deck holds at their values in state until that time.
    """
    vdd = corner.vdd
    n = 24 if preset.frequency_hz > 900e6 else 12
    controls = {"pd": 0, **bits("band", preset.band), **divide_bits(n), **duty_bits(code)}
    on = mode == "on"
    quadrature = ""
    if mode != "none":
        quadrature = ("xquad ring tap2 ring_nb out quad_en quad_pd quad_sense_en ibq_int1 ibq_int2 ibq_pump "
                      "ibq_sense outq vdd 0 quad_path\ncoutq outq 0 0.5p")
    ic = " ".join(f"v({node})={value:.6f}" for node, value in state.items()
                  if mode != "none" or not node.startswith("xquad."))
    held = holds(state, hold)
    return f"""* {title}
{corner.includes("divider.sp", "dcc.sp", "quad.sp")}

* supply and controls
vsupply vdd 0 {vdd}
{corner.levels(controls)}
vvctrl vctrl 0 {preset.vctrl:.6f}
vquad_en quad_en 0 {vdd if on else 0}
vquad_pd quad_pd 0 {0 if on else vdd}
vquad_sense_en quad_sense_en 0 {vdd if on else 0}
{ring_release(vdd) if ring else "vvco_en vco_en 0 0"}

* bias, ring, divider and main output path
xbias pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn vlo vmid vhi
+ quad_en ibq_int1 ibq_int2 ibq_pump ibq_sense vdd 0 bias_cgm
{consumer_diodes(["iref_cp"])}
xvco vctrl band3 band2 band1 band0 vco_en iref_vco ring tap1 tap2 ring_nb vdd 0 vco_ring
xsplit ring ckp ckn vdd 0 splitter
* the divider's first cell, the only load that the divider puts on ckp, held to divide by two
* With the whole divider the rising edges of out moved by 0.09 ps on average over 60 cycles at tt
* (development run), and its cells took 30% of the deck's time.
xdiv1 ckp 0 p0 clk2 fb vdd 0 div_cell
cfb fb 0 10f
xdcc ckp ckn vdd 0 vdd dacp3 dacp2 dacp1 dacp0 dacn3 dacn2 dacn1 dacn0
+ ib_int1 ib_int2 ib_pump ib_dacp ib_dacn out vdd 0 dcc
cout out 0 0.5p

* quadrature path
{quadrature}

* start holds
{held}

.ic {ring_kick("xvco", vdd)} v(xdiv1.a)={vdd:g} v(xdiv1.m)=0
+ {ic}
.option method=trap klu
{ITERATION_OPTIONS}
.end
"""


@dataclass
class CaseResult:
    name: str
    phase_deg: float
    duty_pct: float
    drift_deg: float
    frequency_hz: float
    control_v: float
    start_phase_deg: float
    settle_s: float
    power_w: float
    stop_s: float
    points: int
    cpu_s: float
    state: dict


def outq_duty(time, outq, level, stop, cycles):
    """Mean duty of outq over its last cycles whole periods before stop."""
    rises = crossings(time, outq, level, "rise")
    falls = crossings(time, outq, level, "fall")
    rises = rises[rises <= stop]
    if rises.size < cycles + 1:
        raise MeasurementError(f"outq has {rises.size} rising edges, {cycles + 1} are needed")
    rises = rises[-(cycles + 1):]
    highs = []
    for start, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < end)]
        if fall.size != 1:
            raise MeasurementError(f"the outq period from {start:.6g} s holds {fall.size} falling edges")
        highs.append((fall[0] - start) / (end - start))
    return 100 * float(np.mean(highs))


def run_case(corner, name, preset, code, state, bound_cycles, settle_case=False):
    """Run one case until its phase has closed or its bound, and measure it."""
    vdd = corner.vdd
    period = 1 / preset.frequency_hz
    step = MAX_STEP
    bound = LEAD + bound_cycles * period
    hold = [(MAIN_HOLD_NODES, MAIN_HOLD)] + ([] if settle_case else [(PRESET_HOLD_NODES, PRESET_HOLD)])
    text = deck(corner, f"quadrature case {name}", preset, code, "on", state, hold=hold)
    tran = f"tran {step:.4e} {bound:.6e} 0 {step:.4e}"
    saves = "v(out) v(outq) i(vsupply) " + " ".join(f"v({node})" for node in STATE_NODES)
    run = PausedRun(corner.work, name, text.replace(".end\n", f".control\nset num_threads=1\nsave {saves}\n.endc\n.end\n"),
                    tran)
    try:
        stop = LEAD + (CLOSE_WINDOWS - 1) * CLOSE_SPACING + (WINDOW_CYCLES + 2) * period
        while True:
            # the transient ends at the bound, so the last pause comes a step before it
            stop = min(stop, bound - step)
            run.run_to(stop)
            raw = run.write(f"{name}.raw", saves)
            time = raw["time"]
            keep = time >= LEAD
            starts, phases = cycle_phases(time[keep], raw["v(out)"][keep], raw["v(outq)"][keep], vdd / 2)
            closed, values = settled(starts, phases, stop, WINDOW_CYCLES, CLOSE_SPACING, CLOSE_WINDOWS, CLOSE_DEG)
            say(f"{name}: {stop * 1e9:.0f} ns, windows " + ", ".join(f"{value:.3f}" for value in values))
            if closed or stop >= bound - step:
                break
            stop += CHECK_EVERY
    finally:
        points, cpu = run.close()
    if not closed:
        say(f"{name}: the phase had not closed by the bound of {bound_cycles} cycles")

    # Phase, drift, duty and frequency at the end
    phase = window_phase(starts, phases, stop, WINDOW_CYCLES)
    drift = abs(window_phase(starts, phases, stop, DRIFT_CYCLES)
                - window_phase(starts, phases, stop - DRIFT_SPAN, DRIFT_CYCLES))
    duty = outq_duty(time, raw["v(outq)"], vdd / 2, stop, WINDOW_CYCLES)
    edges = starts[starts <= stop - period][-(WINDOW_CYCLES + 1):]
    frequency = WINDOW_CYCLES / (edges[-1] - edges[0])
    start_phase = float(np.mean(phases[:DRIFT_CYCLES]))

    # Control voltage, state and supply power at the end
    inside = time >= stop - POWER_WINDOW
    power = -vdd * np.trapezoid(raw["i(vsupply)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    end_state = {node: float(np.mean(raw[f"v({node})"][inside])) for node in STATE_NODES}
    control = end_state["xquad.vqp"] - end_state["xquad.vqn"]

    settle = float("nan")
    if settle_case:
        settle, _ = settling_time(starts, phases, LEAD, SETTLE_BAND_DEG, WINDOW_CYCLES)
        settle += LEAD
    return CaseResult(name, phase, duty, drift, frequency, control, start_phase, settle, power, stop,
                      points, cpu, end_state)


def short_power(corner, name, preset, mode, state):
    """Supply power over the last window of a short run with the Q path off or left out."""
    run = PausedRun(corner.work, name,
                    deck(corner, f"quadrature power, {name}", preset, 0, mode, state).replace(
                        ".end\n", ".control\nset num_threads=1\nsave i(vsupply) v(out)\n.endc\n.end\n"),
                    f"tran {MAX_STEP:.4e} {POWER_RUN:.6e}")
    try:
        run.run_to(POWER_RUN - 1e-12)
        raw = run.write(f"{name}.raw", "i(vsupply) v(out)")
    finally:
        points, cpu = run.close()
    time = raw["time"]
    inside = time >= time[-1] - POWER_WINDOW
    power = -corner.vdd * np.trapezoid(raw["i(vsupply)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    say(f"{name}: {power * 1e3:.3f} mW, {points} time points, {cpu:.1f} CPU s")
    return power, points, cpu


def static_power(corner, name, preset, mode, state):
    """Supply power at the operating point with the ring stopped."""
    text = deck(corner, f"quadrature static power, {name}", preset, 0, mode, state, ring=False)
    text = text.replace(".end\n", ".control\nset num_threads=1\nop\nlet supply_current = -i(vsupply)\nprint supply_current\nrusage all\n.endc\n.end\n")
    log, cpu = run_ngspice_timed(corner.work, name, text)
    current = values(log, "supply_current")
    if len(current) != 1:
        raise BenchError(f"{name}: the operating point printed {len(current)} supply currents")
    return current[0] * corner.vdd


def print_case(result, preset):
    say(f"{result.name}: phase {result.phase_deg:.3f} deg, duty {result.duty_pct:.3f}%, drift {result.drift_deg:.4f} deg "
        f"over the last 20 ns, {result.frequency_hz / 1e6:.1f} MHz, vqp - vqn {result.control_v * 1e3:+.2f} mV, "
        f"{result.points} time points, {result.cpu_s:.0f} CPU s, stopped at {result.stop_s * 1e9:.0f} ns")
    preset_control = preset.state["xquad.vqp"] - preset.state["xquad.vqn"]
    report(f"{result.name}_phase_deg", result.phase_deg)
    report(f"{result.name}_duty_pct", result.duty_pct)
    report(f"{result.name}_drift_deg", result.drift_deg)
    report(f"{result.name}_frequency_mhz", result.frequency_hz / 1e6)
    report(f"{result.name}_preset_distance_mv", abs(result.control_v - preset_control) * 1e3)
    report(f"{result.name}_preset_distance_deg", abs(result.start_phase_deg - result.phase_deg))
    report(f"{result.name}_stop_ns", result.stop_s * 1e9)
    report(f"{result.name}_time_points", result.points)
    report(f"{result.name}_cpu_s", result.cpu_s)


def settle_state(corner, preset, start):
    """Q path as quad_en leaves it: pump at vcm, vqp and vqn at their midpoint or at a rail."""
    vdd = corner.vdd
    state = dict(preset.state)
    state.update({"xquad.vcp": vdd / 2, "xquad.vcn": vdd / 2, "xquad.xpump.s": 0})
    if start == "mid":
        state.update({"xquad.vqp": vdd / 2, "xquad.vqn": vdd / 2})
    else:
        # start at the rail further from the settled control
        low_first = preset.state["xquad.vqp"] - preset.state["xquad.vqn"] > 0
        state.update({"xquad.vqp": 0 if low_first else vdd, "xquad.vqn": vdd if low_first else 0})
    return state


def nominal(corner, presets, workers, only=None):
    jobs = [(name, presets[name], CASES[name][1], presets[name].state, PRESET_BOUND_CYCLES, False) for name in CASES]
    jobs += [(name, presets[SETTLE_FROM], CASES[SETTLE_FROM][1], settle_state(corner, presets[SETTLE_FROM], start),
              SETTLE_BOUND_CYCLES, True) for name, start in SETTLE_CASES.items()]
    if only:
        jobs = [job for job in jobs if job[0] in only]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(run_case, corner, *job) for job in jobs]
            for job, future in zip(jobs, futures):
                print_case(future.result(), job[1])
        return None
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_case, corner, *job) for job in jobs]
        results = {job[0]: future.result() for job, future in zip(jobs, futures)}

    for name in CASES:
        print_case(results[name], presets[name])
    for name in SETTLE_CASES:
        result = results[name]
        print_case(result, presets[SETTLE_FROM])
        say(f"{name}: settled within {SETTLE_BAND_DEG} deg of {result.phase_deg:.3f} deg after "
            f"{result.settle_s * 1e6:.3f} us")
        report(f"{name}_us", result.settle_s * 1e6)
    report("phase_error_deg", max(abs(results[name].phase_deg - TARGET_DEG) for name in CASES))
    report("duty_error_pct", max(abs(results[name].duty_pct - 50) for name in CASES))
    report("drift_deg", max(results[name].drift_deg for name in CASES))
    report("settle_us", max(results[name].settle_s for name in SETTLE_CASES) * 1e6)
    return results


def power_runs(corner, presets, params_work):
    """Power runs that need no case's result, started beside the cases.

    The Q path off and left out, their operating points, and the whole IP in lock with the mode on,
    started from the settled quadrature state of the 1200 MHz preset with code 0.
    """
    from benches.model import LOOP_N
    from benches.fallback import run_fallback
    from model.calibration import calibrate
    from model.measure import measure_blocks

    preset = presets[SETTLE_FROM]
    with ThreadPoolExecutor(max_workers=3) as pool:
        off = pool.submit(short_power, corner, "power_off", preset, "off", preset.state)
        none = pool.submit(short_power, corner, "power_none", preset, "none", preset.state)

        def whole_ip():
            params = measure_blocks(corner, loop_n=LOOP_N)
            calibration = calibrate(params, LOOP_N)
            quadrature = {node.removeprefix("xquad."): value for node, value in preset.state.items()
                          if node.startswith("xquad.")}
            return run_fallback(corner, params, calibration.band, calibration.code, n=LOOP_N,
                                work_dir=params_work, quadrature_state=quadrature)

        ip = pool.submit(whole_ip)
        static_off = static_power(corner, "static_off", preset, "off", preset.state)
        static_none = static_power(corner, "static_none", preset, "none", preset.state)
        return {"off": off.result()[0], "none": none.result()[0], "static_off": static_off,
                "static_none": static_none, "ip": ip.result()}


def power_rows(corner, preset, powers, on_result):
    """Power that the Q path adds on and off, and the whole IP with the mode on."""
    off_power, none_power = powers["off"], powers["none"]
    report("power_on_mw", (on_result.power_w - none_power) * 1e3)
    report("power_off_mw", (off_power - none_power) * 1e3)

    # Capacitance that still toggles with the mode off: the off power above its static part
    static = powers["static_off"] - powers["static_none"]
    dynamic = (off_power - none_power) - static
    say(f"mode off: {static * 1e6:.1f} uW static, {dynamic * 1e6:.1f} uW toggling")
    report("power_off_static_mw", static * 1e3)
    report("toggling_off_ff", dynamic / (corner.vdd ** 2 * preset.frequency_hz) * 1e15)

    figures = powers["ip"]
    report("ip_power_on_mw", figures["power_mw"])
    report("ip_power_on_quadrature_mw", figures["power_quadrature_path_mw"])
    report("ip_power_on_count_error", figures["count_error"])


def generate_presets(corner, workers, start=None):
    """Settle every case at its frequency and print its state as a preset.

    Each case starts from the midpoint, or from its entry in a start table, whose band and control
    voltage it then keeps.
    """
    from benches.quad_interp import search

    vdd = corner.vdd
    jobs = []
    if start is not None:
        starts = read_presets(corner.name, start)
        jobs = [(name, starts[name], code) for name, (_, code) in CASES.items()]
    else:
        settings = {}
        for target in sorted({target for target, _ in CASES.values()}):
            setting, frequency, _, _ = search(corner, target)
            settings[target] = (setting, frequency)
        for name, (target, code) in CASES.items():
            setting, frequency = settings[target]
            mid = 0.885 * vdd / 1.8
            state = {"xquad.vqp": vdd / 2, "xquad.vqn": vdd / 2, "xquad.vcp": vdd / 2, "xquad.vcn": vdd / 2,
                     "xquad.xpump.s": vdd / 2, "xdcc.vcp": mid, "xdcc.vcn": mid, "xdcc.xpump.s": vdd / 2}
            jobs.append((name, Preset(setting.band, setting.vctrl, frequency, state), code))
    lines = [f"[{corner.name}]"]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_case, corner, f"preset_{name}", preset, code, preset.state,
                               PRESET_GENERATION_BOUND_CYCLES) for name, preset, code in jobs]
        results = [future.result() for future in futures]
    for (name, preset, code), result in zip(jobs, results):
        say(f"{name}: band {preset.band}, vctrl {preset.vctrl:.4f} V, {result.frequency_hz / 1e6:.1f} MHz, "
            f"phase {result.phase_deg:.3f} deg after {result.stop_s * 1e9:.0f} ns")
        lines.append(f"\n[{corner.name}.{name}]")
        lines.append(f"band = {preset.band}")
        lines.append(f"vctrl = {preset.vctrl:.6f}")
        lines.append(f"frequency_mhz = {result.frequency_hz / 1e6:.3f}")
        lines += [f'"{node}" = {value:.6f}' for node, value in result.state.items()]
    (corner.work / f"quad_presets_{corner.name}.toml").write_text("\n".join(lines) + "\n")
    report("preset_cases", len(results))


def collect_presets(folder):
    """The preset table from the corners' runs of the quad_presets bench."""
    parts = sorted(Path(folder).rglob("quad_presets_*.toml"))
    if not parts:
        raise BenchError(f"no quad_presets_*.toml under {folder}")
    lines = ["# Quadrature presets: each case's band, vctrl and settled state at each corner",
             "# Generated by make quad-presets (benches/quad.py --presets, then --collect); do not edit.",
             "# Each case settled from its entry in a start table (by default this table as it was) or from the midpoint.", ""]
    for part in parts:
        text = part.read_text()
        tomllib.loads(text)
        lines.append(text)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--match", action="store_true", help="the mismatch cases of one sample")
    parser.add_argument("--presets", action="store_true", help="settle every case and write its preset")
    parser.add_argument("--workers", type=int, default=6, help="cases run at once")
    parser.add_argument("--table", type=Path, default=PRESETS, help="preset table (development runs)")
    parser.add_argument("--cases", help="comma-separated cases of a development run")
    parser.add_argument("--collect", type=Path, help="print the preset table from a quad_presets run folder")
    parser.add_argument("--midpoint", action="store_true",
                        help="with --presets: start every case from the midpoint, not from the preset table")
    arguments = parser.parse_args()

    if arguments.collect:
        print(collect_presets(arguments.collect), end="")
        return

    corner = Corner()
    say(f"corner {corner.name}, vdd {corner.vdd} V, seed {corner.seed}")
    if arguments.presets:
        start = None if arguments.midpoint or not arguments.table.exists() else arguments.table
        say(f"presets start from {start if start else 'the midpoint'}")
        generate_presets(corner, arguments.workers, start)
    elif arguments.match:
        presets = read_presets(corner.name, arguments.table)
        jobs = [(name, presets[name], CASES[name][1], presets[name].state, PRESET_BOUND_CYCLES) for name in MATCH_CASES]
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            futures = [pool.submit(run_case, corner, *job) for job in jobs]
            results = [future.result() for future in futures]
        for job, result in zip(jobs, results):
            print_case(result, job[1])
        report("phase_error_deg", max(abs(result.phase_deg - TARGET_DEG) for result in results))
        report("duty_error_pct", max(abs(result.duty_pct - 50) for result in results))
        report("drift_deg", max(result.drift_deg for result in results))
    else:
        presets = read_presets(corner.name, arguments.table)
        only = arguments.cases.split(",") if arguments.cases else None
        if corner.name == "tt" and only is None:
            with ThreadPoolExecutor(max_workers=1) as pool:
                powers = pool.submit(power_runs, corner, presets, corner.work / "ip_power")
                results = nominal(corner, presets, arguments.workers, only)
                power_rows(corner, presets[SETTLE_FROM], powers.result(), results[SETTLE_FROM])
        else:
            nominal(corner, presets, arguments.workers, only)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("child_cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"quad: {error}", file=sys.stderr)
        sys.exit(1)
