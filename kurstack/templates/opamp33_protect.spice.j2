* opamp33_protect: series poly resistors and anti-parallel clamps between the pair's gates
{%- from "devices.j2" import repeat %}
{%- set r = protect.resistor %}

.subckt opamp33_protect INP INN GP GN TAIL VSS
XRP INP GP VSS {{ r.model }} W={{ r.w }} L={{ r.l }}
XRN INN GN VSS {{ r.model }} W={{ r.w }} L={{ r.l }}
* thin nmos diodes in the pair's p-well, body on the tail
{{- repeat("MCP", "GP GP GN TAIL", protect.clamp) }}
{{- repeat("MCN", "GN GN GP TAIL", protect.clamp) }}
.ends opamp33_protect
