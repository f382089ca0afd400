#==============================================================================
# test_pipeline.py -- model pipeline in Icarus and its record
#==============================================================================

import os
import re

import numpy as np
import pytest

from model import pipeline

CASES = os.path.join(pipeline.ROOT, "tests", "cases")
LEVEL_DBFS = -0.5
IDEAL_DB = 6.02 * pipeline.BITS + 1.76 + LEVEL_DBFS


def ideal_codes(points=pipeline.POINTS, cycles=pipeline.CYCLES):
    sine = pipeline.amplitude(LEVEL_DBFS) * np.sin(2.0 * np.pi * cycles * np.arange(points) / points)
    codes = np.floor((sine + pipeline.VR) / (2.0 * pipeline.VR) * 2 ** pipeline.BITS)
    return np.clip(codes, 0, 2 ** pipeline.BITS - 1).astype(int)


def params_with_gain(folder, gain):
    with open(os.path.join(CASES, pipeline.PARAMS), encoding="utf-8") as handle:
        text = handle.read()
    text, count = re.subn(r"(localparam real A\s*=\s*)[0-9.eE+-]+;", rf"\g<1>{gain};", text)
    assert count == 1
    folder.mkdir()
    (folder / pipeline.PARAMS).write_text(text, encoding="utf-8")
    return folder


#------------------------------------------------------------------------------
# Pipeline in Icarus
#------------------------------------------------------------------------------

def test_model_pipeline_is_near_ideal(tmp_path):
    # 4096 points take about 0.2 s in vvp
    codes = pipeline.run(CASES, tmp_path / "run", level_dbfs=LEVEL_DBFS)
    assert pipeline.sndr_db(codes, pipeline.CYCLES) == pytest.approx(IDEAL_DB, abs=1.0)

    # An inverted or misplaced sub-range keeps the SNDR but not the codes
    difference = codes - ideal_codes()
    assert np.max(np.abs(difference)) <= 1
    assert np.count_nonzero(difference) < 0.05 * codes.size


def test_low_stage_gain_lowers_sndr(tmp_path):
    # A of 20 leaves a gain error of a few percent on the residue
    folder = params_with_gain(tmp_path / "params", 20.0)
    codes = pipeline.run(folder, tmp_path / "run", level_dbfs=LEVEL_DBFS)
    assert pipeline.sndr_db(codes, pipeline.CYCLES) < IDEAL_DB - 10.0


def test_command_line_prints_sndr_and_writes_spectrum(tmp_path, capsys):
    out = tmp_path / "run"
    assert pipeline.main([CASES, "--points", "4096", "--cycles", "127", "--out", str(out)]) == 0
    printed = capsys.readouterr().out.strip().splitlines()
    match = re.fullmatch(r"sndr_db = ([0-9.]+)", printed[-1])
    assert match and float(match.group(1)) == pytest.approx(IDEAL_DB, abs=1.0)

    rows = (out / "pipeline_spectrum.csv").read_text(encoding="utf-8").splitlines()
    assert rows[0] == "bin,dbfs"
    assert len(rows) == 1 + 4096 // 2 + 1
    assert rows[1 + 127] == "127,-0.5000"


def test_missing_params_fail(tmp_path):
    with pytest.raises(pipeline.PipelineError, match="seclift_model_params"):
        pipeline.run(tmp_path, tmp_path / "run")
    assert pipeline.main([str(tmp_path), "--out", str(tmp_path / "cli")]) == 1


def test_bench_failure_raises(tmp_path):
    with pytest.raises(pipeline.PipelineError, match="vvp exited"):
        pipeline.run(CASES, tmp_path / "run", code=9)


def test_compile_failure_raises(tmp_path):
    folder = tmp_path / "params"
    folder.mkdir()
    (folder / pipeline.PARAMS).write_text("localparam real A = ;\n", encoding="utf-8")
    with pytest.raises(pipeline.PipelineError, match="iverilog exited"):
        pipeline.run(folder, tmp_path / "run")


@pytest.mark.parametrize("points, cycles", [(4096, 128), (4096, 2048), (4095, 105), (4096, 0)])
def test_stimulus_not_coprime_or_out_of_range_raises(points, cycles):
    with pytest.raises(pipeline.PipelineError):
        pipeline.check_stimulus(points, cycles)


#------------------------------------------------------------------------------
# Record
#------------------------------------------------------------------------------

def write_record(folder, lines):
    path = folder / "codes.txt"
    path.write_text("".join(line + "\n" for line in lines), encoding="utf-8")
    return path


def test_record_read(tmp_path):
    path = write_record(tmp_path, ["0 2048", "1 4095", "2 0"])
    assert list(pipeline.read_record(path, 3)) == [2048, 4095, 0]


@pytest.mark.parametrize("lines, message", [
    (["0 2048", "1 4095"], "holds 2 lines"),
    (["0 2048", "1 4095", "2 0", "3 1"], "holds 4 lines"),
    (["0 2048", "1 40x5", "2 0"], "garbled"),
    (["0 2048", "1", "2 0"], "garbled"),
    (["0 2048", "1 4095 7", "2 0"], "garbled"),
    (["0 2048", "2 4095", "1 0"], "index"),
    (["0 2048", "1 4096", "2 0"], "out of range"),
    (["0 2048", "1 -1", "2 0"], "out of range"),
])
def test_bad_record_raises(tmp_path, lines, message):
    with pytest.raises(pipeline.PipelineError, match=message):
        pipeline.read_record(write_record(tmp_path, lines), 3)


def test_missing_record_raises(tmp_path):
    with pytest.raises(pipeline.PipelineError):
        pipeline.read_record(tmp_path / "none.txt", 3)
