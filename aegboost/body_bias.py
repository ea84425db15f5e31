"""Peak forward body bias of the DTMOS devices, from node voltages that a deck writes with wrdata.

As a bench's post script it reads body.txt in $SIGNOFF_DIR and prints body_bias_peak and
pwell_above_dnw, and with --time-below the start-up time t_start. The command bench `top` calls `peaks` on its own record.
"""

import argparse
import os
from pathlib import Path

import numpy as np

from aegboost import measure

# The whole-circuit benches simulate the extracted pump, whose flying nodes are named xs1_a and so on.
PUMP = "xdut.xpump"
DRIVER = "xdut.xdrv"
STAGE_NODES = [("vin", f"{PUMP}.n1"), (f"{PUMP}.n1", f"{PUMP}.n2"), (f"{PUMP}.n2", f"{PUMP}.n3"), (f"{PUMP}.n3", "vout")]
# Each driver segment of each phase: its up, down and well clocks, the gates of its pull-up and
# pull-down, its header and the header's n-well, the pull-down's p-well and the phase.
SEGMENTS = [
    ("xb1", "clk_pump", "clk_pump", "clk_pump_n", "xdut.phi1"),
    ("xb2", "clk_pump_n", "clk_pump_n", "clk_pump", "xdut.phi2"),
    ("xw1", "clk_wide_up", "clk_wide_down", "clk_wide_down_n", "xdut.phi1"),
    ("xw2", "clk_wide_up_n", "clk_wide_down_n", "clk_wide_down", "xdut.phi2"),
]
PHASES = [(up, down, well, f"{DRIVER}.{name}.gate_up", f"{DRIVER}.{name}.gate_down", f"{DRIVER}.{name}.header",
           f"{DRIVER}.{name}.header_well", f"{DRIVER}.{name}.xnf.body", phase)
          for name, up, down, well, phase in SEGMENTS]


def nodes():
    names = {"vin", "vout"}
    for stage, (low, high) in enumerate(STAGE_NODES, start=1):
        names |= {f"{PUMP}.xs{stage}_a", f"{PUMP}.xs{stage}_b", low, high}
    for phase in PHASES:
        names |= set(phase)
    return sorted(names)


def vectors():
    return [f"v({name})" for name in nodes()]


def stage_bias(a, b, low, high):
    """NMOS body (the opposite flying node) above its lower terminal, or a PMOS terminal above its body."""
    return np.maximum.reduce([b - np.minimum(a, low), a - np.minimum(b, low),
                              np.maximum(a, high) - b, np.maximum(b, high) - a])


def stage_well(a, b, high):
    """The stage's p-wells (its flying nodes) above its deep n-well on the stage output."""
    return np.maximum(a, b) - high


def phase_bias(up, down, well, gate_up, gate_down, header, header_well, pwell, phase, rail):
    """Each junction of one driver segment, all junctions of a device counted."""
    return np.maximum.reduce([
        np.maximum(rail, gate_up) - up,          # gate-driven PMOS of the pull-up, n-well on its clock
        np.maximum(rail, gate_down) - down,      # gate-driven PMOS of the pull-down, n-well on its clock
        -gate_up, -gate_down,                    # gate-driven NMOS, drains below their grounded p-wells
        pwell - np.minimum(0.0, phase),          # final NMOS, p-well on the gate through its resistor
        np.maximum(header, phase) - well,        # pull-up PMOS, n-well on the well clock
        np.maximum(rail, header) - header_well])  # header PMOS, n-well on the other phase through its resistor


def peaks(data, start=None, stop=None):
    """(peak forward bias of any body junction, highest p-well above its deep n-well) over [start, stop].

    The first includes the second, because a p-well to deep n-well junction is a body junction too."""
    time = data["time"]
    keep = (time >= (time[0] if start is None else start)) & (time <= (time[-1] if stop is None else stop))
    if keep.sum() < 2:
        raise measure.MeasureError("the body-bias window holds fewer than two samples")
    v = {name: data[f"v({name})"][keep] for name in nodes()}
    bias, wells = [], []
    for stage, (low, high) in enumerate(STAGE_NODES, start=1):
        a, b = v[f"{PUMP}.xs{stage}_a"], v[f"{PUMP}.xs{stage}_b"]
        bias.append(stage_bias(a, b, v[low], v[high]))
        wells.append(stage_well(a, b, v[high]))
    for up, down, well, gate_up, gate_down, header, header_well, pwell, phase in PHASES:
        bias.append(phase_bias(v[up], v[down], v[well], v[gate_up], v[gate_down], v[header], v[header_well],
                               v[pwell], v[phase], v["vin"]))
        wells.append(v[pwell] - v["vin"])
    well = float(np.max(wells))
    return max(float(np.max(bias)), well), well


def time_below(data, volts):
    """Seconds that v(vout) spends below volts over the whole record, None when it never gets above.

    The start-up bench ends a run whose output has settled, so the length of a record that never
    crosses says nothing about the start-up time."""
    time, vout = data["time"], data["v(vout)"]
    if not np.any(vout > volts):
        return None
    below = (vout[:-1] < volts) & (vout[1:] < volts)
    return float(np.sum(np.diff(time)[below]))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--start", type=float, help="window start in seconds (default: the whole record)")
    parser.add_argument("--file", default="body.txt")
    parser.add_argument("--time-below", type=float, metavar="VOLTS",
                        help="also print t_start, the time in ms that v(vout) spends below VOLTS")
    args = parser.parse_args()
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.file
    try:
        data = measure.read_columns(path, vectors())
        body, well = peaks(data, args.start)
    except measure.MeasureError as error:
        raise SystemExit(f"body_bias: {error}")
    if args.time_below is not None:
        below = time_below(data, args.time_below)
        if below is None:
            print(f"# t_start: v(vout) never rose above {args.time_below:g} V in the "
                  f"{data['time'][-1] * 1e3:.3f} ms record, so there is no start-up time")
        else:
            print(f"t_start = {below * 1e3:.6g}")
    print(f"body_bias_peak = {body:.6g}")
    print(f"pwell_above_dnw = {well:.6g}")


if __name__ == "__main__":
    main()
