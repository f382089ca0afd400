#!/usr/bin/env python3
#==============================================================================
# plot_stage.py -- output waveform plot of a stage bench run
#==============================================================================

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt     # noqa: E402

sys.path.insert(0, ".")
from seclift import raw             # noqa: E402


def main(path, output):
    plot = raw.last(path)
    time = plot["time"] * 1e9
    vout = plot["v(voutp)"] - plot["v(voutn)"]
    vin = plot["v(vinp)"] - plot["v(vinn)"]
    keep = time > 300.0

    figure, axes = plt.subplots(2, 1, figsize=(7.0, 4.6), sharex=True)
    axes[0].plot(time[keep], vout[keep], lw=0.8, label="v_out,d")
    axes[0].plot(time[keep], 2.0 * vin[keep], lw=0.8, ls="--", label="2 v_in,d")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(time[keep], plot["v(xdut.pse)"][keep], lw=0.8, label="pse")
    axes[1].plot(time[keep], plot["v(xdut.pe)"][keep], lw=0.8, label="pe")
    axes[1].plot(time[keep], plot["v(pae)"][keep], lw=0.8, label="pae")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(loc="upper right", fontsize=8, ncol=3)
    figure.suptitle("Seclift stage, extracted core, typical corner, code 4", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
