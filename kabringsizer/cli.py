import argparse
import subprocess
import sys
from pathlib import Path

from . import ROOT, kit as kits, netlist, spice

STEPS = ("characterise", "seed", "refine", "build", "all")
NOT_BUILT = {
    "refine": "step 3, the refinement, is not built yet",
}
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
    parser.add_argument("--output", help="characterise: folder for devices.json and the plots (default: "
                        "characterisation/KIT, or build/characterise/KIT for a run cut by --corner or --device); "
                        "seed: folder for seed.toml and its report (default: design/KIT)")
    arguments = parser.parse_args(argv)
    try:
        kits.load(arguments.kit)
    except kits.KitError as error:
        parser.exit(2, f"kabringsizer: {error}\n")
    if arguments.step in NOT_BUILT:
        parser.exit(2, f"kabringsizer: {NOT_BUILT[arguments.step]}\n")
    if arguments.step == "characterise":
        from .characterise import CharacterisationError
        try:
            return characterise(arguments)
        except (CharacterisationError, kits.KitError, spice.SpiceError) as error:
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
