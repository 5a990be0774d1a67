"""Linear model of the charge-pump loop."""

import math
import numbers
from dataclasses import dataclass, fields

import numpy as np
from scipy import optimize, signal

from model import MeasurementError

PADE_ORDER = 6
STEPS_PER_DELAY = 20
STEPS_PER_CROSSOVER_PERIOD = 400
MAX_SIMULATION_STEPS = 2_000_000


@dataclass(frozen=True)
class LoopParameters:
    """Loop constants in SI units. delay_s is the sampling delay of the PFD."""

    kvco_hz_per_v: float
    icp_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    n: float
    f_ref_hz: float = 50e6
    delay_s: float = 10e-9

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                    or not math.isfinite(value):
                raise MeasurementError(f"loop parameter {field.name} must be a finite number, "
                                       f"got {value!r}")
            if value < 0 or (value == 0 and field.name != "delay_s"):
                raise MeasurementError(f"loop parameter {field.name} is out of range: {value!r}")
            # Store plain floats: a numpy scalar times a poly1d broadcasts instead of scaling
            object.__setattr__(self, field.name, float(value))

    @property
    def series_c_f(self):
        return self.c1_f * self.c2_f / (self.c1_f + self.c2_f)

    @property
    def gain(self):
        """Icp*Kvco/(N*(C1 + C2)), the open-loop gain times s**2 at low frequency."""
        return self.icp_a * self.kvco_hz_per_v / (self.n * (self.c1_f + self.c2_f))


def open_loop(p, f_hz):
    """Open-loop gain G(j*2*pi*f) of the type-2, third-order loop with its sampling delay.

    G(s) = Icp/(2*pi) * Z(s) * 2*pi*Kvco/s / N * exp(-s*delay), with the
    filter impedance Z(s) = (1 + s*R*C1) / (s*(C1 + C2)*(1 + s*R*C1*C2/(C1 + C2))).
    """
    f = np.asarray(f_hz, dtype=np.float64)
    if not np.isfinite(f).all() or np.any(f <= 0):
        raise MeasurementError("open-loop frequencies must be positive and finite")
    s = 2j * np.pi * f

    impedance = (1 + s * p.r_ohm * p.c1_f) / (
        s * (p.c1_f + p.c2_f) * (1 + s * p.r_ohm * p.series_c_f))
    detector = p.icp_a / (2 * np.pi)
    oscillator = 2 * np.pi * p.kvco_hz_per_v / s
    return detector * impedance * oscillator / p.n * np.exp(-s * p.delay_s)


def _open_loop_phase_deg(p, f_hz):
    omega = 2 * np.pi * f_hz
    return (-180.0
            + math.degrees(math.atan(omega * p.r_ohm * p.c1_f))
            - math.degrees(math.atan(omega * p.r_ohm * p.series_c_f))
            - math.degrees(omega * p.delay_s))


def crossover(p):
    """Unity-gain frequency in Hz and phase margin in degrees.

    |G| falls monotonically with frequency, so the crossing is unique. The
    phase is summed term by term, so a delay beyond half a turn does not wrap.
    """
    def log_magnitude(log_f):
        return math.log(abs(open_loop(p, 10.0 ** log_f)))

    low, high = -3.0, 13.0
    if log_magnitude(low) <= 0 or log_magnitude(high) >= 0:
        raise MeasurementError("open-loop gain does not cross unity between 1 mHz and 10 THz")
    log_f = optimize.brentq(log_magnitude, low, high, xtol=1e-13, rtol=1e-15, maxiter=200)
    bandwidth = 10.0 ** log_f
    return bandwidth, 180.0 + _open_loop_phase_deg(p, bandwidth)


def pade_delay(delay, order=PADE_ORDER):
    """Numerator and denominator polynomials in s (highest power first) of exp(-s*delay)."""
    numerator = []
    denominator = []
    for k in range(order + 1):
        c = (math.factorial(2 * order - k) * math.factorial(order)
             / (math.factorial(2 * order) * math.factorial(k) * math.factorial(order - k)))
        numerator.append(c * (-delay) ** k)
        denominator.append(c * delay ** k)
    return np.poly1d(numerator[::-1]), np.poly1d(denominator[::-1])


def error_transfer(p, time_unit):
    """E(s) = 1/(1 + G(s)) as (numerator, denominator) in s scaled by time_unit.

    The frequency variable is s*time_unit, which keeps the coefficients near
    unity so that the state-space conversion stays well conditioned.
    """
    # G(s) = K*(1 + s*R*C1) / (s**2*(1 + s*R*Cs)) * delay(s)
    gain = p.gain * time_unit ** 2
    zero = p.r_ohm * p.c1_f / time_unit
    pole = p.r_ohm * p.series_c_f / time_unit
    if p.delay_s > 0:
        delay_numerator, delay_denominator = pade_delay(p.delay_s / time_unit)
    else:
        delay_numerator, delay_denominator = np.poly1d([1.0]), np.poly1d([1.0])

    loop_numerator = gain * np.poly1d([zero, 1.0]) * delay_numerator
    loop_denominator = np.poly1d([pole, 1.0, 0.0, 0.0]) * delay_denominator
    return loop_denominator, loop_denominator + loop_numerator


def phase_step_response(p, step_s, t):
    """Phase error in seconds (feedback edge minus reference edge) after a reference step.

    Sign convention: a positive step_s means that every reference edge from
    t = 0 on arrives step_s earlier (the reference leads). The error is 0
    before t = 0, jumps to +step_s at t = 0 and the loop drives it back to
    zero. With x_ref = -step_s*u(t) the shift of the reference edges, the
    error is fb - ref = -E(s)*x_ref, where E = 1/(1 + G) and G is open_loop
    with its delay replaced by a Pade approximant of order PADE_ORDER.
    """
    t = np.asarray(t, dtype=np.float64)
    step_s = float(step_s)
    if t.ndim != 1 or t.size == 0 or not np.isfinite(t).all():
        raise MeasurementError("response times must be a non-empty, finite 1-D array")
    if not np.isfinite(step_s):
        raise MeasurementError(f"step must be finite, got {step_s}")

    bandwidth, _ = crossover(p)
    time_unit = 1.0 / (2 * np.pi * bandwidth)
    numerator, denominator = error_transfer(p, time_unit)
    system = signal.lti(numerator.coeffs, denominator.coeffs)

    error = np.zeros_like(t)
    end = t.max()
    if end < 0:
        return error

    # simulate on a uniform grid fine enough for the delay and the crossover
    resolution = 1.0 / (bandwidth * STEPS_PER_CROSSOVER_PERIOD)
    if p.delay_s > 0:
        resolution = min(resolution, p.delay_s / STEPS_PER_DELAY)
    steps = int(math.ceil(end / resolution)) + 1
    if steps > MAX_SIMULATION_STEPS:
        raise MeasurementError(f"response to {end:.3g} s needs {steps} steps, above the "
                               f"limit of {MAX_SIMULATION_STEPS}")
    grid = np.linspace(0.0, max(end, resolution), max(steps, 2))
    _, response, _ = signal.lsim(system, np.ones_like(grid), grid / time_unit)

    after = t >= 0
    error[after] = step_s * np.interp(t[after], grid, response)
    return error


def model_error_pct(t_sim, err_sim, t_model, err_model, step_s):
    """Largest |simulated - model| phase error inside the overlap, in percent of |step_s|.

    The model is interpolated linearly onto the simulated sample times that
    lie inside both records.
    """
    t_sim = np.asarray(t_sim, dtype=np.float64)
    err_sim = np.asarray(err_sim, dtype=np.float64)
    t_model = np.asarray(t_model, dtype=np.float64)
    err_model = np.asarray(err_model, dtype=np.float64)
    step_s = float(step_s)
    for name, values in (("simulated times", t_sim), ("simulated errors", err_sim),
                         ("model times", t_model), ("model errors", err_model)):
        if values.ndim != 1 or not np.isfinite(values).all():
            raise MeasurementError(f"{name} must be a finite 1-D array")
    if t_sim.size != err_sim.size or t_model.size != err_model.size:
        raise MeasurementError("each trajectory needs as many errors as times")
    if not np.isfinite(step_s) or step_s == 0:
        raise MeasurementError(f"step must be finite and nonzero, got {step_s}")
    if t_model.size < 2 or np.any(np.diff(t_model) <= 0):
        raise MeasurementError("model times must be strictly increasing, at least 2")

    inside = (t_sim >= t_model[0]) & (t_sim <= t_model[-1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("simulated and model trajectories overlap in fewer than 2 "
                               "simulated samples")
    model_at_sim = np.interp(t_sim[inside], t_model, err_model)
    difference = np.abs(err_sim[inside] - model_at_sim)
    return float(100.0 * difference.max() / abs(step_s))
