#==============================================================================
# test_gain.py -- gain fit and gain error
#==============================================================================

import math

import numpy as np
import pytest

from seclift import gain

LEVELS = np.array([0.0, 0.4, -0.4, 0.2, -0.2])


def test_exact_gain_of_two():
    fitted, offset = gain.fit(LEVELS, 2.0 * LEVELS + 0.001)
    assert fitted == pytest.approx(2.0, abs=1e-12)
    assert offset == pytest.approx(0.001, abs=1e-12)
    assert gain.error_pct(fitted) == pytest.approx(0.0, abs=1e-9)


def test_deficit_is_negative_signed_and_positive_magnitude():
    fitted, _ = gain.fit(LEVELS, 1.996 * LEVELS)
    assert gain.error_signed_pct(fitted) == pytest.approx(-0.2, abs=1e-9)
    assert gain.error_pct(fitted) == pytest.approx(0.2, abs=1e-9)


def test_excess_is_positive():
    fitted, _ = gain.fit(LEVELS, 2.002 * LEVELS)
    assert gain.error_signed_pct(fitted) == pytest.approx(0.1, abs=1e-9)
    assert gain.error_pct(fitted) == pytest.approx(0.1, abs=1e-9)


def test_half_gain_is_caught():
    fitted, _ = gain.fit(LEVELS, LEVELS)
    assert gain.error_pct(fitted) == pytest.approx(50.0)


def test_out_err_worst_level_either_order():
    vout = 2.0 * LEVELS
    vout[1] += 0.003
    vout[4] -= 0.001
    assert gain.out_err_mv(LEVELS, vout) == pytest.approx(3.0)
    assert gain.out_err_mv(LEVELS[::-1], vout[::-1]) == pytest.approx(3.0)


def test_out_err_sign_of_input():
    assert gain.out_err_mv([0.4], [-0.8]) == pytest.approx(1600.0)


@pytest.mark.parametrize("vin, vout", [
    ([], []),
    ([0.4, 0.4], [0.8, 0.8]),
    ([0.4, -0.4], [0.8]),
    ([0.4, float("nan")], [0.8, -0.8]),
])
def test_garbled_input_fails(vin, vout):
    with pytest.raises(gain.MeasurementError):
        gain.fit(vin, vout)


def test_infinite_gain_fails():
    with pytest.raises(gain.MeasurementError):
        gain.error_pct(math.inf)
