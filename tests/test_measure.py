"""Block measurement fitting and parsing tests."""

import math

import numpy as np
import pytest

from model.measure import (BANDS, REF_PERIOD, SETTLE_BAND, SETTLE_BAND_BIT, SETTLE_START, SETTLE_VCTRL, TAPS,
                             BenchError, Segment, band_guesses, band_schedule, cycle_charges, fit_filter,
                             fit_time_constant, input_charge_capacitance, launch_delays, map_frequencies,
                             window_results,
                             pulse_overlap, pwl, segment_frequency, steps, table_column, window_edges,
                             zero_charge_lag)
from model import MeasurementError

VDD = 1.8


def edge_train(frequency, count, start=1e-9, alternate=0.0):
    """Rising edges at a frequency, with every second period longer by alternate (relative)."""
    periods = np.full(count, 1 / frequency)
    periods[1::2] *= 1 + alternate
    periods[0::2] *= 1 - alternate
    return start + np.concatenate([[0.0], np.cumsum(periods)])


# level sources

def test_steps_ramp_to_each_new_level():
    points = steps(0.0, [(1e-9, 1.8), (2e-9, 1.8), (3e-9, 0.0)], 0.1e-9)
    np.testing.assert_allclose(points, [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.8), (3e-9, 1.8), (3.1e-9, 0.0)])
    assert pwl(points[:2]) == "pwl(0.000000e+00 0 1.000000e-09 0)"


def test_steps_out_of_order_fail():
    with pytest.raises(MeasurementError):
        steps(0.0, [(2e-9, 1.8), (1e-9, 0.0)], 0.1e-9)


# band map

def test_band_guesses_are_linear_in_period_and_scaled_by_tap():
    guesses = band_guesses(300e6, 1500e6, 1.3)
    assert guesses.shape == (BANDS, len(TAPS))
    assert guesses[0, 0] == pytest.approx(300e6)
    assert guesses[15, 0] == pytest.approx(1500e6)
    assert 1 / guesses[8, 0] == pytest.approx((8 / 1500e6 + 7 / 300e6) / 15)
    np.testing.assert_allclose(guesses[:, 2] / guesses[:, 0], 1.3)
    np.testing.assert_allclose(guesses[:, 1] / guesses[:, 0], 1.15)


@pytest.mark.parametrize("arguments", [(1500e6, 300e6, 1.3), (300e6, 1500e6, 0.9), (0.0, 1500e6, 1.3)],
                         ids=["bands swapped", "tuning down", "zero"])
def test_band_guesses_reject_bad_sizing(arguments):
    with pytest.raises(MeasurementError):
        band_guesses(*arguments)


def test_band_schedule_holds_each_tap_through_a_sweep():
    guesses = band_guesses(300e6, 1500e6, 1.3)
    segments = band_schedule(guesses, start=1e-9)
    assert len(segments) == BANDS * len(TAPS)
    assert [s.band for s in segments[:3]] == [0, 1, 2]
    assert [(s.band, s.tap) for s in segments[15:18]] == [(15, 0), (15, 1), (14, 1)]
    assert {(s.band, s.tap) for s in segments} == {(b, t) for b in range(BANDS) for t in range(3)}
    settles = [s.measure_from - s.start for s in segments]
    assert settles[0] == pytest.approx(SETTLE_START)
    assert settles[16] == pytest.approx(SETTLE_VCTRL)
    assert settles[1] == pytest.approx(SETTLE_BAND)
    assert settles[2] == pytest.approx(SETTLE_BAND + SETTLE_BAND_BIT)
    assert settles[8] == pytest.approx(SETTLE_BAND + 3 * SETTLE_BAND_BIT)
    for before, after in zip(segments, segments[1:]):
        assert after.start == before.stop
    slow, fast = segments[0], segments[15]
    assert (slow.stop - slow.measure_from) / (fast.stop - fast.measure_from) == pytest.approx(5.0)


def test_band_schedule_in_a_given_order():
    guesses = band_guesses(300e6, 1500e6, 1.3)
    segments = band_schedule(guesses, start=1e-9, order=[(8, 0), (10, 0), (8, 2)])
    assert [(segment.band, segment.tap) for segment in segments] == [(8, 0), (10, 0), (8, 2)]
    assert segments[0].measure_from - segments[0].start == pytest.approx(SETTLE_START)
    assert segments[1].measure_from - segments[1].start == pytest.approx(SETTLE_BAND + SETTLE_BAND_BIT)
    assert segments[2].measure_from - segments[2].start == pytest.approx(SETTLE_VCTRL)
    assert segments[1].start == segments[0].stop
    waited = band_schedule(guesses, start=1e-9, order=[(8, 0), (10, 0), (8, 2)], least_settle=SETTLE_START)
    assert all(s.measure_from - s.start == pytest.approx(SETTLE_START) for s in waited)


@pytest.mark.parametrize("change", ["zero", "nan", "shape"])
def test_band_schedule_rejects_bad_guesses(change):
    guesses = band_guesses(300e6, 1500e6, 1.3)
    if change == "zero":
        guesses[3, 1] = 0.0
    elif change == "nan":
        guesses[7, 2] = np.nan
    else:
        guesses = guesses[:15]
    with pytest.raises(MeasurementError):
        band_schedule(guesses)


def test_segment_frequency_cancels_alternate_cycles():
    edges = edge_train(1.2e9, 40, alternate=0.002)
    frequency, difference = segment_frequency(edges, 1e-9, 1e-9 + 10 / 1.2e9)
    assert frequency == pytest.approx(1.2e9, rel=1e-9)
    assert difference < 1e-9


def test_segment_frequency_uses_the_window():
    edges = np.concatenate([edge_train(600e6, 20), edge_train(900e6, 20, start=40e-9)])
    assert segment_frequency(edges, 41e-9, 62e-9)[0] == pytest.approx(900e6, rel=1e-9)
    assert segment_frequency(edges, 0.5e-9, 30e-9)[0] == pytest.approx(600e6, rel=1e-9)


def test_segment_frequency_fails_on_a_drifting_segment():
    periods = 1 / 1e9 * (1 + 0.002 * np.arange(16))
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    with pytest.raises(MeasurementError, match="moved"):
        segment_frequency(edges, 0.0, edges[-1])


@pytest.mark.parametrize("edges, window", [
    (edge_train(1e9, 3), (0.0, 10e-9)),
    (np.array([1e-9, 3e-9, 2e-9, 4e-9, 5e-9, 6e-9]), (0.0, 10e-9)),
    (np.array([1e-9, np.nan, 3e-9, 4e-9, 5e-9, 6e-9]), (0.0, 10e-9)),
    (edge_train(1e9, 20), (30e-9, 40e-9)),
], ids=["too few periods", "out of order", "nan", "empty window"])
def test_segment_frequency_rejects_bad_edges(edges, window):
    with pytest.raises(MeasurementError):
        segment_frequency(edges, *window)


# band map with untrusted windows

def map_edges(frequencies, drift=None, short=None):
    """Edges and segments of a band map, each band at its own frequency for 20 ns at every tap.

    drift (band, tap) stretches each period of that window by 0.2% over the last, and short
    (band, tap) cuts that window to three periods.
    """
    edges, segments, time = [], [], 1e-9
    for tap in range(len(TAPS)):
        for band in range(BANDS):
            periods = np.full(40, 1 / frequencies[band])
            if (band, tap) == drift:
                periods *= 1 + 0.002 * np.arange(40)
            train = time + np.concatenate([[0.0], np.cumsum(periods)])
            stop = train[3] + 1e-12 if (band, tap) == short else train[-1] + 1e-12
            edges.append(train[:-1])
            segments.append(Segment(band, tap, time, time + 1e-12, stop))
            time = train[-1]
    return np.concatenate(edges), segments


def test_map_frequencies_of_a_clean_map():
    frequencies = 300e6 * 1.1 ** np.arange(BANDS)
    edges, segments = map_edges(frequencies)
    freqs, worst, problems = map_frequencies(zip(segments, window_results(edges, segments)))
    np.testing.assert_allclose(np.array(freqs)[:, 1], frequencies, rtol=1e-9)
    assert worst < 1e-9
    assert problems == []


def test_map_frequencies_keep_a_drifting_window_as_a_problem():
    frequencies = 300e6 * 1.1 ** np.arange(BANDS)
    edges, segments = map_edges(frequencies, drift=(1, 0))
    freqs, worst, problems = map_frequencies(zip(segments, window_results(edges, segments)))
    assert freqs[1][0] < frequencies[1]
    assert freqs[2][0] == pytest.approx(frequencies[2], rel=1e-9)
    assert worst > 5e-4
    assert len(problems) == 1 and problems[0].startswith("band 1 at vlo: the frequency moved")


def test_map_frequencies_measure_a_short_window_in_pairs():
    frequencies = 300e6 * 1.1 ** np.arange(BANDS)
    edges, segments = map_edges(frequencies, short=(8, 2))
    freqs, _, problems = map_frequencies(zip(segments, window_results(edges, segments)))
    assert freqs[8][2] == pytest.approx(frequencies[8], rel=1e-9)
    assert len(problems) == 1 and problems[0].startswith("band 8 at vhi: 2 periods")


def test_map_frequencies_fail_without_two_periods():
    frequencies = 300e6 * 1.1 ** np.arange(BANDS)
    edges, segments = map_edges(frequencies)
    segments[5] = Segment(5, 0, segments[5].start, segments[5].start + 1e-12, segments[5].start + 1.5 / frequencies[5])
    results = window_results(edges, segments)
    assert results[5] is None
    with pytest.raises(BenchError, match="band 5 at vlo"):
        map_frequencies(zip(segments, results))


def test_input_charge_capacitance_from_step_charge():
    guesses = band_guesses(300e6, 1500e6, 1.3)
    segments = band_schedule(guesses, start=1e-9)
    taps = [0.45, 0.9, 1.35]
    time = np.linspace(0, segments[-1].stop, 200001)
    current = np.zeros_like(time)
    for step, capacitance in ((segments[16].start, 30e-15), (segments[32].start, 20e-15)):
        inside = (time >= step) & (time < step + 0.2e-9)
        current[inside] = -capacitance * 0.45 / 0.2e-9
    found = input_charge_capacitance({"time": time, "i(vctrl)": current}, segments, taps)
    assert found["vlo_vmid"] == pytest.approx(30e-15, rel=0.01)
    assert found["vmid_vhi"] == pytest.approx(20e-15, rel=0.01)


def test_input_charge_capacitance_needs_its_vectors():
    segments = band_schedule(band_guesses(300e6, 1500e6, 1.3))
    with pytest.raises(BenchError):
        input_charge_capacitance({"time": np.arange(3.0)}, segments, [0.45, 0.9, 1.35])


# filter

def filter_admittance(omega, r, c1, c2):
    s = 1j * omega
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_fit_filter_known_values():
    omega = 2 * np.pi * np.logspace(4, 9, 101)
    r, c1, c2 = fit_filter(omega, filter_admittance(omega, 17e3, 25e-12, 0.7e-12))
    assert r == pytest.approx(17e3, rel=1e-4)
    assert c1 == pytest.approx(25e-12, rel=1e-4)
    assert c2 == pytest.approx(0.7e-12, rel=1e-4)


def test_fit_filter_rejects_a_plain_resistor():
    omega = 2 * np.pi * np.logspace(4, 9, 101)
    with pytest.raises(MeasurementError):
        fit_filter(omega, np.full(omega.shape, 1 / 20e3, dtype=complex))


@pytest.mark.parametrize("case", ["nan", "shape", "short"])
def test_fit_filter_rejects_garbled_data(case):
    omega = 2 * np.pi * np.logspace(4, 9, 41)
    admittance = filter_admittance(omega, 20e3, 22e-12, 0.8e-12)
    if case == "nan":
        admittance[5] = np.nan
    elif case == "shape":
        admittance = admittance[:-1]
    else:
        omega, admittance = omega[:4], admittance[:4]
    with pytest.raises(MeasurementError):
        fit_filter(omega, admittance)


# static offset

def test_cycle_charges_integrate_each_period():
    edges = 5e-9 + np.arange(3) * REF_PERIOD
    time = np.linspace(0, 70e-9, 70001)
    current = np.zeros_like(time)
    for edge, amplitude in zip(edges, (30e-6, -10e-6, 0.0)):
        current[(time >= edge) & (time < edge + 0.1e-9)] = amplitude
    charges = cycle_charges(time, current, edges)
    np.testing.assert_allclose(charges, [3e-15, -1e-15, 0.0], atol=2e-18)


def test_cycle_charges_need_samples():
    with pytest.raises(MeasurementError):
        cycle_charges(np.array([0.0, 1e-9]), np.zeros(2), np.array([50e-9]))


def pump_charge(lag, up=30e-6, dn=31e-6, reset=200e-12, extra=-1.5e-15):
    """Net charge of one cycle for a lag of fb behind ref, with a fixed extra charge."""
    if lag >= 0:
        return up * (lag + reset) - dn * reset + extra
    return up * reset - dn * (reset - lag) + extra


@pytest.mark.parametrize("extra, expected_side", [(-1.5e-15, "lag"), (1.5e-15, "lead")])
def test_zero_charge_lag_known_answer(extra, expected_side):
    lags = np.array([-100e-12, 0.0, 100e-12])
    charges = [pump_charge(lag, extra=extra) for lag in lags]
    offset, slope = zero_charge_lag(lags, charges)
    assert pump_charge(offset, extra=extra) == pytest.approx(0.0, abs=1e-21)
    assert slope == pytest.approx(30e-6 if expected_side == "lag" else 31e-6)
    assert (offset > 0) == (expected_side == "lag")


@pytest.mark.parametrize("lags, charges", [
    ([-100e-12, 0.0, 100e-12], [1e-15, 0.0, -1e-15]),
    ([0.0, 50e-12, 100e-12], [-1e-15, 0.0, 1e-15]),
    ([-100e-12, 0.0, 100e-12], [-1e-15, np.nan, 1e-15]),
    ([-100e-12, 100e-12], [-1e-15, 1e-15]),
], ids=["falling", "one side", "nan", "two points"])
def test_zero_charge_lag_rejects_bad_runs(lags, charges):
    with pytest.raises(MeasurementError):
        zero_charge_lag(lags, charges)


def pulse(time, on, off):
    return VDD * np.clip((time - on) / 20e-12 + 0.5, 0, 1) * np.clip((off - time) / 20e-12 + 0.5, 0, 1)


def test_pulse_overlap_of_up_and_dn():
    time = np.linspace(0, 2e-9, 20001)
    upb = VDD - pulse(time, 0.3e-9, 0.55e-9)
    dn = pulse(time, 0.32e-9, 0.53e-9)
    assert pulse_overlap(time, upb, dn, VDD / 2, 0.0, 2e-9) == pytest.approx(0.21e-9, abs=1e-13)
    assert pulse_overlap(time, VDD - pulse(time, 0.32e-9, 0.53e-9), pulse(time, 0.3e-9, 0.55e-9),
                         VDD / 2, 0.0, 2e-9) == pytest.approx(0.21e-9, abs=1e-13)


def test_pulse_overlap_needs_both_windows():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasurementError):
        pulse_overlap(time, np.full(time.shape, VDD), pulse(time, 0.3e-9, 0.5e-9), VDD / 2, 0.0, 2e-9)
    with pytest.raises(MeasurementError):
        pulse_overlap(time, pulse(time, 0.3e-9, 0.5e-9), VDD - pulse(time, 0.3e-9, 0.5e-9), VDD / 2, 0.0, 2e-9)


# lock window

@pytest.mark.parametrize("lead_edge, lag_edge", [(0.8e-9, 0.6e-9), (0.6e-9, 0.8e-9)])
def test_window_edges_on_each_side(lead_edge, lag_edge):
    lags = np.concatenate([-np.arange(0.25e-9, 2.01e-9, 0.25e-9), np.arange(0.25e-9, 2.01e-9, 0.25e-9)])
    flags = np.where(lags < 0, -lags <= lead_edge, lags <= lag_edge)
    sides = window_edges(lags, flags)
    assert sides["lead"][0] <= lead_edge < sides["lead"][1]
    assert sides["lag"][0] <= lag_edge < sides["lag"][1]
    assert min(sides["lead"][0], sides["lag"][0]) == pytest.approx(0.5e-9)


@pytest.mark.parametrize("flags", [
    [1, 1, 1, 1, 1, 0, 0, 0],
    [0, 0, 0, 0, 1, 0, 0, 0],
    [1, 0, 1, 0, 1, 0, 0, 0],
], ids=["lead never out", "lead never in", "lead flickers"])
def test_window_edges_reject_unclear_runs(flags):
    lags = np.array([-0.5e-9, -1e-9, -1.5e-9, -2e-9, 0.5e-9, 1e-9, 1.5e-9, 2e-9])
    with pytest.raises(MeasurementError):
        window_edges(lags, flags)


# delays

def test_launch_delays_from_the_last_clock_edge():
    clock = np.arange(10) * 0.8e-9
    output = np.array([2.5e-9, 7.3e-9])
    np.testing.assert_allclose(launch_delays(clock, output), [0.1e-9, 0.1e-9], atol=1e-18)


def test_launch_delays_need_an_earlier_clock():
    with pytest.raises(MeasurementError):
        launch_delays(np.array([1e-9, 2e-9]), np.array([0.5e-9]))


# preset

@pytest.mark.parametrize("tau, final, start_value", [(30e-9, 1.35, 0.9), (45e-9, 0.45, 0.9)])
def test_time_constant_of_an_exponential_tail(tau, final, start_value):
    time = np.linspace(0, 600e-9, 3001)
    start = 20e-9
    value = np.where(time < start, start_value,
                     final + (start_value - final) * 0.7 * np.exp(-(time - start) / tau))
    assert fit_time_constant(time, value, final, start) == pytest.approx(tau, rel=1e-3)


def test_time_constant_needs_an_approach():
    time = np.linspace(0, 600e-9, 3001)
    with pytest.raises(MeasurementError):
        fit_time_constant(time, np.full(time.shape, 0.9), 0.9, 20e-9)
    with pytest.raises(MeasurementError):
        fit_time_constant(time, 0.9 + 0.1 * time / time[-1], 1.35, 20e-9)


# ngspice print tables

AC_TABLE = """
No. of Data Rows : 3
                              oscillator control input
--------------------------------------------------------------------------------
Index   frequency       input_c         input_g
--------------------------------------------------------------------------------
0\t1.000000e+05\t7.983843e-14\t1.000000e-12
1\t2.511886e+05\t7.983843e-14\t2.000000e-12
2\t6.309573e+05\t7.983842e-14\t3.000000e-12
"""


def test_table_column_reads_every_row():
    assert table_column(AC_TABLE, "input_c") == [7.983843e-14, 7.983843e-14, 7.983842e-14]
    assert table_column(AC_TABLE, "input_g") == [1e-12, 2e-12, 3e-12]


def test_table_column_fails_on_garbled_tables():
    with pytest.raises(BenchError):
        table_column(AC_TABLE, "input_x")
    with pytest.raises(BenchError):
        table_column(AC_TABLE.replace("7.983843e-14\t2", "x\t2"), "input_c")
    assert math.isclose(table_column(AC_TABLE, "frequency")[1], 2.511886e5)
