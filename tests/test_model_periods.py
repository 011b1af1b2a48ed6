# =============================================================================
# test_model_periods.py : sweep planning from periods read on the ring
# =============================================================================
import numpy as np
import pytest

from lumphase.corner import BenchError
from lumphase.model import bench, runs
from lumphase.waves import WaveError

VDD = 1.8


def design(band, vctrl):
    """Period of a synthetic ring whose bank is linear in the band code and which slows near 0.35 V."""
    return (1 + 0.09 * band) * (0.8e-9 + 0.45e-9 / vctrl)


def stretch(periods, settle=1.5e-9, count=6, step=2e-12):
    """n0 of a ring that runs each (band, period) in turn for count of its periods after settle."""
    spans, moment, pieces = {}, settle, []
    for band, period in periods:
        end = moment + count * period
        spans[band] = (moment, end)
        pieces.append((moment, end, period))
        moment = end
    time = np.arange(0, moment + step, step)
    phase = np.zeros_like(time)
    for start, end, period in pieces:
        inside = (time > start) & (time <= end)
        phase[inside] = (time[inside] - start) / period + 0.25
    values = np.where(phase > 0, 0.9 + 0.9 * np.sin(2 * np.pi * phase), 1.8)
    return {"time": time, "v(n0)": values}, spans


def anchors_of(scale):
    data, spans = {}, {}
    anchors = {}
    for vctrl, bands in ((0.35, (15, 0)), (1.35, (0, 15))):
        data, spans = stretch([(band, scale * design(band, vctrl)) for band in bands])
        read = runs.stretch_periods(data, spans, VDD / 2)
        anchors.update({(band, vctrl): period for band, period in read.items()})
    return anchors


@pytest.mark.parametrize("scale", [1 / 1.4, 1.0, 1.4])
def test_first_stretch_reads_the_ring_it_runs(scale):
    anchors = anchors_of(scale)
    for (band, vctrl), period in anchors.items():
        assert period == pytest.approx(scale * design(band, vctrl), rel=1e-3)


@pytest.mark.parametrize("scale", [1 / 1.4, 1.4])
def test_sweep_windows_hold_every_read_of_a_faster_or_slower_ring(scale):
    points = bench.ring_points(bench.RING_GRID, bench.WINDOW_ENDS, bench.RING_EDGE_BANDS, bench.RING_CHECK,
                               bench.RING_REPEAT)
    lag = runs.lag_line([10e-9, 5e-9], [0.5, 1.2], [6e-9, 4e-9])
    plan = runs.ring_plan(points, runs.period_table(anchors_of(scale)), lag)
    held = [(end - start) / (scale * design(band, vctrl)) for band, vctrl, _, start, end in plan]
    # log-linear between the levels errs long, linear in the band is exact
    assert min(held) >= runs.RING_MEASURE_PERIODS * 0.999
    assert max(held) < 2 * runs.RING_MEASURE_PERIODS
    # the estimate that planned the sweep before reads the slow ring short
    if scale > 1:
        planned = runs.ring_plan(points, bench.period_guess("tt"), lag)
        short = min((end - start) / (scale * design(band, vctrl)) for band, vctrl, _, start, end in planned)
        assert short < 0.8 * runs.RING_MEASURE_PERIODS


def test_a_stretch_with_no_edge_fails_plainly():
    data, spans = stretch([(15, 3e-9)])
    data["v(n0)"] = np.full(data["time"].size, 1.7)
    with pytest.raises(WaveError, match="n0 on band 15 has no rising edge"):
        runs.stretch_periods(data, spans, VDD / 2)
    data, spans = stretch([(15, 3e-9)], count=2)
    with pytest.raises(WaveError, match="fewer than the 4"):
        runs.stretch_periods(data, spans, VDD / 2)
    with pytest.raises(WaveError, match="no v\\(n0\\)"):
        runs.stretch_periods({"time": data["time"]}, spans, VDD / 2)


def test_period_table_interpolates_and_keeps_measured_points():
    table = runs.period_table({(0, 0.5): 1e-9, (15, 0.5): 2.5e-9, (0, 1.2): 0.6e-9, (15, 1.2): 1.5e-9})
    assert table(0, 0.5) == 1e-9
    assert table(5, 0.5) == pytest.approx(1.5e-9)
    assert table(0, 0.85) == pytest.approx(np.sqrt(1e-9 * 0.6e-9))
    assert table(15, 0.35) == 2.5e-9 and table(15, 1.35) == 1.5e-9
    with pytest.raises(BenchError):
        runs.period_table({})
    with pytest.raises(BenchError):
        runs.period_table({(0, 0.5): -1e-9})


def test_short_reads_name_the_points_read_over_too_few_periods():
    plan = [(0, 0.5, 0.0, 1e-9, 4e-9), (15, 0.5, 4e-9, 5e-9, 7e-9)]
    reads = [((0, 0.5), 1e9), ((15, 0.5), 0.5e9)]
    assert runs.short_reads(plan, reads) == [(15, 0.5)]


def test_first_segments_count_edges_and_change_the_band():
    text = runs.first_segments((15, 0), VDD)
    assert text.count("while done eq 0") == 2
    assert "alter vb0 dc = 0" in text and "alter vb3 dc = 0" in text
    assert f"(edges ge {runs.RING_FIRST_SKIP + runs.RING_FIRST_EDGES})" in text
    assert text.index("echo first_band_15") < text.index("echo first_band_0")


def test_a_sweep_read_short_is_planned_again_from_its_own_reads(monkeypatch):
    class Corner:
        vdd = VDD
        netlist = None

    true = {}

    def fake_run(corner, name, text):
        fake_run.names.append(name)
        return 1.0
    fake_run.names = []

    def fake_wave(corner, name):
        return {"name": name}

    def fake_frequency(data, level, start, end):
        return 1 / true[fake_frequency.plan.pop(0)]

    points = [(0, 0.5), (15, 0.5)]
    true.update({(0, 0.5): 1e-9, (15, 0.5): 4e-9})
    real_plan = runs.ring_plan

    def plan(points, period, lag):
        rows = real_plan(points, period, lag)
        fake_frequency.plan = [(band, vctrl) for band, vctrl, _, _, _ in rows]
        return rows

    monkeypatch.setattr(runs, "ngspice", fake_run)
    monkeypatch.setattr(runs, "wave", fake_wave)
    monkeypatch.setattr(runs, "node_frequency", fake_frequency)
    monkeypatch.setattr(runs, "ring_plan", plan)
    monkeypatch.setattr(runs, "render", lambda template, values: "")
    lag = runs.lag_line([5e-9, 5e-9], [0.5, 1.2])
    table, report = runs.ring_sweep(Corner(), "sweep", "header", points, lambda band, vctrl: 1e-9, lag)
    assert fake_run.names == ["sweep", "sweep_1"] and report["plans"] == 2
    assert table[(15, 0.5)] == pytest.approx(0.25e9)
    monkeypatch.setattr(runs, "RING_READ_LEAST", 3.0)
    with pytest.raises(BenchError, match="fewer than 3.0 periods"):
        runs.ring_sweep(Corner(), "sweep", "header", points, lambda band, vctrl: 1e-9, lag)


def ring_nodes(frequency, stop=20e-9, step=2e-12):
    time = np.arange(0, stop, step)
    data = {"time": time}
    for node in range(8):
        phase = 2 * np.pi * (frequency * time - 3 * node / 8)
        data[f"v(n{node})"] = 0.9 + 0.9 * np.tanh(5 * np.sin(phase))
    return data


def test_pooled_frequency_reads_a_window_of_one_edge_a_node():
    data = ring_nodes(500e6)
    with pytest.raises(BenchError):
        runs.node_frequency(data, 0.9, 5e-9, 6.9e-9)
    assert runs.pooled_frequency(data, 0.9, 5e-9, 6.9e-9) == pytest.approx(500e6, rel=0.02)
    assert runs.pooled_frequency(data, 0.9, 2e-9, 18e-9) == pytest.approx(500e6, rel=0.002)
    flat = {"time": data["time"], **{f"v(n{node})": np.zeros(data["time"].size) for node in range(8)}}
    with pytest.raises(BenchError, match="did not run"):
        runs.pooled_frequency(flat, 0.9, 2e-9, 18e-9)


def test_a_window_too_short_for_every_node_is_planned_again(monkeypatch):
    class Corner:
        vdd = VDD
        netlist = None

    names = []
    monkeypatch.setattr(runs, "ngspice", lambda corner, name, text: names.append(name) or 1.0)
    monkeypatch.setattr(runs, "wave", lambda corner, name: ring_nodes(1 / 1.5e-9, stop=200e-9))
    monkeypatch.setattr(runs, "render", lambda template, values: "")
    lag = runs.lag_line([5e-9, 5e-9], [0.5, 1.2])
    # planned at 1 ns, a ring of 1.5 ns leaves 2.3 / 1.5 periods in each read
    table, report = runs.ring_sweep(Corner(), "sweep", "header", [(0, 0.5), (15, 0.5)],
                                    lambda band, vctrl: 1e-9, lag)
    assert names == ["sweep", "sweep_1"] and report["plans"] == 2
    assert table[(0, 0.5)] == pytest.approx(1 / 1.5e-9, rel=1e-3)
