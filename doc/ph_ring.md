# ph_ring on SKY130: design note

The first cut of `design/sky130/sizes.toml` was sized by the hand calculations below and then adjusted with short transient runs on the schematic. Figures marked "schematic run" come from `signoff sim signoff/ph_ring_sky130.toml ph_sweep --schematic` on the sizes as committed. Figures after extraction are in the sign-off report that CI prints, not here.

## Circuit

- Bias: a beta multiplier in weak inversion (MB1 against four parallel units MB2, K = 4) with four 22.5 um segments of res_xhigh_po_0p35 in series in the source of MB2, and a pfet_01v8 mirror (W/L = 2/4). A start-up branch pulls `xs` high through MSU1 while the follower's gate `vfol` is low, and MSU3 then injects current from `vbp` into `vbn`. Once `vfol` is up, MSU1 is off and the branch draws no current.
- Reset: three mirror units feed the replica M_P (four sense-device units, diode-connected), whose gate voltage is `vrst`. MR ties `fg` to `vrst` while `reset` is high.
- Coupling: C_S (15 x 15 um) from `sense` to `fg` and C_G (16.5 x 16.5 um) from `fg` to `vss`, both cap_mim_m3_1 with the top plate on `fg`.
- Local rail: two mirror units feed a stack of an nfet_01v8_lvt diode (a replica of the follower) on an nfet_01v8 diode (W/L = 0.42/16), so `vloc` sits near the lower diode's gate voltage. The follower MF (nfet_01v8_lvt, W/L = 10/2) drives `vloc`, three bias units bleed it, and CL (30 x 30 um) and CF (15 x 15 um) decouple `vloc` and `vfol`.
- Ring: five stages, each a pfet_01v8_lvt pull-up (W/L = 3/1) in the `vloc` well, an nfet_01v8_lvt pull-down (2/0.15), a sense device (nfet_01v8, 10/1) in the foot, and a 2 x 2 um MiM load on the stage output.
- Output: the first buffer stage is a ring stage whose pull-down gate is tied to `vloc`, so its trip point follows the ring's over pH and corners. Two inverters on `vloc` square it, a cross-coupled level shifter moves it to `vdd`, and an inverter on `vdd` drives `out`.

## Hand calculations

| Quantity | Calculation | Value | Schematic run |
|---|---|---|---|
| Bias current | n phi_t ln K / R = 1.3 x 25.9 mV x 1.386 / 664 kOhm | 70 nA | 72 nA at tt (48 mV on R) |
| Replica current | 3 x I_ref | 0.22 uA | |
| Sense current, all stages, pH 7 | 5/4 x I_rep | 0.27 uA | |
| Coupling k | C_S / (C_S + C_G + C_par) = 450 / (450 + 545 + 310) fF | 0.34 | 0.343 to 0.346 over the corners (fg moves 20.4 mV per pH at tt) |
| Step per pH | 1 - exp(-2.302 k / n), n = 1.35 | 44 % | 27 to 35 % |
| Sense inversion level, pH 4, ff_hot | I_S / (I_spec W/L), about 0.25 uA / (0.5 uA x 10) | 0.05 | |
| vloc | lower diode's V_GS at 2 I_ref | 0.75 to 0.85 V | 0.82 V ss_cold, 0.79 V tt, 0.76 V ff_hot |
| vfol | vloc + V_GS(MF) | 1.3 to 1.45 V | 1.39 V ss_cold, 1.32 V tt, 1.24 V ff_hot |

The step per pH is smaller than the weak-inversion estimate because part of each stage delay is not starved. A node rises only after its input has fallen far enough for the pull-up to overcome the sense current, and that extra input swing grows with the sense current. The pull-up was therefore made wide, but it must also stay off at ff_hot. At 85 C the fast pfet_01v8_lvt leaks 160 nA at W/L = 1/0.35 and only 3.7 nA per um at L = 1 um, against about 20 nA of sense current per stage at pH 10. The chosen 3/1 pull-up leaks about 11 nA there.

The plan aims at 2 to 8 MHz at pH 7. This cut runs at 0.56 MHz (ss_cold) to 2.6 MHz (ff_hot) on the schematic, because the wide pull-ups load every node with about 25 fF of gate capacitance. No row of the specification binds the frequency, and a higher one costs sense current.

A ring stage swings from `vloc` only down to where its input turns on the pull-up, which is 0.4 V at some corners, so an ordinary inverter after the ring stops toggling at low current. The first buffer stage is for this reason a ring stage with its pull-down held on, whose trip point matches the ring's.

## Headroom at the slow, cold corner

- The pfet mirror that feeds `vfol` sees 1.62 V - 1.39 V = 0.23 V at the low supply, above 4 phi_t + 50 mV = 137 mV at -20 C.
- `vloc` is 0.82 V at 1.8 V, above the 0.72 V floor. The supply row's runs at 1.62 V are not built yet.

## Reset time

While `fg` is below `vrst`, the replica diode is off and only I_rep charges C_fg = C_S + C_G + C_par, about 1.3 pF. At ss_cold I_ref is about 56 nA (41 mV on the high-resistance corner of R), so I_rep is about 0.17 uA and `vrst` is 0.48 V.

| Part | Calculation | Time |
|---|---|---|
| From 0.3 V of trapped charge below 0 V | 1.3 pF x (0.48 + 0.3) V / 0.17 uA | 6.2 us |
| Five time constants | 5 n C_fg phi_t / I_rep = 5 x 1.35 x 1.3 pF x 21.8 mV / 0.17 uA | 1.2 us |
| Bias start-up | schematic run, all nodes at 0 V and a 1 us supply ramp | 2 us |
| t_rst | sum, rounded up | 10 us |

Charge above `vrst` is removed by the replica diode, which is faster. `vfol` settles about 5 us after the ramp at ss_cold in the same run, within t_rst.

## Bench timing

The ph_sweep bench starts with every node at 0 V, ramps `vdd` from 0 V in 1 us, holds `reset` high for t_rst at pH 7 and then steps pH from 4 to 10. Each step lasts six cycles at the slowest expected frequency for its pH, which is 0.6 MHz at pH 7 and falls by a factor of 1.65 per pH (ss_cold on the schematic gives 0.56 MHz at pH 7 and 0.12 MHz at pH 10). The post script drops the first quarter of each step. The whole transient is 160 us, and one run takes about 30 s at its slowest corner with the model load included.

## Supply current

Bias and start-up take about 0.15 uA, the replica 0.22 uA, the `vfol` stack 0.14 uA, the bleed 0.22 uA and the ring 0.27 uA at pH 7. The output stage with its 50 fF load adds about C V f = 50 fF x 1.8 V x 2.6 MHz = 0.23 uA at ff_hot plus the level shifter's crowbar current. The schematic run gives 0.72 uA at ss_cold to 2.0 uA at ff_hot against the 5 uA row.
