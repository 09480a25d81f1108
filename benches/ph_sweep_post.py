import os
import sys
from pathlib import Path

# Signoff starts this script from the project root with only benches/ on sys.path, so the root is added
# to reach the package without installing it.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kabringsizer.measure import MeasureError, ph_sweep_figures, read_record

RECORD = "ph_sweep.dat"


def fail(message):
    print(f"ph_sweep_post: {message}", file=sys.stderr)
    return 1


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        return fail("no run folder, SIGNOFF_DIR is not set and no folder was given")

    nominal = os.environ.get("SIGNOFF_VDD", "").strip()
    try:
        vdd = float(nominal) if nominal else None
    except ValueError:
        return fail(f"SIGNOFF_VDD {nominal!r} is not a number")

    try:
        figures = ph_sweep_figures(read_record(Path(folder) / RECORD), vdd=vdd)
    except MeasureError as error:
        return fail(str(error))

    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
