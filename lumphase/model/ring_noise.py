# =============================================================================
# ring_noise.py : ring device noise folded with its ISF
# =============================================================================
"""The ring's own frequency noise from device noise at the cycle's bias points.

Every node is held at its voltage at one moment of the kick-free run, and
``.noise`` gives each device's short-circuit noise current into n0 and n2.
With h(x) the ISF in rad per coulomb at phase x of the node's cycle, each
device's white density S_w(x) and flicker density K(x) / f fold into the
ring's one-sided frequency noise (the Hajimiri and Lee form, the noise's own
cycle modulation kept inside the average)

    white   = sum over devices of  mean( h^2 S_w ) / (4 pi^2)           Hz^2/Hz
    flicker = sum over devices of  mean( h sqrt(K) )^2 / (4 pi^2)       Hz^2, over f

n0 counts once and n2 for each of the seven other nodes. The bias lines and
the control path are left out, because their noise reaches every node at
once and is the bias source of the noise model.
"""

import math
import re
from pathlib import Path

import numpy as np

from lumphase.corner import BenchError, ngspice, render
from lumphase.model import isf, operating
from lumphase.model import noise as noise_model
from lumphase.model.runs import BANDS, DECKS, NODES, _fill

SNAPSHOTS = 8
NOISE_HZ = 1e6
OTHER_NODES = NODES - 1
FAST_HZ = 800e6
SLOW_BAND = 15

# -----------------------------------------------------------------------------
# Device groups of a ring node, by instance name
# -----------------------------------------------------------------------------
GROUPS = (
    ("starving pair", ("xmsp", "xmsn")),
    ("direct inverter", ("xmdp", "xmdn")),
    ("feedforward inverter", ("xmfp", "xmfn")),
    ("auxiliary inverter", ("xmap", "xman")),
    ("bank switches", ("xs0", "xs1", "xs2", "xs3", "xt0", "xt1", "xt2", "xt3")),
    ("pass gates", ("xmgpn", "xmgpp", "xmgpk", "xmgnn", "xmgnp", "xmgnk")),
    ("other", ()),
)
_DEVICE = re.compile(r"^onoise\.m\.xring\.xn(\d)\.(\w+)\.m\w+(\.1overf)?\s*=\s*(\S+)\s*$")


def group_of(device):
    for name, members in GROUPS:
        if device in members:
            return name
    return GROUPS[-1][0]


# =============================================================================
# Snapshots and deck
# =============================================================================
def snapshots(free, vdd, count=SNAPSHOTS):
    """Moments of an n0 cycle two cycles before the end of the kick-free run, and every node's voltage there.

    The cycle is taken early enough that every other node has a whole cycle
    of its own around each moment.
    """
    rises = isf._edges(free, 0, vdd / 2)[0]
    if rises.size < 4:
        raise BenchError("ring noise: the kick-free run has too few n0 cycles")
    first, period = rises[-3], rises[-2] - rises[-3]
    moments = first + (np.arange(count) + 0.5) / count * period
    volts = np.array([[np.interp(moment, free["time"], free[f"v(n{node})"]) for node in range(NODES)]
                      for moment in moments])
    return moments, volts


def holds(volts):
    lines = []
    for node, level in enumerate(volts):
        lines += [f"Vh{node}   h{node}   0  dc {level:.6f}", f"Vm{node}   h{node}   n{node}  0",
                  f"Hm{node}   i{node}   0  Vm{node} 1"]
    return "\n".join(lines)


def analyses(snapshot_volts, nodes, name, carrier_hz):
    lines = []
    for index, volts in enumerate(snapshot_volts):
        if index:
            lines += [f"alter vh{node} dc = {level:.6f}" for node, level in enumerate(volts)]
        for node in nodes:
            for suffix, frequency in (("", NOISE_HZ), ("_carrier", carrier_hz)):
                lines += [f"noise v(i{node}) Vdd lin 1 {frequency:.6g} {frequency:.6g} 1",
                          f"print all > {name}_s{index}_n{node}{suffix}.txt"]
    return "\n".join(lines)


def read_devices(path, node):
    """{device: (white, flicker at NOISE_HZ)} in A^2/Hz for the ring node's own devices."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such noise file")
    total, flicker = {}, {}
    for line in path.read_text().splitlines():
        found = _DEVICE.match(line.strip())
        if not found or int(found.group(1)) != node:
            continue
        try:
            value = float(found.group(4)) ** 2
        except ValueError:
            raise BenchError(f"{path}: not a number in {line.strip()!r}") from None
        (flicker if found.group(3) else total)[found.group(2)] = value
    if not total:
        raise BenchError(f"{path}: no device of ring node n{node}")
    if set(flicker) - set(total):
        raise BenchError(f"{path}: a flicker part without its device's total")
    return {device: (max(value - flicker.get(device, 0.0), 0.0), flicker.get(device, 0.0))
            for device, value in total.items()}


def noise_run(corner, name, header, band, vctrl, snapshot_volts, carrier_hz, nodes=isf.ISF_NODES):
    """Device noise at 1 MHz and at the carrier, {node: [ {device: (white, flicker)} ]} each, and the wall time."""
    text = render(DECKS / "ring_noise.sp", _fill(corner, header, dict(isf.band_levels(band, corner.vdd), **{
        "VCTRL": f"{vctrl:.4f}", "HOLDS": holds(snapshot_volts[0]),
        "ANALYSES": analyses(snapshot_volts, nodes, name, carrier_hz)})))
    seconds = ngspice(corner, name, text)
    return read_run(corner.directory, name, len(snapshot_volts), nodes) + (seconds,)


def read_run(directory, name, count, nodes=isf.ISF_NODES):
    low, high = ({node: [read_devices(Path(directory) / f"{name}_s{index}_n{node}{suffix}.txt", node)
                         for index in range(count)] for node in nodes} for suffix in ("", "_carrier"))
    return low, high


# =============================================================================
# Fold
# =============================================================================
def fold(phase, h, noise_phase, devices, carrier=None, noise_hz=NOISE_HZ):
    """White (Hz^2/Hz) and flicker (Hz^2) frequency noise of one node, in total and by group.

    phase, h: ISF samples in cycles and rad per coulomb; noise_phase: the
    snapshots' phases; devices and carrier: {device: (white, flicker at
    noise_hz)} at each snapshot, read at noise_hz and at the carrier.

    The white noise near dc folds through the mean of h, and the rest of h
    folds noise from near the carrier and its harmonics. A device whose noise
    falls before the carrier (a pass gate's channel noise filtered by the
    gate it feeds) is therefore taken at noise_hz for the mean and at the
    carrier for the rest. The higher harmonics are taken at the carrier's
    level too.
    """
    points = isf.grid()
    weight = isf.periodic(phase, h, points)
    carrier = devices if carrier is None else carrier
    names = sorted(set().union(*devices))
    white, flicker, groups = 0.0, 0.0, {}

    def density(data, device, part):
        values = np.array([snapshot.get(device, (0.0, 0.0))[part] for snapshot in data])
        return isf.periodic(noise_phase, values, points)

    for device in names:
        s_low, s_high = density(devices, device, 0), density(carrier, device, 0)
        s_flicker = density(devices, device, 1) * noise_hz
        mean_low = float(np.mean(weight * np.sqrt(s_low)))
        mean_high = float(np.mean(weight * np.sqrt(s_high)))
        part_white = (mean_low ** 2 + float(np.mean(weight ** 2 * s_high)) - mean_high ** 2) / (4 * math.pi ** 2)
        amplitude = np.sqrt(s_flicker)
        part_flicker = float(np.mean(weight * amplitude)) ** 2 / (4 * math.pi ** 2)
        white += part_white
        flicker += part_flicker
        group = groups.setdefault(group_of(device), [0.0, 0.0])
        group[0] += part_white
        group[1] += part_flicker
    return white, flicker, groups


def textbook_white(gamma_rms, q_swing, current_a2_hz):
    """One-sided white frequency noise of a node with a stationary white current, in Hz^2/Hz.

    L(df) = gamma_rms^2 S_i / (2 q_swing^2 (2 pi df)^2), so S_f = df^2 2 L(df).
    """
    return gamma_rms ** 2 * current_a2_hz / (q_swing ** 2 * 4 * math.pi ** 2)


def ring_fold(extracted, noise, carrier, noise_phases):
    """Ring frequency noise over all eight nodes, and each group's share at 1 MHz."""
    first, other = isf.ISF_NODES
    results = {}
    for node in (first, other):
        data = extracted["nodes"][node]
        results[node] = fold(data["phase"], data["h"], noise_phases[node], noise[node], carrier[node])
    white = results[first][0] + OTHER_NODES * results[other][0]
    flicker = results[first][1] + OTHER_NODES * results[other][1]
    groups = {}
    for node, count in ((first, 1), (other, OTHER_NODES)):
        for group, (part_white, part_flicker) in results[node][2].items():
            groups[group] = groups.get(group, 0.0) + count * (part_white + part_flicker / NOISE_HZ)
    total = white + flicker / NOISE_HZ
    shares = {group: value / total for group, value in groups.items()}
    return white, flicker, shares


# =============================================================================
# One operating point
# =============================================================================
def measure(corner, name, header, band, vctrl, period_guess, kept=None):
    """ISF, device noise and the folded frequency noise of the ring at one band and vctrl.

    kept, if given, is (kicks, free, kicked) of an earlier kick run of the
    same plan, whose transients are then not run again.
    """
    if kept is None:
        kicks, free, kicked, seconds = isf.isf_run(corner, f"{name}_isf", header, band, vctrl, period_guess)
    else:
        (kicks, free, kicked), seconds = kept, 0.0
    level = corner.vdd / 2
    rises = isf._edges(free, 0, level)[0]
    period = float(np.median(np.diff(rises[rises > kicks[0].time])))
    extracted = isf.extract(kicks, free, kicked, corner.vdd, period)
    moments, volts = snapshots(free, corner.vdd)
    phases = {node: np.array([isf.node_phase(free, node, moment, level)[0] for moment in moments])
              for node in isf.ISF_NODES}
    noise, carrier, elapsed = noise_run(corner, f"{name}_noise", header, band, vctrl, volts, 1 / period)
    white, flicker, shares = ring_fold(extracted, noise, carrier, phases)
    return {"frequency_hz": 1 / period, "white_hz2": white, "flicker_hz2": flicker, "shares": shares,
            "linearity": extracted["linearity"], "even_share": extracted["even_share"],
            "q_swing_c": extracted["q_swing"], "slope": extracted["slope"],
            "gamma_rms": {node: data["gamma_rms"] for node, data in extracted["nodes"].items()},
            "gamma_dc": {node: data["gamma_dc"] for node, data in extracted["nodes"].items()},
            "isf_run_s": seconds, "noise_run_s": elapsed, "extracted": extracted}


# =============================================================================
# Operating points and figures
# =============================================================================
def operating_points(tables):
    """("fast", band, vctrl) at 800 MHz or the nearest that a band reaches, and ("slow", 15, window low)."""
    temperature = tables.corner_temp
    band = operating.band_for(tables, FAST_HZ * tables.reference_period, temperature)
    vctrl = operating.vctrl_for(tables, band, FAST_HZ, temperature, window=False)
    if vctrl is None:
        top = float(tables.ring_vctrl[-1])
        band = min(range(BANDS), key=lambda code: abs(tables.ring(code, temperature, top)[0] - FAST_HZ))
        vctrl = top
    return [("fast", int(band), float(vctrl)), ("slow", SLOW_BAND, float(tables.low_v))]


def report(results):
    """Figures of every measured point, by name."""
    figures = {}
    for label, result in results.items():
        prefix = f"ring_{label}"
        figures[f"{prefix}_band"] = result["band"]
        figures[f"{prefix}_vctrl_v"] = result["vctrl"]
        figures[f"{prefix}_mhz"] = result["frequency_hz"] / 1e6
        figures[f"{prefix}_white_hz2"] = result["white_hz2"]
        figures[f"{prefix}_flicker_hz2"] = result["flicker_hz2"]
        figures[f"{prefix}_flicker_corner_khz"] = result["flicker_hz2"] / result["white_hz2"] / 1e3
        offset = 1e6
        figures[f"{prefix}_dbc_1mhz"] = 10 * math.log10(
            (result["white_hz2"] + result["flicker_hz2"] / offset) / (2 * offset ** 2))
        figures[f"{prefix}_isf_linearity_pct"] = 100 * result["linearity"]
        figures[f"{prefix}_isf_even_share"] = result["even_share"]
        figures[f"{prefix}_q_swing_fc"] = result["q_swing_c"] * 1e15
        for node, value in result["gamma_rms"].items():
            figures[f"{prefix}_gamma_rms_n{node}"] = value
            figures[f"{prefix}_gamma_dc_n{node}"] = result["gamma_dc"][node]
        for group, share in sorted(result["shares"].items()):
            figures[f"{prefix}_share_{group.replace(' ', '_')}"] = share
        figures[f"{prefix}_isf_run_s"] = result["isf_run_s"]
        figures[f"{prefix}_noise_run_s"] = result["noise_run_s"]
    return figures


def noise_keys(measured, f0_hz):
    """Noise group keys of the measured points, with the ring's levels at the set's own f0.

    ring_f0_hz stays the set's, because the bias noise was referred there.
    """
    rows = sorted([result["frequency_hz"], result["white_hz2"], result["flicker_hz2"]] for result in measured.values())
    white, flicker = noise_model.ring_levels({"ring_points": rows}, f0_hz)
    return {"ring_white_hz2": white, "ring_flicker_hz2": flicker, "ring_points": rows}
