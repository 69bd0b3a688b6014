import math
import re

import pytest
from scipy.optimize import brentq

from conftest import need
from snevo import bench, device, models, netlist, predict, spiral, theory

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


# THE SIZING'S POLE AGAINST THE SCHEMATIC

def test_pole_against_the_schematic_linearised_by_ngspice(built, sizing, tmp_path):
    """A second simulation: ngspice's pole-zero analysis of the startup bench, kick removed, at tt and 100 mV.

    The sizing's network has the spirals on the core's ports, so the bench is rendered without the tile's leads.
    """
    need("ngspice")
    folder = built.relative_to(bench.ROOT)
    deck = netlist.bench_deck("startup.sp.j2", sizing, "test", folder / "netlist/esilro_core.spice",
                              folder / "netlist/spiral_models.spice", None)
    deck = bench.body(netlist.write(tmp_path / "startup.sp", deck)).split("* KICK")[0]
    text = models.run(deck + "\nIprobe 0 g1 dc 0\n.control\npz g1 0 g1 0 cur pol\nprint all\n.endc", "tt", 0.1, tmp_path)
    poles = [complex(float(real), float(imaginary))
             for real, imaginary in re.findall(r"(?m)^pole\(\d+\) = (\S+),(\S+)$", text)]
    growing = [pole for pole in poles if pole.real > 0 and pole.imag > 0]
    assert len(growing) == 1, poles
    entry = sizing["corners"]["tt"]
    assert growing[0].imag / (2e6 * math.pi) == pytest.approx(entry["frequency_pole_mhz"], rel=0.03)
    assert growing[0].real * 1e-6 == pytest.approx(entry["growth_pole_per_us"], rel=0.15)
