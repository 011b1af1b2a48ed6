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
TRIM_STEPS = [6, -6, -6, 6]
STEPS = [0, 0, -20, -5, 0, 5, 20] + SWEEP_STEPS + TRIM_STEPS
TRIM_DELAY = 500e-12


def pulse_train(time, starts, widths, edge=20e-12):
    """Trapezoid pulses from 0 to VDD, rising at starts, of the given widths."""
    values = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - width) / edge, 0, 1)
        values += VDD * (rise - fall)
    return values


def trim_wave(time, fb_edges, delay=TRIM_DELAY, edge=20e-12):
    """trim6 at mid-code, toggled delay after the divider edge of each trim cycle."""
    level = np.full_like(time, VDD)
    for moment in fb_edges[-len(TRIM_STEPS):] + delay:
        ramp = np.clip((time - moment) / edge, 0, 1)
        level = np.where(time >= moment, np.abs(level - VDD * ramp), level)
    return level


def bench_waves(balance=-2e-12, flip=3e-12, gain=0.05e-15 / 1e-12, up_width=300e-12,
                dn_width=310e-12, sign_levels=(0, 1), steps=STEPS, trim_delay=TRIM_DELAY):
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
        "v(trim6)": trim_wave(time, fb_edges, trim_delay),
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
# Trim steps during a decision
# -----------------------------------------------------------------------------
def test_trim_cycles_match_the_deck():
    assert [pf.TRIM_STEPS[cycle] for cycle in sorted(pf.TRIM_STEPS)] == TRIM_STEPS
    assert sorted(pf.TRIM_STEPS) == list(range(len(STEPS) - len(TRIM_STEPS), len(STEPS)))


def test_trim_step_known_figures():
    result = pf.figures(bench_waves(), VDD)
    assert result["sign_trim_step_ref_leads"] == 1
    assert result["sign_trim_step_fb_leads"] == 0
    assert result["trim_step_delay_ps"] == pytest.approx(500, abs=2)


@pytest.mark.parametrize("cycle, name, value", [(-1, "sign_trim_step_ref_leads", 0),
                                                 (-4, "sign_trim_step_ref_leads", 0),
                                                 (-2, "sign_trim_step_fb_leads", 1),
                                                 (-3, "sign_trim_step_fb_leads", 1)])
def test_one_corrupted_sign_is_seen(cycle, name, value):
    waves = bench_waves()
    time = waves["time"]
    edge = FIRST + PERIOD * (len(STEPS) + cycle)
    window = (time >= edge + 10e-9) & (time < edge + PERIOD)
    waves["v(sign)"][window] = VDD - waves["v(sign)"][window]
    result = pf.figures(waves, VDD)
    assert result[name] == value


def test_trim_step_late_or_missing_is_refused():
    with pytest.raises(pf.PfdFiguresError, match="trim steps"):
        pf.figures(bench_waves(trim_delay=3e-9), VDD)
    waves = bench_waves()
    waves["v(trim6)"][:] = VDD
    with pytest.raises(pf.PfdFiguresError, match="trim steps"):
        pf.figures(waves, VDD)
    del waves["v(trim6)"]
    with pytest.raises(pf.PfdFiguresError, match="no column v\\(trim6\\)"):
        pf.figures(waves, VDD)


def test_flip_point_needs_both_levels():
    with pytest.raises(WaveError):
        pf.flip_point([-1e-12, 0.0, 1e-12], [0, 0, 0])
