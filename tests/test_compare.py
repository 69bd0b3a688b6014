import pytest

from snevo import compare, vmin

RUN = {"osc": 1, "swing_mv": 190.0, "freq_mhz": 255.0, "t90_us": 0.040, "idd_ua": 3700.0}
STEP_MV = (vmin.HIGH_MV - vmin.LOW_MV) / 2 ** vmin.STEPS


def moved(**changes):
    return RUN | changes


# TOLERANCES

@pytest.mark.parametrize("name, inside, past", [
    ("swing_mv", 190.49, 190.51), ("swing_mv", 189.51, 189.49),
    ("freq_mhz", 255.49, 255.51), ("freq_mhz", 254.51, 254.49),
    ("t90_us", 0.0407, 0.0409), ("t90_us", 0.0393, 0.0391)])
def test_figure_just_inside_and_just_past_its_tolerance(name, inside, past):
    assert compare.startup_misses(RUN, moved(**{name: inside})) == []
    assert len(compare.startup_misses(RUN, moved(**{name: past}))) == 1


def test_different_osc_verdicts_miss_in_either_order():
    dead = {"osc": 0, "swing_mv": 190.0, "idd_ua": 3700.0}
    assert any("osc" in why for why in compare.startup_misses(RUN, dead))
    assert any("osc" in why for why in compare.startup_misses(dead, RUN))


def test_figure_printed_by_one_form_only_misses():
    alone = {name: value for name, value in RUN.items() if name != "freq_mhz"}
    assert compare.startup_misses(RUN, alone) == ["freq_mhz printed by one form only"]
    assert compare.startup_misses(alone, RUN) == ["freq_mhz printed by one form only"]


def test_failed_run_in_either_form_misses():
    assert compare.startup_misses(RUN, {"error": "ngspice failed"}) == ["failed: ngspice failed"]
    assert compare.startup_misses({"error": "no raw file"}, RUN) == ["failed: no raw file"]
    assert compare.vmin_misses({"vmin_mv": 50.0}, {"error": "bracket"}) == ["failed: bracket"]


def test_vmin_one_step_apart_agrees_and_more_misses():
    assert compare.vmin_misses({"vmin_mv": 50.0}, {"vmin_mv": 50.0 + STEP_MV}) == []
    assert compare.vmin_misses({"vmin_mv": 50.0}, {"vmin_mv": 50.0 - STEP_MV}) == []
    assert len(compare.vmin_misses({"vmin_mv": 50.0}, {"vmin_mv": 50.0 + 1.01 * STEP_MV})) == 1
    assert len(compare.vmin_misses({"vmin_mv": 50.0 + 1.01 * STEP_MV}, {"vmin_mv": 50.0})) == 1


# LARGEST DIFFERENCES

def test_largest_difference_in_either_order():
    small, large = (RUN, moved(swing_mv=190.1)), (RUN, moved(swing_mv=189.7))
    assert compare.largest({"a": small, "b": large})["swing_mv"] == (pytest.approx(-0.3), "b")
    assert compare.largest({"b": large, "a": small})["swing_mv"] == (pytest.approx(-0.3), "b")


def test_largest_t90_is_a_share_and_skips_failed_runs():
    found = compare.largest({"a": (RUN, moved(t90_us=0.041)), "b": (RUN, {"error": "failed"})})
    assert found["t90_us"] == (pytest.approx(0.025), "a")
    assert "vmin_mv" not in found


# CASES AND INPUTS

def test_cases_are_the_signoff_runs_of_the_startup_rows():
    cases = compare.startup_cases()
    labels = [label for label, *_ in cases]
    assert len(labels) == len(set(labels)) == 5 + 40 + 5 + 10 + 1
    assert sorted(seed for *_, seed in cases if seed) == list(range(1, 41))
    hot = [corner for label, corner, _ in cases if "(P2)" in label][0]
    assert (hot.process, hot.res, hot.temp, hot.vdd) == ("ff", "high", 85, 0.06)
    cold = [corner for label, corner, _ in cases if "(P1)" in label][0]
    assert (cold.process, cold.res, cold.temp, cold.vdd) == ("ss", "high", -40, 0.1)


def test_missing_core_or_netlists_fail(tmp_path):
    with pytest.raises(compare.CompareError, match="no extracted core"):
        compare.compare(tmp_path / "sizing.json", tmp_path / "core.spice", tmp_path / "out", 1)
    (tmp_path / "core.spice").write_text("* core\n")
    with pytest.raises(compare.CompareError, match="worker count"):
        compare.compare(tmp_path / "sizing.json", tmp_path / "core.spice", tmp_path / "out", 0)


def test_record_without_its_netlists_fails(tmp_path):
    (tmp_path / "sizing.json").write_text((compare.bench.ROOT / "tests/cases/sizing_teg.json").read_text())
    with pytest.raises(compare.CompareError, match="run make netlist first"):
        compare.write_decks(tmp_path / "sizing.json", tmp_path / "decks")


def test_main_exits_nonzero_on_missing_input(tmp_path):
    assert compare.main([str(tmp_path / "sizing.json"), "--core", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1


def test_report_lists_misses_and_largest_differences():
    startup = {"tt": {"one_stage": RUN | {"cpu_s": 19.0}, "two_stage": moved(swing_mv=191.0, stage=1, cpu_s=7.0)}}
    vmins = {"tt": {"one_stage": {"vmin_mv": 51.2, "cpu_s": 190.0}, "two_stage": {"vmin_mv": 51.2, "cpu_s": 50.0}}}
    text = compare.report(startup, vmins, {"tt": ["swing moved +1.000 mV"]})
    assert "- tt: swing moved +1.000 mV" in text
    assert "- swing_mv: +1 at tt" in text
    assert "209 s one-stage, 57 s two-stage" in text
