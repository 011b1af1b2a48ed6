# =============================================================================
# test_power.py : supply groups, averages and lock of the power bench
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

from lumphase import power
from lumphase.loop import fits

CASES = Path(__file__).parent / "cases"


# -----------------------------------------------------------------------------
# Sensed top
# -----------------------------------------------------------------------------
def small_top():
    return (CASES / "power_top.spice").read_text()


def test_sensed_top_moves_each_supply_pin():
    text, used = power.sensed_top(small_top(), "small")
    assert used == ["ring", "dtc", "interface", "phase_mux"]
    lines = text.splitlines()
    assert "XRING vdd_ring vss in n1 ring" in lines
    assert "XDTC vdd_dtc vss n1 n2 dtc" in lines
    assert "XBUF n2 vss vss vdd_interface vdd_interface out sky130_fd_sc_hd__buf_2" in lines
    assert ("XMUX out out out out vss vss vss vss vdd_phase_mux vdd_phase_mux m "
            "sky130_fd_sc_hd__mux4_1") in lines
    for group in used:
        assert f"vsupply_{group} vdd vdd_{group} 0" in lines
    # ports, other elements and the end stay as they were
    assert lines[:2] == [".subckt small vdd vss in", "+ out"]
    assert "Cw     out vss 2f   $ wire estimate" in lines
    assert lines[-1] == ".ends small"


def test_sensed_top_keeps_the_real_top_whole():
    top = (CASES.parent.parent / "cir" / "lumphase.spice").read_text()
    text, used = power.sensed_top(top)
    assert set(used) == set(power.GROUPS) | {power.PHASE_MUX}
    body = [line for line in text.splitlines() if not line.startswith(("*", ".", "vsupply_"))]
    assert not any(" vdd " in f" {line} " for line in body)


def test_sensed_top_refuses_what_it_cannot_assign():
    with pytest.raises(power.BenchError, match="outside any block"):
        power.sensed_top(small_top().replace("Cw     out vss", "Cw     out vdd"), "small")
    with pytest.raises(power.BenchError, match="no supply group for subcircuit mystery"):
        power.sensed_top(small_top().replace("n1  ring", "n1  mystery"), "small")
    with pytest.raises(power.BenchError, match="no subcircuit other"):
        power.sensed_top(small_top(), "other")
    with pytest.raises(power.BenchError, match="no .ends"):
        power.sensed_top(small_top().replace(".ends small", ""), "small")
    with pytest.raises(power.BenchError, match="no port vdd"):
        power.sensed_top(small_top().replace("small vdd", "small vcc"), "small")


# -----------------------------------------------------------------------------
# Averages
# -----------------------------------------------------------------------------
def test_cycle_average_over_whole_cycles():
    period = 20e-9
    time = np.sort(np.random.default_rng(5).uniform(0, 10 * period, 4000))
    time = np.concatenate(([0.0], time, [10 * period]))
    current = 3e-3 + 2e-3 * np.sin(2 * np.pi * time / period)
    assert power.cycle_average(time, current, 2 * period, 7 * period) == pytest.approx(3e-3, rel=2e-3)


def test_cycle_average_interpolates_the_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    # pieces of 0.75, 2 and 0.75 over a width of 2
    assert power.cycle_average(time, values, 0.5, 2.5) == pytest.approx(1.75)
    assert power.cycle_average(time, 2 * values, 0.5, 2.5) == pytest.approx(3.5)


def test_cycle_average_refuses_bad_input():
    time = np.linspace(0, 1, 11)
    with pytest.raises(power.BenchError, match="outside"):
        power.cycle_average(time, time, 0.5, 1.5)
    with pytest.raises(power.BenchError, match="outside"):
        power.cycle_average(time, time, 0.6, 0.4)
    with pytest.raises(power.BenchError, match="not a number"):
        power.cycle_average(time, np.where(time > 0.5, np.nan, 1.0), 0.1, 0.9)
    with pytest.raises(power.BenchError, match="equal length"):
        power.cycle_average(time, time[:-1], 0.1, 0.9)


# -----------------------------------------------------------------------------
# Steady cycles
# -----------------------------------------------------------------------------
def test_steady_window_skips_the_lead_cycle():
    # the lead cycle draws 0.15 % more, the next two agree within 0.01 %
    assert power.steady_window([5.0255e-3, 5.0180e-3, 5.0183e-3, 5.0182e-3]) == (1, 3)
    assert power.steady_window([5.0180e-3, 5.0181e-3]) == (0, 2)


def test_steady_window_fails_when_no_cycles_agree():
    with pytest.raises(power.BenchError, match="no 2 cycles in a row agree within 0.02 %"):
        power.steady_window([5.03e-3, 5.02e-3, 5.01e-3, 5.00e-3])
    with pytest.raises(power.BenchError, match="no 2 cycles"):
        power.steady_window([5.0e-3])
    with pytest.raises(power.BenchError, match="not a number"):
        power.steady_window([5.0e-3, float("nan")])


# -----------------------------------------------------------------------------
# Edges and lock
# -----------------------------------------------------------------------------
def test_reference_edges_lead_the_divider_by_the_dtc_delay():
    edges = power.reference_edges(19.7e-9, 1.9e-9, 4, period=20e-9)
    assert edges == pytest.approx([17.8e-9, 37.8e-9, 57.8e-9, 77.8e-9])
    with pytest.raises(power.BenchError, match="before 2 ns"):
        power.reference_edges(3e-9, 1.9e-9, 4)
    with pytest.raises(power.BenchError, match="two reference edges"):
        power.reference_edges(19.7e-9, 1.9e-9, 1)


def locked_edges(slip_at=None):
    oscillator = 1e-9 + 1.25e-9 * np.arange(120)
    divider = oscillator[5::16] + 0.2e-9
    delayed = divider - 3e-12
    if slip_at is not None:
        divider[slip_at:] += 1.25e-9
    return oscillator, divider, delayed


def test_lock_held_counts_exactly():
    oscillator, divider, delayed = locked_edges()
    counts, locked = power.lock_held(oscillator, divider, delayed[:6], 16, 20e-9)
    assert counts.tolist() == [16] * 5
    assert locked


def test_lock_held_sees_a_slip():
    oscillator, divider, delayed = locked_edges(slip_at=3)
    counts, locked = power.lock_held(oscillator, divider, delayed[:6], 16, 20e-9)
    assert counts.tolist() == [16, 16, 17, 16, 16]
    assert not locked


def test_lock_held_needs_one_divider_edge_per_reference():
    oscillator, divider, delayed = locked_edges()
    counts, locked = power.lock_held(oscillator, np.delete(divider, 3), delayed[:6], 16, 20e-9)
    assert counts.size == 0
    assert not locked


# -----------------------------------------------------------------------------
# Integer-mode code
# -----------------------------------------------------------------------------
def test_integer_code_is_the_gain_rounded():
    word, code = power.integer_code({"lsb": 12.2307e-12})
    assert word == 1635
    assert code == 102
    word, code = power.integer_code({"lsb": 6.25e-12})
    assert (word, code) == (3200, 200)


def test_integer_code_refuses_a_gain_out_of_range():
    with pytest.raises(power.BenchError, match="does not fit"):
        power.integer_code({"lsb": 4e-12})
    with pytest.raises(power.BenchError, match="positive"):
        power.integer_code({"lsb": 0.0})


# -----------------------------------------------------------------------------
# DTC fit
# -----------------------------------------------------------------------------
class FittedCorner:
    vdd = 1.8

    def common(self, stand_ins=()):
        return {"HEADER": "header.spice", "NETLIST": "netlist.spice", "ROOT": "root", "STANDINS": ""}


def clock_wave(time, edges, vdd=1.8):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - 50e-12, 0.0), (edge + 50e-12, vdd),
                   (edge + 2e-9 - 50e-12, vdd), (edge + 2e-9 + 50e-12, 0.0)]
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


def dtc_wave(delays):
    edges = 10e-9 + 20e-9 * np.arange(len(delays))
    time = np.linspace(0, edges[-1] + 10e-9, 200001)
    return {"time": time, "ref": clock_wave(time, edges),
            "ref_dly": clock_wave(time, edges + np.asarray(delays))}


def fake_dtc_run(monkeypatch, delays):
    decks = []
    monkeypatch.setattr(fits, "ngspice", lambda corner, name, text: decks.append(text) or 1.0)
    monkeypatch.setattr(fits, "wave", lambda corner, name: dtc_wave(delays))
    return decks


def test_dtc_codes_settle_then_bracket_the_gain():
    assert power.DTC_CODES == [0, 0, 96, 128]


def test_fit_dtc_reads_offset_and_chord(monkeypatch):
    codes = power.DTC_CODES
    delays = [0.5e-9] + [0.3e-9 + 12e-12 * code for code in codes[1:]]
    decks = fake_dtc_run(monkeypatch, delays)
    dtc = power.fit_dtc(FittedCorner())

    # the settling edge is dropped, and the run stops half a period after the last edge
    assert dtc["offset"] == pytest.approx(0.3e-9, abs=1e-13)
    assert dtc["lsb"] == pytest.approx(12e-12, rel=1e-3)
    assert "tran 10p 8.000000e-08 0 1.000000e-11" in decks[0]


def test_fit_dtc_takes_the_chord_of_the_bracketing_codes(monkeypatch):
    # 10 ps codes up to 96 and 20 ps codes above it put 1.25 ns at code 113
    delays = [0.3e-9 + 10e-12 * min(code, 96) + 20e-12 * max(code - 96, 0) for code in power.DTC_CODES]
    fake_dtc_run(monkeypatch, delays)
    assert power.fit_dtc(FittedCorner())["lsb"] == pytest.approx(1.25e-9 / 113, rel=1e-3)


def test_fit_dtc_refuses_a_gain_outside_the_run_codes(monkeypatch):
    # 14 ps codes put one VCO period at code 89, below the 96 that the run starts from
    fake_dtc_run(monkeypatch, [0.3e-9 + 14e-12 * code for code in power.DTC_CODES])
    with pytest.raises(power.BenchError, match="outside codes 96 to 128"):
        power.fit_dtc(FittedCorner())


def test_fit_dtc_refuses_missing_and_unpaired_edges(monkeypatch):
    delays = [0.3e-9 + 12e-12 * code for code in power.DTC_CODES]
    fake_dtc_run(monkeypatch, delays[:-1])
    with pytest.raises(power.BenchError, match="fewer than 4 reference edges"):
        power.fit_dtc(FittedCorner())
    fake_dtc_run(monkeypatch, [0.3e-9] * 2 + [-1e-9] * 2)
    with pytest.raises(power.BenchError, match="do not pair"):
        power.fit_dtc(FittedCorner())


def test_fit_dtc_needs_a_span_past_one_vco_period(monkeypatch):
    fake_dtc_run(monkeypatch, [0.3e-9 + 8e-12 * code for code in power.DTC_CODES])
    with pytest.raises(power.BenchError, match="outside codes 96 to 128"):
        power.fit_dtc(FittedCorner())


# -----------------------------------------------------------------------------
# Ring fit and snapshot
# -----------------------------------------------------------------------------
def ring_alone(band, vctrl):
    return 1.2e9 * (1 - 0.06 * band) * (1 + 0.5 * (vctrl - 0.85))


def test_fit_ring_scales_by_the_snapshot_at_the_crossing(monkeypatch):
    snapshots = []

    def snapshot(corner, band, vctrl, channel, mmd):
        snapshots.append((band, vctrl, mmd))
        return {"frequency": 1.003 * ring_alone(band, vctrl)}

    monkeypatch.setattr(fits, "ring_point", lambda corner, band, vctrl: ring_alone(band, vctrl))
    monkeypatch.setattr(power, "snapshot_run", snapshot)
    ring, found = power.fit_ring(FittedCorner(), {"xtop.fb": 1.8})

    # band 6 crosses 800 MHz 83 mV above the preset, band 5 95 mV below it
    crossing = 0.85 + (0.8 / 0.768 - 1) / 0.5
    assert ring["band"] == 6
    assert ring["crossing"] == pytest.approx(crossing, abs=1e-6)
    assert snapshots == [(6, pytest.approx(crossing, abs=1e-6), {"xtop.fb": 1.8})]
    assert found["frequency"] == pytest.approx(1.003 * 800e6)
    assert ring["point"] == pytest.approx(0.85 + (0.8 / (0.768 * 1.003) - 1) / 0.5, abs=1e-6)
    assert ring["top_ratio"] == pytest.approx(1.003)
    assert ring["runs"] == 12


def test_fit_ring_fails_when_no_band_reaches_the_target(monkeypatch):
    monkeypatch.setattr(fits, "ring_point", lambda corner, band, vctrl: 0.3 * ring_alone(band, vctrl))
    monkeypatch.setattr(power, "snapshot_run", lambda *arguments: pytest.fail("no snapshot expected"))
    with pytest.raises(power.BenchError, match="does not reach 800.000 MHz"):
        power.fit_ring(FittedCorner(), {})
