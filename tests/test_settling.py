#==============================================================================
# test_settling.py -- slew rate, local tau and residual of a step
#==============================================================================

import math

import numpy as np
import pytest

from seclift import settling
from seclift.gain import MeasurementError

START = 20e-9
END = START + 36e-9


def synthetic(size=0.8, slew_rate=100e6, tau=4e-9, end=120e-9, points=24001, drift=0.0):
    """A step that slews, then settles with one pole, from START on, with an
    optional slow drift that starts after END."""
    time = np.linspace(0.0, end, points)
    linear = slew_rate * tau
    slew_time = (abs(size) - linear) / slew_rate
    elapsed = np.clip(time - START, 0.0, None)
    left = np.where(elapsed < slew_time,
                    abs(size) - slew_rate * elapsed,
                    linear * np.exp(-(elapsed - slew_time) / tau))
    values = math.copysign(1.0, size) * (abs(size) - left)
    return time, values + drift * np.clip(time - END, 0.0, None) / 1e-6


def expected_residual(size=0.8, slew_rate=100e6, tau=4e-9):
    linear = slew_rate * tau
    slew_time = (size - linear) / slew_rate
    at = END - settling.GUARD
    return linear / size * math.exp(-(at - START - slew_time) / tau)


def test_known_slew_tau_and_residual():
    time, values = synthetic()
    figures = settling.step(time, values, START, END)
    assert figures["slew_rate"] == pytest.approx(100e6, rel=0.01)
    assert figures["tau"] == pytest.approx(4e-9, rel=0.01)
    assert figures["residual"] == pytest.approx(expected_residual(), rel=0.02)
    assert figures["final"] == pytest.approx(0.8, rel=1e-6)


def test_factor_of_two_is_seen():
    time, values = synthetic(slew_rate=50e6, tau=8e-9)
    figures = settling.step(time, values, START, END)
    assert figures["slew_rate"] == pytest.approx(50e6, rel=0.01)
    assert figures["tau"] == pytest.approx(8e-9, rel=0.01)
    assert figures["residual"] == pytest.approx(
        expected_residual(slew_rate=50e6, tau=8e-9), rel=0.02)


def test_negative_step_gives_positive_figures():
    time, values = synthetic(size=-0.8)
    figures = settling.step(time, values, START, END)
    assert figures["size"] == pytest.approx(-0.8, rel=1e-6)
    assert figures["slew_rate"] == pytest.approx(100e6, rel=0.01)
    assert figures["residual"] == pytest.approx(expected_residual(), rel=0.02)


def test_drift_after_the_window_does_not_count():
    time, values = synthetic(drift=0.01)
    figures = settling.step(time, values, START, END)
    assert figures["residual"] == pytest.approx(expected_residual(), rel=0.02)


def test_settled_step_reads_its_last_difference_and_first_decade():
    time, values = synthetic(tau=1e-9)
    values = np.round(values, 9)
    figures = settling.step(time, values, START, END)
    assert figures["tau"] == pytest.approx(1e-9, rel=0.02)
    assert figures["residual"] < 1e-8


def test_step_that_still_slews_or_never_steps_fails():
    time = np.linspace(0.0, 120e-9, 2401)
    ramp = np.clip(time - START, 0.0, None) * 1e7
    with pytest.raises(MeasurementError):
        settling.step(time, ramp, START, END)
    with pytest.raises(MeasurementError):
        settling.step(time, np.zeros_like(time), START, END)


def test_window_outside_the_record_fails():
    time, values = synthetic(end=50e-9, points=5001)
    with pytest.raises(MeasurementError):
        settling.step(time, values, START, END)


def test_rising_edge():
    time = np.linspace(0, 10e-9, 11)
    values = np.clip(time - 4e-9, 0, None) * 1e9
    assert settling.rising_edge(time, values, 0.9) == pytest.approx(4.9e-9)
    with pytest.raises(MeasurementError):
        settling.rising_edge(time, values, 20.0)


def test_wrdata_reads_and_refuses(tmp_path):
    good = tmp_path / "good.txt"
    rows = [f"{k * 1e-9:e} {0.1 * k:e} {k * 1e-9:e} {1.0:e}" for k in range(20)]
    good.write_text("\n".join(rows) + "\n")
    time, (first, second) = settling.read_wrdata(good)
    assert time[3] == pytest.approx(3e-9)
    assert first[3] == pytest.approx(0.3)
    assert second[0] == pytest.approx(1.0)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(rows[:12]) + "\nnot a number\n")
    with pytest.raises(MeasurementError):
        settling.read_wrdata(garbled)
    with pytest.raises(MeasurementError):
        settling.read_wrdata(tmp_path / "missing.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        settling.read_wrdata(empty)
