# =============================================================================
# noise_plot.py : phase noise by source at one channel, as a PNG
# =============================================================================
"""Draw the loop's phase noise by source for a parameter set.

    python3 -m lumphase.model.noise_plot tests/cases/model_nominal.json doc/phase_noise.png
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from lumphase.model import noise, operating
from lumphase.model import params as model_params
from lumphase.model.tables import Tables
from lumphase.model.transfer import Loop

CHANNEL = (13, 1, 3)


def draw(params, source, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tables = Tables(params)
    ratio = operating.channel_ratio(*CHANNEL)
    band = operating.band_for(tables, ratio)
    vctrl = operating.vctrl_for(tables, band, ratio / tables.reference_period, window=False)
    icp = operating.pump_for(tables, band, ratio)
    loop = Loop.at(tables, band, vctrl, icp, ratio)
    output_hz = ratio / tables.reference_period
    frequency, densities = noise.phase_noise(params, loop, output_hz)
    jitter = noise.jitter_by_source(params, loop, output_hz)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    total = np.zeros_like(frequency)
    for name in noise.SOURCES:
        total += densities[name]
        axis.semilogx(frequency, 10 * np.log10(densities[name] / 2), linewidth=0.9,
                      label=f"{name} ({jitter[name] * 1e12:.2f} ps)")
    axis.semilogx(frequency, 10 * np.log10(total / 2), color="black", linewidth=1.4,
                  label=f"sum ({jitter['total'] * 1e12:.2f} ps)")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-170, -70)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6.5, loc="lower left", ncol=2)
    corner = params["corner"]["name"]
    axis.set_title(f"Model estimate, {corner}, {output_hz / 1e6:.2f} MHz, band {band}, icp {icp}, "
                   f"fc {loop.unity_gain_hz() / 1e6:.2f} MHz\n{source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    params = model_params.load(arguments.params)
    note = str(params.get("note", ""))
    kind = "hand-written set, not fitted" if "not fitted" in note else "fitted set"
    if "ring_points" in params["noise"]:
        kind += ", ring noise measured"
    draw(params, f"{arguments.params.name} ({kind}), jitter over 10 kHz to 25 MHz", arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
