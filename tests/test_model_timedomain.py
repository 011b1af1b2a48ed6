# =============================================================================
# test_model_timedomain.py : sampled time-domain run against the plant
# =============================================================================
import copy
from pathlib import Path

import numpy as np
import pytest

from lumphase import logic_ref, modulator_ref
from lumphase.model import params as model_params
from lumphase.model.plant import Plant
from lumphase.model.tables import Filter, Tables
from lumphase.model.timedomain import (FractionalPaths, RunError, Runs, converged_gain_word, residue_jitter,
                                       spur, step_response)

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.json"
OUTPUT_HZ = 40 / 3 * 50e6


@pytest.fixture(scope="module")
def nominal():
    return model_params.load(NOMINAL)


# -----------------------------------------------------------------------------
# Same equations as the plant
# -----------------------------------------------------------------------------
def test_filter_array_form_equals_eigen_form():
    loop_filter = Filter(8.8e3, 40e-12, 2e-12, 27e3)
    for current, span in ((50e-6, 2e-9), (-49e-6, 0.3e-9), (0.0, 19e-9), (1e-6, 0.0)):
        scalar = loop_filter.step(0.93, 0.91, current, 0, 0.85, span)
        array = loop_filter.step_array(np.array([0.93]), np.array([0.91]), current, np.array([span]))
        assert [float(value[0]) for value in array] == pytest.approx(scalar, rel=1e-9, abs=1e-21)


def test_ring_array_form_equals_scalar_form(nominal):
    tables = Tables(nominal)
    v = np.array([0.1, 0.3, 0.512, 0.957, 1.3999, 1.6])
    band = np.array([8, 8, 0, 15, 3, 8])
    temperature = np.array([27.0, -40.0, 50.0, 27.0, 125.0, 27.0])
    value, gain = tables.ring_array(tables.ring_rows(band, temperature), v)
    for index in range(v.size):
        expected = tables.ring(int(band[index]), float(temperature[index]), float(v[index]))
        assert (value[index], gain[index]) == pytest.approx(expected, rel=1e-12)


def test_pump_array_with_groups_equals_without(nominal):
    tables = Tables(nominal)
    icp = np.array([0, 3, 1, 3, 2, 0])
    v = np.array([0.3, 0.6, 0.85, 1.1, 1.3, 1.5])
    groups = [(code, icp == code) for code in np.unique(icp)]
    plain, grouped = tables.pump_array(icp, v), tables.pump_array(icp, v, groups)
    assert all(np.array_equal(a, b) for a, b in zip(plain, grouped))
    assert plain[0][1] != plain[0][0]


def test_kept_segment_terms_change_no_bit(nominal, monkeypatch):
    lagged = copy.deepcopy(nominal)
    lagged["ring"]["lag_s"], lagged["ring"]["lag_vctrl_v"] = [9e-9, 5e-9], [0.5, 1.2]
    arguments = (lagged, [13, 13, 14], [1, 1, 1], [3, 3, 50], [8, 8, 8], [0.95, 0.97, 0.99], [200, 210, 205])
    options = {"icp": [1, 2, 1], "calibrating": True, "servo": True}
    kept = Runs.locked(*arguments, **options)
    records = [kept.step() for _ in range(60)]

    def always_new(self, v, vz, current):
        self._tau = self._lag_at(v)
        return self._ring_terms(v, vz, current)

    monkeypatch.setattr(Runs, "_terms", always_new)
    fresh = Runs.locked(*arguments, **options)
    for record in records:
        again = fresh.step()
        for name in ("error", "divider", "vctrl", "gain_word", "trim"):
            assert np.array_equal(record[name], again[name]), name
    assert np.ptp([record["error"][0] for record in records]) > 0


def _plant_run(params, word, shift, step_at, step, cycles):
    plant = Plant(params, seed=1, noise=False)
    plant.band, plant.bias_en_n, plant.cp_en = 8, False, True
    plant._floor = 1.0
    plant._v = plant._vz = 0.957
    modulator = modulator_ref.Modulator(13, 1, 3, word)
    plant.ratio, _ = modulator.clock()
    second, plant.code = modulator.clock()
    plant.reference_shift_s = shift
    errors, started = [], False
    while len(errors) < cycles:
        event = plant.advance()
        if not started:
            plant.ratio, started = second, True
        if event.kind == "div":
            plant.ratio, plant.code = modulator.clock()
        elif event.kind == "sign":
            errors.append(plant.phase_error_s)
            if len(errors) == step_at:
                plant.reference_shift_s += step
    return np.array(errors)


@pytest.mark.parametrize("step", [200e-12, 600e-12, -600e-12])
def test_agrees_with_the_plant_cycle_by_cycle(nominal, step):
    # the steps cover the divider first, the reference first, and the crossing
    # after the reference, which are the three orders of the segments
    word = modulator_ref.gain_word(1.5e-9 / Tables(nominal).lsb())
    runs = Runs.locked(nominal, 13, 1, 3, 8, 0.957, word, error=-7e-12)
    sampled = []
    for cycle in range(160):
        if cycle == 80:
            runs.shift = runs.shift + step
        sampled.append(runs.step()["error"][0])
    plant = _plant_run(nominal, word, float(runs.shift[0] - step), 80, step, 160)
    # linearising the ring over longer segments costs 0.03 ps at 200 ps
    tolerance = 0.05e-12 if abs(step) < 300e-12 else 0.3e-12
    assert np.max(np.abs(np.array(sampled) - plant)) < tolerance
    assert abs(plant[80] - plant[79]) == pytest.approx(abs(step), rel=0.05)


# -----------------------------------------------------------------------------
# The logic's arithmetic, bit-exact
# -----------------------------------------------------------------------------
def test_fractional_paths_are_bit_exact():
    rng = np.random.default_rng(3)
    channels = [(13, 1, 3), (10, 2, 3), (14, 1, 50), (16, 0, 1), (12, 12345, 40000)]
    words, mus = [1900, 1500, 2200, 1700, 100], [2, 0, 5, 7, 3]
    shifts, servo = [0, 2, 6, 1, 3], [True, True, True, True, False]
    paths = FractionalPaths(*zip(*channels), words, mus, True, len(channels), shift=shifts, servo_running=servo)
    references = [logic_ref.FractionalPath(*channel, word, mu, calibrating=True, shift=shift, servo_running=on)
                  for channel, word, mu, shift, on in zip(channels, words, mus, shifts, servo)]
    trims = set()
    for cycle in range(3000):
        sign = rng.integers(0, 2, len(channels)) if cycle < 1500 else (rng.random(len(channels)) < 0.95)
        if cycle == 1000:
            paths.reload([2000, 1400, 2100, 1600, 200], 4, [1, 0, 3, 2, 7])
            for reference, word, shift in zip(references, [2000, 1400, 2100, 1600, 200], [1, 0, 3, 2, 7]):
                reference.reload(word, 4, shift)
        ratio, code = paths.clock(sign.astype(int))
        for index, reference in enumerate(references):
            assert reference.clock(int(sign[index])) == (ratio[index], code[index])
            assert reference.gain_word == paths.gain_word[index]
            assert reference.cal_fail == paths.cal_fail[index]
            assert (reference.trim, reference.trim_fail) == (paths.trim[index], paths.trim_fail[index])
        trims.update(paths.trim.tolist())
    # the servo clamps at the top end, and the run without it never moves
    assert 127 in trims and paths.trim[0] == 127
    assert paths.trim[4] == logic_ref.TRIM_RESET


def test_fractional_paths_set_cal_fail_at_an_end():
    # a sign that always agrees with the regressor drives the gain to 0
    paths = FractionalPaths(13, 1, 3, 5, 7, True, 1)
    reference = logic_ref.FractionalPath(13, 1, 3, 5, 7, calibrating=True)
    for _ in range(logic_ref.END_CYCLES + 1000):
        probe = copy.deepcopy(reference.regressor)
        sign = int(probe.step(reference.residue_held) > 0)
        paths.clock(np.array([sign]))
        reference.clock(sign)
    assert reference.cal_fail and bool(paths.cal_fail[0])
    assert reference.gain_word == paths.gain_word[0]


def test_integer_channel_codes_0(nominal):
    runs = Runs.locked(nominal, 16, 0, 1, 4, 0.9, 1641)
    codes = {int(runs.path.clock(runs.sign)[1][0]) for _ in range(50)}
    assert codes == {0}


def test_runs_refuse_bad_channels(nominal):
    with pytest.raises(RunError):
        Runs(nominal, 13, 3, 3, 8, 0.9, 1900)
    with pytest.raises(RunError):
        Runs(nominal, 13, 1, 3, 8, 0.9, 1 << 12)


# -----------------------------------------------------------------------------
# LMS: the known answer of the arbiter's dead zone
# -----------------------------------------------------------------------------
def test_gain_stalls_when_the_offset_exceeds_the_residue_spread(nominal):
    # at 666.67 MHz a gain 5 % high spreads the residues' errors over about
    # 0.05 * 1.5 ns * 2/3 = 50 ps; an arbiter threshold 150 ps off the balance
    # point sees one sign at every residue, so LMS carries no information
    tables = Tables(nominal)
    ideal = 1.5e-9 / tables.lsb()
    start = int(round(ideal * 1.05 * 16))
    runs = Runs.locked(nominal, 13, 1, 3, 7, 0.788, [start, start], icp=2, offset=[150e-12, 1e-12],
                       calibrating=True)
    for _ in range(4000):
        record = runs.step()
    stalled, moving = record["gain_word"] / 16 / ideal - 1
    assert abs(stalled - 0.05) < 0.003
    assert abs(moving) < 0.012
    assert set(record["sign"][:1]) == {0}


# -----------------------------------------------------------------------------
# Offset servo in the loop
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [60e-12, -45e-12])
def test_servo_removes_the_raw_offset(nominal, offset):
    # 1.5 ps a code: 60 ps needs trim 24, -45 ps needs trim 94
    tables = Tables(nominal)
    word = modulator_ref.gain_word(1.5e-9 / tables.lsb())
    runs = Runs.locked(nominal, 13, 1, 3, 7, 0.788, [word, word], icp=2, offset=offset, servo=[True, False])
    trims = [runs.step()["trim"] for _ in range(6000)]
    settled = np.array(trims[-1000:])
    shift = tables.trim_shift(settled[:, 0])
    assert abs(offset + np.mean(shift)) < 2 * tables.trim_step
    assert np.ptp(settled[:, 0]) <= 2
    assert set(settled[:, 1]) == {logic_ref.TRIM_RESET}


def test_trim_in_force_is_the_one_before_the_edge(nominal):
    runs = Runs.locked(nominal, 13, 1, 3, 7, 0.788, 2000, icp=2, offset=60e-12, servo=True)
    previous = None
    for _ in range(400):
        record = runs.step()
        if previous is not None:
            assert record["trim"][0] == previous
        previous = int(runs.path.trim[0])
    assert previous < logic_ref.TRIM_RESET


def test_servo_flags_a_raw_offset_beyond_the_range(nominal):
    tables = Tables(nominal)
    runs = Runs.locked(nominal, 13, 1, 3, 7, 0.788, 2000, icp=2, offset=-tables.trim_low + 20e-12, servo=True)
    for cycle in range(64 * 64 + logic_ref.END_CYCLES + 300):
        record = runs.step()
    assert record["trim"][0] == 0 and record["trim_fail"][0]


def test_trim_shift_is_piecewise_linear(nominal):
    tables = Tables(nominal)
    assert tables.trim_shift(64) == 0
    assert tables.trim_shift(0) == pytest.approx(-96e-12)
    assert tables.trim_shift(127) == pytest.approx(94.5e-12)
    assert tables.trim_shift(32) == pytest.approx(-48e-12)
    assert tables.trim_shift(65) == pytest.approx(1.5e-12)
    assert not tables.trim_carried


def test_sets_without_trim_keys_take_the_nominal_trim(nominal):
    changed = copy.deepcopy(nominal)
    changed["arbiter"] = {"offset_s": 3e-12, "sigma_s": 2e-12}
    tables = Tables(changed)
    assert tables.trim_carried and tables.trim_step == pytest.approx(1.5e-12)
    changed["arbiter"].update({"trim_step_s": 2e-12, "trim_low_s": -50e-12, "trim_high_s": 130e-12})
    tables = Tables(changed)
    assert not tables.trim_carried and tables.trim_shift(127) == pytest.approx(130e-12)
    assert tables.trim_shift(63) == pytest.approx(-50e-12 / 64)


@pytest.mark.parametrize("arbiter", [{"trim_step_s": 1e-12}, {"trim_step_s": 1e-12, "trim_low_s": -9e-11},
                                     {"trim_step_s": -1e-12, "trim_low_s": -9e-11, "trim_high_s": 9e-11},
                                     {"trim_step_s": 1e-12, "trim_low_s": 9e-11, "trim_high_s": 9e-11}])
def test_garbled_trim_keys_are_refused(nominal, arbiter):
    changed = copy.deepcopy(nominal)
    changed["arbiter"] = {"offset_s": 3e-12, "sigma_s": 2e-12, **arbiter}
    with pytest.raises(model_params.ParamsError):
        model_params.check(changed)


def test_converged_gain_is_near_tvco_over_lsb(nominal):
    word = converged_gain_word(nominal, 13, 1, 3, cycles=4000, average=1024)
    ideal = 1.5e-9 / Tables(nominal).lsb() * 16
    assert abs(word / ideal - 1) < 0.012


def test_converged_gain_refuses_integer_mode(nominal):
    with pytest.raises(RunError, match="integer"):
        converged_gain_word(nominal, 16, 0, 1)


# -----------------------------------------------------------------------------
# Step response
# -----------------------------------------------------------------------------
def test_step_response_starts_at_minus_the_step_and_decays(nominal):
    tables = Tables(nominal)
    word = modulator_ref.gain_word(1.5e-9 / tables.lsb())
    deviation = step_response(nominal, 13, 1, 3, 7, 0.788, word, 200e-12, cycles=30, icp=2)
    # the first cycle sees the step less one LSB of rounding dither at most
    assert deviation[0] == pytest.approx(-200e-12, abs=tables.lsb())
    assert np.all(np.abs(deviation[20:]) < 0.3 * 200e-12)
    opposite = step_response(nominal, 13, 1, 3, 7, 0.788, word, -200e-12, cycles=30, icp=2)
    assert opposite[0] == pytest.approx(200e-12, abs=tables.lsb())


# -----------------------------------------------------------------------------
# Spur and residue measures: signals with known answers
# -----------------------------------------------------------------------------
def _tone(level_dbc, offset_hz, samples=8192, phase=0.3):
    amplitude = 10 ** (level_dbc / 20) / (np.pi * OUTPUT_HZ)
    return amplitude * np.sin(2 * np.pi * offset_hz * np.arange(samples) / 50e6 + phase)


@pytest.mark.parametrize("offset_hz", [50e6 / 3, 1e6, 47e3])
def test_spur_reads_a_known_tone(offset_hz):
    level, found = spur(_tone(-30.0, offset_hz) + 1e-15 * np.arange(8192), OUTPUT_HZ, 50e6)
    assert level == pytest.approx(-30.0, abs=0.05)
    assert found == pytest.approx(offset_hz, abs=50e6 / 8192)
    # twice the amplitude is 6 dB more
    assert spur(2 * _tone(-30.0, offset_hz), OUTPUT_HZ, 50e6)[0] == pytest.approx(-23.98, abs=0.05)


def test_spur_picks_the_larger_tone_in_either_order():
    for first, second in ((-30.0, -40.0), (-40.0, -30.0)):
        signal = _tone(first, 1e6) + _tone(second, 50e6 / 3)
        level, found = spur(signal, OUTPUT_HZ, 50e6)
        assert level == pytest.approx(-30.0, abs=0.05)
        assert found == pytest.approx(1e6 if first > second else 50e6 / 3, abs=50e6 / 8192)


def test_residue_jitter_of_a_tone():
    signal = _tone(-30.0, 1e6)
    assert residue_jitter(signal) == pytest.approx(np.max(np.abs(signal)) / np.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("values", [np.zeros(100), np.full(1024, np.nan), np.zeros((2, 1024)), ["a"] * 1024])
def test_spur_refuses_garbled_input(values):
    with pytest.raises(RunError):
        spur(values, OUTPUT_HZ, 50e6)
    with pytest.raises(RunError):
        residue_jitter(values)
