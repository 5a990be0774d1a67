"""Transistor loop measurement tests."""

import numpy as np
import pytest

from model import MeasurementError, transistor_loop
from model.parameters import ModelParameters
from model.transistor_loop import (F_REF, correction_sign, count_error, divide_bits, drift_per_cycle,
                                   polynomial_root, reference_edges, settle_window, settled_at,
                                   tuning_polynomial)


def parameters(taps=(900e6, 1200e6, 1400e6)):
    rows = [[f * (1 + 0.05 * (band - 13)) for f in taps] for band in range(16)]
    up = [0.0] + [10e-6 * code for code in range(1, 16)]
    return ModelParameters(corner="tt", vdd=1.8, run="test", ladder_v=[0.45, 0.9, 1.35], band_freq_hz=rows,
                           pump_up_a=up, pump_dn_a=list(up), r_ohm=20e3, c1_f=22e-12, c2_f=0.8e-12,
                           static_offset_s=[None] * 3 + [17e-12] + [None] * 12, reset_pulse_s=205e-12,
                           window_s=1.2e-9, divider_delay_s=300e-12, refbuf_delay_s=60e-12, preset_tau_s=50e-9)


# Drift

def test_drift_of_a_ramp():
    errors = 5e-12 + 0.4e-12 * np.arange(30)
    assert drift_per_cycle(errors) == pytest.approx(0.4e-12)


def test_drift_reads_the_last_cycles_only():
    errors = np.concatenate([np.linspace(300e-12, 20e-12, 40), np.full(11, 17e-12)])
    assert drift_per_cycle(errors) == pytest.approx(0.0, abs=1e-20)


def test_drift_of_a_settling_loop_is_seen():
    errors = 17e-12 + 100e-12 * np.exp(-np.arange(60) / 20)
    assert drift_per_cycle(errors) < -0.05e-12


@pytest.mark.parametrize("errors", [np.zeros(10), [1.0, np.nan] * 8, np.zeros((11, 2))])
def test_drift_rejects_bad_errors(errors):
    with pytest.raises(MeasurementError):
        drift_per_cycle(errors)


# Correction sign

@pytest.mark.parametrize("charge, residual, expected", [
    (2e-15, 5e-12, 1),
    (-2e-15, -5e-12, 1),
    (-2e-15, 5e-12, 0),
    (2e-15, -5e-12, 0),
])
def test_correction_sign(charge, residual, expected):
    assert correction_sign(charge, residual) == expected


@pytest.mark.parametrize("charge, residual", [(0.0, 5e-12), (1e-15, 0.0), (np.nan, 1e-12), (1e-15, np.inf)])
def test_correction_sign_undecided(charge, residual):
    with pytest.raises(MeasurementError):
        correction_sign(charge, residual)


# Count

def output_edges(n, ppm=0.0, start=3.1e-9, cycles=12):
    period = 1 / (n * F_REF) / (1 + ppm * 1e-6)
    return start + np.arange(int(cycles * n) + 1) * period


@pytest.mark.parametrize("n", [12, 24])
def test_count_of_a_locked_output(n):
    assert count_error(output_edges(n), 5e-9, n) == 0


def test_count_of_a_window_on_an_edge():
    edges = output_edges(24)
    assert count_error(edges, edges[30], 24) == 0


def test_count_of_a_divider_one_short():
    assert count_error(output_edges(23), 5e-9, 24) == -10


def test_count_of_a_slightly_fast_output():
    assert count_error(output_edges(24, ppm=150), 5e-9, 24) == 0


def test_count_rejects_a_short_record():
    with pytest.raises(MeasurementError):
        count_error(output_edges(24, cycles=5), 5e-9, 24)


def test_count_rejects_unordered_edges():
    with pytest.raises(MeasurementError):
        count_error(output_edges(24)[::-1], 5e-9, 24)


# Divider controls and reference edges

@pytest.mark.parametrize("n, expected", [
    (24, {"p3": 1, "p2": 0, "p1": 0, "p0": 0, "ext": 0}),
    (16, {"p3": 0, "p2": 0, "p1": 0, "p0": 0, "ext": 0}),
    (12, {"p3": 0, "p2": 1, "p1": 0, "p0": 0, "ext": 1}),
    (31, {"p3": 1, "p2": 1, "p1": 1, "p0": 1, "ext": 0}),
])
def test_divide_bits(n, expected):
    assert divide_bits(n) == expected


@pytest.mark.parametrize("n", [7, 32, 12.5])
def test_divide_bits_out_of_range(n):
    with pytest.raises(MeasurementError):
        divide_bits(n)


def test_reference_step_moves_later_edges_earlier():
    edges = reference_edges(5e-9, 10, step_at=5e-9 + 4.5 / F_REF)
    steps = np.diff(edges)
    assert steps[:4] == pytest.approx([1 / F_REF] * 4)
    assert steps[4] == pytest.approx(1 / F_REF - transistor_loop.STEP_S)
    assert steps[5:] == pytest.approx([1 / F_REF] * 5)


# Tuning refinement

def test_tuning_passes_through_both_points():
    params = parameters()
    points = [(0.9, 1.23e9), (0.97, 1.26e9)]
    c0, c1, c2 = tuning_polynomial(params, 13, points)
    for v, f in points:
        assert c0 + c1 * v + c2 * v * v == pytest.approx(f, rel=1e-12)


def test_tuning_keeps_the_model_curvature():
    params = parameters()
    x = np.array(params.ladder_v)
    curvature = np.polyfit(x, params.band_freq_hz[13], 2)[0]
    assert tuning_polynomial(params, 13, [(0.9, 1.2e9), (1.0, 1.25e9)])[2] == pytest.approx(curvature)


def test_tuning_of_an_exact_model_is_unchanged():
    params = parameters()
    points = [(v, params.frequency(13, v)) for v in (0.8, 0.95)]
    fitted = tuning_polynomial(params, 13, points)
    assert fitted == pytest.approx(np.polyfit(params.ladder_v, params.band_freq_hz[13], 2)[::-1], rel=1e-9)


def test_tuning_rejects_one_point_twice():
    with pytest.raises(MeasurementError):
        tuning_polynomial(parameters(), 13, [(0.9, 1.2e9), (0.9, 1.21e9)])


def test_root_nearest_the_guess():
    c = (1.0e9 - 0.1e9 * 0.9, 0.1e9, 0.0)
    assert polynomial_root(c, 1.0e9, 0.5) == pytest.approx(0.9)
    c = (0.0, 0.0, 1.0)
    assert polynomial_root(c, 4.0, 1.5) == pytest.approx(2.0)
    assert polynomial_root(c, 4.0, -1.0) == pytest.approx(-2.0)


def test_root_of_an_unreachable_frequency():
    with pytest.raises(MeasurementError):
        polynomial_root((1.0, 0.0, 1.0), 0.5, 0.0)


# Settling window

PS = 1e-12


def ramp_then_flat(ramp_cycles, total):
    """1 ps a cycle up to edge ramp_cycles, then flat."""
    return np.minimum(np.arange(total + 1), ramp_cycles) * PS


def test_window_of_a_steady_loop_closes_at_once():
    close = settle_window(np.full(30, 17 * PS), 100)
    assert (close.edge, close.settled) == (10, True)
    assert close.drift == pytest.approx(0.0, abs=1e-20)


def test_window_closes_once_the_ramp_has_left_both_halves():
    # The whole window drifts 0.127 ps a cycle at edge 38, but its first half still 0.371
    close = settle_window(ramp_then_flat(30, 60), 100)
    assert (close.edge, close.settled) == (39, True)
    assert close.drift == pytest.approx(5 / 110 * PS)


def test_window_that_never_settles_stops_at_its_count():
    close = settle_window(np.arange(61) * PS, 40)
    assert (close.edge, close.settled) == (40, False)
    assert close.drift == pytest.approx(1 * PS)


def test_window_stays_open_while_the_record_is_short():
    assert settle_window(np.arange(30) * PS, 40) is None
    assert settle_window(np.full(8, 1 * PS), 40) is None


def test_turning_point_of_an_overshoot_is_not_settled():
    errors = -0.05 * (np.arange(26) - 20.0) ** 2 * PS
    assert drift_per_cycle(errors) == pytest.approx(0.0, abs=1e-20)
    assert not settled_at(errors)


def test_window_starts_looking_from_the_first_edge_given():
    close = settle_window(np.full(30, 17 * PS), 100, first=20)
    assert close.edge == 20


@pytest.mark.parametrize("errors, max_cycles, limit", [
    ([1.0, np.nan] * 8, 40, 0.2 * PS),
    (np.zeros((12, 2)), 40, 0.2 * PS),
    (np.zeros(20), 5, 0.2 * PS),
    (np.zeros(20), 40.5, 0.2 * PS),
    (np.zeros(20), 40, -0.2 * PS),
])
def test_window_rejects_garbled_input(errors, max_cycles, limit):
    with pytest.raises(MeasurementError):
        settle_window(errors, max_cycles, limit)
