#!/usr/bin/env python3
#==============================================================================
# startup_post.py -- output common mode after the supply ramp
#==============================================================================

import os
import sys


sys.path.insert(0, os.getcwd())

from seclift import raw                                   # noqa: E402
from seclift.startup import common_mode_error            # noqa: E402

RAMP_END = 1.0e-6
CONVERSION = 3


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plot = raw.last(os.path.join(folder, "startup.raw"))
    error, read = common_mode_error(plot, RAMP_END, CONVERSION)
    print(f"third conversion read at {read * 1e9:.2f} ns")
    print(f"cm_err_mv = {1000.0 * error:.5g}")


if __name__ == "__main__":
    main()
