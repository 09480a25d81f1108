{#- The SG13G2 low-voltage models hold only up to 10 um a finger (design review, finding 11), so a
    device without a finger count gets the fewest fingers of 10 um or less, and the netlist generator
    refuses a wider finger. -#}
{%- set sense_models = ["sg13_lv_nmos", "sg13_hv_nmos"] -%}
{%- if ring.sense_model not in sense_models -%}
{{ fail("sense device %s is not described; the SG13G2 block takes %s" % (ring.sense_model, " or ".join(sense_models))) }}
{%- endif -%}
{%- set switch_model = reset.switch_model | default("sg13_hv_nmos") -%}
{%- set resistor_model = bias.resistor.model | default("rhigh") -%}
{%- if resistor_model not in ["rhigh", "rppd"] -%}
{{ fail("bias resistor %s is not described; the SG13G2 block takes rhigh or rppd" % resistor_model) }}
{%- endif -%}
{%- if switch_model not in sense_models -%}
{{ fail("reset switch %s is not described; the SG13G2 block takes %s" % (switch_model, " or ".join(sense_models))) }}
{%- endif -%}
{%- macro fet(name, d, g, s, b, model, size) -%}
{%- set count = size.fingers if size.fingers is defined else [1, (size.w / 10.0 - 1e-9) | round(0, "ceil") | int] | max -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ size.w | um }} l={{ size.l | um }} ng={{ count }}
{%- endmacro -%}
{%- macro mim(name, top, bottom, size) -%}
X{{ name }} {{ top }} {{ bottom }} cap_cmim w={{ size.w | um }} l={{ size.l | um }}
{%- endmacro -%}
* ph_ring on SG13G2, rendered by kabringsizer from {{ source }}; do not edit
* sense devices: {{ ring.sense_model }}
.subckt ph_ring vdd vss sense reset out

* BETA-MULTIPLIER BIAS
* The resistor segments sit in series in the source of the four-unit side. rppd spreads by about
* 10 % over the corners where rhigh spreads by 40 %, so the reference current, and with it the ring's
* frequency and the supply current at the fast, hot corner, spread less. The pMOS cascodes are wide
* and short, so that the device under each works at a small drain-source voltage, as at 1.08 V
* there is no room for a cascode biased apart.
{{ fet("MB1", "vbn", "vbn", "vss", "vss", "sg13_lv_nmos", bias.unit_n) }}
{% for unit in range(bias.ratio) -%}
{{ fet("MB2_%d" % (unit + 1), "vq", "vbn", "vr", "vss", "sg13_lv_nmos", bias.unit_n) }}
{% endfor -%}
{{ fet("MBC", "vbp", "vcn", "vq", "vss", "sg13_lv_nmos", bias.cascode_n) }}
{% for segment in range(bias.resistor.segments) -%}
{% set top = "vr" if segment == 0 else "vr%d" % segment -%}
{% set bottom = "vss" if segment == bias.resistor.segments - 1 else "vr%d" % (segment + 1) -%}
XRB{{ segment + 1 }} {{ top }} {{ bottom }} vss {{ resistor_model }} w={{ bias.resistor.w | um }} l={{ bias.resistor.l | um }}
{% endfor -%}
{{ fet("MPB1", "vp1", "vbp", "vdd", "vdd", "sg13_lv_pmos", bias.unit_p) }}
{{ fet("MPB1C", "vbn", "vbp", "vp1", "vdd", "sg13_lv_pmos", bias.cascode_p) }}
{{ fet("MPB2", "vbp", "vbp", "vdd", "vdd", "sg13_lv_pmos", bias.unit_p) }}
{{ fet("MPBN", "vcn", "vbp", "vdd", "vdd", "sg13_lv_pmos", bias.unit_p) }}
{{ fet("MBN", "vcn", "vcn", "vss", "vss", "sg13_lv_nmos", bias.cascode_bias) }}

* START-UP
{{ fet("MSU1", "xs", "vfol", "vdd", "vdd", "sg13_lv_pmos", bias.startup_pull_up) }}
{{ fet("MSU2", "xs", "vbn", "vss", "vss", "sg13_lv_nmos", bias.startup_sense) }}
{{ fet("MSU3", "vbp", "xs", "vbn", "vss", "sg13_lv_nmos", bias.startup_inject) }}

* REPLICA AND RESET SWITCH
* The switch is sg13_hv_nmos: a long sg13_lv_nmos sense device sits near 0.1 V of V_GS, so an lv
* switch would be held off by only that much and leak 70 fA at 27 C and about 2 pA at 85 C into fg
* (design review, finding 7). The thick oxide has no gate current either. With sg13_hv_nmos sense
* devices vrst rises to 0.3 to 0.55 V, which an hv switch on 1.08 V cannot pass at the slow, cold
* corner, so that variant takes an lv switch, held off by the whole of vrst.
{% for unit in range(reset.feed_units) -%}
{{ fet("MPR%d" % (unit + 1), "vpr", "vbp", "vdd", "vdd", "sg13_lv_pmos", bias.unit_p) }}
{{ fet("MPRC%d" % (unit + 1), "vrst", "vbp", "vpr", "vdd", "sg13_lv_pmos", bias.cascode_p) }}
{% endfor -%}
{% for unit in range(reset.replica_units) -%}
{{ fet("MP%d" % (unit + 1), "vrst", "vrst", "vss", "vss", ring.sense_model, ring.sense) }}
{% endfor -%}
{{ fet("MR", "fg", "reset", "vrst", "vss", switch_model, reset.switch) }}

* COUPLING CAPACITORS
{{ mim("CS", "fg", "sense", coupling.sensor) }}
{{ mim("CG", "fg", "vss", coupling.ground) }}

* FOLLOWER GATE STACK
* vfol is the follower's V_GS, copied by a replica at the follower's current density, on top of the
* V_SG of a long pMOS diode in its own well, so vloc follows the pMOS threshold and with it the
* pull-ups over the corners. One long pMOS feeds the stack from vdd: at 1.08 V the 0.13 to 0.18 V
* above vfol leave no room for a cascode.
{% for unit in range(follower.feed_units) -%}
{{ fet("MPF%d" % (unit + 1), "vfol", "vbp", "vdd", "vdd", "sg13_lv_pmos", bias.unit_p) }}
{% endfor -%}
{{ fet("MFD", "vfol", "vfol", "vx", "vss", "sg13_lv_nmos", follower.replica) }}
{{ fet("MFX", "vss", "vss", "vx", "vx", "sg13_lv_pmos", follower.level) }}
{{ mim("CF", "vfol", "vss", follower.vfol_decap) }}

* FOLLOWER, BLEED AND DECOUPLING
{{ fet("MF", "vdd", "vfol", "vloc", "vss", "sg13_lv_nmos", follower.device) }}
{% for unit in range(follower.bleed_units) -%}
{{ fet("MBL%d" % (unit + 1), "vloc", "vbn", "vss", "vss", "sg13_lv_nmos", bias.unit_n) }}
{% endfor -%}
{{ mim("CL", "vloc", "vss", follower.vloc_decap) }}

* RING
{% for stage in range(1, ring.stages + 1) -%}
{% set input = "r%d" % (ring.stages if stage == 1 else stage - 1) -%}
{{ fet("MU%d" % stage, "r%d" % stage, input, "vloc", "vloc", "sg13_lv_pmos", ring.pull_up) }}
{{ fet("MD%d" % stage, "r%d" % stage, input, "f%d" % stage, "vss", ring.pull_down_model, ring.pull_down) }}
{{ fet("MS%d" % stage, "f%d" % stage, "fg", "vss", "vss", ring.sense_model, ring.sense) }}
{{ mim("CR%d" % stage, "r%d" % stage, "vss", ring.load) }}
{% endfor %}
* OUTPUT STAGE
* A two-stage comparator on vdd compares the last two ring nodes, which cross once on every edge
* whatever their swing, so the output toggles at the ring's frequency at every corner and pH.
* Its pMOS devices sit in the vdd well, apart from the pull-ups' well on vloc.
{% set last = ring.stages -%}
{{ fet("MCT", "ct", "vbp", "vdd", "vdd", "sg13_lv_pmos", output.tail) }}
{{ fet("MC1", "c1", "r%d" % (last - 1), "ct", "vdd", "sg13_lv_pmos", output.pair) }}
{{ fet("MC2", "c2", "r%d" % last, "ct", "vdd", "sg13_lv_pmos", output.pair) }}
{{ fet("MCM1", "c1", "c1", "vss", "vss", "sg13_lv_nmos", output.mirror) }}
{{ fet("MCM2", "c2", "c1", "vss", "vss", "sg13_lv_nmos", output.mirror) }}
{{ fet("MCP", "c3", "vbp", "vdd", "vdd", "sg13_lv_pmos", output.load) }}
{{ fet("MCN", "c3", "c2", "vss", "vss", "sg13_lv_nmos", output.gain) }}
{{ fet("MIP", "c4", "c3", "vdd", "vdd", "sg13_lv_pmos", output.inverter_p) }}
{{ fet("MIN", "c4", "c3", "vss", "vss", "sg13_lv_nmos", output.inverter_n) }}
{{ fet("MOP", "out", "c4", "vdd", "vdd", "sg13_lv_pmos", output.driver_p) }}
{{ fet("MON", "out", "c4", "vss", "vss", "sg13_lv_nmos", output.driver_n) }}

* RING HOLD
* While reset is high MH holds r{{ last - 1 }} at vloc. It fights only the starved pull-down of its
* stage, so the ring stands still and every release finds fg and the ring at the same levels.
{{ fet("MHP", "rstb", "reset", "vdd", "vdd", "sg13_lv_pmos", ring.hold_inverter) }}
{{ fet("MHN", "rstb", "reset", "vss", "vss", "sg13_lv_nmos", ring.hold_inverter) }}
{{ fet("MH", "r%d" % (last - 1), "rstb", "vloc", "vloc", "sg13_lv_pmos", ring.hold) }}
.ends ph_ring
