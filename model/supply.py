"""Supply current of each leaf block in a whole-IP deck."""

import re
from pathlib import Path

import numpy as np

from model import MeasurementError

SUFFIX = "_probed"

# Leaf instances of the top level by block, as the power table names them
BLOCKS = (
    ("ring core", ("xvco.xcore",)),
    ("ring bias", ("xvco.xbias",)),
    ("bias", ("xbias",)),
    ("reference buffer and PFD", ("xrefbuf", "xpfd")),
    ("pump and filter", ("xcp", "xlf")),
    ("divider", ("xdiv.",)),
    ("splitter", ("xsplit",)),
    ("DCC integrators", ("xdcc.xint1", "xdcc.xint2")),
    ("DCC pump and DACs", ("xdcc.xpump", "xdcc.xdacp", "xdcc.xdacn")),
    ("output buffer", ("xdcc.xbuf",)),
    ("quadrature path", ("xquad.",)),
)


def _subcircuits(text):
    """(name, port line, body lines) of every subcircuit, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found = []
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {current[0]} is not closed before {words[1]}")
            current = (words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without a .subckt")
            found.append(current)
            current = None
        elif current is not None:
            current[2].append(words)
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0]} is not closed")
    return found


def probed_hierarchy(files):
    """Copies of hierarchy subcircuits in which every leaf instance draws vdd through a 0 V probe.

    files are the hierarchy files (their subcircuits instantiate leaves and each other only).
    Returns the deck text, whose subcircuits carry the suffix _probed, and the probe of each leaf
    instance as {path under the top: probe path}, e.g. {"xvco.xcore": "xvco.vprobe_xcore"}.
    """
    subcircuits = []
    for path in files:
        subcircuits += _subcircuits(Path(path).read_text())
    names = {name for name, _, _ in subcircuits}
    lines = []
    probes = {}
    for name, ports, body in subcircuits:
        if "vdd" not in ports:
            raise MeasurementError(f"hierarchy subcircuit {name} has no vdd port")
        lines.append(f".subckt {name}{SUFFIX} {' '.join(ports)}")
        for words in body:
            instance = words[0]
            if not instance.lower().startswith("x"):
                raise MeasurementError(f"{name} holds {instance}, which is not a subcircuit instance")
            cell = words[-1]
            nodes = words[1:-1]
            if cell in names:
                lines.append(" ".join([instance, *nodes, cell + SUFFIX]))
                continue
            if len(nodes) < 2 or nodes[-2] != "vdd":
                raise MeasurementError(f"{name}.{instance} does not take vdd second from last")
            nodes[-2] = f"vdd_{instance}"
            lines.append(f"vprobe_{instance} vdd vdd_{instance} 0")
            lines.append(" ".join([instance, *nodes, cell]))
            probes.setdefault(name, []).append(instance)
        lines.append(f".ends {name}{SUFFIX}")

    # Walk the hierarchy from every subcircuit so that a top of any name resolves
    children = {name: [(words[0], words[-1]) for words in body if words[-1] in names]
                for name, _, body in subcircuits}

    def walk(cell, prefix):
        for leaf in probes.get(cell, []):
            yield prefix + leaf, prefix + "vprobe_" + leaf
        for instance, child in children[cell]:
            yield from walk(child, prefix + instance + ".")

    tree = {name: dict(walk(name, "")) for name in names}
    return "\n".join(lines) + "\n", tree


def block_of(leaf):
    """The power table's block of a leaf instance path, or None."""
    for block, prefixes in BLOCKS:
        for prefix in prefixes:
            if leaf == prefix or (prefix.endswith(".") and leaf.startswith(prefix)):
                return block
    return None


def power_by_block(time, currents, vdd, start, stop):
    """Mean supply power (W) of each block over [start, stop].

    currents maps a leaf path to its probe current (into the block, positive). A leaf that no block
    takes, a window outside the run or a missing current fails.
    """
    time = np.asarray(time, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"power window {start:.4g} to {stop:.4g} s is outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the power window holds fewer than two time points")
    powers = {}
    for leaf, current in currents.items():
        block = block_of(leaf)
        if block is None:
            raise MeasurementError(f"leaf {leaf} belongs to no block of the power table")
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape:
            raise MeasurementError(f"the current of {leaf} has {current.size} points for {time.size} times")
        mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        powers[block] = powers.get(block, 0.0) + mean * vdd
    return powers


def block_key(block):
    """Figure name of a block's power."""
    return "power_" + re.sub(r"[^a-z0-9]+", "_", block.lower()).strip("_") + "_mw"
