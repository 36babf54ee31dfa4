* {{ cell }} one mismatch sample across trim codes: unity-gain follower at vdd/2 with {{ cl_pf }} pF, seed {{ seed }}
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

* one sample is drawn by setseed and reset, and every code is then set by alter alone until a
* second reset draws the sample of the last group
.control
setseed {{ seed }}
reset
{%- for label, code in steps %}
{%- if label == "redrawn" and not loop.first and loop.previtem[0] != "redrawn" %}
reset
{%- endif %}
{%- for bit in range(5) %}
alter vtrim{{ bit }} dc = {{ vddl if (code // 2 ** bit) % 2 else 0 }}
{%- endfor %}
op
let {{ label }}_{{ code }} = (v(out) - v(inp)) * 1e3
print {{ label }}_{{ code }}
{%- endfor %}
.endc
.end
