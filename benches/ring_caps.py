"""Extracted capacitance of the ring nodes."""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

NODES = ("n1", "n2", "n3")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpan]?)f?", text.lower())
    if not match:
        raise ValueError(f"unreadable capacitance {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def core_lines(netlist):
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "vco_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            yield words


def main():
    netlist = Path(os.environ.get("SIGNOFF_DIR", ".")) / "cells.spice"
    if not netlist.exists():
        print(f"ring_caps: {netlist} is missing", file=sys.stderr)
        return 1

    # sum the extracted capacitors on each node, and the part to its own band plates
    total = defaultdict(float)
    plates = defaultdict(float)
    devices = 0
    for words in core_lines(netlist):
        devices += 1
        if not words[0].upper().startswith("C") or len(words) < 4:
            continue
        a, b, value = words[1], words[2], farads(words[3])
        for node, other in ((a, b), (b, a)):
            if node in NODES:
                total[node] += value
                if re.fullmatch(rf"m{node[1]}\d", other):
                    plates[node] += value
    if devices == 0:
        print("ring_caps: no vco_core in the simulated netlist", file=sys.stderr)
        return 1
    if not total:
        print("ring_caps: the simulated vco_core carries no extracted capacitors", file=sys.stderr)

    # report each node, the plate part being in parallel with its band units
    for node in NODES:
        print(f"ring_caps: {node} {total[node] * 1e15:.2f} fF, {plates[node] * 1e15:.2f} fF of it to its own plates",
              file=sys.stderr)
        print(f"c_{node}_ff = {total[node] * 1e15:.4g}")
        print(f"c_{node}_plates_ff = {plates[node] * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
