import json
import math
import tomllib
from pathlib import Path

import numpy as np

from . import ROOT, acm, kit as kits

# TARGETS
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
CHARGE_TIME = 20e-6                    # replica charge of C_fg within half, vfol stack within a quarter
RESET_TIME = 50e-6                     # t_rst of the benches, after which the calibration releases the reset
TRAPPED = 0.3
HOLD_LIMIT = 6.0                       # pH/min at 37 C
HOLD_MARGIN = 1.25
BODY_TEMP = 37.0
VLOC_RIPPLE = 0.02                     # of the ring's own charge per edge on the vloc decap
VFOL_DIVIDER = 50.0                    # vfol decap over the overlap from vdd, so 50 mV of ripple puts 1 mV on vfol
OVERLAP_FF_PER_UM = 0.3
OUTPUT_LOAD = 50e-15
STAGES = (3, 5, 7, 9, 11)
SPEED_MARGIN = 1.5                     # comparator slew against a quarter of the fastest ring period
SHARE_LIMIT = 0.5                      # unstarved fall from the foot's charge, as a share of the trip drop
BIAS_BRANCHES = 3
SURFACE = 0.8                          # 2 phi_F for the body effect, V
FOLLOWER_LEVEL = 1.0                   # follower inversion level at pH 4, fast and hot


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


# DEVICES.JSON
DEVICE_ROLES = ("sense", "pull_up", "pull_down", "follower", "level", "bias_unit", "mirror")
RECORD_KEYS = ("l_um", "vt0_v", "is_a", "isq_a", "n", "sigma")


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


# LIMITS AND CARRIED SIZES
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


# KIT FILE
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


def apply_variant(kit, variant):
    """The kit with the [seed.variant.NAME] table's keys over its [seed] table."""
    where = f"kits/{kit['kit']}.toml [seed.variant]"
    table = kit.get("seed", {})
    variants = table.get("variant", {})
    if variant not in variants:
        known = ", ".join(sorted(variants)) or "none"
        raise SeedError(f"{where}: variant {variant!r} is not described; variants: {known}")
    return dict(kit, seed=dict(table, **variants[variant]), variant=variant)


def special_corners(kit):
    """The fast, hot corner and the slow, cold one."""
    corners = kit["corner"]
    fast = [corner for corner in corners if corner["process"] == "ff"]
    slow = [corner for corner in corners if corner["process"] == "ss"]
    if not fast or not slow:
        raise SeedError(f"{kit['kit']}: the seed needs an ff and an ss corner")
    return (max(fast, key=lambda corner: corner["temp"])["name"],
            min(slow, key=lambda corner: corner["temp"])["name"])


# DEVICE FIGURES
class Device:
    """One device type at one corner. With record=None, from the record of the characterised length nearest the
    one asked for at the device's main width; otherwise from the record given, as bins.record picks it."""

    def __init__(self, report, name, corner, length, temp, body=None, record=None):
        device = report["devices"][name]
        entry = device["corners"][corner]
        if record is None:
            lengths = [item["l_um"] for item in entry["lengths"]]
            nearest = min(range(len(lengths)), key=lambda index: abs(math.log(lengths[index] / length)))
            record = dict(entry["lengths"][nearest], w_um=device["w_um"], vds_lin_v=entry["vds_lin_v"])
        self.name = name
        self.polarity = device["polarity"]
        self.width = record["w_um"]
        self.length = record["l_um"]
        self.bin_um = record.get("bin_um")
        self.vt0 = record["vt0_v"]
        self.specific = record["is_a"]
        self.sheet = record["isq_a"]
        self.sigma = record["sigma"]
        self.linear = record["vds_lin_v"]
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

    def source_current(self, width, length, gate, source, drain):
        """Saturated current with the source above the bulk, the inverse of gate_for."""
        shift = self.body_shift(source) if source > 0 else 0.0
        threshold = self.vt0 + shift - self.sigma * (drain - source - self.linear)
        level = 0.1
        for _ in range(20):
            level = float(acm.inversion_level((gate - source - threshold) / (self.slope(level) * self.thermal)))
        return self.sheet * width / length * level

    def channel_levels(self, gate, drain):
        """Forward and reverse inversion levels with the source and bulk at 0 V, n at the forward level."""
        pinch = gate - self.vt0 + self.sigma * (drain - self.linear)
        forward = 0.1
        for _ in range(20):
            forward = float(acm.inversion_level(pinch / (self.slope(forward) * self.thermal)))
        slope = self.slope(forward)
        return forward, float(acm.inversion_level((pinch / slope - drain) / self.thermal))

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
