# =============================================================================
# test_model_compare.py : model against a saved step response
# =============================================================================
import json
from pathlib import Path

import numpy as np
import pytest

from lumphase.model import compare
from lumphase.model import params as model_params

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def saved():
    return json.loads((CASES / "loop_deviation_model.json").read_text())


@pytest.fixture(scope="module")
def model(saved):
    params = model_params.load(CASES / "model_nominal.json")
    return compare.model_steps(params, saved["channel"], saved["band"], saved["vctrl"], saved["gain"],
                               saved["step"], saved["cycles"], saved["icp"])


def test_saved_list_matches_the_model(saved, model):
    assert compare.model_error_pct(saved["deviation_s"], model, saved["step"]) < 1e-6


def test_a_response_twice_as_large_misses_by_its_own_rms(saved, model):
    deviation = np.array(saved["deviation_s"])
    expected = 100 * np.sqrt(np.mean(deviation ** 2)) / saved["step"]
    assert compare.model_error_pct(2 * deviation, model, saved["step"]) == pytest.approx(expected, rel=1e-9)
    assert expected > 20


def test_a_swapped_sign_misses_by_twice_its_rms(saved, model):
    deviation = np.array(saved["deviation_s"])
    expected = 200 * np.sqrt(np.mean(deviation ** 2)) / saved["step"]
    assert compare.model_error_pct(-deviation, model, -saved["step"]) == pytest.approx(expected, rel=1e-9)


def test_known_answer_in_both_orders():
    assert compare.model_error_pct([10e-12, -10e-12], [0.0, 0.0], 100e-12) == pytest.approx(10.0)
    assert compare.model_error_pct([0.0, 0.0], [10e-12, -10e-12], 100e-12) == pytest.approx(10.0)
    assert compare.model_error_pct([30e-12, 0.0], [0.0, 0.0], 100e-12) == pytest.approx(100 * 30 / 100 / np.sqrt(2))


def test_garbled_inputs_fail(model):
    with pytest.raises(compare.CompareError):
        compare.model_error_pct([], [], 200e-12)
    with pytest.raises(compare.CompareError):
        compare.model_error_pct(model[:-1], model, 200e-12)
    with pytest.raises(compare.CompareError):
        compare.model_error_pct([float("nan")] * len(model), model, 200e-12)
    with pytest.raises(compare.CompareError):
        compare.model_error_pct(["x"] * len(model), model, 200e-12)
    with pytest.raises(compare.CompareError):
        compare.model_error_pct(model, model, 0.0)


def test_a_band_that_cannot_reach_fails():
    params = model_params.load(CASES / "model_nominal.json")
    with pytest.raises(compare.CompareError):
        compare.model_steps(params, (13, 1, 3), 15, 0.85, 123.0, 200e-12, 15, 1)
