# =============================================================================
# test_period_reading.py : benches that size their windows from a first stretch
# =============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def control_block(deck):
    text = (ROOT / deck).read_text()
    found = re.search(r"^\.control\n.*?^\.endc\n", text, re.MULTILINE | re.DOTALL)
    assert found, f"{deck} has no control block"
    return found.group(0)


def run_deck(directory, text):
    path = Path(directory) / "run.sp"
    path.write_text(text)
    (Path(directory) / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True,
                            text=True, timeout=120)
    return result.stdout + result.stderr


def figures(log):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)}


# -----------------------------------------------------------------------------
# Ring bench on synthetic rings
# -----------------------------------------------------------------------------
# The drawn ring's fastest band runs near 900 MHz at the high window end.
# Square waves 40 % slower and faster than that, and n0 held low, stand in
# for the ring under the ring bench's own control block.
def ring_deck(frequency, still=False):
    period = 1.0 / frequency
    rise = period / 20
    n0 = "0" if still else (f"pulse(0 1.8 0.3n {rise:.4g} {rise:.4g} "
                            f"{period / 2 - rise:.4g} {period:.6g})")
    n5 = (f"pulse(0 1.8 {0.3e-9 + period / 8:.6g} {rise:.4g} {rise:.4g} "
          f"{period / 2 - rise:.4g} {period:.6g})")
    return "\n".join(["synthetic ring", "Vdd vdd 0 1.8", f"V0 n0 0 {n0}", f"V5 n5 0 {n5}",
                      "Vc vctrl 0 1.2", ".save v(vdd) v(n0) v(n5) v(vctrl)",
                      control_block("benches/ring.sp"), ".end", ""])


@needs_ngspice
@pytest.mark.parametrize("frequency", [540e6, 900e6, 1260e6])
def test_ring_bench_reads_slow_and_fast_rings_in_full(tmp_path, frequency):
    log = run_deck(tmp_path, ring_deck(frequency))
    found = figures(log)
    assert found["f_high_mhz"] == pytest.approx(frequency / 1e6, rel=2e-3)
    assert found["n5_lag_deg"] == pytest.approx(45.0, abs=1.0)


@needs_ngspice
def test_ring_bench_run_ends_near_its_twelve_cycles(tmp_path):
    log = run_deck(tmp_path, ring_deck(540e6))
    assert figures(log)["first_stretches"] <= 4


@needs_ngspice
def test_ring_bench_without_edges_prints_no_figure(tmp_path):
    log = run_deck(tmp_path, ring_deck(900e6, still=True))
    assert "fewer than four rising edges" in log
    assert "f_high_mhz" not in figures(log)


# -----------------------------------------------------------------------------
# Tuning bench on synthetic rings
# -----------------------------------------------------------------------------
# A phase integrator stands in for the ring: 900 MHz at band 0 and 1.2 V,
# 10 % slower for each band step and with the square root of vctrl, all
# times scale. Eight nodes take sines 135 degrees apart, as in Mode-3.
SYNTHETIC_RING = """synthetic ring for the tuning sweep
.param vdd=1.8
Vdd    vdd      0  {vdd}
Vmring vdd      vdd_ring 0
Vmbuf  vdd      vdd_buf  0
Rring  vdd_ring 0  1k
Rbuf   vdd_buf  0  10k
Rctl   vc_src   vctrl 8.8k
Cctl   vctrl    0  10f
Bband  band  0 V = (v(b0_src) + 2*v(b1_src) + 4*v(b2_src) + 8*v(b3_src))/{vdd}
Bfreq  0 phase I = SCALE*900e6/(1 + 0.1*v(band))*sqrt(v(vctrl)/1.2)
Cph    phase 0  1
.ic v(phase)=0
""" + "".join(f"Bn{node} n{node} 0 V = 0.9*(1 + sin(2*pi*v(phase) + {node * 2.35619449:.8f}))\n"
              for node in range(8))


def synthetic_law(band, vctrl, scale):
    return scale * 900.0 / (1 + 0.1 * band) * (vctrl / 1.2) ** 0.5


def run_tuning(directory, scale):
    from lumphase import tuning

    template = Path(directory) / "synthetic.sp"
    template.write_text(SYNTHETIC_RING.replace("SCALE", f"{scale:g}"))
    (Path(directory) / ".spiceinit").write_text("set num_threads=1\n")
    deck = tuning.write_deck(directory, "", "", 1.8, template=template)
    plan = tuning.simulate(directory, deck)
    return tuning.measure(directory, 1.8, plan)[0]


TUNING_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the tuning bench that read its own periods "
                                 "stopped at tt_027C_1v80 in CI and was withdrawn, so the bench still sizes its "
                                 "windows from a period estimate (signoff/pending, tuning_periods)")


@needs_ngspice
@TUNING_MISS
@pytest.mark.parametrize("scale", [0.6, 1.4])
def test_tuning_bench_reads_slow_and_fast_rings_in_full(tmp_path, scale):
    table = run_tuning(tmp_path, scale)
    assert len(table) == 32
    for (band, vctrl), mhz in table.items():
        assert mhz == pytest.approx(synthetic_law(band, vctrl, scale), rel=1e-3)


@needs_ngspice
@TUNING_MISS
def test_tuning_bench_without_edges_fails_plainly(tmp_path):
    from lumphase.tuning import BenchError

    with pytest.raises(BenchError, match="band 0 at 0.5 V: n0 has fewer than two rising edges"):
        run_tuning(tmp_path, 0.0)


# -----------------------------------------------------------------------------
# Start-up bench on synthetic rings
# -----------------------------------------------------------------------------
# The same phase integrator runs from release at 2 ns, or from the start for
# the Mode-3 snapshot (state 3). Without start it never runs, as the ring
# latches from 10101010. The buffered phases are n(5k mod 8).
def startup_deck(scale):
    nodes = "".join(f"Bn{node} n{node} 0 V = 0.9*(1 + sin(2*pi*v(phase) + {node * 2.35619449 + 0.3:.8f}))\n"
                    for node in range(8))
    phases = "".join(f"Bp{phase} ph{phase} 0 V = v(n{(5 * phase) % 8})\n" for phase in range(8))
    return ("synthetic ring for the start-up bench\n.param vdd=1.8\n"
            ".param state=0 release=1 band=15 vctl=0.5\nVdd vdd 0 {vdd}\n"
            "Vgo go 0 pwl(0 {state==3 ? 1 : 0} 2.05n {state==3 ? 1 : 0} 2.1n {state==3 ? 1 : release})\n"
            f"Bf 0 phase I = v(go)*{scale:g}*900e6/(1 + 0.1*{{band}})*sqrt({{vctl}}/1.2)\n"
            "Cph phase 0 1\n.ic v(phase)=0\n" + nodes + phases
            + control_block("benches/startup.sp") + ".end\n")


def run_startup(directory, scale, monkeypatch):
    monkeypatch.setenv("ROOT", str(ROOT))
    log = run_deck(directory, startup_deck(scale))
    modes = [int(value) for value in re.findall(r"^mode_case_s\d_c\d = (\S+)$", log, re.MULTILINE)]
    return log, modes


@needs_ngspice
@pytest.mark.parametrize("scale", [0.4, 0.6, 1.4])
def test_startup_bench_judges_slow_and_fast_rings(tmp_path, scale, monkeypatch):
    from lumphase import phase_spacing

    log, modes = run_startup(tmp_path, scale, monkeypatch)
    assert modes == [3] * 6
    assert "free_mode_s2_c1 = 0" in log
    if scale >= 0.6:
        figures = phase_spacing.read(tmp_path / "spacing.dat", last=12e-9)
        assert figures["spacing_error_deg"] < 0.05


@needs_ngspice
def test_startup_bench_with_a_still_ring_reads_mode_0(tmp_path, monkeypatch):
    log, modes = run_startup(tmp_path, 0.0, monkeypatch)
    assert modes == [0] * 6
    assert not (tmp_path / "spacing.dat").exists()
