"""Transistor loop run measurements"""

from dataclasses import dataclass

import numpy as np

from model import MeasurementError
from model.waveform import crossings, paired_reference_edges, phase_errors

F_REF = 50e6
STEP_S = 200e-12
LAST_CYCLES = 10

# A settled loop drifts less than this over its last ten cycles
DRIFT_LIMIT_S = 0.2e-12


def divide_bits(n):
    """Divider controls for a ratio, N = 16 + P with ext low, N = 8 + P[2:0] with ext high."""
    if not (8 <= n <= 31) or int(n) != n:
        raise MeasurementError(f"divide ratio {n} is outside 8 to 31")
    n = int(n)
    if n >= 16:
        return {**_bits("p", n - 16), "ext": 0}
    return {**_bits("p", n - 8), "ext": 1}


def _bits(prefix, value, width=4):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def reference_edges(first_edge, cycles, step_at=None, step_s=STEP_S):
    """Reference edge times, earlier by step_s from step_at on."""
    edges = first_edge + np.arange(cycles + 1) / F_REF
    if step_at is not None:
        edges = np.where(edges >= step_at, edges - step_s, edges)
    return edges


def edge_errors(time, ref, fb, vdd):
    """Reference edges and fb minus ref at each, from the PFD inputs."""
    fb_edges = crossings(time, fb, vdd / 2, "rise")
    ref_edges = paired_reference_edges(crossings(time, ref, vdd / 2, "rise"), fb_edges)
    return ref_edges, phase_errors(ref_edges, fb_edges)


# Drift and the settling window

def _checked_errors(errors):
    errors = np.asarray(errors, dtype=np.float64)
    if errors.ndim != 1:
        raise MeasurementError(f"phase errors must be one-dimensional, got shape {errors.shape}")
    if not np.isfinite(errors).all():
        raise MeasurementError("phase errors hold non-finite values")
    return errors


def drift_per_cycle(errors, cycles=LAST_CYCLES):
    """Slope of the phase error over the last cycles, in the error's unit per reference cycle."""
    errors = _checked_errors(errors)
    if errors.size < cycles + 1 or cycles < 2:
        raise MeasurementError(f"drift needs {cycles + 1} errors, got {errors.size}")
    last = errors[-(cycles + 1):]
    return float(np.polyfit(np.arange(last.size), last, 1)[0])


@dataclass
class WindowClose:
    """Where a settling window closed: the reference edge, the drift there and whether it settled."""

    edge: int
    drift: float
    settled: bool


def settled_at(errors, limit=DRIFT_LIMIT_S, cycles=LAST_CYCLES):
    """True when the last cycles drift less than limit a cycle.

    Each half of those cycles must drift less than limit too, because the fitted
    slope over a turning point of an overshoot reads near zero.
    """
    errors = _checked_errors(errors)
    if errors.size < cycles + 1:
        return False
    half = cycles // 2
    last = errors[-(cycles + 1):]
    slopes = [drift_per_cycle(last, cycles), drift_per_cycle(last[:half + 1], half),
              drift_per_cycle(last, half)]
    return all(abs(slope) < limit for slope in slopes)


def settle_window(errors, max_cycles, limit=DRIFT_LIMIT_S, cycles=LAST_CYCLES, first=0):
    """First close of a settling window over the errors of a run, one at each reference edge.

    The window closes at the first edge from edge first on at which the last cycles
    drift less than limit, or at edge max_cycles unsettled. Returns None while the
    record is too short for either, so that the run goes on.
    """
    errors = _checked_errors(errors)
    if not (isinstance(max_cycles, (int, np.integer)) and max_cycles >= cycles):
        raise MeasurementError(f"the cycle count must be an integer of at least {cycles}, got {max_cycles!r}")
    if not np.isfinite(limit) or limit <= 0:
        raise MeasurementError(f"the drift limit must be positive, got {limit}")
    last_edge = min(errors.size - 1, max_cycles)
    for edge in range(max(first, cycles), last_edge + 1):
        if settled_at(errors[:edge + 1], limit, cycles):
            return WindowClose(edge, drift_per_cycle(errors[:edge + 1], cycles), True)
    if errors.size - 1 >= max_cycles:
        return WindowClose(max_cycles, drift_per_cycle(errors[:max_cycles + 1], cycles), False)
    return None


# Count and correction

def correction_sign(net_charge, residual_error):
    """1 when the pump's net charge opposes the residual error, else 0.

    A positive error means the divider lags, so a correcting pump delivers positive
    charge into vctrl. A zero on either side leaves the sign undecided, which fails.
    """
    for name, value in (("net charge", net_charge), ("residual error", residual_error)):
        if not np.isfinite(value):
            raise MeasurementError(f"{name} must be finite, got {value}")
        if value == 0:
            raise MeasurementError(f"{name} is exactly zero, so the correction sign is undecided")
    return int(np.sign(net_charge) == np.sign(residual_error))


def count_error(out_edges, start, n, cycles=LAST_CYCLES):
    """Output rising edges over a whole number of reference cycles, less cycles * n.

    The window starts half an output period before the first output edge at or after
    start, so no window end falls on an edge of a loop that is near lock.
    """
    out_edges = np.asarray(out_edges, dtype=np.float64)
    if out_edges.ndim != 1 or out_edges.size < 2 or np.any(np.diff(out_edges) <= 0):
        raise MeasurementError("output edges must be at least two increasing times")
    period = 1 / (n * F_REF)
    first = out_edges[out_edges >= start]
    if first.size == 0:
        raise MeasurementError("no output edge after the window start")
    low = first[0] - period / 2
    high = low + cycles / F_REF
    if out_edges[-1] < high - period:
        raise MeasurementError("the output record ends before the counting window")
    count = int(np.count_nonzero((out_edges >= low) & (out_edges < high)))
    return count - cycles * n


# Tuning curve

def tuning_polynomial(params, band, points):
    """Band quadratic of the model, moved to pass through two measured (vctrl, frequency) points.

    Returns the coefficients c0, c1, c2 of c0 + c1 v + c2 v^2.
    """
    x = params.ladder_v
    y = params.band_freq_hz[band]
    coefficients = np.polyfit(x, y, 2)[::-1]
    (v0, f0), (v1, f1) = points
    if abs(v1 - v0) < 1e-6:
        raise MeasurementError("the two tuning points are at the same control voltage")
    quadratic = [params.frequency(band, v) for v in (v0, v1)]
    slope = ((f1 - quadratic[1]) - (f0 - quadratic[0])) / (v1 - v0)
    offset = (f0 - quadratic[0]) - slope * v0
    return coefficients[0] + offset, coefficients[1] + slope, coefficients[2]


def polynomial_root(coefficients, target, near):
    """Control voltage nearest near at which the polynomial reaches target."""
    c0, c1, c2 = coefficients
    roots = np.roots([c2, c1, c0 - target]) if c2 != 0 else np.array([(target - c0) / c1])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise MeasurementError(f"the refined tuning curve never reaches {target / 1e6:.1f} MHz")
    return float(roots[np.argmin(np.abs(roots - near))])
