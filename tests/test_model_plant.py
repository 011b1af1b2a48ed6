# =============================================================================
# test_model_plant.py : event-driven plant of the loop model
# =============================================================================
import copy
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from lumphase import modulator_ref
from lumphase.model import params as model_params
from lumphase.model.plant import Plant, PlantError
from lumphase.model.tables import Filter, Tables

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.json"


@pytest.fixture(scope="module")
def nominal():
    return model_params.load(NOMINAL)


def running(params, band=8, vctrl=None, noise=False):
    """A plant with the bias settled and the ring free-running at a held vctrl."""
    plant = Plant(params, seed=1, noise=noise)
    plant.band = band
    plant.bias_en_n = False
    plant._floor = 1.0
    if vctrl is not None:
        plant._v = plant._vz = vctrl
    return plant


def closed_loop(params, cycles, nint=13, num=1, den=3, band=8, vctrl=0.957, noise=False, gain=None,
                offset=None):
    """Plant and modulator in lock, returning the phase error of each pair."""
    plant = running(params, band, vctrl, noise)
    plant.cp_en = True
    plant.arbiter_offset_s = offset
    gain = 1 / ((nint + num / den) * 50e6) / Tables(params).lsb() if gain is None else gain
    modulator = modulator_ref.Modulator(nint, num, den, modulator_ref.gain_word(gain))
    plant.ratio = nint
    errors, signs, times = [], [], []
    while len(errors) < cycles:
        event = plant.advance()
        if event.kind == "div":
            plant.ratio, plant.code = modulator.clock()
            times.append(event.time)
        elif event.kind == "sign":
            errors.append(plant.phase_error_s)
            signs.append(event.sign)
    return plant, np.array(errors), np.array(signs), np.array(times)


# -----------------------------------------------------------------------------
# Filter solved exactly
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("preset", [0, 1])
def test_filter_matches_numerical_integration(preset):
    loop_filter = Filter(8.8e3, 40e-12, 2e-12, 27e3)
    current, tap, span = 50e-6, 0.85, 30e-9

    def slope(_, state):
        v, vz, _ = state
        dv = (current - (v - vz) / 8.8e3 - preset * (v - tap) / 27e3) / 2e-12
        return [dv, (v - vz) / 8.8e3 / 40e-12, v]

    exact = solve_ivp(slope, (0, span), [0.9, 0.7, 0.0], rtol=1e-11, atol=1e-15).y[:, -1]
    v, vz, integral = loop_filter.step(0.9, 0.7, current, preset, tap, span)
    assert v == pytest.approx(exact[0], abs=1e-8)
    assert vz == pytest.approx(exact[1], abs=1e-8)
    assert integral == pytest.approx(exact[2], rel=1e-7)


def test_filter_holds_charge_without_current():
    v, vz, _ = Filter(8.8e3, 40e-12, 2e-12, 27e3).step(1.0, 0.5, 0.0, 0, 0.85, 1e-3)
    # charge is shared, so both nodes end at (C2 v + C1 vz) / (C1 + C2)
    assert v == pytest.approx((2 * 1.0 + 40 * 0.5) / 42, abs=1e-9)
    assert vz == pytest.approx(v, abs=1e-9)


# -----------------------------------------------------------------------------
# Free-running ring and divider
# -----------------------------------------------------------------------------
def test_divider_edges_follow_ratio_and_table(nominal):
    plant = running(nominal, band=8, vctrl=0.9)
    frequency = Tables(nominal).ring(8, 27.0, 0.9)[0]
    plant.ratio = 13
    edges = [plant.advance() for _ in range(40)]
    divider = [event.time for event in edges if event.kind == "div"]
    assert np.diff(divider) == pytest.approx(13 / frequency, rel=1e-9)
    assert plant.frequency == pytest.approx(frequency, rel=1e-12)


def test_ratio_latched_at_the_edge_for_the_cycle_it_opens(nominal):
    plant = running(nominal, band=8, vctrl=0.9)
    frequency = plant.frequency
    plant.ratio = 12
    divider = []
    while len(divider) < 4:
        event = plant.advance()
        if event.kind == "div":
            divider.append(event.time)
            # set after the edge, so the divider takes it one edge later
            plant.ratio = 15
    # each edge latches the ratio present before the logic answers it
    cycles = np.round(np.diff(divider) * frequency, 6)
    assert list(cycles) == [12, 15, 15]


def test_frozen_and_start_stop_the_ring(nominal):
    for control in ("frozen", "start"):
        plant = running(nominal, band=8, vctrl=0.9)
        setattr(plant, control, True)
        kinds = {plant.advance().kind for _ in range(30)}
        assert "div" not in kinds


def test_bias_off_stops_ring_dtc_and_sign(nominal):
    plant = Plant(nominal, seed=1)
    kinds = {plant.advance().kind for _ in range(20)}
    assert kinds == {"ref"}


def test_reference_edges_every_period(nominal):
    plant = Plant(nominal, seed=1, noise=False)
    edges = [plant.advance().time for _ in range(5)]
    assert np.diff(edges) == pytest.approx(20e-9, abs=1e-18)


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------
def test_lock_at_666_with_the_modulator(nominal):
    plant, errors, _, divider = closed_loop(nominal, 600)
    settled = errors[-150:]
    # the code's first-order rounding dithers the error by about one LSB
    assert np.ptp(settled) < 1.5 * 12.19e-12
    assert plant.frequency == pytest.approx(40 / 3 * 50e6, rel=1e-5)
    # the loop holds the pump's balance point, 2 % of the reset overlap early
    assert settled.mean() == pytest.approx(-0.02 / 0.99 * 356e-12, abs=2e-12)
    # one period of the fraction spans three reference periods exactly
    assert divider[-1] - divider[-4] == pytest.approx(60e-9, abs=3e-12)


def test_phase_step_is_seen_then_corrected(nominal):
    plant = running(nominal, band=8, vctrl=0.957)
    plant.cp_en = True
    modulator = modulator_ref.Modulator(13, 1, 3, modulator_ref.gain_word(123.0))
    plant.ratio = 13
    errors = []
    while len(errors) < 400:
        event = plant.advance()
        if event.kind == "div":
            plant.ratio, plant.code = modulator.clock()
        elif event.kind == "sign":
            errors.append(plant.phase_error_s)
            if len(errors) == 300:
                plant.reference_shift_s = 200e-12
    locked = np.mean(errors[290:300])
    # a later reference leaves the divider early by the step at first
    assert errors[300] - locked == pytest.approx(-200e-12, abs=20e-12)
    assert abs(errors[-1] - locked) < 20e-12


def test_sign_polarity(nominal):
    # a slow ring leaves the divider late: the reference leads and sign = 1
    for vctrl, expected in ((0.85, 1), (1.1, 0)):
        plant = running(nominal, band=8, vctrl=vctrl)
        plant.ratio = 13
        signs = [event.sign for event in (plant.advance() for _ in range(200)) if event.kind == "sign"]
        errors_sign = np.sign(plant.phase_error_s)
        assert signs[-1] == expected
        assert errors_sign == (1 if expected else -1)


def test_arbiter_offset_moves_the_threshold(nominal):
    _, _, signs, _ = closed_loop(nominal, 400)
    assert 0 < signs[-100:].mean() < 1
    # the errors stay within about one LSB of the balance point
    for offset, expected in ((-40e-12, 1), (40e-12, 0)):
        _, _, signs, _ = closed_loop(nominal, 400, offset=offset)
        assert set(signs[-100:]) == {expected}


def test_window_comparators(nominal):
    plant = running(nominal, band=8, vctrl=0.85)
    plant.frozen = True
    plant.cp_en = True
    seen = [plant.advance() for _ in range(3000)]
    references = [event for event in seen if event.kind == "ref"]
    assert references[0].vhi == 0 and references[0].vlo == 0
    # with the ring frozen the reference alone pumps up until vhi is asserted
    assert references[-1].vhi == 1 and plant.vctrl > 1.2


def test_preset_taps(nominal):
    window = nominal["window"]
    for preset_hi, tap in ((False, window["preset_v"]), (True, window["preset_hi_v"])):
        plant = Plant(nominal, seed=1)
        plant.preset = True
        plant.preset_hi = preset_hi
        while plant.time < 20e-6:
            plant.advance()
        assert plant.vctrl == pytest.approx(tap, abs=1e-4)


def test_floor_settles_faster_with_fast(nominal):
    frequencies = {}
    for fast in (False, True):
        plant = Plant(nominal, seed=1, noise=False)
        plant.band, plant.preset, plant.bias_en_n, plant.fast = 8, True, False, fast
        plant._v = plant._vz = 0.85
        while plant.time < 2e-6:
            plant.advance()
        frequencies[fast] = plant.frequency
    settled = Tables(nominal).ring(8, 27.0, 0.85)[0]
    assert frequencies[True] == pytest.approx(settled, rel=1e-3)
    assert frequencies[False] < 0.6 * settled


def test_temperature_moves_the_ring(nominal):
    plant = running(nominal, band=8, vctrl=0.9)
    warm = plant.frequency
    plant.temperature = 125.0
    assert plant.frequency < 0.9 * warm


def test_same_seed_same_run(nominal):
    runs = [closed_loop(nominal, 100, noise=True)[1] for _ in range(2)]
    assert np.array_equal(runs[0], runs[1])


# -----------------------------------------------------------------------------
# Refused inputs
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name, value", [
    ("band", 16), ("band", -1), ("icp", 4), ("ratio", 7), ("ratio", 32), ("code", 256),
    ("code", 1.5), ("cp_en", 2), ("preset", "yes"), ("band", True),
])
def test_refuses_bad_inputs(nominal, name, value):
    plant = Plant(nominal)
    with pytest.raises(PlantError):
        setattr(plant, name, value)


def test_refuses_garbled_parameters(nominal):
    broken = copy.deepcopy(nominal)
    del broken["filter"]["c1_f"]
    with pytest.raises(model_params.ParamsError, match="c1_f"):
        Plant(broken)


# -----------------------------------------------------------------------------
# Counts at the ladder taps, as the logic takes them
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("band, preset_hi", [(7, False), (7, True), (12, False)])
def test_plant_counts_match_the_operating_point_rule(nominal, band, preset_hi):
    from lumphase.model import operating

    tables = Tables(nominal)
    plant = Plant(nominal, seed=1, noise=False)
    plant.band, plant.bias_en_n, plant.preset, plant.preset_hi = band, False, True, preset_hi
    plant._floor = 1.0
    plant._v = plant._vz = tables.preset_hi_v if preset_hi else tables.preset_v
    modulator = modulator_ref.Modulator(13, 1, 3, 0)
    plant.ratio = 13
    references, divider = 0, 0
    while references < 256 + 4:
        event = plant.advance()
        if event.kind == "div":
            plant.ratio, _ = modulator.clock()
            divider += references >= 4
        elif event.kind == "ref":
            references += 1
    tap = tables.preset_hi_v if preset_hi else tables.preset_v
    assert abs(divider - operating.count(tables, band, tap, 40 / 3, 27.0)) <= 1
