# =============================================================================
# fit.py : parameter set of one corner from its block runs
# =============================================================================
"""The equations that turn the model bench's block runs into a parameter set.

Each function takes measured numbers and returns a group of the set, so that
the fit can be tested on known answers without a simulator.
"""

import math

import numpy as np

from lumphase.model import params as model_params

BANDS = model_params.BANDS
CODES = model_params.CODES


class FitError(ValueError):
    """Block runs that cannot be fitted."""


# =============================================================================
# Ring
# =============================================================================
# The bank adds capacitance, so the period is linear in the bank's weight:
#     1 / f(b, v) = A(v) + w(b, v) B(v)
# with A = 1 / f(0, v), B = 1 / f(15, v) - A, w(0) = 0 and w(15) = 1. Every
# band is measured at both window ends, which gives w(b) there, and w is
# taken as linear in v between and beyond them. Bands 0 and 15 are measured
# on the whole grid.
def bank_weights(table, ends):
    """w(b, v) of every band at the two window ends, from {(band, v): Hz}."""
    weights = np.empty((BANDS, 2))
    for column, v in enumerate(ends):
        fast, slow = 1 / _at(table, 0, v), 1 / _at(table, BANDS - 1, v)
        if not slow > fast:
            raise FitError(f"band {BANDS - 1} is not slower than band 0 at {v} V")
        for band in range(BANDS):
            weights[band, column] = (1 / _at(table, band, v) - fast) / (slow - fast)
    return weights


def ring_rows(table, grid, ends):
    """f(b, v) for every band on grid at one temperature."""
    grid = np.asarray(grid, dtype=float)
    weights = bank_weights(table, ends)
    share = (grid - ends[0]) / (ends[1] - ends[0])
    fast = np.array([1 / _at(table, 0, v) for v in grid])
    slow = np.array([1 / _at(table, BANDS - 1, v) for v in grid])
    rows = np.empty((BANDS, grid.size))
    for band in range(BANDS):
        weight = weights[band, 0] + share * (weights[band, 1] - weights[band, 0])
        rows[band] = 1 / (fast + weight * (slow - fast))
    return rows


def ring_check(rows, table, grid):
    """Largest distance in % of the rows from the points of table that they did not use."""
    worst = 0.0
    for (band, v), measured in table.items():
        index = np.nonzero(np.isclose(grid, v))[0]
        if index.size:
            worst = max(worst, abs(rows[band, index[0]] / measured - 1) * 100)
    return worst


RING_FALL_PCT = 0.5


def ring_fall(rows, grid, label="the ring table"):
    """Largest fall in % of any band's frequency between rising grid points, which must stay within RING_FALL_PCT.

    rows is f(b, v) on grid; a band's points may also come as a table
    {(band, v): Hz} of the reads of a sweep.
    """
    if isinstance(rows, dict):
        bands = sorted({band for band, _ in rows})
        lines = []
        for band in bands:
            points = sorted((v, value) for (key, v), value in rows.items() if key == band)
            lines.append((band, np.array([v for v, _ in points]), np.array([value for _, value in points])))
    else:
        rows = np.asarray(rows, dtype=float)
        grid = np.asarray(grid, dtype=float)
        if rows.ndim != 2 or rows.shape[1] != grid.size or np.any(np.diff(grid) <= 0):
            raise FitError(f"{label}: rows and a rising grid of the same length are needed")
        lines = [(band, grid, rows[band]) for band in range(rows.shape[0])]
    worst, where = 0.0, None
    for band, volts, values in lines:
        if values.size < 2:
            continue
        if not np.all(values > 0):
            raise FitError(f"{label}: band {band} has a frequency that is not positive")
        falls = (1 - values[1:] / values[:-1]) * 100
        index = int(np.argmax(falls))
        if falls[index] > worst:
            worst, where = float(falls[index]), (band, volts[index], volts[index + 1])
    if worst > RING_FALL_PCT:
        band, low, high = where
        raise FitError(f"{label}: band {band} falls by {worst:.2f} % from {low:.3f} to {high:.3f} V, "
                       f"more than {RING_FALL_PCT} %")
    return worst


def temperature_rows(rows, grid, ends, corner_table, other_table):
    """f(b, v) at another temperature: the corner's rows times the ratio measured there.

    The ratio is measured on a few bands at a few control voltages. It is
    quadratic in v through those points and linear in the bank weight.
    """
    grid = np.asarray(grid, dtype=float)
    weights = bank_weights(corner_table, ends).mean(axis=1)
    bands = sorted({band for band, _ in other_table})
    volts = sorted({v for _, v in other_table})
    if len(bands) < 2 or len(volts) < 3:
        raise FitError("a temperature needs two bands or more at three control voltages or more")
    ratios = np.empty((len(bands), grid.size))
    for row, band in enumerate(bands):
        measured = [_at(other_table, band, v) / _at(corner_table, band, v) for v in volts]
        ratios[row] = np.polyval(np.polyfit(volts, measured, 2), np.clip(grid, volts[0], volts[-1]))
    band_weights = weights[bands]
    order = np.argsort(band_weights)
    out = np.empty_like(rows)
    for band in range(BANDS):
        for column in range(grid.size):
            out[band, column] = rows[band, column] * np.interp(weights[band], band_weights[order],
                                                               ratios[order, column])
    return out


def _at(table, band, v):
    for (key_band, key_v), value in table.items():
        if key_band == band and math.isclose(key_v, v, abs_tol=1e-6):
            if not value > 0:
                raise FitError(f"band {band} at {v} V has no positive frequency")
            return value
    raise FitError(f"no run of band {band} at {v} V")


# =============================================================================
# DTC
# =============================================================================
# The DTC's stages are switched by the code's bits: the five low bits load
# one stage in binary steps, bit 5 one stage, bit 6 two and bit 7 four, and
# every stage ends in a buffer that restores its edge, so the upper bits add.
# The shared stage's delay bends with its load x = c & 31 (in units of bit
# 0's capacitor) as F1 x + F2 x^2, so with each bit's own step w_k measured
#     d(c) = d(0) + sum_k b_k w_k + F2 (x^2 - sum_k b_k 4^k)
# and F2 comes from code 31.
LOW_BITS = 5
FIT_CODES = [0, 1, 2, 4, 8, 16, 31, 32, 64, 128]


def dtc_table(codes, delays):
    """Delay at all 256 codes from measured codes, and the fit's worst miss on the codes it did not use."""
    measured = {int(code): float(delay) for code, delay in zip(codes, delays)}
    missing = [code for code in FIT_CODES if code not in measured]
    if missing:
        raise FitError(f"the DTC run lacks codes {missing}")
    base = measured[0]
    weights = [measured[1 << bit] - base for bit in range(8)]
    low_all = (1 << LOW_BITS) - 1
    cross = low_all ** 2 - sum(4 ** bit for bit in range(LOW_BITS))
    bend = (measured[low_all] - base - sum(weights[:LOW_BITS])) / cross

    def model(code):
        low = code & low_all
        value = base + sum(weights[bit] for bit in range(8) if (code >> bit) & 1)
        return value + bend * (low ** 2 - sum(4 ** bit for bit in range(LOW_BITS) if (low >> bit) & 1))

    table = np.array([model(code) for code in range(CODES)])
    checks = [abs(model(code) - delay) for code, delay in measured.items() if code not in FIT_CODES]
    worst = max(checks) if checks else float("nan")
    if np.any(np.diff(table) < 0):
        raise FitError("the fitted DTC delay is not monotonic in code")
    return table, worst


def dtc_linearity(table):
    """LSB from the end points and the INL in LSB against that line."""
    table = np.asarray(table, dtype=float)
    lsb = (table[-1] - table[0]) / (table.size - 1)
    line = table[0] + lsb * np.arange(table.size)
    return lsb, float(np.max(np.abs(table - line)) / lsb)


def dtc_at_temperature(table, corner_ends, other_ends):
    """The corner's table mapped through the line that takes its codes 0 and 255 to another temperature's."""
    (low, high), (other_low, other_high) = corner_ends, other_ends
    if not high > low or not other_high > other_low:
        raise FitError("code 255 is not slower than code 0")
    scale = (other_high - other_low) / (high - low)
    return other_low + (np.asarray(table) - low) * scale


# =============================================================================
# Arbiter
# =============================================================================
def arbiter_spread(nominal_offset, samples):
    """Random spread that the spur runs take, with the samples' own deviation and worst distance.

    The spread is the samples' standard deviation, raised where needed so
    that three of it reach the sample farthest from the nominal offset of
    the same run.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2 or not np.all(np.isfinite(samples)):
        raise FitError("the arbiter spread needs two finite samples or more")
    deviation = float(np.std(samples, ddof=1))
    worst = float(np.max(np.abs(samples - nominal_offset)))
    return max(deviation, worst / 3), deviation, worst


def trim_fit(shifts, mid=64, top=127, step_codes=(32, 96)):
    """Step near mid-code and the shifts at both ends, from the threshold shift of each code.

    shifts maps a code to its threshold less mid-code's. The curve must rise
    with the code through every code measured.
    """
    needed = {0, mid, top, *step_codes}
    missing = sorted(needed - set(shifts))
    if missing:
        raise FitError(f"the trim curve lacks codes {missing}")
    codes = sorted(shifts)
    values = np.array([shifts[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise FitError("the trim's threshold does not rise with the code: "
                       + " ".join(f"{code}:{value * 1e12:+.1f}" for code, value in zip(codes, values)))
    below, above = step_codes
    step = (shifts[above] - shifts[below]) / (above - below)
    return float(step), float(shifts[0] - shifts[mid]), float(shifts[top] - shifts[mid])


def trim_shift(shifts, code):
    """Threshold shift at a code, linear between the codes measured."""
    codes = sorted(shifts)
    return float(np.interp(code, codes, [shifts[key] for key in codes]))


def centring_code(raw, shifts, top=127):
    """Code whose shift brings a raw offset nearest zero, on the measured curve."""
    if not np.isfinite(raw):
        raise FitError("the raw offset is not finite")
    grid = np.arange(top + 1)
    residual = np.abs(raw + np.array([trim_shift(shifts, code) for code in grid]))
    return int(grid[np.argmin(residual)])


def trim_margin(raw, low, high):
    """How far the shift that cancels a raw offset lies inside the trim's range (negative outside)."""
    if not low < 0 < high:
        raise FitError(f"the trim's range {low * 1e12:+.1f} to {high * 1e12:+.1f} ps does not hold zero")
    return float(min(-low - raw, high + raw))


# =============================================================================
# Noise
# =============================================================================
def bias_frequency_noise(frequency, vbn_referred, vbp_referred, kvco):
    """Ring frequency noise in Hz^2/Hz from the bias lines' noise referred to vctrl.

    A starved ring's period is the sum of a rise set by the PMOS current and
    a fall set by the NMOS one. Noise from ahead of vbn moves both lines, and
    referred to vctrl it is the same from either line. Noise that only one
    line carries moves half the period. The mean of the two referred densities
    covers the first exactly and counts the second twice, which is taken as
    the safe side.
    """
    vbn_referred = np.asarray(vbn_referred, dtype=float)
    vbp_referred = np.asarray(vbp_referred, dtype=float)
    if vbn_referred.shape != vbp_referred.shape or np.any(vbn_referred <= 0) or np.any(vbp_referred <= 0):
        raise FitError("the bias noise densities must be positive and of equal length")
    return np.asarray(frequency, dtype=float), kvco ** 2 * (vbn_referred + vbp_referred) / 2
