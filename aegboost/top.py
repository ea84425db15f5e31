"""Whole circuit with the start-up logic searching: calibrate, settle and measure at the chosen code.

Run by signoff as the command bench `top`, once a corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. It prints its figures as `name = value` and exits non-zero when ngspice fails or
writes nothing usable, and when the calibration ended without a code that holds the output.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from aegboost import body_bias, cells, fit, measure
from aegboost import model as model_bench
from aegboost.fit import C_FLY, C_OUT, STAGES

ROOT = Path(__file__).resolve().parent.parent
LOAD = 1e-6
SETTLING_TAUS = 5
FIRST_END = 1e-3              # earliest end of a run
STOP = 3.3e-3                 # end of a run whose calibration has not finished
STOP_MAX = 8e-3               # end of a run whose output is still moving
MEASURE_SECONDS = 150e-6      # whole pump periods within the last 150 us
SETTLED_STEP = 0.5e-3         # largest change of the window mean over each of the last two windows
VECTORS = ["i(vharvester)", "i(vdriver_meter)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
           "v(cal_done)", "v(no_pass)"] + body_bias.vectors()


def pump_hz(code):
    if not 0 <= code <= 15 or int(code) != code:
        raise measure.MeasureError(f"pump code {code} is not one of 0 to 15")
    return fit.pump_hz(code)


def output_tau(code):
    """Settling time constant of the output at a code, N C_out / (2 f C_fly)."""
    return STAGES * C_OUT / (2 * pump_hz(code) * C_FLY)


def deck(folder, corner, supply):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # ngspice lowers the case of a d_cosim path, so the compiled logic is linked here under a plain name
    logic = ROOT / "build/rtl/aegboost_ctrl.vvp"
    if not logic.exists():
        raise SystemExit(f"top: {logic} is missing; run make rtl")
    link = folder / "control.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(logic)
    harness = (ROOT / "benches/control_logic.sp").read_text().replace('"$ROOT/build/rtl/aegboost_ctrl.vvp"', '"./control.vvp"')
    if '"./control.vvp"' not in harness:
        raise SystemExit("top: benches/control_logic.sp no longer names $ROOT/build/rtl/aegboost_ctrl.vvp")
    (folder / "control_logic.sp").write_text(harness)
    (folder / "standard_cells.sp").write_text(cells.kit_cells(sorted(set(re.findall(r"sky130_fd_sc_hd__\w+", harness)))))

    return f"""whole circuit, logic searching from 1.30 V at corner {corner}
.include {header}
.include {netlist}
.include {ROOT / 'circuits/aegboost.sp'}
.include standard_cells.sp
.include control_logic.sp
.param manual_level=0 code_manual_value=0 input_at_zero=1 input_delay=0 input_rise=1u
.include {ROOT / 'benches/harness.inc'}
xdut vin vin_driver vout vref vdd 0 clk_pump clk_pump_n clk_wide_up clk_wide_up_n clk_wide_down clk_wide_down_n
+ sense_en_n cmp_clk cmp_out aegboost

* The output starts at the trip level with the stage nodes spread evenly below it.
.ic v(vout)=1.30 v(xdut.xpump.n3)=1.06 v(xdut.xpump.n2)=0.83 v(xdut.xpump.n1)=0.59
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* The logic's XSPICE devices would make ngspice lower trtol from 7 to 1 for the whole circuit.
* xtrtol keeps the default of the analog benches, which also removes the trapezoidal overshoot on
* the clock nodes (doc/notes/cosim-digital-clock.md).
set xtrtol=7
save {' '.join(VECTORS)}

* TIMING
* The run goes window by window from {FIRST_END * 1e3:g} ms. It ends at the first window end at which cal_done
* has been high for {SETTLING_TAUS} output time constants and three windows, and the output's mean has moved
* less than {SETTLED_STEP * 1e3:g} mV over each of the last two windows; at the first window end at which
* no_pass is high and cal_done low, because from a start at 1.30 V code 11 has then failed its check and
* three rechecks, so no code of the search holds the output and there is no code to measure; at
* {STOP * 1e3:g} ms when cal_done is still low there; and at {STOP_MAX * 1e3:g} ms at the latest. A window is
* the whole periods of the chosen code within {MEASURE_SECONDS * 1e6:g} us, or {MEASURE_SECONDS * 1e6:g} us while the calibration runs.
let half = {supply / 2}
let t_end = {FIRST_END}
let t_cap = {STOP_MAX}
let windows = 0
stop when time > $&t_end
tran 50n $&t_cap
while t_end < t_cap
  let last = length(time) - 1
  if v(cal_done)[last] lt half
    if v(no_pass)[last] gt half
      break
    end
    if t_end ge {STOP}
      break
    end
    let t_end = t_end + {MEASURE_SECONDS}
    if t_end gt {STOP}
      let t_end = {STOP}
    end
    let windows = windows + 1
    delete all
    stop when time > $&t_end
    resume
    continue
  end
  let code = 8*(v(code3)[last] gt half) + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
  let period = 2*(16 - code)/3.2e6
  let window = period*floor({MEASURE_SECONDS}/period)
  let mean_last = -99
  let mean_before = -99
  let mean_earlier = -99
  let from_last = t_end - window
  let from_before = t_end - 2*window
  let from_earlier = t_end - 3*window
  let from_done = from_last - {SETTLING_TAUS * STAGES * C_OUT / (2 * C_FLY):g}*period
  if from_earlier lt from_done
    let from_done = from_earlier
  end
  let done_since = -99
  meas tran done_since find v(cal_done) at=$&from_done > measures.log
  meas tran mean_last avg v(vout) from=$&from_last to=$&t_end > measures.log
  meas tran mean_before avg v(vout) from=$&from_before to=$&from_last > measures.log
  meas tran mean_earlier avg v(vout) from=$&from_earlier to=$&from_before > measures.log
  if mean_last = -99
    echo "top: a window measure failed"
    quit 1
  end
  if mean_before = -99
    echo "top: a window measure failed"
    quit 1
  end
  if mean_earlier = -99
    echo "top: a window measure failed"
    quit 1
  end
  if done_since = -99
    echo "top: the cal_done measure failed"
    quit 1
  end
  if done_since gt half
    if abs(mean_last - mean_before) lt {SETTLED_STEP}
      if abs(mean_before - mean_earlier) lt {SETTLED_STEP}
        break
      end
    end
  end
  let t_end = t_end + window
  let windows = windows + 1
  delete all
  stop when time > $&t_end
  resume
end
echo "windows after the first end: $&windows"
wrdata top.txt {' '.join(VECTORS)}
quit
.endc
.end
"""


def level(values, supply):
    return values > supply / 2


def last_rise(time, high):
    """Time at which a logic record last went high, nan when it never did."""
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    if rises.size:
        return float(time[rises[-1]])
    return float(time[0]) if high[0] else float("nan")


def calibration_faults(finished, no_pass, t_done, start, code):
    """Reasons the output figures of a run must not be printed; empty when the calibration holds."""
    faults = []
    if not finished:
        faults.append("cal_done is low at the end of the run")
    if no_pass:
        faults.append("no_pass is high at the end of the run")
    if finished:
        settled = t_done + SETTLING_TAUS * output_tau(code)
        if start < settled:
            faults.append(f"the measurement window starts at {start * 1e3:.3f} ms, less than {SETTLING_TAUS} output "
                          f"time constants ({SETTLING_TAUS * output_tau(code) * 1e6:.0f} us at code {code}) after "
                          f"cal_done rose at {t_done * 1e3:.3f} ms")
    return faults


def model_choice(folder, source):
    """The code that the model, fitted here at this corner, chooses from an output started at the trip level."""
    folder.mkdir(exist_ok=True)
    fitted, *_ = fit.fit_corner(folder, source)
    image = model_bench.compile_logic(folder)
    return model_bench.calibrate(folder, image, fitted, "from_trip_level", source, v_start=1.30)


def held_verdict(run, v_trip):
    """Whether a held run's output settles over the trip. A run still drifting after its last window
    counts only when it drifts away from the trip, where its settled output lies on the same side."""
    above = run.vout > v_trip
    if not run.settled and (run.drift > 0) != above:
        raise measure.MeasureError(f"the held run at code {run.code} still drifts by {run.drift * 1e3:+.2f} mV a "
                                   f"window towards the trip ({run.vout:.4f} V against {v_trip:.4f} V)")
    return above


def lowest_holding(chosen, holds):
    """Lowest code from 0 to 15 whose held output settles over the trip, or 16 for none.

    holds(code) runs one held code. The codes next to the chosen one are run first, so a search that
    ended at the lowest holding code needs two runs, and the rest is bisected on the search's own premise
    that every code above a holding one holds too.
    """
    if holds(chosen):
        if chosen == 0 or not holds(chosen - 1):
            return chosen
        low, high = 0, chosen - 1
    else:
        if chosen == 15:
            return 16
        if holds(chosen + 1):
            return chosen + 1
        low, high = chosen + 2, 16
    while low < high:
        middle = (low + high) // 2
        if holds(middle):
            high = middle
        else:
            low = middle + 1
    return low


def held_codes(folder, source, chosen, v_trip):
    """Pump and driver held at codes from the chosen one outward, each from the trip level until settled;
    prints each run and returns the lowest code that holds."""
    folder.mkdir(exist_ok=True)

    def holds(code):
        run = fit.settled_run(folder, code, LOAD, fit.TRIP_NOMINAL, source, strict=False)
        measure.show({f"held_vout_{code}": run.vout, f"held_drift_{code}_mv": run.drift * 1e3,
                      f"held_windows_{code}": run.windows})
        return held_verdict(run, v_trip)

    return lowest_holding(chosen, holds)


def held_trip(folder):
    folder.mkdir(exist_ok=True)
    return fit.trip_run(folder)


def corner_input(corner):
    """The input level that the limits give a corner, None for a corner that they do not name."""
    for entry in tomllib.loads((ROOT / "signoff/aegboost.limits.toml").read_text()).get("corner", []):
        if entry["name"] == corner:
            return entry.get("params", {}).get("vin")
    return None


def main():
    parser = argparse.ArgumentParser(description="whole circuit with the start-up logic searching")
    parser.add_argument("--held-codes", action="store_true",
                        help="judge the chosen code against pump and driver held at single codes on transistors, "
                             "in place of the model fitted at this corner")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    supply = float(os.environ["SIGNOFF_VDD"])
    source = float(os.environ["SIGNOFF_VIN"])
    (folder / "top.sp").write_text(deck(folder, corner, supply))

    # The model's fit runs beside the whole circuit, as one more ngspice process at a time. The function
    # row reads code_agreement at each corner's own input only, so a run at another input (the 0.30 V
    # point) fits no model.
    # With --held-codes the trip deck runs beside the whole circuit instead, and single codes follow it.
    nominal = corner_input(corner)
    fit_here = not arguments.held_codes and (nominal is None or abs(nominal - source) < 1e-9)
    with ThreadPoolExecutor(max_workers=1) as pool:
        model_run = pool.submit(model_choice, folder / "model", source) if fit_here else None
        trip_run = pool.submit(held_trip, folder / "held") if arguments.held_codes else None
        with open(folder / "ngspice.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "top.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        model_result = None
        v_trip = trip_run.result() if trip_run is not None else None
        if arguments.held_codes:
            print("# no code_agreement: the chosen code is judged against held codes on transistors")
        elif model_run is None:
            print(f"# no code_agreement: the model is fitted at this corner's own input, {nominal} V")
        else:
            try:
                model_result = model_run.result()
            except (fit.FitError, model_bench.BenchError, measure.MeasureError) as error:
                # The whole circuit's figures stand without the model; only code_agreement is lost.
                print(f"# no code_agreement, because the model failed: {error}")
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^Error", text):
        print(text[-3000:], file=sys.stderr)
        raise SystemExit(f"top: ngspice failed (exit {done.returncode}); see {folder / 'ngspice.log'}")

    data = measure.read_columns(folder / "top.txt", VECTORS)
    time = data["time"]

    # CALIBRATION
    done_at = level(data["v(cal_done)"], supply)
    code = sum(int(level(data[f"v(code{bit})"], supply)[-1]) << bit for bit in range(4))
    finished = bool(done_at[-1])
    no_pass = bool(level(data["v(no_pass)"], supply)[-1])
    t_done = last_rise(time, done_at)

    period = 1 / pump_hz(code)
    count = max(1, int(MEASURE_SECONDS / period))
    start, stop = measure.whole_periods(time, period, count)

    # The first microsecond is left out: the operating point has both phases high until the logic's
    # reset reaches the driver.
    body_peak, well_peak = body_bias.peaks(data, start=1e-6)

    calibration = {"chosen_code": code, "cal_done": int(finished), "no_pass": int(no_pass)}
    if model_result is not None:
        # A search that ends in no code counts as code 16 on either side.
        model_code = model_result.code if model_result.done else 16
        calibration |= {"model_code": model_code, "code_agreement": (code if finished else 16) - model_code}
    if finished:
        calibration["t_cal_done_ms"] = t_done * 1e3
    calibration |= {"body_bias_peak": body_peak, "pwell_above_dnw": well_peak, "window_start_ms": start * 1e3}

    # HELD CODES
    # The lowest holding code is looked for even when the calibration failed, so the run shows how far off
    # the search was.
    if v_trip is not None:
        lowest = held_codes(folder / "held", source, code, v_trip)
        calibration |= {"v_trip": v_trip, "lowest_holding_code": lowest,
                        "code_error": (code if finished else 16) - lowest}

    # A failed calibration prints why and no output figure, so a dead or unsettled output passes no row.
    faults = calibration_faults(finished, no_pass, t_done, start, code)
    if faults:
        measure.show(calibration)
        raise SystemExit("top: no output figures, because " + "; ".join(faults))

    # MEASUREMENT
    i_in = -data["i(vharvester)"]
    i_driver = data["i(vdriver_meter)"]
    # the bench load of benches/harness.inc, 1 uA once the output is above about 0.2 V
    load = LOAD * np.tanh(np.maximum(data["v(vout)"], 0.0) / 0.1)
    vout_mean = measure.mean(time, data["v(vout)"], start, stop)
    # drift: the window's mean less that of the equal window just before it
    before = measure.mean(time, data["v(vout)"], 2 * start - stop, start)
    efficiency = measure.efficiency(time, data["v(vout)"], load, data["v(vin)"], i_in, C_OUT, start, stop)
    ripple = measure.ripple_pp(time, data["v(vout)"], start, stop)
    input_total = measure.mean(time, i_in, start, stop)
    input_driver = measure.mean(time, i_driver, start, stop)
    ideal = (STAGES + 1) * LOAD

    measure.show({
        "vout_mean": vout_mean,
        "efficiency": efficiency,
        "ripple_pp": ripple * 1e3,
        "vout_drift_mv": (vout_mean - before) * 1e3,
        **calibration,
        "window_periods": count,
        "input_current_ua": input_total * 1e6,
        "input_pump_ua": (input_total - input_driver) * 1e6,
        "input_driver_ua": input_driver * 1e6,
        "input_ideal_ua": ideal * 1e6,
        "input_excess_ua": (input_total - ideal) * 1e6,
    })


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, cells.CellError, fit.FitError, model_bench.BenchError) as error:
        raise SystemExit(f"top: {error}")
