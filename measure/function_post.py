"""Transient gain of the function bench."""

from .benchfiles import read_setup, read_wave, report, run, run_folder
from .largesignal import available_power_dbm, dbm_from_peak
from .spectrum import tone


def figures(folder):
    """Return gain_db, pin_dbm and pout_dbm from the function bench's files in folder."""
    setup = read_setup(folder / "function_setup.txt",
                       ("frequency", "start", "stop", "rsource", "rload"))
    _, (time, output, source) = read_wave(folder / "function_wave.txt", 3)
    window = (setup["frequency"], setup["start"], setup["stop"])
    pin = available_power_dbm(abs(tone(time, source, *window)), setup["rsource"])
    pout = dbm_from_peak(abs(tone(time, output, *window)), setup["rload"])
    return {"gain_db": float(pout - pin), "pin_dbm": float(pin), "pout_dbm": float(pout)}


def main():
    report(figures(run_folder()))


if __name__ == "__main__":
    run(main, "function_post")
