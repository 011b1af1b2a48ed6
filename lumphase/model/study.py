# =============================================================================
# study.py : model figures on a parameter set changed in one respect
# =============================================================================
"""Rerun part of the model's figures with one parameter changed.

    python3 -m lumphase.model.study PARAMS.json offset 16.2e-12 [sigma]
    python3 -m lumphase.model.study PARAMS.json drift 0.04
    python3 -m lumphase.model.study PARAMS.json pump 1.5

offset sets the arbiter's offset (and optionally its sigma) and reruns the
spurs; drift gives the ring a slope of that share per 60 C about the
corner's temperature and reruns the ramps; pump scales every pump current
and reruns the bandwidth and the spurs.
"""

import argparse
import copy
import sys

import numpy as np

from lumphase.model import figures as model_figures
from lumphase.model import params as model_params
from lumphase.model.tables import Tables


def with_offset(params, offset, sigma=None):
    changed = copy.deepcopy(params)
    changed["arbiter"]["offset_s"] = offset
    if sigma is not None:
        changed["arbiter"]["sigma_s"] = sigma
    return changed


def with_drift(params, per_60c):
    """Every band and vctrl point drifts by per_60c per 60 C, about the corner's own table."""
    changed = copy.deepcopy(params)
    temps = np.asarray(changed["ring"]["temps"], dtype=float)
    freq = np.asarray(changed["ring"]["freq_hz"], dtype=float)
    corner = float(changed["corner"]["temp"])
    nearest = int(np.argmin(np.abs(temps - corner)))
    changed["ring"]["freq_hz"] = [(freq[nearest] * (1 - per_60c) ** ((temp - temps[nearest]) / 60)).tolist()
                                  for temp in temps]
    return changed


def with_pump(params, scale):
    changed = copy.deepcopy(params)
    for key in ("up_a", "down_a"):
        changed["pump"][key] = (np.asarray(changed["pump"][key], dtype=float) * scale).tolist()
    return changed


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params")
    parser.add_argument("change", choices=("offset", "drift", "pump"))
    parser.add_argument("values", type=float, nargs="+")
    arguments = parser.parse_args()
    params = model_params.load(arguments.params)

    if arguments.change == "offset":
        changed = with_offset(params, *arguments.values[:2])
        result, _ = model_figures.spurs(changed, Tables(changed))
    elif arguments.change == "drift":
        changed = with_drift(params, arguments.values[0])
        result = model_figures.ramps(changed, Tables(changed))
    else:
        changed = with_pump(params, arguments.values[0])
        result = model_figures.bandwidth(Tables(changed))
        result.update(model_figures.spurs(changed, Tables(changed))[0])
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
