* ACM characterisation of {{ kit }} at corner {{ corner }}, rendered by kabringsizer; do not edit
{% for library in libraries -%}
.lib {{ library }} {{ section }}
{% endfor -%}
.temp {{ temp }}
.option {{ options }}

* DEVICES, SOURCE AND BULK ON GROUND
{% for device in devices -%}
.param l_{{ device.name }} = {{ device.length }}
X{{ device.name }} d_{{ device.name }} g_{{ device.name }} 0 0 {{ device.instance }}
vd_{{ device.name }} d_{{ device.name }} 0 0
vg_{{ device.name }} g_{{ device.name }} 0 0
{% endfor %}
.control
* Each point re-parses the deck with its length, but the models are read from disk only once.
{% for point in points -%}
{% set name = point.device -%}
{% set sign = 1 if point.polarity == "n" else -1 %}
* {{ name }}, L = {{ point.length_um }} um
alterparam l_{{ name }} = {{ point.length }}
reset
{% for sweep in sweeps -%}
alter vd_{{ name }} dc = {{ sign * sweep.drain }}
dc vg_{{ name }} {{ sign * start }} {{ sign * vdd }} {{ sign * step }}
let gate = {{ sign }} * v(g_{{ name }})
let drain = {{ -sign }} * i(vd_{{ name }})
let count = length(gate)
echo "p{{ point.index }}.{{ sweep.name }}.count = $&count" >> {{ results }}
let k = 0
while k < count
  let value = gate[k]
  echo "p{{ point.index }}.{{ sweep.name }}.vg.$&k = $&value" >> {{ results }}
  let value = drain[k]
  echo "p{{ point.index }}.{{ sweep.name }}.id.$&k = $&value" >> {{ results }}
  let k = k + 1
end
destroy all
{% endfor -%}
{% endfor %}
.endc
.end
