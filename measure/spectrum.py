"""Tone amplitude from a non-uniformly sampled transient."""

import numpy as np
from scipy.interpolate import CubicSpline

from .errors import MeasurementError

# Fractional slack when counting whole periods, so a window of exactly N periods keeps all N.
PERIOD_SLACK = 1e-6


def samples_in_order(time, value):
    """Check a transient's samples and drop the repeated time points that ngspice writes at
    breakpoints."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 4:
        raise MeasurementError("a transient needs matching time and value arrays of 4 or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the transient's time or value is not finite")
    keep = np.concatenate((np.diff(time) > 0, [True]))
    time, value = time[keep], value[keep]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the transient's time does not increase")
    return time, value


def tone(time, value, frequency, start, stop):
    """Peak complex amplitude A of one tone, value = Re(A exp(j 2 pi f t)), with t from time zero.

    The samples are resampled onto a uniform grid by a cubic spline, and one DFT bin is taken
    over the largest whole number of periods that fits in [start, stop].
    """
    time, value = samples_in_order(time, value)
    if not frequency > 0:
        raise MeasurementError(f"tone: frequency must be positive, got {frequency}")
    if not stop > start:
        raise MeasurementError(f"tone: window [{start}, {stop}] is empty")
    periods = int(np.floor((stop - start) * frequency * (1 + PERIOD_SLACK)))
    if periods < 1:
        raise MeasurementError(
            f"tone: window [{start:g}, {stop:g}] s holds less than one period of {frequency:g} Hz")
    duration = periods / frequency
    slack = PERIOD_SLACK / frequency
    if time[0] > start + slack or time[-1] < start + duration - slack:
        raise MeasurementError(
            f"tone: samples cover {time[0]:g} to {time[-1]:g} s, not the window "
            f"{start:g} to {start + duration:g} s")

    # Resample at least as finely as the raw data and 32 points a period.
    inside = np.count_nonzero((time >= start) & (time <= start + duration))
    points = max(inside, 32 * periods)
    grid = start + duration * np.arange(points) / points
    samples = CubicSpline(time, value)(np.clip(grid, time[0], time[-1]))
    return complex(2.0 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * grid)))


def sliding_amplitude(time, value, frequency, origin, stop, periods, points_per_period=64):
    """Peak amplitude of the tone in windows of `periods` periods, stepped by one period.

    The windows start at origin + k / frequency, for every k whose window lies inside the
    samples and ends by stop. Returns the window start times and their amplitudes.
    """
    time, value = samples_in_order(time, value)
    period = 1.0 / frequency

    # lay whole periods on a grid through origin
    first = int(np.ceil((time[0] - origin) / period - 1e-9))
    last = int(np.floor((min(stop, time[-1]) - origin) / period + 1e-9))
    count = last - first
    if count < periods:
        raise MeasurementError(
            f"samples from {time[0]:g} to {time[-1]:g} s hold fewer than {periods} periods")

    # resample by a cubic spline and sum each period's DFT bin
    phase = np.arange(count * points_per_period) / points_per_period
    grid = origin + (first + phase) * period
    samples = CubicSpline(time, value)(np.clip(grid, time[0], time[-1]))
    bins = (samples * np.exp(-2j * np.pi * phase)).reshape(count, points_per_period).sum(axis=1)

    # add up neighbouring periods into each window
    total = np.concatenate(([0], np.cumsum(bins)))
    windows = total[periods:] - total[:-periods]
    starts = origin + (first + np.arange(len(windows))) * period
    return starts, np.abs(windows) * 2.0 / (periods * points_per_period)
