import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


# PRINTED FIGURES

def test_figure_reads_a_run_log():
    assert logic.figure((CASES / "logic_failures_2.log").read_text(), "failures") == 2


def test_figure_reads_each_name_alone():
    text = "unknown_outputs = 5\nfailures = 0\n"
    assert logic.figure(text, "unknown_outputs") == 5
    assert logic.figure(text, "failures") == 0


def test_figure_refuses_a_missing_line():
    with pytest.raises(RuntimeError, match="failures"):
        logic.figure("fail: target 3: held code expected 3, got 4\n", "failures")


@pytest.mark.parametrize("word", ["2x", "two", "-1", "2.5", ""])
def test_figure_refuses_a_garbled_number(word):
    with pytest.raises(RuntimeError):
        logic.figure(f"failures = {word}\n", "failures")


def test_figure_refuses_two_lines():
    with pytest.raises(RuntimeError, match="2 lines"):
        logic.figure("failures = 0\nfailures = 3\n", "failures")


# ICARUS RUNS

def test_run_bench_refuses_a_compile_error(tmp_path):
    with pytest.raises(RuntimeError, match="iverilog"):
        logic.run_bench("broken", [CASES / "logic_broken.sv"], tmp_path)
    assert (tmp_path / "broken_compile.log").read_text()


def test_silent_bench_has_no_figure(tmp_path):
    output = logic.run_bench("silent", [CASES / "logic_silent.sv"], tmp_path)
    with pytest.raises(RuntimeError, match="no 'failures = N' line"):
        logic.figure(output, "failures")


def test_run_bench_refuses_a_stopped_simulation(tmp_path):
    with pytest.raises(RuntimeError, match="did not finish"):
        logic.run_bench("stopped", [CASES / "logic_fatal.sv"], tmp_path)


def test_main_writes_its_runs_in_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    logic.main()
    printed = capsys.readouterr().out
    assert logic.figure(printed, "failures") >= 0
    assert logic.figure(printed, "unknown_outputs") >= 0
    assert (tmp_path / "search.log").exists() and (tmp_path / "reset.log").exists()
