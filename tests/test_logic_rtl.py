# =============================================================================
# test_logic_rtl.py : logic RTL in Icarus against its references
# =============================================================================
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lumphase.logic_ref import END_CYCLES, TRIM_MAX, TRIM_RESET, FractionalPath, pump_code
from lumphase.modulator_ref import Modulator, gain_word

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
DIV_PATH_TB = ROOT / "benches" / "logic" / "div_path_tb.sv"
EDGE = re.compile(r"^edge (\d+) (\d+) (\d+) (\d+) (-?\d+) ([01]) (\d+) (\d+) ([01]) ([01])$")


# -----------------------------------------------------------------------------
# Icarus runs
# -----------------------------------------------------------------------------
def tools():
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("iverilog and vvp must be on PATH to test the logic RTL")
    return iverilog, vvp


@pytest.fixture(scope="module")
def div_path_image(tmp_path_factory):
    iverilog, vvp = tools()
    image = tmp_path_factory.mktemp("div_path") / "div_path_tb.vvp"
    build = subprocess.run([iverilog, "-g2012", "-Wall", "-s", "div_path_tb", "-o", str(image),
                            *map(str, RTL), str(DIV_PATH_TB)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return vvp, image


def stimulus_word(reload, run, sign, servo=0, request=0):
    return request << 4 | servo << 3 | reload << 2 | run << 1 | sign


def run_div_path(image, tmp_path, channel, gain, mu, stimulus, reload_gain=None, shift=6, trim_value=64):
    """Rows of (ratio, code, gain word, x, cal_fail, trim before the edge, trim after, trim_fail, done)."""
    vvp, path = image
    stimulus_file = tmp_path / "stimulus.hex"
    stimulus_file.write_text("".join(f"{stimulus_word(*row):02x}\n" for row in stimulus))
    nint, num, den = channel
    arguments = [f"+stimulus={stimulus_file}", f"+edges={len(stimulus)}", f"+nint={nint}",
                 f"+frac_num={num}", f"+frac_den={den}", f"+gain={gain}", f"+mu={mu}", f"+shift={shift}",
                 f"+trim_value={trim_value}"]
    if reload_gain is not None:
        arguments.append(f"+reload_gain={reload_gain}")
    run = subprocess.run([vvp, "-n", str(path), *arguments], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr
    rows = [tuple(int(value) for value in match.groups()[1:])
            for match in map(EDGE.match, run.stdout.splitlines()) if match]
    assert len(rows) == len(stimulus), run.stdout[-2000:]
    return rows


def reference_rows(channel, gain, mu, stimulus, reload_gain=None, shift=6, trim_value=64):
    """FractionalPath behind the same two-flop synchronisers and trim handshake as div_path."""
    path = FractionalPath(*channel, gain, mu, shift=shift)
    run_stage = run_sync = reload_stage = reload_sync = reload_seen = 0
    servo_stage = servo_sync = request_stage = request_sync = done = 0
    rows = []
    for row in stimulus:
        reload, run, sign, servo, request = (tuple(row) + (0, 0))[:5]
        path.calibrating = bool(run_sync)
        path.servo_running = bool(servo_sync)
        if path.loaded and reload_sync != reload_seen:
            path.reload(reload_gain if reload_gain is not None else gain, mu, shift)
        if request_sync and not done:
            path.write_trim(trim_value)
        before = path.trim
        ratio, code = path.clock(sign)
        done = request_sync
        rows.append((ratio, code, path.gain_word, path.regressor.x, int(path.cal_fail), before, path.trim,
                     int(path.trim_fail), done))
        run_sync, run_stage = run_stage, run
        servo_sync, servo_stage = servo_stage, servo
        request_sync, request_stage = request_stage, request
        reload_seen, reload_sync, reload_stage = reload_sync, reload_stage, reload
    return rows


def first_miss(rtl, reference):
    for index, (got, want) in enumerate(zip(rtl, reference)):
        if got != want:
            return f"edge {index}: rtl {got}, reference {want}"
    return None


# -----------------------------------------------------------------------------
# clk_div domain against FractionalPath
# -----------------------------------------------------------------------------
CHANNELS = {"533": (10, 2, 3), "667": (13, 1, 3), "701": (14, 1, 50), "800": (16, 0, 1),
            "wide": (11, 40503, 65521)}


@pytest.mark.parametrize("name", sorted(CHANNELS))
def test_div_path_matches_reference(div_path_image, tmp_path, name):
    rng = random.Random(name)
    edges = 3000
    stimulus = [(0, int(edge >= 40), rng.random() < 0.55) for edge in range(edges)]
    stimulus = [(reload, run, int(sign)) for reload, run, sign in stimulus]
    gain, mu = gain_word(140.0), 1
    rtl = run_div_path(div_path_image, tmp_path, CHANNELS[name], gain, mu, stimulus)
    reference = reference_rows(CHANNELS[name], gain, mu, stimulus)
    assert first_miss(rtl, reference) is None, first_miss(rtl, reference)
    if name != "800":
        assert len({row[2] for row in rtl}) > 20


def test_div_path_reload_and_run_changes(div_path_image, tmp_path):
    rng = random.Random(7)
    stimulus = []
    for edge in range(2500):
        run = int(100 <= edge < 900 or edge >= 1500)
        reload = int(edge >= 1200)
        stimulus.append((reload, run, int(rng.random() < 0.4)))
    channel, gain, mu = CHANNELS["701"], gain_word(120.0), 0
    rtl = run_div_path(div_path_image, tmp_path, channel, gain, mu, stimulus, reload_gain=gain_word(150.0))
    reference = reference_rows(channel, gain, mu, stimulus, reload_gain=gain_word(150.0))
    assert first_miss(rtl, reference) is None, first_miss(rtl, reference)
    # the toggle applied before edge 1200 passes two flops and loads at edge 1202
    assert rtl[1201][2] != gain_word(150.0) and rtl[1202][2] == gain_word(150.0)


@pytest.mark.parametrize("gain, upward", [(gain_word(255.5), True), (gain_word(0.5), False)])
def test_div_path_cal_fail_at_either_end(div_path_image, tmp_path, gain, upward):
    # signs that always pair with the residue so as to push the gain one way
    channel = CHANNELS["667"]
    modulator = Modulator(*channel, 0)
    phases = []
    for _ in range(6000):
        phases.append(modulator.phase)
        modulator.clock()
    stimulus = [(0, 1, int((phases[edge - 2] < 32768) == upward) if edge >= 2 else 0) for edge in range(6000)]
    rtl = run_div_path(div_path_image, tmp_path, channel, gain, 0, stimulus)
    reference = reference_rows(channel, gain, 0, stimulus)
    assert first_miss(rtl, reference) is None, first_miss(rtl, reference)
    assert rtl[-1][4] == 1
    assert rtl[-1][2] in (0, 4095)
    assert 4096 <= [row[4] for row in rtl].index(1) < 5000


def test_div_path_integer_mode_frozen_at_code_0(div_path_image, tmp_path):
    stimulus = [(0, 1, 1)] * 5000
    rtl = run_div_path(div_path_image, tmp_path, CHANNELS["800"], gain_word(150.0), 0, stimulus)
    assert {row[:3] for row in rtl} == {(16, 0, gain_word(150.0))}
    assert not any(row[4] for row in rtl)


# -----------------------------------------------------------------------------
# Offset servo against the reference
# -----------------------------------------------------------------------------
def trim_write(stimulus, at, span=8):
    """Hold the write request for span edges from at, then drop it for as long."""
    for edge in range(at, at + 2 * span):
        reload, run, sign, servo, _ = stimulus[edge]
        stimulus[edge] = (reload, run, sign, servo, int(edge < at + span))


@pytest.mark.parametrize("name, shift", [("667", 2), ("701", 3), ("800", 1), ("wide", 6)])
def test_servo_matches_reference(div_path_image, tmp_path, name, shift):
    rng = random.Random(f"servo {name}")
    edges = 3000
    stimulus = [(0, int(edge >= 40), int(rng.random() < (0.6 if edge < 1500 else 0.42)),
                 int(30 <= edge < 1200 or edge >= 1400), 0) for edge in range(edges)]
    trim_write(stimulus, 1300)
    rtl = run_div_path(div_path_image, tmp_path, CHANNELS[name], gain_word(140.0), 1, stimulus, shift=shift,
                       trim_value=90)
    reference = reference_rows(CHANNELS[name], gain_word(140.0), 1, stimulus, shift=shift, trim_value=90)
    assert first_miss(rtl, reference) is None, first_miss(rtl, reference)
    trims = [row[6] for row in rtl]
    assert max(trims) - min(trims) >= 8
    # the servo is stopped from edge 1200, and the request reaches it two edges later
    assert len(set(trims[1205:1302])) == 1 and trims[1302] == 90
    # the trim never moves at a rising edge, only at the falling edge after it
    assert all(rtl[edge][5] == rtl[edge - 1][6] for edge in range(1, edges))
    assert any(row[5] != row[6] for row in rtl)


@pytest.mark.parametrize("start, sign", [(TRIM_MAX, 1), (0, 0)])
def test_servo_trim_fail_at_either_end(div_path_image, tmp_path, start, sign):
    edges = END_CYCLES + 200
    stimulus = [(0, 0, sign, int(edge >= 40), 0) for edge in range(edges)]
    trim_write(stimulus, 2)
    rtl = run_div_path(div_path_image, tmp_path, CHANNELS["667"], gain_word(140.0), 1, stimulus, shift=0,
                       trim_value=start)
    reference = reference_rows(CHANNELS["667"], gain_word(140.0), 1, stimulus, shift=0, trim_value=start)
    assert first_miss(rtl, reference) is None, first_miss(rtl, reference)
    # run passes two flops: counted from edge 42 on, the 4096th sets the flag
    assert [row[7] for row in rtl].index(1) == 42 + END_CYCLES - 1
    assert {row[6] for row in rtl[5:]} == {start}


def test_servo_off_moves_nothing(div_path_image, tmp_path):
    rng = random.Random(11)
    stimulus = [(0, 1, int(rng.random() < 0.9), 0, 0) for _ in range(2000)]
    rtl = run_div_path(div_path_image, tmp_path, CHANNELS["533"], gain_word(140.0), 1, stimulus, shift=0)
    assert {row[5:8] for row in rtl} == {(TRIM_RESET, TRIM_RESET, 0)}


# -----------------------------------------------------------------------------
# Pump code
# -----------------------------------------------------------------------------
PUMP = re.compile(r"^pump (\d+) (\d+) (\d)$")


def test_pump_rule_matches_reference(tmp_path):
    iverilog, vvp = tools()
    image = tmp_path / "pump_rule_tb.vvp"
    build = subprocess.run([iverilog, "-g2012", "-Wall", "-s", "pump_rule_tb", "-o", str(image),
                            str(ROOT / "rtl" / "pump_rule.sv"), str(ROOT / "benches" / "logic" / "pump_rule_tb.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    rows = [tuple(map(int, match.groups())) for match in map(PUMP.match, run.stdout.splitlines()) if match]
    assert len(rows) == sum(1 for low in range(1024) for step in range(-8, 96) if 0 <= low + step < 1024)
    wrong = [(low, high, icp, pump_code(low, high)) for low, high, icp in rows if icp != pump_code(low, high)]
    assert not wrong, wrong[:10]
    assert {icp for _, _, icp in rows} == {0, 1, 2, 3}
