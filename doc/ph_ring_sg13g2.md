# ph_ring on SG13G2: design note

The SG13G2 block is the SKY130 circuit at 1.2 V, started from `design/sg13g2/seed.toml` (doc/sizing.md) and changed by hand after schematic runs, each change below with its reason. The sizes are in `design/sg13g2/sizes.toml` and the template in `templates/ph_ring_sg13g2.spice.j2`. The layout is not drawn yet, so sign-off holds the schematic to every row, as the items ROW/schematic, and the layout items stand in signoff/pending.

"CI run" marks the sign-off that `.ci/run` made in a clean clone of 893c699 on 2026-12-24, held to two cores. "CI run at e00e844" marks the sign-off that `.ci/run` made in a clean clone of e00e844 on 2026-12-25 on all eight cores, whose ripple bench shares one reference at each pH. Its other figures equal those of the CI run. "Operating point" marks an ngspice `.op` of the schematic of 893c699 with `reset` high (`fg` = `vrst`, the ring held). "Hand run" marks a run of a committed bench deck by hand on the netlist named with it.

## Circuit

- Bias: a beta multiplier in weak inversion, MB1 against four units MB2 (sg13_lv_nmos 2/2, K = 4), with 30 segments of rppd (0.5 x 24.85 um, 383 kOhm at tt) in series in the source of MB2, a cascode MBC on the MB2 drains with its gate on the long diode MBN, and an sg13_lv_pmos mirror (2/4). The pMOS cascodes MPB1C and MPRC are wide and short (2/1) with their gates on `vbp`, so the device under each works at about 50 mV of V_SD. At 1.08 V there is no room for a cascode biased apart.
- Start-up: MSU1 (sg13_lv_pmos 0.15/10) pulls `xs` up while `vfol` is low, and MSU3 then joins `vbp` to `vbn`. MSU2 pulls `xs` down once the bias runs.
- Reset: two mirror units, each with its cascode, feed the replica M_P (two sense-device units, diode-connected), whose gate voltage is `vrst`. The switch MR is sg13_hv_nmos (0.3/0.45): an lv switch would be held off by only the 0.1 V of `vrst` and leak into `fg` (design review, finding 7), and the thick oxide draws no gate current.
- Coupling: C_S (18.7 x 18.7 um) from `sense` to `fg` and C_G (25.4 x 25.4 um) from `fg` to `vss`, both cap_cmim.
- Local rail: five mirror units feed a stack of a follower replica MFD (sg13_lv_nmos 69.53/2 in 14 fingers) on a long pMOS diode MFX (sg13_lv_pmos 1/12, in a well on its own source `vx`). `vloc` then sits near the pMOS diode's V_SG, which tracks the pull-ups over the corners. The follower MF (83.43/2 in 17 fingers) drives `vloc`, three units bleed it, and CL (30 x 30 um) and CF (29.6 x 29.6 um) decouple `vloc` and `vfol`. One long pMOS unit feeds the stack, because at 1.08 V the 0.13 to 0.18 V above `vfol` leave no room for a cascode.
- Ring: three stages, each an sg13_lv_pmos pull-up (0.9/1) in the `vloc` well, an sg13_lv_nmos pull-down (2/0.13), an sg13_lv_nmos sense device (5.6/0.5 in 2 fingers) in the foot and a 9.4 x 9.4 um cap_cmim load.
- Output and hold: the SKY130 comparator of the last two ring nodes on `vdd` with two inverters, and the ring hold MH on `r2`, all with the kit's lv devices. The comparator's pMOS devices sit in the `vdd` well.
- Fingers: every device is split into fingers of 10 um or less (design review, finding 11). The seed gives its computed transistors fingers near the characterised 5 um, the template gives every other device the fewest fingers of 10 um or less, and the netlist generator refuses a wider finger (`tests/test_netlist_sg13g2.py`).

## Changes from the seed

| Entry | Seed | Sizes | Reason |
|---|---|---|---|
| bias.startup_pull_up | 0.3/2 | 0.15/10 | With `vfol` at 0.79 V, MSU1 saw 0.41 V of V_SG at 1.2 V and held `xs` at 0.31 V, so MSU3 went on injecting into `vbn` and the reference current followed the supply: the first supply run gave 43.8 % at tt. The long, narrow pull-up holds `xs` at 7 mV and below at 1.2 V, and `vrst` moves 0.2 mV over 1.08 to 1.32 V at tt (operating point). |
| follower.level | 1/8.1 | 1/12 | `vloc` was 0.598 V at ss_cold and 1.08 V with the ring held. The longer diode raises it to 0.664 V. With the ring running at pH 4 it averages 0.650 V and dips to 0.630 V (hand run at ss_cold, 1.08 V). |
| ring.sense | 33.41/0.5 in 7 fingers | 5.6/0.5 in 2 fingers | The sense gates' current moves `fg` within a run (design review, finding 8). At ff_hot and pH 10 the supply bench's later windows ran faster than the first, and the held supply shift was 2.09 % with the seed's gates, 1.81 % at 11.2 um and 1.30 % at 5.6 um (signoff sim runs of the supply bench on the three widths). A sixth of the gate area also cuts the hold drift. The inversion level at pH 4 and ff_hot rises from 0.07 to about 0.4, and R-squared stays 0.9993 or more. |
| bias.resistor | rhigh, 5 x 23.57 um | rppd, 30 x 24.85 um | rhigh spreads from 2134 to 4519 Ohm/um over ff_hot and ss_cold, and rppd from 468 to 561 (DC runs at w = 0.5 um), so the replica current's spread from ss_cold to ff_hot falls from 4.3 to 2.4 times (operating point). That lowers the current and the frequency at ff_hot and raises both at ss_cold. The resistance at tt is kept. |

The seed now writes the sense device, the reset switch's device and the resistor's width, which the SG13G2 template needs, and its calibration runs on this template (doc/sizing.md).

## Hand calculations

| Quantity | Calculation | Value | Simulated (operating point, tt, 1.2 V) |
|---|---|---|---|
| Bias current | V_R / R = 30.4 mV / 383 kOhm | 79 nA | 4 x 19.9 nA = 79.5 nA |
| Replica current | 2 units of I_ref | 159 nA | 2 x 60.6 nA = 121 nA |
| Sense current, all stages, pH 7 | 3/2 x I_rep | 182 nA | |
| Coupling k | C_S / C_fg = 527.5 fF / 1543 fF | 0.342 | `fg` 1543 fF from the leakage bench's AC run at tt, 37 C |
| Step per pH | 1 - exp(-k 61.5 mV / (n phi_t)), n = 1.24 | 48 % | 37.5 %, least step at tt (CI run) |
| vloc | vfol - V_GS(MF) | | 0.681 V (`vfol` 0.843 V) |

The replica current is 24 % short of two bias units, because each MPR works at about 50 mV of V_SD under its wide cascode, where the diode MPB2 that sets `vbp` has 0.37 V, and so carries 0.76 of MPB2's current. The architecture's target of 0.2 to 0.6 uA of sense current is therefore met at no corner but ff_hot (0.28 uA); at tt it is 0.18 uA and at ss_cold 0.12 uA. No row binds it, and the powerup row at ss_cold and 1.08 V, which it sets, is met. As on SKY130, the step per pH is smaller than the weak-inversion estimate because part of each stage delay is not starved.

## Headroom at 1.08 V, slow and cold

| Check | Figure | Limit |
|---|---|---|
| Feed of `vfol`: 1.08 V - `vfol` | 1.08 - 0.905 = 175 mV | 4 phi_t + 50 mV = 137 mV |
| `vloc`, ring held | 0.664 V | 0.6 V |
| `vloc`, pH 4, ring running | 0.650 V mean, 0.630 V least (hand run) | 0.6 V |

## Simulator tolerance

`reltol=1e-4` stays, as on SKY130, because a looser tolerance lets charge leak off `fg`. `trtol` was left at its default of 7 after a convergence run: the ph_sweep and supply benches at every corner with copies of the configuration (signoff sim, on the sizes of caf3f4e but with the rhigh bias of that time) against reltol = 1e-5 and trtol = 1.

| Options | f, worst change | Step, worst change | Supply shift, worst change | R-squared, worst change | CPU time of the two benches |
|---|---|---|---|---|---|
| reltol 1e-5, trtol 1 (reference) | | | | | 828 s |
| reltol 1e-4, trtol 1 | 0.06 % | 0.01 points | 0.01 points | 0.00001 | 499 s |
| reltol 1e-4, trtol 3 | 0.20 % | 0.02 points | 0.04 points | 0.00004 | 425 s |
| reltol 1e-4, trtol 7 | 0.43 % | 0.11 points | 0.09 points | 0.00007 | 353 s |
| reltol 3e-4, trtol 7 | 0.95 % | 0.69 points | 0.70 points | 0.00012 | 262 s |
| reltol 1e-3, trtol 7 | 1.96 %, and the fs runs stopped on a time-step error | 0.82 points | 2.77 points | 0.00034 | |

trtol = 7 moves every figure by less than a tenth of its margin and saves about 30 % of the run time, which the two-core CI needs (doc/performance.md).

The KLU solver, which runs the SKY130 extraction about a quarter faster, ran the ripple deck's pH 4 reference and 1 us run at tt on this schematic in 78.4 s against 59.0 s with ngspice's default solver, each alone on one core (hand runs of a draft of the deck, 2026-12-25). The SG13G2 configuration therefore keeps the default solver.

## Results on the schematic

CI run, and for the three ripple rows the CI run at e00e844, every corner at 1.2 V unless named; the units are those of the rows.

| Row | Limit | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|
| sensitivity | 20 % at least | 37.5 | 40.0 | 35.3 | 37.3 | 37.8 |
| linearity | 0.995 at least | 0.99949 | 0.99967 | 0.99962 | 0.99944 | 0.99957 |
| supply_current | 5 uA at most | 1.56 | 0.97 | 2.81 | 1.52 | 1.60 |
| supply_shift | 2 % at most | 0.75 | 1.00 | 1.55 | 0.89 | 0.73 |
| ripple_shift | 1 % at most | 0.13 | 0.10 | 0.08 | 0.09 | 0.06 |
| powerup, 1.08 and 1.2 V (MHz) | 0.1 at least | 0.410, 0.413 | 0.170, 0.172 | 1.12, 1.13 | 0.395, 0.399 | 0.418, 0.421 |
| reset_settling, 1.08 and 1.2 V (%) | 1 at most | | 0.020, 0.012 | | | |
| ripple_detuned, pH 4, 7, 10 (%) | 1 at most | 0.02, 0.03, 0.03 | 0.10, 0.04, 0.09 | 0.01, 0.10, 0.04 | 0.03, 0.02, 0.06 | 0.08, 0.01, 0.03 |
| ripple_locked, pH 4, 7, 10 (%) | 1 at most | 0.06, 0.05, 0.08 | 0.11, 0.03, 0.05 | 0.06, 0.18, 0.05 | 0.08, 0.05, 0.09 | 0.15, 0.03, 0.07 |
| hold_drift, 37 C (pH/min) | 6 at most | 498 | 171 | 2013 | 316 | 795 |
| hold_drift_hot, 85 C (pH/min) | stretch | 1319 | 166 | 17351 | 339 | 4780 |
| fft_check (%) | 1 at most, stretch | 0.04 | 0.03 | 0.11 | 0.05 | 0.05 |
| mismatch_sigma | 0.10 at most, stretch | 0.085 | | | | |
| temperature_drift (%) | stretch | 62.7 | | | | |

Every binding row and every own row but hold_drift is met on the schematic at every corner. hold_drift is out of reach (section Hold drift). The frequency runs from 0.032 MHz (ss_cold, pH 10) to 4.27 MHz (ff_hot, pH 4), and at pH 7 from 0.170 to 1.13 MHz. hold_drift_hot was a row of that run and is no longer one (doc/performance.md), and its figures are kept here. The temperature drift is large because the bias current is proportional to absolute temperature and the sense current follows it.

## Hold drift

The hold-drift row allows 6 pH/min at 37 C, 0.1 pH within 1 s. With 61.5 mV per pH at `sense` and C_S,eff = 527.5 fF, that is a net current of 6 x 527.5 fF x 61.5 mV / 60 s = 3.2 fA into `fg`. The design review (finding 15) bounds the specified device: five 0.5/0.5 um sg13_lv_nmos gates draw 53 to 145 fA at tt and up to 1.2 pA at ff near pH 4 at 37 C, 3 to 440 times the allowance, and matching tt would need about 60 pF on `fg`. The row therefore stays gating and measured, and stands in signoff/pending as out of reach, with three attempts in its out_of_reach list.

| Attempt | Sizes | Drift at 37 C |
|---|---|---|
| 1 | the seed's sense devices, 33.41/0.5 um, C_S 525 fF | 1957 pH/min at tt (hand run of the leakage bench on the netlist of that time) |
| 2 | sense devices of 5.6/0.5 um, a sixth of the gate area, with the rppd bias | 498 pH/min at tt, 171 to 2013 pH/min over the corners (CI run) |
| 3 | attempt 2 with C_S and C_G grown 1.6 times in area, as far as the area row leaves room | 322 pH/min at tt (hand run) |

The bench. The sense gates' current depends on their drains and changes sign (design review, finding 16): at tt, 37 C and pH 4 the three gates draw -348 fA with every foot at 0 V and +773 fA with every foot at `vloc` (fixture of `tests/test_leakage_ring.py`, a hand run on the sizes before the rppd bias). So `benches/leakage_ring.sp` holds `fg` on its set point while the ring runs, and averages the current into `fg` over at least 20 whole ring periods at pH 4 and pH 10. Each gate's share is read at its drain's voltage from a table of the current into `fg` against every foot node held together from 0 V to `vloc`, and the mean over the stages is the figure. The bench also prints ngspice's own mean current through the hold over the same periods and, at pH 4, the current from the slope of a floating `fg`. At tt and pH 4 the three agree within the transient's resolution: -274 fA from the table, -200 fA through the hold and -261 fA from the slope (the same hand run). The transient's own figure moved between -286 and -360 fA over abstol of 1e-12 to 1e-17 A and reltol of 1e-5 on the seed's sizes, and on the hv variant, which has no drain-dependent current, the two transient methods read +17 and +10 fA where the table gives -0.8 fA. The transient methods therefore resolve about 50 fA, enough to check the table's figure on the lv device but not to gate a 3 fA row, which the table can.

## Rival: sg13_hv_nmos sense devices

`signoff/ph_ring_sg13g2_hv_sense.toml` runs the same rows on the block with sg13_hv_nmos sense devices (`make sg13g2-hv`, outside CI, design review, finding 17). Its sizes, `design/sg13g2_hv_sense/sizes.toml`, come from `kabringsizer sg13g2 seed --variant hv_sense`. The variant takes the hv device at L = 0.45 um with its gate capacitance of 1.95 fF/um2 (AC run of a 2/1 device at tt) and no gate current, and an lv reset switch. With hv sense devices `vrst` is 0.3 to 0.55 V, which an hv switch on a 1.08 V gate cannot pass at ss_cold: the variant's first run, with an hv switch, never set `fg` there. The lv switch is held off by the whole of `vrst`. The variant also sizes C_S for a hold leakage of 3.5 fA, the largest current into `fg` of that first run at 37 C. On top of the seed, the sizes take the start-up and level changes of the specified block, and three of their own:

- The reset switch is 2 um long instead of 0.45 um, to keep its leakage down.
- Five replica feed units instead of four, because a run of the seed's sizes put the ring at ss_cold under the benches' 0.1 MHz floor at pH 7.
- rppd in the bias, 42 segments of 24.45 um, for the reason given above.

The two blocks side by side, each row's worst figure over the five corners on the schematic. The specified block's figures come from the CI run, and for the detuned and locked ripple from the CI run at e00e844, the rival's from `make sg13g2-hv` on 2026-12-24 on the tree committed as caf3f4e, whose circuit and sizes are those of 893c699. The area is the seed's estimate from the sizes, 3.84 times the devices and capacitors, as neither block is drawn.

| Row | Limit | sg13_lv_nmos (specified) | sg13_hv_nmos (rival) |
|---|---|---|---|
| sensitivity | 20 % at least | 35.3 % (ff_hot) | 31.5 % (ff_hot) |
| linearity | 0.995 at least | 0.99944 (sf) | 0.9998 (tt, sf) |
| supply_current | 5 uA at most | 2.81 uA (ff_hot) | 2.40 uA (ff_hot) |
| supply_shift | 2 % at most | 1.55 % (ff_hot) | 10.1 % (sf), 3.16 % (ff_hot), missed |
| ripple_shift | 1 % at most | 0.13 % (tt) | 0.15 % (ss_cold) |
| powerup | 0.1 MHz at least | 0.170 MHz (ss_cold, 1.08 V) | 0.139 MHz (ss_cold, 1.08 V) |
| reset_settling | 1 % at most | 0.020 % (ss_cold, 1.08 V) | 0.051 % (ss_cold, 1.2 V) |
| ripple_detuned | 1 % at most | 0.10 % (ss_cold, pH 4) | 0.22 % (ss_cold, pH 4) |
| ripple_locked | 1 % at most | 0.18 % (ff_hot, pH 7) | 0.23 % (ss_cold, pH 4) |
| hold_drift, 37 C | 6 pH/min at most | 171 (ss_cold) to 2013 pH/min (ff_hot); 498 at tt | 3.8 (ss_cold) to 100 pH/min (ff_hot); 28 at tt |
| hold_drift_hot, 85 C | stretch | 166 to 17351 pH/min | 25 to 3644 pH/min |
| mismatch_sigma | 0.10 at most, stretch | 0.085 | 0.079 |
| area estimate | 20000 um2 at most | 14890 um2 | 15182 um2 |

The hv sense devices draw no gate current, so the rival's hold drift is set by the reset switch and junctions alone. It meets the row at ss_cold only, and at tt it is 28 pH/min, 18 times better than the specified block. At ff_hot about 50 fA flows into `fg`, most likely through the lv switch, which `vrst` holds off by only 0.3 V there; this was not traced. The rival misses the supply row at sf and ff_hot for a reason of its own: its lower `vfol` (0.78 V at sf, 1.2 V) leaves the start-up pull-up MSU1 on at 1.32 V, so `xs` sits at 0.35 V and MSU3 injects into the bias (operating point at sf). The specified block keeps `xs` at 81 mV there. A longer MSU1 would mend it, and the study was not taken further. The hv devices cost little sensitivity (31.5 % against 35.3 %) and no current, and their 40.6 um width raises the area estimate by 2 %.

## Ripple

The ripple rows are met on the schematic. The ripple through the reset sets the ripple row's figure at 0.66 % at most, at ss_cold on a rising edge of the ripple, where the bursts after the reset give 0.13 % at most. The detuned periods give 0.12 % and half the ring's period 0.16 % at most (CI run at dc1cf68). The SG13G2 bias has no decoupling during the reset like the SKY130 block's MBQ and CBP, and its figure after extraction waits for the layout. The bench is described in the SKY130 design note (doc/ph_ring.md, Ripple).

Until 32f3890 the locked run took its ripple period from the ring's period over the settling edges, and at ff_hot and pH 10 it gave no figure. The ring there ran 2.3 % faster during the bursts than over the settling edges, because the sense gates' current raises `fg` within the run at 85 C (design review, finding 8), the same drift that set the sense devices' width, and the bench refused a burst more than 1 % off the period intended. Each locked burst now takes half the reference's ring period over its own window, found from the reference's rising edges in the same ngspice run, and the post script checks the ripple against the same figure. At ff_hot the largest deviation is 0.22 %, and pH 10 gives 0.05 % (CI run at e00e844). The bench's 1 % tolerance is unchanged.

## Crossings

The specification's corners put the slow devices with cold and high R and C, and the fast devices with hot and low R and C. `make sg13g2-crossings` runs ph_sweep, powerup and supply on the schematic at four crossings, given as corners of `signoff/ph_ring_sg13g2_crossings.toml`. It ran once outside CI at 893c699's parent, caf3f4e, whose circuit is the same (signoff sim, 2026-12-24).

| Crossing | vdd | ph_sweep: step, R-squared, current, f at pH 7 | powerup | supply |
|---|---|---|---|---|
| ss, -20 C, high R and C | 1.08 V | 39.9 %, 0.99968, 0.94 uA, 0.170 MHz | 0.170 MHz at 1.08 V | 2.11 %, at 0.97 to 1.19 V |
| ff, 85 C, low R and C | 1.08 V | 35.4 %, 0.99964, 2.72 uA, 1.12 MHz | 1.12 MHz at 1.08 V | 1.53 %, at 0.97 to 1.19 V |
| ss, -20 C, low R and C | 1.2 V | 39.4 %, 0.99958, 1.21 uA, 0.255 MHz | 0.252 MHz at 1.08 V | 1.07 % |
| ff, 85 C, high R and C | 1.2 V | 35.9 %, 0.99978, 2.34 uA, 0.818 MHz | 0.811 MHz at 1.08 V | 2.04 %, missed |

At 1.08 V the supply bench moves the supply by 10 % around 1.08 V, down to 0.97 V, below the specification's range, so those two figures are shown but judge no row. The miss at ff, 85 C with high R and C comes from the sense gates' current, as in the first supply runs at ff_hot: at pH 10 the windows at 0.9 and 1.1 times the supply, which the held run takes after the nominal one, read +0.28 % and +2.04 %, where a static shift would be of opposite sign, so `fg` rose by a fraction of a millivolt within the run. With high R and C the ring there runs at 0.19 MHz at pH 10, slower than at ff_hot (0.27 MHz, CI run), so the windows last longer. The miss stays in signoff/pending under `kabringsizer:corners:crossings`. Every other figure meets its row.

## What was not run

- No layout, so no DRC, LVS or extraction, and no row after extraction. The wiring of the SKY130 block (about 110 fF on `fg` and 34 fF on the compared ring nodes) is not on the schematic.
- No faults are entered for SG13G2; they come with its layout.
- The crossings ran only ph_sweep, powerup and supply.
- The rival's configuration takes the ripple bench with one reference a pH since e00e844 and was not run again, so its ripple figures above come from the earlier bench.
