import math

import numpy as np
import pytest

from kabringsizer import acm

STEP = 0.005


def sweep(vt0, specific, slope, temp, drain=None, stop=1.8, digits=6, floor=1e-15):
    """A UICM sweep from -0.9 V as ngspice's echo gives it, to six significant digits, on a leakage floor
    that puts the gm/ID peak inside the sweep."""
    thermal = acm.thermal_voltage(temp)
    drain = thermal / 2 if drain is None else drain
    gate = np.round(np.arange(-0.9, stop + STEP / 2, STEP), 6)
    current = acm.drain_current(gate, vt0, specific, slope, drain, thermal) + floor
    return gate, np.array([float(f"{value:.{digits - 1}e}") for value in current]), drain, thermal


# UICM RELATIONS
def test_inversion_level_inverts_the_uicm():
    levels = np.logspace(-6, 4, 41)
    assert np.allclose(acm.inversion_level(acm.uicm(levels)), levels, rtol=1e-9)


def test_weak_inversion_level_is_2e_exp():
    for normalised in (-8.0, -20.0, -40.0):
        assert acm.inversion_level(normalised) == pytest.approx(2 * math.e * math.exp(normalised), rel=1e-3)


def test_threshold_point_at_half_the_thermal_voltage():
    # By hand: at V_D = phi_t/2, sqrt(1 + i_r) - 2 + ln(sqrt(1 + i_r) - 1) = -1/2 gives sqrt(1 + i_r) = 1.7662,
    # so gm/ID is 2 / (2 + 1.7662) = 0.5310 of its peak and I_D = I_S (3 - 2.1195) = 0.8805 I_S.
    thermal = acm.thermal_voltage(27)
    ratio, level = acm.threshold_point(thermal / 2, thermal)
    assert ratio == pytest.approx(0.5310, abs=2e-4)
    assert level == pytest.approx(0.8805, abs=2e-4)


# RECOVERY OF KNOWN PARAMETERS
@pytest.mark.parametrize("vt0, specific, slope, temp", [
    (0.45, 1e-7, 1.30, 27),
    (0.62, 4e-8, 1.45, -20),
    (0.30, 2e-6, 1.20, 85),
    (0.04, 5e-7, 1.30, 85),
])
def test_synthetic_sweep_is_recovered_within_one_percent(vt0, specific, slope, temp):
    gate, current, drain, thermal = sweep(vt0, specific, slope, temp)
    found = acm.extract(gate, current, drain, thermal)
    assert found["vt0"] == pytest.approx(vt0, rel=0.01)
    assert found["specific"] == pytest.approx(specific, rel=0.01)
    assert found["slope"] == pytest.approx(slope, rel=0.01)
    fitted = acm.fit(gate, current, drain, thermal, found)
    assert fitted["vt0"] == pytest.approx(vt0, rel=0.01)
    assert fitted["specific"] == pytest.approx(specific, rel=0.01)
    assert fitted["slope"] == pytest.approx(slope, rel=0.01)


def test_plain_exponential_is_not_taken_for_the_uicm():
    # I_S exp((V_G - VT0) / (n phi_t)) never bends, so gm/ID never falls and no VT0 exists.
    thermal = acm.thermal_voltage(27)
    gate = np.arange(-0.3, 0.6, STEP)
    with pytest.raises(acm.ExtractionError, match="never falls"):
        acm.extract(gate, 1e-7 * np.exp((gate - 0.45) / (1.3 * thermal)) + 1e-15, thermal / 2, thermal)


def test_peak_on_the_first_point_fails():
    # A low threshold swept from 0 V: gm/ID is already falling, so the peak, and with it n and VT0, is not known.
    gate, current, drain, thermal = sweep(0.04, 5e-7, 1.3, 85, floor=0.0)
    keep = gate >= 0.0
    with pytest.raises(acm.ExtractionError, match="first point"):
        acm.extract(gate[keep], current[keep], drain, thermal)


def test_dibl_of_a_synthetic_pair_is_recovered():
    thermal = acm.thermal_voltage(27)
    gate = np.arange(-0.9, 1.8 + STEP / 2, STEP)
    linear = acm.drain_current(gate, 0.45, 1e-7, 1.3, thermal / 2, thermal, 0.04, thermal / 2) + 1e-15
    saturated = acm.drain_current(gate, 0.45, 1e-7, 1.3, 0.9, thermal, 0.04, thermal / 2) + 1e-15
    found = acm.extract(gate, linear, thermal / 2, thermal)
    sigma = acm.dibl((gate, linear), (gate, saturated), (thermal / 2, 0.9), thermal, found)
    assert sigma == pytest.approx(0.04, rel=0.02)


# THE PEAK IS THE GREATEST GM/ID
def two_humps(first, second, thermal):
    """A sweep whose gm/ID has two humps of the given heights, then falls as in strong inversion."""
    gate = np.arange(0.0, 1.2, 0.002)
    slope = (first * np.exp(-((gate - 0.15) / 0.05) ** 2) + second * np.exp(-((gate - 0.35) / 0.05) ** 2)
             + 8.0 / (1.0 + np.exp((gate - 0.5) / 0.05)) + 0.5)
    current = 1e-12 * np.exp(np.concatenate(([0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(gate)))))
    return gate, current


@pytest.mark.parametrize("first, second", [(30.0, 22.0), (22.0, 30.0)], ids=["first_higher", "second_higher"])
def test_peak_is_the_greater_hump_in_either_order(first, second):
    thermal = acm.thermal_voltage(27)
    gate, current = two_humps(first, second, thermal)
    found = acm.extract(gate, current, thermal / 2, thermal)
    assert found["peak_gate"] == pytest.approx(0.15 if first > second else 0.35, abs=0.01)
    assert 1.0 / (found["slope"] * thermal) == pytest.approx(max(first, second) + 8.5, rel=0.02)


# SATURATION TABLE
def test_saturation_table_follows_the_acm_curve():
    gate, current, drain, thermal = sweep(0.45, 1e-7, 1.3, 27, drain=0.9)
    rows = acm.saturation_table(gate, current, 1e-7, thermal)
    assert [row["level"] for row in rows] == list(acm.LEVELS)
    for row in rows:
        assert row["gm_id"] == pytest.approx(float(acm.gm_over_id_acm(row["level"], 1.3, thermal)), rel=0.01)
        assert row["slope"] == pytest.approx(1.3, rel=0.01)


def test_saturation_table_leaves_out_levels_not_reached():
    gate, current, drain, thermal = sweep(0.45, 1e-7, 1.3, 27, drain=0.9, stop=0.5)
    levels = [row["level"] for row in acm.saturation_table(gate, current, 1e-7, thermal)]
    assert levels == [0.01, 0.03, 0.1, 0.3, 1.0, 3.0]


# BAD SWEEPS
@pytest.mark.parametrize("change, message", [
    (lambda gate, current: (gate[:4], current[:4]), "five points"),
    (lambda gate, current: (gate, current[:-1]), "five points"),
    (lambda gate, current: (gate[::-1], current), "does not rise"),
    (lambda gate, current: (gate, np.where(gate > 0.3, -current, current)), "wrong sign"),
    (lambda gate, current: (gate, np.where(gate > 0.3, np.nan, current)), "not finite"),
], ids=["short", "unequal", "falling_gate", "negative_current", "nan"])
def test_bad_sweep_fails(change, message):
    gate, current, drain, thermal = sweep(0.45, 1e-7, 1.3, 27)
    with pytest.raises(acm.ExtractionError, match=message):
        acm.extract(*change(gate, current), drain, thermal)
