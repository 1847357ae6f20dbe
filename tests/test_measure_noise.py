"""Noise parameters and constant-noise-figure circles."""

from pathlib import Path

import numpy as np
import pytest

from measure.errors import MeasurementError
from measure.noise import NoiseParameters, noise_circle, noise_figure_db, rescale_to_290
from measure.touchstone import read_twoport

CASES = Path(__file__).parent / "cases"

# The specification's noise case: Fmin 1.6 dB, Gamma_opt 0.62 at 100 degrees, R_N 20 ohm
SPECIFICATION_CASE = NoiseParameters(1.6, 0.62 * np.exp(1j * np.radians(100)), 20.0)


def check_2db_circle(params):
    center, radius = noise_circle(params, 2.0)
    assert abs(center) == pytest.approx(0.56, abs=0.005)
    assert np.degrees(np.angle(center)) == pytest.approx(100, abs=0.01)
    assert radius == pytest.approx(0.246, abs=0.001)


def test_specification_circle_directly():
    check_2db_circle(SPECIFICATION_CASE)


def test_specification_circle_from_file():
    data = read_twoport(CASES / "measure_noise_case.s2p", require_noise=True)
    assert data.noise.frequency == pytest.approx([4e9])
    assert data.noise.rn == pytest.approx([20.0])
    params = data.noise_at(4e9)
    assert params.z0 == 50.0
    check_2db_circle(params)


def test_circle_points_have_the_noise_figure():
    center, radius = noise_circle(SPECIFICATION_CASE, 2.0)
    sources = center + radius * np.exp(1j * np.linspace(0, 2 * np.pi, 8))
    assert noise_figure_db(SPECIFICATION_CASE, sources) == pytest.approx(np.full(8, 2.0), abs=1e-9)
    assert noise_figure_db(SPECIFICATION_CASE, SPECIFICATION_CASE.gamma_opt) == pytest.approx(1.6, abs=1e-12)


def test_noise_figure_known_answer():
    # a 50 ohm source on the case: F = Fmin + 4 rn |Gopt|^2 / |1 + Gopt|^2
    gamma = SPECIFICATION_CASE.gamma_opt
    factor = 10 ** 0.16 + 4 * 0.4 * abs(gamma) ** 2 / abs(1 + gamma) ** 2
    assert noise_figure_db(SPECIFICATION_CASE, 0) == pytest.approx(10 * np.log10(factor), abs=1e-12)
    assert noise_figure_db(SPECIFICATION_CASE, 0) == pytest.approx(2.95, abs=0.005)


def test_circle_at_fmin_is_the_point():
    center, radius = noise_circle(SPECIFICATION_CASE, 1.6)
    assert center == pytest.approx(SPECIFICATION_CASE.gamma_opt)
    assert radius == pytest.approx(0.0, abs=1e-12)


def test_rescale_to_290():
    # at 290 K nothing moves
    assert rescale_to_290(2.0, 30.0, 290.0) == pytest.approx((2.0, 30.0))

    # at 300.15 K, F - 1 = 1 grows to 1.035
    fmin_db, rn = rescale_to_290(10 * np.log10(2.0), 20.0, 300.15)
    assert 10 ** (fmin_db / 10) - 1 == pytest.approx(300.15 / 290, rel=1e-12)
    assert rn == pytest.approx(20.0 * 300.15 / 290, rel=1e-12)

    # cold corner shrinks the excess
    fmin_db, rn = rescale_to_290(3.0, 10.0, 253.15)
    assert fmin_db < 3.0 and rn < 10.0


def test_bad_noise_inputs():
    with pytest.raises(MeasurementError, match="below Fmin"):
        noise_circle(SPECIFICATION_CASE, 1.0)
    with pytest.raises(MeasurementError, match="out of range"):
        noise_circle(NoiseParameters(1.6, 1.2, 20.0), 2.0)
    with pytest.raises(MeasurementError, match="unit circle"):
        noise_figure_db(SPECIFICATION_CASE, 1.5)
    with pytest.raises(MeasurementError, match="above 0 K"):
        rescale_to_290(2.0, 20.0, 0.0)
