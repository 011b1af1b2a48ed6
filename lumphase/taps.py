# =============================================================================
# taps.py : the preset ladder's two taps at the analog top, and the pump code
# =============================================================================
"""Taps bench: what the pump rule reads on the transistor top.

The logic's PUMP state counts divider cycles twice on the chosen band, with
vctrl preset to the upper ladder tap (preset and preset_hi high) and then to
the lower one (preset high, preset_hi low), and pump_rule picks icp from the
difference of the two counts. This bench drives preset and preset_hi at the
analog top's pins, reads vctrl at each level from an operating point of the
whole top at the corner, and prints

    tap_lower_v, tap_upper_v   vctrl at the two levels
    tap_span_pct               their difference as a share of vdd
    pump_band, pump_count_low, pump_count_high, pump_icp
                               band, counts and code of the shipped rule at
                               666.67 MHz (13 + 1/3), with the counts taken on
                               the ring of the corner's fitted set
                               (tests/cases) at the two measured taps

The rule's limits assume taps 0.2 V apart at 1.8 V, 11.1 % of vdd.
"""

import argparse
import re
import sys

from lumphase.channel import DEFAULT_CHANNEL, fit_divider
from lumphase.corner import ROOT, BenchError, Corner, figure, ngspice, render
from lumphase.model import operating
from lumphase.model import params as model_params
from lumphase.model.runs import echo_values
from lumphase.model.tables import Tables

TEMPLATE = ROOT / "benches" / "taps" / "taps.sp"
TOP = ROOT / "cir" / "lumphase.spice"
CASES = ROOT / "tests" / "cases"
CELLS = ("bias", "v2i", "ring", "outbuf", "dtc", "pfd", "cp", "lpf", "vwin", "div23")

# 666.67 MHz, the channel of the model bench's operating point
CHANNEL = (13, 1, 3)

# Nets of the top's pins: the reference low, start and preset high, the pump
# disabled, trim at mid-code 64, the ratio that the mmd's state was fitted at;
# every output on a net of its own name.
HIGH = {"start", "preset", "trim6"}
OWN = {"vdd", "preset_hi", "clk_ref", "clk_div", "sign", "vhi", "vlo", "vctrl",
       *(f"ph{index}" for index in range(8))}
LOW = {"ref", "bias_en_n", "fast", "cp_en", "icp0", "icp1", *(f"band{bit}" for bit in range(4)),
       *(f"code{bit}" for bit in range(8)),
       *(f"trim{bit}" for bit in range(6))}


def top_ports(text, name="lumphase"):
    """Port names of the top's subcircuit, in order, lowered."""
    match = re.search(rf"^\s*\.subckt\s+{name}\b(.*?)$((?:\n\s*\+.*$)*)", text, re.I | re.M)
    if match is None:
        raise BenchError(f"top: no subcircuit {name}")
    words = (match.group(1) + " " + match.group(2).replace("+", " ")).lower().split()
    if not words:
        raise BenchError(f"top: subcircuit {name} has no ports")
    return words


def port_nets(ports, nint):
    """The net of each of the top's ports, in the order of the ports."""
    nets = []
    for port in ports:
        if port == "vss":
            nets.append("0")
        elif re.fullmatch(r"ratio[0-4]", port):
            nets.append("hi" if nint >> int(port[-1]) & 1 else "lo")
        elif port in HIGH:
            nets.append("hi")
        elif port in LOW:
            nets.append("lo")
        elif port in OWN:
            nets.append(port)
        else:
            raise BenchError(f"top: no net for port {port}")
    for needed in ("vdd", "vss", "preset", "vctrl"):
        if needed not in ports:
            raise BenchError(f"top: no port {needed}")
    return nets


def read_taps(corner):
    ports = top_ports(TOP.read_text())
    if "preset_hi" not in ports:
        print("note: the top has no preset_hi pin, so the logic's line reaches nothing")
    state = fit_divider(corner, DEFAULT_CHANNEL)["state"]
    initial = "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(state.items()))
    text = render(TEMPLATE, {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT,
                             "PORTS": " ".join(port_nets(ports, DEFAULT_CHANNEL.nint)), "INITIAL": initial,
                             "VDD": f"{corner.vdd:g}"})
    ngspice(corner, "taps", text)
    log = (corner.directory / "taps.log").read_text(errors="replace")
    lower, = echo_values(log, "tap_lower_v", 1)
    upper, = echo_values(log, "tap_upper_v", 1)
    return lower, upper


def pump_point(corner_name, lower, upper):
    """Band, both counts and the rule's code at CHANNEL on the corner's fitted ring."""
    path = CASES / f"model_{corner_name}.json"
    if not path.is_file():
        raise BenchError(f"{path.relative_to(ROOT)}: no fitted set of this corner")
    params = model_params.load(path)
    params["window"] = dict(params["window"], preset_v=lower, preset_hi_v=upper)
    tables = Tables(model_params.check(params))
    ratio = operating.channel_ratio(*CHANNEL)
    band = operating.band_for(tables, ratio)
    low = operating.count(tables, band, lower, ratio, tables.corner_temp)
    high = operating.count(tables, band, upper, ratio, tables.corner_temp)
    return band, low, high, operating.pump_for(tables, band, ratio)


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m lumphase.taps").parse_args(argv)
    try:
        corner = Corner.from_environment()
        for block in CELLS:
            if not corner.has(block):
                raise BenchError(f"block {block} is not in the netlist")
        lower, upper = read_taps(corner)
        figure("tap_lower_v", lower)
        figure("tap_upper_v", upper)
        figure("tap_span_pct", 100 * (upper - lower) / corner.vdd)
        band, low, high, icp = pump_point(corner.name, lower, upper)
        figure("pump_band", band)
        figure("pump_count_low", low)
        figure("pump_count_high", high)
        figure("pump_icp", icp)
    except (BenchError, model_params.ParamsError, operating.OperatingError) as error:
        print(f"taps bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
