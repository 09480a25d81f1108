from . import acm
from .seed_inputs import SeedError

FEED_HEADROOM = 0.05                   # above 4 phi_t
SENSE_HEADROOM = 4.0                   # phi_t across each sense device at the trip point, pH 4

TEXT = {"feed": "the source feeding vfol over 4 phi_t + 50 mV",
        "vloc": "vloc at pH 4 over the floor",
        "sense": "each sense device over 4 phi_t at the trip point, pH 4"}


def check_feed(vdd, vfol, temp, corner):
    """The source that feeds vfol keeps at least 4 phi_t + 50 mV."""
    need = 4 * acm.thermal_voltage(temp) + FEED_HEADROOM
    margin = vdd - vfol - need
    if not margin >= 0:
        raise SeedError(f"headroom check feed fails at {corner}, {vdd:g} V: the source feeding vfol keeps "
                        f"{1e3 * (vdd - vfol):.1f} mV against {1e3 * need:.1f} mV, margin {1e3 * margin:.1f} mV")
    return margin


def check_vloc(vloc, floor, corner, vdd):
    """vloc at pH 4, with the follower's droop from pH 10 in it, stays above the floor."""
    margin = vloc - floor
    if not margin >= 0:
        raise SeedError(f"headroom check vloc fails at {corner}, {vdd:g} V: vloc at pH 4 is {vloc:.3f} V against "
                        f"the floor of {floor:g} V, margin {1e3 * margin:.1f} mV")
    return margin


def check_sense(foot, temp, corner, vdd):
    """Each sense device keeps at least 4 phi_t across it at the trip point at pH 4."""
    need = SENSE_HEADROOM * acm.thermal_voltage(temp)
    margin = foot - need
    if not margin >= 0:
        raise SeedError(f"headroom check sense fails at {corner}, {vdd:g} V: the sense device keeps "
                        f"{1e3 * foot:.1f} mV at the trip point at pH 4 against {1e3 * need:.1f} mV, "
                        f"margin {1e3 * margin:.1f} mV")
    return margin


def check_all(corner, temp, vdd, vfol, vloc, floor, foot):
    """The three checks at one corner and supply, in the report's order; the first miss raises."""
    return {"feed": check_feed(vdd, vfol, temp, corner),
            "vloc": check_vloc(vloc, floor, corner, vdd),
            "sense": check_sense(foot, temp, corner, vdd)}
