"""Control logic bench: run the testbench of rtl/cahow_ctrl.sv in Icarus and count its failures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .benchfiles import run
from .errors import MeasurementError

SOURCES = ("rtl/cahow_ctrl.sv", "rtl/cahow_ctrl_tb.sv")
TOP = "cahow_ctrl_tb"
CELL_MODEL_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CELL_MODEL_FILES = ("sg13g2_stdcell.v", "sg13g2_udp.v")
# Icarus cannot read the kit models' specify blocks, and says so once for each even when told to skip them
CELL_FLAGS = ("-gno-specify",)
SPECIFY_NOTE = "sorry: ifnone with an edge-sensitive path is not supported"
DEFAULT_FOLDER = "build/ctrl_sim"
TIMEOUT_S = 300

CASE_LINE = re.compile(r"^(PASS|FAIL) \S")
ECHO_LINE = re.compile(r"^(PASS|FAIL|SKIP) \S")
COUNT_LINE = re.compile(r"^ctrl_failures = (.*)$")


def bench_folder():
    """$SIGNOFF_DIR, or build/ctrl_sim when run by hand; created if missing."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def read_failures(text):
    """The testbench's failure count, checked against its FAIL lines."""
    lines = [line.strip() for line in text.splitlines()]
    cases = [line for line in lines if CASE_LINE.match(line)]
    counts = [match.group(1) for match in map(COUNT_LINE.match, lines) if match]
    if not cases:
        raise MeasurementError("the testbench printed no PASS or FAIL line")
    if len(counts) != 1:
        raise MeasurementError(f"the testbench printed {len(counts)} ctrl_failures lines, expected one")
    if not re.fullmatch(r"\d+", counts[0]):
        raise MeasurementError(f"ctrl_failures = {counts[0]} is not a count")
    failures = int(counts[0])
    fail_lines = sum(line.startswith("FAIL ") for line in cases)
    if fail_lines != failures:
        raise MeasurementError(f"the testbench counts {failures} failures but printed {fail_lines} FAIL lines")
    return failures


def cell_models():
    """The kit's stdcell Verilog models under $PDK_ROOT, which must be there."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasurementError("PDK_ROOT is not set, so the kit's stdcell models cannot be found")
    paths = [Path(pdk) / CELL_MODEL_DIR / name for name in CELL_MODEL_FILES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise MeasurementError(f"no stdcell model at {', '.join(missing)}")
    return paths


def compile_bench(sources, image, log, defines=()):
    """Compile the testbench with the kit's cell models into image, logging to log."""
    command = [tool("iverilog"), "-g2012", "-Wall", *CELL_FLAGS, *(f"-D{name}" for name in defines),
               "-s", TOP, "-o", str(image), *(str(source) for source in sources),
               *(str(model) for model in cell_models())]
    compiled = subprocess.run(command, capture_output=True, text=True, check=False)
    log.write_text(compiled.stdout + compiled.stderr)
    for line in compiled.stderr.splitlines():
        if SPECIFY_NOTE not in line:
            print(f"ctrl sim: {line}", file=sys.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise MeasurementError(f"iverilog failed (status {compiled.returncode})")


def run_bench(image, log):
    """Run a compiled testbench in its folder, append to log and return what it printed."""
    try:
        result = subprocess.run([tool("vvp"), "-n", image.name], capture_output=True, text=True,
                                cwd=image.parent, timeout=TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"vvp ran for more than {TIMEOUT_S} s") from None
    with open(log, "a") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"vvp failed (status {result.returncode}): {result.stderr.strip()[:300]}")
    return result.stdout


def count_cases(text):
    """The number of cases that the testbench ran, from its PASS and FAIL lines."""
    return sum(bool(CASE_LINE.match(line.strip())) for line in text.splitlines())


def tool(name):
    """The path of a simulator tool, which must be installed."""
    path = shutil.which(name)
    if not path:
        raise MeasurementError(f"{name} is not installed")
    return path


def simulate(folder, root):
    """Compile and run the testbench, keep its log and return what it printed."""
    image = folder / f"{TOP}.vvp"
    log = folder / "ctrl_sim.log"

    # compile
    print(f"ctrl sim: compiling {', '.join(SOURCES)} with the kit's cell models", file=sys.stderr)
    compile_bench([root / source for source in SOURCES], image, log)

    # run
    print(f"ctrl sim: running {image.name}", file=sys.stderr)
    return run_bench(image, log)


def main():
    root = Path.cwd()
    folder = bench_folder()
    text = simulate(folder, root)
    for line in text.splitlines():
        if ECHO_LINE.match(line.strip()):
            print(line.strip(), file=sys.stderr)
    failures = read_failures(text)
    print(f"ctrl sim: log in {folder / 'ctrl_sim.log'}", file=sys.stderr)
    print(f"ctrl_failures = {failures}")


if __name__ == "__main__":
    run(main, "ctrl sim")
