# =============================================================================
# nominal.py : hand-written typical parameter set of the loop model
# =============================================================================
"""Write tests/cases/model_nominal.json (python3 -m lumphase.model.nominal).

The set is typed in from the plan and the first loop's measured figures at
tt_027C_1v80. It is not fitted: the model bench fits its own set at every
corner.
"""

import argparse
import math
from pathlib import Path

import numpy as np

from lumphase.model import params as model_params

ROOT = Path(__file__).resolve().parents[2]
NOTE = ("Hand-written by lumphase/model/nominal.py from the plan's and the first loop's figures at "
        "tt_027C_1v80 (ring, DTC, pump, PFD and divider datasheet sections); not fitted.")

# -----------------------------------------------------------------------------
# Ring: bands 0 and 15 at the window ends (tuning bench, tt)
# -----------------------------------------------------------------------------
WINDOW = (0.5, 1.2)
BAND0 = (1007e6, 1245e6)
BAND15 = (423e6, 529e6)
# Curvature of f(vctrl) that puts Kvco near 218 MHz/V where band 8 reaches
# 666.67 MHz, as the loop bench measured at tt.
CURVATURE = 0.21
# Band 0 at 1.2 V runs 1241.8 MHz at -40 C and 924.7 MHz at 125 C at ss, the
# only drift measured so far; it is applied to every band and vctrl.
DRIFT_PER_C = math.log(1241.8 / 924.7) / 165
RING_TEMPS = [-40.0, 27.0, 125.0]
RING_VCTRL = np.round(np.arange(0.30, 1.4001, 0.05), 3)

# -----------------------------------------------------------------------------
# DTC (dtc bench at tt; slope in temperature from the two ss corners)
# -----------------------------------------------------------------------------
DTC_OFFSET = 2.408e-9
DTC_LSB = 12.19e-12
DTC_INL_LSB = 0.29
DTC_DRIFT_PER_C = math.log(13.21 / 11.45) / 165
DTC_TEMPS = [-40.0, 27.0, 125.0]

# -----------------------------------------------------------------------------
# Pump, PFD, filter, divider and window
# -----------------------------------------------------------------------------
PUMP_A = [25e-6, 50e-6, 75e-6, 100e-6]
PUMP_MISMATCH = 0.02
PUMP_VCTRL = [0.3, 0.45, 0.85, 1.25, 1.5]
RESET_S = 356e-12
ARBITER_OFFSET_S = 1.0e-12
ARBITER_SIGMA_S = 1.5e-12       # assumed; no mismatch run of the arbiter exists yet
DIVIDER_DELAY_S = 372e-12

# -----------------------------------------------------------------------------
# Noise (estimates, to be replaced by the fit's ISF and .noise figures)
# -----------------------------------------------------------------------------
RING_F0 = 666.67e6
RING_WHITE = 2 * 10 ** (-97 / 10) * 1e6 ** 2      # -97 dBc/Hz at 1 MHz
RING_FLICKER_CORNER = 300e3
BIAS_FLOOR_HZ2 = (0.5 * 2e-7 * RING_F0) ** 2      # half the ring current at 2e-7 per root Hz
BIAS_CORNER_HZ = 17e3


def ring_table():
    u = (RING_VCTRL - WINDOW[0]) / (WINDOW[1] - WINDOW[0])
    shape = u + CURVATURE * u * (u - 1)
    table = np.empty((len(RING_TEMPS), model_params.BANDS, RING_VCTRL.size))
    for band in range(model_params.BANDS):
        # the bank adds capacitance in equal steps, so 1/f is linear in the code
        share = band / (model_params.BANDS - 1)
        ends = [1 / (1 / fast + share * (1 / slow - 1 / fast)) for fast, slow in zip(BAND0, BAND15)]
        row = ends[0] + (ends[1] - ends[0]) * shape
        for index, temp in enumerate(RING_TEMPS):
            table[index, band] = row * math.exp(-DRIFT_PER_C * (temp - 27.0))
    return table


def dtc_table():
    code = np.arange(model_params.CODES)
    bow = DTC_INL_LSB * (1 - (2 * code / (model_params.CODES - 1) - 1) ** 2)
    rows = []
    for temp in DTC_TEMPS:
        scale = math.exp(-DTC_DRIFT_PER_C * (temp - 27.0))
        rows.append(scale * (DTC_OFFSET + DTC_LSB * (code + bow)))
    return np.array(rows)


def nominal():
    bias_f = np.logspace(3, 8, 11)
    return {
        "note": NOTE,
        "corner": {"name": "tt_027C_1v80", "process": "tt", "vdd": 1.8, "temp": 27.0},
        "reference": {"hz": 50e6, "noise_dbc_hz": -150.0},
        "ring": {"temps": RING_TEMPS, "vctrl": RING_VCTRL, "freq_hz": ring_table()},
        "pump": {"vctrl": PUMP_VCTRL,
                 "up_a": [[current * (1 + PUMP_MISMATCH / 2)] * len(PUMP_VCTRL) for current in PUMP_A],
                 "down_a": [[current * (1 - PUMP_MISMATCH / 2)] * len(PUMP_VCTRL) for current in PUMP_A],
                 "reset_s": RESET_S},
        "arbiter": {"offset_s": ARBITER_OFFSET_S, "sigma_s": ARBITER_SIGMA_S},
        "filter": {"r_ohm": 8.8e3, "c1_f": 40e-12, "c2_f": 2e-12},
        "dtc": {"temps": DTC_TEMPS, "delay_s": dtc_table()},
        "divider": {"delay_s": DIVIDER_DELAY_S},
        "window": {"low_v": 0.5, "high_v": 1.2, "preset_v": 0.85, "preset_hi_v": 1.05},
        "noise": {"ring_white_hz2": RING_WHITE, "ring_flicker_hz2": RING_WHITE * RING_FLICKER_CORNER,
                  "ring_f0_hz": RING_F0, "bias_f_hz": bias_f,
                  "bias_hz2": BIAS_FLOOR_HZ2 / (1 + (bias_f / BIAS_CORNER_HZ) ** 2),
                  "pump_a2_hz": 2e-23, "dtc_jitter_s": 0.5e-12, "divider_jitter_s": 0.2e-12,
                  "pfd_jitter_s": 0.2e-12},
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=ROOT / "tests" / "cases" / "model_nominal.json", type=Path)
    arguments = parser.parse_args()
    model_params.save(nominal(), arguments.out)


if __name__ == "__main__":
    main()
