#==============================================================================
# spectrum.py -- spectrum and SNDR of a coherent record
#==============================================================================

import math

import numpy as np

from seclift.gain import MeasurementError

# Empty bins are drawn at this level rather than at minus infinity
FLOOR_DBFS = -300.0


def _record(values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"record not numeric: {error}") from None
    if array.ndim != 1 or array.size < 4:
        raise MeasurementError("record needs four points or more")
    if not np.all(np.isfinite(array)):
        raise MeasurementError("record value not finite")
    return array


#------------------------------------------------------------------------------
# Power spectrum
#------------------------------------------------------------------------------

def power(values):
    """One-sided mean-square power per bin, so a sine of amplitude a gives a**2/2."""
    record = _record(values)
    points = record.size
    bins = np.abs(np.fft.rfft(record)) ** 2 / points ** 2
    bins[1:] *= 2.0
    if points % 2 == 0:
        bins[-1] /= 2.0
    return bins


def dbfs(values, full_scale):
    """Bin power against a sine of peak amplitude full_scale."""
    if not (math.isfinite(full_scale) and full_scale > 0.0):
        raise MeasurementError("full scale must be positive")
    bins = power(values)
    reference = full_scale ** 2 / 2.0
    with np.errstate(divide="ignore"):
        levels = 10.0 * np.log10(bins / reference)
    return np.maximum(levels, FLOOR_DBFS)


#------------------------------------------------------------------------------
# SNDR
#------------------------------------------------------------------------------

def signal_bin(values, cycles):
    """Check that the largest bin but DC is the one the cycle count gives."""
    record = _record(values)
    if int(cycles) != cycles or not 0 < cycles < record.size / 2:
        raise MeasurementError(f"signal bin {cycles} outside 1 to {(record.size - 1) // 2}")
    bins = power(record)
    largest = int(np.argmax(bins[1:])) + 1
    if largest != cycles:
        raise MeasurementError(
            f"largest bin is {largest}, not the signal bin {cycles}: "
            "record not coherent or cycle count wrong")
    return bins


def sndr_db(values, cycles):
    """Signal bin against every other bin but DC, without a window."""
    bins = signal_bin(values, cycles)
    signal = bins[int(cycles)]
    noise = bins[1:].sum() - signal
    if noise <= 0.0:
        raise MeasurementError("no noise or distortion power in the record")
    return float(10.0 * np.log10(signal / noise))


#------------------------------------------------------------------------------
# Harmonics
#------------------------------------------------------------------------------

def harmonic_bin(cycles, order, points):
    """Bin that a harmonic of the signal bin folds to in a record of points."""
    folded = (int(order) * int(cycles)) % points
    return min(folded, points - folded)


def harmonic_dbc(values, cycles, order):
    """Level of one harmonic against the signal, folded into the record."""
    bins = signal_bin(values, cycles)
    points = _record(values).size
    index = harmonic_bin(cycles, order, points)
    if index in (0, int(cycles)):
        raise MeasurementError(
            f"harmonic {order} of bin {cycles} folds onto "
            f"{'DC' if index == 0 else 'the signal'} in {points} points")
    if bins[index] <= 0.0:
        return FLOOR_DBFS
    return float(10.0 * np.log10(bins[index] / bins[int(cycles)]))
