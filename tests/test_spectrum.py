#==============================================================================
# test_spectrum.py -- spectrum and SNDR of a coherent record
#==============================================================================

import math

import numpy as np
import pytest

from seclift import spectrum
from seclift.gain import MeasurementError

POINTS = 4096
CYCLES = 127
INDEX = np.arange(POINTS)


def tone(cycles, amplitude=1.0, points=POINTS):
    return amplitude * np.sin(2.0 * np.pi * cycles * np.arange(points) / points)


def quantised(bits, level_dbfs):
    full_scale = 2 ** (bits - 1)
    sine = tone(CYCLES, full_scale * 10.0 ** (level_dbfs / 20.0))
    return np.floor(sine) + 0.5


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

@pytest.mark.parametrize("bits", [8, 10, 12])
def test_ideal_quantiser_against_six_dB_a_bit(bits):
    # A coherent record lands within 0.3 dB of 6.02 N + 1.76 at 4096 points
    expected = 6.02 * bits + 1.76 - 0.5
    assert spectrum.sndr_db(quantised(bits, -0.5), CYCLES) == pytest.approx(expected, abs=0.3)


def test_two_bits_more_gain_twelve_dB():
    twelve = spectrum.sndr_db(quantised(12, -0.5), CYCLES)
    ten = spectrum.sndr_db(quantised(10, -0.5), CYCLES)
    assert twelve - ten == pytest.approx(12.04, abs=0.4)


def test_second_tone_at_one_percent_is_forty_dB():
    record = tone(CYCLES) + tone(381, 0.01)
    assert spectrum.sndr_db(record, CYCLES) == pytest.approx(40.0, abs=1e-9)


def test_half_amplitude_is_six_dB_down():
    levels = spectrum.dbfs(tone(CYCLES, 0.5), 1.0)
    assert levels[CYCLES] == pytest.approx(-20.0 * math.log10(2.0), abs=1e-9)
    assert levels[CYCLES + 1] == spectrum.FLOOR_DBFS


def test_nyquist_bin_counted_once():
    # A +-0.01 square at Nyquist has a mean square of 1e-4 against 0.5
    record = tone(CYCLES) + 0.01 * (-1.0) ** INDEX
    assert spectrum.sndr_db(record, CYCLES) == pytest.approx(10.0 * math.log10(0.5 / 1e-4), abs=1e-9)


def test_dc_left_out():
    record = tone(CYCLES) + tone(381, 0.01)
    assert spectrum.sndr_db(record + 100.0, CYCLES) == pytest.approx(40.0, abs=1e-9)


#------------------------------------------------------------------------------
# Signal bin
#------------------------------------------------------------------------------

@pytest.mark.parametrize("cycles", [CYCLES - 1, CYCLES + 1])
def test_signal_bin_off_by_one_raises(cycles):
    with pytest.raises(MeasurementError, match="signal bin"):
        spectrum.sndr_db(quantised(12, -0.5), cycles)


def test_larger_tone_decides_the_signal_bin_either_order():
    assert spectrum.sndr_db(tone(CYCLES) + tone(381, 0.5), CYCLES) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(tone(CYCLES, 0.5) + tone(381), CYCLES)


@pytest.mark.parametrize("cycles", [0, POINTS // 2, 12.5, -3])
def test_signal_bin_out_of_range_raises(cycles):
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(tone(CYCLES), cycles)


#------------------------------------------------------------------------------
# Bad records
#------------------------------------------------------------------------------

@pytest.mark.parametrize("record", [
    [],
    [1.0, 2.0],
    [[1.0, 2.0], [3.0, 4.0]],
    ["1", "x", "3", "4"],
    [0.0, 1.0, float("nan"), -1.0],
])
def test_bad_record_raises(record):
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(record, 1)


def test_pure_sine_without_noise_raises():
    with pytest.raises(MeasurementError, match="no noise"):
        spectrum.sndr_db(np.array([0.0, 1.0, 0.0, -1.0]), 1)


def test_bad_full_scale_raises():
    with pytest.raises(MeasurementError):
        spectrum.dbfs(tone(CYCLES), 0.0)
