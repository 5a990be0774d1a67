"""Loop model tests."""

import math

import numpy as np
import pytest

from model import MeasurementError
from model.loop_model import (LoopParameters, crossover, model_error_pct, open_loop,
                              pade_delay, phase_step_response)
from model.waveform import phase_errors

NOMINAL = LoopParameters(kvco_hz_per_v=240e6, icp_a=55e-6, r_ohm=20e3, c1_f=22e-12,
                         c2_f=0.8e-12, n=24)
STEP = 200e-12


def hand_crossover(kvco, icp, r, c1, c2, n, delay):
    """Solve |G| = 1 as a cubic in w**2 and sum the phase of each factor."""
    gain = icp * kvco / (n * (c1 + c2))
    series = c1 * c2 / (c1 + c2)
    # (gain*|1 + jwRC1|)**2 = w**4*|1 + jwRCs|**2 with x = w**2
    roots = np.roots([(r * series) ** 2, 1.0, -(gain * r * c1) ** 2, -gain ** 2])
    x = max(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0)
    omega = math.sqrt(x)
    margin = math.degrees(math.atan(omega * r * c1) - math.atan(omega * r * series)
                          - omega * delay)
    return omega / (2 * math.pi), margin


def euler_step_response(p, step_s, stop_s, dt_s):
    """Phase error of the averaged charge-pump loop, integrated with a pure delay."""
    steps = int(round(stop_s / dt_s)) + 1
    lag = int(round(p.delay_s / dt_s))
    error = np.zeros(steps)
    error[0] = step_s
    vctrl = 0.0
    vc1 = 0.0
    for k in range(steps - 1):
        delayed = error[k - lag] if k >= lag else 0.0
        pump = p.icp_a * p.f_ref_hz * delayed
        through_r = (vctrl - vc1) / p.r_ohm
        vctrl += dt_s * (pump - through_r) / p.c2_f
        vc1 += dt_s * through_r / p.c1_f
        error[k + 1] = error[k] - dt_s * p.kvco_hz_per_v * vctrl / (p.n * p.f_ref_hz)
    return np.arange(steps) * dt_s, error


# open loop and crossover

def test_crossover_matches_hand_calculation():
    bandwidth, margin = crossover(NOMINAL)
    expected_bandwidth, expected_margin = hand_crossover(240e6, 55e-6, 20e3, 22e-12, 0.8e-12,
                                                         24, 10e-9)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=1e-9)
    assert margin == pytest.approx(expected_margin, abs=1e-6)
    assert 1.6e6 < bandwidth < 1.8e6
    assert 58 < margin < 66


def test_open_loop_is_unity_at_crossover():
    bandwidth, margin = crossover(NOMINAL)
    gain = open_loop(NOMINAL, bandwidth)
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    assert 180 + math.degrees(np.angle(gain)) == pytest.approx(margin, abs=1e-6)


def test_delay_costs_phase_only():
    no_delay = LoopParameters(240e6, 55e-6, 20e3, 22e-12, 0.8e-12, 24, delay_s=0.0)
    bandwidth, margin = crossover(NOMINAL)
    bandwidth_without, margin_without = crossover(no_delay)
    assert bandwidth_without == pytest.approx(bandwidth, rel=1e-12)
    assert margin_without - margin == pytest.approx(360 * bandwidth * 10e-9, abs=1e-9)


def test_bandwidth_follows_pump_current():
    half = LoopParameters(240e6, 27.5e-6, 20e3, 22e-12, 0.8e-12, 24)
    double_n = LoopParameters(240e6, 55e-6, 20e3, 22e-12, 0.8e-12, 48)
    assert crossover(half)[0] == pytest.approx(crossover(double_n)[0], rel=1e-12)
    assert crossover(half)[0] < 0.6 * crossover(NOMINAL)[0]


def test_pade_delay_phase():
    numerator, denominator = pade_delay(10e-9)
    for f in (1e6, 10e6, 30e6):
        s = 2j * np.pi * f
        ratio = numerator(s) / denominator(s)
        assert abs(ratio) == pytest.approx(1.0, abs=1e-12)
        assert np.angle(ratio) == pytest.approx(-2 * np.pi * f * 10e-9, abs=1e-6)


@pytest.mark.parametrize("field, value", [("icp_a", 0.0), ("n", -24), ("delay_s", -1e-9),
                                          ("c1_f", float("nan")), ("r_ohm", "20k")])
def test_bad_parameters_raise(field, value):
    arguments = dict(kvco_hz_per_v=240e6, icp_a=55e-6, r_ohm=20e3, c1_f=22e-12, c2_f=0.8e-12,
                     n=24)
    arguments[field] = value
    with pytest.raises(MeasurementError, match=field):
        LoopParameters(**arguments)


# phase step response

def test_step_response_starts_at_step_and_settles():
    t = np.linspace(-0.1e-6, 4e-6, 4101)
    error = phase_step_response(NOMINAL, STEP, t)
    assert np.all(error[t < 0] == 0)
    assert error[t >= 0][0] == pytest.approx(STEP, rel=1e-9)
    # nothing moves until the delayed pump acts
    assert np.all(np.abs(error[(t >= 0) & (t < 9e-9)] - STEP) < 1e-3 * STEP)
    assert np.abs(error[t > 3e-6]).max() < 0.002 * STEP
    assert error.min() < -0.05 * STEP


def test_step_response_matches_delayed_euler_integration():
    t, expected = euler_step_response(NOMINAL, STEP, 1.5e-6, 0.02e-9)
    error = phase_step_response(NOMINAL, STEP, t)
    assert np.abs(error - expected).max() < 0.005 * STEP


def test_step_response_without_delay_matches_euler_integration():
    no_delay = LoopParameters(240e6, 55e-6, 20e3, 22e-12, 0.8e-12, 24, delay_s=0.0)
    t, expected = euler_step_response(no_delay, STEP, 1.5e-6, 0.02e-9)
    error = phase_step_response(no_delay, STEP, t)
    assert np.abs(error - expected).max() < 0.005 * STEP


def test_step_response_is_linear_in_step():
    t = np.linspace(0, 1e-6, 501)
    positive = phase_step_response(NOMINAL, STEP, t)
    negative = phase_step_response(NOMINAL, -0.5 * STEP, t)
    np.testing.assert_allclose(negative, -0.5 * positive, rtol=1e-12, atol=1e-24)


def test_step_sign_agrees_with_edge_measurement():
    period = 1 / NOMINAL.f_ref_hz
    reference = period * np.arange(-5, 6) - np.where(np.arange(-5, 6) >= 0, STEP, 0.0)
    feedback = period * np.arange(-5, 6)
    measured = phase_errors(reference, feedback)
    assert measured[5] == pytest.approx(STEP, rel=1e-6)
    assert measured[4] == pytest.approx(0.0, abs=1e-18)
    assert phase_step_response(NOMINAL, STEP, np.array([0.0]))[0] == pytest.approx(measured[5],
                                                                                  rel=1e-6)


def test_step_response_bad_input_raises():
    with pytest.raises(MeasurementError):
        phase_step_response(NOMINAL, STEP, np.array([0.0, np.nan]))
    with pytest.raises(MeasurementError):
        phase_step_response(NOMINAL, float("inf"), np.linspace(0, 1e-6, 10))
    with pytest.raises(MeasurementError, match="steps"):
        phase_step_response(NOMINAL, STEP, np.array([0.0, 1.0]))


# model agreement

def test_model_error_is_largest_difference():
    t_model = np.linspace(0, 1e-6, 1001)
    model = STEP * np.exp(-t_model / 0.2e-6)
    t_sim = np.linspace(0, 1e-6, 301)
    simulated = STEP * np.exp(-t_sim / 0.2e-6)
    early = simulated.copy()
    early[10] += 0.12 * STEP
    early[200] -= 0.05 * STEP
    late = simulated.copy()
    late[10] -= 0.05 * STEP
    late[200] += 0.12 * STEP
    for case in (early, late):
        assert model_error_pct(t_sim, case, t_model, model, STEP) == pytest.approx(12.0, abs=0.01)
    assert model_error_pct(t_sim, -early, t_model, -model, -STEP) == pytest.approx(12.0, abs=0.01)


def test_model_error_uses_overlap_only():
    t_model = np.linspace(0.2e-6, 0.8e-6, 61)
    model = np.full(61, STEP)
    t_sim = np.linspace(0, 1e-6, 101)
    simulated = np.full(101, STEP)
    simulated[t_sim < 0.15e-6] = 0.0
    simulated[t_sim > 0.85e-6] = 0.0
    simulated[50] = 0.9 * STEP
    assert model_error_pct(t_sim, simulated, t_model, model, STEP) == pytest.approx(10.0)


def test_model_error_interpolates_model():
    t_model = np.array([0.0, 1e-6])
    model = np.array([STEP, 0.0])
    t_sim = np.array([0.25e-6, 0.5e-6, 0.75e-6])
    simulated = np.array([0.75, 0.5, 0.25]) * STEP
    assert model_error_pct(t_sim, simulated, t_model, model, STEP) == pytest.approx(0.0,
                                                                                    abs=1e-9)


@pytest.mark.parametrize("case", ["zero_step", "no_overlap", "nan", "unsorted", "lengths"])
def test_model_error_bad_input_raises(case):
    t = np.linspace(0, 1e-6, 11)
    arguments = dict(t_sim=t, err_sim=np.zeros(11), t_model=t, err_model=np.zeros(11),
                     step_s=STEP)
    if case == "zero_step":
        arguments["step_s"] = 0.0
    elif case == "no_overlap":
        arguments["t_model"] = t + 2e-6
    elif case == "nan":
        arguments["err_sim"] = np.where(t > 0.5e-6, np.nan, 0.0)
    elif case == "unsorted":
        arguments["t_model"] = t[::-1]
    else:
        arguments["err_model"] = np.zeros(10)
    with pytest.raises(MeasurementError):
        model_error_pct(**arguments)


def test_numpy_scalar_parameters_match_floats():
    # Measured values arrive as numpy scalars from the loop bench
    scalars = LoopParameters(kvco_hz_per_v=np.float64(240e6), icp_a=np.float64(55e-6),
                             r_ohm=np.float64(20e3), c1_f=np.float64(22e-12),
                             c2_f=np.float64(0.8e-12), n=24)
    times = np.linspace(0, 1e-6, 51)
    assert np.allclose(phase_step_response(scalars, STEP, times),
                       phase_step_response(NOMINAL, STEP, times), rtol=0, atol=1e-16)
