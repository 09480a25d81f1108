import os
import sys
from pathlib import Path

# Signoff starts this script from the project root with only benches/ on sys.path, so the root is added
# to reach the package without installing it.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kabringsizer.measure import MARKED_COLUMNS, RIPPLE_LOCKED, RIPPLE_PH, ripple_figures  # noqa: E402
from kabringsizer.post import main  # noqa: E402


def records(level, detuned, locked):
    """The runs that the deck makes for its ph_level, detuned and locked parameters."""
    levels = RIPPLE_PH if level == 0 else (level,)
    if locked:
        periods = (RIPPLE_LOCKED,)
    else:
        periods = (950, 1050) if detuned else (1000,)
    return {(value, period): f"ripple_ph{value}_{period}.dat" for value in levels for period in (0, *periods)}


if __name__ == "__main__":
    try:
        level = int(float(os.environ.get("SIGNOFF_PH_LEVEL", "0")))
        detuned = int(float(os.environ.get("SIGNOFF_DETUNED", "0")))
        locked = int(float(os.environ.get("SIGNOFF_LOCKED", "0")))
    except ValueError as error:
        sys.exit(f"ripple_post: {error}")
    if level not in (0, *RIPPLE_PH) or detuned not in (0, 1) or locked not in (0, 1) or (detuned and locked):
        sys.exit(f"ripple_post: ph_level {level}, detuned {detuned} or locked {locked} is not one the deck runs")
    sys.exit(main(sys.argv, "ripple", records(level, detuned, locked), MARKED_COLUMNS, ripple_figures))
