"""Model bench: fit the real-number model to the extracted core and compare them."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .benchfiles import read_setup, read_wave, report, run, run_folder, spice_number
from .errors import MeasurementError
from .largesignal import input_p1db_dbm, small_signal_gain_db
from .modelfit import amplitude_v, complex_gain, compression_db, fit_c3, model_ip1db_dbm, p1db_error_db
from .ngspice import write_spiceinit
from .p1db_post import measure_levels
from .wake_post import crossing, settle_time

# the model's small-signal and wake decks, then the p1db bench's stepped levels
DECKS = ("benches/model/s21.sp", "benches/model/nf.sp", "benches/model/wake.sp", "benches/p1db.sp")
MODEL_SOURCES = ("model/cahow_lna.sv", "model/cahow_lna_point.sv")
MODEL_INCLUDE = "model"

# bias code of the decks when signoff sets none, the one that cahow_ctrl loads at reset
DEFAULT_CODE = 4
CODES = range(8)
# The header that signoff writes sets the code too, but the deck's own line comes after it and
# wins, so the deck's line is rewritten.
CODE_LINE = re.compile(r"^\.param\s+code\s*=\s*\S+[ \t]*$", re.IGNORECASE | re.MULTILINE)
WAKE_COLUMNS = ("time", "v(rfout)", "v(pd)")

# Samples and seed of the model's run at the 1 dB point
MODEL_SAMPLES = 4000
MODEL_SEED = 1

# ngspice log lines that void a run
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|^\s*doanalyses:", re.IGNORECASE)
POUT_LINE = re.compile(r"^pout_dbm = ([-+0-9.eE]+)$")


def environment_file(name):
    """A file that signoff names in the environment."""
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    path = Path(value)
    if not path.is_file():
        raise MeasurementError(f"{name} {path}: no such file")
    return path


def bias_code():
    """The bias code that signoff sets through $SIGNOFF_CODE, or the default code."""
    text = os.environ.get("SIGNOFF_CODE", "").strip()
    if not text:
        return DEFAULT_CODE
    value = spice_number(text)
    if value != round(value) or round(value) not in CODES:
        raise MeasurementError(f"SIGNOFF_CODE = {text}, must be a whole code from 0 to 7")
    return int(round(value))


def set_code(text, code, name):
    """The deck with its one `.param code=N` line set to code."""
    found = CODE_LINE.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"{name} sets the code on {len(found)} lines, expected one '.param code=N'")
    return CODE_LINE.sub(f".param code={code}", text)


def run_deck(source, folder, header, netlist, code):
    """Copy a bench deck at this code with the corner's header and netlist after its title line,
    run it in ngspice and fail on any error."""
    title, _, body = set_code(source.read_text(), code, source.name).partition("\n")
    name = source.stem
    (folder / f"{name}.sp").write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    print(f"model bench: running {source} at code {code}", file=sys.stderr)
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False).returncode
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.splitlines() if SPICE_ERROR.search(line)]
    if status != 0 or bad:
        raise MeasurementError(f"{name}.sp failed (status {status}): {bad[:3]}")


def run_model(folder, root, parameters, pin_dbm):
    """Run the model in Icarus at one input level and return its output power in dBm."""
    overrides = [f"-Pcahow_lna_point.{key}={float(value)!r}" for key, value in parameters.items()]
    overrides += [f"-Pcahow_lna_point.PIN_DBM={float(pin_dbm)!r}",
                  f"-Pcahow_lna_point.SAMPLES={MODEL_SAMPLES}",
                  f"-Pcahow_lna_point.SEED={MODEL_SEED}"]
    image = folder / "cahow_lna_point.vvp"
    compile_command = ["iverilog", "-g2012", "-s", "cahow_lna_point", "-o", str(image),
                       f"-I{root / MODEL_INCLUDE}", *overrides,
                       *(str(root / source) for source in MODEL_SOURCES)]
    result = subprocess.run(compile_command, capture_output=True, text=True, check=False)
    # iverilog exits 0 on a value that it cannot read, and says so only on stderr
    if result.returncode != 0 or result.stderr.strip():
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            cwd=folder, check=False)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"vvp failed: {result.stdout.strip()} {result.stderr.strip()}")
    return read_model_power(result.stdout)


def read_model_power(text):
    """The one `pout_dbm = X` line of the model's run."""
    values = [POUT_LINE.match(line.strip()) for line in text.splitlines()]
    values = [float(match.group(1)) for match in values if match]
    if len(values) != 1 or not math.isfinite(values[0]):
        raise MeasurementError(f"the model's run printed {len(values)} output powers, expected one")
    return values[0]


def measure_wake(folder):
    """Time in ns from PD falling until the output tone stays within 0.5 dB of its settled level."""
    setup = read_setup(folder / "wake_setup.txt", ("frequency", "vdd", "ref_start", "stop"))
    names, (time, output, power_down) = read_wave(folder / "wake_wave.txt", len(WAKE_COLUMNS))
    if [name.lower() for name in names] != list(WAKE_COLUMNS):
        raise MeasurementError(f"wake_wave.txt: expected columns {WAKE_COLUMNS}, got {names}")
    pd_fall = crossing(time, power_down, setup["vdd"] / 2, False, name="PD")
    settled = settle_time(time, output, setup["frequency"], pd_fall, setup["ref_start"], setup["stop"])
    return (settled - pd_fall) * 1e9


def fit(folder):
    """Fit the model's parameters from the decks' outputs in folder."""
    s21 = read_setup(folder / "s21.txt", ("s21_re", "s21_im"))
    noise = read_setup(folder / "nf.txt", ("nf_db",))
    gain_db, phase_deg = complex_gain(s21["s21_re"], s21["s21_im"])
    if not 0 < noise["nf_db"] < 20:
        raise MeasurementError(f"noise figure {noise['nf_db']:g} dB is not plausible")

    pin, pout, _, _ = measure_levels(folder)
    order = np.argsort(pin)
    pin, pout = pin[order], pout[order]
    gain_small = small_signal_gain_db(pin, pout)
    ip1db = input_p1db_dbm(pin, pout)
    c3, rms = fit_c3(pin, gain_small - (pout - pin))
    return {
        "gain_db": gain_db, "phase_deg": phase_deg, "nf_db": noise["nf_db"], "c3_per_v2": float(c3),
        "fit_rms_db": float(rms), "gain_small_db": gain_small, "ip1db_dbm": ip1db,
        "pout_at_ip1db_dbm": ip1db + gain_small - 1.0, "model_ip1db_dbm": model_ip1db_dbm(c3),
        "wake_ns": measure_wake(folder),
    }, pin, pout


def write_figures(folder, figures):
    """Write every figure as `name value`, for the per-code parameter file."""
    lines = [f"{name} {value:.6g}" for name, value in figures.items()]
    (folder / "model_figures.txt").write_text("\n".join(lines) + "\n")


def write_levels(folder, pin, pout, figures):
    """Write the transistors' and the law's output power at each level, for the datasheet."""
    law = pin + figures["gain_db"] - compression_db(amplitude_v(pin), figures["c3_per_v2"])
    lines = ["# pin_dbm pout_transistor_dbm pout_model_dbm"]
    lines += [f"{a:.4f} {b:.4f} {c:.4f}" for a, b, c in zip(pin, pout, law)]
    (folder / "model_levels.txt").write_text("\n".join(lines) + "\n")


def write_parameters(folder, parameters):
    """Write the fitted parameters in the model's own names, one column each, for the datasheet."""
    names = list(parameters)
    lines = ["# " + " ".join(names), " ".join(f"{parameters[name]:.6g}" for name in names)]
    (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")


def source_commit(root):
    """The project's commit, and whether tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown", "unknown"
    return commit, "yes" if changes else "no"


def write_run(folder, root, code):
    """Write what made this run, for the per-code parameter file."""
    commit, modified = source_commit(root)
    lines = [f"code {code}", f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}",
             f"commit {commit}", f"modified {modified}"]
    (folder / "model_run.txt").write_text("\n".join(lines) + "\n")


def main():
    folder = run_folder()
    root = Path.cwd()
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    code = bias_code()
    write_run(folder, root, code)
    write_spiceinit(folder, sourcepath=root)
    for deck in DECKS:
        run_deck(root / deck, folder, header, netlist, code)

    figures, pin, pout = fit(folder)
    write_levels(folder, pin, pout, figures)
    parameters = {"GAIN_DB": figures["gain_db"], "PHASE_DEG": figures["phase_deg"],
                  "NF_DB": figures["nf_db"], "C3": figures["c3_per_v2"], "WAKE_NS": figures["wake_ns"]}
    write_parameters(folder, parameters)
    model_pout = run_model(folder, root, parameters, figures["ip1db_dbm"])
    figures["model_pout_dbm"] = model_pout
    figures["p1db_error_db"] = p1db_error_db(model_pout, figures["pout_at_ip1db_dbm"])
    figures = {"code": code, **figures}
    report(figures)
    write_figures(folder, figures)


if __name__ == "__main__":
    run(main, "model bench")
