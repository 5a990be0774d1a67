#!/usr/bin/env python3
"""Quadrature phase settling from enable, from a quad bench run's settle cases."""

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.quad import LEAD, TARGET_DEG  # noqa: E402
from model import MeasurementError, RawFileError  # noqa: E402
from model.quadrature import cycle_phases  # noqa: E402
from model.rawfile import read_raw  # noqa: E402
from saving import save  # noqa: E402

CORNERS = {"tt": 1.8, "ss_hot_low": 1.71, "ff_cold_high": 1.89}
COLOURS = {"tt": "tab:blue", "ss_hot_low": "tab:red", "ff_cold_high": "tab:green"}
CASES = {"settle_mid": "from the midpoint", "settle_rail": "from a rail"}
# The phase row's limit about the target, drawn as a band
ROW_DEG = 3


def phases(path, vdd):
    raw = read_raw(path)
    time = raw["time"]
    keep = time >= LEAD
    return cycle_phases(time[keep], raw["v(out)"][keep], raw["v(outq)"][keep], vdd / 2)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the quad bench's folder, e.g. build/quad/spec/quad")
    parser.add_argument("output", help="the PNG to write")
    options = parser.parse_args(arguments)
    folder, target = Path(options.run), Path(options.output)

    figure, axes = plt.subplots(1, 2, figsize=(10.5, 3.8), dpi=90, sharey=True)
    for axis, (case, title) in zip(axes, CASES.items()):
        for corner, vdd in CORNERS.items():
            path = folder / corner / f"{case}.raw"
            try:
                starts, values = phases(path, vdd)
            except (OSError, RawFileError, MeasurementError) as error:
                print(f"quadrature: {path}: {error}", file=sys.stderr)
                return 1
            axis.plot(starts * 1e6, values, color=COLOURS[corner], linewidth=0.8, label=corner)
        axis.axhspan(TARGET_DEG - ROW_DEG, TARGET_DEG + ROW_DEG, color="0.85", zorder=0,
                     label=f"{TARGET_DEG:g} ± {ROW_DEG}°")
        axis.set_title(f"1200 MHz, code 0, {title}")
        axis.set_xlabel("time from quad_en rising (µs)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("outq − out at the pins (°)")
    axes[0].legend(loc="lower right", fontsize=8)
    return save(figure, target, "quadrature")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
