#==============================================================================
# conversion.py -- figures of a stage transient
#==============================================================================

import numpy as np

from . import gain as gainfit
from .gain import MeasurementError
from .raw import vector
from .waveform import crossings, mean_over, pair_edges, residual, sample

# Spacing of the three samples that estimate what E leaves unsettled. The
# tail of E settles with about 4 ns at typical; at 1 ns spacing a 10 uV kick
# of the clock edge 0.5 ns ahead of pe made the step ratio near 1 and read
# five times the tail, while 2 ns and 3 ns agree to 2 %. The guard keeps the
# last sample ahead of that kick.
E_SPACING = 2.0e-9
E_GUARD = 0.6e-9

# Input and output are read this long before their edges cross mid-supply,
# ahead of the switch's own feed-through
EDGE_GUARD = 0.3e-9

# Levels within this share of the largest form the full-scale pair
FULL_SCALE_SHARE = 0.95


#------------------------------------------------------------------------------
# Conversions
#------------------------------------------------------------------------------

def conversions(plot, skip=0):
    """Sampled input and held output of each conversion after the first skip.

    The input is read as pse falls (top plates open), the output as pae falls
    (the next stage opens), and the end of E as pe falls, each a guard time
    ahead of the edge's mid-supply crossing."""
    time = vector(plot, "time")
    threshold = 0.5 * float(np.median(vector(plot, "v(vdd)")))
    pse = crossings(time, vector(plot, "v(xdut.pse)"), threshold, "fall")
    pae = crossings(time, vector(plot, "v(pae)"), threshold, "fall")
    pe = crossings(time, vector(plot, "v(xdut.pe)"), threshold, "fall")
    starts = crossings(time, vector(plot, "v(xdut.pse)"), threshold, "rise")

    held = pair_edges(pse, pae)[skip:]
    if not held:
        raise MeasurementError("no whole conversion after the warm-up")
    ends_of_e = dict(pair_edges(pse, pe))

    vin_d = vector(plot, "v(vinp)") - vector(plot, "v(vinn)")
    vout_d = vector(plot, "v(voutp)") - vector(plot, "v(voutn)")

    records = []
    for sampled, read in held:
        end_e = ends_of_e.get(sampled)
        if end_e is None or end_e > read:
            raise MeasurementError("E does not end inside its conversion")
        at = end_e - E_GUARD - E_SPACING * np.arange(2, -1, -1)
        e_samples = sample(time, vout_d, at)
        records.append({
            "sampled": sampled,
            "read": read,
            "vin": float(sample(time, vin_d, sampled - EDGE_GUARD)[0]),
            "vout": float(sample(time, vout_d, read - EDGE_GUARD)[0]),
            "e_end": float(e_samples[-1]),
            "e_time": float(end_e),
            "e_left": residual(*e_samples),
        })
    return records, starts


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def figures(plot, skip=0, branches=()):
    records, starts = conversions(plot, skip)
    vin = np.array([record["vin"] for record in records])
    vout = np.array([record["vout"] for record in records])

    fitted, offset = gainfit.fit(vin, vout)
    result = {
        "gain": fitted,
        "offset_mv": 1000.0 * offset,
        "gain_error_pct": gainfit.error_pct(fitted),
        "gain_error_signed_pct": gainfit.error_signed_pct(fitted),
        "out_err_mv": gainfit.out_err_mv(vin, vout),
    }

    # The trim bench reads its error from one +-0.4 V pair, so the stage also
    # gives the fit over its full-scale levels alone, to compare like with like
    full = np.abs(vin) >= FULL_SCALE_SHARE * np.max(np.abs(vin))
    if np.count_nonzero(vin[full] > 0) == 0 or np.count_nonzero(vin[full] < 0) == 0:
        raise MeasurementError("no full-scale level of each sign")
    pair_gain, _ = gainfit.fit(vin[full], vout[full])
    result["pair_error_signed_pct"] = gainfit.error_signed_pct(pair_gain)

    residuals = [100.0 * record["e_left"] / abs(record["e_end"])
                 for record in records if abs(record["vin"]) > 0.05]
    if not residuals:
        raise MeasurementError("no level large enough for the E residual")
    result["e_residual_pct"] = max(residuals)

    if branches:
        result["branch_min_ua"] = 1e6 * least_in_e(plot, branches, records)

    begun = starts[starts < records[0]["sampled"]]
    if begun.size == 0:
        raise MeasurementError("no conversion start before the first sample")
    bounds = starts[starts >= begun[-1]]
    if bounds.size < 2:
        raise MeasurementError("no whole conversion for the power average")
    window = (bounds[0], bounds[-1])
    result["power_mw"] = 1000.0 * supply_power(plot, *window)
    return result, records


def supply_power(plot, start, stop):
    """Power delivered by the supply and the vcm reference, averaged."""
    time = vector(plot, "time")
    total = 0.0
    for node, source in (("v(vsup)", "i(vsup)"), ("v(vrefs)", "i(vref)")):
        delivered = -vector(plot, node) * vector(plot, source)
        total += mean_over(time, delivered, start, stop)
    return total


def least_in_e(plot, names, records):
    """Least of the named currents while pe is high, over the conversions."""
    time = vector(plot, "time")
    threshold = 0.5 * float(np.median(vector(plot, "v(vdd)")))
    rises = crossings(time, vector(plot, "v(xdut.pe)"), threshold, "rise")
    least = np.inf
    for record in records:
        start = rises[(rises > record["sampled"]) & (rises < record["read"])]
        if start.size == 0:
            raise MeasurementError("no E phase inside a conversion")
        inside = (time > start[0]) & (time < record["e_time"])
        for name in names:
            least = min(least, float(np.min(np.abs(vector(plot, name)[inside]))))
    return least
