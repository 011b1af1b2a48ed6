# =============================================================================
# channel.py : output channel, modulator sequence and divider fit
# =============================================================================

import re
from fractions import Fraction

import numpy as np

from lumphase import loop_measure as measure
from lumphase import modulator_ref
from lumphase.corner import ROOT, BenchError, render, ngspice, wave

# -----------------------------------------------------------------------------
# Reference, divider and loop decks
# -----------------------------------------------------------------------------
REFERENCE_PERIOD = 20e-9
NINT, FRAC_NUM, FRAC_DEN = 13, 1, 3     # default channel, 666.67 MHz
RATIO_RANGE = (8, 31)
DECKS = ROOT / "benches" / "loop"
RELTOL = 1e-3
DIVIDER_RUN = 70e-9


class Channel:
    """Output channel NINT + FRAC_NUM / FRAC_DEN of the reference."""

    def __init__(self, nint, frac_num, frac_den):
        if not (RATIO_RANGE[0] <= nint and nint + (frac_num > 0) <= RATIO_RANGE[1]):
            raise BenchError(f"ratio {nint} + {frac_num}/{frac_den} lies outside the divider's "
                             f"{RATIO_RANGE[0]} to {RATIO_RANGE[1]}")
        if frac_den < 1 or not 0 <= frac_num < frac_den:
            raise BenchError(f"fraction {frac_num}/{frac_den} is not proper")
        self.nint, self.frac_num, self.frac_den = nint, frac_num, frac_den

    @classmethod
    def parse(cls, text):
        found = re.fullmatch(r"\s*(\d+)\s*\+\s*(\d+)\s*/\s*(\d+)\s*", text or "")
        if not found:
            raise BenchError(f"channel {text!r} is not of the form NINT+NUM/DEN (13+1/3)")
        return cls(*(int(group) for group in found.groups()))

    @property
    def name(self):
        return f"{self.nint}+{self.frac_num}/{self.frac_den}"

    @property
    def ratio(self):
        return (self.nint, self.frac_num, self.frac_den)

    @property
    def target(self):
        return (self.nint + self.frac_num / self.frac_den) / REFERENCE_PERIOD


DEFAULT_CHANNEL = Channel(NINT, FRAC_NUM, FRAC_DEN)


def channel_sequence(word, edges, channel=DEFAULT_CHANNEL):
    """Ratio and code after each divider edge, and the residue each code serves."""
    ratios, codes, ideal = modulator_ref.sequence(channel.nint, channel.frac_num, channel.frac_den,
                                                  word, edges)
    gain = Fraction(word, 1 << modulator_ref.GAIN_FRACTION_BITS)
    residues = [int((1 - exact / gain) * channel.frac_den) % channel.frac_den for exact in ideal]
    return ratios, codes, residues


def deck_values(corner, stand_ins=(), reltol=RELTOL):
    return dict(corner.common(stand_ins), RELTOL=f"{reltol:g}")


# =============================================================================
# Divider fit
# =============================================================================
def fit_divider(corner, channel):
    """mmd delay from the input edge that ends a cycle to the rise of out, and its state."""
    period = 1 / channel.target
    ratio = {f"RATIO{bit}": "hi" if (channel.nint >> bit) & 1 else "lo" for bit in range(5)}
    text = render(DECKS / "divider_fit.sp", dict(deck_values(corner), **ratio, **{
        "HALF": f"{period / 2 - 50e-12:.6e}", "PERIOD": f"{period:.6e}", "STOP": f"{DIVIDER_RUN:.6e}"}))
    ngspice(corner, "divider_fit", text)
    data = wave(corner, "divider_fit.txt")
    level = corner.vdd / 2
    clock = measure.rising_edges(data, "clk", level)
    out = measure.rising_edges(data, "fb", level)
    out = out[out > 3 * period]
    if out.size < 3:
        raise BenchError("divider_fit: fewer than three divider output edges")
    counts = measure.cycle_counts(clock, out)
    if not np.all(counts == channel.nint):
        raise BenchError(f"divider_fit: the mmd divided by {counts.tolist()}, not {channel.nint}")
    before = np.searchsorted(clock, out) - 1
    return {"delay": float(np.mean(out - clock[before])), "state": mmd_state(data, clock, out, period)}


def mmd_state(data, clock, out, period):
    """mmd node voltages with its input high, as the ring at rest holds it.

    The moment is the middle of the input's high phase two input cycles
    after the last divider edge but one, in the names of the analog top.
    """
    moment = clock[np.searchsorted(clock, out[-2]) + 2] + period / 4
    row = int(np.searchsorted(data["time"], moment))
    if row >= data["time"].size or data["clk"][row] < 0.9 * data["clk"].max():
        raise BenchError("divider_fit: no settled high input phase to take the mmd state from")
    state = {}
    for name, values in data.items():
        lowered = name.lower()
        if lowered.startswith("xmmd.") and "#" not in lowered:
            state["xtop." + lowered] = float(values[row])
    state["xtop.fb"] = float(data["fb"][row])
    if len(state) < 10:
        raise BenchError(f"divider_fit: only {len(state)} mmd nodes in the waveform file")
    return state
