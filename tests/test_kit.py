import subprocess
import sys

import pytest

from kabringsizer import ROOT, kit as kits


def copy_kits(tmp_path, name, old="", new=""):
    folder = tmp_path / "kits"
    folder.mkdir()
    text = (ROOT / "kits" / f"{name}.toml").read_text()
    assert old in text
    (folder / f"{name}.toml").write_text(text.replace(old, new, 1))
    return folder


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_every_locked_corner_is_described(name):
    kit = kits.load(name)
    assert [corner["name"] for corner in kit["corner"]] == ["tt", "ss_cold", "ff_hot", "sf", "fs"]
    assert {corner["name"]: corner["temp"] for corner in kit["corner"]}["ss_cold"] == -20


def test_block_device_types_are_described():
    assert [device["name"] for device in kits.load("sky130")["device"]] == [
        "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"]
    assert [device["name"] for device in kits.load("sg13g2")["device"]] == [
        "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"]


def test_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="no kit 'nokit'"):
        kits.load("nokit")


@pytest.mark.parametrize("name, old, new, message", [
    ("sky130", '[[corner]]\nname = "fs"\nprocess = "fs"\ntemp = 27\n', "", "corner fs of the specification is not described"),
    ("sg13g2", 'process = "ss"\ntemp = -20', 'process = "ss"\ntemp = -40', "ss_cold differs"),
    ("sky130", "# DEVICES", '[[corner]]\nname = "hot"\nprocess = "tt"\ntemp = 125\n\n# DEVICES',
     "hot are not in the specification"),
    ("sky130", "vdd = 1.8", "vdd = 1.62", "supply 1.62 V"),
    ("sky130", 'temp = -20\nres = "high"', 'temp = -20\nres = "low"', "ss_cold has res 'low' against 'high'"),
    ("sg13g2", 'temp = 85\nres = "bcs"\ncap = "bcs"\n', "temp = 85\n", "ff_hot has res None against 'bcs'"),
], ids=["corner_missing", "other_temperature", "corner_not_specified", "other_supply", "other_resistor_corner",
        "resistor_corner_missing"])
def test_corners_other_than_the_specification_fail(tmp_path, name, old, new, message):
    folder = copy_kits(tmp_path, name, old, new)
    with pytest.raises(kits.KitError, match=message):
        kits.load(name, folder)


@pytest.mark.parametrize("old, new, message", [
    ('polarity = "n"', 'polarity = "x"', "polarity"),
    ("lengths = [0.15, 0.5, 1.0, 2.0, 4.0]", "lengths = []", "lengths"),
    ("width = 5.0", 'width = "wide"', "width is not a float"),
    ('section = "{process}"', "", "no section"),
    ('options = "abstol=1e-16 reltol=1e-6 gmin=1e-16"', "", "no options"),
    ("vdd = 1.8", "vdd = = 1.8", "sky130.toml"),
], ids=["polarity", "no_lengths", "width_text", "no_section", "no_options", "garbled"])
def test_bad_kit_file_fails(tmp_path, old, new, message):
    folder = copy_kits(tmp_path, "sky130", old, new)
    with pytest.raises(kits.KitError, match=message):
        kits.load("sky130", folder)


# CORNER MODELS
def test_sky130_corner_takes_the_resistor_and_capacitor_corner_of_the_specification():
    kit = kits.load("sky130")
    corners = {corner["name"]: corner for corner in kit["corner"]}
    slow = "\n".join(kits.corner_header(kit, corners["ss_cold"]))
    assert "continuous/parameters_fet_ss.spice" in slow
    assert "continuous/parameters_res_high.spice" in slow and "rescap/res_high__cap_high.spice" in slow
    typical = "\n".join(kits.corner_header(kit, corners["tt"]))
    assert "continuous/parameters_res_nom.spice" in typical and "rescap/res_typical__cap_typical.spice" in typical
    assert "$PDK_ROOT" not in slow


def test_sg13g2_corner_takes_the_resistor_and_capacitor_corner_of_the_specification():
    kit = kits.load("sg13g2")
    corners = {corner["name"]: corner for corner in kit["corner"]}
    assert kits.corner_header(kit, corners["ff_hot"]) == [
        ".lib cornerMOSlv.lib mos_ff", ".lib cornerMOShv.lib mos_ff", ".lib cornerRES.lib res_bcs",
        ".lib cornerCAP.lib cap_bcs"]
    assert kits.corner_header(kit, corners["sf"])[2:] == [".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]


def test_kit_without_corner_lines_takes_a_lib_line_a_library():
    kit = {"models": {"library": ["one.lib", "two.lib"], "section": "mos_{process}"}}
    assert kits.corner_header(kit, {"process": "ss"}) == [".lib one.lib mos_ss", ".lib two.lib mos_ss"]


def test_sg13g2_devices_are_split_into_fingers_of_ten_um_or_less():
    kit = kits.load("sg13g2")
    assert kits.instance(kit, "sg13_lv_nmos", 10.0, 1.0) == "sg13_lv_nmos w=1e-05 l=1e-06 ng=1"
    assert kits.instance(kit, "sg13_lv_nmos", 10.5, 1.0).endswith("ng=2")
    assert kits.instance(kit, "sg13_lv_pmos", 25.0, "l_x") == "sg13_lv_pmos w=2.5e-05 l={l_x} ng=3"


def test_sky130_devices_stay_one_finger():
    kit = kits.load("sky130")
    assert kits.instance(kit, "nfet_01v8", 25.0, 0.5) == "sky130_fd_pr__nfet_01v8 W=25 L=0.5 nf=1"


def test_cli_refuses_unknown_kit_for_characterise_and_writes_nothing(tmp_path):
    done = subprocess.run([sys.executable, "-m", "kabringsizer", "nokit", "characterise", "--output", str(tmp_path / "out")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2
    assert "no kit 'nokit' is described" in done.stderr
    assert not (tmp_path / "out").exists()


def test_cli_refuses_a_corner_the_kit_does_not_have(tmp_path):
    done = subprocess.run([sys.executable, "-m", "kabringsizer", "sg13g2", "characterise", "--corner", "nocorner",
                           "--output", str(tmp_path / "out")], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "no corner nocorner" in done.stderr
    assert not (tmp_path / "out").exists()


# WIDTHS AND OPTIONS OF A DEVICE TYPE
PFET = 'name = "pfet_01v8"\npolarity = "p"\n'


@pytest.mark.parametrize("old, new, message", [
    ("widths = [0.42, 2.0]", "widths = [0.42, -2.0]", "widths must be a list of positive numbers"),
    ("widths = [0.42, 2.0]", "widths = [0.42, 5.0]", "a width is given twice"),
    ("widths = [0.42, 2.0]", 'widths = "wide"', "widths must be a list"),
    (PFET, PFET + 'options = { hot = "abstol=1e-16" }\n', "options for unknown corner hot"),
    (PFET, PFET + "options = { tt = 1e-16 }\n", "options must be an option string or a table"),
], ids=["negative_width", "main_width_again", "width_text", "unknown_corner", "option_not_text"])
def test_bad_device_table_fails(tmp_path, old, new, message):
    folder = copy_kits(tmp_path, "sky130", old, new)
    with pytest.raises(kits.KitError, match=message):
        kits.load("sky130", folder)


def test_device_options_override_the_kit_at_their_corners(tmp_path):
    folder = copy_kits(tmp_path, "sky130", PFET, PFET + 'options = { ss_cold = "abstol=1e-16" }\n')
    kit = kits.load("sky130", folder)
    assert kits.options(kit, "pfet_01v8", "ss_cold") == "abstol=1e-16"
    assert kits.options(kit, "pfet_01v8", "tt") == kit["models"]["options"]
    assert kits.options(kit, "nfet_01v8", "ss_cold") == kit["models"]["options"]


def test_device_options_as_one_string_hold_at_every_corner(tmp_path):
    folder = copy_kits(tmp_path, "sky130", PFET, PFET + 'options = "abstol=1e-16"\n')
    kit = kits.load("sky130", folder)
    assert {kits.options(kit, "pfet_01v8", corner["name"]) for corner in kit["corner"]} == {"abstol=1e-16"}


def test_options_of_an_unknown_device_fail():
    with pytest.raises(kits.KitError, match="no device nodevice"):
        kits.options(kits.load("sky130"), "nodevice", "tt")
