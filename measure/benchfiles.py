"""Bench output files for the post steps."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text):
    """Read a number that may carry a SPICE scale suffix (2.44g, 200n, 1meg)."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def run_folder():
    """The bench's run folder, $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def read_setup(path, keys, list_keys=()):
    """Read `key value` lines; every key in keys and list_keys must be present, once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    setup = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith(("#", "*", "!")):
            continue
        key = words[0].lower()
        if key in setup:
            raise MeasurementError(f"{path}:{number}: '{key}' is given twice")
        if len(words) < 2 or (key not in list_keys and len(words) != 2):
            raise MeasurementError(f"{path}:{number}: expected 'key value', got '{line.strip()}'")
        try:
            values = [spice_number(word) for word in words[1:]]
        except MeasurementError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        setup[key] = values if key in list_keys else values[0]
    missing = [key for key in (*keys, *list_keys) if key not in setup]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return setup


# Largest difference between a stepped level's measured source power and its setup value
LEVEL_TOLERANCE_DB = 0.2


def stepped_windows(setup):
    """Measurement window of each stepped level, from `settle` after its step to the end of its
    `dwell`, as (level, start, stop)."""
    if not 0 <= setup["settle"] < setup["dwell"]:
        raise MeasurementError(
            f"settle {setup['settle']:g} s must lie in [0, dwell {setup['dwell']:g} s)")
    windows = []
    for index, level in enumerate(setup["levels"]):
        stop = setup["start"] + (index + 1) * setup["dwell"]
        windows.append((level, stop - setup["dwell"] + setup["settle"], stop))
    return windows


def read_wave(path, columns):
    """Read an ngspice wrdata file (a name line, then time and values) with this many columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty")
    names = lines[0].split()
    if len(names) != columns or names[0].lower() != "time":
        raise MeasurementError(
            f"{path}: expected {columns} columns starting with time, got names {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(row) != columns:
            raise MeasurementError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        rows.append(row)
    data = np.array(rows, dtype=float).reshape(-1, columns)
    if len(data) < 4:
        raise MeasurementError(f"{path}: only {len(data)} samples")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time does not increase")
    return names, data.T


def report(figures):
    """Print each figure as 'name = number'; a figure that is not finite is an error."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite ({value})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main, name):
    """Run a post step, turning a MeasurementError into a message and exit status 1."""
    try:
        main()
    except MeasurementError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)
