# ph_ring on SKY130: design note

The first cut of `design/sky130/sizes.toml` was sized by the hand calculations below and then adjusted with short transient runs, first on the schematic and then on the extracted layout. Figures marked "operating point" come from an ngspice `.op` of the schematic with `reset` high (so `fg` = `vrst`), on the sizes as committed. Figures marked "extracted run" come from `signoff run signoff/ph_ring_sky130.toml` on 2026-12-23 at the commit that added the comparator; CI prints the same table on every run. Figures marked "probed" come from the same extracted ph_sweep decks, rerun by hand with inner nodes recorded.

## Circuit

- Bias: a beta multiplier in weak inversion (MB1 against four parallel units MB2, K = 4) with four 22.5 um segments of res_xhigh_po_0p35 in series in the source of MB2, and a pfet_01v8 mirror (W/L = 2/4). A start-up branch pulls `xs` high through MSU1 while the follower's gate `vfol` is low, and MSU3 then injects current from `vbp` into `vbn`. Once `vfol` is up, MSU1 is off and the branch draws no current.
- Reset: three mirror units feed the replica M_P (six sense-device units, diode-connected), whose gate voltage is `vrst`. MR ties `fg` to `vrst` while `reset` is high.
- Coupling: C_S (15 x 15 um) from `sense` to `fg` and C_G (16.5 x 16.5 um) from `fg` to `vss`, both cap_mim_m3_1 with the top plate on `fg`.
- Local rail: two mirror units feed a stack of an nfet_01v8_lvt diode (a replica of the follower) on an nfet_01v8 diode (W/L = 0.42/16), so `vloc` sits near the lower diode's gate voltage. The follower MF (nfet_01v8_lvt, W/L = 10/2) drives `vloc`, three bias units bleed it, and CL (30 x 30 um) and CF (15 x 15 um) decouple `vloc` and `vfol`.
- Ring: five stages, each a pfet_01v8_lvt pull-up (W/L = 5/1) in the `vloc` well, an nfet_01v8_lvt pull-down (2/0.15), a sense device (nfet_01v8, 10/1) in the foot, and a 2 x 2 um MiM load on the stage output.
- Output: a two-stage comparator on `vdd` compares the last two ring nodes `r4` and `r5`. A pfet_01v8_lvt pair (1/0.5) with a pfet_01v8 tail on `vbp` (1.5/1) and an nfet mirror load (0.5/0.5) drives a common-source nfet (1/0.5) with a pfet_01v8 load on `vbp` (2/1). Two inverters on `vdd` drive `out`. The comparator is drawn as a cell of its own beside the ring.

## Hand calculations

| Quantity | Calculation | Value | Simulated |
|---|---|---|---|
| Bias current | n phi_t ln K / R = 1.3 x 25.9 mV x 1.386 / 664 kOhm | 70 nA | 72.6 nA at tt (48 mV on R, operating point) |
| Replica current | 3 x I_ref | 0.22 uA | 0.218 uA at tt (operating point) |
| Sense current, all stages, pH 7 | 5/6 x I_rep | 0.18 uA | 36 nA per replica unit at tt (operating point) |
| Coupling k | C_S / (C_S + C_G + C_par) = 450 / (450 + 545 + 310) fF | 0.34 | 0.342 at tt, `fg` moves 20.4 mV per pH (extracted run, probed) |
| Step per pH | 1 - exp(-2.302 k / n), n = 1.35 | 44 % | 26.1 % (fs) to 36.0 % (ss_cold), least step of each corner (extracted run) |
| Sense inversion level, pH 4, ff_hot | I_S / (I_spec W/L), about 0.25 uA / (0.5 uA x 10) | 0.05 | |
| vloc | lower diode's V_GS at 2 I_ref | 0.75 to 0.85 V | 0.83 V ss, 0.79 V tt, 0.77 V ff (operating point) |
| vfol | vloc + V_GS(MF) | 1.3 to 1.45 V | 1.39 V ss, 1.32 V tt, 1.24 V ff (operating point) |
| Comparator tail | W/L ratio to the bias unit, 3 x I_ref | 0.22 uA | 0.37 uA at tt: at L = 1 um the pfet carries 1.7 times the long unit's current per square (operating point) |
| Comparator second stage | 4 x I_ref | 0.29 uA | 0.37 uA at tt (operating point) |

The step per pH is smaller than the weak-inversion estimate because part of each stage delay is not starved. A node rises only after its input has fallen far enough for the pull-up to overcome the sense current, and that extra input swing grows with the sense current, so the frequency bends over at low pH. The bend is worst at fs, where the pull-up is slow: with 3/1 pull-ups and four replica units the extracted run at fs gave r2 = 0.9926. Six replica units (less sense current) and 5/1 pull-ups (more pull-up current) raise it to 0.9988, each helping about equally in single-change runs. The pull-up must also stay off at ff_hot: at 85 C the fast pfet_01v8_lvt leaks 160 nA at W/L = 1/0.35 and 1.5 nA per um at L = 1 um (DC run at V_SG = 0, V_SD = 0.4 V), so the 5/1 pull-up leaks about 8 nA against about 13 nA of sense current per stage at pH 10 (`fg` at 0.26 V).

The plan aims at 2 to 8 MHz at pH 7. This cut runs at 0.22 MHz (ss_cold) to 1.4 MHz (ff_hot) after extraction, because the wide pull-ups load every node with about 40 fF of gate capacitance and the wiring of `r4` and `r5` to the comparator carries 25 and 29 fF, against 8 fF on the other ring nodes. No row of the specification binds the frequency, and a higher one costs sense current.

### Output comparator

A ring stage swings from `vloc` only down to where its input turns on the pull-up, and each node falls for about three stage delays before its input returns. At ff_hot and pH 10 the pull-up sources the sense current with only about 0.1 V of V_SG, so the nodes swing only from 0.8 V down to 0.66 V (extracted run, probed). An inverter with a fixed trip point does not follow that, and a chain of ring-stage copies with their pull-downs held on did not either: each copy slews at the same sense current and stopped toggling at ff_hot and fs at pH 7 to 10 after extraction. Two adjacent ring nodes, however, cross once on every edge whatever their swing, so a comparator of `r4` against `r5` toggles at the ring's frequency at every corner.

- The crossing lies near the ring's trip point, between 0.2 V at ss_cold and 0.7 V at ff_hot. A pfet pair with its tail on `vdd` covers the whole range. The tail node `ct` moves between 0.74 and 1.41 V at ss_cold and ff_hot (extracted run, probed), so the tail keeps at least 0.39 V.
- The tail current slews `c2`, about 16 fF (9 fF of wiring after extraction, 4 fF of gate and 3 fF of drains), at 0.37 uA / 16 fF = 23 V/us. 1 V then takes 43 ns, against the shortest half period of 125 ns at ff_hot and pH 4 (4.0 MHz).
- The second stage charges about 16 fF on `c3` with 0.37 uA, which gives 1.8 V in 78 ns. In the extracted run at ff_hot and pH 4 `c3` swings the full 0 to 1.8 V (probed). The first try, with bias-unit mirrors of L = 4 um in parallel, had 18 fF of wiring on `c3`, and `c3` swung only to 1.06 V there.
- The pair's offset, about 7 mV for 1/0.5 lvt devices, is small against the 0.12 V by which `r4` and `r5` differ at ff_hot and pH 10.

## Headroom at the slow, cold corner

- The pfet mirror that feeds `vfol` sees 1.62 V - 1.39 V = 0.23 V at the low supply, above 4 phi_t + 50 mV = 137 mV at -20 C.
- `vloc` is 0.83 V at 1.8 V, above the 0.72 V floor. The powerup bench runs at 1.62 V at every corner; the supply bench is not built yet.

## Reset time

While `fg` is below `vrst`, the replica diode is off and only I_rep charges C_fg = C_S + C_G + C_par, about 1.3 pF. At ss_cold I_ref is about 56 nA (41 mV on the high-resistance corner of R), so I_rep is about 0.17 uA and `vrst` is 0.47 V.

| Part | Calculation | Time |
|---|---|---|
| From 0.3 V of trapped charge below 0 V | 1.3 pF x (0.47 + 0.3) V / 0.17 uA | 5.9 us |
| Five time constants | 5 n C_fg phi_t / I_rep = 5 x 1.35 x 1.3 pF x 21.8 mV / 0.17 uA | 1.2 us |
| Bias start-up | `vbn` reaches 90 % of its final value 0.74 us after t = 0 at ss_cold, during the 1 us ramp (extracted run, probed) | 2 us |
| t_rst | sum, rounded up | 10 us |

Charge above `vrst` is removed by the replica diode, which is faster. In the same probed run at ss_cold, `vfol` reaches 90 % of its final value at 5.3 us and still moves by 15 mV between 8 and 10 us, while `fg` moves by no more than 2 mV from 8 us on. The reset bench with trapped charge, which will judge this margin, is not built yet.

## Power-up

A beta multiplier also rests at zero current, so every bench starts with all nodes at 0 V and ramps the supply from 0 V, and the bias must start by itself. In ph_sweep the ramp takes 1 us. The powerup bench ramps `vdd` in 100 us, at 1.62 V and 1.8 V, which leaves the zero-current state time to settle if the start-up is too weak. `reset` follows the supply up and stays high for t_rst after the ramp; the bench then measures the pH 7 frequency over six cycles at 0.19 MHz, less the first quarter. The project's own row asks for at least 0.1 MHz, half the slowest corner's pH 7 frequency; a dead bias gives 0.

| Corner | 1.62 V | 1.8 V |
|---|---|---|
| tt | 0.539 | 0.548 |
| ss_cold | 0.206 | 0.215 |
| ff_hot | 1.38 | 1.41 |
| sf | 0.336 | 0.344 |
| fs | 0.990 | 0.995 |

Frequencies in MHz, from `signoff sim signoff/ph_ring_sky130.toml powerup` after extraction, 2026-12-23. With the injector MSU3 deleted from the extracted decks, hand runs at tt (1.8 V), ss_cold (1.62 V) and ff_hot (1.62 V) gave 0 MHz; the fault startup_removed plants the same defect in the template for the faults check.

## Bench timing

The ph_sweep bench starts with every node at 0 V, ramps `vdd` from 0 V in 1 us, holds `reset` high for t_rst at pH 7 and then steps pH from 4 to 10. Each step lasts six cycles at the slowest expected frequency for its pH, which is 0.19 MHz at pH 7 and falls by a factor of 1.6 per pH. The extracted run at ss_cold, the slowest corner, gives 0.216 MHz at pH 7, 0.85 MHz at pH 4 and 0.051 MHz at pH 10, so every step holds at least six cycles there. The post script drops the first quarter of each step. The whole transient is 342 us. One run took 38 s at ss_cold, 39 s at tt and 41 s at ff_hot with the model load included, each on one core of this machine (`time ngspice -b run.sp` on the decks of the extracted run).

## Supply current

At tt and pH 7 (operating point): bias 0.15 uA, replica 0.22 uA, `vfol` stack 0.15 uA, bleed 0.22 uA, ring 0.18 uA and comparator 0.74 uA. The output with its 50 fF load adds C V f = 50 fF x 1.8 V x 0.56 MHz = 0.05 uA. The sum, 1.71 uA, matches the extracted run's 1.70 uA at tt. The extracted run gives 1.09 uA at ss_cold to 3.12 uA at ff_hot against the 5 uA row; the bias currents are proportional to absolute temperature and rise at ff_hot.

## Results after extraction

`signoff run signoff/ph_ring_sky130.toml`, 2026-12-23, at the commit that added the comparator:

| Corner | step_min_pct | r2 | idd_ph7_ua | f_ph4_mhz | f_ph7_mhz | f_ph10_mhz |
|---|---|---|---|---|---|---|
| tt | 31.8 | 0.99925 | 1.70 | 1.80 | 0.561 | 0.156 |
| ss_cold | 36.0 | 0.99974 | 1.09 | 0.846 | 0.216 | 0.0509 |
| ff_hot | 26.8 | 0.99978 | 3.12 | 3.99 | 1.42 | 0.527 |
| sf | 34.8 | 0.99945 | 1.50 | 1.26 | 0.338 | 0.0813 |
| fs | 26.1 | 0.99881 | 1.97 | 2.84 | 1.00 | 0.318 |

The rows sensitivity (at least 20 %), linearity (at least 0.995) and supply_current (at most 5 uA) are met at all five corners; the area is 6376 um2 against 20000 um2. The supply, ripple, mismatch and temperature benches are not built yet.
