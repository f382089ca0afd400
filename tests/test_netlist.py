#==============================================================================
# test_netlist.py -- capacitors between two nets of one subcircuit
#==============================================================================

import pytest

from seclift import netlist
from seclift.gain import MeasurementError

TEXT = """
* extracted
.subckt seclift_other voutp oap
C1 oap voutp 100f
.ends
.subckt seclift_cls voutp voutn oap oan vcm
X4 voutn oap sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X64 voutp oan sky130_fd_pr__cap_mim_m3_1 l=2
+ w=3
X11 lpp voutp sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
Cw48 oap voutp 7.49146e-15
Cw49 VOUTP oap 2f
Cw37 oan voutp 7.2524e-16
Cw36 oan voutn 7.67691e-15
.ends seclift_cls
"""


def test_values_with_scales():
    assert netlist.value("7.5e-15") == pytest.approx(7.5e-15)
    assert netlist.value("2f") == pytest.approx(2e-15)
    assert netlist.value("1.5p") == pytest.approx(1.5e-12)
    assert netlist.value("10meg") == pytest.approx(1e7)
    with pytest.raises(MeasurementError):
        netlist.value("x2f")


def test_capacitance_in_either_order_and_only_in_its_subcircuit():
    lines = netlist.subcircuit(TEXT, "seclift_cls")
    assert netlist.capacitance(lines, "oap", "voutp") == pytest.approx(9.49146e-15)
    assert netlist.capacitance(lines, "voutp", "oap") == pytest.approx(9.49146e-15)
    assert netlist.capacitance(lines, "oan", "voutp") == pytest.approx(0.72524e-15)
    assert netlist.capacitance(lines, "oap", "vcm") == 0.0


def test_instances_join_continuations():
    lines = netlist.subcircuit(TEXT, "seclift_cls")
    found = netlist.instances(lines, "sky130_fd_pr__cap_mim_m3_1", "oan", "voutp")
    assert found == [(3.0, 2.0)]
    assert netlist.instances(lines, "sky130_fd_pr__cap_mim_m3_1", "oap", "voutn") == [(2.0, 2.0)]


def test_missing_subcircuit_and_bad_instance_fail():
    with pytest.raises(MeasurementError):
        netlist.subcircuit(TEXT, "seclift_ota")
    bad = ".subckt a x y\nX1 x y sky130_fd_pr__cap_mim_m3_1 w=2\n.ends\n"
    with pytest.raises(MeasurementError):
        netlist.instances(netlist.subcircuit(bad, "a"), "sky130_fd_pr__cap_mim_m3_1", "x", "y")
