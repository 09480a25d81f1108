# Refinement

The third step of the sizing tool searches the seed's sizes for the design with the largest smallest margin over every row the trial benches measure, at every corner, on the schematic.

    kabringsizer sky130 refine --trials 16
    kabringsizer sg13g2 refine --trials 16 --sampler nsga2

A run writes `trials.csv`, `refined.toml` and `refine_report.md` to its run folder (`build/refine/KIT` by default), and `--write-candidate` copies the last two to `design/KIT/` after a whole run. The candidate becomes `sizes.toml` only when its layout signs off.

## Search space

The variables are the widths and lengths of the seed's computed entries that reach a device in the netlist. Stage and unit counts, model choices and every carried entry stay as the seed has them, so a trial never changes the circuit's topology.

- Each size runs from the seed's value divided by 1.5 to the seed's value times 1.5, clipped to the sizes the kit's models take (`[refine.sizes]` in the kit file). SKY130 transistors stop at 20 um of length, where the last model bin ends, and its MiM capacitors at 30 um a side.
- Every size lies on the kit's grid, 5 nm on SKY130 and 10 nm on SG13G2. On SG13G2 the search sets a finger's width, so a device of several fingers stays on the grid and under the 10 um a finger that the low-voltage models hold.
- A square capacitor keeps one side for both.

The seed's own sizes are the first trial, put on the grid, unless `--no-seed-trial` is given.

## Trial benches

A trial runs the sign-off's own benches with their stimulus and post scripts: ph_sweep and supply on both kits, and on SG13G2 also the running-ring leakage bench at 37 C. One ngspice process in pipe mode holds each corner and bench, in its own folder and on one thread, with the schematic netlist rendered from the template with each searched size written as a parameter. A trial sets its sizes and the bench's own parameters with `alterparam`, calls `reset`, sends the bench's control lines and reads the records with the bench's post script. The processes of a trial run on a pool of `--workers` threads.

A fresh batch ngspice run of the same deck with the sizes written as numbers gives the same ph_sweep figures within 0.2 % at tt, after the session has run other sizes first (`tests/test_trial.py`).

## Wiring

The schematic lacks the wiring, so the SKY130 trials place the wiring of the last extraction. `make wiring` extracts the block with `signoff extract` and writes `design/sky130/wiring.toml` with `scripts/wiring_report.py`: each net's wiring to ground, and the couplings between the named pairs of the kit file (`fg` to `vbp`, `vdd` and `sense`, `vloc` to `vdd`, the comparator's inputs to `c1`, `c2` and `c3`). A net's ground entry holds its wiring to every other net but its named pairs. The comparator's inputs are named by place (`ring_last`, `ring_before_last`), and the other ring nodes and the feet are averaged, so the report fits a ring of another stage count.

The first extraction coupled 2.44 fF from `fg` to `vbp` (design review, finding 14). The layout of 13865cc has 0.37 fF there, and 21.4 fF from `fg` to `sense` beside C_S, which is why that pair is named.

`make wiring-compare` runs the hand-sized SKY130 block at the extracted run's worst corners three ways: on the bare schematic, on the schematic with the wiring report, and on the extraction through `signoff sim`. Run of 2026-12-25 at 09718f3, with the wiring of 13865cc:

| Figure | Corner | Schematic | With wiring | Extracted | Extracted over with wiring |
|---|---|---|---|---|---|
| supply.shift_pct | fs | 0.418 | 0.788 | 1.225 | 1.56 |
| ripple.shift_pct | sf | 0.0154 | 0.0742 | 0.107 | 1.44 |
| ripple.locked_shift_pct | ff_hot | 0.601 | 1.077 | 1.084 | 1.01 |

The wiring takes the schematic half of the way to the extraction for the supply shift and nearly all of it for the locked ripple. The rest of the supply shift is not in the report (the follower's source and the bias nodes' resistance, and couplings under 0.5 fF that the report lumps to ground). So the trials hold the supply row to 0.64 of its limit and the ripple rows to 0.69 (ripple_shift) and 0.99 (ripple_locked), the inverse ratios rounded down (`[refine.guard]`). SG13G2 has no extraction yet: its trials place no wiring and take the same guard band.

## Objective

The rows are the specification's binding rows and our own that a trial bench prints, read from the sign-off configuration, each with its corners and its temperature. For each row the worst corner gives the value, the least for a row with a minimum and the greatest for a row with a maximum, and the margin is the headroom to the limit over the row's scale in the kit file (`[refine.scales]`, `kabringsizer/aggregate.py`). A scale of the limit itself would squeeze R-squared into 0.005 and hide the headroom of every other row (design review, finding 13), so R-squared counts from 0.995 in units of 0.005, and the others in units of their limits.

The objective is the smallest margin. A missing or non-finite figure is an error and fails the trial, as does an ngspice error. A row that the sign-off configuration lists as out of reach stays out of the smallest margin and is reported beside it. On SG13G2 that is the hold drift with sg13_lv_nmos sense devices (design review, finding 15). NSGA-II takes it as an objective of its own. The report names every row the objective leaves out and why: the ripple, power-up, reset and, on SKY130, the hold-drift rows have benches that trials do not run, and the area needs the layout.

## Search

- TPE (Optuna) with a fixed seed, its first eight trials drawn at random.
- NSGA-II (pymoo) with a generation of eight and the same seed, on the smallest margin and each row out of reach.
- Random search (Optuna), for the benchmark.

The budget is a count of trials. The study is a SQLite file in the run folder, made new for each run unless `--resume` is given, and `--study URL` takes any storage that Optuna takes, so workers on several machines share one study. A worker counts the trials numbered below its own and stops at the budget, so two workers run exactly the budget between them. A worker that starts finds the trials left running by a dead worker on its own host, fails them and asks them again with the same sizes. A dead worker on another host is not found this way, because we do not use Optuna's heartbeat, which is a time limit. The tests run two workers on one SQLite file and kill a worker halfway (`tests/test_refine.py`).

## Results

Both runs started from the seeds of 0e98b30 (SKY130) and a1265fb (SG13G2), before the seeds were made again from the new characterisation at b527bfe. The SKY130 seed has since moved twice: at b527bfe (`ring.pull_up` from 2.79 to 2.64 um, `follower.level` from 11.5 to 12.7 um of length) and at 71b3f52, when each device took its figures from its own model bin (`ring.sense` 41.91 um, `ring.pull_up` 3.69 um, `follower.device` 30.76 um, `follower.level` 8.9 um of length). The candidates are therefore not refinements of the committed seeds. The run lines name a tree with other uncommitted changes to the characterisation and ripple files, which the step does not read.

SKY130, `kabringsizer sky130 refine --trials 16 --sampler tpe --seed 1 --workers 3 --compare design/sky130/sizes.toml --write-candidate`, run of 2026-12-25 at 24ed88b (`design/sky130/refined.toml`, trial 15):

| Row | Limit on the schematic | Candidate | Seed | Hand-sized sizes.toml |
|---|---|---|---|---|
| sensitivity | at least 20 % | 26.71 % (ff_hot) | 26.20 % (ff_hot) | 29.06 % (fs) |
| linearity | at least 0.995 | 0.9983 (tt) | 0.9987 (tt) | 0.9990 (fs) |
| supply_current | at most 5 uA | 3.69 uA (ff_hot) | 4.13 uA (ff_hot) | 2.61 uA (ff_hot) |
| supply_shift | at most 1.28 % | 0.656 % (ss_cold) | 0.515 % (tt) | 0.788 % (fs) |
| smallest margin | | +0.261 (supply_current) | +0.175 (supply_current) | +0.246 (supply_shift) |

The seed and the candidate meet every row that the trials judge, at every corner, with the wiring and the guard band. The candidate's smallest margin is the seed's current raised by half. The hand-sized block has five stages and is not in the seed's space, so it ran beside the study as a comparison only. Of the sixteen trials, five gave a ring that stopped at some pH and corner (margin -199 on linearity).

SG13G2, `kabringsizer sg13g2 refine --trials 12 --sampler tpe --seed 1 --workers 3 --write-candidate`, run of 2026-12-25 at 36c780c (`design/sg13g2/refined.toml`, trial 11):

| Row | Limit on the schematic | Candidate | Seed |
|---|---|---|---|
| sensitivity | at least 20 % | 37.1 % (ff_hot) | 30.4 % (ff_hot) |
| linearity | at least 0.995 | 0.9991 (ff_hot) | 0.9996 (tt) |
| supply_current | at most 5 uA | 4.82 uA (ff_hot) | 4.25 uA (ff_hot) |
| supply_shift | at most 1.28 % | 3.14 % (sf) | 4.96 % (sf) |
| hold_drift, out of reach | at most 6 pH/min | 8201 pH/min (ff_hot) | 11350 pH/min (ff_hot) |

No SG13G2 trial met every row. The seed's supply shift at sf comes from the reset at each supply (4.96 %, against 1.70 % held), and the search brought it to 3.14 %. Two trials failed because the ring ran too slowly at 37 C for the leakage bench's 20 periods. The hand-sized `design/sg13g2/sizes.toml` meets the row on the schematic with sense devices of 5.6 um, a sixth of the seed's and outside its span, and an rppd resistor, a model choice the search does not make (SG13G2 design note, Changes from the seed). So the SG13G2 candidate does not go to layout, and `sizes.toml` stays as it is on both kits.
