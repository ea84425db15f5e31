"""The model bench: fit the real-number pump model at a corner, calibrate it with the start-up logic, and
compare it with transistor runs at codes 0, 15 and the chosen code.

Run by signoff as the command bench `model`, once a corner. Every figure that it prints comes from this
corner's own transistor runs and the model fitted to them here.
"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from aegboost import fit, measure

ROOT = Path(__file__).resolve().parent.parent
LOAD = 1e-6
SOURCES = [ROOT / "rtl/pump_model_tb.sv", ROOT / "rtl/pump_model.sv", ROOT / "rtl/aegboost_ctrl.sv"]
LOW_INPUT = 0.30

# input arrival after reset release, s; zero is the input present at reset
DELAYS = [0.0, 100e-6, 400e-6, 1e-3, 1.5e-3, 2e-3, 2.5e-3]

TABLE = re.compile(r"^model code (\d+) hz (\S+) vin (\S+) vout (\S+) strobe (\S+) tau (\S+)$")
RESULT = re.compile(r"^result (done|never) (\S+) code (\d+) no_pass ([01])$")


class BenchError(Exception):
    pass


@dataclass
class Calibration:
    name: str
    source: float
    done: bool
    t_done: float              # input to cal_done, or the whole run when cal_done never rose
    code: int
    settled: list              # model output at each code, 1 uA
    lowest: int                # lowest code whose settled output exceeds the trip, 16 for none

    @property
    def code_error(self):
        """Chosen code minus the lowest passing one; a search that ends in no code counts as code 16."""
        return (self.code if self.done else 16) - self.lowest


def compile_logic(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    image = folder / "pump_model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "pump_model_tb", "-o", str(image), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def parse_calibration(text, name, source, v_trip):
    """The model's table and the search's result from one run of rtl/pump_model_tb.sv."""
    table = {}
    results = []
    for line in text.splitlines():
        line = line.strip()
        if match := TABLE.match(line):
            try:
                table[int(match[1])] = float(match[4])
            except ValueError:
                raise BenchError(f"{name}: unreadable table line: {line}") from None
        elif match := RESULT.match(line):
            results.append(match)
        elif line.startswith(("model ", "result ")):
            raise BenchError(f"{name}: unreadable line: {line}")
    if sorted(table) != list(range(16)):
        raise BenchError(f"{name}: the model's table has codes {sorted(table)}, not 0 to 15")
    if len(results) != 1:
        raise BenchError(f"{name}: {len(results)} result lines, one expected")
    status, span, code, _ = results[0].groups()
    settled = [table[code_] for code_ in range(16)]
    passing = [code_ for code_ in range(16) if settled[code_] > v_trip]
    try:
        span = float(span)
    except ValueError:
        raise BenchError(f"{name}: unreadable time {span}") from None
    return Calibration(name, source, status == "done", span, int(code), settled,
                       passing[0] if passing else 16)


def calibrate(folder, image, model, name, source, delay=0.0, v_start=None, record=None):
    arguments = ["vvp", "-n", str(image), *model.plusargs(), f"+source={source:.6g}",
                 f"+input_delay={delay:.6g}", f"+load={LOAD:.6g}"]
    if v_start is not None:
        arguments.append(f"+v_start={v_start:.6g}")
    if record is not None:
        arguments.append(f"+record={record}")
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return parse_calibration(done.stdout, name, source, model.v_trip)


def check_table(model, calibration, source):
    """The Icarus model's settled outputs must equal the fit's own equations."""
    for code, value in enumerate(calibration.settled):
        expected = fit.settled_output(model, source, code, LOAD)
        if abs(value - expected) > 1e-5:
            raise BenchError(f"rtl/pump_model.sv gives {value:.6f} V at code {code}, the fit's equations "
                             f"{expected:.6f} V")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    source = float(os.environ["SIGNOFF_VIN"])

    # FIT
    model, points, output_rms, input_rms = fit.fit_corner(folder, source)
    v_settled = fit.settled_output(model, source, fit.START_CODE, LOAD)
    v_stop = model.v_trip + 0.005 if v_settled > model.v_trip + 0.005 else 10.0
    time, vout = fit.start_run(folder, LOAD, v_stop)
    start = fit.fit_start(time, vout, v_settled, model.v_trip)
    if start is None:
        # The transistors never leave zero, so neither does the model within any run.
        model.t_delay, model.tau_start, start_rms = 1.0, 1e-3, 0.0
    else:
        model.t_delay, model.tau_start, start_rms = start

    figures = {"alpha": model.alpha, "r_on_kohm": model.r_on / 1e3, "r_on_wide_kohm": model.r_on_wide / 1e3,
               "i_x_na": model.i_x * 1e9, "i_0_ua": model.i_0 * 1e6, "i_0_wide_ua": model.i_0_wide * 1e6,
               "k_f_pa_per_hz": model.k_f * 1e12, "k_f_wide_pa_per_hz": model.k_f_wide * 1e12,
               "v_trip": model.v_trip, "fit_rms_mv": output_rms * 1e3, "fit_input_rms_na": input_rms * 1e9,
               "fit_drift_mv": max(abs(p.drift) for p in points) * 1e3,
               "fit_windows": max(p.windows for p in points),
               "t_delay_us": model.t_delay * 1e6, "tau_start_us": model.tau_start * 1e6,
               "start_fit_rms_mv": start_rms * 1e3, "t_edge_ns": model.t_edge * 1e9,
               "collapsed_points": sum(not fit.lifts(p) for p in points)}
    for suffix in ("", "_wide"):
        if math.isfinite(getattr(model, f"i_sat{suffix}")):
            figures[f"i_sat{suffix}_ua"] = getattr(model, f"i_sat{suffix}") * 1e6
            figures[f"v_collapse{suffix}"] = getattr(model, f"v_collapse{suffix}")
    if model.swing_min > 0:
        figures["swing_min"] = model.swing_min
    transistor_rise = fit.crossing(time, vout, model.v_trip)
    model_rise = fit.model_rise_time(model, v_settled)
    if transistor_rise is not None and model_rise is not None:
        figures["start_transistor_ms"] = transistor_rise * 1e3
        figures["start_model_ms"] = model_rise * 1e3
        figures["start_error"] = 100 * (model_rise - transistor_rise) / transistor_rise
    measure.show(figures)

    # CALIBRATION
    image = compile_logic(folder)
    cases = [calibrate(folder, image, model, "input_at_reset", source, record="record.txt")]
    check_table(model, cases[0], source)
    cases += [calibrate(folder, image, model, f"input_after_{delay * 1e6:.0f}us", source, delay)
              for delay in DELAYS[1:]]
    cases.append(calibrate(folder, image, model, "input_low", LOW_INPUT))
    for case in cases:
        state = f"code {case.code}" if case.done else "no code"
        print(f"# {case.name}: {state}, t_done {case.t_done * 1e3:.3f} ms, lowest passing code "
              f"{case.lowest if case.lowest < 16 else 'none'}")

    # A case in which no code's settled output reaches the trip has no calibration time: the logic must
    # then hold no_pass high, which code_error judges. t_done is the worst over the other cases.
    timed = [case for case in cases if case.lowest < 16]
    worst_code = max(cases, key=lambda case: abs(case.code_error))
    reset = cases[0]
    figures = {"code_error": worst_code.code_error, "code_error_at_reset": reset.code_error,
               "cases_without_pass": len(cases) - len(timed)}
    if timed:
        worst_time = max(timed, key=lambda case: case.t_done)
        figures |= {"t_done": worst_time.t_done * 1e3, "t_done_at_reset": reset.t_done * 1e3}
        print(f"# worst t_done in case {worst_time.name}")
    if reset.done:
        figures["chosen_code"] = reset.code
    measure.show(figures)
    print(f"# worst code_error in case {worst_code.name}")
    for case in cases:
        if case.lowest == 16:
            print(f"# {case.name}: no code reaches the trip in the model, so the case has no calibration time")

    # COMPARISON
    # Codes 0 and 15 and the chosen code at 1 uA, none of them a fitted point. Each run starts from the
    # model's settled output, or from the trip level where the model predicts less, because the pump
    # can hold from the trip level a load that it cannot lift from below (doc/notes/pump-load-knee.md).
    compared = {}
    codes = [0, 15] + ([reset.code] if reset.done and reset.code not in (0, 15) else [])
    for code in codes:
        predicted = reset.settled[code]
        run = fit.settled_run(folder, code, LOAD, max(predicted, fit.TRIP_NOMINAL), source, strict=False)
        if not run.settled:
            print(f"# code {code}: the transistor output still drifts by {run.drift * 1e3:+.2f} mV a window after "
                  f"{run.windows} windows, so the mean of its last window stands for it")
        compared[code] = (predicted - run.vout) * 1e3
        measure.show({f"vout_transistor_{code}": run.vout, f"vout_model_{code}": predicted,
                      f"drift_{code}_mv": run.drift * 1e3})
    figures = {"error_lowest": compared[0], "error_highest": compared[15]}
    if reset.done:
        figures["error_chosen"] = compared[reset.code]
    measure.show(figures)


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, measure.MeasureError, BenchError) as error:
        raise SystemExit(f"model: {error}")
