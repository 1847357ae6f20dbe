"""Wake bench post step on synthetic waves."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import wake_post
from measure.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 2.44e9
PERIOD = 1 / FREQUENCY
VDD = 1.2

# edges of the synthetic run, in seconds
EN_RISE, PD_FALL, RDY_RISE, EN_FALL = 20e-9, 40e-9, 75e-9, 105e-9
CLOCK_STOP = 112e-9
REF_START, REF_STOP = 80e-9, 100e-9
STOPPED_START, STOP = 140e-9, 150e-9

# analog behaviour
TONE_TAU = 5e-9
SETTLED_AMPLITUDE = 0.1
SUPPLY_ON, SURGE_PEAK, SURGE_WIDTH = 2.2e-3, 1.1e-3, 3e-9
Q1_ON, Q1_TAU, Q1_DELAY = 2.0e-3, 2e-9, 1e-9
STOPPED_VCC, STOPPED_IREF = 0.3e-6, 0.05e-6


def edge(time, at, rising, width=0.5e-9):
    """A logic edge of the given width through half of VDD at time at."""
    ramp = np.clip((time - at) / width + 0.5, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def tone_amplitude(time):
    """Output tone that rises from PD's fall and dies when EN falls."""
    rise = np.where(time > PD_FALL, 1 - np.exp(-(time - PD_FALL) / TONE_TAU), 0)
    fall = np.where(time > EN_FALL, np.exp(-(time - EN_FALL) / 1e-9), 1)
    return SETTLED_AMPLITUDE * rise * fall


def q1_current(time):
    """Q1 collector current: on after PD falls, decaying after EN falls."""
    on = np.where(time > PD_FALL, Q1_ON * (1 - np.exp(-(time - PD_FALL) / 3e-9)), 0)
    decay = np.exp(-np.clip(time - EN_FALL - Q1_DELAY, 0, None) / Q1_TAU)
    return on * decay


def synthetic_run(time, ready=True, clock_stop=CLOCK_STOP, settles=True):
    """The bench's columns, with RF ripple on the currents."""
    ripple = np.cos(2 * np.pi * FREQUENCY * time + 0.3)
    amplitude = tone_amplitude(time)
    if not settles:
        amplitude = amplitude * (1 + 0.5 * np.clip((time - REF_START) / (REF_STOP - REF_START), 0, 1))
    output = amplitude * np.cos(2 * np.pi * FREQUENCY * time + 0.7)

    collector = q1_current(time) * (1 + 0.2 * ripple)
    surge = SURGE_PEAK * np.exp(-0.5 * ((time - PD_FALL - 4e-9) / SURGE_WIDTH) ** 2)
    supply = q1_current(time) * (SUPPLY_ON / Q1_ON) + surge + STOPPED_VCC
    supply = supply * (1 + 0.3 * ripple)
    feed = np.where(time < EN_FALL, 200e-6, STOPPED_IREF) + 5e-6 * ripple

    phase = (time % 31.25e-9) / 31.25e-9
    clock = np.where((phase < 0.5) & (time < clock_stop), VDD, 0.0)
    enable = np.minimum(edge(time, EN_RISE, True), edge(time, EN_FALL, False))
    power_down = np.maximum(edge(time, PD_FALL, False), edge(time, EN_FALL + 2e-9, True))
    precharge = np.minimum(edge(time, PD_FALL, True), edge(time, PD_FALL + 62.5e-9, False))
    rdy = np.minimum(edge(time, RDY_RISE, True), edge(time, EN_FALL + 2e-9, False))
    if not ready:
        rdy = np.zeros_like(time)
    return [time, output, supply, feed, collector, clock, enable, power_down, precharge, rdy]


def write_case(folder, columns):
    """Write the wave as ngspice's wrdata does, and the setup file."""
    lines = [" " + " ".join(f"{name:<16}" for name in wake_post.WAVE_COLUMNS)]
    for row in np.column_stack(columns):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row) + " ")
    (folder / "wake_wave.txt").write_text("\n".join(lines) + "\n")
    (folder / "wake_setup.txt").write_text(
        f"frequency 2.44g\nvdd {VDD}\nref_start {REF_START:g}\nref_stop {REF_STOP:g}\n"
        f"stopped_start {STOPPED_START:g}\nstop {STOP:g}\n")


def expected_settle():
    """Time at which the synthetic tone comes within 0.5 dB of its level for good."""
    return PD_FALL - TONE_TAU * np.log(1 - 10 ** (-0.5 / 20))


# edges and averages

def test_crossing_interpolates_both_directions():
    time = np.linspace(0, 10e-9, 11)
    value = np.array([0, 0, 0.4, 0.8, 1.2, 1.2, 1.2, 0.8, 0.4, 0, 0])
    print("crossings of a trapezoid")
    assert wake_post.crossing(time, value, 0.6, True) == pytest.approx(2.5e-9)
    assert wake_post.crossing(time, value, 0.6, False) == pytest.approx(7.5e-9)
    assert wake_post.crossing(time, value, 0.6, False, after=3e-9) == pytest.approx(7.5e-9)


def test_crossing_missing_edge_raises():
    time = np.linspace(0, 10e-9, 11)
    value = np.full(11, 0.1)
    with pytest.raises(MeasurementError, match="rdy does not rise through 0.6"):
        wake_post.crossing(time, value, 0.6, True, name="rdy")
    value = np.linspace(0, 1.2, 11)
    with pytest.raises(MeasurementError, match="after 8e-09 s"):
        wake_post.crossing(time, value, 0.6, True, after=8e-9)


def test_period_average_removes_ripple(unequal_time):
    time = unequal_time(20e-9)
    value = 1e-3 * (1 + 0.5 * np.cos(2 * np.pi * FREQUENCY * time + 1.1))
    centres, averages = wake_post.period_average(time, value, FREQUENCY, 2e-9, 18e-9)
    print(f"{len(centres)} one-period averages, spread {np.ptp(averages):.3g} A")
    assert np.allclose(averages, 1e-3, rtol=1e-3)
    assert wake_post.mean_over(time, value, 2e-9, 2e-9 + 40 * PERIOD) == pytest.approx(1e-3, rel=1e-4)


def test_mean_over_outside_samples_raises():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError, match="samples cover"):
        wake_post.mean_over(time, np.ones_like(time), 5e-9, 12e-9, "IREF current")


# whole figures

def test_figures_from_files(tmp_path, unequal_time):
    time = unequal_time(STOP)
    write_case(tmp_path, synthetic_run(time))
    figures = wake_post.figures(tmp_path)
    print(", ".join(f"{name} {value:.4g}" for name, value in figures.items()))

    settle = expected_settle()
    assert figures["en_to_rdy_ns"] == pytest.approx((RDY_RISE - EN_RISE) * 1e9, abs=1e-3)
    # the four-period window reads a settling edge up to four periods early
    assert figures["wake_time_ns"] == pytest.approx((settle - PD_FALL) * 1e9,
                                                    abs=4 * PERIOD * 1e9)
    assert figures["rdy_margin_ns"] == pytest.approx((RDY_RISE - settle) * 1e9,
                                                     abs=4 * PERIOD * 1e9)

    at_rdy = 100 * (1 - np.exp(-(RDY_RISE - PD_FALL) / 3e-9))
    assert figures["rdy_current_pct"] == pytest.approx(at_rdy, abs=0.5)

    settled_supply = SUPPLY_ON + STOPPED_VCC
    peak = max(SUPPLY_ON * (1 - np.exp(-t / 3e-9)) + SURGE_PEAK * np.exp(-0.5 * ((t - 4e-9) / SURGE_WIDTH) ** 2)
               for t in np.linspace(0, 20e-9, 2001)) + STOPPED_VCC
    assert figures["wake_surge"] == pytest.approx(peak / settled_supply, rel=0.01)

    off = Q1_DELAY + Q1_TAU * np.log(1 / wake_post.OFF_SHARE)
    assert figures["off_time_ns"] == pytest.approx(off * 1e9, abs=0.2)
    assert figures["stopped_vcc_ua"] == pytest.approx(STOPPED_VCC * 1e6, rel=1e-3)
    assert figures["stopped_iref_ua"] == pytest.approx(STOPPED_IREF * 1e6, abs=0.01)


def test_post_prints_figures(tmp_path, unequal_time):
    time = unequal_time(STOP)
    write_case(tmp_path, synthetic_run(time))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.wake_post"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    names = [line.partition(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["en_to_rdy_ns", "wake_time_ns", "rdy_margin_ns", "rdy_current_pct", "wake_surge",
                     "off_time_ns",
                     "stopped_vcc_ua", "stopped_iref_ua"]


# failures

def test_missing_rdy_raises(tmp_path, unequal_time):
    time = unequal_time(STOP)
    write_case(tmp_path, synthetic_run(time, ready=False))
    with pytest.raises(MeasurementError, match="rdy does not rise"):
        wake_post.figures(tmp_path)


def test_unsettled_tone_raises(tmp_path, unequal_time):
    time = unequal_time(STOP)
    write_case(tmp_path, synthetic_run(time, settles=False))
    with pytest.raises(MeasurementError, match="off its level at the settled window's end"):
        wake_post.figures(tmp_path)


def test_running_clock_raises(tmp_path, unequal_time):
    time = unequal_time(STOP)
    write_case(tmp_path, synthetic_run(time, clock_stop=STOP))
    with pytest.raises(MeasurementError, match="clock still runs"):
        wake_post.figures(tmp_path)


def test_q1_left_on_raises(unequal_time):
    time = unequal_time(STOP)
    current = np.where(time > PD_FALL, Q1_ON, 0.0)
    with pytest.raises(MeasurementError, match="still 100% of its on value"):
        wake_post.off_time(time, current, FREQUENCY, EN_FALL, Q1_ON, STOPPED_START)


def test_failed_post_exits_non_zero(tmp_path, unequal_time):
    time = unequal_time(STOP)
    write_case(tmp_path, synthetic_run(time, ready=False))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.wake_post"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "wake_post: error: rdy does not rise" in result.stderr
