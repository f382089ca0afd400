#==============================================================================
# test_flow.py -- stock flow report parsing
#==============================================================================

import importlib.util
from pathlib import Path

import pytest

from seclift.gain import MeasurementError

SPEC = importlib.util.spec_from_file_location(
    "flow_bench", Path(__file__).resolve().parents[1] / "flow" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

#------------------------------------------------------------------------------
# Report excerpts
#------------------------------------------------------------------------------

ROUTE_REPORT = """\
violation type: Short
\tsrcs: net:_03_ net:net1
\tbbox = (31.4400, 33.4200) - (31.5800, 33.5600) on Layer met1
violation type: Metal Spacing
\tsrcs: net:clknet_0_clk
\tbbox = (36.4900, 27.3900) - (36.8650, 27.7050) on Layer met3
violation type: Metal Spacing
\tsrcs: net:net3
\tbbox = (48.3700, 28.2750) - (48.3850, 28.4600) on Layer met1
"""

ROUTE_LOG = """\
    Completing 100% with 4 violations.
[INFO DRT-0199]   Number of violations = 4.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

LYRDB = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>seclift_seq</top-cell>
 <categories>
  <category>
   <name>m1.1</name>
   <description>m1.1 : min. m1 width : 0.14um</description>
  </category>
 </categories>
 <items>
  <item>
   <tags/>
   <category>'m1.1'</category>
   <cell>seclift_seq</cell>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (1,1;1,3)|(1.05,3;1.05,1)</value>
   </values>
  </item>
  <item>
   <tags/>
   <category>'m1.2'</category>
   <cell>seclift_seq</cell>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (2,1;2,3)|(2.1,3;2.1,1)</value>
   </values>
  </item>
 </items>
</report-database>
"""

TIMING_LOG = """\
                                 0.2467   data required time
                                -0.4343   data arrival time
-------------------------------------------------------------------------------
                                 0.1876   slack (MET)

worst slack max 9.2365
worst slack min -0.1876
"""

#------------------------------------------------------------------------------
# Violations
#------------------------------------------------------------------------------


def test_route_violations_counted_and_matched():
    assert flow.route_violations(ROUTE_REPORT, ROUTE_LOG) == 3


def test_route_clean():
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations("", log) == 0


def test_route_report_disagrees_with_log():
    log = "[INFO DRT-0199]   Number of violations = 6.\n"
    with pytest.raises(MeasurementError):
        flow.route_violations(ROUTE_REPORT, log)


def test_route_log_without_total():
    with pytest.raises(MeasurementError):
        flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_route_report_garbled():
    with pytest.raises(MeasurementError):
        flow.route_violations("violation: Short\n", ROUTE_LOG)


def test_antenna_last_check():
    assert flow.antenna_violations(ROUTE_LOG) == 1


def test_antenna_check_missing():
    with pytest.raises(MeasurementError):
        flow.antenna_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_items_counted():
    assert flow.drc_violations(LYRDB) == 2


def test_drc_clean():
    clean = LYRDB[:LYRDB.index(" <items>")] + " <items>\n </items>\n</report-database>\n"
    assert flow.drc_violations(clean) == 0


def test_drc_without_item_list():
    truncated = LYRDB[:LYRDB.index(" <items>")] + "</report-database>\n"
    with pytest.raises(MeasurementError):
        flow.drc_violations(truncated)


def test_drc_garbled():
    with pytest.raises(MeasurementError):
        flow.drc_violations(LYRDB[:200])

#------------------------------------------------------------------------------
# Slack
#------------------------------------------------------------------------------


def test_worst_slack_signs():
    assert flow.worst_slack(TIMING_LOG, "max") == pytest.approx(9.2365, abs=1e-9)
    assert flow.worst_slack(TIMING_LOG, "min") == pytest.approx(-0.1876, abs=1e-9)


def test_worst_slack_missing():
    with pytest.raises(MeasurementError):
        flow.worst_slack("worst slack max 9.2365\n", "min")


def test_worst_slack_twice():
    with pytest.raises(MeasurementError):
        flow.worst_slack(TIMING_LOG + "worst slack min 0.5\n", "min")


@pytest.mark.parametrize("value", ["INF", "1e+30", "nan", "0.18ns"])
def test_worst_slack_without_paths(value):
    with pytest.raises(MeasurementError):
        flow.worst_slack(f"worst slack min {value}\n", "min")

def test_worst_over_corners_either_order():
    slow = "worst slack max 7.5805\nworst slack min 0.8432\n"
    fast = "worst slack max 9.2365\nworst slack min 0.1876\n"
    for texts in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        setup, hold, worst_setup, worst_hold = flow.corner_slacks(texts)
        assert worst_setup == pytest.approx(7.5805, abs=1e-9)
        assert worst_hold == pytest.approx(0.1876, abs=1e-9)
        assert setup["fast"] == pytest.approx(9.2365, abs=1e-9)
        assert hold["slow"] == pytest.approx(0.8432, abs=1e-9)


def test_worst_over_corners_with_one_report_garbled():
    texts = {"slow": "worst slack max 7.5805\n", "fast": TIMING_LOG}
    with pytest.raises(MeasurementError):
        flow.corner_slacks(texts)

#------------------------------------------------------------------------------
# Flow variables and metrics
#------------------------------------------------------------------------------


def test_make_variables():
    text = "CORNERS: slow fast\nSLOW_LIB_FILES: /lib/ss.lib\n"
    values = flow.make_variables(text, ["CORNERS", "SLOW_LIB_FILES"])
    assert values == {"CORNERS": ["slow", "fast"], "SLOW_LIB_FILES": ["/lib/ss.lib"]}


def test_make_variable_empty():
    with pytest.raises(MeasurementError):
        flow.make_variables("CORNERS: \n", ["CORNERS"])


def test_flow_metric():
    metrics = {"finish__timing__hold__ws": 0.198025, "flag": True, "text": "0.2"}
    assert flow.flow_metric(metrics, "finish__timing__hold__ws") == 0.198025
    for key in ("flag", "text", "absent"):
        with pytest.raises(MeasurementError):
            flow.flow_metric(metrics, key)

#------------------------------------------------------------------------------
# Release of rst_n and pd
#------------------------------------------------------------------------------

RELEASE_SLOW = """\
release slack rst_n max 9.5814 rs$_DFF_PN1_/SET_B
release slack rst_n min 2.0319 slot[2]$_DFF_PN0_/RESET_B
release slack pd max 9.6066 rs$_DFF_PN1_/SET_B
release slack pd min 2.0091 slot[2]$_DFF_PN0_/RESET_B
"""

RELEASE_FAST = """\
release slack rst_n max 9.8253 rs$_DFF_PN1_/SET_B
release slack rst_n min 2.3017 slot[2]$_DFF_PN0_/RESET_B
release slack pd max 9.8316 rs$_DFF_PN1_/SET_B
release slack pd min 1.9960 slot[2]$_DFF_PN0_/RESET_B
"""


def test_release_slacks():
    slacks = flow.release_slacks(TIMING_LOG + RELEASE_SLOW)
    assert slacks[("pd", "max")] == pytest.approx(9.6066, abs=1e-9)
    assert slacks[("pd", "min")] == pytest.approx(2.0091, abs=1e-9)
    assert slacks[("rst_n", "max")] == pytest.approx(9.5814, abs=1e-9)
    assert slacks[("rst_n", "min")] == pytest.approx(2.0319, abs=1e-9)


def test_release_worst_over_corners_either_order():
    for texts in ({"slow": RELEASE_SLOW, "fast": RELEASE_FAST},
                  {"fast": RELEASE_FAST, "slow": RELEASE_SLOW}):
        worst = flow.worst_release(texts)
        assert worst[("pd", "max")] == pytest.approx(9.6066, abs=1e-9)
        assert worst[("pd", "min")] == pytest.approx(1.9960, abs=1e-9)
        assert worst[("rst_n", "min")] == pytest.approx(2.0319, abs=1e-9)


@pytest.mark.parametrize("line", [
    "release slack pd min 2.0091 slot[2]$_DFF_PN0_/RESET_B\n",
    "release slack pd max 9.6066 rs$_DFF_PN1_/SET_B\n",
])
def test_release_missing_for_pd(line):
    with pytest.raises(MeasurementError, match="pd"):
        flow.release_slacks(RELEASE_SLOW.replace(line, ""))


def test_release_timed_at_a_data_pin():
    text = RELEASE_SLOW.replace("slot[2]$_DFF_PN0_/RESET_B\n", "slot[2]$_DFF_PN0_/D\n", 1)
    with pytest.raises(MeasurementError, match="reset"):
        flow.release_slacks(text)


def test_release_given_twice():
    with pytest.raises(MeasurementError):
        flow.release_slacks(RELEASE_SLOW + "release slack pd min 3.0 slot[1]$_DFF_PN0_/RESET_B\n")


@pytest.mark.parametrize("value", ["INF", "1e+30", "nan", "2.0ns"])
def test_release_without_path(value):
    with pytest.raises(MeasurementError):
        flow.release_slacks(RELEASE_SLOW.replace("2.0091", value))
