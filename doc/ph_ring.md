# ph_ring on SKY130: design note

The first cut of `design/sky130/sizes.toml` was sized by the hand calculations below and then adjusted with short transient runs, first on the schematic and then on the extracted layout. Figures marked "operating point" come from an ngspice `.op` of the schematic with `reset` high (so `fg` = `vrst`), on the sizes as committed. Figures marked "extracted run" come from `signoff run signoff/ph_ring_sky130.toml` on 2026-12-24 at b9328ea, with the simulator tolerances of the section below; CI prints the same table on every run. Figures marked "earlier run" come from the sign-off of 2026-12-23 at the commit that added the comparator, at ngspice's default tolerances, and "probed" marks reruns of that run's decks by hand with inner nodes recorded.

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
| Coupling k | C_S / (C_S + C_G + C_par) = 450 / (450 + 545 + 310) fF | 0.34 | 0.342 at tt, `fg` moves 20.4 mV per pH (earlier run, probed); 0.349 at tt from the leakage bench's AC run (extracted run) |
| Step per pH | 1 - exp(-2.302 k / n), n = 1.35 | 44 % | 26.6 % (fs) to 35.9 % (ss_cold), least step of each corner (extracted run) |
| Sense inversion level, pH 4, ff_hot | I_S / (I_spec W/L), about 0.25 uA / (0.5 uA x 10) | 0.05 | |
| vloc | lower diode's V_GS at 2 I_ref | 0.75 to 0.85 V | 0.83 V ss, 0.79 V tt, 0.77 V ff (operating point) |
| vfol | vloc + V_GS(MF) | 1.3 to 1.45 V | 1.39 V ss, 1.32 V tt, 1.24 V ff (operating point) |
| Comparator tail | W/L ratio to the bias unit, 3 x I_ref | 0.22 uA | 0.37 uA at tt: at L = 1 um the pfet carries 1.7 times the long unit's current per square (operating point) |
| Comparator second stage | 4 x I_ref | 0.29 uA | 0.37 uA at tt (operating point) |

The step per pH is smaller than the weak-inversion estimate because part of each stage delay is not starved. A node rises only after its input has fallen far enough for the pull-up to overcome the sense current, and that extra input swing grows with the sense current, so the frequency bends over at low pH. The bend is worst at fs, where the pull-up is slow: with 3/1 pull-ups and four replica units an extracted run at fs gave r2 = 0.9926. Six replica units (less sense current) and 5/1 pull-ups (more pull-up current) raised it to 0.9988 in the earlier run, each helping about equally in single-change runs. The pull-up must also stay off at ff_hot: at 85 C the fast pfet_01v8_lvt leaks 160 nA at W/L = 1/0.35 and 1.5 nA per um at L = 1 um (DC run at V_SG = 0, V_SD = 0.4 V), so the 5/1 pull-up leaks about 8 nA against about 13 nA of sense current per stage at pH 10 (`fg` at 0.26 V).

The plan aims at 2 to 8 MHz at pH 7. This cut runs at 0.21 MHz (ss_cold) to 1.4 MHz (ff_hot) after extraction (extracted run), because the wide pull-ups load every node with about 40 fF of gate capacitance and the wiring of `r4` and `r5` to the comparator carries 25 and 29 fF, against 8 fF on the other ring nodes. No row of the specification binds the frequency, and a higher one costs sense current.

### Output comparator

A ring stage swings from `vloc` only down to where its input turns on the pull-up, and each node falls for about three stage delays before its input returns. At ff_hot and pH 10 the pull-up sources the sense current with only about 0.1 V of V_SG, so the nodes swing only from 0.8 V down to 0.66 V (earlier run, probed). An inverter with a fixed trip point does not follow that, and a chain of ring-stage copies with their pull-downs held on did not either: each copy slews at the same sense current and stopped toggling at ff_hot and fs at pH 7 to 10 after extraction. Two adjacent ring nodes, however, cross once on every edge whatever their swing, so a comparator of `r4` against `r5` toggles at the ring's frequency at every corner.

- The crossing lies near the ring's trip point, between 0.2 V at ss_cold and 0.7 V at ff_hot. A pfet pair with its tail on `vdd` covers the whole range. The tail node `ct` moves between 0.74 and 1.41 V at ss_cold and ff_hot (earlier run, probed), so the tail keeps at least 0.39 V.
- The tail current slews `c2`, about 16 fF (9 fF of wiring after extraction, 4 fF of gate and 3 fF of drains), at 0.37 uA / 16 fF = 23 V/us. 1 V then takes 43 ns, against the shortest half period of 125 ns at ff_hot and pH 4 (4.0 MHz).
- The second stage charges about 16 fF on `c3` with 0.37 uA, which gives 1.8 V in 78 ns. In the earlier run at ff_hot and pH 4 `c3` swings the full 0 to 1.8 V (probed). The first try, with bias-unit mirrors of L = 4 um in parallel, had 18 fF of wiring on `c3`, and `c3` swung only to 1.06 V there.
- The pair's offset, about 7 mV for 1/0.5 lvt devices, is small against the 0.12 V by which `r4` and `r5` differ at ff_hot and pH 10.

## Headroom at the slow, cold corner

- The pfet mirror that feeds `vfol` sees 1.62 V - 1.39 V = 0.23 V at the low supply, above 4 phi_t + 50 mV = 137 mV at -20 C.
- `vloc` is 0.83 V at 1.8 V, above the 0.72 V floor. At 1.62 V with `reset` low it is 0.812 V at ss_cold (hand run of the supply stimulus on the extracted ss_cold deck, 2026-12-24). The powerup and supply benches run the block at 1.62 V at every corner.

## Reset time

While `fg` is below `vrst`, the replica diode is off and only I_rep charges C_fg = C_S + C_G + C_par, about 1.3 pF. At ss_cold I_ref is about 56 nA (41 mV on the high-resistance corner of R), so I_rep is about 0.17 uA and `vrst` is 0.47 V.

| Part | Calculation | Time |
|---|---|---|
| From 0.3 V of trapped charge below 0 V | 1.3 pF x (0.47 + 0.3) V / 0.17 uA | 5.9 us |
| Five time constants | 5 n C_fg phi_t / I_rep = 5 x 1.35 x 1.3 pF x 21.8 mV / 0.17 uA | 1.2 us |
| Bias start-up | `vbn` reaches 90 % of its final value 0.74 us after t = 0 at ss_cold, during the 1 us ramp (earlier run, probed) | 2 us |
| t_rst | sum, rounded up | 10 us |

Charge above `vrst` is removed by the replica diode, which is faster. In the same probed run at ss_cold, `vfol` reaches 90 % of its final value at 5.3 us and still moves by 15 mV between 8 and 10 us, while `fg` moves by no more than 2 mV from 8 us on. The reset bench judges this margin (section Reset settling), and at 1.62 V it is not enough.

## Power-up

A beta multiplier also rests at zero current, so every bench starts with all nodes at 0 V and ramps the supply from 0 V, and the bias must start by itself. In ph_sweep the ramp takes 1 us. The powerup bench ramps `vdd` in 100 us, at 1.62 V and 1.8 V, which leaves the zero-current state time to settle if the start-up is too weak. `reset` follows the supply up and stays high for t_rst after the ramp; the bench then measures the pH 7 frequency over six cycles at 0.19 MHz, less the first quarter. The project's own row asks for at least 0.1 MHz, half the slowest corner's pH 7 frequency; a dead bias gives 0.

| Corner | 1.62 V | 1.8 V |
|---|---|---|
| tt | 0.535 | 0.544 |
| ss_cold | 0.206 | 0.214 |
| ff_hot | 1.38 | 1.42 |
| sf | 0.335 | 0.342 |
| fs | 0.979 | 0.986 |

Frequencies in MHz (extracted run). With the injector MSU3 deleted from the extracted decks, hand runs of the earlier run at tt (1.8 V), ss_cold (1.62 V) and ff_hot (1.62 V) gave 0 MHz, and the fault startup_removed, which plants the same defect in the template, is caught at every corner and supply.

## Simulator tolerance

`fg` is a floating node, and at ngspice's default relative tolerance of 1e-3 charge leaks off it numerically. The configuration therefore sets `reltol=1e-4 trtol=1` for every bench in its [spice] options. trtol = 1 tightens the estimate of the local truncation error, which let us drop the 4 ns step limit of the earlier decks to 50 ns and still gain accuracy. The choice was made by rerunning the tt ph_sweep deck of the extracted run by hand, with only the options line changed, and comparing every printed figure with a run ten times tighter:

| Options | step_min_pct | r2 | idd_ph7_ua | f_ph4_mhz | f_ph7_mhz | f_ph10_mhz | Run time |
|---|---|---|---|---|---|---|---|
| reltol=1e-5 trtol=1 | 31.85 | 0.998642 | 1.6729 | 1.7983 | 0.55130 | 0.14363 | 48 s |
| reltol=1e-4 trtol=1 (chosen) | 31.84 | 0.998666 | 1.6760 | 1.8017 | 0.55162 | 0.14368 | 38 s |
| reltol=1e-3 trtol=1 | 32.25 | 0.998844 | 1.6928 | 1.8213 | 0.55312 | 0.14397 | 28 s |
| defaults (reltol=1e-3, trtol=7) | 28.90 | 0.998101 | 1.5148 | 1.8576 | 0.56273 | 0.14482 | 14 s |

At the chosen options every frequency and the supply current lie within 0.2 % of the tighter run and R-squared within 0.00003, against the bounds of 1 % of f and 0.0005 of R-squared. The defaults move f at pH 4 by 3.3 % and the smallest step by 3.0 points. The four runs shared one core, so only the ratio of their run times means anything. The supply current was first taken over a window that cut ring periods at both ends, and that figure moved by 1.0 % between the two tightest runs, so it is now taken over whole ring periods.

## Benches

Every bench starts with each node at 0 V, ramps `vdd` from 0 V in 1 us and holds `reset` high for t_rst = 10 us at pH 7, so `fg` starts at 0 V and the real reset sets it. The leakage bench alone works on operating points and holds `fg` instead.

A window lasts a set number of rising edges of `out`, not a set time. Each deck pauses on the edges of `out` (`stop when` and `resume`) and changes its sources during a pause (`alter`), so every corner costs about the same few cycles. A bench-only source `win` carries the number of the window from its first settling edge on, and the post script measures over the edges after the settling ones. A window that has not given its edges by the time a ring at 0.1 MHz at pH 7 (the powerup row's floor, scaled by 1.7 per pH) would have is taken as a stopped ring and gives 0 Hz. A sweep or run that ends on such a window counts every later window as 0 Hz, and a record that ends while the ring still runs is refused.

| Bench | Stimulus | Prints |
|---|---|---|
| ph_sweep | pH 4 to 10 in unit steps of nine edges each | step_min_pct, r2, idd_ph7_ua, f_ph7_mhz, fft_error_pct |
| powerup | 100 us supply ramp at 1.62 V and 1.8 V, pH 7 | f_ph7_mhz |
| supply | pH 4, 7 and 10 at 0.9, 1.0 and 1.1 times nominal, two ways | shift_pct |
| ripple | 32 periods of a 50 mV square on `vdd`, pH 4, 7 and 10 | shift_pct, detuned_shift_pct |
| mismatch | pH 7, one sample a run | f_mhz |
| temperature | pH 7 at -20, 27 and 85 C | drift_pct |
| reset | pH 7 after the reset from trapped charge | f_error_pct |
| leakage | operating points with reset low, pH 4 and 10 | drift_ph_per_min |

The supply and ripple benches hold the electrode's reference at half the nominal supply while `vdd` moves, because the patch's reference electrode is not biased from the chip's supply. The run times are in doc/performance.md.

## Supply current

At tt and pH 7 (operating point): bias 0.15 uA, replica 0.22 uA, `vfol` stack 0.15 uA, bleed 0.22 uA, ring 0.18 uA and comparator 0.74 uA. The output with its 50 fF load adds C V f = 50 fF x 1.8 V x 0.55 MHz = 0.05 uA. The sum, 1.71 uA, matches the extracted run's 1.68 uA at tt within 2 %. The extracted run gives 1.09 uA at ss_cold to 3.05 uA at ff_hot against the 5 uA row. The bias currents are proportional to absolute temperature and rise at ff_hot.

## Supply rejection

The supply bench moves `vdd` in two ways and reports the larger shift against nominal supply:

- Reset at each supply. The whole run, ramp and reset included, is repeated at 1.62, 1.8 and 1.98 V.
- Reset at nominal supply, then `vdd` moved by 5 us ramps with `reset` low, as in use. Each supply is held for three settling edges and seven measured edges at each pH.

| Corner | Reset at each supply | Reset at 1.8 V, then moved |
|---|---|---|
| tt | 2.45 % | 2.14 % |
| ss_cold | 4.84 % | 2.31 % |
| ff_hot | 2.38 % | 2.20 % |
| sf | 5.19 % | 1.78 % |
| fs | 2.97 % | 2.76 % |

Largest shift over pH 4, 7 and 10 (extracted run). The row asks for at most 2 %, so it is missed at every corner and stays in signoff/pending. The worst case is pH 10 at the low supply. As a second simulation at one point, a review of the earlier layout found 2.73 % at fs, pH 10, 1.62 V with the moved method, against our 2.76 %, and a hand deck with the same stimulus gave 2.14 % at tt against the bench's 2.14 %. The runs reset at each supply come out larger, partly because each release catches the ring's ripple on `fg` at a different phase (section Reset settling). The paths and the design change belong to the supply-rejection work.

## Ripple

The ring runs at 0.05 to 0.5 MHz at pH 10, so a 32 us burst can hold fewer than three of its periods and the zero-crossing frequency cannot be taken within it. The ripple bench therefore runs each pH twice from the same start, once with the burst and once without. Both runs pause on the same edge, three edges after the pH step, and the burst starts there. After the burst both rings run at the same frequency again, so the lead of the rippled run's third edge after the burst over the reference's, counted with the whole cycles between them, is the number of cycles the burst added. The shift of the mean frequency is that number over the cycles of the reference in the burst. The square is built from two pulse sources set during the pause, so `vdd` is centred on nominal during the burst and nominal outside it.

- As a second method at one point, at tt and pH 4 the burst holds 58 cycles, and the zero-crossing frequencies of the two runs over the burst differ by 0.029 %, against 0.025 % from the phase.
- At 1 us the largest shift is 0.33 % (tt, pH 10), and the row is met at every corner (extracted run).
- At 0.95 us and 1.05 us, our own row ripple_detuned finds 1.15 % at ff_hot, pH 10 and 0.95 us, where the ring locks to every other ripple period, and at most 0.49 % elsewhere (extracted run). A review of the earlier layout found 1.20 % at the same point. The row is missed and stays in signoff/pending.
- The detuned runs take one pH a run (`at = {ph_level = [4, 7, 10], detuned = 1}`), to keep each run short.
- The burst always starts just after a rising edge of `out`, so each pH sees one starting phase of ripple against ring. A lock whose sign depends on that phase could be missed.

## Reset settling

The reset bench starts `fg` at 0 V and at +0.3 V and -0.3 V of trapped charge (an initial condition under uic), resets for t_rst = 10 us and measures six periods of `out` at pH 7 after three settling cycles. Each start is compared with a settled start, held in reset for 30 us. With reset high the ring ripples `fg` by about 2 mV peak to peak through the switch, and the level caught when reset falls moves f by up to 6.6 % peak to peak at ss_cold and 1.62 V. The settled start is therefore released at eight points spread over one ring period, and the reference is their mean. Our own row reset_settling asks for at most 1 %, which is about 0.03 pH at the flattest step of 26 % per pH and half of the supply row's 2 %.

| vdd | fg at 0 V | +0.3 V | -0.3 V | Settled mean | Spread of the 8 | f_error_pct |
|---|---|---|---|---|---|---|
| 1.62 V | 0.2216 | 0.2216 | 0.2214 | 0.2093 | 6.6 % | 5.91 |
| 1.8 V | 0.2142 | 0.2142 | 0.2142 | 0.2162 | 5.3 % | 0.93 |

Frequencies in MHz at ss_cold (extracted run). The three starts agree within 0.1 %, because `fg` reaches `vrst` by 8 us from each of them. The error comes from the follower stack, which is still at `vfol` = 1.14 V and `vloc` = 0.59 V when reset falls at 1.62 V, against 1.37 V and 0.81 V settled (hand run of the extracted run's ss_cold reset deck with inner nodes recorded, 2026-12-24). As a second method, the powerup bench, which ramps the supply over 100 us before its reset, gives 0.2060 MHz at 1.62 V and 0.2145 MHz at 1.8 V, inside the settled range and 1.6 % and 0.8 % below the means. A longer reset alone does not meet the row: hand runs of the same deck at 1.62 V with t_rst = 15 us and 20 us gave 3.6 % and 4.2 % (2026-12-24), because any single release then lands anywhere in the ripple. Both a longer t_rst and a quiet `fg` at the release are needed, and the row stays in signoff/pending until the design change.

## Hold drift

While `reset` is low, `fg` drifts by I_L / C_fg, and a pH step moves it by k S, so the reading drifts by I_L / (C_S,eff S) pH per second, where C_S,eff S is the charge per pH that `sense` couples onto `fg`. The leakage bench holds `fg` through 1 GOhm from a bench-only source at the voltage that a reset at pH 7 and a step to pH 4 or pH 10 would leave on it. It reads I_L as the current through that source, C_S,eff from the AC current into the hold at 10 kHz, and S from the electrode at pH 4 and pH 10. gmin is set to 1e-24 S in this bench, because the default 1e-12 S across MR's junction alone would draw 0.4 pA from `fg`.

I_L is -2.15 fA at 37 C and -285 fA at 85 C at every corner (extracted run, stretch row hold_drift). It is the reverse current of MR's diffusion on `fg`, while MR's channel, held off by V_GS = -`vrst`, carries about 2 aA. The reading therefore drifts towards higher pH, by 3.9 pH/min (ss_cold) to 4.9 pH/min (ff_hot) at 37 C and 445 to 566 pH/min at 85 C. C_S,eff is 425 fF at ff_hot and 540 fF at ss_cold, including 22 fF of wiring between `fg` and `sense`. A reading therefore holds within 0.1 pH for 1.2 s at 37 C and for 11 ms at 85 C at ff_hot.

As a hand check at tt, 37 C and pH 10, MR's currents in a hand operating point of the extracted deck sum to -2.152 fA. With C_S = 2.00 fF/um2 x 225 um2 + 0.19 fF/um x 60 um = 461.4 fF and S = 2.302 kT/q = 61.5 mV, this gives +4.55 pH/min, against the bench's +4.37 pH/min; the 4 % is the wiring capacitance. The kit's junction parameters give 2.22 fA at 37 C and 293 fA at 85 C, within 3 % of the bench. On the schematic the bench gives 21 pH/min, because the template gives MR no junction area or perimeter and the model then uses a fixed 1e-14 A. The schematic is not used for sign-off.

## Mismatch and temperature

The mismatch bench runs pH 7 once a sample. Over the 30 fixed-seed samples at tt, f is 0.492 to 0.608 MHz with a mean of 0.557 MHz and a sigma of 0.0315 MHz, so sigma/mean is 5.7 % against the stretch row's 10 % (extracted run). The mean lies within 1 % of the nominal ph_sweep run's 0.552 MHz.

The temperature bench runs pH 7 at -20, 27 and 85 C at tt. f is 0.338, 0.551 and 0.911 MHz, so the drift against 27 C is 65 % (extracted run), a stretch row with no limit. The 27 C run agrees with ph_sweep's 0.552 MHz within 0.1 %. The reset sets the sense current from the replica current at each temperature, and that current follows the bias, which rises with temperature (section Supply current).

## Frequency cross-check

The post script of ph_sweep also takes the frequency of each pH step from an FFT of the same record: the window is resampled onto a uniform grid, windowed (Hann), zero-padded and the largest peak above DC is interpolated. The largest disagreement with the zero-crossing frequency is 0.043 % (tt), against a goal of at most 1 % on the stretch row fft_check (extracted run). Windows of a stopped ring are left out, and a window the FFT refuses counts as 100 %.

## Planted faults

| Fault | Patch | Row | Result (faults check of the extracted run) |
|---|---|---|---|
| startup_removed | MSU3 left out of the template | powerup | caught, 0 MHz at every corner and supply |
| floating_gate_short | a met2 strap from `fg` to `vloc` | sensitivity | caught, 0 % to 0.09 % |
| feedback_open | the feedback wire from the last stage cut | sensitivity | caught, 0 % at every corner |
| follower_shrunk | M_F at 0.42/0.15 um | supply_shift | not caught, the row is missed without the fault |

With the strap, the ring runs near 23 MHz inside at tt while `out` stops (probed on the earlier run's deck with `fg` tied to `vloc`), and in the patched copy `out` stops at tt, ff_hot and fs and runs at 9 to 12 MHz with no pH response at ss_cold and sf. The shrunk follower moves `vloc` by about 20 mV over the supply range against 10 mV without it, and the supply bench gives 6.6 % (tt), 3.4 % (ff_hot), 3.5 % (sf) and 4.4 % (fs) against 2.4 to 5.2 % without the fault, and 100 % at ss_cold, where `vloc` falls to about 0.66 V and the ring starts too late for its first window (`signoff sim signoff/ph_ring_sky130.toml supply` in a patched clone of e4f68e0, 2026-12-24). It can be caught only once the design meets the supply row, so the entry stays in signoff/pending as a miss.

## Results after extraction

| Corner | step_min_pct | r2 | idd_ph7_ua | f_ph4_mhz | f_ph7_mhz | f_ph10_mhz | supply shift_pct | ripple shift_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 31.8 | 0.99867 | 1.68 | 1.80 | 0.552 | 0.144 | 2.45 | 0.33 |
| ss_cold | 35.9 | 0.99965 | 1.09 | 0.847 | 0.214 | 0.0495 | 4.84 | 0.11 |
| ff_hot | 26.8 | 0.99976 | 3.05 | 4.01 | 1.41 | 0.522 | 2.38 | 0.11 |
| sf | 34.8 | 0.99913 | 1.48 | 1.26 | 0.334 | 0.0769 | 5.19 | 0.15 |
| fs | 26.6 | 0.99868 | 1.94 | 2.86 | 0.984 | 0.304 | 2.97 | 0.15 |

Extracted run. The rows sensitivity (at least 20 %), linearity (at least 0.995), supply_current (at most 5 uA) and ripple_shift (at most 1 %) are met at all five corners, and the area is 6376 um2 against 20000 um2. supply_shift (at most 2 %) is missed at every corner, and our own rows reset_settling and ripple_detuned are missed at one point each. All three stand in signoff/pending with their best figures.
