import pytest

from conftest import ROOT, need
from snevo import batch, bench, corners, record

GARBLED = str(ROOT / "tests/cases/startup_garbled.sp")
# The slower corner first, so that the rows must follow the list and not the order in which the runs finish
ORDER = ["ss_cold_high", "ff_hot_high"]


@pytest.fixture(scope="module")
def core(built):
    """The reduced extraction of the core, as signoff simulates it."""
    return built / "extracted/esilro_core.spice"


@pytest.fixture(scope="module")
def done(built, core, tmp_path_factory):
    need("ngspice")
    folder = tmp_path_factory.mktemp("batch")
    said = []
    found = batch.run(built / "bench/startup.sp", corners.chosen(ORDER), 2, folder / "runs", folder / "table.md", core,
                      say=said.append)
    return found, rows(folder / "table.md"), said, folder


def rows(path):
    """{corner: {column: cell}} of a batch table, in its order."""
    lines = [line for line in path.read_text().split("\n") if line.startswith("| ")]
    columns = [word.strip() for word in lines[0].strip("|").split("|")]
    found = {}
    for line in lines[1:]:
        cells = [word.strip() for word in line.strip("|").split("|")]
        found[cells[0]] = dict(zip(columns[1:], cells[1:]))
    return found


# BATCH AGAINST A RUN ALONE

def test_table_matches_a_run_alone(built, core, done, tmp_path):
    found, table, _, _ = done
    corner = corners.BY_NAME[ORDER[0]]
    alone = bench.startup(built / "bench/startup.sp", corner, corners.VDD, tmp_path, core=core)
    for column in batch.COLUMNS:
        expected = f"{alone[column]:.4g}" if column in alone else "none"
        assert table[corner.name][column] == expected, column
        assert batch.cell(found[corner.name], column) == expected, column


def test_runs_take_the_corners_temperature_and_res_cap(done):
    _, _, _, folder = done
    cold, hot = ((folder / "runs" / name / "startup.sp").read_text() for name in ORDER)
    assert ".temp -40" in cold.split("\n") and ".temp 85" in hot.split("\n")
    for deck, process in ((cold, "ss"), (hot, "ff")):
        assert f"parameters_fet_{process}.spice" in deck
        assert "rescap/res_high__cap_high.spice" in deck and "parameters_cap_high.spice" in deck
        assert "res_typical" not in deck and "_nom.spice" not in deck
        assert ".option seed=1" in deck and "MC_MM_SWITCH=0" in deck


def test_rows_follow_the_corner_list(done):
    found, table, said, _ = done
    assert list(found) == ORDER and list(table) == ORDER
    assert len(said) == 2 and all(line.endswith(f"of {len(ORDER)} done)") for line in said)
    assert sorted(line.split(":")[0] for line in said) == sorted(ORDER)


def test_missing_figures():
    assert batch.missing({"swing_mv": 180, "idd_ua": 900, "osc": 1, "t90_us": 0.2}) == ["freq_mhz"]
    assert batch.missing({"swing_mv": 0, "idd_ua": 900, "osc": 0}) == []
    assert batch.missing({"swing_mv": 0, "idd_ua": 900}) == ["osc"]


# FAILURES

def test_unknown_corner_fails(tmp_path, capsys):
    with pytest.raises(corners.CornerError, match="no corner nokit in the set: tt, ss, ff"):
        corners.chosen("tt,nokit")
    assert batch.main([GARBLED, "--corners", "tt,nokit", "--out", str(tmp_path / "runs"),
                       "--report", str(tmp_path / "table.md")]) == 1
    assert "no corner nokit" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists() and not (tmp_path / "table.md").exists()


@pytest.mark.parametrize("names", ["", "tt,,ss", "ss,tt,ss"])
def test_empty_or_repeated_corner_list_fails(names):
    with pytest.raises(corners.CornerError):
        corners.chosen(names)


def test_missing_deck_fails(tmp_path, capsys):
    with pytest.raises(batch.BatchError, match="no startup deck"):
        batch.run(tmp_path / "startup.sp", corners.chosen("tt"), 1, tmp_path / "runs", tmp_path / "table.md")
    assert batch.main([str(tmp_path / "startup.sp"), "--corners", "tt", "--out", str(tmp_path / "runs"),
                       "--report", str(tmp_path / "table.md")]) == 1
    assert "no startup deck" in capsys.readouterr().err


@pytest.mark.parametrize("jobs", [0, -1, 1.5])
def test_worker_count_below_one_fails(tmp_path, jobs):
    with pytest.raises(batch.BatchError, match="worker count"):
        batch.run(GARBLED, corners.chosen("tt"), jobs, tmp_path, tmp_path / "table.md")


def test_report_path_names_the_chip(built):
    assert batch.report_path(built / "bench/startup.sp") == ROOT / f"build/{record.load(built / 'sizing.json')['chip']}" / batch.REPORT


def test_deck_without_a_sizing_record_needs_a_report_path(tmp_path, capsys):
    assert batch.main([GARBLED, "--corners", "tt", "--out", str(tmp_path / "runs")]) == 1
    assert "no sizing record" in capsys.readouterr().err


def test_failed_ngspice_is_a_failed_row(tmp_path, capsys):
    need("ngspice")
    table = tmp_path / "table.md"
    assert batch.main([GARBLED, "--corners", "tt,ss", "-j", "2", "--out", str(tmp_path / "runs"),
                       "--report", str(table)]) == 1
    assert rows(table) == {name: dict.fromkeys(batch.COLUMNS, "failed") for name in ("tt", "ss")}
    assert "- tt: ngspice failed on" in table.read_text()
    captured = capsys.readouterr()
    assert "2 of 2 runs failed: tt, ss" in captured.err
    assert "tt: failed, ngspice failed" in captured.out


def test_run_without_figures_is_a_failed_row(tmp_path):
    need("ngspice")
    found = batch.run(ROOT / "tests/cases/startup_no_figures.sp", corners.chosen("tt"), 1, tmp_path / "runs",
                      tmp_path / "table.md", say=lambda line: None)
    assert "not a finished startup run" in found["tt"]["error"]
    assert rows(tmp_path / "table.md")["tt"]["osc"] == "failed"
