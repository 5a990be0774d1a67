#!/usr/bin/env python3
"""Phase noise by source.

The run whose data is plotted is given as the first argument: the
phase_noise.csv that benches/jitter.py wrote into that run's folder.
Usage: python3 doc/plots/phase_noise.py RUN/phase_noise.csv OUTPUT.png
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMIT_BYTES = 100_000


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


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])
    print(f"phase_noise: reading {source}")
    try:
        comments, columns = read_table(source)
    except (OSError, ValueError) as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1

    # Draw every source, the total on top
    offsets = columns.pop("offset_hz")
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, values in columns.items():
        label = name.removesuffix("_dbc_hz")
        style = {"color": "black", "linewidth": 2.0} if label == "total" else {"linewidth": 1.2}
        axes.semilogx(offsets, values, label=label, **style)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(comments[0] if comments else source.name, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)

    # Check the size
    size = target.stat().st_size
    print(f"phase_noise: wrote {target} ({size} bytes)")
    if size > LIMIT_BYTES:
        print(f"phase_noise: {target} is over {LIMIT_BYTES} bytes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
