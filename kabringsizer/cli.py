import argparse
import subprocess
import sys
from pathlib import Path

from . import ROOT, kit as kits, netlist, spice

STEPS = ("characterise", "seed", "refine", "build", "all")
DRAWN = ("sky130",)


def build(kit):
    subprocess.run(["make", "-C", str(ROOT), kit, f"PYTHON={sys.executable}"], check=True)


def signoff(kit):
    return subprocess.run(["signoff", "run", f"signoff/ph_ring_{kit}.toml"], cwd=ROOT).returncode


def characterise(arguments):
    from . import characterise as step
    # A run cut to some corners or devices must not overwrite the committed characterisation.
    default = "build/characterise" if arguments.corner or arguments.device else "characterisation"
    output = arguments.output or ROOT / default / arguments.kit
    report = step.characterise(arguments.kit, output, arguments.workers, arguments.corner, arguments.device)
    corners = {name for device in report["devices"].values() for name in device["corners"]}
    print(f"characterise: {len(report['devices'])} device types at {len(corners)} corners, "
          f"written to {output}/devices.json")
    return 0


def seed(arguments):
    from . import seed as step
    folder = f"{arguments.kit}_{arguments.variant}" if arguments.variant else arguments.kit
    output = Path(arguments.output or ROOT / "design" / folder).resolve()
    result, rows, calibration = step.run_seed(arguments.kit, arguments.workers, output,
                                              calibrate_runs=not arguments.no_calibration,
                                              variant=arguments.variant)
    missed = [row for row in rows if not row[5]]
    print(f"seed: {result.stages} stages, k = {result.coupling:.3f}, written to {output}/seed.toml and seed_report.md")
    if calibration:
        ratios = ", ".join(f"{corner} {figures['ratio']:.2f}" for corner, figures in calibration.items())
        print(f"seed: calibration at pH 7, simulated over estimated frequency: {ratios}")
    for what, corner, value, limit, margin, met in missed:
        print(f"seed: missed {what} at {corner}: {value:.4g} against {limit}")
    return 0


def refine(arguments):
    from . import refine as step
    # A run cut to some corners or benches, or sharing a study, must not overwrite the committed candidate.
    whole = not (arguments.corner or arguments.bench or arguments.study or arguments.output)
    folder = Path(arguments.output or ROOT / "build" / "refine" / arguments.kit).resolve()
    outcomes = step.run(arguments.kit, arguments.trials, arguments.sampler, arguments.seed_number, arguments.corner,
                        arguments.bench, arguments.study, folder, arguments.workers,
                        enqueue_seed=not arguments.no_seed_trial, compare=arguments.compare, resume=arguments.resume,
                        stop_when_met=arguments.stop_when_met)
    best = max(outcomes, key=lambda outcome: (outcome.margin, -outcome.number))
    print(f"refine: {len(outcomes)} trials, best margin {best.margin:+.4f} at trial {best.number}, "
          f"written to {folder}/refined.toml, refine_report.md and trials.csv")
    if whole and arguments.write_candidate:
        for name in ("refined.toml", "refine_report.md"):
            (ROOT / "design" / arguments.kit / name).write_text((folder / name).read_text())
        print(f"refine: candidate copied to design/{arguments.kit}/")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kabringsizer", description="Size, draw and sign off ph_ring.")
    parser.add_argument("kit")
    parser.add_argument("step", choices=STEPS)
    parser.add_argument("--workers", type=int, default=spice.workers_available(),
                        help="ngspice processes at a time (default: the cores this process may use)")
    parser.add_argument("--corner", action="append", help="characterise: only this corner (repeatable)")
    parser.add_argument("--device", action="append", help="characterise: only this device type (repeatable)")
    parser.add_argument("--no-calibration", action="store_true",
                        help="seed: skip the calibration transients")
    parser.add_argument("--variant", help="seed: a variant of the kit file's [seed.variant] tables")
    parser.add_argument("--trials", type=int, default=40, help="refine: the study's budget of trials (default 40)")
    parser.add_argument("--sampler", choices=("tpe", "nsga2", "random"), default="tpe",
                        help="refine: Optuna's TPE, pymoo's NSGA-II or Optuna's random search (default tpe)")
    parser.add_argument("--seed", dest="seed_number", type=int, default=1, help="refine: the sampler's seed")
    parser.add_argument("--bench", action="append", help="refine: only this bench (repeatable)")
    parser.add_argument("--study", help="refine: an Optuna storage URL shared by several workers "
                        "(default: a SQLite file in the run folder)")
    parser.add_argument("--stop-when-met", action="store_true",
                        help="refine: end at the first trial that meets every row, as the benchmark counts")
    parser.add_argument("--resume", action="store_true",
                        help="refine: go on with the study in the run folder rather than start a new one")
    parser.add_argument("--no-seed-trial", action="store_true",
                        help="refine: do not take the seed's sizes as the first trial")
    parser.add_argument("--compare", help="refine: a sizes.toml to run beside the candidate for the report")
    parser.add_argument("--write-candidate", action="store_true",
                        help="refine: copy refined.toml and its report to design/KIT (whole runs only)")
    parser.add_argument("--output", help="characterise: folder for devices.json and the plots (default: "
                        "characterisation/KIT, or build/characterise/KIT for a run cut by --corner or --device); "
                        "seed: folder for seed.toml and its report (default: design/KIT); "
                        "refine: run folder (default: build/refine/KIT)")
    arguments = parser.parse_args(argv)
    try:
        kits.load(arguments.kit)
    except kits.KitError as error:
        parser.exit(2, f"kabringsizer: {error}\n")
    if arguments.step == "characterise":
        from .characterise import CharacterisationError
        try:
            return characterise(arguments)
        except (CharacterisationError, kits.KitError, spice.SpiceError) as error:
            parser.exit(1, f"kabringsizer: {error}\n")
    if arguments.step == "refine":
        from .refine import RefineError
        from .trial import TrialError
        try:
            return refine(arguments)
        except (RefineError, TrialError, kits.KitError, spice.SpiceError) as error:
            parser.exit(1, f"kabringsizer: {error}\n")
    if arguments.step == "seed":
        from .seed import SeedError
        try:
            return seed(arguments)
        except (SeedError, kits.KitError, spice.SpiceError) as error:
            parser.exit(1, f"kabringsizer: {error}\n")
    if arguments.kit not in DRAWN:
        parser.exit(2, f"kabringsizer: the {arguments.kit} block is not drawn yet\n")
    try:
        build(arguments.kit)
    except subprocess.CalledProcessError as error:
        parser.exit(1, f"kabringsizer: {error}\n")
    if arguments.step == "all":
        return signoff(arguments.kit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
