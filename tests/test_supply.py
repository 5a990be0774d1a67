"""Supply probes of the hierarchy and power by block."""

import numpy as np
import pytest

from model import MeasurementError
from model.supply import block_key, block_of, power_by_block, probed_hierarchy

TOP = """* top
.subckt top a b vdd vss
xbias a vdd vss bias_cgm
xvco a b
+ vdd vss ring
.ends top
"""
RING = """* ring
.subckt ring in out vdd vss
xbias in vdd vss vco_bias $ comment
xcore in out vdd vss vco_core
.ends ring
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_probes_every_leaf_and_keeps_the_hierarchy(tmp_path):
    text, tree = probed_hierarchy([write(tmp_path, "top.sp", TOP), write(tmp_path, "ring.sp", RING)])
    print("probed:", tree["top"])
    assert tree["top"] == {"xbias": "vprobe_xbias", "xvco.xbias": "xvco.vprobe_xbias",
                           "xvco.xcore": "xvco.vprobe_xcore"}
    assert "xvco a b vdd vss ring_probed" in text
    assert "vprobe_xcore vdd vdd_xcore 0" in text
    assert "xcore in out vdd_xcore vss vco_core" in text
    assert ".subckt top_probed a b vdd vss" in text


def test_a_leaf_without_vdd_second_from_last_fails(tmp_path):
    bad = TOP.replace("xbias a vdd vss bias_cgm", "xbias a vss vdd bias_cgm")
    with pytest.raises(MeasurementError, match="vdd"):
        probed_hierarchy([write(tmp_path, "top.sp", bad), write(tmp_path, "ring.sp", RING)])


def test_an_unclosed_subcircuit_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not closed"):
        probed_hierarchy([write(tmp_path, "top.sp", TOP.replace(".ends top", ""))])


def test_blocks_of_the_table():
    assert block_of("xvco.xcore") == "ring core"
    assert block_of("xdiv.xcell3") == "divider"
    assert block_of("xdcc.xdacn") == "DCC pump and DACs"
    assert block_of("xquad.xinterp") == "quadrature path"
    assert block_of("xdivider") is None
    assert block_key("DCC pump and DACs") == "power_dcc_pump_and_dacs_mw"


def test_power_is_the_mean_current_times_vdd_in_either_order():
    time = np.linspace(0, 10e-9, 1001)
    square = np.where((time % 2e-9) < 1e-9, 2e-3, 0.0)
    for first, second in ((square, np.full_like(time, 1e-3)), (np.full_like(time, 1e-3), square)):
        powers = power_by_block(time, {"xsplit": first, "xdcc.xbuf": second}, 1.8, 0, 10e-9)
        print("powers:", powers)
        assert powers["splitter"] + powers["output buffer"] == pytest.approx(2 * 1.8e-3, rel=2e-3)
        assert max(powers.values()) == pytest.approx(1.8e-3, rel=2e-3)


def test_leaves_of_one_block_add_up():
    time = np.linspace(0, 1e-9, 11)
    powers = power_by_block(time, {"xdcc.xint1": np.full(11, 1e-3), "xdcc.xint2": np.full(11, 2e-3)}, 2.0, 0, 1e-9)
    assert powers == {"DCC integrators": pytest.approx(6e-3)}


def test_bad_inputs_fail():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError, match="no block"):
        power_by_block(time, {"xunknown": np.ones(11)}, 1.8, 0, 1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        power_by_block(time, {"xsplit": np.ones(11)}, 1.8, 0, 2e-9)
    with pytest.raises(MeasurementError, match="points"):
        power_by_block(time, {"xsplit": np.ones(5)}, 1.8, 0, 1e-9)
