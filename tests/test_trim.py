import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "review"))

import trim  # noqa: E402


def ramp(code, offset=20.0, scale=3000.0):
    """A held ramp proportional to 1 / (code + offset), as a bank linear in the code gives."""
    return scale / (code + offset)


def test_crossing_known_answer():
    # scale / (code + 20) = 100 at code 10
    assert trim.crossing([(8, ramp(8)), (14, ramp(14))], 100.0) == pytest.approx(10.0)


@pytest.mark.parametrize("points", [[(8, ramp(8)), (14, ramp(14))], [(14, ramp(14)), (8, ramp(8))]])
def test_crossing_in_either_order(points):
    assert trim.crossing(points, ramp(12.3)) == pytest.approx(12.3)


def test_crossing_beyond_the_points_extrapolates():
    assert trim.crossing([(10, ramp(10)), (22, ramp(22))], ramp(30)) == pytest.approx(30.0)


@pytest.mark.parametrize("points, level", [
    ([(10, ramp(10)), (10, ramp(10))], 100.0),   # one code twice
    ([(10, 0.0), (22, ramp(22))], 100.0),         # a ramp of zero
    ([(10, ramp(10)), (22, ramp(22))], -1.0),     # a level below zero
    ([(10, ramp(22)), (22, ramp(10))], 100.0),    # a ramp that rises with the code
])
def test_points_that_cannot_be_interpolated_fail(points, level):
    with pytest.raises(RuntimeError):
        trim.crossing(points, level)


@pytest.mark.parametrize("estimate, codes", [(12.4, (12, 13)), (-3.0, (0, 1)), (35.2, (30, 31)), (31.0, (30, 31))])
def test_bracket_stays_on_the_bank(estimate, codes):
    assert trim.bracket(estimate) == codes


def test_search_refines_around_the_first_estimate():
    runs = []

    def run(code):
        runs.append(code)
        return ramp(code)

    found, points = trim.search(run, lambda points: ramp(17.6), (10, 22))
    assert found == pytest.approx(17.6)
    assert runs == [10, 22, 17, 18]
    assert set(points) == {10, 17, 18, 22}


# REPLICA EXCESS AS A TRIM

TOP = """* top
.param nominal_code=14 replica_c0=4p
+ replica_excess=0.0395 replica_trim=0
.param bank_fixed=0.695 bank_lsb=0.024
.subckt lpf_top VDD VSS
.param bank_lsb=0.5
.ends lpf_top
"""


def write_top(tmp_path, text=TOP):
    path = tmp_path / "lpf_top.spice"
    path.write_text(text)
    return path


def replica_node(c0, excess, trim_steps, code, fixed=0.695, lsb=0.024, par=0.573, chop=0.167):
    """lpf_replica's bank at a code in pF, with the par and half the chop that it leaves room for."""
    share = c0 / (1 + excess)
    cfix = fixed * share - par - 0.5 * chop - 0.5 * lsb * share + 0.25 * lsb * share * trim_steps
    return cfix + code * lsb * share + par + 0.5 * chop


def test_top_settings_of_the_design():
    settings = trim.top_settings()
    assert set(settings) == set(trim.TOP_SETTINGS)
    assert settings["bank_lsb"] > 0


def test_top_settings_skip_a_subcircuit(tmp_path):
    settings = trim.top_settings(write_top(tmp_path))
    assert settings["bank_lsb"] == 0.024
    assert settings["replica_excess"] == 0.0395


def test_excess_trim_steps_known_answer():
    # 0.695 + 0.024 * 13.5 = 1.019 of the share, 0.0395 / 1.0395 = 0.038 of it
    # gone, 1.019 * 0.038 / 0.024 = 1.6134 LSB, so -6.4535 quarter steps
    assert trim.excess_trim_steps(0.0395, 0.695, 0.024, 14) == pytest.approx(-6.4535, abs=1e-3)


def test_excess_trim_steps_match_the_replica_node():
    steps = trim.excess_trim_steps(0.0395, 0.695, 0.024, 14)
    assert replica_node(4.0, 0.0, steps, 14) == pytest.approx(replica_node(4.0, 0.0395, 0, 14), rel=1e-12)
    assert replica_node(4.0, 0.0, steps / 2, 14) != pytest.approx(replica_node(4.0, 0.0395, 0, 14), rel=1e-3)
    assert replica_node(4.0, 0.0, -steps, 14) != pytest.approx(replica_node(4.0, 0.0395, 0, 14), rel=1e-3)


def test_zero_excess_is_zero_steps():
    assert trim.excess_trim_steps(0.0, 0.695, 0.024, 14) == 0.0


@pytest.mark.parametrize("excess", [0.0395, 0.01])
def test_excess_shrinks_so_its_steps_are_negative(excess):
    assert trim.excess_trim_steps(excess, 0.695, 0.024, 14) < 0
    assert trim.excess_trim_steps(-excess, 0.695, 0.024, 14) > 0


def test_excess_trim_steps_grow_with_the_code():
    assert trim.excess_trim_steps(0.0395, 0.695, 0.024, 22) < trim.excess_trim_steps(0.0395, 0.695, 0.024, 14)


@pytest.mark.parametrize("name", trim.TOP_SETTINGS)
def test_missing_setting_fails(tmp_path, name):
    text = TOP.replace(f" {name}=", " unused_setting=")
    with pytest.raises(RuntimeError, match=f"sets no {name}"):
        trim.top_settings(write_top(tmp_path, text))


@pytest.mark.parametrize("old, new, message", [
    ("replica_excess=0.0395", "replica_excess=0.03.95", "not a number"),
    ("bank_lsb=0.024", "bank_lsb={0.024}", "not a number"),
    ("bank_lsb=0.024", "bank_lsb=0", "size no replica"),
    ("replica_excess=0.0395", "replica_excess=-1", "size no replica"),
    ("nominal_code=14", "nominal_code=14 nominal_code=15", "2 times"),
])
def test_garbled_setting_fails(tmp_path, old, new, message):
    with pytest.raises(RuntimeError, match=message):
        trim.top_settings(write_top(tmp_path, TOP.replace(old, new)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="cannot read"):
        trim.top_settings(tmp_path / "lpf_top.spice")
