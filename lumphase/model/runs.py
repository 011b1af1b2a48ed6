# =============================================================================
# runs.py : block runs of the model bench at one corner
# =============================================================================
"""Block runs that the model's parameter set is fitted from.

Every run fills a deck under benches/model with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST of the corner, runs it in the corner's folder and returns
what it measured, in seconds, hertz, amperes and volts.
"""

import math
import re

import numpy as np

from lumphase import loop_measure as measure
from lumphase.corner import ROOT, BenchError, ngspice, render, wave
from lumphase.waves import WaveError, crossings, first_period

DECKS = ROOT / "benches" / "model"
NODES = 8
BANDS = 16


# =============================================================================
# Corner variants
# =============================================================================
def header_variant(corner, name, temp=None, seed=None):
    """Copy of the corner's header at another temperature, or with mismatch on at a seed."""
    text = corner.header.read_text()
    if temp is not None:
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M)
        if count != 1:
            raise BenchError(f"{corner.header}: no single .temp line to change")
    if seed is not None:
        text, count = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", text,
                              flags=re.M | re.I)
        if count != 1:
            raise BenchError(f"{corner.header}: no single MC_MM_SWITCH line to turn mismatch on")
        text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
        if count != 1:
            raise BenchError(f"{corner.header}: no single seed option to change")
    path = (corner.directory / f"header_{name}.spice").resolve()
    path.write_text(text)
    return path


def _fill(corner, header, values):
    return dict({"HEADER": header, "NETLIST": corner.netlist, "ROOT": ROOT}, **values)


def breakpoints(windows, step):
    """A dummy source whose PWL corners hold the time step to step inside each window.

    ngspice sets a breakpoint at every PWL corner, so the edges that a run
    measures are resolved to step while the quiet time between them goes by
    in long steps.
    """
    moments = np.unique(np.concatenate([np.arange(start, end, step) for start, end in windows]))
    words = ["0", "0"] + [word for moment in moments[moments > 0] for word in (f"{moment:.6e}", "0")]
    lines = ["Vbrk brk 0 pwl(" + " ".join(words[:12])]
    lines += ["+ " + " ".join(words[index:index + 12]) for index in range(12, len(words), 12)]
    lines[-1] += ")"
    return "\n".join(lines) + "\nRbrk brk 0 1k"


def _pwl(points, edge):
    words = ["0", f"{points[0][1]:.6g}"]
    for moment, level in points[1:]:
        words += [f"{moment:.6e}", words[-1], f"{moment + edge:.6e}", f"{level:.6g}"]
    return "pwl(" + " ".join(words) + ")"


# =============================================================================
# Ring: frequency over bands and control voltages
# =============================================================================
# The ring is released at 1.5 ns and its starving biases move by about
# RING_START_SHARE of frequency between rest and run. After a vctrl step the
# frequency makes 63 % of its change in the lag measured by ring_lag and the
# rest decays with the tail time constant measured there, and a step of dv
# moves it by at most RING_RELATIVE_GAIN dv of itself, so each step waits
# until its change is within RING_SETTLED. Steps only ascend, because a
# falling step starves the bias lines and settles far slower than a small one.
# A band change moves the bias lines too, through the ring's load on them, by
# about RING_BAND_SHARE of frequency for each unit of log frequency change
# (0.25 % from band 15 to band 0 at tt), and settles with the same lag.
RING_START = 1.5e-9
RING_START_SHARE = 0.15
RING_RELATIVE_GAIN = 1.0
RING_BAND_SHARE = 0.005
RING_SETTLED = 2e-3
RING_FALL_V = 0.005
RING_BAND_SETTLE = 0.6e-9
RING_SETTLE_PERIODS = 0.6
RING_MEASURE_PERIODS = 2.3
RING_EDGE = 1e-9
RING_REPEAT_PCT = 0.5


def ring_settle(lag, previous, vctrl, share=None):
    """Wait after moving vctrl from previous (None at the start) to vctrl, or after a band change of share.

    lag(v) gives the 63 % time and the tail time constant at v, in seconds.
    """
    if previous is None:
        share = RING_START_SHARE
        rise, tail = lag(vctrl)
    else:
        share = RING_RELATIVE_GAIN * abs(vctrl - previous) if share is None else share
        rise, tail = (max(pair) for pair in zip(lag(previous), lag(vctrl)))
    if not (rise > 0 and tail > 0):
        raise BenchError(f"ring sweep: the lag at {vctrl:.3f} V is not positive")
    if share <= RING_SETTLED:
        return 0.0
    return rise + tail * max(math.log((1 - LAG_SHARE) * share / RING_SETTLED), 0.0)


def ring_plan(points, period, lag):
    """(band, vctrl, start, measure_from, end) for each (band, vctrl) in order.

    period(band, vctrl) gives each point's period, read on the ring itself.
    """
    plan, moment, previous = [], RING_START, None
    for band, vctrl in points:
        if previous is not None and vctrl < previous - RING_FALL_V:
            raise BenchError(f"ring sweep: vctrl falls from {previous:.3f} to {vctrl:.3f} V, "
                             "and a falling step does not settle within the lag")
        cycle = period(band, vctrl)
        settle = RING_BAND_SETTLE + RING_SETTLE_PERIODS * cycle
        if previous is None or vctrl != previous:
            settle += ring_settle(lag, previous, vctrl)
        elif band != plan[-1][0]:
            change = abs(math.log(cycle / period(plan[-1][0], vctrl)))
            settle += ring_settle(lag, vctrl, vctrl, RING_BAND_SHARE * change)
        end = moment + settle + RING_MEASURE_PERIODS * cycle
        plan.append((band, vctrl, moment, moment + settle, end))
        moment, previous = end, vctrl
    return plan


# -----------------------------------------------------------------------------
# First stretch: periods read before the sweep is planned
# -----------------------------------------------------------------------------
# The sweep's windows are sized from periods that the bench reads on a short
# run of its own, never from an estimate of the drawn ring. Each band of that
# run lasts until n0 has risen RING_FIRST_SKIP times after the release or the
# band change and RING_FIRST_EDGES times more, checked every RING_FIRST_STRETCH
# and at most RING_FIRST_CAP times, so a slow ring simply runs longer.
RING_FIRST_SKIP = 1
RING_FIRST_EDGES = 4
RING_FIRST_STRETCH = 1e-9
RING_FIRST_CAP = 120
RING_RELEASE = 1.55e-9
RING_READ_LEAST = 1.5
RING_REPLANS = 1


def first_segments(bands, vdd):
    """Control lines that hold each band until its edges are counted, then write its span."""
    wanted = RING_FIRST_SKIP + RING_FIRST_EDGES
    lines = []
    for index, band in enumerate(bands):
        lines.append(f"* band {band}")
        if index:
            lines += [f"alter vb{bit} dc = {vdd * ((band >> bit) & 1):g}" for bit in range(4)]
            lines.append("let t_from = time[length(time) - 1]")
        lines += ["let count = 0", "let done = 0", "while done eq 0",
                  "  let last = length(time) - 1", "  let before = length(time) - 2",
                  "  let rise = (v(n0)[1,$&last] gt vh) * (v(n0)[0,$&before] le vh) * (time[1,$&last] gt t_from)",
                  "  let edges = mean(rise) * length(rise)", "  let count = count + 1",
                  f"  let done = (edges ge {wanted}) + (count gt cap)", "  if done eq 0",
                  f"    let t_next = time[length(time) - 1] + {RING_FIRST_STRETCH:.4e}", "    delete all",
                  "    stop when time > $&t_next", "    resume", "  end", "end",
                  "let t_now = time[length(time) - 1]", f"echo first_band_{band} = $&t_from $&t_now"]
    return "\n".join(lines)


def first_stretch(corner, name, header, vctrl, bands):
    """{band: period} read on one run of the ring at vctrl, the bands in order, and the run time."""
    end = RING_RELEASE + len(bands) * (RING_FIRST_CAP + 2) * RING_FIRST_STRETCH
    levels = {f"B{bit}": f"{corner.vdd * ((bands[0] >> bit) & 1):g}" for bit in range(4)}
    text = render(DECKS / "ring_first.sp", _fill(corner, header, dict(levels, **{
        "VCTRL": f"{vctrl:.4f}", "LEVEL": f"{corner.vdd / 2:.4f}", "RELEASE": f"{RING_RELEASE:.4e}",
        "CAP": RING_FIRST_CAP, "STRETCH": f"{RING_FIRST_STRETCH:.4e}", "SKIP": RING_FIRST_SKIP,
        "EDGES": RING_FIRST_EDGES, "FIRST_STOP": f"{RING_RELEASE + RING_FIRST_STRETCH:.4e}",
        "END": f"{end:.4e}", "SEGMENTS": first_segments(bands, corner.vdd), "OUTPUT": f"{name}.txt"})))
    seconds = ngspice(corner, name, text)
    log = (corner.directory / f"{name}.log").read_text(errors="replace")
    spans = {band: echo_values(log, f"first_band_{band}", 2) for band in bands}
    return stretch_periods(wave(corner, f"{name}.txt"), spans, corner.vdd / 2, f"{name}: n0"), seconds


def stretch_periods(data, spans, level, name="n0"):
    """{band: mean period of n0} over each band's span, after its first RING_FIRST_SKIP edges."""
    if "v(n0)" not in data:
        raise WaveError(f"{name}: the first stretch has no v(n0)")
    periods = {}
    for band, (start, end) in spans.items():
        edges = crossings(data["time"], data["v(n0)"], level, "rise")
        edges = edges[(edges > start) & (edges <= end)]
        begin = edges[RING_FIRST_SKIP - 1] if edges.size >= RING_FIRST_SKIP else start
        periods[band] = first_period(data["time"], data["v(n0)"], level, begin, end, least=RING_FIRST_EDGES,
                                     name=f"{name} on band {band}")
    return periods


def period_table(anchors):
    """period(band, vctrl) from measured {(band, vctrl): period}.

    A measured point is returned as read. Between measured bands at one
    level the period is linear in the band code, as a weighted bank makes
    it, and between levels its logarithm is linear in vctrl, which lies
    above a falling convex curve and so errs long. Outside the measured
    bands and levels the nearest is taken.
    """
    if not anchors or min(anchors.values()) <= 0:
        raise BenchError("ring periods: no measured period, or one that is not positive")
    by_level = {}
    for (band, vctrl), period in anchors.items():
        by_level.setdefault(float(vctrl), {})[int(band)] = float(period)
    levels = np.array(sorted(by_level))

    def at_level(level, band):
        bands = sorted(by_level[level])
        values = [by_level[level][code] for code in bands]
        return float(np.interp(band, bands, values))

    def period(band, vctrl):
        if (band, vctrl) in anchors:
            return float(anchors[(band, vctrl)])
        if vctrl <= levels[0] or vctrl >= levels[-1] or levels.size == 1:
            return at_level(levels[0] if vctrl <= levels[0] else levels[-1], band)
        upper = int(np.searchsorted(levels, vctrl))
        low, high = levels[upper - 1], levels[upper]
        share = (vctrl - low) / (high - low)
        return math.exp((1 - share) * math.log(at_level(low, band)) + share * math.log(at_level(high, band)))

    return period


def short_reads(plan, reads):
    """Points whose read window holds fewer than RING_READ_LEAST of their own measured periods."""
    return [(band, vctrl) for (band, vctrl, _, start, end), (_, frequency) in zip(plan, reads)
            if (end - start) * frequency < RING_READ_LEAST]


def lag_line(lag_s, lag_vctrl_v, tail_s=None, below=True, scale=1.0):
    """lag(v) -> (63 % time, tail time constant), linear through the two ends and clamped above.

    With below set the line is extended under the window's low end, where
    the bias current is lower and the lag longer, so that a sweep starting
    there waits long enough. Without tail_s the tail is taken as the lag.
    """
    tail_s = lag_s if tail_s is None else tail_s
    (v_low, v_high) = lag_vctrl_v
    if not (min(lag_s) > 0 and min(tail_s) > 0 and v_high > v_low):
        raise BenchError(f"lag: {lag_s} s at {lag_vctrl_v} V is not a positive lag at two rising vctrl")

    def line(pair, v):
        low, high = pair
        if v >= v_high:
            return high
        if v <= v_low and not below:
            return low
        return max(low + (high - low) / (v_high - v_low) * (v - v_low), min(low, high))

    return lambda v: (scale * line(lag_s, v), scale * line(tail_s, v))


def ring_stimulus(plan, vdd):
    lines = []
    for bit in range(4):
        steps = [(0.0, vdd * ((plan[0][0] >> bit) & 1))]
        steps += [(start, vdd * ((band >> bit) & 1)) for band, _, start, _, _ in plan]
        lines.append(f"Vb{bit} b{bit}_src 0 {_pwl(steps, RING_EDGE)}")
    steps = [(0.0, plan[0][1])] + [(start, vctrl) for _, vctrl, start, _, _ in plan]
    lines.append(f"Vctl vc_src 0 {_pwl(steps, RING_EDGE)}")
    return "\n".join(lines)


def window_edges(data, level, start, end):
    """Rising edges of n0 to n7 between start and end, in node order."""
    edges = []
    for node in range(NODES):
        name = f"v(n{node})"
        if name not in data:
            raise BenchError(f"the ring waveform has no {name}")
        found = crossings(data["time"], data[name], level, "rise")
        edges.append(found[(found >= start) & (found <= end)])
    return edges


def node_frequency(data, level, start, end):
    """Mean frequency over the rising edges of n0 to n7 between start and end."""
    periods = []
    for node, edges in enumerate(window_edges(data, level, start, end)):
        if edges.size < 2:
            raise BenchError(f"n{node} has {edges.size} rising edges in "
                             f"{start * 1e9:.2f} to {end * 1e9:.2f} ns, so the ring did not run")
        periods.append((edges[-1] - edges[0]) / (edges.size - 1))
    return 1.0 / float(np.mean(periods))


def ring_sweep(corner, name, header, points, period, lag):
    """{(band, vctrl): Hz} for points visited in order in one transient, and its report.

    A point visited twice must read the same within RING_REPEAT_PCT, since
    the second read comes long after the first and shows whether the first
    had settled. The report holds the largest repeat difference in %.
    """
    seconds, simulated = 0.0, 0.0
    for attempt in range(RING_REPLANS + 1):
        plan = ring_plan(points, period, lag)
        label = name if attempt == 0 else f"{name}_{attempt}"
        text = render(DECKS / "ring.sp", _fill(corner, header, {
            "STIMULUS": ring_stimulus(plan, corner.vdd), "STOP": f"{plan[-1][4]:.6e}",
            "OUTPUT": f"{label}.txt"}))
        seconds += ngspice(corner, label, text)
        simulated += plan[-1][4]
        data = wave(corner, f"{label}.txt")
        reads, short = [], []
        for band, vctrl, _, start, end in plan:
            try:
                reads.append(((band, vctrl), node_frequency(data, corner.vdd / 2, start, end)))
            except BenchError:
                reads.append(((band, vctrl), pooled_frequency(data, corner.vdd / 2, start, end)))
                short.append((band, vctrl))
        short = sorted(set(short) | set(short_reads(plan, reads)), key=points.index)
        if not short:
            break
        if attempt == RING_REPLANS:
            band, vctrl = short[0]
            raise BenchError(f"{name}: band {band} at {vctrl:.3f} V was read over fewer than {RING_READ_LEAST} "
                             f"periods after {attempt + 1} plans from measured periods")
        # plan again from the periods that this run read
        period = period_table({key: 1 / frequency for key, frequency in reads})
    table, repeat = repeated_points(reads, name)
    return table, {"seconds": seconds, "repeat_pct": repeat, "simulated_s": simulated, "plans": attempt + 1}


def pooled_frequency(data, level, start, end):
    """Frequency from the rising edges of all eight nodes together, which come eight a period.

    It serves only to plan a read again where a window held too few edges
    of each node for node_frequency.
    """
    edges = np.sort(np.concatenate(window_edges(data, level, start, end)))
    if edges.size < 2:
        raise BenchError(f"the ring has {edges.size} rising edges in {start * 1e9:.2f} to {end * 1e9:.2f} ns "
                         "over all its nodes, so it did not run")
    return (edges.size - 1) / (NODES * (edges[-1] - edges[0]))


def repeated_points(reads, name="ring sweep"):
    """Table of the last read of each point, and the largest difference of a repeated read in %."""
    table, worst = {}, 0.0
    for key, value in reads:
        if key in table:
            difference = abs(value / table[key] - 1) * 100
            if difference > RING_REPEAT_PCT:
                raise BenchError(f"{name}: band {key[0]} at {key[1]:.3f} V read {table[key] / 1e6:.2f} and "
                                 f"then {value / 1e6:.2f} MHz, {difference:.2f} % apart, so the first read "
                                 "had not settled")
            worst = max(worst, difference)
        table[key] = value
    return table, worst


# =============================================================================
# Ring: lag of the frequency behind a small vctrl step
# =============================================================================
# Each window end is stepped on a ring of its own, and a held twin starts
# exactly as that ring does. The ring's start moves its frequency by 10 to
# 15 %, with a tail of about 30 ns at ss -40 C at the low end, so the lag is
# read on the difference from the twin.
#
# A run after the step lasts until its last quarter begins LAG_TAIL_COUNT
# tail time constants after the 63 % point, so less than 0.1 % of the step
# is left where the final frequency is read. The high end runs first, for
# LAG_FIRST_HIGH, and the low end, where the bias current is lower, first
# for LAG_LOW_COUNT times the length that the high end asked for, but never
# less than LAG_LOW_LEAST. A longer run follows only where the lag measured
# asks for more, up to LAG_AFTER.
LAG_STEP_V = 0.03
LAG_BEFORE = 35e-9
LAG_AFTER = 120e-9
LAG_FIRST_HIGH = 60e-9
LAG_LOW_COUNT = 2
# With lags near 1 ns the high end asks for 5 to 10 ns, and a quarter of twice
# that holds fewer than LAG_LEAST_PERIODS periods of a slow band. A quarter of
# 20 ns holds about 1.5 periods of each of the eight nodes at 300 MHz.
LAG_LOW_LEAST = 20e-9
LAG_TAIL_COUNT = 6
LAG_ROUND = 5e-9
LAG_RUNS = 3
LAG_EDGE = 0.1e-9
LAG_BASELINE = 10e-9
LAG_SHARE = 1 - math.exp(-1)
LAG_TAIL_SHARE = 0.95
LAG_SETTLED = 0.05
LAG_LEAST_PERIODS = 8
LAG_EDGE_GAP = 2e-9


def period_sequence(time, nodes, level, start, end):
    """(start, end) edge pairs of every period of every node inside start to end, in time order."""
    pairs = []
    for name, values in nodes.items():
        edges = crossings(time, values, level, "rise")
        edges = edges[(edges >= start) & (edges <= end)]
        if edges.size < 2:
            raise BenchError(f"{name} has {edges.size} rising edges in {start * 1e9:.2f} to "
                             f"{end * 1e9:.2f} ns, so the ring did not run")
        pairs.append(np.column_stack([edges[:-1], edges[1:]]))
    pairs = np.concatenate(pairs)
    return pairs[np.argsort(pairs.sum(axis=1))]


def step_lag(periods, step_time, end, share=LAG_SHARE, reference=None):
    """Time from a vctrl step at step_time until the frequency has made share of its change.

    With reference, the periods of a held twin, the frequency is taken as
    the difference from the twin's at the same moment. The frequency before
    is the mean over LAG_BASELINE ahead of the step,
    the frequency after is the mean over the last quarter of the run, and
    the third quarter must lie within LAG_SETTLED of the change from it, or
    the step did not settle inside the run. The crossing is interpolated
    between successive periods, each taken at its midpoint.
    """
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 2 or periods.shape[1] != 2 or np.any(periods[:, 1] <= periods[:, 0]):
        raise BenchError("lag: the periods must be (start, end) pairs of rising edges")
    middle = periods.mean(axis=1)
    frequency = 1 / (periods[:, 1] - periods[:, 0])
    if reference is not None:
        reference = np.asarray(reference, dtype=float)
        if reference.ndim != 2 or reference.shape[1] != 2 or reference.shape[0] < 2:
            raise BenchError("lag: the twin's periods must be (start, end) pairs of rising edges")
        if reference[0].mean() > middle[0] + LAG_EDGE_GAP or reference[-1].mean() < middle[-1] - LAG_EDGE_GAP:
            raise BenchError("lag: the twin's periods do not span the stepped ring's")
        frequency = frequency - np.interp(middle, reference.mean(axis=1),
                                          1 / (reference[:, 1] - reference[:, 0]))
    span = end - step_time
    before = (periods[:, 1] <= step_time) & (periods[:, 0] >= step_time - LAG_BASELINE)
    after = periods[:, 0] >= step_time
    third = after & (middle >= step_time + span / 2) & (middle < step_time + 3 * span / 4)
    last = after & (middle >= step_time + 3 * span / 4) & (periods[:, 1] <= end)
    for label, chosen in (("before the step", before), ("in the third quarter", third),
                          ("in the last quarter", last)):
        if np.count_nonzero(chosen) < LAG_LEAST_PERIODS:
            raise BenchError(f"lag: {np.count_nonzero(chosen)} periods {label}, fewer than {LAG_LEAST_PERIODS}")
    initial, final = float(frequency[before].mean()), float(frequency[last].mean())
    change = final - initial
    scatter = float(np.std(frequency[last]))
    if not abs(change) > 10 * scatter:
        raise BenchError(f"lag: the step moved the frequency by {change / 1e6:.3f} MHz, within ten times "
                         f"its scatter of {scatter / 1e6:.3f} MHz")
    late = float(frequency[third].mean())
    if abs(late - final) > LAG_SETTLED * abs(change):
        raise BenchError(f"lag: the frequency still moved {100 * abs(late - final) / abs(change):.1f} % of "
                         f"the step in the run's last half, so it did not settle within "
                         f"{span * 1e9:.0f} ns")
    progress = (frequency[after] - initial) / change
    times = middle[after]
    reached = np.nonzero(progress >= share)[0]
    if reached.size == 0:
        raise BenchError("lag: the frequency never made its share of the step")
    index = int(reached[0])
    if index == 0:
        return float(times[0] - step_time), initial, final
    low, high = progress[index - 1], progress[index]
    moment = times[index - 1] + (share - low) / (high - low) * (times[index] - times[index - 1])
    return float(moment - step_time), initial, final


def _held(vctrl):
    return f"{vctrl - LAG_STEP_V / 2:.5f}"


def _step_pwl(vctrl, step_time):
    low, high = vctrl - LAG_STEP_V / 2, vctrl + LAG_STEP_V / 2
    return (f"pwl(0 {low:.5f} {step_time - LAG_EDGE / 2:.6e} {low:.5f} "
            f"{step_time + LAG_EDGE / 2:.6e} {high:.5f})")


def lag_length(lag, tail):
    """Run length after the step that leaves LAG_TAIL_COUNT tails between the 63 % point and the last quarter."""
    needed = (lag + LAG_TAIL_COUNT * tail) * 4 / 3
    return min(LAG_AFTER, LAG_ROUND * math.ceil(needed / LAG_ROUND - 1e-6))


def lag_periods(corner, name, header, band, vctrl, after):
    """Periods of every node of one ring, stepped at LAG_BEFORE or held, and the run time."""
    stop = LAG_BEFORE + after
    bands = "\n".join(f"Vb{bit} b{bit}_src 0 {corner.vdd * ((band >> bit) & 1):g}" for bit in range(4))
    text = render(DECKS / "ring_lag.sp", _fill(corner, header, {
        "BAND_SOURCES": bands, "VCTRL": vctrl, "STOP": f"{stop:.6e}", "OUTPUT": f"{name}.txt"}))
    seconds = ngspice(corner, name, text)
    data = wave(corner, f"{name}.txt")
    names = [f"v(n{node})" for node in range(NODES)]
    missing = [node for node in names if node not in data]
    if missing:
        raise BenchError(f"the lag waveform {name}.txt has no {missing[0]}")
    periods = period_sequence(data["time"], {node: data[node] for node in names},
                              corner.vdd / 2, LAG_BEFORE - LAG_BASELINE - 5e-9, stop)
    return periods, seconds


def end_lag(periods, reference, after):
    """Lag, tail time constant and final frequency of a step, with after of run past it."""
    stop = LAG_BEFORE + after
    lag, _, change = step_lag(periods, LAG_BEFORE, stop, reference=reference)
    late, _, _ = step_lag(periods, LAG_BEFORE, stop, LAG_TAIL_SHARE, reference=reference)
    final = 1 / np.mean(np.diff(reference[-NODES:], axis=1)) + change
    return lag, (late - lag) / math.log((1 - LAG_SHARE) / (1 - LAG_TAIL_SHARE)), float(final)


def ring_lag(corner, name, header, band, low_v, high_v):
    """Lag of the ring's frequency behind a LAG_STEP_V step about low_v and about high_v on band.

    Returns {"low_s", "high_s", "low_tail_s", "high_tail_s", "low_hz",
    "high_hz", "low_after_s", "high_after_s", "seconds"}: at each end the
    lag (63 % time), the time constant of the rest from 63 to 95 %, the
    frequency after the step and the run length after the step that gave them.
    """
    if not 0 <= band < BANDS or not 0 < low_v < high_v < corner.vdd:
        raise BenchError(f"lag: band {band} and vctrl {low_v} to {high_v} V are not a band and a window")
    result = {"seconds": 0.0}
    after = LAG_FIRST_HIGH
    for end, vctrl in (("high", high_v), ("low", low_v)):
        for attempt in range(LAG_RUNS):
            label = f"{name}_{end}_{after * 1e9:.0f}ns"
            periods, stepped = lag_periods(corner, f"{label}_step", header, band,
                                           _step_pwl(vctrl, LAG_BEFORE), after)
            reference, held = lag_periods(corner, f"{label}_held", header, band, _held(vctrl), after)
            result["seconds"] += stepped + held
            try:
                found = end_lag(periods, reference, after)
                wanted = lag_length(*found[:2])
            except BenchError as error:
                if "did not settle" not in str(error) or after >= LAG_AFTER:
                    raise
                found, wanted = None, LAG_AFTER
            if found is not None and wanted <= after * (1 + 1e-6):
                break
            if attempt == LAG_RUNS - 1:
                raise BenchError(f"lag: the {end} end still asks for {wanted * 1e9:.0f} ns after the step "
                                 f"after {LAG_RUNS} runs, the last {after * 1e9:.0f} ns long")
            after = min(LAG_AFTER, wanted + LAG_ROUND)
        result[f"{end}_s"], result[f"{end}_tail_s"], result[f"{end}_hz"] = found
        result[f"{end}_after_s"] = after
        after = min(LAG_AFTER, max(LAG_LOW_COUNT * wanted, LAG_LOW_LEAST))
    return result


# =============================================================================
# DTC: delay from the reference port to the PFD input at each code
# =============================================================================
# Each code is set 7 ns after the edge before the one it serves, while the
# reference is high, as the modulator does. The first edge warms up at code 0.
REFERENCE_PERIOD = 20e-9
DTC_FIRST_EDGE = 10e-9
DTC_CODE_AFTER = 7e-9
DTC_CODE_EDGE = 0.1e-9


def dtc_stimulus(codes, vdd):
    edges = DTC_FIRST_EDGE + REFERENCE_PERIOD * np.arange(len(codes) + 1)
    lines = []
    for bit in range(8):
        levels = [(0.0, 0.0)] + [(edges[index] + DTC_CODE_AFTER, vdd * ((code >> bit) & 1))
                                 for index, code in enumerate(codes)]
        lines.append(f"VC{bit} c{bit} 0 {_pwl(levels, DTC_CODE_EDGE)}")
    return edges, "\n".join(lines)


def dtc_delays(corner, name, header, codes):
    """Delay in seconds for each code in order, one reference edge each."""
    from lumphase.corner import pwl_clock


    edges, sources = dtc_stimulus(codes, corner.vdd)
    stop = edges[-1] + REFERENCE_PERIOD / 2
    text = render(DECKS / "dtc.sp", _fill(corner, header, {
        "REF_PWL": pwl_clock(edges, corner.vdd), "CODE_SOURCES": sources,
        "STOP": f"{stop:.6e}", "OUTPUT": f"{name}.txt"}))
    seconds = ngspice(corner, name, text)
    data = wave(corner, f"{name}.txt")
    level = corner.vdd / 2
    source = measure.rising_edges(data, "ref", level)
    delayed = measure.rising_edges(data, "ref_dly", level)
    if source.size != edges.size or delayed.size != edges.size:
        raise BenchError(f"{name}: {delayed.size} of {edges.size} reference edges came through the DTC")
    delay = (delayed - source)[1:]
    if np.any(delay <= 0) or np.any(delay > REFERENCE_PERIOD / 2):
        raise BenchError(f"{name}: a delay outside 0 to half a period, so the edges do not pair")
    return delay, seconds


# =============================================================================
# PFD and pump: sign threshold over a phase error sweep
# =============================================================================
# The pump's charge per cycle cannot be read to the 0.05 fC that 1 ps needs
# within a few cycles, because its switches inject and recover several fC
# and its replica servo settles over 1 to 2 us. The balance point is
# therefore the model's own, from the pump's DC currents and the overlap,
# and the mismatch samples are judged on the PFD's outputs.
# Errors are divider less reference at the PFD pins, in ps. They alternate in
# sign so that a hysteretic arbiter shows as a sign that is not monotonic, and
# widen from 1 ps steps near zero to reach a mismatch sample's threshold.
ARBITER_WARM_UP = 1
ARBITER_ERRORS_PS = [0, 1, -1, 2, -2, 3, -3, 5, -5, 8, -8, 12, -12]
ARBITER_FIRST_EDGE = 6e-9
ARBITER_WINDOW = (-0.05e-9, 0.7e-9)
ARBITER_STEP = 10e-12

# Mismatch samples run at a 5 ns period, which the PFD's reset and the sign's
# retiming on the falling edge allow, to keep 20 samples within the budget.
# Their steps reach the wider spread of a sample's threshold and hold 6 ps
# each way for the sign figures.
SAMPLE_PERIOD = 5e-9
SAMPLE_ERRORS_PS = [0, 6, -6, 15, -15, 30, -30, 50, -50, 80, -80]
SAMPLE_STEP = 20e-12
SIGN_LEAD = 6e-12

# -----------------------------------------------------------------------------
# Trim
# -----------------------------------------------------------------------------
# A code is driven 1 ns before the reference edge of its cycle, after the
# previous sign has been read, so its loads are settled when the arbiter
# decides. The nominal trim run sweeps the error coarsely at mid-code and at
# both ends, then finely there and 32 codes either side of mid-code. A fine
# sweep spans the bracket that the coarse one left, so it always holds the
# threshold and resolves it to a sixth of that bracket or better.
TRIM_BITS = 7
TRIM_MID = 64
TRIM_TOP = 127
TRIM_LEAD = 1e-9
TRIM_STEP_CODES = (32, 96)
TRIM_ENDS = (TRIM_MID, 0, TRIM_TOP)
TRIM_COARSE_PS = [0, 12, -12, 30, -30, 55, -55, 85, -85, 125, -125, 170, -170]
FINE_SPAN = [0, 0.3, -0.3, 0.65, -0.65, 1.0, -1.0]
FINE_MARGIN = 2e-12
FINE_WIDEN = (1, 3)
STEP_SPREAD = 0.03


def trim_pwl(codes, edges, vdd, bit, lead=TRIM_LEAD, transition=50e-12):
    """PWL text of one trim bit that takes each cycle's code lead before its edge."""
    levels = [(int(code) >> bit) & 1 for code in codes]
    points = [(0.0, levels[0])]
    for edge, before, after in zip(edges[1:], levels, levels[1:]):
        if after != before:
            points += [(edge - lead, before), (edge - lead + transition, after)]
    return " ".join(f"{moment:.6e} {level * vdd:g}" for moment, level in points)


def arbiter_deck(corner, name, header, vctrl, icp, errors, period=REFERENCE_PERIOD, codes=None,
                 step=ARBITER_STEP):
    from lumphase.corner import pwl_clock


    codes = [TRIM_MID] * len(errors) if codes is None else list(codes)
    if len(codes) != len(errors) or min(codes) < 0 or max(codes) > TRIM_TOP:
        raise BenchError("arbiter: one trim code from 0 to 127 is needed for each cycle")
    edges = ARBITER_FIRST_EDGE + period * np.arange(len(errors))
    fb = edges + np.asarray(errors, dtype=float)
    stop = edges[-1] + period - 0.5e-9
    trims = {f"TRIM{bit}": trim_pwl(codes, edges, corner.vdd, bit) for bit in range(TRIM_BITS)}
    text = render(DECKS / "arbiter.sp", _fill(corner, header, dict(trims, **{
        "REF_PWL": pwl_clock(edges, corner.vdd, width=period / 2),
        "FB_PWL": pwl_clock(fb, corner.vdd, width=period / 2),
        "ICP0": "hi_src" if icp & 1 else "lo", "ICP1": "hi_src" if icp & 2 else "lo",
        "ICP_CODE": icp, "VCTRL": f"{vctrl:.4f}", "STOP": f"{stop:.6e}", "OUTPUT": f"{name}.txt",
        "BREAKPOINTS": breakpoints([(edge + ARBITER_WINDOW[0], edge + ARBITER_WINDOW[1]) for edge in edges],
                                   step)})))
    seconds = ngspice(corner, name, text)
    return wave(corner, f"{name}.txt"), seconds


def pin_errors(data, level, cycles, period=REFERENCE_PERIOD):
    """Divider less delayed reference at the PFD pins, one per reference edge."""
    reference = measure.rising_edges(data, "ref_dly", level)
    divider = measure.rising_edges(data, "fb", level)
    if reference.size != cycles:
        raise BenchError(f"arbiter: {reference.size} of {cycles} reference edges reached the PFD")
    return reference, measure.phase_errors(reference, divider, period)


def pulse_edges(time, values, level, reference, period):
    """Rise and fall of the first pulse that rises within a quarter period of each reference edge."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    rise, fall = [], []
    for edge in reference:
        found = rises[(rises > edge - period / 4) & (rises < edge + period / 4)]
        if found.size == 0:
            raise BenchError(f"no pulse near {edge * 1e9:.3f} ns")
        after = falls[falls > found[0]]
        if after.size == 0:
            raise BenchError(f"the pulse at {found[0] * 1e9:.3f} ns never ends")
        rise.append(found[0])
        fall.append(after[0])
    return np.array(rise), np.array(fall)


def cycle_figures(data, level, reference, period=REFERENCE_PERIOD):
    """Sign after each edge, and the rise and fall of up and dn."""
    time = data["time"]
    sign = measure.samples_at(time, data["sign"], reference + 0.8 * period) > level
    up = pulse_edges(time, data["up"], level, reference, period)
    down = pulse_edges(time, data["dn"], level, reference, period)
    return sign.astype(int), up, down


def sign_threshold(errors, signs):
    """Error at which sign turns from 0 to 1, and the count of errors on the wrong side of it.

    sign = 1 means the reference leads, which is a positive error. The
    threshold is placed midway between the largest error with sign 0 and the
    smallest with sign 1, or, where those overlap, at the middle of the
    overlap.
    """
    errors = np.asarray(errors, dtype=float)
    signs = np.asarray(signs, dtype=int)
    if errors.shape != signs.shape or errors.size < 2:
        raise BenchError("sign threshold: needs one sign for each of two errors or more")
    if not np.any(signs == 1) or not np.any(signs == 0):
        raise BenchError(f"sign threshold: the sign never changed over {errors.min() * 1e12:.1f} to "
                         f"{errors.max() * 1e12:.1f} ps")
    highest_zero = errors[signs == 0].max()
    lowest_one = errors[signs == 1].min()
    threshold = 0.5 * (highest_zero + lowest_one)
    wrong = int(np.count_nonzero((signs == 1) & (errors < threshold))
                + np.count_nonzero((signs == 0) & (errors > threshold)))
    return threshold, wrong


def sign_bracket(errors, signs):
    """Threshold and the half-width of the interval that the sweep leaves it in."""
    threshold, wrong = sign_threshold(errors, signs)
    errors = np.asarray(errors, dtype=float)
    signs = np.asarray(signs, dtype=int)
    if errors[signs == 1].mean() <= errors[signs == 0].mean():
        raise BenchError("sign threshold: the sign is 1 mostly where the divider leads, so it is reversed")
    return threshold, 0.5 * abs(errors[signs == 1].min() - errors[signs == 0].max()), wrong


def fine_errors(centre, half):
    """Errors of a fine sweep over centre +- half."""
    return [centre + half * factor for factor in FINE_SPAN]


def internal_offset(signs, up, down):
    """Arbiter threshold from the pump's balance, both taken on the PFD's own outputs.

    The arbiter decides on the rising edges of up and dn, and with the
    source equal to the sink the pump balances where up and dn are equally
    wide, that is where dn rises later than up by as much as it falls
    later. Both move with a skew of the PFD's input paths, which cancels in
    their difference, so a mismatch sample's offset is the arbiter's own
    and the reset path's.
    """
    (up_rise, up_fall), (down_rise, down_fall) = up, down
    rise = down_rise - up_rise
    threshold, wrong = sign_threshold(rise, signs)
    return threshold - float(np.mean(down_fall - up_fall)), wrong


def arbiter_cycles(corner, name, header, vctrl, icp, errors, period, codes=None, step=SAMPLE_STEP):
    """Pin error, sign and up and dn edges of every cycle after the warm-up, and the run time."""
    errors = [0.0] * ARBITER_WARM_UP + list(errors)
    if codes is not None:
        codes = [codes[0]] * ARBITER_WARM_UP + list(codes)
    data, seconds = arbiter_deck(corner, name, header, vctrl, icp, errors, period, codes, step)
    level = corner.vdd / 2
    reference, measured = pin_errors(data, level, len(errors), period)
    signs, up, down = cycle_figures(data, level, reference, period)
    swept = slice(ARBITER_WARM_UP, None)
    skew = float(np.median(measured[swept] - np.asarray(errors[ARBITER_WARM_UP:])))
    return {"errors": measured[swept], "signs": signs[swept], "up": [edge[swept] for edge in up],
            "down": [edge[swept] for edge in down], "skew": skew, "seconds": seconds}


def _pick(cycles, chosen):
    return {"errors": cycles["errors"][chosen], "signs": cycles["signs"][chosen],
            "up": [edge[chosen] for edge in cycles["up"]], "down": [edge[chosen] for edge in cycles["down"]],
            "skew": cycles["skew"]}


def sweep_figures(cycles):
    """Threshold at the pins with its bracket, the offset on the PFD's outputs and the reset overlap."""
    threshold, half, wrong = sign_bracket(cycles["errors"], cycles["signs"])
    offset, _ = internal_offset(cycles["signs"], cycles["up"], cycles["down"])
    widths = np.minimum(cycles["up"][1] - cycles["up"][0], cycles["down"][1] - cycles["down"][0])
    return {"threshold": threshold, "half": half, "offset": offset, "wrong": wrong,
            "overlap": float(np.min(widths)), "skew": cycles["skew"]}


def lead_signs(errors, signs, lead=SIGN_LEAD):
    """Lowest sign with the reference leading by lead or more, highest with the divider leading so."""
    errors = np.asarray(errors, dtype=float)
    signs = np.asarray(signs, dtype=int)
    ahead, behind = signs[errors >= lead], signs[errors <= -lead]
    if ahead.size == 0 or behind.size == 0:
        raise BenchError(f"arbiter: no cycle with {lead * 1e12:g} ps of lead each way")
    return int(ahead.min()), int(behind.max())


def arbiter_run(corner, name, header, vctrl, icp, sweep=ARBITER_ERRORS_PS, period=REFERENCE_PERIOD,
                code=TRIM_MID, centre=0.0, step=ARBITER_STEP):
    """Sign threshold at the PFD pins, the offset on its outputs, and the reset overlap of one sample."""
    errors = [centre + value * 1e-12 for value in sweep]
    cycles = arbiter_cycles(corner, name, header, vctrl, icp, errors, period, [code] * len(errors), step)
    result = sweep_figures(cycles)
    result.update(seconds=cycles["seconds"], errors=cycles["errors"], signs=cycles["signs"])
    return result


def trim_curve(corner, name, header, vctrl, icp, period=SAMPLE_PERIOD):
    """Figures of mid-code, both ends and the step codes, and the run time.

    A coarse run sweeps mid-code and the ends. The fine run sweeps each of
    them over its bracket, and each step code over the bracket that the
    straight line from mid-code to the nearer end leaves it in.
    """
    plan = [(code, value * 1e-12) for code in TRIM_ENDS for value in TRIM_COARSE_PS]
    coarse = arbiter_cycles(corner, f"{name}_coarse", header, vctrl, icp, [error for _, error in plan],
                            period, [code for code, _ in plan])
    labels = np.array([code for code, _ in plan])
    found = {}
    for code in TRIM_ENDS:
        chosen = _pick(coarse, labels == code)
        threshold, half, _ = sign_bracket(chosen["errors"], chosen["signs"])
        found[code] = (threshold - coarse["skew"], half)
    for code in TRIM_STEP_CODES:
        end = 0 if code < TRIM_MID else TRIM_TOP
        share = (code - TRIM_MID) / (end - TRIM_MID)
        (middle, middle_half), (far, far_half) = found[TRIM_MID], found[end]
        found[code] = (middle + share * (far - middle),
                       middle_half + share * far_half + STEP_SPREAD * abs(far - middle) + FINE_MARGIN)

    codes = list(TRIM_ENDS) + list(TRIM_STEP_CODES)
    plan = [(code, error) for code in codes for error in fine_errors(found[code][0], found[code][1] + FINE_MARGIN)]
    fine = arbiter_cycles(corner, f"{name}_fine", header, vctrl, icp, [error for _, error in plan],
                          period, [code for code, _ in plan])
    labels = np.array([code for code, _ in plan])
    figures = {code: sweep_figures(_pick(fine, labels == code)) for code in codes}
    return figures, coarse["seconds"] + fine["seconds"]


def centred_run(corner, name, header, vctrl, icp, code, expected, half, period=SAMPLE_PERIOD):
    """Figures of a fine sweep at one code over expected +- half, both as driven at the sources."""
    errors = fine_errors(expected, half)
    cycles = arbiter_cycles(corner, name, header, vctrl, icp, errors, period, [code] * len(errors))
    result = sweep_figures(cycles)
    result["seconds"] = cycles["seconds"]
    return result


# =============================================================================
# Pump: up and down currents of every code against vctrl
# =============================================================================
PUMP_SWEEP = (0.35, 1.35, 0.1)


def pump_sweeps():
    low, high, step = PUMP_SWEEP
    lines = []
    for code in range(4):
        lines += [f"alter Vi0 dc = {'$&hi' if code & 1 else '0'}",
                  f"alter Vi1 dc = {'$&hi' if code & 2 else '0'}",
                  "alter Vdn dc = 0", "alter Vdnb dc = $&hi",
                  f"dc Vout {low} {high} {step}", f"wrdata pump_up_{code}.txt i(vout)",
                  "alter Vdn dc = $&hi", "alter Vdnb dc = 0",
                  f"dc Vout {low} {high} {step}", f"wrdata pump_net_{code}.txt i(vout)"]
    return "\n".join(lines)


def read_sweep(path):
    """Sweep values and one vector from a wrdata file of a DC sweep or a noise analysis."""
    if not path.is_file():
        raise BenchError(f"{path}: no such sweep file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(rows[-1]) != 2:
            raise BenchError(f"{path}:{number}: {len(rows[-1])} columns, not 2")
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two sweep points")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def pump_currents(corner, header):
    """vctrl grid and the up and down current magnitudes of codes 0 to 3 on it."""
    text = render(DECKS / "pump.sp", _fill(corner, header, {"SWEEPS": pump_sweeps()}))
    seconds = ngspice(corner, "pump", text)
    up, down = [], []
    for code in range(4):
        grid, source = read_sweep(corner.directory / f"pump_up_{code}.txt")
        other, net = read_sweep(corner.directory / f"pump_net_{code}.txt")
        if grid.shape != other.shape or np.any(np.abs(grid - other) > 1e-9):
            raise BenchError(f"pump code {code}: the two sweeps have different grids")
        up.append(source)
        down.append(source - net)
    return grid, np.array(up), np.array(down), seconds


# =============================================================================
# Filter: R, C1 and C2 from one AC point
# =============================================================================
FILTER_FREQUENCY = 1e6


def echo_values(log, name, count):
    found = re.findall(rf"^{name}\s*=\s*(.+)$", log, flags=re.M)
    if len(found) != 1:
        raise BenchError(f"the log has {len(found)} '{name}' lines, not one")
    try:
        values = [float(word) for word in found[0].split()]
    except ValueError:
        raise BenchError(f"'{name}' is not numeric: {found[0].strip()}") from None
    if len(values) != count:
        raise BenchError(f"'{name}' holds {len(values)} numbers, not {count}")
    return values


def filter_elements(v, vz, frequency=FILTER_FREQUENCY):
    """R, C1 and C2 from the voltages at vctrl and vz for a unit current into vctrl.

    With C2 at vctrl and R in series with C1 to vz, I / (j w) = C2 v + C1 vz,
    which is two real equations in C1 and C2, and R = (v - vz) / (j w C1 vz).
    """
    omega = 2 * np.pi * frequency
    charge = 1 / (1j * omega)
    matrix = np.array([[v.real, vz.real], [v.imag, vz.imag]])
    c2, c1 = np.linalg.solve(matrix, [charge.real, charge.imag])
    resistance = (v - vz) / (1j * omega * c1 * vz)
    if not (c1 > 0 and c2 > 0 and resistance.real > 0):
        raise BenchError(f"filter: R {resistance.real:.4g}, C1 {c1:.4g}, C2 {c2:.4g} are not all positive")
    if abs(resistance.imag) > 0.05 * resistance.real:
        raise BenchError("filter: the impedance is not that of R in series with C1")
    return float(resistance.real), float(c1), float(c2)


def filter_run(corner, header):
    """R, C1 and C2, the preset ladder's lower and upper taps in volts, and the run's seconds.

    The taps are vctrl with preset high and preset_hi low, then high, through
    the kit buffers, so the model counts where the logic's PUMP state counts.
    """
    text = render(DECKS / "filter.sp", _fill(corner, header, {"FREQUENCY": f"{FILTER_FREQUENCY:g}",
                                                              "VDD": f"{corner.vdd:g}"}))
    seconds = ngspice(corner, "filter", text)
    log = (corner.directory / "filter.log").read_text(errors="replace")
    vr, vi = echo_values(log, "filter_v", 2)
    zr, zi = echo_values(log, "filter_vz", 2)
    lower, = echo_values(log, "ladder_lower", 1)
    upper, = echo_values(log, "ladder_upper", 1)
    if not 0 < lower < upper < corner.vdd:
        raise BenchError(f"filter: ladder taps {lower:.4f} and {upper:.4f} V are not in order inside the supply")
    return filter_elements(complex(vr, vi), complex(zr, zi)) + ((lower, upper), seconds)


# =============================================================================
# Noise: bias lines referred to vctrl, and the pump's output current
# =============================================================================
PUMP_NOISE_R = 1e3


def bias_noise(corner, header, vctrl):
    """Frequencies and the vbn and vbp noise densities referred to vctrl, in V^2/Hz."""
    text = render(DECKS / "bias_noise.sp", _fill(corner, header, {"VCTRL": f"{vctrl:.4f}"}))
    seconds = ngspice(corner, "bias_noise", text)
    frequency, vbn = read_sweep(corner.directory / "bias_noise_vbn.txt")
    other, vbp = read_sweep(corner.directory / "bias_noise_vbp.txt")
    if frequency.shape != other.shape:
        raise BenchError("bias noise: the two analyses have different frequencies")
    return frequency, vbn ** 2, vbp ** 2, seconds


def pump_noise(corner, header, vctrl, icp):
    """Frequencies and the pump's output current noise density with up and dn on, in A^2/Hz."""
    text = render(DECKS / "pump_noise.sp", _fill(corner, header, {
        "VCTRL": f"{vctrl:.4f}", "ICP_CODE": icp,
        "ICP0": "his" if icp & 1 else "los", "ICP1": "his" if icp & 2 else "los"}))
    seconds = ngspice(corner, "pump_noise", text)
    frequency, referred = read_sweep(corner.directory / "pump_noise.txt")
    return frequency, (referred / PUMP_NOISE_R) ** 2, seconds


# -----------------------------------------------------------------------------
# Bias noise by device group
# -----------------------------------------------------------------------------
BIAS_GROUPS = (
    ("control path", ("xv2i.xmv", "xv2i.xrv", "xv2i.xmpx", "xv2i.xmpy")),
    ("floor mirror", ("xv2i.xmib", "xv2i.xrf", "xv2i.xmfl", "xv2i.xmpf", "xv2i.xmpg", "xv2i.xmb")),
    ("starving references", ("xv2i.xmnd", "xv2i.xmnq", "xv2i.xmpd")),
    ("bias block", ("xbias.",)),
)
_PART = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_thermal|_1overf)$")


def bias_shares(corner, name="bias_noise_devices.txt"):
    """Share of each device group in the noise of vbn at 1 MHz, from the bias noise run's device list."""
    path = corner.directory / name
    if not path.is_file():
        raise BenchError(f"{path}: no such noise file")
    groups, total = {}, 0.0
    for line in path.read_text().splitlines():
        words = line.split("=")
        if len(words) != 2 or not words[0].strip().startswith("onoise"):
            continue
        device = words[0].strip()
        if device == "onoise_spectrum" or _PART.search(device):
            continue
        try:
            power = float(words[1]) ** 2
        except ValueError:
            raise BenchError(f"{path}: not a number in {line.strip()!r}") from None
        group = next((label for label, prefixes in BIAS_GROUPS
                      if any(prefix in device for prefix in prefixes)), "other")
        groups[group] = groups.get(group, 0.0) + power
        total += power
    if not total > 0:
        raise BenchError(f"{path}: no device noise")
    return {group: value / total for group, value in sorted(groups.items())}
