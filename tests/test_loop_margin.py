import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_margin", ROOT / "benches" / "loop_margin.py")
loop_margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_margin)

FREQUENCY = np.geomspace(1, 1e9, 901)


def two_poles(dc, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def exact_margin(dc, first, second):
    """Crossing and margin of dc/((1+s/p1)(1+s/p2)) with dc > 1, by bisection on |T| = 1."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_poles(dc, first, second, np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def write_loops(path, loops):
    names = " ".join(f"{name}_re {name}_im" for name in loops)
    rows = [" ".join([f"{f:.10e}"] + [f"{part:.10e}" for gain in loops.values() for part in (gain[k].real, gain[k].imag)])
            for k, f in enumerate(FREQUENCY)]
    path.write_text(f" frequency {names}\n" + "\n".join(rows) + "\n")


# MARGIN OF ONE LOOP

def equal_poles(dc, pole, frequency=FREQUENCY):
    return dc / (1 + 1j * frequency / pole) ** 2


# dc/(1+s/p)^2 crosses at p*sqrt(dc-1) with a phase of -2*atan(sqrt(dc-1)):
# 60 deg of margin at sqrt(3)*p for a gain of 4, 2*atan(1/3) at 3*p for 10
@pytest.mark.parametrize("dc, crossing, want", [(4, math.sqrt(3) * 1e6, 60.0), (10, 3e6, 36.8699)])
def test_equal_pole_loop_known_answer(dc, crossing, want):
    got_dc, got_crossing, got = loop_margin.margin(FREQUENCY, equal_poles(dc, 1e6))
    assert got_dc == pytest.approx(dc, rel=1e-6)
    assert got_crossing == pytest.approx(crossing, rel=2e-3)
    assert got == pytest.approx(want, abs=0.05)


@pytest.mark.parametrize("dc, first, second", [(100, 1e4, 3e6), (16, 1e6, 40e6), (65, 2e4, 30e6)])
def test_two_pole_loop(dc, first, second):
    crossing, want = exact_margin(dc, first, second)
    got_dc, got_crossing, got = loop_margin.margin(FREQUENCY, two_poles(dc, first, second))
    assert got_dc == pytest.approx(dc, rel=1e-6)
    assert got_crossing == pytest.approx(crossing, rel=2e-3)
    assert got == pytest.approx(want, abs=0.1)


def test_wrong_sign_with_a_crossing_gives_a_negative_margin():
    gain = -100 / (1 + 1j * FREQUENCY / 1e4)
    dc, crossing, got = loop_margin.margin(FREQUENCY, gain)
    assert dc == pytest.approx(-100)
    assert got == pytest.approx(-math.degrees(math.atan(crossing / 1e4)), abs=0.1)
    assert got < -80


@pytest.mark.parametrize("dc", [0.3, 3.4e-5, 0.99, -0.3, -3e-5, 0.0])
def test_loop_below_one_gets_no_margin(dc):
    got_dc, crossing, got = loop_margin.margin(FREQUENCY, two_poles(dc, 1e4, 1e7))
    assert got_dc == pytest.approx(dc)
    assert crossing is None
    assert got == 0.0


def test_floor_of_two():
    assert loop_margin.DC_FLOOR == 2.0


def test_loop_just_under_the_floor_gets_no_margin():
    dc = 0.99 * loop_margin.DC_FLOOR
    got_dc, crossing, got = loop_margin.margin(FREQUENCY, equal_poles(dc, 1e6))
    assert got_dc == pytest.approx(dc)
    assert crossing == pytest.approx(math.sqrt(dc - 1) * 1e6, rel=2e-3)
    assert got == 0.0


def test_loop_just_over_the_floor_keeps_its_margin():
    dc = 1.01 * loop_margin.DC_FLOOR
    got_dc, crossing, got = loop_margin.margin(FREQUENCY, equal_poles(dc, 1e6))
    assert got == pytest.approx(180 - 2 * math.degrees(math.atan(math.sqrt(dc - 1))), abs=0.05)
    assert got > 85


def test_floor_can_be_moved():
    gain = equal_poles(4, 1e6)
    assert loop_margin.margin(FREQUENCY, gain, floor=5)[2] == 0.0
    assert loop_margin.margin(FREQUENCY, gain, floor=3)[2] == pytest.approx(60.0, abs=0.05)


def test_loop_above_one_at_the_top_fails():
    with pytest.raises(RuntimeError, match="above one"):
        loop_margin.margin(FREQUENCY, two_poles(1e12, 1e4, 1e7))


# WORST OF THE LOOPS

def printed_figures(tmp_path, monkeypatch, capsys, loops):
    write_loops(tmp_path / "loop_gain.txt", loops)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop_margin.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("order", [("x_a", "idle"), ("idle", "x_a")])
def test_worst_margin_in_either_order(tmp_path, monkeypatch, capsys, order):
    loops = {"x_a": two_poles(16, 1e6, 40e6), "idle": two_poles(65, 2e4, 30e6)}
    printed = printed_figures(tmp_path, monkeypatch, capsys, {name: loops[name] for name in order})
    worst = min(exact_margin(16, 1e6, 40e6)[1], exact_margin(65, 2e4, 30e6)[1])
    assert float(printed["pm_idle_deg"]) != pytest.approx(float(printed["pm_x_a_deg"]), abs=1)
    assert float(printed["pm_deg"]) == pytest.approx(worst, abs=0.1)
    assert float(printed["pm_deg"]) == min(float(printed["pm_x_a_deg"]), float(printed["pm_idle_deg"]))


@pytest.mark.parametrize("order", [("x_a", "y_a", "idle"), ("idle", "y_a", "x_a")])
def test_worst_of_three_known_margins_in_either_order(tmp_path, monkeypatch, capsys, order):
    loops = {"x_a": equal_poles(4, 1e6), "y_a": equal_poles(10, 1e5), "idle": two_poles(65, 2e4, 30e6)}
    printed = printed_figures(tmp_path, monkeypatch, capsys, {name: loops[name] for name in order})
    assert float(printed["pm_x_a_deg"]) == pytest.approx(60.0, abs=0.05)
    assert float(printed["pm_y_a_deg"]) == pytest.approx(36.8699, abs=0.05)
    assert float(printed["pm_deg"]) == pytest.approx(36.8699, abs=0.05)


@pytest.mark.parametrize("order", [("x_a", "y_a"), ("y_a", "x_a")])
def test_a_loop_that_lost_its_gain_sets_the_worst(tmp_path, monkeypatch, capsys, order):
    loops = {"x_a": two_poles(16, 1e6, 40e6), "y_a": two_poles(0.3, 1e4, 1e7)}
    printed = printed_figures(tmp_path, monkeypatch, capsys, {name: loops[name] for name in order})
    assert float(printed["t_dc_y_a"]) == pytest.approx(0.3)
    assert "fu_y_a_mhz" not in printed
    assert float(printed["pm_y_a_deg"]) == 0
    assert float(printed["pm_x_a_deg"]) > 45
    assert float(printed["pm_deg"]) == 0


def test_a_loop_under_the_floor_with_a_crossing_prints_its_figures(tmp_path, monkeypatch, capsys):
    printed = printed_figures(tmp_path, monkeypatch, capsys, {"x_a": equal_poles(1.5, 1e6), "idle": equal_poles(4, 1e6)})
    assert float(printed["t_dc_x_a"]) == pytest.approx(1.5)
    assert float(printed["fu_x_a_mhz"]) == pytest.approx(math.sqrt(0.5), rel=2e-3)
    assert float(printed["pm_x_a_deg"]) == 0
    assert float(printed["pm_deg"]) == 0


def test_a_loop_of_the_wrong_sign_sets_the_worst(tmp_path, monkeypatch, capsys):
    printed = printed_figures(tmp_path, monkeypatch, capsys, {"x_a": two_poles(16, 1e6, 40e6), "y_a": two_poles(-3e-5, 1e4, 1e7)})
    assert float(printed["t_dc_y_a"]) == pytest.approx(-3e-5)
    assert "fu_y_a_mhz" not in printed
    assert float(printed["pm_deg"]) == 0


# FILE

def test_reads_the_wrdata_file(tmp_path):
    write_loops(tmp_path / "loop_gain.txt", {"x_a": two_poles(16, 1e6, 40e6)})
    frequency, loops = loop_margin.read_loops(tmp_path / "loop_gain.txt")
    assert frequency[0] == pytest.approx(1.0)
    assert loops["x_a"][0] == pytest.approx(16 - 1.64e-5j, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="cannot read"):
        loop_margin.read_loops(tmp_path / "loop_gain.txt")


@pytest.mark.parametrize("text, message", [
    (" frequency x_a_re x_a_im\n1 2 x\n", "cannot read"),
    (" frequency x_a_re x_a_im\n" + "1 2 3\n" * 20, "do not rise"),
    (" frequency x_a_re y_a_im\n" + "".join(f"{k + 1} 2 3\n" for k in range(20)), "pairs x_a_re with y_a_im"),
    (" frequency x_a_re\n" + "".join(f"{k + 1} 2\n" for k in range(20)), "pairs of real and imaginary"),
    (" frequency x_a_re x_a_im\n1 2 3\n", "pairs of real and imaginary"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "loop_gain.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError, match=message):
        loop_margin.read_loops(path)


def test_script_without_loop_gains_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_margin.py")], cwd=tmp_path,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot read the loop gains" in done.stderr
    assert "pm_deg" not in done.stdout
