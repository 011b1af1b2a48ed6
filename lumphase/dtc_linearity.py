# =============================================================================
# dtc_linearity.py : DTC delay per code, span, INL and DNL
# =============================================================================
"""Delay of the DTC at each sampled code and its linearity.

The LSB is the span from code 0 to code 255 over 255 codes, and INL is taken
against the straight line through those two end points. DNL is known only
between sampled codes that are neighbours.
"""

import os
import sys
from pathlib import Path

import numpy as np

from lumphase.waves import WaveError, crossings, read_wrdata

CODE_BITS  = 8
FULL_SCALE = 2 ** CODE_BITS - 1
WAVE_FILE  = "dtc_wave.txt"
REF_VECTOR = "v(refin)"
OUT_VECTOR = "v(dly)"


class LinearityError(ValueError):
    """Edges or codes from which no linearity can be measured."""


# -----------------------------------------------------------------------------
# Edges and codes
# -----------------------------------------------------------------------------
def code_delays(wave, settle=0.0):
    """Return (codes, delays) for every reference rising edge after settle.

    Each delay runs from a rising edge of ref to the next rising edge of the
    output. The code is the one on the code pins at the reference edge.
    """
    for name in (REF_VECTOR, OUT_VECTOR) + tuple(f"v(code{k})" for k in range(CODE_BITS)):
        if name not in wave:
            raise LinearityError(f"the waveform has no vector {name}")
    time = wave["time"]
    swing = np.max(wave[REF_VECTOR])
    if not swing > 0:
        raise LinearityError("the reference never rises")
    level = swing / 2
    ref_edges = crossings(time, wave[REF_VECTOR], level, "rise")
    ref_edges = ref_edges[ref_edges > settle]
    out_edges = crossings(time, wave[OUT_VECTOR], level, "rise")
    if ref_edges.size == 0:
        raise LinearityError("no reference edge after the settling time")
    codes, delays = [], []
    for edge in ref_edges:
        later = out_edges[out_edges > edge]
        if later.size == 0:
            raise LinearityError(f"no output edge follows the reference edge at {edge * 1e9:.3f} ns")
        code = 0
        for bit in range(CODE_BITS):
            if np.interp(edge, time, wave[f"v(code{bit})"]) > level:
                code |= 1 << bit
        codes.append(code)
        delays.append(later[0] - edge)
    return np.array(codes), np.array(delays)


# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------
def linearity(codes, delays):
    """Span, LSB, INL and DNL of a code sample that holds codes 0 and 255.

    Repeated codes are averaged. Returns a dict of figures in ns, ps and LSB.
    """
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.ndim != 1:
        raise LinearityError("codes and delays must be one-dimensional arrays of the same length")
    if np.any((codes < 0) | (codes > FULL_SCALE)):
        raise LinearityError(f"a code lies outside 0 to {FULL_SCALE}")
    if not np.all(np.isfinite(delays)):
        raise LinearityError("a delay is not a number")
    sampled = np.unique(codes)
    if sampled[0] != 0 or sampled[-1] != FULL_SCALE:
        raise LinearityError(f"the sample must hold codes 0 and {FULL_SCALE}")
    mean = np.array([delays[codes == code].mean() for code in sampled])

    span = mean[-1] - mean[0]
    if not span > 0:
        raise LinearityError("code 255 is not later than code 0")
    lsb = span / FULL_SCALE
    inl = (mean - mean[0]) / lsb - sampled
    neighbours = np.nonzero(np.diff(sampled) == 1)[0]
    dnl = (mean[neighbours + 1] - mean[neighbours]) / lsb - 1
    monotonic = bool(np.all(np.diff(mean) > 0))
    return {
        "range_ns":  span * 1e9,
        "lsb_ps":    lsb * 1e12,
        "inl_lsb":   float(np.max(np.abs(inl))),
        "dnl_lsb":   float(np.max(np.abs(dnl))) if dnl.size else float("nan"),
        "monotonic": 1 if monotonic else 0,
        "delay0_ns": mean[0] * 1e9,
        "codes":     sampled,
        "inl":       inl,
    }


# -----------------------------------------------------------------------------
# Bench post
# -----------------------------------------------------------------------------
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        wave = read_wrdata(folder / WAVE_FILE)
        codes, delays = code_delays(wave, settle=30e-9)
        figures = linearity(codes, delays)
    except (WaveError, LinearityError) as error:
        print(f"dtc_linearity: {error}", file=sys.stderr)
        return 1
    if np.isnan(figures["dnl_lsb"]):
        print("dtc_linearity: the sample holds no neighbouring codes, so no DNL", file=sys.stderr)
        return 1
    for name in ("range_ns", "lsb_ps", "inl_lsb", "dnl_lsb", "delay0_ns"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"monotonic = {figures['monotonic']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
