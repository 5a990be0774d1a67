"""Reset test script."""

import pytest

from benches import reset
from benches.spicerun import BenchError

OUTPUT_BITS = 41


def test_reset_never_asserted_leaves_every_output_unknown(tmp_path, capsys):
    assert reset.main(["--no-reset", "--work", str(tmp_path)]) == 0
    assert capsys.readouterr().out == f"unknown_outputs = {OUTPUT_BITS}\n"


def test_missing_count_line_is_an_error():
    with pytest.raises(BenchError):
        reset.unknown_outputs("reset_tb: sampled 16 cycles with clk running and fb idle\n")


def test_compile_error_is_an_error(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a;\nendmodule\n")
    with pytest.raises(BenchError):
        reset.compile_testbench(tmp_path, [broken])


def test_missing_simulator_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert reset.main(["--work", str(tmp_path)]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out
