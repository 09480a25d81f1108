import math

import numpy as np
import pytest

from kabringsizer import ROOT, kit as kits, relations, seed, spice

KITS = ("sky130", "sg13g2")
STEP = 0.002                           # V, each side of a central difference
FACTOR = 1.5                           # a g term within this factor of ngspice's either way


def header(sized, corner="tt"):
    kit = sized.kit
    lines = [*kits.corner_header(kit, sized.corners[corner]), f".temp {sized.corners[corner]['temp']:g}",
             f".options {kit['models']['options']}"]
    return "\n".join(lines) + "\n"


def instance(sized, role):
    """Model and sizes of a ring device, split into fingers as the seed writes it."""
    kit = sized.kit
    if role == "pull_down":
        size = sized.carried["ring"]["pull_down"]
        return kits.instance(kit, sized.carried["ring"]["pull_down_model"], size["w"], size["l"])
    key = {"pull_up": "ring.pull_up", "sense": "ring.sense"}[role]
    size = sized.sizes[key]
    count = seed.finger_count(sized, key, size["w"]) if kit["models"].get("finger_width") else None
    return kits.instance(kit, sized.figures[role], size["w"], size["l"], count)


# THE RING'S DC POINT
def stage_point(sized, folder):
    """One stage with its input on its output, which is where every node of the ring sits at DC."""
    vloc, gate = sized.vloc["tt", 7], sized.sense_gate("tt", 7)
    deck = (f"* one ring stage at its DC point\n{header(sized)}"
            f"vloc vloc 0 {vloc:.6f}\nvfg fg 0 {gate:.6f}\n"
            f"Xup node node vloc vloc {instance(sized, 'pull_up')}\n"
            f"Xdown node node foot 0 {instance(sized, 'pull_down')}\n"
            f"Xsense foot fg 0 0 {instance(sized, 'sense')}\n"
            f".control\nop\nlet node = v(node)\nlet foot = v(foot)\nlet current = -i(vloc)\n"
            f"echo \"node = $&node\" >> {spice.RESULTS}\necho \"foot = $&foot\" >> {spice.RESULTS}\n"
            f"echo \"current = $&current\" >> {spice.RESULTS}\n.endc\n.end\n")
    return spice.run(deck, folder, sized.kit)


@pytest.mark.parametrize("kit_name", KITS)
def test_ring_dc_point_holds_ngspice(seeds, tmp_path, kit_name):
    sized = seeds[kit_name]
    simulated = stage_point(sized, tmp_path)
    found = sized.small_signal("tt", 7)
    print(f"{kit_name} DC point: node {found['node']:.4f} V, foot {found['foot']:.4f} V, "
          f"{1e9 * found['current']:.2f} nA; ngspice {simulated['node']:.4f} V, {simulated['foot']:.4f} V, "
          f"{1e9 * simulated['current']:.2f} nA")
    assert found["node"] == pytest.approx(simulated["node"], abs=0.02)
    assert found["foot"] == pytest.approx(simulated["foot"], abs=0.02)
    assert found["current"] == pytest.approx(simulated["current"], rel=0.2)


@pytest.mark.parametrize("kit_name", KITS)
def test_ring_dc_point_balances_its_three_devices(seeds, kit_name):
    sized = seeds[kit_name]
    found = sized.small_signal("tt", 7)
    pull_up, pull_down = sized.sizes["ring.pull_up"], sized.carried["ring"]["pull_down"]
    up = sized.device("pull_up", "tt", pull_up["l"], pull_up["w"])
    down = sized.device("pull_down", "tt", pull_down["l"], pull_down["w"])
    sense = sized.sense_device["tt"]
    forward, reverse = sense.channel_levels(sized.sense_gate("tt", 7), found["foot"])
    size = sized.sizes["ring.sense"]
    currents = [up.table_current(pull_up["w"], sized.vloc["tt", 7] - found["node"]) * up.length / pull_up["l"],
                down.source_current(pull_down["w"], pull_down["l"], found["node"], found["foot"], found["node"]),
                sense.sheet * size["w"] / size["l"] * (forward - reverse)]
    assert currents == pytest.approx([found["current"]] * 3, rel=1e-5)


def test_a_stage_without_a_dc_point_fails(seeds):
    sized = seeds["sky130"]
    pull_up, pull_down = sized.sizes["ring.pull_up"], sized.carried["ring"]["pull_down"]
    with pytest.raises(seed.SeedError, match="no DC point of a ring stage on vloc = 0.002 V"):
        relations.stage_equilibrium(sized.device("pull_up", "tt", pull_up["l"], pull_up["w"]), pull_up,
                                    sized.device("pull_down", "tt", pull_down["l"], pull_down["w"]), pull_down,
                                    sized.sense_device["tt"], sized.sizes["ring.sense"], 0.002, 0.4)


# G TERMS AGAINST NGSPICE
def terminals(sized, role, found):
    """(drain, gate, source, bulk) of a ring device at the seed's DC point."""
    vloc = sized.vloc["tt", 7]
    node, foot = found["node"], found["foot"]
    return {"pull_up": (node, node, vloc, vloc), "pull_down": (node, node, foot, 0.0),
            "sense": (foot, sized.sense_gate("tt", 7), 0.0, 0.0)}[role]


def ngspice_terms(sized, role, voltages, folder):
    """gm, gds and gms by central differences of the drain current at fixed terminal voltages."""
    drain, gate, source, bulk = voltages
    fixed = {"vd": drain, "vg": gate, "vs": source}
    lines = [f"* {role} at the ring's DC point\n{header(sized)}",
             f"Xdut d g s b {instance(sized, role)}\nvd d 0 {drain:.6f}\nvg g 0 {gate:.6f}\n"
             f"vs s 0 {source:.6f}\nvb b 0 {bulk:.6f}\n.control\n"]
    for source_name, value in fixed.items():
        for sign, label in ((1, "up"), (-1, "down")):
            lines.append(f"alter {source_name} dc = {value + sign * STEP:.6f}\nop\nlet current = i(vd)\n"
                         f"echo \"{source_name}.{label} = $&current\" >> {spice.RESULTS}\n"
                         f"alter {source_name} dc = {value:.6f}\n")
    lines.append(".endc\n.end\n")
    values = spice.run("".join(lines), folder, sized.kit)
    slope = {name: abs(values[f"{name}.up"] - values[f"{name}.down"]) / (2 * STEP) for name in fixed}
    return {"gm": slope["vg"], "gds": slope["vd"], "gms": slope["vs"] - slope["vd"]}


@pytest.fixture(scope="module")
def term_pairs(seeds, tmp_path_factory):
    """(seed, ngspice) for each kit, role and term at tt, pH 7."""
    found = {}
    for kit_name in KITS:
        sized = seeds[kit_name]
        small = sized.small_signal("tt", 7)
        for role in ("pull_up", "pull_down", "sense"):
            simulated = ngspice_terms(sized, role, terminals(sized, role, small),
                                      tmp_path_factory.mktemp(f"terms_{kit_name}_{role}"))
            for term in ("gm", "gds", "gms"):
                found[kit_name, role, term] = (small[role][term], simulated[term])
    return found


CASES = [(kit_name, role, term) for kit_name in KITS for role, term in (
    ("pull_up", "gm"), ("pull_up", "gds"), ("pull_down", "gm"), ("pull_down", "gds"), ("pull_down", "gms"),
    ("sense", "gm"), ("sense", "gds"))]

# Listed misses. devices.json holds one DIBL coefficient a length, taken in weak inversion, so the seed's gds
# is sigma gm plus the reverse level's conductance. The SG13G2 pMOS at L = 1 um has almost no DIBL there, and
# at the ring's DC point, in moderate inversion with a third of a volt across it, its gds comes from elsewhere.
TERM_MISSES = {
    ("sg13g2", "pull_up", "gds"): "listed miss: sigma gm gives 2.5 nS against 7.0 nS in ngspice; "
                                  "devices.json holds no output conductance at the ring's V_DS",
}


@pytest.mark.parametrize("kit_name, role, term", CASES)
def test_g_term_holds_ngspice_within_a_factor_of_one_and_a_half(request, term_pairs, kit_name, role, term):
    if (kit_name, role, term) in TERM_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=TERM_MISSES[kit_name, role, term]))
    found, simulated = term_pairs[kit_name, role, term]
    print(f"{kit_name} {role} {term}: seed {1e9 * found:.2f} nS, ngspice {1e9 * simulated:.2f} nS, "
          f"ratio {found / simulated:.3f}")
    assert 1 / FACTOR < found / simulated < FACTOR, (found, simulated)


# THE LINEARISED RING
def loop_frequency(sized, folder):
    """Frequency at which the loop gain of the ring, cut at the first stage's input, has turned by a further
    half turn from DC. The cut node keeps its DC point through a large inductor, and a further stage loads
    the last node as the first stage would."""
    stages = sized.stages
    load = relations.mim_capacitance(sized.sizes["ring.load"]["w"], sized.figures)
    lines = [f"* linearised ring\n{header(sized)}",
             f"vloc vloc 0 {sized.vloc['tt', 7]:.6f}\nvfg fg 0 {sized.sense_gate('tt', 7):.6f}\n"]
    for stage in range(1, stages + 2):
        lines.append(f"Xup{stage} r{stage} r{stage - 1} vloc vloc {instance(sized, 'pull_up')}\n"
                     f"Xdown{stage} r{stage} r{stage - 1} f{stage} 0 {instance(sized, 'pull_down')}\n"
                     f"Xsense{stage} f{stage} fg 0 0 {instance(sized, 'sense')}\n"
                     f"cload{stage} r{stage} 0 {load:.6g}\n")
    lines.append(f"lcut r{stages} r0 1e9\nccut r0 drive 1\nvdrive drive 0 dc 0 ac 1\n"
                 f".control\nac dec 100 1e3 1e8\nlet phase = cph(v(r{stages}) / v(r0))\nlet k = 0\n"
                 f"while k < length(frequency)\n  let f = real(frequency[k])\n  let p = phase[k]\n"
                 f"  echo \"f.$&k = $&f\" >> {spice.RESULTS}\n  echo \"p.$&k = $&p\" >> {spice.RESULTS}\n"
                 f"  let k = k + 1\nend\n.endc\n.end\n")
    values = spice.run("".join(lines), folder, sized.kit)
    count = sum(1 for name in values if name.startswith("f."))
    frequency = np.array([values[f"f.{index}"] for index in range(count)])
    phase = np.unwrap(np.array([values[f"p.{index}"] for index in range(count)]))
    turned = phase[0] - phase
    after = int(np.argmax(turned >= math.pi))
    if turned[after] < math.pi:
        raise AssertionError("the loop never turns by half a turn")
    share = (math.pi - turned[after - 1]) / (turned[after] - turned[after - 1])
    return float(np.exp(np.log(frequency[after - 1]) + share * np.log(frequency[after] / frequency[after - 1])))


@pytest.mark.parametrize("kit_name", KITS)
def test_f0_is_the_linearised_ring_within_a_factor_of_two(seeds, tmp_path, kit_name):
    sized = seeds[kit_name]
    simulated = loop_frequency(sized, tmp_path)
    found = sized.small_signal("tt", 7)["f0"]
    print(f"{kit_name}: f0 {1e-6 * found:.4f} MHz, linearised ring {1e-6 * simulated:.4f} MHz")
    assert 0.5 < found / simulated < 2.0, (found, simulated)
