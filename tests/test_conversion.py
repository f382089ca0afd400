#==============================================================================
# test_conversion.py -- stage figures from a synthetic transient
#==============================================================================

import numpy as np
import pytest

from seclift import conversion
from seclift.gain import MeasurementError

PERIOD = 100e-9
STEP = 0.01e-9
LEVELS = [0.0, 0.0, 0.0, 0.4, -0.4, 0.2, -0.2]


def synthetic(gain=2.0, tau=2e-9, supply_ma=1.0, levels=LEVELS):
    """Phases and outputs of an ideal stage: S 0-25 ns, E 25-62.5, L 62.5-100."""
    time = np.arange(0.0, len(levels) * PERIOD + 2e-9, STEP)
    phase = np.mod(time, PERIOD)
    index = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
    vin = np.array(levels)[index]
    high = 1.8
    pse = np.where(phase < 24.5e-9, high, 0.0)
    pe = np.where((phase > 25.5e-9) & (phase < 62e-9), high, 0.0)
    pae = np.where((phase > 25.5e-9) & (phase < 99e-9), high, 0.0)
    in_e = np.clip(phase - 25.5e-9, 0.0, None)
    vout = np.where(phase < 25.5e-9, 0.0, gain * vin * (1.0 - np.exp(-in_e / tau)))
    return {
        "time": time,
        "v(vdd)": np.full_like(time, high),
        "v(vsup)": np.full_like(time, high),
        "v(vrefs)": np.full_like(time, 0.9),
        "i(vsup)": np.full_like(time, -supply_ma * 1e-3),
        "i(vref)": np.zeros_like(time),
        "v(xdut.pse)": pse,
        "v(xdut.pe)": pe,
        "v(pae)": pae,
        "v(vinp)": 0.9 + vin / 2,
        "v(vinn)": 0.9 - vin / 2,
        "v(voutp)": 0.9 + vout / 2,
        "v(voutn)": 0.9 - vout / 2,
        "branch_a": np.where(pe > 0.9, 250e-6 - 100e-6 * vin, 250e-6),
        "branch_b": np.where(pe > 0.9, 250e-6 + 100e-6 * vin, 250e-6),
    }


def test_ideal_stage():
    result, records = conversion.figures(synthetic(), skip=2)
    assert len(records) == 5
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["out_err_mv"] == pytest.approx(0.0, abs=1e-3)
    assert result["power_mw"] == pytest.approx(1.8, rel=1e-6)


def test_low_gain_reads_as_a_positive_error():
    result, _ = conversion.figures(synthetic(gain=1.996), skip=2)
    assert result["gain_error_pct"] == pytest.approx(0.2, rel=1e-4)
    assert result["gain_error_signed_pct"] == pytest.approx(-0.2, rel=1e-4)
    assert result["pair_error_signed_pct"] == pytest.approx(-0.2, rel=1e-4)
    assert result["out_err_mv"] == pytest.approx(1.6, rel=1e-3)


def test_pair_error_of_a_curved_stage():
    # Full-scale levels at gain 1.996 (0.2 % low), the half-scale ones at 2:
    # the pair reads -0.2 %, the five-level fit a smaller deficit
    plot = synthetic()
    half = np.abs(plot["v(vinp)"] - plot["v(vinn)"]) < 0.3
    for name, sign in (("v(voutp)", 1.0), ("v(voutn)", -1.0)):
        vout = (plot[name] - 0.9) * sign
        plot[name] = 0.9 + sign * np.where(half, vout, vout * 0.998)
    result, _ = conversion.figures(plot, skip=2)
    assert result["pair_error_signed_pct"] == pytest.approx(-0.2, rel=1e-3)
    assert -0.2 < result["gain_error_signed_pct"] < -0.1


def test_pair_needs_both_signs():
    one_sided = [0.0, 0.0, 0.0, 0.4, 0.4, 0.2, -0.2]
    with pytest.raises(MeasurementError):
        conversion.figures(synthetic(levels=one_sided), skip=2)


def test_e_residual_of_slow_settling():
    tau = 4e-9
    result, _ = conversion.figures(synthetic(tau=tau), skip=2)
    # E lasts 36.5 ns to pe falling, the last sample the guard before it
    expected = 100.0 * np.exp(-(36.5e-9 - conversion.E_GUARD) / tau)
    assert result["e_residual_pct"] == pytest.approx(expected, rel=0.05)


def test_missing_phase_fails():
    plot = synthetic()
    del plot["v(pae)"]
    with pytest.raises(ValueError):
        conversion.figures(plot, skip=2)


def test_too_short_fails():
    with pytest.raises(MeasurementError):
        conversion.figures(synthetic(), skip=7)


def test_least_branch_current_either_side():
    result, _ = conversion.figures(synthetic(), skip=2, branches=("branch_a", "branch_b"))
    assert result["branch_min_ua"] == pytest.approx(210.0, rel=1e-6)
    result, _ = conversion.figures(synthetic(), skip=2, branches=("branch_b", "branch_a"))
    assert result["branch_min_ua"] == pytest.approx(210.0, rel=1e-6)


def test_missing_branch_fails():
    with pytest.raises(ValueError):
        conversion.figures(synthetic(), skip=2, branches=("branch_c",))
