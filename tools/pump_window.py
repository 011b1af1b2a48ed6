#!/usr/bin/env python3
# =============================================================================
# pump_window.py : loop-gain window of the pump-code rule per corner
# =============================================================================
"""Bandwidth and phase margin of the pump-code rule over the fitted sets.

Example:  python3 tools/pump_window.py
          python3 tools/pump_window.py --rows-by-offset
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lumphase import logic_ref  # noqa: E402
from lumphase.model import figures, operating  # noqa: E402
from lumphase.model import params as model_params  # noqa: E402
from lumphase.model.tables import Tables  # noqa: E402
from lumphase.model.transfer import Loop  # noqa: E402

# -----------------------------------------------------------------------------
# Limits of the specification and the sweep
# -----------------------------------------------------------------------------
BW_LOW_HZ = 1e6
BW_HIGH_HZ = 4e6
PM_LOW_DEG = 50.0
VCTRL_STEP_V = 0.02
RATIO_RANGE = (10.0, 16.0)
CORNERS = ["tt_027C_1v80", "ss_125C_1v71", "ss_n40C_1v71", "ff_n40C_1v89", "ff_125C_1v89"]
SLOPE_POINTS = 67


# =============================================================================
# Operating points
# =============================================================================
def row_points(tables):
    """Every band and channel of the model's bandwidth rows."""
    channels = [(ratio, 0, 1) for ratio in figures.RATIOS] + list(figures.GRADES.values())
    points = []
    for band in range(16):
        for channel in channels:
            ratio = operating.channel_ratio(*channel)
            vctrl = operating.vctrl_for(tables, band, ratio / tables.reference_period)
            if vctrl is not None:
                points.append(("row", band, ratio, vctrl))
    return points


def sweep_points(tables, step=VCTRL_STEP_V):
    """Every band on a vctrl grid inside the window, wherever it runs at 500 to 800 MHz."""
    points = []
    for band in range(16):
        for vctrl in np.arange(tables.low_v, tables.high_v + 1e-9, step):
            ratio = tables.ring(band, tables.corner_temp, float(vctrl))[0] * tables.reference_period
            if RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
                points.append(("sweep", band, ratio, float(vctrl)))
    return points


def loop_with(tables, band, vctrl, ratio, current=None, icp=0, lag=None):
    """The loop at one point, with its pump current or its lag replaced where given."""
    loop = Loop.at(tables, band, vctrl, icp, ratio)
    if current is None and lag is None:
        return loop
    return Loop(loop.icp if current is None else current, loop.kvco, ratio, loop.r, loop.c1, loop.c2,
                loop.reference_hz, loop.lag if lag is None else lag)


def inside(fc, pm):
    return BW_LOW_HZ <= fc <= BW_HIGH_HZ and pm >= PM_LOW_DEG


def analyse(tables, points):
    cases = []
    for kind, band, ratio, vctrl in points:
        low = min(operating.count(tables, band, tables.preset_v, ratio, tables.corner_temp), 1023)
        high = min(operating.count(tables, band, tables.preset_hi_v, ratio, tables.corner_temp), 1023)
        loops = [loop_with(tables, band, vctrl, ratio, icp=icp) for icp in range(4)]
        cases.append({"kind": kind, "band": band, "ratio": ratio, "vctrl": vctrl, "low": low, "high": high,
                      "fc": [loop.unity_gain_hz() for loop in loops],
                      "pm": [loop.phase_margin_deg() for loop in loops],
                      "lag": loops[0].lag, "kvco": loops[0].kvco, "icp_a": [loop.icp for loop in loops]})
    return cases


# =============================================================================
# Rules
# =============================================================================
def single_row(limits):
    """A rule of one row of limits on the count difference alone."""
    def rule(low, high):
        difference = high - low
        return next((code for code, limit in zip((3, 2, 1), limits) if difference < limit), 0)
    return rule


# rows of limits chosen by the lower count's offset from the target, the rule
# of the third recorded attempt (doc/model.rst 9.7), kept out of the logic
OFFSET_EDGES = (-20, 20)
OFFSET_ROWS = ((14, 24, 42), (13, 20, 32), (11, 15, 26))


def rows_by_offset(edges, rows):
    """A rule whose row of limits follows the lower count's offset from the target."""
    def rule(low, high):
        row = sum(low - logic_ref.BAND_TARGET >= edge for edge in edges)
        return single_row(rows[row])(low, high)
    return rule


def worst(cases, rule):
    chosen = [(case, rule(case["low"], case["high"])) for case in cases]
    fcs = [case["fc"][code] for case, code in chosen]
    pms = [case["pm"][code] for case, code in chosen]
    outside = [(case, code) for case, code in chosen if not inside(case["fc"][code], case["pm"][code])]
    return min(fcs), max(fcs), min(pms), outside


# =============================================================================
# Cases that no code places
# =============================================================================
def current_window(tables, case):
    """Pump currents that give fc = 1 MHz and, above it, PM = 50 deg, or None where PM is short at 1 MHz."""
    def loop(current):
        return loop_with(tables, case["band"], case["vctrl"], case["ratio"], current=current)

    def fc_excess(log_current):
        return loop(math.exp(log_current)).unity_gain_hz() - BW_LOW_HZ

    def pm_excess(log_current):
        return loop(math.exp(log_current)).phase_margin_deg() - PM_LOW_DEG

    at_1mhz = brentq(fc_excess, math.log(2e-6), math.log(1e-3), xtol=1e-6)
    if pm_excess(at_1mhz) < 0:
        return math.exp(at_1mhz), None

    # PM rises again far above the bandwidth of interest, so the first fall through 50 deg is taken
    step = math.log(1.02)
    upper = at_1mhz
    while pm_excess(upper + step) >= 0 and loop(math.exp(upper + step)).unity_gain_hz() < BW_HIGH_HZ:
        upper += step
    return math.exp(at_1mhz), math.exp(upper)


def lag_needed(tables, case):
    """Longest lag with which one of the four codes places the case inside both limits."""
    def placed(lag):
        for icp in range(4):
            loop = loop_with(tables, case["band"], case["vctrl"], case["ratio"], icp=icp, lag=lag)
            if inside(loop.unity_gain_hz(), loop.phase_margin_deg()):
                return True
        return False

    if placed(case["lag"]):
        return case["lag"]
    if not placed(0.0):
        return None
    low, high = 0.0, case["lag"]
    for _ in range(30):
        middle = (low + high) / 2
        low, high = (middle, high) if placed(middle) else (low, middle)
    return low


def slope_spread(tables):
    """Greatest over least df/dvctrl inside the window, worst band."""
    grid = np.linspace(tables.low_v, tables.high_v, SLOPE_POINTS)
    spreads = []
    for band in range(16):
        slopes = np.array([tables.ring(band, tables.corner_temp, float(v))[1] for v in grid])
        spreads.append((slopes.max() / slopes.min(), band))
    return max(spreads)


# =============================================================================
# Report
# =============================================================================
def describe(case, code=None):
    codes = " ".join(f"{fc / 1e6:.2f}/{pm:.1f}" for fc, pm in zip(case["fc"], case["pm"]))
    chosen = "" if code is None else f" icp {code}"
    return (f"band {case['band']:2d} N {case['ratio']:6.3f} vctrl {case['vctrl']:.3f} V "
            f"D {case['high'] - case['low']:2d} offset {case['low'] - logic_ref.BAND_TARGET:+4d} "
            f"Kvco {case['kvco'] / 1e6:4.0f} MHz/V lag {case['lag'] * 1e9:4.1f} ns{chosen}  fc/PM by icp {codes}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--limits", help="one row of limits on the count difference, in place of logic_ref's rule")
    parser.add_argument("--rows-by-offset", action="store_true",
                        help="the rows of limits chosen by the lower count's offset (third recorded attempt)")
    parser.add_argument("--step", type=float, default=VCTRL_STEP_V, help="vctrl step of the sweep (V)")
    parser.add_argument("--list", action="store_true", help="list every row case outside the limits")
    arguments = parser.parse_args()

    if arguments.limits:
        limits = tuple(int(value) for value in arguments.limits.split(","))
        rule, name = single_row(limits), f"one row {limits}"
    elif arguments.rows_by_offset:
        rule, name = rows_by_offset(OFFSET_EDGES, OFFSET_ROWS), f"offsets {OFFSET_EDGES} rows {OFFSET_ROWS}"
    else:
        rule, name = logic_ref.pump_code, f"logic_ref limits {logic_ref.PUMP_LIMITS}"
    print(f"rule: {name}")

    print(f"{'corner':14s} {'cases':>7s} {'bw_min':>7s} {'bw_max':>7s} {'pm_min':>7s} {'out':>4s}"
          f"   {'sweep':>5s} {'bw_min':>7s} {'bw_max':>7s} {'pm_min':>7s} {'out':>4s} {'none':>4s}"
          f" {'slope spread':>14s}")
    unplaced = {}
    for corner in arguments.corners.split(","):
        tables = Tables(model_params.load(ROOT / "tests" / "cases" / f"model_{corner}.json"))
        rows = analyse(tables, row_points(tables))
        sweep = analyse(tables, sweep_points(tables, arguments.step))
        row_low, row_high, row_pm, row_out = worst(rows, rule)
        sweep_low, sweep_high, sweep_pm, sweep_out = worst(sweep, rule)
        nowhere = [case for case in rows + sweep if not any(inside(fc, pm) for fc, pm in zip(case["fc"], case["pm"]))]
        spread, band = slope_spread(tables)
        print(f"{corner:14s} {len(rows):7d} {row_low / 1e6:7.3f} {row_high / 1e6:7.3f} {row_pm:7.1f} {len(row_out):4d}"
              f"   {len(sweep):5d} {sweep_low / 1e6:7.3f} {sweep_high / 1e6:7.3f} {sweep_pm:7.1f}"
              f" {len(sweep_out):4d} {len(nowhere):4d} {spread:8.2f} (b{band:2d})")
        if arguments.list:
            for case, code in row_out:
                print(f"    outside: {describe(case, code)}")
        if nowhere:
            unplaced[corner] = (tables, nowhere)

    # cases that no code places, with what would place them
    for corner, (tables, nowhere) in unplaced.items():
        print(f"\n{corner}: {len(nowhere)} cases that no code places")
        for case in nowhere:
            at_1mhz, at_pm = current_window(tables, case)
            lag = lag_needed(tables, case)
            window = ("PM under 50 deg already" if at_pm is None
                      else f"to {at_pm * 1e6:5.1f} uA for PM 50 deg (x{at_pm / at_1mhz:.2f})")
            print(f"  {case['kind']:5s} {describe(case)}")
            print(f"        Icp {at_1mhz * 1e6:5.1f} uA for 1 MHz {window}, codes give "
                  f"{' '.join(f'{current * 1e6:.0f}' for current in case['icp_a'])} uA, "
                  f"placed with a lag up to {'none' if lag is None else f'{lag * 1e9:.1f} ns'}")


if __name__ == "__main__":
    main()
