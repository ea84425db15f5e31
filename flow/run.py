#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
FLOW_MINUTES = 30
STA_MINUTES = 5


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# REPORT READING
DRC_LINE = re.compile(r"violation type: \S.*|\tsrcs: .*|\tbbox = \(.*\) - \(.*\) on Layer \S+")
DRC_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK_LINE = re.compile(r"worst slack (max|min) (-?\d+(?:\.\d+)?)")
PERIOD_LINE = re.compile(r"clock (\S+) period (\d+(?:\.\d+)?)")
PARASITICS_LINE = re.compile(r"loaded drivers without parasitics (\d+)")


def route_drc_count(report, log):
    """Violations listed in the detailed router's report, which must agree with its last count in the log."""
    listed = 0
    for number, line in enumerate(read_text(report).splitlines(), 1):
        if not line.strip():
            continue
        if not DRC_LINE.fullmatch(line):
            raise FlowError(f"{report}:{number}: unexpected line {line!r}")
        if line.startswith("violation type:"):
            listed += 1
    counts = DRC_TOTAL.findall(read_text(log))
    if not counts:
        raise FlowError(f"{log}: no violation count from the detailed router")
    if int(counts[-1]) != listed:
        raise FlowError(f"{report} lists {listed} violations, but {log} ends with {counts[-1]}")
    return listed


def antenna_count(report, log):
    """Nets that break the antenna rule in the last check after detailed routing."""
    if not Path(report).is_file():
        raise FlowError(f"{report} is missing, so the antenna check did not run")
    counts = ANTENNA_NETS.findall(read_text(log))
    if not counts:
        raise FlowError(f"{log}: no antenna check result")
    return int(counts[-1])


def sta_figures(report):
    """Setup and hold slack (ns) and the clock periods from one corner's timing report."""
    found = {"periods": {}}
    for number, line in enumerate(read_text(report).splitlines(), 1):
        if not line.strip():
            continue
        if match := SLACK_LINE.fullmatch(line.strip()):
            key = "setup" if match[1] == "max" else "hold"
            if key in found:
                raise FlowError(f"{report}:{number}: a second {key} slack")
            found[key] = float(match[2])
        elif match := PERIOD_LINE.fullmatch(line.strip()):
            found["periods"][match[1]] = float(match[2])
        elif match := PARASITICS_LINE.fullmatch(line.strip()):
            found["unannotated"] = int(match[1])
        else:
            raise FlowError(f"{report}:{number}: unexpected line {line!r}")
    for key in ("setup", "hold", "unannotated"):
        if key not in found:
            raise FlowError(f"{report}: no {key} figure")
    if not found["periods"]:
        raise FlowError(f"{report}: no clock")
    if found["unannotated"]:
        raise FlowError(f"{report}: {found['unannotated']} loaded drivers have no parasitics")
    return found


def worst_slacks(corners):
    """The least setup and hold slack over the corners' figures."""
    if not corners:
        raise FlowError("no corner was timed")
    return (min(figures["setup"] for figures in corners.values()),
            min(figures["hold"] for figures in corners.values()))


def design_figures(metrics):
    """Cell count without tap cells, their area and the die area, from the final stage's metrics."""
    try:
        values = json.loads(read_text(metrics))
        cells = values["finish__design__instance__count__stdcell"]
        taps = values["finish__design__instance__count__class:tap_cell"]
        tap_area = values["finish__design__instance__area__class:tap_cell"]
        return {
            "cells": int(cells) - int(taps),
            "cell_area_um2": float(values["finish__design__instance__area__stdcell"]) - float(tap_area),
            "die_area_um2": float(values["finish__design__die__area"]),
        }
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise FlowError(f"{metrics}: cannot read the design size ({error!r})") from None


# FLOW
def run_group(command, minutes, **options):
    """Run a command in its own process group, so that a time-out ends the tools it started too."""
    process = subprocess.Popen(command, start_new_session=True, **options)
    try:
        output, errors = process.communicate(timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise
    return process.returncode, output, errors


def make(work, *arguments, log=None, minutes=FLOW_MINUTES):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1", *arguments]
    try:
        if log is None:
            status, output, errors = run_group(command, minutes, stdout=subprocess.PIPE,
                                               stderr=subprocess.PIPE, text=True)
        else:
            with open(log, "w") as stream:
                status, output, errors = run_group(command, minutes, stdout=stream,
                                                   stderr=subprocess.STDOUT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"make {' '.join(arguments)} ran out of its {minutes} minutes") from None
    if status:
        where = f", see {log}" if log else f": {(errors or '').strip()[-500:]}"
        raise FlowError(f"make {' '.join(arguments)} exited with {status}{where}")
    return output


def flow_variables(work, names):
    text = make(work, *(f"print-{name}" for name in names), minutes=2)
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow configuration sets no {', '.join(missing)}")
    return values


def time_corner(name, liberty, results, run):
    report = run / f"sta_{name}.rpt"
    log = run / f"sta_{name}.log"
    environment = dict(os.environ, FLOW_LIBERTY=liberty, FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(SDC),
                       FLOW_REPORT=str(report), FLOW_PATHS=str(run / f"paths_{name}.rpt"))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)]
    try:
        with open(log, "w") as stream:
            status, _, _ = run_group(command, STA_MINUTES, stdout=stream, stderr=subprocess.STDOUT,
                                     cwd=run, env=environment)
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing at {name} ran out of its {STA_MINUTES} minutes, see {log}") from None
    if status:
        raise FlowError(f"timing at {name} exited with {status}, see {log}")
    return sta_figures(report)


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = run / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    variables = flow_variables(work, ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"])
    corners = variables["CORNERS"]
    variables.update(flow_variables(work, [f"{corner.upper()}_LIB_FILES" for corner in corners]))
    results, reports, logs = (Path(variables[name][0]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    start = time.monotonic()
    make(work, "finish", log=run / "flow.log")
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    drc = route_drc_count(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    antennas = antenna_count(reports / "drt_antennas.log", logs / "5_2_route.log")
    timed = {}
    for corner in corners:
        libraries = variables[f"{corner.upper()}_LIB_FILES"]
        if len(libraries) != 1:
            raise FlowError(f"{corner} has {len(libraries)} Liberty files, the timing script reads one")
        timed[corner] = time_corner(corner, libraries[0], results, run)
    setup, hold = worst_slacks(timed)
    size = design_figures(logs / "6_report.json")
    period = min(min(figures["periods"].values()) for figures in timed.values())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"flow and timing took {usage.ru_utime + usage.ru_stime:.0f} s of CPU and "
          f"{time.monotonic() - start:.0f} s of wall time, in {run}")
    print(f"violations = {drc + antennas}")
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antennas}")
    print(f"setup_slack = {setup:.4f}")
    print(f"hold_slack = {hold:.4f}")
    for corner, figures in timed.items():
        print(f"setup_slack_{corner} = {figures['setup']:.4f}")
        print(f"hold_slack_{corner} = {figures['hold']:.4f}")
    print(f"period_ns = {period:.4f}")
    print(f"cells = {size['cells']}")
    print(f"cell_area_um2 = {size['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {size['die_area_um2']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
