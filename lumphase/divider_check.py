# =============================================================================
# divider_check.py : cycle counts of the divider bench
# =============================================================================
"""Count input periods in every output cycle of the divider bench.

Run as ``python3 -m lumphase.divider_check [DIRECTORY]`` after benches/divider.sp.
The directory defaults to $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from lumphase.waves import WaveError, crossings, read_wrdata

HELD = tuple(range(10, 18))
ALTERNATING = tuple(range(10, 17))
SEQUENCE_FILE = "divider-sequence.txt"
POWER_FILE = "divider-power.txt"
SKIP_CYCLES = 2
HELD_CYCLES = 3
ALTERNATING_CYCLES = 4
RATIO_LEAD = 50e-12
INTEGER_TOLERANCE = 0.15


class DividerCheckError(WaveError):
    """A divider waveform that cannot be counted."""


def _column(wave, name):
    if name not in wave:
        raise DividerCheckError(f"no column {name!r} (columns: {', '.join(wave)})")
    return wave[name]


def _level(values):
    low, high = float(np.min(values)), float(np.max(values))
    if high - low < 0.5:
        raise DividerCheckError(f"signal swings only {high - low:.3f} V, so it has no edges")
    return 0.5 * (low + high)


def cycle_counts(wave, skip=SKIP_CYCLES):
    """Input periods in each output cycle after the first skip, and the ratio asked for.

    A cycle runs from one rising edge of out to the next. Its expected count is
    the ratio on the bits just before the edge that starts it.
    """
    time = _column(wave, "time")
    clock = _column(wave, "v(in)")
    out = _column(wave, "v(out)")
    ratio = _column(wave, "ratio")

    clock_edges = crossings(time, clock, _level(clock), "rise")
    out_edges = crossings(time, out, _level(out), "rise")
    if clock_edges.size < 3:
        raise DividerCheckError("fewer than three input edges")
    period = float(np.median(np.diff(clock_edges)))

    starts = out_edges[skip:-1]
    ends = out_edges[skip + 1:]
    counts = []
    expected = []
    for start, end in zip(starts, ends):
        inside = np.count_nonzero((clock_edges > start) & (clock_edges <= end))
        length = (end - start) / period
        counts.append(inside if abs(length - inside) < INTEGER_TOLERANCE else -1)
        asked = float(np.interp(start - RATIO_LEAD, time, ratio))
        expected.append(round(asked) if abs(asked - round(asked)) < INTEGER_TOLERANCE else -1)
    return np.array(counts, dtype=int), np.array(expected, dtype=int)


def runs(values, same):
    """(start, stop) of the maximal runs in which same(previous, next) holds."""
    bounds = []
    start = 0
    for index in range(1, len(values) + 1):
        if index == len(values) or not same(values[index - 1], values[index]):
            bounds.append((start, index))
            start = index
    return bounds


def held_exact(counts, expected, ratio, min_cycles=HELD_CYCLES):
    """Ratio was held for min_cycles or more, and every held cycle lasted ratio periods.

    A held run is one of min_cycles or more cycles that all asked for ratio.
    """
    held = [(start, stop) for start, stop in runs(expected, lambda a, b: a == b)
            if expected[start] == ratio and stop - start >= min_cycles]
    if not held:
        return False
    return all(np.all(counts[start:stop] == ratio) for start, stop in held)


def alternating_exact(counts, expected, ratio, min_cycles=ALTERNATING_CYCLES):
    """Ratio and ratio + 1 alternated for min_cycles or more, each cycle as asked.

    An alternating run changes between the two ratios on every cycle.
    """
    pair = {ratio, ratio + 1}
    alternating = [(start, stop) for start, stop in
                   runs(expected, lambda a, b: {a, b} == pair)
                   if stop - start >= min_cycles]
    if not alternating:
        return False
    return all(np.all(counts[start:stop] == expected[start:stop]) for start, stop in alternating)


def output_delay(wave, skip=SKIP_CYCLES):
    """Mean delay from the input edge to the rising edge of out that it causes.

    The path is split at the first cell's output (clk1), so that each part is
    shorter than the period of the clock it is measured from.
    """
    time = _column(wave, "time")
    clock = _column(wave, "v(in)")
    first = _column(wave, "v(xdut.clk1)")
    out = _column(wave, "v(out)")
    clock_edges = crossings(time, clock, _level(clock), "rise")
    first_edges = crossings(time, first, _level(first), "rise")
    out_edges = crossings(time, out, _level(out), "rise")[skip:]
    delays = []
    for edge in out_edges:
        before = first_edges[first_edges < edge]
        if before.size == 0:
            continue
        cause = clock_edges[clock_edges < before[-1]]
        if cause.size == 0:
            continue
        delays.append(edge - cause[-1])
    if not delays:
        raise DividerCheckError("no output edge with an input edge before it")
    return float(np.mean(delays))


def supply_power(wave, skip=SKIP_CYCLES):
    """Mean supply power over the output cycle that follows the first skip cycles."""
    time = _column(wave, "time")
    out = _column(wave, "v(out)")
    supply = _column(wave, "v(vddm)")
    current = _column(wave, "i(vmmd)")
    edges = crossings(time, out, _level(out), "rise")
    if edges.size < skip + 2:
        raise DividerCheckError(f"only {edges.size} output edges in the power run")
    start, stop = edges[skip], edges[skip + 1]
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    power = -np.interp(grid, time, supply) * np.interp(grid, time, current)
    energy = np.sum(np.diff(grid) * 0.5 * (power[1:] + power[:-1]))
    return float(energy / (stop - start))


def check(directory):
    """Figures of the divider bench from the waveform files in directory."""
    wave = read_wrdata(Path(directory) / SEQUENCE_FILE)
    counts, expected = cycle_counts(wave)
    lines = [f"counts {counts.tolist()}", f"asked  {expected.tolist()}"]
    held = [ratio for ratio in HELD if held_exact(counts, expected, ratio)]
    alternating = [ratio for ratio in ALTERNATING if alternating_exact(counts, expected, ratio)]
    lines.append(f"held exact {held}, alternating exact {alternating}")
    figures = {
        "ratios_ok": len(held),
        "alternating_ok": len(alternating),
        "delay_ps": 1e12 * output_delay(wave),
        "power_mw": 1e3 * supply_power(read_wrdata(Path(directory) / POWER_FILE)),
    }
    return figures, lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("divider_check: give a directory or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures, lines = check(directory)
    except WaveError as error:
        print(f"divider_check: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"divider_check: {line}")
    print(f"ratios_ok = {figures['ratios_ok']}")
    print(f"alternating_ok = {figures['alternating_ok']}")
    print(f"delay_ps = {figures['delay_ps']:.1f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
