#!/usr/bin/env python3
#==============================================================================
# model_bench.py -- block runs, the model in Icarus and the transistor trim
#==============================================================================

import importlib.util
import os
import re
import subprocess
import sys
import threading

sys.path.insert(0, os.getcwd())

from model import pipeline                                # noqa: E402
from seclift import gain, netlist, sequence, settling     # noqa: E402
from seclift import trim as trim_choice                   # noqa: E402
from seclift.gain import MeasurementError                 # noqa: E402
from seclift.ngspice import KIT_SETTINGS, Session, SimulationError  # noqa: E402

# make linearity sets this to scan the model alone at every corner, without
# the transistor trim
BLOCKS_ONLY = os.environ.get("SECLIFT_MODEL_BLOCKS_ONLY") == "1"

CODES = range(8)
PAIR = (0.4, -0.4)
E_SLOTS = 3
SLOT = 12.5e-9
MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT_SIDE = 22.2

SOURCES = [
    "model/seclift_stage_model.sv",
    "model/seclift_model_tb.sv",
    "rtl/seclift_seq.sv",
]

_FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


#------------------------------------------------------------------------------
# Block runs
#------------------------------------------------------------------------------

# The stage file holds only the parent and the core's wiring, which the
# corner's netlist of leaf cells does not carry
PARENT = "spice/seclift_stage.spice"


def deck_text(path, root, params=None):
    """A bench deck with the corner's header and netlist in place of its
    cells, its project includes and the parent made absolute, and its .param
    lines overridden where asked."""
    with open(os.path.join(root, path), encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".include"):
            target = line.split()[1].strip("\"'")
            if target.startswith(("benches/", "build/")) or target == PARENT:
                body.append(f".include {root}/{target}")
            continue
        name = lowered.split("=")[0].split()[-1] if lowered.startswith(".param") else None
        if params and name in params:
            body.append(f".param {name}={params[name]}")
            continue
        body.append(line)
    head = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join(head + body) + "\n"


def run_deck(folder, name, text):
    """Run a deck in batch in the run folder, under the kit's settings, and
    return the figures that it prints."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w", encoding="utf-8") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT)
    with open(log_path, encoding="utf-8", errors="replace") as log:
        text = log.read()
    faults = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal"))
              or ("failed" in line.lower() and not line.lower().startswith("warning"))]
    if done.returncode != 0 or faults:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}; "
                              + "; ".join(faults[:3]))
    figures = {}
    for line in text.splitlines():
        found = _FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def need(figures, name, deck):
    if name not in figures:
        raise MeasurementError(f"{deck} printed no {name}")
    return figures[name]


def mim_deck(sizes):
    """One MIM of each size, each read at 1 MHz."""
    lines = ["mim -- MIM unit capacitance at the corner"]
    lines += [f".include {os.environ['SIGNOFF_HEADER']}"]
    for k, (width, length) in enumerate(sizes):
        lines.append(f"V{k} a{k} 0 dc 0 ac 1")
        lines.append(f"X{k} a{k} 0 {MIM} w={width} l={length}")
    lines += [".control", "ac lin 1 1meg 1meg"]
    for k in range(len(sizes)):
        lines.append(f"let c{k} = abs(imag(i(V{k})))/(2*pi*1e6)")
        lines.append(f'echo "mim_{k} = $&c{k}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def coupling(folder):
    """Net coupling from each OTA output to its own output node, less the
    neutralising MIM from the other side, from the netlist of C_LS."""
    with open(os.environ["SIGNOFF_NETLIST"], encoding="utf-8") as handle:
        lines = netlist.subcircuit(handle.read(), "seclift_cls")
    sides = (("oap", "oan", "voutp"), ("oan", "oap", "voutn"))
    plain = {}
    sizes = []
    for own, other, out in sides:
        plain[out] = netlist.capacitance(lines, own, out) - netlist.capacitance(lines, other, out)
        found = netlist.instances(lines, MIM, other, out)
        if not found:
            raise MeasurementError(f"no neutralising MIM from {other} to {out}")
        sizes.append(found)
    flat = [(UNIT_SIDE, UNIT_SIDE)] + [size for side in sizes for size in side]
    values = run_deck(folder, "mim", mim_deck(flat))
    unit = need(values, "mim_0", "mim")
    neutral = []
    k = 1
    for side in sizes:
        total = 0.0
        for _ in side:
            total += need(values, f"mim_{k}", "mim")
            k += 1
        neutral.append(total)
    per_side = [plain["voutp"] - neutral[0], plain["voutn"] - neutral[1]]
    return unit, sum(per_side) / 2


def block_runs(folder, root):
    """Every figure the model takes, from the blocks at this corner."""
    axbeta = run_deck(folder, "axbeta", deck_text("benches/axbeta.sp", root))
    chch = run_deck(folder, "chch_cap", deck_text("benches/chch_cap.sp", root))
    cls = run_deck(folder, "cls_cap", deck_text("benches/cls_cap.sp", root))
    clkgen = run_deck(folder, "clkgen", deck_text("benches/clkgen.sp", root))
    unit, c_a = coupling(folder)

    cmc = need(axbeta, "cmc_level_v", "axbeta")
    if cmc <= 0:
        raise MeasurementError("axbeta found no cmc level")
    run_deck(folder, "ota_settle",
             deck_text("benches/ota_settle.sp", root, {"cmc_level": f"{cmc:.6f}"}))

    params = {
        "A": need(axbeta, "a", "axbeta"),
        "A_X": need(axbeta, "a_x", "axbeta"),
        "A_X_FAST": need(axbeta, "a_x_fast", "axbeta"),
        "C_IN": need(axbeta, "c_in_ff", "axbeta") * 1e-15,
        "C_S": unit,
        "C_F": unit,
        "C_L": unit,
        "C_LS": (need(cls, "c_ls_p_pf", "cls_cap") + need(cls, "c_ls_n_pf", "cls_cap")) / 2 * 1e-12,
        "C_A": c_a,
        "T_GAP": need(clkgen, "gap_se_ns", "clkgen") * 1e-9,
    }
    for code in CODES:
        p_side = need(chch, f"c_p_code{code}_ff", "chch_cap")
        n_side = need(chch, f"c_n_code{code}_ff", "chch_cap")
        params[f"C_CH{code}"] = (p_side + n_side) / 2 * 1e-15

    # E of the OTA with its own load: slew, tau and what it leaves at the
    # end of E, read as the stage bench reads it
    e_time = E_SLOTS * SLOT - params["T_GAP"]
    supply = float(os.environ["SIGNOFF_VDD"])
    sizes = []
    for code in (0, 7):
        time, (values, phase) = settling.read_wrdata(os.path.join(folder, f"settle_code{code}.txt"))
        start = settling.rising_edge(time, phase, supply / 2)
        figures = settling.step(time, values, start, start + e_time)
        params[f"SLEW_RATE_{code}"] = figures["slew_rate"]
        params[f"TAU_{code}"] = figures["tau"]
        params[f"E_LEFT_{code}"] = figures["residual"]
        sizes.append(abs(figures["size"]))
    params["V_BENCH"] = sum(sizes) / 2
    params["T_E_BENCH"] = e_time
    shown = {
        "gbw_mhz": need(axbeta, "gbw_mhz", "axbeta"),
        "g": need(axbeta, "g", "axbeta"),
    }
    return params, shown


#------------------------------------------------------------------------------
# Model in Icarus
#------------------------------------------------------------------------------

def write_params(folder, params):
    lines = ["// seclift_model_params.svh -- written by benches/model_bench.py from block runs",
             ""]
    for name, value in params.items():
        lines.append(f"localparam real {name:<12}= {value:.9e};")
    with open(os.path.join(folder, "seclift_model_params.svh"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


_CONVERSION = re.compile(r"^conversion (\d+) code (\d) vin (\S+) vout (\S+)$")


def model_errors(folder, root):
    """The model's gain error at each code, fitted over the +-0.4 V pair."""
    binary = os.path.join(folder, "model_tb.vvp")
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", folder,
                       "-o", binary] + [os.path.join(root, source) for source in SOURCES]
    for command in (compile_command, ["vvp", "-n", binary]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise SimulationError(f"{command[0]} exited {done.returncode}: "
                                  + (done.stdout + done.stderr).strip()[-300:])
    with open(os.path.join(folder, "model_tb.log"), "w", encoding="utf-8") as handle:
        handle.write(done.stdout)

    records = {code: [] for code in CODES}
    for line in done.stdout.splitlines():
        found = _CONVERSION.match(line.strip())
        if found:
            code = int(found.group(2))
            records[code].append((float(found.group(3)), float(found.group(4))))
    errors = {}
    for code in CODES:
        pair = [(vin, vout) for vin, vout in records[code] if round(abs(vin), 6) == PAIR[0]]
        if len(pair) != len(PAIR):
            raise MeasurementError(f"model: code {code} has {len(pair)} pair conversions")
        fitted, _ = gain.fit([p[0] for p in pair], [p[1] for p in pair])
        errors[code] = gain.error_signed_pct(fitted)
    return errors


#------------------------------------------------------------------------------
# Transistor trim
#------------------------------------------------------------------------------

def transistor_trim(folder, root):
    """The trim bench's procedure at the trim point, which is this corner's
    own point at typical: codes 0 and 7, the chosen code, and one more pair
    at that code in the same transient."""
    spec = importlib.util.spec_from_file_location("trim_bench", os.path.join(root, "benches/trim.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    levels = [0.0] * bench.WARM_UP + list(bench.PAIR) * 3
    deck = bench.write_deck(folder, root, levels)

    session = Session(os.path.join(folder, "trim_ngspice.log"))
    steps = bench.Trim(session)
    session.command(f"source {deck}")
    steps.corner(bench.TRIM_VDD, bench.TRIM_TEMP)
    steps.code(trim_choice.CODE_MIN)
    stop = sequence.conversion_start(len(levels)) + 2e-9
    steps.pause_at(bench.pause_time(1))
    session.command(f"tran {bench.TIME_STEP} {stop:.6e}")

    steps.code(trim_choice.CODE_MAX)
    steps.pause_at(bench.pause_time(2))
    session.command("resume")
    low, high = steps.error(0), steps.error(2)
    chosen = trim_choice.interpolated_code(low, high)

    steps.code(chosen)
    session.command("delete all")
    session.command("resume")
    held = steps.error(4)
    session.close()
    return {"code": chosen, "code0_pct": low, "code7_pct": high, "held_pct": held}


#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

def run(folder, root):
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(KIT_SETTINGS) + "\n")

    # The block runs are batch processes of their own, so they go on beside
    # the trim's library session, each on one thread.
    blocks = {}

    def block_work():
        try:
            blocks["result"] = block_runs(folder, root)
        except (SimulationError, MeasurementError, OSError) as error:
            blocks["error"] = error

    worker = threading.Thread(target=block_work)
    worker.start()
    try:
        trim = None if BLOCKS_ONLY else transistor_trim(folder, root)
    finally:
        worker.join()
    if "error" in blocks:
        raise blocks["error"]
    params, shown = blocks["result"]
    write_params(folder, params)
    errors = model_errors(folder, root)

    figures = {
        "a": params["A"],
        "a_x": params["A_X"],
        "a_x_fast": params["A_X_FAST"],
        "g": shown["g"],
        "gbw_mhz": shown["gbw_mhz"],
        "c_in_ff": params["C_IN"] * 1e15,
        "c_ls_pf": params["C_LS"] * 1e12,
        "c_a_ff": params["C_A"] * 1e15,
        "t_gap_ns": params["T_GAP"] * 1e9,
    }
    for code in (0, 7):
        figures[f"slew_code{code}_v_per_us"] = params[f"SLEW_RATE_{code}"] * 1e-6
        figures[f"tau_code{code}_ns"] = params[f"TAU_{code}"] * 1e9
        figures[f"e_residual_ota_code{code}_pct"] = 100 * params[f"E_LEFT_{code}"]
    for code in CODES:
        figures[f"c_ch_code{code}_ff"] = params[f"C_CH{code}"] * 1e15
        figures[f"model_code{code}_pct"] = errors[code]

    if trim is None:
        chosen = pipeline.CODE
    else:
        chosen = trim["code"]
        figures["code"] = chosen
        figures["transistor_held_pct"] = trim["held_pct"]
        figures["model_held_pct"] = errors[chosen]
        figures["agree_pp"] = abs(errors[chosen] - trim["held_pct"])
        figures["transistor_code0_pct"] = trim["code0_pct"]
        figures["transistor_code7_pct"] = trim["code7_pct"]
        figures["agree_code0_pp"] = abs(errors[0] - trim["code0_pct"])
        figures["agree_code7_pp"] = abs(errors[7] - trim["code7_pct"])

    codes = pipeline.run(folder, os.path.join(folder, "pipeline"), code=chosen)
    figures["sndr_db"] = pipeline.sndr_db(codes, pipeline.CYCLES)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    root = os.getcwd()
    try:
        figures = run(folder, root)
    except (SimulationError, MeasurementError, pipeline.PipelineError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
