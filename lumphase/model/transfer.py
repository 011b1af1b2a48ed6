# =============================================================================
# transfer.py : loop transfer functions, bandwidth and phase margin
# =============================================================================
"""Linear loop about one locked operating point.

Phases are in radians at the PFD's reference input and at the ring. With
the pump current Icp, filter impedance Z(s), ring gain Kvco in Hz/V and the
divide ratio N, the open loop is

    L(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / s / (1 + s tau) * 1 / N * exp(-s Tref / 2)

    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),   Cs = C1 C2 / (C1 + C2)

in which tau is the lag of the ring's frequency behind vctrl and the last
factor is the sampling delay of the PFD, half a reference period. The
closed-loop transfers to the ring's phase are

    reference, DTC, divider and PFD (as time)  T(s) = L / (1 + L)
    ring and bias (as ring phase)              1 - T(s) = 1 / (1 + L)
    pump current noise                          2 pi N / Icp * T(s)
    filter resistor noise voltage               Hr(s) * 2 pi Kvco / s / (1 + s tau) / (1 + L)

with Hr(s) = C1 / (C1 + C2) / (1 + s R Cs), the divider from the resistor's
series voltage to vctrl.
"""

import math

import control
import numpy as np
from scipy.optimize import brentq


class TransferError(ValueError):
    """An operating point that has no loop to analyse."""


class Loop:
    def __init__(self, icp_a, kvco_hz_v, ratio, r_ohm, c1_f, c2_f, reference_hz, lag_s=0.0):
        if not (icp_a > 0 and kvco_hz_v > 0 and ratio > 0):
            raise TransferError(f"pump current {icp_a}, Kvco {kvco_hz_v} and N {ratio} must be positive")
        if not lag_s >= 0:
            raise TransferError(f"the lag {lag_s} s must not be negative")
        self.icp, self.kvco, self.ratio = float(icp_a), float(kvco_hz_v), float(ratio)
        self.r, self.c1, self.c2 = float(r_ohm), float(c1_f), float(c2_f)
        self.reference_hz = float(reference_hz)
        self.lag = float(lag_s)

        s = control.tf("s")
        total = self.c1 + self.c2
        series = self.c1 * self.c2 / total
        self.impedance = (1 + s * self.r * self.c1) / (s * total * (1 + s * self.r * series))
        self.oscillator = 2 * math.pi * self.kvco / s / (1 + s * self.lag)
        self.detector = self.icp / (2 * math.pi)
        self.resistor_divider = (self.c1 / total) / (1 + s * self.r * series)
        self.forward = self.detector * self.impedance * self.oscillator / self.ratio

    @classmethod
    def at(cls, tables, band, vctrl, icp, ratio, temperature=None):
        """The loop of one parameter set at a band, vctrl and pump code."""
        temperature = tables.corner_temp if temperature is None else temperature
        _, kvco = tables.ring(band, temperature, vctrl)
        up, down = tables.pump(icp, vctrl)
        loop_filter = tables.filter
        return cls((up + down) / 2, kvco, ratio, loop_filter.r, loop_filter.c1, loop_filter.c2,
                   1 / tables.reference_period, float(tables.lag(vctrl)))

    # -------------------------------------------------------------------------
    # Frequency responses
    # -------------------------------------------------------------------------
    def _evaluate(self, system, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return np.asarray(system(s), dtype=complex).reshape(s.shape)

    def delay(self, frequency):
        return np.exp(-1j * math.pi * np.asarray(frequency, dtype=float) / self.reference_hz)

    def open_loop(self, frequency):
        return self._evaluate(self.forward, frequency) * self.delay(frequency)

    def reference_transfer(self, frequency):
        """T = L / (1 + L): a time error at the PFD input to the ring's time error."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def ring_transfer(self, frequency):
        """1 / (1 + L): the ring's own phase to its phase in the loop."""
        return 1 / (1 + self.open_loop(frequency))

    def pump_transfer(self, frequency):
        """Pump noise current (A) to ring phase (rad)."""
        return 2 * math.pi * self.ratio / self.icp * self.reference_transfer(frequency)

    def resistor_transfer(self, frequency):
        """Series noise voltage of R (V) to ring phase (rad)."""
        return (self._evaluate(self.resistor_divider * self.oscillator, frequency)
                * self.ring_transfer(frequency))

    # -------------------------------------------------------------------------
    # Bandwidth and phase margin
    # -------------------------------------------------------------------------
    def unity_gain_hz(self):
        low, high = 1e2, self.reference_hz / 2

        def excess(log_frequency):
            return math.log(abs(self.open_loop(math.exp(log_frequency))))

        if excess(math.log(high)) > 0:
            raise TransferError(f"the loop gain exceeds 1 up to half the reference ({high / 1e6:g} MHz)")
        if excess(math.log(low)) < 0:
            raise TransferError(f"the loop gain is below 1 already at {low:g} Hz")
        return math.exp(brentq(excess, math.log(low), math.log(high), xtol=1e-12))

    def phase_margin_deg(self):
        return 180 + math.degrees(np.angle(self.open_loop(self.unity_gain_hz())))
