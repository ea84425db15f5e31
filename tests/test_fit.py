import math

import numpy as np
import pytest

from aegboost import fit, model

TRUE = fit.Model(alpha=0.93, r_on=42e3, i_x=60e-9, i_0=1.8e-6, k_f=11e-12, v_trip=1.31)
SOURCE = 0.35


def points_of(truth, codes=fit.FIT_CODES, loads=fit.FIT_LOADS):
    points = []
    for code in codes:
        for load in loads:
            vin = fit.input_level(truth, SOURCE, code, load)
            i_in = (fit.STAGES + 1) * load + truth.i_0 + truth.k_f * fit.pump_hz(code)
            points.append(fit.Settled(code, load, fit.settled_output(truth, SOURCE, code, load), vin, i_in, 0.0))
    return points


# SETTLED OUTPUT

def test_equations_known_values():
    assert fit.pump_hz(0) == pytest.approx(100e3)
    assert fit.pump_hz(15) == pytest.approx(1.6e6)
    # fast switches: coth tends to 1 and R_eq/2 to 1/(2 f C)
    assert fit.r_eq_half(0, 1.0) == pytest.approx(100e3, rel=1e-6)
    # 1/(4 f R_on C) = 1 at code 0 with R_on = 50 kOhm
    assert fit.r_eq_half(0, 50e3) == pytest.approx(100e3 / math.tanh(1.0), rel=1e-9)


def test_output_fit_recovers_parameters():
    alpha, r_on, i_x, rms = fit.fit_output(points_of(TRUE))
    assert alpha == pytest.approx(TRUE.alpha, rel=1e-4)
    assert r_on == pytest.approx(TRUE.r_on, rel=1e-3)
    assert i_x == pytest.approx(TRUE.i_x, rel=1e-2)
    assert rms < 1e-6


def test_output_fit_tells_a_factor_of_two():
    for value in (15e3, 30e3):
        _, r_on, _, _ = fit.fit_output(points_of(fit.Model(**{**TRUE.__dict__, "r_on": value})))
        assert r_on == pytest.approx(value, rel=1e-3)


def test_output_fit_needs_two_codes_and_two_loads():
    with pytest.raises(fit.FitError, match="two codes and two loads"):
        fit.fit_output(points_of(TRUE, codes=(2,)))
    with pytest.raises(fit.FitError, match="two codes and two loads"):
        fit.fit_output(points_of(TRUE, loads=(1e-6,)))


def test_output_fit_fails_off_range():
    # a load line of 3 MOhm a stage at both codes, beyond any switch in range
    points = [fit.Settled(code, load, 1.5 - fit.STAGES * 3e6 * (load - 0.5e-6), 0.34, 5e-6, 0.0)
              for code in fit.FIT_CODES for load in fit.FIT_LOADS]
    with pytest.raises(fit.FitError, match="did not converge"):
        fit.fit_output(points)


def test_output_fit_stops_at_negligible_switch_resistance():
    # a switch of 1 ohm lies below the range
    _, r_on, _, _ = fit.fit_output(points_of(fit.Model(**{**TRUE.__dict__, "r_on": 1.0})))
    assert r_on == pytest.approx(fit.R_ON_RANGE[0])


def test_output_fit_keeps_the_stage_loss_positive():
    _, _, i_x, rms = fit.fit_output(points_of(fit.Model(**{**TRUE.__dict__, "i_x": -100e-9})))
    assert i_x == 0.0
    assert rms > 1e-4


def test_input_fit_recovers_parameters():
    i_0, k_f, rms = fit.fit_input(points_of(TRUE))
    assert i_0 == pytest.approx(TRUE.i_0, rel=1e-6)
    assert k_f == pytest.approx(TRUE.k_f, rel=1e-6)
    assert rms < 1e-12


# RISE FROM ZERO

def rise(t_delay, tau, v_settled, stop=2e-3):
    time = np.linspace(0, stop, 4001)
    return time, np.where(time > t_delay, v_settled * (1 - np.exp(-(time - t_delay) / tau)), 0.0)


def test_start_fit_recovers_delay_and_time_constant():
    time, vout = rise(60e-6, 250e-6, 1.48)
    t_delay, tau, rms = fit.fit_start(time, vout, 1.48, 1.31)
    assert t_delay == pytest.approx(60e-6, rel=1e-2)
    assert tau == pytest.approx(250e-6, rel=1e-2)
    assert rms < 2e-3


def test_start_fit_without_a_start():
    time = np.linspace(0, 2e-3, 101)
    assert fit.fit_start(time, np.full_like(time, 1e-3), 1.48, 1.31) is None


def test_start_fit_with_too_few_samples_fails():
    time = np.linspace(0, 2e-3, 101)
    vout = np.where(time > 1.9e-3, 1.4, 0.0)
    with pytest.raises(fit.FitError, match="samples"):
        fit.fit_start(time, vout, 1.48, 1.31)


def test_settled_value_extrapolates_an_exponential():
    level, start, ratio = 1.27, 1.33, 0.6
    means = [level + (start - level) * ratio ** k for k in range(3)]
    assert fit.settled_value(means) == pytest.approx(level, abs=1e-9)
    rising = [level - (level - 1.1) * ratio ** k for k in range(3)]
    assert fit.settled_value(rising) == pytest.approx(level, abs=1e-9)


def test_settled_value_of_a_flat_record():
    assert fit.settled_value([1.3, 1.3004, 1.3009]) == 1.3009


@pytest.mark.parametrize("means", [[1.30, 1.28, 1.29], [1.30, 1.29, 1.28], [1.30, 1.29, 1.2805 - 0.0095]])
def test_settled_value_fails_without_an_approach(means):
    with pytest.raises(fit.FitError, match="does not approach"):
        fit.settled_value(means)


def test_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert fit.crossing(time, np.array([0.0, 1.0, 2.0, 3.0]), 1.5) == pytest.approx(1.5)
    assert fit.crossing(time, np.array([0.0, 0.2, 0.1, 0.3]), 1.5) is None


def test_model_rise_time_matches_curve():
    truth = fit.Model(**{**TRUE.__dict__, "t_delay": 60e-6, "tau_start": 250e-6})
    time, vout = rise(60e-6, 250e-6, 1.48)
    assert fit.model_rise_time(truth, 1.48) == pytest.approx(fit.crossing(time, vout, 1.31), rel=1e-3)
    assert fit.model_rise_time(truth, 1.2) is None


# MODEL BENCH OUTPUT

def table(values):
    return "\n".join(f"model code {code} hz 1e5 vin 0.33 vout {value} strobe {value} tau 1e-5"
                     for code, value in enumerate(values))


def test_calibration_parse_and_code_error():
    values = [1.2 + 0.01 * code for code in range(16)]
    text = table(values) + "\nresult done 2.4e-03 code 11 no_pass 0\n"
    result = model.parse_calibration(text, "case", 0.35, 1.305)
    assert result.done and result.code == 11 and result.t_done == pytest.approx(2.4e-3)
    assert result.lowest == 11
    assert result.code_error == 0
    assert model.parse_calibration(text, "case", 0.35, 1.285).code_error == 2


def test_calibration_with_no_pass():
    values = [1.0] * 16
    text = table(values) + "\nresult never 1.0e-02 code 15 no_pass 1\n"
    result = model.parse_calibration(text, "case", 0.35, 1.3)
    assert not result.done and result.lowest == 16 and result.code_error == 0
    values[15] = 1.35
    result = model.parse_calibration(table(values) + "\nresult never 1.0e-02 code 15 no_pass 1\n", "case", 0.35, 1.3)
    assert result.code_error == 1


@pytest.mark.parametrize("text", [
    table([1.3] * 16),
    table([1.3] * 15) + "\nresult done 2e-3 code 3 no_pass 0\n",
    table([1.3] * 16) + "\nresult done 2e-3 code 3 no_pass 0\nresult done 2e-3 code 3 no_pass 0\n",
    table([1.3] * 16) + "\nresult done soon code 3 no_pass 0\n",
    table([1.3] * 16).replace("vout 1.3 ", "vout 1.3x ", 1) + "\nresult done 2e-3 code 3 no_pass 0\n",
])
def test_calibration_garbled_fails(text):
    with pytest.raises(model.BenchError):
        model.parse_calibration(text, "case", 0.35, 1.3)
