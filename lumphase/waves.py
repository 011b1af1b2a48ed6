# =============================================================================
# waves.py : ngspice waveform files and edge times
# =============================================================================
"""Read ngspice ``wrdata`` files and find edge times in them.

The files are written after ``set wr_singlescale`` and ``set wr_vecnames``,
so the first line names the columns and the first column is time.
"""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file or signal that cannot be measured."""


def read_wrdata(path):
    """Return {name: array} for every column of a wrdata file, 'time' first."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first line must name the columns, starting with time "
                        "(write it after 'set wr_singlescale' and 'set wr_vecnames')")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} columns where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(time, values, level, edge="rise"):
    """Times at which values cross level, linearly interpolated.

    edge is 'rise' (from below to at or above) or 'fall'.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise WaveError("time and values must be one-dimensional arrays of the same length")
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if not np.all(np.isfinite(values)):
        raise WaveError("the signal holds a value that is not a number")
    above = values >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def periods(edges):
    """Intervals between successive edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise WaveError("fewer than two edges, so no period")
    return np.diff(edges)


def frequency(time, values, level, settle=0.0):
    """Mean frequency from rising edges after time settle."""
    edges = crossings(time, values, level, "rise")
    edges = edges[edges >= settle]
    if edges.size < 3:
        raise WaveError(f"only {edges.size} rising edges after {settle:g} s, so no frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def first_period(time, values, level, start, end, least=3, name="the signal"):
    """Mean period of the rising edges of values between start and end.

    Benches read this on a first stretch of the ring and size every later
    read window from it, so a slower or faster ring than expected is read
    in full. A stretch with fewer than least edges is an error.
    """
    edges = crossings(time, values, level, "rise")
    edges = edges[(edges >= start) & (edges <= end)]
    stretch = f"between {start * 1e9:.2f} and {end * 1e9:.2f} ns"
    if edges.size == 0:
        raise WaveError(f"{name} has no rising edge through {level:.3g} V {stretch}, "
                        "so no period can be read there")
    if edges.size < least:
        raise WaveError(f"{name} has {edges.size} rising edges {stretch}, fewer than the {least} "
                        "that its period is read from")
    return float((edges[-1] - edges[0]) / (edges.size - 1))
