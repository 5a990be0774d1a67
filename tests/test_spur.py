"""Reference spur tests."""

import numpy as np
import pytest

from model import MeasurementError
from model.spur import reference_spur_dbc, spur_from_ripple_dbc

F_REF = 50e6
F_OUT = 1.2e9


def modulated_edges(index_rad, cycles, f_out=F_OUT, start_phase=0.4, harmonic_rad=0.0,
                    extra_edges=0):
    """Rising edges of a carrier phase-modulated at F_REF, with harmonics at 2 and 5 F_REF."""
    count = int(round(cycles * f_out / F_REF)) + 1 + extra_edges
    nominal = np.arange(count) / f_out
    edges = nominal.copy()

    # solve 2*pi*f_out*t + phi(t) = 2*pi*k for each edge
    for _ in range(50):
        phi = (index_rad * np.sin(2 * np.pi * F_REF * edges + start_phase)
               + harmonic_rad * np.cos(4 * np.pi * F_REF * edges)
               + harmonic_rad * np.cos(10 * np.pi * F_REF * edges + 0.3))
        edges = nominal - phi / (2 * np.pi * f_out)
    return 3e-9 + edges


@pytest.mark.parametrize("index_rad", [0.01, 0.0356, 0.002])
def test_spur_of_known_modulation(index_rad):
    expected = 20 * np.log10(index_rad / 2)
    assert reference_spur_dbc(modulated_edges(index_rad, 10), F_REF) == pytest.approx(
        expected, abs=0.2)


def test_spur_doubles_with_index():
    low = reference_spur_dbc(modulated_edges(0.01, 10), F_REF)
    high = reference_spur_dbc(modulated_edges(0.02, 10), F_REF)
    assert high - low == pytest.approx(20 * np.log10(2), abs=0.05)


def test_spur_ignores_harmonic_and_partial_cycle():
    edges = modulated_edges(0.01, 6, harmonic_rad=0.05, extra_edges=13)
    assert reference_spur_dbc(edges, F_REF) == pytest.approx(20 * np.log10(0.005), abs=0.01)


def test_spur_at_600_mhz():
    edges = modulated_edges(0.01, 8, f_out=600e6)
    assert reference_spur_dbc(edges, F_REF) == pytest.approx(20 * np.log10(0.005), abs=0.2)


def test_clean_train_has_no_spur():
    assert reference_spur_dbc(modulated_edges(0.0, 10), F_REF) < -80


def test_spur_matches_ripple_budget():
    ripple_v = 7e-3
    kvco = 240e6
    # a ripple of this peak swings the frequency by kvco*ripple, an index of kvco*ripple/F_REF
    index_rad = kvco * ripple_v / F_REF
    measured = reference_spur_dbc(modulated_edges(index_rad, 10), F_REF)
    assert spur_from_ripple_dbc(ripple_v, kvco, F_REF) == pytest.approx(measured, abs=0.2)
    assert spur_from_ripple_dbc(ripple_v, kvco, F_REF) == pytest.approx(
        20 * np.log10(0.0168), abs=1e-9)


def test_spur_needs_two_reference_cycles():
    edges = modulated_edges(0.01, 1.9)
    with pytest.raises(MeasurementError, match="2 whole reference cycles"):
        reference_spur_dbc(edges, F_REF)


@pytest.mark.parametrize("edges, f_ref", [
    (np.append(np.arange(100) / F_OUT, np.nan), F_REF),
    (np.arange(100)[::-1] / F_OUT, F_REF),
    (np.arange(100) / F_OUT, 0.0),
    (np.arange(2) / F_OUT, F_REF),
    (np.arange(100) / F_OUT, 0.6e9),
], ids=["nan", "decreasing", "zero_reference", "two_edges", "unresolved"])
def test_spur_bad_input_raises(edges, f_ref):
    with pytest.raises(MeasurementError):
        reference_spur_dbc(edges, f_ref)


@pytest.mark.parametrize("arguments", [(0.0, 240e6, F_REF), (7e-3, -1.0, F_REF),
                                       (7e-3, 240e6, np.nan)])
def test_ripple_budget_bad_input_raises(arguments):
    with pytest.raises(MeasurementError):
        spur_from_ripple_dbc(*arguments)
