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
    for duty in (50, 45, 55):
        assert "clock: 50.0 ns, %.1f%% high" % duty in (tmp_path / f"search_duty{duty}.log").read_text()
    assert (tmp_path / "reset.log").exists()


def test_search_runs_name_their_duty_cycle():
    labels = [run[1] for run in logic.runs(logic.netlist_settings((CASES / "logic_lpf_top.spice").read_text()), BANK)]
    assert labels == ["search, 50% duty", "search, 45% duty", "search, 55% duty", "reset"]


# LPF_TOP'S SETTINGS

def test_settings_of_a_small_netlist():
    settings = logic.netlist_settings((CASES / "logic_lpf_top.spice").read_text())
    assert settings["ax_share"] == pytest.approx(1e-12)
    assert settings["by_share"] == pytest.approx(4e-12)
    assert settings["replica_trim"] == -2
    assert settings["bank_lsb"] == pytest.approx(0.025)


BANK = {"share": 4e-12, "step": 0.1e-12, "fixed": 2.15e-12}


def test_model_settings_of_a_small_netlist():
    # the bank's fixed part and 14 steps above it
    params = logic.model_settings(logic.netlist_settings((CASES / "logic_lpf_top.spice").read_text()), BANK)
    assert params == pytest.approx({
        "SHARE_AX": 1e-12, "SHARE_AY": 2e-12, "SHARE_BX": 3e-12, "SHARE_BY": 4e-12, "NOMINAL_CODE": 14,
        "REPLICA_C0": 4e-12, "C_REPLICA": 3.55e-12, "LSB": 0.025, "TRIM": -2,
    })
    assert "-DLPF_NOMINAL_CODE=14" in logic.defines(params)


def test_replica_bank_is_lpf_replicas_own(tmp_path):
    # lpf_replica's sizing, worked by hand from lpf_top's settings
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "leaves.spice").write_text((CASES / "leaf_ports.spice").read_text())
    empty = tmp_path / "none.spice"
    empty.write_text("")
    bank = logic.replica_bank(tmp_path, cells, empty)
    top = logic.model_bench.lpf_top_settings(names=logic.model_bench.REPLICA_SETTINGS + logic.model_bench.BANK_SETTINGS)
    share = top["replica_c0"] / (1 + top["replica_excess"])
    step = top["bank_lsb"] * share
    assert bank["share"] == pytest.approx(share, rel=1e-9)
    assert bank["step"] == pytest.approx(step, rel=1e-9)
    assert bank["fixed"] == pytest.approx(top["bank_fixed"] * share - top["replica_par"] - 0.5 * top["replica_chop"] - 0.5 * step,
                                          rel=1e-9)


def test_replica_bank_without_leaf_netlists_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no leaf netlist"):
        logic.replica_bank(tmp_path, tmp_path / "none")


def test_replica_bank_without_standard_cells_fails(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "leaves.spice").write_text((CASES / "leaf_ports.spice").read_text())
    with pytest.raises(RuntimeError, match="cannot read"):
        logic.replica_bank(tmp_path, cells, tmp_path / "none.spice")


def test_the_project_netlist_gives_every_setting():
    settings = logic.read_settings()
    assert set(settings) == set(logic.SETTINGS)


@pytest.mark.parametrize("old, new, message", [
    ("bank_lsb=0.025", "", "no bank_lsb"),
    ("replica_trim=-2", "trim=-2", "no replica_trim"),
    ("ax_share=1p", "ax_share=1p ax_share=2p", "ax_share 2 times"),
    ("bx_share=3p", "bx_share=3..p", "not a number"),
    ("bx_share=3p", "bx_share={3p}", "not a number"),
    ("bank_lsb=0.025", "bank_lsb=small", "not a number"),
    ("nominal_code=14", "nominal_code=14.5", "not a code"),
    ("nominal_code=14", "nominal_code=32", "not a code"),
])
def test_missing_doubled_or_garbled_settings_fail(old, new, message):
    text = (CASES / "logic_lpf_top.spice").read_text()
    assert old in text
    with pytest.raises(RuntimeError, match=message):
        logic.netlist_settings(text.replace(old, new))


def test_main_stops_on_a_missing_setting(tmp_path, monkeypatch):
    netlist = tmp_path / "lpf_top.spice"
    netlist.write_text((CASES / "logic_lpf_top.spice").read_text().replace("nominal_code=14", ""))
    monkeypatch.setattr(logic, "LPF_TOP", netlist)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    with pytest.raises(RuntimeError, match="no nominal_code"):
        logic.main()
    assert not list((tmp_path / "runs").glob("*.log"))


def test_main_stops_on_a_missing_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "LPF_TOP", tmp_path / "none.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RuntimeError, match="cannot read"):
        logic.main()


def test_search_bench_does_not_compile_without_the_settings(tmp_path):
    sources = [logic.CONTROLLER, logic.MODEL, logic.TESTBENCHES / "tb_cal_search.sv"]
    with pytest.raises(RuntimeError, match="iverilog"):
        logic.run_bench("search", sources, tmp_path, ["-s", "tb_cal_search"])
