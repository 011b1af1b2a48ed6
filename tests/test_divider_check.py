# =============================================================================
# test_divider_check.py : cycle counting of the divider bench
# =============================================================================
import re

import numpy as np
import pytest

from lumphase import divider_check as dc
from lumphase.waves import WaveError

PERIOD = 1e-9 / 1.2
STEP = PERIOD / 40
DELAY = 0.37e-9
VDD = 1.8


def square(time, edges, width):
    """1.8 V pulses of the given width starting at each edge, 20 ps ramps."""
    values = np.zeros_like(time)
    for edge in edges:
        values += np.clip((time - edge) / 20e-12, 0, 1) - np.clip((time - edge - width) / 20e-12, 0, 1)
    return VDD * np.clip(values, 0, 1)


def divider_wave(lengths, asked=None, delay=DELAY):
    """Waveforms of a divider whose cycles last the given numbers of input periods.

    asked holds the ratio on the bits for each cycle (defaults to lengths). The
    bits for a cycle are driven right after the edge that starts the cycle before.
    """
    asked = list(lengths) if asked is None else list(asked)
    total = sum(lengths) + 4
    time = np.arange(0, total * PERIOD, STEP)
    clock_edges = PERIOD * np.arange(1, total)
    out_starts = PERIOD * (1 + np.concatenate([[0], np.cumsum(lengths)]))
    # the first cell rises 120 ps after the input edge that starts a cycle, then every two periods
    first_edges = np.concatenate([np.arange(start, end - 1.5 * PERIOD, 2 * PERIOD)
                                  for start, end in zip(out_starts[:-1], out_starts[1:])]
                                 + [out_starts[-1:]])
    ratio = np.full_like(time, float(asked[0]))
    for k in range(1, len(asked)):
        ratio[time > out_starts[k - 1] + delay + 0.6e-9] = asked[k]
    return {
        "time": time,
        "v(in)": square(time, clock_edges, PERIOD / 2),
        "v(xdut.clk1)": square(time, first_edges + 0.12e-9, PERIOD),
        "v(out)": square(time, out_starts + delay, 2 * PERIOD),
        "ratio": ratio,
    }


def bench_sequence():
    lengths = [16, 16, 16]
    for ratio in dc.HELD:
        lengths += [ratio] * 3
    for ratio in dc.ALTERNATING:
        lengths += [ratio, ratio + 1] * 2
    return lengths + [16, 16]


def power_wave(milliwatts, cycles=4, ratio=16):
    period = 1.25e-9
    time = np.arange(0, (cycles * ratio + 2) * period, period / 20)
    out = square(time, period * (1 + ratio * np.arange(cycles)), 2 * period)
    # a ripple at the input rate that averages to the given power
    current = -milliwatts * 1e-3 / VDD * (1 + np.sin(2 * np.pi * time / period))
    return {"time": time, "v(out)": out, "v(vddm)": np.full_like(time, VDD), "i(vmmd)": current}


def write_wave(path, wave):
    names = list(wave)
    table = np.column_stack([wave[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="")


def test_held_ratio_counts_every_cycle():
    counts, expected = dc.cycle_counts(divider_wave([13] * 8))
    assert counts.tolist() == [13] * 6
    assert expected.tolist() == [13] * 6
    assert dc.held_exact(counts, expected, 13)
    assert not dc.held_exact(counts, expected, 12)
    assert not dc.held_exact(counts, expected, 26)


def test_one_short_cycle_fails_held():
    lengths = [14, 14, 16, 16, 8, 16, 14]
    counts, expected = dc.cycle_counts(divider_wave(lengths, [14, 14, 16, 16, 16, 16, 14]))
    assert counts.tolist() == [16, 16, 8, 16, 14]
    assert not dc.held_exact(counts, expected, 16)
    assert not dc.held_exact(counts, expected, 14)


def test_held_needs_three_cycles():
    counts, expected = dc.cycle_counts(divider_wave([12, 12, 12, 12, 11, 11, 11]))
    assert dc.held_exact(counts, expected, 11)
    assert not dc.held_exact(counts, expected, 12)


def test_alternation_follows_the_bits():
    lengths = [15, 16] * 4
    counts, expected = dc.cycle_counts(divider_wave(lengths))
    assert counts.tolist() == lengths[2:]
    assert dc.alternating_exact(counts, expected, 15)
    assert not dc.alternating_exact(counts, expected, 14)
    assert not dc.alternating_exact(counts, expected, 16)


def test_alternation_a_cycle_late_fails():
    # the divider uses the ratio of the cycle before, so counts swap against the bits
    asked = [15, 16] * 4
    lengths = [16, 15] * 4
    counts, expected = dc.cycle_counts(divider_wave(lengths, asked))
    assert not dc.alternating_exact(counts, expected, 15)
    counts, expected = dc.cycle_counts(divider_wave(asked, lengths))
    assert not dc.alternating_exact(counts, expected, 15)


def test_alternation_with_half_a_fourth_cell_fails():
    asked = [15, 16] * 4
    lengths = [15, 16, 15, 8, 15, 16, 15, 16]
    counts, expected = dc.cycle_counts(divider_wave(lengths, asked))
    assert not dc.alternating_exact(counts, expected, 15)


def test_alternation_needs_both_ratios():
    counts, expected = dc.cycle_counts(divider_wave([15] * 8))
    assert not dc.alternating_exact(counts, expected, 15)


def test_steps_between_held_ratios_are_not_alternation():
    counts, expected = dc.cycle_counts(divider_wave([10, 10, 10, 10, 10, 11, 11, 11]))
    assert not dc.alternating_exact(counts, expected, 10)


def test_runs():
    assert dc.runs([1, 1, 2, 2, 2, 3], lambda a, b: a == b) == [(0, 2), (2, 5), (5, 6)]
    assert dc.runs([], lambda a, b: a == b) == []


def test_delay_is_input_to_output():
    delay = dc.output_delay(divider_wave([11] * 6, delay=0.41e-9))
    assert delay == pytest.approx(0.41e-9, abs=5e-12)


def test_delay_longer_than_an_input_period():
    delay = dc.output_delay(divider_wave([11] * 6, delay=1.1e-9))
    assert delay == pytest.approx(1.1e-9, abs=5e-12)


def test_power_over_one_cycle():
    assert dc.supply_power(power_wave(0.25)) == pytest.approx(0.25e-3, rel=0.02)
    assert dc.supply_power(power_wave(1.5)) == pytest.approx(1.5e-3, rel=0.02)


def test_power_needs_enough_edges():
    with pytest.raises(dc.DividerCheckError, match="output edges"):
        dc.supply_power(power_wave(0.25, cycles=3))


def test_missing_column_fails():
    wave = divider_wave([12] * 6)
    del wave["ratio"]
    with pytest.raises(dc.DividerCheckError, match="ratio"):
        dc.cycle_counts(wave)


def test_flat_output_fails():
    wave = divider_wave([12] * 6)
    wave["v(out)"] = np.zeros_like(wave["time"])
    with pytest.raises(dc.DividerCheckError, match="swings"):
        dc.cycle_counts(wave)


def test_whole_bench_from_files(tmp_path, capsys):
    write_wave(tmp_path / dc.SEQUENCE_FILE, divider_wave(bench_sequence()))
    write_wave(tmp_path / dc.POWER_FILE, power_wave(0.3))
    assert dc.main([str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "ratios_ok = 8" in output
    assert "alternating_ok = 7" in output
    delay = float(re.search(r"^delay_ps = (\S+)$", output, re.M).group(1))
    assert delay == pytest.approx(370, abs=3)
    assert "power_mw = 0.300" in output


def test_whole_bench_with_a_failing_fourth_cell(tmp_path, capsys):
    asked = bench_sequence()
    lengths = list(asked)
    # the first 16 after every 15 ends after 8 periods
    for index in range(1, len(lengths)):
        if asked[index] == 16 and asked[index - 1] == 15:
            lengths[index] = 8
    write_wave(tmp_path / dc.SEQUENCE_FILE, divider_wave(lengths, asked))
    write_wave(tmp_path / dc.POWER_FILE, power_wave(0.3))
    assert dc.main([str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "ratios_ok = 7" in output
    assert "alternating_ok = 6" in output


def test_missing_file_fails(tmp_path, capsys):
    assert dc.main([str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_missing_power_file_fails(tmp_path, capsys):
    write_wave(tmp_path / dc.SEQUENCE_FILE, divider_wave(bench_sequence()))
    assert dc.main([str(tmp_path)]) == 1
    assert dc.POWER_FILE in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / dc.SEQUENCE_FILE).write_text("time v(in)\n0 0\n1e-9 oops\n")
    assert dc.main([str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_no_directory_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dc.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_wave_error_is_the_base():
    assert issubclass(dc.DividerCheckError, WaveError)
