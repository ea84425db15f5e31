import argparse
import csv
import json
import resource
import shlex
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "crossings/aegboost_crossings.toml"
OUT = "build/signoff/crossings"
DOC = "doc/crossings.md"
SIGNED_OFF = ["tt", "ss_cold", "ff_hot"]

# CROSSINGS
CROSSINGS = [
    ("ss_hot", "ss at 70 C"),
    ("ff_cold", "ff at 0 C"),
    ("ff_hot_low_rail", "ff at 70 C, 1.62 V rail, 0.35 V input"),
    ("ss_cold_low_rc", "ss with low res and cap"),
    ("ff_hot_high_rc", "ff with high res and cap"),
    ("tt_low_input", "tt at a 0.30 V input"),
]

# BENCHES AND CODES
# trip's own row wants 30 mismatch samples, so --samples 0 leaves it out and the configuration's
# nominal row judges the single run.
BENCHES = [
    ("pump_driver", 0, []),
    ("pump_driver", 8, []),
    ("sense_current", None, []),
    ("trip", None, ["--samples", "0"]),
    ("code_step", None, []),
]

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class CrossingError(Exception):
    pass


@dataclass
class Row:
    name: str
    limit: str
    status: str
    value: str = ""
    unit: str = ""


@dataclass
class Run:
    crossing: str
    bench: str
    code: int | None
    command: list
    exit_code: int | None = None
    cpu_seconds: float = 0.0
    rows: list = field(default_factory=list)
    failure: str = ""

    @property
    def name(self):
        code = "" if self.code is None else f"_code_{self.code}"
        return f"{self.crossing}.{self.bench}{code}"


# CONFIGURATION

def load_config(path, seen=None):
    """Corners and rows of a configuration with its includes, keyed by name."""
    seen = seen or set()
    path = Path(path)
    if path in seen:
        raise CrossingError(f"{path}: included twice")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from error

    corners = {}
    rows = {}
    include = data.get("include", [])
    for child in [include] if isinstance(include, str) else include:
        child_corners, child_rows = load_config(child, seen)
        corners.update(child_corners)
        rows.update(child_rows)
    corners.update({corner["name"]: corner for corner in data.get("corner", [])})
    rows.update({row["name"]: row for row in data.get("spec", [])})
    return corners, rows


# SIGNOFF'S FILES

def read_table(path, rows):
    """Rows of a table.md as (name, limit, status), named through their about text."""
    names = {row.get("about", name): name for name, row in rows.items()}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CrossingError(f"{path}: {error.strerror}") from error

    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines if line.strip()]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or set("".join(cells[1])) - set("-"):
        raise CrossingError(f"{path}: not signoff's row table")

    found = []
    for number, cell in enumerate(cells[2:], start=3):
        if len(cell) != len(TABLE_HEADER):
            raise CrossingError(f"{path}:{number}: {len(cell)} columns, not {len(TABLE_HEADER)}")
        if cell[0] not in names:
            raise CrossingError(f"{path}:{number}: no row of the configuration is about '{cell[0]}'")
        if not cell[7]:
            raise CrossingError(f"{path}:{number}: no status")
        found.append((names[cell[0]], cell[1], cell[7]))
    if not found:
        raise CrossingError(f"{path}: no rows")
    return found


def read_values(path):
    """Figures of a values.csv as {row: (value, unit)}, one a row."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise CrossingError(f"{path}: {error.strerror}") from error

    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingError(f"{path}: not signoff's values table")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise CrossingError(f"{path}:{number}: {len(line)} columns, not {len(VALUES_HEADER)}")
        try:
            float(line[2])
        except ValueError:
            raise CrossingError(f"{path}:{number}: '{line[2]}' is not a number") from None
        if line[0] in values:
            raise CrossingError(f"{path}:{number}: a second value of {line[0]}")
        values[line[0]] = (line[2], line[3])
    return values


def failure_reason(run, log, out):
    """signoff's line about the failed run, and the bench's own last word where it left one."""
    reasons = []
    try:
        lines = Path(log).read_text().splitlines()
    except OSError:
        lines = []
    prefix = f"{run.bench} {run.crossing}"
    reasons += [line.split(": ", 1)[1] for line in lines if line.startswith(prefix) and ": " in line]
    for run_log in sorted(Path(out, "spec", run.bench).glob("*/run.log")):
        text = run_log.read_text(errors="replace").splitlines()
        said = [line.strip() for line in text if line.startswith(f"{run.bench}:")]
        said = said or [line.strip() for line in text if line.lower().startswith("error")]
        reasons += said[-1:]
    if not reasons and lines:
        reasons.append(lines[-1])
    return "; ".join(reasons) or "no output"


def collect(run, out, rows):
    out = Path(out)
    try:
        table = read_table(out / "spec/table.md", rows)
        values = read_values(out / "spec/values.csv")
    except CrossingError as error:
        reason = failure_reason(run, out.parent / f"{run.name}.log", out)
        run.failure = f"signoff sim exit {run.exit_code}: {reason}; {error}"
        return

    for name, limit, status in table:
        value, unit = values.get(name, ("", rows[name].get("unit", "")))
        run.rows.append(Row(name, limit, status, value, unit))
    unmeasured = [row.name for row in run.rows if not row.value]
    if unmeasured:
        run.failure = failure_reason(run, out.parent / f"{run.name}.log", out)


# RUNS

def plan(config, out):
    runs = []
    for crossing, _ in CROSSINGS:
        for bench, code, extra in BENCHES:
            run = Run(crossing, bench, code, [])
            command = ["signoff", "sim", config, bench, "--corner", crossing, "-j", "1"]
            if code is not None:
                command += ["--at", f"code={code}"]
            run.command = command + extra + ["--out", f"{out}/{run.name}"]
            runs.append(run)
    return runs


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def execute(run, out):
    log = Path(out) / f"{run.name}.log"
    shutil.rmtree(Path(out) / run.name, ignore_errors=True)
    print(f"crossings: {shlex.join(run.command)}", flush=True)
    start = cpu_seconds()
    with open(log, "w") as handle:
        try:
            run.exit_code = subprocess.run(run.command, stdout=handle, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            handle.write(f"crossings: {error}\n")
            run.exit_code = None
    run.cpu_seconds = cpu_seconds() - start
    record = {"command": run.command, "exit_code": run.exit_code, "cpu_seconds": run.cpu_seconds}
    (Path(out) / f"{run.name}.json").write_text(json.dumps(record, indent=1) + "\n")


def recall(run, out):
    """Command, exit code and CPU time of an earlier run, for rewriting the document alone."""
    path = Path(out) / f"{run.name}.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError):
        run.failure = f"no record of a run ({path})"
        return False
    run.command = record["command"]
    run.exit_code = record["exit_code"]
    run.cpu_seconds = record["cpu_seconds"]
    return True


# DOCUMENT

def circuit_state():
    def git(*arguments):
        return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "circuits", "benches", "signoff")
    if changed:
        files = ", ".join(line[3:] for line in changed.splitlines())
        return f"commit {commit}, with uncommitted changes in {files}"
    return f"commit {commit}, with no uncommitted change to circuits, benches or signoff configuration"


def number(text):
    return f"{float(text):.4g}" if text else "none"


def cell(text):
    return text.replace("|", "\\|")


def corner_line(name, title, corner):
    rc = "typical" if "res" not in corner else f"{corner['res']} res, {corner['cap']} cap"
    vin = corner.get("params", {}).get("vin", "")
    return f"| {name} | {title} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {rc} | {vin} |"


def document(runs, corners, config, state):
    failed = [run for run in runs if run.failure]
    missed = [(run, row) for run in runs for row in run.rows if row.value and not row.status.startswith("met")]
    total = sum(run.cpu_seconds for run in runs)

    lines = [
        "# Corner crossings of the pump, driver and sense path",
        "",
        "This file is generated by aegboost/crossings.py (`make crossings`) from the files that "
        "signoff sim writes. Edit the script, not this file.",
        "",
        "The three signed-off corners (" + ", ".join(SIGNED_OFF) + ") do not reach every crossing "
        "of the specification's ranges. We run each block's shortest testbench once at the "
        f"crossings below, outside CI, with signoff sim on {config}. That configuration includes "
        "the project's own, so the benches and rows are exactly the signed-off ones, and adds the "
        "crossing corners and one row for trip without mismatch.",
        "",
        f"The circuits and benches are those of {state}. Every run uses one ngspice thread "
        "and the fixed seed that signoff sets. The pump is its extraction, as in the signed-off "
        "runs, and the other blocks are schematics; signoff's status column says \"on the "
        "schematic\" for any run that holds a schematic block.",
        "",
        "## Crossings",
        "",
        "| Corner | Crossing | Process | Rail (V) | Temperature (C) | Res and cap | Input (V) |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += [corner_line(name, title, corners[name]) for name, title in CROSSINGS]

    lines += [
        "",
        "## How the rows are judged",
        "",
        "- `--corner` puts the crossing in place of every row's own corners, so rows that the "
        "specification sets at tt only (sense_current) or at ff_hot only (driver_excess) are judged "
        "at every crossing too.",
        "- `--at code=N` puts the code in place of every row's own codes. driver_excess is set at "
        "code 0, and its figure at code 8 is shown for comparison.",
        "- trip runs one sample without mismatch, judged by the row trip_error_nominal against the "
        "bounds of trip_error, whose 3-sigma over 30 samples is not run here.",
        "- The status is signoff's own, copied from its row table.",
        "",
        "## Rows missed and runs failed",
        "",
    ]
    if not missed and not failed:
        lines.append("Every row was met at every crossing.")
    for run, row in missed:
        lines.append(f"- {run.crossing}, {run.bench}" + ("" if run.code is None else f" at code {run.code}")
                     + f": {row.name} is {number(row.value)} {row.unit} ({row.limit}).")
    for run in failed:
        lines.append(f"- {run.crossing}, {run.bench}" + ("" if run.code is None else f" at code {run.code}")
                     + f": the run failed ({run.failure}).")

    lines += [
        "",
        "## Figures",
        "",
        "| Crossing | Bench | Code | Row | Figure | Unit | Limit | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        code = "" if run.code is None else str(run.code)
        if not run.rows:
            lines.append(f"| {run.crossing} | {run.bench} | {code} | all | none | | | failed |")
        for row in run.rows:
            status = row.status if row.value else "failed"
            lines.append(f"| {run.crossing} | {run.bench} | {code} | {row.name} | {number(row.value)} "
                         f"| {row.unit} | {cell(row.limit)} | {status} |")

    lines += [
        "",
        "## Runs",
        "",
        f"The {len(runs)} runs took {total / 60:.1f} CPU minutes in all. A run fails when signoff "
        "wrote no figure for one of its rows.",
        "",
        "| Crossing | Bench | Code | Result | CPU (s) | Command |",
        "|---|---|---|---|---|---|",
    ]
    for run in runs:
        code = "" if run.code is None else str(run.code)
        result = f"failed: {run.failure}" if run.failure else "judged"
        lines.append(f"| {run.crossing} | {run.bench} | {code} | {cell(result)} | {run.cpu_seconds:.0f} "
                     f"| `{cell(shlex.join(run.command))}` |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aegboost.crossings")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--no-run", action="store_true", help="rewrite the document from the last runs")
    arguments = parser.parse_args(argv)

    try:
        corners, rows = load_config(arguments.config)
    except CrossingError as error:
        raise SystemExit(f"crossings: {error}")
    absent = [name for name, _ in CROSSINGS if name not in corners]
    if absent:
        raise SystemExit(f"crossings: {arguments.config} has no corner {', '.join(absent)}")

    # STATE BEFORE THE RUNS
    # Kept with the runs, so a document rewritten later still names the circuits that were simulated.
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    state_file = Path(arguments.out) / "circuits.txt"
    if arguments.no_run:
        try:
            state = state_file.read_text().strip()
        except OSError:
            raise SystemExit(f"crossings: {state_file} is missing, so the runs are unknown")
    else:
        state = circuit_state()
        state_file.write_text(state + "\n")

    runs = plan(arguments.config, arguments.out)
    for run in runs:
        if arguments.no_run:
            if not recall(run, arguments.out):
                continue
        else:
            execute(run, arguments.out)
        collect(run, Path(arguments.out) / run.name, rows)

    Path(arguments.doc).write_text(document(runs, corners, arguments.config, state))
    failed = [run.name for run in runs if run.failure]
    print(f"crossings: wrote {arguments.doc}; {len(runs) - len(failed)} of {len(runs)} runs judged")
    if failed:
        print(f"crossings: failed runs: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
