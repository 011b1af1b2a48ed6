# =============================================================================
# test_model_figures.py : model figures on short runs
# =============================================================================
import copy
from pathlib import Path

import numpy as np
import pytest

from lumphase.model import figures as model_figures
from lumphase.model import operating
from lumphase.model import params as model_params
from lumphase.model.tables import Tables

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.json"


@pytest.fixture(scope="module")
def nominal():
    return model_params.load(NOMINAL)


@pytest.fixture
def short(monkeypatch):
    """Shorter runs and fewer ramp starts, so that a test takes seconds."""
    monkeypatch.setattr(model_figures, "OFFSET_CYCLES", 2048)
    monkeypatch.setattr(model_figures, "CONVERGE_CYCLES", 2000)
    monkeypatch.setattr(model_figures, "MEASURE_CYCLES", 1024)
    monkeypatch.setattr(model_figures, "RAMP_CYCLES", 2000)
    monkeypatch.setattr(model_figures, "RAMP_STEP_C", 165.0)


def with_drift(params, per_60c):
    """The nominal ring with another temperature slope about 27 C."""
    changed = copy.deepcopy(params)
    freq = np.asarray(changed["ring"]["freq_hz"], dtype=float)
    middle = freq[changed["ring"]["temps"].index(27.0)]
    for index, temp in enumerate(changed["ring"]["temps"]):
        freq[index] = middle * (1 - per_60c) ** ((temp - 27.0) / 60)
    changed["ring"]["freq_hz"] = freq.tolist()
    return changed


# -----------------------------------------------------------------------------
# Operating points
# -----------------------------------------------------------------------------
def test_band_search_lands_nearest_the_preset(nominal):
    tables = Tables(nominal)
    presets = operating.preset_frequencies(tables)
    for ratio in (10, 10 + 2 / 3, 13 + 1 / 3, 14.02, 16):
        band = operating.band_for(tables, ratio)
        target = ratio * 50e6
        assert abs(presets[band] - target) == pytest.approx(np.min(np.abs(presets - target)), rel=0.02)


def test_vctrl_for_inside_the_window(nominal):
    tables = Tables(nominal)
    vctrl = operating.vctrl_for(tables, 8, 40 / 3 * 50e6)
    assert tables.ring(8, 27.0, vctrl)[0] == pytest.approx(40 / 3 * 50e6, rel=1e-9)
    assert operating.vctrl_for(tables, 0, 500e6) is None


def test_channel_from_hz():
    assert operating.channel_from_hz(701e6, 50e6, 50) == (14, 1, 50)
    assert operating.channel_from_hz(533.34e6, 50e6, 3) == (10, 2, 3)


# -----------------------------------------------------------------------------
# Bandwidth
# -----------------------------------------------------------------------------
def test_bandwidth_covers_every_reachable_case(nominal):
    figures = model_figures.bandwidth(Tables(nominal))
    assert figures["bw_min_mhz"] <= figures["bw_max_mhz"]
    assert 1.0 < figures["bw_min_mhz"] < 2.0
    assert figures["pm_min_deg"] > 50
    assert figures["bw_cases"] >= 16


def test_bandwidth_follows_the_pump_current(nominal):
    weak = copy.deepcopy(nominal)
    for key in ("up_a", "down_a"):
        weak["pump"][key] = (np.asarray(weak["pump"][key]) / 4).tolist()
    strong = model_figures.bandwidth(Tables(nominal))["bw_min_mhz"]
    # a quarter of the current: fc falls by about 4 above the zero, less near it
    assert model_figures.bandwidth(Tables(weak))["bw_min_mhz"] < 0.5 * strong


# -----------------------------------------------------------------------------
# Spurs, jitter and ramps on short runs
# -----------------------------------------------------------------------------
def test_spur_figures_name_every_case(nominal, short):
    figures, residues = model_figures.spurs(nominal, Tables(nominal))
    for grade in model_figures.GRADES:
        cases = [figures[f"spur_{grade}_{start}_{side}_dbc"] for start in ("p20", "m20") for side in ("hi", "lo")]
        assert figures[f"spur_{grade}_dbc"] == max(cases)
        assert residues[grade] > 0
    assert figures["spur_worst_dbc"] == max(figures[f"spur_{grade}_dbc"] for grade in model_figures.GRADES)


def test_spur_runs_servo_the_raw_offset_away(nominal, short, monkeypatch):
    # 40 ps at +-3 sigma of 5 ps: trims near 64 - 37 and 64 - 17 at 1.5 ps a code; the
    # threshold is left at the median of the error, a few ps from the balance point
    monkeypatch.setattr(model_figures, "OFFSET_CYCLES", 4096)
    monkeypatch.setattr(model_figures, "CONVERGE_CYCLES", 6000)
    changed = copy.deepcopy(nominal)
    changed["arbiter"].update({"offset_s": 40e-12, "sigma_s": 5e-12})
    figures, _ = model_figures.spurs(changed, Tables(changed))
    for grade in model_figures.GRADES:
        for start in ("p20", "m20"):
            for side, offset in (("hi", 55e-12), ("lo", 25e-12)):
                name = f"spur_{grade}_{start}_{side}"
                assert figures[f"{name}_arbiter_ps"] == pytest.approx(offset * 1e12)
                assert abs(figures[f"{name}_threshold_ps"]) < 5.0
                assert figures[f"{name}_trim"] == pytest.approx(64 - offset / 1.5e-12, abs=4)
                assert figures[f"{name}_trim_fail"] == 0


def test_sets_without_trim_keys_say_so(nominal, short, monkeypatch):
    for name in ("ramps", "bandwidth"):
        monkeypatch.setattr(model_figures, name, lambda *arguments: {})
    monkeypatch.setattr(model_figures, "spurs", lambda *arguments: ({}, {}))
    assert "fit_carried_trim" not in model_figures.figures(nominal)
    carried = copy.deepcopy(nominal)
    carried["arbiter"] = {"offset_s": 1e-12, "sigma_s": 1.5e-12}
    assert model_figures.figures(carried)["fit_carried_trim"] == 1


def test_jitter_takes_the_worst_channel(nominal):
    figures = model_figures.jitter(nominal, Tables(nominal), {"701": 5e-12})
    assert figures["jitter_residue_ps"] in (0.0, pytest.approx(5.0))
    total = np.sqrt(sum(figures[f"jitter_{name}_ps"] ** 2
                        for name in ("ring", "bias", "pump", "resistor", "dtc", "divider", "pfd", "reference", "residue")))
    assert figures["jitter_ps"] == pytest.approx(total, rel=1e-9)


def test_ramps_hold_without_drift_and_lose_lock_with_a_large_one(nominal, short):
    steady = model_figures.ramps(with_drift(nominal, 0.0), Tables(with_drift(nominal, 0.0)))
    assert steady["ramp_lock_lost"] == 0
    assert steady["ramp_cases"] > 0
    drifting = with_drift(nominal, 0.25)
    lost = model_figures.ramps(drifting, Tables(drifting))
    assert lost["ramp_lock_lost"] > 0
    assert "ramp_lost_01_start_c" in lost


def test_unreached_channels_are_listed_not_skipped_silently(nominal):
    fast = copy.deepcopy(nominal)
    fast["ring"]["freq_hz"] = (np.asarray(fast["ring"]["freq_hz"]) * 1.4).tolist()
    figures = model_figures.jitter(fast, Tables(fast), {})
    assert figures["jitter_unreached"] >= 1
    assert "jitter_unreached_500_band" in figures
