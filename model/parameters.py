"""Fitted block parameters of the loop at one corner."""

import json
import math
from dataclasses import dataclass, field, fields

from model import MeasurementError

BANDS = 16
CODES = 16
TAPS = ("vlo", "vmid", "vhi")

# Figures that a set measured for the loop alone can leave as None
LOOP_OPTIONAL = ("reset_pulse_s", "window_s", "divider_delay_s", "refbuf_delay_s", "preset_tau_s")


@dataclass
class ModelParameters:
    """Block figures measured at one corner, in SI units.

    band_freq_hz[band][tap] is the oscillator frequency with vctrl held at the
    ladder tap ladder_v[tap] (vlo, vmid, vhi). pump_up_a and pump_dn_a are
    indexed by pump code (entry 0 is code 0, no current). static_offset_s is
    indexed by pump code too, with None where it was not measured; it is the
    divider lag behind the reference at which the PFD and pump deliver no net
    charge. window_s is the largest |fb - ref| that the PFD reads as in window.

    A set with loop_only holds only what the loop runs read. Any figure of
    LOOP_OPTIONAL can be None there, and static_offset_s holds only the codes
    that were measured. Reading a missing figure raises MeasurementError
    instead of giving a value.
    """

    corner: str
    vdd: float
    run: str
    ladder_v: list
    band_freq_hz: list
    pump_up_a: list
    pump_dn_a: list
    r_ohm: float
    c1_f: float
    c2_f: float
    static_offset_s: list
    reset_pulse_s: float
    window_s: float
    divider_delay_s: float
    refbuf_delay_s: float
    preset_tau_s: float
    vco_input_f: float = 0.0
    notes: dict = field(default_factory=dict)
    loop_only: bool = False

    def __post_init__(self):
        self.check()

    def __getattribute__(self, name):
        value = object.__getattribute__(self, name)
        if value is None and name in LOOP_OPTIONAL:
            raise MeasurementError(f"{name} was not measured, because the block measurement "
                                   "was made for the loop runs alone")
        return value

    def stored(self):
        """Every field as stored, missing figures as None."""
        data = vars(self)
        return {item.name: data[item.name] for item in fields(self)}

    def __eq__(self, other):
        return type(other) is type(self) and self.stored() == other.stored()

    def __repr__(self):
        return f"{type(self).__name__}({', '.join(f'{k}={v!r}' for k, v in self.stored().items())})"

    def check(self):
        if len(self.ladder_v) != len(TAPS) or not all(a < b for a, b in zip(self.ladder_v, self.ladder_v[1:])):
            raise MeasurementError(f"ladder taps must be three rising voltages, got {self.ladder_v}")
        if len(self.band_freq_hz) != BANDS or any(len(row) != len(TAPS) for row in self.band_freq_hz):
            raise MeasurementError("the band map needs 16 bands of three taps")
        for band, row in enumerate(self.band_freq_hz):
            if not all(math.isfinite(f) and f > 0 for f in row):
                raise MeasurementError(f"band {band} has a missing or non-positive frequency: {row}")
        for name in ("pump_up_a", "pump_dn_a", "static_offset_s"):
            if len(getattr(self, name)) != CODES:
                raise MeasurementError(f"{name} needs one entry for each code 0 to 15")
        if not isinstance(self.loop_only, bool):
            raise MeasurementError(f"loop_only must be true or false, got {self.loop_only!r}")
        stored = self.stored()
        for name in ("r_ohm", "c1_f", "c2_f", "reset_pulse_s", "window_s", "divider_delay_s",
                     "refbuf_delay_s", "preset_tau_s"):
            value = stored[name]
            if value is None and self.loop_only and name in LOOP_OPTIONAL:
                continue
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MeasurementError(f"{name} must be positive and finite, got {value!r}")

    # Oscillator

    def frequency(self, band, vctrl):
        """Oscillator frequency from the quadratic through the three ladder taps."""
        x = self.ladder_v
        y = self.band_freq_hz[band]
        total = 0.0
        for i in range(3):
            term = y[i]
            for j in range(3):
                if j != i:
                    term *= (vctrl - x[j]) / (x[i] - x[j])
            total += term
        return total

    def kvco(self, band, vctrl):
        """Slope of the fitted tuning curve in Hz/V."""
        x = self.ladder_v
        y = self.band_freq_hz[band]
        total = 0.0
        for i in range(3):
            others = [x[j] for j in range(3) if j != i]
            denominator = (x[i] - others[0]) * (x[i] - others[1])
            total += y[i] * (2 * vctrl - others[0] - others[1]) / denominator
        return total

    def lock_voltage(self, band, f_target):
        """Control voltage at which the band reaches f_target, or None outside the taps."""
        low, high = self.ladder_v[0], self.ladder_v[-1]
        f_low, f_high = self.frequency(band, low), self.frequency(band, high)
        if not (f_low <= f_target <= f_high):
            return None
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(band, middle) < f_target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    # Pump

    def icp(self, code):
        """Mean of the up and down currents at a pump code."""
        return 0.5 * (self.pump_up_a[code] + self.pump_dn_a[code])

    def offset(self, code):
        """Static phase offset at a code, from the nearest measured codes.

        A loop-only set gives the offset of a measured code only.
        """
        known = [(c, v) for c, v in enumerate(self.static_offset_s) if v is not None]
        if not known:
            raise MeasurementError("no static offset was measured")
        if self.loop_only and self.static_offset_s[code] is None:
            measured = [c for c, _ in known]
            raise MeasurementError(f"the static offset at code {code} was not measured, only at codes {measured}, "
                                   "because the block measurement was made for the loop runs alone")
        below = [item for item in known if item[0] <= code]
        above = [item for item in known if item[0] >= code]
        if not below:
            return above[0][1]
        if not above:
            return below[-1][1]
        (c0, v0), (c1, v1) = below[-1], above[0]
        if c0 == c1:
            return v0
        # the offset goes as charge over current, so interpolate in 1/I
        i0, i1, i = self.icp(c0), self.icp(c1), self.icp(code)
        return v0 + (v1 - v0) * (1 / i - 1 / i0) / (1 / i1 - 1 / i0)

    # Storage

    def to_json(self):
        return json.dumps(self.stored(), indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise MeasurementError(f"model parameters are not valid JSON: {error}") from None
        if not isinstance(data, dict):
            raise MeasurementError("model parameters must be a JSON object")
        try:
            return cls(**data)
        except TypeError as error:
            raise MeasurementError(f"model parameters do not match: {error}") from None

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            return cls.from_json(handle.read())

    def save(self, path):
        with open(path, "w") as handle:
            handle.write(self.to_json() + "\n")
