Design review table
===================

Each row is a finding of the design review of the ph_ring plan, with the case that failed, its severity, the fix and the test or run that covers it. Rows 13 to 15 are the cases of the second review of the plan. "Open" names the issue that will cover a row.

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
     - ``tests/test_measure.py`` (stopped ring, zeros, garbled records). The feedback-open fault is open (issue 3).
   * - 3
     - A pull-up well on ``vdd`` puts the supply into the pull-ups through the body effect.
     - high
     - The ring's pull-ups sit in an n-well on ``vloc``, and the ``vdd`` pfets, the output comparator's among them, in wells of their own.
     - ``tests/test_netlist.py`` (bulk nets); LVS with bulk terminals. The supply bench is open (issue 3).
   * - 4
     - A 1 us reset leaves ``fg`` far below ``vrst``, and the benches hid it by starting with ``fg`` at ``vrst``.
     - high
     - t_rst = 10 us from the charge of C_fg at the replica current at ss_cold, from 0.3 V of trapped charge, plus five time constants and the bias start-up (doc/ph_ring.md). The bench starts from ``fg`` = 0 V.
     - ph_sweep starts every node at 0 V. The reset bench with +-0.3 V of trapped charge is open (issue 3).
   * - 5
     - An nfet_01v8 follower needs about 0.75 V of V_GS, which leaves no headroom for the source that feeds ``vfol``.
     - high
     - nfet_01v8_lvt follower with L = 2 um. ``vfol`` is 1.24 to 1.39 V over ff, tt and ss in the design note's operating-point runs, so the feed keeps 1.62 V - 1.39 V = 0.23 V at the low supply at ss_cold (hand calculation). The powerup bench runs the block at 1.62 V at every corner.
     - doc/ph_ring.md, headroom section; ph_sweep at ss_cold. The seed's check is open (issue 4 and later).
   * - 6
     - The SG13G2 ring at ss_cold on a 0.45 to 0.5 V rail is barely starved.
     - high
     - ``vloc`` of 0.6 V or more on SG13G2.
     - Open: the SG13G2 block is not drawn.
   * - 7
     - The SG13G2 reset switch leaks through a small negative V_GS.
     - high
     - sg13_hv_nmos reset switch, or 0.25 V of negative V_GS. On SKY130 the off switch sees V_GS = -``vrst``, 0.35 to 0.48 V.
     - Open: the leakage bench (issue 3) and the SG13G2 block.
   * - 8
     - SG13G2 sense-gate tunnelling drifts ``fg`` by 3 to 5 mV per ms.
     - high
     - Measured and stated; a variant with sg13_hv_nmos sense devices as a stretch study.
     - Open: the SG13G2 block. See row 13.
   * - 9
     - The plain weak-inversion current formula is 11 times low on SKY130.
     - medium
     - The ACM relations in the characterisation and the inverse UICM in the seed.
     - Open (issue 4).
   * - 10
     - With a shared virtual ground a minimum follower moved f by only 0.2 %, so the follower-shrunk fault would not be caught.
     - high
     - A foot per stage makes f follow 1/``vloc``. The patched copy is run before the entry is written.
     - Open (issue 3).
   * - 11
     - SG13G2 low-voltage MOS models are wrong for fingers wider than 10 um.
     - high
     - Every SG13G2 device split into fingers of 10 um or less, and the netlist generator refuses a wider finger.
     - Open: the SG13G2 netlist.
   * - 12
     - 66 runs per kit at 60 s each do not fit CI on 2 cores.
     - medium
     - Each pH step lasts a set number of cycles at the slowest expected frequency for its pH, taken from the extracted run at ss_cold. One ph_sweep run takes 38 to 41 s on one core with the model load; ``.ci/run`` on a clean clone, limited to 2 cores, took 4 min 31 s on 2026-12-23 with the powerup bench and its fault.
     - doc/ph_ring.md, bench timing. The timed sign-off on 2 cores is open (issue 3).
   * - 13
     - The SG13G2 block loses its reading within milliseconds of reset through sense-gate tunnelling, while every bench measures within microseconds.
     - high
     - Not built yet. The SG13G2 block will carry a hold-drift figure in an own gating row, and sg13_hv_nmos sense devices are to be weighed for the signed-off block.
     - Open: the SG13G2 block; listed under ``ph_ring_sg13g2:*``.
   * - 14
     - The supply bench resets at each supply, so a shift of the replica current can cancel a shift of ``vloc``, while in use the block is reset at nominal supply and the supply moves later.
     - high
     - Not built yet. The supply bench will also reset at nominal supply and then move ``vdd`` with ``reset`` low, and report the larger shift.
     - Open (issue 3); listed under ``ph_ring_sky130:spec:supply_shift``.
   * - 15
     - No bench powers the block up from 0 V, so a dead start-up passes.
     - high
     - ph_sweep starts with every node at 0 V and ramps ``vdd`` from 0 V in 1 us, so the bias must start by itself at every corner after extraction. The powerup bench ramps ``vdd`` from 0 V in 100 us at 1.62 V and 1.8 V, holds the reset for t_rst and measures the pH 7 frequency; the project's own row powerup asks for at least 0.1 MHz, half the slowest corner's. Its extracted runs give 0.206 MHz (ss_cold, 1.62 V) to 1.41 MHz (ff_hot, 1.8 V). With the injector MSU3 deleted from the extracted decks, hand runs at tt (1.8 V), ss_cold (1.62 V) and ff_hot (1.62 V) gave 0 MHz.
     - The powerup row at every corner and both supplies; the fault startup_removed (MSU3 left out of the template) in the faults check.

Not found at fault in the first review: the SG13G2 follower, charge injection, the supply-current budget, the area and kT/C noise. The ripple bench and the beta multiplier's start-up were not checked in that round. The level shifter of the plan's output stage has since been replaced by a comparator on ``vdd`` (design note, output comparator).
