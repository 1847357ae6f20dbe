"""Wake-up and power-down of the IP under its control logic."""

import numpy as np

from .benchfiles import read_setup, read_wave, report, run, run_folder
from .errors import MeasurementError
from .spectrum import samples_in_order, sliding_amplitude, tone

WAVE_COLUMNS = ("time", "v(rfout)", "i(vsupply)", "i(vfeed)", "l.xdut.xld.l1#branch",
                "v(clk)", "v(en)", "v(pd)", "v(pre)", "v(rdy)")

# Sliding amplitude window, in whole RF periods, stepped by one period
WINDOW_PERIODS = 4
SETTLED_DB = 0.5
# Q1 counts as off below this share of its on current
OFF_SHARE = 0.01
# Running averages of the currents are sampled this many times a period
AVERAGE_STEPS = 8


def crossing(time, value, level, rising, after=None, name="signal"):
    """Time of the first crossing of level in the given direction, after `after` if given,
    interpolated linearly between samples."""
    time, value = samples_in_order(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    if after is not None:
        index = index[time[index + 1] > after]
    if not len(index):
        direction = "rise" if rising else "fall"
        where = f" after {after:g} s" if after is not None else ""
        raise MeasurementError(f"{name} does not {direction} through {level:g}{where}")
    first = index[0]
    fraction = (level - value[first]) / (value[first + 1] - value[first])
    return float(time[first] + fraction * (time[first + 1] - time[first]))


def integral(time, value):
    """Running trapezoidal integral of value over time, zero at the first sample."""
    steps = np.diff(time) * (value[1:] + value[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def mean_over(time, value, start, stop, name="signal"):
    """Time average of value over [start, stop]."""
    time, value = samples_in_order(time, value)
    if not stop > start:
        raise MeasurementError(f"{name}: window [{start:g}, {stop:g}] s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"{name}: samples cover {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    total = np.interp([start, stop], time, integral(time, value))
    return float((total[1] - total[0]) / (stop - start))


def period_average(time, value, frequency, start, stop, name="signal"):
    """Average of value over one RF period, for windows centred from start to stop in steps of
    an eighth of a period. Returns the window centres and their averages."""
    time, value = samples_in_order(time, value)
    period = 1.0 / frequency
    if start - period / 2 < time[0] or stop + period / 2 > time[-1]:
        raise MeasurementError(
            f"{name}: samples cover {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s "
            "with half a period either side")
    count = int(np.floor((stop - start) / period * AVERAGE_STEPS)) + 1
    if count < 2:
        raise MeasurementError(f"{name}: window [{start:g}, {stop:g}] s is under one step long")
    centres = start + np.arange(count) * period / AVERAGE_STEPS
    running = integral(time, value)
    averages = (np.interp(centres + period / 2, time, running)
                - np.interp(centres - period / 2, time, running)) / period
    return centres, averages


def whole_periods(frequency, start, stop):
    """The end of the largest whole number of periods from start that fits by stop."""
    periods = int(np.floor((stop - start) * frequency + 1e-6))
    if periods < 1:
        raise MeasurementError(f"window [{start:g}, {stop:g}] s holds less than one period")
    return start + periods / frequency


def settle_time(time, output, frequency, origin, ref_start, ref_stop):
    """Time from which the output tone stays within SETTLED_DB of its level in
    [ref_start, ref_stop], searched from origin on a grid of one RF period."""
    if not origin < ref_start < ref_stop:
        raise MeasurementError(
            f"the tone's settled window {ref_start:g} to {ref_stop:g} s must follow PD's "
            f"fall at {origin:g} s")
    reference = abs(tone(time, output, frequency, ref_start, ref_stop))
    if reference <= 0:
        raise MeasurementError("the output carries no tone in the settled window")

    starts, amplitude = sliding_amplitude(time, output, frequency, origin, ref_stop,
                                         WINDOW_PERIODS)
    with np.errstate(divide="ignore"):
        error_db = np.abs(20 * np.log10(amplitude / reference))
    outside = np.nonzero(~(error_db <= SETTLED_DB))[0]
    if len(outside) and outside[-1] == len(starts) - 1:
        raise MeasurementError(
            f"the output tone is {error_db[-1]:.2f} dB off its level at the settled window's end")
    if not len(outside):
        raise MeasurementError(
            f"the output tone is within {SETTLED_DB:g} dB from PD's fall at {origin:g} s on, "
            "so no wake shows")
    return float(starts[outside[-1] + 1])


def surge_ratio(time, current, frequency, start, ref_start, ref_stop):
    """Peak of the one-period average of current from start to the settled window, over its
    average in that window."""
    _, averages = period_average(time, current, frequency, start, ref_start, "VCC current")
    reference = mean_over(time, current, ref_start, whole_periods(frequency, ref_start, ref_stop),
                          "VCC current")
    if not reference > 0:
        raise MeasurementError(f"the settled VCC current is not positive ({reference:g} A)")
    return float(np.max(averages) / reference)


def off_time(time, current, frequency, disable, on_current, stop):
    """Time from disable until the one-period average of current stays below OFF_SHARE of
    on_current, up to stop."""
    if not on_current > 0:
        raise MeasurementError(f"Q1's on current is not positive ({on_current:g} A)")
    period = 1.0 / frequency
    centres, averages = period_average(time, current, frequency, disable, stop - period,
                                       "Q1 current")
    above = np.nonzero(~(np.abs(averages) < OFF_SHARE * on_current))[0]
    if not len(above):
        raise MeasurementError(
            f"Q1's current is already below {100 * OFF_SHARE:g}% of its on value when EN falls")
    if above[-1] == len(centres) - 1:
        raise MeasurementError(
            f"Q1's current is still {100 * abs(averages[-1]) / on_current:.3g}% of its on value "
            f"at {centres[-1]:g} s")
    return float(centres[above[-1] + 1] - disable)


def figures(folder):
    """Return the wake bench's figures from its files in folder."""
    setup = read_setup(folder / "wake_setup.txt",
                       ("frequency", "vdd", "ref_start", "ref_stop", "stopped_start", "stop"))
    names, columns = read_wave(folder / "wake_wave.txt", len(WAVE_COLUMNS))
    if [name.lower() for name in names] != list(WAVE_COLUMNS):
        raise MeasurementError(f"wake_wave.txt: expected columns {WAVE_COLUMNS}, got {names}")
    time, output, supply, feed, collector, clock, enable, power_down, _, ready = columns
    frequency, half = setup["frequency"], setup["vdd"] / 2
    ref_start, ref_stop = setup["ref_start"], setup["ref_stop"]

    # edges
    en_rise = crossing(time, enable, half, True, name="EN")
    pd_fall = crossing(time, power_down, half, False, en_rise, "PD")
    rdy_rise = crossing(time, ready, half, True, en_rise, "rdy")
    en_fall = crossing(time, enable, half, False, rdy_rise, "EN")
    if not ref_stop < en_fall:
        raise MeasurementError(
            f"the settled window ends at {ref_stop:g} s, after EN falls at {en_fall:g} s")

    # wake
    settled = settle_time(time, output, frequency, pd_fall, ref_start, ref_stop)
    # The surge is looked for up to the settled window, not only up to the settling time,
    # because an overshoot of Q1's current can leave the tone within 0.5 dB.
    surge = surge_ratio(time, supply, frequency, pd_fall, ref_start, ref_stop)

    # power-down
    on_current = mean_over(time, collector, ref_start,
                           whole_periods(frequency, ref_start, ref_stop), "Q1 current")
    off = off_time(time, collector, frequency, en_fall, on_current, setup["stopped_start"])

    # Q1's current when rdy rises, over one period
    half_period = 0.5 / frequency
    at_rdy = mean_over(time, collector, rdy_rise - half_period, rdy_rise + half_period, "Q1 current")

    # stopped state, PD high and no clock
    stopped = (time >= setup["stopped_start"]) & (time <= setup["stop"])
    if not np.any(stopped):
        raise MeasurementError("no samples in the stopped window")
    if np.min(power_down[stopped]) < half:
        raise MeasurementError("PD falls below half of VDD in the stopped window")
    if np.max(clock[stopped]) > half:
        raise MeasurementError("the clock still runs in the stopped window")
    stopped_stop = whole_periods(frequency, setup["stopped_start"], setup["stop"])
    vcc = mean_over(time, supply, setup["stopped_start"], stopped_stop, "VCC current")
    iref = mean_over(time, feed, setup["stopped_start"], stopped_stop, "IREF current")

    return {
        "en_to_rdy_ns": (rdy_rise - en_rise) * 1e9,
        "wake_time_ns": (settled - pd_fall) * 1e9,
        "rdy_margin_ns": (rdy_rise - settled) * 1e9,
        "rdy_current_pct": 100 * at_rdy / on_current,
        "wake_surge": surge,
        "off_time_ns": off * 1e9,
        "stopped_vcc_ua": vcc * 1e6,
        "stopped_iref_ua": iref * 1e6,
    }


def main():
    report(figures(run_folder()))


if __name__ == "__main__":
    run(main, "wake_post")
