# =============================================================================
# plots.py : datasheet plots from signoff run folders
# =============================================================================
"""Plots for the datasheet, from the folders of signoff runs.

    python3 -m lumphase.plots lock RUN_FOLDER OUTPUT.png
    python3 -m lumphase.plots tuning BENCH_FOLDER OUTPUT.png
    python3 -m lumphase.plots curves SETS_FOLDER OUTPUT.png
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from lumphase.waves import WaveError, read_wrdata

TYPICAL = "tt_027C_1v80"
CURVE_POINTS = 121
RUN_NOTE = re.compile(r"run at commit (\w+)")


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


# =============================================================================
# Tuning curves of the fitted sets
# =============================================================================
def fitted_sets(folder):
    """{corner: Tables} of every fitted set model_<corner>.json in folder, the nominal set left out."""
    from lumphase.model import params as model_params
    from lumphase.model.tables import Tables

    sets = {}
    for path in sorted(Path(folder).glob("model_*.json")):
        corner = path.stem[len("model_"):]
        if corner == "nominal":
            continue
        try:
            sets[corner] = Tables(model_params.load(path))
        except (OSError, ValueError) as error:
            raise WaveError(f"{path}: {error}") from None
    if TYPICAL not in sets:
        raise WaveError(f"{folder}: no fitted set model_{TYPICAL}.json")
    if len(sets) < 3:
        raise WaveError(f"{folder}: {len(sets)} fitted sets, three or more are needed")
    return sets


def window_mean_hz(tables):
    """Mean frequency of every band inside the window, at the set's corner."""
    grid = np.linspace(tables.low_v, tables.high_v, 11)
    return float(np.mean([[tables.ring(band, tables.corner_temp, float(v))[0] for v in grid]
                          for band in range(tables.ring_freq.shape[1])]))


def curve_corners(sets):
    """Typical, then the fastest and the slowest set by the mean frequency inside the window."""
    others = sorted((window_mean_hz(tables), corner) for corner, tables in sets.items() if corner != TYPICAL)
    return [(TYPICAL, "typical"), (others[-1][1], "fastest"), (others[0][1], "slowest")]


def set_run(tables):
    match = RUN_NOTE.search(str(tables.params.get("note", "")))
    if not match:
        raise WaveError("a fitted set names no run (note without 'run at commit')")
    return match[1]


def curves_figure(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sets = fitted_sets(folder)
    chosen = curve_corners(sets)
    runs = sorted({set_run(sets[corner]) for corner, _ in chosen})

    figure, axes = plt.subplots(1, 3, figsize=(9, 3.6), dpi=80, sharey=True)
    colours = plt.get_cmap("viridis")
    for axis, (corner, role) in zip(axes, chosen):
        tables = sets[corner]
        vctrl = tables.ring_vctrl
        fine = np.linspace(vctrl[0], vctrl[-1], CURVE_POINTS)
        bands = tables.ring_freq.shape[1]
        for band in range(bands):
            row = tables.ring_row(band, tables.corner_temp)[0]
            curve = [tables.ring(band, tables.corner_temp, float(v))[0] for v in fine]
            colour = colours(band / (bands - 1))
            axis.plot(fine, np.array(curve) / 1e6, color=colour, linewidth=0.8,
                      label=f"band {band}" if band in (0, bands - 1) else None)
            axis.plot(vctrl, row / 1e6, ".", color=colour, markersize=2.5)
        for threshold in (tables.low_v, tables.high_v):
            axis.axvline(threshold, color="black", linestyle="--", linewidth=0.7)
        for limit in (500, 800):
            axis.axhline(limit, color="grey", linewidth=0.5)
        axis.set_title(f"{corner} ({role})", fontsize=9)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("ring frequency (MHz)", fontsize=8)
    axes[0].legend(fontsize=6, loc="upper left")
    figure.suptitle(f"settled ring table of the model bench at {', '.join(runs)} at each corner's temperature, "
                    "window thresholds dashed", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lumphase.plots")
    parser.add_argument("kind", choices=["lock", "tuning", "curves"])
    parser.add_argument("folder", type=Path,
                        help="loop run folder of one corner, the tuning bench folder, or the folder of fitted sets")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    makers = {"lock": lock_figure, "tuning": tuning_figure, "curves": curves_figure}
    try:
        makers[args.kind](args.folder, args.output)
    except WaveError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
