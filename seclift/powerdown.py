#==============================================================================
# powerdown.py -- power-down current, wake-up and overrange recovery
#==============================================================================

import os

import numpy as np

from .conversion import EDGE_GUARD
from .gain import NOMINAL_GAIN, MeasurementError
from .raw import last, vector
from .waveform import crossings, mean_over, pair_edges, sample

# Function row's bound on |vout - 2 vin|
FUNCTION_LIMIT = 4.0e-3

# Inputs beyond this are overrange (full scale is 0.4 V differential)
OVERRANGE = 0.48

# The wake-up counts only when this many conversions in a row, its own
# included, stay within the function row before the overrange input
SETTLED_MIN = 2

# Least whole clock periods in the running-clock current window
PERIODS_MIN = 3

# Stopped-clock window of the power-down fixture, after the operating point
# and ahead of the clock's start at 56.25 ns
STOPPED = (20e-9, 50e-9)


#------------------------------------------------------------------------------
# Edges
#------------------------------------------------------------------------------

def _threshold(plot):
    return 0.5 * float(np.median(vector(plot, "v(vdd)")))


def release(plot):
    """Time at which pd falls through mid-supply. pd must start high and
    fall exactly once."""
    time = vector(plot, "time")
    pd = vector(plot, "v(pd)")
    level = _threshold(plot)
    if pd[0] < level:
        raise MeasurementError("pd is not high at the start")
    falls = crossings(time, pd, level, "fall")
    if falls.size != 1 or crossings(time, pd, level, "rise").size:
        raise MeasurementError(f"pd must fall once, not {falls.size} times")
    return float(falls[0])


def fell_back(log):
    """Whether the operating point fell back to a transient one."""
    if "operating point could not" in log:
        raise MeasurementError("no operating point")
    return "Transient op started" in log


FALLBACK_NOTE = ("note: the operating point fell back to a transient one;"
                 " the stopped-clock current is still checked flat")


def run_plot(folder, name):
    """The last plot of a bench run's raw file, and the note to print if its
    operating point fell back to a transient one (else None)."""
    with open(os.path.join(folder, "run.log"), encoding="latin-1") as handle:
        note = FALLBACK_NOTE if fell_back(handle.read()) else None
    return last(os.path.join(folder, name)), note


#------------------------------------------------------------------------------
# Supply current
#------------------------------------------------------------------------------

def delivered_ua(plot, source, start, stop):
    """Mean current that a voltage source delivers, in uA."""
    time = vector(plot, "time")
    return -1e6 * mean_over(time, vector(plot, f"i({source})"), start, stop)


def check_flat(plot, source, start, stop):
    """Refuse a window whose two halves differ in mean current by more than
    1 % (or 0.1 nA), a state still settling from its operating point."""
    middle = 0.5 * (start + stop)
    first = delivered_ua(plot, source, start, middle)
    second = delivered_ua(plot, source, middle, stop)
    if abs(second - first) > max(0.01 * max(abs(first), abs(second)), 1e-4):
        raise MeasurementError(f"current moves from {first:.4g} to {second:.4g} uA "
                               "over the stopped-clock window")


def stopped_window(plot, start, stop):
    """Check that pd is high and clk still over the window."""
    time = vector(plot, "time")
    level = _threshold(plot)
    if stop >= release(plot):
        raise MeasurementError("stopped-clock window reaches the wake-up")
    clk = vector(plot, "v(clk)")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError("stopped-clock window holds no point")
    if np.any(clk[inside] > level):
        raise MeasurementError("clk runs in the stopped-clock window")
    return start, stop


def running_window(plot):
    """Whole clock periods with pd still high, from the second rising edge
    of clk to the last before pd falls."""
    time = vector(plot, "time")
    edges = crossings(time, vector(plot, "v(clk)"), _threshold(plot), "rise")
    edges = edges[edges < release(plot)]
    if edges.size < PERIODS_MIN + 2:
        raise MeasurementError(f"only {max(edges.size - 1, 0)} clock periods before pd falls")
    return float(edges[1]), float(edges[-1])


#------------------------------------------------------------------------------
# Conversions after the wake-up
#------------------------------------------------------------------------------

def conversions(plot, after):
    """Sampled input, held output and error of each conversion whose
    sampling edge (pse falling) comes after the given time. The output is
    read as pae falls, each a guard time ahead of the edge."""
    time = vector(plot, "time")
    level = _threshold(plot)
    pse = crossings(time, vector(plot, "v(xdut.pse)"), level, "fall")
    pae = crossings(time, vector(plot, "v(pae)"), level, "fall")
    vin_d = vector(plot, "v(vinp)") - vector(plot, "v(vinn)")
    vout_d = vector(plot, "v(voutp)") - vector(plot, "v(voutn)")

    records = []
    for sampled, read in pair_edges(pse[pse > after], pae):
        vin = float(sample(time, vin_d, sampled - EDGE_GUARD)[0])
        vout = float(sample(time, vout_d, read - EDGE_GUARD)[0])
        records.append({"sampled": float(sampled), "read": float(read),
                        "vin": vin, "vout": vout,
                        "error": vout - NOMINAL_GAIN * vin})
    if not records:
        raise MeasurementError("no whole conversion after pd falls")
    return records


def split(records):
    """Conversions ahead of the one overrange input, and the one after it."""
    over = [index for index, record in enumerate(records)
            if abs(record["vin"]) > OVERRANGE]
    if len(over) != 1:
        raise MeasurementError(f"{len(over)} overrange conversions, not one")
    index = over[0]
    if index + 1 >= len(records):
        raise MeasurementError("no conversion after the overrange input")
    if abs(records[index + 1]["vin"]) > OVERRANGE:
        raise MeasurementError("the conversion after the overrange input is overrange too")
    return records[:index], records[index + 1]


def wake_time(records, released):
    """Time from pd falling to the read of the first conversion from which
    every later one is within the function row."""
    if not records:
        raise MeasurementError("no conversion ahead of the overrange input")
    within = [abs(record["error"]) <= FUNCTION_LIMIT for record in records]
    first = len(within)
    while first > 0 and within[first - 1]:
        first -= 1
    if len(within) - first < SETTLED_MIN:
        raise MeasurementError(f"only {len(within) - first} settled conversions at the end, "
                               f"{SETTLED_MIN} needed")
    return records[first]["read"] - released, first


#------------------------------------------------------------------------------
# Bias lines
#------------------------------------------------------------------------------

def line_settling(plot, name, times, released, band):
    """Time from pd falling to the first of the given times from which the
    line stays within band of its value at the last."""
    if len(times) < 2:
        raise MeasurementError("line settling needs two samples or more")
    time = vector(plot, "time")
    values = sample(time, vector(plot, name), times)
    outside = np.nonzero(np.abs(values - values[-1]) > band)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(times[first] - released)


def line_crossing(plot, name, released, final, share):
    """Time from pd falling to the line's first crossing of the given share
    of its way from its level at pd falling to final."""
    time = vector(plot, "time")
    line = vector(plot, name)
    start = float(sample(time, line, released)[0])
    target = start + share * (final - start)
    edge = "rise" if final > start else "fall"
    after = time >= released
    times = crossings(time[after], line[after], target, edge)
    if times.size == 0:
        raise MeasurementError(f"{name} never reaches {share:.0%} of its way")
    return float(times[0] - released)


def line_story(plot, name, times, released, band):
    """Level at the last of the given times, time to 90 % of the way there,
    and time to settle within band at the given times, each from pd
    falling."""
    final = float(sample(vector(plot, "time"), vector(plot, name), times[-1])[0])
    rise = line_crossing(plot, name, released, final, 0.9)
    settle = line_settling(plot, name, times, released, band)
    return final, rise, settle


def last_high(plot, name, after):
    """Time from after to the last point at which the named logic signal is
    above mid-supply, or None if it never is after that time."""
    time = vector(plot, "time")
    high = (vector(plot, name) > _threshold(plot)) & (time > after)
    if not np.any(high):
        return None
    return float(time[np.nonzero(high)[0][-1]] - after)


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def currents(plot, stopped):
    """Supply and vcm currents with pd high, clk stopped over the given
    window and then running, in uA."""
    result = {}
    window = stopped_window(plot, *stopped)
    check_flat(plot, "vsup", *window)
    result["idd_pd_ua"] = delivered_ua(plot, "vsup", *window)
    result["ivcm_pd_ua"] = delivered_ua(plot, "vref", *window)

    window = running_window(plot)
    result["idd_pd_clk_ua"] = delivered_ua(plot, "vsup", *window)
    result["ivcm_pd_clk_ua"] = delivered_ua(plot, "vref", *window)
    return result


def figures(plot, stopped):
    released = release(plot)
    result = currents(plot, stopped)

    records = conversions(plot, released)
    normal, recovery = split(records)
    wake, first = wake_time(normal, released)
    result["wake_us"] = 1e6 * wake
    result["recover_err_mv"] = 1000.0 * abs(recovery["error"])
    return result, records, first
