# =============================================================================
# test_loop.py : plumbing of the loop bench command
# =============================================================================
import shutil
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from lumphase import channel as channels
from lumphase.corner import BenchError, Corner, compile_verilog
from lumphase.waves import WaveError
from lumphase.loop import bench, fits, plan, settle, xtor


def test_channel_sequence_residues_follow_codes():
    word = 2000                                  # G = 125.0
    ratios, codes, residues = channels.channel_sequence(word, 9)
    assert ratios == [13, 13, 14, 13, 13, 14, 13, 13, 14]
    assert codes[:3] == [125, 83, 42]
    # code G * (1 - r): the full code serves residue 0, two thirds serve 1/3
    assert residues[:3] == [0, 1, 2]


def test_xtor_reference_edges_place_lead_step_and_first():
    divider = [19.5e-9, 39.0e-9, 58.5e-9]
    edges = xtor.xtor_reference_edges(divider, locked=4.0e-9, first=2.6e-9, lead=2,
                                      cycles=3, step=200e-12, period=20e-9)
    assert edges.size == 5
    assert edges[2] == pytest.approx(54.7e-9)
    assert edges[1] == pytest.approx(34.5e-9)
    # the step delays the edges from the lead on, not before
    assert np.diff(edges)[1:] == pytest.approx([20.2e-9, 20e-9, 20e-9])
    # edge 0 follows its own divider edge, not the reference grid
    assert edges[0] == pytest.approx(16.9e-9)


def test_xtor_reference_edges_step_sign():
    divider = [19.5e-9, 39.0e-9, 58.5e-9]
    late = xtor.xtor_reference_edges(divider, 4.0e-9, 2.6e-9, 2, 2, 200e-12, 20e-9)
    early = xtor.xtor_reference_edges(divider, 4.0e-9, 2.6e-9, 2, 2, -200e-12, 20e-9)
    assert late[2] - early[2] == pytest.approx(400e-12)
    assert late[1] == pytest.approx(early[1])


def test_xtor_reference_edges_refuse_bad_input():
    with pytest.raises(BenchError, match="cannot place a lead"):
        xtor.xtor_reference_edges([19.5e-9, 39.0e-9], 4.0e-9, 2.6e-9, 2, 3, 200e-12, 20e-9)
    with pytest.raises(BenchError, match="too near"):
        xtor.xtor_reference_edges([19.5e-9, 39.0e-9, 58.5e-9], 4.0e-9, -8e-9, 2, 3, 200e-12, 20e-9)


def test_code_zero_delay_from_lowest_code():
    settle = {"offsets": {0: 4.10e-9, 1: 3.60e-9, 2: 3.10e-9},
              "by_residue": {0: -3e-12, 1: -4e-12, 2: -10e-12}}
    codes, residues = [123, 82, 41, 123], [0, 1, 2, 0]
    delay = xtor.code_zero_delay(settle, codes, residues, 12e-12)
    assert delay == pytest.approx(3.11e-9 - 41 * 12e-12)
    with pytest.raises(BenchError, match="code-0 delay"):
        xtor.code_zero_delay(settle, [], [], 12e-12)


def test_fitted_table_follows_points():
    vctrl = np.array([0.65, 0.75, 0.85, 0.95, 1.05])
    frequency = 600e6 + 280e6 * (vctrl - 0.65)
    grid, table = settle.fitted_table(np.polyfit(vctrl, frequency, 3))
    assert grid[0] < 0.5 and grid[-1] > 1.2
    assert np.diff(grid) == pytest.approx(0.01)
    assert np.interp(0.85, grid, table) == pytest.approx(656e6, rel=1e-6)
    bowed = np.polyfit(vctrl, 600e6 + 280e6 * (vctrl - 0.65) - 300e6 * (vctrl - 0.85) ** 2, 3)
    grid, table = settle.fitted_table(bowed)
    assert np.interp(0.853, grid, table) == pytest.approx(np.polyval(bowed, 0.853), rel=2e-5)


def test_ring_result_crossing_and_gain_of_the_curve():
    channel = channels.Channel.parse("13+1/3")
    curve = np.array([0.0, -300e6, 580e6, 400e6])     # f = 400 MHz + 580 v - 300 v^2
    ring = fits.ring_result(6, [0.65, 1.05], [1, 2], curve, channel, 0.85, 1.0, 5)
    assert np.polyval(curve, ring["point"]) == pytest.approx(channel.target, rel=1e-9)
    assert ring["kvco"] == pytest.approx(580e6 - 600e6 * ring["point"], rel=1e-9)
    assert ring["kvco"] > 0 and 0.5 < ring["point"] < 0.9
    with pytest.raises(BenchError, match="does not reach"):
        fits.ring_result(6, [0.65, 1.05], [1, 2], curve, channels.Channel.parse("20+1/3"), 0.85, 1.0, 5)


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_main_refuses_missing_block(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text(".subckt bias vdd vss en_n ib_v2i ib_dtc ib_cp\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main([]) == 1
    assert "block v2i is not in the netlist" in capsys.readouterr().err
    assert bench.main(["--stand-in", "ring", "--stand-in", "mmd"]) == 1
    assert "no stand-in for mmd" in capsys.readouterr().err


@pytest.mark.parametrize("text, target, window, cycles", [
    ("13+1/3", 666.667e6, 30, 45),
    ("10+2/3", 533.333e6, 30, 45),
    ("14+1/50", 701e6, 100, 115),
    ("12+0/1", 600e6, 30, 45),
])
def test_channel_window_holds_whole_fraction_periods(text, target, window, cycles):
    channel = channels.Channel.parse(text)
    assert channel.target == pytest.approx(target, rel=1e-6)
    assert plan.settle_window(channel) == window
    assert window % (2 * channel.frac_den) == 0
    assert plan.settle_cycles(channel) == cycles


@pytest.mark.parametrize("text, says", [
    ("13 1/3", "form"),
    ("", "form"),
    ("13+3/3", "proper"),
    ("7+1/3", "outside"),
    ("31+1/2", "outside"),
])
def test_channel_refuses_garbled_or_unreachable(text, says):
    with pytest.raises(BenchError, match=says):
        channels.Channel.parse(text)


def test_channel_sequence_of_another_channel():
    channel = channels.Channel.parse("10+2/3")
    ratios, _, residues = channels.channel_sequence(2448, 6, channel)   # G = 153.0
    assert sorted(ratios[:3]) == [10, 11, 11]
    assert sum(ratios[:6]) == 64
    assert sorted(residues[:3]) == [0, 1, 2]


def test_time_limit_gives_fifty_points_a_cycle():
    channel = channels.Channel.parse("13+1/3")
    assert plan.time_limit(channel) == pytest.approx(30e-12, rel=1e-6)
    assert plan.time_limit(channels.Channel.parse("10+2/3")) > plan.time_limit(channel)


def test_mmd_state_taken_with_input_high():
    period = 1.5e-9
    time = np.arange(0, 60e-9, 10e-12)
    clock = np.where((time % period) < period / 2, 1.8, 0.0)
    fb = np.where((time % (13 * period)) < 6 * period, 1.8, 0.0)
    data = {"time": time, "clk": clock, "fb": fb, "xmmd.xc0.tog1": time * 1e9,
            "xmmd.p0": np.full_like(time, 1.8), "xmmd.xc0.xmt1.msky130#body": time}
    data.update({f"xmmd.n{k}": np.zeros_like(time) for k in range(10)})
    edges = np.arange(0, 60e-9, period)
    out = np.arange(0, 60e-9, 13 * period)
    state = channels.mmd_state(data, edges, out, period)
    moment = edges[np.searchsorted(edges, out[-2]) + 2] + period / 4
    assert state["xtop.xmmd.xc0.tog1"] == pytest.approx(moment * 1e9, abs=0.02)
    assert state["xtop.xmmd.p0"] == 1.8
    assert not any("#" in name for name in state)
    with pytest.raises(BenchError, match="mmd nodes"):
        channels.mmd_state({"time": time, "clk": clock, "fb": fb}, edges, out, period)


def test_loop_lsb_is_the_chord_over_the_codes_in_use():
    codes = [0, 64, 128, 192, 255]
    straight = [3.0e-9 + code * 12e-12 for code in codes]
    assert fits.loop_lsb(codes, straight, 1.5e-9) == pytest.approx(12e-12)
    # a bow that slows the top codes leaves the chord to G = 125 nearly alone
    bowed = [3.0e-9, 3.768e-9, 4.536e-9, 5.504e-9, 6.58e-9]
    lsb = fits.loop_lsb(codes, bowed, 1.5e-9)
    assert lsb == pytest.approx(12e-12, rel=0.01)
    assert (bowed[-1] - bowed[0]) / 255 > 1.1 * lsb
    # a longer period needs more codes, so a smaller share of the bow
    assert fits.loop_lsb(codes, bowed, 2.0e-9) > lsb


@pytest.mark.parametrize("codes, delays, says", [
    ([0, 64, 128], [3e-9, 3.7e-9, 3.6e-9], "rise"),
    ([32, 64, 128], [3e-9, 3.7e-9, 4.4e-9], "rise"),
    ([0, 64, 128], [3e-9, 3.4e-9, 3.8e-9], "less than"),
])
def test_loop_lsb_refuses_bad_tables(codes, delays, says):
    with pytest.raises(BenchError, match=says):
        fits.loop_lsb(codes, delays, 1.5e-9)


def test_handover_round_trip(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* nokit\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    corner = Corner("nokit_027C_1v80", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8)
    settle = {"word": 2000, "vctrl": 0.91, "vz": 0.909, "error": -3e-12,
              "by_residue": {0: -1e-12, 1: -4e-12, 2: -5e-12}, "offsets": {0: 4.1e-9, 1: 3.6e-9, 2: 3.1e-9},
              "settled": np.bool_(True), "gain": np.float64(125.0)}
    snapshot = {"state": {"xtop.n0": 1.8}, "every": {"xtop.n0": 1.8, "xtop.xbias.a": 0.7},
                "first": 19.5e-9, "second": 39e-9, "frequency": 666.7e6}
    dtc = {"offset": 3e-9, "lsb": 12e-12, "codes": np.array([0, 32]), "delays": np.array([3e-9, 3.4e-9])}
    bench.save_handover(corner, channels.Channel.parse("10+2/3"), 12, settle, snapshot, dtc, 2.4e8, 3)
    seen = {}

    def fake_xtor(corner_, channel, band, settle_, snapshot_, dtc_, kvco, stand_ins, reltol, name, lead):
        seen.update(corner=corner_, channel=channel.name, band=band, settle=settle_, reltol=reltol, name=name,
                    lead=lead, every=snapshot_["every"])
        nodes = {"compared": 2, "carried": [("xtop.xbias.a", 4e-3)], "before": 4e-3, "after": 2e-5,
                 "worst": "xtop.n0"}
        return {"edges_ok": False, "count_ok": False, "count_mean": 10.67, "seconds": 1.0, "points": 10,
                "lead_cycles": lead, "nodes": nodes, "probe_seconds": 3.0}

    monkeypatch.setattr(bench, "xtor_run", fake_xtor)
    assert bench.main(["--repeat-xtor", str(tmp_path), "--xtor-reltol", "1e-4"]) == 0
    assert seen["channel"] == "10+2/3" and seen["band"] == 12 and seen["reltol"] == 1e-4
    assert seen["settle"]["offsets"][2] == 3.1e-9
    assert seen["lead"] == 3 and seen["every"]["xtop.xbias.a"] == 0.7
    out = capsys.readouterr().out
    assert "xtor_reltol = 0.0001" in out and "xtor_lead_cycles = 3" in out
    assert "xtor_node_diff_mv = 0.02" in out and "xtor_node_diff_before_mv = 4" in out

    # a relative folder, as make loop-reltol gives it, must reach the header from inside the folder
    monkeypatch.chdir(tmp_path.parent)
    assert bench.main(["--repeat-xtor", tmp_path.name]) == 0
    assert seen["corner"].header.is_absolute() and seen["corner"].directory == tmp_path


def test_repeat_refuses_missing_or_garbled_handover(tmp_path, capsys):
    assert bench.main(["--repeat-xtor", str(tmp_path)]) == 1
    assert "no transistor run to repeat" in capsys.readouterr().err
    (tmp_path / "handover.json").write_text('{"corner": "x"}')
    assert bench.main(["--repeat-xtor", str(tmp_path)]) == 1
    assert "not a hand-over record" in capsys.readouterr().err
    assert bench.main(["--repeat-xtor", str(tmp_path), "--xtor-reltol", "1e-2"]) == 1
    assert "at most" in capsys.readouterr().err


def test_steady_frequency_known_answer_and_no_edges():
    time = np.linspace(0, 100e-9, 100001)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    assert abs(xtor.steady_frequency({"time": time, "clk": clock}, "clk", 0.9, 50e-9, "ring") - 1e9) < 1e6
    doubled = 0.9 + 0.9 * np.sin(2 * np.pi * 2e9 * time)
    assert abs(xtor.steady_frequency({"time": time, "clk": doubled}, "clk", 0.9, 50e-9, "ring") - 2e9) < 2e6
    with pytest.raises(BenchError, match="0 edges"):
        xtor.steady_frequency({"time": time, "clk": 0 * clock}, "clk", 0.9, 50e-9, "ring")


@pytest.mark.parametrize("name, environment, temp", [
    ("ss_n40C_1v71", {}, -40.0), ("ff_125C_1v89", {}, 125.0), ("tt_027C_1v80", {}, 27.0),
    ("ss_n40C_1v71", {"SIGNOFF_TEMP": "125"}, 125.0),
])
def test_corner_temperature_from_signoff_or_the_name(tmp_path, name, environment, temp):
    (tmp_path / "header.spice").write_text("* nokit\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    corner = Corner(name, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8)
    assert bench.corner_temperature(corner, environment) == temp


def test_corner_temperature_refuses_an_unknown_name(tmp_path):
    (tmp_path / "header.spice").write_text("* nokit\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    corner = Corner("unnamed", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8)
    with pytest.raises(BenchError, match="no temperature"):
        bench.corner_temperature(corner, {})


def test_snapshot_predicts_the_next_divider_edges(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* nokit\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    corner = Corner("nokit_027C_1v80", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8)
    channel = channels.Channel.parse("13+1/3")
    frequency = 0.999 * channel.target
    seen = {}

    def fake_top(corner_, name, band, vctrl, channel_, mmd, stop, begin, vectors, stand_ins=(), **options):
        seen.update(stop=stop, begin=begin, running=options.get("running", False))
        time = np.arange(begin, stop, 2e-12)
        clock = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)
        edge = 85.0e-9
        fb = np.where((time > edge) & (time < edge + 5e-9), 1.8, 0.0)
        return 1.0, {"time": time, "xtop.clk": clock, "xtop.fb": fb, "xtop.n0": clock}

    monkeypatch.setattr(xtor, "open_top", fake_top)
    snapshot = xtor.snapshot_run(corner, 6, 0.9, channel, {})
    assert seen["begin"] < plan.SNAPSHOT_FROM < seen["stop"] < plan.SNAPSHOT_FROM + 1.1 * 13 / channel.target
    assert snapshot["frequency"] == pytest.approx(frequency, rel=1e-5)
    period = 13 / frequency
    assert snapshot["first"] == pytest.approx(period - 300e-12, abs=3e-12)
    assert snapshot["second"] - snapshot["first"] == pytest.approx(period, rel=1e-5)
    assert snapshot["state"]["xtop.n0"] == pytest.approx(0.9 + 0.9 * np.sin(2 * np.pi * frequency * 85.3e-9),
                                                         abs=0.05)
    assert snapshot["state"]["xtop.fb"] == 1.8 and snapshot["nodes"] == 3
    assert not seen["running"]

    # no divider edge after SNAPSHOT_FROM
    monkeypatch.setattr(xtor, "open_top", lambda *args, **options: (1.0, dict(
        fake_top(*args, **options)[1], **{"xtop.fb": np.zeros_like(fake_top(*args, **options)[1]["time"])})))
    with pytest.raises(BenchError, match="0 divider"):
        xtor.snapshot_run(corner, 6, 0.9, channel, {})


def running_top(frequency, edge, seen):
    def fake_top(corner_, name, band, vctrl, channel_, initial, stop, begin, vectors, stand_ins=(), **options):
        seen.update(stop=stop, begin=begin, initial=initial, running=options.get("running", False))
        time = np.arange(begin, stop, 2e-12)
        clock = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)
        fb = np.where((time > edge) & (time < edge + 5e-9), 1.8, 0.0)
        return 1.0, {"time": time, "xtop.clk": clock, "xtop.fb": fb, "xtop.n0": time * 1e9}
    return fake_top


def snapshot_corner(tmp_path):
    (tmp_path / "header.spice").write_text("* nokit\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return Corner("nokit_027C_1v80", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8)


def test_snapshot_from_a_running_top_takes_the_state_ahead_of_a_measured_edge(monkeypatch, tmp_path):
    corner, channel = snapshot_corner(tmp_path), channels.Channel.parse("13+1/3")
    frequency, seen = 0.999 * channel.target, {}
    monkeypatch.setattr(xtor, "open_top", running_top(frequency, 52.0e-9, seen))
    snapshot = xtor.snapshot_run(corner, 6, 0.9, channel, {"xtop.xmmd.a": 0.1}, running={"xtop.n0": 1.2},
                                 lead=7e-9)
    assert seen["running"] and seen["initial"] == {"xtop.n0": 1.2}
    assert seen["begin"] < plan.SNAPSHOT_RELAX < seen["stop"] < plan.SNAPSHOT_RELAX + 1.1 * 13 / channel.target
    assert snapshot["first"] == pytest.approx(7e-9, abs=3e-12)
    assert snapshot["second"] - snapshot["first"] == pytest.approx(13 / frequency, rel=1e-5)
    assert snapshot["state"]["xtop.n0"] == pytest.approx(45.0, abs=0.003)


def test_snapshot_lead_falls_back_to_the_next_edge(monkeypatch, tmp_path):
    # the measured edge lies less than the lead after the settled time
    corner, channel = snapshot_corner(tmp_path), channels.Channel.parse("13+1/3")
    frequency, seen = 0.999 * channel.target, {}
    edge = plan.SNAPSHOT_RELAX + 3e-9
    monkeypatch.setattr(xtor, "open_top", running_top(frequency, edge, seen))
    snapshot = xtor.snapshot_run(corner, 6, 0.9, channel, {}, running={"xtop.n0": 1.2}, lead=7e-9)
    assert snapshot["first"] == pytest.approx(7e-9, abs=3e-12)
    assert snapshot["state"]["xtop.n0"] == pytest.approx((edge + 13 / frequency - 7e-9) * 1e9, abs=0.003)


def test_final_state_reads_the_last_row(tmp_path):
    path = tmp_path / "top_state.txt"
    path.write_text(" time xtop.n0 xtop.xmmd.q vdd#branch vctrl\n"
                    " 1e-9 0.1 0.2 -1e-3 0.8\n 2e-9 1.7 0.3 -2e-3 0.8\n")
    assert xtor.final_state(path) == {"xtop.n0": 1.7, "xtop.xmmd.q": 0.3}


@pytest.mark.parametrize("text, message", [
    (" time xtop.n0\n 1e-9 0.1\n 2e-9\n", "columns"),
    (" time xtop.n0\n 1e-9 0.1\n 2e-9 nan0\n", "not a number"),
    (" time vctrl\n 1e-9 0.1\n 2e-9 0.2\n", "no node"),
    (" xtop.n0\n 0.1\n 0.2\n", "named columns"),
])
def test_final_state_refuses_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "top_state.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        xtor.final_state(path)


def test_final_state_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError):
        xtor.final_state(tmp_path / "none.txt")


def test_band_guess_reads_the_period_line():
    # periods 1.0 and 2.5 ns over bands 0 to 15, target period 1.5 ns
    assert fits.band_guess(0, 15, 1e9, 0.4e9, 1 / 1.5e-9) == 5
    # clamped inside the interval
    assert fits.band_guess(4, 6, 1e9, 0.4e9, 2e9) == 5
    assert fits.band_guess(4, 6, 1e9, 0.4e9, 0.1e9) == 5


@pytest.mark.parametrize("load", [0.0, 0.04, -0.03])
@pytest.mark.parametrize("target", [440e6, 666.667e6, 1000e6])
def test_ring_band_search_finds_the_bisection_bracket(monkeypatch, tmp_path, target, load):
    """The guided search ends on the same pair of bands as bisection, in fewer ring runs."""
    def ring(band, vctrl):
        period = 0.96e-9 + band * 0.088e-9 + load * 1e-9 * (band / 15) ** 2
        return (1 + 0.6 * (vctrl - plan.PRESET)) / period

    calls = []
    monkeypatch.setattr(fits, "ring_point", lambda corner_, band, vctrl: calls.append(band) or ring(band, vctrl))
    monkeypatch.setattr(fits, "top_frequency", lambda corner_, band, vctrl, channel_, mmd, state=False, period=None,
                        matched=False:
                        (ring(band, vctrl), {"xtop.n0": 0.5}) if state else ring(band, vctrl))
    channel = SimpleNamespace(target=target)
    result = fits.fit_ring(None, channel, {}, keep_state=True)
    assert result["top_state"] == {"xtop.n0": 0.5}
    assert result["top_frequency"] == pytest.approx(ring(result["band"], result["crossing"]))

    above = [band for band in range(16) if ring(band, plan.PRESET) > target]
    low, high = max(above), max(above) + 1
    assert result["band"] in (low, high)
    searched = len(set(calls) & set(range(16)))
    assert searched <= 4
    assert fits.fit_ring(None, channel, {})["band"] == result["band"]


def first_order_phase(tau, moment=38e-9, before=650e6, after=665e6, stop=88e-9, drift=0.0):
    """Time and cycle count of a ring whose frequency moves from before to after with time constant tau,
    on a straight drift of drift Hz/s."""
    time = np.arange(0, stop, 1e-12)
    frequency = np.where(time < moment, before, after - (after - before) * np.exp(-(time - moment) / tau))
    frequency = frequency + drift * (time - moment)
    return time, np.cumsum(frequency) * 1e-12


def first_order_edges(tau, **options):
    time, phase = first_order_phase(tau, **options)
    return time[np.nonzero(np.diff(np.floor(phase)) > 0)[0]]


@pytest.mark.parametrize("tau", [2e-9, 7.5e-9, 12.2e-9])
def test_step_lag_known_answer(tau):
    lag, before, after = fits.step_lag(first_order_edges(tau), 38e-9)
    assert lag == pytest.approx(tau, abs=0.6e-9)
    assert before == pytest.approx(650e6, rel=1e-3)
    assert after == pytest.approx(665e6, rel=2e-3)
    # the ring alone still drifts by about 0.1 MHz/ns when it is stepped
    lag, before, after = fits.step_lag(first_order_edges(tau, drift=0.15e6 / 1e-9), 38e-9)
    assert lag == pytest.approx(tau, abs=0.6e-9)
    assert after - before == pytest.approx(15e6, rel=0.02)
    # a falling step has the same lag
    lag, before, after = fits.step_lag(first_order_edges(tau, before=665e6, after=650e6), 38e-9)
    assert lag == pytest.approx(tau, abs=0.6e-9) and after < before


def test_step_lag_refuses_no_step_or_too_few_edges():
    with pytest.raises(BenchError, match="did not follow"):
        fits.step_lag(first_order_edges(5e-9, after=650e6), 38e-9)
    with pytest.raises(BenchError, match="do not span"):
        fits.step_lag(first_order_edges(5e-9)[:10], 38e-9)


def test_lag_run_steps_about_the_crossing(monkeypatch):
    seen = {}

    def fake_deck(corner, name, band, control, stop):
        seen.update(control=control, stop=stop)
        time, phase = first_order_phase(8e-9, moment=plan.LAG_AT, stop=stop)
        return {"time": time, "clk": 0.9 - 0.9 * np.cos(2 * np.pi * phase)}, 2.0

    class Ring:
        vdd = 1.8

    monkeypatch.setattr(fits, "ring_deck", fake_deck)
    lag = fits.lag_run(Ring(), 4, 0.79, 1 / 666.67e6)
    assert lag["lag"] == pytest.approx(8e-9, abs=0.5e-9)
    assert lag["kvco"] == pytest.approx(15e6 / plan.LAG_STEP, rel=0.02)
    assert lag["vctrl"] == pytest.approx((0.775, 0.805))
    assert seen["control"].startswith("pwl(0 0.7750 ") and seen["control"].endswith(" 0.8050)")
    assert seen["stop"] == pytest.approx(plan.LAG_AT + plan.LAG_AFTER)


def test_lag_moment_keeps_the_default_and_moves_later_for_slow_rings():
    assert plan.lag_moment(1 / channels.DEFAULT_CHANNEL.target) == pytest.approx(plan.LAG_AT)
    assert plan.lag_moment(1 / 701e6) == pytest.approx(plan.LAG_AT)
    assert plan.lag_moment(1 / 533.33e6) == pytest.approx(plan.RING_MEASURE_FROM + 10 / 533.33e6)
    assert plan.lag_moment(1 / 500e6) > plan.lag_moment(1 / 533.33e6) > plan.LAG_AT
    # an extracted ring at 0.45 of 666.67 MHz
    assert plan.lag_moment(1 / 300e6) == pytest.approx(plan.RING_MEASURE_FROM + 10 / 300e6)
    with pytest.raises(ValueError):
        plan.lag_moment(0.0)


def test_lag_run_of_a_slow_ring_has_whole_cycles_ahead_of_the_step(monkeypatch):
    # the lag run of 533.33 MHz at typical: a ring at 528 MHz, drifting by
    # 0.1 MHz/ns, whose first edge after 38 ns comes at 39 ns, so seven whole
    # periods end by 54 ns
    seen = {}

    def fake_deck(corner, name, band, control, stop):
        seen.update(control=control, stop=stop)
        step = float(control.split()[2]) + plan.LAG_EDGE / 2
        time, phase = first_order_phase(8e-9, moment=step, before=528e6, after=542e6, stop=stop,
                                         drift=0.1e6 / 1e-9)
        phase = phase + 0.66
        return {"time": time, "clk": 0.9 - 0.9 * np.cos(2 * np.pi * phase)}, 2.0

    class Ring:
        vdd = 1.8

    monkeypatch.setattr(fits, "ring_deck", fake_deck)
    lag = fits.lag_run(Ring(), 10, 0.82, 1 / 533.33e6)
    assert lag["lag"] == pytest.approx(8e-9, abs=0.5e-9)
    assert seen["stop"] == pytest.approx(plan.lag_moment(1 / 533.33e6) + plan.LAG_AFTER)
    with pytest.raises(BenchError, match="too few ring cycles"):
        fits.lag_run(Ring(), 10, 0.82, 1 / 666.67e6)


@pytest.mark.parametrize("lag, lead", [(0.0, 2), (7.5e-9, 2), (8e-9, 2), (8.1e-9, 3), (21e-9, 6)])
def test_lead_in_holds_five_lags(lag, lead):
    assert plan.lead_cycles(lag) == lead
    assert lead * plan.REFERENCE_PERIOD >= plan.LEAD_LAGS * lag


def test_lead_in_refuses_a_garbled_lag():
    with pytest.raises(ValueError):
        plan.lead_cycles(-1e-9)
    with pytest.raises(ValueError):
        plan.lead_cycles(float("nan"))


def test_read_length_from_the_measured_period():
    assert plan.read_length(38e-9, 1.5e-9, 6, 200e-9) == pytest.approx(47e-9)
    assert plan.read_length(38e-9, 3.3e-9, 6, 200e-9) == pytest.approx(57.8e-9)
    assert plan.read_length(38e-9, 50e-9, 6, 200e-9) == pytest.approx(200e-9)
    with pytest.raises(ValueError):
        plan.read_length(38e-9, 0.0, 6, 200e-9)


def clock_of(frequency, stop, step=2e-12):
    time = np.arange(0, stop, step)
    return {"time": time, "clk": 0.9 - 0.9 * np.cos(2 * np.pi * frequency * time)}


@pytest.mark.parametrize("frequency, reruns", [(666.67e6, 0), (540e6, 0), (300e6, 1)])
def test_ring_point_reads_a_slow_ring_over_a_longer_run(monkeypatch, frequency, reruns):
    stops = []

    def fake_deck(corner, name, band, control, stop):
        stops.append(stop)
        return clock_of(frequency, stop), 1.0

    monkeypatch.setattr(fits, "ring_deck", fake_deck)
    assert fits.ring_point(SimpleNamespace(vdd=1.8), 6, 0.85) == pytest.approx(frequency, rel=1e-4)
    assert len(stops) == 1 + reruns and stops[0] == plan.RING_RUN
    if reruns:
        assert stops[1] == pytest.approx(plan.RING_MEASURE_FROM + plan.RING_READ_CYCLES / frequency, rel=1e-3)


def test_ring_point_fails_on_a_ring_that_does_not_run(monkeypatch):
    monkeypatch.setattr(fits, "ring_deck", lambda corner, name, band, control, stop:
                        ({"time": np.linspace(0, stop, 1000), "clk": np.zeros(1000)}, 1.0))
    with pytest.raises(WaveError, match="no rising edge"):
        fits.ring_point(SimpleNamespace(vdd=1.8), 6, 0.85)


def test_top_run_holds_its_read_cycles(monkeypatch, tmp_path):
    corner, channel, seen = snapshot_corner(tmp_path), channels.Channel.parse("13+1/3"), []

    def fake_top(corner_, name, band, vctrl, channel_, initial, stop, begin, vectors, **options):
        seen.append(stop)
        data = clock_of(500e6, stop)
        return 1.0, {"time": data["time"], "xtop.clk": data["clk"]}

    monkeypatch.setattr(xtor, "open_top", fake_top)
    assert xtor.top_frequency(corner, 6, 0.85, channel, {}, period=1.5e-9) == pytest.approx(500e6, rel=1e-4)
    assert seen[-1] == plan.TOP_RUN
    xtor.top_frequency(corner, 6, 0.85, channel, {}, period=2e-9)
    assert seen[-1] == pytest.approx(plan.TOP_MEASURE_FROM + plan.TOP_READ_CYCLES * 2e-9)


def test_snapshot_is_sized_from_the_measured_frequency(monkeypatch, tmp_path):
    corner, channel = snapshot_corner(tmp_path), channels.Channel.parse("13+1/3")
    frequency, seen = 0.5 * channel.target, {}
    monkeypatch.setattr(xtor, "open_top", running_top(frequency, 60.0e-9, seen))
    snapshot = xtor.snapshot_run(corner, 6, 0.9, channel, {}, running={"xtop.n0": 1.2}, lead=7e-9,
                                 measured=frequency)
    assert seen["stop"] > plan.SNAPSHOT_RELAX + 13 / frequency
    assert snapshot["frequency"] == pytest.approx(frequency, rel=1e-5)
    assert snapshot["every"]["xtop.n0"] == snapshot["state"]["xtop.n0"]


def test_every_node_keeps_the_top_and_drops_device_nodes():
    names = ["xtop.xbias.a", "xtop.xring.xm1.msky130#dbody", "vctrl", "XTOP.XV2I.NFLT", "i(vdd)"]
    assert xtor.every_node(names, [0.7, 0.1, 0.8, 0.6, 1e-3]) == {"xtop.xbias.a": 0.7, "xtop.xv2i.nflt": 0.6}


def test_node_differences_skip_the_driven_parts():
    snapshot = {"xtop.xbias.a": 0.700, "xtop.xcp.b": 0.2, "xtop.code_a3": 0.0, "xtop.xv2i.nflt": 0.6,
                "xtop.hi": 1.8, "xtop.xvwin.hq": 0.0, "xtop.upb": 1.8}
    start = {"xtop.xbias.a": 0.712, "xtop.xcp.b": 0.9, "xtop.code_a3": 1.8, "xtop.xv2i.nflt": 0.6,
             "xtop.hi": 0.0, "xtop.xvwin.hq": 1.8, "xtop.upb": 0.0}
    assert xtor.node_differences(snapshot, start) == pytest.approx({"xtop.xbias.a": 0.012, "xtop.xv2i.nflt": 0.0})
    with pytest.raises(BenchError, match="share no node"):
        xtor.node_differences(snapshot, {"xtop.xcp.b": 0.2})


def test_carry_nodes_carries_what_the_start_misses(monkeypatch, tmp_path):
    corner = snapshot_corner(tmp_path)
    snapshot = {"state": {"xtop.n0": 1.2},
                "every": {"xtop.n0": 1.2, "xtop.xbias.a": 0.700, "xtop.xbias.b": 0.3004, "xtop.xpfd.q": 1.8}}
    decks = []

    def fake_ngspice(corner_, name, text):
        decks.append(text)
        carried = ".ic v(xtop.xbias.a)=0.700000" in text
        bias = 0.7001 if carried else 0.7123
        (tmp_path / f"{name}.txt").write_text(
            "time xtop.n0 xtop.xbias.a xtop.xbias.b xtop.xpfd.q i(vdd)\n"
            f"0 1.2 {bias} 0.3 0.0 -1e-3\n1e-11 1.2 {bias} 0.3 0.0 -1e-3\n")
        return 2.0

    monkeypatch.setattr(xtor, "ngspice", fake_ngspice)
    nodes = xtor.carry_nodes(corner, "xtor", lambda lines, end, output, saved: "\n".join(lines),
                             [".ic v(xtop.n0)=1.2"], snapshot)
    assert len(decks) == 2
    assert nodes["carried"] == [("xtop.xbias.a", pytest.approx(0.0123))]
    assert nodes["before"] == pytest.approx(0.0123) and nodes["after"] == pytest.approx(0.0004)
    assert nodes["worst"] == "xtop.xbias.b" and nodes["compared"] == 3
    assert ".ic v(xtop.xbias.a)=0.700000" in nodes["lines"]
    assert "xtop.xbias.a 12.300" in (tmp_path / "xtor_start_nodes.txt").read_text()


def test_carry_nodes_refuses_a_snapshot_without_nodes_or_a_garbled_start(monkeypatch, tmp_path):
    corner = snapshot_corner(tmp_path)
    deck = lambda lines, end, output, saved: ""
    with pytest.raises(BenchError, match="no node voltages"):
        xtor.carry_nodes(corner, "xtor", deck, [], {"state": {}})

    def garbled(corner_, name, text):
        (tmp_path / f"{name}.txt").write_text("time xtop.n0\n0 1.2 7\n")
        return 1.0

    monkeypatch.setattr(xtor, "ngspice", garbled)
    with pytest.raises(BenchError, match="columns"):
        xtor.carry_nodes(corner, "xtor", deck, [], {"state": {}, "every": {"xtop.n0": 1.2}})


# -----------------------------------------------------------------------------
# Behavioural DTC of the settling run
# -----------------------------------------------------------------------------
DTC_BENCH = """`timescale 1ps/1fs
module dtc_tb;
    reg  [7:0] code;
    wire       out;
    dtc_model #(.EDGES(2)) dtc (.code(code), .out(out));
    initial begin
        code = 8'd5;
        #1500 code = 8'd200;
    end
    always @(out) $display("%0.3f %0d", $realtime, out);
    initial #60000 $finish;
endmodule
"""


def run_dtc_model(tmp_path, edges=None, delays=None):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH to test the behavioural DTC")
    if edges is not None:
        settle.write_femtoseconds(tmp_path / "dtc_edges.mem", edges)
    if delays is not None:
        settle.write_femtoseconds(tmp_path / "dtc_delays.mem", delays)
    (tmp_path / "dtc_tb.v").write_text(DTC_BENCH)
    build = subprocess.run(["iverilog", "-g2012", "-o", "dtc_tb.vvp", "dtc_tb.v",
                            str(plan.ROOT / "benches" / "behavioural" / "dtc_model.v")],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run(["vvp", "-n", "dtc_tb.vvp"], cwd=tmp_path, capture_output=True, text=True)


def test_dtc_model_places_each_edge_by_its_code(tmp_path):
    delays = settle.dtc_table({"codes": [0, 32, 64, 96, 128, 160, 192, 224, 255],
                               "delays": 3e-9 + 12e-12 * np.array([0, 32, 64, 96, 128, 160, 192, 224, 255])})
    assert delays[5] == pytest.approx(3.06e-9) and delays[200] == pytest.approx(5.4e-9)
    result = run_dtc_model(tmp_path, [1e-9, 21e-9], delays)
    lines = [line.split() for line in result.stdout.splitlines() if len(line.split()) == 2]
    rises = [float(moment) for moment, level in lines if level == "1"]
    falls = [float(moment) for moment, level in lines if level == "0" and float(moment) > 0]
    late = 26.0
    assert rises == pytest.approx([1000 + 3060 - late, 21000 + 5400 - late], abs=1e-3)
    assert falls == pytest.approx([rise + 10000 for rise in rises], abs=1e-3)


def test_dtc_model_stops_without_its_tables(tmp_path):
    result = run_dtc_model(tmp_path, edges=[1e-9, 21e-9])
    assert "missing or short" in result.stdout + result.stderr


def test_dtc_table_refuses_a_fit_that_misses_codes():
    with pytest.raises(BenchError, match="codes 0 to 255"):
        settle.dtc_table({"codes": [0, 32, 224], "delays": [3e-9, 3.4e-9, 5.7e-9]})
    with pytest.raises(BenchError, match="not positive"):
        settle.dtc_table({"codes": [0, 128, 255], "delays": [3e-9, -1.0, 5.7e-9]})


def test_settle_logic_takes_its_parameters_at_the_root(tmp_path):
    # iverilog -P reaches root parameters only; a hierarchical name is ignored without a word
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH to test the settling run's logic")
    (tmp_path / "probe.v").write_text(
        "`timescale 1ps/1fs\nmodule probe;\n  initial begin #10 $display(\"%0d %0d %0d\", "
        "settle_logic.divider.DELAY_PS, settle_logic.divider.START, settle_logic.dtc.EDGES); $finish; end\n"
        "endmodule\n")
    corner = snapshot_corner(tmp_path)
    settle.write_femtoseconds(tmp_path / "dtc_edges.mem", [1e-9, 21e-9])
    settle.write_femtoseconds(tmp_path / "dtc_delays.mem", np.full(256, 3e-9))
    behavioural = plan.ROOT / "benches" / "behavioural"
    compile_verilog(corner, "probe.vvp", [tmp_path / "probe.v", behavioural / "settle_logic.v",
                                          behavioural / "divider_model.v", behavioural / "dtc_model.v"]
                    + plan.MODULATOR_SOURCES,
                    {"settle_logic.DIVIDER_DELAY_PS": 374, "settle_logic.DIVIDER_START": 10,
                     "settle_logic.DTC_EDGES": 2})
    result = subprocess.run(["vvp", "-n", "probe.vvp", "+nint=10", "+frac_num=2", "+frac_den=3", "+dtc_gain=2448"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.stdout.split()[:3] == ["374", "10", "2"]


def test_settle_edges_meet_the_predicted_divider_edges():
    delays = 3e-9 + 12e-12 * np.arange(256)
    frequency = 2 / 3 * 1e9
    edges = settle.settle_edges(frequency, [13, 13, 14], [40, 80], delays, 0.37e-9, 5)
    first = 12.5 / frequency + 0.37e-9 + plan.DIVIDER_LATE
    assert edges[0] == pytest.approx(first - 3e-9, abs=1e-15)
    assert edges[1] == pytest.approx(first + 13 / frequency - 3.48e-9, abs=1e-15)
    assert np.diff(edges[1:]) == pytest.approx([plan.REFERENCE_PERIOD] * 3)
    with pytest.raises(BenchError, match="too few"):
        settle.settle_edges(frequency, [13, 13], [], delays, 0.37e-9, 5)
    with pytest.raises(BenchError, match="too near"):
        settle.settle_edges(frequency, [13, 1], [255], delays, 0.37e-9, 5)


@pytest.mark.parametrize("cycles, classes, degree", [(11, 3, 3), (6, 3, 1), (5, 3, 0), (46, 50, 0)])
def test_trend_degree_fits_the_judged_cycles(cycles, classes, degree):
    assert xtor.trend_degree(cycles, classes) == degree


@pytest.mark.parametrize("matched, line", [(True, ".option trtol=1"), (False, None)])
def test_open_top_takes_the_transistor_runs_trtol_only_when_matched(monkeypatch, tmp_path, matched, line):
    corner, decks = snapshot_corner(tmp_path), []
    monkeypatch.setattr(xtor, "ngspice", lambda corner_, name, text: decks.append(text) or 1.0)
    monkeypatch.setattr(xtor, "wave", lambda corner_, name: {})
    xtor.open_top(corner, "top", 6, 0.85, channels.DEFAULT_CHANNEL, {}, 90e-9, 70e-9, "xtop.clk", matched=matched)
    options = [text for text in decks[0].splitlines() if text.startswith(".option")]
    assert (line in options) if line else not any("trtol" in text for text in options)
