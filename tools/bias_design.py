# =============================================================================
# bias_design.py : bias path figures of one v2i design at one corner
# =============================================================================
import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lumphase.corner import ROOT, BenchError, Corner, figure, kit_cells, ngspice, render, wave  # noqa: E402
from lumphase.model import fit, noise, operating, runs  # noqa: E402
from lumphase.model import params as model_params  # noqa: E402
from lumphase.model.bench import WINDOW_SHARE, period_guess  # noqa: E402
from lumphase.model.figures import GRADES, INTEGER  # noqa: E402
from lumphase.model.tables import Tables  # noqa: E402
from lumphase.model.transfer import Loop  # noqa: E402
from lumphase.power import cycle_average  # noqa: E402

CELLS = ("outbuf.spice",)
KIT = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__mux4_1"]
POWER_DECK = ROOT / "benches" / "bias" / "power.sp"

# -----------------------------------------------------------------------------
# Sweep plan
# -----------------------------------------------------------------------------
# Slopes are read from 30 mV pairs at five places across the window, as the
# design review read them, on the two end bands and the lag band.
GAIN_BANDS = (0, 8, 15)
GAIN_PLACES = 5
GAIN_STEP_V = 0.03
NOISE_BAND = 8
NOISE_VCTRL_SHARE = 0.47          # about 0.85 V at 1.8 V
DRIFT_BANDS = (0, 15)
DRIFT_TEMPS = (-40.0, 125.0)
DRIFT_SPAN_C = 60.0
LAG_TEMP_SCALE = 1.25

# -----------------------------------------------------------------------------
# Power run
# -----------------------------------------------------------------------------
POWER_HZ = 800e6
POWER_STOP = 60e-9
POWER_FROM = 30e-9


def netlist(corner_dir, v2i, ring, bias):
    parts = [Path(bias).read_text(), Path(v2i).read_text(), Path(ring).read_text()] + [(ROOT / "cir" / name).read_text() for name in CELLS]
    parts.append(kit_cells(KIT))
    path = Path(corner_dir) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    return path


def window(vdd):
    return WINDOW_SHARE[0] * vdd, WINDOW_SHARE[1] * vdd


def gain_levels(low, high):
    starts = np.linspace(low, high - GAIN_STEP_V, GAIN_PLACES)
    return [round(float(v), 4) for start in starts for v in (start, start + GAIN_STEP_V)]


def sweep_points(levels, bands):
    points, last = [], None
    for vctrl in levels:
        order = list(bands)
        if last is not None and order[-1] == last:
            order.reverse()
        points += [(band, vctrl) for band in order]
        last = order[-1]
    return points


def gains(table, levels, band):
    """(lower vctrl, df/dv) of each pair of levels on band."""
    if len(levels) % 2:
        raise BenchError("gains: the levels do not come in pairs")
    pairs = list(zip(levels[0::2], levels[1::2]))
    missing = [(band, v) for pair in pairs for v in pair if (band, v) not in table]
    if missing:
        raise BenchError(f"gains: the sweep has no point {missing[0]}")
    return [(low, (table[(band, high)] - table[(band, low)]) / (high - low)) for low, high in pairs]


def power_run(corner, header, band, vctrl):
    bands = "\n".join(f"Vb{bit} b{bit}_src 0 {corner.vdd * ((band >> bit) & 1):g}" for bit in range(4))
    text = render(POWER_DECK, {"HEADER": header, "NETLIST": corner.netlist, "VCTRL": f"{vctrl:.4f}",
                               "BAND_SOURCES": bands, "STOP": f"{POWER_STOP:.6e}", "OUTPUT": "power.txt"})
    ngspice(corner, "power", text)
    data = wave(corner, "power.txt")
    hz = runs.node_frequency(data, corner.vdd / 2, POWER_FROM, POWER_STOP)
    return hz, supply_power(data, "i(Vdda)", corner.vdd, POWER_FROM)


def supply_power(data, name, vdd, start):
    """Mean power delivered by a source from start to the end of the run."""
    if name not in data:
        raise BenchError(f"power: the waveform has no {name}")
    time_s = np.asarray(data["time"], dtype=float)
    # ngspice gives a source's current into its positive node, so delivery is negative
    current = -cycle_average(time_s, data[name], start, time_s[-1])
    if not current > 0:
        raise BenchError(f"power: the supply delivers {current:.3g} A")
    return current * vdd


def gain_ratio(slopes):
    """Greatest over least slope; every slope must be positive."""
    values = [slope for _, slope in slopes]
    if len(values) < 2 or min(values) <= 0:
        raise BenchError(f"slopes {values} are not two or more positive values")
    return max(values) / min(values)


def drift_pct(cold_hz, hot_hz, cold_c, hot_c, span_c=DRIFT_SPAN_C):
    """Frequency change from cold to hot in % per span_c."""
    if not (cold_hz > 0 and hot_hz > 0 and hot_c > cold_c):
        raise BenchError("drift: frequencies must be positive and hot above cold")
    return (hot_hz / cold_hz - 1) * span_c / (hot_c - cold_c) * 100


def bias_jitter(params, referred_hz2, frequency):
    """Largest bias share of the jitter over the model's channels, with the loop of the fitted set."""
    params = dict(params)
    params["noise"] = dict(params["noise"], bias_f_hz=frequency, bias_hz2=referred_hz2)
    tables = Tables(model_params.check(params))
    worst = None
    for grade, channel in dict(INTEGER, **GRADES).items():
        ratio = operating.channel_ratio(*channel)
        band = operating.band_for(tables, ratio)
        vctrl = operating.vctrl_for(tables, band, ratio / tables.reference_period, window=False)
        if vctrl is None:
            continue
        loop = Loop.at(tables, band, vctrl, operating.pump_for(tables, band, ratio), ratio)
        share = noise.jitter_by_source(params, loop, ratio / tables.reference_period)["bias"]
        if worst is None or share > worst[1]:
            worst = (grade, share)
    if worst is None:
        raise BenchError("jitter: no channel of the fitted set is reached")
    return worst


def main():
    parser = argparse.ArgumentParser(description="Bias path figures of a v2i design at one corner.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--header", required=True, help="corner header written by a signoff run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--v2i", default=str(ROOT / "cir" / "v2i.spice"))
    parser.add_argument("--ring", default=str(ROOT / "cir" / "ring.spice"))
    parser.add_argument("--bias", default=str(ROOT / "cir" / "bias.spice"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--params", help="fitted set whose loop carries the bias noise")
    parser.add_argument("--skip", default="", help="comma list of lag, sweep, drift, noise, power")
    parser.add_argument("--period-scale", type=float, default=1.0,
                        help="factor on the model bench's period guess, for rings slower than the drawn one")
    arguments = parser.parse_args()
    skip = set(filter(None, arguments.skip.split(",")))

    # Runs are rounded up to 20 ns, as they were for the first attempt, so that
    # every design of the record reads its lag from runs of the same length.
    runs.LAG_ROUND = 20e-9
    started = time.monotonic()

    out = Path(arguments.out).resolve()
    corner = Corner(arguments.corner, arguments.header, netlist(out, arguments.v2i, arguments.ring, arguments.bias), out, arguments.vdd)
    header = runs.header_variant(corner, "corner_temp")
    process = arguments.corner.split("_")[0]
    low, high = window(corner.vdd)
    result = Figures(out)

    # lag at both window ends
    if "lag" not in skip:
        lag = runs.ring_lag(corner, "lag", header, NOISE_BAND, low, high)
        result.update({"lag_low_ns": lag["low_s"] * 1e9, "lag_high_ns": lag["high_s"] * 1e9,
                       "lag_tail_low_ns": lag["low_tail_s"] * 1e9, "lag_tail_high_ns": lag["high_tail_s"] * 1e9})
        lag_s, tail_s = [lag["low_s"], lag["high_s"]], [lag["low_tail_s"], lag["high_tail_s"]]
    else:
        lag_s, tail_s = [12e-9, 7e-9], [8e-9, 5e-9]
    line = runs.lag_line(lag_s, [low, high], tail_s)

    # slopes over the window
    drawn_guess = period_guess(process)

    def guess(band, vctrl):
        return drawn_guess(band, vctrl) * arguments.period_scale
    noise_v = round(NOISE_VCTRL_SHARE * corner.vdd, 4)
    levels = sorted(set(gain_levels(low, high)) | {noise_v, round(noise_v + GAIN_STEP_V, 4)})
    table = {}
    if "sweep" not in skip:
        table, report = runs.ring_sweep(corner, "sweep", header, sweep_points(levels, GAIN_BANDS), guess, line)
        ratios = []
        for band in GAIN_BANDS:
            slopes = gains(table, gain_levels(low, high), band)
            for vctrl, slope in slopes:
                figure(f"gain_b{band:02d}_{vctrl:.3f}_mhz_per_v", slope / 1e6)
            ratios.append(gain_ratio(slopes))
            result[f"gain_ratio_b{band:02d}"] = ratios[-1]
            result[f"f_b{band:02d}_low_mhz"] = table[(band, levels[0])] / 1e6
            result[f"f_b{band:02d}_high_mhz"] = table[(band, levels[-1])] / 1e6
        result["gain_ratio_worst"] = max(ratios)

    # drift at fixed band and vctrl
    if "drift" not in skip:
        temps = {}
        drift_levels = [levels[0], noise_v, levels[-1]]
        points = sweep_points(drift_levels, DRIFT_BANDS)
        longer = runs.lag_line(lag_s, [low, high], tail_s, scale=LAG_TEMP_SCALE)
        for temp in DRIFT_TEMPS:
            other = runs.header_variant(corner, f"t{temp:+.0f}", temp=temp)
            temps[temp], _ = runs.ring_sweep(corner, f"sweep_t{temp:+.0f}", other, points, guess, longer)
        worst = 0.0
        for band, vctrl in points:
            cold, hot = temps[DRIFT_TEMPS[0]][(band, vctrl)], temps[DRIFT_TEMPS[1]][(band, vctrl)]
            drift = drift_pct(cold, hot, *DRIFT_TEMPS)
            figure(f"drift_b{band:02d}_{vctrl:.3f}_pct_per_60c", drift)
            figure(f"f_b{band:02d}_{vctrl:.3f}_cold_mhz", cold / 1e6)
            figure(f"f_b{band:02d}_{vctrl:.3f}_hot_mhz", hot / 1e6)
            worst = max(worst, abs(drift))
        result["drift_worst_pct_per_60c"] = worst

    # bias noise as frequency noise and jitter
    if "noise" not in skip:
        frequency, vbn, vbp, _ = runs.bias_noise(corner, header, noise_v)
        upper = round(noise_v + GAIN_STEP_V, 4)
        if (NOISE_BAND, noise_v) not in table:
            raise BenchError("noise: the sweep did not run, so Kvco is unknown")
        f_at = table[(NOISE_BAND, noise_v)]
        kvco = (table[(NOISE_BAND, upper)] - f_at) / GAIN_STEP_V
        hz2 = fit.bias_frequency_noise(frequency, vbn, vbp, kvco)[1]
        result["kvco_mhz_per_v"] = kvco / 1e6
        result["bias_fm_1mhz_hz"] = math.sqrt(float(np.interp(1e6, frequency, hz2)))
        result["bias_fm_10mhz_hz"] = math.sqrt(float(np.interp(1e7, frequency, hz2)))
        if arguments.params:
            params = model_params.load(arguments.params)
            # referred to the set's own operating frequency, with Kvco in proportion to f
            tables = Tables(params)
            ratio = operating.channel_ratio(13, 1, 3)
            band = operating.band_for(tables, ratio)
            op_v = operating.vctrl_for(tables, band, ratio / tables.reference_period, window=False)
            op_f, _ = tables.ring(band, tables.corner_temp, op_v)
            op_hz2 = hz2 * (op_f / f_at) ** 2
            params["noise"] = dict(params["noise"], ring_f0_hz=op_f)
            if "lag" not in skip:
                params["ring"] = dict(params["ring"], lag_s=lag_s, lag_vctrl_v=[low, high])
            grade, share = bias_jitter(params, op_hz2, frequency)
            result["bias_jitter_ps"] = share * 1e12
            result["bias_jitter_channel"] = int(grade)

    # supply power of bias, v2i and ring near 800 MHz
    if "power" not in skip:
        band = max((b for b in GAIN_BANDS if table.get((b, noise_v), 0) >= POWER_HZ), default=GAIN_BANDS[0])
        hz, watts = power_run(corner, header, band, noise_v)
        result["power_hz_mhz"] = hz / 1e6
        result["power_mw"] = watts * 1e3
        result["power_800_mw"] = watts * 1e3 * POWER_HZ / hz

    result["run_minutes"] = (time.monotonic() - started) / 60
    return 0


class Figures(dict):
    """Figures printed and saved as each is set, so a later failure keeps them."""

    def __init__(self, out):
        super().__init__()
        self.path = Path(out) / "figures.json"

    def __setitem__(self, name, value):
        super().__setitem__(name, value)
        figure(name, value)
        self.path.write_text(json.dumps(self, indent=1))

    def update(self, values):
        for name, value in values.items():
            self[name] = value


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"bias design bench failed: {error}", file=sys.stderr)
        sys.exit(1)
