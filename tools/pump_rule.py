# =============================================================================
# pump_rule.py : bandwidth spread left by the logic's pump-code rule
# =============================================================================
"""Print the loop bandwidth and phase margin that the pump-code rule leaves.

Each row takes a parameter set (the nominal one, or it with the ring's
tuning slope, its frequency or the filter capacitors scaled), and reports
the least and greatest unity-gain frequency and the least phase margin over
every band and ratio that the model's bandwidth rows cover, with icp[1:0]
chosen by lumphase.logic_ref.pump_code on that set's counts.
"""

import argparse
import copy
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lumphase import logic_ref  # noqa: E402
from lumphase.model import figures  # noqa: E402
from lumphase.model import params as model_params  # noqa: E402
from lumphase.model.tables import Tables  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# (label, ring frequency scale, tuning slope scale about the preset, filter capacitor scale)
VARIANTS = [
    ("nominal", 1.0, 1.0, 1.0),
    ("slope x0.5", 1.0, 0.5, 1.0),
    ("slope x0.7", 1.0, 0.7, 1.0),
    ("slope x1.4", 1.0, 1.4, 1.0),
    ("slope x2.5", 1.0, 2.5, 1.0),
    ("ring x0.743", 0.743, 1.0, 1.0),
    ("capacitors x0.74", 1.0, 1.0, 0.74),
    ("capacitors x1.35", 1.0, 1.0, 1.35),
]


def variant(params, scale, slope, capacitors):
    changed = copy.deepcopy(params)
    vctrl = np.asarray(params["ring"]["vctrl"])
    freq = np.asarray(params["ring"]["freq_hz"])
    at_preset = np.argmin(abs(vctrl - params["window"]["preset_v"]))
    pivot = freq[:, :, at_preset:at_preset + 1]
    changed["ring"]["freq_hz"] = ((pivot + (freq - pivot) * slope) * scale).tolist()
    changed["filter"]["c1_f"] *= capacitors
    changed["filter"]["c2_f"] *= capacitors
    return Tables(model_params.check(changed))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", type=Path, default=ROOT / "tests" / "cases" / "model_nominal.json")
    arguments = parser.parse_args()
    params = model_params.load(arguments.params)
    print(f"pump limits {logic_ref.PUMP_LIMITS}, parameter set {arguments.params.name}")
    print(f"{'set':18s} {'bw_min_mhz':>10s} {'bw_max_mhz':>10s} {'pm_min_deg':>10s} {'icp':>5s}")
    for label, scale, slope, capacitors in VARIANTS:
        result = figures.bandwidth(variant(params, scale, slope, capacitors))
        icp = f"{result['bw_min_icp']}-{result['bw_max_icp']}"
        print(f"{label:18s} {result['bw_min_mhz']:10.2f} {result['bw_max_mhz']:10.2f} "
              f"{result['pm_min_deg']:10.1f} {icp:>5s}")


if __name__ == "__main__":
    main()
