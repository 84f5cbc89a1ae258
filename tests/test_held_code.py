import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("held_code", ROOT / "benches" / "held_code.py")
held_code = importlib.util.module_from_spec(spec)
spec.loader.exec_module(held_code)


# PRINTED FIGURES

def test_values_reads_measures():
    found = held_code.values((CASES / "ac_log.txt").read_text())
    assert found["fc_mhz"] == pytest.approx(9.87654)
    assert found["dc_gain_db"] == pytest.approx(-0.1234)
    assert found["att40_db"] == pytest.approx(47.5)


def test_values_refuses_a_failed_measure():
    with pytest.raises(RuntimeError, match="fc"):
        held_code.values("dc_gain_db = -1.0e-01\nfc                  =  failed\n")


def test_values_skips_a_garbled_number():
    assert "fc_mhz" not in held_code.values("fc_mhz = 9.8x7e+00\n")


# CODE FROM THE HELD LINES

def lines(code, vdd=1.2):
    return {f"code{bit}": vdd * (code >> bit & 1) for bit in range(5)}


@pytest.mark.parametrize("code", [0, 1, 13, 22, 31])
def test_code_of_known_codes(code):
    assert held_code.code_of(lines(code), 1.2) == code


def test_code_of_keeps_bit_order():
    # 13 and 22 are each other's bit reversal
    assert held_code.code_of(lines(13), 1.2) != held_code.code_of(lines(22), 1.2)


def test_code_of_scales_with_supply():
    assert held_code.code_of(lines(13, vdd=1.08), 1.08) == 13
    assert held_code.code_of(lines(13, vdd=1.32), 1.32) == 13


def test_code_of_refuses_a_line_between_rails():
    found = lines(13)
    found["code2"] = 0.6
    with pytest.raises(RuntimeError, match="code2"):
        held_code.code_of(found, 1.2)


def test_code_of_refuses_a_missing_line():
    found = lines(13)
    del found["code4"]
    with pytest.raises(RuntimeError, match="code4"):
        held_code.code_of(found, 1.2)


# NGSPICE RUNS

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_simulate_returns_a_known_divider(tmp_path):
    deck = ("divider.sp", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.op\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n")
    assert held_code.values(held_code.simulate(deck, tmp_path))["vb"] == pytest.approx(0.75)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_simulate_refuses_a_broken_deck(tmp_path):
    deck = ("broken.sp", "broken\nv1 a 0 1\nr1 a b 1k\nxnothing a b nosuchcell\n.op\n.end\n")
    with pytest.raises(RuntimeError, match="broken"):
        held_code.simulate(deck, tmp_path)


def test_main_refuses_an_unknown_analysis():
    with pytest.raises(SystemExit):
        held_code.main("tran")
