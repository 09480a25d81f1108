import json
import math
import tomllib
from pathlib import Path

import numpy as np

from . import ROOT, acm, kit as kits

PH_LEVELS = (4, 7, 10)
SPEED_RATIO = 5.0                      # pull-up current at full drive over the pH 4 sense current
LEVEL_LIMIT = 0.1                      # sense inversion level at pH 4, fast and hot
LEVEL_TARGET = 0.07
STEP_LIMIT = 20.0                      # sensitivity row, %
STEP_MARGIN = 1.25
COUPLING = 0.3
RING_CURRENT = (0.2e-6, 0.25e-6, 0.6e-6)  # all stages at pH 7: least, target at tt, greatest
MIM_TOTAL = (0.5e-12, 1.5e-12)         # C_S + C_G
BUDGET = {"bias_replica": 0.5e-6, "bleed": 0.3e-6, "total": 3.0e-6}
RESET_TIME = 20e-6
TRAPPED = 0.3
HOLD_LIMIT = 6.0                       # pH/min at 37 C
HOLD_MARGIN = 1.25
BODY_TEMP = 37.0
FEED_HEADROOM = 0.05                   # above 4 phi_t
SENSE_HEADROOM = 4.0                   # phi_t across each sense device at the trip point, pH 4
VLOC_RIPPLE = 0.02                     # of the ring's own charge per edge on the vloc decap
VFOL_DIVIDER = 50.0                    # vfol decap over the overlap from vdd, so 50 mV of ripple puts 1 mV on vfol
OVERLAP_FF_PER_UM = 0.3
OUTPUT_LOAD = 50e-15
STAGES = (3, 5, 7, 9, 11)
SPEED_MARGIN = 1.5                     # comparator slew against a quarter of the fastest ring period
SHARE_LIMIT = 0.5                      # unstarved fall from the foot's charge, as a share of the trip drop
BIAS_BRANCHES = 3
SURFACE = 0.8                          # 2 phi_F for the body effect, V


class SeedError(Exception):
    pass


# WORST CORNER
def _finite(values, what):
    if not values:
        raise SeedError(f"{what}: no values")
    for corner, value in values.items():
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SeedError(f"{what}: {value!r} at {corner} is not a finite number")
    return values


def least(values, what="least"):
    """The corner with the least value and that value; NaN or a missing value is an error."""
    corner = min(_finite(values, what), key=lambda name: values[name])
    return corner, values[corner]


def greatest(values, what="greatest"):
    corner = max(_finite(values, what), key=lambda name: values[name])
    return corner, values[corner]


# INPUTS
def load_devices(path, kit):
    """devices.json of the characterise step, checked for every device type and corner the seed reads."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise SeedError(f"{path}: no such file; run kabringsizer {kit['kit']} characterise") from None
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SeedError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("devices"), dict):
        raise SeedError(f"{path}: no devices table")
    if report.get("kit") != kit["kit"]:
        raise SeedError(f"{path}: characterises kit {report.get('kit')!r}, not {kit['kit']!r}")
    corners = [corner["name"] for corner in kit["corner"]]
    for name in sorted({value for key, value in kit["seed"].items() if key in DEVICE_ROLES}):
        device = report["devices"].get(name)
        if not isinstance(device, dict) or not isinstance(device.get("corners"), dict):
            raise SeedError(f"{path}: device {name} is not characterised")
        for corner in corners:
            entry = device["corners"].get(corner)
            if not isinstance(entry, dict) or not entry.get("lengths"):
                raise SeedError(f"{path}: device {name} has no figures at corner {corner}")
            for record in entry["lengths"]:
                _check_record(record, f"{path}: {name} at {corner}")
    return report


RECORD_KEYS = ("l_um", "vt0_v", "is_a", "isq_a", "n", "sigma")


def _check_record(record, where):
    if not isinstance(record, dict):
        raise SeedError(f"{where}: a length's record is not a table")
    for key in RECORD_KEYS:
        value = record.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SeedError(f"{where}: {key} is missing or not a finite number")
    table = record.get("saturation")
    if not isinstance(table, list) or len(table) < 2:
        raise SeedError(f"{where}, L = {record['l_um']}: the saturation table has fewer than two rows")
    for row in table:
        if (not isinstance(row, list) or len(row) != 4
                or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in row)):
            raise SeedError(f"{where}, L = {record['l_um']}: garbled saturation row {row!r}")


def load_limits(kit):
    path = ROOT / kit["limits"]
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SeedError(f"{path}: {error}") from None
    rows = {row["name"]: row for row in limits.get("spec", [])}
    for name in ("sensitivity", "supply_current", "area"):
        if name not in rows:
            raise SeedError(f"{path}: no row {name}")
    return rows


def load_carried(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SeedError(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SeedError(f"{path}: {error}") from None


# DEVICE FIGURES
DEVICE_ROLES = ("sense", "pull_up", "pull_down", "follower", "level", "bias_unit", "mirror")


class Device:
    """One device type at one corner, from the record of the characterised length nearest the one asked for."""

    def __init__(self, report, name, corner, length, temp, body=None):
        device = report["devices"][name]
        entry = device["corners"][corner]
        lengths = [record["l_um"] for record in entry["lengths"]]
        nearest = min(range(len(lengths)), key=lambda index: abs(math.log(lengths[index] / length)))
        record = entry["lengths"][nearest]
        self.name = name
        self.polarity = device["polarity"]
        self.width = device["w_um"]
        self.length = record["l_um"]
        self.vt0 = record["vt0_v"]
        self.specific = record["is_a"]
        self.sheet = record["isq_a"]
        self.sigma = record["sigma"]
        self.linear = entry["vds_lin_v"]
        self.thermal = acm.thermal_voltage(temp)
        self.body = body
        table = np.array(record["saturation"], dtype=float)
        self.levels, self.gates, self.gm_id, self.slopes = table.T

    def slope(self, level):
        """n at inversion level i_f from the gm/ID table, held at the table's ends."""
        return float(np.interp(math.log(max(level, 1e-30)), np.log(self.levels), self.slopes))

    # nMOS: inverse UICM with n at the operating point
    def current(self, width, length, gate, source=0.0, drain=None):
        """Saturated drain current, bulk at 0 V. DIBL moves the threshold from VT0 by sigma per volt of V_DS."""
        drain_source = (drain - source) if drain is not None else 0.5
        threshold = self.vt0 - self.sigma * (drain_source - self.linear)
        level = 0.1
        for _ in range(20):
            slope = self.slope(level)
            level = float(acm.inversion_level(((gate - threshold) / slope - source) / self.thermal))
        return self.sheet * width / length * level

    def body_shift(self, source):
        """Rise of the threshold with the source above the bulk, gamma (sqrt(2 phi_F + V_SB) - sqrt(2 phi_F))."""
        if self.body is None:
            raise SeedError(f"{self.name}: no body-effect figure in the kit file for a source at {source:.3f} V")
        return self.body * (math.sqrt(SURFACE + source) - math.sqrt(SURFACE))

    def gate_for(self, current, width, length, source=0.0, drain=None):
        """Gate voltage for a saturated current, bulk at 0 V; drain=None for a diode. A source above ground
        takes the body effect as a threshold shift, because the ACM's n V_S overstates it there."""
        level = current / (self.sheet * width / length)
        slope = self.slope(level)
        shift = self.body_shift(source) if source > 0 else 0.0
        gate = source + self.vt0 + shift + slope * self.thermal * float(acm.uicm(level))
        for _ in range(30):
            drain_source = (gate if drain is None else drain) - source
            threshold = self.vt0 + shift - self.sigma * (drain_source - self.linear)
            gate = source + threshold + slope * self.thermal * float(acm.uicm(level))
        return gate

    def source_for(self, current, width, length, gate, drain):
        """Source voltage of a saturated nMOS with its bulk at 0 V, as in a follower."""
        source = 0.0
        for _ in range(60):
            source = 0.5 * source + 0.5 * (source + gate - self.gate_for(current, width, length, source, drain))
            source = max(source, 1e-6)
        return source

    # pMOS: the saturation table, with the source on the bulk
    def table_current(self, width, source_gate):
        """Saturated current at |V_GS| from the table, extended past its ends by the end rows' gm/ID."""
        if source_gate <= self.gates[0]:
            log_level = math.log(self.levels[0]) + self.gm_id[0] * (source_gate - self.gates[0])
        elif source_gate >= self.gates[-1]:
            log_level = math.log(self.levels[-1]) + self.gm_id[-1] * (source_gate - self.gates[-1])
        else:
            log_level = float(np.interp(source_gate, self.gates, np.log(self.levels)))
        return math.exp(log_level) * self.specific * width / self.width

    def table_gate(self, current, width):
        log_level = math.log(current / (self.specific * width / self.width))
        logs = np.log(self.levels)
        if log_level <= logs[0]:
            return float(self.gates[0] + (log_level - logs[0]) / self.gm_id[0])
        if log_level >= logs[-1]:
            return float(self.gates[-1] + (log_level - logs[-1]) / self.gm_id[-1])
        return float(np.interp(log_level, logs, self.gates))


# RELATIONS
def step_pct(coupling, slope, alpha=1.0):
    """Share of frequency lost per pH step, 1 - exp(-2.302 k alpha / n), in %."""
    return 100.0 * (1.0 - math.exp(-2.302 * coupling * alpha / slope))


def per_ph(temp, alpha=1.0):
    """Electrode potential per pH, 2.302 kT/q alpha."""
    return 2.302 * acm.thermal_voltage(temp) * alpha


def mim_side(capacitance, figures):
    """Side of a square MiM of this capacitance, area and perimeter terms."""
    area, edge = figures["mim_ff_per_um2"] * 1e-15, figures["mim_ff_per_um"] * 1e-15
    return (-4 * edge + math.sqrt(16 * edge * edge + 4 * area * capacitance)) / (2 * area)


def mim_capacitance(side, figures):
    return figures["mim_ff_per_um2"] * 1e-15 * side * side + figures["mim_ff_per_um"] * 1e-15 * 4 * side


def beta_multiplier_voltage(unit, current, width, length, ratio):
    """Voltage on the resistor for a reference current. MB1 and the K units of MB2 share V_P, so
    V_R = phi_t (uicm(i_1) - uicm(i_1 / K)); the DIBL of MB2 under its cascode is left out."""
    level = current / (unit.sheet * width / length)
    return unit.thermal * float(acm.uicm(level) - acm.uicm(level / ratio))


def reference_current(unit, resistance, width, length, ratio):
    """The beta multiplier's current for a resistance, by bisection on ln I."""
    low, high = math.log(1e-10), math.log(1e-5)
    for _ in range(100):
        middle = 0.5 * (low + high)
        current = math.exp(middle)
        if beta_multiplier_voltage(unit, current, width, length, ratio) > current * resistance:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


# HEADROOM CHECKS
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


# SIZING
SEED_KEYS = {
    "sense": str, "sense_length": float, "switch": str, "pull_up": str, "pull_up_length": float, "pull_down": str,
    "follower": str, "follower_length": float, "level": str, "level_width": float, "min_width": float,
    "bias_unit": str, "mirror": str, "vdd_low": float, "vloc_floor": float, "vfol_range": list,
    "resistor": str, "resistor_width": float, "resistor_ohm_per_um": dict, "segment_max": float, "mim": str,
    "mim_ff_per_um2": float, "mim_ff_per_um": float, "mim_side_min": float, "mim_side_max": float,
    "gate_sense_ff_per_um2": float, "gate_pull_up_ff_per_um2": float, "gate_pull_down_ff_per_um2": float,
    "junction_n_ff_per_um": float, "junction_p_ff_per_um": float, "fg_wiring_ff": float,
    "node_wiring_ff": float, "compared_node_wiring_ff": float, "comparator_node_ff": float,
    "hold_leakage_fa": float, "gate_leakage_fa_per_um2": float, "layout_factor": float,
    "transient_options": str, "body_effect": dict, "vloc_margin": float, "feed_margin": float,
}
FOLLOWER_LEVEL = 1.0                   # follower inversion level at pH 4, fast and hot


def targets(kit):
    """The kit file's [seed] table, every key present and of its kind."""
    where = f"kits/{kit['kit']}.toml [seed]"
    try:
        table = kits.need(kit, "seed", dict, f"kits/{kit['kit']}.toml")
        found = {key: kits.need(table, key, kind, where) for key, kind in SEED_KEYS.items()}
    except kits.KitError as error:
        raise SeedError(str(error)) from None
    corners = {corner["name"] for corner in kit["corner"]}
    if set(found["resistor_ohm_per_um"]) != corners:
        raise SeedError(f"{where}: resistor_ohm_per_um must name every corner")
    return found


def up(value, step=0.01):
    return round(math.ceil(value / step - 1e-9) * step, 6)


def special_corners(kit):
    """The fast, hot corner and the slow, cold one."""
    corners = kit["corner"]
    fast = [corner for corner in corners if corner["process"] == "ff"]
    slow = [corner for corner in corners if corner["process"] == "ss"]
    if not fast or not slow:
        raise SeedError(f"{kit['kit']}: the seed needs an ff and an ss corner")
    return (max(fast, key=lambda corner: corner["temp"])["name"],
            min(slow, key=lambda corner: corner["temp"])["name"])


class Seed:
    """The block's core sizes from the device figures, for one stage count and one guess of C_fg."""

    def __init__(self, kit, report, carried, stages, floating, coupling, reset_gate):
        self.kit, self.report, self.carried = kit, report, carried
        self.figures = targets(kit)
        self.corners = {corner["name"]: corner for corner in kit["corner"]}
        self.fast, self.slow = special_corners(kit)
        self.stages = stages
        self.sizes = {}
        self.estimates = {}
        self.notes = []
        self._bias(floating, reset_gate)
        self._sense(coupling)
        self._coupling()
        self._follower()
        self._ring()
        self._decoupling()
        self._budget()
        self._area()

    def check_headroom(self):
        """The three headroom checks at the slow, cold corner and the low supply; each raises on a miss."""
        corner = self.corners[self.slow]
        vdd = self.figures["vdd_low"]
        return {"feed": check_feed(vdd, self.vfol[self.slow], corner["temp"], self.slow),
                "vloc": check_vloc(self.vloc[self.slow, 4], self.figures["vloc_floor"], self.slow, vdd),
                "sense": check_sense(self.foot[self.slow], corner["temp"], self.slow, vdd)}

    def device(self, role, corner, length):
        name = self.figures[role] if role in self.figures else role
        return Device(self.report, name, corner, length, self.corners[corner]["temp"],
                      self.figures["body_effect"].get(name))

    def per_corner(self, function):
        return {name: function(name) for name in self.corners}

    # BIAS AND REPLICA
    def _bias(self, floating, reset_gate):
        unit = self.carried["bias"]["unit_n"]
        ratio = self.carried["bias"]["ratio"]
        ohms = self.figures["resistor_ohm_per_um"]
        slow = self.device("sense", self.slow, self.figures["sense_length"])
        slope = slow.slope(slow.levels[0])
        for feed in range(1, 13):
            reference = BUDGET["bias_replica"] / (BIAS_BRANCHES + feed)
            device = self.device("bias_unit", "tt", unit["l"])
            resistance = beta_multiplier_voltage(device, reference, unit["w"], unit["l"], ratio) / reference
            length = resistance / ohms["tt"]
            currents = self.per_corner(lambda corner: reference_current(
                self.device("bias_unit", corner, unit["l"]), ohms[corner] * length, unit["w"], unit["l"], ratio))
            replica = currents[self.slow] * feed
            thermal = acm.thermal_voltage(self.corners[self.slow]["temp"])
            charge = floating * (reset_gate + TRAPPED) / replica + 5 * slope * floating * thermal / replica
            if charge <= RESET_TIME / 2:
                break
        else:
            raise SeedError(f"no replica feed up to 12 units charges C_fg within {RESET_TIME / 2 * 1e6:g} us")
        segments = max(1, math.ceil(length / self.figures["segment_max"]))
        self.sizes["bias.resistor"] = {"w": self.figures["resistor_width"], "l": up(length / segments),
                                       "segments": segments}
        self.resistance = {corner: ohms[corner] * segments * up(length / segments) for corner in self.corners}
        self.reference = self.per_corner(lambda corner: reference_current(
            self.device("bias_unit", corner, unit["l"]), self.resistance[corner], unit["w"], unit["l"], ratio))
        currents = self.reference
        self.replica_feed = feed
        self.estimates["reference_na"] = {corner: 1e9 * value for corner, value in currents.items()}
        self.estimates["reset_charge_us"] = {self.slow: 1e6 * charge}

    # SENSE DEVICES
    def _sense(self, coupling):
        length = self.figures["sense_length"]
        replica = {corner: self.replica_feed * self.reference[corner] for corner in self.corners}
        units = max(1, round(self.stages * replica["tt"] / RING_CURRENT[1]))
        device = {corner: self.device("sense", corner, length) for corner in self.corners}
        pinned = {corner: replica[corner] / units for corner in self.corners}

        # width from the inversion level at pH 4, fast and hot
        fast = device[self.fast]
        rise = 3 * coupling * per_ph(self.corners[self.fast]["temp"])
        level = LEVEL_TARGET
        for _ in range(20):
            slope = fast.slope(level)
            level = float(acm.inversion_level(float(acm.uicm(LEVEL_TARGET)) - rise / (slope * fast.thermal)))
        width = up(pinned[self.fast] * length / (fast.sheet * level))
        self.sizes["ring.sense"] = {"w": width, "l": length}
        self.sizes["ring.sense_model"] = self.figures["sense"]
        self.sizes["reset.switch_model"] = self.figures["switch"]
        self.sizes["reset.replica_units"] = units
        self.sizes["reset.feed_units"] = self.replica_feed
        self.sense_device = device
        self.pinned = pinned
        self.replica = replica
        self.reset_gate = {corner: device[corner].gate_for(pinned[corner], width, length) for corner in self.corners}

    def sense_current(self, corner, ph):
        size = self.sizes["ring.sense"]
        gate = self.reset_gate[corner] + self.coupling * per_ph(self.corners[corner]["temp"]) * (7 - ph)
        return self.sense_device[corner].current(size["w"], size["l"], gate, drain=self.reset_gate[corner])

    def sense_level(self, corner, ph):
        size = self.sizes["ring.sense"]
        return self.sense_current(corner, ph) / (self.sense_device[corner].sheet * size["w"] / size["l"])

    # COUPLING
    def _coupling(self):
        size = self.sizes["ring.sense"]
        figures = self.figures
        parasitic = 1e-15 * (self.stages * figures["gate_sense_ff_per_um2"] * size["w"] * size["l"]
                             + figures["fg_wiring_ff"])
        levels = {corner: self.pinned[corner] / (self.sense_device[corner].sheet * size["w"] / size["l"])
                  for corner in self.corners}
        slopes = {corner: self.sense_device[corner].slope(levels[corner]) for corner in self.corners}
        needed = {corner: -slopes[corner] * math.log(1 - STEP_LIMIT * STEP_MARGIN / 100) / 2.302
                  for corner in self.corners}
        coupling = max(COUPLING, greatest(needed, "coupling needed for the step")[1])

        leakage = 1e-15 * (figures["hold_leakage_fa"] + figures["gate_leakage_fa_per_um2"] * self.stages
                           * size["w"] * size["l"])
        hold = leakage * 60 * HOLD_MARGIN / (HOLD_LIMIT * per_ph(BODY_TEMP))
        sensor = max(hold, coupling * (MIM_TOTAL[0] + parasitic))
        if sensor / coupling - parasitic > MIM_TOTAL[1]:
            self.notes.append(f"C_S for the hold drift ({1e12 * hold:.2f} pF) needs C_S + C_G above "
                              f"{1e12 * MIM_TOTAL[1]:g} pF, so C_S + C_G is held at that and the hold drift is missed")
            sensor = coupling * (MIM_TOTAL[1] + parasitic)
        ground = sensor / coupling - sensor - parasitic
        if ground <= 0:
            raise SeedError(f"coupling {coupling:.3f} cannot be reached over {1e15 * parasitic:.0f} fF of C_par")
        sides = {}
        for name, value in (("coupling.sensor", sensor), ("coupling.ground", ground)):
            side = round(mim_side(value, figures), 1)
            if side > figures["mim_side_max"]:
                raise SeedError(f"{name}: {1e12 * value:.2f} pF needs a MiM of {side:g} um, more than "
                                f"{figures['mim_side_max']:g} um a side")
            sides[name] = side
            self.sizes[name] = {"w": side, "l": side}
        sensor = mim_capacitance(sides["coupling.sensor"], figures)
        ground = mim_capacitance(sides["coupling.ground"], figures)
        self.floating = sensor + ground + parasitic
        self.coupling = sensor / self.floating
        self.parasitic = parasitic
        self.hold_leakage = leakage
        self.estimates["coupling"] = {"tt": self.coupling}
        self.estimates["slope_ph7"] = slopes
        self.estimates["step_pct"] = {corner: step_pct(self.coupling, slopes[corner]) for corner in self.corners}
        self.estimates["hold_drift_ph_per_min"] = {"tt": leakage * 60 / (sensor * per_ph(BODY_TEMP))}
        self.estimates["c_fg_pf"] = {"tt": 1e12 * self.floating}

    # FOLLOWER AND ITS GATE STACK
    def follower_current(self, corner, ph):
        return self.bleed * self.reference[corner] + self.stages * self.sense_current(corner, ph)

    def _follower(self):
        figures = self.figures
        length = figures["follower_length"]
        slow = self.corners[self.slow]
        self.bleed = max(1, round(BUDGET["bleed"] / self.reference["tt"]))
        self.sizes["follower.bleed_units"] = self.bleed
        target = figures["vloc_floor"] + figures["vloc_margin"]
        ceiling = min(figures["vfol_range"][1],
                      figures["vdd_low"] - 4 * acm.thermal_voltage(slow["temp"]) - FEED_HEADROOM
                      - figures["feed_margin"])

        # follower width from the feed's headroom at the slow corner and its level at the fast one
        device = self.device("follower", self.slow, length)
        current = self.follower_current(self.slow, 4)
        low, high = math.log(figures["min_width"]), math.log(1e4)
        for _ in range(60):
            middle = 0.5 * (low + high)
            if device.gate_for(current, math.exp(middle), length, target, figures["vdd_low"]) > ceiling:
                low = middle
            else:
                high = middle
        width = math.exp(high)
        fast = self.device("follower", self.fast, length)
        width = max(width, self.follower_current(self.fast, 4) * length / (fast.sheet * FOLLOWER_LEVEL))
        width = up(width)
        self.sizes["follower.device"] = {"w": width, "l": length}

        # the decap sets the stack's feed, which must charge it within a quarter of the reset time
        feed_width = self.carried["bias"]["unit_p"]["w"]
        decap = VFOL_DIVIDER * OVERLAP_FF_PER_UM * 1e-15 * (width + 2 * feed_width)
        side = up(max(mim_side(decap, figures), figures["mim_side_min"]), 0.1)
        self.sizes["follower.vfol_decap"] = {"w": side, "l": side}
        decap = mim_capacitance(side, figures)
        feed = max(1, math.ceil(decap * ceiling / (self.reference[self.slow] * RESET_TIME / 4)))
        self.feed = feed
        self.sizes["follower.feed_units"] = feed

        # replica of the follower at the same current density at tt, pH 7
        stack = feed * self.reference["tt"]
        replica_width = up(max(width * stack / self.follower_current("tt", 7), figures["min_width"]))
        self.sizes["follower.replica"] = {"w": replica_width, "l": length}

        # the level device sets vx near the target for vloc at the slow corner
        level_device = self.device("level", self.slow, 16.0)
        stack_slow = feed * self.reference[self.slow]
        level_width = figures["level_width"]
        if level_device.polarity == "n":
            unit = level_device.current(1.0, 1.0, target, drain=target)
            level_length = level_width * unit / stack_slow
        else:
            level_length = level_device.length * level_device.table_current(level_width, target) / stack_slow
        self.sizes["follower.level"] = {"w": level_width, "l": up(level_length, 0.1)}

        vx, vfol, vloc = {}, {}, {}
        for corner in self.corners:
            stack_current = feed * self.reference[corner]
            size = self.sizes["follower.level"]
            level_device = self.device("level", corner, size["l"])
            if level_device.polarity == "n":
                vx[corner] = level_device.gate_for(stack_current, size["w"], size["l"])
            else:
                vx[corner] = level_device.table_gate(stack_current * size["l"] / level_device.length, size["w"])
            replica = self.device("follower", corner, length)
            vfol[corner] = replica.gate_for(stack_current, replica_width, length, source=vx[corner])
            follower = self.device("follower", corner, length)
            for ph in PH_LEVELS:
                vloc[corner, ph] = follower.source_for(self.follower_current(corner, ph), width, length,
                                                       vfol[corner], figures["vdd_low"])
        self.vx, self.vfol, self.vloc = vx, vfol, vloc
        self.estimates["vx_v"] = vx
        self.estimates["vfol_v"] = vfol
        for ph in PH_LEVELS:
            self.estimates[f"vloc_ph{ph}_v"] = {corner: vloc[corner, ph] for corner in self.corners}
        self.estimates["droop_mv"] = {corner: 1e3 * (vloc[corner, 10] - vloc[corner, 4]) for corner in self.corners}

    # RING
    def node_capacitance(self, load_side, wiring=True):
        figures = self.figures
        pull_up = self.sizes["ring.pull_up"]
        pull_down = self.carried["ring"]["pull_down"]
        own = 1e-15 * (figures["gate_pull_up_ff_per_um2"] * pull_up["w"] * pull_up["l"]
                       + figures["gate_pull_down_ff_per_um2"] * pull_down["w"] * pull_down["l"]
                       + figures["junction_p_ff_per_um"] * pull_up["w"]
                       + figures["junction_n_ff_per_um"] * pull_down["w"])
        wires = 1e-15 * (figures["node_wiring_ff"] * (self.stages - 2) + 2 * figures["compared_node_wiring_ff"])
        return own + (wires / self.stages if wiring else 0.0) + mim_capacitance(load_side, figures)

    def foot_capacitance(self):
        """The node between a pull-down and its sense device: both junctions and the sense device's overlap."""
        figures = self.figures
        sense = self.sizes["ring.sense"]["w"]
        pull_down = self.carried["ring"]["pull_down"]["w"]
        return 1e-15 * (figures["junction_n_ff_per_um"] * (sense + pull_down) + OVERLAP_FF_PER_UM * sense)

    def trip_drop(self, corner, ph):
        """How far a node falls from vloc before the next pull-up passes the sense current."""
        device = self.device("pull_up", corner, self.figures["pull_up_length"])
        size = self.sizes["ring.pull_up"]
        current = self.sense_current(corner, ph) * size["l"] / device.length
        return device.table_gate(current, size["w"])

    def shared_drop(self, corner, ph, load_side=None, wiring=True):
        """The fall that charge sharing with the foot gives a node as its pull-down turns on, unstarved: the
        foot has been drained to ground through the sense device while the node stood at vloc."""
        load_side = self.sizes["ring.load"]["w"] if load_side is None else load_side
        foot = self.foot_capacitance()
        return self.vloc[corner, ph] * foot / (foot + self.node_capacitance(load_side, wiring))

    def frequency(self, corner, ph, load_side=None, wiring=True):
        """I(M_S) / (2 N C V_trip), with the foot's charge in C and the shared drop out of V_trip."""
        load_side = self.sizes["ring.load"]["w"] if load_side is None else load_side
        starved = self.trip_drop(corner, ph) - self.shared_drop(corner, ph, load_side, wiring)
        if starved <= 0:
            return math.inf
        capacitance = self.node_capacitance(load_side, wiring) + self.foot_capacitance()
        return self.sense_current(corner, ph) / (2 * self.stages * capacitance * starved)

    def small_signal(self, corner, ph):
        """f0 = tan(pi / N) gds / (2 pi C_L), with gds of the pull-up in saturation at the sense current from its
        DIBL coefficient, gm sigma, and C_L the node on the schematic."""
        device = self.device("pull_up", corner, self.figures["pull_up_length"])
        current = self.sense_current(corner, ph)
        output = current * abs(device.sigma) / (device.slope(device.levels[0]) * device.thermal)
        load = self.node_capacitance(self.sizes["ring.load"]["w"], wiring=False)
        return math.tan(math.pi / self.stages) * output / (2 * math.pi * load)

    def mirrored(self, corner, size):
        """Current of a pMOS on vbp at the bias diode's V_SG."""
        unit = self.carried["bias"]["unit_p"]
        diode = self.device("mirror", corner, unit["l"])
        gate = diode.table_gate(self.reference[corner] * unit["l"] / diode.length, unit["w"])
        device = self.device("mirror", corner, size["l"])
        return device.table_current(size["w"], gate) * device.length / size["l"]

    def _ring(self):
        figures = self.figures
        length = figures["pull_up_length"]
        widths = {}
        for corner in self.corners:
            device = self.device("pull_up", corner, length)
            full = device.table_current(1.0, self.vloc[corner, 4]) * device.length / length
            widths[corner] = SPEED_RATIO * self.sense_current(corner, 4) / full
        self.sizes["ring.pull_up"] = {"w": up(max(greatest(widths, "pull-up width")[1], figures["min_width"])),
                                      "l": length}
        self.sizes["ring.stages"] = self.stages

        # load: the least MiM that keeps charge sharing with the foot to half the trip drop at pH 7 and the
        # fastest ring under the comparator's limit
        comparator = {corner: self.mirrored(corner, self.carried["output"]["tail"]) for corner in self.corners}
        limit = {corner: comparator[corner] / (4 * SPEED_MARGIN * 1e-15 * figures["comparator_node_ff"]
                                               * self.kit["vdd"] / 2) for corner in self.corners}
        side = figures["mim_side_min"]
        shared = None
        while side < figures["mim_side_max"]:
            if shared is None and all(self.shared_drop(corner, 7, side) <= SHARE_LIMIT * self.trip_drop(corner, 7)
                                      for corner in self.corners):
                shared = side
            if shared is not None and self.frequency(self.fast, 4, side) <= limit[self.fast]:
                break
            side = round(side + 0.1, 6)
        self.sizes["ring.load"] = {"w": side, "l": side}
        self.comparator_limit = limit
        self.comparator_binds = shared is None or side > shared

        pull_down = self.carried["ring"]["pull_down"]
        margins = {}
        for corner in self.corners:
            vloc = self.vloc[corner, 4]
            out = vloc - self.trip_drop(corner, 4)
            device = self.device("pull_down", corner, pull_down["l"])
            foot = device.source_for(self.sense_current(corner, 4), pull_down["w"], pull_down["l"], vloc, out)
            margins[corner] = min(foot, out)
        self.foot = margins
        self.estimates["foot_ph4_mv"] = {corner: 1e3 * value for corner, value in margins.items()}
        self.estimates["speed_ratio"] = {
            corner: SPEED_RATIO * self.sizes["ring.pull_up"]["w"] / widths[corner] for corner in self.corners}
        self.estimates["comparator_limit_mhz"] = {corner: 1e-6 * value for corner, value in limit.items()}
        for ph in PH_LEVELS:
            self.estimates[f"sense_ph{ph}_na"] = {corner: 1e9 * self.stages * self.sense_current(corner, ph)
                                                  for corner in self.corners}
            self.estimates[f"f_ph{ph}_mhz"] = {corner: 1e-6 * self.frequency(corner, ph) for corner in self.corners}
            self.estimates[f"f_schematic_ph{ph}_mhz"] = {corner: 1e-6 * self.frequency(corner, ph, wiring=False)
                                                         for corner in self.corners}
        self.estimates["f0_ph7_mhz"] = {corner: 1e-6 * self.small_signal(corner, 7) for corner in self.corners}
        self.estimates["level_ph4"] = {corner: self.sense_level(corner, 4) for corner in self.corners}
        self.estimates["vrst_v"] = self.reset_gate

    # DECOUPLING
    def _decoupling(self):
        figures = self.figures
        vloc = greatest({corner: self.vloc[corner, 7] for corner in self.corners}, "vloc at pH 7")[1]
        charge = self.node_capacitance(self.sizes["ring.load"]["w"]) * vloc
        side = up(min(mim_side(charge / VLOC_RIPPLE, figures), figures["mim_side_max"]), 0.1)
        self.sizes["follower.vloc_decap"] = {"w": side, "l": side}

    # SUPPLY CURRENT AND AREA
    def _budget(self):
        output = self.carried["output"]
        supply = {}
        for corner in self.corners:
            bias = BIAS_BRANCHES * self.reference[corner] + self.replica[corner] + self.feed * self.reference[corner]
            comparator = self.mirrored(corner, output["tail"]) + self.mirrored(corner, output["load"])
            load = OUTPUT_LOAD * self.kit["vdd"] * self.frequency(corner, 7)
            supply[corner] = bias + self.follower_current(corner, 7) + comparator + load
        self.estimates["supply_ua"] = {corner: 1e6 * value for corner, value in supply.items()}

    def _area(self):
        parts = area_parts(design(self), self.figures)
        self.estimates["area_um2"] = {"tt": self.figures["layout_factor"] * sum(parts.values())}
        self.area_parts = parts


def area_parts(tables, figures):
    """Summed areas of the transistors (W L of each instance), the resistor and the MiMs of a sizes table."""
    bias, output, ring = tables["bias"], tables["output"], tables["ring"]
    reset, follower = tables["reset"], tables["follower"]
    stages = ring["stages"]
    transistors = [
        (bias["unit_n"], 1 + bias["ratio"] + follower["bleed_units"]),
        (bias["unit_p"], 3 + reset["feed_units"] + follower["feed_units"]),
        (bias["cascode_n"], 1), (bias["cascode_bias"], 1), (bias["cascode_p"], 1 + reset["feed_units"]),
        (bias["startup_pull_up"], 1), (bias["startup_sense"], 1), (bias["startup_inject"], 1),
        (ring["sense"], stages + reset["replica_units"]), (reset["switch"], 1),
        (follower["device"], 1), (follower["replica"], 1), (follower["level"], 1),
        (ring["pull_up"], stages), (ring["pull_down"], stages), (ring["hold"], 1), (ring["hold_inverter"], 2),
    ] + [(output[name], count) for name, count in (("tail", 1), ("pair", 2), ("mirror", 2), ("load", 1), ("gain", 1),
                                                   ("inverter_p", 1), ("inverter_n", 1), ("driver_p", 1),
                                                   ("driver_n", 1))]
    devices = sum(size["w"] * size["l"] * count for size, count in transistors)
    resistor = bias["resistor"]
    devices += resistor["l"] * resistor["segments"] * figures["resistor_width"]
    mims = [tables["coupling"]["sensor"], tables["coupling"]["ground"], follower["vloc_decap"],
            follower["vfol_decap"]] + [ring["load"]] * stages
    return {"devices": devices, "capacitors": sum(size["w"] * size["l"] for size in mims)}


def size(kit, report, carried):
    """The fewest stages whose fastest ring the comparator follows with the least load, each sized until C_fg,
    k and vrst repeat."""
    figures = targets(kit)
    sense = figures["sense"]
    fast, slow = special_corners(kit)
    first = None
    for stages in STAGES:
        floating, coupling = MIM_TOTAL[1], COUPLING
        reset_gate = Device(report, sense, slow, figures["sense_length"],
                            next(c["temp"] for c in kit["corner"] if c["name"] == slow)).vt0
        for _ in range(8):
            seed = Seed(kit, report, carried, stages, floating, coupling, reset_gate)
            if (abs(seed.floating - floating) < 1e-16 and abs(seed.coupling - coupling) < 1e-5
                    and abs(seed.reset_gate[slow] - reset_gate) < 1e-5):
                break
            floating, coupling, reset_gate = seed.floating, seed.coupling, seed.reset_gate[slow]
        first = first or seed
        if not seed.comparator_binds:
            return seed
    first.notes.append(f"no stage count up to {STAGES[-1]} keeps the fastest ring under the comparator's limit "
                       f"with the least load, so {first.stages} stages carry a larger one")
    return first


# CALIBRATION
CALIBRATION_EDGES = 11                 # rising edges of out after the release, the first three settling
CALIBRATION_SETTLE = 3
CALIBRATION_FLOOR = 0.05e6             # Hz; a slower ring is taken as stopped
CALIBRATION_COLUMNS = ("v(out)", "v(xdut.vloc)", "v(xdut.vfol)", "v(xdut.vrst)", "v(xdut.vr)", "i(vsupply)")


def design(seed):
    """sizes.toml's tables: the carried entries with the computed ones put in."""
    tables = json.loads(json.dumps(seed.carried))
    for key, value in seed.sizes.items():
        table, name = key.split(".")
        tables.setdefault(table, {})[name] = value
    return tables


def calibration_deck(seed, corner, netlist):
    from . import spice
    kit = seed.kit
    return spice.render("calibrate.sp.j2", kit=kit["kit"], corner=corner["name"],
                        header=kits.corner_header(kit, corner), temp=f"{corner['temp']:g}",
                        options=seed.figures["transient_options"], netlist=netlist, vdd=kit["vdd"],
                        reset=RESET_TIME, cap=(CALIBRATION_EDGES + 1) / CALIBRATION_FLOOR,
                        edges=CALIBRATION_EDGES, results=spice.RESULTS)


def calibration_figures(record, vdd, resistance):
    """pH 7 frequency over the edges after the settling ones, and the means of the bias nodes and the supply
    current over the same whole periods."""
    from . import measure
    try:
        time = record["time"]
        crossings = measure.rising_crossings(time, record["v(out)"], vdd / 2)
        released = crossings[crossings > RESET_TIME][CALIBRATION_SETTLE:]
        if released.size < 3:
            return {"f_mhz": 0.0}
        start, stop = released[0], released[-1]
        mean = {name: measure.window_mean(time, record[name], start, stop) for name in CALIBRATION_COLUMNS[1:]}
    except (KeyError, measure.MeasureError) as error:
        raise SeedError(f"calibration record: {error}") from None
    return {"f_mhz": float(1e-6 * (released.size - 1) / (stop - start)), "vloc_v": mean["v(xdut.vloc)"],
            "vfol_v": mean["v(xdut.vfol)"], "vrst_v": mean["v(xdut.vrst)"],
            "reference_na": 1e9 * mean["v(xdut.vr)"] / resistance, "supply_ua": -1e6 * mean["i(vsupply)"]}


def calibrate(seed, runs, workers):
    """One transient a corner at pH 7 on the rendered template; the ratio of each corner's frequency to the
    large-signal estimate."""
    from . import measure, netlist, spice
    tables = dict(design(seed), kit=seed.kit["kit"])
    for key in ROLES:
        table, name = key.split(".")
        tables[table][name] = with_fingers(seed, key, tables[table][name])
    try:
        text = netlist.render(tables, "the seed")
    except netlist.NetlistError as error:
        raise SeedError(str(error)) from None
    corners = list(seed.corners.values())
    jobs = [(calibration_deck(seed, corner, text), Path(runs) / corner["name"], seed.kit) for corner in corners]
    try:
        spice.run_all(jobs, workers)
    except spice.SpiceError as error:
        raise SeedError(f"calibration: {error}") from None
    found = {}
    for corner in corners:
        path = Path(runs) / corner["name"] / "calibrate.dat"
        try:
            record = measure.read_record(path, CALIBRATION_COLUMNS)
        except measure.MeasureError as error:
            raise SeedError(f"calibration: {error}") from None
        figures = calibration_figures(record, seed.kit["vdd"], seed.resistance[corner["name"]])
        estimate = seed.frequency(corner["name"], 7, wiring=False)
        figures["ratio"] = float(1e6 * figures["f_mhz"] / estimate)
        found[corner["name"]] = figures
    return found


# OUTPUT
RELATIONS = {
    "ring.stages": "fewest stages whose fastest ring, at pH 4, fast and hot, the comparator follows without "
                   "more load than the foot's charge sharing asks",
    "ring.pull_up": "at full drive from vloc at pH 4, five times the sense current at every corner",
    "ring.sense": "inversion level at pH 4, fast and hot, of 0.07 from the inverse UICM",
    "ring.sense_model": "the kit's sense device",
    "reset.switch_model": "the kit's reset switch",
    "ring.load": "least MiM that holds the foot's charge sharing to half the trip drop at pH 7",
    "reset.replica_units": "sense current of all stages at pH 7 and tt near 0.25 uA",
    "reset.feed_units": "replica current charges C_fg from -0.3 V within half the reset time at the slow corner",
    "coupling.sensor": "k of 0.3, and C_S for the hold drift at 37 C",
    "coupling.ground": "k of 0.3 with C_par of the sense gates and fg's wiring",
    "bias.resistor": "V_R = phi_t (uicm(i_1) - uicm(i_1 / K)) over the reference current, from the budget",
    "follower.device": "vfol at the slow corner under the feed's headroom, inversion level 1 at pH 4, fast and hot",
    "follower.replica": "the follower's current density at pH 7 and tt",
    "follower.level": "its V_GS at the stack current gives vloc's target at the slow corner",
    "follower.feed_units": "the stack current charges the vfol decap within a quarter of the reset time",
    "follower.bleed_units": "0.3 uA of the budget",
    "follower.vloc_decap": "the ring's charge per edge gives 20 mV on vloc",
    "follower.vfol_decap": "50 times the overlap capacitance from vdd",
}
TABLES = ("ring", "reset", "coupling", "bias", "follower", "output")
ORDER = {
    "ring": ("stages", "pull_up", "pull_down", "pull_down_model", "sense_model", "sense", "load", "hold",
             "hold_inverter"),
    "reset": ("replica_units", "switch_model", "switch", "feed_units"),
    "coupling": ("sensor", "ground"),
    "bias": ("unit_n", "ratio", "unit_p", "cascode_n", "cascode_bias", "cascode_p", "resistor", "startup_pull_up",
             "startup_sense", "startup_inject"),
    "follower": ("device", "replica", "level", "feed_units", "bleed_units", "vloc_decap", "vfol_decap"),
}


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise SeedError(f"cannot write {value!r} to TOML")


ROLES = {"ring.sense": "sense", "ring.pull_up": "pull_up", "follower.device": "follower",
         "follower.replica": "follower", "follower.level": "level"}


def finger_count(seed, key, width):
    """Fingers of a computed transistor on a kit whose models hold only narrow fingers: as many as bring each
    near the characterised width, whose figures the seed scales, and never one wider than the kit allows."""
    characterised = seed.report["devices"][seed.figures[ROLES[key]]]["w_um"]
    return max(kits.fingers(seed.kit, width), math.ceil(width / characterised - 1e-9))


def with_fingers(seed, key, value):
    if seed.kit["models"].get("finger_width") and key in ROLES:
        return dict(value, fingers=finger_count(seed, key, value["w"]))
    return value


def command(seed):
    """The command that made this seed, with its variant."""
    variant = seed.kit.get("variant")
    return f"kabringsizer {seed.kit['kit']} seed" + (f" --variant {variant}" if variant else "")


def seed_toml(seed, run, calibration_note, sources):
    kit = seed.kit["kit"]
    tables = design(seed)
    lines = [f"# Generated by `{command(seed)}` from {sources[0]}, kits/{kit}.toml,",
             f"# signoff/ph_ring_{kit}.limits.toml and {sources[1]}; do not edit.",
             "# Widths and lengths in um. Each computed entry names its relation; doc/sizing.md gives them in full.",
             f'kit = "{kit}"', f'made_by = "{command(seed)}, run {run}"', ""]
    for table in TABLES:
        lines.append(f"[{table}]")
        entries = tables.get(table, {})
        order = ORDER.get(table, ())
        names = list(entries)
        for name in sorted(names, key=lambda name: (order.index(name) if name in order else len(order),
                                                    names.index(name))):
            value = entries[name]
            key = f"{table}.{name}"
            value = with_fingers(seed, key, value) if key in seed.sizes else value
            text = f"{name} = {toml_value(value)}"
            note = f"computed: {RELATIONS[key]}" if key in seed.sizes else "carried"
            lines.append(f"{text:<44} # {note}")
        lines.append("")
    computed = sorted(seed.sizes)
    carried = sorted(f"{table}.{name}" for table in TABLES for name in seed.carried.get(table, {}))
    lines += ["[seed]", f"computed = {toml_value(computed)}", f"carried = {toml_value(carried)}",
              f"calibration = {toml_value(calibration_note)}", ""]
    return "\n".join(lines)


def _cell(value, digits):
    if value is None:
        return ""
    if not math.isfinite(value):
        return "unstarved"
    return f"{value:.{digits}f}"


ESTIMATES = (
    ("reference_na", "I_ref (nA)", 1), ("sense_ph4_na", "I(M_S), all stages, pH 4 (nA)", 0),
    ("sense_ph7_na", "I(M_S), all stages, pH 7 (nA)", 0), ("sense_ph10_na", "I(M_S), all stages, pH 10 (nA)", 0),
    ("level_ph4", "sense inversion level, pH 4", 3), ("slope_ph7", "n at pH 7", 3),
    ("step_pct", "step per pH (%)", 1), ("vrst_v", "vrst (V)", 3), ("vx_v", "vx (V)", 3),
    ("vfol_v", "vfol (V)", 3), ("vloc_ph4_v", "vloc, pH 4 (V)", 3), ("vloc_ph7_v", "vloc, pH 7 (V)", 3),
    ("vloc_ph10_v", "vloc, pH 10 (V)", 3), ("droop_mv", "droop, pH 10 to 4 (mV)", 1),
    ("foot_ph4_mv", "across M_S at the trip point, pH 4 (mV)", 0),
    ("speed_ratio", "pull-up over sense current, pH 4", 1), ("comparator_limit_mhz", "comparator's limit (MHz)", 2),
    ("f_schematic_ph4_mhz", "f, pH 4, schematic (MHz)", 3), ("f_schematic_ph7_mhz", "f, pH 7, schematic (MHz)", 3),
    ("f_schematic_ph10_mhz", "f, pH 10, schematic (MHz)", 3),
    ("f0_ph7_mhz", "small-signal f0, pH 7, schematic (MHz)", 4),
    ("f_ph4_mhz", "f, pH 4, with wiring (MHz)", 3),
    ("f_ph7_mhz", "f, pH 7, with wiring (MHz)", 3), ("f_ph10_mhz", "f, pH 10, with wiring (MHz)", 3),
    ("supply_ua", "supply current, pH 7 (uA)", 2),
)


def checks(seed, limits):
    """Every target and row the seed can judge: (what, corner, value, limit, margin, met)."""
    found = []
    step = least(seed.estimates["step_pct"], "step")
    found.append(("step per pH (%)", *step, f"at least {STEP_LIMIT:g}", step[1] - STEP_LIMIT))
    level = greatest({seed.fast: seed.estimates["level_ph4"][seed.fast]})
    found.append(("sense inversion level, pH 4", *level, f"below {LEVEL_LIMIT:g}", LEVEL_LIMIT - level[1]))
    ring = {corner: 1e-9 * value for corner, value in seed.estimates["sense_ph7_na"].items()}
    low, high = least(ring, "ring current"), greatest(ring, "ring current")
    found.append(("I(M_S), all stages, pH 7 (uA)", low[0], 1e6 * low[1], f"at least {1e6 * RING_CURRENT[0]:g}",
                  1e6 * (low[1] - RING_CURRENT[0])))
    found.append(("I(M_S), all stages, pH 7 (uA)", high[0], 1e6 * high[1], f"at most {1e6 * RING_CURRENT[2]:g}",
                  1e6 * (RING_CURRENT[2] - high[1])))
    supply = greatest(seed.estimates["supply_ua"], "supply current")
    row = limits["supply_current"]["max"]
    found.append(("supply current, pH 7 (uA), row supply_current", *supply, f"at most {row:g}", row - supply[1]))
    budget = seed.estimates["supply_ua"]["tt"]
    found.append(("supply current at tt against the budget (uA)", "tt", budget, f"at most {1e6 * BUDGET['total']:g}",
                  1e6 * BUDGET["total"] - budget))
    area = seed.estimates["area_um2"]["tt"]
    row = limits["area"]["max"]
    found.append(("area (um2), row area", "layout", area, f"at most {row:g}", row - area))
    drift = seed.estimates["hold_drift_ph_per_min"]["tt"]
    found.append(("hold drift at 37 C (pH/min)", "tt", drift, f"at most {HOLD_LIMIT:g}", HOLD_LIMIT - drift))
    total = seed.floating - seed.parasitic
    found.append(("C_S + C_G (pF)", "tt", 1e12 * total, f"at most {1e12 * MIM_TOTAL[1]:g}",
                  1e12 * (MIM_TOTAL[1] - total)))
    charge = seed.estimates["reset_charge_us"][seed.slow]
    found.append(("reset charge (us)", seed.slow, charge, f"at most {1e6 * RESET_TIME / 2:g}",
                  1e6 * RESET_TIME / 2 - charge))
    vfol = greatest(seed.vfol, "vfol")
    found.append(("vfol (V)", *vfol, f"at most {seed.figures['vfol_range'][1]:g}",
                  seed.figures["vfol_range"][1] - vfol[1]))
    slowest = least({corner: seed.frequency(corner, 7) for corner in seed.corners}, "f at pH 7")
    found.append(("f, pH 7, with wiring (MHz), row powerup", slowest[0], 1e-6 * slowest[1], "at least 0.1",
                  1e-6 * slowest[1] - 0.1))
    speed = least(seed.estimates["speed_ratio"], "pull-up speed")
    found.append(("pull-up over sense current, pH 4", *speed, f"at least {SPEED_RATIO:g}", speed[1] - SPEED_RATIO))
    return [(what, corner, value, limit, margin, margin >= -1e-9) for what, corner, value, limit, margin in found]


def report_text(seed, run, headroom, found, calibration, folder=None):
    kit = seed.kit["kit"]
    corners = list(seed.corners)
    folder = folder or f"design/{kit}"
    title = f"{kit}, variant {seed.kit['variant']}" if seed.kit.get("variant") else kit
    lines = [f"# Seed of ph_ring on {title}", "",
             f"Generated by `{command(seed)}`, run {run}, with {folder}/seed.toml; do not edit. "
             "The relations are given in doc/sizing.md.", "",
             "## Estimates", "", "| Quantity | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for key, label, digits in ESTIMATES:
        values = seed.estimates[key]
        lines.append(f"| {label} | " + " | ".join(_cell(values.get(corner), digits) for corner in corners) + " |")
    parts = seed.area_parts
    lines += ["", f"k = {seed.coupling:.3f}, C_fg = {1e12 * seed.floating:.3f} pF with C_par = "
              f"{1e15 * seed.parasitic:.0f} fF, R = {1e-3 * seed.resistance['tt']:.0f} kOhm at tt. The area is "
              f"{seed.figures['layout_factor']:g} times {parts['devices']:.0f} um2 of devices and "
              f"{parts['capacitors']:.0f} um2 of capacitors. Frequencies are the large-signal estimate, "
              "before calibration.", ""]
    lines += ["## Headroom checks", "", "At the slow, cold corner and the low supply; a miss stops the seed.", "",
              "| Check | Corner | Margin (mV) |", "|---|---|---|"]
    for name, margin in headroom.items():
        lines.append(f"| {HEADROOM_TEXT[name]} | {seed.slow} | {1e3 * margin:.1f} |")
    lines += ["", "## Targets and rows", "", "| Quantity | Worst corner | Value | Limit | Margin | Met |",
              "|---|---|---|---|---|---|"]
    for what, corner, value, limit, margin, met in found:
        lines.append(f"| {what} | {corner} | {_cell(value, 3)} | {limit} | {_cell(margin, 3)} | "
                     f"{'yes' if met else 'no'} |")
    if seed.notes:
        lines += [""] + [f"- {note}" for note in seed.notes]
    lines += ["", "## Calibration", ""]
    if calibration is None:
        lines.append(f"Not run: the {kit} template is not drawn yet, so the frequencies above are uncalibrated.")
    else:
        lines += ["One transient a corner at pH 7 on the schematic rendered from seed.toml, from the reset to eight "
                  "measured rising edges of `out`. The ratio is the simulated frequency over the schematic estimate.",
                  "", "| Corner | f (MHz) | Ratio | vloc (V) | vfol (V) | vrst (V) | I_ref (nA) | Supply (uA) |",
                  "|---|---|---|---|---|---|---|---|"]
        for corner, figures in calibration.items():
            lines.append(f"| {corner} | {figures['f_mhz']:.4f} | {figures['ratio']:.3f} | {figures['vloc_v']:.3f} | "
                         f"{figures['vfol_v']:.3f} | {figures['vrst_v']:.4f} | {figures['reference_na']:.1f} | "
                         f"{figures['supply_ua']:.3f} |")
        lines += ["", "Predicted frequency after calibration, each corner's ratio times the estimate (MHz):", "",
                  "| Corner | pH 4 | pH 7 | pH 10 | pH 4, with wiring | pH 7, with wiring | pH 10, with wiring |",
                  "|---|---|---|---|---|---|---|"]
        for corner, figures in calibration.items():
            cells = [_cell(1e-6 * figures["ratio"] * seed.frequency(corner, ph, wiring=wiring), 3)
                     for wiring in (False, True) for ph in PH_LEVELS]
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


HEADROOM_TEXT = {"feed": "the source feeding vfol over 4 phi_t + 50 mV",
                 "vloc": "vloc at pH 4 over the floor",
                 "sense": "each sense device over 4 phi_t at the trip point, pH 4"}


def apply_variant(kit, variant):
    """The kit with the [seed.variant.NAME] table's keys over its [seed] table."""
    where = f"kits/{kit['kit']}.toml [seed.variant]"
    table = kit.get("seed", {})
    variants = table.get("variant", {})
    if variant not in variants:
        known = ", ".join(sorted(variants)) or "none"
        raise SeedError(f"{where}: variant {variant!r} is not described; variants: {known}")
    kit = dict(kit, seed=dict(table, **variants[variant]), variant=variant)
    return kit


def run_seed(kit_name, workers=1, output=None, runs=None, calibrate_runs=True, devices=None, carried=None,
             variant=None):
    """Size, check, calibrate and write design/KIT/seed.toml and its report; nothing is written on an error."""
    from .characterise import run_name
    try:
        kit = kits.load(kit_name)
    except kits.KitError as error:
        raise SeedError(str(error)) from None
    if variant:
        kit = apply_variant(kit, variant)
    devices = Path(devices or ROOT / "characterisation" / kit_name / "devices.json")
    carried_path = Path(carried or ROOT / "design" / kit_name / "carried.toml")
    report = load_devices(devices, kit)
    limits = load_limits(kit)
    carried = load_carried(carried_path)
    sources = [str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
               for path in (devices.resolve(), carried_path.resolve())]
    seed = size(kit, report, carried)
    headroom = seed.check_headroom()
    found = checks(seed, limits)
    calibration = None
    template = ROOT / "templates" / f"ph_ring_{kit_name}.spice.j2"
    if calibrate_runs and template.is_file():
        calibration = calibrate(seed, runs or ROOT / "build" / "seed" / kit_name, workers)
        stopped = sorted(corner for corner, figures in calibration.items() if figures["f_mhz"] == 0)
        if stopped:
            raise SeedError(f"calibration: the ring gives no edges at {', '.join(stopped)}")
        note = {corner: round(figures["ratio"], 4) for corner, figures in calibration.items()}
    elif template.is_file():
        note = "not run (--no-calibration)"
    else:
        note = f"not run: the {kit_name} template is drawn in a later step"
    # Either kit's seed output does not count as a change to what made this one.
    run = run_name(("design/*/seed.toml", "design/*/seed_report.md"))
    folder = "design/" + (f"{kit_name}_{variant}" if variant else kit_name)
    output = Path(output) if output else ROOT / folder
    output.mkdir(parents=True, exist_ok=True)
    (output / "seed.toml").write_text(seed_toml(seed, run, note, sources))
    (output / "seed_report.md").write_text(report_text(seed, run, headroom, found, calibration, folder))
    return seed, found, calibration
