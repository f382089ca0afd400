#==============================================================================
# test_raw.py -- ngspice raw file reader
#==============================================================================

import numpy as np
import pytest

from seclift import raw


def write_binary(path, names, rows, cut=0):
    header = (
        "Title: test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
        + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
        + "Binary:\n"
    )
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(header.encode() + data[:len(data) - cut])


def test_binary_values(tmp_path):
    path = tmp_path / "a.raw"
    write_binary(path, ["time", "v(out)"], [[0.0, 1.0], [1e-9, -2.5]])
    plot = raw.last(path)
    assert plot["time"] == pytest.approx([0.0, 1e-9])
    assert raw.vector(plot, "V(OUT)") == pytest.approx([1.0, -2.5])


def test_ascii_values(tmp_path):
    path = tmp_path / "b.raw"
    path.write_text(
        "Title: test\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\n"
        "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tv(x)\tvoltage\n"
        "Values:\n0\t1.0,0.0\n\t2.0,-1.0\n1\t10.0,0.0\n\t0.5,0.5\n")
    plot = raw.last(path)
    assert plot["frequency"] == pytest.approx([1.0, 10.0])
    assert plot["v(x)"][0] == 2.0 - 1.0j


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "c.raw"
    write_binary(path, ["time", "v(out)"], [[0.0, 1.0]])
    with pytest.raises(raw.RawError):
        raw.vector(raw.last(path), "v(in)")


def test_device_current_under_either_name(tmp_path):
    path = tmp_path / "f.raw"
    write_binary(path, ["time", "i(@m.x1.m1[id])", "@m.x2.m1[id]"],
                 [[0.0, 2e-4, -3e-4]])
    plot = raw.last(path)
    assert raw.vector(plot, "@m.x1.m1[id]") == pytest.approx([2e-4])
    assert raw.vector(plot, "@m.x2.m1[id]") == pytest.approx([-3e-4])
    with pytest.raises(raw.RawError):
        raw.vector(plot, "@m.x3.m1[id]")


def test_cut_file_fails(tmp_path):
    path = tmp_path / "d.raw"
    write_binary(path, ["time", "v(out)"], [[0.0, 1.0], [1.0, 2.0]], cut=8)
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_empty_and_missing_files_fail(tmp_path):
    path = tmp_path / "e.raw"
    path.write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(path)
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "none.raw")
