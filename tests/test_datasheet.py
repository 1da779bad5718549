import re
import shutil
from pathlib import Path

import pytest

from tq import datasheet

CASES = Path(__file__).parent / "cases"
CONFIG = CASES / "datasheet.toml"
PENDING = CASES / "datasheet_pending"
VALUES = CASES / "datasheet_values.csv"
SHEET = CASES / "datasheet_sheet.md"
ROOT = Path(__file__).resolve().parents[1]


def written(tmp_path, values=VALUES, partial=False):
    sheet = tmp_path / "sheet.md"
    shutil.copy(SHEET, sheet)
    datasheet.write(values, sheet, "a test run", CONFIG, PENDING, partial)
    return sheet.read_text()


def cells(text):
    """The generated table's cells by row name."""
    rows = [re.split(r"(?<!\\)\|", line)[1:-1] for line in text.splitlines() if line.startswith("| ")]
    return {row[0].strip(): [cell.strip() for cell in row] for row in rows[1:]}


def values_with(tmp_path, change):
    lines = VALUES.read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


# KNOWN ANSWERS

def test_worst_at_each_corner(tmp_path):
    table = cells(written(tmp_path))
    # columns: row, about, limit, tt, slow, fast, bench, status; the lower of two values in either order
    assert table["lo_cover_high"][2:6] == ["at least 2483.5 MHz", "2621.8", "2524.6", "2731.2"]
    assert table["lo_cover_high"][7] == "met"
    # the worse of two values in either order, against a max
    assert table["ref_spur"][3:6] == ["-54.2", "-56.4", "-44.5"]
    assert table["ref_spur"][7] == "missed"


def test_samples_and_single_corner(tmp_path):
    table = cells(written(tmp_path))
    assert table["iq_phase_mismatch"][3:6] == ["1.94 (worst of 3 samples, sample 2)", "", ""]
    assert table["iq_phase_mismatch"][1] == r"I/Q error \| mismatch"
    assert table["power"][3:6] == ["14.6", "", ""]
    assert table["power"][6] == "bench cycles, configured netlist"


def test_pending_and_stretch(tmp_path):
    table = cells(written(tmp_path))
    assert table["logic_setup"][3:6] == ["", "", ""]
    assert table["logic_setup"][7] == "pending (signoff/pending)"
    assert table["lock_time"][7] == "missed (stretch)"


def test_only_the_generated_part_changes(tmp_path):
    text = written(tmp_path)
    before, after = SHEET.read_text().split("old table\n")
    assert text.startswith(before) and text.endswith(after)
    assert "old table" not in text
    assert f"from {VALUES.as_posix()} of a test run" in text
    sheet = tmp_path / "sheet.md"
    datasheet.write(VALUES, sheet, "a test run", CONFIG, PENDING)
    assert sheet.read_text() == text


def test_command_line(tmp_path, capsys):
    sheet = tmp_path / "sheet.md"
    shutil.copy(SHEET, sheet)
    args = [str(VALUES), str(sheet), "--run", "a test run", "--config", str(CONFIG), "--pending", str(PENDING)]
    assert datasheet.main(args) == 0
    assert "| lo_cover_high |" in sheet.read_text()
    assert datasheet.main([str(tmp_path / "none.csv")] + args[1:]) == 1
    assert "no values file" in capsys.readouterr().err


# MISSING AND GARBLED INPUT

def test_missing_row_fails(tmp_path):
    values = values_with(tmp_path, lambda lines: [line for line in lines if not line.startswith("power,")])
    with pytest.raises(datasheet.DatasheetError, match="row power has no value"):
        written(tmp_path, values)


def test_missing_corner_fails(tmp_path):
    values = values_with(tmp_path, lambda lines: [line for line in lines if not line.startswith("lo_cover_high,slow")])
    with pytest.raises(datasheet.DatasheetError, match="lo_cover_high has no value at slow"):
        written(tmp_path, values)


def test_missing_sample_fails(tmp_path):
    values = values_with(tmp_path, lambda lines: [line for line in lines if not line.startswith("iq_phase_mismatch,tt sample 3")])
    with pytest.raises(datasheet.DatasheetError, match="not 3 samples at tt"):
        written(tmp_path, values)


def test_partial_run_leaves_rows_blank(tmp_path):
    values = values_with(tmp_path, lambda lines: [line for line in lines if not line.startswith(("power,", "lo_cover_high,slow"))])
    table = cells(written(tmp_path, values, partial=True))
    assert table["power"][3] == "" and table["power"][7] == "not in this run"
    assert table["lo_cover_high"][3:6] == ["2621.8", "", "2731.2"]


@pytest.mark.parametrize("bad, message", [
    ("ref_spur,tt,-54.2,dBc", "4 fields"),
    ("ref_spur,tt,-54.2 dBc,dBc,configured", "not a number"),
    ("ref_spur,tt,nan,dBc,configured", "not finite"),
    ("ref_spur,typical,-54.2,dBc,configured", "cannot read where"),
    ("ref_spur,tt sample x,-54.2,dBc,configured", "cannot read where"),
    ("ref_spurs,tt,-54.2,dBc,configured", "in no"),
    ("ref_spur,tt,-54.2,dB,configured", "unit"),
    ("ref_spur,tt,-54.2,dBc,drawn", "netlist"),
    ("ref_spur,tt sample 1,-54.2,dBc,configured", "no samples"),
    ("iq_phase_mismatch,tt,0.5,deg,configured", "3 samples"),
])
def test_garbled_line_fails(tmp_path, bad, message):
    values = values_with(tmp_path, lambda lines: lines + [bad])
    with pytest.raises(datasheet.DatasheetError, match=message):
        written(tmp_path, values)


def test_garbled_header_fails(tmp_path):
    values = values_with(tmp_path, lambda lines: ["row,where,value,unit"] + lines[1:])
    with pytest.raises(datasheet.DatasheetError, match="first line"):
        written(tmp_path, values)


def test_missing_files_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no values file"):
        written(tmp_path, tmp_path / "none.csv")
    with pytest.raises(datasheet.DatasheetError, match="no datasheet"):
        datasheet.write(VALUES, tmp_path / "none.md", "a test run", CONFIG, PENDING)


def test_markers_needed(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(SHEET.read_text().replace(datasheet.END, ""))
    with pytest.raises(datasheet.DatasheetError, match="marker"):
        datasheet.write(VALUES, sheet, "a test run", CONFIG, PENDING)


# THE PROJECT'S OWN FILES

def test_project_configuration_and_datasheet():
    corners, rows = datasheet.read_config(datasheet.CONFIG)
    assert [name for name, _ in corners] == ["tt", "slow", "fast"]
    names = [row["name"] for row in rows]
    assert {"lo_cover_low", "ref_spur", "lock_tt", "dn_sample_early"} <= set(names)
    assert len(names) == len(set(names))
    text = (ROOT / "doc/datasheet.md").read_text()
    assert text.count(datasheet.BEGIN) == 1 and text.count(datasheet.END) == 1
