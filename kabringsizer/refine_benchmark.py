import argparse
import random
import sys
import threading
import time
import tomllib
from pathlib import Path

from . import ROOT, kit as kits, netlist, refine, trial


def rates(kit_name, corner_name, bench_name, count, folder):
    """The same trials two ways at once, each on one core: one ngspice session that keeps its circuit and takes
    each trial by alterparam and reset, and a fresh batch ngspice a trial."""
    kit = kits.load(kit_name)
    seed = tomllib.loads((ROOT / "design" / kit_name / "seed.toml").read_text())
    variables = refine.space(seed, kit)
    grid = kit["refine"]["grid"]
    draw = random.Random(1)
    chosen = [{variable.name: variable.initial for variable in variables}]
    while len(chosen) < count:
        chosen.append({variable.name: refine.on_grid(draw.uniform(variable.low, variable.high), grid)
                       for variable in variables})

    objective = refine.Objective(kit, seed, variables, Path(folder) / "session", [corner_name], [bench_name], 1)
    corner = objective.corners[0]
    bench = objective.benches[bench_name]
    path = ROOT / bench["deck"]
    circuit, _, control = trial.split_bench(path.read_text(), str(path))
    found = {"session": [], "batch": []}
    seconds = {}

    def sessions():
        start = time.perf_counter()
        try:
            for values in chosen:
                found["session"].append(objective.results(values)[corner_name])
        finally:
            objective.close()
        seconds["session"] = time.perf_counter() - start

    def batches():
        start = time.perf_counter()
        for index, values in enumerate(chosen):
            text = netlist.render({"kit": kit_name, **refine.sizes_of(seed, variables, values)}, "benchmark")
            deck = trial.deck(kit, corner, objective.config["options"], text,
                              circuit + [".control"] + control + [".endc"], f"benchmark trial {index}")
            run = trial.batch(Path(folder) / f"batch{index}", kit, deck, objective.config["osdi"])
            found["batch"].append(trial.post(bench, run, corner["vdd"]))
        seconds["batch"] = time.perf_counter() - start

    threads = [threading.Thread(target=sessions), threading.Thread(target=batches)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if len(found["session"]) != count or len(found["batch"]) != count:
        raise refine.RefineError("a run of the benchmark failed; see its folders")
    # The FFT cross-check is a difference near zero, so its ratio says nothing.
    spread = max(abs(first[name] / second[name] - 1) for first, second in zip(found["session"], found["batch"])
                 for name in first if second.get(name) and not name.endswith("error_pct"))
    return {"count": count, "session_s": seconds["session"], "batch_s": seconds["batch"],
            "session_rate": count / seconds["session"], "batch_rate": count / seconds["batch"], "spread": spread}


def summary(folder):
    """Trials to the first design that met every row, from each benchmark run's study; a failed trial counts."""
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    rows = []
    for path in sorted(Path(folder).glob("*/study.db")):
        kit, sampler, seed = path.parent.name.split("-")
        url = f"sqlite:///{path.resolve()}"
        (name,) = optuna.get_all_study_names(url)
        trials = [trial for trial in optuna.load_study(study_name=name, storage=url).trials
                  if refine._counts(trial) and trial.state != optuna.trial.TrialState.RUNNING]
        values = [trial.value for trial in trials]
        first = next((index + 1 for index, value in enumerate(values) if value is not None and value >= 0), None)
        finite = [value for value in values if value is not None]
        rows.append((kit, sampler, seed, len(trials), sum(value is None for value in values), first,
                     max(finite) if finite else None))
    if not rows:
        raise refine.RefineError(f"{folder}: no benchmark run")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kabringsizer.refine_benchmark",
                                     description="Benchmarks of the refinement step")
    commands = parser.add_subparsers(dest="command", required=True)
    timed = commands.add_parser("rates", help="simulations per second, sessions against a process a trial")
    timed.add_argument("kit")
    timed.add_argument("--corner", default="tt")
    timed.add_argument("--bench", default="ph_sweep")
    timed.add_argument("--trials", type=int, default=4)
    counted = commands.add_parser("summary", help="trials to the first design that meets every row")
    counted.add_argument("folder")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "rates":
            found = rates(arguments.kit, arguments.corner, arguments.bench, arguments.trials,
                          ROOT / "build" / "refine" / "rates" / arguments.kit)
            print(f"{arguments.kit} at {arguments.corner}, {arguments.bench}, {found['count']} trials side by side")
            print(f"one session, alterparam and reset: {found['session_s']:.1f} s, {found['session_rate']:.3f} trials/s")
            print(f"one batch ngspice a trial:        {found['batch_s']:.1f} s, {found['batch_rate']:.3f} trials/s")
            print(f"largest relative difference of a figure: {found['spread']:.2e}")
            return 0
        print("| Kit | Sampler | Seed | Trials run | Failed | First trial that met every row | Best margin |")
        print("|---|---|---|---|---|---|---|")
        for kit, sampler, seed, count, failed, first, best in summary(arguments.folder):
            best = "none" if best is None else f"{best:+.3f}"
            print(f"| {kit} | {sampler} | {seed} | {count} | {failed} | {first if first else 'none'} | {best} |")
        return 0
    except (kits.KitError, refine.RefineError, trial.TrialError, OSError) as error:
        sys.exit(f"refine_benchmark: {error}")


if __name__ == "__main__":
    sys.exit(main())
