# =============================================================================
# logic_ref.py : bit-exact references of the control logic
# =============================================================================
"""Python references of the band search, the pump-code rule, the LMS and the offset servo.

Each function and class below computes exactly what rtl/ computes, so that
the model can run the loop with the logic's own arithmetic. The signatures
are fixed:

    band_search(count) -> band
    band_search_trials(count) -> (band, [(band, count), ...])
    pump_code(count_low, count_high) -> icp
    Regressor().step(phase) -> x
    GainTracker(gain_word, mu).update(x, sign) -> gain_word
    OffsetServo(shift).update(sign) -> next trim
    FractionalPath(nint, frac_num, frac_den, gain_word, mu).clock(sign) -> (ratio, code)
    FractionalPath(...).reload(gain_word, mu)
    FractionalPath(...).write_trim(trim)

FractionalPath is the whole clk_div domain (accumulator, code, residue
pipeline, regressor, gain tracker and offset servo) and is the one to step
once per cycle of clk_div.
"""

from lumphase.modulator_ref import GAIN_BITS, PHASE_BITS, Modulator

# -----------------------------------------------------------------------------
# Band search and pump code
# -----------------------------------------------------------------------------
BANDS = 16
COUNT_CYCLES = 256
BAND_TARGET = COUNT_CYCLES

# Pump code from the count difference between the two ladder taps. A
# difference below PUMP_LIMITS[0] selects icp 3, below PUMP_LIMITS[1] icp 2,
# below PUMP_LIMITS[2] icp 1, and anything else icp 0.
PUMP_LIMITS = (17, 24, 41)

# -----------------------------------------------------------------------------
# Regressor and gain tracker
# -----------------------------------------------------------------------------
REGRESSOR_KP_SHIFT = 2
REGRESSOR_KI_SHIFT = 6
REGRESSOR_X_BITS = 19
REGRESSOR_THETA_BITS = 18
REGRESSOR_SUM_BITS = 20

GAIN_ACC_FRACTION = 25
GAIN_ACC_BITS = 8 + GAIN_ACC_FRACTION
GAIN_ACC_MAX = (1 << GAIN_ACC_BITS) - 1
GAIN_WORD_SHIFT = GAIN_ACC_BITS - GAIN_BITS
MU_BITS = 3
MU_RESET = 2
END_CYCLES = 4096

# -----------------------------------------------------------------------------
# Offset servo
# -----------------------------------------------------------------------------
TRIM_BITS = 7
TRIM_MAX = (1 << TRIM_BITS) - 1
TRIM_RESET = 64
SHIFT_BITS = 3
SHIFT_RESET = 6
OFFSET_CYCLES = 4096          # calibrate state, servo alone, in reference cycles

_HALF = 1 << (PHASE_BITS - 1)


def _integer(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an int, not {type(value).__name__}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low} to {high}")
    return value


def _wrap(value, bits):
    """Two's-complement wrap, as a register of that width holds it."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def band_search_trials(count):
    """Band chosen from count(band), with every band counted in order.

    count(band) is the number of divider cycles in COUNT_CYCLES reference
    cycles with vctrl at the lower ladder tap. A count above the target means
    the ring is still fast, so the trial bit (more bank capacitance) is kept.
    After four trials the last trial and its neighbour on the other side of
    the target are compared, and the one nearer to the target is chosen (the
    faster band on a tie). A last trial of 15 that is still fast needs no
    fifth count.
    """
    trials = []

    def measure(band):
        value = _integer(f"count({band})", count(band), 0, 1023)
        trials.append((band, value))
        return value

    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        last_count = measure(trial)
        if last_count > BAND_TARGET:
            band = trial

    last = band | 1
    if last_count > BAND_TARGET:
        if last == BANDS - 1:
            return last, trials
        fast, slow = last, last + 1
        fast_count, slow_count = last_count, measure(slow)
    else:
        fast, slow = last - 1, last
        fast_count, slow_count = measure(fast), last_count

    if abs(slow_count - BAND_TARGET) < abs(fast_count - BAND_TARGET):
        return slow, trials
    return fast, trials


def band_search(count):
    """The band that the logic's search picks, from count(band) (see band_search_trials)."""
    return band_search_trials(count)[0]


def pump_code(count_low, count_high):
    """icp[1:0] from the counts at the lower and upper ladder taps on one band.

    The difference is proportional to Kvco/N, and the loop bandwidth to
    (icp + 1) times it, so a smaller difference selects more current.
    """
    low = _integer("count_low", count_low, 0, 1023)
    high = _integer("count_high", count_high, 0, 1023)
    difference = high - low
    for code, limit in zip((3, 2, 1), PUMP_LIMITS):
        if difference < limit:
            return code
    return 0


# -----------------------------------------------------------------------------
# Regressor
# -----------------------------------------------------------------------------
class Regressor:
    """Residue through a fixed model of the loop's error transfer.

    The model is a sampled type-2 loop with a proportional gain of 1/4 and an
    integral gain of 1/64 per reference cycle. Its error output x has a double
    zero at DC, so the mean residue needs no separate estimate, and its exact
    integrator makes the mean of x zero over every periodic pattern.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.theta = 0
        self.total = 0
        self.x = 0

    def step(self, phase):
        """Take one 16-bit residue phase and return x, in units of 2^-16 of a period."""
        _integer("phase", phase, 0, (1 << PHASE_BITS) - 1)
        u = phase - _HALF
        x = _wrap(u - self.theta, REGRESSOR_X_BITS)
        total = _wrap(self.total + x, REGRESSOR_SUM_BITS)
        theta = self.theta + (x >> REGRESSOR_KP_SHIFT) + (total >> REGRESSOR_KI_SHIFT)
        self.theta = _wrap(theta, REGRESSOR_THETA_BITS)
        self.total = total
        self.x = x
        return x


# -----------------------------------------------------------------------------
# Gain tracker
# -----------------------------------------------------------------------------
class GainTracker:
    """DTC gain G <- G - mu * sign * x, held between 0 and its top.

    The accumulator holds G with GAIN_ACC_FRACTION fraction bits, and x moves
    it by x * 2^-(16 + mu + 2) codes. A gain within one code of either end
    (integer part 0 or 255) for END_CYCLES updates in a row sets cal_fail
    until the next reset. The end is a band of one code rather than the
    clamp itself, because the updates dither the held gain off the clamp.
    """

    def __init__(self, gain_word, mu=MU_RESET):
        self.mu = _integer("mu", mu, 0, (1 << MU_BITS) - 1)
        self.load(gain_word)
        self.cal_fail = False

    def load(self, gain_word):
        _integer("gain_word", gain_word, 0, (1 << GAIN_BITS) - 1)
        self.accumulator = gain_word << GAIN_WORD_SHIFT
        self.end_count = 0

    @property
    def gain_word(self):
        return self.accumulator >> GAIN_WORD_SHIFT

    def update(self, x, sign):
        """One update with the regressor x and the sign bit (1 when the reference leads)."""
        _integer("sign", sign, 0, 1)
        step = x << (7 - self.mu)
        value = self.accumulator - step if sign else self.accumulator + step
        self.accumulator = min(max(value, 0), GAIN_ACC_MAX)

        if self.accumulator >> GAIN_ACC_FRACTION in (0, 255):
            self.end_count = min(self.end_count + 1, END_CYCLES)
        else:
            self.end_count = 0
        if self.end_count == END_CYCLES:
            self.cal_fail = True
        return self.gain_word

    def idle(self):
        """A divider edge without an update: the end count starts again."""
        self.end_count = 0


# -----------------------------------------------------------------------------
# Offset servo
# -----------------------------------------------------------------------------
class OffsetServo:
    """Arbiter trim from sign counted up and down.

    Each running edge adds +1 to a count for sign = 1 and -1 for sign = 0.
    When the count reaches +2^shift the next trim is one code up, at
    -2^shift one code down, held between 0 and TRIM_MAX, and the count
    clears. target is the next trim, taken on a rising edge of clk_div, and
    trim follows it on the falling edge (fall()). A next trim of 0 or
    TRIM_MAX for END_CYCLES running edges in a row sets trim_fail until reset
    or a write.
    """

    def __init__(self, shift=SHIFT_RESET):
        self.shift = _integer("shift", shift, 0, (1 << SHIFT_BITS) - 1)
        self.target = TRIM_RESET
        self.trim = TRIM_RESET
        self.count = 0
        self.end_count = 0
        self.trim_fail = False

    def update(self, sign):
        """One running edge with the sign bit (1 when the reference leads); returns the next trim."""
        _integer("sign", sign, 0, 1)
        count = self.count + (1 if sign else -1)
        if count == 1 << self.shift:
            self.target, self.count = min(self.target + 1, TRIM_MAX), 0
        elif count == -(1 << self.shift):
            self.target, self.count = max(self.target - 1, 0), 0
        else:
            self.count = count

        if self.target in (0, TRIM_MAX):
            self.end_count = min(self.end_count + 1, END_CYCLES)
        else:
            self.end_count = 0
        if self.end_count == END_CYCLES:
            self.trim_fail = True
        return self.target

    def idle(self):
        """A rising edge with the servo stopped: the end count starts again."""
        self.end_count = 0

    def load(self, shift):
        """A rising edge that loads the shift and clears the count."""
        self.shift = _integer("shift", shift, 0, (1 << SHIFT_BITS) - 1)
        self.count = 0
        self.end_count = 0

    def write(self, trim):
        """A rising edge that takes a written trim, which also clears trim_fail."""
        self.target = _integer("trim", trim, 0, TRIM_MAX)
        self.count = 0
        self.end_count = 0
        self.trim_fail = False

    def fall(self):
        """The falling edge: the trim output takes the next trim."""
        self.trim = self.target
        return self.trim


# -----------------------------------------------------------------------------
# Whole clk_div domain
# -----------------------------------------------------------------------------
class FractionalPath:
    """Accumulator, DTC code, residue pipeline, regressor, gain tracker and servo.

    clock(sign) applies one rising edge of clk_div, with sign the value on
    the sign input at that edge, and the falling edge after it, and returns
    the ratio and code shown after them. The residue of the code registered
    at edge m is filtered at edge m + 2 together with the sign sampled
    there, and the gain and the servo's count move at edge m + 3, which
    pairs sign(k) with r(k) as the PFD produced them. The code at each edge
    uses the gain held before that edge. The trim takes the servo's next
    trim on the falling edge, so trim after clock() is the one in force at
    the next decision.

    The first edge after reset loads the gain, mu and shift and moves
    nothing, as does the edge after reload(). calibrating and
    servo_running are the synchronised enables of LMS and the servo. The
    gain moves only while calibrating is set and FRAC_NUM is not 0, and an
    integer channel (FRAC_NUM = 0) is coded with a gain of 0. The servo is
    not reset with the path: it keeps its trim through reload() and is set
    only by write_trim().
    """

    def __init__(self, nint, frac_num, frac_den, gain_word, mu=MU_RESET, calibrating=False,
                 shift=SHIFT_RESET, servo_running=False):
        self.modulator = Modulator(nint, frac_num, frac_den, gain_word)
        self.tracker = GainTracker(gain_word, mu)
        self.regressor = Regressor()
        self.servo = OffsetServo(shift)
        self.calibrating = calibrating
        self.servo_running = servo_running
        self.gain_init = gain_word
        self.mu_init = mu
        self.shift_init = self.servo.shift
        self.loaded = False
        self.reload_pending = False
        self.trim_pending = None
        self.residue_code = 0
        self.residue_held = 0
        self.sign_held = 0

    @property
    def gain_word(self):
        return self.tracker.gain_word

    @property
    def cal_fail(self):
        return self.tracker.cal_fail

    @property
    def trim(self):
        return self.servo.trim

    @property
    def trim_fail(self):
        return self.servo.trim_fail

    @property
    def ratio(self):
        return self.modulator.ratio

    @property
    def code(self):
        return self.modulator.code

    def reload(self, gain_word, mu=MU_RESET, shift=SHIFT_RESET):
        """New gain, mu and shift, taken at the next edge as after a commit in lock."""
        _integer("gain_word", gain_word, 0, (1 << GAIN_BITS) - 1)
        self.gain_init = gain_word
        self.mu_init = _integer("mu", mu, 0, (1 << MU_BITS) - 1)
        self.shift_init = _integer("shift", shift, 0, (1 << SHIFT_BITS) - 1)
        self.reload_pending = True

    def write_trim(self, trim):
        """A trim written through the register, taken at the next edge."""
        self.trim_pending = _integer("trim", trim, 0, TRIM_MAX)

    def clock(self, sign):
        _integer("sign", sign, 0, 1)

        # registers as they stand before the edge
        phase = self.modulator.phase
        residue_code = self.residue_code
        residue_held = self.residue_held
        x_held = self.regressor.x
        sign_held = self.sign_held
        load = not self.loaded or self.reload_pending

        # modulator with the gain held now, or 0 on an integer channel
        if self.modulator.integer_mode:
            self.modulator.dtc_gain = 0
        else:
            self.modulator.dtc_gain = self.tracker.gain_word if self.loaded else self.gain_init
        self.modulator.clock()

        # gain load, or update from the pair registered at the previous edge
        if load:
            self.tracker.load(self.gain_init)
            self.tracker.mu = self.mu_init
        elif self.calibrating and not self.modulator.integer_mode:
            self.tracker.update(x_held, sign_held)
        else:
            self.tracker.idle()

        # servo on the same sign; a write comes before a load
        if load:
            self.servo.shift = self.shift_init
        if self.trim_pending is not None:
            self.servo.write(self.trim_pending)
            self.trim_pending = None
        elif load:
            self.servo.load(self.shift_init)
        elif self.servo_running:
            self.servo.update(sign_held)
        else:
            self.servo.idle()
        self.loaded = True
        self.reload_pending = False

        # residue pipeline, regressor and sign sample
        self.regressor.step(residue_held)
        self.residue_held = residue_code
        self.residue_code = phase
        self.sign_held = sign

        self.servo.fall()
        return self.modulator.ratio, self.modulator.code
