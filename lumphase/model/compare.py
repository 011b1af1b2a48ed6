# =============================================================================
# compare.py : model against the loop bench's transistor run
# =============================================================================
"""The model's answer to the loop bench's transistor run after its phase step.

The loop bench builds the set that it compares from its own block fits (DTC,
divider and ring at the corner) and from the pump and filter runs, which are
DC and AC runs of a few seconds. The model then starts from the transistor
run's measured state: the filter voltages ahead of the first loop cycle, the
phase error of that cycle, and the ring's free-running frequency in the open
top at the settled vctrl.
"""

import math

import numpy as np

from lumphase import modulator_ref
from lumphase.model import params as model_params
from lumphase.model.nominal import nominal
from lumphase.model.tables import Tables
from lumphase.model.timedomain import RunError, Runs, step_response


class CompareError(ValueError):
    """Phase errors that cannot be compared."""


def model_error_pct(transistor, model, step):
    """RMS difference of two phase-error lists as a share of the step, in %."""
    try:
        transistor = np.asarray(transistor, dtype=float)
        model = np.asarray(model, dtype=float)
    except (TypeError, ValueError) as error:
        raise CompareError(f"the phase errors are not numeric: {error}") from None
    if transistor.ndim != 1 or transistor.size == 0:
        raise CompareError("the transistor run gave no phase errors")
    if model.shape != transistor.shape:
        raise CompareError(f"{model.size} model cycles against {transistor.size} transistor cycles")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise CompareError("a phase error is not finite")
    if not (math.isfinite(step) and step != 0):
        raise CompareError("the step must be a finite, non-zero time")
    return float(100 * np.sqrt(np.mean((transistor - model) ** 2)) / abs(step))


def model_steps(params, channel, band, vctrl, gain, step, cycles, icp):
    """The model's phase errors after the step, one for each of cycles reference cycles."""
    nint, frac_num, frac_den = channel
    try:
        return step_response(params, nint, frac_num, frac_den, band, vctrl, modulator_ref.gain_word(gain),
                             step, cycles=cycles, icp=icp)
    except (RunError, ValueError) as error:
        raise CompareError(f"the model's step response failed: {error}") from None


# =============================================================================
# Comparison set from the loop bench's own fits
# =============================================================================
LOCK_CYCLES = 600


def comparison_set(corner, fits, temp, process=None):
    """Parameter set of the loop's own block fits, with the pump and filter run at the corner.

    fits holds band, vctrl and frequency (the top-scaled ring fit), dtc_codes
    and dtc_delays (the loaded DTC fit), divider_delay, and optionally lag_s
    with lag_vctrl_v. Bands other than the fitted one carry its curve, since
    the step response reads that band only. The arbiter, reset overlap and
    noise keep the nominal set's values, which a run without noise and with
    the gain held does not read, apart from the reset overlap.
    """
    from lumphase.model import runs
    from lumphase.model.bench import WINDOW_SHARE

    vdd = corner.vdd
    grid, up, down, pump_s = runs.pump_currents(corner, corner.header)
    r_ohm, c1_f, c2_f, taps, filter_s = runs.filter_run(corner, corner.header)
    codes = np.asarray(fits["dtc_codes"], dtype=float)
    delays = np.asarray(fits["dtc_delays"], dtype=float)
    if codes[0] != 0 or codes[-1] != model_params.CODES - 1 or np.any(np.diff(delays) <= 0):
        raise CompareError("the DTC fit must rise from code 0 to code 255")
    frequency = np.asarray(fits["frequency"], dtype=float)

    params = nominal()
    params["note"] = (f"built at {corner.name} by the loop bench from its DTC, divider and ring fits "
                      f"(ring band {fits['band']} only) and the model's pump and filter runs")
    params["corner"] = {"name": corner.name, "process": process or corner.name.split("_")[0], "vdd": vdd,
                        "temp": float(temp)}
    params["ring"] = {"temps": [float(temp)], "vctrl": [float(value) for value in fits["vctrl"]],
                      "freq_hz": np.tile(frequency, (1, model_params.BANDS, 1)), "band": int(fits["band"])}
    if "lag_s" in fits:
        params["ring"].update(lag_s=list(fits["lag_s"]), lag_vctrl_v=list(fits["lag_vctrl_v"]))
    params["dtc"] = {"temps": [float(temp)],
                     "delay_s": np.interp(np.arange(model_params.CODES), codes, delays)[None, :]}
    params["pump"] = {"vctrl": grid, "up_a": up, "down_a": down, "reset_s": params["pump"]["reset_s"]}
    params["filter"] = {"r_ohm": r_ohm, "c1_f": c1_f, "c2_f": c2_f}
    params["divider"] = {"delay_s": float(fits["divider_delay"])}
    params["window"] = {"low_v": WINDOW_SHARE[0] * vdd, "high_v": WINDOW_SHARE[1] * vdd,
                        "preset_v": taps[0], "preset_hi_v": taps[1]}
    return model_params.check(params), pump_s + filter_s


def run_at(params, band, vctrl, frequency):
    """The set with its ring scaled so that band runs at frequency at vctrl."""
    tables = Tables(params)
    fitted, _ = tables.ring(band, tables.corner_temp, vctrl)
    scaled = dict(params, ring=dict(params["ring"], freq_hz=np.asarray(params["ring"]["freq_hz"]) * frequency / fitted))
    return model_params.check(scaled), frequency / fitted


def locked_levels(params, channel, band, vctrl, gain_word, icp, cycles=LOCK_CYCLES):
    """Mean locked phase error of each residue over whole fraction periods at the end of a run."""
    nint, frac_num, frac_den = channel
    runs = Runs.locked(params, nint, frac_num, frac_den, band, vctrl, gain_word, icp=icp)
    records = [runs.step() for _ in range(cycles)]
    if not records[-1]["alive"][0]:
        raise CompareError("the model slipped a cycle while it locked")
    periods = max(1, min(cycles // frac_den // 2, 200 // frac_den + 1))
    levels = {}
    for record in records[-periods * frac_den:]:
        levels.setdefault(int(record["residue"][0]), []).append(float(record["error"][0]))
    return {residue: float(np.mean(values)) for residue, values in levels.items()}


def start_response(params, channel, band, gain_word, icp, start, first, cycles):
    """Phase errors, less the model's own locked level of each residue, from a measured state.

    start holds vctrl and vz ahead of the first loop cycle. The first cycle
    is placed so that its error less the locked level equals first, as the
    transistor run's did, and the model then runs on its own.
    """
    nint, frac_num, frac_den = channel
    try:
        levels = locked_levels(params, channel, band, start["vctrl"], gain_word, icp)
        runs = Runs.locked(params, nint, frac_num, frac_den, band, start["vctrl"], gain_word, icp=icp)
        residue = int(runs.residue[0])
        if residue not in levels:
            raise CompareError(f"residue {residue} never came in the model's locked run")
        runs = Runs.locked(params, nint, frac_num, frac_den, band, start["vctrl"], gain_word, icp=icp,
                           error=levels[residue] + first)
        runs.vz[:] = start["vz"]
        deviation = []
        for _ in range(cycles):
            record = runs.step()
            if not record["alive"][0]:
                raise CompareError("the model slipped a cycle after the step")
            deviation.append(float(record["error"][0]) - levels[int(record["residue"][0])])
    except (RunError, ValueError, KeyError) as error:
        raise CompareError(f"the model's run from the measured state failed: {error}") from None
    return np.array(deviation)


def loop_agreement(params, channel, band, gain, icp_bits, start, deviation, step):
    """model_error_pct of the transistor run's deviation list, and the model's own list."""
    icp = sum(bit << index for index, bit in enumerate(icp_bits))
    deviation = np.asarray(deviation, dtype=float)
    if deviation.ndim != 1 or deviation.size < 2:
        raise CompareError("the transistor run gave fewer than two phase errors")
    model = start_response(params, channel, band, modulator_ref.gain_word(gain), icp, start, deviation[0],
                           deviation.size)
    return model_error_pct(deviation, model, step), model


# =============================================================================
# Saved deviation list for the tests
# =============================================================================
CASE_NOTE = ("Written by python3 -m lumphase.model.compare from the model's own step response on "
             "tests/cases/model_nominal.json (band 8, vctrl 0.85 V, gain 123.0, icp 1, 13 + 1/3, "
             "200 ps, 15 cycles); it stands in for a transistor run's deviation list.")
CASE = {"channel": (13, 1, 3), "band": 8, "vctrl": 0.85, "gain": 123.0, "step": 200e-12, "cycles": 15, "icp": 1}


def main():
    import json
    from pathlib import Path

    root = Path(__file__).resolve().parents[2]
    params = model_params.load(root / "tests" / "cases" / "model_nominal.json")
    deviation = model_steps(params, CASE["channel"], CASE["band"], CASE["vctrl"], CASE["gain"], CASE["step"],
                            CASE["cycles"], CASE["icp"])
    case = {"note": CASE_NOTE, **CASE, "deviation_s": [float(value) for value in deviation]}
    (root / "tests" / "cases" / "loop_deviation_model.json").write_text(json.dumps(case, indent=1) + "\n")


if __name__ == "__main__":
    main()
