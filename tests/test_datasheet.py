import csv
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from snevo import batch, datasheet, spiral

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests/fixtures"


def signed_off(tmp_path, chip="teg"):
    """A copy of the chip's sign-off files and sizing record, as (sizing, run folder)."""
    run = tmp_path / f"esilro_{chip}"
    shutil.copytree(FIXTURES / f"signoff_{chip}", run)
    return run / "sizing.json", run


def written(tmp_path, sizing, run, crossings=None):
    """The datasheet's text and its table of rows, by the module's main."""
    out = tmp_path / "datasheet.md"
    arguments = [str(sizing), str(run), "--out", str(out)] + (["--crossings", str(crossings)] if crossings else [])
    assert datasheet.main(arguments) == 0
    return out.read_text()


def lines_of(text, row):
    """{where: cells} of the table's lines of one row."""
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("|") and cells[0] == row and len(cells) == 6:
            found[cells[1]] = cells
    return found


def failure(sizing, run, **options):
    with pytest.raises(datasheet.DatasheetError) as raised:
        datasheet.build(sizing, run, **options)
    return str(raised.value)


# EDITS OF THE COPIED FILES

def edit_values(run, row, where, value=None):
    """Set one figure of values.csv, or drop its line when value is None."""
    path = run / datasheet.VALUES
    lines = list(csv.reader(path.read_text().splitlines()))
    hits = [line for line in lines if line[:2] == [row, where]]
    assert len(hits) == 1, (row, where)
    if value is None:
        lines.remove(hits[0])
    else:
        hits[0][2] = value
    with path.open("w", newline="") as handle:
        csv.writer(handle, lineterminator="\n").writerows(lines)


def edit_report(run, row, status=None, figure=None):
    path = run / datasheet.REPORT
    report = json.loads(path.read_text())
    if status is not None:
        (item,) = [item for item in report["checks"]["spec"]["items"] if item["name"] == row]
        item["status"] = status
    if figure is not None:
        report["figures"][f"spec.{row}"] = figure
    path.write_text(json.dumps(report))


def edit_table(run, about, status):
    path = run / datasheet.TABLE
    lines = path.read_text().splitlines()
    (index,) = [number for number, line in enumerate(lines) if line.startswith(f"| {about} |")]
    cells = lines[index].split(" | ")
    lines[index] = " | ".join(cells[:-1] + [f"{status} |"])
    path.write_text("\n".join(lines) + "\n")


def unmet(run, row, about, where, value):
    """One row turned unmet in all three files, as a sign-off that measured it so would leave them."""
    edit_values(run, row, where, value)
    edit_report(run, row, "fail", float(value))
    edit_table(run, about, "missed")


# BOTH CHIPS

@pytest.mark.parametrize("chip", ["teg", "pv"])
def test_every_row_at_every_place(tmp_path, chip):
    sizing, run = signed_off(tmp_path, chip)
    text = written(tmp_path, sizing, run)
    values = list(csv.DictReader((run / datasheet.VALUES).read_text().splitlines()))
    report = json.loads((run / datasheet.REPORT).read_text())
    items = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    notes = " ".join(report["checks"]["spec"]["notes"])
    for line in values:
        cells = lines_of(text, line["row"])[line["where"]]
        status = cells[5]

        # The status is the report's
        if line["row"] in items:
            assert status == {"pass": "met", "fail": "missed"}[items[line["row"]]], line
        else:
            assert f"stretch row {line['row']}, {status.removesuffix(' (stretch)')}: " in notes, line
    assert sum(len(lines_of(text, row)) for row in {line["row"] for line in values}) == len(values)
    assert "No field solver was used." in text


def test_pv_swing_missed_as_the_report_says(tmp_path):
    sizing, run = signed_off(tmp_path, "pv")
    found = lines_of(written(tmp_path, sizing, run), "B2")
    assert {cells[5] for cells in found.values()} == {"missed"}
    assert found["ss_high"][4] == "-25.8766 mV"
    assert found["tt"][4] == "+21.8865 mV"


# A ROW UNMET, JUST PAST ITS LIMIT

def test_row_unmet_shows_unmet(tmp_path):
    sizing, run = signed_off(tmp_path)
    unmet(run, "B3", "oscillation frequency, 300 MHz +/-35%", "ff", "410.5")
    text = written(tmp_path, sizing, run)
    found = lines_of(text, "B3")
    assert found["ff"][3:] == ["410.5 MHz", "-5.5 MHz to 405 MHz", "missed"]
    assert {cells[5] for cells in found.values()} == {"missed"}


def test_swing_just_under_minimum(tmp_path):
    sizing, run = signed_off(tmp_path)
    unmet(run, "B2", "gate swing, peak, at Vdd = 100 mV", "ss_high", "149.9")
    found = lines_of(written(tmp_path, sizing, run), "B2")
    assert found["ss_high"][3:] == ["149.9 mV", "-0.1 mV", "missed"]
    assert "met" not in {cells[5] for cells in found.values()}


# NEARER LIMIT AND SUPPLY RANGE

@pytest.mark.parametrize("value, expected", [(200.0, (5.0, 195)), (395.0, (10.0, 405)), (194.9, (-0.1, 195)),
                                             (405.1, (-0.1, 405))])
def test_margin_to_nearer_limit(value, expected):
    found = datasheet.margin({"min": 195, "max": 405}, value)
    assert found[0] == pytest.approx(expected[0]) and found[1] == expected[1]


@pytest.mark.parametrize("value, shown", [("200", "+5 MHz to 195 MHz"), ("395", "+10 MHz to 405 MHz")])
def test_frequency_margin_in_datasheet(tmp_path, value, shown):
    sizing, run = signed_off(tmp_path)
    edit_values(run, "B3", "tt", value)
    edit_report(run, "B3", figure=float(value))
    assert lines_of(written(tmp_path, sizing, run), "B3")["tt"][4] == shown


@pytest.mark.parametrize("least, greatest", [("tt", "ff_high"), ("ff_high", "tt")])
def test_supply_current_range(tmp_path, least, greatest):
    sizing, run = signed_off(tmp_path)
    edit_values(run, "S3", least, "1000.5")
    edit_values(run, "S3", greatest, "9000.5")
    text = written(tmp_path, sizing, run)
    assert f"from 1000.5 uA at {least} to 9000.5 uA at {greatest}." in text


# MISSING AND GARBLED INPUTS

def test_corner_missing_from_values_fails(tmp_path):
    sizing, run = signed_off(tmp_path)
    edit_values(run, "B3", "ss_high")
    message = failure(sizing, run)
    assert "row B3 at corner ss_high" in message


def test_corner_missing_from_report_fails(tmp_path):
    sizing, run = signed_off(tmp_path)
    path = run / datasheet.REPORT
    report = json.loads(path.read_text())
    (item,) = [item for item in report["checks"]["spec"]["items"] if item["name"] == "corners"]
    item["text"] = "tt, ff, ss_high, ff_high"
    path.write_text(json.dumps(report))
    assert "no run at corner ss of esilro_teg" in failure(sizing, run)


def test_row_missing_from_values_fails(tmp_path):
    sizing, run = signed_off(tmp_path)
    edit_values(run, "P1", "ss_high temp=-40")
    assert "no line of row P1" in failure(sizing, run)


def test_stretch_note_missing_fails(tmp_path):
    sizing, run = signed_off(tmp_path)
    path = run / datasheet.REPORT
    report = json.loads(path.read_text())
    report["checks"]["spec"]["notes"] = [note for note in report["checks"]["spec"]["notes"] if "row S4" not in note]
    path.write_text(json.dumps(report))
    assert "no status of stretch row S4" in failure(sizing, run)


def test_garbled_figure_fails(tmp_path):
    sizing, run = signed_off(tmp_path)
    edit_values(run, "B3", "ff", "26o.617")
    message = failure(sizing, run)
    assert "row B3 at ff" in message and "'26o.617' is not a number" in message


def test_verdict_neither_0_nor_1_fails(tmp_path):
    sizing, run = signed_off(tmp_path)
    edit_values(run, "B1", "ss", "0.5")
    edit_report(run, "B1", "fail", 0.5)
    edit_table(run, "sustained oscillation at Vdd = 100 mV", "missed")
    assert "row B1 at ss: '0.5' is not a verdict" in failure(sizing, run)


@pytest.mark.parametrize("name, what", [(datasheet.REPORT, "sign-off report"), (datasheet.VALUES, "spec/values.csv"),
                                        (datasheet.TABLE, "spec/table.md"),
                                        ("spec/vmin/ss/command.log", "vmin command log")])
def test_missing_file_fails(tmp_path, name, what):
    sizing, run = signed_off(tmp_path)
    (run / name).unlink()
    assert failure(sizing, run) == f"no {what} at {run / name}; run 'signoff run' first"


def test_garbled_vmin_log_fails(tmp_path):
    sizing, run = signed_off(tmp_path)
    path = run / "spec/vmin/ff/command.log"
    path.write_text(path.read_text().replace("vmin_mv = ", "vmin_mv = x"))
    assert "vmin_mv: 'x55.6445' is not a number" in failure(sizing, run)


def test_other_chip_record_fails(tmp_path):
    pv, _ = signed_off(tmp_path, "pv")
    _, run = signed_off(tmp_path, "teg")
    assert "is of chip pv" in failure(pv, run)


def test_main_reports_error(tmp_path, capsys):
    out = tmp_path / "out.md"
    assert datasheet.main([str(tmp_path / "sizing.json"), str(tmp_path / "none"), "--out", str(out)]) == 1
    assert capsys.readouterr().err.startswith("Error: no sign-off report at ")
    assert not out.exists()


# COMMIT

def test_commit_without_git_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(datasheet.DatasheetError, match="git is not on the PATH"):
        datasheet.commit()


def test_commit_outside_a_checkout_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="git rev-parse HEAD in .* failed"):
        datasheet.commit(tmp_path)


def test_commit_and_commands_named(tmp_path):
    sizing, run = signed_off(tmp_path)
    text = written(tmp_path, sizing, run)
    head, _ = datasheet.commit()
    assert f"| commit | {head}" in text
    assert "`signoff run signoff/esilro_teg.toml`" in text
    assert f"`python -m snevo.datasheet {sizing} {run} --out {tmp_path / 'datasheet.md'}`" in text


# CROSSINGS

def crossings_report(tmp_path):
    """A crossings report in snevo.batch's form, of two made-up cases."""
    path = tmp_path / "crossings.md"
    found = {"tt": {"swing_mv": 194.8, "freq_mhz": 255.6, "t90_us": 0.037, "idd_ua": 3710.0, "osc": 1.0},
             "ff_hot_high": {"swing_mv": 12.0, "idd_ua": 7753.0, "osc": 0.0}}
    path.write_text(batch.table(Path("build/teg/bench/startup.sp"), found, "build/teg/extracted/esilro_core.spice"))
    return path


def test_crossings_included_when_given(tmp_path):
    sizing, run = signed_off(tmp_path)
    path = crossings_report(tmp_path)
    text = written(tmp_path, sizing, run, path)
    assert "| ff_hot_high | 12 | none | none | 7753 | 0 |" in text
    assert "No crossings report was given" not in text


def test_crossings_given_but_missing_fails(tmp_path):
    sizing, run = signed_off(tmp_path)
    assert "no crossings report at " in failure(sizing, run, crossings_path=tmp_path / "crossings.md")


def test_crossings_garbled_fails(tmp_path):
    sizing, run = signed_off(tmp_path)
    path = crossings_report(tmp_path)
    path.write_text(path.read_text().replace("| 7753 | 0 |", "| 7753 |"))
    assert "is not understood" in failure(sizing, run, crossings_path=path)


# FIGURES AGAINST THEIR SOURCES

def test_figures_equal_their_sources(tmp_path):
    sizing, run = signed_off(tmp_path)
    text = written(tmp_path, sizing, run)
    report = json.loads((run / datasheet.REPORT).read_text())

    # A swing and a frequency, each row's worst, against the report's figure
    swing = lines_of(text, "B2")["ss_high"][3]
    assert float(swing.removesuffix(" mV")) == report["figures"]["spec.B2"] == 153.70703
    frequency = lines_of(text, "B3")["ss_high"][3]
    assert float(frequency.removesuffix(" MHz")) == report["figures"]["spec.B3"] == 249.153

    # Vdd(min) bisected at tt against its vmin log
    log = (run / "spec/vmin/tt/command.log").read_text()
    bisected = float(re.search(r"^vmin_mv = (\S+)$", log, re.M)[1])
    shown = re.search(r"^\| tt \| (\S+) mV \| ", text, re.M)[1]
    assert bisected == 51.1914 and float(shown) == pytest.approx(bisected, abs=0.005)


def test_spiral_inductance_against_model_and_hand(tmp_path):
    sizing, run = signed_off(tmp_path)
    text = written(tmp_path, sizing, run)
    shown = float(re.search(r"^\| spiral_l1 \| (\S+) nH \| ", text, re.M)[1])
    geometry = json.loads(sizing.read_text())["spirals"]["l1"]
    assert geometry == {"outer_um": 600.0, "turns": 4, "width_um": 28.0, "spacing_um": 2.0}
    assert shown == pytest.approx(spiral.inductance(spiral.Geometry(**geometry)) * 1e9, abs=0.005)

    # Modified Wheeler, K1 = 2.34 and K2 = 2.75: inner 600 - 8 x 28 - 6 x 2 = 364 um, average 482 um, fill 236 / 964
    average, fill = 482e-6, 236 / 964
    wheeler = 2.34 * 4e-7 * math.pi * 4 ** 2 * average / (1 + 2.75 * fill)
    # 2.34 x 1.2566e-6 H/m x 16 x 482e-6 m / 1.6732 = 13.55 nH
    assert wheeler == pytest.approx(13.55e-9, rel=0.001)
    assert shown * 1e-9 == pytest.approx(wheeler, rel=0.02)
