"""Mismatch statistics of the bias rows."""

import csv
import statistics
import sys
from pathlib import Path

ROWS = ("supply_power_mismatch", "mirror_ratio_mismatch", "trim_step_mismatch")


def samples(path, row):
    """Every sample's value of one row in signoff's values.csv."""
    with open(path, newline="") as handle:
        return [float(entry["value"]) for entry in csv.DictReader(handle)
                if entry["row"] == row and " sample " in entry["where"]]


def main():
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/mismatch/spec/values.csv")
    if not path.is_file():
        sys.exit(f"{path}: no such file; run the mismatch samples first")
    print(f"reading {path}")
    for row in ROWS:
        values = samples(path, row)
        if len(values) < 2:
            sys.exit(f"{path}: {row} has {len(values)} samples, at least 2 are needed")
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        print(f"{row}: {len(values)} samples, mean {mean:.4f}, sigma {sigma:.4f}, "
              f"mean + 2.5 sigma {mean + 2.5 * sigma:.4f}, largest {max(values):.4f}")


if __name__ == "__main__":
    main()
