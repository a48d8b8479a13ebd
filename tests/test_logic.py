import subprocess
import sys

import pytest

from measure import logic
from measure.common import MeasureError

BENCH_OUTPUT = """case boundaries: 253 checks, 0 failed
FAIL chain: the load moved trim before the row start
case chain: 20 checks, 3 failed
384 checks, 3 failed; known misses: chain
failures = 3
"""


def test_count_reads_the_bench_figure():
    assert logic.count(BENCH_OUTPUT, "failures") == 3
    assert logic.count("16 resets\nunknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "case chain: 20 checks, 3 failed\n",
    "failures = three\n",
    "failures = 2.5\n",
    "failures = -1\n",
    "failures =\n",
    "failures = 1\nfailures = 0\n",
])
def test_count_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(MeasureError):
        logic.count(text, "failures")


def test_quiet_parameters_zero_the_noise_only(tmp_path):
    source = tmp_path / "params.txt"
    source.write_text("# block runs\nlsb_mv = 0.5\nnoise_uv = 190\ncmp_offset_mv = 0.1\n")
    logic.quiet_parameters(source, tmp_path / "quiet.txt")
    lines = (tmp_path / "quiet.txt").read_text().splitlines()
    assert lines[:2] == ["# block runs", "lsb_mv = 0.5"]
    assert lines[2].startswith("noise_uv = 0 ")
    assert lines[3] == "cmp_offset_mv = 0.1"


def test_quiet_parameters_need_the_file_and_its_noise(tmp_path):
    with pytest.raises(MeasureError):
        logic.quiet_parameters(tmp_path / "missing.txt", tmp_path / "quiet.txt")
    source = tmp_path / "params.txt"
    source.write_text("lsb_mv = 0.5\n")
    with pytest.raises(MeasureError):
        logic.quiet_parameters(source, tmp_path / "quiet.txt")


def run_module(tmp_path, monkeypatch, body):
    source = tmp_path / "fake.sv"
    source.write_text(f"module fake;\n  initial begin\n{body}\n  end\nendmodule\n")
    monkeypatch.setitem(logic.BENCHES, "reset", ([str(source)], "unknown_outputs"))
    return logic.measure("reset", tmp_path / "run")


def test_measure_returns_the_printed_count(tmp_path, monkeypatch):
    output, value = run_module(tmp_path, monkeypatch, '    $display("unknown_outputs = 4");\n    $finish;')
    assert value == 4 and "unknown_outputs = 4" in output


@pytest.mark.parametrize("body", [
    '    $display("unknown_outputs = 0")\n    $finish;',
    '    $display("unknown_outputs = 0");\n    $fatal(1, "stopped");',
    '    $display("done");\n    $finish;',
])
def test_measure_fails_on_a_bad_compile_a_crash_or_no_count(tmp_path, monkeypatch, body):
    with pytest.raises(MeasureError):
        run_module(tmp_path, monkeypatch, body)


def test_runner_prints_no_figure_when_it_cannot_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.logic", "bench", "--params", str(tmp_path / "none.txt"),
                             "--folder", str(tmp_path / "run")], capture_output=True, text=True,
                            cwd=logic.ROOT)
    assert result.returncode != 0
    assert "failures" not in result.stdout
