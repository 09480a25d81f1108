import copy
import math
import os
import socket
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, aggregate, kit as kits, netlist, spice, trial as trials, wiring
from .characterise import run_name
from .seed_report import toml_value

SAMPLERS = ("tpe", "nsga2", "random")
POPULATION = 8                    # NSGA-II's generation, and TPE's random trials before it models


class RefineError(Exception):
    pass


# SIZES AS DECK PARAMETERS

class Parameter:
    """A size that the trial deck sets by .param, rendered as an expression of the parameter's name."""

    def __init__(self, name, factor=1):
        self.name = name
        self.factor = factor

    @property
    def expression(self):
        return self.name if self.factor == 1 else f"{self.name}*{self.factor}"

    def __str__(self):
        return "{" + self.expression + "}"


@dataclass
class Variable:
    name: str                  # the deck parameter, p_TABLE_ENTRY_DIMENSION
    entry: str                 # TABLE.ENTRY of sizes.toml
    keys: tuple                # the entry's sizes that this variable sets, both for a square capacitor
    kind: str
    models: tuple
    initial: float             # a finger's size, in um
    low: float
    high: float
    fingers: int = 1

    def size(self, value):
        """The entry's size for a finger's value: the whole width of every finger."""
        return round(value * (self.fingers if self.keys == ("w",) else 1), 6)


def on_grid(value, grid):
    return round(round(value / grid) * grid, 6)


def settings(kit):
    try:
        found = kit["refine"]
    except KeyError:
        raise RefineError(f"{kit['kit']}: the kit file has no [refine] table") from None
    for key in ("grid", "span", "benches", "sizes", "scales"):
        if key not in found:
            raise RefineError(f"{kit['kit']}: [refine] has no {key}")
    return found


def design_tables(seed):
    return {name: copy.deepcopy(value) for name, value in seed.items() if isinstance(value, dict) and name != "seed"}


def _probe(seed):
    """The seed's design with every computed width and length turned into a parameter of its own."""
    tables = design_tables(seed)
    names = {}
    for key in seed.get("seed", {}).get("computed", []):
        table, entry = key.split(".")
        value = tables[table][entry]
        if not isinstance(value, dict):
            continue
        for dimension in ("w", "l"):
            if dimension in value:
                name = f"p_{table}_{entry}_{dimension}"
                value[dimension] = Parameter(name, value.get("fingers", 1) if dimension == "w" else 1)
                names[name] = (key, dimension)
    return tables, names


def space(seed, kit):
    """The search variables: the seed's computed sizes that reach a device, between the seed's value divided
    and multiplied by the span, on the kit's grid, and never under the kit's least size."""
    rules = settings(kit)
    grid, span = rules["grid"], rules["span"]
    finger_limit = kit["models"].get("finger_width")
    tables, names = _probe(seed)
    text = netlist.render({"kit": seed["kit"], **tables}, "search space")
    used = {}
    for device in netlist.devices(text):
        for dimension, word in device["parameters"].items():
            for name in names:
                if "{" + name in word:
                    used.setdefault(name, set()).add((device["kind"], device["model"], dimension))
    if not used:
        raise RefineError(f"{seed['kit']}: the seed has no computed size to search")

    variables = []
    done = set()
    for name in sorted(used):
        if name in done:
            continue
        key, dimension = names[name]
        table, entry = key.split(".")
        value = seed[table][entry]
        kinds = {kind for kind, _, _ in used[name]}
        models = tuple(sorted({model for _, model, _ in used[name]}))
        if len(kinds) != 1:
            raise RefineError(f"{key}: sizes devices of kinds {sorted(kinds)}")
        kind = kinds.pop()
        keys = (dimension,)
        if kind == "cap" and value.get("w") == value.get("l"):
            keys = ("w", "l")
            done.update(f"p_{table}_{entry}_{other}" for other in keys)
            name = f"p_{table}_{entry}_side"
        fingers = int(value.get("fingers", 1)) if keys == ("w",) else 1
        initial = value[keys[0]] / fingers
        least, most = 0.0, math.inf
        for model in models:
            if model not in rules["sizes"]:
                raise RefineError(f"{key}: no sizes for {model} in the kit's [refine.sizes]")
            limits = rules["sizes"][model]
            least = max(least, limits.get(keys[0], 0.0))
            most = min(most, limits.get(f"{keys[0]}_max", math.inf))
        if kind == "fet" and keys == ("w",) and finger_limit:
            most = min(most, finger_limit)
        low = on_grid(max(least, initial / span), grid)
        high = on_grid(min(most, initial * span), grid)
        low = low if low >= least - 1e-9 else on_grid(low + grid, grid)
        high = high if high <= most + 1e-9 else on_grid(high - grid, grid)
        if not low <= on_grid(initial, grid) <= high:
            raise RefineError(f"{key}: the seed's {initial:g} um lies outside {low:g} to {high:g} um")
        variables.append(Variable(name, key, keys, kind, models, on_grid(initial, grid), low, high, fingers))
        done.add(name)
    return variables


def parameterised(seed, variables):
    """sizes.toml tables with each searched size as an expression of its deck parameter."""
    tables = design_tables(seed)
    for variable in variables:
        table, entry = variable.entry.split(".")
        for key in variable.keys:
            factor = variable.fingers if key == "w" and variable.keys == ("w",) else 1
            tables[table][entry][key] = Parameter(variable.name, factor)
    return tables


def sizes_of(seed, variables, values):
    """sizes.toml tables for one trial's values."""
    tables = design_tables(seed)
    for variable in variables:
        table, entry = variable.entry.split(".")
        for key in variable.keys:
            tables[table][entry][key] = variable.size(values[variable.name])
    return tables


# ROWS

def temperature(spec):
    """The one temperature that a row's conditions set, or None for the corner's own."""
    conditions = spec.get("at", {})
    if set(conditions) - {"temp"}:
        raise RefineError(f"{spec['name']}: trials run a row at a set temperature only, not at "
                          f"{', '.join(sorted(set(conditions) - {'temp'}))}")
    value = conditions.get("temp")
    if isinstance(value, list):
        if len(value) != 1:
            raise RefineError(f"{spec['name']}: trials run a row at one temperature, not {value}")
        value = value[0]
    return None if value is None else float(value)


def rows(kit, config, benches, corners):
    """The binding rows and our own that the trial's benches print, each with its scale, any guard band and
    the temperature its conditions set."""
    rules = settings(kit)
    guard = rules.get("guard", {})
    found = []
    for spec in config["spec"]:
        bench = spec["figure"].split(".")[0]
        if spec.get("stretch") or bench not in benches:
            continue
        chosen = spec.get("corners")
        if chosen and not set(chosen) & set(corners):
            continue
        if spec["name"] not in rules["scales"]:
            raise RefineError(f"{spec['name']}: no scale in the kit's [refine.scales]")
        sense = "min" if "min" in spec else "max"
        factor = guard.get(spec["name"], 1.0)
        limit = spec[sense] * factor if sense == "max" else spec[sense] / factor
        row = aggregate.Row(spec["name"], spec["figure"], limit, sense, rules["scales"][spec["name"]],
                            out_of_reach=bool(spec.get("out_of_reach")))
        found.append((row, temperature(spec), chosen))
    if not found:
        raise RefineError(f"no row is measured by the benches {', '.join(benches)}")
    return found


def left_out(config, measured):
    """The rows that a trial does not judge, with the reason."""
    found = []
    for spec in config["spec"]:
        if spec.get("stretch"):
            continue
        if spec["name"] in measured:
            if spec.get("out_of_reach"):
                found.append((spec["name"], "out of reach, reported beside the smallest margin"))
            continue
        reason = "needs the layout" if "." in spec["figure"] and spec["figure"].split(".")[0] == "ph_ring" \
            else f"its bench, {spec['figure'].split('.')[0]}, is not a trial bench"
        found.append((spec["name"], reason))
    return found


# OBJECTIVE ON BATCH NGSPICE

class Objective:
    """One ngspice process a corner and bench, each in its own folder, loaded once with the trial netlist; a
    trial sets its sizes with alterparam and runs every process on a pool of workers."""

    def __init__(self, kit, seed, variables, folder, corners=None, benches=None, workers=1, report=None):
        self.kit = kit
        self.seed = seed
        self.variables = variables
        self.folder = Path(folder)
        self.workers = workers
        self.config = trials.signoff_config(kit["kit"])
        chosen = benches or settings(kit)["benches"]
        unknown = sorted(set(chosen) - set(self.config["benches"]))
        if unknown:
            raise RefineError(f"no bench {', '.join(unknown)} in the sign-off configuration")
        self.benches = {name: self.config["benches"][name] for name in chosen}
        known = [corner["name"] for corner in self.config["corners"]]
        unknown = sorted(set(corners or ()) - set(known))
        if unknown:
            raise RefineError(f"no corner {', '.join(unknown)}; known: {', '.join(known)}")
        self.corners = [corner for corner in self.config["corners"] if not corners or corner["name"] in corners]
        self.judged = rows(kit, self.config, list(self.benches), [corner["name"] for corner in self.corners])
        self.rows = [row for row, _, _ in self.judged]
        self.conditions = sorted({(row.figure.split(".")[0], temp) for row, temp, _ in self.judged},
                                 key=lambda pair: (pair[0], pair[1] is not None, pair[1] or 0))
        self.wiring = report
        self.sessions = {}
        self.seconds = {}
        self.controls = {}
        self.defaults = {}

    def netlist(self, tables):
        text = netlist.render({"kit": self.kit["kit"], **tables}, "trial")
        if self.wiring is None:
            return text
        placed = wiring.placements(self.wiring, tables["ring"]["stages"], wiring.nets_of(text))
        return text.replace(".ends ph_ring", "* WIRING FROM THE LAST EXTRACTION\n" + "\n".join(placed) + "\n.ends ph_ring")

    def start(self):
        """Every session, each loaded with the seed's sizes as the parameters' first values."""
        text = self.netlist(parameterised(self.seed, self.variables))
        first = "\n".join(f".param {variable.name}={variable.initial:g}" for variable in self.variables)
        jobs = []
        for corner in self.corners:
            for name, temp in self.conditions:
                path = ROOT / self.benches[name]["deck"]
                try:
                    circuit, defaults, control = trials.split_bench(path.read_text(), str(path))
                except OSError as error:
                    raise RefineError(f"{path}: {error}") from None
                self.controls[name], self.defaults[name] = control, defaults
                at = corner if temp is None else dict(corner, temp=temp)
                deck = trials.deck(self.kit, at, self.config["options"], first + "\n" + text, circuit,
                                   f"refinement trial of ph_ring at {corner['name']}, {at['temp']:g} C, bench {name}")
                jobs.append((corner["name"], name, temp, deck))

        def open_one(job):
            corner, name, temp, deck = job
            label = f"{corner}_{name}" + ("" if temp is None else f"_{temp:g}C")
            return (corner, name, temp), trials.Session(self.folder / label, self.kit, deck, self.config["osdi"])

        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            self.sessions = dict(pool.map(open_one, jobs))

    def close(self):
        for session in self.sessions.values():
            session.close()
        self.sessions = {}

    def _run(self, key, values):
        corner, name, temp = key
        session = self.sessions[key]
        for stale in session.folder.glob("*.dat"):
            stale.unlink()
        commands = [f"alterparam {parameter}={value}" for parameter, value in self.defaults[name].items()]
        commands += [f"alterparam {variable.name}={values[variable.name]:g}" for variable in self.variables]
        commands += ["reset"] + self.controls[name] + ["destroy all"]
        session.run(commands)
        self.seconds[session.folder.name] = round(session.seconds, 1)
        vdd = next(entry["vdd"] for entry in self.corners if entry["name"] == corner)
        return (corner, temp), trials.post(self.benches[name], session.folder, vdd)

    def results(self, values):
        """Figures by corner, and by corner and temperature for the benches that a row runs at its own."""
        if not self.sessions:
            self.start()
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            found = list(pool.map(lambda key: self._run(key, values), list(self.sessions)))
        results = {}
        for (corner, temp), figures in found:
            results.setdefault(corner if temp is None else (corner, temp), {}).update(figures)
        return results

    def __call__(self, values):
        results = self.results(values)
        found = []
        for row, temp, chosen in self.judged:
            kept = {corner["name"]: results[corner["name"] if temp is None else (corner["name"], temp)]
                    for corner in self.corners if not chosen or corner["name"] in chosen}
            found += aggregate.aggregate([row], kept)
        least, beside = aggregate.objective(found)
        return least.margin, {"worst_row": least.row.name, "worst_corner": least.corner,
                              "rows": {entry.row.name: [entry.corner, entry.value, entry.margin] for entry in found},
                              "out_of_reach": [entry.margin for entry in beside], "seconds": dict(self.seconds)}


# STUDY

def owner():
    return f"{socket.gethostname()}:{os.getpid()}"


def _alive(name):
    host, _, pid = name.rpartition(":")
    if host != socket.gethostname() or not pid.isdigit():
        return True
    try:
        os.kill(int(pid), 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _counts(trial):
    """A trial counts against the budget unless it was asked past the budget or left by a worker that died."""
    import optuna
    if trial.state != optuna.trial.TrialState.FAIL:
        return True
    return not (trial.user_attrs.get("over_budget") or trial.user_attrs.get("stale"))


def recover(study, say=print):
    """Trials left running by a dead worker on this host are failed and asked again with the same sizes, once."""
    import optuna
    for found in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
        holder = found.user_attrs.get("owner")
        if holder is None or _alive(holder):
            continue
        try:
            study._storage.set_trial_user_attr(found._trial_id, "stale", True)
            study.tell(found.number, state=optuna.trial.TrialState.FAIL)
        except (RuntimeError, ValueError, optuna.exceptions.UpdateFinishedTrialError):
            continue
        study.enqueue_trial(found.params, user_attrs={"retry_of": found.number})
        say(f"refine: trial {found.number} of the dead worker {holder} is asked again")


def distributions(variables, grid):
    import optuna
    return {variable.name: optuna.distributions.FloatDistribution(variable.low, variable.high, step=grid)
            for variable in variables}


def values_of(params, variables, grid):
    return {variable.name: on_grid(params[variable.name], grid) for variable in variables}


def work(study, variables, grid, evaluate, budget, say=print, bar=None, stop_when_met=False):
    """Run trials of the shared study until the study holds its budget of counted trials."""
    import optuna
    recover(study, say)
    ran = 0
    while True:
        current = study.ask(distributions(variables, grid))
        current.set_user_attr("owner", owner())
        before = [found for found in study.get_trials(deepcopy=False) if found.number < current.number]
        if sum(_counts(found) for found in before) >= budget:
            current.set_user_attr("over_budget", True)
            study.tell(current, state=optuna.trial.TrialState.FAIL)
            return ran
        values = values_of(current.params, variables, grid)
        try:
            value, attributes = evaluate(values)
        except (trials.TrialError, aggregate.AggregateError, spice.SpiceError, wiring.WiringError) as error:
            current.set_user_attr("error", str(error))
            study.tell(current, state=optuna.trial.TrialState.FAIL)
            say(f"refine: trial {current.number} failed: {error}")
            ran += 1
            continue
        for key, entry in attributes.items():
            current.set_user_attr(key, entry)
        current.set_user_attr("values", values)
        study.tell(current, value)
        ran += 1
        best = _best(study)
        say(f"refine: trial {current.number}: margin {value:+.4f} ({attributes.get('worst_row', '')}), "
            f"best {best.value:+.4f} at trial {best.number}")
        if bar is not None:
            bar.update(1)
        if stop_when_met and value >= 0:
            return ran


def _best(study):
    import optuna
    done = [found for found in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))]
    return max(done, key=lambda found: (found.value, -found.number)) if done else None


def open_study(url, name, sampler, seed, folder):
    import fcntl
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    Path(folder).mkdir(parents=True, exist_ok=True)
    url = url or f"sqlite:///{Path(folder).resolve() / 'study.db'}"
    chosen = {"tpe": lambda: optuna.samplers.TPESampler(seed=seed, n_startup_trials=POPULATION),
              "random": lambda: optuna.samplers.RandomSampler(seed=seed)}[sampler]()
    if not url.startswith("sqlite:///"):
        return optuna.create_study(study_name=name, storage=url, sampler=chosen, direction="maximize",
                                   load_if_exists=True)

    # Workers that start together on a new SQLite file would each write its schema, so they take turns
    # under a lock beside it. Later writes wait on SQLite's own lock rather than fail.
    path = Path(url.removeprefix("sqlite:///"))
    with open(path.with_name(path.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        storage = optuna.storages.RDBStorage(url, engine_kwargs={"connect_args": {"timeout": 600}})
        return optuna.create_study(study_name=name, storage=storage, sampler=chosen, direction="maximize",
                                   load_if_exists=True)


# NSGA-II

def nsga2(variables, grid, evaluate, budget, seed, record, objectives=1, say=print, stop_when_met=False):
    """pymoo's NSGA-II on the smallest margin and, as objectives of their own, each row out of reach."""
    import numpy as np
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.problem import Problem
    from pymoo.core.termination import NoTermination

    low = np.array([variable.low for variable in variables])
    high = np.array([variable.high for variable in variables])
    algorithm = NSGA2(pop_size=POPULATION)
    algorithm.setup(Problem(n_var=len(variables), n_obj=objectives, xl=low, xu=high), termination=NoTermination(),
                    seed=seed, verbose=False)
    ran = 0
    while ran < budget:
        population = algorithm.ask()
        scores = []
        for individual in population.get("X"):
            if ran >= budget:
                break
            values = {variable.name: on_grid(float(number), grid) for variable, number in zip(variables, individual)}
            try:
                value, attributes = evaluate(values)
            except (trials.TrialError, aggregate.AggregateError, spice.SpiceError, wiring.WiringError) as error:
                say(f"refine: an NSGA-II trial failed: {error}")
                value, attributes = -math.inf, {"out_of_reach": [-math.inf] * (objectives - 1), "error": str(error)}
            if len(attributes["out_of_reach"]) != objectives - 1:
                raise RefineError(f"{len(attributes['out_of_reach'])} rows out of reach, not {objectives - 1}")
            record(values, value, attributes)
            ran += 1
            if stop_when_met and value >= 0:
                return ran
            scores.append([-value] + [-entry for entry in attributes["out_of_reach"]])
        if len(scores) < len(population):
            break
        population.set("F", np.nan_to_num(np.array(scores, dtype=float), posinf=1e9))
        algorithm.tell(infills=population)
    return ran


# RUN

def sizes_text(kit_name, tables, made_by, searched, header):
    lines = [f"# {line}" for line in header] + [f'kit = "{kit_name}"', f"made_by = {toml_value(made_by)}"]
    for table, entries in tables.items():
        lines += ["", f"[{table}]"]
        for key, value in entries.items():
            text = f"{key} = {toml_value(value)}"
            mark = "searched" if f"{table}.{key}" in searched else ""
            lines.append(f"{text:<44} # {mark}".rstrip(" #") if mark else text)
    return "\n".join(lines) + "\n"


@dataclass
class Outcome:
    number: int
    values: dict
    margin: float
    attributes: dict = field(default_factory=dict)


def _outcomes(study):
    import optuna
    found = []
    for entry in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)):
        found.append(Outcome(entry.number, entry.user_attrs.get("values", entry.params), entry.value,
                             dict(entry.user_attrs)))
    return sorted(found, key=lambda outcome: outcome.number)


def _failed(study):
    """Trials whose simulation or measurement failed; those asked past the budget or left by a dead worker are not."""
    import optuna
    return [Outcome(entry.number, entry.user_attrs.get("values", entry.params), None, dict(entry.user_attrs))
            for entry in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.FAIL,)) if _counts(entry)]


def _progress(total):
    if not sys.stderr.isatty():
        return None
    from tqdm import tqdm
    return tqdm(total=total, unit="trial", file=sys.stderr)


def run(kit_name, budget, sampler="tpe", seed=1, corners=None, benches=None, study_url=None, output=None,
        workers=1, enqueue_seed=True, compare=None, resume=False, stop_when_met=False, say=print):
    """Refine the kit's seed, write the run's trials, the best candidate and its report; return the outcomes."""
    if sampler not in SAMPLERS:
        raise RefineError(f"no sampler {sampler!r}; known: {', '.join(SAMPLERS)}")
    if budget < 1:
        raise RefineError("the budget needs at least one trial")
    kit = kits.load(kit_name)
    rules = settings(kit)
    path = ROOT / "design" / kit_name / "seed.toml"
    try:
        seed_sizes = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RefineError(f"{path}: {error}") from None
    variables = space(seed_sizes, kit)
    report_path = ROOT / "design" / kit_name / "wiring.toml"
    report = wiring.load(report_path) if report_path.exists() else None
    folder = Path(output) if output else ROOT / "build" / "refine" / kit_name
    folder.mkdir(parents=True, exist_ok=True)
    if study_url is None and not resume:
        (folder / "study.db").unlink(missing_ok=True)
    objective = Objective(kit, seed_sizes, variables, folder / "sessions", corners, benches, workers, report)
    say(f"refine: {len(variables)} sizes, {len(objective.corners)} corners, benches {', '.join(objective.benches)}, "
        f"rows {', '.join(row.name for row in objective.rows)}; wiring "
        f"{'from ' + str(report_path.relative_to(ROOT)) if report else 'not placed, no extraction of this kit'}")
    first = {variable.name: variable.initial for variable in variables}
    name = f"ph_ring_{kit_name}_{sampler}_{seed}"
    bar = _progress(budget)
    try:
        study = open_study(study_url, name, "random" if sampler == "nsga2" else sampler, seed, folder)
        if sampler == "nsga2":
            import optuna

            def record(values, value, attributes):
                state = optuna.trial.TrialState.COMPLETE if math.isfinite(value) else optuna.trial.TrialState.FAIL
                study.add_trial(optuna.trial.create_trial(
                    params=values, distributions=distributions(variables, rules["grid"]),
                    value=value if math.isfinite(value) else None, state=state,
                    user_attrs={**attributes, "values": values}))
                best = _best(study)
                say(f"refine: trial {len(study.trials) - 1}: margin {value:+.4f} "
                    f"({attributes.get('worst_row', '')}), best {best.value:+.4f} at trial {best.number}"
                    if best else f"refine: trial {len(study.trials) - 1} failed")
                if bar is not None:
                    bar.update(1)

            objectives = 1 + sum(row.out_of_reach for row in objective.rows)
            if enqueue_seed:
                margin, attributes = objective(first)
                record(first, margin, {**attributes, "seed": True})
            nsga2(variables, rules["grid"], objective, budget - int(enqueue_seed), seed, record, objectives, say,
                  stop_when_met)
        else:
            if enqueue_seed and not study.trials:
                study.enqueue_trial(first, user_attrs={"seed": True})
            work(study, variables, rules["grid"], objective, budget, say, bar, stop_when_met)
        outcomes = _outcomes(study)
        failed = _failed(study)
        compared = None
        if compare is not None:
            hand = tomllib.loads(Path(compare).read_text())
            other = Objective(kit, {**hand, "seed": {"computed": []}}, [], folder / "compare", corners, benches,
                              workers, report)
            try:
                margin, attributes = other({})
                compared = Outcome(-1, {}, margin, attributes)
            finally:
                other.close()
    finally:
        objective.close()
        if bar is not None:
            bar.close()
    if not outcomes:
        raise RefineError("no trial completed")
    write(kit_name, folder, seed_sizes, variables, outcomes, objective, sampler, seed, budget, compared, compare,
          failed)
    return outcomes


def write(kit_name, folder, seed_sizes, variables, outcomes, objective, sampler, seed, budget, compared, compare,
          failed=()):
    best = max(outcomes, key=lambda outcome: (outcome.margin, -outcome.number))
    run = run_name(("design/*/refined.toml", "design/*/refine_report.md"))
    command = f"kabringsizer {kit_name} refine --trials {budget} --sampler {sampler} --seed {seed}"
    if len(objective.corners) < len(objective.config["corners"]):
        command += "".join(f" --corner {corner['name']}" for corner in objective.corners)
    made_by = f"{command}, trial {best.number}, run {run}"
    text_failed = f" {len(failed)} failed." if failed else ""

    # trials
    names = [variable.name for variable in variables]
    lines = ["trial,margin,worst_row,worst_corner," + ",".join(names)]
    for outcome in sorted([*outcomes, *failed], key=lambda outcome: outcome.number):
        margin = "failed" if outcome.margin is None else f"{outcome.margin:.6g}"
        lines.append(f"{outcome.number},{margin},{outcome.attributes.get('worst_row', '')},"
                     f"{outcome.attributes.get('worst_corner', '')},"
                     + ",".join(f"{outcome.values[name]:g}" if name in outcome.values else "" for name in names))
    (folder / "trials.csv").write_text("\n".join(lines) + "\n")

    # candidate
    tables = sizes_of(seed_sizes, variables, best.values)
    searched = {variable.entry.split(".")[0] + "." + variable.entry.split(".")[1] for variable in variables}
    header = [f"Generated by `{command}` from design/{kit_name}/seed.toml; do not edit.",
              "A candidate on the schematic: sizes.toml takes it only when its layout signs off.",
              "Widths and lengths in um; entries marked searched are the refinement's, the rest the seed's."]
    (folder / "refined.toml").write_text(sizes_text(kit_name, tables, made_by, searched, header))

    # report
    seed_outcome = next((outcome for outcome in outcomes if outcome.attributes.get("seed")), None)
    columns = [("candidate", best)] + ([("seed", seed_outcome)] if seed_outcome else []) + \
        ([(f"{Path(compare).parent.name}/{Path(compare).name}", compared)] if compared else [])
    text = [f"# Refinement of ph_ring on {kit_name}", "",
            f"Made by `{command}`, run {run}. {len(outcomes)} trials completed; the best is "
            f"trial {best.number} with a smallest margin of {best.margin:+.4f}.{text_failed}", "",
            "Margins are in units of each row's scale, at the row's worst corner, on the schematic"
            + (" with the wiring of the last extraction." if objective.wiring else
               ", without wiring: this kit has no extraction yet.") + " Limits include the guard band.", "",
            "| Row | Limit | " + " | ".join(f"{label} value (corner) | margin" for label, _ in columns) + " |",
            "|---|---|" + "---|---|" * len(columns)]
    for row in objective.rows:
        cells = []
        for _, outcome in columns:
            corner, value, margin = outcome.attributes["rows"][row.name]
            cells.append(f"{value:.4g} ({corner}) | {margin:+.3f}")
        limit = f"{row.sense} {row.limit:.4g}" + (" (out of reach)" if row.out_of_reach else "")
        text.append(f"| {row.name} | {limit} | " + " | ".join(cells) + " |")
    left = left_out(objective.config, {row.name for row in objective.rows})
    if left:
        text += ["", "Rows that the smallest margin leaves out:", ""]
        text += [f"- {name}: {reason}" for name, reason in left]
    text += ["", "| Size | Seed (um) | Candidate (um) | Searched from | to |", "|---|---|---|---|---|"]
    for variable in variables:
        text.append(f"| {variable.entry} {'/'.join(variable.keys)} | {variable.size(variable.initial):g} | "
                    f"{variable.size(best.values[variable.name]):g} | {variable.size(variable.low):g} | "
                    f"{variable.size(variable.high):g} |")
    (folder / "refine_report.md").write_text("\n".join(text) + "\n")
