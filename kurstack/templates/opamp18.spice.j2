* {{ name }}: two-stage Miller op-amp of thin devices on the 1.8 V supply
{%- from "devices.j2" import repeat %}
{%- set d = opamp18 %}
{%- set c = comp.capacitor %}
{%- set r = comp.resistor %}

.subckt {{ name }} INP INN OUT IBIAS VDD VSS
* IBIAS mirror
{{- repeat("MB0", "IBIAS IBIAS VSS VSS", d.reference) }}
{{- repeat("M0", "TAIL IBIAS VSS VSS", d.tail) }}
{{- repeat("M6", "OUT IBIAS VSS VSS", d.sink) }}
* pair in its own p-well, body on the tail
{{- repeat("M1", "MIR INN TAIL TAIL", d.pair) }}
{{- repeat("M2", "OUT1 INP TAIL TAIL", d.pair) }}
* mirror load
{{- repeat("M3", "MIR MIR VDD VDD", d.mirror) }}
{{- repeat("M4", "OUT1 MIR VDD VDD", d.mirror) }}
* second stage
{{- repeat("M5", "OUT OUT1 VDD VDD", d.driver) }}
* Miller capacitor in series with the nulling resistor, its met3 bottom plate on OUT
XCC NZ OUT {{ c.model }} W={{ c.w }} L={{ c.l }}
XRZ OUT1 NZ VSS {{ r.model }} W={{ r.w }} L={{ r.l }}
.ends {{ name }}
