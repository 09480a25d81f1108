import math

import pytest

from kabringsizer import acm, headroom
from kabringsizer.seed_inputs import SeedError

COLD = -20
NEED = 4 * acm.thermal_voltage(COLD)


def feed(past):
    return headroom.check_feed(1.62, 1.62 - (NEED + 0.050) + past, COLD, "ss_cold")


def vloc(past):
    return headroom.check_vloc(0.72 - past, 0.72, "ss_cold", 1.62)


def sense(past):
    return headroom.check_sense(NEED - past, COLD, "ss_cold", 1.62)


@pytest.mark.parametrize("check, name", [(feed, "feed"), (vloc, "vloc"), (sense, "sense")])
def test_check_holds_its_limit(check, name):
    assert check(-1e-4) == pytest.approx(1e-4, abs=1e-9)
    with pytest.raises(SeedError, match=rf"check {name} fails at ss_cold, 1.62 V: .* margin -0.1 mV$"):
        check(1e-4)


@pytest.mark.parametrize("check", [feed, vloc, sense])
def test_check_refuses_nan(check):
    with pytest.raises(SeedError):
        check(math.nan)


def test_all_checks_give_their_margins_in_the_report_order():
    # feed: 1.62 - 1.3 - (4 * 21.81 mV + 50 mV) = 182.8 mV; vloc 0.75 - 0.72; sense 0.1 - 87.2 mV
    margins = headroom.check_all("ss_cold", COLD, 1.62, 1.3, 0.75, 0.72, 0.1)
    assert list(margins) == ["feed", "vloc", "sense"] == list(headroom.TEXT)
    assert margins["feed"] == pytest.approx(0.32 - NEED - 0.050, abs=1e-12)
    assert margins["vloc"] == pytest.approx(0.03, abs=1e-12)
    assert margins["sense"] == pytest.approx(0.1 - NEED, abs=1e-12)


@pytest.mark.parametrize("vfol, vloc_level, foot, name", [
    (1.5, 0.75, 0.1, "feed"),
    (1.3, 0.70, 0.1, "vloc"),
    (1.3, 0.75, 0.05, "sense"),
])
def test_all_checks_stop_at_a_miss(vfol, vloc_level, foot, name):
    with pytest.raises(SeedError, match=f"check {name} fails"):
        headroom.check_all("ss_cold", COLD, 1.62, vfol, vloc_level, 0.72, foot)
