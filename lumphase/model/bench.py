# =============================================================================
# bench.py : model bench, fit at one corner and every model figure
# =============================================================================
"""Model bench: ``python3 -m lumphase.model``, run by signoff once per corner.

The block runs at the corner are fitted into a parameter set, which is saved
in the run folder as model_params.json, and every figure of the model rows
is printed from it as ``name = number``.
"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from lumphase import channel
from lumphase.corner import BenchError, Corner, figure
from lumphase.model import fit, noise, operating, ring_noise
from lumphase.model import params as model_params
from lumphase.model import runs
from lumphase.model.figures import figures
from lumphase.model.nominal import nominal
from lumphase.model.tables import Tables
from lumphase.waves import WaveError

CELLS = ["bias", "v2i", "ring", "outbuf", "dtc", "pfd", "cp", "lpf", "vwin", "div23"]
OUTPUT = "model_params.json"

# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------
TEMPERATURE_ENDS = (-40.0, 125.0)
WINDOW_ENDS = (0.5, 1.2)
RING_GRID = (0.35, 0.5, 0.7, 0.85, 1.2, 1.35)
RING_CHECK = (8, 0.85)
RING_EDGE_BANDS = (0, 15)
RING_REPEAT = (0.35, 0.5, 1.2)   # levels whose first read is read again: the start and both window ends
LAG_BAND = 8
OTHER_TEMP_VOLTS = (0.5, 0.85, 1.2)
OTHER_TEMP_BANDS = (0, 15)
OTHER_TEMP_LAG = 1.25        # the lag at -40 C ran 13 % longer than at 27 C at tt
DTC_CODES = [0, 1, 2, 4, 8, 16, 31, 32, 64, 128, 3, 15, 17, 63, 100, 171, 255]
DTC_END_CODES = [0, 255]
MISMATCH_SAMPLES = 20
NOISE_CHANNEL = (13, 1, 3)

# -----------------------------------------------------------------------------
# Window comparators, as fractions of vdd
# -----------------------------------------------------------------------------
# The vwin bench measured the thresholds at 0.2783 and 0.6667 of vdd at both
# supply ends. The preset taps are read from the filter ladder at each corner
# by the filter run.
WINDOW_SHARE = (0.2783, 0.6667)

# -----------------------------------------------------------------------------
# Carried over from the hand-written set
# -----------------------------------------------------------------------------
# No block run of the model bench gives the edge jitter of the DTC, divider
# and PFD. They keep the nominal set's estimates, and the bench prints a 1
# beside each to say so. The ring's own noise is carried only by a set that
# was fitted without the whole run.
CARRIED = ("dtc_jitter_s", "divider_jitter_s", "pfd_jitter_s")
RING_CARRIED = ("ring_white_hz2", "ring_flicker_hz2")


# The bias design tool still plans its sweeps from this estimate of the first
# cut ring. The model bench reads its periods on the ring instead.
def period_guess(process):
    fastest = {"ss": 750e6, "ff": 1050e6}.get(process, 900e6)

    def guess(band, vctrl):
        return (1 + 0.09 * band) / fastest * (1.2 if vctrl < 0.6 else 1.0)
    return guess


# =============================================================================
# Block runs
# =============================================================================
def ring_points(grid, ends, edge_bands, check=None, repeat=()):
    """Sweep order in vctrl ascending, every band at the window ends.

    Each level starts on the band that the level below ended on, so that a
    vctrl step never comes with a band change, and the first point of each
    level in repeat is read again last.
    """
    points, last = [], None
    for vctrl in grid:
        bands = list(range(16)) if vctrl in ends else list(edge_bands)
        if last is not None and bands[-1] == last:
            bands.reverse()
        level = [(band, vctrl) for band in bands]
        if check is not None and math.isclose(check[1], vctrl):
            level.insert(len(level) // 2, check)
        if vctrl in repeat:
            level.append(level[0])
        points += level
        last = level[-1][0]
    return points


def first_periods(corner, header, grid, prefix=""):
    """Periods of the edge bands at the lowest and the highest level, read on the ring's first stretch."""
    anchors, seconds = {}, 0.0
    low, high = RING_EDGE_BANDS
    for label, vctrl, bands in (("low", grid[0], (high, low)), ("high", grid[-1], (low, high))):
        periods, elapsed = runs.first_stretch(corner, f"ring_first_{prefix}{label}", header, vctrl, bands)
        seconds += elapsed
        anchors.update({(band, vctrl): period for band, period in periods.items()})
    return anchors, seconds


def ring_runs(corner, temps, window):
    """Lag at both window ends, then the settled sweeps at every temperature."""
    header = runs.header_variant(corner, "corner_temp", temp=temps[0])
    lag = runs.ring_lag(corner, "ring_lag", header, LAG_BAND, *window)
    lag_s, lag_vctrl = [lag["low_s"], lag["high_s"]], list(window)
    tail_s = [lag["low_tail_s"], lag["high_tail_s"]]
    report = {"lag_run_s": lag["seconds"], "lag_tail_low_ns": tail_s[0] * 1e9, "lag_tail_high_ns": tail_s[1] * 1e9,
              "lag_after_low_ns": lag["low_after_s"] * 1e9, "lag_after_high_ns": lag["high_after_s"] * 1e9}

    anchors, report["first_run_s"] = first_periods(corner, header, RING_GRID)
    report.update({f"first_b{band:02d}_{vctrl:.2f}v_ns": period * 1e9 for (band, vctrl), period in anchors.items()})
    points = ring_points(RING_GRID, WINDOW_ENDS, RING_EDGE_BANDS, RING_CHECK, RING_REPEAT)
    tables = {}
    tables[temps[0]], sweep = runs.ring_sweep(corner, "ring_corner", header, points, runs.period_table(anchors),
                                              runs.lag_line(lag_s, lag_vctrl, tail_s))
    sweeps = [sweep]

    others = ring_points(OTHER_TEMP_VOLTS, (), OTHER_TEMP_BANDS, repeat=OTHER_TEMP_VOLTS[-1:])
    longer = runs.lag_line(lag_s, lag_vctrl, tail_s, scale=OTHER_TEMP_LAG)
    for temp in temps[1:]:
        header = runs.header_variant(corner, f"t{temp:+.0f}", temp=temp)
        anchors, seconds = first_periods(corner, header, OTHER_TEMP_VOLTS, f"t{temp:+.0f}_")
        report["first_run_s"] += seconds
        tables[temp], sweep = runs.ring_sweep(corner, f"ring_t{temp:+.0f}", header, others,
                                              runs.period_table(anchors), longer)
        sweeps.append(sweep)
    report["ring_run_s"] = sum(sweep["seconds"] for sweep in sweeps)
    report["ring_plans"] = max(sweep["plans"] for sweep in sweeps)
    report["ring_repeat_pct"] = max(sweep["repeat_pct"] for sweep in sweeps)
    report["ring_simulated_ns"] = sum(sweep["simulated_s"] for sweep in sweeps) * 1e9
    return tables, {"lag_s": lag_s, "lag_vctrl_v": lag_vctrl}, report


def ring_group(tables, temps):
    """Rows at every temperature, the check point's miss in % and the largest fall in % of any band."""
    corner_table = tables[temps[0]]
    fall = max(fit.ring_fall(table, None, f"the sweep at {temp:g} C") for temp, table in tables.items())
    fitted = {key: value for key, value in corner_table.items() if key != RING_CHECK}
    rows = fit.ring_rows(fitted, RING_GRID, WINDOW_ENDS)
    miss = fit.ring_check(rows, {RING_CHECK: corner_table[RING_CHECK]}, np.array(RING_GRID))
    by_temp = {temps[0]: rows}
    for temp in temps[1:]:
        by_temp[temp] = fit.temperature_rows(rows, RING_GRID, WINDOW_ENDS, corner_table, tables[temp])
    for temp, table in by_temp.items():
        fall = max(fall, fit.ring_fall(table, RING_GRID, f"the ring table at {temp:g} C"))
    order = sorted(by_temp)
    ring = {"temps": order, "vctrl": list(RING_GRID), "freq_hz": np.array([by_temp[t] for t in order])}
    return ring, miss, fall


def dtc_group(corner, temps):
    header = runs.header_variant(corner, "corner_temp", temp=temps[0])
    delays, seconds = runs.dtc_delays(corner, "dtc_corner", header, DTC_CODES)
    table, miss = fit.dtc_table(DTC_CODES, delays)
    by_temp = {temps[0]: table}
    ends = (table[0], table[-1])
    for temp in temps[1:]:
        header = runs.header_variant(corner, f"t{temp:+.0f}", temp=temp)
        other, elapsed = runs.dtc_delays(corner, f"dtc_t{temp:+.0f}", header, DTC_END_CODES)
        seconds += elapsed
        by_temp[temp] = fit.dtc_at_temperature(table, ends, tuple(other))
    order = sorted(by_temp)
    return {"temps": order, "delay_s": np.array([by_temp[t] for t in order])}, miss, seconds


def arbiter_nominal(corner, vctrl, icp):
    """Nominal run at the reference period, and the trim's curve at the samples' period."""
    header = runs.header_variant(corner, "corner_temp")
    result = runs.arbiter_run(corner, "arbiter", header, vctrl, icp)
    curve, seconds = runs.trim_curve(corner, "arbiter_trim", header, vctrl, icp)
    reference = curve[runs.TRIM_MID]
    shifts = {code: figures["offset"] - reference["offset"] for code, figures in curve.items()}
    wrong = result["wrong"] + sum(figures["wrong"] for figures in curve.values())
    return result, reference, shifts, wrong, result["seconds"] + seconds


def centred_seconds(corner, name):
    """Wall time that a refused fine run took, from its log's timestamps."""
    log = corner.directory / f"{name}.log"
    return log.stat().st_mtime - (corner.directory / f"{name}.sp").stat().st_mtime if log.is_file() else 0.0


def arbiter_sample(corner, seed, vctrl, icp, offset, reference, shifts, low, high):
    """Raw offset of one mismatch sample at mid-code, its centring code and what is left there.

    A coarse run at mid-code, centred on the nominal threshold, places the
    centring code on the nominal curve, and a fine run at that code measures
    the residual. The raw offset is that residual less the curve's shift
    there, which the coarse run's spacing would resolve only to several ps.
    A fine sweep that misses the threshold is repeated three times as wide.
    Where the raw offset then lies nearer another code's shift, the code and
    its residual move along the curve to it.
    """
    header = runs.header_variant(corner, f"s{seed:02d}", seed=seed)
    coarse = runs.arbiter_run(corner, f"arbiter_s{seed:02d}", header, vctrl, icp, sweep=runs.SAMPLE_ERRORS_PS,
                              period=runs.SAMPLE_PERIOD, centre=reference["threshold"] - reference["skew"],
                              step=runs.SAMPLE_STEP)
    ref_leads, fb_leads = runs.lead_signs(coarse["errors"], coarse["signs"])
    code = fit.centring_code(offset + coarse["offset"] - reference["offset"], shifts)
    shift = fit.trim_shift(shifts, code)
    half = coarse["half"] + runs.FINE_MARGIN + runs.STEP_SPREAD * abs(shift)
    seconds = coarse["seconds"]
    for attempt, widen in enumerate(runs.FINE_WIDEN):
        try:
            centred = runs.centred_run(corner, f"arbiter_s{seed:02d}_c{code:03d}_{attempt}", header, vctrl, icp,
                                       code, coarse["threshold"] - coarse["skew"] + shift, half * widen)
            break
        except BenchError as error:
            if "never changed" not in str(error) or widen == runs.FINE_WIDEN[-1]:
                raise
            seconds += centred_seconds(corner, f"arbiter_s{seed:02d}_c{code:03d}_{attempt}")
    residual = offset + centred["offset"] - reference["offset"]
    raw = residual - shift
    best = fit.centring_code(raw, shifts)
    return {"raw": raw, "code": best, "residual": raw + fit.trim_shift(shifts, best),
            "measured_code": code, "measured_residual": residual,
            "margin": fit.trim_margin(raw, low, high), "ref_leads": ref_leads, "fb_leads": fb_leads,
            "wrong": coarse["wrong"] + centred["wrong"], "seconds": seconds + centred["seconds"]}


# =============================================================================
# The whole fit
# =============================================================================
def fit_corner(corner, name, process, temp, vdd, whole=True):
    """Parameter set and run report at the corner.

    Without whole, the set holds the corner's temperature only, and the
    arbiter, pump overlap and noise keep the nominal set's values, which is
    all that a step response with the gain held reads.
    """
    started = time.monotonic()
    temps = [temp] + [end for end in TEMPERATURE_ENDS if whole and not math.isclose(end, temp)]
    report = {}

    window = (WINDOW_SHARE[0] * vdd, WINDOW_SHARE[1] * vdd)
    ring_tables, lag, ring_report = ring_runs(corner, temps, window)
    report.update(ring_report)
    ring, report["ring_fit_miss_pct"], report["ring_fall_pct"] = ring_group(ring_tables, temps)
    ring.update(lag)
    dtc, miss, report["dtc_run_s"] = dtc_group(corner, temps)
    report["dtc_fit_miss_ps"] = miss * 1e12

    header = runs.header_variant(corner, "corner_temp")
    grid, up, down, report["pump_run_s"] = runs.pump_currents(corner, header)
    r_ohm, c1_f, c2_f, taps, report["filter_run_s"] = runs.filter_run(corner, header)
    report["tap_lower_v"], report["tap_upper_v"] = taps
    started_divider = time.monotonic()
    divider_delay = channel.fit_divider(corner, channel.DEFAULT_CHANNEL)["delay"]
    report["divider_run_s"] = time.monotonic() - started_divider

    # operating point of 666.67 MHz for the arbiter and the noise runs
    params = nominal()
    params["note"] = f"fitted at {name} by the model bench (python3 -m lumphase.model)"
    params["corner"] = {"name": name, "process": process, "vdd": vdd, "temp": temp}
    params["ring"] = ring
    params["dtc"] = dtc
    params["pump"] = {"vctrl": grid, "up_a": up, "down_a": down, "reset_s": params["pump"]["reset_s"]}
    params["filter"] = {"r_ohm": r_ohm, "c1_f": c1_f, "c2_f": c2_f}
    params["divider"] = {"delay_s": divider_delay}
    params["window"] = {"low_v": window[0], "high_v": window[1], "preset_v": taps[0], "preset_hi_v": taps[1]}
    tables = Tables(model_params.check(params))
    ratio = operating.channel_ratio(*NOISE_CHANNEL)
    band = operating.band_for(tables, ratio)
    vctrl = operating.vctrl_for(tables, band, ratio / tables.reference_period, window=False)
    if vctrl is None:
        raise BenchError(f"band {band} does not reach {ratio / tables.reference_period / 1e6:.2f} MHz")
    icp = operating.pump_for(tables, band, ratio)
    frequency_at, kvco = tables.ring(band, temp, vctrl)
    report.update({"op_band": band, "op_vctrl_v": vctrl, "op_icp": icp, "kvco_mhz_per_v": kvco / 1e6})

    if not whole:
        report["fit_s"] = time.monotonic() - started
        return model_params.check(params), report

    arbiter, reference, shifts, wrong, seconds = arbiter_nominal(corner, vctrl, icp)
    params["pump"]["reset_s"] = arbiter["overlap"]
    tables = Tables(model_params.check(params))
    balance = tables.balance(*tables.pump(icp, vctrl))
    offset = arbiter["threshold"] - balance
    step, low, high = fit.trim_fit(shifts)
    samples = [arbiter_sample(corner, seed, vctrl, icp, offset, reference, shifts, low, high)
               for seed in range(1, MISMATCH_SAMPLES + 1)]
    report["arbiter_run_s"] = seconds + sum(sample["seconds"] for sample in samples)
    raw = np.array([sample["raw"] for sample in samples])
    sigma, deviation, worst = fit.arbiter_spread(offset, raw)
    params["arbiter"] = {"offset_s": offset, "sigma_s": sigma,
                         "trim_step_s": step, "trim_low_s": low, "trim_high_s": high}
    report.update({"arbiter_threshold_ps": arbiter["threshold"] * 1e12, "arbiter_balance_ps": balance * 1e12,
                   "arbiter_output_offset_ps": arbiter["offset"] * 1e12,
                   "arbiter_short_offset_ps": reference["offset"] * 1e12,
                   "arbiter_sample_mean_ps": float(np.mean(raw)) * 1e12,
                   "arbiter_sample_sigma_ps": deviation * 1e12, "arbiter_worst_sample_ps": worst * 1e12,
                   "arbiter_nonmonotonic": wrong + sum(sample["wrong"] for sample in samples),
                   "trim_step_ps": step * 1e12, "trim_low_ps": low * 1e12, "trim_high_ps": high * 1e12})
    report.update({f"trim_shift_c{code:03d}_ps": shift * 1e12 for code, shift in sorted(shifts.items())})
    report["arbiter_samples"] = samples

    frequency, vbn, vbp, report["bias_noise_run_s"] = runs.bias_noise(corner, header, vctrl)
    bias_f, bias_hz2 = fit.bias_frequency_noise(frequency, vbn, vbp, kvco)
    pump_f, pump_a2, report["pump_noise_run_s"] = runs.pump_noise(corner, header, vctrl, icp)
    report["bias_shares"] = runs.bias_shares(corner)
    params["noise"].update({"ring_f0_hz": frequency_at, "bias_f_hz": bias_f, "bias_hz2": bias_hz2,
                            "pump_a2_hz": float(np.interp(1e6, pump_f, pump_a2))})
    params["noise"].update(ring_noise_group(corner, header, tables, report, frequency_at))
    report["fit_s"] = time.monotonic() - started
    return model_params.check(params), report


def ring_noise_group(corner, header, tables, report, f0_hz):
    """The ring's measured noise at 800 MHz and at the slowest band, as noise keys at f0_hz."""
    measured = {}
    for label, band, vctrl in ring_noise.operating_points(tables):
        frequency = tables.ring(band, tables.corner_temp, vctrl)[0]
        result = ring_noise.measure(corner, f"ring_{label}", header, band, vctrl, 1 / frequency)
        measured[label] = dict(band=band, vctrl=vctrl, **result)
    report.update(ring_noise.report(measured))
    return ring_noise.noise_keys(measured, f0_hz)


def corner_of(environment=os.environ):
    corner = Corner.from_environment()
    missing = [block for block in CELLS if not corner.has(block)]
    if missing:
        raise BenchError("blocks not in the netlist: " + ", ".join(missing))
    name = environment.get("SIGNOFF_CORNER", corner.name)
    process = environment.get("SIGNOFF_PROCESS", name.split("_")[0])
    temp = float(environment.get("SIGNOFF_TEMP", "27"))
    return corner, name, process, temp


# =============================================================================
# Figures
# =============================================================================
def print_parameters(params, report):
    tables = Tables(params)
    for name, value in report.items():
        if name == "bias_shares":
            for group, share in value.items():
                figure(f"fit_bias_share_{group.replace(' ', '_')}", share)
        elif name != "arbiter_samples":
            figure(f"fit_{name}", value)
    for sample in report.get("arbiter_samples", ()):
        figure("arbiter_raw_offset_ps", sample["raw"] * 1e12)
        figure("arbiter_centre_code", sample["code"])
        figure("arbiter_residual_ps", sample["residual"] * 1e12)
        figure("trim_margin_ps", sample["margin"] * 1e12)
        figure("arbiter_sign_ref_leads", sample["ref_leads"])
        figure("arbiter_sign_fb_leads", sample["fb_leads"])
    temps = tables.ring_temps
    band, vctrl = report["op_band"], report["op_vctrl_v"]
    cold, hot = max(-40.0, temps[0]), min(125.0, temps[-1])
    span = hot - cold
    drift = tables.ring(band, hot, vctrl)[0] / tables.ring(band, cold, vctrl)[0] - 1
    figure("fit_ring_drift_pct_per_60c", -100 * drift * 60 / span)
    figure("fit_pump_up_ua", tables.pump(report["op_icp"], vctrl)[0] * 1e6)
    figure("fit_pump_down_ua", tables.pump(report["op_icp"], vctrl)[1] * 1e6)
    figure("fit_pump_reset_ps", tables.reset * 1e12)
    figure("fit_arbiter_offset_ps", tables.arbiter_offset * 1e12)
    figure("fit_arbiter_sigma_ps", tables.arbiter_sigma * 1e12)
    for key in ("trim_step_s", "trim_low_s", "trim_high_s"):
        if key in params["arbiter"]:
            figure(f"fit_arbiter_{key[:-2]}_ps", params["arbiter"][key] * 1e12)
    row = np.asarray(params["dtc"]["delay_s"])[list(params["dtc"]["temps"]).index(params["corner"]["temp"])]
    lsb, inl = fit.dtc_linearity(row)
    figure("fit_dtc_offset_ps", row[0] * 1e12)
    figure("fit_dtc_lsb_ps", lsb * 1e12)
    figure("fit_dtc_inl_lsb", inl)
    figure("fit_div_delay_ps", tables.divider_delay * 1e12)
    figure("fit_filter_r_kohm", tables.filter.r / 1e3)
    figure("fit_filter_c1_pf", tables.filter.c1 * 1e12)
    figure("fit_filter_c2_pf", tables.filter.c2 * 1e12)
    carried = CARRIED if "ring_points" in params["noise"] else RING_CARRIED + CARRIED
    for key in carried:
        figure(f"fit_carried_{key}", 1)


def lag_figures(params):
    """The lag at both window ends and the larger, or a flag where the set carries none."""
    ring = params["ring"]
    if "lag_s" not in ring:
        return {"vctrl_lag_absent": 1}
    low, high = (float(value) * 1e9 for value in ring["lag_s"])
    return {"vctrl_lag_low_ns": low, "vctrl_lag_high_ns": high, "vctrl_lag_ns": max(low, high)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lumphase.model")
    parser.add_argument("--params", type=Path, help="print the figures of this set, with no block runs")
    options = parser.parse_args(argv)
    try:
        if options.params:
            params, report = model_params.load(options.params), None
        else:
            corner, name, process, temp = corner_of()
            params, report = fit_corner(corner, name, process, temp, corner.vdd)
            model_params.save(params, corner.directory / OUTPUT)
            print_parameters(params, report)
        for name, value in lag_figures(params).items():
            figure(name, value)
        started = time.monotonic()
        result = figures(params)
        for name, value in result.items():
            figure(name, float(value))
        figure("figures_s", time.monotonic() - started)
    except (BenchError, WaveError, fit.FitError, model_params.ParamsError, noise.NoiseError,
            operating.OperatingError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0
