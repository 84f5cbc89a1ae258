"""The trial decisions of review/cal_wave.sp on synthetic calibrations with known overdrives."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "review" / "cal_wave.sp"

# held ramp at the strobe, V_REF at the opening edge (mV), COMP as read
TRIALS = [(148.45, 148.40, 0), (150.0, 148.0, 1), (147.0, 148.0, 1), (148.2, 148.0, 0), (147.8, 148.0, 0)]
OVERDRIVES = [0.05, 2.0, -1.0, 0.2, -0.2]


def control_block():
    text = DECK.read_text()
    block = re.search(r"^\.control\n(.*?)^\.endc\n", text, re.S | re.M)
    assert block, f"{DECK} has no control block"
    lines = block[1].splitlines()
    assert sum(line.startswith("tran ") for line in lines) == 1
    return "\n".join("tran 1n 2.6u 0 1n" if line.startswith("tran ") else line for line in lines)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def synthetic(trials, rsti_falls=True):
    """A stand-in for lpf_top with five trials of 300 ns from 1 us. V_REF drops
    by 0.4 mV after each opening edge, so only V_REF at that edge gives the
    overdrives above."""
    ramp, vref, rsti, strobe, comp = [(0, 0)], [(0, 0.148)], [(0, 1.2)], [(0, 0)], [(0, 0)]
    for trial, (ramp_mv, vref_mv, high) in enumerate(trials):
        start = 1e-6 + trial * 300e-9
        ramp += [(start + 49e-9, 0), (start + 50e-9, ramp_mv * 1e-3), (start + 100e-9, ramp_mv * 1e-3), (start + 101e-9, 0)]
        vref += [(start - 50e-9, vref_mv * 1e-3), (start + 1e-9, vref_mv * 1e-3), (start + 10e-9, (vref_mv - 0.4) * 1e-3),
                 (start + 150e-9, (vref_mv - 0.4) * 1e-3)]
        if rsti_falls:
            rsti += [(start, 1.2), (start + 100e-12, 0), (start + 100e-9, 0), (start + 100.1e-9, 1.2)]
        strobe += [(start + 75e-9, 0), (start + 75.1e-9, 1.2), (start + 125e-9, 1.2), (start + 125.1e-9, 0)]
        comp += [(start + 80e-9, comp[-1][1]), (start + 80.1e-9, 1.2 * high)]
    last = 1e-6 + len(trials) * 300e-9
    return "\n".join([
        "synthetic calibration",
        ".subckt stand_in",
        f"vrp rampp 0 {pwl(ramp)}",
        "vrn rampn 0 0",
        f"vfp vrefp 0 {pwl(vref)}",
        "vfn vrefn 0 0",
        ".ends",
        "xdut stand_in",
        "vdd vdd 0 1.2",
        "vrstn rstn 0 pwl(0 0 0.2u 0 0.2001u 1.2)",
        f"vrsti rsti 0 {pwl(rsti)}",
        f"vstrobe strobe 0 {pwl(strobe)}",
        f"vcomp comp 0 {pwl(comp)}",
        f"vdone done 0 pwl(0 0 {last:.6e} 0 {last + 1e-10:.6e} 1.2)",
        "vc4 code4 0 0", "vc3 code3 0 1.2", "vc2 code2 0 1.2", "vc1 code1 0 1.2", "vc0 code0 0 1.2",
        ".control", control_block(), ".endc", ".end", ""])


def run(tmp_path, deck):
    (tmp_path / "synthetic.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "synthetic.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def values(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", output, re.M)}


def test_overdrives_against_vref_at_the_opening_edge(tmp_path):
    found = values(run(tmp_path, synthetic(TRIALS)))
    for trial, overdrive in enumerate(OVERDRIVES, 1):
        assert found[f"overdrive{trial}_mv"] == pytest.approx(overdrive, abs=1e-3)
    assert [found[f"decision{trial}"] for trial in range(1, 6)] == [0, 1, 1, 0, 0]


def test_wrong_trials_count_only_an_overdrive_of_0p1_mv_or_more(tmp_path):
    # trials 3 and 4 are decided against 1 mV and 0.2 mV, trial 1 against 0.05 mV
    assert values(run(tmp_path, synthetic(TRIALS)))["wrong_trials"] == 2


def test_every_trial_right_gives_no_wrong_trial(tmp_path):
    right = [(ramp, vref, int(ramp > vref)) for ramp, vref, _ in TRIALS]
    assert values(run(tmp_path, synthetic(right)))["wrong_trials"] == 0


def test_no_opening_edge_leaves_no_count(tmp_path):
    output = run(tmp_path, synthetic(TRIALS, rsti_falls=False))
    assert "wrong_trials" not in values(output)
    assert re.search(r"error|failed", output, re.I)
