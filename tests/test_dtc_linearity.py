# =============================================================================
# test_dtc_linearity.py : DTC delay per code, span, INL and DNL
# =============================================================================
import numpy as np
import pytest

from lumphase import dtc_linearity as dtc

VDD = 1.8
PERIOD = 20e-9


def synthetic_wave(codes, delays, step=5e-12, rise=50e-12):
    """ref at 50 MHz, out rising delays[i] after the i-th ref edge, code bits held per cycle."""
    time = np.arange(0, (len(codes) + 1) * PERIOD, step)
    ref = np.zeros_like(time)
    out = np.zeros_like(time)
    bits = {f"v(code{k})": np.zeros_like(time) for k in range(8)}
    for i, (code, delay) in enumerate(zip(codes, delays)):
        edge = (i + 0.5) * PERIOD
        ref += VDD * np.clip((time - edge) / rise + 0.5, 0, 1) * (time < edge + PERIOD / 2)
        out += VDD * np.clip((time - edge - delay) / rise + 0.5, 0, 1) * (time < edge + delay + PERIOD / 2)
        held = (time > edge - 13e-9) & (time <= edge + 7e-9)
        for k in range(8):
            if (code >> k) & 1:
                bits[f"v(code{k})"][held] = VDD
    return {"time": time, "v(refin)": ref, "v(dly)": out, **bits}


def ideal(codes, lsb=10e-12, offset=1.5e-9):
    return offset + np.asarray(codes) * lsb


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_linearity_of_a_straight_line():
    codes = np.array([0, 1, 2, 127, 128, 254, 255])
    figures = dtc.linearity(codes, ideal(codes))
    assert figures["range_ns"] == pytest.approx(2.55)
    assert figures["lsb_ps"] == pytest.approx(10.0)
    assert figures["delay0_ns"] == pytest.approx(1.5)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["monotonic"] == 1


def test_linearity_of_a_carry_error():
    codes = np.array([0, 127, 128, 255])
    delays = ideal(codes)
    delays[codes >= 128] += 5e-12
    figures = dtc.linearity(codes, delays)
    lsb = (2.55e-9 + 5e-12) / 255
    assert figures["lsb_ps"] == pytest.approx(lsb * 1e12)
    assert figures["dnl_lsb"] == pytest.approx(15e-12 / lsb - 1)
    assert figures["inl_lsb"] == pytest.approx(abs(1.27e-9 / lsb - 127))


@pytest.mark.parametrize("first, second", [(+4e-12, -2e-12), (-4e-12, +2e-12), (+2e-12, -4e-12)])
def test_inl_takes_the_larger_error_in_either_order(first, second):
    codes = np.array([0, 64, 192, 255])
    delays = ideal(codes)
    delays[1] += first
    delays[2] += second
    figures = dtc.linearity(codes, delays)
    assert figures["inl_lsb"] == pytest.approx(max(abs(first), abs(second)) / 10e-12)


def test_a_late_code_breaks_monotonicity():
    codes = np.array([0, 1, 2, 255])
    delays = ideal(codes)
    delays[1] = delays[2] + 1e-12
    assert dtc.linearity(codes, delays)["monotonic"] == 0


def test_repeated_codes_are_averaged():
    codes = np.array([0, 100, 100, 255])
    delays = ideal(codes)
    delays[1] += 2e-12
    delays[2] -= 2e-12
    assert dtc.linearity(codes, delays)["inl_lsb"] == pytest.approx(0, abs=1e-9)


def test_code_delays_from_waveforms():
    codes = [0, 0, 1, 128, 255]
    delays = [1.0e-9, 1.0e-9, 1.2e-9, 2.5e-9, 3.7e-9]
    found_codes, found_delays = dtc.code_delays(synthetic_wave(codes, delays))
    assert list(found_codes) == codes
    assert found_delays == pytest.approx(delays, abs=1e-13)


def test_code_delays_skips_settling_edges():
    wave = synthetic_wave([5, 0, 255], [2e-9, 1e-9, 3e-9])
    found_codes, found_delays = dtc.code_delays(wave, settle=PERIOD)
    assert list(found_codes) == [0, 255]
    assert found_delays == pytest.approx([1e-9, 3e-9], abs=1e-13)


# -----------------------------------------------------------------------------
# Refused inputs
# -----------------------------------------------------------------------------
def test_sample_without_full_scale_is_refused():
    with pytest.raises(dtc.LinearityError, match="0 and 255"):
        dtc.linearity([0, 1, 128], ideal([0, 1, 128]))


def test_span_that_runs_backwards_is_refused():
    with pytest.raises(dtc.LinearityError, match="not later"):
        dtc.linearity([0, 255], [2e-9, 1e-9])


def test_not_a_number_is_refused():
    with pytest.raises(dtc.LinearityError, match="not a number"):
        dtc.linearity([0, 1, 255], [1e-9, np.nan, 3e-9])


def test_code_out_of_range_is_refused():
    with pytest.raises(dtc.LinearityError, match="outside"):
        dtc.linearity([0, 256], [1e-9, 3e-9])


def test_missing_vector_is_refused():
    wave = synthetic_wave([0, 255], [1e-9, 3e-9])
    del wave["v(code3)"]
    with pytest.raises(dtc.LinearityError, match="code3"):
        dtc.code_delays(wave)


def test_output_that_never_rises_is_refused():
    wave = synthetic_wave([0, 255], [1e-9, 3e-9])
    wave["v(dly)"] = np.zeros_like(wave["time"])
    with pytest.raises(dtc.LinearityError, match="no output edge"):
        dtc.code_delays(wave)


def test_main_fails_without_a_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dtc.main() == 1
    assert "no such waveform" in capsys.readouterr().err


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    codes = [0, 0, 0, 1, 2, 255]
    wave = synthetic_wave(codes, ideal(codes))
    names = ["time", "v(refin)", "v(dly)"] + [f"v(code{k})" for k in range(8)]
    table = np.column_stack([wave[name] for name in names])
    text = " " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in table)
    (tmp_path / dtc.WAVE_FILE).write_text(text + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dtc.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["range_ns"]) == pytest.approx(2.55, abs=1e-3)
    assert float(printed["lsb_ps"]) == pytest.approx(10.0, abs=1e-2)
    assert printed["monotonic"] == "1"
