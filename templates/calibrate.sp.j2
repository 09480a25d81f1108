* seed calibration of ph_ring on {{ kit }} at {{ corner }}, pH 7 after the reset, rendered by kabringsizer; do not edit
{% for line in header -%}
{{ line }}
{% endfor -%}
.temp {{ temp }}
.option {{ options }}

{{ netlist }}
* The sense plate is held still, so fg keeps the level that the reset gave it, which is pH 7.
vsupply vdd 0 pwl(0 0 1u {{ vdd }})
vreset reset 0 pwl(0 0 1u {{ vdd }} {{ reset }} {{ vdd }} {{ reset + 1e-8 }} 0)
vsense sense 0 {{ vdd / 2 }}
cload out 0 50f
xdut vdd 0 sense reset out ph_ring

.control
* Run to a set number of rising edges of out after the release, or to the time a ring at the
* floor would have given them.
let vmid = {{ vdd / 2 }}
let cap = {{ reset + cap }}
stop when time > {{ reset }}
tran 2n {{ reset + cap }} 0 50n uic
let edges = 0
while edges < {{ edges }}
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
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata calibrate.dat v(out) v(xdut.vloc) v(xdut.vfol) v(xdut.vrst) v(xdut.vr) i(vsupply)
echo "edges = $&edges" > {{ results }}
.endc
.end
