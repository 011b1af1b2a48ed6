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


# =============================================================================
# Comparison set and the run from a measured state
# =============================================================================
FITS = {"band": 6, "vctrl": [0.65, 0.75, 0.85, 0.95, 1.05],
        "frequency": [560e6, 610e6, 655e6, 695e6, 730e6],
        "dtc_codes": [0, 32, 64, 96, 128, 160, 192, 224, 255],
        "dtc_delays": [3.0e-9 + code * 12e-12 for code in (0, 32, 64, 96, 128, 160, 192, 224, 255)],
        "divider_delay": 450e-12}


@pytest.fixture
def built(monkeypatch, tmp_path):
    from lumphase.corner import Corner
    from lumphase.model import runs

    grid = np.linspace(0.35, 1.35, 11)
    monkeypatch.setattr(runs, "pump_currents",
                        lambda corner, header: (grid, np.full((4, 11), 50e-6), np.full((4, 11), 49e-6), 1.0))
    monkeypatch.setattr(runs, "filter_run", lambda corner, header: (8.8e3, 40e-12, 2e-12, (0.85, 1.05), 1.0))
    (tmp_path / "header.spice").write_text("* nokit\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    corner = Corner("nokit_n40C_1v71", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.71)
    return corner


def test_comparison_set_takes_the_fits(built):
    params, seconds = compare.comparison_set(built, FITS, -40.0)
    assert seconds == 2.0
    ring = np.asarray(params["ring"]["freq_hz"])
    assert ring.shape == (1, 16, 5)
    assert ring[0, 6] == pytest.approx(FITS["frequency"])
    assert np.asarray(params["dtc"]["delay_s"])[0, 100] == pytest.approx(3.0e-9 + 100 * 12e-12)
    assert params["divider"]["delay_s"] == 450e-12
    assert params["filter"]["r_ohm"] == 8.8e3
    assert params["corner"]["temp"] == -40.0 and params["corner"]["vdd"] == 1.71
    assert "lag_s" not in params["ring"]
    lagged, _ = compare.comparison_set(built, dict(FITS, lag_s=[8e-9, 8e-9], lag_vctrl_v=[0.8, 0.9]), -40.0)
    assert lagged["ring"]["lag_s"] == [8e-9, 8e-9]


def test_comparison_set_refuses_a_garbled_dtc_fit(built):
    with pytest.raises(compare.CompareError):
        compare.comparison_set(built, dict(FITS, dtc_codes=FITS["dtc_codes"][:-1],
                                           dtc_delays=FITS["dtc_delays"][:-1]), -40.0)
    with pytest.raises(compare.CompareError):
        compare.comparison_set(built, dict(FITS, dtc_delays=FITS["dtc_delays"][::-1]), -40.0)


def test_run_at_scales_the_ring_to_the_measured_frequency():
    from lumphase.model.tables import Tables

    params = model_params.load(CASES / "model_nominal.json")
    before, _ = Tables(params).ring(8, 27.0, 0.9)
    scaled, scale = compare.run_at(params, 8, 0.9, before * 1.0015)
    assert scale == pytest.approx(1.0015)
    assert Tables(scaled).ring(8, 27.0, 0.9)[0] == pytest.approx(before * 1.0015, rel=1e-12)
    assert Tables(params).ring(8, 27.0, 0.9)[0] == pytest.approx(before, rel=1e-12)


def locked_state(params, word):
    from lumphase.model.timedomain import Runs

    runs = Runs.locked(params, 13, 1, 3, 8, 0.85, word, icp=1)
    for _ in range(600):
        runs.step()
    return {"vctrl": float(runs.v[0]), "vz": float(runs.vz[0])}


def test_run_from_the_locked_state_repeats_the_step_response(saved, model):
    from lumphase import modulator_ref

    params = model_params.load(CASES / "model_nominal.json")
    word = modulator_ref.gain_word(saved["gain"])
    start = locked_state(params, word)
    again = compare.start_response(params, (13, 1, 3), 8, word, 1, start, model[0], len(model))
    assert compare.model_error_pct(model, again, saved["step"]) < 0.1
    error, listed = compare.loop_agreement(params, (13, 1, 3), 8, saved["gain"], (1, 0), start, model,
                                           saved["step"])
    assert error < 0.1 and listed == pytest.approx(again, abs=1e-15)


def test_a_faster_ring_at_the_start_leaves_the_divider_earlier(saved, model):
    from lumphase import modulator_ref

    params = model_params.load(CASES / "model_nominal.json")
    word = modulator_ref.gain_word(saved["gain"])
    start = locked_state(params, word)
    fitted = compare.Tables(params).ring(8, 27.0, start["vctrl"])[0]
    fast, _ = compare.run_at(params, 8, start["vctrl"], 1.0015 * fitted)
    faster = compare.start_response(fast, (13, 1, 3), 8, word, 1, start, model[0], len(model))
    # 1500 ppm of 20 ns is 30 ps a cycle, less what the loop has corrected
    assert faster[0] == pytest.approx(model[0], abs=0.1e-12)
    assert 15e-12 < model[1] - faster[1] < 31e-12
    assert np.all(faster[1:5] < model[1:5])
    # the step of the opposite sign mirrors the response about the locked level
    mirrored = compare.start_response(params, (13, 1, 3), 8, word, 1, start, -model[0], len(model))
    assert np.all(np.sign(mirrored[:6]) == -np.sign(model[:6]))


def test_a_start_that_slips_fails(saved):
    from lumphase import modulator_ref

    params = model_params.load(CASES / "model_nominal.json")
    word = modulator_ref.gain_word(saved["gain"])
    with pytest.raises(compare.CompareError):
        compare.start_response(params, (13, 1, 3), 8, word, 1, locked_state(params, word), 15e-9, 15)
    with pytest.raises(compare.CompareError):
        compare.loop_agreement(params, (13, 1, 3), 8, saved["gain"], (1, 0), {"vctrl": 0.9}, [-200e-12, -150e-12],
                               200e-12)
