#!/usr/bin/env python3
#==============================================================================
# bias_table.py -- schematic bias levels for the layout's row
#==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from seclift import bias, raw                # noqa: E402

CORNERS = ("typical", "slow", "fast")


def main():
    run, table = sys.argv[1], sys.argv[2]
    rows = {}
    for corner in CORNERS:
        path = os.path.join(run, "spec", "bias_levels", corner, "bias.raw")
        rows[corner] = bias.levels(raw.last(path))
    bias.write_table(table, rows, "`make bias-table`, the bias_levels bench on the schematic")


if __name__ == "__main__":
    main()
