import math

import pytest

from kabringsizer import acm, relations
from kabringsizer.seed_inputs import STEP_LIMIT, Device, SeedError

MIM = {"mim_ff_per_um2": 2.0, "mim_ff_per_um": 0.15}


class Unit:
    """A device stub with a flat slope factor, for the relations that read n and I_S per square."""

    def __init__(self, sheet=1e-7, slope=1.4, temp=27.0):
        self.sheet = sheet
        self.thermal = acm.thermal_voltage(temp)
        self._slope = slope

    def slope(self, level):
        return self._slope


# SENSITIVITY AND COUPLING
def test_step_just_under_the_limit():
    # 2.302 * 0.14 / 1.45 = 0.22226, 1 - exp(-0.22226) = 0.19929
    assert relations.step_pct(0.14, 1.45) == pytest.approx(19.93, abs=0.005)
    assert relations.step_pct(0.14, 1.45) < STEP_LIMIT


def test_coupling_for_a_step_gives_that_step():
    # -1.45 ln(0.75) / 2.302 = 0.18121
    coupling = relations.coupling_for_step(1.45, 25.0)
    assert coupling == pytest.approx(0.18121, abs=5e-6)
    assert relations.step_pct(coupling, 1.45) == pytest.approx(25.0, abs=1e-9)
    assert relations.step_pct(coupling - 1e-4, 1.45) < 25.0


def test_hold_capacitance_meets_its_drift():
    # 2.15 fA for 60 s, 1.25 over 6 pH/min of 61.53 mV/pH at 37 C: 0.4368 pF
    sensor = relations.hold_capacitance(2.15e-15, 6.0, 1.25, 37.0)
    assert relations.per_ph(37.0) == pytest.approx(0.061525, abs=1e-6)
    assert sensor == pytest.approx(0.4368e-12, rel=1e-3)
    assert relations.hold_drift(2.15e-15, sensor, 37.0) == pytest.approx(6.0 / 1.25, rel=1e-12)


def test_reset_charge_time_by_hand():
    # 1.5 pF over 0.7 V at 100 nA is 10.5 us; 5 * 1.4 * 1.5 pF * 25.85 mV / 100 nA is 2.714 us
    thermal = acm.thermal_voltage(27.0)
    found = relations.reset_charge_time(1.5e-12, 0.7, 100e-9, 1.4, thermal)
    assert found == pytest.approx(10.5e-6 + 5 * 1.4 * 1.5e-12 * thermal / 100e-9, rel=1e-12)
    assert found == pytest.approx(13.21e-6, abs=0.01e-6)


@pytest.mark.parametrize("hold, total, sensor, capped", [
    (0.1e-12, (0.5e-12, 1.5e-12), 0.3 * (0.5e-12 + 0.2e-12), False),   # k over the least total
    (0.4e-12, (0.5e-12, 1.5e-12), 0.4e-12, False),                      # C_S for the hold drift
    (0.6e-12, (0.5e-12, 1.5e-12), 0.3 * (1.5e-12 + 0.2e-12), True),    # 1.8 pF past the greatest total
])
def test_coupling_capacitors_keep_k(hold, total, sensor, capped):
    found, ground, cut = relations.coupling_capacitors(0.3, 0.2e-12, hold, total)
    assert found == pytest.approx(sensor, rel=1e-12)
    assert cut is capped
    assert found / (found + ground + 0.2e-12) == pytest.approx(0.3, rel=1e-12)
    assert found + ground <= total[1] * (1 + 1e-12)


def test_coupling_capacitors_just_inside_the_greatest_total():
    # C_S / k - C_par = 1.5 pF exactly at C_S = 0.3 * 1.7 pF
    sensor, ground, capped = relations.coupling_capacitors(0.3, 0.2e-12, 0.3 * 1.7e-12 * (1 - 1e-9),
                                                          (0.5e-12, 1.5e-12))
    assert not capped
    assert relations.coupling_capacitors(0.3, 0.2e-12, 0.3 * 1.7e-12 * (1 + 1e-9), (0.5e-12, 1.5e-12))[2]


# MIM
def test_mim_side_undoes_the_capacitance():
    # 10 um a side: 200 fF of area and 6 fF of perimeter
    assert relations.mim_capacitance(10.0, MIM) == pytest.approx(206e-15, rel=1e-12)
    assert relations.mim_side(206e-15, MIM) == pytest.approx(10.0, rel=1e-9)


# BIAS
def test_reference_current_solves_the_beta_multiplier():
    unit = Unit(sheet=1e-5)
    current = relations.reference_current(unit, 500e3, 2.0, 2.0, 4)
    assert relations.beta_multiplier_voltage(unit, current, 2.0, 2.0, 4) == pytest.approx(current * 500e3, rel=1e-9)
    # deep in weak inversion V_R = phi_t ln 4 = 35.8 mV, so about 72 nA on 500 kOhm
    assert current == pytest.approx(acm.thermal_voltage(27.0) * math.log(4) / 500e3, rel=0.02)


# RING
def test_node_capacitance_by_hand():
    figures = {"gate_pull_up_ff_per_um2": 2.0, "gate_pull_down_ff_per_um2": 6.0, "junction_p_ff_per_um": 0.2,
               "junction_n_ff_per_um": 0.4, "node_wiring_ff": 8.0, "compared_node_wiring_ff": 34.0, **MIM}
    pull_up, pull_down = {"w": 3.0, "l": 1.0}, {"w": 2.0, "l": 0.15}
    # 6 + 1.8 + 0.6 + 0.8 = 9.2 fF of devices, 206 fF of load, (8 + 68) / 3 fF of wiring
    bare = relations.node_capacitance(figures, 3, pull_up, pull_down, 10.0, wiring=False)
    assert bare == pytest.approx(215.2e-15, rel=1e-12)
    wired = relations.node_capacitance(figures, 3, pull_up, pull_down, 10.0)
    assert wired - bare == pytest.approx(76e-15 / 3, rel=1e-12)
    # 0.4 * (30 + 2) + 0.3 * 30 = 21.8 fF
    assert relations.foot_capacitance(figures, 30.0, 2.0) == pytest.approx(21.8e-15, rel=1e-12)


def test_ring_frequency_by_hand():
    # shared drop 0.8 * 20 / 200 = 0.08 V, so 0.32 V starved: 100 nA / (6 * 200 fF * 0.32 V) = 260.4 kHz
    assert relations.shared_drop(0.8, 20e-15, 180e-15) == pytest.approx(0.08, rel=1e-12)
    assert relations.ring_frequency(100e-9, 3, 180e-15, 20e-15, 0.4, 0.8) == pytest.approx(260.42e3, rel=1e-4)


def test_ring_with_the_shared_drop_past_the_trip_drop_is_unstarved():
    assert relations.ring_frequency(100e-9, 3, 180e-15, 20e-15, 0.08, 0.8) == math.inf
    assert math.isfinite(relations.ring_frequency(100e-9, 3, 180e-15, 20e-15, 0.08 + 1e-6, 0.8))


def test_comparator_limit_by_hand():
    # 50 nA slews 18 fF by 0.9 V in 324 ns, a quarter period of 771.6 kHz, over 1.5: 514.4 kHz
    assert relations.comparator_limit(50e-9, 18.0, 1.8, 1.5) == pytest.approx(514.40e3, rel=1e-4)


# SMALL-SIGNAL FREQUENCY
def test_f0_of_the_reference_table_8():
    # N = 3, gds_p 7 nS, gds_n 38.14 nS, gm_sn 663.2 nS, gm_I 1 uS, C_L 285 fF: the foot of each stage sees a
    # third of the diode-connected ISFET, so kappa = 333.3 / (663.2 + 38.14 + 333.3) = 0.3222 and
    # f0 = tan(pi / 3) (7 + 0.3222 * 38.14) nS / (2 pi 285 fF) = 18.66 kHz, where the reference gives about 19 kHz
    weight = relations.kappa(663.2e-9, 38.14e-9, 1e-6 / 3)
    assert weight == pytest.approx(0.32217, abs=5e-5)
    assert relations.small_signal_frequency(3, 285e-15, 7e-9, 38.14e-9, weight) == pytest.approx(18.66e3, rel=1e-3)


def test_kappa_without_a_foot_conductance_leaves_the_pull_up_alone():
    assert relations.kappa(1e-6, 1e-7, 0.0) == 0.0
    assert relations.small_signal_frequency(3, 200e-15, 40e-9, 100e-9, 0.0) == pytest.approx(
        math.sqrt(3) * 40e-9 / (2 * math.pi * 200e-15), rel=1e-12)


@pytest.mark.parametrize("values", [(math.nan, 1e-7, 1e-6), (1e-6, -1e-9, 1e-6), (1e-6, 1e-7, None)])
def test_kappa_refuses_a_garbled_conductance(values):
    with pytest.raises(SeedError, match="not a conductance"):
        relations.kappa(*values)


@pytest.mark.parametrize("load, pull_up", [(0.0, 40e-9), (200e-15, 0.0), (math.inf, 40e-9), (200e-15, -1e-9)])
def test_f0_refuses_no_load_or_no_conductance(load, pull_up):
    with pytest.raises(SeedError, match="small-signal frequency"):
        relations.small_signal_frequency(3, load, pull_up, 0.0, 0.5)


def test_reverse_level_by_drain_voltage():
    thermal = acm.thermal_voltage(27.0)
    assert relations.reverse_level(0.05, 0.0, thermal) == pytest.approx(0.05, rel=1e-9)
    # weak inversion: i_r = i_f exp(-V_DS / phi_t) to first order
    assert relations.reverse_level(1e-3, 0.1, thermal) == pytest.approx(1e-3 * math.exp(-0.1 / thermal), rel=1e-3)


def flat_device(body=None, sigma=0.01):
    """A Device from a devices.json record with n = 1.4 at every level."""
    thermal = acm.thermal_voltage(27.0)
    rows = [[level, 0.0, float(acm.gm_over_id_acm(level, 1.4, thermal)), 1.4] for level in acm.LEVELS]
    record = {"l_um": 1.0, "vt0_v": 0.5, "is_a": 1e-6, "isq_a": 2e-7, "n": 1.4, "sigma": sigma, "saturation": rows}
    report = {"devices": {"dev": {"polarity": "n", "w_um": 5.0,
                                  "corners": {"tt": {"vds_lin_v": thermal / 2, "lengths": [record]}}}}}
    return Device(report, "dev", "tt", 1.0, 27.0, body)


def test_conductances_of_a_saturated_device_by_hand():
    # i_f = 1: g_f = 2 * 100 nA * 0.41421 / 25.865 mV = 3.2029 uS, gm = g_f / 1.4 = 2.2878 uS, which is I gm/ID
    device = flat_device()
    found = relations.conductances(device, 1.0, 0.0, 100e-9)
    assert found["gm"] == pytest.approx(100e-9 * device.gm_id[4], rel=1e-9)
    assert found["gm"] == pytest.approx(2.2878e-6, rel=1e-4)
    assert found["gds"] == pytest.approx(0.01 * found["gm"], rel=1e-12)
    assert found["gms"] == pytest.approx(1.4 * found["gm"], rel=1e-12)
    # with a body coefficient of 0.4 and the source at 0.1 V: 1 + 0.4 / (2 sqrt(0.9)) = 1.2108
    shifted = relations.conductances(flat_device(body=0.4), 1.0, 0.0, 100e-9, source=0.1)
    assert shifted["gms"] / shifted["gm"] == pytest.approx(1.21082, abs=1e-5)


def test_conductances_of_a_device_out_of_saturation():
    # 100 nA at i_f = 0.02 and i_r = 0.01 is I_S = 10 uA: g_f = 2 * 10 uA * 0.0099505 / 25.865 mV = 7.6942 uS
    # and g_r = 2 * 10 uA * 0.0049876 / 25.865 mV = 3.8567 uS
    found = relations.conductances(flat_device(sigma=0.0), 0.02, 0.01, 100e-9)
    assert found["gds"] == pytest.approx(3.8567e-6, rel=1e-4)
    assert found["gm"] == pytest.approx((7.6942e-6 - 3.8567e-6) / 1.4, rel=1e-4)


def test_source_current_undoes_gate_for():
    device = flat_device(body=0.4)
    gate = device.gate_for(300e-9, 10.0, 1.0, source=0.2, drain=0.8)
    assert device.source_current(10.0, 1.0, gate, 0.2, 0.8) == pytest.approx(300e-9, rel=1e-6)


def test_channel_levels_from_drain_to_saturation():
    device = flat_device()
    forward, reverse = device.channel_levels(0.45, 0.0)
    assert reverse == pytest.approx(forward, rel=1e-9)
    forward, reverse = device.channel_levels(0.45, 0.5)
    assert reverse < 1e-6 * forward
    assert device.sheet * forward == pytest.approx(device.current(1.0, 1.0, 0.45, drain=0.5), rel=1e-6)


def test_area_counts_the_bias_decoupling_by_hand():
    # MBQ and MBR of 1/0.15 um and a 30 x 30 um MiM on top of a table without them
    side = {"w": 1.0, "l": 1.0}
    bias = {"unit_n": side, "ratio": 1, "unit_p": side, "cascode_n": side, "cascode_bias": side, "cascode_p": side,
            "startup_pull_up": side, "startup_sense": side, "startup_inject": side,
            "resistor": {"l": 1.0, "segments": 1}}
    tables = {"bias": bias, "reset": {"feed_units": 1, "replica_units": 1, "switch": side},
              "follower": {"device": side, "replica": side, "level": side, "bleed_units": 1, "feed_units": 1,
                           "vloc_decap": side, "vfol_decap": side},
              "ring": {"stages": 3, "sense": side, "pull_up": side, "pull_down": side, "hold": side,
                       "hold_inverter": side, "load": side},
              "coupling": {"sensor": side, "ground": side},
              "output": {name: side for name in ("tail", "pair", "mirror", "load", "gain", "inverter_p", "inverter_n",
                                                  "driver_p", "driver_n")}}
    plain = relations.area_parts(tables, {"resistor_width": 0.35})
    tables["bias"] = dict(bias, vbp_switch={"w": 1.0, "l": 0.15}, vbp_decap={"w": 30.0, "l": 30.0})
    decoupled = relations.area_parts(tables, {"resistor_width": 0.35})
    assert decoupled["devices"] - plain["devices"] == pytest.approx(2 * 0.15)
    assert decoupled["capacitors"] - plain["capacitors"] == pytest.approx(900.0)
