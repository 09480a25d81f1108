* ph_sweep: reset at pH 7 from fg = 0 V, then pH 4 to 10 in unit steps

.param t_rst = 50u
.param t_ramp = 1u
.param edge = 10n

* ELECTRODE AT ALPHA = 1, SENSE AT VDD/2 AT PH 7
.model electrode isfet_electrode gamma = -0.4166 c_dl = 0
vref ref 0 {vdd / 2}
nel ref sense ph electrode
vph ph 0 dc 7

* SUPPLY, RESET AND LOAD
* Every node starts at 0 V and the supply ramps up, so the bias must start by itself.
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
vreset reset 0 pwl(0 0 {t_ramp} {vdd} {t_rst} {vdd} {t_rst + edge} 0)
cload out 0 50f
xdut vdd 0 sense reset out ph_ring

.control
* Each pH lasts a set number of rising edges of out, not a set time, so that every corner
* and a fast faulty ring cost the same few cycles.  The run pauses on each edge and the pH
* source is changed during a pause.  A level that has not given its edges by the time a
* ring at the frequency floor would have ends the sweep there.
let cycles = 9
let slowest = 0.1meg
let steepest = 1.7

* reset
stop when v(reset) > 0.5
tran 2n 10m 0 50n uic
delete all
stop when v(reset) < 0.5
resume
let vmid = v(vdd)[length(time) - 1] / 2

* staircase
foreach level 4 5 6 7 8 9 10
  alter vph dc = $level
  let cap = time[length(time) - 1] + (cycles + 1) / (slowest * steepest ^ (7 - $level))
  let edges = 0
  delete all
  stop when v(out) < $&vmid
  stop when time > $&cap
  resume
  while edges < cycles
    delete all
    stop when v(out) > $&vmid
    stop when time > $&cap
    resume
    delete all
    stop when v(out) < $&vmid
    stop when time > $&cap
    resume
    if time[length(time) - 1] > cap
      break
    end
    let edges = edges + 1
  end
  if edges < cycles
    break
  end
end

delete all
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ph_sweep.dat v(out) v(ph) v(reset) v(vdd) i(vsupply)
.endc
.end
