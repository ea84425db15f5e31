import math
from pathlib import Path

import pytest

from aegboost import curves, fit, plots

LOG = """alpha = 0.93
r_on_kohm = 42
i_x_na = 60
i_0_ua = 1.8
k_f_pa_per_hz = 11
v_trip = 1.31
fit_rms_mv = 0.4
t_delay_us = 120
tau_start_us = 350
# input_at_reset: code 2, t_done 2.400 ms, lowest passing code 2
chosen_code = 2
vout_model_0 = 1.2345
"""


def bench_run(source=0.35):
    return curves.BenchRun("curves_tt", "tt", Path("build/signoff/curves_tt/spec/model/tt"), source, {},
                           "extracted pump")


# EFFICIENCY

def test_efficiency_known_value():
    # 1.2 uW out of 0.3 V at 8 uA
    assert curves.efficiency(1.2, 1e-6, 0.3, 8e-6) == pytest.approx(50.0)


def test_efficiency_needs_input_power():
    with pytest.raises(curves.CurvesError, match="no input power"):
        curves.efficiency(1.2, 1e-6, 0.0, 8e-6)


def test_model_row_follows_the_fit():
    model = fit.Model(alpha=0.93, r_on=42e3, i_x=60e-9, i_0=1.8e-6, k_f=11e-12, v_trip=1.31)
    vout, vin, efficiency = curves.model_row(model, 0.35, 8)
    i_in = 5e-6 + 1.8e-6 + 11e-12 * fit.pump_hz(8)
    assert vin == pytest.approx(0.35 - 2e3 * i_in)
    assert vout == pytest.approx(fit.settled_output(model, 0.35, 8, 1e-6))
    assert efficiency == pytest.approx(100 * vout * 1e-6 / (vin * i_in))


# COMMAND LOG

def test_figures_and_model_read(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    figures = curves.read_figures(path)
    assert figures["chosen_code"] == 2
    model = curves.model_from(figures)
    assert model.r_on == pytest.approx(42e3)
    assert model.i_x == pytest.approx(60e-9)
    assert model.k_f == pytest.approx(11e-12)
    assert model.tau_start == pytest.approx(350e-6)


def test_wide_and_saturation_figures_read(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG + "r_on_wide_kohm = 50.7\nt_edge_ns = 109\ni_sat_ua = 3.4\nv_collapse = 0.084\n"
                          "swing_min = 0.8\n")
    model = curves.model_from(curves.read_figures(path))
    assert model.r_on_wide == pytest.approx(50.7e3)
    assert model.t_edge == pytest.approx(109e-9)
    assert model.i_sat == pytest.approx(3.4e-6) and model.i_sat_wide == math.inf
    assert fit.settled_output(model, 0.35, 0, 1e-6) == pytest.approx(0.084)
    assert model.i_0_wide is None


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG.replace("k_f_pa_per_hz = 11\n", ""))
    with pytest.raises(curves.CurvesError, match="k_f_pa_per_hz"):
        curves.model_from(curves.read_figures(path))


def test_failed_bench_is_reported(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("model: settled_code2_500na: the record does not approach a level\n")
    with pytest.raises(curves.CurvesError, match="model bench failed.*does not approach"):
        curves.read_figures(path)


@pytest.mark.parametrize("line", ["alpha: 0.93", "alpha = fast", "alpha = 1\nalpha = 2"])
def test_unreadable_log_fails(tmp_path, line):
    path = tmp_path / "command.log"
    path.write_text(line + "\n")
    with pytest.raises(curves.CurvesError):
        curves.read_figures(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(curves.CurvesError, match="no such file"):
        curves.read_figures(tmp_path / "command.log")


# TABLES

def test_table_round_trip(tmp_path):
    rows = [[code, fit.pump_hz(code), 1.3, 0.33, 6e-6, 65.0, 1.31, 0.331, 64.0] for code in range(16)]
    path = tmp_path / "tt.csv"
    curves.write_csv(path, bench_run(), rows)
    table = plots.read_curves(path)
    assert (table.run, table.corner, table.failures) == ("curves_tt", "tt", [])
    assert plots.source_of(table.about) == "extracted pump"
    assert table.table["f_hz"][15] == pytest.approx(1.6e6)


def test_failure_record_read(tmp_path):
    path = tmp_path / "ss_cold.csv"
    curves.write_failure(path, curves.title_line(bench_run()), ["code 0: no level"])
    assert plots.read_curves(path).failures == ["code 0: no level"]


def test_short_table_fails(tmp_path):
    path = tmp_path / "tt.csv"
    curves.write_csv(path, bench_run(), [[0, 1e5, 1.3, 0.33, 6e-6, 65.0, 1.31, 0.331, 64.0]])
    with pytest.raises(plots.PlotError, match="codes 0 to 15"):
        plots.read_curves(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_curves(tmp_path / "ff_hot.csv")
