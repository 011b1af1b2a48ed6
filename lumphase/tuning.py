# =============================================================================
# tuning.py : ring tuning bench over every band
# =============================================================================
"""Tuning bench of the ring, run by signoff once per corner.

``python3 -m lumphase.tuning`` simulates the ring with v2i, bias, output
buffers, phase muxes and the mmd at every band and at both trip points of
the window comparators, prints ``name = number`` figures, and exits non-zero
when a simulation fails or a waveform cannot be judged.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lumphase.waves import WaveError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tuning.sp"

BANDS = 16
NODES = 8

# The window comparators compare vctrl with taps 5 and 12 of an 18-unit
# ladder on vdd. The vwin bench measured their trip points within 2 mV of
# those taps at every corner (0.476 and 1.140 V at 1.71 V), so every band is
# read at the taps of the corner's own supply.
LADDER_TAPS = (5 / 18, 12 / 18)

# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------
# One transient visits every band at the low trip point and then every band
# at the high one, so the operating point is solved once. start is released
# at 1.5 ns. Each segment settles for 0.8 ns and 0.7 periods after its band
# change and is measured over 2.3 periods, which holds two rising edges of
# every node while the period is within 15 % of the estimate. The estimate is 900 MHz at band 0
# (750 MHz at ss) and falls by 10 % a band.
#
# The starving biases move by 3 % of frequency between the resting and the
# running ring and settle with a time constant of a few ns, so the first
# segment and the one after the control-voltage step get 20 ns more.
FIRST_SEGMENT = 1.5e-9
SETTLE_FIXED = 0.8e-9
SETTLE_PERIODS = 0.7
MEASURE_PERIODS = 2.3
BIAS_SETTLE = 20e-9
EDGE = 50e-12
SWEEP_EDGE = 1e-9


class BenchError(RuntimeError):
    """A simulation that failed or a waveform that cannot be judged."""


# =============================================================================
# Measurement
# =============================================================================
def period_estimate(band, process="tt"):
    return (1 + 0.1 * band) / (750e6 if process == "ss" else 900e6)


def window(vdd):
    """Trip points (low, high) of the window comparators at supply vdd."""
    if not vdd > 0:
        raise BenchError(f"no window at a supply of {vdd} V")
    return tuple(vdd * tap for tap in LADDER_TAPS)


def segments(process="tt", vdd=1.8):
    """(band, vctrl, start, measure_from, end) for every point of the sweep."""
    low, high = window(vdd)
    order = [(band, low) for band in range(BANDS)]
    order += [(band, high) for band in reversed(range(BANDS))]
    plan, time, previous = [], FIRST_SEGMENT, None
    for band, vctrl in order:
        period = period_estimate(band, process)
        settle = SETTLE_FIXED + SETTLE_PERIODS * period + (BIAS_SETTLE if vctrl != previous else 0)
        end = time + settle + MEASURE_PERIODS * period
        plan.append((band, vctrl, time, time + settle, end))
        time, previous = end, vctrl
    return plan


def pwl(points, vdd, edge=EDGE):
    """PWL text for (time, level) steps, each a linear ramp, level in units of vdd or volts."""
    words = ["0", f"{points[0][1] * vdd:.4g}"]
    for time, level in points[1:]:
        words += [f"{time:.6g}", words[-1], f"{time + edge:.6g}", f"{level * vdd:.4g}"]
    return "pwl(" + " ".join(words) + ")"


def node_edges(wave, level, start, end=np.inf):
    """Rising edges between start and end on n0 to n7, in node order."""
    edges = []
    for node in range(NODES):
        name = f"v(n{node})"
        if name not in wave:
            raise BenchError(f"the waveform has no {name}")
        found = crossings(wave["time"], wave[name], level, "rise")
        edges.append(found[(found >= start) & (found <= end)])
    return edges


def frequency(edges):
    """Mean frequency from the rising edges of every node, at least two on each."""
    counts = [len(node) for node in edges]
    if min(counts) < 2:
        raise BenchError(f"only {min(counts)} rising edges on a node, so no frequency")
    periods = [(node[-1] - node[0]) / (len(node) - 1) for node in edges]
    return 1.0 / float(np.mean(periods))


def ring_mode(edges):
    """Oscillation mode and the spread of the per-node phase steps in degrees.

    The mode is the mean phase advance from node i-1 to node i in units of
    45 degrees (Mode-3 is 135 degrees). It is 0 where a node does not toggle.
    """
    if len(edges) != NODES:
        raise BenchError(f"{len(edges)} nodes given, {NODES} expected")
    if any(len(node) < 2 for node in edges):
        return 0, 0.0
    period = float(np.mean(np.diff(edges[0])))
    advance = []
    for node in range(NODES):
        before = edges[node - 1][0]
        after = edges[node][edges[node] > before]
        if after.size == 0:
            return 0, 0.0
        lag = (after[0] - before) / period * 360.0
        advance.append((360.0 - lag) % 360.0)
    advance = np.array(advance)
    # centre the steps on their circular mean so that 359 and 1 agree
    mean = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(advance))))) % 360.0
    spread = float(np.max(np.abs((advance - mean + 180.0) % 360.0 - 180.0)))
    return int(round(mean / 45.0)) % NODES, spread


def overlap_pct(first, second):
    """Overlap of two bands (lowest, highest) as a share of the narrower range."""
    low = max(min(first), min(second))
    high = min(max(first), max(second))
    narrower = min(max(first) - min(first), max(second) - min(second))
    if narrower <= 0:
        raise BenchError(f"a band with no range: {first} {second}")
    return 100.0 * (high - low) / narrower


def band_figures(table):
    """Range figures from {(band, vctrl): MHz} over every band and window end.

    f_low is the lowest frequency that the slowest band reaches, f_high the
    highest that the fastest band reaches, and overlap the least overlap of
    two adjacent bands. The slowest and fastest bands are found from the
    table, not assumed to be 15 and 0.
    """
    bands = sorted({band for band, _ in table})
    volts = sorted({vctrl for _, vctrl in table})
    missing = [(band, vctrl) for band in bands for vctrl in volts if (band, vctrl) not in table]
    if len(bands) < 2 or len(volts) < 2 or missing:
        raise BenchError(f"incomplete tuning table (missing {missing or 'bands or window ends'})")
    ranges = {band: (min(table[band, v] for v in volts), max(table[band, v] for v in volts))
              for band in bands}
    centre = {band: sum(ranges[band]) / 2 for band in bands}
    slowest = min(bands, key=centre.get)
    fastest = max(bands, key=centre.get)
    by_speed = sorted(bands, key=centre.get)
    overlaps = [overlap_pct(ranges[a], ranges[b]) for a, b in zip(by_speed, by_speed[1:])]
    steps = [100.0 * (centre[b] / centre[a] - 1) for a, b in zip(by_speed, by_speed[1:])]
    kvco = {band: (table[band, volts[-1]] - table[band, volts[0]]) / (volts[-1] - volts[0])
            for band in bands}
    return {"f_low_mhz": ranges[slowest][0], "f_high_mhz": ranges[fastest][1],
            "overlap_pct": min(overlaps), "step_max_pct": max(steps), "kvco": kvco,
            "order_ok": int(by_speed == sorted(bands, reverse=True))}


# =============================================================================
# Simulation
# =============================================================================
_FAILURE = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                      r"no such vector|singular matrix|could not find", re.IGNORECASE)


def stimulus(plan, vdd):
    """Sources for the band bits and the control voltage over the whole sweep."""
    lines = []
    for bit in range(4):
        steps = [(start, (band >> bit) & 1) for band, _, start, _, _ in plan]
        lines.append(f"Vb{bit} b{bit}_src 0 {pwl([(0, steps[0][1])] + steps, vdd, SWEEP_EDGE)}")
    # Band bits and vctrl ramp over 1 ns. With 50 ps steps, ngspice stopped on
    # "timestep too small" at ss -40 C.
    volts = [(start, vctrl) for _, vctrl, start, _, _ in plan]
    lines.append(f"Vctl vc_src 0 {pwl([(0, volts[0][1])] + volts, 1.0, SWEEP_EDGE)}")
    return lines


def write_deck(directory, header, netlist, vdd, process):
    text = DECK.read_text()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@ROOT@", ROOT)):
        text = text.replace(key, str(value))
    if "@" in text:
        raise BenchError(f"{DECK}: a placeholder is left unfilled")
    plan = segments(process, vdd)
    vectors = " ".join(f"v(n{node})" for node in range(NODES)) + " i(vmring) i(vmbuf)"
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
               f"tran 20p {plan[-1][4]:.6g}", f"wrdata sweep.dat {vectors}", ".endc", ".end"]
    deck = Path(directory) / "tuning_run.sp"
    deck.write_text(text.rstrip() + "\n\n" + "\n".join(stimulus(plan, vdd) + control) + "\n")
    return deck, plan


def simulate(directory, deck):
    log = Path(directory) / "tuning_run.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if _FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{deck.name} failed ({bad[0].strip() if bad else result.returncode}); see {log}")
    # A transient operating point leaves the 20 kHz floor filter unsettled,
    # so the floor current and every frequency would be wrong.
    if "Transient op finished" in text:
        raise BenchError(f"an operating point converged only by the transient fallback; see {log}")


def measure(directory, vdd, plan):
    path = Path(directory) / "sweep.dat"
    try:
        wave = read_wrdata(path)
    except WaveError as error:
        raise BenchError(str(error)) from None
    table, modes, supply = {}, {}, {}
    for band, vctrl, _, start, end in plan:
        edges = node_edges(wave, vdd / 2, start, end)
        try:
            table[band, vctrl] = frequency(edges) / 1e6
        except BenchError as error:
            raise BenchError(f"band {band} at {vctrl} V: {error}") from None
        modes[band, vctrl] = ring_mode(edges)
        inside = (wave["time"] >= start) & (wave["time"] <= end)
        supply[band, vctrl] = tuple(float(np.mean(wave[name][inside])) * vdd * 1e3
                                    for name in ("i(vmring)", "i(vmbuf)"))
    return table, modes, supply


def report(table, modes, supply):
    figures = band_figures(table)
    volts = sorted({vctrl for _, vctrl in table})
    ends = {volts[0]: "lo", volts[-1]: "hi"}
    lines = [f"window_lo_v = {volts[0]:.4f}", f"window_hi_v = {volts[-1]:.4f}"]
    for (band, vctrl), mhz in sorted(table.items()):
        lines.append(f"f_b{band:02d}_{ends[vctrl]} = {mhz:.2f}")
    for band, slope in sorted(figures["kvco"].items()):
        lines.append(f"kvco_b{band:02d} = {slope:.2f}")
    mode3 = sum(1 for mode, spread in modes.values() if mode == 3 and spread < 20)
    # power of ring with v2i, and of the eight buffers, at the run nearest 800 MHz
    nearest = min(table, key=lambda key: abs(table[key] - 800))
    lines += [f"f_low_mhz = {figures['f_low_mhz']:.2f}",
              f"f_high_mhz = {figures['f_high_mhz']:.2f}",
              f"overlap_pct = {figures['overlap_pct']:.2f}",
              f"step_max_pct = {figures['step_max_pct']:.2f}",
              f"band_order_ok = {figures['order_ok']}",
              f"mode3_runs = {mode3}",
              f"runs = {len(table)}",
              f"power_f_mhz = {table[nearest]:.2f}",
              f"power_ring_mw = {supply[nearest][0]:.3f}",
              f"power_outbuf_mw = {supply[nearest][1]:.3f}"]
    return lines


def main():
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(key)]
    if missing:
        print("tuning: not run by signoff: " + ", ".join(missing) + " unset", file=sys.stderr)
        return 2
    directory = Path(os.environ["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                          "set ngbehavior=hsa\n")
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        deck, plan = write_deck(directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                vdd, os.environ.get("SIGNOFF_PROCESS", "tt"))
        simulate(directory, deck)
        lines = report(*measure(directory, vdd, plan))
    except (BenchError, WaveError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
