* {{ cell }} offset drift from the trim point to {{ corner }}: follower with {{ cl_pf }} pF, mismatch seeds {{ seeds | first }} to {{ seeds | last }}
{%- from "benches/code.j2" import trim_sources, dut with context %}
.param vdd={{ vdd }} vddl={{ vddl }}

vddh VDDH 0 {vdd}
vddl VDDL 0 {vddl}
vss VSS 0 0
{{- trim_sources(15) }}
vinp INP 0 {vdd/2}
ibias VDDH IBIAS {{ ibias_ua }}u
{{ dut("INP", "OUT", "OUT", cell) }}
cload OUT VSS {{ cl_pf }}p

* Each sample is drawn once, then taken from the trim point to the corner by alter and option
* temp alone, which keep its mismatch. Codes 15 and 16 give the untrimmed offset and the step.
.control
{%- for seed in seeds %}
setseed {{ seed }}
reset
{%- for point in points %}
alter vddh dc = {{ point.vdd }}
alter vinp dc = {{ point.vdd / 2 }}
alter vddl dc = {{ point.vddl }}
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
