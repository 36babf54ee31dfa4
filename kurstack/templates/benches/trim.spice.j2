* {{ cell }} trimmed offset: unity-gain follower with {{ cl_pf }} pF, code searched at 27 C and 3.3 V, then held at the corner
{%- from "benches/code.j2" import dut, nodesets with context %}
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

* A reset puts back every source that alter moved, so the levels of the trim point and of the held
* code are parameters, which alterparam sets ahead of the reset.
.param level_vdd={vdd} level_vddl={vddl} level_vcm={vcm}
.param {% for bit in range(5) %}code_bit{{ bit }}={{ (code // 2 ** bit) % 2 }}{{ " " if not loop.last }}{% endfor %}

vddh VDDH 0 {level_vdd}
vddl VDDL 0 {level_vddl}
vss VSS 0 0
{%- for bit in range(5) %}
vtrim{{ bit }} TRIM{{ bit }} 0 {code_bit{{ bit }}*level_vddl}
{%- endfor %}
vinp INP 0 {level_vcm}
ibias VDDH IBIAS {{ ibias_ua }}u
{{ dut('INP', 'OUT', 'OUT', cell) }}
cload OUT VSS {{ cl_pf }}p

* An op that falls back to the transient op stops once OUT lies within reltol of its level, over a
* millivolt at the default of 1e-3, so the offsets are solved at 1e-6.
.option reltol=1e-6
{{- nodesets(guesses) }}

* Each reset puts back the deck's .temp, so the temperature is set again after it. Signoff draws a
* run's mismatch from its seed, and a reset draws the same sample again.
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

* trim point, with bit 4 alone set
alterparam level_vdd = {{ trim.vdd }}
alterparam level_vddl = {{ trim.vddl }}
alterparam level_vcm = {{ trim.vcm }}
{%- for bit in range(5) %}
alterparam code_bit{{ bit }} = {{ 1 if bit == 4 else 0 }}
{%- endfor %}
reset
option temp = {{ trim.temp }}

* Every op opens a new plot, where vectors made by let in an earlier one are out of reach, so the
* code and the offsets it needs later are kept in variables (to six significant figures).
set code = 0

{%- for bit in (4, 3, 2, 1, 0) %}

* bit {{ bit }}, kept while the offset stays at or below zero
{%- if bit != 4 %}
alter vtrim{{ bit }} dc = {{ trim.vddl }}
{%- endif %}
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
alterparam level_vdd = $&vdd_level
alterparam level_vddl = $&vddl_level
alterparam level_vcm = $&vcm_level
let held = $held
{%- for bit in range(5) %}
let bit = floor(held / {{ 2 ** bit }}) - 2 * floor(held / {{ 2 ** (bit + 1) }})
alterparam code_bit{{ bit }} = $&bit
{%- endfor %}
reset
option temp = $corner_temp
op
let held_offset_mv = (v(out) - v(inp)) * 1e3
let trimmed_offset_mv = abs(held_offset_mv)
let trim_code = $held
let trim_point_offset_mv = $residual
print trimmed_offset_mv held_offset_mv trim_code trim_point_offset_mv
.endc
.end
