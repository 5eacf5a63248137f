# ==============================================================================
# test_results.py              Tests of the results tables
# ==============================================================================
import pytest

from sulmo import results

from conftest import CASES


def test_values_keep_rows_and_corners_in_file_order():
    table = results.read_values(CASES / "values.csv")
    assert list(table) == ["range_low", "lock_time", "static_phase"]
    assert list(table["range_low"]) == ["tt", "ss", "ff"]
    assert table["range_low"]["ss"] == (289.1, "MHz", "schematic")
    assert table["lock_time"]["tt"][2] == "model"


def test_rows_give_value_text_limit_and_source():
    table = results.read_values(CASES / "values.csv")
    limits = {"range_low": (None, 320, False), "lock_time": (None, 25, False)}
    first, second, _ = results.rows(table, limits)
    assert first[0] == "range_low"
    assert first[1] == [("tt", "293.5"), ("ss", "289.1"), ("ff", "303.1")]
    assert first[3] == "at most 320"
    assert second[4] == "model"


@pytest.mark.parametrize("limit, text", [
    ((0.8, None, False), "at least 0.8"),
    ((None, 2.5, False), "at most 2.5"),
    ((-100, 100, False), "-100 to 100"),
    ((100, None, True), "at least 100, stretch"),
])
def test_limit_text(limit, text):
    assert results.limit_text(limit) == text


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrange_low,tt,fast,MHz,schematic\n")
    with pytest.raises(results.ResultsError, match="not a number"):
        results.read_values(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nrange_low,293.5\n")
    with pytest.raises(results.ResultsError, match="columns"):
        results.read_values(path)


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="missing"):
        results.read_values(tmp_path / "absent.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(results.ResultsError, match="no rows"):
        results.read_values(path)


def test_readme_without_markers_fails():
    with pytest.raises(results.ResultsError, match="markers"):
        results.replace_between("no markers here", "table")


def test_both_ends_of_a_three_sigma_row_are_kept():
    cells = results.read_values(CASES / "values.csv")["static_phase"]
    assert cells == {"tt, 3sigma of 10 samples, low end": (-42.5, "ps", "schematic"),
                     "tt, 3sigma of 10 samples, high end": (43.8, "ps", "schematic")}
