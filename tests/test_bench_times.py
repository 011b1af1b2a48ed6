# =============================================================================
# test_bench_times.py : known-answer tests of the bench time table
# =============================================================================
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import bench_times  # noqa: E402


def run_folder(path, start, end):
    path.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", end)):
        file = path / name
        file.write_text("x")
        os.utime(file, (stamp, stamp))


def test_span_of_one_run(tmp_path):
    run_folder(tmp_path / "run", 1000.0, 1120.0)
    assert bench_times.run_seconds(tmp_path / "run") == pytest.approx(120.0)


def test_samples_are_summed_by_corner(tmp_path):
    run_folder(tmp_path / "spec" / "pfd" / "tt_027C_1v80", 0.0, 60.0)
    run_folder(tmp_path / "spec" / "vwin" / "tt_027C_1v80_sample_1", 0.0, 30.0)
    run_folder(tmp_path / "spec" / "vwin" / "tt_027C_1v80_sample_2", 0.0, 90.0)
    table = bench_times.collect(tmp_path)
    assert table["pfd"]["tt_027C_1v80"] == [pytest.approx(60.0)]
    assert sorted(table["vwin"]["tt_027C_1v80"]) == [pytest.approx(30.0), pytest.approx(90.0)]
    text = bench_times.render(table, "test run")
    assert "2.0 (2 runs, longest 1.5)" in text
    assert "     - 1.0" in text
    assert "The total, faults included, is 3.0 core-minutes against a budget of 320 core-minutes." in text


def test_missing_folder_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.collect(tmp_path / "nowhere")


def test_folder_with_one_file_fails(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "run.sp").write_text("x")
    with pytest.raises(bench_times.TimesError):
        bench_times.run_seconds(tmp_path / "run")


def test_links_to_older_files_are_left_out(tmp_path):
    old = tmp_path / "build.vvp"
    old.write_text("x")
    os.utime(old, (10.0, 10.0))
    run_folder(tmp_path / "run", 1000.0, 1030.0)
    (tmp_path / "run" / "cosim").symlink_to(old)
    assert bench_times.run_seconds(tmp_path / "run") == pytest.approx(30.0)


def deck_run(folder, name, start, end):
    folder.mkdir(parents=True, exist_ok=True)
    for suffix, stamp in ((".sp", start), (".log", end)):
        file = folder / f"{name}{suffix}"
        file.write_text("x")
        os.utime(file, (stamp, stamp))


def test_sub_runs_are_timed_from_deck_to_log(tmp_path):
    run = tmp_path / "spec" / "model" / "tt_027C_1v80"
    deck_run(run, "ring_lag", 0.0, 120.0)
    deck_run(run, "arbiter_s01", 120.0, 150.0)
    deck_run(run, "arbiter_s02", 150.0, 250.0)
    (run / "orphan.sp").write_text("x")
    rows = bench_times.profile(tmp_path)["model"]
    assert rows["ring_lag"]["tt_027C_1v80"] == pytest.approx(120.0)
    assert rows["arbiter_sN"]["tt_027C_1v80"] == pytest.approx(130.0)
    assert "orphan" not in rows
    text = bench_times.render(bench_times.collect(tmp_path), "test run", subs={"model": rows})
    assert text.index("arbiter_sN") < text.index("ring_lag")
    assert "     - 2.17" in text and "     - 2.00" in text


def test_faults_count_in_the_total(tmp_path):
    run_folder(tmp_path / "spec" / "logic" / "tt_027C_1v80", 0.0, 120.0)
    run_folder(tmp_path / "faults" / "slip" / "run" / "spec" / "logic" / "tt_027C_1v80", 200.0, 260.0)
    text = bench_times.render(bench_times.collect(tmp_path), "test run", fault_tables=bench_times.faults(tmp_path),
                              wall=bench_times.wall_minutes(tmp_path))
    assert "The fault slip reran these benches after the main run." in text
    assert "The total, faults included, is 3.0 core-minutes" in text
    assert "spans 4.3 minutes against a budget of 50 minutes" in text


def test_no_faults_folder_gives_none(tmp_path):
    assert bench_times.faults(tmp_path) == {}
