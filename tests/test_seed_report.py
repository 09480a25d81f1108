import math
from types import SimpleNamespace

import pytest

from kabringsizer import ROOT, kit as kits, seed, seed_report
from kabringsizer.seed_inputs import SeedError

LIMITS = {"supply_current": {"max": 5.0}, "area": {"max": 20000.0}}


def stub(**changes):
    """A seed with two corners, a and b, that meets every target; changes replace estimates."""
    estimates = {
        "step_pct": {"a": 30.0, "b": 25.0}, "level_ph4": {"b": 0.08}, "sense_ph7_na": {"a": 300.0, "b": 250.0},
        "supply_ua": {"tt": 2.5, "a": 2.5, "b": 3.5}, "area_um2": {"tt": 9000.0},
        "hold_drift_ph_per_min": {"tt": 4.0}, "reset_charge_us": {"a": 9.0}, "speed_ratio": {"a": 6.0, "b": 8.0},
    }
    estimates.update(changes)
    return SimpleNamespace(estimates=estimates, fast="b", slow="a", floating=1.4e-12, parasitic=0.6e-12,
                           vfol={"a": 1.35, "b": 1.4}, figures={"vfol_range": [1.3, 1.45]},
                           corners={"a": {}, "b": {}}, frequency=lambda corner, ph: {"a": 0.2e6, "b": 0.3e6}[corner])


def row(found, what):
    return next(entry for entry in found if entry[0].startswith(what))


# TARGETS AND ROWS
@pytest.mark.parametrize("steps, corner", [({"a": 30.0, "b": 25.0}, "b"), ({"a": 25.0, "b": 30.0}, "a")])
def test_step_row_takes_the_least_corner_in_either_order(steps, corner):
    assert row(seed_report.checks(stub(step_pct=steps), LIMITS), "step per pH")[:2] == ("step per pH (%)", corner)


@pytest.mark.parametrize("supply, corner", [({"tt": 2.5, "a": 4.0, "b": 3.0}, "a"),
                                            ({"tt": 2.5, "a": 3.0, "b": 4.0}, "b")])
def test_supply_row_takes_the_greatest_corner_in_either_order(supply, corner):
    found = row(seed_report.checks(stub(supply_ua=supply), LIMITS), "supply current, pH 7")
    assert found[1:3] == (corner, 4.0)
    assert found[4] == pytest.approx(1.0)


def test_every_row_of_a_seed_inside_its_limits_is_met():
    assert all(entry[5] for entry in seed_report.checks(stub(), LIMITS))


@pytest.mark.parametrize("changes, what", [
    ({"step_pct": {"a": 30.0, "b": 19.999}}, "step per pH"),
    ({"supply_ua": {"tt": 2.5, "a": 2.5, "b": 5.001}}, "supply current, pH 7"),
    ({"speed_ratio": {"a": 4.999, "b": 8.0}}, "pull-up over sense current"),
    ({"hold_drift_ph_per_min": {"tt": 6.001}}, "hold drift"),
])
def test_a_value_just_past_its_limit_is_not_met(changes, what):
    assert row(seed_report.checks(stub(**changes), LIMITS), what)[5] is False


@pytest.mark.parametrize("changes", [{"step_pct": {"a": math.nan, "b": 25.0}},
                                     {"supply_ua": {"tt": 2.5, "a": None, "b": 3.5}}])
def test_a_missing_value_fails(changes):
    with pytest.raises(SeedError, match="is not a finite number"):
        seed_report.checks(stub(**changes), LIMITS)


# SEED.TOML
@pytest.mark.parametrize("value, text", [
    (True, "true"), (3, "3"), (0.25, "0.25"), ('a "b"', '"a \\"b\\""'),
    ({"w": 2.0, "l": 0.15}, "{ w = 2.0, l = 0.15 }"), (["a", 1], '["a", 1]'),
])
def test_toml_values(value, text):
    assert seed_report.toml_value(value) == text


def test_toml_refuses_a_value_it_cannot_write():
    with pytest.raises(SeedError, match="cannot write"):
        seed_report.toml_value(None)


@pytest.mark.parametrize("variant, text", [(None, "kabringsizer sg13g2 seed"),
                                           ("hv_sense", "kabringsizer sg13g2 seed --variant hv_sense")])
def test_command_names_the_variant(variant, text):
    kit = {"kit": "sg13g2", **({"variant": variant} if variant else {})}
    assert seed_report.command(SimpleNamespace(kit=kit)) == text


# REPORT CELLS
@pytest.mark.parametrize("value, text", [(None, ""), (math.inf, "unstarved"), (0.12345, "0.123")])
def test_cells(value, text):
    assert seed_report._cell(value, 3) == text


# REPORT
@pytest.fixture(scope="module")
def sized():
    kit = kits.load("sky130")
    return seed.size(kit, seed.load_devices(ROOT / "characterisation" / "sky130" / "devices.json", kit),
                     seed.load_carried(ROOT / "design" / "sky130" / "carried.toml"))


def calibration(sized, ratios):
    return {corner: {"f_mhz": 1e-6 * ratios[corner] * sized.frequency(corner, 7, wiring=False),
                     "ratio": ratios[corner], "vloc_v": 0.8, "vfol_v": 1.3, "vrst_v": 0.4, "reference_na": 100.0,
                     "supply_ua": 2.5} for corner in sized.corners}


def test_report_sets_the_calibrated_estimate_against_f0(sized):
    ratios = {corner: 1.0 + 0.5 * index for index, corner in enumerate(sized.corners)}
    text = seed_report.report_text(sized, "test run", {}, [], calibration(sized, ratios))
    table = text.split("against the small-signal f0:")[1].strip().split("\n")[2:]
    assert len(table) == len(sized.corners)
    for line, corner in zip(table, sized.corners):
        estimate = 1e-6 * ratios[corner] * sized.frequency(corner, 7, wiring=False)
        small = sized.estimates["f0_ph7_mhz"][corner]
        assert line == f"| {corner} | {estimate:.4f} | {small:.4f} | {estimate / small:.1f} |"


def test_report_without_calibration_has_no_f0_ratio(sized):
    text = seed_report.report_text(sized, "test run", {}, [], None)
    assert "Not run" in text
    assert "against the small-signal f0" not in text
    assert "| small-signal f0, pH 7, schematic (MHz) |" in text
