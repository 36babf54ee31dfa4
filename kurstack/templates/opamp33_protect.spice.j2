* opamp33_protect: series poly resistors and anti-parallel clamps between the pair's gates
{%- from "devices.j2" import repeat %}
{%- set r = protect.resistor %}

.subckt opamp33_protect INP INN GP GN VDDH VSS
XRP INP GP VSS {{ r.model }} W={{ r.w }} L={{ r.l }}
XRN INN GN VSS {{ r.model }} W={{ r.w }} L={{ r.l }}
* thin nmos diodes in their own isolated p-well CW
{{- repeat("MCP", "GP GP GN CW", protect.clamp) }}
{{- repeat("MCN", "GN GN GP CW", protect.clamp) }}
* CW follows the lower gate through two cross-coupled thin nmos, so no clamp junction is forward
{{- repeat("MWP", "CW GN GP CW", protect.well_select) }}
{{- repeat("MWN", "CW GP GN CW", protect.well_select) }}
.ends opamp33_protect
