"""Quadrature phase measurement."""

import numpy as np
import pytest

from model import MeasurementError
from model.quadrature import cycle_phases, settled, settling_time, window_phase

VDD = 1.8
PERIOD = 833.33e-12


def clock(t, delay, duty=0.5, period=PERIOD, edge=30e-12):
    """Trapezoid clock whose rising edge crosses vdd/2 at delay + k * period."""
    phase = np.mod(t - delay + edge / 2, period)
    high = duty * period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rise - fall)


def test_quarter_period_reads_90_degrees_whatever_the_duties():
    t = np.arange(0, 20e-9, 1e-12)
    for duty_i, duty_q in ((0.5, 0.5), (0.42, 0.61), (0.61, 0.42)):
        starts, phases = cycle_phases(t, clock(t, 0.1e-9, duty_i), clock(t, 0.1e-9 + PERIOD / 4, duty_q), VDD / 2)
        print("duties", duty_i, duty_q, "phase", phases.mean())
        assert phases == pytest.approx(90, abs=0.01)
        assert np.diff(starts) == pytest.approx(PERIOD, rel=1e-4)


def test_swapped_outputs_read_270_degrees():
    t = np.arange(0, 20e-9, 1e-12)
    _, phases = cycle_phases(t, clock(t, 0.1e-9 + PERIOD / 4), clock(t, 0.1e-9), VDD / 2)
    assert phases == pytest.approx(270, abs=0.01)


def test_a_stopped_outq_fails():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(MeasurementError, match="outq"):
        cycle_phases(t, clock(t, 0.1e-9), np.zeros_like(t), VDD / 2)


def test_a_garbled_record_fails():
    t = np.arange(0, 20e-9, 1e-12)
    out = clock(t, 0.1e-9)
    out[500] = np.nan
    with pytest.raises(MeasurementError):
        cycle_phases(t, out, clock(t, 0.3e-9), VDD / 2)
    with pytest.raises(MeasurementError):
        cycle_phases(t, out[:-5], clock(t, 0.3e-9), VDD / 2)


def test_window_and_stop_rule():
    starts = np.arange(400) * 1e-9
    phases = 90 + 10 * np.exp(-starts / 50e-9)
    early, values = settled(starts, phases, 100e-9, 8, 20e-9, 3, 0.05)
    late, _ = settled(starts, phases, 399e-9, 8, 20e-9, 3, 0.05)
    print("windows at 100 ns:", values)
    assert not early and late
    assert window_phase(starts, phases, 399e-9, 8) == pytest.approx(90, abs=0.01)
    with pytest.raises(MeasurementError, match="periods"):
        window_phase(starts, phases, 3e-9, 8)


def test_settling_time_known_answer():
    starts = np.arange(2000) * 1e-9
    phases = np.where(starts < 700e-9, 60.0, 91.0)
    time, final = settling_time(starts, phases, 100e-9, 1.0, 24)
    assert final == pytest.approx(91)
    assert time == pytest.approx(600e-9)
    with pytest.raises(MeasurementError, match="still outside"):
        settling_time(starts, np.where(starts < 1990e-9, 60.0, 91.0), 0, 1.0, 24)
