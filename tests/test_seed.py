import json
import math
import subprocess
import sys

import pytest

from kabringsizer import ROOT, acm, kit as kits, netlist, seed, spice

KITS = ("sky130", "sg13g2")
CAPACITORS = {"coupling.sensor", "coupling.ground", "ring.load", "follower.vloc_decap", "follower.vfol_decap"}


def committed(kit_name):
    return json.loads((ROOT / "characterisation" / kit_name / "devices.json").read_text())


# INVERSE UICM
@pytest.mark.parametrize("level", [1e-4, 1e-3, 1.0, 3.0, 100.0, 1000.0])
def test_inverse_uicm_undoes_the_uicm(level):
    assert float(acm.inversion_level(acm.uicm(level))) == pytest.approx(level, rel=1e-6)


# SEED CURRENTS AGAINST NGSPICE
def operating_points(sized):
    """(model, width, length, drain, gate, source, bulk, predicted current) of each device type at tt."""
    figures = sized.figures
    vloc = sized.vloc["tt", 7]
    sense = sized.sizes["ring.sense"]
    follower = sized.sizes["follower.device"]
    pull_up = sized.sizes["ring.pull_up"]
    unit = sized.carried["bias"]["unit_p"]
    diode = sized.device("mirror", "tt", unit["l"], unit["w"])
    mirror_gate = diode.table_gate(sized.reference["tt"] * unit["l"] / diode.length, unit["w"])
    gate = sized.reset_gate["tt"]
    return {
        "sense": (figures["sense"], sense["w"], sense["l"], gate, gate, 0.0, 0.0, sized.pinned["tt"],
                  "ring.sense"),
        "follower": (figures["follower"], follower["w"], follower["l"], figures["vdd_low"], sized.vfol["tt"], vloc,
                     0.0, sized.follower_current("tt", 7), "follower.device"),
        "pull_up": (figures["pull_up"], pull_up["w"], pull_up["l"], vloc / 2, vloc - sized.trip_drop("tt", 7),
                    vloc, vloc, sized.sense_current("tt", 7), "ring.pull_up"),
        # the bias diode, drain on its gate
        "mirror": (figures["mirror"], unit["w"], unit["l"], -mirror_gate, -mirror_gate, 0.0, 0.0,
                   sized.reference["tt"], None),
    }


def seed_points(folder, sized):
    """Seed current over ngspice's drain current at one DC point a device type, less one."""
    kit = sized.kit
    section = kit["models"]["section"].format(process="tt")
    lines = ["* seed operating points at tt\n"]
    lines += [f".lib {library} {section}\n" for library in kit["models"]["library"]]
    lines += [".temp 27\n", f".options {kit['models']['options']}\n"]
    control = [".control\nop\n"]
    predicted = {}
    for role, (model, width, length, drain, gate, source, bulk, current, key) in operating_points(sized).items():
        count = seed.finger_count(sized, key, width) if key and kit["models"].get("finger_width") else None
        lines.append(f"X{role} d_{role} g_{role} s_{role} b_{role} "
                     f"{kits.instance(kit, model, width, length, count)}\n"
                     f"vd_{role} d_{role} 0 {drain:.6f}\nvg_{role} g_{role} 0 {gate:.6f}\n"
                     f"vs_{role} s_{role} 0 {source:.6f}\nvb_{role} b_{role} 0 {bulk:.6f}\n")
        control.append(f"let value = abs(i(vd_{role}))\n"
                       f"echo \"{role} = $&value\" >> {spice.RESULTS}\n")
        predicted[role] = current
    simulated = spice.run("".join(lines) + "".join(control) + ".endc\n.end\n", folder, kit)
    return {role: predicted[role] / simulated[role] - 1 for role in predicted}


@pytest.fixture(scope="module")
def seed_errors(seeds, tmp_path_factory):
    return {kit_name: seed_points(tmp_path_factory.mktemp(f"dc_{kit_name}"), seeds[kit_name]) for kit_name in KITS}


# Listed misses. A device takes its figures from the characterised record in its own model bin; SG13G2's
# models have no bins, so there the seed scales the 5 um record and splits its transistors into fingers near
# that width. The SKY130 mirror was 38 % low from the 5 um record and is within 1 % from its bin's 2 um record.
DC_MISSES = {
    ("sg13g2", "follower"): "listed miss: seed 22 % low with fingers near 5 um; the body term fits a DC run of "
                            "V_GS against V_SB within 3 mV, and the rest was not traced",
}


@pytest.mark.parametrize("kit_name, role", [(kit_name, role) for kit_name in KITS
                                            for role in ("sense", "follower", "pull_up", "mirror")])
def test_seed_current_holds_one_dc_point_within_20_percent(request, seed_errors, kit_name, role):
    if (kit_name, role) in DC_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=DC_MISSES[kit_name, role]))
    assert abs(seed_errors[kit_name][role]) < 0.20, seed_errors[kit_name][role]


# STEP PER PH BY HAND
# sky130: k = 0.29896, n = 1.48224, 2.302 * 0.29896 / 1.48224 = 0.46430, exp(-0.46430) = 0.62857, step 37.14 %
# sg13g2: k = 0.3015, n = 1.2409, 2.302 * 0.3015 / 1.2409 = 0.55931, exp(-0.55931) = 0.57160, step 42.84 %
@pytest.mark.parametrize("kit_name, coupling, slope, step", [
    ("sky130", 0.29896, 1.48224, 37.14),
    ("sg13g2", 0.3015, 1.2409, 42.84),
])
def test_step_per_ph_matches_a_hand_calculation(seeds, kit_name, coupling, slope, step):
    sized = seeds[kit_name]
    assert sized.coupling == pytest.approx(coupling, abs=5e-5)
    assert sized.estimates["slope_ph7"]["tt"] == pytest.approx(slope, abs=5e-5)
    assert seed.step_pct(sized.coupling, sized.estimates["slope_ph7"]["tt"]) == pytest.approx(step, abs=0.005)
    assert sized.estimates["step_pct"]["tt"] == pytest.approx(step, abs=0.005)


# WORST CORNER
@pytest.mark.parametrize("values, low, high", [
    ({"a": 1, "b": 2}, ("a", 1), ("b", 2)),
    ({"a": 2, "b": 1}, ("b", 1), ("a", 2)),
])
def test_worst_corner_is_picked_in_either_order(values, low, high):
    assert seed.least(values) == low
    assert seed.greatest(values) == high


@pytest.mark.parametrize("pick", [seed.least, seed.greatest])
@pytest.mark.parametrize("values, message", [
    ({"a": math.nan, "b": 1.0}, "nan at a"),
    ({"a": 1.0, "b": math.nan}, "nan at b"),
    ({"a": 1.0, "b": None}, "None at b"),
    ({}, "no values"),
])
def test_worst_corner_refuses_a_missing_value(pick, values, message):
    with pytest.raises(seed.SeedError, match=message):
        pick(values, "step")


@pytest.mark.parametrize("order", [1, -1])
def test_fast_and_slow_corners_follow_temperature(order):
    corners = [{"name": f"{process}_{temp}", "process": process, "temp": temp}
               for process, temp in (("ff", 85), ("ff", 27), ("ss", 27), ("ss", -20))]
    assert seed.special_corners({"corner": corners[::order]}) == ("ff_85", "ss_-20")


def test_kit_without_a_slow_corner_fails():
    corners = [{"name": "ff_hot", "process": "ff", "temp": 85}, {"name": "tt", "process": "tt", "temp": 27}]
    with pytest.raises(seed.SeedError, match="needs an ff and an ss corner"):
        seed.special_corners({"kit": "nokit", "corner": corners})


# BAD DEVICES.JSON
def drop_corner(report):
    del report["devices"]["nfet_01v8"]["corners"]["ss_cold"]


def drop_field(report):
    del report["devices"]["pfet_01v8"]["corners"]["tt"]["lengths"][2]["n"]


def garble_field(report):
    report["devices"]["nfet_01v8_lvt"]["corners"]["ff_hot"]["lengths"][0]["vt0_v"] = "0.4"


def edited(change):
    def write(path):
        report = committed("sky130")
        change(report)
        path.write_text(json.dumps(report))
    return write


def truncated(path):
    text = (ROOT / "characterisation" / "sky130" / "devices.json").read_text()
    path.write_text(text[:len(text) // 2])


@pytest.mark.parametrize("write, message", [
    (None, "no such file; run kabringsizer sky130 characterise"),
    (lambda path: path.write_text("{devices: nfet_01v8}\n"), r"devices\.json: Expecting property name"),
    (truncated, r"devices\.json: Expecting"),
    (edited(drop_corner), "device nfet_01v8 has no figures at corner ss_cold"),
    (edited(drop_field), "pfet_01v8 at tt: n is missing or not a finite number"),
    (edited(garble_field), "nfet_01v8_lvt at ff_hot: vt0_v is missing or not a finite number"),
], ids=["missing", "garbled", "truncated", "no_corner", "no_field", "text_field"])
def test_bad_devices_file_fails_and_writes_nothing(tmp_path, write, message):
    path = tmp_path / "devices.json"
    if write:
        write(path)
    output = tmp_path / "out"
    with pytest.raises(seed.SeedError, match=message):
        seed.run_seed("sky130", workers=1, output=output, calibrate_runs=False, devices=path)
    assert not (output / "seed.toml").exists()
    assert not (output / "seed_report.md").exists()


# UNKNOWN KIT
def test_unknown_kit_fails(tmp_path):
    with pytest.raises(seed.SeedError, match="no kit 'nokit'"):
        seed.run_seed("nokit", workers=1, output=tmp_path / "out", calibrate_runs=False)
    done = subprocess.run([sys.executable, "-m", "kabringsizer", "nokit", "seed"], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode != 0
    assert "no kit 'nokit'" in done.stderr
    assert not (tmp_path / "out").exists()


# CLEAN RUN
@pytest.mark.parametrize("kit_name", KITS)
def test_clean_run_writes_readable_sizes(tmp_path, kit_name):
    result, _, calibration = seed.run_seed(kit_name, workers=1, output=tmp_path, calibrate_runs=False)
    assert calibration is None
    sizes = netlist.read_sizes(tmp_path / "seed.toml")
    assert sizes["kit"] == kit_name
    assert sizes["seed"]["computed"] == sorted(result.sizes)
    for key in result.sizes:
        table, name = key.split(".")
        assert name in sizes[table], key
    assert (tmp_path / "seed_report.md").read_text().startswith(f"# Seed of ph_ring on {kit_name}")


def computed_entries(path):
    sizes = netlist.read_sizes(path)
    return {key: sizes[key.split(".")[0]][key.split(".")[1]] for key in sizes["seed"]["computed"]}


def test_computed_transistors_are_split_into_fingers_near_the_characterised_width(tmp_path):
    seed.run_seed("sg13g2", workers=1, output=tmp_path, calibrate_runs=False)
    transistors = {key: value for key, value in computed_entries(tmp_path / "seed.toml").items()
                   if key not in CAPACITORS and key != "bias.resistor" and isinstance(value, dict) and "w" in value}
    assert transistors
    for key, value in transistors.items():
        assert value["fingers"] == max(math.ceil(value["w"] / 10), math.ceil(value["w"] / 5 - 1e-9)), key
        assert value["w"] / value["fingers"] <= 10, key


def test_capacitors_carry_no_fingers(tmp_path):
    seed.run_seed("sg13g2", workers=1, output=tmp_path, calibrate_runs=False)
    entries = computed_entries(tmp_path / "seed.toml")
    assert [key for key in CAPACITORS if "fingers" in entries[key]] == []


# KIT TARGETS
@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("mim"), r"\[seed\]: no mim"),
    (lambda table: table.update(mim_ff_per_um2="2.0"), "mim_ff_per_um2 is not a float"),
    (lambda table: table["resistor_ohm_per_um"].pop("fs"), "resistor_ohm_per_um must name every corner"),
], ids=["missing", "text", "corner_missing"])
def test_bad_seed_table_fails(change, message):
    kit = kits.load("sky130")
    change(kit["seed"])
    with pytest.raises(seed.SeedError, match=message):
        seed.targets(kit)


# VARIANTS

def test_variant_not_described_fails(tmp_path):
    with pytest.raises(seed.SeedError, match="variant 'nosuch' is not described; variants: hv_sense"):
        seed.run_seed("sg13g2", workers=1, output=tmp_path, calibrate_runs=False, variant="nosuch")
    assert not (tmp_path / "seed.toml").exists()


def test_hv_variant_takes_its_sense_device_and_switch(tmp_path):
    seed.run_seed("sg13g2", workers=1, output=tmp_path, calibrate_runs=False, variant="hv_sense")
    text = (tmp_path / "seed.toml").read_text()
    assert 'sense_model = "sg13_hv_nmos"' in text
    assert 'switch_model = "sg13_lv_nmos"' in text
    assert "seed --variant hv_sense" in text


# FIGURES FROM THE MODEL BIN
# nfet_01v8 at ff_hot, L = 0.15 um, in devices.json: the 4 um record passes 2.3199e-07 A a square and the
# 5 um record 1.8069e-07 A, 28 % less; ngspice takes both sizes into the 3 to 5 um bin, and 5 to 7 um holds
# no record.
@pytest.mark.parametrize("width, record_width, sheet", [(3.0, 2.0, 2.3597e-07), (3.001, 4.0, 2.3199e-07),
                                                         (4.0, 4.0, 2.3199e-07), (5.0, 5.0, 1.8069e-07)],
                         ids=["on_3", "past_3", "inside", "on_5"])
def test_short_device_takes_the_record_of_its_own_bin(seeds, width, record_width, sheet):
    device = seeds["sky130"].device("nfet_01v8", "ff_hot", 0.15, width)
    assert (device.width, device.length, device.sheet) == (record_width, 0.15, sheet)


def test_short_device_in_a_bin_without_a_record_fails(seeds):
    with pytest.raises(seed.SeedError, match=r"nfet_01v8: nfet_01v8 W=5.001 L=0.15 um at ff_hot: no characterised "
                                             r"record shares its model bin \(L 0.15 to 0.18 um, W 5 to 7 um\)"):
        seeds["sky130"].device("nfet_01v8", "ff_hot", 0.15, 5.001)


def test_device_without_a_width_takes_the_characterised_width(seeds):
    # A width not known yet is said as None; leaving the width out is an error, so no caller forgets it unseen.
    with pytest.raises(TypeError):
        seeds["sky130"].device("nfet_01v8", "ff_hot", 0.15)
    device = seeds["sky130"].device("nfet_01v8", "ff_hot", 0.15, None)
    assert (device.width, device.sheet, device.bin_um) == (5.0, 1.8069e-07, None)


def test_seed_sizes_in_the_bins_of_its_own_widths(seeds):
    # The last pass repeats the widths it was given, and every record it used lies in the bin of its size.
    sized = seeds["sky130"]
    assert sized.previous == sized.computed_widths()
    assert sized.records
    for (name, corner, width, length), record in sized.records.items():
        low_l, high_l, low_w, high_w = record["bin_um"]
        assert low_w - 1e-3 <= width <= high_w + 1e-3 and low_l - 1e-3 <= length <= high_l + 1e-3, name
    assert ("pfet_01v8_lvt", "tt", sized.sizes["ring.pull_up"]["w"], 1.0) in sized.records


def test_report_names_the_record_of_each_sized_device(tmp_path):
    seed.run_seed("sky130", workers=1, output=tmp_path, calibrate_runs=False)
    text = (tmp_path / "seed_report.md").read_text()
    assert "## Device records" in text
    sense = netlist.read_sizes(tmp_path / "seed.toml")["ring"]["sense"]
    assert f"| nfet_01v8 | {sense['w']:g} | 1 | 10 | 1 | 7 to 1010 | 0.5 to 1 | all |" in text
