import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(script, folder=None, vdd=None, argument=None):
    """Run a bench's post script from the project root as signoff does, with no SIGNOFF_ variable but those given."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    command = [sys.executable, str(Path("benches") / Path(script).name)] + ([str(argument)] if argument else [])
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
