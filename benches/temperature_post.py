import sys
from pathlib import Path

# Signoff starts this script from the project root with only benches/ on sys.path, so the root is added
# to reach the package without installing it.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kabringsizer.measure import MARKED_COLUMNS, TEMPERATURES, temperature_figures  # noqa: E402
from kabringsizer.post import main  # noqa: E402

RECORDS = {f"t{temperature}": f"temperature_{temperature}.dat" for temperature in TEMPERATURES}

if __name__ == "__main__":
    sys.exit(main(sys.argv, "temperature", RECORDS, MARKED_COLUMNS, temperature_figures))
