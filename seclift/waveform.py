#==============================================================================
# waveform.py -- edges, samples and settling of transient waveforms
#==============================================================================

import numpy as np

from .gain import MeasurementError


def crossings(time, signal, level, edge):
    """Times at which signal crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasurementError("waveform too short or unequal vectors")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError(f"unknown edge {edge}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, at):
    """Signal at the given times, each inside the waveform."""
    time = np.asarray(time, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError("sample time outside the waveform")
    return np.interp(at, time, np.asarray(signal, dtype=float))


def pair_edges(first, second):
    """Pair each edge of first with the next edge of second."""
    pairs = []
    for start in first:
        later = second[second > start]
        if later.size:
            pairs.append((start, later[0]))
    return pairs


def residual(v0, v1, v2):
    """What an exponential has left to settle after v2, from three equally
    spaced samples (Aitken). A step that does not shrink, as in ringing, is
    taken whole as the estimate."""
    d1 = v1 - v0
    d2 = v2 - v1
    if d2 == 0.0:
        return 0.0
    ratio = d2 / d1 if d1 != 0.0 else float("inf")
    if not 0.0 < ratio < 1.0:
        return abs(d2)
    return abs(d2 * ratio / (1.0 - ratio))


def mean_over(time, signal, start, stop):
    """Time average of signal from start to stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("averaging window outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))
