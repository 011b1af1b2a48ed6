# =============================================================================
# figures.py : every figure of the model rows from one parameter set
# =============================================================================
"""Every figure of the model rows, with the cases behind each worst value."""

import math

import numpy as np

from lumphase import logic_ref
from lumphase.model import noise, operating
from lumphase.model.tables import Tables
from lumphase.model.timedomain import Runs, residue_jitter, spur
from lumphase.model.transfer import Loop

# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------
GRADES = {"533": (10, 2, 3), "667": (13, 1, 3), "701": (14, 1, 50)}
INTEGER = {"500": (10, 0, 1), "800": (16, 0, 1)}
RATIOS = range(10, 17)
FAR_DEN = 1000               # grid of the channels placed between two bands' presets
FAR_STEP = 0.002             # their distance from the midpoint, as a share of f

# -----------------------------------------------------------------------------
# Time-domain runs, all bound by cycle counts
# -----------------------------------------------------------------------------
GAIN_STARTS = {"p20": 1.2, "m20": 0.8}
SPREAD_SIGMAS = 3            # arbiter offset taken at its mean plus and minus 3 sigma
OFFSET_CYCLES = logic_ref.OFFSET_CYCLES   # servo alone, as the sequencer's calibrate state begins
CONVERGE_CYCLES = 10240
MEASURE_CYCLES = 8192
RAMP_STEP_C = 15.0
RAMP_SPAN_C = 60.0
RAMP_CYCLES = 50000          # 1 ms at 50 MHz
TEMPERATURE_RANGE = (-40.0, 125.0)
ALARM_CYCLES = 64            # the window monitor's count
LOST_LISTED = 8


def _settle(runs, cycles, measure=0):
    """Step runs for cycles and keep what the last measure cycles saw."""
    kept = {"output": [], "gain_word": [], "trim": [], "vhi": [], "vlo": []}
    for cycle in range(cycles):
        record = runs.step()
        if cycle >= cycles - measure:
            kept["output"].append(runs.output_error(record))
            kept["gain_word"].append(record["gain_word"])
            kept["trim"].append(record["trim"])
    return {name: np.array(values) for name, values in kept.items() if values}, record


# =============================================================================
# Bandwidth and phase margin
# =============================================================================
def bandwidth(tables):
    figures = {}
    cases = []
    channels = [(ratio, 0, 1) for ratio in RATIOS] + list(GRADES.values())
    for band in range(16):
        for channel in channels:
            ratio = operating.channel_ratio(*channel)
            vctrl = operating.vctrl_for(tables, band, ratio / tables.reference_period)
            if vctrl is None:
                continue
            icp = operating.pump_for(tables, band, ratio)
            loop = Loop.at(tables, band, vctrl, icp, ratio)
            cases.append((loop.unity_gain_hz(), loop.phase_margin_deg(), band, ratio, vctrl, icp))
    if not cases:
        raise operating.OperatingError("no band reaches any channel inside the window")
    for name, pick, index in (("bw_min", min, 0), ("bw_max", max, 0), ("pm_min", min, 1)):
        case = pick(cases, key=lambda item: item[index])
        value = case[0] / 1e6 if index == 0 else case[1]
        figures[f"{name}_{'mhz' if index == 0 else 'deg'}"] = value
        figures[f"{name}_band"] = case[2]
        figures[f"{name}_ratio"] = case[3]
        figures[f"{name}_vctrl_v"] = case[4]
        figures[f"{name}_icp"] = case[5]
    figures["bw_cases"] = len(cases)
    return figures


# =============================================================================
# Spurs and the fractional residue
# =============================================================================
def _grade_cases(tables):
    """One row per spur case: grade, gain start and arbiter offset side."""
    spread = SPREAD_SIGMAS * tables.arbiter_sigma
    cases, unreached = [], []
    for grade, channel in GRADES.items():
        ratio = operating.channel_ratio(*channel)
        band = operating.band_for(tables, ratio)
        vctrl = operating.vctrl_for(tables, band, ratio / tables.reference_period, window=False)
        if vctrl is None:
            unreached.append(grade)
            continue
        icp = operating.pump_for(tables, band, ratio)
        ideal = operating.ideal_gain(tables, ratio)
        for start, scale in GAIN_STARTS.items():
            for side, offset in (("hi", tables.arbiter_offset + spread), ("lo", tables.arbiter_offset - spread)):
                cases.append({"name": f"{grade}_{start}_{side}", "grade": grade, "channel": channel,
                              "band": band, "vctrl": vctrl, "icp": icp, "offset": offset, "ideal": ideal,
                              "word": int(round(ideal * scale * 16)), "ratio": ratio})
    return cases, unreached


def spurs(params, tables):
    """Spur of each grade after the servo alone, then LMS beside it, from both gain starts and offsets."""
    cases, unreached = _grade_cases(tables)
    figures, residues = {}, {}
    # a grade that no band reaches has no spur to read, and is printed as failing at 0 dBc
    for grade in unreached:
        figures[f"spur_{grade}_unreached"] = 1
        figures[f"spur_{grade}_dbc"] = 0.0
    if not cases:
        figures["spur_worst_dbc"] = 0.0
        return figures, residues
    columns = {key: [case[key] for case in cases] for key in ("band", "vctrl", "icp", "offset", "word")}
    nint, num, den = zip(*(case["channel"] for case in cases))
    runs = Runs.locked(params, list(nint), list(num), list(den), columns["band"], columns["vctrl"],
                       columns["word"], icp=columns["icp"], offset=columns["offset"], servo=True)
    _settle(runs, OFFSET_CYCLES)
    runs.path.calibrating[:] = True
    kept, last = _settle(runs, CONVERGE_CYCLES + MEASURE_CYCLES, MEASURE_CYCLES)

    for index, case in enumerate(cases):
        output_hz = case["ratio"] / tables.reference_period
        name = case["name"]
        if not last["alive"][index]:
            figures[f"spur_{name}_dbc"] = 0.0
            figures[f"spur_{name}_lost"] = 1
            continue
        level, offset = spur(kept["output"][:, index], output_hz, 1 / tables.reference_period)
        words = kept["gain_word"][:, index] / 16
        half = words.size // 2
        figures[f"spur_{name}_dbc"] = level
        figures[f"spur_{name}_offset_khz"] = offset / 1e3
        figures[f"spur_{name}_gain_pct"] = 100 * (words[half:].mean() / case["ideal"] - 1)
        figures[f"spur_{name}_gain_drift_pct"] = 100 * (words[half:].mean() - words[:half].mean()) / case["ideal"]
        trims = kept["trim"][:, index]
        figures[f"spur_{name}_arbiter_ps"] = case["offset"] * 1e12
        figures[f"spur_{name}_trim"] = float(trims.mean())
        figures[f"spur_{name}_threshold_ps"] = (case["offset"] + float(np.mean(tables.trim_shift(trims)))) * 1e12
        figures[f"spur_{name}_trim_fail"] = int(last["trim_fail"][index])
        residue = residue_jitter(kept["output"][:, index])
        residues[case["grade"]] = max(residues.get(case["grade"], 0.0), residue)
    for grade in GRADES:
        if grade not in unreached:
            figures[f"spur_{grade}_dbc"] = max(figures[f"spur_{case['name']}_dbc"]
                                               for case in cases if case["grade"] == grade)
    figures["spur_worst_dbc"] = max(figures[f"spur_{grade}_dbc"] for grade in GRADES)
    return figures, residues


# =============================================================================
# Jitter
# =============================================================================
def jitter(params, tables, residues):
    channels = dict(INTEGER, **GRADES)
    worst, unreached = None, {}
    for grade, channel in channels.items():
        ratio = operating.channel_ratio(*channel)
        band = operating.band_for(tables, ratio)
        vctrl = operating.vctrl_for(tables, band, ratio / tables.reference_period, window=False)
        if vctrl is None:
            # the tuning rows judge the reach, so the channel is listed and left out here
            unreached[f"jitter_unreached_{grade}_band"] = band
            continue
        loop = Loop.at(tables, band, vctrl, operating.pump_for(tables, band, ratio), ratio)
        result = noise.jitter_by_source(params, loop, ratio / tables.reference_period, residues.get(grade, 0.0))
        if worst is None or result["total"] > worst[1]["total"]:
            worst = (ratio, result)
    if worst is None:
        raise operating.OperatingError("no channel is reached for the jitter")
    ratio, result = worst
    figures = {"jitter_ps": result["total"] * 1e12, "jitter_channel_mhz": ratio / tables.reference_period / 1e6,
               "jitter_unreached": len(unreached)}
    figures.update(unreached)
    for name in noise.SOURCES + ("residue",):
        figures[f"jitter_{name}_ps"] = result[name] * 1e12
    return figures


# =============================================================================
# Temperature ramps
# =============================================================================
def _far_channels(tables, temperature):
    """Two channels on either side of the midpoint between the bands whose presets lie farthest apart."""
    presets = operating.preset_frequencies(tables, temperature)
    low, high = 500e6, 800e6
    pairs = [(presets[band] / presets[band + 1], band) for band in range(15)
             if low <= math.sqrt(presets[band] * presets[band + 1]) <= high]
    if not pairs:
        return []
    _, band = max(pairs)
    middle = math.sqrt(presets[band] * presets[band + 1])
    reference_hz = 1 / tables.reference_period
    return [operating.channel_from_hz(middle * (1 + side * FAR_STEP), reference_hz, FAR_DEN) for side in (1, -1)]


def _ramp_cases(tables):
    low, high = TEMPERATURE_RANGE
    starts = np.arange(low, high + 1e-9, RAMP_STEP_C)
    cases = []
    for start in starts:
        channels = list(GRADES.values()) + list(INTEGER.values()) + _far_channels(tables, start)
        for channel in channels:
            ratio = operating.channel_ratio(*channel)
            band = operating.band_for(tables, ratio, start)
            vctrl = operating.vctrl_for(tables, band, ratio / tables.reference_period, start)
            cases.append({"start": float(start), "channel": channel, "ratio": ratio, "band": band,
                          "vctrl": vctrl, "icp": operating.pump_for(tables, band, ratio, start),
                          "word": operating.ideal_word(tables, ratio, start)})
    return cases


def ramps(params, tables):
    cases = _ramp_cases(tables)
    startable = [index for index, case in enumerate(cases) if case["vctrl"] is not None]
    lost_at_start = [cases[index] for index in range(len(cases)) if cases[index]["vctrl"] is None]
    chosen = [cases[index] for index in startable]
    nint, num, den = zip(*(case["channel"] for case in chosen))
    runs = Runs.locked(params, list(nint), list(num), list(den), [case["band"] for case in chosen],
                       [case["vctrl"] for case in chosen], [case["word"] for case in chosen],
                       icp=[case["icp"] for case in chosen], temperature=[case["start"] for case in chosen],
                       calibrating=True, servo=True)
    kept, _ = _settle(runs, CONVERGE_CYCLES, 1)
    settled = kept["gain_word"][-1] / 16

    # every start that leaves room for 60 C in a direction ramps that way
    low, high = TEMPERATURE_RANGE
    ramp_index, directions = [], []
    for index, case in enumerate(chosen):
        for direction in (1, -1):
            end = case["start"] + direction * RAMP_SPAN_C
            if low - 1e-9 <= end <= high + 1e-9:
                ramp_index.append(index)
                directions.append(direction)
    ramp = runs.take(ramp_index)
    directions = np.array(directions, dtype=float)
    start = ramp.temperature.copy()
    settled_start = settled[ramp_index]
    lsb_grid = np.arange(TEMPERATURE_RANGE[0] - 1, TEMPERATURE_RANGE[1] + 2, 0.5)
    lsb_table = np.array([tables.lsb(value) for value in lsb_grid])
    lsb_start = np.interp(start, lsb_grid, lsb_table)
    fractional = np.array([chosen[index]["channel"][1] != 0 for index in ramp_index])

    # ramp with the bands frozen, watching the window and the gain
    runs_count = len(ramp_index)
    alarm = np.zeros(runs_count, dtype=np.int64)
    lost = np.zeros(runs_count, dtype=bool)
    lost_cycle = np.full(runs_count, -1)
    gain_error = np.zeros(runs_count)
    extreme = ramp.v.copy()
    preset = tables.preset_v
    for cycle in range(1, RAMP_CYCLES + 1):
        ramp.temperature = start + directions * RAMP_SPAN_C * cycle / RAMP_CYCLES
        record = ramp.step()
        outside = (record["vctrl"] > tables.high_v) | (record["vctrl"] < tables.low_v)
        alarm = np.where(outside, alarm + 1, 0)
        newly = ~lost & ((alarm >= ALARM_CYCLES) | ~record["alive"])
        lost_cycle = np.where(newly, cycle, lost_cycle)
        lost |= newly
        farther = (np.abs(record["vctrl"] - preset) > np.abs(extreme - preset)) & ~lost
        extreme = np.where(farther, record["vctrl"], extreme)

        # settled gain at the temperature reached follows Tvco / LSB from the start
        lsb_now = np.interp(ramp.temperature, lsb_grid, lsb_table)
        reference = settled_start * lsb_start / lsb_now
        error = np.abs(record["gain_word"] / 16 / reference - 1) * 100
        gain_error = np.where(fractional & ~lost, np.maximum(gain_error, error), gain_error)

    figures = {"ramp_lock_lost": int(lost.sum()) + len(lost_at_start) * 2,
               "ramp_cases": runs_count + len(lost_at_start) * 2,
               "ramp_gain_error_pct": float(gain_error.max())}
    worst = int(np.argmax(gain_error))
    case = chosen[ramp_index[worst]]
    figures.update({"ramp_worst_gain_start_c": case["start"], "ramp_worst_gain_direction": directions[worst],
                    "ramp_worst_gain_channel_mhz": case["ratio"] / tables.reference_period / 1e6,
                    "ramp_worst_gain_band": case["band"]})
    farthest = int(np.argmax(np.abs(extreme - preset)))
    case = chosen[ramp_index[farthest]]
    figures.update({"ramp_worst_vctrl_v": float(extreme[farthest]), "ramp_worst_vctrl_start_c": case["start"],
                    "ramp_worst_vctrl_direction": directions[farthest],
                    "ramp_worst_vctrl_channel_mhz": case["ratio"] / tables.reference_period / 1e6,
                    "ramp_worst_vctrl_band": case["band"]})
    listed = 0
    for case in lost_at_start:
        if listed < LOST_LISTED:
            listed += 1
            figures.update(_lost(listed, case, 0, 0, tables))
    for index in np.nonzero(lost)[0]:
        if listed < LOST_LISTED:
            listed += 1
            figures.update(_lost(listed, chosen[ramp_index[index]], directions[index], lost_cycle[index], tables))
    return figures


def _lost(number, case, direction, cycle, tables):
    prefix = f"ramp_lost_{number:02d}"
    return {f"{prefix}_start_c": case["start"], f"{prefix}_direction": direction,
            f"{prefix}_channel_mhz": case["ratio"] / tables.reference_period / 1e6,
            f"{prefix}_band": case["band"], f"{prefix}_cycle": cycle}


# =============================================================================
# All figures
# =============================================================================
def figures(params):
    tables = Tables(params)
    noise.check_noise_group(params)
    result = {}
    if tables.trim_carried:
        result["fit_carried_trim"] = 1
    spur_figures, residues = spurs(params, tables)
    result.update(jitter(params, tables, residues))
    result.update(spur_figures)
    result.update(bandwidth(tables))
    result.update(ramps(params, tables))
    for name, value in result.items():
        if not np.isfinite(value):
            raise ValueError(f"figure {name} is not a number")
    return result


def main():
    import argparse
    import sys

    from lumphase.model import params as model_params

    parser = argparse.ArgumentParser(description="Print the model's figures of one parameter set.")
    parser.add_argument("params", help="parameter set (JSON)")
    arguments = parser.parse_args()
    try:
        result = figures(model_params.load(arguments.params))
    except (ValueError, RuntimeError) as error:
        print(f"model figures failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
