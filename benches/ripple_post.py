import sys
from pathlib import Path

# Signoff starts this script from the project root with only benches/ on sys.path, so the root is added
# to reach the package without installing it.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kabringsizer.measure import MARKED_COLUMNS, RIPPLE_BURSTS, RIPPLE_PH, ripple_figures  # noqa: E402
from kabringsizer.post import main  # noqa: E402

# Each pH has its reference, period 0, and one rippled run for each ripple period.
RECORDS = {(level, period): f"ripple_ph{level}_{period}.dat"
           for level in RIPPLE_PH for period in (0, *RIPPLE_BURSTS)}

if __name__ == "__main__":
    sys.exit(main(sys.argv, "ripple", RECORDS, MARKED_COLUMNS, ripple_figures))
