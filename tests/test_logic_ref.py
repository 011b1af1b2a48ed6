# =============================================================================
# test_logic_ref.py : known answers of the logic references
# =============================================================================
import pytest

from lumphase import logic_ref
from lumphase.logic_ref import (END_CYCLES, GAIN_ACC_MAX, TRIM_MAX, TRIM_RESET, FractionalPath, GainTracker,
                                OffsetServo, PUMP_LIMITS, Regressor, band_search, band_search_trials, pump_code)
from lumphase.modulator_ref import Modulator, gain_word


def geometric_counts(top, step=0.92):
    """Counts of a ring whose every band is 8 % slower than the one before."""
    return lambda band: round(top * step ** band)


# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("top", [300, 330, 400, 460, 520, 700])
def test_band_search_picks_nearest_band(top):
    count = geometric_counts(top)
    nearest = min(range(16), key=lambda band: (abs(count(band) - 256), band))
    assert band_search(count) == nearest


def test_band_search_trial_order():
    # 10 % steps from 440: bands 5 and 6 bracket 256 (260 and 234)
    count = geometric_counts(440, 0.9)
    band, trials = band_search_trials(count)
    assert [trial for trial, _ in trials] == [8, 4, 6, 5, 6]
    assert band == 5
    assert trials[-1] == (6, count(6))


def test_band_search_ends():
    assert band_search(lambda band: 900) == 15
    assert len(band_search_trials(lambda band: 900)[1]) == 4
    assert band_search(lambda band: 100) == 0
    assert [band for band, _ in band_search_trials(lambda band: 100)[1]] == [8, 4, 2, 1, 0]


def test_band_search_tie_keeps_faster_band():
    table = {8: 240, 4: 272, 6: 240, 5: 272}
    assert band_search(lambda band: table.get(band, 0)) == 5
    table[5] = 273
    assert band_search(lambda band: table.get(band, 0)) == 6


def test_band_search_count_equal_to_target_is_slow_side():
    table = {8: 200, 4: 256, 2: 300, 3: 280}
    band, trials = band_search_trials(lambda band: table[band])
    assert band == 4 and [trial for trial, _ in trials] == [8, 4, 2, 3, 4]


@pytest.mark.parametrize("bad", [None, 2.5, "256", -1])
def test_band_search_refuses_bad_count(bad):
    with pytest.raises((TypeError, ValueError)):
        band_search(lambda band: bad)


# -----------------------------------------------------------------------------
# Pump code
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("low, high, code", [
    (256, 256 + 12, 3), (256, 256 + 16, 3), (256, 256 + 17, 2), (256, 256 + 23, 2),
    (256, 256 + 24, 1), (256, 256 + 40, 1), (256, 256 + 41, 0), (250, 400, 0), (100, 100 + 40, 1)])
def test_pump_code_limits(low, high, code):
    assert pump_code(low, high) == code


def test_pump_code_limits_ordered():
    assert list(PUMP_LIMITS) == sorted(PUMP_LIMITS)


def test_pump_code_order_matters():
    assert pump_code(256, 290) == 1
    assert pump_code(290, 256) == 3


@pytest.mark.parametrize("low, high", [(256.0, 270), (256, None), (-1, 270), (256, 1024)])
def test_pump_code_refuses_bad_counts(low, high):
    with pytest.raises((TypeError, ValueError)):
        pump_code(low, high)


# -----------------------------------------------------------------------------
# Regressor
# -----------------------------------------------------------------------------
def test_regressor_first_steps():
    regressor = Regressor()
    # phase 0 is u = -32768: x = -32768, total = -32768, theta = -8192 - 512
    assert regressor.step(0) == -32768
    assert (regressor.theta, regressor.total) == (-8704, -32768)
    # u = 0: x = 8704, total = -24064, theta = -8704 + 2176 - 376
    assert regressor.step(32768) == 8704
    assert (regressor.theta, regressor.total) == (-6904, -24064)


@pytest.mark.parametrize("num, den", [(1, 3), (2, 3), (1, 50), (49, 50), (7, 9)])
def test_regressor_has_zero_mean_in_steady_state(num, den):
    modulator = Modulator(10, num, den, 0)
    regressor = Regressor()
    for _ in range(4000):
        modulator.clock()
        regressor.step(modulator.phase)
    xs = []
    for _ in range(10 * den):
        modulator.clock()
        xs.append(regressor.step(modulator.phase))
    # the exact integrator holds the sum of x over whole periods to a few LSB
    assert abs(sum(xs)) <= 64
    assert max(abs(x) for x in xs) > 4000


def test_regressor_follows_fast_pattern():
    # at 1/3 the pattern lies far outside the model's bandwidth, so x tracks r - 1/2
    modulator = Modulator(13, 1, 3, 0)
    regressor = Regressor()
    pairs = []
    for n in range(600):
        modulator.clock()
        x = regressor.step(modulator.phase)
        if n >= 300:
            pairs.append((modulator.phase, x))
    by_phase = {}
    for phase, x in pairs:
        by_phase.setdefault(phase, set()).add(x)
    ordered = [max(by_phase[phase]) for phase in sorted(by_phase)]
    assert ordered == sorted(ordered)
    assert ordered[-1] - ordered[0] > 0.6 * 43690


def test_regressor_high_passes_slow_ramp():
    # at 1/50 the ramp is followed, so x is small except after the wrap
    modulator = Modulator(14, 1, 50, 0)
    regressor = Regressor()
    xs = []
    for n in range(3000):
        modulator.clock()
        x = regressor.step(modulator.phase)
        if n >= 2500:
            xs.append((modulator.phase, x))
    wrap = [x for phase, x in xs if phase < 1400]
    late_ramp = [x for phase, x in xs if phase > 32768]
    assert min(wrap) < -60000
    assert max(abs(x) for x in late_ramp) < 6000


def test_regressor_refuses_wide_phase():
    with pytest.raises(ValueError):
        Regressor().step(1 << 16)


# -----------------------------------------------------------------------------
# Gain tracker
# -----------------------------------------------------------------------------
def test_tracker_step_size_and_sign():
    tracker = GainTracker(gain_word(150.0), mu=2)
    start = tracker.accumulator
    tracker.update(65536, 1)
    # x of one period at mu 2 moves the gain by 1/16 code: 2^21 units
    assert tracker.accumulator == start - (1 << 21)
    tracker.update(65536, 0)
    tracker.update(65536, 0)
    assert tracker.accumulator == start + (1 << 21)
    tracker.mu = 5
    tracker.update(-65536, 0)
    assert tracker.accumulator == start + (1 << 21) - (1 << 18)


def test_tracker_word_is_truncated():
    tracker = GainTracker(2400, mu=0)
    tracker.update(-1, 1)
    assert tracker.gain_word == 2400
    tracker.update(2, 1)
    assert tracker.gain_word == 2399


@pytest.mark.parametrize("word, sign", [(4095, 1), (0, 0)])
def test_tracker_cal_fail_after_end_cycles(word, sign):
    tracker = GainTracker(word, mu=0)
    # push toward the end that the word starts next to
    x = -60000
    for n in range(END_CYCLES):
        tracker.update(x, sign)
        assert tracker.accumulator in (0, GAIN_ACC_MAX)
        assert tracker.cal_fail == (n == END_CYCLES - 1)
    # 7.3 codes away from the clamp is off the end
    for _ in range(31):
        tracker.update(-x, sign)
    assert tracker.cal_fail and tracker.end_count == 0


def test_tracker_end_count_restarts_off_the_end():
    tracker = GainTracker(0, mu=0)
    for _ in range(END_CYCLES - 1):
        tracker.update(1000, 1)
    # one code up is off the end, and the count starts again
    tracker.update(1 << 18, 0)
    assert tracker.gain_word == 16 and tracker.end_count == 0
    for _ in range(END_CYCLES - 1):
        tracker.update(100000, 1)
    assert not tracker.cal_fail
    tracker.update(100000, 1)
    assert tracker.cal_fail


def test_tracker_end_band_is_one_code():
    tracker = GainTracker(gain_word(254.9375), mu=0)
    tracker.update(0, 1)
    assert tracker.end_count == 0
    tracker.load(gain_word(255.0))
    tracker.update(0, 1)
    assert tracker.end_count == 1
    tracker.load(gain_word(0.9375))
    tracker.update(0, 1)
    assert tracker.end_count == 1
    tracker.load(gain_word(1.0))
    tracker.update(0, 1)
    assert tracker.end_count == 0


# -----------------------------------------------------------------------------
# Whole clk_div domain
# -----------------------------------------------------------------------------
def test_path_matches_modulator_when_idle():
    path = FractionalPath(13, 1, 3, 2400)
    modulator = Modulator(13, 1, 3, 2400)
    for n in range(100):
        assert path.clock(n % 2) == modulator.clock()
    assert path.gain_word == 2400


def test_path_pairs_sign_with_its_residue():
    """A sign of 1 only where the residue of the code is 2/3 must lower the gain."""
    path = FractionalPath(13, 1, 3, 2400, mu=0, calibrating=False)
    residues = []
    for _ in range(600):
        residues.append(path.modulator.phase)
        path.clock(0)
    path.calibrating = True
    start = path.tracker.accumulator
    # the code registered at edge m carries the phase held before it, and
    # its sign reaches the sign input just before edge m + 2
    history = []
    for m in range(3000):
        history.append(path.modulator.phase)
        sign = int(m >= 2 and history[m - 2] == 43690)
        path.clock(sign)
    assert path.tracker.accumulator < start - (3000 // 3) * (1 << 21)

    # the same signs one edge late give no steady move
    late = FractionalPath(13, 1, 3, 2400, mu=0, calibrating=True)
    history = []
    start = late.tracker.accumulator
    for m in range(3000):
        history.append(late.modulator.phase)
        late.clock(int(m >= 3 and history[m - 3] == 43690))
    assert late.tracker.accumulator > start


def test_path_frozen_in_integer_mode_with_code_0():
    path = FractionalPath(16, 0, 1, 2400, calibrating=True)
    for _ in range(20000):
        assert path.clock(1) == (16, 0)
    assert path.gain_word == 2400 and not path.cal_fail


def test_path_refuses_bad_sign():
    with pytest.raises(ValueError):
        FractionalPath(13, 1, 3, 2400).clock(2)


def test_constants_fit_rtl_widths():
    assert logic_ref.GAIN_WORD_SHIFT == 21
    assert GAIN_ACC_MAX >> logic_ref.GAIN_WORD_SHIFT == 4095


# -----------------------------------------------------------------------------
# Offset servo
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("shift", [0, 3, 6, 7])
def test_servo_steps_at_plus_and_minus_two_to_the_shift(shift):
    servo = OffsetServo(shift)
    for _ in range((1 << shift) - 1):
        assert servo.update(1) == TRIM_RESET
    assert servo.update(1) == TRIM_RESET + 1 and servo.count == 0
    for _ in range((1 << shift) - 1):
        assert servo.update(0) == TRIM_RESET + 1
    assert servo.update(0) == TRIM_RESET and servo.count == 0
    # one step down needs 2^S more zeros than ones
    for _ in range(3):
        servo.update(1)
        servo.update(0)
    for _ in range((1 << shift) - 1):
        servo.update(0)
    assert servo.target == TRIM_RESET
    servo.update(0)
    assert servo.target == TRIM_RESET - 1


def test_servo_trim_follows_on_the_falling_edge():
    servo = OffsetServo(0)
    servo.update(1)
    assert (servo.target, servo.trim) == (TRIM_RESET + 1, TRIM_RESET)
    assert servo.fall() == TRIM_RESET + 1


@pytest.mark.parametrize("start, sign, end", [(TRIM_MAX, 1, TRIM_MAX), (0, 0, 0)])
def test_servo_clamps_at_either_end(start, sign, end):
    servo = OffsetServo(2)
    servo.write(start)
    for _ in range(40):
        servo.update(sign)
    assert servo.target == end and servo.count == 0


@pytest.mark.parametrize("start, sign", [(TRIM_MAX, 1), (0, 0), (TRIM_MAX, None)])
def test_servo_trim_fail_after_exactly_end_cycles(start, sign):
    servo = OffsetServo(6)
    servo.write(start)
    for edge in range(END_CYCLES):
        servo.update(edge % 2 if sign is None else sign)
        assert servo.trim_fail == (edge == END_CYCLES - 1)
    assert servo.target == start
    servo.write(TRIM_RESET)
    assert not servo.trim_fail


def test_servo_end_count_restarts_off_the_end():
    servo = OffsetServo(0)
    servo.write(1)
    servo.update(0)
    for _ in range(END_CYCLES - 2):
        servo.update(0)
    # one step up leaves the end
    servo.update(1)
    assert servo.target == 1 and servo.end_count == 0
    for _ in range(END_CYCLES - 1):
        servo.update(0)
    assert not servo.trim_fail
    servo.update(0)
    assert servo.trim_fail


def test_servo_idle_clears_the_end_count():
    servo = OffsetServo(6)
    servo.write(0)
    for _ in range(END_CYCLES - 1):
        servo.update(0)
    servo.idle()
    servo.update(0)
    assert servo.end_count == 1 and not servo.trim_fail


@pytest.mark.parametrize("bad", [8, -1, 2.0])
def test_servo_refuses_bad_shift(bad):
    with pytest.raises((TypeError, ValueError)):
        OffsetServo(bad)


def test_path_servo_pairs_with_the_held_sign():
    # edge 0 loads; the sign given at edge m is counted at edge m + 1
    path = FractionalPath(13, 1, 3, 2400, servo_running=True)
    for _ in range(64):
        path.clock(1)
    assert path.trim == TRIM_RESET
    path.clock(0)
    assert path.trim == TRIM_RESET + 1
    path.reload(2400, shift=0)
    path.clock(1)
    assert path.servo.shift == 0 and path.trim == TRIM_RESET + 1
    path.clock(1)
    assert path.trim == TRIM_RESET + 2


def test_path_servo_off_moves_nothing():
    path = FractionalPath(13, 1, 3, 2400, calibrating=True)
    path.write_trim(0)
    for edge in range(2 * END_CYCLES):
        path.clock(int(edge % 7 == 0))
    assert path.trim == 0 and not path.trim_fail and path.servo.count == 0


def test_path_write_sets_the_trim_at_the_next_edge():
    path = FractionalPath(16, 0, 1, 2400, servo_running=True)
    path.clock(1)
    path.write_trim(TRIM_MAX)
    assert path.trim == TRIM_RESET
    path.clock(1)
    assert path.trim == TRIM_MAX
    for _ in range(END_CYCLES):
        path.clock(1)
    assert path.trim_fail
    path.write_trim(20)
    path.clock(0)
    assert path.trim == 20 and not path.trim_fail


def test_path_servo_runs_in_integer_mode():
    path = FractionalPath(16, 0, 1, 2400, servo_running=True)
    for _ in range(1 + 64 * 5):
        path.clock(0)
    assert path.trim == TRIM_RESET - 5 and path.gain_word == 2400
