#==============================================================================
# trim.py -- C_ch code choice from a stepped transient
#==============================================================================

import math
import re

from . import logs
from .gain import MeasurementError

CODE_MIN = 0
CODE_MAX = 7


def _finite(value, name):
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name}: no finite error")
    return float(value)


#------------------------------------------------------------------------------
# Search steps
#------------------------------------------------------------------------------

def interpolated_code(error_low, error_high):
    """Code nearest the zero of a line through the errors at codes 0 and 7."""
    error_low = _finite(error_low, "code 0")
    error_high = _finite(error_high, "code 7")
    if error_high == error_low:
        return CODE_MIN if abs(error_low) <= abs(error_high) else CODE_MAX
    zero = CODE_MIN + (CODE_MAX - CODE_MIN) * (-error_low) / (error_high - error_low)
    return int(min(CODE_MAX, max(CODE_MIN, math.floor(zero + 0.5))))


def on_line(code, error_low, error_high):
    """Error at a code on the line through the errors at codes 0 and 7."""
    error_low = _finite(error_low, "code 0")
    error_high = _finite(error_high, "code 7")
    if not CODE_MIN <= code <= CODE_MAX:
        raise MeasurementError(f"code {code} out of range")
    return error_low + (error_high - error_low) * (code - CODE_MIN) / (CODE_MAX - CODE_MIN)


def bracket_pct(error_low, error_high):
    """min(-error at code 0, error at code 7): positive when the range brackets zero."""
    return min(-_finite(error_low, "code 0"), _finite(error_high, "code 7"))


#------------------------------------------------------------------------------
# Trim bench logs
#------------------------------------------------------------------------------

_SCAN = re.compile(r"^code (\d): ([-+]?[0-9.eE+-]+) % at the trim point$")
LOG_FIGURES = ("gain_error_signed_pct", "bracket_pct", "code")


def read_log(text):
    """The code scan and figures that the trim bench printed in one run."""
    scan = {}
    for line in text.splitlines():
        line = line.strip()
        found = _SCAN.match(line)
        if found:
            scan[int(found.group(1))] = _finite(float(found.group(2)), line)
    if CODE_MIN not in scan or CODE_MAX not in scan:
        raise MeasurementError("trim log incomplete: missing code scan")
    figures = logs.figures(text, LOG_FIGURES)
    figures["code"] = int(figures["code"])
    if not CODE_MIN <= figures["code"] <= CODE_MAX:
        raise MeasurementError(f"chosen code {figures['code']} out of range")
    return scan, figures
