"""Datasheet plots and tables."""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.errors import MeasurementError  # noqa: E402
from measure.p1db_post import COLLECTOR_LIMIT_V, measure_levels  # noqa: E402
from measure.spectrum import sliding_amplitude  # noqa: E402
from measure.touchstone import read_twoport  # noqa: E402

SCRIPT = "doc/make_plots.py"
BENCHES = ("sparam", "noise", "bias", "p1db", "function", "iip3", "wake", "model")
SPARAM_FILE = "cahow_lna.s2p"
NF_FILE = "nf_band.txt"
MODEL_FILE = "model_levels.txt"
MODEL_COLUMNS = ("pin_dbm", "pout_transistor_dbm", "pout_model_dbm")
WAKE_FILE = "wake_wave.txt"
WAKE_COLUMNS = ("time", "v(rfout)", "v(en)", "v(pd)", "v(pre)", "v(rdy)")
WAKE_FREQUENCY_HZ = 2.44e9
WAKE_WINDOW_PERIODS = 4
SPAN_HZ = (0.1e9, 10e9)
BAND_HZ = (2.400e9, 2.4835e9)
COLOURS = {"tt": "#1f77b4", "slow_hot": "#d62728", "fast_cold": "#2ca02c", "slow_cold": "#9467bd"}
SIZE_IN = (6.4, 4.0)
DPI = 100


@dataclass
class Figure:
    figure: str
    label: str
    decimals: int
    # A unit to show the figure in, from the unit it is printed in
    shown_in: str = ""


# Factors from a printed unit to a shown unit
UNIT_FACTORS = {("uA", "nA"): 1e3}


TABLES = {
    "Bias per corner": [
        Figure("bias.ic_ma", "Q1 collector current", 2),
        Figure("bias.supply_power_mw", "Supply power", 2),
    ],
    "Small signal per corner": [
        Figure("sparam.s21_db", "S21 at 2.44 GHz", 2),
        Figure("sparam.s11_db", "S11, worst over the band", 1),
        Figure("sparam.k_min", "Rollet K, least from 0.1 to 10 GHz", 3),
        Figure("noise.nf_db", "Noise figure, worst over the band", 2),
    ],
    "Large signal per corner": [
        Figure("p1db.ip1db_dbm", "Input 1 dB point", 1),
        Figure("p1db.vc_peak_v", "Collector peak at the input 1 dB point", 2),
        Figure("p1db.pin_vc_limit_dbm",
               f"Largest input with the collector peak at or below {COLLECTOR_LIMIT_V:g} V", 1),
        Figure("iip3.iip3_dbm", "IIP3", 1),
    ],
    "Wake-up per corner": [
        Figure("wake.en_to_rdy_ns", "en rising to rdy rising", 1),
        Figure("wake.wake_time_ns", "PD falling to the tone within 0.5 dB for good", 1),
        Figure("wake.rdy_margin_ns", "rdy after the tone has settled", 1),
        Figure("wake.wake_surge", "Peak VCC current over its settled value", 3),
        Figure("wake.off_time_ns", "en falling to Q1 below 1% of its current", 1),
    ],
    "Off state per corner": [
        Figure("bias.off_current_ua", "Q1 and Q2 with PD high, IREF at 210 uA", 3, "nA"),
        Figure("bias.off_iref_ua", "IREF pin with PD high, mirror asked for 210 uA", 3, "nA"),
        Figure("bias.off_iref_pre_ua", "IREF pin with PD and PRE high", 3, "nA"),
        Figure("bias.off_vcc_ua", "VCC pin with PD high", 3, "nA"),
        Figure("wake.stopped_iref_ua", "IREF pin after en falls and clk stops", 3, "nA"),
        Figure("wake.stopped_vcc_ua", "VCC pin after en falls and clk stops", 3, "nA"),
    ],
    "Model error per corner": [
        Figure("model.p1db_error_db",
               "Model output error at the transistors' input 1 dB point", 2),
    ],
}

TABLE_NOTES = {
    "Model error per corner": "The model's output power in Icarus against that of {view}, "
                              "at the transistors' input 1 dB point.",
}

# Parameters of model/cahow_lna.sv that the model bench fits at each corner
MODEL_PARAMETERS_FILE = "model_parameters.txt"
MODEL_PARAMETERS = [
    ("GAIN_DB", "Gain at 2.44 GHz", "dB", 3),
    ("PHASE_DEG", "Phase of S21 at 2.44 GHz", "degree", 2),
    ("NF_DB", "Noise figure at 2.44 GHz", "dB", 3),
    ("C3", "Cubic coefficient", "1/V2", 2),
    ("WAKE_NS", "PD falling to the output within 0.5 dB", "ns", 1),
]


class DatasheetError(Exception):
    """A datasheet input is missing or cannot be read."""


def log(message):
    print(f"make_plots: {message}", flush=True)


# provenance

def git_commit():
    """Short commit of the project, with +changes when the tree differs from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot read the git commit: {error}") from None
    return head + ("+changes" if status.strip() else "")


def view_of(netlists, config):
    """Words for the netlists that values.csv names, as the configuration draws them."""
    if netlists != {"configured"}:
        raise DatasheetError(
            f"the runs used the netlists {sorted(netlists)}; the datasheet takes the configured "
            "netlists of signoff sim, without --schematic")
    if "layout" not in config.get("library", {}):
        return "the schematic (no layout is configured)"
    return "the extracted core"


# configuration

def read_config(path, seen=()):
    """Read a configuration with its included files, whose lists add up."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    if path.resolve() in seen:
        raise DatasheetError(f"{path}: included twice")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        # Included paths are relative to the project's root, as in signoff.
        other = read_config(ROOT / name, (*seen, path.resolve()))
        for key, value in other.items():
            if isinstance(value, list) and isinstance(config.get(key, []), list):
                config[key] = config.get(key, []) + value
            elif isinstance(value, dict) and isinstance(config.get(key, {}), dict):
                config[key] = {**value, **config.get(key, {})}
            else:
                config.setdefault(key, value)
    return config


# values.csv

def read_values(runs, bench):
    """Rows of RUNS/BENCH/spec/values.csv as dicts."""
    path = runs / bench / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run the {bench} bench into {runs / bench}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        expected = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not expected <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: expected the columns {sorted(expected)}, "
                                 f"got {reader.fieldnames}")
        rows = list(reader)
    for number, row in enumerate(rows, start=2):
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{row['value']}' is not a number") from None
        if not math.isfinite(row["value"]):
            raise DatasheetError(f"{path}:{number}: value is not finite")
    return path, rows


def plain_rows(config, figure):
    """The configuration's rows on figure at plain corners (no `at`, no samples)."""
    return [spec for spec in config.get("spec", [])
            if spec.get("figure") == figure and "at" not in spec and "samples" not in spec]


def collect_figure(config, values, corners, chosen):
    """Value and unit of a table figure at each run corner, from the bench's values.csv.

    signoff sim --corner runs every row at the corners it is given, so each figure must be
    there at every corner of the runs.
    """
    figure = chosen.figure
    bench = figure.split(".")[0]
    path, rows = values[bench]
    specs = plain_rows(config, figure)
    if not specs:
        raise DatasheetError(
            f"no row of the configuration judges {figure} at a plain corner, so {path} cannot "
            "hold it")
    names = {spec["name"] for spec in specs}

    found, units = {}, set()
    for row in rows:
        corner = row["where"]
        if row["row"] not in names or corner not in corners:
            continue
        previous = found.setdefault(corner, row["value"])
        if not math.isclose(previous, row["value"], rel_tol=1e-9, abs_tol=1e-12):
            raise DatasheetError(
                f"{path}: rows {sorted(names)} give {figure} as {previous} and {row['value']} "
                f"at {row['where']}")
        units.add(row["unit"])
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DatasheetError(f"{path}: no value of {figure} (rows {sorted(names)}) at "
                             f"{', '.join(missing)}")
    if len(units) > 1:
        raise DatasheetError(f"{path}: {figure} comes in the units {sorted(units)}")
    return found, (units.pop() if units else "")


def run_corners(config, values):
    """Corners of the runs, taken over every bench, in the configuration's order."""
    known = [corner["name"] for corner in config.get("corner", [])]
    seen = set()
    for path, rows in values.values():
        here = {row["where"] for row in rows if row["where"] in known}
        if not here:
            raise DatasheetError(f"{path}: no row at a plain corner of the configuration")
        seen |= here
    return [corner for corner in known if corner in seen]


# bench files

def run_folder(runs, bench, corner):
    folder = runs / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    return folder


def read_columns(path, names):
    """Read a whitespace table whose first line names its columns; return the named columns."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no data")
    header = lines[0].lstrip("#").split()
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)} in {header}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise DatasheetError(f"{path}:{number}: expected {len(header)} finite numbers")
        rows.append(row)
    data = np.array(rows)
    return [data[:, header.index(name)] for name in names]


def load_sparameters(runs, corners):
    curves = {}
    for corner in corners:
        path = run_folder(runs, "sparam", corner) / SPARAM_FILE
        try:
            data = read_twoport(path)
        except MeasurementError as error:
            raise DatasheetError(str(error)) from None
        if data.frequency[0] > SPAN_HZ[0] * (1 + 1e-6) or data.frequency[-1] < SPAN_HZ[1] * (1 - 1e-6):
            raise DatasheetError(f"{path}: covers {data.frequency[0]:g} to "
                                 f"{data.frequency[-1]:g} Hz, not 0.1 to 10 GHz")
        curves[corner] = data
    return curves


def load_nf(runs, corners):
    curves = {}
    for corner in corners:
        path = run_folder(runs, "noise", corner) / NF_FILE
        frequency, nf = read_columns(path, ("frequency", "nf"))
        if frequency[0] > BAND_HZ[0] * (1 + 1e-6) or frequency[-1] < BAND_HZ[1] * (1 - 1e-6):
            raise DatasheetError(f"{path}: does not cover 2.400 to 2.4835 GHz")
        curves[corner] = (frequency, nf)
    return curves


def load_levels(runs, corners):
    curves = {}
    for corner in corners:
        folder = run_folder(runs, "p1db", corner)
        try:
            pin, pout, peak, _ = measure_levels(folder)
        except MeasurementError as error:
            raise DatasheetError(f"{folder}: {error}") from None
        order = np.argsort(pin)
        curves[corner] = (pin[order], pout[order], peak[order])
    return curves


def load_model(runs, corners):
    curves = {}
    for corner in corners:
        path = runs / "model" / "spec" / "model" / corner / MODEL_FILE
        if not path.is_file():
            raise DatasheetError(
                f"{path}: no such file, so the model curve cannot be drawn; run the model bench "
                "into the run folder, or pass --without-model to leave the curve out")
        pin, pout = read_columns(path, (MODEL_COLUMNS[0], MODEL_COLUMNS[2]))
        order = np.argsort(pin)
        curves[corner] = (pin[order], pout[order])
    return curves


def load_model_parameters(runs, corners):
    """The model's fitted parameters at each corner, from the model bench's run folders."""
    names = [name for name, _, _, _ in MODEL_PARAMETERS]
    parameters = {}
    for corner in corners:
        path = runs / "model" / "spec" / "model" / corner / MODEL_PARAMETERS_FILE
        columns = read_columns(path, names)
        if any(len(column) != 1 for column in columns):
            raise DatasheetError(f"{path}: expected one row of parameters")
        parameters[corner] = {name: float(column[0]) for name, column in zip(names, columns)}
    return parameters


def slowest_wake(config, values, corners):
    """The corner with the longest wake-up time."""
    times, _ = collect_figure(config, values, corners, Figure("wake.wake_time_ns", "", 1))
    return max(corners, key=lambda corner: times[corner])


def load_wake(runs, corner):
    """Logic levels and the RFOUT envelope of the wake bench at one corner."""
    path = run_folder(runs, "wake", corner) / WAKE_FILE
    time, output, enable, power_down, precharge, ready = read_columns(path, WAKE_COLUMNS)
    try:
        starts, amplitude = sliding_amplitude(time, output, WAKE_FREQUENCY_HZ, time[0], time[-1],
                                              WAKE_WINDOW_PERIODS)
    except MeasurementError as error:
        raise DatasheetError(f"{path}: {error}") from None
    centres = starts + WAKE_WINDOW_PERIODS / WAKE_FREQUENCY_HZ / 2
    logic = {"en": enable, "pd": power_down, "pre": precharge, "rdy": ready}
    return time, logic, (centres, amplitude)


# plots

def new_figure(rows=1, columns=1):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, squeeze=False)
    return figure, axes


def save(figure, path, provenance, source):
    """Write a PNG with the provenance as a footer and as text metadata."""
    figure.text(0.005, 0.005, f"{provenance['footer']}; {source}", fontsize=5.5, color="0.35",
                ha="left", va="bottom")
    figure.savefig(path, dpi=DPI, metadata={
        "Title": path.stem,
        "Software": SCRIPT,
        "Source": provenance["runs"],
        "Comment": f"generated by {SCRIPT} from {provenance['runs']} at commit "
                   f"{provenance['commit']}; {source}",
    }, pil_kwargs={"optimize": True})
    plt.close(figure)
    log(f"wrote {path} ({path.stat().st_size} bytes)")


def plot_sparameters(curves, path, provenance):
    figure, axes = new_figure(2, 2)
    panels = (("|S11|", 0, 0), ("|S21|", 1, 0), ("|S12|", 0, 1), ("|S22|", 1, 1))
    for (label, row, column), axis in zip(panels, axes.flat):
        for corner, data in curves.items():
            keep = (data.frequency >= SPAN_HZ[0] * (1 - 1e-6)) & (data.frequency <= SPAN_HZ[1] * (1 + 1e-6))
            magnitude = np.abs(data.s[keep, row, column])
            axis.semilogx(data.frequency[keep] / 1e9, 20 * np.log10(np.maximum(magnitude, 1e-12)),
                          color=COLOURS.get(corner), linewidth=1, label=corner)
        axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.85", linewidth=0)
        axis.set_title(f"{label} (dB)", fontsize=8)
        axis.set_xlim(SPAN_HZ[0] / 1e9, SPAN_HZ[1] / 1e9)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel("Frequency (GHz)", fontsize=7)
    axes[0, 0].legend(fontsize=6, loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, provenance, f"figures from {provenance['view']}")


def plot_nf(curves, path, provenance):
    figure, axes = new_figure()
    axis = axes[0, 0]
    for corner, (frequency, nf) in curves.items():
        axis.plot(frequency / 1e9, nf, color=COLOURS.get(corner), marker="o", markersize=2,
                  linewidth=1, label=corner)
    label_axis(axis, "Frequency (GHz)", "Noise figure (dB)")
    axis.set_xlim(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9)
    axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, provenance, f"figures from {provenance['view']}")


def plot_pout(curves, model, path, provenance):
    figure, axes = new_figure()
    axis = axes[0, 0]
    for corner, (pin, pout, _) in curves.items():
        axis.plot(pin, pout, color=COLOURS.get(corner), marker="o", markersize=3, linewidth=1,
                  label=f"{corner}, transistors")
        if model is not None:
            model_pin, model_pout = model[corner]
            axis.plot(model_pin, model_pout, color=COLOURS.get(corner), linestyle="--",
                      linewidth=1, label=f"{corner}, model")
    if model is None:
        axis.text(0.02, 0.97, "Model curve left out (--without-model)", transform=axis.transAxes,
                  fontsize=8, va="top", color="#d62728")
        source = f"transistors from {provenance['view']}; the model curve is left out"
    else:
        source = f"transistors from {provenance['view']}, dashed curves from the model"
    label_axis(axis, "Available input power (dBm)", "Output power (dBm)")
    axis.legend(fontsize=6, loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, provenance, source)


def label_axis(axis, xlabel, ylabel):
    """Label one plot's axes and draw its grid in the datasheet's type sizes."""
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)


def plot_collector(curves, path, provenance):
    figure, axes = new_figure()
    axis = axes[0, 0]
    for corner, (pin, _, peak) in curves.items():
        axis.plot(pin, peak, color=COLOURS.get(corner), marker="o", markersize=3, linewidth=1,
                  label=corner)
    axis.axhline(COLLECTOR_LIMIT_V, color="black", linestyle=":", linewidth=1,
                 label=f"{COLLECTOR_LIMIT_V:g} V")
    label_axis(axis, "Available input power (dBm)", "Collector peak (V)")
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, provenance, f"figures from {provenance['view']}")


def plot_wake(corner, wake, path, provenance):
    """Logic levels and the RFOUT envelope through a wake and a power-down."""
    time, logic, (centres, amplitude) = wake
    figure, axes = plt.subplots(len(logic) + 1, 1, figsize=(SIZE_IN[0], SIZE_IN[1] * 1.25),
                                dpi=DPI, sharex=True,
                                gridspec_kw={"height_ratios": [1] * len(logic) + [3]})
    for axis, (name, level) in zip(axes, logic.items()):
        axis.plot(time * 1e9, level, color="black", linewidth=0.8)
        axis.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_yticks([])
        axis.grid(True, axis="x", linewidth=0.3)
    envelope = axes[-1]
    envelope.plot(centres * 1e9, amplitude * 1e3, color=COLOURS.get(corner), linewidth=1)
    label_axis(envelope, "Time (ns)", "RFOUT amplitude (mV)")
    axes[0].set_title(f"Wake-up and power-down at {corner}, -40 dBm at 2.44 GHz, clk 32 MHz",
                      fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, provenance, f"figures from {provenance['view']}, wake bench at {corner}")


# tables

def format_value(value, decimals):
    # print a value that rounds to zero without a minus sign
    if round(value, decimals) == 0:
        value = 0.0
    return f"{value:.{decimals}f}"


def shown(figure, found, unit):
    """The figure's values and unit as the table shows them."""
    if not figure.shown_in or figure.shown_in == unit:
        return found, unit
    if (unit, figure.shown_in) not in UNIT_FACTORS:
        raise DatasheetError(f"{figure.figure}: no factor from {unit or 'no unit'} to {figure.shown_in}")
    factor = UNIT_FACTORS[(unit, figure.shown_in)]
    return {corner: value * factor for corner, value in found.items()}, figure.shown_in


def write_tables(path, config, values, corners, provenance, left_out, parameters):
    lines = [
        f".. Generated by {SCRIPT} from {provenance['runs']} at commit {provenance['commit']}.",
        "   Rerun make datasheet to change it.",
        "",
        f"These tables are generated by ``{SCRIPT}`` from the runs in ``{provenance['runs']}`` "
        f"at commit {provenance['commit']}. The figures come from {provenance['view']}, "
        "one value a corner, except where a table says that they come from the model.",
        "",
    ]
    if left_out:
        lines += [f"Left out of this run (--without-figure, --without-model): {', '.join(sorted(left_out))}.", ""]

    # The datasheet includes these tables below its own "-" sections
    for title, figures in TABLES.items():
        chosen = [figure for figure in figures if figure.figure not in left_out]
        if not chosen:
            continue
        lines += [title, "~" * len(title), ""]
        if title in TABLE_NOTES:
            lines += [TABLE_NOTES[title].format(view=provenance["view"]), ""]
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Unit"]
        lines += [f"     - {corner}" for corner in corners]
        for figure in chosen:
            found, unit = shown(figure, *collect_figure(config, values, corners, figure))
            lines += [f"   * - {figure.label}", f"     - {unit}".rstrip()]
            lines += [f"     - {format_value(found[corner], figure.decimals)}" for corner in corners]
        lines.append("")

    if parameters is None:
        lines += ["The model's parameters are left out of this run by --without-model.", ""]
    else:
        title = "Model parameters per corner"
        lines += [title, "~" * len(title), "",
                  "These are model figures, the parameters of model/cahow_lna.sv as the "
                  f"model bench fits them to {provenance['view']} at each corner.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Parameter", "     - Meaning", "     - Unit"]
        lines += [f"     - {corner}" for corner in corners]
        for name, meaning, unit, decimals in MODEL_PARAMETERS:
            lines += [f"   * - {name}", f"     - {meaning}", f"     - {unit}"]
            lines += [f"     - {format_value(parameters[corner][name], decimals)}"
                      for corner in corners]
        lines.append("")
    path.write_text("\n".join(lines))
    log(f"wrote {path}")


# main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots and tables from runs.")
    parser.add_argument("runs", type=Path, help="folder of the runs, one subfolder a bench")
    parser.add_argument("--config", type=Path, default=Path("signoff/cahow.toml"))
    parser.add_argument("--doc", type=Path, default=Path("doc"),
                        help="writes DOC/plots/*.png and DOC/datasheet_tables.rst")
    parser.add_argument("--without-model", action="store_true",
                        help="leave the model curve, parameters and error out, and say so on the plot "
                             "and in the tables")
    parser.add_argument("--without-figure", action="append", default=[], metavar="BENCH.NAME",
                        help="leave a table figure out, and say so in the tables")
    args = parser.parse_args(argv)

    known = {figure.figure for figures in TABLES.values() for figure in figures}
    unknown = sorted(set(args.without_figure) - known)
    if unknown:
        raise DatasheetError(f"--without-figure {', '.join(unknown)}: not a table figure")
    config = read_config(args.config)
    left_out = set(args.without_figure)
    if args.without_model:
        left_out |= {figure.figure for figure in TABLES["Model error per corner"]}

    # Read and check every input before anything is written.
    log(f"reading the runs in {args.runs}")
    benches = [bench for bench in BENCHES if not (bench == "model" and args.without_model)]
    values = {bench: read_values(args.runs, bench) for bench in benches}
    corners = run_corners(config, values)
    log(f"corners {', '.join(corners)}")
    view = view_of({row["netlist"] for bench in benches if bench != "model"
                    for row in values[bench][1]}, config)
    for figures in TABLES.values():
        for figure in figures:
            if figure.figure not in left_out:
                collect_figure(config, values, corners, figure)
    sparameters = load_sparameters(args.runs, corners)
    nf = load_nf(args.runs, corners)
    levels = load_levels(args.runs, corners)
    model = None if args.without_model else load_model(args.runs, corners)
    parameters = None if args.without_model else load_model_parameters(args.runs, corners)
    slowest = slowest_wake(config, values, corners)
    wake = load_wake(args.runs, slowest)

    commit = git_commit()
    provenance = {
        "runs": str(args.runs),
        "commit": commit,
        "view": view,
        "footer": f"generated by {SCRIPT} from {args.runs} at {commit}",
    }

    # Write the plots, then the tables.
    plots = args.doc / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    plot_sparameters(sparameters, plots / "sparameters.png", provenance)
    plot_nf(nf, plots / "nf_band.png", provenance)
    plot_pout(levels, model, plots / "pout_pin.png", provenance)
    plot_collector(levels, plots / "collector_peak.png", provenance)
    plot_wake(slowest, wake, plots / "wake.png", provenance)
    write_tables(args.doc / "datasheet_tables.rst", config, values, corners, provenance,
                 left_out, parameters)


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"make_plots: error: {error}", file=sys.stderr)
        sys.exit(1)
