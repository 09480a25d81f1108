* ACM characterisation of {{ kit }} at corner {{ corner }}, rendered by kabringsizer; do not edit
{% for library in libraries -%}
.lib {{ library }} {{ section }}
{% endfor -%}
.temp {{ temp }}
.option {{ options }}

* DEVICES, SOURCE AND BULK ON GROUND
{% for item in instances -%}
.param l_{{ item.key }} = {{ item.length }}
X{{ item.key }} d_{{ item.key }} g_{{ item.key }} 0 0 {{ item.instance }}
vd_{{ item.key }} d_{{ item.key }} 0 0
vg_{{ item.key }} g_{{ item.key }} 0 0
{% endfor %}
.control
* Each point re-parses the deck with its length, but the models are read from disk only once. The reset
* brings back the .option line, so each point sets its own options after it.
{% for point in points -%}
{% set name = point.key -%}
{% set sign = 1 if point.polarity == "n" else -1 %}
* {{ point.device }}, W = {{ point.width }} um, L = {{ point.length_um }} um
alterparam l_{{ name }} = {{ point.length }}
reset
option {{ point.options }}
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
