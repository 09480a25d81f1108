import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT, acm, characterise as step, kit as kits, spice

LADDER = (
    "abstol=1e-14 reltol=1e-5 gmin=1e-15",
    "abstol=1e-14 reltol=1e-5 gmin=1e-16",
    "abstol=1e-15 reltol=1e-5 gmin=1e-15",
    "abstol=1e-15 reltol=1e-6 gmin=1e-15",
    "abstol=1e-16 reltol=1e-6 gmin=1e-16",
    "abstol=1e-17 reltol=1e-6 gmin=1e-16",
    "abstol=1e-17 reltol=1e-7 gmin=1e-17",
)
TIMEOUT = 120                              # a run past this counts as failed
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op started", re.IGNORECASE)
AGREE = {"vt0_mv": 0.1, "n_pct": 0.1, "is_pct": 0.5, "peak_pct": 0.2}


def run_one(kit, corner, device, options, folder):
    """Every width and length of one device type at one corner with one option setting."""
    chosen = step.points([device])
    started = time.perf_counter()
    outcome = {"seconds": None, "fallbacks": None, "figures": {}, "error": None, "jump": 0.0}
    try:
        values = spice.run(step.deck(kit, corner, [device], chosen, options), folder, kit, TIMEOUT)
    except spice.SpiceError as error:
        outcome["error"] = str(error).splitlines()[0]
        return outcome
    outcome["seconds"] = time.perf_counter() - started
    log = (Path(folder) / "ngspice.log").read_text()
    outcome["fallbacks"] = sum(1 for line in log.splitlines() if FALLBACK.search(line))
    try:
        for point, pair in zip(chosen, step.sweeps(values, chosen, kit, str(folder))):
            record = step.figures(point, pair, kit, corner)
            outcome["figures"][point["width"], point["length_um"]] = record
            for gate, current in pair.values():
                found = acm.jumps(*acm.channel(gate, current))
                outcome["jump"] = max(outcome["jump"], float(abs(found).max()) if len(found) else 0.0)
    except step.CharacterisationError as error:
        outcome["error"] = str(error)
    return outcome


def study(kit_name, ladder, workers, runs, corners=None, devices=None):
    kit = kits.load(kit_name)
    corner_list, device_list = step.select(kit, corners, devices)
    tasks = [(number, corner, device) for number in range(len(ladder)) for corner in corner_list
             for device in device_list]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(number, corner["name"], device["name"]): pool.submit(
            run_one, kit, corner, device, ladder[number],
            runs / f"s{number}" / corner["name"] / device["name"]) for number, corner, device in tasks}
        return kit, {key: future.result() for key, future in futures.items()}


def clean(outcome):
    return outcome["error"] is None and outcome["fallbacks"] == 0


def deviation(outcome, reference):
    """Largest change of VT0, n, I_S and the gm/ID peak over the widths and lengths, against a reference."""
    found = {key: 0.0 for key in AGREE}
    for key, record in outcome["figures"].items():
        other = reference["figures"][key]
        found["vt0_mv"] = max(found["vt0_mv"], 1e3 * abs(record["vt0_v"] - other["vt0_v"]))
        found["n_pct"] = max(found["n_pct"], 100 * abs(record["n"] / other["n"] - 1))
        found["is_pct"] = max(found["is_pct"], 100 * abs(record["is_a"] / other["is_a"] - 1))
        found["peak_pct"] = max(found["peak_pct"], 100 * abs(record["gm_id_peak_per_v"] / other["gm_id_peak_per_v"] - 1))
    return found


def report(kit, ladder, outcomes):
    """A line a setting, device type and corner. The reference of each pair is its tightest clean setting. It
    holds only if another clean setting agrees with it within AGREE, and then every clean setting that agrees
    is taken."""
    lines = [f"{kit['kit']}: settings " + "; ".join(f"s{number} {text}" for number, text in enumerate(ladder)),
             "device corner setting seconds fallbacks jump_pct " + " ".join(AGREE) + " verdict"]
    chosen = {}
    for device in kit["device"]:
        for corner in kit["corner"]:
            pair = (corner["name"], device["name"])
            numbers = [number for number in range(len(ladder)) if (number, *pair) in outcomes]
            if not numbers:
                continue
            clean_numbers = [number for number in numbers if clean(outcomes[number, *pair])]
            reference = clean_numbers[-1] if clean_numbers else None
            changes, agrees = {}, {}
            for number in numbers:
                outcome = outcomes[number, *pair]
                if reference is not None and outcome["error"] is None:
                    changes[number] = deviation(outcome, outcomes[reference, *pair])
                    agrees[number] = all(changes[number][key] <= limit for key, limit in AGREE.items())
            confirmed = any(agrees.get(number) for number in clean_numbers if number != reference)
            passing = [number for number in clean_numbers if confirmed and agrees[number]]
            for number in numbers:
                outcome = outcomes[number, *pair]
                if outcome["error"]:
                    verdict = f"failed: {outcome['error']}"
                elif not clean(outcome):
                    verdict = "fallbacks"
                elif number in passing:
                    verdict = "taken"
                elif not confirmed:
                    verdict = "clean, no second clean setting agrees"
                else:
                    verdict = "moves"
                found = " ".join(f"{changes[number][key]:.3g}" for key in AGREE) if number in changes else \
                    " ".join("-" for _ in AGREE)
                seconds = "-" if outcome["seconds"] is None else f"{outcome['seconds']:.1f}"
                fallbacks = "-" if outcome["fallbacks"] is None else outcome["fallbacks"]
                jump = "-" if outcome["error"] else f"{100 * outcome['jump']:.3g}"
                lines.append(f"{device['name']} {corner['name']} s{number} {seconds} {fallbacks} {jump} {found} "
                             f"{verdict}")
            chosen[pair] = passing
    return lines, chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kabringsizer.convergence",
                                     description="Run the characterisation of every device type and corner at a "
                                                 "ladder of simulator options and compare the figures.")
    parser.add_argument("kit")
    parser.add_argument("--workers", type=int, default=spice.workers_available())
    parser.add_argument("--setting", action="append", help="an option setting of the ladder (repeatable; "
                        "default: the module's ladder, loosest first)")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--device", action="append")
    arguments = parser.parse_args(argv)
    ladder = tuple(arguments.setting or LADDER)
    try:
        kit, outcomes = study(arguments.kit, ladder, arguments.workers,
                              ROOT / "build" / "convergence" / arguments.kit, arguments.corner, arguments.device)
    except (kits.KitError, step.CharacterisationError) as error:
        sys.exit(f"convergence: {error}")
    lines, chosen = report(kit, ladder, outcomes)
    print("\n".join(lines))
    print("settings taken:")
    for (corner, device), passing in chosen.items():
        print(f"{device} {corner}: " + (", ".join(f"s{number}" for number in passing) or "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
