#==============================================================================
# stability.py -- loop gain and phase margin from .ac runs
#==============================================================================

import numpy as np

from .gain import MeasurementError


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios,
    T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, loop, reference=None):
    """Phase margin in degrees at the first unity crossing of |T| above the
    reference frequency (the sweep's first point when none is given).

    Negative feedback holds T's phase between -135 and +45 degrees at the
    reference, which takes in a flat gain (0 degrees) and an integrator
    (-90 degrees); a sign slip moves it by 180 degrees and fails. The margin
    is 180 degrees plus the phase at the crossing, unwrapped from the
    reference."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 3 or frequency.size != loop.size:
        raise MeasurementError("loop gain sweep too short")
    if not np.all(np.isfinite(loop)):
        raise MeasurementError("loop gain not finite")
    start = 0
    if reference is not None:
        above = np.nonzero(frequency >= reference)[0]
        if above.size == 0 or frequency[0] > reference:
            raise MeasurementError(f"the sweep does not hold the reference {reference:g} Hz")
        start = int(above[0])
    frequency, loop = frequency[start:], loop[start:]
    if frequency.size < 3:
        raise MeasurementError("loop gain sweep too short above the reference")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise MeasurementError("loop gain below 1 at the reference frequency")
    first = np.degrees(np.angle(loop[0]))
    if not -135.0 < first < 45.0:
        raise MeasurementError(f"loop phase {first:.0f} deg at the reference frequency:"
                               " positive feedback or a sign slip")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise MeasurementError("no unity crossing in the sweep")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    lf0, lf1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    lm0, lm1 = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = lm0 / (lm0 - lm1)
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    crossing = 10.0 ** (lf0 + share * (lf1 - lf0))
    return float(180.0 + crossing_phase), float(crossing)


#------------------------------------------------------------------------------
# Injection ratios
#------------------------------------------------------------------------------

def voltage_ratio(forward, returned):
    """Tv = -v(forward) / v(returned) for a series source, v(r) - v(f) = vt."""
    return -np.asarray(forward, dtype=complex) / np.asarray(returned, dtype=complex)


def current_ratio(into_load, injected):
    """Ti = -i(driver) / i(load), where i(driver) = i(load) - injected."""
    into_load = np.asarray(into_load, dtype=complex)
    return -(into_load - injected) / into_load
