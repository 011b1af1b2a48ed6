# =============================================================================
# bench.py : loop bench at one corner, its figures
# =============================================================================

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from lumphase.channel import DEFAULT_CHANNEL, RELTOL, Channel, fit_divider
from lumphase.corner import STAND_INS, BenchError, Corner, figure
from lumphase.model import compare
from lumphase.model import params as model_params
from lumphase.loop.fits import fit_dtc, fit_ring, lag_run, stand_in_ring
from lumphase.loop.plan import (CELLS, CHANNEL_VARIABLE, COMPARISON, HANDOVER, ICP_CODE, LEAD_CYCLES, PRESET,
                                REFERENCE_PERIOD, SNAPSHOT_LEAD, STEP, XTOR_CYCLES, XTOR_RELTOL_VARIABLE,
                                lead_cycles, settle_cycles, settle_window)
from lumphase.loop.settle import fitted_table, settle_run
from lumphase.loop.slice import slice_run
from lumphase.loop.xtor import snapshot_run, xtor_run
from lumphase.waves import WaveError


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

    lead = LEAD_CYCLES
    if "ring" in stand_ins:
        ring, divider = stand_in_ring(channel), {"delay": 250e-12, "state": {}}
    else:
        divider = fit_divider(corner, channel)
        ring = fit_ring(corner, channel, divider["state"], keep_state=True)
        lag = lag_run(corner, ring["band"], ring["point"], 1 / ring["top_frequency"])
        ring["lag"] = {"lag_s": [lag["lag"]] * 2, "lag_vctrl_v": list(lag["vctrl"])}
        lead = lead_cycles(lag["lag"])
        figure("fit_lag_ns", lag["lag"] * 1e9)
        figure("fit_lag_kvco_mhz_per_v", lag["kvco"] / 1e6)
        figure("fit_lag_run_s", lag["seconds"])
    divider_delay = divider["delay"]
    point, kvco = ring["point"], ring["kvco"]
    figure("fit_band", ring["band"])
    figure("fit_ring_runs", ring["runs"])
    figure("fit_top_ratio", ring["top_ratio"])
    figure("fit_f_preset_mhz", float(np.polyval(ring["curve"], PRESET)) / 1e6)
    figure("fit_vctrl_at_target_v", point)
    figure("fit_kvco_mhz_per_v", kvco / 1e6)
    figure("fit_div_delay_ps", divider_delay * 1e12)
    figure("fit_run_s", time.monotonic() - began)

    settle = settle_run(corner, channel, ring, dtc, divider_delay, stand_ins)
    figure("fit_dtc_gain", settle["gain"])
    figure("settle_cycles", settle_cycles(channel))
    figure("settle_window", settle_window(channel))
    figure("settle_start_v", settle["start"])
    figure("settle_vctrl_v", settle["vctrl"])
    figure("settle_vz_v", settle["vz"])
    figure("settle_phase_err_ps", settle["error"] * 1e12)
    for value, error in settle["by_residue"].items():
        figure(f"settle_phase_err_ps_r{value}", error * 1e12)
    figure("settle_phase_drift_ps", settle["phase_drift"] * 1e12)
    figure("settle_vctrl_drift_mv", settle["vctrl_drift"] * 1e3)
    figure("settle_time_ns", settle["settle_cycle"] * REFERENCE_PERIOD * 1e9)
    figure("settle_code_errors", settle["code_misses"])
    figure("settle_dtc_model_error_ps", settle["dtc_error"] * 1e12)
    figure("settle_settled", settle["settled"])
    figure("settle_run_s", settle["seconds"])

    if stand_ins - {"vwin"}:
        print("loop bench: stand-ins " + ", ".join(sorted(stand_ins)) +
              " were used, so no transistor run and no lock figure", file=sys.stderr)
        return 0

    snapshot = snapshot_run(corner, ring["band"], settle["vctrl"], channel, divider["state"], stand_ins,
                            running=ring["top_state"], lead=SNAPSHOT_LEAD, measured=ring["top_frequency"],
                            matched=True)
    figure("snap_f_mhz", snapshot["frequency"] / 1e6)
    figure("snap_f_error_ppm", (snapshot["frequency"] / channel.target - 1) * 1e6)
    figure("snap_nodes", snapshot["nodes"])
    figure("snap_run_s", snapshot["seconds"])

    save_handover(corner, channel, ring["band"], settle, snapshot, dtc, kvco, lead)

    xtor = xtor_run(corner, channel, ring["band"], settle, snapshot, dtc, kvco, stand_ins, xtor_reltol, lead=lead)
    figure("xtor_reltol", xtor_reltol)
    correction_ok = report_xtor("xtor", xtor, dtc)

    locked = settle["settled"] and xtor["count_ok"] and correction_ok and not stand_ins
    if stand_ins:
        print("loop bench: the transistor run took the stand-in of vwin, so it cannot show lock",
              file=sys.stderr)
    figure("locked", locked)
    if xtor["edges_ok"]:
        compare_model(corner, channel, ring, dtc, divider_delay, settle, snapshot, xtor)
    figure("bench_run_s", time.monotonic() - began)
    return 0


def compare_model(corner, channel, ring, dtc, divider_delay, settle, snapshot, xtor):
    """model_error_pct of the model built from this bench's fits, started from the measured state."""
    began = time.monotonic()
    grid, table = fitted_table(ring["curve"])
    fits = {"band": ring["band"], "vctrl": grid, "frequency": table,
            "dtc_codes": dtc["codes"], "dtc_delays": dtc["delays"], "divider_delay": divider_delay}
    fits.update(ring.get("lag", {}))
    figure("model_lag_in_set", int("lag_s" in fits))
    try:
        params, _ = compare.comparison_set(corner, fits, corner_temperature(corner),
                                           os.environ.get("SIGNOFF_PROCESS"))
        params, scale = compare.run_at(params, ring["band"], settle["vctrl"], snapshot["frequency"])
        model_params.save(params, corner.directory / COMPARISON)
        figure("model_ring_scale_ppm", (scale - 1) * 1e6)
        figure("model_vctrl_start_v", xtor["start"]["vctrl"])
        figure("model_vz_start_v", xtor["start"]["vz"])
        error, model = compare.loop_agreement(params, channel.ratio, ring["band"], settle["gain"], ICP_CODE,
                                              xtor["start"], xtor["deviation"], STEP)
    except (BenchError, WaveError, ValueError) as failure:
        print(f"loop bench: no model comparison: {failure}", file=sys.stderr)
        return
    for cycle, value in enumerate(model, start=1):
        figure(f"model_phase_err_ps_c{cycle:02d}", value * 1e12)
    figure("model_run_s", time.monotonic() - began)
    figure("model_error_pct", error)


def corner_temperature(corner, environment=os.environ):
    """Temperature of the corner from signoff, or from a name such as ss_n40C_1v71."""
    if environment.get("SIGNOFF_TEMP"):
        return float(environment["SIGNOFF_TEMP"])
    found = re.search(r"_(n?)(\d+)C_", corner.name)
    if not found:
        raise BenchError(f"no temperature for corner {corner.name}")
    return -float(found.group(2)) if found.group(1) else float(found.group(2))


def save_handover(corner, channel, band, settle, snapshot, dtc, kvco, lead):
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
              "kvco": kvco, "lead": lead, "settle": plain(settle), "snapshot": plain(snapshot), "dtc": plain(dtc)}
    (corner.directory / HANDOVER).write_text(json.dumps(record, indent=1) + "\n")


def repeat_xtor(directory, reltol):
    """Repeat the transistor run of a finished bench folder at another reltol."""
    # the decks run inside the folder, so a relative path would not reach its header
    directory = Path(directory).resolve()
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
        band, kvco, lead = record["band"], record["kvco"], int(record["lead"])
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: not a hand-over record ({error})") from None
    xtor = xtor_run(corner, channel, band, settle, snapshot, dtc, kvco, set(), reltol,
                    name=f"xtor_reltol_{reltol:g}", lead=lead)
    figure("xtor_reltol", reltol)
    report_xtor("xtor", xtor, dtc)
    return 0


def report_xtor(prefix, xtor, dtc):
    """Print the figures of one transistor run; True when its correction has the right sign."""
    figure(f"{prefix}_cycles", XTOR_CYCLES)
    figure(f"{prefix}_lead_cycles", xtor["lead_cycles"])
    nodes = xtor["nodes"]
    figure(f"{prefix}_nodes_compared", nodes["compared"])
    figure(f"{prefix}_nodes_carried", len(nodes["carried"]))
    figure(f"{prefix}_node_diff_before_mv", nodes["before"] * 1e3)
    figure(f"{prefix}_node_diff_mv", nodes["after"] * 1e3)
    for node, value in nodes["carried"][:5]:
        print(f"loop bench: {node} started {value * 1e3:.2f} mV off the snapshot and was carried", file=sys.stderr)
    print(f"loop bench: largest start difference after the carry on {nodes['worst']}", file=sys.stderr)
    figure(f"{prefix}_start_run_s", xtor["probe_seconds"])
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
