* opamp33_bias: IBIAS mirror, tail, pmos mirror and the replica stacks of the cascode gates
{%- from "devices.j2" import repeat %}
{%- set b = bias %}

.subckt opamp33_bias IBIAS TAIL VBC2 VBP VBNH VBPM VBC1 PD VDDH VSS
* reference and thin sinks, gates on IBIAS
{{- repeat("MB0", "IBIAS IBIAS VSS VSS", b.reference) }}
{{- repeat("M0", "T0 IBIAS VSS VSS", b.tail) }}
{{- repeat("MN0", "N0 IBIAS VSS VSS", b.sink) }}
* thick cascodes of the sinks
{{- repeat("M0C", "TAIL VBC1 T0 VSS", b.tail_cascode) }}
{{- repeat("MN0C", "VBPM VBC1 N0 VSS", b.sink_cascode) }}
* thick pmos mirror
{{- repeat("MPD", "VBPM VBPM VDDH VDDH", b.pmos_diode) }}
{{- repeat("MP1", "VBC1 VBPM VDDH VDDH", b.vbc1_source) }}
{{- repeat("MP2", "VBC2 VBPM VDDH VDDH", b.vbc2_source) }}
{{- repeat("MP3", "VBNH VBPM VDDH VDDH", b.vbnh_source) }}
{{- repeat("MP4", "VBPN VBPM VDDH VDDH", b.vbpn_source) }}
* VBC1: replica of M0C over a thin device that sets the tail's Vds
{{- repeat("MR0C", "VBC1 VBC1 X1 VSS", b.vbc1_cascode) }}
{{- repeat("MR0", "X1 VBC1 VSS VSS", b.vbc1_triode) }}
* VBC2: replica of M3 in its own p-well over a thin device that sets the pair's Vds above the tail
{{- repeat("MR3", "VBC2 VBC2 Y2 Y2", b.vbc2_cascode) }}
{{- repeat("MR1", "Y2 VBC2 TAIL TAIL", b.vbc2_triode) }}
* VBNH: thick diode of the second-stage sink
{{- repeat("MBH", "VBNH VBNH VSS VSS", b.vbnh_diode) }}
* VBP: replica of M7 under a thin device that sets the mirror's Vsd, its sink on a diode of its own
* so that VBP settles ahead of the tail on a ramp, not behind the gates of M10 on VBNH
{{- repeat("MBP", "VBPN VBPN VSS VSS", b.vbpn_diode) }}
{{- repeat("MN4", "VBP VBPN VSS VSS", b.vbp_sink) }}
{{- repeat("MR7", "VBP VBP Z VDDH", b.vbp_cascode) }}
{{- repeat("MR5", "Z VBP VDDH VDDH", b.vbp_triode) }}
* always-on reference KG, a long thick pmos diode on a chain of poly resistors, which needs no IBIAS
* start-up into VBC1 and keep-alive into IBIAS, each a single long thick pmos on KG
{{- repeat("MKD", "KG KG VDDH VDDH", b.keep_diode) }}
{%- for index in range(b.keep_resistor.count) %}
XRK_{{ index }} {{ "KG" if loop.first else "RK_" ~ index }} {{ "VSS" if loop.last else "RK_" ~ (index + 1) }} VSS {{ b.keep_resistor.model }} W={{ b.keep_resistor.w }} L={{ b.keep_resistor.l }}
{%- endfor %}
{{- repeat("MS1", "VBC1 KG VDDH VDDH", b.startup) }}
{{- repeat("MS2", "IBIAS KG VDDH VDDH", b.keepalive) }}
* diode-connected thick pmos from VDDH to Z, off in normal use; it holds MR5's drain within a
* thick threshold of VDDH while the bias starts on a supply ramp
{{- repeat("MCZ", "Z Z VDDH VDDH", b.ramp_clamp) }}
* power-down switches, off in normal use: once PD rises as VDDH falls, every node that holds
* charge on a p+ drain goes to VSS, and with it the n+ nodes that would float under the cascodes
{%- for node in ("VBPM", "VBC1", "VBC2", "VBNH", "VBPN", "VBP", "Z", "IBIAS", "KG", "TAIL", "T0", "N0", "X1", "Y2") %}
{{- repeat("MQ" ~ node, node ~ " PD VSS VSS", b.discharge) }}
{%- endfor %}
.ends opamp33_bias
