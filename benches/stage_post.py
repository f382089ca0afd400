#!/usr/bin/env python3
#==============================================================================
# stage_post.py -- figures of the stage bench
#==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from seclift import raw                      # noqa: E402
from seclift.conversion import figures       # noqa: E402

WARM_UP = 1


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plot = raw.last(os.path.join(folder, "stage.raw"))
    result, records = figures(plot, skip=WARM_UP)

    for record in records:
        print(f"level {record['vin']:+.4f} V: out {record['vout']:+.6f} V,"
              f" E left {1e6 * record['e_left']:.1f} uV")
    for name in ("gain_error_pct", "gain_error_signed_pct", "out_err_mv",
                 "power_mw", "e_residual_pct", "offset_mv",
                 "pair_error_signed_pct"):
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    main()
