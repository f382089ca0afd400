#==============================================================================
# test_bias.py -- bias levels against the schematic table
#==============================================================================

import numpy as np
import pytest

from seclift import bias
from seclift.gain import MeasurementError

REFERENCE = {"vbn": 0.75, "vbp": 0.67, "vcn": 1.16, "vcp": 0.49,
             "vcmb": 0.76, "vcmi": 0.71, "idd_ua": 100.0}


def plot(values, current_ua=100.0):
    data = {f"v({name})": np.array([value]) for name, value in values.items()}
    data["i(vdd)"] = np.array([-current_ua * 1e-6])
    return data


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_levels_read_current_as_positive():
    found = bias.levels(plot({k: v for k, v in REFERENCE.items() if k != "idd_ua"}, 102.0))
    assert found["idd_ua"] == pytest.approx(102.0)
    assert found["vcmi"] == pytest.approx(0.71)


def test_deviation_in_mv_and_percent():
    found = dict(REFERENCE, vcn=1.163, idd_ua=98.0)
    level_mv, line, current_pct = bias.deviations(found, REFERENCE)
    assert level_mv == pytest.approx(3.0)
    assert line == "vcn"
    assert current_pct == pytest.approx(2.0)


def test_worst_line_either_order():
    low_first = dict(REFERENCE, vbn=0.751, vcmi=0.705)
    high_first = dict(REFERENCE, vbn=0.745, vcmi=0.709)
    assert bias.deviations(low_first, REFERENCE)[:2] == (pytest.approx(5.0), "vcmi")
    assert bias.deviations(high_first, REFERENCE)[:2] == (pytest.approx(5.0), "vbn")


#------------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    bias.write_table(path, {"typical": REFERENCE, "slow": dict(REFERENCE, vbn=0.8)}, "a test")
    assert bias.read_table(path, "slow")["vbn"] == pytest.approx(0.8)
    assert bias.read_table(path, "typical")["idd_ua"] == pytest.approx(100.0)


def test_table_missing_corner_fails(tmp_path):
    path = tmp_path / "table.csv"
    bias.write_table(path, {"typical": REFERENCE}, "a test")
    with pytest.raises(MeasurementError):
        bias.read_table(path, "fast")


def test_table_garbled_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("corner,vbn\ntypical,0.7\n")
    with pytest.raises(MeasurementError):
        bias.read_table(path, "typical")
    path.write_text(",".join(bias.COLUMNS) + "\ntypical," + ",".join(["x"] * 7) + "\n")
    with pytest.raises(MeasurementError):
        bias.read_table(path, "typical")


#------------------------------------------------------------------------------
# Missing inputs
#------------------------------------------------------------------------------

def test_missing_line_fails():
    values = {k: v for k, v in REFERENCE.items() if k not in ("idd_ua", "vcp")}
    with pytest.raises(MeasurementError):
        bias.levels(plot(values))
    with pytest.raises(MeasurementError):
        bias.deviations({k: v for k, v in REFERENCE.items() if k != "vcp"}, REFERENCE)


def test_transient_plot_fails():
    data = plot({k: v for k, v in REFERENCE.items() if k != "idd_ua"})
    data["v(vbn)"] = np.array([0.7, 0.75])
    with pytest.raises(MeasurementError):
        bias.levels(data)
