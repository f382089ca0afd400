#==============================================================================
# settling.py -- slew rate, local time constant and residual of a step
#==============================================================================

import math

import numpy as np

from .gain import MeasurementError
from .waveform import residual as aitken

# The end of the step is read as the stage bench reads the end of E: three
# samples 2 ns apart, the last 0.6 ns before the end. The slew rate is read
# between 10 % and 50 % of the step, and tau, where the end no longer
# shrinks, over the first decade of linear settling, from 1 % to 0.1 %.
SPACING = 2.0e-9
GUARD = 0.6e-9
SLEW_FROM = 0.1
SLEW_TO = 0.5
TAU_FROM = 1e-2
TAU_TO = 1e-3


#------------------------------------------------------------------------------
# Record
#------------------------------------------------------------------------------

def read_wrdata(path, columns=2):
    """Time and the given count of vectors from an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2 * columns:
        raise MeasurementError(f"{path}: expected {2 * columns} columns and a record")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time not increasing")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def rising_edge(time, values, level):
    """First time the values rise through the level."""
    above = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if above.size == 0:
        raise MeasurementError(f"no rising edge through {level}")
    k = above[0]
    share = (level - values[k]) / (values[k + 1] - values[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


def _crossing(time, share, level, start):
    """First time after start that the settled share rises through level."""
    for k in np.nonzero(time >= start)[0][:-1]:
        if share[k] < level <= share[k + 1]:
            part = (level - share[k]) / (share[k + 1] - share[k])
            return float(time[k] + part * (time[k + 1] - time[k]))
    raise MeasurementError(f"the step never reaches {level:g} of itself")


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def step(time, values, start, end):
    """Slew rate, local tau and residual of a step from start to end.

    The final value is the step's own extrapolation from the three samples
    at its end, so a slow drift after the window does not count, and the
    residual is taken against it, as the stage bench takes the E residual
    against the output at the end of E."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 10 or time.size != values.size:
        raise MeasurementError("step record too short or uneven")
    at = end - GUARD - SPACING * np.arange(2, -1, -1)
    if not (time[0] < start < at[0] and at[-1] <= time[-1]):
        raise MeasurementError("step window outside the record")
    initial = float(np.interp(start, time, values))
    v0, v1, v2 = (float(v) for v in np.interp(at, time, values))
    left = aitken(v0, v1, v2)
    final = v2 + math.copysign(left, v2 - v1)
    size = final - initial
    if abs(size) < 1e-6:
        raise MeasurementError("no step")

    settled = (values - initial) / size
    slew_from = _crossing(time, settled, SLEW_FROM, start)
    slew_to = _crossing(time, settled, SLEW_TO, slew_from)
    if slew_to >= at[0]:
        raise MeasurementError("the step still slews at the end of its window")

    # A step settled below the simulator's resolution no longer shrinks
    # from sample to sample. Its residual is then the last difference, as in
    # the stage bench, and tau comes from its first decade of settling.
    ratio = (v2 - v1) / (v1 - v0) if v1 != v0 else 0.0
    if 0.0 < ratio < 1.0:
        tau = SPACING / math.log(1.0 / ratio)
    else:
        tau_from = _crossing(time, settled, 1.0 - TAU_FROM, slew_to)
        tau_to = _crossing(time, settled, 1.0 - TAU_TO, tau_from)
        tau = (tau_to - tau_from) / math.log(TAU_FROM / TAU_TO)
    return {
        "initial": initial,
        "final": final,
        "size": size,
        "slew_rate": (SLEW_TO - SLEW_FROM) * abs(size) / (slew_to - slew_from),
        "tau": tau,
        "residual": left / abs(final),
    }

