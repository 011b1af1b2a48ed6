# =============================================================================
# test_model_noise.py : jitter integrator, phase noise by source and loop transfers
# =============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from lumphase.model import noise
from lumphase.model import params as model_params
from lumphase.model.tables import Tables
from lumphase.model.transfer import Loop, TransferError

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.json"
GHZ = 1e9


# -----------------------------------------------------------------------------
# Jitter integrator: profiles worked by hand
# -----------------------------------------------------------------------------
def test_flat_profile():
    # L = -100 dBc/Hz, so S_phi = 2e-10 rad^2/Hz over 10 kHz to 25 MHz:
    # 2e-10 * (25e6 - 1e4) = 4.998e-3 rad^2, 0.070697 rad, 11.2517 ps at 1 GHz
    frequency = np.logspace(3, 8, 7)
    density = noise.density_from_dbc(np.full(7, -100.0))
    assert noise.jitter_s(frequency, density, GHZ) == pytest.approx(11.2517e-12, rel=1e-5)


def test_inverse_square_profile():
    # S_phi = 2e-8 (1e5 / f)^2: 2e-8 * 1e10 * (1 / 1e4 - 1 / 25e6) = 0.019992 rad^2,
    # 0.141393 rad, 22.5032 ps at 1 GHz; most of it lies at the low band edge
    frequency = np.array([1e3, 3e4, 2e6, 1e8])
    density = 2e-8 * (1e5 / frequency) ** 2
    assert noise.jitter_s(frequency, density, GHZ) == pytest.approx(22.5032e-12, rel=1e-5)


def test_band_edges_are_10khz_and_25mhz():
    frequency = np.logspace(3, 8, 11)
    density = np.full(11, 2e-10)
    whole = noise.integrated_phase(frequency, density, 1e3, 1e8)
    assert whole == pytest.approx(2e-10 * (1e8 - 1e3), rel=1e-9)
    assert noise.integrated_phase(frequency, density) == pytest.approx(2e-10 * (25e6 - 1e4), rel=1e-9)


@pytest.mark.parametrize("frequency, density, says", [
    ([1e3, 1e8], [1e-10], "equal"),
    ([1e3, np.nan, 1e8], [1e-10] * 3, "not finite"),
    ([1e8, 1e3], [1e-10, 1e-10], "rise strictly"),
    ([1e3, 1e8], [1e-10, -1e-10], "positive"),
    ([1e5, 1e8], [1e-10, 1e-10], "not the band"),
    ([1e3, 1e6], [1e-10, 1e-10], "not the band"),
    (["a", "b"], [1e-10, 1e-10], "not numeric"),
    ([], [], "two points"),
])
def test_integrator_refuses_garbled_profiles(frequency, density, says):
    with pytest.raises(noise.NoiseError, match=says):
        noise.jitter_s(frequency, density, GHZ)


def test_integrator_refuses_bad_output_frequency():
    with pytest.raises(noise.NoiseError, match="output frequency"):
        noise.jitter_s([1e3, 1e8], [1e-10, 1e-10], 0.0)


# -----------------------------------------------------------------------------
# Loop transfers against the hand formulas
# -----------------------------------------------------------------------------
def test_unity_gain_and_margin_by_hand():
    icp, kvco, ratio, r, c1, c2 = 50e-6, 218e6, 40 / 3, 8.8e3, 40e-12, 2e-12
    loop = Loop(icp, kvco, ratio, r, c1, c2, 50e6)
    fc = loop.unity_gain_hz()
    omega = 2 * math.pi * fc
    series = c1 * c2 / (c1 + c2)
    impedance = math.hypot(1, omega * r * c1) / (omega * (c1 + c2) * math.hypot(1, omega * r * series))
    assert icp * kvco * impedance / (ratio * 2 * math.pi * fc) == pytest.approx(1, rel=1e-9)
    fz, fp = 1 / (2 * math.pi * r * c1), 1 / (2 * math.pi * r * series)
    margin = math.degrees(math.atan(fc / fz) - math.atan(fc / fp)) - 180 * fc / 50e6
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=1e-6)
    assert 1.1e6 < fc < 1.25e6


def test_closed_loop_limits():
    loop = Loop(50e-6, 218e6, 40 / 3, 8.8e3, 40e-12, 2e-12, 50e6)
    low, high = np.array([1e2]), np.array([2e8])
    assert abs(loop.reference_transfer(low)[0]) == pytest.approx(1, abs=1e-4)
    assert abs(loop.ring_transfer(low)[0]) < 1e-4
    assert abs(loop.ring_transfer(high)[0]) == pytest.approx(1, abs=1e-2)
    assert abs(loop.pump_transfer(low)[0]) == pytest.approx(2 * math.pi * 40 / 3 / 50e-6, rel=1e-4)


def test_loop_refuses_dead_operating_point():
    with pytest.raises(TransferError):
        Loop(50e-6, 0.0, 13, 8.8e3, 40e-12, 2e-12, 50e6)


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------
def test_sources_of_the_nominal_set():
    params = model_params.load(NOMINAL)
    loop = Loop.at(Tables(params), 8, 0.957, 1, 40 / 3)
    jitter = noise.jitter_by_source(params, loop, 40 / 3 * 50e6, residue_s=3e-12)
    assert set(noise.SOURCES) < set(jitter)
    assert jitter["total"] == pytest.approx(
        math.sqrt(sum(jitter[name] ** 2 for name in noise.SOURCES) + 9e-24), rel=1e-12)
    # the ring, high-passed by the loop, dominates a starved ring
    assert max(jitter, key=lambda name: jitter[name] if name != "total" else 0) == "ring"


def test_reference_source_is_n_squared_inside_the_loop():
    params = model_params.load(NOMINAL)
    loop = Loop.at(Tables(params), 8, 0.957, 1, 40 / 3)
    frequency, densities = noise.phase_noise(params, loop, 40 / 3 * 50e6, frequency=np.array([1e4]))
    assert densities["reference"][0] == pytest.approx((40 / 3) ** 2 * 2e-15, rel=1e-3)


def test_residue_must_be_a_number():
    params = model_params.load(NOMINAL)
    loop = Loop.at(Tables(params), 8, 0.957, 1, 40 / 3)
    with pytest.raises(noise.NoiseError, match="residue"):
        noise.jitter_by_source(params, loop, 666e6, residue_s=float("nan"))
