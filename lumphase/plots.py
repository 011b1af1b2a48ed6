# =============================================================================
# plots.py : lock transient plot from a loop bench run
# =============================================================================
"""Plot the control voltage of the settling and transistor runs of one corner.

    python3 -m lumphase.plots RUN_FOLDER OUTPUT.png
"""

import argparse
import sys
from pathlib import Path

from lumphase.waves import WaveError, read_wrdata


def lock_figure(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    settle = read_wrdata(folder / "settle.txt")
    xtor = read_wrdata(folder / "xtor.txt")
    for name, data in (("settle.txt", settle), ("xtor.txt", xtor)):
        if "vctrl" not in data:
            raise WaveError(f"{folder / name}: no vctrl column")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=90)
    left.plot(settle["time"] * 1e6, settle["vctrl"], linewidth=0.8)
    left.set_title("settling run (behavioural ring, mmd)", fontsize=9)
    left.set_xlabel("time (us)")
    left.set_ylabel("vctrl (V)")
    right.plot(xtor["time"] * 1e9, xtor["vctrl"] * 1e3, linewidth=0.8, color="C1")
    right.set_title("transistor run after the phase step", fontsize=9)
    right.set_xlabel("time (ns)")
    right.set_ylabel("vctrl (mV)")
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    figure.suptitle(f"lock at 666.67 MHz, {folder.name}, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lumphase.plots")
    parser.add_argument("folder", type=Path, help="run folder of the loop bench at one corner")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        lock_figure(args.folder, args.output)
    except WaveError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
