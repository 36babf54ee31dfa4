* {{ cell }} common-mode rejection: DC transfer of the follower from one source on both inputs
{%- from "benches/code.j2" import trim_sources, dut with context %}
.param vdd={{ vdd }} vddl={{ vddl }}
.param vcm={vdd/2}

vddh VDDH 0 {vdd}
vddl VDDL 0 {vddl}
vss VSS 0 0
{{- trim_sources(code) }}
ibias VDDH IBIAS {{ ibias_ua }}u
vcm CM 0 {vcm}
vboth BOTH 0 0
* INP follows CM and INN follows OUT, each moved by v(BOTH)
einp INP CM BOTH 0 1
einn INN OUT BOTH 0 1
{{ dut('INP', 'INN', 'OUT', cell) }}
cload OUT VSS {{ cl_pf }}p

.control
tf v(out) vboth
let cmrr_db = -db(abs(transfer_function))
print cmrr_db
.endc
.end
