"""Write the model's figures per bias code from the model bench's runs at every code."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from .errors import MeasurementError
from .model_bench import CODES, DEFAULT_CODE

PARAMETERS = ("GAIN_DB", "PHASE_DEG", "NF_DB", "C3", "WAKE_NS")
FUNCTIONS = {"GAIN_DB": "code_gain_db", "PHASE_DEG": "code_phase_deg", "NF_DB": "code_nf_db",
             "C3": "code_c3", "WAKE_NS": "code_wake_ns"}
UNITS = {"GAIN_DB": "dB", "PHASE_DEG": "degree", "NF_DB": "dB", "C3": "1/V^2", "WAKE_NS": "ns"}
RUN_KEYS = ("code", "corner", "commit", "modified")
ROW = "model_p1db"
OUTPUT = Path("model/cahow_lna_codes.svh")
# signoff names a run folder CORNER_code_N.0 when `at` sets the code
FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)_code_(?P<code>[0-9]+(?:\.0*)?)$")
WHERE = re.compile(r"^(?P<corner>\S+) code=(?P<code>[0-9.]+)$")


def read_parameters(path):
    """The model_parameters.txt of one run: a name line, then one row of numbers."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasurementError(f"{path}: expected a name line and one row, got {len(lines)} lines")
    names = lines[0].lstrip("#").split()
    try:
        values = [float(word) for word in lines[1].split()]
    except ValueError:
        raise MeasurementError(f"{path}: not a number in '{lines[1]}'") from None
    if len(values) != len(names):
        raise MeasurementError(f"{path}: {len(names)} names and {len(values)} values")
    row = dict(zip(names, values))
    missing = [name for name in PARAMETERS if name not in row]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    if not all(math.isfinite(row[name]) for name in PARAMETERS):
        raise MeasurementError(f"{path}: a parameter is not finite")
    return {name: row[name] for name in PARAMETERS}


def read_pairs(path, keys):
    """`key value` lines; every key in keys must be present, once."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    pairs = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasurementError(f"{path}:{number}: expected 'key value', got '{line.strip()}'")
        if words[0] in pairs:
            raise MeasurementError(f"{path}:{number}: '{words[0]}' is given twice")
        pairs[words[0]] = words[1]
    missing = [key for key in keys if key not in pairs]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return pairs


def whole_code(text, where):
    """A code written as 3 or 3.0."""
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: code '{text}' is not a number") from None
    if value != round(value) or round(value) not in CODES:
        raise MeasurementError(f"{where}: code {text} is not one of 0 to 7")
    return int(round(value))


def find_runs(folder):
    """The model bench's run folder of each code under FOLDER/spec/model, all at one corner."""
    bench = folder / "spec" / "model"
    if not bench.is_dir():
        raise MeasurementError(f"{bench}: no such folder; run the model bench with --out {folder}")
    runs = {}
    for path in sorted(bench.iterdir()):
        match = FOLDER.match(path.name)
        if not path.is_dir() or not match:
            raise MeasurementError(f"{path}: not a run at one code (CORNER_code_N)")
        code = whole_code(match.group("code"), path)
        if code in runs:
            raise MeasurementError(f"{path}: code {code} is run twice")
        runs[code] = (match.group("corner"), path)
    missing = [str(code) for code in CODES if code not in runs]
    if missing:
        raise MeasurementError(f"{bench}: no run at code {', '.join(missing)}")
    corners = {corner for corner, _ in runs.values()}
    if len(corners) != 1:
        raise MeasurementError(f"{bench}: runs at more than one corner, {sorted(corners)}")
    return corners.pop(), {code: path for code, (_, path) in runs.items()}


def netlist_kind(folder, corner):
    """The netlist that signoff simulated for the model_p1db row at every code, from values.csv."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == ROW]
    kinds = {}
    for row in rows:
        match = WHERE.match(row.get("where", ""))
        if not match or match.group("corner") != corner:
            raise MeasurementError(f"{path}: {ROW} at '{row.get('where')}', not at one code at {corner}")
        kinds[whole_code(match.group("code"), path)] = row.get("netlist", "")
    missing = [str(code) for code in CODES if code not in kinds]
    if missing:
        raise MeasurementError(f"{path}: no {ROW} value at code {', '.join(missing)}")
    if len(set(kinds.values())) != 1 or not next(iter(kinds.values())):
        raise MeasurementError(f"{path}: the codes ran on different netlists, {sorted(set(kinds.values()))}")
    return next(iter(kinds.values()))


def collect(folder):
    """Corner, commit, netlist and each code's parameters and 1 dB error from the runs in folder."""
    corner, runs = find_runs(folder)
    commits = set()
    table = {}
    for code, path in runs.items():
        run = read_pairs(path / "model_run.txt", RUN_KEYS)
        if whole_code(run["code"], path / "model_run.txt") != code or run["corner"] != corner:
            raise MeasurementError(
                f"{path}: the bench ran code {run['code']} at {run['corner']}, the folder says code {code} at {corner}")
        if not re.fullmatch(r"[0-9a-f]{40}", run["commit"]):
            raise MeasurementError(f"{path}: the run names no commit ({run['commit']})")
        if run["modified"] != "no":
            raise MeasurementError(f"{path}: the run was made from a tree that differs from its commit")
        commits.add(run["commit"])
        figures = read_pairs(path / "model_figures.txt", ("p1db_error_db",))
        table[code] = read_parameters(path / "model_parameters.txt")
        table[code]["p1db_error_db"] = float(figures["p1db_error_db"])
    if len(commits) != 1:
        raise MeasurementError(f"{folder}: the runs come from more than one commit, {sorted(commits)}")
    return corner, commits.pop(), netlist_kind(folder, corner), table


def real_literal(value):
    """A SystemVerilog real literal."""
    text = f"{value:.6g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def render(folder, corner, commit, netlist, table):
    """The text of the parameter file."""
    schematic = netlist == "schematic"
    source = ("the schematic of cahow_core, not the extracted core" if schematic
              else f"the extracted core of cahow_core (netlist '{netlist}' in signoff's values.csv)")
    errors = ", ".join(f"{table[code]['p1db_error_db']:.2f}" for code in CODES)
    lines = [
        "// cahow-front LNA model figures per bias code",
        "//",
        f"// Generated by `python3 -m measure.model_codes {folder}` from the model bench's runs in",
        f"// {folder} at {corner}, codes 0 to 7, which `make modes` makes,",
        f"// at commit {commit}, on {source}. Do not edit.",
        f"// Model error at each code's own input 1 dB point, codes 0 to 7: {errors} dB.",
        "",
        "`ifndef CAHOW_LNA_CODES_SVH",
        "`define CAHOW_LNA_CODES_SVH",
        "",
        "`timescale 1ns / 1ps",
        "",
        "package cahow_lna_codes;",
        "",
        f"  localparam int DEFAULT_CODE = {DEFAULT_CODE};",
    ]
    for name in PARAMETERS:
        lines += [
            "",
            f"  // {name} in {UNITS[name]} at {corner}",
            f"  function automatic real {FUNCTIONS[name]}(input int code);",
            "    case (code)",
            *(f"      {code}: return {real_literal(table[code][name])};" for code in CODES),
            "      default: return 0.0 / 0.0;",
            "    endcase",
            "  endfunction",
        ]
    lines += ["", "endpackage", "", "`endif"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of the model bench's runs at every code")
    parser.add_argument("--output", type=Path, default=OUTPUT, help=f"parameter file (default {OUTPUT})")
    args = parser.parse_args(argv)
    try:
        print(f"model_codes: reading the runs in {args.folder}")
        corner, commit, netlist, table = collect(args.folder)
        for code in CODES:
            figures = ", ".join(f"{name} {table[code][name]:.4g}" for name in PARAMETERS)
            print(f"model_codes: code {code} at {corner}: {figures}, "
                  f"1 dB error {table[code]['p1db_error_db']:.3f} dB")
        args.output.write_text(render(args.folder, corner, commit, netlist, table))
        print(f"model_codes: wrote {args.output} from commit {commit[:7]}, netlist {netlist}")
    except MeasurementError as error:
        print(f"model_codes: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
