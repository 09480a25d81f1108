* ph_sweep: reset at pH 7 from fg = 0 V, then pH 4 to 10 in unit steps

* The reset time and the slowest frequencies are the design note's figures for the slow, cold corner.
.param t_rst = 10u
.param f_slow = 0.19meg
.param ratio = 1.6
.param cycles = 6
.param edge = 10n
.param t_ramp = 1u
.param unit = {cycles / f_slow}
.param d4 = {unit / (ratio * ratio * ratio)}
.param d5 = {unit / (ratio * ratio)}
.param d6 = {unit / ratio}
.param d7 = {unit}
.param d8 = {unit * ratio}
.param d9 = {unit * ratio * ratio}
.param d10 = {unit * ratio * ratio * ratio}
.param s4 = {t_rst + edge}
.param s5 = {s4 + d4}
.param s6 = {s5 + d5}
.param s7 = {s6 + d6}
.param s8 = {s7 + d7}
.param s9 = {s8 + d8}
.param s10 = {s9 + d9}
.param t_stop = {s10 + d10}

* ELECTRODE AT ALPHA = 1, SENSE AT VDD/2 AT PH 7
.model electrode isfet_electrode gamma = -0.4166 c_dl = 0
vref ref 0 {vdd / 2}
nel ref sense ph electrode
vph ph 0 pwl(0 7 {s4} 7 {s4 + edge} 4 {s5} 4 {s5 + edge} 5 {s6} 5 {s6 + edge} 6 {s7} 6 {s7 + edge} 7
+ {s8} 7 {s8 + edge} 8 {s9} 8 {s9 + edge} 9 {s10} 9 {s10 + edge} 10)

* SUPPLY, RESET AND LOAD
* Every node starts at 0 V and the supply ramps up, so the bias must start by itself.
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
vreset reset 0 pwl(0 0 {t_ramp} {vdd} {t_rst} {vdd} {t_rst + edge} 0)
cload out 0 50f
xdut vdd 0 sense reset out ph_ring

.tran 2n {t_stop} 0 4n uic

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ph_sweep.dat v(out) v(ph) v(reset) v(vdd) i(vsupply)
.endc
.end
