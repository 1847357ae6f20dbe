"""Flow bench: harden the control logic, time it one corner at a time and run its netlist."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

from .benchfiles import report, run
from .ctrl_sim import SOURCES, compile_bench, count_cases, read_failures, run_bench, tool
from .errors import MeasurementError

FLOW_SCRIPT = "flow/run.sh"
REPORT_SCRIPT = "flow/report.tcl"
SDC = "flow/constraint.sdc"
TESTBENCH = "rtl/cahow_ctrl_tb.sv"
RESULTS = "orfs/results/ihp-sg13g2/cahow_ctrl/base"
ROUTE_METRICS = "orfs/logs/ihp-sg13g2/cahow_ctrl/base/5_2_route.json"
LIBERTY_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
DEFAULT_FOLDER = "build/ctrl_flow"
FLOW_TIMEOUT_S = 900
REPORT_TIMEOUT_S = 120

SECTIONS = ("setup", "hold", "checks", "antenna", "design", "end")
CHECK_KEYS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
DESIGN_KEYS = ("cells", "flip_flops", "cell_area_um2", "die_width_um", "die_height_um")

SECTION_LINE = re.compile(r"^== (\S+)$")
ENDPOINT_ROW = re.compile(
    r"^(?P<pin>\S+)(?: \(\S+\))?\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)\s+"
    r"(?P<slack>-?\d+\.\d+) \((?P<state>MET|VIOLATED)\)$")
TABLE_HEADERS = (re.compile(r"^\S+ group \S+$"), re.compile(r"^Required\s+Actual$"),
                 re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"), re.compile(r"^-+$"))
ANTENNA_LINE = re.compile(r"^\[INFO ANT-\d+\] Found (\d+) (net|pin) violations\.$")
COUNT_LINE = re.compile(r"^(\w+) (-?\d+(?:\.\d+)?)$")
TOOL_ERROR = re.compile(r"^(Error|\[ERROR)", re.MULTILINE)


def bench_folder():
    """$SIGNOFF_DIR, or build/ctrl_flow when run by hand; created if missing."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def read_sections(text):
    """Split report.tcl's output at its '== name' lines; every section must be there, once."""
    sections = {}
    current = None
    for line in text.splitlines():
        match = SECTION_LINE.match(line.strip())
        if match:
            current = match.group(1)
            if current in sections:
                raise MeasurementError(f"section '{current}' is printed twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line.rstrip())
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise MeasurementError(f"the timing report has no {', '.join(missing)} section")
    return sections


def worst_slack(lines, what):
    """The least slack in an endpoint table of report_checks -format end."""
    slacks = []
    for line in lines:
        text = line.strip()
        if not text or any(header.match(text) for header in TABLE_HEADERS):
            continue
        match = ENDPOINT_ROW.match(text)
        if not match:
            raise MeasurementError(f"{what}: cannot read '{text}'")
        slack = float(match.group("slack"))
        if (slack >= 0) != (match.group("state") == "MET"):
            raise MeasurementError(f"{what}: slack {slack} is marked {match.group('state')}")
        slacks.append(slack)
    if not slacks:
        raise MeasurementError(f"{what}: no endpoint was timed")
    return min(slacks)


def read_counts(lines, keys, what):
    """'key number' lines; each key in keys must be given once, and other lines are skipped."""
    values = {}
    for line in lines:
        words = line.split()
        if not words or words[0] not in keys:
            continue
        match = COUNT_LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"{what}: cannot read '{line.strip()}'")
        if words[0] in values:
            raise MeasurementError(f"{what}: {words[0]} is given twice")
        values[words[0]] = float(match.group(2))
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasurementError(f"{what}: missing {', '.join(missing)}")
    return values


def antenna_violations(lines):
    """Violating nets from check_antennas, which must also print its pin count."""
    found = {}
    for line in lines:
        text = line.strip()
        if not text:
            continue
        match = ANTENNA_LINE.match(text)
        if not match:
            raise MeasurementError(f"antenna: cannot read '{text}'")
        found[match.group(2)] = int(match.group(1))
    if set(found) != {"net", "pin"}:
        raise MeasurementError("antenna: check_antennas printed no net and pin counts")
    return found["net"]


def route_drc(path):
    """The detailed router's violation count after its last pass."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasurementError(f"{path}: detailedroute__route__drc_errors is {value!r}, not a count")
    return value


def corner_figures(text, corner):
    """Slack, design rule counts and the design's size from one corner's report."""
    sections = read_sections(text)
    checks = read_counts(sections["checks"], CHECK_KEYS, f"{corner} checks")
    design = read_counts(sections["design"], DESIGN_KEYS, f"{corner} design")
    return {
        "setup": worst_slack(sections["setup"], f"{corner} setup"),
        "hold": worst_slack(sections["hold"], f"{corner} hold"),
        "slew": int(checks["max_slew_violations"]),
        "capacitance": int(checks["max_capacitance_violations"]),
        "fanout": int(checks["max_fanout_violations"]),
        "antenna": antenna_violations(sections["antenna"]),
        **design,
    }


def flow_figures(slow, fast, drc):
    """The bench's figures: setup and hold at each corner, the worse corner's counts."""
    if slow["cells"] != fast["cells"] or slow["die_width_um"] != fast["die_width_um"]:
        raise MeasurementError("the two corners read different designs")
    parts = {
        "route_drc_violations": drc,
        "antenna_violations": max(slow["antenna"], fast["antenna"]),
        "slew_violations": max(slow["slew"], fast["slew"]),
        "capacitance_violations": max(slow["capacitance"], fast["capacitance"]),
        "fanout_violations": max(slow["fanout"], fast["fanout"]),
    }
    return {
        "setup_slack_ns": slow["setup"],
        "hold_slack_ns": fast["hold"],
        "setup_slack_fast_ns": fast["setup"],
        "hold_slack_slow_ns": slow["hold"],
        "violations": sum(parts.values()),
        **parts,
        "cells": slow["cells"],
        "flip_flops": slow["flip_flops"],
        "cell_area_um2": slow["cell_area_um2"],
        "area_um2": slow["die_width_um"] * slow["die_height_um"],
        "die_width_um": slow["die_width_um"],
        "die_height_um": slow["die_height_um"],
    }


def run_flow(root, folder):
    """Harden the logic into folder/flow with its own WORK_HOME."""
    out = folder / "flow"
    print(f"ctrl flow: running {FLOW_SCRIPT} into {out}", file=sys.stderr)
    try:
        result = subprocess.run([str(root / FLOW_SCRIPT), str(out)], capture_output=True, text=True,
                                timeout=FLOW_TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"the flow ran for more than {FLOW_TIMEOUT_S} s") from None
    for line in (result.stdout + result.stderr).splitlines():
        print(f"ctrl flow: {line}", file=sys.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{FLOW_SCRIPT} failed (status {result.returncode})")
    return out


def time_corner(root, out, corner):
    """Run report.tcl in OpenROAD with one corner's Liberty loaded, and keep its report."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasurementError("PDK_ROOT is not set")
    results = out / RESULTS
    env = dict(os.environ, CTRL_LIB=str(Path(pdk) / LIBERTY_DIR / CORNERS[corner]),
               CTRL_ODB=str(results / "6_final.odb"), CTRL_SPEF=str(results / "6_final.spef"),
               CTRL_SDC=str(root / SDC))
    print(f"ctrl flow: timing the routed block at the {corner} corner", file=sys.stderr)
    try:
        result = subprocess.run([tool("openroad"), "-no_init", "-exit", str(root / REPORT_SCRIPT)],
                                capture_output=True, text=True, env=env, timeout=REPORT_TIMEOUT_S,
                                check=False)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"OpenROAD ran for more than {REPORT_TIMEOUT_S} s") from None
    (out / f"timing_{corner}.rpt").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or TOOL_ERROR.search(result.stdout + result.stderr):
        raise MeasurementError(f"OpenROAD failed at the {corner} corner, see {out}/timing_{corner}.rpt")
    return result.stdout


def simulate(root, folder, name, sources, defines=()):
    """Compile and run the testbench in folder/name and return what it printed."""
    sim = folder / name
    sim.mkdir(parents=True, exist_ok=True)
    timescale = sim / "timescale.v"
    timescale.write_text("`timescale 1ns / 1ps\n")
    image = sim / "cahow_ctrl_tb.vvp"
    log = sim / f"{name}.log"
    print(f"ctrl flow: running the testbench on {', '.join(str(source) for source in sources)}",
          file=sys.stderr)
    compile_bench([timescale, *sources], image, log, defines)
    return run_bench(image, log)


def main():
    root = Path.cwd()
    folder = bench_folder()

    # harden, then time the routed block one corner at a time
    out = run_flow(root, folder)
    corners = {corner: corner_figures(time_corner(root, out, corner), corner) for corner in CORNERS}
    figures = flow_figures(corners["slow"], corners["fast"], route_drc(out / ROUTE_METRICS))

    # the port-only cases on the final netlist, and the RTL's count beside them
    netlist = out / "cahow_ctrl.v"
    if not netlist.is_file():
        raise MeasurementError(f"{netlist}: no such file")
    gate_level = simulate(root, folder, "gate_level", [netlist, root / TESTBENCH], ["GATE_LEVEL"])
    rtl = simulate(root, folder, "rtl", [root / source for source in SOURCES])
    figures["gl_cases"] = count_cases(gate_level)
    figures["gl_failures"] = read_failures(gate_level)
    figures["rtl_cases"] = count_cases(rtl)
    figures["rtl_failures"] = read_failures(rtl)
    for line in gate_level.splitlines():
        if line.startswith("FAIL "):
            print(f"ctrl flow: gate level {line}", file=sys.stderr)
    report(figures)


if __name__ == "__main__":
    run(main, "ctrl flow")
