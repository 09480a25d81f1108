import json
import re
import tomllib

import pytest

from kabringsizer import ROOT, kit, netlist

SIZES = ROOT / "design/sg13g2/sizes.toml"
LIMIT = kit.load("sg13g2")["models"]["finger_width"]  # um a finger


# SIZES COPIES

def toml_value(value):
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def sizes_with(tmp_path, changes):
    """A copy of the committed sizes with some entries replaced, keyed by dotted name."""
    sizes = tomllib.loads(SIZES.read_text())
    for dotted, value in changes.items():
        *tables, key = dotted.split(".")
        table = sizes
        for name in tables:
            table = table[name]
        table[key] = value

    lines = [f"{key} = {toml_value(value)}" for key, value in sizes.items() if not isinstance(value, dict)]
    for name, table in sizes.items():
        if isinstance(table, dict):
            lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    path = tmp_path / "sizes.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def rendered_devices(path):
    return {device["name"]: device for device in netlist.devices(netlist.render(netlist.read_sizes(path), str(path)))}


def fet(name, width, count=None):
    parameters = {"w": f"{width}u", "l": "0.5u"}
    if count is not None:
        parameters["ng"] = count
    return {"name": name, "model": "sg13_lv_nmos", "kind": "fet",
            "nets": {"d": "d", "g": "g", "s": "vss", "b": "vss"}, "parameters": parameters}


# FINGER LIMIT

def test_committed_sizes_build(tmp_path):
    spice = netlist.build(SIZES, tmp_path / "out")
    assert spice.is_file()
    assert (tmp_path / "out/devices.tcl").is_file()


def test_copy_of_sizes_reads_back_unchanged(tmp_path):
    assert tomllib.loads(sizes_with(tmp_path, {}).read_text()) == tomllib.loads(SIZES.read_text())


# MP1 is the first instance drawn from ring.sense, ahead of the ring's MS devices.
@pytest.mark.parametrize("entry, size, named", [
    ("ring.sense", {"w": 10.01, "l": 0.5, "fingers": 1}, "MP1"),
    ("follower.level", {"w": 10.01, "l": 12.0, "fingers": 1}, "MFX"),
    ("follower.device", {"w": 170.1, "l": 2.0, "fingers": 17}, "MF"),
    ("reset.switch", {"w": 20.01, "l": 0.45, "fingers": 2}, "MR"),
], ids=["sense", "level", "follower", "switch"])
def test_finger_just_past_limit_is_refused(tmp_path, entry, size, named):
    path = sizes_with(tmp_path, {entry: size})
    with pytest.raises(netlist.NetlistError, match=rf"^X?{named}: .*\b10 um"):
        netlist.build(path, tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("entry, size", [
    ("ring.sense", {"w": 10.0, "l": 0.5, "fingers": 1}),
    ("ring.sense", {"w": 10.0, "l": 0.5}),
    ("follower.device", {"w": 170.0, "l": 2.0, "fingers": 17}),
], ids=["one_finger", "no_count", "seventeen"])
def test_finger_at_limit_passes(tmp_path, entry, size):
    netlist.build(sizes_with(tmp_path, {entry: size}), tmp_path / "out")


def test_device_without_count_gets_fewest_fingers(tmp_path):
    found = rendered_devices(sizes_with(tmp_path, {"bias.unit_n": {"w": 10.5, "l": 2.0}}))
    units = [device for name, device in found.items() if re.fullmatch(r"MB1|MB2_\d+|MBL\d+", name)]
    assert len(units) == 1 + 4 + 3
    for device in units:
        assert device["parameters"]["ng"] == "2", device["name"]
        assert device["parameters"]["w"] == "10.5u", device["name"]
    netlist.check_fingers(list(found.values()), LIMIT)


@pytest.mark.parametrize("count", ["0", "x", "-1", "1.5", ""])
def test_finger_count_must_be_positive_whole_number(count):
    with pytest.raises(netlist.NetlistError, match="MX.*positive whole number"):
        netlist.check_fingers([fet("MOK", 2.0, "1"), fet("MX", 2.0, count)], LIMIT)


def test_checker_skips_capacitors_and_resistors():
    cap = {"name": "CX", "model": "cap_cmim", "kind": "cap", "nets": {"top": "a", "bottom": "vss"},
           "parameters": {"w": "30.0u", "l": "30.0u"}}
    resistor = {"name": "RX", "model": "rhigh", "kind": "res", "nets": {"r0": "a", "r1": "b", "sub": "vss"},
                "parameters": {"w": "0.5u", "l": "23.57u"}}
    netlist.check_fingers([cap, resistor, fet("MOK", 10.0)], LIMIT)


# Finger width, not total width, decides: MWIDE is wider in total but narrower a finger.
@pytest.mark.parametrize("pair, named", [
    ((fet("MNARROW", 9.0, "1"), fet("MWIDE", 10.5, "1")), "MWIDE"),
    ((fet("MWIDE", 10.5, "1"), fet("MNARROW", 9.0, "1")), "MWIDE"),
    ((fet("MWIDE", 18.0, "2"), fet("MSINGLE", 11.0, "1")), "MSINGLE"),
    ((fet("MSINGLE", 11.0, "1"), fet("MWIDE", 18.0, "2")), "MSINGLE"),
], ids=["narrow_first", "wide_first", "split_first", "single_first"])
def test_checker_flags_wider_finger_in_either_order(pair, named):
    with pytest.raises(netlist.NetlistError, match=rf"^{named}: .* wider than 10 um"):
        netlist.check_fingers(list(pair), LIMIT)


# SENSE DEVICE VARIANTS

@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_hv_nmos"])
def test_sense_variant_reaches_every_sense_and_replica_device(tmp_path, model):
    path = sizes_with(tmp_path, {"ring.sense_model": model})
    sizes = netlist.read_sizes(path)
    found = rendered_devices(path)

    sense = [device for name, device in found.items() if re.fullmatch(r"MS\d+", name)]
    replica = [device for name, device in found.items() if re.fullmatch(r"MP\d+", name)]
    assert len(sense) == sizes["ring"]["stages"]
    assert len(replica) == sizes["reset"]["replica_units"]
    for device in sense + replica:
        assert device["model"] == model, device["name"]
    assert found["MR"]["model"] == "sg13_hv_nmos"
    netlist.build(path, tmp_path / "out")


# UNDESCRIBED KIT OR VARIANT

def test_unknown_kit_is_not_described(tmp_path):
    path = sizes_with(tmp_path, {"kit": "nokit"})
    with pytest.raises(netlist.NetlistError, match="'nokit' is not described"):
        netlist.render(netlist.read_sizes(path), str(path))
    with pytest.raises(netlist.NetlistError, match="not described"):
        netlist.build(path, tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("model", ["sg13_lv_pmos", "nosuch_nmos"])
def test_unknown_sense_model_is_not_described(tmp_path, model):
    path = sizes_with(tmp_path, {"ring.sense_model": model})
    with pytest.raises(netlist.NetlistError, match=rf"sense device {model} is not described"):
        netlist.build(path, tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("model", ["sg13_lv_pmos", "nosuch_nmos"])
def test_unknown_switch_model_is_not_described(tmp_path, model):
    path = sizes_with(tmp_path, {"reset.switch_model": model})
    with pytest.raises(netlist.NetlistError, match=rf"reset switch {model} is not described"):
        netlist.build(path, tmp_path / "out")


def test_unknown_resistor_is_not_described(tmp_path):
    resistor = dict(netlist.read_sizes(SIZES)["bias"]["resistor"], model="rsil")
    path = sizes_with(tmp_path, {"bias.resistor": resistor})
    with pytest.raises(netlist.NetlistError, match="bias resistor rsil is not described"):
        netlist.build(path, tmp_path / "out")


@pytest.mark.parametrize("model", ["sg13_hv_nmos", "sg13_lv_nmos"])
def test_switch_model_reaches_the_switch(tmp_path, model):
    path = sizes_with(tmp_path, {"reset.switch_model": model})
    found = rendered_devices(path)
    assert found["MR"]["model"] == model


# WELLS, KIT DEVICES, NO MULTIPLIER

def test_pmos_wells():
    # MFX, the level diode of the follower gate stack, sits in a well of its own on vx.
    for device in rendered_devices(SIZES).values():
        if "pmos" not in device["model"]:
            continue
        nets = device["nets"]
        if device["name"] == "MFX":
            assert nets["s"] == nets["b"] == "vx"
        elif device["model"] == "sg13_lv_pmos" and nets["s"] == "vloc":
            assert nets["b"] == "vloc", device["name"]
        else:
            assert nets["b"] == "vdd", device["name"]


def test_vloc_well_holds_pull_ups_and_hold():
    found = rendered_devices(SIZES)
    stages = netlist.read_sizes(SIZES)["ring"]["stages"]
    in_vloc = {name for name, device in found.items() if device["kind"] == "fet" and device["nets"]["b"] == "vloc"}
    assert in_vloc == {f"MU{stage}" for stage in range(1, stages + 1)} | {"MH"}


def test_capacitors_and_resistors():
    found = rendered_devices(SIZES).values()
    caps = [device for device in found if device["kind"] == "cap"]
    resistors = [device for device in found if device["kind"] == "res"]
    assert caps and all(device["model"] == "cap_cmim" for device in caps)
    resistor = netlist.read_sizes(SIZES)["bias"]["resistor"]
    assert len(resistors) == resistor["segments"]
    for device in resistors:
        assert device["model"] == resistor.get("model", "rhigh"), device["name"]
        assert device["nets"]["sub"] == "vss", device["name"]


def test_no_instance_carries_multiplier():
    text = netlist.render(netlist.read_sizes(SIZES), "test")
    instances = [line for line in text.split("\n") if line.startswith("X")]
    assert instances
    for line in instances:
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line
    for device in netlist.devices(text):
        assert "m" not in device["parameters"], device["name"]
