import argparse
import subprocess
import sys

from . import netlist

KITS = ("sky130",)
STEPS = ("characterise", "seed", "refine", "build", "all")
NOT_BUILT = {
    "characterise": "step 1, ACM characterisation, is not built yet",
    "seed": "step 2, the seed, is not built yet",
    "refine": "step 3, the refinement, is not built yet",
}


def build(kit):
    subprocess.run(["make", "-C", str(netlist.ROOT), kit, f"PYTHON={sys.executable}"], check=True)


def signoff(kit):
    return subprocess.run(["signoff", "run", f"signoff/ph_ring_{kit}.toml"], cwd=netlist.ROOT).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kabringsizer", description="Size, draw and sign off ph_ring.")
    parser.add_argument("kit")
    parser.add_argument("step", choices=STEPS)
    arguments = parser.parse_args(argv)
    if arguments.kit not in KITS:
        parser.exit(2, f"kabringsizer: no kit {arguments.kit!r} is described; kits: {', '.join(KITS)}\n")
    if arguments.step in NOT_BUILT:
        parser.exit(2, f"kabringsizer: {NOT_BUILT[arguments.step]}\n")
    try:
        build(arguments.kit)
    except subprocess.CalledProcessError as error:
        parser.exit(1, f"kabringsizer: {error}\n")
    if arguments.step == "all":
        return signoff(arguments.kit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
