"""Two-port gains, stability and gain circles."""

import numpy as np

from .errors import MeasurementError

# Sections cited below are those of Microwave Circuits Lecture Notes, chapter 12.


def _parameters(s):
    s = np.asarray(s, dtype=complex)
    if s.shape[-2:] != (2, 2):
        raise MeasurementError(f"S-parameters must have shape (..., 2, 2), got {s.shape}")
    return s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]


def db(power_ratio):
    """Return a power ratio in dB (zero gives -inf)."""
    ratio = np.asarray(power_ratio, dtype=float)
    if np.any(np.isnan(ratio)) or np.any(ratio < 0):
        raise MeasurementError(f"a power ratio in dB must be positive, got {power_ratio}")
    with np.errstate(divide="ignore"):
        result = 10.0 * np.log10(ratio)
    return result[()] if result.ndim == 0 else result


def undb(value_db):
    """Return the power ratio of a value in dB."""
    return 10.0 ** (np.asarray(value_db, dtype=float) / 10.0)


def delta(s):
    """Determinant of S (section 12.2)."""
    s11, s12, s21, s22 = _parameters(s)
    return s11 * s22 - s12 * s21


def rollet_k(s):
    """Rollet's stability factor K (section 12.2)."""
    s11, s12, s21, s22 = _parameters(s)
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta(s)) ** 2
    with np.errstate(divide="ignore"):
        return numerator / (2 * abs(s12 * s21))


def mu(s):
    """Edwards-Sinsky mu: distance from the load-plane centre to the nearest load with |Gamma_in| = 1."""
    s11, s12, s21, s22 = _parameters(s)
    return (1 - abs(s11) ** 2) / (abs(s22 - delta(s) * np.conj(s11)) + abs(s12 * s21))


def mu_prime(s):
    """Edwards-Sinsky mu': the same in the source plane, against |Gamma_out| = 1."""
    s11, s12, s21, s22 = _parameters(s)
    return (1 - abs(s22) ** 2) / (abs(s11 - delta(s) * np.conj(s22)) + abs(s12 * s21))


def gamma_in(s, gamma_load):
    """Input reflection with the output terminated in gamma_load (section 12.1)."""
    s11, s12, s21, s22 = _parameters(s)
    return s11 + s12 * s21 * gamma_load / (1 - s22 * gamma_load)


def gamma_out(s, gamma_source):
    """Output reflection with the input driven from gamma_source (section 12.1)."""
    s11, s12, s21, s22 = _parameters(s)
    return s22 + s12 * s21 * gamma_source / (1 - s11 * gamma_source)


def power_gain(s, gamma_load):
    """Power gain G = P_L / P_in (section 12.1)."""
    s11, s12, s21, s22 = _parameters(s)
    reflection = gamma_in(s, gamma_load)
    return (abs(s21) ** 2 * (1 - abs(gamma_load) ** 2)
            / ((1 - abs(reflection) ** 2) * abs(1 - s22 * gamma_load) ** 2))


def available_gain(s, gamma_source):
    """Available power gain G_A = P_avn / P_avs (section 12.1)."""
    s11, s12, s21, s22 = _parameters(s)
    reflection = gamma_out(s, gamma_source)
    return (abs(s21) ** 2 * (1 - abs(gamma_source) ** 2)
            / ((1 - abs(reflection) ** 2) * abs(1 - s11 * gamma_source) ** 2))


def transducer_gain(s, gamma_source, gamma_load):
    """Transducer power gain G_T = P_L / P_avs (section 12.1)."""
    s11, s12, s21, s22 = _parameters(s)
    reflection = gamma_in(s, gamma_load)
    return (abs(s21) ** 2 * (1 - abs(gamma_source) ** 2) * (1 - abs(gamma_load) ** 2)
            / (abs(1 - gamma_source * reflection) ** 2 * abs(1 - s22 * gamma_load) ** 2))


def max_gain(s):
    """Maximum available gain where K > 1, else maximum stable gain (section 12.3, conjugate match)."""
    s11, s12, s21, s22 = _parameters(s)
    k = rollet_k(s)
    with np.errstate(divide="ignore", invalid="ignore"):
        stable = abs(s21) / abs(s12)
        available = stable * (k - np.sqrt(np.maximum(k * k - 1, 0.0)))
        unilateral = abs(s21) ** 2 / ((1 - abs(s11) ** 2) * (1 - abs(s22) ** 2))

    # A unilateral two-port has no K, so its maximum is the unilateral conjugate match.
    return np.where(abs(s12) == 0, unilateral, np.where(k > 1, available, stable))[()]


def unilateral_figure_of_merit(s):
    """Unilateral figure of merit U (section 12.3)."""
    s11, s12, s21, s22 = _parameters(s)
    return (abs(s11) * abs(s12) * abs(s21) * abs(s22)
            / ((1 - abs(s11) ** 2) * (1 - abs(s22) ** 2)))


def unilateral_error_bounds(u):
    """Return the bounds 1/(1+U)^2 and 1/(1-U)^2 of G_T/G_TU (section 12.3); U >= 1 gives inf."""
    u = np.asarray(u, dtype=float)
    if np.any(np.isnan(u)) or np.any(u < 0):
        raise MeasurementError(f"U must be zero or positive, got {u}")
    with np.errstate(divide="ignore"):
        high = np.where(u < 1, 1 / (1 - np.minimum(u, 1)) ** 2, np.inf)
    return (1 / (1 + u) ** 2)[()], high[()]


def input_stability_circle(s):
    """Source-plane circle where |Gamma_out| = 1, as (center, radius) (section 12.2)."""
    s11, s12, s21, s22 = _parameters(s)
    determinant = delta(s)
    denominator = abs(s11) ** 2 - abs(determinant) ** 2
    center = np.conj(s11 - determinant * np.conj(s22)) / denominator
    radius = abs(s12 * s21 / denominator)
    return center, radius


def output_stability_circle(s):
    """Load-plane circle where |Gamma_in| = 1, as (center, radius) (section 12.2)."""
    s11, s12, s21, s22 = _parameters(s)
    determinant = delta(s)
    denominator = abs(s22) ** 2 - abs(determinant) ** 2
    center = np.conj(s22 - determinant * np.conj(s11)) / denominator
    radius = abs(s12 * s21 / denominator)
    return center, radius


def available_gain_circle(s, gain):
    """Source-plane circle of constant available gain (linear), as (center, radius).

    This is the bilateral form of the constant-gain circle of section 12.3; with
    S12 = 0 it reduces to the unilateral source circle given there.
    """
    s11, s12, s21, s22 = _parameters(s)
    determinant = delta(s)
    normalized = np.asarray(gain, dtype=float) / abs(s21) ** 2
    loop = abs(s12 * s21)
    twice_k_loop = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(determinant) ** 2
    denominator = 1 + normalized * (abs(s11) ** 2 - abs(determinant) ** 2)
    discriminant = 1 - twice_k_loop * normalized + (loop * normalized) ** 2
    if np.any(discriminant < 0):
        raise MeasurementError(
            f"available gain {gain} is above the two-port's maximum {max_gain(s)}")
    center = normalized * np.conj(s11 - determinant * np.conj(s22)) / denominator
    radius = np.sqrt(discriminant) / abs(denominator)
    return center, radius
