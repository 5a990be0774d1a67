"""Edge-by-edge loop model."""

import math
from dataclasses import dataclass

import numpy as np

from model import MeasurementError
from model.parameters import BANDS, CODES, TAPS

REFERENCE_PERIOD_S = 20e-9
# Four sub-steps a reference period give the same fb edges as sixteen times as many
# within 0.01 ps, because vctrl moves with a time constant of 15 ns or more.
SUBSTEP_S = REFERENCE_PERIOD_S / 4
NEWTON_STEPS = 8
REFINE_STEPS = 2


def divider_ratio(p, ext):
    """Divide ratio from the divider program and its range extension."""
    return 8 + (p & 7) if ext else 16 + (p & 15)


def in_window(reference_time, fb_times, window_s):
    """True when an fb edge lies strictly within window_s of the reference edge."""
    return any(abs(t - reference_time) < window_s for t in fb_times)


class EdgeLoop:
    """Filter, oscillator, divider phase and PFD, advanced from edge to edge.

    Times are in seconds. The oscillator phase counts divider output cycles, so an fb
    edge falls on every whole number. The divider and reference-buffer delays are
    constant in lock and fold into the phase and the reference time.
    """

    def __init__(self, parameters, band=0, code=0, ratio=8, vctrl=0.0, c1_v=None,
                 phase=0.0, time_s=0.0):
        self.parameters = parameters
        self.series_tau = parameters.r_ohm * parameters.c1_f * parameters.c2_f \
            / (parameters.c1_f + parameters.c2_f)
        self.time = float(time_s)
        self.vctrl = float(vctrl)
        self.c1_v = float(vctrl if c1_v is None else c1_v)
        self.phase = float(phase)
        self.set_band(band)
        self.set_code(code)
        self.set_ratio(ratio)

        # controls
        self.oscillator_on = True
        self.preset_tap = None
        self.pump_enabled = True
        self.pfd_reset = False

        # PFD flip-flops and pump switches
        self.up = False
        self.dn = False
        self.up_time = None
        self.fb_time = None
        self.clear_at = None
        self.up_on = False
        self.dn_on = False
        self.up_off_at = None
        self.dn_off_at = None
        self.pairs = []
        self.fb_edges = []
        self.ref_edges = []

    # Controls

    def set_band(self, band):
        if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
            raise MeasurementError(f"band must be 0 to {BANDS - 1}, got {band!r}")
        self.band = int(band)

    def set_code(self, code):
        if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
            raise MeasurementError(f"pump code must be 0 to {CODES - 1}, got {code!r}")
        self.code = int(code)

    def set_ratio(self, ratio):
        if not (isinstance(ratio, (int, np.integer)) and 8 <= ratio <= 31):
            raise MeasurementError(f"divider ratio must be 8 to 31, got {ratio!r}")
        self.ratio = int(ratio)

    def set_preset(self, tap):
        """Drive vctrl and C1 towards ladder tap 0, 1 or 2, or release them with None."""
        if tap is not None and tap not in range(len(TAPS)):
            raise MeasurementError(f"preset tap must be 0, 1 or 2, got {tap!r}")
        self.preset_tap = tap

    def set_pfd_reset(self, held):
        self.pfd_reset = bool(held)
        if self.pfd_reset:
            self.up = self.dn = self.up_on = self.dn_on = False
            self.up_off_at = self.dn_off_at = self.clear_at = None

    # Oscillator

    def frequency(self, vctrl):
        """Oscillator frequency, continued along the end slopes outside the ladder taps."""
        p = self.parameters
        low, high = p.ladder_v[0], p.ladder_v[-1]
        v = min(max(vctrl, 0.0), p.vdd)
        if v < low:
            f = p.frequency(self.band, low) + p.kvco(self.band, low) * (v - low)
            floor = 0.1 * p.frequency(self.band, low)
        elif v > high:
            f = p.frequency(self.band, high) + p.kvco(self.band, high) * (v - high)
            floor = 0.1 * p.frequency(self.band, low)
        else:
            return p.frequency(self.band, v)
        # the starving floor current keeps the ring running at the lowest vctrl
        return max(f, floor)

    def rate(self, vctrl):
        """Phase rate in divider output cycles a second."""
        return self.frequency(vctrl) / self.ratio if self.oscillator_on else 0.0

    # Filter

    def pump_current(self):
        if self.preset_tap is not None or self.pfd_reset or not self.pump_enabled or self.code == 0:
            return 0.0
        return self.parameters.icp(self.code) * (int(self.up_on) - int(self.dn_on))

    def filter_at(self, dt, current):
        """vctrl and the C1 node after dt with a constant pump current."""
        p = self.parameters
        if self.preset_tap is not None:
            tap = p.ladder_v[self.preset_tap]
            decay = math.exp(-dt / p.preset_tau_s)
            return tap + (self.vctrl - tap) * decay, tap + (self.c1_v - tap) * decay

        total = p.c1_f + p.c2_f
        charge = p.c1_f * self.c1_v + p.c2_f * self.vctrl + current * dt
        settled = current * self.series_tau / p.c2_f
        difference = settled + (self.vctrl - self.c1_v - settled) * math.exp(-dt / self.series_tau)
        mean = charge / total
        vctrl = mean + difference * p.c1_f / total
        c1_v = mean - difference * p.c2_f / total

        # the pump cannot drive vctrl past the rails
        vctrl = min(max(vctrl, 0.0), p.vdd)
        return vctrl, c1_v

    # Time steps

    def _next_internal_event(self):
        times = [t for t in (self.clear_at, self.up_off_at, self.dn_off_at) if t is not None]
        return min(times) if times else math.inf

    def _evolve(self, end):
        """Advance to end with a constant current; stop early at an fb edge and return True."""
        dt = end - self.time
        if dt <= 0:
            return False
        current = self.pump_current()
        r0 = self.rate(self.vctrl)
        rm = self.rate(self.filter_at(0.5 * dt, current)[0])
        vctrl, c1_v = self.filter_at(dt, current)
        r1 = self.rate(vctrl)
        advance = dt * (r0 + 4 * rm + r1) / 6
        target = math.floor(self.phase) + 1
        needed = target - self.phase

        if advance < needed:
            self.vctrl, self.c1_v = vctrl, c1_v
            self.phase += advance
            self.time = end
            return False

        # Rate as the parabola through the three samples; solve its integral for the edge
        a = r0
        b = (-3 * r0 + 4 * rm - r1) / dt
        c = (2 * r0 - 4 * rm + 2 * r1) / dt ** 2
        tau = min(dt, needed / max(r0, 1e-30))
        for _ in range(NEWTON_STEPS):
            value = a * tau + b * tau ** 2 / 2 + c * tau ** 3 / 3 - needed
            slope = a + b * tau + c * tau ** 2
            if slope <= 0:
                break
            tau = min(max(tau - value / slope, 0.0), dt)

        # Refine with Simpson over the part of the step up to the edge
        for _ in range(REFINE_STEPS):
            middle = self.rate(self.filter_at(0.5 * tau, current)[0])
            end_rate = self.rate(self.filter_at(tau, current)[0])
            value = tau * (r0 + 4 * middle + end_rate) / 6 - needed
            if end_rate <= 0:
                break
            tau = min(max(tau - value / end_rate, 0.0), dt)
        self.vctrl, self.c1_v = self.filter_at(tau, current)
        self.phase = float(target)
        self.time += tau
        return True

    def _internal_events(self):
        t = self.time
        if self.clear_at is not None and self.clear_at <= t:
            self.clear_at = None
            self.up = self.dn = False
        if self.up_off_at is not None and self.up_off_at <= t:
            self.up_off_at = None
            self.up_on = self.up
        if self.dn_off_at is not None and self.dn_off_at <= t:
            self.dn_off_at = None
            self.dn_on = self.dn

    def run_until(self, stop):
        """Advance to stop, or to the next fb edge before it; return that edge's time or None."""
        while self.time < stop:
            end = min(stop, self._next_internal_event(), self.time + SUBSTEP_S)
            if self._evolve(end):
                self._internal_events()
                self._fb_edge()
                return self.time
            self._internal_events()
        return None

    def run_to(self, stop):
        """Advance to stop and return every fb edge on the way."""
        edges = []
        while True:
            edge = self.run_until(stop)
            if edge is None:
                return edges
            edges.append(edge)

    # PFD

    def _pair_done(self, second):
        """Both flip-flops are set: clear them after the reset pulse, stretching one pump pulse.

        The static offset lengthens the dn pulse (or the up pulse when negative), so the
        net charge of a cycle is zero when fb lags the reference by the offset.
        """
        p = self.parameters
        offset = p.offset(self.code) if self.code else 0.0
        self.pairs.append((self.up_time, self.fb_time - self.up_time))
        self.clear_at = second + p.reset_pulse_s
        self.up_off_at = self.clear_at + max(0.0, -offset)
        self.dn_off_at = self.clear_at + max(0.0, offset)

    def _fb_edge(self):
        t = self.time
        self.fb_edges.append(t)
        if self.pfd_reset or self.dn or self.clear_at is not None:
            return
        self.dn = self.dn_on = True
        self.dn_off_at = None
        self.fb_time = t
        if self.up:
            self._pair_done(t)

    def reference_edge(self, t):
        """Reference edge at t; every fb edge before it must have been taken with run_until."""
        if self.run_until(t) is not None or self.time != t:
            raise MeasurementError("an fb edge precedes the reference edge: advance with run_until first")
        self.ref_edges.append(t)
        if self.pfd_reset or self.up or self.clear_at is not None:
            return
        self.up = self.up_on = True
        self.up_off_at = None
        self.up_time = t
        if self.dn:
            self._pair_done(t)


@dataclass
class LoopRun:
    """Per-cycle result of a closed-loop run: each paired reference edge and fb minus ref."""

    reference_times: np.ndarray
    errors: np.ndarray
    vctrl: np.ndarray
    loop: EdgeLoop


def closed_loop(parameters, band, code, n, stop_s, step_s=0.0, step_time_s=0.0,
                vctrl=None, c1_v=None, start_error_s=None, reference_edges=None):
    """Run the closed loop at a band and pump code from a start state.

    The start state is vctrl and the C1 node (both default to the lock voltage of the
    band at N times the reference) and the error of the first fb edge against the first
    reference edge (default the static offset at the code). From step_time_s on, every
    reference edge arrives step_s earlier. reference_edges, when given, replaces the
    evenly spaced reference edges.
    """
    if not isinstance(n, (int, np.integer)) or not 8 <= n <= 31:
        raise MeasurementError(f"N must be 8 to 31, got {n!r}")
    if isinstance(code, (int, np.integer)) and code == 0:
        raise MeasurementError("pump code 0 delivers no charge, so the loop cannot be closed")
    if not (math.isfinite(stop_s) and stop_s > 0):
        raise MeasurementError(f"stop time must be positive and finite, got {stop_s!r}")
    loop = EdgeLoop(parameters, band=band, code=code, ratio=n)

    # Start state
    target = n / REFERENCE_PERIOD_S
    if vctrl is None:
        vctrl = parameters.lock_voltage(band, target)
        if vctrl is None:
            raise MeasurementError(f"band {band} does not reach {target / 1e6:.1f} MHz "
                                   "between the ladder taps")
    loop.vctrl = float(vctrl)
    loop.c1_v = float(vctrl if c1_v is None else c1_v)
    if start_error_s is None:
        start_error_s = parameters.offset(code)
    if abs(start_error_s) >= 0.5 * REFERENCE_PERIOD_S:
        raise MeasurementError("start error must be within half a reference period")

    # Reference edges, the first half a period in
    if reference_edges is None:
        count = int(math.floor(stop_s / REFERENCE_PERIOD_S))
        reference_edges = (np.arange(count) + 0.5) * REFERENCE_PERIOD_S
        reference_edges = np.where(reference_edges >= step_time_s, reference_edges - step_s,
                                   reference_edges)
    reference_edges = np.asarray(reference_edges, dtype=np.float64)
    if reference_edges.ndim != 1 or reference_edges.size == 0 or np.any(np.diff(reference_edges) <= 0):
        raise MeasurementError("reference edges must be a rising 1-D sequence")
    first = reference_edges[0]
    loop.phase = 1.0 - loop.rate(loop.vctrl) * (first + start_error_s)
    if not 0.0 <= loop.phase < 1.0:
        raise MeasurementError("the start state puts more than one fb edge before the first reference edge")

    # Edges
    levels = []
    for edge in reference_edges:
        loop.run_to(edge)
        loop.reference_edge(float(edge))
        levels.append(loop.vctrl)
    loop.run_to(reference_edges[-1] + 0.5 * REFERENCE_PERIOD_S)

    times = np.array([pair[0] for pair in loop.pairs])
    errors = np.array([pair[1] for pair in loop.pairs])
    return LoopRun(times, errors, np.array(levels), loop)
