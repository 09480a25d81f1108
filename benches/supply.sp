* supply: vdd at 0.9, 1.0 and 1.1 times nominal at pH 4, 7 and 10

.param t_rst = 50u
.param t_ramp = 1u
.param edge = 10n
.param scale = 1

* ELECTRODE AT ALPHA = 1
* The patch's reference electrode is not biased from the chip's supply, so it stays at half the
* nominal supply while vdd moves.
.model electrode isfet_electrode gamma = -0.4166 c_dl = 0
vref ref 0 {vdd / 2}
nel ref sense ph electrode
vph ph 0 dc 7

* SUPPLY, RESET, LOAD AND WINDOW MARK
vsupply vdd 0 pwl(0 0 {t_ramp} {scale * vdd})
vreset reset 0 pwl(0 0 {t_ramp} {scale * vdd} {t_rst} {scale * vdd} {t_rst + edge} 0)
cload out 0 50f
vwin win 0 dc 0
rwin win 0 1k
xdut vdd 0 sense reset out ph_ring

.control
* Each window holds a set number of rising edges of out after a few settling edges, and v(win)
* carries the window's number from the first settling edge on.  A window that has not given its
* edges by the time a ring at the frequency floor would have ends the run.
let settle = 3
let cycles = 7
let slowest = 0.1meg
let steepest = 1.7
let slew = 5u

* HELD: RESET AT THE NOMINAL SUPPLY, THEN SLOW RAMPS WITH RESET LOW
stop when v(reset) > 0.5
tran 2n 10m 0 50n uic
delete all
stop when v(reset) < 0.5
resume
let nominal = v(vdd)[length(time) - 1]
let window = 0
let stopped = 0
foreach level 4 7 10
  alter vph dc = $level
  foreach factor 1.0 0.9 1.1
    let from = time[length(time) - 1]
    let target = $factor * nominal
    let now = v(vdd)[length(time) - 1]
    if abs(target - now) > 1m
      let at = from + slew
      alter @vsupply[pwl] = [ $&from $&now $&at $&target ]
      delete all
      stop when time > $&at
      resume
    end
    let vmid = target / 2
    let window = window + 1
    let cap = time[length(time) - 1] + (settle + cycles + 1) / (slowest * steepest ^ (7 - $level))
    let edges = 0
    alter vwin dc = $&window
    delete all
    stop when v(out) < $&vmid
    stop when time > $&cap
    resume
    while edges < settle + cycles
      delete all
      stop when v(out) > $&vmid
      stop when time > $&cap
      resume
      delete all
      stop when v(out) < $&vmid
      stop when time > $&cap
      resume
      if time[length(time) - 1] > cap
        let stopped = 1
        break
      end
      let edges = edges + 1
    end
    alter vwin dc = 0
    if stopped
      break
    end
  end
  if stopped
    break
  end
end
delete all
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata supply_held.dat v(out) v(win) v(vdd)

* RESET AT EACH SUPPLY
foreach factor 0.9 1.0 1.1
  alterparam scale = $factor
  reset
  stop when v(reset) > 0.5
  tran 2n 10m 0 50n uic
  delete all
  stop when v(reset) < 0.5
  resume
  let vmid = v(vdd)[length(time) - 1] / 2
  let window = 0
  let stopped = 0
  foreach level 4 7 10
    alter vph dc = $level
    let window = window + 1
    let cap = time[length(time) - 1] + (settle + cycles + 1) / (slowest * steepest ^ (7 - $level))
    let edges = 0
    alter vwin dc = $&window
    delete all
    stop when v(out) < $&vmid
    stop when time > $&cap
    resume
    while edges < settle + cycles
      delete all
      stop when v(out) > $&vmid
      stop when time > $&cap
      resume
      delete all
      stop when v(out) < $&vmid
      stop when time > $&cap
      resume
      if time[length(time) - 1] > cap
        let stopped = 1
        break
      end
      let edges = edges + 1
    end
    alter vwin dc = 0
    if stopped
      break
    end
  end
  delete all
  wrdata supply_reset_{$factor}.dat v(out) v(win) v(vdd)
end
.endc
.end
