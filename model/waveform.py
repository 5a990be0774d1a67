"""Edge, duty-cycle and frequency measurement."""

import numpy as np

from model import MeasurementError

MIN_DUTY_PERIODS = 3
MIN_FREQUENCY_PERIODS = 2


def _as_finite(name, values):
    array = np.asarray(values, dtype=np.float64)
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.isfinite(array).all():
        raise MeasurementError(f"{name} holds {np.count_nonzero(~np.isfinite(array))} "
                               "non-finite values")
    return array


def _as_edges(name, times):
    edges = _as_finite(name, times)
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} must be strictly increasing edge times")
    return edges


def _checked_waveform(t, v, level):
    t = _as_finite("time", t)
    v = _as_finite("waveform", v)
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} samples and the waveform {v.size}")
    if t.size < 2:
        raise MeasurementError(f"waveform has {t.size} samples, at least 2 are needed")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards")
    if not np.isfinite(level):
        raise MeasurementError(f"threshold level {level} is not finite")
    return t, v


def _window(start, stop, t):
    low = t[0] if start is None else float(start)
    high = t[-1] if stop is None else float(stop)
    if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
        raise MeasurementError(f"empty measurement window [{low}, {high}]")
    return low, high


def crossings(t, v, level, direction="rise"):
    """Times at which v crosses level, linearly interpolated between samples.

    A sample counts as high when it is strictly above level, so a waveform
    that touches the level without passing it gives no crossing. direction is
    "rise", "fall" or "both".
    """
    if direction not in ("rise", "fall", "both"):
        raise MeasurementError(f"direction must be 'rise', 'fall' or 'both', not {direction!r}")
    t, v = _checked_waveform(t, v, level)

    high = v > level
    change = np.flatnonzero(high[1:] != high[:-1])
    if direction == "rise":
        change = change[high[change + 1]]
    elif direction == "fall":
        change = change[~high[change + 1]]

    # interpolate between the samples either side
    v0, v1 = v[change], v[change + 1]
    t0, t1 = t[change], t[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def duty_cycle(t, v, level, start=None, stop=None):
    """Duty cycle in percent over the whole periods inside [start, stop].

    Periods run from rising edge to rising edge. The result is the summed
    high time (above level) over the summed period, which is the mean high
    time over the mean period. At least 3 whole periods are needed.
    """
    t, v = _checked_waveform(t, v, level)
    rising = _rising_edges(t, v, level, start, stop, MIN_DUTY_PERIODS, "duty cycle")

    high_time = np.sum(_high_times(t, v, level, rising))
    return float(100.0 * high_time / (rising[-1] - rising[0]))


def _high_times(t, v, level, rising):
    """High time of each period between consecutive rising edges, from the fall inside it."""
    falling = crossings(t, v, level, "fall")
    index = np.searchsorted(falling, rising[:-1], side="right")
    if index[-1] >= falling.size or np.any(falling[index] >= rising[1:]):
        raise MeasurementError("a period has no falling edge between its rising edges")
    return falling[index] - rising[:-1]


def cycle_duties(t, v, level):
    """Rising edge times and the duty in percent of each whole period that starts there."""
    t, v = _checked_waveform(t, v, level)
    rising = crossings(t, v, level, "rise")
    if rising.size < 2:
        raise MeasurementError(f"cycle duties need 2 rising edges, found {rising.size}")
    duty = 100.0 * _high_times(t, v, level, rising) / np.diff(rising)
    return rising[:-1], duty


def duty_settling_time(t, v, level, band_pct, final_periods=8):
    """Time from the start of the record until the duty stays within band_pct of its final value.

    The final duty is the mean over the last final_periods whole periods, and
    band_pct is in percentage points. The result is the start of the first
    period from which every period stays inside the band, less t[0]. A record
    whose last final_periods periods leave the band has not settled, and
    raises MeasurementError.
    """
    starts, duty = cycle_duties(t, v, level)
    if duty.size < final_periods + 1:
        raise MeasurementError(f"settling needs {final_periods + 1} whole periods, "
                               f"found {duty.size}")
    settled, final = settled_index(duty, band_pct, final_periods, "duty", "%")
    return float(starts[settled] - np.asarray(t, dtype=np.float64)[0]), final


def settled_index(values, band, final_periods, name, unit):
    """First period from which every value stays within band of the mean of the last final_periods.

    Returns that index and the final mean. Values that still leave the band within the last
    final_periods have not settled and raise MeasurementError.
    """
    final = float(np.mean(values[-final_periods:]))
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size and outside[-1] >= values.size - final_periods:
        raise MeasurementError(f"the {name} is still outside {band}{unit} of {final:.3f}{unit} "
                               f"in the last {final_periods} periods")
    return (0 if outside.size == 0 else outside[-1] + 1), final


def frequency(t, v, level, start=None, stop=None):
    """Frequency in Hz from the first and last rising crossings inside [start, stop].

    At least 2 whole periods are needed.
    """
    t, v = _checked_waveform(t, v, level)
    rising = _rising_edges(t, v, level, start, stop, MIN_FREQUENCY_PERIODS, "frequency")
    return float((rising.size - 1) / (rising[-1] - rising[0]))


def _rising_edges(t, v, level, start, stop, least_periods, what):
    """Rising crossings inside [start, stop], at least least_periods whole periods of them."""
    low, high = _window(start, stop, t)
    rising = crossings(t, v, level, "rise")
    rising = rising[(rising >= low) & (rising <= high)]
    periods = rising.size - 1
    if periods < least_periods:
        raise MeasurementError(f"{what} needs {least_periods} whole periods in "
                               f"[{low:.6g}, {high:.6g}] s, found {max(periods, 0)}")
    return rising


def paired_reference_edges(t_ref, t_fb):
    """Reference edges that the feedback record covers.

    Leading and trailing reference edges with no feedback edge within half a
    reference period are dropped, because the record starts or ends before
    their partner. Use it to trim the reference edges before phase_errors.
    """
    ref = _as_edges("reference edges", t_ref)
    fb = _as_edges("feedback edges", t_fb)
    if ref.size < 2 or fb.size < 1:
        raise MeasurementError(f"pairing needs 2 reference edges and 1 feedback edge, "
                               f"got {ref.size} and {fb.size}")
    half_period = 0.5 * np.median(np.diff(ref))
    keep = (ref > fb[0] - half_period) & (ref < fb[-1] + half_period)
    return ref[keep]


def phase_errors(t_ref, t_fb):
    """Phase error of every reference edge, in seconds.

    The error is the time of the nearest feedback edge minus the reference
    edge time, positive when the feedback lags. Every reference edge must
    have a feedback edge within half of the median reference period, or the
    pairing would be ambiguous and MeasurementError is raised (trim the
    record ends with paired_reference_edges). At least 2 reference edges and
    1 feedback edge are needed.
    """
    ref = _as_edges("reference edges", t_ref)
    fb = _as_edges("feedback edges", t_fb)
    if ref.size < 2 or fb.size < 1:
        raise MeasurementError(f"phase error needs 2 reference edges and 1 feedback edge, "
                               f"got {ref.size} and {fb.size}")

    # find the nearest feedback edge
    after = np.clip(np.searchsorted(fb, ref), 1, max(fb.size - 1, 1))
    before = after - 1
    if fb.size == 1:
        nearest = np.zeros(ref.size, dtype=int)
    else:
        nearest = np.where(np.abs(fb[after] - ref) < np.abs(fb[before] - ref), after, before)
    error = fb[nearest] - ref

    half_period = 0.5 * np.median(np.diff(ref))
    unpaired = np.flatnonzero(np.abs(error) >= half_period)
    if unpaired.size:
        first = unpaired[0]
        raise MeasurementError(
            f"{unpaired.size} reference edges have no feedback edge within half a period, "
            f"the first at {ref[first]:.6g} s")
    return error
