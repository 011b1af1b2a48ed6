# =============================================================================
# test_model_fit.py : fit equations and block-run measures of the model bench
# =============================================================================
import numpy as np
import pytest

from lumphase.corner import BenchError, Corner
from lumphase.model import fit, runs

GRID = (0.35, 0.5, 0.7, 0.85, 1.0, 1.2, 1.35)
ENDS = (0.5, 1.2)


# -----------------------------------------------------------------------------
# Ring
# -----------------------------------------------------------------------------
def bank_ring(v, band, scale=1.0):
    """A ring whose period is linear in a bank weight that bends with band and v."""
    weight = (band / 15) ** 1.1 * (1 + 0.05 * (v - 0.85))
    weight = weight / (1 + 0.05 * (v - 0.85))
    return scale / (1e-9 * (1 - 0.4 * v) + weight * 1.2e-9 * (1 - 0.35 * v))


def ring_table(scale=1.0):
    table = {(band, v): bank_ring(v, band, scale) for band in range(16) for v in ENDS}
    table.update({(band, v): bank_ring(v, band, scale) for band in (0, 15) for v in GRID})
    return table


def test_ring_rows_reproduce_a_bank_ring():
    rows = fit.ring_rows(ring_table(), GRID, ENDS)
    for band in (3, 8, 12):
        for index, v in enumerate(GRID):
            assert rows[band, index] == pytest.approx(bank_ring(v, band), rel=1e-9)


def test_ring_rows_follow_a_factor_of_two():
    single = fit.ring_rows(ring_table(), GRID, ENDS)
    double = fit.ring_rows(ring_table(2.0), GRID, ENDS)
    assert np.allclose(double / single, 2.0)


def test_ring_check_reports_a_point_off_the_rows():
    rows = fit.ring_rows(ring_table(), GRID, ENDS)
    measured = bank_ring(0.85, 8) * 1.03
    assert fit.ring_check(rows, {(8, 0.85): measured}, np.array(GRID)) == pytest.approx(100 * (1 - 1 / 1.03), rel=1e-6)


def test_ring_missing_point_fails():
    table = ring_table()
    del table[(15, 0.7)]
    with pytest.raises(fit.FitError):
        fit.ring_rows(table, GRID, ENDS)


def test_ring_band_order_swapped_fails():
    table = {(band, v): value for (band, v), value in ring_table().items()}
    table[(0, 0.5)], table[(15, 0.5)] = table[(15, 0.5)], table[(0, 0.5)]
    with pytest.raises(fit.FitError):
        fit.ring_rows(table, GRID, ENDS)


def test_temperature_rows_take_the_measured_ratio():
    corner = ring_table()
    rows = fit.ring_rows(corner, GRID, ENDS)
    corner[(8, 0.85)] = bank_ring(0.85, 8)
    other = {(band, v): 0.9 * corner[(band, v)] for band in (0, 8, 15) for v in (0.5, 0.85, 1.2)}
    hot = fit.temperature_rows(rows, GRID, ENDS, corner, other)
    assert np.allclose(hot / rows, 0.9)


def test_temperature_rows_need_three_volts():
    corner = ring_table()
    rows = fit.ring_rows(corner, GRID, ENDS)
    other = {(band, v): corner[(band, v)] for band in (0, 15) for v in ENDS}
    with pytest.raises(fit.FitError):
        fit.temperature_rows(rows, GRID, ENDS, corner, other)


# -----------------------------------------------------------------------------
# DTC
# -----------------------------------------------------------------------------
def dtc_delay(code, lsb=12e-12, bend=-0.007e-12):
    low = code & 31
    cross = low ** 2 - sum(4 ** bit for bit in range(5) if (low >> bit) & 1)
    return 2.5e-9 + lsb * code + bend * cross


CODES = [0, 1, 2, 4, 8, 16, 31, 32, 64, 128, 3, 15, 100, 255]


def test_dtc_table_is_exact_on_its_own_form():
    table, miss = fit.dtc_table(CODES, [dtc_delay(code) for code in CODES])
    assert table == pytest.approx([dtc_delay(code) for code in range(256)], abs=1e-16)
    assert miss < 1e-15


def test_dtc_table_reports_a_check_code_off_by_one_lsb():
    delays = [dtc_delay(code) + (12e-12 if code == 100 else 0) for code in CODES]
    _, miss = fit.dtc_table(CODES, delays)
    assert miss == pytest.approx(12e-12, rel=1e-6)


def test_dtc_linearity_of_a_known_bow():
    code = np.arange(256)
    table = 2e-9 + 12e-12 * (code + 0.5 * (1 - (2 * code / 255 - 1) ** 2))
    lsb, inl = fit.dtc_linearity(table)
    assert lsb == pytest.approx(12e-12)
    assert inl == pytest.approx(0.5, rel=1e-3)
    lsb, _ = fit.dtc_linearity(2 * table)
    assert lsb == pytest.approx(24e-12)


def test_dtc_missing_code_fails():
    codes = [code for code in CODES if code != 16]
    with pytest.raises(fit.FitError):
        fit.dtc_table(codes, [dtc_delay(code) for code in codes])


def test_dtc_swapped_sign_fails():
    with pytest.raises(fit.FitError):
        fit.dtc_table(CODES, [-dtc_delay(code) for code in CODES])


def test_dtc_at_temperature_maps_the_ends():
    table, _ = fit.dtc_table(CODES, [dtc_delay(code) for code in CODES])
    hot = fit.dtc_at_temperature(table, (table[0], table[-1]), (2.2e-9, 2.2e-9 + 2 * (table[-1] - table[0])))
    assert hot[0] == pytest.approx(2.2e-9)
    assert fit.dtc_linearity(hot)[0] == pytest.approx(2 * fit.dtc_linearity(table)[0])
    with pytest.raises(fit.FitError):
        fit.dtc_at_temperature(table, (table[0], table[-1]), (3e-9, 2e-9))


# -----------------------------------------------------------------------------
# Arbiter
# -----------------------------------------------------------------------------
def test_arbiter_spread_takes_the_deviation_or_a_third_of_the_worst():
    samples = [1e-12, -1e-12, 1e-12, -1e-12, 1e-12, -1e-12]
    sigma, deviation, worst = fit.arbiter_spread(0.0, samples)
    assert deviation == pytest.approx(np.std(samples, ddof=1))
    assert sigma == pytest.approx(deviation)
    spread = [0.0] * 19 + [12e-12]
    for order in (spread, spread[::-1]):
        sigma, _, worst = fit.arbiter_spread(0.0, order)
        assert worst == pytest.approx(12e-12)
        assert sigma == pytest.approx(4e-12)


def test_arbiter_spread_refuses_garbage():
    with pytest.raises(fit.FitError):
        fit.arbiter_spread(0.0, [1e-12])
    with pytest.raises(fit.FitError):
        fit.arbiter_spread(0.0, [1e-12, float("nan")])


def test_sign_threshold_between_the_last_zero_and_the_first_one():
    errors = np.array([0, 1, -1, 2, -2, 3, -3]) * 1e-12
    signs = (errors > 1.5e-12).astype(int)
    threshold, wrong = runs.sign_threshold(errors, signs)
    assert threshold == pytest.approx(1.5e-12)
    assert wrong == 0


def test_sign_threshold_counts_a_sign_on_the_wrong_side():
    errors = np.array([0, 1, -1, 2, -2, 3, -3]) * 1e-12
    signs = np.array([1, 1, 0, 1, 1, 1, 0])
    threshold, wrong = runs.sign_threshold(errors, signs)
    assert threshold == pytest.approx(-1.5e-12)
    assert wrong == 2


def test_sign_threshold_of_a_swapped_sign_fails():
    errors = np.array([0, 1, -1, 2, -2]) * 1e-12
    with pytest.raises(BenchError):
        runs.sign_threshold(errors, np.ones(5, dtype=int))


def test_internal_offset_cancels_an_input_skew():
    rise = np.array([-60, -50, -40, -30, -20]) * 1e-12
    signs = (rise > -45e-12).astype(int)
    up = (np.zeros(5), np.full(5, 400e-12))
    down = (rise, np.full(5, 510e-12))
    offset, wrong = runs.internal_offset(signs, up, down)
    assert offset == pytest.approx(-45e-12 - 110e-12)
    assert wrong == 0
    skewed = (up[0] + 20e-12, up[1] + 20e-12)
    moved = (down[0] + 20e-12, down[1] + 20e-12)
    assert runs.internal_offset(signs, skewed, moved)[0] == pytest.approx(offset)
    late = (down[0], down[1] + 10e-12)
    assert runs.internal_offset(signs, up, late)[0] == pytest.approx(offset - 10e-12)


# -----------------------------------------------------------------------------
# Arbiter trim
# -----------------------------------------------------------------------------
def trim_shifts(step=1.5e-12, bend=0.0):
    """Shifts of the curve codes for a trim of the given step, bent at the ends by bend."""
    def shift(code):
        return step * (code - 64) + bend * ((code - 64) / 64) ** 3
    return {code: shift(code) for code in (0, 32, 64, 96, 127)}


def test_trim_fit_of_a_straight_curve():
    step, low, high = fit.trim_fit(trim_shifts())
    assert step == pytest.approx(1.5e-12)
    assert low == pytest.approx(-96e-12)
    assert high == pytest.approx(94.5e-12)


def test_trim_fit_sees_a_doubled_step():
    assert fit.trim_fit(trim_shifts(3e-12))[0] == pytest.approx(2 * fit.trim_fit(trim_shifts())[0])


def test_trim_fit_refuses_a_reversed_or_incomplete_curve():
    reversed_curve = {code: -value for code, value in trim_shifts().items()}
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.trim_fit(reversed_curve)
    crossed = trim_shifts()
    crossed[32], crossed[96] = crossed[96], crossed[32]
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.trim_fit(crossed)
    missing = trim_shifts()
    del missing[127]
    with pytest.raises(fit.FitError, match="lacks codes"):
        fit.trim_fit(missing)


def test_centring_code_cancels_the_offset_either_way():
    shifts = trim_shifts()
    assert fit.centring_code(15e-12, shifts) == 54
    assert fit.centring_code(-15e-12, shifts) == 74
    assert fit.centring_code(0.0, shifts) == 64
    assert fit.centring_code(500e-12, shifts) == 0
    with pytest.raises(fit.FitError):
        fit.centring_code(float("nan"), shifts)


def test_trim_shift_follows_a_bent_curve():
    shifts = trim_shifts(bend=-20e-12)
    assert fit.trim_shift(shifts, 0) == pytest.approx(-96e-12 + 20e-12)
    assert fit.trim_shift(shifts, 48) == pytest.approx(0.5 * shifts[32])


def test_trim_margin_inside_outside_and_on_either_side():
    assert fit.trim_margin(30e-12, -96e-12, 60e-12) == pytest.approx(66e-12)
    assert fit.trim_margin(-30e-12, -96e-12, 60e-12) == pytest.approx(30e-12)
    assert fit.trim_margin(-70e-12, -96e-12, 60e-12) == pytest.approx(-10e-12)
    assert fit.trim_margin(100e-12, -96e-12, 60e-12) == pytest.approx(-4e-12)
    with pytest.raises(fit.FitError):
        fit.trim_margin(0.0, 10e-12, 60e-12)


def test_sign_bracket_of_a_known_sweep():
    errors = np.array([0, 6, -6, 15, -15, 30, -30]) * 1e-12
    signs = (errors > 10e-12).astype(int)
    threshold, half, wrong = runs.sign_bracket(errors, signs)
    assert threshold == pytest.approx(10.5e-12)
    assert half == pytest.approx(4.5e-12)
    assert wrong == 0
    with pytest.raises(BenchError, match="reversed"):
        runs.sign_bracket(errors, 1 - signs)


def test_lead_signs_of_a_centred_and_an_offset_arbiter():
    errors = np.array([0, 3, -3, 6, -6, 12, -12]) * 1e-12
    assert runs.lead_signs(errors, (errors > 0).astype(int)) == (1, 0)
    assert runs.lead_signs(errors, (errors > 8e-12).astype(int)) == (0, 0)
    assert runs.lead_signs(errors, (errors > -8e-12).astype(int)) == (1, 1)
    with pytest.raises(BenchError):
        runs.lead_signs(np.array([0, 3, -3]) * 1e-12, np.array([1, 1, 0]))


def test_trim_pwl_drives_each_bit_of_each_cycle():
    edges = np.array([10e-9, 15e-9, 20e-9])
    codes = [64, 63, 64]
    top = runs.trim_pwl(codes, edges, 1.8, 6).split()
    low = runs.trim_pwl(codes, edges, 1.8, 0).split()
    assert float(top[1]) == 1.8 and float(low[1]) == 0.0
    moments = [float(word) for word in top[2::2]]
    assert moments[0] == pytest.approx(15e-9 - runs.TRIM_LEAD)
    assert [float(word) for word in top[3::2]] == [1.8, 0.0, 0.0, 1.8]
    assert [float(word) for word in low[3::2]] == [0.0, 1.8, 1.8, 0.0]


def test_fine_errors_span_the_bracket():
    errors = runs.fine_errors(10e-12, 4e-12)
    assert min(errors) == pytest.approx(6e-12)
    assert max(errors) == pytest.approx(14e-12)
    assert len(set(np.round(np.array(errors) * 1e15))) == len(errors)


def test_pulse_edges_of_known_pulses():
    time = np.linspace(0, 40e-9, 40001)
    values = np.where(((time > 10.2e-9) & (time < 10.6e-9)) | ((time > 30.1e-9) & (time < 30.4e-9)), 1.8, 0.0)
    rise, fall = runs.pulse_edges(time, values, 0.9, np.array([10e-9, 30e-9]), 20e-9)
    assert rise == pytest.approx([10.2e-9, 30.1e-9], abs=2e-12)
    assert fall - rise == pytest.approx([0.4e-9, 0.3e-9], abs=3e-12)
    with pytest.raises(BenchError):
        runs.pulse_edges(time, values, 0.9, np.array([20e-9]), 20e-9)


# -----------------------------------------------------------------------------
# Filter, sweeps and noise
# -----------------------------------------------------------------------------
def filter_voltages(r, c1, c2, frequency=1e6):
    s = 2j * np.pi * frequency
    admittance = s * c2 + 1 / (r + 1 / (s * c1))
    v = 1 / admittance
    return v, v / (1 + s * r * c1)


def test_filter_elements_of_a_known_filter():
    assert runs.filter_elements(*filter_voltages(8.8e3, 40e-12, 2e-12)) == pytest.approx((8.8e3, 40e-12, 2e-12))
    assert runs.filter_elements(*filter_voltages(17.6e3, 40e-12, 4e-12)) == pytest.approx((17.6e3, 40e-12, 4e-12))


def test_filter_of_a_swapped_sign_fails():
    v, vz = filter_voltages(8.8e3, 40e-12, 2e-12)
    with pytest.raises(BenchError):
        runs.filter_elements(-v, -vz)


def test_read_sweep_refuses_garbled_lines(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep i(vout)\n0.35 5e-05\n0.45 abc\n")
    with pytest.raises(BenchError):
        runs.read_sweep(path)
    path.write_text("v-sweep i(vout)\n0.35 5e-05 1\n0.45 5e-05 1\n")
    with pytest.raises(BenchError):
        runs.read_sweep(path)
    with pytest.raises(BenchError):
        runs.read_sweep(tmp_path / "missing.txt")


def test_echo_values_need_exactly_one_numeric_line():
    assert runs.echo_values("filter_v = 1.5 -2e-3\n", "filter_v", 2) == [1.5, -2e-3]
    with pytest.raises(BenchError):
        runs.echo_values("", "filter_v", 2)
    with pytest.raises(BenchError):
        runs.echo_values("filter_v = 1.5 nope\n", "filter_v", 2)


def test_bias_frequency_noise_takes_the_mean_of_both_lines():
    frequency = np.array([1e3, 1e6])
    _, density = fit.bias_frequency_noise(frequency, [1e-12, 1e-14], [3e-12, 3e-14], 200e6)
    assert density == pytest.approx([200e6 ** 2 * 2e-12, 200e6 ** 2 * 2e-14])
    _, double = fit.bias_frequency_noise(frequency, [1e-12, 1e-14], [3e-12, 3e-14], 400e6)
    assert double == pytest.approx(4 * density)
    with pytest.raises(fit.FitError):
        fit.bias_frequency_noise(frequency, [1e-12], [3e-12, 3e-14], 200e6)


# -----------------------------------------------------------------------------
# Ring waveform and corner variants
# -----------------------------------------------------------------------------
def ring_wave(frequency, nodes=8, length=20e-9, points=20000):
    time = np.linspace(0, length, points)
    data = {"time": time}
    for node in range(nodes):
        phase = 2 * np.pi * (frequency * time - 3 * node / 8)
        data[f"v(n{node})"] = 0.9 + 0.9 * np.tanh(5 * np.sin(phase))
    return data


def test_node_frequency_of_known_waves():
    assert runs.node_frequency(ring_wave(700e6), 0.9, 2e-9, 18e-9) == pytest.approx(700e6, rel=2e-4)
    assert runs.node_frequency(ring_wave(350e6), 0.9, 2e-9, 18e-9) == pytest.approx(350e6, rel=2e-4)


def test_node_frequency_needs_every_node():
    data = ring_wave(700e6, nodes=7)
    with pytest.raises(BenchError):
        runs.node_frequency(data, 0.9, 2e-9, 18e-9)
    with pytest.raises(BenchError):
        runs.node_frequency(ring_wave(700e6), 0.9, 2e-9, 2.5e-9)


def test_header_variant_changes_temperature_and_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring a b\n.ends\n")
    corner = Corner("nokit", header, netlist, tmp_path / "run", 1.8)
    text = runs.header_variant(corner, "hot", temp=125).read_text()
    assert ".temp 125\n" in text and "MC_MM_SWITCH=0" in text
    text = runs.header_variant(corner, "s07", seed=7).read_text()
    assert "MC_MM_SWITCH=1" in text and "seed=7 " in text and ".temp 27\n" in text
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(BenchError):
        runs.header_variant(corner, "hot", temp=125)


def test_arbiter_sample_reads_raw_offset_centre_and_residual(monkeypatch):
    from lumphase.model import bench

    shifts = trim_shifts()
    offset, reference, raw_true = 5e-12, {"offset": -150e-12, "threshold": 2e-12, "skew": 0.0}, 20e-12
    errors = np.array([0, 6, -6, 15, -15, 30, -30, 50, -50]) * 1e-12

    def internal(code):
        return reference["offset"] + raw_true - offset + fit.trim_shift(shifts, code)

    def coarse(*args, **kwargs):
        # the coarse sweep reads the threshold 4 ps off, as its spacing allows
        return {"offset": internal(64) + 4e-12, "threshold": 25e-12, "half": 7.5e-12, "skew": 0.0,
                "errors": errors, "signs": (errors > 22e-12).astype(int), "wrong": 0, "seconds": 1.0}

    def centred(corner, name, header, vctrl, icp, code, expected, half):
        assert half > 7.5e-12
        return {"offset": internal(code), "wrong": 0, "seconds": 1.0}

    monkeypatch.setattr(runs, "header_variant", lambda *args, **kwargs: "header")
    monkeypatch.setattr(runs, "arbiter_run", coarse)
    monkeypatch.setattr(runs, "centred_run", centred)
    sample = bench.arbiter_sample(None, 3, 0.85, 1, offset, reference, shifts, -96e-12, 94.5e-12)
    assert sample["raw"] == pytest.approx(raw_true)
    assert sample["code"] == 51
    assert sample["residual"] == pytest.approx(0.5e-12)
    assert sample["margin"] == pytest.approx(76e-12)
    assert (sample["ref_leads"], sample["fb_leads"]) == (0, 0)
