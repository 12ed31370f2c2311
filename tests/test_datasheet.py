import os
import shutil

import pytest

from pearl import datasheet

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")


def write_project(tmp_path):
    (tmp_path / "signoff").mkdir()
    for name in ("demo.toml", "demo.limits.toml"):
        shutil.copy(os.path.join(CASES, name), tmp_path / "signoff" / name)
    run = tmp_path / "build" / "signoff" / "demo"
    (run / "spec").mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "report.json"), run / "report.json")
    for name in ("values.csv", "table.md"):
        shutil.copy(os.path.join(CASES, name), run / "spec" / name)
    sheet = tmp_path / "sheet.md"
    sheet.write_text("# Demo\n\n" + datasheet.START.format(name="demo") + "\nstale table\n"
                     + datasheet.END.format(name="demo") + "\n\nAfter.\n")
    return sheet


def test_rows_come_in_file_order_with_every_corner(tmp_path, monkeypatch):
    sheet = write_project(tmp_path)
    monkeypatch.chdir(tmp_path)
    datasheet.main(["--configs", "demo", "--datasheet", str(sheet)])
    lines = [line for line in sheet.read_text().splitlines() if line.startswith("| ")]
    assert lines[1].startswith("| gain | >= 50 dB | 61.25 | **48.5** | 63 | schematic | **missed** |")
    assert lines[2] == "| spur | >= 70 dB | 72 |  |  | schematic | met (stretch) |"
    assert lines[3] == "| offset | <= 8 mV | **10.5** (sigma of 30 samples) |  |  | schematic | **missed** |"
    assert lines[4] == "| model_gain | >= 50 dB | 55 |  |  | model (schematic block runs) | met |"
    assert "stale table" not in sheet.read_text()
    assert sheet.read_text().endswith("After.\n")


@pytest.mark.parametrize("name, value", [("offset", "8.5"), ("gain", "49.9")])
def test_a_value_outside_its_limit_cannot_read_met(tmp_path, monkeypatch, name, value):
    sheet = write_project(tmp_path)
    report = tmp_path / "build" / "signoff" / "demo" / "report.json"
    report.write_text(report.read_text().replace('"status": "fail"', '"status": "pass"'))
    values = tmp_path / "build" / "signoff" / "demo" / "spec" / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,61.25,dB,schematic\noffset,tt,7.5,mV,schematic\n"
                      f"model_gain,tt,55.0,dB,schematic\n{name},ss_cold,{value},dB,schematic\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match=name):
        datasheet.main(["--configs", "demo", "--datasheet", str(sheet)])


def test_values_at_their_limit_read_met(tmp_path, monkeypatch):
    sheet = write_project(tmp_path)
    report = tmp_path / "build" / "signoff" / "demo" / "report.json"
    report.write_text(report.read_text().replace('"status": "fail"', '"status": "pass"'))
    values = tmp_path / "build" / "signoff" / "demo" / "spec" / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,50.0,dB,schematic\noffset,tt,8.0,mV,schematic\n"
                      "model_gain,tt,55.0,dB,schematic\n")
    monkeypatch.chdir(tmp_path)
    datasheet.main(["--configs", "demo", "--datasheet", str(sheet)])
    lines = [line for line in sheet.read_text().splitlines() if line.startswith("| ")]
    assert lines[1] == "| gain | >= 50 dB | 50 |  |  | schematic | met |"
    assert lines[3] == "| offset | <= 8 mV | 8 |  |  | schematic | met |"


def test_a_row_missing_from_the_report_fails(tmp_path, monkeypatch):
    sheet = write_project(tmp_path)
    report = tmp_path / "build" / "signoff" / "demo" / "report.json"
    report.write_text('{"checks": {"spec": {"items": [{"name": "gain", "status": "pass"}]}}}')
    monkeypatch.chdir(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.main(["--configs", "demo", "--datasheet", str(sheet)])


def test_a_garbled_value_fails(tmp_path, monkeypatch):
    sheet = write_project(tmp_path)
    values = tmp_path / "build" / "signoff" / "demo" / "spec" / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,sixty,dB,schematic\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.main(["--configs", "demo", "--datasheet", str(sheet)])


def test_a_datasheet_without_markers_fails(tmp_path, monkeypatch):
    sheet = write_project(tmp_path)
    sheet.write_text("# Demo\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.main(["--configs", "demo", "--datasheet", str(sheet)])


BUDGET_VALUES = """row,where,value,unit,netlist
comparator_offset_sigma,"tt, sigma of 30 samples",10.0,mV,schematic
sub1_threshold,tt,-4.0,mV,layout
sub1_aperture,tt,6.0,mV,layout
sub1_threshold,ss_cold,12.0,mV,layout
sub1_aperture,ss_cold,-9.5,mV,layout
sub2_threshold,tt,2.0,mV,layout
"""


def test_budget_adds_error_aperture_and_three_sigma():
    values = {}
    for line in BUDGET_VALUES.splitlines()[1:]:
        row, rest = line.split(",", 1)
        where, number, _, netlist = rest.rsplit(",", 3)
        values.setdefault(row, []).append((where.strip('"'), float(number), netlist))
    lines = datasheet.budget(values).splitlines()
    assert lines[2] == "| sub-ADC1 | 40.0 mV | **51.5 mV** | no figure (threshold, aperture) |"
    assert lines[3] == "| sub-ADC2 | no figure (aperture) | no figure (threshold, aperture) | no figure (threshold, aperture) |"


def test_budget_refuses_a_missing_offset_sigma():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.budget({"sub1_threshold": [("tt", 1.0, "layout")]})
