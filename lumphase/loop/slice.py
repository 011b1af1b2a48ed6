# =============================================================================
# slice.py : timed slice of the whole transistor deck
# =============================================================================

import os
import re

import numpy as np

from lumphase import loop_measure as measure
from lumphase import modulator_ref
from lumphase.channel import DEFAULT_CHANNEL, FRAC_DEN, FRAC_NUM, NINT, deck_values
from lumphase.corner import ROOT, STAND_INS, BenchError, Corner, compile_verilog, kit_cells, ngspice, \
    pwl_clock, render, wave
from lumphase.loop.plan import (CELLS, KIT_CELLS, MODULATOR_SOURCES, PRESET, REFERENCE_PERIOD, TEMPLATES,
                                XTOR_CYCLES, settle_cycles)
from lumphase.loop.xtor import top_levels

SLICE_LENGTH = 50e-9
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
    cycles = settle_cycles(DEFAULT_CHANNEL)
    settle_minutes = minutes_per_us * cycles * REFERENCE_PERIOD * 1e6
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

At this rate the {cycles} reference cycles of the settling run would
take about {settle_minutes:.0f} minutes on transistors alone, and the transistor
run of about {xtor_length * 1e9:.0f} ns takes about {xtor_minutes:.0f} minutes. The loop bench
therefore settles the loop with a behavioural ring and divider fitted at the
corner, and keeps the whole transistor deck for the short run that starts in
lock.
"""
