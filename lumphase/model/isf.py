# =============================================================================
# isf.py : impulse sensitivity of the running ring from charge kicks
# =============================================================================
"""Impulse sensitivity function (ISF) of the ring from one kicked transient.

Each kick is a short current pulse of charge q into one node. Its phase
shift is read against a kick-free copy of the same deck, on the crossings of
every node, and divided by q gives h(x) in rad per coulomb at the kick's
phase x of the node's own cycle. The ISF is Gamma(x) = h(x) q_swing, with
q_swing the node's capacitance times the supply.
"""

import math
from dataclasses import dataclass

import numpy as np

from lumphase.corner import BenchError, ngspice, render, wave
from lumphase.model.runs import DECKS, NODES, _fill
from lumphase.waves import crossings

# -----------------------------------------------------------------------------
# Kick plan
# -----------------------------------------------------------------------------
KICK_CHARGE_C = 2e-15
KICK_TOP_S = 4e-12
KICK_EDGE_S = 1e-12
ISF_NODES = (0, 2)
GROUPS_PER_NODE = 5            # 2 phases a group, so 10 phases a node
LINEARITY_GROUPS = (1, 3)      # n0 groups kicked again at twice the charge
SLOT_PERIODS = 1.5
WARM_PERIODS = 10
SETTLE_SHARE = 0.6
STEPS_PER_PERIOD = 80
LINEARITY_LIMIT = 0.10
SLOPE_LEAST = 0.3
GRID_POINTS = 400


class IsfError(BenchError):
    """A kicked run whose phase shifts cannot be read as an ISF."""


@dataclass
class Kick:
    node: int
    charge: float
    time: float
    group: int
    slot: int


# =============================================================================
# Plan and deck
# =============================================================================
def kick_groups(nodes=ISF_NODES, groups=GROUPS_PER_NODE, linearity=LINEARITY_GROUPS, charge=KICK_CHARGE_C):
    """(node, charge, phase offset) of each group, nodes interleaved.

    A doubled group follows its single group at once, so that the ring's
    phase has slid little between the two when the period guess is off.
    """
    plan = []
    for index in range(groups):
        for node in nodes:
            plan.append((node, charge, index / (2 * groups)))
            if node == nodes[0] and index in linearity:
                plan.append((node, 2 * charge, index / (2 * groups)))
    return plan


def kick_plan(period, start, groups=None):
    """Kicks of every group: +q at phase p and p + 1/2, then -q at the same two phases.

    The slots are SLOT_PERIODS apart, so the -q kicks come exactly three
    periods of the guess after the +q kicks at the same phase.
    """
    groups = kick_groups() if groups is None else groups
    kicks = []
    for index, (node, charge, offset) in enumerate(groups):
        base = start + (index * 4 * SLOT_PERIODS + offset) * period
        for slot, sign in enumerate((1, 1, -1, -1)):
            kicks.append(Kick(node, sign * charge, base + slot * SLOT_PERIODS * period, index, slot))
    return kicks


def kick_sources(kicks):
    """One PWL current source a kick into its node."""
    lines = []
    for number, kick in enumerate(kicks):
        level = kick.charge / (KICK_TOP_S + KICK_EDGE_S)
        start = kick.time - KICK_TOP_S / 2 - KICK_EDGE_S
        words = [f"{start:.6e} 0", f"{start + KICK_EDGE_S:.6e} {level:.6e}",
                 f"{start + KICK_EDGE_S + KICK_TOP_S:.6e} {level:.6e}",
                 f"{start + 2 * KICK_EDGE_S + KICK_TOP_S:.6e} 0"]
        lines.append(f"Ik{number:03d} 0 n{kick.node} pwl(0 0 " + " ".join(words) + ")")
    return "\n".join(lines)


def snap(kicks, free, level, groups=None):
    """Kicks moved onto their intended phase of n0's cycle in the kick-free run.

    The ring's frequency still settles during the kicks (at ss_n40C_1v71 its
    period falls by 0.5 % after 60 ns), so kicks placed by a fixed period
    slide off their phases, and a pair or a doubled group would be read at
    phases apart. Each kick is moved onto the phase of n0 that its group and
    slot intend, by whole periods the same way as the kick before, so that
    no two kicks come closer than their slots allow.
    """
    groups = kick_groups() if groups is None else groups
    rises = _edges(free, 0, level)[0]
    moved, previous = [], None
    for kick in kicks:
        target = groups[kick.group][2] + 0.5 * (kick.slot % 2)
        index = np.searchsorted(rises, kick.time) - 1
        if index < 0 or index + 1 >= rises.size:
            raise IsfError(f"no whole n0 cycle around the kick at {kick.time * 1e9:.3f} ns")
        period = rises[index + 1] - rises[index]
        phase = (kick.time - rises[index]) / period
        shift = (target - phase + 0.5) % 1 - 0.5
        if previous is not None:
            shift += round(previous - shift)
        previous = shift
        moved.append(Kick(kick.node, kick.charge, kick.time + shift * period, kick.group, kick.slot))
    return moved


def band_levels(band, vdd):
    return {f"B{bit}": f"{vdd if (band >> bit) & 1 else 0:g}" for bit in range(4)}


def run_plan(period_guess):
    return kick_plan(period_guess, 1.5e-9 + WARM_PERIODS * period_guess)


def isf_run(corner, name, header, band, vctrl, period_guess):
    """Kick-free and kicked transients of one band and vctrl: the kicks, both waveforms and wall time.

    The kick-free copy runs first, and the kicks are placed on its n0 cycle.
    """
    planned = run_plan(period_guess)
    stop = planned[-1].time + 4 * SLOT_PERIODS * period_guess
    step = period_guess / STEPS_PER_PERIOD
    seconds, data, kicks = 0.0, {}, []
    for copy in ("free", "kicked"):
        text = render(DECKS / "ring_isf.sp", _fill(corner, header, dict(band_levels(band, corner.vdd), **{
            "VCTRL": f"{vctrl:.4f}", "KICKS": kick_sources(kicks), "STEP": f"{step:.4e}",
            "STOP": f"{stop:.6e}", "OUTPUT": f"{name}_{copy}.txt"})))
        seconds += ngspice(corner, f"{name}_{copy}", text)
        data[copy] = wave(corner, f"{name}_{copy}.txt")
        kicks = snap(planned, data["free"], corner.vdd / 2)
    return kicks, data["free"], data["kicked"], seconds


# =============================================================================
# Extraction
# =============================================================================
def _edges(data, node, level):
    name = f"v(n{node})"
    if name not in data:
        raise IsfError(f"the ring waveform has no {name}")
    return (crossings(data["time"], data[name], level, "rise"),
            crossings(data["time"], data[name], level, "fall"))


def time_errors(free, kicked, level, nodes=NODES):
    """(moment, kicked less free) of every crossing of every node, in time order.

    Each crossing of the kick-free run is paired with the nearest one of the
    same kind in the kicked run, so that a glitch at a kick adds no offset.
    """
    moments, errors = [], []
    for node in range(nodes):
        for reference, moved in zip(_edges(free, node, level), _edges(kicked, node, level)):
            if reference.size < 4 or moved.size < 4:
                raise IsfError(f"n{node}: {reference.size} crossings without kicks and {moved.size} with them")
            index = np.clip(np.searchsorted(moved, reference), 1, moved.size - 1)
            before, after = moved[index - 1], moved[index]
            nearest = np.where(np.abs(before - reference) < np.abs(after - reference), before, after)
            moments.append(reference)
            errors.append(nearest - reference)
    moments, errors = np.concatenate(moments), np.concatenate(errors)
    order = np.argsort(moments)
    return moments[order], errors[order]


def node_phase(free, node, moment, level):
    """Phase in cycles of the node's own rising crossing at moment, and the local period."""
    rises = _edges(free, node, level)[0]
    index = np.searchsorted(rises, moment) - 1
    if index < 0 or index + 1 >= rises.size:
        raise IsfError(f"n{node} has no whole cycle around {moment * 1e9:.3f} ns")
    period = rises[index + 1] - rises[index]
    return (moment - rises[index]) / period, period


def phase_shifts(kicks, moments, errors, period):
    """Phase shift in rad of each kick, positive for an advance.

    A kick's time error is the mean over the crossings from SETTLE_SHARE of a
    period after it up to the next kick, less the same mean after the kick
    before (before the first kick, over the last 0.9 period ahead of it).
    """
    times = [kick.time for kick in kicks]
    bounds = [times[0] - 0.9 * period] + times
    ends = times + [times[-1] + 2 * SLOT_PERIODS * period]
    means = []
    for index, (low, high) in enumerate(zip(bounds, ends)):
        low = low if index == 0 else low + SETTLE_SHARE * period
        chosen = (moments >= low) & (moments < high)
        if np.count_nonzero(chosen) < 4:
            raise IsfError(f"only {np.count_nonzero(chosen)} crossings after kick {index} to read its shift")
        means.append(float(np.mean(errors[chosen])))
    shifts = -2 * math.pi * np.diff(means) / period
    if np.all(shifts == 0):
        raise IsfError("no kick moved the ring's phase")
    return shifts


def node_charge(free, kicked, kicks):
    """Median capacitance of the kicked nodes, from the step that each kick leaves on its node."""
    values = []
    for kick in kicks:
        moment = kick.time + KICK_TOP_S / 2 + KICK_EDGE_S
        name = f"v(n{kick.node})"
        step = (np.interp(moment, kicked["time"], kicked[name]) - np.interp(moment, free["time"], free[name]))
        if step != 0:
            values.append(kick.charge / step)
    values = [value for value in values if value > 0]
    if not values:
        raise IsfError("no kick left a step of its own sign on its node")
    return float(np.median(values))


def odd_parts(kicks, shifts, phases):
    """{(node, charge): (phase, odd h, even h)} from each +q and -q pair at one phase, in rad per coulomb."""
    pairs = {}
    for kick, shift, phase in zip(kicks, shifts, phases):
        pairs.setdefault((kick.group, kick.slot % 2), {})[kick.slot // 2] = (kick, shift, phase)
    result = {}
    for (group, _), pair in sorted(pairs.items()):
        (plus, up, x_plus), (minus, down, x_minus) = pair[0], pair[1]
        if plus.charge <= 0 or minus.charge != -plus.charge:
            raise IsfError(f"group {group}: the pair is not +q and -q")
        x_minus = x_minus + round(x_plus - x_minus)
        odd = (up - down) / 2 / plus.charge
        even = (up + down) / 2 / plus.charge
        result.setdefault((plus.node, plus.charge), []).append(((x_plus + x_minus) / 2 % 1, odd, even))
    return {key: tuple(np.array(column) for column in zip(*sorted(rows))) for key, rows in result.items()}


def periodic(phase, values, grid):
    """Values at grid phases, linear between samples around the cycle."""
    phase, values = np.asarray(phase, dtype=float), np.asarray(values, dtype=float)
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    return np.interp(grid, np.concatenate([phase - 1, phase, phase + 1]), np.tile(values, 3))


def grid(points=GRID_POINTS):
    return (np.arange(points) + 0.5) / points


def linearity(single, double):
    """RMS change of the odd h between q and 2q at the doubled phases, over the rms of h at q."""
    phase_q, h_q, _ = single
    phase_2q, h_2q, _ = double
    at = periodic(phase_q, h_q, phase_2q)
    rms = math.sqrt(float(np.mean(periodic(phase_q, h_q, grid()) ** 2)))
    if not rms > 0:
        raise IsfError("the ISF at q is zero")
    return math.sqrt(float(np.mean((h_2q - at) ** 2))) / rms


def slope_agreement(free, node, phase, h, level, vdd):
    """Correlation of h with the node's slope at the same phases; a swapped kick makes it negative."""
    rises = _edges(free, node, level)[0]
    if rises.size < 3:
        raise IsfError(f"n{node} has too few rising crossings for its slope")
    first, second = rises[-3], rises[-2]
    moments = first + np.asarray(phase) * (second - first)
    slope = np.gradient(free[f"v(n{node})"], free["time"])
    at = np.interp(moments, free["time"], slope) / vdd
    if np.std(h) == 0 or np.std(at) == 0:
        raise IsfError(f"n{node}: the ISF or the slope is flat")
    return float(np.corrcoef(h, at)[0, 1])


def extract(kicks, free, kicked, vdd, period):
    """ISF of every kicked node, with the linearity and slope checks.

    Returns {"nodes": {node: {"phase", "h", "even", "gamma", "gamma_rms",
    "gamma_dc"}}, "q_swing", "linearity", "even_share", "slope"}. h is in
    rad per coulomb, gamma in rad per unit of q / q_swing.
    """
    level = vdd / 2
    moments, errors = time_errors(free, kicked, level)
    shifts = phase_shifts(kicks, moments, errors, period)
    phases = [node_phase(free, kick.node, kick.time, level)[0] for kick in kicks]
    parts = odd_parts(kicks, shifts, phases)
    q_swing = node_charge(free, kicked, kicks) * vdd
    charges = sorted({abs(kick.charge) for kick in kicks})
    base = charges[0]
    result = {"nodes": {}, "q_swing": q_swing, "slope": {}}
    even_share = 0.0
    for (node, charge), (phase, odd, even) in parts.items():
        if charge != base:
            continue
        values = periodic(phase, odd, grid())
        agreement = slope_agreement(free, node, phase, odd, level, vdd)
        if agreement < SLOPE_LEAST:
            raise IsfError(f"n{node}: the ISF follows the node's slope by {agreement:.2f} only, "
                           "so a kick's sign or the reading is wrong")
        result["slope"][node] = agreement
        even_share = max(even_share, math.sqrt(float(np.mean(even ** 2)) / float(np.mean(odd ** 2))))
        result["nodes"][node] = {"phase": phase, "h": odd, "even": even, "gamma": odd * q_swing,
                                 "gamma_rms": math.sqrt(float(np.mean(values ** 2))) * q_swing,
                                 "gamma_dc": float(np.mean(values)) * q_swing}
    doubled = [key for key in parts if key[1] != base]
    if not doubled:
        raise IsfError("no kick at twice the charge, so the linearity cannot be checked")
    result["linearity"] = max(linearity(parts[(node, base)], parts[(node, charge)]) for node, charge in doubled)
    result["even_share"] = even_share
    if result["linearity"] > LINEARITY_LIMIT:
        raise IsfError(f"the odd ISF at q and 2q differs by {100 * result['linearity']:.1f} % of its rms, "
                       f"over {100 * LINEARITY_LIMIT:.0f} %")
    return result
