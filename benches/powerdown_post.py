#!/usr/bin/env python3
#==============================================================================
# powerdown_post.py -- figures of the power-down bench
#==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from seclift import powerdown, raw                           # noqa: E402
from seclift.conversion import EDGE_GUARD                    # noqa: E402
from seclift.waveform import sample                          # noqa: E402

# Bias lines, in the order they come up
LINES = (
    ("ibias", "v(ibias)"),
    ("vcp", "v(xdut.vcp)"),
    ("vbp", "v(xdut.vbp)"),
    ("vcn", "v(xdut.vcn)"),
    ("vbn", "v(xdut.vbn)"),
    ("vcmb", "v(xdut.xcore.vcmb)"),
    ("vcmi", "v(xdut.xcore.vcmi)"),
)
LINE_BAND = 1e-3


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plot, note = powerdown.run_plot(folder, "powerdown.raw")
    if note:
        print(note)
    result, records, first = powerdown.figures(plot, powerdown.STOPPED)
    released = powerdown.release(plot)

    # The summing nodes come up from vdd through vcmi in each S, which is
    # what the wake-up waits for, so their common mode is read as each
    # conversion samples. The bias lines are read at the reads, away from
    # the switching edges.
    summing = 0.5 * (raw.vector(plot, "v(xdut.inp)") + raw.vector(plot, "v(xdut.inn)"))
    for index, record in enumerate(records):
        common = sample(raw.vector(plot, "time"), summing, record["sampled"] - EDGE_GUARD)[0]
        mark = " settled" if index >= first and abs(record["vin"]) <= powerdown.OVERRANGE else ""
        print(f"conversion {index}, read {1e9 * (record['read'] - released):7.2f} ns"
              f" after pd: in {record['vin']:+.4f} V, out {record['vout']:+.6f} V,"
              f" error {1000.0 * record['error']:+.4f} mV, summing nodes at"
              f" {common:.4f} V{mark}")

    normal, _ = powerdown.split(records)
    reads = [record["read"] - EDGE_GUARD for record in normal]
    for name, vector in LINES:
        final, rise, settle = powerdown.line_story(plot, vector, reads, released, LINE_BAND)
        print(f"line {name:5s}: {final:.4f} V at the last read, 90 % of its way"
              f" {1e9 * rise:6.1f} ns, within {1000 * LINE_BAND:g} mV at every read from"
              f" {1e9 * settle:6.1f} ns after pd falls")

    sink = powerdown.last_high(plot, "v(xdut.xcore.xbias.wk)", released)
    if sink is None:
        print("wake sink never on after pd falls")
    else:
        print(f"wake sink last on {1e9 * sink:.1f} ns after pd falls")

    for name in ("idd_pd_ua", "idd_pd_clk_ua", "ivcm_pd_ua", "ivcm_pd_clk_ua",
                 "wake_us", "recover_err_mv"):
        print(f"{name} = {result[name]:.5g}")


if __name__ == "__main__":
    main()
