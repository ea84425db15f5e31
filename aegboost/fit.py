"""Fit of the real-number pump model to transistor runs of pump, driver, divider and comparator at one corner.

The settled output V_out = V_in + N(alpha V_in - (I_L + I_x)(R_on + R_eq/2)) is linear in alpha and I_x once
R_on is fixed, so R_on is found by a one-dimensional search and the other two by least squares at each
trial. The input current (N+1) I_L + I_0 + k_f f is linear in I_0 and k_f.
"""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aegboost import cells, measure

ROOT = Path(__file__).resolve().parent.parent
STAGES = 4
C_FLY = 50e-12
C_OUT = 200e-12
R_SOURCE = 2e3
REFERENCE_HZ = 3.2e6
TRIP_NOMINAL = 1.30

# Code 14 rather than 13: at code 13 the transfer is nearly complete, which left R_on unresolved and put
# the model 84 mV high at code 15 at typical.
FIT_CODES = (2, 14)
# At code 2 the pump holds 1 uA at 1.34 V at typical, but at 1.25 uA its output runs down over
# milliseconds towards 1.0 V, and at 2 uA to 0.08 V. The loads therefore stay on the linear part of the
# load line, and neither is the 1 uA of the compared points.
FIT_LOADS = (0.5e-6, 0.9e-6)
START_CODE = 14
START_STOP = 2e-3             # longest run from zero
R_ON_RANGE = (10.0, 1e6)      # search range of the switch resistance, ohm
TIME_STEP = "20n"
# Near 1 uA at the low codes the pump works close to the knee of its load line, where its output
# settles over milliseconds. Each run therefore lasts RUN_SECONDS, and its settled output is the
# geometric extrapolation of the means of its last three sixths.
RUN_SECONDS = 600e-6
SETTLED_STEP = 1e-3           # V, a last step below which the record counts as settled
EXTRAPOLATION_LIMIT = 50e-3   # V


class FitError(Exception):
    pass


@dataclass
class Settled:
    code: int
    load: float
    vout: float
    vin: float
    i_in: float
    extrapolation: float      # settled output less the mean of the last window, V
    approached: bool = True   # False where the record was still moving and vout is its last window's mean


@dataclass
class Model:
    alpha: float
    r_on: float
    i_x: float
    i_0: float
    k_f: float
    v_trip: float
    t_delay: float = 1.0
    tau_start: float = 1e-3

    def plusargs(self):
        return [f"+{name}={getattr(self, name):.9e}" for name in
                ("alpha", "r_on", "i_x", "i_0", "k_f", "t_delay", "tau_start", "v_trip")]


# EQUATIONS
# The same as rtl/pump_model.sv, which the model bench cross-checks through the model's own table.

def pump_hz(code):
    return REFERENCE_HZ / (2 * (16 - code))


def r_eq_half(code, r_on):
    f = pump_hz(code)
    return 1 / (2 * f * C_FLY) / math.tanh(1 / (4 * f * r_on * C_FLY))


def input_level(model, source, code, load):
    i_in = (STAGES + 1) * load + model.i_0 + model.k_f * pump_hz(code)
    return max(source - R_SOURCE * i_in, 0.0)


def settled_output(model, source, code, load):
    v_in = input_level(model, source, code, load)
    v_out = v_in + STAGES * (model.alpha * v_in - (load + model.i_x) * (model.r_on + r_eq_half(code, model.r_on)))
    return max(v_out, 0.0)


# FITS

def _output_terms(points, r_on):
    resistance = np.array([r_on + r_eq_half(p.code, r_on) for p in points])
    vin = np.array([p.vin for p in points])
    vout = np.array([p.vout for p in points])
    load = np.array([p.load for p in points])
    rows = np.column_stack([STAGES * vin, -STAGES * resistance])
    return rows, vout - vin + STAGES * load * resistance


def _output_residual(points, r_on):
    """RMS error and (alpha, I_x) at one R_on; I_x is a leakage and junction loss, so never below zero."""
    rows, target = _output_terms(points, r_on)
    solution, *_ = np.linalg.lstsq(rows, target, rcond=None)
    if solution[1] < 0:
        alpha, *_ = np.linalg.lstsq(rows[:, :1], target, rcond=None)
        solution = np.array([alpha[0], 0.0])
    return float(np.sqrt(np.mean((rows @ solution - target) ** 2))), solution


def fit_output(points):
    """alpha, R_on, I_x and the RMS error in volts of the settled output at the fitted points."""
    if len({p.code for p in points}) < 2 or len({p.load for p in points}) < 2:
        raise FitError("the output fit needs two codes and two loads")

    # R_on at the lower end of the range is a switch negligible against R_eq/2, a fit that has
    # converged on its bound; at the upper end the output does not follow the equation.
    grid = np.geomspace(*R_ON_RANGE, 241)
    errors = [_output_residual(points, r)[0] for r in grid]
    best = int(np.argmin(errors))
    if best == len(grid) - 1:
        raise FitError(f"the output fit did not converge: the best R_on lies at the top of the search, "
                       f"{grid[best]:.3g} ohm")
    if best == 0:
        r_on = float(grid[0])
    else:
        low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(60):
            left = high - ratio * (high - low)
            right = low + ratio * (high - low)
            if _output_residual(points, math.exp(left))[0] <= _output_residual(points, math.exp(right))[0]:
                high = right
            else:
                low = left
        r_on = math.exp((low + high) / 2)
    rms, (alpha, i_x) = _output_residual(points, r_on)
    if not 0.2 < alpha < 1.5:
        raise FitError(f"the output fit gave alpha = {alpha:.3g}, outside 0.2 to 1.5")
    return float(alpha), r_on, float(i_x), rms


def fit_input(points):
    """I_0, k_f and the RMS error in amperes of the input current at the fitted points."""
    if len({p.code for p in points}) < 2:
        raise FitError("the input fit needs two codes")
    rows = np.array([[1.0, pump_hz(p.code)] for p in points])
    target = np.array([p.i_in - (STAGES + 1) * p.load for p in points])
    (i_0, k_f), *_ = np.linalg.lstsq(rows, target, rcond=None)
    rms = float(np.sqrt(np.mean((rows @ np.array([i_0, k_f]) - target) ** 2)))
    return float(i_0), float(k_f), rms


def crossing(time, values, level):
    """First time a record rises through a level, interpolated; None when it never does."""
    above = np.flatnonzero(values >= level)
    if above.size == 0:
        return None
    i = int(above[0])
    if i == 0:
        return float(time[0])
    fraction = (level - values[i - 1]) / (values[i] - values[i - 1])
    return float(time[i - 1] + fraction * (time[i] - time[i - 1]))


def fit_start(time, vout, v_settled, v_trip):
    """Delay and time constant of the rise from zero, V = V_s (1 - exp(-(t - t_d)/tau)).

    Fitted on -ln(1 - V/V_s), which is a line in t, over the record from 5 % of V_s up to the trip
    (or 95 % of V_s), with V_s the settled output of the fit. Returns (t_delay, tau, rms volts), or None
    when the output never reached 5 % of V_s.
    """
    if v_settled <= 0:
        raise FitError("the start fit needs a positive settled output")
    if vout.max() < 0.05 * v_settled:
        return None
    top = min(v_trip, 0.95 * v_settled)
    end = crossing(time, vout, top)
    span = time <= (end if end is not None else time[-1])
    chosen = span & (vout > 0.05 * v_settled) & (vout < top)
    if np.count_nonzero(chosen) < 10:
        raise FitError(f"the start fit has fewer than 10 samples between 5 % of the settled output and {top:.3f} V")
    slope, intercept = np.polyfit(time[chosen], -np.log(1 - vout[chosen] / v_settled), 1)
    if slope <= 0:
        raise FitError("the start fit did not converge: the output does not approach its settled value")
    tau = 1 / slope
    t_delay = max(-intercept / slope, 0.0)
    curve = np.where(time > t_delay, v_settled * (1 - np.exp(-(time - t_delay) / tau)), 0.0)
    rms = float(np.sqrt(np.mean((curve[span] - vout[span]) ** 2)))
    return float(t_delay), float(tau), rms


def model_rise_time(model, v_settled):
    """Time from the input to the trip on the model's rise from zero, None when it never gets there."""
    if v_settled <= model.v_trip:
        return None
    return model.t_delay + model.tau_start * math.log(v_settled / (v_settled - model.v_trip))


# TRANSISTOR RUNS

def _run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^Error", output):
        raise FitError(f"ngspice failed on {name} (exit {done.returncode}); see {folder / (name + '.log')}")
    return output


def _prepare(folder):
    path = folder / "standard_cells.sp"
    if not path.exists():
        try:
            path.write_text(cells.kit_cells(["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]))
        except cells.CellError as error:
            raise FitError(str(error)) from None


def _header(title):
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include standard_cells.sp
"""


def _start_levels(vout, vin):
    """Initial conditions with the stage nodes spread evenly from the input to the output."""
    nodes = " ".join(f"v(xpump.n{k})={vin + k * (vout - vin) / STAGES:.4f}" for k in range(1, STAGES))
    return f".ic v(vout)={vout:.4f} {nodes}"


def settled_value(means):
    """Settled level from the means of three equal, consecutive windows of an exponential approach."""
    first, second, third = means
    step, last = second - first, third - second
    if abs(last) < SETTLED_STEP:
        return third
    if step * last <= 0 or not 0 < last / step < 0.9:
        raise FitError(f"the record does not approach a level: window means {first:.4f}, {second:.4f}, "
                       f"{third:.4f} V")
    ratio = last / step
    return third + last * ratio / (1 - ratio)


def settled_run(folder, code, load, vout_start, vin_guess, strict=True):
    """Pump and driver at a code and load from vout_start, with the output's settled level.

    A record that does not approach a level fails, unless strict is False: then its last window's mean
    stands, marked as not approached, so that a compared point that collapses still gives a figure.
    """
    _prepare(folder)
    period = 1 / pump_hz(code)
    window = max(1, round(RUN_SECONDS / 6 / period)) * period
    stop = 6 * window
    name = f"settled_code{code}_{load * 1e9:.0f}na"
    vectors = "v(vout) v(vin) i(vharvester)"
    text = _header(f"pump and clock driver settled at code {code} with a {load * 1e6:g} uA load") + f"""
.param code={code} load={load:.6g}
.include {ROOT / 'benches/pump_driver.inc'}
{_start_levels(vout_start, vin_guess)}
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save {vectors}
tran {TIME_STEP} {stop:.9e}
wrdata {name}.txt {vectors}
quit
.endc
.end
"""
    _run(folder, name, text)
    data = measure.read_columns(folder / f"{name}.txt", ["v(vout)", "v(vin)", "i(vharvester)"])
    time = data["time"]
    end = float(time[-1])
    windows = [(end - k * window, end - (k - 1) * window) for k in (3, 2, 1)]
    try:
        means = [measure.mean(time, data["v(vout)"], *span) for span in windows]
        vin = measure.mean(time, data["v(vin)"], *windows[-1])
        i_in = -measure.mean(time, data["i(vharvester)"], *windows[-1])
    except measure.MeasureError as error:
        raise FitError(f"{name}: {error}") from None
    try:
        vout = settled_value(means)
    except FitError as error:
        if strict:
            raise FitError(f"{name}: {error}") from None
        return Settled(code, load, means[-1], vin, i_in, 0.0, approached=False)
    if abs(vout - means[-1]) > EXTRAPOLATION_LIMIT:
        raise FitError(f"{name}: the settled output lies {(vout - means[-1]) * 1e3:.1f} mV from the last window's "
                       f"mean, more than {EXTRAPOLATION_LIMIT * 1e3:.0f} mV")
    return Settled(code, load, vout, vin, i_in, vout - means[-1])


def start_run(folder, load, v_stop):
    """Pump and driver from all nodes at zero at START_CODE; the record ends at v_stop or START_STOP."""
    _prepare(folder)
    name = f"start_code{START_CODE}"
    vectors = "v(vout) v(vin)"
    zeros = " ".join(f"v(xpump.n{k})=0" for k in range(1, STAGES))
    text = _header(f"pump and clock driver from all nodes at zero at code {START_CODE}") + f"""
.param code={START_CODE} load={load:.6g}
.include {ROOT / 'benches/pump_driver.inc'}
.ic v(vout)=0 {zeros}
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save {vectors}
stop when v(vout) > {v_stop:.4f}
tran 50n {START_STOP:.6e} uic
wrdata {name}.txt {vectors}
quit
.endc
.end
"""
    _run(folder, name, text)
    data = measure.read_columns(folder / f"{name}.txt", ["v(vout)", "v(vin)"])
    return data["time"], data["v(vout)"]


def trip_run(folder):
    """The comparator trip referred to the output, from the trip deck's search at this corner."""
    deck = (ROOT / "benches/trip.sp").read_text().splitlines()
    body = [line for line in deck[1:] if not re.match(r"(?i)\.include\s+\.\./circuits/", line)]
    body = [line.replace(".include sense_window.inc", f".include {ROOT / 'benches/sense_window.inc'}")
            for line in body]
    if not any(str(ROOT / "benches/sense_window.inc") in line for line in body):
        raise FitError("benches/trip.sp no longer includes sense_window.inc")
    _prepare(folder)
    text = _header("trip point of divider and comparator for the model") + "\n".join(body) + "\n"
    output = _run(folder, "trip", text)
    found = re.findall(r"(?m)^error\s*=\s*(\S+)", output)
    if len(found) != 1:
        raise FitError(f"the trip run printed {len(found)} error lines; see {folder / 'trip.log'}")
    try:
        error_mv = float(found[0])
    except ValueError:
        raise FitError(f"the trip run printed error = {found[0]}") from None
    return TRIP_NOMINAL + error_mv / 1000


def fit_corner(folder, source):
    """The settled part of the model from the fit runs and the trip run; returns the model and its points."""
    points = []
    for code in FIT_CODES:
        for load in FIT_LOADS:
            points.append(settled_run(folder, code, load, 1.30, source))
    alpha, r_on, i_x, output_rms = fit_output(points)
    i_0, k_f, input_rms = fit_input(points)
    model = Model(alpha, r_on, i_x, i_0, k_f, trip_run(folder))
    return model, points, output_rms, input_rms
