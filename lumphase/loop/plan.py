# =============================================================================
# plan.py : loop bench settings, run lengths and acceptance
# =============================================================================

import math

from lumphase.channel import DECKS, NINT, FRAC_NUM, FRAC_DEN, REFERENCE_PERIOD
from lumphase.corner import ROOT

TEMPLATES = DECKS
MODULATOR_SOURCES = [ROOT / "benches" / "cosim" / "modulator_cosim.sv", ROOT / "rtl" / "modulator.sv"]
TARGET = (NINT + FRAC_NUM / FRAC_DEN) / REFERENCE_PERIOD

# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------
PRESET = 0.85
ICP_CODE = (1, 0)                       # icp0, icp1 for 50 uA
WINDOW = (0.5, 1.2)
BANDS = 16
CHANNEL_VARIABLE = "LUMPHASE_LOOP_CHANNEL"
XTOR_RELTOL_VARIABLE = "LUMPHASE_LOOP_XTOR_RELTOL"

# -----------------------------------------------------------------------------
# Run lengths, all bound by cycle counts
# -----------------------------------------------------------------------------
RING_RUN = 50e-9                        # per f(vctrl) point, longer for a slow ring
TABLE_STEP = 10e-3                      # of the behavioural ring's f(vctrl)
RING_MEASURE_FROM = 38e-9               # the starving bias settles with about 8 ns
RING_FIRST_FROM = 20e-9                 # first stretch, whose period sizes the read window
RING_READ_CYCLES = 6                    # ring periods in a read window, at the least
RING_RUN_CAP = 4                        # a rerun lasts this many times RING_RUN at most
LAG_AT = 54e-9                          # vctrl step, 16 ns after RING_MEASURE_FROM
LAG_LEAD_CYCLES = 10                    # ring periods ahead of the step, at the least
LAG_AFTER = 50e-9                       # five lags of 10 ns
LAG_EDGE = 0.1e-9
LAG_STEP = 30e-3                        # centred on the crossing
LAG_SHARE = 1 - 1 / math.e              # 63 % of the change
LAG_SETTLED_CYCLES = 8                  # averaged at either end
TOP_RUN = 90e-9                         # the point of the top that scales the fit
TOP_MEASURE_FROM = 70e-9                # start's gates on n0 and n4 settle by 60 ns at ss -40 C
TOP_READ_CYCLES = 12                    # ring periods in the top's read window, at the least
DTC_FIT_CODES = [0, 0, 32, 64, 96, 128, 160, 192, 224, 255]   # one per reference edge
DTC_FIT_TMAX = 10e-12                   # see fit_dtc
PULL_IN_CYCLES = 15                     # settling run cycles ahead of the judged window
SETTLE_WINDOW = 30                      # least number of final cycles judged for steadiness
INITIAL_ERROR = 0.0                     # divider late by this much at the first edges
DIVIDER_LATE = 126e-12                  # cosim delay, half the bridge ramp and about one kit buffer
DTC_MODEL_TOLERANCE = 1e-12             # behavioural DTC edge against the fitted delay
SNAPSHOT_FROM = 80e-9                   # as TOP_MEASURE_FROM
SNAPSHOT_RELAX = 40e-9                  # from the top's state, five lags after the vctrl change
SNAPSHOT_LEAD = 7e-9                    # state taken this far ahead of a divider edge
SNAPSHOT_SLACK = 1.02                   # divider periods after it, for a ring off the channel
SNAPSHOT_TAIL = 1e-9                    # saved ahead of it and run past the period
SNAPSHOT_LEAST_EDGES = 10               # VCO edges that give the free-running frequency
RESET_RELEASE = 1.05e-9                 # divider edges before this are not counted
LEAD_CYCLES = 2                         # locked edge pairs ahead of the step, at the least
LEAD_LAGS = 5                           # lags of the ring from time 0 to the step, at the least
XTOR_CYCLES = 10                        # loop cycles from the step
NODE_TOLERANCE = 1e-3                   # start node against the snapshot, carried above this
XTOR_POINTS = 50                        # least time points per VCO cycle
STEP = 200e-12                          # reference made later by this much
XTOR_TAIL = 2e-9                        # run past the last DTC output edge
RESIDUE_FROM = 4                        # loop cycles skipped before residue levels
HANDOVER = "handover.json"
COMPARISON = "comparison_params.json"

# -----------------------------------------------------------------------------
# Acceptance
# -----------------------------------------------------------------------------
# Settled means that over the final window the mean phase error moves less
# than half a DTC LSB, which the code's own dither hides, and vctrl less
# than 1 mV, about 0.05 % of frequency.
SETTLED_PHASE_DRIFT_LSB = 0.5
SETTLED_VCTRL_DRIFT = 1e-3

# -----------------------------------------------------------------------------
# Blocks of the analog top
# -----------------------------------------------------------------------------
CELLS = ["bias", "v2i", "ring", "outbuf", "dtc", "pfd", "cp", "lpf", "vwin", "div23"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkbuf_2",
             "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__mux4_1", "sky130_fd_sc_hd__dfrtp_1",
             "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__or2b_1", "sky130_fd_sc_hd__o21a_1"]


def settle_window(channel):
    """Judged cycles: two halves of whole fraction periods, SETTLE_WINDOW or more."""
    periods = -(-SETTLE_WINDOW // (2 * channel.frac_den))
    return 2 * periods * channel.frac_den


def settle_cycles(channel):
    return PULL_IN_CYCLES + settle_window(channel)


def lag_moment(period):
    """Time of the lag run's vctrl step for a ring of the measured period."""
    # A ring slower than 625 MHz holds fewer than ten periods in the 16 ns
    # ahead of LAG_AT, and at 533 MHz fewer than the LAG_SETTLED_CYCLES that
    # step_lag needs, so the step moves later there.
    if not period > 0:
        raise ValueError("the ring's period must be positive")
    return max(LAG_AT, RING_MEASURE_FROM + LAG_LEAD_CYCLES * period)


def lead_cycles(lag):
    """Locked reference cycles ahead of the step, so that LEAD_LAGS lags pass before it."""
    if not lag >= 0:
        raise ValueError("the lag must not be negative")
    return max(LEAD_CYCLES, math.ceil(LEAD_LAGS * lag / REFERENCE_PERIOD - 1e-9))


def read_length(start, period, cycles, cap):
    """Run length that holds cycles periods of the ring after start, at most cap."""
    if not period > 0:
        raise ValueError("the ring's period must be positive")
    return min(start + cycles * period, cap)


def time_limit(channel):
    return 1 / (XTOR_POINTS * channel.target)
