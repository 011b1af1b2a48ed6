# =============================================================================
# modulator_ref.py : bit-exact reference of the fractional modulator
# =============================================================================
"""Cycle model of rtl/modulator.sv, stepped once per rising edge of clk_div."""

from fractions import Fraction

NINT_BITS = 5
FRAC_BITS = 16
GAIN_BITS = 12
GAIN_FRACTION_BITS = 4
PHASE_BITS = 16
CODE_MAX = 255

_PHASE_ONE = 1 << PHASE_BITS
_DROPPED_BITS = PHASE_BITS + GAIN_FRACTION_BITS
_MASK_16 = (1 << 16) - 1
_MASK_17 = (1 << 17) - 1


def gain_word(gain):
    """The unsigned 8.4 dtc_gain word for a gain in codes per VCO period."""
    word = round(gain * (1 << GAIN_FRACTION_BITS))
    if not 0 <= word < 1 << GAIN_BITS:
        raise ValueError(f"gain {gain} does not fit unsigned 8.4 (0 to 255.9375)")
    return word


def step_constants(frac_num, frac_den):
    """(whole, part) with frac_num * 2^16 = whole * frac_den + part, as the RTL divides."""
    part, whole = frac_num, 0
    for bit in range(PHASE_BITS - 1, -1, -1):
        part = (part << 1) & _MASK_17
        if part >= frac_den:
            part -= frac_den
            whole |= 1 << bit
    return whole, part


def _field(name, value, bits):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an int, not {type(value).__name__}")
    if not 0 <= value < 1 << bits:
        raise ValueError(f"{name} = {value} does not fit {bits} bits")
    return value


class Modulator:
    """Registers and outputs of one modulator; it starts in reset."""

    def __init__(self, nint, frac_num, frac_den, dtc_gain):
        self.nint = _field("nint", nint, NINT_BITS)
        self.frac_num = _field("frac_num", frac_num, FRAC_BITS)
        self.frac_den = _field("frac_den", frac_den, FRAC_BITS)
        self.dtc_gain = _field("dtc_gain", dtc_gain, GAIN_BITS)
        self.reset()

    def reset(self):
        self.carry = 0
        self.phase = 0
        self.part = 0
        self.error = 0
        self.code = 0

    @property
    def ratio(self):
        return (self.nint + self.carry) & ((1 << NINT_BITS) - 1)

    @property
    def integer_mode(self):
        return self.frac_num == 0

    def residue(self):
        """Exact residue acc / FRAC_DEN held now, which the next code serves."""
        if self.integer_mode or self.frac_den == 0:
            return Fraction(0)
        return Fraction(self.phase * self.frac_den + self.part, self.frac_den * _PHASE_ONE)

    def clock(self):
        """Apply one rising edge of clk_div and return (ratio, code)."""
        # code from the residue held now
        total = self.dtc_gain * (_PHASE_ONE - self.phase) + self.error
        self.code = min(total >> _DROPPED_BITS, CODE_MAX)
        self.error = total & ((1 << _DROPPED_BITS) - 1)

        # accumulator step
        if self.integer_mode:
            self.carry, self.phase, self.part = 0, 0, 0
        else:
            whole, part = step_constants(self.frac_num, self.frac_den)
            limit = (self.frac_den - part) & _MASK_17
            part_carry = int(self.part >= limit)
            phase_sum = self.phase + whole + part_carry
            if part_carry:
                self.part = (self.part - limit) & _MASK_16
            else:
                self.part = (self.part + part) & _MASK_16
            self.carry = phase_sum >> PHASE_BITS
            self.phase = phase_sum & _MASK_16
        return self.ratio, self.code


def sequence(nint, frac_num, frac_den, dtc_gain, cycles):
    """Ratios, codes and the exact G * (1 - r) of each code, after edges 1 to cycles."""
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    modulator = Modulator(nint, frac_num, frac_den, dtc_gain)
    gain = Fraction(dtc_gain, 1 << GAIN_FRACTION_BITS)
    ratios, codes, ideal = [], [], []
    for _ in range(cycles):
        exact = gain * (1 - modulator.residue())
        ratio, code = modulator.clock()
        ratios.append(ratio)
        codes.append(code)
        ideal.append(exact)
    return ratios, codes, ideal
