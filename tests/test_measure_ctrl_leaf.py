"""Leaf bench post step on synthetic waves."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import ctrl_leaf_post
from measure.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
PERIOD = 31.25e-9

# edges of the synthetic run, in seconds
FIRST_EDGE, EDGES = 10.5e-9, 24
RESET_RELEASE = 20.5e-9
EN_RISE, EN_FALL = 240.3e-9, 790.5e-9
CLK_TO_Q, PD_DELAY = 0.3e-9, 0.8e-9
OFF_START, OFF_STOP = 30e-9, 215e-9
READY_START, READY_STOP = 560e-9, 740e-9
STOP = 810e-9

# supply: leakage and a charge drawn at each rising clk edge, unequal in each state
LEAKAGE = 20e-9
CHARGE_OFF, CHARGE_WAKE, CHARGE_READY = 250e-15, 300e-15, 40e-15
PULSE_WIDTH = 0.2e-9


def edge(time, at, rising, width=0.1e-9):
    """A logic edge of the given width through half of VDD at time at."""
    ramp = np.clip((time - at) / width + 0.5, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def clock_edges(count=EDGES):
    return FIRST_EDGE + PERIOD * np.arange(count)


def synthetic_run(time, ready_edge=10, pd_delay=PD_DELAY, edges=EDGES, en_rise=EN_RISE,
                  en_fall=EN_FALL):
    """The bench's columns: rdy rises on the ready_edge-th clk edge after en rises, and pd
    rises pd_delay after en falls."""
    rising = clock_edges(edges)
    clock = np.zeros_like(time)
    for at in rising:
        clock = np.maximum(clock, np.minimum(edge(time, at, True), edge(time, at + PERIOD / 2, False)))

    after = rising[rising > en_rise]
    ready_at = after[ready_edge - 1] + CLK_TO_Q if ready_edge <= len(after) else np.inf
    enable = np.minimum(edge(time, en_rise, True), edge(time, en_fall, False))
    reset = edge(time, RESET_RELEASE, True)
    power_down = np.maximum(edge(time, after[3] + CLK_TO_Q, False),
                            edge(time, en_fall + pd_delay, True))
    precharge = np.minimum(edge(time, after[3] + CLK_TO_Q, True),
                           edge(time, after[5] + CLK_TO_Q, False))
    ready = np.minimum(edge(time, ready_at, True), edge(time, en_fall + PD_DELAY, False))

    supply = np.full_like(time, LEAKAGE)
    for at in rising:
        charge = CHARGE_OFF if at < en_rise else CHARGE_READY if at > ready_at else CHARGE_WAKE
        peak = 2 * charge / PULSE_WIDTH
        supply += peak * np.clip(1 - np.abs(time - at - PULSE_WIDTH / 2) / (PULSE_WIDTH / 2), 0, None)
    return [time, clock, enable, reset, power_down, precharge, ready, supply]


def write_case(folder, columns, setup=None):
    """Write the wave as ngspice's wrdata does, and the setup file."""
    names = ctrl_leaf_post.WAVE_COLUMNS
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row) + " ")
    (folder / "ctrl_leaf_wave.txt").write_text("\n".join(lines) + "\n")
    values = {"vdd": VDD, "period": PERIOD, "off_start": OFF_START, "off_stop": OFF_STOP,
              "ready_start": READY_START, "ready_stop": READY_STOP, "stop": STOP}
    values.update(setup or {})
    (folder / "ctrl_leaf_setup.txt").write_text(
        "".join(f"{key} {value:g}\n" for key, value in values.items()))


@pytest.fixture
def time(unequal_time):
    return unequal_time(STOP)


# edges and windows

def test_rising_edges_interpolate():
    time = np.linspace(0, 10e-9, 11)
    value = np.array([0, 0, 0.4, 0.8, 1.2, 0, 0.3, 0.9, 1.2, 1.2, 1.2])
    print("rising crossings of two steps")
    assert ctrl_leaf_post.rising_edges(time, value, 0.6) == pytest.approx([2.5e-9, 6.5e-9])


def test_whole_cycles_takes_edges_inside():
    edges = clock_edges()
    start, stop = ctrl_leaf_post.whole_cycles(edges, OFF_START, OFF_STOP, "OFF")
    print(f"OFF window {start:g} to {stop:g} s")
    assert start == pytest.approx(FIRST_EDGE + PERIOD)
    assert stop == pytest.approx(FIRST_EDGE + 6 * PERIOD)
    with pytest.raises(MeasurementError, match="holds 3 whole clk cycles"):
        ctrl_leaf_post.whole_cycles(edges, OFF_START, OFF_START + 3.5 * PERIOD, "OFF")


# whole figures

def test_figures_from_files(tmp_path, time):
    write_case(tmp_path, synthetic_run(time))
    figures = ctrl_leaf_post.figures(tmp_path)
    print(", ".join(f"{name} {value:.5g}" for name, value in figures.items()))
    assert figures["rdy_edges"] == 10
    assert figures["pd_delay_ns"] == pytest.approx(PD_DELAY * 1e9, abs=0.005)
    assert figures["off_current_ua"] == pytest.approx(
        (LEAKAGE + CHARGE_OFF / PERIOD) * 1e6, rel=0.005)
    assert figures["rdy_current_ua"] == pytest.approx(
        (LEAKAGE + CHARGE_READY / PERIOD) * 1e6, rel=0.005)


def test_late_rdy_counts_its_edges(tmp_path, time):
    write_case(tmp_path, synthetic_run(time, ready_edge=11), {"ready_start": 580e-9})
    figures = ctrl_leaf_post.figures(tmp_path)
    print(f"rdy on the eleventh edge: {figures['rdy_edges']}")
    assert figures["rdy_edges"] == 11


def test_slow_power_down(tmp_path, time):
    write_case(tmp_path, synthetic_run(time, pd_delay=6e-9))
    figures = ctrl_leaf_post.figures(tmp_path)
    print(f"pd 6 ns after en falls: {figures['pd_delay_ns']:.4g} ns")
    assert figures["pd_delay_ns"] == pytest.approx(6.0, abs=0.005)


def test_post_prints_figures(tmp_path, time):
    write_case(tmp_path, synthetic_run(time))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.ctrl_leaf_post"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    names = [line.partition(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["rdy_edges", "pd_delay_ns", "off_current_ua", "rdy_current_ua"]
    assert "rdy_edges = 10" in result.stdout.splitlines()


# failures

def test_missing_rdy_raises(tmp_path, time):
    write_case(tmp_path, synthetic_run(time, ready_edge=EDGES))
    with pytest.raises(MeasurementError, match="rdy does not rise"):
        ctrl_leaf_post.figures(tmp_path)


def test_pd_high_before_en_falls_raises(tmp_path, time):
    write_case(tmp_path, synthetic_run(time, pd_delay=-300e-9))
    with pytest.raises(MeasurementError, match="pd does not rise"):
        ctrl_leaf_post.figures(tmp_path)


def test_running_clock_raises(tmp_path, time):
    write_case(tmp_path, synthetic_run(time, edges=25))
    with pytest.raises(MeasurementError, match="clk rises above half of VDD"):
        ctrl_leaf_post.figures(tmp_path)


def test_off_window_after_en_raises(tmp_path, time):
    write_case(tmp_path, synthetic_run(time), {"off_stop": 250e-9})
    with pytest.raises(MeasurementError, match="OFF window ends"):
        ctrl_leaf_post.figures(tmp_path)


def test_ready_window_before_rdy_raises(tmp_path, time):
    write_case(tmp_path, synthetic_run(time), {"ready_start": 400e-9})
    with pytest.raises(MeasurementError, match="rdy window"):
        ctrl_leaf_post.figures(tmp_path)


def test_short_window_raises(tmp_path, time):
    write_case(tmp_path, synthetic_run(time), {"ready_start": 660e-9})
    with pytest.raises(MeasurementError, match="fewer than 4"):
        ctrl_leaf_post.figures(tmp_path)


def test_truncated_wave_raises(tmp_path, time):
    write_case(tmp_path, synthetic_run(time), {"stop": 900e-9})
    with pytest.raises(MeasurementError, match="before the run's stop"):
        ctrl_leaf_post.figures(tmp_path)


def test_missing_wave_raises(tmp_path, time):
    write_case(tmp_path, synthetic_run(time))
    (tmp_path / "ctrl_leaf_wave.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        ctrl_leaf_post.figures(tmp_path)


def test_setup_without_key_raises(tmp_path, time):
    write_case(tmp_path, synthetic_run(time))
    shutil.copy(CASES / "ctrl_leaf_setup_no_period.txt", tmp_path / "ctrl_leaf_setup.txt")
    with pytest.raises(MeasurementError, match="missing period"):
        ctrl_leaf_post.figures(tmp_path)


def test_garbled_wave_raises(tmp_path, time):
    write_case(tmp_path, synthetic_run(time))
    shutil.copy(CASES / "ctrl_leaf_garbled_wave.txt", tmp_path / "ctrl_leaf_wave.txt")
    with pytest.raises(MeasurementError, match="not a number"):
        ctrl_leaf_post.figures(tmp_path)


def test_wrong_columns_raise(tmp_path, time):
    columns = synthetic_run(time)
    write_case(tmp_path, columns)
    text = (tmp_path / "ctrl_leaf_wave.txt").read_text().replace("v(rdy)", "v(pd) ", 1)
    (tmp_path / "ctrl_leaf_wave.txt").write_text(text)
    with pytest.raises(MeasurementError, match="expected columns"):
        ctrl_leaf_post.figures(tmp_path)


def test_post_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.ctrl_leaf_post"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert " = " not in result.stdout
