import math
from pathlib import Path

from . import ROOT, acm, bins, kit as kits, relations
from .calibration import COLUMNS as CALIBRATION_COLUMNS, calibrate, figures as calibration_figures
from .characterise import run_name
from .headroom import FEED_HEADROOM, check_all, check_feed, check_sense, check_vloc
from .relations import area_parts, mim_capacitance, mim_side, per_ph, step_pct
from .seed_inputs import (
    BIAS_BRANCHES, BODY_TEMP, BUDGET, COUPLING, FOLLOWER_LEVEL, HOLD_LIMIT, HOLD_MARGIN, LEVEL_LIMIT, LEVEL_TARGET,
    MIM_TOTAL, OUTPUT_LOAD, OVERLAP_FF_PER_UM, PH_LEVELS, CHARGE_TIME, RING_CURRENT, SHARE_LIMIT, SPEED_MARGIN,
    SPEED_RATIO, STAGES, STEP_LIMIT, STEP_MARGIN, TRAPPED, VFOL_DIVIDER, VLOC_RIPPLE, Device, SeedError,
    apply_variant, greatest, least, load_carried, load_devices, load_limits, special_corners, targets)
from .seed_report import checks, design, finger_count, report_text, seed_toml, with_fingers


PASSES = 8


def up(value, step=0.01):
    return round(math.ceil(value / step - 1e-9) * step, 6)


class Seed:
    """The block's core sizes from the device figures, for one stage count and one guess of C_fg. widths holds
    the computed widths of the pass before, by sizes key; a device whose width is known (carried, or from that
    pass) takes its figures from the characterised record in its own model bin, the others from the record at
    the characterised width."""

    def __init__(self, kit, report, carried, stages, floating, coupling, reset_gate, widths=None):
        self.kit, self.report, self.carried = kit, report, carried
        self.previous = dict(widths or {})
        self.records = {}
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
        return check_all(self.slow, self.corners[self.slow]["temp"], self.figures["vdd_low"], self.vfol[self.slow],
                         self.vloc[self.slow, 4], self.figures["vloc_floor"], self.foot[self.slow])

    def width(self, key):
        """The width of a sizes key where it is known before this pass sizes it: carried, or from the pass before."""
        table, name = key.split(".")
        carried = self.carried.get(table, {}).get(name)
        if isinstance(carried, dict) and "w" in carried:
            return carried["w"]
        return self.previous.get(key)

    def device(self, role, corner, length, width):
        """The figures of a role's device type at a corner, from the record in the model bin of this width and
        length. width is required, so that no sized device falls back to the characterised width unseen; None
        says that the width is not known yet in this pass, and then the record at the characterised width
        serves."""
        name = self.figures[role] if role in self.figures else role
        record = None
        if width is not None:
            found = (name, corner, width, length)
            if found not in self.records:
                try:
                    self.records[found] = bins.record(self.kit, self.report, name, corner, width, length)
                except bins.BinError as error:
                    raise SeedError(f"{role}: {error}") from None
            record = self.records[found]
        return Device(self.report, name, corner, length, self.corners[corner]["temp"],
                      self.figures["body_effect"].get(name), record)

    def computed_widths(self):
        return {key: value["w"] for key, value in self.sizes.items() if isinstance(value, dict) and "w" in value}

    def per_corner(self, function):
        return {name: function(name) for name in self.corners}

    # BIAS AND REPLICA
    def _bias(self, floating, reset_gate):
        unit = self.carried["bias"]["unit_n"]
        ratio = self.carried["bias"]["ratio"]
        ohms = self.figures["resistor_ohm_per_um"]
        slow = self.device("sense", self.slow, self.figures["sense_length"], self.width("ring.sense"))
        slope = slow.slope(slow.levels[0])
        thermal = acm.thermal_voltage(self.corners[self.slow]["temp"])
        for feed in range(1, 13):
            reference = BUDGET["bias_replica"] / (BIAS_BRANCHES + feed)
            device = self.device("bias_unit", "tt", unit["l"], unit["w"])
            resistance = relations.beta_multiplier_voltage(device, reference, unit["w"], unit["l"], ratio) / reference
            length = resistance / ohms["tt"]
            currents = self.per_corner(lambda corner: relations.reference_current(
                self.device("bias_unit", corner, unit["l"], unit["w"]), ohms[corner] * length, unit["w"], unit["l"],
                ratio))
            replica = currents[self.slow] * feed
            charge = relations.reset_charge_time(floating, reset_gate + TRAPPED, replica, slope, thermal)
            if charge <= CHARGE_TIME / 2:
                break
        else:
            raise SeedError(f"no replica feed up to 12 units charges C_fg within {CHARGE_TIME / 2 * 1e6:g} us")
        segments = max(1, math.ceil(length / self.figures["segment_max"]))
        self.sizes["bias.resistor"] = {"w": self.figures["resistor_width"], "l": up(length / segments),
                                       "segments": segments}
        self.resistance = {corner: ohms[corner] * segments * up(length / segments) for corner in self.corners}
        self.reference = self.per_corner(lambda corner: relations.reference_current(
            self.device("bias_unit", corner, unit["l"], unit["w"]), self.resistance[corner], unit["w"], unit["l"],
            ratio))
        self.replica_feed = feed
        self.estimates["reference_na"] = {corner: 1e9 * value for corner, value in self.reference.items()}
        self.estimates["reset_charge_us"] = {self.slow: 1e6 * charge}

    # SENSE DEVICES
    def _sense(self, coupling):
        length = self.figures["sense_length"]
        replica = {corner: self.replica_feed * self.reference[corner] for corner in self.corners}
        units = max(1, round(self.stages * replica["tt"] / RING_CURRENT[1]))
        device = {corner: self.device("sense", corner, length, self.width("ring.sense")) for corner in self.corners}
        pinned = {corner: replica[corner] / units for corner in self.corners}

        # width from the inversion level at pH 4, fast and hot
        fast = device[self.fast]
        level = relations.reset_level(fast, LEVEL_TARGET, 3 * coupling * per_ph(self.corners[self.fast]["temp"]))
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

    def sense_gate(self, corner, ph):
        return self.reset_gate[corner] + self.coupling * per_ph(self.corners[corner]["temp"]) * (7 - ph)

    def sense_current(self, corner, ph):
        size = self.sizes["ring.sense"]
        return self.sense_device[corner].current(size["w"], size["l"], self.sense_gate(corner, ph),
                                                 drain=self.reset_gate[corner])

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
        needed = {corner: relations.coupling_for_step(slopes[corner], STEP_LIMIT * STEP_MARGIN)
                  for corner in self.corners}
        coupling = max(COUPLING, greatest(needed, "coupling needed for the step")[1])

        leakage = 1e-15 * (figures["hold_leakage_fa"] + figures["gate_leakage_fa_per_um2"] * self.stages
                           * size["w"] * size["l"])
        hold = relations.hold_capacitance(leakage, HOLD_LIMIT, HOLD_MARGIN, BODY_TEMP)
        sensor, ground, capped = relations.coupling_capacitors(coupling, parasitic, hold, MIM_TOTAL)
        if capped:
            self.notes.append(f"C_S for the hold drift ({1e12 * hold:.2f} pF) needs C_S + C_G above "
                              f"{1e12 * MIM_TOTAL[1]:g} pF, so C_S + C_G is held at that and the hold drift is missed")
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
        self.estimates["hold_drift_ph_per_min"] = {"tt": relations.hold_drift(leakage, sensor, BODY_TEMP)}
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
        known = self.width("follower.device")
        width = relations.follower_width(self.device("follower", self.slow, length, known),
                                         self.follower_current(self.slow, 4), length, target, figures["vdd_low"],
                                         ceiling, figures["min_width"])
        fast = self.device("follower", self.fast, length, known)
        width = max(width, self.follower_current(self.fast, 4) * length / (fast.sheet * FOLLOWER_LEVEL))
        width = up(width)
        self.sizes["follower.device"] = {"w": width, "l": length}

        # the decap sets the stack's feed, which must charge it within a quarter of the charge time
        feed_width = self.carried["bias"]["unit_p"]["w"]
        decap = VFOL_DIVIDER * OVERLAP_FF_PER_UM * 1e-15 * (width + 2 * feed_width)
        side = up(max(mim_side(decap, figures), figures["mim_side_min"]), 0.1)
        self.sizes["follower.vfol_decap"] = {"w": side, "l": side}
        decap = mim_capacitance(side, figures)
        feed = max(1, math.ceil(decap * ceiling / (self.reference[self.slow] * CHARGE_TIME / 4)))
        self.feed = feed
        self.sizes["follower.feed_units"] = feed

        # replica of the follower at the same current density at tt, pH 7
        stack = feed * self.reference["tt"]
        replica_width = up(max(width * stack / self.follower_current("tt", 7), figures["min_width"]))
        self.sizes["follower.replica"] = {"w": replica_width, "l": length}

        # the level device sets vx near the target for vloc at the slow corner
        level_length = relations.level_length(self.device("level", self.slow, 16.0, figures["level_width"]),
                                              figures["level_width"], target,
                                              feed * self.reference[self.slow])
        self.sizes["follower.level"] = {"w": figures["level_width"], "l": up(level_length, 0.1)}

        vx, vfol, vloc = {}, {}, {}
        for corner in self.corners:
            stack_current = feed * self.reference[corner]
            size = self.sizes["follower.level"]
            vx[corner] = relations.level_gate(self.device("level", corner, size["l"], size["w"]), size,
                                              stack_current)
            replica = self.device("follower", corner, length, replica_width)
            vfol[corner] = replica.gate_for(stack_current, replica_width, length, source=vx[corner])
            follower = self.device("follower", corner, length, width)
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
        return relations.node_capacitance(self.figures, self.stages, self.sizes["ring.pull_up"],
                                          self.carried["ring"]["pull_down"], load_side, wiring)

    def foot_capacitance(self):
        return relations.foot_capacitance(self.figures, self.sizes["ring.sense"]["w"],
                                          self.carried["ring"]["pull_down"]["w"])

    def trip_drop(self, corner, ph):
        device = self.device("pull_up", corner, self.figures["pull_up_length"], self.sizes["ring.pull_up"]["w"])
        return relations.trip_drop(device, self.sizes["ring.pull_up"], self.sense_current(corner, ph))

    def shared_drop(self, corner, ph, load_side=None, wiring=True):
        load_side = self.sizes["ring.load"]["w"] if load_side is None else load_side
        return relations.shared_drop(self.vloc[corner, ph], self.foot_capacitance(),
                                     self.node_capacitance(load_side, wiring))

    def frequency(self, corner, ph, load_side=None, wiring=True):
        """The large-signal estimate at one corner and pH."""
        load_side = self.sizes["ring.load"]["w"] if load_side is None else load_side
        return relations.ring_frequency(self.sense_current(corner, ph), self.stages,
                                        self.node_capacitance(load_side, wiring), self.foot_capacitance(),
                                        self.trip_drop(corner, ph), self.vloc[corner, ph])

    def small_signal(self, corner, ph):
        """The reference's f0 at the ring's DC point, with C_L the node on the schematic."""
        pull_up, pull_down = self.sizes["ring.pull_up"], self.carried["ring"]["pull_down"]
        return relations.ring_small_signal(
            self.device("pull_up", corner, pull_up["l"], pull_up["w"]), pull_up,
            self.device("pull_down", corner, pull_down["l"], pull_down["w"]), pull_down, self.sense_device[corner],
            self.sizes["ring.sense"], self.vloc[corner, ph],
            self.sense_gate(corner, ph), self.stages, self.node_capacitance(self.sizes["ring.load"]["w"], wiring=False))

    def small_signal_estimates(self):
        """f0 at pH 7 at every corner, once the sizes are settled; it sizes nothing."""
        found = {corner: self.small_signal(corner, 7) for corner in self.corners}
        self.estimates["f0_ph7_mhz"] = {corner: 1e-6 * value["f0"] for corner, value in found.items()}
        self.estimates["kappa_ph7"] = {corner: value["kappa"] for corner, value in found.items()}

    def mirrored(self, corner, size):
        """Current of a pMOS on vbp at the bias diode's V_SG."""
        unit = self.carried["bias"]["unit_p"]
        return relations.mirrored(self.device("mirror", corner, unit["l"], unit["w"]),
                                  self.device("mirror", corner, size["l"], size["w"]), self.reference[corner], unit,
                                  size)

    def _ring(self):
        figures = self.figures
        length = figures["pull_up_length"]
        widths = {}
        for corner in self.corners:
            widths[corner] = relations.pull_up_width(self.device("pull_up", corner, length,
                                                                 self.width("ring.pull_up")), length,
                                                     self.vloc[corner, 4], self.sense_current(corner, 4), SPEED_RATIO)
        self.sizes["ring.pull_up"] = {"w": up(max(greatest(widths, "pull-up width")[1], figures["min_width"])),
                                      "l": length}
        self.sizes["ring.stages"] = self.stages

        # load: the least MiM that keeps charge sharing with the foot to half the trip drop at pH 7 and the
        # fastest ring under the comparator's limit
        limit = {corner: relations.comparator_limit(self.mirrored(corner, self.carried["output"]["tail"]),
                                                    figures["comparator_node_ff"], self.kit["vdd"], SPEED_MARGIN)
                 for corner in self.corners}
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
            margins[corner] = relations.foot_headroom(self.device("pull_down", corner, pull_down["l"],
                                                                  pull_down["w"]), pull_down,
                                                      self.sense_current(corner, 4), self.vloc[corner, 4],
                                                      self.trip_drop(corner, 4))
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


def size(kit, report, carried):
    """The fewest stages whose fastest ring the comparator follows with the least load, each sized until C_fg,
    k, vrst and the computed widths repeat (at most 8 passes; the first takes the computed devices' figures at
    the characterised width, the others in the model bins of the widths the pass before gave)."""
    figures = targets(kit)
    sense = figures["sense"]
    fast, slow = special_corners(kit)
    first = None
    for stages in STAGES:
        floating, coupling, widths = MIM_TOTAL[1], COUPLING, None
        reset_gate = Device(report, sense, slow, figures["sense_length"],
                            next(c["temp"] for c in kit["corner"] if c["name"] == slow)).vt0
        for _ in range(PASSES):
            seed = Seed(kit, report, carried, stages, floating, coupling, reset_gate, widths)
            if (abs(seed.floating - floating) < 1e-16 and abs(seed.coupling - coupling) < 1e-5
                    and abs(seed.reset_gate[slow] - reset_gate) < 1e-5 and seed.computed_widths() == widths):
                break
            floating, coupling, reset_gate = seed.floating, seed.coupling, seed.reset_gate[slow]
            widths = seed.computed_widths()
        else:
            seed.notes.append(f"the sizes of {stages} stages still moved after {PASSES} passes; the last is kept")
        first = first or seed
        if not seed.comparator_binds:
            break
    else:
        seed = first
        seed.notes.append(f"no stage count up to {STAGES[-1]} keeps the fastest ring under the comparator's limit "
                          f"with the least load, so {seed.stages} stages carry a larger one")
    seed.small_signal_estimates()
    return seed


def run_seed(kit_name, workers=1, output=None, runs=None, calibrate_runs=True, devices=None, carried=None,
             variant=None):
    """Size, check, calibrate and write design/KIT/seed.toml and its report; nothing is written on an error."""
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
