import math

import pytest

from snevo import predict, sample, spiral


def stage(inductance_nh, resistance_ohm, gate_pf):
    """A stage whose only figures that the step-up reads are L2, its series loss and the gate node."""
    l2 = spiral.Model(spiral.Geometry(550.0, 10, 20.0, 2.0), inductance_nh * 1e-9, resistance_ohm, 0.0, 0.0)
    return predict.Stage(None, 2, l2, l2, gate_pf * 1e-12, 0.0, 0.0, 0.0)


# STEP-UP

def test_step_up_by_hand():
    # 35 nH, 12 ohm and 3 pF at 300 MHz: 1 - w^2 L C = 0.6269 and w R C = 0.0679, so |H| = 1.586
    one = stage(35.0, 12.0, 3.0)
    omega = 2 * math.pi * 300e6
    assert sample.step_up(one, omega) == pytest.approx(1.586, rel=1e-3)


def test_step_up_peaks_at_the_gate_resonance():
    one = stage(35.0, 12.0, 3.0)
    resonance = 1 / math.sqrt(35e-9 * 3e-12)
    # At resonance |H| is 1 / (w R C), the series Q of L2 into the gate
    assert sample.step_up(one, resonance) == pytest.approx(1 / (resonance * 12.0 * 3e-12), rel=1e-9)
    assert sample.step_up(one, 0.9 * resonance) < sample.step_up(one, resonance)
    assert sample.step_up(one, 1.1 * resonance) < sample.step_up(one, resonance)


# SELECTION

def ranked(count):
    return [(0.05 + rank * 1e-4, f"candidate {rank}", "ss", 0.04) for rank in range(1, count + 1)]


def test_every_kth_drawable_rank():
    drawable = {"candidate 1", "candidate 7", "candidate 13", "candidate 19"}
    chosen = sample.select(ranked(30), 3, every=3, drawable=lambda candidate: candidate in drawable)
    assert [rank for rank, _ in chosen] == [1, 7, 13]


def test_step_up_order_keeps_the_ranking_and_the_least_step_up():
    step_ups = {"candidate 2": 3.579, "candidate 4": 3.581, "candidate 5": 4.0, "candidate 6": 3.58}
    chosen = sample.select(ranked(8), 5, least_step_up=3.58, drawable=lambda candidate: True,
                           step_up_at=lambda candidate: step_ups.get(candidate, 1.0))
    assert [rank for rank, _ in chosen] == [4, 5, 6]


def test_undrawable_candidates_do_not_count():
    chosen = sample.select(ranked(10), 2, every=1, drawable=lambda candidate: candidate == "candidate 9")
    assert [rank for rank, _ in chosen] == [9]


@pytest.mark.parametrize("options", [{}, {"every": 2, "least_step_up": 3.0}, {"every": 0}])
def test_one_order_is_needed(options):
    with pytest.raises(sample.SampleError):
        sample.select(ranked(4), 2, drawable=lambda candidate: True, step_up_at=lambda candidate: 1.0, **options)


def test_no_drawable_candidate_fails():
    with pytest.raises(sample.SampleError):
        sample.select(ranked(10), 2, every=1, drawable=lambda candidate: False)


def test_count_of_zero_fails():
    with pytest.raises(sample.SampleError):
        sample.select(ranked(4), 0, every=1, drawable=lambda candidate: True)


# LARGEST SWING

@pytest.mark.parametrize("first, second", [(178.9, 176.6), (176.6, 178.9)])
def test_largest_swing_either_order(first, second):
    found = {10: {"ss_high": {"swing_mv": first, "osc": 1}}, 20: {"ss_high": {"swing_mv": second, "osc": 1}}}
    assert sample.best(found, "ss_high") == (178.9, 10 if first > second else 20)


def test_failed_missing_and_dead_runs_are_not_the_largest():
    found = {10: {"ss_high": {"error": "ngspice failed"}}, 20: {"tt": {"swing_mv": 200.0, "osc": 1}},
             40: {"ss_high": {"swing_mv": 0.0, "osc": 0}}}
    assert sample.best(found, "ss_high") is None
    found[30] = {"ss_high": {"swing_mv": 150.0, "osc": 1}}
    assert sample.best(found, "ss_high") == (150.0, 30)


def test_table_marks_a_failed_run():
    geometry = spiral.Geometry(600.0, 4, 28.0, 2.0)

    class Candidate:
        fingers, finger_width_um, length_um, mim_units, l1, l2 = 40, 40.0, 0.6, 1, geometry, geometry

    chosen = [(63, (0.04866, Candidate, "ss", 0.0435))]
    found = {63: {"tt": {"swing_mv": 213.4, "freq_mhz": 267.8, "osc": 1}, "ss_high": {"error": "no run"}}}
    text = sample.table(chosen, found, ["tt", "ss_high"])
    assert "| 63 | 48.66 | 40 x 40 x 0.6, MIM 1, L1 600/4/28, L2 600/4/28 | 213.4 / 267.8 | failed |" in text
    assert "- ss_high: no run oscillates" in text
    assert "- tt: 213.4 mV at rank 63" in text


def test_unknown_corner_fails(capsys):
    assert sample.main(["configs/teg.yaml", "--every", "1", "--count", "1", "--corners", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_missing_chip_file_fails(tmp_path, capsys):
    assert sample.main([str(tmp_path / "none.yaml"), "--every", "1", "--count", "1"]) == 1
    assert "Error" in capsys.readouterr().err
