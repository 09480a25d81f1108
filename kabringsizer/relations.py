import math

from scipy.optimize import brentq

from . import acm
from .seed_inputs import OVERLAP_FF_PER_UM, SURFACE, SeedError


# SENSITIVITY AND COUPLING
def step_pct(coupling, slope, alpha=1.0):
    """Share of frequency lost per pH step, 1 - exp(-2.302 k alpha / n), in %."""
    return 100.0 * (1.0 - math.exp(-2.302 * coupling * alpha / slope))


def per_ph(temp, alpha=1.0):
    """Electrode potential per pH, 2.302 kT/q alpha."""
    return 2.302 * acm.thermal_voltage(temp) * alpha


def coupling_for_step(slope, step):
    """The least k that loses step % of the frequency per pH at slope factor n."""
    return -slope * math.log(1 - step / 100) / 2.302


def hold_capacitance(leakage, limit, margin, temp):
    """C_S that holds the drift of fg under a leakage current to limit / margin pH per minute."""
    return leakage * 60 * margin / (limit * per_ph(temp))


def hold_drift(leakage, sensor, temp):
    """pH per minute that a leakage current into fg gives over C_S."""
    return leakage * 60 / (sensor * per_ph(temp))


def reset_charge_time(floating, swing, current, slope, thermal):
    """Time for a current to charge C_fg over a swing, plus five time constants n C_fg phi_t / I at the end."""
    return floating * swing / current + 5 * slope * floating * thermal / current


# SENSE DEVICES
def reset_level(device, target, rise):
    """Inversion level at the reset that puts a sense device at the target level when fg rises by `rise`,
    with n at the operating point."""
    level = target
    for _ in range(20):
        slope = device.slope(level)
        level = float(acm.inversion_level(float(acm.uicm(target)) - rise / (slope * device.thermal)))
    return level


def coupling_capacitors(coupling, parasitic, hold, total):
    """C_S and C_G for k over C_par, with C_S at least the hold drift's and C_S + C_G within total = (least,
    greatest); the third value says whether the greatest total cut C_S under the hold drift's."""
    sensor = max(hold, coupling * (total[0] + parasitic))
    capped = sensor / coupling - parasitic > total[1]
    if capped:
        sensor = coupling * (total[1] + parasitic)
    return sensor, sensor / coupling - sensor - parasitic, capped


# MIM
def mim_side(capacitance, figures):
    """Side of a square MiM of this capacitance, area and perimeter terms."""
    area, edge = figures["mim_ff_per_um2"] * 1e-15, figures["mim_ff_per_um"] * 1e-15
    return (-4 * edge + math.sqrt(16 * edge * edge + 4 * area * capacitance)) / (2 * area)


def mim_capacitance(side, figures):
    return figures["mim_ff_per_um2"] * 1e-15 * side * side + figures["mim_ff_per_um"] * 1e-15 * 4 * side


# BIAS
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


def mirrored(diode, device, reference, unit, size):
    """Current of a pMOS of this size on the gate of a bias diode of the unit's size that carries the reference."""
    gate = diode.table_gate(reference * unit["l"] / diode.length, unit["w"])
    return device.table_current(size["w"], gate) * device.length / size["l"]


# FOLLOWER
def follower_width(device, current, length, vloc, drain, ceiling, least):
    """Least follower width, by bisection on ln W, whose gate for vloc stays at or under the ceiling."""
    low, high = math.log(least), math.log(1e4)
    for _ in range(60):
        middle = 0.5 * (low + high)
        if device.gate_for(current, math.exp(middle), length, vloc, drain) > ceiling:
            low = middle
        else:
            high = middle
    return math.exp(high)


def level_length(device, width, vx, current):
    """Length of the stack's lower device, a diode of this width, that puts vx at the stack current."""
    if device.polarity == "n":
        return width * device.current(1.0, 1.0, vx, drain=vx) / current
    return device.length * device.table_current(width, vx) / current


def level_gate(device, size, current):
    """vx: V_GS of the stack's lower diode at the stack current."""
    if device.polarity == "n":
        return device.gate_for(current, size["w"], size["l"])
    return device.table_gate(current * size["l"] / device.length, size["w"])


# RING NODES
def node_capacitance(figures, stages, pull_up, pull_down, load_side, wiring=True):
    """A ring node: pull-up and pull-down gates, both drains, the load MiM and, with wiring, its share of the
    extracted wiring."""
    own = 1e-15 * (figures["gate_pull_up_ff_per_um2"] * pull_up["w"] * pull_up["l"]
                   + figures["gate_pull_down_ff_per_um2"] * pull_down["w"] * pull_down["l"]
                   + figures["junction_p_ff_per_um"] * pull_up["w"]
                   + figures["junction_n_ff_per_um"] * pull_down["w"])
    wires = 1e-15 * (figures["node_wiring_ff"] * (stages - 2) + 2 * figures["compared_node_wiring_ff"])
    return own + (wires / stages if wiring else 0.0) + mim_capacitance(load_side, figures)


def foot_capacitance(figures, sense_width, pull_down_width):
    """The node between a pull-down and its sense device: both junctions and the sense device's overlap."""
    return 1e-15 * (figures["junction_n_ff_per_um"] * (sense_width + pull_down_width)
                    + OVERLAP_FF_PER_UM * sense_width)


def trip_drop(device, size, current):
    """How far a node falls from vloc before a pull-up of this size passes the current."""
    return device.table_gate(current * size["l"] / device.length, size["w"])


def shared_drop(vloc, foot, node):
    """The fall that charge sharing with the foot gives a node as its pull-down turns on, unstarved: the
    foot has been drained to ground through the sense device while the node stood at vloc."""
    return vloc * foot / (foot + node)


def pull_up_width(device, length, vloc, current, ratio):
    """Pull-up width whose full drive from vloc passes ratio times the current."""
    full = device.table_current(1.0, vloc) * device.length / length
    return ratio * current / full


def comparator_limit(tail, node_ff, vdd, margin):
    """Ring frequency at which the comparator's tail current slews its node by vdd/2 in a quarter period,
    over the margin."""
    return tail / (4 * margin * 1e-15 * node_ff * vdd / 2)


def foot_headroom(device, size, current, vloc, drop):
    """Voltage across a sense device at the trip point: its foot, under the output's trip level."""
    out = vloc - drop
    foot = device.source_for(current, size["w"], size["l"], vloc, out)
    return min(foot, out)


# RING FREQUENCY
def ring_frequency(current, stages, node, foot, trip, vloc):
    """Large-signal estimate I(M_S) / (2 N C V_trip), with the foot's charge in C and the shared drop out of
    V_trip; a fall that the shared drop covers alone is unstarved and gives infinity."""
    starved = trip - shared_drop(vloc, foot, node)
    if starved <= 0:
        return math.inf
    return current / (2 * stages * (node + foot) * starved)


# SMALL-SIGNAL FREQUENCY
def stage_equilibrium(pull_up, pull_up_size, pull_down, pull_down_size, sense, sense_size, vloc, gate):
    """The ring's DC point, where every node sits at its own stage's input: the node voltage, the foot and the
    current that the pull-up, the pull-down and the sense device share. The sense device may leave saturation
    there, so its current keeps the reverse level."""
    def up_current(node):
        return pull_up.table_current(pull_up_size["w"], vloc - node) * pull_up.length / pull_up_size["l"]

    def sense_current(foot):
        forward, reverse = sense.channel_levels(gate, foot)
        return sense.sheet * sense_size["w"] / sense_size["l"] * (forward - reverse)

    def foot_for(node):
        def excess(foot):
            down = pull_down.source_current(pull_down_size["w"], pull_down_size["l"], node, foot, node)
            return down - sense_current(foot)
        return brentq(excess, 0.0, node, xtol=1e-9)

    try:
        node = brentq(lambda node: sense_current(foot_for(node)) - up_current(node), 1e-3, vloc - 1e-3, xtol=1e-9)
    except ValueError as error:
        raise SeedError(f"no DC point of a ring stage on vloc = {vloc:.3f} V with fg at {gate:.3f} V: "
                        f"{error}") from None
    foot = foot_for(node)
    return node, foot, sense_current(foot)


def reverse_level(forward, drain_source, thermal):
    """i_r of a device at forward level i_f with V_DS across it, from the UICM."""
    return float(acm.inversion_level(float(acm.uicm(forward)) - drain_source / thermal))


def conductances(device, forward, reverse, current, source=0.0):
    """gm, gds and the source transconductance gms of a device at its forward and reverse inversion levels,
    with n read at the forward level: g = 2 I_S (sqrt(1 + i) - 1) / phi_t for each level, gm = (g_f - g_r) / n,
    gds = sigma gm + g_r. gms is n gm, or gm (1 + gamma / (2 sqrt(2 phi_F + V_SB))) for a type whose body
    coefficient the kit gives, since the seed takes the body effect as a threshold shift there."""
    specific = current / (forward - reverse)
    slope = device.slope(forward)
    gains = [2 * specific * (math.sqrt(1 + level) - 1) / device.thermal for level in (forward, reverse)]
    transconductance = (gains[0] - gains[1]) / slope
    output = device.sigma * transconductance + gains[1]
    if device.body is not None:
        source_gain = transconductance * (1 + device.body / (2 * math.sqrt(SURFACE + source)))
    else:
        source_gain = slope * transconductance
    return {"gm": transconductance, "gds": output, "gms": source_gain}


def kappa(source_gain, output, foot):
    """kappa of the reference, 1 / (N (gm_sn + gds_n) / (gm_I + gds_I) + 1), written with the conductance from
    each stage's foot to ground, which is (gm_I + gds_I) / N for the reference's one diode-connected ISFET
    and gds of the stage's own sense device here."""
    for name, value in (("gm_sn", source_gain), ("gds_n", output), ("foot", foot)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise SeedError(f"small-signal frequency: {name} is {value!r}, not a conductance")
    if foot == 0:
        return 0.0
    return foot / (source_gain + output + foot)


def small_signal_frequency(stages, load, pull_up_output, pull_down_output, weight):
    """f0 = tan(pi / N) (gds_p + kappa gds_n) / (2 pi C_L), with kappa as the weight."""
    for name, value in (("gds_p", pull_up_output), ("gds_n", pull_down_output), ("kappa", weight), ("C_L", load)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise SeedError(f"small-signal frequency: {name} is {value!r}")
    if not (load > 0 and pull_up_output + weight * pull_down_output > 0):
        raise SeedError(f"small-signal frequency: no conductance or no load (gds_p {pull_up_output!r} S, "
                        f"C_L {load!r} F)")
    return math.tan(math.pi / stages) * (pull_up_output + weight * pull_down_output) / (2 * math.pi * load)


def ring_small_signal(up, pull_up, down, pull_down, sense, sense_size, vloc, gate, stages, load):
    """f0 and kappa at the ring's DC point, with every g term at its device's own inversion level and V_DS;
    also the DC point and the terms, by role."""
    node, foot, current = stage_equilibrium(up, pull_up, down, pull_down, sense, sense_size, vloc, gate)
    level = current * pull_up["l"] / up.length / (up.specific * pull_up["w"] / up.width)
    terms = {"pull_up": conductances(up, level, reverse_level(level, vloc - node, up.thermal), current)}
    level = current / (down.sheet * pull_down["w"] / pull_down["l"])
    terms["pull_down"] = conductances(down, level, reverse_level(level, node - foot, down.thermal), current,
                                      source=foot)
    terms["sense"] = conductances(sense, *sense.channel_levels(gate, foot), current)

    weight = kappa(terms["pull_down"]["gms"], terms["pull_down"]["gds"], terms["sense"]["gds"])
    frequency = small_signal_frequency(stages, load, terms["pull_up"]["gds"], terms["pull_down"]["gds"], weight)
    return {"f0": frequency, "kappa": weight, "node": node, "foot": foot, "current": current, "load": load,
            **terms}


# AREA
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
    # the SKY130 block switches a MiM onto vbp while reset is high, by MBQ, and clamps it by MBR
    if "vbp_switch" in bias:
        transistors.append((bias["vbp_switch"], 2))
    devices = sum(size["w"] * size["l"] * count for size, count in transistors)
    resistor = bias["resistor"]
    devices += resistor["l"] * resistor["segments"] * figures["resistor_width"]
    mims = [tables["coupling"]["sensor"], tables["coupling"]["ground"], follower["vloc_decap"],
            follower["vfol_decap"]] + [ring["load"]] * stages
    if "vbp_decap" in bias:
        mims.append(bias["vbp_decap"])
    return {"devices": devices, "capacitors": sum(size["w"] * size["l"] for size in mims)}
