import argparse
import sys
import time

from . import ROOT, characterise as step, kit as kits, spice


def measure(kit_name, corner_name, runs):
    """Both ways on the same points, one after the other on one worker: one ngspice process that loads the
    models once and steps through every point, and one process a point."""
    kit = kits.load(kit_name)
    (corner,), devices = step.select(kit, [corner_name], None)
    chosen = step.points(devices)
    sweeps = len(chosen) * len(step.SWEEPS)

    start = time.perf_counter()
    batch = spice.run(step.deck(kit, corner, devices, chosen), runs / "batch", kit)
    batch_seconds = time.perf_counter() - start

    start = time.perf_counter()
    single = {}
    for point in chosen:
        values = spice.run(step.deck(kit, corner, devices, [point]), runs / f"point{point['index']}", kit)
        single.update(values)
    single_seconds = time.perf_counter() - start

    differ = sorted(name for name in set(batch) | set(single) if single.get(name) != batch.get(name))
    return {"kit": kit_name, "corner": corner_name, "points": len(chosen), "sweeps": sweeps,
            "batch_s": batch_seconds, "single_s": single_seconds,
            "batch_rate": sweeps / batch_seconds, "single_rate": sweeps / single_seconds,
            "ratio": single_seconds / batch_seconds, "values": len(batch), "differ": differ}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kabringsizer.benchmark",
                                     description="Time batch ngspice runs against one process a point.")
    parser.add_argument("kit")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        result = measure(arguments.kit, arguments.corner, ROOT / "build" / "benchmark" / arguments.kit)
    except (kits.KitError, spice.SpiceError, step.CharacterisationError) as error:
        sys.exit(f"benchmark: {error}")
    print(f"{result['kit']} at {result['corner']}: {result['points']} points, {result['sweeps']} DC sweeps")
    print(f"one process, models loaded once: {result['batch_s']:.2f} s, {result['batch_rate']:.2f} sweeps/s")
    print(f"one process a point:             {result['single_s']:.2f} s, {result['single_rate']:.2f} sweeps/s")
    print(f"ratio: {result['ratio']:.1f}")
    print(f"values compared: {result['values']}, differing: {len(result['differ'])}")
    return 1 if result["differ"] else 0


if __name__ == "__main__":
    sys.exit(main())
