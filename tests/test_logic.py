#==============================================================================
# test_logic.py -- summary lines of the sequencer bench and reset test
#==============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

LogicBenchError = logic.LogicBenchError

CLEAN_BENCH = """worst output error 0.0387 mV
SUMMARY checks=817 failures=0 power_downs=2
rtl/seclift_seq_tb.sv:375: $finish called at 4275000000 (1fs)
"""

FAILING_BENCH = """FAIL at 106.251 ns: requests overlap: rs 0 re 1 rl 1
FAIL at 1378.500 ns: power-down asserted, before a clock edge: rs 0 re 1 rl 0, expected rs 1 re 0 rl 0
SUMMARY checks=693 failures=2 power_downs=1
"""

CLEAN_RESET = ("SUMMARY start_unknowns=3 samples=192 unknowns=0"
               " pd_start_unknowns=3 pd_samples=180 pd_unknowns=0\n")

FAILING_RESET = """UNKNOWN rst_n at 18.750 ns, rising edge: rs x
UNKNOWN pd at 18.750 ns, rising edge: rl x
UNKNOWN pd at 25.000 ns, falling edge: re z
UNKNOWN rst_n at 31.250 ns, rising edge: re x
UNKNOWN pd at 31.250 ns, rising edge: rs x
SUMMARY start_unknowns=3 samples=192 unknowns=2 pd_start_unknowns=3 pd_samples=180 pd_unknowns=3
"""


#------------------------------------------------------------------------------
# Summary line
#------------------------------------------------------------------------------

def test_summary_fields_read_as_integers():
    fields = logic.parse_summary("x\nSUMMARY checks=12 failures=3\n", ["checks", "failures"])
    assert fields == {"checks": 12, "failures": 3}


def test_summary_field_order_does_not_matter():
    fields = logic.parse_summary("SUMMARY failures=3 checks=12", ["checks", "failures"])
    assert fields == {"checks": 12, "failures": 3}


@pytest.mark.parametrize("text", [
    "",
    "checks = 12\nfailures = 0\n",
    "SUMMARY\n",
    "SUMMARY checks=12\n",
    "SUMMARY checks=12 failures=\n",
    "SUMMARY checks=12 failures=x\n",
    "SUMMARY checks=12 failures=-1\n",
    "SUMMARY checks=12 failures=0.5\n",
    "SUMMARY checks=12 failures=0 failures=0\n",
    "SUMMARY checks=12 failures=0\nSUMMARY checks=12 failures=0\n",
    "SUMMARY checks=12 failures=0 trailing\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(LogicBenchError):
        logic.parse_summary(text, ["checks", "failures"])


#------------------------------------------------------------------------------
# Logic bench
#------------------------------------------------------------------------------

def test_clean_bench():
    assert logic.bench_result(CLEAN_BENCH) == (817, 0, 2)


def test_failures_counted_and_listed():
    assert logic.bench_result(FAILING_BENCH) == (693, 2, 1)


def test_failure_count_must_match_its_lines():
    with pytest.raises(LogicBenchError):
        logic.bench_result(FAILING_BENCH.replace("failures=2", "failures=1"))
    with pytest.raises(LogicBenchError):
        logic.bench_result(CLEAN_BENCH.replace("failures=0", "failures=2"))


def test_bench_without_checks_fails():
    with pytest.raises(LogicBenchError):
        logic.bench_result("SUMMARY checks=0 failures=0 power_downs=2\n")


def test_bench_without_power_down_fails():
    with pytest.raises(LogicBenchError, match="pd"):
        logic.bench_result(CLEAN_BENCH.replace("power_downs=2", "power_downs=0"))
    with pytest.raises(LogicBenchError, match="power_downs"):
        logic.bench_result(CLEAN_BENCH.replace(" power_downs=2", ""))


def test_more_failures_than_checks_fails():
    with pytest.raises(LogicBenchError):
        logic.bench_result(FAILING_BENCH.replace("checks=693", "checks=1"))


#------------------------------------------------------------------------------
# Reset test
#------------------------------------------------------------------------------

def test_clean_reset():
    assert logic.reset_result(CLEAN_RESET) == (192, 0, 180, 0)


def test_unknowns_counted_and_listed_by_case():
    assert logic.reset_result(FAILING_RESET) == (192, 2, 180, 3)


def test_cases_are_not_swapped():
    swapped = FAILING_RESET.replace("unknowns=2 pd", "unknowns=3 pd").replace("pd_unknowns=3", "pd_unknowns=2")
    with pytest.raises(LogicBenchError):
        logic.reset_result(swapped)


@pytest.mark.parametrize("old, new", [
    ("unknowns=2 pd", "unknowns=0 pd"),
    ("pd_unknowns=3", "pd_unknowns=0"),
    ("UNKNOWN pd at 25.000", "UNKNOWN at 25.000"),
])
def test_unknown_count_must_match_its_lines(old, new):
    with pytest.raises(LogicBenchError):
        logic.reset_result(FAILING_RESET.replace(old, new))


@pytest.mark.parametrize("field", ["start_unknowns=3 samples", "pd_start_unknowns=3"])
def test_reset_from_a_known_state_fails(field):
    with pytest.raises(LogicBenchError):
        logic.reset_result(CLEAN_RESET.replace(field, field.replace("=3", "=0")))


@pytest.mark.parametrize("field", ["samples=192", "pd_samples=180"])
def test_reset_without_samples_fails(field):
    with pytest.raises(LogicBenchError):
        logic.reset_result(CLEAN_RESET.replace(field, field.split("=")[0] + "=0"))


def test_reset_without_pd_case_fails():
    with pytest.raises(LogicBenchError, match="pd_"):
        logic.reset_result("SUMMARY start_unknowns=3 samples=192 unknowns=0\n")


#------------------------------------------------------------------------------
# Totals over the RTL and the gates
#------------------------------------------------------------------------------

def test_totals_add_each_view_in_either_order():
    assert logic.totals([(755, 0, 2), (755, 4, 1)]) == (1510, 4, 3)
    assert logic.totals([(755, 4, 1), (755, 0, 2)]) == (1510, 4, 3)
    assert logic.totals([(192, 0, 180, 3), (192, 1, 180, 0)]) == (384, 1, 360, 3)


def test_totals_of_nothing_fail():
    with pytest.raises(LogicBenchError):
        logic.totals([])


#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, monkeypatch):
    for path in [logic.RTL, logic.MODEL, logic.BENCH_TB, logic.RESET_TB,
                 os.path.join(logic.MODEL_PARAMS, "seclift_model_params.svh")]:
        target = tmp_path / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text("")
    kit = tmp_path / "pdk" / logic.KIT_VERILOG
    kit.mkdir(parents=True)
    for name in logic.KIT_MODELS:
        (kit / name).write_text("")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    with pytest.raises(LogicBenchError, match="seclift_seq.v"):
        logic.views()

    (tmp_path / logic.NETLIST).parent.mkdir(parents=True)
    (tmp_path / logic.NETLIST).write_text("")
    assert set(logic.views()) == {"rtl", "gates"}


#------------------------------------------------------------------------------
# Tool runs
#------------------------------------------------------------------------------

def test_failed_tool_run_fails(tmp_path):
    with pytest.raises(LogicBenchError):
        logic.run(["python3", "-c", "import sys; print('SUMMARY checks=1 failures=0'); sys.exit(2)"],
                  str(tmp_path / "tool.log"))
    assert (tmp_path / "tool.log").read_text().startswith("python3")


def test_tool_output_is_returned(tmp_path):
    text = logic.run(["python3", "-c", "print('SUMMARY checks=1 failures=0 power_downs=1')"],
                     str(tmp_path / "tool.log"))
    assert logic.bench_result(text) == (1, 0, 1)


def test_run_folder_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(LogicBenchError):
        logic.main()
