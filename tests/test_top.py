import numpy as np
import pytest

from aegboost.measure import MeasureError
from aegboost.fit import Settled
from aegboost.top import (calibration_faults, corner_input, held_verdict, last_rise, lowest_holding, output_tau,
                          pump_hz)


# PUMP CLOCK AND SETTLING

@pytest.mark.parametrize("code, hz", [(0, 100e3), (8, 200e3), (14, 800e3), (15, 1.6e6)])
def test_pump_hz(code, hz):
    assert pump_hz(code) == pytest.approx(hz)


# N C_out / (2 f C_fly) = 806.4 pF / (201.6 pF f) = 4 / f
@pytest.mark.parametrize("code, tau", [(0, 40e-6), (3, 32.5e-6), (8, 20e-6), (15, 2.5e-6)])
def test_output_tau(code, tau):
    assert output_tau(code) == pytest.approx(tau)


@pytest.mark.parametrize("code", [-1, 16, 3.5])
def test_output_tau_bad_code(code):
    with pytest.raises(MeasureError, match="pump code"):
        output_tau(code)


# CALIBRATION VERDICT

def test_calibration_holds():
    # code 3 settles in 5 x 32.5 us = 162.5 us
    assert calibration_faults(True, False, 2.40e-3, 2.57e-3, 3) == []


def test_window_too_soon():
    faults = calibration_faults(True, False, 2.40e-3, 2.55e-3, 3)
    assert len(faults) == 1 and "less than 5 output time constants (162 us at code 3)" in faults[0]


def test_window_before_done():
    assert len(calibration_faults(True, False, 3.0e-3, 2.9e-3, 14)) == 1


def test_no_pass():
    assert calibration_faults(True, True, 2.40e-3, 3.15e-3, 14) == ["no_pass is high at the end of the run"]


def test_not_done():
    faults = calibration_faults(False, True, float("nan"), 3.15e-3, 14)
    assert faults == ["cal_done is low at the end of the run", "no_pass is high at the end of the run"]


def test_last_rise():
    time = np.arange(6) * 1e-6
    assert last_rise(time, np.array([0, 1, 1, 0, 1, 1], dtype=bool)) == pytest.approx(4e-6)
    assert last_rise(time, np.array([1, 1, 1, 1, 1, 1], dtype=bool)) == pytest.approx(0.0)
    assert np.isnan(last_rise(time, np.zeros(6, dtype=bool)))


# MODEL FIT

def test_corner_input_from_the_limits():
    assert corner_input("tt") == 0.35
    assert corner_input("ff_hot") == 0.45
    assert corner_input("ss_hot") is None


# HELD CODES

def holding_from(lowest, runs):
    """A held-code stand-in in which every code from lowest up holds; it records the codes it ran."""
    def holds(code):
        assert 0 <= code <= 15 and code not in runs
        runs.append(code)
        return code >= lowest
    return holds


@pytest.mark.parametrize("chosen, lowest, expected_runs", [
    (0, 0, [0]),                 # chosen code holds and is the lowest code
    (5, 5, [5, 4]),
    (5, 4, [5, 4, 2, 3]),        # chosen one step too high, rest bisected below
    (8, 0, [8, 7, 3, 1, 0]),
    (2, 3, [2, 3]),              # chosen one step too low
    (2, 8, [2, 3, 10, 7, 9, 8]), # the fault of a slowly falling code
    (11, 16, [11, 12, 14, 15]),  # no code holds
    (15, 16, [15]),
    (15, 15, [15, 14]),
])
def test_lowest_holding(chosen, lowest, expected_runs):
    runs = []
    assert lowest_holding(chosen, holding_from(lowest, runs)) == lowest
    assert runs == expected_runs


def held(vout, drift, settled):
    return Settled(code=3, load=1e-6, vout=vout, vin=0.34, i_in=6e-6, drift=drift, windows=40, settled=settled)


def test_held_verdict_settled_either_side():
    assert held_verdict(held(1.35, -0.2e-3, True), 1.30) is True
    assert held_verdict(held(1.25, 0.2e-3, True), 1.30) is False


def test_held_verdict_drifting_away_from_the_trip():
    assert held_verdict(held(1.31, 2e-3, False), 1.30) is True
    assert held_verdict(held(1.29, -2e-3, False), 1.30) is False


@pytest.mark.parametrize("vout, drift", [(1.31, -2e-3), (1.29, 2e-3)])
def test_held_verdict_drifting_towards_the_trip_fails(vout, drift):
    with pytest.raises(MeasureError, match="towards the trip"):
        held_verdict(held(vout, drift, False), 1.30)
