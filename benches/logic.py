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
    """Checks, failures and power-downs of the self-checking bench, one FAIL
    line a failure."""
    fields = parse_summary(text, ["checks", "failures", "power_downs"])
    checks, failures = fields["checks"], fields["failures"]
    if checks == 0:
        raise LogicBenchError("the bench made no checks")
    if failures > checks:
        raise LogicBenchError(f"{failures} failures out of {checks} checks")
    if fields["power_downs"] == 0:
        raise LogicBenchError("the bench never asserted pd")
    listed = len(marked_lines(text, "FAIL "))
    if listed != failures:
        raise LogicBenchError(f"{failures} failures counted, {listed} listed")
    return checks, failures, fields["power_downs"]


def reset_case(fields, text, case, prefix):
    """Samples and unknown outputs of one case of the reset test."""
    samples, unknowns = fields[prefix + "samples"], fields[prefix + "unknowns"]
    if fields[prefix + "start_unknowns"] == 0:
        raise LogicBenchError(f"the {case} case did not start from an unknown state")
    if samples == 0:
        raise LogicBenchError(f"the {case} case took no samples")
    if unknowns > samples:
        raise LogicBenchError(f"{case}: {unknowns} unknowns out of {samples} samples")
    listed = len(marked_lines(text, f"UNKNOWN {case} "))
    if listed != unknowns:
        raise LogicBenchError(f"{case}: {unknowns} unknowns counted, {listed} listed")
    return samples, unknowns


def reset_result(text):
    """Samples and unknown outputs of the reset test, after rst_n and after
    pd, one UNKNOWN line each."""
    cases = {"rst_n": "", "pd": "pd_"}
    keys = [prefix + key for prefix in cases.values()
            for key in ("start_unknowns", "samples", "unknowns")]
    fields = parse_summary(text, keys)
    result = ()
    for case, prefix in cases.items():
        result += reset_case(fields, text, case, prefix)
    listed = len(marked_lines(text, "UNKNOWN "))
    if listed != result[1] + result[3]:
        raise LogicBenchError(f"{listed} UNKNOWN lines for {result[1] + result[3]} unknowns")
    return result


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

    checks, failures, power_downs = totals(bench_results)
    samples, unknowns, pd_samples, pd_unknowns = totals(reset_results)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"power_downs = {power_downs}")
    print(f"reset_samples = {samples + pd_samples}")
    print(f"reset_unknowns = {unknowns + pd_unknowns}")
    print(f"rst_n_samples = {samples}")
    print(f"rst_n_unknowns = {unknowns}")
    print(f"pd_samples = {pd_samples}")
    print(f"pd_unknowns = {pd_unknowns}")


if __name__ == "__main__":
    try:
        main()
    except LogicBenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
