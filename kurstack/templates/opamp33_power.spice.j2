* opamp33_power: power-down detector and the switches that empty the signal path's p+ nodes
{%- from "devices.j2" import repeat %}
{%- set d = power %}

.subckt opamp33_power MIR LA LB OUT1 OUT PD VDDH VSS
* HOLD charges through a thick nmos diode and keeps its charge when VDDH falls
{{- repeat("MH", "VDDH VDDH HOLD VSS", d.hold_diode) }}
XCH HOLD VSS {{ d.hold_capacitor.model }} W={{ d.hold_capacitor.w }} L={{ d.hold_capacitor.l }}
* PD follows HOLD once VDDH falls a thick threshold below it, and is held at VSS while VDDH is up
{{- repeat("MDP", "PD VDDH HOLD HOLD", d.detector) }}
{{- repeat("MDN", "PD VDDH VSS VSS", d.release) }}
{%- for node in ("MIR", "LA", "LB", "OUT1") %}
{{- repeat("MQ" ~ node, node ~ " PD VSS VSS", d.discharge) }}
{%- endfor %}
{{- repeat("MQOUT", "OUT PD VSS VSS", d.output_discharge) }}
* OUT1 and OUT fall together, so that CC drags neither below VSS
{{- repeat("MQB", "OUT1 PD OUT VSS", d.bridge) }}
.ends opamp33_power
