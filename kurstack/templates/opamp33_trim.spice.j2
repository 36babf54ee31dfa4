* opamp33_trim: 5-bit current DAC that steers binary-weighted unit sinks to LA or LB
{%- from "devices.j2" import repeat %}
{%- set t = trim %}

.subckt opamp33_trim LA LB IBIAS VBPM VBC1 PD VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
* replica of one pair finger, its gates apart by the gate current through RT
{{- repeat("MTG", "GB VBPM VDDH VDDH", t.gate_source) }}
XRT GB GA VSS {{ t.resistor.model }} W={{ t.resistor.w }} L={{ t.resistor.l }}
{{- repeat("MG", "GA GA VSS VSS", t.gate_diode) }}
{{- repeat("MRA", "RA GA TR TR", t.replica) }}
{{- repeat("MRB", "RB GB TR TR", t.replica) }}
{{- repeat("MRT", "TR IBIAS VSS VSS", t.replica_tail) }}
* replica cascodes, each body on its own source
{{- repeat("MCA", "PA VBC1 RA RA", t.replica_cascode) }}
{{- repeat("MCB", "X VBC1 RB RB", t.replica_cascode) }}
* the difference of the replica's currents into the unit diode
{{- repeat("MPA", "PA PA VDDH VDDH", t.mirror) }}
{{- repeat("MPB", "X PA VDDH VDDH", t.mirror) }}
{{- repeat("MPX", "X X VDDH VDDH", t.mirror) }}
{{- repeat("MPO", "D X VDDH VDDH", t.mirror) }}
{{- repeat("MUD", "D D VSS VSS", t.unit_diode) }}
* bit b: 2^b unit sinks, each steered by its own pair of thick switches; the inverter of each
* bit is thick, so no thin gate sits on VDDL or a TRIM pin
{%- for bit in range(5) %}
{%- for unit in range(2 ** bit) %}
{{- repeat("MU" ~ bit ~ "_" ~ unit, "S" ~ bit ~ " D VSS VSS", t.unit) }}
{{- repeat("MSA" ~ bit ~ "_" ~ unit, "LA TRIMB" ~ bit ~ " S" ~ bit ~ " VSS", t.switch) }}
{{- repeat("MSB" ~ bit ~ "_" ~ unit, "LB TRIM" ~ bit ~ " S" ~ bit ~ " VSS", t.switch) }}
XCS{{ bit }}_{{ unit }} S{{ bit }} VSS {{ t.steer_capacitor.model }} W={{ t.steer_capacitor.w }} L={{ t.steer_capacitor.l }}
{%- endfor %}
{{- repeat("MIP" ~ bit, "TRIMB" ~ bit ~ " TRIM" ~ bit ~ " VDDL VDDL", t.inverter_p) }}
{{- repeat("MIN" ~ bit, "TRIMB" ~ bit ~ " TRIM" ~ bit ~ " VSS VSS", t.inverter_n) }}
{%- endfor %}
* power-down switches on the replica's p+ nodes, off in normal use
{%- for node in ("GB", "PA", "X", "D") %}
{{- repeat("MQ" ~ node, node ~ " PD VSS VSS", t.discharge) }}
{%- endfor %}
.ends opamp33_trim
