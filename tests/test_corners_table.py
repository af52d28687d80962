import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("corners_table", Path(__file__).parent.parent / "tools" / "corners_table.py")
corners_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corners_table)

CONFIG = """
[[corner]]
name = "hot"
[[corner]]
name = "cold"
[[spec]]
name = "level"
figure = "chain.vout_mv"
min = 14.0
max = 26.0
[[spec]]
name = "phase"
figure = "phase.phase_deg"
stretch = true
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| level | at least 14, at most 26 | 27.5 | mV | hot rate=100 | 16.0 | 27.5 | missed on the schematic |
| phase | no limit | -1.5 | deg | cold | -1.5 | 0.3 | measured on the schematic (stretch) |
"""

VALUES = """row,where,value,unit,netlist
level,hot rate=100,27.5,mV,schematic
phase,hot,0.3,deg,schematic
level,cold rate=100,16.0,mV,schematic
phase,cold,-1.5,deg,schematic
"""


def write(tmp_path, table=TABLE, values=VALUES):
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "table.md").write_text(table)
    (tmp_path / "values.csv").write_text(values)


def test_values_are_listed_by_condition_with_the_rows_result(tmp_path, capsys):
    write(tmp_path)
    assert corners_table.main([str(tmp_path), "--config", str(tmp_path / "config.toml")]) == 0
    lines = capsys.readouterr().out.splitlines()[2:]
    assert [line.split("|")[1].strip() for line in lines] == ["hot", "hot", "cold", "cold"]
    assert lines[0] == "| hot | chain | vout_mv (rate=100) | 27.5 | mV | >= 14, <= 26 | miss |"
    assert lines[1].endswith("| printed | printed |")


def test_row_table_keeps_worst_and_result(tmp_path, capsys):
    write(tmp_path)
    assert corners_table.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2] == "| level | at least 14, at most 26 | 27.5 | mV | hot rate=100 | miss |"


@pytest.mark.parametrize("table, values", [
    (TABLE.replace("missed on the schematic", "unclear"), VALUES),
    (TABLE.replace("| deg | cold |", "| deg |"), VALUES),
    (TABLE, VALUES.replace("phase,cold", "noise,cold")),
    (TABLE, "row,where,value,unit,netlist\n"),
])
def test_garbled_or_missing_input_fails(tmp_path, capsys, table, values):
    write(tmp_path, table, values)
    assert corners_table.main([str(tmp_path), "--config", str(tmp_path / "config.toml")]) == 1
    assert "error:" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path):
    assert corners_table.main([str(tmp_path / "nowhere")]) == 1
