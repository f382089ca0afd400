#==============================================================================
# runs.py -- run folders of a signoff sim folder
#==============================================================================

import glob
import os
import sys


def run_folders(argv, bench, key=None):
    """Every run folder of one bench under the sim folder named in argv.
    Exits 2 on a wrong command line and 1 when there is no run."""
    script = os.path.basename(argv[0])
    if len(argv) != 2:
        print(f"usage: {script} SIM_FOLDER", file=sys.stderr)
        raise SystemExit(2)
    folders = sorted(glob.glob(os.path.join(argv[1], "spec", bench, "*")), key=key)
    if not folders:
        print(f"no {bench} runs under {argv[1]}", file=sys.stderr)
        raise SystemExit(1)
    return folders
