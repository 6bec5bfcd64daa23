import pytest

from vigiq import datasheet


def write_values(folder, lines):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_worst_of_a_max_row_is_the_largest_value_in_either_order():
    row = {"name": "spur", "max": -42}
    assert datasheet.worst(row, [-95.0, -88.0]) == (-88.0, 46.0)
    assert datasheet.worst(row, [-88.0, -95.0]) == (-88.0, 46.0)


def test_worst_of_a_min_row_is_the_smallest_value_in_either_order():
    row = {"name": "band_high", "min": 4.1}
    assert datasheet.worst(row, [4.31, 4.35])[0] == 4.31
    assert datasheet.worst(row, [4.35, 4.31])[0] == 4.31


def test_worst_of_a_window_row_is_the_value_nearest_a_bound():
    row = {"name": "bandwidth", "min": 2.5, "max": 4.0}
    value, margin = datasheet.worst(row, [3.9, 2.7])
    assert value == 3.9
    assert margin == pytest.approx(0.1)
    assert datasheet.worst(row, [2.7, 3.9])[0] == 3.9


def test_a_missed_row_has_a_negative_margin():
    assert datasheet.worst({"name": "jitter", "max": 1.5}, [2.23])[1] == pytest.approx(-0.73)


def test_values_are_grouped_by_corner(tmp_path):
    folder = write_values(tmp_path, ["row,where,value,unit,netlist", "iq_error,slow sample 3,2.4,deg,layout",
                                     "iq_error,slow sample 4,1.1,deg,layout", "iq_error,tt,0.9,deg,layout"])
    values = datasheet.read_values([folder])
    assert values["iq_error"]["slow"] == [2.4, 1.1]
    assert values["iq_error"]["tt"] == [0.9]


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values([tmp_path])


def test_a_value_that_is_no_number_fails(tmp_path):
    folder = write_values(tmp_path, ["row,where,value,unit,netlist", "jitter,tt,fast,ps,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="no number"):
        datasheet.read_values([folder])


def test_a_file_without_the_columns_fails(tmp_path):
    folder = write_values(tmp_path, ["row,value", "jitter,1.1"])
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.read_values([folder])


def test_a_place_that_names_no_corner_fails():
    with pytest.raises(datasheet.DatasheetError, match="names no corner"):
        datasheet.corner_of("nokit")


def test_table_marks_open_and_met_rows():
    rows = {"spur": {"name": "spur", "figure": "pump.spur_dbc", "max": -42, "unit": "dBc"},
            "jitter": {"name": "jitter", "figure": "model.jitter_ps", "max": 1.5, "unit": "ps"}}
    values = {"spur": {"tt": [-98.0], "slow": [-89.7], "fast": [-98.9]},
              "jitter": {"tt": [1.11], "slow": [2.23], "fast": [0.98]}}
    lines = datasheet.row_table(rows, values, {"jitter": "reason"})
    assert lines[2].startswith("| spur | ≤ -42 | dBc | -98 | -89.7 | -98.9 | 47.7 |")
    assert lines[2].endswith("| met |")
    assert "extracted core" in lines[2]
    assert lines[3].endswith("| open |")
    assert "| -0.73 |" in lines[3]


def test_a_row_without_values_that_is_not_open_fails():
    rows = {"spur": {"name": "spur", "figure": "pump.spur_dbc", "max": -42}}
    with pytest.raises(datasheet.DatasheetError, match="no value"):
        datasheet.row_table(rows, {}, {})


def test_open_rows_are_read_from_the_pending_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# header\nvigiq:spec:jitter   slow misses\nflow   not built\n")
    assert datasheet.open_rows(path) == {"jitter": "slow misses"}
