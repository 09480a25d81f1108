import sys
from pathlib import Path

# Signoff starts this script from the project root with only benches/ on sys.path, so the root is added
# to reach the package without installing it.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kabringsizer.leakage import read_ring, ring_figures  # noqa: E402
from kabringsizer.post import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main(sys.argv, "leakage", ".", None, ring_figures, reader=read_ring))
