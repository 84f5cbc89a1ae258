"""The cal_wave record's summary of each trial, on logs written here."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "review"))

import cal_wave_summary  # noqa: E402

LOG = """cal_wave tt: something
overdrive1_mv = 0.5
decision1 = 1
overdrive2_mv = -2.25
decision2 = 0
overdrive3_mv = 0.125
decision3 = 1
overdrive4_mv = -0.0625
decision4 = 0
overdrive5_mv = 3
decision5 = 1
wrong_trials = 0
code = 21
"""


def write(folder, corner, text):
    path = folder / "spec" / "cal_wave" / corner / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_trials_in_order_with_their_decisions():
    lines = cal_wave_summary.summary("tt", cal_wave_summary.figures(LOG))
    assert lines[0] == "tt trial 1: overdrive_mv 0.5000 decision 1"
    assert lines[1] == "tt trial 2: overdrive_mv -2.2500 decision 0"
    assert lines[4] == "tt trial 5: overdrive_mv 3.0000 decision 1"
    assert lines[5] == "tt: wrong_trials 0 code 21"


def test_missing_trial_fails():
    with pytest.raises(ValueError, match="overdrive4_mv"):
        cal_wave_summary.summary("tt", cal_wave_summary.figures(LOG.replace("overdrive4_mv", "overdrive_four")))


def test_garbled_number_fails():
    with pytest.raises(ValueError, match="not a number"):
        cal_wave_summary.figures(LOG.replace("code = 21", "code = 2x1"))


def test_a_corner_without_log_fails_the_run(tmp_path, capsys):
    write(tmp_path, "tt", LOG)
    assert cal_wave_summary.main(tmp_path, ["tt", "ss_cold"]) == 1
    out = capsys.readouterr().out
    assert "tt: wrong_trials 0 code 21" in out
    assert "ss_cold:" in out


def test_every_corner_present_passes(tmp_path):
    write(tmp_path, "tt", LOG)
    write(tmp_path, "ff_hot", LOG.replace("code = 21", "code = 16"))
    assert cal_wave_summary.main(tmp_path, ["tt", "ff_hot"]) == 0
