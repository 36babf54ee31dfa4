* opamp33_out: thick common-source second stage
{%- from "devices.j2" import repeat %}

.subckt opamp33_out OUT1 OUT VBNH VDDH VSS
{{- repeat("M9", "OUT OUT1 VDDH VDDH", out.driver) }}
{{- repeat("M10", "OUT VBNH VSS VSS", out.sink) }}
.ends opamp33_out
