#==============================================================================
# test_logs.py -- figures that a bench printed
#==============================================================================

import pytest

from seclift import logs
from seclift.gain import MeasurementError

TEXT = """model bench
a = 532.706
model_code0_pct = -0.00483358
model_code7_pct = 0.0026
note: not a figure = 3
"""


def test_reads_every_figure_with_its_sign():
    found = logs.figures(TEXT, ["a", "model_code0_pct"])
    assert found["a"] == pytest.approx(532.706)
    assert found["model_code0_pct"] == pytest.approx(-0.00483358)
    assert found["model_code7_pct"] == pytest.approx(0.0026)
    assert "note" not in found


def test_missing_garbled_and_repeated_figures_fail():
    with pytest.raises(MeasurementError):
        logs.figures(TEXT, ["sndr_db"])
    with pytest.raises(MeasurementError):
        logs.figures("a = 1.2.3\n", ["a"])
    with pytest.raises(MeasurementError):
        logs.figures("a = 1\na = 2\n")
    with pytest.raises(MeasurementError):
        logs.figures("a = nan\n", ["a"])
