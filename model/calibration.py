"""Band search and gain trim of the logic, applied to a fitted band map."""

import re
from dataclasses import dataclass
from pathlib import Path

from model import MeasurementError

F_REF = 50e6
WINDOW_CYCLES = 32
CALIBRATION_RATIO = 8
COUNT_ERROR = 2
CODE_RANGE = (1, 15)
RTL = Path(__file__).resolve().parent.parent / "rtl" / "ermdutysynth_logic.sv"


def gain_k16(path=RTL):
    """The trim constant in sixteenths, read from the logic's parameter default."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the gain constant from {path}: {error}") from None
    found = re.findall(r"\bGAIN_K16\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise MeasurementError(f"{path} must set GAIN_K16 exactly once, found {len(found)}")
    return int(found[0])


def count(frequency_hz):
    """Ideal count of a 32-cycle window with the divider at 8."""
    return frequency_hz / CALIBRATION_RATIO * WINDOW_CYCLES / F_REF


def pump_code(n, delta_count, k16):
    """round(K*N/delta) in the logic's integer arithmetic, clamped to the code range."""
    delta = int(round(delta_count))
    if delta <= 0:
        raise MeasurementError(f"count difference {delta_count} gives no pump code")
    code = (2 * k16 * n + 16 * delta) // (32 * delta)
    return min(max(code, CODE_RANGE[0]), CODE_RANGE[1])


@dataclass
class Calibration:
    n: int
    band: int
    vmid_count: float
    delta_count: float
    code: int
    codes_at_count_error: tuple
    lock_voltage: float


def holds(params, band, n):
    low, _, high = (count(f) for f in params.band_freq_hz[band])
    target = 4 * n
    return low <= target - 1 and high >= target + 1


def calibrate(params, n, k16=None):
    """Band and pump code that the logic picks for N, from ideal counts."""
    k16 = gain_k16() if k16 is None else k16
    target = 4 * n
    vmid_counts = [count(row[1]) for row in params.band_freq_hz]

    # binary search at vmid
    band = 0
    for bit in (8, 4, 2, 1):
        if vmid_counts[band | bit] <= target:
            band |= bit
    neighbour = band + 1 if vmid_counts[band] < target else band - 1
    # at either end of the map the logic measures the one band inside it
    neighbour = min(max(neighbour, 0), 15)
    if neighbour == band:
        neighbour = band - 1 if band == 15 else band + 1
    candidates = [band, neighbour]
    candidates.sort(key=lambda b: (abs(vmid_counts[b] - target), b))

    # band check, the other candidate once
    for chosen in candidates:
        if holds(params, chosen, n):
            break
    else:
        raise MeasurementError(f"no band holds N = {n}: the logic sets cal_error")

    low, _, high = (count(f) for f in params.band_freq_hz[chosen])
    delta = high - low
    codes = tuple(pump_code(n, delta + error, k16) for error in (-COUNT_ERROR, COUNT_ERROR))
    lock_voltage = params.lock_voltage(chosen, n * F_REF)
    if lock_voltage is None:
        raise MeasurementError(f"band {chosen} does not reach {n * 50} MHz between the taps")
    return Calibration(n=n, band=chosen, vmid_count=vmid_counts[chosen], delta_count=delta,
                       code=pump_code(n, delta, k16), codes_at_count_error=codes,
                       lock_voltage=lock_voltage)
