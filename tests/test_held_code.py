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


# CLOCK DUTY

def test_duty_defaults_to_half(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DUTY", raising=False)
    assert held_code.clock_duty() == 0.5


@pytest.mark.parametrize("word, duty", [("0.3", 0.3), ("0.45", 0.45), ("7e-1", 0.7)])
def test_duty_from_the_environment(monkeypatch, word, duty):
    monkeypatch.setenv("SIGNOFF_DUTY", word)
    assert held_code.clock_duty() == duty


@pytest.mark.parametrize("word", ["0.4x", "half", "", "0,45"])
def test_duty_refuses_a_garbled_number(monkeypatch, word):
    monkeypatch.setenv("SIGNOFF_DUTY", word)
    with pytest.raises(RuntimeError, match="not a number"):
        held_code.clock_duty()


@pytest.mark.parametrize("word", ["0.299", "0.701", "0", "1", "-0.5"])
def test_duty_refuses_a_value_outside_the_range(monkeypatch, word):
    monkeypatch.setenv("SIGNOFF_DUTY", word)
    with pytest.raises(RuntimeError, match="outside 0.3 to 0.7"):
        held_code.clock_duty()


def test_deck_carries_the_duty():
    name, text = held_code.calibration_deck("header.lib", "netlist.spice", "./ctrl.vvp", 0.45)
    assert name == "cal.sp"
    assert ".param tclk=50n duty=0.45\n" in text
    assert held_code.CLOCK_LINE not in text
    assert "./ctrl.vvp" in text


def test_deck_keeps_the_default_duty():
    name, text = held_code.calibration_deck("header.lib", "netlist.spice", "./ctrl.vvp")
    assert text.count(held_code.CLOCK_LINE) == 1


def test_deck_takes_the_duty_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DUTY", "0.62")
    name, text = held_code.calibration_deck("header.lib", "netlist.spice", "./ctrl.vvp", held_code.clock_duty())
    assert ".param tclk=50n duty=0.62\n" in text
    assert "duty=0.5\n" not in text


@pytest.mark.parametrize("fixture", [
    "* fixture\n.param thigh={duty*tclk}\n",
    "* fixture\n.param tclk=40n duty=0.5\n",
    "* fixture\n.param tclk=50n duty=0.4\n",
])
def test_deck_refuses_a_fixture_without_the_clock_line(tmp_path, monkeypatch, fixture):
    (tmp_path / "fixture.inc").write_text(fixture)
    monkeypatch.setattr(held_code, "BENCHES", tmp_path)
    with pytest.raises(RuntimeError, match="no clock line"):
        held_code.calibration_deck("header.lib", "netlist.spice", "./ctrl.vvp", 0.45)


def test_deck_sets_the_duty_on_a_fixture_of_its_own(tmp_path, monkeypatch):
    (tmp_path / "fixture.inc").write_text("* fixture\n.param tclk=50n duty=0.5\n.param thigh={duty*tclk}\n")
    monkeypatch.setattr(held_code, "BENCHES", tmp_path)
    name, text = held_code.calibration_deck("header.lib", "netlist.spice", "./ctrl.vvp", 0.35)
    assert ".param tclk=50n duty=0.35\n.param thigh={duty*tclk}\n" in text
