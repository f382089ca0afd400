#!/usr/bin/env python3
#==============================================================================
# trim.py -- trim at 27 C and 1.8 V, hold the code, measure at the point
#==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from seclift import conversion, gain, sequence, trim     # noqa: E402
from seclift.ngspice import Session, SimulationError     # noqa: E402

# The trim point. make scans moves its supply to record the code scans at
# 1.62 and 1.98 V; the sign-off never sets it.
TRIM_VDD = float(os.environ.get("SECLIFT_TRIM_VDD", "1.8"))
TRIM_TEMP = 27.0
WARM_UP = 1
PAIR = [0.4, -0.4]

# The fixture holds S through a long reset, so one warm-up conversion leaves
# the pairs within 0.0002 % of their settled error. A +-0.4 V pair is then
# taken at codes 0 and 7, and the code is chosen on the line through them,
# since the code moves 1 + lambda linearly. The run at the point reuses the
# first pair of the same sequence at the chosen code.
LEVELS = [0.0] * WARM_UP + PAIR * 2
CODE_PAUSE = 5e-9
FINAL_PAIRS = 1

# The output edges are resolved by the 1e-5 reltol, not by the print step.
# Against 0.2 ns, a 0.5 ns step chose the same code in the 14 runs at
# typical (nominal and six mismatch samples, -40 and 125 C) and moved the
# held gain error by 0.00004 % at most.
TIME_STEP = "0.5n"

VECTORS = {
    "time": "time",
    "v(vdd)": "vdd",
    "v(vsup)": "vsup",
    "v(vrefs)": "vrefs",
    "v(pae)": "pae",
    "v(xdut.pse)": "xdut.pse",
    "v(xdut.pe)": "xdut.pe",
    "v(vinp)": "vinp",
    "v(vinn)": "vinn",
    "v(voutp)": "voutp",
    "v(voutn)": "voutn",
    "i(vsup)": "vsup#branch",
    "i(vref)": "vref#branch",
}


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def write_deck(folder, root, levels=LEVELS):
    levels_p = sequence.pwl([+level / 2 for level in levels])
    levels_n = sequence.pwl([-level / 2 for level in levels])
    text = f"""Seclift trim: stepped C_ch code at the trim point, held code at the corner
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {root}/spice/seclift_stage.spice
.include {root}/build/seclift_seq.spice
.include {root}/benches/stage_fixture.inc
.include {root}/benches/stage_load.inc

vt2    t2s   0     dc 0
vt1    t1s   0     dc 0
vt0    t0s   0     dc 0
rt2    t2s   t2    1k
rt1    t1s   t1    1k
rt0    t0s   t0    1k

vinps  vinps 0     pwl({levels_p})
vinns  vinns 0     pwl({levels_n})
rinp   vinps vinp  50
rinn   vinns vinn  50

.include {root}/benches/solver.inc
.end
"""
    path = os.path.join(folder, "trim.sp")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


#------------------------------------------------------------------------------
# Session steps
#------------------------------------------------------------------------------

class Trim:
    def __init__(self, session):
        self.session = session

    def corner(self, vdd, temp):
        self.session.command(f"alterparam vdd={vdd}")
        self.session.command("reset")
        self.session.command(f"option temp={temp}")
        self.session.command("save " + " ".join(VECTORS.values()))
        self.vdd = vdd

    def code(self, code):
        for bit, name in ((4, "vt2"), (2, "vt1"), (1, "vt0")):
            level = self.vdd if code & bit else 0.0
            self.session.command(f"alter {name} dc={level}")

    def pause_at(self, time):
        self.session.command("delete all")
        self.session.command(f"stop when time > {time:.6e}")

    def records(self):
        plot = {key: self.session.vector(name) for key, name in VECTORS.items()}
        found, _ = conversion.conversions(plot, skip=WARM_UP)
        return found

    def error(self, first, count=2):
        found = self.records()[first:first + count]
        if len(found) < count:
            raise SimulationError(f"conversions {first} to {first + count - 1} missing")
        fitted, _ = gain.fit([r["vin"] for r in found], [r["vout"] for r in found])
        return gain.error_signed_pct(fitted)


def pause_time(step):
    return sequence.conversion_start(WARM_UP + 2 * step) + CODE_PAUSE


def run(folder, root):
    point_vdd = float(os.environ["SIGNOFF_VDD"])
    point_temp = float(os.environ["SIGNOFF_TEMP"])
    deck = write_deck(folder, root)
    session = Session(os.path.join(folder, "ngspice.log"))
    bench = Trim(session)
    session.command(f"source {deck}")

    # Trim point
    bench.corner(TRIM_VDD, TRIM_TEMP)
    bench.code(trim.CODE_MIN)
    stop = sequence.conversion_start(len(LEVELS)) + 2e-9
    bench.pause_at(pause_time(1))
    session.command(f"tran {TIME_STEP} {stop:.6e}")

    bench.code(trim.CODE_MAX)
    session.command("delete all")
    session.command("resume")
    low, high = bench.error(0), bench.error(2)
    errors = {trim.CODE_MIN: low, trim.CODE_MAX: high}

    chosen = trim.interpolated_code(low, high)
    predicted = trim.on_line(chosen, low, high)
    bracket = trim.bracket_pct(low, high)

    # Held code at the point
    bench.corner(point_vdd, point_temp)
    bench.code(chosen)
    stop = sequence.conversion_start(WARM_UP + 2 * FINAL_PAIRS) + 2e-9
    session.command(f"tran {TIME_STEP} {stop:.6e}")
    held = bench.error(0, 2 * FINAL_PAIRS)
    session.close()

    for code in sorted(errors):
        print(f"code {code}: {errors[code]:+.5f} % at the trim point")
    return {
        "gain_error_pct": abs(held),
        "gain_error_signed_pct": held,
        "bracket_pct": bracket,
        "code": chosen,
        "trim_error_pct": abs(predicted),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    root = os.getcwd()
    try:
        result = run(folder, root)
    except (SimulationError, ValueError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
