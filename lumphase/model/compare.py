# =============================================================================
# compare.py : model against the loop bench's transistor run
# =============================================================================
"""The model's answer to the transistor run's reference phase step.

The loop bench calls ``loop_agreement`` after its transistor run. The model
is fitted at the same corner inside the call, so that the loop bench shares
no result with the model bench, and it is stepped from the same band, vctrl
and gain word by the same step.
"""

import math

import numpy as np

from lumphase import modulator_ref
from lumphase.model.timedomain import RunError, step_response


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


def loop_agreement(corner, band, vctrl, gain, step, deviation, channel, icp_bits):
    """Fit the model at the corner, step it as the transistors were, and return model_error_pct."""
    from lumphase.model import bench

    params = bench.fit_for_loop(corner)
    icp = sum(bit << index for index, bit in enumerate(icp_bits))
    model = model_steps(params, channel, band, vctrl, gain, step, len(deviation), icp)
    return model_error_pct(deviation, model, step)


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

    from lumphase.model import params as model_params

    root = Path(__file__).resolve().parents[2]
    params = model_params.load(root / "tests" / "cases" / "model_nominal.json")
    deviation = model_steps(params, CASE["channel"], CASE["band"], CASE["vctrl"], CASE["gain"], CASE["step"],
                            CASE["cycles"], CASE["icp"])
    case = {"note": CASE_NOTE, **CASE, "deviation_s": [float(value) for value in deviation]}
    (root / "tests" / "cases" / "loop_deviation_model.json").write_text(json.dumps(case, indent=1) + "\n")


if __name__ == "__main__":
    main()
