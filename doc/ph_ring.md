# ph_ring on SKY130: design note

The first cut of `design/sky130/sizes.toml` was sized by the hand calculations below and then adjusted with short transient runs, first on the schematic and then on the extracted layout. The supply-rejection work then added the cascoded bias, the ring hold and the shields (section Supply rejection), and a supply ripple during the reset added the bias decoupling of section Circuit. "CI run at dc1cf68" marks the sign-off that `.ci/run` made in a clean clone of dc1cf68 on 2026-12-26 on all eight cores, the first with that decoupling and with t_rst = 50 us, and its figures describe the block as it stands. "Reset probe" and "ripple probe" mark hand runs on the extraction of 2f2f6d2, whose circuit and layout dc1cf68 keeps, on 2026-12-26: the first with `reset` held high for 200 us, or asserted again after 100 us of running, the second with the ripple through the reset as in section Ripple through the reset. Figures marked "operating point" come from an ngspice `.op` of the schematic at 1.8 V with `reset` high (so `fg` = `vrst` and the ring held), on the sizes as committed. Figures marked "extracted run" come from `signoff run signoff/ph_ring_sky130.toml` on 2026-12-24 at 13865cc, with the simulator tolerances of the section below; CI prints the same table on every run. The circuit and layout stayed so until the bias decoupling, and "run at 98d22ef" marks the sign-off that `.ci/run` made in a clean clone of that commit on 2026-12-24, held to two cores, which added the ripple runs from several start phases, the locked ripple and the gating hold-drift row. Its figures for the earlier rows equal those of 13865cc. "CI run at e00e844" marks the sign-off that `.ci/run` made in a clean clone of e00e844 on 2026-12-25 on all eight cores, with the ripple bench's shared reference and the KLU solver. "Attempt run" marks hand runs of the ripple deck at 98d22ef's parent, e0f19f1, on the extractions of the four attempts of section Ripple at twice the ring frequency. "Previous run" marks the sign-off of 2026-12-24 at b9328ea, before the supply-rejection change. "Earlier run" marks the sign-off of 2026-12-23 at the commit that added the comparator, at ngspice's default tolerances, and "probed" marks reruns of that run's decks by hand with inner nodes recorded. "Path probe" marks hand runs of the held part of the supply deck, with `fg`, `vloc`, `vr`, `vrst` and `vbp` recorded, on the extracted netlists of c3ea73d (before the change) and 13865cc (after), 2026-12-24.

## Circuit

- Bias: a beta multiplier in weak inversion (MB1 against four parallel units MB2, K = 4) with four 22.5 um segments of res_xhigh_po_0p35 in series in the source of MB2, and a pfet_01v8 mirror (W/L = 2/4). The MB2 units reach `vbp` through a cascode MBC (nfet_01v8, 4/1), whose gate `vcn` is the gate voltage of a long diode MBN (0.42/8) fed by one more mirror unit MPBN. MPB1 reaches `vbn` through a pfet_01v8_lvt cascode MPB1C (2/1) with its gate on `vbp`. A start-up branch pulls `xs` high through MSU1 while the follower's gate `vfol` is low, and MSU3 then joins `vbp` to `vbn`. That pulls `vbp` down and opens the mirrors, MPBN and, through `vcn`, the cascode. Once `vfol` is up, MSU1 is off and the branch draws no current. With the cascode, the settled `vbp` lies below `vbn` at ss_cold (0.538 V against 0.558 V at 1.62 V), so there MSU3 only holds the two together until `xs` falls, at 12.5 us at 1.62 V (reset probe).
- Reset: three mirror units MPR feed the replica M_P (six sense-device units, diode-connected), whose gate voltage is `vrst`, each through a pfet_01v8_lvt cascode MPRC (2/1) on `vbp`. MR ties `fg` to `vrst` while `reset` is high.
- Bias decoupling: while `reset` is high, MBQ (nfet_01v8, 1/0.15) joins `vbp` to the top plate `vbq` of CBP (cap_mim_m3_1, 30 x 30 um, 1.8 pF), whose bottom plate is on `vdd`. A step on `vdd` then leaves the mirrors' V_SG, the replica current and `vrst` alone, and a release does not freeze a ripple on `fg` (section Ripple through the reset). CBP slows the bias loop, so MBQ opens when `reset` falls and the loop keeps its speed for supply steps, and MBR (nfet_01v8, 1/0.15, gate on `rstb`) then holds `vbq` at `vss`. Each reset therefore starts by pulling `vbp` down to about 0.1 V (reset probe at ss_cold), and the loop recovers within t_rst. MBQ, MBR and CBP sit at the end of the bottom row after MR, and the reset line that reaches MBQ there runs 2.9 fF beside `vrst` (section Paths).
- Ring hold: an inverter MHP and MHN on `vdd` makes `rstb` from `reset`, and MH (pfet_01v8_lvt, 0.42/0.35, in the `vloc` well) holds `r4` at `vloc` while `reset` is high. It fights only the starved pull-down of stage 4, which draws 31 nA at tt (operating point), so the ring stands still with `r1`, `r3` and `r4` high, and `out` stands too.
- Coupling: C_S (15 x 15 um) from `sense` to `fg` and C_G (16.5 x 16.5 um) from `fg` to `vss`, both cap_mim_m3_1 with the top plate on `fg`.
- Local rail: two mirror units feed a stack of an nfet_01v8_lvt diode (a replica of the follower) on an nfet_01v8 diode (W/L = 0.42/16), so `vloc` sits near the lower diode's gate voltage. The follower MF (nfet_01v8_lvt, W/L = 10/2) drives `vloc`, three bias units bleed it, and CL (30 x 30 um) and CF (15 x 15 um) decouple `vloc` and `vfol`.
- Ring: five stages, each a pfet_01v8_lvt pull-up (W/L = 5/1) in the `vloc` well, an nfet_01v8_lvt pull-down (2/0.15), a sense device (nfet_01v8, 10/1) in the foot, and a 2 x 2 um MiM load on the stage output.
- Output: a two-stage comparator on `vdd` compares the last two ring nodes `r4` and `r5`. A pfet_01v8_lvt pair (1/0.5) with a pfet_01v8 tail on `vbp` (1.5/1) and an nfet mirror load (0.5/0.5) drives a common-source nfet (1/0.5) with a pfet_01v8 load on `vbp` (2/1). Two inverters on `vdd` drive `out`. The comparator is drawn as a cell of its own beside the ring, with the ring hold.
- Wiring: the layout script gives `fg` tracks of its own at the far side of each routing channel and the outer column, with `vss` tracks and columns on both sides. In the comparator cell `r4`, `r5` and `vbp` run the same way, away from the full-swing nets `c2`, `c3`, `c4` and `out`.

## Hand calculations

| Quantity | Calculation | Value | Simulated |
|---|---|---|---|
| Bias current | n phi_t ln K / R = 1.3 x 25.9 mV x 1.386 / 664 kOhm | 70 nA | 64.0 nA at tt (42.5 mV on R, operating point), 72.6 nA (48 mV) before the cascode |
| Replica current | 3 x I_ref | 0.19 uA | 0.191 uA at tt (operating point) |
| Sense current, all stages, pH 7 | 5/6 x I_rep | 0.16 uA | 32 nA per replica unit at tt (operating point) |
| Coupling k | C_S / (C_S + C_G + C_par) = 450 / (450 + 545 + 310) fF | 0.34 | 0.342 at tt, `fg` moves 20.4 mV per pH (earlier run, probed); 0.349 at tt from the leakage bench's AC run (previous run) |
| Step per pH | 1 - exp(-2.302 k / n), n = 1.35 | 44 % | 27.2 % (fs) to 36.1 % (ss_cold), least step of each corner (extracted run) |
| Sense inversion level, pH 4, ff_hot | I_S / (I_spec W/L), about 0.25 uA / (0.5 uA x 10) | 0.05 | |
| vloc | lower diode's V_GS at 2 I_ref | 0.75 to 0.85 V | 0.80 V ss, 0.79 V tt, 0.79 V ff (operating point) |
| vfol | vloc + V_GS(MF) | 1.3 to 1.45 V | 1.35 V ss, 1.30 V tt, 1.25 V ff (operating point) |
| Comparator tail | W/L ratio to the bias unit, 3 x I_ref | 0.19 uA | 0.33 uA at tt: at L = 1 um the pfet carries 1.7 times the long unit's current per square (operating point) |
| Comparator second stage | 4 x I_ref | 0.26 uA | 0.37 uA at tt (operating point) |

The step per pH is smaller than the weak-inversion estimate because part of each stage delay is not starved. A node rises only after its input has fallen far enough for the pull-up to overcome the sense current, and that extra input swing grows with the sense current, so the frequency bends over at low pH. The bend is worst at fs, where the pull-up is slow: with 3/1 pull-ups and four replica units an extracted run at fs gave r2 = 0.9926. Six replica units (less sense current) and 5/1 pull-ups (more pull-up current) raised it to 0.9988 in the earlier run, each helping about equally in single-change runs. The pull-up must also stay off at ff_hot: at 85 C the fast pfet_01v8_lvt leaks 160 nA at W/L = 1/0.35 and 1.5 nA per um at L = 1 um (DC run at V_SG = 0, V_SD = 0.4 V), so the 5/1 pull-up leaks about 8 nA against about 13 nA of sense current per stage at pH 10 (`fg` at 0.26 V).

The cascode lowers the voltage on R by 5.5 mV at tt, because MB2's drain no longer sits at `vbp` (0.79 V, operating point). With a DIBL coefficient of 0.0064 for an L = 2 um nfet_01v8 (characterisation at tt), the 0.65 V that the cascode takes off MB2's drain raises its threshold by 4.2 mV. The other 1.3 mV was not traced.

The plan aims at 2 to 8 MHz at pH 7. This cut runs at 0.175 MHz (ss_cold) to 1.2 MHz (ff_hot) after extraction (extracted run), because the wide pull-ups load every node with about 40 fF of gate capacitance and the wiring of `r4` and `r5` to the comparator carries 34 and 35 fF with their shields, against 8 fF on the other ring nodes (extraction of 13865cc). No row of the specification binds the frequency, and a higher one costs sense current.

### Output comparator

A ring stage swings from `vloc` only down to where its input turns on the pull-up, and each node falls for about three stage delays before its input returns. At ff_hot and pH 10 the pull-up sources the sense current with only about 0.1 V of V_SG, so the nodes swing only from 0.8 V down to 0.66 V (earlier run, probed). An inverter with a fixed trip point does not follow that, and a chain of ring-stage copies with their pull-downs held on did not either: each copy slews at the same sense current and stopped toggling at ff_hot and fs at pH 7 to 10 after extraction. Two adjacent ring nodes, however, cross once on every edge whatever their swing, so a comparator of `r4` against `r5` toggles at the ring's frequency at every corner.

- The crossing lies near the ring's trip point, between 0.2 V at ss_cold and 0.7 V at ff_hot. A pfet pair with its tail on `vdd` covers the whole range. The tail node `ct` moves between 0.74 and 1.41 V at ss_cold and ff_hot (earlier run, probed), so the tail keeps at least 0.39 V.
- The tail current slews `c2`, about 18 fF (11 fF of wiring in the extraction of 13865cc, 4 fF of gate and 3 fF of drains), at 0.33 uA / 18 fF = 18 V/us. 1 V then takes 55 ns, against the shortest half period of 140 ns at ff_hot and pH 4 (3.57 MHz, extracted run).
- The second stage charges about 16 fF on `c3` (11 fF of wiring in the extraction of 13865cc) with 0.37 uA, which gives 1.8 V in 78 ns. In the earlier run at ff_hot and pH 4 `c3` swings the full 0 to 1.8 V (probed). The first try, with bias-unit mirrors of L = 4 um in parallel, had 18 fF of wiring on `c3`, and `c3` swung only to 1.06 V there.
- The pair's offset, about 7 mV for 1/0.5 lvt devices, is small against the 0.12 V by which `r4` and `r5` differ at ff_hot and pH 10.
- `c3` swings the full supply once a period, so its charge on a ring node follows `vdd`. Before the shields, 1.93 fF of wiring ran between `c3` and `r5`, and between `vss` shields it is 0.04 fF. All full-swing nets together (`c2`, `c3`, `c4` and `out`) keep 0.31 fF on `r4` and 0.12 fF on `r5`. The comparator's `vbp` column is shielded too, because a first layout with shielded ring inputs alone (9e6f35e) had put it beside `c3` with 2.76 fF, and it keeps 0.17 fF (extractions of c3ea73d, 9e6f35e and 13865cc).

## Headroom at the slow, cold corner

- The pfet mirror that feeds `vfol` sees 1.62 V - 1.35 V = 0.27 V at the low supply, above 4 phi_t + 50 mV = 137 mV at -20 C.
- The cascodes take headroom from the mirrors only. MPB1 and MPR keep 0.44 V at ss_cold (1.8 V - `vp1`, operating point), which is their own V_SG less that of the lvt cascode and does not follow the supply. MB2 keeps `vq` - `vr` = 127 mV - 36 mV = 91 mV at ss_cold, 4.2 phi_t at -20 C, which costs 1.5 % of its saturated current in weak inversion. At ff_hot it keeps 158 mV - 51 mV = 107 mV, only 3.5 phi_t at 85 C, which costs 3 % (operating point). Both losses are fixed, because `vcn` does not follow the supply. MBC keeps `vbp` - `vq` = 0.41 V at 1.62 V (hand run of the extracted deck of 13865cc with `reset` high).
- `vloc` is 0.80 V at 1.8 V, above the 0.72 V floor. At 1.62 V with `reset` low it is 0.797 V at ss_cold and pH 7 (path probe). The powerup and supply benches run the block at 1.62 V at every corner.

## Reset time

While `fg` is below `vrst`, the replica diode is off and only I_rep charges C_fg = C_S + C_G + C_par, about 1.35 pF. At ss_cold I_ref is 46 nA (35.5 mV on the high-resistance corner of R), so I_rep is 0.138 uA and `vrst` is 0.461 V (operating point).

| Part | Calculation | Time |
|---|---|---|
| From 0.3 V of trapped charge below 0 V | 1.35 pF x (0.46 + 0.3) V / 0.138 uA | 7.4 us |
| Five time constants | 5 n C_fg phi_t / I_rep = 5 x 1.35 x 1.35 pF x 21.8 mV / 0.138 uA | 1.4 us |
| Follower stack at 1.62 V | `vfol` within 2 mV of its final value | 31 us |
| Bias loop with CBP at 1.62 V | `vrst` 0.078 mV short of its final value at 40 us, 0.013 mV at 50 us | 50 us |
| t_rst | the longest | 50 us |

The charge and the start-up run at once, so the longest part sets t_rst. CBP holds `vbp` at `vdd` while the supply ramps, so the start-up must discharge it before the mirrors conduct, and at ss_cold and 1.62 V the start-up branch lets go at 12.5 us. The loop then settles with a time constant of 5.5 us, because CBP adds 1.8 pF to the 0.35 pF that `vbp` carries without it (AC run at 50 MHz on the extraction of 13865cc): `vrst` is 2.69, 0.48, 0.078 and 0.013 mV short of its final 461.16 mV at 20, 30, 40 and 50 us. At 1.8 V it starts sooner and is 0.029 mV high at 40 us and 0.005 mV at 50 us (reset probe). At 50 us the error is worth 0.03 % of f. The first cut used t_rst = 10 us, which the reset bench showed to be too short at 1.62 V (section Reset settling).

Each reset pulls `vbp` down through MBQ (section Circuit), so the bias loop starts again, and the README therefore asks for the whole t_rst at every reset, not only at power-up. The reading is relative to the level that the reset leaves on `fg`, which follows the electrode's pH during the reset. After a reset at pH 4, pH 9 and 10 starve the ring as pH 12 and 13 would after a reset at pH 7, so the README asks for a reset at pH 7, as every bench makes it. The README's cases of a reset at pH 4 and of a brown-out come from runs on the extraction of 500e38d with the electrode at alpha = 1 behind 10 kOhm, made for the review of the reset conditions on 2026-12-26 and not repeated since.

## Power-up

A beta multiplier also rests at zero current, so every bench starts with all nodes at 0 V and ramps the supply from 0 V, and the bias must start by itself. In ph_sweep the ramp takes 1 us. The powerup bench ramps `vdd` in 100 us, at 1.62 V and 1.8 V, which leaves the zero-current state time to settle if the start-up is too weak. `reset` follows the supply up and stays high for t_rst after the ramp. The bench then measures the pH 7 frequency over six cycles at 0.17 MHz, less the first quarter. The project's own row asks for at least 0.1 MHz, and a dead bias gives 0. The floor was half the slowest corner's pH 7 frequency in the first cut, and the cascoded bias runs that corner at 0.175 MHz. The cascode MBC conducts only once `vcn` is up, and `vcn` comes from `vbp` through MPBN, so the start-up opens both when it pulls `vbp` down.

| Corner | 1.62 V | 1.8 V |
|---|---|---|
| tt | 0.448 | 0.446 |
| ss_cold | 0.175 | 0.175 |
| ff_hot | 1.21 | 1.20 |
| sf | 0.280 | 0.279 |
| fs | 0.814 | 0.811 |

Frequencies in MHz (CI run at dc1cf68). With the injector MSU3 deleted from the extracted decks, hand runs of the earlier run at tt (1.8 V), ss_cold (1.62 V) and ff_hot (1.62 V) gave 0 MHz, and the fault startup_removed, which plants the same defect in the template, is caught at every corner and supply (0 MHz, extracted run). A first try that took the cascode's gate from `vx` in the `vfol` stack started at ss_cold only as slowly as `vfol` rose, and its runs reset at 1.62 V gave 0 Hz at ss_cold (supply bench on the schematic, 2026-12-24).

## Simulator tolerance

`fg` is a floating node, and at ngspice's default relative tolerance of 1e-3 charge leaks off it numerically. The configuration therefore sets `reltol=1e-4 trtol=1` for every bench in its [spice] options. trtol = 1 tightens the estimate of the local truncation error, which let us drop the 4 ns step limit of the earlier decks to 50 ns and still gain accuracy. The choice was made by rerunning the tt ph_sweep deck of the previous run by hand, with only the options line changed, and comparing every printed figure with a run ten times tighter:

| Options | step_min_pct | r2 | idd_ph7_ua | f_ph4_mhz | f_ph7_mhz | f_ph10_mhz | Run time |
|---|---|---|---|---|---|---|---|
| reltol=1e-5 trtol=1 | 31.85 | 0.998642 | 1.6729 | 1.7983 | 0.55130 | 0.14363 | 48 s |
| reltol=1e-4 trtol=1 (chosen) | 31.84 | 0.998666 | 1.6760 | 1.8017 | 0.55162 | 0.14368 | 38 s |
| reltol=1e-3 trtol=1 | 32.25 | 0.998844 | 1.6928 | 1.8213 | 0.55312 | 0.14397 | 28 s |
| defaults (reltol=1e-3, trtol=7) | 28.90 | 0.998101 | 1.5148 | 1.8576 | 0.56273 | 0.14482 | 14 s |

At the chosen options every frequency and the supply current lie within 0.2 % of the tighter run and R-squared within 0.00003, against the bounds of 1 % of f and 0.0005 of R-squared. The defaults move f at pH 4 by 3.3 % and the smallest step by 3.0 points. The four runs shared one core, so only the ratio of their run times means anything. The supply current was first taken over a window that cut ring periods at both ends, and that figure moved by 1.0 % between the two tightest runs, so it is now taken over whole ring periods.

A second convergence run, for the CI time on two cores, ran ph_sweep and supply at every corner on the extraction of 32f3890, with copies of the configuration that differ only in the options (signoff sim, 2026-12-25). The worst change of each figure over the corners is taken against reltol = 1e-5 and trtol = 1:

| Options | f | step_min_pct | Supply shift | r2 | idd_ph7_ua | Run time of both benches |
|---|---|---|---|---|---|---|
| reltol=1e-4 trtol=1 (chosen) | 0.30 % | 0.06 points | 0.10 points | 0.00002 | 0.23 % | 1418 s |
| reltol=1e-4 trtol=3 | 0.67 % | 0.19 points | 0.13 points | 0.00008 | 0.43 % | 1291 s |
| reltol=1e-4 trtol=7 | 0.81 % | 0.36 points | 0.24 points | 0.00013 | 2.35 % | 1161 s |
| reltol=1e-4 trtol=1 klu | 0.28 % | 0.05 points | 0.10 points | 0.00002 | 0.23 % | |

The first four settings ran side by side on six cores, so only the ratio of their run times means anything. trtol = 7 would save about a fifth of the time, but it moves the supply shift by 0.24 points and f by 0.8 %, so trtol stays at 1. The KLU solver gives the figures of the chosen options within 0.07 points, and on one core it ran the ripple deck's pH 4 reference and 1 us run at tt in 60.6 s against 82.8 s with ngspice's default solver, with 87927 against 87904 time points (hand runs of a draft of the deck on the extraction of 32f3890, 2026-12-25). The configuration therefore sets `klu` as well. On the SG13G2 schematic KLU ran slower (doc/ph_ring_sg13g2.md, Simulator tolerance).

## Benches

Every bench starts with each node at 0 V, ramps `vdd` from 0 V in 1 us and holds `reset` high until t_rst = 50 us at pH 7, so `fg` starts at 0 V and the real reset sets it. The powerup bench counts t_rst from the end of its 100 us ramp, and the runs of the ripple through the reset from the end of a 10 us ramp. The leakage bench alone works on operating points and holds `fg` instead.

A window lasts a set number of rising edges of `out`, not a set time. Each deck pauses on the edges of `out` (`stop when` and `resume`) and changes its sources during a pause (`alter`), so every corner costs about the same few cycles. A bench-only source `win` carries the number of the window from its first settling edge on, and the post script measures over the edges after the settling ones. A window that has not given its edges by the time a ring at 0.1 MHz at pH 7 (the powerup row's floor, scaled by 1.7 per pH) would have is taken as a stopped ring and gives 0 Hz. A sweep or run that ends on such a window counts every later window as 0 Hz, and a record that ends while the ring still runs is refused.

| Bench | Stimulus | Prints |
|---|---|---|
| ph_sweep | pH 4 to 10 in unit steps of nine edges each | step_min_pct, r2, idd_ph7_ua, f_ph7_mhz, fft_error_pct |
| powerup | 100 us supply ramp at 1.62 V and 1.8 V, pH 7 | f_ph7_mhz |
| supply | pH 4, 7 and 10 at 0.9, 1.0 and 1.1 times nominal, two ways | shift_pct |
| ripple | bursts of 32 periods of a 50 mV square on `vdd` from set start phases, pH 4, 7 and 10; the 1 MHz square through the reset, released at four phases, pH 7 | shift_pct, detuned_shift_pct, locked_shift_pct, reset_shift_pct |
| mismatch | pH 7, one sample a run | f_mhz |
| temperature | pH 7 at -20, 27 and 85 C | drift_pct |
| reset | pH 7 after the reset from trapped charge | f_error_pct |
| leakage | operating points with reset low, pH 4 and 10, at 37 C and 85 C | drift_ph_per_min |

The supply and ripple benches hold the electrode's reference at half the nominal supply while `vdd` moves, because the patch's reference electrode is not biased from the chip's supply. The run times are in doc/performance.md.

## Supply current

At tt and pH 7 (operating point): bias 0.19 uA in its three branches, replica 0.19 uA, `vfol` stack 0.13 uA, bleed 0.20 uA and comparator 0.70 uA. The held ring draws 0.03 uA there. Running, the ring draws about the sense current, 5/6 x 0.19 uA = 0.16 uA, and the output with its 50 fF load adds C V f = 50 fF x 1.8 V x 0.45 MHz = 0.04 uA. The sum, 1.61 uA, matches the extracted run's 1.58 uA at tt within 2 %. The extracted run gives 1.01 uA at ss_cold to 3.01 uA at ff_hot against the 5 uA row. The bias currents are proportional to absolute temperature and rise at ff_hot.

## Supply rejection

The supply bench moves `vdd` in two ways and reports the larger shift against nominal supply:

- Reset at each supply. The whole run, ramp and reset included, is repeated at 1.62, 1.8 and 1.98 V.
- Reset at nominal supply, then `vdd` moved by 5 us ramps with `reset` low, as in use. Each supply is held for three settling edges and seven measured edges at each pH.

| Corner | Reset at each supply, before | after | Reset at 1.8 V, then moved, before | after |
|---|---|---|---|---|
| tt | 2.45 % | 0.32 % | 2.14 % | 0.58 % |
| ss_cold | 4.84 % | 0.29 % | 2.31 % | 0.66 % |
| ff_hot | 2.38 % | 0.24 % | 2.20 % | 0.37 % |
| sf | 5.19 % | 0.40 % | 1.78 % | 0.47 % |
| fs | 2.97 % | 0.34 % | 2.76 % | 1.23 % |

Largest shift over pH 4, 7 and 10, before in the previous run and after in the extracted run. The row asks for at most 2 % and is met at every corner. The worst case is now fs, pH 4, at 1.98 V with `reset` low. As a second measurement at one point, the path probe at fs counts its own edges on the same stimulus and gives +1.23 % there, against the bench's 1.228 %. Before the change a hand deck gave 2.14 % at tt against the bench's 2.14 %, and a review of the earlier layout 2.73 % at fs, pH 10, 1.62 V against our 2.76 %.

The moved-supply figure includes the recovery of `vloc` after each ramp, because each supply is held for only three settling edges. The bench stays that strict. With longer settling in hand copies of the deck, where only the held part changed, on the extraction made at 7537312 with the circuit and layout of 13865cc, the largest moved-supply shift over every corner is 0.71 % (ss_cold, ten settling edges) and 0.68 % (ss_cold, 5 us and five edges). At fs, pH 4 and 1.98 V, where the bench gives 1.23 %, the figure is 2.62, 1.23, 0.76, 0.60 and 0.59 % with 0, 3, 6 and 10 settling edges and with 5 us and five edges. The bench reaches 1.98 V from 1.62 V, a 20 % step, and `vloc` rises by 13.8 mV at the end of that ramp (fs, pH 4).

After a 10 % step from 1.8 to 1.98 V at fs and pH 4, `vloc` is 9.0 mV high at the end of the 5 us ramp. Its mean over each ring period comes within 1 mV of the settled value 3.0 us after the ramp and within 0.2 mV after 4.7 us, and the ring's period stays within 0.1 % of a line fitted to its slow drift from 3.4 us on. Against the hold's final value it takes 11.3 us, because the ring drifts by about 0.017 % of f per 10 us through the hold. That drift follows `fg` and was not traced. The step down from 1.98 to 1.8 V takes 3.1 us and 4.3 us to the same bands. A reading is therefore good about 5 us after a supply change (hand run with 80 us holds at each supply on the same extraction). `vloc` carries 8 mV peak to peak of the ring's own ripple, so the bands apply to its mean over a ring period.

### Paths

The review of the first layout found four paths, and three of them now have a change at their cause. Each share below is measured at fs and pH 10, where the moved method was worst before, for a step of 10 % of `vdd` down and up (path probe unless said otherwise).

| Path | Before | After | Change |
|---|---|---|---|
| Comparator output `c3` onto ring node `r5` | 1.93 fF of wiring, and deleting it took the shift from -2.73/+2.67 % to -1.03/+1.00 % (review of the first layout) | 0.04 fF, and deleting it takes the shift from -0.45/+0.35 % to -0.41/+0.32 % | `r4`, `r5` and `vbp` between `vss` shields in the comparator cell |
| Wiring onto `fg` | `fg` moves -0.55/+0.50 mV, worth -1.0/+0.9 % of f. 2.44 fF to `vbp` and 0.44 fF to `vdd`, which follow the supply, 14.4 fF to `vloc` | `fg` moves -0.16/+0.11 mV, worth -0.3/+0.2 %. 0.37 fF to `vbp` and 0.44 fF to `vdd`, 0.46 fF to `vloc` | `fg` in tracks and a column of its own between `vss` shields |
| Bias current | `vr` moves -2.4/+2.3 % and `vrst` -1.03/+0.91 mV, worth about -1.9/+1.7 % of f with a reset at each supply | `vr` moves -0.05/+0.08 % and `vrst` by 0.03 mV at most, under 0.1 % of f | cascodes on the MB2 drains, on MPB1 and on the replica feed |
| `vloc` | -5.3/+4.8 mV | -2.4/+1.9 mV | none of its own, but the bias current that feeds and bleeds it no longer moves |

1 mV on `fg` is worth 1.84 % of f before and 1.96 % after, the slope of ln f against the mean of `fg` from pH 7 to pH 10 in the same runs. The capacitances come from the extractions of c3ea73d and 13865cc. The 0.81 fF to `vbp` and `vdd` alone move `fg` by 0.81 fF x 0.18 V / 1.35 pF = 0.11 mV, which matches the rise of 0.11 mV. After the change, the -0.16 mV on `fg` accounts for -0.3 % of the -0.45 % and the comparator path for 0.04 %. `vloc` at pH 10 is worth little (below), and the last 0.1 % was not traced.

At fs and tt the moved method now gives its largest shift at pH 4, where the ring draws the most current from `vloc`. At fs, pH 4 and 1.98 V, `vloc` rises by 6.7 mV and `fg` by 0.22 mV. A 50 nA load on `vloc` in a path probe at fs moved `vloc` by -2.5 mV and f by -0.39 % at pH 4, about 0.15 % per mV. At pH 10 it moved `vloc` by -6.4 mV and f by -0.16 %, most of which came from the 0.08 mV that `fg` followed through its wiring. At pH 4 `vloc` therefore gives about 1.0 % and `fg` about 0.4 % (1.75 % per mV there), together about 1.4 % against the 1.23 % measured.

The rise of `vloc` at pH 4 follows `vfol`, which rises by 6.1 mV there while the bias current rises by 0.64 %, against under 1 mV and 0.1 % at pH 7 and 10. It persists with every wiring capacitance of `vfol` deleted from the extracted deck (path probe at fs), so it comes through the devices, and it was not traced further. `vloc` is the path to work on if the margin has to grow. The `vfol` feed is not cascoded, because it has only 0.27 V at ss_cold and 1.62 V.

With a reset at each supply, the ring used to run while `reset` was high and rippled `fg` by about 2 mV, so each release caught a different level (section Reset settling). The ring hold removes that, and at pH 7, where the benches reset, the cascoded bias keeps `vrst` within 0.05 mV over the supply range (path probes). The reset line now runs 2.9 fF beside `vrst` to MBQ, and its fall at each release puts a kick on `fg` that grows with the supply: `fg` ends 0.40 mV lower after a reset at 1.98 V than at 1.8 V at sf, against 0.21 mV before MBQ was added (reset probe and the same deck on the extraction of 13865cc). This method therefore gives the larger figure at tt, ff_hot and sf, 0.53 to 0.88 %, and the moved supply at ss_cold and fs, 0.70 and 1.24 % (CI run at dc1cf68). A trial layout with MBQ and CBP beside MBC kept the reset line away from `vrst`, but the router then routed the bias block anew and put 4.7 fF from `vdd` onto `r4`, and the supply row failed at fs with 4.1 % (sign-off of that layout, not committed).

## Ripple

The ring runs at 0.04 to 0.41 MHz at pH 10, so a 32 us burst can hold fewer than three of its periods and the zero-crossing frequency cannot be taken within it. The ripple bench therefore compares rippled runs with a reference run without ripple, each from the same reset, and every run is alike up to its first burst. A rippled run holds several bursts. Each starts a set share of the ring's period after a rising edge of `out`, and the period is measured over four periods after six settling edges. After each burst both rings run at the same frequency again, so the lead of the rippled run's edges over the reference's, counted in cycles three edges after the burst, grows by the cycles that the burst added. The shift of the mean frequency is that number over the reference's cycles in the burst. The square is built from two pulse sources set during the pauses, so `vdd` is centred on nominal during a burst and nominal outside it.

One ngspice run at each corner takes pH 4, 7 and 10 in turn. At each pH the reference runs first, through the bursts and edges of the longest rippled run with at least four ring periods to spare, and keeps its rising edges. Four rippled runs follow and are compared with it:

| Rippled run | Ripple period | Bursts | Start phases after a rising edge | Row |
|---|---|---|---|---|
| plain | 1 us | 2 | 0 and half a ring period | ripple_shift |
| detuned | 0.95 us | 2 | 0 and half a ring period | ripple_detuned |
| detuned | 1.05 us | 2 | 0 and half a ring period | ripple_detuned |
| locked | half the reference's ring period over the burst | 4 | 0, 1/8, 1/4 and 3/8 of a ring period | ripple_locked |

A locked ripple repeats every half ring period, so starts a quarter of a ring period apart would give only two phases of the ripple against the ring. The four starts an eighth of a ring period apart cover one ripple period in quarters. Each locked burst takes its period from the reference's rising edges within its own window, because the ring drifts within a run: on SG13G2 at 85 C it runs 2.3 % faster during the bursts than over the settling edges (doc/ph_ring_sg13g2.md, Ripple). The post script times each burst's ripple from the crossings of `v(vdd)` and refuses a run whose period is more than 1 % off the one intended (1 us, 0.95 us, 1.05 us, or half the reference's mean period between its first and last rising edge within the burst). This check catches a fault of the bench, and the largest deviation was 0.081 % (ff_hot, CI run at dc1cf68).

Until 32f3890 each row had runs of its own, with a reference in each: the plain run for the three pH values, and one detuned and one locked run for each pH. A locked burst then took its period from the ring's period before the first burst. Sharing the reference saves two references and two resets at each pH, and the whole bench takes about a fifth less time (doc/performance.md). The rippled runs hold the same bursts as before, and with the new reference and the solver of section Simulator tolerance the row figures moved by 0.04 points at most on both kits.

- At 1 us the largest shift of a burst is 0.097 %, and at 0.95 us and 1.05 us 0.30 % (tt) (CI run at dc1cf68). Both rows are met at every corner.
- As a second method at one point, the zero-crossing frequency of `out` inside each burst against the reference over the same span gives -0.067, +0.689, +0.026 and -0.639 % for the four locked bursts at ff_hot and pH 10 on attempt 3's extraction, where the phase method gives -0.077, +0.703, +0.024 and -0.655 % (attempt run).

### Ripple through the reset

The logic on the shared rail runs on while `reset` is high, and a release leaves on `fg` whatever level `vrst` has at that instant, so the ripple bench also runs the ripple through the reset. Each of five runs at pH 7 ramps `vdd` in 10 us with the 1 MHz square from the start of the ramp, drives `reset` from the rippled supply as a logic gate on the same rail would, and releases it t_rst after the ramp. The reference runs without ripple, and the four rippled runs are released 0, 250, 500 and 750 ns after a rising edge of the ripple, on both edges and in the middle of both halves. Each run marks one window of 32 ripple periods from its second rising edge after the release, and the frequency over the whole ring periods in it is compared with the reference's. The largest shift joins the ripple row's figure, and the post script prints it as reset_shift_pct with the signed shift of each release. It refuses a run whose ripple before the release is more than 1 % off 1 us, whose release lies more than 20 ns off its delay after the last rising crossing of nominal `vdd`, or whose reference swings more than 5 mV in its window.

| Corner | 0 ns | 250 ns | 500 ns | 750 ns |
|---|---|---|---|---|
| tt | -0.45 | +0.42 | +0.54 | -0.33 |
| ss_cold | -0.49 | +0.49 | +0.70 | -0.32 |
| ff_hot | -0.36 | +0.38 | +0.44 | -0.32 |
| sf | -0.48 | +0.44 | +0.53 | -0.36 |
| fs | -0.49 | +0.43 | +0.57 | -0.36 |

Shift in % by release delay (CI run at dc1cf68). The row's 1 % is met at every corner and phase, with 0.70 % at ss_cold the largest.

What is left comes through `vbp`. With CBP, `vbp` still lags a 25 mV step of `vdd` by 0.6 to 0.8 mV at the end of each half period, because its 30 fF of wiring to `vss` divides against CBP's 1.8 pF, and `vrst` moves by 0.26 to 0.44 mV (ripple probe at tt, ss_cold and ff_hot). At about 2 % of f per mV on `fg` (section Paths) that accounts for the 0.3 to 0.7 % of the table. Without the decoupling the same lag was 2.3 to 2.5 mV and moved `vrst` by 1.1 mV at ss_cold (ripple probe on the extraction of 13865cc), and a release on a rising edge shifted the reading by 2.75 % there (signoff sim of the ripple bench at 241291a).

As a second method, the ripple probe drives `reset` from a sky130_fd_sc_hd__inv_2 on the rippled supply, puts 10 kOhm of solution in front of the electrode and takes the frequency over 32 ring periods after four settling edges. It gives -0.40, +0.49, +0.55 and -0.35 % at tt and -0.44, +0.57, +0.64 and -0.34 % at ss_cold for the four releases, within 0.1 points of the bench.

### Ripple at twice the ring frequency

A ripple at twice the ring's frequency pulls the ring, and the sign of the pull follows the phase at which the ripple starts. ripple_locked finds 0.998 % at ff_hot and pH 10 against the row's 1 %, with the four phases at -1.00, +0.94, +0.29 and -0.41 %, and 0.943 % at fs and pH 10. Every other corner and pH gives 0.61 % or less (CI run at dc1cf68). The row is met, 0.002 points inside its limit at ff_hot. On the layout before the bias decoupling, the CI run at e00e844 gave 1.084 % at ff_hot and 1.009 % at fs, and with the ripple period taken from the ring's period before the bursts the run at 98d22ef gave 1.078 % and 0.999 %. MBQ is open after the reset, so CBP does not decouple `vbp` during these bursts, and the change of 0.09 points was not traced.

The ripple reaches the ring through `vbp`. The extraction of 13865cc gives `vbp` 30 fF of wiring to `vss`, mostly its shields in the comparator cell, against 15 fF to `vdd`, so `vbp` follows only 46 of the 50 mV. The pfet feed of `vfol` then sees about 4 mV of V_SG ripple, and CF integrates the feed's current ripple to a triangle of 8.3 mV peak to peak on `vfol`, which puts 3.8 mV on `vloc` (ff_hot, pH 10, rippled run less reference folded over the ripple period, hand run on the extraction made at 7537312). A bench-only 100 pF on `vloc` took the shift from 1.08 to 0.65 %, so `vloc` carries only part of it. With an ideal 3 pF from `vbp` to `vdd` the shift fell to 0.72 % (ff_hot) and 0.67 % (fs). On top of that, the comparator pair's bulk on a quiet supply took it to 0.53 %, which puts about 0.2 % on the gate-to-well capacitance of MC1 and MC2 in their `vdd` well.

Four attempts were drawn, extracted and run:

| Attempt | Change | ripple_locked | Other rows | Kept |
|---|---|---|---|---|
| 1 | two 30 x 30 um MiMs (3.6 pF) from `vbp` to `vdd` | 0.70 % (ff_hot, pH 10) | the beta multiplier's loop settles `vbp` 4.6 mV short of its final value when `reset` falls, so `vrst` is 2.7 mV high at fs and the ring drifts by 0.9 % after the pH step (hand run) | no |
| 2 | the feeds of `vfol` and the replica and the comparator's tail and load on a node `vbpf`, fed from `vbp` through 664 kOhm of res_xhigh_po and decoupled to `vdd` by 3.6 pF | 0.76 % where it could be measured | `vbpf` discharges into `vbp` after the supply ramp and holds the bias back for tens of microseconds, and the ring drifts by up to 2 % after the pH step | no |
| 3 | `vbpf` as a pfet diode of its own, fed from `vbn` through a cascode on `vcn`, with three bias units, 3.6 pF to `vdd` and a start-up device MSU4 that drains it | 0.79 % (fs, pH 10) | sign-off: supply_shift 3.21 % (ss_cold, reset at 1.62 V, the feeds turn on late) and 2.20 % (fs, moved), reset_settling 3.14 % at 1.62 V | no |
| 4 | attempt 3 with 1.8 pF and a wider MSU4 (2/0.5) | 1.47 % (ff_hot, pH 10) | supply_shift 1.85 %, reset_settling 0.57 % | no |

The decoupling of the quiet node trades the locked ripple against the moved supply: the fs figure with `reset` low goes from 1.23 % with none to 1.85 % with 1.8 pF and 2.20 % with 3.6 pF. The quiet diode also sits 6 to 7 mV above `vbp`, because MBF works at the cascode's drain voltage and MB1 at its own gate voltage, so the quiet mirrors carry about 17 % less current. None of the four was kept. Two paths remain to be tried: shields of `vbp` tied to `vdd` instead of `vss`, which would raise its tracking without adding capacitance to the loop, and the comparator pair in a well of its own on `ct`.

## Reset settling

The reset bench starts `fg` at 0 V and at +0.3 V and -0.3 V of trapped charge (an initial condition under uic), resets until t_rst = 50 us and measures six periods of `out` at pH 7 after three settling cycles. Each start is compared with a settled start, held in reset for 80 us. The settled start is released at eight points spread over one ring period, and the reference is their mean, because a ring that runs while `reset` is high ripples `fg`. Our own row reset_settling asks for at most 1 %, which is about 0.03 pH at the flattest step of 27 % per pH and half of the supply row's 2 %.

| Run | vdd | fg at 0 V | +0.3 V | -0.3 V | Settled mean | Spread of the 8 | f_error_pct |
|---|---|---|---|---|---|---|---|
| previous, t_rst = 10 us | 1.62 V | 0.2216 | 0.2216 | 0.2214 | 0.2093 | 6.6 % | 5.91 |
| previous, t_rst = 10 us | 1.8 V | 0.2142 | 0.2142 | 0.2142 | 0.2162 | 5.3 % | 0.93 |
| extracted, t_rst = 20 us | 1.62 V | 0.17541 | 0.17541 | 0.17539 | 0.17541 | 0.016 % | 0.010 |
| extracted, t_rst = 20 us | 1.8 V | 0.17511 | 0.17513 | 0.17510 | 0.17512 | 0.033 % | 0.012 |
| CI run at dc1cf68, t_rst = 50 us | 1.62 V | 0.17535 | 0.17531 | 0.17537 | 0.17539 | 0.031 % | 0.046 |
| CI run at dc1cf68, t_rst = 50 us | 1.8 V | 0.17470 | 0.17468 | 0.17470 | 0.17466 | 0.013 % | 0.027 |

Frequencies in MHz at ss_cold. The extracted run is of the block before the bias decoupling, whose loop settles within 16 us. Two faults met here, and each needed its own change:

- With `reset` high the running ring rippled `fg` by about 2 mV peak to peak through the switch, and the level caught when `reset` fell moved f by up to 6.6 % peak to peak. With the ring held, the eight releases agree within 0.033 %.
- At 1.62 V the follower stack had not settled when `reset` fell after 10 us (`vfol` 1.14 V and `vloc` 0.59 V against 1.37 V and 0.81 V settled, hand run of the previous run's ss_cold deck). With the old wiring, `fg` followed `vloc` through 14.4 fF. With the shields that path is 0.46 fF, but the rising `vfol` then still held `vrst` 0.5 mV high at 10 us, and a t_rst of 20 us covered it. Hand runs of the previous deck at 1.62 V with t_rst = 15 us and 20 us gave 3.6 % and 4.2 %, because each release still landed anywhere in the ripple. The hold and the longer reset were needed together.

As a second method, the powerup bench, which ramps the supply over 100 us before its reset, gives 0.17511 MHz at 1.62 V and 0.17483 MHz at 1.8 V in the extracted run, 0.2 % below the settled means, and 0.17518 and 0.17450 MHz in the CI run at dc1cf68, 0.1 % below them. A reset asserted again after 100 us of running, with `vbq` at `vss`, gives f within 0.04 % of the first release at every corner and at 1.62 V and 1.8 V (reset probe). Its window starts at the release and drops only the first quarter, while the reset bench lets three cycles pass first, so the two agree on the level after the reset but not to the reset bench's 0.02 %.

## Hold drift

While `reset` is low, `fg` drifts by I_L / C_fg, and a pH step moves it by k S, so the reading drifts by I_L / (C_S,eff S) pH per second, where C_S,eff S is the charge per pH that `sense` couples onto `fg`. The leakage bench holds `fg` through 1 GOhm from a bench-only source at the voltage that a reset at pH 7 and a step to pH 4 or pH 10 would leave on it. It reads I_L as the current through that source, C_S,eff from the AC current into the hold at 10 kHz, and S from the electrode at pH 4 and pH 10. gmin is set to 1e-24 S in this bench, because the default 1e-12 S across MR's junction alone would draw 0.4 pA from `fg`.

I_L is -2.15 to -2.16 fA at 37 C and -285 fA at 85 C at every corner (extracted run). It is the reverse current of MR's diffusion on `fg`, while MR's channel, held off by V_GS = -`vrst`, carries about 2 aA. The reading therefore drifts towards higher pH, by 3.9 pH/min (ss_cold) to 4.9 pH/min (ff_hot) at 37 C and 445 to 566 pH/min at 85 C. C_S,eff is 425 fF at ff_hot and 540 fF at ss_cold, including 21 fF of wiring between `fg` and `sense` (extraction of 13865cc). A reading therefore holds within 0.1 pH for 1.2 s at 37 C and for 11 ms at 85 C at ff_hot.

Our own row hold_drift gates the figure at 37 C with a maximum of 6 pH/min, which holds a reading within 0.1 pH for 1 s, and finds 3.89 to 4.95 pH/min (ff_hot) (run at 98d22ef). The 85 C figure is the stretch row hold_drift_hot. The hold is limited by the reverse current of MR's diffusion on `fg`, and the drift scales as I_L / C_S,eff. A ten times longer hold needs ten times less junction current, for example from a switch whose well or body is driven to the potential of `fg` by a buffer while it is off, so that its junction sees no voltage. A larger C_S lengthens the hold in proportion but raises k with it, and a larger C_G does not help, because it lowers k and with it the charge per pH.

As a hand check at tt, 37 C and pH 10, MR's currents in a hand operating point of the extracted deck sum to -2.152 fA. With C_S = 2.00 fF/um2 x 225 um2 + 0.19 fF/um x 60 um = 461.4 fF and S = 2.302 kT/q = 61.5 mV, this gives +4.55 pH/min, against the bench's +4.37 pH/min; the 4 % is the wiring capacitance. The kit's junction parameters give 2.22 fA at 37 C and 293 fA at 85 C, within 3 % of the bench. On the schematic the bench gives 21 pH/min, because the template gives MR no junction area or perimeter and the model then uses a fixed 1e-14 A. The schematic is not used for sign-off.

## Mismatch and temperature

The mismatch bench runs pH 7 once a sample. Over the 30 fixed-seed samples at tt, f is 0.385 to 0.514 MHz with a mean of 0.450 MHz and a sigma of 0.0341 MHz, so sigma/mean is 7.6 % against the stretch row's 10 % (extracted run, 5.7 % in the previous run). The mean lies 0.5 % above the nominal ph_sweep run's 0.448 MHz. The cascode lowered the voltage on R from 48 to 42.5 mV, so a threshold difference between MB1 and MB2 moves the bias current by about an eighth more. This was not separated from the other causes by a run.

The temperature bench runs pH 7 at -20, 27 and 85 C at tt. f is 0.269, 0.448 and 0.772 MHz, so the drift against 27 C is 72 % (extracted run, 65 % in the previous run), a stretch row with no limit. The 27 C run agrees with ph_sweep's 0.448 MHz within 0.1 %. The reset sets the sense current from the replica current at each temperature, and that current follows the bias, which rises with temperature (section Supply current).

## Frequency cross-check

The post script of ph_sweep also takes the frequency of each pH step from an FFT of the same record: the window is resampled onto a uniform grid, windowed (Hann), zero-padded and the largest peak above DC is interpolated. The largest disagreement with the zero-crossing frequency is 0.032 % (ss_cold), against a goal of at most 1 % on the stretch row fft_check (extracted run). Windows of a stopped ring are left out, and a window the FFT refuses counts as 100 %.

## Guard ring

The ring cell `ph_ring_osc` is enclosed by a ring of substrate taps, 0.41 um wide, tied to `vss` by an mcon at its bottom side. `scripts/check_guard_ring.py` reads the GDS with KLayout's Python module and merges the substrate taps (tap under psdm) of the top cell. It then looks for a tap polygon with a hole that holds every device shape of the ring cell (diff, tap, poly, n-well and both MiM layers) and no device of another cell. It traces the ring's net through licon, li and the metals with `klayout.db.LayoutToNetlist`, keeping MiM top plates apart as the PDK's LVS deck does, and requires the top cell's `vss` label on it. An open ring is reported with the place of each gap. `make sky130` runs it on every build, and on the layout of this note it finds one hole enclosing 40 of 40 device shapes, on `vss`. Its tests run it on small layouts made by `tests/cases/guard_ring/make_layouts.py` (clean, with a gap, without a ring, closed but floating, with a device outside, inside a wider ring) and on missing, garbled and truncated files, which must fail. It checks neither the spacing of the contacts nor the resistance of the ring, and one contact anywhere puts the whole ring on `vss`.

## Planted faults

| Fault | Patch | Row | Result (faults check of the CI run at dc1cf68) |
|---|---|---|---|
| startup_removed | MSU3 left out of the template | powerup | caught, 0 MHz at every corner and supply |
| floating_gate_short | a met2 strap from `fg` to `vloc` | sensitivity | caught, 0 % to 0.15 % |
| feedback_open | the feedback wire from the last stage cut | sensitivity | caught, 0 % at every corner |
| follower_shrunk | M_F at 0.42/0.15 um | supply_shift | caught, 4.01 % (ss_cold) and 2.34 % (fs) |
| guard_ring_gap | a 1 um gap through the tap, contacts and li of one side of the guard ring | the guard-ring check, as the fault's command | caught, "guard ring: open, gap in the tap" |

With the strap, the ring runs near 23 MHz inside at tt while `out` stops (probed on the earlier run's deck with `fg` tied to `vloc`), and in the patched copy `out` stops at tt, ff_hot and fs and runs at 9 to 12 MHz with no pH response at ss_cold and sf. The shrunk follower moves `vloc` with the supply, and in the faults check of the CI run at dc1cf68 the supply bench gives 4.01 % (ss_cold), 2.34 % (fs), 1.17 % (tt), 0.93 % (sf) and 0.64 % (ff_hot) against 0.53 to 1.24 % without the fault, so the row catches it at two corners. In the previous run the row was missed without the fault (2.4 to 5.2 %), and the entry stood in signoff/pending as a miss.

## Results after extraction

| Corner | step_min_pct | r2 | idd_ph7_ua | f_ph4_mhz | f_ph7_mhz | f_ph10_mhz | supply shift_pct | ripple shift_pct | ripple detuned_shift_pct | ripple locked_shift_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 32.2 | 0.99903 | 1.58 | 1.50 | 0.446 | 0.116 | 0.70 | 0.54 | 0.30 | 0.610 |
| ss_cold | 36.0 | 0.99966 | 1.01 | 0.691 | 0.175 | 0.0403 | 0.70 | 0.70 | 0.086 | 0.537 |
| ff_hot | 29.5 | 0.99995 | 3.01 | 3.52 | 1.21 | 0.406 | 0.53 | 0.44 | 0.067 | 0.998 |
| sf | 34.7 | 0.99919 | 1.39 | 1.05 | 0.279 | 0.0648 | 0.88 | 0.53 | 0.11 | 0.199 |
| fs | 27.2 | 0.99813 | 1.85 | 2.37 | 0.812 | 0.237 | 1.24 | 0.57 | 0.16 | 0.943 |

CI run at dc1cf68. The ripple shift_pct is the larger of the 1 us bursts and the ripple through the reset, and the latter sets it at every corner. The rows sensitivity (at least 20 %), linearity (at least 0.995), supply_current (at most 5 uA), supply_shift (at most 2 %) and ripple_shift (at most 1 %) are met at all five corners, and the area is 10850 um2 against 20000 um2 (7529 um2 before the bias decoupling, 6376 um2 before the cascodes, the hold and the shields). Our own rows powerup, reset_settling, ripple_detuned, ripple_locked and hold_drift (4.95 pH/min at most at 37 C) are met, ripple_locked by 0.002 points at ff_hot (section Ripple at twice the ring frequency). The faults check catches all six planted faults. The stretch rows print their figures: mismatch_sigma 7.4 %, temperature_drift 72 %, hold_drift_hot 445 to 566 pH/min at 85 C and fft_check 0.017 %. The CI run at dc1cf68 ended SIGNOFF FAIL only because signoff/pending still listed ripple_locked, and `.ci/run` at 3b08fcc, on the same circuit and layout with that row dropped, gave the same figures and SIGNOFF PASS.

## Crossings

The specification's corners put the slow devices with cold and high R and C, and the fast devices with hot and low R and C. The crossings of its ranges ran once outside CI on the extracted netlist of 13865cc (2026-12-24), each bench deck as committed with the corner's model sections, by hand. The supply bench always spans 1.62 to 1.98 V around 1.8 V, so the crossings at 1.62 V need no run of their own there: the ss_cold and ff_hot runs of the extracted run are those.

| Crossing | Bench | vdd | Figures | Rows |
|---|---|---|---|---|
| ss, -20 C, high R and C | ph_sweep | 1.62 V | step 36.1 %, r2 0.99966, 0.99 uA, pH 7 at 0.175 MHz | met |
| ss, -20 C, high R and C | powerup | 1.62 V | 0.175 MHz | met |
| ff, 85 C, low R and C | ph_sweep | 1.62 V | step 29.6 %, r2 0.99995, 2.63 uA, pH 7 at 1.22 MHz | met |
| ff, 85 C, low R and C | powerup | 1.62 V | 1.22 MHz | met |
| ss, -20 C, low R and C | ph_sweep | 1.62 V, 1.8 V | step 33.9 %, r2 0.99960, 1.37 and 1.39 uA, pH 7 at 0.263 and 0.262 MHz | met |
| ss, -20 C, low R and C | powerup | 1.62 V, 1.8 V | 0.262 MHz at both | met |
| ss, -20 C, low R and C | supply | 1.8 V | 0.83 % (reset at each supply 0.32 %) | met |
| ff, 85 C, high R and C | ph_sweep | 1.62 V, 1.8 V | step 27.2 % and 27.1 %, r2 0.99927 and 0.99925, 2.00 and 2.36 uA, pH 7 at 0.85 MHz | met |
| ff, 85 C, high R and C | powerup | 1.62 V, 1.8 V | 0.850 and 0.849 MHz | met |
| ff, 85 C, high R and C | supply | 1.8 V | 0.31 % (reset at each supply 0.19 %) | met |

Every figure meets its row, so `kabringsizer:corners:crossings` in signoff/pending names only the SG13G2 miss (SG13G2 design note, Crossings). The crossings were not run with the ripple, mismatch, temperature, reset or leakage benches.
