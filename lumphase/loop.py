# =============================================================================
# loop.py : two-run closed-loop bench at one corner
# =============================================================================

import argparse
import json
import os
import re
import sys
import time
from fractions import Fraction
from pathlib import Path

import numpy as np

from lumphase import loop_measure as measure
from lumphase import modulator_ref
from lumphase.corner import (BEHAVIOURAL, ROOT, STAND_INS, BenchError, Corner, bit_nets,
                             compile_verilog, figure, kit_cells, ngspice, pwl_clock, render, wave)
from lumphase.waves import WaveError

TEMPLATES = ROOT / "benches" / "loop"
MODULATOR_SOURCES = [ROOT / "benches" / "cosim" / "modulator_cosim.sv", ROOT / "rtl" / "modulator.sv"]

# -----------------------------------------------------------------------------
# Channel and loop
# -----------------------------------------------------------------------------
REFERENCE_PERIOD = 20e-9
NINT, FRAC_NUM, FRAC_DEN = 13, 1, 3     # default channel, 666.67 MHz
TARGET = (NINT + FRAC_NUM / FRAC_DEN) / REFERENCE_PERIOD
PRESET = 0.85
ICP_CODE = (1, 0)                       # icp0, icp1 for 50 uA
WINDOW = (0.5, 1.2)
BANDS = 16
RATIO_RANGE = (8, 31)
CHANNEL_VARIABLE = "LUMPHASE_LOOP_CHANNEL"
XTOR_RELTOL_VARIABLE = "LUMPHASE_LOOP_XTOR_RELTOL"

# -----------------------------------------------------------------------------
# Run lengths, all bound by cycle counts
# -----------------------------------------------------------------------------
RING_RUN = 50e-9                        # per f(vctrl) point
RING_MEASURE_FROM = 38e-9               # the starving bias settles with about 8 ns
TOP_RUN = 90e-9                         # the point of the top that scales the fit
TOP_MEASURE_FROM = 70e-9                # start's gates on n0 and n4 settle by 60 ns at ss -40 C
DIVIDER_RUN = 70e-9
DTC_FIT_CODES = [0, 0, 32, 64, 96, 128, 160, 192, 224, 255]   # one per reference edge
DTC_FIT_TMAX = 10e-12                   # see fit_dtc
PULL_IN_CYCLES = 130                    # settling run cycles ahead of the judged window
SETTLE_WINDOW = 30                      # least number of final cycles judged for steadiness
INITIAL_ERROR = 0.5e-9                  # divider late by this much at the first pumped edge
SNAPSHOT_FROM = 80e-9                   # as TOP_MEASURE_FROM
RESET_RELEASE = 1.05e-9                 # divider edges before this are not counted
PUMP_OFF_CYCLES = 2                     # settling run cycles before the pump
LEAD_CYCLES = 2                         # locked edge pairs ahead of the step
XTOR_CYCLES = 15                        # loop cycles from the step
XTOR_POINTS = 50                        # least time points per VCO cycle
STEP = 200e-12                          # reference made later by this much
RESIDUE_FROM = 4                        # loop cycles skipped before residue levels
SLICE_LENGTH = 50e-9
RELTOL = 1e-3
HANDOVER = "handover.json"

# -----------------------------------------------------------------------------
# Acceptance
# -----------------------------------------------------------------------------
# Settled means that over the final window the mean phase error moves less
# than half a DTC LSB, which the code's own dither hides, and vctrl less
# than 1 mV, about 0.05 % of frequency.
SETTLED_PHASE_DRIFT_LSB = 0.5
SETTLED_VCTRL_DRIFT = 1e-3


class Channel:
    """Output channel NINT + FRAC_NUM / FRAC_DEN of the reference."""

    def __init__(self, nint, frac_num, frac_den):
        if not (RATIO_RANGE[0] <= nint and nint + (frac_num > 0) <= RATIO_RANGE[1]):
            raise BenchError(f"ratio {nint} + {frac_num}/{frac_den} lies outside the divider's "
                             f"{RATIO_RANGE[0]} to {RATIO_RANGE[1]}")
        if frac_den < 1 or not 0 <= frac_num < frac_den:
            raise BenchError(f"fraction {frac_num}/{frac_den} is not proper")
        self.nint, self.frac_num, self.frac_den = nint, frac_num, frac_den

    @classmethod
    def parse(cls, text):
        found = re.fullmatch(r"\s*(\d+)\s*\+\s*(\d+)\s*/\s*(\d+)\s*", text or "")
        if not found:
            raise BenchError(f"channel {text!r} is not of the form NINT+NUM/DEN (13+1/3)")
        return cls(*(int(group) for group in found.groups()))

    @property
    def name(self):
        return f"{self.nint}+{self.frac_num}/{self.frac_den}"

    @property
    def target(self):
        return (self.nint + self.frac_num / self.frac_den) / REFERENCE_PERIOD

    @property
    def window(self):
        """Judged cycles: two halves of whole fraction periods, SETTLE_WINDOW or more."""
        periods = -(-SETTLE_WINDOW // (2 * self.frac_den))
        return 2 * periods * self.frac_den

    @property
    def settle_cycles(self):
        return PULL_IN_CYCLES + self.window


DEFAULT_CHANNEL = Channel(NINT, FRAC_NUM, FRAC_DEN)
SETTLE_CYCLES = DEFAULT_CHANNEL.settle_cycles

CELLS = ["bias", "v2i", "ring", "outbuf", "dtc", "pfd", "cp", "lpf", "vwin", "div23"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkbuf_2",
             "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__mux4_1", "sky130_fd_sc_hd__dfrtp_1",
             "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__or2b_1", "sky130_fd_sc_hd__o21a_1"]
SNAPSHOT_PREFIXES = ("xtop.xring.", "xtop.xmmd.", "xtop.xv2i.", "xtop.xob", "xtop.xmx", "xtop.xbdv.")
SNAPSHOT_NETS = ["xtop.n%d" % k for k in range(8)] + ["xtop.ph%d" % k for k in range(8)] + [
    "xtop.clk", "xtop.fb", "xtop.vbp", "xtop.vbn", "xtop.mux_a", "xtop.mux_b", "clk_div"]


def deck_values(corner, stand_ins=(), reltol=RELTOL):
    return dict(corner.common(stand_ins), RELTOL=f"{reltol:g}")


def time_limit(channel):
    return 1 / (XTOR_POINTS * channel.target)


def channel_sequence(word, edges, channel=DEFAULT_CHANNEL):
    """Ratio and code after each divider edge, and the residue each code serves."""
    ratios, codes, ideal = modulator_ref.sequence(channel.nint, channel.frac_num, channel.frac_den,
                                                  word, edges)
    gain = Fraction(word, 1 << modulator_ref.GAIN_FRACTION_BITS)
    residues = [int((1 - exact / gain) * channel.frac_den) % channel.frac_den for exact in ideal]
    return ratios, codes, residues


# =============================================================================
# Step 1: block fits at this corner
# =============================================================================
def fit_dtc(corner, channel, stand_ins):
    """Reference-port-to-PFD delay across the codes, loaded and stepped as in the loop."""
    edges = [10e-9 + k * REFERENCE_PERIOD for k in range(len(DTC_FIT_CODES))]
    feedback = [edge + REFERENCE_PERIOD / 2 for edge in edges]
    changes = [edge + 0.6 * REFERENCE_PERIOD for edge in edges[:-1]]
    bits = {}
    for bit in range(8):
        levels = [corner.vdd if (code >> bit) & 1 else 0.0 for code in DTC_FIT_CODES]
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
    count = len(DTC_FIT_CODES)
    source = measure.rising_edges(data, "ref", level)
    delayed = measure.rising_edges(data, "ref_dly", level)
    if source.size < count or delayed.size < count:
        raise BenchError(f"dtc_fit: fewer than {count} reference edges came through the DTC")
    delay = delayed[:count] - source[:count]
    if np.any(delay <= 0) or np.any(delay > REFERENCE_PERIOD / 2):
        raise BenchError(f"dtc_fit: delays {delay * 1e12} ps do not pair the edges")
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


def fit_divider(corner, channel):
    """mmd delay from the input edge that ends a cycle to the rise of out, and its state."""
    period = 1 / channel.target
    ratio = {f"RATIO{bit}": "hi" if (channel.nint >> bit) & 1 else "lo" for bit in range(5)}
    text = render(TEMPLATES / "divider_fit.sp", dict(deck_values(corner), **ratio, **{
        "HALF": f"{period / 2 - 50e-12:.6e}", "PERIOD": f"{period:.6e}", "STOP": f"{DIVIDER_RUN:.6e}"}))
    ngspice(corner, "divider_fit", text)
    data = wave(corner, "divider_fit.txt")
    level = corner.vdd / 2
    clock = measure.rising_edges(data, "clk", level)
    out = measure.rising_edges(data, "fb", level)
    out = out[out > 3 * period]
    if out.size < 3:
        raise BenchError("divider_fit: fewer than three divider output edges")
    counts = measure.cycle_counts(clock, out)
    if not np.all(counts == channel.nint):
        raise BenchError(f"divider_fit: the mmd divided by {counts.tolist()}, not {channel.nint}")
    before = np.searchsorted(clock, out) - 1
    return {"delay": float(np.mean(out - clock[before])), "state": mmd_state(data, clock, out, period)}


def mmd_state(data, clock, out, period):
    """mmd node voltages with its input high, as the ring at rest holds it.

    The moment is the middle of the input's high phase two input cycles
    after the last divider edge but one, in the names of the analog top.
    """
    moment = clock[np.searchsorted(clock, out[-2]) + 2] + period / 4
    row = int(np.searchsorted(data["time"], moment))
    if row >= data["time"].size or data["clk"][row] < 0.9 * data["clk"].max():
        raise BenchError("divider_fit: no settled high input phase to take the mmd state from")
    state = {}
    for name, values in data.items():
        lowered = name.lower()
        if lowered.startswith("xmmd.") and "#" not in lowered:
            state["xtop." + lowered] = float(values[row])
    state["xtop.fb"] = float(data["fb"][row])
    if len(state) < 10:
        raise BenchError(f"divider_fit: only {len(state)} mmd nodes in the waveform file")
    return state


def ring_point(corner, band, vctrl):
    bits = {f"BANK{bit}": corner.vdd if (band >> bit) & 1 else 0 for bit in range(4)}
    bits.update({f"BANK_N{bit}": 0 if (band >> bit) & 1 else corner.vdd for bit in range(4)})
    name = f"ring_b{band:02d}_{int(round(vctrl * 1000)):04d}"
    text = render(TEMPLATES / "ring_fit.sp", dict(deck_values(corner), **bits, **{
        "VCTRL": f"{vctrl:.4f}", "STOP": f"{RING_RUN:.6e}", "OUTPUT": f"{name}.txt"}))
    ngspice(corner, name, text)
    return steady_frequency(wave(corner, f"{name}.txt"), "clk", corner.vdd / 2, RING_MEASURE_FROM,
                            f"{name}: the ring")


def steady_frequency(data, net, level, start, label):
    """Mean frequency of net over its rising edges from start on, the ring having settled."""
    edges = measure.rising_edges(data, net, level)
    edges = edges[edges >= start]
    if edges.size < 4:
        raise BenchError(f"{label} gave {edges.size} edges after {start * 1e9:g} ns, so it did not oscillate")
    return (edges.size - 1) / (edges[-1] - edges[0])


def fit_ring(corner, channel, mmd):
    """Band that puts the target nearest the preset, and f(vctrl) on it as the top runs."""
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
        middle = (low + high) // 2
        if (frequency(middle, PRESET) > channel.target) == rising:
            high = middle
        else:
            low = middle
    crossings = {}
    for band in (low, high):
        points = [PRESET - 0.1, PRESET, PRESET + 0.1]
        values = [frequency(band, point) for point in points]
        try:
            crossings[band] = measure.control_for(points, values, channel.target)
        except measure.LoopError:
            continue
    band = measure.nearest_band(crossings, PRESET)
    points = [PRESET - 0.2, PRESET - 0.1, PRESET, PRESET + 0.1, PRESET + 0.2]
    values = np.array([frequency(band, point) for point in points])

    # The fit points are taken before the ring has fully settled, and the ring
    # alone does not run exactly as the ring inside the top. A difference of
    # 0.25 % is a drift of 50 ps a reference cycle in the transistor run, so
    # one settled point of the top at the crossing scales the curve.
    crossing = measure.control_for(points, values, channel.target)
    ratio = top_frequency(corner, band, crossing, channel, mmd) / float(np.interp(crossing, points, values))
    return {"band": band, "vctrl": np.array(points), "frequency": values * ratio,
            "crossing": crossing, "top_ratio": ratio, "runs": len(cache)}


def fitted_table(vctrl, frequency):
    """Smooth f(vctrl) over the window and a little past it, for the behavioural ring."""
    coefficients = np.polyfit(vctrl, frequency, min(3, len(vctrl) - 1))
    grid = np.linspace(WINDOW[0] - 0.1, WINDOW[1] + 0.1, 19)
    return grid, np.polyval(coefficients, grid)


def stand_in_ring(channel=DEFAULT_CHANNEL):
    """Nominal f(vctrl) for bring-up while the ring is not in the netlist."""
    vctrl = np.linspace(WINDOW[0], WINDOW[1], 8)
    return {"band": -1, "vctrl": vctrl, "frequency": channel.target * 0.97 * (1 + 0.43 * (vctrl - PRESET)),
            "crossing": float("nan"), "top_ratio": 1.0, "runs": 0}


# =============================================================================
# Step 2: settling run
# =============================================================================
def settle_run(corner, channel, ring, dtc, divider_delay, stand_ins):
    grid, table = fitted_table(ring["vctrl"], ring["frequency"])
    model = render(BEHAVIOURAL / "ring_model.spice", {
        "CONTROL": " ".join(f"{value:.4f}" for value in grid),
        "FREQUENCY": " ".join(f"{value:.6e}" for value in table)})
    (corner.directory / "ring_model.spice").write_text(model)
    compile_verilog(corner, "settle_logic.vvp",
                    [BEHAVIOURAL / "settle_logic.v", BEHAVIOURAL / "divider_model.v"] + MODULATOR_SOURCES,
                    {"settle_logic.divider.DELAY_PS": max(1, int(round(divider_delay * 1e12))),
                     "settle_logic.divider.START": channel.nint})

    gain = (1 / channel.target) / dtc["lsb"]
    word = modulator_ref.gain_word(gain)
    ratios, codes, _ = channel_sequence(word, PUMP_OFF_CYCLES, channel)

    # The pump waits for edge PUMP_OFF_CYCLES + 1, which is placed with the
    # divider INITIAL_ERROR late. The ring model's first rising edge comes
    # half a period in.
    f_start = float(np.interp(PRESET, grid, table))
    lengths = [channel.nint, channel.nint] + ratios
    first_pumped = (sum(lengths[:PUMP_OFF_CYCLES + 1]) - 0.5) / f_start + divider_delay
    first_pumped -= dtc["offset"] + codes[PUMP_OFF_CYCLES - 1] * dtc["lsb"] + INITIAL_ERROR
    cycles, window, den = channel.settle_cycles, channel.window, channel.frac_den
    edges = first_pumped + REFERENCE_PERIOD * (np.arange(cycles) - PUMP_OFF_CYCLES)
    if edges[0] < 2e-9:
        raise BenchError("settle: the first reference edge falls before the reset is released")
    pump_on = first_pumped - 4e-9
    stop = edges[-1] + REFERENCE_PERIOD / 2
    text = render(TEMPLATES / "settle.sp", dict(deck_values(corner, stand_ins), **{
        "RING_MODEL": corner.directory / "ring_model.spice",
        "PRESET_END": "2n", "PRESET_FALL": "2.1n",
        "PUMP_ON": f"{pump_on:.6e}", "PUMP_RISE": f"{pump_on + 0.1e-9:.6e}",
        "REF_PWL": pwl_clock(edges, corner.vdd),
        "ICP0": "vdd" if ICP_CODE[0] else "0", "ICP1": "vdd" if ICP_CODE[1] else "0",
        "NINT": channel.nint, "FRAC_NUM": channel.frac_num, "FRAC_DEN": den, "GAIN_WORD": word,
        "STEP": "10p", "STOP": f"{stop:.6e}", "TMAX": "500p"}))
    seconds = ngspice(corner, "settle", text)
    data = wave(corner, "settle.txt")
    level = corner.vdd / 2

    reference = measure.rising_edges(data, "ref", level)[:cycles]
    delayed = measure.rising_edges(data, "ref_dly", level)[:cycles]
    divider = measure.rising_edges(data, "fb", level)
    divider = divider[divider > RESET_RELEASE]
    if delayed.size < cycles or reference.size < cycles:
        raise BenchError(f"settle: {delayed.size} of {cycles} reference edges reached the PFD")
    if np.any(delayed - reference <= 0) or np.any(delayed - reference > REFERENCE_PERIOD / 2):
        raise BenchError("settle: the DTC output edges do not pair with the reference edges")

    # The loop may slip cycles while it pulls in, so the modulator's state is
    # followed by divider edges and pairing is judged in the final window only.
    tail = np.arange(cycles - window, cycles)
    counts = measure.divider_edges_per_reference(delayed, divider, REFERENCE_PERIOD)
    if not np.all(counts[tail] == 1):
        raise BenchError("settle: divider and reference edges do not pair over the final cycles")
    paired = counts == 1
    index = np.searchsorted(divider, delayed - REFERENCE_PERIOD / 2)
    index = np.minimum(index, divider.size - 1)
    error = np.where(paired, divider[index] - delayed, np.nan)

    _, codes, residues = channel_sequence(word, divider.size + 1, channel)
    served = np.searchsorted(divider, reference)
    expected = np.array([0] + codes)[served]
    bits = [data[f"code{bit}"] for bit in range(8)]
    code = measure.codes_at(data["time"], bits, reference, level)
    code_misses = int(np.count_nonzero(code[tail] != expected[tail]))
    residue = np.array([-1] + residues)[served]

    after = np.minimum(divider[index] + 1e-9, data["time"][-1])
    vctrl = measure.samples_at(data["time"], data["vctrl"], after)
    vz = measure.samples_at(data["time"], data["xlpf.vz"], after)

    # residue pattern removed by a running mean over one period of the fraction
    smooth = np.convolve(np.where(paired, error, 1.0), np.ones(den) / den, mode="valid")
    phase_drift = measure.drift(error[tail], window)
    vctrl_drift = measure.drift(vctrl[tail], window)
    settle_cycle = measure.settling_cycle(smooth, window - den + 1, dtc["lsb"]) + den - 1
    settled = (abs(phase_drift) < SETTLED_PHASE_DRIFT_LSB * dtc["lsb"]
               and abs(vctrl_drift) < SETTLED_VCTRL_DRIFT and code_misses == 0
               and settle_cycle < cycles - window)

    by_residue, offsets = {}, {}
    for value in range(den):
        chosen = tail[residue[tail] == value]
        if chosen.size == 0:
            raise BenchError(f"settle: residue {value}/{den} never came in the final cycles")
        by_residue[value] = float(np.mean(error[chosen]))
        offsets[value] = float(np.mean(divider[index[chosen]] - reference[chosen]))
    return {"seconds": seconds, "gain": gain, "word": word,
            "vctrl": float(vctrl[-1]), "vz": float(vz[-1]), "error": float(np.mean(error[tail])),
            "phase_drift": phase_drift, "vctrl_drift": vctrl_drift, "settle_cycle": settle_cycle,
            "settled": settled, "code_misses": code_misses,
            "by_residue": by_residue, "offsets": offsets}


# =============================================================================
# Step 3: transistor run
# =============================================================================
def top_levels(corner, band):
    icp = " ".join("hi" if level else "lo" for level in ICP_CODE)
    return {"ICP": icp, "BAND": bit_nets(band, 4)}


def open_top(corner, name, band, vctrl, channel, mmd, stop, begin, vectors, stand_ins=()):
    """Analog top in open loop at vctrl with the reference held low."""
    initial = "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(mmd.items()))
    text = render(TEMPLATES / "open.sp", dict(deck_values(corner, stand_ins), **top_levels(corner, band), **{
        "VCTRL": f"{vctrl:.6f}", "RATIO": bit_nets(channel.nint, 5), "INITIAL": initial,
        "STEP": "10p", "STOP": f"{stop:.6e}", "BEGIN": f"{begin:.6e}", "TMAX": f"{time_limit(channel):.6e}",
        "OUTPUT": f"{name}.txt", "VECTORS": vectors}))
    seconds = ngspice(corner, name, text)
    return seconds, wave(corner, f"{name}.txt")


def top_frequency(corner, band, vctrl, channel, mmd):
    """Free-running frequency of the ring inside the analog top."""
    name = f"top_b{band:02d}_{int(round(vctrl * 1000)):04d}"
    _, data = open_top(corner, name, band, vctrl, channel, mmd, TOP_RUN, TOP_MEASURE_FROM, "xtop.clk")
    return steady_frequency(data, "xtop.clk", corner.vdd / 2, TOP_MEASURE_FROM, f"{name}: the ring of the top")


def snapshot_run(corner, band, vctrl, channel, mmd, stand_ins=()):
    """Free-running top at vctrl; state just after a divider edge, and when the next two come."""
    period = channel.nint / channel.target
    stop = SNAPSHOT_FROM + 3 * period + 2e-9
    seconds, data = open_top(corner, "snapshot", band, vctrl, channel, mmd, stop, SNAPSHOT_FROM, "all",
                             stand_ins)
    level = corner.vdd / 2

    # The saved data start at SNAPSHOT_FROM, so a divider edge ahead of the
    # first saved VCO edge cannot be counted and is dropped.
    oscillator = measure.rising_edges(data, "xtop.clk", level)
    divider = measure.rising_edges(data, "xtop.fb", level)
    divider = divider[divider > oscillator[0]] if oscillator.size else divider[:0]
    if divider.size < 2:
        raise BenchError(f"snapshot: {divider.size} divider edges after {SNAPSHOT_FROM * 1e9:g} ns")
    counts = measure.cycle_counts(oscillator, divider[:2])
    if not np.all(counts == channel.nint):
        raise BenchError(f"snapshot: the free-running mmd divided by {counts.tolist()}, not {channel.nint}")

    moment = divider[0] + 300e-12
    row = int(np.searchsorted(data["time"], moment))
    state = {}
    for name, values in data.items():
        lowered = name.lower()
        if "#branch" in lowered or name == "time":
            continue
        if lowered.startswith(SNAPSHOT_PREFIXES) or lowered in SNAPSHOT_NETS:
            state[lowered] = float(values[row])
    start = float(data["time"][row])
    cycle = oscillator[(oscillator > divider[0]) & (oscillator <= divider[1])]
    frequency = (cycle.size - 1) / (cycle[-1] - cycle[0])

    # the free-running cycle after the snapshot repeats the one that it ends
    return {"seconds": seconds, "state": state, "first": divider[1] - start,
            "second": 2 * divider[1] - divider[0] - start, "frequency": frequency,
            "nodes": len(state)}


def xtor_reference_edges(divider, locked, first, lead, cycles, step, period=REFERENCE_PERIOD):
    """Reference edge times of the transistor run.

    divider holds the predicted divider edges 0 to lead. Edge lead is placed
    the locked divider-minus-reference time ahead of its divider edge, and the
    edges around it keep the reference period. From edge lead on, every edge
    is later by step. Edge 0 is placed on its own, the time first ahead of
    divider edge 0, because it meets the modulator's reset code.
    """
    divider = np.asarray(divider, dtype=float)
    if lead < 1 or divider.size < lead + 1 or cycles < 1:
        raise BenchError(f"xtor: {divider.size} divider edges cannot place a lead of {lead}")
    edges = divider[lead] - locked + period * (np.arange(lead + cycles) - lead)
    edges[lead:] += step
    edges[0] = divider[0] - first
    if not np.all(np.diff(edges) > period / 2):
        raise BenchError("xtor: the first reference edge would fall too near the second")
    return edges


def code_zero_delay(settle, codes, residues, lsb):
    """DTC delay at code 0 in the loop, from the settling run's residue of lowest code.

    The locked reference-to-divider time less the locked phase error is the
    DTC delay at that residue's code, which is taken back to code 0 by the
    fitted LSB.
    """
    by_code = {residue: code for code, residue in zip(codes, residues)}
    if not by_code or lsb <= 0:
        raise BenchError("xtor: no residue code or no DTC LSB to take the code-0 delay from")
    residue = min(by_code, key=by_code.get)
    return settle["offsets"][residue] - settle["by_residue"][residue] - by_code[residue] * lsb


def xtor_run(corner, channel, band, settle, snapshot, dtc, kvco, stand_ins, reltol=RELTOL, name="xtor"):
    word = settle["word"]
    ratios, codes, residues = channel_sequence(word, LEAD_CYCLES + XTOR_CYCLES + 2, channel)
    compile_verilog(corner, "modulator.vvp", MODULATOR_SOURCES)

    # Reference edge k pairs with divider edge k, and edge k takes the code
    # set after divider edge k - 1. The pump is on from the operating point
    # and the PFD starts cleared, so the lead-in edges must already be locked
    # pairs. Edge 0 meets the reset code 0 and is placed by the code-0 delay.
    cycles = [channel.nint, channel.nint] + ratios
    divider_edges = [snapshot["first"], snapshot["second"]]
    for length in cycles[2:LEAD_CYCLES + 1]:
        divider_edges.append(divider_edges[-1] + length / snapshot["frequency"])
    locked = settle["offsets"][residues[LEAD_CYCLES - 1]]
    first = settle["error"] + code_zero_delay(settle, codes, residues, dtc["lsb"])
    edges = xtor_reference_edges(divider_edges, locked, first, LEAD_CYCLES, XTOR_CYCLES, STEP)
    if edges[0] < 2e-9:
        raise BenchError("xtor: the first reference edge falls before the reset is released")
    stop = edges[-1] + REFERENCE_PERIOD / 2

    initial = [f".ic v({name})={value:.6f}" for name, value in sorted(snapshot["state"].items())]
    initial += [f".ic v(vctrl)={settle['vctrl']:.6f}", f".ic v(xtop.xlpf.vz)={settle['vz']:.6f}"]
    vectors = ["ref", "xtop.ref_dly", "xtop.fb", "xtop.up", "xtop.dn", "xtop.clk", "vctrl",
               "xtop.xlpf.vz"] + [f"code{bit}" for bit in range(8)]
    text = render(TEMPLATES / "xtor.sp", dict(deck_values(corner, stand_ins, reltol), **top_levels(corner, band), **{
        "REF_PWL": pwl_clock(edges, corner.vdd),
        "NINT": channel.nint, "FRAC_NUM": channel.frac_num, "FRAC_DEN": channel.frac_den,
        "GAIN_WORD": word,
        "INITIAL": "\n".join(initial), "START": "0", "STEP": "10p", "STOP": f"{stop:.6e}",
        "TMAX": f"{time_limit(channel):.6e}", "OUTPUT": f"{name}.txt", "VECTORS": " ".join(vectors)}))
    seconds = ngspice(corner, name, text)
    data = wave(corner, f"{name}.txt")
    level = corner.vdd / 2

    reference = measure.rising_edges(data, "ref", level)
    delayed = measure.rising_edges(data, "xtop.ref_dly", level)
    divider = measure.rising_edges(data, "xtop.fb", level)
    divider = divider[divider > RESET_RELEASE]
    oscillator = measure.rising_edges(data, "xtop.clk", level)
    total = LEAD_CYCLES + XTOR_CYCLES
    if delayed.size < total or reference.size < total:
        raise BenchError(f"xtor: {delayed.size} of {total} reference edges reached the PFD")
    loop = np.arange(LEAD_CYCLES, total)
    per_reference = measure.divider_edges_per_reference(delayed[:total], divider, REFERENCE_PERIOD)
    edges_ok = bool(np.all(per_reference == 1)) and divider.size >= total

    # counts of cycles E1 to E2 onwards; the mmd latches at E(n) what the logic set after E(n-1)
    cycles = min(divider.size, total) - 1
    counts = measure.cycle_counts(oscillator, divider[:cycles + 1])
    commanded = np.array([channel.nint] + ratios[:cycles - 1])
    count_ok = (bool(np.all(counts == commanded))
                and measure.fractional_count_ok(counts[1:], channel.nint, channel.frac_num, channel.frac_den)
                and edges_ok)

    result = {"seconds": seconds, "points": data["time"].size, "edges_ok": edges_ok,
              "count_ok": count_ok, "counts": counts, "count_mean": float(np.mean(counts[1:]))}
    if not edges_ok:
        return result

    error = measure.phase_errors(delayed[loop], divider, REFERENCE_PERIOD)
    result["lead"] = measure.phase_errors(delayed[:LEAD_CYCLES], divider, REFERENCE_PERIOD)
    served = slice(LEAD_CYCLES - 1, total - 1)
    residue = np.array(residues[served])
    bits = [data[f"code{bit}"] for bit in range(8)]
    code = measure.codes_at(data["time"], bits, reference[loop], level)
    result["code_misses"] = int(np.count_nonzero(code != np.array(codes[served])))
    deviation = error - np.array([settle["by_residue"][value] for value in residue])

    after = np.minimum(divider[loop] + 1e-9, data["time"][-1])
    vctrl = measure.samples_at(data["time"], data["vctrl"], after)
    before = delayed[LEAD_CYCLES] - 2e-9
    vctrl_start = float(measure.samples_at(data["time"], data["vctrl"], [before])[0])
    judged = measure.correction(deviation, vctrl, vctrl_start, STEP, kvco)

    up = measure.pulse_widths(data["time"], data["xtop.up"], level, delayed[loop], REFERENCE_PERIOD)
    down = measure.pulse_widths(data["time"], data["xtop.dn"], level, delayed[loop], REFERENCE_PERIOD)
    width = up - down
    result.update({"deviation": deviation, "vctrl": vctrl, "vctrl_start": vctrl_start,
                   "correction": judged, "widths": {}, "spread": float("nan")})

    # A long fraction period brings each residue once or never in the run,
    # so its levels cannot be told from the trend and are not printed.
    fitted = residue[RESIDUE_FROM:]
    if min(np.count_nonzero(fitted == value) for value in range(channel.frac_den)) >= 2:
        levels = measure.residue_levels(width[RESIDUE_FROM:], fitted, degree=3)
        result.update({"widths": levels, "spread": max(levels.values()) - min(levels.values())})
    return result


# =============================================================================
# Figures
# =============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lumphase.loop")
    parser.add_argument("--stand-in", action="append", default=[], metavar="BLOCK",
                        help="bring-up only: take the behavioural stand-in of BLOCK "
                             "(bias, v2i, pfd, cp, vwin, or ring for a nominal f(vctrl))")
    parser.add_argument("--channel", default=os.environ.get(CHANNEL_VARIABLE) or DEFAULT_CHANNEL.name,
                        help=f"NINT+NUM/DEN of the reference (default {DEFAULT_CHANNEL.name}, "
                             f"or ${CHANNEL_VARIABLE})")
    parser.add_argument("--xtor-reltol", type=float, default=os.environ.get(XTOR_RELTOL_VARIABLE) or RELTOL,
                        help=f"reltol of the transistor run alone, for a study of its accuracy "
                             f"(default {RELTOL:g}, or ${XTOR_RELTOL_VARIABLE})")
    parser.add_argument("--repeat-xtor", metavar="FOLDER", type=Path,
                        help="repeat the transistor run of a finished corner folder at --xtor-reltol")
    parser.add_argument("--slice", metavar="FILE", type=Path,
                        help="time 50 ns of the whole transistor deck at typical and write FILE")
    options = parser.parse_args(argv)
    try:
        if options.slice:
            return slice_run(options.slice)
        channel = Channel.parse(options.channel)
        if not 0 < options.xtor_reltol <= RELTOL:
            raise BenchError(f"the transistor run's reltol must lie above 0 and at most {RELTOL:g}")
        if options.repeat_xtor:
            return repeat_xtor(options.repeat_xtor, options.xtor_reltol)
        corner = Corner.from_environment()
        stand_ins = set(options.stand_in)
        unknown = stand_ins - STAND_INS - {"ring"}
        if unknown:
            raise BenchError(f"no stand-in for {', '.join(sorted(unknown))}")
        for block in CELLS:
            if block not in stand_ins and not corner.has(block):
                raise BenchError(f"block {block} is not in the netlist")
        return run(corner, stand_ins, channel, options.xtor_reltol)
    except (BenchError, WaveError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1


def run(corner, stand_ins, channel=DEFAULT_CHANNEL, xtor_reltol=RELTOL):
    began = time.monotonic()
    figure("channel_mhz", channel.target / 1e6)
    figure("channel_nint", channel.nint)
    figure("channel_frac_num", channel.frac_num)
    figure("channel_frac_den", channel.frac_den)
    dtc = fit_dtc(corner, channel, stand_ins)
    figure("fit_dtc_offset_ps", dtc["offset"] * 1e12)
    figure("fit_dtc_lsb_ps", dtc["span_lsb"] * 1e12)
    figure("fit_dtc_lsb_loop_ps", dtc["lsb"] * 1e12)
    for code, delay in zip(dtc["codes"][1:], dtc["delays"][1:]):
        figure(f"fit_dtc_inl_ps_c{code:03d}", (delay - dtc["offset"] - code * dtc["span_lsb"]) * 1e12)

    if "ring" in stand_ins:
        ring, divider = stand_in_ring(channel), {"delay": 250e-12, "state": {}}
    else:
        divider = fit_divider(corner, channel)
        ring = fit_ring(corner, channel, divider["state"])
    divider_delay = divider["delay"]
    point = measure.control_for(ring["vctrl"], ring["frequency"], channel.target)
    kvco = measure.gain_at(ring["vctrl"], ring["frequency"], point)
    figure("fit_band", ring["band"])
    figure("fit_ring_runs", ring["runs"])
    figure("fit_top_ratio", ring["top_ratio"])
    figure("fit_f_preset_mhz", float(np.interp(PRESET, ring["vctrl"], ring["frequency"])) / 1e6)
    figure("fit_vctrl_at_target_v", point)
    figure("fit_kvco_mhz_per_v", kvco / 1e6)
    figure("fit_div_delay_ps", divider_delay * 1e12)
    figure("fit_run_s", time.monotonic() - began)

    settle = settle_run(corner, channel, ring, dtc, divider_delay, stand_ins)
    figure("fit_dtc_gain", settle["gain"])
    figure("settle_cycles", channel.settle_cycles)
    figure("settle_window", channel.window)
    figure("settle_vctrl_v", settle["vctrl"])
    figure("settle_vz_v", settle["vz"])
    figure("settle_phase_err_ps", settle["error"] * 1e12)
    for value, error in settle["by_residue"].items():
        figure(f"settle_phase_err_ps_r{value}", error * 1e12)
    figure("settle_phase_drift_ps", settle["phase_drift"] * 1e12)
    figure("settle_vctrl_drift_mv", settle["vctrl_drift"] * 1e3)
    figure("settle_time_ns", settle["settle_cycle"] * REFERENCE_PERIOD * 1e9)
    figure("settle_code_errors", settle["code_misses"])
    figure("settle_settled", settle["settled"])
    figure("settle_run_s", settle["seconds"])

    if stand_ins - {"vwin"}:
        print("loop bench: stand-ins " + ", ".join(sorted(stand_ins)) +
              " were used, so no transistor run and no lock figure", file=sys.stderr)
        return 0

    snapshot = snapshot_run(corner, ring["band"], settle["vctrl"], channel, divider["state"], stand_ins)
    figure("snap_f_mhz", snapshot["frequency"] / 1e6)
    figure("snap_f_error_ppm", (snapshot["frequency"] / channel.target - 1) * 1e6)
    figure("snap_nodes", snapshot["nodes"])
    figure("snap_run_s", snapshot["seconds"])

    save_handover(corner, channel, ring["band"], settle, snapshot, dtc, kvco)

    # The model comparison starts the transistor run from the model's
    # converged LMS gain; until then it takes the fitted gain in settle.
    xtor = xtor_run(corner, channel, ring["band"], settle, snapshot, dtc, kvco, stand_ins, xtor_reltol)
    figure("xtor_reltol", xtor_reltol)
    correction_ok = report_xtor("xtor", xtor, dtc)

    locked = settle["settled"] and xtor["count_ok"] and correction_ok and not stand_ins
    if stand_ins:
        print("loop bench: the transistor run took the stand-in of vwin, so it cannot show lock",
              file=sys.stderr)
    figure("locked", locked)
    # model fitted at this corner, same step
    if xtor["edges_ok"]:
        from lumphase.model import compare
        try:
            figure("model_error_pct", compare.loop_agreement(
                corner, ring["band"], settle["vctrl"], settle["gain"], STEP, xtor["deviation"],
                (channel.nint, channel.frac_num, channel.frac_den), ICP_CODE))
        except (BenchError, WaveError, ValueError) as error:
            print(f"loop bench: no model comparison: {error}", file=sys.stderr)
    figure("bench_run_s", time.monotonic() - began)
    return 0


def save_handover(corner, channel, band, settle, snapshot, dtc, kvco):
    """Write what the transistor run starts from, so that it can be repeated alone."""
    def plain(value):
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple, np.ndarray)):
            return [plain(item) for item in value]
        if isinstance(value, (np.generic, bool)):
            return value.item() if isinstance(value, np.generic) else value
        return value

    record = {"corner": corner.name, "vdd": corner.vdd, "channel": channel.name, "band": band,
              "kvco": kvco, "settle": plain(settle), "snapshot": plain(snapshot), "dtc": plain(dtc)}
    (corner.directory / HANDOVER).write_text(json.dumps(record, indent=1) + "\n")


def repeat_xtor(directory, reltol):
    """Repeat the transistor run of a finished bench folder at another reltol."""
    directory = Path(directory)
    path = directory / HANDOVER
    if not path.is_file():
        raise BenchError(f"{path}: no such file, so no transistor run to repeat")
    try:
        record = json.loads(path.read_text())
        corner = Corner(record["corner"], directory / "header.spice", directory / "cells.spice",
                        directory, record["vdd"])
        channel = Channel.parse(record["channel"])
        settle, snapshot, dtc = record["settle"], record["snapshot"], record["dtc"]
        for table in ("by_residue", "offsets"):
            settle[table] = {int(key): value for key, value in settle[table].items()}
        band, kvco = record["band"], record["kvco"]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: not a hand-over record ({error})") from None
    xtor = xtor_run(corner, channel, band, settle, snapshot, dtc, kvco, set(), reltol,
                    name=f"xtor_reltol_{reltol:g}")
    figure("xtor_reltol", reltol)
    report_xtor("xtor", xtor, dtc)
    return 0


def report_xtor(prefix, xtor, dtc):
    """Print the figures of one transistor run; True when its correction has the right sign."""
    figure(f"{prefix}_cycles", XTOR_CYCLES)
    figure(f"{prefix}_edges_ok", xtor["edges_ok"])
    figure(f"{prefix}_count_ok", xtor["count_ok"])
    figure(f"{prefix}_count_mean", xtor["count_mean"])
    correction_ok = False
    if xtor["edges_ok"]:
        figure(f"{prefix}_code_errors", xtor["code_misses"])
        for cycle, value in enumerate(xtor["lead"]):
            figure(f"{prefix}_lead_phase_err_ps_e{cycle}", value * 1e12)
        for cycle, value in enumerate(xtor["deviation"], start=1):
            figure(f"{prefix}_phase_err_ps_c{cycle:02d}", value * 1e12)
        judged = xtor["correction"]
        figure(f"{prefix}_error_first_ps", judged["first"] * 1e12)
        figure(f"{prefix}_error_last_ps", judged["last"] * 1e12)
        figure(f"{prefix}_vctrl_move_mv", judged["vctrl_move"] * 1e3)
        correction_ok = judged["error_ok"] and judged["vctrl_ok"]
        figure(f"{prefix}_correction_ok", correction_ok)
        for value, width in xtor["widths"].items():
            figure(f"{prefix}_pfd_width_ps_r{value}", width * 1e12)
        if xtor["widths"]:
            figure(f"{prefix}_pfd_width_spread_ps", xtor["spread"] * 1e12)
            figure(f"{prefix}_pfd_width_spread_lsb", xtor["spread"] / dtc["lsb"])
    figure(f"{prefix}_run_s", xtor["seconds"])
    figure(f"{prefix}_points", xtor["points"])
    return correction_ok


# =============================================================================
# Timed slice of the whole transistor deck
# =============================================================================
SLICE_CORNER = {"name": "tt_027C_1v80", "process": "tt", "temp": 27, "vdd": 1.80}
SLICE_BAND = 8


def slice_run(output):
    """Time SLICE_LENGTH of the transistor deck at typical, outside signoff."""
    directory = ROOT / "build" / "work" / "loop" / "slice"
    directory.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = directory / "header.spice"
    header.write_text(f"* {SLICE_CORNER['name']}\n"
                      f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {SLICE_CORNER['process']}\n"
                      f".option seed=1 reltol=1e-4\n.temp {SLICE_CORNER['temp']}\n"
                      f".param vdd={SLICE_CORNER['vdd']}\n")
    sources, stand_ins, used = [], set(), set()
    for block in CELLS:
        path = ROOT / "cir" / f"{block}.spice"
        if path.is_file():
            text = path.read_text()
            sources.append(text)
            used |= set(re.findall(r"sky130_fd_sc_hd__\w+", text))
        elif block in STAND_INS:
            stand_ins.add(block)
        else:
            raise BenchError(f"{path}: no such block")
    used |= set(re.findall(r"sky130_fd_sc_hd__\w+", (ROOT / "cir" / "mmd.spice").read_text()))
    used |= set(KIT_CELLS)
    netlist = directory / "cells.spice"
    netlist.write_text("\n".join(sources) + "\n" + kit_cells(sorted(used)) + "\n")
    corner = Corner(SLICE_CORNER["name"], header, netlist, directory, SLICE_CORNER["vdd"])
    compile_verilog(corner, "modulator.vvp", MODULATOR_SOURCES)

    word = modulator_ref.gain_word(120.0)
    edges = 5e-9 + REFERENCE_PERIOD * np.arange(3)
    text = render(TEMPLATES / "xtor.sp", dict(deck_values(corner, stand_ins), **top_levels(corner, SLICE_BAND), **{
        "REF_PWL": pwl_clock(edges, corner.vdd),
        "NINT": NINT, "FRAC_NUM": FRAC_NUM, "FRAC_DEN": FRAC_DEN, "GAIN_WORD": word,
        "INITIAL": f".ic v(vctrl)={PRESET} v(xtop.xlpf.vz)={PRESET}",
        "START": "pwl(0 {vdd} 0.1n {vdd} 0.12n 0)", "STEP": "10p", "STOP": f"{SLICE_LENGTH:.6e}",
        "TMAX": "50p", "OUTPUT": "slice.txt", "VECTORS": "xtop.clk xtop.fb vctrl"}))
    wall = ngspice(corner, "slice", text)
    log = (directory / "slice.log").read_text(errors="replace")

    def usage(label):
        found = re.search(rf"^{label}(?: \(seconds\))?\s*=\s*(\S+)", log, re.M)
        if not found:
            raise BenchError(f"slice.log has no '{label}' line")
        return float(found.group(1))

    points = usage("Accepted timepoints")
    transient = usage("Transient analysis time")
    total = usage("Total analysis time")
    data = wave(corner, "slice.txt")
    edges = measure.rising_edges(data, "xtop.clk", corner.vdd / 2)
    if edges.size < 10:
        raise BenchError(f"slice: the ring gave only {edges.size} edges in {SLICE_LENGTH * 1e9:g} ns")
    per_ns = points / (SLICE_LENGTH * 1e9)
    per_point = transient / points
    minutes_per_us = transient / SLICE_LENGTH * 1e-6 / 60
    output.write_text(slice_report(stand_ins, points, per_ns, transient, per_point,
                                   minutes_per_us, total - transient, wall))
    print(f"slice: {per_ns:.1f} points/ns, {per_point * 1e3:.1f} ms/point, "
          f"{minutes_per_us:.1f} min per simulated us; written to {output}")
    return 0


def slice_report(stand_ins, points, per_ns, transient, per_point, minutes_per_us, operating, wall):
    settle_minutes = minutes_per_us * SETTLE_CYCLES * REFERENCE_PERIOD * 1e6
    xtor_length = (XTOR_CYCLES + 2) * REFERENCE_PERIOD
    xtor_minutes = minutes_per_us * xtor_length * 1e6
    rows = [("Simulated time", f"{SLICE_LENGTH * 1e9:.0f} ns"),
            ("Accepted time points", f"{points:.0f}"),
            ("Points per ns", f"{per_ns:.1f}"),
            ("Transient CPU time", f"{transient:.1f} s"),
            ("Time per point", f"{per_point * 1e3:.1f} ms"),
            ("Minutes per simulated microsecond", f"{minutes_per_us:.1f}"),
            ("Operating point", f"{operating:.1f} s"),
            ("Wall time of the run", f"{wall:.1f} s")]
    width = max(len(label) for label, _ in rows)
    rule = "=" * width + "  " + "=" * 12
    table = [rule, f"{'Quantity':<{width}}  Value", rule]
    table += [f"{label:<{width}}  {value}" for label, value in rows]
    table.append(rule)
    stood = ("" if not stand_ins else
             "\nThe slice took the behavioural stand-in of " + ", ".join(sorted(stand_ins)) +
             ", because that block was not yet in cir/.\n")
    return f"""Timed slice of the transistor loop
==================================

The whole transistor deck of the loop bench (the analog top with every block,
its kit buffers and phase-mux loads, and the RTL modulator in Icarus) was run
for {SLICE_LENGTH * 1e9:.0f} ns at {SLICE_CORNER["name"]} on one core, starting from its
operating point with the ring released by start. It is made by
``python3 -m lumphase.loop --slice doc/loop_slice.rst``.
{stood}
The measured cost is given in the table below.

{chr(10).join(table)}

At this rate the {SETTLE_CYCLES} reference cycles of the settling run would
take about {settle_minutes:.0f} minutes on transistors alone, and the transistor
run of about {xtor_length * 1e9:.0f} ns takes about {xtor_minutes:.0f} minutes. The loop bench
therefore settles the loop with a behavioural ring and divider fitted at the
corner, and keeps the whole transistor deck for the short run that starts in
lock.
"""


if __name__ == "__main__":
    sys.exit(main())
