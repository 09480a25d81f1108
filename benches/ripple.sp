* ripple: 50 mV peak-to-peak square ripple on vdd over 32 periods at pH 4, 7 and 10

.param t_rst = 20u
.param t_ramp = 1u
.param edge = 10n
* A run covers pH 4, 7 and 10 at a ripple period of 1 us, or one pH given by ph_level at the
* detuned periods of 0.95 us and 1.05 us when detuned = 1, or at half the ring's own period when
* locked = 1.
.param ph_level = 0
.param detuned = 0
.param locked = 0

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
vlocked locked 0 dc {locked}
rlocked locked 0 1k

* SUPPLY WITH RIPPLE, RESET, LOAD AND WINDOW MARK
* vsquare swings 0 to -50 mV in the second half of each ripple period and vlift adds 25 mV for the
* whole burst, so vdd is a square centred on nominal during a burst and nominal outside it.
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
* Each pH runs once without ripple and once with ripple, from the same start.  The runs are alike
* up to the first burst, and the edges after each burst show the phase that it added.  A run holds
* several bursts, each started a set share of the ring's period after a rising edge of out, and the
* ring's period is measured before the first.
let count = 32
let settle = 6
let measured = 4
let after = 3
let spare = 4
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
let locked = v(locked)[0]
set locked = $&locked
destroy all

* START PHASES
* The locked ripple repeats every half ring period, so its four starts lie an eighth of a ring
* period apart and cover one ripple period.  The others start at 0 and half a ring period.
set bursts = 2
set spacing = 0.5
set plain = 1000
if $detuned > 0
  set plain = 1050
end
if $locked > 0
  set bursts = 4
  set spacing = 0.125
end

* Period 1 stands for the locked ripple at half the ring's period, 0 for the reference.
foreach level 4 7 10
  foreach period 0 1000 950 1050 1
    set run = 1
    if $chosen > 0
      if $level ne $chosen
        set run = 0
      end
    end
    if $period > 0
      if $locked > 0
        if $period ne 1
          set run = 0
        end
      else
        if $period eq 1
          set run = 0
        end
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
    end
    if $run > 0
      set tag = $period
      if $period eq 1
        set tag = locked
      end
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
      let longest = 1 / (slowest * steepest ^ (7 - $level))
      let stopped = 0

      * settling edges, then the ring's period over the measured ones
      let cap = time[length(time) - 1] + (settle + measured + 1) * longest
      let edges = 0
      let first = 0
      let crossing = 0
      while edges < settle + measured
        delete all
        stop when v(out) < $&vmid
        stop when time > $&cap
        resume
        delete all
        stop when v(out) > $&vmid
        stop when time > $&cap
        resume
        if time[length(time) - 1] > cap
          let stopped = 1
          break
        end
        let edges = edges + 1
        let last = length(time) - 1
        let crossing = time[last - 1] + (vmid - v(out)[last - 1]) * (time[last] - time[last - 1]) / (v(out)[last] - v(out)[last - 1])
        if edges eq settle
          let first = crossing
        end
      end
      let ring = (crossing - first) / measured

      * A ring that stopped still gets its first burst at the plain period, so that the record
      * marks a window and the post script can give the stopped ring its full shift.
      let ripple = $plain * 1n
      let amplitude = 0
      if $locked > 0
        if stopped eq 0
          let ripple = ring / 2
        end
      end
      if $period > 0
        let amplitude = 25m
        if $period > 1
          let ripple = $period * 1n
        end
      end
      let swing = -2 * amplitude
      let width = ripple / 2 - 5n
      let burst = 0
      while burst < $bursts
        if stopped > 0
          if burst > 0
            break
          end
        end

        * start phase after a rising edge
        if burst > 0
          let cap = time[length(time) - 1] + 2 * longest
          delete all
          stop when v(out) < $&vmid
          stop when time > $&cap
          resume
          delete all
          stop when v(out) > $&vmid
          stop when time > $&cap
          resume
          if time[length(time) - 1] > cap
            let stopped = 1
            break
          end
          let begin = time[length(time) - 1] + burst * $spacing * ring
          delete all
          stop when time > $&begin
          resume
        end

        * burst
        let start = time[length(time) - 1]
        let dip = start + ripple / 2
        let duration = count * ripple - 5n
        let mark = burst + 1
        alter @vsquare[pulse] = [ 0 $&swing $&dip 5n 5n $&width $&ripple $&count ]
        alter @vlift[pulse] = [ 0 $&amplitude $&start 5n 5n $&duration 1 1 ]
        alter vwin dc = $&mark
        let finish = start + count * ripple + 10n
        delete all
        stop when time > $&finish
        resume
        alter vwin dc = 0

        * edges after the burst, the last one compared; the last burst is followed by spare edges
        * so that the reference outlasts a rippled run that lost phase
        let cap = time[length(time) - 1] + (after + spare + 1) * longest
        let edges = 0
        let wanted = after
        if burst eq $bursts - 1
          let wanted = after + spare
        end
        while edges < wanted
          delete all
          stop when v(out) < $&vmid
          stop when time > $&cap
          resume
          delete all
          stop when v(out) > $&vmid
          stop when time > $&cap
          resume
          if time[length(time) - 1] > cap
            let stopped = 1
            break
          end
          let edges = edges + 1
        end
        let burst = burst + 1
      end

      delete all
      wrdata ripple_ph{$level}_{$tag}.dat v(out) v(win) v(vdd)
      destroy all
    end
  end
end
.endc
.end
