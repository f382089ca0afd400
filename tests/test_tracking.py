#==============================================================================
# test_tracking.py -- harmonics of a tracked sine and the input bandwidth
#==============================================================================

import math

import numpy as np
import pytest

from seclift import spectrum, tracking
from seclift.gain import MeasurementError

INDEX = np.arange(32)


def tone(cycles, hd2_dbc=None, hd3_dbc=None, amplitude=0.8):
    phase = 2.0 * np.pi * cycles * INDEX / 32 + 0.3
    record = amplitude * np.sin(phase)
    if hd2_dbc is not None:
        record += amplitude * 10.0 ** (hd2_dbc / 20.0) * np.sin(2.0 * phase)
    if hd3_dbc is not None:
        record += amplitude * 10.0 ** (hd3_dbc / 20.0) * np.sin(3.0 * phase)
    return record


#------------------------------------------------------------------------------
# Harmonics
#------------------------------------------------------------------------------

def test_hd3_known_level():
    figures = tracking.figures(tone(3, hd2_dbc=-90.0, hd3_dbc=-60.0), 3)
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["hd2_dbc"] == pytest.approx(-90.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.01)


def test_hd3_folds_near_nyquist():
    assert spectrum.harmonic_bin(15, 3, 32) == 13
    assert spectrum.harmonic_bin(15, 2, 32) == 2
    figures = tracking.figures(tone(15, hd3_dbc=-50.0), 15)
    assert figures["hd3_dbc"] == pytest.approx(-50.0, abs=0.01)


def test_harmonic_on_signal_fails():
    with pytest.raises(MeasurementError):
        spectrum.harmonic_dbc(tone(8), 8, 4)


def test_wrong_cycle_count_fails():
    with pytest.raises(MeasurementError):
        tracking.figures(tone(3, hd3_dbc=-60.0), 5)


#------------------------------------------------------------------------------
# Bandwidth
#------------------------------------------------------------------------------

def test_bandwidth_interpolated_either_order():
    points = [(1e6, -84.0), (10e6, -64.0)]
    for order in (points, points[::-1]):
        frequency, how = tracking.bandwidth(order, -74.0)
        assert how == "interpolated"
        assert frequency == pytest.approx(math.sqrt(10.0) * 1e6, rel=1e-9)


def test_bandwidth_extrapolated_below_lowest():
    frequency, how = tracking.bandwidth([(4.6875e6, -50.0), (0.9375e6, -64.0)], -74.0)
    assert how == "extrapolated"
    assert frequency < 0.9375e6
    assert frequency == pytest.approx(0.9375e6 * 5.0 ** (-10.0 / 14.0), rel=1e-6)


def test_bandwidth_above_highest():
    assert tracking.bandwidth([(1e6, -90.0), (4e6, -80.0)], -74.0) == (4e6, "above")


def test_bandwidth_bad_points_fail():
    with pytest.raises(MeasurementError):
        tracking.bandwidth([(1e6, -70.0)], -74.0)
    with pytest.raises(MeasurementError):
        tracking.bandwidth([(1e6, -70.0), (4e6, -72.0)], -74.0)
    with pytest.raises(MeasurementError):
        tracking.bandwidth([(1e6, float("nan")), (4e6, -72.0)], -74.0)


#------------------------------------------------------------------------------
# Record
#------------------------------------------------------------------------------

def test_record_takes_the_last_conversions(monkeypatch):
    records = [{"vout": float(value)} for value in range(40)]
    monkeypatch.setattr(tracking, "conversions", lambda plot, skip: (records[skip:], []))
    assert list(tracking.held_record({}, points=32, skip=2)) == list(range(8, 40))


def test_record_too_short_fails(monkeypatch):
    records = [{"vout": 0.0}] * 33
    monkeypatch.setattr(tracking, "conversions", lambda plot, skip: (records[skip:], []))
    with pytest.raises(MeasurementError):
        tracking.held_record({}, points=32, skip=2)
