# =============================================================================
# test_plots.py : lock transient plot
# =============================================================================
import pytest

from lumphase import plots
from lumphase.waves import WaveError


def write(folder, name, header, rows):
    lines = [" " + " ".join(header)] + [" " + " ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def test_lock_figure_writes_png(tmp_path):
    write(tmp_path, "settle.txt", ["time", "vctrl"], [(0, 0.85), (1e-6, 0.84), (2e-6, 0.843)])
    write(tmp_path, "xtor.txt", ["time", "ref", "vctrl"], [(0, 0, 0.843), (1e-7, 1.8, 0.842), (2e-7, 0, 0.844)])
    output = tmp_path / "lock.png"
    plots.lock_figure(tmp_path, output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_lock_figure_needs_vctrl(tmp_path):
    write(tmp_path, "settle.txt", ["time", "vctrl"], [(0, 0.85), (1e-6, 0.84)])
    write(tmp_path, "xtor.txt", ["time", "ref"], [(0, 0), (1e-7, 1.8)])
    with pytest.raises(WaveError, match="vctrl"):
        plots.lock_figure(tmp_path, tmp_path / "lock.png")


def test_lock_figure_needs_files(tmp_path):
    with pytest.raises(WaveError, match="no such"):
        plots.lock_figure(tmp_path, tmp_path / "lock.png")
