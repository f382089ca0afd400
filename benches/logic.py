#!/usr/bin/env python3
#==============================================================================
# logic.py -- sequencer bench and reset test in Icarus
#==============================================================================

import os
import re
import shutil
import subprocess
import sys

RTL = "rtl/seclift_seq.sv"
NETLIST = "build/seclift_seq.v"
MODEL = "model/seclift_stage_model.sv"
MODEL_PARAMS = "tests/cases"
BENCH_TB = "rtl/seclift_seq_tb.sv"
RESET_TB = "rtl/seclift_seq_reset_tb.sv"

KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]

# The kit's functional cell models, without specify blocks, with one unit of
# delay in every flip-flop
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

SUMMARY = re.compile(r"^SUMMARY((?:\s+[a-z_]+=\S+)+)\s*$")
FIELD = re.compile(r"^([a-z_]+)=(\d+)$")


class LogicBenchError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Summary lines
#------------------------------------------------------------------------------

def parse_summary(text, keys):
    """Integer fields of the one SUMMARY line in text; keys must all be there."""
    lines = [line for line in text.splitlines() if line.startswith("SUMMARY")]
    if not lines:
        raise LogicBenchError("no SUMMARY line")
    if len(lines) > 1:
        raise LogicBenchError(f"{len(lines)} SUMMARY lines")

    match = SUMMARY.match(lines[0])
    if not match:
        raise LogicBenchError(f"garbled SUMMARY line: {lines[0]!r}")

    fields = {}
    for token in match.group(1).split():
        field = FIELD.match(token)
        if not field:
            raise LogicBenchError(f"garbled SUMMARY field: {token!r}")
        name, value = field.groups()
        if name in fields:
            raise LogicBenchError(f"SUMMARY field {name} given twice")
        fields[name] = int(value)

    missing = [key for key in keys if key not in fields]
    if missing:
        raise LogicBenchError(f"SUMMARY line lacks {', '.join(missing)}")
    return {key: fields[key] for key in keys}


def marked_lines(text, mark):
    return [line for line in text.splitlines() if line.startswith(mark)]


def bench_result(text):
    """Checks and failures of the self-checking bench, one FAIL line each."""
    fields = parse_summary(text, ["checks", "failures"])
    checks, failures = fields["checks"], fields["failures"]
    if checks == 0:
        raise LogicBenchError("the bench made no checks")
    if failures > checks:
        raise LogicBenchError(f"{failures} failures out of {checks} checks")
    listed = len(marked_lines(text, "FAIL "))
    if listed != failures:
        raise LogicBenchError(f"{failures} failures counted, {listed} listed")
    return checks, failures


def reset_result(text):
    """Samples and unknown outputs of the reset test, one UNKNOWN line each."""
    fields = parse_summary(text, ["start_unknowns", "samples", "unknowns"])
    samples, unknowns = fields["samples"], fields["unknowns"]
    if fields["start_unknowns"] == 0:
        raise LogicBenchError("the reset test did not start from an unknown state")
    if samples == 0:
        raise LogicBenchError("the reset test took no samples")
    if unknowns > samples:
        raise LogicBenchError(f"{unknowns} unknowns out of {samples} samples")
    listed = len(marked_lines(text, "UNKNOWN "))
    if listed != unknowns:
        raise LogicBenchError(f"{unknowns} unknowns counted, {listed} listed")
    return samples, unknowns


def totals(results):
    """Sums of each position over the views' result tuples."""
    if not results:
        raise LogicBenchError("no results")
    return tuple(sum(values) for values in zip(*results))


#------------------------------------------------------------------------------
# Icarus runs
#------------------------------------------------------------------------------

def run(command, log_path):
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n" + text)
    if result.returncode != 0:
        raise LogicBenchError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return result.stdout


def simulate(folder, name, sources, defines=()):
    image = os.path.join(folder, f"{name}.vvp")
    run(["iverilog", "-g2012", *defines, "-I", MODEL_PARAMS, "-o", image, *sources],
        os.path.join(folder, f"{name}.compile.log"))
    return run(["vvp", "-n", image], os.path.join(folder, f"{name}.log"))


def echo(view, text, mark):
    for line in marked_lines(text, mark):
        print(f"{view}: {line}")


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def views():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_VERILOG)
    gates = [NETLIST] + [os.path.join(kit, name) for name in KIT_MODELS]
    needed = [RTL, MODEL, BENCH_TB, RESET_TB, os.path.join(MODEL_PARAMS, "seclift_model_params.svh")]
    for path in needed + gates:
        if not os.path.isfile(path):
            hint = " (make seq builds it)" if path == NETLIST else ""
            raise LogicBenchError(f"{path} is missing{hint}")
    return {"rtl": ([RTL], []), "gates": (gates, GATE_DEFINES)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise LogicBenchError("SIGNOFF_DIR is not set to a folder")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not on the path")

    bench_results = []
    reset_results = []
    for view, (sources, defines) in views().items():
        text = simulate(folder, f"bench_{view}", [BENCH_TB, *sources, MODEL], defines)
        echo(view, text, "FAIL ")
        bench_results.append(bench_result(text))

        text = simulate(folder, f"reset_{view}", [RESET_TB, *sources], defines)
        echo(view, text, "UNKNOWN ")
        reset_results.append(reset_result(text))

    checks, failures = totals(bench_results)
    samples, unknowns = totals(reset_results)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_samples = {samples}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except LogicBenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
