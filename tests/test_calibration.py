import numpy as np
import pytest

from kabringsizer import calibration
from kabringsizer.seed_inputs import RESET_TIME, SeedError


def record(period=2e-6, edges=12, vdd=1.8, drop=()):
    """A square wave on out that starts at the release, with the bias nodes held still."""
    start = RESET_TIME + 0.3e-6
    time = [0.0, RESET_TIME]
    out = [0.0, 0.0]
    for index in range(edges):
        rise = start + index * period
        time += [rise, rise + 1e-9, rise + period / 2, rise + period / 2 + 1e-9]
        out += [0.0, vdd, vdd, 0.0]
    time = np.array(time)
    values = {"time": time, "v(out)": np.array(out), "v(xdut.vloc)": np.full(time.size, 0.8),
              "v(xdut.vfol)": np.full(time.size, 1.35), "v(xdut.vrst)": np.full(time.size, 0.4),
              "v(xdut.vr)": np.full(time.size, 0.05), "i(vsupply)": np.full(time.size, -2e-6)}
    for name in drop:
        del values[name]
    return values


def test_figures_of_a_known_wave():
    # 2 us period: 0.5 MHz; 50 mV on 500 kOhm is 100 nA; the source gives -2 uA, so 2 uA is drawn.
    found = calibration.figures(record(), 1.8, 500e3)
    assert found["f_mhz"] == pytest.approx(0.5, rel=1e-6)
    assert found["vloc_v"] == pytest.approx(0.8)
    assert found["vfol_v"] == pytest.approx(1.35)
    assert found["vrst_v"] == pytest.approx(0.4)
    assert found["reference_na"] == pytest.approx(100.0)
    assert found["supply_ua"] == pytest.approx(2.0)


def test_edges_before_the_release_are_left_out():
    wave = record(period=1e-6)
    early = {"time": np.array([0.0, 1e-6, 1.001e-6, 2e-6, 2.001e-6]), "v(out)": np.array([0, 0, 1.8, 1.8, 0.0])}
    joined = {name: np.concatenate((early.get(name, np.full(5, wave[name][0])), wave[name][2:]))
              for name in wave}
    joined["time"] = np.concatenate((early["time"], wave["time"][2:]))
    assert calibration.figures(joined, 1.8, 500e3)["f_mhz"] == pytest.approx(1.0, rel=1e-6)


def test_a_ring_with_too_few_edges_gives_zero():
    assert calibration.figures(record(edges=5), 1.8, 500e3) == {"f_mhz": 0.0}


@pytest.mark.parametrize("missing", ["v(xdut.vloc)", "i(vsupply)", "v(out)"])
def test_a_missing_column_fails(missing):
    with pytest.raises(SeedError, match="calibration record"):
        calibration.figures(record(drop=(missing,)), 1.8, 500e3)
