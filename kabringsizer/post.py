import os
import sys
from pathlib import Path

from kabringsizer.measure import MeasureError, read_record


def main(argv, bench, record, columns, figures):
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
    try:
        if isinstance(record, str):
            found = figures(read_record(Path(folder) / record, columns), vdd=vdd)
        else:
            found = figures({name: read_record(Path(folder) / path, columns) for name, path in record.items()}, vdd=vdd)
    except MeasureError as error:
        return fail(str(error))

    for name, value in found.items():
        print(f"{name} = {value:.9g}")
    return 0
