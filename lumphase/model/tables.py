# =============================================================================
# tables.py : block equations shared by the plant and the sampled model
# =============================================================================
"""Block equations of the loop, read from one parameter set.

The event-driven plant calls the scalar forms and the sampled time-domain
model the array forms, so that both integrate the same loop.
"""

import bisect
import math

import numpy as np

from lumphase.model import nominal as nominal_set
from lumphase.model import params as model_params

# -----------------------------------------------------------------------------
# Defaults of the optional keys
# -----------------------------------------------------------------------------
PRESET_R_OHM = 27e3          # ladder Thevenin (22 kOhm) plus the transmission gate
FLOOR_SHARE = 0.5            # share of the ring current carried by the floor
FLOOR_TAU_S = 9.3e-6         # 640 kOhm and 14.5 pF on the floor mirror gate
FLOOR_FAST_TAU_S = 0.2e-6    # the same filter bypassed by fast


def _hermite_slopes(x, y):
    """Three-point slopes on a non-uniform grid, one-sided at the ends."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    slopes = np.empty_like(y)
    if x.size == 1:
        slopes[...] = 0.0
        return slopes
    h = np.diff(x)
    delta = np.diff(y, axis=-1) / h
    slopes[..., 0] = delta[..., 0]
    slopes[..., -1] = delta[..., -1]
    if x.size > 2:
        left, right = h[:-1], h[1:]
        slopes[..., 1:-1] = (right * delta[..., :-1] + left * delta[..., 1:]) / (left + right)
    return slopes


def _phi1(rate, t):
    """(exp(rate t) - 1) / rate, which is t at rate 0."""
    x = rate * t
    if abs(x) < 1e-8:
        return t * (1 + x / 2)
    return math.expm1(x) / rate


def _phi2(rate, t):
    """(exp(rate t) - 1 - rate t) / rate^2, which is t^2 / 2 at rate 0."""
    x = rate * t
    if abs(x) < 1e-4:
        return t * t * (0.5 + x / 6 + x * x / 24)
    return (math.expm1(x) - x) / (rate * rate)


# =============================================================================
# Loop filter
# =============================================================================
class Filter:
    """Series R and C1 with C2 across, and the preset tap through its resistance.

    The state is (v, vz): vctrl across C2 and the node between R and C1.
    With the pump current I and the preset switch p (0 or 1) to a tap at Vtap
    through Rp,

        C2 v'  = I - (v - vz) / R - p (v - Vtap) / Rp
        C1 vz' = (v - vz) / R

    which is solved exactly between events in the eigenbasis of its matrix.
    """

    def __init__(self, r_ohm, c1_f, c2_f, preset_r_ohm):
        self.r, self.c1, self.c2, self.rp = float(r_ohm), float(c1_f), float(c2_f), float(preset_r_ohm)
        self.modes = {preset: self._mode(preset) for preset in (0, 1)}

    def _mode(self, preset):
        a11 = -1 / (self.r * self.c2) - preset / (self.rp * self.c2)
        a12 = 1 / (self.r * self.c2)
        a21 = 1 / (self.r * self.c1)
        a22 = -1 / (self.r * self.c1)
        trace = a11 + a22
        determinant = preset / (self.rp * self.c2 * self.r * self.c1)
        fast = (trace - math.sqrt(trace * trace - 4 * determinant)) / 2
        slow = determinant / fast
        # eigenvectors (rate - a22, a21) and the inverse of their matrix
        scale = a21 * (slow - fast)
        forward = ((slow - a22, fast - a22), (a21, a21))
        inverse = ((a21 / scale, -(fast - a22) / scale), (-a21 / scale, (slow - a22) / scale))
        return {"rates": (slow, fast), "forward": forward, "inverse": inverse}

    def drive(self, current, preset, tap):
        """Input vector b of x' = A x + b."""
        return (current / self.c2 + (preset * tap / (self.rp * self.c2) if preset else 0.0), 0.0)

    # -------------------------------------------------------------------------
    # Scalar forms for the plant
    # -------------------------------------------------------------------------
    def step(self, v, vz, current, preset, tap, t):
        """State after t seconds, and the integral of v over them."""
        mode = self.modes[preset]
        (i11, i12), (i21, i22) = mode["inverse"]
        (f11, f12), (f21, f22) = mode["forward"]
        b1, _ = self.drive(current, preset, tap)
        z1, z2 = i11 * v + i12 * vz, i21 * v + i22 * vz
        beta1, beta2 = i11 * b1, i21 * b1
        slow, fast = mode["rates"]
        p1s, p1f = _phi1(slow, t), _phi1(fast, t)
        e1 = z1 * math.exp(slow * t) + beta1 * p1s
        e2 = z2 * math.exp(fast * t) + beta2 * p1f
        integral1 = z1 * p1s + beta1 * _phi2(slow, t)
        integral2 = z2 * p1f + beta2 * _phi2(fast, t)
        return (f11 * e1 + f12 * e2, f21 * e1 + f22 * e2, f11 * integral1 + f12 * integral2)

    # -------------------------------------------------------------------------
    # Array form for the sampled model (no preset)
    # -------------------------------------------------------------------------
    def step_array(self, v, vz, current, t):
        """The same solution without preset, in charge Q = C2 v + C1 vz and d = v - vz.

        Q rises as I t, and d settles to I R C1 / (C1 + C2) with tau = R Cs.
        """
        total = self.c1 + self.c2
        tau = self.r * self.c1 * self.c2 / total
        charge = self.c2 * v + self.c1 * vz
        difference = v - vz
        final = current * (self.r * self.c1 / total)
        decay = np.exp(-t / tau)
        settled = difference - final
        v1 = (charge + current * t + self.c1 * (final + settled * decay)) / total
        integral = (charge * t + current * t * t / 2 + self.c1 * (final * t + settled * tau * (1 - decay))) / total
        return v1, v1 - final - settled * decay, integral


# =============================================================================
# Ring, pump, DTC and window
# =============================================================================
class Tables:
    """Every block of one parameter set, with scalar and array look-ups."""

    def __init__(self, params):
        params = model_params.check(params)
        self.params = params
        corner = params["corner"]
        self.corner_temp = float(corner["temp"])
        self.vdd = float(corner["vdd"])
        self.reference_period = 1 / float(params["reference"]["hz"])

        # ring f(T, band, v), smooth in v
        ring = params["ring"]
        self.ring_temps = np.asarray(ring["temps"], dtype=float)
        self.ring_vctrl = np.asarray(ring["vctrl"], dtype=float)
        self.ring_freq = np.asarray(ring["freq_hz"], dtype=float)
        self.ring_slope = _hermite_slopes(self.ring_vctrl, self.ring_freq)
        self._grid = self.ring_vctrl.tolist()
        if self.ring_vctrl.size < 2:
            raise model_params.ParamsError("ring.vctrl needs two points or more")
        self._steps = np.diff(self.ring_vctrl)
        self._row_key = None
        self.floor_share = float(ring.get("floor_share", FLOOR_SHARE))
        self.floor_tau = float(ring.get("floor_tau_s", FLOOR_TAU_S))
        self.floor_fast_tau = float(ring.get("floor_fast_tau_s", FLOOR_FAST_TAU_S))
        self.has_lag = "lag_s" in ring
        self.lag_s = np.asarray(ring.get("lag_s", [0.0, 0.0]), dtype=float)
        self.lag_vctrl = np.asarray(ring.get("lag_vctrl_v", [0.0, 1.0]), dtype=float)

        pump = params["pump"]
        self.pump_vctrl = np.asarray(pump["vctrl"], dtype=float)
        self.pump_up = np.asarray(pump["up_a"], dtype=float)
        self.pump_down = np.asarray(pump["down_a"], dtype=float)
        self.reset = float(pump["reset_s"])

        arbiter = params["arbiter"]
        self.arbiter_offset = float(arbiter["offset_s"])
        self.arbiter_sigma = float(arbiter["sigma_s"])
        self.trim_carried = "trim_step_s" not in arbiter
        if self.trim_carried:
            arbiter = {"trim_step_s": nominal_set.TRIM_STEP_S, "trim_low_s": nominal_set.TRIM_LOW_S,
                       "trim_high_s": nominal_set.TRIM_HIGH_S}
        self.trim_step, self.trim_low, self.trim_high = (float(arbiter[key]) for key in model_params.TRIM_KEYS)

        window = params["window"]
        self.low_v, self.high_v = float(window["low_v"]), float(window["high_v"])
        self.preset_v, self.preset_hi_v = float(window["preset_v"]), float(window["preset_hi_v"])
        self.filter = Filter(params["filter"]["r_ohm"], params["filter"]["c1_f"], params["filter"]["c2_f"],
                             window.get("preset_r_ohm", PRESET_R_OHM))

        dtc = params["dtc"]
        self.dtc_temps = np.asarray(dtc["temps"], dtype=float)
        self.dtc_delay = np.asarray(dtc["delay_s"], dtype=float)
        self._dtc_key = None
        self.divider_delay = float(params["divider"]["delay_s"])

    # -------------------------------------------------------------------------
    # Temperature weights (linear, extrapolated past the end points)
    # -------------------------------------------------------------------------
    @staticmethod
    def _weights(temps, temperature):
        temperature = np.asarray(temperature, dtype=float)
        if temps.size == 1:
            zero = np.zeros(temperature.shape, dtype=int)
            return zero, zero, np.zeros(temperature.shape)
        index = np.clip(np.searchsorted(temps, temperature) - 1, 0, temps.size - 2)
        weight = (temperature - temps[index]) / (temps[index + 1] - temps[index])
        return index, index + 1, weight

    def ring_row(self, band, temperature):
        """f and df/dv on the vctrl grid for one band at one temperature."""
        low, high, weight = self._weights(self.ring_temps, temperature)
        low, high, weight = int(low), int(high), float(weight)
        freq = self.ring_freq[low, band] * (1 - weight) + self.ring_freq[high, band] * weight
        slope = self.ring_slope[low, band] * (1 - weight) + self.ring_slope[high, band] * weight
        return freq, slope

    def ring_rows(self, band, temperature):
        """Array form: cubic coefficients of f on every grid interval, one row a run.

        On interval i with s = (v - x_i) / h_i, f = a + b s + c s^2 + d s^3,
        which is the same Hermite cubic as ring() uses.
        """
        low, high, weight = self._weights(self.ring_temps, temperature)
        weight = weight[:, None]
        freq = self.ring_freq[low, band] * (1 - weight) + self.ring_freq[high, band] * weight
        slope = self.ring_slope[low, band] * (1 - weight) + self.ring_slope[high, band] * weight
        h = np.diff(self.ring_vctrl)
        f0, f1 = freq[:, :-1], freq[:, 1:]
        m0, m1 = slope[:, :-1] * h, slope[:, 1:] * h
        coefficients = np.stack([f0, m0, 3 * (f1 - f0) - 2 * m0 - m1, 2 * (f0 - f1) + m0 + m1], axis=-1)
        return coefficients.reshape(-1, 4)

    # -------------------------------------------------------------------------
    # Ring frequency: cubic Hermite in v, held flat outside the grid
    # -------------------------------------------------------------------------
    def ring(self, band, temperature, v):
        """Free-running frequency and its slope df/dv (scalar)."""
        key = (band, temperature)
        if key != self._row_key:
            freq, slope = self.ring_row(band, temperature)
            self._row = (freq.tolist(), slope.tolist())
            self._row_key = key
        freq, slope = self._row
        grid = self._grid
        if v <= grid[0]:
            return freq[0], 0.0
        if v >= grid[-1]:
            return freq[-1], 0.0
        i = bisect.bisect_right(grid, v) - 1
        h = grid[i + 1] - grid[i]
        s = (v - grid[i]) / h
        s2, s3 = s * s, s * s * s
        value = ((2 * s3 - 3 * s2 + 1) * freq[i] + (s3 - 2 * s2 + s) * h * slope[i]
                 + (-2 * s3 + 3 * s2) * freq[i + 1] + (s3 - s2) * h * slope[i + 1])
        gain = ((6 * s2 - 6 * s) * (freq[i] - freq[i + 1]) / h
                + (3 * s2 - 4 * s + 1) * slope[i] + (3 * s2 - 2 * s) * slope[i + 1])
        return value, gain

    def ring_array(self, coefficients, v):
        """Array form of ring() on coefficients from ring_rows()."""
        grid = self.ring_vctrl
        intervals = grid.size - 1
        index = np.minimum(np.maximum(np.searchsorted(grid, v, side="right") - 1, 0), intervals - 1)
        raw = (v - grid[index]) / self._steps[index]
        s = np.minimum(np.maximum(raw, 0.0), 1.0)
        a, b, c, d = coefficients[np.arange(index.size) * intervals + index].T
        value = a + s * (b + s * (c + s * d))
        inside = (v > grid[0]) & (v < grid[-1])
        gain = np.where(inside, (b + s * (2 * c + s * 3 * d)) / self._steps[index], 0.0)
        return value, gain

    # -------------------------------------------------------------------------
    # Lag of the ring's frequency behind vctrl, linear in v and clamped
    # -------------------------------------------------------------------------
    def lag(self, v):
        """63 % time constant of the ring's frequency after a vctrl step at v (0 without a lag)."""
        return np.interp(v, self.lag_vctrl, self.lag_s)

    # -------------------------------------------------------------------------
    # Pump, balance point and DTC
    # -------------------------------------------------------------------------
    def pump(self, icp, v):
        """Up and down current magnitudes at vctrl v (held flat outside the grid)."""
        return (float(np.interp(v, self.pump_vctrl, self.pump_up[icp])),
                float(np.interp(v, self.pump_vctrl, self.pump_down[icp])))

    def pump_array(self, icp, v, groups=None):
        """Array form of pump(); groups, the (code, mask) pairs of icp, may be given to save finding them."""
        up = np.empty(np.shape(v))
        down = np.empty(np.shape(v))
        for code, chosen in groups if groups is not None else ((code, icp == code) for code in np.unique(icp)):
            up[chosen] = np.interp(v[chosen], self.pump_vctrl, self.pump_up[code])
            down[chosen] = np.interp(v[chosen], self.pump_vctrl, self.pump_down[code])
        return up, down

    def balance(self, up, down):
        """Phase error (divider less reference) at which a pair of pulses nets no charge.

        With the reset overlap rho, a lead e > 0 of the reference gives
        Iup (e + rho) - Idn rho, and a lag gives Iup rho - Idn (rho - e).
        """
        difference = down - up
        if np.ndim(difference):
            return self.reset * difference / np.where(difference >= 0, up, down)
        return self.reset * difference / (up if difference >= 0 else down)

    def trim_shift(self, code):
        """Arbiter threshold's shift at a trim code from its value at mid-code, piecewise linear."""
        return np.interp(code, (0, 64, 127), (self.trim_low, 0.0, self.trim_high))

    def dtc_row(self, temperature):
        low, high, weight = self._weights(self.dtc_temps, temperature)
        low, high, weight = int(low), int(high), float(weight)
        return self.dtc_delay[low] * (1 - weight) + self.dtc_delay[high] * weight

    def dtc(self, code, temperature):
        """Delay from the reference port to the PFD input at one code (scalar)."""
        if temperature != self._dtc_key:
            self._dtc = self.dtc_row(temperature).tolist()
            self._dtc_key = temperature
        return self._dtc[code]

    def dtc_array(self, code, temperature):
        low, high, weight = self._weights(self.dtc_temps, temperature)
        return self.dtc_delay[low, code] * (1 - weight) + self.dtc_delay[high, code] * weight

    def lsb(self, temperature=None):
        """DTC span over 255 codes."""
        row = self.dtc_row(self.corner_temp if temperature is None else temperature)
        return float((row[-1] - row[0]) / (model_params.CODES - 1))
