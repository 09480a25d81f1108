import tomllib

import pytest

from kabringsizer import ROOT, kit as kits, netlist, refine, trial

TINY = """* two resistors
.param p_top=1k
vin in 0 1
rtop in mid {p_top}
rbottom mid 0 1k
.end
"""


def test_a_bench_splits_into_circuit_defaults_and_control():
    circuit, defaults, control = trial.split_bench(
        "* title\n.param scale = 1\nv1 a 0 1\n.control\n* run\n  tran 1n 1u\n\n  wrdata x.dat v(a)\n.endc\n.end\n", "case")
    assert circuit == [".param scale = 1", "v1 a 0 1"]
    assert defaults == {"scale": "1"}
    assert control == ["tran 1n 1u", "wrdata x.dat v(a)"]


@pytest.mark.parametrize("text, message", [
    ("* title\nv1 a 0 1\n.end\n", "no .control"),
    ("* title\nv1 a 0 1\n.control\ntran 1n 1u\n", "not closed"),
])
def test_a_bench_without_a_whole_control_section_fails(text, message):
    with pytest.raises(trial.TrialError, match=message):
        trial.split_bench(text, "case")


def test_a_session_keeps_its_circuit_and_takes_new_parameters(tmp_path):
    session = trial.Session(tmp_path / "tiny", kits.load("sky130"), TINY)
    try:
        first = session.run(["op", "print v(mid)"])
        second = session.run(["alterparam p_top=3k", "reset", "op", "print v(mid)"])
    finally:
        session.close()
    assert any("5.000000e-01" in line for line in first)
    assert any("2.500000e-01" in line for line in second)


@pytest.mark.parametrize("command", ["alterparam p_nothing=1", "alter nothing dc = 1", "let x = nothing("])
def test_an_ngspice_error_in_a_session_fails(tmp_path, command):
    session = trial.Session(tmp_path / "tiny", kits.load("sky130"), TINY)
    try:
        with pytest.raises(trial.TrialError):
            session.run([command])
    finally:
        session.close()


def test_a_bad_netlist_fails_at_the_start(tmp_path):
    with pytest.raises(trial.TrialError):
        trial.Session(tmp_path / "bad", kits.load("sky130"), "* bad\nrtop in mid {p_missing}\n.end\n")


def test_a_missing_compiled_model_fails(tmp_path):
    with pytest.raises(trial.TrialError, match="no compiled model"):
        trial.Session(tmp_path / "tiny", kits.load("sky130"), TINY, osdi=[tmp_path / "nothing.osdi"])


def test_a_post_script_that_fails_fails_the_trial(tmp_path):
    bench = {"name": "ph_sweep", "post": "python3 benches/ph_sweep_post.py"}
    with pytest.raises(trial.TrialError, match="ph_sweep post"):
        trial.post(bench, tmp_path, 1.8)


# A second simulation of the trial's figures: a fresh batch ngspice on the same sizes written as numbers,
# against a session that ran other sizes first and was then set back by alterparam and reset.
def test_a_session_trial_gives_the_figures_of_a_fresh_batch_run(tmp_path):
    kit = kits.load("sky130")
    seed = tomllib.loads((ROOT / "design" / "sky130" / "seed.toml").read_text())
    variables = refine.space(seed, kit)
    objective = refine.Objective(kit, seed, variables, tmp_path / "sessions", ["tt"], ["ph_sweep"], 1)
    first = {variable.name: variable.initial for variable in variables}
    other = {variable.name: variable.high for variable in variables}
    try:
        objective.results(other)
        session = objective.results(first)["tt"]
    finally:
        objective.close()

    tables = refine.sizes_of(seed, variables, first)
    text = netlist.render({"kit": "sky130", **tables}, "test")
    bench = ROOT / "benches" / "ph_sweep.sp"
    circuit, _, control = trial.split_bench(bench.read_text(), str(bench))
    corner = next(entry for entry in objective.corners if entry["name"] == "tt")
    deck = trial.deck(kit, corner, objective.config["options"], text, circuit + [".control"] + control + [".endc"],
                      "batch comparison")
    folder = trial.batch(tmp_path / "batch", kit, deck, objective.config["osdi"])
    fresh = trial.post(objective.benches["ph_sweep"], folder, corner["vdd"])
    for name in ("ph_sweep.step_min_pct", "ph_sweep.r2", "ph_sweep.idd_ph7_ua", "ph_sweep.f_ph7_mhz"):
        assert session[name] == pytest.approx(fresh[name], rel=2e-3), name
