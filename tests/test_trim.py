#==============================================================================
# test_trim.py -- C_ch code choice
#==============================================================================

import pytest

from seclift import trim
from seclift.gain import MeasurementError


def test_interpolated_code_on_a_line():
    # error = -0.035 + 0.01 code crosses zero at 3.5, rounded up
    assert trim.interpolated_code(-0.035, 0.035) == 4
    assert trim.interpolated_code(-0.02, 0.05) == 2


def test_interpolated_code_falling_line():
    assert trim.interpolated_code(0.05, -0.02) == 5


def test_interpolated_code_clips_to_range():
    assert trim.interpolated_code(-0.1, -0.05) == 7
    assert trim.interpolated_code(0.05, 0.1) == 0


def test_neighbour_toward_zero():
    assert trim.neighbour_code(3, -0.004, -0.03, 0.04) == 4
    assert trim.neighbour_code(3, 0.004, -0.03, 0.04) == 2
    assert trim.neighbour_code(3, -0.004, 0.03, -0.04) == 2


def test_neighbour_at_the_ends_stays_in_range():
    assert trim.neighbour_code(7, -0.01, -0.03, 0.04) == 6
    assert trim.neighbour_code(0, 0.01, -0.03, 0.04) == 1


def test_choose_least_magnitude_either_order():
    assert trim.choose({0: -0.03, 7: 0.04, 3: 0.006, 4: -0.002}) == 4
    assert trim.choose({4: 0.002, 3: -0.006, 7: 0.04, 0: -0.03}) == 4


def test_choose_tie_takes_lower_code():
    assert trim.choose({5: 0.001, 4: -0.001}) == 4


def test_bracket_sign():
    assert trim.bracket_pct(-0.03, 0.04) == pytest.approx(0.03)
    assert trim.bracket_pct(-0.05, 0.02) == pytest.approx(0.02)
    assert trim.bracket_pct(0.01, 0.04) == pytest.approx(-0.01)
    assert trim.bracket_pct(-0.03, -0.01) == pytest.approx(-0.01)


@pytest.mark.parametrize("errors", [{}, {2: float("nan")}, {9: 0.0}])
def test_choose_garbled_fails(errors):
    with pytest.raises(MeasurementError):
        trim.choose(errors)


def test_missing_error_fails():
    with pytest.raises(MeasurementError):
        trim.interpolated_code(None, 0.01)
