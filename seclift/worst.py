#==============================================================================
# worst.py -- worst picks over configurations and codes
#==============================================================================

import math

from .gain import MeasurementError


def _values(named):
    if not named:
        raise MeasurementError("nothing to pick from")
    for name, value in named.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{name}: no finite figure")
    return named


def least(named):
    """Name and value of the smallest figure (phase margins, currents)."""
    named = _values(named)
    name = min(named, key=lambda key: named[key])
    return name, named[name]


def largest(named):
    """Name and value of the largest figure (errors)."""
    named = _values(named)
    name = max(named, key=lambda key: named[key])
    return name, named[name]
