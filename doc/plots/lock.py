#!/usr/bin/env python3
"""Lock transients."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import RawFileError  # noqa: E402
from model.rawfile import read_raw  # noqa: E402
from saving import save  # noqa: E402

CORNERS = ("tt", "ss_hot_low", "ff_cold_high")
QUIET_BEFORE_EDGE_US = 1e-3
COLOURS = {"tt": "tab:blue", "ss_hot_low": "tab:red", "ff_cold_high": "tab:green"}


class PlotError(Exception):
    pass


def read_cold_starts(folder):
    """(N, lock time in µs, phase error at lock in ps) of every cold start that locked, and the N that failed."""
    path = folder / "cold_start" / "cold_start.json"
    try:
        runs = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    locked, failed = [], []
    for run in runs:
        if not (isinstance(run, list) and len(run) == 4):
            raise PlotError(f"{path}: unparsed entry {run!r}")
        n, lock_time, error, cal_error = run
        if cal_error or lock_time is None:
            failed.append(n)
        else:
            locked.append((n, lock_time * 1e6, abs(error) * 1e12))
    return np.array(locked).reshape(-1, 3), failed


def read_errors(path):
    """Reference edges in µs and fb minus ref in ps, as the loop bench saved them."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise PlotError(f"{path} does not hold two columns of edges")
    return table[:, 0] * 1e6, table[:, 1] * 1e12


def read_control(path):
    try:
        raw = read_raw(path)
        return raw["time"] * 1e6, raw["v(vctrl)"]
    except (RawFileError, KeyError) as error:
        raise PlotError(str(error)) from None


def gather(spec, partial):
    """Every corner's data, and the parts that the run lacks when partial is allowed."""
    data, missing = {corner: {} for corner in CORNERS}, []
    parts = (
        ("cold", lambda corner: read_cold_starts(spec / "model" / corner)),
        ("settle", lambda corner: read_errors(spec / "loop" / corner / "settle_errors.txt")),
        ("control", lambda corner: read_control(spec / "loop" / corner / "settle.raw")),
        ("ten", lambda corner: read_errors(spec / "loop" / corner / "ten_cycle_errors.txt")),
    )
    for corner in CORNERS:
        print(f"lock: reading {corner}")
        for name, reader in parts:
            try:
                data[corner][name] = reader(corner)
            except PlotError as error:
                if not partial:
                    raise
                print(f"lock: left out: {error}", file=sys.stderr)
                missing.append(f"{name} {corner}")
    return data, missing


def main(arguments):
    parser = argparse.ArgumentParser(description="Cold starts of the model and the loop bench's settling and "
                                                 "ten-cycle runs at the three corners.")
    parser.add_argument("run", help="the run's folder, e.g. build/signoff/ermdutysynth")
    parser.add_argument("output", help="the PNG to write")
    parser.add_argument("--partial", action="store_true",
                        help="draw an incomplete run, naming what it lacks in the figure")
    options = parser.parse_args(arguments)
    spec, target = Path(options.run) / "spec", Path(options.output)
    try:
        data, missing = gather(spec, options.partial)
    except PlotError as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1

    figure = plt.figure(figsize=(10.5, 6.6), dpi=90)
    grid = figure.add_gridspec(2, 6)
    lock_time = figure.add_subplot(grid[0, 0:3])
    lock_error = figure.add_subplot(grid[0, 3:6])
    settle = figure.add_subplot(grid[1, 0:2])
    control = figure.add_subplot(grid[1, 2:4])
    ten = figure.add_subplot(grid[1, 4:6])

    # Draw the model's cold starts
    for corner in CORNERS:
        if "cold" not in data[corner]:
            continue
        locked, failed = data[corner]["cold"]
        label = corner + (f", no lock at N = {failed}" if failed else "")
        lock_time.plot(locked[:, 0], locked[:, 1], "o-", color=COLOURS[corner], markersize=3, label=label)
        lock_error.plot(locked[:, 0], locked[:, 2], "o-", color=COLOURS[corner], markersize=3, label=corner)
    lock_time.set_title("Model: cold start to locked, logic in Icarus around the fitted loop model", fontsize=8)
    lock_time.set_ylabel("time to lock (µs)", fontsize=8)
    lock_error.set_title("Model: phase error when locked is asserted (the cold starts keep no time series)",
                         fontsize=8)
    lock_error.set_ylabel("|fb − ref| (ps)", fontsize=8)
    for panel in (lock_time, lock_error):
        panel.set_xlabel("N", fontsize=8)
        panel.legend(fontsize=7)

    # Draw the settling runs and the ten transistor cycles
    for corner in CORNERS:
        colour = COLOURS[corner]
        if "settle" in data[corner]:
            settle.plot(*data[corner]["settle"], ".-", color=colour, markersize=2, linewidth=0.8, label=corner)
        if "control" in data[corner]:
            time, vctrl = data[corner]["control"]
            control.plot(time, vctrl, color=colour, linewidth=0.5, alpha=0.25)

            # Sample vctrl where the pump is quiet, just before each reference edge
            if "settle" in data[corner]:
                quiet = data[corner]["settle"][0] - QUIET_BEFORE_EDGE_US
                quiet = quiet[(quiet > time[0]) & (quiet < time[-1])]
                control.plot(quiet, np.interp(quiet, time, vctrl), color=colour, linewidth=1.0, label=corner)
        if "ten" in data[corner]:
            edges, errors = data[corner]["ten"]
            ten.plot(np.arange(edges.size), errors, "o-", color=colour, markersize=3, label=corner)
    settle.set_title("Settling run: transistor phase path,\nbehavioural oscillator and divider", fontsize=8)
    settle.set_xlabel("time (µs)", fontsize=8)
    settle.set_ylabel("fb − ref (ps)", fontsize=8)
    control.set_title("Settling run: vctrl, and 1 ns before each reference edge", fontsize=8)
    control.set_xlabel("time (µs)", fontsize=8)
    control.set_ylabel("vctrl (V)", fontsize=8)
    ten.set_title("Ten-cycle run: whole IP on transistors", fontsize=8)
    ten.set_xlabel("reference cycle", fontsize=8)
    ten.set_ylabel("fb − ref (ps)", fontsize=8)
    for panel in (lock_time, lock_error, settle, control, ten):
        panel.tick_params(labelsize=7)
        panel.grid(True, linewidth=0.3)
        if panel.has_data() and panel not in (lock_time, lock_error):
            panel.legend(fontsize=7)
        elif not panel.has_data():
            panel.text(0.5, 0.5, "not in this run", ha="center", va="center", transform=panel.transAxes)

    title = "Lock at N = 24 (loop bench) and cold starts at N = 12 to 24 (model bench)"
    if missing:
        title += "\nnot in this run: " + ", ".join(missing)
    figure.suptitle(title, fontsize=9)
    return save(figure, target, "lock")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
