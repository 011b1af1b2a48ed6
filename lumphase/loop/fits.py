# =============================================================================
# fits.py : DTC and ring fits of the loop bench
# =============================================================================

import warnings

import numpy as np
from scipy import optimize

from lumphase import loop_measure as measure
from lumphase.channel import DEFAULT_CHANNEL, deck_values
from lumphase.corner import BenchError, ngspice, pwl_clock, render, wave
from lumphase.loop.plan import (LAG_AFTER, LAG_EDGE, LAG_SETTLED_CYCLES, LAG_SHARE, LAG_STEP,
                                BANDS, DTC_FIT_CODES, DTC_FIT_TMAX, PRESET, REFERENCE_PERIOD, RING_FIRST_FROM,
                                RING_MEASURE_FROM, RING_READ_CYCLES, RING_RUN, RING_RUN_CAP, TEMPLATES, WINDOW,
                                lag_moment, read_length)
from lumphase.loop.xtor import steady_frequency, top_frequency
from lumphase.waves import first_period


def dtc_delays(corner, codes, stand_ins=()):
    """Reference-port-to-PFD delay at each code, one reference edge a code, loaded as in the loop."""
    edges = [10e-9 + k * REFERENCE_PERIOD for k in range(len(codes))]
    feedback = [edge + REFERENCE_PERIOD / 2 for edge in edges]
    changes = [edge + 0.6 * REFERENCE_PERIOD for edge in edges[:-1]]
    bits = {}
    for bit in range(8):
        levels = [corner.vdd if (code >> bit) & 1 else 0.0 for code in codes]
        points = [(0.0, levels[0])]
        for moment, before, after in zip(changes, levels, levels[1:]):
            points += [(moment, before), (moment + 100e-12, after)]
        bits[f"CODE{bit}_PWL"] = " ".join(f"{moment:.6e} {level:g}" for moment, level in points)

    # Nothing else switches while the DTC ramps, so ngspice takes long steps
    # on the ramp. At ss 125 C a 50 ps limit put the code-0 delay 72 ps late
    # and 30 ps still 29 ps late, against 10 ps and the settling run.
    text = render(TEMPLATES / "dtc_fit.sp", dict(deck_values(corner, stand_ins), **bits, **{
        "REF_PWL": pwl_clock(edges, corner.vdd), "FB_PWL": pwl_clock(feedback, corner.vdd, width=2e-9),
        "STOP": f"{edges[-1] + REFERENCE_PERIOD / 2:.6e}", "TMAX": f"{DTC_FIT_TMAX:.6e}"}))
    ngspice(corner, "dtc_fit", text)
    data = wave(corner, "dtc_fit.txt")
    level = corner.vdd / 2
    count = len(codes)
    source = measure.rising_edges(data, "ref", level)
    delayed = measure.rising_edges(data, "ref_dly", level)
    if source.size < count or delayed.size < count:
        raise BenchError(f"dtc_fit: fewer than {count} reference edges came through the DTC")
    delay = delayed[:count] - source[:count]
    if np.any(delay <= 0) or np.any(delay > REFERENCE_PERIOD / 2):
        raise BenchError(f"dtc_fit: delays {delay * 1e12} ps do not pair the edges")
    return delay


def fit_dtc(corner, channel, stand_ins):
    """Reference-port-to-PFD delay across the codes, loaded and stepped as in the loop."""
    delay = dtc_delays(corner, DTC_FIT_CODES, stand_ins)
    codes = np.array(DTC_FIT_CODES[1:])
    delays = delay[1:]
    span = (delays[-1] - delays[0]) / (codes[-1] - codes[0])
    if span <= 0:
        raise BenchError("dtc_fit: code 255 is not slower than code 0")
    return {"offset": float(delays[0]), "span_lsb": float(span),
            "lsb": loop_lsb(codes, delays, 1 / channel.target), "codes": codes, "delays": delays}


def loop_lsb(codes, delays, period):
    """LSB of the chord from code 0 to the code G that spans one VCO period.

    The loop's codes lie between 0 and G, so the chord over them sets the
    gain, rather than the span over all 255 codes, which the DTC's bow moves.
    """
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float) - delays[0]
    if codes.size < 2 or codes[0] != 0 or np.any(np.diff(codes) <= 0) or np.any(np.diff(delays) <= 0):
        raise BenchError("dtc_fit: the delays do not rise with the code from code 0")
    if period > delays[-1] or period <= 0:
        raise BenchError(f"dtc_fit: the DTC spans {delays[-1] * 1e12:.0f} ps, "
                         f"less than the VCO period of {period * 1e12:.0f} ps")
    gain = float(np.interp(period, delays, codes))
    return period / gain


def ring_deck(corner, name, band, control, stop):
    bits = {f"BANK{bit}": corner.vdd if (band >> bit) & 1 else 0 for bit in range(4)}
    bits.update({f"BANK_N{bit}": 0 if (band >> bit) & 1 else corner.vdd for bit in range(4)})
    text = render(TEMPLATES / "ring_fit.sp", dict(deck_values(corner), **bits, **{
        "VCTRL": control, "STOP": f"{stop:.6e}", "OUTPUT": f"{name}.txt"}))
    seconds = ngspice(corner, name, text)
    return wave(corner, f"{name}.txt"), seconds


def ring_point(corner, band, vctrl):
    """Settled frequency of the ring alone at one band and vctrl.

    A ring too slow to give RING_READ_CYCLES periods in the read window is
    run again, as long as the period of its first stretch asks.
    """
    name = f"ring_b{band:02d}_{int(round(vctrl * 1000)):04d}"
    level = corner.vdd / 2
    data, _ = ring_deck(corner, name, band, f"{vctrl:.4f}", RING_RUN)
    period = first_period(data["time"], data["clk"], level, RING_FIRST_FROM, RING_MEASURE_FROM,
                          name=f"{name}: the ring")
    stop = read_length(RING_MEASURE_FROM, period, RING_READ_CYCLES, RING_RUN_CAP * RING_RUN)
    if stop > RING_RUN:
        data, _ = ring_deck(corner, name, band, f"{vctrl:.4f}", stop)
    return steady_frequency(data, "clk", level, RING_MEASURE_FROM, f"{name}: the ring")


# -----------------------------------------------------------------------------
# Lag of the ring's frequency behind vctrl
# -----------------------------------------------------------------------------
def lag_run(corner, band, vctrl, period):
    """Small vctrl step with the ring running at vctrl: the lag of its frequency and the step's Kvco.

    period is the ring's measured period near vctrl, which places the step.
    """
    low, high = vctrl - LAG_STEP / 2, vctrl + LAG_STEP / 2
    moment = lag_moment(period)
    control = (f"pwl(0 {low:.4f} {moment - LAG_EDGE / 2:.6e} {low:.4f} "
               f"{moment + LAG_EDGE / 2:.6e} {high:.4f})")
    data, seconds = ring_deck(corner, f"lag_b{band:02d}", band, control, moment + LAG_AFTER)
    edges = measure.rising_edges(data, "clk", corner.vdd / 2)
    lag, before, after = step_lag(edges[edges >= RING_MEASURE_FROM], moment)
    return {"lag": lag, "kvco": (after - before) / LAG_STEP, "vctrl": (low, high), "seconds": seconds}


def step_lag(edges, moment, settled=LAG_SETTLED_CYCLES):
    """Time from moment until the cycle frequency has made 63 % of its change, and the change.

    Each cycle's frequency stands at the middle of its period. The ring
    alone is still speeding up slowly when it is stepped (its floor current
    settles over microseconds), so a straight drift common to both sides is
    fitted with the step, f = a + b (t - moment) + c (1 - exp(-(t - moment) / lag))
    after the step, and the drift is taken out before the 63 % point is read.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 * settled + 2 or edges[0] >= moment or edges[-1] <= moment:
        raise BenchError(f"lag: {edges.size} ring edges do not span the step with {settled} cycles each side")
    frequency = 1 / np.diff(edges)
    middle = 0.5 * (edges[1:] + edges[:-1])
    ahead = edges[1:] <= moment
    if np.count_nonzero(ahead) < settled:
        raise BenchError("lag: too few ring cycles ahead of the step")
    drift, level = np.polyfit(middle[ahead] - moment, frequency[ahead], 1)
    change = float(np.mean(frequency[-settled:]) - level - drift * (middle[-1] - moment))
    if not abs(change) > 1e-3 * level:
        raise BenchError("lag: the ring's frequency did not follow the step")
    guess = share_crossing(frequency - drift * (middle - moment), middle, ahead, level, level + change)

    def response(t, a, b, c, lag):
        since = np.maximum(t - moment, 0.0)
        return a + b * (t - moment) + c * -np.expm1(-since / lag)

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", optimize.OptimizeWarning)
            (level, drift, change, _), _ = optimize.curve_fit(
                response, middle, frequency, p0=(level, drift, change, max(guess - moment, 1e-10)))
    except (RuntimeError, ValueError, optimize.OptimizeWarning):
        raise BenchError("lag: no exponential fits the ring's frequency after the step") from None
    if not abs(change) > 1e-3 * level:
        raise BenchError("lag: the ring's frequency did not follow the step")
    when = share_crossing(frequency - drift * (middle - moment), middle, ahead, level, level + change)
    return float(max(when - moment, 0.0)), float(level), float(level + change)


def share_crossing(frequency, middle, ahead, before, after):
    share = (frequency - before) / (after - before)
    crossed = np.nonzero(~ahead & (share >= LAG_SHARE))[0]
    if not crossed.size:
        raise BenchError("lag: the ring's frequency did not follow the step")
    index = crossed[0]
    return np.interp(LAG_SHARE, share[index - 1:index + 1], middle[index - 1:index + 1])


def band_guess(low, high, f_low, f_high, target):
    """Band strictly between low and high where the period of the ring reaches 1 / target.

    The bank adds load in equal steps, so the period rises nearly in a
    straight line with the band, and a guess read off that line usually
    lands on one side of the crossing or the other.
    """
    if f_high == f_low:
        return (low + high) // 2
    share = (1 / target - 1 / f_low) / (1 / f_high - 1 / f_low)
    return int(min(max(round(low + share * (high - low)), low + 1), high - 1))


def band_points(corner, target):
    """Band that puts target nearest the preset, five points of f(vctrl) on it, and the runs made."""
    cache = {}

    def frequency(band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in cache:
            cache[key] = ring_point(corner, band, vctrl)
        return cache[key]

    # bank code falls or rises monotonically with frequency; search it at the preset
    low, high = 0, BANDS - 1
    rising = frequency(high, PRESET) > frequency(low, PRESET)
    while high - low > 1:
        middle = band_guess(low, high, frequency(low, PRESET), frequency(high, PRESET), target)
        if (frequency(middle, PRESET) > target) == rising:
            high = middle
        else:
            low = middle
    crossings = {}
    for band in (low, high):
        points = [PRESET - 0.1, PRESET, PRESET + 0.1]
        values = [frequency(band, point) for point in points]
        try:
            crossings[band] = measure.control_for(points, values, target)
        except measure.LoopError:
            continue
    band = measure.nearest_band(crossings, PRESET)
    points = [PRESET - 0.2, PRESET - 0.1, PRESET, PRESET + 0.1, PRESET + 0.2]
    values = np.array([frequency(band, point) for point in points])
    return band, points, values, len(cache)


def fit_ring(corner, channel, mmd, keep_state=False):
    """Band that puts the target nearest the preset, and f(vctrl) on it as the top runs.

    With keep_state the top's final node voltages are returned as well.
    """
    band, points, values, runs = band_points(corner, channel.target)

    # The fit points are taken before the ring has fully settled, and the ring
    # alone does not run exactly as the ring inside the top. A difference of
    # 0.25 % is a drift of 50 ps a reference cycle in the transistor run, so
    # one settled point of the top at the crossing scales the curve. The
    # crossing, the settling run's ring and the model all read one cubic
    # through the points, because a linear or quadratic reading of the same
    # points differed from it by up to 1500 ppm at the lock point.
    curve = np.polyfit(points, values, 3)
    crossing = curve_crossing(curve, channel.target, PRESET)
    period = 1 / float(np.polyval(curve, crossing))
    top = top_frequency(corner, band, crossing, channel, mmd, state=keep_state, period=period, matched=True)
    ratio = (top[0] if keep_state else top) / float(np.polyval(curve, crossing))
    result = ring_result(band, points, values * ratio, curve * ratio, channel, crossing, ratio, runs)
    result["top_frequency"] = top[0] if keep_state else top
    if keep_state:
        result["top_state"] = top[1]
    return result


def ring_result(band, vctrl, frequency, curve, channel, crossing, ratio, runs):
    point = curve_crossing(curve, channel.target, crossing)
    return {"band": band, "vctrl": np.asarray(vctrl), "frequency": np.asarray(frequency), "curve": curve,
            "point": point, "kvco": float(np.polyval(np.polyder(curve), point)), "crossing": crossing,
            "top_ratio": ratio, "runs": runs}


def curve_crossing(curve, target, centre):
    """Control voltage nearest centre at which the polynomial curve reaches target."""
    roots = np.roots(np.asarray(curve, dtype=float) - np.r_[np.zeros(len(curve) - 1), target])
    roots = roots[np.isreal(roots)].real
    roots = roots[np.abs(roots - centre) < 0.5]
    if not roots.size:
        raise BenchError(f"the ring's curve does not reach {target / 1e6:.3f} MHz within 0.5 V of {centre:.3f} V")
    return float(roots[np.argmin(np.abs(roots - centre))])


def stand_in_ring(channel=DEFAULT_CHANNEL):
    """Nominal f(vctrl) for bring-up while the ring is not in the netlist."""
    vctrl = np.linspace(WINDOW[0], WINDOW[1], 8)
    frequency = channel.target * 0.97 * (1 + 0.43 * (vctrl - PRESET))
    return ring_result(-1, vctrl, frequency, np.polyfit(vctrl, frequency, 3), channel, PRESET, 1.0, 0)
