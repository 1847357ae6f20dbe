"""Bias-code modes page generator."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "make_modes.py"

spec = importlib.util.spec_from_file_location("make_modes", SCRIPT)
make_modes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_modes)

CODES = range(8)
CORNERS = ("tt", "slow_hot")

LIMITS = """
kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "slow_hot"

[[spec]]
name = "s21"
figure = "sparam.s21_db"
min = 11

[[spec]]
name = "s21_mismatch"
figure = "sparam.s21_db"
min = 11
samples = 20

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 3.5

[[spec]]
name = "nf_stretch"
figure = "noise.nf_db"
max = 2.8
stretch = true
corners = ["tt"]

[[spec]]
name = "ip1db"
figure = "p1db.ip1db_dbm"
min = -22

[[spec]]
name = "iip3"
figure = "iip3.iip3_dbm"
min = -12
stretch = true
corners = ["tt"]

[[spec]]
name = "supply_power"
figure = "bias.supply_power_mw"
max = 3.6
corners = ["tt"]

[[spec]]
name = "function"
figure = "function.gain_db"
min = 11

[[spec]]
name = "model_p1db"
figure = "model.p1db_error_db"
max = 0.5

[[spec]]
name = "core_area"
figure = "cahow_core.area_um2"
stretch = true
"""

CONFIG = """
include = "{limits}"

[library]
cells = ["cahow_core"]
schematic = "cells/{{cell}}.spice"
layout = "build/gds/{{cell}}.gds"

[[bench]]
name = "sparam"
deck = "benches/sparam.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "p1db"
deck = "benches/p1db.sp"

[[bench]]
name = "iip3"
deck = "benches/iip3.sp"

[[bench]]
name = "model"
command = "python3 -m measure.model_bench"
cell = "cahow_core"

[[spec]]
name = "ic"
figure = "bias.ic_ma"
stretch = true

[[spec]]
name = "s21_iref"
figure = "sparam.s21_db"
min = 11
at = {{iref = ["190u", "210u"]}}
"""

# rows of each bench: name, figure, unit, limit words, stretch, corners
ROWS = {
    "sparam": [("s21", "s21_db", "dB", "at least 11", CORNERS),
               ("s21_iref", "s21_db", "dB", "at least 11", CORNERS)],
    "noise": [("nf", "nf_db", "dB", "at most 3.5", CORNERS),
              ("nf_stretch", "nf_db", "dB", "at most 2.8", ("tt",))],
    "bias": [("supply_power", "supply_power_mw", "mW", "at most 3.6", ("tt",)),
             ("ic", "ic_ma", "mA", "no limit", CORNERS)],
    "p1db": [("ip1db", "ip1db_dbm", "dBm", "at least -22", CORNERS)],
    "iip3": [("iip3", "iip3_dbm", "dBm", "at least -12", ("tt",))],
}
BENCH_CORNERS = {"sparam": CORNERS, "noise": CORNERS, "bias": CORNERS, "p1db": CORNERS,
                 "iip3": ("tt",)}


def figures(code, corner):
    """Made-up figures that move with the code, a little worse at slow_hot."""
    hot = corner == "slow_hot"
    return {
        "s21_db": 13.0 + 0.1 * code - 0.5 * hot,
        "nf_db": 1.7 - 0.02 * code + 0.3 * hot,
        "supply_power_mw": 2.2 + 0.16 * code - 0.2 * hot,
        "ic_ma": 1.6 + 0.13 * code - 0.05 * hot,
        "ip1db_dbm": -9.0 - 0.1 * code,
        "iip3_dbm": -1.0 + 0.3 * code,
    }


def write_run(folder, bench, code, missed):
    """A run of signoff sim as make modes leaves it: folder/spec/values.csv, folder.log, folder.status."""
    lines, values = [], ["row,where,value,unit,netlist"]
    for corner in BENCH_CORNERS[bench]:
        printed = ", ".join(f"{name}={value:.5g}" for name, value in figures(code, corner).items())
        lines.append(f"{bench} {corner} code={code}.0: {printed}")
    if bench == "sparam":
        for iref in ("190u", "210u"):
            lines.append(f"{bench} tt code={code}.0 iref={iref}: s21_db=12.9")
    status = 0
    for row, figure, unit, limit, corners in ROWS[bench]:
        suffix = " iref=190u" if row == "s21_iref" else ""
        for corner in corners:
            value = figures(code, corner)[figure]
            values.append(f"{row},{corner} code={code}.0{suffix},{value:.6g},{unit},schematic")
        verdict = "measured" if limit == "no limit" else "missed" if row in missed else "met"
        if verdict == "missed":
            status = 1
        value = figures(code, corners[-1])[figure]
        lines.append(f"row {row}, {verdict} on the schematic: {value:.6g} {unit} ({limit}) at "
                     f"{corners[-1]} code={code}.0{suffix}")
    lines.append(f"Not a sign-off. Schematic of cahow_core; runs in {folder}/spec")
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    folder.with_name(folder.name + ".log").write_text("\n".join(lines) + "\n")
    folder.with_name(folder.name + ".status").write_text(f"{status}\n")


def write_model(runs, gains):
    folder = runs / "model"
    lines, values = [], ["row,where,value,unit,netlist"]
    for code in CODES:
        run = folder / "spec" / "model" / f"tt_code_{code}.0"
        run.mkdir(parents=True)
        (run / "model_parameters.txt").write_text(
            f"# GAIN_DB PHASE_DEG NF_DB C3\n{gains[code]:.6g} 100.7 1.58 12.1\n")
        lines.append(f"model tt code={code}.0: gain_db={gains[code]:.5g}, p1db_error_db=0.28")
        values.append(f"model_p1db,tt code={code}.0,0.28,dB,schematic")
    lines.append("row model_p1db, met on the schematic: 0.28 dB (at most 0.5) at tt code=0.0; "
                 "8 values from 0.28 to 0.28")
    (folder / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    (runs / "model.log").write_text("\n".join(lines) + "\n")
    (runs / "model.status").write_text("0\n")


def write_tree(tmp_path, missed=lambda code: set()):
    """A whole make modes folder on the schematic, with a config of two corners."""
    limits = tmp_path / "cahow.limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "cahow.toml"
    config.write_text(CONFIG.format(limits=limits))
    runs = tmp_path / "modes"
    runs.mkdir()
    (runs / "run.txt").write_text(
        f"commit abc1234\ndate 2026-12-25 00:21 UTC\nconfig {config}\nschematic yes\n")
    for bench in BENCH_CORNERS:
        for code in CODES:
            write_run(runs / bench / f"code_{code}", bench, code, missed(code))
    write_model(runs, [figures(code, "tt")["s21_db"] for code in CODES])
    return runs, tmp_path / "doc"


def run_generator(runs, doc, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(runs), "--doc", str(doc), *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def low_codes_miss_s21(code):
    return {"s21"} if code < 2 else set()


# signoff's own output

def test_figures_and_verdicts_from_a_sparam_log():
    figures, verdicts, failures = make_modes.parse_log(CASES / "modes_sparam_code_0.log", "sparam")
    assert not failures
    plain = {place: values for place, values in figures.items() if not place[2]}
    print(f"{len(figures)} runs, {len(plain)} at nominal parameters, {len(verdicts)} verdicts")
    assert sorted(corner for corner, _, _ in plain) == sorted(
        ["tt", "slow_hot", "fast_cold", "slow_cold"])
    assert figures[("tt", 0, ())]["s21_db"] == pytest.approx(13.532)
    assert figures[("tt", 0, ("csup=0", "lsup=2n"))]["k_min"] == pytest.approx(1.0088)
    assert verdicts["s11"].status == "missed"
    assert verdicts["s21"].status == "met"
    assert make_modes.short_detail("s11", verdicts["s11"]) == "s11, -5.99588 dB at fast_cold"


def test_places_from_a_values_file():
    places, netlists = make_modes.read_values(CASES / "modes_sparam_values.csv", 0)
    assert netlists == {"schematic"}
    assert {corner for corner, _ in places["s21"]} == {"tt", "slow_hot", "fast_cold", "slow_cold"}
    with pytest.raises(make_modes.ModesError, match="at code 0, in the run of code 3"):
        make_modes.read_values(CASES / "modes_sparam_values.csv", 3)


def test_rows_not_measured_fail(tmp_path):
    folder = tmp_path / "bias" / "code_0"
    folder.parent.mkdir()
    shutil.copy(CASES / "modes_bias_not_measured.log", folder.with_name("code_0.log"))
    folder.with_name("code_0.status").write_text("1\n")
    with pytest.raises(make_modes.ModesError, match="rows not measured .*supply_power"):
        make_modes.read_run(folder, "bias", 0)


@pytest.mark.parametrize("line", [
    "row s21, passed: 13.5 dB (at least 11) at tt code=0.0",
    "row s21 met on the schematic: 13.5 dB",
])
def test_unknown_verdict_line_fails(tmp_path, line):
    path = tmp_path / "code_0.log"
    path.write_text(line + "\n")
    with pytest.raises(make_modes.ModesError, match="cannot read the verdict"):
        make_modes.parse_log(path, "sparam")


def test_codes_outside_the_range_fail():
    with pytest.raises(make_modes.ModesError, match="not one of 0 to 7"):
        make_modes.parse_code("8.0", "here")
    with pytest.raises(make_modes.ModesError, match="not one of 0 to 7"):
        make_modes.parse_code("2.5", "here")


# the whole page

def test_page_and_plot(tmp_path):
    runs, doc = write_tree(tmp_path, low_codes_miss_s21)
    result = run_generator(runs, doc)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    page = (doc / "modes.rst").read_text()
    assert page.startswith(".. Generated by doc/make_modes.py")
    for words in ("``make modes SCHEMATIC=1", "commit abc1234", "2026-12-25 00:21 UTC",
                  "the schematic with estimated wire loads", "low-power mode is code 2",
                  "supply power at tt is 2.52 mW", "s21, 12.6 dB at slow_hot"):
        assert words in page, words
    assert "Figures at slow_hot" in page and "Model parameters at tt" in page
    assert "s21_mismatch\n     - mismatch samples" in page
    assert "function\n     - make modes leaves out the function bench" in page
    assert "core_area\n     - a figure of the drawn cahow_core" in page
    assert "model_p1db at slow_hot" in page
    assert "s21_iref" not in page.split("Rows judged")[1]
    png = doc / "plots" / "modes.png"
    assert png.stat().st_size > 10000
    assert b"abc1234" in png.read_bytes()


def test_no_code_holds(tmp_path):
    runs, doc = write_tree(tmp_path, lambda code: {"ip1db"})
    result = run_generator(runs, doc)
    assert result.returncode == 0, result.stderr
    assert "No code holds every locked row" in (doc / "modes.rst").read_text()


def test_stretch_and_project_rows_decide_nothing(tmp_path):
    runs, doc = write_tree(tmp_path, lambda code: {"nf_stretch", "s21_iref"} if code < 5 else set())
    for code in range(5):
        # a missed stretch row alone leaves signoff's status at 0
        (runs / "noise" / f"code_{code}.status").write_text("0\n")
    result = run_generator(runs, doc)
    assert result.returncode == 0, result.stderr
    page = (doc / "modes.rst").read_text()
    assert "low-power mode is code 0" in page
    assert "s21_iref, 12.9 dB at slow_hot iref=190u" in page
    assert "nf_stretch" not in page.split("Locked rows per code")[1].split("Rows judged")[0]


@pytest.mark.parametrize("missing", ["p1db/code_5.log", "iip3/code_7.status", "run.txt",
                                     "bias/code_2/spec/values.csv"])
def test_missing_file_fails(tmp_path, missing):
    runs, doc = write_tree(tmp_path)
    (runs / missing).unlink()
    result = run_generator(runs, doc)
    print(result.stderr)
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert not (doc / "modes.rst").exists() and not (doc / "plots" / "modes.png").exists()


def test_missing_corner_fails(tmp_path):
    runs, doc = write_tree(tmp_path)
    path = runs / "noise" / "code_3.log"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("noise slow_hot")))
    result = run_generator(runs, doc)
    assert result.returncode == 1
    assert "no run at slow_hot code=3" in result.stderr


def test_missing_figure_fails(tmp_path):
    runs, doc = write_tree(tmp_path)
    path = runs / "bias" / "code_6.log"
    path.write_text(path.read_text().replace("supply_power_mw=", "supply_power_w="))
    result = run_generator(runs, doc)
    assert result.returncode == 1
    assert "no supply_power_mw at tt" in result.stderr


@pytest.mark.parametrize("status, missed, message", [
    ("2", set(), "exited with 2"),
    ("1", set(), "exited with 1 and missed no row"),
    ("0", {"ip1db"}, "exited with 0 and missed ip1db"),
    ("", set(), "not an exit status"),
])
def test_status_must_match_the_verdicts(tmp_path, status, missed, message):
    runs, doc = write_tree(tmp_path, lambda code: missed if code == 4 else set())
    (runs / "p1db" / "code_4.status").write_text(status)
    result = run_generator(runs, doc)
    assert result.returncode == 1
    assert message in result.stderr


def test_failed_run_line_fails(tmp_path):
    runs, doc = write_tree(tmp_path)
    path = runs / "sparam" / "code_1.log"
    path.write_text("sparam tt code=1.0: ngspice: timestep too small\n" + path.read_text())
    result = run_generator(runs, doc)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_verdicts_of_other_rows_at_one_code_fail(tmp_path):
    runs, doc = write_tree(tmp_path)
    path = runs / "noise" / "code_6.log"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("row nf,")))
    result = run_generator(runs, doc)
    assert result.returncode == 1
    assert "judged different locked rows: nf" in result.stderr


def test_netlists_must_match_the_record(tmp_path):
    runs, doc = write_tree(tmp_path)
    record = runs / "run.txt"
    record.write_text(record.read_text().replace("schematic yes", "schematic no"))
    result = run_generator(runs, doc)
    assert result.returncode == 1
    assert "run.txt says schematic no" in result.stderr


# model runs

def test_model_that_ignores_the_code_fails(tmp_path):
    runs, doc = write_tree(tmp_path)
    shutil.rmtree(runs / "model")
    write_model(runs, [figures(4, "tt")["s21_db"]] * len(CODES))
    result = run_generator(runs, doc)
    print(result.stderr)
    assert result.returncode == 1
    assert "do not follow the code" in result.stderr

    result = run_generator(runs, doc, "--without-model")
    assert result.returncode == 0, result.stderr
    page = (doc / "modes.rst").read_text()
    assert "fits are left out of this page (--without-model)" in page
    assert "model_p1db\n     - the model runs are left out" in page


@pytest.mark.parametrize("missing", ["model.log", "model/spec/model/tt_code_3.0/model_parameters.txt"])
def test_missing_model_run_fails(tmp_path, missing):
    runs, doc = write_tree(tmp_path)
    (runs / missing).unlink()
    result = run_generator(runs, doc)
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_model_run_of_a_missing_code_fails(tmp_path):
    runs, doc = write_tree(tmp_path)
    shutil.rmtree(runs / "model" / "spec" / "model" / "tt_code_7.0")
    result = run_generator(runs, doc)
    assert result.returncode == 1
    assert "no model run at code 7" in result.stderr
