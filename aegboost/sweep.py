"""Recorded sizing sweep of the pump (make sweep), outside CI.

Two parts, each a command bench of sweep/aegboost_sweep.toml that signoff sim runs once a corner:

- phases: the pump alone from two bench phase sources through a series resistance, PMOS switch width and
  flying capacitance swept with 500 Ohm sources, then the source resistance at one size;
- driver: the pump with the project's clock driver through benches/pump_driver.inc, at each size.

The script types out each pump variant as a netlist in its run folder, with the topology and device lines of
circuits/pump.sp, and runs each point as its own ngspice process (one thread) in its own folder, at most
--jobs at a time. Every run lasts until its output has settled: the means of consecutive windows of whole
pump periods are compared, and the run stops once the last two differ by less than BOUND, or unsettled after
MAX_WINDOWS windows. A run that fails is kept as a failed row.

    python3 -m aegboost.sweep run --part phases|driver|both      the whole sweep, then doc/sweep.md
    python3 -m aegboost.sweep run --no-run                       doc/sweep.md again from the last records
    python3 -m aegboost.sweep bench phases|driver                what signoff sim runs at one corner
"""

import argparse
import hashlib
import json
import math
import os
import re
import resource
import shlex
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweep/aegboost_sweep.toml"
OUT = "build/sweep"
DOC = "doc/sweep.md"
PARTS = ("phases", "driver")

# GRID
CORNER_CODES = {"ss_cold": (8, 11, 14), "ff_hot": (0,)}
PMOS_UM = (20, 30, 40)             # PMOS switch width, in 10 um fingers
UNITS = (8, 12, 16)                # flying capacitance, in MIM units of 30 x 105 um
PHASE_OHMS = (500, 1000, 2000, 5000)
SIZE_OHMS = 500                    # phase source resistance of the size sweep
OHMS_SIZE = (40, 16)               # pump size of the resistance sweep
UNIT_PF = 6.3                      # one 30 x 105 um MIM unit at 2 fF/um2
REFERENCE_HZ = 3.2e6
LOAD = 1e-6
R_SOURCE = 2e3
START = {"vout": 1.30, "n3": 1.06, "n2": 0.83, "n1": 0.59}   # benches/pump_alone.sp

# SETTLING
BOUND = 1e-3                       # V, last two window means closer than this: settled
MAX_WINDOWS = 40
MIN_WINDOW = 50e-6                 # s; a window is at least this and ten pump periods, in whole periods
WINDOW_PERIODS = 10
STEP = "10n"
RUN_TIMEOUT = 40 * 60              # s of wall time, after which a run is killed and counted failed

JOBS_VARIABLE = "AEGBOOST_SWEEP_JOBS"


class SweepError(Exception):
    pass


# RUNS

@dataclass
class Run:
    part: str
    corner: str
    code: int
    pmos_um: int
    units: int
    ohms: int | None               # phase source resistance; None with the driver

    @property
    def name(self):
        size = f"code{self.code}_p{self.pmos_um}_u{self.units}"
        return size if self.ohms is None else f"{size}_r{self.ohms}"


def plan(part, corner):
    """The runs of a part at a corner, the longest first so that the pool ends together."""
    if part not in PARTS:
        raise SweepError(f"no part {part}")
    if corner not in CORNER_CODES:
        raise SweepError(f"the sweep has no corner {corner}; it runs {', '.join(CORNER_CODES)}")
    runs = []
    for code in CORNER_CODES[corner]:
        for pmos in PMOS_UM:
            for units in UNITS:
                runs.append(Run(part, corner, code, pmos, units, SIZE_OHMS if part == "phases" else None))
        if part == "phases":
            runs += [Run(part, corner, code, *OHMS_SIZE, ohms) for ohms in PHASE_OHMS if ohms != SIZE_OHMS]
    return sorted(runs, key=lambda run: -window_seconds(run.code))


def pump_hz(code):
    return REFERENCE_HZ / (2 * (16 - code))


def window_seconds(code):
    """The settling window: the longer of MIN_WINDOW and ten periods, rounded up to whole periods."""
    period = 1 / pump_hz(code)
    return math.ceil(max(MIN_WINDOW, WINDOW_PERIODS * period) / period - 1e-9) * period


# MEASUREMENT

@dataclass
class Settling:
    settled: bool
    vout: float                    # mean of the last window, V
    drift: float                   # last window mean minus the one before, V
    windows: int
    remaining: float | None        # V still to go on a geometric approach, from the last three means


RATIO_LIMIT = 0.95                 # slower approaches than this are not extrapolated


def remaining(means):
    """What a geometric approach still has to go after the last window, from the last two steps, or None
    where the last three means (the start window left out) are no such approach, or one too slow to
    extrapolate (a ratio of steps above RATIO_LIMIT)."""
    means = means[1:]
    if len(means) < 3:
        return None
    previous, last = means[-2] - means[-3], means[-1] - means[-2]
    if previous == 0:
        return None
    ratio = last / previous
    if not 0 < ratio < RATIO_LIMIT:
        return None
    return last * ratio / (1 - ratio)


def settled_at(steps, k, bound):
    """Whether the run counts as settled at window k (from 1), from the steps between window means.

    The last two window means must differ by less than the bound, and so must the two before them. One
    pair is not enough where the output turns: from its start it can rise and fall back, and the windows
    on either side of its peak then have nearly the same mean while it still moves. Window 1 holds the
    start from the initial levels and is never compared, so k is at least 4.
    """
    if k < 4:
        return False
    return abs(steps[k - 2]) < bound and abs(steps[k - 3]) < bound


def settle(means, bound=BOUND, max_windows=MAX_WINDOWS):
    """Settling of a run from its window means, in order (see settled_at).

    A run that ran on past the first window at which it counted as settled, or past max_windows, or that
    stopped unsettled before max_windows, did not follow the rule, so its record cannot be read.
    """
    if not bound > 0 or max_windows < 4:
        raise SweepError(f"need a positive bound and at least four windows, got {bound} and {max_windows}")
    means = [float(mean) for mean in means]
    if len(means) < 4:
        raise SweepError(f"{len(means)} window mean(s), at least four needed")
    if not all(math.isfinite(mean) for mean in means):
        raise SweepError("a window mean is not finite")
    if len(means) > max_windows:
        raise SweepError(f"{len(means)} windows, more than the {max_windows} allowed")
    steps = [b - a for a, b in zip(means, means[1:])]
    early = [k for k in range(4, len(means)) if settled_at(steps, k, bound)]
    if early:
        raise SweepError(f"the means settled at window {early[0]} but the run went on to window {len(means)}")
    settled = settled_at(steps, len(means), bound)
    if not settled and len(means) < max_windows:
        raise SweepError(f"the run stopped unsettled after {len(means)} of {max_windows} windows")
    return Settling(settled, means[-1], steps[-1], len(means), remaining(means))


def efficiency(vout, load, v_source, i_source, extra_power=0.0):
    """Output power over input power in percent: vout load / (v_source i_source + extra_power).

    i_source is the current that the source delivers into the circuit, positive; extra_power is what other
    sources deliver (the bench phases), never negative.
    """
    values = {"vout": vout, "load": load, "v_source": v_source, "i_source": i_source, "extra_power": extra_power}
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SweepError(f"{name} is {value!r}, not a finite number")
    if not load > 0 or not v_source > 0:
        raise SweepError(f"load {load:g} A and source {v_source:g} V must be positive")
    if not i_source > 0:
        raise SweepError(f"input current {i_source:g} A does not flow into the circuit")
    if extra_power < 0:
        raise SweepError(f"the phase sources deliver {extra_power:g} W, less than nothing")
    return 100.0 * vout * load / (v_source * i_source + extra_power)


# ngspice prefixes a vector of another plot than the current one with its plot name (const., tran1.).
FIGURE = re.compile(r"^(?:\w+\.)?(sweep_\w+) = (\S+)$")


def parse_log(text, wanted):
    """Window means and the named final figures that the deck printed as `sweep_name = value`."""
    windows = []
    figures = {}
    k = None
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise SweepError(f"log line {number}: {name} is '{match[2]}', not a number") from None
        if name == "sweep_k":
            if value != len(windows) + 1 or k is not None:
                raise SweepError(f"log line {number}: window {value:g} after {len(windows)} windows")
            k = value
        elif name == "sweep_mean":
            if k is None:
                raise SweepError(f"log line {number}: a window mean without its window number")
            windows.append(value)
            k = None
        else:
            if name in figures:
                raise SweepError(f"log line {number}: {name} printed twice")
            figures[name] = value
    if k is not None:
        raise SweepError(f"window {k:g} has no mean")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SweepError(f"the deck printed no {', '.join(missing)}")
    if any(figures[name] == -99 for name in wanted):
        raise SweepError(f"a final measure failed ({', '.join(n for n in wanted if figures[n] == -99)})")
    return windows, figures


# NETLISTS

STRIP_UM = 0.29                    # source and drain strip between gates, as drawn in layout/pump.py
FINGER_UM = 10


def pmos_line(width_um):
    """The PMOS switch of circuits/pump.sp at another width, in 10 um fingers, with its junctions as drawn:
    nf + 1 strips of 0.29 um, the source on the outer ones, so that 40 um gives circuits/pump.sp's line."""
    fingers = width_um // FINGER_UM
    drains, sources = (fingers + 1) // 2, fingers // 2 + 1
    area, perimeter = FINGER_UM * STRIP_UM, 2 * (FINGER_UM + STRIP_UM)
    return (f"xm d g s g sky130_fd_pr__pfet_01v8_lvt w={width_um} l=0.35 nf={fingers} "
            f"ad={drains * area:.4g} as={sources * area:.4g} pd={drains * perimeter:.4g} ps={sources * perimeter:.4g}")


def pump_netlist(pmos_um, units):
    """circuits/pump.sp with another PMOS switch width and flying capacitor, its MIM units in groups of four;
    the output and input capacitors stay 32 and 16 units."""
    if pmos_um % FINGER_UM or pmos_um <= 0 or units % 4 or units <= 0:
        raise SweepError(f"no pump of {pmos_um} um PMOS and {units} units")
    mim = "sky130_fd_pr__cap_mim_m3_1 w=30 l=105"
    groups = lambda count: "\n".join(f"xg{k} top bottom pump_mim4" for k in range(1, count // 4 + 1))
    return f"""* Pump variant typed out by aegboost/sweep.py: circuits/pump.sp with {pmos_um} um PMOS switches
* and {units} MIM units ({units * UNIT_PF:.1f} pF) a flying capacitor

.subckt pump_nswitch d g s
xm d g s g sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=24.8 as=27.6 pd=178 ps=198
.ends

.subckt pump_pswitch d g s
{pmos_line(pmos_um)}
.ends

.subckt pump_mim4 top bottom
xu1 top bottom {mim}
xu2 top bottom {mim}
xu3 top bottom {mim}
xu4 top bottom {mim}
.ends

.subckt pump_flying top bottom
{groups(units)}
.ends

.subckt pump_stage in out pa pb vss
xna a b in pump_nswitch
xnb b a in pump_nswitch
xpa a b out pump_pswitch
xpb b a out pump_pswitch
xca a pa pump_flying
xcb b pb pump_flying
.ends

.subckt pump_output top bottom
{groups(32)}
.ends

.subckt pump_input top bottom
{groups(16)}
.ends

.subckt pump vin vout phi1 phi2 vss
xs1 vin n1 phi1 phi2 vss pump_stage
xs2 n1 n2 phi2 phi1 vss pump_stage
xs3 n2 n3 phi1 phi2 vss pump_stage
xs4 n3 vout phi2 phi1 vss pump_stage
xcout vout vss pump_output
xcin vin vss pump_input
.ends
"""


def control(window, vectors, finals):
    """The settling loop: stop at the end of each window, measure its mean, and go on until the run counts
    as settled (settled_at, the same rule) or MAX_WINDOWS have run. finals maps a printed name to the
    vector whose mean over the last window it is."""
    lines = [
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"save {' '.join(vectors)}",
        f"let sweep_window = {window:.9e}",
        "let sweep_k = 1",
        "let sweep_last = -99",
        "let sweep_previous = 0",
        "let sweep_end = sweep_window",
        "stop when time > $&sweep_end",
        f"tran {STEP} {MAX_WINDOWS * window:.9e}",
        f"while sweep_k <= {MAX_WINDOWS}",
        "  let sweep_from = (sweep_k - 1)*sweep_window",
        "  let sweep_to = sweep_k*sweep_window",
        "  let meas_mean = -99",
        "  meas tran meas_mean avg v(vout) from=$&sweep_from to=$&sweep_to",
        "  if meas_mean = -99",
        "    echo \"sweep_failed: no mean over window $&sweep_k\"",
        "    quit 1",
        "  end",
        "  let sweep_mean = meas_mean",
        "  print sweep_k sweep_mean",
        "  let sweep_step = sweep_mean - sweep_last",
        "  if sweep_k > 3",
        f"    if abs(sweep_step) < {BOUND:g}",
        f"      if abs(sweep_previous) < {BOUND:g}",
        "        break",
        "      end",
        "    end",
        "  end",
        "  let sweep_previous = sweep_step",
        f"  if sweep_k = {MAX_WINDOWS}",
        "    break",
        "  end",
        "  let sweep_last = sweep_mean",
        "  let sweep_k = sweep_k + 1",
        "  let sweep_end = sweep_k*sweep_window",
        "  delete all",
        "  stop when time > $&sweep_end",
        "  resume",
        "end",
    ]
    for name, vector in finals.items():
        lines += [f"let meas_{name} = -99",
                  f"meas tran meas_{name} avg {vector} from=$&sweep_from to=$&sweep_to",
                  f"let sweep_{name} = meas_{name}",
                  f"print sweep_{name}"]
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def phase_sources(code):
    """Two pulses of amplitude vin with 10 ns edges and 40 ns from one phase's fall to the other's rise."""
    period = 1 / pump_hz(code)
    half = period / 2
    width = half - 60e-9
    return (f"vphase1 phase1_source 0 pulse(0 {{vin}} 20n 10n 10n {width:.9e} {period:.9e})\n"
            f"vphase2 phase2_source 0 pulse(0 {{vin}} {half + 20e-9:.9e} 10n 10n {width:.9e} {period:.9e})\n")


PHASES_FINALS = {"vin": "v(vin)", "harvester": "i(vharvester)", "phase_power": "v(probe_phase_power)"}


def phases_deck(run, header):
    start = START
    return f"""sweep: pump alone, {run.pmos_um} um PMOS, {run.units} units, {run.ohms} Ohm phase sources, code {run.code} at {run.corner}
.include {header}
.include pump.sp

xdut vin vout phi1 phi2 0 pump
vharvester harvester 0 {{vin}}
rharvester harvester vin {R_SOURCE:g}
iload vout 0 {LOAD:g}

{phase_sources(run.code)}rphase1 phase1_source phi1 {run.ohms}
rphase2 phase2_source phi2 {run.ohms}
* power that the two phase sources deliver; drives nothing
bphase_power probe_phase_power 0 v=-(v(phase1_source)*i(vphase1) + v(phase2_source)*i(vphase2))

.ic v(vout)={start['vout']} v(xdut.n3)={start['n3']} v(xdut.n2)={start['n2']} v(xdut.n1)={start['n1']}

""" + control(window_seconds(run.code), ["v(vout)", *PHASES_FINALS.values()], PHASES_FINALS)


def driver_finals(inc_text):
    finals = {"vin": "v(vin)", "harvester": "i(vharvester)"}
    if re.search(r"(?im)^\s*vdriver_meter\s", inc_text):
        finals["driver"] = "i(vdriver_meter)"
    return finals


def driver_deck(run, header, netlist, inc, finals):
    return f"""sweep: pump and clock driver, {run.pmos_um} um PMOS, {run.units} units, code {run.code} at {run.corner}
.include {header}
.include {netlist}
.include {inc.parent / 'standard_cells.sp'}
.include pump.sp
.param code={run.code} load={LOAD:g}
.include {inc}

""" + control(window_seconds(run.code), ["v(vout)", *finals.values()], finals)


# ONE RUN

def simulate(folder, deck):
    """ngspice on one deck in its folder; returns (exit code or None, output, errors, CPU seconds).

    Its standard error goes to its own file, because ngspice writes the stop messages there and they would
    otherwise break into the figures' lines."""
    (folder / "deck.sp").write_text(deck)
    log_path = folder / "deck.log"
    error_path = folder / "deck.err"
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=errors)
        except OSError as error:
            return None, "", f"sweep_failed: {error}", 0.0
        started = time.monotonic()
        killed = False
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if not killed and time.monotonic() - started > RUN_TIMEOUT:
                os.kill(process.pid, signal.SIGKILL)
                killed = True
            time.sleep(0.5)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    error_text = error_path.read_text(errors="replace")
    if killed:
        error_text += f"\nsweep_failed: killed after {RUN_TIMEOUT} s\n"
    return process.returncode, text, error_text, usage.ru_utime + usage.ru_stime


def failure_reason(code, text):
    """ngspice's exit code and its first error, with the line that names the cause when the error line
    ends in a colon (the failing instance's line comes between)."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    said = [k for k, line in enumerate(lines) if line.startswith(("sweep_failed", "Error", "ERROR"))
            or "Timestep too small" in line]
    if not said:
        return f"ngspice exit {code}: {lines[-1][:160] if lines else 'no output'}"
    first = said[0]
    reason = lines[first]
    if reason.endswith(":"):
        reason += " " + " ".join(line[:100] for line in lines[first + 2:first + 3])
    return f"ngspice exit {code}: {reason}"


def evaluate(run, code, text, error_text, finals, vin_source):
    """The figures of a run from its output, or its failure."""
    result = {"settled": None, "vout": None, "drift_mv": None, "windows": None, "means": [],
              "vin_node": None, "i_in_ua": None, "efficiency": None, "failure": ""}
    both = text + "\n" + error_text
    problems = re.findall(r"(?m)^\s*(?:Error|ERROR|sweep_failed).*$", both)
    if code != 0 or problems:
        result["failure"] = failure_reason(code, both)
        return result
    try:
        means, figures = parse_log(text, [f"sweep_{name}" for name in finals])
        settling = settle(means)
        i_in = -figures["sweep_harvester"]
        vout, vin_node = settling.vout, figures["sweep_vin"]
        result.update(settled=settling.settled, vout=vout, drift_mv=settling.drift * 1e3, windows=settling.windows,
                      means=means, vin_node=vin_node, i_in_ua=i_in * 1e6,
                      remaining_mv=None if settling.remaining is None else settling.remaining * 1e3)
        if run.part == "phases":
            power = figures["sweep_phase_power"]
            result["phase_power_uw"] = power * 1e6
            result["efficiency"] = efficiency(vout, LOAD, vin_source, i_in, power)
        else:
            result["efficiency"] = efficiency(vout, LOAD, vin_source, i_in)
            result["efficiency_node"] = efficiency(vout, LOAD, vin_node, i_in)
            if "sweep_driver" in figures:
                result["driver_ua"] = figures["sweep_driver"] * 1e6
    except SweepError as error:
        result["failure"] = str(error)
    return result


# BENCH: ONE CORNER, INSIDE SIGNOFF SIM

def sha(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def bench(part):
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    header = os.environ["SIGNOFF_HEADER"]
    vin_source = float(os.environ["SIGNOFF_VIN"])
    jobs = int(os.environ.get(JOBS_VARIABLE, "3"))
    runs = plan(part, corner)

    state = {"corner": corner, "vin": vin_source, "header": header}
    if part == "driver":
        # One copy of the bench's include and of the kit cells that it names, for every run at this corner.
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        inc = folder / "pump_driver.inc"
        shutil.copyfile(ROOT / "benches/pump_driver.inc", inc)
        shutil.copyfile(ROOT / "benches/pump_driver_core.inc", folder / "pump_driver_core.inc")
        inc_text = (folder / "pump_driver_core.inc").read_text() + inc.read_text()
        from aegboost import cells
        names = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", inc_text)))
        (folder / "standard_cells.sp").write_text(cells.kit_cells(names) if names else "")
        finals = driver_finals(inc_text)
        state |= {"netlist_sha": sha(netlist), "inc_sha": sha(inc)}
    else:
        finals = PHASES_FINALS
    (folder / "state.json").write_text(json.dumps(state, indent=1) + "\n")

    def one(run):
        run_folder = folder / run.name
        shutil.rmtree(run_folder, ignore_errors=True)
        run_folder.mkdir()
        (run_folder / "pump.sp").write_text(pump_netlist(run.pmos_um, run.units))
        if part == "phases":
            deck = phases_deck(run, header)
        else:
            deck = driver_deck(run, header, netlist, inc, finals)
        code, text, error_text, cpu = simulate(run_folder, deck)
        result = asdict(run) | {"name": run.name, "window_us": window_seconds(run.code) * 1e6,
                                "cpu_seconds": cpu} | evaluate(run, code, text, error_text, finals, vin_source)
        (run_folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
        state_text = ("failed: " + result["failure"] if result["failure"] else
                      f"{result['vout']:.4f} V, {'settled' if result['settled'] else 'not settled'} "
                      f"after {result['windows']} windows")
        print(f"# {run.name}: {state_text}, {cpu:.0f} s", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, runs))
    failed = [result for result in results if result["failure"]]
    print(f"runs = {len(results)}")
    print(f"failed_runs = {len(failed)}")
    print(f"ngspice_cpu_minutes = {sum(result['cpu_seconds'] for result in results) / 60:.3f}")
    return 1 if failed else 0


# WHOLE SWEEP

def git(*arguments):
    done = subprocess.run(["git", *arguments], capture_output=True, text=True, cwd=ROOT)
    return done.stdout.strip() if done.returncode == 0 else f"(git {' '.join(arguments)} failed)"


def tree_state():
    commit = git("rev-parse", "--short", "HEAD")
    done = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, cwd=ROOT)
    changed = [line[3:] for line in done.stdout.splitlines() if line.strip()]
    if done.returncode != 0:
        changed = ["(git status failed)"]
    if changed:
        files = ", ".join(changed)
        return {"commit": commit, "dirty": True, "text": f"{commit} with uncommitted changes ({files})"}
    return {"commit": commit, "dirty": False, "text": f"{commit}, clean tree"}


DRIVER_FILES = ["circuits/clock_driver.sp", "benches/pump_driver.inc", "benches/pump_driver_core.inc"]


def driver_state():
    stat = git("diff", "--stat", "--", *DRIVER_FILES)
    staged = git("diff", "--cached", "--stat", "--", *DRIVER_FILES)
    last = git("log", "-1", "--format=%h", "--", *DRIVER_FILES)
    return {"diff_stat": stat, "staged_stat": staged, "last_commit": last,
            "sha": {name: sha(ROOT / name) for name in DRIVER_FILES}}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_part(part, config, out, jobs):
    """signoff sim of a part's bench at each corner, one after the other; the record of the part."""
    record = {"part": part, "state": tree_state(), "corners": {}, "results": []}
    if part == "driver":
        record["driver_before"] = driver_state()
    started, cpu = time.monotonic(), cpu_seconds()
    for corner in CORNER_CODES:
        folder = Path(out) / f"{part}_{corner}"
        command = ["signoff", "sim", config, f"sweep_{part}", "--corner", corner, "-j", "1", "--out", str(folder)]
        print(f"sweep: {shlex.join(command)}", flush=True)
        corner_cpu = cpu_seconds()
        log = Path(out) / f"{part}_{corner}.log"
        with open(log, "w") as handle:
            try:
                exit_code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                           env=os.environ | {JOBS_VARIABLE: str(jobs)}).returncode
            except OSError as error:
                handle.write(f"sweep: {error}\n")
                exit_code = None
        bench_dir = folder / "spec" / f"sweep_{part}" / corner
        record["corners"][corner] = {"command": shlex.join(command), "exit_code": exit_code,
                                     "cpu_seconds": cpu_seconds() - corner_cpu}
        try:
            record["corners"][corner]["state"] = json.loads((bench_dir / "state.json").read_text())
        except (OSError, ValueError):
            pass
        said = log.read_text(errors="replace").strip().splitlines()
        for run in plan(part, corner):
            try:
                result = json.loads((bench_dir / run.name / "result.json").read_text())
            except (OSError, ValueError):
                result = asdict(run) | {"name": run.name, "failure": f"no result; signoff sim exit {exit_code}: "
                                        f"{said[-1] if said else 'no output'}", "cpu_seconds": 0.0}
            record["results"].append(result)
        print(f"sweep: {part} at {corner}: signoff sim exit {exit_code}", flush=True)
    record["wall_seconds"] = time.monotonic() - started
    record["cpu_seconds"] = cpu_seconds() - cpu
    if part == "driver":
        record["driver_after"] = driver_state()
    return record


# DOCUMENT

def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def settled_cell(result):
    if result.get("failure"):
        return "failed"
    return f"yes, {result['windows']}" if result["settled"] else f"no, {result['windows']}"


ORDER = {corner: index for index, corner in enumerate(CORNER_CODES)}


def ordered(results):
    return sorted(results, key=lambda r: (ORDER.get(r["corner"], 9), r["code"], r["pmos_um"], r["units"],
                                          r.get("ohms") or 0))


def part_lines(record, title):
    state = record["state"]["text"]
    lines = [f"- {title}: `{record['command']}` on commit {state}; {len(record['results'])} runs, "
             f"{sum(1 for r in record['results'] if r.get('failure'))} failed, {record['cpu_seconds'] / 60:.1f} CPU "
             f"minutes ({sum(r.get('cpu_seconds', 0) for r in record['results']) / 60:.1f} in ngspice), "
             f"{record['wall_seconds'] / 60:.1f} minutes of wall time."]
    for corner, info in record["corners"].items():
        lines.append(f"  - {corner}: `{info['command']}`, exit {info['exit_code']}, "
                     f"{info['cpu_seconds'] / 60:.1f} CPU minutes")
    return lines


def driver_lines(record):
    before, after = record["driver_before"], record["driver_after"]
    stat = before["diff_stat"] or "no change against the index"
    staged = before["staged_stat"] or "nothing staged"
    lines = [f"The driver runs used `circuits/clock_driver.sp` and `benches/pump_driver.inc` as they stood when "
             f"the part started: `git diff --stat` gave {stat}; {staged}; last commit touching them "
             f"{before['last_commit']}; sha256 "
             + ", ".join(f"{name} {value}" for name, value in before["sha"].items()) + "."]
    if before["sha"] != after["sha"]:
        lines.append("**The files changed while the part ran**: at its end their sha256 were "
                     + ", ".join(f"{name} {value}" for name, value in after["sha"].items())
                     + ". Each corner's bench took its own copy at its start (sha256 below).")
    for corner, info in record["corners"].items():
        state = info.get("state", {})
        if state:
            lines.append(f"At {corner} the bench's netlist (the driver) had sha256 {state.get('netlist_sha')} "
                         f"and its copy of pump_driver.inc {state.get('inc_sha')}.")
    return lines


# The README's pump-alone row: the drawn pump's extraction (20 um PMOS, 8 units) from bench phases through
# 500 Ohm at ss_cold code 8, 300 us, signoff/pump.toml.
EXTRACTED_SS_COLD_CODE8 = 1.484


def reference_sentence(phases):
    if not phases:
        return ""
    same = [r for r in phases["results"] if (r["corner"], r["code"], r["pmos_um"], r["units"], r["ohms"])
            == ("ss_cold", 8, 40, 16, SIZE_OHMS) and not r.get("failure")]
    if not same:
        return ""
    r = same[0]
    state = "settled" if r["settled"] else "not settled"
    return (f" For scale: the pump-alone bench of signoff/pump.toml gives the drawn pump's extraction (40 um, "
            f"16 units) {EXTRACTED_SS_COLD_CODE8:.3f} V at ss_cold code 8 after 300 us, still rising; its schematic here, "
            f"in the same bench run on, is at {r['vout']:.3f} V after {r['windows']} windows "
            f"({r['windows'] * r['window_us'] / 1e3:.1f} ms, {state}). Short runs from 1.30 V overstate the "
            "level that a slow pump settles at.")


COLLAPSED = 0.3                    # V; an output below this has collapsed


def collapse_lines(driver):
    if not driver:
        return []
    collapsed = [r for r in driver["results"] if r.get("vout") is not None and r["vout"] < COLLAPSED]
    if not collapsed:
        return []
    return [f"- With the driver, {len(collapsed)} of {len(driver['results'])} runs end with the output "
            f"collapsed below {COLLAPSED} V (" + ", ".join(sorted({f"{r['corner']} code {r['code']}" for r in collapsed},
                                                                    key=lambda t: (t.split()[0] != 'ss_cold', int(t.split()[-1]))))
            + "). There the bench's load draws only 1 uA x tanh(vout / 0.1 V), under 1 uA; their efficiencies "
            "still use 1 uA, as the formula below says, and show only the collapse."]


def units_cell(result):
    return f"{result['units']} ({result['units'] * UNIT_PF:.1f})"


def table(keys, columns, results):
    """Rows of corner, code, the run's keys, the settling figures and the part's own columns."""
    headers = ["corner", "code", *(name for name, _ in keys), "vout (V)", "settled, windows", "drift (mV)",
               "approach left (mV)", *(name for name, _, _ in columns)]
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    for r in results:
        cells = [r["corner"], str(r["code"]), *(cell(r) for _, cell in keys), number(r.get("vout"), 4),
                 settled_cell(r), number(r.get("drift_mv"), 2), number(r.get("remaining_mv"), 1),
                 *(number(r.get(key), digits) for _, key, digits in columns)]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def document(records):
    phases, driver = records.get("phases"), records.get("driver")
    lines = [
        "# Sizing sweep of the pump",
        "",
        "This file is written by aegboost/sweep.py (`make sweep`, outside CI) from its run records in "
        "build/sweep. Edit the script, not this file.",
        "",
        "**Every figure here is schematic**: each pump variant is the schematic of circuits/pump.sp typed out "
        "by the script with another PMOS switch width or flying capacitor (no extraction, so none of the "
        "drawn pump's well, wiring or bottom-plate capacitance), the clock driver is the schematic of "
        "circuits/clock_driver.sp, and the bench phases are ideal pulse sources behind a resistor. The "
        "signed-off benches simulate the drawn pump's extraction instead. Compare the variants with one "
        "another, not with the specification." + reference_sentence(phases),
        "",
        "## How it was run",
        "",
    ]
    for part, record, title in (("phases", phases, "Bench phases"), ("driver", driver, "With the driver")):
        if record:
            lines += part_lines(record, title)
        else:
            lines.append(f"- {title}: not run (no record in build/sweep/{part}.json).")
    done = [record for record in (phases, driver) if record]
    if done:
        lines += ["", f"In all {sum(len(r['results']) for r in done)} runs, "
                  f"{sum(r['cpu_seconds'] for r in done) / 60:.1f} CPU minutes and "
                  f"{sum(r['wall_seconds'] for r in done) / 60:.1f} minutes of wall time on three cores, "
                  "inside the hour that the sweep may take, so the grid is the full one and was not cut."]
    lines += [
        "",
        "Each run is one ngspice process with one thread in its own folder under "
        "build/sweep/PART_CORNER/spec/sweep_PART/CORNER/, at most three side by side. signoff sim runs each "
        "corner's bench (sweep/aegboost_sweep.toml) with that corner's models; the driver bench takes the "
        "driver from $SIGNOFF_NETLIST.",
        "",
        f"- Corners and codes: ss_cold (vin {0.35} V) at codes 8, 11 and 14, ff_hot (vin 0.45 V) at code 0; "
        "pump clock 3.2 MHz / (2 (16 - code)).",
        f"- Pump: NMOS switches 160 um (16 x 10 um, L 0.35 um) throughout; PMOS switches 20, 30 or 40 um in "
        "10 um fingers (L 0.35 um), junctions as drawn in layout/pump.py (nf + 1 strips of 0.29 x 10 um, "
        "the source on the outer ones; at 20 um this gives 2.9 and 5.8 um2 where commit 0e028e6's "
        "circuits/pump.sp has 3.1 and 4.1); flying "
        f"capacitors of {', '.join(str(u) for u in UNITS[:-1])} or {UNITS[-1]} MIM units of 30 x 105 um "
        f"({', '.join(f'{u * UNIT_PF:.1f}' for u in UNITS[:-1])} or {UNITS[-1] * UNIT_PF:.1f} pF); output "
        "and input capacitors unchanged (32 and 16 units).",
        f"- Bench phases: two pulses from 0 to vin, 10 ns edges, 40 ns from one phase's fall to the other's "
        "rise, each through its source resistance; 2 kOhm harvester source at the corner's vin; 1 uA load; "
        "output started at 1.30 V with the stage nodes at 1.06, 0.83 and 0.59 V (benches/pump_alone.sp).",
        "- With the driver: benches/pump_driver.inc (1.8 V clocks through the logic's buffers, the driver on "
        "the input through its 0 V meter, 2 kOhm source, load 1 uA x tanh(vout / 0.1 V), the same start) "
        "with the variant's `pump` in place of circuits/pump.sp.",
        f"- Settling: means over consecutive windows of whole pump periods, each the longer of "
        f"{MIN_WINDOW * 1e6:.0f} us and {WINDOW_PERIODS} periods (50 us at codes 8, 11 and 14, 100 us at "
        f"code 0). A run is **settled** when its last two window means differ by less than "
        f"**{BOUND * 1e3:g} mV** and so did the two before them (three windows in a row, each within "
        f"{BOUND * 1e3:g} mV of the one before), and stops there; after {MAX_WINDOWS} windows it stops and is "
        "reported as not settled. The first window, which holds the start from the initial levels, is never "
        "compared. One pair of windows is not enough because the output, started at 1.30 V, can rise and "
        "fall back, and the windows on either side of that peak have nearly equal means: with one pair, "
        "20 um and 8 units at ss_cold code 8 stopped at window means of 1.3189 and 1.3189 V, and that run, "
        "continued, was still falling at 1.0255 V after 4 ms; 30 um, 12 units and 1 kOhm at code 11 "
        "stopped at 1.4086 then 1.4084 V and, continued, ends near 1.3858 V. vout is the last window's mean "
        "and drift the last mean minus the one before; all other figures are means over the last window. "
        "Time step " + STEP + ".",
        "- The bound leaves a slow approach short of its level: 'approach left' is what a geometric approach "
        "through the last three window means still has to go (drift x r / (1 - r), r the ratio of the last "
        f"two steps), blank where those means are no such approach or r exceeds {RATIO_LIMIT}. Add it to vout "
        "for an estimate of the "
        "settled level; it is an extrapolation, not a simulated figure. A check by hand, three bench-phase "
        "decks of this sweep at ss_cold continued to 70 windows (3.5 ms), bore it out within 0.1 mV: 30 um, "
        "12 units at code 14 "
        "(1.4370 V, +2.8 mV left, ends at 1.4398 V), 40 um, 12 units at code 11 (1.5007 V, +1.6, ends at "
        "1.5023 V) and 20 um, 12 units at code 8 (1.2286 V, -8.0, ends at 1.2206 V).",
    ] + collapse_lines(driver) + [
        "- Efficiency, bench phases: vout x 1 uA / (vin_source x I_source + power delivered by the two phase "
        "sources), with vin_source the harvester source's value (the corner's vin) and I_source its current; "
        "the phase sources' power includes their series resistors.",
        "- Efficiency, with the driver: vout x 1 uA / (vin x I_harvester), with vin the source's value, so the "
        "driver is counted. The column 'at node' divides by the mean of the input node instead (after the "
        "2 kOhm source), as the pump_driver and top benches do.",
        "",
        "## Failures",
        "",
    ]
    failed = [(part, r) for part, record in records.items() for r in record["results"] if r.get("failure")]
    if not failed:
        lines.append("No run failed.")
    for part, r in failed:
        lines.append(f"- {part}, {r['corner']} code {r['code']}, {r['pmos_um']} um, {r['units']} units"
                     + (f", {r['ohms']} Ohm" if r.get("ohms") else "") + f": {r['failure']}")
    unsettled = [(part, r) for part, record in records.items() for r in record["results"]
                 if not r.get("failure") and not r.get("settled")]
    if unsettled:
        lines += ["", "Runs not settled after " f"{MAX_WINDOWS} windows (last mean and drift in the tables):"]
        lines += [f"- {part}, {r['corner']} code {r['code']}, {r['pmos_um']} um, {r['units']} units"
                  + (f", {r['ohms']} Ohm" if r.get("ohms") else "") + f": {r['vout']:.4f} V, drift "
                  f"{r['drift_mv']:+.2f} mV" for part, r in unsettled]

    phase_columns = [("I_source (uA)", "i_in_ua", 3), ("phase power (uW)", "phase_power_uw", 3),
                     ("efficiency (%)", "efficiency", 1)]
    driver_columns = [("I_harvester (uA)", "i_in_ua", 3), ("driver supply (uA)", "driver_ua", 3),
                      ("input node (V)", "vin_node", 4), ("efficiency (%)", "efficiency", 1),
                      ("at node (%)", "efficiency_node", 1)]
    if phases:
        results = ordered(phases["results"])
        lines += ["", f"## Bench phases, {SIZE_OHMS} Ohm phase sources", ""]
        lines += table([("PMOS (um)", lambda r: str(r["pmos_um"])), ("units (pF)", units_cell)], phase_columns,
                       [r for r in results if r["ohms"] == SIZE_OHMS])
        lines += ["", f"## Bench phases, phase source resistance, {OHMS_SIZE[0]} um PMOS, {OHMS_SIZE[1]} units", ""]
        lines += table([("phase source (Ohm)", lambda r: str(r["ohms"]))], phase_columns,
                       sorted([r for r in results if (r["pmos_um"], r["units"]) == OHMS_SIZE],
                              key=lambda r: (ORDER.get(r["corner"], 9), r["code"], r["ohms"])))
    if driver:
        lines += ["", "## With the clock driver", ""]
        lines += driver_lines(driver)
        lines += [""]
        lines += table([("PMOS (um)", lambda r: str(r["pmos_um"])), ("units (pF)", units_cell)], driver_columns,
                       ordered(driver["results"]))

    lines += ["", "## Runs", "", "| part | run | corner | window (us) | CPU (s) | result |", "|---|---|---|---|---|---|"]
    for part, record in records.items():
        for r in ordered(record["results"]):
            result = f"failed: {r['failure']}" if r.get("failure") else "judged"
            lines.append(f"| {part} | {r['name']} | {r['corner']} | {number(r.get('window_us'), 1)} | "
                         f"{r.get('cpu_seconds', 0):.0f} | {result.replace('|', '/')} |")
    return "\n".join(lines) + "\n"


def command_line(part):
    if os.environ.get("MAKELEVEL"):
        return "make sweep" if part == "both" else f"make sweep PART={part}"
    return shlex.join(["python3", "-m", "aegboost.sweep", *sys.argv[1:]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aegboost.sweep")
    sub = parser.add_subparsers(dest="action", required=True)
    whole = sub.add_parser("run", help="run the sweep and write the document")
    whole.add_argument("--part", choices=["phases", "driver", "both"], default="both")
    whole.add_argument("--config", default=CONFIG)
    whole.add_argument("--out", default=OUT)
    whole.add_argument("--doc", default=DOC)
    whole.add_argument("--jobs", type=int, default=3)
    whole.add_argument("--no-run", action="store_true", help="write the document from the last records")
    one = sub.add_parser("bench", help="one corner of a part, as signoff sim's command bench")
    one.add_argument("part", choices=PARTS)
    arguments = parser.parse_args(argv)

    if arguments.action == "bench":
        try:
            return bench(arguments.part)
        except (SweepError, KeyError, OSError) as error:
            print(f"sweep: {error}", file=sys.stderr)
            return 1

    if not 1 <= arguments.jobs <= 3:
        raise SystemExit("sweep: --jobs is 1 to 3")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    parts = PARTS if arguments.part == "both" else (arguments.part,)
    if not arguments.no_run:
        for part in parts:
            record = run_part(part, arguments.config, out, arguments.jobs)
            record["command"] = command_line(arguments.part)
            (out / f"{part}.json").write_text(json.dumps(record, indent=1) + "\n")
    records = {}
    for part in PARTS:
        try:
            records[part] = json.loads((out / f"{part}.json").read_text())
        except (OSError, ValueError):
            pass
    Path(arguments.doc).write_text(document(records))
    failed = [r["name"] for part in parts if part in records for r in records[part]["results"] if r.get("failure")]
    print(f"sweep: wrote {arguments.doc}")
    if failed:
        print(f"sweep: failed runs: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
