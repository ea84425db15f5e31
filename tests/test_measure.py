from pathlib import Path

import numpy as np
import pytest

from aegboost.measure import (MeasureError, efficiency, mean, read_columns, ripple_pp,
                              whole_periods)

CASES = Path(__file__).parent / "cases"


def uneven_grid(start, stop, count, seed):
    inner = np.random.default_rng(seed).uniform(start, stop, count)
    return np.unique(np.concatenate(([start], inner, [stop])))


# READING WRDATA FILES

def test_read_columns():
    columns = read_columns(CASES / "wrdata_good.txt", ["v(vout)", "i(vload)"])
    assert sorted(columns) == ["i(vload)", "time", "v(vout)"]
    assert columns["time"] == pytest.approx([0.0, 2.5e-7, 1.0e-6, 1.2e-6])
    assert columns["v(vout)"] == pytest.approx([1.30, 1.3012, 1.3030, 1.2995])
    assert columns["i(vload)"] == pytest.approx([1e-6] * 4)


def test_missing_file():
    with pytest.raises(MeasureError, match="no such file"):
        read_columns(CASES / "absent.txt", ["v(vout)"])


def test_missing_column():
    with pytest.raises(MeasureError, match=r"missing column\(s\) v\(vin\)"):
        read_columns(CASES / "wrdata_good.txt", ["v(vout)", "v(vin)"])


def test_garbled_line():
    with pytest.raises(MeasureError, match=r"wrdata_garbled.txt:4: not all numbers"):
        read_columns(CASES / "wrdata_garbled.txt", ["v(vout)"])


def test_one_row():
    with pytest.raises(MeasureError, match="1 data row.*at least 2"):
        read_columns(CASES / "wrdata_one_row.txt", ["v(vout)"])


@pytest.mark.parametrize("name, row", [("wrdata_time_backwards.txt", 4),
                                       ("wrdata_time_repeated.txt", 3)])
def test_time_not_increasing(name, row):
    with pytest.raises(MeasureError, match=f"time does not increase at data row {row}"):
        read_columns(CASES / name, ["v(vout)"])


# WINDOWS

def test_whole_periods():
    time = np.linspace(0.0, 100e-6, 1001)
    assert whole_periods(time, 10e-6, 3) == pytest.approx((70e-6, 100e-6))
    assert whole_periods(time, 10e-6, 3, stop=50e-6) == pytest.approx((20e-6, 50e-6))
    assert whole_periods(time, 10e-6, 10) == pytest.approx((0.0, 100e-6))


def test_whole_periods_too_long():
    time = np.linspace(0.0, 100e-6, 1001)
    with pytest.raises(MeasureError, match="do not fit"):
        whole_periods(time, 10e-6, 11)
    with pytest.raises(MeasureError, match="do not fit"):
        whole_periods(time, 10e-6, 2, stop=120e-6)


# EFFICIENCY

# Output ramps 1.2 V + 100 V/s * t into 1 uA and 200 pF, input is 0.35 V at 8 uA.
# Over 0.1 to 1.1 ms the output energy is 1 uA * 1.26 V * 1 ms plus
# 100 pF * (1.31^2 - 1.21^2), and the input energy is 2.8 nJ.
RAMP_EFFICIENCY = 100.0 * (1.26e-9 + 100e-12 * (1.31**2 - 1.21**2)) / 2.8e-9


def ramp_case():
    time = uneven_grid(0.0, 1.2e-3, 300, seed=3)
    v_out = 1.2 + 100.0 * time
    i_load = np.full_like(time, 1e-6)
    v_in = np.full_like(time, 0.35)
    i_in = np.full_like(time, 8e-6)
    return time, v_out, i_load, v_in, i_in


def test_efficiency_known_answer():
    time, v_out, i_load, v_in, i_in = ramp_case()
    result = efficiency(time, v_out, i_load, v_in, i_in, 200e-12, 0.1e-3, 1.1e-3)
    assert result == pytest.approx(RAMP_EFFICIENCY, rel=1e-9)
    assert result == pytest.approx(45.9, abs=1e-9)


def test_efficiency_steady_output():
    time = uneven_grid(0.0, 50e-6, 200, seed=5)
    v_out = np.full_like(time, 1.3)
    i_in = np.full_like(time, 6.3e-6)
    result = efficiency(time, v_out, np.full_like(time, 1e-6), np.full_like(time, 0.35), i_in,
                        200e-12, 10e-6, 40e-6)
    assert result == pytest.approx(100.0 * 1.3e-6 / (0.35 * 6.3e-6), rel=1e-12)


def test_efficiency_falling_output():
    time, _, i_load, v_in, i_in = ramp_case()
    v_out = 1.2 + 100.0 * (1.2e-3 - time)
    expected = 100.0 * (1.26e-9 - 100e-12 * (1.31**2 - 1.21**2)) / 2.8e-9
    result = efficiency(time, v_out, i_load, v_in, i_in, 200e-12, 0.1e-3, 1.1e-3)
    assert result == pytest.approx(expected, rel=1e-9)


def test_efficiency_negated_input_current():
    time, v_out, i_load, v_in, i_in = ramp_case()
    with pytest.raises(MeasureError, match="input energy .* not positive"):
        efficiency(time, v_out, i_load, v_in, -i_in, 200e-12, 0.1e-3, 1.1e-3)


def test_efficiency_window_outside_record():
    time, v_out, i_load, v_in, i_in = ramp_case()
    with pytest.raises(MeasureError, match="outside the record"):
        efficiency(time, v_out, i_load, v_in, i_in, 200e-12, 0.1e-3, 1.3e-3)
    with pytest.raises(MeasureError, match="not before stop"):
        efficiency(time, v_out, i_load, v_in, i_in, 200e-12, 1.1e-3, 0.1e-3)


# RIPPLE

def test_ripple_sine_on_ramp():
    period = 10e-6
    amplitude = 12e-3
    slope = 100.0  # peaks 15 us apart

    def signal(t):
        return 1.3 + slope * t + amplitude * np.sin(2 * np.pi * t / period)

    time = uneven_grid(0.0, 60e-6, 6000, seed=11)
    start, stop = 20e-6, 50e-6
    dense = signal(np.linspace(start, stop, 2_000_001))
    expected = dense.max() - dense.min()
    assert expected == pytest.approx(2 * amplitude + slope * 15e-6, abs=0.05e-3)
    assert ripple_pp(time, signal(time), start, stop) == pytest.approx(expected, rel=1e-3)


def test_ripple_unequal_excursions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    rise_first = np.array([1.0, 1.0, 1.030, 1.0, 0.990, 1.0, 1.0])
    fall_first = np.array([1.0, 1.0, 0.970, 1.0, 1.010, 1.0, 1.0])
    assert ripple_pp(time, rise_first, 0.5, 5.5) == pytest.approx(0.040, abs=1e-12)
    assert ripple_pp(time, fall_first, 0.5, 5.5) == pytest.approx(0.040, abs=1e-12)


def test_ripple_window_edges():
    # Spikes outside the window must not count, and the edges are interpolated.
    time = np.array([0.0, 0.1, 0.5, 0.9, 1.0])
    v = np.array([50.0, 1.0, 5.0, 9.0, -40.0])
    assert ripple_pp(time, v, 0.2, 0.8) == pytest.approx(6.0, abs=1e-12)
    with pytest.raises(MeasureError, match="not before stop"):
        ripple_pp(time, v, 0.8, 0.2)


# MEAN

def test_mean_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 4.0])
    v = np.array([0.0, 2.0, 2.0, 2.0])
    assert mean(time, v, 0.0, 4.0) == pytest.approx(1.75, abs=1e-12)
    assert mean(time, v, 0.5, 2.0) == pytest.approx((0.75 + 0.2 + 1.8) / 1.5, abs=1e-12)


def test_mean_sine_over_whole_periods():
    period = 7.5e-6
    time = uneven_grid(0.0, 40e-6, 20000, seed=13)
    v = 1.25 + 0.02 * np.sin(2 * np.pi * time / period + 0.4)
    start, stop = whole_periods(time, period, 4)
    assert mean(time, v, start, stop) == pytest.approx(1.25, abs=2e-6)
