import os
import sys
from pathlib import Path

from kabringsizer.measure import MeasureError, read_record


def main(argv, bench, record, columns, figures, reader=None):
    """Print the figures of the run folder's record, or records by name; reader replaces read_record."""
    def fail(message):
        print(f"{bench}_post: {message}", file=sys.stderr)
        return 1

    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        return fail("no run folder, SIGNOFF_DIR is not set and no folder was given")

    nominal = os.environ.get("SIGNOFF_VDD", "").strip()
    try:
        vdd = float(nominal) if nominal else None
    except ValueError:
        return fail(f"SIGNOFF_VDD {nominal!r} is not a number")

    # one record, or several by name
    def read(path):
        return reader(Path(folder) / path) if reader else read_record(Path(folder) / path, columns)

    try:
        if isinstance(record, str):
            found = figures(read(record), vdd=vdd)
        else:
            found = figures({name: read(path) for name, path in record.items()}, vdd=vdd)
    except MeasureError as error:
        return fail(str(error))

    for name, value in found.items():
        print(f"{name} = {value:.9g}")
    return 0
