# =============================================================================
# phase_spacing.py : spacing of the eight buffered output phases
# =============================================================================
"""Spacing of adjacent output phases from their rising edges.

``python3 -m lumphase.phase_spacing [--last SECONDS] [FILE]`` reads a wrdata
file holding v(ph0) to v(ph7) in phase order (by default spacing.dat in
$SIGNOFF_DIR), over its last SECONDS if given,
prints ``spacing_error_deg``, the worst distance of an adjacent pair from
45 degrees, and ``spacing_freq_mhz``, and exits non-zero without a figure
when the phases cannot be read.

With ``--verdict SCRIPT`` nothing is printed. The same reading is written to
SCRIPT as an ngspice script that sets ``spacing_steady`` to 1 or 0, so a deck
can run on until its phases pass the post's own steadiness check. With
``--settled DEGREES`` as well, the verdict is 1 only where that check passes
and spacing_drift_deg is at most DEGREES.
"""

import os
import sys
from pathlib import Path

import numpy as np

from lumphase.waves import WaveError, crossings, read_wrdata

PHASES      = 8
NOMINAL_DEG = 360.0 / PHASES
WAVE_FILE   = "spacing.dat"

# Each phase's mean period must match the common one to 1 %, and every single
# period must lie within 10 % of it, so a phase divided by two, a glitch or a
# missing edge stops the reading.
MIN_CYCLES       = 4
PERIOD_MATCH     = 0.01
PERIOD_JITTER    = 0.10
SPREAD_LIMIT_DEG = 5.0

# A pair whose mean spacing differs by more than this between the first and
# second half of the reading is still settling. With 62 points a cycle the
# halves' means carry about 0.05 degrees of numerical noise.
DRIFT_LIMIT_DEG = 0.25


class SpacingError(ValueError):
    """Phases from which no spacing can be read."""


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------
def phase_edges(wave, level):
    """Rising edges of ph0 to ph7 at level, in phase order."""
    if not np.isfinite(level) or level <= 0:
        raise SpacingError(f"no usable threshold ({level} V)")
    edges = []
    for phase in range(PHASES):
        name = f"v(ph{phase})"
        if name not in wave:
            raise SpacingError(f"the waveform has no {name}")
        try:
            edges.append(crossings(wave["time"], wave[name], level, "rise"))
        except WaveError as error:
            raise SpacingError(f"{name}: {error}") from None
    return edges


def common_period(edges):
    """Median of the phases' mean periods, after checking that every phase agrees."""
    if len(edges) != PHASES:
        raise SpacingError(f"{len(edges)} phases given, {PHASES} expected")
    means = []
    for phase, times in enumerate(edges):
        times = np.asarray(times, dtype=float)
        if times.size < MIN_CYCLES + 1:
            raise SpacingError(f"ph{phase} has {times.size} rising edges, "
                               f"{MIN_CYCLES + 1} are needed")
        means.append((times[-1] - times[0]) / (times.size - 1))
    period = float(np.median(means))
    if not period > 0:
        raise SpacingError("the phases do not advance in time")
    for phase, (times, mean) in enumerate(zip(edges, means)):
        if abs(mean / period - 1) > PERIOD_MATCH:
            raise SpacingError(f"ph{phase} runs with a period of {mean * 1e9:.4f} ns "
                               f"against {period * 1e9:.4f} ns for the set")
        single = np.diff(times)
        if np.max(np.abs(single / period - 1)) > PERIOD_JITTER:
            raise SpacingError(f"ph{phase} has a period {PERIOD_JITTER:.0%} away from "
                               f"{period * 1e9:.4f} ns (glitch or missing edge)")
    return period


# -----------------------------------------------------------------------------
# Spacing
# -----------------------------------------------------------------------------
def spacings(edges):
    """(period, mean spacing of each pair, worst spread, worst drift), in degrees.

    The spread is the largest cycle-to-cycle range of a pair and the drift
    the largest change of a pair's mean from the first to the second half of
    its cycles.

    Pair k runs from ph[k] to the first later edge of ph[k+1], ph7 to ph0
    last. A set in reverse order therefore reads 315 degrees a pair.
    """
    period = common_period(edges)
    means, spread, drift = [], 0.0, 0.0
    for phase in range(PHASES):
        early = np.asarray(edges[phase], dtype=float)
        late = np.asarray(edges[(phase + 1) % PHASES], dtype=float)
        index = np.searchsorted(late, early, side="right")
        usable = index < late.size
        if np.count_nonzero(usable) < MIN_CYCLES:
            raise SpacingError(f"ph{(phase + 1) % PHASES} has too few edges after ph{phase}")
        degrees = 360.0 * (late[index[usable]] - early[usable]) / period
        means.append(float(np.mean(degrees)))
        spread = max(spread, float(np.max(degrees) - np.min(degrees)))
        half = degrees.size // 2
        drift = max(drift, abs(float(np.mean(degrees[-half:]) - np.mean(degrees[:half]))))
    return period, np.array(means), spread, drift


def spacing_figures(edges):
    """Figures of one set of phase edges; raises SpacingError if it is not steady."""
    period, means, spread, drift = spacings(edges)
    if spread > SPREAD_LIMIT_DEG:
        raise SpacingError(f"the spacing moves by {spread:.2f} degrees from cycle to cycle, "
                           "so the phases are not steady")
    if drift > DRIFT_LIMIT_DEG:
        raise SpacingError(f"a pair's spacing drifts by {drift:.2f} degrees over the reading, "
                           "so the phases are not steady")
    error = np.abs(means - NOMINAL_DEG)
    worst = int(np.argmax(error))
    return {"spacing_error_deg": float(error[worst]),
            "spacing_freq_mhz": 1e-6 / period,
            "spacing_worst_pair": worst,
            "spacing_spread_deg": spread,
            "spacing_drift_deg": drift}


def read(path, vdd=None, last=None):
    """Figures from a wrdata file; the threshold is half of v(vdd) or of vdd."""
    try:
        wave = read_wrdata(path)
    except WaveError as error:
        raise SpacingError(str(error)) from None
    if last is not None:
        if not last > 0:
            raise SpacingError(f"no reading window of {last} s")
        keep = wave["time"] >= wave["time"][-1] - last
        wave = {name: values[keep] for name, values in wave.items()}
    if "v(vdd)" in wave:
        vdd = float(np.mean(wave["v(vdd)"]))
    if vdd is None:
        raise SpacingError(f"{path}: no v(vdd) column and no supply given")
    return spacing_figures(phase_edges(wave, vdd / 2))


# -----------------------------------------------------------------------------
# Verdict for a deck
# -----------------------------------------------------------------------------
def verdict_script(path, vdd=None, last=None, settled=None):
    """ngspice script lines that set spacing_steady from a reading of path."""
    try:
        figures = read(path, vdd, last)
    except (SpacingError, ValueError) as error:
        reason = "".join(c if c.isalnum() or c in " .,-" else " " for c in str(error))
        return ["*ng_script", "let spacing_steady = 0", f"echo not steady yet, {reason}"]
    drift = figures["spacing_drift_deg"]
    if settled is not None and drift > settled:
        return ["*ng_script", "let spacing_steady = 0",
                f"echo not settled yet, drift {drift:.3f} degrees against {settled:g}"]
    return ["*ng_script", "let spacing_steady = 1"]


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    options = {}
    for name in ("--last", "--verdict", "--settled"):
        if name in argv:
            at = argv.index(name)
            if at + 1 >= len(argv):
                print(f"phase_spacing: {name} needs a value", file=sys.stderr)
                return 2
            options[name] = argv[at + 1]
            del argv[at:at + 2]
    try:
        last = float(options["--last"]) if "--last" in options else None
    except ValueError:
        print("phase_spacing: --last needs a time in seconds", file=sys.stderr)
        return 2
    try:
        settled = float(options["--settled"]) if "--settled" in options else None
    except ValueError:
        settled = -1.0
    if settled is not None and not (settled > 0 and "--verdict" in options):
        print("phase_spacing: --settled needs --verdict and a drift in degrees", file=sys.stderr)
        return 2
    path = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / WAVE_FILE
    supply = os.environ.get("SIGNOFF_VDD")
    vdd = float(supply) if supply else None

    if "--verdict" in options:
        lines = verdict_script(path, vdd, last, settled)
        Path(options["--verdict"]).write_text("\n".join(lines) + "\n")
        return 0

    try:
        figures = read(path, vdd, last)
    except (SpacingError, ValueError) as error:
        print(f"phase_spacing: {error}", file=sys.stderr)
        return 1
    print(f"spacing_error_deg = {figures['spacing_error_deg']:.4f}")
    print(f"spacing_freq_mhz = {figures['spacing_freq_mhz']:.2f}")
    print(f"spacing_worst_pair = {figures['spacing_worst_pair']}")
    print(f"spacing_spread_deg = {figures['spacing_spread_deg']:.4f}")
    print(f"spacing_drift_deg = {figures['spacing_drift_deg']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
