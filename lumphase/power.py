# =============================================================================
# power.py : supply power of each block at 800 MHz in lock
# =============================================================================

import argparse
import re
import sys

import numpy as np

from lumphase import loop_measure as measure
from lumphase import modulator_ref
from lumphase.channel import REFERENCE_PERIOD, Channel, fit_divider
from lumphase.corner import (ROOT, BenchError, Corner, bit_nets, figure, ngspice, pwl_clock,
                             render, wave)
from lumphase.loop import fits
from lumphase.loop.fits import curve_crossing, dtc_delays, loop_lsb, ring_result
from lumphase.loop.plan import BANDS, CELLS, PRESET
from lumphase.loop.xtor import snapshot_run, top_levels
from lumphase.waves import WaveError

TEMPLATE = ROOT / "benches" / "power" / "power.sp"
TOP = ROOT / "cir" / "lumphase.spice"

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------
NINT = 16
TARGET = NINT / REFERENCE_PERIOD
CHANNEL = Channel(NINT, 0, 1)

# -----------------------------------------------------------------------------
# Run lengths
# -----------------------------------------------------------------------------
# The first cycle from the snapshot draws about 0.15 % more than the ones after
# it, which agree within 0.01 %. Cycles run until two in a row agree within
# STEADY_BAND, and those two are measured.
STEADY_BAND = 2e-4
STEADY_CYCLES = 2
CYCLE_CAP = 4

# The gain chord reads only the two codes around G, which lies near 100 at
# 800 MHz, so the fit runs code 0 twice (the first edge settles the DTC), then
# 96 and 128. The bench stops if G falls outside them.
DTC_CODES = [0, 0, 96, 128]

# -----------------------------------------------------------------------------
# Supply groups of the top, by the subcircuit of each instance
# -----------------------------------------------------------------------------
BLOCKS = ["bias", "v2i", "ring", "outbuf", "mmd", "dtc", "pfd", "cp", "lpf", "vwin"]
INTERFACE = "interface"
PHASE_MUX = "phase_mux"
GROUPS = [*BLOCKS, INTERFACE]
KIT_PREFIX = "sky130_fd_sc_hd__"
MUX_CELL = "sky130_fd_sc_hd__mux4_1"
SUPPLY = "vdd"
SENSE_PREFIX = "vsupply_"

# Every supply current is also read at the bench's own source, and the two
# totals must agree this closely, or some current bypassed the groups.
SUM_TOLERANCE = 1e-3


def group_of(subcircuit):
    name = subcircuit.lower()
    if name in BLOCKS:
        return name
    if name == MUX_CELL:
        return PHASE_MUX
    if name.startswith(KIT_PREFIX):
        return INTERFACE
    raise BenchError(f"top: no supply group for subcircuit {subcircuit}")


# =============================================================================
# Top with a supply net per group
# =============================================================================
def _statements(lines):
    statements = []
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("+"):
            if not statements:
                raise BenchError("top: a continuation line comes first")
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(line)
    return statements


def sensed_top(text, name="lumphase"):
    """The top's subcircuit with each group's supply pins on a net of its own.

    Each net is fed from the supply port through a zero-volt source named
    vsupply_<group>, whose current is the group's. Nothing else changes.
    """
    lines = text.splitlines()
    start = next((number for number, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{name}\b", line, re.I)), None)
    if start is None:
        raise BenchError(f"top: no subcircuit {name}")
    end = next((number for number in range(start, len(lines))
                if re.match(r"\s*\.ends\b", lines[number], re.I)), None)
    if end is None:
        raise BenchError(f"top: subcircuit {name} has no .ends")
    header_end = start + 1
    while header_end < end and lines[header_end].strip().startswith("+"):
        header_end += 1
    ports = " ".join(_statements(lines[start:header_end])[0].split()[2:]).lower().split()
    if SUPPLY not in ports:
        raise BenchError(f"top: subcircuit {name} has no port {SUPPLY}")

    body, used = [], []
    for statement in _statements(lines[header_end:end]):
        words = statement.split("$")[0].split()
        if not words or words[0].startswith("*"):
            body.append(statement)
            continue
        lowered = [word.lower() for word in words]
        if SUPPLY not in lowered:
            body.append(statement)
            continue
        if not lowered[0].startswith("x"):
            raise BenchError(f"top: {words[0]} reaches {SUPPLY} outside any block")
        subcircuit = next(word for word in reversed(words) if "=" not in word)
        group = group_of(subcircuit)
        if group not in used:
            used.append(group)
        words = [f"{SUPPLY}_{group}" if word.lower() == SUPPLY else word for word in words]
        body.append(" ".join(words))
    if not used:
        raise BenchError(f"top: no instance of {name} takes {SUPPLY}")
    sources = [f"{SENSE_PREFIX}{group} {SUPPLY} {SUPPLY}_{group} 0" for group in used]
    return "\n".join(lines[start:header_end] + body + sources + [lines[end]]) + "\n", used


# =============================================================================
# Measures
# =============================================================================
def cycle_average(time, values, start, stop):
    """Mean of a waveform from start to stop by the trapezoid rule, ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or time.size < 2:
        raise BenchError("average: time and values must be one-dimensional and of equal length")
    if not np.all(np.isfinite(values)):
        raise BenchError("average: the waveform holds a value that is not a number")
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"average: {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(moments) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def reference_edges(first_divider, dtc_delay, cycles, period=REFERENCE_PERIOD):
    """Reference port edges that put each delayed edge on a divider edge a period apart."""
    if cycles < 2:
        raise BenchError("power: at least two reference edges are needed")
    edges = first_divider - dtc_delay + period * np.arange(cycles)
    if edges[0] < 2e-9:
        raise BenchError("power: the first reference edge falls before 2 ns")
    return edges


def steady_window(supplies, band=STEADY_BAND, count=STEADY_CYCLES):
    """First run of count cycles whose supply powers agree within band, as (first, stop) indices."""
    supplies = np.asarray(supplies, dtype=float)
    if count < 2:
        raise BenchError("power: at least two cycles must agree")
    if not np.all(np.isfinite(supplies)):
        raise BenchError("power: a cycle's supply power is not a number")
    for stop in range(count, supplies.size + 1):
        window = supplies[stop - count:stop]
        if np.ptp(window) <= band * np.abs(window).max():
            return stop - count, stop
    shown = ", ".join(f"{value * 1e3:.5f}" for value in supplies)
    raise BenchError(f"power: no {count} cycles in a row agree within {band * 100:g} % ({shown} mW)")


def lock_held(oscillator, divider, delayed, nint, period):
    """Divider counts of the measured cycles and whether every one is exact and paired."""
    per_reference = measure.divider_edges_per_reference(delayed, divider, period)
    if not np.all(per_reference == 1):
        return np.array([], dtype=int), False
    index = np.searchsorted(divider, delayed - period / 2, side="left")
    counts = measure.cycle_counts(oscillator, divider[index])
    return counts, bool(np.all(counts == nint))


# =============================================================================
# Fits
# =============================================================================
def fit_dtc(corner, codes=DTC_CODES):
    """Reference-port-to-PFD delay at codes, on the loop bench's DTC fit deck."""
    delay = dtc_delays(corner, codes)

    # the first edge only settles the DTC, as in the loop's fit
    offset = float(delay[1])
    above = delay[2:] - offset
    if not above[0] < 1 / TARGET <= above[-1]:
        raise BenchError(f"dtc_fit: one VCO period lies outside codes {codes[2]} to {codes[-1]} "
                         f"({above[0] * 1e12:.0f} to {above[-1] * 1e12:.0f} ps)")
    return {"offset": offset, "lsb": loop_lsb(np.array(codes[1:]), delay[1:], 1 / TARGET)}


def band_points(corner, target):
    """Band that puts target nearest the preset, three points of f(vctrl) on it, and the runs made.

    The band is searched as in the loop's ring fit. The loop then adds two
    outer points for its cubic, which this bench does not run, because the
    snapshot's own frequency scales the curve at the crossing.
    """
    found = {}

    def frequency(band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in found:
            found[key] = fits.ring_point(corner, band, vctrl)
        return found[key]

    # bank code falls or rises monotonically with frequency
    low, high = 0, BANDS - 1
    rising = frequency(high, PRESET) > frequency(low, PRESET)
    while high - low > 1:
        middle = fits.band_guess(low, high, frequency(low, PRESET), frequency(high, PRESET), target)
        if (frequency(middle, PRESET) > target) == rising:
            high = middle
        else:
            low = middle

    points = [PRESET - 0.1, PRESET, PRESET + 0.1]
    crossings = {}
    for band in (low, high):
        try:
            crossings[band] = measure.control_for(points, [frequency(band, point) for point in points], target)
        except measure.LoopError:
            continue
    band = measure.nearest_band(crossings, PRESET)
    values = np.array([frequency(band, point) for point in points])
    return band, points, values, len(found)


def fit_ring(corner, mmd):
    """Band and 800 MHz point of the loop bench's ring fit, and the snapshot.

    The loop scales its cubic by an open-top run at the crossing and then takes
    the snapshot in a second one at the scaled point. Here the snapshot run at
    the crossing does both, which saves one run of the whole top.
    """
    band, points, values, runs = band_points(corner, TARGET)
    curve = np.polyfit(points, values, 2)
    crossing = curve_crossing(curve, TARGET, PRESET)
    snapshot = snapshot_run(corner, band, crossing, CHANNEL, mmd)
    ratio = snapshot["frequency"] / float(np.polyval(curve, crossing))
    ring = ring_result(band, points, values * ratio, curve * ratio, CHANNEL, crossing, ratio, runs)
    return ring, snapshot


# =============================================================================
# Runs
# =============================================================================
def integer_code(dtc):
    """Code that the modulator holds in integer mode, G rounded as the RTL does."""
    if dtc["lsb"] <= 0:
        raise BenchError("power: the DTC LSB must be positive")
    try:
        word = modulator_ref.gain_word((1 / TARGET) / dtc["lsb"])
    except ValueError as error:
        raise BenchError(f"power: {error}") from None
    _, codes, _ = modulator_ref.sequence(NINT, 0, 1, word, 2)
    return word, codes[-1]


def power_run(corner, ring, dtc, snapshot, code):
    text, used = sensed_top(TOP.read_text())
    top = corner.directory / "lumphase_sensed.spice"
    top.write_text("* generated by lumphase.power from cir/lumphase.spice\n" + text)

    dtc_delay = dtc["offset"] + code * dtc["lsb"]
    edges = reference_edges(snapshot["first"], dtc_delay, CYCLE_CAP + 1)
    tail = dtc_delay + 1e-9
    stop = edges[-1] + tail

    # The snapshot holds the state at the crossing, a fraction of a millivolt
    # from the point, which the ring follows well inside the lead cycle.
    initial = [f".ic v({name})={value:.6f}" for name, value in sorted(snapshot["state"].items())]
    initial += [f".ic v(vctrl)={ring['point']:.6f}", f".ic v(xtop.xlpf.vz)={ring['point']:.6f}"]
    currents = [f"i(v.xtop.{SENSE_PREFIX}{group})" for group in used]
    vectors = ["ref", "xtop.ref_dly", "xtop.fb", "xtop.clk", "vctrl", "i(vdd)"] + currents
    text = render(TEMPLATE, dict(corner.common(), **top_levels(corner, ring["band"]), **{
        "TOP": top, "RATIO": bit_nets(NINT, 5), "CODE": bit_nets(code, 8),
        "REF_PWL": pwl_clock(edges, corner.vdd), "INITIAL": "\n".join(initial),
        "STEP": "10p", "STOP": f"{stop:.6e}", "TMAX": "50p",
        "BOUNDS": " ".join(f"{edge:.6e}" for edge in edges), "TAIL": f"{tail:.6e}",
        "STEADY": f"{STEADY_BAND:g}", "OUTPUT": "power.txt", "VECTORS": " ".join(vectors)}))
    seconds = ngspice(corner, "power", text)
    data = wave(corner, "power.txt")
    level = corner.vdd / 2

    # cycles whose closing edge reached the PFD, judged on the bounds that the run used
    reference = measure.rising_edges(data, "ref", level)
    delayed = measure.rising_edges(data, "xtop.ref_dly", level)
    divider = measure.rising_edges(data, "xtop.fb", level)
    oscillator = measure.rising_edges(data, "xtop.clk", level)
    closed = min(reference.size, delayed.size, edges.size) - 1
    if closed < STEADY_CYCLES:
        raise BenchError(f"power: {delayed.size} reference edges reached the PFD, "
                         f"fewer than {STEADY_CYCLES + 1}")
    supplies = [-corner.vdd * cycle_average(data["time"], data["i(vdd)"], edges[cycle], edges[cycle + 1])
                for cycle in range(closed)]
    first, last = steady_window(supplies)
    if last != closed:
        raise BenchError(f"power: cycles {first} to {last - 1} agree, but the run went on to cycle {closed - 1}")
    window = slice(first, last + 1)
    counts, locked = lock_held(oscillator, divider, delayed[window], NINT, REFERENCE_PERIOD)
    start, end = reference[first], reference[last]

    result = {"seconds": seconds, "points": data["time"].size, "counts": counts, "locked": locked,
              "groups": {}, "cycles": last - first, "run_cycles": closed}
    for group, name in zip(used, currents):
        if name not in data:
            raise BenchError(f"power: the waveform file has no vector {name}")
        result["groups"][group] = corner.vdd * cycle_average(data["time"], data[name], start, end)
    supply = -corner.vdd * cycle_average(data["time"], data["i(vdd)"], start, end)
    summed = sum(result["groups"].values())
    if abs(supply - summed) > SUM_TOLERANCE * abs(supply):
        raise BenchError(f"power: the groups draw {summed * 1e3:.4f} mW, "
                         f"the supply gives {supply * 1e3:.4f} mW")
    if locked:
        result["error"] = measure.phase_errors(delayed[window], divider, REFERENCE_PERIOD)
    vctrl = measure.samples_at(data["time"], data["vctrl"], [start, end])
    result["vctrl_move"] = float(vctrl[1] - vctrl[0])
    return result


# =============================================================================
# Figures
# =============================================================================
def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m lumphase.power").parse_args(argv)
    try:
        corner = Corner.from_environment()
        for block in CELLS:
            if not corner.has(block):
                raise BenchError(f"block {block} is not in the netlist")
        return run(corner)
    except (BenchError, WaveError) as error:
        print(f"power bench: {error}", file=sys.stderr)
        return 1


def run(corner):
    dtc = fit_dtc(corner)
    word, code = integer_code(dtc)
    figure("fit_dtc_lsb_ps", dtc["lsb"] * 1e12)
    figure("fit_dtc_gain_word", word)
    figure("dtc_code", code)

    divider = fit_divider(corner, CHANNEL)
    ring, snapshot = fit_ring(corner, divider["state"])
    figure("fit_band", ring["band"])
    figure("fit_ring_runs", ring["runs"])
    figure("fit_vctrl_v", ring["point"])
    figure("snap_vctrl_v", ring["crossing"])
    figure("snap_f_mhz", snapshot["frequency"] / 1e6)
    figure("snap_run_s", snapshot["seconds"])

    result = power_run(corner, ring, dtc, snapshot, code)
    figure("cycles", result["cycles"])
    figure("run_cycles", result["run_cycles"])
    figure("count_min", int(result["counts"].min()) if result["counts"].size else 0)
    figure("count_max", int(result["counts"].max()) if result["counts"].size else 0)
    figure("locked", result["locked"])
    if result["locked"]:
        figure("phase_err_first_ps", result["error"][0] * 1e12)
        figure("phase_err_last_ps", result["error"][-1] * 1e12)
    figure("vctrl_move_mv", result["vctrl_move"] * 1e3)
    for group, watts in result["groups"].items():
        figure(f"power_{group}_mw", watts * 1e3)
    figure("power_mw", sum(watts for group, watts in result["groups"].items()
                           if group != PHASE_MUX) * 1e3)
    figure("run_s", result["seconds"])
    figure("points", result["points"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
