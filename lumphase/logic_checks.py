# =============================================================================
# logic_checks.py : judgements of the logic bench
# =============================================================================
import json
import re
from pathlib import Path

from lumphase import logic_ref
from lumphase.modulator_ref import Modulator

CONTROL_BITS = 18
RESET_LINE = re.compile(r"^(unknown_in_reset|unknown_after_release) = (\d+)$")


class CheckError(ValueError):
    """An input that a check cannot judge."""


# -----------------------------------------------------------------------------
# Control word of the bench wrapper
# -----------------------------------------------------------------------------
def unpack_control(word):
    """Fields of {state, band, icp, cp_en, preset, preset_hi, start, fast, bias_en_n, lock, irq}."""
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << CONTROL_BITS:
        raise CheckError(f"control word {word!r} is not an {CONTROL_BITS}-bit integer")
    return {"state": word >> 14 & 0xF, "band": word >> 10 & 0xF, "icp": word >> 8 & 3,
            "cp_en": word >> 7 & 1, "preset": word >> 6 & 1, "preset_hi": word >> 5 & 1,
            "start": word >> 4 & 1, "fast": word >> 3 & 1, "bias_en_n": word >> 2 & 1,
            "lock": word >> 1 & 1, "irq": word & 1}


# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------
def replay_search(trials):
    """logic_ref's band and trials when it is given the RTL's counts in the RTL's order.

    trials is [(band, count), ...] as the RTL counted them. A band that
    logic_ref asks for out of that order gets a count of 1023, so any
    difference in the order shows in the trials returned.
    """
    if not trials:
        raise CheckError("no band-search trials to replay")
    recorded = iter(trials)

    def count(band):
        asked, value = next(recorded, (None, 1023))
        return value if asked == band else 1023
    return logic_ref.band_search_trials(count)


# -----------------------------------------------------------------------------
# Accumulator after a commit
# -----------------------------------------------------------------------------
def snapshot(log, channel, gain_word, edges=40):
    """(ok, reset_edges) for the divider outputs that follow a commit.

    log holds (ratio, code) after each divider edge from the moment the ring
    restarts. The first edges show the new NINT and code 0 while the
    accumulator is still held, and the rest must be the new channel's
    sequence from a cleared accumulator.
    """
    nint = channel[0]
    reset_edges = 0
    while reset_edges < len(log) and log[reset_edges] == (nint, 0):
        reset_edges += 1
    if len(log) < reset_edges + edges:
        raise CheckError(f"{len(log)} divider edges logged, {reset_edges + edges} needed")
    modulator = Modulator(*channel, gain_word)
    expected = [modulator.clock() for _ in range(edges)]
    return 1 <= reset_edges <= 3 and list(log[reset_edges:reset_edges + edges]) == expected, reset_edges


# -----------------------------------------------------------------------------
# Phase error by residue
# -----------------------------------------------------------------------------
def residue_spread(errors, lsb, least=5):
    """Spread of the mean phase error over the residues, in DTC LSB.

    errors maps each residue to the phase errors of the cycles that carried
    it. Residues with fewer than least samples are left out.
    """
    if not lsb > 0:
        raise CheckError(f"LSB {lsb!r} must be positive")
    means = [sum(values) / len(values) for values in errors.values() if len(values) >= least]
    if len(means) < 2:
        raise CheckError(f"{len(means)} residues with {least} samples or more, at least 2 needed")
    return (max(means) - min(means)) / lsb


# -----------------------------------------------------------------------------
# Reset test and case results
# -----------------------------------------------------------------------------
def reset_counts(text):
    """Unknown output bits in reset and after release, from the reset test's output."""
    found = {}
    for line in text.splitlines():
        match = RESET_LINE.match(line.strip())
        if match:
            if match[1] in found:
                raise CheckError(f"{match[1]} printed twice")
            found[match[1]] = int(match[2])
    missing = {"unknown_in_reset", "unknown_after_release"} - set(found)
    if missing:
        raise CheckError(f"reset test printed no {', '.join(sorted(missing))}")
    return found


def read_cases(path):
    """Case results written by the bench: a list of {name, passed, text}."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no case results")
    try:
        cases = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: {error}") from None
    if not isinstance(cases, list) or not cases:
        raise CheckError(f"{path}: no case ran")
    names = set()
    for case in cases:
        if (not isinstance(case, dict) or set(case) != {"name", "passed", "text"}
                or not isinstance(case["passed"], bool) or not case["name"]):
            raise CheckError(f"{path}: malformed case {case!r}")
        if case["name"] in names:
            raise CheckError(f"{path}: case {case['name']} reported twice")
        names.add(case["name"])
    return cases
