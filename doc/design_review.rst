Design review table
===================

Each row is a finding of the design review of the ph_ring plan, with the case that failed, its severity, the fix and the test or run that covers it. Rows 13 to 15 are the cases of the second review of the plan, rows 16 to 23 those of the review of the first SKY130 layout, with two findings of its benches, rows 24 to 27 those of the review of 7537312, rows 28 to 30 findings 15 to 17 of the design review's second round, on the SG13G2 schematic, rows 31 and 32 its findings 13 and 14, on the refinement step, rows 33 to 38 the review cases at 32f3890, with the third and fourth rounds' findings 18, 22 and 23, row 39 a ripple through the reset, and row 40 the conditions of a reset. "SG13G2 CI run" marks the sign-off that ``.ci/run`` made in a clean clone of 893c699, held to two cores (doc/ph_ring_sg13g2.md). "CI run at e00e844" marks the sign-off that ``.ci/run`` made in a clean clone of e00e844 on all eight cores, with one ripple reference a pH. "Open" names the issue that will cover a row. Figures without a run named come from the extracted run of the design note (signoff run of 2026-12-24 at 13865cc).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One virtual ground shared by all stages lets the ring set its own low level, and the sense device leaves saturation at pH 4.
     - high
     - A sense device in the foot of each stage (MS1 to MS5 on ``fg``).
     - ``tests/test_netlist.py`` (one sense device per stage); ph_sweep after extraction at every corner.
   * - 2
     - A stopped ring gives 0/0 in the step figure and NaN in r2, so a planted fault is voided instead of caught.
     - high
     - The post script applies the zero-frequency rules: a step between two zeros is 0 %, any zero sets r2 to 0, and no figure is NaN.
     - ``tests/test_measure.py`` and ``tests/test_windows.py`` (stopped ring, zeros, a sweep that ends on a stopped ring, garbled records). The faults feedback_open and floating_gate_short are caught by spec:sensitivity with figures of 0 % to 0.25 %.
   * - 3
     - A pull-up well on ``vdd`` puts the supply into the pull-ups through the body effect.
     - high
     - The ring's pull-ups sit in an n-well on ``vloc``, and the ``vdd`` pfets, the output comparator's among them, in wells of their own.
     - ``tests/test_netlist.py`` (bulk nets); LVS with bulk terminals; the supply bench at every corner (row 18).
   * - 4
     - A 1 us reset leaves ``fg`` far below ``vrst``, and the benches hid it by starting with ``fg`` at ``vrst``.
     - high
     - t_rst covers the charge of C_fg from 0.3 V of trapped charge at the replica current and the start of the bias and the follower stack at ss_cold and 1.62 V: 20 us until the bias decoupling of row 39, 50 us since (doc/ph_ring.md, Reset time). The first cut had 10 us (row 19). The bench starts from ``fg`` = 0 V.
     - Every bench starts every node at 0 V. The reset bench from 0 V and +-0.3 V of trapped charge at ss_cold: the three starts agree within 0.02 %, and the row reset_settling is met (row 19).
   * - 5
     - An nfet_01v8 follower needs about 0.75 V of V_GS, which leaves no headroom for the source that feeds ``vfol``.
     - high
     - nfet_01v8_lvt follower with L = 2 um. ``vfol`` is 1.25 to 1.35 V over ff, tt and ss in the design note's operating-point runs, so the feed keeps 1.62 V - 1.35 V = 0.27 V at the low supply at ss_cold (hand calculation). The powerup bench runs the block at 1.62 V at every corner.
     - doc/ph_ring.md, headroom section; ph_sweep at ss_cold. The seed's headroom checks at ss_cold and 1.62 V (feed over 4 phi_t + 50 mV, ``vloc`` at pH 4 over 0.72 V, 4 phi_t across each sense device), tested just inside and just past each limit in ``tests/test_headroom.py``; the SKY130 seed keeps 127.9, 44.8 and 40.3 mV (doc/sizing.md).
   * - 6
     - The SG13G2 ring at ss_cold on a 0.45 to 0.5 V rail is barely starved.
     - high
     - ``vloc`` of 0.6 V or more on SG13G2.
     - The SG13G2 seed's headroom checks at ss_cold and 1.08 V, with a pMOS-referenced ``vfol`` stack (doc/sizing.md). On the SG13G2 schematic the level diode was lengthened from 8.1 to 12 um, and ``vloc`` at ss_cold and 1.08 V is 0.664 V with the ring held and 0.650 V on average, 0.630 V at least, with the ring running at pH 4 (hand run); ph_sweep at ss_cold gives R-squared 0.99967 (SG13G2 CI run).
   * - 7
     - The SG13G2 reset switch leaks through a small negative V_GS.
     - high
     - sg13_hv_nmos reset switch, or 0.25 V of negative V_GS. On SKY130 the off switch sees V_GS = -``vrst``, 0.33 to 0.46 V (design note, operating point).
     - SKY130: the leakage bench and stretch row hold_drift at every corner at 37 C and 85 C. MR's channel carries about 2 aA, but its junction on ``fg`` draws 2.2 fA at 37 C and 285 fA at 85 C, so the reading drifts by up to 4.9 pH/min at 37 C and 566 pH/min at 85 C (row 23). SG13G2: MR is sg13_hv_nmos, with the reason in the template; the running-ring leakage bench reads every current into ``fg`` (row 29).
   * - 8
     - SG13G2 sense-gate tunnelling drifts ``fg`` by 3 to 5 mV per ms.
     - high
     - Measured and stated; a variant with sg13_hv_nmos sense devices as a stretch study.
     - The SG13G2 leakage bench with the ring running (row 29) and the hold_drift row, out of reach (row 28); the rival variant with sg13_hv_nmos sense devices in its own configuration (row 30). The sense devices were cut to 5.6/0.5 um, because the gates' current moved the ring within the supply bench at ff_hot (doc/ph_ring_sg13g2.md, Changes from the seed).
   * - 9
     - The plain weak-inversion current formula is 11 times low on SKY130.
     - medium
     - The ACM relations in the characterisation and the inverse UICM in the seed.
     - Characterisation: ``tests/test_acm.py`` recovers VT0, I_S and n from a synthetic UICM sweep within 1 %, and ``tests/test_characterise.py`` holds the UICM to an ngspice operating point at VT0 in saturation within 20 % for every device type (3.6 to 17.3 %). 0.1 V under VT0 the two SKY130 pMOS types miss by 26 and 37 % (listed misses, doc/characterisation.md), so the seed uses n at the operating point and takes pMOS currents from the saturation tables. The seed: ``tests/test_seed.py`` holds the inverse UICM to the UICM within 1e-6 and the seed's current to one ngspice DC point per device type at its operating point within 20 %.
   * - 10
     - With a shared virtual ground a minimum follower moved f by only 0.2 %, so the follower-shrunk fault would not be caught.
     - high
     - A foot per stage makes f follow 1/``vloc``. The patched copy is run before the entry is written.
     - The fault follower_shrunk is caught by spec:supply_shift: 3.97 % at ss_cold and 2.34 % at fs against 0.37 % to 1.23 % without it.
   * - 11
     - SG13G2 low-voltage MOS models are wrong for fingers wider than 10 um.
     - high
     - Every SG13G2 device split into fingers of 10 um or less, and the netlist generator refuses a wider finger.
     - ``kabringsizer.netlist.check_fingers`` refuses a finger over 10 um in every SG13G2 build; ``tests/test_netlist_sg13g2.py`` holds the committed netlist to it, with 10.01 um failing and 10.0 um passing for one finger and for 17.
   * - 12
     - 66 runs per kit at 60 s each do not fit CI on 2 cores.
     - medium
     - Each window lasts a set number of edges of ``out``, counted by pausing the simulation on each edge, so a fast corner or a fast faulty ring costs no more cycles than a slow one.
     - doc/performance.md: a whole sign-off on 2 cores took 898 s, 599 s of it benches and 299 s faults, and no run at tt takes 60 s.
   * - 13
     - The SG13G2 block loses its reading within milliseconds of reset through sense-gate tunnelling, while every bench measures within microseconds.
     - high
     - The SG13G2 block carries the gating row hold_drift at 37 C, and the rival with sg13_hv_nmos sense devices is sized and run beside it (rows 28 to 30).
     - The SG13G2 hold_drift row on the schematic, in signoff/pending as out of reach with three attempts (row 28).
   * - 14
     - The supply bench resets at each supply, so a shift of the replica current can cancel a shift of ``vloc``, while in use the block is reset at nominal supply and the supply moves later.
     - high
     - The supply bench also resets at nominal supply, then moves ``vdd`` by 5 us ramps with ``reset`` low, and reports the larger shift.
     - The supply bench reports the larger of both ways. Reset at 1.8 V and then moved, the shift is 0.37 % to 1.23 %, and reset at each supply 0.24 % to 0.40 %. Met at every corner (2.76 % and 5.19 % before the change of row 18).
   * - 15
     - No bench powers the block up from 0 V, so a dead start-up passes.
     - high
     - ph_sweep starts with every node at 0 V and ramps ``vdd`` from 0 V in 1 us, so the bias must start by itself at every corner after extraction. The powerup bench ramps ``vdd`` from 0 V in 100 us at 1.62 V and 1.8 V, holds the reset for t_rst and measures the pH 7 frequency; the project's own row powerup asks for at least 0.1 MHz, half the slowest corner's frequency in the first cut. Its extracted runs give 0.175 MHz (ss_cold, 1.8 V) to 1.22 MHz (ff_hot, 1.62 V). With the injector MSU3 deleted from the extracted decks of the earlier run, hand runs at tt (1.8 V), ss_cold (1.62 V) and ff_hot (1.62 V) gave 0 MHz.
     - The powerup row at every corner and both supplies; the fault startup_removed (MSU3 left out of the template) in the faults check.
   * - 16
     - ``fg`` floats, and at ngspice's default tolerance charge leaks off it numerically, so the sign-off figures came out too good (f at pH 10 8 % high at tt in a hand run of the earlier decks).
     - high
     - ``reltol=1e-4 trtol=1`` for every bench in the configuration's [spice] options, chosen by a convergence run against a run ten times tighter, and every figure run again.
     - doc/ph_ring.md, section Simulator tolerance: every figure within 0.2 % of f and 0.00003 of R-squared at tt.
   * - 17
     - A supply bench that ties the electrode's reference to vdd/2 moves ``sense`` with the supply and ``fg`` with it, so it measures the electrode and not the block.
     - medium
     - The supply and ripple benches hold the reference at half the nominal supply, as the patch's reference electrode is not biased from the chip.
     - The decks of both benches.
   * - 18
     - The supply row is missed when the block is reset at nominal supply and the supply moves later, as in use.
     - high
     - The supply bench runs both ways and reports the larger. A change at each path's cause: ``r4`` and ``r5`` between ``vss`` shields away from the comparator's ``c3`` (1.93 to 0.04 fF), ``fg`` between ``vss`` shields (2.44 to 0.37 fF to ``vbp``), cascodes that hold the bias current within 0.1 % over the supply range at pH 7 and 10 (0.64 % at fs, pH 4 and 1.98 V), and the ring held while ``reset`` is high (doc/ph_ring.md, Supply rejection).
     - Supply bench at every corner, 0.37 % to 1.23 % against 2 %, both ways measured. Met.
   * - 19
     - The 10 us reset does not settle at ss, -20 C and 1.62 V: the follower stack is still low when reset falls, and ``fg`` is pulled up as the rails settle.
     - high
     - The reset bench runs at 1.62 V and 1.8 V, and our own row reset_settling asks for at most 1 % against a settled start. t_rst is now 50 us (row 4), and the ring stands still while ``reset`` is high (row 22).
     - Reset bench: 0.046 % at 1.62 V and 0.027 % at 1.8 V (CI run at dc1cf68; 5.91 % and 0.93 % with the first cut's 10 us). Met.
   * - 20
     - The ring locks to a ripple near a multiple of its period, so a ripple a little off 1 MHz can break the ripple row.
     - high
     - Our own row ripple_detuned runs the ripple bench at 0.95 us and 1.05 us periods at pH 4, 7 and 10.
     - 0.32 % at most (tt, pH 10) from two start phases half a ring period apart, against 1 %, and 1.15 % at ff_hot, pH 10 before. Met (sign-off at 98d22ef). The lock at twice the ring frequency is row 24.
   * - 21
     - The LEF view had dropped off the list of what is not built, because signoff judges no LEF until one is handed over.
     - low
     - The row ``kabringsizer:views:lef`` stands in signoff/pending until both kits' LEF views are written.
     - signoff/pending.
   * - 22
     - With reset high the ring ripples ``fg`` by about 2 mV through the switch, and the level caught when reset falls moves f by up to 6.6 % peak to peak at ss_cold, 1.62 V, whatever the reset time. Found by the reset bench.
     - high
     - MH holds ``r4`` at ``vloc`` while ``reset`` is high, so the ring stands still and ``fg`` is quiet at the release. The reset bench still averages its settled start over eight release phases.
     - Reset bench (printed as f_settled_spread_pct: 0.016 % at 1.62 V and 0.033 % at 1.8 V, against 6.6 % and 5.3 % before). Met with row 19.
   * - 23
     - Row 7 judged the reset switch by its channel, but on SKY130 the junction of MR's diffusion on ``fg`` leaks about 1000 times more, so a reading holds 0.1 pH for only 1.2 s at 37 C and 11 ms at 85 C. Found by the leakage bench.
     - high
     - Measured and stated, and gated at 37 C since row 25; a switch whose junction sees no voltage across it would lengthen the hold.
     - Leakage bench at every corner, 37 C and 85 C, compared at one point with a hand calculation from the operating-point currents (doc/ph_ring.md, Hold drift).
   * - 24
     - A ripple at twice the ring frequency pulls the ring past 1 %, by -1.08 to +1.03 % at ff_hot, pH 10 depending on the phase at which it starts, and no row ran that period.
     - high
     - Our own row ripple_locked runs the ripple at half the ring's period, taken for each burst from the reference run's rising edges within that burst's window, from four start phases an eighth of a ring period apart (a quarter ring period would repeat the ripple's phase), at pH 4, 7 and 10 at every corner, as four bursts in one transient against the reference that the plain and detuned runs of that pH share. Of four design attempts on the path through ``vbp`` and the ``vfol`` feed, three met the row after extraction at 0.70 to 0.79 % but left the bias settling past the reset (attempts 1 and 2, hand runs) or failed reset_settling and supply_shift (attempt 3, sign-off), and the fourth kept those rows and gave 1.47 % (doc/ph_ring.md, Ripple at twice the ring frequency). The block is kept as at 13865cc.
     - Open: 1.084 % at ff_hot and 1.009 % at fs, pH 10, against 1 % (CI run at e00e844; 1.078 % and 0.999 % with the period taken before the bursts, sign-off at 98d22ef), in signoff/pending with the attempts. The bench's measurement has unit tests with unequal phases in both orders, and at one point its phase method agrees with the zero-crossing frequency inside each burst within 0.02 points.
   * - 25
     - The hold drift at body temperature gated nothing, so a change of the switch's diffusion or of C_fg that made it ten times worse would pass.
     - medium
     - Our own row hold_drift holds the drift at 37 C to 6 pH/min, 0.1 pH within 1 s, and the 85 C figure is the stretch row hold_drift_hot. The design note says what limits the hold and what a longer one would take.
     - Leakage bench at every corner: 3.89 to 4.95 pH/min at 37 C. Met (sign-off at 98d22ef).
   * - 26
     - No script checked the guard ring, so a layout change that opened it would pass.
     - medium
     - ``scripts/check_guard_ring.py`` reads the GDS and fails unless a closed annulus of substrate taps on ``vss`` encloses every device of ``ph_ring_osc``. ``make sky130`` runs it on every build.
     - ``tests/test_guard_ring.py`` (clean, gap, no ring, floating, device outside, wider ring, missing and garbled files, the built layout); the fault guard_ring_gap, caught by the check as its command.
   * - 27
     - The supply bench's moved-supply figure of 1.23 % (fs, pH 4, 1.98 V) holds the recovery of ``vloc`` after the 5 us ramp, not only the static shift.
     - low
     - The bench stays as strict. The design note gives the settled figure beside it and the recovery time of ``vloc`` after a 10 % step.
     - Hand copies of the supply deck: 0.71 % at most over every corner with ten settling edges and 0.68 % with 5 us and five edges; at fs, pH 4, 1.98 V 2.62, 1.23, 0.76 and 0.60 % with 0, 3, 6 and 10 settling edges. After a 10 % step ``vloc`` comes within 1 mV in 3.0 us and 0.2 mV in 4.7 us (doc/ph_ring.md, Supply rejection).

   * - 28
     - The SG13G2 hold-drift row allows about 3 fA into ``fg``, and the specified sg13_lv_nmos sense gates draw tens of fA to pA, so the row is out of reach, and inside a smallest-margin objective it would always win (design review, finding 15).
     - high
     - The row stays gating and measured, with the bound in the design note as the analysis, three attempts in the row's out_of_reach list and its best figure in signoff/pending.
     - The leakage bench at every corner at 37 C: 171 pH/min at ss_cold to 2013 pH/min at ff_hot, 498 pH/min at tt (SG13G2 CI run). Attempts: 1957 pH/min at tt with the seed's gates, 498 pH/min at tt with a sixth of the gate area and the rppd bias, 322 pH/min at tt with C_S and C_G grown 1.6 times (doc/ph_ring_sg13g2.md, Hold drift).
   * - 29
     - The SG13G2 sense gates' current depends on the drain voltage and changes sign, so an operating point, which freezes the ring, gives a drift wrong in size and sign (design review, finding 16).
     - high
     - ``benches/leakage_ring.sp`` holds ``fg`` on its set point while the ring runs and averages the current into ``fg`` over at least 20 whole periods at pH 4 and pH 10, each gate's share read at its drain's voltage from a table swept with every foot held together; ngspice's current through the hold and the slope of a floating ``fg`` at pH 4 are printed beside it.
     - ``tests/test_leakage_ring.py``: hand cases against the table, the figure between those at every drain at 0 V (-348 fA) and at ``vloc`` (+773 fA) at tt, 37 C and pH 4, and each limit just inside and just past. At tt and pH 4 the three methods give -274, -200 and -261 fA (hand run, doc/ph_ring_sg13g2.md, Hold drift).
   * - 30
     - CI time: the SG13G2 benches, the rival variant and the calibration runs could take CI past its hour on two cores (design review, finding 17).
     - high
     - The rival variant has its own configuration, run outside CI. The SG13G2 configuration keeps ngspice's default trtol after a convergence run, and the SG13G2 sign-off runs alongside the rest of ``make test``. The ripple bench runs every period of a pH against one reference, in one run a corner, and the SKY130 configuration solves with KLU after a convergence run that showed the same figures within the tolerance's spread.
     - doc/performance.md: ``.ci/run`` held to two cores took 49 min 40 s (2980 s, 5719 s of user time) at 134ce83 and 45 min 14 s (2714 s, 5193 s) at 3af4163, against 67 min 41 s at 893c699, with every row, corner, pH, start phase and sample kept. The 45 minutes or less that the third round's finding 18 asks for before the SG13G2 layout are not reached in the first run and only just missed in the second.
   * - 31
     - A smallest margin normalised by each row's limit caps R-squared at (1 - 0.995) / 0.995 = 0.005, so the search would see a design with R-squared 0.999 and a 1.99 % supply shift as one with 0.5 % and leave supply, ripple, current and step at their limits (design review, finding 13).
     - high
     - Each row has a scale of its own in the kit file (``[refine.scales]``): R-squared counts from 0.995 in units of 0.005, the others in units of their limits. The supply and ripple rows are held on the schematic to a guard band set from the wiring comparison (row 32).
     - ``tests/test_aggregate.py``: R-squared 0.999 against a 1.9 % supply shift in both orders names the supply row as the worst (margins 0.8 and 0.05), every pick in both orders, values just past each limit, and missing, NaN, infinite and non-numeric figures, which fail. The planted fault aggregation_swap exchanges min and max and is caught by these tests.
   * - 32
     - A wiring allowance to ground cannot show the coupling that moved the first extracted supply figure: 2.44 fF from ``fg`` to ``vbp`` is worth 0.35 to 1.3 % of f over the supply range, and the same capacitance to ground 0 % (design review, finding 14).
     - high
     - ``make wiring`` writes a per-net report of the last extraction (``design/sky130/wiring.toml``) with each net's wiring to ground and the named pairs (``fg`` to ``vbp``, ``vdd`` and ``sense``, ``vloc`` to ``vdd``, the comparator's inputs to its outputs), and every SKY130 trial places them. SG13G2 has no extraction yet, so its trials place none and take the SKY130 guard band.
     - ``make wiring-compare`` at 09718f3 on the hand-sized block: supply shift at fs 0.418 % on the schematic, 0.788 % with the wiring and 1.225 % extracted, ripple at sf 0.0154, 0.0742 and 0.107 %, locked ripple at ff_hot 0.601, 1.077 and 1.084 %. The guard band holds the supply row to 0.64 and the ripple rows to 0.69 and 0.99 of their limits (doc/refinement.md, Wiring). ``tests/test_wiring.py`` covers the report, its roles on a ring of another stage count and garbled input.
   * - 33
     - ``.ci/run`` held to two cores took 67 min 41 s at 893c699, and the SG13G2 layout will move every SG13G2 row onto an extraction and add four faults (review cases at 32f3890, case 1, and the third round's finding 18).
     - high
     - One ripple reference a pH serves every rippled run, and the reference now stops a ring period after the last edge a rippled run compares. Every row, corner, pH, start phase and sample is kept. A fault cannot be narrowed to one corner, because signoff names a spec item by its row only. A larger step and state snapshots were tried and rejected, each for moving a figure by more than 0.02 points.
     - doc/performance.md, sections One ripple reference a pH and Cuts for two-core CI within 45 minutes. The shorter reference saves about 50 core-seconds with every figure unchanged. ``.ci/run`` held to two cores in a fresh clone of 6a45162 took 39 min 21 s (2361 s, 4522 s of user time), and 42 min 41 s (2561 s, 4917 s) at f139899, within the 45 minutes. At 6634494, with the same sign-off benches, it took 46 min 1 s (2761 s, 5276 s) on a machine where one SKY130 ripple deck ran 1.38 times slower than in an earlier timing, a miss of 61 s, and 80 min 46 s (4846 s, 9343 s) at 533f49f on a machine where that deck ran 1.88 times slower, with a second CI run on the other six cores for its first 35 minutes, and 70 min 29 s (4229 s, 8139 s) at 3ce0632 alone on that machine (doc/performance.md, Two-core CI after the refinement step). The 45 minutes are open: they were met in the first two runs, whose machines were not timed on that deck, and missed on the slower machines, where the last two runs also missed CI's 60 minutes. The same runs found the SKY130 ripple figures moving with reltol (ripple_locked at ss_cold 0.392 % at 1e-4 and 0.133 % at 1e-5).
   * - 34
     - The seed's small-signal frequency left out the pull-down, and read gm/ID at the weak-inversion peak and gds from a DIBL estimate (review cases at 32f3890, case 2).
     - medium
     - f0 follows the reference's equations 58 and 59 at the ring's DC point, with every g term read at its device's own inversion level and VDS. The fraction of equation 59 is read as the reference's Annex E derives it, kappa = 1 / (N (gm_sn + gds_n) / (gm_I + gds_I) + 1), which gives the 19 kHz of its Table 8 where the other reading gives 52 kHz. The report prints f0 and the ratio of the calibrated estimate to it at each corner.
     - ``tests/test_small_signal.py``: the DC point against an ngspice stage, and gm, gds and gm_sn of each device a kit within a factor of 1.5 of an ngspice operating point, so that a factor of 2 fails. The SG13G2 pull-up's gds is 2.8 times low, a listed miss, because devices.json holds no output conductance at the operating VDS. f0 lies 3.8 to 48 times under the simulated ring (doc/sizing.md).
   * - 35
     - The refinement could hand the layout a size off the kit's grid, and an IHP PCell finger under 0.3 um off the 10 nm grid draws no contacts (review cases at 32f3890, case 3, and the third round's finding 22).
     - high
     - The search draws every width and length on the kit's grid, 5 nm on SKY130 and 10 nm on SG13G2, and on SG13G2 it draws a finger's width, so a device of several fingers stays on the grid.
     - ``tests/test_refine.py``: twelve TPE candidates of each kit on the grid and inside their bounds. Open: the SG13G2 layout generator's refusal of an off-grid finger, tested at 0.15 and 0.155 um, comes with that generator (the SG13G2 layout issue).
   * - 36
     - The seed was one class of 362 lines holding relations, headroom checks, calibration and report (review cases at 32f3890, case 4).
     - low
     - The seed is split into ``seed_inputs.py``, ``relations.py``, ``headroom.py``, ``calibration.py`` and ``seed_report.py``, with ``seed.py`` as the entry.
     - ``tests/test_relations.py``, ``tests/test_headroom.py``, ``tests/test_seed_report.py`` and ``tests/test_calibration.py``. ``make seed`` gave the committed seeds but for the run line after the split (daa647c).
   * - 37
     - A solver step made a false gm/ID peak of 36.265 /V at 0.085 V for sg13_lv_nmos at ss_cold, and no single tolerance serves every SG13G2 device (review cases at 32f3890, case 5, and the fourth round's finding 23).
     - high
     - ``python -m kabringsizer.convergence KIT`` tries seven settings on every device type at every corner, the kit file sets the options per device type, and the extraction refuses a sweep whose current steps back or falls. SKY130 takes abstol=1e-16 reltol=1e-6 gmin=1e-16, and SG13G2 one setting for each of its three types.
     - ``tests/test_acm.py`` and ``tests/test_characterise.py``: a step of 0.19 % passes, 0.21 % and 1.35 % fail, a raised point and a falling current fail, and the larger of two jumps is named in either order. The new devices.json passes the refusal in every sweep, and sg13_lv_nmos at ss_cold, L = 0.13 um now peaks at 35.397 /V at 0.335 V (doc/characterisation.md).
   * - 38
     - Short SKY130 devices change model bin with width, and per square a 4/0.15 um nfet carries 28 % more current at ff_hot than a 5/0.15 um one, so a figure scaled from 5 um is off (review cases at 32f3890, case 6).
     - medium
     - SKY130 devices are characterised also at the widths the block uses, and ``bins.record`` returns the record of the model bin ngspice takes for a size, with bin edges read from the kit's model files. The 5/0.15 um device was found in the 3 to 5 um bin, the same as 4/0.15 um, so the 28 % lies inside one bin and the block's own widths are characterised. The seed takes each device's figures from ``bins.record`` at the width it sizes, passing again until the widths repeat, and its report names each record and bin (047a82e); the SKY130 seeds were made again from it.
     - ``tests/test_characterise.py``: ngspice's own card choice at 11 edge sizes, lookups at the 3, 5 and 7 um edges on L = 0.15, and every transistor of sizes.toml and seed.toml found in its bin at every corner. ``tests/test_seed.py``: the seed's device at 3, 3.001, 4 and 5 um on L = 0.15 at ff_hot takes the 2, 4, 4 and 5 um record, 5.001 um (a bin without a record) stops the seed, the last pass's records lie in the bins of its sizes, and the report names the sense device's record. The 2/4 um mirror diode's DC point moved from 38 % low, a listed miss, to within 1 % of ngspice.

   * - 39
     - A ``vdd`` ripple in reset moved ``vrst``, frozen on ``fg`` at release: 2.75 %.
     - high
     - MBQ switches 1.8 pF from ``vbp`` to ``vdd`` in reset; t_rst 50 us.
     - Ripple bench through the reset: 0.70 % (CI run at dc1cf68).
   * - 40
     - Reset at pH 4, a 15 us second reset or a brown-out stopped the ring or moved the reading 35 % (runs on the 500e38d extraction).
     - medium
     - README: reset at pH 7, t_rst every time, brown-out not covered.
     - Documents only.

Not found at fault in the first review: the SG13G2 follower, charge injection, the supply-current budget, the area and kT/C noise. The ripple bench and the beta multiplier's start-up were not checked in that round. The level shifter of the plan's output stage has since been replaced by a comparator on ``vdd`` (design note, output comparator).
