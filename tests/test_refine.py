import copy
import os
import subprocess
import sys
import tomllib

import optuna
import pytest

from kabringsizer import ROOT, kit as kits, refine
from kabringsizer.aggregate import Row

WORKER = ROOT / "tests" / "cases" / "refine" / "worker.py"


def seed_of(kit):
    return tomllib.loads((ROOT / "design" / kit / "seed.toml").read_text())


def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


# SEARCH SPACE

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_size_of_a_candidate_lies_on_the_kit_grid(kit):
    rules = kits.load(kit)
    grid = rules["refine"]["grid"]
    variables = refine.space(seed_of(kit), rules)
    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=3), direction="maximize")
    for _ in range(12):
        trial = study.ask(refine.distributions(variables, grid))
        values = refine.values_of(trial.params, variables, grid)
        study.tell(trial, 0.0)
        tables = refine.sizes_of(seed_of(kit), variables, values)
        for variable in variables:
            table, entry = variable.entry.split(".")
            for key in variable.keys:
                size = tables[table][entry][key]
                fingers = tables[table][entry].get("fingers", 1) if key == "w" else 1
                assert on_grid(size / fingers, grid), (variable.name, size, fingers)
                assert variable.low - 1e-9 <= size / fingers <= variable.high + 1e-9


def test_only_computed_sizes_are_searched_and_carried_ones_stay():
    seed = seed_of("sky130")
    variables = refine.space(seed, kits.load("sky130"))
    entries = {variable.entry for variable in variables}
    assert entries <= set(seed["seed"]["computed"])
    assert "ring.pull_down" not in entries and "output.pair" not in entries
    tables = refine.sizes_of(seed, variables, {variable.name: variable.high for variable in variables})
    assert tables["ring"]["pull_down"] == seed["ring"]["pull_down"]
    assert tables["ring"]["stages"] == seed["ring"]["stages"]


def test_a_square_capacitor_keeps_one_side():
    variables = refine.space(seed_of("sky130"), kits.load("sky130"))
    load = next(variable for variable in variables if variable.entry == "ring.load")
    assert load.keys == ("w", "l") and load.name == "p_ring_load_side"
    tables = refine.sizes_of(seed_of("sky130"), variables, {variable.name: variable.low for variable in variables})
    assert tables["ring"]["load"]["w"] == tables["ring"]["load"]["l"] == load.low


def test_sg13g2_searches_a_finger_under_its_model_limit():
    rules = kits.load("sg13g2")
    variables = refine.space(seed_of("sg13g2"), rules)
    follower = next(variable for variable in variables if variable.name == "p_follower_device_w")
    assert follower.fingers == 17
    assert follower.high <= rules["models"]["finger_width"]
    assert follower.size(2.5) == pytest.approx(42.5)


@pytest.mark.parametrize("where, change, message", [
    ("refine", lambda rules: rules.pop("refine"), "no \\[refine\\]"),
    ("sizes", lambda rules: rules["refine"]["sizes"].pop("nfet_01v8"), "no sizes for nfet_01v8"),
    ("span", lambda rules: rules["refine"].pop("span"), "no span"),
])
def test_a_kit_file_without_the_search_rules_fails(where, change, message):
    rules = copy.deepcopy(kits.load("sky130"))
    change(rules)
    with pytest.raises(refine.RefineError, match=message):
        refine.space(seed_of("sky130"), rules)


def test_no_length_goes_past_the_last_model_bin():
    # The span is chosen from the seed so that the level device's length would reach past 20 um.
    rules = copy.deepcopy(kits.load("sky130"))
    initial = seed_of("sky130")["follower"]["level"]["l"]
    rules["refine"]["span"] = 1.2 * 20.0 / initial
    variables = refine.space(seed_of("sky130"), rules)
    level = next(variable for variable in variables if variable.name == "p_follower_level_l")
    assert level.initial == initial and level.initial * rules["refine"]["span"] > 20.0 and level.high == 20.0


def test_a_seed_size_outside_the_kit_fails():
    seed = seed_of("sky130")
    seed["ring"]["sense"]["l"] = 0.1
    with pytest.raises(refine.RefineError, match="ring.sense"):
        refine.space(seed, kits.load("sky130"))


def test_the_trial_netlist_sets_every_searched_size_by_parameter():
    seed = seed_of("sg13g2")
    variables = refine.space(seed, kits.load("sg13g2"))
    from kabringsizer import netlist
    text = netlist.render({"kit": "sg13g2", **refine.parameterised(seed, variables)}, "test")
    assert "w={p_ring_sense_w*7*1e-6} l={p_ring_sense_l*1e-6} ng=7" in text
    assert "cap_cmim w={p_ring_load_side*1e-6} l={p_ring_load_side*1e-6}" in text
    for variable in variables:
        assert "{" + variable.name in text


# ROWS

def config():
    return {"spec": [
        {"name": "sensitivity", "figure": "ph_sweep.step_min_pct", "min": 20},
        {"name": "supply_shift", "figure": "supply.shift_pct", "max": 2},
        {"name": "mismatch_sigma", "figure": "mismatch.f_mhz", "max": 0.1, "stretch": True},
        {"name": "hold_drift", "figure": "leakage.drift_ph_per_min", "max": 6, "at": {"temp": 37}},
        {"name": "reset_settling", "figure": "reset.f_error_pct", "max": 1, "corners": ["ss_cold"]},
    ]}


def test_rows_take_the_trial_benches_with_scale_and_guard_band():
    rules = copy.deepcopy(kits.load("sky130"))
    rules["refine"]["guard"] = {"supply_shift": 0.8}
    found = refine.rows(rules, config(), ["ph_sweep", "supply"], ["tt"])
    assert found == [(Row("sensitivity", "ph_sweep.step_min_pct", 20, "min", 20), None, None),
                     (Row("supply_shift", "supply.shift_pct", 1.6, "max", 2), None, None)]


def test_a_row_out_of_reach_keeps_its_temperature_and_its_flag():
    rules = copy.deepcopy(kits.load("sg13g2"))
    rules["refine"]["scales"]["hold_drift"] = 6
    spec = config()
    spec["spec"][3]["out_of_reach"] = ["one", "two", "three"]
    ((row, temp, corners),) = refine.rows(rules, spec, ["leakage"], ["tt"])
    assert row.out_of_reach and temp == 37.0 and corners is None


def test_rows_left_out_of_the_objective_are_named_with_their_reason():
    spec = config()
    spec["spec"].append({"name": "area", "figure": "ph_ring.area_um2", "max": 20000})
    found = dict(refine.left_out(spec, {"sensitivity", "supply_shift"}))
    assert found == {"hold_drift": "its bench, leakage, is not a trial bench",
                     "reset_settling": "its bench, reset, is not a trial bench", "area": "needs the layout"}


def test_a_row_without_a_scale_fails():
    rules = copy.deepcopy(kits.load("sky130"))
    rules["refine"]["scales"].pop("supply_shift")
    with pytest.raises(refine.RefineError, match="supply_shift: no scale"):
        refine.rows(rules, config(), ["supply"], ["tt"])


@pytest.mark.parametrize("conditions", [{"temp": 37, "vdd": 1.0}, {"temp": [27, 37]}])
def test_a_row_with_conditions_trials_do_not_run_fails(conditions):
    rules = copy.deepcopy(kits.load("sky130"))
    rules["refine"]["scales"]["hold_drift"] = 6
    spec = config()
    spec["spec"][3]["at"] = conditions
    with pytest.raises(refine.RefineError, match="hold_drift"):
        refine.rows(rules, spec, ["leakage"], ["tt"])


# STUDIES

def stand_in(values):
    margin = 1 - (values["p_ring_sense_w"] - 3.1) ** 2 - (values["p_ring_sense_l"] - 0.8) ** 2
    return margin, {"worst_row": "stand_in", "out_of_reach": [-(values["p_ring_sense_w"] - 1.2) ** 2]}


VARIABLES = [refine.Variable("p_ring_sense_w", "ring.sense", ("w",), "fet", ("nfet_01v8",), 2.0, 1.0, 4.0),
             refine.Variable("p_ring_sense_l", "ring.sense", ("l",), "fet", ("nfet_01v8",), 1.0, 0.5, 2.0)]


@pytest.mark.parametrize("sampler", ["tpe", "random"])
def test_a_fixed_seed_gives_the_same_trials_twice(tmp_path, sampler):
    runs = []
    for attempt in range(2):
        study = refine.open_study(None, "repeat", sampler, 11, tmp_path / str(attempt))
        refine.work(study, VARIABLES, 0.005, stand_in, 14, say=lambda line: None)
        runs.append([(trial.number, trial.params, trial.value) for trial in study.trials if trial.value is not None])
    assert len(runs[0]) == 14
    assert runs[0] == runs[1]


def test_nsga2_with_a_fixed_seed_gives_the_same_trials_twice():
    runs = []
    for _ in range(2):
        seen = []
        refine.nsga2(VARIABLES, 0.005, stand_in, 20, 5, lambda values, value, attributes: seen.append((values, value)),
                     objectives=2, say=lambda line: None)
        runs.append(seen)
    assert len(runs[0]) == 20
    assert runs[0] == runs[1]
    assert len({tuple(values.values()) for values, _ in runs[0]}) > 10


def test_nsga2_refuses_a_trial_with_another_count_of_rows_out_of_reach():
    with pytest.raises(refine.RefineError, match="out of reach"):
        refine.nsga2(VARIABLES, 0.005, stand_in, 4, 5, lambda *found: None, objectives=1, say=lambda line: None)


@pytest.mark.parametrize("sampler", ["tpe", "random"])
def test_a_run_stopped_at_its_first_met_design_ends_there(tmp_path, sampler):
    study = refine.open_study(None, "first", sampler, 2, tmp_path)
    ran = refine.work(study, VARIABLES, 0.005, stand_in, 40, say=lambda line: None, stop_when_met=True)
    values = [trial.value for trial in study.trials if trial.value is not None]
    assert values[-1] >= 0 and all(value < 0 for value in values[:-1])
    assert ran == len(values) < 40


def test_the_budget_counts_trials_and_stops_a_worker_at_it(tmp_path):
    study = refine.open_study(None, "budget", "tpe", 1, tmp_path)
    assert refine.work(study, VARIABLES, 0.005, stand_in, 5, say=lambda line: None) == 5
    assert refine.work(study, VARIABLES, 0.005, stand_in, 5, say=lambda line: None) == 0
    complete = [trial for trial in study.trials if trial.state == optuna.trial.TrialState.COMPLETE]
    assert len(complete) == 5


def test_a_failed_simulation_counts_and_is_recorded(tmp_path):
    from kabringsizer.trial import TrialError

    def broken(values):
        raise TrialError("ngspice: timestep too small")

    study = refine.open_study(None, "broken", "tpe", 1, tmp_path)
    assert refine.work(study, VARIABLES, 0.005, broken, 2, say=lambda line: None) == 2
    failed = [trial for trial in study.trials if trial.user_attrs.get("error")]
    assert len(failed) == 2 and "timestep" in failed[0].user_attrs["error"]


def workers(tmp_path, url, budget, count, environment=None):
    processes = [subprocess.Popen([sys.executable, str(WORKER), url, str(budget), str(tmp_path / f"worker{index}.log")],
                                  env=dict(os.environ, **(environment or {})), cwd=ROOT)
                 for index in range(count)]
    return [process.wait(timeout=600) for process in processes]


def evaluations(tmp_path):
    return [line for path in sorted(tmp_path.glob("worker*.log")) for line in path.read_text().splitlines()]


def test_two_workers_on_one_sqlite_study_run_exactly_the_budget(tmp_path):
    url = f"sqlite:///{tmp_path / 'study.db'}"
    assert workers(tmp_path, url, 16, 2) == [0, 0]
    study = optuna.load_study(study_name="stand_in", storage=url)
    complete = [trial for trial in study.trials if trial.state == optuna.trial.TrialState.COMPLETE]
    assert len(complete) == 16
    assert len(evaluations(tmp_path)) == 16
    assert sorted(trial.number for trial in complete) == list(range(16))
    assert len({trial.user_attrs["owner"] for trial in complete}) == 2


def test_a_worker_killed_halfway_leaves_a_study_that_a_new_worker_resumes(tmp_path):
    url = f"sqlite:///{tmp_path / 'study.db'}"
    assert workers(tmp_path, url, 10, 1, {"WORKER_DIES_AT": "4"}) == [9]
    study = optuna.load_study(study_name="stand_in", storage=url)
    running = [trial for trial in study.trials if trial.state == optuna.trial.TrialState.RUNNING]
    assert len(running) == 1 and len(evaluations(tmp_path)) == 3

    assert workers(tmp_path, url, 10, 1) == [0]
    study = optuna.load_study(study_name="stand_in", storage=url)
    complete = [trial for trial in study.trials if trial.state == optuna.trial.TrialState.COMPLETE]
    assert len(complete) == 10
    assert len(evaluations(tmp_path)) == 10
    retry = [trial for trial in complete if "retry_of" in trial.user_attrs]
    assert len(retry) == 1 and retry[0].user_attrs["retry_of"] == running[0].number
    assert retry[0].params == running[0].params
