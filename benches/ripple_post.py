import sys
from pathlib import Path

# Signoff starts this script from the project root with only benches/ on sys.path, so the root is added
# to reach the package without installing it.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kabringsizer.measure import (  # noqa: E402
    MARKED_COLUMNS, RIPPLE_BURSTS, RIPPLE_PH, RIPPLE_RESET, RIPPLE_RESET_DELAYS, RIPPLE_RESET_REFERENCE, ripple_figures)
from kabringsizer.post import main  # noqa: E402

# Each pH has its reference, period 0, and one rippled run for each ripple period. The runs through
# the reset have a reference of their own.
RECORDS = {(level, period): f"ripple_ph{level}_{period}.dat"
           for level in RIPPLE_PH for period in (0, *RIPPLE_BURSTS)}
RECORDS.update({(RIPPLE_RESET, tag): f"ripple_reset_{tag}.dat"
                for tag in (RIPPLE_RESET_REFERENCE, *RIPPLE_RESET_DELAYS)})

if __name__ == "__main__":
    sys.exit(main(sys.argv, "ripple", RECORDS, MARKED_COLUMNS, ripple_figures))
