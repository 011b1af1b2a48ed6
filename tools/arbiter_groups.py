# =============================================================================
# arbiter_groups.py : arbiter offset with mismatch in one device group
# =============================================================================
"""Run as ``python3 tools/arbiter_groups.py RUN_FOLDER [--samples N]``.

RUN_FOLDER is a pfd bench run of signoff at the corner to study (its run.sp
and cells.spice give the header and the blocks). Every other device of the
PFD gets mult=1e12, which the kit's models use only in the mismatch term, so
the seeds draw the same values and only the group keeps its share.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lumphase.corner import BenchError, Corner  # noqa: E402
from lumphase.model import runs  # noqa: E402

QUIET = "mult=1e12"
KIT_DEVICE = re.compile(r"^(X\S+\s.*\ssky130_fd_pr__\S+\s.*)$", re.M)

# -----------------------------------------------------------------------------
# Device groups of the PFD, by instance name
# -----------------------------------------------------------------------------
GROUPS = {
    "edge flip-flops":  r"XFU|XFD",
    "reset path":       r"XRST|XRD1|XRD2",
    "input inverters":  r"XM[NP][12]",
    "pump drivers":     r"XM[NP]1[0-3][ab]|XM[NP]2[0-9]",
    "arbiter inverters": r"XM[NP]6[01]",
    "trim":             r"XL[UD]\w+|XT[NP]\d[np]",
    "mutex":            r"XM[NP]6[2-5]",
    "latch":            r"XM[NP]6[6-9]|XM[NP]7[01]",
    "retiming":         r"XRI|XFS",
    "all":              r".*",
    "none":             r"(?!)",
}


def quiet_kit(text, suffix="_quiet"):
    """Copies of every kit cell in text with mismatch off, under new names."""
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(sky130_fd_sc_hd__\S+).*?^\.ends.*?$", text, re.M | re.S):
        body = KIT_DEVICE.sub(lambda found: f"{found.group(1)} {QUIET}", match.group(0))
        name = match.group(1)
        cells[name] = body.replace(f".subckt {name}", f".subckt {name}{suffix}", 1)
    return cells


def pfd_variant(text, pattern, suffix="_quiet"):
    """The pfd subcircuit with mismatch kept only on instances matching pattern."""
    match = re.search(r"^\.subckt\s+pfd\s.*?^\.ends.*?$", text, re.M | re.S)
    if not match:
        raise BenchError("no pfd subcircuit in the netlist")
    keep = re.compile(rf"(?:{pattern})$")
    lines = []
    for line in match.group(0).splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and not keep.match(words[0]):
            if "sky130_fd_pr__" in line:
                line = re.sub(r"\s+mult=\S+", "", re.sub(r"\s*\$.*$", "", line)) + f" {QUIET}"
            else:
                cell = next((word for word in words if word.startswith("sky130_fd_sc_hd__")), None)
                if cell:
                    line = line.replace(cell, cell + suffix)
        lines.append(line)
    return text[:match.start()] + "\n".join(lines) + text[match.end():]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--samples", type=int, default=4)
    parser.add_argument("--groups", default=",".join(GROUPS))
    parser.add_argument("--out", type=Path, default=Path("build/arbiter_groups"))
    options = parser.parse_args(argv)

    deck = (options.folder / "run.sp").read_text().splitlines()
    end = next(index for index, line in enumerate(deck) if line.startswith(".include cells.spice"))
    header_text = "\n".join(deck[:end]) + "\n"
    vdd = float(re.search(r"^\.param vdd=(\S+)", header_text, re.M).group(1))
    cells = (options.folder / "cells.spice").read_text()
    quiet = quiet_kit(cells)

    for name in options.groups.split(","):
        folder = (options.out / re.sub(r"\W+", "_", name)).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "cells.spice"
        netlist.write_text(pfd_variant(cells, GROUPS[name]) + "\n" + "\n".join(quiet.values()) + "\n")
        header = folder / "header.spice"
        header.write_text(header_text)
        corner = Corner(name, header, netlist, folder, vdd)
        offsets, thresholds = [], []
        for seed in range(1, options.samples + 1):
            variant = runs.header_variant(corner, f"s{seed:02d}", seed=seed)
            try:
                result = runs.arbiter_run(corner, f"arbiter_s{seed:02d}", variant, 0.85, 1,
                                          sweep=runs.SAMPLE_ERRORS_PS, period=runs.SAMPLE_PERIOD)
            except BenchError as error:
                print(f"{name} seed {seed}: {error}", flush=True)
                offsets.append(np.nan)
                thresholds.append(np.nan)
                continue
            offsets.append(result["offset"] * 1e12)
            thresholds.append(result["threshold"] * 1e12)
            print(f"{name} seed {seed}: offset {offsets[-1]:+.1f} ps, pin threshold "
                  f"{thresholds[-1]:+.1f} ps, {result['seconds']:.0f} s", flush=True)
        print(f"{name}: offset rms {np.sqrt(np.nanmean(np.square(offsets))):.1f} ps, pin threshold rms "
              f"{np.sqrt(np.nanmean(np.square(thresholds))):.1f} ps", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
