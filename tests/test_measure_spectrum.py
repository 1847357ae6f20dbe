"""Tone amplitude from unequally sampled transients."""

import numpy as np
import pytest

from measure.errors import MeasurementError
from measure.spectrum import sliding_amplitude, tone

FREQUENCY = 2.44e9


def test_amplitude_and_phase_of_cosine(unequal_time):
    time = unequal_time(40e-9)
    value = 0.25 + 0.3 * np.cos(2 * np.pi * FREQUENCY * time + np.radians(30))
    amplitude = tone(time, value, FREQUENCY, 5e-9, 35e-9)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-4)
    assert np.degrees(np.angle(amplitude)) == pytest.approx(30, abs=0.02)


def test_sine_lags_cosine(unequal_time):
    time = unequal_time(20e-9)
    amplitude = tone(time, 1e-3 * np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 2e-9, 18e-9)
    assert abs(amplitude) == pytest.approx(1e-3, rel=1e-4)
    assert np.degrees(np.angle(amplitude)) == pytest.approx(-90, abs=0.02)


def test_harmonic_and_neighbour_tone_are_rejected(unequal_time):
    time = unequal_time(60e-9)
    value = (0.1 * np.cos(2 * np.pi * FREQUENCY * time)
             + 0.05 * np.cos(2 * np.pi * 2 * FREQUENCY * time + 1.0)
             + 0.2 * np.cos(2 * np.pi * (FREQUENCY + 100e6) * time))
    # 50 ns holds whole periods of all three tones
    amplitude = tone(time, value, FREQUENCY, 5e-9, 55e-9)
    assert abs(amplitude) == pytest.approx(0.1, rel=1e-4)
    second = tone(time, value, 2 * FREQUENCY, 5e-9, 55e-9)
    assert abs(second) == pytest.approx(0.05, rel=1e-4)
    assert np.angle(second) == pytest.approx(1.0, abs=1e-3)


def test_partial_period_at_the_end_is_left_out(unequal_time):
    time = unequal_time(10e-9)
    value = 0.5 * np.cos(2 * np.pi * 1e9 * time)
    # 3.7 periods: the DFT runs over 3, which gives the amplitude exactly
    assert abs(tone(time, value, 1e9, 1e-9, 4.7e-9)) == pytest.approx(0.5, rel=1e-4)


def test_repeated_time_points_are_accepted(unequal_time):
    time = unequal_time(10e-9)
    time = np.sort(np.concatenate((time, time[100:103])))
    value = 0.2 * np.cos(2 * np.pi * FREQUENCY * time)
    assert abs(tone(time, value, FREQUENCY, 1e-9, 9e-9)) == pytest.approx(0.2, rel=1e-4)


def test_window_shorter_than_a_period(unequal_time):
    time = unequal_time(10e-9)
    with pytest.raises(MeasurementError, match="less than one period"):
        tone(time, np.cos(time), 1e8, 1e-9, 5e-9)


def test_samples_do_not_cover_window(unequal_time):
    time = unequal_time(10e-9)
    value = np.cos(2 * np.pi * FREQUENCY * time)
    with pytest.raises(MeasurementError, match="cover"):
        tone(time, value, FREQUENCY, 5e-9, 15e-9)
    with pytest.raises(MeasurementError, match="cover"):
        tone(time + 2e-9, value, FREQUENCY, 1e-9, 9e-9)


def test_bad_arguments(unequal_time):
    time = unequal_time(10e-9)
    value = np.cos(2 * np.pi * FREQUENCY * time)
    with pytest.raises(MeasurementError, match="empty"):
        tone(time, value, FREQUENCY, 5e-9, 5e-9)
    with pytest.raises(MeasurementError, match="positive"):
        tone(time, value, -FREQUENCY, 1e-9, 9e-9)
    value[10] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        tone(time, value, FREQUENCY, 1e-9, 9e-9)


@pytest.mark.parametrize("before, after", [(0.1, 0.4), (0.4, 0.1)])
def test_sliding_amplitude_follows_a_step(unequal_time, before, after):
    time = unequal_time(20e-9)
    period = 1 / FREQUENCY
    step = 24 * period
    amplitude = np.where(time < step, before, after)
    value = amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.4)
    starts, found = sliding_amplitude(time, value, FREQUENCY, 0.0, 20e-9, 4)
    print(f"step {before:g} to {after:g}: {len(starts)} windows")
    assert starts[1] - starts[0] == pytest.approx(period)
    assert found[starts + 4 * period <= step - 0.1 * period] == pytest.approx(before, rel=2e-3)
    # the spline rings for a period after the jump
    assert found[starts >= step + period] == pytest.approx(after, rel=2e-3)


def test_sliding_amplitude_needs_whole_windows(unequal_time):
    time = unequal_time(1e-9)
    with pytest.raises(MeasurementError, match="fewer than 4 periods"):
        sliding_amplitude(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 0.0, 1e-9, 4)
    with pytest.raises(MeasurementError, match="finite"):
        sliding_amplitude(time, np.full_like(time, np.nan), FREQUENCY, 0.0, 1e-9, 4)
