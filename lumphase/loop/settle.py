# =============================================================================
# settle.py : settling run with behavioural ring and divider
# =============================================================================

import numpy as np

from lumphase import loop_measure as measure
from lumphase import modulator_ref
from lumphase.channel import channel_sequence, deck_values
from lumphase.corner import BEHAVIOURAL, BenchError, compile_verilog, ngspice, pwl_clock, render, wave
from lumphase.loop.plan import (DIVIDER_LATE, DTC_MODEL_TOLERANCE, ICP_CODE, INITIAL_ERROR, MODULATOR_SOURCES,
                                REFERENCE_PERIOD, RESET_RELEASE, SETTLED_PHASE_DRIFT_LSB, SETTLED_VCTRL_DRIFT,
                                TABLE_STEP, TEMPLATES, WINDOW, settle_cycles, settle_window)


def fitted_table(curve):
    """The ring's curve over the window and a little past it, for the behavioural ring.

    The behavioural ring interpolates its table linearly, so the points lie
    10 mV apart, where the cubic's bow between them stays near 10 ppm.
    """
    grid = np.round(np.arange(WINDOW[0] - 0.1, WINDOW[1] + 0.1 + TABLE_STEP / 2, TABLE_STEP), 4)
    return grid, np.polyval(curve, grid)


def dtc_table(dtc):
    """Port-to-PFD delay of every code, the fit read linearly between its codes."""
    codes, delays = np.asarray(dtc["codes"], dtype=float), np.asarray(dtc["delays"], dtype=float)
    if codes.size < 2 or codes[0] != 0 or codes[-1] != 255 or np.any(np.diff(codes) <= 0):
        raise BenchError("settle: the DTC fit does not cover codes 0 to 255 in rising order")
    if np.any(delays <= 0) or codes.shape != delays.shape:
        raise BenchError("settle: the DTC fit holds a delay that is not positive")
    return np.interp(np.arange(256), codes, delays)


def write_femtoseconds(path, values):
    path.write_text("".join(f"{int(round(value * 1e15)):016x}\n" for value in values))


def settle_edges(frequency, lengths, codes, delays, divider_delay, cycles, period=REFERENCE_PERIOD):
    """Reference edges that meet the behavioural divider's predicted edges in lock.

    The ring model's first rising edge comes half a period in, and divider
    edge k ends cycle k of lengths. Edge 0 meets the reset code 0 and is
    placed on its own, and from edge 1 on the edges keep the reference
    period, edge k taking codes[k - 1].
    """
    if cycles < 2 or len(lengths) < 2 or not codes or frequency <= 0:
        raise BenchError("settle: too few cycles or codes to place the reference edges")
    divider = (np.cumsum(lengths[:2]) - 0.5) / frequency + divider_delay + DIVIDER_LATE - INITIAL_ERROR
    edges = divider[1] - delays[codes[0]] + period * (np.arange(cycles) - 1.0)
    edges[0] = divider[0] - delays[0]
    if not edges[1] - edges[0] > period / 2:
        raise BenchError("settle: the first reference edge would fall too near the second")
    return edges


def settle_run(corner, channel, ring, dtc, divider_delay, stand_ins):
    grid, table = fitted_table(ring["curve"])
    model = render(BEHAVIOURAL / "ring_model.spice", {
        "CONTROL": " ".join(f"{value:.4f}" for value in grid),
        "FREQUENCY": " ".join(f"{value:.6e}" for value in table)})
    (corner.directory / "ring_model.spice").write_text(model)
    delays = dtc_table(dtc)

    gain = (1 / channel.target) / dtc["lsb"]
    word = modulator_ref.gain_word(gain)
    ratios, codes, _ = channel_sequence(word, 1, channel)

    # The filter starts at the fit's lock point rather than the preset, and
    # the first edges meet the divider in lock, so the run needs no pull-in.
    # The pump is on from the operating point, as in the transistor run,
    # because enabling it later kicked vctrl by 50 mV at tt.
    start = ring["point"]
    if not WINDOW[0] <= start <= WINDOW[1]:
        raise BenchError(f"settle: the fit's lock point {start:.4f} V lies outside the window")
    cycles, window, den = settle_cycles(channel), settle_window(channel), channel.frac_den
    edges = settle_edges(float(np.interp(start, grid, table)), [channel.nint, channel.nint] + ratios, codes,
                         delays, divider_delay, cycles)
    if edges[0] < 2e-9:
        raise BenchError("settle: the first reference edge falls before the reset is released")
    write_femtoseconds(corner.directory / "dtc_edges.mem", edges)
    write_femtoseconds(corner.directory / "dtc_delays.mem", delays)
    compile_verilog(corner, "settle_logic.vvp",
                    [BEHAVIOURAL / "settle_logic.v", BEHAVIOURAL / "divider_model.v",
                     BEHAVIOURAL / "dtc_model.v"] + MODULATOR_SOURCES,
                    {"settle_logic.DIVIDER_DELAY_PS": max(1, int(round(divider_delay * 1e12))),
                     "settle_logic.DIVIDER_START": channel.nint, "settle_logic.DTC_EDGES": cycles})
    stop = edges[-1] + REFERENCE_PERIOD / 2
    text = render(TEMPLATES / "settle.sp", dict(deck_values(corner, stand_ins), **{
        "RING_MODEL": corner.directory / "ring_model.spice",
        "INITIAL": f".ic v(vctrl)={start:.6f} v(xlpf.vz)={start:.6f}",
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

    # every edge of the behavioural DTC must keep the fitted delay of its code
    dtc_error = (delayed - reference) - delays[code]
    worst = float(np.max(np.abs(dtc_error)))
    if worst > DTC_MODEL_TOLERANCE:
        raise BenchError(f"settle: a DTC edge lies {worst * 1e12:.2f} ps off the fitted delay of its code")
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
            "start": start, "vctrl": float(vctrl[-1]), "vz": float(vz[-1]), "error": float(np.mean(error[tail])),
            "phase_drift": phase_drift, "vctrl_drift": vctrl_drift, "settle_cycle": settle_cycle,
            "settled": settled, "code_misses": code_misses, "dtc_error": worst,
            "by_residue": by_residue, "offsets": offsets}
