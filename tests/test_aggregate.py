import math

import pytest

from kabringsizer.aggregate import AggregateError, Row, aggregate, margin, objective, worst

SENSITIVITY = Row("sensitivity", "ph_sweep.step_min_pct", 20, "min", 20)
LINEARITY = Row("linearity", "ph_sweep.r2", 0.995, "min", 0.005)
SUPPLY = Row("supply_shift", "supply.shift_pct", 2, "max", 2)
DRIFT = Row("hold_drift", "leakage.drift_ph_per_min", 6, "max", 6, out_of_reach=True)


# PICKS IN BOTH ORDERS

@pytest.mark.parametrize("values", [{"tt": 25.0, "ss_cold": 22.0}, {"ss_cold": 22.0, "tt": 25.0}])
def test_a_minimum_row_takes_the_least_value(values):
    assert worst(SENSITIVITY, values) == ("ss_cold", 22.0)


@pytest.mark.parametrize("values", [{"tt": 1.1, "ff_hot": 1.7}, {"ff_hot": 1.7, "tt": 1.1}])
def test_a_maximum_row_takes_the_greatest_value(values):
    assert worst(SUPPLY, values) == ("ff_hot", 1.7)


@pytest.mark.parametrize("order", [(LINEARITY, SUPPLY), (SUPPLY, LINEARITY)], ids=["r2_first", "supply_first"])
def test_supply_near_its_limit_is_worse_than_a_good_fit(order):
    results = {"tt": {"ph_sweep.r2": 0.999, "supply.shift_pct": 1.9}}
    least, _ = objective(aggregate(order, results))
    assert least.row.name == "supply_shift"
    assert least.margin == pytest.approx(0.05)
    assert margin(LINEARITY, 0.999) == pytest.approx(0.8)


@pytest.mark.parametrize("corners", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_the_worst_corner_of_each_row_is_kept(corners):
    figures = {"tt": {"ph_sweep.step_min_pct": 30.0, "supply.shift_pct": 0.5},
               "ss_cold": {"ph_sweep.step_min_pct": 24.0, "supply.shift_pct": 1.2}}
    found = aggregate([SENSITIVITY, SUPPLY], {corner: figures[corner] for corner in corners})
    assert [(entry.row.name, entry.corner, entry.value) for entry in found] == [
        ("sensitivity", "ss_cold", 24.0), ("supply_shift", "ss_cold", 1.2)]


# LIMITS

@pytest.mark.parametrize("row, value, met", [
    (SENSITIVITY, 20.001, True), (SENSITIVITY, 19.999, False),
    (SUPPLY, 1.999, True), (SUPPLY, 2.001, False),
    (LINEARITY, 0.99501, True), (LINEARITY, 0.99499, False),
])
def test_a_value_just_past_the_limit_gives_a_negative_margin(row, value, met):
    assert (margin(row, value) >= 0) is met


# ROWS OUT OF REACH

def test_a_row_out_of_reach_stays_out_of_the_minimum_and_is_reported():
    results = {"tt": {"supply.shift_pct": 1.0, "leakage.drift_ph_per_min": 500.0}}
    least, beside = objective(aggregate([DRIFT, SUPPLY], results))
    assert least.row.name == "supply_shift"
    assert [entry.row.name for entry in beside] == ["hold_drift"]
    assert beside[0].margin < -80


def test_only_rows_out_of_reach_leave_no_objective():
    with pytest.raises(AggregateError, match="in reach"):
        objective(aggregate([DRIFT], {"tt": {"leakage.drift_ph_per_min": 1.0}}))


# MISSING OR GARBLED FIGURES

@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1.2", True])
def test_a_garbled_value_never_drops_out(value):
    with pytest.raises(AggregateError, match="ff_hot"):
        worst(SUPPLY, {"tt": 1.0, "ff_hot": value})


def test_a_missing_figure_fails():
    with pytest.raises(AggregateError, match="missing at ss_cold"):
        aggregate([SUPPLY], {"tt": {"supply.shift_pct": 1.0}, "ss_cold": {}})


def test_no_corner_fails():
    with pytest.raises(AggregateError, match="no corner"):
        worst(SUPPLY, {})


@pytest.mark.parametrize("sense, scale", [("above", 1.0), ("max", 0.0), ("max", math.nan)])
def test_a_bad_row_fails(sense, scale):
    with pytest.raises(AggregateError):
        Row("bad", "supply.shift_pct", 2, sense, scale)
