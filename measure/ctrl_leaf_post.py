"""Wake count, power-down and supply current of the extracted control logic."""

import numpy as np

from .benchfiles import read_setup, read_wave, report, run, run_folder
from .errors import MeasurementError
from .spectrum import samples_in_order
from .wake_post import crossing, mean_over

WAVE_COLUMNS = ("time", "v(clk)", "v(en)", "v(rst_n)", "v(pd)", "v(pre)", "v(rdy)", "i(vlogic)")
SETUP_KEYS = ("vdd", "period", "off_start", "off_stop", "ready_start", "ready_stop", "stop")

# Fewest whole clk cycles that a current window may hold
MIN_CYCLES = 4


def rising_edges(time, value, level):
    """Times of every rising crossing of level, interpolated linearly between samples."""
    time, value = samples_in_order(time, value)
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def whole_cycles(edges, start, stop, name):
    """The first and last clk rising edges within [start, stop], at least MIN_CYCLES apart."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < MIN_CYCLES + 1:
        raise MeasurementError(
            f"{name} window {start:g} to {stop:g} s holds {max(len(inside) - 1, 0)} whole clk "
            f"cycles, fewer than {MIN_CYCLES}")
    return float(inside[0]), float(inside[-1])


def hold(time, value, start, stop, high, level, what):
    """Fail unless value stays on one side of level from start to stop."""
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasurementError(f"no samples from {start:g} to {stop:g} s")
    inside = value[window]
    if high and np.min(inside) <= level:
        raise MeasurementError(f"{what} falls below half of VDD between {start:g} and {stop:g} s")
    if not high and np.max(inside) >= level:
        raise MeasurementError(f"{what} rises above half of VDD between {start:g} and {stop:g} s")


def figures(folder):
    """Return the leaf bench's figures from its files in folder."""
    setup = read_setup(folder / "ctrl_leaf_setup.txt", SETUP_KEYS)
    names, columns = read_wave(folder / "ctrl_leaf_wave.txt", len(WAVE_COLUMNS))
    if [name.lower() for name in names] != list(WAVE_COLUMNS):
        raise MeasurementError(f"ctrl_leaf_wave.txt: expected columns {WAVE_COLUMNS}, got {names}")
    time, clock, enable, reset, power_down, _, ready, supply = columns
    half, period = setup["vdd"] / 2, setup["period"]
    if not setup["vdd"] > 0 or not period > 0:
        raise MeasurementError("vdd and period must be positive")
    if time[-1] < setup["stop"] * (1 - 1e-9):
        raise MeasurementError(f"the wave ends at {time[-1]:g} s, before the run's stop at "
                               f"{setup['stop']:g} s")
    edges = rising_edges(time, clock, half)

    # edges of the wake and of the power-down
    en_rise = crossing(time, enable, half, True, name="en")
    rdy_rise = crossing(time, ready, half, True, en_rise, "rdy")
    en_fall = crossing(time, enable, half, False, rdy_rise, "en")
    pd_rise = crossing(time, power_down, half, True, en_fall, "pd")
    hold(time, reset, setup["off_start"], time[-1], True, half, "rst_n")
    count = int(np.count_nonzero((edges > en_rise) & (edges < rdy_rise)))

    # The clock must be still for a period before en falls, so that only the clear acts.
    hold(time, clock, en_fall - period, time[-1], False, half, "clk")

    # OFF: en low, clk running
    if not setup["off_stop"] < en_rise:
        raise MeasurementError(f"the OFF window ends at {setup['off_stop']:g} s, after en rises")
    off_start, off_stop = whole_cycles(edges, setup["off_start"], setup["off_stop"], "OFF")
    hold(time, enable, off_start, off_stop, False, half, "en")
    off = mean_over(time, supply, off_start, off_stop, "logic current")

    # rdy high, clk running
    if not rdy_rise < setup["ready_start"] < setup["ready_stop"] < en_fall:
        raise MeasurementError(
            f"the rdy window {setup['ready_start']:g} to {setup['ready_stop']:g} s must lie "
            f"between rdy rising at {rdy_rise:g} s and en falling at {en_fall:g} s")
    ready_start, ready_stop = whole_cycles(edges, setup["ready_start"], setup["ready_stop"], "rdy")
    hold(time, ready, ready_start, ready_stop, True, half, "rdy")
    on = mean_over(time, supply, ready_start, ready_stop, "logic current")

    return {
        "rdy_edges": count,
        "pd_delay_ns": (pd_rise - en_fall) * 1e9,
        "off_current_ua": off * 1e6,
        "rdy_current_ua": on * 1e6,
    }


def main():
    report(figures(run_folder()))


if __name__ == "__main__":
    run(main, "ctrl_leaf_post")
