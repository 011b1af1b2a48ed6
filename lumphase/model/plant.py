# =============================================================================
# plant.py : event-driven analog side of the loop
# =============================================================================
"""The analog blocks of the loop as one event-driven plant in continuous time.

A phase error is the divider edge less the delayed reference edge at the PFD
inputs, so it is positive when the divider is late. The arbiter gives
sign = 1 where the error exceeds the pump's balance point plus its raw
offset plus the shift of the trim code that the logic drives.
"""

import math
import random
from dataclasses import dataclass

from lumphase.model.tables import Tables

ORDER = {"div": 0, "ref": 1, "sign": 2}
NEWTON_STEPS = 40
NEWTON_TOLERANCE = 1e-18


class PlantError(RuntimeError):
    """An input that the analog blocks cannot take, or a run that went astray."""


@dataclass
class Event:
    kind: str
    time: float
    vhi: int = 0
    vlo: int = 0
    sign: int = 0


def _flag(name, value):
    if value in (0, 1):
        return bool(value)
    raise PlantError(f"{name} must be a bool, not {value!r}")


def _integer(name, value, low, high):
    if isinstance(value, bool) or int(value) != value or not low <= int(value) <= high:
        raise PlantError(f"{name} must be an integer from {low} to {high}, not {value!r}")
    return int(value)


class Plant:
    def __init__(self, params, temperature=None, seed=1, noise=True):
        self.tables = Tables(params)
        self._random = random.Random(seed)
        self.noise = bool(noise)
        noise_group = params["noise"]
        self._ring_white = float(noise_group["ring_white_hz2"])
        self._ring_f0 = float(noise_group["ring_f0_hz"])
        self._arrival_jitter = math.hypot(float(noise_group["dtc_jitter_s"]),
                                          float(noise_group["pfd_jitter_s"]))
        self._divider_jitter = float(noise_group["divider_jitter_s"])
        reference = params["reference"]
        # flat phase noise over the Nyquist band of the reference, as edge jitter
        self._reference_jitter = (math.sqrt(10 ** (float(reference["noise_dbc_hz"]) / 10) * float(reference["hz"]))
                                  / (2 * math.pi * float(reference["hz"])))

        # inputs from the logic, at their reset values
        self._band, self._icp, self._ratio, self._code = 0, 1, 10, 0
        self._trim = 64
        self._cp_en = self._preset = self._preset_hi = self._start = self._fast = False
        self._bias_en_n = True

        # test controls
        self.temperature = self.tables.corner_temp if temperature is None else temperature
        self.frozen = False
        self.reference_shift_s = 0.0
        self.arbiter_offset_s = None

        # state
        self._t = 0.0
        self._v = self._vz = 0.0
        self._floor = 0.0
        self._phase = 0.0
        self._target = None
        self._div_out = None
        self._next_reference = 1
        self._reference_jitter_now = self._draw(self._reference_jitter)
        self._arrival = None
        self._signs = []
        self._up = self._down = False
        self._up_time = self._down_time = 0.0
        self._reset_at = None
        self._decision = 0
        self._error = 0.0

    # =========================================================================
    # Inputs
    # =========================================================================
    band = property(lambda self: self._band,
                    lambda self, value: setattr(self, "_band", _integer("band", value, 0, 15)))
    icp = property(lambda self: self._icp,
                   lambda self, value: setattr(self, "_icp", _integer("icp", value, 0, 3)))
    ratio = property(lambda self: self._ratio,
                     lambda self, value: setattr(self, "_ratio", _integer("ratio", value, 8, 31)))
    code = property(lambda self: self._code,
                    lambda self, value: setattr(self, "_code", _integer("code", value, 0, 255)))
    trim = property(lambda self: self._trim,
                    lambda self, value: setattr(self, "_trim", _integer("trim", value, 0, 127)))
    cp_en = property(lambda self: self._cp_en,
                     lambda self, value: setattr(self, "_cp_en", _flag("cp_en", value)))
    preset = property(lambda self: self._preset,
                      lambda self, value: setattr(self, "_preset", _flag("preset", value)))
    preset_hi = property(lambda self: self._preset_hi,
                         lambda self, value: setattr(self, "_preset_hi", _flag("preset_hi", value)))
    start = property(lambda self: self._start,
                     lambda self, value: setattr(self, "_start", _flag("start", value)))
    bias_en_n = property(lambda self: self._bias_en_n,
                         lambda self, value: setattr(self, "_bias_en_n", _flag("bias_en_n", value)))
    fast = property(lambda self: self._fast,
                    lambda self, value: setattr(self, "_fast", _flag("fast", value)))

    # =========================================================================
    # Read-only state
    # =========================================================================
    @property
    def time(self):
        return self._t

    @property
    def vctrl(self):
        return self._v

    @property
    def phase_error_s(self):
        return self._error

    @property
    def frequency(self):
        return self._ring_now()[0] if self._running() else 0.0

    @property
    def offset(self):
        return self.tables.arbiter_offset if self.arbiter_offset_s is None else float(self.arbiter_offset_s)

    # =========================================================================
    # Helpers
    # =========================================================================
    def _draw(self, sigma):
        return self._random.gauss(0.0, sigma) if self.noise and sigma > 0 else 0.0

    def _running(self):
        return not (self._bias_en_n or self._start or self.frozen)

    def _floor_factor(self):
        return 1 - self.tables.floor_share * (1 - self._floor)

    def _ring_now(self):
        value, gain = self.tables.ring(self._band, self.temperature, self._v)
        factor = self._floor_factor()
        return value * factor, gain * factor

    def _current(self):
        if self._bias_en_n or not self._cp_en or not (self._up or self._down):
            return 0.0
        up, down = self.tables.pump(self._icp, self._v)
        return (up if self._up else 0.0) - (down if self._down else 0.0)

    def _reference_time(self):
        edge = (self._next_reference * self.tables.reference_period + self.reference_shift_s
                + self._reference_jitter_now)
        return max(edge, self._t)

    def _drive(self):
        """Constant drive of the next segment: current, preset switch and tap."""
        tap = self.tables.preset_hi_v if self._preset_hi else self.tables.preset_v
        return self._current(), int(self._preset), tap

    # =========================================================================
    # Segment integration
    # =========================================================================
    def _ring_advance(self, drive, frequency, gain, span):
        """Ring cycles gained over span with f linearised about the segment's start."""
        _, _, integral = self.tables.filter.step(self._v, self._vz, *drive, span)
        return frequency * span + gain * (integral - self._v * span)

    def _crossing(self, drive, end):
        """Time within [now, end] at which the ring completes its cycle, or None."""
        if self._target is None or not self._running():
            return None
        remaining = self._target - self._phase
        if remaining <= 0:
            return self._t
        frequency, gain = self._ring_now()
        if frequency <= 0 or self._ring_advance(drive, frequency, gain, end - self._t) < remaining:
            return None
        span = min(remaining / frequency, end - self._t)
        for _ in range(NEWTON_STEPS):
            v, _, integral = self.tables.filter.step(self._v, self._vz, *drive, span)
            error = frequency * span + gain * (integral - self._v * span) - remaining
            slope = frequency + gain * (v - self._v)
            change = error / slope
            span = min(max(span - change, 0.0), end - self._t)
            if abs(change) < NEWTON_TOLERANCE:
                break
        return self._t + span

    def _integrate(self, drive, end):
        span = end - self._t
        if span <= 0:
            return
        if self._running():
            frequency, gain = self._ring_now()
            self._phase += self._ring_advance(drive, frequency, gain, span)
        v, vz, _ = self.tables.filter.step(self._v, self._vz, *drive, span)
        vdd = self.tables.vdd
        self._v, self._vz = min(max(v, 0.0), vdd), min(max(vz, 0.0), vdd)

        # floor current behind its mirror filter
        if self._bias_en_n:
            goal, tau = 0.0, self.tables.floor_fast_tau
        else:
            goal, tau = 1.0, self.tables.floor_fast_tau if self._fast else self.tables.floor_tau
        self._floor = goal + (self._floor - goal) * math.exp(-span / tau)
        self._t = end

    # =========================================================================
    # PFD and arbiter
    # =========================================================================
    def _pair(self):
        """Both inputs are high: decide the sign and start the reset."""
        self._error = self._down_time - self._up_time
        up, down = self.tables.pump(self._icp, self._v)
        threshold = self.tables.balance(up, down) + self.offset + float(self.tables.trim_shift(self._trim))
        self._decision = int(self._error > threshold)
        self._reset_at = self._t + self.tables.reset

    def _reference_at_pfd(self):
        self._signs.append(self._t + self.tables.reference_period / 2)
        if self._up or self._reset_at is not None:
            return
        self._up, self._up_time = True, self._t
        if self._down:
            self._pair()
        else:
            self._decision = 1

    def _divider_at_pfd(self):
        if self._down or self._reset_at is not None:
            return
        self._down, self._down_time = True, self._t
        if self._up:
            self._pair()
        else:
            self._decision = 0

    # =========================================================================
    # Events
    # =========================================================================
    def advance(self):
        """Move to the next external event and return it."""
        while True:
            event = self._step()
            if event is not None:
                return event

    def _step(self):
        # the divider takes its bits when a cycle starts with none latched
        if self._target is None and self._div_out is None:
            self._start_cycle()

        pending = [(self._reference_time(), ORDER["ref"], "ref")]
        if self._div_out is not None:
            pending.append((self._div_out, ORDER["div"], "div"))
        if self._signs:
            pending.append((self._signs[0], ORDER["sign"], "sign"))
        if self._arrival is not None:
            pending.append((self._arrival, -2, "arrival"))
        if self._reset_at is not None:
            pending.append((self._reset_at, -1, "reset"))
        when, _, kind = min(pending)

        drive = self._drive()
        crossing = self._crossing(drive, when)
        if crossing is not None:
            self._integrate(drive, crossing)
            self._phase -= self._target
            self._target = None
            self._div_out = crossing + self.tables.divider_delay + self._draw(self._divider_jitter)
            return None
        self._integrate(drive, when)

        if kind == "arrival":
            self._arrival = None
            self._reference_at_pfd()
            return None
        if kind == "reset":
            self._up = self._down = False
            self._reset_at = None
            return None
        if kind == "div":
            self._div_out = None
            self._start_cycle()
            self._divider_at_pfd()
            return Event("div", self._t)
        if kind == "sign":
            self._signs.pop(0)
            return Event("sign", self._t, sign=self._decision)

        # reference edge: comparators sample vctrl, the DTC takes the code
        self._next_reference += 1
        self._reference_jitter_now = self._draw(self._reference_jitter)
        if not self._bias_en_n:
            self._arrival = (self._t + self.tables.dtc(self._code, self.temperature)
                             + self._draw(self._arrival_jitter))
        return Event("ref", self._t, vhi=int(self._v > self.tables.high_v), vlo=int(self._v < self.tables.low_v))

    def _start_cycle(self):
        """Latch the ratio for the cycle that opens now, with the ring's own noise."""
        frequency = max(self._ring_now()[0], 1.0)
        noise = 0.0
        if self.noise and self._ring_white > 0:
            density = self._ring_white * (frequency / self._ring_f0) ** 2
            noise = self._random.gauss(0.0, math.sqrt(density / 2 * self._ratio / frequency))
        self._target = self._ratio + noise
