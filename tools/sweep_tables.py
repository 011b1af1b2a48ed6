#!/usr/bin/env python3
# =============================================================================
# sweep_tables.py : gm/ID and inverter-delay tables from the PDK
# =============================================================================
"""Sweep gm/ID and inverter-delay tables from the SKY130 models with ngspice.

Example:  python3 tools/sweep_tables.py --corner ss --vdd 1.71 --temp 125
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lumphase.waves import WaveError, read_wrdata  # noqa: E402

# -----------------------------------------------------------------------------
# Sweep settings
# -----------------------------------------------------------------------------
DEVICES = {
    # name             polarity  shortest L (um) the models bin
    "nfet_01v8":      ("n",      0.15),
    "pfet_01v8":      ("p",      0.15),
    "nfet_01v8_lvt":  ("n",      0.15),
    "pfet_01v8_lvt":  ("p",      0.35),
}
GMID_LENGTHS   = [0.15, 0.30, 0.50, 1.0, 2.0]
INVERTER_L     = [0.15, 0.30]
INVERTER_WN    = [0.5, 1.0, 2.0, 4.0]
LOADS_FF       = [5, 10, 20, 50]
DIFFUSION_UM   = 0.29
CORNERS        = ["tt", "ss", "ff", "sf", "fs"]

# Delays are swept at 100 MHz so that every output settles between edges, even at 50 fF.
# Power is the measured energy per cycle scaled to the requested rate.
SETTLE_PERIOD  = 10e-9

ERROR_PATTERN  = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|"
                            r"simulation interrupted|no simulations run|timestep too small",
                            re.IGNORECASE | re.MULTILINE)
MEASURE_LINE   = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)",
                            re.IGNORECASE | re.MULTILINE)


class SweepError(RuntimeError):
    """An ngspice run that failed or gave no usable result."""


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def corner_tag(corner, temp, vdd):
    """Name a corner as the sign-off configuration does, e.g. ss_n40C_1v71."""
    degrees = f"n{-round(temp):02d}" if temp < 0 else f"{round(temp):03d}"
    return f"{corner}_{degrees}C_{vdd:.2f}".replace(".", "v")


def junctions(width):
    """Drain or source area and perimeter for one finger of the given width (um)."""
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def device_lengths(device):
    shortest = DEVICES[device][1]
    kept = [length for length in GMID_LENGTHS if length >= shortest - 1e-9]
    if shortest not in kept:
        kept.insert(0, shortest)
    return sorted(kept)


def check_log(text, what):
    """Raise SweepError if an ngspice log is empty or reports an error."""
    if not text.strip():
        raise SweepError(f"{what}: ngspice printed nothing")
    found = ERROR_PATTERN.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise SweepError(f"{what}: ngspice reported an error: {line}")


def parse_measures(text, names, what):
    """Return {name: value} for every requested measure printed in an ngspice log."""
    values = {}
    for match in MEASURE_LINE.finditer(text):
        values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise SweepError(f"{what}: {len(missing)} measure(s) missing from the ngspice log: {shown}")
    return {name: values[name.lower()] for name in names}


def run_ngspice(deck_path, what, ngspice="ngspice"):
    log_path = deck_path.with_suffix(".log")
    try:
        result = subprocess.run([ngspice, "-b", deck_path.name], cwd=deck_path.parent,
                                capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise SweepError(f"{what}: cannot run {ngspice!r} (is ngspice installed?)") from None
    except subprocess.TimeoutExpired:
        raise SweepError(f"{what}: ngspice did not finish in 30 minutes") from None
    text = result.stdout + "\n" + result.stderr
    log_path.write_text(text)
    if result.returncode != 0:
        raise SweepError(f"{what}: ngspice exited with code {result.returncode} (log {log_path})")
    check_log(text, f"{what} (log {log_path})")
    return text


def deck_header(title, lib, corner, temp):
    return [title, f".lib {lib} {corner}", f".temp {temp:g}", ""]


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


# -----------------------------------------------------------------------------
# gm/ID sweep
# -----------------------------------------------------------------------------
def gmid_deck(args):
    lines = deck_header("* gm/ID sweep", args.lib, args.corner, args.temp)
    lines += ["vgn gn 0 0", f"vdn dn 0 {args.vds:g}", "egp gp 0 gn 0 -1", f"vdp dp 0 {-args.vds:g}", ""]
    probes = {}
    for device, (polarity, _) in DEVICES.items():
        for index, length in enumerate(device_lengths(device)):
            name = f"x{device}_{index}"
            drain, gate = ("dn", "gn") if polarity == "n" else ("dp", "gp")
            lines.append(f"{name} {drain} {gate} 0 0 sky130_fd_pr__{device} "
                         f"w={args.width:g} l={length:g} {junctions(args.width)}")
            inner = f"@m.{name}.msky130_fd_pr__{device}"
            probes[(device, length)] = {key: f"{inner}[{key}]" for key in ("id", "gm", "gds", "vth", "cgg")}
    every = [probe for group in probes.values() for probe in group.values()]
    steps = round(args.vdd / args.step)
    lines += ["", ".control", "set num_threads=1", "save v(gn) " + " ".join(every),
              f"dc vgn 0 {args.vdd:g} {args.step:g}",
              "let time = v(gn)", "setscale time",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata gmid.dat " + " ".join(every), ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, steps + 1


def gmid_tables(args, folder):
    deck, probes, points = gmid_deck(args)
    deck_path = folder / "gmid.sp"
    deck_path.write_text(deck)
    run_ngspice(deck_path, "gm/ID sweep", args.ngspice)
    try:
        data = read_wrdata(folder / "gmid.dat")
    except WaveError as error:
        raise SweepError(f"gm/ID sweep: {error}") from None
    if len(data["time"]) != points:
        raise SweepError(f"gm/ID sweep: {len(data['time'])} points where {points} were swept")

    written = []
    for device, (polarity, _) in DEVICES.items():
        rows = []
        for length in device_lengths(device):
            probe = probes[(device, length)]
            try:
                columns = {key: data[name] for key, name in probe.items()}
            except KeyError as missing:
                raise SweepError(f"gm/ID sweep: no column {missing} in gmid.dat") from None
            for point, vgs in enumerate(data["time"]):
                current = abs(columns["id"][point])
                if current <= 0:
                    continue
                gm = abs(columns["gm"][point])
                cgg = abs(columns["cgg"][point])
                ft = gm / (2 * math.pi * cgg) / 1e9 if cgg > 0 else float("nan")
                rows.append([f"{length:g}", f"{vgs:.4f}", f"{current / args.width:.5e}",
                             f"{gm / current:.5g}", f"{abs(columns['gds'][point]) / current:.5g}",
                             f"{abs(columns['vth'][point]):.4f}", f"{ft:.4g}"])
        path = folder / f"gmid_{device}.csv"
        write_csv(path, ["l", "vgs", "id_per_um", "gm_over_id", "gds_over_id", "vth", "ft_ghz"], rows)
        lengths = ", ".join(f"{length:g}" for length in device_lengths(device))
        written.append(f"{path}: {device}, L = {lengths} um, VDS = {args.vds:g} V, "
                       f"W = {args.width:g} um, {len(rows)} rows")
    return written


# -----------------------------------------------------------------------------
# Inverter delay
# -----------------------------------------------------------------------------
def inverter_cases():
    return [(length, wn, load) for length in INVERTER_L for wn in INVERTER_WN for load in LOADS_FF]


def inverter(name, output, input_net, supply, length, wn):
    wp = 2 * wn
    return [f"xn{name} {output} {input_net} 0 0 sky130_fd_pr__nfet_01v8 w={wn:g} l={length:g} {junctions(wn)}",
            f"xp{name} {output} {input_net} {supply} {supply} sky130_fd_pr__pfet_01v8 "
            f"w={wp:g} l={length:g} {junctions(wp)}"]


def inverter_deck(args):
    period = SETTLE_PERIOD
    half = args.vdd / 2
    lines = deck_header("* inverter delay", args.lib, args.corner, args.temp)
    lines += [f"vdd vdd 0 {args.vdd:g}",
              f"vin in 0 pulse(0 {args.vdd:g} 100p 50p 50p {period / 2 - 50e-12:.4g} {period:.4g})", ""]
    names = []

    # Every case gets its own driver of equal size, so the input edge scales with the device.
    for case, (length, wn, load) in enumerate(inverter_cases()):
        lines += inverter(f"drive{case}", f"mid{case}", "in", "vdd", length, wn)
        lines += inverter(f"dut{case}", f"out{case}", f"mid{case}", f"sup{case}", length, wn)
        lines += [f"vsup{case} sup{case} 0 {args.vdd:g}", f"cload{case} out{case} 0 {load:g}f",
                  f".meas tran tphl{case} trig v(mid{case}) val={half:g} rise=2 "
                  f"targ v(out{case}) val={half:g} fall=2",
                  f".meas tran tplh{case} trig v(mid{case}) val={half:g} fall=2 "
                  f"targ v(out{case}) val={half:g} rise=2",
                  f".meas tran isup{case} avg i(vsup{case}) from={period:.4g} to={3 * period:.4g}", ""]
        names += [f"tphl{case}", f"tplh{case}", f"isup{case}"]
    lines += [".control", "set num_threads=1", f"tran 1p {3 * period:.4g} 0 2p", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def inverter_table(args, folder):
    deck, names = inverter_deck(args)
    deck_path = folder / "inverter.sp"
    deck_path.write_text(deck)
    text = run_ngspice(deck_path, "inverter delay", args.ngspice)
    values = parse_measures(text, names, "inverter delay")

    rows = []
    for case, (length, wn, load) in enumerate(inverter_cases()):
        fall, rise = values[f"tphl{case}"], values[f"tplh{case}"]
        if fall <= 0 or rise <= 0:
            raise SweepError(f"inverter delay: case {case} has a delay of zero or less "
                             f"({fall:.3g}, {rise:.3g} s)")
        energy = abs(values[f"isup{case}"]) * args.vdd * SETTLE_PERIOD
        rows.append([f"{length:g}", f"{wn:g}", f"{2 * wn:g}", f"{load:g}",
                     f"{(fall + rise) / 2 * 1e12:.2f}", f"{fall * 1e12:.2f}", f"{rise * 1e12:.2f}",
                     f"{energy * 1e15:.2f}", f"{energy * args.freq * 1e6 * 1e6:.3f}"])
    path = folder / "inverter_delay.csv"
    write_csv(path, ["l", "wn", "wp", "cload_ff", "tpd_ps", "tphl_ps", "tplh_ps", "energy_fj", "power_uw"],
              rows)
    return [f"{path}: nfet/pfet_01v8 inverters, {len(rows)} rows, power at {args.freq:g} MHz"]


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def parse_arguments(argv=None):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser = argparse.ArgumentParser(description="Sweep gm/ID and inverter-delay tables from the SKY130 models.")
    parser.add_argument("--corner", choices=CORNERS, default="tt", help="process corner (default tt)")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply in V (default 1.8)")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C (default 27)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tables",
                        help="output folder (default build/tables)")
    parser.add_argument("--vds", type=float, default=0.9, help="gm/ID drain bias in V (default 0.9)")
    parser.add_argument("--width", type=float, default=2.0, help="gm/ID device width in um (default 2)")
    parser.add_argument("--step", type=float, default=0.01, help="VGS step in V (default 0.01)")
    parser.add_argument("--freq", type=float, default=500.0, help="inverter toggle rate in MHz (default 500)")
    parser.add_argument("--only", choices=["gmid", "inverter"], help="sweep one table only")
    parser.add_argument("--lib", default=f"{pdk}/sky130A/libs.tech/combined/sky130.lib.spice",
                        help="model library (default from $PDK_ROOT)")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    args = parser.parse_args(argv)
    if not 0.5 <= args.vdd <= 2.0:
        parser.error("--vdd must lie between 0.5 and 2.0 V")
    if not -55 <= args.temp <= 150:
        parser.error("--temp must lie between -55 and 150 C")
    if args.freq <= 0 or args.step <= 0 or args.width <= 0:
        parser.error("--freq, --step and --width must be positive")
    if not Path(args.lib).is_file():
        parser.error(f"model library {args.lib} not found (set PDK_ROOT or --lib)")
    return args


def main(argv=None):
    args = parse_arguments(argv)
    folder = args.out / corner_tag(args.corner, args.temp, args.vdd)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    try:
        written = []
        if args.only in (None, "gmid"):
            written += gmid_tables(args, folder)
        if args.only in (None, "inverter"):
            written += inverter_table(args, folder)
    except SweepError as error:
        print(f"sweep_tables: {error}", file=sys.stderr)
        return 1
    for line in written:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
