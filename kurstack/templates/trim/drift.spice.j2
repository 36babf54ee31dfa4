* {{ cell }} offset drift from the trim point to {{ corner }}: follower with {{ cl_pf }} pF, mismatch seeds {{ seeds | first }} to {{ seeds | last }}
{%- from "benches/code.j2" import trim_sources, dut, nodesets with context %}
.param vdd={{ vdd }} vddl={{ vddl }}
.param level_vdd={vdd} level_vcm={vdd/2} level_vddl={vddl}

vddh VDDH 0 {level_vdd}
vddl VDDL 0 {level_vddl}
vss VSS 0 0
{{- trim_sources(15) }}
vinp INP 0 {level_vcm}
ibias VDDH IBIAS {{ ibias_ua }}u
{{ dut("INP", "OUT", "OUT", cell) }}
cload OUT VSS {{ cl_pf }}p

* Newton stops once no node moves by more than reltol of its level, over a millivolt at OUT at the
* default of 1e-3, so the offsets are solved at 1e-6.
.option reltol=1e-6
{{- nodesets(guesses) }}

* Each sample is drawn again at each point by its seed, after alterparam has set the point's
* levels, so that the starting guesses follow them. The temperature is set after the reset, which
* puts back the deck's own. Codes 15 and 16 give the untrimmed offset and the step.
.control
{%- for seed in seeds %}
{%- for point in points %}
alterparam level_vdd = {{ point.vdd }}
alterparam level_vcm = {{ point.vdd / 2 }}
alterparam level_vddl = {{ point.vddl }}
setseed {{ seed }}
reset
option temp = {{ point.temp }}
{%- for code in codes %}
{%- for bit in range(5) %}
alter vtrim{{ bit }} dc = {{ point.vddl if (code // 2 ** bit) % 2 else 0 }}
{%- endfor %}
op
let offset_{{ seed }}_{{ point.name }}_{{ code }} = (v(out) - v(inp)) * 1e3
print offset_{{ seed }}_{{ point.name }}_{{ code }}
{%- endfor %}
{%- endfor %}
{%- endfor %}
.endc
.end
