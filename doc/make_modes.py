"""Bias-code mode tables and plot."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "doc/make_modes.py"
CODES = tuple(range(8))
DEFAULT_CODE = 4
BENCHES = ("sparam", "noise", "bias", "p1db", "iip3")
MODEL_BENCH = "model"
DEFAULT_CONFIG = "benches/modes.toml"
TYPICAL = "tt"
RECORD_KEYS = ("commit", "date", "config", "schematic")
COLOURS = {"tt": "#1f77b4", "slow_hot": "#d62728", "fast_cold": "#2ca02c", "slow_cold": "#9467bd"}
SIZE_IN = (7.2, 4.4)
DPI = 100

# The model bench fits its gain to the same S21 at 2.44 GHz as the sparam bench, so a fit
# that differs by more than this was made at another code.
MODEL_GAIN_TOLERANCE_DB = 0.02

ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<status>not measured|met|missed|measured)"
                      r"(?: on [^:]*)?: (?P<detail>.*)$")
RUN_LINE = re.compile(r"^(?P<bench>\w+) (?P<place>\w+(?: \w+=\S+)+): (?P<figures>.*)$")
DETAIL = re.compile(r"^(?P<value>.*?) \((?P<limit>[^)]*)\) at (?P<where>[^;]*)")
MODEL_FOLDER = re.compile(r"^(?P<corner>\w+?)_code_(?P<code>[-+0-9.eE]+)$")


@dataclass(frozen=True)
class Figure:
    figure: str
    label: str
    unit: str
    decimals: int
    typical_only: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def name(self):
        return self.figure.split(".")[1]


FIGURES = (
    Figure("bias.supply_power_mw", "Supply power", "mW", 2),
    Figure("bias.ic_ma", "I(Q1)", "mA", 3),
    Figure("sparam.s21_db", "S21", "dB", 2),
    Figure("noise.nf_db", "NF", "dB", 2),
    Figure("p1db.ip1db_dbm", "Input P1dB", "dBm", 1),
    Figure("iip3.iip3_dbm", "IIP3", "dBm", 1, typical_only=True),
)

# Parameters of model/cahow_lna.sv that the model bench writes to model_parameters.txt
MODEL_PARAMETERS_FILE = "model_parameters.txt"
MODEL_PARAMETERS = (
    ("GAIN_DB", "Gain", "dB", 2),
    ("NF_DB", "NF", "dB", 2),
    ("C3", "C3", "1/V2", 2),
)

# Benches that make modes leaves out, and why
LEFT_OUT = {
    "function": "make modes leaves out the function bench (the whole circuit's power-up), "
                "which the mode tables do not use",
}


class ModesError(Exception):
    """A run of make modes is missing, failed or cannot be read."""


def log(message):
    print(f"make_modes: {message}", flush=True)


@dataclass
class Row:
    name: str
    figure: str
    locked: bool
    stretch: bool
    samples: bool
    corners: tuple

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Config:
    corners: tuple
    benches: tuple
    rows: dict
    layout: bool


@dataclass
class Verdict:
    status: str
    detail: str


@dataclass
class Run:
    """One call of signoff sim: its printed figures and verdicts, and its values.csv."""
    name: str
    status: int
    figures: dict
    verdicts: dict
    places: dict
    netlists: set


# run record

def read_record(runs):
    path = runs / "run.txt"
    if not path.is_file():
        raise ModesError(f"{path}: no such file; make modes writes it when the run starts")
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, _, value = line.partition(" ")
        if key not in RECORD_KEYS or not value.strip() or key in record:
            raise ModesError(f"{path}:{number}: cannot read '{line}'")
        record[key] = value.strip()
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise ModesError(f"{path}: no {', '.join(missing)}")
    if record["schematic"] not in ("yes", "no"):
        raise ModesError(f"{path}: schematic is '{record['schematic']}', not yes or no")
    return record


def run_command(record):
    words = ["make modes"]
    if record["schematic"] == "yes":
        words.append("SCHEMATIC=1")
    if record["config"] != DEFAULT_CONFIG:
        words.append(f"MODES_CONFIG={record['config']}")
    return " ".join(words)


# configuration

def read_config(path):
    """Corners, benches and rows of a configuration and the files that it includes."""
    corners, benches, rows = [], [], {}
    layout = False

    def visit(file, seen):
        nonlocal layout
        if not file.is_file():
            raise ModesError(f"{file}: no such file")
        if file.resolve() in seen:
            raise ModesError(f"{file}: included twice")
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ModesError(f"{file}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            # Included paths are relative to the project's root, as in signoff.
            visit(ROOT / name, (*seen, file.resolve()))
        locked = file.name.endswith(".limits.toml")
        corners.extend(corner["name"] for corner in data.get("corner", []))
        benches.extend(bench["name"] for bench in data.get("bench", []))
        layout = layout or "layout" in data.get("library", {})
        for spec in data.get("spec", []):
            if spec["name"] in rows:
                raise ModesError(f"{file}: row {spec['name']} is defined twice")
            rows[spec["name"]] = Row(spec["name"], spec["figure"], locked,
                                     bool(spec.get("stretch", False)), "samples" in spec,
                                     tuple(spec.get("corners", ())))

    visit(ROOT / path, ())
    if not corners:
        raise ModesError(f"{path}: no corners")
    return Config(tuple(corners), tuple(benches), rows, layout)


# signoff output

def parse_place(text, where):
    """Corner, code and the other parameters of a place such as 'tt code=0.0 iref=190u'."""
    corner, *settings = text.split()
    code, others = None, []
    for setting in settings:
        name, _, value = setting.partition("=")
        if name == "code":
            code = parse_code(value, where)
        else:
            others.append(setting)
    return corner, code, tuple(sorted(others))


def parse_code(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModesError(f"{where}: code '{text}' is not a number") from None
    if not value.is_integer() or int(value) not in CODES:
        raise ModesError(f"{where}: code {text} is not one of {CODES[0]} to {CODES[-1]}")
    return int(value)


def parse_figures(text, where):
    figures = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        if not equals or not name.isidentifier():
            raise ModesError(f"{where}: cannot read '{text}'")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModesError(f"{where}: cannot read '{text}'") from None
    return figures


def parse_log(path, bench):
    """Figures of each run, the verdict of each row and the runs that printed no figures,
    as signoff sim prints them."""
    figures, verdicts, failures = {}, {}, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        where = f"{path}:{number}"
        if line.startswith("row "):
            match = ROW_LINE.match(line)
            if not match:
                raise ModesError(f"{where}: cannot read the verdict '{line}'")
            if match["row"] in verdicts:
                raise ModesError(f"{where}: a second verdict on row {match['row']}")
            verdicts[match["row"]] = Verdict(match["status"], match["detail"])
            continue
        match = RUN_LINE.match(line)
        if match and match["bench"] == bench:
            place = parse_place(match["place"], where)
            if place in figures:
                raise ModesError(f"{where}: a second run at {match['place']}")
            try:
                figures[place] = parse_figures(match["figures"], where)
            except ModesError as error:
                failures.append(str(error))
    return figures, verdicts, failures


def read_values(path, code=None):
    """Places and netlists of each row in a values.csv of signoff."""
    if not path.is_file():
        raise ModesError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        expected = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not expected <= set(reader.fieldnames):
            raise ModesError(f"{path}: expected the columns {sorted(expected)}, "
                             f"got {reader.fieldnames}")
        places, netlists = {}, set()
        for number, line in enumerate(reader, start=2):
            corner, line_code, _ = parse_place(line["where"], f"{path}:{number}")
            if code is not None and line_code != code:
                raise ModesError(f"{path}:{number}: at code {line_code}, in the run of code {code}")
            places.setdefault(line["row"], set()).add((corner, line_code))
            netlists.add(line["netlist"])
    return places, netlists


def read_run(folder, bench, code=None):
    """A signoff sim run into folder, with its output in folder.log and status in folder.status."""
    name = f"{bench} at code {code}" if code is not None else bench
    log_path = folder.with_name(folder.name + ".log")
    status_path = folder.with_name(folder.name + ".status")
    for path in (log_path, status_path):
        if not path.is_file():
            raise ModesError(f"{path}: no such file; the {name} run is missing")
    try:
        status = int(status_path.read_text().strip())
    except ValueError:
        raise ModesError(f"{status_path}: not an exit status") from None

    # Check the status and verdicts first, because a failed run prints no figures.
    if status not in (0, 1):
        raise ModesError(f"{name}: signoff sim exited with {status}, see {log_path}")
    figures, verdicts, failures = parse_log(log_path, bench)
    unmeasured = sorted(row for row, verdict in verdicts.items() if verdict.status == "not measured")
    if unmeasured:
        raise ModesError(f"{name}: rows not measured ({', '.join(unmeasured)}), see {log_path}")
    if failures:
        raise ModesError(f"{name}: a run printed no figures, {failures[0]}")
    if not verdicts:
        raise ModesError(f"{name}: no row verdict in {log_path}")
    missed = [row for row, verdict in verdicts.items() if verdict.status == "missed"]
    if status == 1 and not missed:
        raise ModesError(f"{name}: signoff sim exited with 1 and missed no row, see {log_path}")
    places, netlists = read_values(folder / "spec" / "values.csv", code)
    for place in figures:
        if code is not None and place[1] != code:
            raise ModesError(f"{name}: {log_path} has a run at code {place[1]}")
    return Run(name, status, figures, verdicts, places, netlists)


def check_status(run, config):
    """A clean exit must come with no missed row that gates."""
    gating = [row for row, verdict in run.verdicts.items()
              if verdict.status == "missed" and row in config.rows and not config.rows[row].stretch]
    if run.status == 0 and gating:
        raise ModesError(f"{run.name}: signoff sim exited with 0 and missed {', '.join(gating)}")


def figure_at(run, figure, corner, code):
    """A figure of the run at a corner and code, with every other parameter nominal."""
    place = (corner, code, ())
    if place not in run.figures:
        raise ModesError(f"{run.name}: no run at {corner} code={code} with nominal parameters")
    value = run.figures[place].get(figure.name)
    if value is None:
        raise ModesError(f"{run.name}: no {figure.name} at {corner}")
    if not math.isfinite(value):
        raise ModesError(f"{run.name}: {figure.name} at {corner} is {value}")
    return value


# model runs

def read_columns(path, names):
    """One row of named columns under a '# NAME ...' header."""
    if not path.is_file():
        raise ModesError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise ModesError(f"{path}: expected a header and one row")
    header = lines[0].lstrip("#").split()
    try:
        values = [float(word) for word in lines[1].split()]
    except ValueError:
        raise ModesError(f"{path}: not a number in '{lines[1]}'") from None
    if len(values) != len(header) or not all(math.isfinite(value) for value in values):
        raise ModesError(f"{path}: expected {len(header)} finite numbers")
    missing = [name for name in names if name not in header]
    if missing:
        raise ModesError(f"{path}: no column {', '.join(missing)}")
    return {name: values[header.index(name)] for name in names}


def read_model(runs, config):
    """The model sweep over every code at tt: its run and the fitted parameters of each code."""
    folder = runs / MODEL_BENCH
    run = read_run(folder, MODEL_BENCH)
    check_status(run, config)
    parameters = {}
    spec = folder / "spec" / MODEL_BENCH
    for child in sorted(spec.iterdir()) if spec.is_dir() else ():
        match = MODEL_FOLDER.match(child.name)
        if not match or match["corner"] != TYPICAL:
            raise ModesError(f"{child}: not a run of the model at {TYPICAL}")
        code = parse_code(match["code"], str(child))
        names = [name for name, _, _, _ in MODEL_PARAMETERS]
        parameters[code] = read_columns(child / MODEL_PARAMETERS_FILE, names)
    missing = [str(code) for code in CODES if code not in parameters]
    if missing:
        raise ModesError(f"{spec}: no model run at code {', '.join(missing)}")
    return run, parameters


def check_model_gain(parameters, s21):
    for code in CODES:
        error = parameters[code]["GAIN_DB"] - s21[code]
        if abs(error) > MODEL_GAIN_TOLERANCE_DB:
            raise ModesError(
                f"the model run at code {code} fitted a gain of {parameters[code]['GAIN_DB']:.3f} dB, "
                f"and the sparam bench gives S21 {s21[code]:.3f} dB at {TYPICAL}; the model runs do "
                "not follow the code (pass --without-model to leave them out)")


# verdicts

def locked_verdicts(runs_by_code, config):
    """The verdicts on locked rows at each code, taken over the benches run at that code."""
    verdicts = {}
    for code in CODES:
        verdicts[code] = {}
        for run in runs_by_code[code].values():
            for row, verdict in run.verdicts.items():
                if row in config.rows and config.rows[row].locked:
                    verdicts[code][row] = verdict
    first = set(verdicts[CODES[0]])
    for code in CODES[1:]:
        if set(verdicts[code]) != first:
            differ = sorted(first ^ set(verdicts[code]))
            raise ModesError(f"codes {CODES[0]} and {code} judged different locked rows: "
                             f"{', '.join(differ)}")
    return verdicts


def judged_corners(runs_by_code, row):
    """Corners at which signoff judged the row, the same at every code."""
    found = None
    for code in CODES:
        corners = set()
        for run in runs_by_code[code].values():
            corners |= {corner for corner, _ in run.places.get(row, ())}
        if found is not None and corners != found:
            raise ModesError(f"row {row} was judged at other corners at code {code}")
        found = corners
    return found


def not_judged_reason(row, config, without_model):
    if row.samples:
        return "mismatch samples, which the run leaves out (--samples 0)"
    if row.bench not in config.benches:
        return f"a figure of the drawn {row.bench}, which no bench prints"
    if row.bench == MODEL_BENCH and without_model:
        return "the model runs are left out of this page (--without-model)"
    if row.bench in LEFT_OUT:
        return LEFT_OUT[row.bench]
    return f"the {row.bench} bench is not part of make modes"


def short_detail(row, verdict):
    """A missed row as 'row, value at where', from signoff's own words."""
    match = DETAIL.match(verdict.detail)
    if not match:
        return f"{row}: {verdict.detail}"
    where = " ".join(word for word in match["where"].split() if not word.startswith("code="))
    return f"{row}, {match['value']} at {where}"


# provenance

def view_of(netlists, record, config):
    if netlists == {"schematic"}:
        view = "the schematic with estimated wire loads"
    elif netlists == {"configured"}:
        view = "the extracted core" if config.layout else "the schematic (no layout is configured)"
    else:
        raise ModesError(f"the runs used the netlists {sorted(netlists)}, expected one kind")
    if (netlists == {"schematic"}) != (record["schematic"] == "yes"):
        raise ModesError(f"run.txt says schematic {record['schematic']}, and the runs used "
                         f"{sorted(netlists)}")
    return view


# tables

def format_value(value, decimals):
    # print a value that rounds to zero without a minus sign
    if round(value, decimals) == 0:
        value = 0.0
    return f"{value:.{decimals}f}"


def code_label(code):
    return f"{code} (default)" if code == DEFAULT_CODE else str(code)


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines + [""]


def heading(title, mark):
    return [title, mark * len(title), ""]


def write_page(path, provenance, corners, values, model, mode):
    lines = [
        f".. Generated by {SCRIPT} from the run of {provenance['command']} in "
        f"{provenance['runs']}, at commit {provenance['commit']} on {provenance['date']}, on "
        f"{provenance['view']}.",
        f"   Rerun {provenance['command']} to change it.",
        "",
        *heading("Bias-code modes", "="),
        "The bias code T2 to T0 sets Q1's current in seven steps, from code 0, the lowest, "
        f"through the default code {DEFAULT_CODE} to code 7. Gain, noise, compression and "
        "supply power follow the bias. Low codes serve as a low-power receive mode for a "
        "strong link. The codes above the default raise the gain by about 0.05 dB a code and "
        "IIP3 by under 1 dB in all, while the input 1 dB point falls a little, because the "
        "collector's swing into the tank sets the compression. They serve to trim out a low "
        "IREF.",
        "",
        f"This page and ``doc/plots/modes.png`` are generated by ``{SCRIPT}`` from the run of "
        f"``{provenance['command']}`` in ``{provenance['runs']}``, started at commit "
        f"{provenance['commit']} on {provenance['date']}. Every figure comes from "
        f"{provenance['view']}, except in the model table. You regenerate the page with "
        "``make modes``. The eight codes run side by side, ``MODES_JOBS`` sets the ngspice runs "
        "at once within each code (1 by default), and ``SCHEMATIC=1`` runs the schematics in "
        "place of the extracted core.",
        "",
        *heading("Figures per code", "-"),
        "Each figure is from the run at the code with the benches' nominal IREF, supply "
        "network and inductor DC resistance. Supply power includes the IREF feed. S21 is at "
        "2.44 GHz, and NF is the worst over 2.400 to 2.4835 GHz. IIP3 is run at tt only.",
        "",
    ]
    for corner in corners:
        shown = [figure for figure in FIGURES if corner == TYPICAL or not figure.typical_only]
        header = ["Code", *[f"{figure.label} ({figure.unit})" for figure in shown]]
        rows = [[code_label(code), *[format_value(values[figure.figure][corner][code], figure.decimals)
                                     for figure in shown]] for code in CODES]
        lines += list_table(f"Figures at {corner}", header, rows)

    if model is None:
        lines += ["The model's fits are left out of this page (--without-model).", ""]
    else:
        lines += [f"The model table holds model figures, the parameters of model/cahow_lna.sv "
                  f"as the model bench fits them to {provenance['view']} at {TYPICAL}.", ""]
        header = ["Code", *[f"{label} ({unit})" for _, label, unit, _ in MODEL_PARAMETERS]]
        rows = [[code_label(code), *[format_value(model["parameters"][code][name], decimals)
                                     for name, _, _, decimals in MODEL_PARAMETERS]]
                for code in CODES]
        lines += list_table(f"Model parameters at {TYPICAL}", header, rows)

    lines += [
        ".. figure:: plots/modes.png",
        "",
        f"   Supply power, I(Q1), S21, NF, input P1dB and IIP3 against the code, from "
        f"{provenance['view']} (``{provenance['command']}`` at commit {provenance['commit']}).",
        "",
    ]

    lines += heading("Low-power mode", "-")
    lines += mode_paragraphs(mode, values, model)
    lines += list_table("Locked rows per code", mode["verdict_header"], mode["verdict_rows"])

    lines += heading("Rows judged", "-")
    lines += [
        "Every verdict is signoff's own, printed by ``signoff sim`` for the code. Each row is "
        "judged at the corners that it names in the configuration. Stretch rows are printed "
        "and decide nothing.",
        "",
    ]
    lines += list_table("Locked rows judged", ["Row", "Figure", "Corners", "Codes", "Role"],
                        mode["judged_rows"])
    lines += list_table("Locked rows not judged", ["Row", "Reason"], mode["unjudged_rows"])
    path.write_text("\n".join(lines))
    log(f"wrote {path}")


def mode_paragraphs(mode, values, model):
    power = values["bias.supply_power_mw"][TYPICAL]
    lines = []
    low = mode["code"]
    if low is None:
        lines += ["No code holds every locked row that the per-code runs judge. The table "
                  "below gives the rows that each code misses.", ""]
    else:
        lines += [f"The low-power mode is code {low}, the lowest code at which every locked row "
                  "that the per-code runs judge holds at each corner that it names. Its supply "
                  f"power at tt is {power[low]:.2f} mW, against {power[DEFAULT_CODE]:.2f} mW at "
                  f"the default code {DEFAULT_CODE}.", ""]
    if model is not None:
        verdict = model["verdict"]
        if verdict.status == "met":
            lines += ["The model row model_p1db is judged once over the model's sweep of every "
                      "code at tt, and it holds there at every code.", ""]
        else:
            lines += ["The model row model_p1db is judged once over the model's sweep of every "
                      f"code at tt, and it is {verdict.status} "
                      f"({short_detail('model_p1db', verdict)}). One verdict covers every code, "
                      "so the row is not part of the choice of the mode.", ""]
    lines += ["Rows of the project's own (the IREF, supply-network and DC-resistance sweeps "
              "among them) are listed where they are missed, and do not decide the mode.", ""]
    return lines


# plot

def plot_modes(path, provenance, corners, values, low):
    figure, axes = plt.subplots(2, 3, figsize=SIZE_IN, dpi=DPI, sharex=True)
    for axis, chosen in zip(axes.flat, FIGURES):
        shown = [TYPICAL] if chosen.typical_only else corners
        for corner in shown:
            series = values[chosen.figure][corner]
            axis.plot(CODES, [series[code] for code in CODES], color=COLOURS.get(corner),
                      marker="o", markersize=2.5, linewidth=1, label=corner)
        if low is not None:
            axis.axvline(low, color="0.4", linestyle=":", linewidth=0.8)
        axis.set_title(f"{chosen.label} ({chosen.unit})" +
                       (f", {TYPICAL}" if chosen.typical_only else ""), fontsize=8)
        axis.set_xticks(CODES)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel("Bias code", fontsize=7)
    axes[0, 0].legend(fontsize=6, loc="upper left")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    source = provenance["view"]
    if low is not None:
        source += f"; dotted line at the low-power mode, code {low}"
    figure.text(0.005, 0.005, f"{provenance['footer']}; {source}", fontsize=5.5, color="0.35",
                ha="left", va="bottom")
    figure.savefig(path, dpi=DPI, metadata={
        "Title": path.stem,
        "Software": SCRIPT,
        "Source": provenance["runs"],
        "Comment": f"{provenance['footer']}; {source}",
    }, pil_kwargs={"optimize": True})
    plt.close(figure)
    log(f"wrote {path} ({path.stat().st_size} bytes)")


# main

def collect(runs, record, config, without_model):
    """Read and check every run, then the figures, the verdicts and the mode."""
    runs_by_code = {}
    for code in CODES:
        runs_by_code[code] = {}
        for bench in BENCHES:
            run = read_run(runs / bench / f"code_{code}", bench, code)
            check_status(run, config)
            runs_by_code[code][bench] = run
    log(f"read {len(CODES) * len(BENCHES)} runs of {', '.join(BENCHES)}")

    # Gather the table figures at each corner and code.
    corners = config.corners
    values = {}
    for figure in FIGURES:
        shown = [TYPICAL] if figure.typical_only else corners
        values[figure.figure] = {
            corner: {code: figure_at(runs_by_code[code][figure.bench], figure, corner, code)
                     for code in CODES}
            for corner in shown}

    netlists = set()
    for code in CODES:
        for run in runs_by_code[code].values():
            netlists |= run.netlists

    model = None
    if not without_model:
        model_run, parameters = read_model(runs, config)
        check_model_gain(parameters, values["sparam.s21_db"][TYPICAL])
        netlists |= model_run.netlists
        if "model_p1db" not in model_run.verdicts:
            raise ModesError(f"{model_run.name}: no verdict on model_p1db")
        model = {"run": model_run, "parameters": parameters,
                 "verdict": model_run.verdicts["model_p1db"]}
        log("read the model runs")
    view = view_of(netlists, record, config)
    mode = choose_mode(runs_by_code, config, model, without_model, values)
    return corners, values, model, mode, view


def choose_mode(runs_by_code, config, model, without_model, values):
    verdicts = locked_verdicts(runs_by_code, config)
    gating = sorted(row for row in verdicts[CODES[0]] if not config.rows[row].stretch)
    held = {code: all(verdicts[code][row].status == "met" for row in gating) for code in CODES}
    low = next((code for code in CODES if held[code]), None)

    # Tabulate each code's missed rows, locked and the project's own.
    power = values["bias.supply_power_mw"][TYPICAL]
    verdict_rows = []
    for code in CODES:
        locked_missed = [short_detail(row, verdicts[code][row]) for row in gating
                         if verdicts[code][row].status != "met"]
        project_missed = sorted(
            short_detail(row, verdict)
            for run in runs_by_code[code].values() for row, verdict in run.verdicts.items()
            if verdict.status == "missed" and not (row in config.rows and config.rows[row].locked))
        verdict_rows.append([code_label(code), format_value(power[code], 2),
                             "held" if held[code] else "missed",
                             "; ".join(locked_missed) or "none",
                             "; ".join(project_missed) or "none"])
    header = ["Code", "Supply power at tt (mW)", "Locked rows", "Locked rows missed",
              "Project rows missed"]

    # List the locked rows judged, and why the others are not.
    judged, unjudged = [], []
    for row in sorted(verdicts[CODES[0]], key=list(config.rows).index):
        corners = judged_corners(runs_by_code, row)
        named = config.rows[row].corners or config.corners
        if set(named) != corners:
            raise ModesError(f"row {row} names {', '.join(named)}, and was judged at "
                             f"{', '.join(sorted(corners))}")
        role = "stretch, decides nothing" if config.rows[row].stretch else "decides the mode"
        judged.append([row, config.rows[row].figure, ", ".join(named), "0 to 7", role])
    if model is not None:
        corners = {corner for corner, _ in model["run"].places.get("model_p1db", ())}
        away = [corner for corner in config.corners if corner not in corners]
        judged.append(["model_p1db", config.rows["model_p1db"].figure,
                       ", ".join(corner for corner in config.corners if corner in corners),
                       "0 to 7, one verdict", "decides nothing"])
        if away:
            unjudged.append([f"model_p1db at {', '.join(away)}",
                             f"make modes fits the model at {TYPICAL} alone, where the model "
                             "takes the other codes' parameters"])
    seen = set(verdicts[CODES[0]]) | ({"model_p1db"} if model is not None else set())
    for row in config.rows.values():
        if not row.locked or row.name in seen:
            continue
        if row.bench in BENCHES and not row.samples:
            raise ModesError(f"row {row.name} of the {row.bench} bench has no verdict")
        unjudged.append([row.name, not_judged_reason(row, config, without_model)])
    return {"code": low, "verdict_header": header, "verdict_rows": verdict_rows,
            "judged_rows": judged, "unjudged_rows": unjudged}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bias-code mode tables and plot.")
    parser.add_argument("runs", type=Path, help="folder of make modes")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc",
                        help="writes DOC/modes.rst and DOC/plots/modes.png")
    parser.add_argument("--without-model", action="store_true",
                        help="leave the model runs out, and say so on the page")
    args = parser.parse_args(argv)

    # Read and check every input before anything is written.
    log(f"reading the runs in {args.runs}")
    record = read_record(args.runs)
    config = read_config(record["config"])
    if TYPICAL not in config.corners:
        raise ModesError(f"{record['config']}: no corner {TYPICAL}")
    corners, values, model, mode, view = collect(args.runs, record, config, args.without_model)
    provenance = {
        "runs": str(args.runs),
        "command": run_command(record),
        "commit": record["commit"],
        "date": record["date"],
        "view": view,
        "footer": f"generated by {SCRIPT} from {args.runs} ({run_command(record)}) at commit "
                  f"{record['commit']}, run {record['date']}",
    }
    log(f"low-power mode: {'none' if mode['code'] is None else 'code ' + str(mode['code'])}")

    # Write the plot, then the page.
    plots = args.doc / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    plot_modes(plots / "modes.png", provenance, corners, values, mode["code"])
    write_page(args.doc / "modes.rst", provenance, corners, values, model, mode)


if __name__ == "__main__":
    try:
        main()
    except ModesError as error:
        print(f"make_modes: error: {error}", file=sys.stderr)
        sys.exit(1)
