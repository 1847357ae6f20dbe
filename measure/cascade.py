"""Cascaded two-ports and their noise."""

from dataclasses import dataclass

import numpy as np

from . import noise, twoport
from .errors import MeasurementError

REFERENCE_TEMPERATURE = noise.REFERENCE_TEMPERATURE

# Loss that rounding can leave in a lossless network's S before it counts as gain
PASSIVE_TOLERANCE = 1e-9


def _matrix(s, what="S-parameters"):
    s = np.asarray(s, dtype=complex)
    if s.shape[-2:] != (2, 2):
        raise MeasurementError(f"{what} must have shape (..., 2, 2), got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise MeasurementError(f"{what} must be finite")
    return s


def _z0(z0):
    if not np.isfinite(z0) or z0 <= 0:
        raise MeasurementError(f"reference impedance must be above 0 ohm, got {z0}")
    return float(z0)


def _temperature(kelvin):
    kelvin = float(kelvin)
    if not np.isfinite(kelvin) or kelvin <= 0:
        raise MeasurementError(f"temperature must be above 0 K, got {kelvin}")
    return kelvin


def _element(a, b, c, d):
    a, b, c, d = np.broadcast_arrays(*(np.asarray(v, dtype=complex) for v in (a, b, c, d)))
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def series(impedance):
    """ABCD of a series impedance."""
    impedance = np.asarray(impedance, dtype=complex)
    return _element(1, impedance, 0, 1)


def shunt(admittance):
    """ABCD of a shunt admittance."""
    admittance = np.asarray(admittance, dtype=complex)
    return _element(1, 0, admittance, 1)


def abcd_to_s(abcd, z0=50.0):
    """S-parameters of an ABCD matrix, both ports referred to z0."""
    abcd = _matrix(abcd, "ABCD parameters")
    z0 = _z0(z0)
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a + b / z0 + c * z0 + d
    if np.any(denominator == 0):
        raise MeasurementError("ABCD matrix has no S-parameters")
    return _element((a + b / z0 - c * z0 - d) / denominator, 2 * (a * d - b * c) / denominator,
                    2 / denominator, (-a + b / z0 - c * z0 + d) / denominator)


def s_to_abcd(s, z0=50.0):
    """ABCD matrix of S-parameters referred to z0; S21 must not be zero."""
    s = _matrix(s)
    z0 = _z0(z0)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    if np.any(s21 == 0):
        raise MeasurementError("a two-port with S21 = 0 has no ABCD matrix")
    twice = 2 * s21
    return _element(((1 + s11) * (1 - s22) + s12 * s21) / twice,
                    z0 * ((1 + s11) * (1 + s22) - s12 * s21) / twice,
                    ((1 - s11) * (1 - s22) - s12 * s21) / (z0 * twice),
                    ((1 - s11) * (1 + s22) + s12 * s21) / twice)


def cascade(*stages, z0=50.0):
    """S-parameters of two-ports in cascade, port 2 of each driving port 1 of the next."""
    if not stages:
        raise MeasurementError("a cascade needs at least one two-port")
    total = s_to_abcd(stages[0], z0)
    for stage in stages[1:]:
        total = total @ s_to_abcd(stage, z0)
    return abcd_to_s(total, z0)


def check_passive(s):
    """Fail unless the two-port absorbs power: I - S^H S has no negative eigenvalue."""
    s = _matrix(s)
    dissipation = np.eye(2) - np.conj(np.swapaxes(s, -1, -2)) @ s
    least = np.linalg.eigvalsh(dissipation).min()
    if least < -PASSIVE_TOLERANCE:
        raise MeasurementError(f"the network is not passive (I - S^H S has eigenvalue {least:.3g})")


def passive_noise_factor(s, gamma_source, temperature):
    """Noise factor of a passive two-port held at one physical temperature (K).

    At thermal equilibrium the output's available noise is kTB whatever the
    source, so with the source at 290 K, F = 1 + (T/290)(1/G_A - 1), where G_A is
    the available gain from gamma_source. A matched network of loss L gives
    1 + (L - 1)·T/290.
    """
    s = _matrix(s)
    if s.shape != (2, 2):
        raise MeasurementError("the noise factor takes one frequency at a time")
    check_passive(s)
    kelvin = _temperature(temperature)
    gamma_source = complex(gamma_source)
    if abs(gamma_source) >= 1:
        raise MeasurementError("a source reflection must lie inside the unit circle")
    if s[1, 0] == 0:
        raise MeasurementError("the network passes no power from its source")
    gain = float(twoport.available_gain(s, gamma_source))
    return 1 + kelvin / REFERENCE_TEMPERATURE * (1 / gain - 1)


def friis(first_factor, first_available_gain, second_factor):
    """Noise factor of two stages, the second's factor taken at the first's output."""
    if not first_available_gain > 0:
        raise MeasurementError("the first stage's available gain must be above zero")
    return first_factor + (second_factor - 1) / first_available_gain


@dataclass
class InputCascade:
    """RFIN figures of an input network ahead of a stage, at one frequency."""

    s: np.ndarray
    nf_db: float
    s11_db: float
    gt_db: float
    network_nf_db: float
    network_gain_db: float
    stage_nf_db: float
    gamma_at_stage: complex


def input_cascade(network_s, stage_s, stage_noise, temperature, gamma_source=0.0, gamma_load=0.0, z0=50.0):
    """A passive input network at temperature (K) ahead of a stage with 290 K noise parameters.

    The stage's noise factor is taken at the network's output reflection, and the
    network's from its available gain, so F = F_net + (F_stage - 1)/G_A,net.
    """
    network_s = _matrix(network_s, "network S-parameters")
    stage_s = _matrix(stage_s, "stage S-parameters")
    if network_s.shape != (2, 2) or stage_s.shape != (2, 2):
        raise MeasurementError("the cascade takes one frequency at a time")
    if stage_noise is None:
        raise MeasurementError("the stage has no noise parameters")
    if stage_noise.z0 != z0:
        raise MeasurementError(f"stage noise referred to {stage_noise.z0} ohm, S-parameters to {z0} ohm")

    network_factor = passive_noise_factor(network_s, gamma_source, temperature)
    network_gain = float(twoport.available_gain(network_s, gamma_source))
    gamma_at_stage = complex(twoport.gamma_out(network_s, gamma_source))
    stage_db = float(noise.noise_figure_db(stage_noise, gamma_at_stage))
    factor = friis(network_factor, network_gain, twoport.undb(stage_db))

    total = cascade(network_s, stage_s, z0=z0)
    reflection = complex(twoport.gamma_in(total, gamma_load))
    return InputCascade(
        s=total,
        nf_db=float(twoport.db(factor)),
        s11_db=float(20 * np.log10(max(abs(reflection), 1e-300))),
        gt_db=float(twoport.db(twoport.transducer_gain(total, gamma_source, gamma_load))),
        network_nf_db=float(twoport.db(network_factor)),
        network_gain_db=float(twoport.db(network_gain)),
        stage_nf_db=stage_db,
        gamma_at_stage=gamma_at_stage)
