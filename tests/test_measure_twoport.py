"""Two-port gains, stability and gain circles."""

import numpy as np
import pytest

from measure import twoport
from measure.errors import MeasurementError


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def matrix(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def angle_deg(value):
    return np.degrees(np.angle(value))


# Device of the specification's typed-in case, between 50 ohm ends
DEVICE = matrix(0.5, 0.05, 4.0, 0.5)

# Worked examples of Microwave Circuits Lecture Notes, sections 12.1 to 12.3
BJT_1GHZ = matrix(polar(0.38, -158), polar(0.11, 54), polar(3.5, 80), polar(0.4, -43))
POTENTIALLY_UNSTABLE = matrix(polar(0.869, -159), polar(0.031, -9), polar(4.25, 61), polar(0.507, -117))
FET_4GHZ = matrix(polar(0.72, -116), polar(0.03, 57), polar(2.6, 76), polar(0.73, -54))
LNA_4GHZ = matrix(polar(0.6, -60), polar(0.05, 26), polar(1.9, 81), polar(0.5, -60))


def test_matched_3db_attenuator():
    through = 10 ** (-3 / 20)
    attenuator = matrix(0, through, through, 0)
    assert abs(twoport.delta(attenuator)) == pytest.approx(0.5012, abs=1e-3)
    assert twoport.rollet_k(attenuator) == pytest.approx(1.25, abs=2e-3)

    # exactly half the power through
    half = matrix(0, np.sqrt(0.5), np.sqrt(0.5), 0)
    assert abs(twoport.delta(half)) == pytest.approx(0.5, abs=1e-12)
    assert twoport.rollet_k(half) == pytest.approx(1.25, abs=1e-12)


def test_specification_device_gains():
    assert twoport.db(twoport.transducer_gain(DEVICE, 0, 0)) == pytest.approx(12.04, abs=0.005)
    assert twoport.db(twoport.power_gain(DEVICE, 0)) == pytest.approx(13.29, abs=0.005)
    assert twoport.db(twoport.available_gain(DEVICE, 0)) == pytest.approx(13.29, abs=0.005)
    assert twoport.rollet_k(DEVICE) == pytest.approx(1.256, abs=0.0005)
    assert twoport.unilateral_figure_of_merit(DEVICE) == pytest.approx(0.089, abs=0.0005)


def test_reflections_with_terminations():
    # Zs = 25 ohm and ZL = 40 ohm on the 1 GHz BJT of section 12.1
    gamma_source = (25 - 50) / (25 + 50)
    gamma_load = (40 - 50) / (40 + 50)
    reflection_in = twoport.gamma_in(BJT_1GHZ, gamma_load)
    reflection_out = twoport.gamma_out(BJT_1GHZ, gamma_source)
    assert abs(reflection_in) == pytest.approx(0.365, abs=0.001)
    assert angle_deg(reflection_in) == pytest.approx(-152, abs=0.5)
    assert abs(reflection_out) == pytest.approx(0.545, abs=0.001)
    assert angle_deg(reflection_out) == pytest.approx(-43, abs=0.5)
    assert twoport.power_gain(BJT_1GHZ, gamma_load) == pytest.approx(13.1, abs=0.05)
    assert twoport.available_gain(BJT_1GHZ, gamma_source) == pytest.approx(19.8, abs=0.05)
    assert twoport.transducer_gain(BJT_1GHZ, gamma_source, gamma_load) == pytest.approx(12.6, abs=0.05)


def test_gains_against_port_powers():
    # G_T = G * (1 - |Gamma_in|^2)|1 - Gs Gin|^-2 (1 - |Gs|^2) from the power definitions
    gamma_source, gamma_load = polar(0.3, 40), polar(0.2, -70)
    reflection = twoport.gamma_in(BJT_1GHZ, gamma_load)
    mismatch = (1 - abs(gamma_source) ** 2) * (1 - abs(reflection) ** 2) / abs(1 - gamma_source * reflection) ** 2
    assert twoport.transducer_gain(BJT_1GHZ, gamma_source, gamma_load) == pytest.approx(
        twoport.power_gain(BJT_1GHZ, gamma_load) * mismatch, rel=1e-12)

    # the available gain is G_T with the load conjugate to Gamma_out
    conjugate_load = np.conj(twoport.gamma_out(BJT_1GHZ, gamma_source))
    assert twoport.available_gain(BJT_1GHZ, gamma_source) == pytest.approx(
        twoport.transducer_gain(BJT_1GHZ, gamma_source, conjugate_load), rel=1e-12)


def test_stability_circles():
    assert abs(twoport.delta(POTENTIALLY_UNSTABLE)) == pytest.approx(0.336, abs=0.001)
    assert twoport.rollet_k(POTENTIALLY_UNSTABLE) == pytest.approx(0.383, abs=0.001)
    center, radius = twoport.input_stability_circle(POTENTIALLY_UNSTABLE)
    assert abs(center) == pytest.approx(1.09, abs=0.01)
    assert angle_deg(center) == pytest.approx(162, abs=0.5)
    assert radius == pytest.approx(0.205, abs=0.001)
    center, radius = twoport.output_stability_circle(POTENTIALLY_UNSTABLE)
    assert abs(center) == pytest.approx(1.59, abs=0.01)
    assert angle_deg(center) == pytest.approx(132, abs=0.5)
    assert radius == pytest.approx(0.915, abs=0.001)


def test_stability_circle_points_are_marginal():
    center, radius = twoport.output_stability_circle(POTENTIALLY_UNSTABLE)
    loads = center + radius * np.exp(1j * np.linspace(0, 2 * np.pi, 7))
    assert np.allclose(abs(twoport.gamma_in(POTENTIALLY_UNSTABLE, loads)), 1, atol=1e-9)
    center, radius = twoport.input_stability_circle(POTENTIALLY_UNSTABLE)
    sources = center + radius * np.exp(1j * np.linspace(0, 2 * np.pi, 7))
    assert np.allclose(abs(twoport.gamma_out(POTENTIALLY_UNSTABLE, sources)), 1, atol=1e-9)


def test_mu_agrees_with_rollet():
    for device, stable in ((DEVICE, True), (FET_4GHZ, True), (POTENTIALLY_UNSTABLE, False)):
        assert bool(twoport.mu(device) > 1) is stable
        assert bool(twoport.mu_prime(device) > 1) is stable

    # mu is the distance from the centre to the output stability circle, and mu' to the input one
    center, radius = twoport.output_stability_circle(POTENTIALLY_UNSTABLE)
    assert twoport.mu(POTENTIALLY_UNSTABLE) == pytest.approx(abs(abs(center) - radius), rel=1e-9)
    center, radius = twoport.input_stability_circle(POTENTIALLY_UNSTABLE)
    assert twoport.mu_prime(POTENTIALLY_UNSTABLE) == pytest.approx(abs(abs(center) - radius), rel=1e-9)


def test_max_gain():
    # section 12.3: simultaneous conjugate match of the 4 GHz FET gives 16.7 dB
    assert twoport.rollet_k(FET_4GHZ) == pytest.approx(1.195, abs=0.001)
    assert twoport.db(twoport.max_gain(FET_4GHZ)) == pytest.approx(16.7, abs=0.05)

    # K < 1 gives the maximum stable gain |S21/S12|
    assert twoport.max_gain(POTENTIALLY_UNSTABLE) == pytest.approx(4.25 / 0.031, rel=1e-12)

    # a unilateral device gives G_TU,max
    unilateral = matrix(0.5, 0, 4, 0.6)
    assert twoport.max_gain(unilateral) == pytest.approx(16 / 0.75 / 0.64, rel=1e-12)

    # arrays keep their shape
    stacked = np.stack([FET_4GHZ, POTENTIALLY_UNSTABLE])
    assert twoport.max_gain(stacked).shape == (2,)


def test_unilateral_figure_of_merit_and_bounds():
    u = twoport.unilateral_figure_of_merit(LNA_4GHZ)
    assert u == pytest.approx(0.059, abs=0.0005)
    low, high = twoport.unilateral_error_bounds(u)
    assert low == pytest.approx(0.89, abs=0.005)
    assert high == pytest.approx(1.13, abs=0.005)
    assert twoport.db(low) == pytest.approx(-0.5, abs=0.01)
    assert twoport.db(high) == pytest.approx(0.53, abs=0.01)
    assert twoport.unilateral_error_bounds(1.5)[1] == np.inf
    with pytest.raises(MeasurementError):
        twoport.unilateral_error_bounds(-0.1)


def test_available_gain_circle_points():
    gain = twoport.undb(12.0)
    center, radius = twoport.available_gain_circle(FET_4GHZ, gain)
    sources = center + radius * np.exp(1j * np.linspace(0, 2 * np.pi, 9))
    sources = sources[abs(sources) < 1]
    assert len(sources) >= 3
    assert np.allclose(twoport.available_gain(FET_4GHZ, sources), gain, rtol=1e-9)


def test_available_gain_circle_reduces_to_unilateral():
    # with S12 = 0 the circle is the source circle of section 12.3 for G_s = G_A / |S21|^2 (1 - |S22|^2)
    s11, s22 = polar(0.75, -120), polar(0.6, -70)
    device = matrix(s11, 0, polar(2.5, 80), s22)
    source_gain = twoport.undb(2.0)
    normalized = source_gain * (1 - abs(s11) ** 2)
    expected_center = normalized * np.conj(s11) / (1 - (1 - normalized) * abs(s11) ** 2)
    expected_radius = np.sqrt(1 - normalized) * (1 - abs(s11) ** 2) / (1 - (1 - normalized) * abs(s11) ** 2)
    gain = source_gain * 2.5 ** 2 / (1 - abs(s22) ** 2)
    center, radius = twoport.available_gain_circle(device, gain)
    assert center == pytest.approx(expected_center, abs=1e-12)
    assert radius == pytest.approx(expected_radius, abs=1e-12)

    # the centre lies on the line from the chart's centre to S11*
    assert angle_deg(center) == pytest.approx(120, abs=1e-9)


def test_available_gain_circle_above_maximum_fails():
    with pytest.raises(MeasurementError, match="above"):
        twoport.available_gain_circle(FET_4GHZ, twoport.max_gain(FET_4GHZ) * 1.1)


def test_db_round_trip_and_errors():
    assert twoport.db(2.0) == pytest.approx(3.0103, abs=1e-4)
    assert twoport.undb(twoport.db(np.array([0.5, 40.0]))) == pytest.approx([0.5, 40.0])
    assert twoport.db(0.0) == -np.inf
    with pytest.raises(MeasurementError):
        twoport.db(-1.0)
    with pytest.raises(MeasurementError, match="shape"):
        twoport.rollet_k(np.zeros((3, 3)))
