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
    for device in netlist.devices(rendered()):
        if device["model"].startswith("pfet"):
            assert device["nets"]["b"] == ("vloc" if device["nets"]["s"] == "vloc" else "vdd"), device["name"]


def test_hold_stops_the_ring_only_while_reset_is_high():
    found = {device["name"]: device for device in netlist.devices(rendered())}
    stages = netlist.read_sizes(SIZES)["ring"]["stages"]
    assert found["MH"]["model"] == "pfet_01v8_lvt"
    assert found["MH"]["nets"] == {"d": f"r{stages - 1}", "g": "rstb", "s": "vloc", "b": "vloc"}
    assert found["MHP"]["model"] == "pfet_01v8"
    assert found["MHP"]["nets"] == {"d": "rstb", "g": "reset", "s": "vdd", "b": "vdd"}
    assert found["MHN"]["model"] == "nfet_01v8"
    assert found["MHN"]["nets"] == {"d": "rstb", "g": "reset", "s": "vss", "b": "vss"}


def test_bias_and_replica_mirrors_are_cascoded():
    # Every mirror output on vbp that feeds vbn or vrst passes an lvt cascode gated by vbp, and
    # the MB2 units reach vbp only through a cascode on vcn, which one mirror unit and a diode set.
    found = {device["name"]: device for device in netlist.devices(rendered())}
    fets = [device for device in found.values() if device["kind"] == "fet"]
    for device in fets:
        nets = device["nets"]
        if nets["d"] in ("vrst", "vbn") and device["model"].startswith("pfet"):
            assert device["model"] == "pfet_01v8_lvt" and nets["g"] == "vbp" and nets["s"] != "vdd", device["name"]
            feeds = [other for other in fets if other["nets"]["d"] == nets["s"]]
            assert feeds and all(other["nets"]["g"] == "vbp" and other["nets"]["s"] == "vdd" for other in feeds)
        if device["name"].startswith("MB2_"):
            assert nets["d"] == "vq"
    cascodes = [device for device in fets if device["nets"]["d"] == "vbp" and device["nets"]["s"] == "vq"]
    assert [device["nets"]["g"] for device in cascodes] == ["vcn"]
    assert found["MBN"]["nets"] == {"d": "vcn", "g": "vcn", "s": "vss", "b": "vss"}
    assert found["MPBN"]["nets"] == {"d": "vcn", "g": "vbp", "s": "vdd", "b": "vdd"}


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
    # Other tests write under build/ at the same time, so the check looks only for what this kit name would make.
    def named():
        return sorted(path for folder in ("build", "design", "characterisation") if (ROOT / folder).exists()
                      for path in (ROOT / folder).rglob("*nokit*"))

    before = named()
    done = subprocess.run([sys.executable, "-m", "kabringsizer", "nokit", "build"], capture_output=True, text=True,
                          cwd=ROOT)
    assert done.returncode == 2
    assert "nokit" in done.stderr
    assert named() == before == []
