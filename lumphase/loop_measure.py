# =============================================================================
# loop_measure.py : edge, count and lock measures of the loop bench
# =============================================================================
# A phase error is the divider edge less the delayed reference edge at the PFD
# inputs, in seconds, so it is positive when the divider is late.

import numpy as np

from lumphase.waves import WaveError, crossings


class LoopError(WaveError):
    """A loop waveform that cannot be judged."""


def _edges(values, name, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise LoopError(f"{name}: needs at least {least} edge times, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise LoopError(f"{name}: an edge time is not a number")
    if np.any(np.diff(values) <= 0):
        raise LoopError(f"{name}: edge times must rise strictly")
    return values


# -----------------------------------------------------------------------------
# Edge pairing
# -----------------------------------------------------------------------------
def divider_edges_per_reference(reference, divider, period):
    """Divider edges within half a reference period of each reference edge."""
    reference = _edges(reference, "reference")
    divider = _edges(divider, "divider", least=0)
    if period <= 0:
        raise LoopError("the reference period must be positive")
    low = np.searchsorted(divider, reference - period / 2, side="left")
    high = np.searchsorted(divider, reference + period / 2, side="left")
    return high - low


def phase_errors(reference, divider, period):
    """Divider minus reference edge time, one for each reference edge.

    Every reference edge must have exactly one divider edge within half a
    period of it, otherwise the pairing is refused.
    """
    counts = divider_edges_per_reference(reference, divider, period)
    bad = np.nonzero(counts != 1)[0]
    if bad.size:
        raise LoopError(f"reference edge {bad[0] + 1} has {counts[bad[0]]} divider edges "
                        "within half a period, so the edges do not pair")
    reference = np.asarray(reference, dtype=float)
    divider = np.asarray(divider, dtype=float)
    index = np.searchsorted(divider, reference - period / 2, side="left")
    return divider[index] - reference


def samples_at(time, values, moments):
    """Values linearly interpolated at the given moments, which must lie inside time."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise LoopError("time and values must be arrays of the same length, two points or more")
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise LoopError("a sample moment lies outside the waveform")
    return np.interp(moments, time, values)


def codes_at(time, bits, moments, threshold):
    """Integer codes read from bit waveforms, least significant bit first."""
    if not bits:
        raise LoopError("no code bits given")
    code = np.zeros(np.size(moments), dtype=int)
    for weight, values in enumerate(bits):
        level = samples_at(time, values, moments)
        code += (level > threshold).astype(int) << weight
    return code


def pulse_widths(time, values, level, centres, period):
    """Width of the first pulse that rises within half a period of each centre."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    widths = []
    for number, centre in enumerate(np.asarray(centres, dtype=float), start=1):
        inside = rises[(rises >= centre - period / 2) & (rises < centre + period / 2)]
        if not inside.size:
            raise LoopError(f"no pulse rises within half a period of centre {number}")
        after = falls[falls > inside[0]]
        if not after.size:
            raise LoopError(f"the pulse at centre {number} never falls")
        widths.append(after[0] - inside[0])
    return np.array(widths)


# -----------------------------------------------------------------------------
# Divider count
# -----------------------------------------------------------------------------
def cycle_counts(oscillator, divider):
    """Oscillator rising edges inside each divider cycle (after one edge, up to the next)."""
    oscillator = _edges(oscillator, "oscillator")
    divider = _edges(divider, "divider", least=2)
    if oscillator[0] > divider[0] or oscillator[-1] < divider[-2]:
        raise LoopError("the oscillator edges do not span the divider cycles")
    index = np.searchsorted(oscillator, divider, side="left")
    return np.diff(index)


def fractional_count_ok(counts, nint, frac_num, frac_den):
    """True when every count is nint or nint + 1 and the extra cycles follow the fraction.

    Any frac_den successive cycles carry exactly frac_num extra ones. A run
    shorter than one period of the fraction is judged over all of its
    cycles, which a first-order accumulator fills within one of the exact
    share.
    """
    counts = np.asarray(counts, dtype=int)
    if frac_den < 1 or not 0 <= frac_num < frac_den:
        raise LoopError(f"fraction {frac_num}/{frac_den} is not proper")
    if counts.size < min(frac_den, 3):
        raise LoopError(f"{counts.size} cycles are too few to judge the fraction {frac_num}/{frac_den}")
    if not np.all((counts == nint) | (counts == nint + 1)):
        return False
    span = min(frac_den, counts.size)
    window = np.convolve(counts - nint, np.ones(span, dtype=int), mode="valid")
    share = span * frac_num / frac_den
    return bool(np.all((window >= np.floor(share)) & (window <= np.ceil(share))))


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------
def drift(values, window):
    """Mean of the last half of a window minus the mean of its first half."""
    values = np.asarray(values, dtype=float)
    if window < 2 or window % 2 or values.size < window:
        raise LoopError(f"drift needs an even window of 2 or more inside {values.size} values")
    tail = values[-window:]
    half = window // 2
    return float(tail[half:].mean() - tail[:half].mean())


def settling_cycle(values, window, tolerance):
    """First cycle after which every value stays within tolerance of the final window's mean.

    Returns the number of values, so no cycle, when even the last one strays.
    """
    values = np.asarray(values, dtype=float)
    if values.size < window or window < 1:
        raise LoopError(f"settling needs a window of 1 to {values.size} values")
    final = values[-window:].mean()
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    return int(outside[-1] + 1) if outside.size else 0


# -----------------------------------------------------------------------------
# Residue levels
# -----------------------------------------------------------------------------
def residue_levels(values, residues, degree=2):
    """Level of each residue class once a polynomial trend in cycle index is removed.

    The values are fitted as trend(k) + offset[residue(k)] with the offsets
    summing to zero. The returned level of a class is its offset plus the
    trend's mean over the cycles, keyed by the class.
    """
    values = np.asarray(values, dtype=float)
    residues = np.asarray(residues)
    if values.shape != residues.shape or values.ndim != 1:
        raise LoopError("values and residues must be one-dimensional and of the same length")
    classes = sorted(set(residues.tolist()))
    if len(classes) < 2:
        raise LoopError("fewer than two residue classes, so nothing to compare")
    unknowns = degree + len(classes)
    if values.size < unknowns + 2:
        raise LoopError(f"{values.size} cycles are too few to fit {unknowns} terms")
    cycle = np.arange(values.size, dtype=float)
    cycle = (cycle - cycle.mean()) / max(cycle.std(), 1.0)
    columns = [cycle ** power for power in range(1, degree + 1)]
    columns.append(np.ones_like(cycle))
    for member in classes[1:]:
        columns.append((residues == member).astype(float) - (residues == classes[0]).astype(float))
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise LoopError("the residue classes are not separable from the trend")
    trend = matrix[:, :degree + 1] @ solution[:degree + 1]
    offsets = list(solution[degree + 1:])
    offsets.insert(0, -sum(offsets))
    mean = trend.mean()
    return {member: float(mean + offset) for member, offset in zip(classes, offsets)}


# -----------------------------------------------------------------------------
# Correction after a phase step
# -----------------------------------------------------------------------------
def correction(deviation, vctrl, vctrl_start, step, kvco, span=3, shrink=0.5):
    """Judge the response to a reference phase step.

    deviation is the phase error less its locked value, one per cycle from
    the first stepped cycle; vctrl is sampled once a cycle. A later reference
    makes the divider early, so the error starts near -step and the ring
    must slow down. The correction is right when the error over the first
    span cycles has the sign that the step gives, the error over the last span
    cycles is below shrink times that, and vctrl's largest excursion moves the
    frequency against the step.
    """
    deviation = np.asarray(deviation, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if step == 0 or kvco == 0:
        raise LoopError("the step and the oscillator gain must both be non-zero")
    if deviation.size < 2 * span or vctrl.size < 2:
        raise LoopError(f"{deviation.size} cycles are too few to judge a correction over {span}")
    first = float(deviation[:span].mean())
    last = float(deviation[-span:].mean())
    excursion = vctrl - vctrl_start
    extreme = float(excursion[np.argmax(np.abs(excursion))])
    wanted = -np.sign(step) * np.sign(kvco)
    error_ok = np.sign(first) == -np.sign(step) and abs(last) < shrink * abs(first)
    vctrl_ok = np.sign(extreme) == wanted
    return {"first": first, "last": last, "vctrl_move": extreme,
            "error_ok": bool(error_ok), "vctrl_ok": bool(vctrl_ok)}


# -----------------------------------------------------------------------------
# Oscillator fit
# -----------------------------------------------------------------------------
def control_for(vctrl, frequency, target):
    """Control voltage at which a monotonic f(vctrl) reaches target, by a quadratic fit."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.size < 2 or vctrl.shape != frequency.shape:
        raise LoopError("f(vctrl) needs two or more points of equal count")
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    slope = np.diff(frequency)
    if not (np.all(slope > 0) or np.all(slope < 0)):
        raise LoopError("f(vctrl) is not monotonic over the points")
    coefficients = np.polyfit(vctrl, frequency, min(2, vctrl.size - 1))
    roots = np.roots(coefficients - np.r_[np.zeros(coefficients.size - 1), target])
    roots = roots[np.isreal(roots)].real
    if not roots.size:
        raise LoopError(f"f(vctrl) never reaches {target:g}")
    centre = vctrl.mean()
    return float(roots[np.argmin(np.abs(roots - centre))])


def gain_at(vctrl, frequency, point):
    """df/dvctrl of a quadratic fit of f(vctrl) at point."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.size < 3 or vctrl.shape != frequency.shape:
        raise LoopError("the gain needs three or more points of f(vctrl)")
    return float(np.polyval(np.polyder(np.polyfit(vctrl, frequency, 2)), point))


def nearest_band(crossings_by_band, centre):
    """Band whose crossing voltage lies nearest centre; ties go to the lower band."""
    if not crossings_by_band:
        raise LoopError("no band reaches the target frequency")
    return min(sorted(crossings_by_band), key=lambda band: abs(crossings_by_band[band] - centre))


def rising_edges(data, name, level):
    """Rising crossings of one vector of a read_wrdata table."""
    if name not in data:
        raise LoopError(f"the waveform file has no vector {name!r}")
    return crossings(data["time"], data[name], level, "rise")
