# =============================================================================
# test_loop_measure.py : edge, count and lock measures of the loop bench
# =============================================================================
import numpy as np
import pytest

from lumphase import loop_measure as measure

PERIOD = 20e-9
TVCO = PERIOD / (13 + 1 / 3)


# -----------------------------------------------------------------------------
# Pairing and phase error
# -----------------------------------------------------------------------------
def test_phase_error_sign_and_size():
    reference = PERIOD * np.arange(5)
    divider = reference + np.array([30e-12, -20e-12, 0.0, 5e-12, -1e-9])
    assert measure.phase_errors(reference, divider, PERIOD) == pytest.approx(
        [30e-12, -20e-12, 0.0, 5e-12, -1e-9], abs=1e-18)


def test_phase_error_refuses_missing_and_extra_edges():
    reference = PERIOD * np.arange(4)
    with pytest.raises(measure.LoopError, match="edge 3 has 0"):
        measure.phase_errors(reference, reference[[0, 1, 3]], PERIOD)
    extra = np.sort(np.r_[reference, reference[1] + 1e-9])
    with pytest.raises(measure.LoopError, match="edge 2 has 2"):
        measure.phase_errors(reference, extra, PERIOD)


def test_edges_per_reference_counts():
    reference = PERIOD * np.arange(3)
    divider = np.array([0.1e-9, 19.0e-9, 21.0e-9])
    assert list(measure.divider_edges_per_reference(reference, divider, PERIOD)) == [1, 2, 0]


@pytest.mark.parametrize("edges, says", [
    ([1.0, 1.0, 2.0], "rise strictly"),
    ([1.0, np.nan], "not a number"),
    ([], "at least 1"),
])
def test_edges_refuse_garbled(edges, says):
    with pytest.raises(measure.LoopError, match=says):
        measure.phase_errors(edges, [0.5], PERIOD)


# -----------------------------------------------------------------------------
# Codes and samples
# -----------------------------------------------------------------------------
def test_codes_read_least_significant_bit_first():
    time = np.array([0.0, 1.0, 2.0])
    bits = [np.array([1.8, 0.0, 1.8]), np.array([0.0, 0.0, 1.8]), np.zeros(3)]
    assert list(measure.codes_at(time, bits, [0.0, 1.0, 2.0], 0.9)) == [1, 0, 3]


def test_samples_refuse_moment_outside():
    with pytest.raises(measure.LoopError, match="outside"):
        measure.samples_at([0.0, 1.0], [0.0, 1.0], [1.5])


def pulse_train(starts, widths, period=PERIOD, step=1e-12):
    time = np.arange(0, period * (len(starts) + 1), step)
    values = np.zeros_like(time)
    for start, width in zip(starts, widths):
        values[(time >= start) & (time < start + width)] = 1.8
    return time, values


def test_pulse_widths_of_known_pulses():
    centres = PERIOD * (np.arange(3) + 0.5)
    time, values = pulse_train(centres - 10e-12, [150e-12, 300e-12, 90e-12])
    widths = measure.pulse_widths(time, values, 0.9, centres, PERIOD)
    assert widths == pytest.approx([150e-12, 300e-12, 90e-12], abs=2e-12)


def test_pulse_widths_refuse_missing_pulse():
    centres = PERIOD * (np.arange(3) + 0.5)
    time, values = pulse_train(centres[:2], [150e-12, 150e-12])
    with pytest.raises(measure.LoopError, match="centre 3"):
        measure.pulse_widths(time, values, 0.9, centres, PERIOD)


# -----------------------------------------------------------------------------
# Divider count
# -----------------------------------------------------------------------------
def fractional_edges(pattern, cycles):
    counts = [pattern[k % len(pattern)] for k in range(cycles)]
    oscillator = TVCO * np.arange(sum(counts) + 3) + 0.3 * TVCO
    divider = [oscillator[0] + 0.2 * TVCO]
    total = 0
    for count in counts:
        total += count
        divider.append(oscillator[total] + 0.2 * TVCO)
    return oscillator, np.array(divider), counts


def test_cycle_counts_of_known_pattern():
    oscillator, divider, counts = fractional_edges([13, 13, 14], 9)
    assert list(measure.cycle_counts(oscillator, divider)) == counts
    assert measure.fractional_count_ok(counts, 13, 1, 3)


@pytest.mark.parametrize("counts", [
    [13, 14, 14, 13, 13, 14],
    [13, 13, 13, 13, 13, 13],
    [13, 13, 15, 12, 13, 14],
    [26, 13, 14, 13, 13, 14],
])
def test_fractional_count_refuses_wrong_patterns(counts):
    assert not measure.fractional_count_ok(counts, 13, 1, 3)


def test_fractional_count_over_less_than_one_period():
    # 14 + 1/50: sixteen cycles may carry no extra cycle or one, never two
    assert measure.fractional_count_ok([14] * 16, 14, 1, 50)
    assert measure.fractional_count_ok([14] * 9 + [15] + [14] * 6, 14, 1, 50)
    assert not measure.fractional_count_ok([14] * 9 + [15, 15] + [14] * 5, 14, 1, 50)
    assert not measure.fractional_count_ok([14] * 9 + [13] + [14] * 6, 14, 1, 50)
    # 10 + 2/3 in both orders of the short cycle
    assert measure.fractional_count_ok([11, 11, 10, 11, 11, 10], 10, 2, 3)
    assert measure.fractional_count_ok([10, 11, 11, 10, 11, 11], 10, 2, 3)
    assert not measure.fractional_count_ok([10, 10, 11, 11, 11, 10], 10, 2, 3)


def test_fractional_count_refuses_short_or_improper():
    with pytest.raises(measure.LoopError, match="too few"):
        measure.fractional_count_ok([13, 14], 13, 1, 3)
    with pytest.raises(measure.LoopError, match="proper"):
        measure.fractional_count_ok([13, 14, 13], 13, 3, 3)


def test_cycle_counts_needs_spanning_oscillator():
    with pytest.raises(measure.LoopError, match="span"):
        measure.cycle_counts([1.0, 2.0], [0.5, 1.5])


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------
def test_drift_sign_and_size():
    values = np.r_[np.zeros(10), np.ones(5), 3 * np.ones(5)]
    assert measure.drift(values, 10) == pytest.approx(2.0)
    assert measure.drift(values[::-1], 10) == pytest.approx(0.0)
    with pytest.raises(measure.LoopError):
        measure.drift(values, 7)


def test_settling_cycle_of_decay():
    values = 100e-12 * 0.5 ** np.arange(30)
    # 100 ps halves each cycle, so it is below 5 ps from cycle 5 on
    assert measure.settling_cycle(values, 10, 5e-12) == 5
    assert measure.settling_cycle(np.r_[values, 1.0], 1, 5e-12) == 30
    assert measure.settling_cycle(np.r_[values[:-1], 1.0], 5, 5e-12) == 30


# -----------------------------------------------------------------------------
# Residue levels
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("offsets", [(4e-12, -1e-12, -3e-12), (-3e-12, -1e-12, 4e-12)])
def test_residue_levels_recover_offsets_under_a_trend(offsets):
    cycle = np.arange(15)
    residues = cycle % 3
    trend = 50e-12 - 6e-12 * cycle + 0.2e-12 * cycle ** 2
    values = trend + np.array(offsets)[residues]
    levels = measure.residue_levels(values, residues, degree=2)
    mean = trend.mean()
    for residue in range(3):
        assert levels[residue] == pytest.approx(mean + offsets[residue], abs=1e-15)
    spread = max(levels.values()) - min(levels.values())
    assert spread == pytest.approx(7e-12, abs=1e-15)


def test_residue_levels_refuse_one_class_and_short_input():
    with pytest.raises(measure.LoopError, match="fewer than two"):
        measure.residue_levels(np.zeros(9), np.zeros(9))
    with pytest.raises(measure.LoopError, match="too few"):
        measure.residue_levels(np.zeros(5), np.arange(5) % 3)


# -----------------------------------------------------------------------------
# Correction after a phase step
# -----------------------------------------------------------------------------
def step_response(step, cycles=16):
    cycle = np.arange(cycles)
    deviation = -step * np.exp(-cycle / 4.0) * np.cos(cycle / 6.0)
    vctrl = 0.85 - 2e-3 * np.sign(step) * np.sin(np.pi * cycle / cycles)
    return deviation, vctrl


@pytest.mark.parametrize("step", [200e-12, -200e-12])
def test_correction_right_sign(step):
    deviation, vctrl = step_response(step)
    result = measure.correction(deviation, vctrl, 0.85, step, kvco=300e6)
    assert result["error_ok"] and result["vctrl_ok"]
    assert np.sign(result["first"]) == -np.sign(step)
    assert result["vctrl_move"] == pytest.approx(-2e-3 * np.sign(step), rel=0.05)


def test_correction_wrong_sign_of_vctrl():
    deviation, vctrl = step_response(200e-12)
    result = measure.correction(deviation, 1.7 - vctrl, 0.85, 200e-12, kvco=300e6)
    assert result["error_ok"] and not result["vctrl_ok"]
    result = measure.correction(deviation, vctrl, 0.85, 200e-12, kvco=-300e6)
    assert not result["vctrl_ok"]


def test_correction_refuses_growing_error():
    deviation, vctrl = step_response(200e-12)
    result = measure.correction(deviation[::-1], vctrl, 0.85, 200e-12, kvco=300e6)
    assert not result["error_ok"]
    result = measure.correction(-deviation, vctrl, 0.85, 200e-12, kvco=300e6)
    assert not result["error_ok"]


def test_correction_refuses_bad_input():
    deviation, vctrl = step_response(200e-12)
    with pytest.raises(measure.LoopError, match="non-zero"):
        measure.correction(deviation, vctrl, 0.85, 0.0, kvco=300e6)
    with pytest.raises(measure.LoopError, match="too few"):
        measure.correction(deviation[:4], vctrl, 0.85, 200e-12, kvco=300e6)


# -----------------------------------------------------------------------------
# Oscillator fit
# -----------------------------------------------------------------------------
def test_control_and_gain_of_known_quadratic():
    vctrl = np.array([0.65, 0.75, 0.85, 0.95, 1.05])
    frequency = 600e6 + 300e6 * (vctrl - 0.6) - 50e6 * (vctrl - 0.6) ** 2
    point = measure.control_for(vctrl, frequency, 666.67e6)
    assert 600e6 + 300e6 * (point - 0.6) - 50e6 * (point - 0.6) ** 2 == pytest.approx(666.67e6)
    assert measure.gain_at(vctrl, frequency, 0.85) == pytest.approx(300e6 - 100e6 * 0.25)


def test_control_refuses_non_monotonic():
    with pytest.raises(measure.LoopError, match="monotonic"):
        measure.control_for([0.6, 0.8, 1.0], [600e6, 650e6, 640e6], 620e6)


@pytest.mark.parametrize("crossings, band", [
    ({3: 0.80, 4: 0.87, 5: 0.95}, 4),
    ({3: 0.95, 4: 0.83, 5: 0.80}, 4),
    ({6: 0.90, 7: 0.70}, 6),
])
def test_nearest_band(crossings, band):
    assert measure.nearest_band(crossings, 0.85) == band


def test_nearest_band_refuses_empty():
    with pytest.raises(measure.LoopError):
        measure.nearest_band({}, 0.85)
