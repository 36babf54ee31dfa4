* {{ cell }} trimmed offset: unity-gain follower with {{ cl_pf }} pF, code searched at 27 C and 3.3 V, then held at the corner
{%- from "benches/code.j2" import trim_sources, dut with context %}
{%- set trim = {"temp": 27, "vdd": 3.3, "vddl": 1.8, "vcm": 1.65} %}
{%- macro apply(code, level) %}
{%- for bit in range(5) %}
let level = {{ level }} * (floor({{ code }} / {{ 2 ** bit }}) - 2 * floor({{ code }} / {{ 2 ** (bit + 1) }}))
alter vtrim{{ bit }} dc = $&level
{%- endfor %}
{%- endmacro %}
.param vdd={{ vdd }} vddl={{ vddl }}
.param vcm={vdd/2}
.csparam vdd_level={vdd} vddl_level={vddl} vcm_level={vcm}

vddh VDDH 0 {vdd}
vddl VDDL 0 {vddl}
vss VSS 0 0
{{- trim_sources(code) }}
vinp INP 0 {vcm}
ibias VDDH IBIAS {{ ibias_ua }}u
{{ dut('INP', 'OUT', 'OUT', cell) }}
cload OUT VSS {{ cl_pf }}p

* An op that falls back to the transient op stops once OUT lies within reltol of its level, over a
* millivolt at the default of 1e-3, so the offsets are solved at 1e-6.
.option reltol=1e-6

* Levels move by alter and the temperature by option temp, never by alterparam or reset, because
* outside signoff a reset draws new mismatch and the search would trim another sample.
.control
if $?temp = 0
  echo "Error: the deck sets no .temp, so the corner's temperature is unknown"
  quit 1
end
set corner_temp = $temp

* untrimmed offset at the corner
op
let untrimmed_offset_mv = (v(out) - v(inp)) * 1e3
print untrimmed_offset_mv

* trim point, from code 0
option temp = {{ trim.temp }}
alter vddh dc = {{ trim.vdd }}
alter vddl dc = {{ trim.vddl }}
alter vinp dc = {{ trim.vcm }}
{%- for bit in range(5) %}
alter vtrim{{ bit }} dc = 0
{%- endfor %}

* Every op opens a new plot, where vectors made by let in an earlier one are out of reach, so the
* code and the offsets it needs later are kept in variables (to six significant figures).
set code = 0

{%- for bit in (4, 3, 2, 1, 0) %}

* bit {{ bit }}, kept while the offset stays at or below zero
alter vtrim{{ bit }} dc = {{ trim.vddl }}
op
let offset = (v(out) - v(inp)) * 1e3
if offset > 0
  alter vtrim{{ bit }} dc = 0
{%- if bit == 0 %}
  set above = "$&offset"
{%- endif %}
else
  let code = $code + {{ 2 ** bit }}
  set code = "$&code"
  set below = "$&offset"
end
{%- endfor %}

* The search has simulated the found code unless it is 0, and its upper neighbour only where bit 0
* was cleared, so at most one more operating point is needed.
if $?below = 0
  op
  let offset = (v(out) - v(inp)) * 1e3
  set below = "$&offset"
end
let code = $code
if $?above = 0
  if code < 31
    let next = code + 1
{%- filter indent(4) %}
{{- apply("next", trim.vddl) }}
{%- endfilter %}
    op
    let offset = (v(out) - v(inp)) * 1e3
    set above = "$&offset"
  end
end

* the found code or its upper neighbour, whichever is nearer zero
set held = $code
set residual = $below
if $?above
  let below = $below
  let above = $above
  if abs(above) < abs(below)
    let held = $code + 1
    set held = "$&held"
    set residual = $above
  end
end

* held code at the corner
option temp = $corner_temp
alter vddh dc = $&vdd_level
alter vddl dc = $&vddl_level
alter vinp dc = $&vcm_level
let held = $held
{{- apply("held", "vddl_level") }}
op
let held_offset_mv = (v(out) - v(inp)) * 1e3
let trimmed_offset_mv = abs(held_offset_mv)
let trim_code = $held
let trim_point_offset_mv = $residual
print trimmed_offset_mv held_offset_mv trim_code trim_point_offset_mv
.endc
.end
