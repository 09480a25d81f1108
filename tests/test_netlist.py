import re
import subprocess
import sys

import pytest

from kabringsizer import ROOT, netlist

SIZES = ROOT / "design/sky130/sizes.toml"


def rendered():
    return netlist.render(netlist.read_sizes(SIZES), "test")


def test_every_stage_has_its_own_sense_device():
    found = {device["name"]: device for device in netlist.devices(rendered())}
    stages = netlist.read_sizes(SIZES)["ring"]["stages"]
    assert stages % 2 == 1
    for stage in range(1, stages + 1):
        sense = found[f"MS{stage}"]
        assert sense["nets"] == {"d": f"f{stage}", "g": "fg", "s": "vss", "b": "vss"}
        assert found[f"MD{stage}"]["nets"]["s"] == f"f{stage}"
        assert found[f"MU{stage}"]["nets"]["b"] == "vloc"


def test_ring_closes_from_last_stage_to_first():
    found = {device["name"]: device for device in netlist.devices(rendered())}
    stages = netlist.read_sizes(SIZES)["ring"]["stages"]
    assert found["MU1"]["nets"]["g"] == f"r{stages}"
    assert found["MD1"]["nets"]["g"] == f"r{stages}"


def test_no_multiplier_and_only_kit_devices():
    text = rendered()
    assert not re.search(r"(?im)^x\S*\s.*\bm\s*=", text)
    for line in text.split("\n"):
        if line.startswith("X"):
            assert "sky130_fd_pr__" in line


def test_vdd_wells_and_vloc_wells_apart():
    # A pfet whose source is on vloc sits in the vloc well, every other pfet in the vdd well.
    found = netlist.devices(rendered())
    for device in found:
        if device["model"].startswith("pfet"):
            assert device["nets"]["b"] == ("vloc" if device["nets"]["s"] == "vloc" else "vdd")
    in_vloc = {device["name"] for device in found if device["model"].startswith("pfet") and device["nets"]["b"] == "vloc"}
    stages = netlist.read_sizes(SIZES)["ring"]["stages"]
    assert in_vloc == {f"MU{stage}" for stage in range(1, stages + 1)} | {"MH"}


def test_hold_stops_the_ring_only_while_reset_is_high():
    found = {device["name"]: device for device in netlist.devices(rendered())}
    stages = netlist.read_sizes(SIZES)["ring"]["stages"]
    assert found["MH"]["nets"] == {"d": f"r{stages - 1}", "g": "rstb", "s": "vloc", "b": "vloc"}
    assert found["MHP"]["nets"]["g"] == found["MHN"]["nets"]["g"] == "reset"
    assert found["MHP"]["nets"]["d"] == found["MHN"]["nets"]["d"] == "rstb"


def test_no_mirror_drain_on_vbp_sees_the_supply_at_the_replica_or_the_bias():
    # The replica feed and the bias mirror reach vrst and vbn only through a cascode, and the
    # multiplier's MB2 units reach vbp only through one.
    found = netlist.devices(rendered())
    for device in found:
        nets = device["nets"]
        if device["kind"] == "fet" and nets["d"] in ("vrst", "vbn") and nets["g"] == "vbp":
            assert device["model"] == "pfet_01v8_lvt" and nets["s"] != "vdd", device["name"]
        if device["name"].startswith("MB2_"):
            assert nets["d"] == "vq"
    cascodes = [device for device in found if device["kind"] == "fet" and device["nets"]["d"] == "vbp"
                and device["nets"]["s"] == "vq"]
    assert [device["nets"]["g"] for device in cascodes] == ["vcn"]


def test_comparator_reads_the_last_two_ring_nodes():
    found = {device["name"]: device for device in netlist.devices(rendered())}
    stages = netlist.read_sizes(SIZES)["ring"]["stages"]
    assert found["MC1"]["nets"]["g"] == f"r{stages - 1}"
    assert found["MC2"]["nets"]["g"] == f"r{stages}"
    assert found["MC1"]["nets"]["s"] == found["MC2"]["nets"]["s"] == "ct"


@pytest.mark.parametrize("old, new, named", [
    ("stages = 5\n", "", "stages"),
    ('kit = "sky130"', 'kit = "nokit"', "nokit"),
], ids=["missing_size", "unknown_kit"])
def test_bad_sizes_fail_to_render(tmp_path, old, new, named):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace(old, new))
    with pytest.raises(netlist.NetlistError, match=named):
        netlist.render(netlist.read_sizes(path), str(path))


def test_garbled_sizes_fail(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace("stages = 5", "stages = = 5"))
    with pytest.raises(netlist.NetlistError):
        netlist.read_sizes(path)


def test_cli_refuses_unknown_kit_and_writes_nothing(tmp_path):
    before = sorted((ROOT / "build").rglob("*")) if (ROOT / "build").exists() else []
    done = subprocess.run([sys.executable, "-m", "kabringsizer", "nokit", "build"], capture_output=True, text=True,
                          cwd=ROOT)
    assert done.returncode == 2
    assert "nokit" in done.stderr
    after = sorted((ROOT / "build").rglob("*")) if (ROOT / "build").exists() else []
    assert before == after
