"""Edge model tests."""

import dataclasses
import json
import os

import numpy as np
import pytest

from model import MeasurementError
from model import edge_model
from model.edge_model import EdgeLoop, closed_loop, divider_ratio, in_window
from model.loop_model import LoopParameters, phase_step_response
from model.parameters import ModelParameters

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
STEP = 50e-12
STEP_TIME = 1e-6


@pytest.fixture(scope="module")
def tt():
    return ModelParameters.load(os.path.join(CASES, "model_tt.json"))


def scaled_pump(parameters, factor):
    return dataclasses.replace(parameters,
                               pump_up_a=[i * factor for i in parameters.pump_up_a],
                               pump_dn_a=[i * factor for i in parameters.pump_dn_a])


class FlippedPump(ModelParameters):
    """Pump with up and down swapped."""

    def icp(self, code):
        return -super().icp(code)


def step_difference(parameters, linear, band, code, n):
    """Largest and rms |edge - linear| after a reference step, in percent of the step."""
    run = closed_loop(parameters, band, code, n, stop_s=STEP_TIME + 3e-6, step_s=STEP,
                      step_time_s=STEP_TIME)
    after = run.reference_times >= STEP_TIME
    times = run.reference_times[after] - run.reference_times[after][0]
    errors = run.errors[after] - parameters.offset(code)

    # The pump acts at the edge that measures the error, so compare with no sampling delay
    vctrl = linear.lock_voltage(band, n * 50e6)
    loop = LoopParameters(kvco_hz_per_v=linear.kvco(band, vctrl), icp_a=linear.icp(code),
                          r_ohm=linear.r_ohm, c1_f=linear.c1_f, c2_f=linear.c2_f, n=n, delay_s=0.0)
    difference = 100 * np.abs(errors - phase_step_response(loop, STEP, times)) / STEP
    return difference.max(), float(np.sqrt(np.mean(difference ** 2)))


# Helpers

def test_divider_ratio_follows_program_and_extension():
    assert divider_ratio(0, 1) == 8
    assert [divider_ratio(n - 8, 1) for n in range(12, 16)] == [12, 13, 14, 15]
    assert [divider_ratio(n - 16, 0) for n in range(16, 32)] == list(range(16, 32))


def test_window_is_strict_on_both_sides():
    assert in_window(100e-9, [100.5e-9], 0.8e-9)
    assert in_window(100e-9, [99.5e-9], 0.8e-9)
    assert not in_window(100e-9, [100.81e-9, 99.19e-9], 0.8e-9)
    assert not in_window(100e-9, [], 0.8e-9)


# Oscillator and filter

@pytest.mark.parametrize("band, vctrl, n", [(13, 0.897, 24), (9, 0.7, 12), (15, 1.3, 31)])
def test_free_running_period_follows_tuning_curve(tt, band, vctrl, n):
    loop = EdgeLoop(tt, band=band, code=3, ratio=n, vctrl=vctrl)
    loop.set_pfd_reset(True)
    edges = loop.run_to(2e-6)
    period = np.diff(edges)
    assert period == pytest.approx(n / tt.frequency(band, vctrl), rel=1e-9)


def test_preset_reaches_tap_with_its_time_constant(tt):
    loop = EdgeLoop(tt, band=13, vctrl=0.0, c1_v=1.8)
    loop.set_preset(2)
    loop.run_to(3 * tt.preset_tau_s)
    tap = tt.ladder_v[2]
    assert loop.vctrl == pytest.approx(tap - tap * np.exp(-3), abs=1e-9)
    assert loop.c1_v == pytest.approx(tap + (1.8 - tap) * np.exp(-3), abs=1e-9)


@pytest.mark.parametrize("lag", [300e-12, -300e-12])
def test_one_cycle_delivers_pump_current_times_error(tt, lag):
    code = 4
    loop = EdgeLoop(tt, band=13, code=code, ratio=24, vctrl=0.9)
    loop.oscillator_on = False
    start_charge = tt.c1_f * loop.c1_v + tt.c2_f * loop.vctrl

    # Place the fb edge by hand, since the oscillator is held
    edges = sorted([(100e-9, "ref"), (100e-9 + lag, "fb")])
    for time, kind in edges:
        loop.run_to(time)
        if kind == "ref":
            loop.reference_edge(time)
        else:
            loop._fb_edge()
    loop.run_to(200e-9)

    charge = tt.c1_f * loop.c1_v + tt.c2_f * loop.vctrl - start_charge
    expected = tt.icp(code) * (lag - tt.offset(code))
    assert charge == pytest.approx(expected, rel=1e-6)
    assert loop.pairs == [(100e-9, pytest.approx(lag))]


def test_substep_count_is_converged(tt):
    coarse = closed_loop(tt, 13, 3, 24, stop_s=2e-6, vctrl=0.85, start_error_s=2e-9)
    original = edge_model.SUBSTEP_S
    edge_model.SUBSTEP_S = original / 16
    try:
        fine = closed_loop(tt, 13, 3, 24, stop_s=2e-6, vctrl=0.85, start_error_s=2e-9)
    finally:
        edge_model.SUBSTEP_S = original
    assert np.max(np.abs(coarse.errors - fine.errors)) < 0.01e-12


# Closed loop

@pytest.mark.parametrize("code", [1, 3, 8])
def test_closed_loop_settles_to_static_offset(tt, code):
    run = closed_loop(tt, 13, code, 24, stop_s=12e-6, vctrl=0.6, start_error_s=-3e-9)
    assert abs(run.errors[0] + 3e-9) < 1e-12
    assert run.errors[-20:] == pytest.approx(tt.offset(code), abs=0.2e-12)
    assert run.vctrl[-1] == pytest.approx(tt.lock_voltage(13, 1200e6), abs=2e-3)


@pytest.mark.parametrize("band, code, n", [(13, 3, 24), (6, 3, 12)])
def test_small_step_agrees_with_linear_model(tt, band, code, n):
    largest, rms = step_difference(tt, tt, band, code, n)
    print(f"N = {n}: largest {largest:.2f}%, rms {rms:.2f}% of the step")

    # The first cycles run ahead of the linear model, from the kick of the pump on C2
    assert largest < 10
    assert rms < 3


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_pump_current_error_is_caught(tt, factor):
    largest, rms = step_difference(scaled_pump(tt, factor), tt, 13, 3, 24)
    print(f"pump x {factor}: largest {largest:.2f}%, rms {rms:.2f}% of the step")
    assert largest > 20
    assert rms > 6


def test_flipped_pump_diverges(tt):
    flipped = FlippedPump(**dataclasses.asdict(tt))
    run = closed_loop(flipped, 13, 3, 24, stop_s=3e-6, step_s=STEP, step_time_s=STEP_TIME)
    assert np.max(np.abs(run.errors[-50:])) > 1e-9


def test_reference_step_sign(tt):
    run = closed_loop(tt, 13, 3, 24, stop_s=1.5e-6, step_s=STEP, step_time_s=STEP_TIME)
    first_after = np.argmax(run.reference_times >= STEP_TIME)
    assert run.errors[first_after] - tt.offset(3) == pytest.approx(STEP, abs=0.1e-12)
    assert run.errors[first_after + 3] < run.errors[first_after]


# Bad input

def test_band_out_of_range(tt):
    with pytest.raises(MeasurementError):
        closed_loop(tt, 16, 3, 24, stop_s=1e-6)
    with pytest.raises(MeasurementError):
        EdgeLoop(tt, band=-1)


def test_code_zero_with_loop_closed(tt):
    with pytest.raises(MeasurementError):
        closed_loop(tt, 13, 0, 24, stop_s=1e-6)


def test_missing_band_map(tt):
    data = json.loads(tt.to_json())
    del data["band_freq_hz"]
    with pytest.raises(MeasurementError):
        ModelParameters.from_json(json.dumps(data))
    data["band_freq_hz"] = []
    with pytest.raises(MeasurementError):
        ModelParameters.from_json(json.dumps(data))


def test_band_that_cannot_hold_n(tt):
    with pytest.raises(MeasurementError):
        closed_loop(tt, 2, 3, 24, stop_s=1e-6)


def test_bad_stop_and_start(tt):
    with pytest.raises(MeasurementError):
        closed_loop(tt, 13, 3, 24, stop_s=-1e-6)
    with pytest.raises(MeasurementError):
        closed_loop(tt, 13, 3, 24, stop_s=1e-6, start_error_s=12e-9)
