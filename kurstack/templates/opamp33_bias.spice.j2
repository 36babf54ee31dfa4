* opamp33_bias: IBIAS mirror, tail, pmos mirror and the replica stacks of the cascode gates
{%- from "devices.j2" import repeat %}
{%- set b = bias %}

.subckt opamp33_bias IBIAS TAIL VBC2 VBP VBNH VDDH VSS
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
* VBC1: replica of M0C over a thin device that sets the tail's Vds
{{- repeat("MR0C", "VBC1 VBC1 X1 VSS", b.vbc1_cascode) }}
{{- repeat("MR0", "X1 VBC1 VSS VSS", b.vbc1_triode) }}
* VBC2: replica of M3 in its own p-well over a thin device that sets the pair's Vds above the tail
{{- repeat("MR3", "VBC2 VBC2 Y2 Y2", b.vbc2_cascode) }}
{{- repeat("MR1", "Y2 VBC2 TAIL TAIL", b.vbc2_triode) }}
* VBNH: thick diode of the second-stage sink
{{- repeat("MBH", "VBNH VBNH VSS VSS", b.vbnh_diode) }}
* VBP: replica of M7 under a thin device that sets the mirror's Vsd
{{- repeat("MN4", "VBP VBNH VSS VSS", b.vbp_sink) }}
{{- repeat("MR7", "VBP VBP Z VDDH", b.vbp_cascode) }}
{{- repeat("MR5", "Z VBP VDDH VDDH", b.vbp_triode) }}
* always-on thick pmos stacks, gates on VSS: start-up of the VBC1 loop, and a keep-alive
* reference current while IBIAS is absent
{%- for name, label, node in (("startup", "MS1", "VBC1"), ("keepalive", "MS2", "IBIAS")) %}
{%- set s = b[name] %}
{%- for index in range(s.stack) %}
X{{ label }}_{{ index }}0 {{ node if loop.last else label ~ "_" ~ index }} VSS {{ "VDDH" if loop.first else label ~ "_" ~ (index - 1) }} VDDH {{ s.model }} W={{ s.w }} L={{ s.l }} nf=1
{%- endfor %}
{%- endfor %}
* a weak pull-down of VBP in the same form, so that M7 and M8 conduct while the bias starts
{%- set s = b.pulldown %}
{%- for index in range(s.stack) %}
XMS3_{{ index }}0 {{ "VSS" if loop.last else "MS3_" ~ index }} VSS {{ "VBP" if loop.first else "MS3_" ~ (index - 1) }} VDDH {{ s.model }} W={{ s.w }} L={{ s.l }} nf=1
{%- endfor %}
* diode-connected thick pmos from VDDH to Z, off in normal use; it holds MR5's drain within a
* thick threshold of VDDH while the bias starts on a supply ramp
{{- repeat("MCZ", "Z Z VDDH VDDH", b.ramp_clamp) }}
.ends opamp33_bias
