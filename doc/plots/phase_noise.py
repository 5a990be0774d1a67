#!/usr/bin/env python3
"""Phase noise by source."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from saving import save  # noqa: E402

CORNERS = ("tt", "ss_hot_low", "ff_cold_high")


def read_table(path):
    """Offsets and one dBc/Hz column for each source, with the comment line above the header."""
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.reader(line for line in lines if line and not line.startswith("#")))
    if len(rows) < 3:
        raise ValueError(f"{path} holds fewer than two rows of data")
    header, data = rows[0], rows[1:]
    if header[0] != "offset_hz" or len(header) < 2:
        raise ValueError(f"{path} does not start with an offset_hz column")
    columns = {name: [] for name in header}
    for number, row in enumerate(data, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path} row {number} has {len(row)} fields, the header {len(header)}")
        for name, field in zip(header, row):
            columns[name].append(float(field))
    return comments, columns


def sources(run):
    """(corner, CSV) pairs: the model bench's table at each corner, or one CSV named alone."""
    if run.is_file():
        return [(run.parent.name, run)]
    return [(corner, run / "spec" / "model" / corner / "phase_noise.csv") for corner in CORNERS]


def main(arguments):
    parser = argparse.ArgumentParser(description="Phase noise by source from the model bench's phase_noise.csv.")
    parser.add_argument("run", help="the run's folder (e.g. build/signoff/ermdutysynth), or one phase_noise.csv")
    parser.add_argument("output", help="the PNG to write")
    options = parser.parse_args(arguments)
    run, target = Path(options.run), Path(options.output)

    # Read every corner's table
    tables = []
    for corner, path in sources(run):
        print(f"phase_noise: reading {path}")
        try:
            tables.append((corner, *read_table(path)))
        except (OSError, ValueError) as error:
            print(f"phase_noise: {error}", file=sys.stderr)
            return 1

    # Draw every source, the total on top
    figure, axes = plt.subplots(1, len(tables), figsize=(3.6 * len(tables) + 0.6, 4.0), dpi=90,
                                sharey=True, squeeze=False)
    for panel, (corner, comments, columns) in zip(axes[0], tables):
        offsets = columns.pop("offset_hz")
        for name, values in columns.items():
            label = name.removesuffix("_dbc_hz")
            style = {"color": "black", "linewidth": 2.0} if label == "total" else {"linewidth": 1.1}
            panel.semilogx(offsets, values, label=label, **style)
        panel.set_title(corner, fontsize=9)
        panel.set_xlabel("offset (Hz)", fontsize=8)
        panel.tick_params(labelsize=7)
        panel.grid(True, which="both", linewidth=0.3)
    axes[0][0].set_ylabel("phase noise (dBc/Hz)", fontsize=8)
    axes[0][0].legend(fontsize=6, ncol=2)
    note = tables[0][1][0] if tables[0][1] else ""
    figure.suptitle("Model bench at 1200 MHz: estimate from the ring's ISF and .noise of each source, "
                    "not a noisy simulation" if len(tables) > 1 or not note else note, fontsize=8)
    return save(figure, target, "phase_noise")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
