# =============================================================================
# plots.py : datasheet plots from signoff run folders
# =============================================================================
"""Plots for the datasheet, from the folders of signoff runs.

    python3 -m lumphase.plots lock RUN_FOLDER OUTPUT.png
    python3 -m lumphase.plots tuning BENCH_FOLDER OUTPUT.png
"""

import argparse
import re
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


BAND_FIGURE = re.compile(r"^f_b(\d\d)_(lo|hi) = (\S+)$")


def band_table(log):
    """{(band, "lo" or "hi"): MHz} from the figures that the tuning bench printed."""
    log = Path(log)
    if not log.is_file():
        raise WaveError(f"{log}: no such tuning log")
    table = {}
    for line in log.read_text(errors="replace").splitlines():
        match = BAND_FIGURE.match(line.strip())
        if match:
            try:
                table[int(match[1]), match[2]] = float(match[3])
            except ValueError:
                raise WaveError(f"{log}: not a number in {line.strip()!r}") from None
    if not table:
        raise WaveError(f"{log}: no band figures f_bNN_lo or f_bNN_hi")
    return table


def tuning_figure(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = sorted(path for path in Path(folder).iterdir() if (path / "command.log").is_file())
    if not corners:
        raise WaveError(f"{folder}: no corner folder with a command.log")
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=90)
    for index, corner in enumerate(corners):
        table = band_table(corner / "command.log")
        bands = sorted({band for band, _ in table})
        for end, style in (("lo", "-"), ("hi", "--")):
            values = [table.get((band, end), float("nan")) for band in bands]
            axis.plot(bands, values, style, color=f"C{index}", linewidth=1,
                      label=f"{corner.name}, {end} trip")
    for limit in (500, 800):
        axis.axhline(limit, color="black", linewidth=0.5)
    axis.set_xlabel("band")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("ring tuning at the window trip points, schematic", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lumphase.plots")
    parser.add_argument("kind", choices=["lock", "tuning"])
    parser.add_argument("folder", type=Path, help="loop run folder of one corner, or the tuning bench folder")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        (lock_figure if args.kind == "lock" else tuning_figure)(args.folder, args.output)
    except WaveError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
