* reset: pH 7 after the stated reset from fg at 0 V and at +-0.3 V of trapped charge, against a settled start

.param t_rst = 50u
.param t_settled = 80u  $ vrst within 0.01 mV of its final value from about 51 us at ss_cold and 1.62 V
.param t_ramp = 1u
.param edge = 10n
.param start = 0  $ 0 zero, 1 plus, 2 minus, 3 settled
.param t_shift = 0  $ release delay of a settled run
.param trapped = {start == 1 ? 0.3 : start == 2 ? -0.3 : 0}
.param t_hold = {start == 3 ? t_settled + t_shift : t_rst}

* ELECTRODE AT PH 7, SENSE AT VDD/2
.model electrode isfet_electrode gamma = -0.4166 c_dl = 0
vref ref 0 {vdd / 2}
nel ref sense ph electrode
vph ph 0 dc 7

* SUPPLY, RESET AND LOAD
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
vreset reset 0 pwl(0 0 {t_ramp} {vdd} {t_hold} {vdd} {t_hold + edge} 0)
cload out 0 50f
xdut vdd 0 sense reset out ph_ring

* TRAPPED CHARGE
* Under uic this is the voltage of fg while every other node, sense among them, is at 0 V, so the
* charge stays on C_fg when sense and the rails come up.
.ic v(xdut.fg) = {trapped}

.control
* Each run lasts settle + cycles + 1 rising edges of out after the reset falls, and the post script
* measures the last cycles whole periods. A run that has not given its edges by the time a ring at
* the frequency floor would have is taken as stopped.
let settle = 3
let cycles = 6
let slowest = 0.1meg

* A ring that ran with reset high rippled fg, so the level caught at the release depended on the
* ring's phase (7 % peak to peak at ss_cold). The settled start is released at phases spread evenly
* over one ring period, measured in its first run, and the post script takes the mean. The spread
* of those phases shows whether the hold still keeps the ring still.
let phases = 8
let period = 0
set names = ( zero plus minus )

set wr_singlescale
set wr_vecnames
option numdgt=9

let run = 0
while run < 3 + phases
  if run < 3
    let start = run
    let shift = 0
    let number = run + 1
    set record = reset_$names[$&number].dat
  else
    let start = 3
    let shift = (run - 3) * period / phases
    let number = run - 2
    set record = reset_settled_{$&number}.dat
  end
  alterparam start = $&start
  alterparam t_shift = $&shift
  reset

  * reset
  stop when v(reset) > 0.5
  tran 2n 10m 0 50n uic
  delete all
  stop when v(reset) < 0.5
  resume
  let vmid = v(vdd)[length(time) - 1] / 2
  let cap = time[length(time) - 1] + (settle + cycles + 2) / slowest

  * edges after the release
  let edges = 0
  let first = 0
  let rise = 0
  delete all
  stop when v(out) < $&vmid
  stop when time > $&cap
  resume
  while edges < settle + cycles + 1
    delete all
    stop when v(out) > $&vmid
    stop when time > $&cap
    resume
    let rise = time[length(time) - 1]
    delete all
    stop when v(out) < $&vmid
    stop when time > $&cap
    resume
    if time[length(time) - 1] > cap
      break
    end
    let edges = edges + 1
    if edges eq settle + 1
      let first = rise
    end
  end
  if run eq 3 and edges eq settle + cycles + 1
    let period = (rise - first) / cycles
  end

  delete all
  wrdata $record v(out) v(reset) v(vdd)
  let run = run + 1
end
.endc
.end
