# =============================================================================
# test_plots.py : lock transient and tuning plots
# =============================================================================
import json
import shutil
from pathlib import Path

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


def test_band_table_reads_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("window_lo_v = 0.5000\nf_b00_lo = 1008.5\nf_b00_hi = 1245.0\nf_b15_lo = 423.2\n"
                   "f_low_mhz = 423.2\n")
    table = plots.band_table(log)
    assert table == {(0, "lo"): 1008.5, (0, "hi"): 1245.0, (15, "lo"): 423.2}


def test_band_table_refuses_garbled(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("f_low_mhz = 423.2\nf_b00_v050 = 1008.5\n")
    with pytest.raises(WaveError, match="no band figures"):
        plots.band_table(log)
    with pytest.raises(WaveError, match="no such"):
        plots.band_table(tmp_path / "absent.log")


def test_tuning_figure_writes_png(tmp_path):
    for corner in ("tt_027C_1v80", "ss_125C_1v71"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text("f_b00_lo = 900\nf_b00_hi = 1100\nf_b01_lo = 800\nf_b01_hi = 990\n")
    output = tmp_path / "tuning.png"
    plots.tuning_figure(tmp_path, output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# -----------------------------------------------------------------------------
# Tuning curves of the fitted sets
# -----------------------------------------------------------------------------
CASES = Path(__file__).resolve().parent / "cases"


def copy_sets(folder, corners):
    for corner in corners:
        shutil.copy(CASES / f"model_{corner}.json", folder / f"model_{corner}.json")


def test_curve_corners_are_typical_fastest_slowest():
    chosen = plots.curve_corners(plots.fitted_sets(CASES))
    assert chosen == [("tt_027C_1v80", "typical"), ("ff_n40C_1v89", "fastest"), ("ss_125C_1v71", "slowest")]


def test_curves_figure_writes_png(tmp_path):
    copy_sets(tmp_path, ["tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89"])
    output = tmp_path / "curves.png"
    plots.curves_figure(tmp_path, output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_curves_figure_needs_typical_and_three_sets(tmp_path):
    copy_sets(tmp_path, ["ss_125C_1v71", "ff_n40C_1v89", "ff_125C_1v89"])
    with pytest.raises(WaveError, match="tt_027C_1v80"):
        plots.curves_figure(tmp_path, tmp_path / "curves.png")
    (tmp_path / "model_ff_125C_1v89.json").unlink()
    copy_sets(tmp_path, ["tt_027C_1v80"])
    (tmp_path / "model_ss_125C_1v71.json").unlink()
    with pytest.raises(WaveError, match="three or more"):
        plots.curves_figure(tmp_path, tmp_path / "curves.png")


def test_curves_figure_needs_the_run(tmp_path):
    copy_sets(tmp_path, ["tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89"])
    path = tmp_path / "model_ff_n40C_1v89.json"
    data = json.loads(path.read_text())
    data["note"] = "copied by hand"
    path.write_text(json.dumps(data))
    with pytest.raises(WaveError, match="names no run"):
        plots.curves_figure(tmp_path, tmp_path / "curves.png")
