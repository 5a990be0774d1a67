"""Edge, duty-cycle and frequency tests."""

import numpy as np
import pytest

from model import MeasurementError
from model.waveform import (crossings, cycle_duties, duty_cycle, duty_settling_time,
                            frequency, paired_reference_edges, phase_errors)

VDD = 1.8


def trapezoid(frequency_hz, duty_pct, cycles, edge_s=30e-12, step_s=3.7e-12, delay_s=0.2e-9):
    """Clock with linear edges, high for duty_pct of the period at VDD/2."""
    period = 1.0 / frequency_hz
    t = np.arange(0.0, delay_s + cycles * period, step_s)
    phase = np.mod(t - delay_s, period)
    high = duty_pct / 100.0 * period
    rise = np.clip((phase + edge_s / 2) / edge_s, 0.0, 1.0)
    fall = np.clip((phase - high + edge_s / 2) / edge_s, 0.0, 1.0)
    wrap = np.clip((phase - period + edge_s / 2) / edge_s, 0.0, 1.0)
    v = VDD * (rise - fall + wrap)
    v[t < delay_s - edge_s / 2] = 0.0
    return t, v


# crossings

def test_crossings_interpolate_each_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
    np.testing.assert_allclose(crossings(t, v, 0.25, "rise"), [0.25, 3.5])
    np.testing.assert_allclose(crossings(t, v, 0.25, "fall"), [2.75])
    np.testing.assert_allclose(crossings(t, v, 0.25, "both"), [0.25, 2.75, 3.5])


def test_crossings_of_a_touch_are_none():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert crossings(t, v, 1.0, "both").size == 0


@pytest.mark.parametrize("arguments", [
    (np.arange(4.0), np.array([0.0, 1.0, np.nan, 0.0]), 0.5, "rise"),
    (np.arange(4.0), np.arange(3.0), 0.5, "rise"),
    (np.array([0.0, 2.0, 1.0]), np.arange(3.0), 0.5, "rise"),
    (np.arange(4.0), np.arange(4.0), 0.5, "up"),
    (np.arange(4.0), np.arange(4.0), np.nan, "rise"),
], ids=["nan", "lengths", "backwards", "direction", "level"])
def test_crossings_reject_bad_input(arguments):
    with pytest.raises(MeasurementError):
        crossings(*arguments)


# duty cycle

@pytest.mark.parametrize("duty", [43.0, 57.0, 50.0])
def test_duty_of_1200_mhz_clock(duty):
    t, v = trapezoid(1.2e9, duty, 12)
    assert duty_cycle(t, v, VDD / 2) == pytest.approx(duty, abs=0.05)


def test_duty_of_inverted_clock_is_complement():
    t, v = trapezoid(1.2e9, 43.0, 12)
    assert duty_cycle(t, VDD - v, VDD / 2) == pytest.approx(57.0, abs=0.05)


def test_duty_depends_on_level_for_slow_edges():
    t, v = trapezoid(600e6, 50.0, 8, edge_s=200e-12, step_s=1e-12)
    # a 10% higher threshold shortens the high time by 0.1 of each 200 ps edge
    expected = 50.0 - 100.0 * 2 * 0.1 * 200e-12 * 600e6
    assert duty_cycle(t, v, 0.6 * VDD) == pytest.approx(expected, abs=0.05)


def test_duty_inside_window_only():
    first_t, first_v = trapezoid(1.2e9, 42.0, 10)
    second_t, second_v = trapezoid(1.2e9, 58.0, 10)
    t = np.concatenate([first_t, first_t[-1] + 3.7e-12 + second_t])
    v = np.concatenate([first_v, second_v])
    middle = first_t[-1]
    assert duty_cycle(t, v, VDD / 2, stop=middle) == pytest.approx(42.0, abs=0.05)
    assert duty_cycle(t, v, VDD / 2, start=middle) == pytest.approx(58.0, abs=0.05)


def test_duty_needs_three_periods():
    t, v = trapezoid(1.2e9, 43.0, 3.5)
    assert duty_cycle(t, v, VDD / 2) == pytest.approx(43.0, abs=0.05)
    t, v = trapezoid(1.2e9, 43.0, 2.9)
    with pytest.raises(MeasurementError, match="3 whole periods"):
        duty_cycle(t, v, VDD / 2)


def test_duty_of_flat_signal_raises():
    t = np.linspace(0, 1e-8, 100)
    with pytest.raises(MeasurementError, match="found 0"):
        duty_cycle(t, np.full(100, VDD), VDD / 2)


def test_duty_of_empty_window_raises():
    t, v = trapezoid(1.2e9, 43.0, 12)
    with pytest.raises(MeasurementError, match="empty measurement window"):
        duty_cycle(t, v, VDD / 2, start=5e-9, stop=4e-9)


# frequency

def test_frequency_of_sine():
    f = 1.234567e9
    t = np.arange(0.0, 20e-9, 1e-12)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f * t + 0.3)
    assert frequency(t, v, 0.9) == pytest.approx(f, rel=1e-6)


def test_frequency_of_clock_in_window():
    t, v = trapezoid(600e6, 50.0, 20)
    assert frequency(t, v, VDD / 2, start=5e-9, stop=25e-9) == pytest.approx(600e6, rel=1e-6)


def test_frequency_needs_two_periods():
    t, v = trapezoid(1.2e9, 50.0, 12)
    with pytest.raises(MeasurementError, match="2 whole periods"):
        frequency(t, v, VDD / 2, start=1e-9, stop=2.5e-9)


# phase errors

REFERENCE = 10e-9 + 20e-9 * np.arange(30)


@pytest.mark.parametrize("offset", [150e-12, -150e-12], ids=["lagging", "leading"])
def test_phase_error_sign(offset):
    np.testing.assert_allclose(phase_errors(REFERENCE, REFERENCE + offset), offset, atol=1e-18)


def test_phase_error_follows_each_edge():
    offsets = 1e-12 * np.linspace(-400, 300, REFERENCE.size) * (-1) ** np.arange(REFERENCE.size)
    errors = phase_errors(REFERENCE, REFERENCE + offsets)
    np.testing.assert_allclose(errors, offsets, atol=1e-18)
    np.testing.assert_allclose(phase_errors(REFERENCE, REFERENCE - offsets), -offsets, atol=1e-18)


def test_phase_error_ignores_extra_feedback_edges():
    feedback = np.concatenate([[REFERENCE[0] - 19.8e-9], REFERENCE + 200e-12,
                               [REFERENCE[-1] + 20.2e-9]])
    np.testing.assert_allclose(phase_errors(REFERENCE, feedback), 200e-12, atol=1e-18)


def test_phase_error_without_partner_raises():
    feedback = np.delete(REFERENCE + 100e-12, 12)
    with pytest.raises(MeasurementError, match="first at 2.5e-07"):
        phase_errors(REFERENCE, feedback)


def test_paired_edges_trim_record_ends():
    feedback = REFERENCE[3:-2] + 2e-9
    kept = paired_reference_edges(REFERENCE, feedback)
    np.testing.assert_array_equal(kept, REFERENCE[3:-2])
    np.testing.assert_allclose(phase_errors(kept, feedback), 2e-9, atol=1e-18)
    with pytest.raises(MeasurementError):
        phase_errors(REFERENCE, feedback)


@pytest.mark.parametrize("reference, feedback", [
    (REFERENCE[:1], REFERENCE),
    (REFERENCE, REFERENCE[:0]),
    (REFERENCE[::-1], REFERENCE),
    (np.append(REFERENCE, np.nan), REFERENCE),
], ids=["one_reference", "no_feedback", "unsorted", "nan"])
def test_phase_error_bad_edges_raise(reference, feedback):
    with pytest.raises(MeasurementError):
        phase_errors(reference, feedback)


# duty settling

def settling_clock(period_s, start_pct, final_pct, tau_s, cycles, edge_s=30e-12, step_s=2e-12):
    """Clock with linear edges whose duty moves from start_pct to final_pct with time constant tau_s.

    The record starts half a period before the first rising edge at t = 0, and
    period k, from k times period_s, has the duty of the exponential at its start.
    """
    t = np.arange(-0.5 * period_s, cycles * period_s, step_s)
    start = np.floor(t / period_s) * period_s
    duty = final_pct + (start_pct - final_pct) * np.exp(-np.maximum(start, 0.0) / tau_s)
    high = duty / 100.0 * period_s
    phase = t - start
    rise = np.clip(phase / edge_s + 0.5, 0.0, 1.0)
    fall = np.clip((phase - high) / edge_s + 0.5, 0.0, 1.0)
    wrap = np.clip((phase - period_s) / edge_s + 0.5, 0.0, 1.0)
    v = VDD * (rise - fall + wrap)
    v[t < -edge_s / 2] = 0.0
    return t, v


def test_cycle_duties_follow_each_period():
    t, v = settling_clock(1e-9, 40.0, 50.0, 5e-9, 20)
    starts, duty = cycle_duties(t, v, VDD / 2)
    expected = 50.0 - 10.0 * np.exp(-np.arange(19) * 1e-9 / 5e-9)
    assert starts.size == 19
    assert np.allclose(starts, np.arange(19) * 1e-9, atol=1e-15)
    assert np.allclose(duty, expected, atol=0.01)


def test_settling_time_of_exponential_duty():
    period, tau = 1.6667e-9, 40e-9
    t, v = settling_clock(period, 40.0, 50.0, tau, 300)
    settle, final = duty_settling_time(t, v, VDD / 2, 0.5)

    # 10% decays to 0.5% after tau ln 20, rounded up to the next period start
    expected = tau * np.log(20.0) + 0.5 * period
    assert final == pytest.approx(50.0, abs=0.01)
    assert expected <= settle <= expected + period


def test_settling_time_of_settled_clock_is_zero():
    t, v = settling_clock(1e-9, 45.0, 45.0, 1e-9, 30)
    settle, final = duty_settling_time(t, v, VDD / 2, 0.5)
    assert settle == pytest.approx(0.5e-9, abs=1e-15)
    assert final == pytest.approx(45.0, abs=0.01)


def test_unsettled_clock_raises():
    t, v = settling_clock(1e-9, 40.0, 50.0, 10e-9, 12)
    with pytest.raises(MeasurementError, match="still outside"):
        duty_settling_time(t, v, VDD / 2, 0.5)


def test_settling_needs_enough_periods():
    t, v = settling_clock(1e-9, 50.0, 50.0, 1e-9, 5)
    with pytest.raises(MeasurementError, match="whole periods"):
        duty_settling_time(t, v, VDD / 2, 0.5)
