"""Jitter estimate tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from model import jitter
from benches.spicerun import BenchError, Corner
from model import MeasurementError
from model.parameters import ModelParameters

PERIOD = 1 / 1.2e9
F0 = 1.2e9


def sensitivity_of(phase):
    """Known ISF in s/C: a sine of 2.5 ps/fC with a 0.2 ps/fC offset."""
    return 2.5e3 * np.sin(2 * np.pi * phase) + 0.2e3


def synthetic_kicks(count=36, spacing=5, drift=0.0, seed=3):
    """Ring edges after kicks that advance them by the known ISF times the charge."""
    generator = np.random.default_rng(seed)
    phases = (np.arange(count) + generator.uniform(size=count)) / count
    generator.shuffle(phases)
    first = 8
    charges = np.where(np.arange(count) % 2 == 0, 2e-15, -2e-15)
    cycles = np.arange(first + spacing * count + 6)
    edges = cycles * PERIOD + 0.5 * drift * cycles ** 2
    times = np.empty(count)
    for kick, (charge, phase) in enumerate(zip(charges, phases)):
        cycle = first + spacing * kick
        times[kick] = edges[cycle] + phase * (edges[cycle + 1] - edges[cycle])
        edges[cycle + 1:] -= sensitivity_of(phase) * charge
    return edges, times, charges, phases


def stand_in_parameters():
    ladder = [0.4, 0.9, 1.4]
    bands = [[300e6 * 1.12 ** band * factor for factor in (0.8, 1.0, 1.2)] for band in range(16)]
    bands[13] = [1200e6 + 434e6 * (v - 0.897) for v in ladder]
    unit = 10e-6
    return ModelParameters(corner="tt", vdd=1.8, run="test", ladder_v=ladder, band_freq_hz=bands,
                           pump_up_a=[unit * c for c in range(16)], pump_dn_a=[unit * c for c in range(16)],
                           r_ohm=20e3, c1_f=22e-12, c2_f=0.8e-12, static_offset_s=[None] * 3 + [-17e-12] + [None] * 12,
                           reset_pulse_s=200e-12, window_s=1.2e-9, divider_delay_s=0.5e-9, refbuf_delay_s=0.1e-9,
                           preset_tau_s=0.1e-6)


@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_SEED", "1"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    return Corner()


# ISF from kicks

def test_kick_response_recovers_known_isf():
    edges, times, charges, phases = synthetic_kicks()
    phase, sensitivity = jitter.kick_response(edges, PERIOD, times, charges, 1.5 * PERIOD)
    assert np.allclose(phase, phases, atol=1e-9)
    assert np.allclose(sensitivity, sensitivity_of(phases), rtol=1e-6, atol=1e-3)


def test_kick_response_removes_slow_drift():
    edges, times, charges, phases = synthetic_kicks(drift=2e-17)
    phase, sensitivity = jitter.kick_response(edges, PERIOD, times, charges, 1.5 * PERIOD)
    assert np.allclose(phase, phases, atol=0.01)
    assert np.allclose(sensitivity, sensitivity_of(phases), atol=2.5)


def test_isf_grid_statistics_match_the_sine():
    edges, times, charges, _ = synthetic_kicks(count=48)
    phase, sensitivity = jitter.kick_response(edges, PERIOD, times, charges, 1.5 * PERIOD)
    grid, values = jitter.isf_on_grid(phase, sensitivity)
    assert grid.size == jitter.ISF_GRID
    assert np.mean(values) == pytest.approx(0.2e3, abs=0.05e3)
    assert np.sqrt(np.mean((values - np.mean(values)) ** 2)) == pytest.approx(2.5e3 / math.sqrt(2), rel=0.03)


def test_kick_response_rejects_swapped_times_and_charges():
    edges, times, charges, _ = synthetic_kicks()
    with pytest.raises(MeasurementError):
        jitter.kick_response(edges, PERIOD, charges, times, 1.5 * PERIOD)


def test_kick_response_rejects_a_missed_cycle():
    edges, times, charges, _ = synthetic_kicks()
    with pytest.raises(MeasurementError, match="skip"):
        jitter.kick_response(np.delete(edges, 20), PERIOD, times, charges, 1.5 * PERIOD)


def test_kick_response_rejects_kicks_too_close_together():
    edges, times, charges, _ = synthetic_kicks(spacing=1)
    with pytest.raises(MeasurementError, match="kick-free"):
        jitter.kick_response(edges, PERIOD, times, charges, 1.5 * PERIOD)


def test_kick_response_rejects_missing_and_non_finite_data():
    edges, times, charges, _ = synthetic_kicks()
    with pytest.raises(MeasurementError):
        jitter.kick_response([], PERIOD, times, charges, 1.5 * PERIOD)
    bad = edges.copy()
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        jitter.kick_response(bad, PERIOD, times, charges, 1.5 * PERIOD)
    with pytest.raises(MeasurementError):
        jitter.kick_response(edges, PERIOD, times, charges[:-1], 1.5 * PERIOD)


def test_isf_grid_needs_enough_kicks():
    with pytest.raises(MeasurementError):
        jitter.isf_on_grid([0.1, 0.5, 0.9], [1.0, 2.0, 3.0])


# Phase noise and integration

def test_ring_phase_noise_closed_form_for_a_flat_isf():
    frequency = np.array([1e4, 1e5, 1e6])
    isf = np.full(jitter.ISF_GRID, 1e3)
    white = np.full((jitter.ISF_GRID, 3), 4e-24)
    result = jitter.ring_phase_noise(frequency, F0, isf, [white], [np.zeros((jitter.ISF_GRID, 3))])
    assert np.allclose(result, F0 ** 2 * 1e6 * 4e-24 / (2 * frequency ** 2))


def test_flicker_needs_the_isf_mean():
    frequency = np.array([1e4, 1e5])
    phase = np.arange(jitter.ISF_GRID) / jitter.ISF_GRID
    isf = 1e3 * np.sin(2 * np.pi * phase)
    flicker = np.full((jitter.ISF_GRID, 2), 1e-20)
    result = jitter.ring_phase_noise(frequency, F0, isf, [], [flicker])
    assert np.all(result < 1e-12 * F0 ** 2 * 1e6 * 1e-20 / frequency ** 2)


def test_flat_phase_noise_integrates_to_the_closed_form():
    frequency = np.logspace(3, 8, 200)
    density = np.full(frequency.size, 1e-12)
    expected = math.sqrt(1e-12 * (jitter.BAND_HIGH_HZ - jitter.BAND_LOW_HZ)) / (2 * math.pi * F0)
    assert jitter.integrated_jitter(frequency, density, F0) == pytest.approx(expected, rel=1e-4)


def test_twenty_db_per_decade_integrates_to_the_closed_form():
    frequency = np.logspace(3, 8, 51)
    density = 1e-8 * (1e6 / frequency) ** 2
    area = 1e-8 * 1e12 * (1 / jitter.BAND_LOW_HZ - 1 / jitter.BAND_HIGH_HZ)
    assert jitter.integrated_jitter(frequency, density, F0) == pytest.approx(
        math.sqrt(area) / (2 * math.pi * F0), rel=1e-3)


def test_integration_rejects_swapped_and_short_spectra():
    frequency = np.logspace(3, 8, 50)
    density = np.full(frequency.size, 1e-12)
    with pytest.raises(MeasurementError):
        jitter.integrated_jitter(density, frequency, F0)
    with pytest.raises(MeasurementError, match="cover"):
        jitter.integrated_jitter(frequency[:30], density[:30], F0)
    with pytest.raises(MeasurementError):
        jitter.integrated_jitter(frequency, -density, F0)
    with pytest.raises(MeasurementError):
        jitter.integrated_jitter([], [], F0)


def test_edge_timing_closed_form():
    variance, low = jitter.edge_timing(4e-24, np.array([1e-20]), 30e-12, 200e-6)
    assert variance == pytest.approx(4e-24 * 30e-12 / (2 * 200e-6 ** 2))
    assert low[0] == pytest.approx(1e-20 * (30e-12 / 200e-6) ** 2)
    assert jitter.white_edge_noise(1e-26, 50e6) == pytest.approx(4e-34)
    with pytest.raises(MeasurementError):
        jitter.edge_timing(4e-24, np.array([1e-20]), 30e-12, 0.0)


def test_loglog_interpolation_follows_a_power_law():
    xp = np.array([1e3, 1e6])
    assert jitter.loglog_interp([1e4], xp, 1 / xp ** 2)[0] == pytest.approx(1e-8)


# Netlist and noise plot reading

NETLIST = """
.subckt leaf a b vdd vss
XMP1 b a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 $ pull-up
XMN1 b a mid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5
XMN2 mid a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15
+ W=0.5
.ends leaf
.subckt pair in out vdd vss
xfirst in inner vdd vss leaf
xsecond inner out vdd vss leaf
.ends pair
"""


def test_netlist_resolves_nested_nets():
    netlist = jitter.Netlist(NETLIST)
    top = {"xp": ("pair", ["clk", "q", "vdd", "0"])}
    nodes, model, parameters = netlist.terminals(top, "xp.xsecond", "XMN1")
    assert nodes == ["q", "xp.inner", "xp.xsecond.mid", "0"]
    assert model == "sky130_fd_pr__nfet_01v8_lvt"
    assert netlist.terminals(top, "xp.xfirst", "XMN2")[2] == ["L=0.15", "W=0.5"]
    with pytest.raises(BenchError):
        netlist.terminals(top, "xp.xfirst", "XMN9")


EXTRACTED_INTEGRATOR = """
.subckt dcc_integrator inp inn outp outn vcp vcn ibias vdd vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
X1 vss ibias tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X2 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X3 tail inn outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X4 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X5 outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X6 vdd pbias outn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X7 son vcn outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X8 vss ibias son vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
X9 hp outp outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X10 hp hp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Cw1 outp vss 1e-15
.ends dcc_integrator
"""


def test_integrator_devices_found_by_their_nets():
    netlist = jitter.Netlist(EXTRACTED_INTEGRATOR)
    outp = {name for name, gain in jitter.integrator_devices(netlist, "outp")}
    outn = {name for name, gain in jitter.integrator_devices(netlist, "outn")}

    # devices on the output, then the tails under their sources, whichever way round they were extracted
    assert outp == {"x3", "x5", "x7", "x9", "x1", "x2", "x8"}
    assert outn == {"x4", "x6", "x1", "x2"}


def test_integrator_devices_need_the_cell():
    with pytest.raises(BenchError):
        jitter.integrator_devices(jitter.Netlist(NETLIST), "outp")


def noise_plot_text(frequencies, vectors):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors) + 1}", f"No. Points: {len(frequencies)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{k + 1}\t{name}\tvoltage-density" for k, name in enumerate(vectors)]
    lines.append("Values:")
    for index, frequency in enumerate(frequencies):
        lines.append(f" {index}\t{frequency:.6e}")
        lines += [f"\t{values[index]:.6e}" for values in vectors.values()]
    return "\n".join(lines) + "\n"


def test_noise_plot_split_into_thermal_and_flicker(tmp_path):
    device = "onoise.m.xbias.xmpv1.msky130_fd_pr__pfet_01v8"
    vectors = {"onoise_spectrum": [5.0, 5.0], device: [5.0, 5.0], device + ".1overf": [4.0, 3.0],
               device + ".id": [3.0, 4.0]}
    path = tmp_path / "noise.raw"
    path.write_text(noise_plot_text([1e3, 1e4], vectors))
    parts = jitter.device_noise(jitter.read_noise_plot(path), "xbias")
    thermal, flicker = parts["xbias.xmpv1"]
    assert np.allclose(thermal, [9.0, 16.0])
    assert np.allclose(flicker, [16.0, 9.0])


def test_truncated_noise_plot_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(noise_plot_text([1e3, 1e4], {"onoise_spectrum": [1.0, 2.0]}).rsplit("\n", 2)[0])
    with pytest.raises(BenchError):
        jitter.read_noise_plot(path)
    with pytest.raises(BenchError):
        jitter.read_noise_plot(tmp_path / "missing.raw")


# Arguments of the estimate, checked before any simulation

def test_estimate_rejects_swapped_corner_and_parameters(corner, tmp_path):
    with pytest.raises(MeasurementError, match="Corner"):
        jitter.estimate_jitter(stand_in_parameters(), corner, 13, 3, 24, tmp_path)


def test_estimate_rejects_swapped_band_and_code(corner, tmp_path):
    with pytest.raises(MeasurementError, match="band 3"):
        jitter.estimate_jitter(corner, stand_in_parameters(), 3, 13, 24, tmp_path)


def test_estimate_needs_a_work_folder(corner, tmp_path):
    with pytest.raises(MeasurementError):
        jitter.estimate_jitter(corner, stand_in_parameters(), 13, 3, 24)
    with pytest.raises(MeasurementError):
        jitter.estimate_jitter(corner, stand_in_parameters(), 13, 3, 24, tmp_path / "missing")


def test_estimate_rejects_a_divide_ratio_out_of_range(corner, tmp_path):
    with pytest.raises(MeasurementError, match="n must"):
        jitter.estimate_jitter(corner, stand_in_parameters(), 13, 3, 40, tmp_path)


def test_divide_bits_cover_both_ranges():
    assert jitter.divide_bits(24) == {"p0": 0, "p1": 0, "p2": 0, "p3": 1, "ext": 0}
    assert jitter.divide_bits(12) == {"p0": 0, "p1": 0, "p2": 1, "p3": 0, "ext": 1}


def test_kick_schedule_covers_every_phase_bin_of_every_node():
    plan = jitter.kick_schedule(PERIOD)
    times = np.array([item[0] for item in plan])
    assert len(plan) == jitter.KICKS_PER_NODE * len(jitter.RING_NODES)
    assert np.all(np.diff(times) > 2 * jitter.KICK_SETTLE_CYCLES * PERIOD)
    for node in range(len(jitter.RING_NODES)):
        phases = [np.mod((time - jitter.FIRST_KICK_S) / PERIOD, 1) for time, kicked, _ in plan if kicked == node]
        assert sorted(np.floor(np.array(phases) * jitter.KICKS_PER_NODE)) == list(range(jitter.KICKS_PER_NODE))
    assert {charge for _, _, charge in plan} == {jitter.KICK_CHARGE_C, -jitter.KICK_CHARGE_C}


# Ring devices by their nets

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice"


def test_ring_devices_found_on_the_schematic():
    print("reading the ring stages of the schematic core")
    netlist = jitter.Netlist((SCHEMATIC / "vco_core.sp").read_text())
    stages = jitter.ring_devices(netlist)
    assert sorted(stages) == [1, 2, 3]
    for stage, names in stages.items():
        node, previous = f"n{stage}", f"n{(stage + 1) % 3 + 1}"
        gates = {netlist.devices["vco_core"][name][0][1] for name in names}
        assert gates <= {previous, "pb", "nb"} and previous in gates
        assert {"pb", "nb"} & gates
        assert any(node in netlist.devices["vco_core"][name][0] for name in names)


def test_ring_devices_found_on_extracted_fingers():
    print("reading the ring stages of an extracted-style core")
    netlist = jitter.Netlist((CASES / "vco_core_extracted.spice").read_text())
    stages = jitter.ring_devices(netlist)

    # inverter fingers first, then the starving fingers, whichever way round source and drain were extracted
    assert stages == {1: ["x3", "x4", "x5", "x1", "x2", "x6", "x7"],
                      2: ["x12", "x13", "x14", "x10", "x11", "x15", "x16"],
                      3: ["x20", "x21", "x22", "x23", "x18", "x19", "x24"]}


def test_ring_saves_follow_the_renamed_nets():
    netlist = jitter.Netlist((CASES / "vco_core_extracted.spice").read_text(),
                             (SCHEMATIC / "vco_ring.sp").read_text())
    saves = jitter._ring_saves(netlist, jitter.ring_devices(netlist))
    assert "xvco.xcore.a_212_n96#" in saves and "xvco.xcore.a_2054_n640#" in saves
    assert {"xvco.xcore.n1", "xvco.xcore.n2", "xvco.xcore.n3", "ring_nb", "xvco.pb"} <= set(saves)


def test_garbled_ring_fails():
    print("reading a core whose second stage sink is gated by a wrong net")
    netlist = jitter.Netlist((CASES / "vco_core_garbled.spice").read_text())
    with pytest.raises(BenchError, match="nb"):
        jitter.ring_devices(netlist)


def test_ring_devices_need_the_core():
    with pytest.raises(BenchError):
        jitter.ring_devices(jitter.Netlist(NETLIST))


def test_ring_stage_without_its_nmos_fails():
    text = (CASES / "vco_core_extracted.spice").read_text().replace("X22 n3 n2", "X22 tap2 n2").replace(
        "X23 a_2054_n640# n2 n3", "X23 a_2054_n640# n2 tap2")
    with pytest.raises(BenchError, match="n3"):
        jitter.ring_devices(jitter.Netlist(text))


def test_noise_sources_follow_the_found_ring():
    netlist = jitter.Netlist((CASES / "vco_core_extracted.spice").read_text())
    stages = jitter.ring_devices(netlist)
    assert jitter.oscillator_source("xvco.xcore.x13", stages) == "ring"
    assert jitter.oscillator_source("xvco.xcore.x24", stages) == "ring"
    assert jitter.oscillator_source("xvco.xcore.x33", stages) == "control"
    assert jitter.oscillator_source("xvco.xbias.xmpd", stages) == "control"
    assert jitter.oscillator_source("xbias.xmr1", stages) == "bias"
    assert jitter.oscillator_source("xsplit.xmp1", stages) is None
