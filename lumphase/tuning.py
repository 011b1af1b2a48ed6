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
# at 1.5 ns. The deck's control block steps the band and vctrl at each pause
# and reads the segment's period from the first two rising edges of n0 after
# a fixed settling time. The segment then settles for 0.7 periods more and is
# measured over 2.3 periods, which holds two rising edges of every node. No
# frequency of the ring is assumed, so a slower or faster ring is read in full.
#
# The starving biases move by 3 % of frequency between the resting and the
# running ring and settle with a time constant of a few ns, so the first
# segment and the one after the control-voltage step get 20 ns more.
FIRST_SEGMENT   = 1.5e-9
SETTLE_FIXED    = 0.8e-9
SETTLE_PERIODS  = 0.7
MEASURE_PERIODS = 2.3
BIAS_SETTLE     = 20e-9
SWEEP_EDGE      = 1e-9

# The first stretch of a segment is first looked at after 2.2 periods of the
# segment before, then 0.5 of them later each time, up to PROBE_LIMIT looks.
# The first segment has no period before it and looks every 0.5 ns.
PROBE_FIRST  = 2.2
PROBE_STEP   = 0.5
PROBE_START  = 1e-9
PROBE_LIMIT  = 80
RUN_CAP      = 20e-6
PLAN_MARK    = "tuning_segment"
NO_EDGE_MARK = "tuning_no_edges"


class BenchError(RuntimeError):
    """A simulation that failed or a waveform that cannot be judged."""


# =============================================================================
# Measurement
# =============================================================================
def window(vdd):
    """Trip points (low, high) of the window comparators at supply vdd."""
    if not vdd > 0:
        raise BenchError(f"no window at a supply of {vdd} V")
    return tuple(vdd * tap for tap in LADDER_TAPS)


def sweep_order(vdd=1.8):
    """(band, vctrl) in the order of the sweep."""
    low, high = window(vdd)
    order = [(band, low) for band in range(BANDS)]
    return order + [(band, high) for band in reversed(range(BANDS))]


def read_plan(log_text):
    """(band, vctrl, start, measure_from, end) of every segment, from the run's log."""
    if NO_EDGE_MARK in log_text:
        line = next(line for line in log_text.splitlines() if NO_EDGE_MARK in line)
        words = line.split()
        band, vctrl, since = words[-3:]
        raise BenchError(f"band {int(float(band))} at {float(vctrl):.4g} V: n0 has fewer than two "
                         f"rising edges in the {PROBE_LIMIT} looks after {float(since) * 1e9:.2f} ns, "
                         "so no period can be read there")
    plan = []
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == PLAN_MARK:
            try:
                band, vctrl, start, measure_from, end = (float(word) for word in words[1:])
            except ValueError:
                raise BenchError(f"unreadable segment line: {line.strip()}") from None
            plan.append((int(band), vctrl, start, measure_from, end))
    return plan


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
_PROBE = re.compile(r"measure\s+probe_[ab]\b", re.IGNORECASE)


def stimulus(vdd):
    """Band bits and vctrl at the first segment, stepped later by the control block."""
    band, vctrl = sweep_order(vdd)[0]
    lines = [f"Vb{bit} b{bit}_src 0 pwl(0 {((band >> bit) & 1) * vdd:.4g})" for bit in range(4)]
    return lines + [f"Vctl vc_src 0 pwl(0 {vctrl:.4g})"]


def segment_control(band, vctrl, previous, vdd):
    """Control lines that step to (band, vctrl) and run one segment sized from its own period."""
    lines = [f"* band {band} at {vctrl:.4g} V", "if failed eq 0",
             "  let t0 = time[length(time) - 1]", f"  let t1 = t0 + {SWEEP_EDGE:g}"]

    # Band bits and vctrl ramp over 1 ns. With 50 ps steps, ngspice stopped
    # on "timestep too small" at ss -40 C.
    if previous is not None:
        old_band, old_vctrl = previous
        for bit in range(4):
            old, new = ((old_band >> bit) & 1) * vdd, ((band >> bit) & 1) * vdd
            if old != new:
                lines.append(f"  alter @vb{bit}[pwl] = [ 0 {old:.4g} $&t0 {old:.4g} $&t1 {new:.4g} ]")
        if vctrl != old_vctrl:
            lines.append(f"  alter @vctl[pwl] = [ 0 {old_vctrl:.4g} $&t0 {old_vctrl:.4g} $&t1 {vctrl:.4g} ]")
    bias = previous is None or vctrl != previous[1]
    settle = SETTLE_FIXED + (BIAS_SETTLE if bias else 0)

    # first stretch
    lines += [f"  let t_settle = t0 + {settle:g}",
              f"  let step = {PROBE_STEP:g}*guess + {PROBE_START * PROBE_STEP:g}*(guess eq 0)",
              f"  let t_look = t_settle + {PROBE_FIRST / PROBE_STEP:g}*step",
              "  let period = 0",
              "  let looks = 0",
              "  while period eq 0",
              "    delete all",
              "    stop when time > $&t_look",
              "    resume",
              "    let probe_a = -1",
              "    let probe_b = -1",
              "    meas tran probe_a when v(n0)=$&vh rise=1 td=$&t_settle",
              "    meas tran probe_b when v(n0)=$&vh rise=2 td=$&t_settle",
              "    let looks = looks + 1",
              "    if probe_b gt 0",
              "      let period = probe_b - probe_a",
              "    else",
              f"      if looks ge {PROBE_LIMIT}",
              f"        echo {NO_EDGE_MARK} {band} {vctrl:.6g} $&t_settle",
              "        let failed = 1",
              "        let period = -1",
              "      else",
              "        let t_look = t_look + step",
              "      end",
              "    end",
              "  end",

    # read window
              "  if period gt 0",
              f"    let t_from = t_settle + {SETTLE_PERIODS:g}*period",
              f"    let t_end = t_from + {MEASURE_PERIODS:g}*period",
              f"    echo {PLAN_MARK} {band} {vctrl:.6g} $&t0 $&t_from $&t_end",
              "    let t_now = time[length(time) - 1]",
              "    if t_end gt t_now",
              "      delete all",
              "      stop when time > $&t_end",
              "      resume",
              "    end",
              "    let guess = period",
              "  end",
              "end"]
    return lines


def write_deck(directory, header, netlist, vdd, template=DECK):
    text = Path(template).read_text()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@ROOT@", ROOT)):
        text = text.replace(key, str(value))
    if "@" in text:
        raise BenchError(f"{template}: a placeholder is left unfilled")
    vectors = " ".join(f"v(n{node})" for node in range(NODES)) + " i(vmring) i(vmbuf)"
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
               f"let vh = {vdd / 2:.6g}", "let guess = 0", "let failed = 0",
               f"let t_next = {FIRST_SEGMENT:g}", "stop when time > $&t_next",
               f"tran 20p {RUN_CAP:g}", ""]
    previous = None
    for band, vctrl in sweep_order(vdd):
        control += segment_control(band, vctrl, previous, vdd) + [""]
        previous = band, vctrl
    control += [f"wrdata sweep.dat {vectors}", ".endc", ".end"]
    deck = Path(directory) / "tuning_run.sp"
    deck.write_text(text.rstrip() + "\n\n" + "\n".join(stimulus(vdd) + control) + "\n")
    return deck


def simulate(directory, deck):
    """Run the deck and return the segments that its control block printed."""
    log = Path(directory) / "tuning_run.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")

    # The first-stretch probes fail by design until their edges exist.
    bad = [line for line in text.splitlines() if _FAILURE.search(line) and not _PROBE.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{deck.name} failed ({bad[0].strip() if bad else result.returncode}); see {log}")

    # A transient operating point leaves the 20 kHz floor filter unsettled,
    # so the floor current and every frequency would be wrong.
    if "Transient op finished" in text:
        raise BenchError(f"an operating point converged only by the transient fallback; see {log}")
    plan = read_plan(text)
    if len(plan) != 2 * BANDS:
        raise BenchError(f"the sweep printed {len(plan)} of {2 * BANDS} segments; see {log}")
    return plan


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
        deck = write_deck(directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
        plan = simulate(directory, deck)
        lines = report(*measure(directory, vdd, plan))
    except (BenchError, WaveError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
