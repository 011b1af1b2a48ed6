# =============================================================================
# xtor.py : open-top snapshot and transistor run
# =============================================================================

import time

import numpy as np

from lumphase import loop_measure as measure
from lumphase.channel import RELTOL, channel_sequence, deck_values
from lumphase.corner import BenchError, bit_nets, compile_verilog, ngspice, pwl_clock, render, wave
from lumphase.loop.plan import (ICP_CODE, LEAD_CYCLES, MODULATOR_SOURCES, NODE_TOLERANCE, REFERENCE_PERIOD,
                                RESET_RELEASE, RESIDUE_FROM, SNAPSHOT_FROM, SNAPSHOT_LEAST_EDGES, SNAPSHOT_RELAX,
                                SNAPSHOT_SLACK, SNAPSHOT_TAIL, STEP, TEMPLATES, TOP_MEASURE_FROM,
                                TOP_READ_CYCLES, TOP_RUN, XTOR_CYCLES, XTOR_TAIL, time_limit)

SNAPSHOT_PREFIXES = ("xtop.xring.", "xtop.xmmd.", "xtop.xv2i.", "xtop.xob", "xtop.xmx", "xtop.xbdv.")
START_PULSE = "pwl(0 {vdd} 0.1n {vdd} 0.12n 0)"
XSPICE_TRTOL = 1                        # ngspice's own for a deck with XSPICE devices
PROBE_STEP = 10e-12
SNAPSHOT_NETS = ["xtop.n%d" % k for k in range(8)] + ["xtop.ph%d" % k for k in range(8)] + [
    "xtop.clk", "xtop.fb", "xtop.vbp", "xtop.vbn", "xtop.mux_a", "xtop.mux_b", "clk_div"]

# Parts of the top that the open snapshot does not run as the loop does: the
# reference path, PFD, pump, window monitor and their logic lines, and the
# filter, whose state comes from the settling run. Their nodes are neither
# compared nor carried.
DRIVEN_PREFIXES = ("xtop.xdtc.", "xtop.xpfd.", "xtop.xcp.", "xtop.xlpf.", "xtop.xvwin.", "xtop.xbhi.",
                   "xtop.xblo.", "xtop.xbr", "xtop.xbc", "xtop.xbsg.", "xtop.ratio_a", "xtop.code_a")
DRIVEN_NETS = {"xtop.cp_en_a", "xtop.ref_dly", "xtop.up", "xtop.upb", "xtop.dn", "xtop.dnb", "xtop.sign_a",
               "xtop.hi", "xtop.lo"}


def top_levels(corner, band):
    icp = " ".join("hi" if level else "lo" for level in ICP_CODE)
    return {"ICP": icp, "BAND": bit_nets(band, 4)}


def open_top(corner, name, band, vctrl, channel, initial, stop, begin, vectors, stand_ins=(), running=False,
             state=False, matched=False):
    """Analog top in open loop at vctrl with the reference held low.

    initial holds node voltages for the operating point. A running start
    keeps start low from time 0, because the nodes then hold a ring that
    already oscillates. With state, every vector is also written to
    NAME_state.txt, whose last row final_state reads. matched runs the top
    at the transistor run's truncation tolerance.
    """
    lines = "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(initial.items()))
    text = render(TEMPLATES / "open.sp", dict(deck_values(corner, stand_ins), **top_levels(corner, band), **{
        "VCTRL": f"{vctrl:.6f}", "RATIO": bit_nets(channel.nint, 5), "INITIAL": lines,
        "START": "0" if running else START_PULSE,
        "STEP": "10p", "STOP": f"{stop:.6e}", "BEGIN": f"{begin:.6e}", "TMAX": f"{time_limit(channel):.6e}",
        "OUTPUT": f"{name}.txt", "VECTORS": vectors, "STATE": f"wrdata {name}_state.txt all" if state else "",
        "TRTOL": f".option trtol={XSPICE_TRTOL:g}" if matched else ""}))
    seconds = ngspice(corner, name, text)
    return seconds, wave(corner, f"{name}.txt")


def every_node(names, values):
    """Voltage of every node inside the top, keyed by lowered name."""
    nodes = {}
    for name, value in zip(names, values):
        lowered = name.lower()
        if lowered.startswith("xtop.") and "#" not in lowered:
            nodes[lowered] = float(value)
    return nodes


def comparable(name):
    return name.startswith("xtop.") and not name.startswith(DRIVEN_PREFIXES) and name not in DRIVEN_NETS


def node_differences(snapshot, start):
    """Start voltage less snapshot voltage of every node that both hold and the loop runs as the snapshot."""
    common = sorted(name for name in snapshot if name in start and comparable(name))
    if not common:
        raise BenchError("xtor: the start and the snapshot share no node of the top")
    return {name: start[name] - snapshot[name] for name in common}


def state_nodes(names, values):
    """Node voltages of the ring, mmd, v2i, buffers and mux, keyed by lowered name."""
    state = {}
    for name, value in zip(names, values):
        lowered = name.lower()
        if "#branch" in lowered or lowered == "time":
            continue
        if lowered.startswith(SNAPSHOT_PREFIXES) or lowered in SNAPSHOT_NETS:
            state[lowered] = float(value)
    return state


def final_state(path):
    """state_nodes of the last row of a wrdata file, read without loading the whole file."""
    try:
        with open(path, "rb") as handle:
            names = handle.readline().decode(errors="replace").split()
            handle.seek(0, 2)
            size = handle.tell()

            # a row of every vector of the top runs near 100 kB
            for attempt in range(12):
                handle.seek(max(0, size - (1 << (20 + attempt))))
                rows = [line for line in handle.read().decode(errors="replace").splitlines() if line.strip()]
                if len(rows) >= 3 or handle.tell() <= 1 << (20 + attempt):
                    break
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if not names or names[0] != "time" or len(rows) < 2:
        raise BenchError(f"{path}: no named columns and rows to take the final state from")
    words = rows[-1].split()
    if len(words) != len(names):
        raise BenchError(f"{path}: the last row has {len(words)} columns where the header names {len(names)}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"{path}: not a number in the last row") from None
    state = state_nodes(names, values)
    if not state:
        raise BenchError(f"{path}: no node of the ring or mmd in the final state")
    return state


def steady_frequency(data, net, level, start, label):
    """Mean frequency of net over its rising edges from start on, the ring having settled."""
    edges = measure.rising_edges(data, net, level)
    edges = edges[edges >= start]
    if edges.size < 4:
        raise BenchError(f"{label} gave {edges.size} edges after {start * 1e9:g} ns, so it did not oscillate")
    return (edges.size - 1) / (edges[-1] - edges[0])


def top_frequency(corner, band, vctrl, channel, mmd, state=False, period=None, matched=False):
    """Free-running frequency of the ring inside the analog top, and with state its final node voltages.

    Given the ring's measured period near vctrl, the run is made long enough
    to read TOP_READ_CYCLES of them.
    """
    name = f"top_b{band:02d}_{int(round(vctrl * 1000)):04d}"
    stop = TOP_RUN if period is None else max(TOP_RUN, TOP_MEASURE_FROM + TOP_READ_CYCLES * period)
    _, data = open_top(corner, name, band, vctrl, channel, mmd, stop, TOP_MEASURE_FROM, "xtop.clk",
                       state=state, matched=matched)
    frequency = steady_frequency(data, "xtop.clk", corner.vdd / 2, TOP_MEASURE_FROM,
                                 f"{name}: the ring of the top")
    if not state:
        return frequency
    return frequency, final_state(corner.directory / f"{name}_state.txt")


def snapshot_run(corner, band, vctrl, channel, mmd, stand_ins=(), running=None, lead=None, measured=None,
                 matched=False):
    """Free-running top at vctrl; state near a divider edge, and when the next two come.

    From the operating point the ring settles until SNAPSHOT_FROM. Given
    running, the final state of a top run near vctrl, the ring only follows
    the small change of vctrl until SNAPSHOT_RELAX. The state is taken
    300 ps after the first divider edge, or with lead that long ahead of a
    divider edge. The open mmd divides by NINT, so the edges that follow
    are NINT periods of the ring apart, measured from the settled time to
    the end of the run. Given the ring's measured frequency, the run is
    sized from it rather than from the channel.
    """
    settled = SNAPSHOT_FROM if running is None else SNAPSHOT_RELAX
    period = channel.nint / (channel.target if measured is None else measured)
    stop = settled + SNAPSHOT_SLACK * period + SNAPSHOT_TAIL
    seconds, data = open_top(corner, "snapshot", band, vctrl, channel, mmd if running is None else running,
                             stop, settled - SNAPSHOT_TAIL, "all", stand_ins, running=running is not None,
                             matched=matched)
    level = corner.vdd / 2

    # saved from ahead of the settled time, so that an edge just after it is whole
    oscillator = measure.rising_edges(data, "xtop.clk", level)
    oscillator = oscillator[oscillator >= settled]
    divider = measure.rising_edges(data, "xtop.fb", level)
    divider = divider[divider >= settled]
    if divider.size < 1 or oscillator.size < SNAPSHOT_LEAST_EDGES:
        raise BenchError(f"snapshot: {divider.size} divider and {oscillator.size} VCO edges "
                         f"from {settled * 1e9:g} to {stop * 1e9:g} ns")
    frequency = (oscillator.size - 1) / (oscillator[-1] - oscillator[0])

    if lead is None:
        moment = divider[0] + 300e-12
        following = divider[0] + channel.nint / frequency
    else:
        following = divider[0] if divider[0] - lead >= settled else divider[0] + channel.nint / frequency
        moment = following - lead
    row = int(np.searchsorted(data["time"], moment))
    if row >= data["time"].size:
        raise BenchError(f"snapshot: the run ends before the state at {moment * 1e9:g} ns")
    names = [name for name in data if name != "time"]
    values = [data[name][row] for name in names]
    state = state_nodes(names, values)
    start = float(data["time"][row])
    first = following - start
    return {"seconds": seconds, "state": state, "every": every_node(names, values), "first": first,
            "second": first + channel.nint / frequency, "frequency": frequency, "nodes": len(state)}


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


def start_probe(corner, name, deck, initial):
    """Every node of the top at the transistor run's first time point, from a run of two steps."""
    probe = f"{name}_start"
    ngspice(corner, probe, deck(initial, 2 * PROBE_STEP, f"{probe}.txt", "all"))
    data = wave(corner, f"{probe}.txt")
    names = [column for column in data if column != "time"]
    return every_node(names, [data[column][0] for column in names])


def carry_nodes(corner, name, deck, initial, snapshot):
    """Carry every node that starts more than NODE_TOLERANCE off the snapshot, and check the start again.

    Returns the .ic lines, the largest difference before and after the
    carry, and the nodes carried with their first difference.
    """
    every = snapshot.get("every")
    if not every:
        raise BenchError("xtor: the snapshot holds no node voltages to compare the start with")
    before = node_differences(every, start_probe(corner, name, deck, initial))
    carried = {node: value for node, value in before.items()
               if abs(value) > NODE_TOLERANCE and node not in snapshot["state"]}
    lines = list(initial) + [f".ic v({node})={every[node]:.6f}" for node in sorted(carried)]
    after = before
    if carried:
        after = node_differences(every, start_probe(corner, name, deck, lines))
    table = sorted(carried.items(), key=lambda item: -abs(item[1]))
    (corner.directory / f"{name}_start_nodes.txt").write_text(
        "node start_less_snapshot_mv\n" + "".join(f"{node} {value * 1e3:.3f}\n" for node, value in table))
    worst = max(after, key=lambda node: abs(after[node]))
    return {"lines": lines, "before": max(abs(value) for value in before.values()),
            "after": abs(after[worst]), "worst": worst, "carried": table, "compared": len(before)}


def xtor_run(corner, channel, band, settle, snapshot, dtc, kvco, stand_ins, reltol=RELTOL, name="xtor",
             lead=LEAD_CYCLES):
    word = settle["word"]
    if lead < LEAD_CYCLES:
        raise BenchError(f"xtor: a lead-in of {lead} cycles is shorter than {LEAD_CYCLES}")
    ratios, codes, residues = channel_sequence(word, lead + XTOR_CYCLES + 2, channel)
    compile_verilog(corner, "modulator.vvp", MODULATOR_SOURCES)

    # Reference edge k pairs with divider edge k, and edge k takes the code
    # set after divider edge k - 1. The pump is on from the operating point
    # and the PFD starts cleared, so the lead-in edges must already be locked
    # pairs. Edge 0 meets the reset code 0 and is placed by the code-0 delay.
    cycles = [channel.nint, channel.nint] + ratios
    divider_edges = [snapshot["first"], snapshot["second"]]
    for length in cycles[2:lead + 1]:
        divider_edges.append(divider_edges[-1] + length / snapshot["frequency"])
    locked = settle["offsets"][residues[lead - 1]]
    first = settle["error"] + code_zero_delay(settle, codes, residues, dtc["lsb"])
    edges = xtor_reference_edges(divider_edges, locked, first, lead, XTOR_CYCLES, STEP)
    if edges[0] < 2e-9:
        raise BenchError("xtor: the first reference edge falls before the reset is released")
    # The run ends XTOR_TAIL after the slowest DTC output edge that the codes
    # of the run allow, which leaves the last divider edge, pump pulse and
    # vctrl sample inside it.
    latest = dtc["offset"] + max(codes[:lead + XTOR_CYCLES]) * dtc["lsb"] + XTOR_TAIL
    stop = edges[-1] + min(latest, REFERENCE_PERIOD / 2)

    initial = [f".ic v({name})={value:.6f}" for name, value in sorted(snapshot["state"].items())]
    initial += [f".ic v(vctrl)={settle['vctrl']:.6f}", f".ic v(xtop.xlpf.vz)={settle['vz']:.6f}"]
    vectors = ["ref", "xtop.ref_dly", "xtop.fb", "xtop.up", "xtop.dn", "xtop.clk", "vctrl",
               "xtop.xlpf.vz"] + [f"code{bit}" for bit in range(8)]

    def deck(lines, end, output, saved):
        limit = min(time_limit(channel), end / 2)
        return render(TEMPLATES / "xtor.sp", dict(deck_values(corner, stand_ins, reltol), **top_levels(corner, band), **{
            "REF_PWL": pwl_clock(edges, corner.vdd),
            "NINT": channel.nint, "FRAC_NUM": channel.frac_num, "FRAC_DEN": channel.frac_den,
            "GAIN_WORD": word, "INITIAL": "\n".join(lines), "START": "0", "STEP": f"{PROBE_STEP:.6e}",
            "STOP": f"{end:.6e}", "TMAX": f"{limit:.6e}", "OUTPUT": output, "VECTORS": saved}))

    began = time.monotonic()
    nodes = carry_nodes(corner, name, deck, initial, snapshot)
    probes = time.monotonic() - began
    seconds = ngspice(corner, name, deck(nodes["lines"], stop, f"{name}.txt", " ".join(vectors)))
    data = wave(corner, f"{name}.txt")
    level = corner.vdd / 2

    reference = measure.rising_edges(data, "ref", level)
    delayed = measure.rising_edges(data, "xtop.ref_dly", level)
    divider = measure.rising_edges(data, "xtop.fb", level)
    divider = divider[divider > RESET_RELEASE]
    oscillator = measure.rising_edges(data, "xtop.clk", level)
    total = lead + XTOR_CYCLES
    if delayed.size < total or reference.size < total:
        raise BenchError(f"xtor: {delayed.size} of {total} reference edges reached the PFD")
    loop = np.arange(lead, total)
    per_reference = measure.divider_edges_per_reference(delayed[:total], divider, REFERENCE_PERIOD)
    edges_ok = bool(np.all(per_reference == 1)) and divider.size >= total

    # counts of cycles E1 to E2 onwards; the mmd latches at E(n) what the logic set after E(n-1)
    cycles = min(divider.size, total) - 1
    counts = measure.cycle_counts(oscillator, divider[:cycles + 1])
    commanded = np.array([channel.nint] + ratios[:cycles - 1])
    count_ok = (bool(np.all(counts == commanded))
                and measure.fractional_count_ok(counts[1:], channel.nint, channel.frac_num, channel.frac_den)
                and edges_ok)

    result = {"seconds": seconds, "points": data["time"].size, "edges_ok": edges_ok, "lead_cycles": lead,
              "count_ok": count_ok, "counts": counts, "count_mean": float(np.mean(counts[1:])),
              "nodes": nodes, "probe_seconds": probes}
    if not edges_ok:
        return result

    error = measure.phase_errors(delayed[loop], divider, REFERENCE_PERIOD)
    result["lead"] = measure.phase_errors(delayed[:lead], divider, REFERENCE_PERIOD)
    served = slice(lead - 1, total - 1)
    residue = np.array(residues[served])
    bits = [data[f"code{bit}"] for bit in range(8)]
    code = measure.codes_at(data["time"], bits, reference[loop], level)
    result["code_misses"] = int(np.count_nonzero(code != np.array(codes[served])))
    deviation = error - np.array([settle["by_residue"][value] for value in residue])

    after = np.minimum(divider[loop] + 1e-9, data["time"][-1])
    vctrl = measure.samples_at(data["time"], data["vctrl"], after)
    before = delayed[lead] - 2e-9
    vctrl_start = float(measure.samples_at(data["time"], data["vctrl"], [before])[0])
    judged = measure.correction(deviation, vctrl, vctrl_start, STEP, kvco)

    # filter state after the last lead-in pair, where the model's run starts
    opening = max(divider[lead - 1], delayed[lead - 1]) + 1e-9
    start = {"vctrl": float(measure.samples_at(data["time"], data["vctrl"], [opening])[0]),
             "vz": float(measure.samples_at(data["time"], data["xtop.xlpf.vz"], [opening])[0])}

    up = measure.pulse_widths(data["time"], data["xtop.up"], level, delayed[loop], REFERENCE_PERIOD)
    down = measure.pulse_widths(data["time"], data["xtop.dn"], level, delayed[loop], REFERENCE_PERIOD)
    width = up - down
    result.update({"deviation": deviation, "vctrl": vctrl, "vctrl_start": vctrl_start, "start": start,
                   "correction": judged, "widths": {}, "spread": float("nan")})

    # A long fraction period brings each residue once or never in the run,
    # so its levels cannot be told from the trend and are not printed.
    fitted = residue[RESIDUE_FROM:]
    degree = trend_degree(fitted.size, channel.frac_den)
    if degree and min(np.count_nonzero(fitted == value) for value in range(channel.frac_den)) >= 2:
        levels = measure.residue_levels(width[RESIDUE_FROM:], fitted, degree=degree)
        result.update({"widths": levels, "spread": max(levels.values()) - min(levels.values()),
                       "trend_degree": degree})
    return result


def trend_degree(cycles, classes, highest=3):
    """Highest trend degree, up to highest, that leaves two cycles spare beside the residue levels; 0 for none."""
    return max(0, min(highest, cycles - classes - 2))
