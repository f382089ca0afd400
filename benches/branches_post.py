#!/usr/bin/env python3
#==============================================================================
# branches_post.py -- least NMOS cascode current in E
#==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from seclift import raw                      # noqa: E402
from seclift.conversion import figures       # noqa: E402

WARM_UP = 1
CASCODES = (
    "@m.xdut.xota.xmn1.msky130_fd_pr__nfet_01v8[id]",
    "@m.xdut.xota.xmn2.msky130_fd_pr__nfet_01v8[id]",
)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plot = raw.last(os.path.join(folder, "stage.raw"))
    result, _ = figures(plot, skip=WARM_UP, branches=CASCODES)
    for name in ("branch_min_ua", "e_residual_pct", "gain_error_signed_pct"):
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    main()
