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
    # A low threshold swept from -0.1 V: gm/ID is already falling, so the peak, and with it n and VT0, is not known.
    gate, current, drain, thermal = sweep(0.04, 5e-7, 1.3, 85, floor=0.0)
    keep = gate >= -0.1
    with pytest.raises(acm.ExtractionError, match="not in weak inversion"):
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
def two_humps(first, second):
    """A sweep whose weak-inversion gm/ID of 25.5 /V carries two humps of the given heights, then falls."""
    gate = np.arange(-0.6, 1.2, 0.002)
    plateau = 25.0 + first * np.exp(-((gate + 0.2) / 0.05) ** 2) + second * np.exp(-(gate / 0.05) ** 2)
    slope = plateau / (1.0 + np.exp((gate - 0.5) / 0.08)) + 0.5
    current = 1e-12 * np.exp(np.concatenate(([0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(gate)))))
    return gate, current


@pytest.mark.parametrize("first, second", [(5.0, 3.0), (3.0, 5.0)], ids=["first_higher", "second_higher"])
def test_peak_is_the_greater_hump_in_either_order(first, second):
    thermal = acm.thermal_voltage(27)
    gate, current = two_humps(first, second)
    found = acm.extract(gate, current, thermal / 2, thermal)
    assert found["peak_gate"] == pytest.approx(-0.2 if first > second else 0.0, abs=0.01)
    assert found["peak"] == pytest.approx(25.5 + max(first, second), rel=0.01)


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


# LIMITS OF THE EXTRACTION
@pytest.mark.parametrize("above, fails", [(100.5, False), (99.5, True)], ids=["just_past", "just_short"])
def test_channel_starts_where_the_current_passes_100_times_its_floor_above_it(above, fails):
    floor = 1e-15
    current = floor * np.array([1.0] * 5 + [50.0, 1.0 + above, 150.0, 200.0, 300.0, 400.0, 500.0])
    gate = np.arange(len(current)) * STEP
    start, rest = acm.channel(gate, current)
    assert start[0] == pytest.approx(gate[7] if fails else gate[6])
    assert rest[-1] == pytest.approx(499.0 * floor)


def test_sweep_that_never_leaves_its_floor_fails():
    current = 1e-15 * np.concatenate(([2.0], np.ones(5), np.linspace(1.0, 90.0, 10)))
    gate = np.arange(len(current)) * STEP
    with pytest.raises(acm.ExtractionError, match="never rises 100 times"):
        acm.channel(gate, current)


def test_least_current_on_a_steep_first_point_is_the_channel_own():
    gate, current, drain, thermal = sweep(0.45, 1e-7, 1.3, 27, floor=0.0)
    keep = gate >= 0.2
    part_gate, part_current = acm.channel(gate[keep], current[keep])
    assert part_gate[0] == gate[keep][0]
    assert np.array_equal(part_current, current[keep])


@pytest.mark.parametrize("first_gate, fails", [(0.2736, False), (0.2760, True)], ids=["level_0.0288", "level_0.0310"])
def test_peak_must_lie_below_inversion_level_0_03(first_gate, fails):
    # With no floor the peak is the sweep's first point; these starts put it just under and just over 0.03.
    thermal = acm.thermal_voltage(27)
    gate = np.arange(first_gate, 1.2, 0.0001)
    current = acm.drain_current(gate, 0.45, 1e-7, 1.3, thermal / 2, thermal)
    if fails:
        with pytest.raises(acm.ExtractionError, match="inversion level of 0.031,"):
            acm.extract(gate, current, thermal / 2, thermal)
    else:
        found = acm.extract(gate, current, thermal / 2, thermal)
        assert found["slope"] == pytest.approx(1.3, rel=0.015)
        assert found["vt0"] == pytest.approx(0.45, abs=0.002)


@pytest.mark.parametrize("hump, fails", [(12.5, False), (14.0, True)], ids=["peak_38.0", "peak_39.5"])
def test_peak_above_one_over_phi_t_fails(hump, fails):
    # 1 / phi_t is 38.7 /V at 27 C.
    thermal = acm.thermal_voltage(27)
    gate, current = two_humps(hump, 0.0)
    if fails:
        with pytest.raises(acm.ExtractionError, match="above 1/phi_t"):
            acm.extract(gate, current, thermal / 2, thermal)
    else:
        assert acm.extract(gate, current, thermal / 2, thermal)["slope"] == pytest.approx(1.017, abs=0.005)


# SOLVER STEPS
def stepped(share, below=0.2):
    """A UICM sweep whose current is held low by a share below a gate voltage and then snaps back, as a solver
    that stops on its first iteration leaves it."""
    gate, current, drain, thermal = sweep(0.45, 1e-7, 1.3, 27)
    return gate, np.where(gate < below, current * (1.0 - share), current), drain, thermal


@pytest.mark.parametrize("share, fails", [(0.0019, False), (0.0021, True), (0.0135, True)],
                         ids=["just_inside", "just_past", "ss_cold_step"])
def test_current_that_snaps_back_is_refused_past_the_limit(share, fails):
    gate, current, drain, thermal = stepped(share)
    if fails:
        with pytest.raises(acm.ExtractionError, match=r"steps back: it jumps by \+0?\.?[0-9.]+ % .* from 0.195 to 0.200 V"):
            acm.extract(gate, current, drain, thermal)
    else:
        assert acm.extract(gate, current, drain, thermal)["slope"] == pytest.approx(1.3, rel=0.01)


def test_one_point_that_the_next_points_undo_is_refused():
    gate, current, drain, thermal = sweep(0.45, 1e-7, 1.3, 27)
    current = current.copy()
    current[np.searchsorted(gate, 0.1)] *= 1.01
    with pytest.raises(acm.ExtractionError, match="steps back: it jumps"):
        acm.extract(gate, current, drain, thermal)


def test_falling_current_is_refused():
    gate, current, drain, thermal = sweep(0.45, 1e-7, 1.3, 27)
    current = current.copy()
    index = np.searchsorted(gate, 0.3)
    current[index] = current[index - 1] * 0.999
    with pytest.raises(acm.ExtractionError, match="steps back: it falls by 0.1 % from 0.295 to 0.300 V"):
        acm.extract(gate, current, drain, thermal)


@pytest.mark.parametrize("first, second", [(0.005, 0.01), (0.01, 0.005)], ids=["second_larger", "first_larger"])
def test_larger_of_two_jumps_is_named_in_either_order(first, second):
    gate, current, drain, thermal = sweep(0.45, 1e-7, 1.3, 27)
    current = np.where(gate < 0.1, current * (1 - first), current)
    current = np.where(gate < 0.3, current * (1 - second), current)
    where = "from 0.095 to 0.100 V" if first > second else "from 0.295 to 0.300 V"
    with pytest.raises(acm.ExtractionError, match=where):
        acm.extract(gate, current, drain, thermal)


@pytest.mark.parametrize("first, second", [(0.998, 0.99), (0.99, 0.998)], ids=["second_larger", "first_larger"])
def test_larger_of_two_falls_is_named_in_either_order(first, second):
    gate, current, drain, thermal = sweep(0.45, 1e-7, 1.3, 27)
    current = current.copy()
    for level, share in ((0.1, first), (0.3, second)):
        index = np.searchsorted(gate, level)
        current[index] = current[index - 1] * share
    where = "by 1 % from 0.095 to 0.100 V" if first < second else "by 1 % from 0.295 to 0.300 V"
    with pytest.raises(acm.ExtractionError, match=where):
        acm.extract(gate, current, drain, thermal)


def test_saturation_table_refuses_a_stepped_sweep():
    gate, current, drain, thermal = stepped(0.0135)
    with pytest.raises(acm.ExtractionError, match="steps back"):
        acm.saturation_table(gate, current, 1e-7, thermal)
