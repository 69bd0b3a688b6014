import dataclasses
import math
import re

import pytest
from scipy.optimize import brentq

from conftest import chosen_candidate, need
from snevo import bench, config, corners, device, models, netlist, pole, predict, spiral, theory
from snevo import sizing as sizing_module

FINGER = device.Parameters(n=1.2, specific_a=5e-6, vt0_v=0.01)
SHAPE = spiral.Geometry(outer_um=400, turns=4, width_um=20, spacing_um=2)
L1 = spiral.Model(SHAPE, inductance_h=12.8e-9, resistance_ohm=5.2, capacitance_f=3.3e-12, shield_ohm=4.3)
L2 = spiral.Model(SHAPE, inductance_h=46.6e-9, resistance_ohm=15.5, capacitance_f=5.1e-12, shield_ohm=4.3)
STAGE = predict.Stage(FINGER, 40, L1, L2, gate_f=5e-12, drain_f=4.2e-12, gate_drain_f=0.5e-12, load_s=5e-5)


def hand_margin(vdd):
    """(C7) at one supply, written out again: ACM levels by bisection, losses and (C4) by plain iteration."""
    phi_t = theory.thermal_voltage(27)
    pinch = (vdd - 0.01) / 1.2
    forward = brentq(lambda u: u + math.log(u) - pinch / phi_t - 1, 1e-12, 100)
    reverse = brentq(lambda u: u + math.log(u) - (pinch - vdd) / phi_t - 1, 1e-12, 100)
    gms, gmd = 40 * 2 * 5e-6 / phi_t * forward, 40 * 2 * 5e-6 / phi_t * reverse
    omega = 1 / math.sqrt(59.4e-9 * 5e-12)
    for _ in range(30):
        gp1 = 5.2 / (omega * 12.8e-9) ** 2 + omega ** 2 * ((1.65e-12) ** 2 * 4.3 + (2.55e-12) ** 2 * 4.3)
        rs2 = 15.5 + (5e-5 + omega ** 2 * (2.55e-12) ** 2 * 4.3) / (omega * 5e-12) ** 2
        omega = 1 / math.sqrt((59.4e-9 + 12.8e-9 * rs2 * (gmd + gp1)) * 5e-12)
    detune = 1 - 46.6e-9 * 5e-12 * omega ** 2
    asked = 1 + 1.2 * detune + 1.2 / gmd * (gp1 * detune + rs2 * 5e-12 / 12.8e-9)
    return gms / gmd - asked


def test_c7_prediction_against_a_hand_calculation():
    predicted = predict.lowest_supply(STAGE.margin_c7)
    assert 0.02 < predicted < 0.1
    assert hand_margin(predicted) == pytest.approx(0, abs=1e-5)
    assert hand_margin(predicted - 1e-3) < 0 < hand_margin(predicted + 1e-3)


def test_network_and_c7_agree_on_the_paper_stage():
    """Without the parts that the paper leaves out, the network's threshold is (C7)'s."""
    bare = bare_stage(STAGE)
    assert predict.lowest_supply(bare.margin_network) == pytest.approx(predict.lowest_supply(bare.margin_c7), rel=0.02)


def bare_stage(stage):
    """The same stage with plates, shields, load and gate-drain capacitance removed: only L1's and L2's series
    losses remain."""
    def bare(one):
        return spiral.Model(one.geometry, one.inductance_h, one.resistance_ohm, 1e-30, 0.0)
    return predict.Stage(stage.finger, stage.fingers, bare(stage.l1), bare(stage.l2), stage.gate_f, 0.0, 0.0, 0.0)


def test_figures_of_the_stage():
    found = predict.figures(STAGE, 0.1, 27)
    assert found["vdd_min_13_mv"] == pytest.approx(found["vdd_min_c9_mv"])
    assert found["vdd_min_13_mv"] < found["vdd_min_c7_mv"]
    assert found["vdd_min_network_mv"] == pytest.approx(found["vdd_min_c7_mv"], rel=0.15)
    # The ring grows at 100 mV, below the phase-pi frequency of (C4)
    assert found["growth_pole_per_us"] > 0
    assert found["frequency_pole_mhz"] < found["frequency_c4_mhz"]


def test_a_stage_that_never_starts_predicts_none():
    lossy = spiral.Model(SHAPE, 46.6e-9, 1e4, 5.1e-12, 4.3)
    stage = predict.Stage(FINGER, 40, L1, lossy, 5e-12, 4.2e-12, 0.5e-12, 5e-5)
    found = predict.figures(stage, 0.1, 27)
    assert found["vdd_min_c7_mv"] is None
    assert found["vdd_min_network_mv"] is None


# LOWEST SUPPLY

@pytest.mark.parametrize("low, high", [(0.03, 0.2), (0.15, 0.4)])
def test_lowest_of_two_crossings_is_taken(low, high):
    """Positive from low to 20 mV above it, and again above high."""
    def margin(vdd):
        return max((vdd - low) * (low + 0.02 - vdd), vdd - high)

    assert predict.lowest_supply(margin) == pytest.approx(low, abs=1e-6)


def test_start_below_the_search_fails():
    with pytest.raises(theory.TheoryError):
        predict.lowest_supply(lambda vdd: 1.0)


def test_no_start_on_the_grid_is_infinite():
    assert predict.lowest_supply(lambda vdd: -1.0) == math.inf
    assert predict.millivolts(math.inf) is None
    assert predict.millivolts(0.0456) == pytest.approx(45.6)


# OPERATING POINT

def test_no_drop_leaves_the_supply_on_gate_and_drain():
    assert STAGE.bias(0.1) == 0.1
    assert STAGE.operating_point(0.1)["drop_mv"] == 0


@pytest.mark.parametrize("start", [0.0, 0.1], ids=["from below", "from above"])
def test_a_large_drop_converges_from_both_sides(start):
    """200 ohm takes most of the supply. The point solves V + R I(V) = VDD, and a plain bisection finds the same."""
    stage = dataclasses.replace(STAGE, supply_ohm=200.0)
    voltage = stage.bias(0.1, start)

    def miss(value):
        return value + 200.0 * 40 * FINGER.currents(value, 0.0, value)[0] - 0.1

    assert miss(voltage) == pytest.approx(0, abs=predict.OPERATING_TOLERANCE_V)
    assert voltage == pytest.approx(brentq(miss, 0.0, 0.1, xtol=1e-12), abs=1e-8)
    assert 0.001 < voltage < 0.04


def test_a_point_under_the_floor_fails():
    stage = dataclasses.replace(STAGE, supply_ohm=1e7)
    with pytest.raises(theory.TheoryError, match="floor"):
        stage.operating_point(0.1)


def test_the_drop_lowers_the_transconductances():
    """At the point both gms and gmd are those of the ACM model at VG = VD = V, less than at the supply."""
    stage = dataclasses.replace(STAGE, supply_ohm=5.0)
    voltage = stage.bias(0.1)
    _, source, drain = FINGER.currents(voltage, 0.0, voltage)
    assert stage.transconductances(0.1) == pytest.approx((40 * source, 40 * drain), rel=1e-12)
    assert stage.transconductances(0.1)[0] < STAGE.transconductances(0.1)[0]


# THE SIZING'S PREDICTION AGAINST THE SCHEMATIC

def record_stages(sizing, device_folder, leads):
    """The sizing's stages at the nine corners, with leads as {layers: squares}."""
    chip = config.load("configs/teg.yaml")
    candidate = chosen_candidate(sizing)
    fingers_at = sizing_module.fingers_of(chip, candidate, device_folder)
    return sizing_module.stages_of(chip, candidate, fingers_at, sizing["prediction"]["crowding_mhz"] * 1e6, leads)


@pytest.mark.parametrize("name", ["tt", "ff_hot_high"])
def test_operating_point_against_ngspice(built, sizing, device_folder, tmp_path, name):
    """A second simulation: ngspice's .op of the startup bench with the tile's leads, kick removed, within 1 mV on
    each gate and drain."""
    need("ngspice")
    deck = bench.body(built / "bench/startup.sp").split("* KICK")[0]
    text = models.run(deck + "\n.control\nop\nprint v(d1) v(d2) v(g1) v(g2)\n.endc", corners.BY_NAME[name], 0.1, tmp_path)
    found = {node: float(value) for node, value in re.findall(r"(?m)^v\((\w+)\) = (\S+)$", text)}
    assert set(found) == {"d1", "d2", "g1", "g2"}
    predicted = record_stages(sizing, device_folder, sizing["prediction"]["lead_squares"])[name].bias(0.1)
    for node, value in found.items():
        assert value == pytest.approx(predicted, abs=1e-3), node


@pytest.fixture(scope="module")
def schematic_poles(built, sizing, tmp_path_factory):
    """{corner: (pole-zero pole or None, impedance-fit pole)} of the startup bench without the tile's leads, kick
    removed, at 100 mV."""
    need("ngspice")
    folder = built.relative_to(bench.ROOT)
    work = tmp_path_factory.mktemp("poles")
    deck = netlist.bench_deck("startup.sp.j2", sizing, "test", folder / "netlist/esilro_core.spice",
                              folder / "netlist/spiral_models.spice", None)
    body = bench.body(netlist.write(work / "startup.sp", deck)).split("* KICK")[0]
    centre = sizing["target"]["frequency_mhz"] * 1e6
    band = (centre * pole.BAND[0], centre * pole.BAND[1])
    return {corner.name: (pole.zero_pole(body, corner, 0.1, work / corner.name / "zero", band),
                          pole.impedance_pole(body, corner, 0.1, work / corner.name / "impedance", centre))
            for corner in corners.SEARCH}


@pytest.mark.parametrize("name", [corner.name for corner in corners.SEARCH])
def test_network_pole_against_the_schematic_linearised_by_ngspice(sizing, device_folder, schematic_poles, name):
    """A second simulation at each of the nine corners: the network pole with the operating point in place, against
    ngspice's linearisation of the schematic at its own operating point, within 3% in frequency and with the growth
    rate within 2% of the pole's size, so that its sign holds near the axis.

    The sizing's network has the spirals on the core's ports, so the bench is rendered without the tile's leads and
    the stage takes L1's drop alone. ngspice's pole-zero search sometimes ends at its trial limit before it prints a
    pole in band, and there the impedance fit alone stands.
    """
    predicted = record_stages(sizing, device_folder, {})[name].pole(0.1)
    zero, fitted = schematic_poles[name]
    for found in (zero, fitted):
        if found is None:
            continue
        assert predicted.imag == pytest.approx(found.imag, rel=0.03)
        assert predicted.real == pytest.approx(found.real, abs=0.02 * abs(found))
    if zero is not None:
        assert fitted == pytest.approx(zero, rel=0.005)
