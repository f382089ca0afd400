#==============================================================================
# test_startup.py -- common mode after power-up
#==============================================================================

import numpy as np
import pytest

from seclift.gain import MeasurementError
from seclift.startup import common_mode_error


def plot(offsets, spike=0.0):
    """Conversions of 100 ns after a ramp to 1 us; output CM offset per conversion."""
    time = np.arange(0.0, 1.0e-6 + len(offsets) * 100e-9, 0.05e-9)
    phase = np.mod(time - 1.0e-6, 100e-9)
    after = time > 1.0e-6
    index = np.clip(((time - 1.0e-6) // 100e-9).astype(int), 0, len(offsets) - 1)
    offset = np.where(after, np.array(offsets)[index], 0.3)
    pse = np.where(after & (phase < 25e-9), 1.8, 0.0)
    pae = np.where(after & (phase > 26e-9) & (phase < 99e-9), 1.8, 0.0)
    vcm = np.full_like(time, 0.9)

    # The next stage's switch kicks the output as pae crosses mid-supply
    edge = np.abs(phase - 99e-9) < 0.15e-9
    offset = offset + np.where(after & edge, spike, 0.0)
    return {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(xdut.pse)": pse,
            "v(pae)": pae, "v(vcm)": vcm, "v(voutp)": vcm + offset + 0.1,
            "v(voutn)": vcm + offset - 0.1}


def test_third_conversion_either_sign():
    assert common_mode_error(plot([0.1, 0.05, -0.012, 0.0]), 1.0e-6, 3)[0] == pytest.approx(0.012)
    assert common_mode_error(plot([0.1, 0.05, 0.012, 0.0]), 1.0e-6, 3)[0] == pytest.approx(0.012)


def test_picks_the_third_not_the_first():
    assert common_mode_error(plot([0.2, 0.1, 0.004, 0.03]), 1.0e-6, 3)[0] == pytest.approx(0.004)


def test_too_few_conversions_fail():
    with pytest.raises(MeasurementError):
        common_mode_error(plot([0.1, 0.05]), 1.0e-6, 3)


def test_read_ahead_of_the_pae_edge():
    error, read = common_mode_error(plot([0.1, 0.05, 0.002, 0.0], spike=0.008), 1.0e-6, 3)
    assert error == pytest.approx(0.002)
    assert read == pytest.approx(1.0e-6 + 299e-9 - 0.3e-9, abs=0.1e-9)
