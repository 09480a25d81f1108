* powerup: vdd from 0 V with every node discharged, a slow ramp, the reset, then pH 7

* A slow ramp leaves the beta multiplier time to settle in its zero-current state if the start-up
* circuit fails; ph_sweep covers the fast ramp of 1 us. The measurement window holds six cycles at
* the slowest expected pH 7 frequency, as in ph_sweep.
.param t_ramp = 100u
.param t_rst = 50u
.param f_slow = 0.17meg
.param cycles = 6
.param edge = 10n
.param t_release = {t_ramp + t_rst}
.param t_stop = {t_release + edge + cycles / f_slow}

* ELECTRODE AT PH 7, SENSE AT VDD/2
.model electrode isfet_electrode gamma = -0.4166 c_dl = 0
vref ref 0 {vdd / 2}
nel ref sense ph electrode
vph ph 0 7

* SUPPLY, RESET AND LOAD
* reset follows the supply up and stays high for t_rst after the ramp.
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
vreset reset 0 pwl(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release + edge} 0)
cload out 0 50f
xdut vdd 0 sense reset out ph_ring

* The largest step is 20 ns: against 4 ns it moved f by 0.2 % at most at ff_hot on both kits'
* schematics and took half the time or less.
.tran 2n {t_stop} 0 20n uic

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata powerup.dat v(out) v(reset) v(vdd)
.endc
.end
