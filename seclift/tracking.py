#==============================================================================
# tracking.py -- distortion of a tracked sine and the input bandwidth
#==============================================================================

import math

import numpy as np

from . import spectrum
from .conversion import conversions
from .gain import MeasurementError

POINTS = 32
WARM_UP = 2


#------------------------------------------------------------------------------
# Record
#------------------------------------------------------------------------------

def held_record(plot, points=POINTS, skip=WARM_UP):
    """Held differential outputs of the last points conversions after skip."""
    records, _ = conversions(plot, skip)
    if len(records) < points:
        raise MeasurementError(f"{len(records)} conversions after the warm-up, {points} needed")
    return np.array([record["vout"] for record in records[-points:]])


def figures(record, cycles):
    return {
        "hd2_dbc": spectrum.harmonic_dbc(record, cycles, 2),
        "hd3_dbc": spectrum.harmonic_dbc(record, cycles, 3),
        "sndr_db": spectrum.sndr_db(record, cycles),
    }


#------------------------------------------------------------------------------
# Bandwidth
#------------------------------------------------------------------------------

def bandwidth(points, limit_dbc):
    """Input frequency at which HD3 reaches the limit, on a straight line in
    log frequency through the two measured points that bracket it, or through
    the two lowest when even the lowest is over the limit.

    points: (frequency, hd3_dbc) pairs in any order. Returns the frequency and
    how it was found: "interpolated", "extrapolated" or "above" (every point
    under the limit, the highest frequency returned)."""
    ordered = sorted(points)
    if len(ordered) < 2 or len({frequency for frequency, _ in ordered}) != len(ordered):
        raise MeasurementError("two or more distinct frequencies needed")
    for frequency, level in ordered:
        if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(level)):
            raise MeasurementError(f"bad point {frequency}, {level}")

    if all(level < limit_dbc for _, level in ordered):
        return ordered[-1][0], "above"
    if ordered[0][1] >= limit_dbc:
        (f1, l1), (f2, l2) = ordered[0], ordered[1]
        if l2 <= l1:
            raise MeasurementError("HD3 does not rise with frequency below the limit")
        return _crossing(f1, l1, f2, l2, limit_dbc), "extrapolated"
    pairs = zip(ordered, ordered[1:])
    (f1, l1), (f2, l2) = next(pair for pair in pairs if pair[0][1] < limit_dbc <= pair[1][1])
    return _crossing(f1, l1, f2, l2, limit_dbc), "interpolated"


def _crossing(f1, l1, f2, l2, limit_dbc):
    slope = (l2 - l1) / math.log10(f2 / f1)
    return f1 * 10.0 ** ((limit_dbc - l1) / slope)
