# Sizing: the seed

The seed is the sizing tool's second step. It takes the device figures of the characterisation (`characterisation/KIT/devices.json`), the kit file's targets and figures (`kits/KIT.toml`, table [seed]) and the locked limits, and computes the core of the block from written relations, with no optimiser. The devices that no relation sizes (comparator, start-up, cascodes, hold, pull-down, reset switch) are carried from `design/KIT/carried.toml`. The output, `design/KIT/seed.toml`, has the form of sizes.toml, so the netlist template, the layout and the benches read it as they are. Each entry says whether it is computed, with its relation, or carried. The short report `design/KIT/seed_report.md` gives every estimate at every corner, the headroom checks, the targets and rows with their margins, and the calibration.

    kabringsizer sky130 seed
    kabringsizer sg13g2 seed

Both files are generated and committed with the command and run named inside. `--output` writes them elsewhere, and `make seed` makes both kits' seeds again in `build/seed/` and fails unless they equal the committed ones but for the run. A headroom check that fails, a missing or garbled devices.json, a corner missing from it, or a calibration run that fails stops the step before anything is written.

## Relations

Currents are taken from the inverse of the UICM, i_f = 2e exp((V_P - V_S)/phi_t) in weak inversion and the full inverse elsewhere, with n read at the operating point from the gm/ID table of the characterisation, never from the peak. A source above the bulk (the follower and its replica) takes the body effect as a threshold shift gamma (sqrt(2 phi_F + V_SB) - sqrt(2 phi_F)), because the ACM's n V_S overstates it by about 60 mV at `vloc`. pMOS currents come from the saturation tables, because the ACM figures of the SKY130 pMOS types are only indicative (doc/characterisation.md). The tt corner sets the sizes, and every corner is estimated with them.

| Entry | Relation |
|---|---|
| bias.resistor | I_ref = 0.5 uA / (3 + replica feed units) from the budget for the bias and the replica. MB1 and the K units of MB2 share V_P, so V_R = phi_t (uicm(i_1) - uicm(i_1 / K)), and R = V_R / I_ref at tt, split into segments of at most 25 um. I_ref at each corner solves V_R(I) = I R with that corner's sheet resistance. |
| reset.feed_units | the fewest mirror units whose current charges C_fg from -0.3 V of trapped charge to `vrst`, plus five time constants n C_fg phi_t / I_rep, within 10 us at the slow, cold corner, so that the charge never sets t_rst |
| reset.replica_units | the sense current of all stages at pH 7 and tt near 0.25 uA, N I_rep / units |
| ring.sense | W/L for an inversion level of 0.07 at pH 4 at the fast, hot corner (limit 0.1), where `fg` sits 3 k 2.302 kT/q above `vrst` |
| coupling.sensor, coupling.ground | k = C_S / (C_S + C_G + C_par) of 0.3, or more if the step 1 - exp(-2.302 k / n) falls under 1.25 times 20 % at any corner. C_par is the sense gates at their weak-inversion capacitance plus the wiring of `fg`. C_S is raised, if needed, to hold the drift at 37 C to 6 pH/min over 1.25, I_L 60 s / (C_S 2.302 kT/q), and C_S + C_G is kept within 0.5 to 1.5 pF. |
| follower.device | W for `vfol` at the slow, cold corner of at most min(top of the `vfol` range, 1.62 V - 4 phi_t - 50 mV - a margin) with `vloc` at its target, and an inversion level of at most 1 at pH 4, fast and hot |
| follower.replica | the follower's current density at pH 7 and tt, so that `vloc` sits near `vx` |
| follower.level | the lower device of the stack, whose V_GS at the stack current puts `vx` at the floor of `vloc` plus a margin at the slow, cold corner (an nfet_01v8 diode on SKY130, a pMOS diode on SG13G2, so that `vloc` tracks the pull-ups) |
| follower.feed_units | the stack current charges the `vfol` decap to `vfol` within 5 us at the slow corner |
| follower.bleed_units | 0.3 uA of the budget |
| follower.vfol_decap | 50 times the gate-drain overlap from `vdd` of the follower and the feed, so that 50 mV of ripple puts about 1 mV on `vfol` |
| follower.vloc_decap | the ring's charge per edge, C_node `vloc`, gives 20 mV on `vloc`, up to one MiM of 30 um a side |
| ring.pull_up | full drive from `vloc` at pH 4 gives five times the sense current at every corner |
| ring.load | the least MiM that keeps the charge a node shares with its foot to half the trip drop at pH 7 at every corner, and the fastest ring under the comparator's limit |
| ring.stages | the fewest stages (3, 5, 7 and up) whose fastest ring, pH 4 at the fast, hot corner, stays under the comparator's limit with no more load than the charge sharing asks |
| fingers (SG13G2) | as many fingers as bring each near the characterised width of 5 um, and none wider than 10 um, because the SG13G2 models have no bins, the seed scales the 5 um figures there, and the models' threshold depends on the finger's width |

The frequency is the large-signal estimate f = I(M_S) / (2 N C V_trip). C is the node capacitance (pull-up and pull-down gates, both drains, the load MiM, and the wiring of the extraction of 13865cc, 8 fF a node and 34 fF on the two compared nodes) plus the foot. V_trip is the fall from `vloc` at which the next pull-up passes the sense current, less the drop that charge sharing with the foot gives at once. The comparator's limit is the ring frequency at which its tail current slews `c2` (18 fF) by vdd/2 in a quarter period over 1.5. The large-signal estimate is printed with and without the wiring. The ratio of the simulated frequency to the estimate without wiring is calibrated by one transient a corner at pH 7 on the schematic rendered from seed.toml (template `calibrate.sp.j2`), all corners at once, one thread a run. pH 4 and 10 are not calibrated, so they test the weak-inversion model.

The calibration run also checks the seed's other estimates at every corner. At tt it gives `vrst` 0.392 V against 0.395 V, `vfol` 1.354 V against 1.328 V, `vloc` 0.850 V against 0.818 V, I_ref 113.9 nA against 99.9 nA and a supply current of 2.491 uA against 2.495 uA (design/sky130/seed_report.md, run at a4912bf). The beta multiplier's resistor carries 14 % more current than the relation gives at every corner, as in the hand-sized block (64 nA on 664 kOhm at tt in the design note's operating point, where the same relation, worked by hand, gives 56 nA). This was not traced. The follower's bleed and ring currents come from I_ref, which puts part of the 32 mV on `vloc`.

The first cut of the frequency left the foot out, and its calibration run found the seed's ring 13 times faster than estimated at tt (2026-12-24, on the first cut, which was not committed): a 29 um sense device put about 15 fF on each foot, which the pull-down filled from its node at once, so the fall was hardly starved. The foot's charge sharing, and the load it asks for, came from that run.

### Small-signal frequency

The report also prints the reference's small-signal frequency of the ring at pH 7. It sizes nothing.

    f0 = tan(pi/N) (gds_p + kappa gds_n) / (2 pi C_L)
    kappa = 1 / (N (gm_sn + gds_n) / (gm_I + gds_I) + 1)

These are equations 58 and 59 of Ultra-low-power conditioning circuit for an ISFET sensor (section 4.2.3, derived in Annex E). The text copy of equation 59 sets its fraction out over several lines, and it can be misread as (gm_sn + gds_n) / (N (gm_I + gds_I)) + 1, which is the reading the review of 32f3890 took. The derivation (equation E.10) gives the form above, and so does the reference's own check. With the figures of its Table 8 (N = 3, gds_p 7 nS, gds_n 38.14 nS, gm_sn 663.2 nS, gm_I 1 uS, C_L 285 fF) the form above gives 18.66 kHz, where the reference reports about 19 kHz, and the other reading gives 52.3 kHz. `tests/test_relations.py` holds the 18.66 kHz.

| Symbol | In ph_ring |
|---|---|
| gds_p | output conductance of the pull-up |
| gds_n, gm_sn | output conductance and source transconductance of the pull-down above the sense device |
| (gm_I + gds_I) / N | conductance from a stage's foot to ground. In the reference one diode-connected ISFET feeds all N stages. Here each stage has a sense device of its own whose gate is held on `fg`, so the term is that device's gds. |
| C_L | the node capacitance on the schematic, as in the large-signal estimate without wiring |

Every g term is taken at the ring's DC point, where each node sits at the level of its own stage's input. The seed solves that point from the characterisation: the pull-up's current from the saturation table, the pull-down's from the inverse UICM with the body effect as a threshold shift, and the sense device's with its reverse level, because the sense device leaves saturation there at most corners. Each term is then read at its device's own inversion level and V_DS. For each level g = 2 I_S (sqrt(1 + i) - 1) / phi_t, and gm = (g_f - g_r) / n with n from the gm/ID table at the forward level, gds = sigma gm + g_r, and gm_sn = gm (1 + gamma / (2 sqrt(2 phi_F + V_SB))) for the pull-down types, whose body coefficient the kit file gives (n gm for a type without one).

`tests/test_small_signal.py` holds this point at tt to an ngspice operating point of one stage with its input tied to its output (node and foot within 20 mV, current within 20 %). It also holds the g terms at the seed's point to ngspice's central differences of the drain current within a factor of 1.5 either way, so that a factor of 2 fails. The figures below were printed by `pytest -s tests/test_small_signal.py` at 391fb1b.

| Kit | Device | gm, seed / ngspice (nS) | gds, seed / ngspice (nS) | gm_sn, seed / ngspice (nS) |
|---|---|---|---|---|
| SKY130 | pull-up | 1146 / 1167 | 40.5 / 28.3 | |
| SKY130 | pull-down | 1510 / 1548 | 105.5 / 113.5 | 1817 / 1778 |
| SKY130 | sense | 1615 / 2065 | 1215 / 1567 | |
| SG13G2 | pull-up | 1667 / 1933 | 2.5 / 7.0, listed miss | |
| SG13G2 | pull-down | 1844 / 1571 | 148.9 / 126.3 | 2106 / 1775 |
| SG13G2 | sense | 2057 / 2160 | 1068 / 1143 | |

The DC point at tt is 0.459 V on the node and 28 mV on the foot at 61.9 nA on SKY130 (ngspice 0.454 V, 22 mV, 69.3 nA), and 0.323 V and 33 mV at 66.2 nA on SG13G2 (ngspice 0.328 V, 32 mV, 68.9 nA). The stage carries less than the 100 nA of sense current per stage, because the sense device is not saturated there. The review's figures for the SKY130 pull-up (gm/ID of 17.5 /V at an inversion level near 2.3, and gds of 38.5 nS against the former seed's 91.6 nS) were taken at the sense current.

The SG13G2 pull-up's gds is 2.8 times low and stays a listed miss. devices.json holds one DIBL coefficient a length, taken in weak inversion (0.0015 for sg13_lv_pmos at 1 um), and at the ring's DC point this device sits in moderate inversion with about a third of a volt across it, where its output conductance has another cause. An output conductance at the operating V_DS in the characterisation would close it. The miss matters little where kappa is large (at tt gds_p is 2.5 of the 50 nS in the bracket), and most at ff_hot, where the sense device is saturated and kappa is 0.047.

The same test checks the whole relation on a linearised ring at tt. The ring is cut at the first stage's input, a large inductor keeps the DC point, a further stage loads the last node, and the frequency at which the loop gain has turned by a further half turn is the small-signal oscillation. It is 0.138 MHz on SKY130 and 0.149 MHz on SG13G2, against f0 of 0.114 and 0.097 MHz, and the test holds f0 within a factor of 2 of it. The reference found its equation 30 % above its own small-signal simulation (19 kHz against 14.66 kHz) and put that down to the simplifications of its model, such as leaving out the gate-drain capacitance. Other corners were not compared.

f0 against the simulated ring at pH 7 (design/KIT/seed_report.md, run at bb2c46e). The simulated frequency is that of the calibration transient, which equals the calibrated estimate at pH 7.

| Corner | SKY130 kappa | f0 (MHz) | simulated (MHz) | over f0 | SG13G2 kappa | f0 (MHz) | simulated (MHz) | over f0 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.387 | 0.1144 | 0.4404 | 3.8 | 0.321 | 0.0972 | 0.4953 | 5.1 |
| ss_cold | 0.978 | 0.0064 | 0.1823 | 28.4 | 0.931 | 0.0133 | 0.1424 | 10.7 |
| ff_hot | 0.005 | 0.1230 | 1.2330 | 10.0 | 0.047 | 0.0551 | 2.6473 | 48.0 |
| sf | 0.806 | 0.0634 | 0.3098 | 4.9 | 0.454 | 0.1008 | 0.5576 | 5.5 |
| fs | 0.030 | 0.0867 | 0.6863 | 7.9 | 0.218 | 0.0801 | 0.4864 | 6.1 |

f0 lies 3.8 to 28 times under the ring's frequency on SKY130 and 5.1 to 48 times under it on SG13G2. The ring swings far out of the small-signal range, as the reference found for its own ring (about 500 times), so the seed keeps the large-signal estimate and its calibration. The review's hand figure of 0.39 to 0.45 MHz at tt on SKY130 came from the other reading of equation 59 at the sense current, and its nearness to the simulated 0.44 MHz is a coincidence. The former seed's f0, with gds_p alone from the DIBL coefficient at the weak-inversion peak of gm/ID, was 0.1288 MHz at tt on SKY130 and 0.0091 MHz on SG13G2 (seed runs at caf3f4e). The sizes are unchanged, because f0 enters no relation.

### Headroom checks

At the slow, cold corner and the low supply (1.62 V on SKY130, 1.08 V on SG13G2), each a clear error that names the check, the corner and the margin:

- the source that feeds `vfol` keeps at least 4 phi_t + 50 mV
- `vloc` at pH 4, with the follower's droop from pH 10 to pH 4, stays at or above 0.72 V (SKY130) or 0.6 V (SG13G2)
- each sense device keeps at least 4 phi_t across it at the trip point at pH 4, where the foot sits at the lower of the output's trip level and `vloc` less the pull-down's V_GS

### Kit figures

The [seed] table of each kit file holds the device types of each role, the lengths chosen, the targets, and figures read once by ngspice AC and DC runs at each corner on 2026-12-24 with short decks that are not kept: the resistor's sheet resistance per um at each corner (res_xhigh_po_0p35 on SKY130, rhigh on SG13G2), the MiM's capacitance per area and per perimeter, gate capacitances per area at the operating points, junction capacitance per um of width, and the follower type's body coefficient. The wiring allowances and the layout factor (the layout area of 13865cc, 7529 um2, over its summed device and capacitor areas, 3.84) come from the SKY130 layout, and SG13G2 borrows them until its own block is drawn. The hold drift's leakage is MR's junction on SKY130 (2.15 fA at 37 C, leakage bench of 13865cc) and the sense gates' tunnelling on SG13G2 (116 fA/um2 near pH 4 at tt and 37 C, design review, finding 15).

## The seed on both kits

Figures of design/KIT/seed_report.md, run of 2026-12-25 at 047a82e, the first with each device's figures from its own model bin (Device records, below). The schematic runs below were made on the seed of 38fbd05, whose SKY130 sizes differ.

| Quantity | SKY130 | SG13G2 |
|---|---|---|
| stages | 3 | 3 |
| sense device | 41.91/1, nfet_01v8 | 33.41/0.5, sg13_lv_nmos, 7 fingers |
| pull-up | 3.69/1, pfet_01v8_lvt | 0.9/1, sg13_lv_pmos |
| follower | 30.76/2, nfet_01v8_lvt | 83.43/2, sg13_lv_nmos, 17 fingers |
| load MiM | 9.4 x 9.4 um | 9.4 x 9.4 um |
| C_S, C_G | 14.6 and 13.9 um a side | 18.7 and 25.4 um a side |
| k, C_fg | 0.299, 1.455 pF | 0.302, 1.750 pF |
| I_ref at tt, ss_cold, ff_hot | 100.0, 72.9, 141.9 nA | 100.0, 59.5, 189.6 nA |
| `vloc` at pH 4, ss_cold, 1.62 V or 1.08 V | 0.766 V | 0.617 V |
| headroom margins: feed, `vloc`, sense | 135.5, 46.2, 25.3 mV | 35.9, 17.2, 42.1 mV |
| supply current at pH 7, worst corner | 3.48 uA (ff_hot) | 4.28 uA (ff_hot) |
| area estimate | 8761 um2, 12218 um2 with MBQ, MBR and CBP carried (run at 2f2f6d2) | 13937 um2 |

The seed gives three stages on both kits, where the hand-sized SKY130 block has five. Its sense current is larger (0.25 uA against 0.16 uA at tt, design note, Hand calculations), so its sense devices are wider and their feet share more charge, and the load MiM that holds the sharing also slows the ring enough for the comparator with three stages.

On SG13G2 the seed misses two of its targets:

- The sense current of all stages at pH 7 is 0.178 uA at ss_cold, under the 0.2 uA target. rhigh's sheet resistance rises by 39 % at the worst case, so I_ref falls to 59.5 nA there.
- The hold drift estimate is about 10,700 pH/min against 6 pH/min. The three sense gates of 16.7 um2 each draw 5.8 pA of tunnelling current together, and C_S would have to be about 1.2 nF. This is finding 15 of the design review, and the row stands in signoff/pending for the SG13G2 block.
- `vrst` is 0 V at ff_hot, so at pH 10 `fg` sits below ground and the reset switch's off state sees little negative V_GS there. The SG13G2 schematic cut the sense devices to 5.6 um and moved the bias to rppd, which put `vrst` at 53 mV at ff_hot (doc/ph_ring_sg13g2.md).

Since the SG13G2 template exists, the SG13G2 seed calibrates as the SKY130 one does (design/sg13g2/seed_report.md). The seed also writes the sense device's and the reset switch's types and the resistor's width, which the SG13G2 template reads.

## Variants

A kit file may hold variants of its [seed] table, `[seed.variant.NAME]`, whose keys replace the table's, and `kabringsizer KIT seed --variant NAME` writes `design/KIT_NAME/`. An undescribed variant is a clear error that lists the described ones. SG13G2 has one, `hv_sense`, the rival of the specified block with sg13_hv_nmos sense devices (design review, finding 17): the hv device at L = 0.45 um, its gate capacitance of 1.95 fF/um2 at V_G = 0.35 V (one AC run of a 2/1 device at tt), no gate current, an lv reset switch, and a hold leakage of 3.5 fA, the largest current into `fg` of the variant's first schematic run at 37 C. `make seed` makes it again beside the two kits' seeds.

## SKY130 seed on the schematic

`make seed-compare` runs ph_sweep and supply with `signoff sim ... --schematic` on the hand-sized block (`design=sky130`) and on the seed (`design=sky130_seed`). The figures below come from that run on 2026-12-24 at 38fbd05 with the seed of that commit's run. The schematic has no wiring, so both blocks run faster than after extraction.

| Row | Corner | Hand-sized | Seed |
|---|---|---|---|
| sensitivity (%, at least 20) | tt | 34.80 | 30.26 |
| | ss_cold | 37.97 | 33.49 |
| | ff_hot | 30.37 | 27.09 |
| | sf | 36.88 | 31.84 |
| | fs | 30.60 | 28.31 |
| linearity (at least 0.995) | tt | 0.99871 | 0.99853 |
| | ss_cold | 0.99947 | 0.99901 |
| | ff_hot | 0.99977 | 0.99947 |
| | sf | 0.99901 | 0.99883 |
| | fs | 0.99908 | 0.99907 |
| supply_current (uA, at most 5) | tt | 1.441 | 2.492 |
| | ss_cold | 0.973 | 1.741 |
| | ff_hot | 2.361 | 3.954 |
| | sf | 1.306 | 2.322 |
| | fs | 1.602 | 2.705 |
| supply_shift (%, at most 2) | tt | 0.289 | 0.278 |
| | ss_cold | 0.327 | 0.236 |
| | ff_hot | 0.312 | 0.205 |
| | sf | 0.370 | 0.265 |
| | fs | 0.418 | 0.328 |

The seed meets every row of the two benches at every corner on the schematic. Its supply current is 1.7 times the hand-sized block's, because the seed spends the whole budget of the architecture (0.25 uA of sense current, 100 nA of reference current), and its smallest step is 3 to 5 points lower. The ripple, powerup, reset and leakage benches and the extraction were not run on the seed.

Frequency of the seed at pH 4, 7 and 10 (MHz), predicted (each corner's pH 7 ratio times the estimate without wiring, design/sky130/seed_report.md) against simulated (ph_sweep above):

| Corner | Ratio at pH 7 | pH 4 predicted | simulated | pH 7 predicted | simulated | pH 10 predicted | simulated |
|---|---|---|---|---|---|---|---|
| tt | 1.659 | 1.481 | 1.372 | 0.440 | 0.441 | 0.144 | 0.120 |
| ss_cold | 1.520 | 0.716 | 0.656 | 0.182 | 0.183 | 0.051 | 0.044 |
| ff_hot | 1.098 | 2.471 | 3.261 | 1.233 | 1.233 | 8.558 | 0.430 |
| sf | 1.781 | 1.151 | 1.032 | 0.310 | 0.310 | 0.089 | 0.080 |
| fs | 1.179 | 1.718 | 1.980 | 0.686 | 0.687 | 0.442 | 0.212 |

The pH 7 figures agree within 0.3 %, as the calibration was made there on a deck of its own, which is also the second simulation of the calibration's frequency at one point. Elsewhere the misses have two causes:

- The estimate's step per pH is 37 % at every corner, from the sense current alone, where the schematic gives 27 to 33 %. Part of each stage delay is not starved (design note, Hand calculations), so the predictions run 8 to 20 % high at pH 4 and 10 at tt, ss_cold and sf.
- At ff_hot and fs, and most at ff_hot and pH 10, the estimate takes the foot as drained to ground before each fall. There the trip drop is small (the pull-up passes 20 nA with under 0.1 V of V_SG at ff_hot), the shared drop nearly equals it, and the estimate runs off (8.6 MHz against 0.43 MHz). The foot is not drained to ground when the swing is small, so this is a fault of the relation, not of the block.

## Tests

The step's code is split by what it does, and each part has tests of its own. `kabringsizer/seed.py` holds the sizing sequence and the entry, `run_seed`. The relations are plain functions in `kabringsizer/relations.py`, the headroom checks are in `headroom.py`, the calibration in `calibration.py`, seed.toml and the report in `seed_report.py`, and the readers of devices.json, the kit file's [seed] table and the limits, with the device figures, in `seed_inputs.py`.

`tests/test_seed.py` holds the inverse UICM to the UICM within 1e-6 in weak, moderate and strong inversion, the seed's current to one ngspice DC point per device type at its operating point within 20 %, the step per pH at tt to a hand calculation, every pick of a worst corner with unequal values in both orders, and a missing, garbled or truncated devices.json, a corner missing from it, a missing or garbled figure and the kit nokit, which fail and write nothing. `tests/test_relations.py` holds the relations to hand calculations, each just inside and just past its limit where it has one, and the small-signal frequency to the reference's Table 8. `tests/test_headroom.py` holds each headroom check just inside and just past its limit and with a NaN. `tests/test_seed_report.py` holds the step, supply, pull-up speed and hold drift rows just past their limits, the worst corner of the step and supply rows in both orders, a missing value, and the f0 table of the report. `tests/test_small_signal.py` is described above. `tests/test_calibration.py` holds the calibration's measurement to a square wave of known period and refuses a record with a column missing.

The DC points at tt, seed against ngspice (`seed_points` of tests/test_seed.py, run by hand at 047a82e):

| Kit | Sense | Follower | Pull-up | Mirror diode |
|---|---|---|---|---|
| SKY130 | -15.6 % | -2.0 % | +6.2 % | -0.6 % |
| SG13G2 | -3.5 % | -22.0 %, listed miss | -14.3 % | -10.4 % |

### Device records

The models' threshold and current per square depend on width, and the SKY130 models are binned by width and length (doc/characterisation.md, Widths and model bins). A device whose width the seed knows takes its figures from `bins.record`: the characterised record in the model bin that ngspice takes for its width and length, the nearest in length and then in width where several share the bin. A carried device's width is known from the start. A computed one is sized first from the record at the characterised width of 5 um, and each further pass takes the records of the widths the pass before gave, until C_fg, k, `vrst` and every computed width repeat (at most 8 passes; a seed still moving after that says so in its notes). A size whose bin holds no record stops the seed. The report's Device records table names the record and the bin of each device. On SKY130 the sense device and the follower take the 10 um records (bin 7 to 1010 um), the pull-up the 5 um record (bin 3 to 5 um) and the 2/4 um mirror diode the 2 um record; the seed converged in its passes. SG13G2's models have no bins, so every SG13G2 device takes the nearest length at 5 um, as before.

Before the records, the seed scaled the 5 um figures to every width, and the carried 2/4 um pfet_01v8 diode passed 160 nA in ngspice where those figures gave 100 nA (-38 % in the table's test at 38fbd05). From its bin's 2 um record it is within 1 %. Only the comparator's current is taken from that unit's absolute V_SG, because every mirror ratio is between equal units. On SG13G2 the finger relation above took the sense device from -33 % (the same test before 38fbd05, with fingers of at most 10 um) to -4 %. The SG13G2 follower stays 22 % low with fingers near 5 um, and its body term fits a DC run of V_GS against V_SB from 0 to 0.8 V at 300 nA and tt within 3 mV (2026-12-24, deck not kept), so the rest lies in the current at zero V_SB. It was not traced.

## Run time

Each seed runs its five calibration transients at once, about 4 s each on one core on SKY130. `make seed`, both kits with the comparison against the committed files, took 8.9 s of wall time and 13.9 s of user and system time held to two cores by taskset, at 38fbd05, when the SG13G2 seed ran no calibration. With the SG13G2 calibration and the hv variant it took 27.8 s of wall time and 70.9 s of user and system time on eight cores, on the changes that became caf3f4e. At bb2c46e, `make seed` held to two cores by taskset took 34.5 s of wall time and 57.6 s of user and system time for the three seeds with their calibrations. The seed tests (`tests/test_seed.py`, `test_relations.py`, `test_headroom.py`, `test_seed_report.py`, `test_small_signal.py` and `test_calibration.py`) took 21.7 s on one core at 391fb1b. The seeds thus add about 80 core-seconds to `.ci/run`. `make seed-compare` ran outside CI in about 6 minutes on eight cores.
