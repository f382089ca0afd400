#!/usr/bin/env python3
#==============================================================================
# pipeline.py -- model pipeline in Icarus, codes and SNDR
#==============================================================================

import argparse
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from seclift import spectrum                  # noqa: E402
from seclift.gain import MeasurementError     # noqa: E402

SOURCES = [
    "model/seclift_stage_model.sv",
    "model/seclift_pipeline.sv",
    "model/seclift_pipeline_tb.sv",
    "rtl/seclift_seq.sv",
]
TOP = "seclift_pipeline_tb"
PARAMS = "seclift_model_params.svh"

VR = 0.8
BITS = 12
FULL_SCALE = 2 ** (BITS - 1)
POINTS = 4096
CYCLES = 127
LEVEL_DBFS = -0.5

# Mid-range C_ch code, for a params file that comes without a trim
CODE = 4


class PipelineError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Stimulus
#------------------------------------------------------------------------------

def amplitude(level_dbfs):
    return VR * 10.0 ** (level_dbfs / 20.0)


def check_stimulus(points, cycles):
    if points < 4:
        raise PipelineError(f"{points} points is no record")
    if not 0 < cycles < points / 2:
        raise PipelineError(f"{cycles} cycles outside 1 to {(points - 1) // 2}")
    if math.gcd(points, cycles) != 1:
        raise PipelineError(f"{cycles} cycles share a factor with {points} points")


#------------------------------------------------------------------------------
# Icarus
#------------------------------------------------------------------------------

def _tool(command, log_path, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise PipelineError(f"{command[0]}: {error}") from None
    with open(log_path, "w", encoding="utf-8") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise PipelineError(f"{command[0]} exited {done.returncode}: " + " | ".join(tail))
    return done.stdout


def compile_bench(params_dir, work):
    params_dir = os.path.abspath(params_dir)
    if not os.path.isfile(os.path.join(params_dir, PARAMS)):
        raise PipelineError(f"no {PARAMS} in {params_dir}")
    image = os.path.join(work, "pipeline.vvp")

    # The sequencer carries no timescale of its own and has no delays, so it
    # takes the model's 1ns/1fs without a warning.
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", params_dir,
               "-s", TOP, "-o", image] + [os.path.join(ROOT, path) for path in SOURCES]
    _tool(command, os.path.join(work, "iverilog.log"), work)
    return image


def read_record(path, points):
    """Codes of a record written as one 'index code' line a conversion."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PipelineError(f"record: {error}") from None
    if len(lines) != points:
        raise PipelineError(f"record holds {len(lines)} lines, not {points}")

    codes = np.empty(points, dtype=int)
    for number, line in enumerate(lines):
        fields = line.split()
        try:
            index, code = (int(field) for field in fields)
        except ValueError:
            raise PipelineError(f"record line {number + 1} garbled: {line!r}") from None
        if index != number:
            raise PipelineError(f"record line {number + 1} holds index {index}")
        if not 0 <= code < 2 ** BITS:
            raise PipelineError(f"record line {number + 1}: code {code} out of range")
        codes[number] = code
    return codes


def run(params_dir, work, points=POINTS, cycles=CYCLES, level_dbfs=LEVEL_DBFS, code=CODE):
    """Compile and run the pipeline bench; return its codes."""
    check_stimulus(points, cycles)
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    image = compile_bench(params_dir, work)

    record = os.path.join(work, "pipeline_codes.txt")
    if os.path.exists(record):
        os.remove(record)
    command = ["vvp", "-n", image, f"+points={points}", f"+cycles={cycles}",
               f"+code={code}", f"+amplitude={amplitude(level_dbfs):.12g}",
               f"+record={record}"]
    output = _tool(command, os.path.join(work, "vvp.log"), work)
    if f"pipeline: {points} codes written" not in output:
        raise PipelineError("bench ended without writing its record")
    return read_record(record, points)


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def centred(codes):
    return np.asarray(codes, dtype=float) - (FULL_SCALE - 0.5)


def sndr_db(codes, cycles):
    return spectrum.sndr_db(centred(codes), cycles)


def write_spectrum(codes, path):
    levels = spectrum.dbfs(centred(codes), FULL_SCALE)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("bin,dbfs\n")
        for index, level in enumerate(levels):
            handle.write(f"{index},{level:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the model pipeline")
    parser.add_argument("params_dir")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--level", type=float, default=LEVEL_DBFS, help="input level, dBFS")
    parser.add_argument("--code", type=int, default=CODE, help="C_ch code")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        codes = run(args.params_dir, args.out, args.points, args.cycles, args.level, args.code)
        figure = sndr_db(codes, args.cycles)
        write_spectrum(codes, os.path.join(args.out, "pipeline_spectrum.csv"))
    except (PipelineError, MeasurementError) as error:
        print(f"pipeline failed: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
