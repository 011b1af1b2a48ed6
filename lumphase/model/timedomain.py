# =============================================================================
# timedomain.py : sampled time-domain run of the locked loop
# =============================================================================
"""The locked loop stepped once per reference cycle, many runs at once.

Each cycle k is integrated with the plant's equations (tables.py) over the
four segments between the pump's edges, so the phase error of every cycle
equals the plant's. The order of the edges at the PFD decides the segments:

    divider first     crossing, divider edge (dn on), reference (pair), reset
    reference first   [crossing], reference (up on), [crossing], divider (pair), reset

The ring is linearised about the start of each segment, f = f(v0) + Kvco
(v - v0), and the filter is solved exactly, so the crossing of the divider
count is found by Newton steps on a closed form. The modulator, LMS and
offset servo run through the array form of their bit-exact reference once per
divider edge, and the arbiter decides against its raw offset plus the shift
of the trim in force.
"""

import numpy as np
from scipy.signal import windows

from lumphase import logic_ref
from lumphase import modulator_ref as ref
from lumphase.model.tables import Tables

NEWTON_STEPS = 3
LAG_FLOOR = 1e-15
LAG_APART = 1e-3
SPUR_LOW_HZ = 10e3
SPUR_LEAST_SAMPLES = 256
_PHASE_ONE = 1 << ref.PHASE_BITS
_DROPPED = ref.PHASE_BITS + ref.GAIN_FRACTION_BITS
_MASK_16 = (1 << 16) - 1
_MASK_17 = (1 << 17) - 1


class RunError(ValueError):
    """Runs that cannot be set up as asked."""


def _column(value, runs, dtype=float):
    array = np.broadcast_to(np.asarray(value, dtype=dtype), (runs,)).copy()
    return array


# =============================================================================
# Modulator, array form of lumphase.modulator_ref
# =============================================================================
class Modulators:
    def __init__(self, nint, frac_num, frac_den, runs):
        self.nint = _column(nint, runs, np.int64)
        self.frac_num = _column(frac_num, runs, np.int64)
        self.frac_den = _column(frac_den, runs, np.int64)
        if np.any((self.nint < 8) | (self.nint > 31)):
            raise RunError("NINT must lie within the divider's 8 to 31")
        if np.any((self.frac_den < 1) | (self.frac_num < 0) | (self.frac_num >= self.frac_den)):
            raise RunError("the fraction must be proper with FRAC_DEN of 1 or more")
        constants = [ref.step_constants(int(num), int(den)) for num, den in zip(self.frac_num, self.frac_den)]
        self.whole = np.array([whole for whole, _ in constants], dtype=np.int64)
        self.rest = np.array([rest for _, rest in constants], dtype=np.int64)
        self.limit = (self.frac_den - self.rest) & _MASK_17
        self.integer = self.frac_num == 0
        self.carry = np.zeros(runs, dtype=np.int64)
        self.phase = np.zeros(runs, dtype=np.int64)
        self.part = np.zeros(runs, dtype=np.int64)
        self.error = np.zeros(runs, dtype=np.int64)
        self.code = np.zeros(runs, dtype=np.int64)

    @property
    def ratio(self):
        return self.nint + self.carry

    def residue(self):
        """Residue acc / FRAC_DEN held now, as a float."""
        value = (self.phase * self.frac_den + self.part) / (self.frac_den * float(_PHASE_ONE))
        return np.where(self.integer, 0.0, value)

    def clock(self, gain_word):
        """One clk_div edge on every run; returns (ratio, code)."""
        total = gain_word * (_PHASE_ONE - self.phase) + self.error
        self.code = np.minimum(total >> _DROPPED, ref.CODE_MAX)
        self.error = total & ((1 << _DROPPED) - 1)

        part_carry = (self.part >= self.limit).astype(np.int64)
        phase_sum = self.phase + self.whole + part_carry
        part = np.where(part_carry == 1, self.part - self.limit, self.part + self.rest) & _MASK_16
        carry = phase_sum >> ref.PHASE_BITS
        zero = np.zeros_like(carry)
        self.part = np.where(self.integer, zero, part)
        self.carry = np.where(self.integer, zero, carry)
        self.phase = np.where(self.integer, zero, phase_sum & _MASK_16)
        return self.ratio, self.code


# =============================================================================
# Whole clk_div domain, array form of lumphase.logic_ref.FractionalPath
# =============================================================================
def _wrap(value, bits):
    sign = 1 << (bits - 1)
    return ((value & ((1 << bits) - 1)) ^ sign) - sign


class FractionalPaths:
    """Accumulator, code, residue pipeline, regressor, gain tracker and offset servo of every run."""

    def __init__(self, nint, frac_num, frac_den, gain_word, mu, calibrating, runs,
                 shift=logic_ref.SHIFT_RESET, servo_running=False, trim=logic_ref.TRIM_RESET):
        self.modulator = Modulators(nint, frac_num, frac_den, runs)
        word = _column(gain_word, runs, np.int64)
        if np.any((word < 0) | (word >= 1 << ref.GAIN_BITS)):
            raise RunError("a gain word does not fit unsigned 8.4")
        self.mu = _column(mu, runs, np.int64)
        self.calibrating = _column(calibrating, runs, bool)
        self.servo_running = _column(servo_running, runs, bool)
        self.shift = _column(shift, runs, np.int64)
        self.target = _column(trim, runs, np.int64)
        if np.any((self.shift < 0) | (self.shift >= 1 << logic_ref.SHIFT_BITS)):
            raise RunError("a shift does not fit its 3 bits")
        if np.any((self.target < 0) | (self.target > logic_ref.TRIM_MAX)):
            raise RunError("a trim lies outside 0 to 127")
        self.shift_init = self.shift.copy()
        self.trim = self.target.copy()
        self.count = np.zeros(runs, dtype=np.int64)
        self.trim_end = np.zeros(runs, dtype=np.int64)
        self.trim_fail = np.zeros(runs, dtype=bool)
        self.accumulator = word << logic_ref.GAIN_WORD_SHIFT
        self.gain_init = word.copy()
        self.mu_init = self.mu.copy()
        self.loaded = np.zeros(runs, dtype=bool)
        self.reload_pending = np.zeros(runs, dtype=bool)
        self.end_count = np.zeros(runs, dtype=np.int64)
        self.cal_fail = np.zeros(runs, dtype=bool)
        self.theta = np.zeros(runs, dtype=np.int64)
        self.total = np.zeros(runs, dtype=np.int64)
        self.x = np.zeros(runs, dtype=np.int64)
        self.residue_code = np.zeros(runs, dtype=np.int64)
        self.residue_held = np.zeros(runs, dtype=np.int64)
        self.sign_held = np.zeros(runs, dtype=np.int64)

    @property
    def gain_word(self):
        return self.accumulator >> logic_ref.GAIN_WORD_SHIFT

    def reload(self, gain_word, mu=logic_ref.MU_RESET, shift=logic_ref.SHIFT_RESET):
        """New gain, mu and shift, taken at the next edge as after a commit in lock."""
        self.gain_init = _column(gain_word, self.accumulator.size, np.int64)
        self.mu_init = _column(mu, self.accumulator.size, np.int64)
        self.shift_init = _column(shift, self.accumulator.size, np.int64)
        self.reload_pending[:] = True

    def clock(self, sign):
        """One clk_div edge with the sign input as it stands; returns (ratio, code)."""
        modulator = self.modulator
        phase = modulator.phase.copy()
        x_held, sign_held = self.x, self.sign_held

        # an integer channel is coded with a gain of 0
        gain = np.where(self.loaded, self.gain_word, self.gain_init)
        ratio, code = modulator.clock(np.where(modulator.integer, 0, gain))

        # the first edge after reset or reload loads the gain and moves nothing
        load = ~self.loaded | self.reload_pending
        self.mu = np.where(load, self.mu_init, self.mu)
        moving = self.calibrating & ~modulator.integer & ~load
        step = x_held << (7 - self.mu)
        value = np.where(sign_held == 1, self.accumulator - step, self.accumulator + step)
        value = np.minimum(np.maximum(value, 0), logic_ref.GAIN_ACC_MAX)
        self.accumulator = np.where(moving, value, self.accumulator)
        self.accumulator = np.where(load, self.gain_init << logic_ref.GAIN_WORD_SHIFT, self.accumulator)
        whole = self.accumulator >> logic_ref.GAIN_ACC_FRACTION
        at_end = (whole == 0) | (whole == 255)
        self.end_count = np.where(moving & at_end, np.minimum(self.end_count + 1, logic_ref.END_CYCLES), 0)
        self.cal_fail |= self.end_count == logic_ref.END_CYCLES

        # servo on the same sign, stepping the next trim at +-2^S
        self.shift = np.where(load, self.shift_init, self.shift)
        servo = self.servo_running & ~load
        count = self.count + np.where(sign_held == 1, 1, -1)
        limit = np.left_shift(1, self.shift)
        up, down = count == limit, count == -limit
        target = np.where(up, np.minimum(self.target + 1, logic_ref.TRIM_MAX),
                          np.where(down, np.maximum(self.target - 1, 0), self.target))
        self.target = np.where(servo, target, self.target)
        self.count = np.where(servo, np.where(up | down, 0, count), np.where(load, 0, self.count))
        at_end = (self.target == 0) | (self.target == logic_ref.TRIM_MAX)
        self.trim_end = np.where(servo & at_end, np.minimum(self.trim_end + 1, logic_ref.END_CYCLES), 0)
        self.trim_fail |= self.trim_end == logic_ref.END_CYCLES
        self.loaded[:] = True
        self.reload_pending[:] = False

        # residue pipeline and regressor
        u = self.residue_held - (1 << (ref.PHASE_BITS - 1))
        x = _wrap(u - self.theta, logic_ref.REGRESSOR_X_BITS)
        self.total = _wrap(self.total + x, logic_ref.REGRESSOR_SUM_BITS)
        self.theta = _wrap(self.theta + (x >> logic_ref.REGRESSOR_KP_SHIFT)
                           + (self.total >> logic_ref.REGRESSOR_KI_SHIFT), logic_ref.REGRESSOR_THETA_BITS)
        self.x = x
        self.residue_held = self.residue_code
        self.residue_code = phase
        self.sign_held = np.asarray(sign, dtype=np.int64)

        # falling edge: the trim takes the next trim
        self.trim = self.target.copy()
        return ratio, code


def _select(target, source, chosen, runs):
    for name, value in source.items():
        if isinstance(value, np.ndarray) and value.shape[:1] == (runs,):
            setattr(target, name, value[chosen].copy())
        elif not hasattr(target, name) or getattr(target, name) is value:
            setattr(target, name, value)


# =============================================================================
# Runs
# =============================================================================
class Runs:
    """Locked loops on one parameter set, one per array element.

    Every argument may be a scalar or one value per run. shift is the
    reference's offset (seconds) added to edge k at k * Tref, and may be
    changed between cycles, as temperature may. offset is the arbiter's raw
    threshold from the pump's balance point with the trim at mid-code; servo
    runs the offset servo from the trim given, and calibrating runs LMS.
    """

    def __init__(self, params, nint, frac_num, frac_den, band, vctrl, gain_word, icp=1, offset=None,
                 temperature=None, shift=0.0, mu=logic_ref.MU_RESET, calibrating=False, runs=None,
                 noise=False, seed=1, servo=False, trim=logic_ref.TRIM_RESET):
        self.tables = Tables(params)
        tables = self.tables
        if runs is None:
            runs = max(np.size(value) for value in (nint, frac_num, frac_den, band, vctrl, gain_word, icp,
                                                    offset, temperature, shift))
        self.runs = runs
        self.path = FractionalPaths(nint, frac_num, frac_den, gain_word, mu, calibrating, runs,
                                    servo_running=servo, trim=trim)
        self.modulator = self.path.modulator
        self.band = _column(band, runs, np.int64)
        self.icp = _column(icp, runs, np.int64)
        self._one_icp = int(self.icp[0]) if np.all(self.icp == self.icp[0]) else None
        self.offset = _column(tables.arbiter_offset if offset is None else offset, runs)
        self.temperature = _column(tables.corner_temp if temperature is None else temperature, runs)
        self.shift = _column(shift, runs)
        self.period = tables.reference_period
        self.tvco = self.period / (self.modulator.nint + self.modulator.frac_num / self.modulator.frac_den)

        # filter, ring and divider at the start of cycle 1, with the modulator in reset
        self.t0 = np.zeros(runs)
        self.v = _column(vctrl, runs)
        self.vz = self.v.copy()
        self.ring_phase = np.zeros(runs)
        self.target = self.modulator.nint.astype(float)
        self.pending_ratio = self.modulator.nint.copy()
        self.code = np.zeros(runs, dtype=np.int64)
        self.residue = np.zeros(runs, dtype=np.int64)
        self.sign = np.zeros(runs, dtype=np.int64)
        self.cycles_done = np.zeros(runs, dtype=np.int64)
        self.cycle = 0
        self.alive = np.ones(runs, dtype=bool)

        self.noise = bool(noise)
        self._random = np.random.default_rng(seed)
        group = params["noise"]
        self._ring_white = float(group["ring_white_hz2"])
        self._ring_f0 = float(group["ring_f0_hz"])
        self._arrival_jitter = float(np.hypot(float(group["dtc_jitter_s"]), float(group["pfd_jitter_s"])))
        self._divider_jitter = float(group["divider_jitter_s"])
        reference_hz = float(params["reference"]["hz"])
        self._reference_jitter = (np.sqrt(10 ** (float(params["reference"]["noise_dbc_hz"]) / 10) * reference_hz)
                                  / (2 * np.pi * reference_hz))
        self._rows_key = None
        self._kept = None
        self._icp_groups = None

        # ring frequency, settled at the start
        self.lagged = tables.has_lag
        self.ring_freq = self.ring(self.v)[0].copy()
        self._ring_freq_work = self.ring_freq.copy()

    @classmethod
    def locked(cls, params, nint, frac_num, frac_den, band, vctrl, gain_word, error=0.0, **options):
        """Runs that start near lock: the modulator clocked twice ahead of cycle 1, and the
        reference placed so that the first pair shows about the given phase error."""
        runs = cls(params, nint, frac_num, frac_den, band, vctrl, gain_word, **options)
        calibrating = runs.path.calibrating.copy()
        servo = runs.path.servo_running.copy()
        runs.path.calibrating[:] = False
        runs.path.servo_running[:] = False
        first, _ = runs.path.clock(runs.sign)
        runs.target = first.astype(float)
        runs.residue = runs.modulator.phase.copy()
        runs.pending_ratio, runs.code = (array.copy() for array in runs.path.clock(runs.sign))
        runs.path.calibrating = calibrating
        runs.path.servo_running = servo
        frequency, _ = runs.ring(runs.v)
        delay = runs.tables.dtc_array(runs.code, runs.temperature)
        runs.shift = (runs.shift + runs.target / frequency + runs.tables.divider_delay
                      - runs.period - delay - error)
        return runs

    # -------------------------------------------------------------------------
    # Blocks
    # -------------------------------------------------------------------------
    def _draw(self, sigma):
        if not self.noise or sigma <= 0:
            return 0.0
        return self._random.normal(0.0, sigma, self.runs)

    def _rows(self):
        key = (self.temperature.tobytes(), self.band.tobytes())
        if key != self._rows_key:
            self._coefficients = self.tables.ring_rows(self.band, self.temperature)
            self._dtc_rows = None
            self._rows_key = key
        return self._coefficients

    def ring(self, v):
        return self.tables.ring_array(self._rows(), v)

    # The ring's frequency lags its settled value f(v) with the time constant
    # tau(v) of the parameter set. Over a segment the filter gives
    # f(v(t)) = a + b t + c exp(-t / ts) with the ring linearised at its start,
    # and the lagged frequency and its integral follow in closed form. The
    # segments of one cycle run in order from the cycle's start, so the lagged
    # frequency is carried in _ring_freq_work and committed with the cycle.
    def _ring_terms(self, v, vz, current):
        loop_filter = self.tables.filter
        frequency, gain = self.ring(v)
        total = loop_filter.c1 + loop_filter.c2
        settled = (v - vz) - current * loop_filter.r * loop_filter.c1 / total
        c = gain * loop_filter.c1 * settled / total
        return frequency - c, gain * current / total, c

    def _lagged(self, terms, span):
        """Lagged ring frequency at the end of span and the cycles gained over it."""
        a, b, c = terms
        series = self._series()
        tau = self._tau
        start = self._ring_freq_work
        rise = -np.expm1(-span / tau)
        rise_series = -np.expm1(-span / series)
        share = series / (series - tau)
        tau_rise = tau * rise
        rest = span - tau_rise
        weight = c * share
        frequency = start * (1 - rise) + a * rise + b * rest + weight * (rise - rise_series)
        gained = (start * tau * rise + a * rest + b * (span * span / 2 - tau * span + tau * tau * rise)
                  + weight * (series * rise_series - tau_rise))
        return frequency, gained

    def _terms(self, v, vz, current):
        """Lag and ring terms at the start of a segment, kept for a segment that starts from the same arrays."""
        kept = self._kept
        if kept is not None and kept[0] is v and kept[1] is vz and kept[2] is current:
            self._tau = kept[3]
            return kept[4]
        self._tau = self._lag_at(v)
        terms = self._ring_terms(v, vz, current)
        self._kept = (v, vz, current, self._tau, terms)
        return terms

    def _segment(self, v, vz, current, span):
        """Filter state at the end of a segment and the ring cycles gained over it."""
        if self.lagged:
            frequency, gained = self._lagged(self._terms(v, vz, current), span)
            self._ring_freq_work = frequency
            v1, vz1, _ = self.tables.filter.step_array(v, vz, current, span)
        else:
            frequency, gain = self.ring(v)
            v1, vz1, integral = self.tables.filter.step_array(v, vz, current, span)
            gained = frequency * span + gain * (integral - v * span)
        # the pump cannot drive the filter past its rails, as in the plant
        vdd = self.tables.vdd
        v1, vz1 = np.minimum(np.maximum(v1, 0.0), vdd), np.minimum(np.maximum(vz1, 0.0), vdd)
        return v1, vz1, gained

    def _crossing(self, v, vz, current, remaining):
        """Span after which the ring has gained remaining cycles under a constant current."""
        if self.lagged:
            terms = self._terms(v, vz, current)
            span = np.maximum(remaining, 0.0) / self._ring_freq_work
            for _ in range(NEWTON_STEPS):
                frequency, gained = self._lagged(terms, span)
                span = np.maximum(span - (gained - remaining) / frequency, 0.0)
            return span
        frequency, gain = self.ring(v)
        span = np.maximum(remaining, 0.0) / frequency
        for _ in range(NEWTON_STEPS):
            v1, _, integral = self.tables.filter.step_array(v, vz, current, span)
            error = frequency * span + gain * (integral - v * span) - remaining
            span = np.maximum(span - error / (frequency + gain * (v1 - v)), 0.0)
        return span

    def _series(self):
        loop_filter = self.tables.filter
        return loop_filter.r * loop_filter.c1 * loop_filter.c2 / (loop_filter.c1 + loop_filter.c2)

    def _lag_at(self, v):
        # a lag equal to the filter's series time constant would divide by zero
        series = self._series()
        tau = np.maximum(self.tables.lag(v), LAG_FLOOR)
        near = np.abs(tau - series) < LAG_APART * series
        return np.where(near, series * (1 - LAG_APART), tau)

    def _pump(self, v):
        if self._one_icp is not None:
            return (np.interp(v, self.tables.pump_vctrl, self.tables.pump_up[self._one_icp]),
                    np.interp(v, self.tables.pump_vctrl, self.tables.pump_down[self._one_icp]))
        if self._icp_groups is None or self._icp_groups[0] is not self.icp:
            self._icp_groups = (self.icp, [(code, self.icp == code) for code in np.unique(self.icp)])
        return self.tables.pump_array(self.icp, v, self._icp_groups[1])

    # -------------------------------------------------------------------------
    # One reference cycle
    # -------------------------------------------------------------------------
    def step(self):
        """Advance every run by one reference cycle and return what it saw."""
        tables = self.tables
        self.cycle += 1
        self._kept = None
        self._ring_freq_work = self.ring_freq.copy()
        t_ref = self.cycle * self.period + self.shift + self._draw(self._reference_jitter)
        t_arrive = t_ref + tables.dtc_array(self.code, self.temperature) + self._draw(self._arrival_jitter)
        zero = np.zeros(self.runs)

        # window comparators on the reference edge, pump off since the last reset
        v_ref, _, _ = tables.filter.step_array(self.v, self.vz, zero, np.maximum(t_ref - self.t0, 0.0))

        # crossing with the pump off, and the order of the edges at the PFD
        remaining = self.target - self.ring_phase
        crossing_off = self.t0 + self._crossing(self.v, self.vz, zero, remaining)
        divider_jitter = self._draw(self._divider_jitter)
        divider_first = crossing_off + tables.divider_delay + divider_jitter < t_arrive
        late = crossing_off > t_arrive

        # segment 1: pump off up to the crossing or the reference
        end1 = np.where(late, t_arrive, crossing_off)
        v1, vz1, gained = self._segment(self.v, self.vz, zero, end1 - self.t0)
        phase = self.ring_phase + gained
        phase = np.where(late, phase, phase - self.target)

        # segment 2: reference first and late crossing under up, otherwise off
        up1, _ = self._pump(v1)
        current2 = np.where(late, up1, 0.0)
        span_up = self._crossing(v1, vz1, current2, self.target - phase)
        crossing = np.where(late, end1 + span_up, crossing_off)
        t_divider = crossing + tables.divider_delay + divider_jitter
        end2 = np.where(divider_first, t_divider, np.where(late, crossing, t_arrive))
        v2, vz2, gained = self._segment(v1, vz1, current2, end2 - end1)
        phase = phase + gained
        phase = np.where(late, phase - self.target, phase)

        # segment 3: dn alone until the reference, or up alone until the divider
        up2, down2 = self._pump(v2)
        current3 = np.where(divider_first, -down2, up2)
        end3 = np.where(divider_first, t_arrive, t_divider)
        v3, vz3, gained = self._segment(v2, vz2, current3, end3 - end2)
        phase = phase + gained

        # segment 4: both on through the reset overlap; the arbiter decides with the trim in force
        up3, down3 = self._pump(v3)
        error = t_divider - t_arrive
        trim = self.path.trim.copy()
        sign = error > tables.balance(up3, down3) + self.offset + tables.trim_shift(trim)
        v4, vz4, gained = self._segment(v3, vz3, up3 - down3, np.full(self.runs, tables.reset))
        phase = phase + gained

        # divider edge: the divider latches its ratio, then the modulator steps
        cycles = self.target.copy()
        self.target = self.pending_ratio.astype(float) + self._ring_noise(v1)
        self.cycles_done += np.rint(cycles).astype(np.int64)
        served = self.residue
        self.residue = self.modulator.phase.copy()
        ratio, code = self.path.clock(self.sign)
        self.pending_ratio = ratio.copy()
        self.code = code.copy()
        self.sign = np.where(self.alive, sign, self.sign).astype(np.int64)

        # a slip leaves the edges unpaired, and the run is dropped from then on
        slipped = np.abs(error) > self.period / 2
        self.alive &= ~slipped & np.isfinite(v4)
        keep = self.alive
        self.t0 = np.where(keep, end3 + tables.reset, self.t0)
        self.v = np.where(keep, v4, self.v)
        self.vz = np.where(keep, vz4, self.vz)
        self.ring_phase = np.where(keep, phase, self.ring_phase)
        self.ring_freq = np.where(keep, self._ring_freq_work, self.ring_freq)
        return {"error": error, "sign": sign.astype(np.int64), "divider": t_divider, "reference": t_ref,
                "vctrl": v_ref, "cycles": self.cycles_done.copy(), "alive": keep.copy(),
                "gain_word": self.path.gain_word, "residue": served, "trim": trim,
                "trim_fail": self.path.trim_fail.copy()}

    def take(self, chosen):
        """New runs that continue the chosen ones (indices, repeats allowed)."""
        chosen = np.asarray(chosen, dtype=int)
        clone = object.__new__(Runs)
        clone.__dict__.update(self.__dict__)
        clone.runs = chosen.size
        _select(clone, self.__dict__, chosen, self.runs)
        clone.path = object.__new__(FractionalPaths)
        _select(clone.path, self.path.__dict__, chosen, self.runs)
        clone.path.modulator = object.__new__(Modulators)
        _select(clone.path.modulator, self.modulator.__dict__, chosen, self.runs)
        clone.modulator = clone.path.modulator
        clone._rows_key = None
        clone._one_icp = int(clone.icp[0]) if np.all(clone.icp == clone.icp[0]) else None
        return clone

    def _ring_noise(self, v):
        if not self.noise or self._ring_white <= 0:
            return 0.0
        frequency, _ = self.ring(v)
        density = self._ring_white * (frequency / self._ring_f0) ** 2
        return self._random.normal(0.0, 1.0, self.runs) * np.sqrt(density / 2 * self.pending_ratio / frequency)

    def output_error(self, record):
        """Time error of the ring's edge at each divider edge, against an ideal clock.

        The divider edge ends cycles_done VCO periods, so the ring is early
        or late by the divider edge less cycles_done times the ideal period.
        """
        return record["divider"] - record["cycles"] * self.tvco - self.tables.divider_delay


# =============================================================================
# Spurs and residue jitter of the ring's phase
# =============================================================================
def spur(output_error, output_hz, reference_hz, low_hz=SPUR_LOW_HZ):
    """Largest line of the ring's phase as (dBc, offset in Hz).

    output_error is the ring's time error sampled once per reference cycle.
    A line of peak A seconds is a phase line of 2 pi f_out A radians, whose
    sidebands lie at 20 log10(pi f_out A) dBc. The flat-top window reads a
    line's peak within 0.02 dB wherever it falls between bins.
    """
    samples = _samples(output_error)
    if not output_hz > 0 or not reference_hz > 0:
        raise RunError("the output and reference frequencies must be positive")
    index = np.arange(samples.size)
    samples = samples - np.polyval(np.polyfit(index, samples, 1), index)
    window = windows.flattop(samples.size, sym=False)
    amplitude = 2 * np.abs(np.fft.rfft(samples * window)) / window.sum()
    offset = np.fft.rfftfreq(samples.size, 1 / reference_hz)
    # leave out the window's main lobe around DC and any line below low_hz
    lowest = max(6, int(np.ceil(low_hz / offset[1])))
    if lowest >= offset.size - 1:
        raise RunError(f"{samples.size} samples are too few to resolve {low_hz:g} Hz")
    peak = lowest + int(np.argmax(amplitude[lowest:]))
    level = max(amplitude[peak], 1e-30)
    return 20 * np.log10(np.pi * output_hz * level), float(offset[peak])


def residue_jitter(output_error):
    """RMS of the ring's time error once its mean and drift are removed."""
    samples = _samples(output_error)
    index = np.arange(samples.size)
    return float(np.std(samples - np.polyval(np.polyfit(index, samples, 1), index)))


def _samples(values):
    try:
        samples = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise RunError(f"the time errors are not numeric: {error}") from None
    if samples.ndim != 1 or samples.size < SPUR_LEAST_SAMPLES:
        raise RunError(f"needs one row of {SPUR_LEAST_SAMPLES} time errors or more")
    if not np.all(np.isfinite(samples)):
        raise RunError("a time error is not finite")
    return samples


# =============================================================================
# Entry points for the loop bench
# =============================================================================
def step_response(params, nint, frac_num, frac_den, band, vctrl, gain_word, step_s, cycles=15, icp=1,
                  settle=600, temperature=None):
    """Phase error of each reference cycle from a reference phase step on, less the locked error.

    The loop runs settle cycles from vctrl with the gain word held, the
    reference is then made later by step_s, and each cycle's phase error
    (divider less delayed reference, as lumphase.loop_measure defines it) is
    taken relative to the mean locked error of its residue over the last
    whole fraction periods before the step.
    """
    if cycles < 1 or settle < 4 * frac_den:
        raise RunError("needs one cycle or more, and a settling run of four fraction periods or more")
    runs = Runs.locked(params, nint, frac_num, frac_den, band, vctrl, gain_word, icp=icp,
                       temperature=temperature)
    locked = [runs.step() for _ in range(settle)]
    periods = max(1, min(settle // frac_den // 2, 200 // frac_den + 1))
    tail = locked[-periods * frac_den:]
    levels = {}
    for record in tail:
        levels.setdefault(int(record["residue"][0]), []).append(float(record["error"][0]))
    runs.shift = runs.shift + step_s
    deviation = []
    for _ in range(cycles):
        record = runs.step()
        if not record["alive"][0]:
            raise RunError("the loop slipped a cycle after the step")
        deviation.append(float(record["error"][0]) - float(np.mean(levels[int(record["residue"][0])])))
    return np.array(deviation)


def converged_gain_word(params, nint, frac_num, frac_den, band=None, icp=None, offset=None, temperature=None,
                        start_word=None, cycles=16384, average=2048):
    """Gain word that LMS settles on at the parameter set's corner for one channel.

    Band and pump code default to the logic's own choice, the start to the
    ideal gain Tvco / LSB. The word is the rounded mean over the last
    average cycles, since LMS dithers it by a step or two.
    """
    from lumphase.model import operating

    tables = Tables(params)
    temperature = tables.corner_temp if temperature is None else temperature
    ratio = operating.channel_ratio(nint, frac_num, frac_den)
    if frac_num == 0:
        raise RunError("LMS is frozen in integer mode, so there is no converged gain")
    band = operating.band_for(tables, ratio, temperature) if band is None else band
    icp = operating.pump_for(tables, band, ratio, temperature) if icp is None else icp
    vctrl = operating.vctrl_for(tables, band, ratio / tables.reference_period, temperature, window=False)
    if vctrl is None:
        raise RunError(f"band {band} does not reach {ratio / tables.reference_period / 1e6:.3f} MHz")
    start = operating.ideal_word(tables, ratio, temperature) if start_word is None else start_word
    runs = Runs.locked(params, nint, frac_num, frac_den, band, vctrl, start, icp=icp, offset=offset,
                       temperature=temperature, calibrating=True)
    words = []
    for cycle in range(cycles):
        record = runs.step()
        if cycle >= cycles - average:
            words.append(int(record["gain_word"][0]))
    if not record["alive"][0]:
        raise RunError("the loop lost lock while LMS converged")
    return int(round(float(np.mean(words))))
