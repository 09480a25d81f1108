import sys
from pathlib import Path

# Signoff starts this script from the project root with only benches/ on sys.path, so the root is added
# to reach the package without installing it.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kabringsizer.post import main  # noqa: E402
from kabringsizer.settling import RESET_COLUMNS, record_names, reset_figures  # noqa: E402

if __name__ == "__main__":
    sys.exit(main(sys.argv, "reset", record_names(), RESET_COLUMNS, reset_figures))
