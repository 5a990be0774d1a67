"""Reference spur from output edge times."""

import numpy as np

from model import MeasurementError

MIN_REFERENCE_CYCLES = 2


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} must be a number, got {value!r}") from error
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} must be positive and finite, got {value}")
    return value


def reference_spur_dbc(edge_times, f_ref):
    """Reference spur in dBc from the rising-edge times of the output.

    The edges are trimmed to the largest whole number of reference cycles
    from the first edge. A least-squares fit of a straight line (the mean
    period) plus a cosine and a sine at f_ref and at each harmonic below half
    the edge rate gives the amplitude A of the time deviation at f_ref, which
    is turned into phase (2*pi*A/T_out). The harmonics are fitted because
    they would otherwise leak into f_ref through the line.
    Narrow-band phase modulation puts each sideband at half the phase
    amplitude, so the result is 20*log10(phase/2). At least 2 whole
    reference cycles are needed.
    """
    f_ref = _positive("reference frequency", f_ref)
    edges = np.asarray(edge_times, dtype=np.float64)
    if edges.ndim != 1 or edges.size < 3:
        raise MeasurementError(f"spur needs a list of edge times, got {edges.size}")
    if not np.isfinite(edges).all():
        raise MeasurementError("edge times hold non-finite values")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must be strictly increasing")

    # trim to whole reference cycles
    mean_period = (edges[-1] - edges[0]) / (edges.size - 1)
    edges_per_cycle = 1.0 / (f_ref * mean_period)
    if edges_per_cycle <= 2:
        raise MeasurementError(f"edge rate {1 / mean_period:.4g} Hz cannot resolve a spur "
                               f"at {f_ref:.4g} Hz, it must be above twice that")
    cycles = int(np.floor((edges.size - 1) / edges_per_cycle + 1e-9))
    if cycles < MIN_REFERENCE_CYCLES:
        raise MeasurementError(f"spur needs {MIN_REFERENCE_CYCLES} whole reference cycles, "
                               f"the edges span {(edges[-1] - edges[0]) * f_ref:.3f}")
    used = int(round(cycles * edges_per_cycle))
    edges = edges[:used]

    # fit the line with every reference harmonic the edges resolve
    count = np.arange(edges.size, dtype=np.float64)
    relative = edges - edges[0]
    columns = [np.ones_like(count), count]
    nyquist = edges_per_cycle / 2
    for harmonic in range(1, int(np.ceil(nyquist - 1e-3))):
        angle = 2.0 * np.pi * harmonic * f_ref * relative
        columns += [np.cos(angle), np.sin(angle)]
    if abs(nyquist - round(nyquist)) < 1e-3:
        columns.append(np.cos(2.0 * np.pi * round(nyquist) * f_ref * relative))
    basis = np.column_stack(columns)
    scale = np.abs(basis).max(axis=0)
    solution = np.linalg.lstsq(basis / scale, relative, rcond=None)[0] / scale
    period, cosine, sine = solution[1:4]

    # convert to phase and sideband level
    amplitude_s = np.hypot(cosine, sine)
    phase_amplitude = 2.0 * np.pi * amplitude_s / period
    with np.errstate(divide="ignore"):
        return float(20.0 * np.log10(phase_amplitude / 2.0))


def spur_from_ripple_dbc(ripple_v_peak, kvco_hz_per_v, f_ref):
    """Reference spur in dBc that a control ripple of this peak value gives."""
    ripple = _positive("ripple", ripple_v_peak)
    kvco = _positive("VCO gain", kvco_hz_per_v)
    f_ref = _positive("reference frequency", f_ref)
    return float(20.0 * np.log10(kvco * ripple / (2.0 * f_ref)))
