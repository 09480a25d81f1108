* ripple: 50 mV peak-to-peak square ripple on vdd over 32 periods at pH 4, 7 and 10

.param t_rst = 20u
.param t_ramp = 1u
.param edge = 10n
* A run covers pH 4, 7 and 10 at a ripple period of 1 us, or one pH given by ph_level at the
* detuned periods of 0.95 us and 1.05 us when detuned = 1.
.param ph_level = 0
.param detuned = 0

* ELECTRODE AT ALPHA = 1
* The patch's reference electrode is not biased from the chip's supply, so it stays at half the
* nominal supply under the ripple.
.model electrode isfet_electrode gamma = -0.4166 c_dl = 0
vref ref 0 {vdd / 2}
nel ref sense ph electrode
vph ph 0 dc 7
vlevel level 0 dc {ph_level}
rlevel level 0 1k
vdetuned detuned 0 dc {detuned}
rdetuned detuned 0 1k

* SUPPLY WITH RIPPLE, RESET, LOAD AND WINDOW MARK
* vsquare swings 0 to -50 mV in the second half of each ripple period and vlift adds 25 mV for the
* whole burst, so vdd is a square centred on nominal during the burst and nominal outside it.
* Both are set during a pause once the ring has settled.
vsupply rail 0 pwl(0 0 {t_ramp} {vdd})
vlift lifted rail pulse(0 0 1 5n 5n 1u 2u 1)
vsquare vdd lifted pulse(0 0 1 5n 5n 1u 2u 1)
vreset reset 0 pwl(0 0 {t_ramp} {vdd} {t_rst} {vdd} {t_rst + edge} 0)
cload out 0 50f
vwin win 0 dc 0
rwin win 0 1k
xdut vdd 0 sense reset out ph_ring

.control
* Each pH runs once without ripple and once with each ripple period, from the same start.  The
* runs are alike up to the burst, and the edges after it show the phase that the burst added.
let count = 32
let settle = 3
let slowest = 0.1meg
let steepest = 1.7
set wr_singlescale
set wr_vecnames
option numdgt=9

* the parameters are read from their sources, as the control language cannot reach .param
tran 1p 2p 0 1p uic
let chosen = v(level)[0]
set chosen = $&chosen
let detuned = v(detuned)[0]
set detuned = $&detuned
destroy all

foreach level 4 7 10
  foreach period 0 1000 950 1050
    set run = 1
    if $chosen > 0
      if $level ne $chosen
        set run = 0
      end
    end
    if $period > 0
      if $detuned > 0
        if $period eq 1000
          set run = 0
        end
      else
        if $period ne 1000
          set run = 0
        end
      end
    end
    if $run > 0
      alter vph dc = 7
      alter vwin dc = 0
      alter @vlift[pulse] = [ 0 0 1 5n 5n 1u 2u 1 ]
      alter @vsquare[pulse] = [ 0 0 1 5n 5n 1u 2u 1 ]

      * reset
      stop when v(reset) > 0.5
      tran 2n 10m 0 50n uic
      delete all
      stop when v(reset) < 0.5
      resume
      let vmid = v(vdd)[length(time) - 1] / 2
      alter vph dc = $level

      * settling edges before the burst
      let cap = time[length(time) - 1] + (settle + 1) / (slowest * steepest ^ (7 - $level))
      let edges = 0
      delete all
      stop when v(out) < $&vmid
      stop when time > $&cap
      resume
      while edges < settle
        delete all
        stop when v(out) > $&vmid
        stop when time > $&cap
        resume
        if time[length(time) - 1] > cap
          break
        end
        let edges = edges + 1
        if edges < settle
          delete all
          stop when v(out) < $&vmid
          stop when time > $&cap
          resume
        end
      end

      * burst
      let start = time[length(time) - 1]
      * Both runs stop on the first step past their window, so the reference outlasts the longest
      * burst by more than the 50 ns step limit, and its edges after the window follow every burst.
      let ripple = 1060n
      let amplitude = 0
      if $period > 0
        let ripple = $period * 1n
        let amplitude = 25m
      end
      let swing = -2 * amplitude
      let dip = start + ripple / 2
      let width = ripple / 2 - 5n
      let burst = count * ripple - 5n
      alter @vsquare[pulse] = [ 0 $&swing $&dip 5n 5n $&width $&ripple $&count ]
      alter @vlift[pulse] = [ 0 $&amplitude $&start 5n 5n $&burst 1 1 ]
      alter vwin dc = 1
      let finish = start + count * ripple + 10n
      delete all
      stop when time > $&finish
      resume
      alter vwin dc = 0

      * edges after the burst
      let cap = time[length(time) - 1] + (settle + 1) / (slowest * steepest ^ (7 - $level))
      let edges = 0
      delete all
      stop when v(out) < $&vmid
      stop when time > $&cap
      resume
      while edges < settle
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

      delete all
      wrdata ripple_ph{$level}_{$period}.dat v(out) v(win) v(vdd)
      destroy all
    end
  end
end
.endc
.end
