# =============================================================================
# test_power.py : supply groups, averages and lock of the power bench
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

from lumphase import power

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
