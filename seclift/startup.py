#==============================================================================
# startup.py -- output common mode after power-up
#==============================================================================

import numpy as np

from .conversion import EDGE_GUARD
from .gain import MeasurementError
from .raw import vector
from .waveform import crossings, pair_edges, sample


def common_mode_error(plot, ramp_end, conversion):
    """|output common mode - vcm| where the given conversion after the ramp
    is read (a guard time ahead of pae falling, as the stage bench reads it),
    and the time of that read."""
    if conversion < 1:
        raise MeasurementError("conversions count from 1")
    time = vector(plot, "time")
    threshold = 0.5 * float(vector(plot, "v(vdd)")[-1])
    pse = crossings(time, vector(plot, "v(xdut.pse)"), threshold, "fall")
    pae = crossings(time, vector(plot, "v(pae)"), threshold, "fall")
    reads = [read for sampled, read in pair_edges(pse[pse > ramp_end], pae)]
    if len(reads) < conversion:
        raise MeasurementError(f"only {len(reads)} conversions after the ramp")
    read = reads[conversion - 1] - EDGE_GUARD
    common = 0.5 * (vector(plot, "v(voutp)") + vector(plot, "v(voutn)"))
    error = sample(time, common - vector(plot, "v(vcm)"), read)[0]
    return float(abs(error)), float(read)
