# =============================================================================
# test_bias_design.py : bias design bench figures on known inputs
# =============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "bias_design.py"
spec = importlib.util.spec_from_file_location("bias_design", SCRIPT)
bias_design = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_design)
BenchError = bias_design.BenchError


# -----------------------------------------------------------------------------
# Slopes and their ratio
# -----------------------------------------------------------------------------
def test_gains_of_a_known_curve():
    levels = bias_design.gain_levels(0.5, 1.2)
    curve = {(8, v): 400e6 + 300e6 * v + 100e6 * v ** 2 for v in levels}
    slopes = bias_design.gains(curve, levels, 8)
    assert len(slopes) == bias_design.GAIN_PLACES
    for low, slope in slopes:
        assert slope == pytest.approx(300e6 + 100e6 * (2 * low + bias_design.GAIN_STEP_V), rel=1e-9)
    assert slopes[0][0] == pytest.approx(0.5)
    assert slopes[-1][0] + bias_design.GAIN_STEP_V == pytest.approx(1.2)


def test_gain_ratio_in_both_orders():
    assert bias_design.gain_ratio([(0.5, 200e6), (0.85, 400e6)]) == pytest.approx(2.0)
    assert bias_design.gain_ratio([(0.5, 400e6), (0.85, 200e6)]) == pytest.approx(2.0)


@pytest.mark.parametrize("slopes", [[(0.5, 200e6), (0.85, -1e6)], [(0.5, 200e6)], []])
def test_gain_ratio_refuses_a_bad_set(slopes):
    with pytest.raises(BenchError):
        bias_design.gain_ratio(slopes)


def test_gains_refuse_a_missing_point():
    levels = bias_design.gain_levels(0.5, 1.2)
    curve = {(8, v): 500e6 for v in levels[:-1]}
    with pytest.raises(BenchError):
        bias_design.gains(curve, levels, 8)


# -----------------------------------------------------------------------------
# Drift
# -----------------------------------------------------------------------------
def test_drift_sign_and_scale():
    # 11 % slower over 165 C is 4 % per 60 C
    assert bias_design.drift_pct(1000e6, 890e6, -40, 125) == pytest.approx(-4.0)
    assert bias_design.drift_pct(890e6, 1000e6, -40, 125) == pytest.approx(100 * 110 / 890 * 60 / 165)


def test_drift_refuses_swapped_temperatures():
    with pytest.raises(BenchError):
        bias_design.drift_pct(1000e6, 900e6, 125, -40)


# -----------------------------------------------------------------------------
# Supply power
# -----------------------------------------------------------------------------
def test_supply_power_of_a_known_current():
    time = np.linspace(0, 60e-9, 6001)
    current = -(2e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * time))
    data = {"time": time, "i(Vdda)": current}
    assert bias_design.supply_power(data, "i(Vdda)", 1.8, 30e-9) == pytest.approx(3.6e-3, rel=1e-3)


def test_supply_power_refuses_a_sinking_supply_and_a_missing_trace():
    time = np.linspace(0, 60e-9, 601)
    with pytest.raises(BenchError):
        bias_design.supply_power({"time": time, "i(Vdda)": 1e-3 + 0 * time}, "i(Vdda)", 1.8, 30e-9)
    with pytest.raises(BenchError):
        bias_design.supply_power({"time": time}, "i(Vdda)", 1.8, 30e-9)
