#==============================================================================
# netlist.py -- capacitors between two nets of one subcircuit
#==============================================================================

import re

from .gain import MeasurementError

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_VALUE = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnum]?)", re.IGNORECASE)


def value(text):
    """A SPICE number with its scale letter, in SI units."""
    found = _VALUE.match(text.strip())
    if not found:
        raise MeasurementError(f"not a SPICE value: {text!r}")
    scale = found.group(2).lower()
    factor = 1e6 if scale == "meg" else _SCALE[scale]
    return float(found.group(1)) * factor


def subcircuit(text, name):
    """The element lines of one subcircuit, continuations joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = lowered.split()[1] == name.lower()
            continue
        if lowered.startswith(".ends"):
            if inside:
                return lines
            continue
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    raise MeasurementError(f"no subcircuit {name}")


def _pair(nodes, first, second):
    return {node.lower() for node in nodes} == {first.lower(), second.lower()}


def capacitance(lines, first, second):
    """Sum of plain capacitors between the two nets."""
    total = 0.0
    for line in lines:
        fields = line.split()
        if fields[0][0] in "cC" and len(fields) >= 4 and _pair(fields[1:3], first, second):
            total += value(fields[3])
    return total


def instances(lines, model, first, second):
    """(w, l) of each instance of a two-terminal model between the two nets."""
    found = []
    for line in lines:
        fields = line.split()
        if fields[0][0] not in "xX" or len(fields) < 4 or fields[3].lower() != model.lower():
            continue
        if not _pair(fields[1:3], first, second):
            continue
        params = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
        if "w" not in params or "l" not in params:
            raise MeasurementError(f"instance without w and l: {line}")
        found.append((value(params["w"]), value(params["l"])))
    return found
