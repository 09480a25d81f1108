{%- macro fet(name, d, g, s, b, model, size) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ model }} W={{ size.w }} L={{ size.l }} nf=1
{%- endmacro -%}
{%- macro mim(name, top, bottom, size) -%}
X{{ name }} {{ top }} {{ bottom }} sky130_fd_pr__cap_mim_m3_1 W={{ size.w }} L={{ size.l }} MF=1
{%- endmacro -%}
* ph_ring on SKY130, rendered by kabringsizer from {{ source }}; do not edit
.subckt ph_ring vdd vss sense reset out

* BETA-MULTIPLIER BIAS
{{ fet("MB1", "vbn", "vbn", "vss", "vss", "nfet_01v8", bias.unit_n) }}
{% for unit in range(bias.ratio) -%}
{{ fet("MB2_%d" % (unit + 1), "vbp", "vbn", "vr", "vss", "nfet_01v8", bias.unit_n) }}
{% endfor -%}
{% for segment in range(bias.resistor.segments) -%}
{% set top = "vr" if segment == 0 else "vr%d" % segment -%}
{% set bottom = "vss" if segment == bias.resistor.segments - 1 else "vr%d" % (segment + 1) -%}
XRB{{ segment + 1 }} {{ top }} {{ bottom }} vss sky130_fd_pr__res_xhigh_po_0p35 L={{ bias.resistor.l }} mult=1
{% endfor -%}
{{ fet("MPB1", "vbn", "vbp", "vdd", "vdd", "pfet_01v8", bias.unit_p) }}
{{ fet("MPB2", "vbp", "vbp", "vdd", "vdd", "pfet_01v8", bias.unit_p) }}

* START-UP
{{ fet("MSU1", "xs", "vfol", "vdd", "vdd", "pfet_01v8", bias.startup_pull_up) }}
{{ fet("MSU2", "xs", "vbn", "vss", "vss", "nfet_01v8", bias.startup_sense) }}
{{ fet("MSU3", "vbp", "xs", "vbn", "vss", "nfet_01v8", bias.startup_inject) }}

* REPLICA AND RESET SWITCH
{% for unit in range(reset.feed_units) -%}
{{ fet("MPR%d" % (unit + 1), "vrst", "vbp", "vdd", "vdd", "pfet_01v8", bias.unit_p) }}
{% endfor -%}
{% for unit in range(reset.replica_units) -%}
{{ fet("MP%d" % (unit + 1), "vrst", "vrst", "vss", "vss", "nfet_01v8", ring.sense) }}
{% endfor -%}
{{ fet("MR", "fg", "reset", "vrst", "vss", "nfet_01v8", reset.switch) }}

* COUPLING CAPACITORS
{{ mim("CS", "fg", "sense", coupling.sensor) }}
{{ mim("CG", "fg", "vss", coupling.ground) }}

* FOLLOWER GATE STACK
{% for unit in range(follower.feed_units) -%}
{{ fet("MPF%d" % (unit + 1), "vfol", "vbp", "vdd", "vdd", "pfet_01v8", bias.unit_p) }}
{% endfor -%}
{{ fet("MFD", "vfol", "vfol", "vx", "vss", "nfet_01v8_lvt", follower.replica) }}
{{ fet("MFX", "vx", "vx", "vss", "vss", "nfet_01v8", follower.level) }}
{{ mim("CF", "vfol", "vss", follower.vfol_decap) }}

* FOLLOWER, BLEED AND DECOUPLING
{{ fet("MF", "vdd", "vfol", "vloc", "vss", "nfet_01v8_lvt", follower.device) }}
{% for unit in range(follower.bleed_units) -%}
{{ fet("MBL%d" % (unit + 1), "vloc", "vbn", "vss", "vss", "nfet_01v8", bias.unit_n) }}
{% endfor -%}
{{ mim("CL", "vloc", "vss", follower.vloc_decap) }}

* RING
{% for stage in range(1, ring.stages + 1) -%}
{% set input = "r%d" % (ring.stages if stage == 1 else stage - 1) -%}
{{ fet("MU%d" % stage, "r%d" % stage, input, "vloc", "vloc", "pfet_01v8_lvt", ring.pull_up) }}
{{ fet("MD%d" % stage, "r%d" % stage, input, "f%d" % stage, "vss", ring.pull_down_model, ring.pull_down) }}
{{ fet("MS%d" % stage, "f%d" % stage, "fg", "vss", "vss", "nfet_01v8", ring.sense) }}
{{ mim("CR%d" % stage, "r%d" % stage, "vss", ring.load) }}
{% endfor %}
* OUTPUT STAGE
* The first buffer stage is a ring stage with its pull-down held on, so its trip point follows the ring's.
{{ fet("MBU1", "b1", "r%d" % ring.stages, "vloc", "vloc", "pfet_01v8_lvt", ring.pull_up) }}
{{ fet("MBD1", "b1", "vloc", "fb", "vss", ring.pull_down_model, ring.pull_down) }}
{{ fet("MBS", "fb", "fg", "vss", "vss", "nfet_01v8", ring.sense) }}
{{ fet("MBU2", "b2", "b1", "vloc", "vloc", "pfet_01v8_lvt", output.buffer_p) }}
{{ fet("MBD2", "b2", "b1", "vss", "vss", "nfet_01v8_lvt", output.buffer_n) }}
{{ fet("MBU3", "b3", "b2", "vloc", "vloc", "pfet_01v8_lvt", output.buffer_p) }}
{{ fet("MBD3", "b3", "b2", "vss", "vss", "nfet_01v8_lvt", output.buffer_n) }}
{{ fet("MLN1", "l1", "b2", "vss", "vss", "nfet_01v8_lvt", output.shifter_n) }}
{{ fet("MLN2", "l2", "b3", "vss", "vss", "nfet_01v8_lvt", output.shifter_n) }}
{{ fet("MLP1", "l1", "l2", "vdd", "vdd", "pfet_01v8", output.shifter_p) }}
{{ fet("MLP2", "l2", "l1", "vdd", "vdd", "pfet_01v8", output.shifter_p) }}
{{ fet("MOP", "out", "l2", "vdd", "vdd", "pfet_01v8", output.driver_p) }}
{{ fet("MON", "out", "l2", "vss", "vss", "nfet_01v8", output.driver_n) }}
.ends ph_ring
