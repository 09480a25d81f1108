* leakage_ring: currents into fg with reset low and the ring running at pH 4 and pH 10

* The sense gates of sg13_lv_nmos draw a current that depends on their drain voltage and changes
* sign (design review, finding 16), so an operating point, which freezes each foot node at one
* voltage, gives the wrong drift. Here fg is held at its set point while the ring runs, and the
* current into fg is averaged over whole ring periods. The bench also gives the same current against
* the voltage of every foot node held together from 0 V to vloc, and the slope of a floating fg at
* pH 4 as a second method.

* ELECTRODE AT ALPHA = 1, SENSE AT VDD/2 AT PH 7
.model electrode isfet_electrode gamma = -0.4166 c_dl = 0
vref ref 0 dc {vdd / 2} ac 1
nel ref sense ph electrode
vph ph 0 dc 7

.param t_rst = 50u
.param edge = 10n

* SUPPLY, RESET AND LOAD
* reset is high in the operating points; in a transient it falls after t_rst and the ring starts.
vsupply vdd 0 dc {vdd}
vreset reset 0 dc {vdd} pwl(0 {vdd} {t_rst} {vdd} {t_rst + edge} 0)
cload out 0 50f
xdut vdd 0 sense reset out ph_ring

* HOLD ON FG
* Bench only: vhold sets fg through rhold, and the current through vhold is the current that the
* block puts into fg.
vhold hold 0 dc 0 ac 0
rhold hold xdut.fg 1e15

* FOOT AND RING HOLDS
* Bench only: each foot node, the drain of a sense device, can be tied to vfoot, and each ring node
* to 0 V, which stops the ring in one state; with the ring nodes free the odd ring has no stable
* operating point and the sweep fails to converge at some foot voltages. A ring of fewer than seven
* stages leaves the extra resistors on nodes of their own, which carry no current.
vfoot foot 0 dc 0
vring ring 0 dc 0
rring1 ring xdut.r1 1e15
rring2 ring xdut.r2 1e15
rring3 ring xdut.r3 1e15
rring4 ring xdut.r4 1e15
rring5 ring xdut.r5 1e15
rring6 ring xdut.r6 1e15
rring7 ring xdut.r7 1e15
rfoot1 foot xdut.f1 1e15
rfoot2 foot xdut.f2 1e15
rfoot3 foot xdut.f3 1e15
rfoot4 foot xdut.f4 1e15
rfoot5 foot xdut.f5 1e15
rfoot6 foot xdut.f6 1e15
rfoot7 foot xdut.f7 1e15

.control
* gmin is set far below its default of 1e-12 S because ngspice places it across every junction,
* and on fg alone it would draw 0.4 pA. The current through vhold is a solution of the run and
* holds only to abstol, so the operating points take 1e-18 A. The transients take 1e-15 A, as 1e-18 A
* stalls them; at tt, 37 C and pH 4, with the seed's sense devices, their average ran from -286 to
* -360 fA over abstol of 1e-12 to 1e-17 A and reltol of 1e-5 (SG13G2 design note, Hold drift).
option gmin=1e-24
option abstol=1e-18

let f_ac = 10k
let r_hold = 1g
let r_short = 1
let r_open = 1e15
let r_tie = 1
let r_table = 1meg

* Each running record holds settle rising edges of out, then cycles whole periods. A level that
* has not given its edges by the time a ring at the frequency floor would have ends the run.
let settle = 4
let held_cycles = 24
let float_cycles = 24
let slowest = 0.1meg
let steepest = 1.7

set wr_singlescale
set wr_vecnames
option numdgt=12

* Values are kept in the const plot, which every later analysis can read.
* vrst, reset high, hold open
op
set run = $curplot
setplot const
let vrst = {$run}.v(xdut.vrst)
let vloc = {$run}.v(xdut.vloc)
let sense_ph7 = {$run}.v(sense)

* electrode slope
alter vph dc = 4
op
set run = $curplot
setplot const
let sense_ph4 = {$run}.v(sense)

alter vph dc = 10
op
set run = $curplot
setplot const
let sense_ph10 = {$run}.v(sense)

* coupling k, reset low, fg held at vrst for DC only
alter vph dc = 7
alter vreset dc = 0
alter vhold dc = vrst
alter rhold = r_hold
ac lin 1 $&f_ac $&f_ac
set run = $curplot
setplot const
let fg_ac = mag({$run}.v(xdut.fg))
let sense_ac = mag({$run}.v(sense))
let k = fg_ac / sense_ac

* charge per volt of sense, fg held for AC as well
alter rhold = r_short
ac lin 1 $&f_ac $&f_ac
set run = $curplot
setplot const
let hold_ac = mag({$run}.i(vhold))

* the whole capacitance of fg, from the hold alone with sense held
alter @vref[acmag] = 0
alter @vhold[acmag] = 1
ac lin 1 $&f_ac $&f_ac
set run = $curplot
setplot const
let fg_cap_ac = mag({$run}.i(vhold))
alter @vhold[acmag] = 0
alter @vref[acmag] = 1

let fg_set_ph4 = vrst + k * (sense_ph4 - sense_ph7)
let fg_set_ph10 = vrst + k * (sense_ph10 - sense_ph7)

* CURRENT AGAINST THE FOOT VOLTAGE, RESET LOW
* fg is held on its set point, the ring nodes at 0 V, and every foot node is swept together from
* 0 V to vloc. Of the currents into fg only the sense gates' depends on the drains, so the table
* gives each gate's current at every drain voltage that the running ring passes through, with the
* switch's leakage on top. fg is held through 1 MOhm, not 1 Ohm: a point that converges wrongly
* then shows as fg off its set point, where through 1 Ohm it gave -82 nA and fg on its set point.
alter rhold = r_table
alter rfoot1 = r_tie
alter rring1 = r_tie
alter rfoot2 = r_tie
alter rring2 = r_tie
alter rfoot3 = r_tie
alter rring3 = r_tie
alter rfoot4 = r_tie
alter rring4 = r_tie
alter rfoot5 = r_tie
alter rring5 = r_tie
alter rfoot6 = r_tie
alter rring6 = r_tie
alter rfoot7 = r_tie
alter rring7 = r_tie
let foot_step = vloc / 24
foreach level 4 10
  alter vph dc = $level
  alter vhold dc = fg_set_ph{$level}
  dc vfoot 0 $&vloc $&foot_step
  wrdata leakage_ring_table_ph{$level}.dat v(foot) i(vhold) v(xdut.fg)
  destroy $curplot
end
alter vfoot dc = 0
alter rfoot1 = r_open
alter rring1 = r_open
alter rfoot2 = r_open
alter rring2 = r_open
alter rfoot3 = r_open
alter rring3 = r_open
alter rfoot4 = r_open
alter rring4 = r_open
alter rfoot5 = r_open
alter rring5 = r_open
alter rfoot6 = r_open
alter rring6 = r_open
alter rfoot7 = r_open
alter rring7 = r_open

* RUNNING RING
* fg is held through r_short at its set point from the start, reset falls after t_rst and the ring
* runs. The last run lets fg float from the last settling edge on.
alter vreset dc = vdd
alter rhold = r_short
option abstol=1e-15
set runs = ( ph4 ph10 float )
set levels = ( 4 10 4 )
foreach number 1 2 3
  set run = $runs[$number]
  set level = $levels[$number]
  setplot const
  let cycles = held_cycles
  if $number eq 3
    let cycles = float_cycles
  end
  alter vph dc = $level
  alter rhold = r_short
  alter vhold dc = fg_set_ph{$level}
  stop when v(reset) < 0.5
  tran 2n 10m 0 50n
  let cap = time[length(time) - 1] + (settle + cycles + 2) / (slowest * steepest ^ (7 - $level))
  let vmid = v(vdd)[length(time) - 1] / 2
  let edges = 0
  while edges < settle + cycles
    delete all
    stop when v(out) < $&vmid
    stop when time > $&cap
    resume
    delete all
    stop when v(out) > $&vmid
    stop when time > $&cap
    resume
    if time[length(time) - 1] >= cap
      break
    end
    let edges = edges + 1
    if edges eq settle
      if $number eq 3
        alter rhold = r_open
      end
    end
  end
  delete all
  wrdata leakage_ring_{$run}.dat v(out) i(vhold) v(xdut.fg) v(vdd) v(xdut.f1) v(xdut.f2) v(xdut.f3) v(xdut.f4) v(xdut.f5) v(xdut.f6) v(xdut.f7)
  destroy $curplot
end

print vrst vloc sense_ph4 sense_ph7 sense_ph10 f_ac fg_ac sense_ac hold_ac fg_cap_ac > leakage_ring.txt
print fg_set_ph4 fg_set_ph10 >> leakage_ring.txt
.endc
.end
