#==============================================================================
# test_powerdown.py -- power-down current, wake-up and recovery
#==============================================================================

import numpy as np
import pytest

from seclift import powerdown
from seclift.gain import MeasurementError

STEP = 0.05e-9
CLOCK = 56.25e-9
WAKE = 117.5e-9
PERIOD = 100e-9
FIRST_SAMPLE = 131.25e-9
STOPPED = (20e-9, 50e-9)


def synthetic(errors, levels, idle_ua=0.4, clocked_ua=2.5, ref_ua=-0.05):
    """Power-down until WAKE, then one conversion per level, its output off
    by the given error (in V)."""
    count = len(errors)
    time = np.arange(0.0, FIRST_SAMPLE + count * PERIOD, STEP)
    high = 1.8

    pd = np.where(time < WAKE, high, 0.0)
    clk = np.where((time >= CLOCK) & (np.mod(time - CLOCK, 12.5e-9) < 6.25e-9), high, 0.0)
    supply = np.where(time < CLOCK, idle_ua, np.where(time < WAKE, clocked_ua, 1000.0))

    # pse falls at each sample, pae 98 ns later, the input moves 1 ns ahead
    # of the next sample
    since = time - FIRST_SAMPLE
    phase = np.mod(since + 25e-9, PERIOD)
    pse = np.where((time < FIRST_SAMPLE) | (phase < 25e-9), high, 0.0)
    pae = np.where((since > 0) & (np.mod(since, PERIOD) < 98e-9), high, 0.0)

    index = np.clip(np.floor((since + 1e-9) / PERIOD).astype(int), 0, count - 1)
    vin = np.array(levels)[index]
    vout = 2.0 * vin + np.array(errors)[index]
    return {
        "time": time,
        "v(vdd)": np.full_like(time, high),
        "v(pd)": pd,
        "v(clk)": clk,
        "i(vsup)": -1e-6 * supply,
        "i(vref)": np.full_like(time, -1e-6 * ref_ua),
        "v(xdut.pse)": pse,
        "v(pae)": pae,
        "v(vinp)": 0.9 + vin / 2,
        "v(vinn)": 0.9 - vin / 2,
        "v(voutp)": 0.9 + vout / 2,
        "v(voutn)": 0.9 - vout / 2,
    }


SETTLING = [0.2, -0.05, 0.01, -0.003, 0.001, 0.0005, 0.0, 0.0]


def read_time(conversion):
    return FIRST_SAMPLE + conversion * PERIOD + 98e-9 - WAKE


def test_currents_from_their_windows():
    plot = synthetic(SETTLING + [0.3, 0.002],
                     levels=[0.4, -0.4] * 4 + [0.6, -0.4])
    result, _, _ = powerdown.figures(plot, STOPPED)
    assert result["idd_pd_ua"] == pytest.approx(0.4, rel=1e-6)
    assert result["idd_pd_clk_ua"] == pytest.approx(2.5, rel=1e-6)
    assert result["ivcm_pd_ua"] == pytest.approx(-0.05, rel=1e-6)


def test_currents_ahead_of_the_first_conversion():
    plot = synthetic(SETTLING + [0.3, 0.002],
                     levels=[0.4, -0.4] * 4 + [0.6, -0.4], idle_ua=0.7, clocked_ua=0.2)
    keep = plot["time"] < 125e-9
    short = {name: values[keep] for name, values in plot.items()}
    result = powerdown.currents(short, STOPPED)
    assert result["idd_pd_ua"] == pytest.approx(0.7, rel=1e-6)
    assert result["idd_pd_clk_ua"] == pytest.approx(0.2, rel=1e-6)
    with pytest.raises(MeasurementError):
        powerdown.figures(short, STOPPED)


def test_short_run_without_the_wake_fails():
    plot = synthetic(SETTLING, levels=[0.4, -0.4] * 4)
    keep = plot["time"] < 110e-9
    short = {name: values[keep] for name, values in plot.items()}
    with pytest.raises(MeasurementError):
        powerdown.currents(short, STOPPED)


def test_wake_at_the_first_of_the_settled_run():
    plot = synthetic(SETTLING + [0.3, 0.002], levels=[0.4, -0.4] * 4 + [0.6, -0.4])
    result, _, first = powerdown.figures(plot, STOPPED)
    assert first == 3
    assert result["wake_us"] == pytest.approx(1e6 * read_time(3), abs=1e-4)
    assert result["recover_err_mv"] == pytest.approx(2.0, rel=1e-3)


def test_a_late_miss_moves_the_wake():
    errors = [0.2, 0.001, 0.001, -0.005, 0.001, 0.0005, 0.0, 0.0]
    plot = synthetic(errors + [0.3, -0.001], levels=[0.4, -0.4] * 4 + [0.6, -0.4])
    result, _, first = powerdown.figures(plot, STOPPED)
    assert first == 4
    assert result["recover_err_mv"] == pytest.approx(1.0, rel=1e-3)


def test_error_of_either_sign_counts():
    for sign in (1.0, -1.0):
        errors = [0.2, 0.0, 0.0, 0.0, sign * 0.0045, 0.0, 0.0, 0.0]
        plot = synthetic(errors + [0.3, 0.0], levels=[0.4, -0.4] * 4 + [0.6, -0.4])
        _, _, first = powerdown.figures(plot, STOPPED)
        assert first == 5


def test_too_few_settled_conversions_fail():
    errors = [0.2, 0.1, 0.05, 0.02, 0.01, 0.005, 0.005, 0.0]
    plot = synthetic(errors + [0.3, 0.0], levels=[0.4, -0.4] * 4 + [0.6, -0.4])
    with pytest.raises(MeasurementError):
        powerdown.figures(plot, STOPPED)


def test_missing_overrange_fails():
    plot = synthetic(SETTLING + [0.0, 0.0], levels=[0.4, -0.4] * 5)
    with pytest.raises(MeasurementError):
        powerdown.figures(plot, STOPPED)


def test_overrange_last_fails():
    plot = synthetic(SETTLING + [0.3], levels=[0.4, -0.4] * 4 + [-0.6])
    with pytest.raises(MeasurementError):
        powerdown.figures(plot, STOPPED)


def test_clock_in_the_stopped_window_fails():
    plot = synthetic(SETTLING + [0.3, 0.0], levels=[0.4, -0.4] * 4 + [0.6, -0.4])
    with pytest.raises(MeasurementError):
        powerdown.figures(plot, (20e-9, 60e-9))


def test_pd_low_at_the_start_fails():
    plot = synthetic(SETTLING + [0.3, 0.0], levels=[0.4, -0.4] * 4 + [0.6, -0.4])
    plot["v(pd)"][:100] = 0.0
    with pytest.raises(MeasurementError):
        powerdown.figures(plot, STOPPED)


def test_missing_vector_fails():
    plot = synthetic(SETTLING + [0.3, 0.0], levels=[0.4, -0.4] * 4 + [0.6, -0.4])
    del plot["i(vsup)"]
    with pytest.raises(ValueError):
        powerdown.figures(plot, STOPPED)


def test_line_settling_and_crossing():
    time = np.arange(0.0, 1e-6, 0.1e-9)
    line = np.where(time < WAKE, 1.8, 1.0 + 0.8 * np.exp(-(time - WAKE) / 50e-9))
    plot = {"time": time, "v(line)": line}
    reads = WAKE + np.arange(1, 9) * 100e-9
    rise = powerdown.line_crossing(plot, "v(line)", WAKE, float(line[-1]), 0.9)
    assert rise == pytest.approx(50e-9 * np.log(10), rel=1e-3)

    # 0.8 exp(-t/50 ns) falls under 1 mV after 334 ns, so from the read at 400 ns
    settle = powerdown.line_settling(plot, "v(line)", reads, WAKE, 1e-3)
    assert settle == pytest.approx(400e-9, rel=1e-6)


def test_operating_point_fallback():
    assert not powerdown.fell_back("Doing analysis at TEMP = 27.000000\n")
    assert powerdown.fell_back("Note: Starting source stepping\nNote: Transient op started\n")
    with pytest.raises(MeasurementError):
        powerdown.fell_back("Error: The operating point could not be simulated successfully.\n")


def test_current_still_settling_fails():
    plot = synthetic(SETTLING + [0.3, 0.0], levels=[0.4, -0.4] * 4 + [0.6, -0.4])
    time = plot["time"]
    plot["i(vsup)"] = np.where(time < 50e-9, -1e-6 * (0.4 + 4e6 * time), plot["i(vsup)"])
    with pytest.raises(MeasurementError):
        powerdown.figures(plot, STOPPED)


def test_last_high_after_release():
    time = np.arange(0.0, 500e-9, 1e-9)
    plot = {"time": time, "v(vdd)": np.full_like(time, 1.8),
            "v(sink)": np.where((time > 150e-9) & (time < 210e-9), 1.8, 0.0)}
    assert powerdown.last_high(plot, "v(sink)", 100e-9) == pytest.approx(109e-9)
    assert powerdown.last_high(plot, "v(sink)", 300e-9) is None


def test_run_plot_reads_the_raw_and_the_fallback(tmp_path):
    from test_raw import write_binary
    write_binary(tmp_path / "pd.raw", ["time", "v(pd)"], [[0.0, 1.8], [1e-9, 0.0]])
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    plot, note = powerdown.run_plot(tmp_path, "pd.raw")
    assert note is None
    assert plot["v(pd)"] == pytest.approx([1.8, 0.0])

    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    _, note = powerdown.run_plot(tmp_path, "pd.raw")
    assert note == powerdown.FALLBACK_NOTE


def test_run_plot_without_its_files_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        powerdown.run_plot(tmp_path, "pd.raw")
    (tmp_path / "run.log").write_text("Error: The operating point could not be simulated\n")
    with pytest.raises(MeasurementError):
        powerdown.run_plot(tmp_path, "pd.raw")
    (tmp_path / "run.log").write_text("Doing analysis\n")
    with pytest.raises(FileNotFoundError):
        powerdown.run_plot(tmp_path, "pd.raw")
