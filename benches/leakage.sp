* leakage: currents into fg with reset low at pH 4 and pH 10, and the charge per pH that sense puts on fg

* ELECTRODE AT ALPHA = 1, SENSE AT VDD/2 AT PH 7
.model electrode isfet_electrode gamma = -0.4166 c_dl = 0
vref ref 0 dc {vdd / 2} ac 1
nel ref sense ph electrode
vph ph 0 dc 7

* SUPPLY, RESET AND LOAD
vsupply vdd 0 dc {vdd}
vreset reset 0 dc {vdd}
cload out 0 50f
xdut vdd 0 sense reset out ph_ring

* HOLD ON FG
* Bench only: vhold sets fg through rhold where a reset at pH 7 and a later pH step would leave it,
* and the current through vhold is then the sum of every DC current into fg.
vhold hold 0 dc 0
rhold hold xdut.fg 1e15

.control
* gmin is set far below its default of 1e-12 S because ngspice places it across every junction,
* and on fg alone it would draw 0.4 pA against a junction leakage of a few fA.
option gmin=1e-24

* rhold is 1 GOhm during the holds, not less, because the current is read from the drop across it
* and a drop near the last digit of v(fg) is lost in rounding. At 10 kHz it is still open against C_fg.
let f_ac = 10k
let r_hold = 1g
let r_short = 1

* Values are kept in the const plot, which every later analysis can read.
* vrst, reset high, hold open
op
set run = $curplot
setplot const
let vrst = {$run}.v(xdut.vrst)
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

* currents into fg after a step from pH 7
* The second op moves vhold by the drop that the first found across rhold, so that fg sits on its set point.
alter rhold = r_hold
let fg_set_ph4 = vrst + k * (sense_ph4 - sense_ph7)
alter vph dc = 4
alter vhold dc = fg_set_ph4
op
alter vhold dc = fg_set_ph4 - i(vhold) * r_hold
op
set run = $curplot
setplot const
let fg_ph4 = {$run}.v(xdut.fg)
let il_ph4 = {$run}.i(vhold)

let fg_set_ph10 = vrst + k * (sense_ph10 - sense_ph7)
alter vph dc = 10
alter vhold dc = fg_set_ph10
op
alter vhold dc = fg_set_ph10 - i(vhold) * r_hold
op
set run = $curplot
setplot const
let fg_ph10 = {$run}.v(xdut.fg)
let il_ph10 = {$run}.i(vhold)

set numdgt=12
print vrst sense_ph4 sense_ph7 sense_ph10 f_ac fg_ac sense_ac hold_ac > leakage.txt
print fg_set_ph4 fg_ph4 il_ph4 fg_set_ph10 fg_ph10 il_ph10 >> leakage.txt
.endc
.end
