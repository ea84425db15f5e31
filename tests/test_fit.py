import math
import shutil

import numpy as np
import pytest

from aegboost import fit, model

TRUE = fit.Model(alpha=0.93, r_on=42e3, i_x=60e-9, i_0=1.8e-6, k_f=11e-12, v_trip=1.31,
                 r_on_wide=9e3, i_0_wide=3.1e-6, k_f_wide=16e-12)
SOURCE = 0.35


def points_of(truth, pairs=fit.FIT_POINTS):
    points = []
    for code, load in pairs:
        vin = fit.input_level(truth, SOURCE, code, load)
        i_in = fit.input_current(truth, code, load)
        points.append(fit.Settled(code, load, fit.settled_output(truth, SOURCE, code, load), vin, i_in, 0.0))
    return points


def with_values(**values):
    return fit.Model(**{**TRUE.__dict__, **values})


# SETTLED OUTPUT

def test_equations_known_values():
    assert fit.pump_hz(0) == pytest.approx(100e3)
    assert fit.pump_hz(15) == pytest.approx(1.6e6)
    # fast switches: coth tends to 1 and R_eq/2 to 1/(2 f C)
    assert fit.r_eq_half(0, 1.0) == pytest.approx(1 / (2 * 100e3 * fit.C_FLY), rel=1e-6)
    # 1/(4 f R_on C) = 1 at code 0
    r_on = 1 / (4 * 100e3 * fit.C_FLY)
    assert fit.r_eq_half(0, r_on) == pytest.approx(1 / (2 * 100e3 * fit.C_FLY) / math.tanh(1.0), rel=1e-9)


def test_segment_values_hold_from_the_wide_code():
    for code in range(16):
        wide = code >= fit.CODE_WIDE
        assert fit.switch_resistance(TRUE, code) == (TRUE.r_on_wide if wide else TRUE.r_on)
        assert fit.idle_current(TRUE, code) == pytest.approx(
            (TRUE.i_0_wide if wide else TRUE.i_0) + (TRUE.k_f_wide if wide else TRUE.k_f) * fit.pump_hz(code))


def test_unset_wide_values_follow_the_base_segment():
    base = fit.Model(alpha=0.93, r_on=42e3, i_x=60e-9, i_0=1.8e-6, k_f=11e-12, v_trip=1.31)
    assert fit.switch_resistance(base, 15) == base.r_on
    assert fit.idle_current(base, 15) == pytest.approx(base.i_0 + base.k_f * fit.pump_hz(15))
    assert [arg.split("=")[0] for arg in base.plusargs()] == [
        "+alpha", "+r_on", "+i_x", "+i_0", "+k_f", "+t_delay", "+tau_start", "+v_trip"]
    assert "+r_on_wide=9.000000000e+03" in TRUE.plusargs()


def test_fit_points_cover_both_segments():
    for segment in ([p for p in fit.FIT_POINTS if p[0] < fit.CODE_WIDE], [p for p in fit.FIT_POINTS if p[0] >= fit.CODE_WIDE]):
        assert len({code for code, _ in segment}) >= 2
        assert len({load for _, load in segment}) >= 2


def test_output_fit_recovers_parameters():
    alpha, r_on, r_on_wide, i_x, rms = fit.fit_output(points_of(TRUE))
    assert alpha == pytest.approx(TRUE.alpha, rel=1e-4)
    assert r_on == pytest.approx(TRUE.r_on, rel=1e-3)
    assert r_on_wide == pytest.approx(TRUE.r_on_wide, rel=1e-3)
    assert i_x == pytest.approx(TRUE.i_x, rel=1e-2)
    assert rms < 1e-6


def test_output_fit_tells_a_factor_of_two():
    for value in (15e3, 30e3):
        _, r_on, _, _, _ = fit.fit_output(points_of(with_values(r_on=value)))
        assert r_on == pytest.approx(value, rel=1e-3)
    for value in (4e3, 8e3):
        _, _, r_on_wide, _, _ = fit.fit_output(points_of(with_values(r_on_wide=value)))
        assert r_on_wide == pytest.approx(value, rel=1e-3)


def test_output_fit_needs_a_lifting_point_in_each_segment_and_two_wide_loads():
    with pytest.raises(fit.FitError, match="two loads in the wide segment"):
        fit.fit_output(points_of(TRUE, ((2, 0.5e-6), (6, 0.9e-6), (8, 0.9e-6), (14, 0.9e-6))))
    points = points_of(TRUE)
    for point in points:
        if not fit.wide(point.code):
            point.vout = 0.08
    with pytest.raises(fit.FitError, match="lifts in the base segment"):
        fit.fit_output(points)


def test_output_fit_fails_off_range():
    # a load line of 3 MOhm a stage at every code, beyond any switch in range
    points = [fit.Settled(code, load, 6.0 - fit.STAGES * 3e6 * (load - 0.5e-6), 0.34, 5e-6, 0.0)
              for code, load in fit.FIT_POINTS]
    with pytest.raises(fit.FitError, match="did not converge"):
        fit.fit_output(points)


def test_output_fit_stops_at_negligible_switch_resistance():
    # A switch of 1 ohm lies below the range. With four points and four constants, alpha and I_x take up
    # what a few hundred ohms more would change, so the fit ends anywhere negligible against R_eq/2.
    _, r_on, _, _, rms = fit.fit_output(points_of(with_values(r_on=1.0)))
    assert r_on < 0.01 * fit.r_eq_half(6, r_on)
    assert rms < 0.5e-3


def test_output_fit_keeps_the_stage_loss_positive():
    _, _, _, i_x, rms = fit.fit_output(points_of(with_values(i_x=-100e-9)))
    assert i_x == 0.0
    assert rms > 1e-4


def test_input_fit_recovers_parameters():
    i_0, k_f, i_0_wide, k_f_wide, t_edge, rms = fit.fit_input(points_of(TRUE))
    assert i_0 == pytest.approx(TRUE.i_0, rel=1e-6)
    assert k_f == pytest.approx(TRUE.k_f, rel=1e-6)
    assert i_0_wide == pytest.approx(TRUE.i_0_wide, rel=1e-6)
    assert k_f_wide == pytest.approx(TRUE.k_f_wide, rel=1e-6)
    assert t_edge == 0.0
    assert rms < 1e-12


def test_input_fit_recovers_the_edge_time_constant():
    truth = with_values(t_edge=120e-9)
    assert fit.edge_share(truth.t_edge, 15) == pytest.approx(math.tanh(1 / (4 * 1.6e6 * 120e-9)))
    assert fit.idle_current(truth, 15) < fit.idle_current(TRUE, 15)
    i_0, k_f, i_0_wide, k_f_wide, t_edge, rms = fit.fit_input(points_of(truth))
    assert t_edge == pytest.approx(120e-9, rel=1e-3)
    assert k_f_wide == pytest.approx(TRUE.k_f_wide, rel=1e-3)
    assert i_0_wide == pytest.approx(TRUE.i_0_wide, rel=1e-3)
    assert rms < 1e-11


def test_input_fit_needs_two_codes_in_each_segment():
    with pytest.raises(fit.FitError, match="two codes in the wide segment"):
        fit.fit_input(points_of(TRUE, ((2, 0.5e-6), (6, 0.9e-6), (14, 0.5e-6), (14, 0.9e-6))))


# SATURATION AND COLLAPSE

SATURATED = with_values(i_sat=5.5e-6, v_collapse=0.08, swing_min=0.7)


def test_saturated_segment_loses_swing_and_collapses():
    # base segment: N I_L + I_0 + k_f f is 6.66 uA at code 2 and 0.9 uA, over its 5.5 uA
    spare = 5.5e-6 - fit.STAGES * 0.9e-6
    assert fit.swing_share(SATURATED, 2, 0.5e-6) == 1.0
    assert fit.swing_share(SATURATED, 2, 0.9e-6) == pytest.approx(spare / fit.idle_current(SATURATED, 2))
    assert fit.input_current(SATURATED, 2, 0.9e-6) == pytest.approx(0.9e-6 + 5.5e-6)
    assert fit.settled_output(SATURATED, SOURCE, 2, 1e-6) == 0.08
    assert fit.settled_output(SATURATED, SOURCE, 2, 0.5e-6) == fit.settled_output(TRUE, SOURCE, 2, 0.5e-6)
    # the wide segment has no limit of its own
    assert fit.swing_share(SATURATED, 14, 2e-6) == 1.0
    assert "+i_sat=5.500000000e-06" in SATURATED.plusargs()
    assert not any(arg.startswith("+i_sat_wide") for arg in SATURATED.plusargs())


def test_collapsed_points_give_saturation_swing_and_level():
    points = points_of(SATURATED)
    assert [p.code for p in points if not fit.lifts(p)] == [2, 6]
    fitted, *_ = fit.fit_points(points, 1.31)
    assert fitted.i_sat == pytest.approx(np.mean([p.i_in - p.load for p in points if not fit.lifts(p)]))
    assert fitted.i_sat_wide == math.inf
    assert fitted.v_collapse == pytest.approx(0.08)
    held = fit.swing_share(fitted, 2, 0.5e-6)
    lost = max(fit.swing_share(fitted, code, 0.9e-6) for code in (2, 6))
    assert fitted.swing_min == pytest.approx((held + lost) / 2)
    for code in range(16):
        assert fit.settled_output(fitted, SOURCE, code, 1e-6) == pytest.approx(
            fit.settled_output(SATURATED, SOURCE, code, 1e-6), abs=2e-3)


def test_a_point_that_collapsed_with_more_swing_fails_the_fit():
    points = points_of(TRUE)
    points[-1].vout = 0.01
    points[-1].i_in += 1e-6
    with pytest.raises(fit.FitError, match="collapsed at a swing share"):
        fit.fit_points(points, 1.31)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_logic_model_follows_the_equations_when_saturated(tmp_path):
    # base codes collapse at 1 uA; code 15 saturates the wide segment and keeps 0.83 of its swing
    truth = with_values(i_sat=5.5e-6, v_collapse=0.08, swing_min=0.7, t_edge=120e-9, i_sat_wide=25e-6,
                        v_collapse_wide=0.01)
    assert 0.8 < fit.swing_share(truth, 15, model.LOAD) < 0.9
    case = model.calibrate(tmp_path, model.compile_logic(tmp_path), truth, "saturated", SOURCE)
    model.check_table(truth, case, SOURCE)
    assert case.settled[:fit.CODE_WIDE] == [0.08] * fit.CODE_WIDE


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_logic_model_restarts_slowly_after_a_collapse(tmp_path):
    # From the trip level the search's first trial, code 5, collapses the base segment. The logic
    # recovers at code 11 before each next trial, so a slow restart costs time, not the code.
    image = model.compile_logic(tmp_path)
    chosen = {}
    done = {}
    for tau_start in (1e-3, 10e-6):
        truth = with_values(i_sat=5.5e-6, v_collapse=0.08, swing_min=0.7, tau_start=tau_start, t_delay=0.0)
        case = model.calibrate(tmp_path, image, truth, "restart", SOURCE, v_start=1.30)
        assert case.done and case.lowest == fit.CODE_WIDE
        chosen[tau_start] = case.code
        done[tau_start] = case.t_done
    assert chosen == {1e-3: fit.CODE_WIDE, 10e-6: fit.CODE_WIDE}
    assert done[1e-3] > done[10e-6] + 0.1e-3


# SETTLING

def test_settling_state_reads_the_last_two_steps():
    means = [1.20, 1.30, 1.31, 1.3104, 1.3106]
    assert fit.settling_state(means) == (True, pytest.approx(0.0002))


def test_settling_state_unsettled_at_the_last_window():
    means = [1.2 + 0.002 * k for k in range(fit.MAX_WINDOWS)]
    settled, drift = fit.settling_state(means)
    assert not settled and drift == pytest.approx(0.002)


@pytest.mark.parametrize("means, message", [
    ([1.3, 1.3, 1.3], "at least four"),
    ([1.2, 1.25, 1.27, 1.28], "stopped unsettled"),
    ([1.2, 1.3, 1.3001, 1.3002, 1.3003], "settled at window 4"),
])
def test_settling_state_fails(means, message):
    with pytest.raises(fit.FitError, match=message):
        fit.settling_state(means)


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


def test_start_fit_reads_up_to_a_trip_near_the_settled_output():
    # The rise slows down at 95 % of the settled output, under the trip, and the fit must see it:
    # fitted on the fast part alone, tau would come out at 300 us.
    time = np.linspace(0, 6e-3, 12001)
    corner = -300e-6 * np.log(0.05)
    vout = np.where(time < corner, 1.32 * (1 - np.exp(-time / 300e-6)),
                    1.32 - 0.05 * 1.32 * np.exp(-(time - corner) / 1.5e-3))
    t_delay, tau, rms = fit.fit_start(time, vout, 1.32, 1.30)
    assert tau > 400e-6


def test_start_fit_without_a_start():
    time = np.linspace(0, 2e-3, 101)
    assert fit.fit_start(time, np.full_like(time, 1e-3), 1.48, 1.31) is None


def test_start_fit_with_too_few_samples_fails():
    time = np.linspace(0, 2e-3, 101)
    vout = np.where(time > 1.9e-3, 1.4, 0.0)
    with pytest.raises(fit.FitError, match="samples"):
        fit.fit_start(time, vout, 1.48, 1.31)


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


# SHARED FIT

@pytest.fixture
def bench_files(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        (tmp_path / name).write_text(f"* {name}\n.param x=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist"))
    monkeypatch.setattr(fit, "CACHE", tmp_path / "cache")
    return tmp_path


def test_fit_is_run_once_and_read_by_the_second_bench(bench_files, monkeypatch):
    tmp_path = bench_files
    calls = []

    def runs(folder, source):
        calls.append(folder)
        return TRUE, points_of(TRUE), 1e-3, 1e-9

    monkeypatch.setattr(fit, "_fit_runs", runs)
    first = fit.fit_corner(tmp_path / "model", SOURCE)
    second = fit.fit_corner(tmp_path / "top", SOURCE)
    assert calls == [tmp_path / "model"]
    assert second[0] == first[0] and second[1] == first[1] and second[2:] == (1e-3, 1e-9)
    fit.fit_corner(tmp_path / "low", 0.30)
    assert calls[-1] == tmp_path / "low"
    (tmp_path / "netlist").write_text("* netlist\n.param x=2\n")
    fit.fit_corner(tmp_path / "changed", SOURCE)
    assert calls[-1] == tmp_path / "changed"


def test_a_failed_fit_fails_the_second_bench_too(bench_files, monkeypatch):
    tmp_path = bench_files

    def runs(folder, source):
        raise fit.FitError("settled_code2_900na: no mean output over window 3")

    monkeypatch.setattr(fit, "_fit_runs", runs)
    for folder in ("model", "top"):
        with pytest.raises(fit.FitError, match="window 3"):
            fit.fit_corner(tmp_path / folder, SOURCE)
