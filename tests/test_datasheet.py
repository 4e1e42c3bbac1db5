import shutil
from pathlib import Path

import pytest

from retrim import datasheet
from retrim.datasheet import DatasheetError

CASE = Path(__file__).parent / "cases" / "datasheet"


def copy(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def test_rows_by_corner_with_signoffs_status():
    lines = datasheet.table(CASE / "config.toml", CASE / "run")
    assert lines[0] == "| row | limit | unit | typical | slow | simulated on | status |"
    freq, duty, noise = lines[2:]
    assert freq.split(" | ")[3:5] == ["31.98", ""]
    assert "at least 31 and at most 33" in freq and freq.endswith("| met on the schematic |")
    assert duty.split(" | ")[3:5] == ["50.1", "56.2"]
    assert duty.endswith("| missed on the schematic |")
    assert noise.startswith("| noise (stretch) |") and noise.split(" | ")[3:5] == ["no figure", "no figure"]


def test_bench_figure_where_signoff_has_none(tmp_path):
    case = copy(tmp_path)
    values = case / "run" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith("duty,slow")))
    log = case / "run" / "spec" / "osc" / "slow_temp_27" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("duty_pct = 49.5\nf_mhz = 22.5\n")
    duty = datasheet.table(case / "config.toml", case / "run")[3]
    assert duty.split(" | ")[3:5] == ["50.1", "49.5 *"]
    log.write_text("duty_pct = half\n")
    with pytest.raises(DatasheetError):
        datasheet.table(case / "config.toml", case / "run")


def test_block_replaced_between_markers(tmp_path):
    case = copy(tmp_path)
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"intro\n{datasheet.BEGIN}\nold table\n{datasheet.END}\nafter\n")
    datasheet.write(sheet, [(case / "config.toml", case / "run")])
    text = sheet.read_text()
    assert "old table" not in text and text.startswith("intro\n") and text.endswith("after\n")
    assert text.count("| duty |") == 1


def test_missing_markers_fail(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"{datasheet.END}\n{datasheet.BEGIN}\n")
    with pytest.raises(DatasheetError):
        datasheet.write(sheet, [(CASE / "config.toml", CASE / "run")])


def test_garbled_value_fails(tmp_path):
    case = copy(tmp_path)
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("56.2,", "fast,"))
    with pytest.raises(DatasheetError):
        datasheet.table(case / "config.toml", case / "run")


def test_row_missing_from_signoffs_table_fails(tmp_path):
    case = copy(tmp_path)
    table = case / "run" / "spec" / "table.md"
    table.write_text("\n".join(line for line in table.read_text().splitlines() if "Duty" not in line) + "\n")
    with pytest.raises(DatasheetError):
        datasheet.table(case / "config.toml", case / "run")


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet.table(CASE / "config.toml", tmp_path / "none")
    assert datasheet.main(["sheet.md", "no-pair"]) == 2


def test_included_lists_and_the_source_of_an_analog_row(tmp_path):
    case = copy(tmp_path)
    (case / "cells.toml").write_text('[[cell]]\nname = "core"\n')
    config = case / "config.toml"
    text = config.read_text().replace('include = "limits.toml"', 'include = ["limits.toml", "cells.toml"]')
    config.write_text(text)
    lines = datasheet.table(config, case / "run")
    assert lines[2].split(" | ")[3] == "31.98" and "| drawn macro, extracted |" in lines[2]
    (case / "cells.toml").write_text("")
    config.write_text('kind = "analog"\n' + text + '\n[[cell]]\nname = "core"\n')
    assert "| extracted core |" in datasheet.table(config, case / "run")[2]
