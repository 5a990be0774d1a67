"""Oscillator start-up drift."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
MODEL_FILES = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
               "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
               "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
               "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
               "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
               "rescap/res_typical__cap_typical__lin.spice"]
NODES = {"fl": "v(xvco.xbias.fl)", "pb": "v(xvco.pb)", "nb": "v(ring_nb)", "td": "v(xvco.xbias.td)",
         "fast": "v(xvco.xbias.fast)", "pv": "v(xvco.xbias.pv)", "vd": "v(xvco.xbias.vd)", "iref": "v(iref)",
         "ib_int": "v(ib_int)", "iref_cp": "v(iref_cp)", "vbp": "v(xbias.vbp)", "vbr": "v(xbias.vbr)",
         "cgm_nb": "v(xbias.nb)"}
ATTRIBUTED = ["fl", "iref", "pv", "vd", "pb", "nb"]
WINDOWS = [(50e-9, 100e-9), (100e-9, 150e-9), (150e-9, 200e-9), (200e-9, 250e-9), (250e-9, 300e-9),
           (300e-9, 400e-9), (400e-9, 500e-9), (500e-9, 600e-9)]


def header():
    lines = ["* tt, 1.8 V, 27 C", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f'.include "{COMBINED / name}"' for name in MODEL_FILES]
    lines.append(".temp 27")
    return "\n".join(lines)


def run(work, band, vctrl, tstop, tstep):
    # fill in the deck and put the corner's models under its title
    work.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches/dev/vco_start.sp").read_text()
    values = {"$ROOT": str(ROOT), "$VCTRL": f"{vctrl:g}", "$TSTOP": f"{tstop:g}", "$TSTEP": f"{tstep:g}",
              "$OUT": str(work / "wave.txt")}
    for bit in range(4):
        values[f"$B{bit}"] = str((band >> bit) & 1)
    for key, value in values.items():
        deck = deck.replace(key, value)
    title, body = deck.split("\n", 1)
    (work / "run.sp").write_text(f"{title}\n{header()}\n{body}")

    # run ngspice at low priority
    print(f"vco_start: running band {band}, vctrl {vctrl} V, {tstop * 1e9:g} ns in {work}", flush=True)
    with open(work / "run.log", "w") as log:
        code = subprocess.call(["nice", "ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if code != 0 or not (work / "wave.txt").exists():
        sys.exit(f"vco_start: ngspice failed, see {work / 'run.log'}")


def rising_edges(time, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_period(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def analyse(work, vdd=1.8):
    # read the waveforms and time every rising edge of n1
    data = np.loadtxt(work / "wave.txt", skiprows=1)
    names = (work / "wave.txt").read_text().split("\n", 1)[0].split()
    column = {name: index for index, name in enumerate(names)}
    time = data[:, 0]
    edges = rising_edges(time, data[:, column["v(xvco.xcore.n1)"]], vdd / 2)
    periods = np.diff(edges)
    middle = 0.5 * (edges[1:] + edges[:-1])
    np.savetxt(work / "periods.txt", np.column_stack([middle, periods]), header="time period")

    # report a short run's period over its second half alone
    if time[-1] < 300e-9:
        period = window_period(edges, time[-1] / 2, time[-1])
        print(f"frequency_mhz = {1e-6 / period:.3f} (over {time[-1] * 0.5e9:g} to {time[-1] * 1e9:g} ns)")
        return

    # compare the period over each window with the one at 250 to 300 ns
    reference = window_period(edges, 250e-9, 300e-9)
    print(f"{'window ns':>12} {'period ps':>11} {'ppm vs 250-300':>15}")
    for start, stop in WINDOWS:
        if stop > time[-1] + 1e-12:
            continue
        period = window_period(edges, start, stop)
        print(f"{start * 1e9:5.0f}-{stop * 1e9:<5.0f} {period * 1e12:11.4f} {1e6 * (period - reference) / reference:15.1f}")
    early = window_period(edges, 100e-9, 150e-9)
    print(f"drift_100_150_to_250_300_ppm = {1e6 * (early - reference) / reference:.1f}")
    if time[-1] > 500e-9:
        late = window_period(edges, time[-1] - 100e-9, time[-1])
        print(f"drift_250_300_to_end_ppm = {1e6 * (late - reference) / reference:.1f}")
        print(f"frequency_end_mhz = {1e-6 / late:.3f}")

    # average each node over the windows, so that the ring's ripple cancels
    print(f"\n{'node mV':>10}" + "".join(f"{start * 1e9:>6.0f}-{stop * 1e9:<4.0f}" for start, stop in WINDOWS))
    for label, vector in NODES.items():
        wave = data[:, column[vector]]
        row = [window_average(time, wave, start, stop) for start, stop in WINDOWS if stop <= time[-1] + 1e-12]
        print(f"{label:>10}" + "".join(f"{1e3 * value:11.3f}" for value in row))

    # relate each node to the period over 25 ns steps, against the last 100 ns
    steps = [(start, start + 25e-9) for start in np.arange(25e-9, time[-1] - 100e-9, 25e-9)]
    centres = np.array([0.5 * (start + stop) for start, stop in steps])
    settled = window_period(edges, time[-1] - 100e-9, time[-1])
    ppm = np.array([1e6 * (window_period(edges, start, stop) - settled) / settled for start, stop in steps])
    print(f"\n{'node':>10} {'ppm/mV':>9} {'25-50 ns uV':>12} {'tau ns':>8}")
    for label in ATTRIBUTED:
        wave = data[:, column[NODES[label]]]
        final = window_average(time, wave, time[-1] - 100e-9, time[-1])
        excursion = np.array([window_average(time, wave, start, stop) - final for start, stop in steps])
        slope = np.polyfit(1e3 * excursion, -ppm, 1)[0]
        print(f"{label:>10} {slope:9.0f} {1e6 * excursion[0]:12.1f} {time_constant(centres, excursion):8.1f}")
    print(f"{'frequency':>10} {'':>9} {'':>12} {time_constant(centres, ppm):8.1f}")

    # average the supply current, the ring's power
    supply = -data[:, column["i(vdd)"]]
    for start, stop in WINDOWS:
        if stop <= time[-1] + 1e-12:
            print(f"supply current {start * 1e9:.0f}-{stop * 1e9:.0f} ns: "
                  f"{1e3 * window_average(time, supply, start, stop):.4f} mA")


def window_average(time, wave, start, stop):
    keep = (time >= start) & (time <= stop)
    return np.trapezoid(wave[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def time_constant(centres, excursion):
    """Decay time from a log fit until the excursion first falls below a tenth of its start."""
    size = np.abs(excursion)
    small = np.nonzero(size < 0.1 * size[0])[0]
    end = small[0] if len(small) else len(size)
    if end < 3:
        return float("nan")
    return -1e9 / np.polyfit(centres[:end], np.log(size[:end]), 1)[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, default=13)
    parser.add_argument("--vctrl", type=float, default=0.9)
    parser.add_argument("--tstop", type=float, default=600e-9)
    parser.add_argument("--tstep", type=float, default=5e-12)
    parser.add_argument("--work", default=str(ROOT / "build/dev/vco_start"))
    parser.add_argument("--analyse-only", action="store_true")
    options = parser.parse_args()
    work = Path(options.work).resolve()
    if not options.analyse_only:
        run(work, options.band, options.vctrl, options.tstop, options.tstep)
    analyse(work)


if __name__ == "__main__":
    main()
