import pytest

from aegboost.crossings import CrossingError, Run, collect, load_config, read_table, read_values

ROWS = {
    "driver_duty_low": {"about": "shorter high time of the two phases, over the pump period", "unit": "%"},
    "driver_excess": {"about": "driver supply current beyond the pump's transfer current", "unit": "uA"},
}

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| shorter high time of the two phases, over the pump period | at least 45 | 48.92 | % | ss_hot code=8.0 | 48.92 | 48.92 | met on the schematic |
| driver supply current beyond the pump's transfer current | at least 0, at most 1.5 | 2.681 | uA | ss_hot code=8.0 | 2.681 | 2.681 | missed on the schematic |
"""

VALUES = """row,where,value,unit,netlist
driver_duty_low,ss_hot code=8.0,48.91974,%,schematic
driver_excess,ss_hot code=8.0,2.680991,uA,schematic
"""


def write_run(folder, table=TABLE, values=VALUES):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec/table.md").write_text(table)
    (folder / "spec/values.csv").write_text(values)
    return folder


# KNOWN ANSWER

def test_collect(tmp_path):
    run = Run("ss_hot", "pump_driver", 8, [], exit_code=1)
    collect(run, write_run(tmp_path / "run"), ROWS)
    assert run.failure == ""
    assert [(row.name, row.value, row.unit, row.status) for row in run.rows] == [
        ("driver_duty_low", "48.91974", "%", "met on the schematic"),
        ("driver_excess", "2.680991", "uA", "missed on the schematic"),
    ]
    assert run.rows[1].limit == "at least 0, at most 1.5"


def test_config_follows_includes(tmp_path):
    (tmp_path / "base.toml").write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "a"\nfigure = "b.a"\n')
    (tmp_path / "top.toml").write_text(f'include = "{tmp_path}/base.toml"\n\n[[corner]]\nname = "ss_hot"\n')
    corners, rows = load_config(tmp_path / "top.toml")
    assert sorted(corners) == ["ss_hot", "tt"]
    assert list(rows) == ["a"]


# MISSING OR GARBLED INPUT

def test_missing_table(tmp_path):
    with pytest.raises(CrossingError, match="No such file"):
        read_table(tmp_path / "table.md", ROWS)


def test_garbled_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| met on the schematic |", "|"))
    with pytest.raises(CrossingError, match=r"table.md:3: 7 columns"):
        read_table(path, ROWS)


def test_unknown_row(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("shorter high time", "shortest high time"))
    with pytest.raises(CrossingError, match="no row of the configuration"):
        read_table(path, ROWS)


def test_empty_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("\n".join(TABLE.splitlines()[:2]) + "\n")
    with pytest.raises(CrossingError, match="no rows"):
        read_table(path, ROWS)


def test_garbled_value(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("2.680991", "2.68.0991"))
    with pytest.raises(CrossingError, match=r"values.csv:3: '2.68.0991' is not a number"):
        read_values(path)


def test_wrong_values_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("row,where", "name,where"))
    with pytest.raises(CrossingError, match="not signoff's values table"):
        read_values(path)


# FAILED RUNS

def test_run_without_files_fails(tmp_path):
    (tmp_path / "ss_hot.trip.log").write_text("trip ss_hot: ngspice: exit code 1; see run.log\n")
    run = Run("ss_hot", "trip", None, [], exit_code=1)
    collect(run, tmp_path / "ss_hot.trip", ROWS)
    assert "ngspice: exit code 1" in run.failure
    assert "No such file" in run.failure
    assert run.rows == []


def test_unmeasured_row_fails(tmp_path):
    folder = write_run(tmp_path / "ss_hot.pump_driver_code_8",
                       values=VALUES.replace("driver_excess,ss_hot code=8.0,2.680991,uA,schematic\n", ""))
    (tmp_path / "ss_hot.pump_driver_code_8.log").write_text(
        "pump_driver ss_hot code=8.0: ngspice: exit code 1; see run.log\n")
    run_folder = folder / "spec/pump_driver/ss_hot_code_8"
    run_folder.mkdir(parents=True)
    (run_folder / "run.log").write_text("pump_driver: a measure failed\n")
    run = Run("ss_hot", "pump_driver", 8, [], exit_code=1)
    collect(run, folder, ROWS)
    assert run.failure == "ngspice: exit code 1; see run.log; pump_driver: a measure failed"
    assert run.rows[1].value == ""
