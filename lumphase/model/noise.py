# =============================================================================
# noise.py : phase noise by source and the jitter integrator
# =============================================================================
"""Phase noise of the locked loop at the ring, by source.

Every density is the one-sided phase noise S_phi in rad^2/Hz at the output
frequency f_out, so L(f) = S_phi / 2. Jitter is

    sigma_t = sqrt( integral of S_phi from 10 kHz to 25 MHz ) / (2 pi f_out)

ngspice's devices are silent in transient, so every density here is an
estimate from the parameter set's simulated sensitivities and device noise.
"""

import math

import numpy as np

from lumphase.model import params as model_params

BOLTZMANN = 1.380649e-23
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 25e6
SOURCES = ("ring", "bias", "pump", "resistor", "dtc", "divider", "pfd", "reference")


class NoiseError(ValueError):
    """A noise profile that cannot be integrated."""


# =============================================================================
# Jitter integrator
# =============================================================================
def _profile(frequency, density):
    try:
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"the profile is not numeric: {error}") from None
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("frequency and density must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the profile holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must be positive and rise strictly")
    if np.any(density <= 0):
        raise NoiseError("a density must be positive")
    return frequency, density


def _power_law_area(f1, s1, f2, s2):
    """Area under the power law through (f1, s1) and (f2, s2)."""
    ratio = f2 / f1
    exponent = math.log(s2 / s1) / math.log(ratio)
    if abs(exponent + 1) < 1e-9:
        return s1 * f1 * math.log(ratio)
    return s1 * f1 / (exponent + 1) * (ratio ** (exponent + 1) - 1)


def integrated_phase(frequency, density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Integral of a one-sided density from low to high, power law between points.

    The profile must cover the band, so that no part of it is extrapolated.
    """
    frequency, density = _profile(frequency, density)
    if not 0 < low < high:
        raise NoiseError(f"band {low:g} to {high:g} Hz is empty")
    if frequency[0] > low * (1 + 1e-12) or frequency[-1] < high * (1 - 1e-12):
        raise NoiseError(f"the profile spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not the band {low:g} to {high:g} Hz")
    total = 0.0
    for index in range(frequency.size - 1):
        f1, f2 = frequency[index], frequency[index + 1]
        a, b = max(f1, low), min(f2, high)
        if b <= a:
            continue
        s1, s2 = density[index], density[index + 1]
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        total += _power_law_area(a, s1 * (a / f1) ** exponent, b, s1 * (b / f1) ** exponent)
    return total


def jitter_s(frequency, density, output_hz, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """RMS jitter in seconds of a one-sided phase density at output_hz."""
    if not output_hz > 0:
        raise NoiseError("the output frequency must be positive")
    return math.sqrt(integrated_phase(frequency, density, low, high)) / (2 * math.pi * output_hz)


def density_from_dbc(dbc_hz):
    """S_phi in rad^2/Hz from L(f) in dBc/Hz."""
    return 2 * 10 ** (np.asarray(dbc_hz, dtype=float) / 10)


# =============================================================================
# Sources at the ring
# =============================================================================
def grid(points=400):
    return np.logspace(math.log10(BAND_LOW_HZ), math.log10(BAND_HIGH_HZ), points)


def ring_levels(noise, output_hz):
    """The ring's white (Hz^2/Hz) and flicker (Hz^2) frequency noise at output_hz.

    With ring_points, the measured points' noise over f0 squared is
    interpolated in log frequency and held flat beyond them. Otherwise the
    one point at ring_f0_hz is scaled by the frequency squared.
    """
    points = noise.get("ring_points")
    if points is None:
        scale = (output_hz / float(noise["ring_f0_hz"])) ** 2
        return scale * float(noise["ring_white_hz2"]), scale * float(noise["ring_flicker_hz2"])
    points = np.asarray(points, dtype=float)
    at = math.log(output_hz)
    logs = np.log(points[:, 0])
    white = math.exp(np.interp(at, logs, np.log(points[:, 1] / points[:, 0] ** 2)))
    flicker = math.exp(np.interp(at, logs, np.log(points[:, 2] / points[:, 0] ** 2)))
    return white * output_hz ** 2, flicker * output_hz ** 2


def phase_noise(params, loop, output_hz, frequency=None):
    """One-sided phase density at the ring from each source, in rad^2/Hz.

    loop is a transfer.Loop at the operating point.
    """
    noise = params["noise"]
    frequency = grid() if frequency is None else np.asarray(frequency, dtype=float)
    reference_hz = float(params["reference"]["hz"])
    ratio = output_hz / reference_hz
    scale = (output_hz / float(noise["ring_f0_hz"])) ** 2
    ring = np.abs(loop.ring_transfer(frequency)) ** 2
    reference = np.abs(loop.reference_transfer(frequency)) ** 2

    # frequency noise of the ring and of its floor current, as phase
    white, flicker = ring_levels(noise, output_hz)
    ring_hz2 = white + flicker / frequency
    bias_f = np.asarray(noise["bias_f_hz"], dtype=float)
    bias_hz2 = np.asarray(noise["bias_hz2"], dtype=float)
    if np.any(bias_hz2 <= 0):
        raise NoiseError("noise.bias_hz2 must be positive")
    bias = scale * np.exp(np.interp(np.log(frequency), np.log(bias_f), np.log(bias_hz2)))

    # pump noise flows only while a pulse is on, about the reset overlap each cycle
    duty = float(params["pump"]["reset_s"]) * reference_hz
    pump = float(noise["pump_a2_hz"]) * duty * np.abs(loop.pump_transfer(frequency)) ** 2
    temperature = float(params["corner"]["temp"]) + 273.15
    resistor = (4 * BOLTZMANN * temperature * float(params["filter"]["r_ohm"])
                * np.abs(loop.resistor_transfer(frequency)) ** 2)

    # white edge jitter sampled at the reference, as a time density at the PFD
    def edges(*sigmas):
        variance = sum(float(sigma) ** 2 for sigma in sigmas)
        return (2 * math.pi * output_hz) ** 2 * 2 * variance / reference_hz * reference

    reference_phase = density_from_dbc(float(params["reference"]["noise_dbc_hz"]))
    return frequency, {
        "ring": ring_hz2 / frequency ** 2 * ring,
        "bias": bias / frequency ** 2 * ring,
        "pump": pump,
        "resistor": resistor,
        "dtc": edges(noise["dtc_jitter_s"]),
        "divider": edges(noise["divider_jitter_s"]),
        "pfd": edges(noise["pfd_jitter_s"]),
        "reference": ratio ** 2 * reference_phase * reference,
    }


def jitter_by_source(params, loop, output_hz, residue_s=0.0):
    """RMS jitter in seconds of every source and their sum of squares.

    residue_s is the rms output time error that the time-domain run leaves
    from the DTC's nonlinearity and rounding after LMS.
    """
    frequency, densities = phase_noise(params, loop, output_hz)
    result = {name: jitter_s(frequency, densities[name], output_hz) for name in SOURCES}
    if not (np.isfinite(residue_s) and residue_s >= 0):
        raise NoiseError(f"residue jitter {residue_s!r} is not a non-negative number")
    result["residue"] = float(residue_s)
    result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
    return result


def check_noise_group(params):
    """Refuse a parameter set whose noise group cannot be read."""
    model_params.check(params)
    for key in ("ring_white_hz2", "ring_flicker_hz2", "pump_a2_hz", "dtc_jitter_s", "divider_jitter_s",
                "pfd_jitter_s"):
        value = float(params["noise"][key])
        if not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"noise.{key} = {value!r} is not a non-negative number")
    if not float(params["noise"]["ring_f0_hz"]) > 0:
        raise NoiseError("noise.ring_f0_hz must be positive")
    if "ring_points" in params["noise"]:
        points = np.asarray(params["noise"]["ring_points"], dtype=float)
        if (points.ndim != 2 or points.shape[1] != 3 or points.shape[0] < 1 or not np.all(np.isfinite(points))
                or np.any(points <= 0) or np.any(np.diff(points[:, 0]) <= 0)):
            raise NoiseError("noise.ring_points must be rows of positive (f0, white, flicker) "
                             "in rising frequency")
    return params
