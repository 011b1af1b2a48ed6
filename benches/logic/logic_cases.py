# =============================================================================
# logic_cases.py : cases of the logic bench
# =============================================================================
import copy
import json
import os
import time
import traceback
from pathlib import Path

import cocotb
from cocotb.utils import get_sim_time

from harness import (LOCK, CAL_EN, CAL_FAIL, COMMIT, CTRL, DTC_GAIN, ENABLE, FRAC_DEN,
                     FRAC_NUM, GAIN, IRQ_ALL, LOCK_CFG, LOCKED_STATE, LOST, NINT, PUMP_STATE, REFUSED,
                     RESET_CONTROL, RETRAIN, SEARCH_STATE, STATES, STATUS, TRIM, TRIM_FAIL, TRIM_MANUAL,
                     BenchFailure, Loop)
from lumphase import logic_ref
from lumphase.logic_checks import replay_search, residue_spread, snapshot
from lumphase.model import operating
from lumphase.model import params as model_params
from lumphase.modulator_ref import gain_word

ROOT = Path(__file__).resolve().parents[2]
CASES_DIR = ROOT / "tests" / "cases"
RUN = ENABLE | CAL_EN | IRQ_ALL

# -----------------------------------------------------------------------------
# Channels and limits
# -----------------------------------------------------------------------------
CH_500 = (10, 0, 1)
CH_533 = (10, 2, 3)
CH_549 = (10, 49, 50)
CH_667 = (13, 1, 3)
CH_701 = (14, 1, 50)
CH_800 = (16, 0, 1)

LOCK_LIMIT = 40000            # reference cycles from enable to lock
RELOCK_LIMIT = 30000          # reference cycles from a restart to lock
SETTLE_AFTER_LOCK = 2048      # reference cycles in lock before the gain is judged
GAIN_TOLERANCE_PCT = 1.0
SLIP_LIMIT = 8                # synchroniser, detector, sequencer and status register
ALARM_CYCLES = 64
FF_COLD_ARBITER_S = 2.2e-12   # ff_n40C_1v89, design review V9
STATIC_OFFSET_S = 30e-12      # far outside the error's spread in lock
SERVO_SIGMAS = 3              # raw arbiter offset at its mean plus and minus 3 sigma
RESIDUAL_STEPS = 2            # trim steps of threshold left after the servo, dither included
BEYOND_RANGE_S = 24e-12       # raw offset past the end of the trim's range


# -----------------------------------------------------------------------------
# Parameter sets
# -----------------------------------------------------------------------------
def load_set(corner):
    """The fitted set of a corner where one exists, else None."""
    path = CASES_DIR / f"model_{corner}.json"
    return model_params.load(path) if path.is_file() else None


def nominal():
    return model_params.load(CASES_DIR / "model_nominal.json"), "nominal set"


def ss_hot():
    """ss_125C_1v71 ring: the fitted set, or the nominal set scaled to the ring's figures."""
    fitted = load_set("ss_125C_1v71")
    if fitted is not None:
        return fitted, "fitted ss_125C_1v71 set"
    params, _ = nominal()
    derived = copy.deepcopy(params)
    # band 0 at 1.2 V runs 924.7 MHz at ss 125 C against 1245 MHz at typical
    scale = 924.7 / 1245.0
    derived["ring"]["freq_hz"] = [[[value * scale for value in row] for row in band]
                                  for band in params["ring"]["freq_hz"]]
    ratio = 1.71 / 1.8
    for key in ("low_v", "high_v", "preset_v", "preset_hi_v"):
        derived["window"][key] = params["window"][key] * ratio
    derived["corner"] = {"name": "ss_125C_1v71", "process": "ss", "vdd": 1.71, "temp": 125.0}
    derived["ring"]["temps"] = [value + 98.0 for value in params["ring"]["temps"]]
    return model_params.check(derived), ("nominal set with the ring scaled by 0.743 to the ss_125C_1v71 "
                                         "tuning figure and the taps and thresholds by 1.71/1.8")


def ff_cold():
    """Parameter set and arbiter offset for the ff_n40C_1v89 LMS cases."""
    fitted = load_set("ff_n40C_1v89")
    if fitted is not None:
        return fitted, abs(float(fitted["arbiter"]["offset_s"])), "fitted ff_n40C_1v89 set"
    params, _ = nominal()
    return params, FF_COLD_ARBITER_S, "nominal set"


def short_dtc():
    """The nominal set with a DTC whose span is 0.6 of typical."""
    params, _ = nominal()
    derived = copy.deepcopy(params)
    derived["dtc"]["delay_s"] = [[row[0] + 0.6 * (value - row[0]) for value in row]
                                 for row in params["dtc"]["delay_s"]]
    return model_params.check(derived), "nominal set with the DTC span scaled by 0.6"


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def ratio_of(channel):
    nint, num, den = channel
    return nint + num / den


def mhz(channel):
    return 50 * ratio_of(channel)


def ideal_gain(loop, channel):
    return operating.ideal_gain(loop.plant.tables, ratio_of(channel), loop.plant.temperature)


def gain_error_pct(loop, channel):
    return (loop.gain_codes / ideal_gain(loop, channel) - 1) * 100


class Watch:
    """Per-event records that the cases judge: trials, states, flags and phase errors."""

    def __init__(self):
        self.trials = []
        self.states = []
        self.lock_drops = 0
        self.errors = None
        self.code_residue = None
        self.divider_log = None
        self.extra = None

    def __call__(self, loop, event):
        if event.kind == "ref":
            state = loop.state
            if not self.states or self.states[-1][1] != state:
                self.states.append((loop.references, state))
            if state in (SEARCH_STATE, PUMP_STATE):
                word = int(loop.dut.search.value)
                if word >> 13:
                    self.trials.append((state, loop.fields["band"], loop.fields["preset_hi"], word & 0x3FF))
            if self.errors is not None:
                self.code_residue = loop.residue
        elif event.kind == "sign" and self.errors is not None and self.code_residue is not None:
            self.errors.setdefault(self.code_residue, []).append(loop.plant.phase_error_s)
        elif event.kind == "div" and self.divider_log is not None:
            word = int(loop.dut.divider.value)
            self.divider_log.append((word >> 8 & 0x1F, word & 0xFF))
        if self.extra is not None:
            self.extra(loop, event)

    def visited(self, state, since=0):
        return any(seen == state and cycle >= since for cycle, seen in self.states)

    def search_from(self, since_index=0):
        """Band-search trials and pump counts recorded from since_index on."""
        trials = [(band, count) for state, band, _, count in self.trials[since_index:] if state == SEARCH_STATE]
        pump = {hi: count for state, _, hi, count in self.trials[since_index:] if state == PUMP_STATE}
        return trials, pump


def check_search(loop, watch, channel, since_index=0):
    """RTL band and pump code against logic_ref on the RTL's counts and on the model's."""
    trials, pump = watch.search_from(since_index)
    if not trials:
        return False, "no band search seen"
    reference_band, reference_trials = replay_search(trials)
    band = loop.fields["band"]
    same_decision = reference_trials == trials and reference_band == band
    counts = dict(trials)
    tables = loop.plant.tables
    model_counts = {trial: operating.count(tables, trial, tables.preset_v, ratio_of(channel),
                                           loop.plant.temperature) for trial, _ in trials}
    worst_count = max(abs(counts[trial] - model_counts[trial]) for trial, _ in trials)
    model_band = operating.band_for(tables, ratio_of(channel), loop.plant.temperature)
    ok = same_decision and worst_count <= 1 and model_band == band
    text = f"band {band} (logic_ref {reference_band}, model {model_band}, counts within {worst_count} of the model)"
    if len(pump) == 2:
        icp = logic_ref.pump_code(pump[0], pump[1])
        ok = ok and icp == loop.fields["icp"]
        text += f", icp {loop.fields['icp']} from counts {pump[0]} and {pump[1]} (logic_ref {icp})"
    return ok, text


def residue_spread_lsb(loop, watch):
    return residue_spread(watch.errors, loop.plant.tables.lsb(loop.plant.temperature))


async def power_up(loop, channel, gain=None, control=RUN, lock_cfg=None):
    nint, num, den = channel
    await loop.reset()
    await loop.write(NINT, nint)
    await loop.write(FRAC_NUM, num)
    await loop.write(FRAC_DEN, den)
    await loop.write(DTC_GAIN, gain_word(gain if gain is not None else 122.375))
    if lock_cfg is not None:
        await loop.write(LOCK_CFG, lock_cfg)
    await loop.write(CTRL, control | COMMIT)


async def commit(loop, channel, gain, control=RUN):
    nint, num, den = channel
    await loop.write(NINT, nint)
    await loop.write(FRAC_NUM, num)
    await loop.write(FRAC_DEN, den)
    await loop.write(DTC_GAIN, gain_word(gain))
    await loop.write(CTRL, control | COMMIT)


async def lock_up(dut, now, channel, params, gain=None, control=RUN, seed=1, lock_cfg=None, temperature=None):
    """A fresh loop taken from power-up to lock, or BenchFailure."""
    loop = Loop(dut, params, seed=seed, now_ps=now, temperature=temperature)
    watch = Watch()
    loop.watch = watch
    if gain is None:
        gain = operating.ideal_gain(loop.plant.tables, ratio_of(channel), loop.plant.temperature)
    await power_up(loop, channel, gain, control, lock_cfg)
    if not await loop.run(LOCK_LIMIT, until=lambda loop: loop.locked):
        raise BenchFailure(f"no lock at {mhz(channel):.2f} MHz within {LOCK_LIMIT} cycles "
                           f"(state {STATES[loop.state]})")
    return loop, watch


async def relock(loop, since):
    """Reference cycles from since to lock, once lock has dropped."""
    if loop.locked and not await loop.run(200, until=lambda loop: not loop.locked):
        raise BenchFailure("lock did not drop")
    if not await loop.run(RELOCK_LIMIT, until=lambda loop: loop.locked):
        raise BenchFailure(f"no relock within {RELOCK_LIMIT} cycles (state {STATES[loop.state]})")
    return loop.references - since


def frequency_error_pct(loop, channel):
    return (loop.plant.frequency / (mhz(channel) * 1e6) - 1) * 100


# -----------------------------------------------------------------------------
# 1, 2: power-up to lock
# -----------------------------------------------------------------------------
async def lock_case(dut, now, channel, lock_cfg=None, gain_start=None):
    params, source = nominal()
    loop, watch = await lock_up(dut, now, channel, params, gain=gain_start, lock_cfg=lock_cfg)
    lock_cycles = loop.references
    searched, search_text = check_search(loop, watch, channel)
    watch.errors = {}
    await loop.run(SETTLE_AFTER_LOCK)
    held = loop.locked and loop.state == LOCKED_STATE
    error = gain_error_pct(loop, channel)
    spread = residue_spread_lsb(loop, watch)
    ok = held and searched and abs(error) < GAIN_TOLERANCE_PCT and spread < 1
    return ok, (f"{mhz(channel):.2f} MHz, {source}: lock after {lock_cycles} cycles, held {int(held)}, "
                f"{search_text}, "
                f"gain error {error:+.2f} % after {SETTLE_AFTER_LOCK} more cycles, "
                f"residue error spread {spread:.2f} LSB")


async def case_lock_667(dut, now):
    return await lock_case(dut, now, CH_667, gain_start=122.375)


async def case_lock_533(dut, now):
    return await lock_case(dut, now, CH_533, lock_cfg=2)


async def case_lock_701(dut, now):
    return await lock_case(dut, now, CH_701)


# -----------------------------------------------------------------------------
# 3: integer mode under a static sign offset
# -----------------------------------------------------------------------------
def residual_s(loop, trims):
    """Arbiter threshold from the pump's balance point, averaged over the trims seen."""
    shifts = [float(loop.plant.tables.trim_shift(trim)) for trim in trims]
    return loop.plant.offset + sum(shifts) / len(shifts)


async def integer_case(dut, now, channel):
    params, source = nominal()
    loop, watch = await lock_up(dut, now, channel, params)
    searched, search_text = check_search(loop, watch, channel)
    loop.plant.arbiter_offset_s = STATIC_OFFSET_S
    word = loop.gain_word
    drops, codes, trims = [], set(), []

    def record(loop, event):
        if not loop.locked:
            drops.append(loop.references)
        if event.kind == "div":
            codes.add(loop.plant.code)
        elif event.kind == "ref" and loop.references % 16 == 0:
            trims.append(loop.trim)
    watch.extra = record
    await loop.run(20000)
    status = await loop.read(STATUS)
    residual = residual_s(loop, trims[-256:])
    step = loop.plant.tables.trim_step
    ok = (searched and loop.gain_word == word and not status & CAL_FAIL and not drops and codes == {0}
          and abs(residual) < RESIDUAL_STEPS * step and not status & TRIM_FAIL)
    return ok, (f"{mhz(channel):.0f} MHz, {source}: {search_text}; sign threshold moved by "
                f"{STATIC_OFFSET_S * 1e12:.0f} ps for 20000 cycles: gain word {word} -> {loop.gain_word}, "
                f"cal_fail {int(bool(status & CAL_FAIL))}, lock dropped on {len(drops)} cycles, DTC codes "
                f"{sorted(codes)}, trim {loop.trim} leaving {residual * 1e12:+.1f} ps of threshold "
                f"(limit {RESIDUAL_STEPS * step * 1e12:.1f} ps), trim_fail {int(bool(status & TRIM_FAIL))}")


async def case_integer_500(dut, now):
    return await integer_case(dut, now, CH_500)


async def case_integer_800(dut, now):
    return await integer_case(dut, now, CH_800)


# -----------------------------------------------------------------------------
# 4: LMS from 20 % off, arbiter offset both ways
# -----------------------------------------------------------------------------
def lms_case(channel, start, side):
    async def case(dut, now):
        params, offset, source = ff_cold()
        offset *= side
        loop = Loop(dut, params, now_ps=now)
        loop.watch = Watch()
        loop.plant.arbiter_offset_s = offset
        truth = ideal_gain(loop, channel)
        await power_up(loop, channel, truth * (1 + start))
        if not await loop.run(LOCK_LIMIT, until=lambda loop: loop.locked):
            raise BenchFailure(f"no lock (state {STATES[loop.state]})")
        await loop.run(SETTLE_AFTER_LOCK)
        error = gain_error_pct(loop, channel)
        ok = abs(error) < GAIN_TOLERANCE_PCT
        return ok, (f"{mhz(channel):.2f} MHz, {source} with the ff_n40C_1v89 arbiter offset taken as "
                    f"{offset * 1e12:+.1f} ps: gain from {start * 100:+.0f} % to {error:+.2f} % of "
                    f"{truth:.2f} codes, {loop.references} cycles from enable")
    return case


# -----------------------------------------------------------------------------
# 4b: offset servo from the raw offset at mean +-3 sigma, LMS beside it
# -----------------------------------------------------------------------------
def servo_case(corner, channel, side, start):
    async def case(dut, now):
        params = load_set(corner)
        if params is None:
            raise BenchFailure(f"no fitted {corner} set in {CASES_DIR}")
        tables_mean, sigma = float(params["arbiter"]["offset_s"]), float(params["arbiter"]["sigma_s"])
        offset = tables_mean + side * SERVO_SIGMAS * sigma
        loop = Loop(dut, params, now_ps=now)
        watch = Watch()
        loop.watch = watch
        loop.plant.arbiter_offset_s = offset
        truth = ideal_gain(loop, channel)
        await power_up(loop, channel, truth * (1 + start))
        if not await loop.run(LOCK_LIMIT, until=lambda loop: loop.locked):
            raise BenchFailure(f"no lock (state {STATES[loop.state]})")
        lock_cycles = loop.references
        trims, drops = [], []

        def record(loop, event):
            if event.kind == "ref":
                trims.append(loop.trim)
                if not loop.locked:
                    drops.append(loop.references)
        watch.extra = record
        watch.errors = {}
        await loop.run(SETTLE_AFTER_LOCK)
        status = await loop.read(STATUS)
        error = gain_error_pct(loop, channel)
        spread = residue_spread_lsb(loop, watch)
        residual = residual_s(loop, trims[-1024:])
        step = loop.plant.tables.trim_step
        carried = " (trim step and range carried from the nominal set)" if loop.plant.tables.trim_carried else ""
        ok = (not drops and abs(error) < GAIN_TOLERANCE_PCT and abs(residual) < RESIDUAL_STEPS * step
              and 0 < min(trims) and max(trims) < 127 and not status & TRIM_FAIL and not status & CAL_FAIL)
        return ok, (f"{mhz(channel):.2f} MHz, fitted {corner} set{carried}, raw arbiter offset "
                    f"{offset * 1e12:+.1f} ps (mean {side * SERVO_SIGMAS:+d} sigma): lock after {lock_cycles} "
                    f"cycles, trim {min(trims)} to {max(trims)} over the {SETTLE_AFTER_LOCK} cycles after, "
                    f"threshold left {residual * 1e12:+.2f} ps (limit {RESIDUAL_STEPS * step * 1e12:.1f} ps), "
                    f"gain from {start * 100:+.0f} % to {error:+.2f} % of {truth:.2f} codes, residue error "
                    f"spread {spread:.2f} LSB, trim_fail {int(bool(status & TRIM_FAIL))}, lock dropped on "
                    f"{len(drops)} cycles")
    return case


async def case_trim_fail(dut, now):
    """A raw offset past the trim's range: trim_fail, lock held, then a manual trim."""
    params, source = nominal()
    loop = Loop(dut, params, now_ps=now)
    loop.watch = Watch()
    offset = -loop.plant.tables.trim_low + BEYOND_RANGE_S
    loop.plant.arbiter_offset_s = offset
    await power_up(loop, CH_667, ideal_gain(loop, CH_667))
    flagged = await loop.run(LOCK_LIMIT, until=lambda loop: loop.peek("dut.trim_fail_sync") == 1)
    flagged_at = loop.references
    locked = await loop.run(LOCK_LIMIT, until=lambda loop: loop.locked)
    drops = []
    loop.watch.extra = lambda loop, event: drops.append(1) if event.kind == "ref" and not loop.locked else None
    await loop.run(2000)
    status = await loop.read(STATUS)
    read_back = await loop.read(TRIM)

    # servo off, trim written by hand
    await loop.write(CTRL, RUN | TRIM_MANUAL)
    await loop.write(TRIM, 64)
    await loop.run(2000)
    manual_status = await loop.read(STATUS)
    manual_read = await loop.read(TRIM)
    ok = (flagged and locked and status & TRIM_FAIL and status & LOCK and not status & LOST and not drops
          and read_back == 0 and loop.trim == 64 and manual_read == 64 and not manual_status & TRIM_FAIL
          and manual_status & LOCK)
    return ok, (f"666.67 MHz, {source}, raw arbiter offset {offset * 1e12:+.1f} ps against a trim range of "
                f"{loop.plant.tables.trim_low * 1e12:.1f} ps: trim_fail after {flagged_at} cycles, TRIM {read_back}, "
                f"status 0x{status:04x} 2000 cycles later (lock {int(bool(status & LOCK))}, lost "
                f"{int(bool(status & LOST))}); servo off and 64 written: TRIM {manual_read}, trim pin "
                f"{loop.trim}, status 0x{manual_status:04x}")


# -----------------------------------------------------------------------------
# 5: calibration that cannot succeed
# -----------------------------------------------------------------------------
async def case_cal_fail(dut, now):
    params, source = short_dtc()
    channel = (10, 1, 3)
    loop = Loop(dut, params, now_ps=now)
    loop.watch = Watch()
    truth = ideal_gain(loop, channel)
    await power_up(loop, channel, 250.0)
    flagged = await loop.run(LOCK_LIMIT, until=lambda loop: loop.peek("dut.cal_fail_sync") == 1)
    flagged_at = loop.references
    lost = []
    loop.watch.extra = lambda loop, event: lost.append(1) if loop.state < 6 else None
    await loop.run(10000)
    status = await loop.read(STATUS)
    word = await loop.read(GAIN)
    ok = (flagged and status & CAL_FAIL and status & LOCK and not status & LOST and not lost
          and word >> 4 == 255)
    return ok, (f"{mhz(channel):.2f} MHz, {source} (ideal gain {truth:.1f} codes): cal_fail after "
                f"{flagged_at} cycles, gain register {word / 16:.2f} codes, status 0x{status:04x} "
                f"10000 cycles later (lock {int(bool(status & LOCK))}, lost {int(bool(status & LOST))})")


# -----------------------------------------------------------------------------
# 6: loss of lock
# -----------------------------------------------------------------------------
async def case_lock_loss(dut, now):
    params, source = nominal()
    loop, watch = await lock_up(dut, now, CH_667, params)
    band = loop.fields["band"]

    # reference phase jump with retraining off: flagged, then relock on the same band
    start = loop.references
    loop.plant.reference_shift_s = 5e-9
    flagged = await loop.run(200, until=lambda loop: loop.fields["irq"] == 1)
    jump_cycles = loop.references - start
    jump_relock = await relock(loop, start)
    same_band = loop.fields["band"] == band and not watch.visited(SEARCH_STATE, start)
    await loop.write(STATUS, LOST)

    # ring frozen with retraining on: flagged, restart with the fault cleared, relock
    await loop.write(CTRL, RUN | RETRAIN)
    start = loop.references
    loop.plant.frozen = True
    frozen = await loop.run(200, until=lambda loop: loop.fields["irq"] == 1)
    frozen_cycles = loop.references - start

    def thaw(loop, event):
        if loop.fields["start"]:
            loop.plant.frozen = False
    watch.extra = thaw
    frozen_relock = await relock(loop, start)
    searched = watch.visited(SEARCH_STATE, start)
    ok = (flagged and jump_cycles <= SLIP_LIMIT and same_band and frozen and frozen_cycles <= SLIP_LIMIT
          and searched)
    return ok, (f"666.67 MHz, {source}: 5 ns reference jump flagged after {jump_cycles} cycles, relock "
                f"after {jump_relock} on band {band} without a search {int(same_band)}; frozen ring flagged after {frozen_cycles} cycles, retrain with a band search "
                f"and relock after {frozen_relock} (limit for a flag {SLIP_LIMIT} cycles)")


# -----------------------------------------------------------------------------
# 7: temperature ramp with the band frozen
# -----------------------------------------------------------------------------
async def case_ramp_alarm(dut, now):
    params, source = nominal()
    loop, watch = await lock_up(dut, now, CH_667, params)
    band = loop.fields["band"]
    start = loop.references
    outside = {"first": None, "alarm": None}

    def ramp(loop, event):
        if event.kind != "ref":
            return
        loop.plant.temperature = min(125.0, loop.plant.temperature + 0.02)
        if event.vhi or event.vlo:
            if outside["first"] is None:
                outside["first"] = loop.references
        else:
            outside["first"] = None
    watch.extra = ramp
    alarmed = await loop.run(12000, until=lambda loop: loop.peek("dut.bus.alarm_flag") == 1)
    delay = loop.references - outside["first"] if alarmed and outside["first"] is not None else -1
    temperature = loop.plant.temperature
    vctrl = loop.plant.vctrl
    await loop.run(500)
    ok = (alarmed and ALARM_CYCLES <= delay <= ALARM_CYCLES + 4 and loop.fields["band"] == band
          and not watch.visited(SEARCH_STATE, start))
    return ok, (f"666.67 MHz, {source}, ramp of 1 C per us from 27 C with retraining off: vctrl left "
                f"the window at {temperature:.1f} C ({vctrl:.3f} V), alarm {delay} cycles after the first "
                f"comparator sample outside, band {loop.fields['band']} kept (was {band})")


async def case_ramp_retrain(dut, now):
    params, source = nominal()
    loop, watch = await lock_up(dut, now, CH_667, params, control=RUN | RETRAIN)
    band = loop.fields["band"]
    start = loop.references

    def ramp(loop, event):
        if event.kind == "ref":
            loop.plant.temperature = min(125.0, loop.plant.temperature + 0.02)
    watch.extra = ramp
    alarmed = await loop.run(12000, until=lambda loop: loop.peek("dut.bus.alarm_flag") == 1)
    cycles = await relock(loop, start)
    searched = watch.visited(SEARCH_STATE, start)
    inside = loop.plant.tables.low_v < loop.plant.vctrl < loop.plant.tables.high_v
    ok = alarmed and searched and inside and loop.fields["band"] < band
    return ok, (f"666.67 MHz, {source}, ramp of 1 C per us from 27 C to 125 C with retraining on: alarm "
                f"{int(alarmed)}, band search again {int(searched)}, band {band} -> {loop.fields['band']}, "
                f"relock {cycles} cycles after the ramp began at {loop.plant.temperature:.1f} C with vctrl "
                f"{loop.plant.vctrl:.3f} V")


# -----------------------------------------------------------------------------
# 8: refused settings in lock
# -----------------------------------------------------------------------------
async def case_refused(dut, now):
    params, source = nominal()
    loop, watch = await lock_up(dut, now, CH_667, params)
    drops = []
    watch.extra = lambda loop, event: drops.append(1) if not loop.locked else None
    results = []
    for label, writes in (("NINT 9", {NINT: 9}), ("NINT 17", {NINT: 17}), ("FRAC_DEN 0", {FRAC_DEN: 0}),
                          ("FRAC_NUM 3 of 3", {FRAC_NUM: 3})):
        for address, value in writes.items():
            await loop.write(address, value)
        await loop.write(CTRL, RUN | COMMIT)
        await loop.run(8)
        status = await loop.read(STATUS)
        kept = (await loop.read(NINT), await loop.read(FRAC_NUM), await loop.read(FRAC_DEN))
        await loop.write(STATUS, REFUSED)
        results.append((label, bool(status & REFUSED), kept == CH_667))
    await loop.run(2000)
    ok = all(refused and kept for _, refused, kept in results) and not drops and loop.state == LOCKED_STATE
    detail = ", ".join(f"{label}: refused {int(refused)}, setting kept {int(kept)}"
                       for label, refused, kept in results)
    return ok, f"666.67 MHz in lock, {source}: {detail}; lock dropped on {len(drops)} cycles"


# -----------------------------------------------------------------------------
# 9: channel committed in lock
# -----------------------------------------------------------------------------
async def change_channel(loop, watch, old, new):
    gain = operating.ideal_gain(loop.plant.tables, ratio_of(new), loop.plant.temperature)
    start = loop.references
    index = len(watch.trials)
    watch.divider_log = None

    def log_from_ring(loop, event):
        if event.kind == "ref" and loop.state == 3 and watch.divider_log is None:
            watch.divider_log = []
    watch.extra = log_from_ring
    await commit(loop, new, gain)
    cycles = await relock(loop, start)
    searched, search_text = check_search(loop, watch, new, index)
    restarted = watch.visited(2, start)
    snapshot_same, reset_edges = snapshot(watch.divider_log or [], new, gain_word(gain))
    watch.divider_log = None
    watch.extra = None
    ok = searched and restarted and snapshot_same and abs(frequency_error_pct(loop, new)) < 0.1
    return ok, (f"{mhz(old):.2f} -> {mhz(new):.2f} MHz: restart at preset {int(restarted)}, "
                f"accumulator sequence from reset {int(snapshot_same)} after {reset_edges} reset edges, "
                f"{search_text}, relock after {cycles} cycles")


async def case_channel_533_667_533(dut, now):
    params, source = nominal()
    loop, watch = await lock_up(dut, now, CH_533, params)
    first_ok, first = await change_channel(loop, watch, CH_533, CH_667)
    second_ok, second = await change_channel(loop, watch, CH_667, CH_533)
    return first_ok and second_ok, f"{source}, retraining off: {first}; {second}"


async def case_channel_667_701_ss(dut, now):
    params, source = ss_hot()
    loop, watch = await lock_up(dut, now, CH_667, params)
    ok, text = await change_channel(loop, watch, CH_667, CH_701)
    return ok, f"{source}, retraining off: {text}"


# -----------------------------------------------------------------------------
# 10: sign timing and reset with clk_div stopped
# -----------------------------------------------------------------------------
def sign_case(mode):
    async def case(dut, now):
        params, source = nominal()
        loop = Loop(dut, params, now_ps=now)
        loop.watch = Watch()
        loop.sign_mode = mode
        truth = ideal_gain(loop, CH_667)
        await power_up(loop, CH_667, truth * 1.2)
        locked = await loop.run(LOCK_LIMIT, until=lambda loop: loop.locked)
        await loop.run(SETTLE_AFTER_LOCK)
        error = gain_error_pct(loop, CH_667)
        status = await loop.read(STATUS)
        if mode == "before_edge":
            ok = locked and abs(error) < GAIN_TOLERANCE_PCT
            return ok, (f"666.67 MHz, {source}: sign changed 200 ps before the clk_div edge that samples "
                        f"it, gain from +20 % to {error:+.2f} %")
        caught = abs(error) > 5 or bool(status & CAL_FAIL)
        return caught, (f"666.67 MHz, {source}: sign delivered one divider edge late, gain from +20 % to "
                        f"{error:+.2f} %, cal_fail {int(bool(status & CAL_FAIL))} (the case passes when the "
                        f"late pairing is caught)")
    return case


async def case_reset_div_stopped(dut, now):
    params, source = nominal()
    loop, watch = await lock_up(dut, now, CH_667, params)
    loop.plant.frozen = True
    await loop.run(100)
    stopped_at = loop.dividers
    await loop.wait_ps(1)
    dut.rst_n.value = 0
    await loop.run(50)
    values = {name: getattr(dut, name).value for name in ("control", "divider", "rdata")}
    unknown = [name for name, value in values.items() if not value.is_resolvable]
    fields = loop.fields
    divider = int(values["divider"]) if "divider" not in unknown else -1
    reset_ok = (not unknown and all(fields[name] == value for name, value in RESET_CONTROL.items())
                and divider >> 8 & 0x1F == 13 and divider & 0xFF == 0 and loop.dividers == stopped_at)
    await loop.wait_ps(1)
    dut.rst_n.value = 1
    await loop.run(10)
    loop.plant.frozen = False
    start = loop.references
    await commit(loop, CH_667, ideal_gain(loop, CH_667))
    cycles = await relock(loop, start)
    return reset_ok, (f"666.67 MHz, {source}: ring frozen, reset held 50 cycles with clk_div stopped: "
                      f"unknown outputs {unknown or 'none'}, outputs at reset values {int(reset_ok)}; "
                      f"relock after {cycles} cycles")


# -----------------------------------------------------------------------------
# Review cases: integer to fractional, writes before start, write order
# -----------------------------------------------------------------------------
async def case_integer_to_fractional(dut, now):
    params, source = nominal()
    loop, watch = await lock_up(dut, now, CH_800, params)
    loop.plant.arbiter_offset_s = STATIC_OFFSET_S
    word = loop.gain_word
    await loop.run(5000)
    still = loop.gain_word == word
    loop.plant.arbiter_offset_s = None
    start = loop.references
    truth = ideal_gain(loop, CH_701)
    await commit(loop, CH_701, truth)
    cycles = await relock(loop, start)
    await loop.run(SETTLE_AFTER_LOCK)
    error = gain_error_pct(loop, CH_701)
    status = await loop.read(STATUS)
    ok = still and abs(error) < GAIN_TOLERANCE_PCT and not status & CAL_FAIL
    return ok, (f"{source}: 800 MHz integer, gain unchanged under a {STATIC_OFFSET_S * 1e12:.0f} ps sign "
                f"offset {int(still)}; 701 MHz committed, relock after {cycles} cycles, gain error "
                f"{error:+.2f} %, cal_fail {int(bool(status & CAL_FAIL))}")


async def case_writes_before_start(dut, now):
    params, source = nominal()
    loop = Loop(dut, params, now_ps=now)
    loop.watch = Watch()
    await loop.reset()
    await loop.write(NINT, CH_701[0])
    await loop.write(FRAC_NUM, CH_701[1])
    await loop.write(FRAC_DEN, CH_701[2])
    quiet = loop.dividers == 0
    await loop.write(CTRL, RUN | COMMIT)
    locked = await loop.run(LOCK_LIMIT, until=lambda loop: loop.locked)
    await loop.run(500)
    error = frequency_error_pct(loop, CH_701)
    ok = quiet and locked and abs(error) < 0.1
    return ok, (f"{source}: NINT, FRAC_NUM, FRAC_DEN and CTRL written with clk_div still {int(quiet)}, "
                f"lock {int(locked)} at {loop.plant.frequency / 1e6:.3f} MHz ({error:+.4f} %)")


def write_order_case(den_first):
    async def case(dut, now):
        params, source = nominal()
        loop, watch = await lock_up(dut, now, CH_549, params)
        start = loop.references
        gain = ideal_gain(loop, CH_533)
        await loop.write(DTC_GAIN, gain_word(gain))
        order = ((FRAC_DEN, 3), (FRAC_NUM, 2)) if den_first else ((FRAC_NUM, 2), (FRAC_DEN, 3))
        for address, value in order:
            await loop.write(address, value)
        await loop.write(CTRL, RUN | COMMIT)
        cycles = await relock(loop, start)
        await loop.run(500)
        status = await loop.read(STATUS)
        error = frequency_error_pct(loop, CH_533)
        ok = abs(error) < 0.1 and not status & REFUSED
        first = "FRAC_DEN" if den_first else "FRAC_NUM"
        return ok, (f"{source}: 549 -> 533.33 MHz with {first} written first, relock after {cycles} cycles "
                    f"at {loop.plant.frequency / 1e6:.3f} MHz ({error:+.4f} %), refused "
                    f"{int(bool(status & REFUSED))}")
    return case


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
CASES = [
    ("lock_667", case_lock_667),
    ("lock_533", case_lock_533),
    ("lock_701", case_lock_701),
    ("integer_500", case_integer_500),
    ("integer_800", case_integer_800),
    ("lms_667_high_offset_pos", lms_case(CH_667, 0.2, 1)),
    ("lms_667_high_offset_neg", lms_case(CH_667, 0.2, -1)),
    ("lms_667_low_offset_pos", lms_case(CH_667, -0.2, 1)),
    ("lms_667_low_offset_neg", lms_case(CH_667, -0.2, -1)),
    ("lms_701_high_offset_pos", lms_case(CH_701, 0.2, 1)),
    ("lms_701_high_offset_neg", lms_case(CH_701, 0.2, -1)),
    ("lms_701_low_offset_pos", lms_case(CH_701, -0.2, 1)),
    ("lms_701_low_offset_neg", lms_case(CH_701, -0.2, -1)),
    ("servo_533_ss_cold_pos", servo_case("ss_n40C_1v71", CH_533, 1, 0.2)),
    ("servo_533_ss_cold_neg", servo_case("ss_n40C_1v71", CH_533, -1, -0.2)),
    ("servo_667_ss_cold_pos", servo_case("ss_n40C_1v71", CH_667, 1, 0.2)),
    ("servo_667_ss_cold_neg", servo_case("ss_n40C_1v71", CH_667, -1, -0.2)),
    ("servo_701_ss_cold_pos", servo_case("ss_n40C_1v71", CH_701, 1, 0.2)),
    ("servo_701_ss_cold_neg", servo_case("ss_n40C_1v71", CH_701, -1, -0.2)),
    ("servo_533_ff_hot_pos", servo_case("ff_125C_1v89", CH_533, 1, -0.2)),
    ("servo_533_ff_hot_neg", servo_case("ff_125C_1v89", CH_533, -1, 0.2)),
    ("servo_667_ff_hot_pos", servo_case("ff_125C_1v89", CH_667, 1, -0.2)),
    ("servo_667_ff_hot_neg", servo_case("ff_125C_1v89", CH_667, -1, 0.2)),
    ("servo_701_ff_hot_pos", servo_case("ff_125C_1v89", CH_701, 1, -0.2)),
    ("servo_701_ff_hot_neg", servo_case("ff_125C_1v89", CH_701, -1, 0.2)),
    ("trim_fail", case_trim_fail),
    ("cal_fail", case_cal_fail),
    ("lock_loss", case_lock_loss),
    ("ramp_alarm", case_ramp_alarm),
    ("ramp_retrain", case_ramp_retrain),
    ("refused_in_lock", case_refused),
    ("channel_533_667_533", case_channel_533_667_533),
    ("channel_667_701_ss_hot", case_channel_667_701_ss),
    ("sign_before_edge", sign_case("before_edge")),
    ("sign_late", sign_case("late")),
    ("reset_div_stopped", case_reset_div_stopped),
    ("integer_to_fractional", case_integer_to_fractional),
    ("writes_before_start", case_writes_before_start),
    ("write_order_den_first", write_order_case(True)),
    ("write_order_num_first", write_order_case(False)),
]


@cocotb.test()
async def logic_cases(dut):
    only = [name for name in os.environ.get("LOGIC_ONLY", "").split(",") if name]
    unknown = sorted(set(only) - {name for name, _ in CASES})
    if unknown:
        raise BenchFailure(f"no such case: {', '.join(unknown)}")
    results = []
    for name, function in CASES:
        if only and name not in only:
            continue
        now = round(get_sim_time("ps"))
        began = time.monotonic()
        try:
            passed, text = await function(dut, now)
        except Exception as error:
            passed, text = False, f"error: {error}"
            traceback.print_exc()
        results.append({"name": name, "passed": bool(passed), "text": text})
        seconds = time.monotonic() - began
        dut._log.info(f"{name}: {'pass' if passed else 'FAIL'} in {seconds:.1f} s, {text}")
    with open(os.environ["LOGIC_RESULTS"], "w") as handle:
        json.dump(results, handle, indent=1)
