# =============================================================================
# test_phase_spacing.py : phase spacing on phases with known offsets
# =============================================================================
import numpy as np
import pytest

from lumphase import phase_spacing
from lumphase.phase_spacing import SpacingError

PERIOD = 1.25e-9
VDD = 1.8


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def phase_wave(offsets_deg, period=PERIOD, cycles=8, points_per_cycle=200, order=range(8)):
    """Sines for ph0 to ph7, phase k lagging ph0 by 45 k plus its offset."""
    time = np.arange(int(cycles * points_per_cycle) + 1) * period / points_per_cycle
    wave = {"time": time}
    for slot, phase in enumerate(order):
        lag = np.radians(45.0 * phase + offsets_deg[phase])
        wave[f"v(ph{slot})"] = VDD / 2 * (1 + np.sin(2 * np.pi * time / period - lag))
    return wave


def expected_error(offsets_deg):
    steps = [45.0 + offsets_deg[(k + 1) % 8] - offsets_deg[k] for k in range(8)]
    return max(abs(step - 45.0) for step in steps)


def figures_of(wave):
    return phase_spacing.spacing_figures(phase_spacing.phase_edges(wave, VDD / 2))


def write_wave(path, wave):
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_even_phases_read_zero_at_800_mhz():
    figures = figures_of(phase_wave([0.0] * 8))
    assert figures["spacing_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["spacing_freq_mhz"] == pytest.approx(800.0, rel=1e-4)


def offsets_of(steps_deg):
    """Offsets that put pair k (ph[k] to ph[k+1]) at 45 plus steps_deg[k]."""
    assert abs(sum(steps_deg)) < 1e-9
    return list(np.cumsum([0.0] + list(steps_deg[:-1])))


@pytest.mark.parametrize("steps, worst_pair, worst", [
    ([0.3, -0.8, 2.6, -2.1, 0.4, -0.6, 0.3, -0.1], 2, 2.6),
    ([0.1, 0.3, -0.2, 0.5, -0.4, 0.2, 1.9, -2.4], 7, 2.4),
    ([-1.5, 0.2, -0.3, 0.4, -0.3, -0.2, 0.4, 1.3], 0, 1.5),
])
def test_known_offsets_read_the_known_worst(steps, worst_pair, worst):
    offsets = offsets_of(steps)
    assert expected_error(offsets) == pytest.approx(worst)
    figures = figures_of(phase_wave(offsets))
    assert figures["spacing_error_deg"] == pytest.approx(worst, abs=0.01)
    assert figures["spacing_worst_pair"] == worst_pair


@pytest.mark.parametrize("first, second", [(2.0, 1.2), (1.2, 2.0), (-2.0, 1.2), (1.2, -2.0)])
def test_the_larger_of_two_pairs_in_either_order(first, second):
    rest = -(first + second) / 4
    steps = [rest, first, 0.0, rest, rest, second, 0.0, rest]
    figures = figures_of(phase_wave(offsets_of(steps)))
    assert figures["spacing_error_deg"] == pytest.approx(2.0, abs=0.01)
    assert figures["spacing_worst_pair"] == (1 if abs(first) > abs(second) else 5)


def test_reversed_set_reads_315_and_fails_the_row():
    period, means, _, _ = phase_spacing.spacings(
        phase_spacing.phase_edges(phase_wave([0.0] * 8, order=[0, 7, 6, 5, 4, 3, 2, 1]), VDD / 2))
    assert means == pytest.approx([315.0] * 8, abs=0.01)
    figures = figures_of(phase_wave([0.0] * 8, order=[0, 7, 6, 5, 4, 3, 2, 1]))
    assert figures["spacing_error_deg"] == pytest.approx(270.0, abs=0.01)
    assert period == pytest.approx(PERIOD, rel=1e-4)


def test_mode_3_node_order_is_not_phase_order():
    # n0 to n7 in node order step 135 degrees in Mode-3, which is no spacing of 45
    figures = figures_of(phase_wave([0.0] * 8, order=[(3 * k) % 8 for k in range(8)]))
    assert figures["spacing_error_deg"] > 40


# -----------------------------------------------------------------------------
# Period
# -----------------------------------------------------------------------------
def test_frequency_follows_the_period():
    assert figures_of(phase_wave([0.0] * 8, period=2 * PERIOD))["spacing_freq_mhz"] == \
        pytest.approx(400.0, rel=1e-4)


def test_one_phase_at_twice_the_period_fails():
    wave = phase_wave([0.0] * 8, cycles=10)
    slow = phase_wave([0.0] * 8, period=2 * PERIOD, cycles=5)
    wave["v(ph4)"] = slow["v(ph4)"]
    with pytest.raises(SpacingError, match="ph4"):
        figures_of(wave)


def test_offsets_taken_at_twice_the_period_read_wrong_by_half():
    # edges placed 45 degrees apart of 2.5 ns in a ring running at 1.25 ns
    time = np.arange(0, 10e-9, 5e-12)
    wave = {"time": time}
    for phase in range(8):
        lag = phase * 2 * PERIOD / 8
        wave[f"v(ph{phase})"] = VDD / 2 * (1 + np.sin(2 * np.pi * (time - lag) / PERIOD))
    figures = figures_of(wave)
    assert figures["spacing_freq_mhz"] == pytest.approx(800.0, rel=1e-4)
    assert figures["spacing_error_deg"] > 40


# -----------------------------------------------------------------------------
# Missing or garbled phases
# -----------------------------------------------------------------------------
def test_missing_phase_fails():
    wave = phase_wave([0.0] * 8)
    del wave["v(ph5)"]
    with pytest.raises(SpacingError, match="ph5"):
        figures_of(wave)


def test_stuck_phase_fails():
    wave = phase_wave([0.0] * 8)
    wave["v(ph2)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(SpacingError, match="ph2"):
        figures_of(wave)


def test_phase_with_a_glitch_fails():
    wave = phase_wave([0.0] * 8)
    time = wave["time"]
    glitch = (time > 3.30e-9) & (time < 3.36e-9)
    wave["v(ph6)"] = np.where(glitch, VDD - wave["v(ph6)"], wave["v(ph6)"])
    with pytest.raises(SpacingError, match="ph6"):
        figures_of(wave)


def test_phase_with_a_nan_fails():
    wave = phase_wave([0.0] * 8)
    wave["v(ph1)"][40] = np.nan
    with pytest.raises(SpacingError, match="ph1"):
        figures_of(wave)


def test_too_few_cycles_fail():
    with pytest.raises(SpacingError, match="rising edges"):
        figures_of(phase_wave([0.0] * 8, cycles=3))


def test_drifting_spacing_fails():
    wave = phase_wave([0.0] * 8, cycles=10)
    time = wave["time"]
    drift = np.radians(45.0 * 3 + 12.0 * time / time[-1])
    wave["v(ph3)"] = VDD / 2 * (1 + np.sin(2 * np.pi * time / PERIOD - drift))
    with pytest.raises(SpacingError, match="not steady"):
        figures_of(wave)


def test_slow_settling_fails():
    # pair 3 to 4 settles from 46.5 degrees with a 20 ns time constant
    wave = phase_wave([0.0] * 8, cycles=12)
    time = wave["time"]
    lag = np.radians(45.0 * 4 - 1.5 * np.exp(-time / 20e-9))
    for phase in range(4, 8):
        wave[f"v(ph{phase})"] = VDD / 2 * (1 + np.sin(2 * np.pi * time / PERIOD
                                                      - lag - np.radians(45.0 * (phase - 4))))
    with pytest.raises(SpacingError, match="drifts"):
        figures_of(wave)


def test_bad_threshold_fails():
    with pytest.raises(SpacingError):
        phase_spacing.phase_edges(phase_wave([0.0] * 8), float("nan"))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def test_main_prints_the_figures(tmp_path, capsys, monkeypatch):
    offsets = [0.0, 0.3, -0.5, 2.1, 0.0, 0.4, -0.2, 0.1]
    wave = phase_wave(offsets)
    wave["v(vdd)"] = np.full_like(wave["time"], VDD)
    write_wave(tmp_path / "spacing.dat", wave)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert phase_spacing.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["spacing_error_deg"]) == pytest.approx(2.6, abs=0.01)
    assert float(printed["spacing_freq_mhz"]) == pytest.approx(800.0, rel=1e-4)


def test_main_fails_without_a_figure_on_a_garbled_file(tmp_path, capsys):
    wave = phase_wave([0.0] * 8)
    wave["v(ph7)"] = np.zeros_like(wave["time"])
    write_wave(tmp_path / "spacing.dat", wave)
    assert phase_spacing.main([str(tmp_path / "spacing.dat")]) == 1
    assert "spacing_error_deg" not in capsys.readouterr().out


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert phase_spacing.main([str(tmp_path / "nothing.dat")]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_a_supply(tmp_path, capsys, monkeypatch):
    write_wave(tmp_path / "spacing.dat", phase_wave([0.0] * 8))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert phase_spacing.main([str(tmp_path / "spacing.dat")]) == 1
    assert capsys.readouterr().out == ""


def test_main_reads_the_last_window_only(tmp_path, capsys, monkeypatch):
    # a settling start that would fail the steadiness check, then 8 steady cycles
    steady = phase_wave([0.0, 0.3, -0.5, 2.1, 0.0, 0.4, -0.2, 0.1], cycles=16)
    time = steady["time"]
    early = time < 8 * PERIOD
    steady["v(ph3)"] = np.where(early, VDD / 2 * (1 + np.sin(2 * np.pi * time / PERIOD
                                - np.radians(135.0 + 12.0 * (1 - time / (8 * PERIOD)) + 2.1))),
                                steady["v(ph3)"])
    write_wave(tmp_path / "spacing.dat", steady)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert phase_spacing.main([str(tmp_path / "spacing.dat")]) == 1
    capsys.readouterr()
    assert phase_spacing.main(["--last", str(7.5 * PERIOD), str(tmp_path / "spacing.dat")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["spacing_error_deg"]) == pytest.approx(2.6, abs=0.01)


def test_main_refuses_a_bad_window(tmp_path, capsys):
    write_wave(tmp_path / "spacing.dat", phase_wave([0.0] * 8))
    assert phase_spacing.main(["--last", "soon", str(tmp_path / "spacing.dat")]) == 2
    assert phase_spacing.main(["--last", "-1", str(tmp_path / "spacing.dat")]) == 1
    assert capsys.readouterr().out == ""


# -----------------------------------------------------------------------------
# Verdict for the deck's stretches
# -----------------------------------------------------------------------------
def ramped_wave(total_drift_deg, cycles=16):
    """Pair 3 to 4 widening linearly by total_drift_deg over the wave."""
    wave = phase_wave([0.0, 0.3, -0.5, 2.1, 0.0, 0.4, -0.2, 0.1], cycles=cycles)
    time = wave["time"]
    for phase in range(4, 8):
        lag = np.radians(45.0 * phase + [0.0, 0.4, -0.2, 0.1][phase - 4]
                         + total_drift_deg * time / time[-1])
        wave[f"v(ph{phase})"] = VDD / 2 * (1 + np.sin(2 * np.pi * time / PERIOD - lag))
    wave["v(vdd)"] = np.full_like(time, VDD)
    return wave


def verdict_of(tmp_path, wave, capsys):
    write_wave(tmp_path / "spacing.dat", wave)
    script = tmp_path / "steady.cmd"
    assert phase_spacing.main(["--verdict", str(script), str(tmp_path / "spacing.dat")]) == 0
    assert capsys.readouterr().out == ""
    lines = script.read_text().splitlines()
    assert lines[0] == "*ng_script"
    assert all("=" not in line and "'" not in line for line in lines[2:])
    return lines[1]


def test_verdict_of_steady_phases_is_one(tmp_path, capsys):
    assert verdict_of(tmp_path, ramped_wave(0.0), capsys) == "let spacing_steady = 1"


@pytest.mark.parametrize("total, steady", [(0.4, True), (0.6, False)])
def test_verdict_and_post_agree_on_either_side_of_the_limit(tmp_path, capsys, total, steady):
    # the halves' means lie half the total ramp apart: 0.2 and 0.3 degrees
    line = verdict_of(tmp_path, ramped_wave(total), capsys)
    assert line == f"let spacing_steady = {int(steady)}"
    assert (phase_spacing.main([str(tmp_path / "spacing.dat")]) == 0) == steady
    printed = capsys.readouterr().out
    if steady:
        drift = dict(row.split(" = ") for row in printed.splitlines())["spacing_drift_deg"]
        assert float(drift) == pytest.approx(total / 2, abs=0.02)


def test_verdict_reads_the_last_window_only(tmp_path, capsys):
    wave = ramped_wave(0.0, cycles=24)
    time = wave["time"]
    early = time < 8 * PERIOD
    wave["v(ph3)"] = np.where(early, VDD / 2 * (1 + np.sin(2 * np.pi * time / PERIOD
                              - np.radians(135.0 + 12.0 * (1 - time / (8 * PERIOD)) + 2.1))),
                              wave["v(ph3)"])
    write_wave(tmp_path / "spacing.dat", wave)
    script = tmp_path / "steady.cmd"
    for last, steady in ((None, 0), (12 * PERIOD, 1)):
        argv = ["--verdict", str(script), str(tmp_path / "spacing.dat")]
        if last is not None:
            argv = ["--last", str(last)] + argv
        assert phase_spacing.main(argv) == 0
        assert script.read_text().splitlines()[1] == f"let spacing_steady = {steady}"


def test_verdict_on_a_missing_file_is_zero(tmp_path, capsys):
    script = tmp_path / "steady.cmd"
    assert phase_spacing.main(["--verdict", str(script), str(tmp_path / "nothing.dat")]) == 0
    assert capsys.readouterr().out == ""
    lines = script.read_text().splitlines()
    assert lines[1] == "let spacing_steady = 0"
    assert lines[2].startswith("echo not steady yet")


def test_verdict_needs_a_script_name(tmp_path, capsys):
    write_wave(tmp_path / "spacing.dat", ramped_wave(0.0))
    assert phase_spacing.main([str(tmp_path / "spacing.dat"), "--verdict"]) == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("settled, steady", [(None, 1), (0.05, 0), (0.1, 1)])
def test_verdict_runs_on_until_the_drift_is_settled(tmp_path, capsys, settled, steady):
    # halves 0.08 degrees apart: steady for the post, not settled to 0.05
    write_wave(tmp_path / "spacing.dat", ramped_wave(0.16))
    script = tmp_path / "steady.cmd"
    argv = ["--verdict", str(script), str(tmp_path / "spacing.dat")]
    if settled is not None:
        argv = ["--settled", str(settled)] + argv
    assert phase_spacing.main(argv) == 0
    assert capsys.readouterr().out == ""
    assert script.read_text().splitlines()[1] == f"let spacing_steady = {steady}"
    assert phase_spacing.main([str(tmp_path / "spacing.dat")]) == 0


@pytest.mark.parametrize("argv", [["--settled", "0.05"], ["--settled", "none", "--verdict", "x"],
                                  ["--settled", "-0.05", "--verdict", "x"]])
def test_settled_needs_a_verdict_and_a_drift(tmp_path, capsys, argv):
    write_wave(tmp_path / "spacing.dat", ramped_wave(0.0))
    assert phase_spacing.main(argv + [str(tmp_path / "spacing.dat")]) == 2
    assert capsys.readouterr().out == ""
