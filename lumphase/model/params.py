# =============================================================================
# params.py : loop parameters at one corner, as fitted from block runs
# =============================================================================
"""Parameters of the loop at one corner.

A parameter set is a plain dictionary, read from and written to JSON, so that
a fit made by the model bench and a set kept as a test case read the same
way. Times are in seconds, currents in amperes, frequencies in hertz and
temperatures in degrees Celsius.

corner      name, process, vdd, temp (and res, cap where given)
reference   hz (50e6), noise_dbc_hz (flat phase noise of the source)
ring        temps [T], vctrl [V], freq_hz [T][band][V]: free-running
            frequency of every band on a vctrl grid at each temperature,
            all at the corner's process and supply; optional lag_s [2] and
            lag_vctrl_v [2]: the 63 % time constant of the frequency after a
            small vctrl step at the window's two ends, linear in v between
            them and clamped outside
pump        vctrl [V], up_a [code][V], down_a [code][V]: magnitudes of the
            up and down currents for icp codes 0 to 3; reset_s, the width of
            the overlapping up and down pulse that the PFD's reset leaves
arbiter     offset_s: the arbiter's threshold from the pump's balance point
            with the trim at mid-code (64), positive where the reference must
            lead further for sign = 1; sigma_s: its random spread over
            mismatch samples; optionally trim_step_s, the threshold's move
            per trim code near mid-code, and trim_low_s, trim_high_s, its
            shift at codes 0 and 127 from code 64 (all three or none)
filter      r_ohm, c1_f, c2_f: series R and C1, with C2 across
dtc         temps [T], delay_s [T][256]: reference port to PFD input at
            every code, as loaded in the loop
divider     delay_s: ring tap edge that ends a cycle to the PFD input
window      low_v, high_v: window comparator thresholds; preset_v and
            preset_hi_v: the two ladder taps that preset connects
noise       ring_white_hz2, ring_flicker_hz2, ring_f0_hz: frequency-noise
            density of the free-running ring, S_f = white + flicker / f,
            at the output frequency ring_f0_hz; optionally ring_points
            [P][3]: measured (f0, white, flicker) rows in rising f0, which
            the model interpolates in place of scaling the one point;
            bias_f_hz [F], bias_hz2 [F]: frequency noise that the floor
            current puts on the ring, after its filter;
            pump_a2_hz: output current noise density of the pump while on;
            dtc_jitter_s, divider_jitter_s, pfd_jitter_s: white edge jitter
"""

import json
from pathlib import Path

import numpy as np

BANDS = 16
CODES = 256
ICP_CODES = 4

REQUIRED = {
    "corner": ("name", "process", "vdd", "temp"),
    "reference": ("hz", "noise_dbc_hz"),
    "ring": ("temps", "vctrl", "freq_hz"),
    "pump": ("vctrl", "up_a", "down_a", "reset_s"),
    "arbiter": ("offset_s", "sigma_s"),
    "filter": ("r_ohm", "c1_f", "c2_f"),
    "dtc": ("temps", "delay_s"),
    "divider": ("delay_s",),
    "window": ("low_v", "high_v", "preset_v", "preset_hi_v"),
    "noise": ("ring_white_hz2", "ring_flicker_hz2", "ring_f0_hz", "bias_f_hz", "bias_hz2",
              "pump_a2_hz", "dtc_jitter_s", "divider_jitter_s", "pfd_jitter_s"),
}
TRIM_KEYS = ("trim_step_s", "trim_low_s", "trim_high_s")


class ParamsError(ValueError):
    """A parameter set that is incomplete or out of shape."""


def _shape(name, value, shape):
    array = np.asarray(value, dtype=float)
    if array.shape != shape:
        raise ParamsError(f"{name} has shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise ParamsError(f"{name} holds a value that is not finite")
    return array


def _ascending(name, value):
    array = np.asarray(value, dtype=float)
    if array.ndim != 1 or array.size < 1 or np.any(np.diff(array) <= 0):
        raise ParamsError(f"{name} must be a non-empty ascending list")
    return array


def check(params):
    """Raise ParamsError unless params is a complete, well-shaped set; return it."""
    for group, keys in REQUIRED.items():
        if group not in params:
            raise ParamsError(f"no {group} group")
        missing = [key for key in keys if key not in params[group]]
        if missing:
            raise ParamsError(f"{group} lacks {', '.join(missing)}")

    ring = params["ring"]
    temps = _ascending("ring.temps", ring["temps"])
    vctrl = _ascending("ring.vctrl", ring["vctrl"])
    freq = _shape("ring.freq_hz", ring["freq_hz"], (temps.size, BANDS, vctrl.size))
    if np.any(freq <= 0):
        raise ParamsError("ring.freq_hz holds a frequency that is not positive")
    if "lag_s" in ring or "lag_vctrl_v" in ring:
        if "lag_s" not in ring or "lag_vctrl_v" not in ring:
            raise ParamsError("ring.lag_s and ring.lag_vctrl_v come together")
        lag = _shape("ring.lag_s", ring["lag_s"], (2,))
        _ascending("ring.lag_vctrl_v", _shape("ring.lag_vctrl_v", ring["lag_vctrl_v"], (2,)))
        if np.any(lag < 0):
            raise ParamsError("ring.lag_s holds a negative lag")

    pump = params["pump"]
    grid = _ascending("pump.vctrl", pump["vctrl"])
    for key in ("up_a", "down_a"):
        current = _shape(f"pump.{key}", pump[key], (ICP_CODES, grid.size))
        if np.any(current <= 0):
            raise ParamsError(f"pump.{key} holds a current that is not positive")

    dtc = params["dtc"]
    dtc_temps = _ascending("dtc.temps", dtc["temps"])
    delay = _shape("dtc.delay_s", dtc["delay_s"], (dtc_temps.size, CODES))
    if np.any(np.diff(delay, axis=1) < 0):
        raise ParamsError("dtc.delay_s is not monotonic in code")

    for key in ("r_ohm", "c1_f", "c2_f"):
        if not float(params["filter"][key]) > 0:
            raise ParamsError(f"filter.{key} must be positive")
    window = params["window"]
    if not float(window["low_v"]) < float(window["preset_v"]) < float(window["high_v"]):
        raise ParamsError("window: the preset must lie between the thresholds")
    noise = params["noise"]
    _shape("noise.bias_hz2", noise["bias_hz2"], _ascending("noise.bias_f_hz", noise["bias_f_hz"]).shape)

    # trim of the arbiter, all keys or none
    arbiter = params["arbiter"]
    present = [key for key in TRIM_KEYS if key in arbiter]
    if present and len(present) != len(TRIM_KEYS):
        raise ParamsError(f"arbiter has {', '.join(present)} but not every one of {', '.join(TRIM_KEYS)}")
    if present:
        step, low, high = (float(arbiter[key]) for key in TRIM_KEYS)
        if not (np.isfinite([step, low, high]).all() and step > 0 and low < 0 < high):
            raise ParamsError("arbiter trim: the step must be positive, the shift at code 0 negative "
                              "and at code 127 positive")
    return params


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: no such parameter file")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: {error}") from None
    return check(params)


def save(params, path):
    check(params)
    Path(path).write_text(json.dumps(params, indent=1, default=_plain) + "\n")


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON")
