# =============================================================================
# test_logic_checks.py : known answers of the logic bench's judgements
# =============================================================================
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from lumphase.logic_checks import (CheckError, read_cases, replay_search, reset_counts, residue_spread,
                                   snapshot, unpack_control)
from lumphase.modulator_ref import Modulator

ROOT = Path(__file__).resolve().parents[1]


# -----------------------------------------------------------------------------
# Control word
# -----------------------------------------------------------------------------
def test_unpack_control_fields():
    word = (8 << 14) | (7 << 10) | (2 << 8) | (1 << 7) | (1 << 1) | 1
    fields = unpack_control(word)
    assert fields == {"state": 8, "band": 7, "icp": 2, "cp_en": 1, "preset": 0, "preset_hi": 0,
                      "start": 0, "fast": 0, "bias_en_n": 0, "lock": 1, "irq": 1}
    assert unpack_control(1 << 4)["start"] == 1 and unpack_control(1 << 5)["preset_hi"] == 1


@pytest.mark.parametrize("word", [-1, 1 << 18, 3.0, None, True])
def test_unpack_control_refuses(word):
    with pytest.raises(CheckError):
        unpack_control(word)


# -----------------------------------------------------------------------------
# Band search replay
# -----------------------------------------------------------------------------
def test_replay_search_agrees_with_recorded_order():
    trials = [(8, 248), (4, 313), (6, 277), (7, 261), (8, 247)]
    band, replayed = replay_search(trials)
    assert band == 7 and replayed == trials


def test_replay_search_shows_a_wrong_order():
    # a search that kept band 8 as too fast would next try 12, not 4
    trials = [(8, 248), (12, 200), (10, 230), (9, 240), (8, 247)]
    _, replayed = replay_search(trials)
    assert replayed != trials


def test_replay_search_refuses_empty():
    with pytest.raises(CheckError):
        replay_search([])


# -----------------------------------------------------------------------------
# Snapshot after a commit
# -----------------------------------------------------------------------------
def sequence(channel, gain, edges):
    modulator = Modulator(*channel, gain)
    return [modulator.clock() for _ in range(edges)]


def test_snapshot_accepts_cleared_accumulator():
    log = [(13, 0), (13, 0)] + sequence((13, 1, 3), 1969, 45)
    assert snapshot(log, (13, 1, 3), 1969) == (True, 2)


def test_snapshot_refuses_accumulator_left_running():
    # the same channel entered one step late, as an accumulator that was not cleared
    log = [(13, 0), (13, 0)] + sequence((13, 1, 3), 1969, 46)[1:]
    assert snapshot(log, (13, 1, 3), 1969)[0] is False


def test_snapshot_refuses_old_channel_and_missing_reset():
    assert snapshot([(10, 0)] * 2 + sequence((10, 2, 3), 2461, 45), (13, 1, 3), 1969)[0] is False
    assert snapshot(sequence((13, 1, 3), 1969, 45), (13, 1, 3), 1969)[0] is False


def test_snapshot_refuses_short_log():
    with pytest.raises(CheckError, match="needed"):
        snapshot([(13, 0)] * 2 + sequence((13, 1, 3), 1969, 10), (13, 1, 3), 1969)


# -----------------------------------------------------------------------------
# Residue spread
# -----------------------------------------------------------------------------
def test_residue_spread_known_answer():
    lsb = 12e-12
    errors = {0: [10e-12] * 6, 21845: [16e-12] * 6, 43690: [4e-12, 4e-12, 4e-12, 4e-12, 4e-12, 4e-12]}
    assert residue_spread(errors, lsb) == pytest.approx(1.0)
    errors[99] = [100e-12] * 4
    assert residue_spread(errors, lsb) == pytest.approx(1.0)
    assert residue_spread(errors, lsb, least=4) == pytest.approx(8.0)


@pytest.mark.parametrize("errors, lsb", [({0: [1e-12] * 9}, 12e-12), ({}, 12e-12),
                                         ({0: [1e-12] * 9, 1: [2e-12] * 9}, 0.0)])
def test_residue_spread_refuses(errors, lsb):
    with pytest.raises(CheckError):
        residue_spread(errors, lsb)


# -----------------------------------------------------------------------------
# Reset test output and case results
# -----------------------------------------------------------------------------
def test_reset_counts_reads_both_lines():
    text = "clk_div stopped\nunknown_in_reset = 0\nunknown_after_release = 3\n"
    assert reset_counts(text) == {"unknown_in_reset": 0, "unknown_after_release": 3}


@pytest.mark.parametrize("text", ["unknown_in_reset = 0\n", "", "unknown_in_reset = x\nunknown_after_release = 0\n",
                                  "unknown_in_reset = 0\nunknown_in_reset = 0\nunknown_after_release = 0\n"])
def test_reset_counts_refuses(text):
    with pytest.raises(CheckError):
        reset_counts(text)


def test_read_cases(tmp_path):
    path = tmp_path / "cases.json"
    path.write_text(json.dumps([{"name": "a", "passed": True, "text": ""},
                                {"name": "b", "passed": False, "text": "miss"}]))
    assert [case["passed"] for case in read_cases(path)] == [True, False]


@pytest.mark.parametrize("content", [None, "", "[]", "{}", '[{"name": "a", "passed": 1, "text": ""}]',
                                     '[{"name": "a", "passed": true}]',
                                     '[{"name": "a", "passed": true, "text": ""}, {"name": "a", "passed": true, "text": ""}]'])
def test_read_cases_refuses(tmp_path, content):
    path = tmp_path / "cases.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(CheckError):
        read_cases(path)


# -----------------------------------------------------------------------------
# Reset test on a copy with a register left without reset
# -----------------------------------------------------------------------------
def run_reset_test(folder, stopped):
    image = folder / "reset.vvp"
    build = subprocess.run([shutil.which("iverilog"), "-g2012", "-s", "reset_tb", "-o", str(image),
                            *map(str, sorted((folder / "rtl").glob("*.sv"))),
                            str(ROOT / "benches" / "logic" / "reset_tb.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([shutil.which("vvp"), "-n", str(image), *(["+div_stopped"] if stopped else [])],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return reset_counts(run.stdout)


@pytest.mark.parametrize("stopped", [False, True])
def test_reset_test_counts_a_missing_reset(tmp_path, stopped):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog must be on PATH")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    assert run_reset_test(tmp_path, stopped) == {"unknown_in_reset": 0, "unknown_after_release": 0}

    # the code register loses its reset value
    source = tmp_path / "rtl" / "modulator.sv"
    text = source.read_text()
    assert "      dtc_code <= 8'd0;\n" in text
    source.write_text(text.replace("      dtc_code <= 8'd0;\n", "", 1))
    # the modulator's domain stays held after release until the sequencer runs, so the code stays unknown
    assert run_reset_test(tmp_path, stopped) == {"unknown_in_reset": 8, "unknown_after_release": 8}
