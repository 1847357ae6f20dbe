"""Collector limit and the datasheet generator."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.errors import MeasurementError
from measure.p1db_post import collector_limit_dbm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQUENCY = 2.44e9


# pin_vc_limit_dbm

LEVELS = np.array([-36.0, -17.0, -14.0, -11.0, -8.0, -5.0, -2.0])
MEAN = 1.25


def linear_swing(levels, at_limit=-9.5, mean=MEAN):
    """Peaks and means of a collector whose swing grows 1 dB per dB and meets 1.6 V at at_limit."""
    swing = (1.6 - mean) * 10 ** ((levels - at_limit) / 20)
    return mean + swing, np.full_like(levels, mean)


def test_collector_limit_linear():
    assert collector_limit_dbm(LEVELS, *linear_swing(LEVELS)) == pytest.approx(-9.5, abs=1e-9)


def test_collector_limit_across_a_wide_step():
    # the crossing lies between -36 and -17 dBm, where a line in volts would read 5 dB high
    limit = collector_limit_dbm(LEVELS, *linear_swing(LEVELS, at_limit=-22.7, mean=1.29))
    print(f"crossing at -22.7 dBm read as {limit:.3f} dBm")
    assert limit == pytest.approx(-22.7, abs=1e-9)


def test_collector_limit_follows_the_mean():
    peak, mean = linear_swing(LEVELS, at_limit=-9.5)
    # a mean 50 mV higher leaves less headroom, so the limit falls
    assert collector_limit_dbm(LEVELS, peak + 0.05, mean + 0.05) < -9.5 - 1.0


def test_collector_limit_either_order():
    peak, mean = linear_swing(LEVELS)
    forward = collector_limit_dbm(LEVELS, peak, mean)
    backward = collector_limit_dbm(LEVELS[::-1], peak[::-1], mean[::-1])
    shuffled = [3, 0, 6, 1, 5, 2, 4]
    mixed = collector_limit_dbm(LEVELS[shuffled], peak[shuffled], mean[shuffled])
    assert forward == pytest.approx(backward, abs=1e-12)
    assert forward == pytest.approx(mixed, abs=1e-12)


def test_collector_limit_at_a_level():
    assert collector_limit_dbm(LEVELS, *linear_swing(LEVELS, at_limit=-11.0)) == pytest.approx(-11.0)


def test_collector_limit_above_at_lowest_level():
    with pytest.raises(MeasurementError, match="already exceeds 1.6 V at the lowest level"):
        collector_limit_dbm(LEVELS, *linear_swing(LEVELS, at_limit=-40.0))


def test_collector_limit_below_at_highest_level():
    with pytest.raises(MeasurementError, match="limit lies above the stepped levels"):
        collector_limit_dbm(LEVELS, *linear_swing(LEVELS, at_limit=0.0))


def test_collector_limit_garbled():
    peak, mean = linear_swing(LEVELS)
    with pytest.raises(MeasurementError):
        collector_limit_dbm(LEVELS, peak, mean[:-1])
    with pytest.raises(MeasurementError):
        collector_limit_dbm(LEVELS, mean, peak)


# doc/make_plots.py

CORNERS = ("tt", "slow_hot")
CONFIG = """
[library]
cells = ["cahow_core"]
layout = "build/gds/{cell}.gds"

[[corner]]
name = "tt"

[[corner]]
name = "slow_hot"

[[spec]]
name = "ic"
figure = "bias.ic_ma"

[[spec]]
name = "supply_power"
figure = "bias.supply_power_mw"
corners = ["tt"]

[[spec]]
name = "supply_power_iref"
figure = "bias.supply_power_mw"
at = {iref = ["190u", "210u"]}

[[spec]]
name = "s21"
figure = "sparam.s21_db"

[[spec]]
name = "s11"
figure = "sparam.s11_db"

[[spec]]
name = "stability_k"
figure = "sparam.k_min"

[[spec]]
name = "nf"
figure = "noise.nf_db"

[[spec]]
name = "ip1db"
figure = "p1db.ip1db_dbm"

[[spec]]
name = "vc_peak"
figure = "p1db.vc_peak_v"

[[spec]]
name = "pin_vc_limit"
figure = "p1db.pin_vc_limit_dbm"

[[spec]]
name = "iip3"
figure = "iip3.iip3_dbm"
corners = ["tt"]

[[spec]]
name = "function_gain"
figure = "function.gain_db"

[[spec]]
name = "off_current"
figure = "bias.off_current_ua"

[[spec]]
name = "off_iref"
figure = "bias.off_iref_ua"

[[spec]]
name = "off_vcc"
figure = "bias.off_vcc_ua"

[[spec]]
name = "off_iref_pre"
figure = "bias.off_iref_pre_ua"

[[spec]]
name = "en_to_rdy"
figure = "wake.en_to_rdy_ns"

[[spec]]
name = "wake_time"
figure = "wake.wake_time_ns"

[[spec]]
name = "rdy_margin"
figure = "wake.rdy_margin_ns"

[[spec]]
name = "wake_surge"
figure = "wake.wake_surge"

[[spec]]
name = "off_time"
figure = "wake.off_time_ns"

[[spec]]
name = "stopped_vcc"
figure = "wake.stopped_vcc_ua"

[[spec]]
name = "stopped_iref"
figure = "wake.stopped_iref_ua"

[[spec]]
name = "model_p1db"
figure = "model.p1db_error_db"
"""

ROWS = {
    "bias": [("ic", "mA", 2.19), ("supply_power", "mW", 2.87), ("supply_power_iref", "mW", 3.0),
             ("off_current", "uA", -2e-9), ("off_iref", "uA", 0.0004), ("off_vcc", "uA", 0.3),
             ("off_iref_pre", "uA", 0.0005)],
    "sparam": [("s21", "dB", 13.5), ("s11", "dB", -12.0), ("stability_k", "", 1.1)],
    "noise": [("nf", "dB", 1.54)],
    "p1db": [("ip1db", "dBm", -10.0), ("vc_peak", "V", 1.92), ("pin_vc_limit", "dBm", -15.6)],
    "function": [("function_gain", "dB", 13.52)],
    "wake": [("en_to_rdy", "ns", 307.9), ("wake_time", "ns", 152.0), ("rdy_margin", "ns", 35.5),
             ("wake_surge", "", 1.02), ("off_time", "ns", 4.5), ("stopped_vcc", "uA", 0.0002),
             ("stopped_iref", "uA", 0.0004)],
    "iip3": [("iip3", "dBm", 2.5)],
    "model": [("model_p1db", "dB", 0.1)],
}


def write_values(folder, rows):
    lines = ["row,where,value,unit,netlist"]
    for name, unit, value in rows:
        if name == "supply_power_iref":
            lines.append(f"{name},tt iref=190u,{value},{unit},configured")
            continue
        for corner in CORNERS:
            lines.append(f"{name},{corner},{value},{unit},configured")
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def write_p1db_files(folder):
    levels = [-36.0, -17.0, -14.0, -11.0]
    start, dwell, settle = 2e-9, 4e-9, 1e-9
    time = np.arange(0, start + len(levels) * dwell + 1e-12, 5e-12)
    slot = np.clip(((time - start) // dwell).astype(int), 0, len(levels) - 1)
    source = np.sqrt(0.4 * 10 ** (np.array(levels) / 10))[slot]
    output = np.sqrt(0.1 * 10 ** ((np.array(levels) + 13.5) / 10))[slot]
    phase = 2 * np.pi * FREQUENCY * time
    columns = [time, output * np.cos(phase), source * np.cos(phase),
               1.2 + 0.3 * (slot + 1) * np.cos(phase)]
    lines = ["time v(rfout) v(vs) v(xdut.c)"]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
    (folder / "p1db_wave.txt").write_text("\n".join(lines) + "\n")
    (folder / "p1db_setup.txt").write_text(
        f"frequency 2.44e9\nrsource 50\nrload 50\nstart {start:g}\ndwell {dwell:g}\n"
        f"settle {settle:g}\nlevels {' '.join(f'{level:g}' for level in levels)}\n")


def write_wake_files(folder):
    time = np.arange(0, 200e-9, 20e-12)
    enable = np.where(time > 20e-9, 1.2, 0.0)
    power_down = np.where((time > 40e-9) & (time < 180e-9), 0.0, 1.2)
    precharge = np.where((time > 40e-9) & (time < 100e-9), 1.2, 0.0)
    ready = np.where((time > 160e-9) & (time < 180e-9), 1.2, 0.0)
    output = np.where(power_down < 0.6, 0.03, 0.0) * np.cos(2 * np.pi * FREQUENCY * time)
    columns = ("time", "v(rfout)", "v(en)", "v(pd)", "v(pre)", "v(rdy)")
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.10e}" for value in row)
              for row in np.column_stack([time, output, enable, power_down, precharge, ready])]
    (folder / "wake_wave.txt").write_text("\n".join(lines) + "\n")


def write_run_tree(root):
    """A tiny run tree of every bench at two corners, as signoff sim lays it out."""
    for bench, rows in ROWS.items():
        spec = root / bench / "spec"
        spec.mkdir(parents=True)
        write_values(spec, rows)
        for corner in CORNERS:
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            if bench == "sparam":
                shutil.copy(CASES / "measure_device_case.s2p", folder / "cahow_lna.s2p")
            if bench == "noise":
                frequency = np.linspace(2.400e9, 2.4835e9, 5)
                (folder / "nf_band.txt").write_text(
                    " frequency nf\n" + "".join(f" {f:.6e} {1.5 + f / 1e11:.6f}\n" for f in frequency))
            if bench == "p1db":
                write_p1db_files(folder)
            if bench == "wake":
                write_wake_files(folder)
            if bench == "model":
                (folder / "model_levels.txt").write_text(
                    "# pin_dbm pout_transistor_dbm pout_model_dbm\n"
                    "-36 -22.5 -22.4\n-17 -3.5 -3.6\n-14 -0.6 -0.7\n-11 2.0 2.1\n")
                (folder / "model_parameters.txt").write_text(
                    "# GAIN_DB PHASE_DEG NF_DB C3 WAKE_NS\n13.5455 82.4451 1.52138 11.9304 53.2787\n")


def run_generator(runs, doc, config, *options):
    return subprocess.run(
        [sys.executable, str(ROOT / "doc" / "make_plots.py"), str(runs), "--doc", str(doc),
         "--config", str(config), *options],
        cwd=ROOT, capture_output=True, text=True, timeout=300)


@pytest.fixture
def run_tree(tmp_path):
    runs = tmp_path / "runs"
    write_run_tree(runs)
    config = tmp_path / "cahow.toml"
    config.write_text(CONFIG)
    return runs, tmp_path / "doc", config


def test_make_plots_writes_files(run_tree):
    runs, doc, config = run_tree
    result = run_generator(runs, doc, config)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    for name in ("sparameters", "nf_band", "pout_pin", "collector_peak", "wake"):
        path = doc / "plots" / f"{name}.png"
        assert path.is_file() and path.stat().st_size < 60_000
        assert b"doc/make_plots.py" in path.read_bytes()

    tables = (doc / "datasheet_tables.rst").read_text()
    assert tables.startswith(".. Generated by doc/make_plots.py from ")
    assert "the extracted core" in tables
    for text in ("Q1 collector current", "152.0", "-15.6", "13.50", "2.87", "0.10",
                 "     - nA\n     - 0.000\n", "     - 0.400\n", "     - 300.000\n",
                 "Model parameters", "13.546", "82.45", "1.521", "11.93",
                 "These are model figures", "The model's output power in Icarus"):
        assert text in tables
    assert "Left out" not in tables and "left out" not in tables


def test_make_plots_fails_without_model_file(run_tree):
    runs, doc, config = run_tree
    (runs / "model" / "spec" / "model" / "slow_hot" / "model_levels.txt").unlink()
    result = run_generator(runs, doc, config)
    assert result.returncode != 0
    assert "model_levels.txt: no such file" in result.stderr
    assert not (doc / "plots").exists()

    # leaving the model out is explicit and shows on the plot's metadata
    result = run_generator(runs, doc, config, "--without-model")
    assert result.returncode == 0, result.stderr
    assert b"model curve is left out" in (doc / "plots" / "pout_pin.png").read_bytes()
    tables = (doc / "datasheet_tables.rst").read_text()
    assert "model.p1db_error_db" in tables and "parameters are left out" in tables


def test_make_plots_fails_without_model_parameters(run_tree):
    runs, doc, config = run_tree
    (runs / "model" / "spec" / "model" / "tt" / "model_parameters.txt").write_text(
        "# GAIN_DB PHASE_DEG NF_DB\n13.5 82.4 1.5\n")
    result = run_generator(runs, doc, config)
    assert result.returncode != 0
    assert "no column C3" in result.stderr
    assert not (doc / "plots").exists()


@pytest.mark.parametrize("missing", ["noise/spec/noise/tt/nf_band.txt",
                                     "sparam/spec/sparam/slow_hot/cahow_lna.s2p",
                                     "p1db/spec/p1db/tt/p1db_wave.txt",
                                     "wake/spec/wake/tt/wake_wave.txt",
                                     "function/spec/values.csv"])
def test_make_plots_fails_on_missing_file(run_tree, missing):
    runs, doc, config = run_tree
    (runs / missing).unlink()
    result = run_generator(runs, doc, config)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not (doc / "datasheet_tables.rst").exists()


def test_make_plots_fails_on_missing_figure(run_tree):
    runs, doc, config = run_tree
    values = runs / "wake" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("wake_time,slow_hot")) + "\n")
    result = run_generator(runs, doc, config)
    assert result.returncode != 0
    assert "no value of wake.wake_time_ns" in result.stderr and "slow_hot" in result.stderr

    config.write_text(CONFIG.replace('figure = "iip3.iip3_dbm"', 'figure = "iip3.iip3_low_dbm"'))
    result = run_generator(runs, doc, config, "--without-figure", "wake.off_time_ns")
    assert result.returncode != 0
    assert "no row of the configuration judges iip3.iip3_dbm" in result.stderr
