import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from kabringsizer import ROOT, acm, bins, characterise as step, kit as kits, netlist, spice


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


def test_sweep_that_steps_back_names_device_width_length_and_corner():
    pair = fixture_sweeps()
    gate, current = pair["lin"]
    pair["lin"] = (gate, current * (1.0 - 0.0135 * (gate < 0.1)))
    kit = kits.load("sg13g2")
    corner = next(corner for corner in kit["corner"] if corner["name"] == "tt")
    with pytest.raises(step.CharacterisationError, match=r"^sg13_lv_nmos W=5 L=1 at tt: the current steps back: "
                                                         r"it jumps by \+1.36 % .* from 0.095 to 0.100 V"):
        step.figures(POINT[0], pair, kit, corner)


def test_garbled_results_fail():
    text = FIXTURE.read_text().replace("p0.lin.id.100 = ", "p0.lin.id.100 : ")
    with pytest.raises(spice.SpiceError, match="unparsed line"):
        fixture_sweeps(text)


# COMMITTED CHARACTERISATION
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_device_type_width_and_corner_is_characterised(kit_name):
    kit = kits.load(kit_name)
    report = committed(kit_name)
    assert report["generated_by"] == f"kabringsizer {kit_name} characterise"
    assert "uncommitted" not in report["run"]
    assert list(report["devices"]) == [device["name"] for device in kit["device"]]
    for device in kit["device"]:
        entry = report["devices"][device["name"]]
        assert [holder["w_um"] for holder in [entry, *entry["widths"]]] == [device["width"], *device["widths"]]
        for holder in [entry, *entry["widths"]]:
            assert list(holder["corners"]) == [corner["name"] for corner in kit["corner"]]
            for name, corner in holder["corners"].items():
                assert corner["options"] == kits.options(kit, device["name"], name)
                assert [record["l_um"] for record in corner["lengths"]] == device["lengths"]
                for record in corner["lengths"]:
                    levels = [row[0] for row in record["saturation"]]
                    assert levels == list(acm.LEVELS[acm.LEVELS.index(levels[0]):])


@pytest.mark.parametrize("kit_name, device", [("sg13g2", "sg13_lv_nmos"), ("sky130", "pfet_01v8")])
def test_one_corner_one_device_run_repeats_the_committed_figures(tmp_path, kit_name, device):
    report = step.characterise(kit_name, tmp_path / "out", 1, ["tt"], [device], tmp_path / "runs", plot=False)
    assert report["generated_by"] == f"kabringsizer {kit_name} characterise --corner tt --device {device}"
    fresh, stored = report["devices"][device], committed(kit_name)["devices"][device]
    assert len(fresh["widths"]) == len(stored["widths"])
    for new, old in zip([fresh, *fresh["widths"]], [stored, *stored["widths"]]):
        assert new["w_um"] == old["w_um"]
        assert new["corners"]["tt"] == old["corners"]["tt"]
    assert (tmp_path / "out" / "devices.json").is_file()


def test_each_point_sets_the_options_of_its_device_and_corner():
    kit = kits.load("sg13g2")
    corner = next(corner for corner in kit["corner"] if corner["name"] == "ss_cold")
    chosen = step.points(kit["device"])
    text = step.deck(kit, corner, kit["device"], chosen)
    found = re.findall(r"^\* (\S+), W = .*\nalterparam .*\nreset\noption (.*)$", text, re.MULTILINE)
    assert len(found) == len(chosen)
    assert all(options == kits.options(kit, name, "ss_cold") for name, options in found)
    assert len({options for _, options in found}) == len(kit["device"])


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
            for holder in [device, *device["widths"]]:
                for corner in holder["corners"].values():
                    for entry in corner["lengths"]:
                        assert entry["isq_a"] == pytest.approx(entry["is_a"] * entry["l_um"] / holder["w_um"], rel=1e-3)


# MODEL BINS
SHOW_SIZES = [("nfet_01v8", 4.999, 0.15), ("nfet_01v8", 5.0, 0.15), ("nfet_01v8", 5.0009, 0.15),
              ("nfet_01v8", 5.001, 0.15), ("nfet_01v8", 5.0, 0.18), ("nfet_01v8", 3.0, 0.15),
              ("nfet_01v8", 0.42, 8.0), ("nfet_01v8_lvt", 2.0, 0.15), ("pfet_01v8", 2.0, 0.15),
              ("pfet_01v8_lvt", 1.0, 0.35), ("pfet_01v8_lvt", 0.42, 0.35)]


def test_bin_of_takes_the_card_that_ngspice_takes(tmp_path):
    kit = kits.load("sky130")
    lines = ["* model cards at bin edges\n"]
    lines += [f".lib {library} tt\n" for library in kit["models"]["library"]]
    for number, (device, width, length) in enumerate(SHOW_SIZES):
        lines.append(f"Xs{number} 0 0 0 0 {kits.instance(kit, device, width, length)}\n")
    lines.append(".control\nop\nshow all : model\n.endc\n.end\n")
    folder = spice.prepare(tmp_path / "show", kit)
    (folder / "deck.sp").write_text("".join(lines))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    taken = dict(re.findall(r"\bxs(\d+):(\S+)", done.stdout))
    assert len(taken) == len(SHOW_SIZES), done.stdout[-2000:]
    for number, (device, width, length) in enumerate(SHOW_SIZES):
        found = bins.bin_of(bins.model_bins(kit, device, "tt"), width, length)
        assert found.card == taken[str(number)], (device, width, length)


def synthetic_report():
    """Records of nfet_01v8 at ff_hot, W = 5 um with two further widths, each at L = 0.15 and 1 um."""
    def holder(width):
        return {"w_um": width, "fingers": 1, "corners": {"ff_hot": {"vds_lin_v": 0.05, "lengths": [
            {"l_um": 0.15, "vt0_v": width}, {"l_um": 1.0, "vt0_v": width + 100}]}}}
    main = holder(5.0)
    return {"devices": {"nfet_01v8": dict(main, polarity="n", widths=[holder(2.0), holder(10.0)])}}


@pytest.mark.parametrize("width, expected", [(3.0, 2.0), (3.001, 5.0), (5.0, 5.0), (7.0, None), (7.001, 10.0)],
                         ids=["on_3", "past_3", "on_5", "on_7", "past_7"])
def test_record_at_a_bin_edge_of_a_short_device(width, expected):
    # A size on an edge goes to the narrower bin, as ngspice takes it; 5 to 7 um holds no record here.
    kit = kits.load("sky130")
    if expected is None:
        with pytest.raises(bins.BinError, match=r"W=7 L=0.15 um at ff_hot: no characterised record shares its "
                                                r"model bin \(L 0.15 to 0.18 um, W 5 to 7 um\)"):
            bins.record(kit, synthetic_report(), "nfet_01v8", "ff_hot", width, 0.15)
    else:
        found = bins.record(kit, synthetic_report(), "nfet_01v8", "ff_hot", width, 0.15)
        assert (found["w_um"], found["l_um"], found["vt0_v"]) == (expected, 0.15, expected)


def test_record_is_the_nearest_of_a_bin_without_edges():
    kit = kits.load("sg13g2")
    report = committed("sg13g2")
    found = bins.record(kit, report, "sg13_lv_nmos", "tt", 2.0, 0.7)
    assert (found["w_um"], found["l_um"]) == (5.0, 0.5)
    assert found["bin_um"][1] == math.inf


@pytest.mark.parametrize("device, corner, width, length, message", [
    ("nfet_01v8", "ff_hot", 0.3, 0.15, "lies in no model bin of sky130"),
    ("nfet_01v8", "ff_hot", 2.0, 0.5, r"L 0.25 to 0.5 um, W 1 to 3 um"),
    ("nodevice", "ff_hot", 2.0, 0.15, "nodevice is not characterised"),
    ("nfet_01v8", "tt", 2.0, 0.15, "not characterised at tt"),
], ids=["no_bin", "no_record", "no_device", "no_corner"])
def test_record_that_cannot_be_found_fails(device, corner, width, length, message):
    with pytest.raises(bins.BinError, match=message):
        bins.record(kits.load("sky130"), synthetic_report(), device, corner, width, length)


def test_missing_model_file_fails(tmp_path):
    kit = kits.load("sky130")
    kit["models"]["library"] = [str(tmp_path / "none.lib.spice")]
    with pytest.raises(bins.BinError, match="none.lib.spice not found"):
        bins.model_bins(kit, "nfet_01v8", "tt")


def test_missing_section_fails(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.endl tt\n")
    kit = kits.load("sky130")
    kit["models"]["library"] = [str(library)]
    kit["models"]["section"] = "nosection"
    with pytest.raises(bins.BinError, match="no section nosection"):
        bins.model_bins(kit, "nfet_01v8", "tt")


def test_model_without_a_subcircuit_or_card_fails(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.model other nmos level=54\n.endl tt\n")
    kit = kits.load("sky130")
    kit["models"]["library"] = [str(library)]
    with pytest.raises(bins.BinError, match="no subcircuit or model sky130_fd_pr__nfet_01v8"):
        bins.model_bins(kit, "nfet_01v8", "tt")


@pytest.mark.parametrize("sizes", ["design/sky130/sizes.toml", "design/sky130/seed.toml"])
def test_every_transistor_of_the_block_has_a_record_in_its_bin(sizes):
    kit = kits.load("sky130")
    report = committed("sky130")
    text = netlist.render(netlist.read_sizes(ROOT / sizes), sizes)
    found = [device for device in netlist.devices(text) if device["kind"] == "fet"]
    assert len(found) > 20
    for device in found:
        width, length = (netlist.size_um(device["parameters"][key], key) for key in ("w", "l"))
        for corner in kit["corner"]:
            bins.record(kit, report, device["model"], corner["name"], width, length)


def test_garbled_include_fails(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text('.lib tt\n.include "other.spice\n.endl tt\n')
    kit = kits.load("sky130")
    kit["models"]["library"] = [str(library)]
    with pytest.raises(bins.BinError, match="unparsed line"):
        bins.model_bins(kit, "nfet_01v8", "tt")
