#!/usr/bin/env python3
#==============================================================================
# pdcurrent_post.py -- figures of the power-down current bench
#==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from seclift import powerdown                                # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plot, note = powerdown.run_plot(folder, "pdcurrent.raw")
    if note:
        print(note)
    result = powerdown.currents(plot, powerdown.STOPPED)
    for name in ("idd_pd_ua", "idd_pd_clk_ua", "ivcm_pd_ua", "ivcm_pd_clk_ua"):
        print(f"{name} = {result[name]:.5g}")


if __name__ == "__main__":
    main()
