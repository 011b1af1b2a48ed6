# =============================================================================
# test_waves.py : waveform reader and edge finder
# =============================================================================
import numpy as np
import pytest

from lumphase import waves


def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_columns(tmp_path):
    file = write(tmp_path / "w.txt", " time v(a) v(b)\n 0 0 1\n 1e-9 0.5 0.25\n 2e-9 1 0\n")
    data = waves.read_wrdata(file)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][1] == pytest.approx(0.25)
    assert data["time"][2] == pytest.approx(2e-9)


@pytest.mark.parametrize("text, says", [
    ("", "first line"),
    ("v(a) time\n0 0\n1 1\n", "first line"),
    (" time v(a)\n 0 0\n 1e-9\n", "columns"),
    (" time v(a)\n 0 0\n 1e-9 x\n", "not a number"),
    (" time v(a)\n 0 0\n", "fewer than two"),
    (" time v(a)\n 1 0\n 0 1\n", "backwards"),
])
def test_read_wrdata_refuses_garbled(tmp_path, text, says):
    with pytest.raises(waves.WaveError, match=says):
        waves.read_wrdata(write(tmp_path / "w.txt", text))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(waves.WaveError, match="no such"):
        waves.read_wrdata(tmp_path / "absent.txt")


def test_crossings_of_known_sine():
    time = np.linspace(0, 3e-9, 30001)
    values = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    rising = waves.crossings(time, values, 0.9, "rise")
    falling = waves.crossings(time, values, 0.9, "fall")
    assert rising == pytest.approx([1e-9, 2e-9], abs=1e-14)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-14)


def test_crossings_interpolates_between_points():
    rising = waves.crossings([0.0, 1.0, 2.0], [0.0, 0.4, 1.2], 0.8, "rise")
    assert rising == pytest.approx([1.5])


def test_crossings_refuses_bad_input():
    with pytest.raises(waves.WaveError, match="edge"):
        waves.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(waves.WaveError, match="same length"):
        waves.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(waves.WaveError, match="not a number"):
        waves.crossings([0, 1, 2], [0, np.nan, 1], 0.5)


def test_frequency_of_square_wave():
    time = np.linspace(0, 100e-9, 200001)
    values = np.where((time * 666.67e6) % 1.0 < 0.5, 1.8, 0.0)
    assert waves.frequency(time, values, 0.9) == pytest.approx(666.67e6, rel=1e-4)


def test_frequency_needs_edges():
    with pytest.raises(waves.WaveError, match="rising edges"):
        waves.frequency([0, 1, 2], [0, 0, 0], 0.9)


def test_periods_unequal():
    assert waves.periods([0.0, 1.0, 3.0]) == pytest.approx([1.0, 2.0])
    with pytest.raises(waves.WaveError):
        waves.periods([1.0])
