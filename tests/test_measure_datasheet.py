"""Wake-up time, collector limit and the datasheet generator."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import function_post
from measure.errors import MeasurementError
from measure.p1db_post import collector_limit_dbm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQUENCY = 2.44e9
PERIOD = 1 / FREQUENCY
ENABLE, START, STOP = 5e-9, 30e-9, 40e-9


# wake_time_ns

def stepped_wave(time, step, before=0.01, after=0.2):
    """Output tone of amplitude `before` that steps to `after` at time `step`."""
    amplitude = np.where(time < step, before, after)
    return amplitude * np.cos(2 * np.pi * FREQUENCY * time + 0.7)


def write_function_case(folder, time, output, enable=ENABLE, with_enable=True):
    source = 0.02 * np.cos(2 * np.pi * FREQUENCY * time)
    lines = ["time v(rfout) v(vs)"]
    lines += [f"{t:.10e} {o:.10e} {s:.10e}" for t, o, s in zip(time, output, source)]
    (folder / "function_wave.txt").write_text("\n".join(lines) + "\n")
    setup = f"frequency 2.44g\nstart {START:g}\nstop {STOP:g}\nrsource 50\nrload 50\n"
    if with_enable:
        setup += f"enable {enable:g}\n"
    (folder / "function_setup.txt").write_text(setup)


@pytest.mark.parametrize("before", [0.0, 0.01, 0.1])
@pytest.mark.parametrize("step", [17e-9, 17.13e-9, 21.9e-9])
def test_wake_time_finds_step(unequal_time, before, step):
    time = unequal_time(STOP)
    wake = function_post.wake_time_ns(time, stepped_wave(time, step, before), FREQUENCY,
                                      ENABLE, START, STOP)
    print(f"step at {step * 1e9:.2f} ns from {before:g}: wake {wake:.3f} ns")

    # within one RF period of the step
    assert abs(wake - (step - ENABLE) * 1e9) <= PERIOD * 1e9


def test_wake_time_from_files(tmp_path, unequal_time):
    time = unequal_time(STOP)
    write_function_case(tmp_path, time, stepped_wave(time, 12e-9))
    figures = function_post.wake_figures(tmp_path)
    assert figures["wake_time_ns"] == pytest.approx(7.0, abs=PERIOD * 1e9)


def test_wake_time_swapped_enable(unequal_time):
    time = unequal_time(STOP)
    output = stepped_wave(time, 12e-9)
    with pytest.raises(MeasurementError, match="EN must rise before the measurement window"):
        function_post.wake_time_ns(time, output, FREQUENCY, START + 1e-9, START, STOP)
    with pytest.raises(MeasurementError, match="EN must rise before the measurement window"):
        function_post.wake_time_ns(time, output, FREQUENCY, ENABLE, STOP, START)


def test_wake_time_absent_enable(tmp_path, unequal_time):
    time = unequal_time(STOP)
    write_function_case(tmp_path, time, stepped_wave(time, 12e-9), with_enable=False)
    with pytest.raises(MeasurementError, match="missing enable"):
        function_post.wake_figures(tmp_path)


def test_wake_time_missing_file(tmp_path):
    (tmp_path / "function_setup.txt").write_text(
        f"frequency 2.44g\nstart {START:g}\nstop {STOP:g}\nenable {ENABLE:g}\n")
    with pytest.raises(MeasurementError, match="function_wave.txt: no such file"):
        function_post.wake_figures(tmp_path)


def test_wake_time_already_settled(unequal_time):
    time = unequal_time(STOP)
    with pytest.raises(MeasurementError, match="before EN"):
        function_post.wake_time_ns(time, stepped_wave(time, 2e-9), FREQUENCY, ENABLE, START, STOP)


def test_wake_time_not_settled_at_end(unequal_time):
    time = unequal_time(STOP)
    output = stepped_wave(time, 12e-9) * np.where(time > 39e-9, 0.5, 1.0)
    with pytest.raises(MeasurementError, match="off its level at the window's end"):
        function_post.wake_time_ns(time, output, FREQUENCY, ENABLE, START, STOP)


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
name = "wake_time"
figure = "function.wake_time_ns"
at = {en_start = "300n", start = "700n", stop = "800n"}

[[spec]]
name = "model_p1db"
figure = "model.p1db_error_db"
"""

ROWS = {
    "bias": [("ic", "mA", 2.19), ("supply_power", "mW", 2.87), ("supply_power_iref", "mW", 3.0)],
    "sparam": [("s21", "dB", 13.5), ("s11", "dB", -12.0), ("stability_k", "", 1.1)],
    "noise": [("nf", "dB", 1.54)],
    "p1db": [("ip1db", "dBm", -10.0), ("vc_peak", "V", 1.92), ("pin_vc_limit", "dBm", -15.6)],
    "function": [("function_gain", "dB", 13.52), ("wake_time", "ns", 152.0)],
    "iip3": [("iip3", "dBm", 2.5)],
    "model": [("model_p1db", "dB", 0.1)],
}


WAKE_AT = "en_start=300n start=700n stop=800n"


def write_values(folder, rows):
    lines = ["row,where,value,unit,netlist"]
    for name, unit, value in rows:
        if name == "supply_power_iref":
            lines.append(f"{name},tt iref=190u,{value},{unit},configured")
            continue
        if name == "wake_time":
            lines += [f"{name},{corner} {WAKE_AT},{value},{unit},configured" for corner in CORNERS]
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
            if bench == "model":
                (folder / "model_levels.txt").write_text(
                    "# pin_dbm pout_transistor_dbm pout_model_dbm\n"
                    "-36 -22.5 -22.4\n-17 -3.5 -3.6\n-14 -0.6 -0.7\n-11 2.0 2.1\n")
                (folder / "model_parameters.txt").write_text(
                    "# GAIN_DB PHASE_DEG NF_DB C3\n13.5455 82.4451 1.52138 11.9304\n")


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

    for name in ("sparameters", "nf_band", "pout_pin", "collector_peak"):
        path = doc / "plots" / f"{name}.png"
        assert path.is_file() and path.stat().st_size < 60_000
        assert b"doc/make_plots.py" in path.read_bytes()

    tables = (doc / "datasheet_tables.rst").read_text()
    assert tables.startswith(".. Generated by doc/make_plots.py from ")
    assert "the extracted core" in tables
    for text in ("Q1 collector current", "152.0", "-15.6", "13.50", "2.87", "0.10",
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


def test_make_plots_conditioned_row(run_tree):
    runs, doc, config = run_tree
    # the wake-up row at plain corners is not the conditioned row the table names
    config.write_text(CONFIG.replace('at = {en_start = "300n", start = "700n", stop = "800n"}\n', ""))
    result = run_generator(runs, doc, config)
    assert result.returncode != 0
    assert "no single row wake_time" in result.stderr

    # two conditions at one corner cannot give one figure
    config.write_text(CONFIG)
    values = runs / "function" / "spec" / "values.csv"
    values.write_text(values.read_text() + "wake_time,tt en_start=100n,99.0,ns,configured\n")
    result = run_generator(runs, doc, config)
    assert result.returncode != 0
    assert "row wake_time is at both" in result.stderr


@pytest.mark.parametrize("missing", ["noise/spec/noise/tt/nf_band.txt",
                                     "sparam/spec/sparam/slow_hot/cahow_lna.s2p",
                                     "p1db/spec/p1db/tt/p1db_wave.txt",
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
    values = runs / "function" / "spec" / "values.csv"
    values.write_text("\n".join(values.read_text().splitlines()[:-1]) + "\n")
    result = run_generator(runs, doc, config)
    assert result.returncode != 0
    assert "no value of function.wake_time_ns" in result.stderr and "slow_hot" in result.stderr

    config.write_text(CONFIG.replace('figure = "iip3.iip3_dbm"', 'figure = "iip3.iip3_low_dbm"'))
    result = run_generator(runs, doc, config, "--without-figure", "function.wake_time_ns")
    assert result.returncode != 0
    assert "no row of the configuration judges iip3.iip3_dbm" in result.stderr
