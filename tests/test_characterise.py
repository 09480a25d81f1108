import json
from pathlib import Path

import pytest

from kabringsizer import ROOT, acm, characterise as step, kit as kits, spice


FIXTURE = Path(__file__).parent / "fixtures" / "characterise" / "sg13_lv_nmos_tt_l1.txt"
POINT = [{"index": 0, "device": "sg13_lv_nmos", "polarity": "n", "width": 5.0, "length_um": 1.0}]


def committed(kit_name):
    return json.loads((ROOT / "characterisation" / kit_name / "devices.json").read_text())


def fixture_sweeps(text=None):
    text = FIXTURE.read_text() if text is None else text
    return step.sweeps(spice.parse(text, "fixture"), POINT, kits.load("sg13g2"), "fixture")[0]


# ONE POINT BY HAND
def test_extraction_matches_a_hand_calculation():
    # From the fixture's rows (sg13_lv_nmos, W/L = 5/1 um, tt, VDS = 12.93 mV):
    # peak at 0.06 V: ln(2.92524e-9 / 2.14128e-9) / 0.010 V = 31.197 /V, so n = 1 / (0.025865 * 31.197) = 1.2393.
    # 0.531 of the peak is 16.566 /V. At 0.270 V, ln(8.57761e-7 / 7.22553e-7) / 0.010 = 17.153 /V, and at 0.275 V,
    # ln(9.30169e-7 / 7.88529e-7) / 0.010 = 16.520 /V, so VT0 = 0.270 + 0.005 * 0.587 / 0.633 = 0.27464 V.
    # I_D there is 7.88529e-7 * exp(0.9274 * ln(8.57761 / 7.88529)) = 8.5254e-7 A, and I_S = 8.5254e-7 / 0.8805.
    pair = fixture_sweeps()
    thermal = acm.thermal_voltage(27)
    found = acm.extract(*pair["lin"], 0.0129325, thermal)
    assert found["slope"] == pytest.approx(1.2393, rel=1e-3)
    assert found["vt0"] == pytest.approx(0.27464, abs=2e-4)
    assert found["specific"] == pytest.approx(8.5254e-7 / 0.8805, rel=2e-3)


def test_fixture_gives_the_committed_figures():
    pair = fixture_sweeps()
    kit = kits.load("sg13g2")
    corner = next(corner for corner in kit["corner"] if corner["name"] == "tt")
    figures = step.figures(POINT[0], pair, kit, corner)
    stored = next(entry for entry in committed("sg13g2")["devices"]["sg13_lv_nmos"]["corners"]["tt"]["lengths"]
                  if entry["l_um"] == 1.0)
    assert figures == stored


# BAD RESULTS
def test_truncated_results_fail():
    lines = FIXTURE.read_text().splitlines()
    with pytest.raises(step.CharacterisationError, match="missing value p0.sat.id.360"):
        fixture_sweeps("\n".join(lines[:-1]) + "\n")


def test_short_sweep_fails():
    text = FIXTURE.read_text().replace("p0.lin.count = 361", "p0.lin.count = 360")
    with pytest.raises(step.CharacterisationError, match="360 points, not 361"):
        fixture_sweeps(text)


def test_sweep_without_count_fails():
    text = "\n".join(line for line in FIXTURE.read_text().splitlines() if not line.startswith("p0.sat.count"))
    with pytest.raises(step.CharacterisationError, match="no p0.sat.count"):
        fixture_sweeps(text)


def test_garbled_results_fail():
    text = FIXTURE.read_text().replace("p0.lin.id.100 = ", "p0.lin.id.100 : ")
    with pytest.raises(spice.SpiceError, match="unparsed line"):
        fixture_sweeps(text)


# COMMITTED CHARACTERISATION
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_device_type_and_corner_is_characterised(kit_name):
    kit = kits.load(kit_name)
    report = committed(kit_name)
    assert report["generated_by"] == f"kabringsizer {kit_name} characterise"
    assert "uncommitted" not in report["run"]
    assert list(report["devices"]) == [device["name"] for device in kit["device"]]
    for device in kit["device"]:
        corners = report["devices"][device["name"]]["corners"]
        assert list(corners) == [corner["name"] for corner in kit["corner"]]
        for corner in corners.values():
            assert [entry["l_um"] for entry in corner["lengths"]] == device["lengths"]
            for entry in corner["lengths"]:
                levels = [row[0] for row in entry["saturation"]]
                assert levels == list(acm.LEVELS[acm.LEVELS.index(levels[0]):])


@pytest.mark.parametrize("kit_name, device", [("sg13g2", "sg13_lv_nmos"), ("sky130", "nfet_01v8")])
def test_one_corner_one_device_run_repeats_the_committed_figures(tmp_path, kit_name, device):
    report = step.characterise(kit_name, tmp_path / "out", 1, ["tt"], [device], tmp_path / "runs", plot=False)
    assert report["generated_by"] == f"kabringsizer {kit_name} characterise --corner tt --device {device}"
    assert report["devices"][device]["corners"]["tt"] == committed(kit_name)["devices"][device]["corners"]["tt"]
    assert (tmp_path / "out" / "devices.json").is_file()


# UICM AGAINST NGSPICE AT ONE POINT
def dc_points(tmp_path, kit_name, offset):
    """ngspice's drain current in saturation (VDS = vdd/2) at V_G = VT0 + offset, L = 1 um, tt, for every device
    type, against the UICM with the committed VT0, I_S, n and DIBL coefficient."""
    kit = kits.load(kit_name)
    report = committed(kit_name)
    drain = kit["vdd"] / 2
    thermal = acm.thermal_voltage(27)
    lines = [f"* one DC point a device type\n"]
    lines += [f".lib {library} {kit['models']['section'].format(process='tt')}\n" for library in kit["models"]["library"]]
    control = [".control\nop\n"]
    predicted = {}
    for name, device in report["devices"].items():
        corner = device["corners"]["tt"]
        entry = next(entry for entry in corner["lengths"] if entry["l_um"] == 1.0)
        sign = 1 if device["polarity"] == "n" else -1
        gate = entry["vt0_v"] + offset
        lines.append(f"X{name} d_{name} g_{name} 0 0 {kits.instance(kit, name, device['w_um'], 1.0)}\n"
                     f"vd_{name} d_{name} 0 {sign * drain}\nvg_{name} g_{name} 0 {sign * gate}\n")
        control.append(f"let value = {-sign} * i(vd_{name})\necho \"{name} = $&value\" >> results.txt\n")
        predicted[name] = float(acm.drain_current(gate, entry["vt0_v"], entry["is_a"], entry["n"], drain, thermal,
                                                  entry["sigma"], corner["vds_lin_v"]))
    simulated = spice.run("".join(lines) + "".join(control) + ".endc\n.end\n", tmp_path / "run", kit)
    return {name: predicted[name] / simulated[name] - 1 for name in predicted}


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_uicm_holds_one_dc_point_at_vt0_within_20_percent(tmp_path, kit_name):
    errors = dc_points(tmp_path, kit_name, 0.0)
    assert all(abs(error) < 0.20 for error in errors.values()), errors


# Listed misses: just below VT0 the gm/ID of the SKY130 pMOS models is lower than the UICM's with n from
# the peak, so their current falls more slowly there and 0.1 V under VT0 the UICM gives 26 to 37 % too
# little (doc/characterisation.md).
WEAK_MISSES = {"pfet_01v8", "pfet_01v8_lvt"}


@pytest.fixture(scope="module")
def weak_errors(tmp_path_factory):
    return {kit_name: dc_points(tmp_path_factory.mktemp(kit_name), kit_name, -0.1) for kit_name in ("sky130", "sg13g2")}


@pytest.mark.parametrize("kit_name, device", [
    (kit_name, device["name"]) for kit_name in ("sky130", "sg13g2") for device in kits.load(kit_name)["device"]
], ids=lambda value: value)
def test_uicm_holds_one_dc_point_in_weak_inversion_within_20_percent(request, weak_errors, kit_name, device):
    if device in WEAK_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason="listed miss: SKY130 pMOS gm/ID below VT0"))
    assert abs(weak_errors[kit_name][device]) < 0.20, weak_errors[kit_name][device]


# PLOTS AND SELECTION
def test_plot_is_drawn_for_each_device(tmp_path):
    from kabringsizer import plots
    report = committed("sg13g2")
    written = plots.draw(report, tmp_path)
    assert [path.name for path in written] == [f"{name}.png" for name in report["devices"]]
    assert all(path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" for path in written)


def test_unknown_device_fails():
    with pytest.raises(step.CharacterisationError, match="no device nodevice"):
        step.select(kits.load("sky130"), ["tt"], ["nodevice"])


def test_specific_current_per_square_follows_the_geometry():
    for kit_name in ("sky130", "sg13g2"):
        for device in committed(kit_name)["devices"].values():
            for corner in device["corners"].values():
                for entry in corner["lengths"]:
                    assert entry["isq_a"] == pytest.approx(entry["is_a"] * entry["l_um"] / device["w_um"], rel=1e-3)
