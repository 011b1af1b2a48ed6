# =============================================================================
# test_pfd_figures.py : phase detector figures on known waveforms
# =============================================================================
import numpy as np
import pytest

from lumphase import pfd_figures as pf
from lumphase.waves import WaveError

VDD = 1.8
PERIOD = 20e-9
FIRST = 6e-9
SWEEP_STEPS = [(-10 + (8 * k) % 21) for k in range(21)]
STEPS = [0, 0, -20, -5, 0, 5, 20] + SWEEP_STEPS
MISMATCH_STEPS = [0, 0, -12, -2, 8, -8, 2, 12, -4, 6, -10, 0, 10, -6, 4]


def pulse_train(time, starts, widths, edge=20e-12):
    """Trapezoid pulses from 0 to VDD, rising at starts, of the given widths."""
    values = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - width) / edge, 0, 1)
        values += VDD * (rise - fall)
    return values


def bench_waves(balance=-2e-12, flip=3e-12, gain=0.05e-15 / 1e-12, up_width=300e-12,
                dn_width=310e-12, sign_levels=(0, 1), steps=STEPS):
    """A pfd bench run: charge = gain * (phase - balance), sign flips at flip."""
    steps = np.array(steps) * 1e-12
    ref_edges = FIRST + PERIOD * np.arange(len(steps))
    fb_edges = ref_edges + steps
    time = np.arange(0, ref_edges[-1] + PERIOD, 2e-12)

    # each cycle's charge as a 200 ps current pulse after the later edge
    current = np.zeros_like(time)
    for edge, step in zip(ref_edges, steps):
        window = (time >= edge + 100e-12) & (time < edge + 300e-12)
        current[window] = gain * (step - balance) / 200e-12

    # sign retimed 10 ns after each ref edge, held for the cycle
    sign = np.zeros_like(time)
    low, high = sign_levels
    for edge, step in zip(ref_edges, steps):
        level = high if step > flip else low
        sign[time >= edge + 10e-9] = level * VDD

    return {
        "time": time,
        "v(refpin)": pulse_train(time, ref_edges, [PERIOD / 2] * len(steps)),
        "v(fbpin)": pulse_train(time, fb_edges, [PERIOD / 2] * len(steps)),
        "v(up)": pulse_train(time, ref_edges + 200e-12, [up_width] * len(steps)),
        "v(dn)": pulse_train(time, ref_edges + 200e-12, [dn_width] * len(steps)),
        "v(sign)": sign,
        "i(vq)": current,
    }


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_known_figures():
    result = pf.figures(bench_waves(), VDD)
    assert result["sign_ref_leads"] == 1
    assert result["sign_fb_leads"] == 0
    assert result["balance_ps"] == pytest.approx(-2.0, abs=0.05)
    assert result["sign_flip_ps"] == pytest.approx(3.5, abs=0.05)
    assert result["arbiter_offset_ps"] == pytest.approx(5.5, abs=0.1)
    assert result["gain_fc_per_ps"] == pytest.approx(0.05, rel=0.01)
    assert result["charge_p20_fc"] == pytest.approx(0.05 * 22, rel=0.01)
    assert result["charge_m20_fc"] == pytest.approx(-0.05 * 18, rel=0.01)
    assert result["gain_ratio_5_20"] == pytest.approx(1.0, abs=0.01)
    assert result["pulse_min_ps"] == pytest.approx(300, abs=1)


def test_offset_sign_follows_the_arbiter():
    early = pf.figures(bench_waves(balance=4e-12, flip=-3e-12), VDD)
    assert early["arbiter_offset_ps"] == pytest.approx(-6.5, abs=0.1)


def test_double_gain_is_seen():
    single = pf.figures(bench_waves(), VDD)["gain_fc_per_ps"]
    double = pf.figures(bench_waves(gain=0.1e-15 / 1e-12), VDD)["gain_fc_per_ps"]
    assert double / single == pytest.approx(2.0, rel=0.01)


def test_dead_zone_lowers_the_gain_ratio():
    waves = bench_waves()
    time = waves["time"]
    # remove the charge of the +-5 ps cycles, as a dead zone of 5 ps would
    for cycle in (3, 5):
        edge = FIRST + PERIOD * cycle
        waves["i(vq)"][(time >= edge) & (time < edge + 1e-9)] = 0
    assert pf.figures(waves, VDD)["gain_ratio_5_20"] < 0.3


@pytest.mark.parametrize("up_width, dn_width", [(250e-12, 320e-12), (320e-12, 250e-12)])
def test_pulse_min_takes_the_narrower_pulse(up_width, dn_width):
    result = pf.figures(bench_waves(up_width=up_width, dn_width=dn_width), VDD)
    assert result["pulse_min_ps"] == pytest.approx(250, abs=1)


# -----------------------------------------------------------------------------
# Faults that must not pass
# -----------------------------------------------------------------------------
def test_reversed_sign_is_refused():
    with pytest.raises(pf.PfdFiguresError, match="monotonic"):
        pf.figures(bench_waves(sign_levels=(1, 0)), VDD)


def test_reversed_pump_is_refused():
    waves = bench_waves()
    waves["i(vq)"] = -waves["i(vq)"]
    with pytest.raises(pf.PfdFiguresError, match="reversed"):
        pf.figures(waves, VDD)


def test_stuck_sign_is_refused():
    waves = bench_waves()
    waves["v(sign)"][:] = VDD
    with pytest.raises(pf.PfdFiguresError, match="never flips"):
        pf.figures(waves, VDD)


def test_missing_column_is_refused():
    waves = bench_waves()
    del waves["v(dn)"]
    with pytest.raises(pf.PfdFiguresError, match="no column v\\(dn\\)"):
        pf.figures(waves, VDD)


def test_short_run_is_refused():
    waves = bench_waves()
    keep = waves["time"] < FIRST + PERIOD * 10
    with pytest.raises(pf.PfdFiguresError, match="reference cycles"):
        pf.figures({name: values[keep] for name, values in waves.items()}, VDD)


def test_wrong_phase_step_is_refused():
    waves = bench_waves()
    time = waves["time"]
    ref_edges = FIRST + PERIOD * np.arange(len(STEPS))
    fb_edges = ref_edges + np.array(STEPS) * 1e-12
    fb_edges[6] += 8e-12
    waves["v(fbpin)"] = pulse_train(time, fb_edges, [PERIOD / 2] * len(STEPS))
    with pytest.raises(pf.PfdFiguresError, match="cycle 6"):
        pf.figures(waves, VDD)


def test_missing_file_fails_in_main(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert pf.main([str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_missing_supply_fails_in_main(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert pf.main([str(tmp_path)]) == 2


def test_garbled_file_fails_in_main(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / pf.WAVE_FILE).write_text("time v(refpin)\n0 0\n1e-9 zero\n")
    assert pf.main([str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Mismatch bench
# -----------------------------------------------------------------------------
def test_mismatch_sweep_matches_the_deck():
    assert [0, 0] + [pf.MISMATCH_SWEEP[cycle] for cycle in sorted(pf.MISMATCH_SWEEP)] == MISMATCH_STEPS
    assert all(MISMATCH_STEPS[cycle] == 0 for cycle in pf.MISMATCH_ZERO_CYCLES)


def test_mismatch_known_figures():
    result = pf.mismatch_figures(bench_waves(steps=MISMATCH_STEPS), VDD)
    assert result["sign_ref_leads"] == 1
    assert result["sign_fb_leads"] == 0
    assert result["sign_flip_ps"] == pytest.approx(3.0, abs=0.05)
    assert result["balance_ps"] == pytest.approx(-2.0, abs=0.05)
    assert result["arbiter_offset_ps"] == pytest.approx(5.0, abs=0.1)
    assert result["gain_fc_per_ps"] == pytest.approx(0.05, rel=0.01)
    assert result["pulse_min_ps"] == pytest.approx(300, abs=1)


def test_mismatch_balance_outside_the_sweep_and_both_signs():
    far = pf.mismatch_figures(bench_waves(balance=40e-12, flip=-5e-12, steps=MISMATCH_STEPS), VDD)
    assert far["balance_ps"] == pytest.approx(40.0, abs=0.1)
    assert far["arbiter_offset_ps"] == pytest.approx(-45.0, abs=0.2)
    near = pf.mismatch_figures(bench_waves(balance=-40e-12, flip=5e-12, steps=MISMATCH_STEPS), VDD)
    assert near["arbiter_offset_ps"] == pytest.approx(45.0, abs=0.2)


@pytest.mark.parametrize("flip, ref_leads, fb_leads", [(7e-12, 0, 0), (-7e-12, 1, 1)])
def test_mismatch_polarity_fails_with_a_large_flip(flip, ref_leads, fb_leads):
    result = pf.mismatch_figures(bench_waves(flip=flip, steps=MISMATCH_STEPS), VDD)
    assert result["sign_ref_leads"] == ref_leads
    assert result["sign_fb_leads"] == fb_leads


@pytest.mark.parametrize("flip, ref_leads, fb_leads", [(-13e-12, 1, 1), (13e-12, 0, 0)])
def test_mismatch_flip_outside_the_sweep_gives_polarity_but_no_offset(flip, ref_leads, fb_leads):
    result = pf.mismatch_figures(bench_waves(flip=flip, steps=MISMATCH_STEPS), VDD)
    assert result["sign_ref_leads"] == ref_leads
    assert result["sign_fb_leads"] == fb_leads
    assert result["balance_ps"] == pytest.approx(-2.0, abs=0.05)
    assert "arbiter_offset_ps" not in result
    assert "sign_flip_ps" not in result


def test_mismatch_refuses_a_reversed_sign():
    with pytest.raises(pf.PfdFiguresError, match="monotonic"):
        pf.mismatch_figures(bench_waves(sign_levels=(1, 0), steps=MISMATCH_STEPS), VDD)


def test_mismatch_refuses_the_nominal_sweep_and_a_missing_file(tmp_path, monkeypatch, capsys):
    with pytest.raises(pf.PfdFiguresError, match="cycle 2"):
        pf.mismatch_figures(bench_waves(), VDD)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert pf.main(["--mismatch", str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_flip_point_needs_both_levels():
    with pytest.raises(WaveError):
        pf.flip_point([-1e-12, 0.0, 1e-12], [0, 0, 0])
