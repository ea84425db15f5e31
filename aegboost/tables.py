import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

import numpy as np

from aegboost.measure import MeasureError, read_columns, read_table

CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", 0), "ff_hot": ("ff", 70)}

LVT = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}
CORE = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# Per-width tables use one 10 um finger, in the widest model bin like every pump and driver device.
TABLE_WIDTH = 10.0
DIFFUSION = 0.29  # um, source and drain extension for ad, as, pd, ps

DTMOS_LENGTH = 0.35
DTMOS_STEP = 0.005
DTMOS_MAX = 0.6
LINEAR_VDS = 0.05

CORE_LENGTHS = (0.15, 0.5)
CORE_VDS = 0.9
CORE_STEP = 0.01
CORE_MAX = 1.8

JUNCTION_BIAS = (0.30, 0.50, 0.01)

SUPPLIES = (0.30, 0.35, 0.40, 0.45)
LOADS_PF = (1, 10, 100)
NMOS_WIDTHS = (10, 20, 40, 80)
PMOS_RATIOS = (1, 2)
# pfet_01v8_lvt has no model bin below 0.35 um, so the short inverter keeps its PMOS at 0.35 um.
SHORT_LENGTH = 0.15
INVERTER_LENGTHS = ((DTMOS_LENGTH, DTMOS_LENGTH), (SHORT_LENGTH, DTMOS_LENGTH))
SOURCE_EDGE = 1e-9
STEPS = 3000  # estimated settling time over the largest time step
LONGER_RUNS = 2
SOURCE_RESISTANCE = 1e3
MINIMUM_SWING = 0.5
SETTLE = 0.005  # largest move, as a fraction of the supply, over the last tenth of a run

BENIGN = re.compile(r"^\s*note:", re.IGNORECASE)
FAILURE = re.compile(
    r"error|undefined|unknown|could not|cannot|can't|not found|singular|too small|abort|"
    r"failed|no such|unrecognized|fatal",
    re.IGNORECASE)


class TableError(Exception):
    pass


class Unsettled(TableError):
    pass


# MODELS AND DECKS

def model_header(process):
    """The .param and .include lines of the combined library's section for one process."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    library = combined / "sky130.lib.spice"
    if not library.is_file():
        raise TableError(f"{library}: no such file")

    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".lib" and len(words) == 2:
            inside = words[1] == process
            continue
        if words[0].lower() == ".endl":
            inside = False
            continue
        if not inside or line.startswith("*"):
            continue
        if words[0].lower() == ".include":
            path = combined / words[1].strip("\"'")
            if not path.is_file():
                raise TableError(f"{library} section {process}: {path} missing")
            lines.append(f'.include "{path}"')
        else:
            lines.append(line)
    if not any(line.startswith(".include") for line in lines):
        raise TableError(f"{library}: no section .lib {process}")
    return "\n".join(lines)


def short(model):
    return model.removeprefix("sky130_fd_pr__")


def mos(name, drain, gate, source, body, model, width, length):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return (f"X{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def run_deck(folder, text, outputs):
    """Run one deck in its own folder and return the paths of its wrdata files."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise TableError(f"{folder}: ngspice exited with {result.returncode}, see ngspice.log")
    for line in log.splitlines():
        if FAILURE.search(line) and not BENIGN.search(line):
            raise TableError(f"{folder}: ngspice reported: {line.strip()}")

    paths = [folder / name for name in outputs]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise TableError(f"{folder}: ngspice wrote no {', '.join(missing)}")
    return paths


def write_csv(path, header, rows):
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise TableError(f"{path.name}: table has missing or non-finite entries")
    with open(path, "w") as file:
        file.write(",".join(header) + "\n")
        for row in rows:
            file.write(",".join(f"{value:.6g}" for value in row) + "\n")


def sweep(path, names):
    """Sweep values and the named current columns of a DC wrdata file."""
    header, data = read_table(path)
    if header[0] != "v-sweep":
        raise TableError(f"{path}: first column is {header[0]}, not the DC sweep")
    missing = [name for name in names if name not in header]
    if missing:
        raise TableError(f"{path}: missing column(s) {', '.join(missing)}")
    return data[:, 0], [data[:, header.index(name)] for name in names]


def gm_over_id(vgs, current, label):
    if np.any(current <= 0):
        raise TableError(f"{label}: drain current not positive at VGS = "
                         f"{vgs[np.argmax(current <= 0)]:g} V")
    return np.gradient(np.log(current), vgs)


# DEVICE SWEEPS

def device_deck(corner):
    process, temperature = CORNERS[corner]
    width = TABLE_WIDTH
    lines = [f"* device sweeps at {corner}", model_header(process), f".temp {temperature}", ""]

    # DTMOS at 50 mV and with the drain on the gate
    for kind, sign in (("nfet", 1), ("pfet", -1)):
        model = LVT[kind]
        lines += [
            f"vg{kind} g{kind} 0 0",
            f"vd{kind} d{kind} 0 {sign * LINEAR_VDS:g}",
            mos(f"lin{kind}", f"d{kind}", f"g{kind}", "0", f"g{kind}", model, width, DTMOS_LENGTH),
            f"vs{kind} g{kind} s{kind} 0",
            mos(f"sat{kind}", f"s{kind}", f"g{kind}", "0", f"g{kind}", model, width, DTMOS_LENGTH),
        ]

    # short NMOS, only to size the inverter runs
    lines += [f"vdshort dshort 0 {LINEAR_VDS:g}",
              mos("short", "dshort", "gnfet", "0", "gnfet", LVT["nfet"], width, SHORT_LENGTH)]

    # core devices, body on source
    for kind, sign in (("nfet", 1), ("pfet", -1)):
        lines.append(f"vc{kind} c{kind} 0 0")
        for index, length in enumerate(CORE_LENGTHS):
            drain = f"cd{kind}{index}"
            lines += [f"vcd{kind}{index} {drain} 0 {sign * CORE_VDS:g}",
                      mos(f"core{kind}{index}", drain, f"c{kind}", "0", "0", CORE[kind], width,
                          length)]

    # body junctions, source and drain grounded
    for kind in ("nfet", "pfet"):
        lines += [f"vj{kind} j{kind} 0 0",
                  f"vb{kind} j{kind} b{kind} 0",
                  mos(f"junction{kind}", "0", f"j{kind}", "0", f"b{kind}", LVT[kind], width,
                      DTMOS_LENGTH)]

    first, last, step = JUNCTION_BIAS
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgnfet 0 {DTMOS_MAX:g} {DTMOS_STEP:g}",
        "wrdata dtmos_nfet.txt i(vdnfet) i(vsnfet) i(vdshort)",
        f"dc vgpfet 0 {-DTMOS_MAX:g} {-DTMOS_STEP:g}",
        "wrdata dtmos_pfet.txt i(vdpfet) i(vspfet)",
        f"dc vcnfet 0 {CORE_MAX:g} {CORE_STEP:g}",
        "wrdata core_nfet.txt " + " ".join(f"i(vcdnfet{i})" for i in range(len(CORE_LENGTHS))),
        f"dc vcpfet 0 {-CORE_MAX:g} {-CORE_STEP:g}",
        "wrdata core_pfet.txt " + " ".join(f"i(vcdpfet{i})" for i in range(len(CORE_LENGTHS))),
        f"dc vjnfet {first:g} {last:g} {step:g}",
        "wrdata junction_nfet.txt i(vbnfet)",
        f"dc vjpfet {-first:g} {-last:g} {-step:g}",
        "wrdata junction_pfet.txt i(vbpfet)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def device_tables(corner, runs, out):
    """Run the device sweeps of one corner, write their tables and return R_on*W and junction data."""
    outputs = ["dtmos_nfet.txt", "dtmos_pfet.txt", "core_nfet.txt", "core_pfet.txt",
               "junction_nfet.txt", "junction_pfet.txt"]
    paths = dict(zip(outputs, run_deck(runs / f"devices_{corner}", device_deck(corner), outputs)))
    result = {"corner": corner}

    # Source currents are turned into drain currents flowing from drain to source (NMOS)
    # or source to drain (PMOS), so each table holds positive currents.
    for kind, sign, gate in (("nfet", 1, "vgs_V"), ("pfet", -1, "vsg_V")):
        vgs, (linear, saturated) = sweep(paths[f"dtmos_{kind}.txt"],
                                         [f"i(vd{kind})", f"i(vs{kind})"])
        vgs = sign * vgs + 0.0
        linear = -sign * linear / TABLE_WIDTH
        saturated = sign * saturated / TABLE_WIDTH
        label = f"{LVT[kind]} at {corner}"

        gm_linear = gm_over_id(vgs, linear, label + ", VDS = 50 mV")
        ron_w = LINEAR_VDS / linear / 1e3
        write_csv(out / f"dtmos_{short(LVT[kind])}_{corner}_vds50m.csv",
                  [gate, "id_per_w_uA_um", "gm_id_1_V", "ron_w_kohm_um"],
                  np.column_stack([vgs, linear * 1e6, gm_linear, ron_w]))

        # The diode-connected device carries no current at VGS = 0, so its table starts one step up.
        gm_saturated = gm_over_id(vgs[1:], saturated[1:], label + ", VDS = VGS")
        write_csv(out / f"dtmos_{short(LVT[kind])}_{corner}_vdsvgs.csv",
                  [gate, "id_per_w_uA_um", "gm_id_1_V"],
                  np.column_stack([vgs[1:], saturated[1:] * 1e6, gm_saturated]))
        result[kind] = {"vgs": vgs, "ron_w": ron_w, "gm_id": gm_saturated, "vgs_sat": vgs[1:]}
        if kind == "nfet":
            _, (short_current,) = sweep(paths["dtmos_nfet.txt"], ["i(vdshort)"])
            if np.any(short_current >= 0):
                raise TableError(f"{label}, L = {SHORT_LENGTH:g} um: drain current not positive")
            result[kind]["ron_w_short"] = -LINEAR_VDS * TABLE_WIDTH / short_current / 1e3

        names = [f"i(vcd{kind}{i})" for i in range(len(CORE_LENGTHS))]
        vgs_core, currents = sweep(paths[f"core_{kind}.txt"], names)
        vgs_core = sign * vgs_core + 0.0
        for length, current in zip(CORE_LENGTHS, currents):
            current = -sign * current / TABLE_WIDTH
            gm_core = gm_over_id(vgs_core, current, f"{CORE[kind]} L = {length:g} um at {corner}")
            write_csv(out / f"gm_id_{short(CORE[kind])}_l{length:.2f}_{corner}.csv",
                      [gate, "id_per_w_uA_um", "gm_id_1_V"],
                      np.column_stack([vgs_core, current * 1e6, gm_core]))

    bias, (nfet,) = sweep(paths["junction_nfet.txt"], ["i(vbnfet)"])
    _, (pfet,) = sweep(paths["junction_pfet.txt"], ["i(vbpfet)"])
    junction = np.column_stack([bias, nfet / TABLE_WIDTH * 1e9, -pfet / TABLE_WIDTH * 1e9])
    if np.any(junction[:, 1:] <= 0):
        raise TableError(f"junction current at {corner} is not forward")
    write_csv(out / f"junction_{corner}.csv",
              ["v_forward_V", "nfet_01v8_lvt_nA_um", "pfet_01v8_lvt_nA_um"], junction)
    result["junction"] = junction
    return result


# INVERTER DELAY

def inverter_cases(load):
    return [(length_n, length_p, width_n, ratio * width_n, load)
            for length_n, length_p in INVERTER_LENGTHS
            for width_n in NMOS_WIDTHS
            for ratio in PMOS_RATIOS]


def settling_time(devices, supply, load, rising):
    """Time for the weakest pull-up (rising) or pull-down to settle the load."""
    if rising:
        ron_w = np.interp(supply, devices["pfet"]["vgs"], devices["pfet"]["ron_w"])
    else:
        ron_w = max(np.interp(supply, devices["nfet"]["vgs"], devices["nfet"]["ron_w"]),
                    np.interp(supply, devices["nfet"]["vgs"], devices["nfet"]["ron_w_short"]))
    return 20 * ron_w * 1e3 / min(NMOS_WIDTHS) * load * 1e-12


def delay_deck(corner, supply, load, rising, span, largest_step):
    process, temperature = CORNERS[corner]
    step = 0.05 * span
    edge = "rise" if rising else "fall"
    start, end = (0, supply) if rising else (supply, 0)
    lines = [f"* DTMOS inverter {edge} at {corner}, {supply:g} V, {load} pF",
             model_header(process), f".temp {temperature}", "",
             f"vdd vdd 0 {supply:g}",
             f"vsource source 0 pwl(0 {start:g} {step:.9g} {start:g} "
             f"{step + SOURCE_EDGE:.9g} {end:g})"]

    # Each case sees its input from an equal inverter, so its input edge is a real one.
    cases = inverter_cases(load)
    for case, (length_n, length_p, width_n, width_p, _) in enumerate(cases):
        lines += [
            f"rsource{case} source a{case} {SOURCE_RESISTANCE:g}",
            mos(f"shapen{case}", f"b{case}", f"a{case}", "0", f"a{case}", LVT["nfet"], width_n,
                length_n),
            mos(f"shapep{case}", f"b{case}", f"a{case}", "vdd", f"a{case}", LVT["pfet"], width_p,
                length_p),
            mos(f"dutn{case}", f"c{case}", f"b{case}", "0", f"b{case}", LVT["nfet"], width_n,
                length_n),
            mos(f"dutp{case}", f"c{case}", f"b{case}", "vdd", f"b{case}", LVT["pfet"], width_p,
                length_p),
            f"cload{case} c{case} 0 {load:g}p",
        ]

    vectors = " ".join(f"v(b{case}) v(c{case})" for case in range(len(cases)))
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"tran {largest_step:.6g} {step + span:.9g}",
              f"wrdata delay.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", step


def crossing(time, values, level, rising, after, label):
    above = values > level
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        if above[index] == rising and above[index - 1] != rising:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = values[index - 1], values[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    edge = "rising" if rising else "falling"
    raise TableError(f"{label}: no {edge} crossing of {level:g} V after {after:g} s")


def edge_rows(corner, supply, load, rising, path, span, step):
    """Delay, output edge, input edge and final output level of every case, by case."""
    cases = inverter_cases(load)
    columns = read_columns(path, [f"v({node}{case})" for case in range(len(cases))
                                  for node in "bc"])
    time = columns["time"]

    rows = []
    for case, (length_n, length_p, width_n, width_p, _) in enumerate(cases):
        label = (f"{corner} {supply:g} V, Wn = {width_n} um, Wp = {width_p} um, "
                 f"Ln = {length_n:g} um, {load} pF")
        node_in, node_out = columns[f"v(b{case})"], columns[f"v(c{case})"]

        # A weak NMOS against a leaky PMOS leaves the low level well above ground at low
        # supply, so thresholds are taken between each node's own settled levels.
        moments = [0.9 * step, time[-1], time[-1] - 0.1 * span]
        before, final, earlier = np.interp(moments, time, node_out)
        input_before, input_final, input_earlier = np.interp(moments, time, node_in)
        if max(abs(final - earlier), abs(input_final - input_earlier)) > SETTLE * supply:
            raise Unsettled(f"{label}: still moving {span:g} s after the source edge")
        if abs(final - before) < MINIMUM_SWING * supply:
            raise TableError(f"{label}: output swings only from {before:.3f} to {final:.3f} V")

        def cross(values, fraction, levels):
            level = levels[0] + fraction * (levels[1] - levels[0])
            return crossing(time, values, level, levels[1] > levels[0], step, label)

        outputs, inputs = (before, final), (input_before, input_final)
        delay = cross(node_out, 0.5, outputs) - cross(node_in, 0.5, inputs)
        edge = cross(node_out, 0.9, outputs) - cross(node_out, 0.1, outputs)
        input_edge = cross(node_in, 0.9, inputs) - cross(node_in, 0.1, inputs)
        rows.append([delay * 1e9, edge * 1e9, input_edge * 1e9, final * 1e3])
    return rows


def edge_table(corner, supply, load, rising, devices, runs):
    span = settling_time(devices, supply, load, rising)
    edge = "rise" if rising else "fall"
    folder = runs / f"delay_{corner}_{supply * 1000:.0f}mV_{load}pF_{edge}"

    # The largest step follows the estimate, so that the fastest case, 16 times stronger than
    # the weakest, still gets some 30 points on its edge. A weak shaping stage can outlast the
    # estimate, and then the run is repeated four times longer with the same step.
    largest_step = span / STEPS
    for _ in range(LONGER_RUNS + 1):
        text, step = delay_deck(corner, supply, load, rising, span, largest_step)
        (path,) = run_deck(folder, text, ["delay.txt"])
        try:
            return edge_rows(corner, supply, load, rising, path, span, step)
        except Unsettled as error:
            unsettled = error
            span *= 4
    raise TableError(f"{unsettled} after {LONGER_RUNS} longer runs")


def delay_rows(corner, supply, load, rises, falls):
    rows = []
    for case, rise, fall in zip(inverter_cases(load), rises, falls):
        rows.append([supply, *case, rise[0], fall[0], rise[1], fall[1], rise[2], fall[2],
                     rise[3], fall[3]])
    return rows


# SUMMARY AND PLOT

def summary(devices):
    lines = ["R_on*W at VDS = 50 mV, DTMOS, L = 0.35 um (kOhm um)",
             f"{'corner':<9}{'nfet 0.35 V':>13}{'nfet 0.45 V':>13}{'pfet 0.35 V':>13}"
             f"{'pfet 0.45 V':>13}"]
    for corner in CORNERS:
        values = [np.interp(vgs, devices[corner][kind]["vgs"], devices[corner][kind]["ron_w"])
                  for kind in ("nfet", "pfet") for vgs in (0.35, 0.45)]
        lines.append(f"{corner:<9}" + "".join(f"{value:13.1f}" for value in values))

    junction = devices["ff_hot"]["junction"]
    nfet, pfet = (np.interp(0.45, junction[:, 0], junction[:, column]) for column in (1, 2))
    lines.append(f"body junction at 0.45 V forward, ff_hot: nfet_01v8_lvt {nfet:.1f} nA/um, "
                 f"pfet_01v8_lvt {pfet:.1f} nA/um")
    return "\n".join(lines)


def plot(devices, path):
    """Draw the DTMOS gm/ID and R_on*W figure, committed as doc/gm_id_dtmos.png."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colors = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
    styles = {"nfet": "-", "pfet": "--"}
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for corner, color in colors.items():
        for kind, style in styles.items():
            data = devices[corner][kind]

            # Below 50 mV the diode-connected device leaves saturation and gm/ID means little.
            shown = data["vgs_sat"] >= 0.05
            left.plot(data["vgs_sat"][shown], data["gm_id"][shown], style, color=color,
                      label=corner if kind == "nfet" else None)
            right.semilogy(data["vgs"], data["ron_w"], style, color=color)

    left.set_xlabel("|VGS| = |VBS| (V)")
    left.set_ylabel("gm/ID at VDS = VGS (1/V)")
    left.set_xlim(0, DTMOS_MAX)
    left.set_ylim(0, 50)
    right.set_xlabel("|VGS| = |VBS| (V)")
    right.set_ylabel("R_on*W at |VDS| = 50 mV (kOhm um)")
    right.set_xlim(0.2, DTMOS_MAX)
    right.set_ylim(3, 1e5)
    for kind, style in styles.items():
        right.plot([], [], style, color="black", label=short(LVT[kind]))
    for axes in (left, right):
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=7)
    figure.suptitle("DTMOS lvt devices, L = 0.35 um, body on gate", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m aegboost.tables",
        description="Build gm/ID, DTMOS inverter delay and body junction tables from ngspice "
                    "sweeps at the tt, ss_cold and ff_hot corners.")
    parser.add_argument("--out", type=Path, default=Path("build/tables"),
                        help="folder for the CSV tables and the ngspice runs")
    parser.add_argument("--plot", type=Path,
                        help="also draw the DTMOS gm/ID and R_on*W plot into this PNG "
                             "(doc/gm_id_dtmos.png is generated this way)")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2,
                        help="ngspice processes at once")
    options = parser.parse_args(argv)

    if shutil.which("ngspice") is None:
        print("tables: ngspice not found on PATH", file=sys.stderr)
        return 1
    out = options.out.resolve()
    runs = out / "runs"
    out.mkdir(parents=True, exist_ok=True)
    for stale in out.glob("*.csv"):
        stale.unlink()
    if runs.is_dir():
        shutil.rmtree(runs)

    try:
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            futures = {corner: pool.submit(device_tables, corner, runs, out) for corner in CORNERS}
            devices = {corner: future.result() for corner, future in futures.items()}

            futures = {key: pool.submit(edge_table, *key, devices[key[0]], runs)
                       for key in product(CORNERS, SUPPLIES, LOADS_PF, (True, False))}
            edges = {key: future.result() for key, future in futures.items()}

        header = ["supply_V", "ln_um", "lp_um", "wn_um", "wp_um", "cload_pF", "delay_rise_ns",
                  "delay_fall_ns", "edge_rise_ns", "edge_fall_ns", "input_edge_fall_ns",
                  "input_edge_rise_ns", "out_high_mV", "out_low_mV"]
        for corner in CORNERS:
            rows = [row for supply, load in product(SUPPLIES, LOADS_PF)
                    for row in delay_rows(corner, supply, load, edges[corner, supply, load, True],
                                          edges[corner, supply, load, False])]
            rows.sort(key=lambda row: (row[0], -row[1], row[3], row[4], row[5]))
            write_csv(out / f"inverter_delay_{corner}.csv", header, rows)

        if options.plot:
            plot(devices, options.plot)
    except (TableError, MeasureError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    print(summary(devices))
    print(f"tables: {len(list(out.glob('*.csv')))} tables in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
