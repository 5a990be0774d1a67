"""Block measurement for the loop runs alone."""

import json
import os
from types import SimpleNamespace

import pytest

from model import MeasurementError, measure
from model.calibration import calibrate
from model.edge_model import EdgeLoop, closed_loop
from model.parameters import CODES, LOOP_OPTIONAL, ModelParameters

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
LOOP_N = 24


def recorded():
    with open(os.path.join(CASES, "model_tt.json")) as handle:
        return json.load(handle)


def loop_set(code, **changes):
    """The recorded tt set cut down to what a loop measurement at one pump code gives."""
    data = recorded()
    offsets = [None] * CODES
    for kept in (code, measure.RESET_PULSE_CODE):
        offsets[kept] = data["static_offset_s"][kept]
    data.update(static_offset_s=offsets, window_s=None, divider_delay_s=None, preset_tau_s=None,
                loop_only=True, **changes)
    return ModelParameters(**data)


# parameter sets

def test_loop_set_is_accepted_with_its_figures_missing():
    print("loop_set: a loop-only set keeps None for the figures it skips")
    params = loop_set(3)
    assert params.r_ohm == pytest.approx(recorded()["r_ohm"])
    assert params.offset(3) == pytest.approx(recorded()["static_offset_s"][3])


@pytest.mark.parametrize("name", ["window_s", "divider_delay_s", "preset_tau_s"])
def test_reading_a_missing_figure_fails(name):
    print(f"loop_set: reading {name} must raise")
    with pytest.raises(MeasurementError, match=name):
        getattr(loop_set(3), name)


@pytest.mark.parametrize("name", LOOP_OPTIONAL)
def test_full_set_refuses_a_missing_figure(name):
    print(f"full set: {name} = None must be refused")
    data = recorded()
    data[name] = None
    with pytest.raises(MeasurementError):
        ModelParameters(**data)


def test_loop_set_gives_no_offset_at_an_unmeasured_code():
    print("loop_set: the offset at an unmeasured code must raise, not interpolate")
    params = loop_set(3)
    with pytest.raises(MeasurementError, match="code 4"):
        params.offset(4)


def test_loop_set_round_trips_through_json():
    print("loop_set: JSON keeps the missing figures and the loop flag")
    params = loop_set(3)
    text = params.to_json()
    assert json.loads(text)["window_s"] is None
    again = ModelParameters.from_json(text)
    assert again == params
    assert again.loop_only
    assert "window_s=None" in repr(again)


# the edge model on a loop set

def test_edge_model_runs_the_loop_on_a_loop_set():
    print("edge model: the closed loop at the measured code runs on a loop set")
    params = loop_set(3)
    run = closed_loop(params, 13, 3, LOOP_N, stop_s=0.5e-6)
    assert run.errors.size > 10


def test_edge_model_fails_at_an_unmeasured_code():
    print("edge model: a code without a measured offset must fail")
    with pytest.raises(MeasurementError, match="code 4"):
        closed_loop(loop_set(3), 13, 4, LOOP_N, stop_s=0.5e-6)


def test_edge_model_preset_fails_without_its_time_constant():
    print("edge model: a preset without a measured time constant must fail")
    loop = EdgeLoop(loop_set(3), band=13, code=3, ratio=LOOP_N, vctrl=0.9)
    loop.set_preset(2)
    with pytest.raises(MeasurementError, match="preset_tau_s"):
        loop.run_to(100e-9)


def test_edge_model_fails_without_the_reset_pulse():
    print("edge model: a loop set without the reset pulse must fail at the first pump pair")
    with pytest.raises(MeasurementError, match="reset_pulse_s"):
        closed_loop(loop_set(3, reset_pulse_s=None), 13, 3, LOOP_N, stop_s=0.5e-6)


# deck selection

def test_offset_codes_must_hold_the_reset_pulse_code():
    print("static_offsets: a code list without the reset pulse's code is refused before any run")
    with pytest.raises(measure.BenchError):
        measure.static_offsets(None, None, 0.9, [], [], 100e-12, codes=(3,))


@pytest.fixture
def fake_decks(monkeypatch, tmp_path):
    """Every deck of measure_blocks replaced by the recorded tt figures, with the calls kept."""
    data = recorded()
    called = {}

    def fake(name, result):
        def run(*arguments, **keywords):
            called[name] = arguments[6] if name == "static_offsets" and len(arguments) > 6 else True
            return result
        monkeypatch.setattr(measure, name, run)

    offsets = data["static_offset_s"]
    fake("ladder_taps", data["ladder_v"])
    fake("pump_currents", (data["pump_up_a"], data["pump_dn_a"]))
    fake("filter_values", (data["r_ohm"], data["c1_f"], data["c2_f"]))
    fake("vco_input_capacitance", data["vco_input_f"])
    fake("band_map", (data["band_freq_hz"], 1e-5, [], {"vlo_vmid": 1e-13}))
    fake("refbuf_delay", data["refbuf_delay_s"])
    fake("static_offsets", (offsets, data["reset_pulse_s"]))
    fake("lock_window", (data["window_s"], {"lead": (data["window_s"], 1e-9), "lag": (data["window_s"], 1e-9)}))
    fake("divider_delay", data["divider_delay_s"])
    fake("preset_time_constant", data["preset_tau_s"])
    corner = SimpleNamespace(name="tt", vdd=1.8, temp=27.0, work=tmp_path)
    return corner, called, data


def test_loop_measurement_skips_the_unread_decks(fake_decks):
    corner, called, data = fake_decks
    print("measure_blocks: the loop path runs no window, divider or preset deck")
    params = measure.measure_blocks(corner, loop_n=LOOP_N)
    assert not {"lock_window", "divider_delay", "preset_time_constant"} & set(called)
    code = calibrate(params, LOOP_N).code
    assert called["static_offsets"] == (code, measure.RESET_PULSE_CODE)
    assert params.loop_only
    assert params.offset(code) == pytest.approx(data["static_offset_s"][code])
    with pytest.raises(MeasurementError):
        params.window_s


def test_model_measurement_runs_every_deck(fake_decks):
    corner, called, data = fake_decks
    print("measure_blocks: the model path runs every deck and every offset code")
    params = measure.measure_blocks(corner)
    assert {"lock_window", "divider_delay", "preset_time_constant"} <= set(called)
    assert called["static_offsets"] == measure.OFFSET_CODES
    assert not params.loop_only
    assert params.window_s == pytest.approx(data["window_s"])
    assert params.preset_tau_s == pytest.approx(data["preset_tau_s"])
