"""Two-port noise parameters and noise circles."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

# Section 12.3 below is Microwave Circuits Lecture Notes, constant noise figure circle.

REFERENCE_TEMPERATURE = 290.0


@dataclass
class NoiseParameters:
    """Fmin in dB, optimum source reflection and noise resistance in ohm, at one frequency."""

    fmin_db: float
    gamma_opt: complex
    rn: float
    z0: float = 50.0


def _check(params):
    values = (params.fmin_db, params.gamma_opt, params.rn, params.z0)
    if not all(np.all(np.isfinite(value)) for value in values) or np.any(np.asarray(params.z0) <= 0):
        raise MeasurementError(f"noise parameters must be finite with z0 above zero: {params}")
    if np.any(np.asarray(params.rn) < 0) or np.any(np.abs(params.gamma_opt) >= 1):
        raise MeasurementError(f"noise parameters out of range (Rn >= 0, |Gamma_opt| < 1): {params}")


def noise_figure_db(params, gamma_source):
    """Noise figure in dB for a source reflection (section 12.3)."""
    _check(params)
    gamma_source = np.asarray(gamma_source, dtype=complex)
    if np.any(np.abs(gamma_source) >= 1):
        raise MeasurementError("a source reflection must lie inside the unit circle")
    fmin = 10 ** (np.asarray(params.fmin_db) / 10)
    factor = fmin + (4 * params.rn / params.z0 * abs(gamma_source - params.gamma_opt) ** 2
                     / ((1 - abs(gamma_source) ** 2) * abs(1 + params.gamma_opt) ** 2))
    return np.asarray(10 * np.log10(factor))[()]


def noise_circle(params, nf_db):
    """Source-plane circle of constant noise figure nf_db, as (center, radius) (section 12.3)."""
    _check(params)
    if np.any(np.asarray(nf_db) < params.fmin_db):
        raise MeasurementError(f"noise figure {nf_db} dB is below Fmin {params.fmin_db} dB")
    excess = 10 ** (np.asarray(nf_db) / 10) - 10 ** (np.asarray(params.fmin_db) / 10)
    if np.any(params.rn == 0) and np.any(excess > 0):
        raise MeasurementError("a noiseless two-port (Rn = 0) has no noise circle above Fmin")
    with np.errstate(divide="ignore", invalid="ignore"):
        n = excess / (4 * params.rn / params.z0) * abs(1 + params.gamma_opt) ** 2
    n = np.where(excess == 0, 0.0, n)
    center = params.gamma_opt / (n + 1)
    radius = np.sqrt(n * (n + 1 - abs(params.gamma_opt) ** 2)) / (n + 1)
    return np.asarray(center)[()], np.asarray(radius)[()]


def rescale_to_290(fmin_db, rn, temperature_k):
    """Refer Fmin (dB) and Rn, normalised by ngspice to the circuit temperature, to 290 K.

    F - 1 and Rn scale by T/290; the optimum source reflection is unchanged.
    """
    temperature_k = np.asarray(temperature_k, dtype=float)
    if np.any(~np.isfinite(temperature_k)) or np.any(temperature_k <= 0):
        raise MeasurementError(f"temperature must be above 0 K, got {temperature_k}")
    scale = temperature_k / REFERENCE_TEMPERATURE
    fmin = 1 + (10 ** (np.asarray(fmin_db, dtype=float) / 10) - 1) * scale
    rn_290 = np.asarray(rn, dtype=float) * scale
    return np.asarray(10 * np.log10(fmin))[()], rn_290[()]
