#!/usr/bin/env python3
#==============================================================================
# model_table.py -- table of model runs from a signoff sim folder
#==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from seclift.gain import MeasurementError    # noqa: E402
from seclift.runs import run_folders         # noqa: E402
from seclift.logs import figures              # noqa: E402

CODES = range(8)
REQUIRED = [f"model_code{code}_pct" for code in CODES] + [
    "tau_code0_ns", "tau_code7_ns", "e_residual_ota_code0_pct", "e_residual_ota_code7_pct"]


def main():
    folders = run_folders(sys.argv, "model")

    codes = " | ".join(f"Code {code} (%)" for code in CODES)
    print(f"| Run | {codes} | tau, codes 0/7 (ns) | E left by the OTA, codes 0/7 (%) |")
    print("|---|" + "---|" * (len(CODES) + 2))
    failed = 0
    for folder in folders:
        name = os.path.basename(folder)
        try:
            with open(os.path.join(folder, "command.log"), encoding="utf-8") as handle:
                found = figures(handle.read(), REQUIRED)
        except (OSError, MeasurementError) as error:
            print(f"| {name} | failed: {error} |" + " |" * (len(CODES) + 1))
            failed += 1
            continue
        errors = " | ".join(f"{found[f'model_code{code}_pct']:+.4f}" for code in CODES)
        print(f"| {name} | {errors} | {found['tau_code0_ns']:.2f}/{found['tau_code7_ns']:.2f} "
              f"| {found['e_residual_ota_code0_pct']:.4f}/{found['e_residual_ota_code7_pct']:.4f} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
