#==============================================================================
# trim.py -- C_ch code choice from a stepped transient
#==============================================================================

import math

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


def neighbour_code(code, error, error_low, error_high):
    """The next code toward zero error, from the sign of the code's error."""
    error = _finite(error, f"code {code}")
    rising = _finite(error_high, "code 7") >= _finite(error_low, "code 0")
    step = 1 if (error < 0) == rising else -1
    other = code + step
    if other < CODE_MIN or other > CODE_MAX:
        other = code - step
    return other


def choose(errors):
    """Code of least |error| among those measured; the lower code on a tie."""
    if not errors:
        raise MeasurementError("no code measured")
    for code, error in errors.items():
        _finite(error, f"code {code}")
        if not CODE_MIN <= code <= CODE_MAX:
            raise MeasurementError(f"code {code} out of range")
    return min(sorted(errors), key=lambda code: abs(errors[code]))


def bracket_pct(error_low, error_high):
    """min(-error at code 0, error at code 7): positive when the range brackets zero."""
    return min(-_finite(error_low, "code 0"), _finite(error_high, "code 7"))
