#!/usr/bin/env python3
"""Oscillator tuning curves."""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from saving import save  # noqa: E402

CORNERS = ("tt", "ss_hot_low", "ff_cold_high")
BANDS = 16
TARGET_MHZ = (600, 1200)


class PlotError(Exception):
    pass


def read_vco(folder):
    """Each band's frequency at the two ends of the sweep, the sweep's ends and the gain printed by the vco bench."""
    log, deck = folder / "run.log", folder / "run.sp"
    try:
        text, deck_text = log.read_text(), deck.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {error.filename}: {error.strerror}") from None
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    try:
        low = [float(printed[f"f_b{band}_lo_mhz"]) for band in range(BANDS)]
        high = [float(printed[f"f_b{band}_hi_mhz"]) for band in range(BANDS)]
    except KeyError as missing:
        raise PlotError(f"{log} prints no {missing.args[0]}") from None

    # Take the sweep's ends from the deck that made them
    vdd = re.search(r"(?m)^\.param vdd=(\S+)", deck_text)
    start = re.search(r"(?m)^let vlo = (\S+)$", deck_text)
    stop = re.search(r"(?m)^let vhi = vsup - (\S+)$", deck_text)
    if not (vdd and start and stop):
        raise PlotError(f"{deck} does not give vdd and the control sweep as expected")
    ends = (float(start[1]), float(vdd[1]) - float(stop[1]))
    gains = {band: float(printed[f"kvco_b{band}_mhz_per_v"]) for band in (0, BANDS - 1)
             if f"kvco_b{band}_mhz_per_v" in printed}
    return low, high, ends, gains


def read_band_map(folder):
    """The model bench's band map: frequency of every band at the three ladder taps."""
    path = folder / "model_parameters.json"
    try:
        data = json.loads(path.read_text())
        taps, freqs = data["ladder_v"], data["band_freq_hz"]
    except (OSError, ValueError, KeyError) as error:
        raise PlotError(f"cannot read the band map from {path}: {error}") from None
    if len(taps) != 3 or len(freqs) != BANDS or any(len(row) != 3 for row in freqs):
        raise PlotError(f"{path} does not hold 16 bands at three taps")
    return taps, [[f / 1e6 for f in row] for row in freqs]


def main(arguments):
    parser = argparse.ArgumentParser(description="Tuning curves of the sixteen bands at the three corners.")
    parser.add_argument("run", help="the run's folder, e.g. build/signoff/ermdutysynth")
    parser.add_argument("output", help="the PNG to write")
    options = parser.parse_args(arguments)
    spec, target = Path(options.run) / "spec", Path(options.output)

    # Read both benches at every corner
    data = {}
    try:
        for corner in CORNERS:
            print(f"tuning: reading {corner}")
            data[corner] = (read_vco(spec / "vco" / corner), read_band_map(spec / "model" / corner))
    except PlotError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    # Draw one panel a corner
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10.5, 4.2), dpi=90, sharey=True)
    colours = plt.get_cmap("viridis")
    for panel, corner in zip(axes, CORNERS):
        (low, high, ends, gains), (taps, freqs) = data[corner]
        panel.axhspan(*TARGET_MHZ, color="0.92", zorder=0)
        for band in range(BANDS):
            colour = colours(band / (BANDS - 1))
            panel.plot(taps, freqs[band], "-", color=colour, linewidth=1.2, marker=".", markersize=4)
            panel.plot(ends, (low[band], high[band]), "x", color=colour, markersize=4)
        gain_text = ", ".join(f"band {band} {gain:.0f}" for band, gain in gains.items())
        panel.set_title(f"{corner}\nKvco (vco bench) {gain_text} MHz/V" if gains else corner, fontsize=8)
        panel.set_xlabel("vctrl (V)", fontsize=8)
        panel.tick_params(labelsize=7)
        panel.grid(True, linewidth=0.3)
    axes[0].set_ylabel("frequency (MHz)", fontsize=8)
    axes[0].plot([], [], "k.-", markersize=4, label="model bench band map, at vlo, vmid, vhi")
    axes[0].plot([], [], "kx", markersize=4, label="vco bench, at vctrl 0.4 V\nand vdd − 0.4 V")
    axes[0].legend(fontsize=6, loc="upper left")
    figure.suptitle("Bands 0 (dark) to 15 (light), extracted ring core with schematic bias, 600 to 1200 MHz shaded", fontsize=9)
    return save(figure, target, "tuning")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
