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


def test_on_line_known_points():
    assert trim.on_line(0, -0.03, 0.04) == pytest.approx(-0.03)
    assert trim.on_line(7, -0.03, 0.04) == pytest.approx(0.04)
    assert trim.on_line(3, -0.035, 0.035) == pytest.approx(-0.005)
    assert trim.on_line(3, 0.035, -0.035) == pytest.approx(0.005)


def test_on_line_out_of_range_fails():
    with pytest.raises(MeasurementError):
        trim.on_line(8, -0.03, 0.04)


def test_bracket_sign():
    assert trim.bracket_pct(-0.03, 0.04) == pytest.approx(0.03)
    assert trim.bracket_pct(-0.05, 0.02) == pytest.approx(0.02)
    assert trim.bracket_pct(0.01, 0.04) == pytest.approx(-0.01)
    assert trim.bracket_pct(-0.03, -0.01) == pytest.approx(-0.01)


def test_missing_error_fails():
    with pytest.raises(MeasurementError):
        trim.interpolated_code(None, 0.01)


#------------------------------------------------------------------------------
# Trim bench logs
#------------------------------------------------------------------------------

LOG = """code 0: -0.00530 % at the trim point
code 7: +0.00100 % at the trim point
gain_error_pct = 0.00918352
gain_error_signed_pct = -0.00918352
bracket_pct = 0.0009962
code = 5
"""


def test_log_known_run():
    scan, figures = trim.read_log(LOG)
    assert scan == {0: pytest.approx(-0.0053), 7: pytest.approx(0.001)}
    assert figures["code"] == 5
    assert figures["gain_error_signed_pct"] == pytest.approx(-0.00918352)
    assert figures["bracket_pct"] == pytest.approx(0.0009962)


def test_log_missing_figure_fails():
    with pytest.raises(MeasurementError):
        trim.read_log(LOG.replace("bracket_pct", "bracket"))


def test_log_missing_code_end_fails():
    with pytest.raises(MeasurementError):
        trim.read_log(LOG.replace("code 7:", "code 6:"))


def test_log_garbled_number_fails():
    with pytest.raises(MeasurementError):
        trim.read_log(LOG.replace("= 5\n", "= nan\n"))


def test_log_chosen_code_out_of_range_fails():
    with pytest.raises(MeasurementError):
        trim.read_log(LOG.replace("code = 5", "code = 9"))
