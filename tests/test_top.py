import numpy as np
import pytest

from aegboost.measure import MeasureError
from aegboost.top import calibration_faults, corner_input, last_rise, output_tau, pump_hz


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
