import pytest

from aegboost import datasheet

CASES = datasheet.ROOT / "tests" / "cases"


def test_values_by_row_corner_and_point():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["vout_mean"] == {"tt": [("", 1.3074)], "ff_hot": [("", 1.5601)]}
    assert values["driver_duty_low"]["tt"] == [("code=0", 49.6), ("code=15", 40.7)]
    assert values["trip_error"]["tt"] == [("", 21.9)]


def test_cells_judge_each_value():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    duty = {"name": "driver_duty_low", "figure": "pump_driver.duty_low", "min": 45, "unit": "%"}
    assert datasheet.cell(duty, values["driver_duty_low"], "tt") == "code=0 49.6<br>code=15 40.7 (missed)"
    assert datasheet.cell(duty, values["driver_duty_low"], "ss_cold") == "no figure"
    trip = {"name": "trip_error", "figure": "trip.error", "min": -45, "max": 45, "corners": ["tt"]}
    assert datasheet.cell(trip, values["trip_error"], "ff_hot") == "not run"
    assert datasheet.limit_text(trip) == "-45 to 45"


def test_every_row_of_the_project_has_a_source():
    table = datasheet.table(datasheet.ROOT / "signoff/aegboost.toml", {})
    names = [row["name"] for row in datasheet.rows(datasheet.ROOT / "signoff/aegboost.toml")]
    assert "vout_mean" in names and "model_start" in names
    assert table.count("\n") == len(names) + 1


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nvout_mean,tt,1.3x,V,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "none.csv")


def test_logs_fill_command_figures_missing_from_values(tmp_path):
    spec = tmp_path / "spec"
    (spec / "top" / "tt").mkdir(parents=True)
    (spec / "top" / "tt" / "command.log").write_text("chosen_code = 1\nvout_mean = 1.3074\n")
    (spec / "top" / "tt_vin_0.3").mkdir()
    (spec / "top" / "tt_vin_0.3" / "command.log").write_text("vout_mean = 1.21\n")
    values = datasheet.read_logs(spec, datasheet.ROOT / "signoff/aegboost.toml", {})
    assert values["vout_mean"]["tt"] == [("", 1.3074)]
    assert values["vout_low_input"]["tt"] == [("", 1.21)]
    assert "ff_hot" not in values["vout_mean"]


def test_garbled_log_figure_fails(tmp_path):
    spec = tmp_path / "spec"
    (spec / "top" / "tt").mkdir(parents=True)
    (spec / "top" / "tt" / "command.log").write_text("vout_mean = high\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_logs(spec, datasheet.ROOT / "signoff/aegboost.toml", {})
