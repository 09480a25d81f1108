* temperature: pH 7 frequency after the reset at -20, 27 and 85 C

.param t_rst = 50u
.param t_ramp = 1u
.param edge = 10n

* ELECTRODE AT ALPHA = 1, PH 7
.model electrode isfet_electrode gamma = -0.4166 c_dl = 0
vref ref 0 {vdd / 2}
nel ref sense ph electrode
vph ph 0 dc 7

* SUPPLY, RESET, LOAD AND WINDOW MARK
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
vreset reset 0 pwl(0 0 {t_ramp} {vdd} {t_rst} {vdd} {t_rst + edge} 0)
cload out 0 50f
vwin win 0 dc 0
rwin win 0 1k
xdut vdd 0 sense reset out ph_ring

.control
* Each temperature runs the reset and the window again.  The window holds a set number of rising
* edges of out after a few settling edges, and v(win) is 1 from the first settling edge on.  A ring
* slower than the frequency floor ends the window as stopped.
let settle = 3
let cycles = 7
let slowest = 0.1meg

set wr_singlescale
set wr_vecnames
option numdgt=9

foreach temperature -20 27 85
  option temp = $temperature
  * reset
  stop when v(reset) > 0.5
  tran 2n 10m 0 50n uic
  delete all
  stop when v(reset) < 0.5
  resume
  let vmid = v(vdd)[length(time) - 1] / 2

  * window
  let cap = time[length(time) - 1] + (settle + cycles + 1) / slowest
  let edges = 0
  alter vwin dc = 1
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
      break
    end
    let edges = edges + 1
  end
  alter vwin dc = 0

  delete all
  wrdata temperature_{$temperature}.dat v(out) v(win) v(vdd)
  destroy all
end
.endc
.end
