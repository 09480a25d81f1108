import math
from pathlib import Path

import pytest

import bench_post
from kabringsizer.leakage import RECORD, drift_ph_per_min, leakage_figures, read_values
from kabringsizer.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "leakage_post.py"

# Hand case: C_S,eff = 480 fF, 61.5 mV per pH, 2 fA out of fg at both pH.
# 60 s x 2 fA / (480 fF x 61.5 mV) = 4.0650 pH/min, towards higher pH.
C_S = 480e-15
F_AC = 1e4
HAND_DRIFT = 60 * 2e-15 / (C_S * 0.0615)

# The record of the extracted run at tt, 37 C, as the deck prints it.
TT_37 = """\
vrst = 3.949489327267e-01
sense_ph4 = 1.070500664748e+00
sense_ph7 = 8.859261633098e-01
sense_ph10 = 7.013516618712e-01
f_ac = 1.000000000000e+04
fg_ac = 3.493226505746e-01
sense_ac = 1.000000000000e+00
hold_ac = 3.021043220687e-08
fg_set_ph4 = 4.594249867977e-01
fg_ph4 = 4.594249867977e-01
il_ph4 = -2.15523286466e-15
fg_set_ph10 = 3.304728786556e-01
fg_ph10 = 3.304728786534e-01
il_ph10 = -2.15235847609e-15
"""


def hand_values(**changes):
    values = {
        "vrst": 0.395,
        "sense_ph4": 1.0705,
        "sense_ph7": 0.8860,
        "sense_ph10": 0.7015,
        "f_ac": F_AC,
        "fg_ac": 0.349,
        "sense_ac": 1.0,
        "hold_ac": 2 * math.pi * F_AC * C_S,
        "fg_set_ph4": 0.459,
        "fg_ph4": 0.459,
        "il_ph4": -2e-15,
        "fg_set_ph10": 0.331,
        "fg_ph10": 0.331,
        "il_ph10": -2e-15,
    }
    values.update(changes)
    return values


def write_text(path, text):
    path.write_text(text)
    return path


def write(path, values):
    return write_text(path, "".join(f"{name} = {value:.12e}\n" for name, value in values.items()))


# ARITHMETIC

def test_drift_matches_hand_value():
    figures = leakage_figures(hand_values())
    assert figures["drift_ph_per_min"] == pytest.approx(4.0650, abs=1e-4)
    assert figures["drift_ph4_ph_per_min"] == pytest.approx(HAND_DRIFT, rel=1e-9)
    assert figures["drift_ph10_ph_per_min"] == pytest.approx(HAND_DRIFT, rel=1e-9)
    assert figures["il_ph4_fa"] == pytest.approx(-2.0, rel=1e-9)
    assert figures["cs_eff_ff"] == pytest.approx(480.0, rel=1e-9)
    assert figures["slope_mv_per_ph"] == pytest.approx(61.5, rel=1e-9)


def test_drift_scales_with_the_ac_amplitude_on_sense():
    values = hand_values(sense_ac=2.0, hold_ac=2 * 2 * math.pi * F_AC * C_S)
    assert leakage_figures(values)["drift_ph_per_min"] == pytest.approx(HAND_DRIFT, rel=1e-9)


def test_figures_of_the_tt_record(tmp_path):
    figures = leakage_figures(read_values(write_text(tmp_path / RECORD, TT_37)))
    assert figures["cs_eff_ff"] == pytest.approx(480.81, abs=0.01)
    assert figures["drift_ph4_ph_per_min"] == pytest.approx(4.3714, abs=1e-4)
    assert figures["drift_ph10_ph_per_min"] == pytest.approx(4.3655, abs=1e-4)
    assert figures["drift_ph_per_min"] == figures["drift_ph4_ph_per_min"]


# SIGN

@pytest.mark.parametrize("current, sign", [(1e-15, -1), (-1e-15, 1)])
def test_current_into_fg_reads_as_lower_ph(current, sign):
    # Current into fg raises fg and f, and a higher f reads as a lower pH.
    figures = leakage_figures(hand_values(il_ph4=current, il_ph10=current))
    assert math.copysign(1, figures["drift_ph4_ph_per_min"]) == sign
    assert math.copysign(1, figures["drift_ph10_ph_per_min"]) == sign
    assert figures["drift_ph_per_min"] > 0


def test_drift_of_a_current_needs_a_positive_charge():
    assert drift_ph_per_min(1e-15, 1e-14) == pytest.approx(-6.0)
    with pytest.raises(MeasureError, match="positive"):
        drift_ph_per_min(1e-15, 0.0)


# WORST OF PH 4 AND PH 10

@pytest.mark.parametrize("il_ph4, il_ph10", [(-2e-15, 3e-15), (3e-15, -2e-15)])
def test_larger_magnitude_is_picked(il_ph4, il_ph10):
    figures = leakage_figures(hand_values(il_ph4=il_ph4, il_ph10=il_ph10))
    assert figures["drift_ph_per_min"] == pytest.approx(1.5 * HAND_DRIFT, rel=1e-9)
    assert figures["drift_ph4_ph_per_min"] == pytest.approx(-il_ph4 / 2e-15 * HAND_DRIFT, rel=1e-9)
    assert figures["drift_ph10_ph_per_min"] == pytest.approx(-il_ph10 / 2e-15 * HAND_DRIFT, rel=1e-9)


# LIMITS

# fg may sit at most 1 mV from its set point during a hold.
@pytest.mark.parametrize("ph", [4, 10])
@pytest.mark.parametrize("offset, passes", [(0.999e-3, True), (1.001e-3, False), (-0.999e-3, True), (-1.001e-3, False)])
def test_hold_offset(ph, offset, passes):
    values = hand_values()
    values[f"fg_ph{ph}"] = values[f"fg_set_ph{ph}"] + offset
    if passes:
        assert leakage_figures(values)["drift_ph_per_min"] == pytest.approx(HAND_DRIFT, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match=f"at pH {ph}"):
            leakage_figures(values)


@pytest.mark.parametrize("sense_ph4, passes", [(0.7016, True), (0.7015, False), (0.7014, False)])
def test_sense_must_fall_as_ph_rises(sense_ph4, passes):
    values = hand_values(sense_ph4=sense_ph4)
    if passes:
        assert leakage_figures(values)["drift_ph_per_min"] > 0
    else:
        with pytest.raises(MeasureError, match="must fall"):
            leakage_figures(values)


@pytest.mark.parametrize("name", ["f_ac", "sense_ac", "hold_ac"])
def test_ac_run_without_signal_fails(name):
    with pytest.raises(MeasureError, match="positive"):
        leakage_figures(hand_values(**{name: 0.0}))


# RECORD

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_values(tmp_path / RECORD)


@pytest.mark.parametrize(
    "line, message",
    [
        ("il_ph4 = nan", "not a finite number"),
        ("il_ph4 = -inf", "not a finite number"),
        ("il_ph4 = 1e999", "overflows"),
        ("il_ph4 = -2.1x5e-15", "not a finite number"),
        ("il_ph4 -2.15e-15", "cannot parse"),
        ("il_ph4 = -2.15e-15 fA", "cannot parse"),
        ("", "missing values il_ph4"),
    ],
)
def test_garbled_record_fails(tmp_path, line, message):
    lines = [line if text.startswith("il_ph4 ") else text for text in TT_37.splitlines()]
    with pytest.raises(MeasureError, match=message):
        read_values(write_text(tmp_path / RECORD, "\n".join(lines) + "\n"))


def test_repeated_value_fails(tmp_path):
    with pytest.raises(MeasureError, match="twice"):
        read_values(write_text(tmp_path / RECORD, TT_37 + "il_ph10 = 0\n"))


def test_empty_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing values vrst"):
        read_values(write_text(tmp_path / RECORD, ""))


# POST SCRIPT

def run_post(folder):
    return bench_post.run(POST, folder)


def test_post_prints_the_figures(tmp_path):
    write(tmp_path / RECORD, hand_values(il_ph10=-3e-15))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["drift_ph_per_min"]) == pytest.approx(1.5 * HAND_DRIFT, rel=1e-8)
    assert float(printed["drift_ph4_ph_per_min"]) == pytest.approx(HAND_DRIFT, rel=1e-8)
    assert float(printed["il_ph10_fa"]) == pytest.approx(-3.0, rel=1e-8)
    assert all(math.isfinite(float(value)) for value in printed.values())


def test_post_with_missing_record_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_post_with_garbled_record_fails(tmp_path):
    write_text(tmp_path / RECORD, TT_37.replace("-2.15523286466e-15", "-2.1552x286466e-15"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_post_without_a_folder_fails():
    result = bench_post.run(POST)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
