"""Quadrature phase of outq against out."""

import numpy as np

from model import MeasurementError
from model.waveform import _checked_waveform, crossings, settled_index

MIN_CYCLES = 3


def cycle_phases(t, out, outq, level):
    """Rising edges of out and the phase of outq after each, in degrees of that cycle's period.

    Each whole period of out, from one rising edge to the next, must hold exactly one rising
    edge of outq; its delay after the period's start over the period gives 0 to 360 degrees.
    """
    t, out = _checked_waveform(t, out, level)
    t, outq = _checked_waveform(t, outq, level)
    starts = crossings(t, out, level, "rise")
    edges = crossings(t, outq, level, "rise")
    if starts.size < 2:
        raise MeasurementError(f"phase needs 2 rising edges of out, found {starts.size}")
    first = np.searchsorted(edges, starts[:-1], side="left")
    after = np.searchsorted(edges, starts[1:], side="left")
    missing = np.flatnonzero(after - first != 1)
    if missing.size:
        raise MeasurementError(f"{missing.size} periods of out hold no single rising edge of outq, "
                               f"the first from {starts[missing[0]]:.6g} s")
    periods = np.diff(starts)
    phases = 360.0 * (edges[first] - starts[:-1]) / periods
    return starts[:-1], phases


def window_phase(starts, phases, stop, cycles):
    """Mean phase over the last cycles whole periods that start before stop - one period."""
    starts = np.asarray(starts, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if starts.size < 2:
        raise MeasurementError("a phase window needs 2 periods")
    period = float(np.median(np.diff(starts)))
    inside = np.flatnonzero(starts <= stop - period)
    if inside.size < max(cycles, MIN_CYCLES):
        raise MeasurementError(f"the phase window ending at {stop:.6g} s holds {inside.size} periods, "
                               f"{cycles} are needed")
    return float(np.mean(phases[inside[-cycles:]]))


def settled(starts, phases, stop, cycles, spacing, windows, limit_deg):
    """True once the windows ending spacing apart before stop agree within limit_deg."""
    values = [window_phase(starts, phases, stop - index * spacing, cycles) for index in range(windows)]
    return max(values) - min(values) < limit_deg, values


def settling_time(starts, phases, start, band_deg, final_cycles):
    """Time from start until the phase stays within band_deg of its final value.

    The final value is the mean of the last final_cycles periods. A phase still outside the band
    in those periods has not settled and fails.
    """
    starts = np.asarray(starts, dtype=float)
    phases = np.asarray(phases, dtype=float)
    keep = starts >= start
    starts, phases = starts[keep], phases[keep]
    if phases.size < final_cycles + 1:
        raise MeasurementError(f"settling needs {final_cycles + 1} periods after the start, found {phases.size}")
    first, final = settled_index(phases, band_deg, final_cycles, "phase", " degrees")
    return float(starts[first] - start), final
