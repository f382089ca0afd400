#!/usr/bin/env python3
#==============================================================================
# tracking_table.py -- HD3, SNDR and input bandwidth by corner
#==============================================================================

import os
import re
import sys

sys.path.insert(0, os.getcwd())

from seclift import tracking                 # noqa: E402
from seclift.gain import MeasurementError    # noqa: E402
from seclift.runs import run_folders         # noqa: E402

LIMIT_DBC = -74.0
FIGURES = ("fin_mhz", "hd2_dbc", "hd3_dbc", "sndr_db")


def read_post(path):
    found = {}
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match and match.group(1) in FIGURES:
                found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasurementError(f"{path}: {', '.join(missing)} missing")
    return found


def main():
    folders = run_folders(sys.argv, "tracking")

    groups = {}
    failed = 0
    print("| Run | Input (MHz) | HD2 (dBc) | HD3 (dBc) | SNDR (dB) |")
    print("|---|---|---|---|---|")
    for folder in folders:
        name = os.path.basename(folder)
        try:
            found = read_post(os.path.join(folder, "post.log"))
        except (OSError, MeasurementError) as error:
            print(f"| {name} | failed: {error} | | | |")
            failed += 1
            continue
        print(f"| {name} | {found['fin_mhz']:.4f} | {found['hd2_dbc']:.1f} "
              f"| {found['hd3_dbc']:.1f} | {found['sndr_db']:.1f} |")
        group = re.sub(r"_cycles_[\d.]+", "", name)
        groups.setdefault(group, []).append((found["fin_mhz"], found["hd3_dbc"]))

    print()
    print(f"| Corner | Input for HD3 of {LIMIT_DBC:.0f} dBc (MHz) | Found |")
    print("|---|---|---|")
    for group, points in sorted(groups.items()):
        try:
            frequency, how = tracking.bandwidth(points, LIMIT_DBC)
        except MeasurementError as error:
            print(f"| {group} | failed: {error} | |")
            failed += 1
            continue
        print(f"| {group} | {frequency:.3f} | {how} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
