"""Fitted parameters and the logic's band search and trim."""

import math

import pytest

from model import MeasurementError
from model.calibration import calibrate, count, gain_k16, holds, pump_code
from model.parameters import ModelParameters

TAPS = [0.45, 0.9, 1.35]


def band_map(bottom=400e6, step=1.09, span=0.25):
    """Bands a factor `step` apart, each tuning -span/2 to +span/2 about its vmid frequency."""
    rows = []
    for band in range(16):
        centre = bottom * step ** band
        rows.append([centre * (1 - span / 2), centre, centre * (1 + span / 2)])
    return rows


def parameters(**changes):
    values = dict(corner="tt", vdd=1.8, run="test", ladder_v=list(TAPS), band_freq_hz=band_map(),
                  pump_up_a=[0.0] + [10e-6 * code for code in range(1, 16)],
                  pump_dn_a=[0.0] + [10e-6 * code for code in range(1, 16)],
                  r_ohm=20e3, c1_f=22e-12, c2_f=0.8e-12, static_offset_s=[None] * 16,
                  reset_pulse_s=200e-12, window_s=0.8e-9, divider_delay_s=150e-12,
                  refbuf_delay_s=60e-12, preset_tau_s=40e-9)
    values["static_offset_s"][3] = 10e-12
    values.update(changes)
    return ModelParameters(**values)


def test_quadratic_through_the_taps():
    params = parameters()
    for tap, voltage in enumerate(TAPS):
        assert params.frequency(5, voltage) == pytest.approx(params.band_freq_hz[5][tap])
    # a linear band has the secant as its slope everywhere
    row = params.band_freq_hz[5]
    assert params.kvco(5, 0.6) == pytest.approx((row[2] - row[0]) / (TAPS[2] - TAPS[0]))


def test_lock_voltage_inverts_the_curve():
    params = parameters()
    target = params.band_freq_hz[7][1] * 1.05
    voltage = params.lock_voltage(7, target)
    assert params.frequency(7, voltage) == pytest.approx(target, rel=1e-9)
    assert params.lock_voltage(7, params.band_freq_hz[7][2] * 1.01) is None


def test_offset_of_a_single_measured_code_serves_every_code():
    assert parameters().offset(9) == pytest.approx(10e-12)


def test_offset_interpolates_in_inverse_current():
    offsets = [None] * 16
    offsets[2], offsets[4] = 20e-12, 10e-12
    params = parameters(static_offset_s=offsets)
    # the offset goes as 1/I: 1/3 lies two thirds of the way from 1/2 to 1/4
    assert params.offset(3) == pytest.approx(20e-12 - 10e-12 * (1 / 2 - 1 / 3) / (1 / 2 - 1 / 4))


def test_parameters_round_trip_through_json():
    params = parameters()
    again = ModelParameters.from_json(params.to_json())
    assert again == params


@pytest.mark.parametrize("change", [
    {"ladder_v": [0.9, 0.45, 1.35]},
    {"band_freq_hz": band_map()[:15]},
    {"pump_up_a": [0.0] * 15},
    {"r_ohm": -1.0},
    {"c1_f": math.nan},
])
def test_bad_parameters_are_refused(change):
    with pytest.raises(MeasurementError):
        parameters(**change)


def test_garbled_json_is_refused():
    with pytest.raises(MeasurementError):
        ModelParameters.from_json('{"corner": "tt"')
    with pytest.raises(MeasurementError):
        ModelParameters.from_json('{"corner": "tt"}')


def test_count_at_divide_by_eight():
    # 1200 MHz over 8 for 32 reference cycles is 96 counts, 4N at N = 24
    assert count(1200e6) == pytest.approx(96)


def test_pump_code_rounds_like_the_logic():
    # K = 62/16 = 3.875: 3.875 * 24 / 31 = 3.0, / 37 = 2.51 rounds up, / 38 = 2.45 rounds down
    assert pump_code(24, 31, 62) == 3
    assert pump_code(24, 37, 62) == 3
    assert pump_code(24, 38, 62) == 2
    assert pump_code(24, 1, 62) == 15
    assert pump_code(12, 400, 62) == 1
    with pytest.raises(MeasurementError):
        pump_code(24, 0, 62)


def test_equal_gain_gives_codes_in_ratio_two():
    assert pump_code(24, 16, 62) == 2 * pump_code(12, 16, 62)


def test_calibration_keeps_the_band_nearest_the_target():
    params = parameters()
    result = calibrate(params, 24, k16=62)
    vmid = [count(row[1]) for row in params.band_freq_hz]
    best = min(range(16), key=lambda band: abs(vmid[band] - 96))
    assert result.band == best
    assert holds(params, result.band, 24)
    assert params.frequency(result.band, result.lock_voltage) == pytest.approx(1200e6)
    low, high = result.codes_at_count_error
    assert low >= result.code >= high


def test_calibration_refuses_a_map_that_cannot_reach_n():
    slow = parameters(band_freq_hz=band_map(bottom=100e6, step=1.05))
    with pytest.raises(MeasurementError):
        calibrate(slow, 24, k16=62)


def test_gain_constant_is_read_once(tmp_path):
    source = tmp_path / "logic.sv"
    source.write_text("module m #(parameter int GAIN_K16 = 57) ();\nendmodule\n")
    assert gain_k16(source) == 57
    source.write_text("module m ();\nendmodule\n")
    with pytest.raises(MeasurementError):
        gain_k16(source)
    with pytest.raises(MeasurementError):
        gain_k16(tmp_path / "missing.sv")


# Codes the logic can pick, for the static offset runs at a crossing

def test_picked_codes_span_every_ratio_and_count_error():
    from model.measure import picked_codes

    params = parameters()
    expected = set()
    for n in (12, 18, 24):
        calibration = calibrate(params, n)
        expected.update((calibration.code, *calibration.codes_at_count_error))
    codes = picked_codes(params, (12, 18, 24))
    assert codes == list(range(min(expected), max(expected) + 1))
    assert len(codes) >= 2


def test_picked_codes_leave_out_a_ratio_that_no_band_holds():
    from model.measure import picked_codes

    short = parameters(band_freq_hz=band_map(bottom=700e6))
    with pytest.raises(MeasurementError):
        calibrate(short, 12)
    assert picked_codes(short, (12,)) == []
    assert picked_codes(short, (24,))
    assert picked_codes(short, (12, 24)) == picked_codes(short, (24,))
