* {{ cell }} supply current: operating point of the follower at vdd/2
{%- from "benches/code.j2" import trim_sources, dut with context %}
.param vdd={{ vdd }} vddl={{ vddl }}
.param vcm={vdd/2}

vddh VDDH 0 {vdd}
vddl VDDL 0 {vddl}
vss VSS 0 0
{{- trim_sources(code) }}
vref REF 0 {vdd}
ibias REF IBIAS {{ ibias_ua }}u
vinp INP 0 {vcm}
{{ dut('INP', 'OUT', 'OUT', cell) }}
cload OUT VSS {{ cl_pf }}p

.control
op
let idd_ua = -(i(vddh) + i(vddl) + i(vref)) * 1e6
let iddh_ua = -i(vddh) * 1e6
let ibias_ua = -i(vref) * 1e6
print idd_ua iddh_ua ibias_ua
.endc
.end
