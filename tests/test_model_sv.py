"""The real-number model at one input level, against its closed form."""

import math
import shutil
import subprocess

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "cahow_lna.sv", ROOT / "model" / "cahow_lna_point.sv"]
INCLUDE = ROOT / "model"
TOP = "cahow_lna_point"
BOLTZMANN = 1.380649e-23
T0 = 290.0
BANDWIDTH = 200e6
NOISELESS = {"GAIN_DB": 13.5, "PHASE_DEG": -120, "NF_DB": 0, "C3": 10.875, "WAKE_NS": 52.5,
             "SAMPLES": 10, "SEED": 3}


def run_point(tmp_path, parameters):
    """Compile the point top with -P overrides, run it and return both results."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"missing tool: {tool}"
    image = tmp_path / "point.vvp"
    overrides = [f"-P{TOP}.{name}={value}" for name, value in parameters.items()]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", f"-I{INCLUDE}", *overrides, "-o", str(image),
                               *map(str, SOURCES)], capture_output=True, text=True, timeout=60)
    if compiled.returncode != 0 or not image.exists():
        return compiled, None
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    print(run.stdout, run.stderr)
    return compiled, run


def closed_form_dbm(gain_db, nf_db, c3, pin_dbm):
    """Load power of the cubic limited at its saturation, plus the amplified added noise."""
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    if c3 > 0 and amplitude >= 1 / math.sqrt(3 * c3):
        output = (2 / 3) / math.sqrt(3 * c3)
    else:
        output = amplitude * (1 - c3 * amplitude ** 2)
    signal = (10 ** (gain_db / 20) * output) ** 2 / 100
    noise = BOLTZMANN * T0 * BANDWIDTH * (10 ** (nf_db / 10) - 1) * 10 ** (gain_db / 10)
    return 10 * math.log10((signal + noise) / 1e-3)


def read_power(run):
    assert run is not None and run.returncode == 0, run and run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("pout_dbm = "), run.stdout
    return float(lines[0].partition(" = ")[2])


@pytest.mark.parametrize("pin_dbm", [-40.0, -10.0, -5.0, 0.0])
def test_noiseless_point_matches_closed_form(tmp_path, pin_dbm):
    _, run = run_point(tmp_path, dict(NOISELESS, PIN_DBM=pin_dbm))
    expected = closed_form_dbm(13.5, 0.0, 10.875, pin_dbm)
    assert read_power(run) == pytest.approx(expected, abs=1e-5)


def test_linear_point_matches_gain(tmp_path):
    _, run = run_point(tmp_path, dict(NOISELESS, C3=0, PIN_DBM=-3))
    assert read_power(run) == pytest.approx(10.5, abs=1e-5)


def test_noisy_point_adds_the_noise_power(tmp_path):
    parameters = dict(NOISELESS, NF_DB=1.5, SAMPLES=20000, PIN_DBM=-100)
    _, run = run_point(tmp_path, parameters)
    expected = closed_form_dbm(13.5, 1.5, 10.875, -100.0)
    assert read_power(run) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("wake_ns", [0.0, 2.5, 487.6])
def test_point_averages_only_after_the_wake(tmp_path, wake_ns):
    _, run = run_point(tmp_path, dict(NOISELESS, WAKE_NS=wake_ns, PIN_DBM=-40))
    expected = closed_form_dbm(13.5, 0.0, 10.875, -40.0)
    assert read_power(run) == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("name", ["GAIN_DB", "PHASE_DEG", "NF_DB", "C3", "WAKE_NS", "PIN_DBM", "SAMPLES", "SEED"])
def test_absent_parameter_fails(tmp_path, name):
    parameters = dict(NOISELESS, PIN_DBM=-10)
    del parameters[name]
    _, run = run_point(tmp_path, parameters)
    assert run.returncode != 0
    assert "pout_dbm" not in run.stdout


@pytest.mark.parametrize("name", ["PIN_DBM", "SAMPLES", "WAKE_NS"])
def test_garbled_parameter_fails(tmp_path, name):
    parameters = dict(NOISELESS, PIN_DBM=-10)
    parameters[name] = "minus10"
    _, run = run_point(tmp_path, parameters)
    assert run.returncode != 0
    assert "pout_dbm" not in run.stdout


def test_misspelled_parameter_fails_to_compile(tmp_path):
    compiled, run = run_point(tmp_path, dict(NOISELESS, PIN_DB=-10))
    assert compiled.returncode != 0 and run is None


def test_zero_power_fails(tmp_path):
    _, run = run_point(tmp_path, dict(NOISELESS, PIN_DBM=-4000))
    assert run.returncode != 0
    assert "not positive" in run.stdout + run.stderr
