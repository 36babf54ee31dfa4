* {{ cell }} untrimmed offset: unity-gain follower at vdd/2 with {{ cl_pf }} pF, mismatch seeds {{ seeds | first }} to {{ seeds | last }}
{%- set code = code | default(16) %}
.param vdd={{ vdd }} vddl={{ vddl }}

vddh VDDH 0 {vdd}
vddl VDDL 0 {vddl}
vss VSS 0 0
vinp INP 0 {vdd/2}
ibias VDDH IBIAS {{ ibias_ua }}u

* trim code {{ code }}, each set bit at VDDL
{%- for bit in range(5) %}
vtrim{{ bit }} TRIM{{ bit }} 0 {{ "{vddl}" if (code // 2 ** bit) % 2 else "0" }}
{%- endfor %}

{% if trim_pins -%}
xdut INP OUT OUT IBIAS VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 {{ cell }}
{%- else -%}
xdut INP OUT OUT IBIAS VDDH VSS {{ cell }}
{%- endif %}
cload OUT VSS {{ cl_pf }}p

* the deck carries no .option seed card, because reset would re-apply it and repeat one sample
.control
{%- for seed in seeds %}
setseed {{ seed }}
reset
op
let offset_{{ seed }} = (v(out) - v(inp)) * 1e3
print offset_{{ seed }}
{%- endfor %}
.endc
.end
