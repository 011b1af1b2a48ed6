# =============================================================================
# test_model_isf.py : ISF extraction and noise fold, known answers
# =============================================================================
import math

import numpy as np
import pytest

from lumphase.model import isf, noise, ring_noise

PERIOD = 1.25e-9
VDD = 1.8
NODE_F = 50e-15
AMPLITUDE = 4e12          # rad per coulomb at the peak of h
EVEN = 2e26               # rad per coulomb squared, the second-order part
STEP = PERIOD / 400


def node_offset(node):
    return (node * 5 / 8) % 1


def true_h(phase):
    return AMPLITUDE * np.cos(2 * math.pi * np.asarray(phase))


def synthetic(charge_scale=1.0, double_scale=1.0, sign=1.0, minus_sign=1.0):
    """Kick plan, kick-free and kicked waveforms of a ring of sine nodes with a cosine ISF.

    The scales and signs change the charges that reach the ring against the
    plan that the extraction is given.
    """
    start = 5 * PERIOD
    kicks = isf.kick_plan(PERIOD, start)
    base = min(abs(kick.charge) for kick in kicks)
    time = np.arange(0, kicks[-1].time + 4 * PERIOD, STEP)
    delay = np.zeros_like(time)
    bumps = {node: np.zeros_like(time) for node in range(8)}
    for kick in kicks:
        charge = kick.charge * charge_scale * sign
        if abs(kick.charge) > base:
            charge *= double_scale
        if kick.charge < 0:
            charge *= minus_sign
        phase = (kick.time / PERIOD - node_offset(kick.node)) % 1
        shift = float(true_h(phase)) * charge + EVEN * charge ** 2
        delay[time >= kick.time] += -shift * PERIOD / (2 * math.pi)
        end = kick.time + isf.KICK_TOP_S / 2 + isf.KICK_EDGE_S
        bumps[kick.node] += charge / NODE_F * np.clip(1 - np.abs(time - end) / 3e-12, 0, None)
    free, kicked = {"time": time}, {"time": time}
    for node in range(8):
        angle = 2 * math.pi * (time / PERIOD - node_offset(node))
        free[f"v(n{node})"] = VDD / 2 * (1 + np.sin(angle))
        kicked[f"v(n{node})"] = VDD / 2 * (1 + np.sin(angle - 2 * math.pi * delay / PERIOD)) + bumps[node]
    return kicks, free, kicked


@pytest.fixture(scope="module")
def clean():
    kicks, free, kicked = synthetic()
    return isf.extract(kicks, free, kicked, VDD, PERIOD)


# =============================================================================
# ISF extraction
# =============================================================================
def test_cosine_isf_is_read_back(clean):
    for node in isf.ISF_NODES:
        data = clean["nodes"][node]
        assert np.allclose(data["h"], true_h(data["phase"]), atol=0.03 * AMPLITUDE)
        assert data["gamma_dc"] == pytest.approx(0, abs=0.03 * AMPLITUDE * clean["q_swing"])


def test_swing_charge_and_odd_part(clean):
    assert clean["q_swing"] == pytest.approx(NODE_F * VDD, rel=0.02)
    assert clean["linearity"] < 0.03
    # the even part is there and stays out of the odd part
    assert clean["even_share"] > 0.05


def test_textbook_white_phase_noise(clean):
    current = 1e-23
    data = clean["nodes"][0]
    white, flicker, groups = ring_noise.fold(data["phase"], data["h"], np.array([0.1, 0.4, 0.7]),
                                             [{"xmdn": (current, 0.0)}] * 3)
    gamma_rms = AMPLITUDE / math.sqrt(2) * clean["q_swing"]
    offset = 1e6
    textbook = gamma_rms ** 2 * current / (2 * clean["q_swing"] ** 2 * (2 * math.pi * offset) ** 2)
    folded = white / (2 * offset ** 2)
    assert folded == pytest.approx(textbook, rel=0.10)
    assert ring_noise.textbook_white(gamma_rms, clean["q_swing"], current) == pytest.approx(white, rel=0.10)
    assert flicker == 0
    assert groups["direct inverter"][0] == pytest.approx(white)


def test_flicker_takes_the_mean_of_the_isf(clean):
    data = clean["nodes"][0]
    shifted = data["h"] + AMPLITUDE / 2
    _, flicker, _ = ring_noise.fold(data["phase"], shifted, np.array([0.0, 0.5]), [{"xmsn": (0.0, 1e-22)}] * 2)
    expected = (AMPLITUDE / 2) ** 2 * 1e-22 * ring_noise.NOISE_HZ / (4 * math.pi ** 2)
    assert flicker == pytest.approx(expected, rel=0.05)


def test_doubled_charge_gives_a_doubled_isf():
    kicks, free, kicked = synthetic(charge_scale=2.0)
    result = isf.extract(kicks, free, kicked, VDD, PERIOD)
    data = result["nodes"][0]
    ratio = np.sqrt(np.mean(data["h"] ** 2) / np.mean(true_h(data["phase"]) ** 2))
    assert ratio == pytest.approx(2.0, rel=0.05)


def test_wrong_double_kick_fails_the_linearity_gate():
    kicks, free, kicked = synthetic(double_scale=0.5)
    with pytest.raises(isf.IsfError, match="differs"):
        isf.extract(kicks, free, kicked, VDD, PERIOD)


def test_swapped_sign_is_caught():
    kicks, free, kicked = synthetic(sign=-1.0)
    with pytest.raises(isf.IsfError):
        isf.extract(kicks, free, kicked, VDD, PERIOD)


def test_minus_kick_of_the_wrong_sign_is_caught():
    kicks, free, kicked = synthetic(minus_sign=-1.0)
    with pytest.raises(isf.IsfError):
        isf.extract(kicks, free, kicked, VDD, PERIOD)


def test_kick_plan_and_sources():
    kicks = isf.kick_plan(PERIOD, 5 * PERIOD)
    assert len(kicks) == 4 * len(isf.kick_groups())
    assert 20 <= len(kicks) <= 50
    text = isf.kick_sources(kicks)
    assert text.count("Ik") == len(kicks)
    charges = [float(line.split()[-2]) * (isf.KICK_TOP_S + isf.KICK_EDGE_S) for line in text.splitlines()]
    assert charges == pytest.approx([kick.charge for kick in kicks])


def test_kicks_snap_onto_their_phases_of_a_drifting_ring():
    time = np.arange(0, 120 * PERIOD, STEP)
    period = PERIOD * (1 + 0.05 * np.exp(-time / 30e-9))
    angle = 2 * math.pi * np.cumsum(STEP / period)
    free = {"time": time, "v(n0)": VDD / 2 * (1 + np.sin(angle))}
    groups = isf.kick_groups()
    kicks = isf.snap(isf.kick_plan(PERIOD, 10 * PERIOD), free, VDD / 2)
    for kick in kicks:
        phase, _ = isf.node_phase(free, 0, kick.time, VDD / 2)
        target = groups[kick.group][2] + 0.5 * (kick.slot % 2)
        assert abs((phase - target + 0.5) % 1 - 0.5) < 0.01
    assert min(np.diff([kick.time for kick in kicks])) > 0.8 * PERIOD


# =============================================================================
# Noise file reading
# =============================================================================
def test_device_noise_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency = 1.000000e+06\n"
                    "onoise.m.xring.xn0.xmsn.msky130_fd_pr__nfet_01v8 = 5.000000e-12\n"
                    "onoise.m.xring.xn0.xmsn.msky130_fd_pr__nfet_01v8.1overf = 4.000000e-12\n"
                    "onoise.m.xring.xn0.xmsn.msky130_fd_pr__nfet_01v8.id = 2.000000e-12\n"
                    "onoise.m.xring.xn0.xmsn.msky130_fd_pr__nfet_01v8.rs = 1.000000e-14\n"
                    "onoise.m.xring.xn2.xmsn.msky130_fd_pr__nfet_01v8 = 9.000000e-12\n"
                    "onoise.m.xv2i.xmnd.msky130_fd_pr__nfet_01v8 = 1.000000e-11\n")
    devices = ring_noise.read_devices(path, 0)
    assert list(devices) == ["xmsn"]
    assert devices["xmsn"][0] == pytest.approx(9e-24)
    assert devices["xmsn"][1] == pytest.approx(16e-24)
    with pytest.raises(Exception, match="no device"):
        ring_noise.read_devices(path, 5)


# =============================================================================
# Measured points in the noise model
# =============================================================================
def test_ring_points_interpolate_over_f0_squared():
    group = {"ring_f0_hz": 800e6, "ring_white_hz2": 100.0, "ring_flicker_hz2": 1e8}
    assert noise.ring_levels(group, 400e6) == pytest.approx((25.0, 2.5e7))
    group["ring_points"] = [[400e6, 50.0, 1e7], [800e6, 100.0, 1e8]]
    assert noise.ring_levels(group, 800e6) == pytest.approx((100.0, 1e8))
    assert noise.ring_levels(group, 400e6) == pytest.approx((50.0, 1e7))
    assert noise.ring_levels(group, 1e9) == pytest.approx((100.0 * 1.25 ** 2, 1e8 * 1.25 ** 2))
    middle = math.sqrt(400e6 * 800e6)
    white = noise.ring_levels(group, middle)[0] / middle ** 2
    assert white == pytest.approx(math.sqrt(50.0 / 400e6 ** 2 * 100.0 / 800e6 ** 2))


def test_noise_that_falls_before_the_carrier_folds_through_the_mean(clean):
    data = clean["nodes"][0]
    shifted = data["h"] + AMPLITUDE / 4
    low = [{"xmgpn": (1e-22, 0.0)}] * 2
    quiet = [{"xmgpn": (1e-30, 0.0)}] * 2
    white, _, _ = ring_noise.fold(data["phase"], shifted, np.array([0.0, 0.5]), low, quiet)
    expected = (AMPLITUDE / 4) ** 2 * 1e-22 / (4 * math.pi ** 2)
    assert white == pytest.approx(expected, rel=0.05)
    flat, _, _ = ring_noise.fold(data["phase"], shifted, np.array([0.0, 0.5]), low, low)
    assert flat == pytest.approx(float(np.mean(isf.periodic(data["phase"], shifted, isf.grid()) ** 2))
                                 * 1e-22 / (4 * math.pi ** 2), rel=1e-6)


# =============================================================================
# Model bench wiring
# =============================================================================
def test_bench_takes_the_measured_ring_noise(monkeypatch, capsys):
    from lumphase.model import bench, params as model_params
    from lumphase.model.tables import Tables
    from lumphase.model.nominal import nominal

    params = model_params.check(nominal())
    tables = Tables(params)

    def measured(corner, name, header, band, vctrl, period_guess, kept=None):
        frequency = 1 / period_guess
        return {"frequency_hz": frequency, "white_hz2": 100.0 * (frequency / 800e6) ** 2, "flicker_hz2": 4e7,
                "shares": {"starving pair": 0.6, "other": 0.4}, "linearity": 0.05, "even_share": 0.05,
                "q_swing_c": 1.6e-13, "slope": {0: 0.7, 2: 0.8}, "gamma_rms": {0: 0.4, 2: 0.4},
                "gamma_dc": {0: 0.05, 2: 0.05}, "isf_run_s": 1.0, "noise_run_s": 1.0}

    monkeypatch.setattr(bench.ring_noise, "measure", measured)
    report = {}
    keys = bench.ring_noise_group(None, None, tables, report, 666.67e6)
    assert "ring_f0_hz" not in keys
    assert keys["ring_white_hz2"] == pytest.approx(100.0 * (666.67 / 800) ** 2, rel=0.02)
    assert len(keys["ring_points"]) == 2
    assert keys["ring_points"][0][0] < keys["ring_points"][1][0]
    assert report["ring_fast_share_starving_pair"] == 0.6
    params["noise"].update(keys)
    noise.check_noise_group(params)
    bench.print_parameters(params, dict(report, op_band=8, op_vctrl_v=0.85, op_icp=1))
    printed = capsys.readouterr().out
    assert "fit_carried_ring_white_hz2" not in printed
    assert "fit_carried_dtc_jitter_s = 1" in printed
    assert "fit_ring_slow_white_hz2" in printed
