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
