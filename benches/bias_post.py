#!/usr/bin/env python3
#==============================================================================
# bias_post.py -- bias levels against the schematic table
#==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from seclift import bias, raw                # noqa: E402

TABLE = "benches/bias_schematic.csv"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ["SIGNOFF_CORNER"]
    found = bias.levels(raw.last(os.path.join(folder, "bias.raw")))
    reference = bias.read_table(TABLE, corner)
    level_mv, line, current_pct = bias.deviations(found, reference)
    print(f"# worst line {line}")
    print(f"level_dev_mv = {level_mv:.6g}")
    print(f"current_dev_pct = {current_pct:.6g}")


if __name__ == "__main__":
    main()
