import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model_records", ROOT / "benches" / "model_records.py")
model_records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_records)

LINE = ("replica tt mismatch: vstep=0.046652..0.048362(sigma 0.000401), ratio=1.0351..1.0569(sigma 0.00517), "
        "ladder_ratio=3.1372..3.1486(sigma 0.00266), idle_mv=-0.56227..0.71234(sigma 0.346)\n"
        "held_ac tt mismatch: fc_mhz=10.028..10.215(sigma 0.056), fc_err_pct=0.2769..2.1505(sigma 0.56)\n")


def test_relative_sigma_over_the_middle_of_the_range():
    assert model_records.recorded_sigma(LINE, "replica", "ratio", False) == pytest.approx(0.00517 / 1.046)
    assert model_records.recorded_sigma(LINE, "held_ac", "fc_mhz", False) == pytest.approx(0.056 / 10.1215)


def test_absolute_sigma():
    assert model_records.recorded_sigma(LINE, "replica", "idle_mv", True) == pytest.approx(0.346)


def test_figure_is_not_taken_from_a_longer_name():
    assert model_records.recorded_sigma(LINE, "replica", "ratio", False) != pytest.approx(0.00266 / 3.1429)


def test_missing_bench_fails():
    with pytest.raises(RuntimeError, match="no mismatch line of comparator"):
        model_records.recorded_sigma(LINE, "comparator", "vos_mv", True)


def test_missing_figure_fails():
    with pytest.raises(RuntimeError, match="no range and sigma of droop_pct"):
        model_records.recorded_sigma(LINE, "replica", "droop_pct", False)


def test_params_file_without_a_parameter_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"GM": 1.28e-4}\n')
    with pytest.raises(RuntimeError, match="has no"):
        model_records.load_params(path)


def test_params_file_without_the_shares_or_nominal_code_fails(tmp_path):
    path = tmp_path / "params.json"
    params = {name: 1.0 for name in ("GM", "A0", "T_EXCESS", "C_AX", "V_STEP", "V_REF", "RAMP_GAIN", "C_LOSS",
                                     "VSUPPLY", "REPLICA_C0", "C_REPLICA", "TRIM", "SHARE_AX", "SHARE_AY",
                                     "SHARE_BX")}
    path.write_text(json.dumps(params))
    with pytest.raises(RuntimeError, match="has no NOMINAL_CODE, SHARE_BY"):
        model_records.load_params(path)
    path.write_text(json.dumps({**params, "SHARE_BY": 3.062e-12, "NOMINAL_CODE": 14}))
    assert model_records.load_params(path)["NOMINAL_CODE"] == 14


def test_every_corner_has_the_same_nominal_code():
    assert model_records.nominal_code([{"NOMINAL_CODE": 14}, {"NOMINAL_CODE": 14}]) == 14
    with pytest.raises(RuntimeError, match=r"nominal codes \[12, 14\]"):
        model_records.nominal_code([{"NOMINAL_CODE": 14}, {"NOMINAL_CODE": 12}])
