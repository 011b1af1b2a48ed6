# =============================================================================
# test_model_lag.py : ring lag, settled ring sweep and the lag in the loop
# =============================================================================
import copy
import math
from pathlib import Path

import numpy as np
import pytest

from lumphase.corner import BenchError
from lumphase.model import fit, operating, runs
from lumphase.model import params as model_params
from lumphase.model.tables import Tables
from lumphase.model.timedomain import Runs, step_response
from lumphase.model.transfer import Loop, TransferError

CASES = Path(__file__).parent / "cases"
STEP = 35e-9
END = 155e-9


# -----------------------------------------------------------------------------
# Synthetic ring after a vctrl step
# -----------------------------------------------------------------------------
def lagged_phase(time, before, after, tau, step=STEP, delay=0.0, drift=0.0):
    """Cycles of a ring whose frequency moves from before to after with a first-order lag.

    drift adds a start-up rise of that many Hz decaying with 30 ns.
    """
    since = np.maximum(time - step - delay, 0.0)
    start = -drift * (time - 30e-9 * -np.expm1(-time / 30e-9))
    if tau == math.inf:
        return start + before * time + (after - before) * since ** 2 / 2 / 1e-6
    return start + before * time + (after - before) * (since - tau * -np.expm1(-since / tau))


def edge_pairs(before, after, tau, nodes=8, step=STEP, end=END, **options):
    time = np.linspace(0, end, 400001)
    phase = lagged_phase(time, before, after, tau, step, **options)
    pairs = []
    for node in range(nodes):
        shifted = phase - 3 * node / nodes
        counts = np.arange(math.ceil(shifted[0]), math.floor(shifted[-1]) + 1)
        edges = np.interp(counts, shifted, time)
        edges = edges[edges >= step - 20e-9]
        pairs.append(np.column_stack([edges[:-1], edges[1:]]))
    pairs = np.concatenate(pairs)
    return pairs[np.argsort(pairs.sum(axis=1))]


def test_step_lag_on_the_difference_from_a_held_twin():
    stepped = edge_pairs(420e6, 422e6, 12e-9, drift=60e6)
    held = edge_pairs(420e6, 420e6, 12e-9, drift=60e6)
    lag, initial, change = runs.step_lag(stepped, STEP, END, reference=held)
    assert lag == pytest.approx(12e-9, rel=0.05)
    assert initial == pytest.approx(0, abs=2e4)
    assert change == pytest.approx(2e6, rel=0.01)
    with pytest.raises(BenchError, match="did not settle"):
        runs.step_lag(stepped, STEP, END)
    with pytest.raises(BenchError, match="span"):
        runs.step_lag(stepped, STEP, END, reference=held[held[:, 0] > 100e-9])


def node_waves(before, after, tau, points=300001):
    time = np.linspace(0, END, points)
    phase = lagged_phase(time, before, after, tau)
    data = {"time": time}
    for node in range(8):
        data[f"v(n{node})"] = 0.9 + 0.9 * np.tanh(5 * np.sin(2 * np.pi * (phase - 3 * node / 8)))
    return data


@pytest.mark.parametrize("tau", [2e-9, 8e-9, 16e-9])
def test_step_lag_reads_a_known_time_constant(tau):
    lag, initial, final = runs.step_lag(edge_pairs(500e6, 508e6, tau), STEP, END)
    assert lag == pytest.approx(tau, rel=0.05)
    assert initial == pytest.approx(500e6, rel=1e-4)
    assert final == pytest.approx(508e6, rel=2e-4)


def test_step_lag_follows_a_factor_of_two():
    short, _, _ = runs.step_lag(edge_pairs(700e6, 690e6, 5e-9), STEP, END)
    long, _, _ = runs.step_lag(edge_pairs(700e6, 690e6, 10e-9), STEP, END)
    assert long / short == pytest.approx(2, rel=0.05)


def test_step_lag_of_a_falling_step():
    lag, initial, final = runs.step_lag(edge_pairs(700e6, 690e6, 6e-9), STEP, END)
    assert lag == pytest.approx(6e-9, rel=0.05)
    assert final < initial


def test_step_lag_includes_a_dead_time():
    lag, _, _ = runs.step_lag(edge_pairs(500e6, 508e6, 4e-9, delay=3e-9), STEP, END)
    assert lag == pytest.approx(7e-9, rel=0.05)


@pytest.mark.parametrize("tau", [60e-9, math.inf])
def test_step_lag_of_a_step_that_never_settles_fails(tau):
    with pytest.raises(BenchError, match="did not settle"):
        runs.step_lag(edge_pairs(500e6, 508e6, tau), STEP, END)


def test_step_lag_without_a_step_fails():
    with pytest.raises(BenchError, match="scatter"):
        runs.step_lag(edge_pairs(500e6, 500e6, 5e-9), STEP, END)


def test_step_lag_refuses_garbled_periods():
    pairs = edge_pairs(500e6, 508e6, 5e-9)
    with pytest.raises(BenchError):
        runs.step_lag(pairs[:, ::-1], STEP, END)
    with pytest.raises(BenchError):
        runs.step_lag(pairs[:, :1], STEP, END)
    with pytest.raises(BenchError, match="periods before"):
        runs.step_lag(pairs[pairs[:, 0] > STEP - 2e-9], STEP, END)


def test_period_sequence_of_node_waves_reads_the_lag():
    data = node_waves(600e6, 610e6, 7e-9)
    nodes = {name: values for name, values in data.items() if name != "time"}
    periods = runs.period_sequence(data["time"], nodes, 0.9, STEP - 15e-9, END)
    lag, _, _ = runs.step_lag(periods, STEP, END)
    assert lag == pytest.approx(7e-9, rel=0.05)


def test_period_sequence_needs_a_running_ring():
    data = node_waves(600e6, 610e6, 7e-9)
    data["v(n3)"] = np.full_like(data["time"], 0.2)
    with pytest.raises(BenchError, match="did not run"):
        runs.period_sequence(data["time"], {"v(n3)": data["v(n3)"]}, 0.9, 0, END)


# -----------------------------------------------------------------------------
# Lag run lengths
# -----------------------------------------------------------------------------
def test_lag_length_leaves_six_tails_before_the_last_quarter():
    assert runs.lag_length(10e-9, 5e-9) == pytest.approx(55e-9)
    assert runs.lag_length(9e-9, 6e-9) == pytest.approx(60e-9)
    assert runs.lag_length(5e-9, 10e-9) == pytest.approx(90e-9)
    assert runs.lag_length(20e-9, 15e-9) == pytest.approx(runs.LAG_AFTER)


def fake_lag_runs(monkeypatch, taus, hz=700e6):
    """ring_lag on synthetic rings, taus[end](after) giving each end's time constant; returns the runs made."""
    made = []

    def periods(corner, name, header, band, vctrl, after):
        end = "high" if "_high_" in name else "low"
        made.append((end, "held" if name.endswith("_held") else "step", round(after * 1e9)))
        stop = runs.LAG_BEFORE + after
        tau = taus[end](after)
        target = hz * 36 / 35 if name.endswith("_step") else hz
        return edge_pairs(hz, target, tau, step=runs.LAG_BEFORE, end=stop), 1.0

    monkeypatch.setattr(runs, "lag_periods", periods)
    return made


def test_ring_lag_runs_the_high_end_first_and_the_low_end_twice_as_long(monkeypatch):
    made = fake_lag_runs(monkeypatch, {"high": lambda after: 4e-9, "low": lambda after: 10e-9})
    result = runs.ring_lag(type("Corner", (), {"vdd": 1.8})(), "lag", "header", 8, 0.5, 1.2)
    # the high end asks for 40 ns, the low end for 95 ns against its first 80
    assert made == [("high", "step", 60), ("high", "held", 60), ("low", "step", 80), ("low", "held", 80),
                    ("low", "step", 100), ("low", "held", 100)]
    assert result["high_s"] == pytest.approx(4e-9, rel=0.02)
    assert result["low_s"] == pytest.approx(10e-9, rel=0.02)
    assert result["low_tail_s"] == pytest.approx(10e-9, rel=0.05)
    assert (result["high_after_s"], result["low_after_s"]) == pytest.approx((60e-9, 100e-9))
    assert result["seconds"] == pytest.approx(6.0)


def test_ring_lag_runs_the_low_end_at_least_20_ns_after_a_short_high_end(monkeypatch):
    made = fake_lag_runs(monkeypatch, {"high": lambda after: 0.4e-9, "low": lambda after: 0.8e-9}, hz=400e6)
    result = runs.ring_lag(type("Corner", (), {"vdd": 1.8})(), "lag", "header", 8, 0.5, 1.2)
    # the high end asks for 5 ns, and twice that would leave the slow low end too few periods
    assert [(end, after) for end, part, after in made if part == "step"] == [("high", 60), ("low", 20)]
    assert result["low_after_s"] == pytest.approx(runs.LAG_LOW_LEAST)
    assert 0.8e-9 < result["low_s"] < 2e-9


def test_ring_lag_without_the_floor_runs_the_slow_low_end_short_and_fails(monkeypatch):
    fake_lag_runs(monkeypatch, {"high": lambda after: 0.4e-9, "low": lambda after: 0.8e-9}, hz=400e6)
    monkeypatch.setattr(runs, "LAG_LOW_LEAST", 0.0)
    with pytest.raises(BenchError, match="fewer than"):
        runs.ring_lag(type("Corner", (), {"vdd": 1.8})(), "lag", "header", 8, 0.5, 1.2)


def test_ring_lag_goes_to_the_longest_run_where_the_first_did_not_settle(monkeypatch):
    made = fake_lag_runs(monkeypatch, {"high": lambda after: 20e-9, "low": lambda after: 20e-9})
    result = runs.ring_lag(type("Corner", (), {"vdd": 1.8})(), "lag", "header", 8, 0.5, 1.2)
    assert [after for _, part, after in made if part == "step"] == [60, 120, 120]
    assert result["high_s"] == pytest.approx(20e-9, rel=0.03)


def test_ring_lag_fails_where_the_longest_run_does_not_settle(monkeypatch):
    fake_lag_runs(monkeypatch, {"high": lambda after: 40e-9, "low": lambda after: 40e-9})
    with pytest.raises(BenchError, match="did not settle"):
        runs.ring_lag(type("Corner", (), {"vdd": 1.8})(), "lag", "header", 8, 0.5, 1.2)


# -----------------------------------------------------------------------------
# Settled sweep plan and its checks
# -----------------------------------------------------------------------------
def guess(band, vctrl):
    return 1.6e-9


def test_lag_line_interpolates_clamps_and_extends_below():
    lag = runs.lag_line([10e-9, 5e-9], [0.5, 1.2], [6e-9, 4e-9])
    assert lag(0.85) == pytest.approx((7.5e-9, 5e-9))
    assert lag(1.35) == pytest.approx((5e-9, 4e-9))
    assert lag(0.36) == pytest.approx((11e-9, 6.4e-9))
    assert runs.lag_line([10e-9, 5e-9], [0.5, 1.2], below=False)(0.36) == pytest.approx((10e-9, 10e-9))
    assert runs.lag_line([10e-9, 5e-9], [0.5, 1.2], scale=1.5)(1.2) == pytest.approx((7.5e-9, 7.5e-9))
    with pytest.raises(BenchError):
        runs.lag_line([-1e-9, 5e-9], [0.5, 1.2])
    with pytest.raises(BenchError):
        runs.lag_line([10e-9, 5e-9], [1.2, 0.5])


def test_ring_settle_of_a_first_order_step():
    # a first-order step of share s is within RING_SETTLED after tau ln(s / RING_SETTLED)
    lag = runs.lag_line([8e-9, 8e-9], [0.5, 1.2])
    share = runs.RING_RELATIVE_GAIN * 0.15
    wait = runs.ring_settle(lag, 0.5, 0.65)
    assert wait == pytest.approx(8e-9 * math.log(share / runs.RING_SETTLED))
    assert runs.ring_settle(lag, None, 0.5) == pytest.approx(8e-9 * math.log(runs.RING_START_SHARE
                                                                              / runs.RING_SETTLED))
    assert runs.ring_settle(lag, 0.5, 0.5 + 0.5 * runs.RING_SETTLED) == 0.0


def test_ring_settle_takes_the_longer_end_of_a_step():
    lag = runs.lag_line([10e-9, 5e-9], [0.5, 1.2], [6e-9, 3e-9])
    assert runs.ring_settle(lag, 0.5, 0.7) == runs.ring_settle(runs.lag_line([10e-9, 10e-9], [0.5, 1.2],
                                                                             [6e-9, 6e-9]), 0.5, 0.7)
    with pytest.raises(BenchError):
        runs.ring_settle(lambda v: (0.0, 1e-9), 0.5, 0.7)


def test_ring_plan_waits_in_proportion_to_the_lag():
    points = [(0, 0.5), (15, 0.5), (0, 0.7)]
    short = runs.ring_plan(points, guess, runs.lag_line([5e-9, 5e-9], [0.5, 1.2]))
    long = runs.ring_plan(points, guess, runs.lag_line([10e-9, 10e-9], [0.5, 1.2]))
    fixed = runs.RING_BAND_SETTLE + runs.RING_SETTLE_PERIODS * 1.6e-9
    wait = [(row[3] - row[2] - fixed) for row in (short[0], short[2], long[0], long[2])]
    assert wait[2] == pytest.approx(2 * wait[0])
    assert wait[3] == pytest.approx(2 * wait[1])
    assert wait[1] == pytest.approx(5e-9 * math.log(runs.RING_RELATIVE_GAIN * 0.2 / runs.RING_SETTLED))
    assert short[1][3] - short[1][2] == pytest.approx(fixed)


def test_ring_plan_refuses_a_falling_step():
    lag = runs.lag_line([5e-9, 5e-9], [0.5, 1.2])
    with pytest.raises(BenchError, match="falls"):
        runs.ring_plan([(0, 1.2), (0, 0.35)], guess, lag)


def test_repeated_points_pass_within_half_a_percent_and_fail_beyond():
    reads = [((0, 0.5), 500e6), ((15, 0.5), 300e6), ((0, 0.5), 501e6)]
    table, worst = runs.repeated_points(reads)
    assert worst == pytest.approx(0.2)
    assert table[(0, 0.5)] == 501e6
    with pytest.raises(BenchError, match="had not settled"):
        runs.repeated_points([((0, 0.5), 500e6), ((0, 0.5), 503e6)])
    with pytest.raises(BenchError, match="had not settled"):
        runs.repeated_points([((0, 0.5), 503e6), ((0, 0.5), 500e6)])


def test_ring_fall_of_rows_and_of_sweep_reads():
    grid = [0.35, 0.5, 0.7]
    rising = np.array([[500e6, 510e6, 540e6], [300e6, 306e6, 320e6]])
    assert fit.ring_fall(rising, grid) == 0.0
    slight = rising.copy()
    slight[1, 1] = 300e6 * 0.997
    assert fit.ring_fall(slight, grid) == pytest.approx(0.3)
    falling = rising.copy()
    falling[0, 0] = 520e6
    with pytest.raises(fit.FitError, match="band 0 falls"):
        fit.ring_fall(falling, grid)
    reads = {(0, 0.5): 510e6, (0, 0.35): 520e6, (15, 0.5): 306e6}
    with pytest.raises(fit.FitError, match="band 0 falls"):
        fit.ring_fall(reads, None)
    reads[(0, 0.35)] = 500e6
    assert fit.ring_fall(reads, None) == 0.0


# -----------------------------------------------------------------------------
# The lag in the parameter set, the transfer function and the sampled loop
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def corner_set():
    """The typical fitted set with its measured lag taken out, so that each test sets its own."""
    params = model_params.load(CASES / "model_tt_027C_1v80.json")
    params["ring"].pop("lag_s", None)
    params["ring"].pop("lag_vctrl_v", None)
    return params


def with_lag(params, low, high, volts=(0.5, 1.2)):
    changed = copy.deepcopy(params)
    changed["ring"]["lag_s"] = [low, high]
    changed["ring"]["lag_vctrl_v"] = list(volts)
    return changed


def test_tables_interpolate_and_clamp_the_lag(corner_set):
    tables = Tables(with_lag(corner_set, 10e-9, 4e-9))
    assert tables.lag(0.85) == pytest.approx(7e-9)
    assert tables.lag(0.3) == pytest.approx(10e-9)
    assert tables.lag(1.4) == pytest.approx(4e-9)
    assert Tables(corner_set).lag(0.85) == 0.0


def test_params_refuse_a_half_or_garbled_lag(corner_set):
    changed = copy.deepcopy(corner_set)
    changed["ring"]["lag_s"] = [1e-9, 2e-9]
    with pytest.raises(model_params.ParamsError):
        model_params.check(changed)
    with pytest.raises(model_params.ParamsError):
        model_params.check(with_lag(corner_set, 1e-9, 2e-9, volts=(1.2, 0.5)))
    with pytest.raises(model_params.ParamsError):
        model_params.check(with_lag(corner_set, -1e-9, 2e-9))


@pytest.mark.parametrize("tau", [2e-9, 10e-9])
def test_lag_takes_atan_of_the_phase_margin(tau):
    plain = Loop(76e-6, 250e6, 13.33, 8.8e3, 40e-12, 2e-12, 50e6)
    lagged = Loop(76e-6, 250e6, 13.33, 8.8e3, 40e-12, 2e-12, 50e6, lag_s=tau)
    crossing = lagged.unity_gain_hz()
    expected = math.degrees(math.atan(2 * math.pi * crossing * tau))
    assert plain.phase_margin_deg() - lagged.phase_margin_deg() == pytest.approx(expected, abs=0.5)
    assert expected > 0.5


def test_loop_at_takes_the_lag_at_its_vctrl(corner_set):
    tables = Tables(with_lag(corner_set, 10e-9, 4e-9))
    assert Loop.at(tables, 6, 0.85, 1, 13.33).lag == pytest.approx(7e-9)
    with pytest.raises(TransferError):
        Loop(76e-6, 250e6, 13.33, 8.8e3, 40e-12, 2e-12, 50e6, lag_s=-1e-9)


def test_lagged_ring_integral_matches_a_numerical_one(corner_set):
    runs_ = Runs(with_lag(corner_set, 8e-9, 8e-9), 13, 1, 3, 6, 0.84, 1964)
    runs_._tau = np.array([8e-9])
    runs_._ring_freq_work = np.array([600e6])
    terms = (610e6, 2e14, -3e6)
    span = 7e-9
    frequency, gained = runs_._lagged(terms, np.array([span]))
    step = span / 200000
    value, total = 600e6, 0.0
    for index in range(200000):
        moment = (index + 0.5) * step
        target = terms[0] + terms[1] * moment + terms[2] * math.exp(-moment / runs_._series())
        change = (target - value) / 8e-9 * step
        total += (value + change / 2) * step
        value += change
    assert frequency[0] == pytest.approx(value, rel=1e-6)
    assert gained[0] == pytest.approx(total, rel=1e-6)


def channel(params):
    tables = Tables(params)
    ratio = 13 + 1 / 3
    band = operating.band_for(tables, ratio)
    vctrl = operating.vctrl_for(tables, band, ratio / tables.reference_period, window=False)
    return band, vctrl, operating.pump_for(tables, band, ratio), operating.ideal_word(tables, ratio)


def test_a_vanishing_lag_gives_the_unlagged_loop(corner_set):
    band, vctrl, icp, word = channel(corner_set)
    plain = step_response(corner_set, 13, 1, 3, band, vctrl, word, 200e-12, cycles=15, icp=icp)
    lagged = step_response(with_lag(corner_set, 1e-15, 1e-15), 13, 1, 3, band, vctrl, word, 200e-12,
                           cycles=15, icp=icp)
    assert lagged == pytest.approx(plain, abs=1e-15)


def test_a_ten_ns_lag_changes_the_step_response(corner_set):
    band, vctrl, icp, word = channel(corner_set)
    plain = step_response(corner_set, 13, 1, 3, band, vctrl, word, 200e-12, cycles=15, icp=icp)
    lagged = step_response(with_lag(corner_set, 10e-9, 10e-9), 13, 1, 3, band, vctrl, word, 200e-12,
                           cycles=15, icp=icp)
    rms = np.sqrt(np.mean((lagged - plain) ** 2) / np.mean(plain ** 2))
    assert 0.05 < rms < 0.3
    assert lagged[0] == pytest.approx(plain[0], abs=1e-12)


# -----------------------------------------------------------------------------
# The bench's sweep order and lag figures
# -----------------------------------------------------------------------------
def test_ring_points_ascend_and_repeat_the_chosen_levels():
    from lumphase.model import bench

    points = bench.ring_points(bench.RING_GRID, bench.WINDOW_ENDS, bench.RING_EDGE_BANDS, bench.RING_CHECK,
                               bench.RING_REPEAT)
    volts = [vctrl for _, vctrl in points]
    assert volts == sorted(volts)
    for vctrl in bench.RING_GRID:
        level = [band for band, value in points if value == vctrl]
        expected = set(range(16)) if vctrl in bench.WINDOW_ENDS else set(bench.RING_EDGE_BANDS)
        if vctrl == bench.RING_CHECK[1]:
            expected.add(bench.RING_CHECK[0])
        assert set(level) == expected
        assert (level[0] == level[-1] and len(level) == len(expected) + 1) == (vctrl in bench.RING_REPEAT)
    for before, after in zip(points, points[1:]):
        assert before[0] == after[0] or before[1] == after[1]
    lag = runs.lag_line([10e-9, 5e-9], [0.5, 1.2], [6e-9, 4e-9])
    runs.ring_plan(points, runs.period_table({(0, 0.35): 1.2e-9, (15, 0.35): 3.1e-9, (0, 1.35): 0.8e-9,
                                              (15, 1.35): 1.8e-9}), lag)


def test_ring_points_of_the_temperature_ends():
    from lumphase.model import bench

    points = bench.ring_points((0.5, 0.85, 1.2), (), (0, 15), repeat=(1.2,))
    assert points == [(0, 0.5), (15, 0.5), (15, 0.85), (0, 0.85), (0, 1.2), (15, 1.2), (0, 1.2)]


def test_lag_figures_take_the_larger_end_or_say_there_is_none(corner_set):
    from lumphase.model import bench

    assert bench.lag_figures(with_lag(corner_set, 4e-9, 9e-9)) == pytest.approx(
        {"vctrl_lag_low_ns": 4, "vctrl_lag_high_ns": 9, "vctrl_lag_ns": 9})
    assert bench.lag_figures(with_lag(corner_set, 9e-9, 4e-9))["vctrl_lag_ns"] == pytest.approx(9)
    assert bench.lag_figures(corner_set) == {"vctrl_lag_absent": 1}
