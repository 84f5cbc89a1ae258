import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot = load("plot_datasheet", "doc/plot_datasheet.py")
runs = load("datasheet_runs", "doc/datasheet_runs.py")

GOOD = """# make datasheet-runs: signoff sim review/review.toml held_ac --corner tt
# Cutoff at each code; schematic, with lpf_gm extracted.
# signoff: held_ac tt code=0.0: fc_mhz=15.039
# exit status 0
# figures tt: code=15, fc_mhz=10.124
# columns: code fc_mhz
0 15.039
1 14.8
"""


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(plot, "RUNS", tmp_path)
    return tmp_path


# DATA FILES

def test_record_reads_columns_and_figures(folder):
    (folder / "cutoff.txt").write_text(GOOD)
    record = plot.Record("cutoff")
    assert list(record.column("fc_mhz")) == [15.039, 14.8]
    assert record.figure("tt", "code") == 15
    assert "--at" not in record.title("Cutoff")


def test_record_refuses_a_missing_file(folder):
    with pytest.raises(plot.Garbled, match="missing"):
        plot.Record("cutoff")


def test_record_refuses_a_garbled_number(folder):
    (folder / "cutoff.txt").write_text(GOOD.replace("14.8", "14.8x"))
    with pytest.raises(plot.Garbled, match="not a number"):
        plot.Record("cutoff")


def test_record_refuses_a_short_row(folder):
    (folder / "cutoff.txt").write_text(GOOD + "2\n")
    with pytest.raises(plot.Garbled, match="1 values for 2 columns"):
        plot.Record("cutoff")


def test_record_refuses_a_failed_run(folder):
    text = GOOD.split("# figures")[0] + "# run failed: signoff sim exited 1\n"
    (folder / "cutoff.txt").write_text(text)
    with pytest.raises(plot.Garbled, match="failed run"):
        plot.Record("cutoff")


def test_record_refuses_a_file_without_its_command(folder):
    (folder / "cutoff.txt").write_text(GOOD.split("\n", 1)[1])
    with pytest.raises(plot.Garbled, match="command"):
        plot.Record("cutoff")


def test_model_plots_are_skipped_when_absent(folder, capsys):
    plot.plot_model_response()
    plot.plot_model_mismatch()
    assert capsys.readouterr().out.count("is not there yet") == 2


# RECORDING

def test_figures_reads_signoff_lines():
    found = runs.figures(["held_ac tt code=3.0: dc_gain_db=-0.13, fc_mhz=14.1", "Not a sign-off."], "held_ac")
    assert found == {"tt code=3.0": {"dc_gain_db": -0.13, "fc_mhz": 14.1}}


def test_decimate_keeps_corners_within_tolerance():
    time = np.linspace(0, 1, 5001)
    ramp = np.clip((time - 0.3) * 10, 0, 1)
    step = (time > 0.6) * 1.2
    data = np.column_stack([time, ramp, step])
    kept, fraction = runs.decimate(data)
    assert len(kept) <= runs.MAX_ROWS
    for column in (1, 2):
        copy = np.interp(time, kept[:, 0], kept[:, column])
        assert np.max(np.abs(copy - data[:, column])) <= fraction * np.ptp(data[:, column]) * 1.0001
