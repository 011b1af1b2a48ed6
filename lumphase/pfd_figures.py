# =============================================================================
# pfd_figures.py : phase detector figures from the pfd bench
# =============================================================================
"""Pulse width, sign polarity, arbiter offset, pump charge per cycle and the sign through trim steps.

Run as ``python3 -m lumphase.pfd_figures [DIRECTORY]`` after benches/pfd.sp.
The directory defaults to $SIGNOFF_DIR and the supply to $SIGNOFF_VDD.
"""

import os
import sys
from pathlib import Path

import numpy as np

from lumphase.waves import WaveError, crossings, read_wrdata

WAVE_FILE = "pfd.dat"
LINEARITY = {2: -20, 3: -5, 4: 0, 5: 5, 6: 20}
SWEEP = range(7, 28)
ZERO_CYCLES = (1, 4)
TRIM_STEPS = {28: 6, 29: -6, 30: -6, 31: 6}
TRIM_STEP_LATE = 2e-9
PAIRING_LIMIT = 2e-9
PHASE_TOLERANCE = 2e-12
CHARGE_BEFORE = 1e-9
CHARGE_AFTER = 6e-9
SIGN_DELAY = 15e-9
POLARITY_MARGIN = 4.5e-12


class PfdFiguresError(WaveError):
    """A pfd bench waveform that cannot be measured."""


# -----------------------------------------------------------------------------
# Per-cycle measurements
# -----------------------------------------------------------------------------
def cycle_phases(time, ref, fb, half):
    """Rising ref edges and the phase error fb - ref of each (positive: ref leads)."""
    ref_edges = crossings(time, ref, half, "rise")
    fb_edges = crossings(time, fb, half, "rise")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise PfdFiguresError("no rising edge on ref or fb")
    nearest = np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)
    phase = fb_edges[nearest] - ref_edges
    if np.any(np.abs(phase) > PAIRING_LIMIT):
        worst = np.abs(phase).max()
        raise PfdFiguresError(f"a ref edge has no fb edge within {PAIRING_LIMIT * 1e9:g} ns "
                              f"(worst {worst * 1e9:.2f} ns)")
    return ref_edges, phase


def pulse_widths(time, values, half, starts, span=CHARGE_AFTER):
    """Width of the first pulse that rises within each window [start - 1 ns, start + span]."""
    rises = crossings(time, values, half, "rise")
    falls = crossings(time, values, half, "fall")
    widths = []
    for start in starts:
        rise = rises[(rises >= start - CHARGE_BEFORE) & (rises <= start + span)]
        if rise.size == 0:
            raise PfdFiguresError(f"no pulse near {start * 1e9:.3f} ns")
        fall = falls[falls > rise[0]]
        if fall.size == 0:
            raise PfdFiguresError(f"the pulse at {rise[0] * 1e9:.3f} ns never ends")
        widths.append(fall[0] - rise[0])
    return np.array(widths)


def cycle_charges(time, current, starts, before=CHARGE_BEFORE, after=CHARGE_AFTER):
    """Charge delivered in each window [start - before, start + after]."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for start in starts:
        low, high = start - before, start + after
        if low < time[0] or high > time[-1]:
            raise PfdFiguresError(f"the charge window at {start * 1e9:.3f} ns leaves the run")
        inside = (time > low) & (time < high)
        t = np.concatenate(([low], time[inside], [high]))
        i = np.interp(t, time, current)
        charges.append(np.trapezoid(i, t))
    return np.array(charges)


def cycle_signs(time, sign, half, starts, delay=SIGN_DELAY):
    """Retimed sign of each cycle, read after the falling edge of ref."""
    moments = np.asarray(starts, dtype=float) + delay
    if np.any(moments > time[-1]):
        raise PfdFiguresError("the run ends before the last sign is retimed")
    return (np.interp(moments, time, sign) > half).astype(int)


# -----------------------------------------------------------------------------
# Decision and balance points
# -----------------------------------------------------------------------------
def flip_point(phase, sign):
    """Phase error at which the sign goes from 0 to 1, midway between the nearest points."""
    phase = np.asarray(phase, dtype=float)
    sign = np.asarray(sign, dtype=int)
    order = np.argsort(phase)
    phase, sign = phase[order], sign[order]
    if sign.min() == sign.max():
        raise PfdFiguresError(f"the sign stays {sign[0]} over the sweep, so it never flips")
    first_one = int(np.argmax(sign == 1))
    if np.any(sign[:first_one] != 0) or np.any(sign[first_one:] != 1):
        raise PfdFiguresError("the sign is not monotonic in the phase error: "
                              + " ".join(f"{p * 1e12:+.1f}:{s}" for p, s in zip(phase, sign)))
    if first_one == 0:
        raise PfdFiguresError("the sign is 1 over the whole sweep, so it never flips")
    return 0.5 * (phase[first_one - 1] + phase[first_one])


def zero_charge_point(phase, charge):
    """Phase error at which a straight line through (phase, charge) crosses zero."""
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if phase.size < 2 or np.ptp(phase) == 0:
        raise PfdFiguresError("at least two distinct phase errors are needed for the balance point")
    slope, offset = np.polyfit(phase, charge, 1)
    if slope <= 0:
        raise PfdFiguresError(f"net charge falls as ref leads more (slope {slope:.3g} C/s), "
                              "so the pump is reversed")
    return -offset / slope, slope


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------
def _column(wave, name):
    for key in wave:
        if key.lower() == name:
            return wave[key]
    raise PfdFiguresError(f"the waveform file has no column {name} (it has {', '.join(wave)})")


def _cycles(wave, vdd, steps, zero_cycles, needed):
    """Cycle starts, phases, pulse widths at zero_cycles, charges and signs.

    steps maps a cycle to the phase step in ps that the bench drives there,
    and each is checked against the measured phase.
    """
    time = wave["time"]
    half = vdd / 2
    starts, phase = cycle_phases(time, _column(wave, "v(refpin)"), _column(wave, "v(fbpin)"), half)
    if starts.size < needed:
        raise PfdFiguresError(f"{starts.size} reference cycles where the bench drives {needed}")
    for cycle, target in steps.items():
        if abs(phase[cycle] - target * 1e-12) > PHASE_TOLERANCE:
            raise PfdFiguresError(f"cycle {cycle} has a phase error of {phase[cycle] * 1e12:.2f} ps "
                                  f"where the bench steps {target} ps")

    zero = np.array(zero_cycles)
    up_width = pulse_widths(time, _column(wave, "v(up)"), half, starts[zero])
    dn_width = pulse_widths(time, _column(wave, "v(dn)"), half, starts[zero])
    charge = cycle_charges(time, _column(wave, "i(vq)"), starts)
    sign = cycle_signs(time, _column(wave, "v(sign)"), half, starts)
    return phase, up_width, dn_width, charge, sign


def trim_step_figures(wave, vdd, phase, sign):
    """Sign of the cycles whose decision a trim step crosses, and the step's delay after fb.

    Every one of those cycles must see the trim pin switch within
    TRIM_STEP_LATE after its divider edge.
    """
    time = wave["time"]
    half = vdd / 2
    fb_edges = crossings(time, _column(wave, "v(fbpin)"), half, "rise")
    trim = _column(wave, "v(trim6)")
    steps = np.sort(np.concatenate((crossings(time, trim, half, "rise"), crossings(time, trim, half, "fall"))))
    starts = cycle_phases(time, _column(wave, "v(refpin)"), _column(wave, "v(fbpin)"), half)[0]
    delays = []
    for cycle in TRIM_STEPS:
        edge = fb_edges[np.abs(fb_edges - starts[cycle]).argmin()]
        after = steps[(steps > edge) & (steps < edge + TRIM_STEP_LATE)]
        if after.size != 1:
            raise PfdFiguresError(f"cycle {cycle}: {after.size} trim steps within "
                                  f"{TRIM_STEP_LATE * 1e9:g} ns of the divider edge, where the bench drives one")
        delays.append(after[0] - edge)
    leads = [cycle for cycle, step in TRIM_STEPS.items() if step > 0]
    lags = [cycle for cycle, step in TRIM_STEPS.items() if step < 0]
    return {
        "sign_trim_step_ref_leads": int(sign[leads].min()),
        "sign_trim_step_fb_leads": int(sign[lags].max()),
        "trim_step_delay_ps": 1e12 * float(np.mean(delays)),
    }


def figures(wave, vdd):
    """Every figure of the pfd bench from one waveform table."""
    needed = max(max(LINEARITY), max(SWEEP), max(TRIM_STEPS)) + 1
    phase, up_width, dn_width, charge, sign = _cycles(wave, vdd, {**LINEARITY, **TRIM_STEPS}, ZERO_CYCLES,
                                                      needed)

    sweep = np.array(SWEEP)
    flip = flip_point(phase[sweep], sign[sweep])
    balance, gain = zero_charge_point(phase[sweep], charge[sweep])

    measured = np.concatenate((np.array(list(LINEARITY)), sweep))
    leads = measured[phase[measured] >= POLARITY_MARGIN]
    lags = measured[phase[measured] <= -POLARITY_MARGIN]
    if leads.size == 0 or lags.size == 0:
        raise PfdFiguresError("no cycle with a clear lead or lag to check the sign polarity")

    steps = {target: charge[cycle] for cycle, target in LINEARITY.items()}
    wide = (steps[20] - steps[-20]) / (phase[6] - phase[2])
    narrow = (steps[5] - steps[-5]) / (phase[5] - phase[3])
    return {
        "pulse_min_ps": 1e12 * min(up_width.min(), dn_width.min()),
        "pulse_up_ps": 1e12 * up_width.mean(),
        "pulse_dn_ps": 1e12 * dn_width.mean(),
        "sign_ref_leads": int(sign[leads].min()),
        "sign_fb_leads": int(sign[lags].max()),
        "sign_flip_ps": 1e12 * flip,
        "balance_ps": 1e12 * balance,
        "arbiter_offset_ps": 1e12 * (flip - balance),
        "gain_fc_per_ps": 1e15 * 1e-12 * gain,
        "charge_m20_fc": 1e15 * steps[-20],
        "charge_m5_fc": 1e15 * steps[-5],
        "charge_0_fc": 1e15 * steps[0],
        "charge_p5_fc": 1e15 * steps[5],
        "charge_p20_fc": 1e15 * steps[20],
        "gain_ratio_5_20": narrow / wide,
        **trim_step_figures(wave, vdd, phase, sign),
    }


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("pfd_figures: give a directory or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("pfd_figures: SIGNOFF_VDD must give the supply in volts", file=sys.stderr)
        return 2
    try:
        result = figures(read_wrdata(Path(directory) / WAVE_FILE), vdd)
    except WaveError as error:
        print(f"pfd_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
