"""Bench post steps, end to end on small inputs."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import function_post, iip3_post, p1db_post, sparam_post, twoport
from measure.benchfiles import stepped_windows
from measure.errors import MeasurementError
from measure.largesignal import available_power_dbm, dbm_from_peak
from measure.touchstone import read_twoport, write_twoport

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQUENCY = 2.44e9


def run_post(name, folder):
    """Run a post step as signoff does and return (exit status, figures, stderr)."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", f"measure.{name}"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key] = float(value)
    return result.returncode, figures, result.stderr


def peak_for_dbm(power_dbm, resistance=50.0):
    return np.sqrt(2 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def source_for_dbm(power_dbm, resistance=50.0):
    return np.sqrt(8 * resistance * 1e-3 * 10 ** (power_dbm / 10))


# sparam

def test_sparam_post_on_ngspice_file(tmp_path, pad_s_parameters):
    shutil.copy(CASES / "measure_ngspice_pad.s2p", tmp_path / "cahow_lna.s2p")
    status, figures, error = run_post("sparam_post", tmp_path)
    assert status == 0, error
    assert set(figures) == {"s21_db", "s11_db", "s22_db", "k_min", "delta_max", "mu_min", "gmax_db", "u"}

    # S11 and S22 grow with frequency here, so the band's worst is its upper edge
    center = pad_s_parameters(FREQUENCY)
    edge = pad_s_parameters(2.4835e9)
    assert figures["s21_db"] == pytest.approx(20 * np.log10(abs(center[1, 0])), abs=1e-3)
    assert figures["s21_db"] == pytest.approx(-3.03, abs=0.01)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(abs(edge[0, 0])), abs=5e-3)
    assert figures["s22_db"] == pytest.approx(20 * np.log10(abs(edge[1, 1])), abs=5e-3)

    frequency = read_twoport(CASES / "measure_ngspice_pad.s2p").frequency
    exact = pad_s_parameters(frequency)
    assert figures["k_min"] == pytest.approx(np.min(twoport.rollet_k(exact)), abs=1e-4)
    assert figures["delta_max"] == pytest.approx(np.max(abs(twoport.delta(exact))), abs=1e-4)
    assert figures["mu_min"] == pytest.approx(np.min(twoport.mu(exact)), abs=1e-4)
    assert figures["gmax_db"] == pytest.approx(10 * np.log10(twoport.max_gain(center)), abs=1e-3)
    assert figures["u"] == pytest.approx(twoport.unilateral_figure_of_merit(center), abs=1e-4)


def test_sparam_post_on_specification_device():
    figures = sparam_post.figures(read_twoport(CASES / "measure_device_case.s2p"))
    assert figures["s21_db"] == pytest.approx(12.04, abs=0.005)
    assert figures["s11_db"] == pytest.approx(-6.02, abs=0.005)
    assert figures["k_min"] == pytest.approx(1.256, abs=0.0005)
    assert figures["delta_max"] == pytest.approx(0.05, abs=1e-9)
    assert figures["u"] == pytest.approx(0.089, abs=0.0005)
    assert figures["gmax_db"] == pytest.approx(10 * np.log10(80 * (1.25625 - np.sqrt(1.25625 ** 2 - 1))), abs=1e-6)


def sloped_twoport(path, slope):
    """A two-port whose S11, S22 and S12 move linearly with frequency, at slope per GHz."""
    frequency = np.array([0.1, 1.0, 2.0, 2.3, 2.45, 2.6, 5.0, 10.0]) * 1e9
    x = (frequency - FREQUENCY) / 1e9
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = (0.3 + slope * x) * np.exp(-1j)
    s[:, 1, 1] = (0.2 - slope * x) * np.exp(0.5j)
    s[:, 0, 1] = 0.04 + 0.3 * slope * x
    s[:, 1, 0] = 3.0 * np.exp(2j)
    write_twoport(path, frequency, s)
    return read_twoport(path)


@pytest.mark.parametrize("slope", [0.03, -0.03])
def test_sparam_post_picks_worst_at_either_end(tmp_path, slope):
    data = sloped_twoport(tmp_path / "sloped.s2p", slope)
    figures = sparam_post.figures(data)

    # the worst S11 sits at the band edge where it is largest, S22 at the other edge
    low, high = (2.400 - 2.44), (2.4835 - 2.44)
    s11 = [0.3 + slope * low, 0.3 + slope * high]
    s22 = [0.2 - slope * low, 0.2 - slope * high]
    assert figures["s11_db"] == pytest.approx(20 * np.log10(max(s11)), abs=1e-6)
    assert figures["s22_db"] == pytest.approx(20 * np.log10(max(s22)), abs=1e-6)
    assert abs(s11[0] - s11[1]) > 1e-3

    # the least K and largest |Delta| sit at opposite ends of the file for the two slopes
    k = twoport.rollet_k(data.s)
    magnitude = abs(twoport.delta(data.s))
    assert figures["k_min"] == pytest.approx(k.min(), rel=1e-9)
    assert figures["delta_max"] == pytest.approx(magnitude.max(), rel=1e-9)
    worst = len(k) - 1 if slope > 0 else 0
    assert np.argmin(k) == worst and np.argmax(magnitude) == worst
    assert k[0] != pytest.approx(k[-1], rel=1e-3)


def test_sparam_post_outside_file_range(tmp_path):
    frequency = np.array([1e9, 2e9, 2.42e9])
    s = np.tile(np.array([[0.1, 0.5], [0.5, 0.1]]), (3, 1, 1))
    write_twoport(tmp_path / "short.s2p", frequency, s)
    with pytest.raises(MeasurementError, match="outside"):
        sparam_post.figures(read_twoport(tmp_path / "short.s2p"))


def test_sparam_post_missing_file(tmp_path):
    status, figures, error = run_post("sparam_post", tmp_path)
    assert status != 0
    assert figures == {}
    assert "no such file" in error and "cahow_lna.s2p" in error


def test_sparam_post_garbled_file(tmp_path):
    shutil.copy(CASES / "measure_garbled_columns.s2p", tmp_path / "cahow_lna.s2p")
    status, figures, error = run_post("sparam_post", tmp_path)
    assert status != 0
    assert "columns" in error


def test_post_without_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.sparam_post"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# function

def write_function_case(folder, time, gain_db, rload=50.0, pin_dbm=-40.0):
    source = source_for_dbm(pin_dbm)

    # the tone ramps up over the first 4 ns, and the output carries a settling offset
    envelope = np.minimum(time / 4e-9, 1.0)
    vs = source * envelope * np.cos(2 * np.pi * FREQUENCY * time)
    output_peak = peak_for_dbm(pin_dbm + gain_db, rload)
    vout = (output_peak * envelope * np.cos(2 * np.pi * FREQUENCY * time + 2.0)
            + 0.01 * np.exp(-time / 2e-9)
            + 0.1 * output_peak * np.cos(2 * np.pi * 2 * FREQUENCY * time))
    folder.mkdir(exist_ok=True)
    (folder / "function_setup.txt").write_text(
        f"frequency 2.44g\nstart 10n\nstop 30e-9\nrsource 50\nrload {rload:g}\nenable 0.5n\n")
    return vout, vs


def test_function_post(tmp_path, unequal_time, write_wave):
    time = unequal_time(32e-9)
    vout, vs = write_function_case(tmp_path, time, 12.5)
    write_wave(tmp_path / "function_wave.txt", ["time", "v(rfout)", "v(vs)"], [time, vout, vs])
    status, figures, error = run_post("function_post", tmp_path)
    assert status == 0, error
    assert figures["gain_db"] == pytest.approx(12.5, abs=1e-3)
    assert figures["pin_dbm"] == pytest.approx(-40.0, abs=1e-3)
    assert figures["pout_dbm"] == pytest.approx(-27.5, abs=1e-3)


def test_function_post_uses_load_resistance(tmp_path, unequal_time, write_wave):
    time = unequal_time(32e-9)
    vout, vs = write_function_case(tmp_path, time, 10.0, rload=100.0)
    write_wave(tmp_path / "function_wave.txt", ["time", "v(rfout)", "v(vs)"], [time, vout, vs])
    assert function_post.figures(tmp_path)["gain_db"] == pytest.approx(10.0, abs=1e-3)


def test_function_post_missing_and_garbled(tmp_path, unequal_time, write_wave):
    time = unequal_time(32e-9)
    vout, vs = write_function_case(tmp_path, time, 12.5)
    status, _, error = run_post("function_post", tmp_path)
    assert status != 0 and "function_wave.txt: no such file" in error

    write_wave(tmp_path / "function_wave.txt", ["time", "v(rfout)", "v(vs)"], [time, vout, vs])
    text = (tmp_path / "function_wave.txt").read_text().splitlines()
    text[50] = text[50][:20] + " garbage"
    (tmp_path / "function_wave.txt").write_text("\n".join(text) + "\n")
    status, _, error = run_post("function_post", tmp_path)
    assert status != 0 and "function_wave.txt:51" in error

    write_wave(tmp_path / "function_wave.txt", ["time", "v(rfout)"], [time, vout])
    with pytest.raises(MeasurementError, match="3 columns"):
        function_post.figures(tmp_path)

    (tmp_path / "function_setup.txt").write_text("frequency 2.44g\nstart 10n\n")
    with pytest.raises(MeasurementError, match="missing stop, rsource, rload"):
        function_post.figures(tmp_path)


# p1db

LEVELS = [-30.0, -25.0, -20.0, -15.0, -10.0]
COMPRESSION = [0.0, 0.0, 0.5, 1.5, 3.0]
SWING = [0.1, 0.2, 0.3, 0.5, 0.7]
START, DWELL, SETTLE = 4e-9, 12e-9, 4e-9


def write_p1db_case(folder, unequal_time, write_wave, order, setup_levels=None):
    """Levels of a 14 dB stage compressing 0, 0, 0.5, 1.5 and 3 dB, stepped in the given order."""
    levels = [LEVELS[index] for index in order]
    time = unequal_time(START + len(levels) * DWELL)
    slot = np.clip(((time - START) // DWELL).astype(int), 0, len(levels) - 1)
    source = np.array([source_for_dbm(LEVELS[index]) for index in order])[slot]
    output = np.array([peak_for_dbm(LEVELS[index] + 14.0 - COMPRESSION[index]) for index in order])[slot]
    swing = np.array([SWING[index] for index in order])[slot]
    phase = 2 * np.pi * FREQUENCY * time
    vs = source * np.cos(phase)
    vout = output * np.cos(phase - 1.0)
    collector = 1.0 + swing * np.cos(phase + 2.0)
    write_wave(folder / "p1db_wave.txt", ["time", "v(rfout)", "v(vs)", "v(x1.c)"], [time, vout, vs, collector])
    listed = " ".join(f"{level:g}" for level in (setup_levels or levels))
    (folder / "p1db_setup.txt").write_text(
        f"frequency 2.44e9\nrsource 50\nrload 50\nstart {START:g}\ndwell {DWELL:g}\n"
        f"settle {SETTLE:g}\nlevels {listed}\n")


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0], [2, 0, 4, 1, 3]])
def test_p1db_post(tmp_path, unequal_time, write_wave, order):
    write_p1db_case(tmp_path, unequal_time, write_wave, order)
    figures = p1db_post.figures(tmp_path)
    assert figures["ip1db_dbm"] == pytest.approx(-17.5, abs=1e-3)
    assert figures["gain_small_db"] == pytest.approx(14.0, abs=1e-3)
    assert figures["op1db_dbm"] == pytest.approx(-4.5, abs=1e-3)

    # halfway between the -20 and -15 dBm levels' collector peaks of 1.3 and 1.5 V
    assert figures["vc_peak_v"] == pytest.approx(1.4, abs=2e-3)


def test_p1db_post_end_to_end(tmp_path, unequal_time, write_wave):
    write_p1db_case(tmp_path, unequal_time, write_wave, [0, 1, 2, 3, 4])
    status, figures, error = run_post("p1db_post", tmp_path)
    assert status == 0, error
    assert set(figures) == {"ip1db_dbm", "op1db_dbm", "gain_small_db", "vc_peak_v",
                            "pin_vc_limit_dbm"}
    assert figures["ip1db_dbm"] == pytest.approx(-17.5, abs=1e-3)


def test_p1db_post_setup_disagrees_with_wave(tmp_path, unequal_time, write_wave):
    write_p1db_case(tmp_path, unequal_time, write_wave, [0, 1, 2, 3, 4], setup_levels=LEVELS[::-1])
    with pytest.raises(MeasurementError, match="level 0 measures -30.00 dBm"):
        p1db_post.figures(tmp_path)


def test_p1db_post_without_compression(tmp_path, unequal_time, write_wave):
    write_p1db_case(tmp_path, unequal_time, write_wave, [0, 1, 2])
    status, _, error = run_post("p1db_post", tmp_path)
    assert status != 0 and "never compresses" in error


def test_p1db_post_missing_setup(tmp_path, unequal_time, write_wave):
    write_p1db_case(tmp_path, unequal_time, write_wave, [0, 1, 2, 3, 4])
    (tmp_path / "p1db_setup.txt").unlink()
    status, _, error = run_post("p1db_post", tmp_path)
    assert status != 0 and "p1db_setup.txt: no such file" in error


# iip3

F1, F2 = 2.44e9, 2.45e9
PINS = [-40.0, -35.0, -30.0]
IIP3_START, IIP3_DWELL = 10e-9, 120e-9


def write_iip3_case(folder, unequal_time, write_wave, f1=F1, f2=F2, settle=15e-9):
    """Three levels of a stage with 15 dB gain, products 2 dB either side of an IIP3 of -5 dBm."""
    time = unequal_time(IIP3_START + len(PINS) * IIP3_DWELL)
    slot = np.clip(((time - IIP3_START) // IIP3_DWELL).astype(int), 0, len(PINS) - 1)
    pin = np.array(PINS)[slot]
    product = 3 * pin + 25.0
    vs = source_for_dbm(pin) * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 0.7))
    vout = (peak_for_dbm(pin + 15.0) * (np.cos(2 * np.pi * F1 * time + 1.0) + np.cos(2 * np.pi * F2 * time - 0.4))
            + peak_for_dbm(product + 2.0) * np.cos(2 * np.pi * (2 * F1 - F2) * time + 0.3)
            + peak_for_dbm(product - 2.0) * np.cos(2 * np.pi * (2 * F2 - F1) * time - 2.0)
            + 0.02 + peak_for_dbm(-40.0) * np.cos(2 * np.pi * 2 * F1 * time))
    write_wave(folder / "iip3_wave.txt", ["time", "v(rfout)", "v(vs)"], [time, vout, vs])
    levels = " ".join(f"{level:g}" for level in PINS)
    (folder / "iip3_setup.txt").write_text(
        f"f1 {f1:g}\nf2 {f2:g}\nstart {IIP3_START:g}\ndwell {IIP3_DWELL:g}\nsettle {settle:g}\n"
        f"rsource 50\nrload 50\nlevels {levels}\n")


@pytest.mark.parametrize("f1, f2", [(F1, F2), (F2, F1)])
def test_iip3_post(tmp_path, unequal_time, write_wave, f1, f2):
    write_iip3_case(tmp_path, unequal_time, write_wave, f1, f2)
    figures = iip3_post.figures(tmp_path)

    # unequal products: at -30 dBm the mean of -63 and -67 dBm, so IIP3 = -30 + (-15 + 65) / 2
    assert figures["p_fund_m30_dbm"] == pytest.approx(-15.0, abs=2e-3)
    assert figures["p_im3_m30_dbm"] == pytest.approx(-65.0, abs=5e-3)
    assert figures["iip3_m30_dbm"] == pytest.approx(-5.0, abs=5e-3)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=2e-3)
    assert figures["fund_slope"] == pytest.approx(1.0, abs=1e-3)

    # the fit extrapolates 25 dB above the levels, so its error grows to about 0.01 dB
    assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=1e-2)


def test_iip3_post_end_to_end(tmp_path, unequal_time, write_wave):
    write_iip3_case(tmp_path, unequal_time, write_wave)
    status, figures, error = run_post("iip3_post", tmp_path)
    assert status == 0, error
    assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=1e-2)


def test_iip3_post_window_shorter_than_beat(tmp_path, unequal_time, write_wave):
    write_iip3_case(tmp_path, unequal_time, write_wave, settle=30e-9)
    with pytest.raises(MeasurementError, match="common period"):
        iip3_post.figures(tmp_path)


def test_iip3_post_garbled_setup(tmp_path, unequal_time, write_wave):
    write_iip3_case(tmp_path, unequal_time, write_wave)
    (tmp_path / "iip3_setup.txt").write_text("f1 2.44g\nf2 two\n")
    status, _, error = run_post("iip3_post", tmp_path)
    assert status != 0 and "'two' is not a number" in error


def test_power_helpers_match_posts():
    assert available_power_dbm(source_for_dbm(-40.0)) == pytest.approx(-40.0)
    assert dbm_from_peak(peak_for_dbm(-15.0)) == pytest.approx(-15.0)


def test_stepped_windows_end_each_dwell():
    setup = {"start": 40e-9, "dwell": 180e-9, "settle": 80e-9, "levels": [-36.0, -31.0, -26.0]}
    windows = stepped_windows(setup)
    print(windows)
    assert [level for level, _, _ in windows] == [-36.0, -31.0, -26.0]
    for index, (_, start, stop) in enumerate(windows):
        assert stop == pytest.approx(40e-9 + (index + 1) * 180e-9)
        assert start == pytest.approx(stop - 100e-9)


@pytest.mark.parametrize("settle", [-1e-9, 180e-9, 200e-9])
def test_stepped_windows_refuse_settle_outside_dwell(settle):
    setup = {"start": 40e-9, "dwell": 180e-9, "settle": settle, "levels": [-36.0]}
    with pytest.raises(MeasurementError, match="must lie in"):
        stepped_windows(setup)
