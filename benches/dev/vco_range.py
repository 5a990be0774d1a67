"""Oscillator fine range at one band and corner."""

import argparse
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CORNERS = {"tt": ("tt", "typical", "typical", 1.8, 27), "ss_hot_low": ("ss", "high", "high", 1.71, 125),
           "ff_cold_high": ("ff", "low", "low", 1.89, -40)}


def header(process, res, cap, temp):
    res_file = "nom" if res == "typical" else res
    cap_file = "nom" if cap == "typical" else cap
    names = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res_file}.spice",
             f"continuous/parameters_cap_{cap_file}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1", ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f'.include "{COMBINED / name}"' for name in names]
    lines.append(f".temp {temp}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--band", type=int, default=15)
    parser.add_argument("--vctrl", default="")
    parser.add_argument("--fguess", type=float, default=1.2e9)
    parser.add_argument("--core", default=str(ROOT / "build/extracted/vco_core.spice"))
    parser.add_argument("--bias", default=str(ROOT / "spice/vco_bias.sp"))
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    process, res, cap, vdd, temp = CORNERS[args.corner]
    vdd = args.vdd if args.vdd is not None else vdd
    temp = args.temp if args.temp is not None else temp
    points = [float(v) for v in args.vctrl.split(",")] if args.vctrl else \
        [0.4 + k * (vdd - 0.8) / 4 for k in range(5)]

    # fill in the deck and put the corner's models under its title
    work = Path(args.out)
    work.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches/dev/vco_range.sp").read_text()
    values = {"$ROOT": str(ROOT), "$CORE": args.core, "$BIAS": args.bias, "$VDD": f"{vdd:g}", "$FGUESS": f"{args.fguess:g}"}
    for index, point in enumerate(points):
        values[f"$V{index}"] = f"{point:.4f}"
    for bit in range(4):
        values[f"$B{bit}"] = str((args.band >> bit) & 1)
    for key, value in values.items():
        deck = deck.replace(key, value)
    title, body = deck.split("\n", 1)
    (work / "run.sp").write_text(f"{title}\n{header(process, res, cap, temp)}\n{body}")

    # run ngspice at low priority and print the points
    print(f"vco_range: {args.corner} {vdd:g} V {temp:g} C band {args.band} in {work}", flush=True)
    with open(work / "run.log", "w") as log:
        code = subprocess.call(["nice", "ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    rows = [line for line in (work / "run.log").read_text().splitlines() if line.startswith("point ")]
    for row in rows:
        print(row)
    if code != 0 or len(rows) != len(points) or any("f_mhz = -" in row for row in rows):
        raise SystemExit(f"vco_range: run failed, see {work / 'run.log'}")
    freqs = [float(re.search(r"f_mhz = (\S+)", row).group(1)) for row in rows]
    print(f"fine range {max(freqs) / min(freqs):.3f} times")


if __name__ == "__main__":
    main()
