"""Peak forward body bias of the DTMOS devices, from node voltages that a deck writes with wrdata.

As a bench's post script it reads body.txt in $SIGNOFF_DIR and prints body_bias_peak and
pwell_above_vout, and with --time-below the start-up time t_start. The command bench `top` calls `peaks` on its own record.
"""

import argparse
import os
from pathlib import Path

import numpy as np

from aegboost import measure

PUMP = "xdut.xpump"
DRIVER = "xdut.xdrv"
STAGE_NODES = [("vin", f"{PUMP}.n1"), (f"{PUMP}.n1", f"{PUMP}.n2"), (f"{PUMP}.n2", f"{PUMP}.n3"), (f"{PUMP}.n3", "vout")]
INVERTERS = [(f"{DRIVER}.n1", f"{DRIVER}.m1"), (f"{DRIVER}.n2", f"{DRIVER}.m2"), (f"{DRIVER}.m1", "xdut.phi1"), (f"{DRIVER}.m2", "xdut.phi2")]


def nodes():
    names = {"vin", "vout"}
    for stage, (low, high) in enumerate(STAGE_NODES, start=1):
        names |= {f"{PUMP}.xs{stage}.a", f"{PUMP}.xs{stage}.b", low, high}
    for gate, out in INVERTERS:
        names |= {gate, out}
    return sorted(names)


def vectors():
    return [f"v({name})" for name in nodes()]


def stage_bias(a, b, low, high):
    """NMOS body (the opposite flying node) above its lower terminal, or a PMOS terminal above its body."""
    return np.maximum.reduce([b - np.minimum(a, low), a - np.minimum(b, low),
                              np.maximum(a, high) - b, np.maximum(b, high) - a])


def inverter_bias(gate, out, rail):
    """DTMOS inverter, bodies on the gate: NMOS body above ground or output, rail or output above the PMOS body."""
    return np.maximum(gate - np.minimum(0.0, out), np.maximum(rail, out) - gate)


def peaks(data, start=None, stop=None):
    """(peak forward body bias, highest p-well above vout) over [start, stop] of a record keyed by v(node)."""
    time = data["time"]
    keep = (time >= (time[0] if start is None else start)) & (time <= (time[-1] if stop is None else stop))
    if keep.sum() < 2:
        raise measure.MeasureError("the body-bias window holds fewer than two samples")
    v = {name: data[f"v({name})"][keep] for name in nodes()}
    bias = [stage_bias(v[f"{PUMP}.xs{stage}.a"], v[f"{PUMP}.xs{stage}.b"], v[low], v[high])
            for stage, (low, high) in enumerate(STAGE_NODES, start=1)]
    bias += [inverter_bias(v[gate], v[out], v["vin"]) for gate, out in INVERTERS]
    wells = [np.maximum(v[f"{PUMP}.xs{stage}.a"], v[f"{PUMP}.xs{stage}.b"]) - v["vout"] for stage in range(1, 5)]
    return float(np.max(bias)), float(np.max(wells))


def time_below(data, volts):
    """Seconds that v(vout) spends below volts over the whole record."""
    time, vout = data["time"], data["v(vout)"]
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
        print(f"t_start = {time_below(data, args.time_below) * 1e3:.6g}")
    print(f"body_bias_peak = {body:.6g}")
    print(f"pwell_above_vout = {well:.6g}")


if __name__ == "__main__":
    main()
