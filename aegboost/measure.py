import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# NGSPICE WRDATA FILES

def read_table(path):
    """Header names and rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = [name.lower() for name in lines[0][1]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header {' '.join(names)}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not all numbers: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not finite: {' '.join(fields)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data row(s), at least 2 needed")
    return names, np.array(rows)


def read_columns(path, names):
    """Requested vectors of a transient wrdata file, plus time, as numpy arrays."""
    header, data = read_table(path)
    if "time" not in header:
        raise MeasureError(f"{path}: no time column (header is {' '.join(header)})")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(
            f"{path}: missing column(s) {', '.join(missing)} (header is {' '.join(header)})")

    columns = {"time": data[:, header.index("time")]}
    for name in names:
        columns[name] = data[:, header.index(name.lower())]

    steps = np.diff(columns["time"])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise MeasureError(f"{path}: time does not increase at data row {row}")
    return columns


# WINDOWS

def whole_periods(time, period, count, stop=None):
    """Window (start, stop) of count whole periods ending at stop."""
    time = np.asarray(time, dtype=float)
    if period <= 0 or count < 1 or int(count) != count:
        raise MeasureError(f"need a positive period and whole count, got {period} and {count}")
    if stop is None:
        stop = float(time[-1])
    start = stop - count * period

    # Allow rounding of the product against the first sample.
    slack = 1e-9 * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"{count} periods of {period:g} s ending at {stop:g} s do not fit in the record "
            f"({time[0]:g} to {time[-1]:g} s)")
    return max(start, float(time[0])), min(stop, float(time[-1]))


def _window(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError(f"time and signal differ in shape: {time.shape} and {values.shape}")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must have at least two strictly increasing samples")
    if not start < stop:
        raise MeasureError(f"window start {start:g} s is not before stop {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")

    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


def _integral(time, values, start, stop):
    t, v = _window(time, values, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


# MEASUREMENTS

def efficiency(time, v_out, i_load, v_in, i_in, c_out, start, stop):
    """Output over input energy in the window, in percent."""
    time = np.asarray(time, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    if c_out < 0:
        raise MeasureError(f"output capacitance {c_out:g} F is negative")

    load_energy = _integral(time, v_out * np.asarray(i_load, dtype=float), start, stop)
    _, v_edges = _window(time, v_out, start, stop)
    stored = 0.5 * c_out * (v_edges[-1] ** 2 - v_edges[0] ** 2)
    input_energy = _integral(time, np.asarray(v_in, dtype=float) * np.asarray(i_in, dtype=float),
                             start, stop)
    if not input_energy > 0:
        raise MeasureError(
            f"input energy {input_energy:g} J is not positive (i_in must flow into the circuit)")
    return 100.0 * (load_energy + stored) / input_energy


def ripple_pp(time, v, start, stop):
    _, values = _window(time, v, start, stop)
    return float(values.max() - values.min())


def mean(time, v, start, stop):
    return _integral(time, v, start, stop) / (stop - start)


# FIGURES

def show(figures):
    """Prints figures as `name = value`, the form that signoff reads from a command bench."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()
