#==============================================================================
# test_worst.py -- worst picks
#==============================================================================

import pytest

from seclift import worst
from seclift.gain import MeasurementError


def test_least_either_order():
    assert worst.least({"code0": 71.0, "code7": 64.5}) == ("code7", 64.5)
    assert worst.least({"code7": 64.5, "code0": 71.0}) == ("code7", 64.5)


def test_largest_either_order():
    assert worst.largest({"a": 0.01, "b": 0.03}) == ("b", 0.03)
    assert worst.largest({"b": 0.03, "a": 0.01}) == ("b", 0.03)


@pytest.mark.parametrize("named", [{}, {"a": float("nan")}, {"a": None}])
def test_garbled_fails(named):
    with pytest.raises(MeasurementError):
        worst.least(named)
