#==============================================================================
# gain.py -- gain fit and gain error of the x2 stage
#==============================================================================

import math

import numpy as np

NOMINAL_GAIN = 2.0


class MeasurementError(ValueError):
    pass


def _checked(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name}: no values")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: value not finite")
    return array


#------------------------------------------------------------------------------
# Fit
#------------------------------------------------------------------------------

def fit(vin, vout):
    """Least-squares gain and offset of vout against vin."""
    vin = _checked(vin, "vin")
    vout = _checked(vout, "vout")
    if vin.size != vout.size:
        raise MeasurementError("vin and vout differ in length")
    if np.unique(np.round(vin, 9)).size < 2:
        raise MeasurementError("gain fit needs two input levels or more")
    gain, offset = np.polyfit(vin, vout, 1)
    return float(gain), float(offset)


def error_signed_pct(gain):
    """Signed deviation from 2: negative for a gain deficit."""
    if not math.isfinite(gain):
        raise MeasurementError("gain not finite")
    return 100.0 * (gain / NOMINAL_GAIN - 1.0)


def error_pct(gain):
    """Gain error as a magnitude, 100 |gain/2 - 1|."""
    return abs(error_signed_pct(gain))


def out_err_mv(vin, vout):
    """Worst |vout - 2 vin| over the levels, in mV."""
    vin = _checked(vin, "vin")
    vout = _checked(vout, "vout")
    if vin.size != vout.size:
        raise MeasurementError("vin and vout differ in length")
    return float(1000.0 * np.max(np.abs(vout - NOMINAL_GAIN * vin)))
