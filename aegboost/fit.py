"""Fit of the real-number pump model to transistor runs of pump, driver, divider and comparator at one corner.

The settled output V_out = V_in + N(alpha V_in - (I_L + I_x)(R_on + R_eq/2)) is linear in alpha and I_x once
the switch resistances of the driver's two segments are fixed, so those are found by a search and the other
two by least squares at each trial. The input current I_L + N I_L + I_0 + k_f f tanh(1/(4 f t_edge)) is
linear in each segment's I_0 and k_f once the edge time constant is fixed, which a search finds in the same
way. The current through a segment saturates at its I_sat, read from the fit points where the pump
collapsed; once the transfers N I_L leave the segment too little for its own switching, the output
collapses to the segment's level V_c.
"""

import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aegboost import cells, measure

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build/fit_cache"
STAGES = 4
C_FLY = 100.8e-12
C_OUT = 201.6e-12
R_SOURCE = 2e3
REFERENCE_HZ = 3.2e6
TRIP_NOMINAL = 1.30
CODE_WIDE = 8                 # lowest code that clocks the driver's wide segment, as in rtl/aegboost_ctrl.sv

# Three points in the base segment and four in the wide one, at two loads in each, so that each
# segment's I_0 and k_f are determined and the four output constants (alpha, I_x and the two switch
# resistances) are fitted to seven points. Four points, one at each code and load, fitted the four
# constants exactly and missed codes 0 and 15 by 64 to 108 mV at tt and ff_hot
# (doc/notes/model-segment-fit.md). The wide segment has both loads at code 8 because at ss_cold it
# saturates at code 14.
OUTPUT_POINTS = ((2, 0.5e-6), (2, 0.9e-6), (6, 0.9e-6), (8, 0.5e-6), (8, 0.9e-6), (14, 0.5e-6), (14, 0.9e-6))

# The edge time constant shows only at code 15, so a point there at half the compared load enters the
# input fit, and the saturation and collapse where it collapses. It stays out of the output fit, so
# that the compared output at code 15 is still a prediction of the output equation.
EDGE_POINT = (15, 0.5e-6)
FIT_POINTS = OUTPUT_POINTS + (EDGE_POINT,)
START_CODE = 11               # the logic's check code
# At ss_cold the output from zero crosses the trip at code 11 only after about 4.4 ms
# (doc/notes/cold-start-slow-corner.md), and a run stops once it is 5 mV over the trip.
START_STOP = 5e-3             # longest run from zero
# The start fit reads the rise up to the trip, where the logic decides. At ss_cold the trip lies only
# 21 mV under the model's settled output at code 11, and a fit that stopped at 95 % of it never saw
# the slow last part of the rise (doc/notes/cold-start-slow-corner.md).
START_MARGIN = 0.01           # V
R_ON_RANGE = (10.0, 1e6)      # search range of the switch resistance, ohm
T_EDGE_RANGE = (1e-9, 1e-6)   # search range of the edge time constant, s
TIME_STEP = "20n"

# SETTLING
# A run goes on window by window and counts as settled once its last two window means have each moved
# less than SETTLED_DRIFT from the one before. The first window holds the start from the initial levels
# and is never compared.
WINDOW_SECONDS = 100e-6       # rounded up to whole pump periods
SETTLED_DRIFT = 0.5e-3        # V a window
# At ss_cold the collapsing base-segment run at code 2 and 0.9 uA falls for about 3 ms and then creeps
# near 0.1 V; with the 1200 um base pull-down it settled at the 39th window.
MAX_WINDOWS = 50


class FitError(Exception):
    pass


@dataclass
class Settled:
    code: int
    load: float
    vout: float               # mean of the last window, V
    vin: float
    i_in: float
    drift: float              # last window mean less the one before, V
    windows: int = 4
    settled: bool = True      # False where a compared run still drifted after MAX_WINDOWS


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
    r_on_wide: float | None = None     # each None follows its base value, as in rtl/pump_model.sv
    i_0_wide: float | None = None
    k_f_wide: float | None = None
    t_edge: float = 0.0                # zero for edges that always finish
    i_sat: float = math.inf            # infinite for a segment that lifted at every fit point
    i_sat_wide: float = math.inf
    v_collapse: float = 0.0
    v_collapse_wide: float = 0.0
    swing_min: float = 0.0

    def plusargs(self):
        names = ["alpha", "r_on", "i_x", "i_0", "k_f", "t_delay", "tau_start", "v_trip"]
        names += [name for name in ("r_on_wide", "i_0_wide", "k_f_wide") if getattr(self, name) is not None]
        names += [name for name in ("t_edge",) if self.t_edge > 0]
        for segment in ("", "_wide"):
            if math.isfinite(getattr(self, f"i_sat{segment}")):
                names += [f"i_sat{segment}", f"v_collapse{segment}"]
        names += [name for name in ("swing_min",) if self.swing_min > 0]
        return [f"+{name}={getattr(self, name):.9e}" for name in names]


# EQUATIONS
# The same as rtl/pump_model.sv, which the model bench cross-checks through the model's own table.

def pump_hz(code):
    return REFERENCE_HZ / (2 * (16 - code))


def wide(code):
    return code >= CODE_WIDE


def segment_value(model, code, name):
    """The wide segment's value of a constant from CODE_WIDE up where it is given, else the base value."""
    wide_value = getattr(model, f"{name}_wide")
    return wide_value if wide(code) and wide_value is not None else getattr(model, name)


def switch_resistance(model, code):
    return segment_value(model, code, "r_on")


def edge_share(t_edge, code):
    """Share of its full swing that an inner node of the driver reaches in a half period, for edges of time
    constant t_edge; the switching charge a cycle falls by the same share."""
    return math.tanh(1 / (4 * pump_hz(code) * t_edge)) if t_edge > 0 else 1.0


def idle_current(model, code):
    """Input current beyond the transfer, I_0 + k_f f tanh(1/(4 f t_edge)), of the segments that run at
    the code."""
    per_hz = segment_value(model, code, "k_f") * edge_share(model.t_edge, code)
    return segment_value(model, code, "i_0") + per_hz * pump_hz(code)


def saturation_current(model, code):
    return model.i_sat_wide if wide(code) else model.i_sat


def segment_current(model, code, load):
    """Current that the running segments pass: the N transfers of the load and their own idle current, up
    to the saturation current I_sat."""
    return min(STAGES * load + idle_current(model, code), saturation_current(model, code))


def swing_share(model, code, load):
    """Share of the full phase swing, s = (I_sat - N I_L) / (I_0 + k_f f ...), at most 1. A saturated
    segment still passes the transfers and loses swing, and with it idle current."""
    idle = idle_current(model, code)
    spare = saturation_current(model, code) - STAGES * load
    if spare >= idle:
        return 1.0
    return spare / idle if idle > 0 else 0.0


def collapse_level(model, code):
    return model.v_collapse_wide if wide(code) else model.v_collapse


def r_eq_half(code, r_on):
    f = pump_hz(code)
    return 1 / (2 * f * C_FLY) / math.tanh(1 / (4 * f * r_on * C_FLY))


def input_current(model, code, load):
    return load + segment_current(model, code, load)


def input_level(model, source, code, load):
    return max(source - R_SOURCE * input_current(model, code, load), 0.0)


def settled_output(model, source, code, load):
    """V_in + N(alpha V_in - (I_L + I_x)(R_on + R_eq/2)), or the collapse level V_c once the swing share
    is at or below swing_min, where the pump's switches no longer turn on.

    The swing share decides the collapse only. As a factor on alpha it drove the fit at ss_cold to
    alpha = 1.6 (doc/notes/model-segment-fit.md).
    """
    if swing_share(model, code, load) <= model.swing_min:
        return collapse_level(model, code)
    r_on = switch_resistance(model, code)
    v_in = input_level(model, source, code, load)
    v_out = v_in + STAGES * (model.alpha * v_in - (load + model.i_x) * (r_on + r_eq_half(code, r_on)))
    return max(v_out, 0.0)


# FITS

def _segments(points):
    base = [p for p in points if not wide(p.code)]
    upper = [p for p in points if wide(p.code)]
    return base, upper


def lifts(point):
    """Whether the pump still lifts at a fitted point; a segment that cannot pass the current leaves the
    output under its input."""
    return point.vout > point.vin


def edge_point(point):
    return point.code == EDGE_POINT[0] and math.isclose(point.load, EDGE_POINT[1])


def _output_terms(points, r_on, r_on_wide):
    switches = [r_on_wide if wide(p.code) else r_on for p in points]
    resistance = np.array([r + r_eq_half(p.code, r) for p, r in zip(points, switches)])
    vin = np.array([p.vin for p in points])
    vout = np.array([p.vout for p in points])
    load = np.array([p.load for p in points])
    rows = np.column_stack([STAGES * vin, -STAGES * resistance])
    return rows, vout - vin + STAGES * load * resistance


def _output_residual(points, r_on, r_on_wide):
    """RMS error and (alpha, I_x) at one pair of switch resistances; I_x is a leakage and junction loss,
    so never below zero."""
    rows, target = _output_terms(points, r_on, r_on_wide)
    solution, *_ = np.linalg.lstsq(rows, target, rcond=None)
    if solution[1] < 0:
        alpha, *_ = np.linalg.lstsq(rows[:, :1], target, rcond=None)
        solution = np.array([alpha[0], 0.0])
    return float(np.sqrt(np.mean((rows @ solution - target) ** 2))), solution


def _golden(error, low, high):
    """Minimum of error over log(R) between two logarithms, by golden section."""
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if error(math.exp(left)) <= error(math.exp(right)):
            high = right
        else:
            low = left
    return math.exp((low + high) / 2)


def fit_output(points):
    """alpha, R_on of the base and of the wide segment, I_x and the RMS error in volts of the settled
    output at the fitted points where the pump lifts, the edge point left out."""
    lifting = [p for p in points if lifts(p) and not edge_point(p)]
    base, upper = _segments(lifting)
    for name, segment in (("base", base), ("wide", upper)):
        if not segment:
            raise FitError(f"the output fit needs a point that lifts in the {name} segment (codes "
                           f"{'below' if name == 'base' else 'from'} {CODE_WIDE})")
    if len({p.load for p in upper}) < 2:
        raise FitError(f"the output fit needs two loads in the wide segment (codes from {CODE_WIDE})")

    def error(r_on, r_on_wide):
        return _output_residual(lifting, r_on, r_on_wide)[0]

    # R_on at the lower end of the range is a switch negligible against R_eq/2, a fit that has
    # converged on its bound; at the upper end the output does not follow the equation.
    grid = np.geomspace(*R_ON_RANGE, 121)
    errors = np.array([[error(r, w) for w in grid] for r in grid])
    best = np.unravel_index(int(np.argmin(errors)), errors.shape)
    for name, index in zip(("base", "wide"), best):
        if index == len(grid) - 1:
            raise FitError(f"the output fit did not converge: the best R_on of the {name} segment lies at "
                           f"the top of the search, {grid[index]:.3g} ohm")

    # Each resistance is refined in turn within the grid steps around it; a bound stays a bound.
    r_on, r_on_wide = (float(grid[index]) for index in best)
    spans = [(math.log(grid[max(index - 1, 0)]), math.log(grid[min(index + 1, len(grid) - 1)])) for index in best]
    for _ in range(4):
        if best[0] > 0:
            r_on = _golden(lambda r: error(r, r_on_wide), *spans[0])
        if best[1] > 0:
            r_on_wide = _golden(lambda w: error(r_on, w), *spans[1])
    rms, (alpha, i_x) = _output_residual(lifting, r_on, r_on_wide)
    if not 0.2 < alpha < 1.5:
        raise FitError(f"the output fit gave alpha = {alpha:.3g}, outside 0.2 to 1.5")
    return float(alpha), r_on, r_on_wide, float(i_x), rms


def fit_saturation(points):
    """I_sat of the base and of the wide segment: the mean current through the segment, I_in - I_L, at
    its collapsed points, where it passes all it can. Infinite for a segment that lifted at every point."""
    limits = []
    for segment in _segments([p for p in points if not lifts(p)]):
        limits.append(float(np.mean([p.i_in - p.load for p in segment])) if segment else math.inf)
    return tuple(limits)


def _input_segment(points, t_edge):
    """I_0, k_f and the errors at the points. A segment that lifts unsaturated at one code only gets a
    constant current, k_f = 0."""
    target = np.array([p.i_in - (STAGES + 1) * p.load for p in points])
    if len({p.code for p in points}) < 2:
        i_0 = float(np.mean(target))
        return i_0, 0.0, i_0 - target
    rows = np.array([[1.0, pump_hz(p.code) * edge_share(t_edge, p.code)] for p in points])
    (i_0, k_f), *_ = np.linalg.lstsq(rows, target, rcond=None)
    return float(i_0), float(k_f), rows @ np.array([i_0, k_f]) - target


def _input_wide(points):
    """I_0, k_f, t_edge and the errors of the wide segment. Only it runs at the top codes, where the
    edges take a share of the half period, so t_edge is fitted when it has three codes; else it is zero."""
    if len({p.code for p in points}) < 2:
        raise FitError("the input fit needs two codes in the wide segment where it is not saturated")

    def error(t_edge):
        return float(np.sum(_input_segment(points, t_edge)[2] ** 2))

    t_edge = 0.0
    if len({p.code for p in points}) >= 3:
        t_edge = _golden(error, *(math.log(value) for value in T_EDGE_RANGE))
        if error(t_edge) >= error(0.0):
            t_edge = 0.0
    i_0, k_f, errors = _input_segment(points, t_edge)
    return i_0, k_f, t_edge, errors


def fit_input(points, i_sat=math.inf, i_sat_wide=math.inf):
    """I_0 and k_f of the base and of the wide segment, the edge time constant, and the RMS error in
    amperes of the input current at the points used.

    The fit takes the points where the pump lifts and the segment is not saturated. A point whose
    fitted N I_L + I_0 + k_f f ... exceeds its segment's I_sat is dropped and the segment refitted,
    until no more are dropped.
    """
    base, upper = _segments([p for p in points if lifts(p)])
    if not base:
        raise FitError("the input fit needs a point that lifts in the base segment")
    while True:
        i_0_wide, k_f_wide, t_edge, wide_error = _input_wide(upper)
        i_0, k_f, base_error = _input_segment(base, t_edge)
        # only the input constants of this model are read
        model = Model(1.0, 1.0, 0.0, i_0, k_f, 0.0, i_0_wide=i_0_wide, k_f_wide=k_f_wide, t_edge=t_edge)
        used = [[p for p in segment if STAGES * p.load + idle_current(model, p.code) <= limit]
                for segment, limit in ((base, i_sat), (upper, i_sat_wide))]
        if used == [base, upper]:
            break
        if not used[0]:
            raise FitError("every base point that lifts is saturated, so the input fit has none left")
        base, upper = used
    rms = float(np.sqrt(np.mean(np.concatenate([base_error, wide_error]) ** 2)))
    return i_0, k_f, i_0_wide, k_f_wide, t_edge, rms


def fit_collapse(model, points):
    """swing_min and the collapse level of each segment, set in the model.

    swing_min lies midway between the smallest swing share of a point that lifts and the largest of
    one that collapsed, from the model's own equations; V_c is the mean output of a segment's collapsed
    points. Without a collapsed point, swing_min stays zero.
    """
    lost = [p for p in points if not lifts(p)]
    if not lost:
        return
    lifting = min(swing_share(model, p.code, p.load) for p in points if lifts(p))
    collapsed = max(swing_share(model, p.code, p.load) for p in lost)
    if collapsed >= lifting:
        raise FitError(f"a fit point collapsed at a swing share of {collapsed:.3g}, above the {lifting:.3g} "
                       f"of one that lifts")
    model.swing_min = max((lifting + collapsed) / 2, 0.0)
    for suffix, segment in zip(("", "_wide"), _segments(lost)):
        if segment:
            setattr(model, f"v_collapse{suffix}", float(np.mean([p.vout for p in segment])))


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
    (or START_MARGIN under V_s, where the trip is closer to it than that), with V_s the settled output
    of the fit. Returns (t_delay, tau, rms volts), or None when the output never reached 5 % of V_s.
    """
    if v_settled <= 0:
        raise FitError("the start fit needs a positive settled output")
    if vout.max() < 0.05 * v_settled:
        return None
    top = min(v_trip, v_settled - START_MARGIN)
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
    """ngspice on one deck; its standard error goes to a file of its own, because ngspice writes its
    stop messages there and they would otherwise break into the printed lines."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as errors:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=errors)
    output = (folder / f"{name}.log").read_text(errors="replace")
    error_text = (folder / f"{name}.err").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^Error", output + error_text):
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


def window_seconds(code):
    period = 1 / pump_hz(code)
    return math.ceil(WINDOW_SECONDS / period - 1e-9) * period


def settling_control(window):
    """ngspice's loop over the windows: it stops at the end of each, prints the window's mean output, and
    goes on until the rule of settling_state holds or MAX_WINDOWS have run. The input level and current
    are then printed as means over the last window."""
    return f"""
.control
set numdgt=10
save v(vout) v(vin) i(vharvester)
let window = {window:.12e}
let window_index = 1
let window_end = window
let step_last = 1
let step_before = 1
let mean_last = 0
stop when time > $&window_end
tran {TIME_STEP} {MAX_WINDOWS * window:.9e}
while window_index <= {MAX_WINDOWS}
  let window_from = (window_index - 1)*window
  let window_to = window_index*window
  let meas_mean = -99
  meas tran meas_mean avg v(vout) from=$&window_from to=$&window_to
  let window_mean = meas_mean
  print window_index window_mean
  let step_before = step_last
  let step_last = window_mean - mean_last
  let mean_last = window_mean
  if window_index >= 4
    if abs(step_last) < {SETTLED_DRIFT:.6e}
      if abs(step_before) < {SETTLED_DRIFT:.6e}
        break
      end
    end
  end
  if window_index = {MAX_WINDOWS}
    break
  end
  let window_index = window_index + 1
  let window_end = window_index*window
  delete all
  stop when time > $&window_end
  resume
end
let meas_vin = -99
let meas_harvester = -99
meas tran meas_vin avg v(vin) from=$&window_from to=$&window_to
meas tran meas_harvester avg i(vharvester) from=$&window_from to=$&window_to
let final_vin = meas_vin
let final_harvester = meas_harvester
print final_vin final_harvester
quit
.endc
.end
"""


# ngspice prefixes a vector of another plot than the current one with its plot name (const., tran1.).
PRINTED = re.compile(r"^(?:\w+\.)?(window_index|window_mean|final_vin|final_harvester) = (\S+)$")


def read_windows(text, name):
    """Window means and the last window's input level and current, from a settled run's log."""
    means = []
    finals = {}
    index = None
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise FitError(f"{name}: {match[1]} is '{match[2]}', not a number") from None
        if match[1] == "window_index":
            if index is not None or value != len(means) + 1:
                raise FitError(f"{name}: window {value:g} printed after {len(means)} windows")
            index = value
        elif match[1] == "window_mean":
            if index is None or value == -99:
                raise FitError(f"{name}: no mean output over window {len(means) + 1}")
            means.append(value)
            index = None
        else:
            if match[1] in finals:
                raise FitError(f"{name}: {match[1]} printed twice")
            finals[match[1]] = value
    if index is not None:
        raise FitError(f"{name}: window {index:g} has no mean")
    if sorted(finals) != ["final_harvester", "final_vin"] or -99 in finals.values():
        raise FitError(f"{name}: no input level or current over the last window")
    return means, finals["final_vin"], -finals["final_harvester"]


def settling_state(means):
    """(settled, drift): whether the last two steps between window means lie within SETTLED_DRIFT, and
    the last step. Window 1 is never compared, so at least four windows are needed."""
    if len(means) < 4:
        raise FitError(f"{len(means)} window means, at least four needed")
    if len(means) > MAX_WINDOWS:
        raise FitError(f"{len(means)} windows, more than the {MAX_WINDOWS} allowed")
    steps = np.diff(means)
    early = [k for k in range(3, len(steps)) if abs(steps[k - 1]) < SETTLED_DRIFT and abs(steps[k - 2]) < SETTLED_DRIFT]
    if early:
        raise FitError(f"the output settled at window {early[0] + 1} but the run went on to window {len(means)}")
    settled = bool(abs(steps[-1]) < SETTLED_DRIFT and abs(steps[-2]) < SETTLED_DRIFT)
    if not settled and len(means) < MAX_WINDOWS:
        raise FitError(f"the run stopped unsettled after {len(means)} of {MAX_WINDOWS} windows")
    return settled, float(steps[-1])


def settled_run(folder, code, load, vout_start, vin_guess, strict=True):
    """Pump and driver at a code and load from vout_start, run until settled.

    A run still drifting after MAX_WINDOWS fails, unless strict is False: then its last window's mean
    stands, marked as not settled, so that a compared point that collapses still gives a figure.
    """
    _prepare(folder)
    window = window_seconds(code)
    name = f"settled_code{code}_{load * 1e9:.0f}na"
    text = _header(f"pump and clock driver settled at code {code} with a {load * 1e6:g} uA load") + f"""
.param code={code} load={load:.6g}
.include {ROOT / 'benches/pump_driver.inc'}
{_start_levels(vout_start, vin_guess)}
""" + settling_control(window)
    output = _run(folder, name, text)
    means, vin, i_in = read_windows(output, name)
    try:
        settled, drift = settling_state(means)
    except FitError as error:
        raise FitError(f"{name}: {error}") from None
    if not settled and strict:
        raise FitError(f"{name}: the output still drifts by {drift * 1e3:+.2f} mV a window after {len(means)} "
                       f"windows of {window * 1e6:.0f} us, more than the {SETTLED_DRIFT * 1e3:g} mV that counts "
                       f"as settled (last means {', '.join(f'{m:.4f}' for m in means[-3:])} V)")
    return Settled(code, load, means[-1], vin, i_in, drift, len(means), settled)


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


def _fit_key(source):
    """Digest of what the fit runs read: corner header, netlist, decks and this file, and the source."""
    digest = hashlib.sha256(f"{source:.6g}".encode())
    for path in (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT / "benches/pump_driver.inc",
                 ROOT / "benches/pump_driver_core.inc",
                 ROOT / "benches/trip.sp", ROOT / "benches/sense_window.inc", ROOT / "benches/sense_path.inc",
                 Path(__file__)):
        text = Path(path).read_text()
        digest.update("\n".join(line for line in text.splitlines() if not line.startswith("*")).encode())
    return digest.hexdigest()[:20]


def _fit_runs(folder, source):
    points = []
    for code, load in FIT_POINTS:
        points.append(settled_run(folder, code, load, 1.30, source))
    return fit_points(points, trip_run(folder))


def fit_points(points, v_trip):
    """The model's settled part from the fit points: output, saturation, input, then collapse."""
    alpha, r_on, r_on_wide, i_x, output_rms = fit_output(points)
    i_sat, i_sat_wide = fit_saturation(points)
    i_0, k_f, i_0_wide, k_f_wide, t_edge, input_rms = fit_input(points, i_sat, i_sat_wide)
    model = Model(alpha, r_on, i_x, i_0, k_f, v_trip, r_on_wide=r_on_wide, i_0_wide=i_0_wide, k_f_wide=k_f_wide,
                  t_edge=t_edge, i_sat=i_sat, i_sat_wide=i_sat_wide)
    fit_collapse(model, points)
    return model, points, output_rms, input_rms


def fit_corner(folder, source):
    """The settled part of the model from the fit runs and the trip run; returns the model and its points.

    The model and top benches fit the same circuit at the same corner. The first to get here runs the
    fit and leaves its result, or its failure, in build/fit_cache under a digest of everything the runs
    read; the other waits for it and reads it.
    """
    CACHE.mkdir(parents=True, exist_ok=True)
    key = _fit_key(source)
    record = CACHE / f"{key}.json"
    with open(CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.exists():
            data = json.loads(record.read_text())
            print(f"# fit read from {record}, written by the run in {data['folder']}")
            if "error" in data:
                raise FitError(data["error"])
            return (Model(**data["model"]), [Settled(**point) for point in data["points"]], data["output_rms"],
                    data["input_rms"])
        try:
            model, points, output_rms, input_rms = _fit_runs(folder, source)
        except FitError as error:
            record.write_text(json.dumps({"folder": str(folder), "error": str(error)}))
            raise
        record.write_text(json.dumps({"folder": str(folder), "model": model.__dict__,
                                      "points": [point.__dict__ for point in points],
                                      "output_rms": output_rms, "input_rms": input_rms}))
        return model, points, output_rms, input_rms
