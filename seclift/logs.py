#==============================================================================
# logs.py -- figures that a bench printed
#==============================================================================

import math
import re

from .gain import MeasurementError

_FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.eE+-]+)$")


def figures(text, required=()):
    """Every 'name = number' line of a bench's output; the required names
    must be there and finite, and a name printed twice is refused."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line.strip())
        if not match:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"garbled figure: {line.strip()}") from None
        if name in found:
            raise MeasurementError(f"{name} printed twice")
        found[name] = value
    for name in required:
        if name not in found:
            raise MeasurementError(f"no figure {name}")
        if not math.isfinite(found[name]):
            raise MeasurementError(f"{name} not finite")
    return found
