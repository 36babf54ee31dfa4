* {{ cell }} supply rejection: DC transfer of the follower from VDDH to OUT
{%- from "benches/code.j2" import trim_sources, dut with context %}
.param vdd={{ vdd }} vddl={{ vddl }}
.param vcm={vdd/2}

vddh VDDH 0 {vdd}
vddl VDDL 0 {vddl}
vss VSS 0 0
{{- trim_sources(code) }}
ibias VDDH IBIAS {{ ibias_ua }}u
vinp INP 0 {vcm}
{{ dut('INP', 'OUT', 'OUT', cell) }}
cload OUT VSS {{ cl_pf }}p

.control
tf v(out) vddh
let psrr_db = -db(abs(transfer_function))
print psrr_db
.endc
.end
