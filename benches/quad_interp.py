#!/usr/bin/env python3
"""Quadrature interpolator phase range."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.spicerun import BenchError, Corner, progress, report, run_ngspice_timed, time_points  # noqa: E402
from model import MeasurementError  # noqa: E402
from model.rawfile import read_raw  # noqa: E402
from model.waveform import crossings  # noqa: E402

TARGETS_MHZ = (600, 1200)
FREQUENCY_TOLERANCE = 0.01
RELEASE = 0.5e-9
SETTLE = 10e-9
CONTROL_EDGE = 50e-12
SEARCH_STEPS_PER_CYCLE = 50
PHASE_STEPS_PER_CYCLE = 100
SEARCH_CYCLES = 8
HOLD_CYCLES = 6
MEASURED_CYCLES = 4
HEADROOM = 0.3
STEERING_SPAN = (-0.4, -0.3, -0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4)
OP_FAILURE = re.compile(r"(?im)^.*(source stepping failed|transient op started).*$")
ITERATION_LIMITS = ".option itl1=300 itl2=200 itl4=50 gminsteps=1 srcsteps=20"
BIAS_OUTPUTS = ("iref_cp", "ib_int1", "ib_int2", "ib_pump", "ib_dacp", "ib_dacn")

# Starting bands of the search. The band's frequency at a fixed vctrl goes roughly as 1/(19 - band) on
# the extracted core (band 12 near 1200 MHz and band 5 near 600 MHz at tt), which sets each jump.
START_BAND = {600: 5, 1200: 12}
BAND_OFFSET = 19


def say(text):
    progress("quad_interp", text)


@dataclass
class Setting:
    band: int
    vctrl: float


def control_levels(corner, difference):
    middle = corner.vdd / 2
    return middle + difference / 2, middle - difference / 2


def deck(corner, title, setting, control_points, stop, step, saves, quad_enable=True):
    """Bias, ring, main splitter and divider load, the two gates, the interpolator and a splitter copy."""
    vdd = corner.vdd
    bands = "\n".join(f"vband{bit} band{bit} 0 {vdd * ((setting.band >> bit) & 1)}" for bit in range(4))
    loads = "\n".join(f"xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 "
                      "ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode input of the receiving block"
                      for name in BIAS_OUTPUTS)
    vqp = " ".join(f"{t:.6e} {v:.6g}" for t, v in control_points["vqp"])
    vqn = " ".join(f"{t:.6e} {v:.6g}" for t, v in control_points["vqn"])
    enable = vdd if quad_enable else 0
    return f"""* {title}
.include "{corner.header}"
.include "{corner.netlist}"
vsupply vdd 0 {vdd}
vsupq vddq 0 {vdd}

* bias reference
vpd pd 0 0
xref pd iref iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn vlo vmid vhi vdd 0 bias_cgm
{loads}

* oscillator held stopped through the operating point
{bands}
vctrl vctrl 0 {setting.vctrl:.5f}
ven en 0 pwl(0 0 {RELEASE:.3e} 0 {RELEASE + 0.1e-9:.3e} {vdd})
xvbias vctrl en iref pb nb vdd 0 vco_bias
xcore pb nb band3 band2 band1 band0 en out tap1 tap2 vdd 0 vco_core

* main splitter with the first divider cell, cell 2's clock input, the fb loads and the integrator's pair
xsplit out ckp ckn vdd 0 splitter
xdiv1 ckp 0 0 div2 fb vdd 0 div_cell
cdiv2 div2 0 15f
cfb fb 0 10f
cint1 ckp 0 8f
cint2 ckn 0 8f

* quadrature gates and interpolator on their own supply
vquad quad_en 0 {enable}
xgatea out quad_en a vddq 0 quad_gate
xgateb tap2 quad_en b vddq 0 quad_gate
vqp vqp 0 pwl({vqp})
vqn vqn 0 pwl({vqn})
xinterp a b vqp vqn quad_en nb q vddq 0 quad_interp

* splitter copy loaded as the main one is by its integrator
xsplitq q ckpq cknq vdd 0 splitter
cintq1 ckpq 0 8f
cintq2 cknq 0 8f

.ic v(xcore.n1)=0 v(xcore.n2)={vdd} v(xcore.n3)={vdd}
.option method=trap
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


# Frequency search

def ring_frequency(corner, name, setting, guess):
    period = 1 / guess
    stop = RELEASE + 2e-9 + SEARCH_CYCLES * period
    step = period / SEARCH_STEPS_PER_CYCLE
    middle = corner.vdd / 2
    points = {"vqp": [(0, middle)], "vqn": [(0, middle)]}
    raw, cpu, count = run(corner, name, deck(corner, name, setting, points, stop, step, ["v(out)"]))
    edges = crossings(raw["time"], raw["v(out)"], middle, "rise")
    edges = edges[edges > RELEASE + 2e-9]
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
        frequency, cpu, points = ring_frequency(corner, f"search_{target_mhz}_{trial}", setting, guess)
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

def schedule(corner, differences, period):
    """PWL points of vqp and vqn, and the measuring window of each control step."""
    hold = HOLD_CYCLES * period
    start = RELEASE + SETTLE
    points = {"vqp": [], "vqn": []}
    windows = []
    time = 0.0
    for index, difference in enumerate(differences):
        vqp, vqn = control_levels(corner, difference)
        if index:
            points["vqp"].append((time, points["vqp"][-1][1]))
            points["vqn"].append((time, points["vqn"][-1][1]))
            time += CONTROL_EDGE
        points["vqp"].append((time, vqp))
        points["vqn"].append((time, vqn))
        end = (start if index == 0 else time) + hold
        windows.append((end - MEASURED_CYCLES * period, end))
        time = end
    return points, windows, time


def window_phase(out_edges, q_edges, q_falls, window):
    begin, end = window
    inside = q_edges[(q_edges > begin) & (q_edges <= end)]
    if inside.size < 2:
        raise MeasurementError(f"fewer than two outq edges in {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
    periods = np.diff(out_edges[(out_edges > begin - 2e-9) & (out_edges <= end)])
    period = periods.mean()
    phases, duties = [], []
    for edge in inside:
        before = out_edges[out_edges < edge]
        if before.size == 0:
            raise MeasurementError("an outq edge has no out edge before it")
        phases.append((edge - before[-1]) / period * 360)
        fall = q_falls[q_falls > edge]
        if fall.size:
            duties.append((fall[0] - edge) / period * 100)
    return float(np.mean(phases)), float(np.mean(duties)), period


def sweep(corner, target_mhz, setting, frequency, differences):
    name = f"phase_{target_mhz}"
    period = 1 / frequency
    points, windows, stop = schedule(corner, differences, period)
    step = period / PHASE_STEPS_PER_CYCLE
    raw, cpu, count = run(corner, name, deck(corner, name, setting, points, stop, step,
                                             ["v(out)", "v(q)", "i(vsupq)", "v(tap2)", "v(a)", "v(b)",
                                              "v(xinterp.x)"]))
    time = raw["time"]
    middle = corner.vdd / 2
    out_edges = crossings(time, raw["v(out)"], middle, "rise")
    q_edges = crossings(time, raw["v(q)"], middle, "rise")
    q_falls = crossings(time, raw["v(q)"], middle, "fall")
    supply = -raw["i(vsupq)"]
    rows = []
    for difference, window in zip(differences, windows):
        phase, duty, measured = window_phase(out_edges, q_edges, q_falls, window)
        inside = (time >= window[0]) & (time <= window[1])
        current = np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        rows.append((difference, phase, duty, current * corner.vdd, 1 / measured))
    return rows, cpu, count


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
    full = corner.vdd - 2 * HEADROOM
    differences = [-full, *STEERING_SPAN, full]

    def one(target):
        if target in given:
            setting, frequency, search_cpu, search_points = given[target], target * 1e6, 0.0, 0
        else:
            setting, frequency, search_cpu, search_points = search(corner, target)
        rows, cpu, points = sweep(corner, target, setting, frequency, differences)
        return target, setting, frequency, search_cpu, search_points, rows, cpu, points

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, targets))

    for target, setting, frequency, search_cpu, search_points, rows, cpu, points in results:
        say(f"{target} MHz: band {setting.band}, vctrl {setting.vctrl:.3f} V, {frequency / 1e6:.1f} MHz")
        for difference, phase, duty, power, measured in rows:
            say(f"  vqp - vqn {difference:+.3f} V: {phase:6.1f} deg, duty {duty:5.1f}%, "
                f"{power * 1e6:6.1f} uW, {measured / 1e6:.1f} MHz")
        report(f"search_cpu_s_{target}", search_cpu)
        report(f"search_points_{target}", search_points)
        report(f"sweep_cpu_s_{target}", cpu)
        report(f"sweep_points_{target}", points)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"quad_interp: {error}", file=sys.stderr)
        sys.exit(1)
