#!/usr/bin/env python3
#==============================================================================
# pdcurrent_post.py -- figures of the power-down current bench
#==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from seclift import powerdown, raw                           # noqa: E402

# Stopped-clock window, after the operating point and ahead of the clock,
# as in the power-down bench
STOPPED = (20e-9, 50e-9)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log"), encoding="latin-1") as handle:
        if powerdown.fell_back(handle.read()):
            print("note: the operating point fell back to a transient one;"
                  " the stopped-clock current is still checked flat")
    plot = raw.last(os.path.join(folder, "pdcurrent.raw"))
    result = powerdown.currents(plot, STOPPED)
    for name in ("idd_pd_ua", "idd_pd_clk_ua", "ivcm_pd_ua", "ivcm_pd_clk_ua"):
        print(f"{name} = {result[name]:.5g}")


if __name__ == "__main__":
    main()
