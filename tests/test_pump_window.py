# =============================================================================
# test_pump_window.py : loop-gain window of the pump-code rule
# =============================================================================
import importlib.util
from pathlib import Path

import pytest

from lumphase import logic_ref
from lumphase.model import figures
from lumphase.model import params as model_params
from lumphase.model.tables import Tables

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "pump_window.py"
spec = importlib.util.spec_from_file_location("pump_window", SCRIPT)
pump_window = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pump_window)


@pytest.fixture(scope="module")
def slow_set():
    tables = Tables(model_params.load(ROOT / "tests" / "cases" / "model_ss_125C_1v71.json"))
    return tables, pump_window.analyse(tables, pump_window.row_points(tables))


def test_rows_agree_with_model_figures(slow_set):
    tables, cases = slow_set
    low, high, margin, _ = pump_window.worst(cases, logic_ref.pump_code)
    model = figures.bandwidth(tables)
    assert len(cases) == model["bw_cases"]
    assert low / 1e6 == pytest.approx(model["bw_min_mhz"], rel=1e-9)
    assert high / 1e6 == pytest.approx(model["bw_max_mhz"], rel=1e-9)
    assert margin == pytest.approx(model["pm_min_deg"], rel=1e-9)


def test_more_current_raises_bandwidth(slow_set):
    _, cases = slow_set
    for case in cases:
        assert case["fc"] == sorted(case["fc"])
        assert case["icp_a"] == sorted(case["icp_a"])


@pytest.mark.parametrize("low, high, code", [(256, 256 + 16, 3), (256, 256 + 17, 2), (256, 256 + 24, 1),
                                             (256, 256 + 40, 1), (256, 256 + 41, 0)])
def test_single_row_rule(low, high, code):
    assert pump_window.single_row((17, 24, 41))(low, high) == code


@pytest.mark.parametrize("low, high, code", [(235, 235 + 13, 3), (235, 235 + 14, 2), (235, 235 + 42, 0),
                                             (236, 236 + 12, 3), (256, 256 + 20, 1), (275, 275 + 32, 0),
                                             (276, 276 + 10, 3), (276, 276 + 15, 1), (276, 276 + 26, 0)])
def test_rows_by_offset_rule(low, high, code):
    assert pump_window.rows_by_offset(pump_window.OFFSET_EDGES, pump_window.OFFSET_ROWS)(low, high) == code


def test_inside_limits():
    assert pump_window.inside(1.0e6, 50.0)
    assert pump_window.inside(4.0e6, 60.0)
    assert not pump_window.inside(0.99e6, 55.0)
    assert not pump_window.inside(4.01e6, 55.0)
    assert not pump_window.inside(2e6, 49.9)


def test_lag_needed_places_the_case(slow_set):
    tables, cases = slow_set
    case = cases[0]
    lag = pump_window.lag_needed(tables, case)
    assert lag is not None and 0 < lag <= case["lag"]
    # a case placed at its own lag keeps it
    if any(pump_window.inside(fc, pm) for fc, pm in zip(case["fc"], case["pm"])):
        assert lag == pytest.approx(case["lag"], rel=1e-6)
