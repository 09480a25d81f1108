# Refinement of ph_ring on sky130

Made by `kabringsizer sky130 refine --trials 16 --sampler tpe --seed 1`, run 2026-12-25, main at 24ed88b. 16 trials completed; the best is trial 15 with a smallest margin of +0.2611.

Margins are in units of each row's scale, at the row's worst corner, on the schematic with the wiring of the last extraction. Limits include the guard band.

| Row | Limit | candidate value (corner) | margin | seed value (corner) | margin | sky130/sizes.toml value (corner) | margin |
|---|---|---|---|---|---|---|---|
| sensitivity | min 20 | 26.71 (ff_hot) | +0.336 | 26.2 (ff_hot) | +0.310 | 29.06 (fs) | +0.453 |
| linearity | min 0.995 | 0.9983 (tt) | +0.658 | 0.9987 (tt) | +0.745 | 0.999 (fs) | +0.794 |
| supply_current | max 5 | 3.694 (ff_hot) | +0.261 | 4.125 (ff_hot) | +0.175 | 2.612 (ff_hot) | +0.478 |
| supply_shift | max 1.28 | 0.6563 (ss_cold) | +0.312 | 0.5153 (tt) | +0.382 | 0.7876 (fs) | +0.246 |

Rows that the smallest margin leaves out:

- ripple_shift: its bench, ripple, is not a trial bench
- area: needs the layout
- powerup: its bench, powerup, is not a trial bench
- reset_settling: its bench, reset, is not a trial bench
- ripple_detuned: its bench, ripple, is not a trial bench
- ripple_locked: its bench, ripple, is not a trial bench
- hold_drift: its bench, leakage, is not a trial bench

| Size | Seed (um) | Candidate (um) | Searched from | to |
|---|---|---|---|---|
| bias.resistor l | 17.36 | 19.665 | 11.575 | 25 |
| coupling.ground w/l | 13.6 | 10.235 | 9.065 | 20.4 |
| coupling.sensor w/l | 14.6 | 15.345 | 9.735 | 21.9 |
| follower.device l | 2 | 1.565 | 1.335 | 3 |
| follower.device w | 29.22 | 42.89 | 19.48 | 43.83 |
| follower.level l | 11.5 | 8.21 | 7.665 | 17.25 |
| follower.level w | 0.42 | 0.43 | 0.42 | 0.63 |
| follower.replica l | 2 | 1.585 | 1.335 | 3 |
| follower.replica w | 14.61 | 10.94 | 9.74 | 21.915 |
| follower.vfol_decap w/l | 15.7 | 15.035 | 10.465 | 23.55 |
| follower.vloc_decap w/l | 30 | 29.905 | 20 | 30 |
| ring.load w/l | 9.5 | 9.74 | 6.335 | 14.25 |
| ring.pull_up l | 1 | 0.865 | 0.665 | 1.5 |
| ring.pull_up w | 2.79 | 2.38 | 1.86 | 4.185 |
| ring.sense l | 1 | 1.15 | 0.665 | 1.5 |
| ring.sense w | 43.23 | 52.615 | 28.82 | 64.845 |
