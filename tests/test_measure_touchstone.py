"""Touchstone reading and writing."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure.errors import MeasurementError
from measure.touchstone import NoiseData, read_twoport, write_twoport

CASES = Path(__file__).parent / "cases"
NGSPICE_PAD = CASES / "measure_ngspice_pad.s2p"


def test_read_ngspice_file(pad_s_parameters):
    data = read_twoport(NGSPICE_PAD)
    assert data.z0 == 50.0
    assert data.noise is None
    assert len(data.frequency) == 25
    assert data.frequency[0] == pytest.approx(0.1e9)
    assert data.frequency[-1] == pytest.approx(10e9)
    assert data.s.shape == (25, 2, 2)
    assert np.max(abs(data.s - pad_s_parameters(data.frequency))) < 2e-6


def test_round_trip_keeps_port_order(tmp_path):
    frequency = np.array([1e9, 2e9, 3e9])
    s = np.array([[[0.1 + 0.2j, 0.03 - 0.01j], [4.0 - 1.0j, 0.5 + 0.1j]]] * 3)
    s[1] *= 0.9
    noise = NoiseData(frequency=np.array([1e9, 2e9]), fmin_db=np.array([1.0, 1.5]),
                      gamma_opt=np.array([0.3 + 0.4j, -0.2j]), rn=np.array([12.5, 30.0]))
    path = tmp_path / "round.s2p"
    write_twoport(path, frequency, s, z0=50.0, noise=noise)
    data = read_twoport(path, require_noise=True)
    assert data.frequency == pytest.approx(frequency)
    assert np.max(abs(data.s - s)) < 1e-11
    assert data.s[0, 1, 0] == pytest.approx(4.0 - 1.0j)
    assert data.noise.frequency == pytest.approx(noise.frequency)
    assert data.noise.fmin_db == pytest.approx(noise.fmin_db)
    assert np.max(abs(data.noise.gamma_opt - noise.gamma_opt)) < 1e-9
    assert data.noise.rn == pytest.approx(noise.rn)

    # Rn is written normalised to z0
    lines = [line for line in path.read_text().splitlines() if line and line[0].isdigit()]
    assert float(lines[-1].split()[4]) == pytest.approx(30.0 / 50.0)


def test_interpolation_between_points(pad_s_parameters):
    data = read_twoport(NGSPICE_PAD)
    at = np.array([2.4e9, 2.44e9, 2.4835e9])
    assert np.max(abs(data.s_at(at) - pad_s_parameters(at))) < 2e-5
    with pytest.raises(MeasurementError, match="outside"):
        data.s_at(11e9)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_twoport(tmp_path / "absent.s2p")


@pytest.mark.parametrize("name, message", [
    ("measure_garbled_text.s2p", "not a number"),
    ("measure_garbled_columns.s2p", "8 columns"),
    ("measure_garbled_order.s2p", "does not increase"),
    ("measure_garbled_nan.s2p", "not finite"),
])
def test_garbled_file(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_twoport(CASES / name)


def test_garbled_without_option_line(tmp_path):
    path = tmp_path / "bare.s2p"
    path.write_text("1e9 0.5 0 4 0 0.05 0 0.5 0\n")
    with pytest.raises(MeasurementError, match="option line"):
        read_twoport(path)


def test_empty_and_wrong_extension(tmp_path):
    empty = tmp_path / "empty.s2p"
    empty.write_text("! nothing\n# GHz S RI R 50\n")
    with pytest.raises(MeasurementError, match="no S-parameter data"):
        read_twoport(empty)
    renamed = tmp_path / "pad.txt"
    shutil.copy(NGSPICE_PAD, renamed)
    with pytest.raises(MeasurementError, match=".s2p"):
        read_twoport(renamed)


def test_file_without_noise_block():
    assert read_twoport(NGSPICE_PAD).noise is None
    with pytest.raises(MeasurementError, match="no noise block"):
        read_twoport(NGSPICE_PAD, require_noise=True)


def test_write_refuses_a_noise_block_it_cannot_mark(tmp_path):
    noise = NoiseData(np.array([2e9]), np.array([1.0]), np.array([0.3]), np.array([10.0]))
    with pytest.raises(MeasurementError, match="below the last"):
        write_twoport(tmp_path / "one.s2p", [2e9], np.eye(2) * 0.1, noise=noise)
