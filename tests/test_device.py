import math
import re

import numpy as np
import pytest

from conftest import need
from snevo import device, models, theory

DEVICE = "sky130_fd_pr__nfet_03v3_nvt"
# A made-up finger of known parameters, for the synthetic sweeps
KNOWN = device.Parameters(n=1.25, specific_a=2e-6, vt0_v=0.05)


def synthetic(parameters, vds):
    """A sweep that the ACM model itself gives, gm = (gms - gmd) / n, over a leakage floor as the kit's device has."""
    gate = np.linspace(device.SWEEP_FROM_V, device.SWEEP_TO_V, device.POINTS)
    points = [parameters.currents(vg, 0.0, vds) for vg in gate]
    drain = np.array([one[0] for one in points]) + 1e-16
    gm = np.array([(one[1] - one[2]) / parameters.n for one in points])
    return {"vg": gate, "id": drain, "gm": gm} | {name: np.ones(device.POINTS) for name in ("gds", "gmbs")}


def ascii_raw(path, sweep, replace=None):
    """An ngspice ASCII raw file of a sweep, with the traces named as the deck saves them."""
    names = ["v(v-sweep)", "i(vd)"] + [f"{device.probe(DEVICE)}[{name}]" for name in device.QUANTITIES]
    columns = [sweep["vg"], -sweep["id"]] + [sweep[name] for name in device.QUANTITIES]
    lines = ["Title: * synthetic", "Date: none", "Command: ngspice-45", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(sweep['vg'])}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for k in range(len(sweep["vg"])):
        values = [f"{column[k]:.15e}" for column in columns]
        if replace and replace[0] == k:
            values[1] = replace[1]
        lines.append(f" {k}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


# ACM MODEL

@pytest.mark.parametrize("x", [-30.0, -5.0, 0.0, 3.0, 10.0, 499.0, 501.0, 800.0])
def test_normalised_level_solves_its_equation(x):
    u = device.normalised_level(x)
    assert u + math.log(u) == pytest.approx(x + 1, rel=1e-9, abs=1e-9)


def test_level_three_at_the_pinch_off_voltage():
    # (VP - VS) / phi_t = 0 gives if = 3
    u = device.normalised_level(0.0)
    assert u * (u + 2) == pytest.approx(3, rel=1e-12)


@pytest.mark.parametrize("vds", [0.005, 0.026, 0.05, 0.1])
def test_gms_over_gmd_is_exponential_in_deep_weak_inversion(vds):
    _, gms, gmd = KNOWN.currents(-0.4, 0.0, vds)
    assert gms / gmd == pytest.approx(math.exp(vds / KNOWN.phi_t), rel=0.01)


def test_weak_inversion_current_by_hand():
    # ID = 2 e IS exp((VP - VS) / phi_t) (1 - exp(-VDS / phi_t)) for u << 1, since u = exp(x + 1)
    phi_t, vg, vds = KNOWN.phi_t, -0.3, 0.1
    hand = 2 * math.e * KNOWN.specific_a * math.exp((vg - KNOWN.vt0_v) / KNOWN.n / phi_t) * (1 - math.exp(-vds / phi_t))
    assert KNOWN.currents(vg, 0.0, vds)[0] == pytest.approx(hand, rel=1e-3)


def test_threshold_ratio_of_the_method():
    # 0.531 at VDS = phi_t / 2, and 2/3 in saturation
    phi_t = theory.thermal_voltage(27)
    assert device.threshold_ratio(phi_t / 2, phi_t)[0] == pytest.approx(0.531, abs=0.0005)
    assert device.threshold_ratio(20 * phi_t, phi_t)[0] == pytest.approx(2 / 3, rel=1e-6)


# EXTRACTION ON KNOWN PARAMETERS

def test_extraction_recovers_known_parameters(tmp_path):
    vds = KNOWN.phi_t / 2
    sweep = device.read_sweep(ascii_raw(tmp_path / "small.raw", synthetic(KNOWN, vds)), DEVICE)
    found = device.extract(sweep, vds)
    assert found.n == pytest.approx(KNOWN.n, rel=0.001)
    assert found.vt0_v == pytest.approx(KNOWN.vt0_v, abs=0.5e-3)
    assert found.specific_a == pytest.approx(KNOWN.specific_a, rel=0.01)
    assert device.slope_factor_fit(sweep, found.specific_a) == pytest.approx(KNOWN.n, rel=0.01)


def test_extraction_takes_the_peak_wherever_it_lies():
    """gm/ID peaking early and late in the sweep: the greatest is taken in both orders."""
    vds = KNOWN.phi_t / 2
    for vt0 in (-0.3, 0.3):
        shifted = device.Parameters(n=KNOWN.n, specific_a=KNOWN.specific_a, vt0_v=vt0)
        assert device.extract(synthetic(shifted, vds), vds).vt0_v == pytest.approx(vt0, abs=0.5e-3)


def test_a_sweep_short_of_weak_inversion_fails():
    vds = KNOWN.phi_t / 2
    sweep = synthetic(KNOWN, vds)
    sweep["gm"][0] *= 10
    with pytest.raises(device.DeviceError, match="weak inversion"):
        device.extract(sweep, vds)


def test_a_sweep_short_of_vt0_fails():
    vds = KNOWN.phi_t / 2
    sweep = synthetic(device.Parameters(n=1.25, specific_a=2e-6, vt0_v=0.9), vds)
    with pytest.raises(device.DeviceError, match="VT0"):
        device.extract(sweep, vds)


# BROKEN SWEEPS

def test_missing_sweep_fails(tmp_path):
    with pytest.raises(device.DeviceError, match="no sweep"):
        device.read_sweep(tmp_path / "small.raw", DEVICE)


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "small.raw").write_bytes(b"Title: x\n\x00\x17 not a raw file \xff" * 20)
    with pytest.raises(device.DeviceError):
        device.read_sweep(tmp_path / "small.raw", DEVICE)


def test_sweep_with_a_failed_point_fails(tmp_path):
    path = ascii_raw(tmp_path / "small.raw", synthetic(KNOWN, 0.013), replace=(100, "nan"))
    with pytest.raises(device.DeviceError, match="not a number"):
        device.read_sweep(path, DEVICE)


def test_sweep_cut_short_fails(tmp_path):
    short = {key: values[:-20] for key, values in synthetic(KNOWN, 0.013).items()}
    with pytest.raises(device.DeviceError, match="points"):
        device.read_sweep(ascii_raw(tmp_path / "small.raw", short), DEVICE)


def test_sweep_with_a_negative_current_fails(tmp_path):
    path = ascii_raw(tmp_path / "small.raw", synthetic(KNOWN, 0.013), replace=(0, "1e-12"))
    with pytest.raises(device.DeviceError, match="not positive"):
        device.read_sweep(path, DEVICE)


def test_sweep_without_a_trace_fails(tmp_path):
    sweep = synthetic(KNOWN, 0.013)
    path = ascii_raw(tmp_path / "small.raw", sweep)
    path.write_text(path.read_text().replace("[gmbs]", "[gmbx]"))
    with pytest.raises(device.DeviceError, match="no trace"):
        device.read_sweep(path, DEVICE)


def test_no_ngspice_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(models, "run_deck", lambda *args, **kwargs: "")
    with pytest.raises(device.DeviceError, match="no sweep"):
        device.characterise(DEVICE, 40, 0.65, "tt", 0.1, tmp_path)


def test_corner_the_kit_lacks_fails(tmp_path):
    with pytest.raises(models.ModelError):
        device.characterise(DEVICE, 40, 0.65, "nokit", 0.1, tmp_path)


# THE KIT'S NATIVE DEVICE

@pytest.fixture(scope="module")
def finger(tmp_path_factory):
    need("ngspice")
    return device.characterise(DEVICE, 40.0, 0.65, "tt", 0.1, tmp_path_factory.mktemp("device"))


def test_n_agrees_with_the_log_fit(finger):
    assert 1.0 < finger["n"] < 1.6
    assert finger["n"] == pytest.approx(finger["n_fit"], rel=0.10)


def test_acm_against_the_simulated_operating_point(finger):
    """The ACM model at VGS = VDS = 100 mV against the kit's own figures, close enough to catch a factor of 2."""
    assert finger["acm_id_ua"] == pytest.approx(finger["id_ua"], rel=0.25)
    assert finger["acm_gms_ms"] / finger["acm_gmd_ms"] == pytest.approx(finger["gms_ms"] / finger["gds_ms"], rel=0.25)
    assert 0 < finger["cgd_ff"] < finger["cgg_ff"]


def test_admittances_at_the_same_bias_as_the_sweep(finger):
    assert finger["ac_gm_ms"] == pytest.approx(finger["gm_ms"], rel=0.01)
    assert finger["ac_gds_ms"] == pytest.approx(finger["gds_ms"], rel=0.01)


def test_gate_capacitance_against_the_operating_point(finger, tmp_path):
    """A second simulation: the intrinsic cgg of the operating point plus the overlap capacitances cgso and cgdo."""
    names = ("cgg", "cgso", "cgdo")
    body = "\n".join(["Vd d 0 0.1", "Vg g 0 0.1", f"Xfinger d g 0 0 {DEVICE} w=40 l=0.65", ".op", ".control", "run"]
                     + [f"print {device.probe(DEVICE)}[{name}]" for name in names] + [".endc"])
    text = models.run(body, "tt", 0.1, tmp_path)
    found = {name: float(re.search(rf"\[{name}\] = (\S+)", text)[1]) for name in names}
    assert finger["cgg_ff"] == pytest.approx((found["cgg"] + found["cgso"] + found["cgdo"]) * 1e15, rel=0.03)
    assert finger["cgg_ff"] > 1.3 * found["cgg"] * 1e15


def test_admittances_missing_or_swapped_fail(tmp_path):
    need("ngspice")
    with pytest.raises(device.DeviceError, match="no small-signal run"):
        device.read_admittances(tmp_path)
    device.characterise(DEVICE, 40.0, 0.65, "tt", 0.1, tmp_path)
    folder = next(tmp_path.iterdir())
    (folder / "gate.raw").rename(folder / "held.raw")
    (folder / "drain.raw").rename(folder / "gate.raw")
    (folder / "held.raw").rename(folder / "drain.raw")
    with pytest.raises(device.DeviceError, match="wrong sense"):
        device.read_admittances(folder)
    (folder / "small.raw").rename(folder / "gate.raw")
    with pytest.raises(device.DeviceError, match="points where the run has one"):
        device.read_admittances(folder)


def test_cache_is_reused_and_renewed(tmp_path, monkeypatch):
    need("ngspice")
    first = device.characterise(DEVICE, 40.0, 0.65, "tt", 0.1, tmp_path)

    def refuse(*args, **kwargs):
        raise AssertionError("ngspice ran although the cache holds the same deck")

    with monkeypatch.context() as patched:
        patched.setattr(models, "run_deck", refuse)
        assert device.characterise(DEVICE, 40.0, 0.65, "tt", 0.1, tmp_path) == first
    assert device.characterise(DEVICE, 40.0, 0.65, "tt", 0.09, tmp_path)["vdd_v"] == 0.09


# DRAIN-INDUCED LOWERING

LOWERED = device.Parameters(n=1.15, specific_a=6e-6, vt0_v=0.02, dibl=0.08)


def test_lowered_transconductances_against_differences():
    """gm, gms and gmd of the ACM model with the lowering against central differences of its own ID."""
    vg, vs, vd, step = 0.08, 0.0, 0.07, 1e-7
    drain, gms, gmd = LOWERED.currents(vg, vs, vd)

    def current(*bias):
        return LOWERED.currents(*bias)[0]

    gm = (current(vg + step, vs, vd) - current(vg - step, vs, vd)) / (2 * step)
    assert gm == pytest.approx((gms - gmd) / LOWERED.n, rel=1e-5)
    assert gmd == pytest.approx((current(vg, vs, vd + step) - current(vg, vs, vd - step)) / (2 * step), rel=1e-5)
    assert gms == pytest.approx(-(current(vg, vs + step, vd) - current(vg, vs - step, vd)) / (2 * step), rel=1e-5)


def test_lowering_raises_the_current_as_a_lower_vt0_would():
    plain = device.Parameters(n=1.15, specific_a=6e-6, vt0_v=0.02 - 0.08 * 0.07)
    assert LOWERED.currents(0.08, 0.0, 0.07)[0] == pytest.approx(plain.currents(0.08, 0.0, 0.07)[0], rel=1e-12)


# THE RING'S DC PATH

def path_sweep(parameters, vdd=0.1):
    """The gate-on-drain sweep that the ACM model itself gives."""
    voltage = np.arange(1, device.path_points(vdd) + 1) * device.PATH_STEP_V
    points = [parameters.currents(one, 0.0, one) for one in voltage]
    return {"v": voltage, "id": np.array([one[0] for one in points]),
            "gm": np.array([(one[1] - one[2]) / parameters.n for one in points]), "gds": np.array([one[2] for one in points])}


def test_path_fit_recovers_known_parameters():
    start = device.Parameters(n=LOWERED.n, specific_a=4e-6, vt0_v=0.0)
    found, errors = device.fit_path(start, path_sweep(LOWERED), 0.1)
    assert found.n == LOWERED.n
    assert found.specific_a == pytest.approx(LOWERED.specific_a, rel=1e-4)
    assert found.vt0_v == pytest.approx(LOWERED.vt0_v, abs=1e-5)
    assert found.dibl == pytest.approx(LOWERED.dibl, abs=1e-4)
    assert max(errors.values()) < 0.01


def write_path(path, sweep):
    names = ["v(v-sweep)", "i(vp)"] + [f"{device.probe(DEVICE, 'xpath')}[{name}]" for name in ("gm", "gds")]
    columns = [sweep["v"], -sweep["id"], sweep["gm"], sweep["gds"]]
    lines = ["Title: * synthetic", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(sweep['v'])}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for k in range(len(sweep["v"])):
        lines.append(f" {k}\t{columns[0][k]:.15e}")
        lines += [f"\t{column[k]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_path_sweep_read_back(tmp_path):
    sweep = path_sweep(LOWERED)
    found = device.read_path(write_path(tmp_path / "path.raw", sweep), DEVICE, 0.1)
    assert found["id"] == pytest.approx(sweep["id"], rel=1e-12)


def test_path_sweep_missing_short_or_negative_fails(tmp_path):
    with pytest.raises(device.DeviceError, match="no path sweep"):
        device.read_path(tmp_path / "path.raw", DEVICE, 0.1)
    short = {key: values[:-1] for key, values in path_sweep(LOWERED).items()}
    with pytest.raises(device.DeviceError, match="points"):
        device.read_path(write_path(tmp_path / "short.raw", short), DEVICE, 0.1)
    negative = path_sweep(LOWERED)
    negative["gds"][5] = -1e-6
    with pytest.raises(device.DeviceError, match="not positive"):
        device.read_path(write_path(tmp_path / "negative.raw", negative), DEVICE, 0.1)


def test_path_fit_against_the_kit_on_the_path(finger):
    """The fitted model within 8% of the kit's ID, gm and gds along the path at tt, where the gm/ID method's
    parameters read ID about 15% low."""
    assert max(finger["path_error_pct"].values()) < 8
    assert finger["acm_id_ua"] == pytest.approx(finger["id_ua"], rel=0.03)
