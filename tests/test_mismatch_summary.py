import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "review"))

import mismatch_summary  # noqa: E402


def test_figures_of_one_sample():
    assert mismatch_summary.sample_figures("code = 14\nsettled_us = 3.66\nfc_mhz = 10.006\n") == (14, 10.006)


def test_a_sample_without_a_cutoff_is_a_failed_run():
    assert mismatch_summary.sample_figures("code = 14\nheld_code.py: ngspice failed\n") is None


@pytest.mark.parametrize("text", ["code = 14\nfc_mhz = nan\n", "code = x\nfc_mhz = 10.0\n", "fc_mhz = 10.0\n"])
def test_garbled_sample_logs_fail(text):
    with pytest.raises(ValueError):
        mismatch_summary.sample_figures(text)


def test_spread_known_answer():
    mean, sigma, worst, outside = mismatch_summary.spread([9.9, 10.1, 10.3, 10.6])
    assert mean == pytest.approx(10.225)
    assert sigma == pytest.approx(100 * 0.2986079 / 10.225, rel=1e-5)
    assert worst == pytest.approx(6.0)
    assert outside == 1


@pytest.mark.parametrize("values", [[9.4, 10.2], [10.2, 9.4]])
def test_worst_is_the_largest_error_in_either_order(values):
    assert mismatch_summary.spread(values)[2] == pytest.approx(-6.0)


def test_one_sample_has_no_spread():
    with pytest.raises(ValueError):
        mismatch_summary.spread([10.0])


def test_summary_of_a_run_folder(tmp_path, capsys):
    for corner, cutoffs in (("tt", [10.0, 10.2, None]), ("ss_cold", [9.8, 10.4])):
        for index, value in enumerate(cutoffs, 1):
            folder = tmp_path / "spec" / "ac" / f"{corner}_sample_S{index:04d}"
            folder.mkdir(parents=True)
            text = "code = 14\n" + ("" if value is None else f"fc_mhz = {value}\n")
            (folder / "command.log").write_text(text)
    mismatch_summary.main(tmp_path)
    printed = capsys.readouterr().out
    assert "tt_sample_S0003 no cutoff: the run failed" in printed
    assert "# tt: 2 samples" in printed and "1 failed" in printed
    assert "# ss_cold: 2 samples" in printed and "worst +4.00%" in printed


def test_a_folder_without_samples_fails(tmp_path):
    with pytest.raises(SystemExit):
        mismatch_summary.main(tmp_path)
