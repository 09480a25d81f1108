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
{{ fet("MB2_%d" % (unit + 1), "vq", "vbn", "vr", "vss", "nfet_01v8", bias.unit_n) }}
{% endfor -%}
{{ fet("MBC", "vbp", "vcn", "vq", "vss", "nfet_01v8", bias.cascode_n) }}
{% for segment in range(bias.resistor.segments) -%}
{% set top = "vr" if segment == 0 else "vr%d" % segment -%}
{% set bottom = "vss" if segment == bias.resistor.segments - 1 else "vr%d" % (segment + 1) -%}
XRB{{ segment + 1 }} {{ top }} {{ bottom }} vss sky130_fd_pr__res_xhigh_po_0p35 L={{ bias.resistor.l }} mult=1
{% endfor -%}
{{ fet("MPB1", "vp1", "vbp", "vdd", "vdd", "pfet_01v8", bias.unit_p) }}
{{ fet("MPB1C", "vbn", "vbp", "vp1", "vdd", "pfet_01v8_lvt", bias.cascode_p) }}
{{ fet("MPB2", "vbp", "vbp", "vdd", "vdd", "pfet_01v8", bias.unit_p) }}
{{ fet("MPBN", "vcn", "vbp", "vdd", "vdd", "pfet_01v8", bias.unit_p) }}
{{ fet("MBN", "vcn", "vcn", "vss", "vss", "nfet_01v8", bias.cascode_bias) }}
* While reset is high MBQ puts CBP between vbp and vdd, so that a ripple on vdd leaves the V_SG of
* the mirrors, and with it the level that the reset samples onto fg, alone. CBP slows the loop, so
* it is switched out when reset falls, and the loop keeps its speed for supply steps. MBR then holds
* vbq at vss, so each reset starts by pulling vbp down, never up, and the loop recovers within t_rst.
{{ fet("MBQ", "vbp", "reset", "vbq", "vss", "nfet_01v8", bias.vbp_switch) }}
{{ fet("MBR", "vbq", "rstb", "vss", "vss", "nfet_01v8", bias.vbp_switch) }}
{{ mim("CBP", "vbq", "vdd", bias.vbp_decap) }}

* START-UP
{{ fet("MSU1", "xs", "vfol", "vdd", "vdd", "pfet_01v8", bias.startup_pull_up) }}
{{ fet("MSU2", "xs", "vbn", "vss", "vss", "nfet_01v8", bias.startup_sense) }}
{{ fet("MSU3", "vbp", "xs", "vbn", "vss", "nfet_01v8", bias.startup_inject) }}

* REPLICA AND RESET SWITCH
{% for unit in range(reset.feed_units) -%}
{{ fet("MPR%d" % (unit + 1), "vpr", "vbp", "vdd", "vdd", "pfet_01v8", bias.unit_p) }}
{{ fet("MPRC%d" % (unit + 1), "vrst", "vbp", "vpr", "vdd", "pfet_01v8_lvt", bias.cascode_p) }}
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
* A two-stage comparator on vdd compares the last two ring nodes, which cross once on every edge
* whatever their swing, so the output toggles at the ring's frequency at every corner and pH.
* Its tail and load mirror vbp at a shorter length than the bias units, which keeps their drains small.
{% set last = ring.stages -%}
{{ fet("MCT", "ct", "vbp", "vdd", "vdd", "pfet_01v8", output.tail) }}
{{ fet("MC1", "c1", "r%d" % (last - 1), "ct", "vdd", "pfet_01v8_lvt", output.pair) }}
{{ fet("MC2", "c2", "r%d" % last, "ct", "vdd", "pfet_01v8_lvt", output.pair) }}
{{ fet("MCM1", "c1", "c1", "vss", "vss", "nfet_01v8", output.mirror) }}
{{ fet("MCM2", "c2", "c1", "vss", "vss", "nfet_01v8", output.mirror) }}
{{ fet("MCP", "c3", "vbp", "vdd", "vdd", "pfet_01v8", output.load) }}
{{ fet("MCN", "c3", "c2", "vss", "vss", "nfet_01v8", output.gain) }}
{{ fet("MIP", "c4", "c3", "vdd", "vdd", "pfet_01v8", output.inverter_p) }}
{{ fet("MIN", "c4", "c3", "vss", "vss", "nfet_01v8", output.inverter_n) }}
{{ fet("MOP", "out", "c4", "vdd", "vdd", "pfet_01v8", output.driver_p) }}
{{ fet("MON", "out", "c4", "vss", "vss", "nfet_01v8", output.driver_n) }}

* RING HOLD
* While reset is high MH holds r{{ last - 1 }} at vloc. It fights only the starved pull-down of its
* stage, so the ring stands still and every release finds fg and the ring at the same levels.
{{ fet("MHP", "rstb", "reset", "vdd", "vdd", "pfet_01v8", ring.hold_inverter) }}
{{ fet("MHN", "rstb", "reset", "vss", "vss", "nfet_01v8", ring.hold_inverter) }}
{{ fet("MH", "r%d" % (last - 1), "rstb", "vloc", "vloc", "pfet_01v8_lvt", ring.hold) }}
.ends ph_ring
