#!/usr/bin/env python3
#==============================================================================
# tracking_post.py -- HD3 and SNDR of the tracked sine
#==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from seclift import raw, tracking            # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    value = float(os.environ["SIGNOFF_CYCLES"])
    cycles = int(value)
    if cycles != value:
        raise SystemExit(f"cycles {value} is not a whole number")
    record = tracking.held_record(raw.last(os.path.join(folder, "tracking.raw")))
    print(f"fin_mhz = {cycles * 10.0 / tracking.POINTS:.6g}")
    for name, value in tracking.figures(record, cycles).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
