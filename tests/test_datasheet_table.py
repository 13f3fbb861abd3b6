import hashlib
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import datasheet_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Boost | at least -200, at most -100 | -123.7 | mV | sf | -170.1 | -123.7 | met on the schematic |
"""


def test_table_rows_read_by_header(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = datasheet_table.read_table(path)
    assert rows == [{"Row": "Boost", "Limit": "at least -200, at most -100", "Worst": "-123.7",
                     "Unit": "mV", "Where": "sf", "Least": "-170.1", "Greatest": "-123.7",
                     "Status": "met on the schematic"}]


@pytest.mark.parametrize("text", [
    "",
    TABLE.replace("| Row | Limit |", "| Name | Limit |"),
    TABLE.replace("| mV | sf |", "| mV |"),
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(SystemExit):
        datasheet_table.read_table(path)


def test_values_grouped_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "read_access,ss temp=-40,2.4346,ns,schematic\n"
                    "read_access,ss temp=85,2.4198,ns,schematic\n"
                    'sa_offset,"tt, sigma of 100 samples",6.108,mV,schematic\n'
                    "boost_level,fs,-170.1,mV,schematic\n")
    values = datasheet_table.read_values(path)
    assert values == {"read_access": {"ss": [2.4346, 2.4198]}, "sa_offset": {"tt": [6.108]},
                      "boost_level": {"fs": [-170.1]}}


@pytest.mark.parametrize("line", ["boost_level,nokit,-1,mV,schematic", "boost_level,tt,low,mV,schematic"])
def test_garbled_values_fail(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + line + "\n")
    with pytest.raises(SystemExit):
        datasheet_table.read_values(path)


def test_cell_gives_the_range_in_either_order():
    assert datasheet_table.cell([-123.7, -170.1]) == "-170.1 to -123.7"
    assert datasheet_table.cell([-170.1, -123.7]) == "-170.1 to -123.7"
    assert datasheet_table.cell([512.0, 512.0]) == "512"
    assert datasheet_table.cell([]) == ""


def test_run_of_another_tree_is_refused(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n")
    digest = hashlib.sha256(b"title\n").hexdigest()
    datasheet_table.check_inputs({"inputs": {"deck.sp": digest}}, tmp_path)
    (tmp_path / "deck.sp").write_text("title changed\n")
    with pytest.raises(SystemExit):
        datasheet_table.check_inputs({"inputs": {"deck.sp": digest}}, tmp_path)
    with pytest.raises(SystemExit):
        datasheet_table.check_inputs({"inputs": {"missing.sp": digest}}, tmp_path)
    with pytest.raises(SystemExit):
        datasheet_table.check_inputs({"inputs": {}}, tmp_path)
