import argparse
import csv
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kabringsizer import kit as kits, refine, wiring  # noqa: E402

# figure: (row, bench, corner), at the worst corners of the extracted run in the design note's results
CHECKS = {"supply.shift_pct": ("supply_shift", "supply", "fs"), "ripple.shift_pct": ("ripple_shift", "ripple", "sf"),
          "ripple.locked_shift_pct": ("ripple_locked", "ripple", "ff_hot")}


def schematic(kit, sizes, bench, corner, folder, report):
    objective = refine.Objective(kit, {**sizes, "seed": {"computed": []}}, [], folder, [corner], [bench], 1, report)
    try:
        return objective.results({})[corner]
    finally:
        objective.close()


def extracted(kit_name, bench, corner, folder):
    out = Path(folder)
    done = subprocess.run(["signoff", "sim", f"signoff/ph_ring_{kit_name}.toml", bench, "--corner", corner,
                           "-j", "1", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits non-zero when a row misses, which is a figure here; a run without values is a failure.
    try:
        with open(out / "spec" / "values.csv") as handle:
            found = {row["row"]: float(row["value"]) for row in csv.DictReader(handle)
                     if row["where"] == corner and row["value"]}
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"wiring_compare: signoff sim {bench} at {corner} gave no values ({error}):\n"
                         f"{done.stdout[-2000:]}{done.stderr}") from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Schematic, schematic with the wiring report, and extracted "
                                                 "figures of sizes.toml at the worst corners")
    parser.add_argument("kit")
    parser.add_argument("--folder", default="build/wiring_compare")
    arguments = parser.parse_args(argv)
    kit = kits.load(arguments.kit)
    sizes = tomllib.loads((ROOT / "design" / arguments.kit / "sizes.toml").read_text())
    report = wiring.load(ROOT / "design" / arguments.kit / "wiring.toml")
    folder = ROOT / arguments.folder
    jobs = sorted({(bench, corner) for _, bench, corner in CHECKS.values()})

    def one(job):
        bench, corner = job
        bare = schematic(kit, sizes, bench, corner, folder / f"bare_{bench}_{corner}", None)
        wired = schematic(kit, sizes, bench, corner, folder / f"wired_{bench}_{corner}", report)
        layout = extracted(arguments.kit, bench, corner, folder / f"extracted_{bench}_{corner}")
        return job, (bare, wired, layout)

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        found = dict(pool.map(one, jobs))
    print("| Figure | Corner | Schematic | With wiring | Extracted | Extracted over with wiring |")
    print("|---|---|---|---|---|---|")
    for figure, (row, bench, corner) in CHECKS.items():
        bare, wired, layout = found[(bench, corner)]
        picked = layout.get(row)
        if picked is None:
            raise SystemExit(f"wiring_compare: the extracted run gave no {row} at {corner}; it gave {sorted(layout)}")
        print(f"| {figure} | {corner} | {bare[figure]:.4g} | {wired[figure]:.4g} | {picked:.4g} | "
              f"{picked / wired[figure]:.3f} |")


if __name__ == "__main__":
    main()
