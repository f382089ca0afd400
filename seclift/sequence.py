#==============================================================================
# sequence.py -- conversion timing of the stage benches
#==============================================================================

# The fixture holds reset over fifteen rising clock edges, so slot 0 of
# conversion k starts at FIRST_SLOT + k CONVERSION.
SLOT = 12.5e-9
CONVERSION = 8 * SLOT
FIRST_SLOT = 168.75e-9

# Inputs move in slot 3 of the conversion before, while the input switches
# are open.
LEVEL_CHANGE = 3 * SLOT
LEVEL_EDGE = 1e-9


def conversion_start(index):
    return FIRST_SLOT + index * CONVERSION


def pwl(levels, base="vdd/2"):
    """PWL points for one input, one level a conversion, as expressions of
    base so that the levels follow a changed supply after a reset."""
    def value(level):
        return f"{{{base}{level:+.6f}}}"

    points = [(0.0, value(levels[0]))]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        change = conversion_start(index - 1) + LEVEL_CHANGE
        points.append((change, value(levels[index - 1])))
        points.append((change + LEVEL_EDGE, value(levels[index])))
    return " ".join(f"{time * 1e9:.4f}n {level}" for time, level in points)
