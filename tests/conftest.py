"""Shared helpers for the measurement tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

# Put the project root on the path, so that a bare `pytest` finds the measure package too.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def _pad_s_parameters(frequency, series=8.55, shunt=141.9, capacitance=0.2e-12, z0=50.0):
    """Exact S of the measure_ngspice_pad deck (shunt C, series R, shunt R, series R) from ABCD."""
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    one = np.ones_like(omega)

    def element(a, b, c, d):
        return np.stack([np.stack([a * one, b * one], -1), np.stack([c * one, d * one], -1)], -2)

    abcd = (element(1, 0, omega * capacitance, 1) @ element(1, series, 0, 1)
            @ element(1, 0, 1 / shunt, 1) @ element(1, series, 0, 1))
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a + b / z0 + c * z0 + d
    s = np.empty(omega.shape + (2, 2), dtype=complex)
    s[..., 0, 0] = (a + b / z0 - c * z0 - d) / denominator
    s[..., 0, 1] = 2 * (a * d - b * c) / denominator
    s[..., 1, 0] = 2 / denominator
    s[..., 1, 1] = (-a + b / z0 - c * z0 + d) / denominator
    return s


def _unequal_time(stop, seed=7, step=10e-12):
    """Time points with steps from 0.2 to 1.8 times the nominal step, as a transient gives."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.2, 1.8, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def _write_wave(path, names, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def pad_s_parameters():
    return _pad_s_parameters


@pytest.fixture
def unequal_time():
    return _unequal_time


@pytest.fixture
def write_wave():
    return _write_wave
