import sys
from pathlib import Path

# Signoff starts this script from the project root with only benches/ on sys.path, so the root is added
# to reach the package without installing it.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kabringsizer.measure import MARKED_COLUMNS, SUPPLY_SCALES, supply_figures  # noqa: E402
from kabringsizer.post import main  # noqa: E402

RECORDS = {"held": "supply_held.dat", **{f"reset_{scale:.1f}": f"supply_reset_{scale:.1f}.dat" for scale in SUPPLY_SCALES}}

if __name__ == "__main__":
    sys.exit(main(sys.argv, "supply", RECORDS, MARKED_COLUMNS, supply_figures))
