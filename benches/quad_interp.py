#!/usr/bin/env python3
"""Quadrature interpolator phase range at the pins."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.spicerun import (ROOT, BenchError, Corner, progress, report, ring_kick,  # noqa: E402
                              run_ngspice_timed, time_points)
from model import MeasurementError  # noqa: E402
from model.quadrature import cycle_phases, window_phase  # noqa: E402
from model.rawfile import read_raw  # noqa: E402
from model.waveform import crossings, duty_cycle  # noqa: E402

TARGETS_MHZ = (600, 1200)
FREQUENCY_TOLERANCE = 0.01
RELEASE = 0.5e-9
CONTROL_EDGE = 50e-12
SEARCH_STEPS_PER_CYCLE = 50
PHASE_STEPS_PER_CYCLE = 64
SEARCH_SETTLE = 2e-9
SEARCH_CYCLES = 8

# Cycles of each sweep: both duty loops settle from their presets, then every control step is held.
# Each step moves the interpolator's duty by up to 20%, and the Q duty loop had not followed it after
# 43 ns at 1200 MHz, so every step is held for at least 80 ns.
START_CYCLES = {600: 60, 1200: 100}
HOLD_CYCLES = {600: 60, 1200: 100}
MEASURED_CYCLES = 8
STEERING = (-0.4, -0.2, 0.0, 0.1, 0.2, 0.4)
SETTLED_DEG = 90

# Toggling capacitance with quad_en low, at 1200 MHz
OFF_TARGET_MHZ = 1200
OFF_SETTLE_CYCLES = 10
OFF_MEASURED_CYCLES = 20

OP_FAILURE = re.compile(r"(?im)^.*(source stepping failed|transient op started).*$")
ITERATION_LIMITS = ".option itl1=300 itl2=200 itl4=50 gminsteps=1 srcsteps=20"

# Starting bands of the search. The band's frequency at a fixed vctrl goes roughly as 1/(19 - band) on
# the extracted core (band 13 near 1200 MHz and band 8 near 600 MHz at tt), which sets each jump.
START_BAND = {600: 8, 1200: 13}
BAND_OFFSET = 19

# Duty-loop presets, as in the dcc bench: the common mode scaled with vdd, and the split for the
# ring's duty at the splitter (about 59%) from that bench's slope of vcp - vcn per unit of input duty
PRESET_COMMON = 0.915
PRESET_INPUT_DUTY = 0.59
PRESET_SLOPE = {600: 1.28, 1200: 1.19}
PRESET_OFFSET = {600: 0.010, 1200: 0.013}


def say(text):
    progress("quad_interp", text)


@dataclass
class Setting:
    band: int
    vctrl: float


def control_levels(corner, difference):
    middle = corner.vdd / 2
    return middle + difference / 2, middle - difference / 2


def pump_preset(corner, target_mhz):
    common = PRESET_COMMON * corner.vdd / 1.8
    split = 0.5 * (PRESET_SLOPE[target_mhz] * (0.5 - PRESET_INPUT_DUTY) + PRESET_OFFSET[target_mhz])
    return common + split, common - split


def deck(corner, title, setting, controls, stop, step, saves, target_mhz, quad_enable=True, full=True):
    """Bias, ring, main path into the spine, and the Q path cell by cell with vqp and vqn from sources.

    A search deck (full False) keeps the ring's own loads, the splitter's integrator input as
    capacitors, and leaves the two correctors and buffers out.
    """
    vdd = corner.vdd
    enable = vdd if quad_enable else 0
    bands = "\n".join(f"vband{bit} band{bit} 0 {vdd * ((setting.band >> bit) & 1)}" for bit in range(4))
    vqp = " ".join(f"{t:.6e} {v:.6g}" for t, v in controls["vqp"])
    vqn = " ".join(f"{t:.6e} {v:.6g}" for t, v in controls["vqn"])
    vcp, vcn = pump_preset(corner, target_mhz)
    if full:
        main = """xdcc ckp ckn vdd 0 vdd 0 0 0 0 0 0 0 0 ib_int1 ib_int2 ib_pump ib_dacp ib_dacn out vdd 0 dcc
cout out 0 0.5p"""
        quadrature = f"""xsplitq qin ckpq cknq vdd 0 splitter
xintq1 ckpq cknq o1pq o1nq vcpq vcnq ibq_int1 vdd 0 dcc_integrator
xintq2 o1pq o1nq o2pq o2nq vcpq vcnq ibq_int2 vdd 0 dcc_integrator
xbufq o2pq o2nq quad_en outq vdd 0 out_buffer
coutq outq 0 0.5p
vquad_pd quad_pd 0 {vdd - enable}
xpumpq outq dacpq dacnq quad_en quad_pd ibq_pump vcpq vcnq vdd 0 dcc_pump"""
        unused = ["iref_cp", "ibq_sense"]
        start = (f"v(xdcc.vcp)={vcp:.4f} v(xdcc.vcn)={vcn:.4f} v(xdcc.xpump.s)={vdd / 2} "
                 f"v(vcpq)={vcp:.4f} v(vcnq)={vcn:.4f} v(xpumpq.s)={vdd / 2}")
    else:
        main = "cint1 ckp 0 8f\ncint2 ckn 0 8f"
        quadrature = "xsplitq qin ckpq cknq vdd 0 splitter\ncintq1 ckpq 0 8f\ncintq2 cknq 0 8f"
        unused = ["iref_cp", "ib_int1", "ib_int2", "ib_pump", "ib_dacp", "ib_dacn",
                  "ibq_int1", "ibq_int2", "ibq_pump", "ibq_sense"]
        start = ""
    loads = "\n".join(f"xload_{name} {name} 0 bias_load" for name in unused)
    return f"""* {title}
{corner.includes("dcc.sp")}
.include "{ROOT / "benches" / "bias_loads.inc"}"

* supplies, with the gates and the interpolator on their own
vsupply vdd 0 {vdd}
vgates vddg 0 {vdd}
vinterp vddi 0 {vdd}

* bias, quadrature outputs switched by quad_en
vpd pd 0 0
vquad quad_en 0 {enable}
xbias pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn vlo vmid vhi
+ quad_en ibq_int1 ibq_int2 ibq_pump ibq_sense vdd 0 bias_cgm
{loads}

* ring held stopped through the operating point
{bands}
vctrl vctrl 0 {setting.vctrl:.5f}
ven en 0 pwl(0 0 {RELEASE:.3e} 0 {RELEASE + 0.1e-9:.3e} {vdd})
xvco vctrl band3 band2 band1 band0 en iref_vco vco_out tap1 tap2 ring_nb vdd 0 vco_ring

* main path, with the divider's first cell on ckp
xsplit vco_out ckp ckn vdd 0 splitter
xdiv1 ckp 0 0 div2 fb vdd 0 div_cell
cdiv2 div2 0 15f
cfb fb 0 10f
{main}

* gated ring edges and interpolator, with probes on the ring's taps
vprobe_a vco_out gate_a 0
vprobe_b tap2 gate_b 0
xgate_a gate_a quad_en qa vddg 0 quad_gate
xgate_b gate_b quad_en qb vddg 0 quad_gate
vqp vqp 0 pwl({vqp})
vqn vqn 0 pwl({vqn})
xinterp qa qb vqp vqn quad_en ring_nb qin vddi 0 quad_interp

* Q path after the interpolator
{quadrature}

.ic {ring_kick("xvco", vdd)} {start}
.option method=trap klu
{ITERATION_LIMITS}
.control
set num_threads=1
save {" ".join(saves)}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
write {title}.raw
rusage all
.endc
.end
"""


def run(corner, name, text):
    log, cpu = run_ngspice_timed(corner.work, name, text)
    failed = OP_FAILURE.search(log)
    if failed:
        raise BenchError(f"{name}: the operating point did not converge ({failed.group(0).strip()})")
    points = time_points(log)
    say(f"{name}: {points} time points, {cpu:.1f} CPU s")
    return read_raw(corner.work / f"{name}.raw"), cpu, points


def steady(corner):
    middle = corner.vdd / 2
    return {"vqp": [(0, middle)], "vqn": [(0, middle)]}


# Frequency search

def ring_frequency(corner, name, setting, guess, target_mhz):
    period = 1 / guess
    stop = RELEASE + SEARCH_SETTLE + SEARCH_CYCLES * period
    step = period / SEARCH_STEPS_PER_CYCLE
    text = deck(corner, name, setting, steady(corner), stop, step, ["v(vco_out)"], target_mhz, full=False)
    raw, cpu, count = run(corner, name, text)
    edges = crossings(raw["time"], raw["v(vco_out)"], corner.vdd / 2, "rise")
    edges = edges[edges > RELEASE + SEARCH_SETTLE]
    if edges.size < 4:
        return None, cpu, count
    return (edges.size - 1) / (edges[-1] - edges[0]), cpu, count


def search(corner, target_mhz):
    """Band and vctrl that put the ring within the tolerance of the target."""
    target = target_mhz * 1e6
    low, high = 0.4, corner.vdd - 0.4
    band, vctrl = START_BAND[target_mhz], corner.vdd / 2
    guess = target
    cpu_total, points_total = 0.0, 0
    tried = {}
    for trial in range(10):
        setting = Setting(band, vctrl)
        frequency, cpu, points = ring_frequency(corner, f"search_{target_mhz}_{trial}", setting, guess, target_mhz)
        cpu_total += cpu
        points_total += points
        if frequency is None:
            raise BenchError(f"no oscillation in band {band} at vctrl {vctrl:.3f} V")
        say(f"search {target_mhz} MHz: band {band}, vctrl {vctrl:.3f} V, {frequency / 1e6:.1f} MHz")
        tried.setdefault(band, []).append((vctrl, frequency))
        if abs(frequency / target - 1) <= FREQUENCY_TOLERANCE:
            return setting, frequency, cpu_total, points_total
        guess = frequency

        # next vctrl from the band's own slope, or from a gain of about 0.45 f per volt
        samples = sorted(tried[band])
        if len(samples) >= 2:
            (v0, f0), (v1, f1) = samples[0], samples[-1]
            slope = (f1 - f0) / (v1 - v0)
        else:
            slope = 0.45 * frequency
        proposed = vctrl + (target - frequency) / max(slope, 1e6)
        if low <= proposed <= high:
            vctrl = proposed
            continue

        # out of the band's range: jump by the band model and start again at mid range
        estimate = BAND_OFFSET - (BAND_OFFSET - band) * frequency / target
        step = int(round(estimate)) - band
        if step == 0:
            step = 1 if proposed > high else -1
        band += step
        if not 0 <= band <= 15:
            raise BenchError(f"{target_mhz} MHz is outside the bands")
        vctrl = corner.vdd / 2
    raise BenchError(f"the search for {target_mhz} MHz did not converge in 10 trials")


# Phase sweep

def schedule(corner, target_mhz, period):
    """PWL points of vqp and vqn, and the end of each control step's hold."""
    points = {"vqp": [], "vqn": []}
    ends = []
    time = 0.0
    for index, difference in enumerate(STEERING):
        vqp, vqn = control_levels(corner, difference)
        if index:
            points["vqp"].append((time, points["vqp"][-1][1]))
            points["vqn"].append((time, points["vqn"][-1][1]))
            time += CONTROL_EDGE
        points["vqp"].append((time, vqp))
        points["vqn"].append((time, vqn))
        if index == 0:
            time = RELEASE + START_CYCLES[target_mhz] * period
        else:
            time += HOLD_CYCLES[target_mhz] * period
        ends.append(time)
    return points, ends


def sweep(corner, target_mhz, setting, frequency):
    name = f"phase_{target_mhz}"
    period = 1 / frequency
    points, ends = schedule(corner, target_mhz, period)
    stop = ends[-1] + CONTROL_EDGE
    step = period / PHASE_STEPS_PER_CYCLE
    saves = ["v(out)", "v(outq)", "v(qin)", "i(vinterp)", "i(vgates)", "v(vcpq)", "v(vcnq)"]
    raw, cpu, count = run(corner, name, deck(corner, name, setting, points, stop, step, saves, target_mhz))

    return measure(raw, corner.vdd, period, ends), cpu, count


def window_phases(time, out, outq, middle, period, end):
    """Phase over the MEASURED_CYCLES whole periods of out before end, each with one outq edge,
    and its drift, the second half of the window against the first."""
    inside = (time >= end - (MEASURED_CYCLES + 1.5) * period) & (time <= end)
    starts, phases = cycle_phases(time[inside], out[inside], outq[inside], middle)
    half = MEASURED_CYCLES // 2
    late = window_phase(starts, phases, end, half)
    early = window_phase(starts, phases, end - half * period, half)
    return window_phase(starts, phases, end, MEASURED_CYCLES), late - early


def duty_or_nan(time, wave, level, begin, end):
    try:
        return duty_cycle(time, wave, level, begin, end)
    except MeasurementError:
        return float("nan")


def measure(raw, vdd, period, ends):
    time = raw["time"]
    middle = vdd / 2
    rows = []
    for difference, end in zip(STEERING, ends):
        # a window whose outq edges cannot be paired with out's is kept as a failed point
        try:
            phase, drift = window_phases(time, raw["v(out)"], raw["v(outq)"], middle, period, end)
        except MeasurementError as error:
            say(f"vqp - vqn {difference:+.2f} V: {error}")
            phase, drift = float("nan"), float("nan")
        begin = end - MEASURED_CYCLES * period
        inside = (time >= begin) & (time <= end)
        interp = -np.trapezoid(raw["i(vinterp)"][inside], time[inside]) / (end - begin)
        gates = -np.trapezoid(raw["i(vgates)"][inside], time[inside]) / (end - begin)
        duty = duty_or_nan(time, raw["v(outq)"], middle, begin, end)
        inner = duty_or_nan(time, raw["v(qin)"], middle, begin, end)
        split = float(np.interp(end, time, raw["v(vcpq)"] - raw["v(vcnq)"]))
        rows.append({"control": difference, "phase": phase, "drift": drift, "interp": interp,
                     "gates": gates, "duty": duty, "inner": inner, "split": split})
    return rows


def toggling(corner, setting, frequency):
    """Capacitance that still toggles with quad_en low, from the charge into the gates and the Q supplies."""
    name = "quad_off"
    period = 1 / frequency
    begin = RELEASE + OFF_SETTLE_CYCLES * period
    stop = begin + OFF_MEASURED_CYCLES * period
    step = period / PHASE_STEPS_PER_CYCLE
    saves = ["v(vco_out)", "i(vprobe_a)", "i(vprobe_b)", "i(vinterp)", "i(vgates)", "v(outq)", "v(qin)"]
    text = deck(corner, name, setting, steady(corner), stop, step, saves, OFF_TARGET_MHZ, quad_enable=False)
    raw, cpu, count = run(corner, name, text)
    time = raw["time"]
    edges = crossings(time, raw["v(vco_out)"], corner.vdd / 2, "rise")
    edges = edges[edges >= begin]
    if edges.size < OFF_MEASURED_CYCLES // 2:
        raise MeasurementError(f"the ring gave {edges.size} rising edges in the off run")
    first, last = edges[0], edges[-1]
    cycles = edges.size - 1
    inside = (time >= first) & (time <= last)
    measured = (last - first) / cycles

    # count the charge of each cycle's rise at the taps, and the Q supplies' dynamic charge
    capacitance = {}
    for probe in ("vprobe_a", "vprobe_b"):
        current = raw[f"i({probe})"][inside]
        charge = np.trapezoid(np.abs(current), time[inside]) / 2
        capacitance[probe] = charge / cycles / corner.vdd
    for supply in ("vinterp", "vgates"):
        charge = -np.trapezoid(raw[f"i({supply})"][inside], time[inside])
        capacitance[supply] = charge / cycles / corner.vdd
    static = {}
    for node in ("qin", "outq"):
        wave = raw[f"v({node})"][inside]
        static[node] = float(np.max(wave) - np.min(wave))
    return capacitance, static, 1 / measured, cpu, count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--targets", default=",".join(str(t) for t in TARGETS_MHZ))
    parser.add_argument("--setting", action="append", default=[],
                        help="TARGET:BAND:VCTRL skips the search for that target (development runs)")
    arguments = parser.parse_args()
    given = {}
    for text in arguments.setting:
        target, band, vctrl = text.split(":")
        given[int(target)] = Setting(int(band), float(vctrl))
    corner = Corner()
    say(f"corner {corner.name}, vdd {corner.vdd} V")
    targets = [int(text) for text in arguments.targets.split(",")]

    def one(target):
        if target in given:
            setting, frequency, search_cpu, search_points = given[target], target * 1e6, 0.0, 0
        else:
            setting, frequency, search_cpu, search_points = search(corner, target)
        rows, cpu, points = sweep(corner, target, setting, frequency)
        off = toggling(corner, setting, frequency) if target == OFF_TARGET_MHZ else None
        return target, setting, frequency, search_cpu + cpu, search_points + points, rows, off

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, targets))

    cpu_total = 0.0
    for target, setting, frequency, cpu, points, rows, off in results:
        say(f"{target} MHz: band {setting.band}, vctrl {setting.vctrl:.3f} V, {frequency / 1e6:.1f} MHz")
        for row in rows:
            say(f"  vqp - vqn {row['control']:+.2f} V: outq - out {row['phase']:6.2f} deg "
                f"(drift {row['drift']:+.2f}), outq duty {row['duty']:5.2f}%, interpolator output duty "
                f"{row['inner']:5.2f}%, Q pump split {row['split'] * 1e3:+.1f} mV, "
                f"interpolator {row['interp'] * 1e6:6.1f} uA, gates {row['gates'] * 1e6:6.1f} uA")
        phases = [row["phase"] for row in rows]
        steps = np.diff(phases)
        middle = rows[STEERING.index(0.0)]
        label = f"{target}"

        # gain between the two control points either side of the settled phase
        gain = float("nan")
        for index in range(len(rows) - 1):
            low, high = phases[index], phases[index + 1]
            if min(low, high) <= SETTLED_DEG <= max(low, high):
                gain = (high - low) / (STEERING[index + 1] - STEERING[index])
                say(f"{target} MHz: {SETTLED_DEG} deg lies between vqp - vqn {STEERING[index]:+.2f} and "
                    f"{STEERING[index + 1]:+.2f} V, gain {gain:.0f} deg/V")
                break
        else:
            say(f"{target} MHz: no pair of control points brackets {SETTLED_DEG} deg")
        report(f"phase_low_deg_{label}", phases[0])
        report(f"phase_middle_deg_{label}", middle["phase"])
        report(f"phase_high_deg_{label}", phases[-1])
        report(f"smallest_step_deg_{label}", float(np.nanmin(steps)) if np.isfinite(steps).any() else float("nan"))
        if not np.isnan(gain):
            report(f"gain_deg_per_v_{label}", gain)
        report(f"interp_current_ua_{label}", max(row["interp"] for row in rows) * 1e6)
        report(f"gates_current_ua_{label}", max(row["gates"] for row in rows) * 1e6)
        report(f"largest_drift_deg_{label}", float(np.nanmax([abs(row["drift"]) for row in rows])))
        report(f"points_{label}", points)
        report(f"cpu_s_{label}", cpu)
        cpu_total += cpu
        if off:
            capacitance, static, measured, off_cpu, off_points = off
            cpu_total += off_cpu
            say(f"quad_en low at {measured / 1e6:.1f} MHz: out tap {capacitance['vprobe_a'] * 1e15:.2f} fF, "
                f"tap2 {capacitance['vprobe_b'] * 1e15:.2f} fF, gate supply {capacitance['vgates'] * 1e15:.2f} fF, "
                f"interpolator supply {capacitance['vinterp'] * 1e15:.2f} fF; qin moves {static['qin']:.3f} V, "
                f"outq {static['outq']:.3f} V")
            report("off_toggling_ff", sum(capacitance.values()) * 1e15)
            report("off_points", off_points)
            report("off_cpu_s", off_cpu)
    report("cpu_s", cpu_total)
    failed = [(target, row["control"]) for target, *_, rows, _ in results for row in rows if np.isnan(row["phase"])]
    if failed:
        raise MeasurementError("no phase at " + ", ".join(f"{target} MHz, vqp - vqn {control:+.2f} V"
                                                           for target, control in failed))

    # Range at the pins over both frequencies: the later of the low ends, the earlier of the high ends
    # and the smallest step of the phase over the control
    report("range_low_deg", max(rows[0]["phase"] for *_, rows, _ in results))
    report("range_high_deg", min(rows[-1]["phase"] for *_, rows, _ in results))
    report("smallest_step_deg", min(float(np.min(np.diff([row["phase"] for row in rows]))) for *_, rows, _ in results))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"quad_interp: {error}", file=sys.stderr)
        sys.exit(1)
