#!/usr/bin/env python3
#==============================================================================
# plot_model.py -- datasheet plots of the trim, model and pipeline runs
#==============================================================================

import argparse
import glob
import os
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt                 # noqa: E402

sys.path.insert(0, os.getcwd())
from seclift.logs import figures                 # noqa: E402
from seclift.trim import read_log                # noqa: E402

CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
CODES = np.arange(8)
RUN = re.compile(r"^(typical|slow|fast)(?:_temp_(-?[0-9.]+))?$")
CORNER_TEMP = {"typical": 27.0, "slow": -40.0, "fast": 125.0}


def runs(folder):
    """(corner, temperature) -> command.log text of each run in a sim folder."""
    found = {}
    for path in glob.glob(os.path.join(folder, "*", "command.log")):
        match = RUN.match(os.path.basename(os.path.dirname(path)))
        if match:
            with open(path, encoding="utf-8") as handle:
                temp = match.group(2)
                corner = match.group(1)
                found[(corner, float(temp) if temp else CORNER_TEMP[corner])] = handle.read()
    if not found:
        raise SystemExit(f"no runs under {folder}")
    return found


def model_scans(folder):
    scans = {}
    for key, text in runs(folder).items():
        values = figures(text, [f"model_code{code}_pct" for code in CODES])
        scans[key] = np.array([values[f"model_code{code}_pct"] for code in CODES])
    return scans


def trim_runs(folder):
    return {key: read_log(text) for key, text in runs(folder).items()}


#------------------------------------------------------------------------------
# Plots
#------------------------------------------------------------------------------

def gain_against_code(scans, trims, output):
    figure, axes = plt.subplots(figsize=(6.0, 3.8))
    for corner in CORNERS:
        key = (corner, 27.0)
        if key in scans:
            axes.plot(CODES, scans[key], color=COLOURS[corner], marker=".",
                      label=f"{corner}, model")
        trim = next((value for (name, _), value in trims.items() if name == corner), None)
        if trim:
            scan, _ = trim
            axes.plot([0, 7], [scan[0], scan[7]], color=COLOURS[corner], ls="none",
                      marker="o", mfc="none", label=f"{corner}, transistors")
    axes.axhline(0.0, color="grey", lw=0.5)
    axes.set_xlabel("C_ch code")
    axes.set_ylabel("gain error at 27 °C (%)")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def held_against_temperature(scans, trims, output):
    figure, axes = plt.subplots(figsize=(6.0, 3.8))
    for corner in CORNERS:
        held = sorted((temp, figs["gain_error_signed_pct"])
                      for (name, temp), (_, figs) in trims.items() if name == corner)
        codes = [figs["code"] for (name, _), (_, figs) in trims.items() if name == corner]
        if held:
            axes.plot([t for t, _ in held], [e for _, e in held], color=COLOURS[corner],
                      ls="none", marker="o", mfc="none", label=f"{corner}, transistors")
        if codes:
            model = sorted((temp, scan[codes[0]]) for (name, temp), scan in scans.items()
                           if name == corner)
            axes.plot([t for t, _ in model], [e for _, e in model], color=COLOURS[corner],
                      marker=".", label=f"{corner}, model at code {codes[0]}")
    for limit in (0.08, -0.08):
        axes.axhline(limit, color="black", lw=0.8, ls="--")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("gain error, code held (%)")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def model_against_transistors(folder, output):
    (corner, temp), text = next(iter(runs(folder).items()))
    names = [f"model_code{code}_pct" for code in CODES] + [
        "code", "transistor_held_pct", "transistor_code0_pct", "transistor_code7_pct"]
    values = figures(text, names)
    model = [values[f"model_code{code}_pct"] for code in CODES]
    transistors = [values["transistor_code0_pct"], values["transistor_held_pct"],
                   values["transistor_code7_pct"]]
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    axes.plot(CODES, model, marker=".", label="model")
    axes.plot([0, int(values["code"]), 7], transistors, ls="none", marker="o", mfc="none",
              label="transistors (trim bench)")
    axes.axhline(0.0, color="grey", lw=0.5)
    axes.set_xlabel("C_ch code")
    axes.set_ylabel(f"gain error, {corner} {temp:g} °C (%)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def spectrum(path, output):
    data = np.loadtxt(path, delimiter=",", skiprows=1)
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    axes.plot(data[:, 0], data[:, 1], lw=0.5)
    axes.set_xlabel("bin")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-160, 5)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", required=True, help="spec/model folder of make linearity")
    parser.add_argument("--trim", required=True, help="spec/trim folder of a whole run")
    parser.add_argument("--agreement", required=True, help="spec/model folder of a whole run")
    parser.add_argument("--spectrum", required=True, help="pipeline_spectrum.csv")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    scans = model_scans(args.model)
    trims = trim_runs(args.trim)
    gain_against_code(scans, trims, os.path.join(args.out, "gain_vs_code.png"))
    held_against_temperature(scans, trims, os.path.join(args.out, "held_vs_temperature.png"))
    model_against_transistors(args.agreement, os.path.join(args.out, "model_vs_transistors.png"))
    spectrum(args.spectrum, os.path.join(args.out, "pipeline_spectrum.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
