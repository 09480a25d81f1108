# Refinement of ph_ring on sg13g2

Made by `kabringsizer sg13g2 refine --trials 12 --sampler tpe --seed 1`, run 2026-12-25, main at 36c780c. 10 trials completed; the best is trial 11 with a smallest margin of -0.9298.

Margins are in units of each row's scale, at the row's worst corner, on the schematic, without wiring: this kit has no extraction yet. Limits include the guard band.

| Row | Limit | candidate value (corner) | margin | seed value (corner) | margin |
|---|---|---|---|---|---|
| sensitivity | min 20 | 37.1 (ff_hot) | +0.855 | 30.43 (ff_hot) | +0.522 |
| linearity | min 0.995 | 0.9991 (ff_hot) | +0.811 | 0.9996 (tt) | +0.916 |
| supply_current | max 5 | 4.816 (ff_hot) | +0.037 | 4.251 (ff_hot) | +0.150 |
| supply_shift | max 1.28 | 3.14 (sf) | -0.930 | 4.961 (sf) | -1.840 |
| hold_drift | max 6 (out of reach) | 8201 (ff_hot) | -1365.860 | 1.135e+04 (ff_hot) | -1891.109 |

Rows that the smallest margin leaves out:

- ripple_shift: its bench, ripple, is not a trial bench
- area: needs the layout
- powerup: its bench, powerup, is not a trial bench
- reset_settling: its bench, reset, is not a trial bench
- ripple_detuned: its bench, ripple, is not a trial bench
- ripple_locked: its bench, ripple, is not a trial bench
- hold_drift: out of reach, reported beside the smallest margin

| Size | Seed (um) | Candidate (um) | Searched from | to |
|---|---|---|---|---|
| bias.resistor l | 23.57 | 20.83 | 15.71 | 35.36 |
| bias.resistor w | 0.5 | 0.5 | 0.5 | 0.75 |
| coupling.ground w/l | 25.4 | 24.06 | 16.93 | 38.1 |
| coupling.sensor w/l | 18.7 | 21.68 | 12.47 | 28.05 |
| follower.device l | 2 | 1.55 | 1.33 | 3 |
| follower.device w | 83.47 | 75.31 | 55.59 | 125.12 |
| follower.level l | 8.1 | 8.9 | 5.4 | 12.15 |
| follower.level w | 1 | 1.24 | 0.67 | 1.5 |
| follower.replica l | 2 | 1.63 | 1.33 | 3 |
| follower.replica w | 69.58 | 93.94 | 46.34 | 104.3 |
| follower.vfol_decap w/l | 29.6 | 27.49 | 19.73 | 44.4 |
| follower.vloc_decap w/l | 30 | 21.8 | 20 | 45 |
| ring.load w/l | 9.4 | 7.35 | 6.27 | 14.1 |
| ring.pull_up l | 1 | 0.82 | 0.67 | 1.5 |
| ring.pull_up w | 0.9 | 1.22 | 0.6 | 1.35 |
| ring.sense l | 0.5 | 0.42 | 0.33 | 0.75 |
| ring.sense w | 33.39 | 26.39 | 22.26 | 50.12 |
