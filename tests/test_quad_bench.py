"""Quadrature bench helpers: duty codes, outq duty and the preset table."""

import numpy as np
import pytest

from benches import quad
from benches.spicerun import BenchError
from model import MeasurementError

VDD = 1.8
PERIOD = 833.33e-12


def clock(t, delay, duty=0.5, period=PERIOD, edge=30e-12):
    phase = np.mod(t - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return VDD * (rise - fall)


def preset_text(corner="tt", cases=quad.CASES, drop=None):
    lines = []
    for case in cases:
        lines += [f"[{corner}.{case}]", "band = 12", "vctrl = 1.0", "frequency_mhz = 1200.0"]
        lines += [f'"{node}" = 0.9' for node in quad.STATE_NODES if node != drop]
    return "\n".join(lines) + "\n"


def test_duty_codes_go_to_one_dac_each():
    assert quad.duty_bits(0) == {**{f"dacp{bit}": 0 for bit in range(4)}, **{f"dacn{bit}": 0 for bit in range(4)}}
    assert quad.duty_bits(15) == {**{f"dacp{bit}": 1 for bit in range(4)}, **{f"dacn{bit}": 0 for bit in range(4)}}
    assert quad.duty_bits(-5) == {"dacp0": 0, "dacp1": 0, "dacp2": 0, "dacp3": 0,
                                  "dacn0": 1, "dacn1": 0, "dacn2": 1, "dacn3": 0}


def test_outq_duty_reads_the_high_time():
    t = np.arange(0, 30e-9, 1e-12)
    for duty in (0.42, 0.5, 0.58):
        measured = quad.outq_duty(t, clock(t, 0.2e-9, duty), VDD / 2, 29e-9, 16)
        print("duty", duty, "measured", measured)
        assert measured == pytest.approx(100 * duty, abs=0.05)


def test_outq_duty_needs_its_cycles():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasurementError, match="rising edges"):
        quad.outq_duty(t, clock(t, 0.2e-9), VDD / 2, 5e-9, 16)


def test_presets_are_read_for_every_case(tmp_path):
    path = tmp_path / "presets.toml"
    path.write_text(preset_text())
    presets = quad.read_presets("tt", path)
    assert set(presets) == set(quad.CASES)
    assert presets["f1200_c0"].frequency_hz == pytest.approx(1.2e9)
    assert presets["f1200_c0"].state["xquad.vqp"] == pytest.approx(0.9)


def test_a_missing_corner_case_or_node_fails(tmp_path):
    path = tmp_path / "presets.toml"
    path.write_text(preset_text())
    with pytest.raises(BenchError, match="no presets for corner nocorner"):
        quad.read_presets("nocorner", path)
    path.write_text(preset_text(cases=list(quad.CASES)[:2]))
    with pytest.raises(BenchError, match="no preset for"):
        quad.read_presets("tt", path)
    path.write_text(preset_text(drop="xdcc.vcn"))
    with pytest.raises(BenchError, match="lacks xdcc.vcn"):
        quad.read_presets("tt", path)
    with pytest.raises(BenchError, match="missing"):
        quad.read_presets("tt", tmp_path / "none.toml")


def test_collected_table_keeps_every_corner(tmp_path):
    for corner in ("tt", "ss_hot_low"):
        folder = tmp_path / corner
        folder.mkdir()
        (folder / f"quad_presets_{corner}.toml").write_text(f"[{corner}]\n" + preset_text(corner))
    table = quad.collect_presets(tmp_path)
    assert table.startswith("# Quadrature presets")
    path = tmp_path / "table.toml"
    path.write_text(table)
    assert set(quad.read_presets("ss_hot_low", path)) == set(quad.CASES)


def test_settle_starts_at_the_rail_away_from_the_settled_control():
    corner = type("CornerStub", (), {"vdd": VDD})()
    preset = quad.Preset(12, 1.0, 1.2e9, {node: 0.9 for node in quad.STATE_NODES})
    preset.state.update({"xquad.vqp": 1.0, "xquad.vqn": 0.8})
    state = quad.settle_state(corner, preset, "rail")
    assert (state["xquad.vqp"], state["xquad.vqn"]) == (0, VDD)
    state = quad.settle_state(corner, preset, "mid")
    assert (state["xquad.vqp"], state["xquad.vqn"]) == (VDD / 2, VDD / 2)
    assert state["xquad.vcp"] == state["xquad.vcn"] == VDD / 2
