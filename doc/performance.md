# Run time of the sign-off

CI has 60 minutes on a machine that may have only 2 cores, and the SG13G2 block will need about as much time as SKY130. We therefore time a whole sign-off of each kit on 2 cores and keep the SKY130 run well under half of the hour.

## SKY130 on 2 cores

A whole `signoff run signoff/ph_ring_sky130.toml` was timed in a fresh clone of main at 7407c86 on 2026-12-24, after `make sky130`, with every process held to two cores:

    /usr/bin/time -f "%e s wall %U s user" taskset -c 0,1 signoff run signoff/ph_ring_sky130.toml -v

It took 898 s of wall time and 1637 s of user time. Signoff started two ngspice processes at a time.

| Step | Wall time on 2 cores |
|---|---|
| DRC, LVS and extraction | 6 s |
| Benches at every corner, Monte Carlo included (spec) | 599 s |
| Planted faults, each rebuilt from source and simulated for its row | 299 s |

The unit tests take about 20 s and the build about 2 s on top of this. So the SKY130 part of CI takes about 16 minutes, which leaves more than half of the hour for the second kit. No bench had to be shortened.

## After the supply-rejection change

The reset now lasts 20 us, the ring runs about a fifth slower, and the faults check runs the whole supply bench for the shrunk follower. `.ci/run` in a fresh clone of main at 8171070, with an empty HOME and held to two cores by taskset, took 20 min 54 s, of which the benches took 693 s and the faults 487 s of the sign-off, against 599 s and 299 s above. The single runs of the table below were not timed again.

## After the ripple runs from several start phases

The ripple bench now runs two bursts a run at 1 us and at the detuned periods, and our own row ripple_locked adds 15 runs of four bursts each at half the ring's period. `.ci/run` in a fresh clone of main at 98d22ef, with an empty HOME and held to two cores by taskset, took 2177 s (36 min 17 s) of wall time and 3929 s of user time. The sign-off's benches took 1596 s and its faults 502 s, against 693 s and 487 s before. The faults check now runs five faults, the guard-ring gap among them, which rebuilds the layout and runs the check in about 3 s.

One-thread times of the ripple runs in hand runs of the same deck on the same extraction, seven at a time on eight cores:

| Runs | Count | Sum | Slowest |
|---|---|---|---|
| locked, one pH a run | 15 | 729 s | 89 s (ss_cold, pH 10) |
| 1 us, two start phases | 5 | 527 s | 136 s (ff_hot) |
| detuned, two start phases, one pH a run | 15 | 808 s | 125 s (ff_hot, pH 4) |

Against the runs of the first table below, this is about 1,140 core-seconds more: 729 s for the locked runs, about 280 s for the second start of the 1 us ripple and about 130 s for the detuned ones. The total stays under the hour, so ripple_shift and ripple_detuned keep both start phases.

## The seed

`make test` also makes both kits' seeds again and compares them with the committed ones. Held to two cores by taskset at 38fbd05, `make seed` took 8.9 s of wall time and 13.9 s of user and system time, most of it the five SKY130 calibration transients, and the seed's unit tests add about 11 s. That is about 25 core-seconds on top of the CI run above, which was not timed again.

## The SG13G2 schematic

`make test` now also runs the SG13G2 sign-off on the schematic, alongside the rest, and makes the SG13G2 seed's calibration and the hv variant's seed as well. `.ci/run` in a fresh clone of main at 893c699, with an empty HOME and held to two cores by taskset, took 67 min 41 s (4061 s) of wall time and 7715 s of user time, against 2177 s and 3929 s at 98d22ef. That is over the hour. Its SG13G2 benches, run side by side with the SKY130 ones, spent about 3370 core-seconds, two thirds of it in the ripple bench:

| Bench | Runs | Core-seconds, about |
|---|---|---|
| ripple | 35 | 2270 |
| leakage | 10 | 350 |
| powerup | 10 | 290 |
| supply | 5 | 220 |
| mismatch | 30 | 90 |
| ph_sweep | 5 | 80 |
| reset | 2 | 70 |
| temperature | 1 | 10 |

The core-seconds are half of each run's wall time, as two sign-offs shared the two cores. The SG13G2 configuration keeps ngspice's default trtol, which saved about 30 % against trtol = 1 (doc/ph_ring_sg13g2.md, Simulator tolerance). A ripple run's cost lies in the ring's edges at the fast corner, not in the deck's largest step: at ff_hot a largest step of 200 ns instead of 50 ns saved 2 % of the time and moved the figures by up to 0.17 points, so it was not taken.

After 893c699 three cuts followed, each without a row: the powerup bench takes a largest step of 20 ns instead of 4 ns, which moved f by 0.2 % at most at ff_hot on both kits and halved the run (about 170 core-seconds on SG13G2 and 90 on SKY130); the SG13G2 configuration drops the stretch row hold_drift_hot (about 175 core-seconds); and the running-ring leakage bench takes a largest step of 50 ns instead of 20 ns. Together they were estimated to save 450 core-seconds. `.ci/run` in a fresh clone of main at f8750f7, with an empty HOME, on all eight cores, took 20 min 53 s of wall time and 7655 s of user time, against 7715 s of user time on two cores at 893c699, so the cuts saved less than the estimate and two cores need at least 64 minutes. The two-core CI is over the hour, and it was not timed again.

## One ripple reference a pH and the KLU solver

The ripple bench took two thirds of the simulation time on both kits, and its runs repeated a reference for every row. Each corner now has one ripple run, which takes pH 4, 7 and 10 in turn. At each pH one reference serves the plain, the two detuned and the locked rippled runs, so a pH costs one reference and four rippled runs where it cost three references and four rippled runs, and the SKY130 library is loaded five times instead of 35. Every burst, start phase, pH and corner is kept (doc/ph_ring.md, Ripple). The SKY130 configuration also solves with KLU, which ran the ripple deck about a quarter faster and gave the figures of the default solver within the tolerance's own spread (doc/ph_ring.md, Simulator tolerance). On the SG13G2 schematic KLU was slower, so that configuration keeps the default solver.

`.ci/run` in a fresh clone of main at 134ce83 on 2026-12-25, with an empty HOME and held to two cores by taskset, exited 0 with both sign-offs OPEN as before:

    HOME=$(mktemp -d) CI=true /usr/bin/time -f "%e s wall %U s user" taskset -c 0,1 bash .ci/run

It took 2980 s (49 min 40 s) of wall time and 5719 s of user time, against 4061 s and 7715 s at 893c699. The same command at 3af4163, which changes no bench, took 2714 s (45 min 14 s) and 5193 s of user time. During the first run other work of ours ran on the machine's other cores, and during the second none did, so the two give the spread to expect. The same run on all eight cores took 7631 s of user time at 32f3890 and 6005 s at e00e844, whose benches equal those of 134ce83.

Core-seconds of each bench, taken as half the sum of its runs' wall times from the run folders' file times, because two runs shared each core for most of both sign-offs. Before is the all-core run at 32f3890, with 16 runs on eight cores, and after the two-core run at 134ce83, with four runs on two cores and the unit tests beside them at the start. The split is therefore rough, and the user times above are the firm figures.

| Kit | Bench | Runs before | Before | Runs after | After |
|---|---|---|---|---|---|
| SKY130 | ripple | 35 | 2123 | 5 | 1712 |
| SKY130 | supply | 5 | 345 | 5 | 328 |
| SKY130 | ph_sweep | 5 | 123 | 5 | 112 |
| SKY130 | mismatch | 30 | 125 | 30 | 102 |
| SKY130 | powerup | 10 | 95 | 10 | 41 |
| SKY130 | reset | 2 | 91 | 2 | 37 |
| SKY130 | temperature and leakage | 11 | 19 | 11 | 14 |
| SKY130 | faults | 25 | 588 | 25 | 543 |
| SG13G2 | ripple | 35 | 2194 | 5 | 1775 |
| SG13G2 | supply | 5 | 233 | 5 | 221 |
| SG13G2 | leakage | 5 | 115 | 5 | 119 |
| SG13G2 | powerup | 10 | 120 | 10 | 93 |
| SG13G2 | ph_sweep | 5 | 80 | 5 | 81 |
| SG13G2 | reset | 2 | 74 | 2 | 64 |
| SG13G2 | mismatch | 30 | 63 | 30 | 92 |
| SG13G2 | temperature | 1 | 10 | 1 | 8 |

The ripple bench's core-seconds fell by about a fifth on each kit. The saving is largest where the ring is fast, because there a reference costs about as much as a rippled run: one SG13G2 ripple run took 457 s at ff_hot, 346 s at tt and 369 s at ss_cold with a core to itself, against 595, 403 and 395 s for half the wall time of that corner's seven runs in the all-core run at 32f3890 (hand runs of `signoff sim` on a draft of the deck that ran four more edges after each rippled run, 2026-12-25). At a slow ring the locked bursts, sixteen ring periods each, dominate, and their reference cannot be shared away.

The two-core run is under the hour, but at 45 to 50 minutes it does not yet leave the room that the SG13G2 layout and its faults need. The ripple bench still takes about 3500 of the 5719 core-seconds, and its bursts are set by the rows: ten bursts of 32 ripple periods at each pH and corner, with a reference as long as the longest rippled run. The SKY130 faults and the supply benches of both kits take about 1100 core-seconds more. A trtol of 7 on SKY130 would save about a fifth of the SKY130 bench time, but the convergence run moved the supply shift by 0.24 points with it, so it was not taken.

## Benches

Each window of a bench lasts a set number of cycles of `out`, not a set time. The deck pauses on every edge of `out` and changes its sources during the pauses, so a fast corner costs no more simulated cycles than a slow one. A ring that stops is caught by a time cap at a floor of 0.1 MHz at pH 7, which is the powerup row's own floor. The fault that shorts the floating gate to the local rail runs the ring near 20 MHz inside while `out` stops, and this cap keeps its run short as well.

Times of single runs in the timed sign-off above, from the run folders' file times, model load included:

| Bench | Runs | tt | Slowest |
|---|---|---|---|
| ph_sweep | 5 | 12 s | 18 s (ss_cold) |
| powerup | 10 | 17 s | 23 s (ff_hot, 1.8 V) |
| supply | 5 | 41 s | 46 s (ss_cold) |
| ripple, 1 us period | 5 | 42 s | 71 s (ff_hot) |
| ripple, detuned, one pH a run | 15 | 36 s (pH 4) | 61 s (ff_hot, pH 4) |
| reset | 2 (ss_cold only) | | 36 s (1.8 V) |
| mismatch | 30 | 3 to 4 s | |
| temperature | 1 (tt only) | 9 s | |
| leakage | 10 (37 C and 85 C) | 1 s or less | |

Every run at the typical corner stays under 60 s. The ripple runs at ff_hot take longest, because the ring there completes up to 128 cycles within a 32 us burst, and the burst length is fixed by the specification. These ripple lines are those of the bench before 134ce83. Its single run a corner now takes 346 s at tt and 457 s at ff_hot with a core to itself on the SG13G2 schematic (section One ripple reference a pH and the KLU solver).

## Characterisation

The sizing tool runs ngspice in batch: one process a corner loads the models once and steps through its points with `alterparam` and `reset`. To see what that saves, the same points were run both ways, one after the other on one core, by

    taskset -c 2 python -m kabringsizer.benchmark sky130
    taskset -c 3 python -m kabringsizer.benchmark sg13g2

at 4c6d107 on 2026-12-24, the two kits side by side. A point is one device length, with its two DC sweeps.

| Kit | Points at tt | One process, models loaded once | One process a point | Ratio |
|---|---|---|---|---|
| SKY130 | 20 (40 sweeps) | 10.48 s, 3.82 sweeps/s | 95.84 s, 0.42 sweeps/s | 9.1 |
| SG13G2 | 14 (28 sweeps) | 3.30 s, 8.49 sweeps/s | 4.85 s, 5.78 sweeps/s | 1.5 |

Both ways gave the same 43,320 values on SKY130 and 20,244 on SG13G2. The SKY130 library takes about 3 s to load, so the batch pays off there most. On SG13G2 the models load in a fraction of a second, and writing the values line by line from ngspice's control language takes most of the time.

The whole characterisation of both kits at five corners took 28.0 s (SKY130) and 11.9 s (SG13G2) of wall time, run side by side with four workers each on four cores each (`/usr/bin/time` at 4c6d107). CI characterises one device type at one corner on each kit, in about 7 s.

## Cuts for two-core CI within 45 minutes

The timed two-core CI took 2714 s at 3af4163, and the refinement step adds roughly 150 to 250 core-seconds, so about 700 core-seconds would have to go. We measured the candidates below on 2026-12-25 on the builds of 0e98b30, each copied into a folder of its own so that no other work could rebuild it. Other work ran on the machine's other cores during these runs, so the firm timings are the user times of pairs of runs made side by side, one core each.

### Faults

Each [[fault]] with `fails = "spec:ROW"` runs the row's bench again at every corner of that row. signoff names each spec item after its row alone, with the worst corner given only in the item's text (the items of a faults run's report.json are `powerup` and `sensitivity`), and it chooses the rows that a fault simulates by the part of its item before any `/`. A fault therefore cannot be narrowed to the corner where it is caught, and an entry that named a corner would simulate every corner and then find no item of that name. The fault entries are unchanged.

### Ripple bench

Two changes in 1957c20 remove simulation and leave every figure as it was:

- The reference stops one ring period after the latest edge that a rippled run can compare, plus two spare periods. That edge lies at most two bursts at 1.05 us or four locked bursts after the start, with a ring period of wait before each burst and three edges after it. The reference used to run up to 24 ring periods past the bursts. Over the runs before the change, it would have ended at least 2.98 ring periods after the edge it had to reach on both kits, and a reference that ends too early is refused by the post script.
- The deck keeps only `v(out)`, `v(win)`, `v(vdd)` and `v(reset)`.

Whole ripple bench at five corners, before with the deck of 0e98b30 and after with that of 1957c20:

    /usr/bin/time -f "%e s wall %U s user" signoff sim signoff/ph_ring_sky130.toml ripple -j 2
    /usr/bin/time -f "%e s wall %U s user" signoff sim signoff/ph_ring_sg13g2.toml ripple -j 2

| Kit | Time points before | Time points after | User time before | User time after |
|---|---|---|---|---|
| SKY130 | 1,697,775 | 1,669,542 | 1447 s | 1472 s |
| SG13G2 | 982,718 | 965,339 | 1324 s | 1262 s |

Every figure that the post script prints is the same at every corner on both kits, and so is values.csv. The SG13G2 run after the change used `-j 1` beside another sign-off run, and the machine's load average was 7 during the first SKY130 run and 12 during the second, so the whole-run user times cannot show a change of 2 %. Side by side, one core each, the same corner's deck before and after took 265.5 s and 261.4 s (SKY130, tt) and 244.9 s and 240.5 s (SG13G2, ss_cold). The cut is therefore about 1.7 % of the bench, or about 25 core-seconds a kit and 50 for a CI run. No other bench was changed or run again, so the core-seconds of the other benches and the faults stand as in the table of section One ripple reference a pH and the KLU solver.

### Tried and rejected

Each change below was run by hand on the sign-off's own deck (`ngspice -b` on the run folder's run.sp with one line changed, one core, 2026-12-25) and compared with the sign-off run of 0e98b30 at the same corner. We reject a change that moves any printed shift by more than 0.02 points.

| Change | Where | Largest change of a shift | Time |
|---|---|---|---|
| Largest step 100 ns instead of 50 ns | SKY130, ss_cold, pH 10 | 0.30 points (fourth locked burst, 0.392 to 0.092 %) | 80.9 s against 103.6 s |
| Largest step 100 ns | SG13G2, ss_cold, pH 10 | 0.023 points (second 1.05 us burst) | 93.4 s |
| Largest step 200 ns | SG13G2, ss_cold, pH 10 | 0.029 points (first 1.05 us burst) | 60.7 s |
| Largest step 75 ns | SG13G2, ss_cold, pH 10 | 0.016 points | 107.7 s against 129.9 s |
| Largest step 75 ns | SG13G2, tt and ss_cold, every pH (signoff sim) | 0.13 points (ss_cold, pH 7, second 1.05 us burst), ripple_locked at ss_cold 0.114 to 0.202 % | |
| Reset and settling shared through ngspice's snapshot (`snsave`, `snload`) | SKY130, tt, pH 4 | ngspice crashed on the first resume, as `snload` set up the default solver under KLU | |
| The same | SG13G2, tt, pH 4 | 0.017 points (first 1 us burst), and the loaded run took 12272 time points where the uninterrupted one took 11513 | 47.5 s against 49.2 s |

A step set by the ring period would raise the step exactly where these runs moved the figures most, at the slowest rings, so it was not tried beyond the fixed steps above. The 75 ns step moved the figures more at pH 4 and 7, where the step binds only during the reset, than at pH 10. The snapshot commands are marked experimental in ngspice's source and restore only part of the circuit's state.

All ten bursts of a pH in one rippled run, as review case 1 suggested, was not run. The reference would then have to last as long as all ten bursts, and from the time points of the runs before the change that adds about 87,000 points at ff_hot and pH 4 on SKY130 to save 7,000 points of reset and settling, and saves about 3,000 of 358,000 at ss_cold and pH 10. The pauses on every edge of `out` cost little: a pH 4 reference at tt without them took 26.1 s against 26.8 s, with the same time points.

### Unit tests

The 563 tests outside the refinement, trial, aggregation, wiring, seed and characterisation files took 43 s on one core (`.venv/bin/python -m pytest -q --durations=25` with those files left out, on the shared working tree at fad1ebb). The slowest took 7.5 s (test_spice.py, the batch benchmark) and the next 2.2 s, so there is nothing to cut there.

### What is left

The measured cut is about 50 core-seconds, far short of the 700 estimated as needed. The two-core CI was timed only after the refinement step landed (next section). The ripple figures depend on the simulator's numerics by more than 0.02 points, so no change of step or tolerance passes that bound. The cause on SKY130 was not shown. One that fits is charge that the solver loses off `fg`: in hand runs of the pH 10 part of the ss_cold deck of 0e98b30 (`ngspice -b`, one core, 2026-12-25), at reltol = 1e-4 the rippled ring gains phase on the reference after each burst (0.0254 to 0.0265 cycles over the two edges after the first locked burst, and 0.067 to 0.079 with a 25 ns step), while at reltol = 1e-5 the lead holds. Such a loss would grow with the number of time steps, and the bursts add steps. Hand runs of the pH 10 part of the deck of 0e98b30 at reltol = 1e-5, made the same way, give these largest shifts, against the configured 1e-4 of the sign-off run of 0e98b30:

| Corner | ripple_locked, 1e-4 | 1e-5 | ripple_detuned, 1e-4 | 1e-5 | Run time, 1e-4 | 1e-5 |
|---|---|---|---|---|---|---|
| ss_cold | 0.392 % | 0.133 % | 0.132 % | 0.123 % | 103.6 s | 154.4 s |
| tt | 0.561 % | 0.508 % | 0.322 % | 0.286 % | | 111.4 s |
| ff_hot | 1.084 % | 1.092 % | 0.063 % | 0.060 % | | 107.7 s |
| fs | 1.009 % | 1.016 % | 0.284 % | 0.245 % | | 106.4 s |

In the same hand runs, the part at reltol = 1e-4 with a 25 ns step gives 2.80 % for ripple_locked at ss_cold. The miss of ripple_locked at ff_hot and fs, on the layout of 0e98b30, stands at the tighter tolerance. In hand runs of the SG13G2 schematic's deck of 0e98b30 at ss_cold and pH 10, made the same way, the lead holds after each burst, and a 25 ns step moved the shifts by 0.015 points at most. Only ss_cold was timed at both tolerances: there the part took 1.49 times as long at 1e-5, so a SKY130 ripple bench at reltol = 1e-5 would take about 1.5 times as long if the other corners scale alike.

## Refinement

A refinement trial runs ph_sweep and supply at every corner, and on SG13G2 also the leakage bench at 37 C. Under a load of about 10 on eight cores, a SKY130 trial took about 2 to 3 minutes on two workers and an SG13G2 trial 5 to 10. One SG13G2 trial of the seed on three workers took 209 s, with session times of 14 to 22 s for ph_sweep, 45 to 94 s for supply and 21 to 29 s for leakage a corner (hand run of `refine.Objective` at a1265fb).

### Trials to the first design that meets every row

Each sampler ran from the same seed, 1, without the seed's own sizes as a trial, with a budget of 12 trials, ending at the first trial that met every row the trials judge at every corner (`make refine-benchmark-sky130` and `make refine-benchmark-sg13g2` with BENCHMARK_TRIALS = 12, on two workers each, started at a1265fb and fad1ebb, and `python -m kabringsizer.refine_benchmark summary build/refine/benchmark`). A failed trial counts.

| Kit | Sampler | Trials run | Failed | First trial that met every row | Best margin |
|---|---|---|---|---|---|
| SKY130 | TPE | 11 | 0 | 11 | +0.232 |
| SKY130 | NSGA-II | 3 | 0 | 3 | +0.268 |
| SKY130 | random | 12 | 0 | none | -0.000 |
| SG13G2 | TPE | 12 | 3 | none | -1.265 |
| SG13G2 | NSGA-II | 12 | 5 | none | -0.155 |
| SG13G2 | random | 12 | 3 | none | -1.265 |

TPE draws its first eight completed trials at random from the same seed as random search, so the two agree until then. On SG13G2 only nine trials of each completed, so TPE never left its random start and both runs are the same. One seed a sampler is a single draw, not a ranking. On SKY130 the seed's own sizes already meet every row (the refinement run, doc/refinement.md), so the budget of the main runs was set at 16 trials on SKY130, past the 11 that TPE needed here, and at 12 on SG13G2, which the time of this session allowed. The rows that the trials leave out are named in each run's report: the ripple, power-up and reset rows, the SKY130 hold drift and the area.

### Simulations per second

The same four trials of ph_sweep at tt, the seed's sizes and three random draws, ran side by side, each way on one core: in one ngspice session with `alterparam` and `reset`, and in a fresh batch ngspice a trial (`python -m kabringsizer.refine_benchmark rates KIT --trials 4` at 38ae302, on an otherwise idle machine).

| Kit | Session | Batch process a trial | Largest difference of a figure |
|---|---|---|---|
| SKY130 | 0.104 trials/s | 0.103 trials/s | 0 |
| SG13G2 | 0.085 trials/s | 0.085 trials/s | 0.22 % |

Loading the models costs a fraction of a second against tens of seconds of transient, so keeping them loaded gains under 1 %. The sessions stay because they cost nothing, and because a trial's deck is then only its parameters.

## Two-core CI after the refinement step

`.ci/run` in a fresh clone of main at 6a45162, with an empty HOME and held to two cores, took 2361 s (39 min 21 s) of wall time and 4522 s of user time:

    HOME=$(mktemp -d) CI=true /usr/bin/time -f "%e s wall %U s user" taskset -c 0,1 bash .ci/run

The SKY130 sign-off's benches took 1696 s and its six faults 275 s, and the SG13G2 sign-off's benches 1825 s, beside them. A second clone of the same commit ran `.ci/run` on the other six cores at the same time, for its first 16 minutes, in 982 s and 4518 s of user time. Against 5193 s of user time at 3af4163, this is about 670 core-seconds less, although this issue added the refinement of two trials at tt (61 s of user time in a hand run of `make refine-ci`), the tests of the refinement (about 50 s, most of it the batch comparison of `tests/test_trial.py`) and the small-signal tests of the seed. The shorter ripple reference above accounts for about 50 of it, and the rest was not traced to a bench. The target of 45 minutes on two cores before the SG13G2 layout is met in this run.

After the review commit, `.ci/run` in a fresh clone of f139899 with the same command, held to two cores, took 2561 s (42 min 41 s) of wall time and 4917 s of user time, green. A clone of the same commit ran on the other six cores alongside it for its first 18 minutes. The time is still within 45 minutes, and within CI's 60.

After the seed took its figures from the model bins, `.ci/run` in a fresh clone of 6634494 with the same command, held to two cores, took 2761 s (46 min 1 s) of wall time and 5276 s of user time, green, with no other work of ours on the machine. The sign-off benches are the same as at 6a45162: no bench, configuration, template, kit file or sizes file that the sign-offs simulate changed after it. The SG13G2 sign-off ran from 12:17 to 12:49 and the SKY130 one from 12:26 to 13:02, its benches until 12:56 and its six faults until 13:00. The unit tests took 296 s of wall time beside the SG13G2 sign-off, and 191 s on two cores with nothing beside them afterwards. The two cores were busy for all but about 75 s of the run, as the user and system time, 5374 s, is 1.95 times the wall time. The run is therefore longer for the work it did, not for idle time.

The machine of this run was slower than the one of the earlier timings. The SKY130 ripple deck at tt from this run's folder, run again by `ngspice -b run.sp` on an idle core (`taskset -c 4`), took 405 s of wall time and 361 s of user time, against 261.4 s of user time for the same deck in the side-by-side runs of section Ripple bench. This run missed the 45 minutes by 61 s. The margin under 45 minutes that the three runs show is smaller than the spread between machines. The machines of the 6a45162 and f139899 runs were not timed on this deck.

At 533f49f, which changes no bench either, `.ci/run` in a fresh clone held to two cores took 4846 s (80 min 46 s) of wall time and 9343 s of user time, green, with the same command, on 2026-12-25 from 14:32 to 15:53. For its first 35 minutes a second clone of the same commit ran `.ci/run` on the other six cores, green in 2078 s of wall time and 9694 s of user time, against 1200 s and 6329 s for the all-core run at 49c5e30. The SG13G2 sign-off ran from 14:33 to 15:33, and the SKY130 one from 14:46 to 15:53, its benches until 15:44 and its six faults until 15:53. The unit tests took 436 s beside the SG13G2 sign-off. After both runs the same SKY130 ripple deck at tt, from the six-core run's folder, took 525 s of wall time and 491 s of user time by `ngspice -b run.sp` on a core of its own (`taskset -c 5`), with only the two-core run on the machine. Against the 261.4 s and 361 s of user time above, the machine was 1.88 and 1.38 times slower on this deck. The run is over the 45 minutes of the review case and over CI's 60. The user time, 1.77 times that at 6634494, grew with the machine's speed on this deck, not with the work: no bench changed.

At 3ce0632, which changes only documents after 533f49f, `.ci/run` in a fresh clone held to two cores by the same command took 4229 s (70 min 29 s) of wall time and 8139 s of user time, green, from 16:29 to 17:40 on 2026-12-25, with no other CI run on the machine. The SG13G2 sign-off ran from 16:31 to 17:21, and the SKY130 one from 16:44 to 17:40, its benches until 17:32 and its six faults until 17:40. The unit tests took 417 s beside the SG13G2 sign-off. During its first 8 minutes the SKY130 ripple deck at tt ran again on another core and took 470 s of user time, 1.80 times the 261.4 s above. The run is over CI's 60 minutes on this machine.

The two-core time of `.ci/run` is therefore set by the machine as much as by the benches. Of five timed runs, two met the 45 minutes (6a45162 and f139899) and three missed it (6634494, 533f49f and 3ce0632), on machines that ran the same deck 1.38, 1.88 and 1.80 times slower. The last two also missed CI's 60 minutes. Both targets are open. Of the cuts measured in section Cuts for two-core CI within 45 minutes, only the shorter ripple reference kept every figure, and it saved about 50 core-seconds; no measured cut would take a third off the time.

## The ripple through the reset

The ripple bench now adds five runs at pH 7 at each corner, each a 10 us supply ramp with the ripple from its start, the reset and a window of 32 ripple periods, and every bench resets for 50 us where it reset for 20 us. On the SKY130 extraction of 2f2f6d2 the five runs took 35, 28, 57, 39 and 44 s of user time at tt, ss_cold, ff_hot, sf and fs, about 200 core-seconds in all (hand runs of the deck's last part on one core each, five side by side, 2026-12-26). The SG13G2 schematic's runs and the longer resets were not timed on their own.

`.ci/run` in a fresh clone of 3b08fcc with an empty HOME, on all eight cores, took 1644 s (27 min 24 s) of wall time and 8082 s of user time, green, with the SKY130 sign-off at SIGNOFF PASS.

At 693e4fa, which changes only documents and a test after 3b08fcc, `.ci/run` in a fresh clone held to two cores by the command of section Two-core CI after the refinement step took 4452 s (74 min 12 s) of wall time and 8640 s of user time, green, from 05:52 to 07:07 on 2026-12-26. The SKY130 sign-off's benches took 3127 s and its six faults 478 s, and the SG13G2 sign-off's benches 3426 s beside them. No other CI run shared the machine, but two seed runs of about 35 s each ran on it during the first 20 minutes. Against 8139 s of user time at 3ce0632 this is about 500 core-seconds more, in line with the runs through the reset of both kits and the longer resets. The run is over CI's 60 minutes on this machine, as the one at 3ce0632 was, and the machine's speed on a fixed deck was not measured this time.

At 2b8c63b, `.ci/run` in a fresh clone held to two cores by the same command took 3658 s (60 min 58 s) of wall time and 7142 s of user time, green, from 12:57 to 13:58 on 2026-12-26, with no other work on the machine. The SG13G2 sign-off ran until 13:44, and the SKY130 one from 13:08, its benches until 13:52 and its six faults until 13:58. The unit tests took 399 s beside the SG13G2 sign-off. The ripple decks took 72 % of the SKY130 sign-off's deck time and 73 % of the SG13G2 one's, from the run folders' file times. Since 3b08fcc only documents, tests, a comment in the reset deck, the area estimate and the SKY130 seed have changed, so no signed-off simulation has. The 1500 fewer core-seconds than at 693e4fa are therefore the machine's, and an all-core `.ci/run` in a fresh clone of 3a5afd1 just before took 1390 s of wall time and 6784 s of user time, against 1644 s and 8082 s at 3b08fcc. The run is 58 s over CI's 60 minutes, and that target stays open.
