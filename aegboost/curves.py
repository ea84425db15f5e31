import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from aegboost import fit, measure

ROOT = Path(__file__).resolve().parent.parent
LOAD = 1e-6
CODES = range(16)
MODEL_FIGURES = {"alpha": 1.0, "r_on_kohm": 1e3, "i_x_na": 1e-9, "i_0_ua": 1e-6, "k_f_pa_per_hz": 1e-12,
                 "v_trip": 1.0, "t_delay_us": 1e-6, "tau_start_us": 1e-6}
# figures that a bench prints only where the model has them: the wide segment's values, the edge time
# constant, and saturation and collapse where a fit run collapsed
OPTIONAL_FIGURES = {"r_on_wide_kohm": ("r_on_wide", 1e3), "i_0_wide_ua": ("i_0_wide", 1e-6),
                    "k_f_wide_pa_per_hz": ("k_f_wide", 1e-12), "t_edge_ns": ("t_edge", 1e-9),
                    "i_sat_ua": ("i_sat", 1e-6), "i_sat_wide_ua": ("i_sat_wide", 1e-6),
                    "v_collapse": ("v_collapse", 1.0), "v_collapse_wide": ("v_collapse_wide", 1.0),
                    "swing_min": ("swing_min", 1.0)}
COLUMNS = ["code", "f_hz", "vout_transistor", "vin_transistor", "i_in_transistor", "efficiency_transistor",
           "vout_model", "vin_model", "efficiency_model"]
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# The bench prints its figures to six digits, so the model rebuilt here can differ from its own by
# a few microvolts.
MODEL_AGREEMENT = 1e-3        # V


class CurvesError(Exception):
    pass


@dataclass
class BenchRun:
    name: str                 # the run's folder under build/signoff
    corner: str
    folder: Path              # the bench's own folder, spec/model/<corner>
    source: float             # input level of the run's header
    figures: dict
    pump: str                 # "extracted pump" or "schematic pump"


# COMMAND LOG

def read_figures(path):
    """The `name = value` figures of a command bench's log; comment lines start with #."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CurvesError(f"{path}: no such file") from None
    figures = {}
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if line.startswith("model:"):
            raise CurvesError(f"the model bench failed ({path}:{number}): {line[len('model:'):].strip()}")
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            raise CurvesError(f"{path}:{number}: unreadable line: {line}")
        name, text = match.groups()
        if name in figures:
            raise CurvesError(f"{path}:{number}: figure {name} printed twice")
        try:
            figures[name] = float(text)
        except ValueError:
            raise CurvesError(f"{path}:{number}: {name} is not a number: {text}") from None
    return figures


def model_from(figures, where="command.log"):
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise CurvesError(f"{where} lacks the model figure(s) {', '.join(missing)}")
    value = {name: figures[name] * scale for name, scale in MODEL_FIGURES.items()}
    optional = {field: figures[name] * scale for name, (field, scale) in OPTIONAL_FIGURES.items() if name in figures}
    return fit.Model(alpha=value["alpha"], r_on=value["r_on_kohm"], i_x=value["i_x_na"], i_0=value["i_0_ua"],
                     k_f=value["k_f_pa_per_hz"], v_trip=value["v_trip"], t_delay=value["t_delay_us"],
                     tau_start=value["tau_start_us"], **optional)


# BENCH RUN

def header_source(path):
    found = re.findall(r"(?im)^\.param\s+vin\s*=\s*(\S+)", Path(path).read_text())
    if len(found) != 1:
        raise CurvesError(f"{path}: {len(found)} lines .param vin, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise CurvesError(f"{path}: unreadable input level {found[0]}") from None


def pump_source(path):
    return "extracted pump" if re.search(r"(?m)^\* pump, extracted", Path(path).read_text()) else "schematic pump"


def bench_run(run, corner):
    """The model bench's folder of a signoff run, from the run's --out folder or the bench folder itself."""
    run = Path(run)
    folder = run / "spec" / "model" / corner
    if not folder.is_dir():
        if (run / "command.log").exists() and run.name == corner:
            folder = run
        else:
            raise CurvesError(f"{folder}: no such folder; was the model bench run at {corner} into {run}?")
    for name in ("header.spice", "cells.spice", "command.log"):
        if not (folder / name).exists():
            raise CurvesError(f"{folder / name}: no such file; the model bench did not finish at {corner}")
    first = ((folder / "header.spice").read_text().splitlines() or [""])[0]
    if first.split()[1:2] != [corner]:
        raise CurvesError(f"{folder / 'header.spice'} is not of corner {corner} (its first line is {first!r})")
    name = folder.parents[2].name if folder.parent.parent.name == "spec" else folder.name
    return BenchRun(name, corner, folder, header_source(folder / "header.spice"),
                    read_figures(folder / "command.log"), pump_source(folder / "cells.spice"))


# CURVES

def efficiency(vout, load, vin, i_in):
    """Output power over the power into the pump's input node (driver included), in percent."""
    if vin <= 0 or i_in <= 0:
        raise CurvesError(f"no input power (vin {vin:.4g} V, i_in {i_in:.4g} A), so no efficiency")
    return 100 * vout * load / (vin * i_in)


def model_row(model, source, code, load=LOAD):
    vout = fit.settled_output(model, source, code, load)
    vin = fit.input_level(model, source, code, load)
    return vout, vin, efficiency(vout, load, vin, fit.input_current(model, code, load))


def check_model(run, model):
    """The rebuilt model must give the bench's own model outputs at the codes that it printed."""
    for name, printed in run.figures.items():
        if match := re.fullmatch(r"vout_model_(\d+)", name):
            vout = fit.settled_output(model, run.source, int(match[1]), LOAD)
            if abs(vout - printed) > MODEL_AGREEMENT:
                raise CurvesError(f"the model rebuilt from {run.folder / 'command.log'} gives {vout:.4f} V at code "
                                  f"{match[1]}, the bench printed {printed:.4f} V; fit.py differs from the run's")


def scratch_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def transistor_rows(run, model, scratch):
    os.environ["SIGNOFF_HEADER"] = str((run.folder / "header.spice").resolve())
    os.environ["SIGNOFF_NETLIST"] = str((run.folder / "cells.spice").resolve())
    rows, failures = [], []
    for code in CODES:
        vout_model, vin_model, efficiency_model = model_row(model, run.source, code)
        try:
            settled = fit.settled_run(scratch, code, LOAD, vout_model, vin_model)
            row = [code, fit.pump_hz(code), settled.vout, settled.vin, settled.i_in,
                   efficiency(settled.vout, LOAD, settled.vin, settled.i_in), vout_model, vin_model, efficiency_model]
        except (fit.FitError, measure.MeasureError, CurvesError) as error:
            failures.append(f"code {code}: {error}")
            print(f"curves: {run.corner} code {code} failed: {error}", file=sys.stderr, flush=True)
            continue
        rows.append(row)
        print(f"curves: {run.corner} code {code}: transistors {settled.vout:.4f} V {row[5]:.1f} %, "
              f"model {vout_model:.4f} V {efficiency_model:.1f} %", flush=True)
    return rows, failures


def title_line(run):
    return (f"# generated by aegboost/curves.py from model bench run {run.name} at corner {run.corner}: "
            f"{run.pump} with schematic clock driver, input {run.source:g} V behind 2 kOhm, load {LOAD * 1e6:g} uA")


def write_csv(path, run, rows):
    lines = [title_line(run), ",".join(COLUMNS)]
    for row in rows:
        code, f_hz, *values = row
        lines.append(",".join([str(code), f"{f_hz:.6g}"] + [f"{value:.6g}" for value in values]))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_failure(path, line, reasons):
    """A failed corner leaves a record that says so, rather than an old table or none."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([line] + [f"# failed: {reason}" for reason in reasons]) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m aegboost.curves")
    parser.add_argument("--run", required=True, help="the model bench's signoff --out folder")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--source", required=True, type=float, help="harvester input, V")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--scratch", type=Path, help="folder of the transistor runs (build/curves/<corner>)")
    options = parser.parse_args(arguments)

    fallback = (f"# generated by aegboost/curves.py from model bench run {Path(options.run).name} "
                f"at corner {options.corner}")
    try:
        run = bench_run(options.run, options.corner)
        if abs(run.source - options.source) > 1e-9:
            raise CurvesError(f"--source {options.source:g} V, but run {run.name} was made at {run.source:g} V")
        model = model_from(run.figures, run.folder / "command.log")
        check_model(run, model)
    except CurvesError as error:
        write_failure(options.out, fallback, [str(error)])
        raise SystemExit(f"curves: {options.corner}: {error}; {options.out} records the failure")

    scratch = scratch_folder(options.scratch or ROOT / "build" / "curves" / options.corner)
    rows, failures = transistor_rows(run, model, scratch)
    if failures:
        write_failure(options.out, title_line(run), failures)
        raise SystemExit(f"curves: {options.corner}: {len(failures)} of {len(CODES)} transistor runs failed "
                         f"({'; '.join(failures)}); {options.out} records the failure")
    write_csv(options.out, run, rows)
    print(f"curves: wrote {options.out}")


if __name__ == "__main__":
    main()
