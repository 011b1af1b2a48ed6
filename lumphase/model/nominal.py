# =============================================================================
# nominal.py : hand-written typical parameter set of the loop model
# =============================================================================
"""Write tests/cases/model_nominal.json (python3 -m lumphase.model.nominal).

The set is typed in from the plan and the first loop's measured figures at
tt_027C_1v80. It is not fitted: the model bench fits its own set at every
corner. With --corner, a set for another corner is typed in the same way
from the block benches' figures at that corner, for studies made before the
fitted sets exist.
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
TRIM_STEP_S = 1.5e-12           # threshold move per trim code near mid-code (plan)
TRIM_LOW_S = -96e-12            # shift at code 0 from code 64
TRIM_HIGH_S = 94.5e-12          # shift at code 127 from code 64
DIVIDER_DELAY_S = 372e-12
# preset ladder taps as shares of vdd, vctrl at the analog top with preset
# alone and with preset_hi (taps bench at tt_027C_1v80: 0.8463 and 1.0436 V)
TAP_SHARES = (0.8463 / 1.8, 1.0436 / 1.8)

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
        "arbiter": {"offset_s": ARBITER_OFFSET_S, "sigma_s": ARBITER_SIGMA_S, "trim_step_s": TRIM_STEP_S,
                    "trim_low_s": TRIM_LOW_S, "trim_high_s": TRIM_HIGH_S},
        "filter": {"r_ohm": 8.8e3, "c1_f": 40e-12, "c2_f": 2e-12},
        "dtc": {"temps": DTC_TEMPS, "delay_s": dtc_table()},
        "divider": {"delay_s": DIVIDER_DELAY_S},
        "window": {"low_v": 0.5, "high_v": 1.2, "preset_v": TAP_SHARES[0] * 1.8, "preset_hi_v": TAP_SHARES[1] * 1.8},
        "noise": {"ring_white_hz2": RING_WHITE, "ring_flicker_hz2": RING_WHITE * RING_FLICKER_CORNER,
                  "ring_f0_hz": RING_F0, "bias_f_hz": bias_f,
                  "bias_hz2": BIAS_FLOOR_HZ2 / (1 + (bias_f / BIAS_CORNER_HZ) ** 2),
                  "pump_a2_hz": 2e-23, "dtc_jitter_s": 0.5e-12, "divider_jitter_s": 0.2e-12,
                  "pfd_jitter_s": 0.2e-12},
    }


# =============================================================================
# Other corners, from the block benches' datasheet tables
# =============================================================================
# ring: band 0 and band 15 at the window ends at each measured temperature of
# the process (tuning bench); dtc: offset, LSB and INL at the same
# temperatures (dtc bench); pump: icp codes 0 to 3 and the up/down mismatch
# (cp bench); reset and arbiter offset (pfd bench); window thresholds (vwin
# bench); divider delay (divider bench).
CORNERS = {
    "ss_125C_1v71": {"process": "ss", "vdd": 1.71, "temp": 125.0, "passives": "high",
                     "pump_ua": (20.3, 40.5, 60.7, 80.9), "mismatch": 0.0052, "reset_ps": 498,
                     "arbiter_ps": -0.7, "divider_ps": 487, "window": (0.476, 1.140)},
    "ss_n40C_1v71": {"process": "ss", "vdd": 1.71, "temp": -40.0, "passives": "high",
                     "pump_ua": (21.9, 43.8, 65.6, 87.5), "mismatch": 0.0019, "reset_ps": 478,
                     "arbiter_ps": 3.1, "divider_ps": 484, "window": (0.476, 1.140)},
    "ff_n40C_1v89": {"process": "ff", "vdd": 1.89, "temp": -40.0, "passives": "low",
                     "pump_ua": (32.0, 64.0, 96.0, 128.0), "mismatch": 0.0022, "reset_ps": 265,
                     "arbiter_ps": 2.2, "divider_ps": 291, "window": (0.526, 1.260)},
    "ff_125C_1v89": {"process": "ff", "vdd": 1.89, "temp": 125.0, "passives": "low",
                     "pump_ua": (29.8, 59.4, 89.0, 118.6), "mismatch": 0.0205, "reset_ps": 289,
                     "arbiter_ps": 16.2, "divider_ps": 317, "window": (0.527, 1.260)},
}
PROCESS_RING = {
    "ss": {-40.0: ((989e6, 1242e6), (364e6, 453e6)), 125.0: ((794e6, 925e6), (312e6, 366e6))},
    "ff": {-40.0: ((1232e6, 1611e6), (553e6, 738e6)), 125.0: ((990e6, 1182e6), (464e6, 571e6))},
}
PROCESS_DTC = {
    "ss": {-40.0: (3.133e-9, 13.21e-12, 0.47), 125.0: (2.811e-9, 11.45e-12, 0.34)},
    "ff": {-40.0: (2.076e-9, 12.23e-12, 0.30), 125.0: (1.942e-9, 10.91e-12, 0.12)},
}
# Filter R and C at the corner's passives: an estimate that puts R C at 1.35
# and 0.74 of typical, the spread of the plan's review.
PASSIVES = {"high": (1.20, 1.125), "low": (0.85, 0.87)}


def _bands(ends, shape):
    rows = []
    for band in range(model_params.BANDS):
        share = band / (model_params.BANDS - 1)
        low, high = (1 / (1 / fast + share * (1 / slow - 1 / fast)) for fast, slow in zip(*ends))
        rows.append(low + (high - low) * shape)
    return rows


def corner_set(name):
    """A hand-written set for one of the other four corners."""
    corner = CORNERS[name]
    ring = PROCESS_RING[corner["process"]]
    dtc = PROCESS_DTC[corner["process"]]
    u = (RING_VCTRL - WINDOW[0]) / (WINDOW[1] - WINDOW[0])
    shape = u + CURVATURE * u * (u - 1)
    code = np.arange(model_params.CODES)
    rows = []
    for offset, lsb, inl in dtc.values():
        bow = inl * (1 - (2 * code / (model_params.CODES - 1) - 1) ** 2)
        rows.append(offset + lsb * (code + bow))
    r_scale, c_scale = PASSIVES[corner["passives"]]
    vdd = corner["vdd"]
    params = nominal()
    params.update({
        "note": (f"Hand-written by lumphase/model/nominal.py from the block benches' figures at {name} "
                 "(ring, DTC, pump, PFD, window and divider datasheet sections); not fitted."),
        "corner": {"name": name, "process": corner["process"], "vdd": vdd, "temp": corner["temp"],
                   "res": corner["passives"], "cap": corner["passives"]},
        "ring": {"temps": list(ring), "vctrl": RING_VCTRL,
                 "freq_hz": [_bands(ends, shape) for ends in ring.values()]},
        "pump": {"vctrl": PUMP_VCTRL,
                 "up_a": [[current * 1e-6 * (1 + corner["mismatch"] / 2)] * len(PUMP_VCTRL)
                          for current in corner["pump_ua"]],
                 "down_a": [[current * 1e-6 * (1 - corner["mismatch"] / 2)] * len(PUMP_VCTRL)
                            for current in corner["pump_ua"]],
                 "reset_s": corner["reset_ps"] * 1e-12},
        "arbiter": {"offset_s": corner["arbiter_ps"] * 1e-12, "sigma_s": ARBITER_SIGMA_S},
        "filter": {"r_ohm": 8.8e3 * r_scale, "c1_f": 40e-12 * c_scale, "c2_f": 2e-12 * c_scale},
        "dtc": {"temps": list(dtc), "delay_s": np.array(rows)},
        "divider": {"delay_s": corner["divider_ps"] * 1e-12},
        "window": {"low_v": corner["window"][0], "high_v": corner["window"][1],
                   "preset_v": TAP_SHARES[0] * vdd, "preset_hi_v": TAP_SHARES[1] * vdd},
    })
    return params


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(CORNERS), help="a corner other than tt_027C_1v80")
    parser.add_argument("--out", type=Path)
    arguments = parser.parse_args()
    if arguments.corner:
        if arguments.out is None:
            parser.error("--corner needs --out")
        model_params.save(corner_set(arguments.corner), arguments.out)
    else:
        model_params.save(nominal(), arguments.out or ROOT / "tests" / "cases" / "model_nominal.json")


if __name__ == "__main__":
    main()
