* {{ cell }} untrimmed offset: unity-gain follower at vdd/2 with {{ cl_pf }} pF, mismatch seeds {{ seeds | first }} to {{ seeds | last }}
{%- from "benches/code.j2" import trim_sources, dut, nodesets with context %}
.param vdd={{ vdd }} vddl={{ vddl }}
.param level_vdd={vdd} level_vcm={vdd/2}

vddh VDDH 0 {vdd}
vddl VDDL 0 {vddl}
vss VSS 0 0
{{- trim_sources(15) }}
vinp INP 0 {vdd/2}
ibias VDDH IBIAS {{ ibias_ua }}u
{{ dut("INP", "OUT", "OUT", cell) }}
cload OUT VSS {{ cl_pf }}p

* Newton stops once no node moves by more than reltol of its level, over a millivolt at OUT at the
* default of 1e-3, so the offsets are solved at 1e-6.
.option reltol=1e-6
{{- nodesets(guesses) }}

* Codes 15 and 16 sit one unit either side of no correction, so their mean is the untrimmed
* offset and their difference the code step. Only TRIM4 and the four lower bits change, by alter,
* which keeps the sample; the deck carries no .option seed card, because reset would re-apply it
* and repeat one sample.
.control
{%- for seed in seeds %}
setseed {{ seed }}
reset
{%- for code in codes %}
{%- for bit in range(5) %}
alter vtrim{{ bit }} dc = {{ vddl if (code // 2 ** bit) % 2 else 0 }}
{%- endfor %}
op
let offset_{{ seed }}_{{ code }} = (v(out) - v(inp)) * 1e3
print offset_{{ seed }}_{{ code }}
{%- endfor %}
{%- endfor %}
.endc
.end
