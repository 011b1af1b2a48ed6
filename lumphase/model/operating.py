# =============================================================================
# operating.py : band, pump code and vctrl that the logic settles on
# =============================================================================
"""Operating points of the loop as the logic would choose them.

The logic counts divider cycles over COUNT_CYCLES reference cycles with
vctrl held at a ladder tap and the modulator running, so a ring at f gives

    count = floor(COUNT_CYCLES * f / ((NINT + FRAC_NUM / FRAC_DEN) * fref))

Band search and the pump code are lumphase.logic_ref's, on these counts.
"""

import math

import numpy as np

from lumphase import logic_ref
from lumphase.model import params as model_params

SOLVE_STEPS = 60


class OperatingError(ValueError):
    """A channel that no band reaches as asked."""


def channel_ratio(nint, frac_num, frac_den):
    if frac_den < 1 or not 0 <= frac_num < frac_den:
        raise OperatingError(f"fraction {frac_num}/{frac_den} is not proper")
    return nint + frac_num / frac_den


def channel_hz(tables, nint, frac_num, frac_den):
    return channel_ratio(nint, frac_num, frac_den) / tables.reference_period


def count(tables, band, vctrl, ratio, temperature):
    """Divider cycles in COUNT_CYCLES reference cycles with the ring held at vctrl."""
    frequency, _ = tables.ring(band, temperature, vctrl)
    return int(math.floor(logic_ref.COUNT_CYCLES * frequency * tables.reference_period / ratio))


def band_for(tables, ratio, temperature=None):
    """The band that the logic's search picks for an average ratio N.F."""
    temperature = tables.corner_temp if temperature is None else temperature
    # the counter holds 10 bits
    return logic_ref.band_search(lambda band: min(count(tables, band, tables.preset_v, ratio, temperature), 1023))


def pump_for(tables, band, ratio, temperature=None):
    """icp[1:0] that the logic sets from the counts at its two ladder taps."""
    temperature = tables.corner_temp if temperature is None else temperature
    low = count(tables, band, tables.preset_v, ratio, temperature)
    high = count(tables, band, tables.preset_hi_v, ratio, temperature)
    return logic_ref.pump_code(min(low, 1023), min(high, 1023))


def vctrl_for(tables, band, frequency, temperature=None, window=True):
    """Control voltage at which band runs at frequency, or None where it cannot.

    With window set, only the span between the window comparators' thresholds
    counts; otherwise the whole vctrl grid of the ring table.
    """
    temperature = tables.corner_temp if temperature is None else temperature
    low, high = ((tables.low_v, tables.high_v) if window
                 else (float(tables.ring_vctrl[0]), float(tables.ring_vctrl[-1])))
    f_low, f_high = tables.ring(band, temperature, low)[0], tables.ring(band, temperature, high)[0]
    if not f_low <= frequency <= f_high:
        return None
    for _ in range(SOLVE_STEPS):
        middle = (low + high) / 2
        if tables.ring(band, temperature, middle)[0] < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ideal_gain(tables, ratio, temperature=None):
    """DTC gain Tvco / LSB in codes per VCO period."""
    return tables.reference_period / ratio / tables.lsb(temperature)


def ideal_word(tables, ratio, temperature=None):
    return int(round(ideal_gain(tables, ratio, temperature) * (1 << 4)))


def channel_from_hz(frequency, reference_hz, frac_den):
    """(NINT, FRAC_NUM, FRAC_DEN) of the nearest channel on a grid of fref / frac_den."""
    steps = int(round(frequency / reference_hz * frac_den))
    nint, frac_num = divmod(steps, frac_den)
    return nint, frac_num, frac_den


def preset_frequencies(tables, temperature=None):
    """Every band's frequency at the lower ladder tap."""
    temperature = tables.corner_temp if temperature is None else temperature
    return np.array([tables.ring(band, temperature, tables.preset_v)[0] for band in range(model_params.BANDS)])
