#!/usr/bin/env python3
#==============================================================================
# trim_table.py -- table of trim runs from a signoff sim folder
#==============================================================================

import os
import re
import sys

sys.path.insert(0, os.getcwd())

from seclift.gain import MeasurementError    # noqa: E402
from seclift.runs import run_folders         # noqa: E402
from seclift.trim import read_log            # noqa: E402


def sample_key(folder):
    found = re.search(r"sample_(\d+)$", folder)
    return (int(found.group(1)) if found else 0, folder)


def main():
    folders = run_folders(sys.argv, "trim", key=sample_key)

    print("| Run | Code 0 (%) | Code 7 (%) | Chosen code | Bracket (%) | Held error (%) |")
    print("|---|---|---|---|---|---|")
    failed = 0
    for folder in folders:
        name = os.path.basename(folder)
        try:
            with open(os.path.join(folder, "command.log"), encoding="utf-8") as handle:
                scan, figures = read_log(handle.read())
        except (OSError, MeasurementError) as error:
            print(f"| {name} | failed: {error} | | | | |")
            failed += 1
            continue
        print(f"| {name} | {scan[0]:+.4f} | {scan[7]:+.4f} | {figures['code']} "
              f"| {figures['bracket_pct']:+.4f} | {figures['gain_error_signed_pct']:+.4f} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
