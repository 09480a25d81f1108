import re
import tomllib
from collections import defaultdict
from pathlib import Path

from . import netlist

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")
RING = re.compile(r"^r(\d+)$")
FOOT = re.compile(r"^f(\d+)$")
GROUNDS = ("vss", "0")


class WiringError(Exception):
    pass


def read_extraction(text, source):
    """Every wiring capacitance of a flat extracted netlist, in fF, by its pair of nets."""
    found = defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in "cC":
            continue
        match = CAPACITOR.match(line.strip())
        if match is None:
            raise WiringError(f"{source}:{number}: unparsed capacitor {line.strip()!r}")
        first, second, value = match.groups()
        try:
            farad = float(value)
        except ValueError:
            raise WiringError(f"{source}:{number}: {value!r} is not a number") from None
        if farad < 0:
            raise WiringError(f"{source}:{number}: negative capacitance {value}")
        found[tuple(sorted((first, second)))] += farad * 1e15
    if not found:
        raise WiringError(f"{source}: no capacitor")
    return dict(found)


def role(net, stages):
    """The ring's nodes by their place: the comparator's two inputs, the rest of the ring, the feet."""
    ring = RING.match(net)
    if ring and 1 <= int(ring.group(1)) <= stages:
        index = int(ring.group(1))
        return {stages: "ring_last", stages - 1: "ring_before_last"}.get(index, "ring_other")
    foot = FOOT.match(net)
    if foot and 1 <= int(foot.group(1)) <= stages:
        return "foot"
    return net


def report(couplings, stages, pairs, nets):
    """Each schematic net's wiring to everything but its named pairs, and the named pairs, in fF.

    Nodes that share a role are averaged, so the report fits a ring of another stage count.
    """
    named = {tuple(sorted(pair)) for pair in pairs}
    totals = defaultdict(list)
    kept = defaultdict(list)
    left = set()

    per_net = defaultdict(float)
    per_pair = defaultdict(float)
    for (first, second), value in couplings.items():
        roles = tuple(sorted((role(first, stages), role(second, stages))))
        if roles in named:
            per_pair[(roles, first, second)] += value
            continue
        for net in (first, second):
            if net in GROUNDS:
                continue
            if net in nets:
                per_net[net] += value
            else:
                left.add(net)

    for net in nets:
        if net not in GROUNDS:
            totals[role(net, stages)].append(per_net.get(net, 0.0))
    for (roles, first, second), value in per_pair.items():
        kept[roles].append(value)
    missing = named - set(kept)
    if missing:
        raise WiringError(f"no wiring between {', '.join(' and '.join(pair) for pair in sorted(missing))}")

    ground = {name: round(sum(values) / len(values), 4) for name, values in sorted(totals.items())}
    coupling = {" ".join(roles): round(sum(values) / len(values), 4) for roles, values in sorted(kept.items())}
    return {"stages": stages, "ground": ground, "pairs": coupling, "unnamed_nets": len(left)}


def load(path):
    path = Path(path)
    try:
        found = tomllib.loads(path.read_text())
        return {"stages": int(found["stages"]), "ground": dict(found["ground"]), "pairs": dict(found["pairs"])}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise WiringError(f"{path}: {error}") from None


def placements(found, stages, nets):
    """Capacitor lines for the trial's subcircuit: each net's share to vss and each named pair."""
    lines = []

    def concrete(name):
        matches = [net for net in sorted(nets) if role(net, stages) == name]
        if name in ("ring_last", "ring_before_last", "ring_other", "foot"):
            return matches
        return [name] if name in nets else []

    for name, value in found["ground"].items():
        for net in concrete(name):
            lines.append(f"Cwire_{net} {net} vss {value:g}f")
    for pair, value in found["pairs"].items():
        first, second = pair.split()
        for one in concrete(first):
            for other in concrete(second):
                lines.append(f"Cwire_{one}_{other} {one} {other} {value:g}f")
    return lines


def nets_of(text):
    """Every net that the subcircuit's devices touch, from the rendered netlist."""
    return {net for device in netlist.devices(text) for net in device["nets"].values()}
