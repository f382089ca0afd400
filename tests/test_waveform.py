#==============================================================================
# test_waveform.py -- edges, samples, settling and averages
#==============================================================================

import numpy as np
import pytest

from seclift import waveform
from seclift.gain import MeasurementError


def test_crossings_of_a_ramp():
    time = np.linspace(0.0, 4.0, 401)
    signal = np.abs(((time + 1.0) % 2.0) - 1.0)        # triangle, peaks at 1, 3
    rises = waveform.crossings(time, signal, 0.5, "rise")
    falls = waveform.crossings(time, signal, 0.5, "fall")
    assert rises == pytest.approx([0.5, 2.5], abs=1e-9)
    assert falls == pytest.approx([1.5, 3.5], abs=1e-9)


def test_unknown_edge_fails():
    with pytest.raises(MeasurementError):
        waveform.crossings([0, 1], [0, 1], 0.5, "both")


def test_residual_of_an_exponential():
    tau = 3.0
    final = 0.8
    samples = [final * (1.0 - np.exp(-t / tau)) for t in (20.0, 21.0, 22.0)]
    left = final - samples[-1]
    assert waveform.residual(*samples) == pytest.approx(left, rel=1e-9)


def test_residual_of_a_falling_exponential():
    samples = [-0.4 * (1.0 - np.exp(-t / 2.0)) for t in (10.0, 11.0, 12.0)]
    assert waveform.residual(*samples) == pytest.approx(0.4 * np.exp(-6.0), rel=1e-9)


def test_residual_of_ringing_takes_the_last_step():
    assert waveform.residual(0.0, 1.0e-3, 0.5e-3) == pytest.approx(0.5e-3)


def test_sample_outside_fails():
    with pytest.raises(MeasurementError):
        waveform.sample([0.0, 1.0], [0.0, 1.0], 2.0)


def test_mean_of_a_square_wave():
    time = np.array([0.0, 1.0, 1.0 + 1e-12, 2.0])
    signal = np.array([1.0, 1.0, 3.0, 3.0])
    assert waveform.mean_over(time, signal, 0.0, 2.0) == pytest.approx(2.0, rel=1e-9)
    assert waveform.mean_over(time, signal, 0.0, 1.0) == pytest.approx(1.0, rel=1e-9)


def test_pair_edges():
    pairs = waveform.pair_edges(np.array([1.0, 5.0]), np.array([0.5, 3.0, 7.0]))
    assert pairs == [(1.0, 3.0), (5.0, 7.0)]
