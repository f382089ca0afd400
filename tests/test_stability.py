#==============================================================================
# test_stability.py -- loop gain and phase margin
#==============================================================================

import numpy as np
import pytest

from seclift import stability
from seclift.gain import MeasurementError

FREQUENCY = np.logspace(3, 10, 701)


def two_pole(dc, pole1, pole2):
    s = 1j * FREQUENCY
    return dc / ((1 + s / pole1) * (1 + s / pole2))


def test_single_pole_margin_is_ninety():
    loop = 1000.0 / (1 + 1j * FREQUENCY / 1e5)
    margin, crossing = stability.phase_margin(FREQUENCY, loop)
    assert margin == pytest.approx(90.0, abs=0.2)
    assert crossing == pytest.approx(1e8, rel=0.01)


def test_two_pole_margin_known_answer():
    # Second pole at the crossing gives 45 degrees
    loop = two_pole(1000.0, 1e5, 1e8)
    margin, _ = stability.phase_margin(FREQUENCY, loop)
    expected = 180.0 - 90.0 - np.degrees(np.arctan(0.786))
    assert margin == pytest.approx(expected, abs=1.5)


def test_inverted_loop_fails():
    with pytest.raises(MeasurementError):
        stability.phase_margin(FREQUENCY, -two_pole(1000.0, 1e5, 1e8))


def test_reference_above_a_low_frequency_pair():
    # An integrator crossing at 30 MHz, with a pole at 100 kHz and a right
    # half-plane zero at 1 MHz that put it in positive feedback below them,
    # as the 1 GOhm ties of a held-phase bench can
    s = 1j * FREQUENCY
    loop = 3e7 / s * (s - 1e6) / (s + 1e5)
    with pytest.raises(MeasurementError):
        stability.phase_margin(FREQUENCY, loop)
    margin, crossing = stability.phase_margin(FREQUENCY, loop, reference=1e6)
    expected = 180.0 - 90.0 + (180.0 - np.degrees(np.arctan(30.0))) - np.degrees(np.arctan(300.0))
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(3e7, rel=0.02)


def test_inverted_integrator_fails():
    s = 1j * FREQUENCY
    with pytest.raises(MeasurementError):
        stability.phase_margin(FREQUENCY, -2 * np.pi * 3e7 / s, reference=1e6)


def test_reference_outside_the_sweep_fails():
    with pytest.raises(MeasurementError):
        stability.phase_margin(FREQUENCY, two_pole(1000.0, 1e5, 1e8), reference=1e2)
    with pytest.raises(MeasurementError):
        stability.phase_margin(FREQUENCY, two_pole(1000.0, 1e5, 1e8), reference=1e11)


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        stability.phase_margin(FREQUENCY, 1000.0 * np.ones_like(FREQUENCY))


def test_middlebrook_recovers_the_loop():
    # A loop T split at a node with source and load impedances Zs, Zl:
    # Tv = T (1 + Zs/Zl) + Zs/Zl, Ti = T (1 + Zl/Zs) + Zl/Zs
    loop = two_pole(300.0, 1e5, 2e8)
    ratio = 0.3 + 0.1j
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(stability.middlebrook(tv, ti), loop)


def test_injection_ratios_recover_a_known_split():
    # Driver: Thevenin -K v_r behind Zs; load Zl. Unbroken loop T = K Zl/(Zs+Zl).
    k_gain, zs, zl = 200.0, 3.0e3, 1.0e4
    loop = k_gain * zl / (zs + zl)
    # Voltage injection of 1 V: v_r = v_f + 1 and v_f = -K v_r - zs v_r / zl
    v_r = 1.0 / (1.0 + k_gain + zs / zl)
    v_f = v_r - 1.0
    tv = stability.voltage_ratio(v_f, v_r)
    # Current injection of 1 A into the node: v (1/zl + 1/zs) = 1 - K v / zs
    v = 1.0 / (1.0 / zl + 1.0 / zs + k_gain / zs)
    into_load = v / zl
    ti = stability.current_ratio(into_load, 1.0)
    assert complex(stability.middlebrook(tv, ti)).real == pytest.approx(loop, rel=1e-9)
