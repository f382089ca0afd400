#!/usr/bin/env python3
#==============================================================================
# loop_post.py -- phase margins of the loop bench
#==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from seclift import raw, stability, worst     # noqa: E402

# Configurations in the deck's order, four .ac runs each
CONFIGURATIONS = [("E", 0), ("E", 7), ("L", 0), ("L", 7)]
RUNS = ("dm_voltage", "dm_current", "cm_voltage", "cm_current")

# E and L last 37.5 ns each, so loop behaviour below 1 MHz (time constants
# over 160 ns, longer than a conversion) cannot act within a phase. Below
# about 100 kHz the bench's 1 GOhm ties, which stand in for charge-held
# nodes with no DC path, set the loop, and at code 7 they can leave a pair
# of poles there in positive feedback. The margin is read from 1 MHz up.
REFERENCE_HZ = 1e6


def loop_gain(voltage_plot, current_plot, mode):
    sign = -1.0 if mode == "dm" else 1.0
    forward = voltage_plot["v(fp)"] + sign * voltage_plot["v(fn)"]
    returned = voltage_plot["v(rp)"] + sign * voltage_plot["v(rn)"]
    into_load = -(current_plot["i(vtp)"] + sign * current_plot["i(vtn)"])
    tv = stability.voltage_ratio(forward, returned)
    ti = stability.current_ratio(into_load, 1.0)
    return voltage_plot["frequency"], stability.middlebrook(tv, ti)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plots = raw.read(os.path.join(folder, "loop.raw"))
    if len(plots) != len(CONFIGURATIONS) * len(RUNS):
        raise SystemExit(f"loop.raw holds {len(plots)} runs, not {len(CONFIGURATIONS) * len(RUNS)}")

    margins = {"dm": {}, "cm": {}}
    for index, (phase, code) in enumerate(CONFIGURATIONS):
        runs = dict(zip(RUNS, plots[4 * index:4 * index + 4]))
        for mode in ("dm", "cm"):
            frequency, loop = loop_gain(runs[f"{mode}_voltage"], runs[f"{mode}_current"], mode)
            margin, crossing = stability.phase_margin(frequency, loop, REFERENCE_HZ)
            at_reference = abs(loop[frequency >= REFERENCE_HZ][0])
            margins[mode][f"{phase} code {code}"] = margin
            print(f"{mode} {phase} code {code}: {margin:.1f} deg at {crossing / 1e6:.1f} MHz,"
                  f" |T| {at_reference:.1f} at {REFERENCE_HZ / 1e6:g} MHz")

    estimation = {k: v for k, v in margins["dm"].items() if k.startswith("E")}
    level_shift = {k: v for k, v in margins["dm"].items() if k.startswith("L")}
    for figure, named in (("pm_est_deg", estimation), ("pm_ls_deg", level_shift),
                          ("pm_cm_deg", margins["cm"])):
        where, value = worst.least(named)
        print(f"{figure} = {value:.4g}")
        print(f"worst {figure}: {where}")


if __name__ == "__main__":
    main()
