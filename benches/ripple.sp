* ripple: 50 mV peak-to-peak square ripple on vdd over 32 periods at pH 4, 7 and 10

.param t_rst = 50u
.param edge = 10n
.param through = 0  $ 1 for the ripple through the reset
.param delay = 0  $ release after a rising edge of the ripple, in a run through the reset
.param t_ramp = {through ? 10u : 1u}
.param t_release = {through ? t_ramp + t_rst + delay : t_rst}

* ELECTRODE AT ALPHA = 1
* The patch's reference electrode is not biased from the chip's supply, so it stays at half the
* nominal supply under the ripple.
.model electrode isfet_electrode gamma = -0.4166 c_dl = 0
vref ref 0 {vdd / 2}
nel ref sense ph electrode
vph ph 0 dc 7

* SUPPLY WITH RIPPLE, RESET, LOAD AND WINDOW MARK
* vsquare swings 0 to -50 mV in the second half of each ripple period and vlift adds 25 mV for the
* whole burst, so vdd is a square centred on nominal during a burst and nominal outside it.
* Both are set during a pause once the ring has settled, or from the start in a run through the
* reset. reset is driven from the rippled supply, as by a logic gate on the shared rail.
vsupply rail 0 pwl(0 0 {t_ramp} {vdd})
vlift lifted rail pulse(0 0 1 5n 5n 1u 2u 1)
vsquare vdd lifted pulse(0 0 1 5n 5n 1u 2u 1)
vhold hold 0 pwl(0 1 {t_release} 1 {t_release + edge} 0)
breset reset 0 v = v(vdd) * v(hold)
cload out 0 50f
vwin win 0 dc 0
rwin win 0 1k
xdut vdd 0 sense reset out ph_ring

.control
* Each pH runs once without ripple, as the reference, and then once for each ripple period, every
* run from the same start.  The runs are alike up to the first burst, and the edges after each
* burst, against the reference's, show the phase that the burst added.  A rippled run holds several
* bursts, each started a set share of the ring's period after a rising edge of out.
let count = 32
let settle = 6
let measured = 4
let after = 3
let spare = 2
let slowest = 0.1meg
let steepest = 1.7
let most = 20000
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out) v(win) v(vdd) v(reset)

foreach level 4 7 10
  * Period 0 is the reference, 1 the ripple at half the ring's period.
  foreach period 0 1000 950 1050 1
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
    let start = time[length(time) - 1]

    * REFERENCE
    * It runs free until a ring period past the last edge that a rippled run compares, and keeps
    * its rising edges for the ripple at half the ring's period.  That edge comes at most two bursts
    * at 1.05 us or four locked bursts after the start, with a wait of a ring period before each
    * burst and the edges after it.  The spare periods cover a ring that slows within the run.  The
    * burst sources are set as in a burst, at zero amplitude, so that both runs take the same
    * first step after the start.
    if $period eq 0
      set refplot = $curplot
      let refedges = vector(most) * 0
      let refcount = 0
      let span = 2 * count * 1050n
      if 2 * count * ring > span
        let span = 2 * count * ring
      end
      let reach = 2 * count * 1050n + (2 * (after + 1) + 1) * ring
      if 2 * count * ring + (4 * (after + 1) + 1) * ring > reach
        let reach = 2 * count * ring + (4 * (after + 1) + 1) * ring
      end
      let finish = start + reach + spare * ring
      if stopped > 0
        let finish = start + count * 1u
      end
      let dip = start + 500n
      alter @vsquare[pulse] = [ 0 0 $&dip 5n 5n 495n 1u $&count ]
      alter @vlift[pulse] = [ 0 0 $&start 5n 5n $&span 1 1 ]
      alter vwin dc = 1
      while stopped eq 0
        delete all
        stop when v(out) < $&vmid
        stop when time > $&finish
        resume
        delete all
        stop when v(out) > $&vmid
        stop when time > $&finish
        resume
        if time[length(time) - 1] > finish
          break
        end
        let last = length(time) - 1
        if refcount < most
          let refedges[refcount] = time[last - 1] + (vmid - v(out)[last - 1]) * (time[last] - time[last - 1]) / (v(out)[last] - v(out)[last - 1])
          let refcount = refcount + 1
        end
      end
      if stopped > 0
        delete all
        stop when time > $&finish
        resume
      end
      delete all
      wrdata ripple_ph{$level}_0.dat v(out) v(win) v(vdd)
    end

    * RIPPLED RUN
    * The locked ripple repeats every half ring period, so its four starts lie an eighth of a ring
    * period apart and cover one ripple period.  The others start at 0 and half a ring period.  A
    * ring that stopped still gets its first burst at 1 us, so that the record marks a window and
    * the post script can give the stopped ring its full shift.
    if $period ne 0
      set ripplot = $curplot
      let bursts = 2
      let spacing = 0.5
      let plain = $period * 1n
      set tag = $period
      if $period eq 1
        let bursts = 4
        let spacing = 0.125
        let plain = 1u
        set tag = locked
      end
      let amplitude = 25m
      let swing = -2 * amplitude
      let burst = 0
      while burst < bursts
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
          let begin = time[length(time) - 1] + burst * spacing * ring
          delete all
          stop when time > $&begin
          resume
        end
        let start = time[length(time) - 1]

        * The ripple at half the ring's period takes the reference's ring period over the burst's
        * own window, because the ring drifts within a run (at 85 C on SG13G2 by 2.3 % between the
        * settling edges and the bursts).
        let ripple = plain
        if $period eq 1
          if stopped eq 0
            let close = start + count * ring / 2
            let total = {$refplot}.refcount
            let index = 0
            while index < total - 1
              let edge = {$refplot}.refedges[index]
              if edge >= start
                break
              end
              let index = index + 1
            end
            let final = index
            while final < total - 1
              let edge = {$refplot}.refedges[final + 1]
              if edge > close
                break
              end
              let final = final + 1
            end
            if final > index
              let ripple = ({$refplot}.refedges[final] - {$refplot}.refedges[index]) / (final - index) / 2
            end
          end
        end

        * burst
        let width = ripple / 2 - 5n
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

        * edges after the burst, the last one compared
        let cap = time[length(time) - 1] + (after + 1) * longest
        let edges = 0
        while edges < after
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
      destroy $ripplot
    end
  end
  destroy all
end

* RIPPLE THROUGH THE RESET
* The logic on the shared rail runs on while reset is high, and a release freezes on fg whatever
* level vrst has at that instant.  Here the ripple runs from the start of a 10 us supply ramp,
* through the reset and on, and each run is released t_rst after the ramp at its own delay after a
* rising edge of the ripple: on both edges and in the middle of both halves.  The reference,
* delay -1, runs without ripple and is released at the first delay.  Each run marks one window of
* 32 ripple periods at pH 7 after two settling edges.
let released = 2
foreach delay -1 0 250 500 750
  set tag = $delay
  let lag = 0
  if $delay > 0
    let lag = $delay * 1n
  end
  if $delay < 0
    set tag = reference
  end
  alterparam through = 1
  alterparam delay = $&lag
  reset
  if $delay >= 0
    let amplitude = 25m
    let swing = -2 * amplitude
    alter @vsquare[pulse] = [ 0 $&swing 500n 5n 5n 495n 1u 1000000 ]
    alter @vlift[pulse] = [ $&amplitude $&amplitude 0 5n 5n 1 2 1 ]
  end

  * reset
  stop when v(reset) > 0.5
  tran 2n 10m 0 50n uic
  delete all
  stop when v(reset) < 0.5
  resume
  let vmid = v(vdd)[length(time) - 1] / 2

  * settling edges, then the window
  let cap = time[length(time) - 1] + (released + 1) / slowest
  let edges = 0
  while edges < released
    delete all
    stop when v(out) < $&vmid
    stop when time > $&cap
    resume
    delete all
    stop when v(out) > $&vmid
    stop when time > $&cap
    resume
    if time[length(time) - 1] > cap
      break
    end
    let edges = edges + 1
  end
  alter vwin dc = 1
  let finish = time[length(time) - 1] + count * 1u
  delete all
  stop when time > $&finish
  resume
  alter vwin dc = 0
  let finish = finish + 100n
  delete all
  stop when time > $&finish
  resume
  delete all
  wrdata ripple_reset_{$tag}.dat v(out) v(win) v(vdd) v(reset)
  destroy all
end
.endc
.end
