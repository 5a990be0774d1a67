"""Calibration rows of the model bench."""

import pytest

from benches import model as model_bench
from model import MeasurementError


def no_band(params, n):
    raise MeasurementError(f"no band holds N = {n}: the logic sets cal_error")


def rows_of(capsys):
    rows = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        rows[name] = float(value)
    return rows


@pytest.fixture
def runs(monkeypatch):
    def install(results):
        monkeypatch.setattr(model_bench, "cold_starts", lambda corner, params: results)
        monkeypatch.setattr(model_bench, "calibrate", no_band)
    return install


def test_calibration_counts_cal_error_and_missing_lock(runs, capsys):
    runs([(12, None, None, True), (13, None, None, False), (14, 10e-6, 20e-12, False)])
    model_bench.calibration_rows(None, None)
    rows = rows_of(capsys)
    assert rows["failed_ratios"] == 2
    assert (rows["locked_n12"], rows["locked_n13"], rows["locked_n14"]) == (0, 0, 1)
    assert "bw_n12_mhz" not in rows


def test_calibration_of_locked_ratios_reads_zero(runs, capsys):
    runs([(n, 10e-6, 5e-12, False) for n in (12, 24)])
    model_bench.calibration_rows(None, None)
    assert rows_of(capsys)["failed_ratios"] == 0


def test_cold_starts_refuse_a_short_result(monkeypatch, tmp_path):
    import benches.cold_start

    class Params:
        def save(self, path):
            path.write_text("{}")

    class Corner:
        work = tmp_path

    monkeypatch.setattr(benches.cold_start, "cold_start", lambda path, ratios, work: [(12, 1e-6, 0.0, False)])
    with pytest.raises(model_bench.BenchError):
        model_bench.cold_starts(Corner(), Params())
