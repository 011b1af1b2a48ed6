# =============================================================================
# test_tuning.py : ring tuning measurements on known signals
# =============================================================================
import numpy as np
import pytest

from lumphase import tuning
from lumphase.tuning import BenchError


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def ring_edges(advance_deg, period=1e-9, cycles=6, start=0.2e-9):
    """Rising edges of eight nodes, node i advanced by advance_deg over node i-1."""
    lag = ((360.0 - advance_deg) % 360.0) / 360.0 * period
    edges = []
    for node in range(8):
        first = start + (node * lag) % period
        edges.append(first + period * np.arange(cycles))
    return edges


def ring_wave(advance_deg, period=1e-9, vdd=1.8, points=4000, length=8e-9):
    time = np.linspace(0, length, points)
    wave = {"time": time}
    for node in range(8):
        phase = np.radians(node * advance_deg)
        wave[f"v(n{node})"] = vdd / 2 * (1 + np.sin(2 * np.pi * time / period + phase))
    return wave


def table_of(ranges):
    return {key: value for band, (low, high) in ranges.items()
            for key, value in (((band, 0.5), low), ((band, 1.2), high))}


# -----------------------------------------------------------------------------
# Mode
# -----------------------------------------------------------------------------
def test_mode3_from_edges():
    mode, spread = tuning.ring_mode(ring_edges(135))
    assert mode == 3
    assert spread < 0.01


@pytest.mark.parametrize("advance, expected", [(90, 2), (45, 1), (180, 4), (225, 5)])
def test_other_modes_are_named(advance, expected):
    assert tuning.ring_mode(ring_edges(advance))[0] == expected


def test_mode_from_sampled_sines():
    wave = ring_wave(135)
    edges = tuning.node_edges(wave, 0.9, 1e-9, 7e-9)
    mode, spread = tuning.ring_mode(edges)
    assert mode == 3
    assert spread < 1.0
    assert tuning.frequency(edges) == pytest.approx(1e9, rel=1e-3)
    assert all(edge.min() >= 1e-9 and edge.max() <= 7e-9 for edge in edges)


def test_static_node_gives_mode_0():
    edges = ring_edges(135)
    edges[5] = np.array([])
    assert tuning.ring_mode(edges) == (0, 0.0)


def test_uneven_steps_show_in_spread():
    edges = ring_edges(135)
    edges[3] = edges[3] + 0.05e-9
    assert tuning.ring_mode(edges)[1] == pytest.approx(18.0, abs=0.1)


def test_wrong_node_count_fails():
    with pytest.raises(BenchError):
        tuning.ring_mode(ring_edges(135)[:7])


def test_missing_node_in_waveform_fails():
    wave = ring_wave(135)
    del wave["v(n6)"]
    with pytest.raises(BenchError, match="n6"):
        tuning.node_edges(wave, 0.9, 0.0)


# -----------------------------------------------------------------------------
# Frequency and band figures
# -----------------------------------------------------------------------------
def test_frequency_of_known_edges():
    assert tuning.frequency(ring_edges(135, period=2e-9, cycles=3)) == pytest.approx(500e6)


def test_frequency_needs_two_edges_on_every_node():
    edges = ring_edges(135, cycles=3)
    edges[4] = edges[4][:1]
    with pytest.raises(BenchError, match="only 1"):
        tuning.frequency(edges)


def test_overlap_in_both_orders():
    assert tuning.overlap_pct((100, 130), (120, 150)) == pytest.approx(100 / 3)
    assert tuning.overlap_pct((120, 150), (100, 130)) == pytest.approx(100 / 3)
    assert tuning.overlap_pct((100, 110), (120, 150)) == pytest.approx(-100.0)


def test_band_figures_pick_the_extremes():
    table = table_of({0: (900, 1200), 1: (820, 1100), 2: (750, 1000)})
    figures = tuning.band_figures(table)
    assert figures["f_low_mhz"] == 750
    assert figures["f_high_mhz"] == 1200
    assert figures["kvco"][1] == pytest.approx(280 / 0.7)
    assert figures["order_ok"] == 1


@pytest.mark.parametrize("ranges, worst", [
    ({0: (900, 1200), 1: (880, 1100), 2: (750, 1000)}, 100 * 120 / 220),
    ({0: (900, 1200), 1: (820, 1100), 2: (780, 1000)}, 100 * 200 / 280),
])
def test_least_overlap_is_found_in_either_pair(ranges, worst):
    assert tuning.band_figures(table_of(ranges))["overlap_pct"] == pytest.approx(worst)


def test_swapped_band_order_is_flagged():
    figures = tuning.band_figures(table_of({0: (750, 1000), 1: (820, 1100), 2: (900, 1200)}))
    assert figures["order_ok"] == 0
    assert figures["f_low_mhz"] == 750
    assert figures["f_high_mhz"] == 1200


def test_incomplete_table_fails():
    table = table_of({0: (900, 1200), 1: (820, 1100)})
    del table[1, 1.2]
    with pytest.raises(BenchError, match="incomplete"):
        tuning.band_figures(table)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------
def test_deck_saves_only_what_it_writes(tmp_path):
    deck, plan = tuning.write_deck(tmp_path, "header.spice", "netlist.spice", 1.8, "tt")
    lines = deck.read_text().splitlines()
    saves = [line.split()[1:] for line in lines if line.startswith("save ")]
    writes = [line.split()[2:] for line in lines if line.startswith("wrdata ")]
    assert saves == writes == [[f"v(n{node})" for node in range(8)] + ["i(vmring)", "i(vmbuf)"]]
    assert lines.index(next(line for line in lines if line.startswith("save "))) < \
        lines.index(next(line for line in lines if line.startswith("tran ")))
    assert f"tran 20p {plan[-1][4]:.6g}" in lines


# -----------------------------------------------------------------------------
# Sweep plan
# -----------------------------------------------------------------------------
def test_window_is_the_ladder_taps_of_the_supply():
    assert tuning.window(1.8) == pytest.approx((0.5, 1.2))
    assert tuning.window(1.71) == pytest.approx((0.475, 1.14))
    assert tuning.window(1.89) == pytest.approx((0.525, 1.26))


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan")])
def test_window_refuses_a_missing_supply(vdd):
    with pytest.raises(BenchError, match="supply"):
        tuning.window(vdd)


def test_plan_visits_every_band_at_both_trip_points_in_time_order():
    plan = tuning.segments("ss", 1.71)
    assert sorted((band, round(vctrl, 6)) for band, vctrl, *_ in plan) == sorted(
        (band, vctrl) for band in range(16) for vctrl in (0.475, 1.14))
    for band, vctrl, start, measure_from, end in plan:
        assert start < measure_from < end
        assert end - measure_from >= 2 * 1.15 * tuning.period_estimate(band, "ss") * 0.99
    starts = [segment[2] for segment in plan]
    assert starts == sorted(starts)
    assert all(a[4] == pytest.approx(b[2]) for a, b in zip(plan, plan[1:]))


def test_slow_corner_gets_longer_windows():
    assert tuning.period_estimate(15, "ss") > tuning.period_estimate(15, "ff") * 1.19
    assert tuning.period_estimate(15, "tt") == pytest.approx(2.5 / 900e6)


def test_pwl_steps():
    text = tuning.pwl([(0, 0), (1e-9, 1), (3e-9, 0)], 1.8)
    assert text == "pwl(0 0 1e-09 0 1.05e-09 1.8 3e-09 1.8 3.05e-09 0)"


def test_report_names_each_trip_point():
    table = {key: value for band, (low, high) in {0: (900, 1200), 1: (820, 1100)}.items()
             for key, value in (((band, 0.475), low), ((band, 1.14), high))}
    modes = {key: (3, 1.0) for key in table}
    supply = {key: (3.0, 0.5) for key in table}
    lines = tuning.report(table, modes, supply)
    assert "window_lo_v = 0.4750" in lines
    assert "window_hi_v = 1.1400" in lines
    assert "f_b00_lo = 900.00" in lines
    assert "f_b00_hi = 1200.00" in lines
    assert "f_b01_lo = 820.00" in lines
    assert "kvco_b01 = 421.05" in lines


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------
def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no such waveform file"):
        tuning.measure(tmp_path, 1.8, tuning.segments())


def test_garbled_waveform_file_fails(tmp_path):
    (tmp_path / "sweep.dat").write_text("time v(n0)\n0 0.1\n1e-9 oops\n")
    with pytest.raises(BenchError, match="not a number"):
        tuning.measure(tmp_path, 1.8, tuning.segments())


def test_waveform_that_stops_early_fails(tmp_path):
    wave = ring_wave(135, length=20e-9, points=20000)
    names = ["time"] + [f"v(n{node})" for node in range(8)] + ["i(vmring)", "i(vmbuf)"]
    wave["i(vmring)"] = wave["i(vmbuf)"] = np.full(wave["time"].size, 1e-3)
    rows = np.column_stack([wave[name] for name in names])
    (tmp_path / "sweep.dat").write_text(" ".join(names) + "\n"
                                        + "\n".join(" ".join(f"{v:.9g}" for v in row) for row in rows))
    with pytest.raises(BenchError, match="band"):
        tuning.measure(tmp_path, 1.8, tuning.segments())


def test_not_run_by_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert tuning.main() == 2
    assert "not run by signoff" in capsys.readouterr().err
